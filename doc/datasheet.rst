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
commit 77d1fb0, which ended SIGNOFF PASS for the buffer, the drawn core and the drawn macro. The corners
are tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, resistors and capacitors high) and fast (ff, 1.98 V, 85 C,
low). Every bench simulates the capacitance-only extraction of the whole drawn macro, so no block is
simulated from its schematic. The source column reads as follows:

- extracted: a transistor simulation of the whole macro's extraction with the pump running;
- clock stopped: the same circuit with the doublers' outputs Vx and Vg held at the levels of a pump
  transient of the same run, because ngspice has no periodic AC or noise analysis;
- model: the Python error and noise model, whose inputs are block simulations of the same circuit at the
  same corner (below).

Stretch rows are printed by sign-off but gate nothing, and our own rows gate as the specification's do. Rows that judge eight fixed-seed
mismatch samples at tt give the worst sample.

.. list-table::
   :header-rows: 1
   :widths: 34 14 9 9 9 25

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Source
   * - Deviation from a best-fit line, 0.15 V to Vdd - 0.15 V (``deviation``)
     - at most 80 uV
     - 1.947
     - 2.031
     - 8.642
     - extracted
   * - THD, 1 kHz, 1.2 Vpp (``thd``)
     - at most -78 dB
     - -112.18
     - -112.51
     - -107.84
     - model
   * - Input noise, 20 Hz to 20 kHz (``noise``)
     - at most 8 uVrms
     - 4.09
     - 3.7755
     - 4.2684
     - extracted, clock stopped, .noise estimate
   * - Offset after trim, magnitude (``offset_trimmed``)
     - at most 0.4 mV
     - 0.2691 (worst)
     -
     -
     - extracted, 8 mismatch samples
   * - Tail current change at Vdd - 0.15 V (``tail_current``)
     - at most 3 %
     - 0.0374
     - 0.632
     - 0.4342
     - extracted, clock stopped
   * - Vddx ripple, peak to peak (``vddx_ripple``)
     - at most 5 mV
     - 0.6434
     - 0.719
     - 1.0951
     - extracted
   * - Phase margin (``phase_margin``)
     - at least 55 deg
     - 71.1
     - 70.6
     - 66.98
     - extracted, clock stopped
   * - Unity-gain bandwidth (``ugb``)
     - at least 5 MHz
     - 6.61
     - 7.923
     - 5.697
     - extracted, clock stopped
   * - Quiescent current, pump included (``iq``)
     - at most 0.6 mA
     - 0.41401
     -
     -
     - extracted
   * - Trim step (``trim_step``)
     - at most 0.6 mV
     - 0.5563
     - 0.5606
     - 0.5499
     - extracted, clock stopped
   * - Trim range, smaller side (``trim_range``)
     - at least 8 mV
     - 8.2978
     - 8.3625
     - 8.2024
     - extracted, clock stopped
   * - Largest voltage on a 5 V device (``rating``)
     - at most 5.0 V
     - 3.8695
     - 3.6338
     - 4.1321
     - extracted
   * - Start-up, Vdd at 1.6 V to settled (``startup``)
     - at most 50 us
     - 4.285
     - 5.21
     - 4.04
     - extracted
   * - THD, 100 kHz, 1.2 Vpp, pump running (``main``)
     - at most -60 dB
     - -70.92
     - -70.82
     - -68.81
     - extracted
   * - Spur, model minus transient, magnitude (``spur_agreement``)
     - at most 3 dB
     - 0.45
     - 0.64
     - 0.4
     - model against the extracted transient
   * - Pump-clock spur at the output (``spur``), stretch
     - at most -80 dBV
     - -94.18
     - -95.61
     - -93.57
     - extracted
   * - Offset drift after trim, -40 to 85 C (``offset_drift``), stretch
     - at most 3 uV/C
     - 0.6828 (worst)
     -
     -
     - extracted, clock stopped, 8 mismatch samples
   * - Offset before trim, magnitude (``offset_untrimmed``), stretch
     - none (mV)
     - 0.11 to 1.66
     -
     -
     - extracted, 8 mismatch samples
   * - SNR, 20 Hz to 20 kHz, 1.2 Vpp sine (``snr``), stretch
     - none (dB)
     - 100.31
     - 101.01
     - 99.94
     - model, .noise estimate
   * - Vddx above Vdd (``vddx_headroom``), stretch
     - at least 1.3 V
     - 1.488
     - 1.346
     - 1.6293
     - extracted
   * - Largest voltage on a 1.8 V device (``stress_1v8``), own row
     - at most 1.98 V
     - 1.7575
     - 1.5889
     - 1.9305
     - extracted
   * - Deviation with 4 mV of pair offset trimmed out (``deviation_trimmed``), own row
     - at most 80 uV
     - 23.209
     - 19.953
     - 24.322
     - extracted, clock stopped
   * - Lowest DC loop gain of the three input levels (``dc_loop_gain``), own row
     - at least 70 dB
     - 84.39
     - 86.99
     - 74.36
     - extracted, clock stopped

The gain margin of the loop is 12.5, 10.0 and 14.5 dB at tt, slow and fast, worst of the three input
levels, and the design targets of 60 deg, 5.5 MHz and 10 dB hold at every input level of the three
corners (lowest 66.98 deg, 5.697 MHz and 10.04 dB). The DC loop gain is lowest with the input at
Vdd - 0.15 V, where the output devices near triode. Vddx sits 1.346 V above Vdd at slow, against the
specification's 1.3 V and the design's own 1.33 V.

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
     - -112.2
     - -112.5
     - -107.8
   * - THD, 1 kHz transient with the clock stopped (dB)
     - -111.2
     - -110.9
     - -107.8
   * - Share of static error that scales with loop gain
     - 0.08
     - 0.17
     - 0.09
   * - Vddx ripple at 20 MHz (mV)
     - 0.185
     - 0.153
     - 0.286
   * - Vddx-to-output gain at 20 MHz (dB)
     - -16.1
     - -15.6
     - -19.3
   * - Spur at 20 MHz, model (dBV)
     - -93.7
     - -95.0
     - -93.2
   * - Spur at 20 MHz, transient (dBV)
     - -94.2
     - -95.6
     - -93.6
   * - Output noise, 20 Hz to 20 kHz (uVrms)
     - 4.09
     - 3.78
     - 4.27
   * - Systematic offset, no mismatch (mV)
     - 0.254
     - 0.269
     - 0.138

The 20 MHz line is the larger at every corner, because the two doublers ripple at twice the clock.
The model's THD sits under the transient's by 1.0 dB at tt and 1.6 dB at slow, and within 0.1 dB at
fast. Both figures are more than 29 dB inside the specification's -78 dB. The noise is an estimate,
because ngspice's devices are silent in transient and the pump's own noise is left out.

Offset and trim
---------------

The production trim is a binary search of the 5-bit code on the offset measured at mid-supply input,
starting from the untrimmed code 10000. One step moves the offset by about 0.55 mV, and the range is at
least 8.1 mV either way (``trim_step`` and ``trim_range`` above). The table gives the eight fixed-seed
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
     - 0.110
     - 10000
     - -0.110
     - 0.110
     - -0.097
     - -0.140
     - 0.34
   * - 2
     - 1.323
     - 01110
     - +0.186
     - 0.186
     - +0.218
     - +0.136
     - 0.66
   * - 3
     - 0.306
     - 10001
     - +0.241
     - 0.241
     - +0.202
     - +0.288
     - 0.68
   * - 4
     - 1.065
     - 01110
     - -0.053
     - 0.053
     - -0.030
     - -0.090
     - 0.49
   * - 5
     - 0.269
     - 10000
     - -0.269
     - 0.269
     - -0.257
     - -0.295
     - 0.30
   * - 6
     - 0.651
     - 01111
     - +0.106
     - 0.106
     - +0.094
     - +0.134
     - 0.32
   * - 7
     - 0.675
     - 10001
     - -0.112
     - 0.112
     - -0.121
     - -0.122
     - 0.01
   * - 8
     - 1.657
     - 01101
     - +0.022
     - 0.022
     - +0.035
     - +0.054
     - 0.15

Before trim the offset spreads from 0.11 to 1.66 mV over the samples. After trim the worst is 0.269 mV
against the specification's 0.4 mV (sample 5, whose untrimmed offset is already under half a step), and
the worst drift is 0.68 uV/C against the stretch row's 3 uV/C. The drift of larger corrections, with
pair offsets of 2 and 4 mV planted, is in the Records outside CI.

Curves
------

The curves are made by ``make plots`` from the bench folders of the same CI run of 77d1fb0, with
``doc/plots.py``, and copied here by ``make datasheet-plots``. They are generated files.

.. figure:: deviation.png

   Deviation of the static transfer from its best-fit line at the three corners, from the model bench's
   DC sweep with the clock stopped (extracted macro). The ``deviation`` row comes from the transfer bench
   with the pump running.

.. figure:: loop.png

   Loop gain and phase at tt with the input at 0.15 V, mid-supply and Vdd - 0.15 V, from the stability
   bench (extracted macro, clock stopped, 10 kOhm and 20 pF).

.. figure:: noise.png

   Input-referred noise density from .noise at the three corners, from the model bench (extracted macro,
   clock stopped). It is an estimate that leaves out the pump's own noise.

.. figure:: vddx.png

   Power-up at tt and the idle Vddx ripple, from the system bench (extracted macro, pump running).

.. figure:: spectrum.png

   Output spectrum at tt with the input at mid-supply and the pump running, over the last 5 us of the
   model bench's whole-circuit transient (extracted macro), with the 10 MHz and 20 MHz lines marked. The
   plot resamples the record at 64 points a clock period and the bench at 24, and the marked levels
   differ by up to 0.2 dB from the bench's figures (-101.1 and -94.2 dBV).

Layout
------

.. image:: linebuf.png

The macro is 925.56 x 322.69 um (0.299 mm2). The drawn core sits at the top, and the output stage and
the trim DAC stand under it, with a routing channel between. The supplies enter at the bottom left on two
10 um metal3 straps, the trim bits and the output leave at the bottom edge on metal3, and the core's
signal pins at the left edge on metal2. The README gives every pin's position, and ``make layout`` writes
the LEF abstract beside the GDS. The macro's configuration checks DRC with KLayout's deck and Magic's full
rules, LVS with netgen, the LEF against the layout, and the quiescent current on the extraction
(0.414 mA at tt against 0.6 mA).

.. image:: linebuf_core.png

The drawn core (charge pump with its clock driver, and the input stage) is 895.6 x 176.4 um
(0.158 mm2). The pair is two rows of common-centroid fingers with dummies. The core's own configuration
checks DRC, LVS and the Vddx ripple on the core's extraction. The output stage (231.3 x 76.5 um) draws
each class-AB stack device among the output fingers it copies, at the same finger width. The trim DAC
(325.9 x 121.5 um) places its 31 unit sinks and 8 reference units point-symmetric in one array, so that
every bit shares the array's centroid, with the inner-node capacitors over the units. Every device comes
from the kit's Magic generators.
