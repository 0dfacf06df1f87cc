# linebuf: rail-to-rail audio line buffer for SKY130

linebuf is a unity-gain line buffer for a SKY130 audio codec, delivered as a hard macro with production
offset trim. Its input stage is a single 5 V PMOS pair whose tail and n-well sit on a local supply, Vddx,
about 1.3 to 1.6 V above Vdd. Vddx comes from an on-chip charge pump (two cross-coupled voltage doublers
and a native source follower), so the pair works from below ground to Vdd - 0.15 V with no N/P crossover
and no offset step across common mode. The pair is folded into a current-driven Monticelli class-AB
output stage with Miller compensation, and a 5-bit current DAC at the folding nodes trims the offset.
The project also holds the first cut of a fully differential headphone driver built on the same input
stage, pump and trim DAC (Headphone driver, below).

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

The [linebuf datasheet](doc/datasheet.rst) gives every row of the specification with its figure at each
corner, its source (model, or a simulation of the extracted macro) and the run that made it, together
with the offset before and after trim and the main curves. Those figures come from one run of `.ci/run`
on a clean clone of commit 579a9c5 with an empty HOME, which ended SIGNOFF PASS for the buffer
(`signoff/linebuf.toml`), the drawn core (`signoff/linebuf_core.toml`) and the drawn macro
(`signoff/linebuf_macro.toml`). Both planted circuit faults and the layout fault were caught in that run.

Every bench of the whole buffer simulates the capacitance-only extraction of the whole drawn macro: the
core (charge pump, clock driver and input stage), the output stage and the trim DAC, as placed and wired
with their pins. `make netlist` writes that netlist: Magic's extraction with each group of parallel
fingers merged into one device that carries the group's count as both `m` and the kit's `mult`, so that
the group keeps its own mismatch (690 extracted MOSFETs into 318, every capacitor kept). The stability,
noise, trim DAC and tail benches, the trim search and the model's block runs hold the doublers' outputs
Vx and Vg at the levels of one pump transient of the same run and stop the clock, because ngspice has no
periodic AC or noise analysis. The noise figures are therefore estimates that leave out the pump's own
noise.

At the three sign-off corners the design targets of the reviews hold on the drawn macro: the loop keeps
at least 68.33 deg, 6.224 MHz and 10.79 dB at every input level, and Vddx sits at least 1.346 V above Vdd
(1.33 V target). At the eight crossings of the specification's ranges, outside CI, every row of the
specification that the crossing benches judge holds (the model, noise and trim benches did not run
there), and the loop keeps its targets too (at least 60.84 deg, 5.594 MHz and 11.44 dB).
Two figures there miss our own row or target and stand on the pending list: the DC loop gain is 61.6 dB
at fs, 1.98 V, 85 C, under our own 70 dB row, and Vddx sits 1.323 V above Vdd at ff, 1.62 V, 85 C, under
the 1.33 V target (see Design failures). With pair offsets of 4 mV planted on the mismatch samples, the
post-trim drift of corrections over 3.9 mV also exceeds the 3 uV/C of the stretch row, and that case is
on the list too.

The crossings (the loop, transfer, tail, trim DAC and whole-buffer benches, and the block benches), the mismatch spread of the
trim step, quiescent current, headroom and loop margins, the post-trim drift against planted offsets,
the power-up cases, the tail ammeter check, the solver profile and the merged fingers' mismatch are in
Records outside CI, all on the drawn macro of commit 7b148c7.

### CPU time

The same run took 17.0 minutes on 8 cores, alone on the machine. Each ngspice run is
single-threaded, so the time a run folder was busy (its last file written less its first) stands for its
CPU time, and the table sums each bench's run folders at the three corners, with the 8 trim samples.
"Before" is our run of `.ci/run` on a clean clone of commit 44e0cb7, the last commit before this work,
made the same way but with three jobs at a time beside other work on the machine, so its figures run
high where runs waited for a core (the faults most; the review of the drawn macro found about 45 CPU
minutes for both). DRC, LVS, extraction and the LEF check are one process each, and for them the table
takes the seconds that sign-off prints. The budget of 120 CPU minutes covers the buffer's benches,
both circuit faults and the two drawn configurations; at 69.9 CPU minutes a 2-core machine would need
about 35 minutes by the sum, which was not run on such a machine.

| Bench | Runs | Before (CPU minutes) | After (CPU minutes) |
|---|---|---|---|
| trim | 8 | 98.5 | 10.8 |
| transfer | 3 | 62.3 | 10.8 |
| system | 3 | 61.3 | 11.0 |
| model | 3 | 30.5 | 5.3 |
| transfer_offset | 3 | 25.9 | 3.9 |
| trimdac | 3 | 20.5 | 2.1 |
| stability | 3 | 14.3 | 2.1 |
| tail | 3 | 14.2 | 2.2 |
| noise | 3 | 12.3 | 2.1 |
| all benches of the buffer | 32 | 339.7 | 50.4 |
| planted class-AB bias fault (model at three corners) | 3 | 78.0 | 6.4 (0.5 of it the patched layout and netlist) |
| planted pump fault (tail at three corners) | 3 | 33.0 | 2.7 (0.5 of it the patched layout and netlist) |
| core configuration (DRC, LVS, extraction, core bench, layout fault) | | 22.9 in its core bench alone | 5.7 |
| macro configuration (DRC, LVS, extraction, LEF, macro bench) | | 6.9 of wall time | 4.2 |
| the three configurations | | 386, the CPU time of the whole run | 69.9, with about 0.5 for `make layout netlist` (timed in `make sim`) |

The headphone driver's configuration, on the schematic, from the CI run of commit aa1ff9e, alone on the
machine on 8 cores. In that run every bench of the buffer took 1.3 to 1.45 times its time in the run of
579a9c5 above, the plain transfer deck among them, whose deck and netlist did not change, so the machine
ran slower than it did then: the buffer's three configurations summed to 97.2 CPU minutes (81.9, 11.5
and 3.8) and the whole CI to 173.2 CPU minutes against the budget of 200, in 42.5 minutes of wall time.

| Bench of the headphone driver | Runs | CPU minutes |
|---|---|---|
| hp_trim (held search, trimmed offset, PSRR) | 8 | 24.5 |
| hp_system | 3 | 21.0 |
| hp_thd | 3 | 12.1 |
| hp_stability | 3 | 7.3 |
| hp_noise | 3 | 4.7 |
| hp_clock_stopped | 3 | 0.5 |
| planted stage-2 fault (hp_system at tt) | 1 | 6.0 |
| the configuration (budget 80) | 24 | 76.0 |

The levers, each tried on one bench at tt with its figures before and after, the solver profile that
chose them and every row's figure at tt before and after are in Records outside CI (Sign-off cost).

## Layout

![The drawn macro](doc/linebuf.png)

The macro is 925.56 x 322.09 um (0.298 mm2), and `make layout` writes its GDS and LEF abstract to
`build/layout/linebuf.gds` and `build/layout/linebuf.lef`. `layout/linebuf.tcl` sources the scripts of
the core (`layout/linebuf_core.tcl`), the output stage (`layout/linebuf_output.tcl`) and the trim DAC
(`layout/linebuf_trim.tcl`). The core sits at the top, and the output stage and the trim DAC stand in one
row under it, with a channel of metal2 lines between them that the blocks' ports reach on metal3. The
supplies enter at the bottom edge on two 10 um metal3 straps at the left, which feed the core's supply
tracks at its left edge and the channel's 4 um supply lines. Every device comes from the kit's Magic
generators.

The output stage draws each class-AB stack device among the output fingers that it copies. On the PMOS
side six stack fingers stand among 98 output fingers of the same width in one row; on the NMOS side the
stack's six 0.51 um fingers stand between two halves of eight 6.25 um output fingers, which gives the
class-AB loop more idle current at the cold corners (Design failures, Loop margins at every corner and
crossing on the drawn macro). The mirror and its cascodes are interdigitated, and the Miller capacitors
and nulling resistors sit beside the nodes they serve. The trim DAC's 31 unit sinks and 8 reference units
form one array of three columns, placed point-symmetric about the centre so that every bit shares the
array's centroid, with dummies all round and each unit's three MIM reservoirs over its own devices. The
drawn core is described in the datasheet.

| Pin | Edge | Layer | Position (um) |
|---|---|---|---|
| `vss` | bottom | metal3 | x 3.0 to 13.0 |
| `vdd` | bottom | metal3 | x 17.0 to 27.0 |
| `out` | bottom | metal3 | x 212.825 to 217.325 |
| `trim4` to `trim0` | bottom | metal3 | x 580.015, 585.015, 590.015, 595.015 and 600.015, each 0.4 wide |
| `ibias` | left | metal2 | y 126.255 to 126.655 |
| `inp` | left | metal2 | y 270.505 to 270.905 |
| `inn` | left | metal2 | y 271.505 to 271.905 |
| `vddx` | left | metal2 | y 272.605 to 273.005 |
| `clk` | left | metal2 | y 321.69 to 322.09 |

`signoff run signoff/linebuf_macro.toml` checks the macro's DRC (KLayout's deck and Magic's full rules),
LVS, extraction and LEF, and its quiescent current on the extraction (the `macro` bench). The drawn core
keeps its own configuration, `signoff/linebuf_core.toml`. `make layout-picture` makes both pictures.

## Use

The whole buffer at typical (power-up, pump start, idle and a 100 kHz tone), on the merged extraction of
the drawn macro, which it builds first. On a fresh clone of 579a9c5 with an empty HOME, alone on the
machine, it took 4.4 minutes, 27 s of them for the layout and the merged netlist and 3.6 minutes for
the simulation, and ended with main_typ met (-72.37 dB):

    make sim

The merged netlist that every bench of the buffer simulates, into `build/layout/linebuf_merged.spice`:

    make netlist

The unit tests of the trim search, the measurements and the model:

    make test

The datasheet's curves, from the folders of the last `signoff run` of the buffer, into `build/plots/`
(`make datasheet-plots` copies them into `doc/`):

    make plots

The drawn core and the drawn macro with its LEF, into `build/layout/`:

    make layout

The project needs `signoff`, the machine's sign-off command, together with ngspice, Magic, netgen,
KLayout and the SKY130 PDK under `$PDK_ROOT`. `.ci/run` builds the layout and runs every check of the
four configurations in `signoff/`, the headphone driver's among them. Only a last line of `SIGNOFF PASS`
is signed off; `SIGNOFF OPEN` means that every failure is on the pending list in `signoff/pending`. `make crossings`, `make mismatch`,
`make drift`, `make powerup`, `make tail-ammeter`, `make merged-pair` and `make profile` repeat the
records outside CI.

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

## Headphone driver

linebuf_hp is the fully differential version of the buffer, for driving a 32 Ohm earpiece or headphone
bridge-tied between `outp` and `outn` at a gain of -1 set by on-chip poly resistors. It keeps the
buffer's input technique: the same 5 V PMOS pair, tail and tail reference on the pumped Vddx, so the
input common mode may sit anywhere from ground to Vdd with no N/P crossover. The clock driver, the
charge pump and the trim DAC are the buffer's cells, included unchanged. The pair is folded into two
cascoded outputs (o1p, o1n); each side then has a non-inverting stage 2, a Monticelli class-AB output
stage with 1.8 V output devices for 35 mA, and nested Miller capacitors (Cm1 to o1, Cm2 to stage 2's
output). An output common-mode loop senses both outputs through 100 kOhm and steers stage 1's loads,
and a mute holds the two sides together until a detector sees Vddx at least about 1 V above Vdd. The
first cut is on the schematic only; nothing of it is drawn yet.

```
          clk --> clock driver --> pump --> vddx                     (the buffer's cells)
                                              | tail and n-well
  inp -- Rin --+--> PMOS pair, folded cascode --> o1p --> stage 2 (+) --> class-AB (-) --+--> outp
  inn -- Rin --+-->   (fully differential)    --> o1n --> stage 2 (+) --> class-AB (-) --+--> outn
               |           ^ fold_a, fold_b        ^ loads steered by cmctl              |
               +-- Rf -----+--- from outp, outn ---+-------------------------------------+
     trim[4:0] --> trim DAC        common-mode loop <-- outp, outn sensed; Vdd/2 divider
     vddx, vdd --> Vddx-ready detector --> mute: o1p to o1n, o2p to o2n, outp to outn
```

| Block | Subcircuit | What it holds |
|---|---|---|
| Input stage | `linebuf_hp_input` | the buffer's `linebuf_input` (pair, tail, tail reference, folded cascode) and cascoded PMOS loads steered by the common-mode loop |
| Output side, placed twice | `linebuf_hp_output` | stage 2 (PMOS common source into an NMOS mirror), floating class-AB control with translinear stacks, output NMOS W/L 3700 and low-threshold PMOS W/L 9000, Cm1 4.8 pF, Cm2 2 pF |
| Common-mode loop | `linebuf_hp_cmfb` | 100 kOhm sense resistors with 0.5 pF bypass, a Vdd/2 divider with its filter, a degenerated NMOS error pair |
| Gain network | `linebuf_hp_gain` | Rin and Rf of 10 kOhm, each four `res_high_po_1p41` segments |
| Mute | `linebuf_hp_mute` | a Vddx-ready detector with hysteresis and transmission gates across o1p and o1n, o2p and o2n, and from each output to a common node |
| Top | `linebuf_hp` | the above with the buffer's clock driver, pump and trim DAC |

### Results of the first cut

Every figure below comes from a simulation of the schematic in the CI run of commit aa1ff9e (clean clone,
empty HOME, alone on the machine), which ended SIGNOFF OPEN for `signoff/linebuf_hp.toml`: every row
that misses stands in `signoff/pending` with its reason. The rows are the project's own, from the plan
of the headphone driver, and are held as strictly as the buffer's locked rows. The benches hold Vx and
Vg at the levels of one pump transient and stop the clock for the AC, noise, THD and trim runs, as the
buffer's do.

| Row | Limit | tt | slow | fast | Unit | Bench |
|---|---|---|---|---|---|---|
| `hp_main_typ`, `hp_main`: 100 kHz, 1.6 Vpp tone into 32 Ohm after power-up, THD | at most -40 | -63.19 | -50.65 | -50.34 | dB | `hp_system` |
| `hp_thd`: 1 kHz, 1.6 Vpp into 32 Ohm, THD | at most -75 | -96.54 | -115.36 | **-57.69** | dB | `hp_thd` |
| (static transfer's figure beside it) | | -95.07 | -109.60 | -57.75 | dB | `hp_thd` |
| `hp_noise`: differential output, 20 Hz to 20 kHz | at most 15 | 7.84 | 7.16 | 8.91 | uVrms | `hp_noise` |
| `hp_offset_trimmed`, 8 samples at tt | at most 1.0 | 0.010 to 0.524 | | | mV | `hp_trim` |
| `hp_psrr`, 8 samples at tt | at least 70 | **50.39 to 62.96** | | | dB | `hp_trim` |
| `hp_cm`: largest deviation of the common mode from Vdd/2, idle | within +/-30 | **-258.0** | **-345.1** | -14.1 | mV | `hp_system` |
| `hp_phase_margin`: worst of 12 cases | at least 55 | **53.14** | **no figure** | 58.25 | deg | `hp_stability` |
| `hp_ugb`: differential loop at 32 Ohm | at least 2 | 2.969 | **no figure** | 3.320 | MHz | `hp_stability` |
| common-mode loop (stated) | | 81.88 deg, 0.967 MHz | | 80.69 deg, 0.818 MHz | | `hp_stability` |
| inner Miller loop's unity gain at idle (stated) | | 6.15 | | 12.33 | MHz | `hp_stability` |
| `hp_iq`: pump included | at most 1.2 | **3.453** | | | mA | `hp_system` |
| `hp_rating`: largest voltage over the device's rating (5.0 V; 1.98 V), computed from the two rows below for that run, which did not print it yet | at most 1 | **1.073** | 0.966 | **1.140** | | `hp_system` |
| `hp_rating_5v` | at most 5.0 | 4.052 | 3.884 | 4.233 | V | `hp_system` |
| `hp_rating_1v8` | at most 1.98 | **2.125** | 1.913 | **2.258** | V | `hp_system` |
| `hp_startup`: Vddx and both outputs settled | at most 50 | **no figure** | **no figure** | **no figure** | us | `hp_system` |
| `hp_pop`: largest differential excursion to the tone's start | at most 10 | 5.85 | 9.60 | 0.37 | mV | `hp_system` |
| `hp_clock_stopped` | at most 10 | 0.008 | 0.991 | 0.0004 | mV | `hp_clock_stopped` |
| `hp_power` (stretch): 1.13 Vpp into 16 Ohm, 1 kHz, THD | at most -60 | -92.93 | -110.95 | **-54.02** | dB | `hp_thd` |
| `hp_spur` (stretch) | at most -90 | -96.18 | **-86.74** | -113.24 | dBV | `hp_system` |
| `hp_pop_goal` (stretch) | at most 1 | **5.85** | **9.60** | 0.37 | mV | `hp_system` |

Figures in bold miss their row. The driver powers up, its pump starts, the mute releases and it drives
the tone into 32 Ohm at every corner, and the mute holds the outputs together with the clock stopped.
The main fault of the first cut is its output common mode: after power-up at tt and slow it cycles
between about 0.6 and 1.1 V with a period of about 3.5 us, while the differential output is unaffected.
That cycle is why the quiescent current, the common mode and the start-up have no passing figure; the
five attempts on it are in Design failures. The common-mode loop itself has 82 deg and 0.97 MHz at tt,
so the cycle is a large-signal one. At slow the stability bench finds no operating point at a
differential output of 0.8 V, and at fast the 1 kHz THD is -57.7 dB, neither traced yet.


The whole driver at typical (power-up, pump start, the mute's release, idle and a 100 kHz tone into 32
Ohm with 100 pF a side), on the schematic:

    make sim-hp

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.62 to 1.98 V |
| `inp`, `inn` | input | differential signal through Rin, any common mode from 0 to Vdd |
| `outp`, `outn` | output | bridge-tied load of 16 to 32 Ohm, 100 pF a side; `outp` is in phase with `inn` |
| `clk` | input | 10 MHz, 0 to Vdd |
| `ibias` | input | 10 uA into the driver |
| `trim4` to `trim0` | input | static trim code, 10000 untrimmed |
| `vddx` | output | local supply, for probing only |

## Files

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the top levels `linebuf.spice` and `linebuf_hp.spice` (the headphone driver) |
| `layout/` | the Magic scripts of the macro, the core and their blocks, and the picture script |
| `benches/` | ngspice decks and command benches |
| `linebuf/` | the production trim search, the error and noise model, the measurements (THD, spur, linearity, loop margins, trim step, tail fingers, device stress), the merge of the extraction's parallel fingers and the bench helpers |
| `tests/` | unit tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | the datasheet with its curves and their script, the design review table, the record of design failures, the records outside CI and the layout pictures |
