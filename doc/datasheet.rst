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
     - asynchronous reset of the sequencer, active low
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
     - last word read; a write leaves it unchanged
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
write. The decoder passes ``wordline_enable`` to the selected word line only
after a replica of its own predecode path. The timer's replica cells, copies
of the cell's access device and pull-down, sit on a sense word line that
skips that replica, so it leads the array's word line by about the delay of
the detector, latch and sense-enable driver. On a read the replica bitline
falls through one cell in robust mode or four in fast mode, its detector
sets a latch that drives ``sense_enable``, and the latch holds until the
columns' precharge returns, so the amplifiers reset while precharge drives
the bitlines. ``done`` follows a replica sense amplifier once it has
resolved. On a write ``sense_enable`` stays low and ``done`` follows a
replica of the cell's link and twin, dragged in three stages, which runs on
writes only. ``done`` clears the sequencer's word-line, write and
precharge-release registers, and the columns precharge again once the
replica word line is below 10% of vdd.

A clock edge with cs high that arrives while the previous access still
runs, or while its ``done`` is still high, starts no access. The sequencer
then raises ``late`` for the next cycle, and the processor must repeat the
access. ``late`` is registered at every edge and cleared by rst_n, and the
macro benches count every cycle that ends with it high as an error. The
completion margin in section 4 is the time left before the next edge once
the bitlines are restored and ``done`` is low, with the sequencer's own
delays taken off.

4. Electrical characteristics
=============================

The figures below are from ``signoff sim signoff/cirhold.toml BENCH --corner
CORNER`` on 2026-12-24, with column 0 and the array built from the extracted
tile and the other blocks as schematics (offset sigma from the clean-clone
run of ``.ci/run`` on the same day). Read times run from
the clock pin to dout crossing half the supply, into 20 fF, and include the
sequencer's clock-to-output delay from OpenSTA on the synthesized netlist.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Value
     - Limit
   * - Fast-mode read time
     - ss_hot, 1.62 V, 125 C
     - 2.07 ns
     - 3.5 ns
   * - Fast-mode read time
     - tt, 1.80 V, 27 C
     - 1.29 ns
     -
   * - Robust-mode read time
     - ss_cold, 1.62 V, -40 C
     - 2.24 ns
     - 6.0 ns
   * - Bitline split at sense enable, fast mode
     - fs_hot, smallest
     - 229 mV
     - 5 offset sigma
   * - Bitline split at sense enable, robust mode
     - fs_hot, smallest
     - 800 mV
     -
   * - Bitline above vdd
     - ff_hot, highest
     - 71 mV
     - 100 mV
   * - Completion margin to the next edge
     - ss_hot, fast mode
     - 0.87 ns
     - 0.5 ns
   * - Sense amplifier offset sigma
     - ss_cold, 40 samples
     - 7.09 mV
     -
   * - Array hold leakage per bit
     - ff_hot, 1.98 V, 125 C
     - 2.35 nA
     - 25 nA
   * - Supply current
     - tt, 100 MHz, writes and reads alternating, every write flipping 16 bits
     - 1.218 mA
     - 0.5 mA

The supply current by block is given below, from the supply deck that
``signoff sim signoff/cirhold.toml supply --corner tt`` wrote on 2026-12-24,
run with ngspice under signoff's settings, in which each block
draws from its own source and every word starts holding the inverse of the
first value written to it, so that every write flips all 16 bits.

.. list-table::
   :header-rows: 1

   * - Block
     - Current (mA)
   * - Array
     - 0.271
   * - Column I/O, precharge and write drivers
     - 0.507
   * - Sense amplifiers and output latches
     - 0.107
   * - Timer
     - 0.207
   * - Row decoder
     - 0.074
   * - Pin and sequencer buffers
     - 0.052
   * - Total
     - 1.218

5. Strike tolerance
===================

The smallest critical charge over the four storage nodes and both stored
values, and the longest return to within 10% of the rail after 100 fC, are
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

6. Area
=======

The drawn 2 x 4 tile is 68.76 by 16.36 um, and ``signoff run
signoff/cirhold_tile.toml`` gives its bounding box as 1142.1 um2. One cell
is 17.19 by 8.18 um (140.6 um2), most of it in the four links. An array of
32 tiles would take about 36,000 um2 before the periphery, which is an
estimate, because the array and the periphery are not drawn.

.. image:: tile_layout.png

7. Open items
=============

The macro's open items, with their figures where they exist, are listed in
``signoff/pending``.
