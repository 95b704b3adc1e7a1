#-------------------------------------------------------------------------------
# int_caps.tcl    Capacitor array and CMFB of the integrator
#-------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] paint.tcl]

namespace eval capcm {}

#------------------------------------------------------------- Capacitor array

# A metal1 trunk that passes under a grounded metal1 band drops to li1 for the
# crossing, with an mcon at each end.
proc capcm::dip {x ya yb} {
    rect locali [expr {$x - 0.165}] [expr {$ya - 0.27}] [expr {$x + 0.165}] [expr {$yb + 0.27}]
    paint::via mcon $x [expr {$ya - 0.185}] 0.17 0.17
    paint::via mcon $x [expr {$yb + 0.185}] 0.17 0.17
}

proc draw_int_caps {} {
    paint::start int_caps

    # unit and grid
    set unitwidth  6.71
    set unitheight 5.25
    set gapx       2.2
    set gapy       3.0
    set pitchx     [expr {$unitwidth + $gapx}]
    set pitchy     [expr {$unitheight + $gapy}]
    set x0         1.2
    set y0         1.4
    set columns    7
    set rows       6
    set width      [expr {2 * $x0 + ($columns - 1) * $pitchx + $unitwidth}]
    set height     [expr {$y0 + ($rows - 1) * $pitchy + $unitheight + 1.2}]

    # inner 4 x 5, listed from the top row down
    # The lower half is the upper half mirrored with P and N swapped, and every
    # group's centroid is the array's centre. Each Cs unit has a dummy or an
    # opposite-side Ci on its right, where that unit's top-plate island runs.
    set plan {
        {CsP CiN CiP CiN CsN}
        {CiP CiP CiN CiP CiP}
        {CiN CiN CiP CiN CiN}
        {CsN CiP CiN CiP CsP}
    }
    set plates {CsP {topp botp} CsN {topn botn} CiP {sum_p outp} CiN {sum_n outn}}

    # Channel slots, counted away from the row that routes into the channel,
    # for the nets of that row's own half and of the other half. Above and
    # below the Cs rows the quiet top-plate tracks run next to the Cs plates.
    # The inner channels hold the middle rows' summing nodes only, with a
    # grounded strip along the facing Cs row.
    set slots {
        outer {top_own -0.84 top_other -0.28 sum_other 0.28 sum_own 0.84}
        inner {sum_own -0.84 sum_other -0.28}
    }
    set guard {0.3 1.2}
    set bottomslot {outp 1.65 botp 0.55 botn -0.55 outn -1.65}

    # trunks under the dummy columns
    # The bottom-plate trunks lie outside the summing-node trunks, and ground
    # trunks flank both pairs. Each bottom-plate track crosses the summing-node
    # trunks over a grounded metal1 band, where those trunks drop to li1, and
    # each summing-node pin track crosses the bottom-plate trunks the same way.
    # Without the bands each crossing couples a bottom plate's phase-1 swing
    # into a summing node.
    set xright     [expr {$x0 + ($columns - 1) * $pitchx}]
    set trunk      [list botp 2.2 botn 2.8 sum_p 4.0 sum_n 4.6 topp 5.8 topn 6.4 \
        outp [expr {$xright + 0.6}] outn [expr {$xright + 1.2}]]
    set shields    {1.6 3.4 5.2}
    set bands      {bot {3.4 5.2 {sum_p sum_n}} sum {1.6 3.4 {botp botn}}}

    # units
    set tracks [dict create]
    set count [dict create]
    set guards {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set col 0} {$col < $columns} {incr col} {
            set xl [expr {$x0 + $col * $pitchx}]
            set yl [expr {$y0 + $row * $pitchy}]
            set xc [expr {$xl + $unitwidth / 2.0}]
            set yc [expr {$yl + $unitheight / 2.0}]
            set inner [expr {$row >= 1 && $row <= $rows - 2 && $col >= 1 && $col <= $columns - 2}]
            if {$inner} {
                set group [lindex $plan [expr {$rows - 2 - $row}] [expr {$col - 1}]]
                dict incr count $group
                set name X[string toupper $group][dict get $count $group]
            } else {
                set name XDUM${row}${col}
            }
            paint::device $name sky130_fd_pr__cap_mim_m3_1 $xl $yl w 4.85 l 4.85

            if {!$inner} {
                # dummy plates tied, ring joined on metal3
                rect metal4 [expr {$xc + 1.4}] [expr {$yc - 2.23}] \
                    [expr {$xc + 2.9}] [expr {$yc + 2.23}]
                if {$col < $columns - 1 && ($row == 0 || $row == $rows - 1)} {
                    rect metal3 [expr {$xl + $unitwidth}] $yl [expr {$xl + $pitchx}] \
                        [expr {$yl + $unitheight}]
                }
                if {$row < $rows - 1 && ($col == 0 || $col == $columns - 1)} {
                    rect metal3 $xl [expr {$yl + $unitheight}] [expr {$xl + $unitwidth}] \
                        [expr {$yl + $pitchy}]
                }
                if {$row == 0} {
                    rect metal2 [expr {$xc + 2.1}] 1.0 [expr {$xc + 2.4}] [expr {$yl + 0.7}]
                    paint::via via2 [expr {$xc + 2.25}] [expr {$yl + 0.5}]
                }
                continue
            }

            lassign [dict get $plates $group] top bottom
            set side [expr {$row >= $rows / 2 ? 1 : -1}]
            set own [expr {$side > 0 ? "p" : "n"}]
            set kind [expr {$row == 1 || $row == $rows - 2 ? "outer" : "inner"}]
            set role [expr {[string match top* $top] ? "top" : "sum"}]
            append role [expr {[string index $top end] eq $own ? "_own" : "_other"}]
            set channel [expr {$yc + $side * $pitchy / 2.0}]
            if {$kind eq "inner" && $col == 1} {
                lappend guards [expr {$channel + $side * [lindex $guard 0]}] \
                    [expr {$channel + $side * [lindex $guard 1]}]
            }

            # Top plates leave on metal4 to a metal3 island in the gap on the left,
            # because unrelated metal3 must stay 1.34 um from any MiM cap.
            set gap [expr {$xl - $gapx}]
            set ystub [expr {$yc + $side * 1.83}]
            set ytrack [expr {$channel + $side * [dict get $slots $kind $role]}]
            rect metal4 [expr {$gap + 0.475}] [expr {$ystub - 0.4}] [expr {$xl + 0.7}] \
                [expr {$ystub + 0.4}]
            rect metal3 [expr {$gap + 0.45}] [expr {min($ystub, $ytrack) - 0.2}] \
                [expr {$gap + 1.0}] [expr {max($ystub, $ytrack) + 0.2}]
            paint::via via3 [expr {$gap + 0.725}] $ystub 0.4 0.4
            paint::via via2 [expr {$gap + 0.725}] $ytrack
            dict lappend tracks "$top $ytrack" [expr {$gap + 0.725}]

            # bottom plate straight down to its track
            set ybottom [expr {$yc + [dict get $bottomslot $bottom]}]
            paint::via via2 [expr {$xc + 2.25}] $ybottom
            dict lappend tracks "$bottom $ybottom" [expr {$xc + 2.25}]
        }
    }

    # pins sit on one track of each net, the lower half mirrored
    set ytop       [expr {$y0 + ($rows - 2) * $pitchy + $unitheight / 2.0}]
    set ymid       [expr {$ytop - $pitchy}]
    set channeltop [expr {$ytop + $pitchy / 2.0}]
    set channelmid [expr {$ymid + $pitchy / 2.0}]
    set ycentre    [expr {$y0 + (($rows - 1) * $pitchy + $unitheight) / 2.0}]
    set yflip      [expr {2 * $ycentre}]
    set pins [list \
        left  topp [expr {$channeltop - 0.84}] \
        left  botp [expr {$ytop + 0.55}] \
        left  sum_p [expr {$channelmid - 0.84}] \
        right outp [expr {$ytop + 1.65}] \
        right sum_p [expr {$channelmid - 0.84}]]
    foreach {edge net y} $pins {
        lappend pins $edge [string map {_p _n topp topn botp botn outp outn} $net] \
            [expr {$yflip - $y}]
    }

    # tracks, trunks and pins
    set trunky [dict create]
    set crossings {}
    dict for {key xs} $tracks {
        lassign $key net y
        set xs [lsort -real $xs]
        set xa [expr {[lindex $xs 0] - 0.2}]
        set xb [expr {[lindex $xs end] + 0.2}]
        set xtrunk [dict get $trunk $net]
        if {$xtrunk < $xa} {
            set xa [expr {$xtrunk - 0.2}]
        } else {
            set xb [expr {$xtrunk + 0.2}]
        }
        paint::via via1 $xtrunk $y
        dict lappend trunky $net $y
        foreach {edge pinnet piny} $pins {
            if {$pinnet ne $net || abs($piny - $y) > 0.001} continue
            if {$edge eq "left"} {
                set xa 0
                paint::pin $net 0 [expr {$y - 0.3}] 1.0 [expr {$y + 0.3}]
                if {[string match sum* $net]} { lappend crossings sum $y }
            } else {
                set xb $width
                paint::pin $net [expr {$width - 1.0}] [expr {$y - 0.3}] $width [expr {$y + 0.3}]
            }
        }
        if {[string match bot* $net]} { lappend crossings bot $y }
        rect metal2 $xa [expr {$y - 0.15}] $xb [expr {$y + 0.15}]
    }

    # Grounded bands under the crossings, one for each group of tracks closer
    # than a band's width, and the crossed trunks cut round them
    set cuts [dict create]
    foreach kind {bot sum} {
        set ys {}
        foreach {name y} $crossings {
            if {$name eq $kind} { lappend ys $y }
        }
        set ys [lsort -real $ys]
        set groups {}
        foreach y $ys {
            if {[llength $groups] && $y - [lindex $groups end 1] < 1.5} {
                lset groups end 1 $y
            } else {
                lappend groups [list $y $y]
            }
        }
        lassign [dict get $bands $kind] xa xb nets
        foreach item $groups {
            set ya [expr {[lindex $item 0] - 0.35}]
            set yb [expr {[lindex $item 1] + 0.35}]
            rect metal1 [expr {$xa - 0.15}] $ya [expr {$xb + 0.15}] $yb
            foreach net $nets {
                dict lappend cuts $net [list [expr {$ya - 0.15}] [expr {$yb + 0.15}]]
            }
        }
    }
    dict for {net ys} $trunky {
        set ys [lsort -real $ys]
        set xtrunk [dict get $trunk $net]
        set ybase [expr {[lindex $ys 0] - 0.2}]
        set cutlist {}
        if {[dict exists $cuts $net]} { set cutlist [lsort -real -index 0 [dict get $cuts $net]] }
        foreach cut $cutlist {
            lassign $cut ya yb
            rect metal1 [expr {$xtrunk - 0.15}] $ybase [expr {$xtrunk + 0.15}] $ya
            capcm::dip $xtrunk $ya $yb
            set ybase $yb
        }
        rect metal1 [expr {$xtrunk - 0.15}] $ybase [expr {$xtrunk + 0.15}] \
            [expr {[lindex $ys end] + 0.2}]
    }

    # Grounded strips in the inner channels, along the Cs rows, tied to the
    # ground trunks
    foreach {ya yb} $guards {
        rect metal2 [expr {[lindex $shields 0] - 0.2}] [expr {min($ya, $yb)}] \
            [expr {$xright + 4.0}] [expr {max($ya, $yb)}]
        foreach x $shields {
            paint::via via1 $x [expr {($ya + $yb) / 2.0}]
        }
    }

    # shields from the substrate pin to the top track
    set ytracks {}
    dict for {net ys} $trunky { lappend ytracks {*}$ys }
    set yshield [expr {[tcl::mathfunc::max {*}$ytracks] + 0.2}]
    foreach x $shields {
        rect metal1 [expr {$x - 0.15}] 0.5 [expr {$x + 0.15}] $yshield
        rect metal1 [expr {$x - 0.25}] 0.25 [expr {$x + 0.25}] 0.75
        paint::via via1 $x 0.5
    }

    # substrate pin under the dummy row
    paint::pin vss $x0 0 [expr {$width - $x0}] 1.0

    paint::flush
    paint::finish $width $height
}

#------------------------------------------------------------- CMFB

# Shapes given against the horizontal axis, twin shapes repeated in the lower half
proc capcm::twin {layer x1 y1 x2 y2} {
    set mid $::capcm::mid
    rect $layer $x1 [expr {$mid + $y1}] $x2 [expr {$mid + $y2}]
    rect $layer $x1 [expr {$mid - $y2}] $x2 [expr {$mid - $y1}]
}

proc capcm::twinvia {type x y {w 0.3} {h 0.3}} {
    paint::via $type $x [expr {$::capcm::mid + $y}] $w $h
    paint::via $type $x [expr {$::capcm::mid - $y}] $w $h
}

proc capcm::axis {layer x1 y1 x2 y2} {
    set mid $::capcm::mid
    rect $layer $x1 [expr {$mid + $y1}] $x2 [expr {$mid + $y2}]
}

proc capcm::axisvia {type x y {w 0.3} {h 0.3}} {
    paint::via $type $x [expr {$::capcm::mid + $y}] $w $h
}

proc draw_int_cmfb {} {
    paint::start int_cmfb

    set width    34.7
    set height   17.6
    set mid      [expr {$height / 2.0}]
    set ::capcm::mid $mid

    # rows against the axis
    set ypmos    1.9
    set ynmos    4.9
    set ycap     3.5

    # switch columns, upper half devices first
    set columns {
        {19.40 XMN6 XMP6 XMN8 XMP8 p2}
        {20.98 XMN2 XMP2 XMN4 XMP4 p1}
        {22.56 XMN5 XMP5 XMN7 XMP7 p2}
        {24.14 XMN1 XMP1 XMN3 XMP3 p1}
    }
    set xlast    [lindex $columns end 0]
    set xdummy   13.6
    set xsense   6.27
    set xrefresh 14.845
    set xcmfb    1.8
    set xibias   1.2
    set xisland  10.015

    # rails and their bottom pins
    set rails {vdd 26.1 p2 27.3 p2b 28.5 p1 29.7 p1b 30.9 vcm 32.1 vss 33.3}
    set gateline {p2 6.4 p1 6.9 p2b 0.75 p1b -0.75}

    # source and drain tracks between the rows, upper half
    set track {ibias 2.5 vcm 2.5 rcp 3.0 cmfb 3.5 outp 4.0 rop 4.5}

    set nfet {w 0.42 l 0.15 topc 1 botc 0 viagl 100 viagr 100}
    set pfet {w 0.42 l 0.15 topc 0 botc 1 viagl 100 viagr 100}

    # capacitors
    foreach {name x y w ox oy} [list \
        XCSP $xsense    [expr {$mid + $ycap}] 4.18 3.02  2.29 \
        XCSN $xsense    [expr {$mid - $ycap}] 4.18 3.02  2.29 \
        XCRP $xrefresh  [expr {$mid + $ycap}] 4.85 3.355 2.625 \
        XCRN $xrefresh  [expr {$mid - $ycap}] 4.85 3.355 2.625] {
        paint::device $name sky130_fd_pr__cap_mim_m3_1 [expr {$x - $ox}] [expr {$y - $oy}] w $w l $w
    }

    # Switches of the lower half are the same cells flipped, so every P gate
    # contact faces the p1b and p2b lines on the axis.
    foreach column $columns {
        lassign $column x ntop ptop nbottom pbottom gate
        paint::device $ntop sky130_fd_pr__nfet_01v8_lvt [expr {$x - 0.79}] \
            [expr {$mid + $ynmos - 0.84}] {*}$nfet
        paint::device $ptop sky130_fd_pr__pfet_01v8 [expr {$x - 0.79}] \
            [expr {$mid + $ypmos - 0.865}] {*}$pfet
        paint::device $nbottom sky130_fd_pr__nfet_01v8_lvt [expr {$x - 0.79}] \
            [expr {$mid - $ynmos - 0.84}] {*}$nfet
        select cell $nbottom
        upsidedown
        paint::device $pbottom sky130_fd_pr__pfet_01v8 [expr {$x - 0.79}] \
            [expr {$mid - $ypmos - 0.865}] {*}$pfet
        select cell $pbottom
        upsidedown

        # source and drain columns, gate stubs
        capcm::twin metal1 [expr {$x - 0.35}] [expr {$ypmos - 0.03}] [expr {$x - 0.09}] \
            [expr {$ynmos + 0.055}]
        capcm::twin metal1 [expr {$x + 0.09}] [expr {$ypmos - 0.03}] [expr {$x + 0.35}] \
            [expr {$ynmos + 0.055}]
        set yline [dict get $gateline $gate]
        capcm::twin metal1 [expr {$x - 0.15}] [expr {$ynmos + 0.215}] [expr {$x + 0.15}] \
            [expr {$yline + 0.2}]
        capcm::twinvia via1 $x $yline 0.26 0.26
        capcm::axis metal1 [expr {$x - 0.15}] [expr {0.235 - $ypmos}] [expr {$x + 0.15}] \
            [expr {$ypmos - 0.235}]
        capcm::axisvia via1 $x [dict get $gateline ${gate}b] 0.26 0.26
    }

    # dummy on cmfb
    paint::device XMD9 sky130_fd_pr__nfet_01v8_lvt [expr {$xdummy - 0.79}] [expr {$mid - 0.84}] {*}$nfet
    capcm::axis metal1 [expr {$xdummy - 0.15}] 0.215 [expr {$xdummy + 0.15}] 0.95
    capcm::axis metal1 [expr {$xdummy - 0.335}] -0.85 [expr {$xdummy - 0.105}] 0
    capcm::axis metal1 [expr {$xdummy + 0.105}] -0.85 [expr {$xdummy + 0.335}] 0
    capcm::axis metal1 [expr {$xdummy - 0.335}] -0.85 [expr {$xdummy + 0.335}] -0.55
    capcm::axis metal1 [expr {$xdummy + 0.64}] -0.25 [expr {$xdummy + 0.94}] 0.25
    capcm::axisvia via1 $xdummy 0.75
    capcm::axisvia via1 $xdummy -0.7
    capcm::axisvia via1 [expr {$xdummy + 0.79}] 0
    capcm::axis metal2 [expr {$xdummy - 0.2}] 0.6 [expr {[dict get $rails p2b] + 0.2}] 0.9
    capcm::axis metal2 [expr {$xdummy + 0.59}] -0.15 [expr {[dict get $rails vss] + 0.2}] 0.15
    capcm::axis metal2 [expr {$xcmfb - 0.2}] -0.85 [expr {$xdummy + 0.2}] -0.55
    capcm::axisvia via2 $xcmfb -0.7

    # refresh and share links between neighbouring columns
    foreach {left right} [lmap column $columns {lindex $column 0}] {
        capcm::twin metal1 [expr {$left + 0.09}] 3.2 [expr {$right - 0.09}] 3.5
    }

    # tracks from the switch columns
    set x1 [lindex $columns 0 0]
    set x2 [lindex $columns 1 0]
    set x3 [lindex $columns 2 0]
    foreach {net xvia xa xb} [list \
        cmfb  [expr {$x1 - 0.22}]    [expr {$xcmfb - 0.2}]    [expr {$x1 - 0.02}] \
        vcm   [expr {$xlast + 0.22}] [expr {$xlast + 0.02}]   [expr {[dict get $rails vcm] + 0.2}] \
        rcp   [expr {$x1 + 0.22}]    [expr {$xisland - 0.2}]  [expr {$x1 + 0.42}] \
        ibias [expr {$x2 + 0.22}]    [expr {$xibias - 0.2}]   [expr {$x2 + 0.42}] \
        outp  [expr {$x3 - 0.22}]    0                        [expr {$x3 - 0.02}] \
        rop   [expr {$x3 + 0.22}]    [expr {$xrefresh + 2.055}] [expr {$x3 + 0.42}]] {
        set y [dict get $track $net]
        capcm::twin metal2 $xa [expr {$y - 0.15}] $xb [expr {$y + 0.15}]
        capcm::twinvia via1 $xvia $y 0.26 0.26
    }

    # sense capacitors, top plates on the cmfb spine
    set ystub [expr {$ycap + 0.8}]
    capcm::axis metal3 [expr {$xcmfb - 0.25}] [expr {-$ystub - 0.45}] [expr {$xcmfb + 0.25}] \
        [expr {$ystub + 0.45}]
    capcm::twin metal4 [expr {$xcmfb - 0.225}] [expr {$ystub - 0.4}] [expr {$xsense - 2.325}] \
        [expr {$ystub + 0.4}]
    capcm::twinvia via3 $xcmfb $ystub 0.4 0.4
    capcm::twinvia via2 $xcmfb [dict get $track cmfb]
    capcm::twinvia via2 [expr {$xsense + 2.0}] [dict get $track outp]

    # refresh capacitors, top plates through an island
    capcm::twin metal3 [expr {$xisland - 0.275}] 2.8 [expr {$xisland + 0.275}] 3.95
    capcm::twin metal4 [expr {$xisland - 0.25}] 3.1 [expr {$xrefresh - 2.66}] 3.9
    capcm::twinvia via3 $xisland 3.5 0.4 0.4
    capcm::twinvia via2 $xisland [dict get $track rcp]
    capcm::twinvia via2 [expr {$xrefresh + 2.255}] [dict get $track rop]

    # ibias spine
    capcm::axis metal1 [expr {$xibias - 0.15}] -2.7 [expr {$xibias + 0.15}] 2.7
    capcm::twinvia via1 $xibias [dict get $track ibias]

    # rings to the supply rails
    set xring [expr {$xlast + 0.79}]
    capcm::twin metal1 [expr {$xring - 0.15}] [expr {$ypmos - 0.25}] [expr {$xring + 0.15}] \
        [expr {$ypmos + 0.25}]
    capcm::twin metal1 [expr {$xring - 0.15}] [expr {$ynmos - 0.25}] [expr {$xring + 0.15}] \
        [expr {$ynmos + 0.25}]
    capcm::twinvia via1 $xring $ypmos
    capcm::twinvia via1 $xring $ynmos
    capcm::twin metal2 [expr {$xring - 0.2}] [expr {$ypmos - 0.15}] \
        [expr {[dict get $rails vdd] + 0.2}] [expr {$ypmos + 0.15}]
    capcm::twin metal2 [expr {$xring - 0.2}] [expr {$ynmos - 0.15}] \
        [expr {[dict get $rails vss] + 0.2}] [expr {$ynmos + 0.15}]

    # gate lines
    foreach {net xa} [list p2 [expr {$x1 - 0.2}] p1 [expr {$x2 - 0.2}]] {
        set y [dict get $gateline $net]
        capcm::twin metal2 $xa [expr {$y - 0.15}] [expr {[dict get $rails $net] + 0.2}] \
            [expr {$y + 0.15}]
    }
    capcm::axis metal2 [expr {$x2 - 0.2}] -0.9 [expr {[dict get $rails p1b] + 0.2}] -0.6

    # rails
    set ybottom [expr {1.2 - $mid}]
    foreach {net x} $rails {
        switch $net {
            vdd     {set ends [list [expr {-$ypmos}] $ypmos [expr {$mid - 1.25}]]}
            vss     {set ends [list $ybottom $ynmos 0 [expr {-$ynmos}]]}
            vcm     {set ends [list $ybottom [dict get $track vcm] [expr {-[dict get $track vcm]}]]}
            p2b     {set ends [list $ybottom 0.75]}
            p1b     {set ends [list $ybottom -0.75]}
            default {set ends [list $ybottom [dict get $gateline $net] [expr {-[dict get $gateline $net]}]]}
        }
        set ends [lsort -real $ends]
        capcm::axis metal1 [expr {$x - 0.15}] [expr {[lindex $ends 0] - 0.2}] [expr {$x + 0.15}] \
            [expr {[lindex $ends end] + 0.2}]
        foreach y $ends {
            capcm::axisvia via1 $x $y
        }
        if {$net eq "vdd"} {
            paint::pin vdd 0 [expr {$height - 1.4}] $width $height
        } elseif {$net eq "vss"} {
            paint::pin vss [expr {$x - 0.5}] 0 $width 1.4
        } else {
            paint::pin $net [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 1.4
        }
    }

    # pins on the left edge
    capcm::axis metal2 0 0.45 [expr {$xcmfb + 0.2}] 0.75
    capcm::axisvia via2 $xcmfb 0.6
    capcm::axis metal2 0 -0.75 [expr {$xibias + 0.2}] -0.45
    capcm::axisvia via1 $xibias -0.6
    foreach {net y} {outp 4.0 cmfb 0.6 ibias -0.6 outn -4.0} {
        paint::pin $net 0 [expr {$mid + $y - 0.3}] 1.0 [expr {$mid + $y + 0.3}]
    }

    paint::flush
    paint::finish $width $height
}
