cirhold_buffers pin and sequencer buffer delays
* ==============================================================================
* buffers.sp            pin and sequencer buffer delays
* ==============================================================================

.include ../netlist/cirhold_buffers.sp
.include ../netlist/cirhold_late_buffer.sp

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* Every pin and every sequencer output rises at 1 ns and falls at 3 ns. Pins
* are driven through 1 kOhm. The sequencer outputs stand for the bridges, which
* give an ideal 100 ps edge.
vdd     vdd     0 {vdd}
.param hi={vdd}
vclock  clock_source 0 pwl(0 0  1n 0  1.1n {hi}  3n {hi}  3.1n 0)
vpins   pin_source   0 pwl(0 0  1n 0  1.1n {hi}  3n {hi}  3.1n 0)
vseq    seq_source   0 pwl(0 0  1n 0  1.1n {hi}  3n {hi}  3.1n 0)

rclk         clock_source clk 1k
rrstn        pin_source   rst_n 1k
rcs          pin_source   cs 1k
rwe          pin_source   we 1k
rrobust      pin_source   robust 1k
raddr0       pin_source   addr0 1k
raddr1       pin_source   addr1 1k
raddr2       pin_source   addr2 1k
raddr3       pin_source   addr3 1k
rdin0        pin_source   din0 1k
rdin1        pin_source   din1 1k
rdin2        pin_source   din2 1k
rdin3        pin_source   din3 1k
rdin4        pin_source   din4 1k
rdin5        pin_source   din5 1k
rdin6        pin_source   din6 1k
rdin7        pin_source   din7 1k
rdin8        pin_source   din8 1k
rdin9        pin_source   din9 1k
rdin10       pin_source   din10 1k
rdin11       pin_source   din11 1k
rdin12       pin_source   din12 1k
rdin13       pin_source   din13 1k
rdin14       pin_source   din14 1k
rdin15       pin_source   din15 1k

* Each sequencer output is its own net, tied to the shared edge by 1 mOhm
rprechargen  seq_source   seq_precharge_n 1m
rwordlineenable seq_source   seq_wordline_enable 1m
rwriteenable seq_source   seq_write_enable 1m
rtaplong     seq_source   seq_tap_long 1m
raddress0    seq_source   seq_address0 1m
raddress1    seq_source   seq_address1 1m
raddress2    seq_source   seq_address2 1m
raddress3    seq_source   seq_address3 1m
rdata0       seq_source   seq_data0 1m
rdata1       seq_source   seq_data1 1m
rdata2       seq_source   seq_data2 1m
rdata3       seq_source   seq_data3 1m
rdata4       seq_source   seq_data4 1m
rdata5       seq_source   seq_data5 1m
rdata6       seq_source   seq_data6 1m
rdata7       seq_source   seq_data7 1m
rdata8       seq_source   seq_data8 1m
rdata9       seq_source   seq_data9 1m
rdata10      seq_source   seq_data10 1m
rdata11      seq_source   seq_data11 1m
rdata12      seq_source   seq_data12 1m
rdata13      seq_source   seq_data13 1m
rdata14      seq_source   seq_data14 1m
rdata15      seq_source   seq_data15 1m
rlate        seq_source   seq_late 1m

* ------------------------------------------------------------------------------
* Buffers and loads
* ------------------------------------------------------------------------------
xdut clk rst_n cs we robust addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6
+ din7 din8 din9 din10 din11 din12 din13 din14 din15 clk_buf rst_n_buf cs_buf we_buf
+ robust_buf addr_buf0 addr_buf1 addr_buf2 addr_buf3 din_buf0 din_buf1 din_buf2 din_buf3
+ din_buf4 din_buf5 din_buf6 din_buf7 din_buf8 din_buf9 din_buf10 din_buf11 din_buf12
+ din_buf13 din_buf14 din_buf15 seq_precharge_n seq_wordline_enable seq_write_enable
+ seq_tap_long seq_address0 seq_address1 seq_address2 seq_address3 seq_data0 seq_data1
+ seq_data2 seq_data3 seq_data4 seq_data5 seq_data6 seq_data7 seq_data8 seq_data9
+ seq_data10 seq_data11 seq_data12 seq_data13 seq_data14 seq_data15 precharge_n
+ wordline_enable write_enable tap_long address0 address1 address2 address3 data0 data1
+ data2 data3 data4 data5 data6 data7 data8 data9 data10 data11 data12 data13 data14
+ data15 vdd 0 cirhold_buffers
xlate seq_late late vdd 0 cirhold_late_buffer

* Bridge inputs
cclkbuf        clk_buf          0 3f
crstnbuf       rst_n_buf        0 3f
ccsbuf         cs_buf           0 3f
cwebuf         we_buf           0 3f
crobustbuf     robust_buf       0 3f
caddrbuf0      addr_buf0        0 3f
caddrbuf1      addr_buf1        0 3f
caddrbuf2      addr_buf2        0 3f
caddrbuf3      addr_buf3        0 3f
cdinbuf0       din_buf0         0 3f
cdinbuf1       din_buf1         0 3f
cdinbuf2       din_buf2         0 3f
cdinbuf3       din_buf3         0 3f
cdinbuf4       din_buf4         0 3f
cdinbuf5       din_buf5         0 3f
cdinbuf6       din_buf6         0 3f
cdinbuf7       din_buf7         0 3f
cdinbuf8       din_buf8         0 3f
cdinbuf9       din_buf9         0 3f
cdinbuf10      din_buf10        0 3f
cdinbuf11      din_buf11        0 3f
cdinbuf12      din_buf12        0 3f
cdinbuf13      din_buf13        0 3f
cdinbuf14      din_buf14        0 3f
cdinbuf15      din_buf15        0 3f

* Next stages: decoder, timer, write drivers
cprechargen    precharge_n      0 15f
cwordlineenable wordline_enable  0 25f
cwriteenable   write_enable     0 60f
ctaplong       tap_long         0 10f
caddress0      address0         0 25f
caddress1      address1         0 25f
caddress2      address2         0 25f
caddress3      address3         0 25f
cdata0         data0            0 6f
cdata1         data1            0 6f
cdata2         data2            0 6f
cdata3         data3            0 6f
cdata4         data4            0 6f
cdata5         data5            0 6f
cdata6         data6            0 6f
cdata7         data7            0 6f
cdata8         data8            0 6f
cdata9         data9            0 6f
cdata10        data10           0 6f
cdata11        data11           0 6f
cdata12        data12           0 6f
cdata13        data13           0 6f
cdata14        data14           0 6f
cdata15        data15           0 6f

* Macro pin
clate          late             0 20f

* ------------------------------------------------------------------------------
* Analysis and figures
* ------------------------------------------------------------------------------
.save v(clk) v(clk_buf) v(addr0) v(addr_buf0) v(seq_source) v(wordline_enable) v(precharge_n) v(write_enable) v(tap_long) v(data0) v(address0) v(address1) v(address2) v(address3) v(late)
.tran 2p 5n

* Pin to bridge input
.meas tran clk_r                  trig v(clk) val={vdd/2} rise=1 targ v(clk_buf) val={vdd/2} rise=1
.meas tran clk_f                  trig v(clk) val={vdd/2} fall=1 targ v(clk_buf) val={vdd/2} fall=1
.meas tran pin_r                  trig v(addr0) val={vdd/2} rise=1 targ v(addr_buf0) val={vdd/2} rise=1
.meas tran pin_f                  trig v(addr0) val={vdd/2} fall=1 targ v(addr_buf0) val={vdd/2} fall=1

* Sequencer output to buffered net
.meas tran wle_r                  trig v(seq_source) val={vdd/2} rise=1 targ v(wordline_enable) val={vdd/2} rise=1
.meas tran wle_f                  trig v(seq_source) val={vdd/2} fall=1 targ v(wordline_enable) val={vdd/2} fall=1
.meas tran address0_r             trig v(seq_source) val={vdd/2} rise=1 targ v(address0) val={vdd/2} rise=1
.meas tran address0_f             trig v(seq_source) val={vdd/2} fall=1 targ v(address0) val={vdd/2} fall=1
.meas tran address1_r             trig v(seq_source) val={vdd/2} rise=1 targ v(address1) val={vdd/2} rise=1
.meas tran address1_f             trig v(seq_source) val={vdd/2} fall=1 targ v(address1) val={vdd/2} fall=1
.meas tran address2_r             trig v(seq_source) val={vdd/2} rise=1 targ v(address2) val={vdd/2} rise=1
.meas tran address2_f             trig v(seq_source) val={vdd/2} fall=1 targ v(address2) val={vdd/2} fall=1
.meas tran address3_r             trig v(seq_source) val={vdd/2} rise=1 targ v(address3) val={vdd/2} rise=1
.meas tran address3_f             trig v(seq_source) val={vdd/2} fall=1 targ v(address3) val={vdd/2} fall=1
.meas tran write_r                trig v(seq_source) val={vdd/2} rise=1 targ v(write_enable) val={vdd/2} rise=1
.meas tran write_f                trig v(seq_source) val={vdd/2} fall=1 targ v(write_enable) val={vdd/2} fall=1
.meas tran precharge_r            trig v(seq_source) val={vdd/2} rise=1 targ v(precharge_n) val={vdd/2} rise=1
.meas tran precharge_f            trig v(seq_source) val={vdd/2} fall=1 targ v(precharge_n) val={vdd/2} fall=1
.meas tran tap_r                  trig v(seq_source) val={vdd/2} rise=1 targ v(tap_long) val={vdd/2} rise=1
.meas tran tap_f                  trig v(seq_source) val={vdd/2} fall=1 targ v(tap_long) val={vdd/2} fall=1
.meas tran data_r                 trig v(seq_source) val={vdd/2} rise=1 targ v(data0) val={vdd/2} rise=1
.meas tran data_f                 trig v(seq_source) val={vdd/2} fall=1 targ v(data0) val={vdd/2} fall=1
.meas tran late_r                 trig v(seq_source) val={vdd/2} rise=1 targ v(late) val={vdd/2} rise=1
.meas tran late_f                 trig v(seq_source) val={vdd/2} fall=1 targ v(late) val={vdd/2} fall=1

.meas tran clk_rise_ns                param='clk_r*1e9'
.meas tran clk_fall_ns                param='clk_f*1e9'
.meas tran clk_ns                     param='max(clk_r, clk_f)*1e9'
.meas tran pin_ns                     param='max(pin_r, pin_f)*1e9'
.meas tran wordline_enable_rise_ns    param='wle_r*1e9'
.meas tran wordline_enable_fall_ns    param='wle_f*1e9'
.meas tran wordline_enable_ns         param='max(wle_r, wle_f)*1e9'
.meas tran address_rise_ns            param='max(max(max(address0_r, address1_r), address2_r), address3_r)*1e9'
.meas tran address_fall_ns            param='max(max(max(address0_f, address1_f), address2_f), address3_f)*1e9'
.meas tran address_ns                 param='max(address_rise_ns, address_fall_ns)'
.meas tran write_enable_rise_ns       param='write_r*1e9'
.meas tran write_enable_fall_ns       param='write_f*1e9'
.meas tran write_enable_ns            param='max(write_r, write_f)*1e9'
.meas tran precharge_rise_ns          param='precharge_r*1e9'
.meas tran precharge_fall_ns          param='precharge_f*1e9'
.meas tran precharge_ns               param='max(precharge_r, precharge_f)*1e9'
.meas tran tap_long_ns                param='max(tap_r, tap_f)*1e9'
.meas tran data_ns                    param='max(data_r, data_f)*1e9'
.meas tran late_ns                    param='max(late_r, late_f)*1e9'

* Address edge against either wordline_enable edge, worst of the four bits
.meas tran skew0                      param='max(max(max(abs(address0_r - wle_r), abs(address0_r - wle_f)), abs(address0_f - wle_r)), abs(address0_f - wle_f))'
.meas tran skew1                      param='max(max(max(abs(address1_r - wle_r), abs(address1_r - wle_f)), abs(address1_f - wle_r)), abs(address1_f - wle_f))'
.meas tran skew2                      param='max(max(max(abs(address2_r - wle_r), abs(address2_r - wle_f)), abs(address2_f - wle_r)), abs(address2_f - wle_f))'
.meas tran skew3                      param='max(max(max(abs(address3_r - wle_r), abs(address3_r - wle_f)), abs(address3_f - wle_r)), abs(address3_f - wle_f))'
.meas tran skew_ps                    param='max(max(max(skew0, skew1), skew2), skew3)*1e12'

.end
