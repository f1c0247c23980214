sequencer bench, write and read through the d_cosim view
* ==============================================================================
* sequencer.sp      d_cosim sequencer, one write and one read
* ==============================================================================

.param robust = 0

.include ../rtl/cirhold_sequencer.spice

* ------------------------------------------------------------------------------
* Supply and clock
* ------------------------------------------------------------------------------
vsupply  vdd        0  {vdd}
vclk     clk_source 0  pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk     clk_source clk  1k
cclk     clk        0  5f

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* Reset ends at 12 ns, edge 2 (15 ns) meets cs low, edge 3 (25 ns) writes 0xA5A5
* to address 5, edge 4 (35 ns) reads address 10 with din at 0x5A5A, and edge 5
* (45 ns) meets cs low again.
vrst     rst_source    0  pwl(0 0 12n 0 12.1n {vdd})
vcs      cs_source     0  pwl(0 0 20n 0 20.1n {vdd} 40n {vdd} 40.1n 0)
vwe      we_source     0  pwl(0 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0)
vrobust  robust_source 0  {robust*vdd}
vfive    five_source   0  pwl(0 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0)
vten     ten_source    0  pwl(0 0 30n 0 30.1n {vdd})
vdina    dina_source   0  pwl(0 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0)
vdinb    dinb_source   0  pwl(0 0 30n 0 30.1n {vdd})

* Replica timer stand-in, 2 ns after every clock edge for 1.5 ns
vdone    done_source   0  pulse(0 {vdd} 7n 100p 100p 1.4n 10n)

rrst     rst_source    rst_n   1k
rcs      cs_source     cs      1k
rwe      we_source     we      1k
rrobust  robust_source robust  1k
rfive    five_source   five    1k
rten     ten_source    ten     1k
rdina    dina_source   dina    1k
rdinb    dinb_source   dinb    1k
rdone    done_source   done    1k

* ------------------------------------------------------------------------------
* Sequencer
* ------------------------------------------------------------------------------
* addr follows five (0101) or ten (1010), din follows dina where 0xA5A5 has a one
xsequencer clk rst_n cs we robust five ten five ten
+ dina dinb dina dinb dinb dina dinb dina dina dinb dina dinb dinb dina dinb dina
+ done
+ seq_precharge_n seq_wordline_enable seq_write_enable seq_tap_long
+ seq_address0 seq_address1 seq_address2 seq_address3
+ seq_data0  seq_data1  seq_data2  seq_data3  seq_data4  seq_data5  seq_data6
+ seq_data7  seq_data8  seq_data9  seq_data10 seq_data11 seq_data12 seq_data13
+ seq_data14 seq_data15 seq_late
+ vdd 0 cirhold_sequencer_view

.tran 10p 50n 0 5p

.control
set num_threads=1
save vdd clk robust seq_precharge_n seq_wordline_enable seq_write_enable
+ seq_tap_long seq_address0 seq_address1 seq_address2 seq_address3
+ seq_data0 seq_data1 seq_data2 seq_data3 seq_data4 seq_data5 seq_data6
+ seq_data7 seq_data8 seq_data9 seq_data10 seq_data11 seq_data12 seq_data13
+ seq_data14 seq_data15 seq_late
run

* Clock to output at the write edge
* The measures in seconds go to /dev/null, so only the figures in ps are printed.
let half = v(vdd)[0] / 2
meas tran wordline_delay trig v(clk) val=$&half rise=3 targ v(seq_wordline_enable) val=$&half rise=1 > /dev/null
meas tran address_delay  trig v(clk) val=$&half rise=3 targ v(seq_address0)        val=$&half rise=1 > /dev/null
let wordline_delay_ps = wordline_delay * 1e12
let address_delay_ps  = address_delay * 1e12
echo "wordline_delay_ps = $&wordline_delay_ps"
echo "address_delay_ps = $&address_delay_ps"

* Output levels
* Each word lists precharge_n, wordline_enable, write_enable, tap_long,
* address0 to 3, data0 to 15 and late as h (high), l (low) or r (the robust
* input).
set outputs = ( seq_precharge_n seq_wordline_enable seq_write_enable seq_tap_long
+ seq_address0 seq_address1 seq_address2 seq_address3
+ seq_data0 seq_data1 seq_data2 seq_data3 seq_data4 seq_data5 seq_data6 seq_data7
+ seq_data8 seq_data9 seq_data10 seq_data11 seq_data12 seq_data13 seq_data14 seq_data15 seq_late )
set times    = ( 3n 13n 16n 26n 27.9n 30n 36n 40n 46n )
set expected = ( lllllllllllllllllllllllll lllllllllllllllllllllllll lllllllllllllllllllllllll
+ hhhhhlhlhlhllhlhhlhllhlhl lllhhlhlhlhllhlhhlhllhlhl lllhhlhlhlhllhlhhlhllhlhl
+ hhlrlhlhlhlhhlhllhlhhlhll lllrlhlhlhlhhlhllhlhhlhll lllrlhlhlhlhhlhllhlhhlhll )

* Samples are read from a uniform grid at the .tran step, so no measure prints
* a line per sample.
linearize vdd robust $outputs
let grid = 10p
let low_limit  = 0.1 * v(vdd)[0]
let high_limit = 0.9 * v(vdd)[0]
let robust_high = v(robust)[0] gt 0.5 * v(vdd)[0]
let errors = 0
let sample = 1
foreach time $times
  set word = $expected[$&sample]
  let index = floor($time / grid + 0.5)
  let position = 0
  foreach node $outputs
    strslice bit "$word" $&position 1
    let want = 0
    strcmp is_high "$bit" "h"
    if $is_high = 0
      let want = 1
    end
    strcmp is_robust "$bit" "r"
    if $is_robust = 0
      let want = robust_high
    end
    let level = v($node)[index]
    if want
      if level lt high_limit
        let errors = errors + 1
        echo "wrong level: $node at $time"
      end
    else
      if level gt low_limit
        let errors = errors + 1
        echo "wrong level: $node at $time"
      end
    end
    let position = position + 1
  end
  let sample = sample + 1
end
echo "errors = $&errors"
.endc

.end
