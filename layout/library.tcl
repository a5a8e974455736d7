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
