# ------------------------------------------------------------------------------
# pd_clamp.tcl   Drawn power-down clamp of the pass gate
# ------------------------------------------------------------------------------
# make layout, or from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         layout/pd_clamp.tcl
# Lengths in um; x to the right, y up. W is one finger's width.

# ---- sizes ------------------------------------------------------------------------

#                      W      L      fingers
set m1             {   5.0    1.0    2   }   ;# clamp, VDD to GATE
set m2             {   0.3    16.0   1   }   ;# inverter pull-down
set m3             {   0.3    3.0    1   }   ;# inverter pull-up

source layout/draw.tcl

# ---- rules of this cell -----------------------------------------------------------

set rail_w       1.0     ;# VDD and VSS rails, Metal3
set pad_w        0.6     ;# port pads, Metal3
set pad_clear    0.5     ;# pad to any other Metal3
set well_clear   0.62    ;# N+ diffusion to the well (NW.d1)
set edge_x       0.6     ;# left edge to M2's diffusion
set jog          0.35    ;# PG beside M2's gate bar (M2.b)

# ---- procedures of this cell --------------------------------------------------------

# a Metal3 port pad centred at (x, y), via2 onto the m2 below; the label sits off the cut,
# or Magic moves it onto the via
proc port_pad {net x y} {
    global pad_w
    via 2 $x $y 0.1
    set h [expr {$pad_w / 2.0}]
    rect m3 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    pin $net m3 $x [expr {$y + $h - 0.05}]
}

# m1 of a 0.3 um stripe grown away from the gate (dir 1 up, -1 down): one contact alone
# holds less than the least Metal1 area (M1.d)
proc stripe_m1 {x y dir} {
    rect m1 [expr {$x - 0.15}] [expr {$y - $dir * 0.1}] [expr {$x + 0.15}] [expr {$y + $dir * 0.35}]
}

# ---- the cell -----------------------------------------------------------------------------

proc draw {} {
    global m1 m2 m3
    global device_gap tie_w well_over well_clear rail_w pad_w pad_clear edge_x jog

    # From the VSS rail up: the ptap row under it, M2 across the cell (gate up, under the
    # ENB pad), the well with M1 and M3 (gates down), the ntap row under the VDD rail.
    # PG runs up the right edge, ENB up through M3's middle to its gate.
    set y_ptap [expr {$rail_w / 2.0}]

    # ---- M2, inverter pull-down: source left, drain (PG) right -------------------------
    lassign $m2 w l
    set x2 [expr {$edge_x + ($l + 0.68) / 2.0}]
    set y2 [expr {$y_ptap + $tie_w / 2.0 + $device_gap + $w / 2.0}]
    set dev [mos m2 nmos $w $l 1 $x2 $y2 top]
    lassign [dict get $dev stripes] x_vss x_pg_low
    set y_enb [dict get $dev pad_y]
    set x_pg [expr {$x_pg_low + $jog}]
    rect m2 [expr {$x_vss - 0.1}] $y_ptap [expr {$x_vss + 0.1}] $y2
    rect m2 [expr {$x_pg_low - 0.1}] [expr {$y2 - 0.145}] [expr {$x_pg + 0.1}] [expr {$y2 + 0.145}]
    foreach x [dict get $dev stripes] { stripe_m1 $x $y2 -1 }

    # ---- well: M1 and M3 share their top edge ---------------------------------------------
    lassign $m1 w1 l1 nf1
    lassign $m3 w3 l3
    set y_well [expr {$y2 + $w / 2.0 + $well_clear}]
    set y_p_bot [expr {$y_well + $well_over}]
    set y_p_top [expr {$y_p_bot + $w1}]
    set y_ntap [expr {$y_p_top + $device_gap + $tie_w / 2.0}]
    set height [expr {$y_ntap + $tie_w / 2.0 + $well_over}]

    # M3, inverter pull-up: its drain stripe left of PG's riser
    set x3_right [expr {$x_pg - 0.6}]
    set x3 [expr {$x3_right - ($l3 + 0.68) / 2.0}]
    set y3 [expr {$y_p_top - $w3 / 2.0}]
    set dev [mos m3 pmos $w3 $l3 1 $x3 $y3 bottom]
    lassign [dict get $dev stripes] x_vdd3 x_pg3
    set y_g3 [dict get $dev pad_y]
    rect m2 [expr {$x_pg3 - 0.1}] [expr {$y3 - 0.145}] [expr {$x_pg + 0.1}] [expr {$y3 + 0.145}]
    foreach x [dict get $dev stripes] { stripe_m1 $x $y3 1 }

    # M1, clamp: outer stripes VDD, the shared middle drain GATE
    set hx1 [expr {$nf1 * ($l1 + 0.38) / 2.0 + 0.15}]
    set x1 [expr {$x3 - ($l3 + 0.68) / 2.0 - $device_gap - $hx1}]
    set y1 [expr {$y_p_bot + $w1 / 2.0}]
    set dev [mos m1 pmos $w1 $l1 $nf1 $x1 $y1 bottom]
    lassign [dict get $dev stripes] x_vdd1a x_gate x_vdd1b
    set y_g1 [dict get $dev pad_y]

    # ---- PG: M2 and M3 drains, M1's gate bar ------------------------------------------------
    rect m2 [expr {$x_pg - 0.1}] [expr {$y2 - 0.1}] [expr {$x_pg + 0.1}] [expr {$y3 + 0.1}]
    rect m1 [lindex [dict get $dev gates] 0] [expr {$y_g1 - 0.22}] [expr {$x_pg + 0.15}] [expr {$y_g1 + 0.08}]
    via 1 $x_pg [expr {$y_g1 - 0.07}]

    # ---- ENB: M2's gate bar up to M3's ----------------------------------------------------
    rect m2 [expr {$x3 - 0.1}] $y_enb [expr {$x3 + 0.1}] $y_g3

    # ---- ties and rails ----------------------------------------------------------------------
    set width [expr {$x_pg + 0.1 + 0.12}]
    set x_well [expr {$x1 - $hx1 - $well_over}]
    rect nwell $x_well $y_well $width $height
    tie_row ptap 0.3 [expr {$width - 0.3}] $y_ptap
    tie_row ntap [expr {$x_well + $well_over}] [expr {$width - $well_over}] $y_ntap
    foreach x [list $x_vdd1a $x_vdd1b $x_vdd3] {
        rect m2 [expr {$x - 0.1}] [expr {$y_p_top - 0.3}] [expr {$x + 0.1}] $y_ntap
    }
    rect m3 0 0 $width $rail_w
    rect m3 0 [expr {$height - $rail_w}] $width $height
    pin VSS m3 [expr {$width / 2.0}] 0.1
    pin VDD m3 [expr {$width / 2.0}] [expr {$height - 0.1}]

    # ---- ports: GATE under the VDD rail, ENB over the VSS rail ------------------------------
    set y_top_pad [expr {$height - $rail_w - $pad_clear - $pad_w / 2.0}]
    port_pad GATE $x_gate $y_top_pad
    port_pad ENB [expr {$x_vss + 2.0}] [expr {$rail_w + $pad_clear + $pad_w / 2.0}]
}

# ---- run ------------------------------------------------------------------------------------

write_cell pd_clamp
