Design review
=============

The plan was reviewed once before any circuit was drawn, by reading and by hand calculation from the
kit's model cards. Nothing was simulated in the review. A second reading of the plan later added four
cases (S1 to S4), a review of the first landing, with all five blocks on the schematic, added six more
(T1 to T6), a review of the signed-off buffer with its core drawn added seven (U1 to U7), and a review
of the drawn macro added five (V1 to V5). The table keeps each failing case, its fix and the run that
covers it. For R1 to T6 the last column gives what that run printed in the CI run of ``signoff run`` on
commit f018f82, where every bench of the whole buffer simulated the extracted core with the output stage
and trim DAC on the schematic. For U1 to U7 and V1 to V5 it gives the CI run of commit 579a9c5, on a
clean clone with an empty HOME and alone on the machine, where every bench simulates the merged
extraction of the whole drawn macro. A row that names a block bench or the Records outside CI takes
that run's figures and commit instead (the records on the drawn macro ran on commit 7b148c7, whose
circuit and layout 579a9c5 keeps). A case whose run does not exist yet would be on the pending list,
which now holds the DC loop gain at one crossing (U3, V3), the headroom at two crossings (U2) and the
drift of large corrections (U7), each with its attempts.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - gm1 of 300 uS is out of reach for a 5 V PMOS pair at 10 uA a side, so bandwidth and trim step miss.
     - serious
     - Plan on about 240 uS (W/L about 1000), set the Miller capacitance and the DAC unit current from measured gm1.
     - ``input_op`` bench, ``stability``, ``trimdac``
     - passes: gm1 239 uS at tt, 27 C with the 21 uA tail (``input_op``); lowest UGB 6.09 MHz at fast; step 0.558 to 0.569 mV
   * - R2
     - Vddx is short at slow, 1.62 V, -40 C when both doublers run from Vdd.
     - serious
     - The gate doubler runs from a replica rail Vr, so Vg tracks the follower's own Vgs.
     - ``system`` (headroom, follower Vds), ``tail``, ``transfer`` and ``main`` at slow
     - passes: Vddx - Vdd 1.346 V at slow; tail change 0.63 %; deviation 1.1 uV; THD -72.0 dB
   * - R3
     - The native follower leaves saturation at fast and hot, so Vx ripple reaches Vddx.
     - serious
     - The replica rail holds the follower's Vds near 0.25 V at every corner.
     - ``system`` ripple at every corner, ``pump`` bench at ff, 1.62 V, 85 C
     - passes: ripple 0.65 to 1.10 mV pp; at ff, 1.62 V, 85 C the follower's Vds is 0.204 V and the ripple 0.55 mV (``pump`` bench in the crossing records, schematic)
   * - R4
     - The trim window is 0.533 to 0.600 mV a step, and a plain search can stop a full step from zero.
     - serious
     - Step centred at 0.567 mV, last search move keeps the better of the two bracketing codes, large unit sinks.
     - ``trimdac``, unit tests of the search
     - passes at the three corners in ``trimdac`` (0.558 to 0.569 mV, range 8.32 to 8.49 mV) and in the unit tests; over 8 mismatch samples the step is 0.566 to 0.589 mV and the range 8.17 to 8.73 mV (records outside CI, schematic)
   * - R5
     - 1.8 V devices on the folding nodes can see Vddx during power-up.
     - serious
     - Every device on a pair drain is a 5 V part, and an own row holds every 1.8 V device to 1.98 V.
     - ``system`` (``stress_v``, ``stress_1v8_v``)
     - passes: 5 V devices at most 4.13 V, 1.8 V devices at most 1.89 V, over every device of the extracted core; with the clock 20 us late, the clock stopped or the bias 10 us late the buffer recovers with no latch, 5 V devices stay under 4.2 V and 1.8 V devices under 1.97 V (records outside CI)
   * - R6
     - The folded NMOS output node cannot hold its 5 V sink and cascode under a 1.8 V output device.
     - serious
     - Replaced by S2: keep the 1.8 V output NMOS and budget the sink and cascode below its lowest gate voltage.
     - ``output_op`` bench at slow and fast, ``transfer`` at fast
     - replaced by S2
   * - R7
     - Output devices sized for too little current near the rails at 85 C.
     - moderate
     - Size for about 145 uA at fast with Vdsat of 0.12 V or less.
     - ``transfer`` at fast
     - deviation passes at fast (7.7 uV); the output PMOS is 19 mV short of saturation at vdd - 0.15 V at fast in a scratch operating point, and the loop gain there is 70 dB
   * - R8
     - A deck naming tail devices breaks on the extracted core, and a finder that finds nothing could pass.
     - moderate
     - ``tail`` finds the fingers by their nets and fails on a wrong count.
     - ``tail`` and its unit tests
     - passes: 5 fingers found in the extracted core, change 0.04 to 0.63 %; the finder's tests pass; the fingers' sum matches an ammeter in the tail (records outside CI, schematic)
   * - R9
     - CI over its CPU budget with a whole-circuit transient for every search decision.
     - moderate
     - Search decisions on operating points with the doubler outputs held, faults on short benches.
     - CPU minutes of each bench in the README
     - passes: the CPU minutes of each bench are in the README
   * - R10
     - A large follower couples Vx ripple onto its gate.
     - moderate
     - Gate buffer of 10 pF or more.
     - ``system`` ripple
     - passes: ripple at most 1.10 mV pp
   * - R11
     - With an offset VT of 0.25 V the follower's Vds is 0.36 V at slow and Vddx too low.
     - serious
     - VT of 0.10 to 0.13 V, for a follower Vds of 0.21 to 0.26 V.
     - ``pump`` and ``system`` figures at every corner
     - follower Vds 0.206 V at slow, 0.235 V at tt, 0.256 V at fast, inside 0.15 to 0.35 V; 0.19 to 0.21 V at the low-supply crossings (records outside CI)
   * - R12
     - A microamp-fed rail makes the gate doubler's start-up too slow.
     - moderate
     - Vr is driven by a native follower from Vx with a small sink.
     - ``startup`` at slow
     - passes: start-up 4.0 to 5.2 us; with the bias 10 us late Vddx settles 2.7 us after the bias starts (records outside CI)
   * - R13
     - The replica's nets sit above 1.98 V at fast.
     - moderate
     - 5 V parts on Vr and on the replica's gate and source.
     - ``stress_1v8_v`` at tt and fast
     - passes at tt (1.72 V); the clock driver is built from 5 V parts, and the worst 1.8 V device is 1.89 V at fast
   * - S1
     - A trim correction scales with 1/gm1 while the threshold offset does not, so a trimmed part with a 4 mV
       pair offset can bow by about 100 uV near the top of the range.
     - serious
     - Run the transfer also with a 4-sigma pair offset and the code that cancels it.
     - ``transfer_offset`` (own row ``deviation_trimmed``)
     - held: 8 mV (four times 2 mV) ran out of trim range at slow and bowed by 117 uV; the untrimmed sigma target is now 1 mV and the row runs at 4 mV of either sign
   * - S2
     - Neither a 5 V output NMOS nor a 1.8 V cascode lifts the folded NMOS node at 1.62 V.
     - serious
     - Keep the 1.8 V output NMOS; the sink and cascode stay 50 mV below its lowest gate voltage at fast.
     - ``output_op`` bench at slow and fast
     - held and fixed: iout_p sits 0.23 to 0.50 V above its stack's need at slow and fast, both ends of the swing (``output_op``)
   * - S3
     - The THD model's share of static error that scales with loop gain is a free choice.
     - serious
     - A 1 kHz transistor follower run with Vg and Vx held at each corner sets the model's frequency term.
     - model bench (row ``thd``)
     - passes: the fitted share is 0.10, 0.14 and 0.10 at tt, slow and fast. The model gives -114.0, -118.0 and -109.4 dB and the 1 kHz run -112.4, -112.2 and -109.3 dB, both printed. At slow the model sits 5.8 dB under the run, because the run's second harmonic scales with the loop gain and its third does not, and one share cannot fit both; both figures are over 30 dB inside -78 dB
   * - S4
     - The pump spur's frequency is undefined; the doublers ripple at 20 MHz, not 10 MHz.
     - moderate
     - The spur is the largest output line among 10 MHz and its harmonics through 20 MHz, in model and transient.
     - ``linebuf.spectrum`` and ``linebuf.model`` tests, ``system`` (``spur_dbv``), model bench (rows ``spur_agreement``, ``spur``)
     - passes: the model and the transient both take the larger of the 10 and 20 MHz lines, with ripple and gain at the same line (both orders tested). Both find the 20 MHz line largest at every corner, -93.7, -95.0 and -92.8 dBV in the model against -94.4, -96.3 and -93.4 dBV in the transient, so ``spur_agreement`` is 0.67, 1.26 and 0.56 dB against 3 dB
   * - T1
     - The loop was broken at mid-supply only. With the break at 0.15 V, mid-supply and Vdd - 0.15 V, fast gave 4.83 MHz of UGB at Vdd - 0.15 V and 58.2 deg at mid-supply, slow 7.8 dB of gain margin, and ss, 1.62 V, -40 C with res and cap low 49.5 deg.
     - serious
     - ``stability`` breaks the loop at all three levels and reports the worst phase margin, the lowest UGB and every level's gain margin and 1 kHz loop gain, read by ``linebuf.loop``. The output stage's class-AB loops were balanced and their idle current raised, the output PMOS widened to 23 fingers, and the Miller capacitors (2.0 and 2.4 pF) and nulling resistors reset for the 21 uA tail.
     - ``stability`` (rows ``phase_margin``, ``ugb``), crossing records
     - held but for 0.1 dB: on the schematic at least 60.1 deg and 5.55 MHz over the corners and crossings, and 9.9 dB of gain margin at slow, 0.15 V (records outside CI); on the extracted core 68.6 deg, 6.09 MHz and 9.9 dB at the sign-off corners and 61.0 deg, 5.47 MHz and 11.4 dB at the crossings
   * - T2
     - Vddx - Vdd was 1.27 V at ff, 1.62 V, 85 C and 1.311 V at slow, with the drawn pump still to lose some to plate and wire load.
     - serious
     - Drain doubler flying capacitors of 29 pF and plate drivers twice as wide, a smaller replica offset, larger gate and Vddx buffers, and a clock driver retimed for its drawn wire loads.
     - ``system`` (``headroom_v``, stretch row ``vddx_headroom``), crossing records
     - held on the schematic: at least 1.338 V at every corner and crossing; on the extracted core 1.346 V at slow and 1.323 to 1.342 V at the low-supply crossings, under the 1.33 V target and over the specification's 1.3 V
   * - T3
     - The tail current changed by 2.26 % at slow against 3 %, and a drawn core can only add to it.
     - moderate
     - The tail's reference finger is no longer a diode: its drain sits under a two-finger replica of the pair with its gates on ``inp``, so it sees the fingers' own Vsd at every input level. A longer or wider tail did not help (Design failures, tail current).
     - ``tail`` (row ``tail_current``), crossing records
     - passes: at most 0.56 % on the schematic and 0.74 % on the extracted core over the corners and crossings
   * - T4
     - Over eight samples the trim step reached 0.595 mV against 0.6 mV, because gm1 follows a single W = 2, L = 2 tail reference.
     - moderate
     - The tail reference is four strings of four W = 2, L = 2 devices, the trim reference's shape, and the unit current was re-centred for the 21 uA tail (``xpset`` 18.3 um).
     - ``trimdac``, mismatch records
     - passes: 0.558 to 0.569 mV at the three corners; 0.566 to 0.589 mV and a range of 8.17 to 8.73 mV over the eight samples (records outside CI, schematic)
   * - T5
     - The output stage, which stays schematic, had no estimated wire loads.
     - moderate
     - Wire loads on ``iout_p``, ``iout_n`` (27 fF), ``gatep`` (40 fF), the Miller nodes (14 fF) and ``out`` (54 fF and 36 fF of plates).
     - every whole-buffer bench
     - fixed in the schematic
   * - T6
     - Device stress, the held doubler sources and the planted pump fault acted on the schematic's names and files, so with the core extracted they would judge what is not simulated. The ammeter run of R8 was still open.
     - serious
     - ``system`` became a command bench that reads the devices from the netlist it simulates and fails unless every model's gate width matches the schematic's; the held sources fail where the core has no net ``vx`` or ``vg``; the pump fault patches the pump's schematic and layout script alike; the tail finder reads flattened extraction names and keeps a subcircuit's first definition, as ngspice does.
     - ``system`` (``stress_devices``), unit tests, the planted fault, tail ammeter record
     - passes: 455 extracted devices judged; the planted fault fails ``main_typ`` on the extracted core; the tail finder finds five fingers in the extraction; fingers and ammeter agree within 2.5 ppm (records outside CI)
   * - U1
     - CI took 31 to 36 minutes against an aim of 30, and the planted pump fault's whole-circuit run at tt alone was 7.6 CPU minutes of it.
     - moderate
     - The pump fault is caught on ``tail_current``, whose bench holds the doublers' outputs at a short warm-started transient's levels: with the plates in phase Vx collapses to about 1.9 V, and the tail has no headroom at Vdd - 0.15 V. The trim bench takes the untrimmed offset from the search's own operating point at the untrimmed code instead of a whole-circuit transient of its own. The class-AB fault stays on ``thd``.
     - the planted faults, CPU table in the README
     - passes: in CI the pump fault fails ``tail_current`` at every corner (99.998, 100 and 99.23 % at tt, slow and fast, with its held Vx at 1.97, 1.74 and 2.17 V, against 3 %; without the fault 0.0, 0.135 and 0.685 %). CI as a whole took 17.0 minutes on 8 cores and 69.9 CPU minutes (V1)
   * - U2
     - Drawn, the output stage loses its MIM wire-load stand-ins, and the loop targets of T1 (60 deg, 5.5 MHz, 10 dB at the three input levels) and the 1.33 V headroom target of T2 were already missed by a little on the extracted core (9.9 dB, 1.323 V).
     - moderate
     - The stand-ins are gone and every bench simulates the whole macro's extraction. The trim DAC's legs were rerouted after their first drawing cost 8 deg of phase margin (Design failures).
     - ``stability``, ``system`` at the sign-off corners, crossing records
     - loop held, headroom missed at two crossings: at the sign-off corners the worst phase margin is 73.45, 75.56 and 68.33 deg, the lowest UGB 7.202, 8.846 and 6.224 MHz and the lowest gain margin 12.95, 10.79 and 15.07 dB (worst of the three levels at tt, slow and fast), and Vddx - Vdd is 1.488, 1.346 and 1.629 V; at the eight crossings (``make crossings`` on 7b148c7, records outside CI) the loop keeps at least 60.84 deg, 5.594 MHz and 11.44 dB after the fix of V4, and Vddx - Vdd is 1.3229 and 1.3274 V at ff, 1.62 V, 85 C with typical and high passives, under the 1.33 V target and over the specification's 1.3 V, and at least 1.3369 V elsewhere (pending list, Design failures)
   * - U3
     - The DC loop gain falls from mid-supply to Vdd - 0.15 V (97 to 84 dB at tt, 90 to 74 dB at fast) as the output devices near triode, and further at a skewed process corner.
     - moderate
     - ``stability`` prints the lowest DC loop gain of the three levels, and an own row holds it at 70 dB or more. The crossings gain sf and fs, each at 1.62 V, -40 C and at 1.98 V, 85 C, and run the transfer bench beside the loop.
     - ``stability`` (own row ``dc_loop_gain``), crossing records
     - held at the sign-off corners, missed at one crossing: lowest DC loop gain 82.94, 86.29 and 73.5 dB at tt, slow and fast, with the deviation row at 2.056, 0.522 and 9.598 uV (nine equally spaced inputs); at the crossings (``make crossings`` on 7b148c7) 61.63 dB at fs, 1.98 V, 85 C misses the 70 dB row and stands in the pending list with five attempts (V3), the other seven crossings give 70.97 dB or more, and the transfer's deviation is at most 22.1 uV, at fs, 1.98 V, 85 C
   * - U4
     - The class-AB idle current is set by the translinear stacks against the output fingers, and drawn apart they would move the idle current, the output pole and the THD.
     - serious
     - Six stack fingers stand among 98 output fingers in one row, at the same finger width and orientation, on the NMOS and the PMOS side (both ratios 16.33). The idle current fell by 6 % at tt and 13 % at slow, because the narrow stack device no longer adds narrow-width current (Design failures). The fix of V4 gave up the matched width on the NMOS side on purpose: the output NMOS is eight 6.25 um fingers in two halves round the stack's six 0.51 um fingers, for more idle current at the cold corners.
     - ``system`` (``iq``), mismatch records
     - passes: the quiescent current is 0.4275 mA at tt (0.340 and 0.505 mA at slow and fast), and the THD rows keep 30.6 dB of margin (model) and 11.4 dB (100 kHz tone). Over the eight mismatch samples at tt (``make mismatch`` on 7b148c7) it is 0.4054 to 0.4788 mA, sigma 0.026 mA. The system bench reads it at 12 to 15 us, before the trim DAC's gate node has settled, and the settled current at tt is 0.4034 mA (power-up record, Design failures)
   * - U5
     - ``make sim`` on a fresh clone stopped at once, because nothing built the layout that it simulates.
     - serious
     - ``make sim`` and ``make signoff`` build the layout first, and the records build it in their copies.
     - ``make sim`` on a fresh clone with an empty HOME
     - passes: ``make sim`` on a fresh clone of 579a9c5 with an empty HOME built the core, the macro and the merged netlist and ended with main_typ met (-72.37 dB against -60 dB), exit status 0, in 4.4 minutes (V2)
   * - U6
     - Writing the core, Magic reported seven CIF errors (the thick-oxide marker of ``linebuf_input`` and its devices disagreeing), which DRC did not catch.
     - moderate
     - The input stage and the trim DAC are flattened into their own cells, so the marker is generated in one level, and ``make layout`` fails on any feedback entry of Magic.
     - ``make layout`` in CI
     - passes: ``make layout`` built the core and the macro with no feedback entry in CI, and the macro passes DRC in both decks
   * - U7
     - The post-trim drift grows with the offset corrected: a 2.21 mV sample drifted 3.8 uV/C against the 3 uV/C stretch row, because the correction is a current over gm1, which falls as 1/T.
     - moderate
     - The unit current's mirror is six narrow fingers, which gives it a slope of -0.17 %/C at tt against -0.04 %/C before (Design failures, with every attempt).
     - ``trim`` (stretch row ``offset_drift``), ``make drift``
     - improved, and open for large corrections: over the eight CI samples (untrimmed 0.18 to 1.52 mV) the worst drift is 1.16 uV/C, against 2.32 uV/C before the fix; with pair offsets of 2 and 4 mV of either sign planted on the eight mismatch samples (``make drift`` on 7b148c7) every correction up to 3.88 mV stays within 3 uV/C, and seven of the nine from 3.88 to 5.57 mV exceed it, at most 4.08 uV/C. That case stands in the pending list
   * - V1
     - The buffer's benches cost about 350 CPU minutes on the extracted macro, its two faults about 45 and the drawn configurations about 12: 77 minutes on 8 cores, and about three hours on a 2-core machine against CI's two hours.
     - serious
     - The benches simulate the macro's extraction with its parallel fingers merged into multiplied devices that keep the group's mismatch (``make netlist``, 690 extracted MOSFETs into 318), KLU in every run but ``.noise``, and records no longer than their figures need: the system bench 35 us (from 47), the transfer staircase 18.3 us (from 23.9), the held doublers' pump transient 6 us (from 10), the model's clock lines over 3 us (from 5), the core bench warm-started for 10 us, the macro bench 15 us, the trimmed offset's transient at reltol 1e-4. The output NMOS came down to eight fingers with the fix of V4.
     - CPU table in the README, from one CI run alone; Sign-off cost in Records outside CI; ``make profile``, ``make merged-pair``; unit tests of the merge
     - passes: the three configurations cost 69.9 CPU minutes, summed per run folder, in the CI run of 579a9c5 alone on 8 cores (17.0 minutes of wall time), against 386 CPU minutes in our run of 44e0cb7 and the review's about 400 (README, CPU time). No bench, row, corner, sample or fault was dropped. With the levers alone every row at tt moved by less than a tenth of its margin; the trimmed offsets of single samples moved more, because the merged netlist draws each merged group's mismatch once instead of once a finger (Records outside CI, Sign-off cost)
   * - V2
     - ``make sim`` on a fresh clone took 24 minutes before it showed the buffer following a tone.
     - serious
     - The levers of V1, which the system bench shares.
     - ``make sim`` on a fresh clone with an empty HOME, timed
     - passes: ``make sim`` on a fresh clone of 579a9c5 with an empty HOME, alone on the machine, took 4.4 minutes (264 s, of which 27 s built the layout and the merged netlist and 3.6 minutes simulated) and ended with main_typ met (-72.37 dB against -60 dB), exit status 0; a first timing on 7b148c7, just after the machine had started, took 6.8 minutes for the same simulation
   * - V3
     - DC loop gain at fs, 1.98 V, 85 C of 61.9 dB at Vdd - 0.15 V against our own 70 dB row, pending with no attempt.
     - moderate
     - None found. Five attempts (mirror Vsd, a wider mirror, wider or shorter cascodes, a narrower or longer output PMOS, more idle current) are in Design failures (DC loop gain at fs, 1.98 V, 85 C); 70 dB came only with 1.7 times the idle current and a UGB of 4.79 MHz at the hot crossings.
     - ``stability`` at the crossings (``make crossings``)
     - open: 61.63 dB at 0.15 V and 62.53 dB at Vdd - 0.15 V at fs, 1.98 V, 85 C (``make crossings`` on 7b148c7), on the pending list with its five attempts; the deviation there is 22.1 uV against 80 uV
   * - V4
     - On the drawn macro the phase margin was 55.5 deg at ss, 1.62 V, -40 C with passives low, and the UGB 5.13 to 5.34 MHz at the hot low-supply crossings, against the targets of T1.
     - serious
     - Cause: the drawn wiring took about 2 deg and 0.37 MHz, and the matched stack fingers about 3 deg at the cold crossings through a lower idle current (Design failures, with the wiring table). Fix: the output NMOS as eight 6.25 um fingers round the stack's six narrow ones, the input pair and tail replica at L = 0.5, the Miller capacitors 1.73 and 2.24 pF and the NMOS nulling resistor 10.8 kOhm. The idle current rose to 0.4275 mA at tt; 44 um of output NMOS kept 0.414 mA but gave 58.5 deg at ss, 1.62 V, -40 C with passives low (Design failures).
     - ``stability`` in CI and at the crossings (``make crossings``)
     - passes: at the sign-off corners the worst phase margin is 73.45, 75.56 and 68.33 deg, the lowest UGB 7.202, 8.846 and 6.224 MHz and the lowest gain margin 12.95, 10.79 and 15.07 dB; at the eight crossings (``make crossings`` on 7b148c7) at least 60.84 deg (ss, 1.62 V, -40 C, passives low), 5.594 MHz (fs, 1.98 V, 85 C) and 11.44 dB (sf, 1.62 V, -40 C); over the eight mismatch samples at tt at least 71.42 deg, 7.043 MHz and 12.55 dB (``make mismatch``). The idle current is 0.4275 mA at tt in the system bench's window and 0.4034 mA settled (Design failures, Trim DAC slow to settle after power-up), against 0.414 and 0.3913 mA on 958cc18, before the fix
   * - V5
     - ``system`` and ``transfer`` at the crossings, ``make mismatch``, ``make powerup``, ``make tail-ammeter`` and six of the eight ``make drift`` samples had no figures on the drawn macro.
     - moderate
     - All of them run on the drawn macro, in copies of 7b148c7.
     - Records outside CI (The drawn macro)
     - done on 7b148c7: ``make crossings`` (``stability``, ``transfer``, ``tail``, ``trimdac`` and ``system`` at the eight crossings, and the block benches once their decks were mended; the model, noise and trim benches are not part of it), ``make mismatch`` (idle current 0.4054 to 0.4788 mA over the eight samples), ``make powerup`` (with the two end codes), ``make drift`` (all eight samples), ``make tail-ammeter`` (within 2.5 ppm), ``make merged-pair`` and ``make profile``. Three cases stand in the pending list: the DC loop gain at fs, 1.98 V, 85 C (V3), Vddx - Vdd of 1.3229 and 1.3274 V at ff, 1.62 V, 85 C against the 1.33 V target, and the drift of 3.9 to 5.6 mV corrections (U7)

The headphone driver
--------------------

The plan of the fully differential headphone driver was reviewed once before it was built (H1 to H5,
in the review of the headphone driver plan). The first cut is on the schematic. The last column gives
what the CI run of commit aa1ff9e printed for ``signoff/linebuf_hp.toml``, unless a row names a block bench.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - H1
     - With a common-source stage 2 and stage 3, the path from o1 to the output does not invert, so Cm1 would be positive feedback.
     - serious
     - Stage 2 is a PMOS common source whose current an NMOS mirror returns to the class-AB node, so it does not invert; stage 3 inverts. Each cell states its stage's sign. The loop benches raise when a loop's phase at its lowest frequency is not near 0 deg, which is what a swapped sign gives.
     - ``hp_output`` block bench (signs at 1 kHz), ``hp_stability``, planted fault ``hp_stage2_inverting`` (stage 2's drain on o2, against ``hp_main_typ``)
     - passes at tt and fast: every loop case starts near 0 deg and the worst phase margin is 53.14 and 58.25 deg (below the 55 deg row at tt, pending); the block bench gives 0 deg from o1 to o2 and 180 deg from o2 to out at every corner; the planted fault (stage 2's drain on o2) latches both outputs at 0 V and fails ``hp_main_typ`` with no tone at the load (0.0001 Vpp) in the same CI run
   * - H2
     - At 32 Ohm stage 3's gain is under one, so the inner Miller loop splits the poles only through stage 2's gain.
     - serious
     - Stage 2 runs at 113 uA a side (gm2 about 1.6 mS) against the plan's 65 uA, which its block bench found short (6.5 MHz at tt). Cm2 is 2 pF for the common mode (Design failures).
     - ``hp_stability`` (``inner_ugb_mhz``, differential and common-mode loops at both loads and three levels), ``hp_output`` block bench
     - open: the inner loop's unity-gain frequency at idle is 6.15 MHz at tt and 12.33 MHz at fast (``hp_stability``), against 2.5 times the 2.97 MHz crossing (7.4 MHz) at tt, after Cm2 grew from 0.2 to 2 pF for the common mode; the block bench gave 10.1 MHz with Cm2 at 0.2 pF. The differential UGB is 2.969 and 3.320 MHz; at slow the bench stops without a figure (pending)
   * - H3
     - The 16 Ohm stretch row at 0.8 V peak needed 50 mA.
     - serious
     - The stretch row is 10 mW into 16 Ohm (1.13 Vpp, 35 mA peak), and the output devices are sized for 35 mA at 0.35 V of Vds at every corner (NMOS W/L 3700, PMOS W/L 9000).
     - ``hp_thd`` (stretch row ``hp_power``), ``hp_output`` block bench (35 mA drive at 0.35 V)
     - met at tt and slow, missed at fast: ``hp_power`` -92.93, -110.95 and -54.02 dB against -60 dB (stretch, in the pending list); 35.05 mA at 0.35 V with at least 51 uA in the off device at every corner in the block bench
   * - H4
     - The outputs walk apart before Vddx is up, to opposite rails if the clock never starts.
     - serious
     - A mute shorts o1p to o1n and o2p to o2n and holds the outputs together until a detector sees Vddx about 1 V above Vdd (release 1.02 to 1.04 V, hysteresis 0.21 to 0.26 V in its block bench); it mutes again when Vddx falls.
     - ``hp_system`` (``hp_pop``), ``hp_clock_stopped``, ``hp_mute`` block bench
     - passes: ``hp_pop`` 5.85, 9.60 and 0.37 mV at tt, slow and fast against 10 mV; ``hp_clock_stopped`` 0.008, 0.991 and 0.0004 mV; the stretch row ``hp_pop_goal`` (1 mV) is missed at tt and slow
   * - H5
     - The line buffer's trim bench alone would spend the CPU budget.
     - serious
     - One whole-driver transient a corner serves the main, start-up, pop, common-mode, current, spur and rating rows; each mismatch sample runs one held search, one pump-running transient and the PSRR sweep in one command bench.
     - README, CPU time
     - passes: the configuration cost 76.0 CPU minutes summed per run folder (benches 70.0, the planted fault 6.0) against 80, and the whole CI 173 CPU minutes against 200, in the CI run of aa1ff9e alone on 8 cores (42.5 minutes of wall time; README, CPU time)
