# cirhold

cirhold is a 16-word by 16-bit SRAM macro on SKY130 for the scratchpad of a
radiation-tolerant processor. Its 14-transistor bit cell splits each storage
node into an access copy and a twin joined by an always-on transmission gate,
with a restoring pull-up and pull-down on each twin, after *A novel SEU
tolerant SRAM data cell design* (Zhang, Zeng, Liang and Chen), Section 2. A
row decoder, precharge and write drivers, a StrongARM sense amplifier per
column and a replica-bitline timer with a fast and a robust tap surround the
array. A SystemVerilog access sequencer runs inside ngspice through d_cosim
and Verilator. Every analog block is a hand-written SPICE subcircuit of
`sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8` devices.

The `robust` pin selects the timer tap: 0 reads at 100 MHz, 1 at 50 MHz with
more bitline split. Supply is 1.62 to 1.98 V from -40 to 125 C.

```
 clk rst_n cs we robust addr[3:0] din[15:0]
   |                 |
 input buffers --> sequencer (SystemVerilog, d_cosim) --> output buffers
                      ^ done            | precharge_n, wordline_enable, write_enable, tap_long,
                      |                 | address[3:0], data[15:0], late (pin)
   timer <------------+--------+--------+-----------------+
  (replica bitline)   |        v                          v
     | sense_enable   |   row decoder --> wl[15:0] --> array 16 x 16 (32 tiles of 2 x 4 cells)
     v                |                                   | bl/blb[15:0]
  16 x sense amplifier <---- 16 x precharge, equalize and write driver
     |
  dout[15:0]
```

## Results

The figures below are from the clean-clone run of `.ci/run` on 2026-12-25
(commit b7d64c3, 57.8 minutes), which ended in `SIGNOFF OPEN` for
`signoff/cirhold.toml`, with only the supply row of `signoff/pending`
failing, and `SIGNOFF PASS` for `signoff/cirhold_tile.toml`. The datasheet
(`doc/datasheet.rst`, section 4) gives every row at every corner, generated
from that run's output by `doc/results_table.py`. The bit cell, column and
macro decks build column 0 and the array from the drawn 2 x 4 tile's
extraction (capacitance only), and the other blocks are schematics. The
strike figures are given both for the schematic cell and for cell xc01
inside the extracted tile. Read times run from the clock pin to dout0 into
20 fF and include the routed sequencer's OpenSTA clock-to-output delay of
its launch outputs (0.50 ns at tt, 1.05 ns at ss_cold). The completion
margin also takes off the later of that and the write-to-output, and the
clear-to-output. Two figures in one cell are fast mode, then robust mode.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | fs_hot | Status |
|---|---|---|---|---|---|---|---|
| Fast read, clock to dout (ns) | 3.5 | 1.42 | 2.36 | 2.23 | 1.10 | 2.09 | met |
| Robust read (ns) | 6.0 | 1.54 | 2.55 | 2.39 | 1.18 | 2.22 | met |
| Fast read, stretch (ns) | 2.5 | 1.42 | 2.36 | 2.23 | 1.10 | 2.09 | met |
| Bitline split at sense enable, fast (mV) | 600 | 152 | 138 | 138 | 146 | 115 | met |
| Bitline split at sense enable, robust (mV) | | 982 | 1107 | 842 | 871 | 701 | 4.62 times the largest fast split, goal 1.5 |
| Bitline above vdd, both modes (mV) | 100 | 64 | 50 | 56 | 74 | 60 | met |
| Completion margin to the next edge (ns) | 0.5 min | 4.08 | 1.59 | 0.76 | 4.69 | 1.42 | met |
| Word-line reset released before the next word line (ns) | 0 min | 7.33 / 7.20 | 5.77 / 5.59 | 6.00 / 5.81 | 7.93 / 7.83 | 6.44 / 6.30 | met |
| Critical charge, schematic cell (fC) | 100 min | 197 | 145 | 226 | 481 | 229 | met |
| Critical charge, extracted tile (fC) | 100 min | 250 | 178 | 368 | 833 | 379 | met |
| Recovery after 100 fC, schematic (ns) | 2.0 | 0.95 | 1.40 | 1.33 | 0.76 | 1.15 | met |
| Recovery after 100 fC, extracted tile (ns) | 2.0 | 1.02 | 1.58 | 1.42 | 0.81 | 1.22 | met |
| Critical charge, stretch (fC) | 1000 min | | | | | | missed at every corner |
| Plain 6T critical charge, same devices (fC) | reference | 51.1 | 40.9 | 42.8 | 62.0 | 46.8 | reference |
| Checkerboard and inverse, fast mode, 100 MHz (errors) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| Checkerboard, robust mode, 50 MHz (errors) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| Address-unique words, fast mode (errors) | 0 | 0 | | | | | met |
| Model fast-mode access against the transistors (%) | 15 | 1.01 | 0.08 | 2.49 | 3.03 | 1.36 | met |
| Unselected word line, address 0.15 ns late (mV) | 300 | 3.1 | 2.9 | 2.7 | 9.7 | 3.0 | met |
| Array hold leakage per bit (nA) | 25 | | | | 2.35 | | met |
| Supply current, 100 MHz, writes and reads alternating, every write flipping 16 bits (mA) | 0.5 | 1.163 | | | | | out of reach after four attempts |

The mismatch and logic figures of the same run are below.

| Row | Limit | Figure | Status |
|---|---|---|---|
| Column failures, 40 mismatch samples at ss_cold and ss_hot, both modes (count) | 0 | 0 | met |
| Smallest split at sense enable in mismatch (mV) | | 85.5 at ss_cold | split over sigma 8.1, goal 5 |
| Sense amplifier offset sigma, 40 samples (mV) | | 9.30 at ss_cold, 10.61 at ss_hot | |
| Sequencer bench around the model (failures) | 0 | 0 of 2,163 checks | met |
| Unknown sequencer outputs after reset (count) | 0 | 0 | met |

The supply bench splits the 1.163 mA into 17.11 pC a write and 6.15 pC a
read (`doc/datasheet.rst`, section 4.4). A write of 16 flipped cells takes
13.7 pC in the array and the column I/O, because the cell fights its own
restoring devices for the drag time that gives its critical charge, so the
0.5 mA limit is out of reach for this cell (`doc/cell.rst`, section 6).

The drawn tile is 68.76 by 16.36 um, 17.19 by 8.18 um a cell (140.6 um2),
and the sign-off run gives its bounding box as 1142.1 um2. A 16 by 16 array
of 32 tiles would take about 36,000 um2 before the periphery, which is an
estimate and not drawn.

The sequencer's routed figures below are from `make clock-to-output` on
2026-12-25, which runs the stock flow (`make flow`) first. The flow places
the synthesized netlist with its ports unbuffered, builds a clock tree on
`clk` for the data and `write_enable` registers, leaves `launch_clk` (the
precharge-release, word-line, tap and address registers) as a net of one
stage from the macro's clock buffer, routes the block and extracts it.
OpenSTA then times it at `ss_n40C_1v60`, `ss_100C_1v60` and `ff_n40C_1v95`,
one Liberty at a time, with a 5% derate, and each figure is the worst of the
three. The same routed block, timed without the derate at each corner's
Liberty, gives the clock-to-output, write-to-output and clear-to-output that
the read times and completion margins add.

| Row | Limit | Routed | Status |
|---|---|---|---|
| Setup slack (ns) | 0 min | 0.043 at ss_n40C_1v60 | met at the fourth attempt |
| Hold slack (ns) | 0 min | 0.176 | met |
| Routing and antenna violations (count) | 0 | 0 | met |
| Recovery slack of `done` (ns) | 0 min | 0.340 | met |
| Removal slack of `done` (ns) | 0 min | 0.557 | met |
| Address skew margin, 0.15 ns less the skew (ns) | 0 min | 0.091 (skew 0.060) | met |
| Data skew margin, lateness the write driver covers less the skew to `write_enable` (ns) | 0 min | 0.051 (skew 0.119) | met |

The routed delays at each corner are below. Clock to output is the latest
launch output (precharge release, word line, tap, address), write to output
the latest of `write_enable` and the data.

| Corner | Liberty | Clock to output (ns) | Write to output (ns) | Clear to output (ns) |
|---|---|---|---|---|
| ss_cold | ss_n40C_1v60 | 1.054 | 1.368 | 0.842 |
| ss_hot, fs_hot | ss_100C_1v60 | 0.944 | 1.279 | 0.799 |
| tt | tt_025C_1v80 | 0.502 | 0.682 | 0.402 |
| ff_hot | ff_100C_1v95 | 0.336 | 0.471 | 0.268 |

The real-number model (`model/cirhold_model.sv`) takes one parameter set a
corner from the `model` bench, which simulates the buffers, decoder and timer
with extracted word-line tiles, a bitline of extracted tiles with its column
and sense amplifier, and the sense amplifier alone at three splits. The bench
compares the model's fast-mode access, less the sequencer's clock-to-output
that both sums share, with a nominal run of the column bench at the same
corner. At tt (`make model-params`, 2026-12-25) the model gives 0.932 ns
against the column's 0.922 ns, 1.0% apart, and 1.041 ns against 1.037 ns in
robust mode. Its energy of a write and of a read, 31.29 and 11.67 pJ, is
within 2.6% and 4.2% of the column deck's blocks fed apart (30.49 and
11.19 pJ, column 0 counted 16 times), which the bench prints beside it, and
within 1.6% and 5.4% of the supply bench's 17.11 and 6.15 pC a write and a
read at 1.80 V (30.80 and 11.07 pJ). Its bitline split is larger than the
column's (385 mV against 152 mV at tt), because the slope is taken with the
word line fully up, and it is not used by any row. The committed typical set
`model/params/tt.params` is generated by that command, and the model bench of
the clean-clone run of commit b7d64c3 wrote the same set.

The sequencer's self-checking bench (`bench/logic_bench.sv`, `make
logic-bench`) runs the sequencer RTL around the model with the typical set,
at 100 MHz in fast mode and 50 MHz in robust mode, with reset, a mode change,
chip select low, address and data changing at the edge and two late `done`
cases. It made 2,163 checks with 0 failures on 2026-12-25. The Icarus reset test
(`make logic-reset`) runs on the RTL, not on the routed netlist.

## Run time

A sign-off run has 60 minutes on the 8 cores of the CI machine, that is
28,800 CPU seconds. A whole-macro simulation holds 4.0 GB of the machine's
24 GB, so at most five of them can run at once, and `signoff run` takes one
`-j` for every bench, so it runs at `-j 5`, with the tile's configuration
beside it at `-j 2`. Five column runs side by side already fill the memory
bandwidth: at eight they took 85 to 100 s each against 59 s at five, so a
higher `-j` would not help. It starts the runs in the order of the rows, so
the whole-macro runs come last, and it reruns each planted fault on one core
after the spec. The plan below gives each bench's runs and their wall time
as ngspice reported it, from the clean-clone run of `.ci/run` on 2026-12-25
(commit b7d64c3), in which five to seven simulations shared the machine.

| Bench | Runs | Made up of | Seconds a run | Seconds |
|---|---|---|---|---|
| column | 170 | 5 corners in 2 modes, 40 samples at ss_cold and ss_hot in 2 modes | 34 to 63, mean 45 | 7,595 |
| sense_offset | 80 | 40 samples at ss_cold and ss_hot | about 1 | about 80 |
| strike, and strike under the planted fault | 10 | 5 corners each | about 11 | about 110 |
| leakage | 1 | ff_hot | 24 | 24 |
| rowdec | 5 | 5 corners | 9 | 47 |
| supply | 1 | tt, fast mode | 514 | 514 |
| macro, fast mode | 5 | 5 corners | 635 to 699 | 3,404 |
| macro, robust mode | 5 | 5 corners | 390 to 453 | 2,186 |
| macro_unique | 1 | tt, fast mode | 318 | 318 |
| Drawn tile, strike on the extracted tile | 5 | 5 corners, beside the macro's run on two cores | about 64 | about 320 |
| stock flow and routed timing, run once by `make clock-to-output` before sign-off, whose figures the logic_flow bench prints | 1 | two threads | about 70 | about 70 |
| model, block decks and two nominal column runs, on two threads | 5 | 5 corners | 100 to 137 of CPU | 572 |
| column under the swapped-tap fault | 5 | 5 corners, fast mode, one after another | 43 | 217 |
| `make sim`, the typical column runs before `make test` | 2 | tt, both modes | about 50 | about 100 |
| logic_bench, logic_reset, and logic_bench under its fault | 3 | Icarus | under 5 | under 15 |

That is about 15,600 seconds of simulation, and the run took 15,670 s of
CPU in all, 54% of the budget, but runs in row order leave cores idle at
the end. The run took 57.8 minutes (3,468 s) from the package install to
the printed open items, inside the 60-minute target. Its column phase took
about 26 minutes, the supply, whole-macro and model runs about 25, with the
address-unique run at their end, and the planted faults' reruns after them
about 4. An earlier clean-clone run of the same day (commit eb62311) took
61.5 minutes with the same plan and failed on the model bench (*cirhold
design failures*, section 5.8), so the margin under 60 minutes is small.

The decks' simulator tolerances and time-step limit, the trials that chose
them and the CPU of whole-macro runs made alone are given in *cirhold
simulator settings*, sections 1 to 5.

## Commands

The two commands below build everything they need and run on a fresh
machine that has the tools listed in the next section.

| Command | Does |
|---|---|
| `make sim` | builds the sequencer's d_cosim library, its clock-to-output tables and the drawn blocks' layouts, then runs the typical-corner column bench in fast and robust mode and prints its figures |
| `make test` | checks the generated netlists and decks against their scripts, builds the drawn blocks' layouts, runs the tests of the project's measurement scripts, and runs `signoff run` on `signoff/cirhold.toml` and on the drawn blocks' own configurations, `signoff/cirhold_tile.toml`, `signoff/cirhold_sense.toml` and `signoff/cirhold_column_io.toml` |

`make crossings` runs each block's shortest bench once at the crossing
corners, outside CI, and its record is `doc/crossings.rst`.

`make model-params` runs the model bench at tt and writes the model's
typical parameter set, and `make logic-bench` runs the sequencer's bench
around the model.

`python3 doc/plots.py read`, `split` and `strike` draw the datasheet's
plots, and `python3 doc/results_table.py` writes its results table, from a
sign-off run's output (`--runs` and `--folder` name it). They need
matplotlib, which `.ci/run` does not install, because CI does not run them.

`make flow` takes the sequencer through the stock OpenROAD flow under
`build/flow/` and prints its routed figures, as the `logic_flow` bench does.

`signoff` is the project's sign-off tool and is needed to run both. Only a
last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failing item is on the list of open items in `signoff/pending`, which
`.ci/run` prints.

## Tools

The project needs ngspice 45 with XSPICE and its `vlnggen` script, Verilator,
Icarus Verilog, Yosys, OpenSTA (`sta`), Magic, Netgen, KLayout, Python 3 with
pytest, the sky130A PDK under `$PDK_ROOT`, OpenROAD-flow-scripts under
`$FLOW_HOME`, and `signoff`. `.ci/run` installs the Debian and Python
packages and stops if one of the other tools is missing.

## Repository

| Folder | Holds |
|---|---|
| netlist/ | one SPICE subcircuit a block; `make_netlists.py`, `make_rowdec.py`, `make_buffers.py` and `make_tile.py` type the array, top, decoder, buffers and tile schematic |
| layout/ | the Magic scripts that draw the 2 x 4 tile, the sense amplifier and the column I/O, and the generator of their pictures (`plot_layout.py`) |
| rtl/ | the sequencer, its d_cosim wrapper and its ngspice view |
| bench/ | ngspice decks, the strike bench, the cell candidate script, the read-time script; `make_decks.py` types the column, macro, supply, leakage and column I/O decks |
| model/ | the real-number model, its figures top and its generated typical parameter set |
| flow/ | synthesis and clock-to-output scripts, the stock-flow script with its settings, constraints and routed-timing script |
| signoff/ | the sign-off configurations, the limits copies and the open items |
| tests/ | tests of the project's measurement scripts, their cases and the planted faults |
| doc/ | cell note, design review table, design failures, crossings record, datasheet, simulator settings (`simulation.rst`), pictures of the drawn blocks |
