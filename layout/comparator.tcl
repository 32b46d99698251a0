# Comparator layout

set out [expr {[info exists env(LAYOUT_GDS)] ? $env(LAYOUT_GDS) : "build/gds/comparator.gds"}]

drc off
cellname rename (UNNAMED) comparator
load comparator

# Size one finger: contact, gate to contact, inner and outer diffusion columns
set cont 0.16
set gate_cont 0.11
set inner [expr {2*$gate_cont + $cont}]
set outer [expr {$gate_cont + $cont + 0.07}]
set trim 0.10
set head 0.24
set endcap 0.18
set tie_gap 0.73

# Paint a box given in um, snapped to the 5 nm grid
proc grid {v} { return [expr {round($v/0.005)*0.005}] }

proc rect {layer x0 y0 x1 y1} {
    set xa [grid [expr {min($x0,$x1)}]]
    set xb [grid [expr {max($x0,$x1)}]]
    set ya [grid [expr {min($y0,$y1)}]]
    set yb [grid [expr {max($y0,$y1)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc centred {layer x y w h} {
    rect $layer [expr {$x - $w/2.0}] [expr {$y - $h/2.0}] [expr {$x + $w/2.0}] [expr {$y + $h/2.0}]
}

# Place vias, one cut each unless the box holds more
proc via1 {x y} { centred via1 $x $y 0.21 0.29 }
proc via1h {x y} { centred via1 $x $y 0.29 0.21 }
proc via2 {x y} { centred via2 $x $y 0.21 0.29 }
proc via2h {x y} { centred via2 $x $y 0.29 0.21 }

# Stack Via1 and Via2 on a Metal2 pad of the minimum area
proc stack {x y} {
    via1 $x $y
    via2 $x $y
    centred m2 $x $y 0.38 0.38
}

# Draw wires and labels
proc hwire {layer y x0 x1 {w 0.30}} { rect $layer $x0 [expr {$y - $w/2.0}] $x1 [expr {$y + $w/2.0}] }
proc vwire {layer x y0 y1 {w 0.30}} { rect $layer [expr {$x - $w/2.0}] $y0 [expr {$x + $w/2.0}] $y1 }

proc tag {layer name x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
}

# Draw one row of fingers on a common diffusion.
# terms holds the N+1 diffusion nets, gates the N gate nets, sides "t" or "b" for each
# gate contact. Two neighbouring gates of one net on one side share a poly bridge over
# the column between them. A lone head may be moved aside by shift, towards the source,
# to keep its riser clear of the drain's. Returns a dict with the column and head centres.
proc row {kind x y w l terms gates sides {shift 0}} {
    global cont gate_cont inner outer trim head endcap
    if {$kind eq "n"} {
        set diff ndiff; set dc ndc
    } else {
        set diff pdiff; set dc pdc
    }
    set fingers [llength $gates]
    set length [expr {2*$outer + $fingers*$l + ($fingers - 1)*$inner}]
    rect $diff $x $y [expr {$x + $length}] [expr {$y + $w}]

    # columns and gates
    set columns {}
    set centres {}
    for {set i 0} {$i <= $fingers} {incr i} {
        if {$i == 0} {
            set cx [expr {$x + $outer - $gate_cont - $cont/2.0}]
        } else {
            set cx [expr {$x + $outer + $i*($l + $inner) - $gate_cont - $cont/2.0}]
        }
        if {$i == $fingers} {
            set cx [expr {$x + $length - 0.07 - $cont/2.0}]
        }
        lappend columns $cx
        if {$i < $fingers} {
            lappend centres [expr {$x + $outer + $i*($l + $inner) + $l/2.0}]
        }
    }

    # diffusion contacts, trimmed at both ends to clear the gate heads
    set c0 [expr {$y + 0.07 + $trim}]
    set c1 [expr {$y + $w - 0.07 - $trim}]
    if {$c1 - $c0 < $cont} {
        set mid [expr {$y + $w/2.0}]
        set c0 [expr {$mid - $cont/2.0}]
        set c1 [expr {$mid + $cont/2.0}]
    }
    foreach cx $columns {
        rect $dc [expr {$cx - $cont/2.0}] $c0 [expr {$cx + $cont/2.0}] $c1
        rect m1 [expr {$cx - $cont/2.0}] [expr {$c0 - 0.05}] [expr {$cx + $cont/2.0}] [expr {$c1 + 0.05}]
    }

    # gates with their heads
    set heads {}
    set i 0
    while {$i < $fingers} {
        set net [lindex $gates $i]
        set side [lindex $sides $i]
        set gx [lindex $centres $i]
        set pair [expr {$i + 1 < $fingers && [lindex $gates [expr {$i + 1}]] eq $net
                        && [lindex $sides [expr {$i + 1}]] eq $side}]
        if {$side eq "t"} {
            set hy [expr {$y + $w + $head}]
        } else {
            set hy [expr {$y - $head}]
        }
        set pad [expr {max($l, 0.30)}]
        if {$pair} {
            set gx2 [lindex $centres [expr {$i + 1}]]
            set hx [lindex $columns [expr {$i + 1}]]
            set left [expr {$gx - $l/2.0}]
            set right [expr {$gx2 + $l/2.0}]
            set members [list $gx $gx2]
        } else {
            set hx [expr {$gx + $shift}]
            set left [expr {min($gx - $l/2.0, $hx - $pad/2.0)}]
            set right [expr {max($gx + $l/2.0, $hx + $pad/2.0)}]
            set members [list $gx]
        }
        foreach g $members {
            if {$side eq "t"} {
                rect poly [expr {$g - $l/2.0}] [expr {$y - $endcap}] [expr {$g + $l/2.0}] [expr {$hy + 0.15}]
            } else {
                rect poly [expr {$g - $l/2.0}] [expr {$hy - 0.15}] [expr {$g + $l/2.0}] [expr {$y + $w + $endcap}]
            }
        }
        rect poly $left [expr {$hy - 0.15}] $right [expr {$hy + 0.15}]
        centred poly $hx $hy $pad 0.30
        centred pc $hx $hy $cont $cont
        centred m1 $hx $hy 0.26 0.36
        lappend heads [list $net $side $hx $hy]
        incr i [expr {$pair ? 2 : 1}]
    }
    return [dict create columns $columns gates $centres heads $heads \
                x0 $x x1 [expr {$x + $length}] y0 $y y1 [expr {$y + $w}]]
}

proc row_length {fingers l} {
    global inner outer
    return [expr {2*$outer + $fingers*$l + ($fingers - 1)*$inner}]
}

# Connect every column or head of a net to its bus
proc tap_columns {r terms net y} {
    foreach cx [dict get $r columns] t $terms {
        if {$t eq $net} { via1 $cx $y }
    }
}

proc tap_heads {r net} {
    foreach h [dict get $r heads] {
        lassign $h hnet side hx hy
        if {$hnet eq $net} { centred via1 $hx $hy 0.26 0.36 }
    }
}

proc head_span {r net} {
    set xs {}
    foreach h [dict get $r heads] {
        lassign $h hnet side hx hy
        if {$hnet eq $net} { lappend xs $hx }
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}

proc column_span {r terms net} {
    set xs {}
    foreach cx [dict get $r columns] t $terms {
        if {$t eq $net} { lappend xs $cx }
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}

# Draw a tie: a diffusion band with a row of contacts under Metal1
proc tie {kind x0 y0 x1 y1} {
    if {$kind eq "p"} {
        set diff psd; set dc psc
    } else {
        set diff nsd; set dc nsc
    }
    rect $diff $x0 $y0 $x1 $y1
    if {$x1 - $x0 > $y1 - $y0} {
        set yc [expr {($y0 + $y1)/2.0}]
        rect $dc [expr {$x0 + 0.07}] [expr {$yc - 0.08}] [expr {$x1 - 0.07}] [expr {$yc + 0.08}]
        rect m1 [expr {$x0 + 0.02}] [expr {$yc - 0.13}] [expr {$x1 - 0.02}] [expr {$yc + 0.13}]
    } else {
        set xc [expr {($x0 + $x1)/2.0}]
        rect $dc [expr {$xc - 0.08}] [expr {$y0 + 0.07}] [expr {$xc + 0.08}] [expr {$y1 - 0.07}]
        rect m1 [expr {$xc - 0.13}] [expr {$y0 + 0.02}] [expr {$xc + 0.13}] [expr {$y1 - 0.02}]
    }
}

# Draw a ring of ties centred on the given box
proc ring {kind x0 y0 x1 y1} {
    tie $kind [expr {$x0 - 0.18}] [expr {$y0 - 0.18}] [expr {$x1 + 0.18}] [expr {$y0 + 0.18}]
    tie $kind [expr {$x0 - 0.18}] [expr {$y1 - 0.18}] [expr {$x1 + 0.18}] [expr {$y1 + 0.18}]
    tie $kind [expr {$x0 - 0.18}] [expr {$y0 - 0.18}] [expr {$x0 + 0.18}] [expr {$y1 + 0.18}]
    tie $kind [expr {$x1 - 0.18}] [expr {$y0 - 0.18}] [expr {$x1 + 0.18}] [expr {$y1 + 0.18}]
}

# Draw a dummy finger on its own diffusion, with every terminal on the supply.
# A dummy that shared the row's end diffusion would keep a terminal on the tail node,
# and LVS drops only dummies with every terminal on one net.
proc dummy {kind x y w l supply_y} {
    set r [row $kind $x $y $w $l {d d} {d} {b}]
    lassign [dict get $r columns] ca cb
    rect m1 [expr {$ca - 0.08}] $supply_y [expr {$cb + 0.08}] [expr {$y + 0.30}]
    return $r
}

# Stack the NMOS block: tails below, pairs above, tie bands below, between and above
set band0 0.0
set tail_y [expr {$band0 + $tie_gap}]
set band1 [expr {$tail_y + 4 + $tie_gap}]
set pair_y [expr {$band1 + $tie_gap}]
set band2_wide [expr {$pair_y + 4 + $tie_gap}]
set band2 [expr {$pair_y + 3 + $tie_gap}]
set vbn_y [expr {$tail_y + 4 + $head}]
set tail_bus [expr {$tail_y + 2}]
set top_heads [expr {$pair_y + 3 + $head}]
set bottom_heads [expr {$pair_y - $head}]

# Spell out a pair row from a pattern of finger pairs that share a drain
proc pair_row {pattern source drains gate_nets} {
    set terms [list $source]
    set gates {}
    set sides {}
    foreach p [split $pattern ""] {
        lappend terms [dict get $drains $p] $source
        lappend gates [dict get $gate_nets $p] [dict get $gate_nets $p]
        set side [expr {$p eq "A" ? "t" : "b"}]
        lappend sides $side $side
    }
    return [list $terms $gates $sides]
}

# Draw the first pair, common centroid, M1 (A) and M2 (B)
set col1 0.6
set l1 0.25
set dummy1 [row_length 1 $l1]
lassign [pair_row ABBAABBAABBA t1 {A o1n B o1p} {A vin B vref}] p1_terms p1_gates p1_sides
set p1_x [expr {$col1 + $dummy1 + 0.21}]
set p1 [row n $p1_x $pair_y 4 $l1 $p1_terms $p1_gates $p1_sides]
dummy n $col1 $pair_y 4 $l1 [expr {$band1 - 0.13}]
dummy n [expr {[dict get $p1 x1] + 0.21}] $pair_y 4 $l1 [expr {$band1 - 0.13}]
set col1_end [expr {[dict get $p1 x1] + 0.21 + $dummy1}]

# Draw the first tail M3, seven units of the iref diode
set t1_terms {vss t1 vss t1 vss t1 vss t1}
set t1_len [row_length 7 2]
set t1_x [expr {($col1 + $col1_end - $t1_len)/2.0}]
set tail1 [row n $t1_x $tail_y 4 2 $t1_terms [lrepeat 7 vbn] [lrepeat 7 t]]

set ring1_x0 [expr {$col1 - 0.6}]
set ring1_x1 [expr {$col1_end + 0.6}]

# Draw the second pair, common centroid, M4 (A) and M5 (B)
set col2 [expr {$ring1_x1 + 0.6}]
set l2 0.4
set dummy2 [row_length 1 $l2]
set t2_len [row_length 5 2]
lassign [pair_row ABBA t2 {A o2n B o2p} {A o1p B o1n}] p2_terms p2_gates p2_sides
set p2_x [expr {$col2 + $dummy2 + 0.21}]
set p2 [row n $p2_x $pair_y 3 $l2 $p2_terms $p2_gates $p2_sides]
dummy n $col2 $pair_y 3 $l2 [expr {$band1 - 0.13}]
dummy n [expr {[dict get $p2 x1] + 0.21}] $pair_y 3 $l2 [expr {$band1 - 0.13}]

# Draw the second tail M6, five units
set t2_terms {vss t2 vss t2 vss t2}
set tail2 [row n $col2 $tail_y 4 2 $t2_terms [lrepeat 5 vbn] [lrepeat 5 t]]
set ring2_x1 [expr {$col2 + $t2_len + 0.6}]

# Draw the D/S pair M7 (A) and M8 (B), interdigitated
set col3 [expr {$ring2_x1 + 0.6}]
lassign [pair_row ABBA t3 {A dsm B dso} {A o2n B o2p}] p3_terms p3_gates p3_sides
set p3 [row n $col3 $pair_y 3 0.13 $p3_terms $p3_gates $p3_sides]

# Draw the D/S tail M11, three units
set t3_terms {vss t3 vss t3}
set tail3 [row n $col3 $tail_y 4 2 $t3_terms [lrepeat 3 vbn] [lrepeat 3 t]]
set ring3_x1 [expr {$col3 + [row_length 3 2] + 0.6}]

# Ring every column of the NMOS block with ties
ring p $ring1_x0 $band0 $ring1_x1 $band2_wide
ring p $ring1_x1 $band0 $ring2_x1 $band2
ring p $ring2_x1 $band0 $ring3_x1 $band2
ring p $ring1_x0 $band0 $ring3_x1 $band1

# Run the tail sources down to the bottom band
foreach r [list $tail1 $tail2 $tail3] terms [list $t1_terms $t2_terms $t3_terms] {
    foreach cx [dict get $r columns] t $terms {
        if {$t eq "vss"} { vwire m1 $cx $band0 [expr {$tail_y + 1}] 0.16 }
    }
}

# Run the buses of the pair rows on Metal2, over the diffusion and along the gate heads
set bus_high [expr {$pair_y + 2.46}]
set bus_mid [expr {$pair_y + 1.36}]
set bus_low [expr {$pair_y + 0.31}]

proc bus {r terms net y {extend {}}} {
    lassign [column_span $r $terms $net] xa xb
    foreach x $extend {
        set xa [expr {min($xa, $x)}]
        set xb [expr {max($xb, $x)}]
    }
    hwire m2 $y [expr {$xa - 0.15}] [expr {$xb + 0.15}]
    tap_columns $r $terms $net $y
}

proc head_bus {r net {extend {}}} {
    lassign [head_span $r $net] xa xb
    foreach x $extend {
        set xa [expr {min($xa, $x)}]
        set xb [expr {max($xb, $x)}]
    }
    set y [lindex [lsearch -inline -index 0 [dict get $r heads] $net] 3]
    hwire m2 $y [expr {$xa - 0.15}] [expr {$xb + 0.15}]
    tap_heads $r $net
}

# Jog between two Metal2 buses through Metal3
proc jog {x y0 y1} {
    vwire m3 $x $y0 $y1
    via2 $x $y0
    via2 $x $y1
}

# Keep a channel for the load wires between the resistor array and the third column
set channel [expr {[dict get $p2 x1] + 0.21 + $dummy2 + 0.45}]
set wire_o1p $channel
set wire_o1n [expr {$channel + 0.6}]
set wire_o2n [expr {$channel + 1.2}]
set wire_o2p [expr {$channel + 1.8}]
set jog_o1n [expr {$col2 - 0.25}]
set jog_o2n [expr {$col3 - 0.45}]
set jog_o2p [expr {$col3 - 1.05}]

# Wire the first pair: vin and vref on the heads, o1p on into the second pair's heads
head_bus $p1 vin
head_bus $p1 vref
bus $p1 $p1_terms o1p $top_heads
bus $p1 $p1_terms t1 $bus_mid
bus $p1 $p1_terms o1n $bus_low [list $jog_o1n]
jog $jog_o1n $bottom_heads $bus_low

# Wire the second pair
head_bus $p2 o1p [list [lindex [column_span $p1 $p1_terms o1p] 1] $wire_o1p]
head_bus $p2 o1n [list $jog_o1n $wire_o1n]
bus $p2 $p2_terms o2n $bus_high [list $jog_o2n $wire_o2n]
bus $p2 $p2_terms t2 $bus_mid
bus $p2 $p2_terms o2p $bus_low [list $jog_o2p $wire_o2p]
jog $jog_o2n $bus_high $top_heads
jog $jog_o2p $bottom_heads $bus_low

# Wire the D/S pair
head_bus $p3 o2n [list $jog_o2n]
head_bus $p3 o2p [list $jog_o2p]
bus $p3 $p3_terms dsm $bus_high
bus $p3 $p3_terms t3 $bus_mid
bus $p3 $p3_terms dso $bus_low

# Wire the tails: vbn on the heads, each tail node up to its pair through Metal3
set vbn_x0 [lindex [head_span $tail1 vbn] 0]
foreach r [list $tail1 $tail2 $tail3] terms [list $t1_terms $t2_terms $t3_terms] \
        pair [list $p1 $p2 $p3] pterms [list $p1_terms $p2_terms $p3_terms] net {t1 t2 t3} {
    lassign [column_span $pair $pterms $net] xa xb
    set jogs {}
    foreach cx [dict get $r columns] t $terms {
        set x [expr {$cx - 0.75}]
        if {$t eq $net && $x > $xa && $x < $xb} { lappend jogs $x }
    }
    bus $r $terms $net $tail_bus $jogs
    tap_heads $r vbn
    foreach x $jogs { jog $x $tail_bus $bus_mid }
}
set vbn_x1 [lindex [head_span $tail3 vbn] 1]
hwire m2 $vbn_y [expr {$vbn_x0 - 0.15}] [expr {$vbn_x1 + 0.15}]

# Draw one rppd resistor along x with a contact row in each poly head. The contact edge
# sits exactly 0.20 um from the body, where the salicide block ends (Rppd.c).
proc resistor {x0 x1 y w {vias 1}} {
    rect rppd $x0 $y $x1 [expr {$y + $w}]
    foreach edge [list $x0 $x1] dir {-1 1} {
        set far [expr {$edge + $dir*0.43}]
        rect poly $edge $y $far [expr {$y + $w}]
        set cx [expr {$edge + $dir*0.28}]
        rect pc [expr {$cx - 0.08}] [expr {$y + 0.07}] [expr {$cx + 0.08}] [expr {$y + $w - 0.07}]
        rect m1 [expr {$cx - 0.08}] [expr {$y + 0.02}] [expr {$cx + 0.08}] [expr {$y + $w - 0.02}]
        if {$vias} {
            rect via1 [expr {$cx - 0.105}] [expr {$y + 0.15}] [expr {$cx + 0.105}] [expr {$y + $w - 0.15}]
        }
    }
}

# Draw the load array: the two pairs nested about one centre, a dummy at each end
set res_left [expr {$ring1_x0 + 0.9 + 0.43}]
set res_right [expr {$res_left + 25.9}]
set res_short [expr {$res_right - 14.39}]
set res_y0 [expr {$band2_wide + 0.9}]
set res_pitch 2.48
set res_ring_x1 [expr {$res_right + 0.43 + 0.9}]
set res_ring_y1 [expr {$res_y0 + 5*$res_pitch + 2 + 0.9}]
set rail_y $res_ring_y1
set vdd_left [expr {$ring1_x0 + 0.45}]
set vdd_short [expr {$res_short - 0.28 - 0.6}]
set row_net {dummy o2n o1n o1p o2p dummy}
set row_wire [list {} $wire_o2n $wire_o1n $wire_o1p $wire_o2p {}]
set row_bus [list {} $bus_high $bottom_heads $top_heads $bus_low {}]

for {set k 0} {$k < 6} {incr k} {
    set y [expr {$res_y0 + $k*$res_pitch}]
    set yc [expr {$y + 1}]
    set net [lindex $row_net $k]
    set left [expr {$net eq "o1n" || $net eq "o1p" ? $res_short : $res_left}]
    if {$net eq "dummy"} {
        resistor $left $res_right $y 2 0
        set reach [expr {$k == 0 ? $band2_wide : $res_ring_y1}]
        set reach_right [expr {$k == 0 ? $band2 : $res_ring_y1}]
        vwire m1 [expr {$left - 0.28}] $yc $reach 0.16
        vwire m1 [expr {$res_right + 0.28}] $yc $reach_right 0.16
        continue
    }
    resistor $left $res_right $y 2

    # take the load node to its channel wire
    set wire [lindex $row_wire $k]
    hwire m2 $yc [expr {$res_right + 0.28}] [expr {$wire + 0.15}]
    vwire m3 $wire [lindex $row_bus $k] [expr {$yc + 0.15}]
    via2 $wire $yc
    via2 $wire [lindex $row_bus $k]

    # take the supply end to its riser
    set riser [expr {$left == $res_left ? $vdd_left : $vdd_short}]
    hwire m2 $yc [expr {$riser - 0.15}] [expr {$left - 0.28}]
    via2 $riser $yc
}
vwire m3 $vdd_left [expr {$res_y0 + $res_pitch + 0.85}] $rail_y
vwire m3 $vdd_short [expr {$res_y0 + 2*$res_pitch + 0.85}] $rail_y
via2 $vdd_left $rail_y
via2 $vdd_short $rail_y

# Ring the load array with ties, joined to the NMOS block below
tie p [expr {$ring1_x0 - 0.18}] $band2_wide [expr {$ring1_x0 + 0.18}] [expr {$res_ring_y1 + 0.18}]
tie p [expr {$ring1_x0 - 0.18}] [expr {$res_ring_y1 - 0.18}] [expr {$res_ring_x1 + 0.18}] [expr {$res_ring_y1 + 0.18}]
tie p [expr {$res_ring_x1 - 0.18}] $band2 [expr {$res_ring_x1 + 0.18}] [expr {$res_ring_y1 + 0.18}]

# Draw the PINV load M13 beside the D/S pair, on the vbn bus through its bottom head
set m13 [row n [expr {$ring3_x1 - 0.6 - [row_length 1 2]}] $pair_y 2 2 {vss pld} {vbn} {b}]
lassign [dict get $m13 columns] m13_vss m13_pld
vwire m1 $m13_vss $band1 [expr {$pair_y + 1}] 0.16
set m13_head [lindex [dict get $m13 heads] 0 2]
tap_heads $m13 vbn
set m13_jog [expr {$m13_head - 0.4}]
hwire m2 $bottom_heads [expr {$m13_jog - 0.15}] [expr {$m13_head + 0.15}]
jog $m13_jog $vbn_y $bottom_heads

# Draw the first well: D/S mirror M9 (A) and M10 (B) interdigitated, and the PINV device M12
set well_x0 [expr {$ring2_x1 - 0.8}]
set well_a_y0 [expr {$band2 + 0.18 + 0.24}]
set well_a_band0 [expr {$well_a_y0 + 0.42}]
set mirror_y [expr {$well_a_band0 + $tie_gap}]
set well_a_band1 [expr {$mirror_y + 4 + $tie_gap}]
set well_band_x0 [expr {$well_x0 + 0.42}]
set p_x [expr {$well_band_x0 + 0.6}]
set mirror_terms {dsm vdd dso vdd dsm vdd dso}
set mirror [row p $p_x $mirror_y 4 0.13 $mirror_terms [lrepeat 6 dsm] [lrepeat 6 b]]
set m12_terms {vdd pout vdd}
set m12 [row p [expr {[dict get $mirror x1] + 0.5}] $mirror_y 4 0.13 $m12_terms {dso dso} {t t}]
set well_a_band_x1 [expr {[dict get $m12 x1] + 0.6}]
rect nwell $well_x0 $well_a_y0 [expr {$well_a_band_x1 + 0.42}] [expr {$well_a_band1 + 0.42}]
ring n $well_band_x0 $well_a_band0 $well_a_band_x1 $well_a_band1

# Run the sources of the first well to its ties
foreach cx [dict get $mirror columns] t $mirror_terms {
    if {$t eq "vdd"} { vwire m1 $cx [expr {$mirror_y + 3}] $well_a_band1 0.16 }
}
foreach cx [dict get $m12 columns] t $m12_terms {
    if {$t eq "vdd"} { vwire m1 $cx $well_a_band0 [expr {$mirror_y + 1}] 0.16 }
}

# Wire the mirror and the D/S risers
set mirror_dsm [expr {$mirror_y + 0.71}]
set mirror_dso [expr {$mirror_y + 2.01}]
set pout_tap [expr {$mirror_y + 1.5}]
set m12_heads [expr {$mirror_y + 4 + $head}]
set riser_dsm [expr {[lindex [dict get $mirror columns] 2] + 0.21}]
set riser_dso [expr {[lindex [dict get $mirror columns] 5] + 0.18}]
head_bus $mirror dsm
bus $mirror $mirror_terms dsm $mirror_dsm
bus $mirror $mirror_terms dso $mirror_dso [list $riser_dso]
head_bus $m12 dso [list $riser_dso]
bus $p3 $p3_terms dsm $bus_high [list $riser_dsm]
bus $p3 $p3_terms dso $bus_low [list $riser_dso]
vwire m3 $riser_dsm $bus_high $mirror_dsm
foreach y [list $bus_high [expr {$mirror_y - $head}] $mirror_dsm] { via2 $riser_dsm $y }
vwire m3 $riser_dso $bus_low $m12_heads
foreach y [list $bus_low $mirror_dso $m12_heads] { via2 $riser_dso $y }
set m12_drain [lindex [dict get $m12 columns] 1]
stack $m12_drain $pout_tap

# Draw the logic row: arm inverter, PINV clamp, output inverters and the PINV switch
set logic_band0 [expr {$well_a_band1 + 0.42 + 0.24 + 0.18}]
set logic_top [expr {$logic_band0 + $tie_gap + 2}]
set logic_band1 [expr {$logic_top + $tie_gap}]
set x $p_x
set m16 [row n $x [expr {$logic_top - 0.5}] 0.5 0.13 {armb vss} {arm} {t} 0.45]
set x [expr {$x + 0.81 + 0.9}]
set m15 [row n $x [expr {$logic_top - 0.5}] 0.5 0.13 {vss pout} {armb} {t} -0.45]
set x [expr {$x + 0.81 + 0.5}]
set m18 [row n $x [expr {$logic_top - 1.5}] 1.5 0.13 {ob vss} {pout} {t} 0.45]
set x [expr {$x + 0.81 + 0.7}]
set m20 [row n $x [expr {$logic_top - 1}] 1 0.13 {out vss} {ob} {t} 0.45]
set x [expr {$x + 0.81 + 0.7}]
set m14 [row n $x [expr {$logic_top - 1}] 1 0.13 {pout pld} {arm} {t} 0.45]
set logic_x1 [expr {$x + 0.81 + 0.6}]
ring p $well_band_x0 $logic_band0 $logic_x1 $logic_band1
foreach r [list $m16 $m15 $m18 $m20] terms {{armb vss} {vss pout} {ob vss} {out vss}} {
    foreach cx [dict get $r columns] t $terms {
        if {$t eq "vss"} { vwire m1 $cx $logic_band0 [expr {[dict get $r y0] + 0.3}] 0.16 }
    }
}

# Draw the second well: the PMOS devices of the three inverters, each over its NMOS
set well_b_y0 [expr {$logic_band1 + 0.18 + 0.24}]
set well_b_band0 [expr {$well_b_y0 + 0.42}]
set well_b_y [expr {$well_b_band0 + $tie_gap}]
set well_b_band1 $rail_y
set m17 [row p [dict get $m16 x0] $well_b_y 1 0.13 {armb vdd} {arm} {b} 0.45]
set m19 [row p [dict get $m18 x0] $well_b_y 0.5 0.13 {ob vdd} {pout} {b} 0.45]
set m21 [row p [dict get $m20 x0] $well_b_y 4 0.13 {out vdd} {ob} {b} 0.45]
set well_b_band_x1 [expr {[dict get $m21 x1] + 0.6}]
rect nwell $well_x0 $well_b_y0 [expr {$well_b_band_x1 + 0.42}] [expr {$well_b_band1 + 0.42}]
ring n $well_band_x0 $well_b_band0 $well_b_band_x1 $well_b_band1
foreach r [list $m17 $m19 $m21] {
    vwire m1 [lindex [dict get $r columns] 1] [expr {[dict get $r y1] - 0.3}] $well_b_band1 0.16
}

# Wire the logic with a riser on Metal2 from every head and drain and tracks on Metal3
proc drain_tap {r index} {
    set cx [lindex [dict get $r columns] $index]
    set y0 [dict get $r y0]
    set y1 [dict get $r y1]
    set y [expr {($y0 + $y1)/2.0}]

    # keep the pad 0.18 um from the gate head on the near side
    if {[lindex [dict get $r heads] 0 1] eq "t"} {
        set y [expr {min($y, $y1 - 0.12 - 0.165)}]
    } else {
        set y [expr {max($y, $y0 + 0.12 + 0.165)}]
    }
    centred m1 $cx $y 0.29 0.33
    via1h $cx $y
    return [list $cx $y]
}
proc head_of {r} { return [lrange [lindex [dict get $r heads] 0] 2 3] }
proc riser {x y0 y1} {
    vwire m2 $x $y0 $y1 0.26
}
proc track {y x0 x1 args} {
    hwire m3 $y [expr {$x0 - 0.145}] [expr {$x1 + 0.145}] 0.21
    foreach x [concat $x0 $x1 $args] { via2h $x $y }
}
set track_pout [expr {$logic_top + 0.43}]
set track_armb [expr {$track_pout + 0.42}]
set track_arm [expr {$track_armb + 0.42}]
set track_ob [expr {$track_arm + 0.42}]

# Join the gates and the drains of each inverter pair
foreach n [list $m16 $m18 $m20] p [list $m17 $m19 $m21] {
    lassign [head_of $n] hx ny
    lassign [head_of $p] hx py
    tap_heads $n [lindex [dict get $n heads] 0 0]
    tap_heads $p [lindex [dict get $p heads] 0 0]
    riser $hx $ny $py
    lassign [drain_tap $n 0] dx dny
    lassign [drain_tap $p 0] dx dpy
    riser $dx $dny $dpy
}

# Bring the other heads and drains up to the tracks
foreach r [list $m15 $m14] {
    tap_heads $r [lindex [dict get $r heads] 0 0]
}
lassign [head_of $m15] armb_gate y
riser $armb_gate $y $track_armb
lassign [head_of $m14] arm_gate y
riser $arm_gate $y $track_arm
lassign [drain_tap $m15 1] pout_a y
riser $pout_a $y $track_pout
lassign [drain_tap $m14 0] pout_b y
riser $pout_b $y $track_pout

track $track_pout $pout_a $pout_b [lindex [head_of $m18] 0]
track $track_armb [lindex [dict get $m16 columns] 0] $armb_gate
track $track_arm [lindex [head_of $m16] 0] $arm_gate
track $track_ob [lindex [dict get $m18 columns] 0] [lindex [head_of $m20] 0]

# Take the PINV output down to M12 and the PINV switch source down to M13
vwire m3 $m12_drain $pout_tap $track_pout 0.21
lassign [drain_tap $m14 1] pld_x pld_y
via2 $pld_x $pld_y
centred m2 $pld_x $pld_y 0.29 0.50
set m13_drain_y [expr {$pair_y + 1}]
stack $m13_pld $m13_drain_y
vwire m3 $m13_pld $m13_drain_y $pld_y
hwire m3 $pld_y $pld_x $m13_pld

# Join the logic ring to the load array's ring, and both wells to the vdd rail
tie p $res_ring_x1 [expr {$logic_band0 - 0.18}] $well_band_x0 [expr {$logic_band0 + 0.18}]
hwire m2 $rail_y [expr {$ring1_x0 - 0.18}] [expr {$well_b_band_x1 + 0.18}] 0.60
for {set x [expr {$well_band_x0 + 0.4}]} {$x < $well_b_band_x1 - 0.2} {set x [expr {$x + 0.8}]} {
    via1h $x $rail_y
}
set well_a_riser_y [expr {($well_a_band0 + $well_a_band1)/2.0}]
stack $well_band_x0 $well_a_riser_y
vwire m3 $well_band_x0 $well_a_riser_y $rail_y
via2 $well_band_x0 $rail_y

# Label the ports and the nodes that the testbench probes, on metal in this cell
tag m2 vin [expr {[lindex [head_span $p1 vin] 0] + 0.5}] [expr {$pair_y + 4 + $head}]
tag m2 vref [expr {[lindex [head_span $p1 vref] 0] + 0.5}] $bottom_heads
tag m2 vbn [expr {$vbn_x0 + 0.5}] $vbn_y
tag m3 arm [expr {[lindex [head_of $m16] 0] + 0.6}] $track_arm
tag m2 out [lindex [dict get $m20 columns] 0] [expr {$logic_band1 + 0.2}]
tag m2 vdd [expr {$ring1_x0 + 2}] $rail_y
tag m1 vss [expr {$ring1_x0 + 2}] [expr {$band0 + 0.11}]
proc tag_bus {name r terms y {offset 0.3}} {
    tag m2 $name [expr {[lindex [column_span $r $terms $name] 0] + $offset}] $y
}
tag_bus o1n $p1 $p1_terms $bus_low
tag_bus o1p $p1 $p1_terms $top_heads
tag_bus o2n $p2 $p2_terms $bus_high
tag_bus o2p $p2 $p2_terms $bus_low
tag_bus dsm $p3 $p3_terms $bus_high 0.6
tag_bus dso $p3 $p3_terms $bus_low
tag m3 pout $m12_drain [expr {$logic_band0 + 0.5}]

# Write the GDS
select top cell
puts "comparator: [box values] um"
gds write $out
quit -noprompt
