# ==============================================================================
# cirhold_column_io.tcl      precharge, equalize and write driver of a column
# ==============================================================================

# The block is one column pitch wide (17.19 um, the tile's cell width) and sits
# between the cell array and the sense amplifier. Both its edges are vss rails
# over p-tap rows, matching the tile's bottom edge and the sense amplifier's
# top edge, and bl and blb cross it on metal4 at the tile's x, so the three
# blocks abut edge to edge. The vdd rail and its n-well stay inside the block.

# ------------------------------------------------------------------------------
# Device sizes (um) and fingers, from the column I/O schematic
# ------------------------------------------------------------------------------
# The write drivers are drawn as two fingers of half the width around a shared
# drain, which cuts the junction they hang on the bitline by about 40%.

array set device {
    xpre    {pfet 2.0  0.15 1}
    xequ    {pfet 2.0  0.15 1}
    xenp_a  {pfet 1.5  0.15 1}
    xenp_b  {pfet 1.5  0.15 1}
    xenn_a  {nfet 1.5  0.15 1}
    xenn_b  {nfet 1.5  0.15 1}
    xeninvp {pfet 5.0  0.35 1}
    xeninvn {nfet 1.5  0.15 1}
    xdinv_p {pfet 2.5  0.35 1}
    xdinv_n {nfet 0.84 0.15 1}
    xwen    {nfet 2.5  0.15 2}
    xwdn    {nfet 2.5  0.15 2}
    xupn_a  {nfet 0.84 0.15 1}
    xupn_b  {nfet 0.84 0.15 1}
    xupp_a  {pfet 0.84 0.15 1}
    xupp_b  {pfet 0.84 0.15 1}
    xwup    {pfet 2.5  0.15 2}
}

set out [lindex $argv end]

proc width  {name} { lindex $::device($name) 1 }
proc length {name} { lindex $::device($name) 2 }

proc grid {value} { expr {round($value * 200.0) / 200.0} }

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

proc rect {layer x0 y0 x1 y1} {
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

# Narrow landing for two strips of one device 0.44 um apart
proc via1_narrow {x y} {
    rect   metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect   metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    square via1   $x $y 0.26
}

# The m2 pad is taller than wide, for via2's directional enclosure
proc via2 {x y} {
    rect   metal2 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    square metal3 $x $y 0.34
    square via2   $x $y 0.28
}

# Gate contacts left without a via are widened to the metal1 minimum area
proc pad {x ylow} {
    rect metal1 [expr {$x - 0.19}] $ylow [expr {$x + 0.19}] [expr {$ylow + 0.23}]
}

proc riser {x y0 y1} {
    rect metal2 [expr {$x - 0.16}] [expr {min($y0, $y1)}] [expr {$x + 0.16}] [expr {max($y0, $y1)}]
}

proc track {y x0 x1} {
    rect metal3 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
}

proc pin {name layer x y {port 0}} {
    square $layer $x $y 0.3
    label $name c $layer
    if {$port} { port make }
}

proc device_cell {name} {
    lassign $::device($name) type w l fingers
    set cell [format "cirhold_%s_w%03d_l%03d_f%d" $type [expr {round($w * 100)}] [expr {round($l * 100)}] $fingers]
    if {[lsearch [cellname list allcells] $cell] < 0} {
        load $cell
        box values 0 0 0 0
        if {$type eq "nfet"} { set contacts {topc 1 botc 0} } else { set contacts {topc 0 botc 1} }
        set parameters [dict merge [sky130::sky130_fd_pr__${type}_01v8_defaults] \
            [list w $w l $l nf $fingers m 1 guard 0 full_metal 1] $contacts]
        sky130::sky130_fd_pr__${type}_01v8_draw $parameters
        load cirhold_column_io
    }
    return $cell
}

# Single devices are turned upside down, so that the gate contact faces the
# channel between the rows (below an nfet, above a pfet) and the strips leave
# on the rail side. The generator offsets a single device's diffusion by its
# gate contact, 0.155 um down for an nfet and 0.18 um up for a pfet. Two
# fingers get one gate contact at each end and no offset.
proc place {name x ybottom {instance ""}} {
    lassign $::device($name) type w l fingers
    if {$fingers == 1} {
        set offset [expr {$type eq "nfet" ? 0.155 : -0.18}]
        set flip   [expr {$::mirror ? "180" : "v"}]
    } else {
        set offset 0.0
        set flip   [expr {$::mirror ? "h" : ""}]
    }
    set yorigin [expr {$ybottom + $w / 2.0 - $offset}]
    box values 0 0 0 0
    getcell [device_cell $name] child 0 0 parent [grid [X $x]]um [grid $yorigin]um {*}$flip
    identify [expr {$instance eq "" ? $name : $instance}]
}

# Contact strip centres from the gate centre
proc strip {name} { expr {[lindex $::device($name) 3] == 2 ? 0.48 : [length $name] / 2.0 + 0.145} }

set mirror 0
proc X {x} { expr {$::mirror ? $::cell_width - $x : $x} }

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# nfets hang from the top row and pfets stand on the bottom row, with the
# gate tracks in the channel between them. Tracks fed from pfet gates lie below
# those fed from nfet gates, so that risers from the two rows never meet.
# enable runs on top, apart from the other tracks, because its wire load
# delays every write. The enable inverter's PMOS stands tall into the channel
# under the tracks, which keeps the enable column short.

set cell_width 17.19
set centre     [expr {$cell_width / 2.0}]
set rail       0.48
set vdd_bottom [expr {$rail + 0.14}]
set vdd_top    [expr {$vdd_bottom + $rail}]
set y_vdd      [expr {($vdd_bottom + $vdd_top) / 2.0}]
set p_bottom   [expr {$vdd_top + 0.62}]
set n_bottom   [expr {$p_bottom + 7.10}]
set n_top      [expr {$n_bottom + [width xwen]}]
set height     [grid [expr {$n_top + 1.05}]]
set well_low   [expr {0.41 + 0.13}]
set well_high  [expr {$p_bottom + [width xeninvp] + 0.50}]

set x_bitline  0.68
set x_wen      0.80
set x_wdn      2.32
set x_pre      2.06
set x_upb      3.58
set x_upa      4.58
set x_up       [expr {($x_upa + $x_upb) / 2.0}]
set x_nand_a   6.55
set x_nand_b   7.55
set x_nand     [expr {($x_nand_a + $x_nand_b) / 2.0}]
set x_eninv    9.80
set x_dinv     11.10
set x_strap    5.55

set track [dict create \
    precharge_n  [expr {$p_bottom + 3.60}] \
    write_enable [expr {$p_bottom + 4.24}] \
    data_b       [expr {$p_bottom + 4.88}] \
    data         [expr {$p_bottom + 5.52}] \
    enable       [expr {$p_bottom + 6.50}]]
set y_bitline  [expr {$p_bottom + 0.60}]
set y_up       [expr {$p_bottom + [width xwup] + 0.42}]
set y_enable_b [expr {$n_top - 0.5}]
set y_stack    [expr {$n_bottom + 1.25}]
set y_inner    [expr {$n_top - 0.65}]
set y_outer    [expr {$p_bottom + 0.40}]

proc top_n    {name} { return $::n_top }
proc bottom_n {name} { expr {$::n_top - [width $name]} }
proc top_p    {name} { expr {$::p_bottom + [width $name]} }

# Gate contact centres
proc gate_n {name} { expr {[bottom_n $name] - 0.375} }
proc gate_p {name} { expr {[top_p $name] + 0.42} }

proc to_vdd {x} { rect metal1 [expr {[X $x] - 0.115}] $::vdd_bottom [expr {[X $x] + 0.115}] $::p_bottom }
proc to_vss {x} { rect metal1 [expr {[X $x] - 0.115}] $::n_top [expr {[X $x] + 0.115}] $::height }

proc gate_to_track {x y net} {
    set y_track [dict get $::track $net]
    via1  [X $x] $y
    riser [X $x] $y $y_track
    via2  [X $x] $y_track
}

# One poly line joins the gates of an nfet above and a pfet below
proc poly_tie {x upper lower} {
    rect poly [expr {[X $x] - 0.165}] [expr {[top_p $lower] + 0.2}] \
              [expr {[X $x] + 0.165}] [expr {[bottom_n $upper] - 0.2}]
    pad [X $x] [expr {[bottom_n $upper] - 0.39}]
    pad [X $x] [expr {[top_p $lower] + 0.205}]
}

# ------------------------------------------------------------------------------
# Column I/O
# ------------------------------------------------------------------------------

load cirhold_column_io
tech unlock *
snap internal

# One bitline's devices; the mirror draws blb's, where data and data_b trade
proc bitline_side {} {
    global x_bitline x_wen x_wdn x_pre x_upb x_upa x_up y_bitline y_up y_stack y_inner y_outer
    global n_top p_bottom height y_vdd

    if {$::mirror} {
        set side c; set data data_b; set data_b data
    } else {
        set side t; set data data; set data_b data_b
    }

    foreach {name x instance} [list xwen $x_wen xwen_$side xwdn $x_wdn xwdn_$side \
                                    xupn_b $x_upb xupn_${side}b xupn_a $x_upa xupn_${side}a] {
        place $name $x [bottom_n $name] $instance
    }
    foreach {name x instance} [list xwup $x_wen xwup_$side xpre $x_pre xpre_$side \
                                    xupp_b $x_upb xupp_${side}b xupp_a $x_upa xupp_${side}a] {
        place $name $x $p_bottom $instance
    }

    # Two-finger gates joined in poly at the rail end
    set top [top_n xwen]
    foreach x [list $x_wen $x_wdn] {
        rect poly [X [expr {$x - 0.315}]] [expr {$top + 0.11}] [X [expr {$x + 0.405}]] [expr {$top + 0.44}]
        pad [X [expr {$x + 0.24}]] [expr {$top + 0.16}]
    }
    rect poly [X [expr {$x_wen - 0.405}]] [expr {$p_bottom - 0.485}] \
              [X [expr {$x_wen + 0.315}]] [expr {$p_bottom - 0.11}]
    pad [X [expr {$x_wen - 0.24}]] [expr {$p_bottom - 0.435}]

    # Bitline to its drains
    set y_drain [expr {[bottom_n xwen] + 0.4}]
    foreach y [list $y_drain $y_bitline] {
        via1 [X $x_wen] $y
        via2 [X $x_wen] $y
        rect metal3 [X [expr {$x_bitline - 0.2}]] [expr {$y - 0.25}] [X [expr {$x_wen + 0.17}]] [expr {$y + 0.25}]
        square via3 [X $x_bitline] $y 0.32
    }
    set x_pre_drain [expr {$x_pre - [strip xpre]}]
    via1_narrow [X $x_pre_drain] $y_bitline
    via2        [X $x_pre_drain] $y_bitline

    # Write enable and data gates of the pull-down stack
    gate_to_track [expr {$x_wen - 0.24}] [gate_n xwen] enable
    gate_to_track [expr {$x_wdn - 0.24}] [gate_n xwdn] $data_b

    # Stack node, both outer strips of both devices
    set x_first [expr {$x_wen - [strip xwen]}]
    set x_last  [expr {$x_wdn + [strip xwdn]}]
    foreach x [list $x_first [expr {$x_wen + [strip xwen]}] [expr {$x_wdn - [strip xwdn]}] $x_last] {
        via1 [X $x] $y_stack
    }
    rect metal2 [X [expr {$x_first - 0.16}]] [expr {$y_stack - 0.16}] [X [expr {$x_last + 0.16}]] [expr {$y_stack + 0.16}]

    # Pull-down source, a middle strip, reaches the rail on metal2
    set y_source [expr {$n_top - 0.3}]
    via1  [X $x_wdn] $y_source
    riser [X $x_wdn] $y_source [expr {$height - 0.24}]
    via1  [X $x_wdn] [expr {$height - 0.24}]

    # Pull-up sources; the inner strip of the finger pair is boxed in by its
    # own gate contact, so it drops on metal2
    set x_inner [expr {$x_wen - [strip xwup]}]
    set y_source [expr {$p_bottom + 0.2}]
    via1  [X $x_inner] $y_source
    riser [X $x_inner] $y_source $y_vdd
    via1  [X $x_inner] $y_vdd
    to_vdd [expr {$x_wen + [strip xwup]}]
    to_vdd [expr {$x_pre + [strip xpre]}]

    # Precharge gate
    gate_to_track $x_pre [gate_p xpre] precharge_n

    # Pull-up gate node: the pfet pair's shared drain, the nfet drain and the
    # driver's gate contact
    set y_gate [gate_p xwup]
    via1 [X [expr {$x_wen + 0.24}]] $y_gate
    via2 [X [expr {$x_wen + 0.24}]] $y_gate
    rect metal3 [X [expr {$x_wen + 0.07}]] [expr {$y_up - 0.17}] [X [expr {$x_up + 0.17}]] [expr {$y_up + 0.17}]
    rect metal1 [X [expr {$x_upb + [strip xupp_b] - 0.115}]] [expr {$y_outer - 0.16}] \
                [X [expr {$x_upa - [strip xupp_a] + 0.115}]] [expr {$y_outer + 0.16}]
    via1 [X $x_up] $y_outer
    via2 [X $x_up] $y_up
    set x_drain [expr {$x_upa + [strip xupn_a]}]
    set y_drain [expr {$n_top - 0.3}]
    via1 [X $x_drain] $y_drain
    rect metal2 [X [expr {$x_up - 0.16}]] [expr {$y_drain - 0.16}] [X [expr {$x_drain + 0.16}]] [expr {$y_drain + 0.16}]
    riser [X $x_up] $y_outer $y_drain

    # Series node of the nfet pair, and the pairs' rails
    rect metal1 [X [expr {$x_upb + [strip xupn_b] - 0.115}]] [expr {$y_inner - 0.16}] \
                [X [expr {$x_upa - [strip xupn_a] + 0.115}]] [expr {$y_inner + 0.16}]
    to_vss [expr {$x_upb - [strip xupn_b]}]
    to_vdd [expr {$x_upb - [strip xupp_b]}]
    to_vdd [expr {$x_upa + [strip xupp_a]}]

    # Pair gates. The enable pair takes a metal2 riser from each row, which
    # loads enable less than a poly tie across the channel.
    poly_tie $x_upb xupn_b xupp_b
    gate_to_track $x_upb [gate_n xupn_b] $data
    gate_to_track $x_upa [gate_n xupn_a] enable
    gate_to_track $x_upa [gate_p xupp_a] enable

    # Labels
    pin stack_$side metal2 [X [expr {($x_wen + $x_wdn) / 2.0}]] $y_stack
    pin up_${side}_b metal3 [X [expr {($x_pre + $x_up) / 2.0}]] $y_up
    pin up_${side}_s metal1 [X $x_up] $y_inner
}

foreach mirror {0 1} { bitline_side }
set mirror 0

# ------------------------------------------------------------------------------
# Shared devices
# ------------------------------------------------------------------------------

foreach {name x} [list xenn_a $x_nand_a xenn_b $x_nand_b xdinv_n $x_dinv xeninvn $x_eninv] {
    place $name $x [bottom_n $name]
}
foreach {name x} [list xenp_a $x_nand_a xenp_b $x_nand_b xequ $centre xdinv_p $x_dinv xeninvp $x_eninv] {
    place $name $x $p_bottom
}

# Equalizer: both bitlines step out by the same jog to their tracks
foreach side {-1 1} {
    set x_strip [expr {$centre + $side * [strip xequ]}]
    set x_via   [expr {$centre + $side * 0.52}]
    via1_narrow $x_strip $y_bitline
    rect metal2 $x_via [expr {$y_bitline - 0.16}] [expr {$x_strip + $side * 0.13}] [expr {$y_bitline + 0.16}]
    via2 $x_via $y_bitline
}
gate_to_track $centre [gate_p xequ] precharge_n

# Enable gate: a NAND of write_enable and precharge_n
poly_tie $x_nand_a xenn_a xenp_a
poly_tie $x_nand_b xenn_b xenp_b
gate_to_track $x_nand_a [gate_p xenp_a] write_enable
gate_to_track $x_nand_b [gate_p xenp_b] precharge_n
set x_left  [expr {$x_nand_a - [strip xenn_a]}]
set x_right [expr {$x_nand_b + [strip xenn_b]}]
rect metal1 [expr {$x_nand_a + 0.105}] [expr {$y_inner - 0.16}] [expr {$x_nand_b - 0.105}] [expr {$y_inner + 0.16}]
rect metal1 [expr {$x_nand_a + 0.105}] [expr {$y_outer - 0.16}] [expr {$x_nand_b - 0.105}] [expr {$y_outer + 0.16}]
to_vss $x_right
to_vdd $x_left
to_vdd $x_right

# Output, from the shared pfet drains and the nfet drain to the inverter's gate
via1  $x_nand $y_outer
riser $x_nand $y_outer $y_enable_b
via2  $x_nand $y_enable_b
via1  $x_left $y_enable_b
via2  $x_left $y_enable_b
rect metal3 [expr {$x_left - 0.17}] [expr {$y_enable_b - 0.17}] [expr {$x_eninv + 0.17}] [expr {$y_enable_b + 0.17}]

# Inverters, each output on a metal2 column beside its devices
foreach {n p x net} [list xdinv_n xdinv_p $x_dinv data_b xeninvn xeninvp $x_eninv enable] {
    poly_tie $x $n $p
    set y_n [expr {[bottom_n $n] + 0.2}]
    set y_p [expr {[top_p $p] - 0.2}]
    set x_column [expr {$x + 0.48}]
    rect metal1 [expr {$x + 0.105}] [expr {$y_n - 0.16}] $x_column [expr {$y_n + 0.16}]
    rect metal1 [expr {$x + 0.205}] [expr {$y_p - 0.16}] $x_column [expr {$y_p + 0.16}]
    via1  $x_column $y_n
    via1  $x_column $y_p
    riser $x_column $y_p $y_n
    via2  $x_column [dict get $track $net]
    to_vss [expr {$x - [strip $n]}]
    to_vdd [expr {$x - [strip $p]}]
}

# Data runs down from the inverter's gate contact to the bottom edge
set y_gate [gate_n xdinv_n]
via1  $x_dinv $y_gate
riser $x_dinv 0 $y_gate
via2  $x_dinv [dict get $track data]

# Enable inverter's gate from the NAND output
set y_gate [gate_n xeninvn]
via1  $x_eninv $y_gate
riser $x_eninv $y_gate $y_enable_b
via2  $x_eninv $y_enable_b

# ------------------------------------------------------------------------------
# Tracks, rails, taps and well
# ------------------------------------------------------------------------------

track [dict get $track precharge_n]  0 $cell_width
track [dict get $track write_enable] 0 $cell_width
track [dict get $track enable] 0.39 [expr {$cell_width - 0.39}]
track [dict get $track data]   [expr {$x_upb - 0.17}] [expr {$cell_width - $x_wdn + 0.41}]
track [dict get $track data_b] [expr {$x_wdn - 0.41}] [expr {$cell_width - $x_upb + 0.17}]
foreach mirror {0 1} {
    rect metal3 [X [expr {$x_bitline - 0.2}]] [expr {$y_bitline - 0.17}] [X [expr {$centre - 0.52}]] [expr {$y_bitline + 0.17}]
}
set mirror 0

rect metal1 0 0 $cell_width $rail
rect metal1 0 $vdd_bottom $cell_width $vdd_top
rect metal1 0 [expr {$height - $rail}] $cell_width $height
rect nwell  0 $well_low $cell_width $well_high

# The p-tap rows reach the edges and merge with the tile's bottom row and
# the sense amplifier's top row
rect psubdiff 0.3 0 [expr {$cell_width - 0.3}] 0.41
rect locali   0.3 0 [expr {$cell_width - 0.3}] 0.41
rect psubdiff 0.3 [expr {$height - 0.41}] [expr {$cell_width - 0.3}] $height
rect locali   0.3 [expr {$height - 0.41}] [expr {$cell_width - 0.3}] $height
rect nsubdiff 0.3 [expr {$y_vdd - 0.14}] [expr {$cell_width - 0.3}] [expr {$y_vdd + 0.16}]
rect locali   0.3 [expr {$y_vdd - 0.14}] [expr {$cell_width - 0.3}] [expr {$y_vdd + 0.16}]
for {set x 0.6} {$x < $cell_width - 0.55} {set x [expr {$x + 0.6}]} {
    square psubdiffcont $x 0.24 0.17
    square mcon         $x 0.24 0.17
    square psubdiffcont $x [expr {$height - 0.24}] 0.17
    square mcon         $x [expr {$height - 0.24}] 0.17
    square nsubdiffcont $x $y_vdd 0.17
    square mcon         $x $y_vdd 0.17
}

# vss rails joined on metal2
riser $x_strap [expr {$rail / 2.0}] [expr {$height - $rail / 2.0}]
via1  $x_strap [expr {$rail / 2.0}]
via1  $x_strap [expr {$height - $rail / 2.0}]

# Bitlines, edge to edge
foreach x [list $x_bitline [expr {$cell_width - $x_bitline}]] {
    rect metal4 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] $height
}

# ------------------------------------------------------------------------------
# Labels
# ------------------------------------------------------------------------------

# Ports, in the schematic's order
pin bl           metal4 $x_bitline [expr {$height / 2.0}] 1
pin blb          metal4 [expr {$cell_width - $x_bitline}] [expr {$height / 2.0}] 1
pin precharge_n  metal3 0.3 [dict get $track precharge_n] 1
pin write_enable metal3 0.3 [dict get $track write_enable] 1
pin data         metal2 $x_dinv 0.15 1
pin vdd          metal1 0.3 $y_vdd 1
pin vss          metal1 0.3 [expr {$height - 0.24}] 1

# Internal nets
pin enable_b metal3 $centre $y_enable_b
pin enable   metal3 $centre [dict get $track enable]
pin enable_s metal1 $x_nand $y_inner
pin data_b   metal3 $centre [dict get $track data_b]

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
puts [format "cirhold_column_io: %.2f x %.2f um" $cell_width $height]
gds write $out
quit -noprompt
