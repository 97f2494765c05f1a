# SIZES FROM THE SCHEMATIC (um)
set bank_mim 12.8            ;# bank unit MIM side
set fixed_mim 17.2           ;# fixed MIM side
set couple_mim 41.0          ;# varactor coupling MIM side
set decap_mim 20.0           ;# pair well decoupling MIM side
set tail_fingers {base 144 b0 12 b1 24 b2 48}
set tail_finger_w 3.0
set tail_l 0.2
set pair_p {w 5.0 l 0.15 nf 48}
set pair_n {w 5.0 l 0.25 nf 22}
set switch_dev {w 5.0 l 0.13 nf 11}
set varactor_dev {w 6.0 l 0.5 nf 24}
set clamp_w 2.0              ;# varactor gate clamp, l 0.13, one finger
set series_w 0.5             ;# rppd between each varactor gate and its clamp
set series_l 1.7
set bias_l 17.0              ;# bank unit bias rhigh
set return_l 100.0           ;# varactor gate return rhigh, drawn in four pieces
set well_top_l 25.0
set well_bottom_l 65.0       ;# drawn in two pieces

# FLOORPLAN (um)
set strap_x 12.0             ;# TP at -strap_x, TN at +strap_x
set strap_w 12.0
set unit_pitch [expr {$bank_mim + 2.2}]
set build build/layout        ;# from the project root

# HELPERS
proc snap {v} {return [expr {round($v * 200.0) / 200.0}]}

proc area {x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
}

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

# metal from level lo to hi over the rectangle, vias shrunk to their own rules
proc stack {x1 y1 x2 y2 lo hi} {
    for {set k $lo} {$k <= $hi} {incr k} {rect m$k $x1 $y1 $x2 $y2}
    for {set k $lo} {$k < $hi} {incr k} {
        set inset [expr {$k < 5 ? 0.05 : ($k == 5 ? 0.32 : 0.0)}]
        rect via$k [expr {$x1 + $inset}] [expr {$y1 + $inset}] \
            [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}

proc place {gencell name x y parameters} {
    box values 0 0 0 0
    magic::gencell sg13g2::$gencell $name {*}$parameters
    select cell $name
    set bbox [box values]
    set width [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
    set height [expr {[lindex $bbox 3] - [lindex $bbox 1]}]
    move to [snap [expr {$x - $width / 2.0}]] [snap [expr {$y - $height / 2.0}]]
    select clear
    return [list [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]]
}

# multi-finger MOS centred on (x, y), gates strapped on Metal2 at both ends or at the
# listed end only (strap)
proc mos {type name x y w l nf args} {
    set pitch [expr {$l + 0.38}]
    set left [expr {$x - $nf * $pitch / 2.0}]
    set right [expr {$x + $nf * $pitch / 2.0}]
    set sides {1 -1}
    if {[dict exists $args strap]} {
        set sides [dict get $args strap]
        set args [dict remove $args strap]
        lappend args viagate 0
    }
    place $type $name $x $y [list w $w l $l nf $nf guard 0 conn_gates 1 {*}$args]
    foreach side $sides {
        set yg [expr {$y + $side * ($w / 2.0 + 0.22)}]
        if {[dict exists $args viagate]} {
            rect m1 $left [expr {$yg - 0.125}] $right [expr {$yg + 0.125}]
            rect via1 [expr {$left + 0.05}] [expr {$yg - 0.1}] [expr {$right - 0.05}] [expr {$yg + 0.1}]
        }
        rect m2 $left [expr {$yg - 0.145}] $right [expr {$yg + 0.145}]
    }
    return [dict create x $x y $y w $w l $l nf $nf pitch $pitch left $left right $right]
}

proc stripe_x {device k} {
    return [expr {[dict get $device left] + $k * [dict get $device pitch]}]
}

# Via2 from drain (even) or source (odd) stripes to a Metal3 track
proc stripe_vias {device kind y1 y2} {
    set first [expr {$kind eq "d" ? 0 : 1}]
    for {set k $first} {$k <= [dict get $device nf]} {incr k 2} {
        set xs [stripe_x $device $k]
        rect via2 [expr {$xs - 0.1}] [expr {$y1 + 0.05}] [expr {$xs + 0.1}] [expr {$y2 - 0.05}]
    }
}

# Metal1 under vias that reach past shortened contacts
proc stripe_m1 {device kind y1 y2} {
    set first [expr {$kind eq "d" ? 0 : 1}]
    for {set k $first} {$k <= [dict get $device nf]} {incr k 2} {
        set xs [stripe_x $device $k]
        rect m1 [expr {$xs - 0.13}] $y1 [expr {$xs + 0.13}] $y2
    }
}

# Contacts drawn over one end of a stripe, from a short centred contact to the
# finger end, so drain and source Metal1 run side by side for about 0.5 um only.
proc end_contacts {device kind contact y1 y2} {
    set first [expr {$kind eq "d" ? 0 : 1}]
    for {set k $first} {$k <= [dict get $device nf]} {incr k 2} {
        set xs [stripe_x $device $k]
        rect $contact [expr {$xs - 0.08}] $y1 [expr {$xs + 0.08}] $y2
        rect m1 [expr {$xs - 0.13}] [expr {$y1 - 0.05}] [expr {$xs + 0.13}] [expr {$y2 + 0.05}]
    }
}

proc gate_y {device side} {
    return [expr {[dict get $device y] + $side * ([dict get $device w] / 2.0 + 0.22)}]
}

proc gate_via {device side} {
    set yg [gate_y $device $side]
    rect via2 [expr {[dict get $device left] + 0.05}] [expr {$yg - 0.1}] \
        [expr {[dict get $device right] - 0.05}] [expr {$yg + 0.1}]
}

# dummy: every terminal shorted on Metal1, then tied to the source track
proc dummy_short {device reach} {
    set y [dict get $device y]
    set h [expr {[dict get $device w] / 2.0 + $reach}]
    rect m1 [expr {[dict get $device left] - 0.13}] [expr {$y - $h}] \
        [expr {[dict get $device right] + 0.13}] [expr {$y + $h}]
}

proc ptap_strip {x1 y1 x2 y2} {
    rect ptap $x1 $y1 $x2 $y2
    rect ptapc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
}

proc ntap_strip {x1 y1 x2 y2} {
    rect ntap $x1 $y1 $x2 $y2
    rect ntapc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
}

proc track {layer x1 y1 x2 y2} {rect $layer $x1 $y1 $x2 $y2}

proc port_label {name layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

# START
# The kit's standard cells are read read-only, so their layers are kept as drawn.
cellname create bt_tank_build
load bt_tank_build
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
load bt_tank_build

# TAIL ARRAY
# Two rows, each section split in halves mirrored about the axis: b0, b1, b2
# from the centre outwards, then the base section and a dummy at each end.
set pitch_tail [expr {$tail_l + 0.38}]
set gap 1.2
set tail_rows {}
set half_tail 0.0
foreach {y upper} {18.6 1 13.0 0} {
    set segments {}
    set width [expr {$gap / 2.0}]
    foreach section {b0 b1 b2 base} {
        set side_fingers [expr {[dict get $tail_fingers $section] / 2}]
        set fingers [expr {$upper ? $side_fingers / 2 : $side_fingers - $side_fingers / 2}]
        lappend segments $section $fingers
        set width [expr {$width + $fingers * $pitch_tail + $gap}]
    }
    lappend segments dummy 2
    set half_tail [expr {max($half_tail, $width + 2 * $pitch_tail)}]
    lappend tail_rows [list $y $segments]
}

# end bars, 0.6 wide, just outside the widest row
set bar_x [dict create vss [expr {$half_tail + 1.3}] tail [expr {$half_tail + 2.5}] \
    vbt [expr {$half_tail + 3.7}] vdd [expr {$half_tail + 4.9}]]
proc bar {net} {global bar_x; return [dict get $bar_x $net]}

set row_index 0
foreach row $tail_rows {
    lassign $row y segments
    set w $tail_finger_w
    foreach side {-1 1} {
        set cursor [expr {$gap / 2.0}]
        foreach {section nf} $segments {
            set span [expr {$nf * $pitch_tail}]
            set xc [expr {$side * ($cursor + $span / 2.0)}]
            set device [mos sg13_lv_nmos tail_${section}_${row_index}_$side $xc $y $w $tail_l $nf]
            if {$section ne "dummy"} {
                stripe_vias $device d [expr {$y + 0.15}] [expr {$y + 1.25}]
            }
            stripe_vias $device s [expr {$y - 1.3}] [expr {$y - 0.15}]
            switch $section {
                base {gate_via $device 1}
                dummy {
                    dummy_short $device 1.2
                    stripe_vias $device d [expr {$y - 1.3}] [expr {$y - 0.15}]
                }
                default {
                    gate_via $device -1
                    set yg [gate_y $device -1]
                    track m3 [dict get $device left] [expr {$yg - 0.175}] [dict get $device right] [expr {$yg + 0.175}]
                    set tail_gate_x($section,$side) $xc
                }
            }
            set cursor [expr {$cursor + $span + $gap}]
        }
    }
    # tracks: drain to tail, source to vss, top gates to vbt
    track m3 [expr {-[bar tail] - 0.6}] [expr {$y + 0.15}] [expr {[bar tail] + 0.6}] [expr {$y + 1.25}]
    track m3 [expr {-[bar vss] - 0.6}] [expr {$y - 1.3}] [expr {[bar vss] + 0.6}] [expr {$y - 0.15}]
    set yg [expr {$y + $w / 2.0 + 0.22}]
    track m3 [expr {-[bar vbt] - 0.6}] [expr {$yg - 0.175}] [expr {[bar vbt] + 0.6}] [expr {$yg + 0.175}]
    foreach side {-1 1} {
        foreach {net y1 y2} [list tail [expr {$y + 0.15}] [expr {$y + 1.25}] \
                vss [expr {$y - 1.3}] [expr {$y - 0.15}] \
                vbt [expr {$yg - 0.175}] [expr {$yg + 0.175}]] {
            set xa [expr {$side * [bar $net]}]
            set xb [expr {$side * ([bar $net] + 0.6)}]
            rect via3 [expr {min($xa,$xb) + 0.05}] [expr {$y1 + 0.05}] [expr {max($xa,$xb) - 0.05}] [expr {$y2 - 0.05}]
        }
    }
    incr row_index
}

# substrate ties between and around the tail and pair rows
set tie_rows {10.3 15.8 21.4 29.6}
set tie_x [expr {$half_tail + 1.0}]
foreach yt $tie_rows {
    ptap_strip -$tie_x [expr {$yt - 0.25}] $tie_x [expr {$yt + 0.25}]
    rect m1 -$tie_x [expr {$yt - 0.25}] $tie_x [expr {$yt + 0.25}]
}
foreach side {-1 1} {
    rect m1 [expr {$side * ($tie_x - 0.6)}] 10.05 [expr {$side * $tie_x}] 29.85
}

# section gate lines under the array
set gate_line_y {b0 8.9 b1 8.25 b2 7.6}
foreach section {b0 b1 b2} {
    set yl [dict get $gate_line_y $section]
    track m3 -21.0 [expr {$yl - 0.2}] 21.0 [expr {$yl + 0.2}]
    foreach side {-1 1} {
        set xc $tail_gate_x($section,$side)
        set ytop [expr {[lindex $tail_rows 0 0] - $tail_finger_w / 2.0 - 0.22}]
        rect m4 [expr {$xc - 0.3}] [expr {$yl - 0.2}] [expr {$xc + 0.3}] [expr {$ytop + 0.175}]
        rect via3 [expr {$xc - 0.25}] [expr {$yl - 0.15}] [expr {$xc + 0.25}] [expr {$yl + 0.15}]
        foreach row $tail_rows {
            set yg [expr {[lindex $row 0] - $tail_finger_w / 2.0 - 0.22}]
            rect via3 [expr {$xc - 0.25}] [expr {$yg - 0.125}] [expr {$xc + 0.25}] [expr {$yg + 0.125}]
        }
    }
}

# CROSS-COUPLED PAIRS
# NMOS: segments of two fingers, A = pair_np (drain tp) and B = pair_nn (drain tn).
# The right half is the left half with A and B swapped, and both halves put
# their A segments at positions summing to the same, so each centroid is on the axis.
# PMOS: segments of eight fingers, ABBAAB from the axis on both sides.
proc pair_row {type y w l nf order source dummy_reach} {
    global gap
    set pitch [expr {$l + 0.38}]
    foreach side {-1 1} {
        set cursor [expr {$gap / 2.0}]
        set index 0
        foreach letter [concat $order D] {
            set fingers [expr {$letter eq "D" ? 2 : $nf}]
            set span [expr {$fingers * $pitch}]
            set xc [expr {$side * ($cursor + $span / 2.0)}]
            if {$letter ne "D" && $type eq "sg13_lv_nmos" && $side == 1} {
                set letter [expr {$letter eq "A" ? "B" : "A"}]
            }
            # Drains take the inner (odd) stripes, so the tank sees no outer diffusion,
            # and their vias cover only the third under their own track. Each gate is
            # strapped at the end under its own track only.
            set vias [dict get {A {viasrc -30 viadrn 15 strap -1} B {viasrc +30 viadrn 15 strap 1} \
                D {viasrc 30 viadrn 30 strap {}}} $letter]
            set cover [expr {$letter eq "D" ? 50 : 10}]
            set device [mos $type ${type}_${letter}_${index}_$side $xc $y $w $l $fingers diffcov $cover {*}$vias]
            set contact [expr {$type eq "sg13_lv_nmos" ? "ndiffc" : "pdiffc"}]
            set reach [expr {$w / 2.0 - 0.2}]
            switch $letter {
                A {
                    end_contacts $device s $contact [expr {$y - 0.2}] [expr {$y + $reach}]
                    end_contacts $device d $contact [expr {$y - $reach}] [expr {$y + 0.2}]
                    stripe_m1 $device d [expr {$y - 0.33}] [expr {$y + 0.33}]
                    stripe_vias $device s [expr {$y + 1.3}] [expr {$y + 2.2}]
                    gate_via $device -1
                }
                B {
                    end_contacts $device s $contact [expr {$y - $reach}] [expr {$y + 0.2}]
                    end_contacts $device d $contact [expr {$y - 0.2}] [expr {$y + $reach}]
                    stripe_m1 $device d [expr {$y - 0.33}] [expr {$y + 0.33}]
                    stripe_vias $device s [expr {$y - 2.2}] [expr {$y - 1.3}]
                    gate_via $device 1
                }
                D {
                    dummy_short $device $dummy_reach
                    stripe_vias $device s [expr {$y - 0.28}] [expr {$y + 0.28}]
                }
            }
            stripe_vias $device d [expr {$y - 0.28}] [expr {$y + 0.28}]
            set cursor [expr {$cursor + $span + $gap}]
            incr index
        }
    }
    return [expr {$cursor}]
}

# Tracks from the top: tp (B gates), tp (A drains), source, tn (B drains), tn (A gates),
# so the two tank nets never run side by side.
proc pair_tracks {y half source_bar} {
    global strap_x strap_w
    set yg [expr {5.0 / 2.0 + 0.22}]
    track m3 -$half [expr {$y + $yg - 0.175}] $half [expr {$y + $yg + 0.175}]
    track m3 -$half [expr {$y + 1.3}] $half [expr {$y + 2.2}]
    track m3 [expr {-$source_bar - 0.6}] [expr {$y - 0.28}] [expr {$source_bar + 0.6}] [expr {$y + 0.28}]
    track m3 -$half [expr {$y - 2.2}] $half [expr {$y - 1.3}]
    track m3 -$half [expr {$y - $yg - 0.175}] $half [expr {$y - $yg + 0.175}]

    # Each tank half of the row rises to its strap through an 8 um Metal4 bar
    # and stack.
    foreach side {-1 1} {
        set xs [expr {$side * $strap_x}]
        set x1 [expr {$xs - 4.0}]
        set x2 [expr {$xs + 4.0}]
        set y1 [expr {$y - $side * 1.3}]
        set y2 [expr {$y - $side * ($yg + 0.175)}]
        foreach {ya yb} [list $y1 [expr {$y - $side * 2.2}] \
                [expr {$y - $side * ($yg - 0.175)}] $y2] {
            rect via3 [expr {$x1 + 0.05}] [expr {min($ya,$yb) + 0.05}] [expr {$x2 - 0.05}] [expr {max($ya,$yb) - 0.05}]
        }
        set y3 [expr {$y - $side * 5.5}]
        stack $x1 [expr {min($y1,$y3)}] $x2 [expr {max($y1,$y3)}] 4 7
        set xa [expr {$side * $source_bar}]
        set xb [expr {$side * ($source_bar + 0.6)}]
        rect via3 [expr {min($xa,$xb) + 0.05}] [expr {$y - 0.23}] [expr {max($xa,$xb) - 0.05}] [expr {$y + 0.23}]
    }
}

set y_pair_n 25.5
set half_n [pair_row sg13_lv_nmos $y_pair_n [dict get $pair_n w] [dict get $pair_n l] 2 \
    {A B A B A B A A A B B} tail 0.4]
pair_tracks $y_pair_n $half_n [bar tail]

set y_pair_p 36.0
set p_segment [expr {[dict get $pair_p nf] / 6}]
set half_p [pair_row sg13_lv_pmos $y_pair_p [dict get $pair_p w] [dict get $pair_p l] $p_segment \
    {A B B A A B} vdd 0.4]
pair_tracks $y_pair_p $half_p [bar vdd]
rect nwell [expr {-$half_p - 0.6}] [expr {$y_pair_p - 4.9}] [expr {$half_p + 0.6}] [expr {$y_pair_p + 4.9}]
foreach side {-1 1} {
    set yt [expr {$y_pair_p + $side * 4.1}]
    ntap_strip [expr {-$half_p}] [expr {$yt - 0.25}] $half_p [expr {$yt + 0.25}]
    rect m1 [expr {-$half_p}] [expr {$yt - 0.25}] $half_p [expr {$yt + 0.25}]
}

# END BARS
# Vertical Metal4 at both ends of the rows: vss, tail, vbt and vdd
foreach side {-1 1} {
    foreach {net y1 y2} [list vss 0.78 57.5 tail 10.0 [expr {$y_pair_n + 0.6}] \
            vbt 4.5 21.0 vdd 0.78 47.5] {
        set xa [expr {$side * [bar $net]}]
        set xb [expr {$side * ([bar $net] + 0.6)}]
        rect m4 [expr {min($xa,$xb)}] $y1 [expr {max($xa,$xb)}] $y2
    }
}

# WELL BIAS AND DECOUPLING
# decoupling MIM: bottom plate to vdd, top plate lifted by a TopMetal2 jumper
set decap_x -30.0
set decap_y 55.0
place cap_cmim decap $decap_x $decap_y [list w $decap_mim l $decap_mim]
set decap_left [expr {$decap_x - $decap_mim / 2.0 - 0.6}]
set xv [expr {-[bar vdd] - 0.6}]
rect m5 $xv [expr {$decap_y - $decap_mim / 2.0 - 0.6}] $decap_left [expr {$decap_y - $decap_mim / 2.0 + 1.4}]
rect via4 [expr {$xv + 0.05}] [expr {$decap_y - $decap_mim / 2.0 - 0.55}] [expr {$xv + 0.55}] [expr {$decap_y - $decap_mim / 2.0 + 1.35}]
set plate_left [expr {$decap_x - $decap_mim / 2.0 + 0.2}]
set jumper_y [expr {$decap_y + $decap_mim / 2.0 - 4.5}]
rect m7 -44.5 $jumper_y [expr {$plate_left + 2.1}] [expr {$jumper_y + 2.5}]
rect via6 [expr {$plate_left + 0.1}] [expr {$jumper_y + 0.1}] [expr {$plate_left + 2.0}] [expr {$jumper_y + 2.4}]
stack -44.5 $jumper_y -42.4 [expr {$jumper_y + 2.5}] 3 7

# well net: decap, both ntap rows of the PMOS pair and the divider
rect m3 -44.5 42.6 -42.4 $jumper_y
rect m3 -44.5 42.6 7.71 43.4
foreach side {-1 1} {
    set xa [expr {$side * ($half_p - 0.6)}]
    set xb [expr {$side * $half_p}]
    rect m1 [expr {min($xa,$xb)}] [expr {$y_pair_p - 4.35}] [expr {max($xa,$xb)}] [expr {$y_pair_p + 4.35}]
}
stack [expr {-$half_p}] [expr {$y_pair_p + 3.85}] [expr {-$half_p + 0.6}] [expr {$y_pair_p + 4.35}] 1 3
rect m3 [expr {-$half_p}] [expr {$y_pair_p + 3.85}] [expr {-$half_p + 0.6}] 43.4

# divider, horizontal rhigh pieces on the right
proc rhigh_flat {name x y length} {
    box values 0 0 0 0
    magic::gencell sg13g2::rhigh $name w 0.5 l $length bar 0
    select cell $name
    rotate 90
    select cell $name
    set bbox [box values]
    set width [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
    set height [expr {[lindex $bbox 3] - [lindex $bbox 1]}]
    move to [snap [expr {$x - $width / 2.0}]] [snap [expr {$y - $height / 2.0}]]
    select clear
    set x1 [expr {$x - $width / 2.0}]
    set x2 [expr {$x + $width / 2.0}]
    return [list [snap [expr {$x1 + 1.21}]] [snap [expr {$x2 - 1.21}]]]
}

proc head {x y lo hi} {stack [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] $lo $hi}

set half_bottom [expr {$well_bottom_l / 2.0}]
lassign [rhigh_flat well_top 24.0 47.0 $well_top_l] top_in top_out
lassign [rhigh_flat well_bottom_a 24.0 51.0 $half_bottom] bot_a_in bot_a_out
lassign [rhigh_flat well_bottom_b 24.0 55.0 $half_bottom] bot_b_in bot_b_out
foreach {x y} [list $top_in 47.0 $top_out 47.0 $bot_a_in 51.0 $bot_a_out 51.0 $bot_b_in 55.0 $bot_b_out 55.0] {
    head $x $y 1 2
}
rect m2 [expr {$top_out - 0.2}] 46.8 [expr {[bar vdd] + 0.6}] 47.2
stack [bar vdd] 46.8 [expr {[bar vdd] + 0.6}] 47.2 2 4
rect m2 [expr {$bot_a_in - 0.2}] 42.8 [expr {$bot_a_in + 0.2}] 51.0
rect m2 [expr {$bot_a_in - 0.2}] 46.8 [expr {$top_in + 0.2}] 47.2
stack [expr {$bot_a_in - 0.2}] 42.8 [expr {$bot_a_in + 0.2}] 43.2 2 3
rect m2 [expr {$bot_a_out - 0.2}] 51.0 [expr {$bot_a_out + 0.2}] 55.0
rect m2 [expr {$bot_b_in - 0.2}] 55.0 [expr {$bot_b_in + 0.2}] 57.2
rect m2 [expr {$bot_b_in - 0.2}] 56.8 [expr {[bar vss] + 0.6}] 57.2
stack [bar vss] 56.8 [expr {[bar vss] + 0.6}] 57.2 2 4

# TANK STRAPS
set strap_bottom [expr {$y_pair_n - 5.6}]

proc mim {name x y side {cover 100}} {
    place cap_cmim $name $x $y [list w $side l $side lmax 75 wmax 75 ccov $cover]
}

# top plate to the strap over it
proc plate_via {x y side {cover 100}} {
    global strap_x strap_w
    set xs [expr {$x < 0 ? -$strap_x : $strap_x}]
    set half [expr {($side / 2.0 - 0.2) * $cover / 100.0 - 0.1}]
    set x1 [expr {max($x - $half, $xs - $strap_w / 2.0 + 0.1)}]
    set x2 [expr {min($x + $half, $xs + $strap_w / 2.0 - 0.1)}]
    rect via6 $x1 [expr {$y - $side / 2.0 + 0.3}] $x2 [expr {$y + $side / 2.0 - 0.3}]
}

# BANK
# Seven units and a dummy row at each end, units spread so b2 and b1 sit
# around the b0 unit in the middle.
set bank_y0 76.0
set bank_order {dummy {b2 1} {b1 1} {b2 2} {b0 1} {b2 3} {b1 2} {b2 4} dummy}
set on_line_x {b0 -0.8 b1 0.0 b2 0.8}
set n_line_x [dict create b0 [expr {[bar vdd] + 1.4}] b1 [expr {[bar vdd] + 2.2}] b2 [expr {[bar vdd] + 3.0}]]
set row 0
foreach unit $bank_order {
    set y [expr {$bank_y0 + $row * $unit_pitch}]
    set plate_half [expr {$bank_mim / 2.0 + 0.6}]
    foreach side {-1 1} {
        mim bank_${row}_$side [expr {$side * $strap_x}] $y $bank_mim
        plate_via [expr {$side * $strap_x}] $y $bank_mim
    }
    if {$unit eq "dummy"} {
        # dummy: both plates on the strap
        set dir [expr {$row == 0 ? -1 : 1}]
        foreach side {-1 1} {
            set xs [expr {$side * $strap_x}]
            set edge [expr {$y + $dir * $plate_half}]
            set far [expr {$y + $dir * ($plate_half + 3.2)}]
            rect m5 [expr {$xs - 5.0}] [expr {min($edge,$far) - 0.05}] [expr {$xs + 5.0}] [expr {max($edge,$far) + 0.05}]
            set near [expr {$y + $dir * ($plate_half + 0.9)}]
            stack [expr {$xs - 5.0}] [expr {min($near,$far)}] [expr {$xs + 5.0}] [expr {max($near,$far)}] 5 7
        }
        incr row
        continue
    }
    lassign $unit bit index
    set switch [mos sg13_lv_nmos switch_${row} 0.0 $y [dict get $switch_dev w] [dict get $switch_dev l] \
        [dict get $switch_dev nf] viadrn -30 viasrc +30 diffcov 20]
    set reach [expr {[dict get $switch_dev w] / 2.0 - 0.2}]
    end_contacts $switch d ndiffc [expr {$y - 0.45}] [expr {$y + $reach}]
    end_contacts $switch s ndiffc [expr {$y - $reach}] [expr {$y + 0.45}]

    # Drain track above the unit's axis to the left plate, source track below to
    # the right plate, each doubled on Metal4 outside the switch and tied to the
    # plate by Via4 arrays under it.
    set edge [expr {[dict get $switch right] + 0.1}]
    set plate_in [expr {$strap_x - $plate_half + 0.3}]
    set plate_out [expr {$strap_x - $plate_half + 6.0}]
    foreach dir {1 -1} kind {d s} {
        set y1 [expr {min($y + $dir * 1.0, $y + $dir * 2.2)}]
        set y2 [expr {max($y + $dir * 1.0, $y + $dir * 2.2)}]
        stripe_vias $switch $kind $y1 $y2
        set x1 [expr {min(-$dir * $plate_out, $dir * $edge)}]
        set x2 [expr {max(-$dir * $plate_out, $dir * $edge)}]
        rect m3 $x1 $y1 $x2 $y2
        set x1 [expr {min(-$dir * $plate_out, -$dir * $edge)}]
        set x2 [expr {max(-$dir * $plate_out, -$dir * $edge)}]
        rect m4 $x1 $y1 $x2 $y2
        rect via3 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
        set x1 [expr {min(-$dir * $plate_out, -$dir * $plate_in)}]
        set x2 [expr {max(-$dir * $plate_out, -$dir * $plate_in)}]
        rect via4 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    }

    # gate to the bit's Metal5 line
    gate_via $switch 1
    set yg [gate_y $switch 1]
    track m3 [dict get $switch left] [expr {$yg - 0.175}] [dict get $switch right] [expr {$yg + 0.175}]
    set xl [dict get $on_line_x $bit]
    stack [expr {$xl - 0.25}] [expr {$yg - 0.175}] [expr {$xl + 0.25}] [expr {$yg + 0.175}] 3 5
    ptap_strip [expr {[dict get $switch left] - 0.3}] [expr {$y + 3.55}] [expr {[dict get $switch right] + 0.3}] [expr {$y + 4.05}]
    ptap_strip [expr {[dict get $switch left] - 0.3}] [expr {$y - 4.05}] [expr {[dict get $switch right] + 0.3}] [expr {$y - 3.55}]

    # bias resistors from each switch node to the bit's inverted code
    foreach side {-1 1} {
        set xr [expr {$strap_x + $plate_half + 0.6 + ($bias_l + 2.9) / 2.0}]
        lassign [rhigh_flat bias_${row}_$side [expr {$side * $xr}] $y $bias_l] x_left x_right
        set inner [expr {$side < 0 ? $x_right : $x_left}]
        set outer [expr {$side < 0 ? $x_left : $x_right}]
        head $inner $y 1 5
        set xa [expr {$inner}]
        set xb [expr {$side * ($strap_x + $plate_half - 0.1)}]
        rect m5 [expr {min($xa,$xb) - 0.2}] [expr {$y - 0.2}] [expr {max($xa,$xb) + 0.2}] [expr {$y + 0.2}]
        head $outer $y 1 2
        set xn [expr {$side * [dict get $n_line_x $bit]}]
        rect m2 [expr {min($outer,$xn) - 0.2}] [expr {$y - 0.2}] [expr {max($outer,$xn) + 0.2}] [expr {$y + 0.2}]
        rect via2 [expr {$xn - 0.2}] [expr {$y - 0.15}] [expr {$xn + 0.2}] [expr {$y + 0.15}]
    }
    incr row
}
set bank_top [expr {$bank_y0 + ($row - 1) * $unit_pitch}]

# bank code lines: inverted code on the outer columns, switch drive on Metal5 at the axis
foreach bit {b0 b1 b2} {
    set k [string index $bit 1]
    set xn [dict get $n_line_x $bit]
    set y_low [expr {-2.5 - 0.65 * $k}]
    foreach side {-1 1} {
        set xa [expr {$side * $xn}]
        rect m3 [expr {$xa - 0.2}] [expr {$y_low - 0.2}] [expr {$xa + 0.2}] [expr {$bank_top + 0.2}]
    }
    rect m3 [expr {-$xn - 0.2}] [expr {$y_low - 0.2}] [expr {$xn + 0.2}] [expr {$y_low + 0.2}]
}

# FIXED CAPACITORS
# Each bottom plate crosses the axis on a Metal5 lane and rises to an arm of
# the other strap.
set fixed_half [expr {$fixed_mim / 2.0 + 0.6}]
set fixed_p_y [expr {$bank_top + $bank_mim / 2.0 + 0.6 + 3.2 + 1.8 + $fixed_half}]
set fixed_n_y [expr {$fixed_p_y + 2 * $fixed_half + 7.2}]
set strap_out [expr {$strap_x + $strap_w / 2.0}]
mim fixed_p -$strap_x $fixed_p_y $fixed_mim 50
plate_via -$strap_x $fixed_p_y $fixed_mim 50
set lane [expr {$fixed_p_y + $fixed_half}]
rect m5 -10.0 [expr {$lane - 0.6}] $strap_out [expr {$lane + 5.6}]
stack -2.0 [expr {$lane + 1.4}] $strap_out [expr {$lane + 5.6}] 5 7
mim fixed_n $strap_x $fixed_n_y $fixed_mim 50
plate_via $strap_x $fixed_n_y $fixed_mim 50
set lane [expr {$fixed_n_y + $fixed_half}]
rect m5 -$strap_out [expr {$lane - 0.6}] 4.0 [expr {$lane + 5.6}]
stack -$strap_out [expr {$lane + 1.4}] 2.0 [expr {$lane + 5.6}] 5 7

# VARACTORS
set couple_half [expr {$couple_mim / 2.0 + 0.6}]
set couple_x [expr {$couple_half + 2.9}]
set couple_y [expr {$lane + 5.6 + 3.5 + $couple_half}]
set strap_top [expr {$couple_y - $couple_half - 1.5}]
foreach side {-1 1} {
    set xs [expr {$side * $strap_x}]
    rect m7 [expr {$xs - $strap_w / 2.0}] $strap_bottom [expr {$xs + $strap_w / 2.0}] $strap_top
    mim couple_$side [expr {$side * $couple_x}] $couple_y $couple_mim
    # bottom plate to its strap
    set y_pad [expr {$side < 0 ? $lane + 1.4 : $lane + 1.2}]
    set x1 [expr {$xs - $strap_w / 2.0}]
    set x2 [expr {$xs + $strap_w / 2.0}]
    rect m5 $x1 $y_pad $x2 [expr {$couple_y - $couple_half + 0.05}]
    stack $x1 $y_pad $x2 [expr {$couple_y - $couple_half - 1.5}] 5 7
}

set y_var [expr {$couple_y + $couple_half + 7.0}]
set var_w [dict get $varactor_dev w]
set var_l [dict get $varactor_dev l]
set var_nf [dict get $varactor_dev nf]
set var_span [expr {$var_nf * ($var_l + 0.38)}]
set var_x [expr {$var_span / 2.0 + 13.4}]
set var_half [expr {$var_x + $var_span / 2.0 + 0.6}]
rect nwell [expr {-$var_half - 0.5}] [expr {$y_var - $var_w / 2.0 - 1.6}] [expr {$var_half + 0.5}] [expr {$y_var + $var_w / 2.0 + 2.2}]
track m3 [expr {-$var_half}] [expr {$y_var - 0.55}] $var_half [expr {$y_var + 0.55}]
set y_tap [expr {$y_var + $var_w / 2.0 + 1.6}]
ntap_strip [expr {-$var_half}] [expr {$y_tap - 0.25}] $var_half [expr {$y_tap + 0.25}]
rect m1 [expr {-$var_half}] [expr {$y_tap - 0.25}] $var_half [expr {$y_tap + 0.25}]
stack [expr {-$var_half}] [expr {$y_tap - 0.25}] [expr {-$var_half + 0.6}] [expr {$y_tap + 0.25}] 1 3
rect m3 [expr {-$var_half}] [expr {$y_var + 0.55}] [expr {-$var_half + 0.6}] [expr {$y_tap + 0.25}]

# return resistors, four pieces a side in series
set return_piece [expr {$return_l / 4.0}]
set y_return [expr {$y_tap + 3.5}]
foreach side {-1 1} {
    set xv [expr {$side * $var_x}]
    # Short contacts and vias keep the gate node off the vctrl metal. The inversion
    # layer under the long gates dominates the varactor's series resistance anyway.
    set device [mos sg13_lv_pmos varactor_$side $xv $y_var $var_w $var_l $var_nf viasrc 20 viadrn 20 diffcov 20 strap -1]
    stripe_vias $device d [expr {$y_var - 0.55}] [expr {$y_var + 0.55}]
    stripe_vias $device s [expr {$y_var - 0.55}] [expr {$y_var + 0.55}]
    gate_via $device -1
    set yg [gate_y $device -1]

    # gate node: TopMetal2 jumper from the coupling plate down to the gate track
    set xo [expr {$side * ($couple_x + $couple_half - 0.9)}]
    set xi [expr {$side * ($couple_x + $couple_half - 4.9)}]
    set x1 [expr {min($xo,$xi)}]
    set x2 [expr {max($xo,$xi)}]
    set plate_top [expr {$couple_y + $couple_mim / 2.0 - 0.2}]
    rect m7 $x1 [expr {$plate_top - 4.0}] $x2 [expr {$plate_top + 5.8}]
    rect via6 [expr {$x1 + 0.1}] [expr {$plate_top - 3.9}] [expr {$x2 - 0.1}] [expr {$plate_top - 0.1}]
    stack $x1 [expr {$plate_top + 2.8}] $x2 [expr {$plate_top + 5.8}] 3 7
    rect m3 $x1 [expr {$plate_top + 2.8}] $x2 [expr {$yg + 0.175}]
    set xg1 [expr {min($x1, [dict get $device left])}]
    set xg2 [expr {max($x2, [dict get $device right])}]
    track m3 $xg1 [expr {$yg - 0.175}] $xg2 [expr {$yg + 0.175}]

    set heads {}
    for {set piece 0} {$piece < 4} {incr piece} {
        set yr [expr {$y_return + $piece * 3.5}]
        lassign [rhigh_flat return_${piece}_$side [expr {$side * 20.0}] $yr $return_piece] x_left x_right
        set inner [expr {$side < 0 ? $x_right : $x_left}]
        set outer [expr {$side < 0 ? $x_left : $x_right}]
        lappend heads [list $inner $outer $yr]
    }
    # gate node to the first piece's outer head
    lassign [lindex $heads 0] inner outer yr
    head $outer $yr 1 3
    rect m3 [expr {min($x1,$outer) - 0.2}] [expr {$yr - 0.2}] [expr {max($x2,$outer) + 0.2}] [expr {$yr + 0.2}]
    rect m3 $x1 [expr {$yg - 0.175}] $x2 [expr {$yr + 0.2}]
    # series links alternate between inner and outer heads
    for {set piece 0} {$piece < 3} {incr piece} {
        lassign [lindex $heads $piece] in_a out_a y_a
        lassign [lindex $heads [expr {$piece + 1}]] in_b out_b y_b
        set xk [expr {$piece % 2 == 0 ? $in_a : $out_a}]
        head $xk $y_a 1 2
        head $xk $y_b 1 2
        rect m2 [expr {$xk - 0.2}] $y_a [expr {$xk + 0.2}] $y_b
    }
    lassign [lindex $heads 3] inner outer yr
    head $outer $yr 1 2
    rect m2 [expr {$outer - 0.2}] $yr [expr {$outer + 0.2}] [expr {$yr + 2.5}]
    set vb_x($side) $outer
    set vb_y [expr {$yr + 2.5}]
}
rect m2 [expr {$vb_x(-1) - 0.2}] [expr {$vb_y - 0.4}] [expr {$vb_x(1) + 0.2}] $vb_y

# small switch with pads of its own, since the kit's lone contacts are under the
# Metal1 and Metal2 minimum areas
proc small_switch {name x y w args} {
    place sg13_lv_nmos $name $x $y [list w $w l 0.13 nf 1 guard 0 viasrc 0 viadrn 0 viagate 0 {*}$args]
    foreach side {1 -1} {
        set yg [expr {$y + $side * ($w / 2.0 + 0.22)}]
        set ya [expr {$yg - $side * 0.105}]
        set yb [expr {$yg + $side * 0.25}]
        rect m1 [expr {$x - 0.25}] [expr {min($ya,$yb)}] [expr {$x + 0.25}] [expr {max($ya,$yb)}]
    }
    foreach {xs dir} [list [expr {$x - 0.255}] -1 [expr {$x + 0.255}] 1] {
        rect via1 [expr {$xs - 0.1}] [expr {$y - 0.1}] [expr {$xs + 0.1}] [expr {$y + 0.1}]
        set xe [expr {$xs + $dir * 0.7}]
        rect m2 [expr {min($xs,$xe) - 0.1}] [expr {$y - 0.15}] [expr {max($xs,$xe) + 0.1}] [expr {$y + 0.15}]
    }
}

# VARACTOR GATE CLAMPS
# Each clamp stands between its varactor well and the jumper, outer stripe to its
# series rppd and inner stripe up to the vb line. The gate node's capacitance sets
# Kvco, so the rppd stands straight under the jumper's inner edge, lower head level
# with the drain stub and upper head meeting the jumper's Metal3 through one via.
set clamp_y [expr {$y_var + 0.4}]
set clamp_line_y [expr {$y_tap + 1.3}]
set jumper_in [expr {$couple_x + $couple_half - 4.9}]
set clamp_x [expr {$jumper_in - 1.0}]
set series_head [expr {$series_l / 2.0 + 0.28}]   ;# body centre to a head contact
set rppd_bodies {}
foreach side {-1 1} {
    set xc [expr {$side * $clamp_x}]
    small_switch clamp_$side $xc $clamp_y $clamp_w diffcov 20

    # Source and drain contacts from opposite ends of the finger, so the gate node
    # and vb run side by side on Metal1 for about 0.5 um only.
    set device [dict create nf 1 pitch 0.51 left [expr {$xc - 0.255}]]
    set reach [expr {$clamp_w / 2.0 - 0.2}]
    set outer [expr {$side > 0 ? "s" : "d"}]
    set inner [expr {$side > 0 ? "d" : "s"}]
    end_contacts $device $outer ndiffc [expr {$clamp_y - $reach}] [expr {$clamp_y + 0.2}]
    end_contacts $device $inner ndiffc [expr {$clamp_y - 0.2}] [expr {$clamp_y + $reach}]

    # series rppd, drain stub to its lower head
    set xs [expr {$side * ($jumper_in + $series_w / 2.0)}]
    set ys [expr {$clamp_y + $series_head}]
    place rppd series_$side $xs $ys [list w $series_w l $series_l bar 0 guard 0]
    lappend rppd_bodies $xs $ys
    set xa [expr {$side * ($clamp_x + 1.055)}]
    rect m2 [expr {min($xa,$xs)}] [expr {$clamp_y - 0.15}] [expr {max($xa,$xs)}] [expr {$clamp_y + 0.15}]
    head $xs $clamp_y 2 2
    head $xs [expr {$clamp_y + 2 * $series_head}] 2 3

    # source over the tie and up to the vb line
    set xa [expr {$side * ($clamp_x - 1.055)}]
    set xb [expr {$side * ($clamp_x - 2.2)}]
    rect m2 [expr {min($xa,$xb)}] [expr {$clamp_y - 0.15}] [expr {max($xa,$xb)}] [expr {$clamp_y + 0.15}]
    set xa [expr {$side * ($clamp_x - 1.8)}]
    rect m2 [expr {min($xa,$xb)}] [expr {$clamp_y - 0.15}] [expr {max($xa,$xb)}] $vb_y
    rect m2 [expr {min($xa,$vb_x($side))}] [expr {$vb_y - 0.4}] [expr {max($xa,$vb_x($side))}] $vb_y

    # gate pad drawn inboard, so the riser to the clamp line keeps off the jumper
    set yg [expr {$clamp_y + $clamp_w / 2.0 + 0.22}]
    set xa [expr {$side * ($clamp_x - 1.15)}]
    rect m1 [expr {min($xa,$xc)}] [expr {$yg - 0.105}] [expr {max($xa,$xc)}] [expr {$yg + 0.25}]
    set xr [expr {$side * ($clamp_x - 0.9)}]
    stack [expr {$xr - 0.25}] [expr {$yg + 0.05}] [expr {$xr + 0.25}] [expr {$yg + 0.55}] 1 3
    rect m1 [expr {$xr - 0.25}] [expr {$yg - 0.105}] [expr {$xr + 0.25}] [expr {$yg + 0.55}]
    rect m3 [expr {$xr - 0.25}] [expr {$yg + 0.05}] [expr {$xr + 0.25}] [expr {$clamp_line_y + 0.2}]

    # substrate tie beside the clamp
    set xt [expr {$side * ($clamp_x - 1.75)}]
    ptap_strip [expr {$xt - 0.25}] [expr {$clamp_y - $clamp_w / 2.0}] [expr {$xt + 0.25}] [expr {$clamp_y + $clamp_w / 2.0}]
}
rect m3 [expr {-$clamp_x + 0.65}] [expr {$clamp_line_y - 0.2}] [expr {$clamp_x - 0.65}] [expr {$clamp_line_y + 0.2}]

# CODE LOGIC
# Per bit: the core's inverter, then the bank's inverter and driver, abutted on shared rails.
set cell_y 1.0
set x0 -7.2
set on_jog_y {b0 1.7 b1 2.3 b2 3.0}
foreach bit {b0 b1 b2} {
    set k [string index $bit 1]
    set cx [expr {$x0 + 4.8 * $k}]
    foreach {cell dx} {sg13g2_inv_1 0.0 sg13g2_inv_1 1.44 sg13g2_inv_2 2.88} {
        box values [snap [expr {$cx + $dx}]] $cell_y [snap [expr {$cx + $dx}]] $cell_y
        getcell $cell child 0 0
    }
    set y_pin [expr {$cell_y + 1.685}]

    # code input to both inverters and the pass switch gate
    set y_code [expr {-0.5 - 0.65 * $k}]
    set x_pass [expr {-14.0 - 3.0 * $k}]
    foreach xa [list [expr {$cx + 0.4675}] [expr {$cx + 1.9075}]] {
        rect via1 [expr {$xa - 0.1}] [expr {$y_pin - 0.1}] [expr {$xa + 0.1}] [expr {$y_pin + 0.1}]
        rect m2 [expr {$xa - 0.1}] [expr {$y_code - 0.2}] [expr {$xa + 0.1}] [expr {$y_pin + 0.2}]
        rect via2 [expr {$xa - 0.1}] [expr {$y_code - 0.15}] [expr {$xa + 0.1}] [expr {$y_code + 0.15}]
    }
    rect m3 [expr {$x_pass - 0.6}] [expr {$y_code - 0.2}] [expr {$cx + 2.2}] [expr {$y_code + 0.2}]
    port_label $bit m3 [expr {$x_pass - 0.6}] [expr {$y_code - 0.2}] [expr {$x_pass - 0.2}] [expr {$y_code + 0.2}]

    # core inverter output to the off switch gate
    set y_core [expr {5.65 + 0.55 * $k}]
    set x_off [expr {14.0 + 3.0 * $k}]
    set xy [expr {$cx + 0.97}]
    rect via1 [expr {$xy - 0.1}] [expr {$cell_y + 2.0}] [expr {$xy + 0.1}] [expr {$cell_y + 2.2}]
    rect m2 [expr {$xy - 0.1}] [expr {$cell_y + 1.9}] [expr {$xy + 0.1}] [expr {$y_core + 0.15}]
    rect via2 [expr {$xy - 0.1}] [expr {$y_core - 0.1}] [expr {$xy + 0.1}] [expr {$y_core + 0.1}]
    rect m3 [expr {$xy - 0.2}] [expr {$y_core - 0.15}] [expr {$x_off + 0.2}] [expr {$y_core + 0.15}]

    # bank inverter to driver on Metal1, and down to the outer columns
    rect m1 [expr {$cx + 1.44 + 0.9}] [expr {$cell_y + 1.6}] [expr {$cx + 2.88 + 0.4}] [expr {$cell_y + 1.8}]
    set xn [expr {$cx + 3.0}]
    rect m1 [expr {$cx + 2.8}] [expr {$cell_y + 1.55}] [expr {$cx + 3.2}] [expr {$cell_y + 1.85}]
    set y_n [expr {-2.5 - 0.65 * $k}]
    rect via1 [expr {$xn - 0.1}] [expr {$cell_y + 1.6}] [expr {$xn + 0.1}] [expr {$cell_y + 1.8}]
    rect m2 [expr {$xn - 0.1}] [expr {$y_n - 0.2}] [expr {$xn + 0.1}] [expr {$cell_y + 1.85}]
    rect via2 [expr {$xn - 0.1}] [expr {$y_n - 0.15}] [expr {$xn + 0.1}] [expr {$y_n + 0.15}]

    # driver output up to the bit's Metal5 line
    set xd [expr {$cx + 2.88 + 1.23}]
    head $xd $y_pin 1 5
    set yj [dict get $on_jog_y $bit]
    set xl [dict get $on_line_x $bit]
    set yj1 [expr {$cell_y + $yj - 0.2}]
    rect m5 [expr {$xd - 0.2}] [expr {min($y_pin, $yj1) - 0.2}] [expr {$xd + 0.2}] [expr {max($y_pin, $yj1) + 0.2}]
    rect m5 [expr {min($xd,$xl) - 0.2}] $yj1 [expr {max($xd,$xl) + 0.2}] [expr {$yj1 + 0.4}]
    rect m5 [expr {$xl - 0.2}] $yj1 [expr {$xl + 0.2}] [expr {$bank_top - 2.0}]

    set y_switch 3.0
    small_switch pass_$k $x_pass $y_switch 1.0
    small_switch off_$k $x_off $y_switch 0.5
    set y_gate [dict get $gate_line_y $bit]

    # pass: drain up to the vbt line, source up to the gate line, gate down to the code
    set xs [expr {$x_pass - 0.755}]
    stack [expr {$xs - 0.2}] [expr {$y_switch - 0.15}] [expr {$xs + 0.2}] [expr {$y_switch + 0.15}] 2 3
    rect m3 [expr {$xs - 0.2}] [expr {$y_switch - 0.15}] [expr {$xs + 0.2}] 4.9
    set xs [expr {$x_pass + 0.755}]
    stack [expr {$xs - 0.25}] [expr {$y_switch - 0.15}] [expr {$xs + 0.25}] [expr {$y_switch + 0.15}] 2 4
    rect m4 [expr {$xs - 0.2}] [expr {$y_switch - 0.15}] [expr {$xs + 0.2}] [expr {$y_gate + 0.2}]
    rect via3 [expr {$xs - 0.15}] [expr {$y_gate - 0.15}] [expr {$xs + 0.15}] [expr {$y_gate + 0.15}]
    set yb [expr {$y_switch - 0.72}]
    stack [expr {$x_pass - 0.25}] [expr {$yb - 0.45}] [expr {$x_pass + 0.25}] [expr {$yb - 0.05}] 1 4
    rect m4 [expr {$x_pass - 0.25}] [expr {$y_code - 0.2}] [expr {$x_pass + 0.25}] [expr {$yb - 0.05}]
    rect via3 [expr {$x_pass - 0.2}] [expr {$y_code - 0.15}] [expr {$x_pass + 0.2}] [expr {$y_code + 0.15}]

    # off: drain up to the gate line, gate up to the core inverter, source down to the rail
    set xs [expr {$x_off - 0.755}]
    stack [expr {$xs - 0.25}] [expr {$y_switch - 0.15}] [expr {$xs + 0.25}] [expr {$y_switch + 0.15}] 2 4
    rect m4 [expr {$xs - 0.2}] [expr {$y_switch - 0.15}] [expr {$xs + 0.2}] [expr {$y_gate + 0.2}]
    rect via3 [expr {$xs - 0.15}] [expr {$y_gate - 0.15}] [expr {$xs + 0.15}] [expr {$y_gate + 0.15}]
    set yt [expr {$y_switch + 0.47}]
    stack [expr {$x_off - 0.25}] [expr {$yt + 0.05}] [expr {$x_off + 0.25}] [expr {$yt + 0.45}] 1 3
    rect m3 [expr {$x_off - 0.25}] [expr {$yt + 0.05}] [expr {$x_off + 0.25}] [expr {$y_core + 0.15}]
    set xs [expr {$x_off + 0.755}]
    rect m2 [expr {$xs - 0.2}] [expr {$cell_y}] [expr {$xs + 0.2}] [expr {$y_switch + 0.15}]
    rect via1 [expr {$xs - 0.15}] [expr {$cell_y - 0.15}] [expr {$xs + 0.15}] [expr {$cell_y + 0.15}]
}

# rails out to the end bars, vbt line to the pass drains
set xr [expr {[bar vss] + 0.6}]
rect m1 -$xr [expr {$cell_y - 0.22}] $xr [expr {$cell_y + 0.22}]
set xr [expr {[bar vdd] + 0.6}]
rect m1 -$xr [expr {$cell_y + 3.56}] $xr [expr {$cell_y + 4.0}]
rect m3 [expr {-[bar vbt] - 0.6}] 4.5 -13.0 4.9
foreach side {-1 1} {
    foreach {net y1 y2} [list vss [expr {$cell_y - 0.22}] [expr {$cell_y + 0.22}] vdd [expr {$cell_y + 3.56}] [expr {$cell_y + 4.0}]] {
        set xa [expr {$side * [bar $net]}]
        set xb [expr {$side * ([bar $net] + 0.6)}]
        stack [expr {min($xa,$xb)}] $y1 [expr {max($xa,$xb)}] $y2 1 4
    }
}
rect via3 [expr {-[bar vbt] - 0.55}] 4.55 [expr {-[bar vbt] - 0.05}] 4.85

# PORTS
# the tank pins sit halfway along the straps, where the inductor lands
set y_tank [expr {($strap_bottom + $strap_top) / 2.0}]
port_label tp m7 [expr {-$strap_x - 2.0}] [expr {$y_tank - 1.0}] [expr {-$strap_x + 2.0}] [expr {$y_tank + 1.0}]
port_label tn m7 [expr {$strap_x - 2.0}] [expr {$y_tank - 1.0}] [expr {$strap_x + 2.0}] [expr {$y_tank + 1.0}]
port_label vctrl m3 -2.0 [expr {$y_var - 1.0}] 2.0 [expr {$y_var + 1.0}]
port_label vb m2 -1.0 [expr {$vb_y - 0.4}] 1.0 $vb_y
port_label vbt m4 [expr {-[bar vbt] - 0.6}] 12.0 [expr {-[bar vbt]}] 12.5
port_label vdd m4 [expr {-[bar vdd] - 0.6}] 12.0 [expr {-[bar vdd]}] 12.5
port_label vss m4 [expr {-[bar vss] - 0.6}] 12.0 [expr {-[bar vss]}] 12.5
port_label clamp_gates m3 -1.0 [expr {$clamp_line_y - 0.2}] 1.0 [expr {$clamp_line_y + 0.2}]

# WRITE
select top cell
flatten bt_tank
load bt_tank
cellname delete bt_tank_build
file mkdir $build
set here [pwd]
cd $build
save bt_tank
gds write bt_tank_magic.gds
cd $here

# Magic writes rhigh without nSD (7/0) and EXTBlock (111/0), and rppd without EXTBlock.
# They are added over each SalBlock body, stretched over the contact heads as the kit's
# PCells draw them, nSD only where no rppd body was placed. Magic writes pSD over
# both resistors, so the bodies are told apart by position.
set implant_fix {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.cell("bt_tank")
um = int(round(1 / layout.dbu))
salblock = layout.layer(28, 0)
nsd, extblock = layout.layer(7, 0), layout.layer(111, 0)
rppd = [db.DPoint(float(x), float(y)) for x, y in zip(sys.argv[3::2], sys.argv[4::2])]
for shape in top.shapes(salblock).each():
    added = [extblock] if any(shape.dbbox().contains(p) for p in rppd) else [nsd, extblock]
    box = shape.bbox()
    along_x = box.width() > box.height()
    stretch, trim = int(0.61 * um), int(0.02 * um)
    if along_x:
        box = db.Box(box.left - stretch, box.bottom + trim, box.right + stretch, box.top - trim)
    else:
        box = db.Box(box.left + trim, box.bottom - stretch, box.right - trim, box.top + stretch)
    for layer in added:
        top.shapes(layer).insert(box)
layout.write(sys.argv[2])
}
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
exec $python -c $implant_fix $build/bt_tank_magic.gds $build/bt_tank.gds {*}$rppd_bodies
