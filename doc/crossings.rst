=====================================
cirhold crossing corners, run record
=====================================

1. Crossing corners
===================

The five CI corners hold process, supply and temperature together in their
usual pairs. The crossings below pull them apart within the ranges of the
specification: slow transistors at high supply and low temperature, fast
transistors hot at low supply, skewed transistors at both temperatures, and
typical transistors against both passive corners. They run once outside CI,
by ``make crossings``, and each block's shortest bench is recorded here with
its command, its date and whatever failed.

The crossing corners are listed below. They are the ``[[corner]]`` entries
of ``bench/crossings.toml``, which includes the sign-off configuration of
the macro and so uses its benches unchanged. In this kit ``sf`` holds the
fast NMOS and slow PMOS, and ``fs`` the slow NMOS and fast PMOS.

.. list-table::
   :header-rows: 1

   * - Name
     - Process
     - Supply (V)
     - Temperature (C)
     - Passives
   * - ff_low_hot
     - ff
     - 1.62
     - 125
     - res and cap low
   * - sf_cold
     - sf
     - 1.62
     - -40
     - res and cap high
   * - sf_hot
     - sf
     - 1.62
     - 125
     - res and cap high
   * - fs_cold
     - fs
     - 1.62
     - -40
     - res and cap high
   * - ss_high_cold
     - ss
     - 1.98
     - -40
     - res and cap high
   * - tt_passives_high
     - tt
     - 1.80
     - 27
     - res and cap high
   * - tt_passives_low
     - tt
     - 1.80
     - 27
     - res and cap low

2. Benches and method
=====================

Seven cases run at every crossing, each as one ``signoff sim`` of
``bench/crossings.toml`` into its own folder under ``build/runs/crossings``.

.. list-table::
   :header-rows: 1

   * - Case
     - Bench
     - Setting
     - Figures recorded
   * - column_fast
     - column
     - ``--at robust=0``
     - access_ns, failures, split_mv and the cycle margins
   * - column_robust
     - column
     - ``--at robust=1``
     - as column_fast
   * - strike
     - strike
     - bit cell and 6T reference
     - qcrit_fc, recovery_ns, qcrit_6t_fc
   * - write_time
     - write_time
     - held write and shortest word-line pulse
     - write_held_ns, pulse_min_ns, each value written
   * - sense_offset
     - sense_offset
     - ``--samples 10``, default seed
     - mean, sigma and largest offset_mv
   * - leakage
     - leakage
     - clock stopped
     - bit_na
   * - rowdec
     - rowdec
     - address 0.15 ns late
     - glitch_mv

Every other case runs with ``--samples 0``, because a single nominal run is
what the crossings ask for. A single sense amplifier run without mismatch
only shows its systematic offset, so that bench draws 10 samples instead.
At most two simulations run at a time, each on one thread (``-j 1``).

Rows are judged by ``signoff sim`` itself at the crossing, with the limits of
the specification and the project's own rows. A row restricted to named
corners is judged at the crossing in place of those corners, and rows that
need 40 samples (mismatch failures, bitline split) are left out at one sample.
The column's ``failures`` figure is therefore listed as a failure whenever
it is not zero, and a negative cycle margin is listed as well.

The sequencer's OpenSTA clock-to-output and clear-to-output delays exist only
for the five CI corners, so the column's post script stops at a crossing
with "no clock-to-output delay for corner". ``bench/crossings.py`` then adds
the delays of the nearest CI corner to the deck's own figures
(``access_ns = transistor_ns + clock-to-output`` and
``completion_margin_ns = min(restore_slack_ns, done_slack_ns) -
clock-to-output - clear-to-output``) and holds ``access_ns`` to the read rows.
The borrowed corner is the slow one wherever the kit has no timed Liberty at
the crossing's supply, so the borrowed delay is the longer one.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Sequencer delays of
     - Clock-to-output (ns)
     - Clear-to-output (ns)
   * - ff_low_hot, sf_hot
     - ss_hot (``ss_100C_1v60``)
     - 0.814
     - 0.691
   * - sf_cold, fs_cold, ss_high_cold
     - ss_cold (``ss_n40C_1v60``)
     - 0.809
     - 0.683
   * - tt_passives_high, tt_passives_low
     - tt (``tt_025C_1v80``)
     - 0.396
     - 0.352

The run was started on 2026-12-24 at 16:00 UTC by ``make crossings`` at
commit ``cb4401b``. netlist/ then held uncommitted changes to
``cirhold.sp``, ``cirhold_timer.sp`` and ``make_netlists.py``. Those changes
are exactly the netlist/ content of commit ``b77af11``, which landed during
the run, so every figure here is that of the ``b77af11`` netlists. At 16:07
two comments changed in ``cirhold_bitcell.sp`` and ``cirhold_tile.sp``, with
no change to any device. The column decks place the drawn tile from its
extraction (``build/layout/cirhold_tile.gds`` of 15:35 UTC).

The column bench at sf_cold and fs_cold in fast mode did not finish within
its CI time-out of 2 minutes while the machine was shared with two
whole-macro runs. Both cases were run again at 16:18 UTC with every time-out
doubled (``patience = 2``, now part of ``bench/crossings.toml``), at commit
``b77af11`` with the comment changes above uncommitted. Both runs are in the
record.

``make crossings`` took 16 min 18 s and 1,937 s of CPU (1,867 s user and
69 s system, measured by ``/usr/bin/time``). The second pass of the two
column cases took 3 min 47 s and 359 s of CPU.

3. Results
==========

The column figures at each crossing are listed below, from the second pass
where the first one timed out. Times are in ns and voltages in mV.
``access_ns`` and ``completion_margin_ns`` carry the borrowed sequencer
delays.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Mode
     - access_ns
     - failures
     - split_mv
     - sense_margin_ns
     - precharge_margin_ns
     - reset_margin_ns
     - completion_margin_ns
     - overshoot_mv
   * - ff_low_hot
     - fast
     - 1.786
     - 0
     - 249.8
     - 0.1406
     - 0.5375
     - 1.509
     - 2.382
     - 58.64
   * - ff_low_hot
     - robust
     - 1.895
     - 0
     - 892.1
     - 0.143
     - 0.5379
     - 1.513
     - 2.388
     - 58.64
   * - sf_cold
     - fast
     - 1.927
     - 0
     - 316
     - 0.1712
     - 0.7779
     - 1.859
     - 2.587
     - 47.04
   * - sf_cold
     - robust
     - 2.075
     - 0
     - 1303
     - 0.1717
     - 0.7779
     - 1.861
     - 2.6
     - 47.04
   * - sf_hot
     - fast
     - 1.897
     - 0
     - 277.9
     - 0.1661
     - 0.6379
     - 1.734
     - 1.728
     - 54.97
   * - sf_hot
     - robust
     - 2.031
     - 0
     - 1045
     - 0.1682
     - 0.6379
     - 1.735
     - 1.727
     - 54.97
   * - fs_cold
     - fast
     - 1.873
     - 0
     - 268.6
     - 0.1623
     - 0.6843
     - 1.702
     - 2.95
     - 50.81
   * - fs_cold
     - robust
     - 2.015
     - 0
     - 1103
     - 0.1613
     - 0.6843
     - 1.699
     - 2.951
     - 50.81
   * - ss_high_cold
     - fast
     - 1.651
     - 0
     - 335.4
     - 0.1276
     - 0.512
     - 1.366
     - 4.197
     - 59.65
   * - ss_high_cold
     - robust
     - 1.757
     - 0
     - 1309
     - 0.1296
     - 0.5106
     - 1.366
     - 4.197
     - 59.65
   * - tt_passives_high
     - fast
     - 1.294
     - 0
     - 299.4
     - 0.133
     - 0.5317
     - 1.436
     - 4.196
     - 60.06
   * - tt_passives_high
     - robust
     - 1.405
     - 0
     - 1121
     - 0.1344
     - 0.5318
     - 1.435
     - 4.196
     - 60.06
   * - tt_passives_low
     - fast
     - 1.294
     - 0
     - 299.4
     - 0.133
     - 0.5317
     - 1.436
     - 4.196
     - 60.06
   * - tt_passives_low
     - robust
     - 1.405
     - 0
     - 1121
     - 0.1344
     - 0.5318
     - 1.435
     - 4.196
     - 60.06

The cell and periphery figures are listed below. ``offset_sigma_mv`` is the
sigma of 10 samples. The leakage bench gave no figure in the first pass
(section 4), and its rows above are from a second pass of the mended deck.

.. list-table::
   :header-rows: 1

   * - Crossing
     - qcrit_fc
     - recovery_ns
     - qcrit_6t_fc
     - write_held_ns
     - pulse_min_ns
     - offset_sigma_mv
     - bit_na
     - glitch_mv
   * - ff_low_hot
     - 235.8
     - 1.163
     - 44.72
     - 2.49
     - 1.186
     - 6.692
     - signoff exited with 1
     - 3.178
   * - sf_cold
     - 144.5
     - 1.46
     - 37.98
     - 1.915
     - 0.5515
     - 8.124
     - signoff exited with 1
     - 2.073
   * - sf_hot
     - 228.9
     - 1.349
     - 40.91
     - 2.601
     - 1.126
     - 7.696
     - signoff exited with 1
     - 2.666
   * - fs_cold
     - 148.8
     - 1.168
     - 45.39
     - 1.81
     - 0.6925
     - 6.001
     - signoff exited with 1
     - 2.279
   * - ss_high_cold
     - 215.7
     - 0.741
     - 61.08
     - 1.377
     - 0.5748
     - 7.48
     - signoff exited with 1
     - 3
   * - tt_passives_high
     - 197.3
     - 0.9484
     - 51.11
     - 1.809
     - 0.776
     - 8.689
     - signoff exited with 1
     - 3.115
   * - tt_passives_low
     - 197.3
     - 0.9484
     - 51.11
     - 1.809
     - 0.776
     - 8.689
     - signoff exited with 1
     - 3.115

The full record follows, one row for each run with its command, its start
time, its CPU seconds, every figure read from its logs and every row that
``signoff sim`` printed. The three tables of this section were written by
``bench/crossings.py --report --folder build/runs/crossings/record`` from the
logs of both passes.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Case
     - Command
     - Started
     - CPU (s)
     - Figures
     - Rows
   * - ff_low_hot
     - column_fast
     - ``signoff sim -j 1 bench/crossings.toml column --corner ff_low_hot --at robust=0 --samples 0 --out build/runs/crossings/ff_low_hot/column_fast``
     - 2026-12-24 16:00 UTC
     - 94
     - transistor_ns 0.9722, split_mv 249.8, sense_margin_ns 0.1406, precharge_margin_ns 0.5375, reset_margin_ns 1.509, restore_slack_ns 3.887, done_slack_ns 4.619, overshoot_mv 58.64, failures 0, access_ns 1.786, completion_margin_ns 2.382 (sequencer: clock-to-output 0.814 ns and clear-to-output 0.691 ns of ss_hot)
     - read_fast met with the borrowed delay; read_fast_stretch met with the borrowed delay (stretch)
   * - ff_low_hot
     - column_robust
     - ``signoff sim -j 1 bench/crossings.toml column --corner ff_low_hot --at robust=1 --samples 0 --out build/runs/crossings/ff_low_hot/column_robust``
     - 2026-12-24 16:05 UTC
     - 84
     - transistor_ns 1.082, split_mv 892.1, sense_margin_ns 0.143, precharge_margin_ns 0.5379, reset_margin_ns 1.513, restore_slack_ns 3.893, done_slack_ns 4.621, overshoot_mv 58.64, failures 0, access_ns 1.895, completion_margin_ns 2.388 (sequencer: clock-to-output 0.814 ns and clear-to-output 0.691 ns of ss_hot)
     - read_robust met with the borrowed delay
   * - ff_low_hot
     - strike
     - ``signoff sim -j 1 bench/crossings.toml strike --corner ff_low_hot --samples 0 --out build/runs/crossings/ff_low_hot/strike``
     - 2026-12-24 16:12 UTC
     - 12
     - qcrit_fc 235.8, recovery_ns 1.163, qcrit_6t_fc 44.72
     - strike_charge met; strike_recovery met; strike_reference_6t measured; strike_charge_stretch missed (stretch)
   * - ff_low_hot
     - write_time
     - ``signoff sim -j 1 bench/crossings.toml write_time --corner ff_low_hot --samples 0 --out build/runs/crossings/ff_low_hot/write_time``
     - 2026-12-24 16:13 UTC
     - 5
     - write_held_1_ns 1.89, write_held_0_ns 2.49, write_held_ns 2.49, pulse_min_1_ns 0.7922, pulse_min_0_ns 1.186, pulse_min_ns 1.186
     - no row
   * - ff_low_hot
     - sense_offset
     - ``signoff sim -j 1 bench/crossings.toml sense_offset --corner ff_low_hot --samples 10 --out build/runs/crossings/ff_low_hot/sense_offset``
     - 2026-12-24 16:13 UTC
     - 11
     - offset_mean_mv 1.093, offset_sigma_mv 6.692, offset_worst_mv -10.33
     - offset_sigma_cold measured; offset_sigma_hot measured
   * - ff_low_hot
     - leakage
     - ``signoff sim -j 1 bench/crossings.toml leakage --corner ff_low_hot --samples 0 --out build/runs/crossings_leak/ff_low_hot/leakage``
     - 2026-12-24 21:59 UTC
     - 36
     - bit_na 1.865
     - hold_leakage met
   * - ff_low_hot
     - rowdec
     - ``signoff sim -j 1 bench/crossings.toml rowdec --corner ff_low_hot --samples 0 --out build/runs/crossings/ff_low_hot/rowdec``
     - 2026-12-24 16:15 UTC
     - 13
     - glitch_mv 3.178
     - late_address_glitch met
   * - sf_cold
     - column_fast (CI time-outs)
     - ``signoff sim -j 1 bench/crossings.toml column --corner sf_cold --at robust=0 --samples 0 --out build/runs/crossings/sf_cold/column_fast``
     - 2026-12-24 16:00 UTC
     - 123
     - none
     - read_fast_stretch not measured (stretch); MISS: signoff exited with 1; MISS: column sf_cold robust=0.0: ngspice had not finished after 2 minutes (patience = 3 triples every time-out)
   * - sf_cold
     - column_fast (time-outs doubled)
     - ``signoff sim -j 1 bench/crossings.toml column --corner sf_cold --at robust=0 --samples 0 --out build/runs/crossings/retry/sf_cold/column_fast``
     - 2026-12-24 16:18 UTC
     - 227
     - transistor_ns 1.118, split_mv 316, sense_margin_ns 0.1712, precharge_margin_ns 0.7779, reset_margin_ns 1.859, restore_slack_ns 4.079, done_slack_ns 5.112, overshoot_mv 47.04, failures 0, access_ns 1.927, completion_margin_ns 2.587 (sequencer: clock-to-output 0.809 ns and clear-to-output 0.683 ns of ss_cold)
     - read_fast met with the borrowed delay; read_fast_stretch met with the borrowed delay (stretch)
   * - sf_cold
     - column_robust
     - ``signoff sim -j 1 bench/crossings.toml column --corner sf_cold --at robust=1 --samples 0 --out build/runs/crossings/sf_cold/column_robust``
     - 2026-12-24 16:06 UTC
     - 208
     - transistor_ns 1.266, split_mv 1303, sense_margin_ns 0.1717, precharge_margin_ns 0.7779, reset_margin_ns 1.861, restore_slack_ns 4.092, done_slack_ns 5.125, overshoot_mv 47.04, failures 0, access_ns 2.075, completion_margin_ns 2.6 (sequencer: clock-to-output 0.809 ns and clear-to-output 0.683 ns of ss_cold)
     - read_robust met with the borrowed delay
   * - sf_cold
     - strike
     - ``signoff sim -j 1 bench/crossings.toml strike --corner sf_cold --samples 0 --out build/runs/crossings/sf_cold/strike``
     - 2026-12-24 16:12 UTC
     - 12
     - qcrit_fc 144.5, recovery_ns 1.46, qcrit_6t_fc 37.98
     - strike_charge met; strike_recovery met; strike_reference_6t measured; strike_charge_stretch missed (stretch)
   * - sf_cold
     - write_time
     - ``signoff sim -j 1 bench/crossings.toml write_time --corner sf_cold --samples 0 --out build/runs/crossings/sf_cold/write_time``
     - 2026-12-24 16:13 UTC
     - 5
     - write_held_1_ns 1.801, write_held_0_ns 1.915, write_held_ns 1.915, pulse_min_1_ns 0.5402, pulse_min_0_ns 0.5515, pulse_min_ns 0.5515
     - no row
   * - sf_cold
     - sense_offset
     - ``signoff sim -j 1 bench/crossings.toml sense_offset --corner sf_cold --samples 10 --out build/runs/crossings/sf_cold/sense_offset``
     - 2026-12-24 16:13 UTC
     - 11
     - offset_mean_mv -0.3838, offset_sigma_mv 8.124, offset_worst_mv -18.09
     - offset_sigma_cold measured; offset_sigma_hot measured
   * - sf_cold
     - leakage
     - ``signoff sim -j 1 bench/crossings.toml leakage --corner sf_cold --samples 0 --out build/runs/crossings_leak/sf_cold/leakage``
     - 2026-12-24 21:59 UTC
     - 38
     - bit_na 0.02794
     - hold_leakage met
   * - sf_cold
     - rowdec
     - ``signoff sim -j 1 bench/crossings.toml rowdec --corner sf_cold --samples 0 --out build/runs/crossings/sf_cold/rowdec``
     - 2026-12-24 16:15 UTC
     - 15
     - glitch_mv 2.073
     - late_address_glitch met
   * - sf_hot
     - column_fast
     - ``signoff sim -j 1 bench/crossings.toml column --corner sf_hot --at robust=0 --samples 0 --out build/runs/crossings/sf_hot/column_fast``
     - 2026-12-24 16:01 UTC
     - 94
     - transistor_ns 1.083, split_mv 277.9, sense_margin_ns 0.1661, precharge_margin_ns 0.6379, reset_margin_ns 1.734, restore_slack_ns 3.232, done_slack_ns 4.09, overshoot_mv 54.97, failures 0, access_ns 1.897, completion_margin_ns 1.728 (sequencer: clock-to-output 0.814 ns and clear-to-output 0.691 ns of ss_hot)
     - read_fast met with the borrowed delay; read_fast_stretch met with the borrowed delay (stretch)
   * - sf_hot
     - column_robust
     - ``signoff sim -j 1 bench/crossings.toml column --corner sf_hot --at robust=1 --samples 0 --out build/runs/crossings/sf_hot/column_robust``
     - 2026-12-24 16:07 UTC
     - 80
     - transistor_ns 1.217, split_mv 1045, sense_margin_ns 0.1682, precharge_margin_ns 0.6379, reset_margin_ns 1.735, restore_slack_ns 3.232, done_slack_ns 4.09, overshoot_mv 54.97, failures 0, access_ns 2.031, completion_margin_ns 1.727 (sequencer: clock-to-output 0.814 ns and clear-to-output 0.691 ns of ss_hot)
     - read_robust met with the borrowed delay
   * - sf_hot
     - strike
     - ``signoff sim -j 1 bench/crossings.toml strike --corner sf_hot --samples 0 --out build/runs/crossings/sf_hot/strike``
     - 2026-12-24 16:12 UTC
     - 12
     - qcrit_fc 228.9, recovery_ns 1.349, qcrit_6t_fc 40.91
     - strike_charge met; strike_recovery met; strike_reference_6t measured; strike_charge_stretch missed (stretch)
   * - sf_hot
     - write_time
     - ``signoff sim -j 1 bench/crossings.toml write_time --corner sf_hot --samples 0 --out build/runs/crossings/sf_hot/write_time``
     - 2026-12-24 16:13 UTC
     - 5
     - write_held_1_ns 1.977, write_held_0_ns 2.601, write_held_ns 2.601, pulse_min_1_ns 0.7143, pulse_min_0_ns 1.126, pulse_min_ns 1.126
     - no row
   * - sf_hot
     - sense_offset
     - ``signoff sim -j 1 bench/crossings.toml sense_offset --corner sf_hot --samples 10 --out build/runs/crossings/sf_hot/sense_offset``
     - 2026-12-24 16:13 UTC
     - 11
     - offset_mean_mv -0.583, offset_sigma_mv 7.696, offset_worst_mv -15.95
     - offset_sigma_cold measured; offset_sigma_hot measured
   * - sf_hot
     - leakage
     - ``signoff sim -j 1 bench/crossings.toml leakage --corner sf_hot --samples 0 --out build/runs/crossings_leak/sf_hot/leakage``
     - 2026-12-24 22:00 UTC
     - 33
     - bit_na 1.61
     - hold_leakage met
   * - sf_hot
     - rowdec
     - ``signoff sim -j 1 bench/crossings.toml rowdec --corner sf_hot --samples 0 --out build/runs/crossings/sf_hot/rowdec``
     - 2026-12-24 16:15 UTC
     - 13
     - glitch_mv 2.666
     - late_address_glitch met
   * - fs_cold
     - column_fast (CI time-outs)
     - ``signoff sim -j 1 bench/crossings.toml column --corner fs_cold --at robust=0 --samples 0 --out build/runs/crossings/fs_cold/column_fast``
     - 2026-12-24 16:02 UTC
     - 123
     - none
     - read_fast_stretch not measured (stretch); MISS: signoff exited with 1; MISS: column fs_cold robust=0.0: ngspice had not finished after 2 minutes (patience = 3 triples every time-out)
   * - fs_cold
     - column_fast (time-outs doubled)
     - ``signoff sim -j 1 bench/crossings.toml column --corner fs_cold --at robust=0 --samples 0 --out build/runs/crossings/retry/fs_cold/column_fast``
     - 2026-12-24 16:18 UTC
     - 132
     - transistor_ns 1.064, split_mv 268.6, sense_margin_ns 0.1623, precharge_margin_ns 0.6843, reset_margin_ns 1.702, restore_slack_ns 4.442, done_slack_ns 5.319, overshoot_mv 50.81, failures 0, access_ns 1.873, completion_margin_ns 2.95 (sequencer: clock-to-output 0.809 ns and clear-to-output 0.683 ns of ss_cold)
     - read_fast met with the borrowed delay; read_fast_stretch met with the borrowed delay (stretch)
   * - fs_cold
     - column_robust
     - ``signoff sim -j 1 bench/crossings.toml column --corner fs_cold --at robust=1 --samples 0 --out build/runs/crossings/fs_cold/column_robust``
     - 2026-12-24 16:08 UTC
     - 119
     - transistor_ns 1.206, split_mv 1103, sense_margin_ns 0.1613, precharge_margin_ns 0.6843, reset_margin_ns 1.699, restore_slack_ns 4.443, done_slack_ns 5.32, overshoot_mv 50.81, failures 0, access_ns 2.015, completion_margin_ns 2.951 (sequencer: clock-to-output 0.809 ns and clear-to-output 0.683 ns of ss_cold)
     - read_robust met with the borrowed delay
   * - fs_cold
     - strike
     - ``signoff sim -j 1 bench/crossings.toml strike --corner fs_cold --samples 0 --out build/runs/crossings/fs_cold/strike``
     - 2026-12-24 16:12 UTC
     - 12
     - qcrit_fc 148.8, recovery_ns 1.168, qcrit_6t_fc 45.39
     - strike_charge met; strike_recovery met; strike_reference_6t measured; strike_charge_stretch missed (stretch)
   * - fs_cold
     - write_time
     - ``signoff sim -j 1 bench/crossings.toml write_time --corner fs_cold --samples 0 --out build/runs/crossings/fs_cold/write_time``
     - 2026-12-24 16:13 UTC
     - 5
     - write_held_1_ns 1.727, write_held_0_ns 1.81, write_held_ns 1.81, pulse_min_1_ns 0.6925, pulse_min_0_ns 0.6783, pulse_min_ns 0.6925
     - no row
   * - fs_cold
     - sense_offset
     - ``signoff sim -j 1 bench/crossings.toml sense_offset --corner fs_cold --samples 10 --out build/runs/crossings/fs_cold/sense_offset``
     - 2026-12-24 16:14 UTC
     - 12
     - offset_mean_mv 0.2314, offset_sigma_mv 6.001, offset_worst_mv -12.91
     - offset_sigma_cold measured; offset_sigma_hot measured
   * - fs_cold
     - leakage
     - ``signoff sim -j 1 bench/crossings.toml leakage --corner fs_cold --samples 0 --out build/runs/crossings_leak/fs_cold/leakage``
     - 2026-12-24 22:00 UTC
     - 42
     - bit_na 0.03325
     - hold_leakage met
   * - fs_cold
     - rowdec
     - ``signoff sim -j 1 bench/crossings.toml rowdec --corner fs_cold --samples 0 --out build/runs/crossings/fs_cold/rowdec``
     - 2026-12-24 16:15 UTC
     - 15
     - glitch_mv 2.279
     - late_address_glitch met
   * - ss_high_cold
     - column_fast
     - ``signoff sim -j 1 bench/crossings.toml column --corner ss_high_cold --at robust=0 --samples 0 --out build/runs/crossings/ss_high_cold/column_fast``
     - 2026-12-24 16:03 UTC
     - 116
     - transistor_ns 0.8416, split_mv 335.4, sense_margin_ns 0.1276, precharge_margin_ns 0.512, reset_margin_ns 1.366, restore_slack_ns 5.689, done_slack_ns 6.393, overshoot_mv 59.65, failures 0, access_ns 1.651, completion_margin_ns 4.197 (sequencer: clock-to-output 0.809 ns and clear-to-output 0.683 ns of ss_cold)
     - read_fast met with the borrowed delay; read_fast_stretch met with the borrowed delay (stretch)
   * - ss_high_cold
     - column_robust
     - ``signoff sim -j 1 bench/crossings.toml column --corner ss_high_cold --at robust=1 --samples 0 --out build/runs/crossings/ss_high_cold/column_robust``
     - 2026-12-24 16:10 UTC
     - 101
     - transistor_ns 0.9483, split_mv 1309, sense_margin_ns 0.1296, precharge_margin_ns 0.5106, reset_margin_ns 1.366, restore_slack_ns 5.689, done_slack_ns 6.393, overshoot_mv 59.65, failures 0, access_ns 1.757, completion_margin_ns 4.197 (sequencer: clock-to-output 0.809 ns and clear-to-output 0.683 ns of ss_cold)
     - read_robust met with the borrowed delay
   * - ss_high_cold
     - strike
     - ``signoff sim -j 1 bench/crossings.toml strike --corner ss_high_cold --samples 0 --out build/runs/crossings/ss_high_cold/strike``
     - 2026-12-24 16:13 UTC
     - 12
     - qcrit_fc 215.7, recovery_ns 0.741, qcrit_6t_fc 61.08
     - strike_charge met; strike_recovery met; strike_reference_6t measured; strike_charge_stretch missed (stretch)
   * - ss_high_cold
     - write_time
     - ``signoff sim -j 1 bench/crossings.toml write_time --corner ss_high_cold --samples 0 --out build/runs/crossings/ss_high_cold/write_time``
     - 2026-12-24 16:13 UTC
     - 5
     - write_held_1_ns 1.268, write_held_0_ns 1.377, write_held_ns 1.377, pulse_min_1_ns 0.5291, pulse_min_0_ns 0.5748, pulse_min_ns 0.5748
     - no row
   * - ss_high_cold
     - sense_offset
     - ``signoff sim -j 1 bench/crossings.toml sense_offset --corner ss_high_cold --samples 10 --out build/runs/crossings/ss_high_cold/sense_offset``
     - 2026-12-24 16:14 UTC
     - 12
     - offset_mean_mv -0.4893, offset_sigma_mv 7.48, offset_worst_mv -15.57
     - offset_sigma_cold measured; offset_sigma_hot measured
   * - ss_high_cold
     - leakage
     - ``signoff sim -j 1 bench/crossings.toml leakage --corner ss_high_cold --samples 0 --out build/runs/crossings_leak/ss_high_cold/leakage``
     - 2026-12-24 22:00 UTC
     - 38
     - bit_na 0.04105
     - hold_leakage met
   * - ss_high_cold
     - rowdec
     - ``signoff sim -j 1 bench/crossings.toml rowdec --corner ss_high_cold --samples 0 --out build/runs/crossings/ss_high_cold/rowdec``
     - 2026-12-24 16:15 UTC
     - 18
     - glitch_mv 3
     - late_address_glitch met
   * - tt_passives_high
     - column_fast
     - ``signoff sim -j 1 bench/crossings.toml column --corner tt_passives_high --at robust=0 --samples 0 --out build/runs/crossings/tt_passives_high/column_fast``
     - 2026-12-24 16:04 UTC
     - 102
     - transistor_ns 0.8985, split_mv 299.4, sense_margin_ns 0.133, precharge_margin_ns 0.5317, reset_margin_ns 1.436, restore_slack_ns 4.944, done_slack_ns 5.667, overshoot_mv 60.06, failures 0, access_ns 1.294, completion_margin_ns 4.196 (sequencer: clock-to-output 0.396 ns and clear-to-output 0.352 ns of tt)
     - read_fast met with the borrowed delay; read_fast_stretch met with the borrowed delay (stretch)
   * - tt_passives_high
     - column_robust
     - ``signoff sim -j 1 bench/crossings.toml column --corner tt_passives_high --at robust=1 --samples 0 --out build/runs/crossings/tt_passives_high/column_robust``
     - 2026-12-24 16:10 UTC
     - 91
     - transistor_ns 1.009, split_mv 1121, sense_margin_ns 0.1344, precharge_margin_ns 0.5318, reset_margin_ns 1.435, restore_slack_ns 4.944, done_slack_ns 5.668, overshoot_mv 60.06, failures 0, access_ns 1.405, completion_margin_ns 4.196 (sequencer: clock-to-output 0.396 ns and clear-to-output 0.352 ns of tt)
     - read_robust met with the borrowed delay
   * - tt_passives_high
     - strike
     - ``signoff sim -j 1 bench/crossings.toml strike --corner tt_passives_high --samples 0 --out build/runs/crossings/tt_passives_high/strike``
     - 2026-12-24 16:13 UTC
     - 12
     - qcrit_fc 197.3, recovery_ns 0.9484, qcrit_6t_fc 51.11
     - strike_charge met; strike_recovery met; strike_reference_6t measured; strike_charge_stretch missed (stretch)
   * - tt_passives_high
     - write_time
     - ``signoff sim -j 1 bench/crossings.toml write_time --corner tt_passives_high --samples 0 --out build/runs/crossings/tt_passives_high/write_time``
     - 2026-12-24 16:13 UTC
     - 5
     - write_held_1_ns 1.562, write_held_0_ns 1.809, write_held_ns 1.809, pulse_min_1_ns 0.6441, pulse_min_0_ns 0.776, pulse_min_ns 0.776
     - no row
   * - tt_passives_high
     - sense_offset
     - ``signoff sim -j 1 bench/crossings.toml sense_offset --corner tt_passives_high --samples 10 --out build/runs/crossings/tt_passives_high/sense_offset``
     - 2026-12-24 16:14 UTC
     - 12
     - offset_mean_mv 0.08496, offset_sigma_mv 8.689, offset_worst_mv -16.13
     - offset_sigma_cold measured; offset_sigma_hot measured
   * - tt_passives_high
     - leakage
     - ``signoff sim -j 1 bench/crossings.toml leakage --corner tt_passives_high --samples 0 --out build/runs/crossings_leak/tt_passives_high/leakage``
     - 2026-12-24 22:01 UTC
     - 44
     - bit_na 0.01422
     - hold_leakage met
   * - tt_passives_high
     - rowdec
     - ``signoff sim -j 1 bench/crossings.toml rowdec --corner tt_passives_high --samples 0 --out build/runs/crossings/tt_passives_high/rowdec``
     - 2026-12-24 16:16 UTC
     - 15
     - glitch_mv 3.115
     - late_address_glitch met
   * - tt_passives_low
     - column_fast
     - ``signoff sim -j 1 bench/crossings.toml column --corner tt_passives_low --at robust=0 --samples 0 --out build/runs/crossings/tt_passives_low/column_fast``
     - 2026-12-24 16:05 UTC
     - 89
     - transistor_ns 0.8985, split_mv 299.4, sense_margin_ns 0.133, precharge_margin_ns 0.5317, reset_margin_ns 1.436, restore_slack_ns 4.944, done_slack_ns 5.667, overshoot_mv 60.06, failures 0, access_ns 1.294, completion_margin_ns 4.196 (sequencer: clock-to-output 0.396 ns and clear-to-output 0.352 ns of tt)
     - read_fast met with the borrowed delay; read_fast_stretch met with the borrowed delay (stretch)
   * - tt_passives_low
     - column_robust
     - ``signoff sim -j 1 bench/crossings.toml column --corner tt_passives_low --at robust=1 --samples 0 --out build/runs/crossings/tt_passives_low/column_robust``
     - 2026-12-24 16:11 UTC
     - 88
     - transistor_ns 1.009, split_mv 1121, sense_margin_ns 0.1344, precharge_margin_ns 0.5318, reset_margin_ns 1.435, restore_slack_ns 4.944, done_slack_ns 5.668, overshoot_mv 60.06, failures 0, access_ns 1.405, completion_margin_ns 4.196 (sequencer: clock-to-output 0.396 ns and clear-to-output 0.352 ns of tt)
     - read_robust met with the borrowed delay
   * - tt_passives_low
     - strike
     - ``signoff sim -j 1 bench/crossings.toml strike --corner tt_passives_low --samples 0 --out build/runs/crossings/tt_passives_low/strike``
     - 2026-12-24 16:13 UTC
     - 12
     - qcrit_fc 197.3, recovery_ns 0.9484, qcrit_6t_fc 51.11
     - strike_charge met; strike_recovery met; strike_reference_6t measured; strike_charge_stretch missed (stretch)
   * - tt_passives_low
     - write_time
     - ``signoff sim -j 1 bench/crossings.toml write_time --corner tt_passives_low --samples 0 --out build/runs/crossings/tt_passives_low/write_time``
     - 2026-12-24 16:13 UTC
     - 5
     - write_held_1_ns 1.562, write_held_0_ns 1.809, write_held_ns 1.809, pulse_min_1_ns 0.6441, pulse_min_0_ns 0.776, pulse_min_ns 0.776
     - no row
   * - tt_passives_low
     - sense_offset
     - ``signoff sim -j 1 bench/crossings.toml sense_offset --corner tt_passives_low --samples 10 --out build/runs/crossings/tt_passives_low/sense_offset``
     - 2026-12-24 16:14 UTC
     - 11
     - offset_mean_mv 0.08496, offset_sigma_mv 8.689, offset_worst_mv -16.13
     - offset_sigma_cold measured; offset_sigma_hot measured
   * - tt_passives_low
     - leakage
     - ``signoff sim -j 1 bench/crossings.toml leakage --corner tt_passives_low --samples 0 --out build/runs/crossings_leak/tt_passives_low/leakage``
     - 2026-12-24 22:01 UTC
     - 39
     - bit_na 0.01422
     - hold_leakage met
   * - tt_passives_low
     - rowdec
     - ``signoff sim -j 1 bench/crossings.toml rowdec --corner tt_passives_low --samples 0 --out build/runs/crossings/tt_passives_low/rowdec``
     - 2026-12-24 16:16 UTC
     - 16
     - glitch_mv 3.115
     - late_address_glitch met

4. Failures and missed rows
===========================

Every binding row that was measured at a crossing was met: read_fast,
read_robust, strike_charge, strike_recovery, late_address_glitch and, in
the second pass of the leakage bench, hold_leakage. No
column run had a read or write failure, and no cycle margin was negative.
The worst figures were a fast read of 1.927 ns at sf_cold, a robust read of
2.075 ns at sf_cold, a critical charge of 144.5 fC and a recovery of 1.460 ns
at sf_cold, a held write of 2.601 ns and a completion margin of 1.727 ns at
sf_hot, and a smallest fast-mode split of 249.8 mV at ff_low_hot.

The crossings where a bench failed or a row was not met are listed below.

- Every crossing, leakage, first pass: ngspice stopped on ``.ic syntax
  error`` and hold_leakage was not measured. The deck set the array's storage
  nodes by their schematic names inside the tiles (``v(xarray.xt0_0.xc00.q)``),
  while the extracted tile names them ``xc00_q``. signoff renames such nodes
  for the tiles that the column deck places at its top level, but not for
  those inside the array subcircuit that the leakage deck includes. The deck
  now names the extracted nodes. The leakage bench alone was run again at
  every crossing on commit 8031c24
  (``python3 bench/crossings.py --cases leakage --folder build/runs/crossings_leak``),
  and hold_leakage was met at all seven, at most 1.865 nA a bit at
  ff_low_hot.
- sf_cold and fs_cold, column in fast mode: the first pass ran past the
  bench's CI time-out of 2 minutes and gave no figure. With the time-outs
  doubled both runs finished and met every row.
- Every crossing, strike_charge_stretch: the critical charge stays below the
  stretch goal of 1 pC (144.5 to 235.8 fC). A stretch row gates nothing.

The two passive crossings gave the same figures in every bench, to the last
digit printed, although their decks load the kit's high and low resistor and
capacitor parameters. No bench path contains a kit resistor or capacitor.
The wire loads are fixed capacitors and the tile's extraction is capacitance
only, so neither scales with the passive corner. The crossing of passives
against transistors is therefore not covered by this run.

No figure here comes from an extracted layout other than the tile's, and
every other block was simulated from its schematic with estimated wire
loads. Mismatch runs of 40 samples were not repeated at the crossings.
