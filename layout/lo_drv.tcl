# lo_drv: both phases' current-limited LO last stages and their bias copies, drawn for sky130A

source [file join [file dirname [info script]] draw.tcl]

# Sizes (5 um fingers unless given)
set w 5.0
set sw_p_nf 12
set src_p_nf 60
set src_n_nf 24
set sw_n_nf 5
# The nfet switch is five 5.33 um fingers (W 26.65 um): a 6 um finger breaks the
# spacing to the bias copies above the VSS rail.
set sw_n_w 5.33
# bias copies: M14, M13 (two fingers), M9 and M11, M10 and M12
set m14_w 6.0
set m13_w 15.0
set copy_w 12.0
set on_w 2.65
set cd_side 17.9
set cc_side 38.7
# The kit's PCell clamps a MIM's sides to 30 um unless given larger limits.
set mim_max {wmax 40 lmax 40}
# res_high_po as PCell, width and length
set rfb {0p35 0.35 10.0}
set rud {1p41 1.41 24.0}
set rb {1p41 1.41 7.0}

set nmos {sky130_fd_pr__nfet_01v8}
set pmos {sky130_fd_pr__pfet_01v8}

load lo_drv -silent
drc off

# PCell outlines: MOSFET half width, resistor length, head offset and half
# height once turned
proc mos_half {nf} {return [expr {$nf * $::pitch / 2.0 + 0.835}]}
proc pfet_length {w} {return [expr {$w + 2.19}]}
proc nfet_length {w} {return [expr {$w + 2.1}]}
proc res_length {spec} {return [expr {[lindex $spec 2] + 5.82}]}
proc res_head {spec} {return [expr {[lindex $spec 2] / 2.0 + 1.0}]}
proc res_half_height {spec} {return [expr {[lindex $spec 1] / 2.0 + 0.83}]}
proc strip_span {cx nf} {
    return [list [expr {[strip_x $cx $nf 0] - 0.16}] [expr {[strip_x $cx $nf $nf] + 0.16}]]
}
proc strip_range {cx nf parity} {
    set first [expr {$parity ? 1 : 0}]
    set last [expr {($nf % 2 == $parity) ? $nf : $nf - 1}]
    return [list [expr {[strip_x $cx $nf $first] - 0.16}] [expr {[strip_x $cx $nf $last] + 0.16}]]
}

# Floorplan of phase B (x > 0), bottom to top: Cc, R_B, VSS rail, the nfet
# switch row (R_d, switch), the nfet source row (R_fb, source), the pfet
# source row, the pfet switch row (R_u, switch), VDD rail, C_d. Phase A is
# its mirror image. The bias copies sit in the same rows on the centre line:
# M14 upright in the pfet switch row, M13 turned across the pfet source row,
# M11 over M9 turned across the nfet source row, and M10 and M12 upright at
# nb_x and bp_x just above the VSS rail.
set nb_x -1.41
set bp_x 1.41
set centre_p [mos_half 1]
set centre_n [expr {$bp_x + [mos_half 1]}]
set m13_half [expr {[pfet_length $m13_w] / 2.0}]
set copy_half [expr {[nfet_length $copy_w] / 2.0}]
set cc_w [expr {$cc_side + 1.86}]
set cc_h [expr {$cc_side + 0.4}]
set cc_x [expr {1.5 + $cc_w / 2.0}]
set cc_y [expr {$cc_h / 2.0}]
set cc_top $cc_h

set rb_y [expr {$cc_top + 0.6 + [res_half_height $rb] + 0.18}]
set rb_x [expr {0.6 + [res_length $rb] / 2.0}]
set vss_rail [list [expr {$rb_y + [res_half_height $rb] + 0.78}] 0]
lset vss_rail 1 [expr {[lindex $vss_rail 0] + 4.0}]

set yc3 [expr {[lindex $vss_rail 1] + 3.17 + 7.9}]
set yc4 [expr {[lindex $vss_rail 1] + $sw_n_w / 2.0 + 0.67}]
set yc2 [expr {$yc3 + 3.55 + 1.2 + 3.595}]
set yc1 [expr {$yc2 + 7.19 + 0.8}]
set vdd_rail [list [expr {$yc1 + 3.215}] [expr {$yc1 + 7.215}]]

# The turned M13 sets the width of the pfet source row.
set outer [expr {max($centre_p + 0.6 + [res_length $rud] + 1.0 + 2 * [mos_half $sw_p_nf], \
    $m13_half + 0.4 + 2 * [mos_half $src_p_nf])}]
set sw_p_x [expr {$outer - [mos_half $sw_p_nf]}]
set src_p_x [expr {$outer - [mos_half $src_p_nf]}]
set src_n_x [expr {$outer - [mos_half $src_n_nf]}]
set sw_n_x [expr {$outer - [mos_half $sw_n_nf]}]
set ru_x [expr {$centre_p + 0.6 + [res_length $rud] / 2.0}]
set rd_x [expr {$centre_n + 0.6 + [res_length $rud] / 2.0}]
set rfb_x [expr {$copy_half + 0.6 + [res_length $rfb] / 2.0}]
set ia_x [expr {$outer + 0.8}]
set spine {2.5 8.5}

set cd_w [expr {$cd_side + 1.86}]
set cd_h [expr {$cd_side + 0.4}]
set cd_x [expr {$ia_x + 0.3 - $cd_w / 2.0}]
set cd_y [expr {[lindex $vdd_rail 1] + 1.2 + $cd_h / 2.0}]

# Source and drain straps of one device: strips of parity 0 on the upper
# half, the others on the lower half
proc mos_straps {cx cy nf w} {
    sd_strap $cx $cy $w $nf 0 [expr {$cy + 0.15}] [expr {$cy + $w / 2.0 - 0.05}]
    sd_strap $cx $cy $w $nf 1 [expr {$cy - $w / 2.0 + 0.05}] [expr {$cy - 0.15}]
}

# The same for a turned device, whose strips run along x with strip 0 on
# top: the strips of one parity strapped over the half on side (+1 or -1)
proc turned_strap {cx cy w nf parity side} {
    set ys {}
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k % 2 == $parity} {lappend ys [expr {$cy + ($nf / 2.0 - $k) * $::pitch}]}
    }
    set x0 [expr {$cx + $side * 0.15}]
    set x1 [expr {$cx + $side * ($w / 2.0 - 0.05)}]
    rect metal2 $x0 [expr {[lindex $ys end] - 0.16}] $x1 [expr {[lindex $ys 0] + 0.16}]
    foreach y $ys {
        rect metal1 $x0 [expr {$y - 0.16}] $x1 [expr {$y + 0.16}]
        rect via1 $x0 [expr {$y - 0.13}] $x1 [expr {$y + 0.13}]
    }
}

# m2 strap under m3 and m4, with via 2 and via 3 over all of it. Wide m3
# and m4 need 0.4 um to their neighbours, so they stop short where the
# strap ends at the finger's centre gap.
proc tripled {x0 y0 x1 y1} {
    rect metal2 $x0 $y0 $x1 $y1
    rect metal3 $x0 [expr {$y0 + 0.05}] $x1 [expr {$y1 - 0.05}]
    rect metal4 $x0 [expr {$y0 + 0.05}] $x1 [expr {$y1 - 0.05}]
    rect via2 [expr {$x0 + 0.1}] [expr {$y0 + 0.15}] [expr {$x1 - 0.1}] [expr {$y1 - 0.15}]
    rect via3 [expr {$x0 + 0.15}] [expr {$y0 + 0.2}] [expr {$x1 - 0.15}] [expr {$y1 - 0.2}]
}

# resistor head up to m4
proc head_to_m4 {x y} {
    via via1 $x $y 0.26 0.26
    via via2 $x $y 0.4 0.4
    via via3 $x $y 0.6 0.6
}

foreach {phase s} {B 1 A -1} {
    set mx $s
    set G [expr {$phase eq "A" ? "GLO" : "GLOB"}]

    # devices
    device sky130_fd_pr__cap_mim_m3_1 Cc$phase $cc_x $cc_y w $cc_side l $cc_side {*}$mim_max
    device sky130_fd_pr__cap_mim_m3_1 Cd$phase $cd_x $cd_y w $cd_side l $cd_side
    turned sky130_fd_pr__res_high_po_[lindex $rb 0] Rb$phase $rb_x $rb_y l [lindex $rb 2]
    turned sky130_fd_pr__res_high_po_[lindex $rud 0] Ru$phase $ru_x $yc1 l [lindex $rud 2]
    turned sky130_fd_pr__res_high_po_[lindex $rud 0] Rd$phase $rd_x $yc4 l [lindex $rud 2]
    turned sky130_fd_pr__res_high_po_[lindex $rfb 0] Rfb$phase $rfb_x $yc3 l [lindex $rfb 2]
    device $pmos SwP$phase $sw_p_x $yc1 w $w l 0.15 nf $sw_p_nf \
        guard 1 viagb 0 viagt 100 viagl 0 viagr 0 full_metal 1
    device $pmos SrcP$phase $src_p_x $yc2 w $w l 0.15 nf $src_p_nf \
        guard 1 viagb 0 viagt 0 viagl 0 viagr 0 full_metal 1
    device $nmos SrcN$phase $src_n_x $yc3 w $w l 0.15 nf $src_n_nf \
        guard 1 viagb 0 viagt 0 viagl 0 viagr 0 full_metal 1
    device $nmos SwN$phase $sw_n_x $yc4 w $sw_n_w l 0.15 nf $sw_n_nf \
        guard 1 viagb 100 viagt 0 viagl 0 viagr 0 full_metal 1

    # gates: switches linked outward to IA, sources inward to BP and NB
    gate_straps $sw_p_x $yc1 $w $sw_p_nf 1 0.205
    gate_straps $src_p_x $yc2 $w $src_p_nf -1 0.205
    gate_straps $src_n_x $yc3 $w $src_n_nf -1 0.16
    gate_straps $sw_n_x $yc4 $sw_n_w $sw_n_nf 1 0.16
    foreach {cx nf} [list $sw_p_x $sw_p_nf $src_p_x $src_p_nf $src_n_x $src_n_nf $sw_n_x $sw_n_nf] \
        yc [list $yc1 $yc2 $yc3 $yc4] width [list $w $w $w $sw_n_w] {
        mos_straps $cx $yc $nf $width
    }

    # VDD down to the pfet switch, n1 from it to the source's upper half.
    # The plates between rows span every strip of the switch.
    lassign [strip_span $sw_p_x $sw_p_nf] x0 x1
    tripled $x0 [expr {$yc1 + 0.15}] $x1 [lindex $vdd_rail 1]
    tripled $x0 [expr {$yc2 + 0.15}] $x1 [expr {$yc1 - 0.15}]
    lassign [strip_range $src_p_x $src_p_nf 0] x0 x1
    tripled [expr {max($x0, [lindex $spine 1] + 0.4)}] [expr {$yc2 + 0.15}] $x1 [expr {$yc2 + $w / 2.0 - 0.05}]

    # n2 from the nfet source's lower half to the switch, VSS below it
    lassign [strip_range $src_n_x $src_n_nf 1] x0 x1
    tripled $x0 [expr {$yc3 - $w / 2.0 + 0.05}] $x1 [expr {$yc3 - 0.15}]
    lassign [strip_span $sw_n_x $sw_n_nf] x0 x1
    tripled $x0 [expr {$yc4 + 0.15}] $x1 [expr {$yc3 - 0.15}]
    tripled $x0 [lindex $vss_rail 0] $x1 [expr {$yc4 - 0.15}]

    # YA: both source drains in one m3 plate, under an m4 plate that runs
    # down the spine to Cc's top plate
    set ya0 [expr {$yc3 + 0.15}]
    set ya1 [expr {$yc2 - 0.15}]
    lassign [strip_range $src_p_x $src_p_nf 1] x0 x1
    rect metal2 $x0 [expr {$yc2 - $w / 2.0 + 0.05}] $x1 $ya1
    lassign [strip_range $src_n_x $src_n_nf 0] x0 x1
    rect metal2 $x0 $ya0 $x1 [expr {$yc3 + $w / 2.0 - 0.05}]
    set plate1 [expr {max([lindex [strip_range $src_p_x $src_p_nf 1] 1], [lindex [strip_range $src_n_x $src_n_nf 0] 1])}]
    rect metal3 [lindex $spine 0] [expr {$ya0 + 0.05}] $plate1 [expr {$ya1 - 0.05}]
    rect metal4 [lindex $spine 0] [expr {$ya0 + 0.05}] $plate1 [expr {$ya1 - 0.05}]
    rect via3 [expr {[lindex $spine 0] + 0.15}] [expr {$ya0 + 0.2}] [expr {$plate1 - 0.15}] [expr {$ya1 - 0.2}]
    lassign [strip_range $src_p_x $src_p_nf 1] x0 x1
    rect via2 [expr {$x0 + 0.1}] [expr {$yc2 - $w / 2.0 + 0.15}] [expr {$x1 - 0.1}] [expr {$yc2 - 0.3}]
    lassign [strip_range $src_n_x $src_n_nf 0] x0 x1
    rect via2 [expr {$x0 + 0.1}] [expr {$yc3 + 0.3}] [expr {$x1 - 0.1}] [expr {$yc3 + $w / 2.0 - 0.15}]
    rect metal4 [lindex $spine 0] [expr {$cc_top - 6.0}] [lindex $spine 1] [expr {$yc1 + 0.6}]
    netname Y$phase metal3 [expr {($plate1 + $src_n_x) / 2.0}] [expr {($ya0 + $ya1) / 2.0}]

    # R_u and R_d: YA heads up to the spine, R_fb's into the plate
    foreach {x y spec} [list $ru_x $yc1 $rud $rd_x $yc4 $rud] {
        head_to_m4 [expr {$x - [res_head $spec]}] $y
    }
    set x [expr {$rfb_x - [res_head $rfb]}]
    via via1 $x $yc3 0.26 0.26
    via via2 $x $yc3 0.4 0.4
    set x [expr {$ru_x + [res_head $rud]}]
    rect metal1 [expr {$x - 0.3}] $yc1 [expr {$x + 0.3}] [lindex $vdd_rail 1]
    set x [expr {$rd_x + [res_head $rud]}]
    rect metal1 [expr {$x - 0.3}] [lindex $vss_rail 0] [expr {$x + 0.3}] $yc4
    set x [expr {$rfb_x + [res_head $rfb]}]
    pin F$phase metal1 [expr {$x - 0.5}] [expr {$yc3 - 0.125}] [expr {$x + 0.5}] [expr {$yc3 + 0.125}]

    # IA: C_d's bottom plate down the outer edge to both switch gates
    foreach {cx nf yc} [list $sw_p_x $sw_p_nf $yc1 $sw_n_x $sw_n_nf $yc4] {
        set link [expr {$cx + $nf * $pitch / 2.0 + 0.30}]
        rect metal1 $link [expr {$yc - 0.15}] [expr {$ia_x + 0.2}] [expr {$yc + 0.15}]
        via via1 $ia_x $yc 0.26 0.26
        via via2 $ia_x $yc 0.4 0.4
    }
    rect metal3 [expr {$ia_x - 0.3}] [expr {$yc4 - 0.33}] [expr {$ia_x + 0.3}] [expr {$cd_y - $cd_h / 2.0 + 1.0}]
    pin I$phase metal3 [expr {$ia_x - 0.3}] [expr {$yc3 - 0.5}] [expr {$ia_x + 0.3}] [expr {$yc3 + 0.5}]

    # R_B: VB head to the centre, GLO head down into Cc's bottom plate
    set x [expr {$rb_x + [res_head $rb]}]
    via via1 $x $rb_y 0.26 0.26
    via via2 $x $rb_y 0.4 0.4
    rect metal3 [expr {$x - 0.4}] [expr {$cc_top - 1.0}] [expr {$x + 0.4}] [expr {$rb_y + 0.33}]
    set x [expr {$rb_x - [res_head $rb]}]
    via via1 $x $rb_y 0.26 0.26
    rect metal2 0 [expr {$rb_y - 0.3}] $x [expr {$rb_y + 0.3}]

    # ports on the plates
    pin $G metal3 [expr {$cc_x - 1.0}] 0.1 [expr {$cc_x + 1.0}] 0.6
    pin D$phase metal4 [expr {$cd_x - 1.0}] [expr {$cd_y - 1.0}] [expr {$cd_x + 1.0}] [expr {$cd_y + 1.0}]
}
set mx 1

# Bias copies on the centre line. M13, M11 and M9 are turned, so their long
# fingers lie across the gaps that the phases leave in the source rows. M14's
# top is level with the switches', so its guard ring meets the VDD rail.
set m14_y [expr {$yc1 + ([pfet_length $w] - [pfet_length $m14_w]) / 2.0}]
set m11_y [expr {$yc3 + 2.6}]
set m9_y [expr {$yc3 - 0.4}]
set on_y [expr {[lindex $vss_rail 1] + [nfet_length $on_w] / 2.0 - 0.38}]
device $pmos M14 0 $m14_y w $m14_w l 0.15 nf 1 guard 1 viagb 0 viagt 100 viagl 0 viagr 0 full_metal 1
turned $pmos M13 0 $yc2 w $m13_w l 0.15 nf 2 guard 1 viagb 0 viagt 0 viagl 0 viagr 0 full_metal 1
turned $nmos M11 0 $m11_y w $copy_w l 0.15 nf 1 guard 1 viagb 0 viagt 0 viagl 0 viagr 0 full_metal 1
turned $nmos M9 0 $m9_y w $copy_w l 0.15 nf 1 guard 1 viagb 0 viagt 0 viagl 0 viagr 0 full_metal 1
device $nmos M10 $nb_x $on_y w $on_w l 0.15 nf 1 guard 1 viagb 100 viagt 0 viagl 0 viagr 0 full_metal 1
device $nmos M12 $bp_x $on_y w $on_w l 0.15 nf 1 guard 1 viagb 100 viagt 0 viagl 0 viagr 0 full_metal 1
mos_straps 0 $m14_y 1 $m14_w
foreach cx [list $nb_x $bp_x] {
    mos_straps $cx $on_y 1 $on_w
}

# Turned straps: M13's source (outer strips) left, drain right; M11's drain
# (upper strip) left, source right; M9's source (upper strip) left, drain right
turned_strap 0 $yc2 $m13_w 2 0 -1
turned_strap 0 $yc2 $m13_w 2 1 1
turned_strap 0 $m11_y $copy_w 1 0 -1
turned_strap 0 $m11_y $copy_w 1 1 1
turned_strap 0 $m9_y $copy_w 1 0 -1
turned_strap 0 $m9_y $copy_w 1 1 1

# BP and NB lines along the bottom gate straps of their rows
set bp_y [expr {$yc2 - $w / 2.0 - 0.205}]
set nb_y [expr {$yc3 - $w / 2.0 - 0.16}]
set bp_end [expr {$src_p_x - $src_p_nf * $pitch / 2.0 - 0.44}]
set nb_end [expr {$src_n_x - $src_n_nf * $pitch / 2.0 - 0.44}]
rect metal1 [expr {-$bp_end}] [expr {$bp_y - 0.23}] $bp_end $bp_y
rect metal1 [expr {-$nb_end}] [expr {$nb_y - 0.23}] $nb_end $nb_y
netname BP metal1 4.0 [expr {$bp_y - 0.115}]
pin NB metal1 -0.14 [expr {$nb_y - 0.23}] 0.14 $nb_y

# gate pads at the ends of the turned devices down to their lines. M13's
# two gates have one pad each, below the middle at the right end and above
# it at the left.
set x [expr {$m13_w / 2.0 + 0.205}]
rect metal1 $x [expr {$bp_y - 0.23}] [expr {$x + 0.23}] [expr {$yc2 - 0.095}]
rect metal1 [expr {-$x - 0.23}] [expr {$bp_y - 0.23}] [expr {-$x}] [expr {$yc2 + 0.385}]
set x [expr {$copy_w / 2.0 + 0.16}]
foreach side {1 -1} {
    rect metal1 [expr {$side * $x}] [expr {$nb_y - 0.23}] [expr {$side * ($x + 0.23)}] [expr {$m11_y + 0.145}]
}

# M11's drain up and M13's drain down onto the BP line, one on each side
foreach xd {-3.0 3.0} y [list [expr {$m11_y + 0.08}] [expr {$yc2 - 0.16}]] {
    rect metal2 [expr {$xd - 0.16}] [expr {$bp_y - 0.115}] [expr {$xd + 0.16}] $y
    via via1 $xd [expr {$bp_y - 0.115}] 0.26 0.26
}

# M9's drain down onto the NB line
set xd 3.0
rect metal2 [expr {$xd - 0.16}] [expr {$nb_y - 0.335}] [expr {$xd + 0.16}] [expr {$m9_y - 0.08}]
via via1 $xd [expr {$nb_y - 0.115}] 0.26 0.26

# M14: source up to VDD, drain (n6) down to M13's source
lassign [strip_range 0 1 0] x0 x1
rect metal2 $x0 [expr {$m14_y + 0.15}] $x1 [lindex $vdd_rail 1]
lassign [strip_range 0 1 1] x0 x1
rect metal2 $x0 [expr {$yc2 + 0.32}] $x1 [expr {$m14_y - 0.15}]
rect metal2 -0.5 [expr {$yc2 + 0.32}] $x1 [expr {$yc2 + 0.64}]

# n5 from M9 down to M10 in m2, n7 from M11 down to M12 in m3 over M9, the
# switch copies' sources to VSS
set drain_y [expr {$on_y + 0.05 + $on_w / 4.0}]
lassign [strip_range $nb_x 1 0] x0 x1
rect metal2 $x0 [expr {$on_y + 0.15}] $x1 [expr {$m9_y + 0.4}]
lassign [strip_range $bp_x 1 0] x0 x1
set xd [expr {($x0 + $x1) / 2.0}]
via via2 $xd [expr {$m11_y - 0.24}] 0.4 0.4
via via2 $xd $drain_y 0.4 0.4
rect metal3 [expr {$xd - 0.2}] $drain_y [expr {$xd + 0.2}] [expr {$m11_y - 0.24}]
foreach cx [list $nb_x $bp_x] {
    lassign [strip_range $cx 1 1] x0 x1
    rect metal2 $x0 [lindex $vss_rail 0] $x1 [expr {$on_y - 0.15}]
}

# always-on gates: M10 and M12 to VDD down the centre in m3, M14 to VSS up
# beside it. The single-finger pads left unconnected get enough m1 to meet
# its minimum area.
set top_pad [expr {$on_y + $on_w / 2.0 + 0.16}]
foreach x [list $nb_x $bp_x] {
    rect metal1 [expr {$x - 0.3}] [expr {$on_y - $on_w / 2.0 - 0.39}] [expr {$x + 0.3}] [expr {$on_y - $on_w / 2.0 - 0.16}]
}
rect metal1 -0.3 [expr {$m14_y + $m14_w / 2.0 + 0.205}] 0.3 [expr {$m14_y + $m14_w / 2.0 + 0.435}]
rect metal1 [expr {$nb_x - 0.145}] $top_pad [expr {$bp_x + 0.145}] [expr {$top_pad + 0.23}]
via via1 0 [expr {$top_pad + 0.115}] 0.26 0.26
via via2 0 [expr {$top_pad + 0.115}] 0.4 0.4
rect metal3 -0.2 [expr {$top_pad - 0.1}] 0.2 [lindex $vdd_rail 1]
set bottom_pad [expr {$m14_y - $m14_w / 2.0 - 0.205}]
rect metal1 -0.145 [expr {$bottom_pad - 0.23}] 0.145 $bottom_pad
rect metal1 -1.185 [expr {$bottom_pad - 0.8}] 0.145 [expr {$bottom_pad - 0.23}]
via via1 -1.0 [expr {$bottom_pad - 0.6}] 0.26 0.26
via via2 -1.0 [expr {$bottom_pad - 0.6}] 0.4 0.4
rect metal3 -1.2 [lindex $vss_rail 0] -0.8 [expr {$bottom_pad - 0.4}]

# n-well over both pfet rows, joined between the rows at the switches and M14
rect nwell [expr {-$outer}] [expr {$yc2 - 3.595}] $outer [expr {$yc2 + 3.595}]
foreach x [list [expr {-$sw_p_x}] $sw_p_x] {
    rect nwell [expr {$x - [mos_half $sw_p_nf]}] [expr {$yc2 + 3.5}] [expr {$x + [mos_half $sw_p_nf]}] [expr {$yc1 - 3.5}]
}
rect nwell [expr {-$centre_p}] [expr {$yc2 + 3.5}] $centre_p [expr {$m14_y - [pfet_length $m14_w] / 2.0 + 0.1}]

# rails shared by both phases, m1 to m3 with vias over their length
foreach rail [list $vss_rail $vdd_rail] name {VSS VDD} {
    lassign $rail y0 y1
    foreach layer {metal1 metal2 metal3} {
        rect $layer [expr {-$outer}] $y0 $outer $y1
    }
    rect via1 [expr {-$outer + 0.1}] [expr {$y0 + 0.1}] [expr {$outer - 0.1}] [expr {$y1 - 0.1}]
    rect via2 [expr {-$outer + 0.15}] [expr {$y0 + 0.15}] [expr {$outer - 0.15}] [expr {$y1 - 0.15}]
    pin $name metal2 -0.5 $y0 0.5 $y1
}
pin VB metal2 -0.5 [expr {$rb_y - 0.3}] 0.5 [expr {$rb_y + 0.3}]

# Write out and report
finish lo_drv
