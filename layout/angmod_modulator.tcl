#-------------------------------------------------------------------------------
# angmod_modulator.tcl    Assembly of the whole drawn modulator
#-------------------------------------------------------------------------------
# Run by make layout in build/layout, with Magic's sky130A rc file. Writes the
# GDS and the LEF of the top.

source [file join [file dirname [file normalize [info script]]] paint.tcl]
paint::include angmod_integrator.tcl
paint::include angmod_clockgen.tcl
paint::include angmod_dither.tcl
paint::include angmod_comparator.tcl

namespace eval top {}

#---------------------------------------------------------------- wires

# Metal2 runs vertical and metal3 horizontal between the blocks, with metal4
# over them for the analog nets and the long straps.
proc top::m2 {x y1 y2} { rect metal2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2 }
proc top::m3 {y x1 x2} { rect metal3 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}] }
proc top::m4v {x y1 y2} { rect metal4 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2 }
proc top::m4h {y x1 x2} { rect metal4 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}] }

# Bus via with its metal3 pad along the track, so that tracks 1 um apart
# keep their spacing
proc top::tap {x y} {
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.35}] [expr {$y - 0.2}] [expr {$x + 0.35}] [expr {$y + 0.2}]
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Bus track from a drop on one block to a drop on another
proc top::track {y x1 x2} {
    top::m3 $y [expr {min($x1, $x2) - 0.35}] [expr {max($x1, $x2) + 0.35}]
    top::tap $x1 $y
    top::tap $x2 $y
}

# Metal3 to metal4 on a metal3 shape already drawn
proc top::via3 {x y} {
    rect metal4 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
    rect via3   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

#---------------------------------------------------------------- cell

proc draw_angmod_modulator {} {
    draw_angmod_integrator
    draw_angmod_clockgen
    draw_angmod_dither
    draw_angmod_comparator

    paint::start angmod_modulator
    snap internal

    # Floorplan
    # The integrator keeps its own origin. The clock generator, dither and
    # comparator hang from one row line below it, with the phase and decision
    # bus between, and the dither's and comparator's clocks in a second bus
    # under the row.
    set row        -16.0
    set clockgen_x 0.0
    set dither_x   116.0
    set compare_x  193.0
    set clockgen_y [expr {$row - 17.91}]
    set dither_y   [expr {$row - 21.74}]
    set compare_y  [expr {$row - 28.0}]
    set left       -12.0
    set right      215.0
    set bottom     -52.0
    set top        75.0

    paint::place angmod_integrator 0 0
    paint::place angmod_clockgen   $clockgen_x $clockgen_y
    paint::place angmod_dither     $dither_x   $dither_y
    paint::place angmod_comparator $compare_x  $compare_y

    #------------------------------------------------------------ phase bus
    # Clock generator pins, then the integrator's drops and tracks
    set cg [dict create p1 49.795 p1b 52.145 p1d 54.495 p1db 56.845 \
        p2 59.195 p2b 61.545 p2d 63.895 p2db 66.245]
    dict for {net x} $cg { dict set cg $net [expr {$clockgen_x + $x}] }

    # The integrator's undelayed phases run as metal3 tracks along its
    # bottom edge, so each clock generator pin rises straight to its own.
    # p2 and p2b, which time the summing-node switch, rise side by side.
    foreach {net ytrack} {p1 1.0 p1b 0.0 p2 -1.0 p2b -2.0} {
        set x [dict get $cg $net]
        top::m2 $x $row [expr {$ytrack + 0.2}]
        paint::stack $x $ytrack 2 3
    }

    # Delayed phases and the decision to the switch block's pads
    set pad_y 5.8
    foreach {net xpad ytrack xfrom} [list \
        d    17.8 -3.5  112.6 \
        db   19.0 -4.5  113.4 \
        p1d  6.4  -5.5  [dict get $cg p1d] \
        p1db 7.6  -6.5  [dict get $cg p1db] \
        p2d  15.4 -7.5  [dict get $cg p2d] \
        p2db 16.6 -8.5  [dict get $cg p2db]] {
        top::m2 $xpad [expr {$ytrack - 0.2}] $pad_y
        top::track $ytrack $xpad $xfrom
        if {$net ni {d db}} {
            top::m2 $xfrom $row [expr {$ytrack - 0.2}]
        }
    }

    # p1 and p2 down past the clock generator to the second bus
    set gap {p1 111.0 p2 111.8 d 112.6 db 113.4}
    foreach {net ytrack} {p1 -9.5 p2 -10.5} {
        top::track $ytrack [dict get $cg $net] [dict get $gap $net]
    }

    #------------------------------------------------------------ second bus
    set dither_p1 [expr {$dither_x + 44.69}]
    set dither_p2 [expr {$dither_x + 39.17}]
    set compare_clk [expr {$compare_x + 8.6}]
    set compare_d   [expr {$compare_x + 9.98}]
    set compare_db  [expr {$compare_x + 7.22}]
    set upper {p1 -9.5 p2 -10.5 d -3.5 db -4.5}
    foreach {net ytrack xa xb} [list \
        p1 -45.0 $dither_p1 $compare_clk \
        p2 -46.0 $dither_p2 {} \
        d  -47.0 $compare_d {} \
        db -48.0 $compare_db {}] {
        set xgap [dict get $gap $net]
        top::m2 $xgap [expr {$ytrack - 0.2}] [expr {[dict get $upper $net] + 0.2}]
        top::track $ytrack $xgap $xa
        if {$xb ne {}} {
            top::tap $xb $ytrack
            top::m3 $ytrack $xa $xb
        }
    }
    top::m2 $dither_p1 [expr {-45.0 - 0.2}] $dither_y
    top::m2 $dither_p2 [expr {-46.0 - 0.2}] $dither_y
    top::m2 $compare_clk [expr {-45.0 - 0.2}] $compare_y
    top::m2 $compare_db  [expr {-48.0 - 0.2}] $compare_y
    top::m2 $compare_d   $bottom $compare_y

    #------------------------------------------------------------ comparator inputs
    # Each input rises past the CMFB on metal4 and drops onto its own metal3
    # jog column between the OTA and the CMFB. inn turns above inp and drops
    # on the left of it, so the two never cross.
    set compare_inp [expr {$compare_x + 7.635}]
    set compare_inn [expr {$compare_x + 9.565}]
    foreach {net xpin yturn xdrop ydrop} [list \
        outp $compare_inp 59.8 162.0 47.0 \
        outn $compare_inn 61.0 161.0 33.0] {
        set ylift [expr {$row + 0.65}]
        rect metal3 [expr {$xpin - 0.2}] [expr {$row - 0.3}] [expr {$xpin + 0.2}] [expr {$ylift + 0.35}]
        paint::stack $xpin $ylift 3 4
        top::m4v $xpin $ylift [expr {$yturn + 0.2}]
        top::m4h $yturn [expr {$xdrop - 0.2}] [expr {$xpin + 0.2}]
        top::m4v $xdrop $ydrop [expr {$yturn + 0.2}]
        top::via3 $xdrop $ydrop
        label $net FreeSans 0.2um 0 0 0 c metal4
    }

    #------------------------------------------------------------ summing nodes
    # Each summing-node stub meets its OTA input in metal2 across the gap
    # between the array and the OTA.
    foreach {sum ysum yota} {sum_p 47.41 48.355 sum_n 32.59 31.645} {
        rect metal2 103.85 [expr {min($ysum, $yota) - 0.15}] 104.15 [expr {max($ysum, $yota) + 0.15}]
        rect metal2 103.85 [expr {$yota - 0.15}] 107.7 [expr {$yota + 0.15}]
    }

    # The dither's plates reach the joins on metal4, with a grounded strip
    # between the two, which lands on the integrator's vss rail.
    foreach {net xpin yturn xup yup} [list \
        sum_n [expr {$dither_x + 1.645}] -14.2 105.0 31.645 \
        sum_p [expr {$dither_x + 7.145}] -13.0 106.8 48.355] {
        top::m4v $xpin $row [expr {$yturn + 0.2}]
        top::m4h $yturn [expr {$xup - 0.2}] [expr {$xpin + 0.2}]
        top::m4v $xup [expr {$yturn - 0.2}] $yup
        paint::stack $xup $yup 2 4
        label $net FreeSans 0.2um 0 0 0 c metal4
    }
    rect metal4 105.75 -12.4 106.05 31.0
    top::via3 105.9 4.0

    #------------------------------------------------------------ CMFB to OTA
    # cmc climbs on metal3 beside the OTA's edge and crosses to cmfb above the
    # ibias column's end.
    paint::stack 157.9 28.5 2 3
    rect metal3 157.7 28.5 158.1 40.8
    top::m3 40.6 157.7 163.4
    rect metal2 163.0 40.45 163.4 40.75
    rect metal3 163.0 40.4 163.4 40.8
    rect via2 163.06 40.46 163.34 40.74

    #------------------------------------------------------------ references to the dither
    # Both references run below the clock generator's lower edge, refp just
    # under it and refn further down, so that neither crosses the phase-2
    # chain that switches as p2 opens with a bottom plate on a reference.
    # refp rises to its pin 1.5 um out from the dither's edge, clear of its
    # plates.
    foreach {net yint ydither yrun xstrap xdrop} [list \
        refp 47.93 [expr {$dither_y + 15.35}] [expr {$clockgen_y - 0.7}] -10.0 \
            [expr {$dither_x - 1.5}] \
        refn 32.07 [expr {$dither_y + 2.1}] [expr {$dither_y + 2.1}] -11.0 \
            [expr {$dither_x - 0.5}]] {
        paint::stack $xstrap $yint 2 4
        top::m4v $xstrap [expr {$yrun - 0.2}] [expr {$yint + 0.35}]
        top::m4h $yrun [expr {$xstrap - 0.2}] [expr {$xdrop + 0.2}]
        top::m4v $xdrop [expr {min($yrun, $ydither) - 0.2}] [expr {max($yrun, $ydither) + 0.2}]
        paint::stack $xdrop $ydither 2 4
        rect metal2 [expr {$xdrop - 0.2}] [expr {$ydither - 0.15}] [expr {$dither_x + 0.4}] \
            [expr {$ydither + 0.15}]
    }

    #------------------------------------------------------------ supplies
    # vdd: the row's strips joined into one rail, and a strap up the left
    # side to the integrator's rail
    set vdd_low  [expr {$row - 1.6}]
    rect metal3 -8.6 $vdd_low [expr {$dither_x + 64.34}] $row
    rect metal3 [expr {$dither_x + 64.0}] $vdd_low [expr {$compare_x + 0.5}] [expr {$compare_y + 27.1}]
    rect metal3 -8.6 $vdd_low -7.0 73.8
    rect metal3 -8.6 72.2 0.0 73.8

    # vss: the clock generator's and dither's strips stepped down to the
    # comparator's, and a strap up the right side to the integrator's rail
    set cg_vss [expr {$clockgen_y + 1.6}]
    set di_vss [expr {$dither_y + 1.6}]
    set cp_vss [expr {$compare_y + 1.6}]
    rect metal3 110.0 $clockgen_y 114.8 $cg_vss
    rect metal3 114.0 $dither_y 114.8 $cg_vss
    rect metal3 114.0 $dither_y [expr {$dither_x + 0.2}] [expr {$di_vss - 0.25}]
    rect metal3 180.0 $dither_y 182.3 $di_vss
    rect metal3 181.5 $compare_y 182.3 $di_vss
    rect metal3 181.5 $compare_y $compare_x $cp_vss
    rect metal3 210.0 $compare_y 213.6 $cp_vss
    rect metal3 212.0 $compare_y 213.6 4.8
    rect metal3 198.0 3.2 213.6 4.8

    #------------------------------------------------------------ ports
    foreach {net y} {inp 49.13 refp 47.93 vcm 40.0 refn 32.07 inn 30.87} {
        set x1 [expr {$net eq "vcm" ? -2.0 : 0.3}]
        rect metal2 $left [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
        rect metal2 $left [expr {$y - 0.3}] [expr {$left + 0.6}] [expr {$y + 0.3}]
        top::export $net metal2
    }
    set clk_y [expr {$clockgen_y + 6.78}]
    rect metal2 $left [expr {$clk_y - 0.15}] [expr {$clockgen_x + 0.4}] [expr {$clk_y + 0.15}]
    rect metal2 $left [expr {$clk_y - 0.3}] [expr {$left + 0.6}] [expr {$clk_y + 0.3}]
    top::export clk metal2

    # ibias leaves the ibias column on metal4, between the OTA and the CMFB
    paint::stack 160.0 25.6 3 4
    top::m4v 160.0 25.6 $top
    rect metal4 159.7 [expr {$top - 0.6}] 160.3 $top
    top::export ibias metal4

    rect metal2 [expr {$compare_d - 0.3}] $bottom [expr {$compare_d + 0.3}] [expr {$bottom + 0.6}]
    top::export bit metal2
    rect metal3 -8.6 73.8 -7.0 $top
    rect metal3 -8.6 [expr {$top - 1.6}] -7.0 $top
    top::export vdd metal3
    rect metal3 212.0 $bottom 213.6 $compare_y
    rect metal3 212.0 $bottom 213.6 [expr {$bottom + 1.6}]
    top::export vss metal3

    # db, which the benches probe
    box [u 30.0] [u -4.5] [u 30.0] [u -4.5]
    label db FreeSans 0.2um 0 0 0 c metal3

    select clear
    box [u $left] [u $bottom] [u $right] [u $top]
    set saved [snap]
    snap internal
    property FIXED_BBOX [box values]
    snap $saved
}

# Ports in the schematic's order, with their LEF direction and use
set top::order {
    vdd inout power  vss inout ground  clk input signal
    inp input signal  inn input signal  refp input signal  refn input signal
    vcm input signal  ibias input signal  bit output signal
}

# Label a port on the shape under the box and number it
proc top::export {net layer} {
    label $net FreeSans 0.2um 0 0 0 c $layer
    set index 1
    foreach {name class use} $::top::order {
        if {$name eq $net} { break }
        incr index
    }
    # Magic's port command fails inside a procedure, so it runs at the
    # global level.
    uplevel #0 [list port make $index]
    uplevel #0 [list port class $class]
    uplevel #0 [list port use $use]
}

# The LEF goes with the GDS
# Magic obstructs a layer only as far as its own shapes reach, and met5 has
# none, so every routing layer is painted as obstruction over the whole
# outline after the GDS is written. A strap or fill shape over the summing
# nodes and Ci plates, which float in phase 1, would add charge that the
# loop does not shape.
proc top::write {} {
    load angmod_modulator
    select top cell
    snap internal
    box values {*}[property FIXED_BBOX]
    foreach layer {obsm1 obsm2 obsm3 obsm4 obsm5} {
        tech unlock $layer
        paint $layer
    }
    lef write angmod_modulator.lef -hide -pinonly
}

if {$paint::nesting == 0} {
    draw_angmod_modulator
    load angmod_modulator
    gds write angmod_modulator.gds
    top::write
    quit -noprompt
}
