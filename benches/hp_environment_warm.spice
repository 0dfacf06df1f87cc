* Headphone driver bench environment, supply up and the clock starting at 0.5 us, for runs that do not measure start-up

vsupply vdd 0 dc {vdd}
vmid mid 0 dc {vdd/2}
vclock clock_source 0 pulse(0 {vdd} 0.5u 1n 1n 49n 100n)
rclock clock_source clk 500
ibias_source vdd ibias dc 10u
rbias_source vdd ibias 10meg
cbias_source vdd ibias 1p
