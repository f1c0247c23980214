# ==============================================================================
# routed_timing.tcl      routed sequencer slack at one corner
# ==============================================================================

set root    [file dirname [file dirname [file normalize [info script]]]]
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set results $root/build/flow/results/sky130hd/cirhold_sequencer/base
set library $::env(SEQUENCER_LIBRARY)

# ------------------------------------------------------------------------------
# Routed block
# ------------------------------------------------------------------------------
read_liberty $lib_dir/sky130_fd_sc_hd__$library.lib
if {[llength [get_libs -quiet sky130_fd_sc_hd__$library]] != 1} {
    error "Liberty sky130_fd_sc_hd__$library was not read"
}
read_verilog $results/6_final.v
link_design cirhold_sequencer
read_spef $results/6_final.spef

# launch_clk has no tree, so its port must reach the clock pins of the seven
# launch registers and nothing else.
set launch_loads [get_pins -quiet -of_objects [get_nets launch_clk]]
set launch_clock_pins [lsearch -all -inline [lmap pin $launch_loads {get_property $pin lib_pin_name}] CLK]
if {[llength $launch_loads] != 7 || [llength $launch_clock_pins] != 7} {
    error "launch_clk reaches [llength $launch_loads] pins, not the clock pins of the 7 launch registers"
}

# The derate is set before the constraints, because the input budgets are
# placed at the mean clock arrival, which it moves.
set_timing_derate -early 0.95
set_timing_derate -late  1.05
set ::clock_tree_built 1
source $root/flow/sequencer.sdc
set_propagated_clock [all_clocks]

# ------------------------------------------------------------------------------
# Path helpers
# ------------------------------------------------------------------------------
proc worst_slack {label min_max args} {
    set paths [find_timing_paths -path_delay $min_max -sort_by_slack -group_path_count 1000 {*}$args]
    if {![llength $paths]} {
        error "no $label path"
    }
    set worst [get_property [lindex $paths 0] slack]
    foreach path $paths {
        set worst [expr {min($worst, [get_property $path slack])}]
    }
    return $worst
}

proc end_arrival {label min_max args} {
    set path [lindex [find_timing_paths -path_delay $min_max -sort_by_slack {*}$args] 0]
    if {$path eq ""} {
        error "no $label path"
    }
    return [get_property [lindex [get_property $path points] end] arrival]
}

proc figure {name value} {
    if {![string is double -strict $value]} {
        error "$name is not a number: $value"
    }
    puts [format "%s %.4f" $name $value]
}

# ------------------------------------------------------------------------------
# Setup and hold
# ------------------------------------------------------------------------------
# Both take in every check of their kind, recovery and removal included.
figure setup_slack_ns [worst_slack setup max]
figure hold_slack_ns  [worst_slack hold min]

# ------------------------------------------------------------------------------
# Clear from done
# ------------------------------------------------------------------------------
set clear_pins {}
foreach path [find_timing_paths -from [get_ports done] -path_delay max -group_path_count 1000] {
    set pin [get_property $path endpoint]
    if {[get_property $pin lib_pin_name] eq "RESET_B"} {
        lappend clear_pins $pin
    }
}
if {[llength $clear_pins] != 3} {
    error "done clears [llength $clear_pins] registers, not the 3 access registers"
}

figure clear_recovery_slack_ns [worst_slack recovery max -from [get_ports done] -to $clear_pins]
figure clear_removal_slack_ns  [worst_slack removal min -from [get_ports done] -to $clear_pins]

# ------------------------------------------------------------------------------
# Address against wordline_enable
# ------------------------------------------------------------------------------
# The decoder opens a row on the rise of wordline_enable, so its earliest rise
# is set against the latest change of any address bit.
set address_late  [end_arrival address max -to [get_ports {address[*]}] -group_path_count 100 -endpoint_path_count 2]
set wordline_early [end_arrival wordline_enable min -rise_to [get_ports wordline_enable]]
figure address_late_ns   $address_late
figure wordline_early_ns $wordline_early
figure address_skew_ns   [expr {$address_late - $wordline_early}]

# ------------------------------------------------------------------------------
# Data against write_enable
# ------------------------------------------------------------------------------
# A write driver drives the previous word until its data arrive, so the latest
# change of any data bit is set against the earliest rise of write_enable.
set data_late  [end_arrival data max -to [get_ports {data[*]}] -group_path_count 100 -endpoint_path_count 2]
set write_early [end_arrival write_enable min -rise_to [get_ports write_enable]]
figure data_late_ns   $data_late
figure write_early_ns $write_early
figure data_skew_ns   [expr {$data_late - $write_early}]
