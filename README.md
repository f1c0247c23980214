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
(commit f359c25, 52.7 minutes), which ended in `SIGNOFF OPEN` for
`signoff/cirhold.toml`, with only the supply row of `signoff/pending`
failing, and `SIGNOFF PASS` for `signoff/cirhold_tile.toml`,
`signoff/cirhold_sense.toml` and `signoff/cirhold_column_io.toml`. The datasheet
(`doc/datasheet.rst`, section 4) gives every row at every corner, generated
by `doc/results_table.py` from the output of the clean-clone run of commit
fc85f6a on 2026-12-26, which gave the same figures. The column, macro,
supply and model decks hold the drawn column from the cells to dout as
extracted (capacitance only): the 2 x 4 tiles, the column I/O and the sense
amplifier. The row decoder, the timer and the buffers are still schematics.
The strike figures are given both for the schematic cell and for cell xc01
inside the extracted tile. Read times run from the clock pin to dout0 into
20 fF and include the routed sequencer's OpenSTA clock-to-output delay of
its launch outputs (0.50 ns at tt, 1.05 ns at ss_cold). The completion
margin also takes off the later of that and the write-to-output, and the
clear-to-output. Two figures in one cell are fast mode, then robust mode.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | fs_hot | Status |
|---|---|---|---|---|---|---|---|
| Fast read, clock to dout (ns) | 3.5 | 1.46 | 2.41 | 2.26 | 1.12 | 2.13 | met |
| Robust read (ns) | 6.0 | 1.57 | 2.60 | 2.42 | 1.21 | 2.26 | met |
| Fast read, stretch (ns) | 2.5 | 1.46 | 2.41 | 2.26 | 1.12 | 2.13 | met |
| Bitline split at sense enable, fast (mV) | 600 | 241 | 232 | 208 | 256 | 183 | met |
| Bitline split at sense enable, robust (mV) | | 1033 | 1172 | 875 | 945 | 735 | 2.87 times the largest fast split, goal 1.5 |
| Bitline above vdd, both modes (mV) | 100 | 77 | 65 | 70 | 84 | 69 | met |
| Completion margin to the next edge (ns) | 0.5 min | 4.16 | 1.74 | 0.83 | 4.72 | 1.52 | met |
| Word-line reset released before the next word line (ns) | 0 min | 7.24 / 7.11 | 5.65 / 5.44 | 5.86 / 5.68 | 7.85 / 7.75 | 6.32 / 6.18 | met |
| Critical charge, schematic cell (fC) | 100 min | 197 | 145 | 226 | 481 | 229 | met |
| Critical charge, extracted tile (fC) | 100 min | 250 | 178 | 368 | 833 | 379 | met |
| Recovery after 100 fC, schematic (ns) | 2.0 | 0.95 | 1.40 | 1.33 | 0.76 | 1.15 | met |
| Recovery after 100 fC, extracted tile (ns) | 2.0 | 1.02 | 1.58 | 1.42 | 0.81 | 1.22 | met |
| Critical charge, stretch (fC) | 1000 min | | | | | | missed at every corner |
| Plain 6T critical charge, same devices (fC) | reference | 51.1 | 40.9 | 42.8 | 62.0 | 46.8 | reference |
| Checkerboard and inverse, fast mode, 100 MHz (errors) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| Checkerboard, robust mode, 50 MHz (errors) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| Address-unique words, fast mode (errors) | 0 | 0 | | | | | met |
| Model fast-mode access against the transistors (%) | 15 | 2.26 | 0.68 | 3.44 | 3.58 | 2.72 | met |
| Unselected word line, address 0.15 ns late, every bit changing (mV) | 300 | 3.1 | 2.9 | 2.7 | 9.7 | 3.0 | met |
| Array hold leakage per bit (nA) | 25 | | | | 2.17 | | met |
| Supply current, 100 MHz, writes and reads alternating, every write flipping 16 bits (mA) | 0.5 | 1.353 | | | | | out of reach after four attempts |
| Drawn sense amplifier, sense_enable to dout, 150 mV split (ns) | 0.40 | 0.241 | 0.335 | 0.361 | 0.200 | 0.322 | met |
| Drawn column I/O, precharge_n to the written-low bitline at 90% (ns) | 0.50 | 0.292 | 0.428 | 0.356 | 0.228 | 0.300 | met |

The mismatch and logic figures of the same run are below.

| Row | Limit | Figure | Status |
|---|---|---|---|
| Column failures, 40 mismatch samples at ss_cold and ss_hot, both modes (count) | 0 | 0 | met |
| Smallest split at sense enable in mismatch (mV) | | 166.9 at ss_hot | split over sigma 13.1, goal 5 |
| Sense amplifier offset sigma, 40 samples on the extracted amplifier (mV) | | 11.07 at ss_cold, 12.74 at ss_hot | |
| Sequencer bench around the model (failures) | 0 | 0 of 2,163 checks | met |
| Unknown sequencer outputs after reset (count) | 0 | 0 | met |

The supply bench splits the 1.353 mA into 19.42 pC a write and 7.62 pC a
read (`doc/datasheet.rst`, section 4.4). A write of 16 flipped cells takes
15.3 pC in the array and the column I/O, because the cell fights its own
restoring devices for the drag time that gives its critical charge, so the
0.5 mA limit is out of reach for this cell (`doc/cell.rst`, section 6).

Three blocks are drawn at the column pitch of 17.19 um: the 2 x 4 tile
(1142.1 um2, 140.6 um2 a cell), the column I/O (217.1 um2) and the sense
amplifier (275.2 um2), each with its own configuration, whose DRC, LVS and
block row pass (areas from the same clean-clone run). The macro is estimated at about 53,000 um2, 207 um2 a bit,
with the decoder, timer and buffers estimated from their transistor counts
(`doc/datasheet.rst`, section 6). The OpenRAM SKY130 1 kB macro takes
13.05 um2 a bit by its datasheet.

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
| Address skew margin against the every-bit case, 0.15 ns less the skew (ns) | 0 min | 0.091 (skew 0.060) | met |
| Data skew margin, lateness the write driver covers less the skew to `write_enable` (ns) | 0 min | 0.051 (skew 0.119) | met |

A single falling address bit is covered for less, and 0.15 ns late it
raises the old row at ff_hot and tt.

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
corner. At tt (`make model-params`, 2026-12-25) the model gives 0.970 ns
against the column's 0.948 ns, 2.3% apart, and 1.076 ns against 1.063 ns in
robust mode. Its energy of a write and of a read, 37.11 and 14.04 pJ, is
within 6.5% and 3.0% of the column deck's blocks fed apart (34.83 and
13.63 pJ, column 0 counted 16 times), which the bench prints beside it, and
within 6.2% and 2.4% of the supply bench's 19.42 and 7.62 pC a write and a
read at 1.80 V (34.95 and 13.71 pJ). Its bitline split is larger than the
column's (536 mV against 241 mV at tt), because the slope is taken with the
word line fully up, and it is not used by any row. The committed typical set
`model/params/tt.params` is generated by that command on the drawn column,
and the model bench of the clean-clone run of commit f359c25 wrote the same
set.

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
`-j` for every bench, so it runs at `-j 5`. The drawn blocks' own
configurations (tile, sense amplifier, column I/O) run one after another at
`-j 2` beside it. Five column runs side by side already fill the memory
bandwidth: at eight they took 85 to 100 s each against 59 s at five, so a
higher `-j` would not help. It starts the runs in the order of the rows, so
the whole-macro runs come last, and it reruns each planted fault on one core
after the spec. The plan below gives each bench's runs and their wall time
as ngspice reported it, from the clean-clone run of `.ci/run` on 2026-12-25
(commit f359c25), in which five to seven simulations shared the machine.
Figures marked "about" were not broken out of that run and are those of the
run of commit b7d64c3, whose decks for those benches were the same.

| Bench | Runs | Made up of | Seconds a run | Seconds |
|---|---|---|---|---|
| column | 170 | 5 corners in 2 modes, 40 samples at ss_cold and ss_hot in 2 modes | 30 to 62, mean 42 | 7,068 |
| sense_offset | 80 | 40 samples at ss_cold and ss_hot | about 1 | about 80 |
| strike, and strike under the planted fault | 10 | 5 corners each | about 11 | about 110 |
| leakage | 1 | ff_hot | 22 | 22 |
| rowdec | 5 | 5 corners | 9 | 47 |
| supply | 1 | tt, fast mode | 430 | 430 |
| macro, fast mode | 5 | 5 corners | 562 to 653 | 3,096 |
| macro, robust mode | 5 | 5 corners | 364 to 408 | 1,968 |
| macro_unique | 1 | tt, fast mode | 300 | 300 |
| Drawn tile, strike on the extracted tile | 5 | 5 corners, beside the macro's run on two cores | about 70 | 180 of wall time |
| Drawn sense amplifier, its row and DRC, LVS and extraction | 5 | 5 corners, after the tile's on the same two cores | about 2 | 7 of wall time |
| Drawn column I/O, its row on 16 drawn cells, DRC, LVS, extraction and the planted layout fault | 5 | 5 corners, after the sense amplifier's | about 85 | 217 of wall time |
| stock flow and routed timing, run once by `make clock-to-output` before sign-off, whose figures the logic_flow bench prints | 1 | two threads | about 70 | about 70 |
| model, block decks and two nominal column runs, on two threads | 5 | 5 corners | 101 to 118 of CPU | 543 |
| column under the swapped-tap fault | 5 | 5 corners, fast mode, one after another | 32 | 159 |
| `make sim`, the typical column runs before `make test` | 2 | tt, both modes | about 50 | about 100 |
| logic_bench, logic_reset, and logic_bench under its fault | 3 | Icarus | under 5 | under 15 |

The macro's configuration took 2,885 s for its rows and 164 s for its
planted faults, and the whole run took 52.7 minutes (3,159 s) from the
package install to the printed open items, with 14,410 s of CPU in all, 50%
of the budget. The three block configurations ended well inside the
macro's run. The drawn column adds 14 devices a column (fingers and the
amplifier's dummies), and the macro runs were still a little shorter than in
the run of commit b7d64c3 (57.8 minutes), so the run time moves by a few
minutes from run to run with the machine's load.

The clean-clone runs of 2026-12-26 met slower machines. The run of commit
d5345b5 took 99.4 minutes, with fast-mode macro runs of 1,050 to 1,131 s,
and its supply run reached its time-out. The time-outs of the supply and
column I/O benches were then raised (*cirhold design failures*, section
5.9). The run of commit fc85f6a took 72.9 minutes (19,895 s of CPU, 69% of
the budget), with fast-mode macro runs of 723 to 832 s and column runs of
44 to 91 s. Both are over the 60 minutes planned and inside CI's 120.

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
sign-off run's output (`--run` and `--folder` name it). They need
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
