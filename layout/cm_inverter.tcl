# ------------------------------------------------------------------------------
# cm_inverter.tcl   Drawn floating class-AB pair of pleat-drive
# ------------------------------------------------------------------------------
# make layout, or from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         layout/cm_inverter.tcl
# Lengths in um; x to the right, y up. W is one finger's or one unit's width.

# ---- sizes ------------------------------------------------------------------------

#                      W      L      units
set pair_p         {   2.0    1.0    2   }   ;# MPC
set replica_p      {   2.0    1.0    1   }   ;# MPCR
set pair_n         {   2.0    0.5    2   }   ;# MNC
set replica_n      {   2.0    0.5    1   }   ;# MNCR

#                      W      L      fingers
set mip            {   1.0    0.5    1   }   ;# ENL pull-up
set mbp            {   0.5    0.5    1   }   ;# VBPC park switch
set mib            {   2.5    2.0    2   }   ;# NMOS replica's current
set mp1r           {   2.0    0.5    1   }   ;# MP1 replica diode
set mzc            {   2.0    0.5    1   }   ;# ZDRV follower
set min            {   0.5    0.5    1   }   ;# ENL pull-down
set mbn            {   0.5    0.5    1   }   ;# VBNC park switch
set mia            {   2.0    2.0    1   }   ;# PMOS replica's current
set mzd            {   1.0    0.5    1   }   ;# ZDRV park switch
set myc            {   2.0    0.5    1   }   ;# Y follower
set mn1r           {   0.7    0.5    1   }   ;# MN1 replica diode

# Matching: MPC is two units of 2u/1u with its replica MPCR (one unit of the same size)
# between them, dummy, MPC, MPCR, MPC, dummy; MNC and MNCR likewise with 2u/0.5u units,
# the NMOS row under the PMOS one. MP1R and MN1R stand at the rows' left ends.

source layout/draw.tcl

# ---- rules of this cell -----------------------------------------------------------

set gate_pitch   0.8     ;# gate lanes, as the S/D lanes
set gate_clear   0.58    ;# tallest gate pad to the first gate lane
set rail_w       1.2     ;# VDD and VSS rails, Metal3
set rail_clear   0.25    ;# rail to a lane (wide Metal3: 0.24)
set margin_x     {0.3 1.3 1.9}   ;# ENB, VBP and VBN up the left edge, Metal2
set x_first      2.6     ;# first device: lanes 0.5 clear of the left pads
set link_gap     1.0     ;# MIP to MBP: room for the ENL link
set pad_clear    0.5     ;# a port pad to other Metal3

# The NMOS units keep the PMOS units' pitch, their centres 0.25 um to the left, so that
# the two rows' drops of Y and of ZDRV share their x and no other drop comes near them.
set n_row_shift  -0.25

# ---- m2 bookkeeping: every vertical is recorded and checked for shorts and spacing ---

set verticals {}

proc vline {net x ya yb {hw 0.1}} {
    global verticals
    lappend verticals [list $net $x [expr {min($ya, $yb) - 0.15}] [expr {max($ya, $yb) + 0.15}] $hw]
}

rename drop shared_drop
proc drop {lane net x y0} {
    global lane_y
    vline $net $x $y0 [dict get $lane_y $lane]
    shared_drop $lane $net $x $y0
}

# Two verticals that run beside each other need 0.21 um of Metal2 and 0.22 um between
# their via2 cuts; two of one net may also be drawn at one x.
proc check_verticals {} {
    global verticals
    set n [llength $verticals]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $verticals $i] na xa a1 a2 wa
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $verticals $j] nb xb b1 b2 wb
            set run [expr {min($a2, $b2) - max($a1, $b1)}]
            if {$run <= 0} continue
            set gap [expr {abs($xa - $xb) - $wa - $wb}]
            if {$gap >= 0.22} continue
            if {$na eq $nb && abs($xa - $xb) < 0.005} continue
            error "m2: $na at x $xa and $nb at x $xb, [format %.3f $gap] apart over [format %.3f $run]"
        }
    }
}

# ---- further procedures ---------------------------------------------------------------

# m2 between two lanes of one net, via2 onto each
proc link {net x lane_a lane_b} {
    global lane_y
    set ya [dict get $lane_y $lane_a]; set yb [dict get $lane_y $lane_b]
    rect m2 [expr {$x - 0.1}] $ya [expr {$x + 0.1}] $yb
    via 2 $x $ya 0.1
    via 2 $x $yb 0.1
    lane_add $lane_a $net $x
    lane_add $lane_b $net $x
    vline $net $x $ya $yb
}

# tie column, its drop to the S/D lane and its m2 riser to the rail, two via2 there
proc tie_to_rail {kind x y_row h lane net y_rail} {
    set dir [expr {$kind eq "ntap" ? 1 : -1}]
    set y_far [expr {$y_row + $dir * $h}]
    tie $kind $x $y_row $y_far
    vline $net $x $y_row $y_far 0.15
    drop $lane $net $x [expr {$y_row + $dir * 0.2}]
    rect m2 [expr {$x - 0.15}] [expr {$y_far - $dir * 0.3}] [expr {$x + 0.15}] [expr {$y_rail + $dir * 0.4}]
    via 2 $x [expr {$y_rail - 0.25}]
    via 2 $x [expr {$y_rail + 0.25}]
    vline $net $x $y_far $y_rail 0.15
}

# A matched row of single-finger units with a dummy at each end, left diffusion edge at x0.
# units: one {role flip} a unit (flip 1: drain on the right). wiring: role -> {drain_lane
# drain source_lane source gate_lane gate diode}; a diode also ties its gate to its drain.
# Returns the right edge.
proc matched_row {prefix kind w l gap units wiring rail_lane rail side edge_y x0} {
    set body  [expr {$l + 0.68}]
    set pitch [expr {$body + $gap}]
    set cy [expr {$side eq "top" ? $edge_y + $w / 2.0 : $edge_y - $w / 2.0}]
    set x  [expr {$x0 + $body / 2.0}]
    set i 0
    foreach unit [concat {{dummy 0}} $units {{dummy 0}}] {
        lassign $unit role flip
        set dev [mos ${prefix}_$i $kind $w $l 1 $x $cy $side [expr {$role eq "dummy"}]]
        if {$role eq "dummy"} {
            wire_dummy $dev $rail_lane $rail
        } else {
            lassign [dict get $wiring $role] dl dn sl sn gl gn diode
            wire_sd $dev $dl $dn $sl $sn $flip
            wire_gate $dev $gl $gn
            if {$diode} { tie_gate $dev $flip }
        }
        set x [expr {$x + $pitch}]
        incr i
    }
    return [expr {$x - $pitch + $body / 2.0}]
}

# a single-finger diode, left diffusion edge at x0: its gate meets its drain in m1 (tie_gate),
# so its gate pad gets no via
proc diode {name kind spec x0 side edge_y} {
    lassign $spec w l
    set cy [expr {$side eq "top" ? $edge_y + $w / 2.0 : $edge_y - $w / 2.0}]
    set dev [mos $name $kind $w $l 1 [expr {$x0 + ($l + 0.68) / 2.0}] $cy $side 1]
    dict set dev right [expr {$x0 + $l + 0.68}]
    return $dev
}

# a Metal3 port pad, labelled at mid-height, at its centre or at x_label (off a via)
proc edge_pad {net x1 y1 x2 y2 {x_label ""}} {
    rect m3 $x1 $y1 $x2 $y2
    if {$x_label eq ""} { set x_label [expr {($x1 + $x2) / 2.0}] }
    pin $net m3 $x_label [expr {($y1 + $y2) / 2.0}]
}

# ---- the cell -----------------------------------------------------------------------------

proc draw {} {
    global pair_p replica_p pair_n replica_n
    global mip mbp mib mp1r mzc min mbn mia mzd myc mn1r
    global device_gap unit_gap tie_w well_over lane_pitch lane_y
    global gate_pitch gate_clear rail_w rail_clear margin_x x_first link_gap pad_clear
    global n_row_shift
    set t [expr {$tie_w / 2.0}]
    lassign $margin_x x_enb x_vbp x_vbn
    foreach {pair replica} [list $pair_p $replica_p $pair_n $replica_n] {
        if {[lrange $pair 0 1] ne [lrange $replica 0 1]} { error "replica unit $replica is not $pair" }
    }

    # Heights, from the VSS rail up: ENB, VBP and VBN/VBNC gate lanes; the NMOS row (S/D
    # up, gates down); eight S/D lanes; the PMOS row (S/D down, gates up); ENB/ENL/VBPC,
    # VBP and VBN gate lanes; the VDD rail. Y and ZDRV sit high in the channel, with a
    # lane between them for their pads. ENB and VBP both cross the whole cell, so one
    # lane is left empty between them.
    dict set lane_y NG1 [expr {$rail_w + $rail_clear + 0.15}]
    dict set lane_y NG2 [expr {[dict get $lane_y NG1] + 2 * $gate_pitch}]
    dict set lane_y NG3 [expr {[dict get $lane_y NG2] + $gate_pitch}]
    set w_n [lindex $pair_n 0]
    set y_n [expr {[dict get $lane_y NG3] + $w_n + 0.22 + $gate_clear}]
    set i 0
    foreach lane {C8 C7 C6 C5 C4 C3 C2 C1} {
        dict set lane_y $lane [expr {$y_n + $gate_clear + 0.22 + $i * $lane_pitch}]
        incr i
    }
    # C1 VDD, C2 Y, C3 ENL and R1, C4 ZDRV, C5 VBPC, C6 VBNC, C7 R2, C8 VSS
    set y_p [expr {[dict get $lane_y C1] + $gate_clear + 0.22}]
    set w_p [lindex $mib 0]
    dict set lane_y PG1 [expr {$y_p + [lindex $pair_p 0] + 0.22 + $gate_clear}]
    dict set lane_y PG2 [expr {max([dict get $lane_y PG1] + $gate_pitch, $y_p + $w_p + 0.29 + $gate_clear)}]
    dict set lane_y PG3 [expr {[dict get $lane_y PG2] + $gate_pitch}]
    set y_vdd_bot [expr {[dict get $lane_y PG3] + 0.15 + $rail_clear}]
    set y_top [expr {$y_vdd_bot + $rail_w}]
    set y_vdd [expr {$y_vdd_bot + $rail_w / 2.0}]
    set y_vss [expr {$rail_w / 2.0}]

    # ---- PMOS row: one VDD well ---------------------------------------------------------
    set x_well_left [expr {$x_first - $well_over}]

    # ENB -> ENL inverter, pull-up
    set dev [single mip pmos $mip $x_first top $y_p]
    wire_sd $dev C3 ENL C1 VDD 1
    wire_gate $dev PG1 ENB
    set x_enl [expr {[dict get $dev right] + $link_gap / 2.0}]

    # VBPC park switch, its gate on ENL
    set dev [single mbp pmos $mbp [expr {[dict get $dev right] + $link_gap}] top $y_p]
    wire_sd $dev C5 VBPC C1 VDD
    wire_gate $dev PG1 ENL
    link ENL $x_enl PG1 C3

    # NMOS replica's current, drain in the middle
    set dev [single mib pmos $mib [expr {[dict get $dev right] + $device_gap}] top $y_p]
    wire_sd $dev C6 VBNC C1 VDD 1
    wire_gate $dev PG2 VBP
    set x_tie_p [list [expr {[dict get $dev right] + $device_gap + $t}]]

    # MP1 replica diode
    set x_mp1r [expr {[lindex $x_tie_p 0] + $t + $device_gap}]
    set dev [diode mp1r pmos $mp1r $x_mp1r top $y_p]
    wire_sd $dev C3 R1 C1 VDD 1
    tie_gate $dev 1

    # MPC and MPCR; the two MPC units mirror each other about MPCR
    lassign $pair_p w l
    set x_row [expr {[dict get $dev right] + $device_gap}]
    set units [list {C 1} {R 0} {C 0}]
    set wiring [dict create C {C4 ZDRV C2 Y PG1 VBPC 0} R {C5 VBPC C3 R1 PG1 VBPC 1}]
    set x [matched_row mpc pmos $w $l $unit_gap $units $wiring C1 VDD top $y_p $x_row]

    # ZDRV follower: drain to VSS, body on VDD
    set x_mzc [expr {$x + $device_gap}]
    set dev [single mzc pmos $mzc $x_mzc top $y_p]
    wire_sd $dev C8 VSS C4 ZDRV 1
    wire_gate $dev PG3 VBN
    set x_tie_end [expr {[dict get $dev right] + $device_gap + $t}]
    lappend x_tie_p $x_tie_end

    foreach x $x_tie_p { tie_to_rail ntap $x $y_p $w_p C1 VDD $y_vdd }
    set x_well_right [expr {$x_tie_end + $t + $well_over}]
    rect nwell $x_well_left [expr {$y_p - $well_over}] $x_well_right [expr {$y_p + $w_p + $well_over}]

    # ---- NMOS row -------------------------------------------------------------------------
    # ENB -> ENL inverter, pull-down, under its pull-up so that ENL drops at one x
    set dev [single min nmos $min $x_first bottom $y_n]
    wire_sd $dev C3 ENL C8 VSS 1
    wire_gate $dev NG1 ENB

    # VBNC park switch
    set dev [single mbn nmos $mbn [expr {[dict get $dev right] + $device_gap}] bottom $y_n]
    wire_sd $dev C6 VBNC C8 VSS
    wire_gate $dev NG1 ENB

    # PMOS replica's current
    set dev [single mia nmos $mia [expr {[dict get $dev right] + $device_gap}] bottom $y_n]
    wire_sd $dev C5 VBPC C8 VSS
    wire_gate $dev NG3 VBN

    # MN1 replica diode, under MP1R
    set dev [diode mn1r nmos $mn1r $x_mp1r bottom $y_n]
    wire_sd $dev C7 R2 C8 VSS
    tie_gate $dev 0

    # MNC and MNCR; the two MNC units mirror each other about MNCR
    lassign $pair_n w l
    set units [list {C 0} {R 1} {C 1}]
    set wiring [dict create C {C2 Y C4 ZDRV NG3 VBNC 0} R {C6 VBNC C7 R2 NG3 VBNC 1}]
    set x0 [expr {$x_row + ([lindex $pair_p 1] - $l) / 2.0 + $n_row_shift}]
    set gap [expr {$unit_gap + [lindex $pair_p 1] - $l}]
    matched_row mnc nmos $w $l $gap $units $wiring C8 VSS bottom $y_n $x0

    # ZDRV park switch under MZC, like stripes over like
    set dev [single mzd nmos $mzd $x_mzc bottom $y_n]
    wire_sd $dev C4 ZDRV C8 VSS
    wire_gate $dev NG1 ENB

    # Y follower: its drain (VDD) drops where the last n-well tie does
    set dev [single myc nmos $myc [expr {$x_tie_end - 0.15}] bottom $y_n]
    wire_sd $dev C1 VDD C2 Y
    wire_gate $dev NG2 VBP
    set x_right [expr {max($x_well_right, [dict get $dev right] + 0.3)}]

    # one substrate tie under the middle n-well tie: every NMOS within 17 um (LU.b: 20)
    tie_to_rail ptap [lindex $x_tie_p 0] $y_n $w_n C8 VSS $y_vss

    # ---- inputs up the left edge --------------------------------------------------------
    link ENB $x_enb NG1 PG1
    link VBP $x_vbp NG2 PG2
    link VBN $x_vbn NG3 PG3

    # ---- outputs to the right edge ------------------------------------------------------
    set x_pad [expr {$x_right - 0.6}]
    lane_add C2 Y    [expr {$x_right - 0.15}]
    lane_add C4 ZDRV [expr {$x_right - 0.15}]

    check_verticals
    draw_lanes

    # ---- rails and ports --------------------------------------------------------------------
    rect m3 0 $y_vdd_bot $x_right $y_top
    rect m3 0 0 $x_right $rail_w
    pin VDD m3 [expr {$x_right / 2.0}] $y_vdd
    pin VSS m3 [expr {$x_right / 2.0}] $y_vss

    # left edge, ENB lowest: each pad on its own vertical, labelled left of the via
    set y_enb [expr {[dict get $lane_y NG3] + 0.15 + $pad_clear + 0.3}]
    set y_vbp [dict get $lane_y C6]
    set y_vbn [dict get $lane_y C3]
    foreach {net x y} [list ENB $x_enb $y_enb VBP $x_vbp $y_vbp VBN $x_vbn $y_vbn] {
        via 2 $x $y 0.1
        edge_pad $net 0 [expr {$y - 0.3}] [expr {max($x + 0.15, 0.6)}] [expr {$y + 0.3}] 0.1
    }

    # right edge, upper half: Y over ZDRV, each pad on its own lane
    set y_y [dict get $lane_y C2]; set y_z [dict get $lane_y C4]
    if {$y_z - 0.3 < $y_top / 2.0} { error "ZDRV pad below the cell's middle" }
    edge_pad Y    $x_pad [expr {$y_y - 0.3}] $x_right [expr {$y_y + 0.3}]
    edge_pad ZDRV $x_pad [expr {$y_z - 0.3}] $x_right [expr {$y_z + 0.3}]
}

# ---- run ------------------------------------------------------------------------------------

write_cell cm_inverter
