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
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V

3. Operation
============

On a rising clock edge with cs high, the sequencer registers the inputs,
releases precharge and raises ``wordline_enable``, and ``write_enable`` for a
write. The decoder passes ``wordline_enable`` to the selected word line only
after a replica of its own predecode path. The timer's replica word line
rises with it and its replica cells discharge a replica bitline. On a read
the detector sets a latch that holds ``sense_enable`` until precharge is next
released, and ``done`` follows a replica sense amplifier once it has
resolved. On a write ``sense_enable`` stays low and ``done`` follows a replica
of the cell's link and twin, dragged in three stages, so the word-line pulse
tracks the time that the cell needs to write its twins. ``done`` clears the
sequencer's word-line, write and precharge-release registers, and the
columns precharge again once the replica word line is below 10% of vdd.

A clock edge that arrives while an access is still running is ignored. At
100 MHz every access, writes included, ends within the cycle at each corner
that was simulated.

4. Electrical characteristics
=============================

The figures below are schematic simulations with estimated wire loads, from
``signoff sim signoff/cirhold.toml BENCH --corner CORNER`` on 2026-12-24 (offset sigma from the
sign-off run of ``.ci/run``). Read
times run from the clock pin to dout crossing half the supply, into 20 fF, and
include the sequencer's clock-to-output delay from OpenSTA on the synthesized
netlist.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Value
     - Limit
   * - Fast-mode read time
     - ss_cold, 1.62 V, -40 C
     - 2.57 ns
     - 3.5 ns
   * - Fast-mode read time
     - tt, 1.80 V, 27 C
     - 1.65 ns
     -
   * - Robust-mode read time
     - ss_hot, 1.62 V, 125 C
     - 2.75 ns
     - 6.0 ns
   * - Bitline split at sense enable
     - ss_hot, fast mode
     - 1.60 V
     - 5 offset sigma
   * - Sense amplifier offset sigma
     - ss_cold, 40 samples
     - 7.09 mV
     -
   * - Array hold leakage per bit
     - ff_hot, 1.98 V, 125 C
     - 2.38 nA
     - 25 nA

5. Strike tolerance
===================

The smallest critical charge over the four storage nodes and both stored
values, and the longest return to within 10% of the rail after 100 fC, are
given below for each corner. A plain 6T cell with the same access and core
devices is the reference.

.. list-table::
   :header-rows: 1

   * - Corner
     - Critical charge
     - Recovery after 100 fC
     - Plain 6T critical charge
   * - tt
     - 317 fC
     - 1.08 ns
     - 51.1 fC
   * - ss_cold
     - 203 fC
     - 1.67 ns
     - 40.9 fC
   * - ss_hot
     - 488 fC
     - 1.52 ns
     - 42.8 fC
   * - ff_hot
     - 1104 fC
     - 0.85 ns
     - 62.0 fC
   * - fs_cold
     - 209 fC
     - 1.37 ns
     - 45.4 fC

6. Area
=======

The tile is not drawn yet, so no area is given. The 14 devices of one cell
have about 59 um2 of gate area, which sets a lower bound well above the
plan's 20 um2 per cell.

7. Open items
=============

The macro's open items, with their figures where they exist, are listed in
``signoff/pending``.
