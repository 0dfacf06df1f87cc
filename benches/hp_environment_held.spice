* Headphone driver bench environment with the clock stopped, for runs with the doubler outputs held

vsupply vdd 0 dc {vdd}
vmid mid 0 dc {vdd/2}
vclock clk 0 dc 0
ibias_source vdd ibias dc 10u
rbias_source vdd ibias 10meg
cbias_source vdd ibias 1p
