# QUAD-EMITTER ROW SIZES
# The cascode and the clamp are drawn turned, one over the other, on one centre: finger
# width times fingers is each device's W.
set em_w 44        ;# clamp finger width, um
set cascode_w 40   ;# cascode finger width, um, no more than em_w
set clamp_nf 4     ;# clamp fingers, even
set cascode_nf 4   ;# cascode fingers, even

# SETUP
# The npn13G2 comes from the kit's fixed cell, because Magic's own npn generator draws
# GDS that the DRC deck refuses.
gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load mixer_core

# DRAWING HELPERS
proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc hbar {layer x1 x2 y {w 0.5}} {
    rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
}

proc vbar {layer x y1 y2 {w 0.3}} {
    rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}

proc square {layer x y s} {
    set h [expr {$s / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Via stack from metal lo to metal hi, with a landing on every level.
proc stack {x y lo hi} {
    for {set m $lo} {$m <= $hi} {incr m} {
        if {$m == 6} {
            square metal6 $x $y 1.7
        } elseif {$m == 5 && $hi == 6} {
            square metal5 $x $y 0.9
        } else {
            square metal$m $x $y 0.4
        }
    }
    for {set m $lo} {$m < $hi} {incr m} {
        if {$m == 5} {
            square via5 $x $y 0.7
        } else {
            square via$m $x $y 0.3
        }
    }
}

# Metal3 strap from a pin down or up to a metal2 bus.
proc drop {x y1 y2} {
    vbar metal3 $x $y1 $y2
    stack $x $y2 2 3
}

proc bus {y x1 x2 {w 0.5}} {
    hbar metal2 [expr {min($x1, $x2) - 0.3}] [expr {max($x1, $x2) + 0.3}] $y $w
}

proc tag {name layer x y {s 0.4}} {
    square $layer $x $y $s
    box $x $y $x $y
    label $name c $layer
    port make
}

# Internal nets that the benches probe are labelled too, because LVS cannot name
# the symmetric ones.
proc name_net {name layer x y} {
    box $x $y $x $y
    label $name c $layer
}

# Generated device at its own origin (x, y).
proc gen {name device x y args} {
    box 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$args
    select cell $name
    set def [instance list celldef]
    delete
    getcell $def child 0 0 parent $x $y
    identify $name
}

# DEVICES
# A MOS is strapped on metal2: drains at +w/4 and sources at -w/4 from its centre,
# unless straps is 0 and the caller straps it.
# mos(name) holds the first strip's x, the strip pitch and the centre.
proc mos {name type x y w l nf {straps 1}} {
    gen $name sg13_hv_$type $x $y w $w l $l nf $nf guard 1 conn_gates 1 viasrc 0 viadrn 0
    set p [expr {$l + 0.38}]
    set x0 [expr {$x - $nf * $p / 2.0}]
    set ::mos($name) [list $x0 $p $x $y $w $l $nf]
    if {!$straps} {return}
    if {$nf == 1} {
        stack $x0 $y 1 3
        stack [expr {$x0 + $p}] $y 1 3
        return
    }
    set yd [expr {$y + $w / 4.0}]
    set ys [expr {$y - $w / 4.0}]
    for {set i 0} {$i <= $nf} {incr i} {
        set xi [expr {$x0 + $i * $p}]
        if {$i % 2 == 0} {
            stack $xi $yd 1 2
        } else {
            stack $xi $ys 1 2
        }
    }
    hbar metal2 $x0 [expr {$x0 + $nf * $p}] $yd
    hbar metal2 $x0 [expr {$x0 + $nf * $p}] $ys
}

proc strip {name i} {
    lassign $::mos($name) x0 p
    return [expr {$x0 + $i * $p}]
}

# x of the gate finger right of strip i
proc gate_x {name i} {
    lassign $::mos($name) x0 p
    return [expr {$x0 + ($i + 0.5) * $p}]
}

# Pin positions of a MOS: gate over a finger's contact on the top gate bar, drain and
# source on their straps.
proc gate_at {name x} {
    lassign $::mos($name) x0 p xc yc w
    set y [expr {$yc + $w / 2.0 + 0.22}]
    # the via sits on the bar's widening over the poly contact and no wider, since
    # anything wider leaves a metal2 notch
    square via2 $x $y 0.26
    square metal3 $x $y 0.4
    return $y
}

proc drain_y {name} {
    lassign $::mos($name) x0 p xc yc w l nf
    if {$nf == 1} {return $yc}
    return [expr {$yc + $w / 4.0}]
}

proc source_y {name} {
    lassign $::mos($name) x0 p xc yc w l nf
    if {$nf == 1} {return $yc}
    return [expr {$yc - $w / 4.0}]
}

proc drain_at {name x} {
    set y [drain_y $name]
    stack $x $y 2 3
    return $y
}

proc source_at {name x} {
    set y [source_y $name]
    stack $x $y 2 3
    return $y
}

# Well or substrate tie: a metal1 stub from the guard ring's side out to a via stack.
proc ring_tap {name side} {
    lassign $::mos($name) x0 p xc yc w l nf
    set edge [expr {$nf * $p / 2.0 + 0.59}]
    if {$side eq "left"} {
        set xr [expr {$xc - $edge}]
        set xs [expr {$xr - 0.85}]
        rect metal1 [expr {$xr + 0.1}] [expr {$yc - 0.2}] [expr {$xs - 0.2}] [expr {$yc + 0.2}]
    } else {
        set xr [expr {$xc + $edge}]
        set xs [expr {$xr + 0.85}]
        rect metal1 [expr {$xr - 0.1}] [expr {$yc - 0.2}] [expr {$xs + 0.2}] [expr {$yc + 0.2}]
    }
    stack $xs $yc 1 3
    return $xs
}

# Turned MOS: the generated device is placed a quarter turn round, so its fingers run
# along x and its strips stack along y. rmos(name) holds the first strip's y, the strip
# pitch and the centre. Strip i lies at y0 + i * p from xc - w/2 to xc + w/2, and the
# two Metal2 gate bars stand at xc -/+ (w/2 + 0.22).
proc rmos {name type x y w l nf} {
    box 0 0 0 0
    magic::gencell sg13g2::sg13_hv_$type $name w $w l $l nf $nf guard 1 conn_gates 1 viasrc 0 viadrn 0
    select cell $name
    set def [instance list celldef]
    delete
    getcell $def 90 child 0 0 parent $x $y
    identify $name
    set p [expr {$l + 0.38}]
    set ::rmos($name) [list [expr {$y - $nf * $p / 2.0}] $p $x $y $w $l $nf]
}

proc rstrip {name i} {
    lassign $::rmos($name) y0 p
    return [expr {$y0 + $i * $p}]
}

# y of the finger above strip i
proc rfinger {name i} {
    lassign $::rmos($name) y0 p
    return [expr {$y0 + ($i + 0.5) * $p}]
}

# Gate pin of a turned MOS on its gate bar at side -1 (left) or 1 (right), over finger
# i's poly contact, with no landing (see gate_at). Returns its x.
proc rgate_at {name side i} {
    lassign $::rmos($name) y0 p xc yc w
    set x [expr {$xc + $side * ($w / 2.0 + 0.22)}]
    set y [rfinger $name $i]
    square via2 $x $y 0.26
    square metal3 $x $y 0.4
    return $x
}

# Metal2 bars across a turned MOS: at each x, a via on every strip of the given parity
# (0 even, 1 odd) and a bar from the first such strip to the last, or on to y_end.
proc rbars {name parity xs {y_end ""}} {
    lassign $::rmos($name) y0 p xc yc w l nf
    set ys {}
    for {set i $parity} {$i <= $nf} {incr i 2} {
        lappend ys [rstrip $name $i]
    }
    set y1 [lindex $ys 0]
    set y2 [lindex $ys end]
    if {$y_end ne ""} {
        set y1 [expr {min($y1, $y_end)}]
        set y2 [expr {max($y2, $y_end)}]
    }
    foreach x $xs {
        foreach y $ys {
            stack $x $y 1 2
        }
        vbar metal2 $x $y1 $y2 0.4
    }
}

# Outer edge of a turned MOS's guard ring along y, below (-1) or above (1) its strips.
proc rring_y {name side} {
    lassign $::rmos($name) y0 p xc yc w l nf
    return [expr {$yc + $side * ($nf * $p / 2.0 + 0.59)}]
}

# Well tie of a turned MOS: a metal1 stub from the guard ring's end at its centre line
# out to a via stack, as ring_tap does.
proc rring_tap {name side} {
    lassign $::rmos($name) y0 p xc yc w
    set xr [expr {$xc + $side * ($w / 2.0 + 0.67)}]
    set xs [expr {$xr + $side * 0.85}]
    rect metal1 [expr {$xr - $side * 0.1}] [expr {$yc - 0.2}] [expr {$xs + $side * 0.2}] [expr {$yc + 0.2}]
    stack $xs $yc 1 3
    return $xs
}

proc res {name x y w l} {
    gen $name rppd $x $y w $w l $l bar 0
    set ::res($name) [list $x [expr {$y + $l / 2.0 + 0.24}] [expr {$y - $l / 2.0 - 0.24}]]
}

proc res_top {name} {
    lassign $::res($name) x yt
    stack $x $yt 2 3
    return $yt
}

proc res_bottom {name} {
    lassign $::res($name) x yt yb
    stack $x $yb 2 3
    return $yb
}

# npn13G2 pins on metal3: collector above the emitter at +0.65, base below it at -0.65.
proc npn {name x y} {
    getcell npn13G2 child 0 0 parent $x $y
    identify $name
    set xc [expr {$x + 0.65}]
    set xb [expr {$x - 0.65}]
    rect metal1 [expr {$xc - 0.2}] [expr {$y + 1.05}] [expr {$xc + 0.2}] [expr {$y + 1.9}]
    stack $xc [expr {$y + 1.7}] 1 3
    rect metal1 [expr {$xb - 0.2}] [expr {$y - 1.05}] [expr {$xb + 0.2}] [expr {$y - 1.9}]
    stack $xb [expr {$y - 1.7}] 1 3
    stack $x $y 2 3
}

proc cap {name x y w} {
    gen $name cap_cmim $x $y w $w l $w
}

# ROWS AND CHANNELS
# Devices sit in rows; each row's pins drop on metal3 to metal2 buses in the channels
# between rows.
set y_tail -2.47
set y_re 24.5
set y_gm 31.5
set y_qb 45.5
set y_qt 53.5
set y_load 70
set y_pmos 90
set y_ifcap 117
set y_rfcap 7.5

array set track {
    VSS 17.5 VTN 18.5 VKN 19.5 TAIL 20.5
    BN 27 BP 28.6
    EMP 36.5 EMN 38 VSS_Q 41 VGB 42
    VCL 55.9 VBC 56.8 EN_B 57.7 VKN_B 58.6
    IFCP 59.5 IFCN 60.5 QBP 61.5 QBN 62.5 LP1 63.5 LN1 64.5 LP3 65.5 LN3 66.5
    VCC 74 LP2 75.5 LN2 76.5 IFCP_D 77.5 IFCN_D 78.5 SP 79.5 SN 80.5 CP 81.5 CN 82.5
    VBP 98 EN 101
}

# Every pin adds its x to its bus, so each bus spans exactly its pins.
proc pin {net x y} {
    drop $x $y $::track($net)
    lappend ::span($net) $x
}

# TAIL AND ITS KEEP-ALIVE SINK
# The tail is drawn turned: 24 fingers of 41.5u run across the cell under the gm row,
# TAIL on the odd strips and VSS on the even ones, the outer two included. Each bar of
# either net rises to its bus, and every VSS bar ties the guard ring above and below to
# the outer strips, so the substrate is VSS here. A wide finger carries less current per
# um than the tail's 12u replica in bias_bank (3.4% less at 40u, typical), so the fingers
# are 41.5u to give back 80 times the replica (see the layout notes). The bar places are
# for fingers of 40 to 42u.
set tail_w 41.5
set tail_nf 24
set xs_tail {-14.1 -4.7 4.7 14.1}
set xs_vss {-18.8 -9.4 0 9.4 18.8}
rmos XMT nmos 0 $y_tail $tail_w 1 $tail_nf
rbars XMT 1 $xs_tail
rbars XMT 0 $xs_vss
set top [expr {$tail_nf - 1}]
foreach x $xs_tail {
    stack $x [rstrip XMT $top] 2 3
    pin TAIL $x [rstrip XMT $top]
}
foreach x $xs_vss {
    stack $x [rstrip XMT $tail_nf] 2 3
    pin VSS $x [rstrip XMT $tail_nf]
    rect metal1 [expr {$x - 0.2}] [expr {[rring_y XMT -1] + 0.07}] [expr {$x + 0.2}] [rstrip XMT 0]
    rect metal1 [expr {$x - 0.2}] [rstrip XMT $tail_nf] [expr {$x + 0.2}] [expr {[rring_y XMT 1] - 0.07}]
}
foreach side {-1 1} {
    pin VTN [rgate_at XMT $side $top] [rfinger XMT $top]
}

mos XMKT nmos -44.5 0 24 1 1
pin VKN -44.5 [gate_at XMKT -44.5]
pin TAIL [strip XMKT 0] [drain_y XMKT]
pin VSS [strip XMKT 1] [source_y XMKT]

# GM PAIR AND EMITTER RESISTORS
# P N N P P N N P: both halves share one centroid and see the same gradient.
set gm_x {-26.25 -18.75 -11.25 -3.75 3.75 11.25 18.75 26.25}
set gm_side {P N N P P N N P}
set count(P) 0
set count(N) 0
foreach x $gm_x side $gm_side {
    set k [incr count($side)]
    npn XQG$side$k $x $y_gm
    res XRE$side$k $x $y_re 1 0.66
    drop $x $y_gm [res_top XRE$side$k]
    name_net EG$side$k metal3 $x [expr {$y_gm - 3.5}]
    pin TAIL $x [res_bottom XRE$side$k]
    pin EM$side [expr {$x + 0.65}] [expr {$y_gm + 1.7}]
    pin B$side [expr {$x - 0.65}] [expr {$y_gm - 1.7}]
}

# dummy HBT and resistor at each end of the row, every terminal on VSS
foreach x {-33.75 33.75} {
    npn XQGD[expr {$x < 0 ? 1 : 2}] $x $y_gm
    res XRED[expr {$x < 0 ? 1 : 2}] $x $y_re 1 0.66
    res_top XRED[expr {$x < 0 ? 1 : 2}]
    res_bottom XRED[expr {$x < 0 ? 1 : 2}]
    pin VSS $x $y_gm
    pin VSS [expr {$x + 0.65}] [expr {$y_gm + 1.7}]
    pin VSS [expr {$x - 0.65}] [expr {$y_gm - 1.7}]
    pin VSS_Q $x $y_gm
}

# BASE BIAS STRINGS
# Four units each side in series, joined top to top and bottom to bottom on metal2.
foreach side {P N} sign {-1 1} {
    set xs {}
    foreach k {1 2 3 4} {
        set x [expr {$sign * (35 + 3 * $k)}]
        res XRB$side$k $x $y_re 1 1.66
        lappend xs $x
    }
    lassign $::res(XRB${side}1) - yt yb
    hbar metal2 [lindex $xs 0] [lindex $xs 1] $yb 0.37
    hbar metal2 [lindex $xs 1] [lindex $xs 2] $yt 0.37
    hbar metal2 [lindex $xs 2] [lindex $xs 3] $yb 0.37
    pin B$side [lindex $xs 0] [res_top XRB${side}1]
    pin VGB [lindex $xs 3] [res_top XRB${side}4]
}

# SWITCHING QUAD
# Common-centroid cross: Q1 Q3 over Q4 Q2, bottom row shifted by half a pitch so that
# its straps pass between the top row's devices.
foreach {name x y emitter collector base} {
    XQ1 -6 53.5 EMP IFCP QBP
    XQ3  2 53.5 EMN IFCN QBP
    XQ4 -2 45.5 EMN IFCP QBN
    XQ2  6 45.5 EMP IFCN QBN
} {
    npn $name $x $y
    pin $emitter $x $y
    pin $collector [expr {$x + 0.65}] [expr {$y + 1.7}]
    pin $base [expr {$x - 0.65}] [expr {$y - 1.7}]
}

# a dummy at each end of both quad rows, tied to the VSS bus under the quad
set k 0
foreach {x y} {-14 53.5 10 53.5 -10 45.5 14 45.5} {
    npn XQD[incr k] $x $y
    pin VSS_Q $x $y
    pin VSS_Q [expr {$x + 0.65}] [expr {$y + 1.7}]
    pin VSS_Q [expr {$x - 0.65}] [expr {$y - 1.7}]
}

# QUAD-EMITTER ROW
# Each side's cascode stands over its clamp beside the quad, mirrored, both turned so
# that their fingers run outwards along the row. EMP or EMN takes the two inner strips of
# each; the cascode's other strips take CP or CN, strapped above it, and the clamp's take
# VSS, each dropping to the VSS bus below. Metal2 bars join the EMP strips of both
# devices, and one Metal2 line in the gap between them joins every bar, the keep-alive
# sink's centre strip and the pull-up, and drops once, at the inner end, to the EMP or
# EMN bus under the quad. The two guard rings join at the cascode's outer end and tie to
# VCC there. The bar places below are for fingers of 40 to 44u. The clamp's third VSS drop
# stands 4.6 um beyond the centre, so that it keeps clear of the base string's VGB drop at
# 47 um.
set em_half [expr {$em_w / 2.0 + 1.36}]          ;# n-well half length
set x_em [expr {17.35 + 2.6 + $em_half}]         ;# 2.6 um clear of the quad dummies
set y_clamp 45.5
set y_cascode [expr {$y_clamp + ($clamp_nf + $cascode_nf) * 0.39 + 2 * 1.28 + 1.0}]
set y_emline [expr {($y_clamp + $clamp_nf * 0.39 + $y_cascode - $cascode_nf * 0.39) / 2.0}]
# the sink and pull-up stand close to the row, so that with 44u clamp fingers the row still
# ends inside the outline that the RF capacitors set
set x_sink [expr {$x_em + $em_half + 1.3 + 2.31}]
set y_sink 48.2
set x_pullup [expr {$x_sink + 2.31 + 0.9 + 1.67}]

foreach side {P N} sign {-1 1} {
    if {$side eq "P"} {set out left} else {set out right}
    set xc [expr {$sign * $x_em}]
    set xs_em {}
    foreach d {-19.5 0 19.0} {lappend xs_em [expr {$sign * ($x_em + $d)}]}
    set xs_other {}
    foreach d {-14.7 -4.9 4.6 14.3} {lappend xs_other [expr {$sign * ($x_em + $d)}]}
    set x_drop [lindex $xs_em 0]

    rmos XMC$side pmos $xc $y_cascode $cascode_w 0.4 $cascode_nf
    rmos XMKL$side pmos $xc $y_clamp $em_w 0.4 $clamp_nf
    rbars XMC$side 1 $xs_em $y_emline
    rbars XMKL$side 1 $xs_em $y_emline

    # cascode: CP on a strap above, gate from the outer end
    set y_cp [expr {[rring_y XMC$side 1] + 0.6}]
    rbars XMC$side 0 $xs_other $y_cp
    hbar metal2 [lindex $xs_other 0] [lindex $xs_other end] $y_cp
    set x [expr {$sign * 30}]
    stack $x $y_cp 2 3
    pin C$side $x $y_cp
    pin VBC [rgate_at XMC$side $sign [expr {$cascode_nf / 2}]] [rfinger XMC$side [expr {$cascode_nf / 2}]]

    # clamp: VSS bars down to the bus below, gate from the inner end
    rbars XMKL$side 0 $xs_other
    foreach x $xs_other {
        stack $x [rstrip XMKL$side 0] 2 3
        pin VSS_Q $x [rstrip XMKL$side 0]
    }
    pin VCL [rgate_at XMKL$side [expr {-$sign}] [expr {$clamp_nf - 1}]] [rfinger XMKL$side [expr {$clamp_nf - 1}]]

    # guard rings joined at the cascode's outer end, tied to VCC from the cascode's
    set xr [expr {$xc + $sign * ($cascode_w / 2.0 + 0.59)}]
    rect metal1 [expr {$xr - 0.08}] [expr {[rring_y XMKL$side 1] - 0.1}] \
        [expr {$xr + 0.08}] [expr {[rring_y XMC$side -1] + 0.1}]
    pin VCC [rring_tap XMC$side $sign] $y_cascode

    # keep-alive sink, two 12u fingers: EMP on the centre strip, VSS on the outer ones
    mos XMK$side nmos [expr {$sign * $x_sink}] $y_sink 12 1 2 0
    set ys [expr {$y_sink - 3}]
    foreach i {0 2} {stack [strip XMK$side $i] $ys 1 2}
    hbar metal2 [strip XMK$side 0] [strip XMK$side 2] $ys
    set x [strip XMK$side [expr {$side eq "P" ? 2 : 0}]]
    stack $x $ys 2 3
    pin VSS_Q $x $ys
    stack [strip XMK$side 1] $y_emline 1 2
    set x [gate_x XMK$side [expr {$side eq "P" ? 1 : 0}]]
    pin VKN_B $x [gate_at XMK$side $x]

    # pull-up beyond the sink, its VCC strip joined to its n-well tap on Metal2
    set x [expr {$sign * $x_pullup}]
    mos XMU$side pmos $x $y_emline 1 0.4 1
    pin EN_B $x [gate_at XMU$side $x]
    set e [expr {$side eq "P" ? 1 : 0}]
    set xt [ring_tap XMU$side $out]
    hbar metal2 $xt [strip XMU$side [expr {1 - $e}]] $y_emline
    pin VCC $xt $y_emline

    # the EMP line, and its one drop at the inner end; beyond the row it carries only the
    # sink's 0.1 mA
    hbar metal2 $x_drop [lindex $xs_em end] $y_emline
    hbar metal2 [lindex $xs_em end] [strip XMU$side $e] $y_emline 0.3
    stack $x_drop $y_emline 2 3
    pin EM$side $x_drop $y_emline
}
# VKN reaches its bus over the N side row, where the tail pull-up's TAIL strap crosses
# the P side row.
pin VKN_B 49.5 $track(VKN_B)
pin VKN 49.5 $track(VKN_B)

# LOADS
# P1 N1 N2 P2 P3 N3 N4 P4, each string zig-zagging between the channels above and below.
foreach {name x top bottom} {
    XRLP1 -14 VCC LP1   XRLN1 -10 VCC LN1   XRLN2 -6 LN2 LN1   XRLP2 -2 LP2 LP1
    XRLP3   2 LP2 LP3   XRLN3   6 LN2 LN3   XRLN4 10 IFCN_D LN3   XRLP4 14 IFCP_D LP3
} {
    res $name $x $y_load 2 1.05
    pin $top $x [res_top $name]
    pin $bottom $x [res_bottom $name]
}
pin IFCP_D -20.2 $track(IFCP_D)
pin IFCP -20.2 $track(IFCP_D)
pin IFCN_D 20.2 $track(IFCN_D)
pin IFCN 20.2 $track(IFCN_D)

# dummy at each end of the row, both ends on VCC
foreach x {-18 18} {
    res XRLD[expr {$x < 0 ? 1 : 2}] $x $y_load 2 1.05
    res_top XRLD[expr {$x < 0 ? 1 : 2}]
    pin VCC $x [res_bottom XRLD[expr {$x < 0 ? 1 : 2}]]
}

# BLEED DEGENERATION
foreach {name side sign} {XRSP SP -1 XRSN SN 1} {
    set x [expr {$sign * 24.6}]
    res $name $x $y_load 4 2
    pin $side $x [res_top $name]
    set yb [res_bottom $name]
    set xj [expr {$sign * 28.3}]
    hbar metal2 $x $xj $yb 0.37
    stack $xj $yb 2 3
    pin VCC $xj $yb
}

# PMOS ROW
# Bleed sources either side of the centre line, turned, six 40.6u fingers each: CP or CN
# on the inner strips, strapped above, and SP or SN on the others, strapped below. Each
# n-well ties to VCC at the outer end, on the IF capacitor's VCC strap. The tail pull-up
# stands beyond the P side source, and its TAIL strap runs down over the P side
# quad-emitter row to the TAIL bus.
set bleed_w 40.6
foreach side {P N} sign {-1 1} {
    # the outer end stays at 42.86, so the well tie keeps its place under the VCC strap
    set xc [expr {$sign * (42.86 - $bleed_w / 2.0)}]
    set xs_sp {}
    foreach a {5.0 14.0 24.6 33.5 42.0} {lappend xs_sp [expr {$sign * $a}]}
    set xs_cp {}
    foreach a {9.5 19.3 30.0 38.0} {lappend xs_cp [expr {$sign * $a}]}

    rmos XMB$side pmos $xc $y_pmos $bleed_w 0.5 6
    set y_sp [expr {[rring_y XMB$side -1] - 0.6}]
    set y_cp [expr {[rring_y XMB$side 1] + 0.6}]
    rbars XMB$side 0 $xs_sp $y_sp
    rbars XMB$side 1 $xs_cp $y_cp
    hbar metal2 [lindex $xs_sp 0] [lindex $xs_sp end] $y_sp
    hbar metal2 [lindex $xs_cp 0] [lindex $xs_cp end] $y_cp
    set x [expr {$sign * 24.6}]
    stack $x $y_sp 2 3
    pin S$side $x $y_sp
    set x [expr {$sign * 30.0}]
    stack $x $y_cp 2 3
    pin C$side $x $y_cp
    pin VBP [rgate_at XMB$side [expr {-$sign}] 5] [rfinger XMB$side 5]
    pin VCC [rring_tap XMB$side $sign] $y_pmos
}

mos XMUT pmos -49.11 $y_pmos 2 0.4 1
pin EN -49.11 [gate_at XMUT -49.11]
pin TAIL [strip XMUT 0] $y_pmos
pin VCC [strip XMUT 1] $y_pmos
pin VCC [ring_tap XMUT left] $y_pmos
pin EN_B -46.5 $track(EN_B)
pin EN -46.5 $track(EN_B)

# IF FILTER CAPACITORS
# Top plates on TopMetal1, bottom plates on Metal5; every plate joins its bus through
# a via stack clear of the MIM.
cap XCFD 0 $y_ifcap 25.8
cap XCFP -30 $y_ifcap 18.3
cap XCFN 30 $y_ifcap 18.3
hbar metal6 -21.5 -12.3 $y_ifcap 2
stack -17 $y_ifcap 3 6
pin IFCP_D -17 $y_ifcap
hbar metal5 13 17.6 $y_ifcap 1
hbar metal6 16.2 21.5 $y_ifcap 2
stack 17 $y_ifcap 3 6
pin IFCN_D 17 $y_ifcap
foreach sign {-1 1} {
    hbar metal5 [expr {$sign * 39.5}] [expr {$sign * 45.1}] $y_ifcap 1
    stack [expr {$sign * 44.38}] $y_ifcap 3 5
    pin VCC [expr {$sign * 44.38}] $y_ifcap
}

# RF COUPLING CAPACITORS
# Each 2 pF coupling capacitor is two parallel units, because the generator stops at 30 um.
# They stand beside the gm row, and the bottom plate drops to the BP or BN bus under
# the gm row beneath its own plate.
foreach side {P N} sign {-1 1} {
    set x [expr {$sign * 64}]
    cap XCR${side}1 $x [expr {$y_rfcap + 14}] 25.8
    cap XCR${side}2 $x [expr {$y_rfcap - 14}] 25.8
    vbar metal6 $x [expr {$y_rfcap - 1.7}] [expr {$y_rfcap + 1.7}] 2
    rect metal5 [expr {$sign * 54}] [expr {$y_rfcap - 1}] [expr {$sign * 74}] [expr {$y_rfcap + 1}]
    set xb [expr {$sign * 52.5}]
    rect metal5 [expr {$xb - 0.5}] [expr {$y_rfcap + 27}] [expr {$xb + 0.5}] 37
    stack $xb 36.5 3 5
    pin B$side $xb 36.5
    tag RF$side metal6 $x [expr {$y_rfcap + 14}] 2
}

# BUSES AND PORTS
foreach net [array names span] {
    set xs [lsort -real $span($net)]
    if {$net eq "VSS" || $net eq "VCC"} {set w 0.8} else {set w 0.5}
    bus $track($net) [lindex $xs 0] [lindex $xs end] $w
}
# each label sits on bare bus metal just past the bus's first via
foreach net {VSS VTN VKN VGB IFCP IFCN QBP QBN VCC VBP VBC VCL EN} {
    tag $net metal2 [expr {[lindex [lsort -real $span($net)] 0] - 0.25}] $track($net)
}

select top cell
puts "mixer_core bounding box: [box values]"
file mkdir build/layout
gds write build/layout/mixer_core.gds
quit -noprompt
