# RISBI resonator: two integrators with their OTAs, MOS resistors, Rz leads and cap_cmim arrays
# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/resonator.tcl

set out build/layout
file mkdir $out
units microns
snap internal

# Drawing primitives, in microns
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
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

# A kit device with its lower left corner at (x, y); returns its bounding box
proc device {name type x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$type $name {*}$args
    select cell $name
    set bbox [box values]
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


# MOS resistor: M1..M4 in one column, ordered M2 M4 M3 M1 from the bottom, so that the VC1 pair (M1, M2)
# and the VC2 pair (M3, M4) share a centroid. Rails: an, ap on the left (metal3), bn on the right (metal3),
# bp on the right (metal4), vc1 and vc2 over the channels (metal3).
proc mrc {cell w l} {
    global mrc_pins
    load $cell
    set pitch [expr {$w + 0.74 + 1.0}]
    set rows {{M2 an vc1 bn} {M4 an vc2 bp} {M3 ap vc2 bn} {M1 ap vc1 bp}}
    set y 0.0
    set boxes {}
    foreach row $rows {
        lassign $row name left gate right
        lappend boxes [device $name sg13_hv_nmos 0 $y w $w l $l nf 1]
        set y [expr {$y + $pitch}]
    }
    lassign [lindex $boxes 0] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set xl [mos_strip [lindex $boxes 0] $l 1 0]
    set xr [mos_strip [lindex $boxes 0] $l 1 1]
    set xvc1 [expr {$cx - 1.0}]
    set xvc2 [expr {$cx + 1.0}]
    set xbn [expr {$xr + 1.0}]
    set xbp [expr {$xr + 1.8}]
    foreach row $rows bbox $boxes {
        lassign $row name left gate right
        set yc [centre_y $bbox]
        via via2 $xl $yc
        via via2 $xr $yc
        set yg [mos_gate_y $bbox $w top]
        via via2 [expr {$gate eq "vc1" ? $xvc1 : $xvc2}] $yg
        if {$right eq "bn"} {
            hwire metal3 $xr $xbn $yc
        } else {
            via via3 $xr $yc
            hwire metal4 $xr $xbp $yc
        }
        lappend ys($left) $yc
        lappend ys($right) $yc
    }
    set bottom [expr {$y1 - 2.0}]
    set top [lindex [lindex $boxes end] 3]
    vwire metal3 $xl $bottom [lindex $ys(an) end]
    vwire metal3 $xl [lindex $ys(ap) 0] [expr {$top + 2.0}]
    vwire metal3 $xbn [expr {$bottom - 1.0}] [lindex $ys(bn) end]
    vwire metal4 $xbp [lindex $ys(bp) 0] [expr {$top + 1.0}]
    vwire metal3 $xvc1 [expr {$y1 - 0.5}] [expr {$top + 3.0}]
    vwire metal3 $xvc2 [expr {$y1 - 0.5}] [expr {$top + 4.0}]
    ptap_ring [expr {$x1 - 1.0}] [expr {$y1 - 1.0}] [expr {$x2 + 1.0}] [expr {$top + 1.0}]
    set mrc_pins [dict create an [list $xl $bottom metal3] ap [list $xl [expr {$top + 2.0}] metal3] \
        bn [list $xbn [expr {$bottom - 1.0}] metal3] bp [list $xbp [expr {$top + 1.0}] metal4] \
        vc1 [list $xvc1 [expr {$top + 3.0}] metal3] vc2 [list $xvc2 [expr {$top + 4.0}] metal3] \
        vss [list $cx [expr {$y1 - 1.0}] metal1]]
}

# TopVia1 from a TopMetal1 pad down to a metal5 pad
proc topvia {x y} {
    rect metal6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    rect metal5 [expr {$x - 0.65}] [expr {$y - 0.65}] [expr {$x + 0.65}] [expr {$y + 0.65}]
    rect via5 [expr {$x - 0.45}] [expr {$y - 0.45}] [expr {$x + 0.45}] [expr {$y + 0.45}]
}

# Integrating capacitors: 16 units of 30 um per capacitor in an 8 by 8 common-centroid array (a Latin 4 by 4
# pattern, mirrored into the four quadrants) with a ring of thin dummies. Below each row a channel carries one
# metal4 track per net; metal3 trunks on the left join the channels. Top plates (TopMetal1) drop through
# TopVia1 and metal5; bottom plates are metal5 already.
proc caparray {cell} {
    global cap_pins
    load $cell
    set unit 30.0
    set size [expr {$unit + 1.2}]
    set gap 2.0
    set channel 9.6
    set px [expr {$size + $gap}]
    set py [expr {$size + $channel}]
    set pattern {{0 1 2 3 0 1} {2 3 0 1 2 3} {1 0 3 2 1 0} {3 2 1 0 3 2} {0 1 2 3 0 1} {2 3 0 1 2 3}}
    # Each capacitor's two nets share a pair of neighbouring tracks, so that a track couples only to its own
    # integrator: a capacitance from one integrator's output to the other's summing side damps the resonator.
    set nets {xp zxn zxp xn yn zyp zyn yp}
    set top_net {zxp zxn zyp zyn}
    set bottom_net {xn xp yn yp}

    # tracks of one channel, counted from the top
    for {set k 0} {$k < 8} {incr k} { set track([lindex $nets $k]) [expr {-3.2 - 0.8 * $k}] }
    set trunk_x0 [expr {-4.0 - $size * 0.0 - 12.0}]
    for {set k 0} {$k < 8} {incr k} { set trunk([lindex $nets $k]) [expr {$trunk_x0 - 1.0 * $k}] }
    set width [expr {12 * $px - $gap}]

    for {set r 0} {$r < 12} {incr r} {
        set y0 [expr {$r * $py}]
        for {set c 0} {$c < 12} {incr c} {
            set pr [expr {$r < 6 ? $r : 11 - $r}]
            set pc [expr {$c < 6 ? $c : 11 - $c}]
            set cap [lindex [lindex $pattern $pr] $pc]
            set x0 [expr {$c * $px}]
            device C${cap}_${r}_${c} cap_cmim $x0 $y0 w $unit l $unit
            set xc [expr {$x0 + $size / 2.0}]

            # top plate
            set xt [expr {$xc - 6.0}]
            rect metal6 [expr {$xt - 1.0}] [expr {$y0 - 1.6}] [expr {$xt + 1.0}] [expr {$y0 + 4.0}]
            topvia $xt [expr {$y0 - 1.6}]
            set yt [expr {$y0 + $track([lindex $top_net $cap])}]
            vwire metal5 $xt [expr {$y0 - 1.6}] $yt 0.5
            via via4 $xt $yt

            # bottom plate
            set xb [expr {$xc + 6.0}]
            set yb [expr {$y0 + $track([lindex $bottom_net $cap])}]
            vwire metal5 $xb $y0 $yb 0.5
            via via4 $xb $yb
        }
        foreach net $nets {
            set y [expr {$y0 + $track($net)}]
            hwire metal4 $trunk($net) [expr {$width - 0.5}] $y
            via via3 $trunk($net) $y
        }
    }
    set ybottom [expr {$track([lindex $nets end]) - 2.0}]
    set ytop [expr {11 * $py + $track([lindex $nets 0])}]
    foreach net $nets { vwire metal3 $trunk($net) $ybottom $ytop }

    # dummy ring, both plates on vss through a metal5 frame
    set thin 6.0
    set dsize [expr {$thin + 1.2}]
    set xl [expr {-$gap - $dsize}]
    set xr [expr {$width + $gap}]
    set yl [expr {-$channel - $dsize}]
    set yh [expr {12 * $py}]
    for {set i 0} {$i < 12} {incr i} {
        set x0 [expr {$i * $px}]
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
        set xc [expr {$i * $px + $size / 2.0}]
        rect metal5 [expr {$xc - 1.0}] $frame_b [expr {$xc + 1.0}] $yl
        rect metal6 [expr {$xc + 4.0}] [expr {$frame_b - 1.0}] [expr {$xc + 6.0}] [expr {$yl + 3.0}]
        topvia [expr {$xc + 5.0}] [expr {$frame_b - 1.0}]
        rect metal5 [expr {$xc - 1.0}] [expr {$yh + $dsize}] [expr {$xc + 1.0}] $frame_t
        rect metal6 [expr {$xc + 4.0}] [expr {$yh + $dsize - 3.0}] [expr {$xc + 6.0}] [expr {$frame_t + 1.0}]
        topvia [expr {$xc + 5.0}] [expr {$frame_t + 1.0}]
        set yc [expr {$i * $py + $size / 2.0}]
        rect metal5 $frame_l [expr {$yc - 1.0}] $xl [expr {$yc + 1.0}]
        rect metal6 [expr {$frame_l - 1.0}] [expr {$yc + 4.0}] [expr {$xl + 3.0}] [expr {$yc + 6.0}]
        topvia [expr {$frame_l - 1.0}] [expr {$yc + 5.0}]
        rect metal5 [expr {$xr + $dsize}] [expr {$yc - 1.0}] $frame_r [expr {$yc + 1.0}]
        rect metal6 [expr {$xr + $dsize - 3.0}] [expr {$yc + 4.0}] [expr {$frame_r + 1.0}] [expr {$yc + 6.0}]
        topvia [expr {$frame_r + 1.0}] [expr {$yc + 5.0}]
    }
    set cap_pins [dict create]
    foreach net $nets { dict set cap_pins $net [list $trunk($net) $ybottom metal3] }
    dict set cap_pins vss [list [expr {$frame_l - 1.0}] [expr {$frame_b - 1.0}] metal5]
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
    box [expr {($x1 + $x2) / 2.0}]um [expr {($y1 + $y2) / 2.0}]um [expr {($x1 + $x2) / 2.0}]um [expr {($y1 + $y2) / 2.0}]um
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
    set left_nets {t1 vdd pbias as ncm o1p outp inp en}
    set right_nets {tc vss vcm ar dr o1n outn inn enb}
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
            set down_y {}
            for {set i 0} {$i < [llength $down]} {incr i} {
                lappend down_y [lindex $down end-$i] [expr {$y + $i * $pitch}]
            }
            set body_bottom [expr {$y + ([llength $down] - 1) * $pitch + 0.8}]
            set body_top [expr {$body_bottom + $height}]
            set up_y {}
            for {set i 0} {$i < [llength $up]} {incr i} {
                lappend up_y [lindex $up $i] [expr {$body_top + 0.8 + $i * $pitch}]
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
                    lappend tracks [list $net [dict get $ys $net] $xs]
                }
            }
            set y [expr {$body_top + 0.8 + [llength $up] * $pitch}]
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

    # Tracks out to their spines
    foreach track $tracks {
        lassign $track net yt xs
        if {[dict exists $spine_x $net]} {
            set xsp [dict get $spine_x $net]
            lappend xs $xsp
            via via3 $xsp $yt
            dict lappend spine_y $net $yt
        }
        set xs [lsort -real $xs]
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
    set x [dict get $spine_x en]
    vwire metal3 $x [expr {$top - 2.0}] [expr {$top - 0.15}]
    dict set ota_pins en [list [format %.2f $x] [format %.2f [expr {$top - 0.15}]] metal3]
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


# Place a drawn cell with its bounding box's lower left at (x, y); returns the offset of its own coordinates
proc instance {cell inst x y} {
    load $cell
    select top cell
    lassign [box values] cx1 cy1 cx2 cy2
    load resonator
    box 0 0 0 0
    getcell $cell
    identify $inst
    select cell $inst
    move to ${x}um ${y}um
    select cell $inst
    lassign [box values] px1 py1 px2 py2
    select clear
    return [list [expr {$px1 - $cx1}] [expr {$py1 - $cy1}] $px1 $py1 $px2 $py2]
}

proc moved {pins offset} {
    lassign $offset dx dy
    set result [dict create]
    dict for {pin xyl} $pins {
        lassign $xyl x y layer
        dict set result $pin [list [expr {$x + $dx}] [expr {$y + $dy}] $layer]
    }
    return $result
}

# metal4 stub from a pin on metal3 or metal4 to a metal3 bus line at x = xb
proc tap {pin xb} {
    lassign $pin x y layer
    if {$layer eq "metal3"} { via via3 $x $y }
    hwire metal4 $x $xb $y
    via via3 $xb $y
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

# Rz: an rppd whose top contact goes to the summing node and bottom contact to the capacitor's top plate
proc lead {name x y sum plate} {
    set bbox [device $name rppd $x $y w 9.0 l 4.0 bar 0]
    lassign $bbox x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]
    set yc [expr {($y1 + $y2) / 2.0}]
    via via2 $xc [expr {$yc + 2.24}]
    via via2 $xc [expr {$yc - 2.24}]
    return [dict create $sum [list $xc [expr {$yc + 2.24}] metal3] $plate [list $xc [expr {$yc - 2.24}] metal3] \
        vss [list [expr {$x2 - 0.18}] $yc metal1]]
}

# Resonator: the two OTAs side by side on the left with their pins in a channel above them, a column of
# switches, leads and MOS resistors, a bus of metal3 lines, and the capacitor array, whose trunks are the
# bus lines of its eight nets. Every column part sits between two of the array's track channels, so that its
# metal4 stubs to the bus cross no track.

proc resonator {} {
    global mrc_pins cap_pins ota_pins
    ota ota
    set ota_local $ota_pins
    mrc mrc_r1 4.31 6.15
    set mrc_local $mrc_pins
    caparray caps
    set cap_local $cap_pins
    load resonator

    # array: row r has its free band from origin + 40.8 r - 2.6 to origin + 40.8 r + 31.4
    set off [instance caps xcaps 60.0 10.0]
    set caps [moved $cap_local $off]
    set origin [lindex $off 1]
    foreach net {zxp zxn zyp zyn xn xp yn yp} { set bus($net) [lindex [dict get $caps $net] 0] }
    # vss and vdd lines shield the summing lines from the output trunks and from the other integrator's
    set xb [expr {$bus(yp) - 1.5}]
    foreach net {vss ysumn ysump vdd sumn sump vc2 vc1 rst rstb} {
        set bus($net) $xb
        set xb [expr {$xb - 1.0}]
    }
    set parts {}
    set xcol 0.0

    # band 0: rst inverter
    lappend parts {*}[ringed_mos M2 sg13_hv_nmos 0.5 0.6 $xcol [expr {$origin + 1.0}] rst vss rstb ptap_ring]
    lappend parts {*}[ringed_mos M1 sg13_hv_pmos 1.0 0.5 $xcol [expr {$origin + 12.0}] rst vdd rstb well_ring]

    # band 1: integrator 2's reset switches and leads
    set base [expr {$origin + 40.8}]
    lappend parts [lindex [small_mos M5 sg13_hv_nmos 1.0 0.6 $xcol [expr {$base + 1.0}] ysump yn rst] 0]
    lappend parts [lindex [small_mos M6 sg13_hv_nmos 1.0 0.6 $xcol [expr {$base + 7.0}] ysumn yp rst] 0]
    lappend parts [lead R3 $xcol [expr {$base + 13.0}] ysump zyp]
    lappend parts [lead R4 $xcol [expr {$base + 22.0}] ysumn zyn]

    # bands 2 and 3: x3 from x to the y summing nodes, x4 from y to the x summing nodes
    set o [instance mrc_r1 x3 $xcol [expr {$origin + 2 * 40.8 + 1.5}]]
    set x3 [moved $mrc_local $o]
    set o [instance mrc_r1 x4 $xcol [expr {$origin + 3 * 40.8 + 1.5}]]
    set x4 [moved $mrc_local $o]
    lappend parts [dict create xp [dict get $x3 ap] xn [dict get $x3 an] ysump [dict get $x3 bp] \
        ysumn [dict get $x3 bn] vss [dict get $x3 vss]]
    lappend parts [dict create yn [dict get $x4 ap] yp [dict get $x4 an] sump [dict get $x4 bp] \
        sumn [dict get $x4 bn] vss [dict get $x4 vss]]
    tap [dict get $x3 vc1] $bus(vc1)
    tap [dict get $x3 vc2] $bus(vc2)
    tap [dict get $x4 vc1] $bus(vc1)
    tap [dict get $x4 vc2] $bus(vc2)

    # band 4: integrator 1's leads and reset switches
    set base [expr {$origin + 4 * 40.8}]
    lappend parts [lead R1 $xcol [expr {$base + 1.0}] sump zxp]
    lappend parts [lead R2 $xcol [expr {$base + 10.0}] sumn zxn]
    lappend parts [lindex [small_mos M3 sg13_hv_nmos 1.0 0.6 $xcol [expr {$base + 19.0}] sump xn rst] 0]
    lappend parts [lindex [small_mos M4 sg13_hv_nmos 1.0 0.6 $xcol [expr {$base + 25.0}] sumn xp rst] 0]

    foreach part $parts {
        dict for {net pin} $part {
            lassign $pin x y layer
            if {$layer eq "metal1"} {
                stack $x $y
                set pin [list $x $y metal4]
            }
            tap $pin $bus($net)
        }
    }

    # OTAs side by side, pins in a channel of metal4 lines above them (band 5)
    set o1 [instance ota x1 -150.0 0.0]
    set o2 [instance ota x2 -300.0 0.0]
    set ota1 [moved $ota_local $o1]
    set ota2 [moved $ota_local $o2]
    set pin_map1 {inp sump inn sumn outp xp outn xn}
    set pin_map2 {inp ysump inn ysumn outp yp outn yn}
    set lines {vdd pbias en enb vcm sump sumn ysump ysumn vss xp xn yp yn}
    set y [expr {$origin + 5 * 40.8 + 8.0}]
    foreach net $lines {
        set line($net) $y
        set y [expr {$y + 0.9}]
    }
    foreach {ota map} [list $ota1 $pin_map1 $ota2 $pin_map2] {
        dict for {pin point} $ota {
            set net [expr {[dict exists $map $pin] ? [dict get $map $pin] : $pin}]
            lassign $point x yp
            vwire metal3 $x $yp $line($net)
            via via3 $x $line($net)
            lappend reach($net) $x
        }
    }
    set left [expr {[lindex $o2 2] - 3.0}]
    foreach net $lines {
        set xs $reach($net)
        if {[info exists bus($net)]} {
            lappend xs $bus($net)
            via via3 $bus($net) $line($net)
        }
        lappend xs $left
        set xs [lsort -real $xs]
        hwire metal4 [lindex $xs 0] [lindex $xs end] $line($net)
    }

    # dummy frame of the array to vss, in band 6
    set yframe [expr {$origin + 6 * 40.8 + 12.0}]
    lassign [dict get $caps vss] xf
    via via4 $xf $yframe
    hwire metal4 $xf $bus(vss) $yframe
    via via3 $bus(vss) $yframe

    # bus lines, from below the array's first channel
    set ybus [expr {$origin - 12.0}]
    foreach net {ysumn ysump sumn sump vc2 vc1 rst rstb} {
        vwire metal3 $bus($net) $ybus [expr {$origin + 4 * 40.8 + 31.4}]
    }
    foreach net {ysumn ysump sumn sump vss vdd} {
        vwire metal3 $bus($net) $ybus $line($net)
    }
    vwire metal3 $bus(vss) $ybus $yframe
    foreach net {xp xn} {
        vwire metal3 $bus($net) $ybus [expr {$origin - 8.0}]
    }

    # ports: signal and control nets at the foot of their bus lines, supplies and bias at the channel's left
    foreach net {sump sumn xp xn vc1 vc2 rstb vdd vss} {
        box $bus($net)um [expr {$ybus + 0.2}]um $bus($net)um [expr {$ybus + 0.2}]um
        label $net c metal3
        port make
    }
    foreach net {pbias en enb vcm} {
        box [expr {$left + 0.2}]um $line($net)um [expr {$left + 0.2}]um $line($net)um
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
