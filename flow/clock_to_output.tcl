# ==============================================================================
# clock_to_output.tcl      routed sequencer clock and clear to output
# ==============================================================================

set root    [file dirname [file dirname [file normalize [info script]]]]
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set results $root/build/flow/results/sky130hd/cirhold_sequencer/base
set report  $root/build/sequencer/clock_to_output.txt
set clear_report $root/build/sequencer/clear_to_output.txt
set write_report $root/build/sequencer/write_to_output.txt

# ------------------------------------------------------------------------------
# Corners and libraries
# ------------------------------------------------------------------------------
# The kit ships no skewed Liberty, so fs_hot is timed with the slow hot one.
# Each library is read once, for one analysis corner named after it, because
# OpenSTA skips a library that it has already read.
set corner_library {
    ss_cold  ss_n40C_1v60
    fs_hot   ss_100C_1v60
    ss_hot   ss_100C_1v60
    tt       tt_025C_1v80
    ff_hot   ff_100C_1v95
}
set libraries [lsort -unique [dict values $corner_library]]

define_corners {*}$libraries
foreach library $libraries {
    read_liberty -corner $library $lib_dir/sky130_fd_sc_hd__$library.lib
}

foreach library $libraries {
    set name sky130_fd_sc_hd__$library
    set found [get_libs -quiet $name]
    if {[llength $found] != 1} {
        error "Liberty $name was not read"
    }
    if {[file tail [get_property $found filename]] ne "$name.lib"} {
        error "Liberty $name came from [get_property $found filename]"
    }
}

# ------------------------------------------------------------------------------
# Path helpers
# ------------------------------------------------------------------------------
# Each output is searched on its own, because the outputs have different
# budgets and the worst slack need not be the longest delay. A register path
# counts from the clock edge at the port, so its delay takes in the tree. A
# path from an input counts from its first point, so the input's budget does
# not enter it.
proc worst_delay {library label from ports} {
    set worst ""
    foreach port $ports {
        set path [lindex [find_timing_paths -corner $library {*}$from -to $port -path_delay max] 0]
        if {$path eq ""} {
            continue
        }
        set points [get_property $path points]
        set delay [get_property [lindex $points end] arrival]
        if {[llength $from]} {
            set delay [expr {$delay - [get_property [lindex $points 0] arrival]}]
        }
        if {$worst eq "" || $delay > [lindex $worst 0]} {
            set worst [list $delay [get_full_name $port]]
        }
    }
    if {$worst eq ""} {
        error "no $label path at $library"
    }
    lassign $worst delay port
    puts [format "%-14s %.3f ns  %s to %s" $library $delay $label $port]
    return $delay
}

proc write_table {report corner_library delays} {
    set file [open $report w]
    dict for {corner library} $corner_library {
        puts $file [format "%s %.3f" $corner [dict get $delays $library]]
    }
    close $file
    puts "wrote $report"
}

# ------------------------------------------------------------------------------
# Routed block
# ------------------------------------------------------------------------------
# The routed netlist with its clock tree and extracted wiring, under the flow's
# own constraints and with no derate, so that each figure is the nominal delay
# of its Liberty. The constraints hold the timing exceptions, which keep the
# access registers' impossible falls at a clock edge out of the figures.
foreach file {6_final.v 6_final.spef} {
    if {![file isfile $results/$file]} {
        error "no routed $file in $results (make flow)"
    }
}
read_verilog $results/6_final.v
link_design cirhold_sequencer
foreach library $libraries {
    read_spef -corner $library $results/6_final.spef
}

set ::clock_tree_built 1
source $root/flow/sequencer.sdc
set_propagated_clock [all_clocks]

# ------------------------------------------------------------------------------
# Worst clock to output
# ------------------------------------------------------------------------------
# The table holds the outputs of the launch registers, which start an access.
set outputs [get_ports {wordline_enable address[*] precharge_n tap_long}]

foreach library $libraries {
    set delay($library) [worst_delay $library clock {} $outputs]
}

# Sanity of the corners
set values [lmap library $libraries {set delay($library)}]
if {[llength [lsort -unique $values]] != [llength $libraries]} {
    error "two libraries gave the same clock to output: $values"
}
if {!($delay(ff_100C_1v95) < $delay(tt_025C_1v80)
      && $delay(tt_025C_1v80) < $delay(ss_100C_1v60)
      && $delay(tt_025C_1v80) < $delay(ss_n40C_1v60))} {
    error "clock to output does not order ff < tt < ss"
}

write_table $report $corner_library [array get delay]

# write_enable and the data launch on clk, after the launch outputs, and the
# write-drag replica counts from write_enable, so a write ends that much later.
# late starts no access, so its delay goes to the log only.
foreach library $libraries {
    set write($library) [worst_delay $library write {} [get_ports {write_enable data[*]}]]
    worst_delay $library clock {} [get_ports late]
}

write_table $write_report $corner_library [array get write]

# ------------------------------------------------------------------------------
# Worst clear to output
# ------------------------------------------------------------------------------
# done clears the access registers asynchronously. OpenSTA times the clear
# arcs only once they are enabled, which leaves the clock paths above unchanged.
sta::set_preset_clr_arcs_enabled 1
set cleared [get_ports {wordline_enable write_enable precharge_n}]

foreach library $libraries {
    set clear($library) [worst_delay $library clear [list -from [get_ports done]] $cleared]
    if {!($clear($library) > 0)} {
        error "clear to output at $library is $clear($library)"
    }
}

write_table $clear_report $corner_library [array get clear]
