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
     - every address bit 0.15 ns late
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

The sequencer's OpenSTA clock-to-output, write-to-output and clear-to-output
delays exist only for the five CI corners, so the column's post script stops
at a crossing with "no clock-to-output delay for corner".
``bench/crossings.py`` then adds the delays of the nearest CI corner to the
deck's own figures (``access_ns = transistor_ns + clock-to-output``,
``completion_margin_ns = min(restore_slack_ns, done_slack_ns) - max(clock-to-output,
write-to-output) - clear-to-output`` and ``wordline_release_margin_ns =
wordline_release_ns - clear-to-output``) and holds ``access_ns`` to the read
rows. The borrowed corner is the slow one wherever the kit has no timed
Liberty at the crossing's supply, so the borrowed delay is the longer one.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Sequencer delays of
     - Clock-to-output (ns)
     - Write-to-output (ns)
     - Clear-to-output (ns)
   * - ff_low_hot, sf_hot
     - ss_hot (``ss_100C_1v60``)
     - 0.944
     - 1.279
     - 0.799
   * - sf_cold, fs_cold, ss_high_cold
     - ss_cold (``ss_n40C_1v60``)
     - 1.054
     - 1.368
     - 0.842
   * - tt_passives_high, tt_passives_low
     - tt (``tt_025C_1v80``)
     - 0.502
     - 0.682
     - 0.402

These are the routed sequencer's figures, from its clock tree and extracted
wiring, without the flow's derate.

The run was started on 2026-12-25 at 12:53 UTC by ``make crossings`` at
commit ``825c106``, with no uncommitted change under netlist/ or rtl/. The
column decks place the drawn tile from its extraction
(``build/layout/cirhold_tile.gds`` of the same checkout). Every run finished
inside its time-out, so there was no second pass. ``make crossings`` took
11 min 17 s of wall time and 1,351 s of CPU in its simulations, as the
script reported.

3. Results
==========

The column figures at each crossing are listed below. Times are in ns and
voltages in mV. ``access_ns``, ``completion_margin_ns`` and
``wordline_release_margin_ns`` carry the borrowed sequencer delays.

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
     - wordline_release_margin_ns
     - overshoot_mv
   * - ff_low_hot
     - fast
     - 1.926
     - 0
     - 122.2
     - 0.1744
     - 0.3032
     - 1.253
     - 1.971
     - 6.84
     - 63.53
   * - ff_low_hot
     - robust
     - 2.037
     - 0
     - 768
     - 0.1779
     - 0.3032
     - 1.252
     - 1.971
     - 6.695
     - 63.53
   * - sf_cold
     - fast
     - 2.217
     - 0
     - 152.7
     - 0.2178
     - 0.4361
     - 1.511
     - 2.11
     - 6.15
     - 51.7
   * - sf_cold
     - robust
     - 2.376
     - 0
     - 1164
     - 0.2055
     - 0.4361
     - 1.509
     - 2.11
     - 5.97
     - 51.7
   * - sf_hot
     - fast
     - 2.047
     - 0
     - 141.8
     - 0.2062
     - 0.3448
     - 1.427
     - 1.411
     - 6.47
     - 59.26
   * - sf_hot
     - robust
     - 2.191
     - 0
     - 923.7
     - 0.2075
     - 0.3448
     - 1.424
     - 1.411
     - 6.316
     - 59.26
   * - fs_cold
     - fast
     - 2.146
     - 0
     - 127
     - 0.2006
     - 0.3713
     - 1.375
     - 2.52
     - 6.447
     - 54.39
   * - fs_cold
     - robust
     - 2.288
     - 0
     - 982.5
     - 0.1962
     - 0.3713
     - 1.372
     - 2.518
     - 6.292
     - 54.39
   * - ss_high_cold
     - fast
     - 1.932
     - 0
     - 169.4
     - 0.1612
     - 0.2624
     - 1.103
     - 3.691
     - 6.966
     - 60.55
   * - ss_high_cold
     - robust
     - 2.043
     - 0
     - 1154
     - 0.1568
     - 0.2624
     - 1.097
     - 3.691
     - 6.852
     - 60.55
   * - tt_passives_high
     - fast
     - 1.424
     - 0
     - 151.6
     - 0.1669
     - 0.281
     - 1.18
     - 4.078
     - 7.332
     - 63.93
   * - tt_passives_high
     - robust
     - 1.539
     - 0
     - 981.9
     - 0.1649
     - 0.281
     - 1.164
     - 4.078
     - 7.203
     - 63.93
   * - tt_passives_low
     - fast
     - 1.424
     - 0
     - 151.6
     - 0.1669
     - 0.281
     - 1.18
     - 4.078
     - 7.332
     - 63.93
   * - tt_passives_low
     - robust
     - 1.539
     - 0
     - 981.9
     - 0.1649
     - 0.281
     - 1.164
     - 4.078
     - 7.203
     - 63.93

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
     - 8.944
     - 1.865
     - 3.116
   * - sf_cold
     - 144.5
     - 1.46
     - 37.98
     - 1.915
     - 0.5515
     - 9.417
     - 0.02794
     - 2.086
   * - sf_hot
     - 228.9
     - 1.349
     - 40.91
     - 2.601
     - 1.126
     - 10.43
     - 1.61
     - 2.998
   * - fs_cold
     - 148.8
     - 1.168
     - 45.39
     - 1.81
     - 0.6925
     - 8.318
     - 0.03325
     - 2.056
   * - ss_high_cold
     - 215.7
     - 0.741
     - 61.08
     - 1.377
     - 0.5748
     - 9.249
     - 0.04105
     - 3
   * - tt_passives_high
     - 197.3
     - 0.9484
     - 51.11
     - 1.809
     - 0.776
     - 9.772
     - 0.01422
     - 3.112
   * - tt_passives_low
     - 197.3
     - 0.9484
     - 51.11
     - 1.809
     - 0.776
     - 9.772
     - 0.01422
     - 3.112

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
     - 2026-12-25 12:54 UTC
     - 44
     - transistor_ns 0.9817, split_mv 122.2, sense_margin_ns 0.1744, precharge_margin_ns 0.3032, reset_margin_ns 1.253, wordline_release_ns 7.639, restore_slack_ns 4.049, done_slack_ns 4.526, overshoot_mv 63.53, failures 0, access_ns 1.926, completion_margin_ns 1.971, wordline_release_margin_ns 6.84 (sequencer: clock-to-output 0.944 ns, write-to-output 1.279 ns and clear-to-output 0.799 ns of ss_hot)
     - read_fast met with the borrowed delay; read_fast_stretch met with the borrowed delay (stretch)
   * - ff_low_hot
     - column_robust
     - ``signoff sim -j 1 bench/crossings.toml column --corner ff_low_hot --at robust=1 --samples 0 --out build/runs/crossings/ff_low_hot/column_robust``
     - 2026-12-25 12:57 UTC
     - 55
     - transistor_ns 1.093, split_mv 768, sense_margin_ns 0.1779, precharge_margin_ns 0.3032, reset_margin_ns 1.252, wordline_release_ns 7.494, restore_slack_ns 4.049, done_slack_ns 4.526, overshoot_mv 63.53, failures 0, access_ns 2.037, completion_margin_ns 1.971, wordline_release_margin_ns 6.695 (sequencer: clock-to-output 0.944 ns, write-to-output 1.279 ns and clear-to-output 0.799 ns of ss_hot)
     - read_robust met with the borrowed delay
   * - ff_low_hot
     - strike
     - ``signoff sim -j 1 bench/crossings.toml strike --corner ff_low_hot --samples 0 --out build/runs/crossings/ff_low_hot/strike``
     - 2026-12-25 13:01 UTC
     - 13
     - qcrit_fc 235.8, recovery_ns 1.163, qcrit_6t_fc 44.72
     - strike_charge met; strike_recovery met; strike_reference_6t measured; strike_charge_stretch missed (stretch)
   * - ff_low_hot
     - write_time
     - ``signoff sim -j 1 bench/crossings.toml write_time --corner ff_low_hot --samples 0 --out build/runs/crossings/ff_low_hot/write_time``
     - 2026-12-25 13:02 UTC
     - 6
     - write_held_1_ns 1.89, write_held_0_ns 2.49, write_held_ns 2.49, pulse_min_1_ns 0.7922, pulse_min_0_ns 1.186, pulse_min_ns 1.186
     - no row
   * - ff_low_hot
     - sense_offset
     - ``signoff sim -j 1 bench/crossings.toml sense_offset --corner ff_low_hot --samples 10 --out build/runs/crossings/ff_low_hot/sense_offset``
     - 2026-12-25 13:02 UTC
     - 14
     - offset_mean_mv 0.398, offset_sigma_mv 8.944, offset_worst_mv -17.59
     - offset_sigma_cold measured; offset_sigma_hot measured
   * - ff_low_hot
     - leakage
     - ``signoff sim -j 1 bench/crossings.toml leakage --corner ff_low_hot --samples 0 --out build/runs/crossings/ff_low_hot/leakage``
     - 2026-12-25 13:03 UTC
     - 24
     - bit_na 1.865
     - hold_leakage met
   * - ff_low_hot
     - rowdec
     - ``signoff sim -j 1 bench/crossings.toml rowdec --corner ff_low_hot --samples 0 --out build/runs/crossings/ff_low_hot/rowdec``
     - 2026-12-25 13:04 UTC
     - 12
     - glitch_mv 3.116
     - late_address_glitch met
   * - sf_cold
     - column_fast
     - ``signoff sim -j 1 bench/crossings.toml column --corner sf_cold --at robust=0 --samples 0 --out build/runs/crossings/sf_cold/column_fast``
     - 2026-12-25 12:54 UTC
     - 90
     - transistor_ns 1.163, split_mv 152.7, sense_margin_ns 0.2178, precharge_margin_ns 0.4361, reset_margin_ns 1.511, wordline_release_ns 6.992, restore_slack_ns 4.32, done_slack_ns 5.006, overshoot_mv 51.7, failures 0, access_ns 2.217, completion_margin_ns 2.11, wordline_release_margin_ns 6.15 (sequencer: clock-to-output 1.054 ns, write-to-output 1.368 ns and clear-to-output 0.842 ns of ss_cold)
     - read_fast met with the borrowed delay; read_fast_stretch met with the borrowed delay (stretch)
   * - sf_cold
     - column_robust
     - ``signoff sim -j 1 bench/crossings.toml column --corner sf_cold --at robust=1 --samples 0 --out build/runs/crossings/sf_cold/column_robust``
     - 2026-12-25 12:58 UTC
     - 100
     - transistor_ns 1.322, split_mv 1164, sense_margin_ns 0.2055, precharge_margin_ns 0.4361, reset_margin_ns 1.509, wordline_release_ns 6.812, restore_slack_ns 4.32, done_slack_ns 5.006, overshoot_mv 51.7, failures 0, access_ns 2.376, completion_margin_ns 2.11, wordline_release_margin_ns 5.97 (sequencer: clock-to-output 1.054 ns, write-to-output 1.368 ns and clear-to-output 0.842 ns of ss_cold)
     - read_robust met with the borrowed delay
   * - sf_cold
     - strike
     - ``signoff sim -j 1 bench/crossings.toml strike --corner sf_cold --samples 0 --out build/runs/crossings/sf_cold/strike``
     - 2026-12-25 13:01 UTC
     - 13
     - qcrit_fc 144.5, recovery_ns 1.46, qcrit_6t_fc 37.98
     - strike_charge met; strike_recovery met; strike_reference_6t measured; strike_charge_stretch missed (stretch)
   * - sf_cold
     - write_time
     - ``signoff sim -j 1 bench/crossings.toml write_time --corner sf_cold --samples 0 --out build/runs/crossings/sf_cold/write_time``
     - 2026-12-25 13:02 UTC
     - 6
     - write_held_1_ns 1.801, write_held_0_ns 1.915, write_held_ns 1.915, pulse_min_1_ns 0.5402, pulse_min_0_ns 0.5515, pulse_min_ns 0.5515
     - no row
   * - sf_cold
     - sense_offset
     - ``signoff sim -j 1 bench/crossings.toml sense_offset --corner sf_cold --samples 10 --out build/runs/crossings/sf_cold/sense_offset``
     - 2026-12-25 13:02 UTC
     - 14
     - offset_mean_mv -0.7251, offset_sigma_mv 9.417, offset_worst_mv -20.5
     - offset_sigma_cold measured; offset_sigma_hot measured
   * - sf_cold
     - leakage
     - ``signoff sim -j 1 bench/crossings.toml leakage --corner sf_cold --samples 0 --out build/runs/crossings/sf_cold/leakage``
     - 2026-12-25 13:03 UTC
     - 27
     - bit_na 0.02794
     - hold_leakage met
   * - sf_cold
     - rowdec
     - ``signoff sim -j 1 bench/crossings.toml rowdec --corner sf_cold --samples 0 --out build/runs/crossings/sf_cold/rowdec``
     - 2026-12-25 13:04 UTC
     - 12
     - glitch_mv 2.086
     - late_address_glitch met
   * - sf_hot
     - column_fast
     - ``signoff sim -j 1 bench/crossings.toml column --corner sf_hot --at robust=0 --samples 0 --out build/runs/crossings/sf_hot/column_fast``
     - 2026-12-25 12:55 UTC
     - 38
     - transistor_ns 1.103, split_mv 141.8, sense_margin_ns 0.2062, precharge_margin_ns 0.3448, reset_margin_ns 1.427, wordline_release_ns 7.269, restore_slack_ns 3.489, done_slack_ns 4.037, overshoot_mv 59.26, failures 0, access_ns 2.047, completion_margin_ns 1.411, wordline_release_margin_ns 6.47 (sequencer: clock-to-output 0.944 ns, write-to-output 1.279 ns and clear-to-output 0.799 ns of ss_hot)
     - read_fast met with the borrowed delay; read_fast_stretch met with the borrowed delay (stretch)
   * - sf_hot
     - column_robust
     - ``signoff sim -j 1 bench/crossings.toml column --corner sf_hot --at robust=1 --samples 0 --out build/runs/crossings/sf_hot/column_robust``
     - 2026-12-25 12:58 UTC
     - 48
     - transistor_ns 1.247, split_mv 923.7, sense_margin_ns 0.2075, precharge_margin_ns 0.3448, reset_margin_ns 1.424, wordline_release_ns 7.115, restore_slack_ns 3.489, done_slack_ns 4.037, overshoot_mv 59.26, failures 0, access_ns 2.191, completion_margin_ns 1.411, wordline_release_margin_ns 6.316 (sequencer: clock-to-output 0.944 ns, write-to-output 1.279 ns and clear-to-output 0.799 ns of ss_hot)
     - read_robust met with the borrowed delay
   * - sf_hot
     - strike
     - ``signoff sim -j 1 bench/crossings.toml strike --corner sf_hot --samples 0 --out build/runs/crossings/sf_hot/strike``
     - 2026-12-25 13:01 UTC
     - 15
     - qcrit_fc 228.9, recovery_ns 1.349, qcrit_6t_fc 40.91
     - strike_charge met; strike_recovery met; strike_reference_6t measured; strike_charge_stretch missed (stretch)
   * - sf_hot
     - write_time
     - ``signoff sim -j 1 bench/crossings.toml write_time --corner sf_hot --samples 0 --out build/runs/crossings/sf_hot/write_time``
     - 2026-12-25 13:02 UTC
     - 6
     - write_held_1_ns 1.977, write_held_0_ns 2.601, write_held_ns 2.601, pulse_min_1_ns 0.7143, pulse_min_0_ns 1.126, pulse_min_ns 1.126
     - no row
   * - sf_hot
     - sense_offset
     - ``signoff sim -j 1 bench/crossings.toml sense_offset --corner sf_hot --samples 10 --out build/runs/crossings/sf_hot/sense_offset``
     - 2026-12-25 13:02 UTC
     - 13
     - offset_mean_mv -0.3003, offset_sigma_mv 10.43, offset_worst_mv -22.08
     - offset_sigma_cold measured; offset_sigma_hot measured
   * - sf_hot
     - leakage
     - ``signoff sim -j 1 bench/crossings.toml leakage --corner sf_hot --samples 0 --out build/runs/crossings/sf_hot/leakage``
     - 2026-12-25 13:03 UTC
     - 25
     - bit_na 1.61
     - hold_leakage met
   * - sf_hot
     - rowdec
     - ``signoff sim -j 1 bench/crossings.toml rowdec --corner sf_hot --samples 0 --out build/runs/crossings/sf_hot/rowdec``
     - 2026-12-25 13:05 UTC
     - 10
     - glitch_mv 2.998
     - late_address_glitch met
   * - fs_cold
     - column_fast
     - ``signoff sim -j 1 bench/crossings.toml column --corner fs_cold --at robust=0 --samples 0 --out build/runs/crossings/fs_cold/column_fast``
     - 2026-12-25 12:55 UTC
     - 90
     - transistor_ns 1.092, split_mv 127, sense_margin_ns 0.2006, precharge_margin_ns 0.3713, reset_margin_ns 1.375, wordline_release_ns 7.289, restore_slack_ns 4.73, done_slack_ns 5.267, overshoot_mv 54.39, failures 0, access_ns 2.146, completion_margin_ns 2.52, wordline_release_margin_ns 6.447 (sequencer: clock-to-output 1.054 ns, write-to-output 1.368 ns and clear-to-output 0.842 ns of ss_cold)
     - read_fast met with the borrowed delay; read_fast_stretch met with the borrowed delay (stretch)
   * - fs_cold
     - column_robust
     - ``signoff sim -j 1 bench/crossings.toml column --corner fs_cold --at robust=1 --samples 0 --out build/runs/crossings/fs_cold/column_robust``
     - 2026-12-25 12:59 UTC
     - 84
     - transistor_ns 1.234, split_mv 982.5, sense_margin_ns 0.1962, precharge_margin_ns 0.3713, reset_margin_ns 1.372, wordline_release_ns 7.134, restore_slack_ns 4.729, done_slack_ns 5.267, overshoot_mv 54.39, failures 0, access_ns 2.288, completion_margin_ns 2.518, wordline_release_margin_ns 6.292 (sequencer: clock-to-output 1.054 ns, write-to-output 1.368 ns and clear-to-output 0.842 ns of ss_cold)
     - read_robust met with the borrowed delay
   * - fs_cold
     - strike
     - ``signoff sim -j 1 bench/crossings.toml strike --corner fs_cold --samples 0 --out build/runs/crossings/fs_cold/strike``
     - 2026-12-25 13:01 UTC
     - 14
     - qcrit_fc 148.8, recovery_ns 1.168, qcrit_6t_fc 45.39
     - strike_charge met; strike_recovery met; strike_reference_6t measured; strike_charge_stretch missed (stretch)
   * - fs_cold
     - write_time
     - ``signoff sim -j 1 bench/crossings.toml write_time --corner fs_cold --samples 0 --out build/runs/crossings/fs_cold/write_time``
     - 2026-12-25 13:02 UTC
     - 8
     - write_held_1_ns 1.727, write_held_0_ns 1.81, write_held_ns 1.81, pulse_min_1_ns 0.6925, pulse_min_0_ns 0.6783, pulse_min_ns 0.6925
     - no row
   * - fs_cold
     - sense_offset
     - ``signoff sim -j 1 bench/crossings.toml sense_offset --corner fs_cold --samples 10 --out build/runs/crossings/fs_cold/sense_offset``
     - 2026-12-25 13:02 UTC
     - 13
     - offset_mean_mv -0.3223, offset_sigma_mv 8.318, offset_worst_mv -17.49
     - offset_sigma_cold measured; offset_sigma_hot measured
   * - fs_cold
     - leakage
     - ``signoff sim -j 1 bench/crossings.toml leakage --corner fs_cold --samples 0 --out build/runs/crossings/fs_cold/leakage``
     - 2026-12-25 13:03 UTC
     - 30
     - bit_na 0.03325
     - hold_leakage met
   * - fs_cold
     - rowdec
     - ``signoff sim -j 1 bench/crossings.toml rowdec --corner fs_cold --samples 0 --out build/runs/crossings/fs_cold/rowdec``
     - 2026-12-25 13:05 UTC
     - 12
     - glitch_mv 2.056
     - late_address_glitch met
   * - ss_high_cold
     - column_fast
     - ``signoff sim -j 1 bench/crossings.toml column --corner ss_high_cold --at robust=0 --samples 0 --out build/runs/crossings/ss_high_cold/column_fast``
     - 2026-12-25 12:55 UTC
     - 48
     - transistor_ns 0.8781, split_mv 169.4, sense_margin_ns 0.1612, precharge_margin_ns 0.2624, reset_margin_ns 1.103, wordline_release_ns 7.808, restore_slack_ns 5.9, done_slack_ns 6.368, overshoot_mv 60.55, failures 0, access_ns 1.932, completion_margin_ns 3.691, wordline_release_margin_ns 6.966 (sequencer: clock-to-output 1.054 ns, write-to-output 1.368 ns and clear-to-output 0.842 ns of ss_cold)
     - read_fast met with the borrowed delay; read_fast_stretch met with the borrowed delay (stretch)
   * - ss_high_cold
     - column_robust
     - ``signoff sim -j 1 bench/crossings.toml column --corner ss_high_cold --at robust=1 --samples 0 --out build/runs/crossings/ss_high_cold/column_robust``
     - 2026-12-25 12:59 UTC
     - 53
     - transistor_ns 0.9889, split_mv 1154, sense_margin_ns 0.1568, precharge_margin_ns 0.2624, reset_margin_ns 1.097, wordline_release_ns 7.694, restore_slack_ns 5.9, done_slack_ns 6.368, overshoot_mv 60.55, failures 0, access_ns 2.043, completion_margin_ns 3.691, wordline_release_margin_ns 6.852 (sequencer: clock-to-output 1.054 ns, write-to-output 1.368 ns and clear-to-output 0.842 ns of ss_cold)
     - read_robust met with the borrowed delay
   * - ss_high_cold
     - strike
     - ``signoff sim -j 1 bench/crossings.toml strike --corner ss_high_cold --samples 0 --out build/runs/crossings/ss_high_cold/strike``
     - 2026-12-25 13:01 UTC
     - 12
     - qcrit_fc 215.7, recovery_ns 0.741, qcrit_6t_fc 61.08
     - strike_charge met; strike_recovery met; strike_reference_6t measured; strike_charge_stretch missed (stretch)
   * - ss_high_cold
     - write_time
     - ``signoff sim -j 1 bench/crossings.toml write_time --corner ss_high_cold --samples 0 --out build/runs/crossings/ss_high_cold/write_time``
     - 2026-12-25 13:02 UTC
     - 7
     - write_held_1_ns 1.268, write_held_0_ns 1.377, write_held_ns 1.377, pulse_min_1_ns 0.5291, pulse_min_0_ns 0.5748, pulse_min_ns 0.5748
     - no row
   * - ss_high_cold
     - sense_offset
     - ``signoff sim -j 1 bench/crossings.toml sense_offset --corner ss_high_cold --samples 10 --out build/runs/crossings/ss_high_cold/sense_offset``
     - 2026-12-25 13:02 UTC
     - 14
     - offset_mean_mv -0.752, offset_sigma_mv 9.249, offset_worst_mv -19.25
     - offset_sigma_cold measured; offset_sigma_hot measured
   * - ss_high_cold
     - leakage
     - ``signoff sim -j 1 bench/crossings.toml leakage --corner ss_high_cold --samples 0 --out build/runs/crossings/ss_high_cold/leakage``
     - 2026-12-25 13:04 UTC
     - 25
     - bit_na 0.04105
     - hold_leakage met
   * - ss_high_cold
     - rowdec
     - ``signoff sim -j 1 bench/crossings.toml rowdec --corner ss_high_cold --samples 0 --out build/runs/crossings/ss_high_cold/rowdec``
     - 2026-12-25 13:05 UTC
     - 12
     - glitch_mv 3
     - late_address_glitch met
   * - tt_passives_high
     - column_fast
     - ``signoff sim -j 1 bench/crossings.toml column --corner tt_passives_high --at robust=0 --samples 0 --out build/runs/crossings/tt_passives_high/column_fast``
     - 2026-12-25 12:56 UTC
     - 57
     - transistor_ns 0.9222, split_mv 151.6, sense_margin_ns 0.1669, precharge_margin_ns 0.281, reset_margin_ns 1.18, wordline_release_ns 7.734, restore_slack_ns 5.162, done_slack_ns 5.59, overshoot_mv 63.93, failures 0, access_ns 1.424, completion_margin_ns 4.078, wordline_release_margin_ns 7.332 (sequencer: clock-to-output 0.502 ns, write-to-output 0.682 ns and clear-to-output 0.402 ns of tt)
     - read_fast met with the borrowed delay; read_fast_stretch met with the borrowed delay (stretch)
   * - tt_passives_high
     - column_robust
     - ``signoff sim -j 1 bench/crossings.toml column --corner tt_passives_high --at robust=1 --samples 0 --out build/runs/crossings/tt_passives_high/column_robust``
     - 2026-12-25 13:00 UTC
     - 39
     - transistor_ns 1.037, split_mv 981.9, sense_margin_ns 0.1649, precharge_margin_ns 0.281, reset_margin_ns 1.164, wordline_release_ns 7.605, restore_slack_ns 5.162, done_slack_ns 5.59, overshoot_mv 63.93, failures 0, access_ns 1.539, completion_margin_ns 4.078, wordline_release_margin_ns 7.203 (sequencer: clock-to-output 0.502 ns, write-to-output 0.682 ns and clear-to-output 0.402 ns of tt)
     - read_robust met with the borrowed delay
   * - tt_passives_high
     - strike
     - ``signoff sim -j 1 bench/crossings.toml strike --corner tt_passives_high --samples 0 --out build/runs/crossings/tt_passives_high/strike``
     - 2026-12-25 13:01 UTC
     - 14
     - qcrit_fc 197.3, recovery_ns 0.9484, qcrit_6t_fc 51.11
     - strike_charge met; strike_recovery met; strike_reference_6t measured; strike_charge_stretch missed (stretch)
   * - tt_passives_high
     - write_time
     - ``signoff sim -j 1 bench/crossings.toml write_time --corner tt_passives_high --samples 0 --out build/runs/crossings/tt_passives_high/write_time``
     - 2026-12-25 13:02 UTC
     - 8
     - write_held_1_ns 1.562, write_held_0_ns 1.809, write_held_ns 1.809, pulse_min_1_ns 0.6441, pulse_min_0_ns 0.776, pulse_min_ns 0.776
     - no row
   * - tt_passives_high
     - sense_offset
     - ``signoff sim -j 1 bench/crossings.toml sense_offset --corner tt_passives_high --samples 10 --out build/runs/crossings/tt_passives_high/sense_offset``
     - 2026-12-25 13:03 UTC
     - 12
     - offset_mean_mv -0.5762, offset_sigma_mv 9.772, offset_worst_mv -20.45
     - offset_sigma_cold measured; offset_sigma_hot measured
   * - tt_passives_high
     - leakage
     - ``signoff sim -j 1 bench/crossings.toml leakage --corner tt_passives_high --samples 0 --out build/runs/crossings/tt_passives_high/leakage``
     - 2026-12-25 13:04 UTC
     - 26
     - bit_na 0.01422
     - hold_leakage met
   * - tt_passives_high
     - rowdec
     - ``signoff sim -j 1 bench/crossings.toml rowdec --corner tt_passives_high --samples 0 --out build/runs/crossings/tt_passives_high/rowdec``
     - 2026-12-25 13:05 UTC
     - 14
     - glitch_mv 3.112
     - late_address_glitch met
   * - tt_passives_low
     - column_fast
     - ``signoff sim -j 1 bench/crossings.toml column --corner tt_passives_low --at robust=0 --samples 0 --out build/runs/crossings/tt_passives_low/column_fast``
     - 2026-12-25 12:57 UTC
     - 62
     - transistor_ns 0.9222, split_mv 151.6, sense_margin_ns 0.1669, precharge_margin_ns 0.281, reset_margin_ns 1.18, wordline_release_ns 7.734, restore_slack_ns 5.162, done_slack_ns 5.59, overshoot_mv 63.93, failures 0, access_ns 1.424, completion_margin_ns 4.078, wordline_release_margin_ns 7.332 (sequencer: clock-to-output 0.502 ns, write-to-output 0.682 ns and clear-to-output 0.402 ns of tt)
     - read_fast met with the borrowed delay; read_fast_stretch met with the borrowed delay (stretch)
   * - tt_passives_low
     - column_robust
     - ``signoff sim -j 1 bench/crossings.toml column --corner tt_passives_low --at robust=1 --samples 0 --out build/runs/crossings/tt_passives_low/column_robust``
     - 2026-12-25 13:00 UTC
     - 43
     - transistor_ns 1.037, split_mv 981.9, sense_margin_ns 0.1649, precharge_margin_ns 0.281, reset_margin_ns 1.164, wordline_release_ns 7.605, restore_slack_ns 5.162, done_slack_ns 5.59, overshoot_mv 63.93, failures 0, access_ns 1.539, completion_margin_ns 4.078, wordline_release_margin_ns 7.203 (sequencer: clock-to-output 0.502 ns, write-to-output 0.682 ns and clear-to-output 0.402 ns of tt)
     - read_robust met with the borrowed delay
   * - tt_passives_low
     - strike
     - ``signoff sim -j 1 bench/crossings.toml strike --corner tt_passives_low --samples 0 --out build/runs/crossings/tt_passives_low/strike``
     - 2026-12-25 13:01 UTC
     - 12
     - qcrit_fc 197.3, recovery_ns 0.9484, qcrit_6t_fc 51.11
     - strike_charge met; strike_recovery met; strike_reference_6t measured; strike_charge_stretch missed (stretch)
   * - tt_passives_low
     - write_time
     - ``signoff sim -j 1 bench/crossings.toml write_time --corner tt_passives_low --samples 0 --out build/runs/crossings/tt_passives_low/write_time``
     - 2026-12-25 13:02 UTC
     - 6
     - write_held_1_ns 1.562, write_held_0_ns 1.809, write_held_ns 1.809, pulse_min_1_ns 0.6441, pulse_min_0_ns 0.776, pulse_min_ns 0.776
     - no row
   * - tt_passives_low
     - sense_offset
     - ``signoff sim -j 1 bench/crossings.toml sense_offset --corner tt_passives_low --samples 10 --out build/runs/crossings/tt_passives_low/sense_offset``
     - 2026-12-25 13:03 UTC
     - 13
     - offset_mean_mv -0.5762, offset_sigma_mv 9.772, offset_worst_mv -20.45
     - offset_sigma_cold measured; offset_sigma_hot measured
   * - tt_passives_low
     - leakage
     - ``signoff sim -j 1 bench/crossings.toml leakage --corner tt_passives_low --samples 0 --out build/runs/crossings/tt_passives_low/leakage``
     - 2026-12-25 13:04 UTC
     - 26
     - bit_na 0.01422
     - hold_leakage met
   * - tt_passives_low
     - rowdec
     - ``signoff sim -j 1 bench/crossings.toml rowdec --corner tt_passives_low --samples 0 --out build/runs/crossings/tt_passives_low/rowdec``
     - 2026-12-25 13:05 UTC
     - 13
     - glitch_mv 3.112
     - late_address_glitch met

4. Failures and missed rows
===========================

Every binding row that was measured at a crossing was met: read_fast,
read_robust, strike_charge, strike_recovery, hold_leakage and
late_address_glitch. No column run had a read or write failure, and no
cycle margin was negative. The worst figures were a fast read of 2.217 ns
and a robust read of 2.376 ns at sf_cold, a critical charge of 144.5 fC and
a recovery of 1.460 ns at sf_cold, a held write of 2.601 ns and a completion
margin of 1.411 ns at sf_hot, a precharge margin of 0.262 ns at
ss_high_cold, a word-line reset release margin of 5.970 ns at sf_cold in
robust mode, and fast-mode splits of 122.2 mV (ff_low_hot) to 169.4 mV
(ss_high_cold).

The rows below were not met or not measured.

- Every crossing, strike_charge_stretch: the critical charge stays below the
  stretch goal of 1 pC (144.5 to 235.8 fC). A stretch row gates nothing.
- read_fast_stretch is not judged at a crossing, because the column's post
  script stops there and ``bench/crossings.py`` holds ``access_ns`` to the
  binding read rows only. Every fast read at the crossings is below its
  2.5 ns, the slowest 2.217 ns at sf_cold.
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
