#-------------------------------------------------------------------------------
# angmod_integrator.tcl    Layout of the drawn integrator core
#-------------------------------------------------------------------------------
# Run by make layout in build/layout, with Magic's sky130A rc file.

#===============================================================================
# Common
#===============================================================================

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

#===============================================================================
# Sampler and DAC switches
#===============================================================================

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

proc int_sw::pin {net x1 y1 x2 y2} {
    rect metal2 $x1 $y1 $x2 $y2
    box [u $x1] [u $y1] [u $x2] [u $y2]
    label $net FreeSans 0.2um 0 0 0 c metal2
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
                pin $net 0 [expr {$y - 0.3}] 1.6 [expr {$y + 0.3}]
            } else {
                lappend points($zone,$net) [expr {$width - 0.16}]
                pin $net [expr {$width - 1.6}] [expr {$y - 0.3}] $width [expr {$y + 0.3}]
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
            pin $net [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 1.6
            via2 $x 1.3
            rail $x 1.3
        }
        pin vss 20.2 0 [expr {$width - 1.0}] 1.6
        via2 $xvss 1.3
        rail $xvss 1.3
        pin vdd 1.2 [expr {$height - 1.6}] [expr {$width - 1.2}] $height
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

#===============================================================================
# Capacitor array and CMFB
#===============================================================================

#------------------------------------------------------------- Helpers

namespace eval capcm {
    variable vias {}
}

# Vias are collected and painted after the wires, because paint of a metal
# over a contact in Magic can replace the contact.
proc capcm::via {type x y {w 0.3} {h 0.3}} {
    lappend ::capcm::vias [list $type [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] \
        [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]]
}

proc capcm::flush {} {
    foreach item $::capcm::vias {
        rect {*}$item
    }
    set ::capcm::vias {}
}

proc capcm::pin {net x1 y1 x2 y2} {
    rect metal2 $x1 $y1 $x2 $y2
    label $net FreeSans 0.2um 0 0 0 c metal2
}

proc capcm::start {cell} {
    load $cell
    box -2000um -2000um 2000um 2000um
    select area
    delete
    set ::capcm::vias {}
}

proc capcm::device {name device x y args} {
    box [u $x] [u $y] [u $x] [u $y]
    magic::gencell sky130::$device $name {*}$args
}

# The boundary property is read in the current snap units, so it is set
# with the internal grid selected.
proc capcm::finish {width height} {
    select clear
    box 0 0 [u $width] [u $height]
    set saved [snap]
    snap internal
    property FIXED_BBOX [box values]
    snap $saved
}

#------------------------------------------------------------- Capacitor array

proc draw_int_caps {} {
    capcm::start int_caps

    # unit and grid
    set unitwidth  6.71
    set unitheight 5.25
    set gapx       2.2
    set gapy       3.0
    set pitchx     [expr {$unitwidth + $gapx}]
    set pitchy     [expr {$unitheight + $gapy}]
    set x0         1.2
    set y0         1.4
    set width      [expr {2 * $x0 + 5 * $pitchx + $unitwidth}]
    set height     [expr {$y0 + 5 * $pitchy + $unitheight + 1.2}]

    # inner 4 x 4, listed from the top row down
    set plan {
        {CiP CsP CsN CiN}
        {CiP CiN CiP CiN}
        {CiN CiP CiN CiP}
        {CiN CsN CsP CiP}
    }
    set plates {CsP {topp botp} CsN {topn botn} CiP {sum_p outp} CiN {sum_n outn}}

    # track offsets, top plates in the channels and bottom plates under the rows
    set topslot    {sum_p 0.84 topp 0.28 topn -0.28 sum_n -0.84}
    set bottomslot {outp 1.65 botp 0.55 botn -0.55 outn -1.65}

    # trunks under the dummy columns
    set xright     [expr {$x0 + 5 * $pitchx}]
    set trunk      [list topp 7.3 sum_p 6.7 botp 6.1 botn 5.5 sum_n 4.9 topn 4.3 \
        outp [expr {$xright + 0.6}] outn [expr {$xright + 1.2}]]

    # units
    set tracks [dict create]
    set count [dict create]
    for {set row 0} {$row < 6} {incr row} {
        for {set col 0} {$col < 6} {incr col} {
            set xl [expr {$x0 + $col * $pitchx}]
            set yl [expr {$y0 + $row * $pitchy}]
            set xc [expr {$xl + $unitwidth / 2.0}]
            set yc [expr {$yl + $unitheight / 2.0}]
            set inner [expr {$row >= 1 && $row <= 4 && $col >= 1 && $col <= 4}]
            if {$inner} {
                set group [lindex $plan [expr {4 - $row}] [expr {$col - 1}]]
                dict incr count $group
                set name X[string toupper $group][dict get $count $group]
            } else {
                set name XDUM${row}${col}
            }
            capcm::device $name sky130_fd_pr__cap_mim_m3_1 $xl $yl w 4.85 l 4.85

            if {!$inner} {
                # dummy plates tied, ring joined on metal3
                rect metal4 [expr {$xc + 1.4}] [expr {$yc - 2.23}] \
                    [expr {$xc + 2.9}] [expr {$yc + 2.23}]
                if {$col < 5 && ($row == 0 || $row == 5)} {
                    rect metal3 [expr {$xl + $unitwidth}] $yl [expr {$xl + $pitchx}] \
                        [expr {$yl + $unitheight}]
                }
                if {$row < 5 && ($col == 0 || $col == 5)} {
                    rect metal3 $xl [expr {$yl + $unitheight}] [expr {$xl + $unitwidth}] \
                        [expr {$yl + $pitchy}]
                }
                if {$row == 0} {
                    rect metal2 [expr {$xc + 2.1}] 1.0 [expr {$xc + 2.4}] [expr {$yl + 0.7}]
                    capcm::via via2 [expr {$xc + 2.25}] [expr {$yl + 0.5}]
                }
                continue
            }

            lassign [dict get $plates $group] top bottom
            set side [expr {$row >= 3 ? 1 : -1}]

            # Top plates leave on metal4 to a metal3 island in the gap on the left,
            # because unrelated metal3 must stay 1.34 um from any MiM cap.
            set gap [expr {$xl - $gapx}]
            set ystub [expr {$yc + $side * 1.83}]
            set ytrack [expr {$yc + $side * ($unitheight + $gapy) / 2.0 + [dict get $topslot $top]}]
            rect metal4 [expr {$gap + 0.475}] [expr {$ystub - 0.4}] [expr {$xl + 0.7}] \
                [expr {$ystub + 0.4}]
            rect metal3 [expr {$gap + 0.45}] [expr {min($ystub, $ytrack) - 0.2}] \
                [expr {$gap + 1.0}] [expr {max($ystub, $ytrack) + 0.2}]
            capcm::via via3 [expr {$gap + 0.725}] $ystub 0.4 0.4
            capcm::via via2 [expr {$gap + 0.725}] $ytrack
            dict lappend tracks "$top $ytrack" [expr {$gap + 0.725}]

            # bottom plate straight down to its track
            set ybottom [expr {$yc + [dict get $bottomslot $bottom]}]
            capcm::via via2 [expr {$xc + 2.25}] $ybottom
            dict lappend tracks "$bottom $ybottom" [expr {$xc + 2.25}]
        }
    }

    # pins sit on one track of each net
    set ytop       [expr {$y0 + 4 * $pitchy + $unitheight / 2.0}]
    set ymid       [expr {$y0 + 3 * $pitchy + $unitheight / 2.0}]
    set channeltop [expr {$ytop + $pitchy / 2.0}]
    set channelmid [expr {$ymid + $pitchy / 2.0}]
    set ycentre    [expr {$y0 + (5 * $pitchy + $unitheight) / 2.0}]
    set yflip      [expr {2 * $ycentre}]
    set leftpins [list \
        topp  [expr {$channeltop + 0.28}] \
        botp  [expr {$ytop + 0.55}] \
        sum_p [expr {$channelmid + 0.84}] \
        sum_n [expr {$yflip - $channelmid - 0.84}] \
        botn  [expr {$yflip - $ytop - 0.55}] \
        topn  [expr {$yflip - $channeltop - 0.28}]]
    set rightpins [list \
        outp  [expr {$ytop + 1.65}] \
        sum_p [expr {$channelmid + 0.84}] \
        sum_n [expr {$yflip - $channelmid - 0.84}] \
        outn  [expr {$yflip - $ytop - 1.65}]]

    # tracks, trunks and pins
    set trunky [dict create]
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
        capcm::via via1 $xtrunk $y
        dict lappend trunky $net $y
        foreach {pinnet piny} $leftpins {
            if {$pinnet eq $net && abs($piny - $y) < 0.001} {
                set xa 0
                capcm::pin $net 0 [expr {$y - 0.3}] 1.0 [expr {$y + 0.3}]
            }
        }
        foreach {pinnet piny} $rightpins {
            if {$pinnet eq $net && abs($piny - $y) < 0.001} {
                set xb $width
                capcm::pin $net [expr {$width - 1.0}] [expr {$y - 0.3}] $width [expr {$y + 0.3}]
            }
        }
        rect metal2 $xa [expr {$y - 0.15}] $xb [expr {$y + 0.15}]
    }
    dict for {net ys} $trunky {
        set ys [lsort -real $ys]
        set xtrunk [dict get $trunk $net]
        rect metal1 [expr {$xtrunk - 0.15}] [expr {[lindex $ys 0] - 0.2}] \
            [expr {$xtrunk + 0.15}] [expr {[lindex $ys end] + 0.2}]
    }

    # substrate pin under the dummy row
    capcm::pin vss $x0 0 [expr {$width - $x0}] 1.0

    capcm::flush
    capcm::finish $width $height
}

#------------------------------------------------------------- CMFB

# Shapes given against the horizontal axis, twin shapes repeated in the lower half
proc capcm::twin {layer x1 y1 x2 y2} {
    set mid $::capcm::mid
    rect $layer $x1 [expr {$mid + $y1}] $x2 [expr {$mid + $y2}]
    rect $layer $x1 [expr {$mid - $y2}] $x2 [expr {$mid - $y1}]
}

proc capcm::twinvia {type x y {w 0.3} {h 0.3}} {
    capcm::via $type $x [expr {$::capcm::mid + $y}] $w $h
    capcm::via $type $x [expr {$::capcm::mid - $y}] $w $h
}

proc capcm::axis {layer x1 y1 x2 y2} {
    set mid $::capcm::mid
    rect $layer $x1 [expr {$mid + $y1}] $x2 [expr {$mid + $y2}]
}

proc capcm::axisvia {type x y {w 0.3} {h 0.3}} {
    capcm::via $type $x [expr {$::capcm::mid + $y}] $w $h
}

proc draw_int_cmfb {} {
    capcm::start int_cmfb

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
        {19.40 XMN6 XMP6 XMN8 XMP8 p1}
        {20.98 XMN2 XMP2 XMN4 XMP4 p2}
        {22.56 XMN5 XMP5 XMN7 XMP7 p1}
        {24.14 XMN1 XMP1 XMN3 XMP3 p2}
    }
    set xlast    [lindex $columns end 0]
    set xdummy   13.6
    set xsense   6.27
    set xrefresh 14.845
    set xcmfb    1.8
    set xibias   1.2
    set xisland  10.015

    # rails and their bottom pins
    set rails {vdd 26.1 p1 27.3 p1b 28.5 p2 29.7 p2b 30.9 vcm 32.1 vss 33.3}
    set gateline {p1 6.4 p2 6.9 p1b 0.75 p2b -0.75}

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
        capcm::device $name sky130_fd_pr__cap_mim_m3_1 [expr {$x - $ox}] [expr {$y - $oy}] w $w l $w
    }

    # Switches of the lower half are the same cells flipped, so every P gate
    # contact faces the p1b and p2b lines on the axis.
    foreach column $columns {
        lassign $column x ntop ptop nbottom pbottom gate
        capcm::device $ntop sky130_fd_pr__nfet_01v8_lvt [expr {$x - 0.79}] \
            [expr {$mid + $ynmos - 0.84}] {*}$nfet
        capcm::device $ptop sky130_fd_pr__pfet_01v8 [expr {$x - 0.79}] \
            [expr {$mid + $ypmos - 0.865}] {*}$pfet
        capcm::device $nbottom sky130_fd_pr__nfet_01v8_lvt [expr {$x - 0.79}] \
            [expr {$mid - $ynmos - 0.84}] {*}$nfet
        select cell $nbottom
        upsidedown
        capcm::device $pbottom sky130_fd_pr__pfet_01v8 [expr {$x - 0.79}] \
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
    capcm::device XMD9 sky130_fd_pr__nfet_01v8_lvt [expr {$xdummy - 0.79}] [expr {$mid - 0.84}] {*}$nfet
    capcm::axis metal1 [expr {$xdummy - 0.15}] 0.215 [expr {$xdummy + 0.15}] 0.95
    capcm::axis metal1 [expr {$xdummy - 0.335}] -0.85 [expr {$xdummy - 0.105}] 0
    capcm::axis metal1 [expr {$xdummy + 0.105}] -0.85 [expr {$xdummy + 0.335}] 0
    capcm::axis metal1 [expr {$xdummy - 0.335}] -0.85 [expr {$xdummy + 0.335}] -0.55
    capcm::axis metal1 [expr {$xdummy + 0.64}] -0.25 [expr {$xdummy + 0.94}] 0.25
    capcm::axisvia via1 $xdummy 0.75
    capcm::axisvia via1 $xdummy -0.7
    capcm::axisvia via1 [expr {$xdummy + 0.79}] 0
    capcm::axis metal2 [expr {$xdummy - 0.2}] 0.6 [expr {[dict get $rails p1b] + 0.2}] 0.9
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
    foreach {net xa} [list p1 [expr {$x1 - 0.2}] p2 [expr {$x2 - 0.2}]] {
        set y [dict get $gateline $net]
        capcm::twin metal2 $xa [expr {$y - 0.15}] [expr {[dict get $rails $net] + 0.2}] \
            [expr {$y + 0.15}]
    }
    capcm::axis metal2 [expr {$x2 - 0.2}] -0.9 [expr {[dict get $rails p2b] + 0.2}] -0.6

    # rails
    set ybottom [expr {1.2 - $mid}]
    foreach {net x} $rails {
        switch $net {
            vdd     {set ends [list [expr {-$ypmos}] $ypmos [expr {$mid - 1.25}]]}
            vss     {set ends [list $ybottom $ynmos 0 [expr {-$ynmos}]]}
            vcm     {set ends [list $ybottom [dict get $track vcm] [expr {-[dict get $track vcm]}]]}
            p1b     {set ends [list $ybottom 0.75]}
            p2b     {set ends [list $ybottom -0.75]}
            default {set ends [list $ybottom [dict get $gateline $net] [expr {-[dict get $gateline $net]}]]}
        }
        set ends [lsort -real $ends]
        capcm::axis metal1 [expr {$x - 0.15}] [expr {[lindex $ends 0] - 0.2}] [expr {$x + 0.15}] \
            [expr {[lindex $ends end] + 0.2}]
        foreach y $ends {
            capcm::axisvia via1 $x $y
        }
        if {$net eq "vdd"} {
            capcm::pin vdd 0 [expr {$height - 1.4}] $width $height
        } elseif {$net eq "vss"} {
            capcm::pin vss [expr {$x - 0.5}] 0 $width 1.4
        } else {
            capcm::pin $net [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 1.4
        }
    }

    # pins on the left edge
    capcm::axis metal2 0 0.45 [expr {$xcmfb + 0.2}] 0.75
    capcm::axisvia via2 $xcmfb 0.6
    capcm::axis metal2 0 -0.75 [expr {$xibias + 0.2}] -0.45
    capcm::axisvia via1 $xibias -0.6
    foreach {net y} {outp 4.0 cmfb 0.6 ibias -0.6 outn -4.0} {
        capcm::pin $net 0 [expr {$mid + $y - 0.3}] 1.0 [expr {$mid + $y + 0.3}]
    }

    capcm::flush
    capcm::finish $width $height
}

#===============================================================================
# OTA
#===============================================================================

namespace eval ota {}

#------------------------------------------------------------- Helpers

proc ota::hwire {layer y x1 x2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc ota::vwire {layer x y1 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# Via stack from metal(low) to metal(high); the m1 pad runs along the column
# or strip it lands on (dir v or h), as via1 needs 0.03 um more one way.
proc ota::stack {x y low high {dir v}} {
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
    ota::vwire metal1 $x [expr {$y1 - $reach}] [expr {$y2 + $reach}] 0.2
}

# Dummy: drain, source and gate tied in metal1, source strapped to the ring
proc ota::dummy {kind w l x y} {
    set sd [ota::sd $l]
    ota::hwire metal1 $y [expr {$x - $sd}] [expr {$x + $sd}] 0.2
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
        ota::stack [expr {$x - $sd}] $y 1 3
        if {$net eq "dummy"} {
            ota::dummy $kind $w $l $x $y
        } else {
            set slot [expr {$x + [dict get $slots $net]}]
            ota::stack [expr {$x + $sd}] $y 1 2
            ota::hwire metal2 $y $slot [expr {$x + $sd}]
            ota::stack $slot $y 2 3
            lappend live $y
        }
        incr k
    }
    set top [expr {$y0 + ($k - 1) * $pitch}]
    ota::spine $kind $w $x [lindex $live 0] [lindex $live end]
    ota::vwire metal3 [expr {$x - $sd}] $y0 $rail
    ota::stack [expr {$x - $sd}] $rail 2 3
    dict for {net offset} $slots {
        ota::vwire metal3 [expr {$x + $offset}] $y0 $top
    }
}

proc ota::pin {name x1 y1 x2 y2} {
    rect metal2 $x1 $y1 $x2 $y2
    label $name FreeSans 0.2um 0 0 0 c metal2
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
        ota::stack [expr {$c1 - 0.645}] $y 1 2
        ota::stack [expr {$c2 - 0.645}] $y 1 2
        ota::hwire metal2 $y [expr {$c1 - 0.645}] [expr {$c2 - 0.645}]
        ota::stack $tail $y 2 3
    }
    ota::vwire metal3 $tail [expr {$r1 + 1.0}] [expr {$r2 - 1.0}]
    ota::stack $tail $mid 3 4

    # quad drains: XMIP1, XMIN1, XMIN2, XMIP2
    set foldp 9.6
    set foldn 10.4
    foreach {c y line} [list $c1 [expr {$r2 + 1.0}] $foldp  $c2 $r2 $foldn \
                             $c1 [expr {$r1 - 1.0}] $foldn  $c2 $r1 $foldp] {
        set xd [expr {$c + 0.645}]
        ota::stack $xd $y 1 2
        ota::hwire metal2 $y $xd $line
        ota::stack $line $y 2 3
    }
    ota::vwire metal3 $foldp $r1 36.5
    ota::stack $foldp 36.5 3 4
    ota::vwire metal3 $foldn 23.5 $r2
    ota::stack $foldn 23.5 3 4

    # quad gates
    set top    [expr {$r2 + 2.275}]
    set middle [expr {$r1 + 2.275}]
    set bottom [expr {$r1 - 2.275}]
    ota::stack $c1 $top 1 3 h
    ota::stack $c2 $top 1 3 h
    ota::stack [expr {$c1 + 0.2}] $middle 1 2 h
    ota::hwire metal2 $middle [expr {$c1 + 0.2}] $c2
    ota::stack $c2 $middle 2 3
    ota::stack [expr {$c2 - 0.2}] $bottom 1 2 h
    ota::hwire metal2 $bottom [expr {$c2 - 0.2}] $c1
    ota::stack $c1 $bottom 2 3
    ota::vwire metal3 $c1 $bottom $r3
    ota::vwire metal3 $c2 $r0 $top

    # quad ring to vss through a corner dummy
    set xs [expr {$c3 - 0.645}]
    ota::stack $xs [expr {$r0 - 1.0}] 1 3
    ota::vwire metal3 $xs [expr {$r0 - 1.0}] 1.4
    ota::stack $xs 1.4 2 3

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
        ota::stack [expr {$x + $p}] 36.5 3 4
        ota::stack [expr {$x + $n}] 23.5 3 4
        ota::stack [expr {$x + 0.7}] 28.8 3 4
        ota::stack $x 31.2 1 4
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
    ota::vwire metal1 $xpc 39.66 47.0 0.2
    foreach {dx y} {-0.395 36.5  0.395 40.0  -0.395 28.8  0.395 31.2  -0.395 23.5  0.395 20.0} {
        ota::stack [expr {$xpc + $dx}] $y 1 4
    }

    # NMOS cascodes, bp and ibias cascodes
    set xnc 28.6
    ota::device XMNCN  nfet_01v8 4 1 $xnc 21.645
    ota::device XMNRC  nfet_01v8 4 1 $xnc 27.215
    ota::device XMNB1K nfet_01v8 4 1 $xnc 32.785
    ota::device XMNCP  nfet_01v8 4 1 $xnc 38.355
    rect locali 29.73 29.7 30.4 30.3
    ota::vwire metal1 $xnc 12.0 48.8 0.2
    foreach {dx y} {-0.645 37.5  0.645 40.0  -0.645 33.5  0.645 31.2
                    -0.645 26.5  0.645 28.2  -0.645 22.5  0.645 20.0} {
        ota::stack [expr {$xnc + $dx}] $y 1 4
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
        ota::stack [expr {$x - 1.4}] 37.5 3 4
        ota::stack [expr {$x - 0.7}] 22.5 3 4
        ota::stack [expr {$x + 0.7}] $mid 3 4
        ota::stack $x 18.5 1 4
    }
    ota::stack [expr {$xc - 1.4}] 26.5 3 4
    ota::stack [expr {$xc - 0.7}] 33.5 3 4
    ota::stack $xc 28.2 1 4
    ota::stack $xc 15.0 1 4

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
    ota::vwire metal1 $x 2.41 12.0 0.2
    ota::hwire metal1 12.0 $xnc $x 0.2
    ota::hwire metal1 9.755 [expr {$x - 0.645}] $x 0.2
    set left  [expr {$x - 3.645}]
    set right [expr {$x + 3.645}]
    foreach {xs y1 y2} [list [expr {$x + 0.645}] 9.755 9.755  $right 6.975 9.755 \
                             $left 4.985 6.975  $right 2.995 4.985  $left 1.0 2.995] {
        ota::stack $xs $y2 1 2
        if {$y1 != $y2} {ota::stack $xs $y1 1 2}
        ota::vwire metal2 $xs $y1 $y2
    }
    ota::hwire metal2 9.755 [expr {$x + 0.645}] $right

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
        ota::stack [expr {$xt1 - 2.145}] $y 1 3
        rect metal1 [expr {$xt1 + 2.03}] [expr {$y - 0.1}] [expr {$xt2 - 2.03}] [expr {$y + 0.1}]
        rect metal1 [expr {$xt2 + 2.03}] [expr {$y - 0.1}] [expr {$xd - 0.28}] [expr {$y + 0.1}]
        ota::spine pfet_01v8 2 $xd $y $y
        set yg [expr {$y + 0.53}]
        ota::stack [expr {$xt1 - 1.0}] $yg 1 2 h
        ota::stack [expr {$xt2 - 1.0}] $yg 1 2 h
        ota::stack $xd $yg 1 2
        ota::stack $cp $yg 2 3
        ota::hwire metal2 $yg [expr {$xt1 - 1.0}] $xd
    }
    rect metal1 [expr {$xd - 0.1}] 53.63 [expr {$xd + 0.395}] 53.95
    ota::stack [expr {$xd + 0.395}] 53.79 1 2
    ota::hwire metal2 53.79 $xd [expr {$xd + 0.395}]
    ota::stack [expr {$xd + 0.395}] 48.8 1 4
    rect nwell 30.52 47.505 44.34 55.355
    ota::vwire metal3 [expr {$xt1 - 2.145}] 49.6 58.6
    ota::stack [expr {$xt1 - 2.145}] 58.6 2 3

    # cp from the bias rows to the PMOS cascode gates and XMNB2
    ota::vwire metal3 $cp 44.28 53.79
    ota::stack $xpc 47.0 1 2
    ota::hwire metal2 47.0 $xpc $cp
    ota::stack $cp 47.0 2 3

    # cn from XMPB3 to the NMOS cascode spine
    ota::stack $xnc 48.8 1 4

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
        ota::hwire metal4 $y $x1 $x2
    }

    #--------------------------------------------------------- Pins

    ota::pin vss 0 0 $width 1.8
    ota::pin vdd 0 58.2 $width $height
    foreach {name y} {outp 40.0 outn 20.0} {
        ota::stack 1.4 $y 2 4
        ota::pin $name 0 [expr {$y - 0.3}] 1.6 [expr {$y + 0.3}]
    }
    foreach {name y x} [list ota_p $r3 $c1 ota_n $r0 $c2] {
        ota::hwire metal2 $y 1.0 $x
        ota::stack $x $y 2 3
        ota::pin $name 0 [expr {$y - 0.3}] 1.6 [expr {$y + 0.3}]
    }
    foreach {name y} {outp 40.0 outn 20.0 cmc 18.5 ibias 15.0} {
        ota::stack $edge $y 2 4
        ota::pin $name [expr {$edge - 0.2}] [expr {$y - 0.3}] $width [expr {$y + 0.3}]
    }

    select clear
}

#===============================================================================
# Integrator
#===============================================================================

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

proc integrator::place {cell x y} {
    box [u $x] [u $y] [u $x] [u $y]
    getcell $cell child 0 0 parent [u $x] [u $y]
}

proc integrator::port {net layer x y} {
    rect $layer [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    label $net FreeSans 0.2um 0 0 0 c $layer
}

# The blocks share one horizontal axis of symmetry, with the positive half above.
proc draw_angmod_integrator {} {
    namespace eval integrator {
        set axis     40.0
        set sw_x     0.0
        set sw_y     [expr {$axis - 33.08}]
        set caps_x   40.2
        set caps_y   [expr {$axis - 24.65}]
        set ota_x    99.86
        set ota_y    [expr {$axis - 30.0}]
        set cm_x     154.86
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
    integrator::place int_sw   $sw_x   $sw_y
    integrator::place int_caps $caps_x $caps_y
    integrator::place int_ota  $ota_x  $ota_y
    integrator::place int_cmfb $cm_x   $cm_y

    #---------------------------------------------------------------- sampler to array
    set left  [expr {$sw_x + 33.4}]
    set right [expr {$caps_x + 0.5}]
    foreach {column sw_pin caps_pin} {
        38.7 42.81 41.43
        37.2 41.61 37.575
        35.7 39.21 33.74
    } {
        integrator::jog $left [expr {$sw_y + $sw_pin}] $column [expr {$caps_y + $caps_pin}] $right
        integrator::jog $left [expr {2 * $axis - $sw_y - $sw_pin}] $column \
            [expr {2 * $axis - $caps_y - $caps_pin}] $right
    }

    #---------------------------------------------------------------- array to OTA
    set left   [expr {$caps_x + 53.16}]
    set right  [expr {$ota_x + 0.8}]
    set column 97.0
    integrator::jog $left [expr {$caps_y + 38.675}] $column [expr {$ota_y + 40.0}] $right
    integrator::jog $left [expr {2 * $axis - $caps_y - 38.675}] $column \
        [expr {2 * $axis - $ota_y - 40.0}] $right

    #---------------------------------------------------------------- split loop ports
    # The summing nodes and the OTA inputs meet only in the level above, so
    # each gets a short stub into the gap, where that level joins them.
    foreach {net x1 x2 y} [list \
        sum_p $left  95.0 [expr {$caps_y + 33.74}] \
        sum_n $left  95.0 [expr {$caps_y + 15.56}] \
        ota_p $right 98.7 [expr {$ota_y + 38.355}] \
        ota_n $right 98.7 [expr {$ota_y + 21.645}]] {
        integrator::hwire $y $x1 $x2
        integrator::port $net metal2 $x2 $y
    }
    set cmc_y [expr {$ota_y + 18.5}]
    integrator::hwire $cmc_y [expr {$ota_x + 48.2}] [expr {$ota_x + 50.5}]
    integrator::port cmc metal2 [expr {$ota_x + 50.5}] $cmc_y

    #---------------------------------------------------------------- OTA to CMFB
    set left  [expr {$ota_x + 48.2}]
    set right [expr {$cm_x + 0.5}]
    integrator::jog $left [expr {$ota_y + 40.0}] 153.0 [expr {$cm_y + 12.8}] $right
    integrator::jog $left [expr {$ota_y + 20.0}] 152.0 [expr {$cm_y + 4.8}]  $right
    integrator::jog $left [expr {$ota_y + 15.0}] 151.0 [expr {$cm_y + 8.2}]  $right
    set cmfb_y [expr {$cm_y + 9.4}]
    integrator::hwire $cmfb_y 154.0 $right
    integrator::port cmfb  metal2 154.0 $cmfb_y
    integrator::port ibias metal3 151.0 [expr {$ota_y + 20.0}]
    integrator::port outp  metal3 97.0 [expr {$axis + 12.0}]
    integrator::port outn  metal3 97.0 [expr {$axis - 12.0}]

    #---------------------------------------------------------------- inputs
    foreach {net y} {inp 42.21 refp 41.01 refn 25.15 inn 23.95} {
        integrator::port $net metal2 0.3 [expr {$sw_y + $y}]
    }

    #---------------------------------------------------------------- supplies
    set right_end [expr {$cm_x + 34.7}]
    rect metal3 0.0 72.2 $right_end 73.8
    rect metal3 0.0 3.2  $right_end 4.8
    integrator::port vdd metal3 1.0 73.0
    integrator::port vss metal3 1.0 4.0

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
        integrator::port $net metal2 $x 5.8
    }
    set cm_pin_y [expr {$cm_y + 0.7}]
    foreach {net x cm_pin track} {p1 4.0 27.3 1.0 p1b 5.2 28.5 0.0 p2 8.8 29.7 -1.0 p2b 10.0 30.9 -2.0} {
        set x_cm [expr {$cm_x + $cm_pin}]
        foreach {xdrop ytop} [list $x $pin_y $x_cm $cm_pin_y] {
            rect metal2 [expr {$xdrop - 0.15}] $track [expr {$xdrop + 0.15}] $ytop
            integrator::via2 $xdrop $track
        }
        rect metal3 [expr {$x - 0.2}] [expr {$track - 0.2}] [expr {$x_cm + 0.2}] [expr {$track + 0.2}]
        integrator::port $net metal3 [expr {$x + 1.0}] $track
    }
    set vcm_y [expr {$sw_y + 33.08}]
    integrator::hwire $vcm_y -2.0 0.8
    integrator::via2 -2.0 $vcm_y
    integrator::vwire -2.0 1.8 $vcm_y
    set x_cm [expr {$cm_x + 32.1}]
    rect metal3 -2.2 1.8 [expr {$x_cm + 0.2}] 2.2
    rect metal2 [expr {$x_cm - 0.15}] 2.0 [expr {$x_cm + 0.15}] $cm_pin_y
    integrator::via2 $x_cm 2.0
    integrator::port vcm metal2 -1.0 $vcm_y
}

#-------------------------------------------------------------------------------
# Main
#-------------------------------------------------------------------------------

draw_angmod_integrator
load angmod_integrator
gds write angmod_integrator.gds
quit -noprompt
