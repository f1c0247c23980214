* ==============================================================================
* cirhold_buffers.sp     pin and sequencer buffers
* ==============================================================================

.subckt cirhold_buffers clk rst_n cs we robust addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ clk_buf rst_n_buf cs_buf we_buf robust_buf addr_buf0 addr_buf1 addr_buf2 addr_buf3
+ din_buf0 din_buf1 din_buf2 din_buf3 din_buf4 din_buf5 din_buf6 din_buf7 din_buf8 din_buf9 din_buf10 din_buf11 din_buf12 din_buf13 din_buf14 din_buf15
+ seq_precharge_n seq_wordline_enable seq_write_enable seq_tap_long seq_address0 seq_address1 seq_address2 seq_address3
+ seq_data0 seq_data1 seq_data2 seq_data3 seq_data4 seq_data5 seq_data6 seq_data7
+ seq_data8 seq_data9 seq_data10 seq_data11 seq_data12 seq_data13 seq_data14 seq_data15
+ precharge_n wordline_enable write_enable tap_long address0 address1 address2 address3
+ data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 data10 data11 data12 data13 data14 data15
+ vdd vss

* ------------------------------------------------------------------------------
* Pin buffers
* ------------------------------------------------------------------------------
* Clock
xpclka      clk_inverted             clk                      vdd vdd sky130_fd_pr__pfet_01v8 w=2.8  l=0.15 ad=0.812 as=0.812 pd=6.18  ps=6.18   $ 0.1 ns budget, pin load
xnclka      clk_inverted             clk                      vss vss sky130_fd_pr__nfet_01v8 w=0.8  l=0.15 ad=0.232 as=0.232 pd=2.18  ps=2.18
xpclkb      clk_buf                  clk_inverted             vdd vdd sky130_fd_pr__pfet_01v8 w=2.1  l=0.15 ad=0.609 as=0.609 pd=4.78  ps=4.78   $ bridge input only
xnclkb      clk_buf                  clk_inverted             vss vss sky130_fd_pr__nfet_01v8 w=0.8  l=0.15 ad=0.232 as=0.232 pd=2.18  ps=2.18

* Control, address and data pins
xprstna     rst_n_inverted           rst_n                    vdd vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18  ps=3.18   $ minimum pin load
xnrstna     rst_n_inverted           rst_n                    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xprstnb     rst_n_buf                rst_n_inverted           vdd vdd sky130_fd_pr__pfet_01v8 w=1.6  l=0.15 ad=0.464 as=0.464 pd=3.78  ps=3.78   $ bridge input only
xnrstnb     rst_n_buf                rst_n_inverted           vss vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78  ps=1.78
xpcsa       cs_inverted              cs                       vdd vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18  ps=3.18
xncsa       cs_inverted              cs                       vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xpcsb       cs_buf                   cs_inverted              vdd vdd sky130_fd_pr__pfet_01v8 w=1.6  l=0.15 ad=0.464 as=0.464 pd=3.78  ps=3.78
xncsb       cs_buf                   cs_inverted              vss vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78  ps=1.78
xpwea       we_inverted              we                       vdd vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18  ps=3.18
xnwea       we_inverted              we                       vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xpweb       we_buf                   we_inverted              vdd vdd sky130_fd_pr__pfet_01v8 w=1.6  l=0.15 ad=0.464 as=0.464 pd=3.78  ps=3.78
xnweb       we_buf                   we_inverted              vss vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78  ps=1.78
xprobusta   robust_inverted          robust                   vdd vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18  ps=3.18
xnrobusta   robust_inverted          robust                   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xprobustb   robust_buf               robust_inverted          vdd vdd sky130_fd_pr__pfet_01v8 w=1.6  l=0.15 ad=0.464 as=0.464 pd=3.78  ps=3.78
xnrobustb   robust_buf               robust_inverted          vss vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78  ps=1.78

xpaddr0a    addr0_inverted           addr0                    vdd vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18  ps=3.18
xnaddr0a    addr0_inverted           addr0                    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xpaddr0b    addr_buf0                addr0_inverted           vdd vdd sky130_fd_pr__pfet_01v8 w=1.6  l=0.15 ad=0.464 as=0.464 pd=3.78  ps=3.78
xnaddr0b    addr_buf0                addr0_inverted           vss vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78  ps=1.78
xpaddr1a    addr1_inverted           addr1                    vdd vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18  ps=3.18
xnaddr1a    addr1_inverted           addr1                    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xpaddr1b    addr_buf1                addr1_inverted           vdd vdd sky130_fd_pr__pfet_01v8 w=1.6  l=0.15 ad=0.464 as=0.464 pd=3.78  ps=3.78
xnaddr1b    addr_buf1                addr1_inverted           vss vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78  ps=1.78
xpaddr2a    addr2_inverted           addr2                    vdd vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18  ps=3.18
xnaddr2a    addr2_inverted           addr2                    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xpaddr2b    addr_buf2                addr2_inverted           vdd vdd sky130_fd_pr__pfet_01v8 w=1.6  l=0.15 ad=0.464 as=0.464 pd=3.78  ps=3.78
xnaddr2b    addr_buf2                addr2_inverted           vss vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78  ps=1.78
xpaddr3a    addr3_inverted           addr3                    vdd vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18  ps=3.18
xnaddr3a    addr3_inverted           addr3                    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xpaddr3b    addr_buf3                addr3_inverted           vdd vdd sky130_fd_pr__pfet_01v8 w=1.6  l=0.15 ad=0.464 as=0.464 pd=3.78  ps=3.78
xnaddr3b    addr_buf3                addr3_inverted           vss vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78  ps=1.78

xpdin0a     din0_inverted            din0                     vdd vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18  ps=3.18
xndin0a     din0_inverted            din0                     vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xpdin0b     din_buf0                 din0_inverted            vdd vdd sky130_fd_pr__pfet_01v8 w=1.6  l=0.15 ad=0.464 as=0.464 pd=3.78  ps=3.78
xndin0b     din_buf0                 din0_inverted            vss vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78  ps=1.78
xpdin1a     din1_inverted            din1                     vdd vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18  ps=3.18
xndin1a     din1_inverted            din1                     vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xpdin1b     din_buf1                 din1_inverted            vdd vdd sky130_fd_pr__pfet_01v8 w=1.6  l=0.15 ad=0.464 as=0.464 pd=3.78  ps=3.78
xndin1b     din_buf1                 din1_inverted            vss vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78  ps=1.78
xpdin2a     din2_inverted            din2                     vdd vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18  ps=3.18
xndin2a     din2_inverted            din2                     vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xpdin2b     din_buf2                 din2_inverted            vdd vdd sky130_fd_pr__pfet_01v8 w=1.6  l=0.15 ad=0.464 as=0.464 pd=3.78  ps=3.78
xndin2b     din_buf2                 din2_inverted            vss vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78  ps=1.78
xpdin3a     din3_inverted            din3                     vdd vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18  ps=3.18
xndin3a     din3_inverted            din3                     vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xpdin3b     din_buf3                 din3_inverted            vdd vdd sky130_fd_pr__pfet_01v8 w=1.6  l=0.15 ad=0.464 as=0.464 pd=3.78  ps=3.78
xndin3b     din_buf3                 din3_inverted            vss vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78  ps=1.78
xpdin4a     din4_inverted            din4                     vdd vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18  ps=3.18
xndin4a     din4_inverted            din4                     vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xpdin4b     din_buf4                 din4_inverted            vdd vdd sky130_fd_pr__pfet_01v8 w=1.6  l=0.15 ad=0.464 as=0.464 pd=3.78  ps=3.78
xndin4b     din_buf4                 din4_inverted            vss vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78  ps=1.78
xpdin5a     din5_inverted            din5                     vdd vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18  ps=3.18
xndin5a     din5_inverted            din5                     vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xpdin5b     din_buf5                 din5_inverted            vdd vdd sky130_fd_pr__pfet_01v8 w=1.6  l=0.15 ad=0.464 as=0.464 pd=3.78  ps=3.78
xndin5b     din_buf5                 din5_inverted            vss vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78  ps=1.78
xpdin6a     din6_inverted            din6                     vdd vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18  ps=3.18
xndin6a     din6_inverted            din6                     vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xpdin6b     din_buf6                 din6_inverted            vdd vdd sky130_fd_pr__pfet_01v8 w=1.6  l=0.15 ad=0.464 as=0.464 pd=3.78  ps=3.78
xndin6b     din_buf6                 din6_inverted            vss vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78  ps=1.78
xpdin7a     din7_inverted            din7                     vdd vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18  ps=3.18
xndin7a     din7_inverted            din7                     vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xpdin7b     din_buf7                 din7_inverted            vdd vdd sky130_fd_pr__pfet_01v8 w=1.6  l=0.15 ad=0.464 as=0.464 pd=3.78  ps=3.78
xndin7b     din_buf7                 din7_inverted            vss vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78  ps=1.78
xpdin8a     din8_inverted            din8                     vdd vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18  ps=3.18
xndin8a     din8_inverted            din8                     vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xpdin8b     din_buf8                 din8_inverted            vdd vdd sky130_fd_pr__pfet_01v8 w=1.6  l=0.15 ad=0.464 as=0.464 pd=3.78  ps=3.78
xndin8b     din_buf8                 din8_inverted            vss vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78  ps=1.78
xpdin9a     din9_inverted            din9                     vdd vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18  ps=3.18
xndin9a     din9_inverted            din9                     vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xpdin9b     din_buf9                 din9_inverted            vdd vdd sky130_fd_pr__pfet_01v8 w=1.6  l=0.15 ad=0.464 as=0.464 pd=3.78  ps=3.78
xndin9b     din_buf9                 din9_inverted            vss vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78  ps=1.78
xpdin10a    din10_inverted           din10                    vdd vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18  ps=3.18
xndin10a    din10_inverted           din10                    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xpdin10b    din_buf10                din10_inverted           vdd vdd sky130_fd_pr__pfet_01v8 w=1.6  l=0.15 ad=0.464 as=0.464 pd=3.78  ps=3.78
xndin10b    din_buf10                din10_inverted           vss vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78  ps=1.78
xpdin11a    din11_inverted           din11                    vdd vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18  ps=3.18
xndin11a    din11_inverted           din11                    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xpdin11b    din_buf11                din11_inverted           vdd vdd sky130_fd_pr__pfet_01v8 w=1.6  l=0.15 ad=0.464 as=0.464 pd=3.78  ps=3.78
xndin11b    din_buf11                din11_inverted           vss vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78  ps=1.78
xpdin12a    din12_inverted           din12                    vdd vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18  ps=3.18
xndin12a    din12_inverted           din12                    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xpdin12b    din_buf12                din12_inverted           vdd vdd sky130_fd_pr__pfet_01v8 w=1.6  l=0.15 ad=0.464 as=0.464 pd=3.78  ps=3.78
xndin12b    din_buf12                din12_inverted           vss vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78  ps=1.78
xpdin13a    din13_inverted           din13                    vdd vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18  ps=3.18
xndin13a    din13_inverted           din13                    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xpdin13b    din_buf13                din13_inverted           vdd vdd sky130_fd_pr__pfet_01v8 w=1.6  l=0.15 ad=0.464 as=0.464 pd=3.78  ps=3.78
xndin13b    din_buf13                din13_inverted           vss vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78  ps=1.78
xpdin14a    din14_inverted           din14                    vdd vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18  ps=3.18
xndin14a    din14_inverted           din14                    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xpdin14b    din_buf14                din14_inverted           vdd vdd sky130_fd_pr__pfet_01v8 w=1.6  l=0.15 ad=0.464 as=0.464 pd=3.78  ps=3.78
xndin14b    din_buf14                din14_inverted           vss vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78  ps=1.78
xpdin15a    din15_inverted           din15                    vdd vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18  ps=3.18
xndin15a    din15_inverted           din15                    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xpdin15b    din_buf15                din15_inverted           vdd vdd sky130_fd_pr__pfet_01v8 w=1.6  l=0.15 ad=0.464 as=0.464 pd=3.78  ps=3.78
xndin15b    din_buf15                din15_inverted           vss vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78  ps=1.78

* ------------------------------------------------------------------------------
* Sequencer output buffers
* ------------------------------------------------------------------------------
* Each output has a small first inverter because the sequencer port drives it.
* wordline_enable and the address use one design, to keep their skew small.
* Word-line enable and address
xpwlea      wordline_enable_inverted seq_wordline_enable      vdd vdd sky130_fd_pr__pfet_01v8 w=3.6  l=0.15 ad=1.044 as=1.044 pd=7.78  ps=7.78   $ small, sequencer port
xnwlea      wordline_enable_inverted seq_wordline_enable      vss vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98  ps=2.98
xpwleb      wordline_enable          wordline_enable_inverted vdd vdd sky130_fd_pr__pfet_01v8 w=6.5  l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58  $ decoder input and wire
xnwleb      wordline_enable          wordline_enable_inverted vss vss sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58  ps=5.58
xpaddress0a address0_inverted        seq_address0             vdd vdd sky130_fd_pr__pfet_01v8 w=3.6  l=0.15 ad=1.044 as=1.044 pd=7.78  ps=7.78
xnaddress0a address0_inverted        seq_address0             vss vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98  ps=2.98
xpaddress0b address0                 address0_inverted        vdd vdd sky130_fd_pr__pfet_01v8 w=6.5  l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58
xnaddress0b address0                 address0_inverted        vss vss sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58  ps=5.58
xpaddress1a address1_inverted        seq_address1             vdd vdd sky130_fd_pr__pfet_01v8 w=3.6  l=0.15 ad=1.044 as=1.044 pd=7.78  ps=7.78
xnaddress1a address1_inverted        seq_address1             vss vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98  ps=2.98
xpaddress1b address1                 address1_inverted        vdd vdd sky130_fd_pr__pfet_01v8 w=6.5  l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58
xnaddress1b address1                 address1_inverted        vss vss sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58  ps=5.58
xpaddress2a address2_inverted        seq_address2             vdd vdd sky130_fd_pr__pfet_01v8 w=3.6  l=0.15 ad=1.044 as=1.044 pd=7.78  ps=7.78
xnaddress2a address2_inverted        seq_address2             vss vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98  ps=2.98
xpaddress2b address2                 address2_inverted        vdd vdd sky130_fd_pr__pfet_01v8 w=6.5  l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58
xnaddress2b address2                 address2_inverted        vss vss sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58  ps=5.58
xpaddress3a address3_inverted        seq_address3             vdd vdd sky130_fd_pr__pfet_01v8 w=3.6  l=0.15 ad=1.044 as=1.044 pd=7.78  ps=7.78
xnaddress3a address3_inverted        seq_address3             vss vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98  ps=2.98
xpaddress3b address3                 address3_inverted        vdd vdd sky130_fd_pr__pfet_01v8 w=6.5  l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58
xnaddress3b address3                 address3_inverted        vss vss sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58  ps=5.58

* Precharge and write enable
xpprea      precharge_n_inverted     seq_precharge_n          vdd vdd sky130_fd_pr__pfet_01v8 w=3.6  l=0.15 ad=1.044 as=1.044 pd=7.78  ps=7.78   $ small, sequencer port
xnprea      precharge_n_inverted     seq_precharge_n          vss vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98  ps=2.98
xppreb      precharge_n              precharge_n_inverted     vdd vdd sky130_fd_pr__pfet_01v8 w=5.2  l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98  $ timer input and wire
xnpreb      precharge_n              precharge_n_inverted     vss vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xpwritea    write_enable_inverted    seq_write_enable         vdd vdd sky130_fd_pr__pfet_01v8 w=3.6  l=0.15 ad=1.044 as=1.044 pd=7.78  ps=7.78   $ small, sequencer port
xnwritea    write_enable_inverted    seq_write_enable         vss vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98  ps=2.98
xpwriteb    write_enable             write_enable_inverted    vdd vdd sky130_fd_pr__pfet_01v8 w=9.1  l=0.15 ad=2.639 as=2.639 pd=18.78 ps=18.78  $ sixteen write drivers
xnwriteb    write_enable             write_enable_inverted    vss vss sky130_fd_pr__nfet_01v8 w=3.5  l=0.15 ad=1.015 as=1.015 pd=7.58  ps=7.58

* Timer tap and write data
xptapa      tap_long_inverted        seq_tap_long             vdd vdd sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58  ps=5.58   $ no budget, light load
xntapa      tap_long_inverted        seq_tap_long             vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
xptapb      tap_long                 tap_long_inverted        vdd vdd sky130_fd_pr__pfet_01v8 w=3.9  l=0.15 ad=1.131 as=1.131 pd=8.38  ps=8.38   $ timer select
xntapb      tap_long                 tap_long_inverted        vss vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58
xpdata0a    data0_inverted           seq_data0                vdd vdd sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58  ps=5.58   $ no budget, light load
xndata0a    data0_inverted           seq_data0                vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
xpdata0b    data0                    data0_inverted           vdd vdd sky130_fd_pr__pfet_01v8 w=2.6  l=0.15 ad=0.754 as=0.754 pd=5.78  ps=5.78   $ one write driver
xndata0b    data0                    data0_inverted           vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xpdata1a    data1_inverted           seq_data1                vdd vdd sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58  ps=5.58
xndata1a    data1_inverted           seq_data1                vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
xpdata1b    data1                    data1_inverted           vdd vdd sky130_fd_pr__pfet_01v8 w=2.6  l=0.15 ad=0.754 as=0.754 pd=5.78  ps=5.78
xndata1b    data1                    data1_inverted           vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xpdata2a    data2_inverted           seq_data2                vdd vdd sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58  ps=5.58
xndata2a    data2_inverted           seq_data2                vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
xpdata2b    data2                    data2_inverted           vdd vdd sky130_fd_pr__pfet_01v8 w=2.6  l=0.15 ad=0.754 as=0.754 pd=5.78  ps=5.78
xndata2b    data2                    data2_inverted           vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xpdata3a    data3_inverted           seq_data3                vdd vdd sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58  ps=5.58
xndata3a    data3_inverted           seq_data3                vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
xpdata3b    data3                    data3_inverted           vdd vdd sky130_fd_pr__pfet_01v8 w=2.6  l=0.15 ad=0.754 as=0.754 pd=5.78  ps=5.78
xndata3b    data3                    data3_inverted           vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xpdata4a    data4_inverted           seq_data4                vdd vdd sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58  ps=5.58
xndata4a    data4_inverted           seq_data4                vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
xpdata4b    data4                    data4_inverted           vdd vdd sky130_fd_pr__pfet_01v8 w=2.6  l=0.15 ad=0.754 as=0.754 pd=5.78  ps=5.78
xndata4b    data4                    data4_inverted           vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xpdata5a    data5_inverted           seq_data5                vdd vdd sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58  ps=5.58
xndata5a    data5_inverted           seq_data5                vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
xpdata5b    data5                    data5_inverted           vdd vdd sky130_fd_pr__pfet_01v8 w=2.6  l=0.15 ad=0.754 as=0.754 pd=5.78  ps=5.78
xndata5b    data5                    data5_inverted           vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xpdata6a    data6_inverted           seq_data6                vdd vdd sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58  ps=5.58
xndata6a    data6_inverted           seq_data6                vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
xpdata6b    data6                    data6_inverted           vdd vdd sky130_fd_pr__pfet_01v8 w=2.6  l=0.15 ad=0.754 as=0.754 pd=5.78  ps=5.78
xndata6b    data6                    data6_inverted           vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xpdata7a    data7_inverted           seq_data7                vdd vdd sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58  ps=5.58
xndata7a    data7_inverted           seq_data7                vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
xpdata7b    data7                    data7_inverted           vdd vdd sky130_fd_pr__pfet_01v8 w=2.6  l=0.15 ad=0.754 as=0.754 pd=5.78  ps=5.78
xndata7b    data7                    data7_inverted           vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xpdata8a    data8_inverted           seq_data8                vdd vdd sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58  ps=5.58
xndata8a    data8_inverted           seq_data8                vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
xpdata8b    data8                    data8_inverted           vdd vdd sky130_fd_pr__pfet_01v8 w=2.6  l=0.15 ad=0.754 as=0.754 pd=5.78  ps=5.78
xndata8b    data8                    data8_inverted           vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xpdata9a    data9_inverted           seq_data9                vdd vdd sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58  ps=5.58
xndata9a    data9_inverted           seq_data9                vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
xpdata9b    data9                    data9_inverted           vdd vdd sky130_fd_pr__pfet_01v8 w=2.6  l=0.15 ad=0.754 as=0.754 pd=5.78  ps=5.78
xndata9b    data9                    data9_inverted           vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xpdata10a   data10_inverted          seq_data10               vdd vdd sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58  ps=5.58
xndata10a   data10_inverted          seq_data10               vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
xpdata10b   data10                   data10_inverted          vdd vdd sky130_fd_pr__pfet_01v8 w=2.6  l=0.15 ad=0.754 as=0.754 pd=5.78  ps=5.78
xndata10b   data10                   data10_inverted          vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xpdata11a   data11_inverted          seq_data11               vdd vdd sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58  ps=5.58
xndata11a   data11_inverted          seq_data11               vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
xpdata11b   data11                   data11_inverted          vdd vdd sky130_fd_pr__pfet_01v8 w=2.6  l=0.15 ad=0.754 as=0.754 pd=5.78  ps=5.78
xndata11b   data11                   data11_inverted          vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xpdata12a   data12_inverted          seq_data12               vdd vdd sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58  ps=5.58
xndata12a   data12_inverted          seq_data12               vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
xpdata12b   data12                   data12_inverted          vdd vdd sky130_fd_pr__pfet_01v8 w=2.6  l=0.15 ad=0.754 as=0.754 pd=5.78  ps=5.78
xndata12b   data12                   data12_inverted          vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xpdata13a   data13_inverted          seq_data13               vdd vdd sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58  ps=5.58
xndata13a   data13_inverted          seq_data13               vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
xpdata13b   data13                   data13_inverted          vdd vdd sky130_fd_pr__pfet_01v8 w=2.6  l=0.15 ad=0.754 as=0.754 pd=5.78  ps=5.78
xndata13b   data13                   data13_inverted          vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xpdata14a   data14_inverted          seq_data14               vdd vdd sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58  ps=5.58
xndata14a   data14_inverted          seq_data14               vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
xpdata14b   data14                   data14_inverted          vdd vdd sky130_fd_pr__pfet_01v8 w=2.6  l=0.15 ad=0.754 as=0.754 pd=5.78  ps=5.78
xndata14b   data14                   data14_inverted          vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xpdata15a   data15_inverted          seq_data15               vdd vdd sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58  ps=5.58
xndata15a   data15_inverted          seq_data15               vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
xpdata15b   data15                   data15_inverted          vdd vdd sky130_fd_pr__pfet_01v8 w=2.6  l=0.15 ad=0.754 as=0.754 pd=5.78  ps=5.78
xndata15b   data15                   data15_inverted          vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

.ends cirhold_buffers
