cirhold_rowdec word-line timing and glitch
* ==============================================================================
* rowdec.sp             row decoder timing and old-row glitch
* ==============================================================================

.include ../netlist/cirhold_rowdec.sp

* ------------------------------------------------------------------------------
* Word-line load
* ------------------------------------------------------------------------------
* Each cell is its two access gates with the bitlines held high, plus 0.6 fF of
* wire, in four segments of four cells.
.subckt wordline_load near far bitline
xa0  bitline near bitline 0 sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa1  bitline near bitline 0 sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa2  bitline near bitline 0 sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa3  bitline near bitline 0 sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa4  bitline near bitline 0 sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa5  bitline near bitline 0 sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa6  bitline near bitline 0 sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa7  bitline near bitline 0 sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
c1   near 0 2.4f
r1   near segment1 10

xb0  bitline segment1 bitline 0 sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1  bitline segment1 bitline 0 sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2  bitline segment1 bitline 0 sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb3  bitline segment1 bitline 0 sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb4  bitline segment1 bitline 0 sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb5  bitline segment1 bitline 0 sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb6  bitline segment1 bitline 0 sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb7  bitline segment1 bitline 0 sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
c2   segment1 0 2.4f
r2   segment1 segment2 10

xc0  bitline segment2 bitline 0 sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1  bitline segment2 bitline 0 sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc2  bitline segment2 bitline 0 sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc3  bitline segment2 bitline 0 sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc4  bitline segment2 bitline 0 sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc5  bitline segment2 bitline 0 sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc6  bitline segment2 bitline 0 sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc7  bitline segment2 bitline 0 sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
c3   segment2 0 2.4f
r3   segment2 far 10

xd0  bitline far bitline 0 sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1  bitline far bitline 0 sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2  bitline far bitline 0 sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3  bitline far bitline 0 sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd4  bitline far bitline 0 sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd5  bitline far bitline 0 sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd6  bitline far bitline 0 sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd7  bitline far bitline 0 sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
c4   far 0 2.4f
.ends wordline_load

* ------------------------------------------------------------------------------
* Supplies and stimulus
* ------------------------------------------------------------------------------
* Row 5 with the address settled, then row 10 with the address changing on the
* enable edge, then row 5 again with the address 0.15 ns after the enable edge.
* Every address bit flips at each change.
vdd      vdd     0 {vdd}
vbitline bitline 0 {vdd}

.param hi={vdd}
venable  enable_pin   0 pwl(0 0  2n 0  2.1n {hi}  4n {hi}  4.1n 0
+                            6n 0  6.1n {hi}  8n {hi}  8.1n 0
+                            10n 0  10.1n {hi}  12n {hi}  12.1n 0)
vaddr0   address0_pin 0 pwl(0 0  0.5n 0  0.6n {hi}  6n {hi}  6.1n 0  10.15n 0  10.25n {hi})
vaddr1   address1_pin 0 pwl(0 0  6n 0  6.1n {hi}  10.15n {hi}  10.25n 0)
vaddr2   address2_pin 0 pwl(0 0  0.5n 0  0.6n {hi}  6n {hi}  6.1n 0  10.15n 0  10.25n {hi})
vaddr3   address3_pin 0 pwl(0 0  6n 0  6.1n {hi}  10.15n {hi}  10.25n 0)

renable  enable_pin   wordline_enable 1k
raddr0   address0_pin address0        1k
raddr1   address1_pin address1        1k
raddr2   address2_pin address2        1k
raddr3   address3_pin address3        1k

* ------------------------------------------------------------------------------
* Decoder and loads
* ------------------------------------------------------------------------------
* word-line reset low, as at every rise of the enable
xdut address0 address1 address2 address3 wordline_enable 0
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd 0 cirhold_rowdec

xload0  wl0  far0  bitline wordline_load
xload1  wl1  far1  bitline wordline_load
xload2  wl2  far2  bitline wordline_load
xload3  wl3  far3  bitline wordline_load
xload4  wl4  far4  bitline wordline_load
xload5  wl5  far5  bitline wordline_load
xload6  wl6  far6  bitline wordline_load
xload7  wl7  far7  bitline wordline_load
xload8  wl8  far8  bitline wordline_load
xload9  wl9  far9  bitline wordline_load
xload10 wl10 far10 bitline wordline_load
xload11 wl11 far11 bitline wordline_load
xload12 wl12 far12 bitline wordline_load
xload13 wl13 far13 bitline wordline_load
xload14 wl14 far14 bitline wordline_load
xload15 wl15 far15 bitline wordline_load

* ------------------------------------------------------------------------------
* Analysis and figures
* ------------------------------------------------------------------------------
.save v(wordline_enable) v(far5) v(far10)
+ v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
+ v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
.tran 5p 13.5n

* Row 5 with a settled address, row 10 on the same edge, row 5 late
.meas tran rise_settled trig v(wordline_enable) val={vdd/2} rise=1 targ v(far5)  val={vdd/2} rise=1
.meas tran fall_settled trig v(wordline_enable) val={vdd/2} fall=1 targ v(far5)  val={vdd/2} fall=1
.meas tran rise_same    trig v(wordline_enable) val={vdd/2} rise=2 targ v(far10) val={vdd/2} rise=1
.meas tran fall_same    trig v(wordline_enable) val={vdd/2} fall=2 targ v(far10) val={vdd/2} fall=1
.meas tran rise_late    trig v(wordline_enable) val={vdd/2} rise=3 targ v(far5)  val={vdd/2} rise=2
.meas tran fall_late    trig v(wordline_enable) val={vdd/2} fall=3 targ v(far5)  val={vdd/2} fall=2

* Settled levels of the selected line
.meas tran high_same    min v(far10) from=7n    to=8n
.meas tran low_after    max v(far10) from=9n    to=9.9n

* Previous row while the next is accessed
.meas tran old5         max v(wl5)   from=5.9n  to=9n
.meas tran old10        max v(wl10)  from=9.9n  to=13.5n

* Rows never selected, and each selected row before its first access
.meas tran idle5        max v(wl5)   from=0     to=1.9n
.meas tran idle10       max v(wl10)  from=0     to=5.9n
.meas tran idle0        max v(wl0)
.meas tran idle1        max v(wl1)
.meas tran idle2        max v(wl2)
.meas tran idle3        max v(wl3)
.meas tran idle4        max v(wl4)
.meas tran idle6        max v(wl6)
.meas tran idle7        max v(wl7)
.meas tran idle8        max v(wl8)
.meas tran idle9        max v(wl9)
.meas tran idle11       max v(wl11)
.meas tran idle12       max v(wl12)
.meas tran idle13       max v(wl13)
.meas tran idle14       max v(wl14)
.meas tran idle15       max v(wl15)

.meas tran wl_rise_ns         param='rise_same*1e9'
.meas tran wl_fall_ns         param='fall_same*1e9'
.meas tran wl_rise_late_ns    param='rise_late*1e9'
.meas tran wl_fall_late_ns    param='fall_late*1e9'
.meas tran wl_rise_settled_ns param='rise_settled*1e9'
.meas tran wl_high_v          param='high_same'
.meas tran wl_low_mv          param='low_after*1e3'
.meas tran old_row_mv         param='max(old5, old10)*1e3'
.meas tran idle_row_mv        param='max(max(max(max(idle0, idle1), max(idle2, idle3)), max(max(idle4, idle6), max(idle7, idle8))), max(max(max(idle9, idle11), max(idle12, idle13)), max(max(idle14, idle15), max(idle5, idle10))))*1e3'
.meas tran glitch_mv          param='max(old_row_mv, idle_row_mv)'

.end
