* Pump nodes of the whole driver (instance xdut) preset near their idle levels

* Starting near the pump's idle levels saves about 10 us of simulated start-up.
.ic v(xdut.vx)={2*vdd-0.11} v(xdut.vr)={vdd+0.2} v(xdut.vg)={2*vdd+0.18} v(vddx)={2*vdd-0.35}
