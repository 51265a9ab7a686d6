# lo_drv: the LO last stages of both phases, mirrored about x = 0, drawn for sky130A

source [file join [file dirname [info script]] draw.tcl]

# Sizes
set p_w 5.0
set p_nf 9
set n_w 4.5
set n_nf 4
set cd_side 17.9
set cc_side 27.2
# res_high_po as PCell, width and length (R_fb, R_S, R_B). The PCell draws only
# the kit's widths of 0.35, 0.69, 1.41, 2.85 and 5.73 um.
set rfb {0p35 0.35 10.0}
set rs {2p85 2.85 10.0}
set rb {1p41 1.41 11.0}

load lo_drv -silent
drc off

proc res_half_width {spec} {return [expr {[lindex $spec 1] / 2.0 + 0.775}]}
proc res_half_height {spec} {return [expr {[lindex $spec 2] / 2.0 + 2.855}]}
proc pad_offset {spec} {return [expr {[lindex $spec 2] / 2.0 + 1.0}]}

# Floorplan of phase B (x > 0); phase A is its mirror image about x = 0
set cc_half [expr {$cc_side / 2.0 + 0.93}]
set cc_hy [expr {$cc_side / 2.0 + 0.2}]
set cc_x [expr {0.6 + $cc_half}]
set cc_y [expr {1.0 + $cc_hy}]
set yr0 [expr {$cc_y + $cc_hy + 2.5}]

set xb [expr {0.6 + [res_half_width $rb]}]
set xs [expr {$xb + [res_half_width $rb] + 1.0 + [res_half_width $rs]}]
set xf [expr {$xs + [res_half_width $rs] + 1.0 + [res_half_width $rfb]}]
set xx [expr {$xf + [res_half_width $rfb] + 1.5}]
set p_half [expr {$p_nf * $pitch / 2.0 + 0.835}]
set n_half [expr {$n_nf * $pitch / 2.0 + 0.78}]
set xt [expr {$xx + 1.5 + max($p_half, $n_half)}]

set vss_rail [list [expr {$yr0 + 3.2}] [expr {$yr0 + 3.8}]]
set yn [expr {[lindex $vss_rail 1] + 0.67 + $n_w / 2.0}]
set yp [expr {$yn + $n_w / 2.0 + 0.995 + 1.0 + $p_w / 2.0 + 1.095}]
set rb_top [expr {$yr0 + 2 * [res_half_height $rb]}]
set vdd0 [expr {max($yp + $p_w / 2.0 + 0.715, $rb_top + 0.3)}]
set vdd_rail [list $vdd0 [expr {$vdd0 + 0.7}]]
set cd_half [expr {$cd_side / 2.0 + 0.93}]
set cd_hy [expr {$cd_side / 2.0 + 0.2}]
set cd_x [expr {$xf + [res_half_width $rfb] + 1.0 + $cd_half}]
set cd_y [expr {[lindex $vdd_rail 1] + 1.5 + $cd_hy}]

foreach {phase s} {A -1 B 1} {
    set m [expr {$s < 0}]
    set D D$phase
    set I I$phase
    set F F$phase
    set G [expr {$phase eq "A" ? "GLO" : "GLOB"}]

    # devices
    device sky130_fd_pr__cap_mim_m3_1 Cc$phase [expr {$s * $cc_x}] $cc_y w $cc_side l $cc_side
    device sky130_fd_pr__cap_mim_m3_1 Cd$phase [expr {$s * $cd_x}] $cd_y w $cd_side l $cd_side
    foreach {tag spec x} [list B $rb $xb S $rs $xs F $rfb $xf] {
        device sky130_fd_pr__res_high_po_[lindex $spec 0] R$tag$phase [expr {$s * $x}] \
            [expr {$yr0 + [res_half_height $spec]}] l [lindex $spec 2]
    }
    device sky130_fd_pr__nfet_01v8 MN$phase [expr {$s * $xt}] $yn w $n_w l 0.15 nf $n_nf \
        guard 1 viagb 100 viagt 0 viagl 0 viagr 0 full_metal 1
    device sky130_fd_pr__pfet_01v8 MP$phase [expr {$s * $xt}] $yp w $p_w l 0.15 nf $p_nf \
        guard 1 viagb 0 viagt 100 viagl 0 viagr 0 full_metal 1
    if {$m} {
        foreach cell [list CcA CdA RBA RSA RFA MNA MPA] {
            select cell $cell
            sideways
        }
        select clear
    }

    # inverter: gates, drains inward to the X spine, sources outward to the rails
    set cx [expr {$s * $xt}]
    set spine [expr {$s * $xx}]
    foreach {dev w nf pad yc rail} [list MN $n_w $n_nf 0.16 $yn $vss_rail MP $p_w $p_nf 0.205 $yp $vdd_rail] {
        set topodd [expr {($m && $nf % 2 == 0) ? 0 : 1}]
        gate_straps $cx $yc $w $nf $s $pad $topodd
        set src_parity [expr {($m && $nf % 2) ? 1 : 0}]
        set dy0 [expr {$yc + 0.15}]
        set dy1 [expr {$yc + $w / 2.0 - 0.05}]
        set sy0 [expr {$yc - $w / 2.0 + 0.05}]
        set sy1 [expr {$yc - 0.15}]
        sd_strap $cx $yc $w $nf [expr {1 - $src_parity}] $dy0 $dy1
        sd_strap $cx $yc $w $nf $src_parity $sy0 $sy1
        rect metal2 [expr {$spine - $s * 0.35}] $dy0 $cx $dy1
        set vh [expr {min($dy1 - $dy0 - 0.1, 0.8)}]
        rect via2 [expr {$spine - 0.2}] [expr {($dy0 + $dy1 - $vh) / 2.0}] [expr {$spine + 0.2}] [expr {($dy0 + $dy1 + $vh) / 2.0}]
        rect metal3 [expr {$spine - 0.3}] [expr {($dy0 + $dy1 - $vh) / 2.0 - 0.07}] [expr {$spine + 0.3}] [expr {($dy0 + $dy1 + $vh) / 2.0 + 0.07}]
        set out [expr {$cx + $s * ($nf * $pitch / 2.0 + 1.6)}]
        rect metal2 $cx $sy0 [expr {$out + 0.35 * $s}] $sy1
        set ry [expr {([lindex $rail 0] + [lindex $rail 1]) / 2.0}]
        rect metal2 [expr {$out - 0.35}] [expr {min($ry, $sy0)}] [expr {$out + 0.35}] [expr {max($ry, $sy1)}]
        via via1 $out $ry 0.26 0.4
    }
    set nt [expr {$yn + $n_w / 2.0 + 0.16}]
    set pb [expr {$yp - $p_w / 2.0 - 0.205}]
    rect metal1 [expr {$cx - 0.2}] $nt [expr {$cx + 0.2}] $pb
    pin $I metal1 [expr {$cx - 0.2}] [expr {($nt + $pb) / 2.0 - 0.2}] [expr {$cx + 0.2}] [expr {($nt + $pb) / 2.0 + 0.2}]

    # pfet ring and nfet ring onto their rails
    set ptop [expr {$yp + $p_w / 2.0 + 0.715}]
    foreach x [list [expr {$cx - $p_half + 0.3}] [expr {$cx + $p_half - 1.1}]] {
        rect metal1 $x $ptop [expr {$x + 0.8}] [lindex $vdd_rail 1]
    }

    # gate up to the bottom plate of C_d, over the VDD rail in m2
    set pt [expr {$yp + $p_w / 2.0 + 0.205}]
    rect metal1 [expr {$cx - 0.16}] $pt [expr {$cx + 0.16}] [expr {$pt + 0.36}]
    set cd_foot [expr {$cd_y - $cd_hy - 0.8}]
    rect metal2 [expr {$cx - 0.2}] $pt [expr {$cx + 0.2}] $cd_foot
    rect via1 [expr {$cx - 0.13}] [expr {$pt + 0.05}] [expr {$cx + 0.13}] [expr {$pt + 0.31}]
    via via2 $cx $cd_foot 0.4 0.4
    rect metal3 [expr {$cx - 0.5}] [expr {$cd_foot - 0.4}] [expr {$cx + 0.5}] [expr {$cd_y - $cd_hy + 0.1}]

    # X spine from the R_fb foot to the pfet drain
    set f_foot [expr {$yr0 + [res_half_height $rfb] - [pad_offset $rfb]}]
    set s_head [expr {$yr0 + [res_half_height $rs] + [pad_offset $rs]}]
    set p_drain [expr {$yp + $p_w / 4.0}]
    rect metal3 [expr {$spine - 0.3}] [expr {$f_foot - 0.4}] [expr {$spine + 0.3}] [expr {$p_drain + 0.3}]
    netname X$phase metal3 $spine [expr {($f_foot + $p_drain) / 2.0}]
    foreach {x y} [list [expr {$s * $xf}] $f_foot [expr {$s * $xs}] $s_head] {
        via via1 $x $y 0.26 0.5
        rect metal2 $x [expr {$y - 0.3}] $spine [expr {$y + 0.3}]
        via via2 $spine $y 0.4 0.4
    }

    # R_S foot to the top plate of Cc (m4), R_B foot to its bottom plate (m3)
    set s_foot [expr {$yr0 + [res_half_height $rs] - [pad_offset $rs]}]
    set x [expr {$s * $xs}]
    via via1 $x $s_foot 0.26 0.5
    stack24 $x $s_foot
    rect metal4 [expr {$x - 0.6}] [expr {$cc_y + $cc_hy - 4.0}] [expr {$x + 0.6}] [expr {$s_foot + 0.4}]
    set b_foot [expr {$yr0 + [res_half_height $rb] - [pad_offset $rb]}]
    set x [expr {$s * $xb}]
    via via1 $x $b_foot 0.26 0.5
    via via2 $x $b_foot 0.4 0.4
    rect metal3 [expr {$x - 0.4}] [expr {$cc_y + $cc_hy - 1.0}] [expr {$x + 0.4}] [expr {$b_foot + 0.3}]
    set b_head [expr {$yr0 + [res_half_height $rb] + [pad_offset $rb]}]
    via via1 $x $b_head 0.26 0.5

    # ports
    pin $G metal3 [expr {$s * $cc_x - 1.0}] 0 [expr {$s * $cc_x + 1.0}] [expr {$cc_y - $cc_hy + 0.5}]
    set f_head [expr {$yr0 + [res_half_height $rfb] + [pad_offset $rfb]}]
    pin $F metal1 [expr {$s * $xf - 0.125}] [expr {$f_head - 0.5}] [expr {$s * $xf + 0.125}] [expr {$f_head + 0.5}]
    set top [expr {$cd_y + $cd_hy + 1.5}]
    pin $D metal4 [expr {$s * $cd_x - 1.0}] [expr {$cd_y}] [expr {$s * $cd_x + 1.0}] $top
}

# rails shared by both phases
set reach [expr {$xt + $p_half + 2.0}]
rect metal1 [expr {-$reach}] [lindex $vss_rail 0] $reach [lindex $vss_rail 1]
rect metal1 [expr {-$reach}] [lindex $vdd_rail 0] $reach [lindex $vdd_rail 1]
pin VSS metal1 -0.5 [lindex $vss_rail 0] 0.5 [lindex $vss_rail 1]
pin VDD metal1 -0.5 [lindex $vdd_rail 0] 0.5 [lindex $vdd_rail 1]
set b_head [expr {$yr0 + [res_half_height $rb] + [pad_offset $rb]}]
rect metal2 [expr {-$xb - 0.3}] [expr {$b_head - 0.3}] [expr {$xb + 0.3}] [expr {$b_head + 0.3}]
pin VB metal2 -0.5 [expr {$b_head - 0.3}] 0.5 [expr {$b_head + 0.3}]

# Write out and report
finish lo_drv
