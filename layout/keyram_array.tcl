# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/keyram_array.tcl

# bit cell devices, um
set pd_w 0.15
set pd_l 0.13

# Long pull-ups load Q and QB, so the wordline release after a clear leaves the nodes
# close together. Their mismatch stays small beside the pull-downs'.
set pu_w 1.5
set pu_l 1.5
set pg_w 0.15
set pg_l 0.2

set rows 16
set columns 16
set output build/gds/keyram_array.gds

# The dummy rows stand off the array, so that they share no diffusion with it: a shared
# bit line or supply contact would tie a dummy device to something other than ground.
set row_gap 1.1

# drawing helpers, in um
proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc area {x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
}

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

# the second half of a cell is the first turned by 180 degrees about the centre
proc twin {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] [expr {-$y2}] [expr {-$x1}] [expr {-$y1}]
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc poly_contact {x y vertical} {
    square pc $x $y 0.08
    square poly $x $y 0.15
    if {$vertical} {
        rect m1 [expr {$x - 0.08}] [expr {$y - 0.13}] [expr {$x + 0.08}] [expr {$y + 0.13}]
    } else {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]
    }
}

# the kit's via helpers read the box in internal units
proc via1 {x y} {
    area [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    units internal
    sg13g2::via1_draw vert
    units microns
}

proc via2 {x y} {
    area [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    units internal
    sg13g2::via2_draw
    units microns
}

# ties are longer than their contact, to reach the minimum diffusion and implant areas
proc substrate_tie {x y} {
    square psc $x $y 0.08
    rect psd [expr {$x - 0.15}] [expr {$y - 0.35}] [expr {$x + 0.15}] [expr {$y + 0.35}]
    rect m1 [expr {$x - 0.08}] [expr {$y - 0.13}] [expr {$x + 0.08}] [expr {$y + 0.13}]
}

proc well_tie {x y} {
    square nsc $x $y 0.08
    rect nsd [expr {$x - 0.22}] [expr {$y - 0.15}] [expr {$x + 0.22}] [expr {$y + 0.15}]
    rect m1 [expr {$x - 0.25}] [expr {$y - 0.105}] [expr {$x + 0.25}] [expr {$y + 0.105}]
}

# a device from the kit's generator with no gate contact, and its centre to source or drain contact distance
proc device {kind w l} {
    set name [magic::gencell_makecell sg13g2::$kind w $w l $l nf 1 m 1 topc 0 botc 0 \
        viasrc 0 viadrn 0 viagate 0 doports 0 full_metal 0]
    load $name
    select top cell
    box values -5 -5 5 5
    select area [expr {$kind eq "sg13_lv_pmos" ? "pdc" : "ndc"}]
    set reach [lindex [select bbox] 2]
    select clear
    return [list $name [expr {$reach - 0.08}]]
}

proc place {name x y orientation} {
    set at [list child 0 0 parent [snap $x]um [snap $y]um]
    if {$orientation eq "0"} {
        getcell $name {*}$at
    } else {
        getcell $name $orientation {*}$at
    }
}

proc port {name layer x y} {
    square $layer $x $y 0.1
    label $name c $layer
}

# Cell plan, from the device sizes. The origin is the cell centre, and the half on the
# Q and BL side lies left and low.
proc plan_cell {} {
    global pd_w pd_l pu_w pu_l pg_w pg_l
    global pull_down pull_up access pd_off pu_off pg_off
    global pad gate_gap pu_x wl_x n_x well_edge half_width half_height width height
    global bottom pd_y q_low pg_y q_high pu_y drain_y

    lassign [device sg13_lv_nmos $pd_w $pd_l] pull_down pd_off
    lassign [device sg13_lv_pmos $pu_w $pu_l] pull_up pu_off
    lassign [device sg13_lv_nmos $pg_w $pg_l] access pg_off

    # columns: n-type devices, word line contact, pull-up, gate contacts either side of the centre;
    # the corner tie keeps its implant 0.3 um from the pull-down gate (pSD.j)
    set pad [expr {max(0.15, $pd_w / 2.0, $pg_w / 2.0)}]
    set gate_gap 0.4
    set pu_x [expr {-max($gate_gap + 0.19 + $pu_w / 2.0, 0.55 + $pu_w / 2.0)}]
    set wl_x [expr {$pu_x - ($pu_w - 0.14) / 2.0 - 0.3}]
    set well_edge [expr {$pu_x - $pu_w / 2.0 - 0.31}]
    set n_x [expr {min($wl_x - 0.56, $well_edge - 0.31 - $pad - 0.04)}]
    set tie_reach [expr {max($pd_w / 2.0 + 0.3 + 0.18, $pad + 0.21 + 0.15)}]
    set half_width [snap [expr {-$n_x + $tie_reach + 0.01}]]
    set half_height [snap [expr {max(2 * $pu_off + 0.2, $pd_off + $pg_off + 0.28, 2 * $pd_off + 0.45)}]]
    set width [expr {2 * $half_width}]
    set height [expr {2 * $half_height}]

    # rows: sources sit on the cell edge, shared with the mirrored neighbour
    set bottom [expr {-$half_height}]
    set pd_y [expr {$bottom + $pd_off}]
    set q_low [expr {$bottom + 2 * $pd_off}]
    set pg_y [expr {$half_height - $pg_off}]
    set q_high [expr {$half_height - 2 * $pg_off}]
    set pu_y [expr {$bottom + $pu_off}]
    set drain_y [expr {$bottom + 2 * $pu_off}]
}

proc draw_cell {name dummy} {
    global pd_w pd_l pu_w pu_l pg_w pg_l pull_down pull_up access
    global pad gate_gap pu_x wl_x n_x well_edge half_width half_height
    global bottom pd_y q_low pg_y q_high pu_y drain_y
    cellname create $name
    load $name
    select top cell

    # devices
    foreach sign {1 -1} orientation {90 270} {
        place $pull_down [expr {$sign * $n_x}] [expr {$sign * $pd_y}] $orientation
        place $access [expr {$sign * $n_x}] [expr {$sign * $pg_y}] $orientation
        place $pull_up [expr {$sign * $pu_x}] [expr {$sign * $pu_y}] $orientation
    }
    rect nwell $well_edge [expr {-$half_height - 0.4}] [expr {-$well_edge}] [expr {$half_height + 0.4}]

    # inverter gate: pull-down, pull-up, then up to the contact on the far drain
    set link_x [expr {$pu_x - $pu_w / 2.0 - 0.1}]
    twin poly [expr {$n_x + $pd_w / 2.0 + 0.1}] [expr {$pd_y - $pd_l / 2.0}] $link_x [expr {$pd_y + $pd_l / 2.0}]
    twin poly [expr {$link_x - 0.13}] [expr {min($pd_y, $pu_y) - 0.065}] $link_x [expr {max($pd_y, $pu_y) + 0.065}]
    twin poly [expr {-$gate_gap - 0.065}] [expr {$pu_y - 0.065}] [expr {-$gate_gap + 0.065}] [expr {-$drain_y}]
    poly_contact [expr {-$gate_gap}] [expr {-$drain_y}] 0
    poly_contact $gate_gap $drain_y 0

    # storage node: pull-down and access drains, pull-up drain, far gate
    set drain_half [expr {($pu_w - 0.14) / 2.0}]
    twin m1 [expr {$n_x - 0.08}] [expr {$q_low - 0.13}] [expr {$n_x + 0.08}] [expr {$q_high + 0.13}]
    twin m1 [expr {$n_x - 0.08}] [expr {$q_low - 0.08}] [expr {$pu_x + 0.08}] [expr {$q_low + 0.08}]
    twin m1 [expr {$pu_x - $drain_half}] [expr {$q_low - 0.08}] [expr {$pu_x + $drain_half}] $drain_y
    twin m1 [expr {$pu_x - 0.08}] [expr {$drain_y - 0.08}] [expr {$gate_gap + 0.13}] [expr {$drain_y + 0.08}]

    # access gate
    twin poly [expr {$n_x + $pg_w / 2.0 + 0.1}] [expr {$pg_y - $pg_l / 2.0}] $wl_x [expr {$pg_y + $pg_l / 2.0}]
    poly_contact $wl_x $pg_y 1
    poly_contact [expr {-$wl_x}] [expr {-$pg_y}] 1

    # ground: sources along the edge to a substrate tie on the corner
    twin m1 -$half_width [expr {$bottom - 0.08}] $n_x [expr {$bottom + 0.08}]
    substrate_tie -$half_width $bottom
    substrate_tie $half_width $half_height
    via1 -$half_width $bottom
    via1 $half_width $half_height
    twin m2 [expr {-$half_width - 0.15}] -$half_height [expr {-$half_width + 0.15}] $half_height

    # array supply: well ties in the middle of the top and bottom edges
    well_tie 0 $bottom
    well_tie 0 $half_height
    via1 0 $bottom
    via1 0 $half_height
    rect m2 -0.15 -$half_height 0.15 $half_height

    # bit line contact
    twin m1 [expr {$n_x - 0.15}] [expr {$half_height - 0.16}] [expr {$n_x + 0.15}] [expr {$half_height + 0.16}]

    if {$dummy} {
        # every device node on ground: both n-type channels and the pull-up bridged, access gate to its drain
        twin m1 [expr {$n_x - 0.08}] -$half_height [expr {$n_x + 0.08}] $half_height
        twin m1 [expr {$pu_x - 0.08}] $bottom [expr {$pu_x + 0.08}] $drain_y
        twin m1 [expr {$wl_x - 0.08}] [expr {$q_high - 0.08}] [expr {$wl_x + 0.08}] $pg_y
        twin m1 $n_x [expr {$q_high - 0.08}] $wl_x [expr {$q_high + 0.08}]
        return
    }

    # pull-up sources to the well ties
    twin m1 $pu_x [expr {$bottom - 0.08}] 0 [expr {$bottom + 0.08}]

    # bit lines
    via1 $n_x $half_height
    via1 [expr {-$n_x}] $bottom
    twin m2 [expr {$n_x - 0.15}] -$half_height [expr {$n_x + 0.15}] $half_height

    # word line on metal 3 at mid height, with a metal 3 stub to each access gate
    # The stubs stay on metal 3 and an array supply plate on metal 2 lies under the line, so that
    # the word line's fall after a clear couples little charge into the floating Q and QB.
    foreach sign {1 -1} {
        set x [expr {$sign * $wl_x}]
        set y [expr {$sign * $pg_y}]
        via1 $x $y
        via2 $x $y
        rect m3 [expr {$x - 0.1}] [expr {min(0, $y)}] [expr {$x + 0.1}] [expr {max(0, $y)}]
    }
    rect m3 -$half_width -0.15 $half_width 0.15

    # via stack pads, stretched to the minimum metal 1 and metal 2 areas
    twin m1 [expr {$wl_x - 0.215}] [expr {$pg_y - 0.145}] [expr {$wl_x + 0.105}] [expr {$pg_y + 0.145}]
    twin m2 [expr {$wl_x - 0.145}] [expr {$pg_y - 0.145}] [expr {$wl_x + 0.36}] [expr {$pg_y + 0.145}]

    # supply plate under the word line
    set shield_x [expr {-$wl_x - 0.1 - 0.25}]
    rect m2 -$shield_x -0.4 $shield_x 0.4
}

proc draw_array {} {
    global rows columns row_gap width height half_width half_height well_edge n_x
    cellname create keyram_array
    load keyram_array
    select top cell

    # cells and the dummy ring, every other row and column mirrored
    for {set row -1} {$row <= $rows} {incr row} {
        set y [expr {$row * $height + ($row < 0 ? -$row_gap : ($row >= $rows ? $row_gap : 0))}]
        for {set column -1} {$column <= $columns} {incr column} {
            set x [expr {$column * $width}]
            set dummy [expr {$row < 0 || $row >= $rows || $column < 0 || $column >= $columns}]
            set orientation [lindex {0 h v 180} [expr {($column % 2) + 2 * ($row % 2)}]]
            place [expr {$dummy ? "keyram_dummy" : "keyram_bitcell"}] $x $y $orientation
        }
    }

    # wells and supply lines across the gaps to the dummy rows
    foreach y [list [expr {-$half_height - $row_gap}] [expr {($rows - 1) * $height + $half_height}]] {
        for {set column -1} {$column <= $columns + 1} {incr column} {
            set x [expr {$column * $width}]
            rect m2 [expr {$x - $half_width - 0.15}] $y [expr {$x - $half_width + 0.15}] [expr {$y + $row_gap}]
            if {$column <= $columns} {
                rect m2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$y + $row_gap}]
                rect nwell [expr {$x + $well_edge}] $y [expr {$x - $well_edge}] [expr {$y + $row_gap}]
            }
        }
    }

    # supply straps on metal 3 over the dummy rows
    set left [expr {-$width - $half_width}]
    set right [expr {$columns * $width + $half_width}]
    foreach y [list [expr {-$height - $row_gap}] [expr {$rows * $height + $row_gap}]] {
        rect m3 $left [expr {$y - 0.85}] $right [expr {$y - 0.25}]
        rect m3 $left [expr {$y + 0.25}] $right [expr {$y + 0.85}]
        for {set column -1} {$column <= $columns + 1} {incr column} {
            via2 [expr {$column * $width - $half_width}] [expr {$y - 0.55}]
            if {$column <= $columns} {
                via2 [expr {$column * $width}] [expr {$y + 0.55}]
            }
        }
    }

    # ports
    set strap_y [expr {-$height - $row_gap}]
    port VSS m3 [expr {$half_width / 2.0}] [expr {$strap_y - 0.55}]
    port VDDA m3 [expr {$half_width / 2.0}] [expr {$strap_y + 0.55}]
    for {set row 0} {$row < $rows} {incr row} {
        port WL$row m3 0 [expr {$row * $height}]
    }
    for {set column 0} {$column < $columns} {incr column} {
        set side [expr {$column % 2 ? -1 : 1}]
        port BL$column m2 [expr {$column * $width + $side * $n_x}] 0
        port BLB$column m2 [expr {$column * $width - $side * $n_x}] 0
    }
}

proc main {} {
    global output
    crashbackups stop
    units microns
    plan_cell
    draw_cell keyram_bitcell 0
    draw_cell keyram_dummy 1
    draw_array
    file mkdir [file dirname $output]
    file delete $output
    gds write $output
    if {![file exists $output]} {
        error "Magic wrote no $output"
    }
}

if {[catch main message]} {
    puts stderr "keyram_array.tcl: $message"
    exit 1
}
quit -noprompt
