# SIZES
# Each of these is one line here and one in spice/cbuf.spice.
set cg_finger 4.0
set cg_fingers 17
set cg_length 0.25
set switch_finger 5.0
set switch_fingers 20
set rs_length 10.8
set rb_length 7.26
set rb_units 2
set unit_side 29.75         ;# MIM unit of C_B
set unit_columns 2
set unit_rows 3

# FLOORPLAN
set unit_pitch [expr {$unit_side + 4.0}]
set device_x 85.0
set port_top 110.0

# HELPERS
source [file join [file dirname [info script]] library.tcl]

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

# BUSES
# Each terminal is taken by metal 2 to a vertical metal 3 bus of its net, as in the lna. The
# buses run between C_B on the left and the devices on the right, top and out nearest C_B.
set bus_order {top out in vb en_l vdd vss}

proc bus_x {net} {
    return [expr {54.0 + 2.5 * [lsearch $::bus_order $net]}]
}

proc tap_mos {name gate upper lower} {
    lassign $::dev($name,gt) x1 y1 x2 y2
    set gy [expr {($y1 + $y2) / 2.0}]
    tap $gate [expr {$x1 + 0.25}] $gy m1 0.4
    lassign $::dev($name,gb) x1 y1 x2 y2
    set gy [expr {($y1 + $y2) / 2.0}]
    tap $gate [expr {$x1 + 0.25}] $gy m1 0.4
    foreach tag {b a} net [list $upper $lower] {
        lassign $::dev($name,$tag) x1 y1 x2 y2
        tap $net [expr {$x1 + 0.2}] [expr {($y1 + $y2) / 2.0}]
    }
}


edit cbuf

# COMMON-GATE DEVICE
# at the cell's lower edge beside vb, where the bias block's shared replica is placed
mos cbuf_cg nfet_01v8_lvt $device_x 10.0 $cg_finger $cg_length $cg_fingers 1.0
tap_mos cbuf_cg vb out in
ring p [expr {$device_x - 8.0}] 5.0 [expr {$device_x + 8.0}] 15.0
tap vss [expr {$device_x - 7.7}] 5.3 m1

# INPUT RESISTOR
resistor cbuf_rs 1p41 $device_x 30.0 1.41 $rs_length 1 0
tap in $::dev(cbuf_rs,left) $::dev(cbuf_rs,top) m1
tap vss $::dev(cbuf_rs,left) $::dev(cbuf_rs,bottom) m1

# R_B UNITS
resistor cbuf_rb 1p41 $device_x 52.0 1.41 $rb_length $rb_units 1
tap top $::dev(cbuf_rb,left) [expr {$::dev(cbuf_rb,top) + 0.6}] m1
tap out $::dev(cbuf_rb,right) [expr {$::dev(cbuf_rb,top) - 0.6}] m1

# LOAD SWITCH
rect nwell [expr {$device_x - 12.0}] 69.5 [expr {$device_x + 12.0}] 86.5
ring n [expr {$device_x - 11.5}] 70.0 [expr {$device_x + 11.5}] 86.0
mos cbuf_sw pfet_01v8_hvt $device_x 78.0 $switch_finger 0.5 $switch_fingers 1.0
tap_mos cbuf_sw en_l top vdd
tap vdd [expr {$device_x - 11.2}] 70.3 m1

# C_B
# bottom plates (top) straight to the top bus, top plates (out) over it on metal 4
cap_array cbuf_cb $unit_side $unit_columns $unit_rows
edit cbuf
set cb_y 20.0
place cbuf_cb 0 0 $cb_y
set cb_box [array_box 0 $cb_y]
rect m3 [dict get $cb_box right] 48.0 [bus_x top] 52.0
lappend taps(top) 50.0
set bar_y [expr {([dict get $cb_box bar_low] + [dict get $cb_box bar_high]) / 2.0}]
rect m4 [expr {[dict get $cb_box bar_right] - 1.0}] [dict get $cb_box bar_low] [expr {[bus_x out] + 0.5}] [dict get $cb_box bar_high]
via_at 3 4 [bus_x out] $bar_y
lappend taps(out) $bar_y

# BUSES AND PORTS
set ports {in out vb en_l vdd vss}
foreach net $bus_order {
    set ys [lsort -real $taps($net)]
    set low [expr {[lindex $ys 0] - 0.5}]
    set high [expr {$net in $ports ? $port_top : [lindex $ys end] + 0.5}]
    rect m3 [expr {[bus_x $net] - 0.5}] $low [expr {[bus_x $net] + 0.5}] $high
}
foreach net $ports {
    set bx [bus_x $net]
    port $net m3 [expr {$bx - 0.5}] [expr {$port_top - 1.0}] [expr {$bx + 0.5}] $port_top
}

save cbuf
gds write cbuf.gds
quit -noprompt
