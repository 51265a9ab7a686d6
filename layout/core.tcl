# core: the mixer switches, replica and reference pairs and S decoupling, drawn for sky130A

source [file join [file dirname [info script]] draw.tcl]

# Sizes (finger width w, fingers per instance); each switch is drawn as two halves
set w 5.0
set sw_nf 9
set rep_nf 3
set ref_nf 6
set dum_nf 2
set dec_side 30.0
set cr_side 12.0
set ck_side 7.0
set rb_l 40.0

set gap 0.3
set rail 1.0
set rail_pitch 1.5

# Row, left to right: name, gate, drain, fingers, mirrored. Halves a and b of
# each switch sit at equal distances from the centre, with GLO and GLOB taps
# at equal summed distances, so both gate feeds carry the same load.
set row [list \
    D0  S    S   $dum_nf 0 \
    M1a GLO  DP  $sw_nf  0 \
    M2a GLOB DP  $sw_nf  0 \
    M4a GLOB DN  $sw_nf  0 \
    M3a GLO  DN  $sw_nf  0 \
    M5  GLO  RX  $rep_nf 0 \
    M7  RGA  RR  $ref_nf 0 \
    M8  RGB  RR  $ref_nf 1 \
    M6  GLOB RX  $rep_nf 1 \
    M3b GLO  DN  $sw_nf  1 \
    M4b GLOB DN  $sw_nf  1 \
    M2b GLOB DP  $sw_nf  1 \
    M1b GLO  DP  $sw_nf  1 \
    D1  S    S   $dum_nf 1 \
]

load core -silent
drc off

# x positions, row centred on 0
set total [expr {-$gap}]
foreach {name gate drain nf flip} $row {
    set total [expr {$total + 2 * [half_width $nf] + $gap}]
}
set x [expr {-$total / 2.0}]
set placed {}
foreach {name gate drain nf flip} $row {
    set hw [half_width $nf]
    lappend placed [list $name $gate $drain $nf $flip [expr {$x + $hw}]]
    set x [expr {$x + 2 * $hw + $gap}]
}
set row_right [expr {$total / 2.0}]
set cy [expr {$w / 2.0}]

# Isolated p-well: deep n-well under the row, closed by an n-well ring whose
# tap is tied to S along the bottom, where it merges with the p-well tap rail
set dnw_x [expr {$row_right + 2.2}]
set dnw_bottom -3.1
set dnw_top [expr {$w + 2.6}]
set s_tap {-3.6 -0.67}

# Rails: S (m2) under the row, then DP DN RX RR. Over the row the gate rails lie
# between two more S rails, ordered so that each reference gate rail sees its
# own wave and S as neighbours, the same for both phases.
set below {S DP DN RX RR}
set above {S1 RGA GLO GLOB RGB S2}
set rail_y [dict create S {-2.8 -1.8}]
set i 0
foreach net [lrange $below 1 end] {
    set top [expr {$dnw_bottom - 1.0 - $i * $rail_pitch}]
    dict set rail_y $net [list [expr {$top - $rail}] $top]
    incr i
}
set i 0
foreach net $above {
    set bottom [expr {$dnw_top + 1.0 + $i * $rail_pitch}]
    dict set rail_y $net [list $bottom [expr {$bottom + $rail}]]
    incr i
}
proc rail_mid {net} {
    lassign [dict get $::rail_y $net] y0 y1
    return [expr {($y0 + $y1) / 2.0}]
}

# Devices
foreach dev $placed {
    lassign $dev name gate drain nf flip cx
    device sky130_fd_pr__nfet_01v8 $name $cx $cy w $w l 0.15 nf $nf \
        guard 1 viagb 100 viagt 0 viagl 0 viagr 0 full_metal 1
}

# Device wiring
set spans {}
foreach dev $placed {
    lassign $dev name gate drain nf flip cx
    set side [expr {$flip ? -1 : 1}]
    gate_straps $cx $cy $w $nf $side
    set half [expr {$nf * $pitch / 2.0}]
    if {$gate eq "S"} {
        # shorted dummy: strips, gates and p-well tap joined in m1
        rect metal1 [expr {$cx - $half - 0.115}] [expr {$cy - $w / 2.0 - 0.9}] \
            [expr {$cx + $half + 0.115}] [expr {$cy - $w / 2.0 + 0.3}]
        continue
    }

    # source strips on one parity, drain strips on the other; mirrored halves swap them
    set src_parity [expr {($flip && $nf % 2) ? 1 : 0}]
    set dy0 [expr {$cy + 0.15}]
    set dy1 [expr {$cy + $w / 2.0 - 0.05}]
    set sy0 [expr {$cy - $w / 2.0 + 0.05}]
    set sy1 [expr {$cy - 0.15}]
    sd_strap $cx $cy $w $nf [expr {1 - $src_parity}] $dy0 $dy1
    sd_strap $cx $cy $w $nf $src_parity $sy0 $sy1

    # exits: drain and source down in m3, gate up in m1
    set ew [expr {$nf > 4 ? 1.0 : 0.6}]
    set off [expr {$nf > 4 ? 1.0 : 0.5}]
    set dx [expr {$cx - $side * $off}]
    set sx [expr {$cx + $side * $off}]
    set vh [expr {min($dy1 - $dy0 - 0.1, 0.8)}]
    foreach {x y0 y1 net} [list $dx $dy0 $dy1 $drain $sx $sy0 $sy1 S] {
        set ym [expr {($y0 + $y1) / 2.0}]
        rect metal2 [expr {$x - $ew / 2.0 - 0.1}] $y0 [expr {$x + $ew / 2.0 + 0.1}] $y1
        rect metal3 [expr {$x - $ew / 2.0}] [expr {$ym - $vh / 2.0 - 0.07}] [expr {$x + $ew / 2.0}] [expr {$ym + $vh / 2.0 + 0.07}]
        rect via2 [expr {$x - $ew / 2.0 + 0.1}] [expr {$ym - $vh / 2.0}] [expr {$x + $ew / 2.0 - 0.1}] [expr {$ym + $vh / 2.0}]
        set yr [rail_mid $net]
        rect metal3 [expr {$x - $ew / 2.0}] $yr [expr {$x + $ew / 2.0}] $ym
        via via2 $x $yr [expr {$ew - 0.2}] 0.6
        dict lappend spans $net $x
    }
    set gy [rail_mid $gate]
    rect metal1 [expr {$cx - 0.2}] [expr {$cy + $w / 2.0 + 0.16}] [expr {$cx + 0.2}] [expr {$gy + 0.3}]
    via via1 $cx $gy 0.26 0.6
    dict lappend spans $gate $cx

    # p-well tap rail onto the S rail
    via via1 $cx [rail_mid S] 0.26 0.6
}

# Deep n-well, n-well ring and its tap
rect dnwell [expr {-$dnw_x}] $dnw_bottom $dnw_x $dnw_top
foreach {x0 y0 x1 y1} [list \
    [expr {-$dnw_x - 0.5}] [expr {$dnw_bottom - 0.5}] [expr {$dnw_x + 0.5}] [expr {$dnw_bottom + 1.1}] \
    [expr {-$dnw_x - 0.5}] [expr {$dnw_top - 1.1}] [expr {$dnw_x + 0.5}] [expr {$dnw_top + 0.5}] \
    [expr {-$dnw_x - 0.5}] [expr {$dnw_bottom - 0.5}] [expr {-$dnw_x + 1.1}] [expr {$dnw_top + 0.5}] \
    [expr {$dnw_x - 1.1}] [expr {$dnw_bottom - 0.5}] [expr {$dnw_x + 0.5}] [expr {$dnw_top + 0.5}]] {
    rect nwell $x0 $y0 $x1 $y1
}
set t0 [expr {$dnw_x - 0.585}]
set t1 [expr {$dnw_x - 0.015}]
set tb0 [expr {$dnw_bottom + 0.015}]
set tb1 [expr {$dnw_bottom + 0.585}]
set tt0 [expr {$dnw_top - 0.585}]
set tt1 [expr {$dnw_top - 0.015}]
foreach {x0 y0 x1 y1} [list [expr {-$t1}] $tb0 $t1 $tb1  [expr {-$t1}] $tt0 $t1 $tt1 \
        [expr {-$t1}] $tb0 [expr {-$t0}] $tt1  $t0 $tb0 $t1 $tt1] {
    rect nsd $x0 $y0 $x1 $y1
    set xm0 [expr {$x0 + 0.2}]
    set xm1 [expr {$x1 - 0.2}]
    set ym0 [expr {$y0 + 0.2}]
    set ym1 [expr {$y1 - 0.2}]
    rect locali [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
    rect nsc $xm0 $ym0 $xm1 $ym1
}
rect metal1 [expr {-$t1 + 0.2}] [lindex $s_tap 0] [expr {$t1 - 0.2}] [lindex $s_tap 1]
rect viali [expr {-$t1 + 0.5}] [expr {$tb0 + 0.2}] [expr {$t1 - 0.5}] [expr {$tb1 - 0.2}]

# Reference gate networks over the rails, phase A left and B right: C_r from
# the wave (top plate) to the reference gate, C_k from that gate to S, and R_b
# from the gate to the wave, drawn as two halves joined at their heads
set top_rail [lindex [dict get $rail_y S2] 1]
set ck_half [expr {$ck_side / 2.0 + 0.93}]
set cr_half [expr {$cr_side / 2.0 + 0.93}]
set base [expr {$top_rail + 1.5}]
set rb_half [expr {$rb_l / 4.0 + 2.855}]
foreach {tag s wave gnet} {A -1 GLO RGA B 1 GLOB RGB} {
    set mirror [expr {$s < 0}]
    set xk [expr {$s * (1.0 + $ck_half)}]
    set xr [expr {$s * (1.0 + 2 * $ck_half + 1.5 + $cr_half)}]
    set xb1 [expr {$s * (abs($xr) + $cr_half + 1.5 + 0.95)}]
    set xb2 [expr {$s * (abs($xb1) + 1.9 + 1.0)}]
    set yk [expr {$base + $ck_side / 2.0 + 0.2}]
    set yr [expr {$base + $cr_side / 2.0 + 0.2}]
    set yb [expr {$base + $rb_half}]
    device sky130_fd_pr__cap_mim_m3_1 Ck$tag $xk $yk w $ck_side l $ck_side
    device sky130_fd_pr__cap_mim_m3_1 Cr$tag $xr $yr w $cr_side l $cr_side
    device sky130_fd_pr__res_high_po_0p35 Rb1$tag $xb1 $yb l [expr {$rb_l / 2.0}]
    device sky130_fd_pr__res_high_po_0p35 Rb2$tag $xb2 $yb l [expr {$rb_l / 2.0}] \
        viagl [expr {$mirror ? 100 : 0}] viagr [expr {$mirror ? 0 : 100}]
    if {$mirror} {
        foreach cell [list Ck$tag Cr$tag] {
            select cell $cell
            sideways
        }
        select clear
    }

    # C_k: bottom plate to the upper S rail, top plate to the gate rail
    rect metal3 [expr {$xk - 0.5}] [rail_mid S2] [expr {$xk + 0.5}] [expr {$base + 0.5}]
    via via2 $xk [rail_mid S2] 0.6 0.6
    dict lappend spans S2 $xk
    set xt [expr {$xk + $s * 1.5}]
    rect metal4 [expr {$xt - 0.5}] [expr {[rail_mid $gnet] - 0.4}] [expr {$xt + 0.5}] $yk
    stack24 $xt [rail_mid $gnet]
    dict lappend spans $gnet $xt

    # C_r: bottom plate to the gate rail, top plate to the wave rail
    rect metal3 [expr {$xr - 0.5}] [rail_mid $gnet] [expr {$xr + 0.5}] [expr {$base + 0.5}]
    via via2 $xr [rail_mid $gnet] 0.6 0.6
    dict lappend spans $gnet $xr
    set xw [expr {$xr + $s * 3.0}]
    rect metal4 [expr {$xw - 0.5}] [expr {[rail_mid $wave] - 0.4}] [expr {$xw + 0.5}] $yr
    stack24 $xw [rail_mid $wave]
    dict lappend spans $wave $xw

    # R_b halves: feet to the gate and wave rails, heads joined
    set foot [expr {$yb - $rb_l / 4.0 - 1.0}]
    set head [expr {$yb + $rb_l / 4.0 + 1.0}]
    foreach {x net} [list $xb1 $gnet $xb2 $wave] {
        rect metal1 [expr {$x - 0.2}] [expr {[rail_mid $net] - 0.3}] [expr {$x + 0.2}] $foot
        via via1 $x [rail_mid $net] 0.26 0.6
        dict lappend spans $net $x
    }
    rect metal1 [expr {$xb1 - 0.125}] [expr {$head - 0.3}] [expr {$xb2 + 0.125 * $s}] [expr {$head + 0.3}]
    foreach x [list $xb1 $xb2] {
        rect metal1 [expr {$x - 0.125}] [expr {$head - 0.3}] [expr {$x + 0.125}] [expr {$head + 0.3}]
    }
    set xring [expr {$xb2 + $s * 0.865}]
    dict set substrate_tie $tag [list $xring $yb]
}

# S decoupling, 2 x 2 under the rails, bottom-plate strips facing the centre
set dec_half [expr {$dec_side / 2.0 + 0.93}]
set dec_hy [expr {$dec_side / 2.0 + 0.2}]
set dec_top [expr {[lindex [dict get $rail_y RR] 0] - 2.0}]
set dec_x [expr {$dec_half + 0.6}]
set dec_y0 [expr {$dec_top - $dec_hy}]
set dec_y1 [expr {$dec_y0 - 2 * $dec_hy - 1.2}]
set i 0
foreach y [list $dec_y0 $dec_y1] {
    foreach s {-1 1} {
        device sky130_fd_pr__cap_mim_m3_1 Cs$i [expr {$s * $dec_x}] $y w $dec_side l $dec_side
        if {$s > 0} {put Cs$i [expr {$s * $dec_x}] $y 1}
        incr i
    }
}

# plates joined across the gaps: top plates in m4 within a column (S), bottom
# plates in m3 (VSS)
set mid_y [expr {($dec_y0 + $dec_y1) / 2.0}]
foreach s {-1 1} {
    rect metal4 [expr {$s * $dec_x - 8.0}] [expr {$mid_y - 3.0}] [expr {$s * $dec_x + 8.0}] [expr {$mid_y + 3.0}]
}
rect metal3 -1.0 [expr {$dec_y1 - 8.0}] 1.0 [expr {$dec_y1 + 8.0}]
rect metal3 -1.0 [expr {$dec_y0 - 8.0}] 1.0 [expr {$dec_y0 + 8.0}]
rect metal3 [expr {-$dec_x - 8.0}] [expr {$mid_y - 1.0}] [expr {-$dec_x + 8.0}] [expr {$mid_y + 1.0}]
rect metal3 [expr {$dec_x - 8.0}] [expr {$mid_y - 1.0}] [expr {$dec_x + 8.0}] [expr {$mid_y + 1.0}]
pin VSS metal3 -1.0 [expr {$mid_y - 1.0}] 1.0 [expr {$mid_y + 1.0}]

set s_end [expr {$dnw_x + 1.8}]
set vss_end [expr {$dnw_x + 4.5}]
foreach {s tag} {-1 A 1 B} {
    # lower S rail down to the top plates in m4, up to the S rails over the row in m3
    set xs [expr {$s * $s_end}]
    set ys [rail_mid S]
    stack24 $xs $ys
    dict lappend spans S $xs
    set plate_y [expr {$dec_y0 + $dec_hy - 3.0}]
    rect metal4 [expr {$xs - 0.6}] $plate_y [expr {$xs + 0.6}] [expr {$ys + 0.4}]
    rect metal4 [expr {$s * ($dec_x - 6.0)}] [expr {$plate_y - 1.0}] [expr {$xs + 0.6 * $s}] [expr {$plate_y + 1.0}]
    rect metal3 [expr {$xs - 0.5}] $ys [expr {$xs + 0.5}] [rail_mid S2]
    foreach net {S1 S2} {
        via via2 $xs [rail_mid $net] 0.6 0.6
        dict lappend spans $net $xs
    }

    # bottom plates out and up to the substrate tie on the outer R_b ring
    set xv [expr {$s * $vss_end}]
    lassign [dict get $substrate_tie $tag] xring yring
    set xv [expr {$s * max(abs($xv), abs($xring) + 2.0)}]
    rect metal3 [expr {$s * ($dec_x + 10.0)}] [expr {$dec_y0 - 1.0}] [expr {$xv + 0.5 * $s}] [expr {$dec_y0 + 1.0}]
    rect metal3 [expr {$xv - 0.5}] [expr {$dec_y0 - 1.0}] [expr {$xv + 0.5}] [expr {$yring + 0.5}]
    rect metal3 $xring [expr {$yring - 0.5}] [expr {$xv + 0.5 * $s}] [expr {$yring + 0.5}]
    rect metal2 [expr {$xring - 0.3}] [expr {$yring - 0.5}] [expr {$xring + 0.3}] [expr {$yring + 0.5}]
    via via2 $xring $yring 0.4 0.6
    via via1 $xring $yring 0.26 0.6
}

# Rails over the span of their taps, ports at the centre. Both rails of a
# pair get the same span, so the pair sees the same wiring load.
set pairs {DP DN DN DP GLO GLOB GLOB GLO RGA RGB RGB RGA}
foreach net [concat $below $above] {
    set xs [dict get $spans $net]
    if {[dict exists $pairs $net]} {lappend xs {*}[dict get $spans [dict get $pairs $net]]}
    set xs [lsort -real $xs]
    lassign [dict get $rail_y $net] y0 y1
    set x0 [expr {[lindex $xs 0] - 0.6}]
    set x1 [expr {[lindex $xs end] + 0.6}]
    rect metal2 $x0 $y0 $x1 $y1
    set xm [expr {($x0 + $x1) / 2.0}]
    if {$net in {RGA RGB}} {netname $net metal2 $xm [rail_mid $net]}
    if {$net in {RGA RGB S1 S2}} continue
    pin $net metal2 [expr {$xm - 0.5}] $y0 [expr {$xm + 0.5}] $y1
}

# Write out and report
finish core
