# ============================================================================
# amrx_biquad.tcl     biquad core layout, Magic device placement
# ============================================================================

# The core is mirrored about a vertical axis: n-side capacitors and devices
# to the left, p-side to the right. Device rows fill the lower part, each
# with its metal5 tracks drawn over its own devices, and the two capacitor
# arrays sit above them. A channel of metal4 risers on the axis joins the
# rows and the arrays, and a bus of risers at each outer edge carries vdd,
# vss and the enables up to the trim switches beside the arrays.

set out_dir [file normalize [expr {[info exists ::env(LAYOUT_DIR)] ? $::env(LAYOUT_DIR) : "build/layout"}]]
file mkdir $out_dir
cellname create amrx_biquad
load amrx_biquad
snap internal

source [file join [file dirname [info script]] draw.tcl]

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------

set axis 80.0
set cap_pitch 7.6
set cap_plate 8.2
set row_pitch 8.8
set inner_edge 6.8
set channel_half 9.8
set device_margin 0.5

# central risers, as offsets from the axis; n nets left, p nets right
set channel_offsets {
    v1n -9.0  vss -6.35  outn -3.6  inn -2.8
    cm1 -2.0  ib -1.2  vcm -0.4  fc_trim1 0.4  fc_trim0 1.2  cm2 2.0
    inp 2.8  outp 3.6  vss 6.35  v1p 9.0
}

# edge buses, outermost first
set edge_nets {vdd vss en1 en2 en3}

# nets whose every track reaches every riser of the net
set spread_nets {vdd vss en1 en2 en3}

# integrator nodes, whose tracks keep their neighbours at a distance
set integrator_nets {v1p v1n outp outn}

set ports {vdd vss ib vcm inp inn outp outn fc_trim1 fc_trim0}

array set risers {}
array set riser_taps {}
set verticals {}

# riser taps are kept by net and riser x
proc key {net x} {
    return "$net,[format %.3f $x]"
}

proc add_riser {net x} {
    global risers
    lappend risers($net) $x
}

foreach {net offset} $channel_offsets {
    add_riser $net [expr {$axis + $offset}]
}

# +1 for p nets, -1 for n nets, 0 for the rest
proc polarity {net} {
    if {[lsearch -exact {inp v1p outp} $net] >= 0 || [regexp {^b[12]p[123]$} $net]} {
        return 1
    }
    if {[lsearch -exact {inn v1n outn} $net] >= 0 || [regexp {^b[12]n[123]$} $net]} {
        return -1
    }
    return 0
}

# metal4 verticals, kept for the spacing check at the end
proc metal4_vertical {net x y1 y2} {
    global verticals
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    vwire metal4 $x $y1 $y2 0.3
    lappend verticals [list $net $x $y1 $y2]
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# kit MOS with its guard ring bottom on y_base and its left edge at x_left;
# draws the stripe vias, the gate pad and the bulk stack, and returns where
# the straps start
proc mos_place {name type w l nf x_left y_base} {
    set pitch [expr {$l + 0.38}]
    set ring_x [expr {$nf / 2.0 * $pitch + 0.51}]
    set ring_y [expr {$w / 2.0 + 0.59}]
    set cx [expr {$x_left + $ring_x + 0.38}]
    set cy [expr {$y_base + $ring_y + 0.08}]

    set short [expr {$l < 0.5}]
    box 0 0 0 0
    # The stripes' metal2 covers only the middle 40 %, which holds the straps'
    # vias. Full stripes put 14 fF more wiring on v1n.
    magic::gencell sg13g2::$type $name w $w l $l nf $nf m 1 guard 1 \
        topc 1 botc 1 conn_gates 1 viagate [expr {$short ? 100 : 0}] \
        viasrc [expr {$short ? 100 : 40}] viadrn [expr {$short ? 100 : 40}]
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set half_x [expr {($x2 - $x1) / 2.0}]
    set half_y [expr {($y2 - $y1) / 2.0}]
    move to [q [expr {$cx - $half_x}]]um [q [expr {$cy - $half_y}]]um
    select clear

    set ring_right [expr {$cx + $ring_x + 0.08}]
    set x_bulk [expr {$ring_right + 0.3}]
    set y_bulk [expr {$y_base + 0.25}]
    set offset [expr {$short ? $w / 4.0 : $w / 8.0}]
    set y_drain [expr {$cy + $offset}]
    set y_source [expr {$cy - $offset}]
    set y_gate [expr {$cy + $w / 2.0 + 0.22}]
    set first [expr {$cx - $nf / 2.0 * $pitch}]

    # bulk stack on the ring's lower right corner
    rect metal1 [expr {$ring_right - 0.16}] $y_base [expr {$x_bulk + 0.25}] [expr {$y_base + 0.5}]
    rect metal2 [expr {$x_bulk - 0.25}] $y_base [expr {$x_bulk + 0.25}] [expr {$y_base + 0.5}]
    via via1 $x_bulk $y_bulk 0.2 0.2
    via via2 $x_bulk $y_bulk 0.2 0.2
    hwire metal3 [expr {$x_bulk - 0.25}] [expr {$x_bulk + 0.25}] $y_bulk 0.5

    # source and drain stripes
    set drains {}
    set sources {}
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$first + $k * $pitch}]
        if {$k % 2 == 0} {
            via via2 $x $y_drain 0.2 0.2
            lappend drains $x
        } else {
            via via2 $x $y_source 0.2 0.2
            lappend sources $x
        }
    }

    # gate via on the first finger; the kit's own gate vias sit too close to
    # the stripes' metal2 once the gates are joined, so they are left out
    # (short single gates keep the kit's vias, grown to the metal2 minimum area)
    set x_pad [expr {$first + $pitch / 2.0}]
    if {$short} {
        rect metal2 [expr {$x_pad - 0.1}] [expr {$y_gate - 0.145}] [expr {$x_pad + 0.1}] [expr {$y_gate + 0.7}]
        set y_low [expr {$cy - $w / 2.0 - 0.22}]
        rect metal2 [expr {$x_pad - 0.1}] [expr {$y_low - 0.7}] [expr {$x_pad + 0.1}] [expr {$y_low + 0.145}]
    } else {
        rect metal1 [expr {$x_pad - 0.25}] [expr {$y_gate - 0.11}] [expr {$x_pad + 0.25}] [expr {$y_gate + 0.11}]
        via via1 $x_pad $y_gate 0.2 0.2
        rect metal2 [expr {$x_pad - 0.1}] [expr {$y_gate - 0.15}] [expr {$x_pad + 0.1}] [expr {$y_gate + 0.7}]
    }
    via via2 $x_pad $y_gate 0.2 0.2

    return [dict create top [expr {$cy + $half_y}] bottom [expr {$cy - $half_y}] \
        ring_right $ring_right x_bulk $x_bulk y_bulk $y_bulk \
        drain [list $y_drain $drains] source [list $y_source $sources] \
        gate [list $y_gate [list $x_pad]]]
}

# metal3 strap from a terminal's stripes to x, with a via3 there
proc strap {geometry terminal x} {
    if {$terminal eq "bulk"} {
        set y [dict get $geometry y_bulk]
        set xs [list [dict get $geometry x_bulk]]
    } else {
        lassign [dict get $geometry $terminal] y xs
    }
    set x1 [tcl::mathfunc::min $x {*}$xs]
    set x2 [tcl::mathfunc::max $x {*}$xs]
    hwire metal3 [expr {$x1 - 0.25}] [expr {$x2 + 0.25}] $y
    via via3 $x $y 0.2 0.2
    return $y
}

# ----------------------------------------------------------------------------
# Rows and their tracks
# ----------------------------------------------------------------------------

# drops: net -> list of {x y} metal4 drops waiting for their track
array set drops {}
set cursor 0.0
set row_base 0.0
set row_y 0.0
set row_top 0.0
set row_count 0

proc drop {net x y} {
    global drops
    lappend drops($net) [list $x $y]
}

# a row: resistor band from base, devices from base + band
proc row_begin {base band} {
    global row_base row_y row_top drops
    set row_base $base
    set row_y [expr {$base + $band}]
    set row_top $row_y
    array unset drops
    array set drops {}
}

# MOS in a row; one metal4 drop for each net on its terminals, right of the
# ring, the bulk first
proc mos {name type w l nf drain gate source} {
    global cursor row_y row_top device_margin
    set bulk [expr {$type eq "sg13_lv_pmos" ? "vdd" : "vss"}]
    set geometry [mos_place $name $type $w $l $nf $cursor $row_y]
    if {[dict get $geometry top] > $row_top} { set row_top [dict get $geometry top] }

    set x [dict get $geometry x_bulk]
    set column($bulk) $x
    via via3 $x [dict get $geometry y_bulk] 0.2 0.2
    drop $bulk $x [dict get $geometry y_bulk]
    foreach {terminal net} [list gate $gate source $source drain $drain] {
        if {![info exists column($net)]} {
            set x [expr {$x + 0.7}]
            set column($net) $x
        }
        set y [strap $geometry $terminal $column($net)]
        drop $net $column($net) $y
    }
    set cursor [expr {$x + $device_margin}]
}

# rppd turned along the row in its band, centred on x, ends on metal2 pads
proc res {name w l left right x} {
    global row_base drops
    set end [expr {$l / 2.0 + 0.24}]

    # the end drops must clear every drop column of the row
    set columns {}
    foreach net [array names drops] {
        foreach pin $drops($net) { lappend columns [lindex $pin 0] }
    }
    foreach shift {0 0.2 -0.2 0.4 -0.4 0.6 -0.6 0.8 -0.8 1.0 -1.0 1.2 -1.2 1.4 -1.4 1.6 -1.6} {
        set clear 1
        foreach x_drop [list [expr {$x + $shift - $end - 0.8}] [expr {$x + $shift + $end + 0.8}]] {
            foreach column $columns {
                if {abs($column - $x_drop) < 0.6} { set clear 0 }
            }
        }
        if {$clear} { break }
    }
    if {!$clear} { error "no place for $name clear of the drop columns" }
    set x [expr {$x + $shift}]
    set cy [expr {$row_base + 0.9}]
    box 0 0 0 0
    magic::gencell sg13g2::rppd $name w $w l $l m 1 bar 0 guard 0
    select cell $name
    rotate 90
    lassign [box values] x1 y1 x2 y2
    move to [q [expr {$x - ($x2 - $x1) / 2.0}]]um [q [expr {$cy - ($y2 - $y1) / 2.0}]]um
    select clear

    # the narrow resistor's end pads are grown to the metal2 minimum area
    foreach {net x_end step} [list $left [expr {$x - $end}] -0.8 $right [expr {$x + $end}] 0.8] {
        rect metal2 [expr {$x_end + $step * 0.5}] [expr {$cy - 0.18}] [expr {$x_end - $step * 0.125}] [expr {$cy + 0.18}]
        via via2 $x_end $cy 0.2 0.2
        set x_drop [expr {$x_end + $step}]
        hwire metal3 [expr {$x_end - $step * 0.3}] [expr {$x_drop + $step * 0.3}] $cy
        via via3 $x_drop $cy 0.2 0.2
        drop $net $x_drop $cy
    }
}

# tracks over the row: nets packed into metal5 slots, p and n nets kept at
# least four slots apart where they run side by side, and an integrator
# node's track with two free slots on each side
proc row_end {} {
    global drops row_base row_top row_count risers riser_taps spread_nets integrator_nets

    set nets {}
    foreach net [array names drops] {
        set xs {}
        foreach pin $drops($net) { lappend xs [lindex $pin 0] }
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        set taps {}
        if {[info exists risers($net)]} {
            if {[lsearch -exact $spread_nets $net] >= 0} {
                set taps $risers($net)
            } else {
                foreach x $risers($net) {
                    if {$x >= $x1 && $x <= $x2} { lappend taps $x }
                }
                if {$taps eq {}} {
                    set best {}
                    foreach x $risers($net) {
                        set distance [expr {min(abs($x - $x1), abs($x - $x2))}]
                        if {$best eq {} || $distance < [lindex $best 0]} {
                            set best [list $distance $x]
                        }
                    }
                    set taps [list [lindex $best 1]]
                }
            }
            set x1 [tcl::mathfunc::min $x1 {*}$taps]
            set x2 [tcl::mathfunc::max $x2 {*}$taps]
        }
        lappend nets [list $net [polarity $net] [expr {$x2 - $x1}] $x1 $x2 $taps]
    }

    # p nets low in even rows and high in odd rows, so the tracks that face
    # each other across a row boundary belong to one side
    set first [expr {$row_count % 2 == 0 ? 1 : -1}]
    set ordered {}
    foreach group [list $first 0 [expr {-$first}]] {
        set members {}
        foreach entry $nets {
            if {[lindex $entry 1] == $group} { lappend members $entry }
        }
        lappend ordered {*}[lsort -real -decreasing -index 2 $members]
    }

    array set slots {}
    set used 0
    foreach entry $ordered {
        lassign $entry net sign span x1 x2 taps
        set keep [expr {[lsearch -exact $integrator_nets $net] >= 0}]
        for {set slot 0} {1} {incr slot} {
            set free 1
            for {set near [expr {$slot - 3}]} {$near <= $slot + 3} {incr near} {
                if {![info exists slots($near)]} { continue }
                foreach other $slots($near) {
                    lassign $other other_sign o1 o2 other_keep
                    set overlap [expr {$x1 < $o2 + 1.0 && $o1 < $x2 + 1.0}]
                    if {!$overlap} { continue }
                    if {$near == $slot} { set free 0 }
                    if {$sign != 0 && $other_sign == -$sign} { set free 0 }
                    if {abs($near - $slot) <= 2 && ($keep || $other_keep)} { set free 0 }
                }
            }
            if {$free} { break }
        }
        lappend slots($slot) [list $sign $x1 $x2 $keep]
        if {$slot + 1 > $used} { set used [expr {$slot + 1}] }

        set y [expr {$row_base + 0.5 + $slot * 0.8}]
        foreach pin $drops($net) {
            lassign $pin x y_pin
            metal4_vertical $net $x [expr {min($y_pin, $y) - 0.25}] [expr {max($y_pin, $y) + 0.25}]
            via via4 $x $y 0.2 0.2
        }
        hwire metal5 [expr {$x1 - 0.3}] [expr {$x2 + 0.3}] $y
        foreach x $taps {
            via via4 $x $y 0.2 0.2
            lappend riser_taps([key $net $x]) $y
        }
    }
    incr row_count
    set top_track [expr {$row_base + 0.5 + ($used - 1) * 0.8 + 0.5}]
    return [expr {max($row_top, $top_track) + 0.6}]
}

# ----------------------------------------------------------------------------
# Edge buses
# ----------------------------------------------------------------------------

# x of each side's bus, outside the switch columns worked out below; a
# 2u/0.13u switch is 2.54 um from its left edge to its bulk stack
set switch_width 2.54
set bus_pitch 0.8
set u_outer 62.6
set bus_inner [expr {$inner_edge + $u_outer + 1.75 + 0.85 + $switch_width}]
set index 0
foreach net [lreverse $edge_nets] {
    set offset [expr {$bus_inner + 0.8 + $index * $bus_pitch}]
    add_riser $net [expr {$axis - $offset}]
    add_riser $net [expr {$axis + $offset}]
    set bus($net) $offset
    incr index
}
set x_rows [expr {$axis - $bus_inner + 0.4}]

# ----------------------------------------------------------------------------
# Transconductors, two a row
# ----------------------------------------------------------------------------

# Each unit: tails at the outer end, the input pair in the middle with a
# dummy at each side, and the loads at the inner end, next to the integrator
# risers. The pair is common-centroid: M1, M2, M1 in the left unit of a row
# and M2, M1, M2 in the right one, the middle device with its drain on the
# inner stripe, so each side's output sees the same stripes in every row.
proc gm_unit {name inp inn outp outn cmc mirror} {
    global cursor
    set start $cursor
    if {$mirror} {
        set parts {m6 m5 d2 b2 aa b1 d1 m4 m3}
    } else {
        set parts {m3 m4 d1 a1 bb a2 d2 m5 m6}
    }
    foreach part $parts {
        switch $part {
            m3 { mos ${name}_m3 sg13_lv_nmos 8 2 4 ${name}_s1 ib vss }
            m4 { mos ${name}_m4 sg13_lv_nmos 8 2 4 ${name}_s2 ib vss }
            m5 { mos ${name}_m5 sg13_lv_pmos 4 1 1 $outn $cmc vdd }
            m6 { mos ${name}_m6 sg13_lv_pmos 4 1 1 $outp $cmc vdd }
            d1 { mos ${name}_d1 sg13_lv_nmos 10 1 1 vss vss vss }
            d2 { mos ${name}_d2 sg13_lv_nmos 10 1 1 vss vss vss }
            a1 { mos ${name}_m1a sg13_lv_nmos 10 1 1 $outn $inp ${name}_s1 }
            a2 { mos ${name}_m1b sg13_lv_nmos 10 1 1 $outn $inp ${name}_s1 }
            aa { mos ${name}_m1 sg13_lv_nmos 10 1 2 ${name}_s1 $inp $outn }
            b1 { mos ${name}_m2a sg13_lv_nmos 10 1 1 $outp $inn ${name}_s2 }
            b2 { mos ${name}_m2b sg13_lv_nmos 10 1 1 $outp $inn ${name}_s2 }
            bb { mos ${name}_m2 sg13_lv_nmos 10 1 2 ${name}_s2 $inn $outp }
        }
    }
    set middle [expr {($start + $cursor) / 2.0}]
    if {$mirror} {
        res ${name}_r1 1 56 ${name}_s2 ${name}_s1 $middle
    } else {
        res ${name}_r1 1 56 ${name}_s1 ${name}_s2 $middle
    }
}

proc check_half {limit} {
    global cursor
    if {$cursor > $limit + 0.01} {
        error "row overruns its half: [format %.2f $cursor] > [format %.2f $limit]"
    }
}

set left_limit [expr {$axis - $channel_half}]
set right_start [expr {$axis + $channel_half}]

set gm_rows {
    xin1 inp  inn  v1p  v1n  cm1   xin2 inp  inn  v1p  v1n  cm1
    xin3 inp  inn  v1p  v1n  cm1   xin4 inp  inn  v1p  v1n  cm1
    xin5 inp  inn  v1p  v1n  cm1   xfb  outn outp v1p  v1n  cm1
    xq   v1n  v1p  v1p  v1n  cm1   x12  v1p  v1n  outp outn cm2
}

set base 0.0
foreach {l_name l_inp l_inn l_outp l_outn l_cmc r_name r_inp r_inn r_outp r_outn r_cmc} $gm_rows {
    row_begin $base 2.3
    set cursor $x_rows
    gm_unit $l_name $l_inp $l_inn $l_outp $l_outn $l_cmc 0
    check_half $left_limit
    set cursor $right_start
    gm_unit $r_name $r_inp $r_inn $r_outp $r_outn $r_cmc 1
    check_half [expr {2 * $axis - $x_rows}]
    set base [row_end]
}

# ----------------------------------------------------------------------------
# Common-mode feedback and fc decode
# ----------------------------------------------------------------------------

# one CMFB a row, its n-side sense half left of the axis and its p-side half
# right of it, the sense devices next to the integrator risers
proc cmfb_left {name inn cmc} {
    mos ${name}_m0  sg13_lv_nmos 8 2 1 ib ib vss
    mos ${name}_m7  sg13_lv_nmos 8 2 2 ${name}_sb1 ib vss
    mos ${name}_m8  sg13_lv_nmos 8 2 2 ${name}_sb2 ib vss
    mos ${name}_m6  sg13_lv_nmos 8 1 2 $cmc vcm ${name}_sb2
    mos ${name}_m10 sg13_lv_pmos 4 1 1 ${name}_x ${name}_x vdd
    mos ${name}_m5  sg13_lv_nmos 8 1 2 ${name}_x $inn ${name}_sb1
}

proc cmfb_right {name inp cmc} {
    mos ${name}_m1  sg13_lv_nmos 8 1 2 ${name}_x $inp ${name}_sa1
    mos ${name}_m9  sg13_lv_pmos 4 1 1 $cmc $cmc vdd
    mos ${name}_m2  sg13_lv_nmos 8 1 2 $cmc vcm ${name}_sa2
    mos ${name}_m4  sg13_lv_nmos 8 2 2 ${name}_sa2 ib vss
    mos ${name}_m3  sg13_lv_nmos 8 2 2 ${name}_sa1 ib vss
}

proc cmfb_row {name inp inn cmc decode_left decode_right} {
    global cursor x_rows axis left_limit right_start
    set cursor $x_rows
    foreach device $decode_left { mos {*}$device }
    cmfb_left $name $inn $cmc
    check_half $left_limit
    res ${name}_r2 0.5 60 ${name}_sb1 ${name}_sb2 [expr {($x_rows + $left_limit) / 2.0}]
    set cursor $right_start
    cmfb_right $name $inp $cmc
    foreach device $decode_right { mos {*}$device }
    check_half [expr {2 * $axis - $x_rows}]
    res ${name}_r1 0.5 60 ${name}_sa2 ${name}_sa1 [expr {2 * $axis - ($x_rows + $left_limit) / 2.0}]
}

row_begin $base 2.3
cmfb_row xcm1 v1p v1n cm1 {} {}
set base [row_end]

# fc decode: segment 1 is in for codes 00 to 10, segment 2 for 00 and 01,
# segment 3 for 00 alone
row_begin $base 2.3
cmfb_row xcm2 outp outn cm2 {
    {xd1a sg13_lv_pmos 2 0.13 1 en1 fc_trim1 vdd}
    {xd1b sg13_lv_pmos 2 0.13 1 en1 fc_trim0 vdd}
    {xd1c sg13_lv_nmos 2 0.13 1 en1 fc_trim1 d1}
    {xd1d sg13_lv_nmos 2 0.13 1 d1 fc_trim0 vss}
} {
    {xd2a sg13_lv_pmos 2 0.13 1 en2 fc_trim1 vdd}
    {xd2b sg13_lv_nmos 2 0.13 1 en2 fc_trim1 vss}
    {xd3a sg13_lv_pmos 2 0.13 1 d3 fc_trim1 vdd}
    {xd3b sg13_lv_pmos 2 0.13 1 en3 fc_trim0 d3}
    {xd3c sg13_lv_nmos 2 0.13 1 en3 fc_trim1 vss}
    {xd3d sg13_lv_nmos 2 0.13 1 en3 fc_trim0 vss}
}
set base [row_end]

# ----------------------------------------------------------------------------
# Capacitor arrays
# ----------------------------------------------------------------------------

# 7 um x 7 um units. A run of units on one bottom-plate net shares its
# metal5 plate at a 7.6 um pitch; runs, and rows, are 0.6 um apart. In each
# row the core (bottom plate on vss) sits at the inner end and the row's
# trim segment at the outer end, next to its switch. The top plates of an
# integrator are one metal6 plate; integrator 2's reaches the channel
# through a lane beside integrator 1.
set cap_index 0
set array_y [expr {$base + 3.6}]

proc cap_unit {x y} {
    global cap_index
    box 0 0 0 0
    magic::gencell sg13g2::cap_cmim xc$cap_index w 7 l 7 m 1
    select cell xc$cap_index
    lassign [box values] x1 y1 x2 y2
    move to [q [expr {$x - ($x2 - $x1) / 2.0}]]um [q [expr {$y - ($y2 - $y1) / 2.0}]]um
    select clear
    incr cap_index
}

# row contents from the inner end: {kind count}, kind core, spare or a
# segment number
set cap_rows {
    1 {{core 7}}
    1 {{core 5} {1 2}}
    1 {{core 3} {2 4}}
    1 {{core 2} {3 5}}
    2 {{core 5} {1 3}}
    2 {{core 5} {2 3}}
    2 {{spare 1} {core 3} {3 4}}
}

# x of a distance u from a side's inner edge
proc side_x {sign u} {
    global axis inner_edge
    return [expr {$axis + $sign * ($inner_edge + $u)}]
}

proc side_rect {layer sign u1 u2 y1 y2} {
    set x1 [side_x $sign $u1]
    set x2 [side_x $sign $u2]
    rect $layer [expr {min($x1, $x2)}] $y1 [expr {max($x1, $x2)}] $y2
}

# switch and tie of one segment beside its row's outer end
proc segment_switch {sign side integrator segment u_end yc top} {
    global switch_width bus axis
    set bottom b$integrator$side$segment
    set enable en$segment

    # bottom-plate tab and its drop
    side_rect metal5 $sign [expr {$u_end - 0.1}] [expr {$u_end + 0.8}] [expr {$yc - 0.5}] [expr {$yc + 0.5}]
    set x_tab [side_x $sign [expr {$u_end + 0.45}]]
    via via4 $x_tab $yc 0.2 0.2
    rect metal4 [expr {$x_tab - 0.15}] [expr {$yc - 0.25}] [expr {$x_tab + 0.15}] [expr {$yc + 0.25}]

    # the tie's top-plate stack up to metal6 between the tab and the devices
    set x_stack [side_x $sign [expr {$u_end + 1.75}]]
    if {$sign < 0} {
        set x_left [expr {$x_stack - 0.85 - $switch_width}]
    } else {
        set x_left [expr {$x_stack + 0.85}]
    }
    set switch [mos_place xs$integrator$side$segment sg13_lv_nmos 2 0.13 1 $x_left [expr {$yc - 4.3}]]
    set tie [mos_place xt$integrator$side$segment sg13_lv_pmos 2 0.13 1 $x_left [expr {$yc + 0.35}]]

    set ys {}
    lappend ys [strap $switch drain $x_tab]
    lappend ys [strap $tie drain $x_tab]
    metal4_vertical $bottom $x_tab [expr {min($yc, [tcl::mathfunc::min {*}$ys]) - 0.25}] \
        [expr {max($yc, [tcl::mathfunc::max {*}$ys]) + 0.25}]

    set y_stack [strap $tie source $x_stack]
    set y_via [expr {$y_stack - 0.9}]
    metal4_vertical $top $x_stack [expr {$y_via - 0.25}] [expr {$y_stack + 0.25}]
    via via4 $x_stack $y_via 0.2 0.2
    rect metal5 [expr {$x_stack - 0.6}] [expr {$y_via - 1.5}] [expr {$x_stack + 0.6}] [expr {$y_via + 0.3}]
    via via5 $x_stack [expr {$y_via - 0.9}] 0.62 0.62
    side_rect metal6 $sign [expr {$u_end - 1.6}] [expr {$u_end + 2.8}] \
        [expr {$y_via - 1.9}] [expr {$y_via + 0.1}]

    # gates, sources and bulks out to the edge bus
    foreach {geometry terminal net} [list $switch gate $enable $switch source vss $switch bulk vss \
                                          $tie gate $enable $tie bulk vdd] {
        set x [expr {$axis + $sign * $bus($net)}]
        set y [strap $geometry $terminal $x]
        bus_tap $net $x $y
    }
}

proc bus_tap {net x y} {
    global riser_taps
    lappend riser_taps([key $net $x]) $y
}

proc cap_side {sign side} {
    global cap_rows array_y row_pitch cap_pitch cap_plate axis risers riser_taps
    set top_nets [list 1 v1$side 2 out$side]
    set row 0
    foreach {integrator runs} $cap_rows {
        set yc [expr {$array_y + 4.1 + $row * $row_pitch}]
        set top [dict get $top_nets $integrator]
        set u 0.0
        set plate_first {}
        set plate_last {}
        foreach run $runs {
            lassign $run kind count
            set width [expr {($count - 1) * $cap_pitch + $cap_plate}]
            if {$kind eq "spare"} {
                set width [expr {$count * $cap_pitch - 0.6}]
            } else {
                for {set k 0} {$k < $count} {incr k} {
                    cap_unit [side_x $sign [expr {$u + 4.1 + $k * $cap_pitch}]] $yc
                }
                side_rect metal5 $sign $u [expr {$u + $width}] [expr {$yc - 4.1}] [expr {$yc + 4.1}]
                if {$plate_first eq {}} { set plate_first $u }
                set plate_last [expr {$u + $width}]
                if {$kind eq "core"} {
                    set core_start $u
                } else {
                    segment_switch $sign $side $integrator $kind [expr {$u + $width}] $yc $top
                }
            }
            set u [expr {$u + $width + 0.6}]
        }

        # top plates of the row as one metal6 strip
        side_rect metal6 $sign [expr {$plate_first + 0.8}] [expr {$plate_last - 0.8}] \
            [expr {$yc - 3.3}] [expr {$yc + 3.3}]

        # core plate to the vss riser beside the inner edge
        set x_riser [lindex $risers(vss) [expr {$sign < 0 ? 0 : 1}]]
        side_rect metal5 $sign [expr {$core_start - 0.8}] [expr {$core_start + 0.1}] \
            [expr {$yc - 0.5}] [expr {$yc + 0.5}]
        set x_tab [side_x $sign [expr {$core_start - 0.45}]]
        via via4 $x_tab $yc 0.2 0.2
        if {$core_start > 0.0} {
            hwire metal4 [expr {$x_tab + $sign * 0.25}] $x_riser $yc 0.3
        }
        lappend riser_taps([key vss $x_riser]) $yc
        incr row
    }

    # integrator 1: rows 0 to 3 joined at the inner end, down to the v1 riser
    set y0 [expr {$array_y + 4.1}]
    set y3 [expr {$y0 + 3 * $row_pitch}]
    side_rect metal6 $sign 0.8 2.8 $y0 $y3
    set x_v1 [lindex $risers(v1$side) 0]
    stack_up v1$side $x_v1 [expr {$array_y - 2.6}]
    rect metal6 [expr {$x_v1 - 1.0}] [expr {$array_y - 2.6}] [expr {$x_v1 + 1.0}] [expr {$y0 - 2.0}]

    # integrator 2: rows 4 to 6 joined, then the lane down beside integrator 1
    set y4 [expr {$y0 + 4 * $row_pitch}]
    set y6 [expr {$y0 + 6 * $row_pitch}]
    side_rect metal6 $sign 9.6 11.6 $y4 $y6
    side_rect metal6 $sign -4.6 0.9 [expr {$y4 - 3.3}] [expr {$y4 + 3.3}]
    side_rect metal6 $sign -4.6 -2.2 [expr {$array_y - 2.6}] $y4
    set x_out [lindex $risers(out$side) 0]
    stack_up out$side $x_out [expr {$array_y - 2.6}]
}

# metal4 riser top up to metal6: via4, a metal5 pad and the top via
proc stack_up {net x y} {
    global riser_taps
    via via4 $x $y 0.2 0.2
    rect metal5 [expr {$x - 0.6}] [expr {$y - 0.3}] [expr {$x + 0.6}] [expr {$y + 1.5}]
    via via5 $x [expr {$y + 0.9}] 0.62 0.62
    lappend riser_taps([key $net $x]) $y
}

cap_side -1 n
cap_side 1 p

# ----------------------------------------------------------------------------
# Risers and ports
# ----------------------------------------------------------------------------

foreach net [array names risers] {
    foreach x $risers($net) {
        if {![info exists riser_taps([key $net $x])]} {
            error "riser $net at $x reaches nothing"
        }
        set ys $riser_taps([key $net $x])
        metal4_vertical $net $x [expr {[tcl::mathfunc::min {*}$ys] - 0.5}] \
            [expr {[tcl::mathfunc::max {*}$ys] + 0.5}]
    }
}

# one label a port, and the inner nets that the benches probe or break,
# at the foot of a riser
set index 1
foreach net [concat $ports {v1p v1n cm1 cm2}] {
    set x [lindex $risers($net) 0]
    set y [tcl::mathfunc::min {*}$riser_taps([key $net $x])]
    box [q [expr {$x - 0.15}]]um [q [expr {$y - 0.45}]]um [q [expr {$x + 0.15}]]um [q [expr {$y - 0.15}]]um
    label $net c metal4
    if {[lsearch -exact $ports $net] >= 0} {
        port make $index
        incr index
    }
}

# metal4 verticals of different nets must keep their spacing
set clashes 0
set sorted [lsort -real -index 1 $verticals]
for {set i 0} {$i < [llength $sorted]} {incr i} {
    lassign [lindex $sorted $i] net x y1 y2
    for {set j [expr {$i + 1}]} {$j < [llength $sorted]} {incr j} {
        lassign [lindex $sorted $j] other x_other o1 o2
        if {$x_other - $x >= 0.51} { break }
        if {$other ne $net && $y1 < $o2 + 0.21 && $o1 < $y2 + 0.21} {
            puts "CLASH metal4 $net at $x ($y1..$y2) and $other at $x_other ($o1..$o2)"
            incr clashes
        }
    }
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
puts "amrx_biquad bbox [box values]"
puts "amrx_biquad clashes $clashes"
write_cell amrx_biquad $out_dir
