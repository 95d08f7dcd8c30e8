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
    # right edge, bottom plates on metal1 beside their own pins.
    variable riser {
        sump {60.0 12} sumn {61.2 -12} c_p_r {62.4 8} c_n_r {63.6 -8} g_p_r {64.8 4} g_n_r {66.0 -4}
        v1p {58.0 16} v1n {59.0 -16}
        c_p_l {-59.0 8} c_n_l {-60.0 -8} g_p_l {-61.0 4} g_n_l {-62.0 -4}
    }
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
                    caps_square via2 $xc [expr {$yc + $s * 1.95}] 0.3
                } else {
                    caps_paint metal4 [expr {$xc - 0.5}] [expr {$yc + $s * 1.45}] [expr {$xc + 0.5}] [expr {$yc + $s * 1.95}]
                    caps_square via2 $xc [expr {$yc + $s * 2.75}] 0.3
                }
            }
            if {$k == $caps::ring_row} continue

            # Row tracks
            # The metal4 tracks stay 0.4 um from every top plate, the spacing
            # needed beside metal wider than 3 um.
            set first [caps_column_x 0]
            set last [caps_column_x [expr {$caps::columns - 1}]]
            foreach side {outer inner} v4 {-3.6375 2.1775} v2 {1.95 2.75} {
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
