==========================
cirhold design review table
==========================

Before design work the plan was reviewed against the specification and the
limits file alone, by a review that had no part in the plan. Nine faults were
reported and accepted, and a second reading of the plan added two more. The table below
gives each failing case, its severity, the fix that the design carries and the
test or run of this project that covers it. "Pending" names the part that is
not built yet, which stands in signoff/pending.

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
     - sense_enable fires on reads only.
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
     - The replica covers an address 0.15 ns after wordline_enable. The flow
       must bound that skew at every corner.
     - rowdec bench with the address 0.15 ns late (row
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
