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
pump, the clock driver and the input stage form the drawn core, and the output stage and the trim DAC
are placed beside it from their schematics.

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
commit f018f82, which ended SIGNOFF PASS for the buffer and for the drawn core. The corners are tt
(1.8 V, 27 C), slow (ss, 1.62 V, -40 C, resistors and capacitors high) and fast (ff, 1.98 V, 85 C, low).
In every bench the core is its capacitance-only extraction from the drawn layout, and the output stage
and trim DAC are simulated from their schematics. The source column reads as follows:

- extracted core: a transistor simulation of the whole buffer with the pump running;
- clock stopped: the same circuit with the doublers' outputs Vx and Vg held at the levels of a pump
  transient of the same run, because ngspice has no periodic AC or noise analysis;
- model: the Python error and noise model, whose inputs are block simulations of the same circuit at the
  same corner (below).

Stretch rows and our own rows are printed by sign-off but gate nothing. Rows that judge eight fixed-seed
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
     - 1.707
     - 1.062
     - 7.747
     - extracted core
   * - THD, 1 kHz, 1.2 Vpp (``thd``)
     - at most -78 dB
     - -114
     - -118
     - -109.4
     - model
   * - Input noise, 20 Hz to 20 kHz (``noise``)
     - at most 8 uVrms
     - 4.092
     - 3.766
     - 4.277
     - extracted core, clock stopped, .noise estimate
   * - Offset after trim, magnitude (``offset_trimmed``)
     - at most 0.4 mV
     - 0.2358 (worst)
     -
     -
     - extracted core, 8 mismatch samples
   * - Tail current change at Vdd - 0.15 V (``tail_current``)
     - at most 3 %
     - 0.0374
     - 0.632
     - 0.4342
     - extracted core, clock stopped
   * - Vddx ripple, peak to peak (``vddx_ripple``)
     - at most 5 mV
     - 0.6459
     - 0.7308
     - 1.098
     - extracted core
   * - Phase margin (``phase_margin``)
     - at least 55 deg
     - 74.46
     - 76.5
     - 68.62
     - extracted core, clock stopped
   * - Unity-gain bandwidth (``ugb``)
     - at least 5 MHz
     - 7.099
     - 8.733
     - 6.09
     - extracted core, clock stopped
   * - Quiescent current, pump included (``iq``)
     - at most 0.6 mA
     - 0.4303
     -
     -
     - extracted core
   * - Trim step (``trim_step``)
     - at most 0.6 mV
     - 0.5648
     - 0.5691
     - 0.558
     - extracted core, clock stopped
   * - Trim range, smaller side (``trim_range``)
     - at least 8 mV
     - 8.423
     - 8.488
     - 8.322
     - extracted core, clock stopped
   * - Largest voltage on a 5 V device (``rating``)
     - at most 5.0 V
     - 3.87
     - 3.634
     - 4.132
     - extracted core
   * - Start-up, Vdd at 1.6 V to settled (``startup``)
     - at most 50 us
     - 4.285
     - 5.205
     - 4.04
     - extracted core
   * - THD, 100 kHz, 1.2 Vpp, pump running (``main``)
     - at most -60 dB
     - -71.83
     - -71.97
     - -69.63
     - extracted core
   * - Spur, model minus transient, magnitude (``spur_agreement``)
     - at most 3 dB
     - 0.67
     - 1.26
     - 0.56
     - model against the extracted core's transient
   * - Pump-clock spur at the output (``spur``), stretch
     - at most -80 dBV
     - -94.35
     - -96.3
     - -93.36
     - extracted core
   * - Offset drift after trim, -40 to 85 C (``offset_drift``), stretch
     - at most 3 uV/C
     - 2.32 (worst)
     -
     -
     - extracted core, clock stopped, 8 mismatch samples
   * - Offset before trim, magnitude (``offset_untrimmed``), stretch
     - none (mV)
     - 0.472 to 1.32
     -
     -
     - extracted core, 8 mismatch samples
   * - SNR, 20 Hz to 20 kHz, 1.2 Vpp sine (``snr``), stretch
     - none (dB)
     - 100.3
     - 101
     - 99.92
     - model, .noise estimate
   * - Vddx above Vdd (``vddx_headroom``), stretch
     - at least 1.3 V
     - 1.488
     - 1.346
     - 1.629
     - extracted core
   * - Largest voltage on a 1.8 V device (``stress_1v8``), own row
     - at most 1.98 V
     - 1.725
     - 1.571
     - 1.89
     - extracted core
   * - Deviation with 4 mV of pair offset trimmed out (``deviation_trimmed``), own row
     - at most 80 uV
     - 23.31
     - 20.27
     - 24.34
     - extracted core, clock stopped

The gain margin of the loop is 12.3, 9.9 and 14.5 dB at tt, slow and fast, worst of the three input
levels. The design target is 10 dB, and the 9.9 dB at slow with the input at 0.15 V is 0.1 dB short of
it. The Vddx headroom meets the specification's 1.3 V everywhere but sits under the design's own 1.33 V
target at the low-supply crossings of the drawn core (1.323 V at ff, 1.62 V, 85 C, from the Records
outside CI).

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
     - -114.0
     - -118.0
     - -109.4
   * - THD, 1 kHz transient with the clock stopped (dB)
     - -112.4
     - -112.2
     - -109.3
   * - Share of static error that scales with loop gain
     - 0.10
     - 0.14
     - 0.10
   * - Vddx ripple at 20 MHz (mV)
     - 0.186
     - 0.153
     - 0.286
   * - Vddx-to-output gain at 20 MHz (dB)
     - -16.1
     - -15.7
     - -18.9
   * - Spur at 20 MHz, model (dBV)
     - -93.7
     - -95.0
     - -92.8
   * - Spur at 20 MHz, transient (dBV)
     - -94.4
     - -96.3
     - -93.4
   * - Output noise, 20 Hz to 20 kHz (uVrms)
     - 4.09
     - 3.77
     - 4.28
   * - Systematic offset, no mismatch (mV)
     - 0.254
     - 0.241
     - 0.154

The 20 MHz line is the larger at every corner, because the two doublers ripple at twice the clock.
The model's THD sits under the transient's by 1.6 dB at tt and 5.8 dB at slow. At slow the static curve's
own distortion is only -129.4 dB. There the transient's second harmonic is within 2.1 dB and 1 degree
of the static one scaled by the full loop-gain ratio, while its third is 19 dB under that, so a single
share fits neither well. Both figures are more than 30 dB inside the specification's -78 dB. The noise is
an estimate, because ngspice's devices are silent in transient and the pump's own noise is left out.

Offset and trim
---------------

The production trim is a binary search of the 5-bit code on the offset measured at mid-supply input,
starting from the untrimmed code 10000. One step moves the offset by about 0.56 mV, and the range is at
least 8.3 mV either way (``trim_step`` and ``trim_range`` above). The table gives the eight fixed-seed
mismatch samples at tt, 27 C, on the extracted core. The untrimmed and trimmed magnitudes come from
whole-circuit transients with the pump running. The search itself decides on operating points with Vx
and Vg held at the untrimmed transient's levels ("held"). The offsets at -40 C and 85 C keep the code
found at 27 C and are operating points too, with Vx and Vg held at the trimmed transient's levels. The
drift is the difference of those two over 125 C, and it leaves out the pump's own drift.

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
     - 0.718
     - 10001
     - -0.148
     - 0.148
     - -0.202
     - -0.151
     - 0.40
   * - 2
     - 1.187
     - 01110
     - +0.087
     - 0.087
     - +0.227
     - -0.060
     - 2.30
   * - 3
     - 0.767
     - 01111
     - +0.203
     - 0.203
     - +0.259
     - +0.142
     - 0.93
   * - 4
     - 1.162
     - 01110
     - +0.042
     - 0.042
     - +0.144
     - -0.045
     - 1.51
   * - 5
     - 1.325
     - 10010
     - -0.176
     - 0.176
     - -0.328
     - -0.087
     - 1.93
   * - 6
     - 1.087
     - 01110
     - -0.030
     - 0.030
     - +0.067
     - -0.100
     - 1.34
   * - 7
     - 0.472
     - 10001
     - +0.077
     - 0.077
     - -0.020
     - +0.143
     - 1.30
   * - 8
     - 0.910
     - 01110
     - -0.236
     - 0.236
     - -0.093
     - -0.383
     - 2.32

Before trim the offset spreads from 0.47 to 1.32 mV over the samples. After trim the worst is 0.236 mV
against the specification's 0.4 mV, and the worst drift is 2.32 uV/C against the stretch row's 3 uV/C.

Curves
------

The curves are made by ``make plots`` from the bench folders of the same CI run of f018f82, with
``doc/plots.py``, and copied here by ``make datasheet-plots``. They are generated files.

.. figure:: deviation.png

   Deviation of the static transfer from its best-fit line at the three corners, from the model bench's
   DC sweep with the clock stopped (extracted core). The ``deviation`` row comes from the transfer bench
   with the pump running.

.. figure:: loop.png

   Loop gain and phase at tt with the input at 0.15 V, mid-supply and Vdd - 0.15 V, from the stability
   bench (extracted core, clock stopped, 10 kOhm and 20 pF).

.. figure:: noise.png

   Input-referred noise density from .noise at the three corners, from the model bench (extracted core,
   clock stopped). It is an estimate that leaves out the pump's own noise.

.. figure:: vddx.png

   Power-up at tt and the idle Vddx ripple, from the system bench (extracted core, pump running).

.. figure:: spectrum.png

   Output spectrum at tt with the input at mid-supply and the pump running, over the last 5 us of the
   model bench's whole-circuit transient (extracted core), with the 10 MHz and 20 MHz lines marked. The
   plot resamples the record at 64 points a clock period and the bench at 24, and the marked levels
   differ by up to 0.2 dB from the bench's figures (-100.7 and -94.4 dBV).

Layout
------

.. image:: linebuf_core.png

The drawn core (charge pump with its clock driver, and the input stage) is 895.6 x 176.4 um
(0.158 mm2). Every device comes from the kit's Magic generators, and the pair is two rows of
common-centroid fingers with dummies. The core's configuration checks DRC with KLayout's deck and
Magic's full rules, LVS with netgen, and the Vddx ripple on the extraction.
