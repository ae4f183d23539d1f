# base mirror units (4 um by 1 um each) and band capacitor units (w, l and count)
set base_units 52
set cap_size {{1.35 1.35} {1.25 2.87} {2.65 2.71} {2.65 5.45}}
set cap_count 2

set out build/layout
if {[info exists env(LAYOUT_OUT)]} {
    set out $env(LAYOUT_OUT)
}
file mkdir $out
cd $out

snap internal
cellname create ring
load ring
cellname delete (UNNAMED)

# helpers

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc around {layer x y half_width half_height} {
    rect $layer [expr {$x - $half_width}] [expr {$y - $half_height}] \
        [expr {$x + $half_width}] [expr {$y + $half_height}]
}

proc via1 {x y {direction v}} {
    around via1 $x $y 0.13 0.13
    if {$direction eq "v"} {
        around m1 $x $y 0.13 0.18
        around m2 $x $y 0.13 0.18
    } else {
        around m1 $x $y 0.18 0.13
        around m2 $x $y 0.18 0.13
    }
}

proc via2 {x y} {
    around via2 $x $y 0.14 0.14
    around m2 $x $y 0.14 0.19
    around m3 $x $y 0.19 0.165
}

proc via3 {x y} {
    around via3 $x $y 0.16 0.16
    around m3 $x $y 0.21 0.16
    around m4 $x $y 0.165 0.165
}

proc label_port {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}

# kit mos placed by its diffusion centre and bottom, mirrored in x when flip is
# set; returns the source/drain strip offsets from the centre before mirroring
proc mos {name type x bottom flip args} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type guard 0 {*}$args]
    load $cell
    select top cell
    select clear
    if {[string match pfet* $type]} {
        select area pdiffc
    } else {
        select area ndiffc
    }
    lassign [select bbox] x1 y1 x2 y2
    select clear
    load ring
    box values 0 0 0 0
    getcell $cell [expr {$flip ? "h" : "0"}] child 0 0 \
        parent [um $x] [um [expr {$bottom - ($y1 * 0.005 - 0.06)}]]
    identify $name
    set nf [dict get $args nf]
    set first [expr {$x1 * 0.005 + 0.085}]
    set pitch [expr {($x2 * 0.005 - 0.085 - $first) / $nf}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$first + $k * $pitch}]
    }
    return $strips
}

# kit mim cap placed by the left edge and bottom of its capm; flip puts the bottom
# plate contact on the left
proc mim {name w l left bottom flip} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    load $cell
    select top cell
    select clear
    select area mimcap
    lassign [select bbox] x1 y1 x2 y2
    select clear
    load ring
    box values 0 0 0 0
    if {$flip} {
        set origin [expr {$left + $x2 * 0.005}]
    } else {
        set origin [expr {$left - $x1 * 0.005}]
    }
    getcell $cell [expr {$flip ? "h" : "0"}] child 0 0 parent [um $origin] [um [expr {$bottom - $y1 * 0.005}]]
    identify $name
}

# unmirrored mos with absolute strip x
proc place {name type x bottom args} {
    lmap offset [mos $name $type $x $bottom 0 {*}$args] {expr {$x + $offset}}
}

# stage frame: offsets from the left edge of a stage as drawn for stages 1 and 2
set frame {0 0}

proc at {dx} {
    global frame d
    lassign $frame x flip
    if {$flip} {
        return [expr {$x + $d - $dx}]
    }
    return [expr {$x + $dx}]
}

proc srect {layer dx1 y1 dx2 y2} {
    set x1 [at $dx1]
    set x2 [at $dx2]
    rect $layer [expr {min($x1, $x2)}] $y1 [expr {max($x1, $x2)}] $y2
}

proc smos {name type dx bottom args} {
    global frame
    set flip [lindex $frame 1]
    set strips {}
    foreach offset [mos $name $type [at $dx] $bottom $flip {*}$args] {
        lappend strips [expr {$dx + $offset}]
    }
    return $strips
}

# strip of substrate or well contacts under a metal1 rail
proc tap {kind x1 x2 yc} {
    rect ${kind}sd $x1 [expr {$yc - 0.2}] $x2 [expr {$yc + 0.2}]
    rect ${kind}sc [expr {$x1 + 0.12}] [expr {$yc - 0.085}] [expr {$x2 - 0.12}] [expr {$yc + 0.085}]
    rect li [expr {$x1 + 0.04}] [expr {$yc - 0.085}] [expr {$x2 - 0.04}] [expr {$yc + 0.085}]
    rect mcon [expr {$x1 + 0.12}] [expr {$yc - 0.085}] [expr {$x2 - 0.12}] [expr {$yc + 0.085}]
}

# floor plan
# pmos diffusions start at y = 0 and nmos diffusions end at y = -1.4, except the
# stage nmos starving devices, which end at -1.15; stage 3 is the mirror image of
# stages 1 and 2, so that its inverter faces stage 2's and the track closing the
# ring is shorter

set d 10.6
set stage_x {9.0 19.9 31.1}
set left -1.8

set row_vpg 4.4
set row_ctl -4.4
set track_rows {1.0 0.35 -0.72}

# The stage nmos starving devices rise 0.25 into the gap, and their sources reach
# the vss rail on metal1. The rail is kept narrow so that the band 3 gate line
# still fits between it and the capacitors.
set ns_top -1.15
set ns_width 6.0
set vss_rail {-8.35 -7.96}
set vss_y [expr {([lindex $vss_rail 0] + [lindex $vss_rail 1]) / 2.0}]

# starving devices and inverter centres in the stage; the inverter input is taken
# this far right of its output
set starve 4.145
set inverter 9.3
set reach 1.0

# band capacitor column, from the top of band 3 down: capm bottom and top of each
# band, and the plate vias for the switch and the hold
set cap_top -8.485
set gap_hold 2.6
set gap_switch 2.17
set cap_gap 0.84
lassign [lmap size $cap_size {lindex $size 1}] l0 l1 l2 l3
set t3 $cap_top
set b3 [expr {$t3 - $l3}]
set t2 [expr {$b3 - $gap_hold}]
set b2 [expr {$t2 - $l2}]
set t1 [expr {$b2 - $gap_switch}]
set b1 [expr {$t1 - $l1}]
set t0 [expr {$b1 - $gap_hold}]
set b0 [expr {$t0 - $l0}]
set capm [list [list $b0 $t0] [list $b1 $t1] [list $b2 $t2] [list $b3 $t3]]
set plate_via [list [list [expr {$b0 + 0.035}] [expr {$t0 - 0.065}]] \
    [list [expr {$t1 - 0.085}] [expr {$b1 - 0.015}]] \
    [list [expr {$b2 + 0.245}] [expr {$t2 - 0.065}]] \
    [list [expr {$t3 - 2.015}] [expr {$b3 + 0.035}]]]
set rail_bottom [expr {$b0 - 1.665}]

# switch width, diffusion bottom, gate contact on top or below, its corridor, how
# much of the cb strip gets metal1 (little, and at the end near the plate via), and
# whether it is drawn in two halves
set switch_width {1 2 4 8}
set switches {}
foreach k {0 1 2 3} top {0 1 0 1} cover {100 40 -40 40} halves {1 2 2 2} {
    set fw [expr {[lindex $switch_width $k] / double($halves)}]
    lassign [lindex $capm $k] cb ct
    switch $k {
        0 - 2 {set sb [expr {$cb - 0.54}]}
        1 {set sb [expr {$ct + 0.54 - $fw}]}
        3 {set sb [expr {$ct - 0.415 - $fw}]}
    }
    set corridor_y [expr {$top ? $sb + $fw + 0.275 : $sb - 0.275}]
    lappend switches [list [lindex $switch_width $k] $sb $top $corridor_y $cover $halves]
}

# one hold pair in each gap that holds an island: the upper finger serves the
# capacitor above
set gaps [list [list [expr {$b3 - $gap_hold / 2.0}] 3 2] [list [expr {$b1 - $gap_hold / 2.0}] 1 0]]

# control and vpg lines down the left edge to the stacks below the capacitors
set ctl_x -1.2
set vpg_x -0.4

# control stacks of 12.2 um fingers, six for each unit of the leg and eighteen
# for each unit of the diode
set stack_left 0.3
set stack_nf 72
set stack_width 12.2
set stack_right [expr {$stack_left + 0.29 + $stack_nf * 0.59}]

# rails and taps; the right edge follows the stacks, which are wider than the stages
set right [expr {max([lindex $stage_x 2] + $d + 0.9, $stack_right + 0.4)}]

rect m1 $left 6.6 $right 7.6
tap n [expr {$left + 0.3}] [expr {$right - 0.3}] 7.1
rect m1 $left [lindex $vss_rail 0] $right [lindex $vss_rail 1]
rect m1 $left [expr {$rail_bottom - 0.5}] $right [expr {$rail_bottom + 0.5}]
tap p [expr {$left + 0.3}] [expr {$right - 0.3}] $rail_bottom

# gate corridors of the band switches and holds, filled in by the stages
array set corridor {}

proc svia {kind dx y args} {
    $kind [at $dx] $y {*}$args
}

# one ring stage in the frame of its left edge x
proc stage {i x flip} {
    global d frame row_vpg row_ctl track_rows reach cap_size cap_count cap_gap capm switches plate_via gaps
    global corridor stage_output stage_input stage_tap ns_top ns_width vss_rail vss_y ns_span
    global starve inverter rail_bottom
    set frame [list $x $flip]
    set input [expr {$inverter + $reach}]
    set stage_output($i) [at $inverter]
    set stage_input($i) [at $input]

    # starving devices and inverter
    set ps [smos xps$i pfet_01v8 $starve 0 w 6.4 l 0.3 nf 10 topc 0 botc 1]
    set ns_bottom [expr {$ns_top - $ns_width}]
    set ns [smos xns$i nfet_01v8 $starve $ns_bottom w $ns_width l 0.3 nf 12 topc 1 botc 0]
    set edges [list [at [expr {[lindex $ns 0] - 0.145}]] [at [expr {[lindex $ns end] + 0.145}]]]
    lappend ns_span [tcl::mathfunc::min {*}$edges] [tcl::mathfunc::max {*}$edges]
    set pi [smos xpi$i pfet_01v8 $inverter 0 w 6 l 0.18 nf 4 viasrc +30 viadrn 30]
    set ni [smos xni$i nfet_01v8_lvt $inverter -3.4 w 2 l 0.18 nf 4 viasrc -40 viadrn +40]

    # supplies on the even strips of the starving devices
    foreach sx [lmap k {0 2 4 6 8 10} {lindex $ps $k}] {
        srect m1 [expr {$sx - 0.115}] 6.3 [expr {$sx + 0.115}] 6.7
    }
    foreach sx [lmap k {0 2 4 6 8 10 12} {lindex $ns $k}] {
        srect m1 [expr {$sx - 0.115}] [expr {[lindex $vss_rail 1] - 0.1}] [expr {$sx + 0.115}] [expr {$ns_bottom + 0.1}]
    }

    # sp and sn
    set last [expr {[lindex $pi 4] + 0.13}]
    srect m2 [expr {[lindex $ps 1] - 0.13}] 3.32 $last 3.68
    foreach sx [concat [lmap k {1 3 5 7 9} {lindex $ps $k}] [lmap k {0 2 4} {lindex $pi $k}]] {
        svia via1 $sx 3.5
    }
    srect m2 [expr {[lindex $ns 1] - 0.13}] -3.4 $last -3.04
    foreach sx [concat [lmap k {1 3 5 7 9 11} {lindex $ns $k}] [lmap k {0 2 4} {lindex $ni $k}]] {
        svia via1 $sx -3.22
    }

    # gate bars of the starving devices, taken to the vpg and ctl rows; the taps sit
    # inside the first strip to keep their jogs off the next stage's input jog
    set tap [expr {[lindex $ps 0] + 0.175}]
    set ctl_tap [expr {[lindex $ns 0] + 0.17}]
    set stage_tap($i) [expr {max([at $tap], [at $ctl_tap])}]
    srect m1 [expr {$tap - 0.18}] -0.435 [expr {[lindex $ps end] - 0.15}] -0.205
    svia via1 $tap -0.32 h
    srect m2 [expr {$tap - 0.13}] -0.45 [expr {$tap + 0.13}] $row_vpg
    svia via2 $tap $row_vpg
    set tap $ctl_tap
    set bar [expr {$ns_top + 0.275}]
    srect m1 [expr {$tap - 0.18}] [expr {$bar - 0.115}] [expr {[lindex $ns end] - 0.15}] [expr {$bar + 0.115}]
    svia via1 $tap $bar h
    srect m2 [expr {$tap - 0.13}] $row_ctl [expr {$tap + 0.13}] [expr {$bar + 0.125}]
    svia via2 $tap $row_ctl

    # inverter input: one poly block joins all eight fingers in the gap
    srect poly [expr {$inverter - 0.885}] -1.29 [expr {$inverter + 0.885}] -0.13
    srect m1 [expr {$inverter - 0.78}] -1.255 [expr {$input + 0.18}] -0.995
    svia via1 $input -1.125 h
    srect m2 [expr {$input - 0.18}] -1.255 [expr {$input + 0.18}] 1.19

    # the other gate contacts need metal for the minimum area
    srect m1 [expr {$inverter - 0.78}] -0.435 [expr {$inverter + 0.78}] -0.205
    srect m1 [expr {$inverter - 0.78}] 6.14 [expr {$inverter + 0.78}] 6.435
    srect m1 [expr {$inverter - 0.78}] -3.86 [expr {$inverter + 0.78}] -3.56

    # inverter output: both drains of each device joined, then across the gap and
    # down the spine
    foreach y {1.0 -2.05} {
        svia via1 [lindex $pi 1] $y
        svia via1 [lindex $pi 3] $y
        srect m2 [expr {[lindex $pi 1] - 0.13}] [expr {$y - 0.18}] [expr {[lindex $pi 3] + 0.13}] [expr {$y + 0.18}]
    }
    srect m2 [expr {$inverter - 0.13}] -2.9 [expr {$inverter + 0.13}] 1.19
    svia via2 $inverter -2.71
    svia via3 $inverter -2.71
    srect m3 [expr {$inverter - 0.4}] -2.875 [expr {$inverter + 0.4}] -2.545
    srect m4 [expr {$inverter - 0.15}] -7.95 [expr {$inverter + 0.15}] -2.545
    srect m4 2.7 -7.95 [expr {$inverter + 0.15}] -7.65

    # band capacitors, with each switch in the strip beside the plates where no
    # metal3 may come near a capm; the units of a band stand side by side with
    # their bottom plate contacts outside; the switches are drawn as halves that
    # share the cb contact, to halve its junction
    set cap_left 2.5
    set vss_x -0.45
    set plate_x 1.6
    for {set k 0} {$k < 4} {incr k} {
        lassign [lindex $cap_size $k] w l
        lassign [lindex $capm $k] cb ct
        set unit_left $cap_left
        for {set u 0} {$u < $cap_count} {incr u} {
            set edge [expr {$flip ? [at [expr {$unit_left + $w}]] : [at $unit_left]}]
            set contact_left [expr {$u == 0}]
            mim xc$i$k[string index abcdefgh $u] $w $l $edge $cb [expr {$contact_left != $flip}]
            if {$u > 0} {
                # one bottom plate and one top plate for all units
                srect m3 [expr {$unit_left - $cap_gap}] [expr {$cb - 0.2}] $unit_left [expr {$ct + 0.2}]
                srect m4 [expr {$unit_left - $cap_gap - 0.5}] [expr {$cb + 0.3}] [expr {$unit_left + 0.5}] [expr {$ct - 0.3}]
            }
            set unit_left [expr {$unit_left + $w + $cap_gap}]
        }
        lassign [lindex $switches $k] sw sb top y cover halves
        set fw [expr {$sw / double($halves)}]
        set contacts [list topc $top botc [expr {!$top}]]
        set pad [expr {$top ? $sb + $fw + 0.275 : $sb - 0.275}]
        set ss [smos xs${i}${k}a nfet_01v8 [expr {$vss_x + 0.22}] $sb w $fw l 0.15 nf 1 {*}$contacts \
            viadrn 40 viasrc $cover]
        if {$halves == 2} {
            # a poly bridge feeds the second half, as two gate contacts 0.44 apart
            # would break poly spacing
            smos xs${i}${k}b nfet_01v8 [expr {$vss_x + 0.66}] $sb w $fw l 0.15 nf 1 topc 0 botc 0 \
                viadrn $cover viasrc 40
            set edge [expr {$top ? $sb + $fw : $sb}]
            set sign [expr {$top ? 1 : -1}]
            srect poly [expr {$vss_x + 0.055}] [expr {$edge + $sign * 0.11}] \
                [expr {$vss_x + 0.735}] [expr {$edge + $sign * 0.44}]
            set bar [expr {$top ? $sb - 0.255 : $sb + $fw + 0.255}]
            foreach sx [list $vss_x [expr {$vss_x + 0.88}]] {
                srect m1 [expr {$sx - 0.115}] [expr {min($bar, $sb + $fw / 2.0)}] \
                    [expr {$sx + 0.115}] [expr {max($bar, $sb + $fw / 2.0)}]
            }
            srect m1 [expr {$vss_x - 0.115}] [expr {$bar - 0.115}] [expr {$vss_x + 0.995}] [expr {$bar + 0.115}]
        }
        set corridor(bg$k) $y
        srect m1 [expr {$vss_x + 0.075}] [expr {min($y, $pad) - 0.115}] \
            [expr {$vss_x + 0.365}] [expr {max($y, $pad) + 0.115}]

        # cb to the plate through a via2 clear of the capm
        set yv [lindex [lindex $plate_via $k] 0]
        svia via2 $plate_x $yv
        set yd [expr {min(max($yv, $sb + 0.18), $sb + $fw - 0.18)}]
        set xd [lindex $ss 1]
        svia via1 $xd $yd
        srect m1 [expr {$xd - 0.115}] [expr {$sb + 0.05}] [expr {$xd + 0.115}] [expr {$sb + $fw - 0.05}]
        srect m2 [expr {$xd - 0.13}] [expr {min($yv, $yd) - 0.19}] [expr {$xd + 0.13}] [expr {max($yv, $yd) + 0.19}]
        srect m2 [expr {$xd - 0.13}] [expr {$yv - 0.19}] [expr {$plate_x + 0.14}] [expr {$yv + 0.19}]
        svia via1 $vss_x [expr {$sb + $fw / 2.0}]
    }

    # hold pairs, fed from stage node islands clear of the capm
    foreach gap $gaps {
        lassign $gap yc upper lower
        set hs [smos xh$i$upper$lower nfet_01v8 1.3 [expr {$yc - 0.21}] w 0.42 l 0.15 nf 2]
        set corridor(bb$upper) [expr {$yc + 0.21 + 0.275}]
        set corridor(bb$lower) [expr {$yc - 0.21 - 0.275}]
        set xp [lindex $hs 1]
        svia via1 $xp $yc
        svia via2 $xp $yc
        svia via3 $xp $yc
        srect m3 [expr {$xp - 0.21}] [expr {$yc - 0.3}] [expr {$xp + 0.21}] [expr {$yc + 0.3}]

        # upper finger to the plate above, lower finger to the plate below
        foreach k [list $upper $lower] xs [list [lindex $hs 2] [lindex $hs 0]] {
            set yv [lindex [lindex $plate_via $k] 1]
            svia via2 $plate_x $yv
            svia via1 $xs $yc
            srect m2 [expr {$xs - 0.13}] [expr {min($yv, $yc) - 0.19}] [expr {$xs + 0.13}] [expr {max($yv, $yc) + 0.19}]
            srect m2 [expr {min($xs, $plate_x) - 0.13}] [expr {$yv - 0.19}] [expr {max($xs, $plate_x) + 0.14}] [expr {$yv + 0.19}]
        }

        # stage node across the gap
        srect m4 [expr {$xp - 0.165}] [expr {$yc - 0.15}] 3.0 [expr {$yc + 0.15}]
    }

    # capacitor tops joined down the stack, and band 3 to the spine's foot
    for {set k 0} {$k < 3} {incr k} {
        set y1 [expr {[lindex [lindex $capm $k] 1] - 0.295}]
        set y2 [expr {[lindex [lindex $capm [expr {$k + 1}]] 0] + 0.295}]
        srect m4 2.7 $y1 3.0 $y2
    }
    srect m4 2.7 [expr {[lindex [lindex $capm 3] 1] - 0.295}] 3.0 -7.65

    # vss line for the switch sources
    srect m2 [expr {$vss_x - 0.13}] $rail_bottom [expr {$vss_x + 0.13}] $vss_y
    svia via1 $vss_x $vss_y
    svia via1 $vss_x $rail_bottom
}

set ns_span {}
for {set i 1} {$i <= 3} {incr i} {
    stage $i [lindex $stage_x [expr {$i - 1}]] [expr {$i == 3}]
}

# vss rail taps, kept clear of the stage nmos starving devices that reach down to
# the rail, and set high in it to clear the band 3 switch gate contacts below
set between [concat $left [lsort -real $ns_span] $right]
foreach {x1 x2} $between {
    if {$x2 - $x1 > 1.6} {
        tap p [expr {$x1 + 0.3}] [expr {$x2 - 0.3}] [expr {$vss_y + 0.065}]
    }
}

# band buffers: bb is the band bit inverted, bg the bit again; the second
# inverter of each pair takes its output from the right strip
set buffer_x {0.8 2.8 4.8 6.8}
for {set k 0} {$k < 4} {incr k} {
    set g1 [lindex $buffer_x $k]
    set g2 [expr {$g1 + 1.0}]
    foreach g [list $g1 $g2] part {1 2} side {-0.22 0.22} {
        place xbp$k$part pfet_01v8 $g 0 w 0.84 l 0.15 nf 1 topc 0 botc 1
        place xbn$k$part nfet_01v8 $g -1.82 w 0.42 l 0.15 nf 1 topc 1 botc 0
        rect m1 [expr {$g - 0.145}] -1.24 [expr {$g + 0.145}] -0.205
        set supply [expr {$g - $side}]
        rect m1 [expr {$supply - 0.115}] 0.79 [expr {$supply + 0.115}] 6.7
        rect m1 [expr {$supply - 0.115}] [expr {[lindex $vss_rail 1] - 0.1}] [expr {$supply + 0.115}] -1.77
        set output [expr {$g + $side}]
        via1 $output 0.42
        via1 $output -1.61
    }
    set bb [expr {$g1 - 0.22}]
    via1 [expr {$g2 - 0.25}] -0.72 h
    rect m2 [expr {$bb - 0.13}] -0.85 [expr {$g2 - 0.07}] -0.59
    foreach name [list bb$k bg$k] x [list $bb [expr {$g2 + 0.22}]] {
        set y $corridor($name)
        rect m2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] 0.6
        via1 $x $y h
        rect m1 [expr {$x - 0.18}] [expr {$y - 0.115}] [expr {$right - 0.3}] [expr {$y + 0.115}]
    }
}

# strip roles in a series stack of three units with shared diffusion: source,
# the internal node beside it, the one beside the drain, the drain, and back
# again, so every six fingers hold two of each unit
proc role {k} {
    return [lindex {source lower upper drain upper lower} [expr {$k % 6}]]
}

# vpg leg and ctl diode in one row below the capacitors, the leg at the left;
# the gates are all ctl and contacted below, the sources reach up to the rail
set leg_nf 18
set stack_bottom [expr {$rail_bottom - 0.9 - $stack_width}]
set stack_top [expr {$stack_bottom + $stack_width}]
set stack_x [expr {$stack_left + 0.145 + $stack_nf * 0.59 / 2.0}]
set stack [place xnd nfet_01v8 $stack_x $stack_bottom w $stack_width l 0.3 nf $stack_nf topc 0 botc 1]
set bus_y [dict create lower [expr {$stack_bottom + 3.0}] upper [expr {$stack_bottom + 6.0}] \
    drain [expr {$stack_bottom + 9.0}]]
set gate_y [expr {$stack_bottom - 0.275}]
rect m1 [expr {$ctl_x - 0.18}] [expr {$gate_y - 0.115}] [expr {[lindex $stack end] - 0.15}] [expr {$gate_y + 0.115}]
array set span {}
for {set k 0} {$k <= $stack_nf} {incr k} {
    set sx [lindex $stack $k]
    set part [expr {$k < $leg_nf ? "leg" : "diode"}]
    set kind [role $k]
    if {$kind eq "source"} {
        rect m1 [expr {$sx - 0.115}] [expr {$stack_top - 0.1}] [expr {$sx + 0.115}] [expr {$rail_bottom - 0.4}]
        continue
    }
    if {$kind eq "drain" && $part eq "diode"} {
        rect m1 [expr {$sx - 0.115}] [expr {$gate_y}] [expr {$sx + 0.115}] [expr {$stack_bottom + 0.05}]
        continue
    }
    set y [dict get $bus_y $kind]
    via1 $sx $y
    lappend span($part,$kind) $sx
}
foreach name [array names span] {
    set xs $span($name)
    lassign [split $name ,] part kind
    set x1 [tcl::mathfunc::min {*}$xs]
    if {$name eq "leg,drain"} {
        set x1 $vpg_x
    }
    set y [dict get $bus_y $kind]
    rect m2 [expr {$x1 - 0.13}] [expr {$y - 0.18}] [expr {[tcl::mathfunc::max {*}$xs] + 0.13}] [expr {$y + 0.18}]
}

# ctl from the gate line and vpg from the leg's drains, up the left edge
via1 $ctl_x $gate_y h
via2 $ctl_x $gate_y
set vpg_y [dict get $bus_y drain]
via2 $vpg_x $vpg_y
via3 $vpg_x $vpg_y
around m3 $vpg_x $vpg_y 0.25 0.25
rect m4 [expr {$vpg_x - 0.15}] [expr {$vpg_y - 0.165}] [expr {$vpg_x + 0.15}] [expr {$row_vpg + 0.165}]
via3 $vpg_x $row_vpg
via2 $vpg_x $row_vpg

# vpg diode stack above the vdd rail at the left, gates contacted on top; its
# drains join the gate line and its sources reach down to the rail
set top_bottom 7.9
# 8.4 um fingers, six for each unit
set pd_width 8.4
set pd_nf 18
set pd_x [expr {0.3 + 0.145 + $pd_nf * 0.59 / 2.0}]
set pd [place xpd pfet_01v8 $pd_x $top_bottom w $pd_width l 0.3 nf $pd_nf topc 1 botc 0]
set pd_top [expr {$top_bottom + $pd_width}]
set pd_gate [expr {$pd_top + 0.32}]
rect m1 [expr {$vpg_x - 0.18}] [expr {$pd_gate - 0.115}] [expr {[lindex $pd end] - 0.15}] [expr {$pd_gate + 0.115}]
set pd_bus [dict create lower [expr {$top_bottom + 2.5}] upper [expr {$top_bottom + 5.0}]]
array unset span
for {set k 0} {$k <= $pd_nf} {incr k} {
    set sx [lindex $pd $k]
    set kind [role $k]
    switch $kind {
        source {
            rect m1 [expr {$sx - 0.115}] 7.5 [expr {$sx + 0.115}] [expr {$top_bottom + 0.05}]
        }
        drain {
            rect m1 [expr {$sx - 0.115}] [expr {$pd_top - 0.05}] [expr {$sx + 0.115}] $pd_gate
        }
        default {
            via1 $sx [dict get $pd_bus $kind]
            lappend span($kind) $sx
        }
    }
}
foreach kind {lower upper} {
    set y [dict get $pd_bus $kind]
    rect m2 [expr {[lindex $span($kind) 0] - 0.13}] [expr {$y - 0.18}] [expr {[lindex $span($kind) end] + 0.13}] [expr {$y + 0.18}]
}
via1 $vpg_x $pd_gate h
rect m2 [expr {$vpg_x - 0.13}] [expr {$row_vpg - 0.19}] [expr {$vpg_x + 0.13}] [expr {$pd_gate + 0.13}]

# base current source above the vdd rail beside the vpg diode, its drains to ctl
# 24 fingers share the units' width
set base_nf 24
set base_width [expr {round(4.0 * $base_units / $base_nf / 0.005) * 0.005}]
set xb [expr {$right - 0.3 - 0.145 - $base_nf * 1.29 / 2.0}]
set base [place xbase pfet_01v8 $xb $top_bottom w $base_width l 1 nf $base_nf topc 1 botc 0]
set base_top [expr {$top_bottom + $base_width}]
set base_drain [expr {$top_bottom + 2.1}]
for {set k 0} {$k <= $base_nf} {incr k} {
    set sx [lindex $base $k]
    if {$k % 2 == 0} {
        rect m1 [expr {$sx - 0.115}] 7.5 [expr {$sx + 0.115}] [expr {$top_bottom + 0.05}]
    } else {
        via1 $sx $base_drain
    }
}
rect m2 [expr {[lindex $base 1] - 0.13}] [expr {$base_drain - 0.18}] [expr {[lindex $base end-1] + 0.13}] [expr {$base_drain + 0.18}]
set vbt_y [expr {$base_top + 0.32}]
rect m1 [lindex $base 0] [expr {$vbt_y - 0.115}] [lindex $base end] [expr {$vbt_y + 0.115}]
via2 [lindex $base 1] $base_drain
rect m3 [expr {$ctl_x - 0.15}] [expr {$base_drain - 0.15}] [lindex $base 1] [expr {$base_drain + 0.15}]
rect m3 [expr {$ctl_x - 0.15}] [expr {$gate_y - 0.15}] [expr {$ctl_x + 0.15}] [expr {$base_drain + 0.15}]
rect nwell [expr {$left - 0.2}] -0.6 [expr {$right + 0.2}] [expr {$base_top + 1.0}]

# vpg and ctl rows
set row_end [expr {max($stage_tap(1), $stage_tap(2), $stage_tap(3)) + 0.19}]
rect m3 [expr {$vpg_x - 0.19}] [expr {$row_vpg - 0.15}] $row_end [expr {$row_vpg + 0.15}]
rect m3 [expr {$ctl_x - 0.15}] [expr {$row_ctl - 0.15}] $row_end [expr {$row_ctl + 0.15}]

# stage node tracks in metal4, from each output to the next input; the shorter
# ones get spurs that make them as long as the longest, so that the three stage
# nodes carry the same wiring
set natural {}
for {set i 1} {$i <= 3} {incr i} {
    lappend natural [expr {abs($stage_input([expr {$i % 3 + 1}]) - $stage_output($i))}]
}
set track_length [tcl::mathfunc::max {*}$natural]
set spur_x [list $stage_output(1) $stage_input(3) {}]
for {set i 1} {$i <= 3} {incr i} {
    set y [lindex $track_rows [expr {$i - 1}]]
    set x1 $stage_output($i)
    set x2 $stage_input([expr {$i % 3 + 1}])
    rect m4 [expr {min($x1, $x2) - 0.165}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.165}] [expr {$y + 0.15}]
    foreach x [list $x1 $x2] {
        via2 $x $y
        via3 $x $y
        around m3 $x $y 0.25 0.25
    }
    set spur [expr {$track_length - [lindex $natural [expr {$i - 1}]]}]
    if {$spur > 0} {
        set x [lindex $spur_x [expr {$i - 1}]]
        rect m4 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$y + $spur}]
    }
}

# ports, in the order of the schematic
label_port ctl m3 $ctl_x $row_ctl
for {set k 0} {$k < 4} {incr k} {
    label_port band$k m1 [lindex $buffer_x $k] -0.72
}
for {set i 1} {$i <= 3} {incr i} {
    label_port p$i m3 $stage_output($i) [lindex $track_rows [expr {$i - 1}]]
}
label_port vbt m1 $xb $vbt_y
label_port vdd m1 [expr {$left + 0.5}] 7.1
label_port vss m1 [expr {$left + 0.5}] $vss_y

writeall force
gds write ring
quit -noprompt
