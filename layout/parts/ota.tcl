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
    set x 40.0
    set k 0
    foreach role {A B B A A B B A} {
        set hx [expr {$nff * ($lf + 0.29) / 2.0 + 0.57}]
        set cx [expr {$x + $hx}]
        set name [expr {$role eq "A" ? "foldn" : "foldp"}][incr k]
        ota_fet $name pfet_01v8 $cx 0 $wf $lf $nff
        set s [expr {$role eq "B" ? 1 : -1}]
        ota_sdvias $cx $nff $lf 0 0
        ota_sdvias $cx $nff $lf 1 [expr {$s * 1.4}]
        for {set j 0} {$j < $nff} {incr j} {
            foreach d {1 -1} {
                ota_gatevia [ota_gate $cx $nff $lf $j] [expr {$d*($hwf+0.205)}] $d $lf
            }
        }
        set x [expr {$cx + $hx}]
    }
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
    set x 93.0
    set k 0
    foreach role {A B B A} {
        set hx [expr {$nfs * ($ls + 0.29) / 2.0 + 0.57}]
        set cx [expr {$x + $hx}]
        set name [expr {$role eq "A" ? "sinkn" : "sinkp"}][incr k]
        ota_fet $name nfet_01v8 $cx 0 $ws $ls $nfs
        set s [expr {$role eq "B" ? 1 : -1}]
        ota_sdvias $cx $nfs $ls 0 0
        ota_sdvias $cx $nfs $ls 1 [expr {$s * 1.4}]
        for {set j 0} {$j < $nfs} {incr j} {
            foreach d {1 -1} {
                ota_gatevia [ota_gate $cx $nfs $ls $j] [expr {$d*($hws+0.16)}] $d $ls
            }
        }
        set x [expr {$cx + $hx}]
    }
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
