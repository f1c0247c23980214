# ==============================================================================
# cirhold_sense.tcl      StrongARM sense amplifier of one column
# ==============================================================================

# The block is one column pitch wide (17.19 um, the bit cell width) and sits
# below the column I/O. Its top edge is a vss rail over a p-tap row, and bl and
# blb enter there on metal4 at x = 0.68 and 16.51, as they leave the column I/O.

# ------------------------------------------------------------------------------
# Device sizes (um), from the sense amplifier schematic
# ------------------------------------------------------------------------------
# Gate contacts sit on the named side of the diffusion. The input pair and
# the latch NMOS are two fingers that share their middle strip, which holds
# the drain node and the latch node. The tail is one device on the centre
# line, because two halves fall in another model bin, and the driver PMOS is
# one device, so that it shares the gate contact of its NMOS. The dummies take
# the size of one finger.

array set device {
    input       {nfet 1.75 0.3  top}
    latch_n     {nfet 2.5  0.15 bottom}
    tail        {nfet 3.0  0.15 bottom}
    latch_p     {pfet 0.6  0.15 top}
    reset       {pfet 0.42 0.15 top}
    inverter_n  {nfet 0.6  0.15 top}
    inverter_p  {pfet 2.0  0.15 bottom}
    pull_up     {pfet 2.0  0.15 top}
    pull_down   {nfet 1.2  0.15 top}
    keeper_p    {pfet 0.42 0.35 bottom}
    keeper_n    {nfet 0.42 0.35 top}
    driver_p    {pfet 3.0  0.15 bottom}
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

# Two fingers on either side of a shared strip at x. Their gate pads come
# closer than the poly and local interconnect spacing, so they are joined
# into one bar.
proc pair {role name x bottom} {
    set s [strip $role]
    place $role ${name}_1 [expr {$x - $s}] $bottom
    place $role ${name}_2 [expr {$x + $s}] $bottom
    set y [head $role $bottom]
    set x0 [expr {$x - $s - 0.165}]
    set x1 [expr {$x + $s + 0.165}]
    if {2.0 * $s < 0.54} {
        rect poly   $x0 [expr {$y - 0.165}] $x1 [expr {$y + 0.165}]
        rect locali $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    }
    bar [expr {$x - $s - 0.145}] [expr {$x + $s + 0.145}] $y
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Rows from the bottom: output stage NMOS, output stage PMOS, vdd rail, latch
# PMOS and resets, latch NMOS, input pair and tail, vss rail. Each side of the
# output stage holds the inverter of its own latch node, the set-reset pair
# whose pull-up hangs on the other node, and a keeper. The pull-ups take their
# gates on top, so only the own node runs down through the output rows, and
# the two latch nodes never share a side below the latch.

set cell_width  17.19
set centre      [expr {$cell_width / 2.0}]
set rail        0.48

set n2_top      [expr {$rail + 0.3 + [width driver_n]}]
set p2_bottom   [expr {$n2_top + 1.6}]
set p2_top      [expr {$p2_bottom + [width pull_up]}]
set vdd_bottom  [expr {$p2_top + 0.65}]
set vdd_top     [expr {$vdd_bottom + $rail}]
set p_top       [expr {$vdd_top + 0.35 + [width latch_p]}]
set b_bottom    [expr {$p_top + 2.1}]
set b_top       [expr {$b_bottom + [width latch_n]}]
set a_bottom    [expr {$b_top + 0.6}]
set a_top       [expr {$a_bottom + [width input]}]
set height      [grid [expr {$a_top + 1.1}]]
set well_bottom [expr {$n2_top + 0.72}]
set well_top    [expr {$p_top + 0.6}]

# StrongARM columns of the bl side: the shared latch_t strip and the drop
# beneath it, the outer dummies, the latch PMOS and resets, and the lane where
# latch_c comes down to the pull-up
set pair_x      [expr {$centre - 2.3}]
set dummy_latch [expr {$pair_x - 1.5}]
set dummy_input [expr {$pair_x - 1.6}]
set latch_p_x   [expr {$pair_x - 0.78}]
set reset_x     [expr {$pair_x + 0.22}]
set resd_x      [expr {$pair_x + 1.22}]
set drain_x     [expr {$resd_x - 0.22}]
set pull_drop   [expr {$centre - 0.7}]

set y_head_p    [head latch_p [expr {$p_top - [width latch_p]}]]
set y_head_b    [head latch_n $b_bottom]
set y_cross_t   [expr {$y_head_p + 0.5}]
set y_cross_c   [expr {$y_head_b - 0.55}]
set y_enable    [head tail [expr {$a_top + 0.25 - [width tail]}]]
set y_pair      [expr {$p_top - 0.21}]
set y_strip_b   [expr {$b_bottom + 0.25}]
set y_drain     [expr {$b_top + 0.3}]
set y_tail      [expr {$a_bottom + 0.5}]
set y_bl        [head input $a_bottom]
set y_vdd       [expr {($vdd_bottom + $vdd_top) / 2.0}]

# Output stage columns of the bl side and the levels between its rows: NMOS
# gate pads, a free level, PMOS gate pads
set keeper_x    [expr {$centre - 0.6}]
set pull_x      [expr {$centre - 1.7}]
set inverter_x  [expr {$centre - 2.75}]
set driver_x    [expr {$centre - 4.05}]
set y_gate_n    [expr {$n2_top + 0.275}]
set y_free      [expr {$n2_top + 0.78}]
set y_gate_p    [expr {$p2_bottom - 0.32}]
set y_node_n    [expr {$n2_top - 0.21}]
set y_node_p    [expr {$p2_bottom + 0.21}]
set y_pull      [head pull_up $p2_bottom]

# ------------------------------------------------------------------------------
# StrongARM half and its share of the output stage
# ------------------------------------------------------------------------------

load cirhold_sense
tech unlock *
snap internal

proc half {side} {
    global rail height a_bottom b_bottom b_top p_top vdd_top vdd_bottom
    global pair_x dummy_latch dummy_input latch_p_x reset_x resd_x drain_x pull_drop
    global y_head_p y_head_b y_pair y_strip_b y_drain y_tail y_bl
    global n2_top p2_bottom p2_top inverter_x pull_x keeper_x
    global y_gate_n y_gate_p y_node_n y_node_p y_pull

    set ::mirror [expr {$side eq "c"}]
    if {$side eq "t"} {
        set inverter t; set pull b; set keeper b
    } else {
        set inverter c; set pull q; set keeper q
    }
    set s_in [strip input]
    set s    [strip latch_n]
    set s_k  [strip keeper_n]

    # Input pair, latch NMOS and their outer dummies
    place input   xdummy_in_$side    $dummy_input $a_bottom
    pair  input   xin_$side          $pair_x      $a_bottom
    place latch_n xdummy_latch_$side $dummy_latch $b_bottom
    pair  latch_n xlatn_$side        $pair_x      $b_bottom

    # Latch PMOS and resets
    foreach {role name x} [list latch_p xlatp_$side $latch_p_x \
                                reset   xrst_$side  $reset_x \
                                reset   xrsd_$side  $resd_x] {
        place $role $name $x [expr {$p_top - [width $role]}]
    }

    # Dummy strips and gates under one vss block down from the rail
    foreach x [list [expr {$dummy_input - $s_in}] [expr {$dummy_input + $s_in}]] {
        tap $x [expr {$a_bottom + [width input] / 2.0}]
    }
    foreach x [list [expr {$dummy_latch - $s}] [expr {$dummy_latch + $s}]] {
        tap $x [expr {$b_bottom + [width latch_n] / 2.0}]
    }
    rect metal1 [expr {$dummy_input - $s_in - 0.115}] $a_bottom [expr {$dummy_input + $s_in + 0.115}] $height
    rect metal1 [expr {$dummy_latch - $s - 0.115}] [expr {$y_head_b - 0.115}] \
        [expr {$dummy_latch + $s + 0.115}] $b_top
    rect metal1 [expr {$dummy_latch - $s - 0.115}] $b_top [expr {$dummy_latch + $s + 0.115}] $a_bottom

    # Bitline down to the joined input gates
    via1 $pair_x $y_bl
    via2 $pair_x $y_bl
    track $y_bl 0.68 $pair_x
    via3 0.68 $y_bl
    rect metal4 0.48 [expr {$y_bl - 0.3}] 0.88 $height

    # Input tail strips to the tail bar
    foreach x [list [expr {$pair_x - 2.0 * $s_in}] [expr {$pair_x + 2.0 * $s_in}]] {
        strip_via $x $y_tail
    }

    # drain_t: the shared input strip and the outer latch strips meet on local
    # interconnect between the rows, and a riser takes it down to its reset
    set x_outer [expr {2.0 * $s}]
    rect locali [expr {$pair_x - 0.085}] $y_drain [expr {$pair_x + 0.085}] $a_bottom
    foreach x [list [expr {$pair_x - $x_outer}] [expr {$pair_x + $x_outer}]] {
        rect locali [expr {$x - 0.085}] $b_top [expr {$x + 0.085}] $y_drain
    }
    rect locali [expr {$pair_x - $x_outer - 0.085}] [expr {$y_drain - 0.085}] \
        [expr {$drain_x + 0.085}] [expr {$y_drain + 0.085}]
    strip_via $drain_x $y_drain
    riser $drain_x $y_drain $y_pair
    strip_via $drain_x $y_pair

    # latch_t: the shared strip drops to the latch PMOS, the reset and the
    # inverter gate
    strip_via $pair_x $y_strip_b
    strip_via $pair_x $y_pair
    strip_via [expr {$latch_p_x + [strip latch_p]}] $y_pair
    rect metal2 [expr {$latch_p_x + [strip latch_p] - 0.16}] [expr {$y_pair - 0.16}] \
        [expr {$pair_x + 0.16}] [expr {$y_pair + 0.16}]
    riser $pair_x $y_strip_b $y_gate_p
    via1 $pair_x $y_gate_p
    bar $inverter_x $pair_x $y_gate_p

    # latch_c gate bar under the pair, out to the latch PMOS comb
    bar [expr {$latch_p_x - 0.145}] $pair_x $y_head_b
    column $latch_p_x $y_head_p $y_head_b

    # PMOS sources to the vdd rail
    foreach {role x} [list latch_p [expr {$latch_p_x - [strip latch_p]}] \
                           reset   [expr {$reset_x + $s}] \
                           reset   [expr {$resd_x + $s}]] {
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

    # Sources: inner strip of the inverter and the keeper, outer strip of the
    # pull pair
    foreach {role x} [list inverter_n [expr {$inverter_x + $s}] pull_down [expr {$pull_x - $s}] \
                           keeper_n [expr {$keeper_x + $s_k}]] {
        set bottom [expr {$n2_top - [width $role]}]
        tap $x [expr {$bottom + 0.15}]
        column $x $rail [expr {$bottom + 0.15}]
    }
    foreach {role x} [list inverter_p [expr {$inverter_x + $s}] keeper_p [expr {$keeper_x + $s_k}]] {
        set top [expr {$p2_bottom + [width $role]}]
        tap $x [expr {$top - 0.15}]
        column $x [expr {$top - 0.15}] $vdd_bottom
    }

    # The pull-up source leaves sideways, clear of its gate pad on top
    set x_source [expr {$pull_x - $s}]
    tap $x_source [expr {$p2_top - 0.15}]
    rect metal1 [expr {$inverter_x + $s - 0.115}] [expr {$p2_top - 0.295}] \
        [expr {$x_source + 0.115}] [expr {$p2_top - 0.005}]

    # Inverter gate line, and set over to the pull-down gate
    set x_set [expr {$inverter_x - $s}]
    set x_pad [expr {$pull_x - 0.44}]
    column $inverter_x $y_gate_n $y_gate_p
    strip_via $x_set $y_node_n
    strip_via $x_set $y_node_p
    riser $x_set $y_node_n $y_node_p
    rect metal2 [expr {$x_set - 0.16}] [expr {$y_gate_n - 0.16}] [expr {$x_pad + 0.16}] [expr {$y_gate_n + 0.16}]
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

    # Pull-up gate on top, reached by the other node's drop
    bar [expr {$pull_x - 0.145}] [expr {$pull_drop + 0.16}] $y_pull
    via1 $pull_drop $y_pull

    set ::mirror 0
}

half t
half c

# ------------------------------------------------------------------------------
# Latch crossing
# ------------------------------------------------------------------------------
# latch_t crosses on metal3 just above the resets and latch_c on metal1 just
# under the gate bars, so the two runs sit on different layers and levels.
# Each lands on the other side's comb and feeds that side's pull-up drop on
# the way.

set x_t        $pair_x
set x_c        [expr {2.0 * $centre - $pair_x}]
set comb_c     [expr {2.0 * $centre - $latch_p_x}]
set drop_t     [expr {2.0 * $centre - $pull_drop}]

via2 $x_t $y_cross_t
track $y_cross_t $x_t $comb_c
via2 $comb_c $y_cross_t
via1 $comb_c $y_cross_t
via2 $drop_t $y_cross_t
riser $drop_t $y_pull $y_cross_t

via1 $x_c $y_cross_c
bar $latch_p_x $x_c $y_cross_c
via1 $pull_drop $y_cross_c
riser $pull_drop $y_pull $y_cross_c

# ------------------------------------------------------------------------------
# Tail and sense_enable
# ------------------------------------------------------------------------------
# sense_enable runs on metal3 over the vdd rail, where it sees only the rail.

set s [strip latch_n]
set tail_bottom [expr {$a_top + 0.25 - [width tail]}]
place tail xtail $centre $tail_bottom
strip_via [expr {$centre - $s}] $y_tail
tap [expr {$centre + $s}] [expr {$a_top + 0.1}]
column [expr {$centre + $s}] [expr {$a_top + 0.1}] [expr {$height - $rail}]

# Reset gates and the tail gate on one riser down to the track
bar [expr {$reset_x - 0.145}] [expr {2.0 * $centre - $reset_x + 0.145}] $y_head_p
via1 $centre $y_enable
via1 $centre $y_head_p
riser $centre $y_vdd $y_enable
via2 $centre $y_vdd
track $y_vdd 0 $cell_width

# Tail bar across both halves
set s_in [strip input]
rect metal2 [expr {$pair_x - 2.0 * $s_in - 0.16}] [expr {$y_tail - 0.16}] \
    [expr {2.0 * $centre - $pair_x + 2.0 * $s_in + 0.16}] [expr {$y_tail + 0.16}]

# ------------------------------------------------------------------------------
# Keeper gates and output driver
# ------------------------------------------------------------------------------
# q_b is the pull pair node of the bl side, q that of the blb side. Each
# crosses to the other side's keeper gate on metal2, at its own level.

set x_qb       [expr {$pull_x + $s}]
set x_q        [expr {2.0 * $centre - $x_qb}]
rect metal2 [expr {$x_qb - 0.16}] [expr {$y_gate_p - 0.16}] [expr {2.0 * $centre - $keeper_x + 0.16}] [expr {$y_gate_p + 0.16}]
via1 [expr {2.0 * $centre - $keeper_x}] $y_gate_p
rect metal2 [expr {$keeper_x - 0.16}] [expr {$y_gate_n - 0.16}] [expr {$x_q + 0.16}] [expr {$y_gate_n + 0.16}]
via1 $keeper_x $y_gate_n

# The driver PMOS stands just clear of its NMOS, as close as the well the
# generator draws under its gate pad allows, so the two gate pads touch and
# q_b lands on them once
set n_bottom    [expr {$n2_top - [width driver_n]}]
set drv_bottom  [expr {$n2_top + 0.955}]
set drv_top     [expr {$drv_bottom + [width driver_p]}]
set y_drv_head  [head driver_p $drv_bottom]
place driver_n xdrv_n $driver_x $n_bottom
place driver_p xdrv_p $driver_x $drv_bottom
rect poly   [expr {$driver_x - 0.165}] $y_gate_n [expr {$driver_x + 0.165}] $y_drv_head
rect metal1 [expr {$driver_x - 0.145}] [expr {$y_gate_n - 0.115}] \
    [expr {$driver_x + 0.145}] [expr {$y_drv_head + 0.115}]

# Driver sources to the rails
tap [expr {$driver_x + $s}] [expr {$n_bottom + 0.15}]
column [expr {$driver_x + $s}] $rail [expr {$n_bottom + 0.15}]
tap [expr {$driver_x + $s}] [expr {$drv_top - 0.15}]
column [expr {$driver_x + $s}] [expr {$drv_top - 0.15}] $vdd_bottom

# Driver drains on the dout riser, set off the shared gate pad
set x_dout [expr {$driver_x - $s - 0.15}]
foreach y [list [expr {$n_bottom + [width driver_n] / 2.0}] [expr {$drv_bottom + 0.21}]] {
    tap [expr {$driver_x - $s}] $y
    via1 $x_dout $y
}
riser $x_dout 0 [expr {$drv_bottom + 0.21}]

# q_b over the inverter on metal3, down to the shared gate pad
set x_land [expr {$driver_x + 0.3}]
via2 $x_qb $y_free
track $y_free $x_land $x_qb
via2 $x_land $y_free
riser $x_land $y_gate_n $y_free
via1 $x_land $y_gate_n
bar $driver_x $x_land $y_gate_n

# ------------------------------------------------------------------------------
# Rails, taps, well and vss straps
# ------------------------------------------------------------------------------
# The tap rows stop short of the cell edges by their implant margin, so that
# the block keeps its drawn size.

rect metal1 0 0 $cell_width $rail
rect metal1 0 [expr {$height - $rail}] $cell_width $height
rect metal1 0 $vdd_bottom $cell_width $vdd_top
rect nwell  0 $well_bottom $cell_width $well_top

rect psubdiff 0.3 0.13 [expr {$cell_width - 0.3}] 0.41
rect psubdiff 0.3 [expr {$height - 0.41}] [expr {$cell_width - 0.3}] [expr {$height - 0.13}]
rect nsubdiff 0.3 [expr {$vdd_bottom + 0.035}] [expr {$cell_width - 0.3}] [expr {$vdd_top - 0.035}]
rect locali   0.3 0.13 [expr {$cell_width - 0.3}] 0.41
rect locali   0.3 [expr {$height - 0.41}] [expr {$cell_width - 0.3}] [expr {$height - 0.13}]
rect locali   0.3 [expr {$vdd_bottom + 0.035}] [expr {$cell_width - 0.3}] [expr {$vdd_top - 0.035}]
for {set x 0.6} {$x < $cell_width - 0.55} {set x [expr {$x + 0.6}]} {
    square psubdiffcont $x 0.27 0.17
    square mcon         $x 0.27 0.17
    square psubdiffcont $x [expr {$height - 0.27}] 0.17
    square mcon         $x [expr {$height - 0.27}] 0.17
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
pin sense_enable metal3 0.3                               $y_vdd                 1
pin dout         metal2 $x_dout                           0.15                   1
pin vdd          metal1 0.3                               $y_vdd                 1
pin vss          metal1 0.3                               0.24                   1

# Internal nets, under their schematic names
pin tail    metal2 $centre                                 $y_tail
pin drain_t metal2 $drain_x                                [expr {$y_drain - 1.0}]
pin drain_c metal2 [expr {2.0 * $centre - $drain_x}]       [expr {$y_drain - 1.0}]
pin latch_t metal2 $pair_x                                 $y_cross_c
pin latch_c metal2 [expr {2.0 * $centre - $pair_x}]        $y_cross_c
pin set     metal2 [expr {$inverter_x - $s}]               [expr {($y_node_n + $y_node_p) / 2.0}]
pin reset   metal2 [expr {2.0 * $centre - $inverter_x + $s}] [expr {($y_node_n + $y_node_p) / 2.0}]
pin q_b     metal2 $x_qb                                   [expr {($y_node_n + $y_node_p) / 2.0}]
pin q       metal2 $x_q                                    [expr {($y_node_n + $y_node_p) / 2.0}]

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
puts [format "cirhold_sense: %.2f x %.2f um" $cell_width $height]
gds write $out
quit -noprompt
