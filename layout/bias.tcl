# SIZES
# Each of these is one line here and one in spice/bias.spice.
set mirror_finger 12.0      ;# two fingers to every 24 um mirror unit
set mirror_length 3.0
set mirror_order {cs cb cs cg ref cs cs cb cs}
set reference_finger 10.0   ;# four fingers to each 40 um reference device
set reference_length 4.0
set reference_order {ref mir mir ref}
set reference_resistor 14.0 ;# each of the two units on xnref's drain
set header_finger 5.0
set header_fingers 60
set header_rows 4
set decap_side 28.75
set decap_columns 3
set decap_rows 4
set filter_side 22.0        ;# C of the buffers' gate filter
set mirror_cap_side 10.0    ;# C on the mirror gate
set replica_length 22.95    ;# each of the two units of the buffer replica's resistor
set filter_length 21.6

# FLOORPLAN
# Every terminal goes by metal 2 to a vertical metal 3 bus of its net in one channel. The MIM
# capacitors lie west of the channel and the devices east of it, the NMOS and the resistors in
# one substrate ring with the reference pair at the bottom, and every PMOS above in one n-well,
# with the header's rows at the top beside the vdd_lo port.
set bus_order {vss vdd_lo vdd pref vb_cb en_l en_h en_b en ibias ibias_d ib_cg ib_cs rep_cb rep_src}
set bus_width {vss 2.0 vdd_lo 3.0 vdd 3.0}
set device_left 44.5
set port_top 180.0


# HELPERS
source [file join [file dirname [info script]] library.tcl]

set bus_at {}
set edge -1.5
foreach net $bus_order {
    set width [expr {[dict exists $bus_width $net] ? [dict get $bus_width $net] : 1.0}]
    dict set bus_at $net [expr {$edge + 1.5 + $width / 2.0}]
    set edge [expr {$edge + 1.5 + $width}]
}

proc bus_x {net} {
    return [dict get $::bus_at $net]
}

proc bus_half {net} {
    return [expr {[dict exists $::bus_width $net] ? [dict get $::bus_width $net] / 2.0 : 0.5}]
}

# a column of a finger row taken up on metal 3 to a track that runs west to its bus
proc column_up {row i net track} {
    set cx [column_x $row $i]
    set y $::row($row,y)
    set outer [expr {$y + $::row($row,w) / 2.0 - 0.15}]
    column_via $row $i 1
    rect m2 [expr {$cx - 0.2}] [expr {$y + 0.15}] [expr {$cx + 0.2}] [expr {$outer + 0.05}]
    via_at 2 3 $cx [expr {$outer - 0.2}] 0.3
    rect m3 [expr {$cx - 0.15}] [expr {$outer - 0.2}] [expr {$cx + 0.15}] $track
    via_at 2 3 $cx $track 0.3
    tap $net $cx $track
}

# A row's lower column halves on one metal 2 strap, taken west to a bus. The strap stops 0.3 um
# inside the diffusion, because a strap over 3 um wide needs 0.28 um to the lower gate tap.
proc columns_down {row columns net} {
    set y $::row($row,y)
    set outer [expr {$::row($row,w) / 2.0 - 0.3}]
    set x1 [column_x $row [lindex $columns 0]]
    set x2 [column_x $row [lindex $columns end]]
    foreach i $columns {
        column_via $row $i -1 0.3
    }
    rect m2 [expr {$x1 - 0.3}] [expr {$y - $outer - 0.05}] [expr {$x2 + 0.3}] [expr {$y - 0.15}]
    tap $net [expr {$x1 - 0.1}] [expr {$y - ($outer + 0.2) / 2.0}]
}

# both gate bars of a finger row to a bus
proc gates_west {row net} {
    foreach tag {gt gb} {
        lassign $::dev($row,$tag) x1 y1 x2 y2
        tap $net [expr {$x1 + 0.25}] [expr {($y1 + $y2) / 2.0}] m1 0.4
    }
}

edit bias

# NMOS
ring p 42.5 1.0 92.0 87.0
tap vss 42.8 1.3 m1
tap vss 42.8 86.7 m1

# REFERENCE PAIR
# Two pairs of fingers to each device, each pair around its own drain, in the order ABBA
# between two dummy fingers.
set reference_y 8.5
set reference_fingers [expr {2 * [llength $reference_order] + 2}]
set reference_x [expr {46.0 + $reference_fingers * ($reference_length + 0.29) / 2.0}]
finger_row bias_nref nfet_01v8 $reference_x $reference_y $reference_finger $reference_length $reference_fingers
row_gates bias_nref 1 [expr {$reference_fingers - 2}]
tie_gate bias_nref 0 0
tie_gate bias_nref [expr {$reference_fingers - 1}] $reference_fingers
gates_west bias_nref ibias
set sources [list 0 $reference_fingers]
for {set i 1} {$i < $reference_fingers} {incr i 2} {
    lappend sources $i
}
columns_down bias_nref [lsort -integer $sources] vss
foreach device $reference_order k [lsearch -all $reference_order *] {
    set net [dict get {ref ibias_d mir pref} $device]
    column_up bias_nref [expr {2 * $k + 2}] $net [dict get {ibias_d 15.0 pref 16.0} $net]
}

# THIN NMOS
set nmos_x 48.0
mos bias_noff nfet_01v8 $nmos_x 20.0 1.0 0.15 1
tap_mos bias_noff en_l ibias vss
mos bias_cboff nfet_01v8 $nmos_x 24.5 1.0 0.15 1
tap_mos bias_cboff en_l vb_cb vss
mos bias_nen1 nfet_01v8 $nmos_x 29.0 1.0 0.15 1
tap_mos bias_nen1 en en_b vss
mos bias_nen2 nfet_01v8 $nmos_x 34.0 3.0 0.15 1
tap_mos bias_nen2 en_b en_h vss
mos bias_nen3 nfet_01v8 $nmos_x 42.0 8.0 0.15 2 1.0 0.3
tap_mos bias_nen3 en_h en_l vss
mos bias_ncbr nfet_01v8_lvt $nmos_x 51.0 4.0 0.25 4
tap_mos bias_ncbr rep_cb rep_cb rep_src

# RESISTORS
# Each two-unit series pair leaves both its ends at the top. The filter sits between the
# pairs with its ends a little higher and lower, and the reference pair's resistor lower down,
# so that no two taps share a height.
resistor bias_rcbr 1p41 48.0 69.0 1.41 $replica_length 2 1
tap rep_src $::dev(bias_rcbr,left) [expr {$::dev(bias_rcbr,top) + 0.6}] m1
tap vss $::dev(bias_rcbr,right) [expr {$::dev(bias_rcbr,top) - 0.6}] m1
resistor bias_rcbf 1p41 53.0 71.0 1.41 $filter_length 1 0
tap rep_cb $::dev(bias_rcbf,left) $::dev(bias_rcbf,top) m1
tap vb_cb $::dev(bias_rcbf,left) $::dev(bias_rcbf,bottom) m1
resistor bias_rn 0p69 58.5 65.0 0.69 $reference_resistor 2 1
tap ibias $::dev(bias_rn,left) [expr {$::dev(bias_rn,top) + 0.6}] m1
tap ibias_d $::dev(bias_rn,right) [expr {$::dev(bias_rn,top) - 0.6}] m1

# PMOS
# One n-well, an n-tap ring and tap strips across it between the groups, so every diffusion is
# within 15 um of a tap.
set pmos_x 48.0
rect nwell 42.0 89.0 116.0 166.6
ring n 42.5 89.5 115.5 166.1
tap vdd 42.8 89.8 m1
tap vdd 42.8 165.8 m1

mos bias_poff pfet_01v8_hvt $pmos_x 93.5 1.0 0.5 1
tap_mos bias_poff en_h pref vdd
mos bias_pen1 pfet_01v8_hvt $pmos_x 98.5 2.0 0.5 1
tap_mos bias_pen1 en en_b vdd
mos bias_pen2 pfet_01v8_hvt $pmos_x 104.0 4.0 0.5 2
tap_mos bias_pen2 en_b en_h vdd
mos bias_pen3 pfet_01v8_hvt [expr {$device_left + 4 * 0.79 + 1.0}] 111.0 5.0 0.5 8
tap_mos bias_pen3 en_h en_l vdd
strip n 42.5 115.0 115.5 115.6

# MIRROR ROW
# Nine units of two fingers, each around its own drain column, with a dummy finger at each
# end. The order puts every group's centroid within one unit of the reference's.
set mirror_y 123.0
set mirror_fingers [expr {2 * [llength $mirror_order] + 2}]
set mirror_x [expr {46.0 + $mirror_fingers * ($mirror_length + 0.29) / 2.0}]
finger_row bias_mirror pfet_01v8 $mirror_x $mirror_y $mirror_finger $mirror_length $mirror_fingers
row_gates bias_mirror 1 [expr {$mirror_fingers - 2}]
tie_gate bias_mirror 0 0
tie_gate bias_mirror [expr {$mirror_fingers - 1}] $mirror_fingers
gates_west bias_mirror pref
set sources [list 0 $mirror_fingers]
for {set i 1} {$i < $mirror_fingers} {incr i 2} {
    lappend sources $i
}
columns_down bias_mirror [lsort -integer $sources] vdd
set drain_net {cs ib_cs cb rep_cb cg ib_cg ref pref}
set tracks {ib_cs 130.5 rep_cb 131.5 ib_cg 132.5 pref 133.5}
foreach unit $mirror_order k [lsearch -all $mirror_order *] {
    set net [dict get $drain_net $unit]
    column_up bias_mirror [expr {2 * $k + 2}] $net [dict get $tracks $net]
}
strip n 42.5 135.0 115.5 135.6

# HEADER
# Rows of 60 fingers, vdd on the lower straps and vdd_lo on the upper, each strap taken to its
# bus by a wide tap with a via array. An n-tap strip across the ring after every second row
# keeps the middle of the rows within 15 um of a tap.
set header_pitch 7.5
set header_x [expr {$device_left + $header_fingers * 0.79 / 2.0 + 1.0}]
for {set k 0} {$k < $header_rows} {incr k} {
    set name bias_head$k
    set y [expr {139.5 + $k * $header_pitch}]
    mos $name pfet_01v8_hvt $header_x $y $header_finger 0.5 $header_fingers
    foreach tag {gt gb} {
        lassign $::dev($name,$tag) x1 y1 x2 y2
        tap en_l [expr {$x1 + 0.25}] [expr {($y1 + $y2) / 2.0}] m1 0.4
    }
    foreach tag {b a} net {vdd_lo vdd} {
        lassign $::dev($name,$tag) x1 y1 x2 y2
        set ty [expr {($y1 + $y2) / 2.0}]
        tap $net [expr {$x1 + 0.5}] $ty m2 1.2
        via_at 2 3 [bus_x $net] $ty 0.8
    }
    if {$k % 2 && $k < $header_rows - 1} {
        set sy [expr {$y + $header_pitch / 2.0}]
        strip n 42.5 [expr {$sy - 0.3}] 115.5 [expr {$sy + 0.3}]
    }
}

# MIM CAPACITORS
# Bottom plates on vss reach the vss bus on metal 3, every other plate crosses the channel on
# metal 4 to its bus.
set decap_pitch [expr {$decap_side + 4.0}]
set sheet_right [expr {[bus_x vss] - [bus_half vss] - 2.0}]
set decap_x [expr {$sheet_right - 2.0 - $decap_side / 2.0 - ($decap_columns - 1) * $decap_pitch}]
set decap_y [expr {$decap_side / 2.0 + 1.0}]
mim_array bias_decap $decap_side $decap_columns $decap_rows $decap_pitch
edit bias
place bias_decap 0 $decap_x $decap_y
set box [mim_box $decap_x $decap_y $decap_side $decap_columns $decap_rows $decap_pitch]
rect m3 [dict get $box right] 10.0 [bus_x vss] 14.0
lappend taps(vss) 12.0
set bar_y [expr {([dict get $box bar_low] + [dict get $box bar_high]) / 2.0}]
rect m4 [dict get $box bar_right] [dict get $box bar_low] [expr {[bus_x vdd_lo] + 1.0}] [dict get $box bar_high]
via_at 3 4 [bus_x vdd_lo] $bar_y 1.2
lappend taps(vdd_lo) $bar_y

# filter capacitor on vb_cb, bottom plate on vss
set filter_y [expr {[dict get $box bar_high] + 3.0 + $filter_side / 2.0}]
set filter_x [expr {$sheet_right - 2.0 - $filter_side / 2.0}]
mim_array bias_ccbf $filter_side 1 1 0
edit bias
place bias_ccbf 0 $filter_x $filter_y
set box [mim_box $filter_x $filter_y $filter_side 1 1 0]
rect m3 [dict get $box right] [expr {$filter_y - 2.0}] [bus_x vss] [expr {$filter_y + 2.0}]
lappend taps(vss) $filter_y
set bar_y [expr {([dict get $box bar_low] + [dict get $box bar_high]) / 2.0}]
rect m4 [dict get $box bar_right] [dict get $box bar_low] [expr {[bus_x vb_cb] + 0.5}] [dict get $box bar_high]
via_at 3 4 [bus_x vb_cb] $bar_y
lappend taps(vb_cb) $bar_y

# mirror gate capacitor, top plate on pref and bottom plate on vdd, both over the channel
set cref_y [expr {[dict get $box bar_high] + 3.0 + $mirror_cap_side / 2.0}]
set cref_x [expr {$sheet_right - 4.0 - $mirror_cap_side / 2.0}]
mim_array bias_cref $mirror_cap_side 1 1 0
edit bias
place bias_cref 0 $cref_x $cref_y
set box [mim_box $cref_x $cref_y $mirror_cap_side 1 1 0]
rect m4 [dict get $box strip_left] [expr {$cref_y - 1.0}] [expr {[bus_x vdd] + 1.0}] [expr {$cref_y + 1.0}]
via_at 3 4 [bus_x vdd] $cref_y 1.2
lappend taps(vdd) $cref_y
set bar_y [expr {([dict get $box bar_low] + [dict get $box bar_high]) / 2.0}]
rect m4 [dict get $box bar_right] [dict get $box bar_low] [expr {[bus_x pref] + 0.5}] [dict get $box bar_high]
via_at 3 4 [bus_x pref] $bar_y
lappend taps(pref) $bar_y

# BUSES AND PORTS
set ports {en ibias en_h en_l vdd_lo ib_cg ib_cs vb_cb vdd vss}
foreach net $bus_order {
    set ys [lsort -real $taps($net)]
    set half [bus_half $net]
    set low [expr {[lindex $ys 0] - 0.5}]
    set high [expr {$net in $ports ? $port_top : [lindex $ys end] + 0.5}]
    rect m3 [expr {[bus_x $net] - $half}] $low [expr {[bus_x $net] + $half}] $high
}
foreach net $ports {
    set bx [bus_x $net]
    set half [bus_half $net]
    port $net m3 [expr {$bx - $half}] [expr {$port_top - 1.0}] [expr {$bx + $half}] $port_top
}

save bias
gds write bias.gds
quit -noprompt
