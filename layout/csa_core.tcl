set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir
snap internal

# pitches and widths in um
set grid 0.005
set bar_pitch 0.8
set drop_pitch 0.7
set track_pitch 0.8
set signal_track 0.2
set group_gap 0.8

# nets whose drops keep clear of the others'. The inner rows run in a band south of the first
# south tier, where no other drop crosses them: each crossing of an m2 track by an m3 drop costs
# 0.12 fF in Magic's extraction.
set guarded {in fold_in fold_ref lk}
set inner_rows {in}

# nets that leave a group once for each cluster of its strips, switches on lk that keep one
# contact per strip, and groups whose ring leaves on the gate side
set split_nets {lk}
set sparse_groups {xm57 xm58 xm59}
set gate_side_rings {stack xm53 xm54}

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
# face north and the strips face the channel to the south; side s is the mirror. first lists
# nets whose bars take the levels nearest the ring, in that order, and a "." in it leaves a
# level empty on the side of the net before it.
proc mos_group {name device w l strips gates ring side {islands 0} {first {}}} {
    global groups bar_pitch drop_pitch guarded split_nets sparse_groups gate_side_rings inner_rows
    set fingers [llength $gates]
    set head_offset [expr {[string match *pfet* $device] ? 0.32 : 0.275}]
    set sign [expr {$side eq "n" ? -1 : 1}]

    # min_allc 0 keeps every poly head on one side, which the 0.25 um input pair needs. A gate
    # contact of one cut, where the kit's default runs the whole length, spares a long gate a
    # third of its wiring load.
    load $name -silent
    box values 0 0 0 0
    set parameters [dict merge [sky130::sky130_fd_pr__${device}_defaults] [list \
        w $w l $l nf $fingers m 1 guard 1 full_metal 1 viagl 100 viagr 100 polycov 1 viagate 1 \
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

    # the kind of bar each terminal takes; a ring named in gate_side_rings leaves beside the gates
    set terminals [lmap terminal $terminals {
        lassign $terminal net what
        set gate_side [expr {$what eq "gate" || ($what eq "tab" && $name in $gate_side_rings)}]
        set kind [expr {$gate_side ? "gate" : "strip"}]
        list {*}$terminal $kind
    }]

    # an inner node of a series stack keeps bare diffusion, which spares it the strip's wiring
    # load. A switch on lk keeps one cut at the end of each strip toward its bars, where full
    # contacts and their m1 put 0.3 fF across a wide, short gate.
    set diffusion [expr {[string match *pfet* $device] ? "pdiff" : "ndiff"}]
    set channel_type [expr {[string match *pfet* $device] ? "pfet" : "nfet"}]
    if {[string match *lvt $device]} {append channel_type lvt}
    lassign [layer_outline $channel_type] - channel_y1 - channel_y2
    set sparse [expr {$name in $sparse_groups}]
    set strip_from [expr {$sparse ? $gate_y + $sign * ($w / 2.0 - 0.145) : $gate_y}]
    foreach terminal $terminals {
        lassign $terminal net what x
        if {$what ne "strip" || ($net ne "" && !$sparse)} continue
        set x [on_grid $x]
        foreach layer [list ${diffusion}c li viali m1] {
            box values [internal [expr {$x - 0.145}]] [internal [expr {$gate_y - $w / 2.0 - 0.05}]] \
                [internal [expr {$x + 0.145}]] [internal [expr {$gate_y + $w / 2.0 + 0.05}]]
            erase $layer
        }
        rect $diffusion [expr {$x - 0.145}] $channel_y1 [expr {$x + 0.145}] $channel_y2
        if {$net eq ""} continue
        rect ${diffusion}c [expr {$x - 0.085}] [expr {$strip_from - 0.085}] \
            [expr {$x + 0.085}] [expr {$strip_from + 0.085}]
        rect li [expr {$x - 0.085}] [expr {$strip_from - 0.165}] [expr {$x + 0.085}] \
            [expr {$strip_from + 0.165}]
        rect viali [expr {$x - 0.085}] [expr {$strip_from - 0.085}] [expr {$x + 0.085}] \
            [expr {$strip_from + 0.085}]
        rect m1 [expr {$x - 0.145}] [expr {$strip_from - 0.145}] [expr {$x + 0.145}] \
            [expr {$strip_from + 0.145}]
    }

    # one level for each net on each side
    set levels {}
    foreach kind {strip gate} {
        set nets {}
        set last ""
        foreach net $first {
            if {$net eq "."} {
                if {$last eq $kind} {lappend nets .}
                continue
            }
            foreach terminal $terminals {
                lassign $terminal other what
                if {$other eq $net && [lindex $terminal 3] eq $kind && $net ni $nets} {
                    lappend nets $net
                }
            }
            set last [expr {$net in $nets ? $kind : ""}]
        }
        foreach terminal $terminals {
            lassign $terminal net what
            if {$net ne "" && [lindex $terminal 3] eq $kind && $net ni $nets} {
                lappend nets $net
            }
        }
        dict set levels $kind $nets
    }
    set count 0
    foreach net [concat {*}[dict values $levels]] {
        if {$net ne "."} {incr count}
        if {$net in $guarded && $net ni [concat {*}$inner_rows]} {incr count 2}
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
            if {$net eq "."} continue
            set positions {}
            foreach terminal $terminals {
                lassign $terminal other what x
                if {$other ne $net || [lindex $terminal 3] ne $kind} continue
                set from [expr {$what eq "gate" ? $head_y : ($what eq "tab" ? 0 : $strip_from)}]
                vertical m1 $x $from $y 0.23
                via1 $x $y
                lappend positions $x
            }

            # close vias of one net would leave a notch of m1 between them
            set positions [lsort -real $positions]
            foreach a [lrange $positions 0 end-1] b [lrange $positions 1 end] {
                if {$b - $a < 0.7} {horizontal m1 $y $a $b 0.26}
            }

            # a net in split_nets takes a bar and a drop for each cluster of its strips
            if {$net in $split_nets} {
                set cluster [list [lindex $positions 0]]
                foreach x [lrange $positions 1 end] {
                    if {$x - [lindex $cluster end] > 5} {
                        lappend bars [list $net [expr {max(-$half, [lindex $cluster 0] - 2)}] \
                            [expr {min($half, [lindex $cluster end] + 2)}] $y m2 $cluster]
                        set cluster {}
                    }
                    lappend cluster $x
                }
                lappend bars [list $net [expr {max(-$half, [lindex $cluster 0] - 2)}] \
                    [expr {min($half, [lindex $cluster end] + 2)}] $y m2 $cluster]
            } else {
                lappend bars [list $net [expr {-$half}] $half $y m2 $positions]
            }
        }
    }

    # a pfet row's well reaches past its first gate bar, where a facing row's well meets it
    if {[string match *pfet* $device]} {
        set bar_y [expr {-$sign * ($ring_edge + 0.5)}]
        lassign [layer_outline nwell] well_x1 - well_x2
        rect nwell $well_x1 0 $well_x2 [expr {$bar_y - $sign * 0.6}]
    }

    # the outline holds the widest bar that the top cell may draw
    lassign [cell_outline] x1 y1 x2 y2
    foreach bar $bars {
        set y [lindex $bar 3]
        set y1 [expr {min($y1, $y - 0.2)}]
        set y2 [expr {max($y2, $y + 0.2)}]
    }
    set outline [list [expr {min($x1, -$half)}] $y1 [expr {max($x2, $half)}] $y2]
    dict set groups $name [dict create outline $outline bars $bars \
        gate_bar [on_grid [expr {-$sign * ($ring_edge + 0.5)}]]]
}

# a MIM capacitor; the top plate leaves on m4 and lands on m3 beside the plate, the bottom
# plate leaves on its own m3, both toward the channel unless top_side puts the top plate's
# landing on the other side
proc mim_group {name w l top bottom side {top_side ""}} {
    global groups
    set sign [expr {$side eq "n" ? -1 : 1}]
    if {$top_side eq ""} {set top_side $side}
    set top_sign [expr {$top_side eq "n" ? -1 : 1}]
    load $name -silent
    box values 0 0 0 0
    set parameters [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $l]]
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $parameters

    lassign [layer_outline mimcc] cx1 cy1 cx2 cy2
    lassign [layer_outline m3] mx1 my1 mx2 my2
    set top_x [expr {($cx1 + $cx2) / 2.0}]
    set edge [expr {$side eq "n" ? $my1 : $my2}]
    set top_edge [expr {$top_side eq "n" ? $my1 : $my2}]
    set inner [expr {$top_side eq "n" ? $cy1 + 0.5 : $cy2 - 0.5}]

    # the top plate's landing keeps 1.34 um from the MIM edge (capm.11)
    set top_y [expr {$top_edge + $top_sign * 1.8}]
    vertical m4 $top_x $inner $top_y 0.4
    via3 $top_x $top_y
    set bottom_x [expr {$mx2 - 0.2}]
    set bottom_y [expr {$edge + $sign * 0.6}]
    vertical m3 $bottom_x [expr {$edge - $sign * 0.2}] $bottom_y 0.4
    set bars [list [list $top $top_x $top_x $top_y m3] [list $bottom $bottom_x $bottom_x $bottom_y m3]]
    # the outline keeps other groups' drops 1.4 um from the plate
    lassign [cell_outline] x1 y1 x2 y2
    set outline [list [expr {$x1 - 0.8}] $y1 [expr {$x2 + 0.8}] $y2]
    dict set groups $name [dict create outline $outline bars $bars]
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
mos_group pair nfet_01v8_lvt $pair_w $pair_l $strips [concat tail $order tail] vss s 0 {tail vgnd in}

# tail source, 40 units in two rows that face each other across one gate bar
set tail_w 0.5
set tail_l 3
set tail_units 40
set tail_rows 2
for {set row 0} {$row < $tail_rows} {incr row} {
    set fingers [expr {($tail_units + $tail_rows - 1 - $row) / $tail_rows}]
    set strips {}
    for {set k 0} {$k <= $fingers} {incr k} {lappend strips [expr {$k % 2 ? "tail" : "vss"}]}
    mos_group tail$row nfet_01v8 $tail_w $tail_l $strips [lrepeat $fingers vbn_tail] vss \
        [expr {$row % 2 ? "n" : "s"}]
}

# folding sources, 24 units each, abba over the drain strips of two rows that face each other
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
    mos_group fold$row pfet_01v8 $fold_w $fold_l $strips [lrepeat $fingers vbp_src] vdd \
        [expr {$row % 2 ? "s" : "n"}]
}
if {[dict get $count fold_in] != $fold_units || [dict get $count fold_ref] != $fold_units} {
    error "folding sources drawn as $count, not $fold_units each"
}

# cascodes
set casc_w 4
set casc_l 0.5
mos_group xm6 pfet_01v8 $casc_w $casc_l {ota_out fold_in} {vbp_casc} vdd n
mos_group xm7 pfet_01v8 $casc_w $casc_l {fold_ref mirror} {vbp_casc} vdd n
mos_group xm8 nfet_01v8_lvt $casc_w $casc_l {mirror mirror_low} {vbn_casc} vss n
mos_group xm15 nfet_01v8_lvt $casc_w $casc_l {out_low ota_out} {vbn_casc} vss n

# mirror
mos_group mirror nfet_01v8 0.42 5 {mirror_low vss out_low} {mirror mirror} vss n

# Krummenacher pair, common centroid with dummies at the ends
set krum_w 0.42
set krum_l 3.4
set krum_order {t3 t4 t4 t3}
set strips {vss vss}
set gates {vss}

# drains face outward, so that each device sees both orientations
set centre [expr {([llength $krum_order] - 1) / 2.0}]
set index 0
foreach unit $krum_order {
    set drain [expr {$unit eq "t3" ? "vdd" : "in"}]
    lappend strips {*}[expr {$index > $centre ? [list krum_tail $drain] : [list $drain krum_tail]}]
    lappend gates [expr {$unit eq "t3" ? "out" : "vfbk"}]
    incr index
}
lappend strips vss vss
lappend gates vss
mos_group krum nfet_01v8 $krum_w $krum_l $strips $gates vss n 1 {krum_tail vss vdd in}

# Krummenacher tail, one stack
set krum_tail_w 0.42
set krum_tail_l 1
set krum_tail_units 8
set strips [concat krum_tail [lrepeat [expr {$krum_tail_units - 1}] ""] vss]
mos_group krum_tail nfet_01v8 $krum_tail_w $krum_tail_l $strips \
    [lrepeat $krum_tail_units vbn_krum] vss s

# holder of the leakage loop: out against vfbk into lk, and its input switches
mos_group holder_tail nfet_01v8 0.42 8 {holder_tail vss} {vbn_krum} vss n
mos_group holder_pair nfet_01v8 1 2 {lk holder_tail holder_mirror} {holder_in vfbk} vss n
mos_group holder_load pfet_01v8 0.42 2 {lk vdd holder_mirror} {holder_mirror holder_mirror} vdd n
mos_group holder_out nfet_01v8_lvt 0.42 0.5 {holder_in out} {hold_n} vss n
mos_group holder_vfbk nfet_01v8_lvt 0.42 0.5 {holder_in vfbk} {hold} vss n

# T1, one stack from vdd to in
set stack_w 0.42
set stack_l 2
set stack_units 16
set strips [concat vdd [lrepeat [expr {$stack_units - 1}] ""] in]
mos_group stack pfet_01v8 $stack_w $stack_l $strips [lrepeat $stack_units lk] vdd n 0 {in vdd}

# lk capacitor
set cleak_w 10
set cleak_l 1.8
set cleak_units 1
mos_group cleak nfet_01v8 $cleak_w $cleak_l [lrepeat [expr {$cleak_units + 1}] vss] \
    [lrepeat $cleak_units lk] vss n

# hold timer, its short mode until settled, NAND and inverter
mos_group timer nfet_01v8 0.42 16 {timer "" vss} {vbn_timer vbn_timer} vss n
mos_group timer_clear nfet_01v8 0.42 0.5 {timer vss timer} {arm_n disc_n} vss n
mos_group short_switch nfet_01v8 0.42 0.5 {timer short_low} {settle_n} vss n
mos_group short_source nfet_01v8 0.42 8 {short_low vss} {vbn_timer} vss n
mos_group settle_charge pfet_01v8 0.42 2 {settle vdd} {holder_mirror} vdd n
mos_group settle_cap nfet_01v8 2 2 {vss vss} {settle} vss n
mos_group settle_reset nfet_01v8 0.42 0.5 {settle vss} {park} vss n
mos_group settle_low nfet_01v8 0.42 1 {settle_n vss} {settle} vss n
mos_group settle_high pfet_01v8 0.42 1 {settle_n vdd} {settle} vdd n
mos_group nand_low nfet_01v8 0.42 0.5 {hold_n "" vss} {disc timer} vss n
mos_group nand_high pfet_01v8 0.42 0.5 {vdd hold_n vdd} {disc timer} vdd n
mos_group xm75 nfet_01v8 0.42 0.5 {hold vss} {hold_n} vss n
mos_group xm76 pfet_01v8 0.84 0.5 {hold vdd} {hold_n} vdd n

# disc and its late copy, which drives the timer coupling after disc_n has let the timer go
mos_group disc_low nfet_01v8 0.42 0.5 {disc_n vss} {disc} vss n
mos_group disc_high pfet_01v8 0.42 0.5 {disc_n vdd} {disc} vdd n
mos_group late_low nfet_01v8 0.42 0.5 {disc_late vss} {disc_n} vss n
mos_group late_high pfet_01v8 0.84 0.5 {disc_late vdd} {disc_n} vdd n

# arming after the park release
mos_group arm_charge pfet_01v8 0.42 12 {arm "" vdd} {vbp_src vbp_src} vdd n
mos_group arm_cap nfet_01v8 2 2 {vss vss} {arm} vss n
mos_group arm_reset nfet_01v8 0.42 0.5 {arm vss} {park} vss n
mos_group arm_clear nfet_01v8 0.42 0.5 {arm "" vss} {disc arm_n} vss n
mos_group arm_low nfet_01v8 0.42 1 {arm_n vss} {arm} vss n
mos_group arm_high pfet_01v8 0.42 1 {arm_n vdd} {arm} vdd n

# park switches and their inverter
mos_group xm51 nfet_01v8 0.42 0.5 {park_n vss} {park} vss n
mos_group xm52 pfet_01v8 0.84 0.5 {park_n vdd} {park} vdd n
mos_group xm53 nfet_01v8 0.42 0.15 {in ota_out} {park} vss n 0 {in ota_out}
mos_group xm54 pfet_01v8 0.42 0.15 {in ota_out} {park_n} vdd n 0 {in ota_out}
mos_group xm55 nfet_01v8_lvt 1 0.15 {out vfbk} {park} vss n
mos_group xm56 pfet_01v8 0.42 0.15 {out vfbk} {park_n} vdd n
mos_group xm96 nfet_01v8_lvt 1 0.15 {ota_out out} {park_n} vss n
mos_group xm97 pfet_01v8 0.42 0.15 {ota_out out} {park} vdd n
mos_group xm98 nfet_01v8_lvt 1 0.15 {ota_out follower_load} {park} vss n
mos_group follower_load nfet_01v8 12 12 {vss vss} {follower_load} vss n
mos_group xm57 nfet_01v8_lvt 4 0.15 {lk vpre} {park} vss s 0 {vpre vss lk}
mos_group xm59 nfet_01v8_lvt 2 0.15 {lk lk} {park_n} vss s 0 {vss lk}
mos_group xm58 pfet_01v8 0.42 0.5 {lk vpre} {park_n} vdd s 0 {vpre vdd lk}

# feedback and load capacitors
mim_group cf 2.14 2.14 in out s n
mim_group cload 5.9 5.9 ota_out vss n
mim_group c3 5.4 5.4 disc_late timer n

# tiers count outward from the channel; groups on in sit south and groups on out north. A number
# in a tier leaves that many um free before the next group, and row@other faces the row other
# across their shared gate bar.
set tiers {
    n {{20 xm8 mirror xm7 xm6 xm15 cload xm55 xm56 xm96 xm97 xm98 follower_load holder_out
        holder_vfbk holder_pair holder_load holder_tail settle_charge settle_cap settle_reset
        settle_low settle_high timer short_switch short_source xm76 xm75 nand_high nand_low c3
        timer_clear late_high late_low disc_high disc_low arm_clear arm_low arm_high arm_reset
        arm_cap arm_charge} {fold0 fold1@fold0}}
    s {{stack pair cf xm53 xm54 krum xm58 xm59 xm57 cleak xm51 xm52}
        {tail0 tail1@tail0 8 krum_tail}}
}
set ports {in out vgnd vfbk lk vpre park vbn_tail vbp_src vbp_casc vbn_casc vbn_krum vdd vss disc vbn_timer}

# track rows from south to north; nets that share a row keep apart along it, and an empty row
# leaves a gap. A net with no row joins its bars on one m3 column. park and park_n lie between
# supplies north of lk, and the digital nets share rows only with nets that end well west of
# them.
set rows {{vgnd vpre} vss lk vdd park_n park vss {fold_in vbn_krum} vdd fold_ref tail vbp_src
    vss {vbn_casc timer} vbn_timer {out_low hold_n disc_late} {vbp_casc hold disc_n} {mirror disc} {mirror_low settle arm}
    {holder_tail settle_n arm_n} {holder_in short_low} holder_mirror vfbk out ota_out follower_load}
set supplies {vdd vss}
set channel [expr {[llength $rows] * $track_pitch + 0.6}]

# placement, each group as close to the channel as the groups already placed under it allow. The
# inner rows run in a band of their own south of the groups that use them, which line up their
# far edges on it, and the next south tier keeps 5 um from the band, beyond the reach of
# Magic's sidewall coupling.
load csa_core -silent
proc uses_inner {name} {
    global groups inner_rows
    foreach bar [dict get $groups $name bars] {
        if {[lindex $bar 0] in [concat {*}$inner_rows]} {return 1}
    }
    return 0
}
set placed {}
set reserved {}
dict for {side list} $tiers {
    set base [expr {$side eq "n" ? $channel : 0}]
    set index 0
    foreach tier $list {
        set far_edge 0
        if {$side eq "s" && $index == 0} {
            foreach name $tier {
                if {![string is double -strict $name] && [uses_inner $name]} {
                    lassign [dict get $groups $name outline] - y1 - y2
                    set far_edge [expr {max($far_edge, $y2 - $y1)}]
                }
            }
        }
        incr index
        set x 0
        set band_x1 1e9
        set band_x2 -1e9
        set inner_bars {}
        foreach name $tier {
            if {[string is double -strict $name]} {
                set x [expr {$x + $name}]
                continue
            }

            # a row named as row@other faces the other row and shares its gate bar
            if {[string match *@* $name]} {
                lassign [split $name @] name facing
                lassign [dict get $groups $facing origin] facing_x facing_y
                set origin_y [expr {$facing_y + [dict get $groups $facing gate_bar] \
                    - [dict get $groups $name gate_bar]}]
                lassign [dict get $groups $name outline] x1 y1 x2 y2
                getcell $name child 0 0 parent [internal $facing_x] [internal $origin_y]
                dict set groups $name origin [list $facing_x $origin_y]
                set far [expr {$side eq "n" ? $origin_y + $y2 - $base : -($origin_y + $y1)}]
                dict set placed $name [list $side [expr {$facing_x + $x1}] \
                    [expr {$facing_x + $x2}] $far]
                continue
            }
            lassign [dict get $groups $name outline] x1 y1 x2 y2
            set width [expr {$x2 - $x1}]
            set depth [expr {$y2 - $y1}]
            set near 0
            foreach span [concat [dict values $placed] $reserved] {
                lassign $span other_side other_x1 other_x2 other_far
                if {$other_side eq $side && $other_x1 < $x + $width + $group_gap
                        && $other_x2 + $group_gap > $x} {
                    set near [expr {max($near, $other_far)}]
                }
            }
            set near [expr {$near + $group_gap}]
            set origin_x [expr {$x - $x1}]
            if {$far_edge > 0 && [uses_inner $name]} {
                set near [expr {$near + $far_edge - $depth}]
                foreach bar [dict get $groups $name bars] {
                    lassign $bar net bar_x1 bar_x2 - - positions
                    if {$net ni [concat {*}$inner_rows]} continue
                    set xs [expr {[llength $positions] ? $positions : $bar_x1}]
                    lappend inner_bars [lmap v $xs {expr {$origin_x + $v}}]
                }
            }
            set origin_y [expr {$side eq "n" ? $base + $near - $y1 : -$near - $y2}]
            getcell $name child 0 0 parent [internal $origin_x] [internal $origin_y]
            dict set groups $name origin [list $origin_x $origin_y]
            dict set placed $name [list $side $x [expr {$x + $width}] [expr {$near + $depth}]]
            set x [expr {$x + $width + $group_gap}]
        }
        if {$far_edge > 0} {

            # the band spans the drops that the inner nets will take, each at the end of its bar
            # nearest the middle of all their strips
            set all [concat {*}$inner_bars]
            set middle [expr {([tcl::mathfunc::min {*}$all] + [tcl::mathfunc::max {*}$all]) / 2.0}]
            foreach xs $inner_bars {
                set drop [expr {min(max($middle, [tcl::mathfunc::min {*}$xs]), \
                    [tcl::mathfunc::max {*}$xs])}]
                set band_x1 [expr {min($band_x1, $drop - 2)}]
                set band_x2 [expr {max($band_x2, $drop + 2)}]
            }
            set inner_top [expr {-($far_edge + 2 * $group_gap)}]
            lappend reserved [list s $band_x1 $band_x2 [expr {$far_edge + 2 * $group_gap \
                + [llength $inner_rows] * $track_pitch + 0.6 + 5.0}]]
        }
    }
}

# two drops share a column only where their spans are apart, and a drop of a guarded net keeps
# two pitches from any other, so that nothing couples into it along a parallel run
set columns {}
proc free_column {net x1 x2 y1 y2 {near ""}} {
    global columns drop_pitch guarded keepout
    set low [expr {min($y1, $y2) - 0.6}]
    set high [expr {max($y1, $y2) + 0.6}]
    if {$x1 == $x2} {
        lappend columns [list $x1 $low $high $net]
        return $x1
    }
    if {$near eq ""} {set near $x1}
    set near [expr {round($near * 10) / 10.0}]

    # a drop would rather pass beside the tracks and bars in keepout than cross them
    foreach zones [list $keepout {}] {
        for {set step 0} {$near - $step * 0.1 >= $x1 || $near + $step * 0.1 <= $x2} {incr step} {
            foreach x [list [expr {$near - $step * 0.1}] [expr {$near + $step * 0.1}]] {
                if {$x < $x1 || $x > $x2} continue
                set clear 1
                foreach zone $zones {
                    lassign $zone zx1 zx2 zy other
                    if {$net ne $other && $x > $zx1 && $x < $zx2 && $zy > $low && $zy < $high} {
                        set clear 0
                    }
                }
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
    }
    error "no free column for $net between $x1 and $x2"
}
set keepout {}

set track_y {}
set k 0
foreach row $rows {
    foreach net $row {
        dict lappend track_y $net [expr {0.3 + $track_pitch / 2.0 + $k * $track_pitch}]
    }
    incr k
}
set k 0
foreach row $inner_rows {
    foreach net $row {
        dict lappend track_y $net [expr {$inner_top - 0.3 - $track_pitch / 2.0 - $k * $track_pitch}]
    }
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
foreach name [dict keys $placed] {
    if {[lindex [dict get $groups $name bars] 0 4] ne "m3"} continue
    lassign [dict get $groups $name origin] origin_x origin_y
    lassign [dict get $groups $name outline] x1 y1 x2 y2
    for {set x [expr {$origin_x + $x1 + 0.2}]} {$x <= $origin_x + $x2 - 0.2} {set x [expr {$x + 0.2}]} {
        lappend columns [list $x [expr {$origin_y + $y1}] [expr {$origin_y + $y2}] $name]
    }
}

# bars of the placed groups in the top cell's coordinates
set bars {}
foreach name [dict keys $placed] {
    lassign [dict get $groups $name origin] origin_x origin_y
    lassign [dict get $groups $name outline] x1 - x2
    foreach bar [dict get $groups $name bars] {
        lassign $bar net bar_x1 bar_x2 y layer positions
        lappend bars [list $net [expr {$origin_x + $bar_x1}] [expr {$origin_x + $bar_x2}] \
            [expr {$origin_y + $y}] $layer [lmap v $positions {expr {$origin_x + $v}}] \
            [expr {$x2 - $x1}]]
    }
}

# an m2 bar from its vias to the column that serves it
proc bar_to {x y positions} {
    set ends [concat $positions $x]
    horizontal m2 $y [expr {[tcl::mathfunc::min {*}$ends] - 0.2}] \
        [expr {[tcl::mathfunc::max {*}$ends] + 0.2}] 0.4
}

proc drop_for {bar} {
    global centre drops guarded keepout
    lassign $bar net x1 x2 y layer positions
    set to [nearest_track $net $y]
    if {$layer eq "m3"} {
        set x [free_column $net $x1 $x2 $y $to]
    } else {
        set near [expr {min(max([dict get $centre $net], [tcl::mathfunc::min {*}$positions]), \
            [tcl::mathfunc::max {*}$positions])}]
        set x [free_column $net [expr {$x1 + 0.3}] [expr {$x2 - 0.3}] $y $to $near]
        bar_to $x $y $positions
        if {$net in $guarded} {
            set ends [concat $positions $x]
            lappend keepout [list [expr {[tcl::mathfunc::min {*}$ends] - 0.6}] \
                [expr {[tcl::mathfunc::max {*}$ends] + 0.6}] $y $net]
        }
    }
    lappend drops [list $net $x $y $layer]
}

# each drop sits at the end of its bar nearest the middle of its net, which keeps the tracks
# short; the capacitors' fixed drops go first, then the narrow groups
set centre {}
foreach bar $bars {
    lassign $bar net - - - - positions
    foreach x $positions {dict lappend centre $net $x}
}
dict for {net xs} $centre {
    dict set centre $net [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
}
set inner_nets [concat {*}$inner_rows]
set ordered {}
foreach layer {m3 m2} {
    foreach bar [lsort -real -index 6 $bars] {
        if {[lindex $bar 4] eq $layer} {lappend ordered $bar}
    }
}

# the inner nets first; no other drop then crosses their tracks
set drops {}
foreach bar $ordered {
    if {[lindex $bar 0] in $inner_nets} {drop_for $bar}
}
foreach net $inner_nets {
    set xs [lmap drop $drops {expr {[lindex $drop 0] eq $net ? [lindex $drop 1] : [continue]}}]
    lappend keepout [list [expr {[tcl::mathfunc::min {*}$xs] - 1.0}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 1.0}] [dict get $track_y $net] $net]
}

# nets with no row: one column through all their bars
set reach {}
set local_nets {}
foreach bar $bars {
    set net [lindex $bar 0]
    if {![dict exists $track_y $net] && $net ni $local_nets} {lappend local_nets $net}
}
foreach net $local_nets {
    set low -1e9
    set high 1e9
    set ys {}
    set middles {}
    foreach bar $bars {
        lassign $bar other x1 x2 y layer positions
        if {$other ne $net} continue
        if {$layer eq "m3"} {
            set low [expr {max($low, $x1)}]
            set high [expr {min($high, $x2)}]
        } else {
            set low [expr {max($low, $x1 + 0.3)}]
            set high [expr {min($high, $x2 - 0.3)}]
            lappend middles {*}$positions
        }
        lappend ys $y
    }
    if {[llength $ys] < 2} {error "$net has one bar and no track"}
    set middle [expr {[llength $middles] ? ([tcl::mathfunc::min {*}$middles] \
        + [tcl::mathfunc::max {*}$middles]) / 2.0 : $low}]
    set middle [expr {min(max($middle, $low), $high)}]
    if {$low > $high} {error "the bars of $net share no column"}
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    set x [free_column $net $low $high $y1 $y2 $middle]
    foreach bar $bars {
        lassign $bar other - - y layer positions
        if {$other ne $net} continue
        if {$layer eq "m2"} {
            bar_to $x $y $positions
            via2 $x $y
        }
    }
    vertical m3 $x [expr {min($y1, $y2 - 0.8)}] $y2 0.3
    dict set reach $net [list $x]
    dict set local_y $net $y1
}

# the guarded nets next, whose bars the later drops pass beside where they can
foreach bar $ordered {
    set net [lindex $bar 0]
    if {$net in $guarded && $net ni $inner_nets && $net ni $local_nets} {drop_for $bar}
}
foreach bar $ordered {
    set net [lindex $bar 0]
    if {$net ni $guarded && $net ni $inner_nets && $net ni $local_nets} {drop_for $bar}
}

foreach drop $drops {
    lassign $drop net x y layer
    set to [nearest_track $net $y]
    if {$layer ne "m3"} {via2 $x $y}
    vertical m3 $x $y $to 0.3
    via2 $x $to
    dict lappend reach $net $x
}

# tracks; a supply's tracks run the whole channel and meet on an m3 strap at the west end, and
# any other track runs between its outermost drops
set west [expr {min(0, [tcl::mathfunc::min {*}[lmap column $columns {lindex $column 0}]]) - 2.5}]
set far_east [expr {[tcl::mathfunc::max {*}[concat {*}[dict values $reach]]] + 0.2}]
set strap [expr {$west + 0.7}]
set spans {}
dict for {net ys} $track_y {
    if {$net in $supplies} {
        vertical m3 $strap [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.3
        foreach y $ys {
            horizontal m2 $y $west $far_east 0.4
            via2 $strap $y
            lappend spans [list $y $west $far_east $net]
        }
        set strap [expr {$strap + 0.7}]
    } else {
        if {![dict exists $reach $net]} {error "$net has a track and no drop"}
        set xs [dict get $reach $net]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 0.2, $x1 + 0.4)}]
        horizontal m2 $ys $x1 $x2 $signal_track
        lappend spans [list $ys $x1 $x2 $net]
    }
}
foreach a $spans {
    foreach b $spans {
        lassign $a ya a1 a2 na
        lassign $b yb b1 b2 nb
        if {$na ne $nb && $ya == $yb && $a1 < $b2 + 0.4 && $b1 < $a2 + 0.4} {
            error "the tracks of $na and $nb overlap"
        }
    }
}

# labels at the west end of each track, or at the foot of the column of a net with none; every
# net is labelled, and the ports are numbered in the schematic's order
proc label_box {net} {
    global track_y supplies west reach local_y signal_track
    if {[dict exists $track_y $net]} {
        set y [lindex [dict get $track_y $net] 0]
        set half [expr {$net in $supplies ? 0.2 : $signal_track / 2.0}]
        set x [expr {$net in $supplies ? $west \
            : [tcl::mathfunc::min {*}[dict get $reach $net]] - 0.2}]
        rect m2 $x [expr {$y - $half}] [expr {$x + 0.4}] [expr {$y + $half}]
        return metal2
    }
    set x [lindex [dict get $reach $net] 0]
    set y [dict get $local_y $net]
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    return metal3
}

foreach net [lsort -unique [concat [dict keys $reach] $supplies]] {
    label $net c [label_box $net]
}
set index 0
foreach net $ports {
    label_box $net
    port $net make [incr index]
}

puts "csa_core outline (um): [cell_outline]"
gds write $out_dir/csa_core.gds
quit -noprompt
