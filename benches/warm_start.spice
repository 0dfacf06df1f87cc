* Pump nodes of the whole buffer (instance xdut) preset near their idle levels

* Starting near the pump's idle levels saves about 10 us of simulated start-up.
.ic v(xdut.xcore.vx)={2*vdd-0.11} v(xdut.xcore.vr)={vdd+0.2} v(xdut.xcore.vg)={2*vdd+0.18} v(vddx)={2*vdd-0.35}
