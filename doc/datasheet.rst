===========================================
cirhold 16 x 16 SEU-hardened SRAM datasheet
===========================================

1. Description
==============

cirhold is a synchronous 16-word by 16-bit SRAM macro on SKY130 whose bit
cell survives a single-node strike of 100 fC in hold. Inputs are captured on
the rising clock edge. A self-timed word-line pulse follows, ended by a
replica-bitline timer that also fires the sense amplifiers on reads. The
``robust`` pin selects the timer tap. Every device is ``nfet_01v8`` or
``pfet_01v8``, and the macro works from 1.62 to 1.98 V between -40 and
125 C.

2. Pins
=======

The macro's pins are listed below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - clk
     - in
     - rising edge captures cs, we, robust, addr and din
   * - rst_n
     - in
     - reset of the sequencer, active low; asynchronous for the word line,
       write and precharge, taken at the clock edge for the address and data
       registers
   * - cs
     - in
     - access enable; with cs low the macro holds and draws leakage only
   * - we
     - in
     - 1 writes din, 0 reads
   * - robust
     - in
     - 0 selects fast mode, 1 robust mode
   * - addr[3:0]
     - in
     - word address
   * - din[15:0]
     - in
     - write data
   * - dout[15:0]
     - out
     - word of the last read; a write can replace it with the word
       written, as it does at fs_hot
   * - late
     - out
     - high for one cycle after an edge whose access was refused
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V

3. Operation
============

On a rising clock edge with cs high, the sequencer registers the inputs,
releases precharge and raises ``wordline_enable``, and ``write_enable`` for a
write. The registers that start an access (precharge release, word line,
tap and address) run on ``launch_clk``, a net of one stage from the clock
buffer, and the data and ``write_enable`` registers on the clock tree, so
``write_enable`` and the data arrive together after the word line. The decoder passes ``wordline_enable`` to the selected word line only
after a replica of its own predecode path. The timer's replica cells, copies
of the cell's access device and pull-down, sit on a sense word line that
skips that replica, so it leads the array's word line by about the delay of
the detector, latch and sense-enable driver. On a read the replica bitline
falls through one cell in robust mode or five in fast mode, its detector
sets a latch that drives ``sense_enable``, and the latch holds until the
columns' precharge returns, so the amplifiers reset while precharge drives
the bitlines. ``done`` follows a replica sense amplifier once it has
resolved, and the same decision drives ``wordline_reset`` into the
decoder's enable path, which ends the read's word line without waiting for
the clear from ``done``. The reset is released when the columns' precharge
returns, before the next access. On a write ``done`` follows a replica of
the cell's link and twin, dragged in three stages, which counts from
``write_enable`` and runs on writes only. ``sense_enable`` is meant to stay
low on a write, but where ``write_enable`` reaches the timer after the
replica bitline has tripped, as at fs_hot with the routed sequencer, it
fires and dout takes the written word. ``done`` clears the sequencer's
word-line, write and precharge-release registers, and the columns precharge
again once the replica word line is below 10% of vdd.

A clock edge with cs high that arrives while the previous access still
runs, or while its ``done`` is still high, starts no access. The sequencer
then raises ``late`` for the next cycle, and the processor must repeat the
access. On an edge refused because ``done`` is still high, the address and
data registers do take the new inputs, while the word line, write enable
and precharge stay off. ``late`` is registered at every edge and cleared by
rst_n, and the macro benches count every cycle that ends with it high as an
error. The completion margin in section 4 is the time left before the next
edge once the bitlines are restored and ``done`` is low, with the
sequencer's own delays taken off.

The address and data registers have no reset pin, so that the address
reaches the decoder before ``wordline_enable``. After a reset with the
clock stopped they hold unknown values until the first access, which is
harmless because the word line and write enable stay off until then.

The diagram below shows a fast-mode read followed by a write, one clock
period each. Edges are drawn in order, not to scale.

.. code-block:: text

   addr, we     ====X A, read ====================X B, write =====================
                       _________                     _________
   clk          ______|         |___________________|         |___________________
                          ______________                ______________
   precharge_n  _________|              |______________|              |___________
                             _________                     _________
   word line    ____________|         |___________________|         |_____________
                                 _________
   sense_enable ________________|         |_______________________________________
                                     _______                       ______
   done         ____________________|       |_____________________|      |________
   dout         ===================X word A ======================================

On a read the word line falls on the timer's decision, one gate chain after
``sense_enable``, and ``sense_enable`` ends when the columns' precharge
returns. On a write ``done`` follows the write-drag replica, and at fs_hot
dout also takes the written word.

4. Electrical characteristics
=============================

Every row of the specification is given below at each corner, from the
clean-clone run of ``.ci/run`` on 2026-12-26 (commit fc85f6a), which ended in
``SIGNOFF OPEN`` for the macro, with only the rows of ``signoff/pending``
failing, and ``SIGNOFF PASS`` for the tile, the sense amplifier and the column
I/O. Its figures are those of the run of commit f359c25 on 2026-12-25.
Signoff calls a figure schematic when any block of its deck is a
schematic. The column, supply, macro and model benches hold the drawn
column from the cells to dout as extracted (capacitance only): the tiles,
the column I/O and the sense amplifier. The sense_offset bench holds the
extracted amplifier, and the leakage bench the extracted tiles and column
I/O. The row decoder, the
timer and the buffers are still schematics, and the table's last but one
column marks those rows as from the extracted column. The column bench
simulates column 0 in full, and the other 15 columns as the gates and the
drawn blocks' wire that they hang on the shared lines. The rows of the
drawn blocks' own configurations simulate each block on its own. Read times run from the clock pin to dout crossing half the supply,
into 20 fF, and include the sequencer's clock-to-output from OpenSTA on the
routed block with its clock tree and extracted wiring, at each corner's
Liberty and without derate (1.054 ns at ss_cold, 0.944 ns at ss_hot and
fs_hot, 0.502 ns at tt and 0.336 ns at ff_hot). The completion margin takes
off the later of that delay and the write-to-output of ``write_enable`` and
the data (1.368, 1.279, 0.682 and 0.471 ns), and the routed
clear-to-output. Two figures in one cell are fast mode,
then robust mode.

.. include:: results.rst

4.1 Read waveform
-----------------

A fast-mode read at ss_cold is plotted below (``python3 doc/plots.py read``,
2026-12-25 at commit f359c25, the column bench's deck rerun on the drawn
column for its waveform). The deck runs the sequencer with no delay of its own, so the
routed clock-to-output comes on top of the times shown. The split is
taken when ``sense_enable`` rises. The word line falls on the timer's
decision, about 0.6 ns after sense enable, but by then the cell has
carried the low bitline nearly to ground, and that charge is part of the
supply current (*cirhold design failures*, section 6.4).

.. image:: read_ss_cold.png

4.2 Split against the offset
----------------------------

The fast-mode split at sense enable in the 40 mismatch samples at ss_cold and
ss_hot is plotted below against five times the sense amplifier's offset
sigma from the 40 samples of the same run on the extracted amplifier
(``python3 doc/plots.py split`` on the spec folder of the clean-clone run of
2026-12-25 at commit f359c25). The smallest split, 166.9 mV at ss_hot, is
13.1 offset sigmas against the larger sigma, that of ss_hot (12.74 mV,
against 11.07 mV at ss_cold), which the goal ``split_over_offset`` takes.
The ss_hot sigma is over the 12 mV that the amplifier was budgeted,
where its schematic gave 10.61 mV (*cirhold design failures*, section 9.6),
and the split at sense enable grew more than that with the drawn column.

.. image:: split_mismatch.png

4.3 Energy and leakage from the model
-------------------------------------

The model bench gives the energy of one 16-bit read and one 16-bit write,
and the hold leakage of the macro, from its block decks at each corner. The
figures below are from the model bench of the clean-clone run of
``.ci/run`` on 2026-12-25 (commit f359c25), on the drawn column.

.. list-table::
   :header-rows: 1

   * - Corner
     - Read energy (pJ)
     - Write energy (pJ)
     - Hold leakage (uA)
     - Model against column, fast (ns)
     - Model error, robust (%)
   * - tt
     - 14.0
     - 37.1
     - 0.078
     - 0.970 against 0.948
     - 1.25
   * - ss_cold
     - 11.0
     - 25.3
     - 0.0057
     - 1.364 against 1.355
     - 0.12
   * - ss_hot
     - 11.7
     - 34.0
     - 1.18
     - 1.363 against 1.318
     - 2.29
   * - ff_hot
     - 19.3
     - 57.5
     - 84.7
     - 0.816 against 0.788
     - 2.16
   * - fs_hot
     - 12.1
     - 39.5
     - 17.0
     - 1.214 against 1.182
     - 1.41

At tt the model's read and write energies are within 3.0% and 6.5% of the
column deck's blocks fed apart (13.63 and 34.83 pJ, column 0 counted 16
times), which the bench prints beside them, and within 2.4% and 6.2% of the
supply bench's charge per access at 1.80 V (13.71 and 34.95 pJ, section
4.4). The hold leakage is that of the blocks with the clock stopped, and
grows with temperature and the fast corner.

4.4 Supply current by block
---------------------------

The supply bench runs the whole macro at tt, 100 MHz, with writes and reads
alternating and every word starting at the inverse of the first value
written to it, so that every write flips all 16 bits. Each block draws from
its own source, and the bench integrates each source over every 10 ns cycle
of the window from 50 to 130 ns. The current and the charge of one access by
block are below, from the supply bench of the clean-clone run of ``.ci/run``
on 2026-12-25 (commit f359c25), with the drawn column. The blocks'
per-cycle charges add up to the supply figure within 0.08%.

.. list-table::
   :header-rows: 1

   * - Block
     - Current (mA)
     - Write (pC)
     - Read (pC)
   * - Array
     - 0.269
     - 5.38
     - 0.00
   * - Column I/O, precharge and write drivers
     - 0.606
     - 9.96
     - 2.16
   * - Sense amplifiers and output latches
     - 0.115
     - 0.02
     - 2.28
   * - Timer
     - 0.212
     - 2.09
     - 2.15
   * - Row decoder
     - 0.073
     - 0.82
     - 0.64
   * - Pin and sequencer buffers
     - 0.077
     - 1.15
     - 0.39
   * - Total
     - 1.353
     - 19.42
     - 7.62

Against the schematic column of commit b7d64c3 (1.163 mA, 17.11 pC a write
and 6.15 pC a read) the drawn column costs 2.3 pC more a write and 1.5 pC
more a read. The column I/O's larger precharge devices and enable gate,
the sense amplifier's larger tail and output stage, and the drawn blocks'
wire on the shared lines and the data lines take most of it.

The column I/O deck splits one column's charge on a column of 16 drawn
cells, through zero-volt sources on the block's bitlines, because the
extraction renumbers the block's devices and the supply bench can no longer
probe them. At tt (same run) one write and its precharge take 82 fC of
bitline restore, 426 fC through the write pull-ups and 148 fC of gate
drive, and the bitline is 43.9 fF (42.8 to 47.7 fF over the corners). The
row's limit of 0.5 mA is out of reach for this cell, whose write fights its
own restoring devices for the drag time that gives its critical charge
(*cirhold bit cell*, section 6).

5. Strike tolerance
===================

The figures below are from the same clean-clone run. The smallest critical
charge over the four storage nodes and both stored values, and the longest
return to within 10% of the rail after 100 fC, are
given below for each corner, for the schematic cell and for a cell inside
the extracted tile. A plain 6T cell with the same access and core devices is
the reference.

.. list-table::
   :header-rows: 1

   * - Corner
     - Critical charge, schematic
     - Critical charge, extracted
     - Recovery after 100 fC, extracted
     - Plain 6T critical charge
   * - tt
     - 197 fC
     - 250 fC
     - 1.02 ns
     - 51.1 fC
   * - ss_cold
     - 145 fC
     - 178 fC
     - 1.57 ns
     - 40.9 fC
   * - ss_hot
     - 226 fC
     - 368 fC
     - 1.42 ns
     - 42.8 fC
   * - ff_hot
     - 481 fC
     - 833 fC
     - 0.81 ns
     - 62.0 fC
   * - fs_hot
     - 229 fC
     - 379 fC
     - 1.22 ns
     - 46.8 fC

The critical charge of each storage node of cell xc01 in the extracted
tile, in both stored states, is plotted below against the plain 6T cell at
each corner (``python3 doc/plots.py strike`` on the tile's spec folder of
the same clean-clone run). A bar at 2000 fC is the top of the strike bench's
range, which that case held.

.. image:: strike_qcrit.png

6. Area
=======

Three blocks are drawn, each by its own Magic script at the column pitch of
17.19 um, and their areas below are the bounding boxes that their
configurations gave in the clean-clone run of commit f359c25, which hold the tap rows' implant, 0.125 um past the tile's
and the column I/O's edges. A column of tiles, its column I/O and its sense
amplifier abut in that order, with the bitlines running straight through on
metal4 and vss rails on every facing edge.

.. list-table::
   :header-rows: 1

   * - Block
     - Drawn size (um)
     - Area (um2)
     - Configuration
   * - 2 x 4 tile
     - 68.76 x 16.36
     - 1142.1
     - ``signoff/cirhold_tile.toml``
   * - Column I/O
     - 17.19 x 12.37
     - 217.1
     - ``signoff/cirhold_column_io.toml``
   * - Sense amplifier
     - 17.19 x 16.01
     - 275.2
     - ``signoff/cirhold_sense.toml``

The macro is not drawn as a whole. Its area is estimated below from the
drawn blocks at their pitch, from the routed sequencer of ``make flow``
(a 64.84 um square die at the stock flow's utilization), and, for the row
decoder, the timer and the buffers, from their transistor counts at the
density of the drawn column periphery (9.0 um2 a device, the column I/O's
and sense amplifier's 54 devices with fingers and dummies in 488 um2).

.. list-table::
   :header-rows: 1

   * - Part
     - Basis
     - Area (um2)
   * - Array, 16 x 16 cells
     - drawn cell pitch, 275.0 x 130.9 um
     - 35,997
   * - Column I/O and sense amplifier, 16 columns
     - drawn, 275.0 x 28.4 um
     - 7,806
   * - Row decoder (184 devices)
     - estimated
     - 1,660
   * - Timer (170 devices)
     - estimated
     - 1,530
   * - Pin and sequencer buffers (200 devices)
     - estimated
     - 1,810
   * - Sequencer
     - routed block, not placed in the macro
     - 4,204
   * - Total
     -
     - about 53,000

That is about 207 um2 a bit, 140.6 um2 of it in the array. The OpenRAM
SKY130 single-port 1 kB macro (``sky130_sram_1kbyte_1rw_32x256_8``) takes
13.05 um2 a bit, and 1.90 um2 a bit in its array, by the datasheet of that
macro, so this macro is about 16 times larger a bit and its array about 74
times. The cell is drawn under logic rules, where the foundry's 6T cell uses
its own SRAM rules, and most of its area is in the four links, whose lengths
of 3.5 and 2.4 um set the drag time that gives the cell its critical charge
(*cirhold bit cell*, section 4).

.. image:: tile_layout.png

The column I/O (left) and the sense amplifier (right) are drawn below, each
with its two sides mirrored about the column's centre line. The
amplifier's input pair and latch NMOS are two fingers a side with a
shorted dummy at each outer end, because the kit's generator draws no
dummies of its own.

.. image:: column_io_layout.png
   :width: 45%

.. image:: sense_layout.png
   :width: 45%

7. Crossing corners
===================

Each block's shortest bench was run once at seven crossings of process,
supply, temperature and passives on 2026-12-25 (``make crossings`` at commit
825c106, with the routed sequencer's delays of the nearest CI corner added).
Every binding row that was measured there was met. The worst figures are
below, and the run record "cirhold crossing corners, run record", section 3,
holds every figure with its command and time.

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst
     - Crossing
   * - Fast read
     - 2.217 ns
     - sf_cold (sf, 1.62 V, -40 C)
   * - Robust read
     - 2.376 ns
     - sf_cold
   * - Critical charge, schematic cell
     - 144.5 fC
     - sf_cold
   * - Recovery after 100 fC
     - 1.460 ns
     - sf_cold
   * - Held write
     - 2.601 ns
     - sf_hot (sf, 1.62 V, 125 C)
   * - Completion margin
     - 1.411 ns
     - sf_hot
   * - Word-line reset release margin
     - 5.970 ns
     - sf_cold
   * - Smallest fast-mode split
     - 122.2 mV
     - ff_low_hot (ff, 1.62 V, 125 C)
   * - Hold leakage per bit
     - 1.865 nA
     - ff_low_hot

The two passive crossings gave the same figures in every bench, because no
bench path holds a kit resistor or capacitor and the tile's extraction is
capacitance only, so the crossing of passives against transistors is not
covered.

8. Open items
=============

The macro's open items, with their figures where they exist, are listed in
``signoff/pending``.
