set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir
snap internal

# pitches in um
set grid 0.005
set bar_pitch 0.8
set drop_pitch 0.7
set track_pitch 0.8
set group_gap 1.6

# nets whose drops keep clear of the others'
set guarded {in fold_in fold_ref lk}

proc internal {x} {
    global grid
    return [expr {round($x / $grid)}]
}

# centres snap to the grid before a size is applied, else a via comes out 5 nm short and gets no cut
proc on_grid {x} {
    global grid
    return [expr {round($x / $grid) * $grid}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [internal [expr {min($x1, $x2)}]] [internal [expr {min($y1, $y2)}]] \
        [internal [expr {max($x1, $x2)}]] [internal [expr {max($y1, $y2)}]]
    paint $layer
}

proc vertical {layer x y1 y2 width} {
    set x [on_grid $x]
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc horizontal {layer y x1 x2 width} {
    set y [on_grid $y]
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc via1 {x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc via2 {x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}

proc via3 {x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

proc layer_outline {layer} {
    global grid
    box values -1000000 -1000000 1000000 1000000
    select area $layer
    set outline [select bbox]
    select clear
    return [lmap v $outline {expr {$v * $grid}}]
}

proc cell_outline {} {
    global grid
    select top cell
    set outline [box values]
    select clear
    return [lmap v $outline {expr {$v * $grid}}]
}

# a row of fingers drawn by the kit's generator in a cell of its own, with its guard ring.
# strips names the net of each diffusion strip from west to east, "" for an inner node of a
# series stack; islands gives each finger its own diffusion and two strips. On side n the gates
# face north and the strips face the channel to the south; side s is the mirror.
proc mos_group {name device w l strips gates ring side {islands 0}} {
    global groups bar_pitch drop_pitch guarded
    set fingers [llength $gates]
    set head_offset [expr {[string match *pfet* $device] ? 0.32 : 0.275}]
    set sign [expr {$side eq "n" ? -1 : 1}]

    # min_allc 0 keeps every poly head on one side, which the 0.25 um input pair needs
    load $name -silent
    box values 0 0 0 0
    set parameters [dict merge [sky130::sky130_fd_pr__${device}_defaults] [list \
        w $w l $l nf $fingers m 1 guard 1 full_metal 1 viagl 100 viagr 100 \
        topc [expr {$sign < 0}] botc [expr {$sign > 0}] doverlap [expr {!$islands}] min_allc 0]]
    sky130::sky130_fd_pr__${device}_draw $parameters

    # geometry of the generator's row
    set finger_width [expr {$l + 0.58}]
    set pitch [expr {$islands ? $finger_width + 0.28 : $l + 0.29}]
    set core_width [expr {($fingers - 1) * $pitch + $finger_width}]
    set core_height [expr {$w + $head_offset + 0.295}]
    set ring_width [expr {$core_width + 0.85}]
    set ring_height [expr {$core_height + 0.69}]
    set gate_y [expr {$sign * ($head_offset + 0.035) / 2.0}]
    set head_y [expr {$gate_y - $sign * ($w / 2.0 + $head_offset)}]
    set reach [expr {$l / 2.0 + 0.145}]

    # terminals
    set terminals {}
    for {set k 0} {$k < $fingers} {incr k} {
        set centre [expr {-($fingers - 1) * $pitch / 2.0 + $k * $pitch}]
        lappend terminals [list [lindex $gates $k] gate $centre]
        if {$islands} {
            lappend terminals [list [lindex $strips [expr {2 * $k}]] strip [expr {$centre - $reach}]]
            lappend terminals [list [lindex $strips [expr {2 * $k + 1}]] strip [expr {$centre + $reach}]]
        } else {
            lappend terminals [list [lindex $strips $k] strip [expr {$centre - $reach}]]
        }
    }
    if {!$islands} {
        lappend terminals [list [lindex $strips end] strip [expr {$centre + $reach}]]
    }
    lappend terminals [list $ring tab [expr {-$ring_width / 2.0}]] \
        [list $ring tab [expr {$ring_width / 2.0}]]

    # an inner node of a series stack keeps bare diffusion, which spares it the strip's wiring load
    set diffusion [expr {[string match *pfet* $device] ? "pdiff" : "ndiff"}]
    lassign [layer_outline [expr {[string match *pfet* $device] ? "pfet" : "nfet"}]] - channel_y1 - channel_y2
    foreach terminal $terminals {
        lassign $terminal net what x
        if {$net ne "" || $what ne "strip"} continue
        set x [on_grid $x]
        foreach layer [list ${diffusion}c li viali m1] {
            box values [internal [expr {$x - 0.145}]] [internal [expr {$gate_y - $w / 2.0 - 0.05}]] \
                [internal [expr {$x + 0.145}]] [internal [expr {$gate_y + $w / 2.0 + 0.05}]]
            erase $layer
        }
        rect $diffusion [expr {$x - 0.145}] $channel_y1 [expr {$x + 0.145}] $channel_y2
    }

    # one level for each net on each side
    set levels {}
    foreach kind {strip gate} {
        set nets {}
        foreach terminal $terminals {
            lassign $terminal net what
            if {$net ne "" && ($what eq "gate") == ($kind eq "gate") && $net ni $nets} {
                lappend nets $net
            }
        }
        dict set levels $kind $nets
    }
    set count [expr {[llength [dict get $levels strip]] + [llength [dict get $levels gate]]}]
    foreach net [concat {*}[dict values $levels]] {
        if {$net in $guarded} {incr count 2}
    }
    set half [expr {max($ring_width / 2.0 + 0.6, ($count + 3) * $drop_pitch / 2.0 + 0.3)}]

    # m1 up to each level, and a via for the bar that the top cell draws
    set ring_edge [expr {$ring_height / 2.0 + 0.085}]
    set bars {}
    foreach kind {strip gate} {
        set direction [expr {$kind eq "gate" ? -$sign : $sign}]
        set level 0
        foreach net [dict get $levels $kind] {
            set y [expr {$direction * ($ring_edge + 0.5 + $level * $bar_pitch)}]
            incr level
            set positions {}
            foreach terminal $terminals {
                lassign $terminal other what x
                if {$other ne $net || ($what eq "gate") != ($kind eq "gate")} continue
                set from [expr {$what eq "gate" ? $head_y : ($what eq "tab" ? 0 : $gate_y)}]
                vertical m1 $x $from $y 0.23
                via1 $x $y
                lappend positions $x
            }

            # close vias of one net would leave a notch of m1 between them
            set positions [lsort -real $positions]
            foreach a [lrange $positions 0 end-1] b [lrange $positions 1 end] {
                if {$b - $a < 0.7} {horizontal m1 $y $a $b 0.26}
            }
            lappend bars [list $net [expr {-$half}] $half $y m2 $positions]
        }
    }

    # the outline holds the widest bar that the top cell may draw
    lassign [cell_outline] x1 y1 x2 y2
    foreach bar $bars {
        set y [lindex $bar 3]
        set y1 [expr {min($y1, $y - 0.2)}]
        set y2 [expr {max($y2, $y + 0.2)}]
    }
    set outline [list [expr {min($x1, -$half)}] $y1 [expr {max($x2, $half)}] $y2]
    dict set groups $name [dict create outline $outline bars $bars]
}

# a MIM capacitor; the top plate leaves on m4 and lands on m3 beside the plate, the bottom
# plate leaves on its own m3, both toward the channel
proc mim_group {name w l top bottom side} {
    global groups
    set sign [expr {$side eq "n" ? -1 : 1}]
    load $name -silent
    box values 0 0 0 0
    set parameters [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $l]]
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $parameters

    lassign [layer_outline mimcc] cx1 cy1 cx2 cy2
    lassign [layer_outline m3] mx1 my1 mx2 my2
    set top_x [expr {($cx1 + $cx2) / 2.0}]
    set edge [expr {$side eq "n" ? $my1 : $my2}]
    set inner [expr {$side eq "n" ? $cy1 + 0.5 : $cy2 - 0.5}]

    # the top plate's landing keeps 1.34 um from the MIM edge (capm.11)
    set top_y [expr {$edge + $sign * 1.8}]
    vertical m4 $top_x $inner $top_y 0.4
    via3 $top_x $top_y
    set bottom_x [expr {$mx2 - 0.2}]
    set bottom_y [expr {$edge + $sign * 0.6}]
    vertical m3 $bottom_x [expr {$edge - $sign * 0.2}] $bottom_y 0.4
    set bars [list [list $top $top_x $top_x $top_y m3] [list $bottom $bottom_x $bottom_x $bottom_y m3]]
    dict set groups $name [dict create outline [cell_outline] bars $bars]
}

set groups [dict create]

# input pair, common centroid
set pair_w 2.5
set pair_l 0.25
set pair_fingers 4
if {$pair_fingers % 4} {error "the input pair needs a multiple of 4 fingers for each device"}
set order [concat [lrepeat [expr {$pair_fingers / 2}] in] [lrepeat $pair_fingers vgnd] \
    [lrepeat [expr {$pair_fingers / 2}] in]]
set strips {tail tail}
foreach gate [lrange $order 1 end] {
    if {[llength $strips] % 2} {
        lappend strips tail
    } else {
        lappend strips [expr {$gate eq "in" ? "fold_in" : "fold_ref"}]
    }
}
lappend strips tail tail

# the end dummies have every terminal on tail, so the match drops them as shorted devices
mos_group pair nfet_01v8_lvt $pair_w $pair_l $strips [concat tail $order tail] vss s

# tail source, 46 units in two rows
set tail_w 0.5
set tail_l 3
set tail_units 46
set tail_rows 2
for {set row 0} {$row < $tail_rows} {incr row} {
    set fingers [expr {($tail_units + $tail_rows - 1 - $row) / $tail_rows}]
    set strips {}
    for {set k 0} {$k <= $fingers} {incr k} {lappend strips [expr {$k % 2 ? "tail" : "vss"}]}
    mos_group tail$row nfet_01v8 $tail_w $tail_l $strips [lrepeat $fingers vbn_tail] vss n
}

# folding sources, 24 units each, abba over the drain strips of two rows
set fold_w 0.5
set fold_l 3
set fold_units 24
set fold_rows 2
set order {fold_in fold_ref fold_ref fold_in}
set drain 0
set count {fold_in 0 fold_ref 0}
for {set row 0} {$row < $fold_rows} {incr row} {
    set fingers [expr {2 * $fold_units / $fold_rows}]
    set strips {}
    for {set k 0} {$k <= $fingers} {incr k} {
        if {$k % 2} {
            set net [lindex $order [expr {$drain % 4}]]
            lappend strips $net
            dict incr count $net [expr {$k < $fingers ? 2 : 1}]
            incr drain
        } else {
            lappend strips vdd
        }
    }
    mos_group fold$row pfet_01v8 $fold_w $fold_l $strips [lrepeat $fingers vbp_src] vdd s
}
if {[dict get $count fold_in] != $fold_units || [dict get $count fold_ref] != $fold_units} {
    error "folding sources drawn as $count, not $fold_units each"
}

# cascodes
set casc_w 4
set casc_l 0.5
mos_group xm6 pfet_01v8 $casc_w $casc_l {out fold_in} {vbp_casc} vdd n
mos_group xm7 pfet_01v8 $casc_w $casc_l {fold_ref mirror} {vbp_casc} vdd n
mos_group xm8 nfet_01v8_lvt $casc_w $casc_l {mirror mirror_low} {vbn_casc} vss n
mos_group xm15 nfet_01v8_lvt $casc_w $casc_l {out_low out} {vbn_casc} vss n

# mirror
mos_group mirror nfet_01v8 0.42 5 {mirror_low vss out_low} {mirror mirror} vss n

# Krummenacher pair, common centroid with dummies at the ends
set krum_w 0.42
set krum_l 3.4
set krum_order {t4 t3 t4}
set strips {vss vss}
set gates {vss}

# drains face outward, so that each device sees both orientations
set centre [expr {([llength $krum_order] - 1) / 2.0}]
set index 0
foreach unit $krum_order {
    set drain [expr {$unit eq "t3" ? "lk" : "in"}]
    lappend strips {*}[expr {$index > $centre ? [list krum_tail $drain] : [list $drain krum_tail]}]
    lappend gates [expr {$unit eq "t3" ? "out" : "vfbk"}]
    incr index
}
lappend strips vss vss
lappend gates vss
mos_group krum nfet_01v8 $krum_w $krum_l $strips $gates vss n 1

# Krummenacher tail, one stack
set krum_tail_w 0.42
set krum_tail_l 1
set krum_tail_units 8
mos_group krum_tail nfet_01v8 $krum_tail_w $krum_tail_l \
    [concat krum_tail [lrepeat [expr {$krum_tail_units - 1}] ""] vss] \
    [lrepeat $krum_tail_units vbn_krum] vss n

# leakage mirror, T1 from in and T2 from lk to a shared vdd strip
set stack_w 0.42
set stack_l 2
set t1_units 8
set t2_units 16
set strips [concat in [lrepeat [expr {$t1_units - 1}] ""] vdd [lrepeat [expr {$t2_units - 1}] ""] lk]
mos_group stack pfet_01v8 $stack_w $stack_l $strips [lrepeat [expr {$t1_units + $t2_units}] lk] vdd s

# lk capacitor
set cleak_w 10
set cleak_l 1.8
set cleak_units 2
mos_group cleak nfet_01v8 $cleak_w $cleak_l [lrepeat [expr {$cleak_units + 1}] vss] \
    [lrepeat $cleak_units lk] vss n

# park switches and their inverter
mos_group xm51 nfet_01v8 0.42 0.5 {park_n vss} {park} vss n
mos_group xm52 pfet_01v8 0.84 0.5 {park_n vdd} {park} vdd n
mos_group xm53 nfet_01v8 0.42 0.15 {in vgnd} {park} vss s
mos_group xm54 pfet_01v8 0.42 0.15 {in vgnd} {park_n} vdd s
mos_group xm55 nfet_01v8_lvt 1 0.15 {out vfbk} {park} vss n
mos_group xm56 pfet_01v8 0.42 0.15 {out vfbk} {park_n} vdd n
mos_group xm57 nfet_01v8_lvt 4 0.15 {lk vpre} {park} vss n
mos_group xm59 nfet_01v8_lvt 2 0.15 {lk lk} {park_n} vss n
mos_group xm58 pfet_01v8 0.42 0.5 {lk vpre} {park_n} vdd n

# feedback and load capacitors
mim_group cf 2.21 2.21 in out s
mim_group cload 5.9 5.9 out vss n

# tiers count outward from the channel; groups on in sit south and groups on out north
set tiers {
    n {{krum krum_tail mirror xm8 xm15 xm55 xm56 xm6 xm7 cload} {tail0} {tail1}}
    s {{pair xm53 xm54 cf cleak xm57 xm59 xm51 xm52 xm58 stack} {fold0} {fold1}}
}
set ports {in out vgnd vfbk lk vpre park vbn_tail vbp_src vbp_casc vbn_casc vbn_krum vdd vss}

# tracks from south to north. in and out keep the two edges, so that few drops of one cross the
# other. park and park_n lie between supplies and below krum_tail: krum_tail carries only the
# 12 nA tail, and a park edge on it makes T4 pull a burst of charge out of in. lk lies between
# supplies too, since vpre and the park lines step at the release and lk keeps any kick for
# microseconds. The folding nodes also sit between quiet lines, which gives vdd and vss several
# tracks.
set nets {in vgnd tail vbn_tail vbp_src vss fold_in vdd fold_ref vss park vdd park_n vss mirror
    vbp_casc mirror_low vbn_casc out_low vbn_krum krum_tail vdd vpre vss lk vdd vfbk out}
set channel [expr {[llength $nets] * $track_pitch + 0.6}]

# placement, each group as close to the channel as the groups already placed under it allow
load csa_core -silent
set placed {}
dict for {side list} $tiers {
    set base [expr {$side eq "n" ? $channel : 0}]
    foreach tier $list {
        set x 0
        foreach name $tier {
            lassign [dict get $groups $name outline] x1 y1 x2 y2
            set width [expr {$x2 - $x1}]
            set depth [expr {$y2 - $y1}]
            set near 0
            dict for {other span} $placed {
                lassign $span other_side other_x1 other_x2 other_far
                if {$other_side eq $side && $other_x1 < $x + $width + $group_gap
                        && $other_x2 + $group_gap > $x} {
                    set near [expr {max($near, $other_far)}]
                }
            }
            set near [expr {$near + $group_gap}]
            set origin_x [expr {$x - $x1}]
            set origin_y [expr {$side eq "n" ? $base + $near - $y1 : -$near - $y2}]
            getcell $name child 0 0 parent [internal $origin_x] [internal $origin_y]
            dict set groups $name origin [list $origin_x $origin_y]
            dict set placed $name [list $side $x [expr {$x + $width}] [expr {$near + $depth}]]
            set x [expr {$x + $width + $group_gap}]
        }
    }
}

# two drops share a column only where their spans are apart, and a drop of a guarded net keeps
# two pitches from any other, so that nothing couples into it along a parallel run
set columns {}
proc free_column {net x1 x2 y1 y2 {near ""}} {
    global columns drop_pitch guarded
    set low [expr {min($y1, $y2) - 0.6}]
    set high [expr {max($y1, $y2) + 0.6}]
    if {$x1 == $x2} {
        lappend columns [list $x1 $low $high $net]
        return $x1
    }
    if {$near eq ""} {set near $x1}
    set near [expr {round($near * 10) / 10.0}]
    for {set step 0} {$near - $step * 0.1 >= $x1 || $near + $step * 0.1 <= $x2} {incr step} {
        foreach x [list [expr {$near - $step * 0.1}] [expr {$near + $step * 0.1}]] {
            if {$x < $x1 || $x > $x2} continue
            set clear 1
            foreach column $columns {
                lassign $column cx cy1 cy2 other
                set apart [expr {($net in $guarded || $other in $guarded) && $net ne $other ? 2 : 1}]
                if {abs($cx - $x) < $apart * $drop_pitch && $cy1 < $high && $cy2 > $low} {
                    set clear 0
                    break
                }
            }
            if {$clear} {
                lappend columns [list $x $low $high $net]
                return $x
            }
        }
    }
    error "no free column for $net between $x1 and $x2"
}

set track_y {}
set k 0
foreach net $nets {
    dict lappend track_y $net [expr {0.3 + $track_pitch / 2.0 + $k * $track_pitch}]
    incr k
}

proc nearest_track {net y} {
    global track_y
    set best {}
    foreach ty [dict get $track_y $net] {
        if {$best eq "" || abs($ty - $y) < abs($best - $y)} {set best $ty}
    }
    return $best
}

# no drop crosses a capacitor's m3 plate
foreach name {cf cload} {
    lassign [dict get $groups $name origin] origin_x origin_y
    lassign [dict get $groups $name outline] x1 y1 x2 y2
    for {set x [expr {$origin_x + $x1 - 1.4}]} {$x <= $origin_x + $x2 + 1.4} {set x [expr {$x + 0.2}]} {
        lappend columns [list $x [expr {$origin_y + $y1}] [expr {$origin_y + $y2}] $name]
    }
}

# bars and drops, the capacitors' fixed drops first, then the narrow groups
set narrow_first [lsort -command {apply {{a b} {
    global groups
    lassign [dict get $groups $a outline] ax1 - ax2
    lassign [dict get $groups $b outline] bx1 - bx2
    expr {($ax2 - $ax1) < ($bx2 - $bx1) ? -1 : 1}
}}} [dict keys $groups]]
set drops {}
foreach layer {m3 m2} {
    foreach name $narrow_first {
        lassign [dict get $groups $name origin] origin_x origin_y
        foreach bar [dict get $groups $name bars] {
            lassign $bar net x1 x2 y bar_layer positions
            if {$bar_layer ne $layer} continue
            set y [expr {$origin_y + $y}]
            set to [nearest_track $net $y]
            if {$layer eq "m3"} {
                set x [free_column $net [expr {$origin_x + $x1}] [expr {$origin_x + $x2}] $y $to]
            } else {
                set positions [lmap v $positions {expr {$origin_x + $v}}]
                set middle [expr {([tcl::mathfunc::min {*}$positions] \
                    + [tcl::mathfunc::max {*}$positions]) / 2.0}]
                set x [free_column $net [expr {$origin_x + $x1 + 0.3}] [expr {$origin_x + $x2 - 0.3}] \
                    $y $to $middle]
                set ends [concat $positions $x]
                horizontal m2 $y [expr {[tcl::mathfunc::min {*}$ends] - 0.2}] \
                    [expr {[tcl::mathfunc::max {*}$ends] + 0.2}] 0.4
            }
            lappend drops [list $net $x $y $layer]
        }
    }
}

set reach {}
foreach drop $drops {
    lassign $drop net x y layer
    set to [nearest_track $net $y]
    if {$layer ne "m3"} {via2 $x $y}
    vertical m3 $x $y $to 0.3
    via2 $x $to
    dict lappend reach $net $x
}

# tracks; a supply's tracks run the whole channel and meet on an m3 strap at the west end
set west [expr {min(0, [tcl::mathfunc::min {*}[lmap column $columns {lindex $column 0}]]) - 2.5}]
set far_east [expr {[tcl::mathfunc::max {*}[concat {*}[dict values $reach]]] + 0.2}]
set strap [expr {$west + 0.7}]
dict for {net ys} $track_y {
    if {[llength $ys] > 1} {
        vertical m3 $strap [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.3
        foreach y $ys {
            horizontal m2 $y $west $far_east 0.4
            via2 $strap $y
        }
        set strap [expr {$strap + 0.7}]
    } else {
        set east [expr {[tcl::mathfunc::max {*}[dict get $reach $net]] + 0.2}]
        horizontal m2 $ys $west $east 0.4
    }
}

# labels at the west end, ports in the schematic's order
dict for {net ys} $track_y {
    set y [lindex $ys 0]
    rect m2 $west [expr {$y - 0.2}] [expr {$west + 0.4}] [expr {$y + 0.2}]
    label $net c metal2
}
set index 0
foreach net $ports {
    set y [lindex [dict get $track_y $net] 0]
    box values [internal $west] [internal [expr {$y - 0.2}]] [internal [expr {$west + 0.4}]] \
        [internal [expr {$y + 0.2}]]
    port $net make [incr index]
}

puts "csa_core outline (um): [cell_outline]"
gds write $out_dir/csa_core.gds
quit -noprompt
