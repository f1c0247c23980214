cirhold column write driver, precharge and equalize
* ==============================================================================
* column_io.sp      write against a cell, then precharge and equalize
* ==============================================================================

.include ../netlist/cirhold_column_io.sp

.csparam half      = {0.5 * vdd}
.csparam tenth     = {0.1 * vdd}
.csparam ninetieth = {0.9 * vdd}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vdd     vdd     0  {vdd}
vss     vss     0  0

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------

* Two cycles of 5 ns: precharge released, word line up, write 0 then
* write 1, word line and write_enable down, precharge again.
vpre    pre_source   0  pwl(0 0 1.0n 0 1.1n {vdd} 3.8n {vdd} 3.9n 0
+                           6.0n 0 6.1n {vdd} 8.8n {vdd} 8.9n 0)
vwe     we_source    0  pwl(0 0 1.5n 0 1.6n {vdd} 3.5n {vdd} 3.6n 0
+                           6.5n 0 6.6n {vdd} 8.5n {vdd} 8.6n 0)
vdata   data_source  0  pwl(0 0 4.5n 0 4.6n {vdd})
vwl     wl_source    0  pwl(0 0 1.2n 0 1.3n {vdd} 3.5n {vdd} 3.6n 0
+                           6.2n 0 6.3n {vdd} 8.5n {vdd} 8.6n 0)
rpre    pre_source   precharge_n   1k
rwe     we_source    write_enable  1k
rdata   data_source  data          1k
rwl     wl_source    wl            1k

* ------------------------------------------------------------------------------
* Column and loads
* ------------------------------------------------------------------------------

xdut    bl blb precharge_n write_enable data vdd vss cirhold_column_io
cbl     bl   0  25f
cblb    blb  0  25f

* access device of the cell being written, its high node held at vdd
xcell_t vdd  wl  bl   vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xcell_c vdd  wl  blb  vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.control
set num_threads=1
save precharge_n write_enable bl blb
tran 1p 11n 0 2p

* Crossing times are taken from the output grid, not from meas, so that a
* missing edge shows as a time beyond the run instead of an error.
define rising(x, h, t0)  vecmin(time + (x lt h) + (time lt t0))
define falling(x, h, t0) vecmin(time + (x gt h) + (time lt t0))
define window(t0, t1)    (time ge t0) * (time lt t1)
define value(x, t0)      vecmax(x * window(t0, t0 + 4p) - 10 * (1 - window(t0, t0 + 4p)))

* write 0 pulls bl, write 1 pulls blb
let enable_1 = rising(v(write_enable), half, 1n)
let enable_2 = rising(v(write_enable), half, 6n)
let write    = max(falling(v(bl), tenth, enable_1) - enable_1, falling(v(blb), tenth, enable_2) - enable_2) * 1e9
let fight    = max(value(v(bl), 3.4n), value(v(blb), 8.4n)) * 1e3

* precharge from the written level
let start_1   = falling(v(precharge_n), half, 3.5n)
let start_2   = falling(v(precharge_n), half, 8.5n)
let precharge = max(rising(v(bl), ninetieth, start_1) - start_1, rising(v(blb), ninetieth, start_2) - start_2) * 1e9
let equalize  = max(abs(value(v(bl) - v(blb), start_1 + 0.5n)), abs(value(v(bl) - v(blb), start_2 + 0.5n))) * 1e3

echo "write_ns = $&write"
echo "fight_mv = $&fight"
echo "precharge_ns = $&precharge"
echo "equalize_mv = $&equalize"
.endc

.end
