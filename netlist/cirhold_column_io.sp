* ==============================================================================
* cirhold_column_io.sp      bitline precharge, equalize and write driver
* ==============================================================================

.subckt cirhold_column_io bl blb precharge_n write_enable data vdd vss

* ------------------------------------------------------------------------------
* Precharge and equalize
* ------------------------------------------------------------------------------

* 0 V to 90% in 0.43 ns at ss_cold on a column of 16 drawn cells, where
* 1.2 um took 0.63 ns. Their gate-drain overlap kicks the floating bitline
* above vdd as precharge_n rises, 84 mV at ff_hot, and 2.4 um with a 3 um
* equalizer gave 103 mV.
xpre_t  bl       precharge_n  vdd      vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xpre_c  blb      precharge_n  vdd      vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xequ    bl       precharge_n  blb      vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58

* ------------------------------------------------------------------------------
* Write enable
* ------------------------------------------------------------------------------

* The drivers are enabled only once precharge is released, because the
* sequencer raises write_enable on the same edge and a driver fighting the
* equalizer drags both bitlines down.
* The enable line spans both write drivers in the drawn block, about 10 fF
* of wire; the gate and inverter are sized for it, and its falling edge
* also ends the drivers' pull at the start of precharge.
xenp_a  enable_b write_enable vdd      vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
xenp_b  enable_b precharge_n  vdd      vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
xenn_a  enable_b write_enable enable_s vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.225  pd=3.58  ps=3.3
xenn_b  enable_s precharge_n  vss      vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.225  as=0.435  pd=3.3   ps=3.58
xeninvp enable   enable_b     vdd      vdd sky130_fd_pr__pfet_01v8 w=5.0  l=0.35 ad=1.45   as=1.45   pd=10.58 ps=10.58  $ off in hold, L 0.35 for hot leakage
xeninvn enable   enable_b     vss      vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58

* data inverter, drives two stack pairs
xdinv_p data_b   data         vdd      vdd sky130_fd_pr__pfet_01v8 w=2.5  l=0.35 ad=0.725  as=0.725  pd=5.58  ps=5.58  $ off while data is high
xdinv_n data_b   data         vss      vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* ------------------------------------------------------------------------------
* Write drivers
* ------------------------------------------------------------------------------

* Each bitline is driven to its level from both sides, because a floating high
* bitline is drained by the cell's low node and the write then stalls. The
* pull-down stacks hold the bitline near 0.15 V against one access device.
xwen_t  bl       enable       stack_t  vss sky130_fd_pr__nfet_01v8 w=5.0  l=0.15 ad=1.45   as=0.75   pd=10.58 ps=10.3
xwdn_t  stack_t  data_b       vss      vss sky130_fd_pr__nfet_01v8 w=5.0  l=0.15 ad=0.75   as=1.45   pd=10.3  ps=10.58
xwen_c  blb      enable       stack_c  vss sky130_fd_pr__nfet_01v8 w=5.0  l=0.15 ad=1.45   as=0.75   pd=10.58 ps=10.3
xwdn_c  stack_c  data         vss      vss sky130_fd_pr__nfet_01v8 w=5.0  l=0.15 ad=0.75   as=1.45   pd=10.3  ps=10.58

* Pull-ups, one device each. Until the twin has been dragged through the
* links, the written cell's pull-down holds its low node and sinks about
* 0.5 mA from the high bitline at tt. A narrower pull-up lengthens the drag,
* and the cell's own supply then draws what the pull-up saves.
xupn_ta up_t_b   enable       up_t_s   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126  pd=2.26  ps=1.98
xupn_tb up_t_s   data         vss      vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126  as=0.2436 pd=1.98  ps=2.26
xupp_ta up_t_b   enable       vdd      vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xupp_tb up_t_b   data         vdd      vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xupn_ca up_c_b   enable       up_c_s   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126  pd=2.26  ps=1.98
xupn_cb up_c_s   data_b       vss      vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126  as=0.2436 pd=1.98  ps=2.26
xupp_ca up_c_b   enable       vdd      vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xupp_cb up_c_b   data_b       vdd      vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xwup_t  bl       up_t_b       vdd      vdd sky130_fd_pr__pfet_01v8 w=5.0  l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58  $ 0.42 um adds 0.9 ns to a write of 1 at fs_hot
xwup_c  blb      up_c_b       vdd      vdd sky130_fd_pr__pfet_01v8 w=5.0  l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58  $ 1 um saves 0.12 pC a write of 0 at tt, the cell draws 0.14 pC more

.ends cirhold_column_io
