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

Every figure below comes from one run of `.ci/run` on a clean clone of commit 3519ffd (`signoff run` on
`signoff/linebuf.toml` and `signoff/linebuf_core.toml`), which ended SIGNOFF OPEN for the buffer, with
only the model's rows open, and SIGNOFF PASS for the core. In every bench of the whole buffer the core
(charge pump, clock driver and input stage) is its capacitance-only extraction from the drawn layout, and
the output stage and trim DAC are simulated from their schematics; the table calls this source "extracted
core", and "pump held" where the doublers' outputs are held (below). Offsets are over eight fixed-seed
mismatch samples at tt, 27 C. The model rows are not built yet and are on the pending list.

| Row | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| deviation | at most 80 uV | 1.71 | 1.06 | 7.75 | extracted core |
| noise (estimate) | at most 8 uVrms | 4.09 | 3.77 | 4.28 | extracted core, pump held |
| offset_trimmed | at most 0.4 mV | 0.236 (worst of 8) |  |  | extracted core, 8 mismatch samples |
| tail_current | within 3 % | 0.037 | 0.632 | 0.434 | extracted core, pump held |
| vddx_ripple | at most 5 mVpp | 0.646 | 0.731 | 1.098 | extracted core |
| phase_margin | at least 55 deg | 74.5 | 76.5 | 68.6 | extracted core, pump held |
| ugb | at least 5 MHz | 7.10 | 8.73 | 6.09 | extracted core, pump held |
| iq | at most 0.6 mA | 0.430 |  |  | extracted core |
| trim_step | at most 0.6 mV | 0.565 | 0.569 | 0.558 | extracted core, pump held |
| trim_range | at least 8 mV | 8.42 | 8.49 | 8.32 | extracted core, pump held |
| rating (5 V devices) | at most 5.0 V | 3.87 | 3.63 | 4.13 | extracted core |
| startup | at most 50 us | 4.29 | 5.21 | 4.04 | extracted core |
| main_typ, main (THD at 100 kHz) | at most -60 dB | -71.8 | -72.0 | -69.6 | extracted core |
| offset_drift (stretch) | at most 3 uV/C | 2.32 (worst of 8) |  |  | extracted core, 8 mismatch samples |
| offset_untrimmed (stretch) | none | 0.47 to 1.32 (8 samples) |  |  | extracted core, 8 mismatch samples |
| vddx_headroom (stretch) | at least 1.3 V | 1.488 | 1.346 | 1.629 | extracted core |
| stress_1v8 (own row) | at most 1.98 V | 1.73 | 1.57 | 1.89 | extracted core |
| deviation_trimmed (own row) | at most 80 uV | 23.3 | 20.3 | 24.3 | extracted core, pump held |

The system bench also prints the follower's Vds (0.235, 0.206 and 0.256 V at tt, slow and fast) and the
largest output line among 10 MHz and its harmonics (-93.9, -95.7 and -92.9 dBV, each at 20 MHz). The
stability bench breaks the loop at 0.15 V, mid-supply and Vdd - 0.15 V, and the rows take the worst
level. Its worst gain margin is 12.3, 9.9 and 14.5 dB at tt, slow and fast; the 9.9 dB at slow, at 0.15
V, is 0.1 dB short of the 10 dB target of the design review (see Design failures).

The stability and noise benches, and the trim search, the trim DAC and the tail operating points, hold
the doublers' outputs Vx and Vg at the levels of one pump transient of the same run and stop the clock,
because ngspice has no periodic AC or noise analysis. The noise figure is therefore an estimate that
leaves out the pump's own noise and ripple.

The crossings of the specification's ranges, the mismatch spread of the trim step, quiescent current,
headroom and phase margin, the power-up cases and the tail ammeter check are in Records outside CI.

### CPU time

The same run took 35 minutes on 8 cores. Each ngspice run is single-threaded, so the time a run folder
was busy stands for its CPU time, and the table sums each bench's run folders. For part of this run the
machine also carried three simulations of other work, so these times are somewhat longer than those of a
run on an idle machine.

| Bench | Runs | CPU minutes |
|---|---|---|
| trim | 8 | 77.7 |
| transfer | 3 | 33.7 |
| system | 3 | 33.5 |
| stability | 3 | 8.6 |
| transfer_offset | 3 | 8.2 |
| trimdac | 3 | 7.3 |
| tail | 3 | 6.8 |
| noise | 3 | 6.2 |
| planted pump fault (system at three corners, wall time) | 3 | 8.0 |
| core configuration (DRC, LVS, extraction, core bench, layout fault; wall time) |  | 3.7 |
| all benches of the buffer | 29 | 182 |

## Layout

![The drawn core](doc/linebuf_core.png)

The core is 895.6 x 176.4 um (0.158 mm2). `layout/linebuf_core.tcl` sources the scripts of the charge
pump with its clock driver (`layout/linebuf_pump.tcl`) and of the input stage (`layout/linebuf_input.tcl`),
then places and wires the three cells. Every device comes from the kit's Magic generators. The pump's 56
MIM units (30 um squares, 102 pF in all) fill the right-hand part, with the pump's switches, follower and
replica at their left and the clock driver facing them across a routing channel. The input stage sits
under the clock driver inside its own substrate ring. Its pair is two rows of common-centroid fingers with
dummies, beside the tail row (five fingers and the reference finger in one well on Vddx), the folding
sinks interdigitated round their diode, and the matched cascodes. `signoff run signoff/linebuf_core.toml`
checks DRC (KLayout's deck and Magic's full rules), LVS, and the core bench's Vddx ripple on the
extraction. `make layout-picture` makes the picture.

## Use

The whole buffer at typical (power-up, pump start, idle and a 100 kHz tone):

    make sim

The unit tests of the trim search and the measurements:

    make test

The drawn core, into `build/layout/linebuf_core.gds`:

    make layout

The project needs `signoff`, the machine's sign-off command, together with ngspice, Magic, netgen, KLayout
and the SKY130 PDK under `$PDK_ROOT`. `.ci/run` builds the layout and runs every check of both
configurations in `signoff/`. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
every failure is on the pending list in `signoff/pending`. `make crossings`, `make mismatch`,
`make powerup` and `make tail-ammeter` repeat the records outside CI.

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
| `layout/` | the Magic scripts of the core and its blocks, and the picture script |
| `benches/` | ngspice decks and command benches |
| `linebuf/` | the production trim search, the measurements (THD, spur, linearity, loop margins, trim step, tail fingers, device stress) and the bench helpers |
| `tests/` | unit tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | the design review table, the record of design failures, the records outside CI and the layout picture |
