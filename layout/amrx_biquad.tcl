# ============================================================================
# amrx_biquad.tcl     biquad core layout, Magic device placement
# ============================================================================

# Device rows sit at the bottom, the two capacitor arrays above them, and a
# channel of metal4 risers on the left joins every net that leaves a row.
# Inside a row each terminal has a metal3 strap to a metal4 drop, and every
# drop ends on its net's metal5 track above the row.

set out_dir [file normalize [expr {[info exists ::env(LAYOUT_DIR)] ? $::env(LAYOUT_DIR) : "build/layout"}]]
file mkdir $out_dir
cellname create amrx_biquad
load amrx_biquad
snap internal

source [file join [file dirname [info script]] draw.tcl]

# ----------------------------------------------------------------------------
# Net bookkeeping
# ----------------------------------------------------------------------------

# drops: net -> list of {x ytop} metal4 drops waiting for their track
array set drops {}
set global_nets {vdd vss ib vcm inp inn outp outn v1p v1n cm1 cm2
    fc_trim1 fc_trim0 en1 en2 en3
    b1p1 b1p2 b1p3 b1n1 b1n2 b1n3 b2p1 b2p2 b2p3 b2n1 b2n2 b2n3}
set ports {vdd vss ib vcm inp inn outp outn fc_trim1 fc_trim0}

# riser x positions in the left channel
set channel_left 0.0
set riser_pitch 0.9
set index 0
foreach net $global_nets {
    set riser($net) [expr {$channel_left + 0.6 + $index * $riser_pitch}]
    incr index
}
set channel_right [expr {$channel_left + 0.6 + $index * $riser_pitch + 1.0}]
set riser_low 1e9
set riser_high -1e9
array set riser_taps {}

proc drop {net x y} {
    global drops
    lappend drops($net) [list $x $y]
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

set cursor 0.0
set row_y 0.0
set row_top 0.0

# MOS with its guard ring bottom on the row line; w is per finger
# The ring is the bulk: a via stack on its lower right corner drops to the
# bulk net's track, vss for nmos and vdd for pmos.
proc mos {name type w l nf drain gate source} {
    global cursor row_y row_top
    set pitch [expr {$l + 0.38}]
    set ring_x [expr {$nf / 2.0 * $pitch + 0.51}]
    set ring_y [expr {$w / 2.0 + 0.59}]
    set cx [expr {$cursor + $ring_x + 0.38}]
    set cy [expr {$row_y + $ring_y + 0.08}]
    set bulk [expr {$type eq "sg13_lv_pmos" ? "vdd" : "vss"}]

    set short [expr {$l < 0.5}]
    box 0 0 0 0
    magic::gencell sg13g2::$type $name w $w l $l nf $nf m 1 guard 1 \
        topc 1 botc 1 conn_gates 1 viagate [expr {$short ? 100 : 0}]
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set half_x [expr {($x2 - $x1) / 2.0}]
    set half_y [expr {($y2 - $y1) / 2.0}]
    move to [q [expr {$cx - $half_x}]]um [q [expr {$cy - $half_y}]]um
    select clear
    set top [expr {$cy + $half_y}]
    if {$top > $row_top} { set row_top $top }

    set ring_right [expr {$cx + $ring_x + 0.08}]
    set x_bulk [expr {$ring_right + 0.3}]
    set x_gate [expr {$x_bulk + 0.7}]
    set x_drain [expr {$x_gate + 0.7}]
    set x_source [expr {$x_drain + 0.7}]
    set y_bulk [expr {$row_y + 0.25}]
    set y_drain [expr {$cy + $w / 4.0}]
    set y_source [expr {$cy - $w / 4.0}]
    set y_gate [expr {$cy + $w / 2.0 + 0.22}]
    set first [expr {$cx - $nf / 2.0 * $pitch}]

    # bulk stack
    rect metal1 [expr {$ring_right - 0.16}] $row_y [expr {$x_bulk + 0.25}] [expr {$row_y + 0.5}]
    rect metal2 [expr {$x_bulk - 0.25}] $row_y [expr {$x_bulk + 0.25}] [expr {$row_y + 0.5}]
    via via1 $x_bulk $y_bulk 0.2 0.2
    via via2 $x_bulk $y_bulk 0.2 0.2
    hwire metal3 [expr {$x_bulk - 0.25}] [expr {$x_bulk + 0.25}] $y_bulk 0.5

    # source and drain stripes
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$first + $k * $pitch}]
        via via2 $x [expr {$k % 2 == 0 ? $y_drain : $y_source}] 0.2 0.2
    }
    hwire metal3 [expr {$first - 0.25}] [expr {$x_drain + 0.25}] $y_drain
    hwire metal3 [expr {$first + $pitch - 0.25}] [expr {$x_source + 0.25}] $y_source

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
    hwire metal3 [expr {$x_pad - 0.25}] [expr {$x_gate + 0.25}] $y_gate

    foreach {net x y} [list $bulk $x_bulk $y_bulk $gate $x_gate $y_gate \
                            $drain $x_drain $y_drain $source $x_source $y_source] {
        via via3 $x $y 0.2 0.2
        drop $net $x $y
    }
    set cursor [expr {$x_source + 0.8}]
}

# rppd turned along the row, ends on metal2 pads
proc res {name w l left right} {
    global cursor row_y row_top
    set cursor [expr {$cursor + 1.2}]
    set end [expr {$l / 2.0 + 0.24}]
    set cx [expr {$cursor + $end + 0.4}]
    set cy [expr {$row_y + 0.8}]
    box 0 0 0 0
    magic::gencell sg13g2::rppd $name w $w l $l m 1 bar 0 guard 0
    select cell $name
    rotate 90
    lassign [box values] x1 y1 x2 y2
    move to [q [expr {$cx - ($x2 - $x1) / 2.0}]]um [q [expr {$cy - ($y2 - $y1) / 2.0}]]um
    select clear
    if {$cy + 1.0 > $row_top} { set row_top [expr {$cy + 1.0}] }

    # the narrow resistor's end pads are grown to the metal2 minimum area
    foreach {net x step} [list $left [expr {$cx - $end}] -0.8 $right [expr {$cx + $end}] 0.8] {
        rect metal2 [expr {$x + $step * 0.5}] [expr {$cy - 0.18}] [expr {$x - $step * 0.125}] [expr {$cy + 0.18}]
        via via2 $x $cy 0.2 0.2
        set x_drop [expr {$x + $step}]
        hwire metal3 [expr {$x - $step * 0.3}] [expr {$x_drop + $step * 0.3}] $cy
        via via3 $x_drop $cy 0.2 0.2
        drop $net $x_drop $cy
    }
    set cursor [expr {$cx + $end + 1.6}]
}

# ----------------------------------------------------------------------------
# Rows and their tracks
# ----------------------------------------------------------------------------

proc row_begin {} {
    global cursor row_top row_y channel_right drops ring_prev
    set cursor [expr {$channel_right + 1.0}]
    set row_top $row_y
    array unset drops
    array set drops {}
    unset -nocomplain ring_prev
}

# one metal5 track a net above the row; global nets run on to their riser
proc row_end {} {
    global drops row_y row_top riser global_nets riser_low riser_high riser_taps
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
        if {[lsearch -exact $global_nets $net] >= 0} {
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
# fc trim: decode and segment switches
# ----------------------------------------------------------------------------

row_begin
mos xd1a sg13_lv_pmos 2 0.13 1 en1 fc_trim1 vdd
mos xd1b sg13_lv_pmos 2 0.13 1 en1 fc_trim0 vdd
mos xd2a sg13_lv_pmos 2 0.13 1 en2 fc_trim1 vdd
mos xd3a sg13_lv_pmos 2 0.13 1 d3 fc_trim1 vdd
mos xd3b sg13_lv_pmos 2 0.13 1 en3 fc_trim0 d3
set cursor [expr {$cursor + 1.0}]
mos xd1c sg13_lv_nmos 2 0.13 1 en1 fc_trim1 d1
mos xd1d sg13_lv_nmos 2 0.13 1 d1 fc_trim0 vss
mos xd2b sg13_lv_nmos 2 0.13 1 en2 fc_trim1 vss
mos xd3c sg13_lv_nmos 2 0.13 1 en3 fc_trim1 vss
mos xd3d sg13_lv_nmos 2 0.13 1 en3 fc_trim0 vss
foreach {side} {p n} {
    foreach integrator {1 2} {
        foreach segment {1 2 3} {
            mos xs$integrator$side$segment sg13_lv_nmos 2 0.13 1 \
                b$integrator$side$segment en$segment vss
        }
    }
}
row_end

# ----------------------------------------------------------------------------
# Transconductors, two a row, each mirrored about its resistor
# ----------------------------------------------------------------------------

# unit: input pair gates, outputs, tail and load control
proc gm_unit {name inp inn outp outn cmc} {
    mos ${name}_m5 sg13_lv_pmos 4 1 1 $outn $cmc vdd
    mos ${name}_m1 sg13_lv_nmos 10 1 2 $outn $inp ${name}_s1
    mos ${name}_m3 sg13_lv_nmos 8 2 4 ${name}_s1 ib vss
    res ${name}_r1 1 56 ${name}_s1 ${name}_s2
    mos ${name}_m4 sg13_lv_nmos 8 2 4 ${name}_s2 ib vss
    mos ${name}_m2 sg13_lv_nmos 10 1 2 $outp $inn ${name}_s2
    mos ${name}_m6 sg13_lv_pmos 4 1 1 $outp $cmc vdd
}

# integrator 1 units interleaved over the rows, integrator 2 last
set units {
    xin1 inp  inn  v1p  v1n  cm1
    xfb  outn outp v1p  v1n  cm1
    xin2 inp  inn  v1p  v1n  cm1
    xin3 inp  inn  v1p  v1n  cm1
    xq   v1n  v1p  v1p  v1n  cm1
    xin4 inp  inn  v1p  v1n  cm1
    xin5 inp  inn  v1p  v1n  cm1
    x12  v1p  v1n  outp outn cm2
}
set count 0
foreach {name inp inn outp outn cmc} $units {
    if {$count % 2 == 0} { row_begin }
    gm_unit $name $inp $inn $outp $outn $cmc
    if {$count % 2 == 1} { row_end }
    incr count
}

# ----------------------------------------------------------------------------
# Common-mode feedback, one row each
# ----------------------------------------------------------------------------

proc cmfb_unit {name inp inn cmc} {
    mos ${name}_m10 sg13_lv_pmos 4 1 1 ${name}_x ${name}_x vdd
    mos ${name}_m9  sg13_lv_pmos 4 1 1 $cmc $cmc vdd
    set ::cursor [expr {$::cursor + 1.0}]
    mos ${name}_m1 sg13_lv_nmos 8 1 2 ${name}_x $inp ${name}_sa1
    mos ${name}_m2 sg13_lv_nmos 8 1 2 $cmc vcm ${name}_sa2
    mos ${name}_m3 sg13_lv_nmos 8 2 2 ${name}_sa1 ib vss
    mos ${name}_m4 sg13_lv_nmos 8 2 2 ${name}_sa2 ib vss
    mos ${name}_m0 sg13_lv_nmos 8 2 1 ib ib vss
    mos ${name}_m7 sg13_lv_nmos 8 2 2 ${name}_sb1 ib vss
    mos ${name}_m8 sg13_lv_nmos 8 2 2 ${name}_sb2 ib vss
    mos ${name}_m5 sg13_lv_nmos 8 1 2 ${name}_x $inn ${name}_sb1
    mos ${name}_m6 sg13_lv_nmos 8 1 2 $cmc vcm ${name}_sb2
    res ${name}_r1 0.5 60 ${name}_sa1 ${name}_sa2
    res ${name}_r2 0.5 60 ${name}_sb1 ${name}_sb2
}

row_begin
cmfb_unit xcm1 v1p v1n cm1
row_end
row_begin
cmfb_unit xcm2 outp outn cm2
row_end

# ----------------------------------------------------------------------------
# Integrating capacitor arrays
# ----------------------------------------------------------------------------

# 7 um x 7 um units on a 10 um x 9 um pitch. Columns run p n n p so that both sides
# share one centroid; the outer columns are dummies with both plates on vss,
# and the top and bottom rows are dummies with both plates on their column's
# net. Each unit's bottom plate drops in its left margin to a metal4 line of
# its net under the row, through a tab that keeps Via4 0.81 um off the MiM.
set pitch 9.0
set pitch_x 10.0
set cap_index 0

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

# segment map for one side: column-row position -> bottom net suffix
proc segment_map {columns counts} {
    set centre [expr {($columns - 1) / 2.0}]
    set places {}
    for {set c 0} {$c < $columns} {incr c} {
        for {set r 0} {$r < 2} {incr r} {
            lappend places [list [expr {abs($c - $centre) + 0.01 * $r}] $c $r]
        }
    }
    set places [lsort -real -index 0 $places]
    array set map {}
    set index 0
    foreach {segment units} $counts {
        for {set k 0} {$k < $units} {incr k} {
            lassign [lindex $places $index] distance c r
            set map($c,$r) $segment
            incr index
        }
    }
    for {} {$index < [llength $places]} {incr index} {
        lassign [lindex $places $index] distance c r
        set map($c,$r) 0
    }
    return [array get map]
}

# draws one array; top: nets of p and n, bottom: prefix of the segment nets
proc cap_array {columns p_net n_net prefix counts skip} {
    global row_y pitch pitch_x riser riser_taps channel_right
    set x0 [expr {$channel_right + 6.0}]
    set tracks_y [expr {$row_y + 1.0}]
    set array_y [expr {$tracks_y + 3 * 2.4 + 6.0}]
    array set map [segment_map [expr {$columns / 2}] $counts]

    # top-plate tracks below the array: vss, p, n
    set track(vss) $tracks_y
    set track($p_net) [expr {$tracks_y + 2.4}]
    set track($n_net) [expr {$tracks_y + 4.8}]
    set x_end [expr {$x0 + ($columns + 2) * $pitch_x}]
    foreach net [list vss $p_net $n_net] {
        hwire metal5 [expr {$riser($net) - 0.3}] $x_end $track($net) 1.2
        via via4 $riser($net) $track($net) 0.2 0.2
        lappend riser_taps($net) $track($net)
    }

    set p_column 0
    set n_column 0
    for {set column 0} {$column < $columns + 2} {incr column} {
        set x [expr {$x0 + ($column + 0.5) * $pitch_x}]
        set inner [expr {$column - 1}]
        if {$column == 0 || $column == $columns + 1} {
            set net vss
            set side ""
        } elseif {[lsearch -exact {0 3} [expr {$inner % 4}]] >= 0} {
            set net $p_net
            set side p
            set side_column $p_column
            incr p_column
        } else {
            set net $n_net
            set side n
            set side_column $n_column
            incr n_column
        }

        # four rows: dummy, two active, dummy
        for {set row 0} {$row < 4} {incr row} {
            set y [expr {$array_y + ($row + 0.5) * $pitch}]
            if {$side ne "" && $row > 0 && $row < 3 && \
                    [lsearch -exact $skip "$side,$side_column,[expr {$row - 1}]"] >= 0} {
                continue
            }
            cap_unit $x $y
            if {$side eq "" } {
                continue
            }
            if {$row == 0 || $row == 3} {
                continue
            }
            set segment $map($side_column,[expr {$row - 1}])
            if {$segment == 0} {
                set bottom vss
            } else {
                set bottom $prefix$side$segment
            }
            set line_y [line_y $y $bottom $prefix]
            rect metal5 [expr {$x - 4.85}] [expr {$line_y - 0.25}] [expr {$x - 4.0}] [expr {$line_y + 0.25}]
            via via4 [expr {$x - 4.55}] $line_y 0.2 0.2
        }

        # top plate strip over the column, down to its track
        set y_low [expr {$track($net) - 1.0}]
        set y_high [expr {$array_y + 4 * $pitch + 1.4}]
        vwire metal6 $x $y_low $y_high 2.0
        via via5 $x $track($net) 0.62 0.62

        # plates shorted to the strip: whole outer columns, end rows elsewhere
        if {$side eq ""} {
            rect metal5 [expr {$x - 4.1}] [expr {$array_y + 0.5}] \
                [expr {$x + 4.1}] [expr {$array_y + 4 * $pitch - 0.5}]
        }
        rect metal5 [expr {$x - 0.8}] [expr {$array_y - 1.2}] [expr {$x + 0.8}] [expr {$array_y + 0.6}]
        rect metal5 [expr {$x - 0.8}] [expr {$array_y + 4 * $pitch - 0.6}] \
            [expr {$x + 0.8}] [expr {$array_y + 4 * $pitch + 1.2}]
        via via5 $x [expr {$array_y - 0.5}] 0.62 0.62
        via via5 $x [expr {$array_y + 4 * $pitch + 0.5}] 0.62 0.62
    }

    # bottom-plate lines under the two active rows, out to the risers
    foreach row {1 2} {
        set y [expr {$array_y + ($row + 0.5) * $pitch}]
        foreach bottom [concat vss [lmap segment {1 2 3} {set _ ${prefix}p$segment}] \
                                   [lmap segment {1 2 3} {set _ ${prefix}n$segment}]] {
            set line [line_y $y $bottom $prefix]
            set x_start [expr {$x0 - 1.5 - [line_index $bottom $prefix] * 0.0}]
            hwire metal4 [expr {$x_start - 0.3}] [expr {$x0 + ($columns + 1) * $pitch_x}] $line 0.3
            via via4 $x_start $line 0.2 0.2
            hwire metal5 [expr {$riser($bottom) - 0.3}] [expr {$x_start + 0.3}] $line 0.3
            via via4 $riser($bottom) $line 0.2 0.2
            lappend riser_taps($bottom) $line
        }
    }
    set row_y [expr {$array_y + 4 * $pitch + 4.0}]
}

proc line_index {bottom prefix} {
    return [lsearch -exact [list vss ${prefix}p1 ${prefix}p2 ${prefix}p3 \
                                ${prefix}n1 ${prefix}n2 ${prefix}n3] $bottom]
}

proc line_y {y bottom prefix} {
    return [expr {$y - 2.7 + [line_index $bottom $prefix] * 0.9}]
}

# integrator 1: 28 units a side as 17 core, 2, 4 and 5
cap_array 28 v1p v1n b1 {1 2 2 4 3 5} {}
# integrator 2: 23 units a side as 13 core, 3, 3 and 4; one place a side empty
cap_array 24 outp outn b2 {1 3 2 3 3 4} {p,0,0 n,11,0}

# ----------------------------------------------------------------------------
# Risers and ports
# ----------------------------------------------------------------------------

foreach net $global_nets {
    if {![info exists riser_taps($net)]} {
        error "net $net reaches no row"
    }
    set y1 [tcl::mathfunc::min {*}$riser_taps($net)]
    set y2 [tcl::mathfunc::max {*}$riser_taps($net)]
    if {[lsearch -exact $ports $net] >= 0} {
        set y1 -3.0
    }
    vwire metal4 $riser($net) [expr {$y1 - 0.5}] [expr {$y2 + 0.5}] 0.3
}

set index 1
foreach net $ports {
    box [q [expr {$riser($net) - 0.15}]]um -3.0um [q [expr {$riser($net) + 0.15}]]um -2.6um
    label $net c metal4
    port make $index
    incr index
}

# inner nets the benches probe or break, named in the top cell so that their
# names hold even where the layout no longer matches the schematic
foreach net {v1p v1n cm1 cm2} {
    set y [lindex [lsort -real $riser_taps($net)] 0]
    box [q [expr {$riser($net) - 0.15}]]um [q [expr {$y - 0.4}]]um \
        [q [expr {$riser($net) + 0.15}]]um [q [expr {$y - 0.1}]]um
    label $net c metal4
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
puts "amrx_biquad bbox [box values]"
drc check
drc catchup
foreach {why boxes} [drc listall why] {
    puts "DRC [llength $boxes] $why [lindex $boxes 0]"
}
gds write $out_dir/amrx_biquad.gds
quit -noprompt
