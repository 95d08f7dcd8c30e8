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
    set pfet [dict get {tg_sig {sky130_fd_pr__pfet_01v8_lvt 7 0.35 2}
                        tg_lvt {sky130_fd_pr__pfet_01v8 4 0.15 1}} $kind]
    set devices [list [list n sky130_fd_pr__nfet_01v8_lvt 8 0.15 1 $xn $en] \
                     [list p {*}$pfet $xp $enb]]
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

# SWITCH BANK
# A switch row is name, kind, p-half nets of both terminals, en and enb. A track
# row is p-half net, n-half net, y and its exits (left, right, or port for a stub).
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
        lappend pcontrols $enb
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
        sw_gate $kind $name $column($en) $column($enb) $level($a) $level($b) \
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
        rst   tg_sig v1p   sump  rst_q      rst_q_b
        test  tg_sig v1p   testp tsel_q     tsel_q_b
    } {
        vcm   vcm   0  {}
        g_p_r g_n_r 4  left
        c_p_r c_n_r 8  left
        sump  sumn  12 {left right}
        v1p   v1n   16 {left right}
        testp testn 20 port
    } 23.0
}
