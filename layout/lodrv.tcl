# FLOORPLAN
# Four identical pairs of driver columns, one pair for each phase, the bank driver mirrored on the
# left and the mixer driver on the right with their input buses facing. Each phase input then
# runs a few um between its two drivers, the same in every pair, where a run across a bank group
# and a mixer group would load phgen's gates with about 25 fF more. en_l and the supplies cross
# every column on metal 4, and every output leaves at the bottom edge.
set pair_pitch 32.0
set mixer_offset 19.0
set column_bottom -1.0
set column_top 40.2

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
set bus_order {out b a in en_l vdd_lo vss}

proc bus_x {net} {
    return [expr {-3.0 - 1.0 * [lsearch $::bus_order $net]}]
}

# DRIVER COLUMN
# Three inverters and the sleep clamp in one column, NMOS below, PMOS in the well above. Sizes
# are those of spice/lodrv.spice, with w here per finger. A second tap strip on each side keeps
# every diffusion within 15 um of a tap.
proc column {name a_p a_n b_p b_nf b_n c_p c_nf c_n c_nf_n} {
    global bus_order column_bottom column_top
    array unset ::taps
    edit $name
    strip p -3.5 0.0 3.5 0.6
    tap vss -3.2 0.3 m1
    mos ${name}_clamp nfet_01v8 0 3.0 1.0 0.15 1
    tap_mos ${name}_clamp en_l out vss
    mos ${name}_cn nfet_01v8 0 7.8 $c_n 0.15 $c_nf_n
    tap_mos ${name}_cn b out vss
    mos ${name}_bn nfet_01v8 0 12.4 $b_n 0.15 1
    tap_mos ${name}_bn a b vss
    strip p -3.5 14.6 3.5 15.2
    tap vss -3.2 14.9 m1
    mos ${name}_an nfet_01v8 0 17.2 $a_n 0.15 1
    tap_mos ${name}_an in a vss

    rect nwell -4.0 18.6 4.0 39.6
    strip n -3.5 19.4 3.5 20.0
    tap vdd_lo -3.2 19.7 m1
    mos ${name}_ap pfet_01v8 0 22.8 $a_p 0.15 1
    tap_mos ${name}_ap in a vdd_lo
    mos ${name}_bp pfet_01v8 0 28.1 $b_p 0.15 $b_nf
    tap_mos ${name}_bp a b vdd_lo
    mos ${name}_cp pfet_01v8 0 34.6 $c_p 0.15 $c_nf
    tap_mos ${name}_cp b out vdd_lo
    strip n -3.5 38.6 3.5 39.2
    tap vdd_lo -3.2 38.9 m1

    # signal buses only as long as their taps and rail need, supplies over the whole column
    lappend ::taps(in) [dict get $::rails p0b]
    lappend ::taps(en_l) [dict get $::rails en_l]
    lappend ::taps(out) [expr {$column_bottom + 0.5}]
    foreach net $bus_order {
        set ys [lsort -real $::taps($net)]
        if {$net in {vdd_lo vss}} {
            set low $column_bottom
            set high $column_top
        } else {
            set low [expr {[lindex $ys 0] - 0.5}]
            set high [expr {[lindex $ys end] + 0.5}]
        }
        rect m3 [expr {[bus_x $net] - 0.25}] $low [expr {[bus_x $net] + 0.25}] $high
    }
    save $name
}

# Each phase input crosses its pair between the NMOS and the PMOS, where the input buses are.
set rails {p0b 19.7 p1b 19.7 p2b 19.7 p3b 19.7 en_l 1.5 vss 9.0 vdd_lo 30.0}

column lodrv_bank 1.6 0.8 4.0 2 2.6 4.0 8 3.0 4
column lodrv_mixer 1.8 0.9 4.35 2 2.8 5.0 8 3.5 4

# ROW
# The mirrored bank column has its buses at the negated offsets.
edit lodrv
set row_left [expr {-4.5}]
set row_right [expr {3 * $pair_pitch + $mixer_offset - [bus_x vss] + 1.5}]
for {set k 0} {$k < 4} {incr k} {
    set bank_x [expr {$k * $pair_pitch}]
    set mixer_x [expr {$bank_x + $mixer_offset}]
    place lodrv_bank h $bank_x 0
    place lodrv_mixer 0 $mixer_x 0
    set y [dict get $rails p${k}b]
    foreach x [list [expr {$bank_x - [bus_x in]}] [expr {$mixer_x + [bus_x in]}]] {
        via_at 3 4 $x $y
    }
    port p${k}b m4 [expr {$bank_x - [bus_x in] - 0.4}] [expr {$y - 0.4}] \
        [expr {$mixer_x + [bus_x in] + 0.4}] [expr {$y + 0.4}]
    foreach net {en_l vss vdd_lo} {
        via_at 3 4 [expr {$bank_x - [bus_x $net]}] [dict get $rails $net]
        via_at 3 4 [expr {$mixer_x + [bus_x $net]}] [dict get $rails $net]
    }
    foreach x [list [expr {$bank_x - [bus_x out]}] [expr {$mixer_x + [bus_x out]}]] output [list ph$k mx$k] {
        port $output m3 [expr {$x - 0.25}] $column_bottom [expr {$x + 0.25}] [expr {$column_bottom + 0.5}]
    }
}
foreach net {en_l vss vdd_lo} {
    set y [dict get $rails $net]
    port $net m4 $row_left [expr {$y - 0.4}] $row_right [expr {$y + 0.4}]
}
save lodrv
gds write lodrv.gds
quit -noprompt
