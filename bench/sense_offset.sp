cirhold sense amplifier input offset search
* ==============================================================================
* sense_offset.sp      input offset of one sense amplifier sample
* ==============================================================================

.include ../netlist/cirhold_sense.sp

.param split = 0    $ bl minus blb, mV

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vdd     vdd     0  {vdd}
vss     vss     0  0

* ------------------------------------------------------------------------------
* Bitlines, 25 fF each
* ------------------------------------------------------------------------------

* Each bitline is set through a PMOS pass device that turns off before
* sense_enable rises, so the latch sees floating bitlines as in the array.
vbl     bl_level   0  {vdd + min(split, 0) * 1m}
vblb    blb_level  0  {vdd - max(split, 0) * 1m}
rbl     bl_level   bl_source   1k
rblb    blb_level  blb_source  1k
xpass_t bl  hold_n bl_source  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpass_c blb hold_n blb_source vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cbl     bl   0  25f
cblb    blb  0  25f

vhold   hold_source  0  pwl(0 0 0.7n 0 0.8n {vdd})
rhold   hold_source  hold_n  1k

* ------------------------------------------------------------------------------
* Sense enable and load
* ------------------------------------------------------------------------------

vse     se_source  0  pwl(0 0 1.0n 0 1.1n {vdd})
rse     se_source  sense_enable  1k

xdut    bl blb sense_enable dout vdd vss cirhold_sense
cdout   dout  0  20f

* ------------------------------------------------------------------------------
* Bisection on the bitline split
* ------------------------------------------------------------------------------

* The decision is read from the last point of each run rather than by meas,
* because a failed meas keeps its previous value inside a loop. An offset at
* either end of the range is left unprinted, so that the run fails instead of
* reporting the range as the offset.
.control
set num_threads=1
save v(xdut.latch_t) v(xdut.latch_c)
let low = -100
let high = 100
let step = 0
while step lt 13
  let middle = (low + high) / 2
  alterparam split = $&middle
  reset
  tran 5p 1.5n
  let last = length(v(xdut.latch_t)) - 1
  let decision = v(xdut.latch_c)[last] - v(xdut.latch_t)[last]
  if decision gt 0
    let high = middle
  else
    let low = middle
  end
  destroy all
  let step = step + 1
end
let offset = (low + high) / 2
if abs(offset) lt 99
  echo "offset_mv = $&offset"
else
  echo "offset beyond the search range of 100 mV"
end
.endc

.end
