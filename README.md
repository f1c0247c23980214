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
                      |                 | address[3:0], data[15:0]
   timer <------------+--------+--------+-----------------+
  (replica bitline)   |        v                          v
     | sense_enable   |   row decoder --> wl[15:0] --> array 16 x 16 (32 tiles of 2 x 4 cells)
     v                |                                   | bl/blb[15:0]
  16 x sense amplifier <---- 16 x precharge, equalize and write driver
     |
  dout[15:0]
```

## Results

Every figure below is from a schematic netlist with estimated wire loads. No
layout is drawn yet, so no figure is extracted. Read times run from the clock
pin to dout0 into 20 fF and include the sequencer's OpenSTA clock-to-output
delay from the synthesized netlist with an ideal clock (0.40 ns at tt,
0.81 ns at ss_cold). The column, strike and leakage figures are from
`signoff sim signoff/cirhold.toml BENCH --corner CORNER --samples 0` on
2026-12-24, one run per corner and mode.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | fs_cold | Status |
|---|---|---|---|---|---|---|---|
| Fast read, clock to dout (ns) | 3.5 | 1.65 | 2.57 | 2.55 | 1.31 | 2.28 | met |
| Robust read (ns) | 6.0 | 1.78 | 2.76 | 2.75 | 1.40 | 2.43 | met |
| Fast read, stretch (ns) | 2.5 | 1.65 | 2.57 | 2.55 | 1.31 | 2.28 | missed at ss_cold and ss_hot |
| Column failures, both modes (count) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| Bitline split at sense enable, fast (mV) | 5 offset sigma | 1847 | 1660 | 1596 | 2005 | 1664 | met |
| Critical charge, worst node (fC) | 100 min | 317 | 203 | 488 | 1104 | 209 | met |
| Recovery after 100 fC (ns) | 2.0 | 1.08 | 1.67 | 1.52 | 0.85 | 1.37 | met |
| Critical charge, stretch (fC) | 1000 min | 317 | 203 | 488 | 1104 | 209 | met only at ff_hot |
| Plain 6T critical charge, same devices (fC) | reference | 51.1 | 40.9 | 42.8 | 62.0 | 45.4 | reference |
| Array hold leakage per bit (nA) | 25 | | | | 2.38 | | met |
| Late-address glitch on another word line (mV) | 300 | | 1.0 | | | | met |

The whole-macro and mismatch figures below are from the sign-off run of
`.ci/run` on a clean clone (wall time of `signoff run`: 5464 s for the
specification check), whose column deck was an earlier eight-access version.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | fs_cold | Status |
|---|---|---|---|---|---|---|---|
| Checkerboard and inverse, fast mode, 100 MHz (errors) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| Checkerboard, robust mode, 50 MHz (errors) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| Supply current, 100 MHz, writes and reads alternating (mA) | 0.5 | 1.16 | | | | | missed, open |
| Column failures, 40 mismatch samples, both modes (count) | 0 | | 0 | 0 | | | met |
| Smallest split at sense enable in mismatch (mV) | | | | 1536 | | | met |
| Sense amplifier offset sigma, 40 samples (mV) | | | 7.09 | 8.00 | | | split over sigma 191.9, goal 5 |

The first typical fast-mode macro run took 2105 s of CPU for 20340 time
points, 318 points per access, and the slowest macro run (ss_cold, fast)
2219 s. The benches' time-outs are 1.5 times these measured runs.

## Run time

A sign-off run has 60 minutes on the 8 cores of the CI machine, that is
28,800 CPU seconds. A whole-macro simulation holds 4.4 GB of the machine's
24 GB, so at most five of them can run at once, and `signoff run` takes one
`-j` for every bench. Each bench runs once for every corner, mode and
mismatch sample that its rows ask for. The table below multiplies these
counts by the CPU time of one run at tt, measured on 2026-12-24 with `time`
around `signoff sim signoff/cirhold.toml BENCH --corner tt --samples 0`
while four to seven other simulations shared the machine.

| Bench | Runs | Made up of | CPU s a run | CPU s |
|---|---|---|---|---|
| column | 170 | 5 corners in 2 modes, 40 samples at ss_cold and ss_hot in 2 modes | 98 | 16,660 |
| sense_offset | 80 | 40 samples at ss_cold and ss_hot | 2.1 | 168 |
| strike | 5 | 5 corners | 12.2 | 61 |
| strike under the planted fault | 5 | strike_charge at 5 corners | 12.2 | 61 |
| leakage | 1 | ff_hot | 18.9 | 19 |
| rowdec | 5 | 5 corners | 9.7 | 49 |
| logic_reset | 1 | no corner | 1.1 | 1 |
| supply | 1 | tt, fast mode | 498 | 498 |
| macro | 10 | tt and 4 more corners in fast mode, 5 corners in robust mode | 1,733 | 17,330 |
| macro_unique | 1 | tt, fast mode | 1,021 | 1,021 |
| Total of `signoff/cirhold.toml` | 279 | | | 35,868 |
| Drawn tile, strike on the extracted tile | 5 | 5 corners | about 90 | 450 |

The macro figure is the typical fast-mode run. In the first cut's sign-off
run the slowest corner took 5% more than tt. The model, the logic bench and
the flow are not written, so they are not in the table.

The total is 1.26 times the budget before the model, the logic bench and the
flow are added. At `-j 5` the runs need at least 35,868 / 5 s, about 120
minutes, which is the CI limit, and `-j 8` would let six whole-macro runs
meet and exhaust the memory. The 12 whole-macro runs alone take three rounds
of five. The column bench (now 16 cells in tiles, every load a cell) and the
macro bench together are 95% of the total.

The macro decks limit the time step to 1 ns instead of ngspice's default,
which is the 100 ps print step. Trials on an eight-access copy of the fast
deck at tt (four writes, four reads) compared the step limits below. The CPU
times are noisy because the machine was shared, so the time points are the
measure. Every trial read every word correctly, and no clock-to-dout time of
the 64 bit reads moved by more than 6.9 ps from the 100 ps run, whose own
reads in one direction differ by up to 12 ps from access to access.

| Step limit | Time points | Accepted | CPU s |
|---|---|---|---|
| 100 ps (ngspice default) | 3,513 | 2,699 | 308 |
| 1 ns | 3,096 | 2,278 | 255 |
| 2 ns | 3,091 | 2,268 | 271 |

The fast macro run at tt with the 1 ns limit took 1,733 s of CPU for 21,828
time points (16,244 accepted), 341 per access, with 0 errors. The
address-unique run took 1,021 s for 11,416 points, 357 per access, and the supply run 498 s for
4,932 points. The decks save only dout or the supply currents, and the
operating point and netlist set-up take about 80 s of each whole-macro run.

## Commands

The two commands below build everything they need and run on a fresh
machine that has the tools listed in the next section.

| Command | Does |
|---|---|
| `make sim` | builds the sequencer's d_cosim library and its clock-to-output table, then runs the typical-corner column bench in fast and robust mode and prints its figures |
| `make test` | checks the generated netlists and decks against their scripts, runs the tests of the strike bench and the read-time script, and runs `signoff run signoff/cirhold.toml` |

`signoff` is the project's sign-off tool and is needed to run both. Only a
last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failing item is on the list of open items in `signoff/pending`, which
`.ci/run` prints.

## Tools

The project needs ngspice 45 with XSPICE and its `vlnggen` script, Verilator,
Icarus Verilog, Yosys, OpenSTA (`sta`), Python 3 with pytest, the sky130A PDK
under `$PDK_ROOT`, and `signoff`. `.ci/run` installs the Debian and Python
packages and stops if one of the other tools is missing.

## Repository

| Folder | Holds |
|---|---|
| netlist/ | one SPICE subcircuit a block; `make_netlists.py`, `make_rowdec.py` and `make_buffers.py` type the array, top, decoder and buffers |
| rtl/ | the sequencer, its d_cosim wrapper and its ngspice view |
| bench/ | ngspice decks, the strike bench, the cell candidate script, the read-time script; `make_decks.py` types the column, macro, supply and leakage decks |
| flow/ | synthesis and clock-to-output scripts |
| signoff/ | the sign-off configuration, the limits copy and the open items |
| tests/ | tests of the strike bench and read-time script, their cases and a planted fault |
| doc/ | cell note, design review table, design failures, datasheet |
