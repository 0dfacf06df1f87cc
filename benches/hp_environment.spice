* Headphone driver bench environment

* supply ramp and mid-supply reference
vsupply vdd 0 pwl(0 0 2u {vdd})
vmid mid 0 pwl(0 0 2u {vdd/2})

* clock through its source impedance, started once the supply is up
vclock clock_source 0 pulse(0 {vdd} 2.5u 1n 1n 49n 100n)
rclock clock_source clk 500

* bias current source with its own impedance
ibias_source vdd ibias pwl(0 0 2u 10u)
rbias_source vdd ibias 10meg
cbias_source vdd ibias 1p
