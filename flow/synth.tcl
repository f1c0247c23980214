# ==============================================================================
# synth.tcl      sequencer synthesis onto sky130_fd_sc_hd
# ==============================================================================

yosys -import

set root    [file dirname [file dirname [file normalize [info script]]]]
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output  $root/build/sequencer

file mkdir $output

# Read and elaborate
read_liberty -lib $liberty
read_slang $root/rtl/cirhold_sequencer.sv --top cirhold_sequencer
hierarchy -check -top cirhold_sequencer

# The word-line and precharge registers hold the same value. Both carry keep,
# because opt_merge folds a plain twin into a kept register, and wordline_enable
# must stay on a flop of its own with a light load.
select -assert-count 2 {c:$driver$wordline_q} {c:$driver$release_q}
setattr -set keep 1 {c:$driver$wordline_q} {c:$driver$release_q}

# Generic synthesis
synth -top cirhold_sequencer -flatten

# Map onto the library
# The low-power isolation cells need a switched supply that this block lacks.
set dont_use {-dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*}
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean -purge

# The address, tap and data registers must change ahead of the enable that
# each accompanies, so they take dfxtp_2, whose rise into 16 fF leads that of
# the dfrtp_1 holding the enables by 0.05 ns at ss_n40C_1v60. The dfxtp_1
# trails it by 0.03 ns there.
chtype -set sky130_fd_sc_hd__dfxtp_2 t:sky130_fd_sc_hd__dfxtp_1

# Reports and netlist
select -assert-count 4  t:sky130_fd_sc_hd__dfrtp_*
select -assert-count 21 t:sky130_fd_sc_hd__dfxtp_*
select -assert-count 7  w:launch_clk %co t:sky130_fd_sc_hd__df* %i
tee -o $output/synth_check.txt check -assert
tee -o $output/synth_stat.txt stat -liberty $liberty
write_verilog -noattr $output/cirhold_sequencer.v
