# CAPACITOR ARRAY

# GRID AND NETS
namespace eval caps {
    variable pitch_x 6.5       ;# keeps every MIM plate 1.34 um from unrelated metal3
    variable pitch_y 8.0       ;# also fits two metal4 tracks per row
    variable columns 18
    variable ring_row 4
    variable groups {D C G D}  ;# rows outward from the axis
    variable top_net {D,p sump D,n sumn C,p c_p_r C,n c_n_r G,p g_p_r G,n g_n_r}
    variable bottom_net {D,p v1p D,n v1n C,p c_p_l C,n c_n_l G,p g_p_l G,n g_n_l}

    # Riser x and pin height per net. Top plates rise on metal3 beside the
    # right edge, bottom plates on metal1 beside their own pins. A vss riser
    # on metal1 sits between the v1 and summing risers because without it the
    # v1 riser next to the summing risers couples to one half only.
    variable riser {
        sump {60.0 12} sumn {61.2 -12} c_p_r {62.4 8} c_n_r {63.6 -8} g_p_r {64.8 4} g_n_r {66.0 -4}
        v1p {56.0 25.8} v1n {57.0 -25.8}
        c_p_l {-59.0 8} c_n_l {-60.0 -8} g_p_l {-61.0 4} g_n_l {-62.0 -4}
    }
    variable shield_x 58.5
    variable shield_y 32.35    ;# in the dummy column's metal3 between rows 3 and 4
    variable left_edge -63.0
    variable right_edge 67.5
    variable top_edge 43.5
}

proc caps_paint {layer x1 y1 x2 y2} {
    box values [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

proc caps_square {layer x y size} {
    set h [expr {$size / 2.0}]
    caps_paint $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc caps_pin {net layer x1 y1 x2 y2} {
    caps_paint $layer $x1 $y1 $x2 $y2
    label $net c $layer
    port make
}

# Row k counts outward from the axis and s is +1 for the upper half. The unit
# origin sits 0.73 um off its MIM plate centre, so plates fall on a clean
# 8 um grid mirrored about y = 0.
proc caps_row_y {k s} {
    return [expr {$s * ($caps::pitch_y * $k + 4.73)}]
}

proc caps_column_x {i} {
    return [expr {$caps::pitch_x * ($i - ($caps::columns - 1) / 2.0)}]
}

# The first D row gives up its end unit in each half, which leaves 31 units
# per D group and moves the D centroids 1.6 um right of centre.
proc caps_dummy {i k} {
    return [expr {$i == 0 || $i == $caps::columns - 1 || $k == $caps::ring_row || ($i == 1 && $k == 0)}]
}

proc caps_net {table k s side} {
    set group [lindex $caps::groups $k]
    set pol [expr {($side eq "outer") == ($s > 0) ? "p" : "n"}]
    return [dict get [set caps::$table] $group,$pol]
}

proc draw_caps {} {
    cellname create int1_caps
    load int1_caps
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit w 4.85 l 4.85
    set unit [lindex [cellname list children int1_caps] 0]
    select cell unit
    delete

    # UNITS AND PLATE CONTACTS
    # Offsets below are in the frame of an upper-half unit (v upward, strip on
    # top); y = yc + s * v mirrors them into the lower half.
    set span {}
    foreach s {1 -1} {
        for {set k 0} {$k <= $caps::ring_row} {incr k} {
            set yc [caps_row_y $k $s]
            for {set i 0} {$i < $caps::columns} {incr i} {
                set xc [caps_column_x $i]
                box values [format %.3fum $xc] [format %.3fum $yc] [format %.3fum $xc] [format %.3fum $yc]
                getcell $unit [expr {$s > 0 ? "270" : "90h"}] child 0 0
                identify C${i}_[expr {$s > 0 ? $k : -1 - $k}]
                if {[caps_dummy $i $k]} {
                    # dummy plates shorted
                    set d [expr {$i < $caps::columns / 2 ? -1 : 1}]
                    caps_paint metal4 [expr {$xc + $d * 2.13}] [expr {$yc - $s * 1.23}] [expr {$xc + $d * 3.05}] [expr {$yc - $s * 0.23}]
                    caps_paint metal3 [expr {$xc + $d * 2.5}] [expr {$yc - $s * 1.25}] [expr {$xc + $d * 3.05}] [expr {$yc - $s * 0.21}]
                    caps_square via3 [expr {$xc + $d * 2.81}] [expr {$yc - $s * 0.73}] 0.32
                } elseif {($i + $k) % 2} {
                    caps_paint metal4 [expr {$xc - 0.5}] [expr {$yc - $s * 3.4}] [expr {$xc + 0.5}] [expr {$yc - $s * 2.9}]
                    caps_square via2 $xc [expr {$yc + $s * 2.75}] 0.3
                } else {
                    caps_paint metal4 [expr {$xc - 0.5}] [expr {$yc + $s * 1.45}] [expr {$xc + 0.5}] [expr {$yc + $s * 1.95}]
                    caps_square via2 $xc [expr {$yc + $s * 1.95}] 0.3
                }
            }
            if {$k == $caps::ring_row} continue

            # Row tracks
            # The metal4 tracks stay 0.4 um from every top plate, the spacing
            # needed beside metal wider than 3 um. The inner bottom track runs
            # under the inner top track, so neither lies over the other half.
            set first [caps_column_x 0]
            set last [caps_column_x [expr {$caps::columns - 1}]]
            foreach side {outer inner} v4 {-3.6375 2.1775} v2 {2.75 1.95} {
                set top [caps_net top_net $k $s $side]
                set x [lindex [dict get $caps::riser $top] 0]
                set y [expr {$yc + $s * $v4}]
                caps_paint metal4 [expr {$first - 2.23}] [expr {$y - 0.2775}] [expr {$x + 0.7}] [expr {$y + 0.2775}]
                caps_square via3 [expr {$x + 0.35}] $y 0.32
                dict lappend span $top $y

                set bottom [caps_net bottom_net $k $s $side]
                set x [lindex [dict get $caps::riser $bottom] 0]
                set y [expr {$yc + $s * $v2}]
                if {$x > 0} {
                    caps_paint metal2 $first [expr {$y - 0.2}] [expr {$x + 0.5}] [expr {$y + 0.2}]
                } else {
                    caps_paint metal2 $x [expr {$y - 0.2}] $last [expr {$y + 0.2}]
                }
                caps_square via1 [expr {$x + 0.25}] $y 0.3
                dict lappend span $bottom $y
            }
        }
    }

    # DUMMY RING BOTTOM PLATES
    # Neighbouring dummies share one metal3 plate, so no unrelated metal3
    # comes within the 1.34 um MIM keep-out.
    for {set r [expr {-$caps::ring_row - 1}]} {$r <= $caps::ring_row} {incr r} {
        set k [expr {$r < 0 ? -1 - $r : $r}]
        set k_up [expr {$r < -1 ? -2 - $r : $r + 1}]
        set y [caps_row_y $k [expr {$r < 0 ? -1 : 1}]]
        set y_up [caps_row_y $k_up [expr {$r < -1 ? -1 : 1}]]
        for {set i 0} {$i < $caps::columns} {incr i} {
            if {![caps_dummy $i $k]} continue
            set x [caps_column_x $i]
            if {$i + 1 < $caps::columns && [caps_dummy [expr {$i + 1}] $k]} {
                caps_paint metal3 [expr {$x + 2.625}] [expr {$y - 3.355}] [expr {$x + $caps::pitch_x - 2.625}] [expr {$y + 3.355}]
            }
            if {$r < $caps::ring_row && [caps_dummy $i $k_up]} {
                caps_paint metal3 [expr {$x - 2.625}] [expr {$y + 3.355}] [expr {$x + 2.625}] [expr {$y_up - 3.355}]
            }
        }
    }

    # RISERS AND EDGE PINS
    dict for {net place} $caps::riser {
        lassign $place x pin
        set ys [lsort -real [concat [dict get $span $net] $pin]]
        set y1 [expr {[lindex $ys 0] - 0.4}]
        set y2 [expr {[lindex $ys end] + 0.4}]
        if {[string match v1* $net] || [string match *_l $net]} {
            caps_paint metal1 $x $y1 [expr {$x + 0.5}] $y2
            caps_square via1 [expr {$x + 0.25}] $pin 0.3
            set inner [expr {$x > 0 ? $x : $x + 0.5}]
        } else {
            caps_paint metal3 $x $y1 [expr {$x + 0.7}] $y2
            caps_square via2 [expr {$x + 0.35}] $pin 0.3
            set inner $x
        }
        set outer [expr {$x > 0 ? $caps::right_edge : $caps::left_edge}]
        caps_pin $net metal2 $inner [expr {$pin - 0.4}] $outer [expr {$pin + 0.4}]
    }

    # VSS SHIELD RISER
    # tied at both ends to the metal3 of the dummy column left of it
    set y $caps::shield_y
    caps_paint metal1 $caps::shield_x [expr {-$y - 0.4}] [expr {$caps::shield_x + 0.5}] [expr {$y + 0.4}]
    foreach s {1 -1} {
        caps_square via1 [expr {$caps::shield_x + 0.25}] [expr {$s * $y}] 0.3
        caps_paint metal2 57.4 [expr {$s * $y - 0.2}] [expr {$caps::shield_x + 0.5}] [expr {$s * $y + 0.2}]
        caps_square via2 57.55 [expr {$s * $y}] 0.3
    }

    # SUBSTRATE TAPS AND VSS STUBS
    foreach s {1 -1} {
        set y [expr {$s * 38.0}]
        caps_square psubdiff 0 $y 0.6
        caps_square psubdiffcont 0 $y 0.17
        caps_square locali 0 $y 0.4
        caps_square mcon 0 $y 0.17
        caps_square metal1 0 $y 0.4
        caps_square via1 0 $y 0.3
        caps_square metal2 0 $y 0.5
        caps_square via2 0 $y 0.3
        caps_pin vss metal3 -0.8 [expr {$s * 39.9}] 0.8 [expr {$s * $caps::top_edge}]
    }
    select clear
}


# SWITCH BANKS

# DRAWING HELPERS

proc sw_um {value} {
    return [format %.3fum $value]
}

proc sw_box {layer x1 y1 x2 y2} {
    box [sw_um $x1] [sw_um $y1] [sw_um $x2] [sw_um $y2]
    paint $layer
}

# p-half shape and its mirror image about y = 0
proc sw_pair {layer x1 y1 x2 y2} {
    sw_box $layer $x1 $y1 $x2 $y2
    sw_box $layer $x1 [expr {-$y2}] $x2 [expr {-$y1}]
}

proc sw_pin {net layer x1 y1 x2 y2} {
    box [sw_um $x1] [sw_um $y1] [sw_um $x2] [sw_um $y2]
    label $net c $layer
    port make
}

proc sw_via1 {x y} {
    sw_pair metal1 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    sw_pair via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc sw_via2 {x y} {
    sw_pair metal2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    sw_pair via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Devices are placed by bounding box because the generator's origin is not the
# device centre. The gate contact faces away from the axis and top is its outer edge.
proc sw_device {name model w l nf x top} {
    foreach half {p n} {
        box 0 0 0 0
        magic::gencell sky130::$model ${name}_$half w $w l $l nf $nf \
            guard 0 topc 1 botc 0
        select cell ${name}_$half
        set bounds [box values]
        set width [magic::i2u [expr {[lindex $bounds 2] - [lindex $bounds 0]}]]
        set height [magic::i2u [expr {[lindex $bounds 3] - [lindex $bounds 1]}]]
        if {$half eq "p"} {
            move to [sw_um [expr {$x - $width / 2.0}]] [sw_um [expr {$top - $height}]]
        } else {
            upsidedown
            move to [sw_um [expr {$x - $width / 2.0}]] [sw_um [expr {-$top}]]
        }
        select clear
    }
}

# TRANSMISSION GATE
# Source and drain stripes run in metal1 towards the axis and drop a via onto the
# metal2 track of their net, which also joins the nfet and pfet of the switch.
proc sw_gate {kind name xn xp ya yb en enb top edge spanvar} {
    upvar $spanvar span
    set devices [dict get {
        tg_sig {{n sky130_fd_pr__nfet_01v8_lvt 8 0.15 1} {p sky130_fd_pr__pfet_01v8_lvt 7 0.35 2}}
        tg_lvt {{n sky130_fd_pr__nfet_01v8_lvt 8 0.15 1} {p sky130_fd_pr__pfet_01v8 4 0.15 1}}
        nfet_lvt {{n sky130_fd_pr__nfet_01v8_lvt 1 0.15 1}}
    } $kind]
    set devices [lmap device $devices {
        concat $device [expr {[lindex $device 0] eq "n" ? [list $xn $en] : [list $xp $enb]}]
    }]
    foreach device $devices {
        lassign $device type model w l nf x control
        sw_device ${name}_$type $model $w $l $nf $x $top

        # Gate landing and stack to the control line
        # The landing starts 0.25 below the device top to clear the stripe ends.
        set half [expr {($nf - 1) * ($l + 0.29) / 2.0 + 0.3}]
        sw_pair metal1 [expr {$x - $half}] [expr {$top - 0.25}] \
            [expr {$x + $half}] [expr {$top + 0.45}]
        sw_pair via1 [expr {$x - 0.13}] [expr {$top - 0.03}] \
            [expr {$x + 0.13}] [expr {$top + 0.23}]
        sw_via2 $x [expr {$top + 0.1}]
        sw_box metal3 [expr {$x - 0.4}] [expr {-$top - 0.5}] [expr {$x + 0.4}] $edge
        sw_pin $control metal3 [expr {$x - 0.4}] [expr {$edge - 1}] [expr {$x + 0.4}] $edge

        # Source and drain stripes
        # Each extension ends 1 um under the device top, inside the drawn stripe.
        for {set k 0} {$k <= $nf} {incr k} {
            set sx [expr {$x + ($k - $nf / 2.0) * ($l + 0.29)}]
            set y [expr {$k % 2 ? $yb : $ya}]
            sw_pair metal1 [expr {$sx - 0.115}] [expr {$y - 0.18}] \
                [expr {$sx + 0.115}] [expr {$top - 1.0}]
            sw_pair metal1 [expr {$sx - 0.13}] [expr {$y - 0.18}] \
                [expr {$sx + 0.13}] [expr {$y + 0.18}]
            sw_pair via1 [expr {$sx - 0.13}] [expr {$y - 0.13}] \
                [expr {$sx + 0.13}] [expr {$y + 0.13}]
            lappend span($y) $sx
        }
    }
}

# TAP ROW
proc sw_taps {diff contact x1 x2 y} {
    sw_pair $diff $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    sw_pair locali [expr {$x1 + 0.1}] [expr {$y - 0.17}] [expr {$x2 - 0.1}] [expr {$y + 0.17}]
    sw_pair metal1 [expr {$x1 + 0.2}] [expr {$y - 0.2}] [expr {$x2 - 0.2}] [expr {$y + 0.2}]
    sw_pair $contact [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    sw_pair mcon [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
}

# TRACK OVER THE DEVICES
# A net whose stripes must not meet the tracks below it gets a short piece of
# metal2 over each group of its stripes, and a metal3 riser between two control
# columns lifts it to its own track beyond the device tops.
proc sw_over {net mirror y y_over xs columns right} {
    set groups {}
    set group {}
    foreach x [lsort -real $xs] {
        if {[llength $group] && $x - [lindex $group end] > 3.0} {
            lappend groups $group
            set group {}
        }
        lappend group $x
    }
    lappend groups $group
    foreach group $groups {
        set x1 [expr {[lindex $group 0] - 0.2}]
        set x2 [expr {[lindex $group end] + 0.2}]
        set left 0.0
        dict for {name column} $columns {
            if {$column <= [lindex $group 0] && $column > $left} {set left $column}
        }
        set x [expr {$left + 1.2}]
        sw_pair metal2 [expr {min($x1, $x - 0.3)}] [expr {$y - 0.4}] [expr {max($x2, $x + 0.3)}] [expr {$y + 0.4}]
        sw_via2 $x $y
        sw_pair metal3 [expr {$x - 0.25}] [expr {$y - 0.3}] [expr {$x + 0.25}] [expr {$y_over + 0.3}]
        sw_via2 $x $y_over
    }
    sw_pair metal2 0 [expr {$y_over - 0.4}] $right [expr {$y_over + 0.4}]
    foreach x [list 0 [expr {$right - 0.8}]] {
        sw_pin $net metal2 $x [expr {$y_over - 0.4}] [expr {$x + 0.8}] [expr {$y_over + 0.4}]
        sw_pin $mirror metal2 $x [expr {-$y_over - 0.4}] [expr {$x + 0.8}] [expr {-$y_over + 0.4}]
    }
}

# SWITCH BANK
# A switch row is name, kind, p-half nets of both terminals, en and enb (- for a lone
# NMOS). A track row is p-half net, n-half net, y and its exits (left, right, port for
# a stub, or over for a track beyond the device tops).
proc sw_bank {cell switches tracks top} {
    load $cell -force
    drc off
    set edge [expr {$top + 5.0}]

    # Metal3 columns
    # Columns are 1.6 apart so every stub has its 1.5 um clearance at the edge.
    set ports {}
    foreach {net mirror y exits} $tracks {
        set level($net) $y
        if {$exits eq "port"} {lappend ports $net}
    }
    set ncontrols {}
    set pcontrols {}
    foreach {name kind a b en enb} $switches {
        lappend ncontrols $en
        if {$enb ne "-"} {lappend pcontrols $enb}
    }
    set x 0.0
    foreach net [list vss {*}$ncontrols vcm {*}$ports {*}$pcontrols vdd] {
        set width [expr {$net in {vdd vss} ? 1.6 : 0.8}]
        set column($net) [expr {$x + $width / 2.0}]
        set x [expr {$x + $width + 1.6}]
    }
    set right [expr {$column(vdd) + 1.0}]
    set well_left [expr {$column([lindex $pcontrols 0]) - 1.6}]

    # Switches
    array set span {}
    foreach {name kind a b en enb} $switches {
        set xp [expr {$enb eq "-" ? 0 : $column($enb)}]
        sw_gate $kind $name $column($en) $xp $level($a) $level($b) \
            $en $enb $top $edge span
    }

    # Wells and taps
    sw_box nwell $well_left [expr {-$top - 2.2}] $right [expr {$top + 2.2}]
    set tap_y [expr {$top + 1.6}]
    sw_taps psubdiff psubdiffcont 0.4 [expr {$column([lindex $ncontrols end]) + 0.8}] $tap_y
    sw_taps nsubdiff nsubdiffcont [expr {$well_left + 0.4}] [expr {$right - 0.2}] $tap_y

    # Supplies and vcm
    foreach net {vss vdd vcm} {
        set width [expr {$net eq "vcm" ? 0.8 : 1.6}]
        set x1 [expr {$column($net) - $width / 2.0}]
        set x2 [expr {$column($net) + $width / 2.0}]
        sw_box metal3 $x1 [expr {-$edge}] $x2 $edge
        sw_pin $net metal3 $x1 [expr {$edge - 1}] $x2 $edge
        sw_pin $net metal3 $x1 [expr {-$edge}] $x2 [expr {1 - $edge}]
    }
    foreach net {vss vdd} {
        sw_via1 $column($net) $tap_y
        sw_via2 $column($net) $tap_y
    }
    lappend span(0) $column(vcm)
    sw_via2 $column(vcm) 0

    # Tracks and their exits
    foreach {net mirror y exits} $tracks {
        if {"over" in $exits} {
            sw_over $net $mirror $y [expr {$top + 2.8}] $span($y) [array get column] $right
            continue
        }
        set x1 [expr {[tcl::mathfunc::min {*}$span($y)] - 0.4}]
        set x2 [expr {[tcl::mathfunc::max {*}$span($y)] + 0.4}]
        if {$exits eq "port"} {
            set x $column($net)
            set x1 [expr {min($x1, $x - 0.4)}]
            set x2 [expr {max($x2, $x + 0.4)}]
            sw_via2 $x $y
            sw_pair metal3 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] $edge
            sw_pin $net metal3 [expr {$x - 0.4}] [expr {$edge - 1}] [expr {$x + 0.4}] $edge
            sw_pin $mirror metal3 [expr {$x - 0.4}] [expr {-$edge}] [expr {$x + 0.4}] [expr {1 - $edge}]
        }
        if {"left" in $exits} {set x1 0}
        if {"right" in $exits} {set x2 $right}
        sw_pair metal2 $x1 [expr {$y - 0.4}] $x2 [expr {$y + 0.4}]
        foreach side {left right} x [list $x1 [expr {$x2 - 0.8}]] {
            if {$side ni $exits} continue
            sw_pin $net metal2 $x [expr {$y - 0.4}] [expr {$x + 0.8}] [expr {$y + 0.4}]
            sw_pin $mirror metal2 $x [expr {-$y - 0.4}] [expr {$x + 0.8}] [expr {-$y + 0.4}]
        }
    }

    drc on
    select top cell
}

# LEFT BANK
proc draw_swl {} {
    sw_bank int1_swl {
        g_in  tg_sig inp   g_p_l sig_in1   sig_in1_b
        g_lcm tg_lvt g_p_l vcm   sig_lcm2  sig_lcm2_b
        c_in  tg_sig v2n   c_p_l loop_in1  loop_in1_b
        c_lcm tg_lvt c_p_l vcm   loop_lcm2 loop_lcm2_b
    } {
        vcm   vcm   0  {}
        g_p_l g_n_l 4  right
        c_p_l c_n_l 8  right
        inp   inn   12 port
        v2n   v2p   16 port
    } 19.0
}

# RIGHT BANK
proc draw_swr {} {
    sw_bank int1_swr {
        g_rcm tg_lvt g_p_r vcm   sig_rcm2e  sig_rcm2e_b
        g_sum tg_lvt g_p_r sump  sig_sum1e  sig_sum1e_b
        c_rcm tg_lvt c_p_r vcm   loop_rcm2e loop_rcm2e_b
        c_sum tg_lvt c_p_r sump  loop_sum1e loop_sum1e_b
        rst   nfet_lvt sump v1p  rst_q      -
        test  tg_sig v1p   testp tsel_q     tsel_q_b
    } {
        vcm   vcm   0  {}
        g_p_r g_n_r 4  left
        c_p_r c_n_r 8  left
        sump  sumn  12 {left right}
        v1p   v1n   21.0 over
        testp testn 20 port
    } 23.0
}


# OTA AND CMFB

# GEOMETRY HELPERS

proc ota_box {x1 y1 x2 y2} {
    set c {}
    foreach v [list [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] \
                   [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]] {
        lappend c [format %.3fum [expr {round($v * 200.0) / 200.0}]]
    }
    box {*}$c
}

proc ota_paint {layer x1 y1 x2 y2} {
    ota_box $x1 $y1 $x2 $y2
    paint $layer
}

# Via with its landing pads, half sizes in um
proc ota_via {level x y} {
    lassign [dict get {1 {via1 0.13 metal1 0.16 metal2 0.16}
                       2 {via2 0.14 metal2 0.185 metal3 0.165}
                       3 {via3 0.16 metal3 0.19 metal4 0.165}} $level] cut c low l high h
    ota_paint $low [expr {$x-$l}] [expr {$y-$l}] [expr {$x+$l}] [expr {$y+$l}]
    ota_paint $high [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
    ota_paint $cut [expr {$x-$c}] [expr {$y-$c}] [expr {$x+$c}] [expr {$y+$c}]
}

# Horizontal metal2 track
proc ota_track {x1 x2 y {hw 0.2}} {
    ota_paint metal2 $x1 [expr {$y-$hw}] $x2 [expr {$y+$hw}]
}

# Vertical metal3 lane
proc ota_lane {x y1 y2 {hw 0.4}} {
    ota_paint metal3 [expr {$x-$hw}] $y1 [expr {$x+$hw}] $y2
}

# Kit transistor centred on its tap ring
# The generator puts the lower-left corner of the ring at the box, so the half sizes here must
# follow the generator rules.
proc ota_fet {name type cx cy w l nf {extra {}}} {
    set hx [expr {$nf * ($l + 0.29) / 2.0 + 0.57}]
    set hy [expr {$w / 2.0 + ([string match p* $type] ? 0.83 : 0.785)}]
    if {[dict exists $extra hy]} {
        set hy [dict get $extra hy]
        dict unset extra hy
    }
    ota_box [expr {$cx-$hx}] [expr {$cy-$hy}] [expr {$cx-$hx}] [expr {$cy-$hy}]
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf {*}$extra
    return $hx
}

proc ota_mim {name cx cy size} {
    set hx [expr {$size / 2.0 + 0.93}]
    set hy [expr {$size / 2.0 + 0.2}]
    ota_box [expr {$cx-$hx}] [expr {$cy-$hy}] [expr {$cx-$hx}] [expr {$cy-$hy}]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $size l $size
}

proc ota_strip {cx nf l i} {
    return [expr {$cx + ($i - $nf / 2.0) * ($l + 0.29)}]
}

proc ota_gate {cx nf l j} {
    return [expr {$cx + ($j - ($nf - 1) / 2.0) * ($l + 0.29)}]
}

# Via1 on a gate contact, growing away from the channel from edge in direction dir
proc ota_gatevia {x edge dir l} {
    set hp [expr {max($l / 2.0 - 0.02, 0.16)}]
    set far [expr {$edge + $dir * 0.32}]
    ota_paint metal1 [expr {$x-$hp}] $edge [expr {$x+$hp}] $far
    ota_paint metal2 [expr {$x-0.16}] $edge [expr {$x+0.16}] $far
    ota_paint via1 [expr {$x-0.13}] [expr {$edge+$dir*0.03}] [expr {$x+0.13}] [expr {$edge+$dir*0.29}]
}

# Via1 on every source (even) or drain (odd) strip of a transistor at height y
proc ota_sdvias {cx nf l parity y} {
    for {set i $parity} {$i <= $nf} {incr i 2} {
        ota_via 1 [ota_strip $cx $nf $l $i] $y
    }
}

# Vertical tap ring wall tied up to a via1 at height y
proc ota_walltie {x y0 y1 y} {
    ota_paint metal1 [expr {$x-0.115}] [expr {min($y0,$y)-0.16}] [expr {$x+0.115}] [expr {max($y1,$y)+0.16}]
    ota_paint mcon [expr {$x-0.085}] $y0 [expr {$x+0.085}] $y1
    ota_via 1 $x $y
}

# Ring bridges between stacked rows
proc ota_bridges {xs wall} {
    foreach x $xs {
        foreach s {1 -1} {
            ota_paint locali [expr {$x-0.25}] [expr {$s*$wall}] [expr {$x+0.25}] [expr {$s*($wall+0.6)}]
        }
    }
}

# Interdigitated row of one device pair, A for the n side and B for the p side
proc ota_row {prefix type roles x w l nf edge} {
    set k 0
    foreach role $roles {
        set hx [expr {$nf * ($l + 0.29) / 2.0 + 0.57}]
        set cx [expr {$x + $hx}]
        set name $prefix[expr {$role eq "A" ? "n" : "p"}][incr k]
        ota_fet $name $type $cx 0 $w $l $nf
        set s [expr {$role eq "B" ? 1 : -1}]
        ota_sdvias $cx $nf $l 0 0
        ota_sdvias $cx $nf $l 1 [expr {$s * 1.4}]
        for {set j 0} {$j < $nf} {incr j} {
            foreach d {1 -1} {
                ota_gatevia [ota_gate $cx $nf $l $j] [expr {$d*($w/2.0+$edge)}] $d $l
            }
        }
        set x [expr {$cx + $hx}]
    }
    return $x
}

proc ota_label {net layer x1 y1 x2 y2 dir} {
    ota_paint $layer $x1 $y1 $x2 $y2
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $net $dir $layer
}

proc draw_ota {} {
    load int1_ota
    set top 32.5

    # Stacked rows keep a gap between their tap rings because Magic rejects tap walls of
    # different lengths overlapping across subcells. Local interconnect bridges join the rings.
    set gap 0.6

    # INPUT PAIR, ABBA WITH END DUMMIES
    set lp 0.5
    set wp 6.25
    set hwp [expr {$wp / 2.0}]
    set x 14.2
    set pair {}
    foreach {name role nf} {dumL D 2 inp1 A 4 inn1 B 4 inn2 B 4 inp2 A 4 dumR D 2} {
        set hx [expr {$nf * ($lp + 0.29) / 2.0 + 0.57}]
        set cx [expr {$x + $hx}]
        ota_fet $name nfet_01v8_lvt $cx 0 $wp $lp $nf
        lappend pair $role $cx $nf $hx
        set x [expr {$cx + $hx}]
    }
    set pairL 14.2
    set pairR $x
    set pairC [expr {($pairL + $pairR) / 2.0}]

    foreach {role cx nf hx} $pair {
        if {$role eq "D"} {
            # Dummy strips, gates and ring share one metal1 plate at each end
            foreach s {1 -1} {
                ota_paint metal1 [expr {$cx-$hx+0.35}] [expr {$s*($hwp-0.4)}] [expr {$cx+$hx-0.35}] [expr {$s*($hwp+0.93)}]
                ota_paint mcon [expr {$cx-$hx+0.4}] [expr {$s*($hwp+0.7)}] [expr {$cx+$hx-0.4}] [expr {$s*($hwp+0.87)}]
            }
            continue
        }
        set s [expr {$role eq "B" ? 1 : -1}]
        ota_sdvias $cx $nf $lp 0 0
        ota_sdvias $cx $nf $lp 1 [expr {$s * 1.4}]
        for {set j 0} {$j < $nf} {incr j} {
            ota_gatevia [ota_gate $cx $nf $lp $j] [expr {$s*($hwp+0.16)}] $s $lp
        }
        set lastgate($role) [expr {[ota_gate $cx $nf $lp [expr {$nf-1}]] + 0.16}]
    }
    ota_track [expr {$pairL+2.9}] [expr {$pairR-2.9}] 0 0.4
    foreach {s net role} {1 sump B -1 sumn A} {
        set yg [expr {$s*($hwp+0.32)}]
        ota_paint metal2 10.0 [expr {$s*($hwp+0.16)}] $lastgate($role) [expr {$s*($hwp+0.48)}]
        ota_paint metal2 10.0 $yg 10.4 [expr {$s*12.4}]
        ota_label $net metal2 0 [expr {$s*12-0.4}] 10.4 [expr {$s*12+0.4}] w
    }

    # TAIL, ONE HALF ON EACH SIDE
    set lt 1.0
    set wt 12.5
    set nft 16
    set yt [expr {$hwp + 0.785 + $gap + $wt / 2.0 + 0.785}]
    foreach s {1 -1} side {p n} {
        set cy [expr {$s*$yt}]
        set hxt [ota_fet tail$side nfet_01v8 $pairC $cy $wt $lt $nft]
        ota_sdvias $pairC $nft $lt 1 [expr {$cy - $s*5.2}]
        ota_sdvias $pairC $nft $lt 0 [expr {$cy + $s*5.2}]
        for {set j 0} {$j < $nft} {incr j} {
            ota_gatevia [ota_gate $pairC $nft $lt $j] [expr {$cy+$s*($wt/2.0+0.16)}] $s $lt
        }
        ota_track [expr {$pairC-$hxt+0.5}] [expr {$pairC+$hxt-0.5}] [expr {$cy-$s*5.2}] 0.3
        ota_track [expr {$pairC-$hxt-0.3}] 38.8 [expr {$cy+$s*5.2}] 0.3
        ota_paint metal2 12.4 [expr {$cy+$s*($wt/2.0+0.16)}] [expr {$pairC+$hxt-0.5}] [expr {$cy+$s*($wt/2.0+0.48)}]
        foreach xw [list [expr {$pairC-$hxt}] [expr {$pairC+$hxt}]] {
            ota_walltie $xw [expr {$cy-4}] [expr {$cy+4}] [expr {$cy+$s*5.2}]
        }
        ota_via 2 12.8 [expr {$cy+$s*($wt/2.0+0.32)}]
        ota_via 2 38.0 [expr {$cy+$s*5.2}]
        foreach dx {-7 0 7} {
            ota_via 2 [expr {$pairC+$dx}] [expr {$cy-$s*5.2}]
        }
    }
    foreach dx {-7 0 7} {
        ota_via 2 [expr {$pairC+$dx}] 0
        ota_lane [expr {$pairC+$dx}] [expr {-$yt+5.2}] [expr {$yt-5.2}] 0.3
    }
    ota_bridges [list [expr {$pairC-8}] $pairC [expr {$pairC+8}]] [expr {$hwp+0.785}]

    # Pair ring tie to the vss rail
    foreach s {1 -1} {
        ota_walltie $pairR -1 1 [expr {$s*2.6}]
        ota_track $pairR 38.0 [expr {$s*2.6}]
        ota_via 2 38.0 [expr {$s*2.6}]
    }

    # FOLD PMOS, INTERDIGITATED
    set lf 0.75
    set wf 16.5
    set nff 5
    set hwf [expr {$wf / 2.0}]
    set x [ota_row fold pfet_01v8 {A B B A A B B A} 40.0 $wf $lf $nff 0.205]
    set foldL 40.0
    set foldR $x
    set foldC [expr {($foldL + $foldR) / 2.0}]
    ota_track [expr {$foldL-0.2}] [expr {$foldR+0.2}] 0 0.4
    foreach s {1 -1} {
        ota_track [expr {$pairL+3.0}] [expr {$foldR-0.5}] [expr {$s*1.4}] 0.3
        ota_paint metal2 [expr {$foldL+1.0}] [expr {$s*($hwf+0.205)}] [expr {$foldR-1.0}] [expr {$s*($hwf+0.525)}]
        ota_via 2 67.6 [expr {$s*($hwf+0.365)}]
    }
    foreach xw [list $foldL $foldR] {
        ota_walltie $xw -3 3 0
    }
    ota_via 2 70.4 0

    # PMOS CASCODES
    set lc 0.5
    set wc 4.0
    set nfc 50
    set yo 13.8
    set yc [expr {$hwf + 0.83 + $gap + $wc / 2.0 + 0.83}]
    foreach s {1 -1} side {p n} {
        set cy [expr {$s*$yc}]
        set hx [ota_fet pcas$side pfet_01v8 $foldC $cy $wc $lc $nfc]
        ota_sdvias $foldC $nfc $lc 0 [expr {$cy-$s*1.3}]
        ota_sdvias $foldC $nfc $lc 1 [expr {$s*$yo}]
        for {set j 0} {$j < $nfc} {incr j} {
            ota_gatevia [ota_gate $foldC $nfc $lc $j] [expr {$cy+$s*($wc/2.0+0.205)}] $s $lc
        }
        ota_track [expr {$foldC-$hx+0.3}] [expr {$foldC+$hx-0.3}] [expr {$cy-$s*1.3}] 0.3
        ota_track [expr {$foldC-$hx+0.3}] 120.3 [expr {$s*$yo}] 0.3
        ota_paint metal2 [expr {$foldC-$hx+0.5}] [expr {$cy+$s*($wc/2.0+0.205)}] [expr {$foldC+$hx-0.5}] [expr {$cy+$s*($wc/2.0+0.525)}]
        ota_via 2 65.2 [expr {$cy+$s*($wc/2.0+0.365)}]
        ota_paint nwell [expr {$foldC-$hx-0.265}] [expr {$s*($hwf+0.7)}] [expr {$foldC+$hx+0.265}] [expr {$s*($hwf+0.83+$gap+0.2)}]
        foreach xr {47.0 53.0 58.0 73.0 78.0 84.0} {
            ota_via 2 $xr [expr {$s*1.4}]
            ota_via 2 $xr [expr {$cy-$s*1.3}]
            ota_lane $xr [expr {$s*1.4}] [expr {$cy-$s*1.3}] 0.3
        }
    }

    ota_bridges [list [expr {$foldC-15}] $foldC [expr {$foldC+15}]] [expr {$hwf+0.83}]

    # SINK NMOS, INTERDIGITATED
    set ls 1.0
    set ws 16.25
    set nfs 4
    set hws [expr {$ws / 2.0}]
    set x [ota_row sink nfet_01v8 {A B B A} 93.0 $ws $ls $nfs 0.16]
    set sinkL 93.0
    set sinkR $x
    set sinkC [expr {($sinkL + $sinkR) / 2.0}]
    ota_track [expr {$sinkL-0.2}] 123.0 0 0.4
    foreach s {1 -1} {
        ota_track [expr {$sinkL+0.5}] [expr {$sinkR-0.5}] [expr {$s*1.4}] 0.3
        ota_paint metal2 [expr {$sinkL+0.3}] [expr {$s*($hws+0.16)}] [expr {$sinkR-1.0}] [expr {$s*($hws+0.48)}]
        ota_via 2 93.7 [expr {$s*($hws+0.32)}]
    }
    foreach xw [list $sinkL $sinkR] {
        ota_walltie $xw -3 3 0
    }
    ota_via 2 122.5 0
    ota_lane 93.7 -18.9 18.9

    # NMOS CASCODES
    set ln 0.5
    set wn 5.0
    set nfn 20
    set yn [expr {$hws + 0.785 + $gap + $wn / 2.0 + 0.785}]
    foreach s {1 -1} side {p n} {
        set cy [expr {$s*$yn}]
        set hx [ota_fet ncas$side nfet_01v8 $sinkC $cy $wn $ln $nfn]
        ota_sdvias $sinkC $nfn $ln 0 [expr {$cy-$s*1.8}]
        ota_sdvias $sinkC $nfn $ln 1 [expr {$s*$yo}]
        for {set j 0} {$j < $nfn} {incr j} {
            ota_gatevia [ota_gate $sinkC $nfn $ln $j] [expr {$cy+$s*($wn/2.0+0.16)}] $s $ln
        }
        ota_track [expr {$sinkC-$hx+0.3}] [expr {$sinkC+$hx-0.3}] [expr {$cy-$s*1.8}] 0.3
        ota_paint metal2 95.5 [expr {$cy+$s*($wn/2.0+0.16)}] [expr {$sinkC+$hx-0.5}] [expr {$cy+$s*($wn/2.0+0.48)}]
        ota_via 2 95.9 [expr {$cy+$s*($wn/2.0+0.32)}]
        foreach xr {100.0 106.0 112.0} {
            ota_via 2 $xr [expr {$s*1.4}]
            ota_via 2 $xr [expr {$cy-$s*1.8}]
            ota_lane $xr [expr {$s*1.4}] [expr {$cy-$s*1.8}] 0.3
        }
    }

    ota_bridges [list [expr {$sinkC-5}] $sinkC [expr {$sinkC+5}]] [expr {$hws+0.785}]

    # LOAD CAPACITORS AND OUTPUTS
    # The p and n rows sit 0.9 um apart for the capm spacing, and a metal3 strip joins their vss plates.
    ota_paint metal3 121.6 -0.3 163.32 0.3
    foreach s {1 -1} side {p n} {
        set cy [expr {$s*9.95}]
        foreach k {1 2} cx {132.03 152.89} {
            ota_mim Cload$side$k $cx $cy 19
            ota_paint metal4 [expr {$cx-2.0}] [expr {$cy+$s*8.0}] $cx [expr {$s*21.1}]
        }
        ota_paint metal4 119.5 [expr {$s*20.1}] 152.89 [expr {$s*21.1}]
        ota_via 2 119.9 [expr {$s*$yo}]
        ota_via 3 119.9 [expr {$s*20.6}]
        ota_lane 119.9 [expr {$s*($yo-0.3)}] [expr {$s*$top}]
        ota_label oa$side metal3 119.5 [expr {$s*($top-0.5)}] 120.3 [expr {$s*$top}] [expr {$s > 0 ? "n" : "s"}]
    }

    # CMFB SWITCHES, TRACKS AND CAPACITORS
    # Switches carry a gate contact on the outer side only, so their source and drain straps can
    # drop straight to the tracks.
    set ys 25.6
    set rows {
        bias  nfet_01v8     0.5 15.39 {vbn right} p1
        cmc   nfet_01v8     0.5 16.97 {right cmc} p2
        vcmn  nfet_01v8_lvt 1.0 20.39 {vcm left}  p1
        outn  nfet_01v8_lvt 1.0 21.97 {left v1}   p2
        outp  pfet_01v8     1.0 25.79 {v1 left}   p2_b
        vcmp  pfet_01v8     1.0 27.37 {left vcm}  p1_b
    }
    set tracky {cmc 18.7 vdd 19.4 vss 20.1 vbn 20.8 vcm 21.5 v1 22.2 left 22.9 right 23.6}
    set gatey {p1 27.3 p2 27.9 p1_b 28.5 p2_b 29.1}
    set lanex {p1 1.4 p2 3.8 p1_b 6.2 p2_b 8.6}
    foreach s {1 -1} side {p n} {
        foreach {name type w cx nets gate} $rows {
            set pmos [string match p* $type]
            set off [expr {$pmos ? 0.18 : 0.155}]
            set hy [expr {$w / 2.0 + ($pmos ? 0.655 : 0.63)}]
            set contacts [expr {$s > 0 ? {topc 1 botc 0} : {topc 0 botc 1}}]
            ota_fet $name$side $type $cx [expr {$s*$ys}] $w 0.15 1 [list {*}$contacts hy $hy]
            set yd [expr {$s*($ys-$off)}]
            foreach i {0 1} net $nets {
                set xs [ota_strip $cx 1 0.15 $i]
                set yt [expr {$s*[dict get $tracky $net]}]
                ota_paint metal1 [expr {$xs-0.115}] $yt [expr {$xs+0.115}] $yd
                ota_via 1 $xs $yt
            }
            set yp [expr {$yd + $s*($w/2.0 + ($pmos ? 0.205 : 0.16))}]
            set yg [expr {$s*[dict get $gatey $gate]}]
            ota_paint metal1 [expr {$cx-0.145}] $yp [expr {$cx+0.145}] $yg
            ota_via 1 $cx $yg
        }

        # Ring ties at the left wall of each group
        foreach {xw net} {14.6 vss 19.6 vss 25.0 vdd} {
            ota_walltie $xw [expr {$s*$ys-0.3}] [expr {$s*$ys+0.3}] [expr {$s*[dict get $tracky $net]}]
        }

        # Tracks
        foreach {net x1 x2} {cmc 17.0 94.1 vdd 24.8 71.2 vss 14.4 38.8 vbn 12.4 15.37
                             vcm 19.97 30.8 v1 11.1 60.7 left 20.41 46.1 right 15.41 34.4} {
            ota_track $x1 $x2 [expr {$s*[dict get $tracky $net]}]
        }
        foreach {net x} {cmc 62.4 cmc 93.7 vdd 70.4 vss 38.0 vbn 12.8 vcm 30.4 v1 11.5 right 34.0} {
            ota_via 2 $x [expr {$s*[dict get $tracky $net]}]
        }
        foreach {net y} $gatey {
            set xl [dict get $lanex $net]
            ota_track [expr {$xl-0.4}] 28.0 [expr {$s*$y}]
            ota_via 2 $xl [expr {$s*$y}]
        }

        # Sense input from the left edge
        ota_label v1$side metal2 0 [expr {$s*16-0.4}] 11.9 [expr {$s*16+0.4}] w
        ota_via 2 11.5 [expr {$s*16}]
        ota_lane 11.5 [expr {$s*15.8}] [expr {$s*22.4}]

        # Sampling and control capacitors
        # Unrelated metal3 must stay 1.34 um from a capacitor, which sets the gaps to the vss rail
        # and between the sampling and control capacitors.
        set ycap [expr {$s*21.2}]
        foreach {name cx net} {Csamp 43.455 left Ccont1 51.4 v1 Ccont2 58.11 v1} {
            ota_mim $name$side $cx $ycap 4.85
            ota_via 2 [expr {$cx+2.3}] [expr {$s*[dict get $tracky $net]}]
            ota_paint metal4 [expr {$cx-1.0}] [expr {$s*23.0}] [expr {$cx+0.5}] [expr {$s*25.1}]
        }
        ota_paint metal4 33.6 [expr {$s*24.3}] 43.955 [expr {$s*25.1}]
        ota_paint metal4 50.4 [expr {$s*24.3}] 62.8 [expr {$s*25.1}]
        ota_via 3 34.0 [expr {$s*24.7}]
        ota_via 3 62.4 [expr {$s*24.7}]
        ota_lane 34.0 [expr {$s*23.4}] [expr {$s*25.1}]
    }
    ota_lane 62.4 18.5 $top
    ota_lane 62.4 -25.1 -18.5

    # SHARED LANES AND SUPPLY RAILS
    foreach {net x y1 y2 hw} [list p1 1.4 -29.3 $top 0.4  p2 3.8 -29.3 $top 0.4 \
            p1_b 6.2 -29.3 $top 0.4  p2_b 8.6 -29.3 $top 0.4  vbn 12.8 -21.0 $top 0.4 \
            vcm 30.4 -$top $top 0.4  vcp 65.2 -15.2 $top 0.4  vbp 67.6 -8.9 $top 0.4 \
            vcn 95.9 -15.9 $top 0.4  vss 38.0 -$top $top 0.8  vdd 70.4 -$top $top 0.8 \
            vss 163.4 -$top $top 0.8] {
        ota_lane $x $y1 $y2 $hw
        ota_label $net metal3 [expr {$x-$hw}] [expr {$top-0.5}] [expr {$x+$hw}] $top n
        if {$y1 == -$top} {
            ota_label $net metal3 [expr {$x-$hw}] -$top [expr {$x+$hw}] [expr {0.5-$top}] s
        }
    }
    ota_label cmc metal3 62.0 [expr {$top-0.5}] 62.8 $top n
}


# ASSEMBLY

# FLOOR PLAN
# parts left to right, each with its own origin on the axis y = 0, the p half above it
# and the n half its mirror image
set parts {swl caps swr ota}
set gap 3.0

# Buses between neighbours, metal2 at these heights, or at two heights with a jog
# in the gap
set buses {
    swl  {g_p_l 4 g_n_l -4 c_p_l 8 c_n_l -8}
    caps {g_p_r 4 g_n_r -4 c_p_r 8 c_n_r -8 sump 12 sumn -12 v1p 25.8 v1n -25.8}
    swr  {sump 12 sumn -12 v1p {25.8 16} v1n {-25.8 -16}}
}

# Metal3 stubs leaving each part: net, x in the part, width, edges
set stubs {
    swl {
        vss 0.8 1.6 tb  vdd 30.4 1.6 tb  vcm 13.2 0.8 tb
        inp 15.6 0.8 t  inn 15.6 0.8 b  v2n 18.0 0.8 t  v2p 18.0 0.8 b
        sig_in1 3.6 0.8 t  sig_lcm2 6.0 0.8 t  loop_in1 8.4 0.8 t  loop_lcm2 10.8 0.8 t
        sig_in1_b 20.4 0.8 t  sig_lcm2_b 22.8 0.8 t  loop_in1_b 25.2 0.8 t  loop_lcm2_b 27.6 0.8 t
    }
    caps {
        vss 0.0 1.6 tb
    }
    swr {
        vss 0.8 1.6 tb  vdd 35.2 1.6 tb  vcm 18.0 0.8 tb  testp 20.4 0.8 t  testn 20.4 0.8 b
        sig_rcm2e 3.6 0.8 t  sig_sum1e 6.0 0.8 t  loop_rcm2e 8.4 0.8 t  loop_sum1e 10.8 0.8 t
        rst_q 13.2 0.8 t  tsel_q 15.6 0.8 t
        sig_rcm2e_b 22.8 0.8 t  sig_sum1e_b 25.2 0.8 t  loop_rcm2e_b 27.6 0.8 t
        loop_sum1e_b 30.0 0.8 t  tsel_q_b 32.4 0.8 t
    }
    ota {
        p1 1.4 0.8 t  p2 3.8 0.8 t  p1_b 6.2 0.8 t  p2_b 8.6 0.8 t  vbn 12.8 0.8 t
        vcm 30.4 0.8 tb  vss 38.0 1.6 tb  vss 163.4 1.6 tb  cmc 62.4 0.8 t  vcp 65.2 0.8 t
        vbp 67.6 0.8 t  vdd 70.4 1.6 tb  vcn 95.9 0.8 t  oap 119.9 0.8 t  oan 119.9 0.8 b
    }
}

# Supply and reference rails above and below every part, metal4, by distance from the axis
set rails {vss 47.0 vdd 50.0 vcm 53.0}
set rail_width 1.6

# HELPERS
proc int1_um {value} {
    return [format %.3fum $value]
}

proc int1_paint {layer x1 y1 x2 y2} {
    box [int1_um [expr {min($x1, $x2)}]] [int1_um [expr {min($y1, $y2)}]] \
        [int1_um [expr {max($x1, $x2)}]] [int1_um [expr {max($y1, $y2)}]]
    paint $layer
}

proc int1_port {net layer x1 y1 x2 y2} {
    int1_paint $layer $x1 $y1 $x2 $y2
    label $net c $layer
    port make
}

# PARTS
# getcell puts a part's bounding box, not its origin, at the box, so each part's own
# bounds are read first
foreach part $parts {
    draw_$part
    select top cell
    set own($part) [lmap value [box values] {magic::i2u $value}]
}

load int1 -force
set left 0.0
foreach part $parts {
    lassign $own($part) x1 y1 x2 y2
    box [int1_um $left] [int1_um $y1] [int1_um $left] [int1_um $y1]
    getcell int1_$part
    identify x$part
    set origin($part) [expr {$left - $x1}]
    set edge_left($part) $left
    set left [expr {$left + $x2 - $x1}]
    set edge_right($part) $left
    set edge_top($part) $y2
    set edge_bottom($part) $y1
    set left [expr {$left + $gap}]
    select clear
}

# BUSES
# each bus bridges the gap right of its part
set next(swl) caps
set next(caps) swr
set next(swr) ota
foreach {part nets} $buses {
    foreach {net heights} $nets {
        set x1 $edge_right($part)
        set x2 $edge_left($next($part))
        set mid [expr {($x1 + $x2) / 2.0}]
        lassign [list {*}$heights {*}$heights] y y_next
        int1_paint metal2 $x1 [expr {$y - 0.4}] [expr {$mid + 0.4}] [expr {$y + 0.4}]
        int1_paint metal2 [expr {$mid - 0.4}] [expr {$y - 0.4}] [expr {$mid + 0.4}] [expr {$y_next + 0.4}]
        int1_paint metal2 [expr {$mid - 0.4}] [expr {$y_next - 0.4}] $x2 [expr {$y_next + 0.4}]
        if {$net in {sump sumn v1p v1n} && $part eq "swr"} {
            int1_port $net metal2 $x1 [expr {$y_next - 0.4}] $x2 [expr {$y_next + 0.4}]
        }
    }
}

# STUBS AND RAILS
# Supply and vcm stubs rise to their rail and drop a via3 on it; every other stub gets a
# labelled piece of metal3 in this cell, so the port sits in the top cell.
set labelled {}
foreach {part list} $stubs {
    foreach {net x width edges} $list {
        set x [expr {$origin($part) + $x}]
        foreach edge [split $edges ""] {
            set sign [expr {$edge eq "t" ? 1 : -1}]
            set start [expr {$edge eq "t" ? $edge_top($part) : $edge_bottom($part)}]
            if {[dict exists $rails $net]} {
                set y [expr {$sign * [dict get $rails $net]}]
                set end [expr {$y + $sign * $rail_width / 2}]
                int1_paint metal3 [expr {$x - $width / 2}] $start [expr {$x + $width / 2}] $end
                int1_paint via3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
                lappend reach($net,$edge) $x
            } else {
                set end [expr {$start + $sign * 1.0}]
                int1_port $net metal3 [expr {$x - $width / 2}] $start [expr {$x + $width / 2}] $end
            }
        }
    }
}

foreach {net distance} $rails {
    foreach edge {t b} sign {1 -1} {
        set xs [lsort -real $reach($net,$edge)]
        set y [expr {$sign * $distance}]
        set x1 [expr {[lindex $xs 0] - 0.8}]
        set x2 [expr {[lindex $xs end] + 0.8}]
        int1_paint metal4 $x1 [expr {$y - $rail_width / 2}] $x2 [expr {$y + $rail_width / 2}]
        if {$edge eq "t"} {
            box [int1_um $x1] [int1_um [expr {$y - $rail_width / 2}]] \
                [int1_um [expr {$x1 + 2}]] [int1_um [expr {$y + $rail_width / 2}]]
            label $net c metal4
            port make
        }
    }
}

# OUTPUT
select top cell
file mkdir build/layout
gds write build/layout/int1.gds
quit -noprompt
