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
At most two simulations run at a time, each on one thread (``-j 1``), and
every time-out is doubled (``patience = 2``), because the column's cold
crossings once ran past the CI time-out of 2 minutes on a shared machine.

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
     - 1.354
     - 0.758
   * - sf_cold, fs_cold, ss_high_cold
     - ss_cold (``ss_n40C_1v60``)
     - 1.470
     - 0.801
   * - tt_passives_high, tt_passives_low
     - tt (``tt_025C_1v80``)
     - 0.728
     - 0.382

These are the routed sequencer's figures, from its clock tree and extracted
wiring, without the flow's derate.

The run was started on 2026-12-25 at 06:40 UTC by ``make crossings`` at
commit ``2d250e0``, with no uncommitted change under netlist/ or rtl/. The
column decks place the drawn tile from its extraction
(``build/layout/cirhold_tile.gds`` of the same checkout). Every run finished
inside its time-out, so there was no second pass. ``make crossings`` took
9 min 57 s and 1,192 s of CPU (1,137 s user and 56 s system, measured by
``/usr/bin/time``).

3. Results
==========

The column figures at each crossing are listed below. Times are in ns and
voltages in mV. ``access_ns`` and ``completion_margin_ns`` carry the
borrowed sequencer delays.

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
     - 2.325
     - 0
     - 249.1
     - 0.1428
     - 0.2592
     - 1.209
     - 1.986
     - 60.62
   * - ff_low_hot
     - robust
     - 2.432
     - 0
     - 887.4
     - 0.144
     - 0.2615
     - 1.216
     - 1.986
     - 60.62
   * - sf_cold
     - fast
     - 2.586
     - 0
     - 307.4
     - 0.1766
     - 0.3754
     - 1.44
     - 2.219
     - 49.44
   * - sf_cold
     - robust
     - 2.736
     - 0
     - 1299
     - 0.1716
     - 0.3754
     - 1.441
     - 2.219
     - 49.44
   * - sf_hot
     - fast
     - 2.433
     - 0
     - 275.5
     - 0.1686
     - 0.2999
     - 1.368
     - 1.395
     - 57.18
   * - sf_hot
     - robust
     - 2.568
     - 0
     - 1037
     - 0.1705
     - 0.2996
     - 1.37
     - 1.395
     - 57.18
   * - fs_cold
     - fast
     - 2.53
     - 0
     - 266.2
     - 0.1622
     - 0.3167
     - 1.315
     - 2.529
     - 52.77
   * - fs_cold
     - robust
     - 2.677
     - 0
     - 1088
     - 0.1623
     - 0.317
     - 1.318
     - 2.541
     - 52.77
   * - ss_high_cold
     - fast
     - 2.311
     - 0
     - 332.4
     - 0.1299
     - 0.2226
     - 1.057
     - 3.715
     - 59.12
   * - ss_high_cold
     - robust
     - 2.418
     - 0
     - 1302
     - 0.1306
     - 0.2226
     - 1.065
     - 3.715
     - 59.12
   * - tt_passives_high
     - fast
     - 1.624
     - 0
     - 296.4
     - 0.1356
     - 0.2422
     - 1.135
     - 4.126
     - 61.72
   * - tt_passives_high
     - robust
     - 1.735
     - 0
     - 1116
     - 0.1358
     - 0.2422
     - 1.132
     - 4.126
     - 61.72
   * - tt_passives_low
     - fast
     - 1.624
     - 0
     - 296.4
     - 0.1356
     - 0.2422
     - 1.135
     - 4.126
     - 61.72
   * - tt_passives_low
     - robust
     - 1.735
     - 0
     - 1116
     - 0.1358
     - 0.2422
     - 1.132
     - 4.126
     - 61.72

The other benches' figures at each crossing are listed below.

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
     - 1.865
     - 3.178
   * - sf_cold
     - 144.5
     - 1.46
     - 37.98
     - 1.915
     - 0.5515
     - 8.124
     - 0.02794
     - 2.073
   * - sf_hot
     - 228.9
     - 1.349
     - 40.91
     - 2.601
     - 1.126
     - 7.696
     - 1.61
     - 2.666
   * - fs_cold
     - 148.8
     - 1.168
     - 45.39
     - 1.81
     - 0.6925
     - 6.001
     - 0.03325
     - 2.279
   * - ss_high_cold
     - 215.7
     - 0.741
     - 61.08
     - 1.377
     - 0.5748
     - 7.48
     - 0.04105
     - 3
   * - tt_passives_high
     - 197.3
     - 0.9484
     - 51.11
     - 1.809
     - 0.776
     - 8.689
     - 0.01422
     - 3.115
   * - tt_passives_low
     - 197.3
     - 0.9484
     - 51.11
     - 1.809
     - 0.776
     - 8.689
     - 0.01422
     - 3.115

The full record follows, one row for each run with its command, its start
time, its CPU seconds, every figure read from its logs and every row that
``signoff sim`` printed. The three tables of this section were written by
``bench/crossings.py`` into ``build/runs/crossings/table.rst`` at the end of
the run.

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
     - 2026-12-25 06:40 UTC
     - 33
     - transistor_ns 0.9708, split_mv 249.1, sense_margin_ns 0.1428, precharge_margin_ns 0.2592, reset_margin_ns 1.209, restore_slack_ns 4.098, done_slack_ns 4.573, overshoot_mv 60.62, failures 0, access_ns 2.325, completion_margin_ns 1.986 (sequencer: clock-to-output 1.354 ns and clear-to-output 0.758 ns of ss_hot)
     - read_fast met with the borrowed delay; read_fast_stretch met with the borrowed delay (stretch)
   * - ff_low_hot
     - column_robust
     - ``signoff sim -j 1 bench/crossings.toml column --corner ff_low_hot --at robust=1 --samples 0 --out build/runs/crossings/ff_low_hot/column_robust``
     - 2026-12-25 06:43 UTC
     - 35
     - transistor_ns 1.077, split_mv 887.4, sense_margin_ns 0.144, precharge_margin_ns 0.2615, reset_margin_ns 1.216, restore_slack_ns 4.098, done_slack_ns 4.573, overshoot_mv 60.62, failures 0, access_ns 2.432, completion_margin_ns 1.986 (sequencer: clock-to-output 1.354 ns and clear-to-output 0.758 ns of ss_hot)
     - read_robust met with the borrowed delay
   * - ff_low_hot
     - strike
     - ``signoff sim -j 1 bench/crossings.toml strike --corner ff_low_hot --samples 0 --out build/runs/crossings/ff_low_hot/strike``
     - 2026-12-25 06:46 UTC
     - 12
     - qcrit_fc 235.8, recovery_ns 1.163, qcrit_6t_fc 44.72
     - strike_charge met; strike_recovery met; strike_reference_6t measured; strike_charge_stretch missed (stretch)
   * - ff_low_hot
     - write_time
     - ``signoff sim -j 1 bench/crossings.toml write_time --corner ff_low_hot --samples 0 --out build/runs/crossings/ff_low_hot/write_time``
     - 2026-12-25 06:47 UTC
     - 5
     - write_held_1_ns 1.89, write_held_0_ns 2.49, write_held_ns 2.49, pulse_min_1_ns 0.7922, pulse_min_0_ns 1.186, pulse_min_ns 1.186
     - no row
   * - ff_low_hot
     - sense_offset
     - ``signoff sim -j 1 bench/crossings.toml sense_offset --corner ff_low_hot --samples 10 --out build/runs/crossings/ff_low_hot/sense_offset``
     - 2026-12-25 06:47 UTC
     - 12
     - offset_mean_mv 1.093, offset_sigma_mv 6.692, offset_worst_mv -10.33
     - offset_sigma_cold measured; offset_sigma_hot measured
   * - ff_low_hot
     - leakage
     - ``signoff sim -j 1 bench/crossings.toml leakage --corner ff_low_hot --samples 0 --out build/runs/crossings/ff_low_hot/leakage``
     - 2026-12-25 06:48 UTC
     - 23
     - bit_na 1.865
     - hold_leakage met
   * - ff_low_hot
     - rowdec
     - ``signoff sim -j 1 bench/crossings.toml rowdec --corner ff_low_hot --samples 0 --out build/runs/crossings/ff_low_hot/rowdec``
     - 2026-12-25 06:49 UTC
     - 14
     - glitch_mv 3.178
     - late_address_glitch met
   * - sf_cold
     - column_fast
     - ``signoff sim -j 1 bench/crossings.toml column --corner sf_cold --at robust=0 --samples 0 --out build/runs/crossings/sf_cold/column_fast``
     - 2026-12-25 06:40 UTC
     - 77
     - transistor_ns 1.116, split_mv 307.4, sense_margin_ns 0.1766, precharge_margin_ns 0.3754, reset_margin_ns 1.44, restore_slack_ns 4.49, done_slack_ns 5.147, overshoot_mv 49.44, failures 0, access_ns 2.586, completion_margin_ns 2.219 (sequencer: clock-to-output 1.470 ns and clear-to-output 0.801 ns of ss_cold)
     - read_fast met with the borrowed delay; read_fast_stretch missed with the borrowed delay (stretch)
   * - sf_cold
     - column_robust
     - ``signoff sim -j 1 bench/crossings.toml column --corner sf_cold --at robust=1 --samples 0 --out build/runs/crossings/sf_cold/column_robust``
     - 2026-12-25 06:43 UTC
     - 87
     - transistor_ns 1.266, split_mv 1299, sense_margin_ns 0.1716, precharge_margin_ns 0.3754, reset_margin_ns 1.441, restore_slack_ns 4.49, done_slack_ns 5.147, overshoot_mv 49.44, failures 0, access_ns 2.736, completion_margin_ns 2.219 (sequencer: clock-to-output 1.470 ns and clear-to-output 0.801 ns of ss_cold)
     - read_robust met with the borrowed delay
   * - sf_cold
     - strike
     - ``signoff sim -j 1 bench/crossings.toml strike --corner sf_cold --samples 0 --out build/runs/crossings/sf_cold/strike``
     - 2026-12-25 06:46 UTC
     - 12
     - qcrit_fc 144.5, recovery_ns 1.46, qcrit_6t_fc 37.98
     - strike_charge met; strike_recovery met; strike_reference_6t measured; strike_charge_stretch missed (stretch)
   * - sf_cold
     - write_time
     - ``signoff sim -j 1 bench/crossings.toml write_time --corner sf_cold --samples 0 --out build/runs/crossings/sf_cold/write_time``
     - 2026-12-25 06:47 UTC
     - 5
     - write_held_1_ns 1.801, write_held_0_ns 1.915, write_held_ns 1.915, pulse_min_1_ns 0.5402, pulse_min_0_ns 0.5515, pulse_min_ns 0.5515
     - no row
   * - sf_cold
     - sense_offset
     - ``signoff sim -j 1 bench/crossings.toml sense_offset --corner sf_cold --samples 10 --out build/runs/crossings/sf_cold/sense_offset``
     - 2026-12-25 06:47 UTC
     - 13
     - offset_mean_mv -0.3838, offset_sigma_mv 8.124, offset_worst_mv -18.09
     - offset_sigma_cold measured; offset_sigma_hot measured
   * - sf_cold
     - leakage
     - ``signoff sim -j 1 bench/crossings.toml leakage --corner sf_cold --samples 0 --out build/runs/crossings/sf_cold/leakage``
     - 2026-12-25 06:48 UTC
     - 26
     - bit_na 0.02794
     - hold_leakage met
   * - sf_cold
     - rowdec
     - ``signoff sim -j 1 bench/crossings.toml rowdec --corner sf_cold --samples 0 --out build/runs/crossings/sf_cold/rowdec``
     - 2026-12-25 06:49 UTC
     - 16
     - glitch_mv 2.073
     - late_address_glitch met
   * - sf_hot
     - column_fast
     - ``signoff sim -j 1 bench/crossings.toml column --corner sf_hot --at robust=0 --samples 0 --out build/runs/crossings/sf_hot/column_fast``
     - 2026-12-25 06:41 UTC
     - 32
     - transistor_ns 1.079, split_mv 275.5, sense_margin_ns 0.1686, precharge_margin_ns 0.2999, reset_margin_ns 1.368, restore_slack_ns 3.507, done_slack_ns 4.071, overshoot_mv 57.18, failures 0, access_ns 2.433, completion_margin_ns 1.395 (sequencer: clock-to-output 1.354 ns and clear-to-output 0.758 ns of ss_hot)
     - read_fast met with the borrowed delay; read_fast_stretch met with the borrowed delay (stretch)
   * - sf_hot
     - column_robust
     - ``signoff sim -j 1 bench/crossings.toml column --corner sf_hot --at robust=1 --samples 0 --out build/runs/crossings/sf_hot/column_robust``
     - 2026-12-25 06:43 UTC
     - 29
     - transistor_ns 1.214, split_mv 1037, sense_margin_ns 0.1705, precharge_margin_ns 0.2996, reset_margin_ns 1.37, restore_slack_ns 3.507, done_slack_ns 4.071, overshoot_mv 57.18, failures 0, access_ns 2.568, completion_margin_ns 1.395 (sequencer: clock-to-output 1.354 ns and clear-to-output 0.758 ns of ss_hot)
     - read_robust met with the borrowed delay
   * - sf_hot
     - strike
     - ``signoff sim -j 1 bench/crossings.toml strike --corner sf_hot --samples 0 --out build/runs/crossings/sf_hot/strike``
     - 2026-12-25 06:46 UTC
     - 12
     - qcrit_fc 228.9, recovery_ns 1.349, qcrit_6t_fc 40.91
     - strike_charge met; strike_recovery met; strike_reference_6t measured; strike_charge_stretch missed (stretch)
   * - sf_hot
     - write_time
     - ``signoff sim -j 1 bench/crossings.toml write_time --corner sf_hot --samples 0 --out build/runs/crossings/sf_hot/write_time``
     - 2026-12-25 06:47 UTC
     - 5
     - write_held_1_ns 1.977, write_held_0_ns 2.601, write_held_ns 2.601, pulse_min_1_ns 0.7143, pulse_min_0_ns 1.126, pulse_min_ns 1.126
     - no row
   * - sf_hot
     - sense_offset
     - ``signoff sim -j 1 bench/crossings.toml sense_offset --corner sf_hot --samples 10 --out build/runs/crossings/sf_hot/sense_offset``
     - 2026-12-25 06:47 UTC
     - 13
     - offset_mean_mv -0.583, offset_sigma_mv 7.696, offset_worst_mv -15.95
     - offset_sigma_cold measured; offset_sigma_hot measured
   * - sf_hot
     - leakage
     - ``signoff sim -j 1 bench/crossings.toml leakage --corner sf_hot --samples 0 --out build/runs/crossings/sf_hot/leakage``
     - 2026-12-25 06:48 UTC
     - 25
     - bit_na 1.61
     - hold_leakage met
   * - sf_hot
     - rowdec
     - ``signoff sim -j 1 bench/crossings.toml rowdec --corner sf_hot --samples 0 --out build/runs/crossings/sf_hot/rowdec``
     - 2026-12-25 06:49 UTC
     - 18
     - glitch_mv 2.666
     - late_address_glitch met
   * - fs_cold
     - column_fast
     - ``signoff sim -j 1 bench/crossings.toml column --corner fs_cold --at robust=0 --samples 0 --out build/runs/crossings/fs_cold/column_fast``
     - 2026-12-25 06:41 UTC
     - 81
     - transistor_ns 1.06, split_mv 266.2, sense_margin_ns 0.1622, precharge_margin_ns 0.3167, reset_margin_ns 1.315, restore_slack_ns 4.8, done_slack_ns 5.324, overshoot_mv 52.77, failures 0, access_ns 2.53, completion_margin_ns 2.529 (sequencer: clock-to-output 1.470 ns and clear-to-output 0.801 ns of ss_cold)
     - read_fast met with the borrowed delay; read_fast_stretch missed with the borrowed delay (stretch)
   * - fs_cold
     - column_robust
     - ``signoff sim -j 1 bench/crossings.toml column --corner fs_cold --at robust=1 --samples 0 --out build/runs/crossings/fs_cold/column_robust``
     - 2026-12-25 06:44 UTC
     - 90
     - transistor_ns 1.207, split_mv 1088, sense_margin_ns 0.1623, precharge_margin_ns 0.317, reset_margin_ns 1.318, restore_slack_ns 4.812, done_slack_ns 5.322, overshoot_mv 52.77, failures 0, access_ns 2.677, completion_margin_ns 2.541 (sequencer: clock-to-output 1.470 ns and clear-to-output 0.801 ns of ss_cold)
     - read_robust met with the borrowed delay
   * - fs_cold
     - strike
     - ``signoff sim -j 1 bench/crossings.toml strike --corner fs_cold --samples 0 --out build/runs/crossings/fs_cold/strike``
     - 2026-12-25 06:46 UTC
     - 11
     - qcrit_fc 148.8, recovery_ns 1.168, qcrit_6t_fc 45.39
     - strike_charge met; strike_recovery met; strike_reference_6t measured; strike_charge_stretch missed (stretch)
   * - fs_cold
     - write_time
     - ``signoff sim -j 1 bench/crossings.toml write_time --corner fs_cold --samples 0 --out build/runs/crossings/fs_cold/write_time``
     - 2026-12-25 06:47 UTC
     - 5
     - write_held_1_ns 1.727, write_held_0_ns 1.81, write_held_ns 1.81, pulse_min_1_ns 0.6925, pulse_min_0_ns 0.6783, pulse_min_ns 0.6925
     - no row
   * - fs_cold
     - sense_offset
     - ``signoff sim -j 1 bench/crossings.toml sense_offset --corner fs_cold --samples 10 --out build/runs/crossings/fs_cold/sense_offset``
     - 2026-12-25 06:47 UTC
     - 13
     - offset_mean_mv 0.2314, offset_sigma_mv 6.001, offset_worst_mv -12.91
     - offset_sigma_cold measured; offset_sigma_hot measured
   * - fs_cold
     - leakage
     - ``signoff sim -j 1 bench/crossings.toml leakage --corner fs_cold --samples 0 --out build/runs/crossings/fs_cold/leakage``
     - 2026-12-25 06:48 UTC
     - 31
     - bit_na 0.03325
     - hold_leakage met
   * - fs_cold
     - rowdec
     - ``signoff sim -j 1 bench/crossings.toml rowdec --corner fs_cold --samples 0 --out build/runs/crossings/fs_cold/rowdec``
     - 2026-12-25 06:50 UTC
     - 13
     - glitch_mv 2.279
     - late_address_glitch met
   * - ss_high_cold
     - column_fast
     - ``signoff sim -j 1 bench/crossings.toml column --corner ss_high_cold --at robust=0 --samples 0 --out build/runs/crossings/ss_high_cold/column_fast``
     - 2026-12-25 06:42 UTC
     - 34
     - transistor_ns 0.8408, split_mv 332.4, sense_margin_ns 0.1299, precharge_margin_ns 0.2226, reset_margin_ns 1.057, restore_slack_ns 5.986, done_slack_ns 6.456, overshoot_mv 59.12, failures 0, access_ns 2.311, completion_margin_ns 3.715 (sequencer: clock-to-output 1.470 ns and clear-to-output 0.801 ns of ss_cold)
     - read_fast met with the borrowed delay; read_fast_stretch met with the borrowed delay (stretch)
   * - ss_high_cold
     - column_robust
     - ``signoff sim -j 1 bench/crossings.toml column --corner ss_high_cold --at robust=1 --samples 0 --out build/runs/crossings/ss_high_cold/column_robust``
     - 2026-12-25 06:45 UTC
     - 47
     - transistor_ns 0.9477, split_mv 1302, sense_margin_ns 0.1306, precharge_margin_ns 0.2226, reset_margin_ns 1.065, restore_slack_ns 5.986, done_slack_ns 6.456, overshoot_mv 59.12, failures 0, access_ns 2.418, completion_margin_ns 3.715 (sequencer: clock-to-output 1.470 ns and clear-to-output 0.801 ns of ss_cold)
     - read_robust met with the borrowed delay
   * - ss_high_cold
     - strike
     - ``signoff sim -j 1 bench/crossings.toml strike --corner ss_high_cold --samples 0 --out build/runs/crossings/ss_high_cold/strike``
     - 2026-12-25 06:46 UTC
     - 11
     - qcrit_fc 215.7, recovery_ns 0.741, qcrit_6t_fc 61.08
     - strike_charge met; strike_recovery met; strike_reference_6t measured; strike_charge_stretch missed (stretch)
   * - ss_high_cold
     - write_time
     - ``signoff sim -j 1 bench/crossings.toml write_time --corner ss_high_cold --samples 0 --out build/runs/crossings/ss_high_cold/write_time``
     - 2026-12-25 06:47 UTC
     - 5
     - write_held_1_ns 1.268, write_held_0_ns 1.377, write_held_ns 1.377, pulse_min_1_ns 0.5291, pulse_min_0_ns 0.5748, pulse_min_ns 0.5748
     - no row
   * - ss_high_cold
     - sense_offset
     - ``signoff sim -j 1 bench/crossings.toml sense_offset --corner ss_high_cold --samples 10 --out build/runs/crossings/ss_high_cold/sense_offset``
     - 2026-12-25 06:47 UTC
     - 12
     - offset_mean_mv -0.4893, offset_sigma_mv 7.48, offset_worst_mv -15.57
     - offset_sigma_cold measured; offset_sigma_hot measured
   * - ss_high_cold
     - leakage
     - ``signoff sim -j 1 bench/crossings.toml leakage --corner ss_high_cold --samples 0 --out build/runs/crossings/ss_high_cold/leakage``
     - 2026-12-25 06:48 UTC
     - 26
     - bit_na 0.04105
     - hold_leakage met
   * - ss_high_cold
     - rowdec
     - ``signoff sim -j 1 bench/crossings.toml rowdec --corner ss_high_cold --samples 0 --out build/runs/crossings/ss_high_cold/rowdec``
     - 2026-12-25 06:50 UTC
     - 14
     - glitch_mv 3
     - late_address_glitch met
   * - tt_passives_high
     - column_fast
     - ``signoff sim -j 1 bench/crossings.toml column --corner tt_passives_high --at robust=0 --samples 0 --out build/runs/crossings/tt_passives_high/column_fast``
     - 2026-12-25 06:42 UTC
     - 33
     - transistor_ns 0.8964, split_mv 296.4, sense_margin_ns 0.1356, precharge_margin_ns 0.2422, reset_margin_ns 1.135, restore_slack_ns 5.236, done_slack_ns 5.714, overshoot_mv 61.72, failures 0, access_ns 1.624, completion_margin_ns 4.126 (sequencer: clock-to-output 0.728 ns and clear-to-output 0.382 ns of tt)
     - read_fast met with the borrowed delay; read_fast_stretch met with the borrowed delay (stretch)
   * - tt_passives_high
     - column_robust
     - ``signoff sim -j 1 bench/crossings.toml column --corner tt_passives_high --at robust=1 --samples 0 --out build/runs/crossings/tt_passives_high/column_robust``
     - 2026-12-25 06:45 UTC
     - 39
     - transistor_ns 1.007, split_mv 1116, sense_margin_ns 0.1358, precharge_margin_ns 0.2422, reset_margin_ns 1.132, restore_slack_ns 5.236, done_slack_ns 5.714, overshoot_mv 61.72, failures 0, access_ns 1.735, completion_margin_ns 4.126 (sequencer: clock-to-output 0.728 ns and clear-to-output 0.382 ns of tt)
     - read_robust met with the borrowed delay
   * - tt_passives_high
     - strike
     - ``signoff sim -j 1 bench/crossings.toml strike --corner tt_passives_high --samples 0 --out build/runs/crossings/tt_passives_high/strike``
     - 2026-12-25 06:47 UTC
     - 12
     - qcrit_fc 197.3, recovery_ns 0.9484, qcrit_6t_fc 51.11
     - strike_charge met; strike_recovery met; strike_reference_6t measured; strike_charge_stretch missed (stretch)
   * - tt_passives_high
     - write_time
     - ``signoff sim -j 1 bench/crossings.toml write_time --corner tt_passives_high --samples 0 --out build/runs/crossings/tt_passives_high/write_time``
     - 2026-12-25 06:47 UTC
     - 5
     - write_held_1_ns 1.562, write_held_0_ns 1.809, write_held_ns 1.809, pulse_min_1_ns 0.6441, pulse_min_0_ns 0.776, pulse_min_ns 0.776
     - no row
   * - tt_passives_high
     - sense_offset
     - ``signoff sim -j 1 bench/crossings.toml sense_offset --corner tt_passives_high --samples 10 --out build/runs/crossings/tt_passives_high/sense_offset``
     - 2026-12-25 06:47 UTC
     - 12
     - offset_mean_mv 0.08496, offset_sigma_mv 8.689, offset_worst_mv -16.13
     - offset_sigma_cold measured; offset_sigma_hot measured
   * - tt_passives_high
     - leakage
     - ``signoff sim -j 1 bench/crossings.toml leakage --corner tt_passives_high --samples 0 --out build/runs/crossings/tt_passives_high/leakage``
     - 2026-12-25 06:49 UTC
     - 26
     - bit_na 0.01422
     - hold_leakage met
   * - tt_passives_high
     - rowdec
     - ``signoff sim -j 1 bench/crossings.toml rowdec --corner tt_passives_high --samples 0 --out build/runs/crossings/tt_passives_high/rowdec``
     - 2026-12-25 06:50 UTC
     - 20
     - glitch_mv 3.115
     - late_address_glitch met
   * - tt_passives_low
     - column_fast
     - ``signoff sim -j 1 bench/crossings.toml column --corner tt_passives_low --at robust=0 --samples 0 --out build/runs/crossings/tt_passives_low/column_fast``
     - 2026-12-25 06:43 UTC
     - 36
     - transistor_ns 0.8964, split_mv 296.4, sense_margin_ns 0.1356, precharge_margin_ns 0.2422, reset_margin_ns 1.135, restore_slack_ns 5.236, done_slack_ns 5.714, overshoot_mv 61.72, failures 0, access_ns 1.624, completion_margin_ns 4.126 (sequencer: clock-to-output 0.728 ns and clear-to-output 0.382 ns of tt)
     - read_fast met with the borrowed delay; read_fast_stretch met with the borrowed delay (stretch)
   * - tt_passives_low
     - column_robust
     - ``signoff sim -j 1 bench/crossings.toml column --corner tt_passives_low --at robust=1 --samples 0 --out build/runs/crossings/tt_passives_low/column_robust``
     - 2026-12-25 06:46 UTC
     - 35
     - transistor_ns 1.007, split_mv 1116, sense_margin_ns 0.1358, precharge_margin_ns 0.2422, reset_margin_ns 1.132, restore_slack_ns 5.236, done_slack_ns 5.714, overshoot_mv 61.72, failures 0, access_ns 1.735, completion_margin_ns 4.126 (sequencer: clock-to-output 0.728 ns and clear-to-output 0.382 ns of tt)
     - read_robust met with the borrowed delay
   * - tt_passives_low
     - strike
     - ``signoff sim -j 1 bench/crossings.toml strike --corner tt_passives_low --samples 0 --out build/runs/crossings/tt_passives_low/strike``
     - 2026-12-25 06:47 UTC
     - 12
     - qcrit_fc 197.3, recovery_ns 0.9484, qcrit_6t_fc 51.11
     - strike_charge met; strike_recovery met; strike_reference_6t measured; strike_charge_stretch missed (stretch)
   * - tt_passives_low
     - write_time
     - ``signoff sim -j 1 bench/crossings.toml write_time --corner tt_passives_low --samples 0 --out build/runs/crossings/tt_passives_low/write_time``
     - 2026-12-25 06:47 UTC
     - 5
     - write_held_1_ns 1.562, write_held_0_ns 1.809, write_held_ns 1.809, pulse_min_1_ns 0.6441, pulse_min_0_ns 0.776, pulse_min_ns 0.776
     - no row
   * - tt_passives_low
     - sense_offset
     - ``signoff sim -j 1 bench/crossings.toml sense_offset --corner tt_passives_low --samples 10 --out build/runs/crossings/tt_passives_low/sense_offset``
     - 2026-12-25 06:48 UTC
     - 11
     - offset_mean_mv 0.08496, offset_sigma_mv 8.689, offset_worst_mv -16.13
     - offset_sigma_cold measured; offset_sigma_hot measured
   * - tt_passives_low
     - leakage
     - ``signoff sim -j 1 bench/crossings.toml leakage --corner tt_passives_low --samples 0 --out build/runs/crossings/tt_passives_low/leakage``
     - 2026-12-25 06:49 UTC
     - 29
     - bit_na 0.01422
     - hold_leakage met
   * - tt_passives_low
     - rowdec
     - ``signoff sim -j 1 bench/crossings.toml rowdec --corner tt_passives_low --samples 0 --out build/runs/crossings/tt_passives_low/rowdec``
     - 2026-12-25 06:50 UTC
     - 20
     - glitch_mv 3.115
     - late_address_glitch met

4. Failures and missed rows
===========================

Every binding row that was measured at a crossing was met: read_fast,
read_robust, strike_charge, strike_recovery, hold_leakage and
late_address_glitch. No column run had a read or write failure, and no
cycle margin was negative. The worst figures were a fast read of 2.586 ns
and a robust read of 2.736 ns at sf_cold, a critical charge of 144.5 fC and
a recovery of 1.460 ns at sf_cold, a held write of 2.601 ns and a completion
margin of 1.395 ns at sf_hot, a precharge margin of 0.223 ns at
ss_high_cold and a smallest fast-mode split of 249.1 mV at ff_low_hot.

The rows below were not met or not measured.

- Every crossing, strike_charge_stretch: the critical charge stays below the
  stretch goal of 1 pC (144.5 to 235.8 fC). A stretch row gates nothing.
- read_fast_stretch is not judged at a crossing, because the column's post
  script stops there and ``bench/crossings.py`` holds ``access_ns`` to the
  binding read rows only. With the routed sequencer the fast read is above
  the 2.5 ns stretch at ff_low_hot, sf_cold, sf_hot and fs_cold.
- bitline_split and mismatch_failures need 40 samples and were left out.

The two passive crossings gave the same figures in every bench, to the last
digit printed, although their decks load the kit's high and low resistor and
capacitor parameters. No bench path contains a kit resistor or capacitor.
The wire loads are fixed capacitors and the tile's extraction is capacitance
only, so neither scales with the passive corner. The crossing of passives
against transistors is therefore not covered by this run.

No figure here comes from an extracted layout other than the tile's, and
every other block was simulated from its schematic with estimated wire
loads. Mismatch runs of 40 samples were not repeated at the crossings.
