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

source layout/draw.tcl

# ---- rules of this cell -------------------------------------------------------------------

set well_space  2.0     ;# FB well to VDD well (NW.b1: 1.8)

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

write_cell fvf_core
