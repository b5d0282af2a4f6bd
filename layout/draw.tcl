# ------------------------------------------------------------------------------
# draw.tcl   Drawing procedures shared by the layout scripts
# ------------------------------------------------------------------------------
# Sourced by layout/CELL.tcl after its sizes. Lengths in um; x to the right, y up.

# ---- drawing rules of this script ---------------------------------------------------

set unit_gap    0.35    ;# diffusion gap inside a matched group
set device_gap  0.6     ;# diffusion gap between devices, and to ties
set tie_w       0.36    ;# tie diffusion width
set well_over   0.62    ;# n-well beyond P+ and tie diffusion (NW.c1)
set lane_pitch  0.8     ;# m3 lanes 0.3 wide, 0.5 apart: less coupling
set lane_w      0.3
set row_clear   1.0     ;# diffusion edge to the nearest lane

# ---- geometry ---------------------------------------------------------------------------

proc snap {v} { return [expr {round($v * 200.0) / 200.0}] }
proc um {v} { return [format "%.3fum" [snap $v]] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
               [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# one cut from metal n to n+1 at (x, y), 0.05 um of both metals around it; lo_hx narrows
# the lower metal in x (a 0.2 um drop keeps 0.005 um beside the cut, V2.c)
proc via {n x y {lo_hx 0.15}} {
    set cut [lindex {- via1 via2 via3 via4} $n]
    set lo  [lindex {- m1 m2 m3 m4} $n]
    set hi  [lindex {- m2 m3 m4 m5} $n]
    rect $lo  [expr {$x - $lo_hx}] [expr {$y - 0.15}] [expr {$x + $lo_hx}] [expr {$y + 0.15}]
    rect $hi  [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $cut [expr {$x - 0.1}]  [expr {$y - 0.1}]  [expr {$x + 0.1}]  [expr {$y + 0.1}]
}

proc lmin {xs} { return [tcl::mathfunc::min {*}$xs] }
proc lmax {xs} { return [tcl::mathfunc::max {*}$xs] }

# ---- lanes: horizontal m3, one net per segment, collected and drawn last ------------

set lane_y   [dict create]
set lane_net [dict create]

proc lane_add {lane net x} {
    global lane_net
    dict lappend lane_net "$lane $net" $x
}

# m2 from a stripe or gate pad at (x, y0) to a lane, via2 onto it
proc drop {lane net x y0} {
    global lane_y
    set y [dict get $lane_y $lane]
    rect m2 [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] $y
    via 2 $x $y 0.1
    lane_add $lane $net $x
}

# m4 across lanes, via3 onto each
proc jump {net x lanes} {
    global lane_y
    set ys {}
    foreach lane $lanes {
        lappend ys [dict get $lane_y $lane]
        via 3 $x [dict get $lane_y $lane]
        lane_add $lane $net $x
    }
    rect m4 [expr {$x - 0.15}] [expr {[lmin $ys] - 0.15}] [expr {$x + 0.15}] [expr {[lmax $ys] + 0.15}]
}

# Each segment spans its drops and jumps, at least 0.6 long (M3.d); two nets in one lane
# must stay 0.3 apart, or the script stops.
proc draw_lanes {} {
    global lane_y lane_net lane_w
    set spans [dict create]
    dict for {key xs} $lane_net {
        lassign $key lane net
        set x1 [expr {[lmin $xs] - 0.15}]
        set x2 [expr {max([lmax $xs] + 0.15, $x1 + 0.6)}]
        set y  [dict get $lane_y $lane]
        if {[dict exists $spans $lane]} {
            foreach other [dict get $spans $lane] {
                lassign $other onet ox1 ox2
                if {$x1 < $ox2 + 0.3 && $ox1 < $x2 + 0.3} {
                    error "lane $lane: $net ($x1 to $x2) meets $onet ($ox1 to $ox2)"
                }
            }
        }
        dict lappend spans $lane [list $net $x1 $x2]
        rect m3 $x1 [expr {$y - $lane_w / 2}] $x2 [expr {$y + $lane_w / 2}]
    }
}

# a point of a segment clear of its vias, for the port's label
proc lane_point {lane net} {
    global lane_net lane_y
    set xs [lsort -real [dict get $lane_net "$lane $net"]]
    set at [expr {[lmax $xs] + 0.3}]
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set a [lindex $xs [expr {$i - 1}]]; set b [lindex $xs $i]
        if {$b - $a >= 0.5} { set at [expr {($a + $b) / 2.0}]; break }
    }
    return [list $at [dict get $lane_y $lane]]
}

# ---- devices ------------------------------------------------------------------------------

# A MOS from the kit's generator, diffusion centred at (cx, cy), gate contacts on side
# "top" or "bottom", via1 and m2 on every S/D stripe. A single finger gets the kit's via on
# its gate pad; over several fingers the kit's m2 gate bar would sit 0.1 um from the S/D m2,
# so they keep the m1 bar and get one via of ours. Returns the stripes' and gates' x.
proc mos {name kind w l nf cx cy side {dummy 0}} {
    set pitch [expr {$l + 0.38}]
    set hx [expr {$nf * $pitch / 2.0 + 0.15}]
    set hw [expr {$w / 2.0}]
    if {$side eq "top"} {
        set topc 1; set botc 0
        set pad_y [expr {$cy + $hw + 0.22}]
        set ylo [expr {$cy - $hw - 0.18}]; set yhi [expr {$cy + $hw + 0.37}]
    } else {
        set topc 0; set botc 1
        set pad_y [expr {$cy - $hw - 0.22}]
        set ylo [expr {$cy - $hw - 0.37}]; set yhi [expr {$cy + $hw + 0.18}]
    }
    set xlo [expr {$cx - $hx}]; set xhi [expr {$cx + $hx}]
    if {$kind eq "pmos"} {
        # the kit draws the n-well 0.62 around the diffusion
        set xlo [expr {$xlo - 0.62}]; set xhi [expr {$xhi + 0.62}]
        set ylo [expr {$cy - $hw - 0.62}]; set yhi [expr {$cy + $hw + 0.62}]
    }
    box values [um $xlo] [um $ylo] [um $xlo] [um $ylo]
    magic::gencell sg13g2::sg13_hv_$kind $name w $w l $l nf $nf m 1 guard 0 \
        topc $topc botc $botc viasrc 100 viadrn 100 \
        viagate [expr {$nf == 1 && !$dummy ? 100 : 0}] conn_gates [expr {$nf > 1}] doports 0
    select cell $name
    set got [box values]
    select clear
    foreach g $got v [list $xlo $ylo $xhi $yhi] {
        if {abs($g - [snap $v]) > 0.006} { error "$name drawn at $got, not at $xlo $ylo $xhi $yhi" }
    }
    set stripes {}
    for {set k 0} {$k <= $nf} {incr k} { lappend stripes [expr {$cx + ($k - $nf / 2.0) * $pitch}] }
    set gates {}
    for {set k 0} {$k < $nf} {incr k} { lappend gates [expr {$cx + ($k + 0.5 - $nf / 2.0) * $pitch}] }
    return [dict create stripes $stripes gates $gates pad_y $pad_y cy $cy w $w nf $nf side $side]
}

# S/D stripes to their lanes: even stripes to the drain, odd ones to the source; a flipped
# single finger has its drain on the right (its two stripes are alike)
proc wire_sd {dev drain_lane drain source_lane source {flip 0}} {
    set cy [dict get $dev cy]; set hw [expr {[dict get $dev w] / 2.0}]
    set y0 [expr {[dict get $dev side] eq "top" ? $cy - $hw + 0.2 : $cy + $hw - 0.2}]
    set k $flip
    foreach x [dict get $dev stripes] {
        if {$k % 2 == 0} { drop $drain_lane $drain $x $y0 } else { drop $source_lane $source $x $y0 }
        incr k
    }
}

# gate to its lane, one drop at the middle finger
proc wire_gate {dev lane net} {
    set gates [dict get $dev gates]
    set x [lindex $gates [expr {[llength $gates] / 2}]]
    set y [dict get $dev pad_y]
    if {[dict get $dev nf] > 1} {
        # via1 on a pad beyond the m1 bar, clear of the stripes
        set y [expr {[dict get $dev side] eq "top" ? $y + 0.07 : $y - 0.07}]
        via 1 $x $y
    }
    drop $lane $net $x $y
}

# gate pad joined in m1 to stripe k (0 left, 1 right) of a single finger
proc tie_gate {dev k} {
    set xs [lindex [dict get $dev stripes] $k]
    set cy [dict get $dev cy]; set hw [expr {[dict get $dev w] / 2.0}]
    set pad [dict get $dev pad_y]
    set xg [lindex [dict get $dev gates] 0]
    set edge [expr {$k ? $xs + 0.15 : $xs - 0.15}]
    if {[dict get $dev side] eq "top"} {
        rect m1 $xg [expr {$cy + $hw - 0.3}] $edge [expr {$pad + 0.08}]
    } else {
        rect m1 $xg [expr {$cy - $hw + 0.3}] $edge [expr {$pad - 0.08}]
    }
}

# dummy: gate on a stripe, both stripes to the rail
proc wire_dummy {dev lane rail} {
    tie_gate $dev 1
    wire_sd $dev $lane $rail $lane $rail
}

# tie column: diffusion, contacts, m1, via1 and m2 from y1 to y2
proc tie {kind x y1 y2} {
    global tie_w
    set diff [expr {$kind eq "ptap" ? "hvpsd" : "hvnsd"}]
    set cont [expr {$kind eq "ptap" ? "hvpsc" : "hvnsc"}]
    set h  [expr {$tie_w / 2.0}]
    set ya [expr {min($y1, $y2)}]; set yb [expr {max($y1, $y2)}]
    rect $diff [expr {$x - $h}]    $ya                  [expr {$x + $h}]    $yb
    rect $cont [expr {$x - 0.08}]  [expr {$ya + 0.1}]   [expr {$x + 0.08}]  [expr {$yb - 0.1}]
    rect m1    [expr {$x - 0.15}]  [expr {$ya + 0.05}]  [expr {$x + 0.15}]  [expr {$yb - 0.05}]
    rect m2    [expr {$x - 0.15}]  [expr {$ya + 0.05}]  [expr {$x + 0.15}]  [expr {$yb - 0.05}]
    rect via1  [expr {$x - 0.1}]   [expr {$ya + 0.1}]   [expr {$x + 0.1}]   [expr {$yb - 0.1}]
}

# tie row along a rail: diffusion, contacts, m1, via1, m2 centred at y, via2 up to the rail
proc tie_row {kind x1 x2 y} {
    global tie_w
    set diff [expr {$kind eq "ptap" ? "hvpsd" : "hvnsd"}]
    set cont [expr {$kind eq "ptap" ? "hvpsc" : "hvnsc"}]
    set h [expr {$tie_w / 2.0}]
    rect $diff $x1                  [expr {$y - $h}]    $x2                  [expr {$y + $h}]
    rect $cont [expr {$x1 + 0.1}]   [expr {$y - 0.08}]  [expr {$x2 - 0.1}]   [expr {$y + 0.08}]
    rect m1    [expr {$x1 + 0.05}]  [expr {$y - 0.15}]  [expr {$x2 - 0.05}]  [expr {$y + 0.15}]
    rect via1  [expr {$x1 + 0.1}]   [expr {$y - 0.1}]   [expr {$x2 - 0.1}]   [expr {$y + 0.1}]
    rect m2    [expr {$x1 + 0.05}]  [expr {$y - 0.15}]  [expr {$x2 - 0.05}]  [expr {$y + 0.15}]
    for {set x [expr {$x1 + 0.5}]} {$x < $x2 - 0.4} {set x [expr {$x + 1.0}]} {
        rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# port label on metal, in the top cell
proc pin {net layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $net c $layer
    port make
}

# ---- matched groups ---------------------------------------------------------------------

# minority units spread evenly through the majority, symmetric where the counts allow
proc spread {few many minority majority} {
    set n [expr {$few + $many}]
    set roles [lrepeat $n $majority]
    for {set i 0} {$i < $few} {incr i} {
        lset roles [expr {int(round(($i + 0.5) * $n / double($few) - 0.5))}] $minority
    }
    return $roles
}

# A row of single-finger units with a dummy at each end, left edge of the first diffusion
# at x0. Units alternate their drain side, so that neighbours face with like stripes.
# wiring: role -> {drain_lane drain source_lane source gate_lane gate}; dummies go to rail.
# A gate lane "-" ties the gate to the unit's source.
# Returns the right edge, and each role's unit centres and drain stripes.
proc group {prefix kind w l roles wiring rail_lane rail side edge_y x0} {
    global unit_gap
    set body  [expr {$l + 0.68}]
    set pitch [expr {$body + $unit_gap}]
    set cy [expr {$side eq "top" ? $edge_y + $w / 2.0 : $edge_y - $w / 2.0}]
    set x  [expr {$x0 + $body / 2.0}]
    set found [dict create]
    set i 0
    foreach role [concat dummy $roles dummy] {
        set dev [mos ${prefix}_$i $kind $w $l 1 $x $cy $side [expr {$role eq "dummy"}]]
        if {$role eq "dummy"} {
            wire_dummy $dev $rail_lane $rail
        } else {
            lassign [dict get $wiring $role] dl dn sl sn gl gn
            set flip [expr {$i % 2}]
            wire_sd $dev $dl $dn $sl $sn $flip
            if {$gl eq "-"} { tie_gate $dev [expr {1 - $flip}] } else { wire_gate $dev $gl $gn }
            dict lappend found $role $x
            dict lappend found ${role}_drain [lindex [dict get $dev stripes] $flip]
        }
        set x [expr {$x + $pitch}]
        incr i
    }
    dict set found right [expr {$x - $pitch + $body / 2.0}]
    return $found
}

# one multi-finger device, left diffusion edge at x0; returns its right edge and centre
proc single {name kind spec x0 side edge_y} {
    lassign $spec w l nf
    set hx [expr {$nf * ($l + 0.38) / 2.0 + 0.15}]
    set cy [expr {$side eq "top" ? $edge_y + $w / 2.0 : $edge_y - $w / 2.0}]
    set dev [mos $name $kind $w $l $nf [expr {$x0 + $hx}] $cy $side]
    dict set dev right [expr {$x0 + 2 * $hx}]
    dict set dev cx [expr {$x0 + $hx}]
    return $dev
}

# ---- run ------------------------------------------------------------------------------------

# draws cell NAME with the caller's proc draw and writes build/layout/NAME.gds
proc write_cell {name} {
    if {[catch {
        file mkdir build/layout
        load $name
        draw
        select top cell
        gds write build/layout/$name.gds
    } err]} {
        puts stderr "$name.tcl: $err"
        exit 1
    }
    quit -noprompt
}
