* ==============================================================================
* cirhold_timer.sp      replica-bitline timer, sense enable and done
* ==============================================================================

.subckt cirhold_timer wordline_enable precharge_n write_enable tap_long
+ sense_enable column_precharge_n done wordline_reset vdd vss

* ------------------------------------------------------------------------------
* Replica word line
* ------------------------------------------------------------------------------

* Copy of the decoder's enable replica, final NAND3 and word-line driver, with
* the address inputs of the final gate at vdd, at half scale. Every device and
* load is halved, so the edges keep the decoder's timing for half the charge.
* Keep it in step with cirhold_rowdec.sp.
xpr0     replica_n          wordline_enable    vdd                vdd sky130_fd_pr__pfet_01v8 w=2.1  l=0.15 ad=0.609  as=0.609  pd=4.78  ps=4.78   $ copy of address complement
xnr0     replica_n          wordline_enable    vss                vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88  ps=1.88 
xpd2     vdd                replica_n          vdd                vdd sky130_fd_pr__pfet_01v8 w=3.5  l=0.15 ad=1.015  as=1.015  pd=7.58  ps=7.58  $ dummy predecode input
xnd2     vss                replica_n          vss                vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78  ps=1.78 

xpr1b    replica_stack      replica_n          vdd                vdd sky130_fd_pr__pfet_01v8 w=3.5  l=0.15 ad=0.525  as=1.015  pd=7.3   ps=7.58  $ copy of predecode NOR2
xpr1a    replica            vss                replica_stack      vdd sky130_fd_pr__pfet_01v8 w=3.5  l=0.15 ad=1.015  as=0.525  pd=7.58  ps=7.3  
xnr1a    replica            vss                vss                vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78  ps=1.78 
xnr1b    replica            replica_n          vss                vss sky130_fd_pr__nfet_01v8 w=0.9  l=0.15 ad=0.261  as=0.261  pd=2.38  ps=2.38 
creplica replica vss 3f $ wire estimate, as a predecode line

xpm1     margin_n           replica            vdd                vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ copy of margin stages
xnm1     margin_n           replica            vss                vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58 
xpm2     enable             margin_n           vdd                vdd sky130_fd_pr__pfet_01v8 w=9    l=0.15 ad=2.61   as=2.61   pd=18.58 ps=18.58
xnm2     enable             margin_n           vss                vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58 
cenable  enable vss 4f $ wire estimate, enable line along the rows

* the other fifteen final-gate inputs on the enable line
xpel     vdd                enable             vdd                vdd sky130_fd_pr__pfet_01v8 w=22.5 l=0.15 ad=6.525  as=6.525  pd=45.58 ps=45.58 $ half of 15 x 3 um
xnel     vss                enable             vss                vss sky130_fd_pr__nfet_01v8 w=15   l=0.15 ad=4.35   as=4.35   pd=30.58 ps=30.58 $ 15 x 2 um

xpfe     row_n              enable             vdd                vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58   $ copy of final NAND3
xpfh     row_n              vdd                vdd                vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xpfl     row_n              vdd                vdd                vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xnfe     row_n              enable             row_stack1         vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.15   pd=2.58  ps=2.3  
xnfh     row_stack1         vdd                row_stack2         vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.15   as=0.15   pd=2.3   ps=2.3  
xnfl     row_stack2         vdd                vss                vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.15   as=0.29   pd=2.3   ps=2.58 
xpw      replica_wordline   row_n              vdd                vdd sky130_fd_pr__pfet_01v8 w=3.5  l=0.15 ad=1.015  as=1.015  pd=7.58  ps=7.58  $ copy of word-line driver
xnw      replica_wordline   row_n              vss                vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58 
creplica_wordline replica_wordline vss 34f $ half the extracted row of 16 cells

* Access-gate load, the q = 0 side with its channel at vss and the q = 1 side
* at vdd. The write-drag replica and the detector below hang about 28 um of
* equivalent gate on the line, so 13 um here brings the load to half that of
* a full-size copy, which carried a row's 48 um and the same logic.
xwll     vss                replica_wordline   vss                vss sky130_fd_pr__nfet_01v8 w=6.5  l=0.15 ad=1.885  as=1.885  pd=13.58 ps=13.58 $ rest of half a row
xwlh     vdd                replica_wordline   vdd                vss sky130_fd_pr__nfet_01v8 w=6.5  l=0.15 ad=1.885  as=1.885  pd=13.58 ps=13.58

* Sense word line. The read replica cells take their word line straight from
* wordline_enable through a copy of the final NAND3 and driver, without the
* decoder's predecode replica. Its four gate delays lead the array's word
* line by about what the detector, latch and sense-enable driver take, so
* sense_enable lands near the intended split rather than after the bitline
* has fallen.
xpsd1    sense_delay_n      wordline_enable    vdd                vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94  $ trims the lead
xnsd1    sense_delay_n      wordline_enable    vss                vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xpsd2    sense_delay        sense_delay_n      vdd                vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
xnsd2    sense_delay        sense_delay_n      vss                vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xpse_n   sense_row_n        sense_delay        vdd                vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ copy of final NAND3
xpse_h   sense_row_n        vdd                vdd                vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xpse_l   sense_row_n        vdd                vdd                vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xnse_e   sense_row_n        sense_delay        sense_stack1       vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.3    pd=4.58  ps=4.3
xnse_h   sense_stack1       vdd                sense_stack2       vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.3    as=0.3    pd=4.3   ps=4.3
xnse_l   sense_stack2       vdd                vss                vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.3    as=0.58   pd=4.3   ps=4.58
xpsw     sense_wordline     sense_row_n        vdd                vdd sky130_fd_pr__pfet_01v8 w=7    l=0.15 ad=2.03   as=2.03   pd=14.58 ps=14.58 $ copy of word-line driver
xnsw     sense_wordline     sense_row_n        vss                vss sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58
csense_wordline sense_wordline vss 68f $ extracted tile, 16 cells of 4.23 fF

* ------------------------------------------------------------------------------
* Replica bitline
* ------------------------------------------------------------------------------

* Replica cells, the access device and core pull-down of the cell. The long
* tap discharges the line with 1 cell and the fast tap with 5, for a split
* near 150 mV at ss. The other 3 cells load the line as idle cells do.
xra0     replica_bitline    sense_wordline       stack0             vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.225  pd=3.58  ps=3.3   $ as the cell
xrd0     stack0             vdd                vss                vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.378  as=0.7308 pd=5.34  ps=5.62
xra1     replica_bitline    sense_wordline       stack1             vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.225  pd=3.58  ps=3.3
xrd1     stack1             tap_fast           vss                vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.378  as=0.7308 pd=5.34  ps=5.62
xra2     replica_bitline    sense_wordline       stack2             vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.225  pd=3.58  ps=3.3
xrd2     stack2             tap_fast           vss                vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.378  as=0.7308 pd=5.34  ps=5.62
xra3     replica_bitline    sense_wordline       stack3             vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.225  pd=3.58  ps=3.3
xrd3     stack3             tap_fast           vss                vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.378  as=0.7308 pd=5.34  ps=5.62
xra4     replica_bitline    sense_wordline       stack4             vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.225  pd=3.58  ps=3.3
xrd4     stack4             tap_fast           vss                vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.378  as=0.7308 pd=5.34  ps=5.62
xra5     replica_bitline    sense_wordline       stack5             vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.225  pd=3.58  ps=3.3
xrd5     stack5             vss                vss                vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.378  as=0.7308 pd=5.34  ps=5.62
xra6     replica_bitline    sense_wordline       stack6             vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.225  pd=3.58  ps=3.3
xrd6     stack6             vss                vss                vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.378  as=0.7308 pd=5.34  ps=5.62
xra7     replica_bitline    sense_wordline       stack7             vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.225  pd=3.58  ps=3.3
xrd7     stack7             vss                vss                vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.378  as=0.7308 pd=5.34  ps=5.62

xptap    tap_fast           tap_long           vdd                vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ four pull-down gates, settled before the sense word line
xntap    tap_fast           tap_long           vss                vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* the rest of a column: idle access devices, precharge, equalizer and write
* driver junctions, and wire
xbli     replica_bitline    vss                vss                vss sky130_fd_pr__nfet_01v8 w=12   l=0.15 ad=3.48   as=3.48   pd=24.58 ps=24.58 $ 8 idle cells of 1.5 um
xbpre    replica_bitline    column_precharge_n vdd                vdd sky130_fd_pr__pfet_01v8 w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98  ps=2.98  $ as the column precharge
xbequ    replica_bitline    vdd                vdd                vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
xbwn     replica_bitline    vss                vss                vss sky130_fd_pr__nfet_01v8 w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58
xbwp     replica_bitline    vdd                vdd                vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
creplica_bitline replica_bitline vss 28f $ extracted tile, 16 cells of 1.76 fF

* Reference line of the replica sense amplifier, held at vdd
xrfi     reference          vss                vss                vss sky130_fd_pr__nfet_01v8 w=24   l=0.15 ad=6.96   as=6.96   pd=48.58 ps=48.58 $ 16 idle cells
xrfhold  reference          vss                vdd                vdd sky130_fd_pr__pfet_01v8 w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98  ps=2.98  $ keeps the line at vdd
creference reference vss 28f $ extracted tile, 16 cells of 1.76 fF

* ------------------------------------------------------------------------------
* Detector and sense-enable latch
* ------------------------------------------------------------------------------

* detector for the write flag and done
xpdet    detect             replica_bitline    vdd                vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ trip raised for an early edge
xndet    detect             replica_bitline    vss                vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdetb   detect_n           detect             vdd                vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xndetb   detect_n           detect             vss                vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ on the read path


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

* Sense-enable set, a NOR of the replica bitline and the write flag
xpst1    set_stack          replica_bitline    vdd                vdd sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.375 as=0.725 pd=5.3 ps=5.58  $ trips near 0.8 V
xpst2    set                write_flag         set_stack          vdd sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725 as=0.375 pd=5.58 ps=5.3
xnst1    set                replica_bitline    vss                vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnst2    set                write_flag         vss                vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Sense-enable latch, an AOI21 with its own output fed back. Set is two
* gates from sense_enable. The latch holds until the columns' precharge
* returns, so the amplifiers reset while precharge drives the bitlines and
* their kickback never lifts a floating line.
xnla_p   enable_latch_n     column_precharge_n latch_pull         vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=0.6    pd=8.58  ps=8.3   $ in series with the set edge
xnla_s   latch_pull         set                vss                vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=0.6    as=1.16   pd=8.3   ps=8.58
xnla_h   latch_pull         enable_latch       vss                vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xpla_p   enable_latch_n     column_precharge_n vdd                vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ reset
xpla_s   enable_latch_n     set                latch_hold         vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126  pd=2.26  ps=1.98
xpla_h   latch_hold         enable_latch       vdd                vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126  as=0.2436 pd=1.98  ps=2.26
xplb     enable_latch       enable_latch_n     vdd                vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xnlb     enable_latch       enable_latch_n     vss                vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* Sense-enable driver, 16 sense amplifiers and the replica, about 0.13 pF
xpse     sense_enable       enable_latch_n     vdd                vdd sky130_fd_pr__pfet_01v8 w=24   l=0.15 ad=6.96   as=6.96   pd=48.58 ps=48.58
xnse     sense_enable       enable_latch_n     vss                vss sky130_fd_pr__nfet_01v8 w=8    l=0.15 ad=2.32   as=2.32   pd=16.58 ps=16.58

* ------------------------------------------------------------------------------
* Replica sense amplifier
* ------------------------------------------------------------------------------

* The StrongARM of cirhold_sense.sp, resolving between the replica bitline
* and the reference line. Only the reference side falls.
xtail    tail               sense_enable       vss                vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin_t    drain_t            replica_bitline    tail               vss sky130_fd_pr__nfet_01v8 w=3.5  l=0.3  ad=1.015 as=1.015 pd=7.58 ps=7.58
xin_c    drain_c            reference          tail               vss sky130_fd_pr__nfet_01v8 w=3.5  l=0.3  ad=1.015 as=1.015 pd=7.58 ps=7.58
xlatn_t  latch_t            latch_c            drain_t            vss sky130_fd_pr__nfet_01v8 w=5    l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlatn_c  latch_c            latch_t            drain_c            vss sky130_fd_pr__nfet_01v8 w=5    l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlatp_t  latch_t            latch_c            vdd                vdd sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xlatp_c  latch_c            latch_t            vdd                vdd sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xrst_t   latch_t            sense_enable       vdd                vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrst_c   latch_c            sense_enable       vdd                vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrsd_t   drain_t            sense_enable       vdd                vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrsd_c   drain_c            sense_enable       vdd                vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinp_t   spare              latch_t            vdd                vdd sky130_fd_pr__pfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xinn_t   spare              latch_t            vss                vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinp_c   resolved           latch_c            vdd                vdd sky130_fd_pr__pfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xinn_c   resolved           latch_c            vss                vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* ------------------------------------------------------------------------------
* Write drag replica
* ------------------------------------------------------------------------------

* The count starts once both the replica word line and write_enable are high,
* because the data and write_enable may launch after the word line, and it
* stays idle on reads.
* Each stage copies one side of a cell under write: an access device pulls
* the driven copy low, the rail-gated links drag the twin, and the twin
* carries the restoring devices and driver gates of the cell. A stage takes
* 1.5 ns at fs_cold and 2.5 ns at ss_hot, so three stages are the most that
* leave a write inside the 10 ns cycle at ss_hot. The twins are restored
* while the replica word line is low, through a wide PMOS because the copy of
* the restoring pull-up alone leaves the last stage high into the next access
* at ss_cold.
xwa1     drive1             replica_wordline   drag_start         vss sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.45   pd=6.58  ps=6.3   $ two in series, as one access device
xwe1     drag_start         write_enable       vss                vss sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.45   as=0.87   pd=6.3   ps=6.58
xwr1     drive1             replica_wordline   vdd                vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xln1     drive1             vdd                twin1              vss sky130_fd_pr__nfet_01v8 w=2.4  l=3.5  ad=0.696  as=0.696  pd=5.38  ps=5.38   $ copy of the links
xlp1     drive1             vss                twin1              vdd sky130_fd_pr__pfet_01v8 w=3.0  l=2.4  ad=0.87   as=0.87   pd=6.58  ps=6.58
xru1     twin1              replica_wordline   vdd                vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94  ps=3.94  $ copy of the restoring pair
xrs1     twin1              replica_wordline   vdd                vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ fast restore between accesses
xrn1     twin1              vss                vss                vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62  ps=5.62
xtp1     trip1              twin1              vdd                vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.35 ad=0.7308 as=0.7308 pd=5.62  ps=5.62  $ copy of the driver gates on the twin
xtn1     trip1              twin1              vss                vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62  ps=5.62

xwa2     drive2             trip1              vss                vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
xwr2     drive2             trip1              vdd                vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xln2     drive2             vdd                twin2              vss sky130_fd_pr__nfet_01v8 w=2.4  l=3.5  ad=0.696  as=0.696  pd=5.38  ps=5.38
xlp2     drive2             vss                twin2              vdd sky130_fd_pr__pfet_01v8 w=3.0  l=2.4  ad=0.87   as=0.87   pd=6.58  ps=6.58
xru2     twin2              replica_wordline   vdd                vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
xrs2     twin2              replica_wordline   vdd                vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xrn2     twin2              vss                vss                vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62  ps=5.62
xtp2     trip2              twin2              vdd                vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.35 ad=0.7308 as=0.7308 pd=5.62  ps=5.62
xtn2     trip2              twin2              vss                vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62  ps=5.62

xwa3     drive3             trip2              vss                vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
xwr3     drive3             trip2              vdd                vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xln3     drive3             vdd                twin3              vss sky130_fd_pr__nfet_01v8 w=2.4  l=3.5  ad=0.696  as=0.696  pd=5.38  ps=5.38
xlp3     drive3             vss                twin3              vdd sky130_fd_pr__pfet_01v8 w=3.0  l=2.4  ad=0.87   as=0.87   pd=6.58  ps=6.58
xru3     twin3              replica_wordline   vdd                vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
xrs3     twin3              replica_wordline   vdd                vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xrn3     twin3              vss                vss                vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62  ps=5.62
xtp3     trip3              twin3              vdd                vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.35 ad=0.7308 as=0.7308 pd=5.62  ps=5.62
xtn3     trip3              twin3              vss                vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62  ps=5.62

* ------------------------------------------------------------------------------
* Done
* ------------------------------------------------------------------------------

* done = (resolved, detect and no write, or dragged and write_flag) while the replica
* word line is high. Detect keeps a stale resolved from the previous read off
* done, and the word line ends the pulse.
xpwl     wordline_low       replica_wordline   vdd                vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.5  ad=0.435  as=0.435  pd=3.58 ps=3.58  $ L 0.5 keeps the trip near Vtn
xnwl     wordline_low       replica_wordline   vss                vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xpwh     wordline_high      wordline_low       vdd                vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnwh     wordline_high      wordline_low       vss                vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ low trip, falls early on the rise
xprda    read_done_n        resolved           vdd                vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xprdb    read_done_n        detect             vdd                vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xprdc    read_done_n        write_flag_n       vdd                vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnrda    read_done_n        resolved           read_stack1        vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.18 pd=2.98 ps=2.7
xnrdb    read_stack1        detect             read_stack2        vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.18 as=0.18 pd=2.7 ps=2.7
xnrdc    read_stack2        write_flag_n       vss                vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.18 as=0.348 pd=2.7 ps=2.98
xpwda    write_done_n       trip3              vdd                vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpwdb    write_done_n       write_flag         vdd                vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnwda    write_done_n       trip3              write_done_n_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.98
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
* Word-line reset
* ------------------------------------------------------------------------------

* A read's word line ends at the replica decision instead of at the
* sequencer's clear. The cell has pulled the low bitline nearly to ground by
* then, so this shortens the access rather than the bitline swing. The reset
* follows read_done_n and falls once the returning column precharge restores
* the replica bitline and resets the replica amplifier, well before the next
* rise of wordline_enable. Writes keep their word line until done.
xprs     wordline_reset     read_done_n        vdd                vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ decoder NOR2 input and 40 um of wire
xnrs     wordline_reset     read_done_n        vss                vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
creset   wordline_reset     vss                6f  $ wire estimate, timer to decoder

* ------------------------------------------------------------------------------
* Column precharge
* ------------------------------------------------------------------------------

* Precharge reaches the columns only once the replica word line is below
* about 10% of vdd, so a written bitline is never pulled up into an open cell.
* The delay is set by the trip of the word-line detector above, and the stack
* and driver are sized for speed. At ff_hot precharge falls only about 0.18 ns
* after the array word line, so no stage from the detector on may be sped up
* without checking precharge_margin_ns there.
xpch1    column_stack       precharge_n        vdd                vdd sky130_fd_pr__pfet_01v8 w=8    l=0.15 ad=1.2  as=2.32 pd=16.3  ps=16.58  $ fast, the detector sets the margin
xpch2    column_hold_n      wordline_high      column_stack       vdd sky130_fd_pr__pfet_01v8 w=8    l=0.15 ad=2.32 as=1.2  pd=16.58 ps=16.3
xnch1    column_hold_n      precharge_n        vss                vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ fast release of precharge
xnch2    column_hold_n      wordline_high      vss                vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
xpcd     column_precharge_n column_hold_n      vdd                vdd sky130_fd_pr__pfet_01v8 w=16   l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 16 columns, about 90 fF
xncd     column_precharge_n column_hold_n      vss                vss sky130_fd_pr__nfet_01v8 w=16   l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ sharp fall, all columns at once

.ends cirhold_timer
