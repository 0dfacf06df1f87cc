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

The [linebuf datasheet](doc/datasheet.rst) gives every row of the specification with its
figure at each corner, its source (model, or a simulation of the extracted core) and the run that made
it, together with the offset before and after trim and the main curves. Those figures come from one run
of `.ci/run` on a clean clone of commit f018f82, which ended SIGNOFF PASS for the buffer
(`signoff/linebuf.toml`) and for the drawn core (`signoff/linebuf_core.toml`). Both planted circuit
faults and the layout fault were caught in that run.

In every bench of the whole buffer the core (charge pump, clock driver and input stage) is its
capacitance-only extraction from the drawn layout, and the output stage and trim DAC are simulated from
their schematics. The stability, noise, trim DAC and tail benches, the trim search and the model's block
runs hold the doublers' outputs Vx and Vg at the levels of one pump transient of the same run and stop
the clock, because ngspice has no periodic AC or noise analysis. The noise figures are therefore
estimates that leave out the pump's own noise.

Two design targets, which are tighter than the specification, are still missed (see Design failures).
The loop's gain margin is 9.9 dB at slow with the input at 0.15 V, against 10 dB. On the extracted core,
Vddx sits 1.323 V above Vdd at the ff, 1.62 V, 85 C crossing, against 1.33 V (the specification asks for
1.3 V).

The crossings of the specification's ranges, the mismatch spread of the trim step, quiescent current,
headroom and phase margin, the power-up cases and the tail ammeter check are in Records outside CI.

### CPU time

The same run took 31 minutes on 8 cores with nothing else running, against an aim of 30. Each ngspice
run is single-threaded, so the time a run folder was busy stands for its CPU time, and the table sums
each bench's run folders.

| Bench | Runs | CPU minutes |
|---|---|---|
| trim | 8 | 52.5 |
| system | 3 | 26.1 |
| transfer | 3 | 25.4 |
| model | 3 | 14.2 |
| transfer_offset | 3 | 7.5 |
| stability | 3 | 6.4 |
| noise | 3 | 6.1 |
| trimdac | 3 | 5.9 |
| tail | 3 | 5.0 |
| all benches of the buffer (20.5 minutes of wall time) | 32 | 149 |
| planted class-AB bias fault (model at three corners) | 3 | 10.4 |
| planted pump fault (system at tt) | 1 | 7.6 |
| both circuit faults (wall time) |  | 7.8 |
| core configuration (DRC, LVS, extraction, core bench, layout fault; wall time) |  | 3.5 |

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

The unit tests of the trim search, the measurements and the model:

    make test

The datasheet's curves, from the folders of the last `signoff run` of the buffer, into `build/plots/`
(`make datasheet-plots` copies them into `doc/`):

    make plots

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
| `linebuf/` | the production trim search, the error and noise model, the measurements (THD, spur, linearity, loop margins, trim step, tail fingers, device stress) and the bench helpers |
| `tests/` | unit tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | the datasheet with its curves and their script, the design review table, the record of design failures, the records outside CI and the layout picture |
