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
figure at each corner, its source (model, or a simulation of the extracted macro) and the run that made
it, together with the offset before and after trim and the main curves. Those figures come from one run
of `.ci/run` on a clean clone of commit 77d1fb0, which ended SIGNOFF PASS for the buffer
(`signoff/linebuf.toml`), the drawn core (`signoff/linebuf_core.toml`) and the drawn macro
(`signoff/linebuf_macro.toml`). Both planted circuit faults and the layout fault were caught in that run.

Every bench of the whole buffer simulates the capacitance-only extraction of the whole drawn macro: the
core (charge pump, clock driver and input stage), the output stage and the trim DAC, as placed and wired
with their pins. The stability, noise, trim DAC and tail benches, the trim search and the model's block
runs hold the doublers' outputs Vx and Vg at the levels of one pump transient of the same run and stop
the clock, because ngspice has no periodic AC or noise analysis. The noise figures are therefore
estimates that leave out the pump's own noise.

At the three sign-off corners the design targets of the reviews hold on the drawn macro: the loop keeps
at least 66.98 deg, 5.697 MHz and 10.04 dB at every input level, and Vddx sits at least 1.346 V above Vdd
(1.33 V target). At the crossings, outside CI, the loop keeps the specification's 55 deg and 5 MHz but
misses the targets at some (55.5 deg, 5.13 MHz), and the DC loop gain at Vdd - 0.15 V is 61.9 dB at fs,
1.98 V, 85 C, under our own 70 dB row. That case is on the pending list (see Design failures).

The crossings of the specification's ranges (with the skewed process corners), the mismatch spread of the
trim step, quiescent current, headroom and phase margin, the post-trim drift against planted offsets,
the power-up cases and the tail ammeter check are in Records outside CI.

### CPU time

The same run took 96 minutes on 8 cores, against an aim of 30. The whole-circuit transients of
the extracted macro take two to three times as long as those of the extracted core with the output
stage and trim DAC on the schematic, because the macro's extraction has about half as many devices
again (every output finger, stack finger and dummy is its own device) and three times the capacitors.
Each ngspice run is single-threaded, so the time a run folder was busy stands for its CPU time, and the
table sums each bench's run folders. Record runs shared the machine from 39 minutes into the run until
the faults were done, so the busy times of the benches still running then (system, trimdac,
transfer_offset, stability, tail and the last trim samples) and of the faults are longer than CI alone
would give.

| Bench | Runs | CPU minutes |
|---|---|---|
| trim | 8 | 141.9 |
| system | 3 | 107.1 |
| transfer | 3 | 78.0 |
| model | 3 | 35.8 |
| trimdac | 3 | 35.3 |
| transfer_offset | 3 | 31.7 |
| stability | 3 | 26.7 |
| tail | 3 | 17.0 |
| noise | 3 | 16.4 |
| all benches of the buffer (67.6 minutes of wall time) | 32 | 490 |
| planted class-AB bias fault (model at three corners) | 3 | 37.0 |
| planted pump fault (tail at three corners) | 3 | 16.8 |
| both circuit faults (wall time) |  | 16.2 |
| core configuration (DRC, LVS, extraction, core bench, layout fault; wall time) |  | 5.3 |
| macro configuration (DRC, LVS, extraction, LEF, macro bench; wall time) |  | 6.6 |

## Layout

![The drawn macro](doc/linebuf.png)

The macro is 925.56 x 322.69 um (0.299 mm2), and `make layout` writes its GDS and LEF abstract to
`build/layout/linebuf.gds` and `build/layout/linebuf.lef`. `layout/linebuf.tcl` sources the scripts of the
core (`layout/linebuf_core.tcl`), the output stage (`layout/linebuf_output.tcl`) and the trim DAC
(`layout/linebuf_trim.tcl`). The core sits at the top, and the output stage and the trim DAC stand in one row
under it, with a channel of metal2 lines between them that the blocks' ports reach on metal3. The supplies
enter at the bottom edge on two 10 um metal3 straps at the left, which feed the core's supply tracks at its
left edge and the channel's 4 um supply lines. Every device comes from the kit's Magic generators.

The output stage draws each class-AB stack device among the output fingers that it copies: six stack
fingers stand among 98 output fingers in one row of the same finger width, on the NMOS and the PMOS side
alike. The mirror and its cascodes are interdigitated, and the Miller capacitors and nulling resistors sit
beside the nodes they serve. The trim DAC's 31 unit sinks and 8 reference units form one array of three
columns, placed point-symmetric about the centre so that every bit shares the array's centroid, with
dummies all round and each unit's three MIM reservoirs over its own devices. The drawn core is described
in the datasheet.

| Pin | Edge | Layer | Position (um) |
|---|---|---|---|
| `vss` | bottom | metal3 | x 3.0 to 13.0 |
| `vdd` | bottom | metal3 | x 17.0 to 27.0 |
| `out` | bottom | metal3 | x 210.405 to 214.905 |
| `trim4` to `trim0` | bottom | metal3 | x 580.005, 585.005, 590.005, 595.005 and 600.005, each 0.4 wide |
| `ibias` | left | metal2 | y 126.855 to 127.255 |
| `inp` | left | metal2 | y 271.105 to 271.505 |
| `inn` | left | metal2 | y 272.105 to 272.505 |
| `vddx` | left | metal2 | y 273.205 to 273.605 |
| `clk` | left | metal2 | y 322.29 to 322.69 |

`signoff run signoff/linebuf_macro.toml` checks the macro's DRC (KLayout's deck and Magic's full rules),
LVS, extraction and LEF, and its quiescent current on the extraction (the `macro` bench). The drawn core
keeps its own configuration, `signoff/linebuf_core.toml`. `make layout-picture` makes both pictures.

## Use

The whole buffer at typical (power-up, pump start, idle and a 100 kHz tone), on the extraction of the
drawn macro, which it builds first:

    make sim

The unit tests of the trim search, the measurements and the model:

    make test

The datasheet's curves, from the folders of the last `signoff run` of the buffer, into `build/plots/`
(`make datasheet-plots` copies them into `doc/`):

    make plots

The drawn core and the drawn macro with its LEF, into `build/layout/`:

    make layout

The project needs `signoff`, the machine's sign-off command, together with ngspice, Magic, netgen, KLayout
and the SKY130 PDK under `$PDK_ROOT`. `.ci/run` builds the layout and runs every check of the
three configurations in `signoff/`. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
every failure is on the pending list in `signoff/pending`. `make crossings`, `make mismatch`,
`make drift`, `make powerup` and `make tail-ammeter` repeat the records outside CI.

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
| `layout/` | the Magic scripts of the macro, the core and their blocks, and the picture script |
| `benches/` | ngspice decks and command benches |
| `linebuf/` | the production trim search, the error and noise model, the measurements (THD, spur, linearity, loop margins, trim step, tail fingers, device stress) and the bench helpers |
| `tests/` | unit tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | the datasheet with its curves and their script, the design review table, the record of design failures, the records outside CI and the layout pictures |
