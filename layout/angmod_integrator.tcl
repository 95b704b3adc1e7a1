#-------------------------------------------------------------------------------
# angmod_integrator.tcl    Assembly of the drawn integrator core
#-------------------------------------------------------------------------------
# Run by make layout in build/layout, with Magic's sky130A rc file.

source [file join [file dirname [file normalize [info script]]] paint.tcl]
paint::include int_sw.tcl
paint::include int_caps.tcl
paint::include int_ota.tcl

namespace eval integrator {}

proc integrator::via2 {x y} {
    rect metal2 [expr {$x - 0.2}]  [expr {$y - 0.15}] [expr {$x + 0.2}]  [expr {$y + 0.15}]
    rect metal3 [expr {$x - 0.2}]  [expr {$y - 0.2}]  [expr {$x + 0.2}]  [expr {$y + 0.2}]
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Horizontal metal2, vertical metal3
proc integrator::hwire {y x1 x2} {
    rect metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

proc integrator::vwire {x y1 y2} {
    rect metal3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
}

proc integrator::jog {x1 y1 xcolumn y2 x2} {
    hwire $y1 $x1 $xcolumn
    via2 $xcolumn $y1
    vwire $xcolumn $y1 $y2
    via2 $xcolumn $y2
    hwire $y2 $xcolumn $x2
}

# The blocks share one horizontal axis of symmetry, with the positive half above.
proc draw_angmod_integrator {} {
    namespace eval integrator {
        set axis     40.0
        set sw_x     0.0
        set sw_y     [expr {$axis - 33.08}]
        set caps_x   40.2
        set caps_y   [expr {$axis - 24.65}]
        set ota_x    108.86
        set ota_y    [expr {$axis - 30.0}]
        set cm_x     163.86
        set cm_y     [expr {$axis - 8.8}]
    }
    upvar #0 integrator::axis axis
    foreach name {sw_x sw_y caps_x caps_y ota_x ota_y cm_x cm_y} { upvar #0 integrator::$name $name }

    draw_int_sw
    draw_int_caps
    draw_int_ota
    draw_int_cmfb

    load angmod_integrator
    snap internal
    box 0 0 0 0
    select top cell
    delete

    #---------------------------------------------------------------- blocks
    paint::place int_sw   $sw_x   $sw_y
    paint::place int_caps $caps_x $caps_y
    paint::place int_ota  $ota_x  $ota_y
    paint::place int_cmfb $cm_x   $cm_y

    #---------------------------------------------------------------- sampler to array
    set left  [expr {$sw_x + 33.4}]
    set right [expr {$caps_x + 0.5}]
    # Each net turns up its own column, the top plate's leftmost, so that no
    # two jogs cross and the bottom plate never meets the summing node.
    foreach {column sw_pin caps_pin} {
        35.7 42.81 40.31
        37.2 41.61 37.575
        38.7 39.21 32.06
    } {
        integrator::jog $left [expr {$sw_y + $sw_pin}] $column [expr {$caps_y + $caps_pin}] $right
        integrator::jog $left [expr {2 * $axis - $sw_y - $sw_pin}] $column \
            [expr {2 * $axis - $caps_y - $caps_pin}] $right
    }

    #---------------------------------------------------------------- array to OTA
    set left   [expr {$caps_x + 62.07}]
    set right  [expr {$ota_x + 0.8}]
    set column 106.0
    integrator::jog $left [expr {$caps_y + 38.675}] $column [expr {$ota_y + 40.0}] $right
    integrator::jog $left [expr {2 * $axis - $caps_y - 38.675}] $column \
        [expr {2 * $axis - $ota_y - 40.0}] $right

    #---------------------------------------------------------------- split loop ports
    # The summing nodes and the OTA inputs meet only in the level above, so
    # each gets a short stub into the gap, where that level joins them.
    foreach {net x1 x2 y} [list \
        sum_p $left  104.0 [expr {$caps_y + 32.06}] \
        sum_n $left  104.0 [expr {$caps_y + 17.24}] \
        ota_p $right 107.7 [expr {$ota_y + 38.355}] \
        ota_n $right 107.7 [expr {$ota_y + 21.645}]] {
        integrator::hwire $y $x1 $x2
        paint::port $net metal2 $x2 $y
    }
    set cmc_y [expr {$ota_y + 18.5}]
    integrator::hwire $cmc_y [expr {$ota_x + 48.2}] [expr {$ota_x + 50.5}]
    paint::port cmc metal2 [expr {$ota_x + 50.5}] $cmc_y

    #---------------------------------------------------------------- OTA to CMFB
    set left  [expr {$ota_x + 48.2}]
    set right [expr {$cm_x + 0.5}]
    integrator::jog $left [expr {$ota_y + 40.0}] 162.0 [expr {$cm_y + 12.8}] $right
    integrator::jog $left [expr {$ota_y + 20.0}] 161.0 [expr {$cm_y + 4.8}]  $right
    integrator::jog $left [expr {$ota_y + 15.0}] 160.0 [expr {$cm_y + 8.2}]  $right
    set cmfb_y [expr {$cm_y + 9.4}]
    integrator::hwire $cmfb_y 163.0 $right
    paint::port cmfb  metal2 163.0 $cmfb_y
    paint::port ibias metal3 160.0 [expr {$ota_y + 20.0}]
    paint::port outp  metal3 106.0 [expr {$axis + 12.0}]
    paint::port outn  metal3 106.0 [expr {$axis - 12.0}]

    #---------------------------------------------------------------- inputs
    foreach {net y} {inp 42.21 refp 41.01 refn 25.15 inn 23.95} {
        paint::port $net metal2 0.3 [expr {$sw_y + $y}]
    }

    #---------------------------------------------------------------- supplies
    set right_end [expr {$cm_x + 34.7}]
    rect metal3 0.0 72.2 $right_end 73.8
    rect metal3 0.0 3.2  $right_end 4.8
    paint::port vdd metal3 1.0 73.0
    paint::port vss metal3 1.0 4.0

    # Each strip reaches its rail through a metal2 tab outside the block, so
    # that no rail metal3 comes near the blocks' own metal3 or MIM plates.
    set sw_top  [expr {$sw_y + 52.0}]
    set ota_top [expr {$ota_y + 60.0}]
    set cm_top  [expr {$cm_y + 17.6}]
    foreach {x strip edge} [list \
        5.0                    [expr {$sw_y + 51.2}]   $sw_top \
        17.0                   [expr {$sw_y + 51.2}]   $sw_top \
        29.0                   [expr {$sw_y + 51.2}]   $sw_top \
        [expr {$ota_x + 5.0}]  [expr {$ota_y + 59.1}]  $ota_top \
        [expr {$ota_x + 24.5}] [expr {$ota_y + 59.1}]  $ota_top \
        [expr {$ota_x + 44.0}] [expr {$ota_y + 59.1}]  $ota_top \
        [expr {$cm_x + 5.0}]   [expr {$cm_y + 16.9}]   $cm_top \
        [expr {$cm_x + 17.35}] [expr {$cm_y + 16.9}]   $cm_top \
        [expr {$cm_x + 30.0}]  [expr {$cm_y + 16.9}]   $cm_top] {
        rect metal2 [expr {$x - 0.3}] $strip [expr {$x + 0.3}] [expr {$edge + 1.5}]
        integrator::via2 $x [expr {$edge + 1.2}]
        integrator::vwire $x [expr {$edge + 1.2}] 72.2
    }
    foreach {x strip edge} [list \
        22.0                   [expr {$sw_y + 0.8}]    $sw_y \
        31.0                   [expr {$sw_y + 0.8}]    $sw_y \
        [expr {$caps_x + 10.0}] [expr {$caps_y + 0.5}] $caps_y \
        [expr {$caps_x + 43.0}] [expr {$caps_y + 0.5}] $caps_y \
        [expr {$ota_x + 5.0}]  [expr {$ota_y + 0.9}]   $ota_y \
        [expr {$ota_x + 24.5}] [expr {$ota_y + 0.9}]   $ota_y \
        [expr {$ota_x + 44.0}] [expr {$ota_y + 0.9}]   $ota_y \
        [expr {$cm_x + 33.75}] [expr {$cm_y + 0.7}]    $cm_y] {
        rect metal2 [expr {$x - 0.3}] [expr {$edge - 1.5}] [expr {$x + 0.3}] $strip
        integrator::via2 $x [expr {$edge - 1.2}]
        integrator::vwire $x 4.8 [expr {$edge - 1.2}]
    }

    #---------------------------------------------------------------- clock bus
    set pin_y [expr {$sw_y + 0.8}]
    foreach {net x} {p1d 6.4 p1db 7.6 p2d 15.4 p2db 16.6 d 17.8 db 19.0} {
        rect metal2 [expr {$x - 0.15}] 5.8 [expr {$x + 0.15}] $pin_y
        paint::port $net metal2 $x 5.8
    }
    set cm_pin_y [expr {$cm_y + 0.7}]
    foreach {net x cm_pin track} {p1 4.0 29.7 1.0 p1b 5.2 30.9 0.0 p2 8.8 27.3 -1.0 p2b 10.0 28.5 -2.0} {
        set x_cm [expr {$cm_x + $cm_pin}]
        foreach {xdrop ytop} [list $x $pin_y $x_cm $cm_pin_y] {
            rect metal2 [expr {$xdrop - 0.15}] $track [expr {$xdrop + 0.15}] $ytop
            integrator::via2 $xdrop $track
        }
        rect metal3 [expr {$x - 0.2}] [expr {$track - 0.2}] [expr {$x_cm + 0.2}] [expr {$track + 0.2}]
        paint::port $net metal3 [expr {$x + 1.0}] $track
    }
    set vcm_y [expr {$sw_y + 33.08}]
    integrator::hwire $vcm_y -2.0 0.8
    integrator::via2 -2.0 $vcm_y
    integrator::vwire -2.0 1.8 $vcm_y
    set x_cm [expr {$cm_x + 32.1}]
    rect metal3 -2.2 1.8 [expr {$x_cm + 0.2}] 2.2
    rect metal2 [expr {$x_cm - 0.15}] 2.0 [expr {$x_cm + 0.15}] $cm_pin_y
    integrator::via2 $x_cm 2.0
    paint::port vcm metal2 -1.0 $vcm_y
}

paint::main angmod_integrator
