# pepdbl_core in magic: rf_gm, quad and if_load, mirror-symmetric about x = 0 (p left, n right)
# make layout runs it from the project root; it writes build/layout/pepdbl_core.magic.gds

# sizes, as in build/cells/{rf_gm,quad,if_load}.spice (um)
set gm_w 80;   set gm_l 0.13; set gm_ng 16 ;# xmp, xmn
set sw_w 40;   set sw_l 0.13; set sw_ng 8  ;# xmap xmbp xmsp xman xmbn xmsn
set ld_w 200;  set ld_l 0.5;  set ld_ng 40 ;# xmlp, xmln
set rt_w 2;    set rt_l 13.07              ;# xrtp, xrtn rsil
set rb_w 0.5;  set rb_l 20                 ;# xrbp, xrbn rppd
set rl_w 1;    set rl_l 4.7                ;# xrp, xrn rppd
set cb_w 30;   set cb_l 30                 ;# xcb  vbrf decoupling
set cq_w 12;   set cq_l 12                 ;# xcdq vgq to vss
set cr_w 30;   set cr_l 30                 ;# xcdr vref to vgq
set cc_w 32;   set cc_l 32                 ;# xccp, xccn lo coupling, bottom plate on lop, lon

# bleed sources and if caps; 0 leaves them out
set bleed 1; set bl_w 24; set bl_l 0.5; set bl_ng 8  ;# pmos from vdd on dp, dn, gate vbld
set ifcap 1; set ci_w 24;   set ci_l 24            ;# cmim from ifp, ifn to vdd

# fingers per drawn unit; the quad has four units a device
set gm_nf 2
set sw_nf [expr {$sw_ng / 4}]
set ld_nf 4
set bl_nf 2
# staggered contacts: even columns on the half away from the gates, odd ones on the gates'
# half, which keeps dp and dn off their neighbours' metal1 (43 fF each with full contacts)
set gm_stagger 1
set sw_stagger 1
set ld_stagger 0

set out build/layout/pepdbl_core.magic.gds

# helpers, all in um on the 5 nm grid
proc g {v} {format %.3f [expr {round($v * 200.0) / 200.0}]}
proc rect {layer x1 y1 x2 y2} {
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}
# contacts and vias are painted last, over finished metal
set cuts {}
proc cut {layer x1 y1 x2 y2} {lappend ::cuts [list $layer $x1 $y1 $x2 $y2]}
proc cutbox {layer x y h} {
    set x [g $x]; set y [g $y]
    cut $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
proc label_at {text layer x y} {
    box values [g $x]um [g $y]um [g $x]um [g $y]um
    label $text c $layer
}
set metal {m1 m2 m3 m4 m5 m6}
# a via stack at x y from metal lo to hi (1 = metal1, 6 = topmetal1), pads on every level between
# wide: four cuts; flat: two cuts side by side, on a 0.4 um track
proc stack {x y lo hi {wide 0}} {
    set h [expr {$wide == 1 ? 0.31 : 0.1}]
    if {$wide == 2} {
        for {set k $lo} {$k < $hi} {incr k} {
            cut via$k [expr {$x - 0.31}] [expr {$y - 0.1}] [expr {$x + 0.31}] [expr {$y + 0.1}]
            foreach m [list $k [expr {$k + 1}]] {
                rect [lindex $::metal [expr {$m - 1}]] [expr {$x - 0.42}] [expr {$y - 0.2}] [expr {$x + 0.42}] [expr {$y + 0.2}]
            }
        }
        return
    }
    for {set k $lo} {$k < $hi} {incr k} {
        if {$k == 5} {
            cutbox via5 $x $y 0.31
            rect m5 [expr {$x - 0.41}] [expr {$y - 0.41}] [expr {$x + 0.41}] [expr {$y + 0.41}]
            rect m6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
            continue
        }
        cutbox via$k $x $y $h
        foreach m [list $k [expr {$k + 1}]] {
            if {$m == 1 && $lo == 1} continue
            set p [expr {$h + 0.11}]
            rect [lindex $::metal [expr {$m - 1}]] [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
        }
    }
}
proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [g $x] [g $y]
}
# substrate or well tie strip
proc tap {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {set d psd; set c psc} else {set d nsd; set c nsc}
    rect $d $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    cut $c [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
}
proc ring {kind x1 y1 x2 y2 w} {
    tap $kind $x1 $y1 $x2 [expr {$y1 + $w}]
    tap $kind $x1 [expr {$y2 - $w}] $x2 $y2
    tap $kind $x1 $y1 [expr {$x1 + $w}] $y2
    tap $kind [expr {$x2 - $w}] $y1 $x2 $y2
}

units microns
snap internal
cellname create pepdbl_core

# device cells from the kit's generators
array set made {}
proc mos {kind w l nf side stagger} {
    set key $kind/$w/$l/$nf/$side/$stagger
    if {![info exists ::made($key)]} {
        set cell [magic::gencell_makecell sg13g2::sg13_lv_$kind w $w l $l nf $nf \
            guard 0 gate_ring 0 conn_gates 1 doports 0 viasrc 0 viadrn 0 viagate 0 \
            topc [expr {$side eq "top"}] botc [expr {$side eq "bottom"}]]
        if {$stagger} {
            # the generator centres the fingers at y = s
            set s [expr {$side eq "top" ? -0.095 : 0.095}]
            set dir [expr {$side eq "top" ? 1 : -1}]
            set pf [expr {$l + 0.38}]
            set d [string index $kind 0]diff
            load $cell
            for {set j 0} {$j <= $nf} {incr j} {
                set xc [expr {($j - $nf / 2.0) * $pf}]
                if {$j % 2} {set y1 [expr {$s - $dir * 0.2}]; set y2 [expr {$s - $dir * ($w / 2.0 + 0.1)}]} \
                else {set y1 [expr {$s + $dir * 0.2}]; set y2 [expr {$s + $dir * ($w / 2.0 + 0.1)}]}
                box values [g [expr {$xc - 0.14}]]um [g [expr {min($y1, $y2)}]]um [g [expr {$xc + 0.14}]]um [g [expr {max($y1, $y2)}]]um
                erase ${d}c
                erase m1
                box values [g [expr {$xc - 0.14}]]um [g [expr {max(min($y1, $y2), $s - $w / 2.0)}]]um [g [expr {$xc + 0.14}]]um [g [expr {min(max($y1, $y2), $s + $w / 2.0)}]]um
                paint $d
            }
            load pepdbl_core
        }
        set ::made($key) $cell
    }
    return $::made($key)
}
proc res {kind w l} {
    return [magic::gencell_makecell sg13g2::$kind w $w l $l guard 0 bar 0 vias 0 doports 0]
}
proc mim {w l} {
    return [magic::gencell_makecell sg13g2::cap_cmim w $w l $l doports 0]
}
load pepdbl_core

# track registry: name -> y x_min x_max width
array set track {}
proc use {name x} {
    lassign $::track($name) y lo hi w
    if {$lo eq "" || $x < $lo} {set lo $x}
    if {$hi eq "" || $x > $hi} {set hi $x}
    set ::track($name) [list $y $lo $hi $w]
}
proc newtrack {name y {w 0.6}} {set ::track($name) [list [g $y] {} {} $w]}
proc reach {name x} {use $name $x}

# one row of units, each {outer inner gate} (even columns, odd columns, gate);
# gates contacted on side (top, bottom), rail columns run to the tie strip at y_rail,
# the others drop a via to their row track, gates a stub to their channel track
proc row {prefix kind w l nf stagger pitch yd0 side rail y_rail units {stub 0}} {
    set n [llength $units]
    set pf [expr {$l + 0.38}]
    set s [expr {$side eq "top" ? -0.095 : 0.095}]
    set yc [expr {$yd0 + $w / 2.0 - $s}]
    set yd1 [expr {$yd0 + $w}]
    set cell [mos $kind $w $l $nf $side $stagger]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $units $i] outer inner gate
        set x [expr {($i - ($n - 1) / 2.0) * $pitch}]
        place $cell $x $yc
        for {set j 0} {$j <= $nf} {incr j} {
            set xc [expr {$x + ($j - $nf / 2.0) * $pf}]
            set net [expr {$j % 2 ? $inner : $outer}]
            if {$net eq $rail} {
                rect m1 [expr {$xc - 0.13}] $y_rail [expr {$xc + 0.13}] [expr {$yd0 + $w / 2.0}]
            } else {
                # a prefix pair names the left and the right half's tracks
                set t [lindex $prefix [expr {$x > 0 && [llength $prefix] > 1}]]$net
                lassign $::track($t) yt
                rect m2 [expr {$xc - 0.25}] [expr {$yt - 0.15}] [expr {$xc + 0.25}] [expr {$yt + 0.15}]
                cutbox via1 $xc $yt 0.1
                cutbox via2 $xc $yt 0.1
                use $t $xc
            }
        }
        # gate: pad on the contact bar, then a stub to the channel track
        set dir [expr {$side eq "top" ? 1 : -1}]
        set ybar [expr {$side eq "top" ? $yd1 : $yd0}]
        if {$gate eq $rail} {
            set xc [expr {$x - $nf / 2.0 * $pf}]
            rect m1 [expr {$xc - 0.13}] [expr {$yd0 + $w / 2.0}] [expr {$xc + 0.13}] [expr {$ybar + $dir * 0.3}]
            continue
        }
        set xo [expr {$x + ($x < 0 ? -$stub : $stub)}]
        set yv [expr {$ybar + $dir * 0.35}]
        rect m1 [expr {$xo - 0.15}] [expr {$ybar + $dir * 0.14}] [expr {$xo + 0.15}] [expr {$ybar + $dir * 0.56}]
        lassign $::track($gate) yt
        rect m2 [expr {$xo - 0.15}] [expr {min($yv, $yt) - 0.25}] [expr {$xo + 0.15}] [expr {max($yv, $yt) + 0.25}]
        cutbox via1 $xo $yv 0.1
        cutbox via2 $xo $yt 0.1
        use $gate $xo
    }
}
# a row's tracks: those of the odd columns on the gates' half of the fingers, of the even
# columns on the other half (or all spread over the fingers where the contacts are not staggered)
proc rowtracks {prefix yd0 w side odd even {stagger 1}} {
    set mid [expr {$yd0 + $w / 2.0}]
    set dir [expr {$side eq "top" ? 1 : -1}]
    if {!$stagger} {
        set nets [concat $odd $even]
        set n [llength $nets]
        for {set k 0} {$k < $n} {incr k} {
            newtrack $prefix[lindex $nets $k] [expr {$yd0 + $w * ($k + 0.5) / $n}] 0.4
        }
        return
    }
    # first named nearest the middle, the rest spread to the fingers' end
    foreach nets [list $odd $even] sign [list $dir [expr {-$dir}]] {
        set n [llength $nets]
        for {set k 0} {$k < $n} {incr k} {
            set f [expr {$n > 1 ? $k / ($n - 1.0) : 0.5}]
            newtrack $prefix[lindex $nets $k] [expr {$mid + $sign * (0.45 + ($w / 2.0 - 0.77) * $f)}] 0.3
        }
    }
}
proc unitwidth {nf l} {return [expr {$nf * ($l + 0.38) + 0.3}]}
proc pitch {nf l} {return [expr {[unitwidth $nf $l] + 0.5}]}

# unit orders: a and b of a pair on one centroid, and mirror images of each other
proc pairrow {n a b} {
    set left {}
    for {set k 0} {$k < $n} {incr k} {lappend left [expr {$k % 4 == 0 || $k % 4 == 3 ? $a : $b}]}
    set right {}
    foreach u [lreverse $left] {lappend right [expr {$u eq $a ? $b : $a}]}
    return [concat $left $right]
}
proc alternate {n a b} {
    set r {}
    for {set k 0} {$k < $n} {incr k} {lappend r [expr {$k % 2 ? $b : $a}]}
    return $r
}

# --- nmos block: rf channel, gm row, tie, quad row 2, gate channel, quad row 1, tie
set gm_fw [expr {$gm_w / double($gm_ng)}]
set sw_fw [expr {$sw_w / double($sw_ng)}]
set ld_fw [expr {$ld_w / double($ld_ng)}]
set gm_units [expr {$gm_ng / $gm_nf}]
set pn_gm [pitch $gm_nf $gm_l]
set pn_sw [pitch $sw_nf $sw_l]
set gm_span [expr {(2 * $gm_units + 2) * $pn_gm}]
set sw_span [expr {14 * $pn_sw}]
set nhalf [expr {max($gm_span, $sw_span) / 2.0 + 1.0}]

set y 0.0
set ring_n_bot $y
newtrack RFN [expr {$y + 1.6}]
newtrack RFP [expr {$y + 2.6}]
set gm_yd0 [expr {$y + 4.0}]
set gm_yd1 [expr {$gm_yd0 + $gm_fw}]
# gm: dp nearer the middle on the left, dn on the right, so both see the gates alike
rowtracks gml $gm_yd0 $gm_fw bottom {DP DN} {} $gm_stagger
rowtracks gmr $gm_yd0 $gm_fw bottom {DN DP} {} $gm_stagger
set tie_mid [expr {$gm_yd1 + 0.8}]
set q2_yd0 [expr {$tie_mid + 1.4}]
set q2_yd1 [expr {$q2_yd0 + $sw_fw}]
set q1_yd0 [expr {$q2_yd1 + 3.7}]
set q1_yd1 [expr {$q1_yd0 + $sw_fw}]
newtrack GN [expr {$q2_yd1 + 0.7}]
newtrack VREF [expr {($q2_yd1 + $q1_yd0) / 2.0}]
newtrack GP [expr {$q1_yd0 - 0.7}]
rowtracks q1 $q1_yd0 $sw_fw bottom {DN DP} {IFN IFP} $sw_stagger
rowtracks q2 $q2_yd0 $sw_fw top {DP DN} {IFP IFN} $sw_stagger
set ring_n_top [expr {$q1_yd1 + 0.8}]

# gm: interdigitated pair, dummies at the ends
set units [list {VSS VSS VSS}]
foreach u [pairrow $gm_units P N] {
    lappend units [expr {$u eq "P" ? {VSS DP RFP} : {VSS DN RFN}}]
}
lappend units {VSS VSS VSS}
row {gml gmr} nmos $gm_fw $gm_l $gm_nf $gm_stagger $pn_gm $gm_yd0 bottom VSS [expr {$tie_mid + 0.3}] $units

# quad: each branch's pair a, pair b and steering device share one centroid; row 2 is row 1
# with p and n exchanged
array set dev {
    MAP {IFP DP GP}   MBP {IFP DP GN}   MSP {IFN DP VREF}
    MAN {IFN DN GP}   MBN {IFN DN GN}   MSN {IFP DN VREF}
}
array set swap {MAP MBN MBN MAP MBP MAN MAN MBP MSP MSN MSN MSP}
set q1 {MAP MAN MSP MSN MBP MBN MAP MAN MSP MSN MBP MBN}
set q2 {}
foreach u $q1 {lappend q2 $swap($u)}
foreach r {q1 q2} {
    set units [list {VSS VSS VSS}]
    foreach u [set $r] {lappend units $dev($u)}
    lappend units {VSS VSS VSS}
    set $r.units $units
}
row q1 nmos $sw_fw $sw_l $sw_nf $sw_stagger $pn_sw $q1_yd0 bottom VSS [expr {$ring_n_top + 0.3}] ${q1.units} 0.3
row q2 nmos $sw_fw $sw_l $sw_nf $sw_stagger $pn_sw $q2_yd0 top VSS [expr {$tie_mid + 0.3}] ${q2.units} -0.3

ring p [expr {-$nhalf - 0.6}] $ring_n_bot [expr {$nhalf + 0.6}] [expr {$ring_n_top + 0.6}] 0.6
tap p [expr {-$nhalf}] $tie_mid $nhalf [expr {$tie_mid + 0.6}]
set ring_n_top [expr {$ring_n_top + 0.6}]

# --- pmos block in one nwell: tie, (bleed row, vbld channel, tie,) load row 2, ct channel, load row 1, tie
set ld_units [expr {$ld_ng / $ld_nf}]
set pp [pitch $ld_nf $ld_l]
set ld_span [expr {($ld_units + 2) * $pp}]
set phalf [expr {$ld_span / 2.0 + 1.0}]
set y [expr {$ring_n_top + 8.0}]
set ring_p_bot $y
if {$bleed} {
    set bl_fw [expr {$bl_w / double($bl_ng)}]
    set bl_yd0 [expr {$y + 1.0 + 0.8}]
    set bl_yd1 [expr {$bl_yd0 + $bl_fw}]
    newtrack VBLD [expr {$bl_yd1 + 1.0}]
    rowtracks bll $bl_yd0 $bl_fw top {DP DN} {} 1
    rowtracks blr $bl_yd0 $bl_fw top {DN DP} {} 1
    set tie_p [expr {$bl_yd1 + 2.0}]
    set y $tie_p
}
set l2_yd0 [expr {$y + 1.0 + 0.8}]
set l2_yd1 [expr {$l2_yd0 + $ld_fw}]
newtrack CT [expr {$l2_yd1 + 1.0}]
set l1_yd0 [expr {$l2_yd1 + 2.0}]
set l1_yd1 [expr {$l1_yd0 + $ld_fw}]
rowtracks l1 $l1_yd0 $ld_fw bottom {IFN IFP} {} $ld_stagger
rowtracks l2 $l2_yd0 $ld_fw top {IFN IFP} {} $ld_stagger
set ring_p_top [expr {$l1_yd1 + 0.8 + 1.0}]
set l1 [list {VDD VDD VDD}]
foreach u [alternate $ld_units P N] {lappend l1 [expr {$u eq "P" ? {VDD IFP CT} : {VDD IFN CT}}]}
lappend l1 {VDD VDD VDD}
set l2 [list {VDD VDD VDD}]
foreach u [alternate $ld_units N P] {lappend l2 [expr {$u eq "P" ? {VDD IFP CT} : {VDD IFN CT}}]}
lappend l2 {VDD VDD VDD}
row l1 pmos $ld_fw $ld_l $ld_nf $ld_stagger $pp $l1_yd0 bottom VDD [expr {$ring_p_top - 0.5}] $l1
row l2 pmos $ld_fw $ld_l $ld_nf $ld_stagger $pp $l2_yd0 top VDD [expr {$y + 0.5}] $l2
if {$bleed} {
    set units [list {VDD VDD VDD}]
    foreach u [pairrow [expr {$bl_ng / $bl_nf}] P N] {lappend units [expr {$u eq "P" ? {VDD DP VBLD} : {VDD DN VBLD}}]}
    lappend units {VDD VDD VDD}
    row {bll blr} pmos $bl_fw $bl_l $bl_nf 1 [pitch $bl_nf $bl_l] $bl_yd0 top VDD [expr {$ring_p_bot + 0.5}] $units
    tap n [expr {-$phalf}] $tie_p $phalf [expr {$tie_p + 1.0}]
}
rect nwell [expr {-$phalf - 1.6}] [expr {$ring_p_bot - 0.6}] [expr {$phalf + 1.6}] [expr {$ring_p_top + 0.6}]
ring n [expr {-$phalf - 1.0}] $ring_p_bot [expr {$phalf + 1.0}] $ring_p_top 1.0

# --- links between the blocks (metal4, mirrored pairs)
proc link {x tracks w} {
    set ys {}
    foreach t $tracks {
        lassign $::track($t) yt
        lappend ys $yt
        reach $t $x
        stack $x $yt 3 4 2
    }
    rect m4 [expr {$x - $w / 2.0}] [expr {[tcl::mathfunc::min {*}$ys] - 0.41}] [expr {$x + $w / 2.0}] [expr {[tcl::mathfunc::max {*}$ys] + 0.41}]
}
set a [expr {1.5 * $pn_sw}]
set a2 [expr {6.5 * $pn_sw}]
set b [expr {4.5 * $pn_sw}]
set dpl {gmlDP q2DP q1DP}; set dnr {gmrDN q2DN q1DN}
set dpr {gmrDP q2DP q1DP}; set dnl {gmlDN q2DN q1DN}
if {$bleed} {lappend dpl bllDP; lappend dnr blrDN; lappend dpr blrDP; lappend dnl bllDN}
link [expr {-$a}] $dpl 0.5
link $a $dnr 0.5
link $a2 $dpr 0.5
link [expr {-$a2}] $dnl 0.5
link [expr {-$b}] {q2IFP q1IFP l2IFP l1IFP} 0.5
link $b {q2IFN q1IFN l2IFN l1IFN} 0.5

# --- resistors beside the blocks
# a terminal's via sits e beyond the body's end (0.41 on rppd, 0.33 on rsil), on a metal1 pad
proc term {x yv w} {
    set hw [expr {$w / 2.0 - 0.02}]
    rect m1 [expr {$x - $hw}] [expr {$yv - 0.21}] [expr {$x + $hw}] [expr {$yv + 0.21}]
}
proc resistor {cell x ybot l e w} {
    place $cell $x [expr {$ybot + $l / 2.0 + $e}]
    term $x $ybot $w
    term $x [expr {$ybot + $l + 2 * $e}] $w
}
set rb [res rppd $rb_w $rb_l]
set rt [res rsil $rt_w $rt_l]
set rl [res rppd $rl_w $rl_l]
lassign $track(GP) y_gp
lassign $track(GN) y_gn
lassign $track(RFP) y_rfp
lassign $track(RFN) y_rfn
lassign $track(CT) y_ct
lassign $track(l1IFP) y_l1p
lassign $track(l1IFN) y_l1n
# p and n leave their channels halfway between their tracks, by equal jogs
set y_gmid [expr {($y_gp + $y_gn) / 2.0}]
set y_rmid [expr {($y_rfp + $y_rfn) / 2.0}]
set x_rb [expr {$nhalf + 2.4}]
set x_rt [expr {$x_rb + 3.0}]
set x_rl [expr {$phalf + 2.8}]
set y_rb [expr {$y_gmid - $rb_l - 0.82}]
set y_rt [expr {$y_rmid - $rt_l - 0.66}]
foreach side {-1 1} {
    resistor $rb [expr {$side * $x_rb}] $y_rb $rb_l 0.41 $rb_w
    resistor $rt [expr {$side * $x_rt}] $y_rt $rt_l 0.33 $rt_w
    resistor $rl [expr {$side * $x_rl}] $y_ct $rl_l 0.41 $rl_w
}
proc jog {x y1 y2} {rect m3 [expr {$x - 0.3}] [expr {min($y1, $y2) - 0.3}] [expr {$x + 0.3}] [expr {max($y1, $y2) + 0.3}]}
# gate bias: rbp, rbn from the gate tracks
foreach {side net yt} [list -1 GP $y_gp 1 GN $y_gn] {
    set x [expr {$side * $x_rb}]
    stack $x $y_gmid 1 3; reach $net $x; jog $x $yt $y_gmid
}
# rf: terminations to the rf tracks
foreach {side net yt} [list -1 RFP $y_rfp 1 RFN $y_rfn] {
    set x [expr {$side * $x_rt}]
    stack $x $y_rmid 1 3; reach $net $x; jog $x $yt $y_rmid
}
# load: ct at the bottom ends, ifp and ifn at the top ends
set y_rl_top [expr {$y_ct + $rl_l + 0.82}]
foreach {side net yt} [list -1 l1IFP $y_l1p 1 l1IFN $y_l1n] {
    set x [expr {$side * $x_rl}]
    stack $x $y_ct 1 3; reach CT $x
    stack $x $y_rl_top 1 2; stack $x $yt 2 3; reach $net $x
    rect m2 [expr {$x - 0.21}] $yt [expr {$x + 0.21}] $y_rl_top
}

# if caps from ifp, ifn to vdd beside the load: top plate on the if track, bottom plate on the well tie
if {$ifcap} {
    set ci [mim $ci_w $ci_l]
    set x_il [expr {$x_rl + 1.0}]
    set x_ci [expr {$x_il + 0.41 + 0.6 + 0.6 + $ci_w / 2.0}]
    set y_ci [expr {([lindex $track(l1IFP) 0] + [lindex $track(l1IFN) 0]) / 2.0}]
    set y_tab [expr {$y_ci - $ci_l / 2.0}]
    foreach {side t} {-1 l1IFP 1 l1IFN} {
        lassign $track($t) yt
        set x [expr {$side * $x_il}]
        place $ci [expr {$side * $x_ci}] $y_ci
        stack $x $yt 3 6; reach $t $x
        set xp [expr {$side * ($x_ci - $ci_w / 2.0 + 0.2)}]
        rect m6 [expr {min($x, $xp) - 0.82}] [expr {$yt - 0.82}] [expr {max($x, $xp) + 0.82}] [expr {$yt + 0.82}]
        set xw [expr {$side * ($phalf + 0.5)}]
        set xe [expr {$side * ($x_ci - $ci_w / 2.0)}]
        rect m5 [expr {min($xw, $xe) - 0.42}] [expr {$y_tab - 0.42}] [expr {max($xw, $xe) + 0.42}] [expr {$y_tab + 0.42}]
        stack $xw $y_tab 1 5 1
    }
}

# --- capacitors: lo coupling beside the quad, decoupling in a row below
set cc [mim $cc_w $cc_l]
set cb [mim $cb_w $cb_l]
set cq [mim $cq_w $cq_l]
set cr [mim $cr_w $cr_l]
# metal5 band below the nmos block: vgq at the rbp, rbn ends, vref under it
set y_vgq $y_rb
set y_vref [expr {$y_vgq - 1.3}]
set x_land [expr {$x_rt}]
set x_cc [expr {$x_land + 0.41 + 0.6 + $cc_w / 2.0 + 0.6}]
set y_cc [expr {$y_vgq + 0.82 + 1.64 + $cc_l / 2.0}]
set y_dec [expr {$y_vref - 0.5 - 0.6 - max($cb_l, $cq_l, $cr_l) / 2.0 - 0.6}]
place $cc [expr {-$x_cc}] $y_cc
place $cc $x_cc $y_cc
place $cb 0 $y_dec
# cdq is shorter than the row, so it sits on the row's bottom edge, where the substrate ties reach it
set y_cq [expr {$y_dec - max($cb_l, $cq_l, $cr_l) / 2.0 + $cq_l / 2.0}]
place $cq [expr {-$x_cc}] $y_cq
place $cr $x_cc $y_dec
# gp, gn: topmetal1 from the coupling caps' top plates down to the gate tracks
foreach side {-1 1} {
    set x [expr {$side * $x_land}]
    set xp [expr {$side * ($x_cc - $cc_w / 2.0 + 0.2)}]
    rect m6 [expr {min($x, $xp) - 0.82}] [expr {$y_gmid - 0.82}] [expr {max($x, $xp) + 0.82}] [expr {$y_gmid + 0.82}]
    rect m3 [expr {min($x, $side * $x_rb) - 0.3}] [expr {$y_gmid - 0.3}] [expr {max($x, $side * $x_rb) + 0.3}] [expr {$y_gmid + 0.3}]
    stack $x $y_gmid 3 6
}
# vgq: rbp, rbn bottom ends, cdq's top plate and cdr's bottom plate on one metal5 track
foreach side {-1 1} {stack [expr {$side * $x_rb}] $y_vgq 1 5}
set x_q [expr {-$x_cc + $cq_w / 2.0 - 0.2 - 2.0}]
rect m5 [expr {$x_q - 0.5}] [expr {$y_vgq - 0.5}] [expr {-$x_q + 0.5}] [expr {$y_vgq + 0.5}]
rect m6 [expr {$x_q - 0.82}] [expr {$y_cq + $cq_l / 2.0 - 1.0}] [expr {$x_q + 0.82}] [expr {$y_vgq + 0.82}]
stack $x_q $y_vgq 5 6
rect m5 [expr {-$x_q - 0.5}] [expr {$y_dec + $cr_l / 2.0}] [expr {-$x_q + 0.5}] $y_vgq
# vref: down the axis from the gate channel to a metal5 track and cdr's top plate
lassign $track(VREF) y_vc
stack 0 $y_vc 3 4 1; reach VREF 0
rect m4 -0.41 [expr {$y_vref - 0.41}] 0.41 $y_vc
stack 0 $y_vref 4 5 1
set x_r [expr {$x_cc - $cr_w / 2.0 + 0.2 + 2.0}]
rect m5 -0.5 [expr {$y_vref - 0.5}] [expr {$x_r + 0.5}] [expr {$y_vref + 0.5}]
rect m6 [expr {$x_r - 0.82}] [expr {$y_dec + $cr_l / 2.0 - 1.0}] [expr {$x_r + 0.82}] [expr {$y_vref + 0.82}]
stack $x_r $y_vref 5 6
# vbrf: rtp, rtn bottom ends to cb's top plate on topmetal1
foreach side {-1 1} {stack [expr {$side * $x_rt}] $y_rt 1 6}
rect m6 [expr {-$x_rt - 0.82}] [expr {$y_rt - 0.82}] [expr {$x_rt + 0.82}] [expr {$y_rt + 0.82}]

# --- substrate: a ring round everything, under the vss decoupling caps' bottom plates
set x_out [expr {$x_cc + $cc_w / 2.0 + 0.6 + 1.5}]
set y_pb [expr {$y_dec - max($cb_l, $cq_l, $cr_l) / 2.0 - 0.6}]
set y_out_bot [expr {$y_pb + 0.3}]
set y_out_top [expr {$ring_p_top + 2.5}]
if {$ifcap} {set y_out_top [expr {max($y_out_top, $y_ci + $ci_l / 2.0 + 2.1)}]}
ring p [expr {-$x_out}] $y_out_bot $x_out $y_out_top 0.6
# cdr's bottom plate is vgq, so it gets no ties
foreach {xc hw} [list [expr {-$x_cc}] [expr {$cq_w / 2.0}] 0 [expr {$cb_w / 2.0}]] {
    for {set x [expr {$xc - $hw + 1.0}]} {$x <= $xc + $hw - 0.9} {set x [expr {$x + 3.0}]} {
        stack $x [expr {$y_out_bot + 0.3}] 1 5 1
    }
}
# the nmos ring's ties join it on metal2
foreach side {-1 1} {
    set x [expr {$side * ($nhalf + 0.3)}]
    rect m2 [expr {$x - 0.3}] [expr {$y_out_bot + 0.1}] [expr {$x + 0.3}] [expr {$ring_n_bot + 0.5}]
    cut via1 [expr {$x - 0.1}] [expr {$ring_n_bot + 0.2}] [expr {$x + 0.1}] [expr {$ring_n_bot + 0.4}]
    cut via1 [expr {$x - 0.1}] [expr {$y_out_bot + 0.2}] [expr {$x + 0.1}] [expr {$y_out_bot + 0.4}]
}

# --- ports, labelled on metal
label_at VSS m1 0 [expr {$y_out_bot + 0.3}]
label_at VDD m1 0 [expr {$ring_p_top - 0.5}]
label_at RFP m3 [expr {-$x_rt}] $y_rmid
label_at RFN m3 $x_rt $y_rmid
label_at IFP m3 [expr {-$x_rl}] $y_l1p
label_at IFN m3 $x_rl $y_l1n
foreach {side net} {-1 LOP 1 LON} {
    set x [expr {$side * ($x_cc + $cc_w / 2.0)}]
    rect m5 [expr {$x - 0.5}] [expr {$y_cc - 0.5}] [expr {$x + 0.5}] [expr {$y_cc + 0.5}]
    label_at $net m5 $x $y_cc
}
label_at VBRF m6 0 $y_rt
label_at VGQ m5 0 $y_vgq
label_at VREF m5 [expr {$x_r - 3.0}] $y_vref
if {$bleed} {
    lassign $track(VBLD) y_vb
    label_at VBLD m3 0 $y_vb
}

# inner nets named for the benches' probes; not ports
foreach {net t} {GP GP GN GN DP gmlDP DN gmrDN CT CT} {
    lassign $track($t) y lo
    label_at $net m3 $lo $y
}

# --- metal3 tracks
foreach name [array names track] {
    lassign $track($name) y lo hi w
    if {$lo eq ""} continue
    rect m3 [expr {$lo - 0.4}] [expr {$y - $w / 2.0}] [expr {$hi + 0.4}] [expr {$y + $w / 2.0}]
}

# --- contacts and vias last
foreach c $cuts {
    lassign $c layer x1 y1 x2 y2
    rect $layer $x1 $y1 $x2 $y2
}

select top cell
gds write $out
for {set i 0} {$i < [feedback count]} {incr i} {feedback find $i; puts "feedback: [box values] [feedback why]"}
quit -noprompt
