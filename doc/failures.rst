Design failures
===============

Each entry gives the failing case, its cause and the fix. Figures are from schematic runs with
``signoff sim`` unless an entry says otherwise.

Output PMOS lost its class-AB minimum at fast
---------------------------------------------
Case: in the first output stage the idle output PMOS carried 144 uA at ff, 1.98 V, 85 C with the output
at 0.15 V, so the class-AB loop had no control left there.

Cause: the low-threshold output PMOS at L = 0.5 um has strong drain-induced barrier lowering, which cancels
the floating pair's gate-voltage control at the fast corner.

Fix: the output PMOS is eight fingers of W = 40, L = 1 um, its replica matches it, and the floating pair
and its replicas are L = 2 um. The idle device now keeps 53 to 82 uA at fast (scratch run with a DC Vddx).

Folding-node level undefined
----------------------------
Case: the folding nodes' level came from a sink replica whose own drain voltage was left undefined, so
``fold_a`` and ``fold_b`` moved across corners and left the trim DAC's unit sinks short of compliance.

Cause: no element in the replica branch set the drain voltage that the folding sinks copy.

Fix: the level is the drop of a ``res_high_po`` resistor under a cascode replica at the cascodes' current
density. The folding nodes now sit at 0.39 to 0.44 V (system bench, tt, slow and fast).

Trim step above its window
--------------------------
Case: the first whole-buffer ``trimdac`` run at tt gave a mean step of 0.608 mV and a largest step of
0.612 mV, over the 0.600 mV limit.

Cause: the unit current was set to 68 nA from the planned gm1 of 240 uS, while the input-stage bench
measured 229 uS.

Fix: the reference PMOS that sets the unit current was narrowed from 2.76 to 2.45 um, which gave a largest
step of 0.564 to 0.566 mV at tt, slow and fast (27 C). After the later reference-chain change the CI run
gives 0.554 to 0.577 mV and a range of 8.27 to 8.61 mV.

Trim step window lost over mismatch
-----------------------------------
Case: over eight fixed-seed mismatch samples at tt, 27 C, the largest trim step reached 0.6015 mV on one
sample and the range fell to 7.61 mV on another (records outside CI, trim DAC over mismatch).

Cause: the step and the range moved together, so the unit current's global scale spread by about 5 %
(one sigma). The reference chain started from a W = 2, L = 2 mirror of the bias diode (2.8 %) and a
narrow PMOS mirror (2.3 %).

Fix: the mirror from ``nbias`` is sixteen W = 2, L = 2 devices in four strings, and the PMOS mirror is
W = 16 and 17.4 um, all at the same lengths as before so that the unit current still follows gm1 over
corners. The same eight samples now give steps of 0.564 to 0.595 mV and ranges of 8.27 to 8.73 mV.

Trim unit sinks: internal nodes far above every supply
-------------------------------------------------------
Case: in the ``system`` transient the internal nodes of the stacked unit sinks climbed to 5.0 to 5.7 V
between 7 and 12 us and came back, so the 5 V rating row read 5.68 V at tt, 6.14 V at slow and 5.02 V at
fast. The same happened at reltol 1e-4 and 1e-5.

Cause: each unit is four 5 V NMOS of L = 20 um in series with a common gate, because the model bins end
at L = 20 um. The kit's charge model for this device puts channel charge under the gate about 0.4 V
before it conducts, and its 40/60 split draws part of that charge from the inner nodes while the gate
line rises slowly at power-up. Nothing can flow back to them through devices that are still off, and each
inner node holds only about 1 fF, so they are pumped to volts. A single unit with a ramped gate showed
the same peak (5.65 V), and a copy of the model without that charge offset stayed under 0.5 V.

Fix: a 34 fF MIM capacitor from each inner node to the unit's source, 117 in all, drawn over the unit's
gate area. The inner nodes now stay under 0.30 V, the unit current is unchanged, and the rating row reads
3.56 to 3.81 V (system bench, tt and slow). Contacted diffusion between the devices alone, or shorter
devices in longer stacks, left peaks of 0.9 to 2.0 V.

Phase edge lifting ph1 above the supply
---------------------------------------
Case: with ph1b leading ph1 by 100 ps, the drain doubler's coupling lifted ph1 about 0.1 V above Vdd.

Cause: both flying capacitors of a cross-coupled doubler must move together in opposite directions;
a skew lets one plate's edge couple into the other through the switches.

Fix: pass gates equalise the two paths, leaving about 30 ps between ph1 and ph1b.

1.8 V devices over 1.98 V at fast
---------------------------------
Case: the project's own row for 1.8 V devices reads 2.042 V at fast (ff, 1.98 V, 85 C) in the clock
driver (``xp2_pre_n``), against 1.911 V at tt and 1.795 V at slow.

Cause: at 1.98 V the supply alone reaches the limit, so any overshoot beyond a rail fails. At fast every
internal edge of the clock driver takes about 30 ps, and each input edge kicks the next stage's output
20 to 70 mV past the rail through Cgd before that stage switches. Once the clock driver was mended, the
trim DAC's static bit drivers came next at 1.9812 V: the 5 V switch gates couple the folding nodes'
ripple back into their outputs.

Fix: the clock driver keeps its topology but is built from 5 V devices, and so are the trim bit drivers,
so the overshoot lands on thick oxide. This departs from the plan's rule that the rest of the Vdd domain
is 1.8 V. It costs about 6 % more pump supply current and more Vddx ripple (1.48 to 1.64 mV pp at slow
and fast, against 0.80 to 1.45 before). The worst 1.8 V device is now the trim DAC's reference PMOS at
1.89 V at fast, and the worst 5 V device 4.08 V (system bench in the CI run).

Trimmed large offset bows the transfer
--------------------------------------
Case: a part with an 8 mV pair offset (four times the planned 2 mV sigma), trimmed at mid-supply, bowed
by 117 uV at slow against the 80 uV limit, with the trim code at its end (0) and 0.47 mV left over.
At tt and fast it bowed by 72 and 70 uV (``transfer_offset`` bench, held doubler outputs).

Cause: the trim current is fixed while gm1 follows the tail current, which falls 2.2 % near the top of
the input range at slow, so the input-referred correction grows there. The nominal part bows by only
3 to 11 uV because its correction is small.

Fix: the untrimmed offset is held to a 1 mV sigma, and the project's own row ``deviation_trimmed`` runs
the transfer with a 4 mV pair offset of either sign and the code that cancels it. At 5 mV the slow corner
read 79.7 uV, too close to the limit to keep as the target.

Loop gain short of the budget at fast
-------------------------------------
Case: the DC loop gain at mid-range is 84 dB at fast against the plan's 90 dB (``stability`` bench), and
79 and 70 dB at the two ends of the range in a scratch run.

Cause: the low-threshold output PMOS has only about 0.3 V of source-gate voltage at fast, which squeezes
the cascoded PMOS mirror above it.

Fix: none yet. The specification's own row, the deviation, holds with room at fast (9 uV against 80), so
this is a budget miss that the model will have to carry for THD. With the output stage of the loop-margin entries below,
the ``stability`` bench gives 88.2 dB at mid-supply, 76.4 dB at 0.15 V and 72.7 dB at Vdd - 0.15 V at
fast.

Vddx headroom at hot, low supply
--------------------------------
Case: at ff, 1.62 V, 85 C the ``pump`` bench gave Vddx - Vdd = 1.276 V against the 1.3 V target, and
1.303 to 1.310 V at slow and at the two cold crossings, with the follower's Vds down to 0.179 V.

Cause: the headroom plus the follower's Vds is Vx - Vdd, which the drain doubler's loss (0.127 V at
1.62 V) fixes, so no gate-side change can raise one without taking the other. On top of that the
replica's offset VT is the difference of two native Vgs at a density ratio of 70, which is PTAT and took
31 mV more headroom at 85 C than at -40 C.

Fix: the flying capacitors are 29.1 pF, the ph1 plate drivers twice as wide, and the offset diode runs
at 1/8 of the rail follower's density (VT 0.05 to 0.07 V). The gate buffer grew to 12.7 pF and the Vddx
capacitor to 7.3 pF for ripple. With the drawn cells' changes below, the ``pump`` bench gives 1.340 to
1.657 V with a follower Vds of 0.193 to 0.239 V at tt, slow, fast and the four crossings.

Offset VT lowered alone
-----------------------
Case: an offset diode of W = 150 um (density ratio 15) raised the headroom to 1.321 and 1.332 V at the
hot and cold low-supply crossings, and the follower's Vds fell to 0.150 and 0.170 V.

Cause: as above, the drain doubler's loss was left as it was.

Fix: the larger flying capacitors and plate drivers of the entry above.

Wider drain doubler switches
----------------------------
Case: with 30 pF flying capacitors, doubling the four drain doubler switches lowered Vx by 4 mV at
ss, 1.62 V, -40 C and by 10 mV at ff, 1.62 V, 85 C, and the pump's supply current rose by 6 to 10 uA.

Cause: during each clock edge both switches of a side conduct for a moment and vx discharges into the
falling flying capacitor. Wider switches pass more of that charge and load the flying nodes.

Fix: the switches keep their size, and the plate drivers were doubled instead (Vx up 11 to 13 mV).

Faster plate drivers
--------------------
Case: ph1 plate drivers three times the old width with predrivers twice as wide gave 5 mV less Vx at
ss, 1.62 V, -40 C than drivers twice as wide on the old predrivers, and predrivers 1.5 times as wide
gave 8 mV less.

Cause: not measured. The likely cause is more skew between the ph1 and ph1b edges, because the ph1b
path runs through a pass gate matched to the old predriver.

Fix: the plate drivers are twice the old width and the predrivers keep theirs.

Drawn clock skewed the phases
-----------------------------
Case: the ``pump`` bench on the first extracted pump and clock driver gave Vddx - Vdd = 1.258 V at
ss, 1.62 V, -40 C with low passives and 1.279 V at slow, 70 to 90 mV under the schematic, with 4.0 mV pp
of ripple against 1.6.

Cause: two things. The clock driver's internal nets carry 20 to 45 fF of drawn wire that the schematic
left out, which delayed the inverter path against the pass gate, so each falling phase led the rising
one by up to 0.5 ns at tt and 1.5 ns at slow. The gate doubler's output then discharged into the falling
plate at every edge, which lowered vg by about 30 mV and put 8 mV pp on it. Also, the gate doubler's
1 pF flying nodes carried about 25 fF of wire, a further 2.5 % of vg - vr.

Fix: the clock schematic carried the drawn wire loads as estimates until the core was drawn (the
extraction holds them now), and its delay stages and pass gates
were resized so that at tt each rising phase leads the falling one by 0.1 to 0.3 ns. At slow one pair
still has its falling phase ahead, by 0.06 ns extracted and 0.23 ns on the schematic. The gate
doubler's flying capacitors are 1.8 pF, and every channel track spans only its own connections. The
extracted cells now give 1.325 to 1.632 V and at most 1.27 mV pp of ripple at the same seven corners.

Loop margins over the input range and the crossings
---------------------------------------------------
Case: with the loop broken at 0.15 V, mid-supply and Vdd - 0.15 V, the first output stage gave a UGB of
4.82 MHz at fast and 4.29 MHz at ff, 1.62 V, 85 C with res and cap high (both at Vdd - 0.15 V), a phase
margin of 49.5 deg at ss, 1.62 V, -40 C with res and cap low (mid-supply) and a gain margin of 7.8 dB at
slow (Vdd - 0.15 V), against the targets of 5.5 MHz, 60 deg and 10 dB (``stability`` bench).

Cause: gm1 is about 1.4 times higher at the cold crossings than at the hot ones, while the output stage
was weakest where gm1 is highest. Its idle current fell from 72 uA at tt to 43 uA at slow, and at the top
of the swing the output PMOS sits in triode, which takes 1.7 dB off the loop gain there.

Fix: the entries below, in the order they were tried. The output stage that came out of them is the one
in the schematic now.

Mirror gate pole
----------------
Case: the cascoded mirror's two W = 120, L = 2 devices put about 3 pF on ``iout_n``, a pole near 10 MHz
on the half of the signal that passes the mirror.

Cause: the mirror was sized for a low Vdsat at a long length.

Fix: W = 60, L = 1 at the same W/L. The phase margin rose by 5 to 6 deg at every corner and crossing, and
the DC loop gain fell by about 3 dB.

Compensation alone
------------------
Case: a search over the two Miller capacitors, the two nulling resistors and the idle current (with the
first class-AB loops) ended at a phase margin of 56 deg, a gain margin of 8.6 dB and a UGB of 5.0 MHz as
its worst figures over the seven corners and crossings and three levels.

Cause: at ss, 1.62 V, -40 C the two translinear stacks left their current sources 0.11 and 0.26 V, so
they carried 8.5 and 7.7 uA instead of 10 uA. The two loops were also sized for different idle currents
(80 uA for eight PMOS fingers at the replica's density, 50 uA for five NMOS fingers), so the floating
pair's split, and with it the idle current, moved with the corner. Raising the idle current with narrower replicas raised it most at fast and hot, where it
pushed the output PMOS deeper into triode at the top of the swing.

Fix: the stack sources and their reference run at a quarter of the density, the floating PMOS and its
replica are three times wider, and both loops now ask for the same idle current at the same split of the
floating pair. The idle current is 144 uA at slow, 212 uA at tt and 269 uA at fast.

Wider output PMOS
-----------------
Case: 16 and 24 output PMOS fingers at an unchanged idle current raised the UGB at Vdd - 0.15 V only from
0.79 to 0.82 and 0.84 of its mid-supply value at ff, 1.62 V, 85 C with res and cap high.

Cause: the PMOS gate grew to about 3.5 to 5 pF (estimated from the gate area) behind the 6.5 kOhm
nulling resistor, a pole near 5 to 7 MHz that cancels that side's zero. The lower Vsg also put the
mirror's output cascode in triode at fast and hot.

Fix: the PMOS side's nulling resistor is 2.5 kOhm and the NMOS side's 9.9 kOhm, so the zero comes from the
side with the small gate. The PMOS has 23 fingers of W = 40, L = 1.

Short output PMOS
-----------------
Case: output PMOS fingers of W = 20, L = 0.5 (a quarter of the gate area at the same W/L) gave a DC loop
gain of only 57 to 60 dB at Vdd - 0.15 V at fast and at ff, 1.62 V, 85 C, and no better than 67 dB after
the compensation was searched again.

Cause: the Vsg of the wide low-threshold PMOS fell to 0.25 V at fast, which put the mirror's output
cascode in triode. Drain-induced barrier lowering also raised the idle current to 172 uA at tt against
117 uA asked.

Fix: none. The output PMOS stays at L = 1.

Capacitors across the nulling resistors
---------------------------------------
Case: 0.3 and 0.6 pF MIM capacitors across each nulling resistor lowered the gain margin at slow from
8.6 to 6.4 and 5.8 dB.

Cause: they bypass the resistors at high frequency. The UGB rose by 6 to 10 %, but the poles above it
stayed, so the loop gain was higher where the phase reached -180 deg.

Fix: none. They were dropped.

Loop margins still short at two crossings
-----------------------------------------
Case: the output stage now in the schematic gives a worst phase margin of 59.3 deg (ss, 1.62 V, -40 C,
res and cap low, input at Vdd - 0.15 V), a lowest UGB of 5.36 MHz (ff, 1.62 V, 85 C, res and cap high,
Vdd - 0.15 V) and a worst gain margin of 10.0 dB (slow, 0.15 V), against targets of 60 deg, 5.5 MHz and
10 dB. At tt, slow and fast the phase margin is at least 67.2 deg and the UGB at least 6.06 MHz, and the
specification's 55 deg and 5 MHz hold at every corner, crossing and level.

Cause: the folded cascode's output current already lags the input by about 26 deg at 8.9 MHz at the cold
crossing and by 18 to 22 deg at 5.4 MHz at the hot one (measured at the cascode drains). This pole sits in
the input stage and scales with its temperature like gm1, which is 1.31 times higher at the cold crossing
(120 against 92 uS a side at Vdd - 0.15 V). The output stage has to leave the cold crossing's UGB near
9 MHz to keep 5.4 MHz at the hot one, and there only about 4 deg remain beyond 60 deg for the output
pole, the mirror and the PMOS gate. Every point that the searches above found with an idle supply current
under 0.40 mA traded one of the three figures against the others at about this level.

Fix: none in the output stage. Closing the last 0.7 deg and 0.14 MHz needs the input stage's folding pole
higher (more cascode current or less capacitance on the folding nodes), which this block cannot change.

With the 21 uA tail and its pair replica on ``inp`` (gm1 about 5 % higher), the same output stage read
58.2 deg at the cold crossing with res and cap low and 9.73 dB at slow, 0.15 V. The Miller capacitors
were then raised by 5 % (2.0 and 2.4 pF), and a sweep of the NMOS side's nulling resistor at slow and the
two res-and-cap crossings gave 59.8 deg, 5.46 MHz and 10.45 dB at 9.0 kOhm and 61.0 deg, 5.66 MHz and
9.09 dB at 10.8 kOhm. At 9.45 kOhm the worst figures over tt, slow, fast and the four crossings are
60.1 deg (cold crossing, res and cap low, Vdd - 0.15 V), 5.51 MHz (hot crossing, res and cap high,
Vdd - 0.15 V) and 10.1 dB (slow, 0.15 V), so the three targets hold, each by a small margin
(``stability`` runs in the records copy).

The tail replica was then cut to two fingers. On that schematic (commit 2d2fa89) the crossings give at
least 60.1 deg and 5.55 MHz, but slow gives 9.9 dB of gain margin at 0.15 V. At 9.25 kOhm the same runs
gave 10.06 dB at slow and 5.52 MHz at the hot crossing with res and cap high, but 59.93 deg at the cold
one with res and cap low. The three targets cannot all be held with this output stage and folding pole:
each is now within 0.1 of its target, and the resistor stays at 9.45 kOhm, which keeps the phase margin
and the UGB. The specification's 55 deg and 5 MHz hold with room at every corner and crossing, on the
schematic and on the extracted core.

Tail current falls near the top of the input range at slow
-----------------------------------------------------------
Case: at slow (ss, 1.62 V, -40 C) the tail current fell by 2.26 % between a mid-supply input and
Vdd - 0.15 V (``tail`` bench), against the 3 % limit and the 2 % the drawn core needs as margin.

Cause: the tail fingers' Vsd falls from 0.78 V to 0.27 V over that range, while the diode that sets their
gate sits at 1.4 V. Between 0.8 V and 0.27 V a finger loses 2.2 to 2.5 % of its current at -40 C, and in a
scratch sweep of one finger at ss, -40 C that loss barely moved with the device: W = 30 with L = 8 or 20
and W = 60 to 200 with L = 8 to 20 all lost 2.1 to 2.5 %, and L = 16 at W = 30 or L = 2 lost about 5 %.
More Vddx headroom does not help either, because the slope stays near 2 %/V above 0.3 V.

Fix: the reference finger is no longer a diode. Its drain sits under a replica of four pair fingers whose
gates are on ``inp``, so it sees the fingers' own Vsd at every input level, and the gate line is taken
from the replica's drain. The tail bench now reads 0.06 % at slow, 0.002 % at tt and 0.48 % at fast. The
replica's gates first sat on ``inn``, which put the injected test signal of the loop-gain bench into the
tail and cost 1.2 degrees of phase margin at fast; on ``inp`` they cost none.

Tail replica raised the 100 kHz tone's second harmonic
------------------------------------------------------
Case: with the tail's pair replica at the pair's own density (eight fingers of W = 50), the 100 kHz tone
of the ``system`` bench read -62.9 dB at fast, against -71.4 dB with the old diode reference, almost all
of it second harmonic (-63.0 dB).

Cause: the replica's source node (tref) follows the input, and at the pair's density it carries about as
much junction capacitance per microamp as the tail node, but in the 4.2 uA reference branch, which the
tail mirrors five times over. The charge it takes ripples the tail current at the tone's frequency, and
the pair's gm, moved by that ripple, multiplies the 8 mV of error voltage the loop needs at 100 kHz.

Fix: the replica is two fingers (four times the pair's density). Scratch ``system`` runs at fast gave
-62.5 dB with the eight fingers' gates on ``inn``, -70.8 dB with one finger (but a 2.6 % tail change at
slow) and -69.5 dB with two fingers, which keep the tail change at 1.19 % at slow.

Core GDS lost the resistor implant
----------------------------------
Case: the first LVS of the assembled core found the eight ``res_high_po_0p35`` segments extracted as
``res_generic_po``, although the input stage alone matched.

Cause: Magic writes the generated resistor implant layer (86/20) only at the first GDS write of a session.
The block scripts each wrote their own GDS before the core script wrote the core's, so the core's GDS had
no implant over the resistor. A scratch session that wrote a wrapper cell first and the input stage second
showed the same loss on the second write.

Fix: the block scripts write their GDS only when run alone, and the core script writes the one GDS of its
session.

Pump fault ran on the clean layout
----------------------------------
Case: in CI at 5a9ae36 the planted pump fault (the second drain flying capacitor on ph1) left main_typ
passing. Its build log showed that the patched layout script had stopped with a Tcl error, yet the fault
run went on.

Cause: once the patch moved the last capacitor off ph1b, the pump script found no stub on that port's
track and could not read its extent. Magic leaves with status 0 after a script error, so ``make layout``
succeeded and the copy kept the GDS of the clean layout, whose extraction the run simulated.

Fix: a port's track with no stub in the pump cell keeps a stub at the cell's edge, and ``make layout``
removes the old GDS first and fails when Magic writes none. The patched core then built, and the
patched schematic and layout matched in LVS (``signoff run signoff/linebuf_core.toml --only lvs`` on a
patched copy).

Magic's thick-oxide marker disagreed between the input stage and its devices
----------------------------------------------------------------------------
Case: writing the core's GDS, Magic reported seven CIF errors in ``linebuf_input`` on layer HVI, "parent
and child disagree on CIF", in 30 nm slivers along the folding sinks' tap bars. DRC passed. The first
drawing of the trim DAC gave 75 such errors.

Cause: the marker is grown and bridged from every thick-oxide layer. The tap bars were painted in the
block's own cell and the devices were its generated children, so the marker of each level was grown
apart, and the two did not agree where they met.

Fix: the input stage and the trim DAC are drawn into a scratch cell and flattened into their own cell,
so the marker is generated in one level. ``make layout`` now fails on any feedback entry of Magic, and the
core and the macro build with none.

Class-AB idle current with matched stack fingers
------------------------------------------------
Case: the translinear stacks' devices were drawn at a width of their own (3.07 um against output fingers
of 10 um on the NMOS side, 56.4 um against 40 um on the PMOS side). Drawn among the output fingers at the
same finger width (six stack fingers among 98 output fingers on either side, both ratios 16.33), the
output stage's idle current fell from 218 to 205 uA at tt, 148 to 129 uA at slow and 280 to 272 uA at fast
(schematic, output at mid-supply, scratch operating points).

Cause: the narrow NMOS stack device had carried extra current through the narrow-width effect, by an
amount that changed with the corner. With equal finger widths the finger ratio alone sets the current.

Fix: none needed. The lower idle current costs no row: at slow the gain margin rose from 9.9 to 10.3 dB
on the schematic, and the THD and main rows keep their margins (datasheet). The ratio now holds over
gradients and corners as the review asked.

Trim DAC legs loaded the folding nodes
--------------------------------------
Case: with the first drawing of the trim DAC, the phase margin at tt fell from 73.2 to 65.3 deg
(``stability``, the trim DAC extracted, the rest on the schematic).

Cause: the legs' own wiring, about 1.3 pF in all, hangs on ``fold_a`` and ``fold_b`` through the on
switches, so it loads the folding nodes' pole.

Fix: each leg has its own short metal3 trunk in every column of the array that it uses, away from the
capacitors, which brought the legs down to about 0.35 pF and the folding nodes to 12 to 13 fF of wire
each. The margin is now 71.5 deg at tt and 71.9 deg at slow with the trim DAC drawn.

Post-trim drift grows with the offset corrected
-----------------------------------------------
Case: with the 27 C code held, a 4 mV pair offset planted at tt (no mismatch) drifted 8.9 uV/C from
-40 C to 85 C after trim, and a mismatch sample with 2.21 mV untrimmed drifted 3.8 uV/C, against the
specification's stretch row of 3 uV/C.

Cause: the correction is a current over gm1, and the weak-inversion pair's gm1 falls about as 1/T, while
the unit current fell only 0.04 %/C (tt, -40 to 85 C). The correction therefore grew with temperature.

Attempts, each with the drift of a +4 and a -4 mV planted offset after trim (held operating points, tt):

- Diode lengths of 2, 1, 8 and 16 um against the mirror's 8 um: the unit current's slope moved only
  between -0.04 and +0.13 %/C, and the drift was 5.2 to 11.8 uV/C (the 1 um diode also ran out of trim
  range).
- Wider diode and mirror at the same lengths (32/4 against 36/8, 64/4 against 72/8): -0.04 %/C, 8.6 uV/C.
- The mirror in narrow fingers of its width bin: eight fingers of 4.5 um gave -0.167 %/C and 3.6 and
  3.0 uV/C. Wider fingers (eight of 9 um) gave only -0.067 %/C and 7.3 uV/C.
- Short mirrors reached -0.14 to -0.26 %/C, but moved the unit current by 6 to 8 % between ss and ff and
  left the mirror 1 to 2 um2 of gate, so they were dropped.

Fix: the mirror ``xpset`` is six fingers of 4.6 um at L = 8 um under a diode of four 32/4 fingers. The
unit current now falls 0.17 %/C, and the drift of the planted offsets is 1.91 and 1.33 uV/C at 2 mV and
3.76 and 3.17 uV/C at 4 mV (``drift`` bench, tt). The drift of a 4 mV correction stays over the stretch
row, because gm1 needs a unit current slope of about -0.25 %/C, which no mirror in one width bin gave
here. The trim step stays 0.547 to 0.564 mV over the corners.

System bench past its time-out on the extracted macro
-----------------------------------------------------
Case: the first CI run with the whole macro extracted (commit ea00c86) stopped the ``system`` bench at
slow after its 30 minutes, so five rows had no figure at slow. At tt it had taken 29 minutes.

Cause: the extracted macro holds 968 devices and 1144 capacitors, against about 660 devices with the
output stage and trim DAC on the schematic, because every output finger, stack finger and dummy is its
own device. Its whole-circuit transients take two to three times as long as before, and record runs
started beside CI slowed them further.

Fix: the whole-circuit benches (``system``, ``transfer``, ``model`` and the macro bench) have 40 to 60
minutes, and CI runs alone. The CPU table in the README gives the cost.

Loop at the crossings on the drawn macro
----------------------------------------
Case: the ``stability`` bench at the crossings on the extracted macro (Records outside CI) gave a DC loop
gain of 61.9 dB at fs, 1.98 V, 85 C with the input at Vdd - 0.15 V, under our own row's 70 dB. It also
gave a phase margin of 55.5 deg at ss, 1.62 V, -40 C with resistors and capacitors low, and a UGB of 5.13
to 5.34 MHz at the hot crossings of low supply and at fs, 1.98 V, 85 C, against the design targets of
60 deg and 5.5 MHz. The specification's own limits (55 deg, 5 MHz) hold there.

Cause: not analysed yet. At fs and hot the slow NMOS and fast PMOS move the class-AB idle point, and the
output devices near triode within 0.15 V of the rail take the loop gain down with them. The drawn
output stage and trim DAC add wiring to the folding nodes and the Miller nodes that the schematic's
estimates did not carry.

Fix: none yet, and no attempt was made in this landing. The DC loop gain at fs, 1.98 V, 85 C stands in
the pending list.

Loop margins on the drawn macro: the cause
------------------------------------------
Case: as in the entry "Loop at the crossings on the drawn macro", the extraction of the drawn macro at
commit 958cc18 missed 60 deg at ``cold_rc_low`` and 5.5 MHz at ``hot_low``, ``hot_low_rc_high`` and
``fs_hot``, each worst with the input at Vdd - 0.15 V.

Here and in the entries below, "edited netlist" marks a hand run of the ``stability`` bench's AC
analysis (loop broken at the three input levels, doubler outputs held at the bench's own levels) on a
copy of the macro's merged extraction of 958cc18, with capacitors removed or device sizes changed in
the copy. On the unedited copy these runs give the bench's figures to the printed digit.

Cause: the drawing took about 2 deg and 0.37 MHz, and the matched stack fingers that came with it cost
about 3 deg more at the cold crossings.

The drawn wiring on the suspect nets, from the C lines of the macro's extraction:

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring (fF)
     - Largest parts (fF)
   * - ``fold_a``, ``fold_b``
     - 243, 252
     - tail 68, inp or inn 55, vss 41 to 44, each other 28
   * - ``iout_p``, ``iout_n``
     - 131, 123
     - vss 55 (``iout_p``), vdd 24 and pcasc 23 (``iout_n``)
   * - ``gatep``
     - 298
     - vdd 117, out 60, vss 35
   * - ``millern``, ``millerp``
     - 109, 124
     - out 103 and 115
   * - ``out``
     - 524
     - vss 122, the Miller nodes 218, vdd 106, gatep 60
   * - the trim DAC's five legs
     - 348
     - vss and each other

The same capacitors taken out of the netlist (edited netlist):

.. list-table::
   :header-rows: 1

   * - Capacitance removed
     - Phase margin, ``cold_rc_low`` (deg)
     - UGB, ``hot_low_rc_high`` (MHz)
   * - none
     - 55.55
     - 5.134
   * - the output stage's wiring
     - 54.96
     - 5.445
   * - the Miller plates against out alone
     - 53.00
     - 5.297
   * - the trim DAC's wiring
     - 56.91
     - 5.197
   * - the folding nodes' wiring
     - 58.92
     - 5.240
   * - all wiring in the macro
     - 60.14
     - 5.624

The core extracted with the output stage and trim DAC on their schematics gives 57.50 deg and 5.499 MHz
there, so drawing those two blocks cost 2.0 deg, mostly through the legs and the folding nodes, and
0.37 MHz, mostly through the Miller plates' 0.1 pF each against out. No layout reaches both targets,
since even a macro with no wiring at all misses 60 deg.

The rest lies in the output stage's schematic. The whole schematic of 958cc18 gives 56.79 deg at
``cold_rc_low``, while the output stage of commit ada359b (five 10 um output NMOS fingers against one
3.07 um stack device) gives 60.17 deg on the same core. With the stack fingers matched to the output
fingers (Class-AB idle current with matched stack fingers) the idle current at the cold corners fell
to 122 to 124 uA, against 138 to 140 uA with the old shapes in the macro (edited netlist, 59.47 deg).
The cold corners are where gm1, and with it the UGB (7.9 to 8.4 MHz at the worst level), is highest
while the idle current, and with it the output pole, is lowest. Output devices 1.5 times as large at
the same density, with 1.5 times the idle current, gave 64.0 deg at ``cold_rc_low`` (edited
netlist).

The hot crossings' UGB is low because gm1 of the weak-inversion pair falls as 1/T, and at Vdd - 0.15 V
the output PMOS sits near triode (gm/gds of 5 at fs, 85 C), which takes 1.7 dB off the mid-band loop
gain against mid-supply at ``hot_low_rc_high``.

Fix: the entries below.

Loop margins from layout and compensation alone
-----------------------------------------------
Case: with the folding nodes' wiring cut to 60 % and the trim legs' to 50 % (most of the folding
nodes' wiring runs along the pair's own strips, so a re-route would save less), a search over both Miller capacitors and both nulling resistors gave
at best 58.1 deg, 5.30 MHz and 9.0 dB as the worst figures over tt, slow, fast and the eight crossings
(edited netlist).

Cause: each of the three targets traded against the others at about that level. Less wiring on the
folding nodes raised the phase margin at the cold crossings but lowered the gain margin at slow.

Fix: none. The circuit had to change.

Loop margins from more cascode current
--------------------------------------
Case: folding sinks of six fingers a side (27 uA, 16.5 uA in each cascode), with the floating pair
about twice as wide and the stack currents 5 % lower so that the idle current stayed, and the
compensation searched again, gave 58.64 deg, 5.46 MHz and 10.08 dB (edited netlist), and 60.15 deg,
5.49 MHz and 10.04 dB with the wiring cuts of the entry above. The DC loop gain fell to 63.9 dB at fast
and 52.6 dB at fs, 1.98 V, 85 C.

Cause: the folding pole rises with the cascode current, but the impedance of the gain node falls with
it, and at fast the ``dc_loop_gain`` row fails.

Fix: none. The cascodes keep 8 uA.

Loop margins from more idle current
-----------------------------------
Case: the class-AB stack currents raised by 10 to 19 %, with the compensation searched again, the
folding nodes' wiring cut to 85 % and the legs' wiring left out, gave at best 59.8 deg, 5.47 MHz and
9.6 dB for 80 uA more supply current at tt (edited netlist, supply current of the held operating
point).

Cause: a higher stack current raises the idle current by about the same factor at every corner, so
most of the extra current goes where the margins are already wide (tt and the hot corners).

Fix: none. The fix below raises the idle current mostly at the cold corners.

Loop margins at every corner and crossing on the drawn macro
------------------------------------------------------------
Case: the loop targets (60 deg, 5.5 MHz and 10 dB at 0.15 V, mid-supply and Vdd - 0.15 V) must hold
at tt, slow, fast and the eight crossings on the drawn macro.

Cause: as found above, the output pole at the cold corners, and the drawn plates and wiring.

Fix: three changes, in commits 1ee36e5 and ebdddef.

- The output NMOS is eight fingers of 6.25 um (50 um as before) in two halves, with the stack's six
  0.51 um fingers between them. This gives up on purpose the matched finger width of the entry
  "Class-AB idle current with matched stack fingers". At cold the kit's models give the narrow stack
  fingers relatively more gate voltage for their current than the wide output fingers, so the idle
  current rose from 122 to 150 uA at slow and from 124 to 152 uA at ``cold_rc_low``, while tt went
  from 201 to 213 uA and fast stayed at 268 to 271 uA (held operating points on the extracted macro).
  The stack still stands between the output's halves, so a gradient moves both alike.
- The input pair and the tail's pair replica are L = 0.5 at the same width. Half the gate area on the
  tail and folding nodes gave 2.4 deg more at ``cold_rc_low`` and 1.1 dB more gain margin at slow
  (edited netlist). The trim step is now 0.543 to 0.554 mV and the input noise at tt 4.24 uVrms,
  against 0.550 to 0.561 mV and 4.09 uVrms in the CI run of 77d1fb0.
- The Miller capacitors are 1.73 and 2.24 pF (from 2.0 and 2.4 pF), to which the drawn plates add
  about 0.1 pF each against out, and the NMOS nulling resistor is 10.8 kOhm (from 9.45), drawn as six
  segments.

The fix costs supply current. With the output NMOS at 44 um (eight 5.5 um fingers) and the rest of
the fix, the supply current stays within 2 uA of its old value, but ``cold_rc_low`` gives 58.5 deg
(edited netlist), so we kept 50 um: the ``system`` bench at tt gives 0.4275 mA, against 0.414 mA in
the CI run of 77d1fb0.

The ``stability`` bench on the extracted macro, worst of the three input levels, before (958cc18) and
after (the cells of ebdddef with the benches of 958cc18, on a branch that was later put onto main), with
the crossings appended to a scratch copy of the configuration:

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase margin (deg)
     - UGB (MHz)
     - Gain margin (dB)
     - DC loop gain at Vdd - 0.15 V (dB)
     - Lowest DC loop gain (dB)
   * - tt
     - 71.10 / 73.49
     - 6.610 / 7.203
     - 12.47 / 12.95
     - 84.39 / 82.96
     - 84.39 / 82.96
   * - slow
     - 70.60 / 75.61
     - 7.923 / 8.848
     - 10.04 / 10.78
     - 86.99 / 86.32
     - 86.99 / 86.32
   * - fast
     - 66.98 / 68.37
     - 5.697 / 6.226
     - 14.52 / 15.06
     - 74.36 / 73.54
     - 74.36 / 73.54
   * - ``cold``
     - 63.26 / 68.47
     - 8.058 / 8.895
     - 11.49 / 12.27
     - 87.06 / 86.42
     - 87.06 / 86.42
   * - ``hot_low``
     - 72.80 / 73.89
     - 5.342 / 5.847
     - 13.87 / 14.37
     - 73.77 / 72.40
     - 73.77 / 72.40
   * - ``hot_low_rc_high``
     - 79.69 / 80.91
     - 5.134 / 5.658
     - 12.40 / 12.81
     - 73.20 / 71.00
     - 73.20 / 71.00
   * - ``cold_rc_low``
     - 55.55 / 60.87
     - 8.304 / 9.090
     - 12.56 / 13.50
     - 87.18 / 86.58
     - 87.18 / 86.58
   * - ``sf_cold``
     - 63.85 / 63.74
     - 8.387 / 8.910
     - 11.45 / 11.44
     - 91.54 / 90.58
     - 91.54 / 90.58
   * - ``sf_hot``
     - 71.63 / 72.19
     - 5.627 / 6.193
     - 12.91 / 13.25
     - 81.83 / 78.97
     - 81.83 / 78.97
   * - ``fs_cold``
     - 66.40 / 72.12
     - 7.934 / 8.686
     - 10.95 / 12.21
     - 85.26 / 84.02
     - 85.26 / 84.02
   * - ``fs_hot``
     - 73.78 / 77.67
     - 5.244 / 5.594
     - 13.72 / 15.08
     - 61.91 / 62.56
     - 61.91 / 61.67

Every target now holds at every corner and crossing, by 0.87 deg at ``cold_rc_low``, 0.094 MHz at
``fs_hot`` and 0.78 dB at slow. The DC loop gain at fs, 1.98 V, 85 C is the next entry.

The other rows run after the fix still hold (``signoff sim`` on the extracted macro, the same branch):

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - slow
     - fast
   * - ``tail_current`` (%)
     - 0.0005
     - 0.134
     - 0.684
   * - ``trim_step`` (mV)
     - 0.5497
     - 0.5538
     - 0.5428
   * - ``trim_range`` (mV)
     - 8.200
     - 8.261
     - 8.098
   * - ``noise`` (uVrms)
     - 4.240
     - 3.897
     - 4.431
   * - ``deviation`` (uV)
     - 2.004
     - 0.516
     - 9.813
   * - ``iq`` (mA), ``main_typ`` (dB), ``vddx_headroom`` (V)
     - 0.4275, -72.52, 1.488
     -
     -

Over the eight mismatch samples of the ``trim`` bench at tt the trimmed offset is 0.003 to 0.237 mV and
the drift 0.15 to 0.94 uV/C. The untrimmed offset spreads wider with the shorter pair, 0.16 to 2.97 mV
against 0.11 to 1.66 mV in the CI run of 77d1fb0.

The trim range at fast now keeps only 0.1 mV over its 8 mV limit (8.20 mV in the CI run of 77d1fb0),
because the step fell by about 1.3 % with the shorter pair.

DC loop gain at fs, 1.98 V, 85 C
--------------------------------
Case: our own 70 dB row. On 958cc18 the DC loop gain at fs, 1.98 V, 85 C was 61.9 dB at Vdd - 0.15 V
and 65.1 dB at 0.15 V. After the fix above it is 62.6 and 61.7 dB (table above), and 71.0 dB at
``hot_low_rc_high``.

Cause: the low-threshold output PMOS needs only 0.28 to 0.31 V of Vsg at fs, 85 C, and that is all the
room the PMOS mirror's output device and its cascode have between vdd and ``gatep``. At Vdd - 0.15 V
the mirror's input cascode was in triode (Vsd 77 mV against a Vdsat of 89 mV) and the output cascode
29 mV above its Vdsat, with a gm/gds of 5.7 against 17 at fast (schematic output stage on the extracted
core). The gain at ``gatep`` was 12 to 13 dB under fast's, and the output devices near triode at
either end of the range leave only 8 to 17 dB in the output stage there. With the mirror's sources
and its triode bias device 0.1 V above vdd, a diagnostic only, the fixed macro gives 72.7 to 73.6 dB
at both ends (edited netlist).

Attempts, each in an edited netlist of 958cc18 unless it says otherwise (lowest level):

- Less mirror Vsd, with the triode bias device 12 and 24 um wide: 62.8 and 61.0 dB, because the
  mirror device itself then nears triode. On the fixed macro, 12 um gave 62.8 dB.
- The mirror twice as wide, alone and with the 12 um bias device: 63.1 and 64.5 dB, with the phase
  margin at ``cold_rc_low`` down to 54.1 and 53.9 deg.
- The mirror's cascodes twice as wide or at L = 0.5 on the fixed macro: 60.9 and 57.3 dB.
- The output PMOS at 0.75 and 0.6 of its width, for more Vsg: 64.1 and 64.0 dB, with the UGB at
  ``hot_low_rc_high`` down to 5.04 and 4.84 MHz, since the denser PMOS is nearer triode at
  Vdd - 0.15 V. At L = 1.5: 65.8 dB and 4.6 MHz.
- More idle current, for more Vsg: 66.0 dB with 1.5 times the idle current (107 uA more at tt), and
  70.0 dB with 1.7 times (146 uA more), where the UGB at the hot crossings fell to 4.79 MHz.

Fix: none. The best figure that keeps the loop targets is the 61.7 dB of the fix above. Meeting 70 dB
needs about 0.1 V more room for the mirror at fs and hot, which this output stage gives only for
about 0.15 mA more idle current and a slower loop at the hot crossings. A mirror supplied from a
rail above vdd, or a gain-boosted output cascode, would be a new block, and neither was tried. The
case stays on the pending list. ``make crossings`` on commit 7b148c7 (Records outside CI) gives 61.63 dB
at 0.15 V and 62.53 dB at Vdd - 0.15 V there, and the output operating-point bench at ``fs_hot`` (block
schematics) puts the mirror's output cascode 1.8 mV inside triode with the output at 0.15 V and the
output PMOS 0.6 mV above its Vdsat at Vdd - 0.15 V.

Vddx headroom at the hot low-supply crossings on the drawn macro
----------------------------------------------------------------
Case: ``make crossings`` on commit 7b148c7 (Records outside CI) gives Vddx - Vdd = 1.3229 V at ff,
1.62 V, 85 C and 1.3274 V there with resistors and capacitors high, over the specification's 1.3 V but
under the design's own 1.33 V target from the review of the first landing (T2). The other six crossings
give 1.3369 V or more.

Cause: not split. The ``pump`` bench, which runs the pump and clock driver from their schematics into a
25 uA stand-in for the input stage, gives 1.356 and 1.358 V at those crossings, so the whole drawn macro
sits 27 to 42 mV under it at every crossing. The drawn pump's wiring and the real load share that
difference, and neither was measured alone. As the entry "Vddx headroom at hot, low supply" found, the
headroom plus the follower's Vds is set by the drain doubler's loss, and the follower keeps 0.214 V here.

Fix: none on the drawn macro. The attempts on the pump's schematic are the three entries after "Vddx
headroom at hot, low supply"; each traded the headroom against the follower's Vds or lost Vx. The case
stands in the pending list.

Trim DAC slow to settle after power-up
--------------------------------------
Case: ``make powerup`` on commit 7b148c7 (Records outside CI) ran power-up at the trim codes 00000 and
11111 as well as 10000. A hand run of the power-up deck at tt and code 10000, with averages over 3 us
windows, gave a supply current of 0.4275 mA at 12 to 15 us, the system bench's idle window, against
0.4106, 0.4038 and 0.4034 mA at 20, 30 and 40 us and after; the output moved by 0.28 mV over the same
time, and Vddx by less than 0.01 mV. On commit 958cc18, before the loop fix, the system bench read
0.414 mA and the power-up bench 0.3913 mA after 80 us, so the row read high there too.

Cause: the DAC's shared gate node ``ngate`` settles slowly. It stood at 0.864 V at 12 to 15 us, 1.077 V
at 20 us and 1.134 V from 40 us on. The bias and the pump are settled by 12 us.

Fix: none in the circuit. Start-up at every code stays inside the specification's 50 us (Records
outside CI), and the trim search and the trimmed offset start from operating points, which see the
settled DAC. The system bench keeps its 12 to 15 us window, since a later one would lengthen every
whole-circuit run, so its ``iq`` row reads 24 uA (6 %) above the settled current at tt, on the safe side
of the row's 0.6 mA.

Headphone driver: common-mode loop oscillates after power-up
------------------------------------------------------------
Case: in the whole-driver transient at tt (``hp_system``) the outputs' common mode never settled after
the mute's release. Both outputs moved together between about 0.6 and 1.1 V, the differential output
stayed within a few mV and the 100 kHz tone still met ``hp_main_typ``, but the quiescent current read
3.5 mA and the common mode missed ``hp_cm``. A warm-started pump transient, which begins near the
operating point, stayed put.

Cause, as far as it was found: the common mode has no load resistor, so stage 3 runs at its full gain
for it, and the loop through Cm1 and Cm2 is far weaker in phase than in the differential mode. A 0.5 mA,
200 ns common-mode kick into both outputs of the held driver at tt grew into a rail-to-rail oscillation
near 1.5 MHz with Cm2 at 0.2 and 0.5 pF, and rang down with 1 pF. The common-mode path through the
pair's finite tail impedance is positive feedback: breaking only the error amplifier's output gave a
loop gain with -180 deg at DC, so the loop is now broken where the outputs meet everything that senses
them (``hp_stability``). Small-signal, that loop has 82 deg and 0.97 MHz at tt. The large-signal cycle
that remains is slower (about 3.5 us) and was not traced to one element; in it stage 2 runs from nearly
off to full current, and the shared gate of stage 1's PMOS cascodes moved with the common mode.

Attempts, each with the whole-driver transient at tt:

1. The mute's output holds (1.1 pF of switch junctions) hung on the common-mode sense node, which put a
   pole near 1.9 MHz in the loop. They now meet at their own node, and the sense bypass went from 0.2 to
   0.5 pF. The outputs still swung from 0.93 to 1.78 V.
2. Only 2.5 uA of stage 1's 8.5 uA load was steered, from a weak-inversion error pair, for a crossing
   near 1 MHz. The warm-started pump transient then oscillated too.
3. Cm2 from 0.2 to 2 pF. The kick rang down, the differential loop lost about 7 deg (53.1 deg at 32 Ohm,
   idle), and the power-up transient still swung from 0.52 to 1.03 V. At 1.25 pF the unplugged
   differential loop peaked back through 0 dB near 27 MHz.
4. The whole load steered again (0 to 17 uA), with the error pair degenerated by 14 kOhm to keep the
   crossing near 1 MHz, so that the loop can slew 3.5 times faster. The common mode still swung from
   0.64 to 1.08 V with a period of about 3.5 us.
5. A 1 pF MIM holding the shared gate of stage 1's PMOS cascodes to vdd, which had moved with the
   common mode. No change (0.64 to 1.08 V); the capacitor was taken out again.

The rows ``hp_cm`` (largest deviation over the idle window), ``hp_iq`` and ``hp_startup`` stand in the
pending list with these attempts.

Headphone driver: held operating points did not converge
--------------------------------------------------------
Case: the first held AC run of the whole driver ran for 15 minutes, until its time-out, in gmin
stepping, source stepping and the transient operating point, and the one at a differential output of
0.8 V found the outputs at the rails. A DC sweep of the driver stalled the same way.

Cause: the mute's detector and gate drive are bistable, and the class-AB control adds loops that Newton
has to close from nothing; with the common mode unstable (above) a transient operating point does not
settle either.

Fix: the pump transient that gives the held levels also reports 24 inner nets, which seed every held run
(``.nodeset``), and the runs at 0.8 V take their seeds from one held transient that walks the input there.
The static transfer of ``hp_thd`` is read from a slow held ramp instead of a DC sweep. Each held operating
point at tt now converges in seconds.

At slow the held operating point at a differential output of 0.8 V still lands on another solution
(0.431 V) from the walk's seeds once its input is corrected by the walk's few per cent of gain error.
With the walk's own input it did not converge in six minutes. ``hp_stability`` therefore stops at slow
without a figure, and ``hp_phase_margin`` and ``hp_ugb`` stand in the pending list.

Headphone driver: distortion at fast
------------------------------------
Case: ``hp_thd`` gives -57.69 dB at ff, 1.98 V, 85 C against -75 dB (-96.54 dB at tt, -115.36 dB at
slow), and the static transfer's figure beside it agrees (-57.75 dB). The stretch row ``hp_power`` gives
-54.02 dB there.

Cause: not traced yet. The output side's block bench, with stage 1 as an ideal transconductance, gave
-85.4 dB at fast. At fast the low-threshold output PMOS leaks about 360 uA with its gate at vdd, the
side idles at 1.38 mA, and the source on the PMOS gate runs in triode, which starves stage 2.

Fix: none yet; the row stands in the pending list with no attempt.

Headphone driver: outp in phase with inp
----------------------------------------
Case: the first wiring returned outp through Rf to the gate node where inn arrives, so that outp
followed inp, against the port table of the plan (outp in phase with inn). The loop sign was right.

Fix: the input stage's outputs are named so that o1p, which drives outp's side, rises with ga, and Rf
returns outp to ga, where inp arrives. The trim search's direction turned with it (a higher code now
lowers outp against outn), which the search checks on its first two codes.
