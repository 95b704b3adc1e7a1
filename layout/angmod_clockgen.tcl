#-------------------------------------------------------------------------------
# angmod_clockgen.tcl    Two-phase non-overlapping clock generator
#-------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] paint.tcl]

namespace eval clockgen {
    namespace import ::paint::*
}

#---------------------------------------------------------------- block

proc draw_angmod_clockgen {} {
    # Pins
    #   net    edge    layer   position (um)
    #   clk    left    metal2  y = 6.780
    #   p1     top     metal2  x = 49.795
    #   p1b    top     metal2  x = 52.145
    #   p1d    top     metal2  x = 54.495
    #   p1db   top     metal2  x = 56.845
    #   p2     top     metal2  x = 59.195
    #   p2b    top     metal2  x = 61.545
    #   p2d    top     metal2  x = 63.895
    #   p2db   top     metal2  x = 66.245
    #   vdd    top     metal3  strip, full width
    #   vss    bottom  metal3  strip, full width
    paint::start angmod_clockgen
    set callerunits [units]
    units internal

    #---------------------------------------------------------------- columns
    # Gate net, then NMOS and PMOS as name, W, L, left and right terminal.
    # A terminal is a supply, a channel net, or (^net) a strap above the PMOS row.
    # The drivers stand in bus order and each output rises straight to its pin,
    # so p2 and p2b get wires of one length between the same neighbours.
    set columns {
        clk      {XMI1N   0.42 0.25 vss     clkb}     {XMI1P   0.84 0.25 vdd     clkb}
        clkb     {XMI2N   0.42 0.25 vss     clkbuf}   {XMI2P   0.84 0.25 vdd     clkbuf}
        clkb     {XMG1NA  0.42 0.25 vss     enable1}  {XMG1PA  0.84 0.25 vdd     ^stack1}
        p2d      {XMG1NB  0.42 0.25 vss     enable1}  {XMG1PB  0.84 0.25 ^stack1 enable1}
        enable1  {XMA1N   0.42 8    vss     ramp1}    {XMA1P   0.84 0.25 vdd     ramp1}
        ramp1    {XMA1C   2    1    vss     vss}      {}
        ramp1    {XMA1RN  0.42 1    vss     start1}   {XMA1RP  0.42 1    vdd     start1}
        start1   {XMA1SN  0.42 0.25 vss     drive1b}  {XMA1SP  0.84 0.25 vdd     drive1b}
        drive1b  {XMA1TN  0.42 0.25 vss     drive1}   {XMA1TP  0.84 0.25 vdd     drive1}
        drive1   {XMB1N   0.42 0.25 vss     ramp1d}   {XMB1P   0.42 4    vdd     ramp1d}
        ramp1d   {XMB1C   2    1    vss     vss}      {}
        ramp1d   {XMB1RN  0.42 1    vss     start1d}  {XMB1RP  0.42 1    vdd     start1d}
        start1d  {XMB1SN  0.42 0.25 vss     drive1db} {XMB1SP  0.84 0.25 vdd     drive1db}
        drive1db {XMB1TN  0.42 0.25 vss     drive1d}  {XMB1TP  0.84 0.25 vdd     drive1d}
        drive1b  {XMD1N   1    0.25 vss     p1}       {XMD1P   2    0.25 vdd     p1}
        drive1   {XMD1BN  0.42 0.25 vss     p1b}      {XMD1BP  0.84 0.25 vdd     p1b}
        drive1db {XME1N   1    0.25 vss     p1d}      {XME1P   2    0.25 vdd     p1d}
        drive1d  {XME1BN  0.42 0.25 vss     p1db}     {XME1BP  0.84 0.25 vdd     p1db}
        drive2b  {XMD2N   1    0.25 vss     p2}       {XMD2P   2    0.25 vdd     p2}
        drive2   {XMD2BN  0.42 0.25 vss     p2b}      {XMD2BP  0.84 0.25 vdd     p2b}
        drive2db {XME2N   0.42 0.25 vss     p2d}      {XME2P   0.84 0.25 vdd     p2d}
        drive2d  {XME2BN  0.42 0.25 vss     p2db}     {XME2BP  0.84 0.25 vdd     p2db}
        drive2db {XMB2TN  0.42 0.25 vss     drive2d}  {XMB2TP  0.84 0.25 vdd     drive2d}
        start2d  {XMB2SN  0.42 0.25 vss     drive2db} {XMB2SP  0.84 0.25 vdd     drive2db}
        ramp2d   {XMB2RN  0.42 1    vss     start2d}  {XMB2RP  0.42 1    vdd     start2d}
        ramp2d   {XMB2C   2    1    vss     vss}      {}
        drive2   {XMB2N   0.42 0.25 vss     ramp2d}   {XMB2P   0.42 4    vdd     ramp2d}
        drive2b  {XMA2TN  0.42 0.25 vss     drive2}   {XMA2TP  0.84 0.25 vdd     drive2}
        start2   {XMA2SN  0.42 0.25 vss     drive2b}  {XMA2SP  0.84 0.25 vdd     drive2b}
        ramp2    {XMA2RN  0.42 1    vss     start2}   {XMA2RP  0.42 1    vdd     start2}
        ramp2    {XMA2C   2    1    vss     vss}      {}
        enable2  {XMA2N   0.42 8    vss     ramp2}    {XMA2P   0.84 0.25 vdd     ramp2}
        clkbuf   {XMG2NA  0.42 0.25 vss     enable2}  {XMG2PA  0.84 0.25 vdd     ^stack2}
        p1d      {XMG2NB  0.42 0.25 vss     enable2}  {XMG2PB  0.84 0.25 ^stack2 enable2}
    }
    set pins {p1 p1b p1d p1db p2 p2b p2d p2db}

    #---------------------------------------------------------------- floorplan
    set gap      0.5
    set margin   1.2
    set ybottom  2.6
    set pitch    0.7
    set widest_n 0
    set widest_p 0
    set x $margin
    set placed {}
    foreach {gate nmos pmos} $columns {
        set half 0
        foreach device [list $nmos $pmos] {
            if {$device eq {}} continue
            set half [expr {max($half, [clockgen::half [lindex $device 2]])}]
        }
        set x [expr {$x + $half}]
        lappend placed $x $half $gate $nmos $pmos
        set x [expr {$x + $half + $gap}]
        set widest_n [expr {max($widest_n, [lindex $nmos 1])}]
        if {$pmos ne {}} { set widest_p [expr {max($widest_p, [lindex $pmos 1])}] }
    }
    set width [expr {$x - $gap + 0.5}]

    #---------------------------------------------------------------- channel points
    # Every net that meets the channel at two or more places gets a metal3 track.
    array set points {}
    clockgen::point clk 0.6
    foreach {x half gate nmos pmos} $placed {
        clockgen::point $gate [expr {$x - 0.85}]
        foreach device [list $nmos $pmos] {
            if {$device eq {}} continue
            lassign $device name w l left right
            set d [clockgen::sd $l]
            foreach net [list $left $right] xt [list [expr {$x - $d}] [expr {$x + $d}]] {
                if {$net in {vss vdd} || [string match ^* $net]} continue
                clockgen::point $net $xt
            }
        }
    }

    # Tracks are packed from the left, lowest row first
    array set row {}
    set tracks [paint::pack points row]

    set nring_top [expr {$ybottom + $widest_n + 1.43}]
    set channel   [expr {$nring_top + 0.4}]
    set ytop      [expr {$channel + $pitch * $tracks + 0.6 + $widest_p + 1.48}]
    set height    [expr {$ytop + 3.2}]

    #---------------------------------------------------------------- devices
    set jumpers {}
    foreach {x half gate nmos pmos} $placed {
        lassign $nmos name w l left right
        clockgen::mos $name nfet_01v8 $w $l $x [expr {$ybottom + $w / 2.0 + 0.715}]
        set d [clockgen::sd $l]
        set ygate_n [expr {$ybottom + $w + 0.835}]
        foreach net [list $left $right] xt [list [expr {$x - $d}] [expr {$x + $d}]] {
            if {$net eq "vss"} {
                rect metal1 [expr {$xt - 0.115}] [expr {$ybottom - 0.5}] [expr {$xt + 0.115}] [expr {$ybottom + 0.77}]
                clockgen::mcon $xt [expr {$ybottom + 0.02}]
                clockgen::via1 $xt [expr {$ybottom - 0.5}]
                rect metal2 [expr {$xt - 0.16}] 0.6 [expr {$xt + 0.16}] [expr {$ybottom - 0.5}]
                clockgen::via2 $xt 0.8
            } else {
                clockgen::via1 $xt [expr {$ybottom + 0.77}]
                if {$net in $pins} {
                    set yend $height
                } else {
                    set yend [expr {[clockgen::track $net] + 0.17}]
                }
                rect metal2 [expr {$xt - 0.16}] [expr {$ybottom + 0.77}] [expr {$xt + 0.16}] $yend
            }
        }

        # Gate line across the channel
        if {$pmos ne {}} {
            set ygate_p [expr {$ytop - [lindex $pmos 1] - 0.88}]
        } else {
            set ygate_p [expr {[clockgen::track $gate] + 0.115}]
        }
        rect metal1 [expr {$x - 0.115}] $ygate_n [expr {$x + 0.115}] $ygate_p
        set yt [clockgen::track $gate]
        rect metal1 [expr {$x - 0.58}] [expr {$yt - 0.115}] [expr {$x + 0.115}] [expr {$yt + 0.115}]
        clockgen::via1 [expr {$x - 0.45}] $yt
        rect metal2 [expr {$x - 1.035}] [expr {$yt - 0.16}] [expr {$x - 0.32}] [expr {$yt + 0.16}]
        clockgen::via2 [expr {$x - 0.85}] $yt

        if {$pmos eq {}} continue
        lassign $pmos name w l left right
        clockgen::mos $name pfet_01v8 $w $l $x [expr {$ytop - $w / 2.0 - 0.74}]
        set d [clockgen::sd $l]
        foreach net [list $left $right] xt [list [expr {$x - $d}] [expr {$x + $d}]] {
            if {$net eq "vdd" || [string match ^* $net]} {
                rect metal1 [expr {$xt - 0.115}] [expr {$ytop - 0.77}] [expr {$xt + 0.115}] [expr {$ytop + 0.5}]
                clockgen::via1 $xt [expr {$ytop + 0.5}]
                if {$net eq "vdd"} {
                    clockgen::mcon $xt [expr {$ytop - 0.02}]
                    rect metal2 [expr {$xt - 0.16}] [expr {$ytop + 0.5}] [expr {$xt + 0.16}] [expr {$height - 0.6}]
                    clockgen::via2 $xt [expr {$height - 0.8}]
                } else {
                    rect metal2 [expr {$xt - 0.16}] [expr {$ytop + 0.5}] [expr {$xt + 0.16}] [expr {$ytop + 1.14}]
                    lappend jumpers [string range $net 1 end] $xt
                }
            } else {
                clockgen::via1 $xt [expr {$ytop - 0.77}]
                if {$net ni $pins} {
                    rect metal2 [expr {$xt - 0.16}] [expr {[clockgen::track $net] - 0.17}] \
                        [expr {$xt + 0.16}] [expr {$ytop - 0.77}]
                }
            }
        }
    }

    #---------------------------------------------------------------- straps over the PMOS row
    array set strap {}
    foreach {net xt} $jumpers { lappend strap($net) $xt }
    foreach net [array names strap] {
        rect metal2 [expr {[tcl::mathfunc::min {*}$strap($net)] - 0.16}] [expr {$ytop + 0.86}] \
            [expr {[tcl::mathfunc::max {*}$strap($net)] + 0.16}] [expr {$ytop + 1.14}]
    }

    #---------------------------------------------------------------- tracks
    foreach net [array names row] {
        set yt [clockgen::track $net]
        rect metal3 [expr {[tcl::mathfunc::min {*}$points($net)] - 0.17}] [expr {$yt - 0.17}] \
            [expr {[tcl::mathfunc::max {*}$points($net)] + 0.17}] [expr {$yt + 0.17}]
        foreach xt $points($net) {
            if {abs($xt - 0.6) < 1e-6} continue
            set ongate 0
            foreach {x half gate nmos pmos} $placed {
                if {abs($xt - ($x - 0.85)) < 1e-6} { set ongate 1 }
            }
            if {!$ongate} { clockgen::via2 $xt $yt }
        }
    }

    #---------------------------------------------------------------- ties and wells
    set left  [expr {$margin - 0.1}]
    set right [expr {$width - 0.6}]
    rect locali $left [expr {$ybottom - 0.13}] $right [expr {$ybottom + 0.17}]
    rect locali $left [expr {$ytop - 0.17}] $right [expr {$ytop + 0.13}]
    rect nwell [expr {$left - 0.1}] [expr {$ytop - $widest_p - 1.7}] [expr {$right + 0.1}] [expr {$ytop + 0.2}]

    #---------------------------------------------------------------- pins
    set yclk [clockgen::track clk]
    clockgen::via2 0.6 $yclk
    paint::pin clk 0 [expr {$yclk - 0.16}] 0.8 [expr {$yclk + 0.16}]
    foreach {x half gate nmos pmos} $placed {
        set net [lindex $nmos 4]
        if {$net ni $pins} continue
        set xt [expr {$x + [clockgen::sd [lindex $nmos 2]]}]
        paint::pin $net [expr {$xt - 0.16}] [expr {$height - 0.6}] [expr {$xt + 0.16}] $height
    }

    paint::strips $width $height

    units {*}$callerunits
    paint::finish $width $height
}

paint::main angmod_clockgen
