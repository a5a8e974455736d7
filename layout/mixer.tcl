# SIZES
# Each of these is one line here and one in spice/mixer.spice.
set unit_side 29.0          ;# MIM unit of C_mx and the coupling capacitors
set unit_columns 2
set unit_rows 3
set switch_finger 8.0       ;# each switch is two halves of four fingers
set switch_half_fingers 4

# FLOORPLAN
set column_pitch 6.0        ;# half-switches in a quad row
set row_y 7.8               ;# quad rows above and below the source channel
set quad_x 21.0             ;# quad centres either side of the source feeds
set unit_pitch [expr {$unit_side + 4.0}]


# HELPERS
source [file join [file dirname [info script]] library.tcl]

# vias from metal level 'from' up to 'to' (0 is li) over one rectangle
# tap strip with contacts and metal 1, 0.6 um wide
# generators draw at the origin, so every device is a cell of its own
# MOS DEVICE
# Fingers run in y. Gates are contacted at both ends and strapped by poly, li and metal 1
# bars. The contact columns alternate between an upper (b) and a lower (a) metal 2 strap.
# The generator interleaves its gate contacts below 0.26 um of length unless min_allc is 0.
proc mos {name kind x y w l nf {extend 0.6}} {
    set parent $::cell
    edit $name
    box values 0 0 0 0
    sky130::sky130_fd_pr__${kind}_draw [dict merge [sky130::sky130_fd_pr__${kind}_defaults] \
        [list w $w l $l nf $nf guard 0 min_allc 0]]

    set pitch [expr {max($l + 0.29, 0.48)}]   ;# the generator's finger pitch
    set half [expr {$nf * $pitch / 2.0}]
    set pad [expr {$w / 2.0 + ([string match pfet* $kind] ? 0.32 : 0.275)}]
    set first [expr {-$half + $pitch / 2.0}]

    # gate bars
    foreach side {1 -1} tag {gt gb} {
        set gy [expr {$side * $pad}]
        rect poly [expr {$first - 0.165}] [expr {$gy - 0.165}] [expr {-$first + 0.165}] [expr {$gy + 0.165}]
        rect li [expr {$first - 0.165}] [expr {$gy - 0.085}] [expr {-$first + 0.165}] [expr {$gy + 0.085}]
        set bar($tag) [list [expr {-$half - $extend}] [expr {$gy - 0.115}] [expr {$half + $extend}] [expr {$gy + 0.115}]]
        rect m1 {*}$bar($tag)
    }

    # source and drain straps, or stubs past the gate bars on a narrow device
    if {$w < 2.0} {
        foreach tag {a b} sign {-1 1} {
            set cx [expr {$sign * $half}]
            rect m1 [expr {$cx - 0.16}] -0.16 [expr {$cx + 0.16}] 0.16
            rect via1 [expr {$cx - 0.13}] -0.13 [expr {$cx + 0.13}] 0.13
            set end [expr {$sign * ($pad + 0.9)}]
            set outside [expr {$cx + $sign * 0.215}]
            rect m2 [expr {$cx - $sign * 0.13}] [expr {$sign * -0.22}] $outside $end
            set bar($tag) [list [expr {min($cx - $sign * 0.13, $outside)}] [expr {$end - 0.3}] \
                               [expr {max($cx - $sign * 0.13, $outside)}] [expr {$end + 0.3}]]
        }
    } else {
        set inner 0.2
        set outer [expr {$w / 2.0 - 0.15}]
        for {set i 0} {$i <= $nf} {incr i} {
            set cx [expr {-$half + $i * $pitch}]
            if {$i % 2} {
                set y1 $inner
                set y2 $outer
            } else {
                set y1 -$outer
                set y2 -$inner
            }
            rect m1 [expr {$cx - 0.16}] $y1 [expr {$cx + 0.16}] $y2
            rect via1 [expr {$cx - 0.13}] $y1 [expr {$cx + 0.13}] $y2
        }
        set bar(a) [list [expr {-$half - $extend}] [expr {-$outer - 0.05}] [expr {$half + $extend}] [expr {-$inner + 0.05}]]
        set bar(b) [list [expr {-$half - $extend}] [expr {$inner - 0.05}] [expr {$half + $extend}] [expr {$outer + 0.05}]]
        rect m2 {*}$bar(a)
        rect m2 {*}$bar(b)
    }
    save $name

    edit $parent
    place $name 0 $x $y
    foreach tag {gt gb a b} {
        lassign $bar($tag) x1 y1 x2 y2
        set ::dev($name,$tag) [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
    }
    set ::dev($name,half) $half
}


# MIM UNIT ARRAYS
# The generator centres each unit with its contact strip, so an m3_1 plate sits 0.73 um left
# of the origin. Bottom plates share one metal 3 sheet, top plates are joined in columns and
# across by a metal 4 bar above the top row.
proc cap_array {name side columns rows} {
    global unit_pitch
    edit ${name}_unit
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [list w $side l $side]]
    save ${name}_unit

    edit $name
    set half [expr {$side / 2.0}]
    for {set i 0} {$i < $columns} {incr i} {
        set cx [expr {$i * $unit_pitch}]
        for {set j 0} {$j < $rows} {incr j} {
            set cy [expr {$j * $unit_pitch}]
            place ${name}_unit 0 [expr {$cx + 0.73}] $cy
            if {$j < $rows - 1} {
                rect m4 [expr {$cx - $half + 1.0}] $cy [expr {$cx + $half - 1.0}] [expr {$cy + $unit_pitch}]
            }
        }
        set top [expr {($rows - 1) * $unit_pitch + $half}]
        rect m4 [expr {$cx - $half + 1.0}] [expr {$top - 1.0}] [expr {$cx + $half - 1.0}] [expr {$top + 3.5}]
    }
    set top [expr {($rows - 1) * $unit_pitch + $half}]
    set right [expr {($columns - 1) * $unit_pitch + $half}]
    rect m4 [expr {1.0 - $half}] [expr {$top + 1.5}] [expr {$right - 1.0}] [expr {$top + 3.5}]
    rect m3 [expr {-$half - 0.5}] [expr {-$half - 0.5}] [expr {$right + 2.0}] [expr {$top + 0.5}]
    save $name
}

# geometry of an array placed with its first unit's plate centred at (x, y)
proc array_box {x y} {
    global unit_side unit_pitch unit_columns unit_rows
    set half [expr {$unit_side / 2.0}]
    set top [expr {$y + ($unit_rows - 1) * $unit_pitch + $half}]
    set right [expr {$x + ($unit_columns - 1) * $unit_pitch + $half}]
    return [dict create left [expr {$x - $half - 0.5}] right [expr {$right + 2.0}] \
                bottom [expr {$y - $half - 0.5}] sheet_top [expr {$top + 0.5}] \
                bar_left [expr {$x - $half + 1.0}] bar_right [expr {$right - 1.0}] \
                bar_low [expr {$top + 1.5}] bar_high [expr {$top + 3.5}]]
}

# QUAD
# Four switches, each split in two halves placed diagonally, so that every switch has its
# centroid at the quad's centre. Devices (gate, source, drain):
#   d1 (a, sw_p, A)   d2 (b, sw_n, A)   d3 (b, sw_p, B)   d4 (a, sw_n, B)
# The upper row takes its sources down from strap a and its drains up from strap b, the
# lower row the other way round, so that the sources of both rows meet in the channel between
# them and every switch has one half of each strap kind. Gates a and b run on metal 2 in the
# channel and leave the quad on its outer side, which the Q quad mirrors.
set upper_row {d1 d2 d3 d4}
set lower_row {d4 d3 d2 d1}
array set gate_of {d1 a d2 b d3 b d4 a}
array set source_of {d1 sw_p d2 sw_n d3 sw_p d4 sw_n}
array set drain_of {d1 A d2 A d3 B d4 B}

# channel metal, y centres: sources on metal 4, gates on metal 2, drains on metal 4
array set bus_y {sw_p 1.5 sw_n -1.5 a 1.0 b -1.0 A 14.0 B 16.6}
set bus_half 1.0
set gate_half 0.4
set quad_edge 12.6

proc quad_cell {} {
    global upper_row lower_row gate_of source_of drain_of bus_y bus_half gate_half quad_edge
    global column_pitch row_y switch_finger switch_half_fingers
    edit mixer_quad
    set started 0
    foreach row {upper lower} sign {1 -1} devices [list $upper_row $lower_row] offset {-0.9 0.9} {
        set y [expr {$sign * $row_y}]
        for {set k 0} {$k < 4} {incr k} {
            set x [expr {($k - 1.5) * $column_pitch}]
            if {!$started} {
                mos mixer_switch nfet_01v8_lvt $x $y $switch_finger 0.15 $switch_half_fingers 1.1
                set started 1
            } else {
                place mixer_switch 0 $x $y
            }
            set half $::dev(mixer_switch,half)
            set pad [expr {$switch_finger / 2.0 + 0.275}]
            set device [lindex $devices $k]
            set sx [expr {$x + $offset}]

            # gate bars joined at both sides
            foreach side {-1 1} {
                set gx [expr {$x + $side * ($half + 0.9)}]
                rect m1 [expr {$gx - 0.2}] [expr {$y - $pad - 0.115}] [expr {$gx + 0.2}] [expr {$y + $pad + 0.115}]
            }

            # gate down (upper row, right side) or up (lower row, left side) to its bus
            set gx [expr {$x - $sign * ($half + 0.9)}]
            set gy $bus_y($gate_of($device))
            set from [expr {$y - $sign * $pad}]
            rect m1 [expr {$gx - 0.2}] [expr {min($from, $gy)}] [expr {$gx + 0.2}] [expr {max($from, $gy)}]
            via_at 1 2 $gx $gy 0.3

            # source into the channel, drain out to its bus beyond the row
            set strap_in [expr {$y - $sign * 2.025}]
            set strap_out [expr {$y + $sign * 2.025}]
            set sy $bus_y($source_of($device))
            via_at 2 3 $sx $strap_in
            rect m3 [expr {$sx - 0.4}] [expr {min($strap_in, $sy) - 0.3}] [expr {$sx + 0.4}] [expr {max($strap_in, $sy) + 0.3}]
            via_at 3 4 $sx $sy
            set dy [expr {$sign * $bus_y($drain_of($device))}]
            via_at 2 3 $sx $strap_out
            rect m3 [expr {$sx - 0.4}] [expr {min($strap_out, $dy) - 0.3}] [expr {$sx + 0.4}] [expr {max($strap_out, $dy) + 0.3}]
            via_at 3 4 $sx $dy
        }
    }

    # source buses across the quad, gate buses out to the left
    foreach net {sw_p sw_n} {
        rect m4 -$quad_edge [expr {$bus_y($net) - $bus_half}] $quad_edge [expr {$bus_y($net) + $bus_half}]
    }
    foreach net {a b} {
        rect m2 [expr {-$quad_edge - 4.0}] [expr {$bus_y($net) - $gate_half}] $quad_edge [expr {$bus_y($net) + $gate_half}]
    }

    # drain buses above and below, joined by metal 3 at the sides (A left, B right)
    foreach net {A B} side {-1 1} {
        set vx [expr {$side * ($quad_edge + 1.9)}]
        foreach sign {1 -1} {
            set cy [expr {$sign * $bus_y($net)}]
            set x1 [expr {$side < 0 ? $vx - 0.5 : -$quad_edge}]
            set x2 [expr {$side < 0 ? $quad_edge : $vx + 0.5}]
            rect m4 $x1 [expr {$cy - $bus_half}] $x2 [expr {$cy + $bus_half}]
            via_at 3 4 $vx $cy
        }
        rect m3 [expr {$vx - 0.5}] [expr {-$bus_y($net) - $bus_half}] [expr {$vx + 0.5}] [expr {$bus_y($net) + $bus_half}]
    }

    # substrate ring, tied to vss below the quad's centre
    set ring_x [expr {$quad_edge + 0.6}]
    set ring_y [expr {$row_y + $switch_finger / 2.0 + 1.5}]
    ring p -$ring_x -$ring_y $ring_x $ring_y
    via_at 1 3 0 [expr {-$ring_y + 0.3}] 0.3
    save mixer_quad
}

# QUADS
quad_cell
edit mixer
place mixer_quad 0 -$quad_x 0
place mixer_quad h $quad_x 0
set inner [expr {$quad_x - $quad_edge}]
foreach net {sw_p sw_n} {
    rect m4 -$inner [expr {$bus_y($net) - $bus_half}] $inner [expr {$bus_y($net) + $bus_half}]
}

# LO routes, equal for the four phases by the quads' mirror symmetry
set cell_edge 140.0
foreach net {a b} left {mx0 mx2} right {mx1 mx3} {
    set y1 [expr {$bus_y($net) - $gate_half}]
    set y2 [expr {$bus_y($net) + $gate_half}]
    set reach [expr {$quad_x + $quad_edge + 4.0}]
    rect m2 -$cell_edge $y1 -$reach $y2
    rect m2 $reach $y1 $cell_edge $y2
    port $left m2 -$cell_edge $y1 [expr {1.0 - $cell_edge}] $y2
    port $right m2 [expr {$cell_edge - 1.0}] $y1 $cell_edge $y2
}

# COUPLING CAPACITORS
# above the quads, top plates to the lna, bottom plates fed down between the quads
cap_array mixer_couple $unit_side $unit_columns $unit_rows
edit mixer
set couple_y [expr {24.0 + $unit_side / 2.0 + 0.5}]
set width [expr {($unit_columns - 1) * $unit_pitch + $unit_side + 2.5}]
set feed_y [dict create sw_p $bus_y(sw_p) sw_n $bus_y(sw_n)]
foreach net {lna_p lna_n} source {sw_p sw_n} side {-1 1} {
    set x0 [expr {$side < 0 ? -2.0 - $width + $unit_side / 2.0 + 0.5 : 2.0 + $unit_side / 2.0 + 0.5}]
    place mixer_couple 0 $x0 $couple_y
    set couple_box [array_box $x0 $couple_y]
    set fx [expr {$side * 3.25}]
    rect m3 [expr {$fx - 1.25}] [expr {[dict get $feed_y $source] - 1.0}] [expr {$fx + 1.25}] [expr {[dict get $couple_box bottom] + 1.0}]
    via_at 3 4 $fx [dict get $feed_y $source] 1.0
    port $net m4 [dict get $couple_box bar_left] [dict get $couple_box bar_low] [expr {[dict get $couple_box bar_left] + 2.0}] [dict get $couple_box bar_high]
}

# OUTPUT CAPACITORS
# below the quads on one vss sheet; A of each quad (i_p, q_n) lands on the outer array
# through a metal 3 jog, B (i_n, q_p) straight down on the inner array
cap_array mixer_cmx $unit_side $unit_columns $unit_rows
edit mixer
set cmx_y -109.0
set outer_x [list -122.0 87.5]
set inner_x [list -55.0 20.5]
foreach x0 [concat $outer_x $inner_x] net {i_p q_n i_n q_p} {
    place mixer_cmx 0 $x0 $cmx_y
    set box($net) [array_box $x0 $cmx_y]
}
set sheet_left [dict get $box(i_p) left]
set sheet_right [dict get $box(q_n) right]
rect m3 $sheet_left [dict get $box(i_p) bottom] $sheet_right [dict get $box(i_p) sheet_top]
set bar_y [expr {([dict get $box(i_p) bar_low] + [dict get $box(i_p) bar_high]) / 2.0}]
set jog_y -20.5
foreach net {i_p q_n} side {-1 1} {
    set vx [expr {$side * ($quad_x + $quad_edge + 1.9)}]
    set land [expr {$side * 100.0}]
    rect m3 [expr {$vx - 0.5}] [expr {$jog_y - 0.5}] [expr {$vx + 0.5}] [expr {-$bus_y(A)}]
    rect m3 [expr {min($vx, $land) - 0.5}] [expr {$jog_y - 0.5}] [expr {max($vx, $land) + 0.5}] [expr {$jog_y + 0.5}]
    rect m3 [expr {$land - 0.5}] [expr {$bar_y - 0.5}] [expr {$land + 0.5}] $jog_y
    via_at 3 4 $land $bar_y
}
foreach net {i_n q_p} side {-1 1} {
    set vx [expr {$side * ($quad_x - $quad_edge - 1.9)}]
    rect m3 [expr {$vx - 0.5}] [expr {$bar_y - 0.5}] [expr {$vx + 0.5}] [expr {-$bus_y(B)}]
    set edge [expr {$side < 0 ? [dict get $box($net) bar_right] : [dict get $box($net) bar_left]}]
    rect m4 [expr {min($edge, $vx) - 0.5}] [dict get $box($net) bar_low] [expr {max($edge, $vx) + 0.5}] [dict get $box($net) bar_high]
    via_at 3 4 $vx $bar_y
}
foreach net {i_p i_n q_p q_n} {
    set x1 [expr {([dict get $box($net) bar_left] + [dict get $box($net) bar_right]) / 2.0}]
    port $net m4 [expr {$x1 - 1.0}] [dict get $box($net) bar_low] [expr {$x1 + 1.0}] [dict get $box($net) bar_high]
}

# substrate rings down to the vss sheet
set ring_y [expr {$row_y + $switch_finger / 2.0 + 1.5}]
foreach side {-1 1} {
    set tx [expr {$side * $quad_x}]
    rect m3 [expr {$tx - 0.5}] [expr {[dict get $box(i_p) sheet_top] - 1.0}] [expr {$tx + 0.5}] [expr {-$ring_y + 0.6}]
}
port vss m3 $sheet_left [dict get $box(i_p) bottom] [expr {$sheet_left + 2.0}] [expr {[dict get $box(i_p) bottom] + 2.0}]

save mixer
gds write mixer.gds
quit -noprompt
