# ============================================================================
# amrx_sense.tcl      sense amplifier layout, Magic device placement
# ============================================================================

# Rows of devices are stacked from the code decoder at the bottom to the bias
# at the top, with the feedback string between the switches and the input
# pair, and the output devices beside their Miller capacitors. Inside a row
# each terminal has a metal3 strap to a metal4 drop, every drop ends on its
# net's metal5 track above the row, and nets that leave a row run on metal4
# risers in a channel on the left.

set out_dir [file normalize [expr {[info exists ::env(LAYOUT_DIR)] ? $::env(LAYOUT_DIR) : "build/layout"}]]
file mkdir $out_dir
cellname create amrx_sense
load amrx_sense
snap internal

source [file join [file dirname [info script]] draw.tcl]

set ports {vdd vss ib amm_p amm_n tap fb out gain_trim1 gain_trim0}
set probes {inn gp gn t01}

# ----------------------------------------------------------------------------
# Net bookkeeping
# ----------------------------------------------------------------------------

# The script runs the floor plan twice. The first pass only records which
# nets each row touches, so that every net met in two rows, and every port,
# gets a riser before anything is drawn.
set dry 1
set row_index 0
array set row_nets {}
array set drops {}

proc drop {net x y} {
    global drops dry row_index row_nets
    if {$dry} {
        lappend row_nets($net) $row_index
        return
    }
    lappend drops($net) [list $x $y]
}

proc place {cell x y} {
    select cell $cell
    lassign [box values] x1 y1 x2 y2
    move to [q [expr {$x - ($x2 - $x1) / 2.0}]]um [q [expr {$y - ($y2 - $y1) / 2.0}]]um
    select clear
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

set cursor 0.0
set row_y 0.0
set row_top 0.0

# MOS with its guard ring bottom on the row line; w is per finger and the
# ring is the bulk, vss or vdd unless a bulk net is given
proc mos {name type w l nf drain gate source {bulk ""}} {
    global cursor row_y row_top dry
    if {$bulk eq ""} {
        set bulk [expr {$type eq "sg13_lv_pmos" ? "vdd" : "vss"}]
    }
    set pitch [expr {$l + 0.38}]
    set ring_x [expr {$nf / 2.0 * $pitch + 0.51}]
    set ring_y [expr {$w / 2.0 + 0.59}]
    set cx [expr {$cursor + $ring_x + 0.38}]
    set cy [expr {$row_y + $ring_y + 0.08}]
    set short [expr {$l < 0.5}]
    set kit_vias [expr {$short && $w >= 1.0}]

    set ring_right [expr {$cx + $ring_x + 0.08}]
    set x_bulk [expr {$ring_right + 0.3}]
    set x_gate [expr {$x_bulk + 0.7}]
    set x_drain [expr {$x_gate + 0.7}]
    set x_source [expr {$x_drain + 0.7}]
    set y_bulk [expr {$row_y + 0.25}]
    set y_gate [expr {$cy + $w / 2.0 + 0.22}]
    set first [expr {$cx - $nf / 2.0 * $pitch}]
    set x_pad [expr {$first + $pitch / 2.0}]

    # Narrow fingers leave no room for two 0.4 um straps over the channel:
    # 1 um fingers get 0.2 um straps, and a 0.5 um finger takes its source out
    # on metal2 beside the drain strap. Their gate strap moves up the pad.
    if {$w >= 2.0} {
        set strap 0.4
        set y_drain [expr {$cy + $w / 4.0}]
        set y_source [expr {$cy - $w / 4.0}]
        set y_gate_strap $y_gate
    } elseif {$w >= 1.0} {
        set strap 0.2
        set y_drain [expr {$cy + 0.215}]
        set y_source [expr {$cy - 0.215}]
        set y_gate_strap [expr {$y_gate + 0.45}]
    } else {
        set strap 0.2
        set y_drain [expr {$cy - 0.03}]
        set y_source $y_drain
        set y_gate_strap [expr {$y_gate + 0.45}]
    }

    foreach {net x y} [list $bulk $x_bulk $y_bulk $gate $x_gate $y_gate_strap \
                            $drain $x_drain $y_drain $source $x_source $y_source] {
        drop $net $x $y
    }
    set cursor [expr {$x_source + 0.8}]
    if {$dry} {
        return
    }

    set stripe_vias [expr {$w >= 1.0 ? 100 : 0}]
    box 0 0 0 0
    magic::gencell sg13g2::$type $name w $w l $l nf $nf m 1 guard 1 \
        topc 1 botc 1 conn_gates 1 viagate [expr {$kit_vias ? 100 : 0}] \
        viasrc $stripe_vias viadrn $stripe_vias
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set half_y [expr {($y2 - $y1) / 2.0}]
    place $name $cx $cy
    set top [expr {$cy + $half_y}]
    if {$top > $row_top} { set row_top $top }

    # bulk stack
    rect metal1 [expr {$ring_right - 0.16}] $row_y [expr {$x_bulk + 0.25}] [expr {$row_y + 0.5}]
    rect metal2 [expr {$x_bulk - 0.25}] $row_y [expr {$x_bulk + 0.25}] [expr {$row_y + 0.5}]
    via via1 $x_bulk $y_bulk 0.2 0.2
    via via2 $x_bulk $y_bulk 0.2 0.2
    hwire metal3 [expr {$x_bulk - 0.25}] [expr {$x_bulk + 0.25}] $y_bulk 0.5

    # source and drain stripes
    if {$w >= 1.0} {
        for {set k 0} {$k <= $nf} {incr k} {
            set x [expr {$first + $k * $pitch}]
            via via2 $x [expr {$k % 2 == 0 ? $y_drain : $y_source}] 0.2 0.2
        }
        hwire metal3 [expr {$first - 0.15}] [expr {$x_drain + 0.25}] $y_drain $strap
        hwire metal3 [expr {$first + $pitch - 0.15}] [expr {$x_source + 0.25}] $y_source $strap
    } else {
        # 0.5 um finger: own Via1 low on each stripe, clear of the gate pad
        set y $y_drain
        via via1 $first $y 0.2 0.2
        via via1 [expr {$first + $pitch}] $y 0.2 0.2
        hwire metal2 [expr {$first - 0.6}] [expr {$first + 0.15}] $y 0.2
        via via2 $first $y 0.2 0.2
        hwire metal3 [expr {$first - 0.15}] [expr {$x_drain + 0.2}] $y $strap
        hwire metal3 [expr {$x_drain - 0.2}] [expr {$x_drain + 0.2}] $y 0.4
        hwire metal2 [expr {$first + $pitch - 0.15}] [expr {$x_source + 0.2}] $y 0.2
        rect metal2 [expr {$x_source - 0.2}] [expr {$y - 0.2}] [expr {$x_source + 0.2}] [expr {$y + 0.2}]
        via via2 $x_source $y 0.2 0.2
        hwire metal3 [expr {$x_source - 0.2}] [expr {$x_source + 0.2}] $y 0.4
    }

    # gate via on the first finger; the kit's own gate vias sit too close to
    # the stripes' metal2 once the gates are joined, so they are left out
    # (short gates keep the kit's vias, grown to the metal2 minimum area,
    # except on 0.5 um fingers, where they crowd the stripes' Via1)
    if {$kit_vias} {
        rect metal2 [expr {$x_pad - 0.1}] [expr {$y_gate - 0.145}] [expr {$x_pad + 0.1}] [expr {$y_gate + 0.7}]
        set y_low [expr {$cy - $w / 2.0 - 0.22}]
        rect metal2 [expr {$x_pad - 0.1}] [expr {$y_low - 0.7}] [expr {$x_pad + 0.1}] [expr {$y_low + 0.145}]
    } else {
        rect metal1 [expr {$x_pad - 0.25}] [expr {$y_gate - 0.11}] [expr {$x_pad + 0.25}] [expr {$y_gate + 0.11}]
        via via1 $x_pad $y_gate 0.2 0.2
        if {$w >= 1.0} {
            rect metal2 [expr {$x_pad - 0.1}] [expr {$y_gate - 0.15}] [expr {$x_pad + 0.1}] [expr {$y_gate + 0.7}]
        } else {
            rect metal2 [expr {$x_pad - 0.145}] [expr {$y_gate - 0.1}] [expr {$x_pad + 0.145}] [expr {$y_gate + 0.7}]
        }
        set y_low [expr {$cy - $w / 2.0 - 0.22}]
        rect metal1 [expr {$x_pad - 0.25}] [expr {$y_low - 0.11}] [expr {$x_pad + 0.25}] [expr {$y_low + 0.11}]
    }
    via via2 $x_pad $y_gate_strap 0.2 0.2
    hwire metal3 [expr {$x_pad - 0.25}] [expr {$x_gate + 0.25}] $y_gate_strap

    foreach {x y} [list $x_bulk $y_bulk $x_gate $y_gate_strap $x_drain $y_drain $x_source $y_source] {
        via via3 $x $y 0.2 0.2
    }
}

# dummy transistor, every terminal on the bulk net
proc dummy {name type w l} {
    set rail [expr {$type eq "sg13_lv_pmos" ? "vdd" : "vss"}]
    mos $name $type $w $l 1 $rail $rail $rail
}

# rppd turned along the row, ends on metal2 pads
proc res {name w l left right} {
    global cursor row_y row_top dry
    set cursor [expr {$cursor + 1.2}]
    set end [expr {$l / 2.0 + 0.24}]
    set cx [expr {$cursor + $end + 0.4}]
    set cy [expr {$row_y + 0.8}]
    foreach {net x step} [list $left [expr {$cx - $end}] -0.8 $right [expr {$cx + $end}] 0.8] {
        drop $net [expr {$x + $step}] $cy
    }
    set cursor [expr {$cx + $end + 1.6}]
    if {$dry} {
        return
    }

    box 0 0 0 0
    magic::gencell sg13g2::rppd $name w $w l $l m 1 bar 0 guard 0
    select cell $name
    rotate 90
    place $name $cx $cy
    if {$cy + 1.0 > $row_top} { set row_top [expr {$cy + 1.0}] }

    # the narrow resistor's end pads are grown to the metal2 minimum area
    foreach {net x step} [list $left [expr {$cx - $end}] -0.8 $right [expr {$cx + $end}] 0.8] {
        rect metal2 [expr {$x + $step * 0.5}] [expr {$cy - 0.18}] [expr {$x - $step * 0.125}] [expr {$cy + 0.18}]
        via via2 $x $cy 0.2 0.2
        set x_drop [expr {$x + $step}]
        hwire metal3 [expr {$x - $step * 0.3}] [expr {$x_drop + $step * 0.3}] $cy
        via via3 $x_drop $cy 0.2 0.2
    }
}

# MiM capacitor; top plate up on TopMetal1 to a pad above, bottom plate out
# through a metal5 tab on the right, with each Via4 kept off the MiM
proc cap {name w l top bottom} {
    global cursor row_y row_top dry
    set x0 [expr {$cursor + 0.6}]
    set y0 [expr {$row_y + 0.6}]
    set x1 [expr {$x0 + $w + 1.2}]
    set y1 [expr {$y0 + $l + 1.2}]
    set cx [expr {($x0 + $x1) / 2.0}]
    set cy [expr {($y0 + $y1) / 2.0}]
    set y_pad [expr {$y1 + 1.6}]
    set x_tab [expr {$x1 + 0.8}]
    drop $top $cx [expr {$y_pad + 0.9}]
    drop $bottom $x_tab $cy
    set cursor [expr {$x1 + 2.6}]
    if {$dry} {
        return
    }

    box 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name w $w l $l m 1
    place $name $cx $cy
    set top_y [expr {$y_pad + 1.4}]
    if {$top_y > $row_top} { set row_top $top_y }

    vwire metal6 $cx $cy [expr {$y_pad + 0.8}] 2.0
    via via5 $cx $y_pad 0.62 0.62
    rect metal5 [expr {$cx - 0.4}] [expr {$y_pad - 0.4}] [expr {$cx + 0.4}] [expr {$y_pad + 1.15}]
    via via4 $cx [expr {$y_pad + 0.9}] 0.2 0.2

    rect metal5 [expr {$x1 - 0.2}] [expr {$cy - 0.5}] [expr {$x_tab + 0.4}] [expr {$cy + 0.5}]
    via via4 $x_tab $cy 0.2 0.2
}

# ----------------------------------------------------------------------------
# Feedback string
# ----------------------------------------------------------------------------

# Units stand upright at a 3 um pitch. Neighbours that share a net at the same
# end are joined by a metal2 bridge, so a series chain is a meander and a
# parallel group is bridged at both ends. A net that leaves the strip, or
# lies in more than one bridged run, drops from each run to its track.
set unit_pitch 3.0

# units: list of {name top bottom}; a name of "-" is a dummy on vss
proc strip {units outside} {
    global cursor row_y row_top dry unit_pitch
    set x0 [expr {$cursor + 0.8}]
    set y0 [expr {$row_y + 0.8}]
    set count [llength $units]

    # runs of equal nets along each end
    foreach side {top bottom} index {1 2} {
        set runs($side) {}
        set start 0
        for {set k 1} {$k <= $count} {incr k} {
            set net [lindex $units $start $index]
            if {$k == $count || [lindex $units $k $index] ne $net} {
                lappend runs($side) [list $net $start [expr {$k - 1}]]
                set start $k
            }
        }
    }
    foreach side {top bottom} {
        foreach run $runs($side) {
            lassign $run net first last
            incr seen($net)
        }
    }

    # head centres: top 2.32 um and bottom 0.19 um above the cell origin
    foreach side {top bottom} y_head [list [expr {$y0 + 2.32}] [expr {$y0 + 0.19}]] \
            offset {0.6 1.4} {
        foreach run $runs($side) {
            lassign $run net first last
            set x_first [expr {$x0 + $first * $unit_pitch}]
            set x_last [expr {$x0 + $last * $unit_pitch}]
            if {$seen($net) > 1 || [lsearch -exact $outside $net] >= 0} {
                set x_drop [expr {$x_first + $offset}]
                drop $net $x_drop $y_head
                if {!$dry} {
                    via via2 $x_drop $y_head 0.2 0.2
                    hwire metal3 [expr {$x_drop - 0.25}] [expr {$x_drop + 0.25}] $y_head 0.4
                    via via3 $x_drop $y_head 0.2 0.2
                }
            }
            if {!$dry && $last > $first} {
                rect metal2 [expr {$x_first + 1.0}] [expr {$y_head - 0.185}] \
                    [expr {$x_last + 1.0}] [expr {$y_head + 0.185}]
            }
        }
    }
    set cursor [expr {$x0 + $count * $unit_pitch}]
    if {$dry} {
        return
    }

    set index 0
    foreach unit $units {
        lassign $unit name top bottom
        if {$name eq "-"} {
            set name rdummy_${row_y}_$index
            regsub -all {\.} $name {_} name
        }
        box 0 0 0 0
        magic::gencell sg13g2::rppd $name w 2 l 1.65 m 1 bar 0 guard 0
        select cell $name
        move to [q [expr {$x0 + $index * $unit_pitch}]]um [q $y0]um
        select clear
        incr index
    }
    set top_y [expr {$y0 + 2.51 + 0.4}]
    if {$top_y > $row_top} { set row_top $top_y }
}

# meander units of a series chain through nodes; side is the end that holds
# the first node
proc chain {prefix nodes side} {
    set units {}
    set count [expr {[llength $nodes] - 1}]
    for {set k 0} {$k < $count} {incr k} {
        set a [lindex $nodes $k]
        set b [lindex $nodes [expr {$k + 1}]]
        set name ${prefix}_[expr {$count - 1 - $k}]
        if {($k % 2 == 0) == ($side eq "top")} {
            lappend units [list $name $a $b]
        } else {
            lappend units [list $name $b $a]
        }
    }
    return $units
}

proc series_nodes {from prefix count to} {
    set nodes [list $from]
    for {set k [expr {$count - 1}]} {$k >= 0} {incr k -1} {
        lappend nodes ${prefix}_$k
    }
    lappend nodes $to
    return $nodes
}

# ----------------------------------------------------------------------------
# Rows, tracks and risers
# ----------------------------------------------------------------------------

set channel_left 0.0
set riser_pitch 0.9

proc row_begin {} {
    global cursor row_top row_y channel_right drops row_index dry
    incr row_index
    set cursor [expr {$dry ? 0.0 : $channel_right + 1.0}]
    set row_top [expr {$row_y + 1.0}]
    array unset drops
    array set drops {}
}

# one metal5 track a net above the row; riser nets run on to their riser
proc row_end {} {
    global drops row_y row_top riser riser_nets riser_taps dry
    if {$dry} {
        return
    }
    set y [expr {$row_top + 1.2}]
    foreach net [lsort [array names drops]] {
        set xs {}
        foreach pin $drops($net) {
            lassign $pin x y_pin
            vwire metal4 $x [expr {$y_pin - 0.25}] [expr {$y + 0.25}] 0.3
            via via4 $x $y 0.2 0.2
            lappend xs $x
        }
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        if {[lsearch -exact $riser_nets $net] >= 0} {
            set x1 $riser($net)
            via via4 $x1 $y 0.2 0.2
            lappend riser_taps($net) $y
        }
        hwire metal5 [expr {$x1 - 0.3}] [expr {$x2 + 0.3}] $y
        set y [expr {$y + 0.8}]
    }
    set row_y [expr {$y + 1.0}]
}

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------

proc floor_plan {} {
    global cursor

    # code decoder
    row_begin
    mos xmd1p sg13_lv_pmos 1 0.13 1 trim1_n gain_trim1 vdd
    mos xmd1n sg13_lv_nmos 0.5 0.13 1 trim1_n gain_trim1 vss
    mos xmd0p sg13_lv_pmos 1 0.13 1 trim0_n gain_trim0 vdd
    mos xmd0n sg13_lv_nmos 0.5 0.13 1 trim0_n gain_trim0 vss
    mos xmn00pa sg13_lv_pmos 1 0.13 1 np00 gain_trim1 vdd
    mos xmn00pb sg13_lv_pmos 1 0.13 1 sel00 gain_trim0 np00
    mos xmn00na sg13_lv_nmos 0.5 0.13 1 sel00 gain_trim1 vss
    mos xmn00nb sg13_lv_nmos 0.5 0.13 1 sel00 gain_trim0 vss
    mos xmd00p sg13_lv_pmos 1 0.13 1 sel00_n sel00 vdd
    mos xmd00n sg13_lv_nmos 0.5 0.13 1 sel00_n sel00 vss
    mos xmn01pa sg13_lv_pmos 1 0.13 1 np01 gain_trim1 vdd
    mos xmn01pb sg13_lv_pmos 1 0.13 1 sel01 trim0_n np01
    mos xmn01na sg13_lv_nmos 0.5 0.13 1 sel01 gain_trim1 vss
    mos xmn01nb sg13_lv_nmos 0.5 0.13 1 sel01 trim0_n vss
    mos xmn10pa sg13_lv_pmos 1 0.13 1 np10 trim1_n vdd
    mos xmn10pb sg13_lv_pmos 1 0.13 1 sel10 gain_trim0 np10
    mos xmn10na sg13_lv_nmos 0.5 0.13 1 sel10 trim1_n vss
    mos xmn10nb sg13_lv_nmos 0.5 0.13 1 sel10 gain_trim0 vss
    row_end

    row_begin
    mos xmn11pa sg13_lv_pmos 1 0.13 1 np11 trim1_n vdd
    mos xmn11pb sg13_lv_pmos 1 0.13 1 sel11 trim0_n np11
    mos xmn11na sg13_lv_nmos 0.5 0.13 1 sel11 trim1_n vss
    mos xmn11nb sg13_lv_nmos 0.5 0.13 1 sel11 trim0_n vss
    mos xmd11p sg13_lv_pmos 1 0.13 1 sel11_n sel11 vdd
    mos xmd11n sg13_lv_nmos 0.5 0.13 1 sel11_n sel11 vss
    mos xmd10p sg13_lv_pmos 1 0.13 1 sel10_n sel10 vdd
    mos xmd10n sg13_lv_nmos 0.5 0.13 1 sel10_n sel10 vss
    row_end

    # servo tap select
    row_begin
    mos xmtan sg13_lv_nmos 10 0.13 1 tap trim1_n t01
    mos xmtap sg13_lv_pmos 10 0.13 4 tap gain_trim1 t01
    mos xmtbn sg13_lv_nmos 10 0.13 1 tap sel10 t10
    mos xmtbp sg13_lv_pmos 10 0.13 4 tap sel10_n t10
    mos xmtcn sg13_lv_nmos 10 0.13 1 tap sel11 t11
    mos xmtcp sg13_lv_pmos 10 0.13 4 tap sel11_n t11
    row_end

    # feedback string, amm_n end up to fb
    set units [list [list - vss vss]]
    set units [concat $units [chain rf1c [series_nodes t11 rf1c 15 g00m] top]]
    foreach k {2 1 0} {
        lappend units [list rs5_$k g00m g00]
    }
    lappend units [list rs4a g01m g00]
    lappend units [list rs4b g01m g01]
    lappend units [list rs4c_0 rs4c g01]
    lappend units [list rs4c_1 rs4c g01m]
    lappend units [list rs3a_1 g01 g10m]
    lappend units [list rs3a_0 g01 g10m]
    lappend units [list rs3b g10 g10m]
    lappend units [list rs3c_0 g10 rs3c]
    lappend units [list rs3c_1 g10m rs3c]
    lappend units [list rs2a g10 g11]
    lappend units [list rs2b_0 rs2b_0 g11]
    lappend units [list rs2b_1 rs2b_0 rs2b_1]
    lappend units [list rs2b_2 rs2b_2 rs2b_1]
    lappend units [list rs2b_3 rs2b_2 rs2b_3]
    lappend units [list rs2b_4 g10 rs2b_3]
    lappend units [list rs1_1 g11 rs1]
    lappend units [list rs1_0 amm_n rs1]
    lappend units [list - vss vss]
    row_begin
    strip $units {vss t11 g00 g01 g10 g11 amm_n}
    row_end

    row_begin
    strip [concat [list [list - vss vss]] \
               [chain rf1a [series_nodes t01 rf1a 14 t10] top] \
               [chain rf1b [series_nodes t10 rf1b 17 t11] bottom] \
               [list [list - vss vss]]] {vss t01 t10 t11}
    row_end

    row_begin
    strip [concat [list [list - vss vss]] [chain rf2 [series_nodes fb rf2 24 t01] top] \
               [list [list - vss vss]]] {vss fb t01}
    row_end

    # Input pair in common centroid over three rows, tail beside it. The gain
    # switches open the first row, which keeps inn inside the pair rows.
    foreach pattern {{2 1 1 2} {1 2 2 1} {2 1 1 2}} row {0 1 2} {
        row_begin
        if {$row == 0} {
            mos xms00 sg13_lv_nmos 10 0.13 1 g00 sel00 inn
            mos xms01 sg13_lv_nmos 10 0.13 1 g01 sel01 inn
            mos xms10 sg13_lv_nmos 10 0.13 1 g10 sel10 inn
            mos xms11 sg13_lv_nmos 10 0.13 1 g11 sel11 inn
            set cursor [expr {$cursor + 1.0}]
        }
        dummy xdp${row}a sg13_lv_pmos 10 1
        foreach side $pattern {
            incr count($side)
            if {$side == 2} {
                mos xm2_$count($side) sg13_lv_pmos 10 1 5 fl inn cs
            } else {
                mos xm1_$count($side) sg13_lv_pmos 10 1 5 fr amm_p cs
            }
        }
        dummy xdp${row}b sg13_lv_pmos 10 1
        set cursor [expr {$cursor + 1.0}]
        mos xm3_$row sg13_lv_pmos 5 1 9 cs vbp vdd
        row_end
    }

    # fold sinks and cascodes, halves interleaved
    row_begin
    dummy xdn0a sg13_lv_nmos 10 2
    mos xm4l_0 sg13_lv_nmos 10 2 8 fl vbn vss
    mos xm4r_0 sg13_lv_nmos 10 2 8 fr vbn vss
    mos xm4r_1 sg13_lv_nmos 10 2 8 fr vbn vss
    mos xm4l_1 sg13_lv_nmos 10 2 8 fl vbn vss
    dummy xdn0b sg13_lv_nmos 10 2
    row_end

    row_begin
    mos xm5l_0 sg13_lv_nmos 10 0.5 2 sl vbn2 fl
    mos xm5r_0 sg13_lv_nmos 10 0.5 2 gn vbn2 fr
    mos xm5r_1 sg13_lv_nmos 10 0.5 2 gn vbn2 fr
    mos xm5l_1 sg13_lv_nmos 10 0.5 2 sl vbn2 fl
    set cursor [expr {$cursor + 1.0}]
    mos xm9 sg13_lv_nmos 2 0.5 2 dl vabn sl
    mos xm11 sg13_lv_nmos 2 0.5 2 gp vabn gn
    set cursor [expr {$cursor + 1.0}]

    # mirror and its cascodes
    mos xm6l_0 sg13_lv_pmos 10 0.5 1 pl dl vdd
    mos xm6r_0 sg13_lv_pmos 10 0.5 1 pr dl vdd
    mos xm6r_1 sg13_lv_pmos 10 0.5 1 pr dl vdd
    mos xm6l_1 sg13_lv_pmos 10 0.5 1 pl dl vdd
    set cursor [expr {$cursor + 1.0}]
    mos xm7l_0 sg13_lv_pmos 10 0.5 2 dl vbpc pl
    mos xm7r_0 sg13_lv_pmos 10 0.5 2 gp vbpc pr
    mos xm7r_1 sg13_lv_pmos 10 0.5 2 gp vbpc pr
    mos xm7l_1 sg13_lv_pmos 10 0.5 2 dl vbpc pl
    row_end

    # class-AB control, each in its own well, and the output devices under
    # their Miller capacitors
    row_begin
    mos xm8 sg13_lv_pmos 10 0.5 8 sl vabp dl dl
    set cursor [expr {$cursor + 1.0}]
    mos xm10 sg13_lv_pmos 10 0.5 8 gn vabp gp gp
    set cursor [expr {$cursor + 1.0}]
    mos xm12 sg13_lv_pmos 4 0.3 12 out gp vdd
    mos xm13 sg13_lv_nmos 1 0.3 6 out gn vss
    row_end

    # Miller capacitors and their switches
    row_begin
    cap xcc1 13.6 13.6 gp out
    cap xcc1a 10.3 10.35 c1a out
    cap xcc1b 8.7 8.7 c1b out
    cap xcc1c 8.7 8.7 c1c out
    cap xcc2c 8.7 8.7 c2c out
    cap xcc2b 8.7 8.7 c2b out
    cap xcc2a 10.3 10.35 c2a out
    cap xcc2 13.6 13.6 gn out
    row_end

    row_begin
    mos xmt1an sg13_lv_nmos 10 0.13 1 gp trim1_n c1a
    mos xmt1ap sg13_lv_pmos 10 0.13 2 c1a gain_trim1 gp
    mos xmt1bn sg13_lv_nmos 10 0.13 1 gp sel11_n c1b
    mos xmt1bp sg13_lv_pmos 10 0.13 2 c1b sel11 gp
    mos xmt1cn sg13_lv_nmos 10 0.13 1 gp sel00 c1c
    mos xmt1cp sg13_lv_pmos 10 0.13 2 c1c sel00_n gp
    mos xmt2cp sg13_lv_pmos 10 0.13 2 c2c sel00_n gn
    mos xmt2cn sg13_lv_nmos 10 0.13 1 gn sel00 c2c
    mos xmt2bp sg13_lv_pmos 10 0.13 2 c2b sel11 gn
    mos xmt2bn sg13_lv_nmos 10 0.13 1 gn sel11_n c2b
    mos xmt2ap sg13_lv_pmos 10 0.13 2 c2a gain_trim1 gn
    mos xmt2an sg13_lv_nmos 10 0.13 1 gn trim1_n c2a
    set cursor [expr {$cursor + 1.0}]
    mos xmh1a sg13_lv_nmos 0.5 0.13 1 c1a gain_trim1 out
    mos xmh1b sg13_lv_nmos 0.5 0.13 1 c1b sel11 out
    mos xmh1c sg13_lv_nmos 0.5 0.13 1 c1c sel00_n out
    mos xmh2c sg13_lv_nmos 0.5 0.13 1 c2c sel00_n out
    mos xmh2b sg13_lv_nmos 0.5 0.13 1 c2b sel11 out
    mos xmh2a sg13_lv_nmos 0.5 0.13 1 c2a gain_trim1 out
    row_end

    # bias
    row_begin
    mos xmb0 sg13_lv_nmos 10 2 1 ib ib vss
    mos xmb1 sg13_lv_nmos 10 2 1 vbp ib vss
    mos xmb5 sg13_lv_nmos 10 2 1 vbpc ib vss
    mos xmb12 sg13_lv_nmos 10 2 1 vabp ib vss
    mos xmb14 sg13_lv_nmos 10 2 1 vbn vbn vss
    mos xmb4 sg13_lv_nmos 10 0.5 1 vbn2 vbn2 nr1
    mos xmb8 sg13_lv_nmos 2 0.5 1 vabn vabn rnm
    mos xmb9 sg13_lv_nmos 1 0.3 1 rnm rnm vss
    set cursor [expr {$cursor + 1.0}]
    mos xmb2 sg13_lv_pmos 5 1 1 vbp vbp vdd
    mos xmb3 sg13_lv_pmos 5 1 1 vbn2 vbp vdd
    mos xmb13 sg13_lv_pmos 5 1 1 vbn vbp vdd
    mos xmb7 sg13_lv_pmos 5 1 1 vabn vbp vdd
    mos xmb6 sg13_lv_pmos 10 0.5 1 vbpc vbpc pr1
    mos xmb10 sg13_lv_pmos 4 0.3 2 rpm rpm vdd
    set cursor [expr {$cursor + 1.0}]
    mos xmb11 sg13_lv_pmos 10 0.5 4 vabp vabp rpm rpm
    row_end

    row_begin
    res xrb1 1 72.8 nr1 vss
    row_end

    row_begin
    res xrb2 1 84.3 vdd pr1
    row_end
}

# first pass: nets of each row
floor_plan
set riser_nets $ports
foreach net [lsort [array names row_nets]] {
    if {[llength [lsort -unique $row_nets($net)]] > 1 && [lsearch -exact $riser_nets $net] < 0} {
        lappend riser_nets $net
    }
}
foreach net $ports {
    if {![info exists row_nets($net)]} {
        error "port $net reaches no row"
    }
}

# riser x positions in the left channel
set index 0
foreach net $riser_nets {
    set riser($net) [expr {$channel_left + 0.6 + $index * $riser_pitch}]
    incr index
}
set channel_right [expr {$channel_left + 0.6 + $index * $riser_pitch + 1.0}]
array set riser_taps {}

# second pass: draw
set dry 0
set row_index 0
set row_y 0.0
floor_plan

foreach net $riser_nets {
    set y1 [tcl::mathfunc::min {*}$riser_taps($net)]
    set y2 [tcl::mathfunc::max {*}$riser_taps($net)]
    vwire metal4 $riser($net) [expr {$y1 - 0.5}] [expr {$y2 + 0.5}] 0.3
}

# ----------------------------------------------------------------------------
# Ports and probed nets
# ----------------------------------------------------------------------------

# each label sits on its riser just below the riser's lowest track
proc riser_label {net} {
    global riser riser_taps
    set y [lindex [lsort -real $riser_taps($net)] 0]
    box [q [expr {$riser($net) - 0.15}]]um [q [expr {$y - 0.4}]]um \
        [q [expr {$riser($net) + 0.15}]]um [q [expr {$y - 0.1}]]um
    label $net c metal4
}

set index 1
foreach net $ports {
    riser_label $net
    port make $index
    incr index
}

foreach net $probes {
    riser_label $net
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
puts "amrx_sense bbox [box values] risers [llength $riser_nets]"
write_cell amrx_sense $out_dir
