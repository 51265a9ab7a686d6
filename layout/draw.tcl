# Placement and wiring helpers of the cell scripts, sourced by each

set outdir [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "."}]


snap internal
box values 0 0 1um 1um
set scale [lindex [box values] 2]
box values 0 0 0 0

proc iu {v} {
    return [expr {int(round($v * $::scale))}]
}

# contacts, painted after the wiring
set contacts {}

# Every x below is multiplied by mx, so a cell script can draw one half and
# set mx to -1 to draw its mirror image about x = 0.
set mx 1

proc rect {layer x0 y0 x1 y1} {
    set x0 [expr {$x0 * $::mx}]
    set x1 [expr {$x1 * $::mx}]
    set b [list [iu [expr {min($x0, $x1)}]] [iu [expr {min($y0, $y1)}]] \
        [iu [expr {max($x0, $x1)}]] [iu [expr {max($y0, $y1)}]]]
    if {$layer in {via1 via2 via3 viali nsc psc}} {
        lappend ::contacts $layer $b
        return
    }
    box values {*}$b
    paint $layer
}

proc paint_contacts {} {
    foreach {layer b} $::contacts {
        box values {*}$b
        paint $layer
    }
    set ::contacts {}
}

# move an instance so that its centre lands on x y
proc put {name x y {mirror 0}} {
    select cell $name
    if {$mirror} {sideways}
    set b [box values]
    set dx [expr {[iu $x] - ([lindex $b 0] + [lindex $b 2]) / 2}]
    set dy [expr {[iu $y] - ([lindex $b 1] + [lindex $b 3]) / 2}]
    if {$dx > 0} {move e $dx} elseif {$dx < 0} {move w [expr {-$dx}]}
    if {$dy > 0} {move n $dy} elseif {$dy < 0} {move s [expr {-$dy}]}
    select clear
}

proc device {kind name x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$kind $name {*}$args
    put $name [expr {$x * $::mx}] $y [expr {$::mx < 0}]
}

# a device turned a quarter clockwise, so a resistor lies along x
proc turned {kind name x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$kind $name {*}$args
    select cell $name
    clockwise 90
    select clear
    put $name [expr {$x * $::mx}] $y [expr {$::mx < 0}]
}

# contact regions with their metal pads, centred on x y
set viaspec {
    via1  {metal1 metal2 0.03 0.03}
    via2  {metal2 metal3 0.05 0.07}
    via3  {metal3 metal4 0.07 0.07}
}

proc via {type x y w h} {
    lassign [dict get $::viaspec $type] lower upper grow_lower grow_upper
    set hw [expr {$w / 2.0}]
    set hh [expr {$h / 2.0}]
    set gl [expr {$grow_lower + 0.06}]
    set gu [expr {$grow_upper + 0.06}]
    rect $lower [expr {$x - $hw - $gl}] [expr {$y - $hh - $gl}] [expr {$x + $hw + $gl}] [expr {$y + $hh + $gl}]
    rect $upper [expr {$x - $hw - $gu}] [expr {$y - $hh - $gu}] [expr {$x + $hw + $gu}] [expr {$y + $hh + $gu}]
    rect $type [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

# m2 to m4 stack
proc stack24 {x y} {
    via via2 $x $y 0.6 0.6
    via via3 $x $y 0.6 0.6
}

proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    set x0 [expr {$x0 * $::mx}]
    set x1 [expr {$x1 * $::mx}]
    box values [iu [expr {min($x0, $x1)}]] [iu [expr {min($y0, $y1)}]] \
        [iu [expr {max($x0, $x1)}]] [iu [expr {max($y0, $y1)}]]
    label $name center $layer
    port make
}

# a name for an inner net that the benches probe, on metal it already has
proc netname {name layer x y} {
    set x [expr {$x * $::mx}]
    box values [iu [expr {$x - 0.1}]] [iu [expr {$y - 0.1}]] [iu [expr {$x + 0.1}]] [iu [expr {$y + 0.1}]]
    label $name center $layer
}

# MOS geometry of the kit's PCell at L 0.15 (finger pitch 0.48 um)
set pitch 0.48

proc strip_x {cx nf k} {
    return [expr {$cx + ($k - $nf / 2.0) * $::pitch}]
}

proc gate_x {cx nf g} {
    return [expr {$cx + ($g + 0.5 - $nf / 2.0) * $::pitch}]
}

proc half_width {nf} {
    return [expr {$nf * $::pitch / 2.0 + 0.78}]
}

# Gate pads alternate between top and bottom at L 0.15, so both pad rows are
# strapped in m1 and joined by a link beside the outer strip. side (+1 or -1)
# places the link, pad is the pad's distance from the diffusion (nfet 0.16,
# pfet 0.205), and topodd is 0 for a mirrored device with an even finger count.
proc gate_straps {cx cy w nf side {pad 0.16} {topodd 1}} {
    set half [expr {$nf * $::pitch / 2.0}]
    set link0 [expr {$cx + $side * ($half + 0.30)}]
    set link1 [expr {$cx + $side * ($half + 0.44)}]
    set lo [expr {min($link0, $link1)}]
    set hi [expr {max($link0, $link1)}]
    set top {}
    set bottom {}
    for {set g 0} {$g < $nf} {incr g} {
        if {$g % 2 == $topodd} {lappend top [gate_x $cx $nf $g]} else {lappend bottom [gate_x $cx $nf $g]}
    }
    set top0 [expr {$cy + $w / 2.0 + $pad}]
    set bot1 [expr {$cy - $w / 2.0 - $pad}]
    foreach xs [list $top $bottom] y0 [list $top0 [expr {$bot1 - 0.23}]] {
        if {[llength $xs] == 0} continue
        rect metal1 [expr {min([lindex $xs 0] - 0.145, $lo)}] $y0 \
            [expr {max([lindex $xs end] + 0.145, $hi)}] [expr {$y0 + 0.23}]
    }
    rect metal1 $lo [expr {$bot1 - 0.23}] $hi [expr {$top0 + 0.23}]
}

# m2 strap over the strips of one parity, with a via on every strip
proc sd_strap {cx cy w nf parity y0 y1} {
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k % 2 == $parity} {lappend xs [strip_x $cx $nf $k]}
    }
    rect metal2 [expr {[lindex $xs 0] - 0.16}] $y0 [expr {[lindex $xs end] + 0.16}] $y1
    foreach x $xs {
        rect metal1 [expr {$x - 0.16}] $y0 [expr {$x + 0.16}] $y1
        rect via1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
    }
}

# paint the contacts, run Magic's DRC, report it and write the GDS
proc finish {cell} {
    paint_contacts
    select top cell
    drc on
    drc check
    drc catchup
    set errors 0
    foreach {why boxes} [drc listall why] {
        set first [lmap v [lindex $boxes 0] {expr {$v / double($::scale)}}]
        puts "$cell: DRC [llength $boxes] x $why, first at $first um"
        incr errors [llength $boxes]
    }
    puts "$cell: DRC errors $errors"
    file mkdir $::outdir
    gds write $::outdir/$cell.gds
    quit -noprompt
}
