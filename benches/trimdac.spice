Line buffer trim DAC bench: trim code staircase 0 to 31 at mid-supply input

.include environment.spice
.include ../cells/linebuf.spice

.options reltol=1e-6 vntol=1e-9 abstol=1e-14

xdut vdd 0 inp out out clk ibias trim4 trim3 trim2 trim1 trim0 vddx linebuf
vinput input_source 0 pwl(0 0 2u {vdd/2})
rinput input_source inp 600

* binary count, one code each 3 us from 30 us
vtrim0 trim0 0 pulse(0 {vdd} 33u 10n 10n 2.99u 6u)
vtrim1 trim1 0 pulse(0 {vdd} 36u 10n 10n 5.99u 12u)
vtrim2 trim2 0 pulse(0 {vdd} 42u 10n 10n 11.99u 24u)
vtrim3 trim3 0 pulse(0 {vdd} 54u 10n 10n 23.99u 48u)
vtrim4 trim4 0 pulse(0 {vdd} 78u 10n 10n 47.99u 96u)

.tran 10n 125.9u 0 2n
.save v(out) v(inp) v(vddx)

.meas tran offset_0 avg v(out,inp) from=32u to=32.9u
.meas tran offset_1 avg v(out,inp) from=35u to=35.9u
.meas tran offset_2 avg v(out,inp) from=38u to=38.9u
.meas tran offset_3 avg v(out,inp) from=41u to=41.9u
.meas tran offset_4 avg v(out,inp) from=44u to=44.9u
.meas tran offset_5 avg v(out,inp) from=47u to=47.9u
.meas tran offset_6 avg v(out,inp) from=50u to=50.9u
.meas tran offset_7 avg v(out,inp) from=53u to=53.9u
.meas tran offset_8 avg v(out,inp) from=56u to=56.9u
.meas tran offset_9 avg v(out,inp) from=59u to=59.9u
.meas tran offset_10 avg v(out,inp) from=62u to=62.9u
.meas tran offset_11 avg v(out,inp) from=65u to=65.9u
.meas tran offset_12 avg v(out,inp) from=68u to=68.9u
.meas tran offset_13 avg v(out,inp) from=71u to=71.9u
.meas tran offset_14 avg v(out,inp) from=74u to=74.9u
.meas tran offset_15 avg v(out,inp) from=77u to=77.9u
.meas tran offset_16 avg v(out,inp) from=80u to=80.9u
.meas tran offset_17 avg v(out,inp) from=83u to=83.9u
.meas tran offset_18 avg v(out,inp) from=86u to=86.9u
.meas tran offset_19 avg v(out,inp) from=89u to=89.9u
.meas tran offset_20 avg v(out,inp) from=92u to=92.9u
.meas tran offset_21 avg v(out,inp) from=95u to=95.9u
.meas tran offset_22 avg v(out,inp) from=98u to=98.9u
.meas tran offset_23 avg v(out,inp) from=101u to=101.9u
.meas tran offset_24 avg v(out,inp) from=104u to=104.9u
.meas tran offset_25 avg v(out,inp) from=107u to=107.9u
.meas tran offset_26 avg v(out,inp) from=110u to=110.9u
.meas tran offset_27 avg v(out,inp) from=113u to=113.9u
.meas tran offset_28 avg v(out,inp) from=116u to=116.9u
.meas tran offset_29 avg v(out,inp) from=119u to=119.9u
.meas tran offset_30 avg v(out,inp) from=122u to=122.9u
.meas tran offset_31 avg v(out,inp) from=125u to=125.9u
.end
