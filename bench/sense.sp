cirhold sense amplifier decision, output and kickback
* ==============================================================================
* sense.sp      sense amplifier timing, kickback and output hold
* ==============================================================================

.include ../netlist/cirhold_sense.sp

.param split = 0.15
.param low   = {vdd - split}
.csparam half   = {vdd / 2}
.csparam period = 3n

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vdd     vdd     0  {vdd}
vamp    vdd_amp 0  {vdd}
vss     vss     0  0

* ------------------------------------------------------------------------------
* Bitlines, 25 fF each
* ------------------------------------------------------------------------------

* Four cycles of 3 ns: bl low, bl high, bl low, then bl high with
* sense_enable held low. The first cycle only sets the output latch.
* The levels reach each bitline through a PMOS pass device that turns off
* before sense_enable rises, so the kickback lands on floating bitlines.
vbl     bl_level   0  pwl(0 {low}  3n {low}  3.1n {vdd} 6n {vdd} 6.1n {low}  9n {low}  9.1n {vdd})
vblb    blb_level  0  pwl(0 {vdd}  3n {vdd}  3.1n {low} 6n {low} 6.1n {vdd}  9n {vdd}  9.1n {low})
rbl     bl_level   bl_source   1k
rblb    blb_level  blb_source  1k
xpass_t bl  hold_n bl_source  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpass_c blb hold_n blb_source vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cbl     bl   0  25f
cblb    blb  0  25f

vhold   hold_source  0  pwl(0 0 1.0n 0 1.1n {vdd} 2.6n {vdd} 2.7n 0
+                           4.0n 0 4.1n {vdd} 5.6n {vdd} 5.7n 0
+                           7.0n 0 7.1n {vdd} 8.6n {vdd} 8.7n 0
+                           10.0n 0 10.1n {vdd} 11.6n {vdd} 11.7n 0)
rhold   hold_source  hold_n  1k

* ------------------------------------------------------------------------------
* Sense enable and load
* ------------------------------------------------------------------------------

vse     se_source  0  pwl(0 0 1.4n 0 1.5n {vdd} 2.4n {vdd} 2.5n 0
+                         4.4n 0 4.5n {vdd} 5.4n {vdd} 5.5n 0
+                         7.4n 0 7.5n {vdd} 8.4n {vdd} 8.5n 0)
rse     se_source  sense_enable  1k

xdut    bl blb sense_enable dout vdd_amp vss cirhold_sense
cdout   dout  0  20f

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.control
set num_threads=1
save sense_enable se_source dout bl blb xdut.latch_t xdut.latch_c i(vamp)
tran 1p 12n 0 1p

* Crossing times are taken from a fixed 1 ps grid, not from meas, so that
* a missing edge shows as a time beyond the run instead of an error.
define rising(x, t0)   vecmin(time + (x lt half) + (time lt t0))
define falling(x, t0)  vecmin(time + (x gt half) + (time lt t0))
define window(t0, t1)  (time ge t0) * (time lt t1)
define value(x, t0)    vecmax(x * window(t0, t0 + 2p) - 10 * (1 - window(t0, t0 + 2p)))
define excursion(x, t0, t1) max(vecmax(x * window(t0, t1)) - value(x, t0), value(x, t0) - vecmin(x * window(t0, t1) + 10 * (1 - window(t0, t1))))

* decision and output, bl high then bl low
let enable_1 = rising(v(sense_enable), period + 1n)
let enable_2 = rising(v(sense_enable), 2 * period + 1n)
let latch_1  = falling(v(xdut.latch_t), period + 1n)
let latch_2  = falling(v(xdut.latch_c), 2 * period + 1n)
let output_1 = rising(v(dout), period + 1n)
let output_2 = falling(v(dout), 2 * period + 1n)
let decide   = max(latch_1 - enable_1, latch_2 - enable_2) * 1e9
let output   = max(output_1 - enable_1, output_2 - enable_2) * 1e9

* kickback, largest bitline excursion from its level at sense_enable
let kick_1   = max(excursion(v(bl), enable_1, 2 * period - 0.4n), excursion(v(blb), enable_1, 2 * period - 0.4n))
let kick_2   = max(excursion(v(bl), enable_2, 3 * period - 0.4n), excursion(v(blb), enable_2, 3 * period - 0.4n))
let kickback = max(kick_1, kick_2) * 1e3

* Charge of one decision, the mean of the two read cycles, from the
* amplifier's own supply and from the sense_enable driver into its gates.
* Both reads flip dout, so the supply figure holds half a charge of the
* 20 fF load, as a run of reads of alternating data does.
let last    = length(time) - 1
let step    = time[1, last] - time[0, last - 1]
let reads   = (time[1, last] gt period) * (time[1, last] le 3 * period)
let supply  = -0.5 * (i(vamp)[1, last] + i(vamp)[0, last - 1])
let drive   = (v(se_source) - v(sense_enable)) / 1k
let enable  = 0.5 * (drive[1, last] + drive[0, last - 1])
let charge  = mean(supply * step * reads) * last / 2 * 1e15
let gates   = mean(enable * (enable gt 0) * step * reads) * last / 2 * 1e15

* Output errors: a wrong level at the end of a cycle, or more dout edges
* than the two expected after the first cycle.
let out      = v(dout) gt half
let points   = length(out)
let after    = time[1, points - 1] gt period
let edges    = mean(abs(out[1, points - 1] - out[0, points - 2]) * after) * (points - 1)
let expected = vector(4) * 0
let expected[1] = 1
let errors   = 0
let cycle    = 0
while cycle lt 4
  let level = value(out, (cycle + 1) * period - 50p)
  if level ne expected[cycle]
    let errors = errors + 1
  end
  let cycle = cycle + 1
end
if edges gt 2
  let errors = errors + edges - 2
end

echo "decide_ns = $&decide"
echo "dout_ns = $&output"
echo "kickback_mv = $&kickback"
echo "charge_fc = $&charge"
echo "enable_fc = $&gates"
echo "dout_errors = $&errors"
.endc

.end
