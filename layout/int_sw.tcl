#-------------------------------------------------------------------------------
# int_sw.tcl    Sampler and DAC switches of the integrator
#-------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] paint.tcl]

namespace eval int_sw {}

#---------------------------------------------------------------- paint helpers

proc int_sw::via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.14}] [expr {$x + 0.16}] [expr {$y + 0.14}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc int_sw::via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.17}]  [expr {$y - 0.17}] [expr {$x + 0.17}]  [expr {$y + 0.17}]
    rect via2   [expr {$x - 0.14}]  [expr {$y - 0.14}] [expr {$x + 0.14}]  [expr {$y + 0.14}]
}

# Contacts are staggered to the left of the rail because Magic does not
# stack mcon, via1 and via2 on one spot.
proc int_sw::stack {x y} {
    rect locali [expr {$x - 0.95}] [expr {$y - 0.2}] [expr {$x - 0.45}] [expr {$y + 0.2}]
    rect metal1 [expr {$x - 0.87}] [expr {$y - 0.16}] [expr {$x - 0.22}] [expr {$y + 0.16}]
    rect mcon   [expr {$x - 0.785}] [expr {$y - 0.085}] [expr {$x - 0.615}] [expr {$y + 0.085}]
    via1 [expr {$x - 0.35}] $y
    rect metal2 [expr {$x - 0.35}] [expr {$y - 0.14}] $x [expr {$y + 0.14}]
    via2 $x $y
}

#--------------------------------------------------------------------- devices

# Every device is drawn with its gate contact on top and mirrored about
# its own centre where the gate must face down.
proc int_sw::mos {name device w l cx cy flip} {
    variable dev
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name w $w l $l topc 1 botc 0
    select cell $name
    if {$flip} {
        upsidedown
        select cell $name
    }
    set b [box values]
    set dx [expr {round($cx / 0.005) - ([lindex $b 0] + [lindex $b 2]) / 2}]
    set dy [expr {round($cy / 0.005) - ([lindex $b 1] + [lindex $b 3]) / 2}]
    move to [expr {[lindex $b 0] + $dx}]i [expr {[lindex $b 1] + $dy}]i
    select clear

    # Guard ring outer half-sizes as the kit generator draws them
    set hy [expr {$w / 2.0 + ([string match pfet* $device] ? 0.74 : 0.715)}]
    set dev($name) [list $cx $cy [expr {$l / 2.0 + 0.8}] $hy $l $w $flip]
}

proc int_sw::ring {name} {
    variable dev
    lassign $dev($name) cx cy hx hy
    return [list [expr {$cx - $hx}] [expr {$cy - $hy}] [expr {$cx + $hx}] [expr {$cy + $hy}]]
}

# Stub from a terminal to its track, with via1 unless the net is a jumper
proc int_sw::hook {zone net x y0} {
    variable track
    variable points
    set y [lindex $track($zone,$net) 0]
    rect metal1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $y
    lappend points($zone,$net) $x
    if {[llength $track($zone,$net)] == 1} {
        via1 $x $y
    }
}

proc int_sw::route {name left right gate sdzone gatezone} {
    variable dev
    lassign $dev($name) cx cy hx hy l w flip
    set offset [expr {$l / 2.0 + 0.145}]
    set sign [expr {$flip ? -1 : 1}]
    set yexit [expr {$cy - $sign * ($hy - 0.66)}]
    set ygate [expr {$cy + $sign * ($hy - 0.6)}]
    hook $sdzone $left  [expr {$cx - $offset}] $yexit
    hook $sdzone $right [expr {$cx + $offset}] $yexit
    hook $gatezone $gate $cx $ygate
}

proc int_sw::zone {name y0 nets {jumpers {}} {yjumper 0}} {
    variable track
    foreach net $nets {
        set track($name,$net) [expr {$y0 + 0.6 * [lsearch $nets $net]}]
    }
    foreach net $jumpers {
        set track($name,$net) [list $yjumper jumper]
    }
}

# Tie a row of guard rings together in li and take it to a rail
proc int_sw::tie {names y xrail} {
    set previous {}
    foreach name $names {
        lassign [ring $name] x1 y1 x2 y2
        if {$previous ne {}} {
            rect locali [expr {$previous - 0.17}] [expr {$y - 0.15}] [expr {$x1 + 0.17}] [expr {$y + 0.15}]
        }
        set previous $x2
    }
    rect locali [expr {$previous - 0.17}] [expr {$y - 0.15}] [expr {$xrail - 0.9}] [expr {$y + 0.15}]
    stack $xrail $y
    rail $xrail $y
}

proc int_sw::rail {x y} {
    variable railspan
    if {[info exists railspan($x)]} {
        lassign $railspan($x) low high
        set railspan($x) [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        set railspan($x) [list $y $y]
    }
}

proc int_sw::well {names} {
    set box {}
    foreach name $names {
        lassign [ring $name] x1 y1 x2 y2
        if {$box eq {}} { set box [list $x1 $y1 $x2 $y2] }
        lassign $box bx1 by1 bx2 by2
        set box [list [expr {min($bx1, $x1)}] [expr {min($by1, $y1)}] \
                      [expr {max($bx2, $x2)}] [expr {max($by2, $y2)}]]
    }
    lassign $box bx1 by1 bx2 by2
    rect nwell [expr {$bx1 - 0.18}] [expr {$by1 - 0.18}] [expr {$bx2 + 0.18}] [expr {$by2 + 0.18}]
}

#------------------------------------------------------------------------ block

proc draw_int_sw {} {
    namespace eval int_sw {
        array unset dev
        array unset track
        array unset points
        array unset railspan

        # Box values below are read in internal units (0.005 um)
        set callerunits [units]
        units internal

        # Clear a copy left in memory or read from a stale int_sw.mag
        load int_sw
        foreach instance [cellname list childinst int_sw] {
            select cell $instance
            delete
        }
        box -1000um -1000um 1000um 1000um
        erase
        erase labels
        select clear

        # Floorplan
        set width  34.2
        set height 52.0
        set xvss   31.6
        set xvdd   32.6
        set column {14.6 17.1 19.6 22.1 24.6 27.1}
        set logic  {14.5 16.65 18.8 20.95 23.1 25.25 27.4 29.55}
        array set vertical {
            refp 1.6  refn 2.3  vcm 3.0
            p1 4.0  p1b 5.2  p1d 6.4  p1db 7.6  p2 8.8  p2b 10.0
            pass 10.8  passb 11.5  cross 12.2  crossb 12.9
            p2d 15.4  p2db 16.6  d 17.8  db 19.0
        }
        set vertical(vss) $xvss
        set vertical(vdd) $xvdd

        # Vertical stack, bottom up
        set ymid  33.08
        set ylnz  2.1
        set yln   5.3
        set ygate 7.75
        set ylp   10.15
        set ylpz  13.27
        set ybch  16.27
        set ypl   19.27
        set ylz   23.35
        set ynl   30.98
        set ymch  31.58

        zone lnz  $ylnz  {passb crossb pass cross vss} {nanda nandb} [expr {$yln - 0.35}]
        zone gate $ygate {d db p2d p2db}
        # Jumpers clear the rings of the 0.84 um PMOS (2.32 um tall)
        zone lpz  $ylpz  {vdd pass cross passb crossb} {norap norbp} [expr {$ylp + 2.32 + 0.35}]
        zone bch  $ybch  {crossb passb p1db p1b p2b}
        zone lz   $ylz   {topn inn botn refn refp vcm sum_n}
        zone mch  $ymch  {cross pass p1d p1 p2 p2b}
        zone uz   [expr {2 * $ymid - $ylz - 3.6}]  {sum_p vcm refn refp botp inp topp}
        zone tch  [expr {2 * $ymid - $ybch - 2.4}] {p2b p1b p1db passb crossb}
        zone vcmpin $ymid {vcm}

        # Switch columns: NMOS and PMOS of each half, sizes, nets of each half
        set switches {
            XMCNP  XMCPP  XMCNN  XMCPN  1  0.15  2  {refn  botp  cross crossb}  {refp  botn  cross crossb}
            XDSNP  XDSPP  XDSNN  XDSPN  1  0.15  2  {refp  botp  pass  passb}   {refn  botn  pass  passb}
            XMINP  XMIPP  XMINN  XMIPN  2  0.5   2  {inp   botp  p1d   p1db}    {inn   botn  p1d   p1db}
            XMTNP  XMTPP  XMTNN  XMTPN  2  0.5   1  {vcm   topp  p1    p1b}     {vcm   topn  p1    p1b}
            XMSNP  XMSPP  XMSNN  XMSPN  2  0.5   1  {sum_p topp  p2    p2b}     {sum_n topn  p2    p2b}
            XMDMP  {}     XMDMN  {}     1  0.5   0  {sum_p sum_p p2b   {}}      {sum_n sum_n p2b   {}}
        }

        # Sampler and reference gates
        set upperp {}; set uppern {}; set lowerp {}; set lowern {}
        set index 0
        foreach {nup pup nlo plo wn ln wp upper lower} $switches {
            set cx [lindex $column $index]
            incr index
            set hyn [expr {$wn / 2.0 + 0.715}]
            mos $nup nfet_01v8_lvt $wn $ln $cx [expr {2 * $ymid - $ynl + $hyn}] 1
            mos $nlo nfet_01v8_lvt $wn $ln $cx [expr {$ynl - $hyn}] 0
            route $nup {*}[lrange $upper 0 2] uz mch
            route $nlo {*}[lrange $lower 0 2] lz mch
            lappend uppern $nup
            lappend lowern $nlo
            if {$pup eq {}} continue
            set hyp [expr {$wp / 2.0 + 0.74}]
            mos $pup pfet_01v8 $wp 0.15 $cx [expr {2 * $ymid - $ypl - $hyp}] 0
            mos $plo pfet_01v8 $wp 0.15 $cx [expr {$ypl + $hyp}] 1
            route $pup {*}[lrange $upper 0 1] [lindex $upper 3] uz tch
            route $plo {*}[lrange $lower 0 1] [lindex $lower 3] lz bch
            lappend upperp $pup
            lappend lowerp $plo
        }

        # Select logic: one gate input per column
        set gates {
            XMAN1 XMAP1 0.84 db   {pass vss}    {vdd norap}
            XMAN2 XMAP2 0.84 p2db {vss pass}    {norap pass}
            XMAN3 XMAP3 0.42 d    {passb nanda} {vdd passb}
            XMAN4 XMAP4 0.42 p2d  {nanda vss}   {passb vdd}
            XMBN1 XMBP1 0.84 d    {cross vss}   {vdd norbp}
            XMBN2 XMBP2 0.84 p2db {vss cross}   {norbp cross}
            XMBN3 XMBP3 0.42 db   {crossb nandb} {vdd crossb}
            XMBN4 XMBP4 0.42 p2d  {nandb vss}   {crossb vdd}
        }
        set logicn {}; set logicp {}
        set index 0
        foreach {nname pname wp gate nnets pnets} $gates {
            set cx [lindex $logic $index]
            incr index
            mos $nname nfet_01v8 0.42 0.15 $cx [expr {$yln + 0.925}] 0
            mos $pname pfet_01v8 $wp  0.15 $cx [expr {$ylp + $wp / 2.0 + 0.74}] 1
            route $nname {*}$nnets $gate lnz gate
            route $pname {*}$pnets $gate lpz gate
            lappend logicn $nname
            lappend logicp $pname
        }

        # Wells and guard rings
        well $upperp
        well $lowerp
        well $logicp
        tie $uppern [expr {2 * $ymid - $ynl + 0.45}] $xvss
        tie $lowern [expr {$ynl - 0.45}] $xvss
        tie $logicn [expr {$yln + 0.925}] $xvss
        tie $upperp [expr {2 * $ymid - $ypl - 0.45}] $xvdd
        tie $lowerp [expr {$ypl + 0.45}] $xvdd
        tie $logicp [expr {$ylp + 0.45}] $xvdd

        # Pins on the left and right edges
        set edgepins {
            left inp uz  left refp uz  left vcm vcmpin  left refn lz  left inn lz
            right topp uz  right botp uz  right sum_p uz
            right sum_n lz  right botn lz  right topn lz
        }
        foreach {edge net zone} $edgepins {
            set y [lindex $track($zone,$net) 0]
            if {$edge eq "left"} {
                lappend points($zone,$net) 0.16
                paint::pin $net 0 [expr {$y - 0.3}] 1.6 [expr {$y + 0.3}]
            } else {
                lappend points($zone,$net) [expr {$width - 0.16}]
                paint::pin $net [expr {$width - 1.6}] [expr {$y - 0.3}] $width [expr {$y + 0.3}]
            }
        }

        # Jumpers and tracks
        foreach key [array names points] {
            lassign [split $key ,] zone net
            lassign $track($key) y jumper
            set xs $points($key)
            if {$jumper ne {}} {
                rect metal1 [expr {[tcl::mathfunc::min {*}$xs] - 0.115}] [expr {$y - 0.13}] \
                            [expr {[tcl::mathfunc::max {*}$xs] + 0.115}] [expr {$y + 0.13}]
                continue
            }
            if {[info exists vertical($net)]} {
                lappend xs $vertical($net)
                via2 $vertical($net) $y
                rail $vertical($net) $y
            }
            rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {$y - 0.14}] \
                        [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] [expr {$y + 0.14}]
        }

        # Pins on the bottom and top edges
        foreach net {p1 p1b p1d p1db p2 p2b p2d p2db d db} {
            set x $vertical($net)
            paint::pin $net [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 1.6
            via2 $x 1.3
            rail $x 1.3
        }
        paint::pin vss 20.2 0 [expr {$width - 1.0}] 1.6
        via2 $xvss 1.3
        rail $xvss 1.3
        paint::pin vdd 1.2 [expr {$height - 1.6}] [expr {$width - 1.2}] $height
        via2 $xvdd [expr {$height - 1.3}]
        rail $xvdd [expr {$height - 1.3}]

        # Vertical metal3
        foreach x [array names railspan] {
            lassign $railspan($x) low high
            rect metal3 [expr {$x - 0.17}] [expr {$low - 0.17}] [expr {$x + 0.17}] [expr {$high + 0.17}]
        }

        select clear
        box 0 0 0 0
        units {*}$callerunits
    }
}
