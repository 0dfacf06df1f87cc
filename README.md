# linebuf: rail-to-rail audio line buffer for SKY130

linebuf is a unity-gain line buffer for a SKY130 audio codec, delivered as a hard macro with production
offset trim. Its input stage is a single 5 V PMOS pair whose tail and n-well sit on a local supply, Vddx,
about 1.3 to 1.6 V above Vdd. Vddx comes from an on-chip charge pump (two cross-coupled voltage doublers and a
native source follower), so the pair works from below ground to Vdd - 0.15 V with no N/P crossover and no
offset step across common mode. The pair is folded into a current-driven Monticelli class-AB output stage
with Miller compensation, and a 5-bit current DAC at the folding nodes trims the offset.

```
            clk --> clock driver --> ph1, ph1b, ph2, ph2b
                                           |
   vdd --> drain doubler --> vx -----------+--> native follower --> vddx
           vx --> replica rail --> vr --> gate doubler --> vg --'       | tail and n-well
   inp ---------------------------> PMOS pair, folded cascode --> iout_p, iout_n --> class-AB output --> out
   inn (= out) -------------------->      ^ fold_a, fold_b                          Miller capacitors
                                          |
                       trim[4:0] --> trim DAC
   ibias --> bias diode and mirrors in the input stage --> bias currents to the other blocks
```

## Results

Every figure below is from the schematic (no block is drawn yet), made by `.ci/run` on a clean clone of
this revision (`signoff run signoff/linebuf.toml`). Offsets are over eight fixed-seed mismatch samples at
tt, 27 C. The model rows are not built yet and are on the pending list.

| Row | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| Deviation from a best-fit line | <= 80 uV | 3.4 | 2.3 | 9.1 | schematic |
| Deviation with a 4 mV pair offset trimmed out (own row) | <= 80 uV | 40.5 | 68.8 | 42.9 | schematic |
| THD at 1 kHz | <= -78 dB | | | | model, not built |
| Input noise, 20 Hz to 20 kHz (estimate) | <= 8 uVrms | 3.80 | 3.43 | 4.03 | schematic |
| Offset after trim | <= 0.4 mV | 0.001 to 0.228 | | | schematic |
| Offset before trim (stated) | | 0.001 to 1.245 | | | schematic |
| Offset drift after trim (stretch) | <= 3 uV/C | 0.08 to 2.10 | | | schematic |
| Tail current change | <= 3 % | 1.26 | 2.26 | 1.17 | schematic |
| Vddx ripple | <= 5 mVpp | 1.26 | 1.65 | 1.48 | schematic |
| Phase margin | >= 55 deg | 64.5 | 66.0 | 58.2 | schematic |
| Unity-gain bandwidth | >= 5 MHz | 6.59 | 7.21 | 6.04 | schematic |
| Quiescent current | <= 0.6 mA | 0.240 | | | schematic |
| Trim step (27 C) | <= 0.6 mV | 0.566 | 0.577 | 0.554 | schematic |
| Trim range (27 C) | >= 8 mV | 8.44 | 8.61 | 8.27 | schematic |
| 5 V device stress | <= 5 V | 3.82 | 3.57 | 4.08 | schematic |
| 1.8 V device stress (own row) | <= 1.98 V | 1.73 | 1.57 | 1.89 | schematic |
| Start-up | <= 50 us | 4.8 | 5.7 | 4.6 | schematic |
| THD, 100 kHz 1.2 Vpp tone, whole circuit | <= -60 dB | -67.0 | -65.9 | -68.5 | schematic |
| Vddx above Vdd (stated target) | >= 1.3 V | 1.45 | 1.31 | 1.59 | schematic |
| Pump spur, model against transistors | <= 3 dB | | | | model, not built |
| Pump spur at the output (stretch) | <= -80 dBV | | | | model, not built |
| SNR (stated) | | | | | model, not built |

The system bench also prints the follower's Vds (0.22 V at tt, 0.19 V at slow, 0.24 V at fast) and the
largest output line among 10 MHz and its harmonics (the 20 MHz line, -82 to -84 dBV).

The same run took these CPU minutes (each ngspice run is single-threaded; summed over its corners and
samples). The whole run, with the planted fault, is about 116 CPU minutes.

| Bench | Runs | CPU minutes |
|---|---|---|
| system | 3 | 16.1 |
| transfer | 3 | 15.9 |
| tail | 3 | 5.6 |
| trimdac | 3 | 5.0 |
| stability | 3 | 4.9 |
| noise | 3 | 5.6 |
| trim | 8 samples | 51.8 |
| transfer_offset | 3 | 6.3 |
| planted fault (system at tt) | 1 | 4.5 |

The stability and noise benches, and the trim search, the trim DAC and the tail operating points, hold
the doublers' outputs Vx and Vg at the levels of one pump transient of the same run and stop the clock,
because ngspice has no periodic AC or noise analysis. The noise figure is therefore an estimate that
leaves out the pump's own noise and ripple.

## Use

The whole buffer at typical (power-up, pump start, idle and a 100 kHz tone):

    make sim

The unit tests of the trim search and the measurements:

    make test

The project needs `signoff`, the machine's sign-off command, together with ngspice and the SKY130 PDK under
`$PDK_ROOT`. `make signoff` (or `.ci/run`) runs every check of `signoff/linebuf.toml`. Only a last line of
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is on the pending list in
`signoff/pending`.

## Ports

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.62 to 1.98 V |
| `inp` | input | signal input |
| `inn` | input | feedback input, tied to `out` in the follower |
| `out` | output | drives 10 kOhm to mid-supply and 20 pF |
| `clk` | input | 10 MHz, 0 to Vdd |
| `ibias` | input | 10 uA into the macro |
| `trim4` to `trim0` | input | static trim code, `trim4` the MSB; 10000 is the untrimmed code |
| `vddx` | output | local supply, brought out for probing only |

## Files

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the top level `linebuf.spice` |
| `benches/` | ngspice decks and command benches |
| `linebuf/` | the production trim search, the measurements (THD, spur, linearity, trim step, tail fingers, device stress) and the bench helpers |
| `tests/` | unit tests, with their inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table, the record of design failures and the records outside CI |

`benches/system_stress.spice` is generated by `make stress-measures` from the netlist, and a unit test
fails when it is out of date. `make powerup` and `make trimdac-mismatch` repeat the records outside CI.
