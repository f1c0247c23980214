# ==============================================================================
# cirhold_sense.tcl      StrongARM sense amplifier of one column
# ==============================================================================

# The block is one column pitch wide (17.19 um, the bit cell width) and sits
# below the column I/O. Its top edge is a vss rail over a p-tap row, and bl and
# blb enter there on metal4 at x = 0.68 and 16.51, as they leave the column I/O.

# ------------------------------------------------------------------------------
# Device sizes (um), from the sense amplifier schematic
# ------------------------------------------------------------------------------
# Gate contacts sit on the named side of the diffusion. The input pair, the
# latch NMOS and the driver PMOS are split into two fingers, the tail into
# two mirrored halves.

array set device {
    input       {nfet 1.75 0.3  top}
    latch_n     {nfet 2.5  0.15 bottom}
    tail        {nfet 1.0  0.15 bottom}
    inverter_n  {nfet 0.6  0.15 bottom}
    latch_p     {pfet 0.6  0.15 top}
    reset       {pfet 0.42 0.15 top}
    inverter_p  {pfet 1.2  0.15 top}
    pull_up     {pfet 1.2  0.15 top}
    pull_down   {nfet 1.2  0.15 top}
    keeper_p    {pfet 0.42 0.35 bottom}
    keeper_n    {nfet 0.42 0.35 top}
    driver_p    {pfet 1.5  0.15 bottom}
    driver_n    {nfet 1.5  0.15 top}
}

set out [lindex $argv end]

proc type   {role} { lindex $::device($role) 0 }
proc width  {role} { lindex $::device($role) 1 }
proc length {role} { lindex $::device($role) 2 }
proc heads  {role} { lindex $::device($role) 3 }

# Centre of a contact strip from the gate centre
proc strip {role} { expr {[length $role] / 2.0 + 0.145} }

# Centre of the gate contact pad, from the bottom of the diffusion
proc head {role bottom} {
    set reach [expr {[type $role] eq "nfet" ? 0.275 : 0.32}]
    if {[heads $role] eq "top"} {
        return [expr {$bottom + [width $role] + $reach}]
    }
    return [expr {$bottom - $reach}]
}

proc grid {value} { expr {round($value * 200.0) / 200.0} }

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
# Every x passes through X, which mirrors it about the centre line while the
# blb side is drawn.

set mirror 0

proc X {x} {
    if {$::mirror} { return [expr {2.0 * $::centre - $x}] }
    return $x
}

proc rect {layer x0 y0 x1 y1} {
    set x0 [X $x0]
    set x1 [X $x1]
    box values [grid [expr {min($x0, $x1)}]]um [grid [expr {min($y0, $y1)}]]um \
        [grid [expr {max($x0, $x1)}]]um [grid [expr {max($y0, $y1)}]]um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc via1 {x y} {
    square metal1 $x $y 0.32
    square metal2 $x $y 0.32
    square via1   $x $y 0.26
}

# The m2 pad is taller than wide, for via2's directional enclosure
proc via2 {x y} {
    rect   metal2 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    square metal3 $x $y 0.34
    square via2   $x $y 0.28
}

proc via3 {x y} {
    rect   metal3 [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
    square via3   $x $y 0.32
}

proc riser {x y0 y1} {
    rect metal2 [expr {$x - 0.16}] [expr {min($y0, $y1)}] [expr {$x + 0.16}] [expr {max($y0, $y1)}]
}

proc track {y x0 x1} {
    rect metal3 $x0 [expr {$y - 0.17}] $x1 [expr {$y + 0.17}]
}

# Metal1 wire of the contact strip width, centred on x
proc column {x y0 y1} {
    rect metal1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $y1
}

# Metal1 bar through gate pads, at the pad height
proc bar {x0 x1 y} {
    rect metal1 $x0 [expr {$y - 0.115}] $x1 [expr {$y + 0.115}]
}

proc device_cell {role} {
    lassign $::device($role) type w l heads
    set cell [format "cirhold_%s_w%03d_l%03d_%s" $type [expr {round($w * 100)}] [expr {round($l * 100)}] $heads]
    if {[lsearch [cellname list allcells] $cell] < 0} {
        load $cell
        box values 0 0 0 0
        set top [expr {$heads eq "top"}]
        set parameters [dict merge [sky130::sky130_fd_pr__${type}_01v8_defaults] \
            [list w $w l $l nf 1 m 1 guard 0 full_metal 1 topc $top botc [expr {!$top}]]]
        sky130::sky130_fd_pr__${type}_01v8_draw $parameters
        load cirhold_sense
    }
    return $cell
}

# The generators centre the gate in x and offset the diffusion in y by the gate
# contact: 0.155 um for an nfet, 0.18 um for a pfet, away from the contact
proc place {role name x bottom} {
    set offset [expr {[type $role] eq "nfet" ? 0.155 : 0.18}]
    if {[heads $role] eq "top"} { set offset [expr {-$offset}] }
    set yorigin [expr {$bottom + [width $role] / 2.0 - $offset}]
    box values 0 0 0 0
    getcell [device_cell $role] child 0 0 parent [grid [X $x]]um [grid $yorigin]um
    identify $name
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Rows from the bottom: output NMOS, output PMOS, vdd rail, latch PMOS and
# resets, latch NMOS, input pair and tail, vss rail.

set cell_width  17.19
set centre      [expr {$cell_width / 2.0}]
set rail        0.48

set n2_bottom   0.78
set p2_bottom   [expr {$n2_bottom + [width driver_n] + 1.32}]
set p2_top      [expr {$p2_bottom + [width driver_p]}]
set vdd_bottom  [expr {$p2_top + 0.37}]
set vdd_top     [expr {$vdd_bottom + $rail}]
set p_top       [expr {$vdd_top + 0.35 + [width inverter_p]}]
set b_bottom    [expr {$p_top + 1.5}]
set b_top       [expr {$b_bottom + [width latch_n]}]
set a_bottom    [expr {$b_top + 0.6}]
set a_top       [expr {$a_bottom + [width input]}]
set height      [grid [expr {$a_top + 1.2}]]
set well_bottom [expr {$n2_bottom + [width driver_n] + 0.72}]
set well_top    [expr {$p_top + 0.6}]

# StrongARM columns of the bl side. The input fingers sit 0.075 um left of
# the latch fingers, so that the drain_t strips of both rows line up.
set latch_x     [expr {$centre - 2.75}]
set input_x     [expr {$latch_x - 0.075}]
set tail_x      [expr {$centre - 0.5}]
set inverter_x  [expr {$latch_x - 2.0}]
set pull_up_x   [expr {$latch_x - 3.245}]
set spur_x      [expr {$latch_x - 2.745}]

# Latch tracks on metal3 between the NMOS and PMOS rows. Each side's own node
# runs on its own track, so the crossing is the only asymmetry.
set y_head_p    [head latch_p [expr {$p_top - [width latch_p]}]]
set y_head_b    [head latch_n $b_bottom]
set y_low       [expr {$y_head_p + 0.14}]
set y_high      [expr {$y_low + 0.64}]
set y_enable    [head tail $a_bottom]
set y_sense     [expr {$y_enable - 0.06}]
set y_pair      [expr {$p_top - 0.21}]
set y_bar_b     [expr {$b_bottom + 0.3}]
set y_drain     [expr {$a_bottom - 0.3}]
set y_tail      [expr {$a_bottom + 0.5}]
set y_bl        [expr {$a_top + 0.32}]

# Output tracks
set y_reset     2.0
set y_set       2.64
set y_q         3.28
set y_qb        3.92

# ------------------------------------------------------------------------------
# StrongARM half and output inverter
# ------------------------------------------------------------------------------

load cirhold_sense
tech unlock *
snap internal

proc half {side} {
    global centre rail height a_bottom a_top b_bottom b_top p_top vdd_top
    global latch_x input_x tail_x inverter_x pull_up_x spur_x
    global y_head_p y_head_b y_low y_high y_enable y_pair y_bar_b y_drain y_tail y_bl
    global y_set y_reset y_q y_qb

    set ::mirror [expr {$side eq "c"}]
    if {$side eq "t"} {
        set own $y_low; set cross $y_high; set output $y_set; set drive $y_q
    } else {
        set own $y_high; set cross $y_low; set output $y_reset; set drive $y_qb
    }
    set pull_up [expr {$side eq "t" ? "xdrp_q" : "xdrp_b"}]
    set s_in    [strip input]
    set s       [strip latch_n]

    # Input pair, tail half and outer dummy
    place input xdummy_in_$side  [expr {$input_x - 1.15}] $a_bottom
    place input xin_${side}_1    $input_x                  $a_bottom
    place input xin_${side}_2    [expr {$input_x + 1.15}]  $a_bottom
    place tail  xtail_$side      $tail_x                   $a_bottom

    # Latch NMOS fingers, outer dummy and the output inverter NMOS
    place latch_n    xdummy_latch_$side [expr {$latch_x - 1.0}] $b_bottom
    place latch_n    xlatn_${side}_1    $latch_x                $b_bottom
    place latch_n    xlatn_${side}_2    [expr {$latch_x + 1.0}] $b_bottom
    place inverter_n xinn_$side         $inverter_x             $b_bottom

    # Latch PMOS, resets, output inverter PMOS and set-reset pull-up
    set top_of [list latch_p xlatp_$side $latch_x \
                     reset   xrst_$side  [expr {$latch_x + 1.0}] \
                     reset   xrsd_$side  [expr {$latch_x + 2.0}] \
                     inverter_p xinp_$side $inverter_x \
                     pull_up $pull_up    $pull_up_x]
    foreach {role name x} $top_of {
        place $role $name $x [expr {$p_top - [width $role]}]
    }

    # Dummies: one metal1 block over both, from the row b gates to the vss rail
    set dummy_in [expr {$input_x - 1.15}]
    set dummy_latch [expr {$latch_x - 1.0}]
    rect metal1 [expr {$dummy_in - $s_in - 0.115}] $a_bottom [expr {$dummy_in + $s_in + 0.115}] $height
    rect metal1 [expr {$dummy_latch - $s - 0.115}] [expr {$y_head_b - 0.115}] \
        [expr {$dummy_latch + $s + 0.115}] $b_top
    rect metal1 [expr {$dummy_latch - $s - 0.115}] $b_top [expr {$dummy_in + $s_in + 0.115}] $a_bottom

    # Bitline down to the joined input gates
    set x_gate [expr {$input_x + 0.575}]
    bar [expr {$input_x - 0.145}] [expr {$input_x + 1.295}] [head input $a_bottom]
    via1 $x_gate $y_bl
    via2 $x_gate $y_bl
    track $y_bl 0.68 $x_gate
    via3 0.68 $y_bl
    rect metal4 0.48 [expr {$y_bl - 0.3}] 0.88 $height

    # Tail strips to the tail bar, vss strip of the tail half to the rail
    foreach x [list [expr {$input_x - $s_in}] [expr {$input_x + 1.15 + $s_in}] [expr {$tail_x - $s}]] {
        via1 $x $y_tail
    }
    column [expr {$tail_x + $s}] [expr {$a_bottom + [width tail]}] [expr {$height - $rail}]

    # drain_t: input and latch strips joined between the rows, riser to the reset
    set x_reset_drain [expr {$latch_x + 2.0 - $s}]
    foreach x [list [expr {$latch_x + $s}] [expr {$latch_x + 1.0 - $s}]] {
        column $x $b_top $a_bottom
    }
    rect metal1 [expr {$latch_x + $s - 0.115}] [expr {$y_drain - 0.16}] \
        [expr {$x_reset_drain + 0.16}] [expr {$y_drain + 0.16}]
    via1 $x_reset_drain $y_drain
    riser $x_reset_drain $y_drain $y_pair
    via1 $x_reset_drain $y_pair

    # latch_t: outer latch strips, riser to the PMOS drains and the own track
    set x_riser [expr {$latch_x + 0.5}]
    via1 [expr {$latch_x - $s}] $y_bar_b
    via1 [expr {$latch_x + 1.0 + $s}] $y_bar_b
    rect metal2 [expr {$latch_x - $s - 0.16}] [expr {$y_bar_b - 0.16}] \
        [expr {$latch_x + 1.0 + $s + 0.16}] [expr {$y_bar_b + 0.16}]
    via1 [expr {$latch_x + $s}] $y_pair
    via1 [expr {$latch_x + 1.0 - $s}] $y_pair
    rect metal2 [expr {$latch_x + $s - 0.16}] [expr {$y_pair - 0.16}] \
        [expr {$latch_x + 1.0 - $s + 0.16}] [expr {$y_pair + 0.16}]
    riser $x_riser $y_pair $y_bar_b
    via2 $x_riser $own

    # latch_c gates: NMOS fingers joined below row b, down to the PMOS gate
    bar [expr {$latch_x - 0.145}] [expr {$latch_x + 1.145}] $y_head_b
    column $latch_x [expr {$y_head_p - 0.115}] [expr {$y_head_b + 0.115}]
    via1 $latch_x $cross
    via2 $latch_x $cross

    # PMOS sources to the vdd rail
    foreach {role x} [list latch_p [expr {$latch_x - $s}] reset [expr {$latch_x + 1.0 + $s}] \
                           reset [expr {$latch_x + 2.0 + $s}] inverter_p [expr {$inverter_x + $s}] \
                           pull_up [expr {$pull_up_x + $s}]] {
        column $x $vdd_top [expr {$p_top - [width $role]}]
    }

    # Output inverter and pull-up gates on latch_t, spur to the own track
    column $inverter_x [expr {$y_head_p - 0.115}] [expr {$y_head_b + 0.115}]
    bar [expr {$pull_up_x - 0.145}] [expr {$inverter_x + 0.145}] $y_head_p
    column $spur_x [expr {$y_head_p - 0.115}] [expr {$y_high + 0.16}]
    via1 $spur_x $own
    via2 $spur_x $own

    # Inverter NMOS source into the dummy block
    set bottom_n $b_bottom
    rect metal1 [expr {$inverter_x + $s - 0.115}] $bottom_n [expr {$dummy_latch - $s - 0.115}] \
        [expr {$bottom_n + [width inverter_n]}]

    # Inverter output down to its output track
    set x_out [expr {$inverter_x - $s}]
    set y_inverter_n [expr {$b_bottom + [width inverter_n] / 2.0}]
    set y_inverter_p [expr {$p_top - [width inverter_p] / 2.0}]
    via1 $x_out $y_inverter_n
    via1 $x_out $y_inverter_p
    riser $x_out $y_inverter_n $output
    via2 $x_out $output

    # Pull-up drain down to its output track
    set x_pull [expr {$pull_up_x - $s}]
    via1 $x_pull $y_inverter_p
    riser $x_pull $y_inverter_p $drive
    via2 $x_pull $drive

    set ::mirror 0
}

half t
half c

# ------------------------------------------------------------------------------
# Shared centre: tail gates and reset gates on sense_enable
# ------------------------------------------------------------------------------

set s [strip latch_n]
bar [expr {$tail_x - 0.145}] [expr {2.0 * $centre - $tail_x + 0.145}] $y_enable
bar [expr {$latch_x + 0.855}] [expr {2.0 * $centre - $latch_x - 0.855}] $y_head_p
# The via sits below the gate bar, clear of the vss strips of the tail halves
via1 $centre $y_sense
via2 $centre $y_sense
via1 $centre $y_head_p
riser $centre $y_head_p $y_sense
track $y_sense 0 $cell_width

# Tail bar across both halves
rect metal2 [expr {$input_x - [strip input] - 0.16}] [expr {$y_tail - 0.16}] \
    [expr {2.0 * $centre - $input_x + [strip input] + 0.16}] [expr {$y_tail + 0.16}]

# Latch tracks: latch_t on the low track, latch_c on the high one
track $y_low  $spur_x [expr {2.0 * $centre - $latch_x}]
track $y_high $latch_x [expr {2.0 * $centre - $spur_x}]

# ------------------------------------------------------------------------------
# Set-reset latch, keepers and output driver
# ------------------------------------------------------------------------------

set pull_down_q 1.6
set pull_down_b 9.6
set keeper_q    5.0
set keeper_b    7.4
set driver_x    11.2
set driver_n_x  [expr {$driver_x + 0.28}]

place pull_down xdrn_q   $pull_down_q $n2_bottom
place pull_down xdrn_b   $pull_down_b $n2_bottom
place keeper_n  xkpn_q   $keeper_q    $n2_bottom
place keeper_n  xkpn_b   $keeper_b    $n2_bottom
place driver_n  xdrv_n   $driver_n_x  $n2_bottom
place keeper_p  xkpp_q   $keeper_q    [expr {$p2_top - [width keeper_p]}]
place keeper_p  xkpp_b   $keeper_b    [expr {$p2_top - [width keeper_p]}]
place driver_p  xdrv_p_1 $driver_x    $p2_bottom
place driver_p  xdrv_p_2 [expr {$driver_x + 1.0}] $p2_bottom

# Sources to the rails
foreach {role x} [list pull_down $pull_down_q pull_down $pull_down_b keeper_n $keeper_q \
                       keeper_n $keeper_b driver_n $driver_n_x] {
    column [expr {$x - [strip $role]}] $rail [expr {$n2_bottom + [width $role]}]
}
foreach {role x} [list keeper_p [expr {$keeper_q - [strip keeper_p]}] keeper_p [expr {$keeper_b - [strip keeper_p]}] \
                       driver_p [expr {$driver_x - $s}] driver_p [expr {$driver_x + 1.0 + $s}]] {
    column $x [expr {$p2_top - [width $role]}] $vdd_bottom
}

# Pull-downs: gate pad to the left, drain up to its node track
foreach {x gate node} [list $pull_down_q $y_reset $y_q $pull_down_b $y_set $y_qb] {
    set y_gate [head pull_down $n2_bottom]
    set x_via  [expr {$x - 0.65}]
    bar $x_via $x $y_gate
    via1 $x_via $y_gate
    riser $x_via $y_gate $gate
    via2 $x_via $gate
    set x_drain [expr {$x + $s}]
    set y_middle [expr {$n2_bottom + [width pull_down] / 2.0}]
    via1 $x_drain $y_middle
    riser $x_drain $y_middle $node
    via2 $x_drain $node
}

# Keepers: each pair is an inverter from one node to the other
set keeper_strip [strip keeper_n]
foreach {x gate node} [list $keeper_q $y_qb $y_q $keeper_b $y_q $y_qb] {
    set y_n [expr {$n2_bottom + [width keeper_n] / 2.0}]
    set y_p [expr {$p2_top - [width keeper_p] / 2.0}]
    column $x [head keeper_n $n2_bottom] [head keeper_p [expr {$p2_top - [width keeper_p]}]]
    bar [expr {$x - 0.6}] $x $gate
    via1 [expr {$x - 0.6}] $gate
    via2 [expr {$x - 0.6}] $gate
    via1 [expr {$x + $keeper_strip}] $y_n
    via1 [expr {$x + $keeper_strip}] $y_p
    riser [expr {$x + $keeper_strip}] $y_n $y_p
    via2 [expr {$x + $keeper_strip}] $node
}

# Driver: both PMOS fingers and the NMOS drain on the dout riser
set x_dout  [expr {$driver_x + 0.5}]
set y_p_mid [expr {$p2_bottom + [width driver_p] / 2.0}]
set y_gate  [head driver_p $p2_bottom]
via1 [expr {$driver_x + $s}] $y_p_mid
via1 [expr {$driver_x + 1.0 - $s}] $y_p_mid
rect metal2 [expr {$driver_x + $s - 0.16}] [expr {$y_p_mid - 0.16}] \
    [expr {$driver_x + 1.0 - $s + 0.16}] [expr {$y_p_mid + 0.16}]
via1 $x_dout [expr {$n2_bottom + [width driver_n] / 2.0}]
riser $x_dout 0 $y_p_mid
bar [expr {$driver_x - 0.51}] [expr {$driver_x + 1.145}] $y_gate
column $driver_n_x [head driver_n $n2_bottom] $y_gate
via1 [expr {$driver_x - 0.35}] $y_gate
riser [expr {$driver_x - 0.35}] $y_gate $y_qb
via2 [expr {$driver_x - 0.35}] $y_qb

# Node tracks
track $y_reset [expr {$pull_down_q - 0.65}] [expr {2.0 * $centre - $inverter_x + $s}]
track $y_set   [expr {$inverter_x - $s}] [expr {$pull_down_b - 0.65}]
track $y_q     [expr {$pull_down_q + $s}] [expr {$keeper_b - 0.6}]
track $y_qb    [expr {$keeper_q - 0.6}] [expr {2.0 * $centre - $pull_up_x + $s}]

# ------------------------------------------------------------------------------
# Rails, taps, well and vss straps
# ------------------------------------------------------------------------------

rect metal1 0 0 $cell_width $rail
rect metal1 0 [expr {$height - $rail}] $cell_width $height
rect metal1 0 $vdd_bottom $cell_width $vdd_top
rect nwell  0 $well_bottom $cell_width $well_top

rect psubdiff 0.3 0 [expr {$cell_width - 0.3}] 0.41
rect psubdiff 0.3 [expr {$height - 0.41}] [expr {$cell_width - 0.3}] $height
rect nsubdiff 0.3 [expr {$vdd_bottom + 0.035}] [expr {$cell_width - 0.3}] [expr {$vdd_top - 0.035}]
rect locali   0.3 0 [expr {$cell_width - 0.3}] 0.41
rect locali   0.3 [expr {$height - 0.41}] [expr {$cell_width - 0.3}] $height
rect locali   0.3 [expr {$vdd_bottom + 0.035}] [expr {$cell_width - 0.3}] [expr {$vdd_top - 0.035}]
set y_vdd [expr {($vdd_bottom + $vdd_top) / 2.0}]
for {set x 0.6} {$x < $cell_width - 0.55} {set x [expr {$x + 0.6}]} {
    square psubdiffcont $x 0.24 0.17
    square mcon         $x 0.24 0.17
    square psubdiffcont $x [expr {$height - 0.24}] 0.17
    square mcon         $x [expr {$height - 0.24}] 0.17
    square nsubdiffcont $x $y_vdd 0.17
    square mcon         $x $y_vdd 0.17
}

# The two vss rails are joined on metal2 at both edges, not only through the
# substrate
foreach x [list 0.25 [expr {$cell_width - 0.25}]] {
    riser $x [expr {$rail / 2.0}] [expr {$height - $rail / 2.0}]
    via1 $x [expr {$rail / 2.0}]
    via1 $x [expr {$height - $rail / 2.0}]
}

# ------------------------------------------------------------------------------
# Labels
# ------------------------------------------------------------------------------

proc pin {name layer x y {port 0}} {
    square $layer $x $y 0.3
    label $name c $layer
    if {$port} { port make }
}

# Ports, in the configuration's order
pin bl           metal4 0.68                              [expr {$height - 0.6}] 1
pin blb          metal4 [expr {$cell_width - 0.68}]       [expr {$height - 0.6}] 1
pin sense_enable metal3 0.3                               $y_sense               1
pin dout         metal2 $x_dout                           0.15                   1
pin vdd          metal1 0.3                               $y_vdd                 1
pin vss          metal1 0.3                               0.24                   1

# Internal nets, under their schematic names
pin tail    metal2 $centre                                $y_tail
pin drain_t metal1 [expr {$latch_x + 0.5}]                $y_drain
pin drain_c metal1 [expr {2.0 * $centre - $latch_x - 0.5}] $y_drain
pin latch_t metal2 [expr {$latch_x + 0.5}]                $y_bar_b
pin latch_c metal2 [expr {2.0 * $centre - $latch_x - 0.5}] $y_bar_b
pin set     metal3 [expr {$centre - 0.5}]                 $y_set
pin reset   metal3 [expr {$centre - 0.5}]                 $y_reset
pin q       metal3 [expr {$keeper_q - 1.0}]               $y_q
pin q_b     metal3 [expr {$keeper_b + 1.0}]               $y_qb

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
puts [format "cirhold_sense: %.2f x %.2f um" $cell_width $height]
gds write $out
quit -noprompt
