# ------------------------------------------------------------------------------
# pleat_drive.tcl   Assembled macro of pleat-drive: five cells and straps
# ------------------------------------------------------------------------------
# make layout (after the five cells), or from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         layout/pleat_drive.tcl
# Lengths in um; x to the right, y up; (0, 0) is the macro's lower left corner.
# Metal3 inside the cells, Metal4 across them (rails, verticals), Metal5 along them (tracks).

source layout/draw.tcl

# ---- floorplan -------------------------------------------------------------------------

#                       width
set rail_w              2.0     ;# VDD and VSS rails, Metal4
set track_pitch         1.0     ;# Metal5 tracks 0.5 wide, 0.5 apart
set cell_gap            1.5     ;# between cells in a row: a well to the next N+ diffusion
set bias_gap            6.5     ;# bias_mirror to cm_inverter: six verticals
set edge_gap            1.5     ;# core to the right edge

# Changes to the starting floorplan (architecture, section 0), asked for by the cells:
# - bias_mirror spans both rows at the left edge: its capacitor block alone is 47 um tall.
# - The logic tracks run under every cell, bias_mirror included, so that one more logic input
#   can come in from the left edge along the VSS side; a free track is kept for it.
# - VIN runs in Metal5 over the VDD rail, which shields it, rather than in a channel of its own.
# - cm_inverter sits level with the core's Y lane, so that Y is one straight Metal3 line.
# - CB leaves Cc's top plate in TopMetal1 past the plate's lower edge, then runs in Metal5.

# ---- cells ---------------------------------------------------------------------------------

set bbox   [dict create]    ;# cell -> x1 y1 x2 y2, its own coordinates
set offset [dict create]    ;# instance -> dx dy
set kind   [dict create]    ;# instance -> cell

set ports [dict create \
    bias_mirror    {VDD VSS IBIAS EN ENQ ENB VBN VCN VBP} \
    fvf_core       {VDD VSS VIN FB GATE Y ZDRV CB VBN VCN VBP} \
    cm_inverter    {VDD VSS VBN VBP ENB Y ZDRV} \
    wake_precharge {VDD VSS EN ENB GATE Y CB} \
    pd_clamp       {VDD VSS ENB GATE}]
set labels [dict create]    ;# cell net -> x y, its own coordinates

# reads a cell's GDS, as it is, its bounding box and its ports' label points
proc read_cell {cell} {
    global bbox ports labels
    gds readonly true
    gds read build/layout/$cell.gds
    load $cell
    select top cell
    dict set bbox $cell [box values]
    select clear
    foreach net [dict get $ports $cell] {
        box values 0 0 0 0
        findlabel $net
        lassign [box values] x y
        if {$x == 0 && $y == 0} { error "$cell has no label $net" }
        dict set labels "$cell $net" [list $x $y]
    }
}

# a port's label point in the cell's own coordinates
proc label_point {cell net} {
    global labels
    return [dict get $labels "$cell $net"]
}

# the cell's lower left corner at (x, y) of the macro
proc place {cell inst x y} {
    global bbox offset kind
    lassign [dict get $bbox $cell] x1 y1
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child [um $x1] [um $y1] parent [um $x] [um $y]
    identify $inst
    select clear
    dict set offset $inst [list [expr {$x - $x1}] [expr {$y - $y1}]]
    dict set kind $inst $cell
}

# a placed cell's port, in the macro's coordinates
proc at {inst net} {
    global offset kind
    lassign [dict get $offset $inst] dx dy
    lassign [label_point [dict get $kind $inst] $net] x y
    return [list [snap [expr {$x + $dx}]] [snap [expr {$y + $dy}]]]
}

# a placed cell's edge: left, right, bottom or top
proc edge {inst side} {
    global offset kind bbox
    lassign [dict get $offset $inst] dx dy
    lassign [dict get $bbox [dict get $kind $inst]] x1 y1 x2 y2
    return [dict get [dict create left [expr {$x1 + $dx}] right [expr {$x2 + $dx}] \
                                  bottom [expr {$y1 + $dy}] top [expr {$y2 + $dy}]] $side]
}

# ---- straps ---------------------------------------------------------------------------------

proc hstrap {layer y x1 x2 {w 0.5}} {
    rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
}

proc vstrap {layer x y1 y2 {w 0.5}} {
    rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}

# TopVia1 from Metal5 to TopMetal1 at (x, y)
proc topvia {x y} {
    rect m5    [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    rect m6    [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    rect via5  [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

# a port of the macro, for its LEF
proc macro_pin {net layer x y class use} {
    pin $net $layer $x $y
    port class $class
    port use $use
}

# the net's name on a strap of the top cell (no port)
proc name {net layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $net c $layer
}

# ---- Metal4 bookkeeping: every shape is recorded, and a new one of another net must keep
# 0.5 um from it (M4.b asks 0.21, or 0.24 beside a line over 0.39 wide) ----------------------

set m4_shapes {}

proc m4_clear {net x1 y1 x2 y2} {
    global m4_shapes
    foreach s $m4_shapes {
        lassign $s n a1 b1 a2 b2
        if {$n eq $net} continue
        if {$x1 < $a2 + 0.5 && $x2 > $a1 - 0.5 && $y1 < $b2 + 0.5 && $y2 > $b1 - 0.5} { return 0 }
    }
    return 1
}

proc m4 {net x1 y1 x2 y2} {
    global m4_shapes
    set r [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
    if {![m4_clear $net {*}$r]} { error "Metal4 of $net at $r meets another net's" }
    lappend m4_shapes [list $net {*}$r]
    rect m4 {*}$r
}

# a vertical covers the cuts' pads at its ends (0.15 beyond each end)
proc m4v {net x y1 y2 {w 0.5}} {
    m4 $net [expr {$x - $w / 2.0}] [expr {min($y1, $y2) - 0.15}] [expr {$x + $w / 2.0}] [expr {max($y1, $y2) + 0.15}]
}
proc m4h {net y x1 x2 {w 0.5}} { m4 $net $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}] }

# via3 or via4 at (x, y), its Metal4 pad recorded
proc cut {net n x y} {
    m4 $net [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    via $n $x $y
}

# the first of the x that a vertical of net from y1 to y2 may take
proc free_x {net xs y1 y2 {w 0.5}} {
    foreach x $xs {
        if {[m4_clear $net [expr {$x - $w / 2.0}] [expr {min($y1, $y2)}] [expr {$x + $w / 2.0}] [expr {max($y1, $y2)}]]} {
            return $x
        }
    }
    error "no free Metal4 for $net from $y1 to $y2 at any of $xs"
}

# Metal3 at (x, y) up to Metal5 at (x + dx, y): via3, a Metal4 stub, via4 (Magic stacks no cuts)
proc up35 {net x y {dx 0.5}} {
    cut $net 3 $x $y
    m4h $net $y $x [expr {$x + $dx}] 0.3
    cut $net 4 [expr {$x + $dx}] $y
}

# bias_mirror's pad to its vertical, Metal3
proc to_slot {net inst x_slot} {
    lassign [at $inst $net] x y
    hstrap m3 $y $x [expr {$x_slot + 0.15}] 0.3
    cut $net 3 $x_slot $y
    return $y
}

# Metal4 risers from a cell's rail: candidates every 2 um across the cell, spread, each
# the first free one
proc risers {net inst y_from y_to count} {
    set xs {}
    for {set x [expr {[edge $inst left] + 1.0}]} {$x < [edge $inst right] - 0.9} {set x [expr {$x + 2.0}]} {
        lappend xs $x
    }
    set step [expr {max(1, [llength $xs] / $count)}]
    set done 0
    for {set i 0} {$i < [llength $xs] && $done < $count} {incr i $step} {
        set tail [lrange $xs $i end]
        if {[catch {free_x $net $tail $y_from $y_to} x]} break
        cut $net 3 $x $y_from
        m4v $net $x $y_from $y_to
        incr done
    }
    if {$done == 0} { error "no riser for $net of $inst" }
}

# ---- the macro -------------------------------------------------------------------------------

proc draw {} {
    global rail_w track_pitch cell_gap bias_gap edge_gap bbox offset m4_shapes

    foreach cell {bias_mirror cm_inverter fvf_core wake_precharge pd_clamp} { read_cell $cell }
    load pleat_drive

    # ---- rows, from the VSS side up ------------------------------------------------------------
    # VSS rail; logic tracks (LP's kept free); row 2 and bias_mirror; the strap channel under the
    # core (GATE, CB, FB); row 1; the VDD rail with VIN over it
    set y_vss    [expr {$rail_w / 2.0}]
    set t_lp     [expr {$rail_w + 0.8}]
    set t_enb    [expr {$t_lp + $track_pitch}]
    set t_enq    [expr {$t_enb + $track_pitch}]
    set y_row2   [expr {$t_enq + 1.0}]
    set t_gate   [expr {$y_row2 + 10.4}]
    set t_cb     [expr {$t_gate + $track_pitch}]
    set t_fb     [expr {$t_cb + $track_pitch}]
    set y_core   [expr {$t_fb + 1.0}]

    # ---- placement --------------------------------------------------------------------------------
    lassign [dict get $bbox bias_mirror] bx1 by1 bx2 by2
    lassign [dict get $bbox cm_inverter] cx1 cy1 cx2 cy2
    place bias_mirror xbias 0 $y_row2
    set x_gap  [edge xbias right]
    set x_inv  [expr {$x_gap + $bias_gap}]
    set x_core [expr {$x_inv + ($cx2 - $cx1) + $cell_gap}]
    place fvf_core xcore $x_core $y_core

    # cm_inverter's Y pad level with the core's Y lane: Y is one straight Metal3 line
    lassign [at xcore Y] x_y_core y_y
    lassign [label_point cm_inverter Y] - y_y_cell
    place cm_inverter xinv $x_inv [expr {$y_y - ($y_y_cell - $cy1)}]

    # core coordinates, for its drawn strips that carry no label
    lassign [dict get $bbox fvf_core] kx1 ky1
    set kx [expr {$x_core - $kx1}]
    set ky [expr {$y_core - $ky1}]

    # row 2: wake_precharge's Y pad under a free stretch of the core's Y lane (core x 9.5);
    # pd_clamp beside it
    lassign [label_point wake_precharge Y] wy_x
    lassign [dict get $bbox wake_precharge] wx1 wy1 wx2
    place wake_precharge xpre [expr {$kx + 9.5 - ($wy_x - $wx1)}] $y_row2
    place pd_clamp xclamp [expr {[edge xpre right] + $cell_gap}] $y_row2

    set x_right [expr {[edge xcore right] + $edge_gap}]
    set y_top_cells [lmax [list [edge xcore top] [edge xbias top] [edge xinv top]]]
    set y_vdd  [expr {$y_top_cells + 0.8 + $rail_w / 2.0}]
    set y_top  [expr {$y_vdd + $rail_w / 2.0}]
    puts "pleat_drive: 0 0 $x_right $y_top"


    # ---- the core's own Metal4, kept clear --------------------------------------------------------
    foreach {net x1 y1 x2 y2} {
        core 11.55 -9.25  11.85 -4.85     ZDRV 44.3  -10.75 44.6  -4.05
        core 63.93 -16.75 64.23 -3.25     core 71.7  -4.45  72.0  -2.35
        core 24.69 -9.25  24.99 -1.65     GATE 36.26 -4.35  36.56 -1.65
        core 49.39 -5.15  49.69 -1.65     Y    25.48 -2.75  25.78  3.15} {
        lappend m4_shapes [list $net [expr {$x1 + $kx}] [expr {$y1 + $ky}] [expr {$x2 + $kx}] [expr {$y2 + $ky}]]
    }

    # bias_mirror's capacitor block, which holds Metal4 of its own
    lassign [dict get $offset xbias] dx dy
    lappend m4_shapes [list caps [expr {71.46 + $dx}] [expr {0.45 + $dy}] [expr {147.89 + $dx}] [expr {47.4 + $dy}]]

    # ---- rails -----------------------------------------------------------------------------------
    m4h VSS $y_vss 0 $x_right $rail_w
    m4h VDD $y_vdd 0 $x_right $rail_w

    # ---- GATE and FB: separate straps to the right edge, under Cc ---------------------------------
    lassign [at xcore GATE] x_gate y
    cut GATE 3 $x_gate $y
    m4v GATE $x_gate $t_gate $y
    cut GATE 4 $x_gate $t_gate
    hstrap m5 $t_gate [expr {$x_gate - 0.25}] $x_right
    lassign [at xcore FB] x_fb y
    cut FB 3 $x_fb $y
    m4v FB $x_fb $t_fb $y
    cut FB 4 $x_fb $t_fb
    hstrap m5 $t_fb [expr {$x_fb - 0.25}] $x_right

    # ---- CB: TopMetal1 from Cc's top plate down past its edge, then a Metal5 track ---------------
    lassign [at xcore CB] x_cb y_cb
    rect m6 [expr {$x_cb - 0.82}] [expr {$t_cb - 0.82}] [expr {$x_cb + 0.82}] $y_cb
    topvia $x_cb $t_cb
    lassign [at xpre CB] x y
    hstrap m5 $t_cb $x $x_cb
    cut CB 3 $x $y
    m4v CB $x $y $t_cb
    cut CB 4 $x $t_cb
    name CB m5 [expr {$x + 2.0}] $t_cb

    # ---- row 2 to GATE ------------------------------------------------------------------------
    foreach inst {xpre xclamp} {
        lassign [at $inst GATE] x y
        cut GATE 3 $x $y
        m4v GATE $x $y $t_gate
        cut GATE 4 $x $t_gate
    }
    set x_first [lindex [at xpre GATE] 0]
    hstrap m5 $t_gate [expr {$x_first - 0.25}] $x_gate

    # ---- Y and ZDRV, as short as the floorplan allows -----------------------------------------------
    # Y: one Metal3 line at the core's Y lane; the precharge joins it from below in Metal4
    lassign [at xinv Y] x_a
    lassign [at xcore Y] x_b
    hstrap m3 $y_y $x_a $x_b 0.3
    name Y m3 [expr {[edge xinv right] + 0.75}] $y_y
    lassign [at xpre Y] x y
    cut Y 3 $x $y
    m4v Y $x $y $y_y
    cut Y 3 $x $y_y

    # ZDRV: over the gap into Metal5, then onto the core's Metal4 strip of ZDRV (core x 44.45)
    lassign [at xinv ZDRV] x y_z
    set x_strip [expr {44.45 + $kx}]
    up35 ZDRV $x $y_z [expr {[edge xinv right] + 0.6 - $x}]
    hstrap m5 $y_z [expr {[edge xinv right] + 0.35}] [expr {$x_strip + 0.25}]
    cut ZDRV 4 $x_strip $y_z
    name ZDRV m5 [expr {[edge xinv right] + 3.0}] $y_z

    # ---- bias lines and logic: six verticals in the gap right of bias_mirror -------------------------
    # VBP VBN VCN | VSS shield | ENB ENQ: the bias lines and the logic nets meet nowhere
    foreach {net slot} {VBP 0 VBN 1 VCN 2 SHIELD 3 ENB 4 ENQ 5} {
        set gx($net) [expr {$x_gap + 0.75 + $slot}]
    }


    # bias lines: Metal5 to the core; cm_inverter's pads take a Metal4 drop from the line over
    # the cell's left edge, so that no stub crosses the gap beside bias_mirror's
    lassign [at xcore VBP] - y_l
    set y_p [to_slot VBP xbias $gx(VBP)]
    m4v VBP $gx(VBP) [lmin [list $y_p $y_l]] [lmax [list $y_p $y_l]]
    cut VBP 4 $gx(VBP) $y_l
    set x_c [expr {6.3 + $kx}]
    hstrap m5 $y_l [expr {$gx(VBP) - 0.25}] [expr {$x_c + 0.25}]
    up35 VBP [expr {$x_c - 0.5}] $y_l 0.5
    lassign [at xinv VBP] - y_i
    set x_d [expr {[edge xinv left] + 0.3}]
    cut VBP 4 $x_d $y_l
    m4v VBP $x_d $y_i $y_l
    cut VBP 3 $x_d $y_i
    name VBP m5 [expr {$gx(VBP) + 1.0}] $y_l

    lassign [at xcore VBN] x_c y_l
    set y_p [to_slot VBN xbias $gx(VBN)]
    m4v VBN $gx(VBN) [lmin [list $y_p $y_l]] [lmax [list $y_p $y_l]]
    cut VBN 4 $gx(VBN) $y_l
    hstrap m5 $y_l [expr {$gx(VBN) - 0.25}] [expr {$x_c - 0.25}]
    up35 VBN $x_c $y_l -0.5
    lassign [at xinv VBN] - y_i
    set x_d [expr {[edge xinv left] + 1.75}]
    cut VBN 4 $x_d $y_l
    m4v VBN $x_d $y_l $y_i
    cut VBN 3 $x_d $y_i
    name VBN m5 [expr {$gx(VBN) + 1.0}] $y_l

    lassign [at xcore VCN] - y_l
    set y_p [to_slot VCN xbias $gx(VCN)]
    m4v VCN $gx(VCN) [lmin [list $y_p $y_l]] [lmax [list $y_p $y_l]]
    cut VCN 4 $gx(VCN) $y_l
    set x_c [expr {3.0 + $kx}]
    hstrap m5 $y_l [expr {$gx(VCN) - 0.25}] [expr {$x_c - 0.25}]
    up35 VCN $x_c $y_l -0.5
    name VCN m5 [expr {$gx(VCN) + 1.0}] $y_l

    # logic: bias_mirror's ENQ and ENB down to their tracks, ENB also to cm_inverter
    set y_q [to_slot ENQ xbias $gx(ENQ)]
    m4v ENQ $gx(ENQ) $t_enq $y_q
    cut ENQ 4 $gx(ENQ) $t_enq
    set y_b [to_slot ENB xbias $gx(ENB)]
    lassign [at xinv ENB] x_i y_i
    m4v ENB $gx(ENB) $t_enb [lmax [list $y_b $y_i]]
    cut ENB 4 $gx(ENB) $t_enb
    cut ENB 3 $gx(ENB) $y_i
    hstrap m3 $y_i [expr {$gx(ENB) - 0.15}] $x_i 0.3
    set y_logic_top [lmax [list $y_q $y_b $y_i]]

    # VSS shield between them, from the rail to above the logic
    m4v VSS $gx(SHIELD) $y_vss [expr {$y_logic_top + 1.5}]

    # tracks along the VSS side, and up to row 2's pads
    lassign [at xpre EN] x_q y
    cut ENQ 3 $x_q $y
    m4v ENQ $x_q $t_enq $y
    cut ENQ 4 $x_q $t_enq
    hstrap m5 $t_enq [expr {$gx(ENQ) - 0.25}] [expr {$x_q + 0.25}]
    name ENQ m5 [expr {$gx(ENQ) + 1.0}] $t_enq
    set x_far $gx(ENB)
    foreach inst {xpre xclamp} {
        lassign [at $inst ENB] x y
        cut ENB 3 $x $y
        m4v ENB $x $t_enb $y
        cut ENB 4 $x $t_enb
        set x_far [expr {max($x_far, $x)}]
    }
    hstrap m5 $t_enb [expr {$gx(ENB) - 0.25}] [expr {$x_far + 0.25}]
    name ENB m5 [expr {$gx(ENB) + 1.0}] $t_enb

    # ---- supplies: each cell's Metal3 rails to the macro's Metal4 rails -------------------------------
    foreach {inst count} {xbias 4  xinv 3  xpre 1  xclamp 2} {
        lassign [at $inst VSS] - y
        risers VSS $inst $y [expr {$y_vss + $rail_w / 2.0}] $count
    }
    foreach {inst count} {xbias 4  xinv 3} {
        lassign [at $inst VDD] - y
        risers VDD $inst $y [expr {$y_vdd - $rail_w / 2.0}] $count
    }

    # the core's VDD lane, and row 2's VDD through it, up to the rail (core x)
    lassign [at xcore VDD] - y_u1
    foreach {inst x} {xcore 0.645  xpre 4.3  xclamp 18.0  xcore 33.0} {
        set x [expr {$x + $kx}]
        if {$inst ne "xcore"} {
            lassign [at $inst VDD] - y
            cut VDD 3 $x $y
            m4v VDD $x $y [expr {$y_vdd - $rail_w / 2.0}]
        } else {
            m4v VDD $x $y_u1 [expr {$y_vdd - $rail_w / 2.0}]
        }
        cut VDD 3 $x $y_u1
    }

    # the core's VSS lane down to the rail (core x)
    lassign [at xcore VSS] - y_l4
    foreach x {1.085 69.0} {
        set x [expr {$x + $kx}]
        cut VSS 3 $x $y_l4
        m4v VSS $x [expr {$y_vss + $rail_w / 2.0}] $y_l4
    }

    # ---- VIN: Metal5 over the VDD rail, then down to the core's VIN lane --------------------------------
    lassign [at xcore VIN] x_v y_v
    set x_v [expr {$x_v + 0.5}]
    hstrap m5 $y_vdd 0 [expr {$x_v + 0.25}]
    vstrap m5 $x_v $y_v $y_vdd
    up35 VIN [expr {$x_v - 0.5}] $y_v 0.5

    # ---- ports --------------------------------------------------------------------------------------
    macro_pin VDD m4 [expr {$x_right / 2.0}] [expr {$y_vdd - 0.5}] bidirectional power
    macro_pin VSS m4 [expr {$x_right / 2.0}] $y_vss bidirectional ground
    macro_pin VIN m5 0.3 $y_vdd input signal
    foreach net {EN IBIAS} {
        lassign [at xbias $net] x y
        rect m3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        macro_pin $net m3 $x $y input signal
    }
    macro_pin GATE m5 [expr {$x_right - 0.3}] $t_gate output signal
    macro_pin FB   m5 [expr {$x_right - 0.3}] $t_fb input signal
}

# ---- run ---------------------------------------------------------------------------------------

if {[catch {
    file mkdir build/layout
    draw
    select top cell
    gds write build/layout/pleat_drive.gds
    lef write build/layout/pleat_drive.lef -hide
} err]} {
    puts stderr "pleat_drive.tcl: $err"
    exit 1
}
quit -noprompt
