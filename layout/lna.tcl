# SIZES
# Each of these is one line here and one in spice/lna.spice.
set unit_side 28.76         ;# stacked MIM unit of C_in and C_BB
set cin_columns 4
set cin_rows 3
set cf_units 5
set cf_side 28.09
set cg_units 2
set cg_side 28.09
set m1_fingers 54
set m2_fingers 128           ;# four segments, two a row
set m2_replica_fingers 2    ;# a row, in the middle
set divider_top_units 9
set divider_bottom_units 13
set rf_length 7.1
set load_cg_fingers 20
set load_cs_fingers 94
set load_cg_units 4
set load_cs_units 21
set load_length 6.96
set rx_units 6
set rx_length 7.48
set replica_units 10

# FLOORPLAN
set street 6.0              ;# half-width of the streets between the bank arms
set slot_x 37.0             ;# stacked unit pitch, metal 5 strips 1.6 um apart
set slot_y 31.5
set bank_slots 5            ;# 5 x 5 slots an arm, the switch in the corner slot
set bank_edge [expr {$street + $bank_slots * $slot_x + 4.0}]

# HELPERS
source [file join [file dirname [info script]] library.tcl]

# vias from metal level 'from' up to 'to' (0 is li) over one rectangle
# rotation of a point by quarter turns, as the arm instances are placed
proc turn {quarter x y} {
    switch $quarter {
        0 {return [list $x $y]}
        1 {return [list [expr {-$y}] $x]}
        2 {return [list [expr {-$x}] [expr {-$y}]]}
        3 {return [list $y [expr {-$x}]]}
    }
}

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

# MIM UNITS
# The generators centre each unit with its contact strip, so the plate of an m3_1 unit sits
# 0.83 um and that of an m3_2 unit 1.345 um left of the origin. The m3_2 unit is mirrored so
# that its strip lands on the far side from the m3_1 strip, and the m3_1 strip is moved out
# to 1.34 um from the upper plate (cap2m.11).
proc mim_cell {name kind side {extra {}}} {
    edit $name
    box values 0 0 0 0
    sky130::sky130_fd_pr__${kind}_draw [dict merge [sky130::sky130_fd_pr__${kind}_defaults] \
        [list w $side l $side] $extra]
    save $name
}

proc stack_cell {name side} {
    mim_cell ${name}_lower cap_mim_m3_1 $side {end_spacing 1.4}
    mim_cell ${name}_upper cap_mim_m3_2 $side
    edit $name
    place ${name}_lower 0 0.83 0
    place ${name}_upper h -1.345 0

    # tie the upper unit's top plate to the lower unit's bottom strip
    set edge [expr {$side / 2.0}]
    rect m4 [expr {$edge + 1.34}] -6.0 [expr {$edge + 3.0}] 6.0
    rect m5 [expr {$edge - 0.4}] -6.0 [expr {$edge + 3.0}] 6.0
    rect via4 [expr {$edge + 1.56}] -5.8 [expr {$edge + 2.76}] 5.8
    save $name
}

# array of stacked units: bottom plates and top shields on one metal 3 sheet, middle plates
# joined in columns and across by a metal 4 bar along the top edge
proc stack_array {name unit columns rows {skip {}} {hole {}}} {
    global slot_x slot_y unit_side
    edit $name
    set half [expr {$unit_side / 2.0}]
    for {set i 0} {$i < $columns} {incr i} {
        for {set j 0} {$j < $rows} {incr j} {
            if {[list $i $j] in $skip} continue
            set cx [expr {$i * $slot_x + 18.5}]
            set cy [expr {$j * $slot_y + $slot_y / 2.0}]
            place $unit 0 $cx $cy
            if {$j < $rows - 1} {
                rect m4 [expr {$cx - 12}] [expr {$cy + $half}] [expr {$cx + 12}] [expr {$cy + $slot_y - $half}]
            }
        }
        set cx [expr {$i * $slot_x + 18.5}]
        set top [expr {($rows - 1) * $slot_y + $slot_y / 2.0 + $half}]
        rect m4 [expr {$cx - 12}] $top [expr {$cx + 12}] [expr {$top + 3.5}]
    }
    set top [expr {($rows - 1) * $slot_y + $slot_y / 2.0 + $half}]
    rect m4 6.5 [expr {$top + 1.5}] [expr {($columns - 1) * $slot_x + 30.5}] [expr {$top + 3.5}]
    rect m3 0.5 0.5 [expr {$columns * $slot_x - 0.5}] [expr {$rows * $slot_y - 0.5}]
    if {$hole ne {}} {
        lassign $hole x y
        box values [grid [expr {$x - 1.5}]]um [grid [expr {$y - 1.5}]]um [grid [expr {$x + 1.5}]]um [grid [expr {$y + 1.5}]]um
        erase m3
    }
    save $name
}

# BANK ARM
# One arm in the quadrant x > street, y > street, with the hub at the origin. The switch
# takes the corner slot. x leaves it to the left and runs down the street to the hub, the
# phase runs along the street below the arm, and bb rises to the middle plates above.
set switch_x [expr {$street + 18.0}]
set switch_y [expr {$street + 15.5}]
set bb_via_x [expr {$switch_x + 8.0}]
set bb_via_y [expr {$switch_y + 4.0}]

proc arm_cell {} {
    global street switch_x switch_y bb_via_x bb_via_y bank_slots slot_x slot_y
    stack_array bank_array stack $bank_slots $bank_slots {{0 0}} \
        [list [expr {$bb_via_x - $street}] [expr {$bb_via_y - $street}]]
    edit arm
    place bank_array 0 $street $street

    mos sw nfet_01v8_lvt $switch_x $switch_y 6 0.15 8 0.3
    ring p [expr {$switch_x - 5.5}] [expr {$switch_y - 6.5}] [expr {$switch_x + 5.5}] [expr {$switch_y + 6.5}]
    foreach corner {{-1 -1} {1 -1} {-1 1} {1 1}} {
        via_at 1 3 [expr {$switch_x + [lindex $corner 0] * 5.2}] [expr {$switch_y + [lindex $corner 1] * 6.2}] 0.3
    }

    # x to the hub
    lassign $::dev(sw,a) x1 y1 x2 y2
    rect m2 [expr {$street / 2.0 - 1.0}] $y1 $x2 $y2
    rect m2 [expr {$street / 2.0 - 1.0}] -1.0 [expr {$street / 2.0 + 1.0}] $y2

    # phase, both gate bars to the street
    set gx [expr {$switch_x + $::dev(sw,half) + 1.0}]
    set top [lindex $::dev(sw,gt) 3]
    set bottom [lindex $::dev(sw,gb) 1]
    rect m1 [expr {$gx - 0.2}] $bottom [expr {$gx + 0.2}] $top
    rect m1 [lindex $::dev(sw,gt) 2] [lindex $::dev(sw,gt) 1] $gx $top
    rect m1 [lindex $::dev(sw,gb) 2] $bottom $gx [lindex $::dev(sw,gb) 3]
    via_at 1 2 $gx [expr {$bottom + 0.3}] 0.3
    rect m2 [expr {$gx - 0.5}] [expr {$street / 2.0 - 0.5}] [expr {$gx + 0.5}] [expr {$bottom + 0.6}]
    rect m2 [expr {$gx - 0.5}] [expr {$street / 2.0 - 0.5}] [expr {$street + $bank_slots * $slot_x + 4.0}] [expr {$street / 2.0 + 0.5}]

    # bb up to the middle plates of the unit above the switch
    lassign $::dev(sw,b) x1 y1 x2 y2
    rect m2 $x1 $y1 [expr {$bb_via_x + 0.7}] $y2
    rect m2 [expr {$bb_via_x - 0.7}] $y1 [expr {$bb_via_x + 0.7}] [expr {$bb_via_y + 0.7}]
    rect m4 [expr {$bb_via_x - 0.7}] [expr {$bb_via_y - 0.7}] [expr {$bb_via_x + 0.7}] [expr {$street + $slot_y + 3.0}]
    save arm
}

# BANK
stack_cell stack $unit_side
arm_cell
edit lna
foreach orientation {0 270 180 90} {
    place arm $orientation 0 0
}

# vss on metal 3 over the whole bank, with islands for the hub and the bank vias
# and a slot under the x line to C_in, which would otherwise add about 50 fF to x
set outer [expr {$bank_edge + 1.6}]
rect m3 -$outer -$outer $outer $outer
box values -6um -6um 6um 6um
erase m3
box values -[grid $outer]um 0.5um -6um 5.5um
erase m3
foreach quarter {0 1 2 3} {
    lassign [turn $quarter $bb_via_x $bb_via_y] x y
    box values [grid [expr {$x - 1.5}]]um [grid [expr {$y - 1.5}]]um [grid [expr {$x + 1.5}]]um [grid [expr {$y + 1.5}]]um
    erase m3
}
vias 2 4 -4.5 -4.5 4.5 4.5

# switch to C_BB, one via stack an arm
foreach quarter {0 1 2 3} {
    lassign [turn $quarter $bb_via_x $bb_via_y] x y
    via_at 2 4 $x $y 0.8
}

# guard ring round the bank
ring p -$outer -$outer $outer $outer
for {set k -9} {$k <= 9} {incr k} {
    set along [expr {$k * 20.0}]
    foreach quarter {0 1 2 3} {
        lassign [turn $quarter [expr {$outer - 0.3}] $along] x y
        via_at 1 3 $x $y 0.3
    }
}

# LNA CORE
# Devices in rows west of the bank. Each terminal is taken by metal 2 to a vertical metal 3
# bus of its net, and the buses run between the core and C_in.
set core_x -240.0
set bus_order {g2 x lna_p lna_n xr pl1 pl2 ib_cg ib_cs en_l vdd vss g2r}

proc bus_x {net} {
    return [expr {-270.0 - 2.5 * [lsearch $::bus_order $net]}]
}

proc tap {net x y {from m2} {width 0.5}} {
    set bx [bus_x $net]
    if {$from eq "m1"} {
        via_at 1 2 $x $y 0.3
    }
    set half_width [expr {$width / 2.0}]
    rect m2 $bx [expr {$y - $half_width}] $x [expr {$y + $half_width}]
    via_at 2 3 $bx $y 0.3
    lappend ::taps($net) $y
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

# the same on metal 4, so that the taps pass over neighbouring cells of other nets
proc tap4 {net x y from size} {
    set bx [bus_x $net]
    via_at $from 4 $x $y $size
    rect m4 $bx [expr {$y - 0.25}] $x [expr {$y + 0.25}]
    via_at 3 4 $bx $y
    lappend ::taps($net) $y
}

proc tap_mos4 {name gate upper lower} {
    # the gate stack stands off the bar's end, clear of the drain strap
    foreach tag {gt gb} {
        lassign $::dev($name,$tag) x1 y1 x2 y2
        set gy [expr {($y1 + $y2) / 2.0}]
        rect m1 [expr {$x1 - 0.66}] $y1 $x1 $y2
        via_at 1 2 [expr {$x1 - 0.4}] $gy 0.3
        tap4 $gate [expr {$x1 - 0.4}] $gy 2 0.4
    }
    foreach tag {b a} net [list $upper $lower] {
        lassign $::dev($name,$tag) x1 y1 x2 y2
        tap4 $net [expr {$x1 + 0.2}] [expr {($y1 + $y2) / 2.0}] 2 0.4
    }
}

# replica fingers: sources down to the tap strip below, drain and gate joined on metal 3
proc replica_exits {name x y half} {
    set sx [expr {$x - $half - 0.4}]
    rect m2 [expr {$sx - 0.2}] [expr {$y - 3.0}] [expr {$sx + 0.2}] [lindex $::dev($name,a) 3]
    via_at 1 2 $sx [expr {$y - 3.0}] 0.3
    via_at 2 3 $x [expr {($y + 0.825)}] 0.4
    foreach tag {gt gb} {
        lassign $::dev($name,$tag) x1 y1 x2 y2
        rect m1 $x2 $y1 [expr {$x + $half + 1.03}] $y2
        via_at 1 3 [expr {$x + $half + 0.82}] [expr {($y1 + $y2) / 2.0}] 0.3
    }
}

# dummy: gate, drain and source to the tap strip below, on its outer side
proc dummy_tie {x y offset} {
    set dx [expr {$x + $offset}]
    rect m1 [expr {$dx - 0.15}] [expr {$y - 3.0}] [expr {$dx + 0.15}] [expr {$y + 1.99}]
    rect m2 [expr {$dx - 0.15}] [expr {$y - 3.0}] [expr {$dx + 0.15}] [expr {$y + 1.5}]
    via_at 1 2 $dx [expr {$y - 3.0}] 0.3
}

# single-plate MIM units in a column, plates, strips and bottom plates joined
proc cap_column {name side units} {
    set parent $::cell
    mim_cell ${name}_unit cap_mim_m3_1 $side
    edit $name
    set pitch [expr {$side + 3.5}]
    set half [expr {$side / 2.0}]
    for {set k 0} {$k < $units} {incr k} {
        set cy [expr {$k * $pitch}]
        place ${name}_unit 0 0.73 $cy
        if {$k < $units - 1} {
            rect m4 [expr {-$half + 1.0}] $cy [expr {$half - 1.0}] [expr {$cy + $pitch}]
            rect m3 [expr {-$half}] $cy [expr {$half}] [expr {$cy + $pitch}]
            rect m4 [expr {$half + 1.2}] $cy [expr {$half + 1.6}] [expr {$cy + $pitch}]
        }
    }
    save $name
    edit $parent
}

edit lna
set y_rows {rr 18 rx 32 m1r 42 m1 48 m2r 54 m2a 60 m2b 66 rf 78 off1 76 off2 80 rl 94 pl1 111 pl2a 119 pl2b 127}
dict with y_rows {}

# replica chain and R_X
resistor rr 1p41 $core_x $rr 1.41 $rx_length $replica_units 1
tap xr $::dev(rr,left) [expr {$::dev(rr,top) + 0.6}] m1
tap vss $::dev(rr,right) [expr {$::dev(rr,top) - 0.6}] m1
resistor rx 1p41 $core_x $rx 1.41 $rx_length $rx_units 0
tap x $::dev(rx,left) $::dev(rx,top) m1
tap vss $::dev(rx,left) $::dev(rx,bottom) m1

# common-gate device over its replica
mos m1r nfet_01v8_lvt $core_x $m1r 3.2 0.2 1 1.0
tap_mos m1r ib_cg ib_cg xr
mos m1 nfet_01v8_lvt $core_x $m1 3.2 0.2 $m1_fingers 1.0
tap_mos m1 ib_cg lna_p x

# common-source device in two rows, each a row of dummy, M2, replica, M2, dummy
foreach row {m2a m2b} {
    set row_y [set $row]
    set segment [expr {$m2_fingers / 4}]
    set cells [list ${row}d0 dummy 1 0.8 ${row}s0 main $segment 0.6 ${row}r replica $m2_replica_fingers 0.6 \
                   ${row}s1 main $segment 0.6 ${row}d1 dummy 1 0.8]
    set span -1.5
    foreach {name role fingers extend} $cells {
        set span [expr {$span + $fingers * 0.48 + 2 * $extend + 1.5}]
    }
    set left [expr {$core_x - $span / 2.0}]
    set side -1
    foreach {name role fingers extend} $cells {
        set half [expr {$fingers * 0.24}]
        set cx [expr {$left + $half + $extend}]
        set left [expr {$cx + $half + $extend + 1.5}]
        mos $name nfet_01v8 $cx $row_y 3.2 0.15 $fingers $extend
        switch $role {
            main {
                tap_mos4 $name g2 lna_n vss
            }
            replica {
                replica_exits $name $cx $row_y $half
            }
            dummy {
                dummy_tie $cx $row_y [expr {$side * ($half + 0.55)}]
                set side 1
            }
        }
    }
}

# replica exits: drain and gate rise on metal 3 above the rows to metal 2 lines
set replica_x [expr {[lindex $::dev(m2ar,gt) 0] + $m2_replica_fingers * 0.24 + 0.6}]
rect m3 [expr {$replica_x - 0.2}] [lindex $::dev(m2ar,b) 1] [expr {$replica_x + 0.2}] 70.7
via_at 2 3 $replica_x 70.5
tap ib_cs $replica_x 70.5 m2 0.4
set replica_gate_x [expr {$replica_x + $m2_replica_fingers * 0.24 + 0.82}]
rect m3 [expr {$replica_gate_x - 0.2}] [lindex $::dev(m2ar,gb) 1] [expr {$replica_gate_x + 0.2}] 72.2
via_at 2 3 $replica_gate_x 72.0
tap g2r $replica_gate_x 72.0 m2 0.4

# replica divider, the upper string beside the replica chain and the lower beside R_X
resistor rda 0p69 -217.0 $rr 0.69 $rf_length $divider_top_units 1
rect m2 [expr {$::dev(rda,left) - 0.2}] 20.0 [expr {$::dev(rda,left) + 0.2}] $::dev(rda,top)
via_at 1 2 $::dev(rda,left) $::dev(rda,top) 0.3
tap ib_cs $::dev(rda,left) 20.0 m2 0.4
rect m2 [expr {$::dev(rda,right) - 0.2}] $::dev(rda,bottom) [expr {$::dev(rda,right) + 0.2}] 16.0
via_at 1 2 $::dev(rda,right) $::dev(rda,bottom) 0.3
tap g2r $::dev(rda,right) 16.0 m2 0.4
resistor rdb 0p69 -216.0 $rx 0.69 $rf_length $divider_bottom_units 1
rect m2 [expr {$::dev(rdb,left) - 0.2}] 34.0 [expr {$::dev(rdb,left) + 0.2}] $::dev(rdb,top)
via_at 1 2 $::dev(rdb,left) $::dev(rdb,top) 0.3
tap g2r $::dev(rdb,left) 34.0 m2 0.4
rect m2 [expr {$::dev(rdb,right) - 0.2}] $::dev(rdb,bottom) [expr {$::dev(rdb,right) + 0.2}] 30.0
via_at 1 2 $::dev(rdb,right) $::dev(rdb,bottom) 0.3
tap vss $::dev(rdb,right) 30.0 m2 0.4

# gate coupling resistor and the sleep clamps
resistor rf 0p69 [expr {$core_x - 10.0}] $rf 0.69 $rf_length 1 0
tap g2 $::dev(rf,left) $::dev(rf,top) m1
tap g2r $::dev(rf,left) $::dev(rf,bottom) m1
mos off1 nfet_01v8 [expr {$core_x + 2.0}] $off1 0.42 0.15 1 1.0
tap_mos off1 en_l ib_cg vss
mos off2 nfet_01v8 [expr {$core_x + 2.0}] $off2 0.42 0.15 1 1.0
tap_mos off2 en_l ib_cs vss

# load poly, each branch's units together
resistor rl1 1p41 [expr {$core_x - 18.0}] $rl 1.41 $load_length $load_cg_units 0
tap pl1 $::dev(rl1,left) [expr {$::dev(rl1,top) + 0.6}] m1
tap lna_p $::dev(rl1,left) [expr {$::dev(rl1,bottom) + 0.6}] m1
resistor rl2 1p41 [expr {$core_x + 10.0}] $rl 1.41 $load_length $load_cs_units 0
tap pl2 $::dev(rl2,left) [expr {$::dev(rl2,top) - 0.6}] m1
tap lna_n $::dev(rl2,left) [expr {$::dev(rl2,bottom) - 0.6}] m1

# load switches in their own well
mos pl1 pfet_01v8_hvt $core_x $pl1 5 0.5 $load_cg_fingers 1.0
tap_mos pl1 en_l vdd pl1
foreach row {pl2a pl2b} {
    mos $row pfet_01v8_hvt $core_x [set $row] 5 0.5 [expr {$load_cs_fingers / 2}] 1.0
    tap_mos $row en_l vdd pl2
}

# guard rings: substrate round the core, well taps round the loads
ring p -266.0 9.0 -206.0 101.0
foreach y {38.8 45.0 51.0 57.0 63.0 69.0} {
    strip p -266.0 [expr {$y - 0.3}] -206.0 [expr {$y + 0.3}]
}
tap vss -265.7 9.3 m1
rect nwell -266.0 103.5 -206.0 135.5
ring n -265.5 104.0 -206.5 135.0
foreach y {115.0 123.0} {
    strip n -265.5 [expr {$y - 0.3}] -206.5 [expr {$y + 0.3}]
}
tap vdd -265.2 104.3 m1

# C_G above the core, its bottom plate to the bank's vss sheet
set cg_y [expr {138.4 + $cg_side / 2.0}]
cap_column cg $cg_side $cg_units
place cg 0 -250.0 $cg_y
rect m4 [bus_x ib_cg] [expr {$cg_y - 0.5}] -248.0 [expr {$cg_y + 0.5}]
via_at 3 4 [bus_x ib_cg] $cg_y
lappend taps(ib_cg) $cg_y
rect m4 [expr {-250.0 + $cg_side / 2.0 + 1.2}] [expr {$cg_y - 2.0}] -194.0 [expr {$cg_y + 2.0}]
via_at 3 4 -195.0 $cg_y 0.8

# C_F above C_G, top plates to x and bottom plates straight to the g2 bus
cap_column cf $cf_side $cf_units
set cg_top [expr {$cg_y + ($cg_units - 1) * ($cg_side + 3.5) + $cg_side / 2.0}]
set cf_y [expr {$cg_top + 10.4 + $cf_side / 2.0}]
place cf 0 -250.0 $cf_y
rect m4 [bus_x x] [expr {$cf_y - 0.5}] -248.0 [expr {$cf_y + 0.5}]
via_at 3 4 [bus_x x] $cf_y
lappend taps(x) $cf_y
rect m3 [bus_x g2] [expr {$cf_y + 3.0}] [expr {-250.0 - $cf_side / 2.0}] [expr {$cf_y + 4.0}]
lappend taps(g2) [expr {$cf_y + 3.5}]
set port_top [expr {ceil($cf_y + ($cf_units - 1) * ($cf_side + 3.5) + $cf_side / 2.0)}]

# X FROM THE HUB TO C_IN AND THE CORE
# C_in is flipped so that its middle-plate bar lies just above the x line.
set cin_x -470.0
set cin_top [expr {$cin_rows * $slot_y + 11.5}]
stack_array cin_array stack $cin_columns $cin_rows
edit lna
place cin_array v $cin_x $cin_top
rect m4 [expr {$cin_x + 8.0}] 2.0 -4.0 4.0
for {set i 0} {$i < $cin_columns} {incr i} {
    set cx [expr {$cin_x + $i * $slot_x + 18.5}]
    rect m4 [expr {$cx - 4.0}] 2.0 [expr {$cx + 4.0}] [expr {$cin_top - ($cin_rows * $slot_y - 4.0)}]
}
via_at 3 4 [bus_x x] 3.0
lappend taps(x) 3.0

# vss from the core to the bank sheet
rect m4 [bus_x vss] -8.5 -190.0 -7.5
via_at 3 4 [bus_x vss] -8.0
via_at 3 4 -192.0 -8.0 0.8
lappend taps(vss) -8.0

# BUSES AND PORTS
set ports {lna_p lna_n ib_cg ib_cs en_l vdd vss}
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
port rf_in m3 [expr {$cin_x + 1.0}] 50.0 [expr {$cin_x + 3.0}] 52.0

# phases out past the bank ring
set phase_end [expr {$outer + 4.0}]
foreach quarter {0 1 2 3} {
    lassign [turn $quarter [expr {$street + $bank_slots * $slot_x}] [expr {$street / 2.0 - 0.5}]] x1 y1
    lassign [turn $quarter $phase_end [expr {$street / 2.0 + 0.5}]] x2 y2
    port ph$quarter m2 [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
}
save lna
gds write lna.gds
quit -noprompt
