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
# latch NMOS and the driver PMOS are split into two fingers. The tail is one
# device on the centre line, because two 1 um halves fall in another model
# bin and cost 6 ps at ss_cold. The dummies take the size of the latch NMOS and of the
# input pair.

array set device {
    input       {nfet 1.75 0.3  top}
    latch_n     {nfet 2.5  0.15 bottom}
    tail        {nfet 2.0  0.15 bottom}
    latch_p     {pfet 0.6  0.15 top}
    reset       {pfet 0.42 0.15 top}
    inverter_n  {nfet 0.6  0.15 top}
    inverter_p  {pfet 1.2  0.15 bottom}
    pull_up     {pfet 1.2  0.15 bottom}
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

# Device strips carry local interconnect only, which halves their coupling
# across the gate, so every landing on a strip adds its own mcon
proc tap {x y} {
    square mcon   $x $y 0.17
    rect   metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}

proc strip_via {x y} {
    square mcon $x $y 0.17
    via1 $x $y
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
            [list w $w l $l nf 1 m 1 guard 0 full_metal 1 viasrc 0 viadrn 0 \
                  topc $top botc [expr {!$top}]]]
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
# Rows from the bottom: output stage NMOS, output stage PMOS, vdd rail, latch
# PMOS and resets, latch NMOS, input pair and tail, vss rail. The output stage
# sits under the centre, so that q, q_b, set and reset stay a few microns
# long. Each side holds the inverter of its own latch node and the set-reset
# pair whose pull-up hangs on its gate comb.

set cell_width  17.19
set centre      [expr {$cell_width / 2.0}]
set rail        0.48

set n2_top      [expr {$rail + 0.3 + [width driver_n]}]
set p2_bottom   [expr {$n2_top + 1.6}]
set vdd_bottom  [expr {$p2_bottom + [width driver_p] + 0.37}]
set vdd_top     [expr {$vdd_bottom + $rail}]
set p_top       [expr {$vdd_top + 0.35 + [width latch_p]}]
set b_bottom    [expr {$p_top + 2.0}]
set b_top       [expr {$b_bottom + [width latch_n]}]
set a_bottom    [expr {$b_top + 0.6}]
set a_top       [expr {$a_bottom + [width input]}]
set height      [grid [expr {$a_top + 1.2}]]
set well_bottom [expr {$n2_top + 0.72}]
set well_top    [expr {$p_top + 0.6}]

# StrongARM columns of the bl side. The input fingers sit 0.075 um left of
# the latch fingers, so that the drain_t strips of both rows line up.
set latch_x     [expr {$centre - 2.75}]
set input_x     [expr {$latch_x - 0.075}]
set riser_x     [expr {$latch_x + 0.5}]
set comb_x      [expr {$latch_x - 0.75}]

# Latch tracks on metal3 between the NMOS and PMOS rows. Each side's own node
# runs on its own track, so the crossing is the only asymmetry.
set y_head_p    [head latch_p [expr {$p_top - [width latch_p]}]]
set y_head_b    [head latch_n $b_bottom]
set y_low       [expr {$y_head_p + 0.5}]
set y_high      $y_head_b
set y_enable    [head tail $a_bottom]
set y_sense     [expr {$b_bottom + 1.5}]
set y_pair      [expr {$p_top - 0.21}]
set y_bar_b     [expr {$b_bottom + 0.3}]
set y_drain     [expr {$a_bottom - 0.3}]
set y_tail      [expr {$a_bottom + 0.5}]
set y_bl        [expr {$a_top + 0.32}]

# Output stage columns of the bl side and the levels between its rows: NMOS
# gate pads, a free level, PMOS gate pads
set inverter_x  [expr {$centre - 4.25}]
set pull_x      [expr {$centre - 1.75}]
set keeper_x    [expr {$centre - 0.65}]
set driver_x    [expr {$centre - 6.25}]
set y_gate_n    [expr {$n2_top + 0.275}]
set y_free      [expr {$n2_top + 0.78}]
set y_gate_p    [expr {$p2_bottom - 0.32}]
set y_node_n    [expr {$n2_top - 0.21}]
set y_node_p    [expr {$p2_bottom + 0.21}]

# ------------------------------------------------------------------------------
# StrongARM half and its share of the output stage
# ------------------------------------------------------------------------------

load cirhold_sense
tech unlock *
snap internal

proc half {side} {
    global centre rail height a_bottom a_top b_bottom b_top p_top vdd_top vdd_bottom
    global latch_x input_x riser_x comb_x
    global y_head_p y_head_b y_low y_high y_enable y_pair y_bar_b y_drain y_tail y_bl
    global n2_top p2_bottom inverter_x pull_x keeper_x
    global y_gate_n y_free y_gate_p y_node_n y_node_p

    set ::mirror [expr {$side eq "c"}]
    if {$side eq "t"} {
        set own $y_low; set cross $y_high
        set inverter t; set pull b; set keeper b
    } else {
        set own $y_high; set cross $y_low
        set inverter c; set pull q; set keeper q
    }
    set s_in [strip input]
    set s    [strip latch_n]
    set s_k  [strip keeper_n]

    # Input pair and outer dummy
    set dummy_in [expr {$input_x - 1.15}]
    place input xdummy_in_$side $dummy_in                 $a_bottom
    place input xin_${side}_1   $input_x                  $a_bottom
    place input xin_${side}_2   [expr {$input_x + 1.15}]  $a_bottom

    # Latch NMOS fingers and outer dummy
    set dummy_latch [expr {$latch_x - 1.0}]
    place latch_n xdummy_latch_$side $dummy_latch            $b_bottom
    place latch_n xlatn_${side}_1    $latch_x                $b_bottom
    place latch_n xlatn_${side}_2    [expr {$latch_x + 1.0}] $b_bottom

    # Latch PMOS and resets
    foreach {role name x} [list latch_p xlatp_$side $latch_x \
                                reset   xrst_$side  [expr {$latch_x + 1.0}] \
                                reset   xrsd_$side  [expr {$latch_x + 2.0}]] {
        place $role $name $x [expr {$p_top - [width $role]}]
    }

    # Dummy strips and gates under one vss block down from the rail
    foreach x [list [expr {$dummy_in - $s_in}] [expr {$dummy_in + $s_in}]] {
        tap $x [expr {$a_bottom + [width input] / 2.0}]
    }
    foreach x [list [expr {$dummy_latch - $s}] [expr {$dummy_latch + $s}]] {
        tap $x [expr {$b_bottom + [width latch_n] / 2.0}]
    }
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

    # Input tail strips to the tail bar
    foreach x [list [expr {$input_x - $s_in}] [expr {$input_x + 1.15 + $s_in}]] {
        strip_via $x $y_tail
    }

    # drain_t: input and latch strips joined between the rows, riser to the reset
    set x_reset_drain [expr {$latch_x + 2.0 - $s}]
    foreach x [list [expr {$latch_x + $s}] [expr {$latch_x + 1.0 - $s}]] {
        tap $x [expr {$b_top - 0.15}]
        tap $x [expr {$a_bottom + 0.15}]
        column $x [expr {$b_top - 0.15}] [expr {$a_bottom + 0.15}]
    }
    rect metal1 [expr {$latch_x + $s - 0.115}] [expr {$y_drain - 0.16}] \
        [expr {$x_reset_drain + 0.16}] [expr {$y_drain + 0.16}]
    via1 $x_reset_drain $y_drain
    riser $x_reset_drain $y_drain $y_pair
    strip_via $x_reset_drain $y_pair

    # latch_t: outer latch strips and PMOS drains, riser down to the output
    # inverter and up to the own track
    strip_via [expr {$latch_x - $s}] $y_bar_b
    strip_via [expr {$latch_x + 1.0 + $s}] $y_bar_b
    rect metal2 [expr {$latch_x - $s - 0.16}] [expr {$y_bar_b - 0.16}] \
        [expr {$latch_x + 1.0 + $s + 0.16}] [expr {$y_bar_b + 0.16}]
    strip_via [expr {$latch_x + $s}] $y_pair
    strip_via [expr {$latch_x + 1.0 - $s}] $y_pair
    rect metal2 [expr {$latch_x + $s - 0.16}] [expr {$y_pair - 0.16}] \
        [expr {$latch_x + 1.0 - $s + 0.16}] [expr {$y_pair + 0.16}]
    riser $riser_x $y_free $y_bar_b
    via2 $riser_x $own
    via1 $riser_x $y_free
    bar $inverter_x $riser_x $y_free

    # latch_c gates: both NMOS fingers joined below row b, down to the PMOS
    # gate, and on down beside the latch PMOS to the pull-up gate
    bar [expr {$latch_x - 0.145}] [expr {$latch_x + 1.145}] $y_head_b
    column $latch_x [expr {$y_head_p - 0.115}] [expr {$y_head_b + 0.115}]
    via1 $latch_x $cross
    via2 $latch_x $cross
    bar $comb_x $latch_x $y_head_p
    via1 $comb_x $y_head_p
    riser $comb_x $y_gate_p $y_head_p
    via1 $comb_x $y_gate_p
    bar $comb_x [expr {$pull_x + 0.145}] $y_gate_p

    # PMOS sources to the vdd rail
    foreach {role x} [list latch_p [expr {$latch_x - $s}] reset [expr {$latch_x + 1.0 + $s}] \
                           reset [expr {$latch_x + 2.0 + $s}]] {
        set bottom [expr {$p_top - [width $role]}]
        tap $x [expr {$bottom + 0.15}]
        column $x $vdd_top [expr {$bottom + 0.15}]
    }

    # Output inverter on latch_t, set-reset pull-up on latch_c and pull-down
    # on set, and the keeper whose drain is the pull-up's node
    place inverter_n xinn_$inverter $inverter_x [expr {$n2_top - [width inverter_n]}]
    place inverter_p xinp_$inverter $inverter_x $p2_bottom
    place pull_down  xdrn_$pull     $pull_x     [expr {$n2_top - [width pull_down]}]
    place pull_up    xdrp_$pull     $pull_x     $p2_bottom
    place keeper_n   xkpn_$keeper   $keeper_x   [expr {$n2_top - [width keeper_n]}]
    place keeper_p   xkpp_$keeper   $keeper_x   $p2_bottom

    # Sources: outer strips of the inverter and the pull pair, inner strip of
    # the keeper
    foreach {role x} [list inverter_n [expr {$inverter_x - $s}] pull_down [expr {$pull_x - $s}] \
                           keeper_n [expr {$keeper_x + $s_k}]] {
        set bottom [expr {$n2_top - [width $role]}]
        tap $x [expr {$bottom + 0.15}]
        column $x $rail [expr {$bottom + 0.15}]
    }
    foreach {role x} [list inverter_p [expr {$inverter_x - $s}] pull_up [expr {$pull_x - $s}] \
                           keeper_p [expr {$keeper_x + $s_k}]] {
        set top [expr {$p2_bottom + [width $role]}]
        tap $x [expr {$top - 0.15}]
        column $x [expr {$top - 0.15}] $vdd_bottom
    }

    # Inverter gate line, and set over to the pull-down gate, whose pad is
    # stretched clear of the pull pair's drain riser
    set x_set [expr {$inverter_x + $s}]
    set x_pad [expr {$pull_x - 0.55}]
    column $inverter_x $y_gate_n $y_gate_p
    strip_via $x_set $y_node_n
    strip_via $x_set $y_node_p
    riser $x_set $y_node_n $y_node_p
    rect metal2 [expr {$x_set - 0.16}] [expr {$y_gate_n - 0.16}] $x_pad [expr {$y_gate_n + 0.16}]
    via1 $x_pad $y_gate_n
    bar $x_pad $pull_x $y_gate_n

    # Node of the pull pair and the keeper drain
    set x_node [expr {$pull_x + $s}]
    set x_keep [expr {$keeper_x - $s_k}]
    foreach y [list $y_node_n $y_node_p] {
        strip_via $x_node $y
        strip_via $x_keep $y
        rect metal2 [expr {$x_node - 0.16}] [expr {$y - 0.16}] [expr {$x_keep + 0.16}] [expr {$y + 0.16}]
    }
    riser $x_node $y_node_n $y_node_p

    # Keeper gate line
    column $keeper_x $y_gate_n $y_gate_p

    set ::mirror 0
}

half t
half c

# ------------------------------------------------------------------------------
# Tail and sense_enable
# ------------------------------------------------------------------------------

set s [strip latch_n]
place tail xtail $centre $a_bottom
strip_via [expr {$centre - $s}] $y_tail
tap [expr {$centre + $s}] [expr {$a_bottom + [width tail] - 0.15}]
column [expr {$centre + $s}] [expr {$a_bottom + [width tail] - 0.15}] [expr {$height - $rail}]
bar [expr {$latch_x + 0.855}] [expr {2.0 * $centre - $latch_x - 0.855}] $y_head_p

# The track crosses row b, away from the drain_t bars
via1 $centre $y_enable
via1 $centre $y_head_p
riser $centre $y_head_p $y_enable
via2 $centre $y_sense
track $y_sense 0 $cell_width

# Tail bar across both halves
rect metal2 [expr {$input_x - [strip input] - 0.16}] [expr {$y_tail - 0.16}] \
    [expr {2.0 * $centre - $input_x + [strip input] + 0.16}] [expr {$y_tail + 0.16}]

# Latch tracks: latch_t on the low track, latch_c on the high one
track $y_low  $riser_x [expr {2.0 * $centre - $latch_x}]
track $y_high $latch_x [expr {2.0 * $centre - $riser_x}]

# ------------------------------------------------------------------------------
# Keeper gates and output driver
# ------------------------------------------------------------------------------
# q_b is the pull pair node of the bl side, q that of the blb side. Each
# crosses to the other side's keeper gate on metal2, at its own level.

set x_qb       [expr {$pull_x + $s}]
set x_q        [expr {2.0 * $centre - $x_qb}]
set s_k        [strip keeper_n]
rect metal2 [expr {$x_qb - 0.16}] [expr {$y_free - 0.16}] [expr {2.0 * $centre - $keeper_x + 0.16}] [expr {$y_free + 0.16}]
via1 [expr {2.0 * $centre - $keeper_x}] $y_free
rect metal2 [expr {$keeper_x - 0.16}] [expr {$y_gate_n - 0.16}] [expr {$x_q + 0.16}] [expr {$y_gate_n + 0.16}]
via1 $keeper_x $y_gate_n

set driver_n_x [expr {$driver_x + 0.28}]
place driver_n xdrv_n   $driver_n_x               [expr {$n2_top - [width driver_n]}]
place driver_p xdrv_p_1 $driver_x                 $p2_bottom
place driver_p xdrv_p_2 [expr {$driver_x + 1.0}] $p2_bottom

# Driver sources to the rails
set n_bottom [expr {$n2_top - [width driver_n]}]
set p_top2   [expr {$p2_bottom + [width driver_p]}]
tap [expr {$driver_n_x - $s}] [expr {$n_bottom + 0.15}]
column [expr {$driver_n_x - $s}] $rail [expr {$n_bottom + 0.15}]
foreach x [list [expr {$driver_x - $s}] [expr {$driver_x + 1.0 + $s}]] {
    tap $x [expr {$p_top2 - 0.15}]
    column $x [expr {$p_top2 - 0.15}] $vdd_bottom
}

# Driver: both PMOS fingers and the NMOS drain on the dout riser, gate bar
# reached from q_b on metal3 over the output inverter
set x_dout  [expr {$driver_x + 0.5}]
set y_p_mid [expr {$p2_bottom + [width driver_p] / 2.0}]
set x_gate  [expr {$driver_x + 1.4}]
strip_via [expr {$driver_x + $s}] $y_p_mid
strip_via [expr {$driver_x + 1.0 - $s}] $y_p_mid
rect metal2 [expr {$driver_x + $s - 0.16}] [expr {$y_p_mid - 0.16}] \
    [expr {$driver_x + 1.0 - $s + 0.16}] [expr {$y_p_mid + 0.16}]
strip_via $x_dout [expr {$n_bottom + [width driver_n] / 2.0}]
riser $x_dout 0 $y_p_mid
bar [expr {$driver_x - 0.145}] [expr {$x_gate + 0.16}] $y_gate_p
column $driver_n_x $y_gate_n $y_gate_p
via1 $x_gate $y_gate_p
via2 $x_gate $y_gate_p
via2 $x_qb $y_gate_p
track $y_gate_p $x_gate $x_qb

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
pin tail    metal2 $centre                                 $y_tail
pin drain_t metal1 [expr {$latch_x + 0.5}]                 $y_drain
pin drain_c metal1 [expr {2.0 * $centre - $latch_x - 0.5}] $y_drain
pin latch_t metal2 [expr {$latch_x + 0.5}]                 $y_bar_b
pin latch_c metal2 [expr {2.0 * $centre - $latch_x - 0.5}] $y_bar_b
pin set     metal2 [expr {$inverter_x + $s}]               [expr {($y_node_n + $y_node_p) / 2.0}]
pin reset   metal2 [expr {2.0 * $centre - $inverter_x - $s}] [expr {($y_node_n + $y_node_p) / 2.0}]
pin q_b     metal2 $x_qb                                   [expr {($y_node_n + $y_node_p) / 2.0 + 0.5}]
pin q       metal2 $x_q                                    [expr {($y_node_n + $y_node_p) / 2.0 + 0.5}]

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
puts [format "cirhold_sense: %.2f x %.2f um" $cell_width $height]
gds write $out
quit -noprompt
