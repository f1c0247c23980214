cirhold timer with one loaded column
* ==============================================================================
* timer.sp              replica timer on one column, reads and writes
* ==============================================================================

.include ../netlist/cirhold_bitcell.sp
.include ../netlist/cirhold_column_io.sp
.include ../netlist/cirhold_sense.sp
.include ../netlist/cirhold_rowdec.sp
.include ../netlist/cirhold_timer.sp

.csparam half = {vdd / 2}
.csparam low  = {vdd / 10}

* ------------------------------------------------------------------------------
* Loads of the other fifteen columns and cells
* ------------------------------------------------------------------------------

.subckt row_load wl vdd vss
xq0  vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xq1  vdd wl vdd vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
cwl  wl  vss 0.6f
.ends row_load

.subckt precharge_load precharge_n vdd
xpre_t vdd precharge_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xpre_c vdd precharge_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xequ   vdd precharge_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends precharge_load

.subckt enable_load sense_enable vdd vss
xtail  tail sense_enable vss vss sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58 ps=6.58
xrst_t vdd  sense_enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrst_c vdd  sense_enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrsd_t vdd  sense_enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrsd_c vdd  sense_enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
ctail  tail vss 1f
.ends enable_load

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vdd  vdd  0  {vdd}
vss  vss  0  0

* ------------------------------------------------------------------------------
* Sequencer outputs
* ------------------------------------------------------------------------------

* Five accesses: write 1, fast read, write 0, robust read, fast read. The
* ends of precharge_n, wordline_enable and write_enable are set in the
* control block 50 ps after done rises, from a first pass with long pulses.
* write_enable rises 0.25 ns after the clock edge. Raised together with
* precharge_n, it meets the column's equalizer still on, and the high bitline
* is pulled to about vdd/2 before the word line opens.
vprecharge   precharge_source  0  pwl(0 0 2n 0 2.1n {vdd} 16n {vdd} 16.1n 0 18n 0 18.1n {vdd} 32n {vdd} 32.1n 0 34n 0 34.1n {vdd} 48n {vdd} 48.1n 0 50n 0 50.1n {vdd} 64n {vdd} 64.1n 0 66n 0 66.1n {vdd} 80n {vdd} 80.1n 0)
vwordline    wordline_source   0  pwl(0 0 2n 0 2.1n {vdd} 16n {vdd} 16.1n 0 18n 0 18.1n {vdd} 32n {vdd} 32.1n 0 34n 0 34.1n {vdd} 48n {vdd} 48.1n 0 50n 0 50.1n {vdd} 64n {vdd} 64.1n 0 66n 0 66.1n {vdd} 80n {vdd} 80.1n 0)
vwrite       write_source      0  pwl(0 0 2.25n 0 2.35n {vdd} 16n {vdd} 16.1n 0 34.25n 0 34.35n {vdd} 48n {vdd} 48.1n 0)
vtap         tap_source        0  pwl(0 0 2n 0 2.1n {vdd} 18n {vdd} 18.1n 0 34n 0 34.1n {vdd} 50n {vdd} 50.1n {vdd} 66n {vdd} 66.1n 0)
vdata        data_source       0  pwl(0 0 2n 0 2.1n {vdd} 34n {vdd} 34.1n 0)
rprecharge   precharge_source  precharge_n     1k
rwordline    wordline_source   wordline_enable 1k
rwrite       write_source      write_enable    1k
rtap         tap_source        tap_long        1k
rdata        data_source       data            1k

* ------------------------------------------------------------------------------
* Decoder and column
* ------------------------------------------------------------------------------

* Address 0 selects wl0. The other rows' word lines are held low by the
* decoder.
xrowdec  vss vss vss vss wordline_enable
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd vss cirhold_rowdec

xcell0   bl blb wl0   vdd vss cirhold_bitcell
xcell1   bl blb wl1   vdd vss cirhold_bitcell
xcell2   bl blb wl2   vdd vss cirhold_bitcell
xcell3   bl blb wl3   vdd vss cirhold_bitcell
xcell4   bl blb wl4   vdd vss cirhold_bitcell
xcell5   bl blb wl5   vdd vss cirhold_bitcell
xcell6   bl blb wl6   vdd vss cirhold_bitcell
xcell7   bl blb wl7   vdd vss cirhold_bitcell
xcell8   bl blb wl8   vdd vss cirhold_bitcell
xcell9   bl blb wl9   vdd vss cirhold_bitcell
xcell10  bl blb wl10  vdd vss cirhold_bitcell
xcell11  bl blb wl11  vdd vss cirhold_bitcell
xcell12  bl blb wl12  vdd vss cirhold_bitcell
xcell13  bl blb wl13  vdd vss cirhold_bitcell
xcell14  bl blb wl14  vdd vss cirhold_bitcell
xcell15  bl blb wl15  vdd vss cirhold_bitcell

* the fifteen other cells of row 0
xrow0   wl0 vdd vss row_load
xrow1   wl0 vdd vss row_load
xrow2   wl0 vdd vss row_load
xrow3   wl0 vdd vss row_load
xrow4   wl0 vdd vss row_load
xrow5   wl0 vdd vss row_load
xrow6   wl0 vdd vss row_load
xrow7   wl0 vdd vss row_load
xrow8   wl0 vdd vss row_load
xrow9   wl0 vdd vss row_load
xrow10  wl0 vdd vss row_load
xrow11  wl0 vdd vss row_load
xrow12  wl0 vdd vss row_load
xrow13  wl0 vdd vss row_load
xrow14  wl0 vdd vss row_load

xcolumn  bl blb column_precharge_n write_enable data vdd vss cirhold_column_io
xsense   bl blb sense_enable dout vdd vss cirhold_sense
cdout    dout 0 20f

* the other fifteen columns on column_precharge_n and sense_enable
xprel0   column_precharge_n vdd precharge_load
xprel1   column_precharge_n vdd precharge_load
xprel2   column_precharge_n vdd precharge_load
xprel3   column_precharge_n vdd precharge_load
xprel4   column_precharge_n vdd precharge_load
xprel5   column_precharge_n vdd precharge_load
xprel6   column_precharge_n vdd precharge_load
xprel7   column_precharge_n vdd precharge_load
xprel8   column_precharge_n vdd precharge_load
xprel9   column_precharge_n vdd precharge_load
xprel10  column_precharge_n vdd precharge_load
xprel11  column_precharge_n vdd precharge_load
xprel12  column_precharge_n vdd precharge_load
xprel13  column_precharge_n vdd precharge_load
xprel14  column_precharge_n vdd precharge_load
xenl0    sense_enable vdd vss enable_load
xenl1    sense_enable vdd vss enable_load
xenl2    sense_enable vdd vss enable_load
xenl3    sense_enable vdd vss enable_load
xenl4    sense_enable vdd vss enable_load
xenl5    sense_enable vdd vss enable_load
xenl6    sense_enable vdd vss enable_load
xenl7    sense_enable vdd vss enable_load
xenl8    sense_enable vdd vss enable_load
xenl9    sense_enable vdd vss enable_load
xenl10   sense_enable vdd vss enable_load
xenl11   sense_enable vdd vss enable_load
xenl12   sense_enable vdd vss enable_load
xenl13   sense_enable vdd vss enable_load
xenl14   sense_enable vdd vss enable_load

* ------------------------------------------------------------------------------
* Timer
* ------------------------------------------------------------------------------

xtimer   wordline_enable precharge_n write_enable tap_long
+ sense_enable column_precharge_n done vdd vss cirhold_timer

* cell 0 starts at 0, so that the first write flips it
.ic v(xcell0.q)=0 v(xcell0.qc)=0 v(xcell0.qb)={vdd} v(xcell0.qbc)={vdd}

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.control
set num_threads=1
save wordline_enable sense_enable done bl blb wl0 dout column_precharge_n
+ xtimer.replica_wordline xcell0.q xcell0.qc xcell0.qb xcell0.qbc

* first pass, long pulses, gives the time of done in each access
tran 5p 82n
let done0 = 0
meas tran done0 when v(done)=half rise=1 td=2n
let done1 = 0
meas tran done1 when v(done)=half rise=1 td=18n
let done2 = 0
meas tran done2 when v(done)=half rise=1 td=34n
let done3 = 0
meas tran done3 when v(done)=half rise=1 td=50n
let done4 = 0
meas tran done4 when v(done)=half rise=1 td=66n

* second pass, each access ended 50 ps after done
let stop0 = 16n
if done0 > 0
  let stop0 = done0 + 50p
end
let fall0 = stop0 + 100p
let stop1 = 32n
if done1 > 0
  let stop1 = done1 + 50p
end
let fall1 = stop1 + 100p
let stop2 = 48n
if done2 > 0
  let stop2 = done2 + 50p
end
let fall2 = stop2 + 100p
let stop3 = 64n
if done3 > 0
  let stop3 = done3 + 50p
end
let fall3 = stop3 + 100p
let stop4 = 80n
if done4 > 0
  let stop4 = done4 + 50p
end
let fall4 = stop4 + 100p
let vdd_level = half * 2
alter @vprecharge[pwl] = [ 0 0 2n 0 2.1n $&vdd_level $&stop0 $&vdd_level $&fall0 0 18n 0 18.1n $&vdd_level $&stop1 $&vdd_level $&fall1 0 34n 0 34.1n $&vdd_level $&stop2 $&vdd_level $&fall2 0 50n 0 50.1n $&vdd_level $&stop3 $&vdd_level $&fall3 0 66n 0 66.1n $&vdd_level $&stop4 $&vdd_level $&fall4 0 ]
alter @vwordline[pwl] = [ 0 0 2n 0 2.1n $&vdd_level $&stop0 $&vdd_level $&fall0 0 18n 0 18.1n $&vdd_level $&stop1 $&vdd_level $&fall1 0 34n 0 34.1n $&vdd_level $&stop2 $&vdd_level $&fall2 0 50n 0 50.1n $&vdd_level $&stop3 $&vdd_level $&fall3 0 66n 0 66.1n $&vdd_level $&stop4 $&vdd_level $&fall4 0 ]
alter @vwrite[pwl] = [ 0 0 2.25n 0 2.35n $&vdd_level $&stop0 $&vdd_level $&fall0 0 34.25n 0 34.35n $&vdd_level $&stop2 $&vdd_level $&fall2 0 ]
tran 5p 82n

* per access: wordline_enable, done, precharge margin
meas tran wle0 when v(wordline_enable)=half rise=1 td=1.5n
meas tran dn0 when v(done)=half rise=1 td=2n
meas tran rwl0 when v(xtimer.replica_wordline)=low fall=1 td=2n
meas tran cpn0 when v(column_precharge_n)=half fall=1 td=2n
meas tran wle1 when v(wordline_enable)=half rise=1 td=17.5n
meas tran dn1 when v(done)=half rise=1 td=18n
meas tran rwl1 when v(xtimer.replica_wordline)=low fall=1 td=18n
meas tran cpn1 when v(column_precharge_n)=half fall=1 td=18n
meas tran wle2 when v(wordline_enable)=half rise=1 td=33.5n
meas tran dn2 when v(done)=half rise=1 td=34n
meas tran rwl2 when v(xtimer.replica_wordline)=low fall=1 td=34n
meas tran cpn2 when v(column_precharge_n)=half fall=1 td=34n
meas tran wle3 when v(wordline_enable)=half rise=1 td=49.5n
meas tran dn3 when v(done)=half rise=1 td=50n
meas tran rwl3 when v(xtimer.replica_wordline)=low fall=1 td=50n
meas tran cpn3 when v(column_precharge_n)=half fall=1 td=50n
meas tran wle4 when v(wordline_enable)=half rise=1 td=65.5n
meas tran dn4 when v(done)=half rise=1 td=66n
meas tran rwl4 when v(xtimer.replica_wordline)=low fall=1 td=66n
meas tran cpn4 when v(column_precharge_n)=half fall=1 td=66n

* reads
meas tran se1 when v(sense_enable)=half rise=1 td=18n
meas tran bl1 find v(bl) when v(sense_enable)=half rise=1 td=18n
meas tran blb1 find v(blb) when v(sense_enable)=half rise=1 td=18n
meas tran se3 when v(sense_enable)=half rise=1 td=50n
meas tran bl3 find v(bl) when v(sense_enable)=half rise=1 td=50n
meas tran blb3 find v(blb) when v(sense_enable)=half rise=1 td=50n
meas tran se4 when v(sense_enable)=half rise=1 td=66n
meas tran bl4 find v(bl) when v(sense_enable)=half rise=1 td=66n
meas tran blb4 find v(blb) when v(sense_enable)=half rise=1 td=66n

* writes
meas tran wlr0 when v(wl0)=half rise=1 td=2n
meas tran wlf0 when v(wl0)=half fall=1 td=2n
meas tran q0 when v(xcell0.q)=half rise=1 td=2n
meas tran qc0 when v(xcell0.qc)=half rise=1 td=2n
meas tran qb0 when v(xcell0.qb)=half fall=1 td=2n
meas tran qbc0 when v(xcell0.qbc)=half fall=1 td=2n
meas tran wlr2 when v(wl0)=half rise=1 td=34n
meas tran wlf2 when v(wl0)=half fall=1 td=34n
meas tran q2 when v(xcell0.q)=half fall=1 td=34n
meas tran qc2 when v(xcell0.qc)=half fall=1 td=34n
meas tran qb2 when v(xcell0.qb)=half rise=1 td=34n
meas tran qbc2 when v(xcell0.qbc)=half rise=1 td=34n

* dout after each access (the write 0 must leave the 1 read before it)
meas tran dout0 find v(dout) at=17.8n
meas tran dout1 find v(dout) at=33.8n
meas tran dout2 find v(dout) at=49.8n
meas tran dout3 find v(dout) at=65.8n
meas tran dout4 find v(dout) at=81.8n

let sense_fast_ns = (se1 - wle1) * 1e9
let sense_fast2_ns = (se4 - wle4) * 1e9
let sense_robust_ns = (se3 - wle3) * 1e9
let split_fast_mv = abs(bl1 - blb1) * 1e3
let split_fast2_mv = abs(bl4 - blb4) * 1e3
let split_robust_mv = abs(bl3 - blb3) * 1e3
let done_fast_ns = (dn1 - wle1) * 1e9
let done_robust_ns = (dn3 - wle3) * 1e9
let done_write1_ns = (dn0 - wle0) * 1e9
let done_write0_ns = (dn2 - wle2) * 1e9
let write_pulse1_ns = (wlf0 - wlr0) * 1e9
let write_pulse0_ns = (wlf2 - wlr2) * 1e9
let write1_ns = (vecmax(q0) - wlr0) * 1e9
if qc0 - wlr0 > write1_ns * 1e-9
  let write1_ns = (qc0 - wlr0) * 1e9
end
if qb0 - wlr0 > write1_ns * 1e-9
  let write1_ns = (qb0 - wlr0) * 1e9
end
if qbc0 - wlr0 > write1_ns * 1e-9
  let write1_ns = (qbc0 - wlr0) * 1e9
end
let write0_ns = (q2 - wlr2) * 1e9
if qc2 - wlr2 > write0_ns * 1e-9
  let write0_ns = (qc2 - wlr2) * 1e9
end
if qb2 - wlr2 > write0_ns * 1e-9
  let write0_ns = (qb2 - wlr2) * 1e9
end
if qbc2 - wlr2 > write0_ns * 1e-9
  let write0_ns = (qbc2 - wlr2) * 1e9
end
let precharge_margin_ns = (cpn0 - rwl0) * 1e9
if (cpn1 - rwl1) * 1e9 < precharge_margin_ns
  let precharge_margin_ns = (cpn1 - rwl1) * 1e9
end
if (cpn2 - rwl2) * 1e9 < precharge_margin_ns
  let precharge_margin_ns = (cpn2 - rwl2) * 1e9
end
if (cpn3 - rwl3) * 1e9 < precharge_margin_ns
  let precharge_margin_ns = (cpn3 - rwl3) * 1e9
end
if (cpn4 - rwl4) * 1e9 < precharge_margin_ns
  let precharge_margin_ns = (cpn4 - rwl4) * 1e9
end
let dout_ok = (dout1 gt half) * (dout2 gt half) * (dout3 lt half) * (dout4 lt half)
echo "sense_fast_ns = $&sense_fast_ns"
echo "split_fast_mv = $&split_fast_mv"
echo "sense_fast2_ns = $&sense_fast2_ns"
echo "split_fast2_mv = $&split_fast2_mv"
echo "sense_robust_ns = $&sense_robust_ns"
echo "split_robust_mv = $&split_robust_mv"
echo "done_fast_ns = $&done_fast_ns"
echo "done_robust_ns = $&done_robust_ns"
echo "done_write1_ns = $&done_write1_ns"
echo "done_write0_ns = $&done_write0_ns"
echo "write_pulse1_ns = $&write_pulse1_ns"
echo "write_pulse0_ns = $&write_pulse0_ns"
echo "write1_ns = $&write1_ns"
echo "write0_ns = $&write0_ns"
echo "precharge_margin_ns = $&precharge_margin_ns"
echo "dout_ok = $&dout_ok"
.endc

.end
