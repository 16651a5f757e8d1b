# The one-shot (spice/oneshot.spice) with its trim DAC (spice/trimdac.spice) and ramp
# comparator (spice/rampcomp.spice), drawn on the kit's device generators in the manner of
# layout/core.tcl: device rows, Metal3 risers, Metal4 track bands, Metal5 spines.

# OUTPUT, in um throughout
set out build/layout/oneshot.gds
if {[info exists env(ONESHOT_GDS)]} { set out $env(ONESHOT_GDS) }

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
# MOS drawn by the kit's generator as it stands, with its own guard ring (the bulk, VDD or VSS
# unless a bulk net is given: the PMOS with a well of their own). Strips 0, 2, 4 ... go to net
# a, strips 1, 3 ... to net b; nf fingers of width wf. Each strip rises on Metal3 to its track
# over the row, the gate falls on Metal3 from its bottom contact. A strip's via sits 0.3 um
# below the finger's top, or at its middle on fingers under 0.6 um and where the generator's
# options (diffcov) keep the contacts to the finger's middle.
proc mos {row name type wf l nf x y g a b bulk {opts {}}} {
    box $x $y $x $y
    # on a finger under 0.6 um the gate contacts cover the gate's middle half only, so that the
    # strips can grow past the finger's ends
    if {$wf < 0.6} { lappend opts polycov 50 viagate 50 }
    magic::gencell sg13g2::sg13_hv_$type $name w $wf l $l nf $nf guard 1 {*}$opts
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
    set ys [expr {max($dtop - 0.3, $cy)}]
    if {[dict exists $opts diffcov]} { set ys $cy }
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [expr {$x0 + $k * $pitch}]
        via via2 $xk $ys
        if {$wf < 0.6} {
            # a strip this short is under Metal1's and Metal2's least area: lengthen it
            rect metal1 [expr {$xk - 0.15}] [expr {$ys - 0.3}] [expr {$xk + 0.15}] [expr {$ys + 0.3}]
            rect metal2 [expr {$xk - 0.15}] [expr {$ys - 0.3}] [expr {$xk + 0.15}] [expr {$ys + 0.3}]
        }
        pin S$row [expr {$k % 2 == 0 ? $a : $b}] $xk [expr {$ys - 0.16}]
    }

    # guard ring: pads at its top left corner
    set xr [expr {$x0 - 0.51}]
    set yr [expr {$dtop + 0.59}]
    rect metal1 [expr {$xr - 0.2}] [expr {$yr - 0.2}] [expr {$xr + 0.2}] [expr {$yr + 0.2}]
    rect metal2 [expr {$xr - 0.2}] [expr {$yr - 0.2}] [expr {$xr + 0.2}] [expr {$yr + 0.6}]
    via via1 $xr $yr
    via via2 $xr [expr {$yr + 0.35}]
    pin S$row $bulk $xr [expr {$yr + 0.19}]
    return [lindex $bb 2]
}

# a device entry: mos name type wf l nf gate a b ?bulk, or - for the rail? ?generator options?
proc bulk_of {d} {
    if {[llength $d] > 9 && [lindex $d 9] ne "-"} { return [lindex $d 9] }
    return [expr {[lindex $d 2] eq "nmos" ? "VSS" : "VDD"}]
}

# a row of devices, left to right, gap um apart
proc place_row {row x y gap devices} {
    foreach d $devices {
        lassign [lrange $d 1 8] name type wf l nf g a b
        set right [mos $row $name $type $wf $l $nf $x $y $g $a $b [bulk_of $d] [lindex $d 10]]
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
        # an empty track beside a first net
        if {[string index $net 0] eq "|"} { incr i; continue }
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
    foreach d $devices {
        lassign [lrange $d 1 8] name type wf l nf g a b
        plan_net G$row $g
        foreach n [list $a $b [bulk_of $d]] { plan_net S$row $n }
    }
    plan_first G$row
    plan_first S$row
}
# the nets that a band takes first, nearest its row, each with an empty track beside it: the
# ramp comparator's first-stage outputs, whose every femtofarad adds to t_d, so that their risers
# stay short and no other track runs next to them
set firstnets {C_DB C_DA}
proc plan_first {band} {
    global bandnets firstnets
    if {![info exists bandnets($band)]} { return }
    set head {}
    foreach net $firstnets {
        if {[lsearch -exact $bandnets($band) $net] >= 0} { lappend head $net "|$net" }
    }
    set tail {}
    foreach net $bandnets($band) { if {[lsearch -exact $head $net] < 0} { lappend tail $net } }
    set bandnets($band) [concat $head $tail]
}
proc plan_net {band net} {
    global bandnets
    if {![info exists bandnets($band)]} { set bandnets($band) {} }
    if {[lsearch -exact $bandnets($band) $net] < 0} { lappend bandnets($band) $net }
}

# TRIM DAC UNIT ARRAY
# Every unit source, and the reference itself, is the same PMOS of w=2u l=10u: the 76 fingers
# of XMREF are drawn as 76 units, joined in parallel. The active array is 8 rows of 20 units
# (156 units and 4 dummies), in a ring of dummy units (gate, drain and source on VDD). A slot
# (r, c) and its mirror through the centre (7 - r, 19 - c) form a pair, and each pair holds two
# units of one current: the 38 pairs nearest the centre are the reference, the 2 pairs at the
# active corners are dummies, and the other 40 pairs, taken in order of their angle about the
# centre, go to the currents interleaved: each current's pairs are spread evenly over that
# order, and the seven segments are offset from one another by a seventh of a half turn. So the
# base, every segment and bits 4, 2 and 1 have their centroid at the array's centre.
# Two units cannot be paired as the netlist stands: bit 3 is one unit, and bit 0 a stack of
# nine. Bit 3 and bit 0's ninth unit share one pair, so bit 3's unit sits off the centre (6.5
# columns and half a row in the map that the log prints) and bit 0's centroid a ninth as far on
# the other side; bit 0's other eight units are in four pairs. Rows and columns are counted in
# slots: the array's rows all stand at one pitch, as do its columns.
# A series stack's units are paired in chain order (first and second, third and fourth ...).
set nrow 8
set ncol 20
set ucenter_r [expr {($nrow - 1) / 2.0}]
set ucenter_c [expr {($ncol - 1) / 2.0}]
# the array's rows stand 20.45 um apart and its columns 14.08 um (the log prints the row middles)
set row_weight [expr {20.45 / 14.08}]
# units of each current, chain order for the stacks: {instance name, drain net, source net}
set chains {
    base {}
    hs {{td_mbasehs1 BASEHS1 VDD} {td_mbasehs2 SBASE BASEHS1}}
    g1 {} g2 {} g3 {} g4 {} g5 {} g6 {} g7 {}
    b4 {{td_mb4u1 S4 VDD} {td_mb4u2 S4 VDD}}
    b2 {{td_mb2s1 B2S1 VDD} {td_mb2s2 S2 B2S1}}
    b1 {{td_mb1s1 B1S1 VDD} {td_mb1s2 B1S2 B1S1} {td_mb1s3 B1S3 B1S2} {td_mb1s4 S1 B1S3}}
    b0 {{td_mb0s1 B0S1 VDD} {td_mb0s2 B0S2 B0S1} {td_mb0s3 B0S3 B0S2} {td_mb0s4 B0S4 B0S3}
        {td_mb0s5 B0S5 B0S4} {td_mb0s6 B0S6 B0S5} {td_mb0s7 B0S7 B0S6} {td_mb0s8 B0S8 B0S7}}
    mix {{td_mb3u1 S3 VDD} {td_mb0s9 S0 B0S8}}
}
array set chain $chains
for {set k 1} {$k <= 32} {incr k} { lappend chain(base) [list td_mbaseu$k SBASE VDD] }
foreach g {1 2 3 4 5 6 7} {
    for {set k 1} {$k <= 4} {incr k} { lappend chain(g$g) [list td_mg${g}u$k G$g VDD] }
}
# each current's pairs spread over the 40 places: ideal places (j + phase) 40 / pairs
set groups {base 0.5 hs 0.25 g1 0.0 g2 0.143 g3 0.286 g4 0.429 g5 0.571 g6 0.714 g7 0.857
    b4 0.75 b2 0.1 b1 0.35 b0 0.6 mix 0.9}
set wanted {}
foreach {grp phase} $groups {
    set npairs [expr {[llength $chain($grp)] / 2}]
    for {set j 0} {$j < $npairs} {incr j} {
        lappend wanted [list [expr {($j + $phase) * 40.0 / $npairs}] $grp $j]
    }
}
set wanted [lsort -real -index 0 $wanted]
# pairs by their lower-half slot, nearest the centre first
set pairs {}
for {set r 0} {$r < $nrow / 2} {incr r} {
    for {set c 0} {$c < $ncol} {incr c} {
        set dr [expr {($r - $ucenter_r) * $row_weight}]
        set dc [expr {$c - $ucenter_c}]
        lappend pairs [list [expr {hypot($dr, $dc)}] [expr {atan2($dr, $dc)}] $r $c]
    }
}
set pairs [lsort -real -index 0 $pairs]
set refpairs [lrange $pairs 0 37]
set currentpairs [lsort -real -index 1 [lrange $pairs 38 77]]
set dummypairs [lrange $pairs 78 79]
array set slot {}
set k 1
foreach p $refpairs {
    lassign $p d a r c
    set slot($r,$c) [list td_mref$k IREF VDD IREF R]
    set slot([expr {$nrow - 1 - $r}],[expr {$ncol - 1 - $c}]) [list td_mref[expr {$k + 1}] IREF VDD IREF R]
    incr k 2
}
foreach p $dummypairs {
    lassign $p d a r c
    set slot($r,$c) {}
    set slot([expr {$nrow - 1 - $r}],[expr {$ncol - 1 - $c}]) {}
}
foreach p $currentpairs w $wanted {
    lassign $p d a r c
    lassign $w place grp j
    foreach {rr cc i} [list $r $c 0 [expr {$nrow - 1 - $r}] [expr {$ncol - 1 - $c}] 1] {
        set unit [lindex $chain($grp) [expr {2 * $j + $i}]]
        set tag [dict get {base B hs H g1 1 g2 2 g3 3 g4 4 g5 5 g6 6 g7 7 b4 e b2 c b1 b b0 a mix d} $grp]
        if {$grp eq "mix"} { set tag [expr {$i == 0 ? "d" : "a"}] }
        set slot($rr,$cc) [concat $unit IREF $tag]
    }
}

# the array's rows, bottom to top, each with a dummy at both ends; a row of dummies below and above
set ndummy 0
proc dummy_unit {} {
    global ndummy
    incr ndummy
    return [list mos td_dummy$ndummy pmos 2 10 1 VDD VDD VDD]
}
set arrayrows {}
set map {}
for {set r -1} {$r <= $nrow} {incr r} {
    set devices [list [dummy_unit]]
    set line ""
    for {set c 0} {$c < $ncol} {incr c} {
        if {$r < 0 || $r >= $nrow || [llength $slot($r,$c)] == 0} {
            lappend devices [dummy_unit]
            append line " ."
            continue
        }
        lassign $slot($r,$c) name d s g tag
        lappend devices [list mos $name pmos 2 10 1 $g $d $s]
        append line " $tag"
    }
    lappend devices [dummy_unit]
    lappend arrayrows $devices
    set map "$line\n$map"
}
puts "oneshot: DAC array, top row first (R reference, B base, H base half-unit stack, 1-7 segments,\n a-e bits 0-4, . dummy):\n$map"

# FLOORPLAN
# Bottom to top: the delay path from C_os to Q, NMOS and PMOS side by side in one row, the ramp
# comparator (its input pair split A B B A) at the row's right end and the latch left of it, so
# that every net of that path stays in the row; then the rest of the one-shot: the P/PB
# steering gates at the left end where P and PB leave the block, the QB inverter, the READY
# delay, the discharge gate drive and the discharge switch at the right end, next to C_os; the
# segment decode's NMOS and PMOS with the output steering's gate drive at their right end; the
# DAC's steering switches with the output pair at the right end; the DAC's cascodes; the unit
# array. Each row has a band of Metal4 tracks under it for the gates and one over it for
# sources, drains and guard rings, reached by Metal3 risers. A net in more than one band has a
# vertical Metal5 spine: over its own row, among its devices, when it stays in one row, or else
# in the column right of the rows. C_os and the READY delay's capacitor sit right of that
# column, the delay capacitor level with the ramp comparator's row and C_os over it, level with
# the next two rows: the ramp's wiring to C_os crosses the spine column only.
# mos: name, type, finger width, l, fingers, gate, even strips, odd strips, bulk if not the rail
# Trim DAC nets: OUT is RAMP and DUMP is VSS one level up; ramp comparator nets carry C_.
set rows {
    1 {
        {mos os_mqp pmos 4 0.4 1 QN Q VDD}
        {mos os_mqn nmos 2 0.45 1 QN Q VSS}
        {mos os_mln3 nmos 2 0.45 1 Q LX VSS}
        {mos os_mln1 nmos 2 0.45 1 RN QN LX}
        {mos os_mln2 nmos 3 0.45 1 TRIG LX LS}
        {mos os_mln4 nmos 3 0.45 1 READY LS VSS}
        {mos os_mlp4 pmos 4 0.4 1 READY LY VDD}
        {mos os_mlp2 pmos 4 0.4 1 TRIG LY VDD}
        {mos os_mlp3 pmos 4 0.4 1 Q QN LY}
        {mos os_mlp1 pmos 2 0.4 1 RN QN VDD}
        {mos os_mrnp pmos 2 0.4 1 R RN VDD}
        {mos os_mrnn nmos 1 0.45 1 R RN VSS}
        {mos rc_m12 nmos 2 0.45 1 C_O4 R VSS}
        {mos rc_m13 pmos 4 0.4 1 C_O4 R VDD}
        {mos rc_m11 pmos 2 0.4 1 C_O3 C_O4 VDD}
        {mos rc_m10 nmos 1 0.45 1 C_O3 C_O4 VSS}
        {mos rc_m8 nmos 1 0.45 1 C_O2 C_O3 VSS}
        {mos rc_m9 pmos 2 0.4 1 C_O2 C_O3 VDD}
        {mos rc_m7 pmos 5 1 8 IB VDD C_O2}
        {mos rc_m6 nmos 6 1 1 C_DB C_O2 VSS}
        {mos rc_mdb nmos 6 1 1 C_DA C_DB VSS}
        {mos rc_mda nmos 6 1 1 C_DA C_DA VSS}
        {mos rc_maa pmos 10 0.5 2 RAMP C_TAIL C_DA C_TAIL {diffcov 30 viadrn 30 viasrc 30}}
        {mos rc_mba pmos 10 0.5 2 VTH C_TAIL C_DB C_TAIL {diffcov 30 viadrn 30 viasrc 30}}
        {mos rc_mbb pmos 10 0.5 2 VTH C_TAIL C_DB C_TAIL {diffcov 30 viadrn 30 viasrc 30}}
        {mos rc_mab pmos 10 0.5 2 RAMP C_TAIL C_DA C_TAIL {diffcov 30 viadrn 30 viasrc 30}}
        {mos rc_mt pmos 5 1 16 IB VDD C_TAIL}
        {mos rc_mb pmos 5 1 2 IB VDD IB}
    }
    2 {
        {mos os_mpn2 nmos 4 0.45 1 PB VSS PX}
        {mos os_mpn1 nmos 4 0.45 1 QB PX P}
        {mos os_mpp1 pmos 4 0.4 1 QB P VPH VPH}
        {mos os_mpp2 pmos 4 0.4 1 PB P VPH VPH}
        {mos os_mbp2 pmos 4 0.4 1 P PB VPH VPH}
        {mos os_mbp1 pmos 4 0.4 1 Q PB VPH VPH}
        {mos os_mbn1 nmos 4 0.45 1 Q PB BX}
        {mos os_mbn2 nmos 4 0.45 1 P BX VSS}
        {mos os_mqbn nmos 1 0.45 1 Q QB VSS}
        {mos os_mqbp pmos 2 0.4 1 Q QB VDD}
        {mos os_mdlp pmos 0.3 10 1 Q DL VDD}
        {mos os_mdln nmos 2 0.45 1 Q DL VSS}
        {mos os_mryn1 nmos 1 0.45 1 DL DLB VSS}
        {mos os_mryp1 pmos 2 0.4 1 DL DLB VDD}
        {mos os_mryp2 pmos 2 0.4 1 DLB READY VDD}
        {mos os_mryn2 nmos 1 0.45 1 DLB READY VSS}
        {mos os_mdisp pmos 2 0.4 1 Q DIS VPH VPH}
        {mos os_mdisn nmos 2 0.45 1 Q DIS VSS}
        {mos os_mdis nmos 5 0.45 2 DIS VSS RAMP}
    }
    3 {
        {mos td_md1na1 nmos 1 0.45 1 T7 ONB1 VSS}
        {mos td_md1na2 nmos 1 0.45 1 T6 ONB1 VSS}
        {mos td_md1na3 nmos 1 0.45 1 T5 ONB1 VSS}
        {mos td_md1nb1 nmos 1 0.45 1 TB7 ON1 D1B1}
        {mos td_md1nb2 nmos 1 0.45 1 TB6 D1B1 D1B2}
        {mos td_md1nb3 nmos 1 0.45 1 TB5 D1B2 VSS}
        {mos td_md2na1 nmos 1 0.45 1 T7 ONB2 VSS}
        {mos td_md2na2 nmos 1 0.45 1 T6 ONB2 VSS}
        {mos td_md2nb1 nmos 1 0.45 1 TB7 ON2 D2B1}
        {mos td_md2nb2 nmos 1 0.45 1 TB6 D2B1 VSS}
        {mos td_md3na1 nmos 1 0.45 1 T7 ONB3 VSS}
        {mos td_md3na2 nmos 1 0.45 1 T6 ONB3 D3A1}
        {mos td_md3na3 nmos 1 0.45 1 T5 D3A1 VSS}
        {mos td_md3nb1 nmos 1 0.45 1 TB7 ON3 D3B2}
        {mos td_md3nb2 nmos 1 0.45 1 TB6 D3B2 VSS}
        {mos td_md3nb3 nmos 1 0.45 1 TB5 D3B2 VSS}
        {mos td_md5na1 nmos 1 0.45 1 T7 ONB5 D5A2}
        {mos td_md5na2 nmos 1 0.45 1 T6 D5A2 VSS}
        {mos td_md5na3 nmos 1 0.45 1 T5 D5A2 VSS}
        {mos td_md5nb1 nmos 1 0.45 1 TB7 ON5 VSS}
        {mos td_md5nb2 nmos 1 0.45 1 TB6 ON5 D5B1}
        {mos td_md5nb3 nmos 1 0.45 1 TB5 D5B1 VSS}
        {mos td_md6na1 nmos 1 0.45 1 T7 ONB6 D6A1}
        {mos td_md6na2 nmos 1 0.45 1 T6 D6A1 VSS}
        {mos td_md6nb1 nmos 1 0.45 1 TB7 ON6 VSS}
        {mos td_md6nb2 nmos 1 0.45 1 TB6 ON6 VSS}
        {mos td_md7na1 nmos 1 0.45 1 T7 ONB7 D7A1}
        {mos td_md7na2 nmos 1 0.45 1 T6 D7A1 D7A2}
        {mos td_md7na3 nmos 1 0.45 1 T5 D7A2 VSS}
        {mos td_md7nb1 nmos 1 0.45 1 TB7 ON7 VSS}
        {mos td_md7nb2 nmos 1 0.45 1 TB6 ON7 VSS}
        {mos td_md7nb3 nmos 1 0.45 1 TB5 ON7 VSS}
        {mos td_mgon1 nmos 1 0.45 1 Q GO VSS}
        {mos td_mgon2 nmos 1 0.45 1 GD GO VSS}
        {mos td_mgdn2 nmos 1 0.45 1 GO GD VSS}
        {mos td_mgdn1 nmos 1 0.45 1 QB GD VSS}
    }
    4 {
        {mos td_md1pa1 pmos 2 0.4 1 T7 D1A1 VDD}
        {mos td_md1pa2 pmos 2 0.4 1 T6 D1A2 D1A1}
        {mos td_md1pa3 pmos 2 0.4 1 T5 ONB1 D1A2}
        {mos td_md1pb1 pmos 2 0.4 1 TB7 ON1 VDD}
        {mos td_md1pb2 pmos 2 0.4 1 TB6 ON1 VDD}
        {mos td_md1pb3 pmos 2 0.4 1 TB5 ON1 VDD}
        {mos td_md2pa1 pmos 2 0.4 1 T7 D2A1 VDD}
        {mos td_md2pa2 pmos 2 0.4 1 T6 ONB2 D2A1}
        {mos td_md2pb1 pmos 2 0.4 1 TB7 ON2 VDD}
        {mos td_md2pb2 pmos 2 0.4 1 TB6 ON2 VDD}
        {mos td_md3pa1 pmos 2 0.4 1 T7 D3A2 VDD}
        {mos td_md3pa2 pmos 2 0.4 1 T6 ONB3 D3A2}
        {mos td_md3pa3 pmos 2 0.4 1 T5 ONB3 D3A2}
        {mos td_md3pb1 pmos 2 0.4 1 TB7 ON3 VDD}
        {mos td_md3pb2 pmos 2 0.4 1 TB6 ON3 D3B1}
        {mos td_md3pb3 pmos 2 0.4 1 TB5 D3B1 VDD}
        {mos td_md5pa1 pmos 2 0.4 1 T7 ONB5 VDD}
        {mos td_md5pa2 pmos 2 0.4 1 T6 ONB5 D5A1}
        {mos td_md5pa3 pmos 2 0.4 1 T5 D5A1 VDD}
        {mos td_md5pb1 pmos 2 0.4 1 TB7 D5B2 VDD}
        {mos td_md5pb2 pmos 2 0.4 1 TB6 ON5 D5B2}
        {mos td_md5pb3 pmos 2 0.4 1 TB5 ON5 D5B2}
        {mos td_md6pa1 pmos 2 0.4 1 T7 ONB6 VDD}
        {mos td_md6pa2 pmos 2 0.4 1 T6 ONB6 VDD}
        {mos td_md6pb1 pmos 2 0.4 1 TB7 D6B1 VDD}
        {mos td_md6pb2 pmos 2 0.4 1 TB6 ON6 D6B1}
        {mos td_md7pa1 pmos 2 0.4 1 T7 ONB7 VDD}
        {mos td_md7pa2 pmos 2 0.4 1 T6 ONB7 VDD}
        {mos td_md7pa3 pmos 2 0.4 1 T5 ONB7 VDD}
        {mos td_md7pb1 pmos 2 0.4 1 TB7 D7B1 VDD}
        {mos td_md7pb2 pmos 2 0.4 1 TB6 D7B2 D7B1}
        {mos td_md7pb3 pmos 2 0.4 1 TB5 ON7 D7B2}
        {mos td_mgop1 pmos 2 0.4 1 Q VPH GOM VPH}
        {mos td_mgop2 pmos 2 0.4 1 GD GOM GO VPH}
        {mos td_mgdp2 pmos 2 0.4 1 GO GDM GD VPH}
        {mos td_mgdp1 pmos 2 0.4 1 QB VPH GDM VPH}
    }
    5 {
        {mos td_mong1 pmos 1 0.4 1 ONB1 SUM CG1}
        {mos td_moffg1 pmos 1 0.4 1 ON1 VSS CG1}
        {mos td_mong2 pmos 1 0.4 1 ONB2 SUM CG2}
        {mos td_moffg2 pmos 1 0.4 1 ON2 VSS CG2}
        {mos td_mong3 pmos 1 0.4 1 ONB3 SUM CG3}
        {mos td_moffg3 pmos 1 0.4 1 ON3 VSS CG3}
        {mos td_mong4 pmos 1 0.4 1 TB7 SUM CG4}
        {mos td_moffg4 pmos 1 0.4 1 T7 VSS CG4}
        {mos td_mong5 pmos 1 0.4 1 ONB5 SUM CG5}
        {mos td_moffg5 pmos 1 0.4 1 ON5 VSS CG5}
        {mos td_mong6 pmos 1 0.4 1 ONB6 SUM CG6}
        {mos td_moffg6 pmos 1 0.4 1 ON6 VSS CG6}
        {mos td_mong7 pmos 1 0.4 1 ONB7 SUM CG7}
        {mos td_moffg7 pmos 1 0.4 1 ON7 VSS CG7}
        {mos td_mon4 pmos 1 0.4 1 TB4 SUM C4}
        {mos td_moff4 pmos 1 0.4 1 T4 VSS C4}
        {mos td_mon3 pmos 1 0.4 1 TB3 SUM C3}
        {mos td_moff3 pmos 1 0.4 1 T3 VSS C3}
        {mos td_mon2 pmos 1 0.4 1 TB2 SUM C2}
        {mos td_moff2 pmos 1 0.4 1 T2 VSS C2}
        {mos td_mon1 pmos 1 0.4 1 TB1 SUM C1}
        {mos td_moff1 pmos 1 0.4 1 T1 VSS C1}
        {mos td_mon0 pmos 1 0.4 1 TB0 SUM C0}
        {mos td_moff0 pmos 1 0.4 1 T0 VSS C0}
        {mos td_mpd pmos 4 0.4 2 GD SUM VSS SUM}
        {mos td_mpo pmos 4 0.4 2 GO SUM RAMP SUM}
    }
    6 {
        {mos td_mcg1 pmos 2 1 2 VCP G1 CG1}
        {mos td_mcg2 pmos 2 1 2 VCP G2 CG2}
        {mos td_mcg3 pmos 2 1 2 VCP G3 CG3}
        {mos td_mcg4 pmos 2 1 2 VCP G4 CG4}
        {mos td_mcbase pmos 2 1 16 VCP SBASE SUM}
        {mos td_mcg5 pmos 2 1 2 VCP G5 CG5}
        {mos td_mcg6 pmos 2 1 2 VCP G6 CG6}
        {mos td_mcg7 pmos 2 1 2 VCP G7 CG7}
        {mos td_mc4 pmos 2 1 1 VCP S4 C4}
        {mos td_mc3 pmos 1 1 1 VCP S3 C3}
        {mos td_mc2 pmos 1 1 1 VCP S2 C2}
        {mos td_mc1 pmos 1 1 1 VCP S1 C1}
        {mos td_mc0 pmos 1 1 1 VCP S0 C0}
    }
}
set r 7
foreach devices $arrayrows {
    lappend rows $r $devices
    incr r
}

# Every row ends at the same right edge, next to the spine column, so that the devices at a
# row's right end have the shortest tracks: the ramp comparator, the discharge switch and the
# output pair of the trim DAC sit there. Each row is measured first in a scratch cell.
load oneshot_scratch
set xright 0.0
foreach {r devices} $rows {
    set width($r) [expr {[place_row M 0.0 [expr {$r * 40.0}] 2.0 $devices] - 2.0}]
    set xright [expr {max($xright, $width($r))}]
}
load oneshot
box 0 0 0 0
# The array's rows all reserve the largest of their bands, so that they stand at one pitch and
# each pair of slots mirrors through one centre.
foreach {r devices} $rows { plan $r $devices }
foreach {r devices} $rows {
    set reserve(G$r) [band_height G$r]
    set reserve(S$r) [band_height S$r]
}
set gmax 0.0
set smax 0.0
foreach {r devices} $rows {
    if {$r < 7} { continue }
    set gmax [expr {max($gmax, $reserve(G$r))}]
    set smax [expr {max($smax, $reserve(S$r))}]
}
foreach {r devices} $rows {
    if {$r < 7} { continue }
    set reserve(G$r) $gmax
    set reserve(S$r) $smax
}
set y 0.0
set rowindex 0
foreach {r devices} $rows {
    set gtop [expr {$y + $reserve(G$r)}]
    set bandy(G$r) [list $gtop 0]
    set base [expr {$gtop + 1.5}]
    place_row $r [expr {$xright - $width($r)}] $base 2.0 $devices
    set rowtop $base
    set rowbot 1e9
    foreach d $devices {
        set bb [placed_box [lindex $d 1]]
        set rowtop [expr {max($rowtop, [lindex $bb 3])}]
        set rowbot [expr {min($rowbot, [lindex $bb 1])}]
    }
    set rowmid($r) [expr {($rowbot + $rowtop) / 2.0}]
    set bandy(S$r) [list [expr {$rowtop + 1.2}] 1]
    set y [expr {$rowtop + 1.2 + $reserve(S$r) + 1.0}]
    set rowof(G$r) $rowindex
    set rowof(S$r) $rowindex
    incr rowindex
}
set ytop $y

# SPINES
# Every net in more than one band has a spine. A net of one row has it over that row, among its
# devices; any other takes a place on a 1 um grid right of the rows, the first place whose
# spines there cover none of its rows, nets of the fewest rows first, so that the nets local to
# a few rows run their tracks to the nearest places. The capacitors' top-plate
# nets reach the rows of their plates' strips; VSS, which takes both bottom plates on Metal5,
# stands right of every other spine.
set capnets {RAMP {1 2} DL {1 2}}
array set rlo {}
array set rhi {}
array set nbands {}
set order {}
foreach band [array names bandnets] {
    if {![info exists rowof($band)]} { continue }
    foreach net $bandnets($band) {
        if {[string index $net 0] eq "|"} { continue }
        incr nbands($net)
        set ri $rowof($band)
        if {![info exists rlo($net)]} { set rlo($net) $ri; set rhi($net) $ri; lappend order $net }
        set rlo($net) [expr {min($rlo($net), $ri)}]
        set rhi($net) [expr {max($rhi($net), $ri)}]
    }
}
foreach {net caprows} $capnets {
    set nbands($net) 9
    foreach r $caprows {
        set rlo($net) [expr {min($rlo($net), $rowof(G$r))}]
        set rhi($net) [expr {max($rhi($net), $rowof(G$r))}]
    }
}
set nbands(VSS) 9
set spans {}
foreach net $order {
    if {$nbands($net) > 1 && $net ne "VSS"} {
        lappend spans [list [expr {$rhi($net) - $rlo($net)}] $net]
    }
}
set spans [lsort -integer -index 0 [lsort -dictionary -index 1 $spans]]
# a net of one row: its spine over the middle of its pins, 1 um clear of the row's other spines
array set rowspines {}
set spans_global {}
foreach sn $spans {
    set net [lindex $sn 1]
    if {[lindex $sn 0] > 0 || [lsearch -exact [dict keys $capnets] $net] >= 0} { lappend spans_global $sn; continue }
    set ri $rlo($net)
    set xs {}
    foreach band [array names rowof] {
        if {$rowof($band) != $ri || ![info exists pins($band)]} { continue }
        foreach p $pins($band) { if {[lindex $p 0] eq $net} { lappend xs [lindex $p 1] } }
    }
    set x [expr {round(([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0)}]
    if {![info exists rowspines($ri)]} { set rowspines($ri) {} }
    for {set k 0} {1} {incr k} {
        set xt [expr {$x + ($k % 2 ? ($k + 1) / 2 : -$k / 2) * 1.0}]
        set free 1
        foreach xo $rowspines($ri) { if {abs($xo - $xt) < 0.99} { set free 0; break } }
        if {$free} { break }
    }
    lappend rowspines($ri) $xt
    set spinex($net) $xt
    set spiney($net) {}
}
set spans $spans_global
array set taken {}
set nslots 0
foreach sn $spans {
    set net [lindex $sn 1]
    for {set k 0} {1} {incr k} {
        set free 1
        if {[info exists taken($k)]} {
            foreach iv $taken($k) {
                if {$rlo($net) <= [lindex $iv 1] && [lindex $iv 0] <= $rhi($net)} { set free 0; break }
            }
        }
        if {$free} { break }
    }
    lappend taken($k) [list $rlo($net) $rhi($net)]
    set spinex($net) [expr {$xright + 3.0 + $k * 1.0}]
    set spiney($net) {}
    set nslots [expr {max($nslots, $k + 1)}]
}
set spinex(VSS) [expr {$xright + 3.0 + $nslots * 1.0}]
set spiney(VSS) {}
set xspine_end [expr {$spinex(VSS) + 1.0}]
puts "oneshot: rows end at $xright um, [expr {$nslots + 1}] spine places; row middles [array get rowmid]"

foreach band [array names bandy] {
    lassign $bandy($band) y0 up
    draw_band $band $y0 $up
}

# CAPACITORS
# C_os (3.83 pF, 50.54 um square) is drawn by the kit's cap_cmim routine directly: the cell
# generator clamps a side at 30 um. Its bottom plate (Metal5) is on VSS, its top plate
# (TopMetal1) on RAMP, as in the schematic; the READY delay's 150 fF likewise on DL. Each top
# plate comes down to Metal4 beside its capacitor and runs to its spine at the height of a
# device row's middle, where no Metal4 track runs: C_os's at the second row's, the delay
# capacitor's at the first row's.
cellname create oneshot_cos
edit oneshot_cos
load oneshot_cos
set p [sg13g2::cap_cmim_defaults]
dict set p w 50.54
dict set p l 50.54
sg13g2::cap_cmim_draw $p
load oneshot
set xcap [expr {$xspine_end + 12.0}]
# C_os level with the second and third rows: its top plate's strip at row 2's middle, 15 um
# under its centre, which leaves room under it for the delay capacitor
set off_cos -15.0
box $xcap 0 $xcap 0
getcell oneshot_cos
identify cos
set bb [placed_box cos]
set shift [expr {$rowmid(2) - $off_cos - ([lindex $bb 1] + [lindex $bb 3]) / 2.0}]
select cell cos
move n [snap $shift]
select clear
set bb_cos [placed_box cos]
# the READY delay's capacitor under C_os, its top plate's strip at row 1's middle
set off_cdl 2.0
box $xcap 0 $xcap 0
magic::gencell sg13g2::cap_cmim os_cdl w 10 l 10
set bb [placed_box os_cdl]
set shift [expr {$rowmid(1) - $off_cdl - ([lindex $bb 1] + [lindex $bb 3]) / 2.0}]
select cell os_cdl
move n [snap $shift]
select clear
set bb_cdl [placed_box os_cdl]

proc bottom_plate {bb net off} {
    global spinex spiney
    set xl [lindex $bb 0]
    set yc [expr {([lindex $bb 1] + [lindex $bb 3]) / 2.0 - $off}]
    rect metal5 [expr {$spinex($net) - 0.2}] [expr {$yc - 1.0}] [expr {$xl + 0.5}] [expr {$yc + 1.0}]
    lappend spiney($net) $yc
}
proc top_plate {bb net off} {
    global spinex spiney
    set xl [lindex $bb 0]
    set yt [expr {([lindex $bb 1] + [lindex $bb 3]) / 2.0 + $off}]
    rect metal6 [expr {$xl - 9.0}] [expr {$yt - 1.0}] [expr {$xl + 4.0}] [expr {$yt + 1.0}]
    rect metal5 [expr {$xl - 9.0}] [expr {$yt - 1.0}] [expr {$xl - 5.0}] [expr {$yt + 1.0}]
    via via5 [expr {$xl - 8.0}] $yt 0.5
    via via4 [expr {$xl - 6.0}] $yt 0.25
    rect metal4 [expr {$spinex($net) - 0.3}] [expr {$yt - 0.4}] [expr {$xl - 5.5}] [expr {$yt + 0.4}]
    via via4 $spinex($net) $yt
    lappend spiney($net) $yt
}
bottom_plate $bb_cos VSS $off_cos
top_plate $bb_cos RAMP $off_cos
bottom_plate $bb_cdl VSS $off_cdl
top_plate $bb_cdl DL $off_cdl

foreach net [array names spinex] {
    set ys $spiney($net)
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    rect metal5 [expr {$spinex($net) - 0.2}] $y1 [expr {$spinex($net) + 0.2}] $y2
}

# PORTS
set ports {TRIG T7 T6 T5 T4 T3 T2 T1 T0 TB7 TB6 TB5 TB4 TB3 TB2 TB1 TB0 VTH IREF IB VCP VPH P PB Q VDD VSS}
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
puts "oneshot: [box values] written to $out"
# abstract view for the chip's floorplan, beside the GDS
set lef [file rootname $out].lef
lef write $lef -hide
puts "oneshot: abstract written to $lef"
quit -noprompt
