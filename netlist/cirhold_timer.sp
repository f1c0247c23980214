* ==============================================================================
* cirhold_timer.sp      replica-bitline timer, sense enable and done
* ==============================================================================

.subckt cirhold_timer wordline_enable precharge_n write_enable tap_long
+ sense_enable column_precharge_n done vdd vss

* ------------------------------------------------------------------------------
* Replica word line
* ------------------------------------------------------------------------------

* Copy of the decoder's enable replica: address complement, predecode NOR2
* with its other input low, margin stages, then one final NAND3 with its
* address inputs at vdd and the word-line driver. Keep it in step with
* cirhold_rowdec.sp.
xpr0     replica_n          wordline_enable    vdd                vdd sky130_fd_pr__pfet_01v8 w=3.2  l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98  $ copy of address complement
xnr0     replica_n          wordline_enable    vss                vss sky130_fd_pr__nfet_01v8 w=0.9  l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
xpd2     vdd                replica_n          vdd                vdd sky130_fd_pr__pfet_01v8 w=7    l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ dummy predecode input
xnd2     vss                replica_n          vss                vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

xpr1b    replica_stack      replica_n          vdd                vdd sky130_fd_pr__pfet_01v8 w=7    l=0.15 ad=1.05 as=2.03 pd=14.3 ps=14.58  $ copy of predecode NOR2
xpr1a    replica            vss                replica_stack      vdd sky130_fd_pr__pfet_01v8 w=7    l=0.15 ad=2.03 as=1.05 pd=14.58 ps=14.3
xnr1a    replica            vss                vss                vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xnr1b    replica            replica_n          vss                vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
creplica  replica  vss  6f  $ wire estimate, as a predecode line

xpm1     margin_n           replica            vdd                vdd sky130_fd_pr__pfet_01v8 w=6    l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ copy of margin stages
xnm1     margin_n           replica            vss                vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpm2     enable             margin_n           vdd                vdd sky130_fd_pr__pfet_01v8 w=18   l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
xnm2     enable             margin_n           vss                vss sky130_fd_pr__nfet_01v8 w=8    l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
cenable   enable   vss  8f  $ wire estimate, enable line along the rows

* the other fifteen final-gate inputs on the enable line
xpel     vdd                enable             vdd                vdd sky130_fd_pr__pfet_01v8 w=45   l=0.15 ad=13.05 as=13.05 pd=90.58 ps=90.58  $ 15 x 3 um
xnel     vss                enable             vss                vss sky130_fd_pr__nfet_01v8 w=30   l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ 15 x 2 um

xpfe     row_n              enable             vdd                vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ copy of final NAND3
xpfh     row_n              vdd                vdd                vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpfl     row_n              vdd                vdd                vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnfe     row_n              enable             row_stack1         vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.3 pd=4.58 ps=4.3
xnfh     row_stack1         vdd                row_stack2         vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.3 as=0.3 pd=4.3 ps=4.3
xnfl     row_stack2         vdd                vss                vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.3 as=0.58 pd=4.3 ps=4.58
xpw      replica_wordline   row_n              vdd                vdd sky130_fd_pr__pfet_01v8 w=7    l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ copy of word-line driver
xnw      replica_wordline   row_n              vss                vss sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
creplica_wordline  replica_wordline  vss  9.6f  $ wire estimate, 16 cells of 0.6 fF

* word-line load, two access gates per cell of a 16-cell row
* The q = 0 side of each cell is modelled with its channel at vss, the q = 1
* side at vdd.
xwl0     vss                replica_wordline   vss                vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xwl1     vss                replica_wordline   vss                vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xwl2     vss                replica_wordline   vss                vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xwl3     vss                replica_wordline   vss                vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xwl4     vss                replica_wordline   vss                vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xwl5     vss                replica_wordline   vss                vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xwl6     vss                replica_wordline   vss                vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xwl7     vss                replica_wordline   vss                vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xwl8     vss                replica_wordline   vss                vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xwl9     vss                replica_wordline   vss                vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xwl10    vss                replica_wordline   vss                vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xwl11    vss                replica_wordline   vss                vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xwl12    vss                replica_wordline   vss                vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xwl13    vss                replica_wordline   vss                vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xwl14    vss                replica_wordline   vss                vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xwl15    vss                replica_wordline   vss                vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xwl16    vdd                replica_wordline   vdd                vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xwl17    vdd                replica_wordline   vdd                vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xwl18    vdd                replica_wordline   vdd                vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xwl19    vdd                replica_wordline   vdd                vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xwl20    vdd                replica_wordline   vdd                vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xwl21    vdd                replica_wordline   vdd                vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xwl22    vdd                replica_wordline   vdd                vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xwl23    vdd                replica_wordline   vdd                vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xwl24    vdd                replica_wordline   vdd                vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xwl25    vdd                replica_wordline   vdd                vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xwl26    vdd                replica_wordline   vdd                vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xwl27    vdd                replica_wordline   vdd                vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xwl28    vdd                replica_wordline   vdd                vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xwl29    vdd                replica_wordline   vdd                vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xwl30    vdd                replica_wordline   vdd                vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xwl31    vdd                replica_wordline   vdd                vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68

* ------------------------------------------------------------------------------
* Replica bitline
* ------------------------------------------------------------------------------

* Off access devices of a 16-cell column
xbl0     replica_bitline    vss                vss                vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbl1     replica_bitline    vss                vss                vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbl2     replica_bitline    vss                vss                vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbl3     replica_bitline    vss                vss                vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbl4     replica_bitline    vss                vss                vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbl5     replica_bitline    vss                vss                vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbl6     replica_bitline    vss                vss                vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbl7     replica_bitline    vss                vss                vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbl8     replica_bitline    vss                vss                vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbl9     replica_bitline    vss                vss                vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbl10    replica_bitline    vss                vss                vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbl11    replica_bitline    vss                vss                vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbl12    replica_bitline    vss                vss                vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbl13    replica_bitline    vss                vss                vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbl14    replica_bitline    vss                vss                vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbl15    replica_bitline    vss                vss                vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
creplica_bitline  replica_bitline  vss  8f  $ wire estimate, 16 cells of 0.5 fF

* Replica read stacks, each a copy of the cell's access and pull-down path.
* The long tap enables the first 2 and the fast tap all 8.
xra0     replica_bitline    replica_wordline   stack0             vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.0825 pd=1.68 ps=1.4
xrd0     stack0             vdd                vss                vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.98 ps=2.26
xra1     replica_bitline    replica_wordline   stack1             vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.0825 pd=1.68 ps=1.4
xrd1     stack1             vdd                vss                vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.98 ps=2.26
xra2     replica_bitline    replica_wordline   stack2             vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.0825 pd=1.68 ps=1.4
xrd2     stack2             tap_fast           vss                vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.98 ps=2.26
xra3     replica_bitline    replica_wordline   stack3             vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.0825 pd=1.68 ps=1.4
xrd3     stack3             tap_fast           vss                vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.98 ps=2.26
xra4     replica_bitline    replica_wordline   stack4             vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.0825 pd=1.68 ps=1.4
xrd4     stack4             tap_fast           vss                vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.98 ps=2.26
xra5     replica_bitline    replica_wordline   stack5             vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.0825 pd=1.68 ps=1.4
xrd5     stack5             tap_fast           vss                vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.98 ps=2.26
xra6     replica_bitline    replica_wordline   stack6             vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.0825 pd=1.68 ps=1.4
xrd6     stack6             tap_fast           vss                vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.98 ps=2.26
xra7     replica_bitline    replica_wordline   stack7             vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.0825 pd=1.68 ps=1.4
xrd7     stack7             tap_fast           vss                vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.98 ps=2.26

xptap    tap_fast           tap_long           vdd                vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ tap select
xntap    tap_fast           tap_long           vss                vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Precharge, equalize and an idle write driver, as on a real column. The
* complement line is the reference of the replica sense amplifier.
xcolumn   replica_bitline reference column_precharge_n vss vss vdd vss cirhold_column_io

* ------------------------------------------------------------------------------
* Detector and sense-enable latch
* ------------------------------------------------------------------------------

* detector for the latch clear, the write flag and done
xpdet    detect             replica_bitline    vdd                vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ trip raised for an early edge
xndet    detect             replica_bitline    vss                vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdetb   detect_n           detect             vdd                vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xndetb   detect_n           detect             vss                vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xppi     precharge          precharge_n        vdd                vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnpi     precharge          precharge_n        vss                vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Write flag
* Set by write_enable and cleared only when the next access starts with the
* replica bitline restored, so that write_enable falling at the end of a write
* cannot let the still-high detector fire sense_enable.
xpwi     write_n            write_enable       vdd                vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnwi     write_n            write_enable       vss                vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpwr1    write_clear_n      precharge_n        vdd                vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpwr2    write_clear_n      write_n            vdd                vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpwr3    write_clear_n      detect_n           vdd                vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnwr1    write_clear_n      precharge_n        write_clear1       vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.98
xnwr2    write_clear1       write_n            write_clear2       vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.126 pd=1.98 ps=1.98
xnwr3    write_clear2       detect_n           vss                vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.98 ps=2.26
xpwsa    write_flag         write_n            vdd                vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpwsb    write_flag         write_flag_n       vdd                vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnwsa    write_flag         write_n            ws_stack           vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.98
xnwsb    ws_stack           write_flag_n       vss                vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.98 ps=2.26
xpwra    write_flag_n       write_clear_n      vdd                vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpwrb    write_flag_n       write_flag         vdd                vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnwra    write_flag_n       write_clear_n      wr_stack           vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.98
xnwrb    wr_stack           write_flag         vss                vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.98 ps=2.26

* Sense-enable latch. The first NOR is the detector's fast path, so that
* only two gates follow it before sense_enable. The latch is cleared when
* precharge_n rises with the replica bitline restored.
xpst1    set_stack          replica_bitline    vdd                vdd sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.375 as=0.725 pd=5.3 ps=5.58  $ trips near 0.8 V
xpst2    set                write_flag         set_stack          vdd sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725 as=0.375 pd=5.58 ps=5.3
xnst1    set                replica_bitline    vss                vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnst2    set                write_flag         vss                vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpcl1    clear_stack        precharge          vdd                vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.98 ps=2.26
xpcl2    clear              detect             clear_stack        vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.98
xncl1    clear              precharge          vss                vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xncl2    clear              detect             vss                vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpla1    latch_stack        set                vdd                vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=0.6 as=1.16 pd=8.3 ps=8.58  $ clears sense_enable before the next detect
xpla2    enable_latch_n     enable_latch       latch_stack        vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16 as=0.6 pd=8.58 ps=8.3
xnla1    enable_latch_n     set                vss                vss sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ falling edge on the read path
xnla2    enable_latch_n     enable_latch       vss                vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xplb1    latch_stack_n      clear              vdd                vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.98 ps=2.26
xplb2    enable_latch       enable_latch_n     latch_stack_n      vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.98
xnlb1    enable_latch       clear              vss                vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnlb2    enable_latch       enable_latch_n     vss                vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sense-enable driver, 16 sense amplifiers and the replica, about 0.2 pF
xpse     sense_enable       enable_latch_n     vdd                vdd sky130_fd_pr__pfet_01v8 w=24   l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xnse     sense_enable       enable_latch_n     vss                vss sky130_fd_pr__nfet_01v8 w=8    l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ------------------------------------------------------------------------------
* Replica sense amplifier
* ------------------------------------------------------------------------------

* The StrongARM of cirhold_sense.sp, resolving between the replica bitline
* and the reference line. Only the reference side falls.
xtail    tail               sense_enable       vss                vss sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xin_t    drain_t            replica_bitline    tail               vss sky130_fd_pr__nfet_01v8 w=6    l=0.3  ad=1.74 as=1.74 pd=12.58 ps=12.58
xin_c    drain_c            reference          tail               vss sky130_fd_pr__nfet_01v8 w=6    l=0.3  ad=1.74 as=1.74 pd=12.58 ps=12.58
xlatn_t  latch_t            latch_c            drain_t            vss sky130_fd_pr__nfet_01v8 w=4    l=0.3  ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatn_c  latch_c            latch_t            drain_c            vss sky130_fd_pr__nfet_01v8 w=4    l=0.3  ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatp_t  latch_t            latch_c            vdd                vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatp_c  latch_c            latch_t            vdd                vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrst_t   latch_t            sense_enable       vdd                vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrst_c   latch_c            sense_enable       vdd                vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrsd_t   drain_t            sense_enable       vdd                vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrsd_c   drain_c            sense_enable       vdd                vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinp_t   spare              latch_t            vdd                vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xinn_t   spare              latch_t            vss                vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinp_c   resolved           latch_c            vdd                vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xinn_c   resolved           latch_c            vss                vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Write drag replica
* ------------------------------------------------------------------------------

* Two passes in series, each a copy of one side of the cell: an access copy
* pulled low from the replica word line, the rail-gated links and a twin
* carrying the gate and drain loads of qc. Each twin is restored high by a
* wide PMOS while the replica word line is low.
xpa1     access1            replica_wordline   vdd                vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xna1     access1            replica_wordline   vss                vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as the access device and bitline
xln1     access1            vdd                twin1              vss sky130_fd_pr__nfet_01v8 w=0.84 l=8    ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ copy of the cell's links
xlp1     access1            vss                twin1              vdd sky130_fd_pr__pfet_01v8 w=0.84 l=8    ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdu1     twin1              replica_wordline   vdd                vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ restores the twin and link channel between accesses
xdd1     twin1              vss                vss                vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpt1     trip1              twin1              vdd                vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.7  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ gate loads of qc
xnt1     trip1              twin1              vss                vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpa2     access2            trip1              vdd                vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xna2     access2            trip1              vss                vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xln2     access2            vdd                twin2              vss sky130_fd_pr__nfet_01v8 w=0.84 l=8    ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlp2     access2            vss                twin2              vdd sky130_fd_pr__pfet_01v8 w=0.84 l=8    ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdu2     twin2              replica_wordline   vdd                vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdd2     twin2              vss                vss                vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpt2     trip2              twin2              vdd                vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.7  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnt2     trip2              twin2              vss                vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Done
* ------------------------------------------------------------------------------

* done = (resolved, detect and no write, or dragged and write_flag) while the replica
* word line is high. Detect keeps a stale resolved from the previous read off
* done, and the word line ends the pulse.
xpwl     wordline_low       replica_wordline   vdd                vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak, trips near Vtn
xnwl     wordline_low       replica_wordline   vss                vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpwh     wordline_high      wordline_low       vdd                vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnwh     wordline_high      wordline_low       vss                vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprda    read_done_n        resolved           vdd                vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xprdb    read_done_n        detect             vdd                vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xprdc    read_done_n        write_flag_n       vdd                vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnrda    read_done_n        resolved           read_stack1        vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.18 pd=2.98 ps=2.7
xnrdb    read_stack1        detect             read_stack2        vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.18 as=0.18 pd=2.7 ps=2.7
xnrdc    read_stack2        write_flag_n       vss                vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.18 as=0.348 pd=2.7 ps=2.98
xpwda    write_done_n       trip2              vdd                vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpwdb    write_done_n       write_flag         vdd                vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnwda    write_done_n       trip2              write_done_n_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.98
xnwdb    write_done_n_stack write_flag         vss                vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.98 ps=2.26
xpanya   access_done        read_done_n        vdd                vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpanyb   access_done        write_done_n       vdd                vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnanya   access_done        read_done_n        access_done_stack  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.98
xnanyb   access_done_stack  write_done_n       vss                vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.98 ps=2.26
xpdna    done_n             access_done        vdd                vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpdnb    done_n             wordline_high      vdd                vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xndna    done_n             access_done        done_n_stack       vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.98
xndnb    done_n_stack       wordline_high      vss                vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.98 ps=2.26
xpdo     done               done_n             vdd                vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xndo     done               done_n             vss                vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Column precharge
* ------------------------------------------------------------------------------

* Precharge reaches the columns only once the replica word line is below
* about 10% of vdd, so a written bitline is never pulled up into an open cell.
xpch1    column_stack       precharge_n        vdd                vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.45 as=0.87 pd=6.3 ps=6.58  $ slow rise adds margin
xpch2    column_hold_n      wordline_high      column_stack       vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87 as=0.45 pd=6.58 ps=6.3
xnch1    column_hold_n      precharge_n        vss                vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ fast release of precharge
xnch2    column_hold_n      wordline_high      vss                vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcd     column_precharge_n column_hold_n      vdd                vdd sky130_fd_pr__pfet_01v8 w=16   l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 16 columns, about 90 fF
xncd     column_precharge_n column_hold_n      vss                vss sky130_fd_pr__nfet_01v8 w=6    l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

.ends cirhold_timer
