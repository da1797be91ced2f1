# placement and wiring helpers for the drawn blocks (Magic, sky130A)

namespace eval lay {
    variable dev
    variable rows {}
    variable term
    variable spine
    variable channel
    array set dev {}
    array set term {}
    array set spine {}
}

# a length in um, snapped to the 5 nm units of the kit's generators
proc lay::q {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc lay::paint {layer x1 y1 x2 y2} {
    if {$x2 < $x1} { lassign [list $x1 $x2] x2 x1 }
    if {$y2 < $y1} { lassign [list $y1 $y2] y2 y1 }
    box [lay::q $x1]um [lay::q $y1]um [lay::q $x2]um [lay::q $y2]um
    magic::paint $layer
}

# vias with the kit's enclosures

proc lay::via1 {x y} {
    lay::paint metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    lay::paint metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    lay::paint via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc lay::via2 {x y} {
    lay::paint metal2 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
    lay::paint metal3 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
    lay::paint via2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc lay::via3 {x y} {
    lay::paint metal3 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    lay::paint metal4 [expr {$x - 0.24}] [expr {$y - 0.24}] [expr {$x + 0.24}] [expr {$y + 0.24}]
    lay::paint via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc lay::mcon {x y} {
    lay::paint metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    lay::paint mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Generated cells are placed with the lower left corner of their FIXED_BBOX at the box.
proc lay::gencell {name device cx cy bx by params} {
    box [lay::q [expr {$cx - $bx}]]um [lay::q [expr {$cy - $by}]]um [lay::q [expr {$cx - $bx}]]um [lay::q [expr {$cy - $by}]]um
    magic::gencell sky130::$device $name {*}$params
}

# ---- devices --------------------------------------------------------------------------------------------------

# A MOS device from the kit's generator, nets {drain gate source body}, placed later in a row. Stripes 0, 2, 4 ...
# are the source, 1, 3 ... the drain. Every terminal leaves the device on metal1, sources and drains down into the
# channel below its row, the gate and the body tie up into the channel above.
proc lay::mos {name model w l nf nets} {
    variable dev
    set p [expr {round($l / 0.005) + 58}]
    set c [expr {$nf * $p / 2}]
    set wu [expr {round($w / 0.005)}]
    set pmos [string match *pfet* $model]
    set yoff [expr {$pmos ? -36 : -31}]
    set yb [expr {$yoff - $wu / 2.0}]
    set yt [expr {$yoff + $wu / 2.0}]
    set ring [expr {$yt + ($pmos ? 150 : 140)}]
    set gtop [expr {$yt + ($pmos ? 87 : 78)}]
    set dev($name) [dict create kind mos model $model w $w l $l nf $nf nets $nets p $p c $c wu $wu pmos $pmos \
        yb $yb yt $yt ring $ring gtop $gtop \
        width [expr {2 * ($c + 167) * 0.005}] height [expr {($yt + ($pmos ? 220 : 210) - $yb + 148) * 0.005}] \
        bottom [expr {($yb - 148) * 0.005}]]
}

# A MIM capacitor, nets {top bottom}. Both plates leave the capacitor downwards on metal1.
proc lay::cap {name w l nets} {
    variable dev
    set wu [expr {round($w / 0.005)}]
    set lu [expr {round($l / 0.005)}]
    set hx [expr {($wu / 2.0 + 186) * 0.005}]
    set hy [expr {($lu / 2.0 + 40) * 0.005}]
    set dev($name) [dict create kind cap w $w l $l nets $nets wu $wu lu $lu hx $hx hy $hy \
        width [expr {2 * $hx + 0.4}] height [expr {2 * $hy + 2.2}] bottom [expr {-$hy - 2.2}]]
}

# Place a row of devices (names, or {gap G} entries) from x0 with its lowest well edge at y0.
proc lay::row {index x0 y0 items} {
    variable dev
    variable rows
    set x $x0
    set top $y0
    set names {}
    foreach item $items {
        if {[lindex $item 0] eq "gap"} { set x [expr {$x + [lindex $item 1]}]; continue }
        set d $dev($item)
        set cx [expr {$x + [dict get $d width] / 2.0}]
        if {[dict get $d kind] eq "cap"} { set cx [expr {$cx + 0.2}] }
        set cy [expr {$y0 - [dict get $d bottom]}]
        dict set dev($item) cx $cx
        dict set dev($item) cy $cy
        dict set dev($item) row $index
        set x [expr {$x + [dict get $d width] + 1.4}]
        set top [expr {max($top, $y0 + [dict get $d height])}]
        lappend names $item
    }
    lappend rows [list $index $y0 $top $names]
    return [list $x $top]
}

# Draw a placed device and record its terminals.
proc lay::draw {name} {
    variable dev
    variable term
    set d $dev($name)
    set cx [dict get $d cx]
    set cy [dict get $d cy]
    set r [dict get $d row]
    if {[dict get $d kind] eq "mos"} {
        lassign [dict get $d nets] drain gate source body
        set p [dict get $d p]; set c [dict get $d c]; set nf [dict get $d nf]
        set by [expr {([dict get $d wu] / 2.0 + ([dict get $d pmos] ? 131 : 126)) * 0.005}]
        lay::gencell $name [dict get $d model] $cx $cy [expr {($c + 114) * 0.005}] $by \
            [list w [dict get $d w] l [dict get $d l] nf $nf topc 1 botc 0 guard 1]
        set yb [expr {$cy + [dict get $d yb] * 0.005}]
        # sources and drains
        for {set k 0} {$k <= $nf} {incr k} {
            set x [expr {$cx + (-$c + $k * $p) * 0.005}]
            lappend term($r,down) [list [expr {$k % 2 ? $drain : $source}] $x $yb $name]
        }
        # gate strap over the pads, and its riser
        set gtop [expr {$cy + [dict get $d gtop] * 0.005}]
        set first [expr {$cx + (-$c + $p / 2.0) * 0.005}]
        set last [expr {$cx + ($c - $p / 2.0) * 0.005}]
        lay::paint metal1 [expr {$first - 0.16}] [expr {$gtop - 0.23}] [expr {$last + 0.16}] $gtop
        lappend term($r,up) [list $gate $cx [expr {$gtop - 0.23}] $name]
        # body tie at the guard ring's top left corner
        set rx [expr {$cx - ($c + 114) * 0.005}]
        set ry [expr {$cy + ([dict get $d ring] + 17) * 0.005}]
        lay::mcon $rx $ry
        lappend term($r,up) [list $body $rx [expr {$ry - 0.115}] $name]
    } else {
        lassign [dict get $d nets] top bottom
        set wu [dict get $d wu]; set lu [dict get $d lu]
        lay::gencell $name sky130_fd_pr__cap_mim_m3_1 $cx $cy [dict get $d hx] [dict get $d hy] \
            [list w [dict get $d w] l [dict get $d l]]
        set plate [expr {$cy - [dict get $d hy]}]
        set yv [expr {$plate - 1.6}]
        # bottom plate, a metal3 tab down to metal2 and metal1
        set xb [expr {$cx - [dict get $d hx] + 1.0}]
        lay::paint metal3 [expr {$xb - 0.3}] $yv [expr {$xb + 0.3}] [expr {$plate + 0.05}]
        lay::via2 $xb $yv
        lay::paint metal2 [expr {$xb - 0.7}] [expr {$yv - 0.16}] $xb [expr {$yv + 0.16}]
        lay::via1 [expr {$xb - 0.7}] $yv
        lappend term($r,down) [list $bottom [expr {$xb - 0.7}] $yv $name]
        # top plate, a metal4 tab past the bottom plate down through metal3 and metal2
        set xt [expr {$cx + ($wu / 2.0 - 186) * 0.005 - 0.5}]
        set square [expr {$cy - ($lu / 2.0 - 40) * 0.005}]
        lay::paint metal4 [expr {$xt - 0.3}] [expr {$yv - 0.24}] [expr {$xt + 0.3}] [expr {$square + 0.3}]
        lay::via3 $xt $yv
        lay::paint metal3 [expr {$xt - 0.7}] [expr {$yv - 0.21}] $xt [expr {$yv + 0.21}]
        lay::via2 [expr {$xt - 0.7}] $yv
        lay::paint metal2 [expr {$xt - 1.4}] [expr {$yv - 0.16}] [expr {$xt - 0.7}] [expr {$yv + 0.16}]
        lay::via1 [expr {$xt - 1.4}] $yv
        lappend term($r,down) [list $top [expr {$xt - 1.4}] $yv $name]
    }
}

# ---- deep n-well for isolated p-wells -------------------------------------------------------------------------

# A deep n-well under the listed devices, with its n-well ring and a tap on the ring's left side (net tie).
proc lay::dnwell {row devices tie} {
    variable dev
    variable term
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach name $devices {
        set d $dev($name)
        set cx [dict get $d cx]; set cy [dict get $d cy]
        set x1 [expr {min($x1, $cx - [dict get $d width] / 2.0)}]
        set x2 [expr {max($x2, $cx + [dict get $d width] / 2.0)}]
        set y1 [expr {min($y1, $cy + [dict get $d bottom])}]
        set y2 [expr {max($y2, $cy + [dict get $d bottom] + [dict get $d height])}]
    }
    set dx1 [expr {$x1 - 1.35}]; set dy1 [expr {$y1 - 1.35}]
    set dx2 [expr {$x2 + 1.35}]; set dy2 [expr {$y2 + 1.35}]
    lay::paint dnwell $dx1 $dy1 $dx2 $dy2
    lay::paint nwell [expr {$dx1 - 0.4}] [expr {$dy1 - 0.4}] [expr {$dx2 + 0.4}] [expr {$dy1 + 1.03}]
    lay::paint nwell [expr {$dx1 - 0.4}] [expr {$dy2 - 1.03}] [expr {$dx2 + 0.4}] [expr {$dy2 + 0.4}]
    lay::paint nwell [expr {$dx1 - 0.4}] [expr {$dy1 - 0.4}] [expr {$dx1 + 1.03}] [expr {$dy2 + 0.4}]
    lay::paint nwell [expr {$dx2 - 1.03}] [expr {$dy1 - 0.4}] [expr {$dx2 + 0.4}] [expr {$dy2 + 0.4}]
    set tx [expr {$dx1 + 0.315}]
    set ty1 [expr {$dy1 + 1.5}]; set ty2 [expr {$dy2 - 1.5}]
    lay::paint nsubdiff [expr {$tx - 0.2}] $ty1 [expr {$tx + 0.2}] $ty2
    lay::paint li [expr {$tx - 0.085}] [expr {$ty1 + 0.02}] [expr {$tx + 0.085}] [expr {$ty2 - 0.02}]
    lay::paint nsubdiffcont [expr {$tx - 0.085}] [expr {$ty1 + 0.12}] [expr {$tx + 0.085}] [expr {$ty2 - 0.12}]
    lay::paint metal1 [expr {$tx - 0.115}] [expr {$ty1 + 0.02}] [expr {$tx + 0.115}] [expr {$ty2 - 0.02}]
    lay::paint mcon [expr {$tx - 0.085}] [expr {$ty1 + 0.12}] [expr {$tx + 0.085}] [expr {$ty2 - 0.12}]
    lappend term($row,up) [list $tie $tx [expr {$ty2 - 0.3}] dnwell]
}

# ---- channels and spines --------------------------------------------------------------------------------------

# A channel holds one metal2 track for each net, and a net that leaves its channel climbs to its own metal3 spine.

# Tracks of the channel between row r-1 below (its gates and bodies) and row r above (its sources and drains),
# from the bottom: nets of the row below only, shared nets, nets of the row above only.
proc lay::channel {r upnets downnets ybottom} {
    variable channel
    set upnets [lsort -unique $upnets]
    set downnets [lsort -unique $downnets]
    set order {}
    foreach n $upnets { if {$n ni $downnets} { lappend order $n } }
    foreach n $upnets { if {$n in $downnets} { lappend order $n } }
    foreach n $downnets { if {$n ni $upnets} { lappend order $n } }
    set track [dict create]
    set y [expr {$ybottom + 0.6}]
    foreach n $order { dict set track $n $y; set y [expr {$y + 0.6}] }
    set channel($r) $track
    return [expr {$y + 0.1}]
}

# The nets that a row's devices send down (sources, drains, plates) and up (gates, bodies).
proc lay::rownets {items} {
    variable dev
    set down {}; set up {}
    foreach name $items {
        if {[lindex $name 0] eq "gap"} continue
        set d $dev($name)
        if {[dict get $d kind] eq "mos"} {
            lassign [dict get $d nets] drain gate source body
            lappend down $source
            if {[dict get $d nf] > 0} { lappend down $drain }
            lappend up $gate $body
        } else {
            lappend down {*}[dict get $d nets]
        }
    }
    return [list $down $up]
}

# Draw the channel's terminals, vias and tracks once its rows are placed.
proc lay::wire_channel {r spined spinex} {
    variable term
    variable channel
    variable spine
    set track $channel($r)
    set ups [expr {[info exists term([expr {$r - 1}],up)] ? $term([expr {$r - 1}],up) : {}}]
    set downs [expr {[info exists term($r,down)] ? $term($r,down) : {}}]
    set span [dict create]
    foreach t $downs {
        lassign $t net x y0
        set y [dict get $track $net]
        lay::paint metal1 [expr {$x - 0.115}] [expr {$y - 0.16}] [expr {$x + 0.115}] $y0
        lay::via1 $x $y
        dict lappend span $net $x
    }
    foreach t $ups {
        lassign $t net x y0
        set y [dict get $track $net]
        lay::paint metal1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] [expr {$y + 0.16}]
        lay::via1 $x $y
        dict lappend span $net $x
    }
    # m1 risers from both sides must not meet
    foreach d $downs {
        foreach u $ups {
            set yd [dict get $track [lindex $d 0]]
            set yu [dict get $track [lindex $u 0]]
            if {abs([lindex $d 1] - [lindex $u 1]) < 0.5 && $yu > $yd - 0.5 && [lindex $d 0] ne [lindex $u 0]} {
                puts "CONFLICT channel $r: [lindex $d 3]:[lindex $d 0] and [lindex $u 3]:[lindex $u 0] at x [lindex $d 1]"
            }
        }
    }
    dict for {net xs} $span {
        set y [dict get $track $net]
        set lo [tcl::mathfunc::min {*}$xs]
        set hi [tcl::mathfunc::max {*}$xs]
        if {$net in $spined} {
            set sx [dict get $spinex $net]
            set lo [expr {min($lo, $sx)}]
            set hi [expr {max($hi, $sx)}]
            lay::via2 $sx $y
            lappend spine($net) $y
        }
        lay::paint metal2 [expr {$lo - 0.16}] [expr {$y - 0.16}] [expr {$hi + 0.16}] [expr {$y + 0.16}]
    }
}

proc lay::draw_spines {spinex} {
    variable spine
    foreach net [array names spine] {
        set x [dict get $spinex $net]
        set lo [tcl::mathfunc::min {*}$spine($net)]
        set hi [tcl::mathfunc::max {*}$spine($net)]
        set hi [expr {max($hi, $lo + 0.4)}]
        lay::paint metal3 [expr {$x - 0.21}] [expr {$lo - 0.21}] [expr {$x + 0.21}] [expr {$hi + 0.21}]
    }
}

# A port label on the net's spine.
proc lay::portlabel {net spinex} {
    variable spine
    set x [dict get $spinex $net]
    set y [tcl::mathfunc::max {*}$spine($net)]
    box [lay::q [expr {$x - 0.21}]]um [lay::q [expr {$y - 0.21}]]um [lay::q [expr {$x + 0.21}]]um [lay::q [expr {$y + 0.21}]]um
    label $net c metal3
    port make
}

# ---- common-centroid capacitor array --------------------------------------------------------------------------

# Unit cells of 7 x 7 um on a pitch of 10 x 10.9 um, a ring of dummies around the pattern (rows from the bottom,
# one letter a slot). Units of kind a connect downwards and units of kind b upwards. Each gap between two rows
# holds two metal3 tracks (bottom plates) and above them two metal4 tracks (top plates), converted to metal2 at
# the array's left edge. Kinds: a b (the row's two capacitors), s t (trimmed units of a and b), d e (dummies
# shorted onto the bottom plate of a and b). The ring's dummies are shorted and tied to the net ring.
proc lay::caparray {x0 y0 pattern nets trim ring} {
    variable spine
    variable arrayports
    set pitchx 10.0
    set pitchy 10.9
    set nrows [llength $pattern]
    set ncols [string length [lindex $pattern 0]]
    set tracks [dict create]
    for {set i -1} {$i <= $nrows} {incr i} {
        for {set j -1} {$j <= $ncols} {incr j} {
            set cx [expr {$x0 + ($j + 1) * $pitchx + 4.43}]
            set cy [expr {$y0 + ($i + 1) * $pitchy + 3.7}]
            set dummy [expr {$i < 0 || $j < 0 || $i == $nrows || $j == $ncols}]
            set kind [expr {$dummy ? "r" : [string index [lindex $pattern $i] $j]}]
            set w [expr {$kind in {s t} ? $trim : 7}]
            set hx [expr {(round($w / 0.005) / 2.0 + 186) * 0.005}]
            lay::gencell cc_[expr {$i + 1}]_[expr {$j + 1}] sky130_fd_pr__cap_mim_m3_1 $cx $cy $hx 3.7 [list w $w l 7]
            set right [expr {$cx + (round($w / 0.005) / 2.0 - 186) * 0.005}]
            if {$kind in {r d e}} {
                # short the top plate to the bottom plate's metal4 strip
                lay::paint metal4 [expr {$right - 0.3}] [expr {$cy - 0.5}] [expr {$cx + $hx - 0.1}] [expr {$cy + 0.5}]
            }
            if {$kind eq "r"} {
                if {$i < 0 || $i == $nrows} {
                    if {$j < $ncols} {
                        lay::paint metal3 [expr {$cx + $hx - 0.3}] [expr {$cy - 3.7}] [expr {$cx + $pitchx - $hx + 0.3}] [expr {$cy + 3.7}]
                    }
                }
                if {$j < 0 || $j == $ncols} {
                    set tx [expr {$cx + 3.35}]
                    lay::via2 $tx $cy
                    if {$i < $nrows} {
                        lay::paint metal2 [expr {$tx - 0.21}] $cy [expr {$tx + 0.21}] [expr {$cy + $pitchy}]
                    }
                }
                continue
            }
            set up [expr {$kind in {b t e}}]
            set pair [lindex $nets $i]
            lassign [lindex $pair [expr {$up ? 1 : 0}]] top bottom
            set ex1 [expr {$cx - 1.23}]
            set ex2 [expr {$cx - 0.23}]
            if {$up} {
                set yl [expr {$cy + 3.7}]
                set b [expr {$yl + 1.34}]
                set t [expr {$yl + 0.5}]
                lay::paint metal3 $ex1 [expr {$yl - 0.1}] $ex2 [expr {$b + 0.2}]
                if {$kind ne "e"} { lay::paint metal4 $ex1 [expr {$cy + 3.2}] $ex2 [expr {$t + 0.2}] }
            } else {
                set yl [expr {$cy - 3.7 - 3.5}]
                set b [expr {$yl + 2.14}]
                set t [expr {$yl + 3.0}]
                lay::paint metal3 $ex1 [expr {$b - 0.2}] $ex2 [expr {$cy - 3.6}]
                if {$kind ne "d"} { lay::paint metal4 $ex1 [expr {$t - 0.2}] $ex2 [expr {$cy - 3.2}] }
            }
            dict lappend tracks [list m3 $b $bottom] $ex2
            if {$kind ni {d e}} { dict lappend tracks [list m4 $t $top] $ex2 }
        }
    }
    # tracks, converted to metal2 at the left edge
    set arrayports {}
    dict for {key xs} $tracks {
        lassign $key layer y net
        set hi [tcl::mathfunc::max {*}$xs]
        if {$layer eq "m3"} {
            set xv [expr {$x0 - 1.0}]
            lay::paint metal3 [expr {$xv - 0.21}] [expr {$y - 0.2}] $hi [expr {$y + 0.2}]
            lay::via2 $xv $y
        } else {
            set xv [expr {$x0 - 2.7}]
            lay::paint metal4 [expr {$x0 - 2.24}] [expr {$y - 0.2}] $hi [expr {$y + 0.2}]
            lay::via3 [expr {$x0 - 2.0}] $y
            lay::paint metal3 $xv [expr {$y - 0.21}] [expr {$x0 - 2.0}] [expr {$y + 0.21}]
            lay::via2 $xv $y
        }
        lappend arrayports [list $net $xv $y]
    }
    # the ring's tie, along the bottom row
    set cy [expr {$y0 + 3.7}]
    lay::paint metal3 [expr {$x0 - 1.21}] [expr {$cy - 1.0}] [expr {$x0 + 0.1}] [expr {$cy + 1.0}]
    lay::via2 [expr {$x0 - 1.0}] $cy
    lappend arrayports [list $ring [expr {$x0 - 1.0}] $cy]
    return [list [expr {$x0 + ($ncols + 2) * $pitchx}] [expr {$y0 + ($nrows + 2) * $pitchy}]]
}

# metal2 from the array's conversion points to the spines
proc lay::wire_array {spinex} {
    variable arrayports
    variable spine
    foreach p $arrayports {
        lassign $p net x y
        set sx [dict get $spinex $net]
        lay::paint metal2 [expr {$sx - 0.16}] [expr {$y - 0.16}] $x [expr {$y + 0.16}]
        lay::via2 $sx $y
        lappend spine($net) $y
    }
}

# ---- spine positions ------------------------------------------------------------------------------------------

# The y extent of each net's tracks, and the x of its terminals.
proc lay::net_extent {} {
    variable channel
    variable term
    set ys [dict create]
    set xs [dict create]
    foreach r [array names channel] {
        dict for {net y} $channel($r) { dict lappend ys $net $y }
    }
    foreach key [array names term] {
        foreach t $term($key) { dict lappend xs [lindex $t 0] [lindex $t 1] }
    }
    set extent [dict create]
    dict for {net y} $ys { dict set extent $net [dict create y $y x [dict get $xs $net]] }
    return $extent
}

# A net kept inside the rows gets its spine near the middle of its terminals, clear of other spines whose
# extent it shares (1.0 um pitch) and of the capacitors (forbidden boxes).
proc lay::local_spine {net extent placed forbidden xmin xmax} {
    set d [dict get $extent $net]
    set ys [dict get $d y]
    set lo [expr {[tcl::mathfunc::min {*}$ys] - 0.5}]
    set hi [expr {[tcl::mathfunc::max {*}$ys] + 0.5}]
    set xs [lsort -real [dict get $d x]]
    set want [lindex $xs [expr {[llength $xs] / 2}]]
    for {set k 0} {$k < 400} {incr k} {
        set x [expr {$want + (($k % 2) ? 1 : -1) * (($k + 1) / 2) * 0.5}]
        if {$x < $xmin || $x > $xmax} continue
        set ok 1
        foreach p $placed {
            lassign $p px plo phi
            if {abs($px - $x) < 1.0 && $plo < $hi && $phi > $lo} { set ok 0; break }
        }
        foreach f $forbidden {
            lassign $f fx1 fy1 fx2 fy2
            if {$x > $fx1 && $x < $fx2 && $fy1 < $hi && $fy2 > $lo} { set ok 0; break }
        }
        if {$ok} { return [list $x $lo $hi] }
    }
    error "no room for the spine of $net"
}
