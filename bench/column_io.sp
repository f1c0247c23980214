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

* Two cycles of 10 ns: precharge released, word line up, write 0 then
* write 1, word line and write_enable down, precharge again. The word line
* stays up 4.3 ns, because at fs_hot the twin of the written cell crosses
* over 2.4 ns after write_enable rises, and a word line of 2.3 ns leaves
* the cell holding its old value.
vpre    pre_source   0  pwl(0 0 1.0n 0 1.1n {vdd} 5.8n {vdd} 5.9n 0
+                           11.0n 0 11.1n {vdd} 15.8n {vdd} 15.9n 0)
vwe     we_source    0  pwl(0 0 1.5n 0 1.6n {vdd} 5.5n {vdd} 5.6n 0
+                           11.5n 0 11.6n {vdd} 15.5n {vdd} 15.6n 0)
vdata   data_source  0  pwl(0 0 8.0n 0 8.1n {vdd})
vwl     wl_source    0  pwl(0 0 1.2n 0 1.3n {vdd} 5.5n {vdd} 5.6n 0
+                           11.2n 0 11.3n {vdd} 15.5n {vdd} 15.6n 0)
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

* the cell being written, holding 1 so that each write flips it
xcell   bl blb wl vdd vss cirhold_bitcell
.ic v(xcell.q)={vdd} v(xcell.qc)={vdd} v(xcell.qb)=0 v(xcell.qbc)=0

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.control
set num_threads=1
save precharge_n write_enable bl blb xcell.q xcell.qc xcell.qb xcell.qbc
tran 1p 21n 0 2p

* Crossing times are taken from the output grid, not from meas, so that a
* missing edge shows as a time beyond the run instead of an error.
define rising(x, h, t0)  vecmin(time + (x lt h) + (time lt t0))
define falling(x, h, t0) vecmin(time + (x gt h) + (time lt t0))
define window(t0, t1)    (time ge t0) * (time lt t1)
define value(x, t0)      vecmax(x * window(t0, t0 + 4p) - 10 * (1 - window(t0, t0 + 4p)))

* write 0 pulls bl, write 1 pulls blb
let enable_1 = rising(v(write_enable), half, 1n)
let enable_2 = rising(v(write_enable), half, 11n)
let write    = max(falling(v(bl), tenth, enable_1) - enable_1, falling(v(blb), tenth, enable_2) - enable_2) * 1e9
let fight    = max(value(v(bl), 5.4n), value(v(blb), 15.4n)) * 1e3

* precharge from the written level
let start_1   = falling(v(precharge_n), half, 5.5n)
let start_2   = falling(v(precharge_n), half, 15.5n)
let precharge = max(rising(v(bl), ninetieth, start_1) - start_1, rising(v(blb), ninetieth, start_2) - start_2) * 1e9
let equalize  = max(abs(value(v(bl) - v(blb), start_1 + 0.5n)), abs(value(v(bl) - v(blb), start_2 + 0.5n))) * 1e3

* every storage node must hold the written value at the end of each write
define held(x, t0) value(x, t0) gt half
let zero_kept  = held(v(xcell.q), 10.9n) + held(v(xcell.qc), 10.9n) + (1 - held(v(xcell.qb), 10.9n)) + (1 - held(v(xcell.qbc), 10.9n))
let one_kept   = (1 - held(v(xcell.q), 20.9n)) + (1 - held(v(xcell.qc), 20.9n)) + held(v(xcell.qb), 20.9n) + held(v(xcell.qbc), 20.9n)
let unwritten  = zero_kept + one_kept

echo "write_ns = $&write"
echo "fight_mv = $&fight"
echo "precharge_ns = $&precharge"
echo "equalize_mv = $&equalize"
echo "unwritten = $&unwritten"
.endc

.end
