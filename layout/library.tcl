# LAYERS
set metal {li m1 m2 m3 m4 m5}
set cut {mcon via1 via2 via3 via4}
set enclose {0.08 0.06 0.06 0.06 0.2}

# DRAWING
proc grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc vias {from to x1 y1 x2 y2} {
    for {set n $from} {$n < $to} {incr n} {
        set margin [lindex $::enclose $n]
        rect [lindex $::metal $n] [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]
        rect [lindex $::metal [expr {$n + 1}]] [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]
    }
    for {set n $from} {$n < $to} {incr n} {
        rect [lindex $::cut $n] $x1 $y1 $x2 $y2
    }
}

proc via_at {from to x y {size 0.4}} {
    set half_side [expr {max($size, $from == 4 || $to == 5 ? 1.2 : $size) / 2.0}]
    vias $from $to [expr {$x - $half_side}] [expr {$y - $half_side}] [expr {$x + $half_side}] [expr {$y + $half_side}]
}

proc strip {kind a b c d} {
    if {$kind eq "p"} {
        set diffusion psd
        set contact psc
    } else {
        set diffusion nsd
        set contact nsc
    }
    rect $diffusion $a $b $c $d
    rect li [expr {$a + 0.09}] [expr {$b + 0.09}] [expr {$c - 0.09}] [expr {$d - 0.09}]
    rect m1 [expr {$a + 0.1}] [expr {$b + 0.1}] [expr {$c - 0.1}] [expr {$d - 0.1}]
    rect $contact [expr {$a + 0.17}] [expr {$b + 0.17}] [expr {$c - 0.17}] [expr {$d - 0.17}]
    rect mcon [expr {$a + 0.17}] [expr {$b + 0.17}] [expr {$c - 0.17}] [expr {$d - 0.17}]
}

proc ring {kind x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.6}] $x1 [expr {$y2 - 0.6}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + 0.6}] $y2 [expr {$x2 - 0.6}] $y1 $x2 $y2] {
        strip $kind $a $b $c $d
    }
}

proc edit {name} {
    set ::cell $name
    load $name
}

proc device {name kind parameters x y} {
    set parent $::cell
    edit $name
    box values 0 0 0 0
    sky130::sky130_fd_pr__${kind}_draw [dict merge [sky130::sky130_fd_pr__${kind}_defaults] $parameters]
    save $name
    edit $parent
    place $name 0 $x $y
}

proc place {cell orientation x y} {
    box values 0 0 0 0
    getcell $cell $orientation child 0 0 parent [grid $x]um [grid $y]um
}

proc port {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name c $layer
}

# MOS DEVICE
# Fingers run in y. Gates are contacted at both ends and strapped by poly, li and metal 1
# bars. The contact columns alternate between an upper (b) and a lower (a) metal 2 strap.
# The generator interleaves its gate contacts below 0.26 um of length unless min_allc is 0.
# margin is how far inside the diffusion the straps stop; a strap over 3 um wide needs 0.3 to
# keep 0.28 um from the gate taps.
proc mos {name kind x y w l nf {extend 1.0} {margin 0.15}} {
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
        set outer [expr {$w / 2.0 - $margin}]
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

# BUS TAPS
# A terminal goes by metal 2 to the vertical metal 3 bus of its net at [bus_x NET], which the
# script defines. taps(NET) collects the heights, so that the bus can be drawn as long as needed.
proc tap {net x y {from m2} {width 0.5}} {
    set bx [bus_x $net]
    if {$from eq "m1"} {
        via_at 1 2 $x $y 0.3
    }
    set h [expr {$width / 2.0}]
    rect m2 $bx [expr {$y - $h}] $x [expr {$y + $h}]
    via_at 2 3 $bx $y 0.3
    lappend ::taps($net) $y
}

proc tap_mos {name gate upper lower} {
    foreach tag {gt gb} {
        lassign $::dev($name,$tag) x1 y1 x2 y2
        tap $gate [expr {$x1 + 0.25}] [expr {($y1 + $y2) / 2.0}] m1 0.4
    }
    foreach tag {b a} net [list $upper $lower] {
        lassign $::dev($name,$tag) x1 y1 x2 y2
        tap $net [expr {$x1 + 0.2}] [expr {($y1 + $y2) / 2.0}]
    }
}

# POLY RESISTORS
# units in a row, wired in parallel or in series
proc resistor {name kind x y w l units series} {
    device $name res_high_po_$kind [list w $w l $l nx $units guard 0] $x $y
    set pitch [expr {$w + 0.48}]
    set top [expr {$y + $l / 2.0 + 1.0}]
    set bottom [expr {$y - $l / 2.0 - 1.0}]
    set left [expr {$x - ($units - 1) * $pitch / 2.0}]
    set right [expr {$x + ($units - 1) * $pitch / 2.0}]
    if {$series} {
        for {set i 0} {$i < $units - 1} {incr i} {
            set py [expr {$i % 2 ? $top : $bottom}]
            set px [expr {$left + $i * $pitch}]
            rect m1 $px [expr {$py - 0.3}] [expr {$px + $pitch}] [expr {$py + 0.3}]
        }
    } else {
        foreach py [list $top $bottom] {
            rect m1 $left [expr {$py - 0.3}] $right [expr {$py + 0.3}]
        }
    }
    set ::dev($name,left) $left
    set ::dev($name,right) $right
    set ::dev($name,top) $top
    set ::dev($name,bottom) $bottom
}

# MIM UNIT ARRAYS
# The generator centres each unit with its contact strip, so an m3_1 plate sits 0.73 um left
# of the origin, and the bottom plate comes up to metal 4 on a strip 1.16 to 1.64 um right of
# the plate. Bottom plates share one metal 3 sheet, top plates are joined in columns and
# across by a metal 4 bar above the top row.
proc mim_array {name side columns rows pitch} {
    edit ${name}_unit
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [list w $side l $side]]
    save ${name}_unit

    edit $name
    set half [expr {$side / 2.0}]
    for {set i 0} {$i < $columns} {incr i} {
        set cx [expr {$i * $pitch}]
        for {set j 0} {$j < $rows} {incr j} {
            set cy [expr {$j * $pitch}]
            place ${name}_unit 0 [expr {$cx + 0.73}] $cy
            if {$j < $rows - 1} {
                rect m4 [expr {$cx - $half + 1.0}] $cy [expr {$cx + $half - 1.0}] [expr {$cy + $pitch}]
            }
        }
        set top [expr {($rows - 1) * $pitch + $half}]
        rect m4 [expr {$cx - $half + 1.0}] [expr {$top - 1.0}] [expr {$cx + $half - 1.0}] [expr {$top + 3.5}]
    }
    set top [expr {($rows - 1) * $pitch + $half}]
    set right [expr {($columns - 1) * $pitch + $half}]
    rect m4 [expr {1.0 - $half}] [expr {$top + 1.5}] [expr {$right - 1.0}] [expr {$top + 3.5}]
    rect m3 [expr {-$half - 0.5}] [expr {-$half - 0.5}] [expr {$right + 2.0}] [expr {$top + 0.5}]
    save $name
}

# geometry of an array placed with its first unit's plate centred at (x, y)
proc mim_box {x y side columns rows pitch} {
    set half [expr {$side / 2.0}]
    set top [expr {$y + ($rows - 1) * $pitch + $half}]
    set right [expr {$x + ($columns - 1) * $pitch + $half}]
    return [dict create left [expr {$x - $half - 0.5}] right [expr {$right + 2.0}] \
                bottom [expr {$y - $half - 0.5}] sheet_top [expr {$top + 0.5}] \
                bar_left [expr {$x - $half + 1.0}] bar_right [expr {$right - 1.0}] \
                bar_low [expr {$top + 1.5}] bar_high [expr {$top + 3.5}] \
                strip_left [expr {$right + 1.16}] strip_right [expr {$right + 1.64}]]
}

# FINGER ROWS
# One generator device whose source and drain columns the script wires one by one, for
# interdigitated devices on shared diffusion. Column i (0 to nf) lies at
# x - nf * pitch / 2 + i * pitch, and finger f between columns f and f + 1.
proc finger_row {name kind x y w l nf {guard 0}} {
    set parent $::cell
    edit $name
    box values 0 0 0 0
    sky130::sky130_fd_pr__${kind}_draw [dict merge [sky130::sky130_fd_pr__${kind}_defaults] \
        [list w $w l $l nf $nf guard $guard min_allc 0]]
    save $name
    edit $parent
    place $name 0 $x $y

    set pitch [expr {max($l + 0.29, 0.48)}]
    set ::row($name,pitch) $pitch
    set ::row($name,left) [expr {$x - $nf * $pitch / 2.0}]
    set ::row($name,y) $y
    set ::row($name,w) $w
    set ::row($name,pad) [expr {$w / 2.0 + ([string match pfet* $kind] ? 0.32 : 0.275)}]
}

proc column_x {name i} {
    return [expr {$::row($name,left) + $i * $::row($name,pitch)}]
}

# metal 1 and via 1 over the upper (side 1) or lower (side -1) half of a column, ending margin
# short of the diffusion's edge
proc column_via {name i side {margin 0.15}} {
    set cx [column_x $name $i]
    set y $::row($name,y)
    set inner [expr {$y + $side * 0.2}]
    set outer [expr {$y + $side * ($::row($name,w) / 2.0 - $margin)}]
    rect m1 [expr {$cx - 0.16}] $inner [expr {$cx + 0.16}] $outer
    rect via1 [expr {$cx - 0.13}] $inner [expr {$cx + 0.13}] $outer
}

# poly, li and metal 1 bars over the gate contacts of fingers first to last, at both ends
proc row_gates {name first last} {
    set pitch $::row($name,pitch)
    set x1 [expr {[column_x $name $first] + $pitch / 2.0}]
    set x2 [expr {[column_x $name $last] + $pitch / 2.0}]
    set reach [expr {min($pitch - 0.29, 0.6) / 2.0}]
    foreach side {1 -1} tag {gt gb} {
        set gy [expr {$::row($name,y) + $side * $::row($name,pad)}]
        rect poly [expr {$x1 - 0.165}] [expr {$gy - 0.165}] [expr {$x2 + 0.165}] [expr {$gy + 0.165}]
        rect li [expr {$x1 - 0.165}] [expr {$gy - 0.085}] [expr {$x2 + 0.165}] [expr {$gy + 0.085}]
        rect m1 [expr {$x1 - $reach}] [expr {$gy - 0.115}] [expr {$x2 + $reach}] [expr {$gy + 0.115}]
        set ::dev($name,$tag) [list [expr {$x1 - $reach}] [expr {$gy - 0.115}] [expr {$x2 + $reach}] [expr {$gy + 0.115}]]
    }
}

# a dummy finger's gate contacts tied to the metal 1 of a column beside it
proc tie_gate {name finger column} {
    set cx [column_x $name $column]
    set fx [expr {[column_x $name $finger] + $::row($name,pitch) / 2.0}]
    set toward [expr {$fx > $cx ? 1 : -1}]
    foreach side {1 -1} {
        set gy [expr {$::row($name,y) + $side * $::row($name,pad)}]
        set edge [expr {$::row($name,y) + $side * ($::row($name,w) / 2.0 - 0.3)}]
        rect m1 [expr {$cx - $toward * 0.16}] $edge [expr {$cx + $toward * 0.3}] [expr {$gy + $side * 0.115}]
    }
}
