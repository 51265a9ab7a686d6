# core: the mixer switches, replica and reference pairs and S decoupling, drawn for sky130A

source [file join [file dirname [info script]] draw.tcl]

# Sizes (finger width w, fingers per instance); each switch is drawn as two halves
set w 5.0
set sw_nf 9
set rep_nf 3
set ref_nf 4
set dum_nf 2
set dec_side 30.0
set cr_side 17.0
set ck_side 10.0
set rb_l 40.0

set gap 0.3
set rail 1.0
set rail_pitch 1.5
set gate_rail 0.8
set gate_gap 2.0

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

# Rails: S (m2) under the row, then DP DN RX RR. Over the row only the two gate
# rails, narrow and 2 um apart to keep the coupling between phases low. They
# cross over at the centre, GLO lower on the left and GLOB lower on
# the right, so both phases get the same riser lengths and the same exposed
# rail edge. RGA and RGB get no rail: each reference gate rises straight into
# the plate of its C_r, which sits over the reference pair.
set below {S DP DN RX RR}
set above {GLO GLOB}
set rail_y [dict create S {-2.8 -1.8}]
set i 0
foreach net [lrange $below 1 end] {
    set top [expr {$dnw_bottom - 1.0 - $i * $rail_pitch}]
    dict set rail_y $net [list [expr {$top - $rail}] $top]
    incr i
}
set i 0
foreach net $above {
    set bottom [expr {$dnw_top + 1.0 + $i * ($gate_rail + $gate_gap)}]
    dict set rail_y $net [list $bottom [expr {$bottom + $gate_rail}]]
    incr i
}
set base [expr {[lindex [dict get $rail_y GLOB] 1] + 1.5}]
# Reference gate vias sit 0.5 um under C_r, where M7's via clears the GLOB
# crossover beside it at the centre
set ref_y [expr {$base - 0.5}]
proc rail_at {net x} {
    set pair {GLO GLOB GLOB GLO}
    if {$x > 0 && [dict exists $pair $net]} {set net [dict get $pair $net]}
    return [dict get $::rail_y $net]
}
proc rail_mid {net {x 0}} {
    lassign [rail_at $net $x] y0 y1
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
    set gy [expr {$gate in {RGA RGB} ? $ref_y : [rail_mid $gate $cx]}]
    rect metal1 [expr {$cx - 0.15}] [expr {$cy + $w / 2.0 + 0.16}] [expr {$cx + 0.15}] [expr {$gy + 0.3}]
    via via1 $cx $gy 0.26 0.6
    dict lappend spans $gate $cx
    if {$gate in {RGA RGB}} {
        via via2 $cx $gy 0.6 0.6
        rect metal3 [expr {$cx - 0.5}] $gy [expr {$cx + 0.5}] [expr {$base + 0.5}]
        netname $gate metal3 $cx $gy
    }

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

# Reference gate networks over the rails, phase A left and B right, from the
# centre out: C_r, R_b and C_k. C_r's bottom plate is the reference gate and
# lies over its reference device. R_b is drawn as two halves joined at their
# heads, and C_k's top plate is reached in m4 from C_r's bottom-plate strip.
set ck_half [expr {$ck_side / 2.0 + 0.93}]
set cr_half [expr {$cr_side / 2.0 + 0.93}]
set rb_half [expr {$rb_l / 4.0 + 2.855}]
foreach {tag s wave gnet} {A -1 GLO RGA B 1 GLOB RGB} {
    set mirror [expr {$s < 0}]
    set xr [expr {$s * (1.0 + $cr_half)}]
    set xb1 [expr {$s * (abs($xr) + $cr_half + 1.5 + 0.95)}]
    set xb2 [expr {$s * (abs($xb1) + 1.9 + 1.0)}]
    set xk [expr {$s * (abs($xb2) + 1.9 + 1.5 + $ck_half)}]
    set yr [expr {$base + $cr_side / 2.0 + 0.2}]
    set yk [expr {$base + $ck_side / 2.0 + 0.2}]
    set yb [expr {$base + $rb_half}]
    device sky130_fd_pr__cap_mim_m3_1 Cr$tag $xr $yr w $cr_side l $cr_side
    device sky130_fd_pr__cap_mim_m3_1 Ck$tag $xk $yk w $ck_side l $ck_side
    device sky130_fd_pr__res_high_po_0p35 Rb1$tag $xb1 $yb l [expr {$rb_l / 2.0}]
    device sky130_fd_pr__res_high_po_0p35 Rb2$tag $xb2 $yb l [expr {$rb_l / 2.0}] \
        viagl [expr {$mirror ? 100 : 0}] viagr [expr {$mirror ? 0 : 100}]
    if {$mirror} {
        foreach cell [list Cr$tag Ck$tag] {
            select cell $cell
            sideways
        }
        select clear
    }

    # C_r: top plate down to the wave rail in m4
    set xw [expr {$xr - $s * 3.0}]
    rect metal4 [expr {$xw - 0.5}] [expr {[rail_mid $wave $xw] - 0.4}] [expr {$xw + 0.5}] $yr
    stack24 $xw [rail_mid $wave $xw]
    dict lappend spans $wave $xw

    # C_k: top plate from C_r's bottom-plate strip, bottom plate out to S
    set strip [expr {$xr + $s * ($cr_side / 2.0 + 0.67)}]
    set ck_top [expr {$xk - $s * ($ck_side / 2.0 - 0.5)}]
    rect metal4 $strip [expr {$yk - 0.5}] $ck_top [expr {$yk + 0.5}]
    rect metal3 $xk [expr {$yk - 0.5}] [expr {$s * ($dnw_x + 1.8)}] [expr {$yk + 0.5}]
    dict set ck_feed $tag $yk
    dict set ck_outer $tag [expr {abs($xk) + $ck_half}]

    # R_b halves: gate foot to C_r's bottom plate, wave foot to the wave rail,
    # heads joined
    set foot [expr {$yb - $rb_l / 4.0 - 1.0}]
    set head [expr {$yb + $rb_l / 4.0 + 1.0}]
    set ytab [expr {$base + 1.0}]
    rect metal1 [expr {$xb1 - 0.2}] [expr {$ytab - 0.3}] [expr {$xb1 + 0.2}] $foot
    via via1 $xb1 $ytab 0.26 0.6
    via via2 $xb1 $ytab 0.6 0.6
    rect metal3 [expr {$xr + $s * $cr_half - $s * 0.5}] [expr {$ytab - 0.5}] $xb1 [expr {$ytab + 0.5}]
    rect metal1 [expr {$xb2 - 0.2}] [expr {[rail_mid $wave $xb2] - 0.3}] [expr {$xb2 + 0.2}] $foot
    via via1 $xb2 [rail_mid $wave $xb2] 0.26 0.6
    dict lappend spans $wave $xb2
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
    # lower S rail down to the top plates in m4, up to C_k's bottom plate in m3
    set xs [expr {$s * $s_end}]
    set ys [rail_mid S]
    stack24 $xs $ys
    dict lappend spans S $xs
    set plate_y [expr {$dec_y0 + $dec_hy - 3.0}]
    rect metal4 [expr {$xs - 0.6}] $plate_y [expr {$xs + 0.6}] [expr {$ys + 0.4}]
    rect metal4 [expr {$s * ($dec_x - 6.0)}] [expr {$plate_y - 1.0}] [expr {$xs + 0.6 * $s}] [expr {$plate_y + 1.0}]
    rect metal3 [expr {$xs - 0.5}] $ys [expr {$xs + 0.5}] [expr {[dict get $ck_feed $tag] + 0.5}]

    # bottom plates out past C_k and up to the substrate tie on the outer R_b ring
    set xv [expr {$s * $vss_end}]
    lassign [dict get $substrate_tie $tag] xring yring
    set xv [expr {$s * max(abs($xv), abs($xring) + 2.0, [dict get $ck_outer $tag] + 1.0)}]
    rect metal3 [expr {$s * ($dec_x + 10.0)}] [expr {$dec_y0 - 1.0}] [expr {$xv + 0.5 * $s}] [expr {$dec_y0 + 1.0}]
    rect metal3 [expr {$xv - 0.5}] [expr {$dec_y0 - 1.0}] [expr {$xv + 0.5}] [expr {$yring + 0.5}]
    rect metal3 $xring [expr {$yring - 0.5}] [expr {$xv + 0.5 * $s}] [expr {$yring + 0.5}]
    rect metal2 [expr {$xring - 0.3}] [expr {$yring - 0.5}] [expr {$xring + 0.3}] [expr {$yring + 0.5}]
    via via2 $xring $yring 0.4 0.6
    via via1 $xring $yring 0.26 0.6
}

# Rails over the span of their taps, ports at the centre. Both rails of a
# pair get the same span, so the pair sees the same wiring load.
set pairs {DP DN DN DP GLO GLOB GLOB GLO}
foreach net $below {
    set xs [dict get $spans $net]
    if {[dict exists $pairs $net]} {lappend xs {*}[dict get $spans [dict get $pairs $net]]}
    set xs [lsort -real $xs]
    lassign [dict get $rail_y $net] y0 y1
    set x0 [expr {[lindex $xs 0] - 0.6}]
    set x1 [expr {[lindex $xs end] + 0.6}]
    rect metal2 $x0 $y0 $x1 $y1
    set xm [expr {($x0 + $x1) / 2.0}]
    pin $net metal2 [expr {$xm - 0.5}] $y0 [expr {$xm + 0.5}] $y1
}

# Gate rails out to the outermost tap of either phase, ports on the lower halves
set reach 0
foreach x [concat [dict get $spans GLO] [dict get $spans GLOB]] {
    set reach [expr {max($reach, abs($x) + 0.6)}]
}
lassign [dict get $rail_y GLO] lo0 lo1
lassign [dict get $rail_y GLOB] hi0 hi1
set lo [expr {($lo0 + $lo1) / 2.0}]
set hi [expr {($hi0 + $hi1) / 2.0}]
rect metal2 [expr {-$reach}] $lo0 0.4 $lo1
rect metal2 -0.4 $lo0 0.4 $hi1
rect metal2 -0.4 $hi0 $reach $hi1
rect metal2 [expr {-$reach}] $hi0 -1.0 $hi1
rect metal2 1.0 $lo0 $reach $lo1

# GLOB crosses under the GLO jog in m3
via via2 -1.0 $hi 0.6 0.6
via via2 1.0 $lo 0.6 0.6
rect metal3 -1.5 $lo -0.5 $hi
rect metal3 -1.5 [expr {$lo - 0.4}] 1.5 [expr {$lo + 0.4}]
set xp [expr {$reach / 2.0}]
pin GLO metal2 [expr {-$xp - 0.5}] $lo0 [expr {-$xp + 0.5}] $lo1
pin GLOB metal2 [expr {$xp - 0.5}] $lo0 [expr {$xp + 0.5}] $lo1

# Write out and report
finish core
