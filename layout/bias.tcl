# OUTPUT, in um throughout
set out build/layout/bias.gds
if {[info exists env(BIAS_GDS)]} { set out $env(BIAS_GDS) }

# GRID AND PRIMITIVES
proc snap {v} { return [expr {round($v / 0.005) * 0.005}] }

proc rect {layer x1 y1 x2 y2} {
    box [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

# square via of side 2h centred at x y
proc via {layer x y {h 0.1}} {
    box [snap [expr {$x - $h}]] [snap [expr {$y - $h}]] [snap [expr {$x + $h}]] [snap [expr {$y + $h}]]
    paint $layer
}

proc placed_box {name} {
    select cell $name
    set b [box values]
    select clear
    return $b
}

# PIN BOOKKEEPING
# pins(band) holds {net x yend}: a Metal3 riser from yend to the net's track in that band
array set pins {}
array set bandnets {}
proc pin {band net x yend} {
    global pins bandnets
    lappend pins($band) [list $net $x $yend]
    if {![info exists bandnets($band)]} { set bandnets($band) {} }
    if {[lsearch -exact $bandnets($band) $net] < 0} { lappend bandnets($band) $net }
}

# DEVICES
# MOS drawn by the kit's generator as it stands, with its own guard ring (the bulk: VSS for an
# NMOS, VDD for a PMOS unless a bulk net is given). Strips 0, 2, 4 ... go to net a, strips
# 1, 3 ... to net b; nf fingers of width wf. Each strip rises on Metal3 to its track over the
# row, the gate falls on Metal3 from its bottom contact.
proc bulk_net {type bulk} {
    if {$bulk ne ""} { return $bulk }
    return [expr {$type eq "nmos" ? "VSS" : "VDD"}]
}

proc mos {row name type wf l nf x y g a b {bulk ""}} {
    box $x $y $x $y
    magic::gencell sg13g2::sg13_hv_$type $name w $wf l $l nf $nf guard 1
    set bb [placed_box $name]
    set cx [expr {([lindex $bb 0] + [lindex $bb 2]) / 2.0}]
    set cy [expr {([lindex $bb 1] + [lindex $bb 3]) / 2.0}]
    set pitch [expr {$l + 0.38}]
    set dbot [expr {$cy - $wf / 2.0}]
    set dtop [expr {$cy + $wf / 2.0}]
    set x0 [expr {$cx - $nf * $pitch / 2.0}]

    # gate bar over the bottom gate contacts
    set xg0 [expr {$x0 + $pitch / 2.0}]
    set xgn [expr {$x0 + ($nf - 0.5) * $pitch}]
    if {$nf > 1} { rect metal1 [expr {$xg0 - 0.1}] [expr {$dbot - 0.325}] [expr {$xgn + 0.1}] [expr {$dbot - 0.115}] }
    via via2 $xg0 [expr {$dbot - 0.22}]
    pin G$row $g $xg0 [expr {$dbot - 0.06}]

    # short gates: the generator's gate pads are under Metal2's least area, so lengthen them
    if {$l < 0.6} {
        for {set k 0} {$k < $nf} {incr k} {
            set xg [expr {$xg0 + $k * $pitch}]
            rect metal2 [expr {$xg - 0.115}] [expr {$dtop + 0.075}] [expr {$xg + 0.115}] [expr {$dtop + 0.725}]
            rect metal2 [expr {$xg - 0.115}] [expr {$dbot - 0.725}] [expr {$xg + 0.115}] [expr {$dbot - 0.075}]
        }
    }

    # drain and source strips
    # Under 1 um a finger's strip pads are under Metal1's and Metal2's least area and too short
    # for Via2's end enclosure: Via2 sits at the pad's middle, and an outer strip's pads grow
    # outward, toward the guard ring.
    if {$wf < 1.0 && $nf > 1} { error "$name: fingers under 1 um are drawn single" }
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [expr {$x0 + $k * $pitch}]
        if {$wf < 1.0} {
            via via2 $xk [expr {$dtop - 0.2}]
            set out [expr {$k == 0 ? -1 : 1}]
            rect metal1 [expr {$xk - $out * 0.15}] [expr {$dtop - 0.33}] [expr {$xk + $out * 0.25}] [expr {$dtop - 0.07}]
            rect metal2 [expr {$xk - $out * 0.1}] [expr {$dtop - 0.37}] [expr {$xk + $out * 0.4}] [expr {$dtop - 0.03}]
        } else {
            via via2 $xk [expr {$dtop - 0.3}]
        }
        pin S$row [expr {$k % 2 == 0 ? $a : $b}] $xk [expr {$dtop - 0.46}]
    }

    # guard ring: pads at its top left corner
    set xr [expr {$x0 - 0.51}]
    set yr [expr {$dtop + 0.59}]
    rect metal1 [expr {$xr - 0.2}] [expr {$yr - 0.2}] [expr {$xr + 0.2}] [expr {$yr + 0.2}]
    rect metal2 [expr {$xr - 0.2}] [expr {$yr - 0.2}] [expr {$xr + 0.2}] [expr {$yr + 0.6}]
    via via1 $xr $yr
    via via2 $xr [expr {$yr + 0.35}]
    pin S$row [bulk_net $type $bulk] $xr [expr {$yr + 0.19}]
    return [lindex $bb 2]
}

# rppd unit: top pad net t, bottom pad net b
proc res {row name w l x y t b} {
    box $x $y $x $y
    magic::gencell sg13g2::rppd $name w $w l $l bar 0 guard 0
    set bb [placed_box $name]
    set cx [expr {([lindex $bb 0] + [lindex $bb 2]) / 2.0}]
    set yt [expr {[lindex $bb 3] - 0.19}]
    set yb [expr {[lindex $bb 1] + 0.19}]
    via via2 $cx $yt
    via via2 $cx $yb
    pin S$row $t $cx [expr {$yt - 0.16}]
    pin G$row $b $cx [expr {$yb + 0.16}]
    return [lindex $bb 2]
}

# a row of devices, left to right, gap um apart; {skip d} leaves d um more
proc place_row {row y gap devices} {
    set x 0.0
    foreach d $devices {
        set kind [lindex $d 0]
        set args [lrange $d 1 end]
        if {$kind eq "skip"} {
            set x [expr {$x + [lindex $args 0]}]
            continue
        }
        if {$kind eq "mos"} {
            lassign $args name type wf l nf g a b bulk
            set right [mos $row $name $type $wf $l $nf $x $y $g $a $b $bulk]
        } else {
            lassign $args name w l t b
            set right [res $row $name $w $l $x $y $t $b]
        }
        set x [expr {$right + $gap}]
    }
    return $x
}

# TRACKS AND SPINES
set pitch_track 0.8
array set spinex {}
array set spiney {}

# tracks of one band, from y0 upward (up 1) or downward (up 0), in the order nets first appear
proc draw_band {band y0 up} {
    global pins bandnets pitch_track spinex spiney trackpos
    if {![info exists bandnets($band)]} { return $y0 }
    set i 0
    foreach net $bandnets($band) {
        set ty [expr {$up ? $y0 + $i * $pitch_track : $y0 - $i * $pitch_track}]
        set xs {}
        foreach p $pins($band) {
            lassign $p n x yend
            if {$n ne $net} { continue }
            lappend xs $x
            if {$up} { rect metal3 [expr {$x - 0.1}] $yend [expr {$x + 0.1}] [expr {$ty + 0.2}]
            } else { rect metal3 [expr {$x - 0.1}] $yend [expr {$x + 0.1}] [expr {$ty - 0.2}] }
            via via3 $x $ty
        }
        if {[info exists spinex($net)]} {
            lappend xs $spinex($net)
            via via4 $spinex($net) $ty
            lappend spiney($net) $ty
        }
        set xmin [tcl::mathfunc::min {*}$xs]
        set xmax [tcl::mathfunc::max {*}$xs]
        rect metal4 [expr {$xmin - 0.3}] [expr {$ty - 0.2}] [expr {$xmax + 0.3}] [expr {$ty + 0.2}]
        if {![info exists trackpos($net)]} { set trackpos($net) [list $xmin $ty] }
        incr i
    }
    return [expr {$up ? $y0 + $i * $pitch_track : $y0 - $i * $pitch_track}]
}

proc band_height {band} {
    global bandnets pitch_track
    if {![info exists bandnets($band)]} { return 0 }
    return [expr {[llength $bandnets($band)] * $pitch_track}]
}

# band nets of a row's devices, in the order the device procs register them
proc plan {row devices} {
    global bandnets
    foreach d $devices {
        set kind [lindex $d 0]
        if {$kind eq "skip"} { continue }
        if {$kind eq "mos"} {
            lassign [lrange $d 1 end] name type wf l nf g a b bulk
            set gnets [list $g]
            set snets [list $a $b [bulk_net $type $bulk]]
        } else {
            lassign [lrange $d 1 end] name w l t b
            set gnets [list $b]
            set snets [list $t]
        }
        foreach n $gnets { plan_net G$row $n }
        foreach n $snets { plan_net S$row $n }
    }
}
proc plan_net {band net} {
    global bandnets
    if {![info exists bandnets($band)]} { set bandnets($band) {} }
    if {[lsearch -exact $bandnets($band) $net] < 0} { lappend bandnets($band) $net }
}

# FLOORPLAN
# The closed cell `bias` of spice/bias.spice: its amplifier's feedback gate is drawn on RTOP.
# Bottom to top: one row of rppd units (R_B and the three floor strings), two rows of the NMOS
# reference with its four pulled outputs, a row of the other long NMOS with the amplifier's
# load, a row of NMOS cascodes and small NMOS, a row of PMOS cascodes and small PMOS, the PMOS
# reference with its outputs, and the PMOS half units with the amplifier's pair. Each row has a
# band of Metal4 tracks under it for the gates and one over it for sources, drains and guard
# rings, reached by Metal3 risers. A net in more than one band has a vertical Metal5 spine in
# the column right of the rows. The five MIM capacitors stand in a row right of the resistors,
# each plate reached from its spine by a Metal4 track of its own under them.
load bias
box 0 0 0 0

# DEVICE ROWS
# mos: name, type, finger width, l, fingers, gate, even strips, odd strips[, bulk]
# res: name, w, l, top, bottom
# skip: extra space in um
# Every schematic device with ng fingers of w/ng is drawn with the same finger width; a device
# drawn in halves has ng/2 fingers a half, and LVS merges the parallel halves. The load XM3/XM4,
# one 6 um finger each in the schematic, is drawn in halves of one 3 um finger.
#
# Row 0: R_B's four 1u x 77u units in a row with a dummy at each end, then the floor strings of
# VCN (3 units), VCP (4) and VPH (5), the same unit, and a dummy at the far end. Each string
# runs down one unit and up the next, so its inner nodes stay in one band.
# Rows 1 and 2: the NMOS reference XMN (N) and its pulled outputs XMOA..XMOD (A..D) in halves,
# N A B C D over D C B A N: every device's two halves sit point-symmetric about the array's
# centre, a common centroid in both directions; a dummy at each row end.
# Row 3: the amplifier's load XM3/XM4 in halves, A B B A between dummies; the VCP leg's sink,
# the VPH follower's load and the follower XM0.
# Row 4: the NMOS cascodes (reference, then A..D: VCN, VPH and PGATE levels), the VCN replica,
# the VPH replicas and follower, the start-up devices XMS2..XMS4.
# Row 5: the PMOS cascodes, the VCP replica, the start-up pull-up XMS1 and the level-shift
# follower XMLF in its own well at DRIVE, set apart from the VDD wells.
# Row 6: the PMOS reference XMP0 (P) with its pushed output XMPS (S) and the NMOS reference's
# feeder XMPN (F) in halves, P S F F S P between dummies.
# Row 7: the PMOS half units (tail, level shift, VCN leg, VPH leg) and the amplifier's pair
# XM1/XM2 in halves, A B B A between dummies.
set rows {
    0 {
        {res rb_dummy1 1 77 VSS VSS}
        {res rb_u1 1 77 RTOP RB1}
        {res rb_u2 1 77 RB2 RB1}
        {res rb_u3 1 77 RB2 RB3}
        {res rb_u4 1 77 VSS RB3}
        {res rb_dummy2 1 77 VSS VSS}
        {res rcn_u1 1 77 CNFLOOR CN1}
        {res rcn_u2 1 77 CN2 CN1}
        {res rcn_u3 1 77 CN2 VSS}
        {res rcp_u1 1 77 VDD CP1}
        {res rcp_u2 1 77 CP2 CP1}
        {res rcp_u3 1 77 CP2 CP3}
        {res rcp_u4 1 77 CPFLOOR CP3}
        {res rph_u1 1 77 PHFLOOR PH1}
        {res rph_u2 1 77 PH2 PH1}
        {res rph_u3 1 77 PH2 PH3}
        {res rph_u4 1 77 PH4 PH3}
        {res rph_u5 1 77 PH4 VSS}
        {res r_dummy3 1 77 VSS VSS}
    }
    1 {
        {mos nref_dummy1 nmos 10 12 1 VSS VSS VSS}
        {mos mn_1 nmos 10 12 4 NGATE VSS NTAP}
        {mos moa_1 nmos 10 12 4 NGATE VSS TAPA}
        {mos mob_1 nmos 10 12 4 NGATE VSS TAPB}
        {mos moc_1 nmos 10 12 4 NGATE VSS TAPC}
        {mos mod_1 nmos 10 12 4 NGATE VSS TAPD}
        {mos nref_dummy2 nmos 10 12 1 VSS VSS VSS}
    }
    2 {
        {mos nref_dummy3 nmos 10 12 1 VSS VSS VSS}
        {mos mod_2 nmos 10 12 4 NGATE VSS TAPD}
        {mos moc_2 nmos 10 12 4 NGATE VSS TAPC}
        {mos mob_2 nmos 10 12 4 NGATE VSS TAPB}
        {mos moa_2 nmos 10 12 4 NGATE VSS TAPA}
        {mos mn_2 nmos 10 12 4 NGATE VSS NTAP}
        {mos nref_dummy4 nmos 10 12 1 VSS VSS VSS}
    }
    3 {
        {mos load_dummy1 nmos 3 12 1 VSS VSS VSS}
        {mos m3_1 nmos 3 12 1 DIODE VSS DIODE}
        {mos m4_1 nmos 3 12 1 DIODE VSS AOUT}
        {mos m4_2 nmos 3 12 1 DIODE VSS AOUT}
        {mos m3_2 nmos 3 12 1 DIODE VSS DIODE}
        {mos load_dummy2 nmos 3 12 1 VSS VSS VSS}
        {mos mcpn nmos 10 12 4 NGATE VSS VCP}
        {mos mfl nmos 5.5 12 8 NGATE VSS VPH}
        {mos m0 nmos 10 4 8 DRIVE RTOP PGATE}
    }
    4 {
        {mos mnc nmos 5 1 4 VCN NTAP NGATE}
        {mos moac nmos 5 1 4 VCN TAPA MIDA}
        {mos mobc nmos 5 1 4 VCN TAPB MIDB}
        {mos mocc nmos 5 1 4 VCN TAPC MIDC}
        {mos modc nmos 5 1 4 VCN TAPD MIDD}
        {mos moah nmos 5 1 4 VPH MIDA TOPA}
        {mos mobh nmos 5 1 4 VPH MIDB TOPB}
        {mos moch nmos 5 1 4 VPH MIDC TOPC}
        {mos modh nmos 5 1 4 VPH MIDD TOPD}
        {mos moat nmos 5 1 4 PGATE TOPA IBOTA}
        {mos mobt nmos 5 1 4 PGATE TOPB IBINC}
        {mos moct nmos 5 1 4 PGATE TOPC IBRC}
        {mos modt nmos 5 1 4 PGATE TOPD IRDAC}
        {mos mcn nmos 5 1 2 VCN CNFLOOR VCN}
        {mos mfr nmos 5 0.5 2 PHGATE PHRAW PHGATE}
        {mos msr nmos 4.4 0.45 1 PHRAW PHFLOOR PHRAW}
        {mos mf nmos 5 0.5 2 PHGATE VPH VDD}
        {mos ms2 nmos 2 1 1 NGATE VSS KICK}
        {mos ms3 nmos 0.4 4 1 KICK VSS PGATE}
        {mos ms4 nmos 0.4 4 1 KICK VSS VCP}
    }
    5 {
        {mos mpc0 pmos 5 1 4 VCP PTAP PGATE}
        {mos mpsc pmos 5 1 4 VCP PS IRSNK}
        {mos mpnc pmos 5 1 4 VCP PN NGATE}
        {mos mpvc pmos 5 1 2 VCP PV VCN}
        {mos mcp pmos 5 1 2 VCP CPFLOOR VCP}
        {mos ms1 pmos 0.4 80 1 VSS VDD KICK}
        {skip 4.0}
        {mos mlf pmos 4 2 1 AOUT DRIVE VSS DRIVE}
    }
    6 {
        {mos pref_dummy1 pmos 10 10 1 VDD VDD VDD}
        {mos mp0_1 pmos 10 10 4 PGATE VDD PTAP}
        {mos mps_1 pmos 10 10 4 PGATE VDD PS}
        {mos mpn_1 pmos 10 10 4 PGATE VDD PN}
        {mos mpn_2 pmos 10 10 4 PGATE VDD PN}
        {mos mps_2 pmos 10 10 4 PGATE VDD PS}
        {mos mp0_2 pmos 10 10 4 PGATE VDD PTAP}
        {mos pref_dummy2 pmos 10 10 1 VDD VDD VDD}
    }
    7 {
        {mos mt pmos 10 10 4 PGATE VDD TAIL}
        {mos mls pmos 10 10 4 PGATE VDD DRIVE}
        {mos mpv pmos 10 10 4 PGATE VDD PV}
        {mos mph pmos 5.5 10 8 PGATE VDD PHGATE}
        {mos pair_dummy1 pmos 8 8 1 VDD VDD VDD}
        {mos m1_1 pmos 8 8 1 VREF TAIL DIODE}
        {mos m2_1 pmos 8 8 1 RTOP TAIL AOUT}
        {mos m2_2 pmos 8 8 1 RTOP TAIL AOUT}
        {mos m1_2 pmos 8 8 1 VREF TAIL DIODE}
        {mos pair_dummy2 pmos 8 8 1 VDD VDD VDD}
    }
}

set y 0.0
set xright 0.0
foreach {r devices} $rows {
    plan $r $devices
    set gtop [expr {$y + [band_height G$r]}]
    set bandy(G$r) [list $gtop 0]
    set base [expr {$gtop + 1.5}]
    set right [place_row $r $base 2.0 $devices]
    set rowbase($r) $base
    set rowright($r) $right
    set xright [expr {max($xright, $right)}]
    set rowtop $base
    foreach d $devices {
        if {[lindex $d 0] eq "skip"} { continue }
        set bb [placed_box [lindex $d 1]]
        set rowtop [expr {max($rowtop, [lindex $bb 3])}]
    }
    set rowtops($r) $rowtop
    set bandy(S$r) [list [expr {$rowtop + 1.2}] 1]
    set y [expr {$rowtop + 1.2 + [band_height S$r] + 1.0}]
}
set ytop $y

# SPINES
# Ports first, in the cell's port order, then every other net that needs one, by name. The
# capacitors' nets get one even where they have a single band: their plates are reached from it.
set ports {VREF IBOTA IBINC IBRC IRDAC IRSNK VCN VCP VPH VDD VSS}
set capnets {AOUT KICK VCN VCP VPH VDD VSS}
array set nbands {}
foreach band [array names bandnets] {
    foreach net $bandnets($band) { incr nbands($net) }
}
foreach net $capnets { set nbands($net) 9 }
set order $ports
foreach net [lsort [array names nbands]] {
    if {[lsearch -exact $order $net] < 0} { lappend order $net }
}
set xs [expr {$xright + 3.0}]
foreach net $order {
    if {[info exists nbands($net)] && $nbands($net) > 1} {
        set spinex($net) $xs
        set spiney($net) {}
        set xs [expr {$xs + 1.0}]
    }
}
set xspine_end $xs

foreach band [array names bandy] {
    lassign $bandy($band) y0 up
    draw_band $band $y0 $up
}

# CAPACITORS
# Drawn by the kit's cap_cmim routine directly, each in a cell of its own (the cell generator
# clamps a side at 30 um); PLUS, the first node in the schematic, is the top plate (TopMetal1),
# the bottom plate is Metal5. Side: XCD 2 pF 36.5 um, XCKICK 50 fF 6 um, XCCN and XCCP 0.5 pF
# 18 um, XCPH 5 pF 57.7 um. They stand right of the resistor row, within its height, and their
# Metal4 tracks run under them, one a plate, from the net's spine to the plate: a bottom plate
# rises on Metal5, a top plate on Metal5 to a TopVia1 under the capacitor and then on TopMetal1
# into the plate. The device rows' tracks and the spines keep out of that corner.
set caps {
    cd 36.5 AOUT VSS
    cckick 6 VDD KICK
    cccn 18 VCN VSS
    cccp 18 VCP VDD
    ccph 57.7 VPH VSS
}
set ncaps [expr {[llength $caps] / 4}]
set ycaptrack [expr {$rowbase(0) + 1.0}]
set ycap [expr {$ycaptrack + 2 * $ncaps * $pitch_track + 6.0}]
set xcap [expr {$rowright(0) + 8.0}]
set k 0
foreach {cname side top bottom} $caps {
    cellname create bias_$cname
    edit bias_$cname
    load bias_$cname
    set p [sg13g2::cap_cmim_defaults]
    dict set p w $side
    dict set p l $side
    sg13g2::cap_cmim_draw $p
    load bias
    box $xcap $ycap $xcap $ycap
    getcell bias_$cname
    identify $cname
    select cell $cname
    move to $xcap $ycap
    select clear
    set bb [placed_box $cname]
    lassign $bb bx1 by1 bx2 by2

    # bottom plate: Metal5 up from its track into the plate's Metal5 near the left edge
    set ty [expr {$ycaptrack + $k * $pitch_track}]
    set xb [expr {$bx1 + 1.0}]
    via via4 $xb $ty
    rect metal5 [expr {$xb - 0.3}] [expr {$ty - 0.2}] [expr {$xb + 0.3}] [expr {$by1 + 1.0}]
    rect metal4 [expr {$xb - 0.3}] [expr {$ty - 0.2}] [expr {$spinex($bottom) + 0.3}] [expr {$ty + 0.2}]
    via via4 $spinex($bottom) $ty
    lappend spiney($bottom) $ty
    incr k

    # top plate: Metal5 up from its track to a TopVia1 3 um under the plate's Metal5, TopMetal1
    # from there into the plate
    set ty [expr {$ycaptrack + $k * $pitch_track}]
    set xt [expr {($bx1 + $bx2) / 2.0}]
    set yv [expr {$by1 - 3.0}]
    via via4 $xt $ty
    rect metal5 [expr {$xt - 0.3}] [expr {$ty - 0.2}] [expr {$xt + 0.3}] $yv
    rect metal5 [expr {$xt - 0.7}] [expr {$yv - 0.7}] [expr {$xt + 0.7}] [expr {$yv + 0.7}]
    via via5 $xt $yv 0.5
    rect metal6 [expr {$xt - 1.0}] [expr {$yv - 1.0}] [expr {$xt + 1.0}] [expr {$by1 + 3.0}]
    rect metal4 [expr {$xt - 0.3}] [expr {$ty - 0.2}] [expr {$spinex($top) + 0.3}] [expr {$ty + 0.2}]
    via via4 $spinex($top) $ty
    lappend spiney($top) $ty
    incr k

    set xcap [expr {$bx2 + 6.0}]
    if {$bx2 > $xright || $by2 > $rowtops(0)} { error "capacitor $cname leaves the corner right of the resistors" }
}

foreach net [array names spinex] {
    set ys $spiney($net)
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    rect metal5 [expr {$spinex($net) - 0.2}] $y1 [expr {$spinex($net) + 0.2}] $y2
}

# PORTS
set index 1
foreach net $ports {
    lassign $trackpos($net) x ty
    box [snap $x] [snap $ty] [snap $x] [snap $ty]
    label $net c metal4
    port make $index
    incr index
}

select top cell
file mkdir [file dirname $out]
gds write $out
puts "bias: [box values] written to $out"
# abstract view for the chip's floorplan, beside the GDS
set lef [file rootname $out].lef
lef write $lef -hide
puts "bias: abstract written to $lef"
quit -noprompt
