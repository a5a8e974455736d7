# FLOORPLAN
# Four identical gate cells in a row, in phase order. Each cell carries its own vertical metal 3
# buses, and the gating clocks and supplies cross the row on metal 4, so ckp and ckn see the
# same length of route whatever gate they feed.
set cell_pitch 11.0
set gate_count 4
set gate_selects {qb i q ib}
set gate_clocks {ckp ckn ckp ckn}
set cell_bottom -1.0
set cell_top 22.0

# HELPERS
source [file join [file dirname [info script]] library.tcl]

# MOS DEVICE
# As in the lna: fingers run in y, gates contacted at both ends on metal 1 bars, source and
# drain on metal 2 straps or stubs.
proc mos {name kind x y w l nf {extend 1.0}} {
    set parent $::cell
    edit $name
    box values 0 0 0 0
    sky130::sky130_fd_pr__${kind}_draw [dict merge [sky130::sky130_fd_pr__${kind}_defaults] \
        [list w $w l $l nf $nf guard 0 min_allc 0]]

    set pitch [expr {max($l + 0.29, 0.48)}]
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
}

# LOCAL BUSES
# Each terminal goes by metal 2 to a vertical metal 3 bus of its net, left of the devices.
set bus_order {out mid ck sel vdd_lo vss}

proc bus_x {net} {
    return [expr {-3.0 - 1.0 * [lsearch $::bus_order $net]}]
}

# GATE CELL
# NAND of a gating clock and a select, clock next to the output. The select's pull-up is a
# long, narrow holder.
edit phgen_gate
strip p -2.0 0.0 2.0 0.6
tap vss -1.7 0.3 m1
mos phgen_ns nfet_01v8 0 3.2 2.1 0.15 1
tap_mos phgen_ns sel mid vss
mos phgen_nc nfet_01v8 0 7.4 2.1 0.15 1
tap_mos phgen_nc ck out mid

rect nwell -2.5 10.2 2.5 21.6
mos phgen_ps pfet_01v8 0 13.0 0.42 0.5 1
tap_mos phgen_ps sel out vdd_lo
mos phgen_pc pfet_01v8 0 17.6 3 0.15 1
tap_mos phgen_pc ck vdd_lo out
strip n -2.0 20.6 2.0 21.2
tap vdd_lo -1.7 20.9 m1

# The gating clocks load a deliberately weak pull-down in lodiv, so their buses and rails are
# kept as short as the taps allow. Supplies run over the whole cell, selects to the top edge and
# phases to the bottom edge.
set rails {ckp 10.0 ckn 11.6 vss 2.0 vdd_lo 20.0}
lappend taps(ck) [dict get $rails ckp] [dict get $rails ckn]
lappend taps(sel) $cell_top
lappend taps(out) $cell_bottom
foreach net $bus_order {
    set ys [lsort -real $taps($net)]
    if {$net in {vdd_lo vss}} {
        set low $cell_bottom
        set high $cell_top
    } else {
        set low [expr {max([lindex $ys 0] - 0.5, $cell_bottom)}]
        set high [expr {min([lindex $ys end] + 0.5, $cell_top)}]
    }
    rect m3 [expr {[bus_x $net] - 0.25}] $low [expr {[bus_x $net] + 0.25}] $high
}
save phgen_gate

# ROW
edit phgen
set row_left [expr {[bus_x vss] - 1.5}]
set row_right [expr {($gate_count - 1) * $cell_pitch + 2.5}]
for {set k 0} {$k < $gate_count} {incr k} {
    set cx [expr {$k * $cell_pitch}]
    place phgen_gate 0 $cx 0
    via_at 3 4 [expr {$cx + [bus_x ck]}] [dict get $rails [lindex $gate_clocks $k]]
    via_at 3 4 [expr {$cx + [bus_x vss]}] [dict get $rails vss]
    via_at 3 4 [expr {$cx + [bus_x vdd_lo]}] [dict get $rails vdd_lo]
}
foreach net {vss vdd_lo} {
    set y [dict get $rails $net]
    port $net m4 $row_left [expr {$y - 0.4}] $row_right [expr {$y + 0.4}]
}

# each gating clock spans its two gates only, the same length for both
foreach net {ckp ckn} first {0 1} {
    set y [dict get $rails $net]
    set x1 [expr {$first * $cell_pitch + [bus_x ck] - 0.4}]
    set x2 [expr {($first + 2) * $cell_pitch + [bus_x ck] + 0.4}]
    port $net m4 $x1 [expr {$y - 0.4}] $x2 [expr {$y + 0.4}]
}

# selects leave at the top edge, phases at the bottom
for {set k 0} {$k < $gate_count} {incr k} {
    set cx [expr {$k * $cell_pitch}]
    set sx [expr {$cx + [bus_x sel]}]
    set ox [expr {$cx + [bus_x out]}]
    port [lindex $gate_selects $k] m3 [expr {$sx - 0.25}] [expr {$cell_top - 0.5}] [expr {$sx + 0.25}] $cell_top
    port p${k}b m3 [expr {$ox - 0.25}] $cell_bottom [expr {$ox + 0.25}] [expr {$cell_bottom + 0.5}]
}
save phgen
gds write phgen.gds
quit -noprompt
