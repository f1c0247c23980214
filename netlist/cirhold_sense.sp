* ==============================================================================
* cirhold_sense.sp      StrongARM sense amplifier with output latch
* ==============================================================================

.subckt cirhold_sense bl blb sense_enable dout vdd vss

* ------------------------------------------------------------------------------
* StrongARM latch
* ------------------------------------------------------------------------------

* tail, 3 um for the drawn latch's wiring, decision in 0.15 ns at ss_hot
* extracted with a 150 mV split
xtail   tail     sense_enable vss      vss sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58

* The latch NMOS refers its threshold offset to the input almost one to one
* (0.8 to 0.9 at the shortest length, about 1.1 at L = 0.25), so the pair and
* the latch NMOS share the 9 to 11 mV sigma, about 6 and 7 mV each. Both
* areas cost charge on every decision, the latch NMOS on two nodes.

* input pair, 1.05 um2 each, narrow to cut drain charge and kickback
xin_t   drain_t  bl           tail     vss sky130_fd_pr__nfet_01v8 w=3.5  l=0.3  ad=1.015  as=1.015  pd=7.58  ps=7.58
xin_c   drain_c  blb          tail     vss sky130_fd_pr__nfet_01v8 w=3.5  l=0.3  ad=1.015  as=1.015  pd=7.58  ps=7.58

* cross-coupled inverters, latch NMOS 0.75 um2 each at L = 0.15, where it
* refers least offset and decides fastest, PMOS only restores
xlatn_t latch_t  latch_c      drain_t  vss sky130_fd_pr__nfet_01v8 w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58
xlatn_c latch_c  latch_t      drain_c  vss sky130_fd_pr__nfet_01v8 w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58
xlatp_t latch_t  latch_c      vdd      vdd sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78  ps=1.78
xlatp_c latch_c  latch_t      vdd      vdd sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78  ps=1.78

* reset, narrowest device because it loads sense_enable in every column,
* back within 20 mV of vdd in 1.1 ns at ss_cold
xrst_t  latch_t  sense_enable vdd      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrst_c  latch_c  sense_enable vdd      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrsd_t  drain_t  sense_enable vdd      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrsd_c  drain_c  sense_enable vdd      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Output latch and driver
* ------------------------------------------------------------------------------

* Inverters on both outputs give the latch equal loads whatever the stored
* data. A NAND latch placed directly on the outputs loads them unequally and
* gave 15 mV of offset that followed the stored data. The wide PMOS lifts the
* threshold for speed, and the side that stays high still dips too little
* to flip its inverter, so the sense bench counts no extra dout edge at any
* corner.
xinp_t  set      latch_t      vdd      vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xinn_t  set      latch_t      vss      vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78  ps=1.78
xinp_c  reset    latch_c      vdd      vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xinn_c  reset    latch_c      vss      vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78  ps=1.78

* set-reset latch, each side driven both ways, sized for the output driver
xdrp_q  q        latch_t      vdd      vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xdrn_q  q        reset        vss      vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98  ps=2.98
xdrp_b  q_b      latch_c      vdd      vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xdrn_b  q_b      set          vss      vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98  ps=2.98

* keeper, long and weak so the drivers overpower it
xkpp_q  q        q_b          vdd      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xkpn_q  q        q_b          vss      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xkpp_b  q_b      q            vdd      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xkpn_b  q_b      q            vss      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* output driver, 20 fF in about 90 ps at ss_cold
xdrv_p  dout     q_b          vdd      vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58
xdrv_n  dout     q_b          vss      vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58

.ends cirhold_sense
