* ==============================================================================
* cirhold_sequencer.spice      d_cosim view of the access sequencer
* ==============================================================================

.subckt cirhold_sequencer_view clk rst_n cs we robust addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13
+ din14 din15 done seq_precharge_n seq_wordline_enable seq_write_enable
+ seq_tap_long seq_address0 seq_address1 seq_address2 seq_address3 seq_data0
+ seq_data1 seq_data2 seq_data3 seq_data4 seq_data5 seq_data6 seq_data7
+ seq_data8 seq_data9 seq_data10 seq_data11 seq_data12 seq_data13 seq_data14
+ seq_data15 seq_late vdd vss

* ------------------------------------------------------------------------------
* Models
* ------------------------------------------------------------------------------
* Every bridge delay is set, because XSPICE would otherwise add 1 ns at each
* crossing. Both input thresholds sit at half the supply, so no input is ever
* unknown, which the Verilator shim would drop. {vdd} is the global supply
* parameter, which the subcircuit sees through numparam. The bridges refer to
* ground, so vss must sit at 0 V.
.model cirhold_sequencer_adc adc_bridge (
+ in_low     = {0.5*vdd}
+ in_high    = {0.5*vdd}
+ rise_delay = 1p
+ fall_delay = 1p)

.model cirhold_sequencer_dac dac_bridge (
+ out_low    = 0
+ out_high   = {vdd}
+ out_undef  = {0.5*vdd}
+ input_load = 1f
+ t_rise     = 100p
+ t_fall     = 100p)

* The library is built by make cosim. $ROOT is the project's root, set by the
* sign-off tool in every run folder.
.model cirhold_sequencer_logic d_cosim (
+ simulation = "$ROOT/build/cirhold_sequencer.so"
+ delay      = 1p)

* ------------------------------------------------------------------------------
* Input bridges
* ------------------------------------------------------------------------------
a_in_clk      [clk]      [d_clk]      cirhold_sequencer_adc
a_in_rst_n    [rst_n]    [d_rst_n]    cirhold_sequencer_adc
a_in_cs       [cs]       [d_cs]       cirhold_sequencer_adc
a_in_we       [we]       [d_we]       cirhold_sequencer_adc
a_in_robust   [robust]   [d_robust]   cirhold_sequencer_adc
a_in_addr0    [addr0]    [d_addr0]    cirhold_sequencer_adc
a_in_addr1    [addr1]    [d_addr1]    cirhold_sequencer_adc
a_in_addr2    [addr2]    [d_addr2]    cirhold_sequencer_adc
a_in_addr3    [addr3]    [d_addr3]    cirhold_sequencer_adc
a_in_din0     [din0]     [d_din0]     cirhold_sequencer_adc
a_in_din1     [din1]     [d_din1]     cirhold_sequencer_adc
a_in_din2     [din2]     [d_din2]     cirhold_sequencer_adc
a_in_din3     [din3]     [d_din3]     cirhold_sequencer_adc
a_in_din4     [din4]     [d_din4]     cirhold_sequencer_adc
a_in_din5     [din5]     [d_din5]     cirhold_sequencer_adc
a_in_din6     [din6]     [d_din6]     cirhold_sequencer_adc
a_in_din7     [din7]     [d_din7]     cirhold_sequencer_adc
a_in_din8     [din8]     [d_din8]     cirhold_sequencer_adc
a_in_din9     [din9]     [d_din9]     cirhold_sequencer_adc
a_in_din10    [din10]    [d_din10]    cirhold_sequencer_adc
a_in_din11    [din11]    [d_din11]    cirhold_sequencer_adc
a_in_din12    [din12]    [d_din12]    cirhold_sequencer_adc
a_in_din13    [din13]    [d_din13]    cirhold_sequencer_adc
a_in_din14    [din14]    [d_din14]    cirhold_sequencer_adc
a_in_din15    [din15]    [d_din15]    cirhold_sequencer_adc
a_in_done     [done]     [d_done]     cirhold_sequencer_adc

* ------------------------------------------------------------------------------
* Sequencer
* ------------------------------------------------------------------------------
a_sequencer [d_clk d_rst_n d_cs d_we d_robust d_addr3 d_addr2 d_addr1 d_addr0
+ d_din15 d_din14 d_din13 d_din12 d_din11 d_din10 d_din9 d_din8 d_din7 d_din6
+ d_din5 d_din4 d_din3 d_din2 d_din1 d_din0 d_done]
+ [d_precharge_n d_wordline_enable d_write_enable d_tap_long d_address3
+ d_address2 d_address1 d_address0 d_data15 d_data14 d_data13 d_data12
+ d_data11 d_data10 d_data9 d_data8 d_data7 d_data6 d_data5 d_data4 d_data3
+ d_data2 d_data1 d_data0 d_late]
+ cirhold_sequencer_logic

* ------------------------------------------------------------------------------
* Output bridges
* ------------------------------------------------------------------------------
a_out_precharge_n     [d_precharge_n]     [seq_precharge_n]     cirhold_sequencer_dac
a_out_wordline_enable [d_wordline_enable] [seq_wordline_enable] cirhold_sequencer_dac
a_out_write_enable    [d_write_enable]    [seq_write_enable]    cirhold_sequencer_dac
a_out_tap_long        [d_tap_long]        [seq_tap_long]        cirhold_sequencer_dac
a_out_address0        [d_address0]        [seq_address0]        cirhold_sequencer_dac
a_out_address1        [d_address1]        [seq_address1]        cirhold_sequencer_dac
a_out_address2        [d_address2]        [seq_address2]        cirhold_sequencer_dac
a_out_address3        [d_address3]        [seq_address3]        cirhold_sequencer_dac
a_out_data0           [d_data0]           [seq_data0]           cirhold_sequencer_dac
a_out_data1           [d_data1]           [seq_data1]           cirhold_sequencer_dac
a_out_data2           [d_data2]           [seq_data2]           cirhold_sequencer_dac
a_out_data3           [d_data3]           [seq_data3]           cirhold_sequencer_dac
a_out_data4           [d_data4]           [seq_data4]           cirhold_sequencer_dac
a_out_data5           [d_data5]           [seq_data5]           cirhold_sequencer_dac
a_out_data6           [d_data6]           [seq_data6]           cirhold_sequencer_dac
a_out_data7           [d_data7]           [seq_data7]           cirhold_sequencer_dac
a_out_data8           [d_data8]           [seq_data8]           cirhold_sequencer_dac
a_out_data9           [d_data9]           [seq_data9]           cirhold_sequencer_dac
a_out_data10          [d_data10]          [seq_data10]          cirhold_sequencer_dac
a_out_data11          [d_data11]          [seq_data11]          cirhold_sequencer_dac
a_out_data12          [d_data12]          [seq_data12]          cirhold_sequencer_dac
a_out_data13          [d_data13]          [seq_data13]          cirhold_sequencer_dac
a_out_data14          [d_data14]          [seq_data14]          cirhold_sequencer_dac
a_out_data15          [d_data15]          [seq_data15]          cirhold_sequencer_dac
a_out_late            [d_late]            [seq_late]            cirhold_sequencer_dac

.ends cirhold_sequencer_view
