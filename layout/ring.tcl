# Ring oscillator layout

# Magic's internal grid is 5 nm (magscale 1 2); every coordinate below is in microns.
units internal
snap internal
cellname create ring
load ring

# drawing helpers
proc to_grid {um} {
    return "[expr {round($um * 200.0)}]i"
}

proc rect {layer x1 y1 x2 y2} {
    box values [to_grid $x1] [to_grid $y1] [to_grid $x2] [to_grid $y2]
    paint $layer
}

proc via1_at {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2_at {x y} {
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3_at {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# kit generators
# The generator places a new cell with its fixed box's lower left at the cursor box; the
# cell's origin is the device centre (MOS, resistor) or the capacitor's own reference.
set origin [dict create]

# Each cell is made at a spot of its own below the block and then moved: Magic drops a new
# instance that would land on an identical one.
set made 0

proc generate {name device args} {
    global origin made
    set bx [expr {-4000 * ($made % 100)}]
    set by [expr {-20000 - 12000 * ($made / 100)}]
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

# One MOS with its own guard ring, tied on the ring's bottom side to the row rail.
proc mos_ring {name model w l {nf 1}} {
    return [generate $name $model w $w l $l nf $nf m 1 topc 1 botc 1 guard 1 viagb 100]
}

proc resistor_ring {name model l} {
    return [generate $name $model l $l m 1 nx 1 guard 1 viagb 100]
}

# rows, pins and channels
# A row holds devices between a bottom rail and a routing channel above. Each terminal comes
# out on metal1 to a pad beyond the guard ring: the left and right diffusions at mid height,
# the gate above the ring. A pad either drops on metal1 to the rail or rises on metal2 to
# its net's metal3 trunk in the channel.
set pins {}
set row_top 0.0

proc pin {x y net} {
    global pins
    via1_at $x $y
    lappend pins [list $x $y $net]
}

# a pin on a metal2 bar, which needs no via
proc bar_pin {x y net} {
    global pins
    lappend pins [list $x $y $net]
}

# Several fingers: gate contacts in a row above and below (alternating where the gate is
# short), joined on the right; sources drop on metal2 to the rail or to a bar over it that
# rises on the left; drains rise to a metal2 bar above the ring.
proc fingered {cx cy rail_y gx gy w l nf kind source drain gate} {
    set pitch [expr {$l < 0.185 ? 0.48 : $l + 0.29}]
    set first [expr {$cx - ($nf - 1) / 2.0 * $pitch}]
    set right [expr {$cx + $gx + 0.45}]
    set left [expr {$cx - $gx - 0.45}]
    set bar_y [expr {$cy + $gy + 0.5}]
    set near [expr {$w / 2.0 + ($kind eq "p" ? 0.205 : 0.16)}]

    # gate rows
    rect metal1 [expr {$first - 0.145}] [expr {$cy + $near}] [expr {$right + 0.16}] [expr {$cy + $near + 0.23}]
    rect metal1 [expr {$first - 0.145}] [expr {$cy - $near - 0.23}] [expr {$right + 0.16}] [expr {$cy - $near}]
    rect metal1 [expr {$right - 0.16}] [expr {$cy - $near - 0.23}] [expr {$right + 0.16}] [expr {$cy + $near + 0.23}]
    pin $right $cy $gate

    # sources and drains
    set drain_lo $cx
    set drain_hi $cx
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$cx + ($k - $nf / 2.0) * $pitch}]
        via1_at $sx $cy
        if {$k % 2 == 0} {
            rect metal2 [expr {$sx - 0.1}] $rail_y [expr {$sx + 0.1}] $cy
            if {$source eq "tie"} {
                via1_at $sx $rail_y
            } else {
                rect metal2 $left [expr {$rail_y - 0.2}] [expr {$sx + 0.1}] [expr {$rail_y + 0.2}]
            }
        } else {
            rect metal2 [expr {$sx - 0.1}] $cy [expr {$sx + 0.1}] $bar_y
            set drain_lo [expr {min($drain_lo, $sx)}]
            set drain_hi [expr {max($drain_hi, $sx)}]
        }
    }
    if {$source ne "tie"} {
        bar_pin $left $rail_y $source
    }
    rect metal2 [expr {$drain_lo - 0.1}] [expr {$bar_y - 0.2}] [expr {$drain_hi + 0.1}] [expr {$bar_y + 0.2}]
    bar_pin $cx $bar_y $drain
    return [expr {$bar_y + 0.2}]
}

proc side_exit {pad_x stripe_x y net rail_y} {
    if {$pad_x < $stripe_x} {
        rect metal1 [expr {$pad_x - 0.16}] [expr {$y - 0.13}] [expr {$stripe_x + 0.115}] [expr {$y + 0.13}]
    } else {
        rect metal1 [expr {$stripe_x - 0.115}] [expr {$y - 0.13}] [expr {$pad_x + 0.16}] [expr {$y + 0.13}]
    }
    if {$net eq "tie"} {
        rect metal1 [expr {$pad_x - 0.16}] [expr {$rail_y - 0.2}] [expr {$pad_x + 0.16}] [expr {$y + 0.13}]
    } else {
        pin $pad_x $y $net
    }
}

set GAP 2.0
set GROUP_GAP 3.5

# Place one group of devices of one kind from x, on the rail at rail_y; returns the next x.
proc group {kind rail_y x devices} {
    global GAP GROUP_GAP row_top
    set first [expr {$x - 0.8}]
    set top $rail_y
    foreach device $devices {
        if {$kind eq "r"} {
            lassign $device name model l upper lower
            lassign [resistor_ring $name $model $l] gx gy
        } else {
            lassign $device name model w l left right gate nf
            if {$nf eq ""} {set nf 1}
            lassign [mos_ring $name $model $w $l $nf] gx gy
        }
        set cx [expr {$x + $gx}]
        set cy [expr {$rail_y + $gy}]
        put $name $cx $cy
        if {$kind eq "r"} {
            # Contact heads are 2.1 um long beyond each end of the body.
            set head [expr {$l / 2.0 + 1.0}]
            rect metal1 [expr {$cx - 0.125}] [expr {$cy + $head}] [expr {$cx + 0.125}] [expr {$cy + $gy + 0.45}]
            pin $cx [expr {$cy + $gy + 0.45}] $upper
            set pad_x [expr {$cx - $gx - 0.45}]
            rect metal1 [expr {$pad_x - 0.16}] [expr {$cy - $head - 0.13}] [expr {$cx + 0.125}] [expr {$cy - $head + 0.13}]
            pin $pad_x [expr {$cy - $head}] $lower
        } elseif {$nf > 1} {
            set top [expr {max($top, [fingered $cx $cy $rail_y $gx $gy $w $l $nf $kind $left $right $gate] + 0.2)}]
        } else {
            set offset [expr {$l / 2.0 + 0.145}]
            side_exit [expr {$cx - $gx - 0.45}] [expr {$cx - $offset}] $cy $left $rail_y
            side_exit [expr {$cx + $gx + 0.45}] [expr {$cx + $offset}] $cy $right $rail_y
            rect metal1 [expr {$cx - 0.115}] [expr {$cy + $w / 2.0 + 0.2}] [expr {$cx + 0.115}] [expr {$cy + $gy + 0.45}]
            # The unused bottom gate contact alone is under metal1's minimum area.
            set pad [expr {$kind eq "p" ? 0.205 : 0.16}]
            rect metal1 [expr {$cx - 0.2}] [expr {$cy - $w / 2.0 - $pad - 0.23}] [expr {$cx + 0.2}] [expr {$cy - $w / 2.0 - $pad}]
            pin $cx [expr {$cy + $gy + 0.45}] $gate
        }
        set top [expr {max($top, $cy + $gy + 0.61)}]
        set x [expr {$cx + $gx + $GAP}]
    }
    set last [expr {$x - $GAP + 0.8}]
    set row_top [expr {max($row_top, $top)}]

    # rail and wells
    if {$kind eq "n" || $kind eq "r"} {
        rect metal1 $first [expr {$rail_y - 0.2}] $last [expr {$rail_y + 0.2}]
        set pad [expr {$last + 0.3}]
        rect metal1 $last [expr {$rail_y - 0.2}] $pad [expr {$rail_y + 0.2}]
        pin $pad $rail_y vss
    } elseif {$kind eq "p"} {
        rect metal1 $first [expr {$rail_y - 0.2}] $last [expr {$rail_y + 0.2}]
        set pad [expr {$last + 0.3}]
        rect metal1 $last [expr {$rail_y - 0.2}] $pad [expr {$rail_y + 0.2}]
        pin $pad $rail_y vdd
        rect nwell [expr {$first + 0.5}] [expr {$rail_y - 0.3}] [expr {$last - 0.5}] [expr {$top - 0.3}]
    }
    return [expr {$x - $GAP + $GROUP_GAP}]
}

# Trunks: one metal3 track a net (nets of different stages may share a track in separate
# stretches), 0.9 um apart, from the channel's floor up.
set trunk_y [dict create]
set trunk_x [dict create]

proc channel {floor tracks} {
    global trunk_y
    set n 0
    foreach track $tracks {
        foreach net $track {
            dict set trunk_y $net [expr {$floor + 0.45 + 0.9 * $n}]
        }
        incr n
    }
    return [expr {$floor + 0.9 * $n + 0.3}]
}

proc reach {net x} {
    global trunk_x
    if {[dict exists $trunk_x $net]} {
        lassign [dict get $trunk_x $net] lo hi
        dict set trunk_x $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    } else {
        dict set trunk_x $net [list $x $x]
    }
}

# Each pin's metal2 riser to its trunk, up or down, with the via onto metal3.
proc route_pins {} {
    global pins trunk_y
    foreach one $pins {
        lassign $one x y net
        set ty [dict get $trunk_y $net]
        rect metal2 [expr {$x - 0.1}] [expr {min($y, $ty)}] [expr {$x + 0.1}] [expr {max($y, $ty)}]
        via2_at $x $ty
        reach $net $x
    }
    set pins {}
}

# A metal4 line from a capacitor down to its net's trunk.
proc drop {x width top net} {
    global trunk_y
    set ty [dict get $trunk_y $net]
    rect metal4 [expr {$x - $width / 2.0}] [expr {$ty - 0.25}] [expr {$x + $width / 2.0}] $top
    via3_at $x $ty
    reach $net $x
}

proc draw_trunks {nets} {
    global trunk_y trunk_x
    foreach net $nets {
        lassign [dict get $trunk_x $net] lo hi
        set ty [dict get $trunk_y $net]
        rect metal3 [expr {$lo - 0.4}] [expr {$ty - 0.25}] [expr {$hi + 0.4}] [expr {$ty + 0.25}]
    }
}

# MIM geometry of the kit's generator, from the cell origin: plate centre 0.73 um left,
# bottom-plate metal4 strip from w/2 + 0.43 to w/2 + 0.91 right, metal3 plate 0.2 um beyond.
proc mim_top_x {x} {return [expr {$x - 0.73}]}
proc mim_bottom_x {x w} {return [expr {$x + $w / 2.0 + 0.67}]}

# Labels on the metal3 trunks, in the order of the subcircuit's ports.
proc port_label {net number} {
    global trunk_y trunk_x
    lassign [dict get $trunk_x $net] lo hi
    set ty [dict get $trunk_y $net]
    set x [expr {$lo + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$ty - 0.2}] [expr {$x + 0.2}] [expr {$ty + 0.2}]
    box values [to_grid [expr {$x - 0.2}]] [to_grid [expr {$ty - 0.2}]] [to_grid [expr {$x + 0.2}]] [to_grid [expr {$ty + 0.2}]]
    label $net c metal3
    port make $number
}

# ---------------------------------------------------------------- control path

set NFET sky130_fd_pr__nfet_01v8
set NFET_LVT sky130_fd_pr__nfet_01v8_lvt
set PFET sky130_fd_pr__pfet_01v8
set RES_XHIGH sky130_fd_pr__res_xhigh_po_0p35
set RES_HIGH sky130_fd_pr__res_high_po_0p35

# Links between the two channels run on metal4 at the left edge.
set LINKS {vss vdd vn vp enb}
set x_rows 8.0
set rail1 0.0

# A MOS is: name, model, finger width, length, left (source) net, right (drain) net, gate
# net and fingers (default 1); "tie" puts a terminal on the rail. A resistor is: name,
# model, length, upper and lower net.
set control_n [list \
    [list XMen1 $NFET 0.42 0.15 tie enb en] \
    [list XMb $NFET 2 1 tie ibias ibias] \
    [list XMfse $NFET 1 0.15 tie sfs en] \
    [list XMfs $NFET 2 1 sfs g nbf] \
    [list XMfol $NFET 2 0.5 g vdd pd] \
    [list XMkpe $NFET 1 0.15 tie skp en 5] \
    [list XMkp $NFET 2 1 skp pd nbf 5] \
    [list XMvi $NFET_LVT 8 0.5 si pd vint 5] \
    [list XMei $NFET 2 0.15 tie ri en] \
    [list XMvp $NFET_LVT 8 0.5 sp pd vprop 5] \
    [list XMep $NFET 2 0.15 tie rp en] \
    [list XMnd $NFET 2 0.3 tie vn vn] \
    [list XMnoff $NFET 0.42 0.15 tie vn enb] \
    [list XMnc $NFET 2 0.3 tie vp vn]]

set control_r [list \
    [list XRb $RES_XHIGH 10 ibias nbf] \
    [list XRvi $RES_HIGH 9.56 ri si] \
    [list XRvp $RES_HIGH 4.38 rp sp] \
    [list XRf $RES_XHIGH 8 vn vddf]]

set control_p [list \
    [list XMen2 $PFET 0.84 0.15 tie enb en] \
    [list XMgoff $PFET 0.42 0.15 tie g en] \
    [list XMd1 $PFET 8 0.5 tie pd g 2] \
    [list XMd2 $PFET 8 0.5 tie vn g 2] \
    [list XMef $PFET 2 0.15 tie vddf enb] \
    [list XMpd $PFET 8 0.3 tie vp vp] \
    [list XMpoff $PFET 0.42 0.15 tie vp en]]

set x [group n $rail1 $x_rows $control_n]
set x [group r $rail1 $x $control_r]
set x_control_end [group p $rail1 $x $control_p]

set floor1 [expr {$row_top + 0.6}]
set tracks1 {vss vdd en enb ibias nbf g pd sfs skp vint si ri vprop sp rp vn vp vddf}
set ceiling1 [channel $floor1 $tracks1]
route_pins

# filter and diode-loop capacitors above the channel
set mim_floor [expr {$ceiling1 + 1.5}]
generate XCb sky130_fd_pr__cap_mim_m3_1 w 20 l 20
set xcb [expr {$x_control_end - 40.0}]
set ycb [expr {$mim_floor + 10.2}]
put XCb $xcb $ycb
drop [mim_top_x $xcb] 1.0 $ycb nbf
drop [mim_bottom_x $xcb 20] 0.5 $ycb vss
generate XCpd sky130_fd_pr__cap_mim_m3_1 w 8 l 8
set xcpd [expr {$x_control_end - 12.0}]
set ycpd [expr {$mim_floor + 4.2}]
put XCpd $xcpd $ycpd
drop [mim_top_x $xcpd] 1.0 $ycpd pd
drop [mim_bottom_x $xcpd 8] 0.5 $ycpd vdd

set n 0
foreach net $LINKS {
    reach $net [expr {1.0 + 1.2 * $n}]
    incr n
}
draw_trunks $tracks1
set link_bottom [dict create]
foreach net $LINKS {
    dict set link_bottom $net [dict get $trunk_y $net]
}
foreach {net number} {vint 1 vprop 2 ibias 3 en 4 vdd 11 vss 12} {
    port_label $net $number
}
set trunk_x [dict create]

# Stages above a substrate tap strip that guards them from the control path.
set guard_y [expr {$mim_floor + 20.4 + 2.0}]
set rail2 [expr {$guard_y + 3.0}]

# ---------------------------------------------------------------- stages

set row_top $rail2

# The stage: the starving and switching devices as four fingers (PMOS) or two (NMOS), and
# the inverter that loads the node (a dummy in stages 1 and 2, the output in stage 3).
proc stage_n {stage in out} {
    global NFET
    set load [expr {$stage == 3 ? "o1" : "d$stage"}]
    set devices [list \
        [list XMni$stage $NFET 4 0.15 na$stage $out $in 2] \
        [list XMns$stage $NFET 4.25 0.3 tie na$stage vn 2] \
        [list XMo1n$stage $NFET 3.5 0.15 tie $load $out]]
    if {$stage == 3} {
        lappend devices [list XMstop $NFET 0.42 0.15 tie x3 enb]
        lappend devices [list XMo2n $NFET 2 0.15 tie ck_ring o1]
    }
    return $devices
}

proc stage_p {stage in out} {
    global PFET
    set load [expr {$stage == 3 ? "o1" : "d$stage"}]
    set devices [list \
        [list XMps$stage $PFET 8.5 0.3 tie pa$stage vp 4] \
        [list XMpi$stage $PFET 6 0.15 pa$stage $out $in 4]]
    lappend devices [list XMo1p$stage $PFET 5 0.15 tie $load $out]
    if {$stage == 3} {
        lappend devices [list XMo2p $PFET 4 0.15 tie ck_ring o1]
    }
    return $devices
}

# Band capacitor columns: bit and units. The switch cells are made first, for their widths:
# each stage is at least as wide as its bank.
set columns {{4 8} {4 8} {3 8} {2 4} {1 2} {0 1}}
set switch_sizes [dict create]
foreach stage {1 2 3} {
    set c 0
    foreach column $columns {
        lassign $column bit units
        dict lappend switch_sizes $stage [generate XS$stage${bit}_$c $NFET w 0.42 l 0.15 \
            nf $units m 1 topc 1 botc 1 guard 1 viagb 100]
        incr c
    }
}
set sizes [dict get $switch_sizes 1]
set xs {0.0}
for {set c 1} {$c < [llength $columns]} {incr c} {
    set before [lindex $sizes [expr {$c - 1}] 0]
    set here [lindex $sizes $c 0]
    lappend xs [expr {[lindex $xs end] + max(4.9, $before + $here + 1.75)}]
}
set bank_width [expr {[lindex $xs end] + [lindex $sizes 0 0] + [lindex $sizes end 0] + 2.5}]

set x $x_rows
set stage_x {}
foreach {stage in out} {1 x3 x1 2 x1 x2 3 x2 x3} {
    set start $x
    set x [group n $rail2 $x [stage_n $stage $in $out]]
    set x [group p $rail2 $x [stage_p $stage $in $out]]
    set x [expr {max($x, $start + $bank_width + $GROUP_GAP)}]
    lappend stage_x [list $start [expr {$x - $GROUP_GAP}]]
}
set x_stages_end [expr {$x - $GROUP_GAP}]

# guard ring
set guard_right $x_stages_end
rect psd [expr {$x_rows - 1.5}] [expr {$guard_y - 0.3}] $guard_right [expr {$guard_y + 0.3}]
rect psc [expr {$x_rows - 1.3}] [expr {$guard_y - 0.085}] [expr {$guard_right - 0.2}] [expr {$guard_y + 0.085}]
rect locali [expr {$x_rows - 1.4}] [expr {$guard_y - 0.2}] [expr {$guard_right - 0.1}] [expr {$guard_y + 0.2}]
rect mcon [expr {$x_rows - 1.3}] [expr {$guard_y - 0.085}] [expr {$guard_right - 0.2}] [expr {$guard_y + 0.085}]
rect metal1 [expr {$x_rows - 1.4}] [expr {$guard_y - 0.2}] [expr {$guard_right - 0.1}] [expr {$guard_y + 0.2}]
rect metal1 [expr {$x_rows - 1.4}] [expr {$guard_y - 0.2}] [expr {$x_rows - 0.8}] [expr {$rail2 + 0.2}]
rect metal1 [expr {$x_rows - 1.4}] [expr {$rail2 - 0.2}] [expr {$x_rows - 0.4}] [expr {$rail2 + 0.2}]

# Trunks fed from the stages below come first, those fed from the band switches above
# last, so that no two metal2 risers meet. Stage-local nets keep the ring nodes apart.
set floor2 [expr {$row_top + 0.6}]
set tracks2 {vdd vp vn enb ck_ring x1 {pa1 pa2 pa3} x2 {na1 na2 na3} x3 {d1 d2 o1} vss b0 b1 b2 b3 b4}
set ceiling2 [channel $floor2 $tracks2]
route_pins

# Band switch: one device under each capacitor column, a finger of 0.42 um a unit. Its gate
# contacts alternate top and bottom, so both rows are joined on the right; the sources drop
# to the rail, the drains rise to a metal2 bar that climbs to the column's bottom plates.
proc band_switch {name nf cx rail_y gx gy gate column_x} {
    set cy [expr {$rail_y + $gy}]
    put $name $cx $cy
    set pitch [expr {$nf == 1 ? 0.44 : 0.48}]
    set first [expr {$cx - ($nf - 1) / 2.0 * $pitch}]
    set bar_y [expr {$cy + $gy + 0.5}]
    set right [expr {$cx + $gx + 0.45}]

    # gate rows
    rect metal1 [expr {$first - 0.145}] [expr {$cy + 0.37}] [expr {$right + 0.16}] [expr {$cy + 0.6}]
    rect metal1 [expr {$first - 0.145}] [expr {$cy - 0.6}] [expr {$right + 0.16}] [expr {$cy - 0.37}]
    rect metal1 [expr {$right - 0.16}] [expr {$cy - 0.6}] [expr {$right + 0.16}] [expr {$cy + 0.6}]
    pin $right $cy $gate

    # sources and drains
    set bar_lo [expr {$cx + 0.22}]
    set bar_hi $bar_lo
    if {$nf == 1} {
        set pad [expr {$cx - $gx - 0.45}]
        rect metal1 [expr {$pad - 0.16}] [expr {$cy - 0.13}] [expr {$cx - 0.105}] [expr {$cy + 0.13}]
        rect metal1 [expr {$pad - 0.16}] [expr {$rail_y - 0.2}] [expr {$pad + 0.16}] [expr {$cy + 0.13}]
        via1_at [expr {$cx + 0.22}] $cy
        rect metal2 [expr {$cx + 0.12}] $cy [expr {$cx + 0.32}] $bar_y
    } else {
        for {set k 0} {$k <= $nf} {incr k} {
            set sx [expr {$cx + ($k - $nf / 2.0) * $pitch}]
            via1_at $sx $cy
            if {$k % 2 == 0} {
                rect metal2 [expr {$sx - 0.1}] $rail_y [expr {$sx + 0.1}] $cy
                via1_at $sx $rail_y
            } else {
                rect metal2 [expr {$sx - 0.1}] $cy [expr {$sx + 0.1}] $bar_y
                set bar_lo [expr {min($bar_lo, $sx)}]
                set bar_hi [expr {max($bar_hi, $sx)}]
            }
        }
    }

    # drain bar up to the column's bottom plates
    set bx [mim_bottom_x $column_x 1.8]
    set bar_lo [expr {min($bar_lo, $bx)}]
    set bar_hi [expr {max($bar_hi, $bx)}]
    via2_at $bx $bar_y
    via3_at $bx $bar_y
    rect metal2 [expr {$bar_lo - 0.2}] [expr {$bar_y - 0.2}] [expr {$bar_hi + 0.2}] [expr {$bar_y + 0.2}]
    return $bar_y
}

# Band capacitors above their switches: six columns of units, each column one band bit and
# one switch. A column's top plates run down on metal4 to the stage's node, its bottom
# plates to the switch's drain bar. Columns stand 4.9 um apart at least (bottom plates
# 1.2 um apart), wider where the switches below need it.
set PITCH_Y 3.4
set switch_rail [expr {$ceiling2 + 1.5}]
foreach stage {1 2 3} span $stage_x {
    lassign $span lo hi

    set sizes [dict get $switch_sizes $stage]
    set shift [expr {round(100.0 * (($lo + $hi) / 2.0 - [lindex $xs end] / 2.0)) / 100.0}]

    # switches and their rail
    set c 0
    foreach column $columns x $xs size $sizes {
        lassign $column bit units
        lassign $size gx gy
        set cx [expr {$x + $shift}]
        set bar_y [band_switch XS$stage${bit}_$c $units $cx $switch_rail $gx $gy b$bit $cx]
        if {$c == 0} {
            set rail_lo [expr {$cx - $gx - 0.8}]
        } elseif {$bit == $previous_bit} {
            # the columns of one bit share their bottom-plate node
            rect metal2 [mim_bottom_x $previous_x 1.8] [expr {$bar_y - 0.2}] [mim_bottom_x $cx 1.8] [expr {$bar_y + 0.2}]
        }
        set previous_bit $bit
        set previous_x $cx
        set rail_hi [expr {$cx + $gx + 0.95}]
        incr c
    }
    rect metal1 $rail_lo [expr {$switch_rail - 0.2}] [expr {$rail_hi + 0.3}] [expr {$switch_rail + 0.2}]
    pin [expr {$rail_hi + 0.3}] $switch_rail vss

    # capacitor columns
    set bank_floor [expr {$bar_y + 1.8}]
    set c 0
    foreach column $columns x $xs {
        lassign $column bit units
        set cx [expr {$x + $shift}]
        for {set u 0} {$u < $units} {incr u} {
            set name XC$stage${bit}_${c}_$u
            generate $name sky130_fd_pr__cap_mim_m3_1 w 1.8 l 1.8 wmin 1.8 lmin 1.8
            put $name $cx [expr {$bank_floor + 1.1 + $PITCH_Y * $u}]
        }
        set top [expr {$bank_floor + 1.1 + $PITCH_Y * ($units - 1)}]
        drop [mim_top_x $cx] 0.5 $top x$stage
        set bx [mim_bottom_x $cx 1.8]
        rect metal4 [expr {$bx - 0.25}] [expr {$bar_y - 0.25}] [expr {$bx + 0.25}] [expr {$top + 1.04}]
        incr c
    }
}
route_pins

# equal wire on the three ring nodes: each trunk spans all three stages
lassign [lindex $stage_x 0] first_stage
set last_stage [lindex [lindex $stage_x 2] 1]
foreach net {x1 x2 x3} {
    reach $net $first_stage
    reach $net $last_stage
}

set n 0
foreach net $LINKS {
    set lx [expr {1.0 + 1.2 * $n}]
    reach $net $lx
    rect metal4 [expr {$lx - 0.25}] [dict get $link_bottom $net] [expr {$lx + 0.25}] [dict get $trunk_y $net]
    via3_at $lx [dict get $link_bottom $net]
    via3_at $lx [dict get $trunk_y $net]
    incr n
}
set nets2 {}
foreach track $tracks2 {
    foreach net $track {
        lappend nets2 $net
    }
}
draw_trunks $nets2
foreach {net number} {b0 5 b1 6 b2 7 b3 8 b4 9 ck_ring 10} {
    port_label $net $number
}

# ---------------------------------------------------------------- output

select top cell
file mkdir build/layout
gds write build/layout/ring.gds
puts "ring: wrote build/layout/ring.gds"
quit -noprompt
