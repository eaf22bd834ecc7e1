# Error amplifier core layout

# size the Miller capacitor and its switch as in ip/ea_core.spice
set miller_side 82.0
set miller_switch_w 32.0
set miller_switch_fingers 16
set precharge_w 0.3

# draw in um from the current block origin
set origin {0 0}
set dev [dict create]

proc at {x y} {
    global origin
    list [expr {$x + [lindex $origin 0]}] [expr {$y + [lindex $origin 1]}]
}

proc rect {layer x1 y1 x2 y2} {
    lassign [at [expr {min($x1, $x2)}] [expr {min($y1, $y2)}]] left bottom
    lassign [at [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] right top
    box values $left $bottom $right $top
    paint $layer
}

# Wire ends reach 0.15 um past their end points, so a via at an end is enclosed.
proc hwire {layer y x1 x2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    set end [expr {max($half, 0.15)}]
    rect $layer [expr {min($x1, $x2) - $end}] [expr {$y - $half}] [expr {max($x1, $x2) + $end}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    set end [expr {max($half, 0.15)}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $end}] [expr {$x + $half}] [expr {max($y1, $y2) + $end}]
}

# stack vias from metal lower to metal upper, with pads on Metal1 and between
proc via {lower upper x y} {
    for {set level $lower} {$level < $upper} {incr level} {
        rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        if {$level > $lower} {
            rect m$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }
    if {$lower == 1} {
        rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
}

# drop from metal lower at x y to a Metal3 track through a Metal4 riser
proc riser {lower x y track} {
    via $lower 4 $x $y
    vwire m4 $x $y $track
    via 3 4 $x $track
}

proc pin {name layer x y} {
    lassign [at $x $y] px py
    box values $px $py $px $py
    label $name c $layer
}

# place a transistor from the kit generator, centred at x y
proc mos {name model w l fingers x y} {
    global dev
    set vias [expr {$w >= 0.58 ? 100 : 0}]
    set cell [magic::gencell_makecell sg13g2::$model w $w l $l nf $fingers guard 0 \
        conn_gates 1 viagate 0 viasrc $vias viadrn $vias]
    lassign [at $x $y] px py
    getcell $cell child 0 0 parent ${px}um ${py}um
    dict set dev $name [dict create x $x y $y w $w l $l nf $fingers \
        pitch [expr {$l + 0.38}] gate [expr {$w / 2.0 + 0.22}]]
}

proc devget {name key} {
    global dev
    dict get $dev $name $key
}

# find stripe k from the left; the generator makes even stripes drains
proc stripe {name k} {
    expr {[devget $name x] + ($k - [devget $name nf] / 2.0) * [devget $name pitch]}
}

proc stripes {name side} {
    set found {}
    for {set k [expr {$side eq "d" ? 0 : 1}]} {$k <= [devget $name nf]} {incr k 2} {
        lappend found [stripe $name $k]
    }
    return $found
}

proc gate_y {name side} {
    expr {[devget $name y] + ($side eq "top" ? 1 : -1) * [devget $name gate]}
}

# join the drains or the sources of a device on a Metal3 bar
proc bus {name side dy {left {}} {right {}}} {
    set y [expr {[devget $name y] + $dy}]
    set xs [stripes $name $side]
    foreach x $xs {
        via 2 3 $x $y
    }
    set x1 [lindex $xs 0]
    set x2 [lindex $xs end]
    if {$left ne {}} {set x1 [expr {min($x1, $left)}]}
    if {$right ne {}} {set x2 [expr {max($x2, $right)}]}
    if {$x1 == $x2} {
        vwire m3 $x1 [expr {$y - 0.25}] [expr {$y + 0.25}]
    } else {
        hwire m3 $y $x1 $x2
    }
    return $y
}

# draw a guard ring through contact centres: p ties the substrate, n a well
proc ring {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {
        set types {plus_diff_type psd plus_contact_type psc sub_type psub}
    } else {
        set types {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    }
    lassign [at [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]] cx cy
    box values $cx $cy $cx $cy
    sg13g2::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] [dict merge $sg13g2::ruleset $types]
}

# draw the first stage
proc draw_ota {x0 y0} {
    global origin
    set origin [list $x0 $y0]

    # place the folding sinks, four in series on each side, ABBA in every row
    set columns {10.6 31.8 53.0 74.2}
    set rows {12.6 9.0 5.4 1.8}
    set sides {a b b a}
    for {set r 0} {$r < 4} {incr r} {
        set y [lindex $rows $r]
        for {set i 0} {$i < 4} {incr i} {
            set name sink$r$i
            mos $name sg13_lv_nmos 1 2 8 [lindex $columns $i] $y
            bus $name d 0.25
            bus $name s -0.25
        }
        hwire m1 [expr {$y + 0.72}] -0.8 84.2 0.21
        via 1 2 -0.8 [expr {$y + 0.72}]
    }
    vwire m2 -0.8 [expr {[lindex $rows 3] + 0.72}] [expr {[lindex $rows 0] + 0.72}]
    pin vbn m2 -0.8 5.0

    # join the nodes between the rows across the row on Metal5
    for {set r 0} {$r < 3} {incr r} {
        set upper [lindex $rows $r]
        set lower [lindex $rows [expr {$r + 1}]]
        set dx [expr {$r == 1 ? -3.57 : -1.19}]
        set middle [expr {($upper + $lower) / 2.0}]
        foreach i {0 1 2 3} {
            set x [expr {[lindex $columns $i] + $dx}]
            vwire m4 $x [expr {$upper - 0.25}] [expr {$lower + 0.25}]
            via 3 4 $x [expr {$upper - 0.25}]
            via 3 4 $x [expr {$lower + 0.25}]
            set track [expr {[lindex $sides $i] eq "a" ? $middle + 0.35 : $middle - 0.35}]
            via 4 5 $x $track
        }
        hwire m5 [expr {$middle + 0.35}] [expr {[lindex $columns 0] + $dx}] [expr {[lindex $columns 3] + $dx}]
        hwire m5 [expr {$middle - 0.35}] [expr {[lindex $columns 1] + $dx}] [expr {[lindex $columns 2] + $dx}]
    }

    # take f1 and f2 up from the top row, ground the bottom row
    set f1 14.6
    set f2 15.3
    foreach i {0 1 2 3} {
        set x [expr {[lindex $columns $i] + 1.19}]
        set track [expr {[lindex $sides $i] eq "a" ? $f1 : $f2}]
        set top [expr {[lindex $rows 0] + 0.25}]
        vwire m4 $x $top $track
        via 3 4 $x $top
        via 4 5 $x $track
        set bottom [expr {[lindex $rows 3] - 0.25}]
        vwire m4 $x $bottom -1.0
        via 3 4 $x $bottom
        via 1 4 $x -1.0
    }
    hwire m5 $f1 [expr {[lindex $columns 0] + 1.19}] [expr {[lindex $columns 3] + 1.19}]
    hwire m5 $f2 [expr {[lindex $columns 1] + 1.19}] 62.19

    # place the folding cascodes
    mos m5 sg13_lv_nmos 4 4 1 25.0 19.5
    mos m6 sg13_lv_nmos 4 4 1 60.0 19.5
    via 2 4 27.19 18.5
    vwire m4 27.19 18.5 $f1
    via 4 5 27.19 $f1
    via 2 4 62.19 18.5
    vwire m4 62.19 18.5 $f2
    via 4 5 62.19 $f2
    via 2 4 22.81 20.5
    via 2 4 57.81 20.5
    hwire m1 21.72 25.0 60.0

    pin vbnc m1 40.0 21.72

    ring p -2.2 -1.0 86.4 23.2

    # place the cascode mirror and its cascodes in one well
    mos m9 sg13_lv_pmos 4 4 1 25.0 30.0
    mos m10 sg13_lv_pmos 4 4 1 60.0 30.0
    hwire m1 32.22 25.0 60.0

    pin vbpc m1 40.0 32.22

    set mirror 38.5
    foreach {name x} {m7a 30.0 m8a 36.5 m8b 43.0 m7b 49.5} {
        mos $name sg13_lv_pmos 6 4 1 $x $mirror
    }
    hwire m1 41.72 22.81 51.69 0.21
    foreach name {m7a m8a m8b m7b} {
        via 2 3 [stripe $name 0] [expr {$mirror + ([string index $name 1] eq "7" ? -1.5 : 1.5)}]
        via 2 3 [stripe $name 1] $mirror
    }
    hwire m3 [expr {$mirror - 1.5}] 27.19 [stripe m7b 0]
    hwire m3 $mirror 19.5 [stripe m7b 1]
    hwire m3 [expr {$mirror + 1.5}] [stripe m8a 0] 62.19
    via 1 3 19.5 $mirror

    # wire m1: cascode drain, mirror cascode drain and mirror gates
    vwire m4 22.81 20.5 41.72
    via 2 4 22.81 29.0
    via 1 4 22.81 41.72

    # wire s1 and the mirror nodes x1 and x2
    vwire m4 57.81 20.5 29.0
    via 2 4 57.81 29.0
    via 2 4 27.19 31.0
    vwire m4 27.19 31.0 [expr {$mirror - 1.5}]
    via 3 4 27.19 [expr {$mirror - 1.5}]
    via 2 4 62.19 31.0
    vwire m4 62.19 31.0 [expr {$mirror + 1.5}]
    via 3 4 62.19 [expr {$mirror + 1.5}]

    # place the input pair ABBA, and the tail
    set pair 47.0
    foreach {name x} {m1a 25.0 m2a 32.0 m2b 39.0 m1b 46.0} {
        mos $name sg13_lv_pmos 5 2 2 $x $pair
    }
    foreach name {m1a m1b} {
        bus $name d 1.2 20.5
        bus $name s -1.2
        set x [expr {[devget $name x] - 1.19}]
        via 1 2 $x [gate_y $name top]
        vwire m2 $x [gate_y $name top] 50.3
    }
    foreach name {m2a m2b} {
        bus $name d 0.0 {} 51.0
        bus $name s -1.2
    }
    hwire m2 50.3 23.81 44.81
    hwire m1 [gate_y m2a bottom] [stripe m2a 0] [stripe m2b 2] 0.21
    via 1 4 35.5 [gate_y m2a bottom]
    vwire m4 35.5 [gate_y m2a bottom] 53.5

    mos mt sg13_lv_pmos 1 2 5 60.0 [expr {$pair - 1.45}]
    bus mt d 0.25 25.0
    bus mt s -0.25 {} 68.5
    via 1 3 68.5 [expr {$pair - 1.7}]
    hwire m1 [gate_y mt top] [stripe mt 0] 67.0 0.21
    via 1 2 67.0 [gate_y mt top]
    vwire m2 67.0 [gate_y mt top] 53.5
    pin vbp m2 67.0 53.0

    # take the folding nodes down to Metal5
    via 3 4 20.5 [expr {$pair + 1.2}]
    vwire m4 20.5 [expr {$pair + 1.2}] $f1
    via 4 5 20.5 $f1
    via 3 4 51.0 $pair
    vwire m4 51.0 $pair $f2
    via 4 5 51.0 $f2

    ring n 19.5 26.0 68.5 52.0
    rect nwell 18.9 25.4 69.1 52.6
    pin VIN m3 21.0 $mirror
    pin VSS m4 11.79 0.0
}

# place a small transistor, source and drain out sideways to Metal2 stubs, gate up
proc small {name model w l x y {down 0.9} {up 0.9}} {
    global dev
    set cell [magic::gencell_makecell sg13g2::$model w $w l $l nf 1 guard 0 \
        viagate 0 viasrc 0 viadrn 0]
    lassign [at $x $y] px py
    getcell $cell child 0 0 parent ${px}um ${py}um
    set half [expr {($l + 0.38) / 2.0}]
    set gate [expr {$y + $w / 2.0 + 0.22}]
    foreach side {d s} sign {-1 1} {
        set stripe [expr {$x + $sign * $half}]
        set stub [expr {$x + $sign * ($half + 0.65)}]
        hwire m1 $y $stripe $stub 0.16
        via 1 2 $stub $y
        vwire m2 $stub $y [expr {$y - $down}]
        dict set dev $name $side [list $stub [expr {$y - $down}]]
    }
    rect m1 [expr {$x - 0.15}] $gate [expr {$x + 0.15}] [expr {$gate + 0.55}]
    set foot [expr {2 * $y - $gate}]
    rect m1 [expr {$x - 0.15}] [expr {$foot - 0.35}] [expr {$x + 0.15}] $foot
    via 1 2 $x [expr {$gate + 0.4}]
    vwire m2 $x [expr {$gate + 0.4}] [expr {$gate + 0.4 + $up}]
    dict set dev $name g [list $x [expr {$gate + 0.4 + $up}]]
}

proc end {name terminal} {
    global dev
    dict get $dev $name $terminal
}

# place a kit standard cell by its lower left corner
proc stdcell {cell x y} {
    lassign [at $x $y] px py
    getcell $cell child 0 0 parent ${px}um ${py}um
}

# join a switch's gate to a standard cell's pin at (xc, yc) over a metal-3 track at height track
proc gate_to_cell {name xc yc track} {
    lassign [end $name g] x yg
    vwire m2 $x $yg $track
    via 2 3 $x $track
    via 1 2 $xc $yc
    vwire m2 $xc $yc $track
    via 2 3 $xc $track
    hwire m3 $track $x $xc
}

# draw the Miller capacitor, its switch and the plate precharge
proc draw_miller {x0 y0} {
    global origin miller_side miller_switch_w miller_switch_fingers precharge_w cal_column
    set origin [list $x0 $y0]
    set finger [expr {$miller_switch_w / double($miller_switch_fingers)}]
    set span [expr {$miller_switch_fingers * 0.51}]
    set centre [expr {6.0 + $span / 2.0}]
    set plate [expr {6.0 + $span + 1.5}]
    set edge [expr {$plate + 2.0}]
    set inverter [expr {$edge + 3.5}]

    # place the NMOS switch and the precharge device in one ring
    mos cn sg13_lv_nmos $finger 0.13 $miller_switch_fingers $centre 5.0
    bus cn d 0.5 {} $plate
    bus cn s -0.5 4.5
    hwire m1 [gate_y cn top] 3.6 [stripe cn 0] 0.21
    via 1 2 3.6 [gate_y cn top]
    small pre sg13_lv_nmos $precharge_w 0.13 $centre 10.2 0.6 1.0
    ring p 2.5 1.5 $edge 13.0

    # place the PMOS switch in a well of its own, tied to the plate
    mos cp sg13_lv_pmos $finger 0.13 $miller_switch_fingers $centre 19.0
    bus cp d 0.5 {} $plate
    bus cp s -0.5 4.5
    hwire m1 [gate_y cp top] 3.6 [stripe cp 0] 0.21
    via 1 2 3.6 [gate_y cp top]
    ring n 2.5 15.5 $edge 22.5
    rect nwell 1.9 14.9 [expr {$edge + 0.6}] 23.1

    # wire the precharge drain to the supply column, its source to the plate
    lassign [end pre d] x y
    via 2 3 $x $y
    hwire m3 $y 1.0 $x
    via 2 3 1.0 $y
    lassign [end pre s] x y
    via 2 3 $x $y
    hwire m3 $y $x $plate
    via 3 4 $plate $y

    # wire the plate node cm with the PMOS well, and the output node s1
    vwire m4 $plate 5.5 22.5
    via 3 4 $plate 5.5
    via 3 4 $plate 19.5
    via 1 4 $plate 22.5
    via 4 5 $plate 12.0
    pin cm m4 $plate 8.0
    vwire m4 4.5 4.5 25.0
    via 3 4 4.5 4.5
    via 3 4 4.5 18.5
    via 4 5 4.5 25.0

    # drive cal to the PMOS and the precharge gate, cal_n to the NMOS
    stdcell sg13g2_inv_1 $inverter 3.0
    set input [expr {$inverter + 0.47}]
    set output [expr {$inverter + 0.97}]
    set supply [expr {$inverter + 1.3}]
    lassign [end pre g] x y
    vwire m2 $x $y 14.25
    via 2 3 $x 14.25
    vwire m2 3.6 [gate_y cp top] 14.25
    via 2 3 3.6 14.25
    hwire m3 14.25 3.6 $input
    via 2 3 $input 14.25
    vwire m2 $input 14.25 4.685
    via 1 2 $input 4.685
    via 1 2 $output 5.0
    vwire m2 $output 5.0 2.8
    via 2 3 $output 2.8
    hwire m3 2.8 3.6 $output
    vwire m2 3.6 [gate_y cn top] 2.8
    via 2 3 3.6 2.8
    set cal_column [expr {$x0 + $inverter - 1.5}]

    # tie the inverter ground to the ring, VIN to a Metal2 column at the left
    hwire m1 3.0 $edge [expr {$inverter + 0.2}] 0.3
    hwire m1 6.78 [expr {$inverter + 1.0}] $supply 0.44
    via 1 2 $supply 6.78
    vwire m2 $supply 6.78 24.0
    hwire m2 24.0 1.0 $supply
    vwire m2 1.0 9.6 26.5

    # split the capacitor where one piece would pass the largest MIM device (MIM.g)
    set parts [expr {int(ceil($miller_side / 75.0))}]
    set piece [expr {$miller_side / $parts}]
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $piece l $piece]
    set pitch [expr {$piece + 2.2}]
    set left [expr {$inverter + 5.0}]
    for {set i 0} {$i < $parts} {incr i} {
        for {set j 0} {$j < $parts} {incr j} {
            set cx [expr {$left + $piece / 2.0 + 0.6 + $i * $pitch}]
            set cy [expr {$piece / 2.0 + 0.6 + $j * $pitch}]
            lassign [at $cx $cy] px py
            getcell $cell child 0 0 parent ${px}um ${py}um
            set near [expr {$piece / 2.0 - 1.0}]
            set far [expr {$pitch - $near}]
            if {$i > 0} {
                foreach layer {m5 m6} {
                    rect $layer [expr {$cx - $far}] [expr {$cy - 1.0}] [expr {$cx - $near}] [expr {$cy + 1.0}]
                }
            }
            if {$j > 0} {
                foreach layer {m5 m6} {
                    rect $layer [expr {$cx - 1.0}] [expr {$cy - $far}] [expr {$cx + 1.0}] [expr {$cy - $near}]
                }
            }
        }
    }
    hwire m5 12.0 11.5 [expr {$left + 1.0}]
    set x [expr {$left + $piece / 2.0 + 0.6}]
    rect m6 [expr {$x - 1.0}] 1.0 [expr {$x + 1.0}] 3.0
    pin vout m6 $x 2.0
}

# draw the input switches, the soft-start filter and its capacitor
proc draw_switches {x0 y0} {
    global origin cal_column
    set origin [list $x0 $y0]

    # place five switches in a row, with Metal3 lines below for sources and drains and above for gates
    foreach {name x} {sr 26.0 sf 29.0 pf 32.0 b1 35.0 b2 38.0} {
        small $name sg13_lv_nmos 0.3 0.13 $x 60.5 0.0 0.0
    }
    set lines {vref 59.2 in_fb 58.6 in_ref 58.0 fb 57.4 bottom 56.8 cal 63.0 cal_n 63.6}
    set reach [dict create vref 23.72 in_fb 30.5 in_ref {22.5 35.5} fb 24.0 bottom 24.5 cal $cal_column cal_n {}]
    foreach {name terminal net} {sr d vref sr s in_ref sr g cal sf d vref sf s in_fb sf g cal
                                 pf d fb pf s in_fb pf g cal_n b1 d bottom b1 s vref b1 g cal
                                 b2 d bottom b2 g cal_n} {
        lassign [end $name $terminal] x y
        set line [dict get $lines $net]
        vwire m2 $x $y $line
        via 2 3 $x $line
        dict lappend reach $net $x
    }
    dict lappend reach cal 42.97
    dict lappend reach cal_n 43.47
    dict for {net xs} $reach {
        hwire m3 [dict get $lines $net] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
    lassign [end b2 s] x y
    vwire m2 $x $y 55.0
    via 1 2 $x 55.0

    # add the inverter for cal_n
    stdcell sg13g2_inv_1 42.5 57.0
    via 1 2 42.97 58.685
    vwire m2 42.97 58.685 63.0
    via 2 3 42.97 63.0
    via 1 2 43.47 59.0
    vwire m2 43.47 59.0 63.6
    via 2 3 43.47 63.6
    vwire m1 43.2 57.0 55.0 0.3
    hwire m1 60.78 43.9 44.6 0.44
    via 1 2 44.6 60.78
    vwire m2 44.6 60.78 52.0
    via 1 2 44.6 52.0
    ring p 21.0 55.0 50.0 66.0

    pin fb m3 24.0 57.4
    pin vref m3 24.2 59.2

    # lay the resistor string along x
    set cell [magic::gencell_makecell sg13g2::rhigh w 0.5 l 154 bar 0 guard 0]
    set centre 101.0
    foreach y {68.0 70.0 72.0 74.0} {
        lassign [at $centre $y] px py
        getcell $cell 90 child 0 0 parent ${px}um ${py}um
    }
    set west [expr {$centre - 77.28}]
    set east [expr {$centre + 77.28}]
    vwire m2 $east 68.0 70.0
    vwire m2 $west 70.0 72.0
    vwire m2 $east 72.0 74.0
    vwire m2 $west 68.0 59.2
    via 2 3 $west 59.2
    hwire m2 74.0 22.5 $west
    vwire m2 22.5 58.0 76.0
    via 2 3 22.5 58.0

    # place the filter capacitor, top plate on in_ref
    set cell [magic::gencell_makecell sg13g2::cap_cmim w 35 l 35]
    lassign [at -22.5 60.0] px py
    getcell $cell child 0 0 parent ${px}um ${py}um
    via 2 5 22.5 76.0
    rect via5 22.19 75.69 22.81 76.31
    rect m5 22.09 75.59 22.91 76.41
    hwire m6 76.0 -10.0 22.5 1.64
    via 3 5 24.5 56.8
    hwire m5 56.8 -10.0 24.5
}

# draw the trim DAC: unit array, steering switches and reference loop
proc draw_dac {} {
    global origin
    set origin {0 0}

    # place the unit array, 0.5/20 fingers with a dummy row above and below
    set left 20.0
    set pitch 20.38
    set rows {
        {ug ug u4 ug ug} {ug u4 u3 u4 ug} {ug u3 u2 ug ug} {u0 u4 u1 u4 ug}
        {ug ug u2 u3 ug} {ug u4 u3 u4 ug} {ug ug u4 ug u5} {sg sg sg sg sg}
    }
    set vertical {u0 9.0 u1 9.8 u2 10.6 u3 11.4 u4 12.2 sg 13.0 u5 13.8 ug 18.5}
    set bottom 82.0
    set step 4.4
    set count [llength $rows]
    for {set r -1} {$r <= $count} {incr r} {
        set y [expr {$bottom + ($r + 1) * $step}]
        set dummy [expr {$r < 0 || $r == $count}]
        set drains [expr {$dummy ? {VIN VIN VIN VIN VIN} : [lindex $rows $r]}]
        set fingers [expr {2 * [llength $drains] - 2}]
        set name unit$r
        mos $name sg13_lv_pmos 0.5 20 $fingers [expr {$left + $fingers * $pitch / 2.0}] $y

        # give each net of the row a Metal3 line, the supply first
        set nets {VIN}
        foreach net $drains {
            if {[lsearch $nets $net] < 0} {lappend nets $net}
        }
        set far [dict create]
        for {set k 0} {$k <= $fingers} {incr k} {
            set net [expr {$k % 2 ? "VIN" : [lindex $drains [expr {$k / 2}]]}]
            set x [stripe $name $k]
            set line [expr {$y + 1.2 + 0.6 * [lsearch $nets $net]}]
            via 1 2 $x $y
            vwire m2 $x $y $line
            via 2 3 $x $line
            dict set far $net $x
        }
        foreach net $nets {
            set line [expr {$y + 1.2 + 0.6 * [lsearch $nets $net]}]
            set start [expr {$net eq "VIN" ? 17.0 : [dict get $vertical $net]}]
            hwire m3 $line $start [dict get $far $net]
            if {$net eq "VIN"} {
                via 1 3 17.0 $line
            } elseif {$net ne "ug"} {
                via 3 4 $start $line
            } else {
                via 2 3 $start $line
            }
        }
        if {$dummy} {
            hwire m1 [gate_y $name top] 17.0 $left 0.21
        } else {
            hwire m1 [gate_y $name top] 18.5 $left 0.21
            via 1 2 18.5 [gate_y $name top]
        }
    }
    set top [expr {$bottom + ($count + 1) * $step + 1.8}]
    set lift [expr {$top - 119.7}]
    vwire m2 18.5 [gate_y unit0 top] [expr {133.2 + $lift}]
    # The ring hugs the dummy rows, so the middle row stays within 20 um of a well tie (LU.a).
    ring n 17.0 80.8 [expr {$left + 8 * $pitch + 3.0}] $top
    rect nwell 16.4 78.9 [expr {$left + 8 * $pitch + 3.6}] [expr {$top + 0.6}]

    # place the steering switches and their inverters, one row for each bit
    # Each bit's line to its column runs clear of the array's lines for the columns left of it.
    set widths {0.3 0.3 0.3 0.6 1.2}
    set levels {85.0 91.5 98.0 105.0 111.0}
    for {set b 0} {$b < 5} {incr b} {
        set y [lindex $levels $b]
        set w [lindex $widths $b]
        small p$b sg13_lv_nmos $w 0.5 -10.0 $y 0.0 0.0
        small n$b sg13_lv_nmos $w 0.5 -4.0 $y 0.0 0.0
        foreach name [list p$b n$b] x {-11.09 -5.09} {
            lassign [end $name d] xd yd
            vwire m2 $xd $yd [expr {$y - 0.9}]
            via 2 4 $xd [expr {$y - 0.9}]
            lassign [end $name s] xs ys
            vwire m2 $xs $ys [expr {$y - 1.6}]
            via 2 3 $xs [expr {$y - 1.6}]
        }
        set column [dict get $vertical u$b]
        hwire m3 [expr {$y - 1.6}] [lindex [end p$b s] 0] $column
        via 3 4 $column [expr {$y - 1.6}]

        # drive the f1 switch and the inverter from t, the f2 switch from the inverter
        stdcell sg13g2_inv_1 1.0 [expr {$y - 1.5}]
        gate_to_cell p$b 1.47 [expr {$y + 0.185}] [expr {$y + 2.2}]
        pin t$b m3 -7.0 [expr {$y + 2.2}]
        gate_to_cell n$b 1.97 [expr {$y + 0.5}] [expr {$y + 2.8}]
        hwire m1 [expr {$y - 1.5}] 2.44 14.5 0.3
        hwire m1 [expr {$y + 2.28}] 2.44 3.0 0.44
        via 1 2 3.0 [expr {$y + 2.28}]
    }
    vwire m4 -11.09 79.0 [expr {[lindex $levels end] - 0.9}]
    vwire m4 -5.09 79.6 [expr {[lindex $levels end] - 0.9}]
    foreach b {0 1 2 3 4} {
        vwire m4 [dict get $vertical u$b] [expr {[lindex $levels 0] - 1.6}] \
            [expr {$bottom + $step * $count + 3.6}]
    }
    vwire m2 3.0 [expr {[lindex $levels 0] - 1.5 + 3.78}] 123.5
    hwire m2 $top 3.0 17.5
    via 1 2 17.5 $top

    # steer the shift unit into f2 or to ground with cal
    small shift sg13_lv_nmos 0.3 0.5 -4.0 118.0 0.0 0.0
    lassign [end shift d] x y
    vwire m2 $x $y 117.1
    via 2 4 $x 117.1
    lassign [end shift s] x y
    vwire m2 $x $y 116.4
    via 2 3 $x 116.4
    hwire m3 116.4 $x 13.8
    vwire m4 13.8 115.8 116.4
    via 3 4 13.8 116.4
    ring p -14.0 82.0 14.5 121.0

    small rest sg13_lv_pmos 0.3 0.5 0.5 126.0 0.0 0.0
    lassign [end rest s] x y
    vwire m2 $x $y 116.4
    via 2 3 $x 116.4
    lassign [end rest d] x y
    vwire m2 $x $y 121.0
    via 1 2 $x 121.0
    ring n -3.0 123.5 4.0 129.0
    rect nwell -3.6 122.9 4.6 129.6
    via 1 2 3.0 123.5

    # bring cal from the input switches to both gates
    hwire m3 63.0 -16.0 26.0
    via 3 4 -16.0 63.0
    vwire m4 -16.0 63.0 127.8
    via 3 4 -16.0 127.8
    hwire m3 127.8 -16.0 0.5
    foreach name {shift rest} {
        lassign [end $name g] x y
        vwire m2 $x $y 127.8
        via 2 3 $x 127.8
    }

    # place the reference loop above the array: PMOS pair and tail, tracks, NMOS loads and follower
    set origin [list 0 $lift]
    set tracks {tail 130.0 diode 130.8 drive 131.6 sense 132.4 ug 133.2 vref 134.0 vbp 134.8}
    mos l1 sg13_lv_pmos 4 8 2 40.0 125.5
    mos l2 sg13_lv_pmos 4 8 2 62.0 125.5
    mos lt sg13_lv_pmos 1 4 1 82.0 125.5
    bus l1 d 1.0
    bus l2 d 1.0
    foreach {x y net} {35.0 126.5 diode 57.0 126.5 drive} {
        riser 3 $x $y [dict get $tracks $net]
    }
    foreach {x y net} {40.0 125.5 tail 62.0 125.5 tail 79.81 125.5 tail} {
        riser 2 $x $y [dict get $tracks $net]
    }
    foreach {x y net} {44.19 127.72 vref 66.19 127.72 sense 82.0 126.22 vbp} {
        riser 1 $x $y [dict get $tracks $net]
    }
    via 2 3 84.19 125.5
    hwire m3 125.5 84.19 88.0
    via 1 3 88.0 125.5
    ring n 28.0 122.0 88.0 129.0
    rect nwell 27.4 121.4 88.6 129.6
    via 1 2 87.0 122.0
    vwire m2 87.0 122.0 [expr {122.0 - $lift}]
    via 1 2 87.0 [expr {122.0 - $lift}]

    mos l3 sg13_lv_nmos 2 32 1 40.0 138.8
    mos l4 sg13_lv_nmos 2 32 1 85.0 138.8
    mos fol sg13_lv_nmos 2 2 2 112.0 138.8
    bus fol d 0.5
    foreach {x y net} {23.81 138.3 diode 68.81 138.3 drive 112.0 138.3 sense} {
        riser 2 $x $y [dict get $tracks $net]
    }
    foreach {x y net} {30.0 137.58 diode 75.0 137.58 diode 113.19 137.58 drive} {
        riser 1 $x $y [dict get $tracks $net]
    }
    via 3 4 111.0 139.3
    vwire m4 111.0 139.3 [dict get $tracks ug]
    via 3 4 111.0 [dict get $tracks ug]
    foreach x {56.19 101.19} {
        via 2 3 $x 139.3
        vwire m3 $x 139.3 142.0
        via 1 3 $x 142.0
    }
    ring p 20.0 135.8 120.0 142.0

    # run the Metal3 tracks out to the array, the capacitor and the resistor
    dict for {net y} $tracks {
        set xs {}
        foreach {x yy n} {35.0 0 diode 57.0 0 drive 40.0 0 tail 62.0 0 tail 79.81 0 tail
                          44.19 0 vref 66.19 0 sense 82.0 0 vbp 23.81 0 diode 68.81 0 drive
                          112.0 0 sense 30.0 0 diode 75.0 0 diode 113.19 0 drive 111.0 0 ug} {
            if {$n eq $net} {lappend xs $x}
        }
        switch $net {
            ug {lappend xs 18.5}
            vref {lappend xs 26.0}
            vbp {lappend xs 67.0}
            drive {lappend xs 126.0}
            sense {lappend xs 118.0}
        }
        hwire m3 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
    via 2 3 18.5 133.2
    via 3 4 26.0 134.0
    vwire m4 26.0 134.0 [expr {59.2 - $lift}]
    via 3 4 26.0 [expr {59.2 - $lift}]
    via 3 4 67.0 134.8
    vwire m4 67.0 134.8 [expr {53.5 - $lift}]
    via 2 4 67.0 [expr {53.5 - $lift}]

    # lay the resistor as four segments in series from sense to ground
    set cell [magic::gencell_makecell sg13g2::rhigh w 0.5 l 92.5 bar 0 guard 0]
    foreach y {145.5 147.5 149.5 151.5} {
        lassign [at 70.0 $y] px py
        getcell $cell 90 child 0 0 parent ${px}um ${py}um
    }
    set west [expr {70.0 - 46.53}]
    set east [expr {70.0 + 46.53}]
    vwire m2 $west 145.5 147.5
    vwire m2 $east 147.5 149.5
    vwire m2 $west 149.5 151.5
    via 3 4 118.0 [dict get $tracks sense]
    vwire m4 118.0 [dict get $tracks sense] 145.5
    via 2 4 118.0 145.5
    hwire m2 145.5 $east 118.0
    hwire m2 151.5 $east 119.0
    vwire m2 119.0 142.0 159.5
    via 1 2 119.0 142.0
    via 1 2 119.0 159.5

    # place the loop capacitor from drive to ground
    set cell [magic::gencell_makecell sg13g2::cap_cmim w 20 l 20]
    lassign [at 142.0 141.0] px py
    getcell $cell child 0 0 parent ${px}um ${py}um
    via 3 5 126.0 131.6
    rect via5 125.69 131.29 126.31 131.91
    rect m5 125.59 131.19 126.41 132.01
    hwire m6 131.6 126.0 134.0 1.64
    via 1 5 120.0 140.0
    hwire m5 140.0 120.0 132.0

    # place the sink mirror: its diode, then the sinks of f1 and f2, 31 fingers each
    set columns {sg 13.0 f1 -11.09 f2 -5.09}
    set reach [dict create]
    set y 162.0
    set r 0
    foreach {net fingers} {sg 16 f1 16 f1 15 f2 16 f2 15} {
        set name sink$r
        mos $name sg13_lv_nmos 0.5 10 $fingers [expr {20.0 + $fingers * 10.38 / 2.0}] $y
        for {set k 0} {$k <= $fingers} {incr k} {
            set x [stripe $name $k]
            set line [expr {$y + ($k % 2 ? 1.2 : 1.8)}]
            via 1 2 $x $y
            vwire m2 $x $y $line
            via 2 3 $x $line
        }
        set last [expr {$fingers - $fingers % 2}]
        hwire m3 [expr {$y + 1.2}] 17.0 [stripe $name [expr {$fingers - 1 + $fingers % 2}]]
        via 1 3 17.0 [expr {$y + 1.2}]
        if {$net eq "VSS"} {
            set edge [expr {20.0 + 16 * 10.38 + 3.0}]
            hwire m3 [expr {$y + 1.8}] [stripe $name 0] $edge
            via 1 3 $edge [expr {$y + 1.8}]
        } else {
            hwire m3 [expr {$y + 1.8}] [dict get $columns $net] [stripe $name $last]
            via 3 4 [dict get $columns $net] [expr {$y + 1.8}]
            dict set reach $net [expr {$y + 1.8}]
        }
        if {$net eq "sg"} {via 2 3 18.5 [expr {$y + 1.8}]}
        hwire m1 [gate_y $name top] 18.5 20.0 0.21
        via 1 2 18.5 [gate_y $name top]
        set y [expr {$y + 4.0}]
        incr r
    }
    vwire m2 18.5 [gate_y sink0 top] [gate_y sink4 top]
    ring p 17.0 159.5 [expr {20.0 + 16 * 10.38 + 3.0}] [expr {$y - 1.0}]
    vwire m4 13.0 [expr {119.0 - $lift}] [dict get $reach sg]
    foreach net {f1 f2} {
        if {[dict exists $reach $net]} {
            vwire m4 [dict get $columns $net] [expr {[lindex $levels end] - 0.9 - $lift}] [dict get $reach $net]
        }
    }

    # ground the switch ring and the loop, feed the array
    set origin [list 0 $lift]
    via 1 3 20.0 137.0
    hwire m3 137.0 5.0 20.0
    vwire m3 5.0 137.0 [expr {121.0 - $lift}]
    via 1 3 5.0 [expr {121.0 - $lift}]
    set origin {0 0}
    via 1 2 14.5 82.0
    vwire m2 14.5 82.0 62.0
    hwire m2 62.0 14.5 21.0
    via 1 2 21.0 62.0
    via 1 2 60.0 52.0
    vwire m2 60.0 52.0 80.8
    via 1 2 60.0 80.8

    # bring the folding nodes from the first stage
    vwire m4 20.5 48.2 79.0
    via 4 5 20.5 79.0
    hwire m5 79.0 -11.09 20.5
    via 4 5 -11.09 79.0
    vwire m4 51.0 47.0 79.6
    via 4 5 51.0 79.6
    hwire m5 79.6 -5.09 51.0
    via 4 5 -5.09 79.6
}

# draw the top cell
drc off
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
cellname create ea_core
load ea_core

draw_ota 0 0
draw_miller 92 0
draw_switches 0 0
draw_dac
set origin {0 0}

# connect s1 from the first stage to the Miller switch
via 4 5 57.81 25.0
hwire m5 25.0 57.81 96.5
pin s1 m5 75.0 25.0

# connect cal from the input switches to the Miller switch
via 3 4 $cal_column 63.0
vwire m4 $cal_column 14.25 63.0
via 3 4 $cal_column 14.25
pin cal m3 60.0 63.0

# connect the amplifier inputs
vwire m2 30.5 50.3 58.6
via 2 3 30.5 58.6
vwire m4 35.5 53.5 58.0
via 3 4 35.5 58.0

# connect the supplies
via 1 2 68.5 26.5
hwire m2 26.5 68.5 93.0
pin VIN m2 80.0 26.5
via 1 2 86.4 2.0
hwire m2 2.0 86.4 94.5
via 1 2 94.5 2.0
via 2 4 89.0 2.0
vwire m4 89.0 2.0 65.0
via 1 3 50.0 65.0
hwire m3 65.0 50.0 89.0
via 3 4 89.0 65.0
pin VSS m4 89.0 40.0

select top cell
puts "BBOX [box values]"
file mkdir build/layout
gds write build/layout/ea_core.gds
quit -noprompt
