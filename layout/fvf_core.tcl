# ------------------------------------------------------------------------------
# fvf_core.tcl   Drawn follower core of pleat-drive (Magic, IHP SG13G2)
# ------------------------------------------------------------------------------
# make layout, or from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         layout/fvf_core.tcl
# Lengths in um; x to the right, y up. W is one finger's or one unit's width.

# ---- sizes ------------------------------------------------------------------------

#                      W      L      units
set follower       {   1.0    1.0    6   }   ;# MP2, with MP2S in one FB well
set replica        {   1.0    1.0    1   }   ;# MP2S
set replica_diode  {   0.5    1.0    2   }   ;# MND
set replica_mirror {   0.5    1.0    5   }   ;# MNM
set boost_diode    {   0.5    0.5    1   }   ;# MNW
set boost_sink     {   0.5    0.5    9   }   ;# MNB
set threshold_src  {   6.0    2.0    1   }   ;# MPW
set fold_src       {   6.0    2.0    5   }   ;# MPF

#                      W      L      fingers
set mnx            {   5.5    2.0    4   }   ;# X sink
set mxc            {   8.0    0.5    2   }   ;# X clamp
set mxs            {   8.0    0.5    4   }   ;# clamp foot
set mnf            {   3.0    0.5    6   }   ;# fold
set mp1            {   2.0    0.5    10  }   ;# sourcing device
set mn1            {   2.0    0.5    2   }   ;# sinking device
set mndf           {   2.0    0.5    1   }   ;# replica foot

set cc             {   23.3   23.3       }   ;# cap_cmim, top plate CB, bottom X

# ---- drawing rules of this script ---------------------------------------------------

set unit_gap    0.35    ;# diffusion gap inside a matched group
set device_gap  0.6     ;# diffusion gap between devices, and to ties
set tie_w       0.36    ;# tie diffusion width
set well_over   0.62    ;# n-well beyond P+ and tie diffusion (NW.c1)
set well_space  2.0     ;# FB well to VDD well (NW.b1: 1.8)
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

# ---- the cell -----------------------------------------------------------------------------

proc draw {} {
    global follower replica replica_diode replica_mirror boost_diode boost_sink
    global threshold_src fold_src mnx mxc mxs mnf mp1 mn1 mndf cc
    global device_gap tie_w well_over well_space lane_pitch row_clear lane_y

    # PMOS row on top (gates up, S/D down) and NMOS row below (S/D up, gates down). Their
    # S/D meet in one channel of lanes, P lanes over N lanes, so that no m2 drop from above
    # crosses one from below; X has the lane where they meet.
    set y_p 0.0
    set i 0
    foreach lane {U1 U2 U3 M L1 L2 L3 L4} {
        dict set lane_y $lane [expr {$y_p - $row_clear - $i * $lane_pitch}]
        incr i
    }
    set y_n [expr {[dict get $lane_y L4] - $row_clear}]
    set t [expr {$tie_w / 2.0}]

    # ---- PMOS row: VDD well -----------------------------------------------------
    lassign $fold_src w_p l_p n_f
    dict set lane_y gVBP [expr {$y_p + $w_p + $row_clear}]
    set x_tie [list $t]
    set roles [spread [lindex $threshold_src 2] $n_f W F]
    set wiring [dict create W {U2 W U1 VDD gVBP VBP} F {U3 Y U1 VDD gVBP VBP}]
    set g [group mp pmos $w_p $l_p $roles $wiring U1 VDD top $y_p [expr {2 * $t + $device_gap}]]
    set x_mpw [dict get $g W_drain]
    set x_tie_mid [expr {[dict get $g right] + $device_gap + $t}]
    lappend x_tie $x_tie_mid

    lassign $mp1 w
    dict set lane_y gY [expr {$y_p + $w + $row_clear}]
    set dev [single mp1 pmos $mp1 [expr {$x_tie_mid + $t + $device_gap}] top $y_p]
    wire_sd $dev U2 GATE U1 VDD
    wire_gate $dev gY Y
    set x_mp1_right [dict get $dev right]
    lappend x_tie [expr {$x_mp1_right + $device_gap + $t}]

    foreach x $x_tie {
        tie ntap $x $y_p [expr {$y_p + $w_p}]
        drop U1 VDD $x [expr {$y_p + 0.2}]
    }
    set x_vdd_well [expr {[lmax $x_tie] + $t + $well_over}]
    rect nwell [expr {-$well_over}] [expr {$y_p - $well_over}] $x_vdd_well [expr {$y_p + $w_p + $well_over}]

    # ---- PMOS row: FB well, MP2 and its replica MP2S ----------------------------------
    lassign $follower w_f l_f n_m
    dict set lane_y gVIN [expr {$y_p + $w_f + $row_clear}]
    set x_fb_well [expr {$x_vdd_well + $well_space}]
    set x_tie [list [expr {$x_fb_well + $well_over + $t}]]
    set roles [spread [lindex $replica 2] $n_m S M]
    set wiring [dict create M {M X U1 FB gVIN VIN} S {U2 D2 U1 FB gVIN VIN}]
    set g [group mf pmos $w_f $l_f $roles $wiring U1 FB top $y_p [expr {[lindex $x_tie 0] + $t + $device_gap}]]
    set x_mp2s [dict get $g S_drain]
    lappend x_tie [expr {[dict get $g right] + $device_gap + $t}]
    set h_fb [expr {max($w_f, 1.0)}]
    foreach x $x_tie {
        tie ntap $x $y_p [expr {$y_p + $h_fb}]
        drop U1 FB $x [expr {$y_p + 0.2}]
    }
    set x_fb_right [expr {[lmax $x_tie] + $t + $well_over}]
    rect nwell $x_fb_well [expr {$y_p - $well_over}] $x_fb_right [expr {$y_p + $h_fb + $well_over}]

    # ---- NMOS row ----------------------------------------------------------------------
    set n_deep [lmax [list [lindex $mnx 0] [lindex $mxc 0] [lindex $mxs 0] [lindex $mnf 0]]]
    dict set lane_y gVCN [expr {$y_n - $n_deep - $row_clear - $lane_pitch}]
    set ties [list [list $t [lindex $mndf 0]]]

    # replica foot
    set dev [single mndf nmos $mndf [expr {2 * $t + $device_gap}] bottom $y_n]
    wire_sd $dev L3 DF L4 VSS
    wire_gate $dev gVCN VCN

    # MND and MNM, common units
    lassign $replica_diode w_d l_d n_d
    dict set lane_y gD2 [expr {$y_n - $w_d - $row_clear}]
    set roles [spread $n_d [lindex $replica_mirror 2] D M]
    set wiring [dict create D {L2 D2 L3 DF gD2 D2} M {L1 W L4 VSS gD2 D2}]
    set g [group md nmos $w_d $l_d $roles $wiring L4 VSS bottom $y_n [expr {[dict get $dev right] + $device_gap}]]
    set x_b_mid [expr {([lmin [dict get $g D]] + [lmax [dict get $g D]]) / 2.0}]
    set x [expr {[dict get $g right] + $device_gap + $t}]
    lappend ties [list $x 2.0]

    # MNW and MNB, common units
    lassign $boost_diode w_b l_b n_w
    dict set lane_y gW [expr {$y_n - $w_b - $row_clear}]
    set roles [spread $n_w [lindex $boost_sink 2] W B]
    set wiring [dict create W {L1 W L4 VSS gW W} B {M X L4 VSS gW W}]
    set g [group mb nmos $w_b $l_b $roles $wiring L4 VSS bottom $y_n [expr {$x + $t + $device_gap}]]
    set x_w [expr {[lmin [dict get $g B]] + 0.5}]
    set x [expr {[dict get $g right] + $device_gap + $t}]
    lappend ties [list $x 2.0]

    # MN1, sinking device
    lassign $mn1 w
    dict set lane_y gZDRV [expr {$y_n - $w - $row_clear}]
    set dev [single mn1 nmos $mn1 [expr {$x + $t + $device_gap}] bottom $y_n]
    wire_sd $dev L1 GATE L4 VSS
    wire_gate $dev gZDRV ZDRV
    set x_zdrv [expr {[dict get $dev right] + 0.6}]

    # MNF, fold X -> ZDRV
    set dev [single mnf nmos $mnf [expr {[dict get $dev right] + 1.2}] bottom $y_n]
    wire_sd $dev L1 ZDRV M X
    wire_gate $dev gVCN VCN
    set x [expr {[dict get $dev right] + $device_gap + $t}]
    lappend ties [list $x [lindex $mnx 0]]

    # MNX, X sink
    lassign $mnx w
    dict set lane_y gVBN [expr {$y_n - $w - $row_clear}]
    set dev [single mnx nmos $mnx [expr {$x + $t + $device_gap}] bottom $y_n]
    wire_sd $dev M X L4 VSS
    wire_gate $dev gVBN VBN

    # MXC, X clamp (diode)
    lassign $mxc w
    dict set lane_y gX [expr {$y_n - $w - $row_clear}]
    set dev [single mxc nmos $mxc [expr {[dict get $dev right] + $device_gap}] bottom $y_n]
    wire_sd $dev M X L2 XS
    wire_gate $dev gX X
    set x_mxc [lindex [dict get $dev gates] end]

    # MXS, clamp foot
    set dev [single mxs nmos $mxs [expr {[dict get $dev right] + $device_gap}] bottom $y_n]
    wire_sd $dev L2 XS L4 VSS
    wire_gate $dev gVCN VCN
    set x [expr {[dict get $dev right] + $device_gap + $t}]
    lappend ties [list $x [lindex $mxs 0]]
    set x_n_right [expr {$x + $t}]

    foreach tie $ties {
        lassign $tie x h
        tie ptap $x $y_n [expr {$y_n - max($h, 2.0)}]
        drop L4 VSS $x [expr {$y_n - 0.2}]
    }

    # ---- m4 between lanes ----------------------------------------------------------------
    jump Y    $x_tie_mid                {U3 gY}         ;# MPF drains to MP1's gate
    jump W    $x_w                      {U2 L1 gW}      ;# MPW, MNM, MNW drains; MNW/MNB gates
    lane_add U2 W $x_mpw
    jump D2   [expr {$x_mp2s + 0.6}]    {U2 L2}         ;# MP2S to MND drains
    jump D2   $x_b_mid                  {L2 gD2}        ;# MND/MNM gates
    jump GATE [expr {$x_mp1_right + 0.9}] {U2 L1}       ;# MP1 to MN1 drains
    jump ZDRV $x_zdrv                   {L1 gZDRV}      ;# MNF drains to MN1's gate
    jump X    $x_mxc                    {M gX}          ;# clamp gates

    # ---- Cc: bottom plate X, top plate CB ----------------------------------------------------
    lassign $cc cc_w cc_l
    set side [expr {$cc_w + 1.2}]
    set x_cc [expr {max($x_n_right, $x_fb_right) + 1.5}]
    set y_m  [dict get $lane_y M]
    set y_cc [expr {$y_m - $side / 2.0}]
    box values [um $x_cc] [um $y_cc] [um $x_cc] [um $y_cc]
    magic::gencell sg13g2::cap_cmim cc w $cc_w l $cc_l
    # lane M onto the plate's edge: via3, m4, five via4
    set x_v [expr {$x_cc + 0.3}]
    via 3 $x_v $y_m
    lane_add M X $x_v
    rect m4 [expr {$x_v - 0.15}] [expr {$y_m - 1.05}] [expr {$x_v + 0.15}] [expr {$y_m + 1.05}]
    foreach dy {-0.9 -0.45 0.0 0.45 0.9} { via 4 $x_v [expr {$y_m + $dy}] }
    set x_c [expr {$x_cc + $side / 2.0}]
    set y_c [expr {$y_cc + $side / 2.0}]
    rect m6 [expr {$x_c - 1.0}] [expr {$y_c - 1.0}] [expr {$x_c + 1.0}] [expr {$y_c + 1.0}]

    draw_lanes

    # ---- ports -----------------------------------------------------------------------------
    foreach {net lane} {VDD U1  FB U1  GATE U2  Y U3  ZDRV L1  VSS L4
                        VBP gVBP  VIN gVIN  VCN gVCN  VBN gVBN} {
        lassign [lane_point $lane $net] x y
        pin $net m3 $x $y
    }
    pin CB m6 $x_c $y_c
}

# ---- run ------------------------------------------------------------------------------------

if {[catch {
    file mkdir build/layout
    load fvf_core
    draw
    select top cell
    gds write build/layout/fvf_core.gds
} err]} {
    puts stderr "fvf_core.tcl: $err"
    exit 1
}
quit -noprompt
