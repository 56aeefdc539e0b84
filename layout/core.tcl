# run from build/layout (make layout)

# sizes, as in netlist/core.sp (w in um for the whole device, cascode_w for one finger)
set ring_p      {w 30 l 0.15 nf 6}
set ring_n      {w 8 l 0.15 nf 2}
set ring_mim    4.2
set dummy_n     {w 4.6 l 0.15 nf 1}
set cascode_w   4.0
set cascode_l   0.25
set cascode_nf  {72 2 4 8 16 32 64}
set vring_mim   28.3
set vring_grid  {5 2}

# floorplan
# the spines keep unrelated metal3 1.34 um from every capm edge (capm.11)
set order {1 7 2 6 3 5 4}
set pitch 10.4
set spine 4.7

# drawing primitives, in um
proc grid {v} { return [expr {round($v * 200) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    set xa [grid [expr {min($x1, $x2)}]]
    set xb [grid [expr {max($x1, $x2)}]]
    set ya [grid [expr {min($y1, $y2)}]]
    set yb [grid [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc square {layer x y side} {
    set h [expr {$side / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc hwire {layer x1 x2 y width} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# stacked vias between two metals (li is 0)
proc via {x y from to} {
    set pads {0.17 0.35 0.37 0.40 0.40}
    set cuts {mcon via1 via2 via3}
    set sides {0.17 0.26 0.28 0.32}
    for {set level $from} {$level <= $to} {incr level} {
        if {$level > 0} { square metal$level $x $y [lindex $pads $level] }
    }
    for {set level $from} {$level < $to} {incr level} {
        square [lindex $cuts $level] $x $y [lindex $sides $level]
    }
}

# ports in the subcircuit's order, other labels for probing
set ports {vdd vss vbc x0 x1 x2 x3 x4 x5 x6 g1 g2 g3 g4 g5 g6 pha phb}

proc label_on {name layer x y} {
    global ports
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
    set index [lsearch $ports $name]
    if {$index >= 0} { port make [expr {$index + 1}] }
}

# device from the kit generator, origin at its centre; w is per finger there
proc device {name type x y params} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$params]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    identify $name
}

proc mos {name type x y w l nf} {
    device $name ${type}_01v8 $x $y [list w [expr {$w / $nf}] l $l nf $nf guard 1]
}

# geometry of a generated device: strip pitch, strip x, gate pad x, guard ring centre
# the generator keeps fingers at least 0.48 um apart, for the gate pads that alternate top and bottom
proc finger_pitch {l nf} { return [expr {$nf == 1 ? $l + 0.29 : max(0.48, $l + 0.29)}] }

proc strips {l nf} {
    set pitch [finger_pitch $l $nf]
    set xs {}
    for {set i 0} {$i <= $nf} {incr i} { lappend xs [expr {($i - $nf / 2.0) * $pitch}] }
    return $xs
}

proc gate_pads {l nf top} {
    if {$nf == 1} { return {0} }
    set pitch [finger_pitch $l $nf]
    set xs {}
    for {set j [expr {$top ? 2 : 1}]} {$j <= $nf} {incr j 2} {
        lappend xs [expr {($j - 0.5 - $nf / 2.0) * $pitch}]
    }
    return $xs
}

proc guard_x {l nf} { return [expr {$nf * [finger_pitch $l $nf] / 2.0 + 0.57}] }
proc gate_y {type w nf} { return [expr {$w / $nf / 2.0 + ($type eq "pfet" ? 0.32 : 0.275)}] }
proc half_height {type w nf} { return [expr {$w / $nf / 2.0 + ($type eq "pfet" ? 1.095 : 0.995)}] }

# gate bar across every pad on one side, run out to x
proc gate_bar {x y type w l nf top to} {
    set pads [gate_pads $l $nf $top]
    set gy [expr {$y + ($top ? 1 : -1) * [gate_y $type $w $nf]}]
    set xs [list $to [expr {$x + [lindex $pads 0] - 0.145}] [expr {$x + [lindex $pads end] + 0.145}]]
    hwire metal1 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $gy 0.23
    return $gy
}

# via1 on every other strip (first = 0 or 1) at height y
proc strap_vias {x y l nf first} {
    set xs [strips $l $nf]
    for {set i $first} {$i < [llength $xs]} {incr i 2} { via [expr {$x + [lindex $xs $i]}] $y 1 2 }
}

proc guard_ties {x y l nf} {
    set g [guard_x $l $nf]
    via [expr {$x - $g}] $y 0 2
    via [expr {$x + $g}] $y 0 2
}

load core

# ring stage: pmos over nmos, mim over both, input spine on the side s points away from
dict with ring_p { set p_w $w; set p_l $l; set p_nf $nf }
dict with ring_n { set n_w $w; set n_l $l; set n_nf $nf }
dict with dummy_n { set d_w $w; set d_l $l; set d_nf $nf }
set n_y 0.0
set p_y [expr {[half_height nfet $n_w $n_nf] + 1.0 + [half_height pfet $p_w $p_nf]}]
set mim_y [expr {$n_y + 1.5}]
set vring_y [expr {$p_y + 1.2}]
set p_drain_y [expr {$p_y - 1.2}]
set n_drain_y [expr {$n_y + 0.8}]
set vss_y [expr {$n_y - 0.8}]
set top_track [expr {$p_y + [half_height pfet $p_w $p_nf] + 1.3}]
set bottom_track [expr {$n_y - [half_height nfet $n_w $n_nf] - 1.0}]
set dummy_y [expr {$bottom_track - 1.5 - [half_height nfet $d_w $d_nf]}]
set row_left [expr {-$pitch / 2}]
set row_right [expr {([llength $order] - 0.5) * $pitch}]

# track of the connection that leaves stage k: stages 1 to 3 feed the top one
proc track {k} {
    global top_track bottom_track
    return [expr {$k <= 3 ? $top_track : $bottom_track}]
}

# metal3 from the lowest to the highest contact, so that a spine never crosses a track it does not use
proc spine_wire {x ys} {
    vwire metal3 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}] 0.4
}

proc stage {k x s} {
    global ring_mim spine p_w p_l p_nf n_w n_l n_nf p_y n_y mim_y vring_y p_drain_y n_drain_y vss_y
    global bottom_track dummy_y pitch
    set in_x [expr {$x - $s * $spine}]
    set out_x [expr {$x + $s * $spine}]

    mos xs${k}p pfet $x $p_y $p_w $p_l $p_nf
    mos xs${k}n nfet $x $n_y $n_w $n_l $n_nf

    # gates to the input spine
    set previous [expr {($k + 5) % 7 + 1}]
    set in_ys [list [track $previous]]
    foreach {type y w l nf} [list pfet $p_y $p_w $p_l $p_nf nfet $n_y $n_w $n_l $n_nf] {
        foreach top {1 0} {
            set gy [gate_bar $x $y $type $w $l $nf $top $in_x]
            via $in_x $gy 1 3
            lappend in_ys $gy
        }
    }
    spine_wire $in_x $in_ys

    # drains to the output spine
    hwire metal2 [expr {$x + $s * [lindex [strips $p_l $p_nf] 1]}] $out_x $p_drain_y 0.32
    strap_vias $x $p_drain_y $p_l $p_nf 1
    via $out_x $p_drain_y 2 3
    hwire metal2 $x $out_x $n_drain_y 0.32
    strap_vias $x $n_drain_y $n_l $n_nf 1
    via $out_x $n_drain_y 2 3

    # vring and vss buses run through the whole row
    hwire metal2 [expr {$x - $pitch / 2}] [expr {$x + $pitch / 2}] $vring_y 0.5
    strap_vias $x $vring_y $p_l $p_nf 0
    guard_ties $x $vring_y $p_l $p_nf
    hwire metal2 [expr {$x - $pitch / 2}] [expr {$x + $pitch / 2}] $vss_y 0.5
    strap_vias $x $vss_y $n_l $n_nf 0
    guard_ties $x $vss_y $n_l $n_nf
    set link_x [expr {$x + $s * 1.6}]
    via $link_x $vss_y 1 2
    vwire metal1 $link_x $dummy_y $vss_y 0.23
    via $link_x $dummy_y 1 2

    # load mim on the stage centre, top plate to the output spine
    # the kit cell's bottom plate, strap included, is symmetric about its origin, so both spines keep the same distance from it
    set mx $x
    device xs${k}c cap_mim_m3_1 $mx $mim_y [list w $ring_mim l $ring_mim]
    set plate_x [expr {$mx - 0.73}]
    set bar_y [expr {$mim_y + $ring_mim / 2 + 1.7}]
    vwire metal4 $plate_x [expr {$mim_y + $ring_mim / 2 - 0.5}] [expr {$bar_y + 0.25}] 0.5
    via $plate_x $bar_y 3 4
    hwire metal3 $plate_x $out_x $bar_y 0.5
    via [expr {$mx + $ring_mim / 2 - 0.13}] $vss_y 2 3

    set out_ys [list [track $k] $p_drain_y $n_drain_y $bar_y]
    if {$k >= 4} { lappend out_ys $bottom_track }
    spine_wire $out_x $out_ys
}

# dummy gate load at dx below the row, upper gate bar run out to feed_x; returns the bar's y
proc dummy {k dx s feed_x} {
    global d_w d_l d_nf dummy_y
    mos xd$k nfet $dx $dummy_y $d_w $d_l $d_nf
    set gy [gate_bar $dx $dummy_y nfet $d_w $d_l $d_nf 1 $feed_x]
    gate_bar $dx $dummy_y nfet $d_w $d_l $d_nf 0 [expr {$dx + $s * 0.6}]
    hwire metal1 [expr {$dx - 0.38}] [expr {$dx + 0.38}] $dummy_y 0.32
    via $dx $dummy_y 1 2
    guard_ties $dx $dummy_y $d_l $d_nf
    return $gy
}

# stage row; stages 5 to 7 run right to left, so they are mirrored
set place {}
foreach k $order {
    set x [expr {[lsearch $order $k] * $pitch}]
    set s [expr {$k >= 5 ? -1 : 1}]
    dict set place $k [list $x $s]
    stage $k $x $s
}

# dummies on the output spines of stages 4 to 7
for {set k 4} {$k <= 7} {incr k} {
    lassign [dict get $place $k] x s
    set out_x [expr {$x + $s * $spine}]
    set gy [dummy $k [expr {$out_x - $s}] $s $out_x]
    via $out_x $gy 1 3
    vwire metal3 $out_x $gy $bottom_track 0.4
}

# the dummy of n3 feeds the lower nmos gate bar of stage 4 on metal1. on the output spine of stage 3
# it would stretch that spine over the full height beside the output spine of stage 5.
lassign [dict get $place 4] x s
set dx [expr {$x - $s * ($spine - 0.8)}]
set gy [dummy 3 $dx [expr {-$s}] $dx]
vwire metal1 $dx $gy [expr {$n_y - [gate_y nfet $n_w $n_nf]}] 0.23

# stage connections: from stages 1 to 3 above the row, from 4 to 7 below it
set nets {pha phb n3 n4 n5 n6 n7}
set spans {}
for {set k 1} {$k <= 7} {incr k} {
    lassign [dict get $place $k] x s
    set next [expr {$k % 7 + 1}]
    lassign [dict get $place $next] nx ns
    set from [expr {$x + $s * $spine}]
    set to [expr {$nx - $ns * $spine}]
    lappend spans [list $k $from $to]
}
set longest 0
foreach span $spans { set longest [expr {max($longest, abs([lindex $span 2] - [lindex $span 1]))}] }

# the short connections dip below the track, so every connection has the same length
foreach span $spans {
    lassign $span k from to
    set net [lindex $nets [expr {$k - 1}]]
    set y [track $k]
    set dip [expr {($longest - abs($to - $from)) / 2}]
    if {$dip < 0.01} {
        hwire metal2 $from $to $y 0.3
    } else {
        # legs halfway between two spines, clear of the neighbouring one
        set step [expr {$to > $from ? 0.5 : -0.5}]
        set a [expr {$from + $step}]
        set b [expr {$to - $step}]
        set low [expr {$y - $dip}]
        hwire metal2 $from $a $y 0.3
        vwire metal2 $a $low $y 0.3
        hwire metal2 $a $b $low 0.3
        vwire metal2 $b $low $y 0.3
        hwire metal2 $b $to $y 0.3
        rect metal2 [expr {$a - 0.15}] [expr {$y - 0.15}] [expr {$a + 0.15}] [expr {$y + 0.15}]
        rect metal2 [expr {$b - 0.15}] [expr {$low - 0.15}] [expr {$b + 0.15}] [expr {$low + 0.15}]
    }
    via $from $y 2 3
    via $to $y 2 3
    label_on $net metal2 [expr {$from + ($to > $from ? 0.4 : -0.4)}] $y
}

# group cascodes in a row below the dummies, vring strap along them
set cascode_y [expr {$dummy_y - [half_height nfet $d_w $d_nf] - 1.0 - [half_height pfet $cascode_w 1]}]
set cascode_top [expr {$cascode_w / 2 - 0.6}]
set x $row_left
set gates {vbc g1 g2 g3 g4 g5 g6}
for {set k 0} {$k < 7} {incr k} {
    set nf [lindex $cascode_nf $k]
    set w [expr {$cascode_w * $nf}]
    set half [expr {[guard_x $cascode_l $nf] + 0.265}]
    set link_x [expr {$x + 0.6}]
    set cx [expr {$x + 1.2 + $half}]
    mos xc$k pfet $cx $cascode_y $w $cascode_l $nf
    set top [gate_bar $cx $cascode_y pfet $w $cascode_l $nf 1 $link_x]
    set bottom [gate_bar $cx $cascode_y pfet $w $cascode_l $nf 0 $link_x]
    vwire metal1 $link_x [expr {$bottom - 0.115}] [expr {$top + 0.115}] 0.23
    label_on [lindex $gates $k] metal1 $link_x $cascode_y

    strap_vias $cx [expr {$cascode_y + $cascode_top}] $cascode_l $nf 1
    hwire metal2 [expr {$cx - $half + 0.2}] [expr {$cx + $half - 0.2}] $cascode_y 0.32
    strap_vias $cx $cascode_y $cascode_l $nf 0
    label_on x$k metal2 [expr {$cx - $half + 0.3}] $cascode_y
    guard_ties $cx [expr {$cascode_y - $cascode_top}] $cascode_l $nf
    set x [expr {$cx + $half}]
}
set cascode_right $x
set nwell_half [half_height pfet $cascode_w 1]
rect nwell [expr {$row_left + 1.2}] [expr {$cascode_y - $nwell_half}] $cascode_right [expr {$cascode_y + $nwell_half}]
set link_x [expr {$row_left - 1.7}]
hwire metal2 $link_x $cascode_right [expr {$cascode_y + $cascode_top}] 0.5
hwire metal2 [expr {$row_left + 1.2}] $cascode_right [expr {$cascode_y - $cascode_top}] 0.5
label_on vdd metal2 [expr {$row_left + 2}] [expr {$cascode_y - $cascode_top}]
label_on vss metal2 [expr {$row_left + 0.3}] $vss_y
label_on vring metal2 [expr {$row_left + 0.3}] $vring_y

# vring mim array in two rows, top plates on a metal4 bus between the rows
# the upper row lies over the cascodes, which use nothing above metal2 there
lassign $vring_grid columns rows
set plate_half [expr {$vring_mim / 2 + 0.2}]
set mim_pitch [expr {$vring_mim + 1.86 + 1.5}]
set array_top [expr {$cascode_y + $nwell_half - $plate_half}]
set bus_y [expr {$array_top - $plate_half - 0.8}]
set array_bottom [expr {$bus_y - 0.8 - $plate_half}]
set count 0
foreach array_y [list $array_top $array_bottom] toward {-1 1} {
    for {set k 0} {$k < $columns} {incr k} {
        set mx [expr {$row_left + $vring_mim / 2 + 0.93 + $k * $mim_pitch}]
        device xcr[incr count] cap_mim_m3_1 $mx $array_y [list w $vring_mim l $vring_mim]
        vwire metal4 [expr {$mx - 0.73}] [expr {$array_y + $toward * ($vring_mim / 2 - 1)}] $bus_y 1.0
        if {$k > 0} { hwire metal3 [expr {$mx - $mim_pitch + $vring_mim / 2 + 0.93}] [expr {$mx - $vring_mim / 2 - 0.93}] $array_y 2.0 }
    }
}
hwire metal4 $link_x [expr {$mx - 0.23}] $bus_y 1.0

# bottom plates of the two rows joined across the bus
for {set k 0} {$k < $columns} {incr k} {
    set mx [expr {$row_left + $vring_mim / 2 + 0.93 + $k * $mim_pitch}]
    vwire metal3 $mx [expr {$array_bottom + $plate_half - 0.5}] [expr {$array_top - $plate_half + 0.5}] 2.0
}

# vring: stage bus, cascode strap and mim bus on one metal3 link at the left
hwire metal2 $link_x $row_left $vring_y 0.5
vwire metal3 $link_x $bus_y $vring_y 0.6
via $link_x $vring_y 2 3
via $link_x [expr {$cascode_y + $cascode_top}] 2 3
via $link_x $bus_y 3 4

# vss: dummy bus down to the mim bottom plates at the right, landing on a plate clear of its edges
set vss_x [expr {max($row_right, $cascode_right) + 1.5}]
set plate_left [expr {$row_left + floor(($vss_x - $row_left) / $mim_pitch) * $mim_pitch}]
set vss_x [expr {min(max($vss_x, $plate_left + 1.0), $plate_left + 2 * $plate_half - 1.0)}]
hwire metal2 $row_left $vss_x $dummy_y 0.5
vwire metal3 $vss_x [expr {$array_top + $plate_half - 0.5}] $dummy_y 0.6
via $vss_x $dummy_y 2 3

save core
writeall force
gds write core.gds
quit -noprompt
