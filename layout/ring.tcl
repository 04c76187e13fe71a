# Ring oscillator layout, second cut

# Magic's internal grid is 5 nm (magscale 1 2); every coordinate below is in microns.
# The kit's generators draw the devices; each net is drawn by hand from the pins that the
# placement helpers below note. Stages and bands lie at the left, the feed and control path
# at the right inside its own guard ring.
units internal
snap internal
cellname create ring
load ring

# ---------------------------------------------------------------- drawing helpers

proc to_grid {um} {
    return "[expr {round($um * 200.0)}]i"
}

proc rect {layer x1 y1 x2 y2} {
    box values [to_grid [expr {min($x1, $x2)}]] [to_grid [expr {min($y1, $y2)}]] \
        [to_grid [expr {max($x1, $x2)}]] [to_grid [expr {max($y1, $y2)}]]
    paint $layer
}

# a horizontal and a vertical wire of width w through the given coordinates
proc hw {layer y x1 x2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vw {layer x y1 y2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# a path of alternating horizontal and vertical legs: x0 y0 x1 y1 ... (first leg horizontal)
proc path {layer w args} {
    set n [llength $args]
    for {set k 0} {$k + 3 < $n} {incr k 2} {
        lassign [lrange $args $k [expr {$k + 3}]] x0 y0 x1 y1
        if {$y0 == $y1} {hw $layer $y0 $x0 $x1 $w} else {vw $layer $x0 $y0 $y1 $w}
    }
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# a via1 on a 0.23 um source or drain strip: pads narrow across the strip
proc via1s {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# a via stack from metal1 (1), metal2 (2) or metal3 (3) up to metal2, metal3 or metal4
proc stack {x y from to} {
    if {$from <= 1 && $to >= 2} {via1 $x $y}
    if {$from <= 2 && $to >= 3} {via2 $x $y}
    if {$from <= 3 && $to >= 4} {via3 $x $y}
}

# ---------------------------------------------------------------- kit generators

# The generator places a new cell with its fixed box's lower left at the cursor box; the
# cell's origin is the device centre. Each cell is made at a spot of its own below the
# block and then moved: Magic drops a new instance that would land on an identical one.
set origin [dict create]
set made 0

proc generate {name device args} {
    global origin made
    set bx [expr {-8000 * ($made % 50)}]
    set by [expr {-60000 - 24000 * ($made / 50)}]
    incr made
    box values ${bx}i ${by}i ${bx}i ${by}i
    magic::gencell sky130::$device $name {*}$args
    set fixed [cellname list property [instance list celldef $name] FIXED_BBOX]
    dict set origin $name [list [expr {$bx - [lindex $fixed 0]}] [expr {$by - [lindex $fixed 1]}]]
    return [list [expr {[lindex $fixed 2] / 200.0}] [expr {[lindex $fixed 3] / 200.0}]]
}

proc put {name x y} {
    global origin
    lassign [dict get $origin $name] ox oy
    set dx [expr {round($x * 200.0) - $ox}]
    set dy [expr {round($y * 200.0) - $oy}]
    select cell $name
    if {$dx >= 0} {move e ${dx}i} else {move w [expr {-$dx}]i}
    if {$dy >= 0} {move n ${dy}i} else {move s [expr {-$dy}]i}
    select clear
}

# Pins that the helpers note, by device and terminal: a point {x y} on metal2, or for a
# bar {x_low x_high y}.
set pin [dict create]

proc p {key} {
    global pin
    return [dict get $pin $key]
}

# a drain bar's point: its middle, or its left or right end
proc d {name {where m}} {
    lassign [p $name.d] lo hi y
    switch $where {
        l {return [list $lo $y]}
        r {return [list $hi $y]}
        default {return [list [expr {round(($lo + $hi) * 100.0) / 200.0}] $y]}
    }
}

# One MOS with its own guard ring, centred at (x, y). Fingers alternate drain and source
# strips; each strip takes a via near one end and a metal2 strap to a bar beyond the ring.
#   gs: gate pin on the top (1) or bottom (-1) gate contact row, at the ring's left
#   ds: drain bar above (1) or below (-1)
#   src: "tie" drops the sources onto the guard ring's metal1 (the body), or 1/-1 for a bar
#   body: 1 brings the guard ring's metal1 out to a pin at the left (an n-well's net)
#   x "+" places the device at the row's cursor; y "t:Y" or "b:Y" aligns the ring's top or
#   bottom edge with Y
proc mos {name model w l nf x y gs ds {src tie} {body 0}} {
    global pin cursor
    lassign [generate $name $model w $w l $l nf $nf m 1 guard 1 topc 1 botc 1 viagb 100] gx gy
    set tw [expr {[string match "*03v3*" $model] ? 0.145 : 0.085}]
    if {$x eq "+"} {set x [expr {$cursor + 0.16 + 0.5 + 0.5 * $body + $tw + $gx}]}
    if {[string match "t:*" $y]} {set y [expr {[string range $y 2 end] - $gy - $tw}]}
    if {[string match "b:*" $y]} {set y [expr {[string range $y 2 end] + $gy + $tw}]}
    put $name $x $y
    set cursor [expr {$x + $gx + $tw + ($src eq "tie" ? 0 : 0.66) + 1.6}]
    set pmos [string match "*pfet*" $model]
    set dy [expr {$pmos ? 0.205 : 0.16}]
    set pitch [expr {$l + 0.29}]
    if {$nf > 1 && $pitch < 0.48} {set pitch 0.48}
    set hw [expr {$w / 2.0}]

    # gate rows, joined at the left outside the ring
    set xl [expr {$x - $gx - $tw - 0.5}]
    set last [expr {$x + ($nf / 2.0 - 0.5) * $pitch + max($l / 2.0 - 0.02, 0.145)}]
    set yt [expr {$y + $hw + $dy + 0.115}]
    set yb [expr {$y - $hw - $dy - 0.115}]
    # both rows, also where one would do: an unused contact alone is under metal1's least area
    foreach yr [list $yt $yb] {
        rect metal1 [expr {$xl - 0.16}] [expr {$yr - 0.115}] $last [expr {$yr + 0.115}]
    }
    rect metal1 [expr {$xl - 0.13}] [expr {$yb - 0.115}] [expr {$xl + 0.13}] [expr {$yt + 0.115}]
    set yg [expr {$gs > 0 ? $yt : $yb}]
    via1 $xl $yg
    dict set pin $name.g [list $xl $yg]

    # drains
    set yd [expr {$y + $ds * ($gy + $tw + 0.45)}]
    set yv [expr {$y + $ds * ($hw - 0.16)}]
    set lo 1e9
    set hi -1e9
    for {set k 1} {$k <= $nf} {incr k 2} {
        set sx [expr {$x + ($k - $nf / 2.0) * $pitch}]
        via1s $sx $yv
        vw metal2 $sx $yv $yd 0.26
        set lo [expr {min($lo, $sx)}]
        set hi [expr {max($hi, $sx)}]
    }
    rect metal2 [expr {$lo - 0.13}] [expr {$yd - 0.2}] [expr {$hi + 0.13}] [expr {$yd + 0.2}]
    dict set pin $name.d [list $lo $hi $yd]

    # sources
    set yguard [expr {$y - $gy}]
    if {$src eq "tie"} {
        set yv [expr {$y - $hw + 0.16}]
        for {set k 0} {$k <= $nf} {incr k 2} {
            set sx [expr {$x + ($k - $nf / 2.0) * $pitch}]
            via1s $sx $yv
            via1s $sx $yguard
            vw metal2 $sx $yv $yguard 0.26
        }
    } else {
        set ys [expr {$y + $src * ($gy + $tw + 0.45)}]
        set yv [expr {$y + $src * ($hw - 0.16)}]
        set xr [expr {$x + $gx + $tw + 0.5}]
        for {set k 0} {$k <= $nf} {incr k 2} {
            set sx [expr {$x + ($k - $nf / 2.0) * $pitch}]
            via1s $sx $yv
            vw metal2 $sx $yv $ys 0.26
        }
        rect metal2 [expr {$x - $nf / 2.0 * $pitch - 0.13}] [expr {$ys - 0.2}] [expr {$xr + 0.16}] [expr {$ys + 0.2}]
        dict set pin $name.s [list $xr $ys]
    }

    # body
    if {$body} {
        set xb [expr {$xl - 0.5}]
        rect metal1 [expr {$xb - 0.16}] [expr {$yguard - 0.115}] [expr {$x - $gx + 0.2}] [expr {$yguard + 0.115}]
        via1 $xb $yguard
        dict set pin $name.b [list $xb $yguard]
    }
    dict set pin $name.box [list [expr {$x - $gx - $tw}] [expr {$y - $gy - $tw}] [expr {$x + $gx + $tw}] [expr {$y + $gy + $tw}]]
}

# One resistor of nx segments in series, centred at (x, y) (or at the cursor, aligned as a
# MOS): heads joined in turn on the far and the near side, so that an even count leaves
# both ends on the near side (side 1 the top, -1 the bottom). Pins a and b are vias on the
# free heads; an odd count's far end is brought out beside the ring.
proc res {name model w l nx x y side} {
    global pin cursor
    if {[string match "*generic_nd*" $model]} {
        lassign [generate $name $model w $w l $l nx $nx m 1 guard 1 viagb 100] gx gy
        set pitch [expr {$w + 0.3}]
        set h0 [expr {$l / 2.0 + 0.055}]
        set h1 [expr {$l / 2.0 + 0.485}]
        set hw [expr {$w / 2.0}]
    } else {
        lassign [generate $name $model w $w l $l nx $nx m 1 wmin $w wmax $w guard 1 viagb 100] gx gy
        set pitch [expr {$w + 0.48}]
        set h0 [expr {$l / 2.0 - 0.055}]
        set h1 [expr {$l / 2.0 + 2.05}]
        set hw [expr {max($w / 2.0 - 0.05, 0.125)}]
    }
    if {$x eq "+"} {set x [expr {$cursor + 0.6 + $gx}]}
    if {[string match "t:*" $y]} {set y [expr {[string range $y 2 end] - $gy - 0.085}]}
    if {[string match "b:*" $y]} {set y [expr {[string range $y 2 end] + $gy + 0.085}]}
    put $name $x $y
    set xr [expr {$x + $gx + 0.085 + 0.5}]
    set cursor [expr {$xr + ($nx % 2 == 1 ? 0.16 : 0) + 1.6}]
    set yv [expr {$h1 - 0.2}]
    for {set k 0} {$k + 1 < $nx} {incr k} {
        set sign [expr {$k % 2 == 0 ? -$side : $side}]
        set x0 [expr {$x + ($k - ($nx - 1) / 2.0) * $pitch}]
        rect metal1 [expr {$x0 - $hw}] [expr {$y + $sign * $h0}] [expr {$x0 + $pitch + $hw}] [expr {$y + $sign * $h1}]
    }
    set xa [expr {$x - ($nx - 1) / 2.0 * $pitch}]
    set xb [expr {$x + ($nx - 1) / 2.0 * $pitch}]
    set ya [expr {$y + $side * $yv}]
    via1 $xa $ya
    dict set pin $name.a [list $xa $ya]
    if {$nx % 2 == 0} {
        via1 $xb $ya
        dict set pin $name.b [list $xb $ya]
    } else {
        set yb [expr {$y - $side * $yv}]
        via1 $xb $yb
        hw metal2 $yb $xb $xr 0.3
        dict set pin $name.b [list $xr $yb]
    }
    dict set pin $name.box [list [expr {$x - $gx - 0.085}] [expr {$y - $gy - 0.085}] [expr {$x + $gx + 0.085}] [expr {$y + $gy + 0.085}]]
}

# A MIM array from the kit's generator, centred at (x, y).
proc mim {name w l nx ny x y} {
    generate $name sky130_fd_pr__cap_mim_m3_1 w $w l $l wmin $w lmin $l nx $nx ny $ny
    put $name $x $y
}

# A band unit, uw square, centred on its bottom plate at (x, y): the generator's metal3
# plate reaches uw/2 + 0.93 um to either side and uw/2 + 0.2 um up and down, its capm runs
# from x - uw/2 - 0.73 to x + uw/2 - 0.73, the top plate's metal4 contact is centred 0.73 um
# left of x, and the bottom plate's metal4 strip lies from uw/2 + 0.43 to uw/2 + 0.91 right.
set uw 1.85
proc unit {name x y} {
    global uw
    generate $name sky130_fd_pr__cap_mim_m3_1 w $uw l $uw wmin $uw lmin $uw nx 1 ny 1
    put $name $x $y
}

# One net's trunk at a chosen height: each pin rises on metal2 (or metal4) to it. Each
# riser is noted, so that check_risers can report two nets' risers that would touch.
set risers {}
proc trunk {layer y args} {
    global risers
    set placed {}
    set ends {}
    foreach pt [lsort -real -index 0 $args] {
        lassign $pt x y0 up
        lappend ends $x
        if {$up eq "m4"} {
            vw metal4 $x $y0 $y 0.5
            if {$layer eq "metal3"} {via3 $x $y}
            continue
        }
        vw metal2 $x $y0 $y 0.26
        lappend risers [list $x [expr {min($y0, $y) - 0.2}] [expr {max($y0, $y) + 0.2}] $y]
        # a riser next to one of the same net shares its via
        set near {}
        foreach q $placed {
            if {abs($q - $x) < 0.6} {set near $q}
        }
        if {$near ne ""} {
            hw metal2 $y $near $x 0.38
        } else {
            if {$layer eq "metal3"} {via2 $x $y} else {stack $x $y 2 4}
            lappend placed $x
        }
    }
    set lo [tcl::mathfunc::min {*}$ends]
    set hi [tcl::mathfunc::max {*}$ends]
    set w [expr {$layer eq "metal3" ? 0.5 : 0.6}]
    hw $layer $y $lo $hi $w
}

proc near_pins {x} {
    global pin yt
    set found {}
    dict for {key v} $pin {
        if {[string match "*.box" $key]} continue
        if {[llength $v] == 3} {
            lassign $v lo hi
            if {$x > $lo - 0.5 && $x < $hi + 0.5} {lappend found $key}
        } elseif {abs([lindex $v 0] - $x) < 0.5} {lappend found $key}
    }
    return $found
}

proc check_risers {} {
    global risers
    set n [llength $risers]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $risers $i] xa a0 a1 ta
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $risers $j] xb b0 b1 tb
            if {$ta != $tb && abs($xa - $xb) < 0.5 && $a0 < $b1 && $b0 < $a1} {
                puts "ring: risers meet at x $xa and $xb (trunks at $ta and $tb): [near_pins $xa]"
            }
        }
    }
}

# ---------------------------------------------------------------- stages and bands

set NFET sky130_fd_pr__nfet_01v8
set NLVT sky130_fd_pr__nfet_01v8_lvt
set PFET sky130_fd_pr__pfet_01v8
set PLVT sky130_fd_pr__pfet_01v8_lvt
set NNAT sky130_fd_pr__nfet_03v3_nvt
set RHP sky130_fd_pr__res_high_po_0p35

# Three columns 30 um apart, one a stage: its band block at the bottom, the inverter above
# it and the level restorer (or its dummy) on top. The ring nodes run left to right from
# one inverter's drains to the next one's gates; x3 returns above the inverters.
set P 30.0

# band block: six columns of units, 0.61 um from one unit's bottom-plate strip to the next
# capacitor, rows 0.84 um apart (capm.2a); one bit's bottom plates are one metal3 plate, and
# a capacitor stays 1.34 um from another bit's plate (capm.11), which sets the wider pitch
# between columns and rows of different bits
set px [expr {$uw + 2.25}]
set pxg [expr {$uw + 3.06}]
set py [expr {$uw + 0.84}]
set pyg [expr {$uw + 1.54}]
set ux [list 0 $px [expr {2 * $px}] [expr {3 * $px}] [expr {3 * $px + $pxg}] [expr {3 * $px + 2 * $pxg}]]
set uy [list 0 $py [expr {2 * $py}] [expr {3 * $py}] [expr {3 * $py + $pyg}] [expr {4 * $py + $pyg}]]
set hx [expr {$uw / 2.0 + 0.93}]
set hy [expr {$uw / 2.0 + 0.2}]
set uvx [expr {$uw / 2.0 + 0.025}]
# bit: its units as column and row
set groups {
    4 {{0 0} {1 0} {2 0} {3 0} {0 1} {1 1} {2 1} {3 1} {0 2} {1 2} {2 2} {3 2} {0 3} {1 3} {2 3} {3 3}}
    3 {{0 4} {1 4} {2 4} {3 4} {0 5} {1 5} {2 5} {3 5}}
    2 {{4 0} {4 1} {4 2} {4 3}}
    1 {{5 0} {5 1}}
    0 {{5 4}}
}
# band switches, one under each bit: bit, fingers, centre, via to the bottom plate (on the
# plate beside a capacitor of the unit column named). Bit 3's and bit 0's gates pass beside
# the block and between columns 4 and 5.
set yr4 [lindex $uy 4]
set switches [list \
    4 16 [list 5.6 -1.53] [list [expr {[lindex $ux 2] + $uvx}] 0] \
    3 8 [list 0.775 [expr {$yr4 - 1.53}]] [list [expr {[lindex $ux 0] + $uvx}] $yr4] \
    2 4 [list [lindex $ux 4] -1.53] [list [expr {[lindex $ux 4] + $uvx}] 0] \
    1 2 [list [expr {[lindex $ux 5] + 0.4}] -1.53] [list [expr {[lindex $ux 5] + $uvx}] 0] \
    0 1 [list [expr {([lindex $ux 4] + [lindex $ux 5]) / 2.0 + 1.375}] [expr {$yr4 - 1.53}]] [list [expr {[lindex $ux 5] + $uvx}] $yr4]]
# band lines, b0 lowest
set yb_line {-7.0 -6.1 -5.2 -4.3 -3.4}
set yvss_b -7.9
set yvss_s 27.2
set ys 23.0
set yq 26.35
set yg 25.3
set yvrs 19.0
set ytop [expr {[lindex $uy 5] + $uw / 2.0 + 0.14 + 0.45}]

foreach i {1 2 3} {
    set X [expr {($i - 1) * $P}]

    # units; each bit's bottom plates one metal3 rectangle
    foreach {bit cells} $groups {
        set n 0
        set cx {}
        set cy {}
        foreach cell $cells {
            lassign $cell c r
            set x [expr {$X + [lindex $ux $c]}]
            set y [lindex $uy $r]
            unit XC$i$bit\_$n $x $y
            lappend cx $x
            lappend cy $y
            incr n
        }
        rect metal3 [expr {[tcl::mathfunc::min {*}$cx] - $hx}] [expr {[tcl::mathfunc::min {*}$cy] - $hy}] \
            [expr {[tcl::mathfunc::max {*}$cx] + $hx}] [expr {[tcl::mathfunc::max {*}$cy] + $hy}]
    }
    # top plates: a metal4 spine down each column to the block's top bar
    foreach c {0 1 2 3 4 5} {
        set x [expr {$X + [lindex $ux $c] - 0.73}]
        vw metal4 $x 0 $ytop 0.3
    }
    hw metal4 $ytop [expr {$X - 0.73}] [expr {$X + [lindex $ux 5] - 0.73}] 0.3

    # switches under their units: drain bar to a via stack onto the bottom plate, gate down
    # to its band line
    foreach {bit nf centre via} $switches {
        lassign $centre x y
        lassign $via vx vy
        set name XS$i$bit
        mos $name $NFET 0.42 0.15 $nf [expr {$X + $x}] $y -1 1 tie 1
        lassign [p $name.d] lo hi yd
        hw metal2 $yd [expr {$X + $vx}] $lo 0.4
        stack [expr {$X + $vx}] $vy 2 3
        lassign [p $name.g] gx gy
        set yl [lindex $yb_line $bit]
        vw metal2 $gx $gy $yl 0.26
        via2 $gx $yl
        lassign [p $name.b] bx by
        vw metal2 $bx $by $yvss_b 0.26
        via2 $bx $yvss_b
    }

    # inverter: LVT NMOS (two fingers) and PMOS (four) in the vrs well
    mos XMn$i $NLVT 4 0.15 2 [expr {$X + 3}] $ys 1 1 tie 1
    lassign [p XMn$i.b] bx by
    vw metal2 $bx $by $yvss_s 0.26
    via1 $bx $yvss_s
    mos XMp$i $PLVT 4 0.35 4 [expr {$X + 9}] $ys 1 1 tie 1
    lassign [p XMn$i.g] nx ny
    lassign [p XMp$i.g] ppx ppy
    stack $nx $ny 2 3
    stack $ppx $ppy 2 3
    hw metal3 $yg [expr {$X - 0.5}] $ppx 0.3
    lassign [p XMn$i.d] lo hi
    rect metal2 [expr {$lo - 0.13}] [expr {$yq - 0.2}] [expr {$X + 12.5}] [expr {$yq + 0.2}]
    # the node: a via stack at Q, down on metal4 to the band block, on metal3 to the next gates
    stack [expr {$X + 12.5}] $yq 2 4
    vw metal4 [expr {$X + 12.5}] $yq $ytop 0.3
    lassign [p XMp$i.b] bx by
    vw metal2 $bx $by $yvrs 0.26
}
# node links: x1 and x2 to the next inverter's gates, x3 back above the inverters
foreach i {1 2} {
    set X [expr {($i - 1) * $P}]
    path metal3 0.3 [expr {$X + 12.5}] $yq [expr {$X + 12.5}] $yg [expr {$X + $P - 0.5}] $yg
}
path metal3 0.3 [expr {2 * $P + 12.5}] $yq [expr {2 * $P + 12.5}] 28.3 -0.5 28.3 -0.5 $yg
# band lines and the vrs line across the three columns
foreach y $yb_line {
    hw metal3 $y -2.5 [expr {2 * $P + 24}] 0.5
}
hw metal2 $yvrs 5 [expr {2 * $P + 30}] 0.4

# x3 held low while en is low
mos XMstop $NFET 0.42 0.15 1 [expr {2 * $P + 15.5}] $ys 1 1 tie 1
lassign [p XMstop.b] bx by
vw metal2 $bx $by $yvss_s 0.26
via1 $bx $yvss_s
lassign [p XMstop.d] lo hi yd
via2 $hi $yd
path metal3 0.5 $hi $yd $hi 28.3 [expr {2 * $P + 12.5}] 28.3

# ---------------------------------------------------------------- level restorer and dummies

# Above each inverter: the coupling capacitor (top plate on the node), the bias resistor
# and a row of the restorer's devices whose pins drop into a short channel. Stage 3's
# output is ck_ring; stages 1 and 2 carry equal dummies.
set ych {57.5 58.4 59.3}
set yvss_r 62.0
set vss_stage {}
set yenb 60.2
set yvdd_s 61.1
foreach i {1 2 3} {
    set X [expr {($i - 1) * $P}]
    generate XCr$i sky130_fd_pr__cap_mim_m3_1 w 4 l 4 nx 1 ny 1
    put XCr$i [expr {$X + 13}] 32.5
    vw metal4 [expr {$X + 12.5}] $yq 31.0 0.5
    res XRr$i $RHP 0.35 15 10 [expr {$X + 5}] 46 1
    mos XMro$i $NFET 0.42 0.15 1 [expr {$X + 2}] 66 -1 -1 tie 1
    mos XMrn$i $NFET 1 0.15 1 [expr {$X + 5}] 66 -1 -1 tie 1
    mos XMbn$i $NFET 2 0.15 1 [expr {$X + 8.5}] 66 -1 -1 tie 1
    mos XMrp$i $PFET 2 0.15 1 [expr {$X + 13}] 66 -1 -1 tie 1
    mos XMbp$i $PFET 4 0.15 1 [expr {$X + 18}] 66 -1 -1 tie 1
    lassign $ych yr yo yout
    # r: capacitor bottom plate, resistor, restorer gates, enable pull-down
    trunk metal3 $yr [list [expr {$X + 15.67}] 34.6 m4] [p XRr$i.b] [d XMro$i] [p XMrn$i.g] [p XMrp$i.g]
    # o: resistor, restorer drains, output inverter gates
    trunk metal3 $yo [p XRr$i.a] [d XMrn$i] [d XMrp$i] [p XMbn$i.g] [p XMbp$i.g]
    trunk metal3 $yout [d XMbn$i] [d XMbp$i]
    lappend vss_stage [p XMro$i.b] [p XMrn$i.b] [p XMbn$i.b]
}

# ---------------------------------------------------------------- feed and control path

# Two rows around one channel: NMOS and natives below with their pins up, PMOS and the
# long resistors above with their pins down; the filter capacitors above both. A full
# substrate guard ring encloses the three. Each net has its own metal3 trunk in the
# channel, 0.9 um apart from y0 up, listed here bottom first.
set y0 15.6
set nets {vss enb en ibias ks kb kk ntf nq rq sq nt fd fg vcd vcr vc fs vrs
          sia sib di dq oi spa spb dp op vq vint vprop fd2 fq2 ksb ksd vdd}
set yt [dict create]
set k 0
foreach net $nets {
    dict set yt $net [expr {$y0 + 0.9 * $k}]
    incr k
}
proc y {net} {
    global yt
    return [dict get $yt $net]
}
set row_a 14.0
set row_b [expr {[y vdd] + 1.4}]
set x_control 104.0

# row A: enable, bias copies, start-up kick, reference, tails, natives and V-to-I pairs
set cursor $x_control
mos XMen1 $NFET 0.42 0.15 1 + t:$row_a 1 1 tie 1
mos XMboff $NFET 0.42 0.15 1 + t:$row_a 1 1 tie 1
mos XMb $NFET 2 1 1 + t:$row_a 1 1 tie 1
mos XMcr $NFET 2 1 1 + t:$row_a 1 1 tie 1
mos XMks3 $NFET 1 0.15 1 + t:$row_a 1 1 -1
set cursor [expr {$cursor + 4.67}]                ;# XMks2's first place, kept so that the risers stay
mos XMks $NFET 4 0.15 1 + t:$row_a 1 1 -1
mos XMk1n $NFET 0.42 0.15 1 + t:$row_a 1 1 tie 1
mos XMk2n $NFET 0.42 0.15 1 + t:$row_a 1 1 tie 1
mos XMkn $NFET 0.42 4 1 + t:$row_a 1 1 tie 1
mos XMqe $NFET 4 0.15 1 + t:$row_a 1 1 tie 1
mos XMnq $NFET 4 1 1 + t:$row_a 1 1 tie 1
mos XMfq $NFET 4 1 1 + t:$row_a 1 1 tie 1
mos XMtd $NFET 4 2 4 + t:$row_a 1 1 tie 1
mos XMtia $NFET 4 2 7 + t:$row_a 1 1 tie 1
mos XMtib $NFET 4 2 7 + t:$row_a 1 1 tie 1
mos XMtpa $NFET 4 2 6 + t:$row_a 1 1 tie 1
mos XMtpb $NFET 4 2 6 + t:$row_a 1 1 tie 1
mos XMq $NNAT 10 0.9 2 + t:$row_a 1 1 -1
res XRq3 sky130_fd_pr__res_generic_nd 0.5 10 6 + t:$row_a 1
mos XMia $NNAT 10 0.9 8 + t:$row_a 1 1 -1
mos XMib $NNAT 10 0.9 8 + t:$row_a 1 1 -1
mos XMpa $NLVT 10 0.5 4 + t:$row_a 1 1 -1
mos XMpb $NLVT 10 0.5 4 + t:$row_a 1 1 -1
mos XMks2 $NNAT 2 0.5 1 + t:$row_a 1 1 -1
mos XMbs1 $NFET 4 0.15 4 + t:$row_a 1 1 -1
mos XMbs2 $NFET 4 0.15 4 + t:$row_a 1 1 -1
mos XMfq2 $NFET 4 1 3 + t:$row_a 1 1 tie 1
mos XMd1n $NFET 0.42 0.15 1 + t:$row_a 1 1 tie 1
mos XMd2n $NFET 0.84 0.15 1 + t:$row_a 1 1 tie 1
set end_a $cursor

# row B: enable, kick inverters, cascode gate, fixed leg, reference mirror, V-to-I
# mirrors with their cascodes, the small filter capacitors and the resistors
set cursor [expr {$x_control + 0.45}]
mos XMen2 $PFET 0.84 0.15 1 + b:$row_b -1 -1 tie 1
mos XMkp $PFET 0.42 0.15 1 + b:$row_b -1 -1 tie 1
mos XMk1p $PFET 0.42 0.15 1 + b:$row_b -1 -1 tie 1
mos XMk2p $PFET 0.84 0.15 1 + b:$row_b -1 -1 tie 1
mos XMvcoff $PFET 0.42 0.15 1 + b:$row_b -1 -1 tie 1
mos XMcd $PFET 4.8 1.5 1 + b:$row_b -1 -1 tie 1
res XRc $RHP 0.35 30 1 + b:$row_b -1
res XRvf $RHP 0.35 50 20 + b:$row_b -1
mos XMfd $PFET 24 1.5 1 + b:$row_b -1 -1 tie 1
res XRfix $RHP 0.35 48 10 + b:$row_b -1
mos XMtr $PFET 19.2 1.5 1 + b:$row_b -1 -1 tie 1
res XRnt $RHP 0.35 50 10 + b:$row_b -1
mos XMf $PFET 25.5 1.5 4 + b:$row_b -1 -1 tie 1
mos XMfc $PFET 30.6 0.5 4 + b:$row_b -1 -1 1 1
mos XMdq $PLVT 8 1 1 + b:$row_b -1 -1 tie 1
mos XMoq $PLVT 8 1 1 + b:$row_b -1 -1 tie 1
mos XMgi $PFET 0.42 0.15 1 + b:$row_b -1 -1 tie 1
mos XMdi $PLVT 14 0.35 3 + b:$row_b -1 -1 tie 1
mos XMoi $PLVT 17.85 0.35 6 + b:$row_b -1 -1 tie 1
mos XMci $PFET 30.6 0.5 4 + b:$row_b -1 -1 1 1
mos XMgp $PFET 0.42 0.15 1 + b:$row_b -1 -1 tie 1
mos XMdp $PLVT 10 0.35 1 + b:$row_b -1 -1 tie 1
mos XMop $PLVT 12.75 0.35 2 + b:$row_b -1 -1 tie 1
mos XMcp $PFET 30.6 0.5 3 + b:$row_b -1 -1 1 1
res XRdi sky130_fd_pr__res_high_po_0p69 0.7 11 1 + b:$row_b -1
res XRdp sky130_fd_pr__res_high_po_1p41 1 5.5 1 + b:$row_b -1
res XRq1 $RHP 0.35 50 8 + b:$row_b -1
res XRq2 $RHP 0.35 50 8 + b:$row_b -1
set cursor [expr {$cursor + 3.0}]                ;# its gate riser clear of row A's risers below
mos XMfd2 $PFET 24 1.5 3 + b:$row_b -1 -1 tie 1
set cursor [expr {$cursor + 3.5}]                ;# ksd inverters: gate risers clear of row A's
mos XMd1p $PFET 0.84 0.15 1 + b:$row_b -1 -1 tie 1
mos XMd2p $PFET 1.68 0.15 1 + b:$row_b -1 -1 tie 1
set end_b $cursor
puts "ring: row A ends at $end_a, row B at $end_b"

# the vrs supply's own MIM and the two filter capacitors at the end of row B
set cxv [expr {$cursor + 15.93}]
set cyv [expr {$row_b + 16.2}]
mim XCvc 30 30 1 1 $cxv $cyv
set cxk [expr {$cxv + 15.93 + 4.0 + 10.93}]
set cyk [expr {$row_b + 11.2}]
mim XCk 20 20 1 1 $cxk $cyk
set cxe [expr {$cxk + 10.93 + 4.0 + 2.68}]
set cye [expr {$row_b + 3.0}]
mim XCen 3.5 3.5 1 1 $cxe $cye
set end_b [expr {$cxe + 2.68}]

# filter capacitors above the rows: each array's top plates on metal4 spines to a bar
# below it, its bottom plates up to a bar above it and down beside it
set yc [expr {$row_b + 58.0}]
set xcur $x_control
set drops [dict create]
foreach {name nx ny} {XCq 1 3 XCq2 1 2 XCnt 1 3 XCfix 4 3} {
    set half_w [expr {$nx * 33.06 / 2.0 - 0.6}]
    set half_h [expr {$ny * 15.8}]
    set cx [expr {$xcur + $half_w}]
    set cy [expr {$yc + $half_h}]
    mim $name 30 30 $nx $ny $cx $cy
    set ybar [expr {$cy - $half_h - 0.6}]
    set ybb [expr {$cy + $half_h + 0.6}]
    set sx {}
    set bx {}
    for {set j 0} {$j < $nx} {incr j} {
        set colx [expr {$cx + ($j - ($nx - 1) / 2.0) * 33.06}]
        lappend sx [expr {$colx - 0.73}]
        lappend bx [expr {$colx + 15.67}]
        vw metal4 [lindex $sx end] $ybar [expr {$cy - $half_h + 1.5}] 0.5
        vw metal4 [lindex $bx end] [expr {$cy + $half_h - 1.5}] $ybb 0.5
    }
    set xd [expr {$name eq "XCfix" ? $end_b + 2.0 : $cx + $half_w + 2.0}]
    hw metal4 $ybar [lindex $sx 0] [lindex $sx end] 0.6
    hw metal4 $ybb [lindex $bx 0] $xd 0.6
    dict set drops $name.top [list [lindex $sx 0] $ybar m4]
    dict set drops $name.bottom [list $xd $ybb m4]
    set xcur [expr {$cx + $half_w + 4.0}]
    set cap_top $ybb
}
proc drop {key} {
    global drops
    return [dict get $drops $key]
}

# full guard ring: substrate tap, tied to vss at its left side
set gx1 100.5
set gy1 -0.3
set gx2 [expr {max($end_a, $end_b + 2.0) + 1.5}]
set gy2 [expr {$cap_top + 1.5}]
proc ring_side {x1 y1 x2 y2} {
    # one side of the ring, along x or y, from its centre line
    if {$y1 == $y2} {
        rect psd [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] [expr {$y1 + 0.3}]
        rect psc [expr {$x1 - 0.1}] [expr {$y1 - 0.085}] [expr {$x2 + 0.1}] [expr {$y1 + 0.085}]
        rect locali [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y1 + 0.2}]
        rect mcon [expr {$x1 - 0.1}] [expr {$y1 - 0.085}] [expr {$x2 + 0.1}] [expr {$y1 + 0.085}]
        rect metal1 [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y1 + 0.2}]
    } else {
        rect psd [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x1 + 0.3}] [expr {$y2 + 0.3}]
        rect psc [expr {$x1 - 0.085}] [expr {$y1 - 0.1}] [expr {$x1 + 0.085}] [expr {$y2 + 0.1}]
        rect locali [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x1 + 0.2}] [expr {$y2 + 0.2}]
        rect mcon [expr {$x1 - 0.085}] [expr {$y1 - 0.1}] [expr {$x1 + 0.085}] [expr {$y2 + 0.1}]
        rect metal1 [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x1 + 0.2}] [expr {$y2 + 0.2}]
    }
}
ring_side $gx1 $gy1 $gx2 $gy1
ring_side $gx1 $gy2 $gx2 $gy2
ring_side $gx1 $gy1 $gx1 $gy2
ring_side $gx2 $gy1 $gx2 $gy2
via1 $gx1 [y vss]

# ---------------------------------------------------------------- control nets

set vss_pins {}
foreach name {XMen1 XMboff XMb XMcr XMk1n XMk2n XMkn XMqe XMnq XMfq XMtd XMtia XMtib XMtpa XMtpb XMfq2 XMd1n XMd2n} {
    lappend vss_pins [p $name.b]
}
trunk metal3 [y vss] {*}$vss_pins [list 96.8 [y vss]] [list $gx1 [y vss]] [p XRq2.b] [drop XCq.bottom] [drop XCq2.bottom] [drop XCnt.bottom] \
    [list [expr {$cxk + 10.67}] [expr {$cyk - 10.0}] m4] [list 95.17 8.0 m4]
trunk metal3 [y en] [list 96.8 [y en]] [p XMen1.g] [p XMqe.g] [p XMen2.g] [p XMkp.g] [p XMvcoff.g] [p XMgi.g] [p XMgp.g] \
    [list [expr {$cxe + 2.42}] [expr {$cye - 1.75}] m4]
trunk metal3 [y enb] [list 94.0 [y enb]] [d XMen1] [p XMboff.g] [d XMen2]
trunk metal3 [y ibias] [list 96.8 [y ibias]] [d XMboff] [d XMb l] [p XMb.g] [p XMcr.g]
trunk metal3 [y vcr] [d XMcr] [d XMks3] [p XRc.b] [p XRvf.a]
trunk metal3 [y vc] [p XMks3.s] [p XRvf.b] [d XMvcoff] [p XMfc.g] [p XMci.g] [p XMcp.g] \
    [list [expr {$cxv - 0.73}] [expr {$cyv - 14.0}] m4]
trunk metal3 [y ks] [p XMks3.g] [p XMks2.g] [p XMks.g] [p XMd1n.g] [p XMd1p.g] [d XMk2n] [d XMk2p]
trunk metal3 [y ksb] [d XMd1n] [d XMd1p] [p XMd2n.g] [p XMd2p.g]
trunk metal3 [y ksd] [d XMd2n] [d XMd2p] [p XMbs1.g] [p XMbs2.g]
trunk metal3 [y kb] [d XMk1n] [p XMk2n.g] [d XMk1p] [p XMk2p.g]
trunk metal3 [y kk] [p XMk1n.g] [d XMkn] [d XMkp] [p XMk1p.g] [list [expr {$cxk - 0.73}] [expr {$cyk - 9.0}] m4]
trunk metal3 [y nq] [p XMkn.g] [d XMnq] [p XMnq.g] [p XMfq.g] [p XMfq2.g] [d XMoq]
trunk metal3 [y rq] [d XMqe] [p XRq3.b]
trunk metal3 [y sq] [p XMq.s] [p XRq3.a]
trunk metal3 [y dq] [d XMq] [d XMdq] [p XMdq.g] [p XMoq.g]
trunk metal3 [y nt] [d XMks2] [d XMtd] [p XMtd.g] [d XMtr] [p XRnt.a]
trunk metal3 [y ntf] [p XMks2.s] [p XMtia.g] [p XMtib.g] [p XMtpa.g] [p XMtpb.g] [p XRnt.b] [drop XCnt.top]
trunk metal3 [y fd] [d XMks] [d XMfq] [d XMfd] [p XMfd.g] [p XRfix.a] [p XMbs1.s] [d XMbs2] [p XMfd2.g]
trunk metal3 [y fd2] [d XMfd2] [d XMbs1]
trunk metal3 [y fq2] [p XMbs2.s] [d XMfq2]
trunk metal3 [y fg] [p XMks.s] [p XRfix.b] [p XMtr.g] [p XMf.g] [drop XCfix.top]
trunk metal3 [y vcd] [d XMcd] [p XMcd.g] [p XRc.a]
trunk metal3 [y fs] [d XMf] [p XMfc.s]
trunk metal3 [y vrs] [list 95.5 [y vrs]] [d XMfc] [d XMci] [d XMcp]
trunk metal3 [y sia] [d XMtia] [p XMia.s] [p XRdi.a]
trunk metal3 [y sib] [d XMtib] [p XMib.s] [p XRdi.b]
trunk metal3 [y di] [d XMia] [d XMgi] [d XMdi] [p XMdi.g] [p XMoi.g]
trunk metal3 [y oi] [d XMoi] [p XMci.s]
trunk metal3 [y spa] [d XMtpa] [p XMpa.s] [p XRdp.a]
trunk metal3 [y spb] [d XMtpb] [p XMpb.s] [p XRdp.b]
trunk metal3 [y dp] [d XMpa] [d XMgp] [d XMdp] [p XMdp.g] [p XMop.g]
trunk metal3 [y op] [d XMop] [p XMcp.s]
trunk metal3 [y vq] [p XMq.g] [p XMib.g] [p XMpb.g] [p XRq1.b] [p XRq2.a] [drop XCq.top] [drop XCq2.top] \
    [list [expr {$cxe - 0.73}] [expr {$cye - 1.0}] m4]
trunk metal3 [y vint] [list 96.8 [y vint]] [p XMia.g]
trunk metal3 [y vprop] [list 96.8 [y vprop]] [p XMpa.g]
set vdd_pins [list [list 92.5 [y vdd]] [list 96.8 [y vdd]] [d XMib] [d XMpb] [p XRq1.a] [drop XCfix.bottom] \
    [list [expr {$cxv + 15.67}] [expr {$cyv - 14.0}] m4]]
foreach name {XMen2 XMkp XMk1p XMk2p XMvcoff XMcd XMfd XMtr XMf XMfc XMdq XMoq XMgi XMdi XMoi XMci XMgp XMdp XMop XMcp XMfd2 XMd1p XMd2p} {
    lappend vdd_pins [p $name.b]
}
trunk metal3 [y vdd] {*}$vdd_pins

# ---------------------------------------------------------------- links, ports

# the stages' vrs line to the feeds' trunk, its MIM below it
path metal2 0.4 90 $yvrs 95.5 $yvrs
via2 95.5 $yvrs
vw metal3 95.5 $yvrs [y vrs] 0.5
mim XCvrs 5 5 1 1 92.0 8.0
stack 91.27 $yvrs 2 4
vw metal4 91.27 $yvrs 8.0 0.5
# enb and vdd up to the restorers' trunks on metal4
via3 94.0 [y enb]
vw metal4 94.0 [y enb] $yenb 0.5
via3 94.0 $yenb
via3 92.5 [y vdd]
vw metal4 92.5 [y vdd] $yvdd_s 0.5
via3 92.5 $yvdd_s
set enb_pins [list [list 94.0 $yenb] [list [expr {2 * $P + 14.125}] $ys]]
set vdd_stage [list [list 92.5 $yvdd_s]]
foreach i {1 2 3} {
    lappend enb_pins [p XMro$i.g]
    lappend vdd_stage [p XMrp$i.b] [p XMbp$i.b]
}
trunk metal3 $yenb {*}$enb_pins
trunk metal3 $yvdd_s {*}$vdd_stage

# the stages' substrate ties to the guard ring's left side: band switches on metal3 below
# the band lines, inverters on metal1 above them, restorers on their own trunk
hw metal3 $yvss_b -3.3 99.0 0.5
vw metal3 99.0 $yvss_b [y vss] 0.5
hw metal1 $yvss_s 0 $gx1 0.3
lappend vss_stage [list $gx1 $yvss_r]
trunk metal3 $yvss_r {*}$vss_stage
via1 $gx1 $yvss_r

# port labels on metal3, in the subcircuit's order
proc port_label {net number x y} {
    hw metal3 $y [expr {$x - 0.2}] [expr {$x + 0.2}] 0.5
    box values [to_grid [expr {$x - 0.2}]] [to_grid [expr {$y - 0.2}]] [to_grid [expr {$x + 0.2}]] [to_grid [expr {$y + 0.2}]]
    label $net c metal3
    port make $number
}
foreach {net number} {vint 1 vprop 2 ibias 3 en 4 vdd 11 vss 12} {
    port_label $net $number 96.8 [y $net]
}
foreach bit {0 1 2 3 4} {
    port_label b$bit [expr {5 + $bit}] -2.5 [lindex $yb_line $bit]
}
hw metal3 [lindex $ych 2] [expr {2 * $P + 18}] 86.0 0.5
port_label ck_ring 10 86.0 [lindex $ych 2]
check_risers

# ---------------------------------------------------------------- output

select top cell
file mkdir build/layout
gds write build/layout/ring.gds
puts "ring: wrote build/layout/ring.gds"
quit -noprompt
