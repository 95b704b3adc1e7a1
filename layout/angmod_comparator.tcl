#-------------------------------------------------------------------------------
# angmod_comparator.tcl    StrongARM comparator with SR output latch
#-------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] paint.tcl]

namespace eval comparator {}

#------------------------------------------------------------- Device geometry

# Offsets from the centre of a generated device (nf 1, guard ring on)
proc comparator::sd {l} { expr {$l / 2.0 + 0.145} }
proc comparator::gate {kind w} { expr {$w / 2.0 + ([string match p* $kind] ? 0.32 : 0.275)} }
proc comparator::ringx {l} { expr {$l / 2.0 + 0.8} }
proc comparator::ringy {kind w} { expr {$w / 2.0 + ([string match p* $kind] ? 0.915 : 0.87)} }

# Generated device centred at (x, y)
# A gate contact left unused on a short device is too small in metal1 for
# met1.6, so the contact named in spare (top or bottom) is widened outward.
proc comparator::mos {name kind w l x y {spare {}}} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$kind $name w $w l $l nf 1
    select cell $name
    set b [box values]
    set dx [expr {round($x / 0.005) - ([lindex $b 0] + [lindex $b 2]) / 2}]
    set dy [expr {round($y / 0.005) - ([lindex $b 1] + [lindex $b 3]) / 2}]
    move to [expr {[lindex $b 0] + $dx}]i [expr {[lindex $b 1] + $dy}]i
    select clear
    if {$spare ne {}} {
        set sign [expr {$spare eq "top" ? 1 : -1}]
        set ypad [expr {$y + $sign * [gate $kind $w]}]
        rect metal1 [expr {$x - 0.145}] [expr {$ypad - $sign * 0.115}] \
            [expr {$x + 0.145}] [expr {$ypad + $sign * 0.175}]
    }
}

#------------------------------------------------------------- Wires and vias

proc comparator::via1 {x y {pad v}} {
    if {$pad eq "v"} {set px 0.13; set py 0.16} else {set px 0.16; set py 0.13}
    rect metal1 [expr {$x - $px}] [expr {$y - $py}] [expr {$x + $px}] [expr {$y + $py}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.14}] [expr {$x + 0.16}] [expr {$y + 0.14}]
    paint::via via1 $x $y 0.26 0.26
}

proc comparator::via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    paint::via via2 $x $y 0.28 0.28
}

proc comparator::stack {x y {pad v}} {
    via1 $x $y $pad
    via2 $x $y
}

proc comparator::m1 {x y1 y2} { paint::vwire metal1 $x $y1 $y2 0.23 }
proc comparator::m2 {y x1 x2} { paint::hwire metal2 $y $x1 $x2 0.28 }
proc comparator::m3 {x y1 y2} { paint::vwire metal3 $x $y1 $y2 0.34 }

# li1 strap from a source or drain column out to the device's guard ring
proc comparator::bridge {x y l side} {
    set inner [expr {$x + $side * ([sd $l] - 0.085)}]
    set outer [expr {$x + $side * [ringx $l]}]
    rect locali $inner [expr {$y - 0.2}] $outer [expr {$y + 0.2}]
}

proc comparator::mcon {x y} {
    rect locali [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    paint::via mcon $x $y 0.17 0.17
}

# Guard ring bar down to a metal3 strip, with the via stack beside the mcon
proc comparator::tie {x xvia y} {
    mcon $x $y
    paint::hwire metal1 $y $x $xvia 0.23
    stack $xvia $y h
}

# Kickback canceller at the end of a quad row: source and drain tied in
# metal1 and lifted to the clk column at the centre, gate contact joined in
# metal1 to the free gate contact of the input half beside it
proc comparator::canceller {kind w l x y xinput gy} {
    set sd [sd $l]
    paint::hwire metal1 $y [expr {$x - $sd}] [expr {$x + $sd}] 0.2
    stack $x $y
    paint::hwire metal1 $gy $x $xinput 0.23
}

#------------------------------------------------------------- Cell

# The cell is mirrored about x = axis, with the inp side (dp, outp, sp, db)
# on the left and the inn side (dn, outn, sn, d) on the right.
proc draw_angmod_comparator {} {
    # Cell 17.2 x 28.0 um, origin at the lower left
    #
    # Pin         edge     layer    position
    # inp         top      metal3   x = 7.635
    # inn         top      metal3   x = 9.565
    # clk         bottom   metal2   x = 8.6
    # db          bottom   metal2   x = 7.22
    # d           bottom   metal2   x = 9.98
    # vdd         top      metal3   y = 25.5 to 27.1, full width
    # vss         bottom   metal3   y = 0 to 1.6, full width
    #
    # The vdd strip lies 0.9 um below the top edge, so that the input pins
    # above it reach the edge. The inputs pass under it in metal2.
    namespace eval comparator {
        set width  17.2
        set height 28.0
        set axis   8.6

        #----------------------------------------------------- Rows
        set ydn 2.45
        set ydp 6.3
        set yp  9.625
        set yn  14.4
        set yb  18.89
        set yt  22.96
        set vdd_low  25.5
        set vdd_high 27.1
    }
    foreach name {width height axis ydn ydp yp yn yb yt vdd_low vdd_high} {
        upvar #0 comparator::$name $name
    }

    paint::start angmod_comparator
    set saved [units]
    units internal

    #--------------------------------------------------------- Input quad
    # Cross-quad of halves, XM1A/XM1B on inp and XM2A/XM2B on inn, with a
    # kickback canceller at each end of both rows, on the input of the half
    # beside it, in the places that dummies held. Tail on the inner columns.
    # Each canceller's source and drain reach clk on a metal3 column of its
    # own, and its gate joins the free outer gate contact of its neighbour.
    set pitch 1.93
    set wpair 2
    set gy [comparator::gate nfet $wpair]
    foreach {name x y} [list \
        XM23A [expr {$axis - 1.5 * $pitch}] $yt  XM1A [expr {$axis - 0.5 * $pitch}] $yt \
        XM2A  [expr {$axis + 0.5 * $pitch}] $yt  XM24A [expr {$axis + 1.5 * $pitch}] $yt \
        XM24B [expr {$axis - 1.5 * $pitch}] $yb  XM2B [expr {$axis - 0.5 * $pitch}] $yb \
        XM1B  [expr {$axis + 0.5 * $pitch}] $yb  XM23B [expr {$axis + 1.5 * $pitch}] $yb] {
        comparator::mos $name nfet_01v8 $wpair 0.5 $x $y
    }
    foreach {x y ygate} [list \
        [expr {$axis - 1.5 * $pitch}] $yt [expr {$yt + $gy}] \
        [expr {$axis + 1.5 * $pitch}] $yt [expr {$yt + $gy}] \
        [expr {$axis - 1.5 * $pitch}] $yb [expr {$yb - $gy}] \
        [expr {$axis + 1.5 * $pitch}] $yb [expr {$yb - $gy}]] {
        set xinput [expr {$x < $axis ? $axis - 0.5 * $pitch : $axis + 0.5 * $pitch}]
        comparator::canceller nfet_01v8 $wpair 0.5 $x $y $xinput $ygate
    }

    # tail
    set inner [expr {0.5 * $pitch - 0.395}]
    set outer [expr {0.5 * $pitch + 0.395}]
    foreach y [list $yt $yb] {
        comparator::via1 [expr {$axis - $inner}] $y
        comparator::via1 [expr {$axis + $inner}] $y
        comparator::m2 $y [expr {$axis - $inner}] [expr {$axis + $inner}]
        comparator::via2 $axis $y
    }
    comparator::m3 $axis [expr {$yn + 0.2}] $yt

    # drains to the dp and dn columns outside the quad
    set xdrain 5.32
    foreach side {-1 1} {
        set xcolumn [expr {$axis + $side * $xdrain}]
        set ytop [expr {$yt + 0.7}]
        comparator::via1 [expr {$axis + $side * $outer}] $ytop
        comparator::m2 $ytop [expr {$axis + $side * $outer}] $xcolumn
        comparator::via2 $xcolumn $ytop
        set ybottom [expr {$yb - $side * 0.7}]
        comparator::via1 [expr {$axis - $side * $outer}] $ybottom
        comparator::m2 $ybottom [expr {$axis - $side * $outer}] $xcolumn
        comparator::via2 $xcolumn $ybottom
        comparator::m3 $xcolumn $yp $ytop
    }

    # gates
    # Both nets cross between the rows in the same Z, inp in metal1 and inn
    # in metal2, so they see the same wire apart from the layer.
    set y1 [expr {$yt - $gy}]
    set y2 [expr {$yb + $gy}]
    set xl [expr {$axis - 0.5 * $pitch}]
    set xr [expr {$axis + 0.5 * $pitch}]
    paint::hwire metal1 $y1 $xl $axis 0.23
    comparator::m1 $axis $y2 $y1
    paint::hwire metal1 $y2 $axis $xr 0.23
    comparator::via1 $xr $y1 h
    comparator::via1 $xl $y2 h
    comparator::m2 $y1 $axis $xr
    paint::vwire metal2 $axis $y2 $y1 0.28
    comparator::m2 $y2 $xl $axis

    # inputs up to the top edge, under the vdd strip
    set ypad [expr {$height - 0.3}]
    foreach {net x} [list inp $xl inn $xr] {
        comparator::via1 $x [expr {$yt + $gy}] h
        paint::vwire metal2 $x [expr {$yt + $gy}] $ypad 0.3
        comparator::via2 $x $ypad
        paint::port $net metal3 $x $ypad
    }

    # top row rings to the bottom row at both outer edges, because the two
    # rows' rings no longer touch at W = 2 um
    set ring [comparator::ringy nfet $wpair]
    foreach side {-1 1} {
        set xouter [expr {$axis + $side * (1.5 * $pitch + [comparator::ringx 0.5])}]
        rect locali $xouter [expr {$yb + $ring - 0.17}] [expr {$xouter - $side * 0.3}] \
            [expr {$yt - $ring + 0.17}]
    }

    # quad rings to the tail switch ring
    rect locali [expr {$axis + 0.3}] [expr {$yn + 1.2}] [expr {$axis + 0.6}] \
        [expr {$yb - [comparator::ringy nfet $wpair] + 0.17}]

    #--------------------------------------------------------- Tail switch and cross-coupled NMOS
    # The tail switch is split about the axis, so the tail and clk run up the
    # axis and vss comes in from straps at both edges.
    set xvss 1.4
    foreach {side name} {-1 XM0A 1 XM0B} {
        set x [expr {$axis + $side * 0.79}]
        comparator::mos $name nfet_01v8 1 0.15 $x $yn top
        comparator::bridge $x $yn 0.15 $side
        comparator::via1 [expr {$axis + $side * 0.57}] [expr {$yn + 0.2}]
        comparator::via1 [expr {$axis + $side * 1.01}] [expr {$yn - 0.3}]
        comparator::via1 $x [expr {$yn - 0.775}] h
        set xstrap [expr {$side < 0 ? $xvss : $width - $xvss}]
        comparator::m2 [expr {$yn - 0.3}] [expr {$axis + $side * 1.01}] $xstrap
        comparator::via2 $xstrap [expr {$yn - 0.3}]
        comparator::m3 $xstrap 0.8 [expr {$yn - 0.3}]
    }
    comparator::m2 [expr {$yn + 0.2}] [expr {$axis - 0.57}] [expr {$axis + 0.57}]
    comparator::via2 $axis [expr {$yn + 0.2}]

    # clk up the axis from the bottom pin, and out to the cancellers' columns
    set yclk [expr {$yn - 0.775}]
    set xcancel [expr {1.5 * $pitch}]
    comparator::m2 $yclk [expr {$axis - $xcancel}] [expr {$axis + $xcancel}]
    comparator::via2 $axis $yclk
    foreach side {-1 1} {
        comparator::via2 [expr {$axis + $side * $xcancel}] $yclk
        comparator::m3 [expr {$axis + $side * $xcancel}] $yclk $yt
    }
    comparator::m3 $axis 2.3 $yclk
    comparator::via2 $axis 2.3
    paint::vwire metal2 $axis 0.15 2.3 0.3
    paint::pin clk [expr {$axis - 0.15}] 0.0 [expr {$axis + 0.15}] 0.6

    # The source contact sits low on the short column, and dp climbs in
    # metal2 to pass above the outp and outn vias. The device sits 0.1 um
    # outside its gate spine, because its ring's p implant otherwise ends
    # 0.375 um from the tail switch's (psdm.1 wants 0.38 um).
    set xlatch 3.215
    set xout   3.61
    set wlatch 1
    set llatch 0.25
    foreach {side name} {-1 XM3 1 XM4} {
        set x [expr {$axis + $side * ($xlatch + 0.1)}]
        comparator::mos $name nfet_01v8 $wlatch $llatch $x $yn top
        set sd [comparator::sd $llatch]
        set xsource [expr {$x - $side * $sd}]
        comparator::via1 $xsource [expr {$yn + 0.3}]
        paint::vwire metal2 $xsource [expr {$yn + 0.3}] [expr {$yn + 0.75}] 0.28
        comparator::m2 [expr {$yn + 0.75}] $xsource [expr {$axis + $side * $xdrain}]
        comparator::via2 [expr {$axis + $side * $xdrain}] [expr {$yn + 0.75}]
        set xdrain_column [expr {$x + $side * $sd}]
        comparator::via1 $xdrain_column [expr {$yn + 0.2}]
        comparator::m2 [expr {$yn + 0.2}] $xdrain_column [expr {$axis + $side * $xout}]
        comparator::via2 [expr {$axis + $side * $xout}] [expr {$yn + 0.2}]
        set inner_bar [expr {$x - $side * ([comparator::ringx $llatch] - 0.085)}]
        rect locali $inner_bar [expr {$yn - 1.2}] [expr {$axis + $side * 1.58}] [expr {$yn - 0.8}]
    }

    #--------------------------------------------------------- Latch PMOS and precharge
    foreach {side cross precharge reset} {-1 XM5 XM7 XM9 1 XM6 XM8 XM10} {
        set x [expr {$axis + $side * $xlatch}]
        comparator::mos $cross pfet_01v8 0.42 0.5 $x $yp
        comparator::bridge $x $yp 0.5 [expr {-$side}]
        comparator::stack [expr {$axis + $side * $xout}] $yp

        set x [expr {$axis + $side * 0.84}]
        comparator::mos $precharge pfet_01v8 0.42 0.25 $x $yp top
        comparator::bridge $x $yp 0.25 [expr {-$side}]
        comparator::via1 [expr {$axis + $side * 1.11}] $yp
        comparator::m2 $yp [expr {$axis + $side * 1.11}] [expr {$axis + $side * $xout}]

        set x [expr {$axis + $side * 5.59}]
        comparator::mos $reset pfet_01v8 0.42 0.25 $x $yp top
        comparator::bridge $x $yp 0.25 $side
        comparator::stack [expr {$axis + $side * $xdrain}] $yp
    }

    # clk to the precharge gates
    # clk is kept below the row, away from the crossing tracks above it,
    # because its coupling to outp and outn must match.
    set ypad [expr {$yp - [comparator::gate pfet 0.42]}]
    set yclkp [expr {$yp - 1.2}]
    foreach dx {-5.59 -0.84 0.84 5.59} {
        comparator::m1 [expr {$axis + $dx}] $yclkp $ypad
        comparator::via1 [expr {$axis + $dx}] $yclkp
    }
    comparator::m2 $yclkp [expr {$axis - 5.59}] [expr {$axis + 5.59}]
    comparator::via2 $axis $yclkp

    # Cross-coupling
    # Each gate spine joins an NMOS and a PMOS of the same side; the two
    # nets cross once, on tracks between the rows.
    set ytop [expr {$yn - [comparator::gate nfet $wlatch]}]
    set ybottom [expr {$yp + [comparator::gate pfet 0.42]}]
    foreach {side track} {-1 12.2 1 11.1} {
        set x [expr {$axis + $side * $xlatch}]
        comparator::m1 $x $ybottom $ytop
        comparator::via1 $x $track
        set xfrom [expr {$axis - $side * $xout}]
        comparator::via2 $xfrom $track
        comparator::m2 $track $xfrom $x
    }
    foreach side {-1 1} {
        comparator::m3 [expr {$axis + $side * $xout}] 7.7 [expr {$yn + 0.2}]
    }

    #--------------------------------------------------------- Output inverters and SR latch
    # Columns from the axis out: NOR input from the far side, NOR input from
    # this side's inverter, inverter.
    set xa 1.6
    set xb 3.85
    set xc 6.1
    foreach {side pa na pb nb pc nc} {
        -1 XM20 XM22 XM19 XM21 XM11 XM12
         1 XM16 XM18 XM15 XM17 XM13 XM14
    } {
        set a [expr {$axis + $side * $xa}]
        set b [expr {$axis + $side * $xb}]
        set c [expr {$axis + $side * $xc}]
        comparator::mos $pa pfet_01v8 0.55 0.25 $a $ydp top
        comparator::mos $na nfet_01v8 0.42 0.15 $a $ydn bottom
        comparator::mos $pb pfet_01v8 0.55 0.25 $b $ydp top
        comparator::mos $nb nfet_01v8 0.42 0.15 $b $ydn bottom
        comparator::mos $pc pfet_01v8 0.42 0.25 $c [expr {$ydp + 0.065}] top
        comparator::mos $nc nfet_01v8 0.84 0.15 $c $ydn bottom

        # supply sides
        comparator::bridge $b $ydp 0.25 $side
        comparator::bridge $c [expr {$ydp + 0.065}] 0.25 $side
        comparator::bridge $a $ydn 0.15 $side
        comparator::bridge $b $ydn 0.15 $side
        comparator::bridge $c $ydn 0.15 $side

        # gate spines
        set ybottom_a [expr {$ydn + [comparator::gate nfet 0.42]}]
        set ytop_a [expr {$ydp - [comparator::gate pfet 0.55]}]
        comparator::m1 $a $ybottom_a $ytop_a
        comparator::m1 $b $ybottom_a $ytop_a
        comparator::m1 $c [expr {$ydn + [comparator::gate nfet 0.84]}] \
            [expr {$ydp + 0.065 - [comparator::gate pfet 0.42]}]

        # inverter output to the NOR gate
        set xs [expr {$axis + $side * 4.975}]
        comparator::via1 [expr {$c - $side * 0.27}] $ydp
        comparator::m2 $ydp [expr {$c - $side * 0.27}] $xs
        comparator::via1 [expr {$c - $side * 0.22}] $ydn
        comparator::m2 $ydn [expr {$c - $side * 0.22}] $xs
        comparator::via2 $xs $ydp
        comparator::via2 $xs $ydn
        comparator::m3 $xs $ydn $ydp
        comparator::via2 $xs 3.85
        comparator::m2 3.85 $xs $b
        comparator::via1 $b 3.85

        # series PMOS node
        comparator::via1 [expr {$b - $side * 0.27}] $ydp
        comparator::via1 [expr {$a + $side * 0.27}] $ydp
        comparator::m2 $ydp [expr {$b - $side * 0.27}] [expr {$a + $side * 0.27}]

        # NOR output
        set xo [expr {$axis + $side * 1.355}]
        comparator::stack [expr {$a - $side * 0.27}] $ydp
        comparator::stack [expr {$a - $side * 0.22}] $ydn
        paint::vwire metal3 $xo $ydn $ydp 0.39
        comparator::via1 [expr {$b - $side * 0.22}] $ydn
        comparator::m2 $ydn [expr {$b - $side * 0.22}] [expr {$a - $side * 0.22}]

        # latch output from the cross-coupled pair
        set xlatch_out [expr {$axis + $side * $xout}]
        comparator::via2 $xlatch_out 7.7
        comparator::via2 $c 7.7
        comparator::m2 7.7 $xlatch_out $c
        comparator::m3 $c 4.45 7.7
        comparator::stack $c 4.45

        # ring ties to vss
        comparator::tie $a [expr {$a + $side * 0.7}] [expr {$ydn - 0.995}]
        comparator::tie $b [expr {$b + $side * 0.45}] [expr {$ydn - 0.995}]
        comparator::tie $c [expr {$c + $side * 0.45}] [expr {$ydn - 1.205}]
    }

    # NOR outputs cross to the other side's gate
    foreach {side track} {-1 5.05 1 4.45} {
        set xo [expr {$axis + $side * 1.355}]
        set xgate [expr {$axis - $side * $xa}]
        comparator::via2 $xo $track
        comparator::m2 $track $xo $xgate
        comparator::via1 $xgate $track
    }

    # d and db pins
    foreach {net side} {db -1 d 1} {
        set x [expr {$axis + $side * 1.38}]
        paint::vwire metal2 $x 0.15 $ydn 0.3
        paint::pin $net [expr {$x - 0.15}] 0.0 [expr {$x + 0.15}] 0.6
    }

    #--------------------------------------------------------- Wells and supplies
    rect nwell [expr {$axis - 7.25}] [expr {$ydp - 1.37}] [expr {$axis + 7.25}] [expr {$yp + 1.305}]

    # vdd straps along the top guard bars of both PMOS rows
    foreach {low high} [list [expr {$yp + 0.955}] [expr {$yp + 1.425}] \
                             [expr {$ydp + 1.02}] [expr {$ydp + 1.45}]] {
        rect locali 0.5 $low [expr {$width - 0.5}] $high
        set y [expr {($low + $high) / 2.0}]
        foreach {xm xv} [list 1.2 0.6 [expr {$width - 1.2}] [expr {$width - 0.6}]] {
            comparator::tie $xm $xv $y
        }
    }
    foreach x [list 0.6 [expr {$width - 0.6}]] {
        paint::vwire metal3 $x [expr {$ydp + 1.235}] $vdd_low 0.6
    }

    paint::pin vdd 0.0 $vdd_low $width $vdd_high metal3
    paint::pin vss 0.0 0.0 $width 1.6 metal3

    paint::flush
    units {*}$saved
    paint::finish $width $height
}

paint::main angmod_comparator
