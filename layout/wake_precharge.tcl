# ------------------------------------------------------------------------------
# wake_precharge.tcl   Drawn precharge of the compensation capacitor
# ------------------------------------------------------------------------------
# make layout, or from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         layout/wake_precharge.tcl
# Lengths in um; x to the right, y up. W is one finger's width.

# ---- sizes ------------------------------------------------------------------------

#                      W      L      fingers
set msn            {   2.0    0.5    1   }   ;# switch, NMOS half
set msp            {   4.0    0.5    1   }   ;# switch, PMOS half
set mcu            {   1.0    0.5    1   }   ;# CB pull-up
set myu            {   1.0    0.5    1   }   ;# Y pull-up

source layout/draw.tcl

# ---- rules of this cell -----------------------------------------------------------

set rail_w       1.0     ;# VDD and VSS rails, Metal3
set pad_w        0.6     ;# port pads, Metal3
set pad_clear    0.5     ;# pad to any other Metal3
set well_clear   0.62    ;# N+ diffusion to the well (NW.d1)
set edge_x       0.6     ;# left edge to MSN's diffusion
set gate_drop    0.88    ;# EN bus to the diffusions' lower edge
set row_over     0.4     ;# GATE link over MSN
set cb_over      0.3     ;# CB link over MSP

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

# m2 riser 0.2 wide at x from y1 to y2
proc riser {x y1 y2} {
    rect m2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

# ---- the cell -----------------------------------------------------------------------------

proc draw {} {
    global msn msp mcu myu
    global device_gap tie_w well_over well_clear rail_w pad_w pad_clear edge_x gate_drop row_over cb_over

    # One row, gates down: MSN outside the well, then MSP, MCU and MYU in it. EN runs in m1
    # under the row, ENB rises to MSP's gate; GATE, CB and Y rise to pads under the VDD rail.
    set y_ptap [expr {$rail_w / 2.0}]
    set y_bus  [expr {$rail_w + $pad_clear + $pad_w / 2.0}]
    set y_row  [expr {$y_bus + $gate_drop}]

    # ---- devices ------------------------------------------------------------------------------
    set x $edge_x
    set devices {}
    foreach {name kind spec} [list msn nmos $msn msp pmos $msp mcu pmos $mcu myu pmos $myu] {
        lassign $spec w l
        set half [expr {($l + 0.68) / 2.0}]
        # EN reaches its gates in m1: no kit via on them
        set m1_gate [expr {$name ne "msp"}]
        set dev [mos $name $kind $w $l 1 [expr {$x + $half}] [expr {$y_row + $w / 2.0}] bottom $m1_gate]
        dict set devices $name $dev
        set x [expr {$x + 2 * $half}]
        if {$name eq "msn"} {
            set x_well [expr {$x + $well_clear}]
            set x [expr {$x_well + $well_over}]
        } else {
            set x [expr {$x + $device_gap}]
        }
    }
    set width [expr {$x - $device_gap + $well_over}]
    foreach name {msn msp mcu myu} {
        dict set devices $name top [expr {$y_row + [dict get $devices $name w]}]
        dict set devices $name gate [lindex [dict get $devices $name gates] 0]
    }
    lassign [dict get $devices msn stripes] x_gate x_cb_n
    lassign [dict get $devices msp stripes] x_gate_p x_cb
    lassign [dict get $devices mcu stripes] x_cb_u x_vdd_c
    lassign [dict get $devices myu stripes] x_vdd_y x_y
    set top_n [dict get $devices msn top]
    set top_p [dict get $devices msp top]
    set y_g   [expr {$y_row - 0.22}]

    # ---- heights over the row --------------------------------------------------------------
    set y_cb   [expr {$top_p + $cb_over}]
    set y_ntap [expr {$top_p + $device_gap + $tie_w / 2.0}]
    set height [expr {$y_ntap + $tie_w / 2.0 + $well_over}]
    set y_pad  [expr {$height - $rail_w - $pad_clear - $pad_w / 2.0}]

    # ---- GATE: MSN's and MSP's left stripes ---------------------------------------------------
    set y_link [expr {$top_n + $row_over}]
    riser $x_gate $y_row [expr {$y_pad + 0.15}]
    rect m1 [expr {$x_gate - 0.15}] [expr {$y_link - 0.15}] $x_gate_p [expr {$y_link + 0.15}]
    via 1 $x_gate $y_link

    # ---- CB: MSN's and MSP's right stripes over the row, MCU's left one beside it ------------
    riser $x_cb_n $y_row [expr {$y_cb + 0.1}]
    riser $x_cb $y_row [expr {$y_cb + 0.1}]
    rect m2 [expr {$x_cb_n - 0.1}] [expr {$y_cb - 0.1}] [expr {$x_cb + 0.1}] [expr {$y_cb + 0.1}]
    set y_mid [expr {$y_row + [lindex $mcu 0] / 2.0}]
    rect m1 $x_cb [expr {$y_mid - 0.15}] $x_cb_u [expr {$y_mid + 0.15}]

    # ---- Y and VDD risers ----------------------------------------------------------------------
    riser $x_y $y_row [expr {$y_pad + 0.15}]
    foreach x [list $x_vdd_c $x_vdd_y] { riser $x $y_row $y_ntap }

    # ---- EN: bus under the row to MSN, MCU and MYU; ENB to MSP ------------------------------
    set gates {}
    foreach name {msn mcu myu} {
        set xg [dict get $devices $name gate]
        lappend gates $xg
        rect m1 [expr {$xg - 0.15}] $y_bus [expr {$xg + 0.15}] $y_g
    }
    rect m1 [expr {[lmin $gates] - 0.15}] [expr {$y_bus - 0.15}] [expr {[lmax $gates] + 0.15}] [expr {$y_bus + 0.15}]
    set x_en [dict get $devices mcu gate]
    via 1 $x_en $y_bus
    rect m2 [expr {$x_en - 0.15}] [expr {$y_bus - 0.25}] [expr {$x_en + 0.15}] [expr {$y_bus + 0.25}]
    set x_enb [dict get $devices msp gate]
    riser $x_enb [expr {$y_bus - 0.15}] $y_g

    # ---- well, ties and rails -------------------------------------------------------------------
    rect nwell $x_well [expr {$y_row - $well_over}] $width $height
    tie_row ptap 0.3 [expr {$width - 0.3}] $y_ptap
    tie_row ntap [expr {$x_well + $well_over}] [expr {$width - $well_over}] $y_ntap
    rect m3 0 0 $width $rail_w
    rect m3 0 [expr {$height - $rail_w}] $width $height
    pin VSS m3 [expr {$width / 2.0}] 0.1
    pin VDD m3 [expr {$width / 2.0}] [expr {$height - 0.1}]

    # ---- ports: GATE, CB and Y under the VDD rail, EN and ENB over the VSS rail ---------------
    port_pad GATE $x_gate $y_pad
    port_pad CB   $x_cb   $y_pad
    port_pad Y    $x_y    $y_pad
    port_pad EN   $x_en   $y_bus
    port_pad ENB  $x_enb  $y_bus
}

# ---- run ------------------------------------------------------------------------------------

write_cell wake_precharge
