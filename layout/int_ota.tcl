#-------------------------------------------------------------------------------
# int_ota.tcl    Folded-cascode OTA of the integrator
#-------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] paint.tcl]

namespace eval ota {}

#------------------------------------------------------------- Helpers

# Offsets of a generated device: source/drain column, gate strip, guard ring
proc ota::sd {l} { expr {$l / 2.0 + 0.145} }
proc ota::gy {kind w} { expr {$w / 2.0 + ([string match pfet* $kind] ? 0.32 : 0.275)} }
proc ota::ring {l} { expr {$l / 2.0 + 0.715} }

# Place one guarded device centred at (x, y)
proc ota::device {name kind w l x y} {
    set dy [expr {$w / 2.0 + ([string match pfet* $kind] ? 0.83 : 0.785)}]
    set corner [format %.3fum [expr {$x - [ota::ring $l]}]]
    set base [format %.3fum [expr {$y - $dy}]]
    box $corner $base $corner $base
    magic::gencell sky130::sky130_fd_pr__$kind $name w $w l $l nf 1
}

# Local-interconnect strap from the left column to the guard ring
proc ota::bridge {l x y} {
    rect locali [expr {$x - [ota::ring $l] - 0.085}] [expr {$y - 0.2}] \
        [expr {$x - [ota::sd $l] + 0.085}] [expr {$y + 0.2}]
}

# Gate spine over the channel, joining the top and bottom gate strips
proc ota::spine {kind w x y1 y2} {
    set reach [expr {[ota::gy $kind $w] + 0.1}]
    paint::vwire metal1 $x [expr {$y1 - $reach}] [expr {$y2 + $reach}] 0.2
}

# Dummy: drain, source and gate tied in metal1, source strapped to the ring
proc ota::dummy {kind w l x y} {
    set sd [ota::sd $l]
    paint::hwire metal1 $y [expr {$x - $sd}] [expr {$x + $sd}] 0.2
    ota::spine $kind $w $x $y $y
    ota::bridge $l $x $y
}

# Column of unit devices on one rail. Units are listed bottom up as
# {instance drain} pairs; slots maps each drain net to its metal3 offset.
proc ota::column {kind w l x y0 pitch units slots rail} {
    set sd [ota::sd $l]
    set live {}
    set k 0
    foreach {name net} $units {
        set y [expr {$y0 + $k * $pitch}]
        ota::device $name $kind $w $l $x $y
        ota::bridge $l $x $y
        paint::stack [expr {$x - $sd}] $y 1 3
        if {$net eq "dummy"} {
            ota::dummy $kind $w $l $x $y
        } else {
            set slot [expr {$x + [dict get $slots $net]}]
            paint::stack [expr {$x + $sd}] $y 1 2
            paint::hwire metal2 $y $slot [expr {$x + $sd}]
            paint::stack $slot $y 2 3
            lappend live $y
        }
        incr k
    }
    set top [expr {$y0 + ($k - 1) * $pitch}]
    ota::spine $kind $w $x [lindex $live 0] [lindex $live end]
    paint::vwire metal3 [expr {$x - $sd}] $y0 $rail
    paint::stack [expr {$x - $sd}] $rail 2 3
    dict for {net offset} $slots {
        paint::vwire metal3 [expr {$x + $offset}] $y0 $top
    }
}

#------------------------------------------------------------- Block

proc draw_int_ota {} {
    # Start empty even when a stale int_ota.mag was loaded
    load int_ota
    box -10um -10um 70um 70um
    select area
    delete
    erase labels
    select clear

    set width  49.0
    set height 60.0
    set mid    30.0

    # Input quad with dummies
    # Rows bottom up r0..r3, columns c0..c3; the live quad sits in the middle.
    set cx {2.815 5.245 7.675 10.105}
    set ry {}
    foreach r {-1.5 -0.5 0.5 1.5} {lappend ry [expr {$mid + $r * 5.57}]}
    lassign $cx c0 c1 c2 c3
    lassign $ry r0 r1 r2 r3
    set live [list 1 2 XMIP1  2 2 XMIN1  1 1 XMIN2  2 1 XMIP2]
    set count 0
    for {set r 0} {$r < 4} {incr r} {
        for {set c 0} {$c < 4} {incr c} {
            set name ""
            foreach {lc lr ln} $live {
                if {$lc == $c && $lr == $r} {set name $ln}
            }
            set x [lindex $cx $c]
            set y [lindex $ry $r]
            if {$name eq ""} {
                ota::device DQ[incr count] nfet_01v8_lvt 4 1 $x $y
                ota::dummy nfet_01v8_lvt 4 1 $x $y
            } else {
                ota::device $name nfet_01v8_lvt 4 1 $x $y
            }
        }
    }

    # quad sources to tail
    set tail 6.46
    foreach y [list [expr {$r2 - 1.0}] [expr {$r1 + 1.0}]] {
        paint::stack [expr {$c1 - 0.645}] $y 1 2
        paint::stack [expr {$c2 - 0.645}] $y 1 2
        paint::hwire metal2 $y [expr {$c1 - 0.645}] [expr {$c2 - 0.645}]
        paint::stack $tail $y 2 3
    }
    paint::vwire metal3 $tail [expr {$r1 + 1.0}] [expr {$r2 - 1.0}]
    paint::stack $tail $mid 3 4

    # quad drains: XMIP1, XMIN1, XMIN2, XMIP2
    set foldp 9.6
    set foldn 10.4
    foreach {c y line} [list $c1 [expr {$r2 + 1.0}] $foldp  $c2 $r2 $foldn \
                             $c1 [expr {$r1 - 1.0}] $foldn  $c2 $r1 $foldp] {
        set xd [expr {$c + 0.645}]
        paint::stack $xd $y 1 2
        paint::hwire metal2 $y $xd $line
        paint::stack $line $y 2 3
    }
    paint::vwire metal3 $foldp $r1 36.5
    paint::stack $foldp 36.5 3 4
    paint::vwire metal3 $foldn 23.5 $r2
    paint::stack $foldn 23.5 3 4

    # quad gates
    set top    [expr {$r2 + 2.275}]
    set middle [expr {$r1 + 2.275}]
    set bottom [expr {$r1 - 2.275}]
    paint::stack $c1 $top 1 3 h
    paint::stack $c2 $top 1 3 h
    paint::stack [expr {$c1 + 0.2}] $middle 1 2 h
    paint::hwire metal2 $middle [expr {$c1 + 0.2}] $c2
    paint::stack $c2 $middle 2 3
    paint::stack [expr {$c2 - 0.2}] $bottom 1 2 h
    paint::hwire metal2 $bottom [expr {$c2 - 0.2}] $c1
    paint::stack $c1 $bottom 2 3
    paint::vwire metal3 $c1 $bottom $r3
    paint::vwire metal3 $c2 $r0 $top

    # quad ring to vss through a corner dummy
    set xs [expr {$c3 - 0.645}]
    paint::stack $xs [expr {$r0 - 1.0}] 1 3
    paint::vwire metal3 $xs [expr {$r0 - 1.0}] 1.4
    paint::stack $xs 1.4 2 3

    # Folding sources and bp bias units
    set pitch 5.66
    # foldp and foldn swap line positions between the columns to balance their load
    ota::column pfet_01v8 4 4 15.635 4.53 $pitch {
        XMPFN4 foldn XMPFP4 foldp XMPB1B b1x XMPFN3 foldn XMPFP3 foldp
        XMPFN2 foldn XMPFP2 foldp XMPB1A b1x XMPFN1 foldn XMPFP1 foldp
    } {foldp -1.4 foldn -0.7 b1x 0.7} 58.6
    ota::column pfet_01v8 4 4 21.065 4.53 $pitch {
        XMPFP8 foldp XMPFN8 foldn XMPB1D b1x XMPFP7 foldp XMPFN7 foldn
        XMPFP6 foldp XMPFN6 foldn XMPB1C b1x XMPFP5 foldp XMPFN5 foldn
    } {foldp -0.7 foldn -1.4 b1x 0.7} 58.6
    foreach {x p n} {15.635 -1.4 -0.7  21.065 -0.7 -1.4} {
        paint::stack [expr {$x + $p}] 36.5 3 4
        paint::stack [expr {$x + $n}] 23.5 3 4
        paint::stack [expr {$x + 0.7}] 28.8 3 4
        paint::stack $x 31.2 1 4
    }

    # PMOS cascodes
    # Kept 0.5 um off the source array, because guard rings of unequal length
    # may not overlap between subcells; an li strap joins the two rings.
    set xpc 25.245
    ota::device XMPCN  pfet_01v8 8 0.5 $xpc 20.34
    ota::device XMPB1K pfet_01v8 8 0.5 $xpc $mid
    ota::device XMPCP  pfet_01v8 8 0.5 $xpc 39.66
    rect locali 23.695 29.7 24.365 30.3
    ota::spine pfet_01v8 8 $xpc 20.34 39.66
    paint::vwire metal1 $xpc 39.66 47.0 0.2
    foreach {dx y} {-0.395 36.5  0.395 40.0  -0.395 28.8  0.395 31.2  -0.395 23.5  0.395 20.0} {
        paint::stack [expr {$xpc + $dx}] $y 1 4
    }

    # NMOS cascodes, bp and ibias cascodes
    set xnc 28.6
    ota::device XMNCN  nfet_01v8 4 1 $xnc 21.645
    ota::device XMNRC  nfet_01v8 4 1 $xnc 27.215
    ota::device XMNB1K nfet_01v8 4 1 $xnc 32.785
    ota::device XMNCP  nfet_01v8 4 1 $xnc 38.355
    rect locali 29.73 29.7 30.4 30.3
    paint::vwire metal1 $xnc 12.0 48.8 0.2
    foreach {dx y} {-0.645 37.5  0.645 40.0  -0.645 33.5  0.645 31.2
                    -0.645 26.5  0.645 28.2  -0.645 22.5  0.645 20.0} {
        paint::stack [expr {$xnc + $dx}] $y 1 4
    }

    # Sinks, tail and ibias units
    # Columns A and B carry the cmc units, column C between them the ibias units.
    set pitch 3.57
    set xa 33.03
    set xc 38.46
    set xb 43.89
    set sinks {sinkp -1.4 sinkn -0.7 tail 0.7}
    ota::column nfet_01v8 2 4 $xa 15.72 $pitch {
        XMNSN4 sinkn XMNSP4 sinkp XMNSN3 sinkn XMNSP3 sinkp XMNT1 tail
        XMNSN2 sinkn XMNSP2 sinkp XMNSN1 sinkn XMNSP1 sinkp
    } $sinks 1.4
    ota::column nfet_01v8 2 4 $xc 15.72 $pitch {
        XMNB1D b1y XMNR4 nref XMNB1C b1y XMNR3 nref XMNB2 cp
        XMNR2 nref XMNB1B b1y XMNR1 nref XMNB1A b1y
    } {nref -1.4 b1y -0.7 cp 0.7} 1.4
    ota::column nfet_01v8 2 4 $xb 15.72 $pitch {
        DN2 dummy XMNT6 tail XMNSP5 sinkp XMNT5 tail XMNT4 tail
        XMNT3 tail XMNSN5 sinkn XMNT2 tail DN1 dummy
    } $sinks 1.4
    foreach x [list $xa $xb] {
        paint::stack [expr {$x - 1.4}] 37.5 3 4
        paint::stack [expr {$x - 0.7}] 22.5 3 4
        paint::stack [expr {$x + 0.7}] $mid 3 4
        paint::stack $x 18.5 1 4
    }
    paint::stack [expr {$xc - 1.4}] 26.5 3 4
    paint::stack [expr {$xc - 0.7}] 33.5 3 4
    paint::stack $xc 28.2 1 4
    paint::stack $xc 15.0 1 4

    # cn reference stack
    # The triode devices need no matching, so each link uses whichever column
    # is nearer to its neighbour in the stack.
    set x 30.7
    ota::device XMNB3B3 nfet_01v8 0.42 7 $x 2.995
    ota::device XMNB3B2 nfet_01v8 0.42 7 $x 4.985
    ota::device XMNB3B1 nfet_01v8 0.42 7 $x 6.975
    ota::device XMNB3   nfet_01v8 1 1 $x 9.755
    rect locali 29.4 7.885 29.9 8.555
    ota::bridge 7 $x 2.995
    paint::vwire metal1 $x 2.41 12.0 0.2
    paint::hwire metal1 12.0 $xnc $x 0.2
    paint::hwire metal1 9.755 [expr {$x - 0.645}] $x 0.2
    set left  [expr {$x - 3.645}]
    set right [expr {$x + 3.645}]
    foreach {xs y1 y2} [list [expr {$x + 0.645}] 9.755 9.755  $right 6.975 9.755 \
                             $left 4.985 6.975  $right 2.995 4.985  $left 1.0 2.995] {
        paint::stack $xs $y2 1 2
        if {$y1 != $y2} {paint::stack $xs $y1 1 2}
        paint::vwire metal2 $xs $y1 $y2
    }
    paint::hwire metal2 9.755 [expr {$x + 0.645}] $right

    # cp and cn bias stacks
    set xt1 33.5
    set xt2 38.93
    set xd  43.11
    set cp  [expr {$xc + 0.7}]
    foreach {row y diode} {2 53.26 XMPB2 3 49.6 XMPB3} {
        ota::device XMPB${row}T1 pfet_01v8 0.42 4 $xt1 $y
        ota::device XMPB${row}T2 pfet_01v8 0.42 4 $xt2 $y
        ota::device $diode       pfet_01v8 2 0.5 $xd $y
        ota::bridge 4 $xt1 $y
        rect locali 41.56 [expr {$y - 0.9}] 42.23 [expr {$y - 0.5}]
        paint::stack [expr {$xt1 - 2.145}] $y 1 3
        rect metal1 [expr {$xt1 + 2.03}] [expr {$y - 0.1}] [expr {$xt2 - 2.03}] [expr {$y + 0.1}]
        rect metal1 [expr {$xt2 + 2.03}] [expr {$y - 0.1}] [expr {$xd - 0.28}] [expr {$y + 0.1}]
        ota::spine pfet_01v8 2 $xd $y $y
        set yg [expr {$y + 0.53}]
        paint::stack [expr {$xt1 - 1.0}] $yg 1 2 h
        paint::stack [expr {$xt2 - 1.0}] $yg 1 2 h
        paint::stack $xd $yg 1 2
        paint::stack $cp $yg 2 3
        paint::hwire metal2 $yg [expr {$xt1 - 1.0}] $xd
    }
    rect metal1 [expr {$xd - 0.1}] 53.63 [expr {$xd + 0.395}] 53.95
    paint::stack [expr {$xd + 0.395}] 53.79 1 2
    paint::hwire metal2 53.79 $xd [expr {$xd + 0.395}]
    paint::stack [expr {$xd + 0.395}] 48.8 1 4
    rect nwell 30.52 47.505 44.34 55.355
    paint::vwire metal3 [expr {$xt1 - 2.145}] 49.6 58.6
    paint::stack [expr {$xt1 - 2.145}] 58.6 2 3

    # cp from the bias rows to the PMOS cascode gates and XMNB2
    paint::vwire metal3 $cp 44.28 53.79
    paint::stack $xpc 47.0 1 2
    paint::hwire metal2 47.0 $xpc $cp
    paint::stack $cp 47.0 2 3

    # cn from XMPB3 to the NMOS cascode spine
    paint::stack $xnc 48.8 1 4

    #--------------------------------------------------------- Tracks

    set edge [expr {$width - 1.4}]
    foreach {net y x1 x2} [list \
        outp   40.0  1.4    $edge \
        outn   20.0  1.4    $edge \
        foldp  36.5  $foldp 24.85 \
        foldn  23.5  $foldn 24.85 \
        tail   $mid  $tail  [expr {$xb + 0.7}] \
        bp     31.2  15.635 29.245 \
        b1x    28.8  16.335 24.85 \
        sinkp  37.5  27.955 [expr {$xb - 1.4}] \
        sinkn  22.5  27.955 [expr {$xb - 0.7}] \
        b1y    33.5  27.955 [expr {$xc - 0.7}] \
        nref   26.5  27.955 [expr {$xc - 1.4}] \
        ibias  28.2  29.245 $xc \
        cmc    18.5  $xa    $edge \
        ibias  15.0  $xc    $edge \
        cn     48.8  $xnc   [expr {$xd + 0.395}]] {
        paint::hwire metal4 $y $x1 $x2
    }

    #--------------------------------------------------------- Pins

    paint::pin vss 0 0 $width 1.8
    paint::pin vdd 0 58.2 $width $height
    foreach {name y} {outp 40.0 outn 20.0} {
        paint::stack 1.4 $y 2 4
        paint::pin $name 0 [expr {$y - 0.3}] 1.6 [expr {$y + 0.3}]
    }
    foreach {name y x} [list ota_p $r3 $c1 ota_n $r0 $c2] {
        paint::hwire metal2 $y 1.0 $x
        paint::stack $x $y 2 3
        paint::pin $name 0 [expr {$y - 0.3}] 1.6 [expr {$y + 0.3}]
    }
    foreach {name y} {outp 40.0 outn 20.0 cmc 18.5 ibias 15.0} {
        paint::stack $edge $y 2 4
        paint::pin $name [expr {$edge - 0.2}] [expr {$y - 0.3}] $width [expr {$y + 0.3}]
    }

    select clear
}
