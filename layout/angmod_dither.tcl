#-------------------------------------------------------------------------------
# angmod_dither.tcl    Dither counter, line delay and plates
#-------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] paint.tcl]

namespace eval dither {
    namespace import ::paint::*
    variable library [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd mag]
}

#---------------------------------------------------------------- vias

# Contact down to a kit cell's li1 pin
proc dither::landing {x y} {
    paint::via mcon $x $y 0.17 0.17
    via1 $x $y
}

#---------------------------------------------------------------- block

proc draw_angmod_dither {} {
    # Pins
    #   net     edge    layer   position (um)
    #   refn    left    metal2  y = 2.100
    #   refp    left    metal2  y = 15.350
    #   p2      bottom  metal2  x = 39.170
    #   p1      bottom  metal2  x = 44.690
    #   sum_n   top     metal4  x = 1.645, strap 1.1 um wide
    #   sum_p   top     metal4  x = 7.145, strap 1.1 um wide
    #   vdd     top     metal3  strip, full width
    #   vss     bottom  metal3  strip, full width
    paint::start angmod_dither
    set callerunits [units]
    units internal
    addpath $dither::library

    #---------------------------------------------------------------- columns
    # Gate net, then NMOS and PMOS as name, W, L, left and right terminal,
    # and the space left before the column. A terminal is a supply, a channel
    # net, or (=net) a metal1 strap outside the row.
    set columns {
        linep  {XMLNN 0.42 0.15 =refn shiftn}  {XMLNP 0.42 0.15 =refp shiftn}  0
        linen  {XMLPN 0.42 0.15 =refn shiftp}  {XMLPP 0.42 0.15 =refp shiftp}  3.25
        linep  {XMTN  0.42 0.15 vss linen}     {XMTP  0.84 0.15 vdd linen}     0
        ramp   {XMSN  0.42 1    vss linep}     {XMSP  0.42 1    vdd linep}     0
        ramp   {XMRC  4    2    vss vss}       {}                              0
        first  {XMRN  0.42 16   vss ramp}      {XMRP  0.42 6    vdd ramp}      0
    }
    set plates {shiftn sum_n XCDN shiftp sum_p XCDP}
    set plate  2.09

    #---------------------------------------------------------------- floorplan
    set gap      0.5
    set margin   2.2
    set ybottom  2.6
    set pitch    0.7
    set widest_n 0
    set widest_p 0
    set x $margin
    set placed {}
    foreach {gate nmos pmos space} $columns {
        set half 0
        foreach device [list $nmos $pmos] {
            if {$device eq {}} continue
            set half [expr {max($half, [dither::half [lindex $device 2]])}]
        }
        set x [expr {$x + $space + $half}]
        lappend placed $x $half $gate $nmos $pmos
        set x [expr {$x + $half + $gap}]
        set widest_n [expr {max($widest_n, [lindex $nmos 1])}]
        if {$pmos ne {}} { set widest_p [expr {max($widest_p, [lindex $pmos 1])}] }
    }
    set columns_end [expr {$x - $gap}]

    # Kit cells in one row, taps between, pins as offsets from each cell's origin
    set kit sky130_fd_sc_hd
    set row_cells {
        tap  tapvpwrvgnd_1 {}
        XLAM dlxtp_1       {GATE p2     0.21  1.2    D next    1.625 1.1  Q firstm  5.29 2.0}
        XLAS dlxtp_1       {GATE p1     0.21  1.2    D firstm  1.625 1.1  Q first   5.29 2.0}
        tap  tapvpwrvgnd_1 {}
        XLBM dlxtp_1       {GATE p2     0.21  1.2    D first   1.625 1.1  Q secondm 5.29 2.0}
        XLBS dlxtp_1       {GATE p1     0.21  1.2    D secondm 1.625 1.1  Q second  5.29 2.0}
        XLI  inv_1         {A    second 0.485 1.195  Y next    0.935 1.9}
        tap  tapvpwrvgnd_1 {}
    }
    set sizes {tapvpwrvgnd_1 0.46 dlxtp_1 5.52 inv_1 1.38}
    set row_x [expr {$columns_end + 1.5}]
    set x $row_x
    set kitplaced {}
    set kitpins {}
    set taps {}
    foreach {name cell pins} $row_cells {
        lappend kitplaced $name $cell $x
        foreach {pin net dx dy} $pins {
            lappend kitpins $net [expr {$x + $dx}] [expr {$ybottom + $dy}]
        }
        if {$name eq "tap"} { lappend taps [expr {$x + 0.23}] }
        set x [expr {$x + [dict get $sizes $cell]}]
    }
    set width [expr {$x + 1.0}]

    #---------------------------------------------------------------- channel points
    array set points {}
    foreach {x half gate nmos pmos} $placed {
        dither::point $gate [expr {$x - 0.85}]
        foreach device [list $nmos $pmos] {
            if {$device eq {}} continue
            lassign $device name w l left right
            set d [dither::sd $l]
            foreach net [list $left $right] xt [list [expr {$x - $d}] [expr {$x + $d}]] {
                if {$net in {vss vdd} || [string match =* $net]} continue
                dither::point $net $xt
            }
        }
    }
    foreach {net xt yt} $kitpins {
        dither::point $net $xt
    }
    foreach net {p1 p2} {
        set bottom($net) [tcl::mathfunc::min {*}$points($net)]
    }

    array set row {}
    set tracks [paint::pack points row]

    set channel [expr {$ybottom + $widest_n + 1.83}]
    set ytop    [expr {$channel + $pitch * $tracks + 0.6 + $widest_p + 1.48}]
    set yplate  [expr {$ytop + 2.4}]
    set height  [expr {$yplate + $plate + 2.4}]

    #---------------------------------------------------------------- devices
    set straps {}
    set rising {}
    foreach {x half gate nmos pmos} $placed {
        lassign $nmos name w l left right
        dither::mos $name nfet_01v8 $w $l $x [expr {$ybottom + $w / 2.0 + 0.715}]
        set d [dither::sd $l]
        foreach net [list $left $right] xt [list [expr {$x - $d}] [expr {$x + $d}]] {
            if {$net eq "vss" || [string match =* $net]} {
                rect metal1 [expr {$xt - 0.115}] [expr {$ybottom - 0.615}] [expr {$xt + 0.115}] [expr {$ybottom + 0.77}]
                if {$net eq "vss"} {
                    dither::mcon $xt [expr {$ybottom + 0.02}]
                    dither::via1 $xt [expr {$ybottom - 0.5}]
                    rect metal2 [expr {$xt - 0.16}] 0.6 [expr {$xt + 0.16}] [expr {$ybottom - 0.5}]
                    dither::via2 $xt 0.8
                } else {
                    lappend straps [string range $net 1 end] $xt [expr {$ybottom - 0.5}]
                }
            } else {
                dither::via1 $xt [expr {$ybottom + 0.77}]
                if {[info exists row($net)]} {
                    set yend [expr {[dither::track $net] + 0.17}]
                } else {
                    set yend $yplate
                    lappend rising $net $xt
                }
                rect metal2 [expr {$xt - 0.16}] [expr {$ybottom + 0.77}] [expr {$xt + 0.16}] $yend
            }
        }

        # Gate line across the channel
        if {$pmos ne {}} {
            set ygate_p [expr {$ytop - [lindex $pmos 1] - 0.88}]
        } else {
            set ygate_p [expr {[dither::track $gate] + 0.115}]
        }
        rect metal1 [expr {$x - 0.115}] [expr {$ybottom + $w + 0.835}] [expr {$x + 0.115}] $ygate_p
        set yt [dither::track $gate]
        rect metal1 [expr {$x - 0.58}] [expr {$yt - 0.115}] [expr {$x + 0.115}] [expr {$yt + 0.115}]
        dither::via1 [expr {$x - 0.45}] $yt
        rect metal2 [expr {$x - 1.035}] [expr {$yt - 0.16}] [expr {$x - 0.32}] [expr {$yt + 0.16}]
        dither::via2 [expr {$x - 0.85}] $yt

        if {$pmos eq {}} continue
        lassign $pmos name w l left right
        dither::mos $name pfet_01v8 $w $l $x [expr {$ytop - $w / 2.0 - 0.74}]
        set d [dither::sd $l]
        foreach net [list $left $right] xt [list [expr {$x - $d}] [expr {$x + $d}]] {
            if {$net eq "vdd" || [string match =* $net]} {
                rect metal1 [expr {$xt - 0.115}] [expr {$ytop - 0.77}] [expr {$xt + 0.115}] [expr {$ytop + 0.615}]
                if {$net eq "vdd"} {
                    dither::mcon $xt [expr {$ytop - 0.02}]
                    dither::via1 $xt [expr {$ytop + 0.5}]
                    rect metal2 [expr {$xt - 0.16}] [expr {$ytop + 0.5}] [expr {$xt + 0.16}] [expr {$height - 0.6}]
                    dither::via2 $xt [expr {$height - 0.8}]
                } else {
                    lappend straps [string range $net 1 end] $xt [expr {$ytop + 0.5}]
                }
            } else {
                dither::via1 $xt [expr {$ytop - 0.77}]
                if {[info exists row($net)]} {
                    rect metal2 [expr {$xt - 0.16}] [expr {[dither::track $net] - 0.17}] \
                        [expr {$xt + 0.16}] [expr {$ytop - 0.77}]
                }
            }
        }
    }

    #---------------------------------------------------------------- reference straps
    # Each reference runs in metal1 outside its row, under the line outputs,
    # to a metal2 pin on the left edge.
    array set strap {}
    foreach {net xt ys} $straps {
        lappend strap($net) $xt
        set strap_y($net) $ys
    }
    foreach net {refn refp} {
        set ys $strap_y($net)
        rect metal1 0.6 [expr {$ys - 0.115}] [expr {[tcl::mathfunc::max {*}$strap($net)] + 0.115}] [expr {$ys + 0.115}]
        dither::via1 0.6 $ys
        paint::pin $net 0 [expr {$ys - 0.16}] 0.8 [expr {$ys + 0.16}]
    }

    #---------------------------------------------------------------- kit cells
    set count 0
    foreach {name cell x} $kitplaced {
        paint::place ${kit}__$cell $x $ybottom
        if {$name eq "tap"} { set name XTAP[incr count] }
        identify $name
        select clear
    }
    foreach {net xt yt} $kitpins {
        dither::landing $xt $yt
        if {![info exists row($net)]} continue
        if {$net in {p1 p2} && abs($xt - $bottom($net)) < 1e-6} {
            set ylow 0
        } else {
            set ylow [expr {$yt - 0.16}]
        }
        rect metal2 [expr {$xt - 0.13}] $ylow [expr {$xt + 0.13}] [expr {[dither::track $net] + 0.17}]
    }
    foreach net {p1 p2} {
        set xt $bottom($net)
        paint::pin $net [expr {$xt - 0.13}] 0 [expr {$xt + 0.13}] 0.6
    }

    # Rails of the kit row, through the taps
    foreach xt $taps {
        dither::via1 $xt $ybottom
        rect metal2 [expr {$xt - 0.16}] 0.6 [expr {$xt + 0.16}] $ybottom
        dither::via2 $xt 0.8
        dither::via1 $xt [expr {$ybottom + 2.72}]
        rect metal2 [expr {$xt - 0.16}] [expr {$ybottom + 2.72}] [expr {$xt + 0.16}] [expr {$height - 0.6}]
        dither::via2 $xt [expr {$height - 0.8}]
    }

    #---------------------------------------------------------------- tracks
    foreach net [array names row] {
        set yt [dither::track $net]
        rect metal3 [expr {[tcl::mathfunc::min {*}$points($net)] - 0.17}] [expr {$yt - 0.17}] \
            [expr {[tcl::mathfunc::max {*}$points($net)] + 0.17}] [expr {$yt + 0.17}]
        foreach xt $points($net) {
            set ongate 0
            foreach {x half gate nmos pmos} $placed {
                if {abs($xt - ($x - 0.85)) < 1e-6} { set ongate 1 }
            }
            if {!$ongate} { dither::via2 $xt $yt }
        }
    }

    #---------------------------------------------------------------- plates
    # Each plate sits over its own line output, whose metal2 reaches the
    # bottom plate through a via2 beside the capacitor. The top plates rise in
    # metal4 straight to the edge, so no line wiring runs near a summing node.
    foreach {line sum name} $plates {
        set xt [lindex $rising [expr {[lsearch $rising $line] + 1}]]
        set xc [expr {$xt - 0.9}]
        box [u $xc] [u $yplate] [u $xc] [u $yplate]
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $plate l $plate
        select cell $name
        move to [u [expr {$xc + 0.07 - $plate}]] [u [expr {$yplate - 1.2}]]
        select clear
        dither::via2 $xt $yplate
        rect metal4 [expr {$xc - 1.3}] [expr {$yplate - 0.7}] [expr {$xc - 0.2}] $height
        paint::pin $sum [expr {$xc - 1.3}] [expr {$height - 0.6}] [expr {$xc - 0.2}] $height metal4
    }

    #---------------------------------------------------------------- ties and wells
    set left  [expr {$margin - 0.1}]
    set right [expr {$columns_end + 0.1}]
    rect locali $left [expr {$ybottom - 0.13}] $right [expr {$ybottom + 0.17}]
    rect locali $left [expr {$ytop - 0.17}] $right [expr {$ytop + 0.13}]
    rect nwell [expr {$left - 0.1}] [expr {$ytop - $widest_p - 1.7}] [expr {$right + 0.1}] [expr {$ytop + 0.2}]

    #---------------------------------------------------------------- supplies
    paint::strips $width $height

    units {*}$callerunits
    paint::finish $width $height
}

paint::main angmod_dither
