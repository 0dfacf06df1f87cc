Records outside CI
==================

The input pair of the buffer only works once the charge pump has lifted Vddx above Vdd, and the pump
needs both the 10 MHz clock and the 10 uA bias to get there. The sign-off benches start both together
with the supply. The records below show what happens when they do not, and how far the trim step
spreads over mismatch. They are schematic runs made with ``signoff sim`` outside CI, and they cover the
power-up cases of items R5 and R12 of the design review and the mismatch record of its item R4.

Every run here was made on commit ad97700 (the clock driver built from 5 V devices), in a copy of the
committed project whose configuration has the entries listed under `Configuration`_ appended. The next
commit, 25a14ac, builds the trim bit drivers from 5 V devices as well. Those drivers carry the largest
1.8 V figure in every power-up case below, so the 1.8 V rows describe ad97700 only and must be run
again for later revisions. ``make powerup`` and ``make trimdac-mismatch`` make that copy under
``build/records`` and repeat the runs. The commands below are given as they were run in the copy, from
its root.

Power-up
--------

The power-up deck has the system bench's top instance, supply ramp (0 to Vdd in 2 us), load and
untrimmed code, with the input held at mid-supply and no tone, and it runs for 80 us. Two parameters
move the start of the clock and of the bias:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - ``clock_delay``
     - 2.5e-6
     - first clock edge, in seconds. A delay past the run's end leaves the clock stopped low.
   * - ``bias_delay``
     - 0
     - start of the bias current's 2 us ramp, in seconds

The device stress figures come from the system bench's stress block and post script, so they are the
largest voltage across any two terminals of any device over the whole run. An end value is the mean over
the last 10 us. A settling time is the last moment at which Vddx is more than 10 mV, or the output more
than 1 mV, from its end value (the system bench's bands). It is an absolute time, so it can be read
against the clock and bias starts. "Not settled" means the node was still moving in the last 10 us. The
post script's ``settle_us``, ``spur_dbv`` and ``thd_db`` use the system bench's windows and tone, so they
mean nothing for this deck and are left out.

The limits are 5.0 V for 5 V devices and 1.98 V for 1.8 V devices, as in the sign-off rows.

Clock on time
~~~~~~~~~~~~~

This is the system bench's start-up, with the first clock edge at 2.5 us and the bias ramping with the
supply. Vddx settles about 4 us after the first edge and the output about 2 us after it. At fast the
largest 1.8 V device voltage is 1.9812 V on the trim bit driver ``xtrim.xon4``, 1.2 mV over the 1.98 V
limit (1.6 mV and 2.0 mV over in the late-clock and late-bias cases). The largest 5 V device voltage is
on the pump device ``xcore.xpump.xprecharge_ga`` at both corners.

Made by ``signoff sim signoff/linebuf.toml powerup --corner tt,fast --at clock_delay=2.5e-6,22.5e-6,1
-j 2 --out build/sim_D`` (run folders ``tt_clock_delay_2.5e-06`` and ``fast_clock_delay_2.5e-06``).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - fast
   * - Largest voltage on a 5 V device (V)
     - 3.8223
     - 4.0790
   * - Largest voltage on a 1.8 V device (V)
     - 1.8013
     - 1.9812
   * - Vddx settled at (us)
     - 6.6
     - 6.3
   * - Output settled at (us)
     - 4.5
     - 4.1
   * - Vddx at the end (V)
     - 3.250
     - 3.567
   * - Vx at the end (V)
     - 3.473
     - 3.808
   * - Vg at the end (V)
     - 3.772
     - 4.031
   * - Vr at the end (V)
     - 2.009
     - 2.100
   * - Output at the end (V)
     - 0.900
     - 0.990
   * - Output minus input at the end (mV)
     - 0.26
     - 0.21
   * - Supply current at the end (mA)
     - 0.234
     - 0.271
   * - Highest Vx (V)
     - 3.483
     - 3.821
   * - Highest output (V)
     - 1.078
     - 1.238

Clock 20 us late
~~~~~~~~~~~~~~~~

The first edge comes at 22.5 us. Until then Vddx stays below Vdd and the output drifts up towards Vdd
(1.245 V at tt and 1.508 V at fast when the clock starts). Once the clock runs, Vddx and the output settle
as quickly as in the on-time case, and every end value matches that case to the last digit shown, so
nothing latches. The stress figures are those of the on-time case.

Made by the same command as the on-time case (run folders ``tt_clock_delay_2.25e-05`` and
``fast_clock_delay_2.25e-05``).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - fast
   * - Largest voltage on a 5 V device (V)
     - 3.8223
     - 4.0790
   * - Largest voltage on a 1.8 V device (V)
     - 1.8008
     - 1.9816
   * - Vddx settled at (us)
     - 26.6
     - 26.2
   * - Output settled at (us)
     - 24.5
     - 24.0
   * - Vddx at the end (V)
     - 3.250
     - 3.567
   * - Vx at the end (V)
     - 3.473
     - 3.808
   * - Vg at the end (V)
     - 3.772
     - 4.031
   * - Vr at the end (V)
     - 2.009
     - 2.100
   * - Output at the end (V)
     - 0.900
     - 0.990
   * - Output minus input at the end (mV)
     - 0.26
     - 0.21
   * - Supply current at the end (mA)
     - 0.234
     - 0.271
   * - Highest Vx (V)
     - 3.483
     - 3.821
   * - Highest output (V)
     - 1.245
     - 1.508

Clock stopped
~~~~~~~~~~~~~

With ``clock_delay`` at 1 s the clock stays low for the whole run. The pump never starts, so Vddx
settles at 0.92 V (tt) and 1.24 V (fast), below Vdd. The input pair then has no headroom at a
mid-supply input, and the output rises to within 0.1 V of Vdd and is still creeping up at the end of the
run. The buffer does not follow its input in this state, but it is not latched. In the late-clock case it
sits in this state for 20 us and recovers fully once the clock starts. No device sees more than Vdd
(within 1 mV). Note that a missing clock puts a DC step of about 0.9 V on the line output.

Made by the same command as the on-time case (run folders ``tt_clock_delay_1.0`` and
``fast_clock_delay_1.0``).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - fast
   * - Largest voltage on a 5 V device (V)
     - 1.8010
     - 1.9804
   * - Largest voltage on a 1.8 V device (V)
     - 1.8001
     - 1.9801
   * - Vddx settled at (us)
     - 43.7
     - 63.6
   * - Output settled at (us)
     - not settled
     - not settled
   * - Vddx at the end (V)
     - 0.920
     - 1.235
   * - Vx at the end (V)
     - 1.427
     - 1.616
   * - Vg at the end (V)
     - 0.882
     - 1.290
   * - Vr at the end (V)
     - 1.115
     - 1.352
   * - Output at the end (V)
     - 1.757
     - 1.889
   * - Output minus input at the end (mV)
     - 857.46
     - 899.24
   * - Supply current at the end (mA)
     - 0.195
     - 0.213
   * - Highest Vx (V)
     - 1.427
     - 1.632
   * - Highest output (V)
     - 1.763
     - 1.892

Bias 10 us late
~~~~~~~~~~~~~~~

The clock starts at 2.5 us as usual, but the bias current ramps from 10 to 12 us. The pump runs
without bias, and Vx peaks about 0.1 V above its end value at 9.3 to 9.4 us (3.565 V at tt, 3.908 V
at fast), just before the bias arrives. The 5 V stress figure does not move. Vddx settles 2.3 us (tt) and 1.3 us (fast) after the bias ramp ends and the
output a little earlier, and the end state is that of the on-time case. Start-up therefore ends well
inside the 50 us limit at both corners. The slow corner, where item R12 of the design review puts the
worst case, was not run.

Made by ``signoff sim signoff/linebuf.toml powerup --corner tt,fast --at bias_delay=10e-6 -j 2 --out
build/sim_D_bias`` (run folders ``tt_bias_delay_1e-05`` and ``fast_bias_delay_1e-05``).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - fast
   * - Largest voltage on a 5 V device (V)
     - 3.8223
     - 4.0790
   * - Largest voltage on a 1.8 V device (V)
     - 1.8023
     - 1.9820
   * - Vddx settled at (us)
     - 14.3
     - 13.3
   * - Output settled at (us)
     - 12.2
     - 11.6
   * - Vddx at the end (V)
     - 3.250
     - 3.567
   * - Vx at the end (V)
     - 3.473
     - 3.808
   * - Vg at the end (V)
     - 3.772
     - 4.031
   * - Vr at the end (V)
     - 2.009
     - 2.100
   * - Output at the end (V)
     - 0.900
     - 0.990
   * - Output minus input at the end (mV)
     - 0.26
     - 0.21
   * - Supply current at the end (mA)
     - 0.234
     - 0.271
   * - Highest Vx (V)
     - 3.565
     - 3.908
   * - Highest output (V)
     - 0.960
     - 1.048

Trim DAC over mismatch
----------------------

The ``trimdac`` bench reads the offset at all 32 codes on operating points with Vx and Vg held at the
levels of one pump transient, and prints the largest step between adjacent codes and the range (the
smaller excursion from 10000 to either end code). Its sign-off rows run at the three corners without
mismatch. Here the same script runs on eight fixed-seed mismatch
samples at tt, 27 C, the production trim temperature. A step must stay at or below 0.6 mV, and the
range at or above 8 mV.

The first table was made on commit ad97700 by ``signoff sim signoff/linebuf.toml trimdac_mm --corner tt
--samples 8 -j 2 --out build/sim_Dmm`` (run folders ``tt_temp_27_sample_1`` to ``tt_temp_27_sample_8``,
seeds 1 to 8).

.. list-table::
   :header-rows: 1

   * - Sample
     - Largest step (mV)
     - Range (mV)
     - Offset at 00000 (mV)
     - Offset at 10000 (mV)
     - Offset at 11111 (mV)
   * - 1
     - 0.5944
     - 8.7215
     - -8.043
     - 1.237
     - 9.958
   * - 2
     - 0.5819
     - 8.4483
     - -8.982
     - -0.017
     - 8.432
   * - 3
     - 0.5573
     - 8.2369
     - -7.787
     - 0.980
     - 9.217
   * - 4
     - 0.5812
     - 8.4420
     - -9.098
     - -0.121
     - 8.321
   * - 5
     - 0.6015
     - 8.9016
     - -10.264
     - -0.776
     - 8.126
   * - 6
     - 0.5869
     - 8.6450
     - -9.593
     - -0.364
     - 8.281
   * - 7
     - 0.5123
     - 7.6093
     - -8.261
     - -0.147
     - 7.462
   * - 8
     - 0.5846
     - 8.6709
     - -10.194
     - -0.966
     - 7.705

Two of the eight samples left the window on commit ad97700. Sample 5 had a largest step of 0.6015 mV,
1.5 uV over the limit, and sample 7 a range of 7.61 mV, short of 8 mV because its whole scale was low (a
largest step of only 0.512 mV). The step and the range moved together, so the unit current's global
scale was at fault, not the units. The reference chain was then enlarged (the mirror from ``nbias`` as
sixteen W = 2, L = 2 devices, the PMOS mirror at W = 16 and 17.4 um), which cut the chain's own share of
the unit current's spread from 2.9 % to 1.1 % in a mismatch run of the DAC alone. The same record on
commit 4175594, made by ``make trimdac-mismatch``, stays inside the window on every sample:

.. list-table::
   :header-rows: 1

   * - Sample
     - Largest step (mV)
     - Range (mV)
   * - 1
     - 0.5883
     - 8.709
   * - 2
     - 0.5946
     - 8.731
   * - 3
     - 0.5644
     - 8.356
   * - 4
     - 0.5665
     - 8.328
   * - 5
     - 0.5733
     - 8.383
   * - 6
     - 0.5795
     - 8.332
   * - 7
     - 0.5862
     - 8.274
   * - 8
     - 0.5857
     - 8.595

The range now spreads by 0.185 mV (one sigma, 2.2 %), against about 4.6 % before. The 10 uA bias diode
in the input stage still adds about 2 % to the unit current's spread in the DAC alone; in the buffer
it moves the tail current, and so gm1, the same way, which the record above includes.

Configuration
-------------

The runs need these entries in the sign-off configuration. The ``trimdac_mm`` bench is a copy of
``trimdac``, because signoff hands a command bench a mismatch seed only for a row with samples.

.. code-block:: toml

   [[bench]]
   name = "powerup"
   deck = "benches/powerup.spice"
   post = "python3 -m linebuf.system_post"
   minutes = 30

   [[bench]]
   name = "trimdac_mm"
   command = "python3 benches/trimdac.py"
   cell = ["linebuf_core", "linebuf_input", "linebuf_output", "linebuf_trim"]
   minutes = 20

   [[spec]]
   name = "trim_step_mismatch"
   figure = "trimdac_mm.step_mv"
   max = 0.6
   unit = "mV"
   samples = 8
   at = {temp = 27}
   about = "Largest adjacent trim step, fixed-seed mismatch, 27 C"
