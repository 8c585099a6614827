# Quadrature core layout

# Floorplan, I half on the left and Q half its mirror image on the right:
#
#   +------------------------ DC channel: bank bits, bias, supplies, vctrl ------------------------+
#   | ip plate (TopMetal1) over the p caps      |  Cs, tail  |  Cs, tail  | qp plate over the p caps |
#   | CfI  bank 3..0  slice B  slice A  pairs   |  coupling  |  coupling  | pairs ...          CfI   |
#   | in plate over the n caps                  |  Cs, bank inverters     | qn plate ...              |
#   +------------------------ DC channel, joined to the top one at the centre ---------------------+
#
# Every tank device straddles the row's centre line, with its p terminal stacked up into the plate
# above the row and its n terminal into the plate below, so tank current never runs along thin
# metal. The coil ports are the plates' outer edges, and the largest capacitors sit nearest to them.
# The coupling devices sit between the halves, where the other tank's gate links are shortest.

set grid 0.005
set sx 1
set sy 1

proc snap {value} {
    global grid
    return [expr {round($value / $grid) * $grid}]
}

# paint in the frame of one half and one side: u runs outward from the centre, v away from the row
proc rect {layer u1 v1 u2 v2} {
    global sx sy
    set x1 [snap [expr {$sx * $u1}]]
    set x2 [snap [expr {$sx * $u2}]]
    set y1 [snap [expr {$sy * $v1}]]
    set y2 [snap [expr {$sy * $v2}]]
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# stack metals from Metal(bottom) to Metal(top) over one area, with via arrays between them
# A top of 6 adds the TopVia1 array for a plate above, which must clear the plate's edge by 0.32 um.
proc stack {bottom top u1 v1 u2 v2} {
    lassign [list [expr {min($v1, $v2)}] [expr {max($v1, $v2)}]] v1 v2
    set metal [expr {min($top, 5)}]
    for {set level $bottom} {$level <= $metal} {incr level} {
        rect metal$level $u1 $v1 $u2 $v2
    }
    for {set level $bottom} {$level < $metal} {incr level} {
        rect via$level [expr {$u1 + 0.06}] [expr {$v1 + 0.06}] [expr {$u2 - 0.06}] [expr {$v2 - 0.06}]
    }
    if {$top == 6 && $v1 > 0} {
        rect via5 [expr {$u1 + 0.05}] [expr {max($v1, 1.3) + 0.05}] [expr {$u2 - 0.05}] [expr {$v2 - 0.05}]
    } elseif {$top == 6} {
        rect via5 [expr {$u1 + 0.05}] [expr {$v1 + 0.05}] [expr {$u2 - 0.05}] [expr {min($v2, -1.3) - 0.05}]
    }
}

# place a generated cell centred on (u, v) of the frame
proc place {u v width height} {
    global sx sy
    set x [snap [expr {$sx * $u - $width / 2.0}]]
    set y [snap [expr {$sy * $v - $height / 2.0}]]
    box ${x}um ${y}um ${x}um ${y}um
}

# record a DC line from (u, v) to its channel track
set drops {}
proc drop {net u v layer} {
    global sx sy drops
    lappend drops [list $net [snap [expr {$sx * $u}]] [snap [expr {$sy * $v}]] $layer]
}

load qvco -silent
box 0 0 0 0

# draw one MOS whose fingers are centred on the row line at u
# top and bottom say what leaves on each side of the fingers: {drain|source|gate LEVEL} stacks the
# terminal up to Metal(LEVEL), 6 meaning into the plate; {drain|source 2} is a Metal2 collector only.
# bands are Metal3/Metal4 straps over the fingers, {terminal vlow vhigh}, tapped by Via2 on every
# column of that terminal. tie is the substrate tie's distance past the fingers. Returns the
# device's u extent.
proc mos {name type u wf l nf gate top bottom {bands {}} {v 0.0} {tie 2.95}} {
    global sx sy
    set p [expr {$l + 0.38}]
    set width [expr {$nf * $p + 0.3}]
    set half [expr {$wf / 2.0}]
    set side [expr {$sy * $gate}]
    place $u [expr {$v + $gate * 0.095}] $width [expr {$wf + 0.55}]

    # keep a band-only terminal's Metal2 short, since it runs beside the tank terminal's fingers
    set stacked [list [lindex $top 0] [lindex $bottom 0]]
    set cover [dict create drain 100 source 100]
    foreach terminal {drain source} {
        if {$terminal ni $stacked && [lsearch -index 0 $bands $terminal] >= 0} {
            dict set cover $terminal 30
        }
    }
    magic::gencell sg13g2::$type $name w $wf l $l nf $nf guard 0 conn_gates 1 \
        topc [expr {$side > 0}] botc [expr {$side < 0}] viagate 0 full_metal 1 \
        viadrn [dict get $cover drain] viasrc [dict get $cover source]
    set first [expr {$u - $nf * $p / 2.0}]
    set last [expr {$u + $nf * $p / 2.0}]

    foreach {direction spec} [list 1 $top -1 $bottom] {
        if {$spec eq ""} continue
        lassign $spec terminal level
        set near [expr {$v + $direction * ($half + 0.25)}]
        set far [expr {$v + $direction * ($half + 2.45)}]
        if {$terminal eq "gate"} {
            rect metal1 [expr {$first - 0.15}] [expr {$v + $direction * ($half + 0.14)}] \
                [expr {$last + 0.15}] $far
            rect via1 [expr {$first - 0.05}] [expr {$v + $direction * ($half + 0.4)}] \
                [expr {$last + 0.05}] [expr {$far - $direction * 0.06}]
        } else {
            set parity [expr {$terminal eq "drain" ? 0 : 1}]
            for {set k $parity} {$k <= $nf} {incr k 2} {
                set uk [expr {$first + $k * $p}]
                rect metal2 [expr {$uk - 0.1}] [expr {$v + $direction * ($half - 0.1)}] \
                    [expr {$uk + 0.1}] [expr {$near + $direction * 0.05}]
            }
        }
        # set the stack's upper metals back from any band, which they would face across 0.35 um
        if {$bands eq "" || $level == 2} {
            stack 2 $level [expr {$first - 0.1}] $near [expr {$last + 0.1}] $far
        } else {
            set step [expr {$near + $direction * 0.5}]
            rect metal2 [expr {$first - 0.1}] $near [expr {$last + 0.1}] $step
            stack 2 $level [expr {$first - 0.1}] $step [expr {$last + 0.1}] $far
        }
    }

    # tie the substrate past the stacks, since LU.b wants a tie within 20 um of every NMOS
    if {$v == 0.0} {
        foreach direction {1 -1} {
            set strip [expr {$direction * ($half + $tie)}]
            rect psd [expr {$first + 0.3}] [expr {$strip - 0.3}] [expr {$last - 0.3}] [expr {$strip + 0.3}]
            rect psc [expr {$first + 0.45}] [expr {$strip - 0.15}] [expr {$last - 0.45}] [expr {$strip + 0.15}]
            rect metal1 [expr {$first + 0.35}] [expr {$strip - 0.25}] [expr {$last - 0.35}] [expr {$strip + 0.25}]
        }
    }

    foreach band $bands {
        lassign $band terminal low high
        rect metal3 [expr {$first - 0.1}] [expr {$v + $low}] [expr {$last + 0.1}] [expr {$v + $high}]
        rect metal4 [expr {$first - 0.1}] [expr {$v + $low}] [expr {$last + 0.1}] [expr {$v + $high}]
        rect via3 [expr {$first}] [expr {$v + $low + 0.06}] [expr {$last}] [expr {$v + $high - 0.06}]
        set start [expr {$terminal eq "source" ? 1 : 0}]
        set step [expr {$terminal eq "all" ? 1 : 2}]
        for {set k $start} {$k <= $nf} {incr k $step} {
            set uk [expr {$first + $k * $p}]
            rect metal2 [expr {$uk - 0.1}] [expr {$v + $low}] [expr {$uk + 0.1}] [expr {$v + $high}]
            rect via2 [expr {$uk - 0.1}] [expr {$v + $low + 0.05}] [expr {$uk + 0.1}] [expr {$v + $high - 0.05}]
        }
    }
    return [list [expr {$u - $width / 2.0}] [expr {$u + $width / 2.0}]]
}

# bring a gate strip out past the device's end to a Via1 pad at u, returned for the caller's wire
proc gate_out {first last wf u {v 0.0}} {
    set strip [expr {$v + $wf / 2.0 + 0.22}]
    rect metal1 [expr {min($first, $u) - 0.15}] [expr {$strip - 0.08}] [expr {max($last, $u) + 0.15}] [expr {$strip + 0.08}]
    rect metal1 [expr {$u - 0.2}] [expr {$strip - 0.2}] [expr {$u + 0.2}] [expr {$strip + 0.2}]
    rect via1 [expr {$u - 0.1}] [expr {$strip - 0.1}] [expr {$u + 0.1}] [expr {$strip + 0.1}]
    rect metal2 [expr {$u - 0.2}] [expr {$strip - 0.2}] [expr {$u + 0.2}] [expr {$strip + 0.2}]
    return $strip
}

# draw one MIM capacitor whose Metal5 plate starts at v and is centred on u
# The generator's plate reaches 0.6 um past the MIM on every side.
proc mim {name u v w l} {
    place $u [expr {$v + $l / 2.0 + 0.6}] [expr {$w + 1.2}] [expr {$l + 1.2}]
    magic::gencell sg13g2::cap_cmim $name w $w l $l lmax 40
}

# draw one rppd bar whose low end's pad is centred on (u, v); returns the other pad's v
proc res {name u v l} {
    place $u [expr {$v + $l / 2.0 + 0.28}] 0.5 [expr {$l + 0.86}]
    magic::gencell sg13g2::rppd $name w 0.5 l $l bar 0 guard 0
    return [expr {$v + $l + 0.56}]
}

# draw one bank bit of one tank: switch on the row, caps above and below, pull-downs beside them
# The switch carries the capacitors' current, so both its sides are Metal2 to Metal5 collectors
# that the capacitors' bottom plates overlap. Returns the column's outer u.
proc bank {t bit start} {
    global sy
    set nf [expr {2 << $bit}]
    # binary steps on the extraction: each smaller bit is drawn long for its switch side's load
    set length [lindex {5.0 9.45 18.3 36.0} $bit]
    set switch [expr {$nf * 0.51 + 0.3}]
    set main [expr {max($switch, 5.7)}]
    set u [expr {$start + $main / 2.0}]
    lassign [mos Msw$t$bit sg13_lv_nmos $u 2 0.13 $nf 1 {drain 5} {source 5}] first last
    set resistor [expr {$start + $main + 0.7}]
    set pulldown [expr {$resistor + 1.2}]
    set line [expr {$pulldown + 1.2}]
    gate_out [expr {$first + 0.15}] [expr {$last - 0.15}] 2 $line

    foreach {side sign} {p 1 n -1} {
        set sy $sign

        # capacitor on the collector
        mim Cb$t$bit$side $u 3.2 4.5 $length

        # reach the pull-down and the resistor on Metal2
        rect metal2 [expr {$u + $switch / 2.0 - 0.3}] 2.3 [expr {$pulldown - 0.05}] 3.45

        # resistor to the inverted bit
        set top [res Rb$t$bit$side $resistor 4.4 40]
        rect metal2 [expr {$resistor - 0.18}] 3.3 [expr {$resistor + 0.18}] 4.6
        drop bb$bit $resistor $top metal2

        # pull-down with its gate toward the row
        place $pulldown [expr {5.0 - 0.095}] 0.81 1.05
        set gate_top [expr {$sign < 0}]
        magic::gencell sg13g2::sg13_lv_nmos Mpd$t$bit$side w 0.5 l 0.13 nf 1 guard 0 \
            topc $gate_top botc [expr {!$gate_top}] viagate 0 full_metal 1
        rect metal2 [expr {$pulldown - 0.355}] 3.3 [expr {$pulldown - 0.155}] 5.0
        rect metal2 [expr {$pulldown + 0.155}] 5.0 [expr {$pulldown + 0.355}] 5.6
        drop vss [expr {$pulldown + 0.255}] 5.4 metal2
        rect metal1 [expr {$pulldown - 0.25}] 4.45 [expr {$line + 0.2}] 4.61
        rect metal1 [expr {$line - 0.2}] 4.33 [expr {$line + 0.2}] 4.73
        rect via1 [expr {$line - 0.1}] 4.43 [expr {$line + 0.1}] 4.63
        rect metal2 [expr {$line - 0.2}] 4.33 [expr {$line + 0.2}] 4.73
        drop b$bit $line 4.53 metal2
    }
    set sy 1
    rect metal2 [expr {$line - 0.2}] 1.02 [expr {$line + 0.2}] 4.73
    return [expr {$line + 0.6}]
}

# draw one half: coupling devices at the centre, then the pairs, varactors, banks and CfI outward
# Returns the u of the plate's inner edge and of the half's outer edge.
proc half {t} {
    global sx sy
    set up 1
    set down -1
    set couple 24.78
    set pair 8.46

    # coupling devices, gates on pads for the other tank's links
    # The n device's source leaves upward and the p device's downward, so each gate pad faces its
    # link and the two sources meet through a Metal5 riser between them.
    set ucn [expr {5.5 + $couple / 2.0}]
    set ucp [expr {$ucn + $couple + 1.5}]
    mos Mc${t}n sg13_lv_nmos $ucn 2 0.13 48 $down {source 2} {gate 5} {{drain -0.5 -0.12}} 0.0 3.6
    mos Mc${t}p sg13_lv_nmos $ucp 2 0.13 48 $up {gate 5} {source 2} {{drain 0.12 0.5}} 0.0 3.6
    foreach {center sign} [list $ucn -1 $ucp 1] {
        set sy $sign
        rect metal6 [expr {$center - 2.0}] 1.0 [expr {$center + 2.0}] 3.7
        rect via5 [expr {$center - 1.55}] 1.8 [expr {$center + 1.55}] 3.4
        set sy 1
    }
    set riser [expr {5.5 + $couple + 0.75}]
    rect metal2 [expr {$riser - 0.8}] 1.25 [expr {$riser + 0.45}] 3.45
    rect metal2 [expr {$riser - 0.45}] -3.45 [expr {$riser + 0.8}] -1.25
    stack 2 5 [expr {$riser - 0.45}] 1.25 [expr {$riser + 0.45}] 3.45
    stack 2 5 [expr {$riser - 0.45}] -3.45 [expr {$riser + 0.45}] -1.25
    rect metal5 [expr {$riser - 0.45}] -3.45 [expr {$riser + 0.45}] 3.45

    # tail switch and mirror above the n coupling device
    lassign [mos Ms$t sg13_lv_nmos $ucn 10 0.13 24 $up {source 2} {drain 2} {} 11.0] first last
    rect metal2 [expr {$first + 0.05}] 3.3 [expr {$last - 0.05}] 3.7
    set en [gate_out [expr {$first + 0.15}] [expr {$last - 0.15}] 10 [expr {$first - 0.6}] 11.0]
    drop en [expr {$first - 0.6}] $en metal2
    set umt [expr {$ucp - 8.0}]
    lassign [mos Mt$t sg13_lv_nmos $umt 5 0.5 36 $up {source 2} {drain 2} {} 21.3] first last
    rect metal2 [expr {$ucn - 6.2}] 16.25 [expr {$last - 0.2}] 18.55
    set vbn [gate_out [expr {$first + 0.15}] [expr {$last - 0.15}] 5 [expr {$last + 0.6}] 21.3]
    drop vbn [expr {$last + 0.6}] $vbn metal2
    drop vss [expr {$first + 1.0}] 25.2 metal2

    # tie the substrate above the mirror
    rect psd [expr {$first}] 26.6 [expr {$last}] 27.2
    rect psc [expr {$first + 0.2}] 26.75 [expr {$last - 0.2}] 27.05
    rect metal1 [expr {$first}] 26.65 [expr {$last}] 27.15
    rect via1 [expr {$first + 2.0}] 26.7 [expr {$first + 4.0}] 27.1
    rect metal2 [expr {$first + 1.9}] 24.5 [expr {$first + 4.1}] 27.2

    # series capacitors on islands of TopMetal1, reached by risers beside the p coupling device
    # The islands sit beyond the other tank's link and the own plate's tongue, and TopVia1 stays
    # off the MIM.
    set uriser [expr {$ucp + $couple / 2.0 + 1.1}]
    foreach {side sign} {p 1 n -1} {
        set sy $sign
        stack 3 5 [expr {$uriser - 0.8}] 0.2 [expr {$uriser + 0.8}] 19.0
        rect via5 [expr {$uriser - 0.75}] 17.15 [expr {$uriser + 0.75}] 18.95
        set ucs [expr {$uriser - 8.0}]
        mim Cs$t$side $ucs 19.4 12 12
        rect metal6 [expr {$ucs - 6.6}] 16.8 [expr {$uriser + 1.1}] 33.2
        stack 3 5 [expr {$ucs - 6.55}] 19.45 [expr {$ucs - 6.05}] 25.5
        rect metal2 [expr {$ucs - 6.55}] 24.0 [expr {$ucs - 6.05}] 25.5
        rect via2 [expr {$ucs - 6.5}] 24.1 [expr {$ucs - 6.1}] 25.4
        if {$sign < 0} { drop vss [expr {$ucs - 6.3}] 25.0 metal2 }
    }
    set sy 1

    # cross-coupled pair, ABBA along the row
    set plate [expr {$ucp + $couple / 2.0 + 4.0}]
    set u [expr {$plate + 1.0}]
    foreach {name sign} {a 1 a -1 b -1 b 1} {
        set center [expr {$u + $pair / 2.0}]
        if {$sign > 0} {
            mos Mx${t}p_$name sg13_lv_nmos $center 2 0.13 16 $down {drain 6} {gate 6} {{source 0.12 0.5}} 0.0 4.0
        } else {
            mos Mx${t}n_$name sg13_lv_nmos $center 2 0.13 16 $up {gate 6} {drain 6} {{source -0.5 -0.12}} 0.0 4.0
        }
        set u [expr {$u + $pair + 1.0}]
    }
    set end [expr {$u - 1.0}]

    # draw the series node bands over both coupling devices
    # The sTp band reaches past McTp over McTn only so that it faces the tail as the sTn band does.
    rect metal3 [expr {$ucn - $couple / 2.0}] 0.12 $end 0.5
    rect metal4 [expr {$ucn - $couple / 2.0}] 0.12 $end 0.5
    rect metal3 [expr {$ucn - $couple / 2.0}] -0.5 $end -0.12
    rect metal4 [expr {$ucn - $couple / 2.0}] -0.5 $end -0.12

    # varactors on one vctrl band, slice A gates into the plates, slice B gates onto their caps
    set start $u
    foreach {name length nf} {a 17.94 28 b 12.9 20} {
        foreach {side sign} {p 1 n -1} {
            set center [expr {$u + $length / 2.0}]
            set level [expr {$name eq "a" ? 6 : 5}]
            set tie 3.6
            if {$sign > 0} {
                mos V$t$name$side sg13_lv_nmos $center 1 0.25 $nf $up [list gate $level] {} {{all -0.35 0.35}} 0.0 $tie
            } else {
                mos V$t$name$side sg13_lv_nmos $center 1 0.25 $nf $down {} [list gate $level] {{all -0.35 0.35}} 0.0 $tie
            }
            if {$name eq "b"} {
                set sy $sign
                mim Cv$t$name$side $center 2.7 13 13
                set resistor [expr {$center - 7.6}]
                set top [res Rv$t$name$side $resistor 5.4 38.5]
                stack 2 5 [expr {$resistor - 0.3}] 2.7 [expr {$resistor + 0.3}] 3.3
                rect metal5 [expr {$resistor - 0.3}] 2.7 $center 3.3
                rect metal2 [expr {$resistor - 0.18}] 3.2 [expr {$resistor + 0.18}] 5.6
                drop vgv $resistor $top metal2
                set sy 1
            }
            set u [expr {$u + $length + 1.0}]
        }
    }
    rect metal3 $start -0.35 [expr {$u - 1.0}] 0.35
    rect metal4 $start -0.35 [expr {$u - 1.0}] 0.35
    set vctrl [expr {$start + 17.94 * 1.5 + 1.0}]
    rect metal3 [expr {$vctrl - 0.2}] 0.0 [expr {$vctrl + 0.2}] 3.0
    drop vctrl $vctrl 2.8 metal3

    # banks, the largest nearest the port
    set banks $u
    foreach bit {0 1 2 3} {
        set u [bank $t $bit [expr {$u + 0.4}]]
    }

    # fixed capacitor, top plate on the p plate, bottom plate brought to the n plate
    # The n plate reaches up under CfI so that the bottom plate's Metal5 path stays short.
    set center [expr {$u + 1.0 + 7.775}]
    mim Cf$t $center 3.2 14.35 13.35
    rect metal5 [expr {$center - 7.775}] -12.5 [expr {$center + 7.775}] 3.8
    rect metal6 [expr {$center - 7.775}] -12.5 [expr {$center + 8.775}] 1.66
    rect via5 [expr {$center - 7.5}] -12.05 [expr {$center + 7.5}] 1.25
    set edge [expr {$center + 7.775 + 1.0}]

    # plates, a strip over the pairs and varactors and a spine over the capacitors
    # A TopMetal1 edge costs a tank node as much as 7 um2 of plate, so each plate is one solid
    # shape sized to the current it carries: taller nearest the coil port, where all of it flows.
    foreach {side sign} {p 1 n -1} {
        set sy $sign
        rect metal6 $plate 1.0 $banks 9.0
        rect metal6 [expr {$plate + 38.84}] 1.0 $banks 13.0
        rect metal6 [expr {$banks - 27.8}] 3.3 $edge 11.8
        rect metal6 [expr {$banks + 29.4}] 3.3 $edge 18.15
        set sy 1
    }

    # add balancing fingers to the p plate over the pairs
    # CfI's Metal5 bottom plate and the in tongue leave the n nodes heavier than the p nodes.
    foreach offset {10.0 26.0} {
        rect metal6 [expr {$plate + $offset}] 8.0 [expr {$plate + $offset + 2.0}] 24.0
    }
    return [list $plate $edge]
}

# halves: I on the left, Q its mirror image on the right
set sx -1
lassign [half I] plate edge
set sx 1
half Q
set sy 1

# links from each tank to the other tank's coupling gates, on thick metal
# The I nodes reach the Q coupling devices on TopMetal1 tongues and the Q nodes reach the I
# coupling devices on TopMetal2, so no two links cross on one layer. The links are balanced by
# load, not shape: each tongue ends in a pad under the other tank's strap, each Q plate copies
# the I tongue beside its Cs island, and the in tongue, 26 um longer than ip's, is narrower.
set couple 24.78
set ucn [expr {5.5 + $couple / 2.0}]
set ucp [expr {$ucn + $couple + 1.5}]
foreach {sign tongue landing} [list 1 $ucn $ucp -1 $ucp $ucn] {
    set sy $sign
    rect metal6 [expr {-$plate - 3.0}] 3.0 [expr {-$plate}] 15.0
    set inner [expr {$sign > 0 ? 12.0 : 13.3}]
    set stub [expr {$sign > 0 ? 8.0 : 4.0}]
    rect metal6 [expr {-$plate}] $inner [expr {$tongue + 2.0}] 15.0
    rect metal6 $plate 3.0 [expr {$plate + 10.0}] 9.2
    rect metal6 [expr {$tongue - 2.0}] -5.2 [expr {$tongue + 2.0}] 15.0
    rect metal6 [expr {$tongue - 3.5}] -8.6 [expr {$tongue + 3.5}] -5.2
    rect metal6 $plate 3.0 [expr {$plate + 3.0}] 15.0
    rect metal6 [expr {$tongue + $stub}] 12.0 $plate 15.0
    rect metal7 [expr {-$landing - 2.0}] 5.6 [expr {$plate + 10.0}] 8.6
    rect metal7 [expr {-$landing - 2.0}] 1.0 [expr {-$landing + 2.0}] 8.6
    rect via6 [expr {-$landing - 1.95}] 1.05 [expr {-$landing + 1.95}] 3.65
    rect via6 [expr {$plate + 0.5}] 5.65 [expr {$plate + 9.9}] 8.55
}
set sy 1

# bank inverters below the I coupling devices, gates joined between the rows
set sx 1
set sy 1
foreach bit {0 1 2 3} {
    set u [expr {-9.0 - 4.0 * $bit}]
    place $u [expr {-7.0 - 0.095}] 0.81 1.05
    magic::gencell sg13g2::sg13_lv_nmos Mbn$bit w 0.5 l 0.13 nf 1 guard 0 conn_gates 1 topc 0 botc 1 viagate 0 full_metal 1
    box [snap [expr {$u - 0.715}]]um [snap [expr {-10.0 + 0.095 - 0.905}]]um [snap [expr {$u - 0.715}]]um [snap [expr {-10.0 + 0.095 - 0.905}]]um
    magic::gencell sg13g2::sg13_lv_pmos Mbp$bit w 1 l 0.13 nf 1 guard 0 conn_gates 1 topc 1 botc 0 viagate 0 full_metal 1
    rect metal1 [expr {$u - 0.1}] -9.36 [expr {$u + 0.1}] -7.39
    rect metal1 [expr {$u - 0.1}] -8.5 [expr {$u + 1.2}] -8.3
    rect metal1 [expr {$u + 0.8}] -8.6 [expr {$u + 1.2}] -8.2
    rect via1 [expr {$u + 0.9}] -8.5 [expr {$u + 1.1}] -8.3
    rect metal2 [expr {$u + 0.8}] -8.6 [expr {$u + 1.2}] -8.2
    rect via2 [expr {$u + 0.85}] -8.55 [expr {$u + 1.15}] -8.25
    drop b$bit [expr {$u + 1.0}] -8.4 metal3
    rect metal2 [expr {$u - 0.355}] -10.4 [expr {$u - 0.155}] -6.9
    drop bb$bit [expr {$u - 0.255}] -10.3 metal2
    rect metal2 [expr {$u + 0.155}] -7.1 [expr {$u + 0.355}] -6.2
    rect metal3 [expr {$u + 0.105}] -6.65 [expr {$u + 0.405}] -6.25
    rect via2 [expr {$u + 0.155}] -6.6 [expr {$u + 0.355}] -6.3
    drop vss [expr {$u + 0.255}] -6.45 metal3
    drop vdd [expr {$u + 0.255}] -10.0 metal2
}
rect nwell -23.5 -12.6 -7.0 -9.0
rect nsd -23.2 -12.2 -7.3 -11.6
rect nsc -23.0 -12.05 -7.5 -11.75
rect metal1 -23.1 -12.15 -7.4 -11.65
foreach bit {0 1 2 3} {
    set u [expr {-9.0 - 4.0 * $bit + 0.255}]
    rect via1 [expr {$u - 0.1}] -12.0 [expr {$u + 0.1}] -11.8
}

# varactor bias ladder below the Q coupling devices
set top -6.0
res Rl1 8.0 [expr {$top - 10.56}] 10
res Rl2 9.5 [expr {$top - 28.06}] 27.5
rect metal2 7.82 [expr {$top - 0.2}] 11.2 [expr {$top + 0.2}]
drop vgv 11.0 $top metal2
drop vdd 8.0 [expr {$top - 10.56}] metal2
drop vss 9.5 [expr {$top - 28.06}] metal2

# DC channels above and below, one Metal4 track a net, joined by a bundle at the centre
set nets {vss vgv b0 b1 b2 b3 bb0 bb1 bb2 bb3 en vbn vdd vctrl}
set span [expr {$edge + 0.5}]
proc track {net side} {
    global nets
    return [expr {$side * (47.0 + 0.8 * [lsearch $nets $net])}]
}
foreach net $nets {
    set index [lsearch $nets $net]
    set x [expr {($index - 6.5) * 0.7}]
    foreach side {1 -1} {
        set y [track $net $side]
        box [snap -$span]um [snap [expr {$y - 0.2}]]um [snap $span]um [snap [expr {$y + 0.2}]]um
        paint metal4
        box [snap [expr {$x - 0.15}]]um [snap [expr {$y - 0.15}]]um [snap [expr {$x + 0.15}]]um [snap [expr {$y + 0.15}]]um
        paint via3
    }
    box [snap [expr {$x - 0.15}]]um [snap [track $net -1]]um [snap [expr {$x + 0.15}]]um [snap [track $net 1]]um
    paint metal3
}
foreach item $drops {
    lassign $item net x y layer
    set end [track $net [expr {$y > 0 ? 1 : -1}]]
    box [snap [expr {$x - 0.15}]]um [snap [expr {min($y, $end)}]]um [snap [expr {$x + 0.15}]]um [snap [expr {max($y, $end)}]]um
    paint $layer
    box [snap [expr {$x - 0.15}]]um [snap [expr {$end - 0.15}]]um [snap [expr {$x + 0.15}]]um [snap [expr {$end + 0.15}]]um
    if {$layer eq "metal2"} {
        paint via2
        box [snap [expr {$x - 0.2}]]um [snap [expr {$end - 0.2}]]um [snap [expr {$x + 0.2}]]um [snap [expr {$end + 0.2}]]um
        paint metal3
        box [snap [expr {$x - 0.15}]]um [snap [expr {$end - 0.15}]]um [snap [expr {$x + 0.15}]]um [snap [expr {$end + 0.15}]]um
    }
    paint via3
}

# label the ports, the coil ports on the plates' outer edges
set ports {ip in qp qn vctrl b0 b1 b2 b3 en vbn vdd vss}
set number 1
foreach net $ports {
    switch $net {
        ip { set x [expr {-$edge + 1.0}]; set y 7.5; set layer metal6 }
        in { set x [expr {-$edge + 1.0}]; set y -7.5; set layer metal6 }
        qp { set x [expr {$edge - 1.0}]; set y 7.5; set layer metal6 }
        qn { set x [expr {$edge - 1.0}]; set y -7.5; set layer metal6 }
        default { set x [expr {-$edge + 0.5}]; set y [track $net 1]; set layer metal4 }
    }
    box [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
    label $net c $layer
    port make $number
    incr number
}

# report the area
select top cell
lassign [box values] bx1 by1 bx2 by2
puts [format "qvco area: %.1f um x %.1f um = %.0f um2" [expr {$bx2 - $bx1}] [expr {$by2 - $by1}] \
    [expr {($bx2 - $bx1) * ($by2 - $by1)}]]

# extract the core for the netlist that the benches simulate
# The extraction must come before the GDS, because Magic drops the rppd devices from an
# extraction made after a GDS write.
extract all
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice format ngspice
ext2spice -o $::env(QVCO_EXTRACT)
gds write $::env(QVCO_OUT)
quit -noprompt
