===========================
cirhold simulator settings
===========================

1. Truncation tolerance
=======================

The decks hold the sequencer as XSPICE bridges around a ``d_cosim``
instance, and ngspice then lowers its truncation error tolerance (trtol)
from 7 to 1 for the whole circuit, which took about three times the time
points that the analog part needs. The control variable ``xtrtol`` sets it
back. The macro decks run at 7, ngspice's default for analog circuits, and
the column deck at 2. The supply deck keeps the XSPICE tolerance of 1,
because the supply row has no margin to spare.

The comparison below, from ``signoff sim`` decks at ss_hot run by hand with
``ngspice -b`` on 2026-12-25, is what chose them. The reference run kept the
tolerance at 1 and limited the step to 5 ps (12,557 points). The column
figures compared are its read time, the splits of its three reads, the
overshoot and the cycle slacks.

.. list-table::
   :header-rows: 1

   * - Deck
     - xtrtol
     - Accepted points
     - Transient s
     - Largest time error
     - Largest split error
   * - column, fast mode
     - 1 (XSPICE default)
     - 1,277
     - 45.5
     - 23 ps
     - 5.5 mV
   * - column, fast mode
     - 2
     - 1,002
     - 33.3
     - 53 ps
     - 10.4 mV
   * - column, fast mode
     - 4
     - 808
     - 29.4
     - 79 ps
     - 21.2 mV
   * - column, fast mode
     - 7
     - 675
     - 24.2
     - 170 ps
     - 41.3 mV
   * - macro, fast mode
     - 1
     - 12,169
     - 1,258
     -
     -
   * - macro, fast mode
     - 7
     - 6,297
     - 678
     -
     -
   * - macro, robust mode
     - 1
     - 7,564
     - 737
     -
     -
   * - macro, robust mode
     - 7
     - 4,492
     - 408
     -
     -

The read time itself moved by at most 4 ps at xtrtol 2 and 8 ps at 1. The
larger time errors are the cycle slacks, which end on slow bitline and done
edges. At ff_hot the column at 2 stayed within 39 ps and 7.6 mV of its own
reference. Both macro runs at 7 read every word correctly with no late
cycle, as at 1, and every strobed dout sat at a rail (0.81 V from the
threshold) in both. The address-unique pass at tt, back in CI, read every
word correctly in 331 s of transient (``signoff sim``, 2026-12-25).

2. Relative tolerance
=====================

The macro decks judge data only (errors and refused accesses), so they run
at a relative tolerance of 2e-3, twice ngspice's default, and take about
20% less CPU. Read times, splits, overshoot and margins come from the
column bench, which keeps the default relative tolerance.

On the first 230 ns of the fast-mode macro deck at ss_hot (16 writes and 6
reads, 2026-12-24), the time points fell from 7,553 to 5,583 and the CPU
from 674 s to 554 s. The clock-to-dout crossings of dout0 moved by at most
9.0 ps, sense_enable by 18 ps, the bitline crossings by 25.5 ps and
``done`` by 59 ps. The whole fast and robust decks at ss_hot with the new
tolerance read every word correctly (0 errors).

The same tolerance in the column bench at ss_hot would have saved 12% of
its CPU (51 s against 59 s) and moved the read by 2.8 ps and the split by
2 mV. It was not adopted there, because that bench sets the timing rows.

3. Time-step limit
==================

The macro decks limit the time step to 1 ns instead of ngspice's default,
which is the 100 ps print step. Trials on an eight-access copy of the fast
deck at tt (four writes, four reads), with the timer and cell links that
preceded the present ones, compared the step limits below. The CPU times
are noisy because the machine was shared, so the time points are the
measure.

.. list-table::
   :header-rows: 1

   * - Step limit
     - Time points
     - Accepted
     - CPU s
   * - 100 ps (ngspice default)
     - 3,513
     - 2,699
     - 308
   * - 1 ns
     - 3,096
     - 2,278
     - 255
   * - 2 ns
     - 3,091
     - 2,268
     - 271

Every trial read every word correctly, and no clock-to-dout time of the 64
bit reads moved by more than 6.9 ps from the 100 ps run, whose own reads in
one direction differ by up to 12 ps from access to access.

4. Source corners of the unused mode
====================================

Both modes' pin sources sit in series in the macro deck, and ngspice cuts
its step at every corner of a source, even one held at zero. Moving the
corners of the unused mode's sources 1 ms past the end of the run was tried
on short copies. On a four-access robust copy the time points fell from
1,646 to 1,557, against 1,553 with no fast-mode sources at all, and no read
time moved by more than 0.1 ps, while an eight-access fast copy gained
nothing (2,774 points against 2,784). It is not in the decks, because no
whole macro run was made with it before the sign-off run.

5. Whole-macro runs alone
=========================

Run alone on 2026-12-24 with ``signoff sim``, before the tolerance change,
the fast macro run at tt with the 1 ns limit took 1,733 s of CPU for 21,828
time points (16,244 accepted), 341 per access, with 0 errors. The
address-unique run took 1,021 s for 11,416 points, 357 per access, and the
supply run 498 s for 4,932 points. The decks save only late and either dout
or the supply currents, and the operating point and netlist set-up take
about 80 s of each whole-macro run.
