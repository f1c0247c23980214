* ==============================================================================
* cirhold_sense.sp      StrongARM sense amplifier with output latch
* ==============================================================================

.subckt cirhold_sense bl blb sense_enable dout vdd vss

* ------------------------------------------------------------------------------
* StrongARM latch
* ------------------------------------------------------------------------------

* tail, decision in 0.12 ns at ss_cold with a 150 mV split
xtail   tail     sense_enable vss      vss sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58

* input pair, 1.8 um2 each to keep the offset sigma near 8 mV
xin_t   drain_t  bl           tail     vss sky130_fd_pr__nfet_01v8 w=6    l=0.3  ad=1.74   as=1.74   pd=12.58 ps=12.58
xin_c   drain_c  blb          tail     vss sky130_fd_pr__nfet_01v8 w=6    l=0.3  ad=1.74   as=1.74   pd=12.58 ps=12.58

* cross-coupled inverters, NMOS at L = 0.3 because its offset refers to the
* input almost one to one
xlatn_t latch_t  latch_c      drain_t  vss sky130_fd_pr__nfet_01v8 w=4    l=0.3  ad=1.16   as=1.16   pd=8.58  ps=8.58
xlatn_c latch_c  latch_t      drain_c  vss sky130_fd_pr__nfet_01v8 w=4    l=0.3  ad=1.16   as=1.16   pd=8.58  ps=8.58
xlatp_t latch_t  latch_c      vdd      vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xlatp_c latch_c  latch_t      vdd      vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* reset, back to within 20 mV of vdd in 0.7 ns at ss_cold
xrst_t  latch_t  sense_enable vdd      vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xrst_c  latch_c  sense_enable vdd      vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xrsd_t  drain_t  sense_enable vdd      vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xrsd_c  drain_c  sense_enable vdd      vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* ------------------------------------------------------------------------------
* Output latch and driver
* ------------------------------------------------------------------------------

* Inverters on both outputs give the latch equal loads whatever the stored
* data. A NAND latch placed directly on the outputs loads them unequally and
* gave 15 mV of offset that followed the stored data. The wide PMOS lifts the
* threshold for speed, still well below the 1.06 V dip of the losing side.
xinp_t  set      latch_t      vdd      vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
xinn_t  set      latch_t      vss      vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xinp_c  reset    latch_c      vdd      vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
xinn_c  reset    latch_c      vss      vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* set-reset latch, each side driven both ways, sized for the output driver
xdrp_q  q        latch_t      vdd      vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
xdrn_q  q        reset        vss      vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
xdrp_b  q_b      latch_c      vdd      vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
xdrn_b  q_b      set          vss      vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58

* keeper, long and weak so the drivers overpower it
xkpp_q  q        q_b          vdd      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xkpn_q  q        q_b          vss      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xkpp_b  q_b      q            vdd      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xkpn_b  q_b      q            vss      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* output driver, 20 fF in about 70 ps at ss_cold
xdrv_p  dout     q_b          vdd      vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
xdrv_n  dout     q_b          vss      vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58

.ends cirhold_sense
