#-------------------------------------------------------------------------------
# paint.tcl    Painting helpers shared by the layout scripts
#-------------------------------------------------------------------------------

namespace eval paint {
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
