Design review
=============

The plan was reviewed once before any circuit was drawn, by reading and by hand calculation from the
kit's model cards. Nothing was simulated in the review. A second reading of the plan later added four
cases (S1 to S4). The table keeps each failing case, its fix and the run that covers it. The last
column gives what that run printed on the schematic, from the CI run of ``signoff run`` on this
revision unless it names a block bench or the records outside CI. A case whose run does not exist yet is
on the pending list.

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
     - passes: gm1 229 uS at tt, 27 C (197 at 85 C, 279 at -40 C); UGB 6.0 to 7.2 MHz; step 0.554 to 0.577 mV
   * - R2
     - Vddx is short at slow, 1.62 V, -40 C when both doublers run from Vdd.
     - serious
     - The gate doubler runs from a replica rail Vr, so Vg tracks the follower's own Vgs.
     - ``system`` (headroom, follower Vds), ``tail``, ``transfer`` and ``main`` at slow
     - passes: Vddx - Vdd 1.311 V at slow; tail change 2.3 %; deviation 2.3 uV; THD -65.9 dB
   * - R3
     - The native follower leaves saturation at fast and hot, so Vx ripple reaches Vddx.
     - serious
     - The replica rail holds the follower's Vds near 0.25 V at every corner.
     - ``system`` ripple at every corner, ``pump`` bench at ff, 1.62 V, 85 C
     - passes: ripple 1.26 to 1.65 mV pp; follower Vds 0.220 V and ripple 1.56 mV at ff, 1.62 V, 85 C (``pump`` bench, with the first clock driver)
   * - R4
     - The trim window is 0.533 to 0.600 mV a step, and a plain search can stop a full step from zero.
     - serious
     - Step centred at 0.567 mV, last search move keeps the better of the two bracketing codes, large unit sinks.
     - ``trimdac``, unit tests of the search
     - passes at the three corners in ``trimdac`` (0.554 to 0.577 mV, range 8.27 to 8.61 mV) and in the unit tests; over 8 mismatch samples the step is 0.564 to 0.595 mV and the range 8.27 to 8.73 mV, after the reference chain was enlarged (records outside CI)
   * - R5
     - 1.8 V devices on the folding nodes can see Vddx during power-up.
     - serious
     - Every device on a pair drain is a 5 V part, and an own row holds every 1.8 V device to 1.98 V.
     - ``system`` (``stress_v``, ``stress_1v8_v``)
     - passes: 5 V devices at most 4.08 V, 1.8 V devices at most 1.89 V, after the clock driver and the trim bit drivers became 5 V parts; power-up with the clock 20 us late or the bias 10 us late recovers to the same state with no latch, and with the clock stopped the 5 V devices stay under 2 V (records outside CI)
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
     - deviation passes at fast (9 uV); the output PMOS is 19 mV short of saturation at vdd - 0.15 V at fast in a scratch operating point, and the loop gain there is 70 dB
   * - R8
     - A deck naming tail devices breaks on the extracted core, and a finder that finds nothing could pass.
     - moderate
     - ``tail`` finds the fingers by their nets and fails on a wrong count.
     - ``tail`` and its unit tests
     - passes: 4 fingers found, change 1.2 to 2.3 %; the finder's tests pass. The run against an ammeter in the tail was not made
   * - R9
     - CI over its CPU budget with a whole-circuit transient for every search decision.
     - moderate
     - Search decisions on operating points with the doubler outputs held, faults on short benches.
     - CPU minutes of each bench in the README
     - passes: about 116 CPU minutes for the whole CI run, per bench in the README
   * - R10
     - A large follower couples Vx ripple onto its gate.
     - moderate
     - Gate buffer of 10 pF or more.
     - ``system`` ripple
     - passes: ripple at most 1.65 mV pp
   * - R11
     - With an offset VT of 0.25 V the follower's Vds is 0.36 V at slow and Vddx too low.
     - serious
     - VT of 0.10 to 0.13 V, for a follower Vds of 0.21 to 0.26 V.
     - ``pump`` and ``system`` figures at every corner
     - follower Vds 0.195 V at slow, 0.224 V at tt, 0.241 V at fast: inside 0.15 to 0.35 V, and 15 mV under the 0.21 V aim at slow
   * - R12
     - A microamp-fed rail makes the gate doubler's start-up too slow.
     - moderate
     - Vr is driven by a native follower from Vx with a small sink.
     - ``startup`` at slow
     - passes: start-up 4.6 to 5.7 us; with the bias 10 us late Vddx settles 3 us after the bias arrives (records outside CI)
   * - R13
     - The replica's nets sit above 1.98 V at fast.
     - moderate
     - 5 V parts on Vr and on the replica's gate and source.
     - ``stress_1v8_v`` at tt and fast
     - passes at tt (1.73 V); the worst 1.8 V devices at fast were in the clock driver, not on the replica's nets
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
     - model bench
     - not built yet: the model and its 1 kHz run are on the pending list
   * - S4
     - The pump spur's frequency is undefined; the doublers ripple at 20 MHz, not 10 MHz.
     - moderate
     - The spur is the largest output line among 10 MHz and its harmonics through 20 MHz, in model and transient.
     - ``linebuf.spectrum`` tests, ``system`` (``spur_dbv``), model bench
     - held; fixed in the measurement (``spur_dbv`` takes the largest of the 10 and 20 MHz lines, both orders tested). The system bench finds the 20 MHz line largest (-82 to -84 dBV); the model is not built yet
