* Headphone driver system bench: power-up, pump start, the mute's release, idle, 100 kHz tone into 32 Ohm

.include hp_environment.spice
.include ../cells/linebuf_hp.spice

* A -40 dB distortion figure needs no more than the default Newton tolerance.
.options reltol=1e-4

* untrimmed code 10000
xdut vdd 0 inp inn outp outn clk ibias vdd 0 0 0 0 vddx linebuf_hp

* The inputs ride on the mid-supply reference. 0.424 V a side in antiphase gives 1.6 Vpp
* differential at the load through the gain of 10 kOhm / (10 kOhm + 600 Ohm).
vinput_p source_p mid dc 0 sin(0 0.424 100k 18u)
vinput_n source_n mid dc 0 sin(0 -0.424 100k 18u)
rinput_p source_p inp 600
rinput_n source_n inn 600

* load
rload outp outn 32
cloadp outp 0 100p
cloadn outn 0 100p

.tran 5n 38u 0 2n
.save v(outp) v(outn) v(vddx) v(vdd) i(vsupply) v(xdut.vx) v(xdut.vg)

* idle window, 30 whole clock periods
.meas tran idle_supply_a avg i(vsupply) from=14u to=17u
.meas tran idle_vddx avg v(vddx) from=14u to=17u
.meas tran idle_vx avg v(xdut.vx) from=14u to=17u
.meas tran idle_vg avg v(xdut.vg) from=14u to=17u
.meas tran idle_ripple pp v(vddx) from=14u to=17u
.meas tran idle_outp avg v(outp) from=14u to=17u
.meas tran idle_outn avg v(outn) from=14u to=17u

.control
run
linearize v(outp) v(outn) v(vddx) v(vdd)
wrdata hp_system.dat v(outp) v(outn) v(vddx) v(vdd)
.endc
