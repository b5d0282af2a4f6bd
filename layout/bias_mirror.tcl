# ------------------------------------------------------------------------------
# bias_mirror.tcl   Drawn bias lines and enable of pleat-drive
# ------------------------------------------------------------------------------
# make layout, or from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         layout/bias_mirror.tcl
#   python3 tools/gds_marks.py build/layout/bias_mirror.gds
# Lengths in um; x to the right, y up. W is one finger's or one unit's width.

# ---- sizes ------------------------------------------------------------------------

#                      W      L      units
set unit_mpn       {   5.0    2.0    2   }   ;# MPN, VBN feed
set unit_mpd       {   5.0    2.0    2   }   ;# MPD, bias detection
set unit_mp0       {   4.75   2.0    2   }   ;# MP0, IBIAS diode
set unit_mpc       {   1.5    2.0    2   }   ;# MPC, VCN feed
set unit_mnsk      {   2.0    1.0    12  }   ;# MNSK, two blocks of 6 fingers
set unit_mnsd      {   2.0    1.0    1   }   ;# MNSD, replica diode

#                      W      L      fingers
set mpx            {   1.0    4.0    1   }   ;# VBP leak diode
set msw            {   2.0    0.5    1   }   ;# IBIAS pin switch
set mpu0           {   1.0    0.5    1   }   ;# VBPI park
set mpu1           {   1.0    0.5    1   }   ;# VBP park
set mls            {   4.0    0.5    2   }   ;# line switch
set mn0            {   2.0    2.0    2   }   ;# VBN diode
set mnc            {   1.2    1.0    1   }   ;# VCN diode
set mnt            {   0.9    5.5    1   }   ;# VCN triode foot
set mnd            {   1.0    0.5    1   }   ;# MND1, MND2, line parks

set mpe            {   1.0    1.0    2   }   ;# MPE1 and MPE2 in one diffusion
set mne            {   0.5    1.0    2   }   ;# MNE1 and MNE2 in one diffusion
set mpef           {   0.5    0.5    1   }
set mnef           {   0.5    0.5    1   }
set mpe3           {   1.0    0.5    1   }
set mne3           {   0.5    0.5    1   }
set mned           {   1.0    0.5    1   }
set mpg            {   2.0    0.5    1   }
set mng            {   0.5    1.0    1   }
set mpr            {   2.0    0.5    1   }
set mnr            {   1.0    0.5    1   }
set map            {   2.0    0.5    1   }   ;# MAP1, MAP2
set man            {   2.0    0.5    1   }   ;# MAN1, MAN2
set mpi12          {   4.0    0.5    2   }   ;# MPI1, MPI2
set mni12          {   2.0    0.5    2   }   ;# MNI1, MNI2
set mpi34          {   1.0    0.5    1   }   ;# MPI3, MPI4
set mni34          {   0.5    0.5    1   }   ;# MNI3, MNI4
set mns            {   0.5    0.5    1   }   ;# MNSZ, MNSQ
set mnh            {   0.3    0.5    1   }   ;# W2 hold
set mnw            {   0.3    60.0   1   }   ;# MNW1 to MNW3, bias-present leak

#                      W      L      segments
set rf             {   0.5    45.0   3   }   ;# rhigh, 135 um in series

#                      W      L
set cfn            {   30.0   21.6   }   ;# two plates, 36u x 36u of area
set ck1            {   20.0   20.0   }
set ck2            {   17.3   17.3   }
set ck3            {   15.5   15.5   }
set cf             {   10.0   10.0   }
set crs            {   10.0   10.0   }
set cks            {   8.0    8.0    }
set cbd            {   6.3    6.3    }
set cfb            {   3.0    3.0    }

# Matching: the PMOS mirror is one row of L = 2u units, dummy, MPN, MPD, MP0, MPC, MPC,
# MP0, MPD, MPN, dummy (MP0's units are 5 % narrower, MPX adds the rest). MNSK is two
# blocks of six fingers on either side of MNSD, with a dummy at each end.
# Placement: the mirrors and lines in the upper half, the EN Schmitt, glitch filter and
# pin replica in the lower half, a VDD and a VSS line with their taps between them; the
# capacitors in one block at the right, RF and the MNW chain in a band along VSS.

source layout/draw.tcl

# ---- rules of this cell -----------------------------------------------------------

set height      48.0    ;# cell height
set rail_w      1.2     ;# VDD and VSS rails, Metal3
set column_gap  0.7     ;# diffusion gap between columns
set cap_gap     1.0     ;# bottom plate to bottom plate
set exit_gap    2.8     ;# room for a top plate's exit

# ---- cell procedures -------------------------------------------------------------

# Every vertical Metal2 is kept with its net; check_verticals stops the script where two
# nets come closer than 0.21 um.
set verticals {}

proc vertical {net x ya yb {hw 0.1}} {
    global verticals
    set y1 [expr {min($ya, $yb)}]; set y2 [expr {max($ya, $yb)}]
    rect m2 [expr {$x - $hw}] $y1 [expr {$x + $hw}] $y2
    lappend verticals [list $net $x $y1 $y2 $hw]
}

proc check_verticals {} {
    global verticals
    set n [llength $verticals]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $verticals $i] na xa ya1 ya2 ha
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $verticals $j] nb xb yb1 yb2 hb
            set gap [expr {abs($xa - $xb) - $ha - $hb}]
            if {$gap >= 0.21} continue
            if {$ya1 >= $yb2 + 0.21 || $yb1 >= $ya2 + 0.21} continue
            # one net: overlapping shapes merge, near ones leave a notch
            if {$na eq $nb && ($gap <= 0 || $ya1 > $yb2 || $yb1 > $ya2)} continue
            error "Metal2: $na at x $xa ($ya1 to $ya2) meets $nb at x $xb ($yb1 to $yb2)"
        }
    }
}

# Metal2 from (x, y0) to a lane, via2 onto it
proc to_lane {lane net x y0} {
    global lane_y
    set y [dict get $lane_y $lane]
    vertical $net $x $y0 $y
    via 2 $x $y 0.1
    lane_add $lane $net $x
}

# Metal2 from (x, y0) to a supply line at y, via2 onto it
proc to_line {net x y0 y} {
    vertical $net $x $y0 $y
    via 2 $x $y 0.1
}

# A MOS facing a channel: gates and S/D drops on the channel side, the outer side free for
# the sources' drops to their supply line. A P row stands above its channel, an N row below.
# row: {edge_y kind outer_y outer_net}
proc place {name spec x0 row} {
    lassign $spec w l nf
    lassign $row edge kind outer_y outer_net
    set hx [expr {$nf * ($l + 0.38) / 2.0 + 0.15}]
    if {$kind eq "pmos"} {
        set cy [expr {$edge + $w / 2.0}]; set side bottom
    } else {
        set cy [expr {$edge - $w / 2.0}]; set side top
    }
    # no kit via on the gate: ours is narrower, clear of the S/D drops
    set dev [mos $name $kind $w $l $nf [expr {$x0 + $hx}] $cy $side 1]
    dict set dev right [expr {$x0 + 2 * $hx}]
    dict set dev kind $kind
    dict set dev outer_y $outer_y
    dict set dev outer_net $outer_net
    dict set dev edge $edge
    return $dev
}

# stripes: per stripe "out" (outer supply) or {lane net}; gate: {lane net}
proc wire {dev stripes {gate {}}} {
    global verticals
    set cy [dict get $dev cy]; set hw [expr {[dict get $dev w] / 2.0}]
    set is_n [expr {[dict get $dev kind] eq "nmos"}]
    set y_channel [expr {$is_n ? $cy + $hw - 0.2 : $cy - $hw + 0.2}]
    set y_outer   [expr {$is_n ? $cy - $hw + 0.2 : $cy + $hw - 0.2}]
    foreach x [dict get $dev stripes] target $stripes {
        if {$target eq "out"} {
            set net [dict get $dev outer_net]
            to_line $net $x $y_outer [dict get $dev outer_y]
        } elseif {[lindex $target 0] eq "line"} {
            lassign $target - net y
            to_line $net $x $y_channel $y
        } else {
            lassign $target lane net
            to_lane $lane $net $x $y_channel
        }
        lappend verticals [list $net $x [expr {$cy - $hw}] [expr {$cy + $hw}] 0.1]
    }
    if {[llength $gate]} {
        lassign $gate lane net
        lassign [gate_via $dev] x y
        to_lane $lane $net $x $y
    }
}

# via1 on the gate pad (middle finger), Metal2 0.2 wide
proc gate_via {dev} {
    set gates [dict get $dev gates]
    set x [lindex $gates [expr {[llength $gates] / 2}]]
    set y [dict get $dev pad_y]
    set y [expr {[dict get $dev side] eq "top" ? $y + 0.07 : $y - 0.07}]
    rect m1   [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}]  [expr {$y - 0.1}]  [expr {$x + 0.1}]  [expr {$y + 0.1}]
    rect m2   [expr {$x - 0.1}]  [expr {$y - 0.15}] [expr {$x + 0.1}]  [expr {$y + 0.15}]
    return [list $x $y]
}

# dummy: gate to its left stripe, both stripes to the outer supply
proc dummy {dev} {
    tie_gate $dev 0
    wire $dev {out out}
}

# horizontal tap strip from x1 to x2 at y, Metal1 over it, via stacks to the Metal3 line
# over it at each x of stacks
proc tap_strip {kind x1 x2 y stacks} {
    global tie_w
    set diff [expr {$kind eq "ptap" ? "hvpsd" : "hvnsd"}]
    set cont [expr {$kind eq "ptap" ? "hvpsc" : "hvnsc"}]
    set h [expr {$tie_w / 2.0}]
    rect $diff $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
    rect $cont [expr {$x1 + 0.1}] [expr {$y - 0.08}] [expr {$x2 - 0.1}] [expr {$y + 0.08}]
    rect m1    [expr {$x1 + 0.05}] [expr {$y - 0.15}] [expr {$x2 - 0.05}] [expr {$y + 0.15}]
    foreach x $stacks {
        via 1 $x $y
        via 2 $x $y
        rect m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    }
}

# Metal3 line from x1 to x2 at y
proc line {x1 x2 y {w 0.6}} {
    rect m3 $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
}

# labelled Metal3 port pad, 0.6 x 0.6, centred at (x, y)
proc port_pad {net x y} {
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    pin $net m3 $x $y
}


# Tap strip stacks every 3 um where no other net's Metal2 comes near
proc stacks {net x1 x2 y} {
    global verticals
    set found {}
    for {set x [expr {$x1 + 0.5}]} {$x < $x2 - 0.5} {set x [expr {$x + 0.5}]} {
        set clear 1
        foreach v $verticals {
            lassign $v n xv y1 y2 hw
            if {abs($x - $xv) - $hw - 0.15 < 0.3 && $y1 < $y + 0.6 && $y2 > $y - 0.6} { set clear 0; break }
        }
        if {!$clear} continue
        if {[llength $found] && $x - [lindex $found end] < 3.0} continue
        lappend found $x
        lappend verticals [list $net $x [expr {$y - 0.25}] [expr {$y + 0.25}] 0.15]
    }
    return $found
}

# Metal1 of a 0.3 um finger's stripes, grown down to M1.d's area
proc stripe_m1 {dev} {
    set cy [dict get $dev cy]
    foreach x [dict get $dev stripes] {
        rect m1 [expr {$x - 0.15}] [expr {$cy - 0.3}] [expr {$x + 0.15}] [expr {$cy + 0.1}]
    }
}

# ---- capacitors ---------------------------------------------------------------------

# a cap_cmim from the kit with its outline's lower left at (x, y); ny plates in a column
proc cap {name spec x y {ny 1}} {
    lassign $spec w l
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::cap_cmim $name w $w l $l nx 1 ny $ny
    # an array comes out below its box
    select cell $name
    move to [um $x] [um $y]
    select clear
    set h [expr {$ny * $l + ($ny - 1) * 1.8 + 1.2}]
    return [dict create x1 $x y1 $y x2 [expr {$x + $w + 1.2}] y2 [expr {$y + $h}]]
}

# Top plate out to one side at height y: TopMetal1 to an island of Metal5 0.6 um beyond the
# bottom plate, TopVia1, Via4 0.6 um towards the lane, Metal4 to the lane and Via3 onto it
proc top_exit {c side y lane net} {
    global lane_y
    # the strip within the plate's TopMetal1, or a sliver of it is narrower than TM1.a
    set y [expr {min(max($y, [dict get $c y1] + 1.62), [dict get $c y2] - 1.62)}]
    if {$side eq "left"} {
        set xi [expr {[dict get $c x1] - 0.91}]
        rect m6 [expr {$xi - 0.82}] [expr {$y - 0.82}] [expr {[dict get $c x1] + 2.0}] [expr {$y + 0.82}]
    } else {
        set xi [expr {[dict get $c x2] + 0.91}]
        rect m6 [expr {[dict get $c x2] - 2.0}] [expr {$y - 0.82}] [expr {$xi + 0.82}] [expr {$y + 0.82}]
    }
    rect via5 [expr {$xi - 0.31}] [expr {$y - 0.31}] [expr {$xi + 0.31}] [expr {$y + 0.31}]
    set yl [dict get $lane_y $lane]
    set yv [expr {$yl > $y ? $y + 0.6 : $y - 0.6}]
    rect m5 [expr {$xi - 0.31}] [expr {min($y - 0.31, $yv - 0.15)}] [expr {$xi + 0.31}] [expr {max($y + 0.31, $yv + 0.15)}]
    via 4 $xi $yv
    strap $net $xi $yv $yl
    via 3 $xi $yl
    lane_add $lane $net $xi
}

# bottom plate: Via4 in its margin at (x, y), Metal4 to the lane (or to the VSS rail)
proc bottom_contact {x y lane net} {
    global lane_y
    via 4 $x $y
    if {$lane eq "VSS"} {
        set yl 0.6
    } else {
        set yl [dict get $lane_y $lane]
        lane_add $lane $net $x
    }
    strap $net $x $y $yl
    via 3 $x $yl
}

proc strap {net x ya yb} {
    rect m4 [expr {$x - 0.15}] [expr {min($ya, $yb) - 0.15}] [expr {$x + 0.15}] [expr {max($ya, $yb) + 0.15}]
}

# ---- the cell -----------------------------------------------------------------------------

proc draw {} {
    global height rail_w column_gap lane_pitch lane_y tie_w
    global unit_mpn unit_mpd unit_mp0 unit_mpc unit_mnsk unit_mnsd
    global mpx msw mpu0 mpu1 mls mn0 mnc mnt mnd mpe mne mpef mnef mpe3 mne3 mned
    global mpg mng mpr mnr map man mpi12 mni12 mpi34 mni34 mns mnh mnw rf
    global cfn ck1 ck2 ck3 cf crs cks cbd cfb cap_gap exit_gap

    # ---- heights ---------------------------------------------------------------------
    set y_vss_rail   0.6
    set y_vdd_rail   [expr {$height - 0.6}]
    set y_band_vss   10.4                     ;# band line and its taps
    set y_logic_n    13.4                     ;# logic NMOS, top of diffusion
    set y_logic_p    23.4                     ;# logic PMOS, bottom of diffusion
    set y_shield_vdd 28.18                    ;# logic n-well taps
    set y_shield_vss 29.98                    ;# mirror substrate taps
    set y_mirror_n   32.8
    set y_mirror_p   39.6
    set i 0
    foreach lane {l11 l10 l9 l8 l7 l6 l5 l4 l3 l2 l1} {
        dict set lane_y $lane [expr {$y_logic_n + 1.0 + $i * $lane_pitch}]
        incr i
    }
    set i 0
    foreach lane {m7 m6 m5 m4 m3 m2 m1} {
        dict set lane_y $lane [expr {$y_mirror_n + 1.0 + $i * $lane_pitch}]
        incr i
    }
    set mirror_p [list $y_mirror_p pmos $y_vdd_rail VDD]
    set mirror_n [list $y_mirror_n nmos $y_shield_vss VSS]
    set logic_p  [list $y_logic_p pmos $y_shield_vdd VDD]
    set logic_n  [list $y_logic_n nmos $y_band_vss VSS]

    # ---- mirror PMOS row: the matched group, MPX, the switches -----------------------
    set t [expr {$tie_w / 2.0}]
    set ties [list 4.0]
    set x [expr {4.0 + $t + 0.6}]
    set k 0
    foreach role {dummy mpn mpd mp0 mpc mpc mp0 mpd mpn dummy} {
        set spec [expr {$role eq "dummy" ? $unit_mpn : [set unit_$role]}]
        lassign $spec w l
        set dev [place mp_$k [list $w $l 1] $x $mirror_p]
        switch $role {
            dummy { dummy $dev }
            mpn   { wire $dev {out {m4 VBN}}  {m2 VBP} }
            mpd   { wire $dev {out {m3 BOK}}  {m1 VBPI} }
            mp0   { wire $dev {out {m1 VBPI}} {m1 VBPI} }
            mpc   { wire $dev {out {m6 VCN}}  {m2 VBP} }
        }
        set x [expr {[dict get $dev right] + 0.35}]
        incr k
    }
    set x [expr {$x - 0.35 + 0.6 + $t}]
    lappend ties $x
    set x [expr {$x + $t + 0.6}]
    set dev [place mpx $mpx $x $mirror_p]
    wire $dev {out {m2 VBP}} {m2 VBP}
    set x_bok [expr {[dict get $dev right] + 0.6}]
    set x_enb [expr {$x_bok + 0.8}]
    set x [expr {$x_enb + 0.8}]
    set dev [place msw $msw $x $mirror_p]
    wire $dev {{m5 IBIAS} {m1 VBPI}} {l3 ENR}
    set dev [place mpu0 $mpu0 [expr {[dict get $dev right] + 0.7}] $mirror_p]
    wire $dev {out {m1 VBPI}} {l2 ENI}
    set dev [place mpu1 $mpu1 [expr {[dict get $dev right] + 0.7}] $mirror_p]
    wire $dev {out {m2 VBP}} {l2 ENI}
    set dev [place mls $mls [expr {[dict get $dev right] + 0.7}] $mirror_p]
    wire $dev {{m2 VBP} {m1 VBPI} {m2 VBP}} {l5 ENBD}
    lappend ties [expr {[dict get $dev right] + 0.6 + $t}]
    foreach xt $ties {
        tie ntap $xt $y_mirror_p [expr {$y_mirror_p + 5.0}]
        lappend ::verticals [list VDD $xt $y_mirror_p [expr {$y_mirror_p + 5.0}] 0.15]
        to_line VDD $xt [expr {$y_mirror_p + 4.8}] $y_vdd_rail
    }
    rect nwell [expr {[lindex $ties 0] - $t - 0.62}] [expr {$y_mirror_p - 0.62}] \
               [expr {[lindex $ties end] + $t + 0.62}] [expr {$y_mirror_p + 5.0 + 0.62}]

    # BOK down to the logic lanes, ENB up to the mirror NMOS
    lane_add m3 BOK $x_bok
    vertical BOK $x_bok [dict get $lane_y m3] [dict get $lane_y l7]
    via 2 $x_bok [dict get $lane_y m3] 0.1
    via 2 $x_bok [dict get $lane_y l7] 0.1
    lane_add l7 BOK $x_bok
    lane_add m7 ENB $x_enb
    vertical ENB $x_enb [dict get $lane_y l4] [dict get $lane_y m7]
    via 2 $x_enb [dict get $lane_y m7] 0.1
    via 2 $x_enb [dict get $lane_y l4] 0.1
    lane_add l4 ENB $x_enb

    # ---- mirror NMOS row ---------------------------------------------------------------
    set x 8.5
    set dev [place mnt $mnt $x $mirror_n]
    wire $dev {{m7 RN} out} {m6 VCN}
    set dev [place mnc $mnc [expr {[dict get $dev right] + $column_gap}] $mirror_n]
    wire $dev {{m6 VCN} {m7 RN}} {m6 VCN}
    set dev [place mn0 $mn0 [expr {[dict get $dev right] + $column_gap}] $mirror_n]
    wire $dev {out {m4 VBN} out} {m4 VBN}
    set dev [place mnd1 $mnd [expr {[dict get $dev right] + $column_gap}] $mirror_n]
    wire $dev {{m4 VBN} out} {m7 ENB}
    set dev [place mnd2 $mnd [expr {[dict get $dev right] + $column_gap}] $mirror_n]
    wire $dev {{m6 VCN} out} {m7 ENB}

    # ---- logic rows: PMOS over NMOS in columns -------------------------------------------
    set vss_band [list line VSS $y_band_vss]
    set vdd_shield [list line VDD $y_shield_vdd]
    set columns [list \
        mpe  $mpe  {out {l1 EA} {l8 ENS}} {l10 EN}   mne  $mne  {out {l11 EB} {l8 ENS}} {l10 EN} \
        mpef $mpef [list {l1 EA} $vss_band] {l8 ENS} -    {}    {}                    {} \
        -    {}    {}                    {}         mnef $mnef [list {l11 EB} $vdd_shield] {l8 ENS} \
        mpe3 $mpe3 {out {l9 ENSB}}       {l8 ENS}   mne3 $mne3 {out {l9 ENSB}}       {l8 ENS} \
        -    {}    {}                    {}         mned $mned {out {l10 ENF}}       {l9 ENSB} \
        mpg  $mpg  {out {l2 ENI}}        {l10 ENF}  mng  $mng  {{l2 ENI} out}        {l10 ENF} \
        mpr  $mpr  {out {l3 ENR}}        {l2 ENI}   mnr  $mnr  {out {l3 ENR}}        {l2 ENI} \
        map1 $map  {out {l5 ENO}}        {l2 ENI}   man1 $man  {{l11 NA} {l5 ENO}}   {l2 ENI} \
        map2 $map  {{l5 ENO} out}        {l7 BOK}   man2 $man  {{l11 NA} out}        {l7 BOK} \
        mpi2 $mpi12 {out {l6 ENQ} out}   {l5 ENO}   mni2 $mni12 {out {l6 ENQ} out}   {l5 ENO} \
        mpi1 $mpi12 {out {l4 ENB} out}   {l6 ENQ}   mni1 $mni12 {out {l4 ENB} out}   {l6 ENQ} \
        mpi3 $mpi34 {out {l9 ENBN}}      {l4 ENB}   mni3 $mni34 {out {l9 ENBN}}      {l4 ENB} \
        mpi4 $mpi34 {out {l5 ENBD}}      {l9 ENBN}  mni4 $mni34 {out {l5 ENBD}}      {l9 ENBN}]
    set x 5.0
    set x_p_first $x
    foreach {pn ps pw pg nn ns nw ng} $columns {
        set right $x
        if {$pn ne "-"} {
            set dev [place $pn $ps $x $logic_p]
            wire $dev $pw $pg
            set right [expr {max($right, [dict get $dev right])}]
            set x_p_last [dict get $dev right]
        }
        if {$nn ne "-"} {
            # MNG's longer gate centred under MPG's
            set xn [expr {$nn eq "mng" ? $x - 0.25 : $x}]
            set dev [place $nn $ns $xn $logic_n]
            wire $dev $nw $ng
            set right [expr {max($right, [dict get $dev right])}]
        }
        if {$pn eq "mpef"} { set x_enf [expr {$x + 0.15}] }
        set x [expr {$right + $column_gap}]
    }
    rect nwell [expr {$x_p_first - 0.62}] [expr {$y_logic_p - 0.62}] \
               [expr {$x_p_last + 0.62}] [expr {$y_shield_vdd + $tie_w / 2.0 + 0.62}]

    # MNSK around MNSD, dummies at the ends; then MNSZ and MNSQ
    lassign $unit_mnsk w l
    set dev [place mns_d0 [list $w $l 1] $x $logic_n]
    tie_gate $dev 0
    wire $dev {out out}
    set dev [place mnsk_a [list $w $l 6] [expr {[dict get $dev right] + 0.35}] $logic_n]
    wire $dev {out {l7 BOK} out {l7 BOK} out {l7 BOK} out} {l11 S}
    set dev [place mnsd $unit_mnsd [expr {[dict get $dev right] + 0.35}] $logic_n]
    wire $dev {out {l11 S}} {l11 S}
    set dev [place mnsk_b [list $w $l 6] [expr {[dict get $dev right] + 0.35}] $logic_n]
    wire $dev {out {l7 BOK} out {l7 BOK} out {l7 BOK} out} {l11 S}
    set dev [place mns_d1 [list $w $l 1] [expr {[dict get $dev right] + 0.35}] $logic_n]
    tie_gate $dev 0
    wire $dev {out out}
    set dev [place mnsz $mns [expr {[dict get $dev right] + $column_gap}] $logic_n]
    wire $dev {{l11 S} out} {l8 ENS}
    set dev [place mnsq $mns [expr {[dict get $dev right] + $column_gap}] $logic_n]
    wire $dev {{l11 S} out} {l6 ENQ}

    # ---- band: the MNW chain, MNH, RF ---------------------------------------------------
    lassign $mnw w l
    set x_mnw 5.0
    set cx [expr {$x_mnw + ($l + 0.38) / 2.0 + 0.15}]
    set x_left  [expr {$x_mnw + 0.15}]
    set x_right [expr {$x_mnw + $l + 0.38 + 0.15}]
    set gate_ys {}
    foreach {name cy} {mnw3 2.0 mnw2 3.3 mnw1 4.6} {
        set dev [mos $name nmos $w $l 1 $cx $cy top]
        lappend gate_ys [dict get $dev pad_y]
        stripe_m1 $dev
    }
    # W1 on the left, W2 on the right, VSS down, BOK up
    rect m2 [expr {$x_left - 0.7}] 3.2 $x_left 3.4
    rect m2 [expr {$x_left - 0.7}] 4.5 $x_left 4.7
    vertical W1 [expr {$x_left - 0.6}] 3.2 4.7
    rect m2 $x_right 1.9 [expr {$x_right + 1.3}] 2.1
    rect m2 $x_right 3.2 [expr {$x_right + 0.7}] 3.4
    vertical W2 [expr {$x_right + 0.6}] 1.9 3.4
    to_line VSS $x_left 2.0 $y_vss_rail
    rect m2 $x_right 4.5 [expr {$x_right + 0.6}] 4.7
    to_lane l7 BOK [expr {$x_right + 0.5}] 4.6
    set dev [mos mnh nmos [lindex $mnh 0] [lindex $mnh 1] 1 [expr {$x_right + 1.3 + 0.44}] 2.0 top 1]
    stripe_m1 $dev
    lassign [gate_via $dev] xg yg
    to_lane l4 ENB $xg $yg
    to_line VSS [lindex [dict get $dev stripes] 1] 2.0 $y_vss_rail
    set x_band_right [expr {[lindex [dict get $dev stripes] 1] + 0.15 + 0.6}]

    # MNW gates: VDD lines of Metal3 over their gate bars
    foreach y $gate_ys {
        line 1.45 [expr {$x_left + 50.0}] $y 0.3
        foreach xv {1.6 10.0 25.0 40.0 55.0} { via 2 $xv $y 0.1 }
    }

    # RF: three segments, A and B from the left, C shifted right
    lassign $rf w l
    set ends {}
    foreach {name x y} {rfa 2.8 9.0 rfb 2.8 7.6 rfc 4.3 6.2} {
        box values [um $x] [um [expr {$y - $w / 2.0}]] [um $x] [um [expr {$y - $w / 2.0}]]
        magic::gencell sg13g2::rhigh $name w $w l $l bar 0 guard 0 doports 0
        select cell $name
        rotate 90
        set got [box values]
        select clear
        if {abs([lindex $got 0] - $x) > 0.006 || abs([lindex $got 1] - ($y - $w / 2.0)) > 0.006} {
            box values [um $x] [um [expr {$y - $w / 2.0}]] [um $x] [um [expr {$y - $w / 2.0}]]
            select cell $name
            move to [um $x] [um [expr {$y - $w / 2.0}]]
            select clear
        }
        dict set ends $name [list [expr {$x + 0.19}] [expr {$x + $l + 0.86 - 0.19}] $y]
    }
    lassign [dict get $ends rfa] a_left a_right
    lassign [dict get $ends rfb] b_left b_right
    lassign [dict get $ends rfc] c_left c_right
    vertical RAB $a_right 7.6 9.0 0.18
    vertical RBC $b_left 6.1 7.6 0.18
    rect m2 [expr {$b_left - 0.18}] 6.02 $c_left 6.38
    vertical ENS $a_left 9.0 [dict get $lane_y l8] 0.18
    via 2 $a_left [dict get $lane_y l8] 0.1
    lane_add l8 ENS $a_left
    vertical ENF $c_right 5.5 6.2 0.18
    rect m2 $x_enf 5.5 $c_right 5.7
    to_lane l10 ENF $x_enf 5.5
    property MASKHINTS_EXTBLOCK "[expr {2.8 - 0.18}] [expr {6.2 - 0.43}] [expr {$c_right + 0.19 + 0.18}] [expr {9.0 + 0.43}]"

    # ---- supply lines, taps, risers ------------------------------------------------------
    set x_end [expr {$x_band_right + 0.5}]
    line 0.7 $x_end $y_band_vss
    line 1.3 [expr {$x_p_last + 0.5}] $y_shield_vdd
    line 0.7 $x_end $y_shield_vss
    to_line VSS 1.0 $y_vss_rail $y_band_vss
    to_line VSS 1.0 $y_band_vss $y_shield_vss
    via 2 1.0 $y_vss_rail 0.1
    to_line VDD 1.6 [lindex $gate_ys 0] $y_shield_vdd
    to_line VDD 1.6 $y_shield_vdd $y_vdd_rail
    tap_strip ptap 4.0 [expr {$x_end - 0.5}] $y_band_vss [stacks VSS 4.0 [expr {$x_end - 0.5}] $y_band_vss]
    tap_strip ntap $x_p_first $x_p_last $y_shield_vdd [stacks VDD $x_p_first $x_p_last $y_shield_vdd]
    tap_strip ptap 2.0 [expr {$x_end - 0.5}] $y_shield_vss [stacks VSS 2.0 [expr {$x_end - 0.5}] $y_shield_vss]

    check_verticals

    # ---- capacitors ---------------------------------------------------------------------------
    set x_a [expr {$x_end + 2.5}]
    set c [cap cfn $cfn $x_a 0.6 2]
    foreach xb {6.0 15.0 25.0} { bottom_contact [expr {$x_a + $xb}] 0.95 VSS VSS }
    top_exit $c right [dict get $lane_y m4] m4 VBN
    set x_b [expr {[dict get $c x2] + $exit_gap}]

    set c [cap cf $cf $x_b 0.6]
    foreach xb {4.0 8.0} { bottom_contact [expr {$x_b + $xb}] 0.9 VSS VSS }
    top_exit $c left 10.0 l10 ENF
    set c [cap crs $crs $x_b 12.8]
    bottom_contact [expr {$x_b + 0.3}] [expr {[dict get $lane_y l11] + 0.5}] l11 S
    top_exit $c left 23.0 m5 IBIAS
    set c [cap cfb $cfb [expr {$x_b + [lindex $crs 0] + 1.2 + $cap_gap}] 12.8]
    bottom_contact [expr {[dict get $c x1] + 2.1}] [expr {[dict get $c y2] - 0.3}] l6 ENQ
    top_exit $c right 15.0 l7 BOK
    set c [cap ck1 $ck1 $x_b 25.0]
    bottom_contact [expr {[dict get $c x2] - 2.2}] 25.3 l4 ENB
    top_exit $c left 43.0 m2 VBP
    set x_c [expr {[dict get $c x2] + $exit_gap}]

    set c [cap cks $cks $x_c 0.6]
    bottom_contact [expr {[dict get $c x2] - 2.2}] [expr {[dict get $c y2] - 0.3}] l11 S
    top_exit $c left 8.0 l2 ENI
    set c [cap cbd $cbd [expr {[dict get $c x2] + $cap_gap}] 0.6]
    bottom_contact [expr {[dict get $c x1] + 3.8}] 0.9 VSS VSS
    top_exit $c right 6.0 l7 BOK
    set c [cap ck3 $ck3 $x_c 10.8]
    bottom_contact [expr {$x_c + 0.3}] [expr {[dict get $lane_y l6] + 0.5}] l6 ENQ
    top_exit $c left 26.0 m6 VCN
    set c [cap ck2 $ck2 $x_c 28.5]
    bottom_contact [expr {[dict get $c x2] - 0.3}] 28.8 l6 ENQ
    top_exit $c left 44.0 m4 VBN
    set width [expr {[dict get $c x2] + 0.9 + 1.5 + 0.6}]

    # ---- rails and ports -----------------------------------------------------------------------
    foreach {net lane} {VBP m2 VBN m4 VCN m6 ENB l4 ENQ l6} {
        lane_add $lane $net [expr {$width - 0.3}]
    }
    lane_add m5 IBIAS 0.3
    lane_add l10 EN 0.3
    draw_lanes
    line 0 $width $y_vss_rail $rail_w
    line 0 $width $y_vdd_rail $rail_w
    foreach {net lane} {VBP m2 VBN m4 VCN m6 ENB l4 ENQ l6} {
        port_pad $net [expr {$width - 0.3}] [dict get $lane_y $lane]
    }
    port_pad IBIAS 0.3 [dict get $lane_y m5]
    port_pad EN 0.3 [dict get $lane_y l10]
    pin VDD m3 [expr {$width / 2.0}] $y_vdd_rail
    pin VSS m3 [expr {$width / 2.0}] $y_vss_rail
}

# ---- run ------------------------------------------------------------------------------------

write_cell bias_mirror
