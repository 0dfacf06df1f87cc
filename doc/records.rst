Records outside CI
==================

These runs are too long or too many for CI, or they need corners that the sign-off configuration must
not carry. Each runs in a copy of the committed project under ``build/records/``, made by the Makefile
target that repeats it, with the benches, rows and crossing corners of the Makefile appended to the
copy's configuration and the layout built. Every figure below names the commit of that copy. A run on
the drawn macro simulates the whole macro's capacitance-only extraction, as CI now does. A run on the
extracted core, from before the macro was drawn, simulated the core's extraction with the output stage
and trim DAC on the schematic. A run on the schematic simulates every block from its schematic, with the
estimated wire loads that the blocks carried before they were drawn.

.. list-table::
   :header-rows: 1

   * - Target
     - Runs
   * - ``make crossings``
     - each block's shortest bench at the four crossings (below)
   * - ``make mismatch``
     - trim DAC, whole buffer and loop gain over the eight fixed-seed mismatch samples at tt
   * - ``make powerup``
     - power-up with the clock on time, 20 us late and stopped, and with the bias 10 us late
   * - ``make drift``
     - post-trim drift with planted pair offsets over the eight fixed-seed mismatch samples at tt
   * - ``make tail-ammeter``
     - the tail bench's finger sum against an ammeter in the tail

The drawn macro
---------------

These runs simulate the extraction of the whole drawn macro, as CI does, in copies of commit 77d1fb0.
They ran on 8 cores beside the last part of the CI run of that commit, so only the cheaper of them fit:
the ``stability`` bench at the eight crossings (the four below and the skewed process corners sf and fs,
each at 1.62 V, -40 C and at 1.98 V, 85 C), and the ``drift`` bench of ``make drift`` for two of its
eight samples. Both ran by hand, with the commands of their Makefile targets, in copies made as those
targets make them. The other benches of ``make crossings`` (``system`` and ``transfer`` among them, about 45
CPU minutes a crossing on the extracted macro), ``make mismatch``, ``make powerup`` and
``make tail-ammeter`` were not run on the drawn macro. Their last figures, below, are from the extracted
core with the output stage and trim DAC on the schematic, or from the schematic, as each says.

The loop at the crossings, worst of the three input levels (0.15 V, mid-supply and Vdd - 0.15 V), with
the doublers' outputs held at a pump transient's levels:

.. list-table::
   :header-rows: 1

   * - Figure
     - ``cold``
     - ``hot_low``
     - ``hot_low_rc_high``
     - ``cold_rc_low``
     - ``sf_cold``
     - ``sf_hot``
     - ``fs_cold``
     - ``fs_hot``
   * - Phase margin, worst level (deg)
     - 63.3
     - 72.8
     - 79.7
     - 55.5
     - 63.9
     - 71.6
     - 66.4
     - 73.8
   * - UGB, lowest level (MHz)
     - 8.06
     - 5.34
     - 5.13
     - 8.30
     - 8.39
     - 5.63
     - 7.93
     - 5.24
   * - Gain margin, worst level (dB)
     - 11.5
     - 13.9
     - 12.4
     - 12.6
     - 11.4
     - 12.9
     - 10.9
     - 13.7
   * - DC loop gain, lowest level (dB)
     - 87.1
     - 73.8
     - 73.2
     - 87.2
     - 91.5
     - 81.8
     - 85.3
     - 61.9
   * - DC loop gain at Vdd - 0.15 V (dB)
     - 87.1
     - 73.8
     - 73.2
     - 87.2
     - 91.5
     - 81.8
     - 85.3
     - 61.9
   * - DC loop gain at 0.15 V (dB)
     - 94.7
     - 76.7
     - 76.1
     - 94.7
     - 97.8
     - 84.4
     - 97.3
     - 65.1

Every crossing keeps the specification's rows of the loop (55 deg and 5 MHz), but the drawn macro misses
design targets at several. The phase margin falls to 55.5 deg at ``cold_rc_low`` (ss, 1.62 V, -40 C,
resistors and capacitors low), against 60.1 deg on the schematic before the blocks were drawn. The UGB
falls to 5.13 to 5.34 MHz at the hot crossings of low supply and at ``fs_hot``, against the 5.5 MHz
target. The DC loop gain with the input at Vdd - 0.15 V is 61.9 dB at ``fs_hot`` (fs, 1.98 V, 85 C),
under our own 70 dB row, which CI judges at the three sign-off corners only. That case stands in the
pending list. The skewed corners were not run before, so the figures have nothing to compare with.

Post-trim drift from -40 C to 85 C, with the code found at 27 C held, for pair offsets of 2 and 4 mV of
either sign planted on top of each mismatch sample (``make drift``, tt). The run was stopped after two
of its eight samples to leave the machine to CI, so samples 3 to 8 were not run:

.. list-table::
   :header-rows: 1

   * - Sample
     - Planted (mV)
     - Corrected (mV)
     - Code
     - Drift (uV/C)
   * - 1
     - +2
     - +1.627
     - 01101
     - -1.77
   * - 1
     - -2
     - -2.188
     - 10100
     - +1.54
   * - 1
     - +4
     - +3.818
     - 01001
     - -3.64
   * - 1
     - -4
     - -4.380
     - 11000
     - +3.41
   * - 2
     - +2
     - +3.352
     - 01010
     - -2.49
   * - 2
     - -2
     - -0.550
     - 10001
     - +0.69
   * - 2
     - +4
     - +5.550
     - 00110
     - -4.34
   * - 2
     - -4
     - -2.766
     - 10101
     - +2.52

The drift follows the offset that the trim corrects, at 0.6 to 1.1 uV/C for each mV. Corrections up to
about 3 mV stay inside the 3 uV/C stretch row, and those of 3.8 to 5.6 mV reach 3.4 to 4.3 uV/C.
Without mismatch at tt the same planted offsets gave 1.91 and 1.33 uV/C at 2 mV and 3.76 and 3.17 uV/C
at 4 mV (the ``drift`` bench while designing, in a scratch configuration with the core extracted and the
output stage and trim DAC on the schematic). Design failures gives the attempts at the unit current's slope.

Crossings
---------

The sign-off corners pair the slow process with low supply and cold, and the fast one with high supply
and hot. The crossings are the other ends of the specification's ranges:

.. list-table::
   :header-rows: 1

   * - Name
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ``cold``
     - ss
     - 1.62 V
     - -40 C
     - typical
   * - ``hot_low``
     - ff
     - 1.62 V
     - 85 C
     - typical
   * - ``hot_low_rc_high``
     - ff
     - 1.62 V
     - 85 C
     - high
   * - ``cold_rc_low``
     - ss
     - 1.62 V
     - -40 C
     - low

Every block's shortest bench ran at each crossing: ``pump`` (pump and clock driver alone), ``input_op``,
``output_op``, ``trimdac``, ``stability``, ``tail`` and ``system`` (the whole buffer). The first set ran on
the schematic of commit 2d2fa89, before the core was drawn, and every row of the specification holds
there. The design targets of the review of the first landing hold too, but for the gain margin (below):
Vddx - Vdd at least 1.33 V, the tail current within 2 %, and the loop at least 60 deg and 5.5 MHz at all
three input levels.

.. list-table::
   :header-rows: 1

   * - Figure
     - ``cold``
     - ``hot_low``
     - ``hot_low_rc_high``
     - ``cold_rc_low``
   * - Phase margin, worst level (deg)
     - 68.0
     - 74.0
     - 81.1
     - 60.1
   * - UGB, lowest level (MHz)
     - 8.90
     - 5.76
     - 5.55
     - 9.14
   * - Gain margin, worst level (dB)
     - 11.4
     - 13.6
     - 12.1
     - 12.6
   * - Tail current change (%)
     - 0.55
     - 0.05
     - 0.05
     - 0.56
   * - Trim step (mV)
     - 0.568
     - 0.561
     - 0.561
     - 0.566
   * - Trim range (mV)
     - 8.47
     - 8.36
     - 8.37
     - 8.44
   * - Vddx - Vdd (V)
     - 1.354
     - 1.338
     - 1.339
     - 1.354
   * - Follower Vds (V)
     - 0.199
     - 0.203
     - 0.207
     - 0.194
   * - Vddx ripple (mV pp)
     - 1.06
     - 0.50
     - 0.40
     - 1.12
   * - Start-up (us)
     - 4.9
     - 3.9
     - 4.1
     - 4.8
   * - Quiescent current (mA)
     - 0.328
     - 0.443
     - 0.445
     - 0.327
   * - THD, 100 kHz tone (dB)
     - -72.4
     - -69.0
     - -68.2
     - -73.2
   * - Largest 10 or 20 MHz output line (dBV)
     - -85.6
     - -88.3
     - -88.8
     - -85.4
   * - Largest 5 V device voltage (V)
     - 3.61
     - 3.38
     - 3.37
     - 3.62
   * - Largest 1.8 V device voltage (V)
     - 1.571
     - 1.549
     - 1.549
     - 1.571
   * - Pump alone: Vddx - Vdd (V)
     - 1.353
     - 1.340
     - 1.341
     - 1.353
   * - Pump alone: ripple (mV pp)
     - 1.22
     - 0.55
     - 0.43
     - 1.39
   * - Pump alone: supply current (uA)
     - 92
     - 98
     - 101
     - 89
   * - Input stage: gm1 (uS)
     - 273
     - 210
     - 210
     - 273
   * - Input stage: folding nodes (V)
     - 0.356
     - 0.431
     - 0.468
     - 0.316
   * - Output stage: iout_p above its stack's need, 0.15 V (V)
     - 0.54
     - 0.39
     - 0.39
     - 0.54
   * - Output stage: NMOS Vds - Vdsat at 0.15 V (V)
     - 0.054
     - -0.022
     - -0.021
     - 0.054
   * - Output stage: PMOS Vds - Vdsat at Vdd - 0.15 V (V)
     - 0.070
     - 0.012
     - 0.012
     - 0.070

The output stage's margins are operating points into 10 kOhm with the output at 0.15 V or Vdd - 0.15 V.
At the hot crossings the output NMOS sits 22 mV inside its triode region at 0.15 V. The deviation row,
which covers that end of the range, holds with room at fast in the CI run (README, Results).

The same commit at the sign-off corners, on the schematic (``signoff sim`` of ``system``, ``tail`` and
``stability`` in a copy of commit 2d2fa89):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Phase margin, worst level (deg)
     - 73.5
     - 75.4
     - 67.6
   * - UGB, lowest level (MHz)
     - 7.17
     - 8.82
     - 6.15
   * - Gain margin, worst level (dB)
     - 12.3
     - 9.9
     - 14.3
   * - Tail current change (%)
     - 0.03
     - 0.55
     - 0.47
   * - Vddx - Vdd (V)
     - 1.505
     - 1.355
     - 1.655

The gain margin at slow with the input at 0.15 V is 0.1 dB under the 10 dB target. The attempts to close
it, and why the last 0.1 dB trades against the phase margin at the cold crossing, are in Design failures,
under the loop margins still short at two crossings.

The second set ran on the extracted core of commit 5b6f477, with the same benches. ``pump``, ``input_op``
and ``output_op`` are block benches that always simulate the schematic, so only the whole-buffer benches
are given here. Every row of the specification holds. Extraction costs the pump 11 to 17 mV of headroom
at the low-supply crossings, so Vddx - Vdd falls to 1.323 V at the hot one, under the 1.33 V design target
and above the specification's 1.3 V, and the lowest UGB falls to 5.47 MHz.

.. list-table::
   :header-rows: 1

   * - Figure
     - ``cold``
     - ``hot_low``
     - ``hot_low_rc_high``
     - ``cold_rc_low``
   * - Phase margin, worst level (deg)
     - 69.0
     - 74.9
     - 81.9
     - 61.0
   * - UGB, lowest level (MHz)
     - 8.84
     - 5.70
     - 5.47
     - 9.11
   * - Gain margin, worst level (dB)
     - 11.4
     - 13.7
     - 12.2
     - 12.6
   * - Tail current change (%)
     - 0.68
     - 0.06
     - 0.06
     - 0.74
   * - Trim step (mV)
     - 0.568
     - 0.561
     - 0.562
     - 0.566
   * - Trim range (mV)
     - 8.48
     - 8.37
     - 8.38
     - 8.44
   * - Vddx - Vdd (V)
     - 1.342
     - 1.323
     - 1.328
     - 1.337
   * - Follower Vds (V)
     - 0.206
     - 0.214
     - 0.215
     - 0.205
   * - Vddx ripple (mV pp)
     - 0.87
     - 0.62
     - 0.50
     - 1.07
   * - Start-up (us)
     - 5.1
     - 4.0
     - 4.2
     - 4.9
   * - Quiescent current (mA)
     - 0.337
     - 0.452
     - 0.451
     - 0.339
   * - THD, 100 kHz tone (dB)
     - -72.7
     - -69.2
     - -68.5
     - -73.5
   * - Largest 10 or 20 MHz output line (dBV)
     - -94.3
     - -94.1
     - -94.9
     - -93.0
   * - Largest 5 V device voltage (V)
     - 3.63
     - 3.38
     - 3.38
     - 3.62
   * - Largest 1.8 V device voltage (V)
     - 1.571
     - 1.549
     - 1.549
     - 1.571

Mismatch
--------

``make mismatch`` on commit e7508c0 ran on the schematic, before the core was drawn. The trim DAC's
offsets come from operating points with the doubler outputs held, the quiescent current and the headroom
from the whole-buffer transient, and the margins from the three-level loop break. The largest step stays
within 0.6 mV and the range above 8 mV on every sample. Against the same record before the tail reference
was built from sixteen devices (largest step 0.564 to 0.595 mV), the worst step came down by 6 uV. The
steps spread by 0.008 mV and the ranges by 0.16 mV (one sigma).

.. list-table::
   :header-rows: 1

   * - Sample
     - Largest step (mV)
     - Range (mV)
     - Offset at 10000 (mV)
     - Quiescent current (mA)
     - Vddx - Vdd (V)
     - Phase margin, mid-supply (deg)
     - Gain margin, worst level (dB)
   * - 1
     - 0.5858
     - 8.168
     - -0.49
     - 0.424
     - 1.502
     - 74.37
     - 12.18
   * - 2
     - 0.5849
     - 8.495
     - -0.32
     - 0.429
     - 1.507
     - 77.11
     - 11.98
   * - 3
     - 0.5832
     - 8.423
     - -0.66
     - 0.409
     - 1.509
     - 74.56
     - 12.43
   * - 4
     - 0.5715
     - 8.350
     - -0.50
     - 0.427
     - 1.510
     - 75.66
     - 12.56
   * - 5
     - 0.5819
     - 8.417
     - 0.40
     - 0.423
     - 1.510
     - 74.09
     - 12.87
   * - 6
     - 0.5661
     - 8.342
     - 1.26
     - 0.400
     - 1.504
     - 74.53
     - 12.08
   * - 7
     - 0.5881
     - 8.403
     - 0.87
     - 0.420
     - 1.496
     - 75.39
     - 12.43
   * - 8
     - 0.5887
     - 8.729
     - 1.43
     - 0.392
     - 1.505
     - 74.79
     - 12.37

Power-up
--------

``make powerup`` on commit 5b6f477 ran the power-up bench on the extracted core: the system bench's top
instance, supply ramp (0 to Vdd in 2 us), load and untrimmed code, with the input held at mid-supply and no
tone, for 80 us. ``clock_delay`` sets the first clock edge (a delay past the run's end leaves the clock
stopped low) and ``bias_delay`` the start of the bias current's 2 us ramp. The device stress is the
largest voltage across any two terminals of any simulated device over the whole run, as in the system
bench. An end value is the mean over the last 10 us, and a settling time is the last moment at which Vddx
is more than 10 mV, or the output more than 1 mV, from its end value (an absolute time, to be read against
the clock and bias starts).

With the clock 20 us late, Vddx settles 3.1 to 3.5 us after the first clock edge; with the bias 10 us
late, it settles 2.7 us after the bias starts. Every end value matches the on-time case, so nothing
latches. With the clock stopped the pump never starts, Vddx stays below Vdd and the output rises to
within 0.04 V of Vdd, where the buffer does not follow its input but is not latched. The late-clock case
spends 20 us in that state and recovers. Every 5 V device stays under 4.2 V and every 1.8 V device under
1.98 V, the closest at 1.969 V at fast with the bias late.

Clock on time
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - fast
   * - Largest voltage on a 5 V device (V)
     - 3.869
     - 4.132
   * - Largest voltage on a 1.8 V device (V)
     - 1.725
     - 1.890
   * - Vddx settled at (us)
     - 6.1
     - 5.7
   * - Output settled at (us)
     - 4.0
     - 3.6
   * - Vddx at the end (V)
     - 3.288
     - 3.609
   * - Vx at the end (V)
     - 3.523
     - 3.865
   * - Vg at the end (V)
     - 3.815
     - 4.079
   * - Output at the end (V)
     - 0.900
     - 0.990
   * - Supply current at the end (mA)
     - 0.413
     - 0.491
   * - Highest Vx (V)
     - 3.529
     - 3.874
   * - Highest output (V)
     - 0.978
     - 1.223

Clock 20 us late
~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - fast
   * - Largest voltage on a 5 V device (V)
     - 3.869
     - 4.132
   * - Largest voltage on a 1.8 V device (V)
     - 1.725
     - 1.890
   * - Vddx settled at (us)
     - 26.0
     - 25.6
   * - Output settled at (us)
     - 23.9
     - 23.6
   * - Vddx at the end (V)
     - 3.288
     - 3.609
   * - Vx at the end (V)
     - 3.523
     - 3.865
   * - Vg at the end (V)
     - 3.815
     - 4.079
   * - Output at the end (V)
     - 0.900
     - 0.990
   * - Supply current at the end (mA)
     - 0.413
     - 0.491
   * - Highest Vx (V)
     - 3.529
     - 3.874
   * - Highest output (V)
     - 1.256
     - 1.774

Clock stopped
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - fast
   * - Largest voltage on a 5 V device (V)
     - 1.801
     - 1.981
   * - Largest voltage on a 1.8 V device (V)
     - 1.785
     - 1.949
   * - Vddx settled at (us)
     - 54.8
     - 65.4
   * - Output settled at (us)
     - 70.2
     - 51.7
   * - Vddx at the end (V)
     - 0.921
     - 1.355
   * - Vx at the end (V)
     - 1.427
     - 1.645
   * - Vg at the end (V)
     - 0.852
     - 1.254
   * - Output at the end (V)
     - 1.784
     - 1.949
   * - Supply current at the end (mA)
     - 0.221
     - 0.243
   * - Highest Vx (V)
     - 1.427
     - 1.645
   * - Highest output (V)
     - 1.785
     - 1.949

Bias 10 us late
~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - fast
   * - Largest voltage on a 5 V device (V)
     - 3.869
     - 4.132
   * - Largest voltage on a 1.8 V device (V)
     - 1.790
     - 1.969
   * - Vddx settled at (us)
     - 12.8
     - 12.7
   * - Output settled at (us)
     - 11.6
     - 11.6
   * - Vddx at the end (V)
     - 3.288
     - 3.609
   * - Vx at the end (V)
     - 3.523
     - 3.865
   * - Vg at the end (V)
     - 3.815
     - 4.079
   * - Output at the end (V)
     - 0.900
     - 0.990
   * - Supply current at the end (mA)
     - 0.413
     - 0.491
   * - Highest Vx (V)
     - 3.572
     - 3.921
   * - Highest output (V)
     - 0.939
     - 1.066

Tail against an ammeter
-----------------------

The tail bench sums the drain currents of the tail fingers that it finds by their nets, because the
extracted core has no ammeter. ``make tail-ammeter`` runs the same operating points on the schematic with
the fingers' drains moved onto their own net and joined to the tail through a 0 V source. On commit
5b6f477 the two agree within 2.5 ppm at every point, which is the resolution of the six digits that
ngspice prints:

.. list-table::
   :header-rows: 1

   * - Corner
     - Fingers, mid-supply (uA)
     - Ammeter, mid-supply (uA)
     - Fingers, Vdd - 0.15 V (uA)
     - Ammeter, Vdd - 0.15 V (uA)
   * - tt
     - 21.145
     - 21.145
     - 21.151
     - 21.151
   * - slow
     - 19.916
     - 19.916
     - 19.999
     - 19.999
   * - fast
     - 22.210
     - 22.210
     - 22.099
     - 22.099

Earlier records
---------------

On commit ad97700 two of eight mismatch samples left the trim window (a largest step of 0.6015 mV and a
range of 7.61 mV), because the trim reference chain started from a single W = 2, L = 2 mirror. The chain
was enlarged, and on commit 4175594 the steps were 0.564 to 0.595 mV and the ranges 8.27 to 8.73 mV. The
power-up records of those commits were made before the trim bit drivers became 5 V parts and before the
pump and the output stage were reworked, and are replaced by the ones above.
