====================
cirhold bit cell
====================

1. Topology
===========

The cell is a 6T core whose storage nodes are each split into an access copy
(q, qb) and a twin (qc, qbc). Each twin is joined to its access copy by an NMOS
with its gate at vdd in parallel with a PMOS with its gate at vss, so the pair
passes both rails. The two core inverters drive the access copies and a
restoring PMOS and NMOS pair drives each twin, which gives the spatial data
redundancy and restoring latch of *A novel SEU tolerant SRAM data cell design*
(Zhang, Zeng, Liang and Chen), Section 2, with 14 transistors.

The drivers form a ring. Every node takes its pull-up gate from one node of
the other side and its pull-down gate from the other, as listed below, so a
struck node never turns both drivers of another node against it.

.. list-table::
   :header-rows: 1

   * - Node
     - Pull-up gate
     - Pull-down gate
   * - q
     - qbc
     - qb
   * - qb
     - q
     - qc
   * - qc
     - qb
     - qbc
   * - qbc
     - qc
     - q

A strike on an access copy drags its twin through the same links that a
write uses, so immunity is a race and not a DC property (design review
finding 2). The link channels hold most of each node's capacitance. That
charge keeps the twin past its trip point for longer than a 100 fC strike
holds the struck node, and the drivers are wide enough to put the struck
charge back within the recovery limit. The specification's strength rules
hold: each core pull-up (2.52/0.35 um) is stronger than its restoring partner
(1.68/0.5 um), and each restoring pull-down (2.52/0.15 um) is stronger than its
series NMOS link (2.4/3.5 um).

2. Candidate comparison
=======================

Four connections were compared by three benches: a static write (word line
held at vdd with the write levels on the bitlines for 10 ns, then released),
a forced node (each node in both stored states held by a stiff source at the
opposite rail, and 0.7 V beyond it, for 10 ns, then released) and the strike
bench. The table below was printed by ``make cell`` (``bench/cell_candidates.py``
with the kit's corner sections) and lists, per candidate and corner, whether
both values write, the slower write time (word line rise to the last storage
node crossing vdd/2), the forced cases that flip, the shortest drag time (the
twin crossing vdd/2 after its access copy is forced), and the smallest
critical charge and longest recovery after 100 fC. A forced case is written
as node, stored value, and + for 0.7 V beyond the rail.

.. list-table::
   :header-rows: 1

   * - Candidate
     - Corner
     - Writes
     - Write (ns)
     - Forced flips
     - Drag (ns)
     - Qcrit (fC)
     - Recovery (ns)
   * - plan_first
     - ss_cold
     - no
     - never
     - 16 of 24
     - none
     - 1.0
     - never
   * - plan_first
     - fs_cold
     - no
     - never
     - 15 of 24
     - none
     - 1.0
     - never
   * - plan_first
     - ff_hot
     - no
     - never
     - 14 of 24
     - none
     - 1.0
     - never
   * - split_mirror
     - ss_cold
     - yes
     - 2.33
     - 12 of 16
     - 0.44
     - 41.5
     - never
   * - split_mirror
     - fs_cold
     - yes
     - 2.92
     - 12 of 16
     - 0.48
     - 44.1
     - never
   * - split_mirror
     - ff_hot
     - no
     - never
     - 12 of 16
     - 1.29
     - 74.1
     - never
   * - split_ring_short
     - ss_cold
     - yes
     - 0.24
     - 16 of 16
     - 0.05
     - 18.9
     - never
   * - split_ring_short
     - fs_cold
     - yes
     - 0.22
     - 16 of 16
     - 0.05
     - 21.0
     - never
   * - split_ring_short
     - ff_hot
     - yes
     - 0.13
     - 16 of 16
     - 0.05
     - 30.9
     - never
   * - split_ring (chosen)
     - ss_cold
     - yes
     - 1.06
     - 16 of 16
     - 0.32
     - 203.3
     - 1.67
   * - split_ring (chosen)
     - fs_cold
     - yes
     - 1.18
     - 15 of 16
     - 0.32
     - 209.4
     - 1.37
   * - split_ring (chosen)
     - ff_hot
     - yes
     - 2.08
     - 12 of 16
     - 0.56
     - 1104.4
     - 0.85

plan_first is the plan's first connection, with q between a PMOS link to qp
and an NMOS link to qn. It writes at none of the three corners, as design
review finding 1 predicted, and it does not hold its state against the
smallest strike either. split_mirror cross-couples the pull-ups to the access
copies and the pull-downs to the twins, split_ring_short is the chosen ring
with 0.15 um links, and both use small drivers (0.42 um pull-ups, 0.84 um
pull-downs, 0.55 um access devices). split_ring is the cell in
``netlist/cirhold_bitcell.sp`` as first sized, with 2.86/5.1 um and
3.57/3.4 um links, which were shortened later (section 6). "never" means the nodes had not returned or
written by the end of the record.

Every 14-transistor connection that held a strike was a race, so the forced
cases flip as expected: a node held at the opposite rail for 10 ns is a write,
not a strike. The chosen cell writes both values at the three corners, and no
write port was added.

3. Strike figures
=================

The strike bench (``bench/strike.py``) injects a double-exponential current of
10 ps rise and 100 ps fall at each storage node in hold, in the direction that
upsets it, and bisects on charge between 1 fC and 2 pC in one ngspice session
per node (Section 3 of the reference describes the method). The figures below
are the smallest critical charge over the eight node and state cases, the
longest recovery to within 10% of the rail after 100 fC, and the critical
charge of a plain 6T reference cell with the same access and core devices.
The schematic figures are from ``signoff sim signoff/cirhold.toml strike
--corner CORNER`` and the extracted ones from ``signoff run
signoff/cirhold_tile.toml``, which strikes cell xc01 inside the drawn tile,
both on 2026-12-24 for the cell with 2.4/3.5 um and 3.0/2.4 um links.

.. list-table::
   :header-rows: 1

   * - Corner
     - Qcrit, schematic (fC)
     - Recovery, schematic (ns)
     - Qcrit, extracted (fC)
     - Recovery, extracted (ns)
     - 6T Qcrit (fC)
   * - tt
     - 197.4
     - 0.95
     - 250.3
     - 1.02
     - 51.1
   * - ss_cold
     - 144.5
     - 1.40
     - 177.9
     - 1.57
     - 40.9
   * - ss_hot
     - 225.6
     - 1.33
     - 368.2
     - 1.42
     - 42.8
   * - ff_hot
     - 480.9
     - 0.76
     - 833.0
     - 0.81
     - 62.0
   * - fs_hot
     - 228.9
     - 1.15
     - 379.3
     - 1.22
     - 46.8

The weakest cases are strikes that pull a high twin low, where the struck
node falls below ground, the NMOS link is overdriven and the cold or slow
PMOS restores slowly. The drawn cell's node wiring (12 to 13 fF on each
storage node) raises the critical charge and lengthens the recovery a little.

4. Costs
========

The links and wide drivers make a large cell. The drawn cell is 17.19 by
8.18 um (140.6 um2), against the plan's budget of 20 um2, and the links take
most of it. Writes drag the twins through the links, and a held write takes
up to 3.16 ns at fs_hot (section 5), so the timer ends a write from a replica
of the link and twin.

5. Write time and link model
============================

5.1 Write time
--------------

Three write times are quoted for the cell, and each has its own end point.
Every one is measured from the word line's rise through vdd/2, and a node is
settled when it is within 10% of vdd of its new rail. The table below gives
the definition and the bench of each.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - Word line
     - End point
   * - Write (Section 2)
     - ``bench/cell_candidates.py``
     - held for 10 ns
     - last storage node crossing vdd/2
   * - write_held_ns
     - ``bench/write_time.py``
     - held
     - all four storage nodes settled
   * - pulse_min_ns
     - ``bench/write_time.py``
     - pulse with 50 ps edges
     - shortest pulse, between the word line's vdd/2 points, after which all
       four storage nodes are settled 10 ns after the word line falls

A node crosses vdd/2 before it settles, so the Section 2 figure is the
shortest of the three and does not show the twins being dragged through the
links. The write bench drives the bitlines from ideal sources at the write
levels, so its figures belong to the cell alone, and the column's write
driver and bitline add to them. It bisects the pulse width to within 2% in one
ngspice session per written value, and prints each value's figures and the
worse of the two as ``write_held_ns`` and ``pulse_min_ns``. "1 over 0" writes
a 1 into a cell that holds a 0.

The figures below were printed by ``signoff sim signoff/cirhold.toml
write_time --corner CORNER`` on the schematic on 2026-12-24, for the cell with
NMOS links of 2.4/3.5 um and PMOS links of 3.0/2.4 um.

.. list-table::
   :header-rows: 1

   * - Corner
     - Held, 1 over 0 (ns)
     - Held, 0 over 1 (ns)
     - Pulse, 1 over 0 (ns)
     - Pulse, 0 over 1 (ns)
   * - tt
     - 1.56
     - 1.81
     - 0.64
     - 0.78
   * - ss_cold
     - 1.91
     - 2.01
     - 0.66
     - 0.66
   * - ss_hot
     - 2.80
     - 2.90
     - 1.47
     - 1.40
   * - ff_hot
     - 1.14
     - 2.06
     - 0.35
     - 1.11
   * - fs_hot
     - 3.16
     - 2.84
     - 1.99
     - 1.49

The hot corners set both figures. fs_hot needs the longest held write and the
longest pulse, both for a 1 over a 0, and at ff_hot a 0 over a 1 needs a pulse
three times as long as a 1 over a 0. With the previous links (NMOS 2.86/5.1 um, PMOS
3.57/3.4 um) the same bench gave a 4.85 ns pulse and a 6.70 ns held write at
fs_hot.

5.2 Link model
--------------

Each link is drawn as one long device in the netlist. To check that model, a
copy of the cell with each of the four links split into six series devices of
a sixth of its length, with the same width and no junction area at the inner
nodes, was struck at ss_cold. Both models were run by ``signoff sim CONFIG
strike --corner ss_cold`` on 2026-12-24, with a scratch configuration whose
schematic was the copied cell. The table below compares them for both link
sizings.

.. list-table::
   :header-rows: 1

   * - Links (NMOS, PMOS, um)
     - Model
     - Qcrit (fC)
     - Recovery (ns)
   * - 2.86/5.1, 3.57/3.4
     - one device
     - 203.3
     - 1.67
   * - 2.86/5.1, 3.57/3.4
     - six devices
     - 265.6
     - 1.25
   * - 2.4/3.5, 3.0/2.4
     - one device
     - 144.5
     - 1.40
   * - 2.4/3.5, 3.0/2.4
     - six devices
     - 153.3
     - 1.23

The single device gives the lower critical charge and the longer recovery for
both sizings, so it is the pessimistic model, and the netlist keeps it.

6. Supply attempts
==================

The supply row (at most 0.5 mA at tt, 100 MHz, writes and reads
alternating) is the one that the cell's sizes trade against the strike rows
and the write time. Each attempt below gives the link sizes, the supply
figure with its split by block from the supply bench (``signoff sim
signoff/cirhold.toml supply --corner tt``), the worst critical charge and
recovery from the strike bench, and the slowest write from the write-time
bench of section 5.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Links, NMOS and PMOS (um)
     - Supply at tt (mA)
     - Worst Qcrit (fC)
     - Longest recovery (ns)
     - Slowest write (ns)
   * - 1
     - 2.86/5.1, 3.57/3.4
     - 1.16
     - 203 (ss_cold)
     - 1.67 (ss_cold)
     - 4.85 pulse, 6.70 held (fs_hot)
   * - 2
     - 2.4/3.5, 3.0/2.4
     - 0.852 with an undefined start state, 1.218 with every write flipping 16 bits
     - 145 (ss_cold), 178 extracted
     - 1.40 (ss_cold), 1.57 extracted
     - 1.99 pulse, 3.16 held (fs_hot)
   * - 3
     - 2.4/3.5, 3.0/2.4 (cell frozen), timer replica word lines at half size
     - 1.163 with every write flipping 16 bits
     - unchanged from attempt 2 (cell and column I/O untouched)
     - unchanged from attempt 2
     - unchanged from attempt 2
   * - 4
     - 2.4/3.5, 3.0/2.4 (cell frozen), periphery reworked (below)
     - 1.163 with every write flipping 16 bits
     - unchanged from attempt 2 (cell and column I/O untouched)
     - unchanged from attempt 2
     - unchanged from attempt 2

Attempt 1 is the first cut, whose figure is from the sign-off run of its
landing. Its split by block was measured outside the project (write drivers
0.332, array 0.233, precharge 0.143, sense amplifiers 0.092, timer replica
word line 0.058, write-drag replica 0.051, output latch and driver 0.039,
decoder enable replica 0.037 and sequencer output buffers 0.045 mA). It
also did not write a 1 over a 0 at fs_hot within the cycle (failure note
1.7).

Attempt 2 shortened the links so that the cell writes at fs_hot, which also
cut their channel charge by 42%. Its first figure, 0.852 mA (column I/O
0.320, timer 0.207, sense amplifiers 0.107, array 0.093, decoder 0.074 and
buffers 0.052 mA), came from a supply bench that set no start state in the
array, so part of its written cells already held the data (failure note
6.3). The bench now starts every word holding the inverse of the first value
written to it. With that start state attempt 2 draws 1.218 mA: array 0.271,
column I/O 0.507, timer 0.207, sense amplifiers 0.107, decoder 0.074 and
buffers 0.052 mA (the deck of ``signoff sim signoff/cirhold.toml supply
--corner tt``, 2026-12-24, run with ngspice under signoff's settings). The
column I/O's share is mostly the write: a write costs about 0.73 pC per
column at tt whatever the width of the write pull-ups (failure note 2.4),
because the high bitline feeds the cell's pull-down until its twin has been
dragged.

Attempt 3 left the cell as drawn, because the tile is drawn from it, and went
after the periphery. It halved every device and load of the timer's replica
word line (its predecode copy, margin stages, enable-line dummies, NAND3 copy
and driver, and its wire from 68 to 34 fF), halved the sense word line's
NAND3 copy and driver with a 24 fF wire, and turned the sense word line off
on writes. The supply bench gave 1.163 mA (timer 0.152 mA, every other block
within 1 uA) and the column bench met every row at all five corners in both
modes. It was not adopted then, because no whole-macro or mismatch run was
made with it.

Attempt 4 keeps the half-scale replica word line of attempt 3 with its load
matched, ends a read's word line at the timer's decision (failure note 6.4),
moves the fast tap to five replica cells for a split near 150 mV, resizes
the sense amplifier to its offset budget (failure note 3.3), and lets the
write-drag replica count from ``write_enable`` (failure note 7.3). The
supply bench (``signoff sim signoff/cirhold.toml supply --corner tt``,
2026-12-25) gives 1.163 mA, with every write flipping 16 bits and no
refused access. It prints each block's charge, integrated over each 10 ns
cycle of the window from 50 to 130 ns and averaged over its four writes and
its four reads, which agree within 0.6%. The sum of the blocks per write and
read pair is 23.255 pC against 23.260 pC from the supply figure itself.

The charge of one access at tt in that run is given below, in pC, with the
budget of the architecture's charge plan beside it. It replaces the table of
attempt 3, which was measured on a copy of the supply deck that left the
array's start state undefined and gave half the write's charge.

.. list-table::
   :header-rows: 1

   * - Block
     - Write
     - Read
     - Budget, write
     - Budget, read
   * - Array, 16 cells
     - 5.41
     - 0.00
     - as drawn
     - 0
   * - Column I/O, 16 columns
     - 8.30
     - 1.78
     - as the cell needs
     - 0.6
   * - of which bitline restore
     - 1.45
     - 1.60
     -
     -
   * - of which write pull-ups
     - 5.86
     - 0.00
     -
     -
   * - of which gate drive
     - 0.98
     - 0.18
     -
     -
   * - Sense amplifiers
     - 0.02
     - 1.71
     - 0.04
     - 0.8
   * - Timer
     - 1.76
     - 1.62
     - 0.8
     - 0.8
   * - Row decoder
     - 0.82
     - 0.64
     - 0.5
     - 0.5
   * - Pin buffers and sequencer outputs
     - 0.80
     - 0.39
     - 0.73
     - 0.34
   * - Total
     - 17.11
     - 6.15
     -
     -

The bitline capacitance, taken as the restore charge over the summed swing
of both lines in every column, is 41 fF after a write and 45 fF after a
read. Against attempt 2 with the same start state the timer fell from 2.11
to 1.76 pC a write and from 2.22 to 1.62 pC a read, and the sense amplifiers
from 2.10 to 1.71 pC a read. No other block moved by more than 0.1 pC. The
read's bitline restore did not fall, because the bitlines are down before
the word line ends (failure note 6.4). The decoder's enable line, which
swings the 16 final gates on every access, and its word line of 16 cells
take most of its 0.64 pC. Predecoding the enable into one group of
predecode lines, so that each access swings four final gates, was not
tried, and the decoder stays over its budget. Of the timer's charge, the
sense-enable line and the columns' precharge line, which reach the gates of
all 16 columns, take about 0.5 pC an access by their gate area alone, which
leaves about 0.3 pC of the timer's 0.8 pC budget for its replica word line,
sense word line, replica bitline and write-drag replica. These still take
about 1.1 pC at half scale, and no smaller scale was tried, so the timer
also stays over its budget.

A write of 16 flipped cells costs 13.71 pC in the array and the column I/O,
0.86 pC a bit, of which the bitline's own swing is 0.09 pC and the gate
drive 0.06 pC. The rest, 0.70 pC a bit (0.34 pC from the cell's supply and
0.37 pC through the write pull-ups), is the fight that every write of this
cell makes. The access copy on the falling side is pulled low at once, but
its twin sits behind the series link, and until the twin has been dragged
past its trip point the core pull-down of the rising side stays on. It then
sinks current from the high bitline through the access device, and the core
pull-up of the falling side drives current from the cell's own supply into
the access device that pulls the copy down. The fight lasts the drag time,
which at tt is 0.64 ns for a 1 and 0.78 ns for a 0 (the shortest write pulse
of the write-time bench, ``signoff sim signoff/cirhold.toml write_time
--corner tt``, 2026-12-25), so it averages about 1 mA a bit. The drag time
is what gives the cell its critical charge, because a strike must hold a
copy near the rail for as long to upset the cell (section 3). Halving the
fight charge means halving the drag time, which lowers the critical charge
with it. The write's charge and the strike rows therefore
trade against each other, and the periphery cannot close the gap.

The 0.5 mA limit leaves 10 pC for a write and a read together, and the pair
costs 23.3 pC. With every block of the periphery at its budget the pair
would still cost about 19 pC (0.95 mA). The row is missed after four
attempts, and its best figure is 1.163 mA.
