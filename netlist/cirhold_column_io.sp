* ==============================================================================
* cirhold_column_io.sp      bitline precharge, equalize and write driver
* ==============================================================================

.subckt cirhold_column_io bl blb precharge_n write_enable data vdd vss

* ------------------------------------------------------------------------------
* Precharge and equalize
* ------------------------------------------------------------------------------

* 0 V to 90% in 0.5 ns at ss_cold, kept small for bitline junction load
xpre_t  bl       precharge_n  vdd      vdd sky130_fd_pr__pfet_01v8 w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98  ps=2.98
xpre_c  blb      precharge_n  vdd      vdd sky130_fd_pr__pfet_01v8 w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98  ps=2.98
xequ    bl       precharge_n  blb      vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58

* ------------------------------------------------------------------------------
* Write driver
* ------------------------------------------------------------------------------

* data inverter, drives two stack gates
xdinv_p data_b   data         vdd      vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xdinv_n data_b   data         vss      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* Pull-down stacks, write_enable on top so that a settled data input leaves
* the inner node at vss. Sized to hold the bitline below 0.15 V against one
* cell access device.
xwen_t  bl       write_enable stack_t  vss sky130_fd_pr__nfet_01v8 w=3.5  l=0.15 ad=1.015  as=0.525  pd=7.58  ps=7.3
xwdn_t  stack_t  data_b       vss      vss sky130_fd_pr__nfet_01v8 w=3.5  l=0.15 ad=0.525  as=1.015  pd=7.3   ps=7.58
xwen_c  blb      write_enable stack_c  vss sky130_fd_pr__nfet_01v8 w=3.5  l=0.15 ad=1.015  as=0.525  pd=7.58  ps=7.3
xwdn_c  stack_c  data         vss      vss sky130_fd_pr__nfet_01v8 w=3.5  l=0.15 ad=0.525  as=1.015  pd=7.3   ps=7.58

.ends cirhold_column_io
