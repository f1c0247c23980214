# ==============================================================================
# sequencer.sdc      sequencer constraints inside the macro
# ==============================================================================

set period 10.0

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------
# The macro's clock buffer drives both clock ports, so the two clocks share one
# edge at the ports and every path between them is timed.
create_clock -name clk        -period $period [get_ports clk]
create_clock -name launch_clk -period $period [get_ports launch_clk]

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------
# The pins reach the sequencer through two-inverter buffers, and each output
# drives the first inverter of an output buffer (4.8 um of gate) and its wire.
# launch_clk has no tree, so the clock buffer's last inverter drives the seven
# launch registers directly. Its 2.1 um PMOS is close to the 2.0 um of inv_2,
# which sets the rising edge. That inverter also drives the root buffer on
# clk, which a driving cell on each port leaves out.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.010 [all_outputs]

# ------------------------------------------------------------------------------
# Port budgets
# ------------------------------------------------------------------------------
# The processor launches cs, we, robust, addr, din and the release of rst_n on
# the same edge, from registers that the chip's tree balances with this one,
# so these budgets count from the mean clock arrival at the clk registers. The
# processor's wiring and the macro's pin buffers take 0.1 to 2 ns.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set inputs  [get_ports {rst_n cs we robust addr[*] din[*]}]

set_input_delay {*}$outside -max 2.0 $inputs
set_input_delay {*}$outside -min 0.1 $inputs

# done is released at least 0.5 ns before the next edge (row
# completion_margin), which counts the sequencer's own delays from this port.
# The column bench at ff_hot in fast mode puts the earliest release 1.57 ns
# after the edge with a sequencer of no delay. The sequencer's own clock to
# output and clear to output, at least 0.5 ns at the fast Liberty, come before
# it in silicon, and 1.5 ns leaves room for a fast corner colder than ff_hot.
# The access that done ends starts at the launch registers, so both budgets
# count from their mean clock arrival, which is earlier than that of clk.
set launch [at_mean_arrival launch_clk]
set_input_delay {*}$launch -max [expr {$period - 0.5}] [get_ports done]
set_input_delay {*}$launch -min 1.5 [get_ports done]

# The read path gives the sequencer 1.15 ns from its clock port to the output
# buffers, tree included, and every output that starts or steers a read is
# held to it. late is read by the processor at the next edge, through the same
# pin buffers and wiring as the inputs, so it has the period less their 2.0 ns.
# write_enable and the data start no read. A write ends on the write-drag
# replica counted from write_enable, and the flow holds the data against
# write_enable with a check of its own, so both take the budget of late. No
# output has a hold budget, because the blocks inside the macro hold nothing
# at the next edge and late only changes after it.
set launch_outputs [get_ports {precharge_n wordline_enable tap_long address[*]}]
set write_outputs  [get_ports {write_enable data[*] late}]
set_output_delay -clock launch_clk -max [expr {$period - 1.15}] $launch_outputs
set_output_delay -clock clk        -max [expr {$period - 2.0}]  $write_outputs
set_output_delay -clock launch_clk -min 0.0 $launch_outputs
set_output_delay -clock clk        -min 0.0 $write_outputs

# ------------------------------------------------------------------------------
# Timing exceptions
# ------------------------------------------------------------------------------
# The access registers load only ones at a clock edge, and fall only through
# their clear from done, so their outputs have no falling clock-to-output path.
set_false_path -from [all_registers] -fall_to [get_ports {precharge_n wordline_enable write_enable}]
