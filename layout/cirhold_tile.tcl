# ==============================================================================
# cirhold_tile.tcl      2 x 4 tile of the hardened bit cell
# ==============================================================================

# ------------------------------------------------------------------------------
# Device sizes (um), from the bit cell schematic
# ------------------------------------------------------------------------------

array set device {
    xax   {nfet 1.5  0.15}
    xaxb  {nfet 1.5  0.15}
    xpu   {pfet 2.52 0.35}
    xpd   {nfet 2.52 0.15}
    xpub  {pfet 2.52 0.35}
    xpdb  {nfet 2.52 0.15}
    xru   {pfet 1.68 0.5}
    xrd   {nfet 2.52 0.15}
    xrub  {pfet 1.68 0.5}
    xrdb  {nfet 2.52 0.15}
    xln   {nfet 2.4  3.5}
    xlp   {pfet 3.0  2.4}
    xlnb  {nfet 2.4  3.5}
    xlpb  {pfet 3.0  2.4}
}

set out [lindex $argv end]

proc width  {name} { lindex $::device($name) 1 }
proc length {name} { lindex $::device($name) 2 }

# Centre of a contact strip from the gate centre, and half the diffusion
proc strip {name} { expr {[length $name] / 2.0 + 0.145} }
proc half  {name} { expr {[length $name] / 2.0 + 0.29} }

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

# The m2 pad is taller than wide, for via2's directional enclosure
proc via2 {x y} {
    rect   metal2 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    square metal3 $x $y 0.34
    square via2   $x $y 0.28
}

proc riser {x y0 y1} {
    rect metal2 [expr {$x - 0.16}] [expr {min($y0, $y1)}] [expr {$x + 0.16}] [expr {max($y0, $y1)}]
}

proc device_cell {name} {
    lassign $::device($name) type w l
    set cell [format "cirhold_%s_w%03d_l%03d" $type [expr {round($w * 100)}] [expr {round($l * 100)}]]
    if {[lsearch [cellname list allcells] $cell] < 0} {
        load $cell
        box values 0 0 0 0
        if {$type eq "nfet"} { set contacts {topc 1 botc 0} } else { set contacts {topc 0 botc 1} }
        set parameters [dict merge [sky130::sky130_fd_pr__${type}_01v8_defaults] \
            [list w $w l $l nf 1 m 1 guard 0 full_metal 1] $contacts]
        sky130::sky130_fd_pr__${type}_01v8_draw $parameters
        load cirhold_bitcell
    }
    return $cell
}

# The generators centre the gate in x, and offset the diffusion in y by the
# gate contact: 0.155 um down for an nfet, 0.18 um up for a pfet
proc place {name x ybottom} {
    set type [lindex $::device($name) 0]
    set offset [expr {$type eq "nfet" ? -0.155 : 0.18}]
    set yorigin [expr {$ybottom + [width $name] / 2.0 - $offset}]
    box values 0 0 0 0
    getcell [device_cell $name] child 0 0 parent [grid $x]um [grid $yorigin]um
    identify $name
}

# ------------------------------------------------------------------------------
# Floorplan of the left half
# ------------------------------------------------------------------------------
# The right half is the mirror image with q and qb, qc and qbc exchanged.

set rail       0.48
set n_bottom   0.78
set n_top      [expr {$n_bottom + max([width xax], [width xpd], [width xrd], [width xln])}]
set p_bottom   [expr {$n_top + 1.16}]
set p_top      [expr {$p_bottom + max([width xpu], [width xru], [width xlp])}]
set lp_bottom  [expr {$p_top - [width xlp]}]
set height     [grid [expr {$p_top + 0.72}]]
set well       [expr {$p_bottom - 0.5}]

set x_ax       0.9
set x_bl       [expr {$x_ax - [strip xax]}]
set via_q      [expr {$x_ax + [strip xax] + 0.43}]
set x_pd       [expr {$via_q + [strip xpd] + 0.43}]
set x_rd       [expr {$x_pd + max([half xpd] + [half xrd] + 0.27, 0.46)}]
set via_qc     [expr {$x_rd + [strip xrd] + 0.43}]
set p_row      [expr {[strip xlp] + 0.98 + 2.0 * [strip xru] + 1.18 + [strip xpu] + [half xpu] + 0.4}]
set x_ln       [expr {max($via_qc + 0.55 + max([strip xln], [strip xlp]), $p_row)}]
set x_lp       $x_ln
set via_ru     [expr {$x_lp - [strip xlp] - 0.55}]
set x_ru       [expr {$via_ru - 0.43 - [strip xru]}]
set x_pu       [expr {$x_ru - [strip xru] - 0.75 - [strip xpu] - 0.43}]
set via_pu     [expr {$x_pu + [strip xpu] + 0.43}]
set link_edge  [expr {max([strip xln] + 0.405, [strip xlp] + 0.405, [half xlp] + 0.135)}]
set cell_width [grid [expr {2.0 * ($x_ln + $link_edge)}]]
set centre     [expr {$cell_width / 2.0}]

# Tracks on metal3, n side over the nfets and p side over the pfets
set n_track [dict create qc 0.95 q 1.59 wl 2.53 qb 3.47 qbc 4.11]
set p_track [dict create qc [expr {$p_bottom + 0.45}] q [expr {$p_bottom + 1.09}] \
                         qb [expr {$p_bottom + 1.73}] qbc [expr {$p_bottom + 2.37}]]
set n_start [expr {$via_q - 0.19}]
set p_start [expr {min($via_q, $x_pu) - 0.19}]

# ------------------------------------------------------------------------------
# Bit cell
# ------------------------------------------------------------------------------

load cirhold_bitcell
tech unlock *
snap internal

# One half of the cell; mirror flips x about the centre and swaps the sides
proc half_cell {mirror} {
    global centre n_bottom n_top lp_bottom p_top height rail n_track p_track
    global x_ax x_bl via_q x_pd x_rd via_qc x_ln x_lp via_ru x_ru x_pu via_pu

    if {$mirror} {
        set suffix b
        set net [dict create q qb qc qbc qb q qbc qc]
        proc X {x} { expr {2.0 * $::centre - $x} }
    } else {
        set suffix ""
        set net [dict create q q qc qc qb qb qbc qbc]
        proc X {x} { return $x }
    }
    set own_q   [dict get $net q]
    set own_qc  [dict get $net qc]

    # Gate nets of the ring
    if {$mirror} {
        set gate_pd qc; set gate_rd q  ; set gate_pu q  ; set gate_ru qc
    } else {
        set gate_pd qb; set gate_rd qbc; set gate_pu qbc; set gate_ru qb
    }

    # nfets, bottoms aligned
    foreach {name x} [list xax $x_ax xpd $x_pd xrd $x_rd xln $x_ln] {
        place $name$suffix [X $x] $n_bottom
    }

    # pfets, tops aligned
    foreach {name x} [list xpu $x_pu xru $x_ru xlp $x_lp] {
        place $name$suffix [X $x] [expr {$p_top - [width $name$suffix]}]
    }

    # Access device: bitline stack on its outer contact
    set top_ax [expr {$n_bottom + [width xax$suffix]}]
    set y_bl   [expr {$n_bottom + 0.42}]
    via1 [X $x_bl] $y_bl
    via2 [X $x_bl] $y_bl
    rect metal3 [expr {[X $x_bl] - 0.2}] [expr {$y_bl - 0.3}] [expr {[X $x_bl] + 0.2}] [expr {$y_bl + 0.3}]
    square via3 [X $x_bl] $y_bl 0.32
    set y_gate [expr {$top_ax + 0.375}]
    via1 [X $x_ax] $y_gate
    riser [X $x_ax] $y_gate [dict get $n_track wl]
    via2 [X $x_ax] [dict get $n_track wl]

    # Shared storage-node contact of the access and pull-down devices
    set y_q [expr {$top_ax - 0.16}]
    set strip_ax [expr {$x_ax + [strip xax$suffix] - 0.115}]
    set strip_pd [expr {$x_pd - [strip xpd$suffix] + 0.115}]
    rect metal1 [X $strip_ax] [expr {$y_q - 0.16}] [X $strip_pd] [expr {$y_q + 0.16}]
    via1 [X $via_q] $y_q
    riser [X $via_q] $y_q [dict get $n_track $own_q]
    via2 [X $via_q] [dict get $n_track $own_q]

    # Pull-down and restoring pull-down, sources to the rail
    foreach {name x gate} [list xpd $x_pd $gate_pd xrd $x_rd $gate_rd] {
        set top [expr {$n_bottom + [width $name$suffix]}]
        set source [expr {$name eq "xpd" ? $x + [strip $name$suffix] : $x - [strip $name$suffix]}]
        rect metal1 [X [expr {$source - 0.115}]] 0 [X [expr {$source + 0.115}]] $n_bottom
        set y_gate [expr {$top + 0.375}]
        via1 [X $x] $y_gate
        riser [X $x] $y_gate [dict get $n_track $gate]
        via2 [X $x] [dict get $n_track $gate]
    }

    # Restoring pull-down drain to its twin
    set top_rd [expr {$n_bottom + [width xrd$suffix]}]
    set y_qc [expr {$top_rd - 0.16}]
    rect metal1 [X [expr {$x_rd + [strip xrd$suffix] - 0.115}]] [expr {$y_qc - 0.16}] [X $via_qc] [expr {$y_qc + 0.16}]
    via1 [X $via_qc] $y_qc
    riser [X $via_qc] $y_qc [dict get $n_track $own_qc]
    via2 [X $via_qc] [dict get $n_track $own_qc]

    # NMOS link, both contacts to the tracks and the gate to vdd
    set y_link [expr {$n_bottom + [width xln$suffix] / 2.0}]
    foreach {x node} [list [expr {$x_ln - [strip xln$suffix]}] $own_q [expr {$x_ln + [strip xln$suffix]}] $own_qc] {
        via1 [X $x] $y_link
        riser [X $x] $y_link [dict get $n_track $node]
        via2 [X $x] [dict get $n_track $node]
    }
    set x_gate [expr {$x_ln - [strip xlp$suffix] / 2.0}]
    set y_gate [expr {$n_top + 0.375}]
    via1 [X $x_gate] $y_gate
    riser [X $x_gate] $y_gate [expr {$height - $rail / 2.0}]
    via1 [X $x_gate] [expr {$height - $rail / 2.0}]

    # PMOS link: its contacts join the n and p tracks, the gate goes to vss
    set y_link [expr {$p_top - [width xlp$suffix] / 2.0}]
    foreach {x node} [list [expr {$x_lp - [strip xlp$suffix]}] $own_q [expr {$x_lp + [strip xlp$suffix]}] $own_qc] {
        via1 [X $x] $y_link
        riser [X $x] [dict get $n_track $node] [expr {max($y_link, [dict get $p_track $node])}]
        via2 [X $x] [dict get $n_track $node]
        via2 [X $x] [dict get $p_track $node]
    }
    set x_gate [expr {$x_lp + [strip xlp$suffix] / 2.0}]
    set y_gate [expr {$lp_bottom - 0.42}]
    via1 [X $x_gate] $y_gate
    riser [X $x_gate] $y_gate [expr {$rail / 2.0}]
    via1 [X $x_gate] [expr {$rail / 2.0}]

    # Core and restoring pull-ups, sources to the rail
    foreach {name x via drain gate} [list xpu $x_pu $via_pu $own_q $gate_pu xru $x_ru $via_ru $own_qc $gate_ru] {
        set bottom [expr {$p_top - [width $name$suffix]}]
        set source [expr {$x - [strip $name$suffix]}]
        rect metal1 [X [expr {$source - 0.115}]] $p_top [X [expr {$source + 0.115}]] $height
        set y_drain [expr {$bottom + [width $name$suffix] / 2.0}]
        rect metal1 [X [expr {$x + [strip $name$suffix] - 0.115}]] [expr {$y_drain - 0.16}] [X $via] [expr {$y_drain + 0.16}]
        via1 [X $via] $y_drain
        riser [X $via] $y_drain [dict get $p_track $drain]
        via2 [X $via] [dict get $p_track $drain]
        set y_gate [expr {$bottom - 0.42}]
        via1 [X $x] $y_gate
        riser [X $x] $y_gate [dict get $p_track $gate]
        via2 [X $x] [dict get $p_track $gate]
    }
}

half_cell 0
half_cell 1

# Rails, taps and well
rect metal1 0 0 $cell_width $rail
rect metal1 0 [expr {$height - $rail}] $cell_width $height
rect nwell  0 $well $cell_width $height
# Tap rows reach the top and bottom edges, so that mirrored rows share one.
# The n-tap contacts straddle the row boundary and are placed by the tile.
rect psubdiff 0.3 0 [expr {$cell_width - 0.3}] 0.41
rect nsubdiff 0.3 [expr {$height - 0.41}] [expr {$cell_width - 0.3}] $height
rect locali   0.3 0 [expr {$cell_width - 0.3}] 0.41
rect locali   0.3 [expr {$height - 0.41}] [expr {$cell_width - 0.3}] $height
for {set x 0.6} {$x < $cell_width - 0.55} {set x [expr {$x + 0.6}]} {
    square psubdiffcont $x 0.24 0.17
    square mcon         $x 0.24 0.17
}

# Node tracks and word line
dict for {node y} $n_track {
    if {$node eq "wl"} {
        rect metal3 0 [expr {$y - 0.17}] $cell_width [expr {$y + 0.17}]
    } else {
        rect metal3 $n_start [expr {$y - 0.17}] [expr {$cell_width - $n_start}] [expr {$y + 0.17}]
    }
}
dict for {node y} $p_track {
    rect metal3 $p_start [expr {$y - 0.17}] [expr {$cell_width - $p_start}] [expr {$y + 0.17}]
}

# Bitlines outside the node tracks, and the vss strap that joins the rails of
# mirrored rows
foreach x [list $x_bl [expr {$cell_width - $x_bl}]] {
    rect metal4 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] $height
}
rect metal2 [expr {$centre - 0.1}] 0 [expr {$centre + 0.1}] $height
via1 $centre [expr {$rail / 2.0}]

# ------------------------------------------------------------------------------
# Tile
# ------------------------------------------------------------------------------

load cirhold_tile
tech unlock *
snap internal

# Odd columns are flipped left to right and the second row upside down, so
# neighbours share the n-well, the rails and the taps
proc cell_point {row column x y} {
    set x0 [expr {$column * $::cell_width}]
    set X [expr {$column % 2 ? $x0 + $::cell_width - $x : $x0 + $x}]
    set Y [expr {$row % 2 ? ($row + 1) * $::height - $y : $row * $::height + $y}]
    return [list $X $Y]
}

set orientation {{{} h} {v 180}}
for {set row 0} {$row < 2} {incr row} {
    for {set column 0} {$column < 4} {incr column} {
        set flip [lindex $orientation $row [expr {$column % 2}]]
        lassign [cell_point $row $column 0 0] X Y
        box values 0 0 0 0
        getcell cirhold_bitcell child 0 0 parent [grid $X]um [grid $Y]um {*}$flip
        identify xc$row$column
    }
}

# Shared n-tap contacts of the two rows
for {set column 0} {$column < 4} {incr column} {
    for {set x 0.6} {$x < $cell_width - 0.55} {set x [expr {$x + 0.6}]} {
        lassign [cell_point 0 $column $x $height] X Y
        square nsubdiffcont $X $Y 0.17
        square mcon         $X $Y 0.17
    }
}

# ------------------------------------------------------------------------------
# Labels
# ------------------------------------------------------------------------------

proc pin {name layer x y {port 0}} {
    square $layer $x $y 0.3
    label $name c $layer
    if {$port} { port make }
}

# Ports, in the schematic's order
foreach {name x} [list bl $x_bl blb [expr {$cell_width - $x_bl}]] {
    for {set column 0} {$column < 4} {incr column} {
        lassign [cell_point 0 $column $x 0.6] X Y
        pin $name$column metal4 $X $Y 1
    }
}
for {set row 0} {$row < 2} {incr row} {
    lassign [cell_point $row 0 0.3 [dict get $n_track wl]] X Y
    pin wl$row metal3 $X $Y 1
}
lassign [cell_point 0 0 0.3 [expr {$height - 0.24}]] X Y
pin vdd metal1 $X $Y 1
lassign [cell_point 0 0 0.3 0.24] X Y
pin vss metal1 $X $Y 1

# Storage nodes, on their n-side tracks
for {set row 0} {$row < 2} {incr row} {
    for {set column 0} {$column < 4} {incr column} {
        dict for {node y} $n_track {
            if {$node eq "wl"} continue
            lassign [cell_point $row $column [expr {$centre - 1.0}] $y] X Y
            pin xc$row${column}_$node metal3 $X $Y
        }
    }
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
puts [format "cirhold_tile: %.2f x %.2f um, cell %.2f x %.2f um" \
    [expr {4 * $cell_width}] [expr {2 * $height}] $cell_width $height]
gds write $out
quit -noprompt
