# OUTPUT, in um throughout
set out build/layout/core.gds
if {[info exists env(CORE_GDS)]} { set out $env(CORE_GDS) }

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
# MOS drawn by the kit's generator as it stands, with its own guard ring (the bulk). Strips 0,
# 2, 4 ... go to net a, strips 1, 3 ... to net b; nf fingers of width wf. Each strip rises on
# Metal3 to its track over the row, the gate falls on Metal3 from its bottom contact.
proc mos {row name type wf l nf x y g a b} {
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
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [expr {$x0 + $k * $pitch}]
        via via2 $xk [expr {$dtop - 0.3}]
        pin S$row [expr {$k % 2 == 0 ? $a : $b}] $xk [expr {$dtop - 0.46}]
    }

    # guard ring: pads at its top left corner
    set xr [expr {$x0 - 0.51}]
    set yr [expr {$dtop + 0.59}]
    rect metal1 [expr {$xr - 0.2}] [expr {$yr - 0.2}] [expr {$xr + 0.2}] [expr {$yr + 0.2}]
    rect metal2 [expr {$xr - 0.2}] [expr {$yr - 0.2}] [expr {$xr + 0.2}] [expr {$yr + 0.6}]
    via via1 $xr $yr
    via via2 $xr [expr {$yr + 0.35}]
    pin S$row [expr {$type eq "nmos" ? "VSS" : "VDD"}] $xr [expr {$yr + 0.19}]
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

# a row of devices, left to right, gap um apart
proc place_row {row y gap devices} {
    set x 0.0
    foreach d $devices {
        set kind [lindex $d 0]
        set args [lrange $d 1 end]
        if {$kind eq "mos"} {
            lassign $args name type wf l nf g a b
            set right [mos $row $name $type $wf $l $nf $x $y $g $a $b]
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
        if {$kind eq "mos"} {
            lassign [lrange $d 1 end] name type wf l nf g a b
            set gnets [list $g]
            set snets [list $a $b [expr {$type eq "nmos" ? "VSS" : "VDD"}]]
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
# Bottom to top: the interleaved R_in/R_cal array, then seven device rows (the sink mirror on four;
# cascodes, switches and OTA load; OTA second stage and comparator NMOS; every PMOS). Each row has
# a band of Metal4 tracks under it for the gates and one over it for sources, drains and guard
# rings, reached by Metal3 risers. A net in more than one band has a vertical Metal5 spine in the
# column right of the rows; the two MIM capacitors sit right of that column.
load core
box 0 0 0 0

# RESISTOR ARRAY
# Position 0 and 41 are dummies, odd positions R_in units, even ones R_cal units. Each string
# runs up one unit and down the next; R_in joins on Metal2 above and below the pads, R_cal on
# Metal3 at the pads, so the two strings cross without touching.
set rpitch 3.0
set rtop 0
set rbot 0
for {set i 0} {$i <= 41} {incr i} {
    set x [expr {$i * $rpitch}]
    box $x 0 $x 0
    magic::gencell sg13g2::rppd rsel_u$i w 2 l 154 bar 0 guard 0
    set bb [placed_box rsel_u$i]
    set rx($i) [expr {([lindex $bb 0] + [lindex $bb 2]) / 2.0}]
    set rtop [expr {[lindex $bb 3] - 0.19}]
    set rbot [expr {[lindex $bb 1] + 0.19}]
}
proc in_link {i1 i2 y ylink} {
    global rx
    rect metal2 [expr {$rx($i1) - 0.15}] $y [expr {$rx($i1) + 0.15}] $ylink
    rect metal2 [expr {$rx($i2) - 0.15}] $y [expr {$rx($i2) + 0.15}] $ylink
    rect metal2 [expr {$rx($i1) - 0.15}] [expr {$ylink - 0.2}] [expr {$rx($i2) + 0.15}] [expr {$ylink + 0.2}]
}
proc cal_link {i1 i2 y} {
    global rx
    via via2 $rx($i1) $y
    via via2 $rx($i2) $y
    rect metal3 [expr {$rx($i1) - 0.3}] [expr {$y - 0.2}] [expr {$rx($i2) + 0.3}] [expr {$y + 0.2}]
}
for {set j 1} {$j < 20} {incr j} {
    set pin_ [expr {2 * $j - 1}]
    set pcal [expr {2 * $j}]
    if {$j % 2 == 1} {
        in_link $pin_ [expr {$pin_ + 2}] $rbot [expr {$rbot - 1.2}]
        cal_link $pcal [expr {$pcal + 2}] $rbot
    } else {
        in_link $pin_ [expr {$pin_ + 2}] $rtop [expr {$rtop + 1.2}]
        cal_link $pcal [expr {$pcal + 2}] $rtop
    }
}
# dummies: both ends on VSS
foreach i {0 41} {
    rect metal2 [expr {$rx($i) - 0.3}] $rbot [expr {$rx($i) + 0.3}] $rtop
}
foreach {i net} {0 VSS 41 VSS 1 VIN 2 VCAL 39 INEND 40 CALEND} {
    via via2 $rx($i) $rtop
    pin SR $net $rx($i) [expr {$rtop - 0.16}]
}
set y [expr {$rtop + 2.6}]
set bandy(SR) [list $y 1]
set y [expr {$y + [band_height SR] + 1.0}]

# DEVICE ROWS
# mos: name, type, finger width, l, fingers, gate, even strips, odd strips
# res: name, w, l, top, bottom
# The sink mirror is XMR and XMO in eighths (one finger 20u x 24u each) on four rows,
# R O O R / O R R O / O R R O / R O O R, a common centroid in both directions, with a dummy
# eighth at each row end. The OTA pair is XM1 and XM2 split in halves, A B B A, and so is the
# comparator's pair.
set rows {
    1 {
        {mos snk_dummy1 nmos 20 24 1 VSS VSS VSS}
        {mos snk_mr1 nmos 20 24 1 IRSNK VSS REFTAP}
        {mos snk_mo1 nmos 20 24 1 IRSNK VSS OUTTAP}
        {mos snk_mo2 nmos 20 24 1 IRSNK VSS OUTTAP}
        {mos snk_mr2 nmos 20 24 1 IRSNK VSS REFTAP}
        {mos snk_dummy2 nmos 20 24 1 VSS VSS VSS}
    }
    2 {
        {mos snk_dummy3 nmos 20 24 1 VSS VSS VSS}
        {mos snk_mo3 nmos 20 24 1 IRSNK VSS OUTTAP}
        {mos snk_mr3 nmos 20 24 1 IRSNK VSS REFTAP}
        {mos snk_mr4 nmos 20 24 1 IRSNK VSS REFTAP}
        {mos snk_mo4 nmos 20 24 1 IRSNK VSS OUTTAP}
        {mos snk_dummy4 nmos 20 24 1 VSS VSS VSS}
    }
    3 {
        {mos snk_dummy5 nmos 20 24 1 VSS VSS VSS}
        {mos snk_mo5 nmos 20 24 1 IRSNK VSS OUTTAP}
        {mos snk_mr5 nmos 20 24 1 IRSNK VSS REFTAP}
        {mos snk_mr6 nmos 20 24 1 IRSNK VSS REFTAP}
        {mos snk_mo6 nmos 20 24 1 IRSNK VSS OUTTAP}
        {mos snk_dummy6 nmos 20 24 1 VSS VSS VSS}
    }
    4 {
        {mos snk_dummy7 nmos 20 24 1 VSS VSS VSS}
        {mos snk_mr7 nmos 20 24 1 IRSNK VSS REFTAP}
        {mos snk_mo7 nmos 20 24 1 IRSNK VSS OUTTAP}
        {mos snk_mo8 nmos 20 24 1 IRSNK VSS OUTTAP}
        {mos snk_mr8 nmos 20 24 1 IRSNK VSS REFTAP}
        {mos snk_dummy8 nmos 20 24 1 VSS VSS VSS}
    }
    5 {
        {mos rsel_min nmos 6 0.45 2 SELB INEND SUM}
        {mos rsel_mcal nmos 6 0.45 2 SEL CALEND SUM}
        {mos snk_mso nmos 8 0.45 1 P SUM COMMON}
        {mos snk_msd nmos 8 0.45 1 PB VDD COMMON}
        {mos snk_moc nmos 5 1 4 VCN COMMON OUTTAP}
        {mos snk_mrc nmos 5 1 4 VCN IRSNK REFTAP}
        {mos ota_m3 nmos 5 2 2 GL VSS D1}
        {mos ota_m4 nmos 5 2 2 GL VSS D2}
        {mos ota_san nmos 2 0.45 1 CHB GA FB}
        {mos ota_sap nmos 2 0.45 1 CH GA VREF}
        {mos ota_sbp nmos 2 0.45 1 CHB GB VREF}
        {mos ota_sbn nmos 2 0.45 1 CH GB FB}
        {mos ota_sl1 nmos 2 0.45 1 CHB GL D1}
        {mos ota_sl2 nmos 2 0.45 1 CH GL D2}
        {mos ota_sx2 nmos 4 0.45 1 CHB X D2}
        {mos ota_sx1 nmos 4 0.45 1 CH X D1}
    }
    6 {
        {mos ota_m6 nmos 5 2 14 X VSS INT}
        {mos inc_m6 nmos 1 1 6 DA VSS O2}
        {mos inc_mda nmos 1 1 9 DA VSS DA}
        {mos inc_mxa nmos 1 1 10 DB VSS DA}
        {mos inc_mxb nmos 1 1 10 DA VSS DB}
        {mos inc_mdb nmos 1 1 9 DB VSS DB}
        {mos inc_m7 nmos 1 1 6 DB VSS PD}
        {mos inc_m10 nmos 1 0.45 1 O2 VSS O3}
        {mos inc_m12 nmos 2 0.45 1 O3 VSS TRIG}
        {res ota_rz 1 7 X CZ}
    }
    7 {
        {mos ota_m8 pmos 5 1 2 IBOTA IBOTA VDD}
        {mos ota_m5 pmos 5 1 4 IBOTA TAIL VDD}
        {mos ota_m1a pmos 5 1 4 GA D1 TAIL}
        {mos ota_m2a pmos 5 1 4 GB D2 TAIL}
        {mos ota_m2b pmos 5 1 4 GB D2 TAIL}
        {mos ota_m1b pmos 5 1 4 GA D1 TAIL}
        {mos ota_m7 pmos 5 1 14 IBOTA INT VDD}
        {mos inc_mb pmos 5 1 2 IBINC IBINC VDD}
        {mos inc_mt pmos 5 1 4 IBINC TAILC VDD}
        {mos inc_maa pmos 5 1 4 VREF DA TAILC}
        {mos inc_mba pmos 5 1 4 INT DB TAILC}
        {mos inc_mbb pmos 5 1 4 INT DB TAILC}
        {mos inc_mab pmos 5 1 4 VREF DA TAILC}
        {mos inc_m8 pmos 4 1 1 PD PD VDD}
        {mos inc_m9 pmos 4 1 1 PD O2 VDD}
        {mos inc_m11 pmos 2 0.4 1 O2 O3 VDD}
        {mos inc_m13 pmos 4 0.4 1 O3 TRIG VDD}
    }
}

set xright [expr {41 * $rpitch + 2.0}]
foreach {r devices} $rows {
    plan $r $devices
    set gtop [expr {$y + [band_height G$r]}]
    set bandy(G$r) [list $gtop 0]
    set base [expr {$gtop + 1.5}]
    set right [place_row $r $base 2.0 $devices]
    set xright [expr {max($xright, $right)}]
    set rowtop $base
    foreach d $devices {
        set bb [placed_box [lindex $d 1]]
        set rowtop [expr {max($rowtop, [lindex $bb 3])}]
    }
    set bandy(S$r) [list [expr {$rowtop + 1.2}] 1]
    set y [expr {$rowtop + 1.2 + [band_height S$r] + 1.0}]
}
set ytop $y

# SPINES
set order {VSS VDD VIN VCAL VREF SEL SELB CH CHB P PB IBOTA IBINC IRSNK VCN TRIG FB INEND CALEND
    GA GB GL D1 D2 X TAIL TAILC DA DB O2 O3 PD COMMON OUTTAP REFTAP CZ SUM INT}
array set nbands {}
foreach band [array names bandnets] {
    foreach net $bandnets($band) { incr nbands($net) }
}
foreach net {CZ SUM INT} { set nbands($net) 9 }
foreach net [array names nbands] {
    if {$nbands($net) > 1 && [lsearch -exact $order $net] < 0} { error "no spine place for $net" }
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
# C_int (5 pF, 57.7 um square) is drawn by the kit's cap_cmim routine directly: the cell
# generator clamps a side at 30 um. The bottom plates (Metal5) join the INT spine on Metal5, the
# top plates (TopMetal1) come down to Metal4 beside the capacitor and run to their spines.
cellname create core_cint
edit core_cint
load core_cint
set p [sg13g2::cap_cmim_defaults]
dict set p w 57.7
dict set p l 57.7
sg13g2::cap_cmim_draw $p
load core
set xcap [expr {$xspine_end + 12.0}]
box $xcap 0 $xcap 0
getcell core_cint
identify cint
set bb_cint [placed_box cint]
box $xcap 66 $xcap 66
magic::gencell sg13g2::cap_cmim ota_cc w 28.3 l 28.3
set bb_cc [placed_box ota_cc]

proc bottom_plate {bb net} {
    global spinex spiney
    set xl [lindex $bb 0]
    set yc [expr {([lindex $bb 1] + [lindex $bb 3]) / 2.0 - 5.0}]
    rect metal5 [expr {$spinex($net) - 0.2}] [expr {$yc - 1.0}] [expr {$xl + 0.5}] [expr {$yc + 1.0}]
    lappend spiney($net) $yc
}
proc top_plate {bb net} {
    global spinex spiney
    set xl [lindex $bb 0]
    set yt [expr {([lindex $bb 1] + [lindex $bb 3]) / 2.0 + 5.0}]
    rect metal6 [expr {$xl - 9.0}] [expr {$yt - 1.0}] [expr {$xl + 4.0}] [expr {$yt + 1.0}]
    rect metal5 [expr {$xl - 9.0}] [expr {$yt - 1.0}] [expr {$xl - 5.0}] [expr {$yt + 1.0}]
    via via5 [expr {$xl - 8.0}] $yt 0.5
    via via4 [expr {$xl - 6.0}] $yt 0.25
    rect metal4 [expr {$spinex($net) - 0.3}] [expr {$yt - 0.4}] [expr {$xl - 5.5}] [expr {$yt + 0.4}]
    via via4 $spinex($net) $yt
    lappend spiney($net) $yt
}
bottom_plate $bb_cint INT
top_plate $bb_cint SUM
bottom_plate $bb_cc INT
top_plate $bb_cc CZ

foreach net [array names spinex] {
    set ys $spiney($net)
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    rect metal5 [expr {$spinex($net) - 0.2}] $y1 [expr {$spinex($net) + 0.2}] $y2
}

# PORTS
set ports {VIN VCAL VREF SEL SELB CH CHB P PB IBOTA IBINC IRSNK VCN TRIG FB SUM INT VDD VSS}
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
puts "core: [box values] written to $out"
# abstract view for the chip's floorplan, beside the GDS
set lef [file rootname $out].lef
lef write $lef -hide
puts "core: abstract written to $lef"
quit -noprompt
