* ==============================================================================
* cirhold_rowdec.sp      row decoder and word-line drivers
* ==============================================================================

.subckt cirhold_rowdec address0 address1 address2 address3 wordline_enable
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd vss

* ------------------------------------------------------------------------------
* Address complements
* ------------------------------------------------------------------------------
* The true literal is the input net itself.
xpa0     address_n0            address0        vdd                   vdd sky130_fd_pr__pfet_01v8 w=4.2  l=0.15 ad=1.218 as=1.218 pd=8.98  ps=8.98   $ two NOR2 inputs, fast deselect
xna0     address_n0            address0        vss                   vss sky130_fd_pr__nfet_01v8 w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18  ps=3.18   $ select edge, pin load
xpa1     address_n1            address1        vdd                   vdd sky130_fd_pr__pfet_01v8 w=4.2  l=0.15 ad=1.218 as=1.218 pd=8.98  ps=8.98
xna1     address_n1            address1        vss                   vss sky130_fd_pr__nfet_01v8 w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18  ps=3.18
xpa2     address_n2            address2        vdd                   vdd sky130_fd_pr__pfet_01v8 w=4.2  l=0.15 ad=1.218 as=1.218 pd=8.98  ps=8.98
xna2     address_n2            address2        vss                   vss sky130_fd_pr__nfet_01v8 w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18  ps=3.18
xpa3     address_n3            address3        vdd                   vdd sky130_fd_pr__pfet_01v8 w=4.2  l=0.15 ad=1.218 as=1.218 pd=8.98  ps=8.98
xna3     address_n3            address3        vss                   vss sky130_fd_pr__nfet_01v8 w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18  ps=3.18

* ------------------------------------------------------------------------------
* Predecoders
* ------------------------------------------------------------------------------
* NOR2 of the literals that must be low. The NMOS deselect edge is the fast one.
xpl0b    predecode_low0_stack  address1        vdd                   vdd sky130_fd_pr__pfet_01v8 w=7    l=0.15 ad=1.05  as=2.03  pd=14.3  ps=14.58  $ series pair, four rows and wire
xpl0a    predecode_low0        address0        predecode_low0_stack  vdd sky130_fd_pr__pfet_01v8 w=7    l=0.15 ad=2.03  as=1.05  pd=14.58 ps=14.3
xnl0a    predecode_low0        address0        vss                   vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98  ps=2.98   $ pin load
xnl0b    predecode_low0        address1        vss                   vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98  ps=2.98
xpl1b    predecode_low1_stack  address1        vdd                   vdd sky130_fd_pr__pfet_01v8 w=7    l=0.15 ad=1.05  as=2.03  pd=14.3  ps=14.58
xpl1a    predecode_low1        address_n0      predecode_low1_stack  vdd sky130_fd_pr__pfet_01v8 w=7    l=0.15 ad=2.03  as=1.05  pd=14.58 ps=14.3
xnl1a    predecode_low1        address_n0      vss                   vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98  ps=2.98
xnl1b    predecode_low1        address1        vss                   vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98  ps=2.98
xpl2b    predecode_low2_stack  address_n1      vdd                   vdd sky130_fd_pr__pfet_01v8 w=7    l=0.15 ad=1.05  as=2.03  pd=14.3  ps=14.58
xpl2a    predecode_low2        address0        predecode_low2_stack  vdd sky130_fd_pr__pfet_01v8 w=7    l=0.15 ad=2.03  as=1.05  pd=14.58 ps=14.3
xnl2a    predecode_low2        address0        vss                   vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98  ps=2.98
xnl2b    predecode_low2        address_n1      vss                   vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98  ps=2.98
xpl3b    predecode_low3_stack  address_n1      vdd                   vdd sky130_fd_pr__pfet_01v8 w=7    l=0.15 ad=1.05  as=2.03  pd=14.3  ps=14.58
xpl3a    predecode_low3        address_n0      predecode_low3_stack  vdd sky130_fd_pr__pfet_01v8 w=7    l=0.15 ad=2.03  as=1.05  pd=14.58 ps=14.3
xnl3a    predecode_low3        address_n0      vss                   vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98  ps=2.98
xnl3b    predecode_low3        address_n1      vss                   vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98  ps=2.98

xph0b    predecode_high0_stack address3        vdd                   vdd sky130_fd_pr__pfet_01v8 w=7    l=0.15 ad=1.05  as=2.03  pd=14.3  ps=14.58
xph0a    predecode_high0       address2        predecode_high0_stack vdd sky130_fd_pr__pfet_01v8 w=7    l=0.15 ad=2.03  as=1.05  pd=14.58 ps=14.3
xnh0a    predecode_high0       address2        vss                   vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98  ps=2.98
xnh0b    predecode_high0       address3        vss                   vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98  ps=2.98
xph1b    predecode_high1_stack address3        vdd                   vdd sky130_fd_pr__pfet_01v8 w=7    l=0.15 ad=1.05  as=2.03  pd=14.3  ps=14.58
xph1a    predecode_high1       address_n2      predecode_high1_stack vdd sky130_fd_pr__pfet_01v8 w=7    l=0.15 ad=2.03  as=1.05  pd=14.58 ps=14.3
xnh1a    predecode_high1       address_n2      vss                   vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98  ps=2.98
xnh1b    predecode_high1       address3        vss                   vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98  ps=2.98
xph2b    predecode_high2_stack address_n3      vdd                   vdd sky130_fd_pr__pfet_01v8 w=7    l=0.15 ad=1.05  as=2.03  pd=14.3  ps=14.58
xph2a    predecode_high2       address2        predecode_high2_stack vdd sky130_fd_pr__pfet_01v8 w=7    l=0.15 ad=2.03  as=1.05  pd=14.58 ps=14.3
xnh2a    predecode_high2       address2        vss                   vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98  ps=2.98
xnh2b    predecode_high2       address_n3      vss                   vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98  ps=2.98
xph3b    predecode_high3_stack address_n3      vdd                   vdd sky130_fd_pr__pfet_01v8 w=7    l=0.15 ad=1.05  as=2.03  pd=14.3  ps=14.58
xph3a    predecode_high3       address_n2      predecode_high3_stack vdd sky130_fd_pr__pfet_01v8 w=7    l=0.15 ad=2.03  as=1.05  pd=14.58 ps=14.3
xnh3a    predecode_high3       address_n2      vss                   vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98  ps=2.98
xnh3b    predecode_high3       address_n3      vss                   vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98  ps=2.98

* Wire estimate, 56 um along the rows
cl0      predecode_low0        vss             6f
cl1      predecode_low1        vss             6f
cl2      predecode_low2        vss             6f
cl3      predecode_low3        vss             6f
ch0      predecode_high0       vss             6f
ch1      predecode_high1       vss             6f
ch2      predecode_high2       vss             6f
ch3      predecode_high3       vss             6f

* ------------------------------------------------------------------------------
* Enable replica
* ------------------------------------------------------------------------------
* wordline_enable reaches the final gates through a copy of the slowest address
* path (complement inverter, then the NOR2 input next to vdd) and two margin
* stages. The margin keeps the old row low when the address comes up to 0.15 ns
* after wordline_enable.
xpr0     replica_n             wordline_enable vdd                   vdd sky130_fd_pr__pfet_01v8 w=4.2  l=0.15 ad=1.218 as=1.218 pd=8.98  ps=8.98   $ copy of address complement
xnr0     replica_n             wordline_enable vss                   vss sky130_fd_pr__nfet_01v8 w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18  ps=3.18

* Dummy loads, two NOR2 inputs on the pin and one on the complement
xpd0     vdd                   wordline_enable vdd                   vdd sky130_fd_pr__pfet_01v8 w=7    l=0.15 ad=2.03  as=2.03  pd=14.58 ps=14.58
xnd0     vss                   wordline_enable vss                   vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98  ps=2.98
xpd1     vdd                   wordline_enable vdd                   vdd sky130_fd_pr__pfet_01v8 w=7    l=0.15 ad=2.03  as=2.03  pd=14.58 ps=14.58
xnd1     vss                   wordline_enable vss                   vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98  ps=2.98
xpd2     vdd                   replica_n       vdd                   vdd sky130_fd_pr__pfet_01v8 w=7    l=0.15 ad=2.03  as=2.03  pd=14.58 ps=14.58
xnd2     vss                   replica_n       vss                   vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98  ps=2.98

* Replica NOR2, other input held low. Its NMOS is wider than the predecoders' to
* shorten only the falling edge, which ends the access.
xpr1b    replica_stack         replica_n       vdd                   vdd sky130_fd_pr__pfet_01v8 w=7    l=0.15 ad=1.05  as=2.03  pd=14.3  ps=14.58  $ copy of predecode NOR2
xpr1a    replica               vss             replica_stack         vdd sky130_fd_pr__pfet_01v8 w=7    l=0.15 ad=2.03  as=1.05  pd=14.58 ps=14.3
xnr1a    replica               vss             vss                   vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98  ps=2.98
xnr1b    replica               replica_n       vss                   vss sky130_fd_pr__nfet_01v8 w=1.8  l=0.15 ad=0.522 as=0.522 pd=4.18  ps=4.18   $ falling edge only
creplica replica               vss             6f                     $ wire estimate, as a predecode line

* Margin stages. The first one's gate stands in for the four final-gate inputs
* of a predecode line.
xpm1     margin_n              replica         vdd                   vdd sky130_fd_pr__pfet_01v8 w=6    l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58  $ load of four rows, margin
xnm1     margin_n              replica         vss                   vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
xpm2     enable                margin_n        vdd                   vdd sky130_fd_pr__pfet_01v8 w=18   l=0.15 ad=5.22  as=5.22  pd=36.58 ps=36.58  $ drives sixteen final gates
xnm2     enable                margin_n        vss                   vss sky130_fd_pr__nfet_01v8 w=8    l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58
cenable  enable                vss             8f                     $ wire estimate, 56 um along the rows

* ------------------------------------------------------------------------------
* Final gates and word-line drivers
* ------------------------------------------------------------------------------
* NAND3 with the enable next to the output. Only the enable PMOS is sized, because
* it alone ends the access. The predecode PMOS only hold an idle row high.
* Row 0
xpf0e    row_n0                enable          vdd                   vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58   $ wl fall, matches rise
xpf0h    row_n0                predecode_high0 vdd                   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ idle hold
xpf0l    row_n0                predecode_low0  vdd                   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xnf0e    row_n0                enable          row_n0_stack1         vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.3   pd=4.58  ps=4.3    $ three in series
xnf0h    row_n0_stack1         predecode_high0 row_n0_stack2         vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.3   as=0.3   pd=4.3   ps=4.3
xnf0l    row_n0_stack2         predecode_low0  vss                   vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.3   as=0.58  pd=4.3   ps=4.58
xpw0     wl0                   row_n0          vdd                   vdd sky130_fd_pr__pfet_01v8 w=7    l=0.15 ad=2.03  as=2.03  pd=14.58 ps=14.58  $ 16 cells, 0.5 ns budget
xnw0     wl0                   row_n0          vss                   vss sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58

* Row 1
xpf1e    row_n1                enable          vdd                   vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58
xpf1h    row_n1                predecode_high0 vdd                   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xpf1l    row_n1                predecode_low1  vdd                   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xnf1e    row_n1                enable          row_n1_stack1         vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.3   pd=4.58  ps=4.3
xnf1h    row_n1_stack1         predecode_high0 row_n1_stack2         vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.3   as=0.3   pd=4.3   ps=4.3
xnf1l    row_n1_stack2         predecode_low1  vss                   vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.3   as=0.58  pd=4.3   ps=4.58
xpw1     wl1                   row_n1          vdd                   vdd sky130_fd_pr__pfet_01v8 w=7    l=0.15 ad=2.03  as=2.03  pd=14.58 ps=14.58
xnw1     wl1                   row_n1          vss                   vss sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58

* Row 2
xpf2e    row_n2                enable          vdd                   vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58
xpf2h    row_n2                predecode_high0 vdd                   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xpf2l    row_n2                predecode_low2  vdd                   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xnf2e    row_n2                enable          row_n2_stack1         vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.3   pd=4.58  ps=4.3
xnf2h    row_n2_stack1         predecode_high0 row_n2_stack2         vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.3   as=0.3   pd=4.3   ps=4.3
xnf2l    row_n2_stack2         predecode_low2  vss                   vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.3   as=0.58  pd=4.3   ps=4.58
xpw2     wl2                   row_n2          vdd                   vdd sky130_fd_pr__pfet_01v8 w=7    l=0.15 ad=2.03  as=2.03  pd=14.58 ps=14.58
xnw2     wl2                   row_n2          vss                   vss sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58

* Row 3
xpf3e    row_n3                enable          vdd                   vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58
xpf3h    row_n3                predecode_high0 vdd                   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xpf3l    row_n3                predecode_low3  vdd                   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xnf3e    row_n3                enable          row_n3_stack1         vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.3   pd=4.58  ps=4.3
xnf3h    row_n3_stack1         predecode_high0 row_n3_stack2         vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.3   as=0.3   pd=4.3   ps=4.3
xnf3l    row_n3_stack2         predecode_low3  vss                   vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.3   as=0.58  pd=4.3   ps=4.58
xpw3     wl3                   row_n3          vdd                   vdd sky130_fd_pr__pfet_01v8 w=7    l=0.15 ad=2.03  as=2.03  pd=14.58 ps=14.58
xnw3     wl3                   row_n3          vss                   vss sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58

* Row 4
xpf4e    row_n4                enable          vdd                   vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58
xpf4h    row_n4                predecode_high1 vdd                   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xpf4l    row_n4                predecode_low0  vdd                   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xnf4e    row_n4                enable          row_n4_stack1         vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.3   pd=4.58  ps=4.3
xnf4h    row_n4_stack1         predecode_high1 row_n4_stack2         vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.3   as=0.3   pd=4.3   ps=4.3
xnf4l    row_n4_stack2         predecode_low0  vss                   vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.3   as=0.58  pd=4.3   ps=4.58
xpw4     wl4                   row_n4          vdd                   vdd sky130_fd_pr__pfet_01v8 w=7    l=0.15 ad=2.03  as=2.03  pd=14.58 ps=14.58
xnw4     wl4                   row_n4          vss                   vss sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58

* Row 5
xpf5e    row_n5                enable          vdd                   vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58
xpf5h    row_n5                predecode_high1 vdd                   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xpf5l    row_n5                predecode_low1  vdd                   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xnf5e    row_n5                enable          row_n5_stack1         vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.3   pd=4.58  ps=4.3
xnf5h    row_n5_stack1         predecode_high1 row_n5_stack2         vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.3   as=0.3   pd=4.3   ps=4.3
xnf5l    row_n5_stack2         predecode_low1  vss                   vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.3   as=0.58  pd=4.3   ps=4.58
xpw5     wl5                   row_n5          vdd                   vdd sky130_fd_pr__pfet_01v8 w=7    l=0.15 ad=2.03  as=2.03  pd=14.58 ps=14.58
xnw5     wl5                   row_n5          vss                   vss sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58

* Row 6
xpf6e    row_n6                enable          vdd                   vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58
xpf6h    row_n6                predecode_high1 vdd                   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xpf6l    row_n6                predecode_low2  vdd                   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xnf6e    row_n6                enable          row_n6_stack1         vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.3   pd=4.58  ps=4.3
xnf6h    row_n6_stack1         predecode_high1 row_n6_stack2         vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.3   as=0.3   pd=4.3   ps=4.3
xnf6l    row_n6_stack2         predecode_low2  vss                   vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.3   as=0.58  pd=4.3   ps=4.58
xpw6     wl6                   row_n6          vdd                   vdd sky130_fd_pr__pfet_01v8 w=7    l=0.15 ad=2.03  as=2.03  pd=14.58 ps=14.58
xnw6     wl6                   row_n6          vss                   vss sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58

* Row 7
xpf7e    row_n7                enable          vdd                   vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58
xpf7h    row_n7                predecode_high1 vdd                   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xpf7l    row_n7                predecode_low3  vdd                   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xnf7e    row_n7                enable          row_n7_stack1         vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.3   pd=4.58  ps=4.3
xnf7h    row_n7_stack1         predecode_high1 row_n7_stack2         vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.3   as=0.3   pd=4.3   ps=4.3
xnf7l    row_n7_stack2         predecode_low3  vss                   vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.3   as=0.58  pd=4.3   ps=4.58
xpw7     wl7                   row_n7          vdd                   vdd sky130_fd_pr__pfet_01v8 w=7    l=0.15 ad=2.03  as=2.03  pd=14.58 ps=14.58
xnw7     wl7                   row_n7          vss                   vss sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58

* Row 8
xpf8e    row_n8                enable          vdd                   vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58
xpf8h    row_n8                predecode_high2 vdd                   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xpf8l    row_n8                predecode_low0  vdd                   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xnf8e    row_n8                enable          row_n8_stack1         vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.3   pd=4.58  ps=4.3
xnf8h    row_n8_stack1         predecode_high2 row_n8_stack2         vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.3   as=0.3   pd=4.3   ps=4.3
xnf8l    row_n8_stack2         predecode_low0  vss                   vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.3   as=0.58  pd=4.3   ps=4.58
xpw8     wl8                   row_n8          vdd                   vdd sky130_fd_pr__pfet_01v8 w=7    l=0.15 ad=2.03  as=2.03  pd=14.58 ps=14.58
xnw8     wl8                   row_n8          vss                   vss sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58

* Row 9
xpf9e    row_n9                enable          vdd                   vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58
xpf9h    row_n9                predecode_high2 vdd                   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xpf9l    row_n9                predecode_low1  vdd                   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xnf9e    row_n9                enable          row_n9_stack1         vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.3   pd=4.58  ps=4.3
xnf9h    row_n9_stack1         predecode_high2 row_n9_stack2         vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.3   as=0.3   pd=4.3   ps=4.3
xnf9l    row_n9_stack2         predecode_low1  vss                   vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.3   as=0.58  pd=4.3   ps=4.58
xpw9     wl9                   row_n9          vdd                   vdd sky130_fd_pr__pfet_01v8 w=7    l=0.15 ad=2.03  as=2.03  pd=14.58 ps=14.58
xnw9     wl9                   row_n9          vss                   vss sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58

* Row 10
xpf10e   row_n10               enable          vdd                   vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58
xpf10h   row_n10               predecode_high2 vdd                   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xpf10l   row_n10               predecode_low2  vdd                   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xnf10e   row_n10               enable          row_n10_stack1        vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.3   pd=4.58  ps=4.3
xnf10h   row_n10_stack1        predecode_high2 row_n10_stack2        vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.3   as=0.3   pd=4.3   ps=4.3
xnf10l   row_n10_stack2        predecode_low2  vss                   vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.3   as=0.58  pd=4.3   ps=4.58
xpw10    wl10                  row_n10         vdd                   vdd sky130_fd_pr__pfet_01v8 w=7    l=0.15 ad=2.03  as=2.03  pd=14.58 ps=14.58
xnw10    wl10                  row_n10         vss                   vss sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58

* Row 11
xpf11e   row_n11               enable          vdd                   vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58
xpf11h   row_n11               predecode_high2 vdd                   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xpf11l   row_n11               predecode_low3  vdd                   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xnf11e   row_n11               enable          row_n11_stack1        vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.3   pd=4.58  ps=4.3
xnf11h   row_n11_stack1        predecode_high2 row_n11_stack2        vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.3   as=0.3   pd=4.3   ps=4.3
xnf11l   row_n11_stack2        predecode_low3  vss                   vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.3   as=0.58  pd=4.3   ps=4.58
xpw11    wl11                  row_n11         vdd                   vdd sky130_fd_pr__pfet_01v8 w=7    l=0.15 ad=2.03  as=2.03  pd=14.58 ps=14.58
xnw11    wl11                  row_n11         vss                   vss sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58

* Row 12
xpf12e   row_n12               enable          vdd                   vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58
xpf12h   row_n12               predecode_high3 vdd                   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xpf12l   row_n12               predecode_low0  vdd                   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xnf12e   row_n12               enable          row_n12_stack1        vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.3   pd=4.58  ps=4.3
xnf12h   row_n12_stack1        predecode_high3 row_n12_stack2        vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.3   as=0.3   pd=4.3   ps=4.3
xnf12l   row_n12_stack2        predecode_low0  vss                   vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.3   as=0.58  pd=4.3   ps=4.58
xpw12    wl12                  row_n12         vdd                   vdd sky130_fd_pr__pfet_01v8 w=7    l=0.15 ad=2.03  as=2.03  pd=14.58 ps=14.58
xnw12    wl12                  row_n12         vss                   vss sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58

* Row 13
xpf13e   row_n13               enable          vdd                   vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58
xpf13h   row_n13               predecode_high3 vdd                   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xpf13l   row_n13               predecode_low1  vdd                   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xnf13e   row_n13               enable          row_n13_stack1        vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.3   pd=4.58  ps=4.3
xnf13h   row_n13_stack1        predecode_high3 row_n13_stack2        vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.3   as=0.3   pd=4.3   ps=4.3
xnf13l   row_n13_stack2        predecode_low1  vss                   vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.3   as=0.58  pd=4.3   ps=4.58
xpw13    wl13                  row_n13         vdd                   vdd sky130_fd_pr__pfet_01v8 w=7    l=0.15 ad=2.03  as=2.03  pd=14.58 ps=14.58
xnw13    wl13                  row_n13         vss                   vss sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58

* Row 14
xpf14e   row_n14               enable          vdd                   vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58
xpf14h   row_n14               predecode_high3 vdd                   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xpf14l   row_n14               predecode_low2  vdd                   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xnf14e   row_n14               enable          row_n14_stack1        vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.3   pd=4.58  ps=4.3
xnf14h   row_n14_stack1        predecode_high3 row_n14_stack2        vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.3   as=0.3   pd=4.3   ps=4.3
xnf14l   row_n14_stack2        predecode_low2  vss                   vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.3   as=0.58  pd=4.3   ps=4.58
xpw14    wl14                  row_n14         vdd                   vdd sky130_fd_pr__pfet_01v8 w=7    l=0.15 ad=2.03  as=2.03  pd=14.58 ps=14.58
xnw14    wl14                  row_n14         vss                   vss sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58

* Row 15
xpf15e   row_n15               enable          vdd                   vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58
xpf15h   row_n15               predecode_high3 vdd                   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xpf15l   row_n15               predecode_low3  vdd                   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xnf15e   row_n15               enable          row_n15_stack1        vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.3   pd=4.58  ps=4.3
xnf15h   row_n15_stack1        predecode_high3 row_n15_stack2        vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.3   as=0.3   pd=4.3   ps=4.3
xnf15l   row_n15_stack2        predecode_low3  vss                   vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.3   as=0.58  pd=4.3   ps=4.58
xpw15    wl15                  row_n15         vdd                   vdd sky130_fd_pr__pfet_01v8 w=7    l=0.15 ad=2.03  as=2.03  pd=14.58 ps=14.58
xnw15    wl15                  row_n15         vss                   vss sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58

.ends cirhold_rowdec
