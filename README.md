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
(commit ed24495, 53.4 minutes), which ended in `SIGNOFF OPEN` for
`signoff/cirhold.toml`, with only the rows of `signoff/pending` failing, and
`SIGNOFF PASS` for `signoff/cirhold_tile.toml`. The datasheet
(`doc/datasheet.rst`, section 4) gives every row at every corner, generated
from that run's output by `doc/results_table.py`. The bit cell, column and
macro decks build column 0 and the array from the drawn 2 x 4 tile's
extraction (capacitance only), and the other blocks are schematics. The
strike figures are given both for the schematic cell and for cell xc01
inside the extracted tile. Read times run from the clock pin to dout0 into
20 fF and include the routed sequencer's OpenSTA clock-to-output delay, with
its clock tree and extracted wiring (0.73 ns at tt, 1.47 ns at ss_cold). The
completion margin also takes off its clear-to-output delay.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | fs_hot | Status |
|---|---|---|---|---|---|---|---|
| Fast read, clock to dout (ns) | 3.5 | 1.62 | 2.73 | 2.61 | 1.25 | 2.48 | met |
| Robust read (ns) | 6.0 | 1.74 | 2.91 | 2.76 | 1.33 | 2.60 | met |
| Fast read, stretch (ns) | 2.5 | 1.62 | 2.73 | 2.61 | 1.25 | 2.48 | missed at ss_cold and ss_hot (stretch) |
| Bitline split at sense enable, fast (mV) | 600 | 296 | 285 | 267 | 283 | 228 | met |
| Bitline split at sense enable, robust (mV) | | 1116 | 1226 | 953 | 1003 | 792 | 2.67 times the largest fast split, goal 1.5 |
| Bitline above vdd, both modes (mV) | 100 | 62 | 48 | 55 | 73 | 59 | met |
| Completion margin to the next edge (ns) | 0.5 min | 4.13 | 1.67 | 0.83 | 4.71 | 1.45 | met |
| Critical charge, schematic cell (fC) | 100 min | 197 | 145 | 226 | 481 | 229 | met |
| Critical charge, extracted tile (fC) | 100 min | 250 | 178 | 368 | 833 | 379 | met |
| Recovery after 100 fC, schematic (ns) | 2.0 | 0.95 | 1.40 | 1.33 | 0.76 | 1.15 | met |
| Recovery after 100 fC, extracted tile (ns) | 2.0 | | 1.57 at worst | | | | met |
| Critical charge, stretch (fC) | 1000 min | | | | | | missed at every corner |
| Plain 6T critical charge, same devices (fC) | reference | 51.1 | 40.9 | 42.8 | 62.0 | 46.8 | reference |
| Checkerboard and inverse, fast mode, 100 MHz (errors) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| Checkerboard, robust mode, 50 MHz (errors) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| Address-unique words, fast mode (errors) | 0 | 0 | | | | | met |
| Model fast-mode access against the transistors (%) | 15 | 2.18 | 0.48 | 2.47 | 2.87 | 2.53 | met |
| Unselected word line, address 0.15 ns late (mV) | 300 | 3.1 | 2.3 | 2.8 | 10.4 | 2.9 | met |
| Array hold leakage per bit (nA) | 25 | | | | 2.35 | | met |
| Supply current, 100 MHz, writes and reads alternating, every write flipping 16 bits (mA) | 0.5 | 1.232 | | | | | missed after attempt 3 (best 1.163, not adopted) |

The mismatch and logic figures of the same run are below.

| Row | Limit | Figure | Status |
|---|---|---|---|
| Column failures, 40 mismatch samples at ss_cold and ss_hot, both modes (count) | 0 | 0 | met |
| Smallest split at sense enable in mismatch (mV) | | 206.5 at ss_hot | split over sigma 26, goal 5 |
| Sense amplifier offset sigma, 40 samples (mV) | | 7.09 at ss_cold, 8.00 at ss_hot | |
| Sequencer bench around the model (failures) | 0 | 0 of 2,163 checks | met |
| Unknown sequencer outputs after reset (count) | 0 | 0 | met |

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
`model/params/tt.params` is generated by that command.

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
the whole-macro runs come last. The plan below gives each bench's runs and
their CPU time as ngspice reported it. The sense, strike, leakage and decoder
figures are from the clean-clone run of `.ci/run` on 2026-12-24 (commit
c97f9ad). The column and macro figures are from `signoff sim` runs on
2026-12-25 with the decks' present tolerances, at ss_hot, the slowest
corner, with four to six simulations sharing the machine, and the other
corners are counted at the same cost.

| Bench | Runs | Made up of | CPU s a run | CPU s |
|---|---|---|---|---|
| column | 170 | 5 corners in 2 modes, 40 samples at ss_cold and ss_hot in 2 modes | about 44 | about 7,500 |
| sense_offset | 80 | 40 samples at ss_cold and ss_hot | about 2 | about 170 |
| strike, and strike under the planted fault | 10 | 5 corners each | about 12 | about 120 |
| leakage | 1 | ff_hot | 14 | 14 |
| rowdec | 5 | 5 corners | 9 | 46 |
| supply | 1 | tt, fast mode | 422 | 422 |
| macro, fast mode | 5 | 5 corners | about 700 (695 at ss_hot) | about 3,500 |
| macro, robust mode | 5 | 5 corners | about 430 (428 at ss_hot) | about 2,150 |
| macro_unique | 1 | tt, fast mode | about 350 (331 s of transient) | about 350 |
| Drawn tile, strike on the extracted tile | 5 | 5 corners, beside the macro's run on two cores | about 60 | about 300 |
| stock flow and routed timing, run once by `make clock-to-output` before sign-off (2026-12-25, 77 s), whose figures the logic_flow bench prints | 1 | two threads | 100 | 100 |
| model, block decks and two nominal column runs (`signoff sim`, 2026-12-25) | 5 | 5 corners | 130 to 180 | about 750 |
| column under the swapped-tap fault | 5 | 5 corners, fast mode | about 50 | about 250 |
| logic_bench, logic_reset, and logic_bench under its fault | 3 | Icarus | under 5 | under 15 |

That is about 15,700 CPU seconds, 55% of the budget, but runs in row order
leave cores idle at the end. The clean-clone run of `.ci/run` on 2026-12-25
(commit 3fc2061, empty HOME, 8 cores) took 59.4 minutes (3,562 s) in all,
inside the 60-minute target with little to spare. Its column phase took
about 29 minutes, the supply and whole-macro runs about 21, and the
address-unique run, which follows the model and logic rows, ran nearly alone
at the end for 6 minutes, with the planted faults' reruns after it for 3. A
second clean-clone run of the same kind on commit 5cbd8b5, whose model bench
takes its column loads from the deck generator, took 54.4 minutes (3,261 s)
and gave every figure of both configurations unchanged to the last digit.
The clean-clone run on commit ed24495, with the routed sequencer and the
timer's faster precharge release, took 53.4 minutes (3,202 s). For part of
it a single-thread simulation outside CI shared the machine.

The decks' simulator tolerances and time-step limit, the trials that chose
them and the CPU of whole-macro runs made alone are given in *cirhold
simulator settings*, sections 1 to 5.

## Commands

The two commands below build everything they need and run on a fresh
machine that has the tools listed in the next section.

| Command | Does |
|---|---|
| `make sim` | builds the sequencer's d_cosim library, its clock-to-output tables and the tile's layout, then runs the typical-corner column bench in fast and robust mode and prints its figures |
| `make test` | checks the generated netlists and decks against their scripts, builds the tile's layout, runs the tests of the project's measurement scripts, and runs `signoff run` on `signoff/cirhold.toml` and `signoff/cirhold_tile.toml` |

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
| layout/ | the Magic script that draws the 2 x 4 tile, and the generator of its picture |
| rtl/ | the sequencer, its d_cosim wrapper and its ngspice view |
| bench/ | ngspice decks, the strike bench, the cell candidate script, the read-time script; `make_decks.py` types the column, macro, supply and leakage decks |
| model/ | the real-number model, its figures top and its generated typical parameter set |
| flow/ | synthesis and clock-to-output scripts, the stock-flow script with its settings, constraints and routed-timing script |
| signoff/ | the sign-off configuration, the limits copy and the open items |
| tests/ | tests of the project's measurement scripts, their cases and the planted faults |
| doc/ | cell note, design review table, design failures, crossings record, datasheet, simulator settings (`simulation.rst`), tile picture |
