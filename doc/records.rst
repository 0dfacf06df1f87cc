Records outside CI
==================

These runs are too long or too many for CI, or they need corners that the sign-off configuration must
not carry. Each runs in a copy of the committed project under ``build/records/``, made by the Makefile
target that repeats it, with the benches, rows and crossing corners of the Makefile appended to the
copy's configuration and the layout built. Every figure below names the commit of that copy. A run on
the drawn macro simulates the merged extraction of the whole macro, as CI now does (``make netlist``:
Magic's capacitance-only extraction with each group of parallel fingers merged into one device). A run
on the extracted core, from before the macro was drawn, simulated the core's extraction with the output
stage and trim DAC on the schematic. A run on the schematic simulates every block from its schematic,
with the estimated wire loads that the blocks carried before they were drawn.

.. list-table::
   :header-rows: 1

   * - Target
     - Runs
   * - ``make crossings``
     - the loop, transfer, tail, trim DAC and whole-buffer benches, and the block benches, at the eight
       crossings (below)
   * - ``make mismatch``
     - trim DAC, whole buffer and loop gain over the eight fixed-seed mismatch samples at tt
   * - ``make powerup``
     - power-up with the clock on time, 20 us late and stopped, with the bias 10 us late, and at the
       trim codes 00000 and 11111
   * - ``make drift``
     - post-trim drift with planted pair offsets over the eight fixed-seed mismatch samples at tt
   * - ``make tail-ammeter``
     - the tail bench's finger sum against an ammeter in the tail, on the schematic
   * - ``make merged-pair``
     - the input pair's mismatch drawn as fingers, merged as the simulated netlist merges them, and
       merged without the kit's ``mult``, over a hundred fixed-seed samples
   * - ``make profile``
     - ngspice's solver times of an 8 us power-up on Magic's extraction and on the merged netlist, with
       the Sparse and KLU solvers

Sign-off cost
-------------

The review of the drawn macro (Design review, V1) found the buffer's three configurations at about 400
CPU minutes, which a 2-core machine could not finish inside CI's two hours. The aim was at most 120 CPU
minutes with no bench, row, corner, sample or fault dropped. This section records the profile that chose
the levers, each lever tried on one bench at tt, the check that a merged device keeps its mismatch, and
every row's figure at tt before and after. The README's CPU table gives each bench before and after.

Where the time went
~~~~~~~~~~~~~~~~~~~

``make profile`` runs the same 8 us power-up at tt (the system bench's top instance, input ramped to
mid-supply, no tone, reltol 1e-4) on Magic's extraction of the macro and on the merged netlist that the
benches now simulate, each with ngspice's default Sparse solver, and the merged netlist also with KLU.
The times are ngspice's own ``rusage`` figures, from ``make profile`` on commit 7b148c7, which ran beside
other records with two to four of the 8 cores free:

.. list-table::
   :header-rows: 1

   * - Netlist and solver
     - Analysis (s)
     - Load (s)
     - Factor (s)
     - Solve (s)
     - Accepted points
     - Rejected points
     - Vddx, 7 to 8 us (V)
     - Supply current, 7 to 8 us (uA)
   * - Magic's extraction, Sparse
     - 107.4
     - 77.0
     - 14.8
     - 5.88
     - 14622
     - 4763
     - 3.2866
     - 427.74
   * - merged netlist, Sparse
     - 40.2
     - 27.5
     - 7.0
     - 2.35
     - 14655
     - 4817
     - 3.2866
     - 427.75
   * - merged netlist, KLU
     - 30.8
     - 21.9
     - 4.8
     - 1.30
     - 14610
     - 4758
     - 3.2866
     - 427.74

Device load is most of the run on Magic's extraction (690 MOSFETs and 1151 capacitors; 776 MOSFETs in
the review, before the output NMOS became eight fingers), because the extraction keeps every finger as
its own device. The merged netlist (318 MOSFETs, every capacitor kept) runs 2.7 times as fast, with
nearly the same time points and the same Vddx and supply current to the printed digit, and KLU takes a
further 23 % off. An earlier run of the same profile, before the loop fix and with the machine fully
loaded, found no gain from KLU (56.1 against 56.2 s), so that part of the gain is less sure than the
merge's. KLU breaks ``.noise``, so the noise runs keep the default solver.

The levers
~~~~~~~~~~

Each lever was tried on one bench at tt with ``signoff sim`` on the commit that brought it in, with the
levers before it, against the same bench before (the CI run of 77d1fb0, whose circuit 44e0cb7 keeps,
unless the row names another run). The figures are that bench's own rows or printed levels. The core
and macro benches' rows were run again on commits 44e0cb7 and 33747f9 or f388866 for this record,
beside other record runs, and their busy minutes are the time each run folder was written to.

.. list-table::
   :header-rows: 1
   :widths: 22 9 19 25 25

   * - Lever
     - Commit
     - Tried on, at tt
     - Before
     - After
   * - Parallel fingers merged, with the kit's ``mult``
     - cef07d2
     - the profile above (7b148c7)
     - Magic's extraction: 107.4 s, Vddx 3.2866 V, 427.74 uA
     - merged: 40.2 s, Vddx 3.2866 V, 427.75 uA
   * - KLU in every run but ``.noise``
     - 958cc18
     - the profile above (7b148c7)
     - Sparse: 40.2 s
     - KLU: 30.8 s, the same Vddx and supply current
   * - System bench 35 us (from 47): a 3 us idle window and one tone period after one of settling
     - 762d511
     - ``system``
     - iq 0.41401 mA, ripple 0.6434 mV, main -70.92 dB, start-up 4.285 us, headroom 1.488 V
     - iq 0.414 mA, ripple 0.641 mV, main -70.80 dB, start-up 4.285 us, headroom 1.488 V
   * - Transfer staircase 18.3 us (from 23.9): levels of 1.6 us, averaged over five clock periods after 1 us
     - 6c8c608
     - ``transfer``
     - deviation 1.947 uV
     - deviation 1.960 uV
   * - Held doublers from a 6 us pump transient (from 10 us), averaged over its last 2 us
     - 1be4040
     - the held levels of ``trim``, ``trimdac``, ``tail``, ``stability`` and ``noise``
     - levels averaged over 13 to 16 us
     - Vx and Vg within 0.5 mV, offset within 0.2 uV
   * - Model's clock lines over 3 us (from 5)
     - 1be4040
     - ``model``
     - spur -94.18 dBV, spur_agreement 0.45 dB
     - spur -94.38 dBV, spur_agreement 0.47 dB
   * - Core bench warm-started from the pump's preset, ripple over 7 to 10 us
     - 33747f9
     - the core configuration's ``core`` bench (44e0cb7 before)
     - ripple 0.6451 mV, Vddx 3.288 V; busy 3.5 minutes
     - ripple 0.6498 mV, Vddx 3.288 V; busy 2.0 minutes
   * - Macro bench's power-up ended at 15 us, idle over the system bench's window
     - f388866
     - the macro configuration's ``macro`` bench (44e0cb7 before)
     - iq 0.41401 mA, Vddx 3.288 V; busy 5.2 minutes
     - iq 0.41398 mA, Vddx 3.288 V; busy 4.0 minutes
   * - Trimmed offset's pump transient at reltol 1e-4 (from 1e-5)
     - ba0fdb9
     - ``trim``, samples 1 and 2
     - trimmed offsets at 1e-5
     - the same to the printed 0.1 uV

Together, the levers took each bench's run at tt down as follows (busy minutes of its run folder;
before from our run of 44e0cb7 with three jobs beside other work, after from the CI run of 579a9c5
alone on the machine, so part of the fall is the quieter machine):

.. list-table::
   :header-rows: 1

   * - Bench
     - Before (minutes)
     - After (minutes)
   * - system
     - 20.5
     - 3.7
   * - transfer
     - 20.2
     - 3.6
   * - trim, each sample
     - 11.5 to 13.2
     - 1.3 to 1.6
   * - model
     - 10.4
     - 1.8
   * - transfer_offset
     - 9.6
     - 1.3
   * - trimdac
     - 6.6
     - 0.7
   * - tail
     - 5.2
     - 0.7
   * - stability
     - 4.6
     - 0.8
   * - noise
     - 3.9
     - 0.7

Two more were tried and not kept. A transfer staircase with 0.4 us of settling a level gave a deviation
of 5.19 uV against 1.95 uV, because the output had not settled, so the levels keep 1 us of settling. A
macro bench warm-started from the pump's levels, as the core bench is, read 0.391 mA of supply current
against 0.414 mA. Its operating point starts the trim DAC settled, and 0.391 mA is the settled current
(0.3913 mA at the end of an 80 us power-up on 958cc18, the power-up bench at tt), while the system
bench's ``iq`` row reads 12 to 15 us into the power-up, before the DAC has settled (Design failures,
Trim DAC slow to settle after power-up). The macro bench keeps its power-up from zero, so that it reads
the same window as that row.

The merged fingers keep their mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit scales its mismatch terms with 1/sqrt(l w mult), and draws them once for each instance. A group
of parallel fingers merged into one instance with ``m = N`` alone would carry the mismatch of one finger.
The merge therefore writes ``mult = N`` as well as ``m = N``. ``make merged-pair`` checks that on the
input pair's own shape: each side twenty fingers of W = 50, L = 0.5 at 11.3 to 11.9 uA a side, over a
hundred fixed-seed samples at tt, on commit 7b148c7. The figure is the sides' current ratio less one:

.. list-table::
   :header-rows: 1

   * - Each side of the pair
     - Mismatch, one sigma (%)
     - Spread over the samples (%)
   * - Twenty separate fingers of W = 50, L = 0.5
     - 1.55
     - -3.91 to +4.21
   * - One device with m = 20 and mult = 20, as ``make netlist`` writes it
     - 1.43
     - -4.17 to +3.67
   * - One device with m = 20 alone
     - 7.21
     - -20.92 to +16.34

The merged device gives the fingers' mismatch within the spread of a sigma drawn from a hundred samples
(about 7 %), and without ``mult`` it would carry 4.65 times as much, near the sqrt(20) = 4.47 of one
finger's mismatch.

Rows at tt before and after
~~~~~~~~~~~~~~~~~~~~~~~~~~~

"Before" is the CI run of 77d1fb0 (the datasheet before this work; the commits up to 44e0cb7 changed no
cell). "Levers only" is ``signoff sim`` of each row's bench at tt on the commit that brought in that
bench's lever (958cc18 to ba0fdb9), all with the circuit of 44e0cb7, before the loop fix of Design
failures (Loop margins at every corner and crossing on the drawn macro). "After" is the CI run of
579a9c5. The last column is the change from before to after as a fraction of the margin that the row had
before; a row with no limit has none.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Before
     - Levers only
     - After
     - Change over margin
     - Reason for more than a tenth
   * - ``deviation`` (uV)
     - at most 80
     - 1.947
     - 1.96
     - 2.056
     - 0.001
     -
   * - ``thd`` (dB)
     - at most -78
     - -112.18
     - -112.17
     - -113.19
     - 0.030
     -
   * - ``noise`` (uVrms)
     - at most 8
     - 4.09
     - 4.09
     - 4.2415
     - 0.039
     -
   * - ``offset_trimmed`` (mV)
     - at most 0.4
     - 0.2691 (worst)
     - samples 1 and 2: 0.1979, 0.2687 (0.110, 0.186 before)
     - 0.2683 (worst)
     - 0.006
     -
   * - ``tail_current`` (%)
     - at most 3
     - 0.0374
     - 0.0374
     - 0.0
     - 0.013
     -
   * - ``vddx_ripple`` (mV)
     - at most 5
     - 0.6434
     - 0.641
     - 0.6698
     - 0.006
     -
   * - ``phase_margin`` (deg)
     - at least 55
     - 71.1
     - 71.1
     - 73.45
     - 0.146
     - the loop fix (V4 of the review): output NMOS shape, pair at L = 0.5, Miller capacitors and nulling resistor
   * - ``ugb`` (MHz)
     - at least 5
     - 6.61
     - 6.61
     - 7.202
     - 0.368
     - the loop fix: the pair at L = 0.5 raises gm1, and the Miller capacitors are smaller
   * - ``iq`` (mA)
     - at most 0.6
     - 0.41401
     - 0.414
     - 0.42752
     - 0.073
     -
   * - ``trim_step`` (mV)
     - at most 0.6
     - 0.5563
     - 0.5563
     - 0.5597
     - 0.078
     -
   * - ``trim_range`` (mV)
     - at least 8
     - 8.2978
     - 8.2977
     - 8.3474
     - 0.167
     - the trim reference diode at 31.4 um, which raised the unit current by 1.9 % after the shorter pair raised gm1
   * - ``rating`` (V)
     - at most 5.0
     - 3.8695
     - 3.8696
     - 3.8697
     - 0.000
     -
   * - ``startup`` (us)
     - at most 50
     - 4.285
     - 4.285
     - 4.285
     - 0.000
     -
   * - ``main_typ`` (dB)
     - at most -60
     - -70.92
     - -70.8
     - -72.37
     - 0.133
     - the loop fix (not split between its higher UGB and idle current)
   * - ``main`` (dB)
     - at most -60
     - -70.92
     - -70.8
     - -72.37
     - 0.133
     - the loop fix, as main_typ
   * - ``spur_agreement`` (dB)
     - at most 3
     - 0.45
     - 0.47
     - 0.18
     - 0.106
     - model and transient moved together with the spur, below
   * - ``spur`` (dBV)
     - at most -80
     - -94.18
     - -94.38
     - -92.18
     - 0.141
     - the loop fix; the model puts it in the Vddx-to-output gain at 20 MHz (-14.6 against -16.1 dB), which was not traced to a device
   * - ``offset_drift`` (uV/C)
     - at most 3
     - 0.6828 (worst)
     - samples 1 and 2: 0.3577, 0.3827 (0.34, 0.66 before)
     - 1.1638 (worst)
     - 0.208
     - new mismatch draws, because a merged group draws its mismatch once, and wider untrimmed offsets with the shorter pair: sample 5 corrects 1.52 mV
   * - ``offset_untrimmed`` (mV)
     - none
     - 0.11 to 1.66
     - not recorded
     - 0.18 to 1.52
     -
     -
   * - ``snr`` (dB)
     - none
     - 100.31
     - 100.31
     - 100.0
     -
     -
   * - ``vddx_headroom`` (V)
     - at least 1.3
     - 1.488
     - 1.488
     - 1.488
     - 0.000
     -
   * - ``stress_1v8`` (V)
     - at most 1.98
     - 1.7575
     - 1.7575
     - 1.7564
     - 0.005
     -
   * - ``dc_loop_gain`` (dB)
     - at least 70
     - 84.39
     - 84.39
     - 82.94
     - 0.101
     - the loop fix (not split; the pair at half its length lowers the folding nodes' impedance)
   * - ``deviation_trimmed`` (uV)
     - at most 80
     - 23.209
     - 23.199
     - 21.278
     - 0.034
     -

Only the rows named in the last column moved by more than a tenth of their margin, each with the
circuit changes of Design failures (Loop margins at every corner and crossing on the drawn macro) or the
trim diode, and none with a lever: with the levers alone every row at tt stayed within 0.015 of its
margin, but for the trimmed offset and drift of single samples. Those moved because the merged
netlist draws each merged group's mismatch once, as one device of the group's area, where Magic's
extraction drew it once a finger, so each sample is a new draw of the same statistics (The merged
fingers keep their mismatch, above). No tolerance was loosened for a row that moved.

The drawn macro
---------------

These runs simulate the merged extraction of the whole drawn macro, as CI does, in copies of commit
7b148c7 made by the Makefile targets. They ran side by side on 8 cores, each at most four jobs, with no
CI run beside them.

Crossings
~~~~~~~~~

The crossings are the ends of the specification's ranges that the three sign-off corners do not reach,
with the skewed process corners:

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
   * - ``sf_cold``
     - sf
     - 1.62 V
     - -40 C
     - typical
   * - ``sf_hot``
     - sf
     - 1.98 V
     - 85 C
     - typical
   * - ``fs_cold``
     - fs
     - 1.62 V
     - -40 C
     - typical
   * - ``fs_hot``
     - fs
     - 1.98 V
     - 85 C
     - typical

``make crossings`` ran ``stability``, ``transfer``, ``tail``, ``trimdac`` and ``system`` at the eight
crossings on the drawn macro; the model, noise and trim benches, which CI runs at its corners, are not
part of it. The loop
figures are the worst of the three input levels (0.15 V, mid-supply and Vdd - 0.15 V), with the
doublers' outputs held at a pump transient's levels:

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
     - 68.43
     - 73.84
     - 80.86
     - 60.84
     - 63.69
     - 72.14
     - 72.08
     - 77.63
   * - UGB, lowest level (MHz)
     - 8.892
     - 5.847
     - 5.658
     - 9.088
     - 8.909
     - 6.191
     - 8.684
     - 5.594
   * - Gain margin, worst level (dB)
     - 12.27
     - 14.38
     - 12.81
     - 13.50
     - 11.44
     - 13.25
     - 12.22
     - 15.09
   * - DC loop gain at 0.15 V (dB)
     - 92.19
     - 75.37
     - 73.99
     - 92.36
     - 96.81
     - 80.39
     - 91.50
     - 61.63
   * - DC loop gain at mid-supply (dB)
     - 94.91
     - 86.22
     - 84.89
     - 95.12
     - 99.35
     - 93.27
     - 94.49
     - 75.12
   * - DC loop gain at Vdd - 0.15 V (dB)
     - 86.39
     - 72.37
     - 70.97
     - 86.54
     - 90.54
     - 78.95
     - 83.99
     - 62.53
   * - Deviation (uV)
     - 0.770
     - 9.327
     - 10.069
     - 0.613
     - 0.340
     - 3.922
     - 1.427
     - 22.091
   * - Tail current change (%)
     - 0.1416
     - 0.0173
     - 0.0218
     - 0.1506
     - 0.2464
     - 0.2491
     - 0.0323
     - 0.8503
   * - Trim step (mV)
     - 0.5629
     - 0.5682
     - 0.5690
     - 0.5605
     - 0.5638
     - 0.5512
     - 0.5664
     - 0.5529
   * - Trim range (mV)
     - 8.396
     - 8.475
     - 8.486
     - 8.361
     - 8.410
     - 8.222
     - 8.447
     - 8.246
   * - Vddx - Vdd (V)
     - 1.3418
     - 1.3229
     - 1.3274
     - 1.3369
     - 1.3465
     - 1.6361
     - 1.3397
     - 1.6272
   * - Follower Vds (V)
     - 0.206
     - 0.214
     - 0.215
     - 0.205
     - 0.193
     - 0.255
     - 0.213
     - 0.272
   * - Vddx ripple (mV pp)
     - 0.897
     - 0.639
     - 0.511
     - 1.097
     - 1.416
     - 0.884
     - 0.565
     - 0.680
   * - Quiescent current (mA)
     - 0.3408
     - 0.4452
     - 0.4436
     - 0.3424
     - 0.3507
     - 0.4719
     - 0.3689
     - 0.4702
   * - Start-up (us)
     - 5.090
     - 4.035
     - 4.190
     - 4.940
     - 4.290
     - 4.140
     - 5.295
     - 4.640
   * - THD, 100 kHz (dB)
     - -74.31
     - -69.84
     - -69.18
     - -74.98
     - -74.32
     - -70.66
     - -74.78
     - -69.97
   * - Spur in the transient (dBV)
     - -91.92
     - -91.94
     - -92.76
     - -90.77
     - -84.40
     - -88.47
     - -92.71
     - -93.22
   * - Largest voltage on a 5 V device (V)
     - 3.6291
     - 3.3764
     - 3.3815
     - 3.6236
     - 3.5181
     - 4.0964
     - 3.7470
     - 4.2367
   * - Largest voltage on a 1.8 V device (V)
     - 1.5880
     - 1.5755
     - 1.5754
     - 1.5882
     - 1.5852
     - 1.9310
     - 1.5850
     - 1.9330

Every row of the specification that these benches judge holds at every crossing, and so do the loop
targets of the review of the first landing (60 deg, 5.5 MHz and 10 dB at all three input levels): the
closest are 60.84 deg at ``cold_rc_low`` and 5.594 MHz at ``fs_hot``, both at Vdd - 0.15 V, and 11.44 dB
at ``sf_cold`` at 0.15 V. Two figures miss our own rows or targets, and both stand in the pending list:

- The DC loop gain at ``fs_hot`` is 61.63 dB at 0.15 V and 62.53 dB at Vdd - 0.15 V, against our own
  70 dB row (Design failures, DC loop gain at fs, 1.98 V, 85 C, with five attempts). The transfer's
  deviation there is 22.1 uV, inside the specification's 80 uV.
- Vddx sits 1.3229 V above Vdd at ``hot_low`` and 1.3274 V at ``hot_low_rc_high``, over the
  specification's 1.3 V but under the design's own 1.33 V target (Design failures, Vddx headroom at
  the hot low-supply crossings on the drawn macro).

The block benches ``pump``, ``input_op`` and ``output_op`` simulate their blocks from the schematic
(the pump and clock driver alone, and the input stage, output stage and trim DAC in the follower with
Vddx from an ideal source), so they give the blocks' own margins without the drawn wiring. In the copy
of 7b148c7 the two operating-point decks relied on the configuration for their blocks' subcircuits,
which it has not given since it simulates the drawn macro as one cell, and the output deck summed the
output NMOS's old 98 fingers, so ngspice refused both. They now include their blocks' schematics and
sum eight output NMOS fingers (commit c91a897), and ran at the crossings in the same copy with those two
decks replaced:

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
   * - Vddx - Vdd (V)
     - 1.3688
     - 1.3560
     - 1.3576
     - 1.3670
     - 1.3785
     - 1.6779
     - 1.3691
     - 1.6665
   * - Follower Vds (V)
     - 0.182
     - 0.193
     - 0.196
     - 0.178
     - 0.165
     - 0.229
     - 0.190
     - 0.246
   * - Vddx ripple (mV pp)
     - 0.880
     - 0.517
     - 0.397
     - 1.077
     - 0.997
     - 0.651
     - 0.588
     - 0.452
   * - gm1 (uS)
     - 276.4
     - 213.3
     - 213.3
     - 276.5
     - 290.4
     - 219.7
     - 275.8
     - 212.5
   * - Tail current (uA)
     - 19.58
     - 21.60
     - 21.60
     - 19.58
     - 20.83
     - 21.77
     - 19.46
     - 20.87
   * - Output NMOS Vds - Vdsat at 0.15 V (V)
     - 0.053
     - -0.022
     - -0.021
     - 0.053
     - 0.053
     - -0.033
     - 0.049
     - -0.029
   * - Output PMOS Vsd - Vdsat at Vdd - 0.15 V (V)
     - 0.0681
     - 0.0159
     - 0.0162
     - 0.0679
     - 0.0734
     - 0.0277
     - 0.0509
     - 0.0006
   * - Mirror cascode Vsd - Vdsat at 0.15 V (V)
     - 0.4911
     - 0.0541
     - 0.0538
     - 0.4914
     - 0.5391
     - 0.2888
     - 0.2579
     - -0.0018
   * - iout_p over its sink and cascode, lower of both ends (V)
     - 0.504
     - 0.315
     - 0.314
     - 0.505
     - 0.465
     - 0.303
     - 0.519
     - 0.351

The whole drawn macro gives 27 to 42 mV less headroom than the pump bench, which runs the pump and
clock driver from their schematics into a 25 uA stand-in for the input stage; the drawn wiring and the
real load share that difference. At the hot crossings the output NMOS sits 21 to 33 mV inside its
triode region with the output at 0.15 V, and at ``fs_hot`` the output PMOS (at Vdd - 0.15 V) and the
PMOS mirror's output cascode (at 0.15 V) sit within 2 mV of their Vdsat, which is where the DC loop
gain at ``fs_hot`` goes.

Mismatch
~~~~~~~~

``make mismatch`` ran the ``trimdac``, ``system`` and ``stability`` benches over the eight fixed-seed
mismatch samples at tt, the same samples as CI's trim rows (the offsets at 10000 match CI's untrimmed
offsets). The trim DAC's offsets come from operating points with the doubler outputs held, the
quiescent current and the headroom from the whole-buffer transient, and the margins from the
three-level loop break:

.. list-table::
   :header-rows: 1

   * - Sample
     - Largest step (mV)
     - Range (mV)
     - Offset at 10000 (mV)
     - Quiescent current (mA)
     - Vddx - Vdd (V)
     - Phase margin, mid-supply (deg)
     - Phase margin, worst level (deg)
     - UGB, lowest level (MHz)
     - Gain margin, worst level (dB)
     - DC loop gain, lowest level (dB)
   * - 1
     - 0.5866
     - 8.338
     - +0.318
     - 0.4206
     - 1.4869
     - 76.03
     - 73.51
     - 7.172
     - 13.12
     - 82.20
   * - 2
     - 0.5769
     - 8.346
     - -0.372
     - 0.4152
     - 1.4914
     - 75.01
     - 71.81
     - 7.140
     - 13.18
     - 83.23
   * - 3
     - 0.5778
     - 8.505
     - +0.538
     - 0.4054
     - 1.4924
     - 75.93
     - 73.12
     - 7.218
     - 12.98
     - 81.44
   * - 4
     - 0.5580
     - 8.220
     - +0.175
     - 0.4440
     - 1.4845
     - 76.51
     - 74.42
     - 7.107
     - 13.24
     - 83.09
   * - 5
     - 0.5646
     - 8.394
     - +1.525
     - 0.4107
     - 1.4969
     - 76.06
     - 72.91
     - 7.043
     - 13.06
     - 82.27
   * - 6
     - 0.5674
     - 8.336
     - +0.887
     - 0.4084
     - 1.4873
     - 75.65
     - 71.42
     - 7.246
     - 12.64
     - 82.73
   * - 7
     - 0.5582
     - 8.272
     - +0.970
     - 0.4057
     - 1.4904
     - 75.96
     - 72.78
     - 7.067
     - 13.04
     - 81.65
   * - 8
     - 0.5659
     - 8.397
     - +1.179
     - 0.4788
     - 1.4901
     - 78.55
     - 76.27
     - 7.440
     - 12.55
     - 83.73

Every sample keeps the rows of the records copy (largest step at most 0.6 mV, range at least 8 mV,
quiescent current at most 0.6 mA, headroom at least 1.3 V, phase margin at mid-supply at least 55 deg)
and the loop targets of the review. The quiescent current, which U4 asked for, spreads from 0.4054 to
0.4788 mA (sigma 0.026 mA, against 0.4275 mA with no mismatch), highest in samples 4 and 8 (0.444 and
0.479 mA); which devices' mismatch moves it was not analysed. The system bench reads it at
12 to 15 us, before the trim DAC has settled (Design failures, Trim DAC slow to settle after
power-up), so each figure stands about 24 uA above its settled value.

Power-up
~~~~~~~~

``make powerup`` ran the power-up bench: the system bench's top instance, supply ramp (0 to Vdd in
2 us), load and a trim code, with the input held at mid-supply and no tone, for 80 us. ``clock_delay``
sets the first clock edge (a delay past the run's end leaves the clock stopped low), ``bias_delay`` the
start of the bias current's 2 us ramp, and ``code`` the trim code (10000 unless named). The device
stress is the largest voltage across any two terminals of any simulated device over the whole run, as
in the system bench. An end value is the mean over the last 10 us, and a settling time is the last
moment at which Vddx is more than 10 mV, or the output more than 1 mV, from its end value (an absolute
time, to be read against the clock and bias starts).

At tt:

.. list-table::
   :header-rows: 1

   * - Figure
     - on time
     - clock 20 us late
     - clock stopped
     - bias 10 us late
     - code 00000
     - code 11111
   * - Largest voltage on a 5 V device (V)
     - 3.870
     - 3.870
     - 1.801
     - 3.870
     - 3.870
     - 3.870
   * - Largest voltage on a 1.8 V device (V)
     - 1.757
     - 1.757
     - 1.785
     - 1.798
     - 1.757
     - 1.757
   * - Vddx settled at (us)
     - 6.1
     - 26.0
     - 62.8
     - 12.8
     - 6.1
     - 6.1
   * - Output settled at (us)
     - 4.1
     - 24.0
     - 70.4
     - 11.7
     - 25.2
     - 25.2
   * - Vddx at the end (V)
     - 3.288
     - 3.288
     - 0.909
     - 3.288
     - 3.288
     - 3.288
   * - Output at the end (V)
     - 0.9002
     - 0.9002
     - 1.7846
     - 0.9002
     - 0.8913
     - 0.9086
   * - Supply current at the end (mA)
     - 0.4034
     - 0.4034
     - 0.2175
     - 0.4034
     - 0.4033
     - 0.4036
   * - Highest Vx (V)
     - 3.529
     - 3.529
     - 1.427
     - 3.572
     - 3.529
     - 3.529
   * - Highest output (V)
     - 0.970
     - 1.211
     - 1.785
     - 0.957
     - 0.971
     - 0.979

At fast:

.. list-table::
   :header-rows: 1

   * - Figure
     - on time
     - clock 20 us late
     - clock stopped
     - bias 10 us late
     - code 00000
     - code 11111
   * - Largest voltage on a 5 V device (V)
     - 4.132
     - 4.132
     - 1.981
     - 4.132
     - 4.132
     - 4.132
   * - Largest voltage on a 1.8 V device (V)
     - 1.930
     - 1.930
     - 1.935
     - 1.971
     - 1.930
     - 1.930
   * - Vddx settled at (us)
     - 5.7
     - 25.6
     - 60.8
     - 12.7
     - 5.7
     - 5.7
   * - Output settled at (us)
     - 3.7
     - 23.6
     - 80.0
     - 11.9
     - 26.2
     - 26.1
   * - Vddx at the end (V)
     - 3.609
     - 3.609
     - 1.316
     - 3.609
     - 3.609
     - 3.609
   * - Output at the end (V)
     - 0.9901
     - 0.9901
     - 1.9256
     - 0.9901
     - 0.9808
     - 0.9988
   * - Supply current at the end (mA)
     - 0.4743
     - 0.4743
     - 0.2415
     - 0.4743
     - 0.4743
     - 0.4743
   * - Highest Vx (V)
     - 3.874
     - 3.874
     - 1.645
     - 3.921
     - 3.874
     - 3.874
   * - Highest output (V)
     - 1.234
     - 1.760
     - 1.935
     - 1.054
     - 1.240
     - 1.239

With the clock 20 us late, Vddx settles 3.5 and 3.1 us after the first clock edge at tt and fast; with
the bias 10 us late, it settles 2.8 and 2.7 us after the bias starts. Every end value matches the
on-time case, so nothing latches. With the clock stopped the pump never starts, Vddx stays below Vdd
and the output drifts up to within 0.02 and 0.05 V of Vdd at tt and fast, where the buffer does not
follow its input but is not latched; its settling times there only mark that slow drift. At the two end
codes the output settles at 25.2 to 26.2 us, inside the specification's 50 us, against 3.7 to 4.1 us at
10000, because the trim DAC's gate node settles slowly (Design failures). Every 5 V device stays under
4.2 V and every 1.8 V device under 1.98 V, the closest at 1.971 V at fast with the bias late.

Drift against planted offsets
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make drift`` ran the drift bench over all eight mismatch samples at tt: pair offsets of 2 and 4 mV of
either sign planted on top of each sample, the trim search at 27 C, and the offset from -40 C to 85 C
with the code held, all as operating points with the doubler outputs held:

.. list-table::
   :header-rows: 1

   * - Sample
     - Planted (mV)
     - Corrected (mV)
     - Code
     - Trimmed, held (mV)
     - Drift (uV/C)
   * - 1
     - +2
     - +2.250
     - 01100
     - +0.069
     - -1.82
   * - 1
     - -2
     - -1.663
     - 10011
     - -0.019
     - +1.08
   * - 1
     - +4
     - +4.465
     - 01000
     - -0.146
     - -3.50
   * - 1
     - -4
     - -3.878
     - 10111
     - +0.196
     - +2.76
   * - 2
     - +2
     - +1.664
     - 01101
     - -0.037
     - -1.94
   * - 2
     - -2
     - -2.213
     - 10100
     - -0.159
     - +0.96
   * - 2
     - +4
     - +3.881
     - 01001
     - -0.254
     - -3.59
   * - 2
     - -4
     - -4.452
     - 11000
     - +0.080
     - +2.59
   * - 3
     - +2
     - +2.824
     - 01011
     - -0.286
     - -1.94
   * - 3
     - -2
     - -1.689
     - 10011
     - +0.227
     - +1.25
   * - 3
     - +4
     - +4.514
     - 01000
     - +0.025
     - -3.14
   * - 3
     - -4
     - -3.391
     - 10110
     - -0.071
     - +2.43
   * - 4
     - +2
     - +2.179
     - 01100
     - -0.004
     - -2.38
   * - 4
     - -2
     - -1.638
     - 10011
     - -0.187
     - +0.62
   * - 4
     - +4
     - +4.366
     - 01000
     - -0.191
     - -4.08
   * - 4
     - -4
     - -3.822
     - 10111
     - -0.003
     - +2.32
   * - 5
     - +2
     - +3.344
     - 01010
     - +0.181
     - -2.40
   * - 5
     - -2
     - -0.559
     - 10001
     - +0.083
     - +0.50
   * - 5
     - +4
     - +5.574
     - 00110
     - -0.049
     - -4.05
   * - 5
     - -4
     - -2.232
     - 10100
     - -0.244
     - +1.74
   * - 6
     - +2
     - +2.785
     - 01011
     - +0.103
     - -1.83
   * - 6
     - -2
     - -1.104
     - 10010
     - -0.008
     - +1.05
   * - 6
     - +4
     - +5.002
     - 00111
     - -0.114
     - -3.48
   * - 6
     - -4
     - -3.323
     - 10110
     - +0.210
     - +2.69
   * - 7
     - +2
     - +2.731
     - 01011
     - +0.240
     - -2.19
   * - 7
     - -2
     - -1.104
     - 10010
     - +0.074
     - +0.77
   * - 7
     - +4
     - +4.942
     - 00111
     - +0.028
     - -3.85
   * - 7
     - -4
     - -3.295
     - 10110
     - +0.265
     - +2.46
   * - 8
     - +2
     - +3.345
     - 01010
     - -0.166
     - -1.71
   * - 8
     - -2
     - -0.559
     - 10001
     - -0.262
     - +1.21
   * - 8
     - +4
     - +5.005
     - 00111
     - +0.174
     - -2.97
   * - 8
     - -4
     - -2.793
     - 10101
     - -0.029
     - +2.86

Every correction up to 3.88 mV stays within the 3 uV/C of the specification's stretch row (at most
2.86 uV/C), and seven of the nine from 3.88 to 5.57 mV exceed it, the worst 4.08 uV/C at sample 4 with
+4 mV planted. The eight CI samples, with untrimmed offsets of 0.18 to 1.52 mV, give at most 1.16 uV/C.
The planted case stands in the pending list; Design failures gives the attempts at the unit current's
slope.

Tail against an ammeter
~~~~~~~~~~~~~~~~~~~~~~~

The tail bench sums the drain currents of the tail fingers that it finds by their nets, because the
extracted macro has no ammeter. ``make tail-ammeter`` runs the same operating points on the schematic with
the fingers' drains moved onto their own net and joined to the tail through a 0 V source. On commit
7b148c7 the two agree within 2.5 ppm at every point, which is the resolution of the six digits that
ngspice prints:

.. list-table::
   :header-rows: 1

   * - Corner
     - Fingers, mid-supply (uA)
     - Ammeter, mid-supply (uA)
     - Fingers, Vdd - 0.15 V (uA)
     - Ammeter, Vdd - 0.15 V (uA)
   * - tt
     - 21.164
     - 21.164
     - 21.160
     - 21.160
   * - slow
     - 19.925
     - 19.925
     - 19.946
     - 19.946
   * - fast
     - 22.282
     - 22.282
     - 22.115
     - 22.114

Earlier records
---------------

These records were made before the present circuit and layout, and the records above replace them. They
stay for the figures they compare with. On commit ad97700 two of eight mismatch samples left the trim
window (a largest step of 0.6015 mV and a range of 7.61 mV), because the trim reference chain started
from a single W = 2, L = 2 mirror. The chain was enlarged, and on commit 4175594 the steps were 0.564 to
0.595 mV and the ranges 8.27 to 8.73 mV. The power-up records of those commits were made before the trim
bit drivers became 5 V parts and before the pump and the output stage were reworked, and are replaced by
the ones below.

The drawn macro at 77d1fb0
~~~~~~~~~~~~~~~~~~~~~~~~~~

These runs simulate the extraction of the whole drawn macro, as CI does, in copies of commit 77d1fb0.
They ran on 8 cores beside the last part of the CI run of that commit, so only the cheaper of them fit:
the ``stability`` bench at the eight crossings (the four below and the skewed process corners sf and fs,
each at 1.62 V, -40 C and at 1.98 V, 85 C), and the ``drift`` bench of ``make drift`` for two of its
eight samples. Both ran by hand, with the commands of their Makefile targets, in copies made as those
targets make them. The other benches of ``make crossings`` (``system`` and ``transfer`` among them, about
45 CPU minutes a crossing on the extracted macro), ``make mismatch``, ``make powerup`` and ``make
tail-ammeter`` were not run on the drawn macro. Their last figures, below, are from the extracted core
with the output stage and trim DAC on the schematic, or from the schematic, as each says.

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
about 3 mV stay inside the 3 uV/C stretch row, and those of 3.8 to 5.6 mV reach 3.4 to 4.3 uV/C. Without
mismatch at tt the same planted offsets gave 1.91 and 1.33 uV/C at 2 mV and 3.76 and 3.17 uV/C at 4 mV
(the ``drift`` bench while designing, in a scratch configuration with the core extracted and the output
stage and trim DAC on the schematic). Design failures gives the attempts at the unit current's slope.

Crossings on the schematic and the extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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
``output_op``, ``trimdac``, ``stability``, ``tail`` and ``system`` (the whole buffer). The first set ran
on the schematic of commit 2d2fa89, before the core was drawn, and every row of the specification holds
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

Mismatch on the schematic
~~~~~~~~~~~~~~~~~~~~~~~~~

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

Power-up on the extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make powerup`` on commit 5b6f477 ran the power-up bench on the extracted core: the system bench's top
instance, supply ramp (0 to Vdd in 2 us), load and untrimmed code, with the input held at mid-supply and
no tone, for 80 us. ``clock_delay`` sets the first clock edge (a delay past the run's end leaves the
clock stopped low) and ``bias_delay`` the start of the bias current's 2 us ramp. The device stress is the
largest voltage across any two terminals of any simulated device over the whole run, as in the system
bench. An end value is the mean over the last 10 us, and a settling time is the last moment at which Vddx
is more than 10 mV, or the output more than 1 mV, from its end value (an absolute time, to be read
against the clock and bias starts).

With the clock 20 us late, Vddx settles 3.1 to 3.5 us after the first clock edge; with the bias 10 us
late, it settles 2.7 us after the bias starts. Every end value matches the on-time case, so nothing
latches. With the clock stopped the pump never starts, Vddx stays below Vdd and the output rises to
within 0.04 V of Vdd, where the buffer does not follow its input but is not latched. The late-clock case
spends 20 us in that state and recovers. Every 5 V device stays under 4.2 V and every 1.8 V device under
1.98 V, the closest at 1.969 V at fast with the bias late.

Clock on time
^^^^^^^^^^^^^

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
^^^^^^^^^^^^^^^^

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
^^^^^^^^^^^^^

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
^^^^^^^^^^^^^^^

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

Tail against an ammeter at 5b6f477
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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
