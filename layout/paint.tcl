#-------------------------------------------------------------------------------
# paint.tcl    Painting helpers shared by the layout scripts
#-------------------------------------------------------------------------------

# Every script sources this file, so it is read once. A second reading would
# redefine the procedures that the block namespaces import.
if {[info exists ::paint::loaded]} { return }

namespace eval paint {
    variable loaded 1
    variable dir [file dirname [file normalize [info script]]]
    variable vias
    variable nesting
    if {![info exists vias]} { set vias {} }
    if {![info exists nesting]} { set nesting 0 }
}

#---------------------------------------------------------------- units

# Coordinates are in um, rounded to the 5 nm grid and given in internal units,
# so that no block depends on Magic's snap setting.
proc u {value} {
    return "[expr {round($value / 0.005)}]i"
}

proc rect {layer x1 y1 x2 y2} {
    box [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

#---------------------------------------------------------------- scripts

# Read another script of layout/ for its procedures only
proc paint::include {name} {
    variable dir
    variable nesting
    incr nesting
    uplevel #0 [list source [file join $dir $name]]
    incr nesting -1
}

# Draw the cell and write its GDS, unless the script was included
proc paint::main {cell} {
    variable nesting
    if {$nesting > 0} { return }
    draw_$cell
    load $cell
    gds write $cell.gds
    quit -noprompt
}

#---------------------------------------------------------------- cells

proc paint::start {cell} {
    variable vias
    load $cell
    box -2000um -2000um 2000um 2000um
    select area
    delete
    erase labels
    select clear
    set vias {}
}

# The boundary property is read in the current snap units, so it is set
# with the internal grid selected.
proc paint::finish {width height} {
    select clear
    box 0 0 [u $width] [u $height]
    set saved [snap]
    snap internal
    property FIXED_BBOX [box values]
    snap $saved
}

proc paint::device {name device x y args} {
    box [u $x] [u $y] [u $x] [u $y]
    magic::gencell sky130::$device $name {*}$args
}

proc paint::place {cell x y} {
    box [u $x] [u $y] [u $x] [u $y]
    getcell $cell child 0 0 parent [u $x] [u $y]
}

#---------------------------------------------------------------- wires and vias

proc paint::hwire {layer y x1 x2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc paint::vwire {layer x y1 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# Vias are collected and painted after the wires, because paint of a metal
# over a contact in Magic can replace the contact.
proc paint::via {type x y {w 0.3} {h 0.3}} {
    variable vias
    lappend vias [list $type [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] \
        [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]]
}

proc paint::flush {} {
    variable vias
    foreach item $vias {
        rect {*}$item
    }
    set vias {}
}

# Via stack from metal(low) to metal(high); the m1 pad runs along the column
# or strip it lands on (dir v or h), as via1 needs 0.03 um more one way.
proc paint::stack {x y low high {dir v}} {
    for {set level $low} {$level < $high} {incr level} {
        switch $level {
            1 {
                if {$dir eq "v"} {set px 0.13; set py 0.16} else {set px 0.16; set py 0.13}
                rect metal1 [expr {$x - $px}] [expr {$y - $py}] [expr {$x + $px}] [expr {$y + $py}]
                rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
                rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
            }
            2 {
                rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
                rect metal3 [expr {$x - 0.2}] [expr {$y - 0.35}] [expr {$x + 0.2}] [expr {$y + 0.35}]
                rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
            }
            3 {
                rect metal3 [expr {$x - 0.2}] [expr {$y - 0.35}] [expr {$x + 0.2}] [expr {$y + 0.35}]
                rect metal4 [expr {$x - 0.35}] [expr {$y - 0.2}] [expr {$x + 0.35}] [expr {$y + 0.2}]
                rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
            }
        }
    }
}

#---------------------------------------------------------------- labels

# Pin strip on metal2 (or the layer given), labelled at its centre
proc paint::pin {net x1 y1 x2 y2 {layer metal2}} {
    rect $layer $x1 $y1 $x2 $y2
    label $net FreeSans 0.2um 0 0 0 c $layer
}

# Square port pad around a point
proc paint::port {net layer x y} {
    rect $layer [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    label $net FreeSans 0.2um 0 0 0 c $layer
}

#---------------------------------------------------------------- row blocks

# Helpers of the blocks drawn as rows of devices over a routing channel
namespace eval paint {
    namespace export via1 via2 mcon mos centre half sd point track pack strips
}

proc paint::via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    paint::via via1 $x $y 0.26 0.26
}

proc paint::via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    paint::via via2 $x $y 0.28 0.28
}

proc paint::mcon {x y} {
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    paint::via mcon $x $y 0.17 0.17
}

#---------------------------------------------------------------- devices

# Each device is centred on its guard ring. NMOS gates are contacted on top
# and PMOS gates at the bottom, so that both face the routing channel.
proc paint::mos {name kind w l x y} {
    box 0 0 0 0
    if {[string match nfet* $kind]} {
        magic::gencell sky130::sky130_fd_pr__$kind $name w $w l $l nf 1 topc 1 botc 0
    } else {
        magic::gencell sky130::sky130_fd_pr__$kind $name w $w l $l nf 1 topc 0 botc 1
    }
    centre $name $x $y
}

# Move a placed cell so that its bounding box is centred at (x, y)
proc paint::centre {name x y} {
    select cell $name
    set b [box values]
    set dx [expr {round($x / 0.005) - ([lindex $b 0] + [lindex $b 2]) / 2}]
    set dy [expr {round($y / 0.005) - ([lindex $b 1] + [lindex $b 3]) / 2}]
    move to [expr {[lindex $b 0] + $dx}]i [expr {[lindex $b 1] + $dy}]i
    select clear
}

# Half width of a guard ring
proc paint::half {l} { expr {$l / 2.0 + 0.8} }

# Offset of a source or drain contact from the gate centre
proc paint::sd {l} { expr {$l / 2.0 + 0.145} }

# Channel point of a net, kept once for each x
proc paint::point {net x} {
    upvar 1 points points
    if {![info exists points($net)] || [lsearch -real $points($net) $x] < 0} {
        lappend points($net) $x
    }
}

proc paint::track {net} {
    upvar 1 row row channel channel pitch pitch
    return [expr {$channel + 0.35 + $pitch * $row($net)}]
}

# Channel tracks for the nets that join two or more points, packed from the
# left, lowest track first, with 1 um between the nets on one track. Sets
# row(net) in the caller and returns the number of tracks.
proc paint::pack {pointsvar rowvar} {
    upvar 1 $pointsvar points $rowvar row
    set ends {}
    set order {}
    foreach net [array names points] {
        if {[llength $points($net)] < 2} continue
        lappend order [list [tcl::mathfunc::min {*}$points($net)] $net]
    }
    foreach item [lsort -real -index 0 [lsort -index 1 $order]] {
        lassign $item start net
        set index 0
        while {$index < [llength $ends] && [lindex $ends $index] > $start - 1.0} { incr index }
        set finish [tcl::mathfunc::max {*}$points($net)]
        if {$index == [llength $ends]} { lappend ends $finish } else { lset ends $index $finish }
        set row($net) $index
    }
    return [llength $ends]
}

# Supply strips along the full width, vss at the bottom and vdd at the top,
# labelled at their left ends, after the collected vias are painted
proc paint::strips {width height} {
    rect metal3 0 0 $width 1.6
    rect metal3 0 [expr {$height - 1.6}] $width $height
    paint::flush
    box [u 0.2] [u 0.2] [u 1.4] [u 1.4]
    label vss FreeSans 0.2um 0 0 0 c metal3
    box [u 0.2] [u [expr {$height - 1.4}]] [u 1.4] [u [expr {$height - 0.2}]]
    label vdd FreeSans 0.2um 0 0 0 c metal3
}
