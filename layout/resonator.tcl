# RISBI resonator: two integrators with their OTAs, MOS resistors, Rz leads and cap_cmim arrays
# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/resonator.tcl

set out build/layout
file mkdir $out
units microns
snap internal

# Drawing frame. The N half is drawn by the code of the P half with x negated and the P and N names
# swapped, and the lower integrator by the code of the upper one with y reflected about ymirror.
set xsign 1
set ymirror {}
set swap 0

proc fx {x} { return [expr {$::xsign * $x}] }
proc fy {y} { return [expr {$::ymirror eq {} ? $y : 2.0 * $::ymirror - $y}] }

# Drawing primitives, in microns
proc rect {layer x1 y1 x2 y2} {
    set xa [fx $x1]
    set xb [fx $x2]
    set ya [fy $y1]
    set yb [fy $y2]
    box [expr {min($xa, $xb)}]um [expr {min($ya, $yb)}]um [expr {max($xa, $xb)}]um [expr {max($ya, $yb)}]um
    paint $layer
}

set below {via1 metal1 via2 metal2 via3 metal3 via4 metal4}
set above {via1 metal2 via2 metal3 via3 metal4 via4 metal5}

# one cut of via1..via4 at (x, y) with a 0.40 um pad on both metals
proc via {cut x y} {
    global below above
    foreach layer [list [dict get $below $cut] [dict get $above $cut]] {
        rect $layer [expr {$x - 0.20}] [expr {$y - 0.20}] [expr {$x + 0.20}] [expr {$y + 0.20}]
    }
    rect $cut [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# wires of width 0.3 um along x or y
proc hwire {layer x1 x2 y {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}
proc vwire {layer x y1 y2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# A kit device with its lower left corner at (x, y) in the drawing frame, flipped with the frame; returns its
# bounding box in the frame
proc device {name type x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    if {$::xsign < 0 || $::ymirror ne {}} {
        # drawn aside first: Magic refuses a second copy of a cell exactly over the first
        box [expr {$x + 5000.0}]um ${y}um [expr {$x + 5000.0}]um ${y}um
    }
    magic::gencell sg13g2::$type $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set x2 [expr {$x2 - $x1 + $x}]
    set x1 $x
    set bbox [list $x1 $y1 $x2 $y2]
    if {$::xsign < 0} { sideways }
    if {$::ymirror ne {}} { upsidedown }
    move to [expr {min([fx $x1], [fx $x2])}]um [expr {min([fy $y1], [fy $y2])}]um
    select clear
    return $bbox
}

# Terminals of a MOS drawn by the kit generator without guard ring: strip k of nf+1 source/drain strips,
# gate contact rows above and below the channel
proc mos_strip {bbox l nf k} {
    lassign $bbox x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    return [expr {$cx + ($k - $nf / 2.0) * ($l + 0.38)}]
}
proc mos_gate_y {bbox w side} {
    lassign $bbox x1 y1 x2 y2
    set cy [expr {($y1 + $y2) / 2.0}]
    return [expr {$side eq "top" ? $cy + $w / 2.0 + 0.22 : $cy - $w / 2.0 - 0.22}]
}
proc centre_y {bbox} { lassign $bbox x1 y1 x2 y2; return [expr {($y1 + $y2) / 2.0}] }

# TopVia1 from a TopMetal1 pad down to a metal5 pad
proc topvia {x y} {
    rect metal6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    rect metal5 [expr {$x - 0.65}] [expr {$y - 0.65}] [expr {$x + 0.65}] [expr {$y + 0.65}]
    rect via5 [expr {$x - 0.45}] [expr {$y - 0.45}] [expr {$x + 0.45}] [expr {$y + 0.45}]
}

# Integrating capacitors: 36 units of 30 um per capacitor in a 12 by 12 array centred on x = 0, with a ring of
# thin dummies. The left half runs the cycle C1 C3 C2 C4 along every diagonal, and the right half is its
# mirror image with P and N swapped (C1 with C2, C3 with C4), so each capacitor has its centroid at the
# centre and every row and column holds three units of each.
#
# Below each row a channel carries one metal4 track per net in each half, the right half's order being the
# mirror of the left's. Metal3 trunks on both sides join the channels. The lowest channel alone runs across
# the axis and joins the two halves, each P/N pair of tracks changing places there.
proc caparray {cell} {
    global cap_trunk cap_edges
    load $cell
    set unit 30.0
    set size [expr {$unit + 1.2}]
    set gap 2.0
    set channel 9.6
    set px [expr {$size + $gap}]
    set py [expr {$size + $channel}]
    set cycle {0 2 1 3}
    set mirrored {1 0 3 2}
    set top_net {zxp zxn zyp zyn}
    set bottom_net {xn xp yn yp}
    set swapped {xp xn xn xp zxp zxn zxn zxp zyp zyn zyn zyp yp yn yn yp}

    # tracks of the left half, counted from the top; the right half has the swapped net in each place
    set order {xp xn zxp zxn zyp zyn yp yn}
    for {set k 0} {$k < 8} {incr k} {
        set net [lindex $order $k]
        set track($net) [expr {-3.2 - 0.8 * $k}]
    }

    # trunks, counted outwards from the left dummy frame
    set edge [expr {6 * $px - $gap / 2.0}]
    set trunk_order {xn xp zxn zxp zyn zyp yn yp}
    for {set k 0} {$k < 8} {incr k} {
        set trunk([lindex $trunk_order $k]) [expr {-$edge - 16.0 - 1.0 * $k}]
    }
    set inner 10.0

    for {set r 0} {$r < 12} {incr r} {
        set y0 [expr {$r * $py}]
        for {set c 0} {$c < 12} {incr c} {
            set side [expr {$c < 6 ? 1 : -1}]
            set cl [expr {$c < 6 ? $c : 11 - $c}]
            set cap [lindex $cycle [expr {($r + $cl) % 4}]]
            if {$side < 0} { set cap [lindex $mirrored $cap] }
            set x0 [expr {($c - 6) * $px + $gap / 2.0}]
            device C${cap}_${r}_${c} cap_cmim $x0 $y0 w $unit l $unit
            set xc [expr {$x0 + $size / 2.0}]

            # top plate on the outer side of each unit, bottom plate on the inner side
            set xt [expr {$xc - 6.0 * $side}]
            rect metal6 [expr {$xt - 1.0}] [expr {$y0 - 1.6}] [expr {$xt + 1.0}] [expr {$y0 + 4.0}]
            topvia $xt [expr {$y0 - 1.6}]
            set net [lindex $top_net $cap]
            if {$side < 0} { set net [dict get $swapped $net] }
            set yt [expr {$y0 + $track($net)}]
            vwire metal5 $xt [expr {$y0 - 1.6}] $yt 0.5
            via via4 $xt $yt

            set xb [expr {$xc + 6.0 * $side}]
            set net [lindex $bottom_net $cap]
            if {$side < 0} { set net [dict get $swapped $net] }
            set yb [expr {$y0 + $track($net)}]
            vwire metal5 $xb $y0 $yb 0.5
            via via4 $xb $yb
        }
        # the right half's track in the place of net belongs to its partner, whose trunk is there too
        foreach net $order {
            set y [expr {$y0 + $track($net)}]
            if {$r > 0} {
                hwire metal4 $trunk($net) -$inner $y
                via via3 $trunk($net) $y
                hwire metal4 [expr {-$trunk($net)}] $inner $y
                via via3 [expr {-$trunk($net)}] $y
            }
        }
    }

    # The joining channel. Each P/N pair holds two neighbouring tracks, P above on the left and below on the
    # right. The P track steps down on metal3 and the N track on metal4, so that they cross once.
    foreach {p n} {xp xn zxp zxn zyp zyn yp yn} {
        set ya $track($p)
        set yb $track($n)
        set w 1.2
        hwire metal4 $trunk($p) -$w $ya
        via via3 $trunk($p) $ya
        via via3 -$w $ya
        vwire metal3 -$w $ya $yb
        hwire metal3 -$w $w $yb
        via via3 $w $yb
        hwire metal4 $w [expr {-$trunk($n)}] $yb
        via via3 [expr {-$trunk($n)}] $yb
        hwire metal4 [expr {-$trunk($p)}] 0 $ya
        via via3 [expr {-$trunk($p)}] $ya
        vwire metal4 0 $ya $yb
        hwire metal4 0 $trunk($n) $yb
        via via3 $trunk($n) $yb
    }

    # dummy ring, both plates on vss through a metal5 frame
    set thin 6.0
    set dsize [expr {$thin + 1.2}]
    set xl [expr {-$edge - $gap - $dsize}]
    set xr [expr {$edge + $gap}]
    set yl [expr {-$channel - $dsize}]
    set yh [expr {12 * $py}]
    for {set i 0} {$i < 12} {incr i} {
        set x0 [expr {($i - 6) * $px + $gap / 2.0}]
        device DB$i cap_cmim $x0 $yl w $unit l $thin
        device DT$i cap_cmim $x0 $yh w $unit l $thin
        set y0 [expr {$i * $py}]
        device DL$i cap_cmim $xl $y0 w $thin l $unit
        device DR$i cap_cmim $xr $y0 w $thin l $unit
    }
    set frame_l [expr {$xl - 3.0}]
    set frame_r [expr {$xr + $dsize + 3.0}]
    set frame_b [expr {$yl - 3.0}]
    set frame_t [expr {$yh + $dsize + 3.0}]
    rect metal5 [expr {$frame_l - 2.0}] [expr {$frame_b - 2.0}] [expr {$frame_r + 2.0}] $frame_b
    rect metal5 [expr {$frame_l - 2.0}] $frame_t [expr {$frame_r + 2.0}] [expr {$frame_t + 2.0}]
    rect metal5 [expr {$frame_l - 2.0}] $frame_b $frame_l $frame_t
    rect metal5 $frame_r $frame_b [expr {$frame_r + 2.0}] $frame_t
    for {set i 0} {$i < 12} {incr i} {
        set xc [expr {($i - 6) * $px + $gap / 2.0 + $size / 2.0}]
        set o [expr {$i < 6 ? 5.0 : -5.0}]
        rect metal5 [expr {$xc - 1.0}] $frame_b [expr {$xc + 1.0}] $yl
        rect metal6 [expr {$xc + $o - 1.0}] [expr {$frame_b - 1.0}] [expr {$xc + $o + 1.0}] [expr {$yl + 3.0}]
        topvia [expr {$xc + $o}] [expr {$frame_b - 1.0}]
        rect metal5 [expr {$xc - 1.0}] [expr {$yh + $dsize}] [expr {$xc + 1.0}] $frame_t
        rect metal6 [expr {$xc + $o - 1.0}] [expr {$yh + $dsize - 3.0}] [expr {$xc + $o + 1.0}] [expr {$frame_t + 1.0}]
        topvia [expr {$xc + $o}] [expr {$frame_t + 1.0}]
        set yc [expr {$i * $py + $size / 2.0}]
        rect metal5 $frame_l [expr {$yc - 1.0}] $xl [expr {$yc + 1.0}]
        rect metal6 [expr {$frame_l - 1.0}] [expr {$yc + 4.0}] [expr {$xl + 3.0}] [expr {$yc + 6.0}]
        topvia [expr {$frame_l - 1.0}] [expr {$yc + 5.0}]
        rect metal5 [expr {$xr + $dsize}] [expr {$yc - 1.0}] $frame_r [expr {$yc + 1.0}]
        rect metal6 [expr {$xr + $dsize - 3.0}] [expr {$yc + 4.0}] [expr {$frame_r + 1.0}] [expr {$yc + 6.0}]
        topvia [expr {$frame_r + 1.0}] [expr {$yc + 5.0}]
    }

    # frame down to metal4 on both sides, halfway up, for the vss lines
    set ymid [expr {5 * $py + $size / 2.0}]
    foreach x [list [expr {$frame_l - 1.0}] [expr {$frame_r + 1.0}]] {
        via via4 $x $ymid
    }

    # trunks: the P trunks of the left (N of the right) run out of the array to the integrators
    set ytop [expr {11 * $py + $track([lindex $order 0])}]
    set ybottom [expr {$track([lindex $order end])}]
    set cap_trunk [dict create]
    foreach net $trunk_order {
        set partner [dict get $swapped $net]
        set y1 $ybottom
        set y2 $ytop
        if {$net in {xp zxp yp zyp}} {
            set y1 [expr {$frame_b - 2.0}]
            set y2 [expr {$frame_t + 2.0}]
        }
        vwire metal3 $trunk($net) $y1 $y2
        vwire metal3 [expr {-$trunk($net)}] $y1 $y2
        dict set cap_trunk $net $trunk($net)
    }
    set cap_edges [list [expr {$frame_b - 2.0}] [expr {$frame_t + 2.0}] $ymid [expr {$frame_l - 1.0}]]
}

# via stack from metal1 up to metal4 at one point
proc stack {x y} {
    foreach cut {via1 via2 via3} { via $cut $x $y }
}

# via2 onto a gate contact row. It adds no metal2, because a 0.4 um metal2 pad would come within 0.21 um
# of the source/drain strips of a short-channel device.
proc gate_via {x y} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Tap rings on the centre line (x1 y1 x2 y2). Their diffusion is 0.6 um wide, since the ThickGateOx drawn
# around a minimum 0.3 um tap comes out under its 0.86 um minimum width (TGO.f).
proc tap_ring {x1 y1 x2 y2 parameters} {
    set parameters [dict merge $sg13g2::ruleset $parameters [dict create full_metal 1 diff_width 0.6]]
    set xc [fx [expr {($x1 + $x2) / 2.0}]]
    set yc [fy [expr {($y1 + $y2) / 2.0}]]
    box ${xc}um ${yc}um ${xc}um ${yc}um
    sg13g2::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] $parameters
}
proc ptap_ring {x1 y1 x2 y2} {
    tap_ring $x1 $y1 $x2 $y2 [dict create plus_diff_type hvpsd plus_contact_type hvpsc sub_type psub]
}

# n-tap ring with its own nwell over the whole enclosed area
proc well_ring {x1 y1 x2 y2} {
    rect nwell [expr {$x1 - 0.92}] [expr {$y1 - 0.92}] [expr {$x2 + 0.92}] [expr {$y2 + 0.92}]
    tap_ring $x1 $y1 $x2 $y2 [dict create plus_diff_type hvnsd plus_contact_type hvnsc sub_type nwell \
        guard_sub_surround 0]
}

# Top plate down to metal4: TopMetal1 from the plate edge at xe to a TopVia1 at xv, then via4 at xv + dir*0.7
proc top_plate_drop {xe xv y dir} {
    rect metal6 [expr {min($xe, $xv - 1.0)}] [expr {$y - 1.0}] [expr {max($xe, $xv + 1.0)}] [expr {$y + 1.0}]
    topvia $xv $y
    set x4 [expr {$xv + $dir * 0.7}]
    via via4 $x4 $y
    return $x4
}

# Bottom plate tab: metal5 from the plate edge at xe to a via4 at x4
proc bottom_plate_tab {xe x4 y} {
    rect metal5 [expr {min($xe, $x4 - 0.2)}] [expr {$y - 0.31}] [expr {max($xe, $x4 + 0.2)}] [expr {$y + 0.31}]
    via via4 $x4 $y
}

# Free side connector height between low and high, inside one of the row bodies {bottom top}
proc ota_slot {bodies usedname low high} {
    upvar $usedname used
    foreach body $bodies {
        lassign $body bottom top
        for {set y [expr {$bottom + 0.5}]} {$y <= $top - 0.5} {set y [expr {$y + 0.1}]} {
            if {$y < $low || $y > $high} { continue }
            set free 1
            foreach u $used { if {abs($u - $y) < 0.85} { set free 0; break } }
            if {$free} { lappend used $y; return $y }
        }
    }
    error "no free connector height in $low .. $high"
}

# Tracks of one row: a level each, except that a net and its partner share one when each stays on its
# own side of the axis
proc share_levels {nets places partner left_nets} {
    set levels {}
    set done {}
    foreach net $nets {
        if {$net in $done} { continue }
        lappend done $net
        set level [list $net]
        if {[dict exists $partner $net]} {
            set other [dict get $partner $net]
            if {$other in $nets && $other ni $done} {
                set sign [expr {$net in $left_nets ? -1 : 1}]
                set apart 1
                foreach x [dict get $places $net] { if {$sign * $x < 0.5} { set apart 0 } }
                foreach x [dict get $places $other] { if {-$sign * $x < 0.5} { set apart 0 } }
                if {$apart} {
                    lappend level $other
                    lappend done $other
                }
            }
        }
        lappend levels $level
    }
    return $levels
}

# Analytic footprint of a generator MOS (guard 0), matching the bounding box that `device` returns
proc mos_size {type w l nf} {
    if {$type eq "sg13_hv_pmos"} {
        return [list [expr {$nf * ($l + 0.38) + 1.54}] [expr {$w + 1.24}]]
    }
    return [list [expr {$nf * ($l + 0.38) + 0.3}] [expr {$w + 0.74}]]
}

proc ota {cell} {
    global ota_pins
    load $cell

    set pitch 0.8
    set gap 1.5

    # Rows from the bottom, grouped by the ring around them. Device: name type w l nf {strip nets} gate
    set groups {
        {ptap vss {
            {{M21 sg13_hv_nmos 1 0.6 1 {vss outp} enb} {M23 sg13_hv_nmos 1 0.6 1 {vss ncm} enb}
             {M24 sg13_hv_nmos 1 0.6 1 {dr vss} enb} {M22 sg13_hv_nmos 1 0.6 1 {outn vss} enb}}
            {{M18 sg13_hv_nmos 2.4 10 1 {vss d1} dr} {M17 sg13_hv_nmos 2.4 10 1 {d1 dr} dr}
             {M19 sg13_hv_nmos 2.4 10 1 {m1 ncm} dr} {M20 sg13_hv_nmos 2.4 10 1 {vss m1} dr}}
            {{M6 sg13_hv_nmos 10 0.5 2 {vss outp vss} o1p} {M3 sg13_hv_nmos 7.5 6 1 {vss o1p} ncm}
             {M4 sg13_hv_nmos 7.5 6 1 {o1n vss} ncm} {M7 sg13_hv_nmos 10 0.5 2 {vss outn vss} o1n}}
        }}
        {ntap tc {
            {{M11 sg13_hv_pmos 0.64 4 1 {as tc} outp} {M13 sg13_hv_pmos 0.64 4 1 {ar tc} vcm}
             {M14 sg13_hv_pmos 0.64 4 1 {tc ar} vcm} {M12 sg13_hv_pmos 0.64 4 1 {tc as} outn}}
        }}
        {ntap t1 {
            {{M1a sg13_hv_pmos 10 1 6 {o1p t1 o1p t1 o1p t1 o1p} inp} {M2a sg13_hv_pmos 10 1 6 {o1n t1 o1n t1 o1n t1 o1n} inn}
             {M2b sg13_hv_pmos 10 1 6 {o1n t1 o1n t1 o1n t1 o1n} inn} {M1b sg13_hv_pmos 10 1 6 {o1p t1 o1p t1 o1p t1 o1p} inp}}
        }}
        {ntap vdd {
            {{M8 sg13_hv_pmos 7 2 2 {outp vdd outp} pbias} {M5a sg13_hv_pmos 9 2 1 {t1 vdd} pbias}
             {M10 sg13_hv_pmos 3.2 2 1 {tc vdd} pbias} {M5b sg13_hv_pmos 9 2 1 {vdd t1} pbias}
             {M9 sg13_hv_pmos 7 2 2 {outn vdd outn} pbias}}
            {{M15 sg13_hv_pmos 6 10 2 {ncm as ncm} vcm} {M16 sg13_hv_pmos 6 10 2 {dr ar dr} vcm}}
        }}
    }

    # Spines from the core outwards, P and N nets at mirrored places
    set left_nets {t1 vdd pbias en as ncm o1p outp inp}
    set right_nets {tc vss vcm enb ar dr o1n outn inn}
    set partner [dict create]
    foreach a $left_nets b $right_nets {
        dict set partner $a $b
        dict set partner $b $a
    }
    set pins {vdd vss en enb pbias vcm inp inn outp outn}

    # Rows, with the gate tracks below each row and the source/drain tracks above it
    set y 0.0
    set bodies {}
    set tracks {}
    set ring_boxes {}
    set core_x 0.0
    foreach group $groups {
        lassign $group ring_kind ring_net rows
        set ring_bottom $y
        set y [expr {$y + 1.2}]
        set group_rows {}
        foreach row $rows {
            set width [expr {-$gap}]
            set height 0.0
            set up {}
            set down {}
            foreach dev $row {
                lassign $dev name type w l nf nets gate
                lassign [mos_size $type $w $l $nf] dx dy
                set width [expr {$width + $dx + $gap}]
                set height [expr {max($height, $dy)}]
                foreach net $nets { if {$net ni $up} { lappend up $net } }
                if {$gate ni $down} { lappend down $gate }
            }

            # strip and gate places, to let a P net and its N partner share a track
            set strip_x [dict create]
            set gate_x [dict create]
            set x [expr {-$width / 2.0}]
            foreach dev $row {
                lassign $dev name type w l nf nets gate
                lassign [mos_size $type $w $l $nf] dx dy
                set cx [expr {$x + $dx / 2.0}]
                for {set k 0} {$k <= $nf} {incr k} {
                    set xs [expr {$cx + ($k - $nf / 2.0) * ($l + 0.38)}]
                    dict lappend strip_x [lindex $nets $k] $xs
                    if {$k < $nf} { dict lappend gate_x $gate [expr {$xs + ($l + 0.38) / 2.0}] }
                }
                set x [expr {$x + $dx + $gap}]
            }
            set down_levels [lreverse [share_levels $down $gate_x $partner $left_nets]]
            set up_levels [share_levels $up $strip_x $partner $left_nets]
            set down_y {}
            set shared {}
            for {set i 0} {$i < [llength $down_levels]} {incr i} {
                foreach net [lindex $down_levels $i] {
                    lappend down_y $net [expr {$y + $i * $pitch}]
                    if {[llength [lindex $down_levels $i]] > 1} { lappend shared $net }
                }
            }
            set body_bottom [expr {$y + ([llength $down_levels] - 1) * $pitch + 0.8}]
            set body_top [expr {$body_bottom + $height}]
            set up_y {}
            for {set i 0} {$i < [llength $up_levels]} {incr i} {
                foreach net [lindex $up_levels $i] {
                    lappend up_y $net [expr {$body_top + 0.8 + $i * $pitch}]
                    if {[llength [lindex $up_levels $i]] > 1} { lappend shared $net }
                }
            }
            lappend bodies [list $body_bottom $body_top $ring_net]

            # Devices, vertically centred on the row
            set x [expr {-$width / 2.0}]
            set core_x [expr {max($core_x, $width / 2.0)}]
            set bundle_up [dict create]
            set bundle_down [dict create]
            foreach dev $row {
                lassign $dev name type w l nf nets gate
                lassign [mos_size $type $w $l $nf] dx dy
                set bbox [device $name $type $x [expr {$body_bottom + ($height - $dy) / 2.0}] w $w l $l nf $nf]
                set x [expr {$x + $dx + $gap}]
                set yc [centre_y $bbox]
                for {set k 0} {$k <= $nf} {incr k} {
                    set net [lindex $nets $k]
                    set xs [mos_strip $bbox $l $nf $k]
                    set yt [dict get $up_y $net]
                    via via2 $xs $yc
                    vwire metal3 $xs $yc $yt
                    via via3 $xs $yt
                    dict lappend bundle_up $net $xs
                }

                # Gate fingers each drop to the track. The generator's conn_gates bar comes 0.15 um from
                # the strips on metal2, so the fingers are joined on the track instead.
                set yt [dict get $down_y $gate]
                for {set k 0} {$k < $nf} {incr k} {
                    set xg [expr {[mos_strip $bbox $l $nf $k] + ($l + 0.38) / 2.0}]
                    set yg [mos_gate_y $bbox $w bottom]
                    gate_via $xg $yg
                    vwire metal3 $xg $yg $yt
                    via via3 $xg $yt
                    dict lappend bundle_down $gate $xg

                    # short gates: the contact row's metal2 is under the minimum area (M2.d)
                    if {$l < 0.8} {
                        set half [expr {($l - 0.22) / 2.0}]
                        rect metal2 [expr {$xg - $half}] [expr {$yg - 0.4}] [expr {$xg + $half}] [expr {$yg + 0.145}]
                        set ytop [mos_gate_y $bbox $w top]
                        rect metal2 [expr {$xg - $half}] [expr {$ytop - 0.145}] [expr {$xg + $half}] [expr {$ytop + 0.4}]
                    }
                }
            }
            foreach {bundle ys} [list $bundle_up $up_y $bundle_down $down_y] {
                dict for {net xs} $bundle {
                    lappend tracks [list $net [dict get $ys $net] $xs [expr {$net in $shared}]]
                }
            }
            set y [expr {$body_top + 0.8 + [llength $up_levels] * $pitch}]
            lappend group_rows [list $body_bottom $body_top]
        }
        set ring_top [expr {$y + 0.4}]
        lappend ring_boxes [list $ring_kind $ring_net $ring_bottom $ring_top $group_rows]
        set y [expr {$ring_top + 4.0}]
    }

    # Rings, all as wide as the widest row
    set ring_x [expr {$core_x + 1.6}]
    foreach ring $ring_boxes {
        lassign $ring kind net y1 y2
        if {$kind eq "ptap"} {
            ptap_ring -$ring_x $y1 $ring_x $y2
        } else {
            well_ring -$ring_x $y1 $ring_x $y2
        }
    }

    # Spine positions
    set spine_x [dict create]
    set i 0
    foreach net $left_nets {
        dict set spine_x $net [expr {-$ring_x - 1.6 - $i * $pitch}]
        incr i
    }
    set i 0
    foreach net $right_nets {
        dict set spine_x $net [expr {$ring_x + 1.6 + $i * $pitch}]
        incr i
    }
    set spine_y [dict create]

    # Tracks out to their spines. A track that shares no level with its partner runs as far to the other
    # side, so that the P and N nets beside it see the same length of it.
    foreach track $tracks {
        lassign $track net yt xs shared
        if {[dict exists $spine_x $net]} {
            set xsp [dict get $spine_x $net]
            lappend xs $xsp
            via via3 $xsp $yt
            dict lappend spine_y $net $yt
        }
        set xs [lsort -real $xs]
        if {!$shared} {
            set reach [expr {max(abs([lindex $xs 0]), abs([lindex $xs end]))}]
            set xs [list -$reach $reach]
        }
        hwire metal4 [lindex $xs 0] [lindex $xs end] $yt
    }

    # Side connectors run inside device rows, at one height on both sides so that P and N mirror
    set used {}

    # Ring taps
    foreach ring $ring_boxes {
        lassign $ring kind net y1 y2 group_rows
        set ys [ota_slot $group_rows used $y1 $y2]
        set xsp [dict get $spine_x $net]
        set xr [expr {$xsp < 0 ? -$ring_x : $ring_x}]
        stack $xr $ys
        hwire metal4 $xr $xsp $ys
        via via3 $xsp $ys
        dict lappend spine_y $net $ys
    }

    # Miller resistors and capacitors, mirrored about the core
    set core_bottom [lindex [lindex $ring_boxes 0] 2]
    set outer [expr {$ring_x + 1.6 + [llength $left_nets] * $pitch}]
    set ya [ota_slot $bodies used [expr {$core_bottom + 45.0}] 1e9]
    set yb [expr {$ya - 40.56}]
    lappend used $yb
    set yo [ota_slot $bodies used [expr {$yb + 2.0}] [expr {$yb + 17.0}]]
    set ycap [expr {$yb + 8.0}]
    set xr [expr {$outer + 2.5}]
    set half [expr {27.0 / 2.0 + 0.6}]
    set xc [expr {$xr + 2.7 + 0.7 + 1.31 + $half}]
    foreach side {-1 1} rname {R1 R2} cname {C1 C2} a {o1p o1n} out {outp outn} {
        set xres [expr {$side * $xr}]
        centred $rname rppd $xres [expr {$ya - 20.28}] w 1 l 40 bar 0
        via via2 $xres $ya
        via via3 $xres $ya
        set xsp [dict get $spine_x $a]
        hwire metal4 $xres $xsp $ya
        via via3 $xsp $ya
        dict lappend spine_y $a $ya

        # top plate level with the resistor's lower end, bottom plate out to the output spine
        centred $cname cap_cmim [expr {$side * $xc}] $ycap w 27 l 27
        set xv [expr {$side * ($xc - $half - 1.31)}]
        set x4 [top_plate_drop [expr {$side * ($xc - $half + 0.8)}] $xv $yb [expr {-$side}]]
        via via2 $xres $yb
        via via3 $xres $yb
        hwire metal4 $x4 $xres $yb
        set xt [expr {$side * ($xc - $half - 1.0)}]
        bottom_plate_tab [expr {$side * ($xc - $half)}] $xt $yo
        set xsp [dict get $spine_x $out]
        hwire metal4 $xt $xsp $yo
        via via3 $xsp $yo
        dict lappend spine_y $out $yo
    }

    # C3 below the core: twelve 30 um units of the MIM generator, three across and four down, with both
    # plates joined across the gaps. One MIM may not exceed 5625 um2 (MIM.g).
    set size 31.2
    set c3_gap 1.0
    set c3_half [expr {(3 * $size + 2 * $c3_gap) / 2.0}]
    set mim_top [expr {$core_bottom - 3.6}]
    set mim_bottom [expr {$mim_top - 4 * $size - 3 * $c3_gap}]
    for {set r 0} {$r < 4} {incr r} {
        for {set c 0} {$c < 3} {incr c} {
            set x0 [expr {-$c3_half + $c * ($size + $c3_gap)}]
            set y0 [expr {$mim_bottom + $r * ($size + $c3_gap)}]
            device C3_${r}_${c} cap_cmim $x0 $y0 w 30 l 30
            set xm [expr {$x0 + $size / 2.0}]
            set ym [expr {$y0 + $size / 2.0}]
            if {$c < 2} {
                rect metal5 [expr {$x0 + $size - 0.5}] [expr {$ym - 1.0}] [expr {$x0 + $size + $c3_gap + 0.5}] [expr {$ym + 1.0}]
                rect metal6 [expr {$x0 + $size - 1.0}] [expr {$ym - 1.0}] [expr {$x0 + $size + $c3_gap + 1.0}] [expr {$ym + 1.0}]
            }
            if {$r < 3} {
                rect metal5 [expr {$xm - 1.0}] [expr {$y0 + $size - 0.5}] [expr {$xm + 1.0}] [expr {$y0 + $size + $c3_gap + 0.5}]
                rect metal6 [expr {$xm - 1.0}] [expr {$y0 + $size - 1.0}] [expr {$xm + 1.0}] [expr {$y0 + $size + $c3_gap + 1.0}]
            }
        }
    }

    # bottom plates to the vss spine
    set xvss [dict get $spine_x vss]
    set yvss [expr {$core_bottom - 1.6}]
    set ytab [expr {$mim_top - $size / 2.0}]
    rect metal5 [expr {$c3_half - 0.5}] [expr {$ytab - 1.0}] [expr {$xvss + 0.31}] [expr {$ytab + 1.0}]
    rect metal5 [expr {$xvss - 0.31}] $ytab [expr {$xvss + 0.31}] [expr {$yvss + 0.31}]
    via via4 $xvss $yvss
    via via3 $xvss $yvss
    dict lappend spine_y vss $yvss

    # R3 left of C3 under C1, its lower end reached on metal4 from C3's top plate
    set x3 [expr {-$c3_half - 1.31 - 0.7 - 4.4}]
    set yr3 [expr {$core_bottom - 1.6}]
    centred R3 rppd $x3 [expr {$yr3 - 55.28}] w 0.5 l 110 bar 0
    via via2 $x3 $yr3
    via via3 $x3 $yr3
    set xsp [dict get $spine_x ncm]
    hwire metal4 $x3 $xsp $yr3
    via via3 $xsp $yr3
    dict lappend spine_y ncm $yr3
    set yd [expr {$mim_bottom + 4.0}]
    set x4 [top_plate_drop [expr {-$c3_half + 1.0}] [expr {-$c3_half - 1.31}] $yd -1]
    set yr3b [expr {$yr3 - 110.56}]
    vwire metal4 $x4 $yd $yr3b
    hwire metal4 $x4 $x3 $yr3b
    via via2 $x3 $yr3b
    via via3 $x3 $yr3b

    # Spines, the pin spines up to the top edge
    set top [expr {[lindex [lindex $ring_boxes end] 3] + 2.5}]
    set ota_pins [dict create]

    # partner spines over the same height (en has no track of its own and takes enb's)
    foreach a $left_nets b $right_nets {
        set ys {}
        foreach net [list $a $b] { if {[dict exists $spine_y $net]} { lappend ys {*}[dict get $spine_y $net] } }
        set ys [lsort -real $ys]
        foreach net [list $a $b] { dict set spine_y $net [list [lindex $ys 0] [lindex $ys end]] }
    }
    dict for {net ys} $spine_y {
        set x [dict get $spine_x $net]
        set ys [lsort -real $ys]
        set y2 [lindex $ys end]
        if {$net in $pins} {
            set y2 [expr {$top - 0.15}]
            dict set ota_pins $net [list [format %.2f $x] [format %.2f $y2] metal3]
        }
        vwire metal3 $x [lindex $ys 0] $y2
    }
}

# A kit device centred on (x, y)
proc centred {name type x y args} {
    lassign [device $name $type 0 0 {*}$args] x1 y1 x2 y2
    select cell $name
    move to [expr {$x - ($x2 - $x1) / 2.0}]um [expr {$y - ($y2 - $y1) / 2.0}]um
    set bbox [box values]
    select clear
    return $bbox
}

# Small MOS: drain (left) and source (right) leave on metal3 jogs, the gate from its top contact. The
# strips take bare via2 cuts, because a metal2 pad on a narrow device comes too close to the gate contacts,
# and widen outwards to reach the minimum metal2 area.
proc small_mos {name type w l x y drain source gate} {
    set bbox [device $name $type $x $y w $w l $l nf 1]
    set yc [centre_y $bbox]
    set xd [mos_strip $bbox $l 1 0]
    set xs [mos_strip $bbox $l 1 1]
    set xg [expr {($xd + $xs) / 2.0}]
    set half [expr {($l - 0.22) / 2.0}]
    set hs [expr {min($w / 2.0 - 0.03, 0.4)}]
    rect metal2 [expr {$xd - 0.5}] [expr {$yc - $hs}] [expr {$xd + 0.1}] [expr {$yc + $hs}]
    rect metal2 [expr {$xs - 0.1}] [expr {$yc - $hs}] [expr {$xs + 0.5}] [expr {$yc + $hs}]
    gate_via $xd $yc
    hwire metal3 $xd [expr {$xd - 1.0}] $yc
    vwire metal3 [expr {$xd - 1.0}] $yc [expr {$yc + 1.5}]
    gate_via $xs $yc
    hwire metal3 $xs [expr {$xs + 1.0}] $yc
    vwire metal3 [expr {$xs + 1.0}] $yc [expr {$yc - 1.5}]

    # the gate contacts' metal2 is under the minimum area on its own (M2.d)
    set yg [mos_gate_y $bbox $w top]
    rect metal2 [expr {$xg - $half}] [expr {$yg - 0.1}] [expr {$xg + $half}] [expr {$yg + 0.5}]
    via via2 $xg [expr {$yg + 0.5}]
    vwire metal3 $xg [expr {$yg + 0.5}] [expr {$yc + 2.7}]
    set yb [mos_gate_y $bbox $w bottom]
    rect metal2 [expr {$xg - $half}] [expr {$yb - 0.4}] [expr {$xg + $half}] [expr {$yb + 0.1}]
    return [list [dict create $drain [list [expr {$xd - 1.0}] [expr {$yc + 1.5}] metal3] \
        $source [list [expr {$xs + 1.0}] [expr {$yc - 1.5}] metal3] $gate [list $xg [expr {$yc + 2.7}] metal3]] $bbox]
}

# Small MOS in a tap ring of its own, the ring tied to its source net from the right side
proc ringed_mos {name type w l x y drain source gate ring} {
    lassign [small_mos $name $type $w $l $x $y $drain $source $gate] pins bbox
    lassign $bbox x1 y1 x2 y2
    $ring [expr {$x1 - 1.6}] [expr {$y1 - 1.6}] [expr {$x2 + 1.6}] [expr {$y2 + 1.6}]
    set yc [centre_y $bbox]
    stack [expr {$x2 + 1.6}] $yc
    return [list $pins [dict create $source [list [expr {$x2 + 1.6}] $yc metal4]]]
}

# Rz: an rppd whose top contact goes to the summing node and bottom contact to the capacitor's top plate.
# The plate side leaves on metal3 past the left end of the body, so that both pins can rise.
proc lead {name x y sum plate} {
    set bbox [device $name rppd $x $y w 9.0 l 4.0 bar 0]
    lassign $bbox x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]
    set yc [expr {($y1 + $y2) / 2.0}]
    via via2 $xc [expr {$yc + 2.24}]
    via via2 $xc [expr {$yc - 2.24}]
    hwire metal3 $xc [expr {$x1 - 1.0}] [expr {$yc - 2.24}]
    via via1 [expr {$x2 - 0.18}] $yc
    via via2 [expr {$x2 - 0.18}] $yc
    return [dict create $sum [list $xc [expr {$yc + 2.24}]] $plate [list [expr {$x1 - 1.0}] [expr {$yc - 2.24}]] \
        vss [list [expr {$x2 - 0.18}] $yc]]
}

# Integrator channel: one metal4 level per net, from the parts upwards. A P/N level holds the P net's line
# on the left half and the N net's on the right; the others run across. The four lowest levels carry the
# crossings of the crossed devices, and the vss line above them sees both halves of the crossings alike.
# Control lines keep the other integrator's output (in) off the lead and summing lines.
set levels {xin1 xin2 xout1 xout2 vss vc1 in vc2 rst rstb z sum out vdd pbias vcm en enb}
set partners {sump sumn ysump ysumn xp xn yp yn zxp zxn zyp zyn}
set bus_nets {vss vdd pbias vcm en enb vc1 vc2 rst}

proc net {name} {
    if {!$::swap} { return $name }
    foreach {p n} $::partners {
        if {$name eq $p} { return $n }
        if {$name eq $n} { return $p }
    }
    return $name
}

# metal3 from a pin up (or down) to its net's level, where the line will be
proc rise {name x y} {
    global level_y level_of reach
    set net [net $name]
    set yl $level_y($level_of($net))
    vwire metal3 $x $y $yl
    via via3 $x $yl
    lappend reach($net) [fx $x]
}

# A crossed device's inner pin to its net on the other half: up to a crossing level of its own half, across
# the axis on metal4, then up to its net's level
proc cross {name x y xfar} {
    global level_y level_of reach
    set net [net $name]
    set kind [expr {$level_of($net) eq "in" ? "xin" : "xout"}]
    set yc $level_y($kind[expr {$::swap ? 2 : 1}])
    vwire metal3 $x $y $yc
    via via3 $x $yc
    hwire metal4 $x $xfar $yc
    via via3 $xfar $yc
    set yl $level_y($level_of($net))
    vwire metal3 $xfar $yc $yl
    via via3 $xfar $yl
    lappend reach($net) [fx $xfar]
}

# One half of an integrator's parts, drawn for the P half; the N half is the same code mirrored. From the
# axis outwards: the reset switch and the crossed MOS resistor device, whose inner pins cross to the other
# half, then the straight MOS resistor device and Rz.
proc half {tag y0 sum out in z straight crossed} {
    set side [expr {$::swap ? "n" : "p"}]
    set outn [expr {$out eq "xp" ? "xn" : "yn"}]
    set inn [expr {$in eq "xp" ? "xn" : "yn"}]

    lassign [small_mos ${tag}sw$side sg13_hv_nmos 1.0 0.6 -4.13 $y0 $sum $outn rst] pins
    rise $sum {*}[lrange [dict get $pins $sum] 0 1]
    rise rst {*}[lrange [dict get $pins rst] 0 1]
    cross $outn {*}[lrange [dict get $pins $outn] 0 1] 1.0

    lassign [small_mos ${tag}mc$side sg13_hv_nmos 4.31 6.15 -15.68 $y0 $sum $inn $crossed] pins
    rise $sum {*}[lrange [dict get $pins $sum] 0 1]
    rise $crossed {*}[lrange [dict get $pins $crossed] 0 1]
    cross $inn {*}[lrange [dict get $pins $inn] 0 1] 6.0

    # substrate ties for both, within the 20 um of LU.b
    ptap_ring -17.28 [expr {$y0 - 1.6}] -1.25 [expr {$y0 + 6.65}]
    via via1 -7.0 [expr {$y0 - 1.6}]
    via via2 -7.0 [expr {$y0 - 1.6}]
    rise vss -7.0 [expr {$y0 - 1.6}]

    lassign [small_mos ${tag}ms$side sg13_hv_nmos 4.31 6.15 -50.0 $y0 $in $sum $straight] pins
    dict for {name pin} $pins { rise $name {*}[lrange $pin 0 1] }

    set pins [lead ${tag}r$side -72.0 $y0 $sum $z]
    dict for {name pin} $pins {
        rise $name {*}$pin
    }
}

# One integrator above the array in the drawing frame: parts, channel, and the OTA upside down with its
# pins facing the channel
proc integrator {tag ota_name yedge sum out in z straight crossed ota_local ota_box} {
    global levels level_y level_of reach bus_x cap_trunk
    array unset reach
    set y0 [expr {$yedge + 4.0}]
    set y [expr {$y0 + 14.0}]
    foreach level $levels {
        set level_y($level) $y
        set y [expr {$y + 0.9}]
    }
    foreach level $levels { set level_of($level) $level }
    set outn [expr {$out eq "xp" ? "xn" : "yn"}]
    set inn [expr {$in eq "xp" ? "xn" : "yn"}]
    set sumn [expr {$sum eq "sump" ? "sumn" : "ysumn"}]
    set zn [expr {$z eq "zxp" ? "zxn" : "zyn"}]
    foreach {p n level} [list $sum $sumn sum $out $outn out $in $inn in $z $zn z] {
        set level_of($p) $level
        set level_of($n) $level
    }

    foreach swap {0 1} {
        set ::swap $swap
        set ::xsign [expr {$swap ? -1 : 1}]
        half $tag $y0 $sum $out $in $z $straight $crossed
        foreach name [list $out $in $z] { rise $name [dict get $cap_trunk $name] $yedge }
    }
    set ::swap 0
    set ::xsign 1

    # OTA, its P side on the left
    lassign $ota_box cx1 cy1 cx2 cy2
    set yo [expr {$level_y(enb) + 3.0}]
    set height [expr {$cy2 - $cy1}]
    load resonator
    box 0 0 0 0
    getcell ota
    identify $ota_name
    select cell $ota_name
    if {$::ymirror eq {}} {
        upsidedown
        move to ${cx1}um ${yo}um
    } else {
        move to ${cx1}um [expr {2.0 * $::ymirror - $yo - $height}]um
    }
    select clear
    set map [dict create inp $sum inn $sumn outp $out outn $outn]
    dict for {pin point} $ota_local {
        lassign $point x yp
        set name [expr {[dict exists $map $pin] ? [dict get $map $pin] : $pin}]
        rise $name $x [expr {$yo + $cy2 - $yp}]
    }

    # side buses
    foreach net $::bus_nets {
        foreach x [list $bus_x($net) [expr {-$bus_x($net)}]] {
            via via3 $x $level_y($net)
            lappend reach($net) $x
        }
    }

    # the lines; P/N nets only as far as they reach on their own half
    set lines [dict create]
    foreach net [array names reach] {
        set xs [lsort -real $reach($net)]
        set y $level_y($level_of($net))
        if {$level_of($net) eq $net} {
            set reach_x 0.0
            foreach x $xs { set reach_x [expr {max($reach_x, abs($x))}] }
            hwire metal4 -$reach_x $reach_x $y
            dict set lines $net [list [expr {-$reach_x}] [fy $y]]
        } else {
            hwire metal4 [lindex $xs 0] [lindex $xs end] $y
            set x [expr {[lindex $xs 0] < 0 ? [lindex $xs 0] : [lindex $xs end]}]
            dict set lines $net [list $x [fy $y]]
        }
    }
    return $lines
}

# Resonator: the capacitor array in the middle, integrator 1 above it and integrator 2 below, drawn as the
# mirror image of integrator 1 about the array's centre line. Every part and route of the N half mirrors
# the P half about x = 0, and the supply, bias and control lines run on both sides.
proc resonator {} {
    global ota_pins cap_trunk cap_edges bus_x bus_nets
    ota ota
    set ota_local $ota_pins
    select top cell
    set ota_box [box values]
    set ota_box [lmap v $ota_box {expr {$v / 1.0}}]
    caparray caps
    select top cell
    lassign [box values] ax1 ay1
    load resonator
    box 0 0 0 0
    getcell caps
    identify xcaps
    select cell xcaps
    move to ${ax1}um ${ay1}um
    select clear
    lassign $cap_edges ybottom ytop ymid xframe

    set x [expr {[dict get $cap_trunk yp] - 2.0}]
    foreach net $bus_nets {
        set bus_x($net) $x
        set x [expr {$x - 1.0}]
    }

    set ::ymirror {}
    set upper [integrator i1 x1 $ytop sump xp yp zxp vc2 vc1 $ota_local $ota_box]

    # rst inverter, outside the left side buses
    set y0 [expr {$ytop + 4.0}]
    lassign [ringed_mos M2 sg13_hv_nmos 0.5 0.6 -252.0 $y0 rst vss rstb ptap_ring] pins tie
    foreach part [list $pins $tie] { dict for {name pin} $part { rise $name {*}[lrange $pin 0 1] } }
    lassign [ringed_mos M1 sg13_hv_pmos 1.0 0.5 -264.0 $y0 rst vdd rstb well_ring] pins tie
    foreach part [list $pins $tie] { dict for {name pin} $part { rise $name {*}[lrange $pin 0 1] } }
    foreach net {rst rstb vss vdd} {
        set reach_x 0.0
        foreach x $::reach($net) { set reach_x [expr {max($reach_x, abs($x))}] }
        hwire metal4 -$reach_x $reach_x $::level_y($net)
        dict set upper $net [list -$reach_x $::level_y($net)]
    }

    set ::ymirror [expr {($ybottom + $ytop) / 2.0}]
    set lower [integrator i2 x2 $ytop ysump yp xp zyp vc1 vc2 $ota_local $ota_box]
    set ::ymirror {}

    # side buses, and the dummy frame onto vss
    foreach net $bus_nets {
        set y1 [lindex [dict get $lower $net] 1]
        set y2 [lindex [dict get $upper $net] 1]
        vwire metal3 $bus_x($net) $y1 $y2
        vwire metal3 [expr {-$bus_x($net)}] $y1 $y2
    }
    hwire metal4 $xframe $bus_x(vss) $ymid
    via via3 $bus_x(vss) $ymid
    hwire metal4 [expr {-$xframe}] [expr {-$bus_x(vss)}] $ymid
    via via3 [expr {-$bus_x(vss)}] $ymid

    # ports on the upper integrator's lines
    foreach net {vdd vss en enb rstb pbias vcm vc1 vc2 sump sumn xp xn} {
        lassign [dict get $upper $net] x y
        box ${x}um ${y}um ${x}um ${y}um
        label $net c metal4
        port make
    }
}

resonator
load resonator
select top cell
puts "resonator: [box values] um"
gds write $out/resonator.gds
quit -noprompt
