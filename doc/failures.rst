=======================
cirhold design failures
=======================

Each note gives the failure as it was met in simulation, its cause and the fix
that the design carries now. Figures are schematic figures from the run named
in the note.

1. Bit cell
===========

1.1 Short links let a strike drag the twin
------------------------------------------

The first transmission-gate split used links of 0.42/0.15 um and core devices
of 6T size. The strike bench found a critical charge of 23 fC at tt, barely
twice the plain 6T cell. A strike on an access copy pushes it to -0.7 V, which
overdrives the NMOS link, and the twin followed within 0.1 ns. The links are
now long and wide, so their channel charge holds the twin for longer than the
strike lasts.

1.2 Mirrored driver connection loses every rising strike
--------------------------------------------------------

With the pull-ups cross-coupled to the access copies and the pull-downs to the
twins, a strike that lifts a low access copy turns on the twin's restoring
NMOS, which overpowers the twin's restoring PMOS in 0.1 ns. The critical
charge was 75 fC at ff_hot with 4 um links. The drivers now form a ring in
which every node takes its two gates from two different nodes of the other
side.

1.3 The cold slow corner drags the twin faster than it restores
---------------------------------------------------------------

The ring with 0.42/4 um links held 270 fC at ff_hot but only 42 fC at ss_cold.
At -40 C the restoring PMOS is weak while the strike still overdrives the NMOS
link. Raising the twins' capacitance through wider and longer links (same W/L)
fixed the critical charge.

1.4 Recovery after 100 fC took up to 5 ns
-----------------------------------------

With 0.84/8 um links the critical charge exceeded 260 fC at every corner, but
a 100 fC strike removed charge from a node of about 60 fF, which narrow PMOS
devices put back in 3 to 5 ns against a 2 ns limit (ss_hot was worst).
Recovery is about the struck charge over the restoring current, so every
driver was widened by two and the links kept their W/L.

1.5 Writes took 4 ns at fs_cold
-------------------------------

The first sizing that met both strike rows wrote in 4.2 ns at fs_cold,
because the written twin is dragged through the links. The links were
shortened by 15% and the access devices widened to 1.0 um, which gave 1.8 ns
with a critical charge still above 200 fC at every corner.

1.6 A DC operating point balances the cell
------------------------------------------

With only q and qb given as node guesses, the operating point of a hardened
cell converged with all four storage nodes near 0.75 V, drawing 170 uA at
ff_hot. This is an artefact of the solver, not a state the cell reaches in a
transient. Benches that start a cell in a state give all four nodes with .ic
and start the transient from those values.

1.7 The cell did not write at fs_hot
------------------------------------

With links of 2.86/5.1 um (NMOS) and 3.57/3.4 um (PMOS), the column bench at
fs_hot (1.62 V, 125 C) left row A holding 0 after a write of 1 with an 8 ns
word line, and a held write with ideal bitlines needed 10.7 ns. The access
device lifts q only to about 0.68 V there, so the write rests on qbc being
dragged low through the NMOS link against the restoring PMOS, which stays
fully on while qc is low, and at fs the NMOS is slow and the PMOS fast. The
links are now 2.4/3.5 um and 3.0/2.4 um, whose larger W/L wins that fight.
The shortest word-line pulse that writes is now 2.0 ns at fs_hot, and the
critical charge at ss_cold fell from 203 fC to 145 fC (section 5 of the cell
note and attempt 2 there).

1.8 The strike bench failed without a terminal type
----------------------------------------------------

Run with an empty environment, the strike bench's injection test stopped on
its own alter command. With no terminal type, readline scrolled the long
command sideways and echoed it, and the bench took the echo for an error
from alter. The ngspice session now gets a terminal type of its own.

2. Column I/O
=============

2.1 Hot leakage of the write enable inverter
--------------------------------------------

The leakage bench gave 25.6 nA per bit at ff_hot, over the 25 nA limit. The
array itself drew 1.9 nA per bit. The write enable inverter's PMOS
(2.0/0.15 um), off in hold, leaked 381 nA in each column. It and the data
inverter's PMOS now use L = 0.35 um, and the array with its precharge draws
2.2 nA per bit.

2.2 A floating high bitline stalls the write
--------------------------------------------

The first write driver only pulled one bitline down. The other bitline,
released from precharge, floated, and the written cell's low node drained it
to 0.1 V within 0.4 ns, after which the cell stayed split. Each bitline is now
driven to its level from both sides.

2.3 The write driver fought the equalizer
-----------------------------------------

The sequencer raises write_enable on the same edge as it releases precharge.
A driver that turns on before the equalizer is off pulls both bitlines to
about 0.8 V. The drivers are now enabled by write_enable and precharge_n
together.

2.4 Narrower write pull-ups move the write charge into the cell
---------------------------------------------------------------

The supply bench put 332 uA of the 1.16 mA at tt in the column I/O, and the
5 um pull-ups were suspected of fighting the flipping cell. In a write of 0
over 1 the cell's pull-down on qb is gated by the twin qc, so it holds qb low
until the links have dragged qc down, and the high bitline feeds it about
0.5 mA for 1 ns at tt. That current lifts qb and weakens the twin's restoring
PMOS, which lets the drag finish at fs_hot. A narrower pull-up lengthens the
drag, and the cell's core pull-up then draws what the driver saves. With no
pull-up, or 0.42 um on blb, a write of 0 fails at fs_hot, and without the
pull-up on bl a write of 1 fails there. The pull-ups stay at 5 um.

The charges below were taken at tt on 2026-12-24 from a scratch deck of one
column with its 16 cells, the extracted bitline wire, and the column I/O and
the cells each on their own supply. The deck was not committed, so the run
cannot be repeated from the project.

.. list-table::
   :header-rows: 1

   * - Pull-ups, bl / blb (um)
     - Write 0, driver + cell (pC)
     - Write 1, driver + cell (pC)
     - Mean per write (pC)
   * - 5 / 5
     - 0.583 + 0.382
     - 0.305 + 0.191
     - 0.731
   * - 5 / 2
     - 0.540 + 0.423
     - 0.303 + 0.191
     - 0.729
   * - 5 / 1
     - 0.458 + 0.526
     - 0.302 + 0.191
     - 0.739
   * - 2 / 5
     - 0.580 + 0.382
     - 0.301 + 0.194
     - 0.729
   * - 5 / 8
     - 0.593 + 0.380
     - 0.309 + 0.191
     - 0.737

No width from 1 um to 8 um lowers the sum. A write costs about 0.73 pC per
column at tt whatever the driver, about 0.2 pC of it to restore the bitline
and switch the driver's gates. Sixteen columns writing every 20 ns draw
0.58 mA, above the 0.5 mA limit on their own, so the supply row can be met
only by a cheaper write in the cell.

3. Sense amplifier
==================

3.1 Output latch loading set the offset
---------------------------------------

A NAND latch placed directly on the StrongARM outputs loaded them unequally
and added 15 mV of offset that followed the stored data. Equal inverters now
buffer both outputs before the latch.

3.2 The amplifiers' reset lifts the bitlines
--------------------------------------------

Once the sense-enable latch was cleared by the columns' precharge, the reset
still lifted the bitlines 107 mV above vdd at ff_hot and 91 mV at tt with the
schematic's wire estimate. The input devices' channels couple into the
bitlines as the drain nodes return to vdd, faster than the 1.2 um precharge
devices can hold the lines. A slower fall of sense_enable made it worse
(153 mV), and so did 2.4 um precharge devices (122 mV), because they inject
more charge when they release. Both were reverted. With the extracted tile
the bitline carries 1.76 fF of wire per cell, and the worst overshoot is
71 mV at ff_hot in the column runs of 2026-12-24.

3.3 The resized amplifiers still take twice their read charge
-------------------------------------------------------------

The input pair was cut from 6/0.3 um to 3.5/0.3 um for an offset sigma of
about 10 mV, and the latch NMOS was set to 5/0.15 um, the shortest length,
where it refers the least offset to the input. The offset sigma is 9.30 mV
at ss_cold and 10.61 mV at ss_hot (``signoff sim signoff/cirhold.toml
sense_offset --corner ss_cold,ss_hot --samples 40``, 2026-12-25), inside the
12 mV budget. The sense bench with a 150 mV split (``signoff sim
signoff/cirhold.toml sense column_io`` at the five corners, 2026-12-25)
gives dout 0.195 to 0.354 ns after sense enable, a kickback of 233 to
325 mV and 100 to 141 fC of supply charge a decision (114 fC at tt). The 16
amplifiers therefore take about 1.8 pC a read at tt against a budget of
0.8 pC, down from 2.1 pC.

Both drain nodes and the falling latch node discharge fully on every
decision, and the latch NMOS loads all three. Its threshold mismatch refers
to the input almost one to one, so a smaller latch NMOS raises the offset
above its budget, and a smaller pair alone leaves the latch's share. The
budget needs a different topology, for example a preamplifier that isolates
a small latch, and none was tried. The sense amplifier's read charge stays
over its budget.

4. Sequencer
============

4.1 Merged flip-flops slowed wordline_enable
--------------------------------------------

Synthesis merged the word-line and precharge registers, which hold the same
value, and the merged flop drove 25 fF, 0.44 ns at tt. The synthesis script
keeps both and fails if the flop count changes.

4.2 The late pin unpowered the buffers
--------------------------------------

With ``late`` added to ``cirhold_buffers``, its instance line reached 102
nodes and the buffers bench failed every measure. On an instance line of
more than 100 nodes, ngspice 45 reads a node past the hundredth that shares
a parameter's name as that parameter, so ``vdd`` became a node named
``{vdd}`` and the block had no supply. The ``late`` buffer is its own cell,
``cirhold_late_buffer``, and a test fails on any instance line of more than
100 nodes.

5. Whole macro
==============

5.1 Supply current over the limit
---------------------------------

The supply bench (tt, 100 MHz, writes and reads alternating) drew 1.16 mA
against 0.5 mA in CI's run. The column bench shows one cause: the split at
sense_enable is 1.6 to 2.0 V, so every read swings one bitline of each
column nearly to ground, where 150 mV would do. The timer's replica cells
still have the access devices of an earlier, weaker cell sizing, so they fire
late. The other expected cause, not yet separated in simulation, is the
twins' link capacitance that every write charges. The row stays open with
this figure.

5.2 A whole-macro run holds 4 GB
--------------------------------

Every kit transistor instance carries its own copy of the binned models, so a
run of the whole macro held 3.9 GB, and a sixth concurrent run was killed by
the kernel for lack of memory. With the default sparse solver the supply run
took 966 s of CPU for 131 ns, so a 652 ns macro run would take over an hour.
KLU with device bypass halved the time of a 35 ns run, and sign-off now runs
five simulations at a time.

5.3 The sign-off run nearly filled CI's time
--------------------------------------------

With column 0 built from extracted tiles and a thirteenth whole-macro run for
the address-unique pass, the clean-clone ``.ci/run`` of 2026-12-24 took
107.5 minutes of CI's 120. ``signoff run`` starts runs in the order of the
rows, so the whole-macro runs come last, five at a time for memory, and the
address-unique run ran alone at the end for 14 minutes. It now runs by hand
(``make address-unique``), and the column deck went from six accesses to
five, with its idle-column gate loads merged and a 1 ns step limit (98 s to
59 s of CPU a run).

5.4 The sequencer's bridges tightened every time step
-----------------------------------------------------

ngspice lowers its truncation error tolerance (trtol) from 7 to 1 in any
circuit that holds an XSPICE device, and the sequencer's bridges are such
devices, so every run with the sequencer took about three times the time
points that its analog part needs. At ss_hot the fast-mode macro run made
64,517 iterations over 12,169 accepted points. The control variable
``xtrtol`` sets the tolerance back. The macro decks, which judge data only,
now run at ngspice's analog default of 7: at ss_hot the fast run fell to
35,034 iterations and the robust one from 37,011 to 21,728, with no error and
no late cycle in either. The column deck, which sets the timing rows, runs at
2. Against a run with a 5 ps step it stays within 4 ps of access time, 11 mV
of split and 53 ps of the cycle slacks at ss_hot and ff_hot, where the
default of 1 stays within 8 ps, 6 mV and 23 ps, and it takes 27 to 32% less
transient time. At 7 the column's split moved by up to 41 mV, so 7 is kept to
the macro decks. With this, the address-unique pass is back in CI.

5.5 CI could not install pytest under the system Python
--------------------------------------------------------

A clean-clone ``.ci/run`` of 2026-12-25 with only the system directories on
its path stopped after 4 s, because the system's Python 3.13 refuses a pip
install outside a virtual environment (PEP 668). Earlier runs had found a
Python of its own first on the path. ``.ci/run`` now installs the system
package python3-pytest, and uses pip only when the Python on the path cannot
import pytest. The next clean-clone run on commit ed24495 passed.

5.6 Split supply sources stalled the operating point
----------------------------------------------------

The supply deck and the model bench's column deck were changed to feed each
block through a zero-volt source from one common supply, so that the blocks
would add up to that source. With the array's many initial conditions the
operating point then failed its direct solution and fell back to gmin
stepping, which had not finished after 15 minutes at tt, and the model
bench's column deck timed out at 270 s. A copy of the column deck with one
such source on the tiles alone showed the same fallback, while a copy with
that block on its own source to ground solved directly. Each block now has
its own source to ground, and the supply bench compares the sum of its
per-cycle charges with the supply figure's charge over the window.

5.7 The model took a balanced output latch for leakage
------------------------------------------------------

The model bench's bitline deck left the sense amplifier's output latch to
the operating point, which placed it at its balance point. Its keepers and
output driver then drew 17.8 uA, and the model's leakage parameter for 16
columns came out at 284 uA at tt. The latch now starts opposite to the first
read, and the parameter is 0.075 uA (``make model-params``, 2026-12-25).

5.8 A project root with capitals named no sequencer library
-----------------------------------------------------------

The clean-clone run of ``.ci/run`` on 2026-12-25 at commit eb62311, whose
clone sat under ``/tmp/ci.eN0N``, failed the row model_agreement at every
corner. ngspice reported that d_cosim could not load
``/tmp/ci.en0n/clone/build/cirhold_sequencer.so``: it lowercases a quoted
string on a continuation line, and the model bench wrote the sequencer's
view with the library path on such a line. The column and macro benches
passed, because ``signoff`` joins the view's lines before the deck is read.
The same view and bench passed in earlier clean-clone runs, whose clone
paths were not recorded, so whether they held capitals is not known. The
model bench now joins the continuation lines too, and a test writes the
view under a root with capitals. Rerun by hand in that clone, the bench
gave the committed typical parameter set unchanged.

5.9 Two benches timed out on a slower machine
---------------------------------------------

The drawn column I/O's configuration gave its bench 2 minutes a run, from
runs of about 85 s in the clean-clone run of commit f359c25, which was
already under the 1.5 times the measured time that the macro's
configuration allows its benches. The clean-clone ``.ci/run`` of commit
a3b89d1 on 2026-12-26 met a machine on which ngspice ran 1.5 to 1.8 times
slower (column runs of 63 to 74 s against a mean of 42 s, fast-mode macro
runs of 978 to 1,096 s against 562 to 653 s). Every column I/O run was
stopped at its time-out, that configuration ended in ``SIGNOFF FAIL``, and
the whole run took 91.9 minutes. Run alone at ``-j 2`` on the same machine
(``signoff run --only spec`` in that clone with a longer time-out), the
bench took up to 157 s a run and met its row with 0.228 to 0.428 ns.

With a 5-minute time-out, the clean-clone run of commit d5345b5 ended in
``SIGNOFF PASS`` for the column I/O, whose runs took up to 206 s beside the
macro's, and in ``SIGNOFF OPEN`` for the macro. Its supply run, though, had
stopped at its 13-minute time-out, and the supply row, already open as out
of reach, printed no figure. Run alone in that clone (``signoff sim
signoff/cirhold.toml supply --corner tt`` with a longer time-out) it took
816 s, against 430 s in the run of commit f359c25, and gave the same
1.353 mA. The time-outs are now 6 minutes for the column I/O bench and
25 minutes for the supply bench, 1.5 times these runs rounded up, the
supply's with room for the macro's runs beside it. With them the
clean-clone run of commit fc85f6a ended as before and printed 1.353 mA for
the supply row, with the supply run taking 540 s. Both whole runs were over
the 60 minutes planned (README, Run time), and no deck was changed to win
that time back.

6. Timer
========

6.1 Sense enable came after the bitline had fallen
--------------------------------------------------

With the clear chain removed, sense_enable still rose 0.23 ns after the
array's word line at tt, and the split at sense enable stayed at 1.5 to
1.8 V. The cell's read current, about 0.4 mA at tt through its 1.5 um access
device, discharges a bitline in about 0.15 ns, which is less than the
replica word line, detector, latch and driver take. The replica cells now
sit on a sense word line driven from wordline_enable through a copy of the
final NAND3 and driver alone, so it leads the array's word line by about the
detector and driver delay.

6.2 The first sense word line led too far
-----------------------------------------

Driven straight from wordline_enable, the sense word line fired sense_enable
before the bitline had moved, with 3 to 40 mV of split at tt, ss_cold and
ff_hot (the amplifier still read correctly, on the split that grew while it
integrated). Two inverters in front of its NAND3 trim the lead. With the
schematic's wire estimate that gave 150 to 220 mV, and the extracted tile's
word-line wire (4.23 fF per cell, against 0.6 fF estimated) slowed the
array's word line, which the timer's replica lines now carry too. The split
at sense enable is 230 to 325 mV in fast mode at every corner, and 0.8 to
1.3 V in robust mode, in the column runs of 2026-12-24.

6.3 An idle write-drag replica on reads raised the supply
---------------------------------------------------------

The write-drag replica runs on reads too, and its three stages of links
switch each time. A series NMOS gated by write_enable in its first stage left
it idle on reads, and every column run still met its rows, but the supply
bench at tt rose from 0.852 mA to 0.938 mA (array 0.093 to 0.136 mA, column
I/O 0.320 to 0.370 mA, timer 0.207 to 0.199 mA) in two runs of 2026-12-24
whose netlists differed in that device alone, and the change was reverted.
The half-size replica word lines of attempt 3 (section 6 of the cell note)
met the same kind of jump, in one sequencer build and not in another.

The supply bench set no start state in the array. The four words written
inside its measured window are written nowhere before it, so how many of
their cells flipped depended on where the operating point left them, and
that moved with any change to the netlist. The supply deck now starts every
word holding the inverse of the first value written to it, so every write
of the bench flips all 16 bits. With that start state the committed timer
gave 1.218 mA and the attempt-3 timer 1.163 mA, with the array (0.271 mA)
and the column I/O (0.506 and 0.507 mA) nearly equal in both. The figures of 0.852 mA and
below were measured on cells that partly held the written data already.

The supply bench with a branch for each group of the timer shows why idling
the drag replica on reads gains little. On a read the replica word line
falls before the first stage has dragged its twin, so only that stage
switches, for 0.15 pC against 0.56 pC for the three stages of a write. Idling
it on reads can save at most 0.6 pC in the bench's 80 ns, about 8 uA.

The series device came back with the launch clock (section 7.3), because the
write-drag replica must count from ``write_enable`` once that leaves after
the word line. With it, and with every write flipping 16 bits, the supply
bench gives 1.163 mA (``signoff sim signoff/cirhold.toml supply --corner
tt``, 2026-12-25, cell note section 6).

6.4 Ending the read word line at the decision saves little charge
-----------------------------------------------------------------

The timer's replica decision now drives ``wordline_reset`` into the
decoder's enable replica on reads, and the selected word line falls 0.36 ns
(ff_hot) to 0.61 ns (ss_hot) after the column's decision, against 1.04 ns
at ss_hot before. The bitline swing at that moment is still the whole
supply less the kickback, 1.63 V at ss_hot and 1.82 V at tt (column bench,
``signoff sim signoff/cirhold.toml column --samples 0``, 2026-12-25).

Sense enable fires while the word line is still rising, with 1.23 V on it
at ss_hot, and the split then is only 150 mV. Once the word line is up, the
cell's read current takes the low bitline from 1.51 V to 1.03 V in the
first 0.1 ns after sense enable and to 0.23 V after 0.3 ns (waveforms of the
same ss_hot fast-mode run, read of row 10). A word line that falls one
decision and one gate chain later comes after the bitline is down, so the
read's restore charge barely changes. Only a word line that falls within
about 50 ps of sense enable would save it, which a closed loop through the
decision cannot give. The column I/O read charge therefore stays above its
0.6 pC budget. The reset is kept, because a read's word line no longer
waits for the routed clear from ``done`` (0.80 ns at ss_hot).

7. Routed sequencer
===================

The figures in this section are from ``make flow`` on 2026-12-25, which
takes the sequencer through the stock flow and times the routed block at
``ss_n40C_1v60``, ``ss_100C_1v60`` and ``ff_n40C_1v95`` with a 5% derate.
Sections 7.1 to 7.2 and the first three attempts of section 7.3 were timed
at the last two Liberties only.

7.1 Detailed placement failed after global routing
--------------------------------------------------

With the core sized for 40% utilization, the flow put a
``clkdlybuf4s15_1`` on each of the 50 signal ports, which took the core from
45% to 75% before the clock tree. The repair buffers added after global
routing then left four instances without a legal site (DPL-0036). The core
is now sized for 25%, and the routed block ends at 55%.

7.2 done was released too late for the start enable
---------------------------------------------------

``done`` entered the start enable, which selected the load of all 25
registers through a gate, a buffer and a mux select each. At
``ss_100C_1v60`` that path took about 1.8 ns, so ``done`` had to be released
about 1.6 ns before the edge at the clock port, while the row
completion_margin only holds it 0.5 ns before. The setup slack was
-1.067 ns. A release inside that window could let some registers load and
others not.

The fix takes ``done`` off every enable. An edge with cs high now loads the
registers whenever no access runs (``release_q`` low). ``done`` still high
at the edge holds the word-line, write and precharge-release registers
clear, which the flow times as recovery, and only ``late`` takes ``done`` at
its input. The address, data and tap registers do load on such a refused
edge. That is harmless, because the clear that ended the previous access
took ``wordline_enable`` and ``write_enable`` low before the edge, and the
new values only leave the registers one clock-to-output later. The
sequencer's late-edge test now expects the refused address in the address
register. After the change the worst path from ``done`` is the recovery of
the access registers, with 0.96 ns of slack at ``ss_100C_1v60`` and 0.64 ns
at ``ff_n40C_1v95`` (``make flow``, 2026-12-25).

7.3 Clock to output over its budget
-----------------------------------

Every output arrived 1.64 to 1.70 ns after the edge at the clock port at
``ss_100C_1v60``, against the 1.15 ns that the read path budgets for the
sequencer with its tree and port buffer. The tree took 0.58 ns, the
``dfrtp_1`` clock to Q up to 0.84 ns and the port buffer 0.24 ns. Three
attempts were made, each a whole run of the flow in a scratch copy, timed
like ``make flow``. The slack below is that of the worst output on the read
path, which is ``wordline_enable`` or ``precharge_n`` in every run.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Worst setup slack (ns)
   * - 1
     - ``done`` off the enables (7.2), ports left unbuffered, the address,
       data and tap registers without reset pins (7.4), and the access
       registers' falls at a clock edge, which cannot occur, made false paths
     - -0.28
   * - 2
     - attempt 1 with the clock tree from ``clkbuf_16`` only, sink clusters
       of up to 30 and up to 1,000 um, no clustering, or a ``clkbuf_16`` root
     - -0.27 in every variant, because the tree builder splits the 25 sinks
       into two leaves of at most 15
   * - 3
     - attempt 1 with the core at 45% and 60% utilization, so that the
       registers sit nearer their pins
     - -0.27 and -0.25
   * - 4
     - the registers that start an access on a second clock port with no
       tree, the address, tap and data registers as ``dfxtp_2``
     - 0.043, timed at ``ss_n40C_1v60`` as well

The tree takes 0.52 to 0.58 ns in two buffer stages and the fastest
register of the library 0.75 to 0.78 ns from its clock to a rising output at
``ss_100C_1v60`` with the 5% derate, so no placement of this library reaches
1.15 ns. A ``dfrtp_4`` is slower than a ``dfrtp_1`` at this corner (1.04
against 0.85 ns falling), and a run with a 0.15 or 0.25 ns transition limit
stopped OpenROAD in global placement (signal 11). The design keeps
attempt 1 with the core at 25%, because the 0.02 ns that 60% gains leaves
less room for repair, and ``make flow`` on 2026-12-25 gave -0.272 ns with
``wordline_enable`` last. Timed the same way at ``ss_n40C_1v60``, the
Liberty nearest ss_cold, where the read is budgeted, that block gave
-0.394 ns.

Attempt 4 changes the structure instead of the settings. The precharge
release, word-line, tap and address registers sit on a second clock port,
``launch_clk``, which the macro's clock buffer drives together with ``clk``.
The tree builder still gave these seven sinks a root and two leaves
(0.49 ns at ``ss_n40C_1v60``, setup slack -0.228 ns), so the flow builds a
tree on ``clk`` alone and the clock buffer's last inverter drives the seven
registers directly, through 22 fF of pins and wire. The write-enable, data
and late registers stay on ``clk``, so ``write_enable`` launches with the
data and ends on the same clock. With ``dfxtp_1`` the address registers rose
later than the ``dfrtp_1`` holding ``wordline_enable`` at the cold Liberty
and left the address skew margin at -0.030 ns, so the address, tap and data
registers are now ``dfxtp_2``. The flow times every figure at both slow
Liberties and at ``ff_n40C_1v95``. The routed figures at the slow Liberties,
with the 5% derate, are given below (``make flow``, 2026-12-25).

.. list-table::
   :header-rows: 1

   * - Figure (ns)
     - ``ss_n40C_1v60``
     - ``ss_100C_1v60``
   * - Setup slack, worst of every check
     - 0.043 (``wordline_enable``)
     - 0.158 (``precharge_n``)
   * - Clock arrival at the launch registers
     - 0.160
     - 0.124
   * - Recovery slack of ``done``
     - 0.340
     - 0.467
   * - Removal slack of ``done``
     - 0.557
     - 0.640
   * - Address skew against ``wordline_enable``
     - 0.060
     - 0.034
   * - Data skew against ``write_enable``
     - 0.119
     - 0.090

The row logic_setup_slack is met with 0.043 ns. Hold slack is 0.176 ns
(at ``ff_n40C_1v95``), and the route has no violation. The release of
``done`` now counts from the launch registers' mean clock arrival, so it no
longer gains the tree's latency, and its worst recovery slack fell from
0.642 to 0.340 ns. Its path into ``late``, which sits on ``clk``, keeps 0.10 ns of
setup slack.

``write_enable`` leaves 0.31 ns after ``wordline_enable`` at
``ss_n40C_1v60`` (1.368 against 1.054 ns without derate), so the
write-drag replica must count from ``write_enable``. A write driver drives
the previous word until its data arrive, and its enable follows
``write_enable`` by 0.25 ns at ss_cold, 0.24 ns at ss_hot and 0.14 ns at
ff_hot, while its inverted data follow the data by 0.07, 0.08 and 0.05 ns
(a copy of the column_io deck that probes both nodes, 2026-12-25). Data up
to 0.17, 0.15 and 0.08 ns late therefore still reach it first, and the row
data_skew_margin takes the least of these less the skew at the matching
Liberty, 0.051 ns at ``ss_n40C_1v60``.

The column bench at ss_cold in fast mode (``signoff sim
signoff/cirhold.toml column --corner ss_cold --at robust=0 --samples 0``,
2026-12-25) adds 1.054 ns of clock to output and 0.842 ns of clear to
output, and reads in 2.317 ns against 2.73 ns before, inside the 2.5 ns
stretch. Its completion margin is 2.049 ns. At ss_hot the same bench reads
in 2.199 ns against 2.61 ns, with 1.197 ns of completion margin. The clear
to output grew by 0.01 to 0.04 ns with the new placement.

The write-drag replica now counts from ``write_enable``, which leaves
0.31 ns after the launch outputs at ``ss_n40C_1v60`` and 0.34 ns after them
at ``ss_100C_1v60``. The completion margin therefore takes off the later of
the two clock-to-output delays (``make clock-to-output`` writes both
tables). With that and the fast tap of five replica cells, the column bench
at the five corners in both modes (``signoff sim signoff/cirhold.toml column
--samples 0``, 2026-12-25) reads in 2.363 ns at ss_cold, 2.226 ns at ss_hot
and 2.094 ns at fs_hot in fast mode, and its smallest completion margin is
0.761 ns at ss_hot.

7.4 The address trailed wordline_enable by twice what the decoder covers
------------------------------------------------------------------------

The latest address output arrived at 1.687 ns and the earliest rise of
``wordline_enable`` at 1.392 ns at ``ss_100C_1v60``, a skew of 0.295 ns.
The registers fall more slowly than they rise, and the derate adds about
0.15 ns between a late and an early path. The row late_address_glitch holds
the decoder with every address bit changing only 0.15 ns late. The decoder
bench run outside CI with the address later than that (``signoff sim`` of a
copy of the rowdec deck with the late edges moved, 2026-12-25) keeps the old
row below 300 mV up to 0.30 ns at ss_cold and ss_hot, 0.20 ns at tt and
fs_hot, and only 0.15 ns at ff_hot, where it rose 1.1 V at 0.20 ns.

The address, data and tap registers now take rst_n at the clock edge, so
they are ``dfxtp`` registers. Their slower edge (rising, 0.75 ns at
``ss_100C_1v60``) is no later than the rise of the ``dfrtp`` that holds
``wordline_enable`` (0.77 ns), where a falling ``dfrtp`` took 0.85 ns.
The skew is 0.077 ns at ``ss_100C_1v60`` and 0.012 ns at ``ff_n40C_1v95``,
and the row address_skew_margin is met with 0.073 ns. These registers then
hold unknown values after a reset with a stopped clock. Nothing reads them
before the first access loads them, because the word-line, write and
precharge registers keep their asynchronous reset.

7.5 Removal of done at the slow Liberty
---------------------------------------

Without port buffers ``done`` reaches the clear of the access registers
through one gate, and at ``ss_100C_1v60`` the removal check failed by
0.024 ns. That check placed the earliest release of ``done`` 1.0 ns after
the edge, a figure taken from the column bench at ff_hot (1.57 ns) with a
sequencer of no delay. The flow's hold repair left it at -0.02 ns with a
hold margin of 0.1, 0.2 and 0.3 ns, and port buffers on the inputs alone
cleared it but added 0.54 ns to the clear to output. In silicon the
sequencer's own clock to output and clear to output come before any
release, at least 0.5 ns at the fast Liberty, so the constraint now places
the earliest release at 1.5 ns. The removal slack is 0.48 ns at the slow
Liberty and 1.18 ns at the fast one.

7.6 late was held to the read budget
------------------------------------

The constraints held every output to the read path's 1.15 ns, ``late``
included, and with the access paths mended ``late`` was the worst endpoint.
Nothing on the read path waits for it. The processor takes it at the next
edge through the same pin buffers and wiring as the inputs, so it is now
held to the period less the 2.0 ns that the inputs are given.

7.7 The routed sequencer left too little completion margin at ss_hot
--------------------------------------------------------------------

With the routed clock to output and clear to output in place of the
synthesized ideal-clock figures (1.354 and 0.758 ns against 0.805 and
0.681 ns at ss_hot), the column bench's completion margin at ss_hot fell
to 0.399 ns, under its 0.5 ns row (``signoff sim`` of the column bench at
ss_hot, 2026-12-25). The bitline restore after a write binds it. The timer
released column precharge 0.76 ns after the array word line was below 10%
of vdd, because the word-line detector's pull-up (0.42 um at L = 0.5 um)
and the series PMOS after it (3 um) were slow, besides the trip point that
sets the intended delay. The pull-up is now 3 um at the same length, so the
trip stays near Vtn, the detector's inverter NMOS 2 um, the series pair
8 um and the driver's NMOS 16 um. Precharge now follows the word line by
0.33 ns at ss_hot, 0.28 ns at fs_hot and 0.18 ns at ff_hot. The restore
slack at ss_hot rose from 2.511 to 2.977 ns and the completion margin to
0.828 ns, with no failure in its 40 mismatch samples. A run of 20 mismatch
samples at ff_hot had no failure either. The wider detector also shortens
``done``. In the column deck at ff_hot it stays above half the supply for
0.68 to 0.72 ns, against 0.75 to 0.80 ns before, and the routed clear to
output adds 0.26 ns in silicon. The access registers need a clear pulse of
0.19 ns at ``ff_100C_1v95``.

7.8 A write fired sense_enable with the routed delays
-----------------------------------------------------

The routed sequencer launches ``write_enable`` from the clock tree after
``wordline_enable`` from ``launch_clk``, 0.314 ns later at
``ss_n40C_1v60``, 0.335 ns at ``ss_100C_1v60`` (the Liberty of fs_hot),
0.180 ns at ``tt_025C_1v80`` and 0.135 ns at ``ff_100C_1v95``, by the
clock-to-output and write-to-output tables of ``make clock-to-output``
(2026-12-25). The timer's write flag follows ``write_enable`` through two
gates, while its sense word line leads the array's word line, so the
replica bitline can trip the sense-enable set NOR before the flag blocks
it. The project's benches run the sequencer with no delay, where both
enables rise together and the flag is up in time, and add the routed delays
to the read times afterwards, so none of them shows the case.

A copy of the macro deck at fs_hot, not committed, placed the routed
block's ``ss_100C_1v60`` delays between the sequencer's d_cosim outputs and
the output buffers (rise 0.944 ns for the launch outputs, 1.279 ns for
``write_enable`` and the data, clear 0.799 ns). Every input pin was driven
by a kit buffer with 100 ps edges, each dout and ``late`` carried 20 fF,
and each write flipped all 16 bits. In each of its four writes (0xFFFF and
0x0000 to word 0 in fast mode and to word 15 in robust mode)
``sense_enable`` fired and dout took the written word, 48 dout edges in
all. The writes completed and every read was right. The replica amplifier
decided 0.24 ns after the write flag was up, so ``done`` still followed the
write-drag replica. The critical-path column alone (column 0 of schematic
cells, the rest of the macro as its loads) did the same in every write at
fs_hot, and also at ss_hot and at several crossings, each with the routed
delays of the nearest Liberty.

No row of the specification is missed, and no circuit fix is carried. The
datasheet's dout pin and its section 3 state that a write can replace dout
with the word written.

7.9 A single late address bit raised the old row
------------------------------------------------

The rowdec bench, which holds the row late_address_glitch, steps from row
10 to row 5 with the address 0.15 ns after ``wordline_enable``, and every
address bit changes there. A falling bit deselects its old row only through
the complement inverter and the predecode NOR, which at ff_hot and tt are
slower than the enable replica's gates, so a single falling bit is covered
for less.

A copy of the rowdec deck, not committed, held the decoder and the pin
buffers from their top-level instance lines, rows 0 and 1 loaded by four
2 x 4 tiles each and the other rows by 68 fF, and stepped the address and
``wordline_enable`` with 100 ps edges at the buffers' sequencer side. With a
single falling bit 0.15 ns late at ff_hot, the old row rose to 1.66 V going
from row 2 to row 0 and to 0.50 V from row 3 to row 2, while row 10 to row 5
stayed at 7 mV. At tt, row 2 to row 0 rose to 0.33 V. With the bit 0.10 ns
late the old row still rose 85 mV at ff_hot and 0.38 V at ff, 1.98 V and
-40 C. At the routed skew of 0.060 ns it stayed below 10 mV at ff_hot, tt
and ff at -40 C, so no access is at risk with the routed block as it is.

No fix is carried. The row late_address_glitch and the skew margin are
named for the every-bit case, and the decoder's netlist and the README
state that a single falling bit is covered for less.

8. Real-number model
====================

8.1 Block supply currents rang under trapezoidal integration
------------------------------------------------------------

The model's block decks first integrated with ngspice's trapezoidal rule,
and their supply currents rang by about 34 uA from step to step, enough to
give one block's hold current the wrong sign. The block decks now integrate
with Gear, after which every hold current drawn from a supply has the sign
of a load. The sense amplifier's delay terms moved by about 10 ps.

8.2 The model's split is twice the column's
-------------------------------------------

The bitline slope is measured between 200 and 400 mV of split with the word
line fully up, while at sense enable the array's word line is still rising.
Slope times the timer's delay gives about 600 mV at tt where the column
bench measures 300 mV. The access time moves by only about 10 ps through the
sense amplifier's logarithm, so model agreement holds, but the model's split
figures are not used. No fix is carried yet.

8.3 The model's energies fall short of the supply bench
--------------------------------------------------------

At tt the model's read and write cost 13.7 and 24.4 pJ, 38.1 pJ for the pair,
while the supply bench draws 1.232 mA over two 10 ns cycles at 1.80 V, that
is 44.3 pJ (clean-clone run of 2026-12-25, commit ed24495). The block decks
count each block's charge on its own supply and scale the 16-column blocks
and the cells from one copy, while the supply bench measures the whole macro
at once. The difference has not been broken down by block, and no fix is carried yet.

9. Drawn column periphery
=========================

9.1 The drawn sense amplifier missed its output time
----------------------------------------------------

The first drawing of ``cirhold_sense``, with the schematic's sizes, gave
dout 0.454 ns after sense_enable at ss_cold and 0.474 ns at ss_hot against
the 0.40 ns row, where the schematic gave 0.329 and 0.354 ns (``signoff sim
signoff/cirhold_sense.toml sense``, 2026-12-25). Its wiring put 6.8 fF on
each latch output, 3.4 fF on q_b and 1.3 to 1.9 fF on set, reset and q.
Taking extracted capacitors out one net at a time showed about 12 ps a fF on
q_b and reset and 4.5 ps a fF on the latch outputs, and the falling dout
(latch_c, then q_b against its keeper) was the late edge. The tail went
from 2 to 3 um, the set-reset pull-ups and the set and reset inverters'
PMOS from 1.2 to 2 um, and the latch's wiring was shortened to 5.7 fF on
each output and 2.9 fF on q_b. The redrawn block gives 0.335 ns at ss_cold
and 0.361 ns at ss_hot (same command). Its larger tail loads sense_enable,
and so do the drawn blocks' wire on it, and sense_enable now rises later in
the column. The fast-mode split grew from 115 to 152 mV to 183 to 256 mV
and the fast read at ss_cold from 2.36 to 2.41 ns (clean-clone runs of
commits b7d64c3 and f359c25).

9.2 The column I/O's precharge was sized for a 25 fF bitline
------------------------------------------------------------

On a column of 16 drawn cells the schematic column I/O took 0.636 ns at
ss_cold from precharge_n to the written-low bitline at 90% of vdd, against
the 0.50 ns row (copy of the column I/O deck with the drawn tile,
2026-12-25). Its 1.2 um precharge pair and 1.5 um equalizer had been sized
on 25 fF, and the drawn column is about 45 fF. A 2.4 um pair with a 3 um
equalizer took 0.35 ns, but the column bench then put the bitline 103 mV
above vdd at ff_hot against the 100 mV row, because the gate-drain overlap
of every device gated by precharge_n kicks the floating bitline up as
precharge ends. The pair and the equalizer are 2 um each, which gives
0.41 ns and 88 mV on the schematic column I/O, and 0.43 ns and 84 mV on the
drawn one (clean-clone run of commit f359c25).

9.3 The drawn enable line slowed the write
------------------------------------------

The first drawn column I/O wrote 0.22 ns later than its schematic, and a
write of 1 at fs_hot did not finish within the column I/O deck's 4.3 ns word
line. The enable line must reach both bitlines' drivers across the column's
17.19 um, about 10 fF of wire, and its 3 um PMOS of L = 0.35 um and the
0.84 um gate ahead of it were sized for gates alone. The gate is now
1.5 um and the inverter 5 um over 1.5 um. The deck's word line is 6.2 ns,
because on the drawn tile the written cell's twin crosses over 4.3 ns after
write_enable at fs_hot, where the cell with ideal bitlines needed 2.4 ns.

9.4 The blocks' facing edges did not abut
-----------------------------------------

The first drawings put a vdd rail over an n-tap row on the column I/O's
bottom edge and a vss rail over a p-tap row on the sense amplifier's top
edge, so the two full-width metal1 rails would have shorted where the
blocks abut. The column I/O's bottom edge is now a vss rail, as both its
top edge and the sense amplifier's edges are.

9.5 The extracted amplifier has a systematic offset
---------------------------------------------------

With no mismatch, the ``sense_offset`` deck's search finds about +5.6 mV
of offset at tt and +3.5 mV at ss_hot on the drawn amplifier, against
about 0 on its schematic. With every extracted capacitor taken out it is
still 5.5 mV, so the wiring is not the cause. Magic names the drain and
source of a device by position, so the mirrored copies of the output
inverters and the set-reset devices come out with drain and source
exchanged between the two sides, and the kit's models do not treat the
two ends alike. Naming those devices the same way on both sides gave 0
without wiring and about 2.3 mV with it, in copies of the extracted
netlist. No fix is carried, because the layout script cannot choose the
names. The offset stays small against the smallest mismatch split.

9.6 Fingers raised the amplifier's offset sigma
-----------------------------------------------

On the extracted amplifier the 40 mismatch samples give an offset sigma of
11.07 mV at ss_cold and 12.74 mV at ss_hot (clean-clone run of commit
f359c25), over the 12 mV budgeted, where the schematic gave 9.30 and
10.61 mV. The drawing splits each input device and each latch NMOS into two
parallel fingers of half the width, and the kit's mismatch model gives two
half-width fingers more spread than one device of their summed width. The
schematic with the same four devices split the same way gave 12.7 mV at
ss_hot (``signoff sim signoff/cirhold.toml sense_offset --corner ss_hot
--schematic --samples 40``, 2026-12-25). Drawing the four devices as single
fingers, which the column's height allows, is the fix, and it is not yet
carried. The smallest split in mismatch is 166.9 mV, 13.1 sigmas, so the
goal of 5 sigmas holds.
