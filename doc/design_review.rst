===========================
cirhold design review table
===========================

Before design work the plan was reviewed against the specification and the
limits file alone, by a review that had no part in the plan. Nine faults were
reported and accepted, and a second reading of the plan added two more. The
landed first cut was then reviewed by reading its netlists and benches and by
running independent decks on the same kit, and the revised plan was read once
more. Those findings are listed in section 2. The tables give each failing
case, its severity, the fix that the design carries and the test or run of
this project that covers it. "Pending" names the part that is not built yet,
which stands in signoff/pending.

1. Findings
===========

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 1
     - The plan's first cell connection (q between a PMOS link to qp and an
       NMOS link to qn) cannot write 0 over 1 at ss_cold, because neither link
       passes the level that the other side needs.
     - breaks the function
     - The connection was chosen by static write, forced-node and strike
       benches among candidates. The cell uses a transmission-gate split with
       a driver ring, and no write port was needed.
     - ``make cell`` (record in the cell note); column bench ``failures``
       (each value written over its opposite) at every corner and in the
       mismatch runs at ss_cold and ss_hot; macro bench at every corner
   * - 2
     - Forcing a twin copy to the opposite rail flips the cell, and a strike
       on an access copy drags its twin through the same link as a write, so
       immunity is a race and not a DC property.
     - breaks strike_charge
     - The links are sized as a race: their channel charge holds the twin for
       longer than a strike holds the node, and the drivers return 100 fC
       within the recovery limit.
     - strike bench, every node in both states at every corner; forced-node
       transients in ``make cell``
   * - 3
     - The kit's ``sf`` section holds the fast NMOS and slow PMOS, so the
       plan's write corner was the easy one.
     - breaks the function unseen
     - fs_cold is a CI corner; sf hot at 1.62 V is a crossing.
     - every row at fs_cold; ``make crossings`` is pending
   * - 4
     - sense_enable and done came from one detector, so precharge returned
       before the sense amplifier had decided, and before the far word line
       had fallen on writes.
     - breaks reads in mismatch
     - sense_enable is latched until precharge is next released, done follows
       a replica StrongARM, and the columns precharge only once the replica
       word line is low.
     - column bench ``sense_margin_ns`` and ``precharge_margin_ns`` in every
       run, mismatch runs included
   * - 5
     - Address and wordline_enable leave on one edge, so the previous row's
       word line pulses and eats into the split.
     - degrades margin
     - The decoder passes wordline_enable through a replica of its predecode
       path.
     - rowdec bench (row ``late_address_glitch``); column bench reads, each
       after an access to the other row holding the opposite data
   * - 6
     - The sequencer's clock to output at ss_cold is 1.05 to 1.23 ns, against
       a 0.60 ns budget.
     - reduces read_fast margin
     - Budget of 1.15 ns; the column bench's post script adds the OpenSTA
       clock to output at each corner to ``access_ns``.
     - column bench ``sequencer_ns``; routed netlist with clock tree is
       pending (flow)
   * - 7
     - The model left out the input buffer, sequencer and output buffer.
     - breaks model_agreement
     - The model sums the steps that the transistors time.
     - pending (model)
   * - 8
     - The timer fired sense_enable on writes, so dout took din.
     - breaks the function
     - The write flag blocks the sense-enable set, so sense_enable fires on
       reads only while write_enable reaches the timer before the replica
       bitline trips (row 52).
     - column and macro benches count any dout change during a write
   * - 9
     - Run-time estimates disagreed, and a fast macro run could exceed its
       time-out.
     - breaks CI
     - Points per access and CPU time are measured on the first macro run and
       the time-outs set from them with a margin of 1.5.
     - macro run record in the README
   * - 10
     - The predecode replica protects the previous row only if the routed
       address outputs arrive no later than wordline_enable. A late address
       at ss_cold reopens the old row.
     - breaks reads
     - The replica covers every address bit changing 0.15 ns after
       wordline_enable. The flow must bound that skew at every corner.
     - rowdec bench with every address bit 0.15 ns late (row
       ``late_address_glitch``, 1 mV at ss_cold); the flow's skew check is
       pending (flow)
   * - 11
     - No bench puts the extracted cell into the read, strike or model rows,
       so a drawn tile with more bitline wire than estimated would pass
       unseen.
     - breaks read_fast unseen
     - A configuration of kind analog for the tile runs the column, strike and
       model benches with the extracted cell; the mismatch rows keep the
       schematic column.
     - pending (tile layout and its configuration)

2. Review of the first cut
==========================

The findings below came from reading the landed netlists and benches and from
independent decks on the same kit, and from a further reading of the revised
plan. Their numbers continue those of section 1.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 12
     - ``sense_enable`` rose about 0.65 ns after the replica bitline was
       ready, through the timer's clear chain and a series 36 um device, so
       the split at sense enable was 1.6 to 2.0 V in both modes and the long
       tap added no split. The replica cells had a 1.0 um access device
       against the cell's 1.5 um.
     - wastes read time and charge, robust mode gives no margin
     - The clear chain is gone. The detector's NOR sets an AOI latch that
       drives ``sense_enable`` directly. The replica cells copy the cell's
       access and pull-down, and they sit on a sense word line taken from
       ``wordline_enable`` without the decoder's predecode replica, so its
       lead covers the detector and driver delay. The split at sense enable
       is 230 to 325 mV in fast mode and 3 to 4 times that in robust mode on
       the extracted column.
     - column bench ``split_mv`` in both modes at every corner; project goal
       ``robust_over_fast`` (robust mode's smallest split at least 1.5 times
       fast mode's largest)
   * - 13
     - The write drivers' 5 um pull-ups fought the flipping cell and drew 332
       uA of the 1.16 mA supply at tt.
     - breaks supply_current
     - Not fixed. Narrower pull-ups, or driving the falling side alone,
       move the same charge into the cell's own pull-up and stop the write
       at fs_hot (failure note 2.4), so the pull-ups stay at 5 um and the
       write's charge has to come down in the cell.
     - supply bench per-block figures; ``supply_current`` is pending
   * - 14
     - The amplifiers reset after precharge released the bitlines, and their
       kickback lifted floating bitlines to 2.24 V at ff_hot.
     - over-voltage, and a split figure that was mostly kickback
     - The sense-enable latch is cleared by ``column_precharge_n``, so the
       amplifiers reset while precharge drives the bitlines.
     - project row ``bitline_overshoot`` (at most 100 mV over vdd, every
       corner, both modes)
   * - 15
     - At ss_hot a write left 0.19 ns between restored bitlines and the next
       edge, and the decks ran the sequencer with no delay of its own, so a
       late ``done`` would have been taken as ``start = ~done`` and the next
       edge dropped unseen.
     - a silent lost access
     - The column bench prints the slack from restored bitlines and from
       ``done`` low to the next edge, and its post script takes off the
       sequencer's OpenSTA clock-to-output and clear-to-output at that
       corner. An edge with cs high that the sequencer refuses, because the
       access before it still runs or ``done`` is still high, raises the
       ``late`` pin for the next cycle, and the macro decks add every cycle
       with ``late`` high to their error count.
     - project row ``completion_margin``; ``make logic-late`` and
       ``tests/test_sequencer.py`` (a refused edge raises ``late``);
       ``tests/test_decks.py`` (one late cycle counts as one error); the
       ``function_*`` rows
   * - 16
     - The decks' idle word-line and bitline loads used a 1.0 um access
       device tied to vdd.
     - loads differ from the cell
     - Idle loads are instances of ``cirhold_bitcell``, and column 0 of the
       column bench is built from drawn tiles.
     - column and macro decks
   * - 17
     - The macro bench's read 48 expected what dout already held, and every
       word held the same data.
     - a check that could not fail
     - A physical checkerboard, the inverse read in descending order, output
       latches started opposite to the first read, and an address-unique pass
       at tt.
     - macro rows and the address_unique row; the generator refuses a read
       that could not fail
   * - 18
     - With its current source renamed, the strike bench printed "no such
       device" from ``alter`` and reported 2000 fC and 0 ns.
     - a check that could not fail
     - Any error or warning from ngspice fails the run, the injected charge
       is integrated and checked within 1 %, non-finite values fail, and the
       6T cell must flip inside the range.
     - ``tests/test_strike.py`` and ``tests/test_strike_main.py``
   * - 19
     - Mutants of figure assembly in ``main()`` passed the 27 tests.
     - measurement errors unseen
     - Each ``main()`` is tested on recorded logs with known answers, unequal
       values in both orders, and garbled, NaN and missing input.
     - ``make test`` (pytest)
   * - 20
     - A 2 ns word line did not write at ss or ff at 1.62 V and 125 C, while
       the recorded write times were 2.08 ns at ff_hot and 1.06 ns at
       ss_cold.
     - a write corner outside CI
     - The write-time bench gives the held write and the shortest word-line
       pulse at each corner, and the write-drag replica is checked against
       it.
     - ``write_time`` bench, section 5 of ``doc/cell.rst``; ``make
       crossings``
   * - 21
     - Supply was 1.16 mA against 0.5 mA, 0.29 pC of it per flipped cell,
       mostly link channel charge.
     - breaks supply_current
     - Attempt 2 shortened the links, which also made the cell writable at
       fs_hot. Attempt 3 halved the timer's replica word lines (1.163 mA,
       not adopted). The supply bench now starts every word opposite to its
       first write, so every write flips all 16 bits (1.218 mA). The row is
       missed after three attempts.
     - supply bench; cell attempts in ``doc/cell.rst``; ``supply_current`` is
       pending
   * - 22
     - A link drawn as one long device gave 202 fC and 1.67 ns at ss_cold,
       six series segments 266 fC and 1.25 ns, and which model is pessimistic
       was not on record.
     - model choice unrecorded
     - The segmented run is recorded, and the single device is the
       pessimistic model the netlist keeps.
     - section 5.2 of ``doc/cell.rst``
   * - 23
     - Ending ``sense_enable`` on ``done`` would still reset the amplifiers
       about 1.4 ns before ``column_precharge_n`` returns at ss_hot, and a
       column at 40 mV decides about three time constants after the replica
       amplifier.
     - over-voltage, a read ended before the slowest column
     - ``sense_enable`` ends on ``column_precharge_n``. The column bench
       prints the margin from dout to the amplifiers' reset in every run,
       mismatch samples included.
     - column bench ``reset_margin_ns``; ``bitline_overshoot``
   * - 24
     - The decks ran the sequencer with no delay, so a write at ss_hot would
       leave ``done`` high past the next edge once the routed clock-to-output
       and clear-to-output were added.
     - a lost access in silicon that no bench showed
     - The completion margin takes off both OpenSTA delays at each corner.
       The routed figures replace the synthesized ones when the flow exists.
     - ``completion_margin``; the flow is pending
   * - 25
     - The next work order spent the cell's supply attempts before the
       periphery repairs.
     - wasted attempts
     - The periphery repairs came first, except that the new fs_hot corner
       forced the link change of attempt 2 before them, because the cell did
       not write there.
     - cell attempts in ``doc/cell.rst``
   * - 26
     - 170 column runs at 90 s and ten macro runs at 1,000 to 1,900 s
       exceeded 8 cores for 60 minutes before the tile, model, flow and
       faults.
     - breaks CI
     - A table of runs times measured CPU in the README, against the memory
       limit on parallel runs. The decks set ngspice's truncation tolerance,
       which its XSPICE bridges had cut to 1, back to 7 in the macro decks
       and to 2 in the column.
     - README CPU table and the whole ``.ci/run``
   * - 27
     - The model and the transistor figure both add the same OpenSTA clock-
       to-output, so a timer term a third off would still pass 15 %.
     - a model row that proves little
     - ``error_pct`` is to be taken on the transistor-timed part alone.
     - pending (model)

3. Routed sequencer
===================

The first run of the sequencer through the kit's stock flow (``make flow``,
2026-12-25) found the cases below. Their numbers continue those of section 2.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 28
     - ``done`` is released only 0.5 ns before the edge (completion_margin),
       but it reached all 25 registers through the start enable, which takes
       about 1.8 ns at ss_100C_1v60, so some registers could load and others
       not.
     - an out-of-step access in silicon
     - ``done`` is off every enable. It holds the access registers clear,
       timed as recovery, and only ``late`` takes it at its input. The
       address and data registers load on a refused edge, after the clear
       has taken the word line and write enable low.
     - ``make flow``, ``logic_flow`` bench (recovery slack 0.96 ns at
       ss_100C_1v60); ``tests/test_sequencer.py`` (late-edge test)
   * - 29
     - The routed clock to output was 1.64 to 1.70 ns at ss_100C_1v60 (tree
       0.58, register 0.84, port buffer 0.24 ns), against 1.15 ns budgeted.
     - about 0.6 ns more read time and less completion margin
     - Ports unbuffered and datapath registers without reset pins. Three
       recorded attempts leave -0.27 ns, because two tree stages and the
       fastest register of the library already take 1.3 ns. The read times
       and completion margins add the routed figure at each corner.
     - ``logic_setup_slack`` (missed after three recorded attempts); column
       bench ``access_ns`` and ``completion_margin_ns``
   * - 30
     - The routed address outputs trailed the earliest rise of
       ``wordline_enable`` by 0.295 ns at ss_100C_1v60 with the derate, and
       the decoder is only shown clean with 0.15 ns (0.15 ns at ff_hot,
       0.30 ns at ss, by hand).
     - a glitch on an unselected word line
     - The address, data and tap registers take rst_n at the clock edge, so
       they are ``dfxtp`` registers, no slower than the ``dfrtp`` of
       ``wordline_enable``. The skew is 0.077 ns.
     - ``address_skew_margin`` (0.073 ns); ``logic_reset``
   * - 31
     - At 40% core utilization the flow's buffers on all 50 ports filled the
       core to 75% before the clock tree, and detailed placement failed after
       global routing (DPL-0036).
     - the flow stops
     - The core is sized for 25%.
     - ``make flow``, ``logic_flow`` bench

4. Model and logic bench
========================

Building the model, its characterization and the sequencer's bench around it
(2026-12-25) found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 32
     - With trapezoidal integration the block decks' supply currents rang by
       about 34 uA, and a hold current came out with the wrong sign.
     - energy and leakage terms wrong
     - The model's block decks integrate with Gear. The sense figures moved
       by about 10 ps.
     - ``model`` bench, every corner
   * - 33
     - The model's bitline split is about twice the column's (600 mV against
       300 mV at tt), because the slope is taken with the word line fully
       up, while the array's word line is still rising at sense enable.
     - split figures of the model off by that factor, access time by about
       10 ps
     - None yet. No row reads the model's split.
     - ``model`` bench prints model_split_fast_mv beside the column's
   * - 34
     - The column's transistor time runs from the clock pin and so holds the
       clock input buffer and the bridge edge, which no block term held.
     - a model about 0.1 ns fast
     - decoder_ns is taken from the clock pin, and the parameter file says
       so.
     - ``model_agreement``, every corner
   * - 35
     - A sequencer with ``done`` left out of its refusal term swallows the
       access of an edge that meets ``done`` still high, with no ``late``.
     - an access lost unseen
     - The logic bench checks that every edge with cs high either starts an
       access or raises ``late``.
     - ``logic_bench``, and the planted fault ``start_ignores_done``

5. Routed sequencer, second pass
================================

Mending rows 28 to 30 (``make flow`` and ``signoff sim`` of the column
bench, 2026-12-25) found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 36
     - Without port buffers ``done`` clears the access registers through one
       gate, and the removal check at ss_100C_1v60 failed by 0.024 ns with
       the earliest release placed 1.0 ns after the edge. The flow's hold
       repair does not mend removal.
     - a clear released inside the removal window at a slow corner
     - The earliest release is placed at 1.5 ns. The column bench gives
       1.57 ns at ff_hot with a sequencer of no delay, and the sequencer's
       own delays add at least 0.5 ns at the fast Liberty.
     - ``clear_removal`` (0.48 ns)
   * - 37
     - The constraints held ``late`` to the read path's 1.15 ns, though the
       processor takes it at the next edge.
     - a setup miss on a path that no access waits for
     - ``late`` is held to the period less the 2.0 ns given to the inputs.
     - ``logic_setup_slack``
   * - 38
     - With the routed clock to output and clear to output (1.35 and
       0.76 ns at ss_hot) the completion margin at ss_hot is 0.40 ns, under
       its 0.5 ns row. Column precharge returned 0.76 ns after the word line
       was off.
     - an access refused at ss_hot in silicon
     - The timer's word-line detector and precharge gate are sized for
       speed, with the delay left to the detector's trip point. Precharge
       follows the word line by 0.33 ns at ss_hot and 0.18 ns at ff_hot, and
       the margin at ss_hot is 0.83 ns.
     - ``completion_margin`` at every corner

6. Review of the built macro
============================

The macro with every part of the specification built, and two rows missed
after three attempts, was reviewed from its netlists, from the outputs of the
column and supply decks at tt and ss_hot, from the block benches at the five
corners, from a per-cycle charge split of the supply deck and from
independent cell decks at nine corners. The revised plan was then read
against its changes, and a clean clone was tried with an empty HOME. The
findings are listed below, and their numbers continue those of section 5.
The runs named in the last column were made on 2026-12-25 after the fixes
were in.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 39
     - At ss_hot in fast mode the word line of a read fell 1.04 ns after the
       column's decision in the deck, whose sequencer has no delay, and
       silicon adds 0.76 ns of routed clear to output. The bitlines went on
       discharging long after the split had been taken.
     - read charge and precharge time spent for nothing
     - The timer drives ``wordline_reset`` from its replica decision
       (``read_done_n``) into the second input of the decoder's enable
       replica, so a read's word line ends at the decision and not at the
       clear from ``done``. The word line now ends 0.36 ns (ff_hot) to
       0.61 ns (ss_hot) after the decision, but the swing at its fall is
       still the whole supply less the kickback, because the cell takes the
       low bitline from 1.51 to 0.23 V within 0.3 ns of sense enable, so the
       read charge saved is small (*cirhold design failures*, section 6.4).
     - Column bench ``wl_after_decision`` and ``swing_at_fall`` for every
       read, printed with no row on them. Row ``wordline_reset_release``
       (the reset released before the next rise of ``wordline_enable``, less
       the routed clear to output, both modes, every corner), whose figure
       ``tests/test_access.py`` checks on recorded logs. The column bench at
       the five corners in both modes (``signoff sim signoff/cirhold.toml
       column --samples 0``) gives a release margin of at least 5.59 ns, at
       ss_cold in robust mode.
   * - 40
     - The fast split was 228 to 296 mV at the five corners and 206.5 mV at
       its smallest in mismatch, against an offset sigma of 7 to 8 mV, which
       is 26 sigma where the specification asks for 5. The fast read missed
       the 2.5 ns stretch at ss_cold (2.73 ns) and ss_hot (2.61 ns). Both
       are figures of the clean-clone run of 2026-12-25.
     - a slow read that spends charge on split it does not need
     - The fast tap discharges the replica bitline with five replica cells,
       aimed at about 150 mV at ss with the resized amplifier of row 41. The
       goal ``split_over_offset`` still holds the smallest mismatch split to
       at least five offset sigmas.
     - Rows ``split_fast_largest`` (at most 600 mV, every corner),
       ``bitline_split`` with the goal ``split_over_offset`` (40 mismatch
       runs at ss_cold and ss_hot), ``read_fast`` and the stretch row
       ``read_fast_stretch``. No row bounds the split from below near
       150 mV. The column bench at the five corners (``signoff sim
       signoff/cirhold.toml column --samples 0``) gives a fast split of
       115 to 152 mV and a fast read of at most 2.363 ns (ss_cold), and 40
       mismatch runs at ss_hot in fast mode give a smallest split of
       97.3 mV, 9.2 offset sigmas, with no failure.
   * - 41
     - The sense amplifier's input pair was 6/0.3 um a side. The 16
       amplifiers took 2.1 pC a read, and the kickback moved a floating
       25 fF bitline by 340 to 471 mV (sense bench, five corners).
     - read charge, and a kickback that only the reset order hides
     - The input pair is 3.5/0.3 um and the latch NMOS 5/0.15 um, sized for
       an offset sigma of about 10 mV against a budget of 12 mV, and dout
       is to follow sense enable within 0.40 ns at a 150 mV split. The tail
       is 2 um and the reset devices 0.42 um. The timer's replica amplifier
       copies these sizes.
     - Sense bench, which prints the decision, dout, kickback and charge per
       decision at a 150 mV split and is run by hand. No row reads it, so
       the 0.40 ns is not checked in CI. At the five corners (``signoff sim
       signoff/cirhold.toml sense``) dout follows in 0.195 to 0.354 ns, the
       kickback is 233 to 325 mV and the charge 100 to 141 fC a decision,
       so the amplifiers stay over their read budget (*cirhold design
       failures*, section 3.3). Rows ``offset_sigma_cold`` and
       ``offset_sigma_hot`` (``sense_offset`` bench, 40 samples each, 9.30
       and 10.61 mV) and the goal ``split_over_offset``. The amplifier is not drawn, so the
       row of a drawn amplifier is not yet covered.
   * - 42
     - The per-access charge table of *cirhold bit cell*, section 6 (array
       1.99 pC and column I/O 4.22 pC a write) adds up to about 63 pC in the
       supply bench's 80 ns, while the supply row it explains is 93 pC. It
       came from a copy of the supply deck that left the array's start state
       undefined. Split per cycle, the landed deck gives 17.5 pC a write
       (array 5.41, column I/O 8.37) and 7.2 pC a read.
     - an analysis that understates the write about twofold
     - The supply bench prints each block's charge per write and per read,
       averaged over the four writes and four reads of its window, from the
       same run that gives the supply row. It also prints the blocks' sum
       against the charge of the supply figure over the window, and the gap
       between the two.
     - Supply bench. ``tests/test_decks.py`` checks that the measures take
       in every block, cycle and column, and in a known-answer ngspice run
       that they return the charges put in and add up to the supply
       figure's. The supply bench at tt (``signoff sim signoff/cirhold.toml
       supply --corner tt``) gives 17.11 pC a write and 6.15 pC a read,
       within 0.02% of the supply figure, and its table replaces the old one
       in *cirhold bit cell*, section 6.
   * - 43
     - The routed setup slack was -0.272 ns. On one clock the 25 registers
       took a tree of two stages (0.52 to 0.58 ns), and the fastest register
       of the library took 0.75 to 0.78 ns at ``ss_100C_1v60``, so no
       setting of the flow reached the 1.15 ns budget. All three recorded
       attempts had changed settings only.
     - a missed row, and about half the read time
     - The precharge-release, word-line, tap and address registers, which
       start an access, sit on a second clock port, ``launch_clk``, which
       the macro's clock buffer drives with no tree. The address, tap and
       data registers are ``dfxtp_2``, so the address still leads
       ``wordline_enable``.
     - Rows ``logic_setup_slack`` and ``address_skew_margin`` of the
       ``logic_flow`` bench. Attempt 4 in *cirhold design failures*,
       section 7.3 gives 0.043 ns of setup slack and 0.060 ns of address
       skew at ``ss_n40C_1v60`` (``make flow``, 2026-12-25), and the row
       is no longer an open item.
   * - 44
     - The column I/O block bench loaded its bitlines with a 1.0 um access
       device whose inner node was held at vdd, the first cut's size. At
       ff_hot its fight held the bitline at 208 mV, above 10% of vdd, and
       the write read 1.96 ns against 0.28 to 0.40 ns at the other corners.
     - a block bench whose load is not the column's
     - The bench writes an instance of ``cirhold_bitcell`` over its stored
       value in both directions, with a word line of 4.3 ns that flips it at
       fs_hot, and counts the storage nodes left unwritten.
     - ``column_io`` bench, run by hand, no row. At the five corners
       (``signoff sim signoff/cirhold.toml column_io``) the write takes 0.34
       to 0.49 ns (0.44 ns at ff_hot) and leaves no node unwritten.
   * - 45
     - A write of 16 flipped cells takes 13.8 pC in the array and the column
       I/O alone, 0.86 pC a bit against 0.09 pC for the bitline's own swing.
       The cell's core pull-up and pull-down fight the write for the drag
       time that gives its critical charge, and the specification's 0.5 mA
       leaves 10 pC for a whole write and read.
     - the supply row is out of reach with this cell
     - The row stands as out of reach in the limits, with its three recorded
       attempts. The fourth attempt is recorded in *cirhold bit cell*,
       section 6, with its best figure of 1.163 mA. The periphery is still brought toward its charge budget,
       because every pC it saves is real. The sense amplifier is resized
       (row 41), a read's word line ends at the decision (row 39), and the
       timer's replica word line runs at half scale.
     - ``supply_current`` (supply bench at tt), unmet, with its entry in the
       open items. The supply bench at tt gives 1.163 mA against 1.232 mA
       before, with the timer 0.35 to 0.60 pC and the sense amplifiers
       0.39 pC lower per access.
   * - 46
     - With the data registers on the main tree and the word line on the
       faster launch net, a write's data would reach the drivers 0.17 to
       0.58 ns after the word line opened the row, and every column would
       drive the previous word into it.
     - a corrupting write that no deck with a zero-delay sequencer shows
     - ``write_enable`` stays on ``clk`` with the data registers, so the data
       trail it by at most the skew of one tree. The write-drag replica
       counts from ``write_enable`` through a device in series with its
       first stage. The flow times the latest data bit against the earliest
       rise of ``write_enable`` and holds the difference to the lateness
       that the write driver covers (0.17, 0.15 and 0.08 ns at
       ``ss_n40C_1v60``, ``ss_100C_1v60`` and ``ff_n40C_1v95``). The
       completion margin takes off the later of the launch outputs' and
       ``write_enable``'s clock to output.
     - Row ``data_skew_margin`` of the ``logic_flow`` bench, 0.051 ns at
       ``ss_n40C_1v60`` in *cirhold design failures*, section 7.3
       (``make flow``, 2026-12-25). Row ``completion_margin``, whose use of
       the later launch ``tests/test_access.py`` checks on recorded logs.
       With it the column bench gives a smallest completion margin of
       0.761 ns, at ss_hot.
   * - 47
     - A word-line reset on writes would end the write pulse one gate chain
       after the write-drag replica, instead of 0.84 ns after ``done`` with
       0.76 ns more of routed clear in silicon. It would save no charge,
       because the cell's fight ends once its twin is dragged, and it would
       take that time out of the replica's margin.
     - write margin lost for no gain
     - ``wordline_reset`` is driven from ``read_done_n``, which the timer's
       write flag holds high, so the reset fires on reads only.
     - Column bench check ``reset_on_write`` on every write, added to
       ``failures``, which the row ``mismatch_failures`` holds at zero in 40
       mismatch runs at ss_cold and ss_hot in both modes. The column bench
       at the five corners in both modes and 40 mismatch runs at ss_hot in
       fast mode gave no failure.
   * - 48
     - The launch outputs' clock to output was checked at ``ss_100C_1v60``
       alone, while the read is budgeted at ss_cold, whose Liberty
       ``ss_n40C_1v60`` is the slower one at 1.60 V (routed 1.47 against
       1.35 ns).
     - a budget checked at the easier corner
     - The ``logic_flow`` bench times the routed block at ``ss_n40C_1v60``,
       ``ss_100C_1v60`` and ``ff_n40C_1v95``, one Liberty a session, and
       each of its rows takes the worst of the three. The clock-to-output
       table gives ss_cold the delay at ``ss_n40C_1v60``, and ss_hot and
       fs_hot the delay at ``ss_100C_1v60``.
     - Rows ``logic_setup_slack``, ``address_skew_margin``,
       ``data_skew_margin``, ``clear_recovery`` and ``clear_removal``, and
       ``tests/test_flow.py`` (the worst over the Liberties).
       *cirhold design failures*, section 7.3 gives the figures at both slow
       Liberties (``make flow``, 2026-12-25).
   * - 49
     - The column I/O read budget of 0.6 pC had no mechanism behind it. At
       most 0.86 pC of the 1.84 pC a read is bitline swing on a 30 fF line,
       and the 20 to 30 fF assumed for the bitline does not match the
       0.09 pC a bit of a write's bitline swing, which implies about 50 fF.
     - a budget that may not close
     - The column I/O charge is split into bitline restore, the write
       pull-ups and gate drive (the rest), with the bitline capacitance as
       restore charge over the bitline swing. The supply bench made the
       split by probing the precharge and pull-up devices of the schematic
       column I/O. The drawn column I/O's extraction renumbers its devices,
       so the column I/O bench now makes it from zero-volt sources on the
       block's bitlines, on a column of 16 drawn cells.
     - Column I/O bench (``restore_fc``, ``pullup_fc``, ``gates_fc``,
       ``bitline_ff``). The known-answer ngspice run of
       ``tests/test_decks.py`` checks all four within 1% or 0.5 fC. No row reads
       these figures. The supply bench of commit b7d64c3, on the schematic
       column I/O, gave 41 to 45 fF a bitline and 1.60 pC of restore a
       read, so the 0.6 pC budget is not met while the bitlines swing
       fully (row 39). On the drawn block the column I/O bench gives 42.8
       to 47.7 fF over the corners and 82 fC of restore a column at tt
       (clean-clone run of commit f359c25).
   * - 50
     - A launch net with no tree was expected to leave ``done`` too little
       time to release before the next launch edge. That holds only in
       part. The whole access moves earlier with the launch clock, and its
       release with it, but the release must be timed against the launch
       registers' own clock arrival and not against the edge at the port.
     - a clear released inside the recovery window
     - The constraints count both budgets of ``done`` (released at least
       0.5 ns before the next edge and no sooner than 1.5 ns after it) from
       the mean clock arrival at the launch registers. The flow times its
       recovery and removal at the three access registers at every Liberty.
     - Rows ``clear_recovery`` and ``clear_removal`` of the ``logic_flow``
       bench, 0.340 and 0.557 ns at ``ss_n40C_1v60`` in *cirhold design
       failures*, section 7.3 (``make flow``, 2026-12-25). Row
       ``completion_margin`` at every corner in both modes.
   * - 51
     - ``make sim``, the first command in the README, stopped on a fresh
       clone, because the column bench places the drawn tile's extraction
       and the target did not build the layout.
     - the main command fails for every new user
     - ``make sim`` builds the d_cosim library, the clock-to-output tables
       and the layout, and then runs the typical column bench in both modes
       in one call. CI runs ``make sim`` before ``make test``.
     - ``.ci/run`` on a clean clone with an empty HOME (2026-12-25, commit
       b7d64c3): ``make sim`` built the library, the tables and the layout
       and ran the typical column runs, and ``make test`` then ended in
       ``SIGNOFF OPEN`` with only the supply row open and ``SIGNOFF PASS``
       for the tile.

7. Routed delays in the macro
=============================

A copy of the macro deck with the routed sequencer's delays at its outputs,
not committed, found the case below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 52
     - At fs_hot ``write_enable`` reaches the timer after the replica
       bitline trips, so a write fires ``sense_enable`` and dout takes the
       written word.
     - dout changes on a write
     - None carried. The datasheet states it.
     - none in CI
