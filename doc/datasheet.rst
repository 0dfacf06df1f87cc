linebuf datasheet
=================

linebuf is a unity-gain, rail-to-rail audio line buffer for a SKY130 codec, delivered as a hard macro
with production offset trim. Its input stage is a single 5 V PMOS pair whose tail and n-well sit on a
local supply, Vddx, which an on-chip charge pump holds about 1.3 to 1.6 V above Vdd. The pair therefore
covers the whole input range with no N/P crossover, and the offset has no step across common mode. The
pair is folded into a current-driven Monticelli class-AB output stage with Miller compensation, and a
5-bit current DAC at the folding nodes trims the offset in production.

Block diagram
-------------

::

               clk --> clock driver --> ph1, ph1b, ph2, ph2b
                                              |
      vdd --> drain doubler --> vx -----------+--> native follower --> vddx
              vx --> replica rail --> vr --> gate doubler --> vg --'       | tail and n-well
      inp ---------------------------> PMOS pair, folded cascode --> iout_p, iout_n --> class-AB output --> out
      inn (= out) -------------------->      ^ fold_a, fold_b                          Miller capacitors
                                             |
                          trim[4:0] --> trim DAC
      ibias --> bias diode and mirrors in the input stage --> bias currents to the other blocks

The charge pump is two cross-coupled voltage doublers. The drain doubler lifts Vdd to Vx, which feeds the
drain of a native 5 V NMOS source follower. The gate doubler runs from a rail Vr, which a native replica
of the follower sets near Vdd plus its own gate-source voltage, and drives the follower's gate to Vg. The
follower's gate-source voltage and the replica's then track over process and temperature, and the
follower keeps about 0.2 V of drain-source voltage at every corner. Vddx is the follower's source. The
pump, the clock driver and the input stage form the drawn core, which the drawn macro places over the
drawn output stage and trim DAC.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Description
   * - ``vdd``, ``vss``
     - supply
     - 1.62 to 1.98 V
   * - ``inp``
     - input
     - signal input
   * - ``inn``
     - input
     - feedback input, tied to ``out`` for the follower
   * - ``out``
     - output
     - drives 10 kOhm to mid-supply and 20 pF
   * - ``clk``
     - input
     - 10 MHz pump clock, 0 to Vdd
   * - ``ibias``
     - input
     - 10 uA bias current into the macro
   * - ``trim4`` to ``trim0``
     - input
     - static trim code, ``trim4`` the MSB; 10000 is the untrimmed code
   * - ``vddx``
     - output
     - local supply of the input pair, brought out for probing only

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Note
   * - Supply ``vdd``
     - 1.62 to 1.98 V
     -
   * - Temperature
     - -40 to 85 C
     -
   * - Clock
     - 10 MHz, 0 to Vdd
     - 1 ns edges through 500 Ohm in every bench
   * - Bias current
     - 10 uA
     - from a source with 10 MOhm and 1 pF across it
   * - Load
     - 10 kOhm to mid-supply, 20 pF to ground
     -
   * - Input, linear range
     - 0.15 V to Vdd - 0.15 V
     - driven through 600 Ohm in every bench
   * - Trim code
     - static during operation
     - set once by the trim procedure below

Characteristics
---------------

Every figure in this section and the next comes from one run of ``.ci/run`` on a clean clone of
commit 579a9c5 with an empty HOME, which ended SIGNOFF PASS for the buffer, the drawn core and the
drawn macro. The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, resistors and capacitors high)
and fast (ff, 1.98 V, 85 C, low). Every bench simulates the capacitance-only extraction of the whole
drawn macro with its parallel fingers merged (``make netlist``), so no block is simulated from its
schematic. The source column reads as follows:

- extracted: a transistor simulation of the whole macro's extraction with the pump running;
- clock stopped: the same circuit with the doublers' outputs Vx and Vg held at the levels of a pump
  transient of the same run, because ngspice has no periodic AC or noise analysis;
- model: the Python error and noise model, whose inputs are block simulations of the same circuit at the
  same corner (below).

Stretch rows are printed by sign-off but gate nothing, and our own rows gate as the specification's do.
Rows that judge eight fixed-seed mismatch samples at tt give the worst sample.

.. list-table::
   :header-rows: 1
   :widths: 34 14 9 9 9 25

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Source
   * - Deviation from a best-fit line at nine equally spaced inputs, 0.15 V to Vdd - 0.15 V (``deviation``)
     - at most 80 uV
     - 2.056
     - 0.522
     - 9.598
     - extracted
   * - THD, 1 kHz, 1.2 Vpp (``thd``)
     - at most -78 dB
     - -113.19
     - -129.05
     - -108.57
     - model
   * - Input noise, 20 Hz to 20 kHz (``noise``)
     - at most 8 uVrms
     - 4.2415
     - 3.899
     - 4.4328
     - extracted, clock stopped, .noise estimate
   * - Offset after trim, magnitude (``offset_trimmed``)
     - at most 0.4 mV
     - 0.2683 (worst)
     -
     -
     - extracted, 8 mismatch samples
   * - Tail current change at Vdd - 0.15 V (``tail_current``)
     - at most 3 %
     - 0.0
     - 0.135
     - 0.685
     - extracted, clock stopped
   * - Vddx ripple, peak to peak (``vddx_ripple``)
     - at most 5 mV
     - 0.6698
     - 0.7364
     - 1.1548
     - extracted
   * - Phase margin (``phase_margin``)
     - at least 55 deg
     - 73.45
     - 75.56
     - 68.33
     - extracted, clock stopped
   * - Unity-gain bandwidth (``ugb``)
     - at least 5 MHz
     - 7.202
     - 8.846
     - 6.224
     - extracted, clock stopped
   * - Quiescent current, pump included (``iq``)
     - at most 0.6 mA
     - 0.42752
     -
     -
     - extracted
   * - Trim step (``trim_step``)
     - at most 0.6 mV
     - 0.5597
     - 0.5638
     - 0.5526
     - extracted, clock stopped
   * - Trim range, smaller side (``trim_range``)
     - at least 8 mV
     - 8.3474
     - 8.4091
     - 8.2426
     - extracted, clock stopped
   * - Largest voltage on a 5 V device (``rating``)
     - at most 5.0 V
     - 3.8697
     - 3.6337
     - 4.1321
     - extracted
   * - Start-up at code 10000, Vdd at 1.6 V to settled (``startup``)
     - at most 50 us
     - 4.285
     - 5.205
     - 4.04
     - extracted
   * - THD, 100 kHz, 1.2 Vpp, pump running (``main``)
     - at most -60 dB
     - -72.37
     - -73.64
     - -71.38
     - extracted
   * - Spur, model minus transient, magnitude (``spur_agreement``)
     - at most 3 dB
     - 0.18
     - 0.39
     - 0.07
     - model against the extracted transient
   * - Pump-clock spur at the output (``spur``), stretch
     - at most -80 dBV
     - -92.18
     - -93.47
     - -90.34
     - extracted
   * - Offset drift after trim, -40 to 85 C (``offset_drift``), stretch
     - at most 3 uV/C
     - 1.1638 (worst)
     -
     -
     - extracted, clock stopped, 8 mismatch samples
   * - Offset before trim, magnitude (``offset_untrimmed``), stretch
     - none (mV)
     - 0.18 to 1.52
     -
     -
     - extracted, 8 mismatch samples
   * - SNR, 20 Hz to 20 kHz, 1.2 Vpp sine (``snr``), stretch
     - none (dB)
     - 100.0
     - 100.73
     - 99.61
     - model, .noise estimate
   * - Vddx above Vdd (``vddx_headroom``), stretch
     - at least 1.3 V
     - 1.488
     - 1.346
     - 1.6292
     - extracted
   * - Largest voltage on a 1.8 V device (``stress_1v8``), own row
     - at most 1.98 V
     - 1.7564
     - 1.5879
     - 1.9294
     - extracted
   * - Deviation with 4 mV of pair offset trimmed out (``deviation_trimmed``), own row
     - at most 80 uV
     - 21.278
     - 28.591
     - 26.469
     - extracted, clock stopped
   * - Lowest DC loop gain of the three input levels (``dc_loop_gain``), own row
     - at least 70 dB
     - 82.94
     - 86.29
     - 73.5
     - extracted, clock stopped

The gain margin of the loop is 12.95, 10.79 and 15.07 dB at tt, slow and fast, worst of the three input
levels, and the design targets of 60 deg, 5.5 MHz and 10 dB hold at every input level of the three
corners (lowest 68.33 deg, 6.224 MHz and 10.79 dB). The DC loop gain is lowest at an end of the input
range, where the output devices near triode. Vddx sits 1.346 V above Vdd at slow, against the
specification's 1.3 V and the design's own 1.33 V.

The quiescent current is read over 12 to 15 us of the system bench's power-up, before the trim DAC's
gate node has settled, so it stands above the settled current: 0.4034 mA at tt and 0.4743 mA at fast
after 80 us (Records outside CI, power-up on commit 7b148c7), against 0.4275 and 0.5051 mA in the system
bench at tt and fast.

At the crossings of the specification's ranges (Records outside CI: the loop, transfer, tail, trim DAC
and whole-buffer benches on commit 7b148c7) every row of the specification that those benches judge
holds; the model, noise and trim benches did not run there. Two figures of our own fall short there and stand
in the pending list: the DC loop gain at fs, 1.98 V, 85 C is 61.6 dB against our own 70 dB, and Vddx
sits 1.3229 V above Vdd at ff, 1.62 V, 85 C against the design's 1.33 V.

The error and noise model
~~~~~~~~~~~~~~~~~~~~~~~~~

The model computes THD from the follower's static transfer, a DC sweep of 65 points from 0.15 V to
Vdd - 0.15 V with the clock stopped. A Chebyshev fit over the 1.2 Vpp swing gives each harmonic directly.
Part of that static error grows at 1 kHz as the loop gain falls, by (1 + A(0)) / (1 + A(kf)) at harmonic
k. The share that does so is fitted by least squares to a 1 kHz, 1.2 Vpp transient of the same follower,
and both THD figures are printed. SNR takes the .noise output spectrum over 20 Hz to 20 kHz against the
1.2 Vpp sine. The spur is the Vddx ripple line of a whole-circuit transient times the Vddx-to-output gain
from an AC analysis, at 10 MHz and 20 MHz, and the larger line counts. The same transient's own output
lines give the transistors' spur.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - THD, model (dB)
     - -113.2
     - -129.1
     - -108.6
   * - THD, 1 kHz transient with the clock stopped (dB)
     - -112.7
     - -114.2
     - -108.6
   * - Share of static error that scales with loop gain
     - 0.10
     - 0.00
     - 0.09
   * - Vddx ripple at 20 MHz (mV)
     - 0.191
     - 0.161
     - 0.296
   * - Vddx-to-output gain at 20 MHz (dB)
     - -14.6
     - -14.2
     - -16.7
   * - Spur at 20 MHz, model (dBV)
     - -92.0
     - -93.1
     - -90.3
   * - Spur at 20 MHz, transient (dBV)
     - -92.2
     - -93.5
     - -90.3
   * - Output noise, 20 Hz to 20 kHz (uVrms)
     - 4.24
     - 3.90
     - 4.44
   * - Systematic offset, no mismatch (mV)
     - 0.236
     - 0.260
     - 0.109

The 20 MHz line is the larger at every corner, because the two doublers ripple at twice the clock.
The model's THD sits 0.5 dB under the transient's at tt and within 0.1 dB of it at fast. At slow it sits
14.9 dB under: the fitted share comes out below zero and is held at zero, because the 1 kHz run's second
and third harmonics stand about 15 dB above the static transfer's but not in the phase that the
loop-gain term gives them, so the model keeps the static transfer's -129.1 dB. The ``thd`` row judges
the model's figure, and the transient's, printed beside it, is the one to read at slow; both are more
than 30 dB inside the specification's -78 dB. The noise is an estimate, because ngspice's devices are
silent in transient and the pump's own noise is left out.

Offset and trim
---------------

The production trim is a binary search of the 5-bit code on the offset measured at mid-supply input,
starting from the untrimmed code 10000. After power-up the offset reaches its final value only once the
trim DAC's bias node has settled, about 40 us at tt (extracted macro, the power-up deck's run at code
10000 in Design failures, Trim DAC slow to settle after power-up), so the trim reads it after that.
One step moves the offset by about 0.55 mV, and the range is at least 8.2 mV either way
(``trim_step`` and ``trim_range`` above). The table gives the eight fixed-seed
mismatch samples at tt, 27 C, on the extracted macro. The search decides on operating points with Vx and
Vg held at the levels of one pump transient ("held"), and its first decision, at the untrimmed code,
gives the untrimmed magnitude. The trimmed magnitude comes from a whole-circuit transient with the pump
running at the code found. The offsets at -40 C and 85 C keep the code found at 27 C and are operating
points too, with Vx and Vg held at the trimmed transient's levels. The drift is the difference of those
two over 125 C, and it leaves out the pump's own drift.

.. list-table::
   :header-rows: 1

   * - Sample
     - Untrimmed, magnitude (mV)
     - Code
     - Trimmed, held (mV)
     - Trimmed, magnitude (mV)
     - At -40 C, held (mV)
     - At 85 C, held (mV)
     - Drift (uV/C)
   * - 1
     - 0.318
     - 01111
     - -0.268
     - 0.268
     - -0.240
     - -0.310
     - 0.56
   * - 2
     - 0.372
     - 10001
     - +0.183
     - 0.183
     - +0.186
     - +0.150
     - 0.29
   * - 3
     - 0.538
     - 01111
     - -0.025
     - 0.025
     - +0.005
     - -0.038
     - 0.35
   * - 4
     - 0.175
     - 10000
     - +0.175
     - 0.175
     - +0.200
     - +0.117
     - 0.67
   * - 5
     - 1.525
     - 01101
     - -0.142
     - 0.142
     - -0.077
     - -0.222
     - 1.16
   * - 6
     - 0.887
     - 01110
     - -0.235
     - 0.235
     - -0.204
     - -0.278
     - 0.59
   * - 7
     - 0.970
     - 01110
     - -0.122
     - 0.122
     - -0.070
     - -0.185
     - 0.92
   * - 8
     - 1.179
     - 01110
     - +0.065
     - 0.065
     - +0.070
     - +0.065
     - 0.04

Before trim the offset spreads from 0.18 to 1.52 mV over the samples. After trim the worst is 0.268 mV
against the specification's 0.4 mV (sample 1, whose untrimmed 0.318 mV lies about half a step from zero),
and the worst drift is 1.16 uV/C against the stretch row's 3 uV/C (sample 5, the largest correction).
The drift of larger corrections, with pair offsets of 2 and 4 mV planted, is in the Records outside CI.

Curves
------

The curves are made by ``make plots`` from the bench folders of the same CI run of 579a9c5, with
``doc/plots.py``, and copied here by ``make datasheet-plots``. They are generated files.

.. figure:: deviation.png

   Deviation of the static transfer from its best-fit line at the three corners, from the model bench's
   DC sweep with the clock stopped (extracted macro). The ``deviation`` row comes from the transfer bench
   with the pump running, at nine equally spaced inputs only.

.. figure:: loop.png

   Loop gain and phase at tt with the input at 0.15 V, mid-supply and Vdd - 0.15 V, from the stability
   bench (extracted macro, clock stopped, 10 kOhm and 20 pF).

.. figure:: noise.png

   Input-referred noise density from .noise at the three corners, from the model bench (extracted macro,
   clock stopped). It is an estimate that leaves out the pump's own noise.

.. figure:: vddx.png

   Power-up at tt and the idle Vddx ripple, from the system bench (extracted macro, pump running).

.. figure:: spectrum.png

   Output spectrum at tt with the input at mid-supply and the pump running, over the last 3 us of the
   model bench's whole-circuit transient (extracted macro), with the 10 MHz and 20 MHz lines marked. The
   plot resamples the record at 64 points a clock period and the bench at 24, and the marked levels
   differ by up to 0.1 dB from the bench's figures (-99.37 and -92.18 dBV).

Layout
------

.. image:: linebuf.png

The macro is 925.56 x 322.09 um (0.298 mm2). The drawn core sits at the top, and the output stage and
the trim DAC stand under it, with a routing channel between. The supplies enter at the bottom left on two
10 um metal3 straps, the trim bits and the output leave at the bottom edge on metal3, and the core's
signal pins at the left edge on metal2. The README gives every pin's position, and ``make layout`` writes
the LEF abstract beside the GDS. The macro's configuration checks DRC with KLayout's deck and Magic's full
rules, LVS with netgen, the LEF against the layout, and the quiescent current on the extraction
(0.4275 mA at tt against 0.6 mA).

.. image:: linebuf_core.png

The drawn core (charge pump with its clock driver, and the input stage) is 895.6 x 176.4 um
(0.158 mm2). The pair is two rows of common-centroid fingers with dummies. The core's own configuration
checks DRC, LVS and the Vddx ripple on the core's extraction. The output stage (231.3 x 76.5 um) draws
each class-AB stack device among the output fingers it copies: on the PMOS side among 98 fingers of its
own width, on the NMOS side between two halves of eight 6.25 um output fingers. The trim DAC
(325.9 x 120.9 um) places its 31 unit sinks and 8 reference units point-symmetric in one array, so that
every bit shares the array's centroid, with the inner-node capacitors over the units. Every device comes
from the kit's Magic generators.
