* Headphone driver power-up with the clock stopped: the mute must hold the outputs together

.include ../cells/linebuf_hp.spice

.options reltol=1e-4

* supply and bias ramp as in the system bench, and the clock input held low
vsupply vdd 0 pwl(0 0 2u {vdd})
vmid mid 0 pwl(0 0 2u {vdd/2})
vclock clk 0 dc 0
ibias_source vdd ibias pwl(0 0 2u 10u)
rbias_source vdd ibias 10meg
cbias_source vdd ibias 1p

xdut vdd 0 inp inn outp outn clk ibias vdd 0 0 0 0 vddx linebuf_hp
rinput_p mid inp 600
rinput_n mid inn 600
rload outp outn 32
cloadp outp 0 100p
cloadn outn 0 100p

.tran 10n 30u 0 20n
.save v(outp) v(outn) v(vddx)
.meas tran vddx_end_v avg v(vddx) from=28u to=30u
.control
run
let differential_mv = vecmax(abs(v(outp) - v(outn))) * 1000
echo "differential_mv = $&differential_mv"
let common = (v(outp) + v(outn)) / 2
meas tran cm_end_v avg common from=28u to=30u
quit
.endc
