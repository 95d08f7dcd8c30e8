# The first integrator of KELBIQ, drawn for Magic in batch mode:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/int1.tcl
# writes build/layout/int1.gds. The cell is mirror-symmetric about y = 0, p half above.

set here [file dirname [file normalize [info script]]]
foreach part {caps switches ota} {
    source [file join $here parts $part.tcl]
}

# FLOOR PLAN
# parts left to right, each with its own origin on the axis
set parts {swl caps swr ota}
set gap 3.0

# Buses between neighbours, metal2 at these heights
set buses {
    swl  {g_p_l 4 g_n_l -4 c_p_l 8 c_n_l -8}
    caps {g_p_r 4 g_n_r -4 c_p_r 8 c_n_r -8 sump 12 sumn -12 v1p 16 v1n -16}
    swr  {sump 12 sumn -12 v1p 16 v1n -16}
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
        vss 0.8 1.6 tb  vdd 37.6 1.6 tb  vcm 18.0 0.8 tb  testp 20.4 0.8 t  testn 20.4 0.8 b
        sig_rcm2e 3.6 0.8 t  sig_sum1e 6.0 0.8 t  loop_rcm2e 8.4 0.8 t  loop_sum1e 10.8 0.8 t
        rst_q 13.2 0.8 t  tsel_q 15.6 0.8 t
        sig_rcm2e_b 22.8 0.8 t  sig_sum1e_b 25.2 0.8 t  loop_rcm2e_b 27.6 0.8 t
        loop_sum1e_b 30.0 0.8 t  rst_q_b 32.4 0.8 t  tsel_q_b 34.8 0.8 t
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
    foreach {net y} $nets {
        set x1 $edge_right($part)
        set x2 $edge_left($next($part))
        if {$net in {sump sumn v1p v1n} && $part eq "swr"} {
            int1_port $net metal2 $x1 [expr {$y - 0.4}] $x2 [expr {$y + 0.4}]
        } else {
            int1_paint metal2 $x1 [expr {$y - 0.4}] $x2 [expr {$y + 0.4}]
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
