# ============================================================================
# draw.tcl            Magic drawing primitives shared by the layouts
# ============================================================================

proc q {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}

# one cut, metal enclosures from the straps around it
proc via {type x y {wide 0.2} {high 0.29}} {
    rect $type [expr {$x - $wide / 2}] [expr {$y - $high / 2}] \
        [expr {$x + $wide / 2}] [expr {$y + $high / 2}]
}

proc hwire {layer x1 x2 y {width 0.4}} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    rect $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
}

proc vwire {layer x y1 y2 {width 0.4}} {
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

# Magic's own DRC count in the log, then the GDS; the kit's deck in signoff
# is the one that judges
proc write_cell {cell out_dir} {
    select top cell
    drc check
    drc catchup
    foreach {why boxes} [drc listall why] {
        puts "DRC [llength $boxes] $why [lrange $boxes 0 3]"
    }
    gds write $out_dir/$cell.gds
    quit -noprompt
}
