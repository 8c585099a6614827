# Quadrature core layout

# The floorplan is two rows around one routing channel. Transistors sit below the channel with
# their exits on Metal4, capacitors and resistors above it with their exits on Metal2, and every
# net runs as one Metal3 track in the channel. The I half is on the left and the Q half is its
# mirror image on the right, so both tanks see the same devices at the same distances.

set out $::env(QVCO_OUT)
set grid 0.005
set pitch 0.8
set pad 0.2

proc snap {value} {
    global grid
    return [expr {round($value / $grid) * $grid}]
}

# Device procedures draw in their own frame: x from the device's origin, mirrored when the
# direction is -1.
set frame {0.0 1}
proc fx {x} {
    global frame
    lassign $frame origin direction
    return [expr {$origin + $direction * $x}]
}

proc rect {layer x1 y1 x2 y2} {
    set a [fx $x1]
    set b [fx $x2]
    box [snap [expr {min($a, $b)}]]um [snap $y1]um [snap [expr {max($a, $b)}]]um [snap $y2]um
    paint $layer
}

# place a generated device whose own cell is width wide at local x
proc place {x y width} {
    global frame
    set a [fx $x]
    set b [fx [expr {$x + $width}]]
    set left [snap [expr {min($a, $b)}]]
    box ${left}um [snap $y]um ${left}um [snap $y]um
}

proc via {layer x y} {
    global pad
    rect $layer [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
}

# record an exit: net, x, terminal y, layer of the vertical
set exits {}
proc exit_to {net x y layer} {
    global exits
    lappend exits [list $net [snap [fx $x]] [snap $y] $layer]
}

load qvco -silent
box 0 0 0 0

# draw one MOS with drain and source combs on Metal2 and exits on Metal4
# The generator draws the fingers unconnected, so the combs join them. The gate leaves at the
# frame's start, away from the centre. The footprint width is returned.
proc mos {name type origin direction ytop wf l nf drain gate source} {
    global frame
    set frame [list $origin $direction]
    set x 0.0
    set pmos [expr {$type eq "sg13_lv_pmos"}]
    set p [expr {0.38 + $l}]
    set height [expr {$wf + 1.05}]
    set y [expr {$ytop - $height}]
    place $x $y [expr {$pmos ? 1.43 : $nf * $p + 0.3}]
    magic::gencell sg13g2::$type $name w $wf l $l nf $nf guard 0 conn_gates 1 \
        topc 1 botc 0 viagate 0 full_metal 1
    set ox [expr {$pmos ? $x + 0.31 : $x}]
    set oy [expr {$pmos ? $y + 0.13 : $y}]

    set xs [expr {$ox + 0.15 + $p}]
    set xlast [expr {$ox + 0.15 + $nf * $p}]
    set xd [expr {$ox + 0.15 + 2 * ($nf / 2) * $p}]
    if {$xd < $xs + 0.9} { set xd [expr {$xs + 0.9}] }

    # drain comb above the fingers, source comb below
    for {set k 0} {$k <= $nf} {incr k} {
        set xc [expr {$ox + 0.15 + $k * $p}]
        if {$k % 2 == 0} {
            rect metal2 [expr {$xc - 0.1}] [expr {$oy + $wf}] [expr {$xc + 0.1}] [expr {$oy + $wf + 1.05}]
        } else {
            rect metal2 [expr {$xc - 0.1}] [expr {$oy - 0.7}] [expr {$xc + 0.1}] [expr {$oy + 0.3}]
        }
    }
    rect metal2 [expr {$ox + 0.05}] [expr {$oy + $wf + 0.7}] [expr {$xd + 0.2}] [expr {$oy + $wf + 1.1}]
    rect metal2 [expr {$xs - 0.2}] [expr {$oy - 0.7}] [expr {max($xs + 0.2, $xlast - $p + 0.1)}] [expr {$oy - 0.3}]

    # gate strip out to the frame's start
    set xg [expr {$ox - 0.8}]
    set yg [expr {$oy + $wf + 0.4}]
    rect metal1 [expr {$xg - 0.2}] [expr {$oy + $wf + 0.32}] [expr {$ox + 0.3}] [expr {$oy + $wf + 0.48}]
    foreach layer {via1 via2 via3} { via $layer $xg $yg }
    foreach layer {via2 via3} { via $layer $xd [expr {$oy + $wf + 0.9}] }
    foreach layer {via2 via3} { via $layer $xs [expr {$oy - 0.5}] }
    exit_to $gate $xg $yg metal4
    exit_to $drain $xd [expr {$oy + $wf + 0.9}] metal4
    exit_to $source $xs [expr {$oy - 0.5}] metal4

    # tie the well of a PMOS to its source
    if {$pmos} {
        rect nwell [expr {$x}] [expr {$y - 1.6}] [expr {$x + 1.43}] [expr {$y + 0.5}]
        rect nsd [expr {$xs - 0.22}] [expr {$y - 1.27}] [expr {$xs + 0.22}] [expr {$y - 0.83}]
        rect nsc [expr {$xs - 0.15}] [expr {$y - 1.2}] [expr {$xs + 0.15}] [expr {$y - 0.9}]
        rect metal1 [expr {$xs - 0.2}] [expr {$y - 1.25}] [expr {$xs + 0.2}] [expr {$y - 0.85}]
        via via1 $xs [expr {$y - 1.05}]
        rect metal2 [expr {$xs - 0.1}] [expr {$y - 1.25}] [expr {$xs + 0.1}] [expr {$oy - 0.4}]
    }
    set frame {0.0 1}
    return [expr {max($xd + 0.6, $xlast + 0.3) - $x + 1.4}]
}

# draw one MIM capacitor above the channel with both plates brought down to Metal2
# The top plate leaves on TopMetal1 below the capacitor, because TopVia1 must not sit on the MIM.
proc mim {name origin direction ybottom w l top bottom} {
    global frame
    set frame [list $origin $direction]
    set x 0.0
    set y [expr {$ybottom + 4.0}]
    place $x $y [expr {$w + 1.2}]
    magic::gencell sg13g2::cap_cmim $name w $w l $l lmax 40
    set xt [expr {$x + [mim_top $w]}]
    set xb [expr {$x + 0.5}]

    # top plate
    rect metal6 [expr {$xt - 0.82}] [expr {$y - 3.7}] [expr {$xt + 0.82}] [expr {$y + 1.0 + 1.64}]
    rect via5 [expr {$xt - 0.31}] [expr {$y - 3.19}] [expr {$xt + 0.31}] [expr {$y - 2.57}]
    foreach layer {via4 via3 via2} { via $layer $xt [expr {$y - 2.88}] }
    exit_to $top $xt [expr {$y - 2.88}] metal2

    # bottom plate
    rect metal5 [expr {$xb - 0.3}] [expr {$y - 1.2}] [expr {$xb + 0.3}] [expr {$y + 0.1}]
    foreach layer {via4 via3 via2} { via $layer $xb [expr {$y - 0.8}] }
    exit_to $bottom $xb [expr {$y - 0.8}] metal2
    set frame {0.0 1}
    return [mim_width $w]
}

proc mim_top {w} { return [expr {max(0.9 + $w / 2.0, 2.4)}] }
proc mim_width {w} { return [expr {max($w + 1.2, [mim_top $w] + 0.82) + 1.0}] }

# draw one rppd bar above the channel with both ends brought down on Metal2
proc res {name origin direction ybottom l first second} {
    global frame
    set frame [list $origin $direction]
    set x 0.0
    set y [expr {$ybottom + 1.0}]
    place $x $y 0.5
    magic::gencell sg13g2::rppd $name w 0.5 l $l bar 0 guard 0
    exit_to $first [expr {$x + 0.25}] [expr {$y + 0.19}] metal2
    set xr [expr {$x + 1.25}]
    set yr [expr {$y + $l + 0.67}]
    rect metal2 [expr {$x + 0.07}] [expr {$y + $l + 0.485}] [expr {$xr + 0.2}] [expr {$y + $l + 0.855}]
    exit_to $second $xr $yr metal2
    set frame {0.0 1}
    return 2.2
}

# transistor row, I half from the left edge to the centre
# The tail devices, which carry no tank wiring, sit at the outer end, and the varactors sit next to
# the bias ladder at the centre. Each pair and its coupling devices are split in two and placed
# ABBA, so the p and n sides of a tank share one centroid.
proc half_mos {t} {
    set q [expr {$t eq "Q"}]
    set cp [expr {$q ? "in" : "qp"}]
    set cn [expr {$q ? "ip" : "qn"}]
    set tp [string tolower $t]p
    set tn [string tolower $t]n
    return [list \
        [list Ms$t sg13_lv_nmos 10 0.13 24 tail$t en td$t] \
        [list Mt$t sg13_lv_nmos 5 0.5 36 td$t vbn vss] \
        [list Mc${t}p_a sg13_lv_nmos 2 0.13 24 s${t}p $cp tail$t] \
        [list Mx${t}p_a sg13_lv_nmos 2 0.13 16 $tp $tn s${t}p] \
        [list Mx${t}n_a sg13_lv_nmos 2 0.13 16 $tn $tp s${t}n] \
        [list Mc${t}n_a sg13_lv_nmos 2 0.13 24 s${t}n $cn tail$t] \
        [list Mc${t}n_b sg13_lv_nmos 2 0.13 24 s${t}n $cn tail$t] \
        [list Mx${t}n_b sg13_lv_nmos 2 0.13 16 $tn $tp s${t}n] \
        [list Mx${t}p_b sg13_lv_nmos 2 0.13 16 $tp $tn s${t}p] \
        [list Mc${t}p_b sg13_lv_nmos 2 0.13 24 s${t}p $cp tail$t] \
        [list Msw${t}3 sg13_lv_nmos 2 0.13 16 x${t}3p b3 x${t}3n] \
        [list Mpd${t}3p sg13_lv_nmos 0.5 0.13 1 x${t}3p b3 vss] \
        [list Mpd${t}3n sg13_lv_nmos 0.5 0.13 1 x${t}3n b3 vss] \
        [list Msw${t}2 sg13_lv_nmos 2 0.13 8 x${t}2p b2 x${t}2n] \
        [list Mpd${t}2p sg13_lv_nmos 0.5 0.13 1 x${t}2p b2 vss] \
        [list Mpd${t}2n sg13_lv_nmos 0.5 0.13 1 x${t}2n b2 vss] \
        [list Msw${t}1 sg13_lv_nmos 2 0.13 4 x${t}1p b1 x${t}1n] \
        [list Mpd${t}1p sg13_lv_nmos 0.5 0.13 1 x${t}1p b1 vss] \
        [list Mpd${t}1n sg13_lv_nmos 0.5 0.13 1 x${t}1n b1 vss] \
        [list Msw${t}0 sg13_lv_nmos 2 0.13 2 x${t}0p b0 x${t}0n] \
        [list Mpd${t}0p sg13_lv_nmos 0.5 0.13 1 x${t}0p b0 vss] \
        [list Mpd${t}0n sg13_lv_nmos 0.5 0.13 1 x${t}0n b0 vss] \
        [list V${t}ap sg13_lv_nmos 1 0.25 28 vctrl $tp vctrl] \
        [list V${t}an sg13_lv_nmos 1 0.25 28 vctrl $tn vctrl] \
        [list V${t}bp sg13_lv_nmos 1 0.25 20 vctrl g${t}bp vctrl] \
        [list V${t}bn sg13_lv_nmos 1 0.25 20 vctrl g${t}bn vctrl]]
}

# capacitor and resistor row, I half from the left edge to the centre
proc half_passive {t} {
    set tp [string tolower $t]p
    set tn [string tolower $t]n
    set rows [list \
        [list mim Cs${t}p 12 12 s${t}p vss] \
        [list mim Cf$t 14.35 14.35 $tp $tn] \
        [list mim Cs${t}n 12 12 s${t}n vss]]
    foreach bit {3 2 1 0} {
        set l [expr {4.5 * (1 << $bit)}]
        lappend rows [list mim Cb${t}${bit}p 4.5 $l $tp x${t}${bit}p] \
            [list res Rb${t}${bit}p 40 x${t}${bit}p bb$bit] \
            [list res Rb${t}${bit}n 40 x${t}${bit}n bb$bit] \
            [list mim Cb${t}${bit}n 4.5 $l $tn x${t}${bit}n]
    }
    lappend rows [list mim Cv${t}bp 13 13 $tp g${t}bp] \
        [list res Rv${t}bp 38.5 g${t}bp vgv] \
        [list res Rv${t}bn 38.5 g${t}bn vgv] \
        [list mim Cv${t}bn 13 13 $tn g${t}bn]
    return $rows
}

# shared bank inverters and varactor bias at the centre
set centre_mos {}
set centre_passive {}
foreach bit {0 1 2 3} {
    lappend centre_mos [list Mbn$bit sg13_lv_nmos 0.5 0.13 1 bb$bit b$bit vss] \
        [list Mbp$bit sg13_lv_pmos 1 0.13 1 bb$bit b$bit vdd]
}
lappend centre_passive [list res Rl1 10 vdd vgv] [list res Rl2 27.5 vgv vss]

# channel tracks, the mirrored nets side by side
# The four tank nodes are equivalent in a quadrature oscillator, so each tank track has one tank
# neighbour and one vss track, and all of them run from edge to edge. The vss track between the
# tanks keeps them from coupling except through the devices, and the outer two (shields) keep the
# tanks off vctrl and the bias. Two empty tracks on each side of a tank track take its coupling
# along the 570 um of track from 71 to 23 fF.
set nets {en tdI vbn tdQ tailI tailQ sIp sQp sIn sQn vdd shield1 {} {} ip {} {} in {} {} vss {} {} qn {} {} qp {} {} shield2 vctrl vgv gIbp gQbp gIbn gQbn}
foreach bit {0 1 2 3} { lappend nets b$bit bb$bit }
foreach bit {0 1 2 3} { lappend nets xI${bit}p xQ${bit}p xI${bit}n xQ${bit}n }
set ychannel 0.0
set track [dict create]
set index 0
foreach net $nets {
    dict set track $net [expr {$ychannel + 0.6 + $index * $pitch}]
    incr index
}
set ytop [expr {$ychannel + 0.6 + $index * $pitch + 0.2}]

# place the transistor row, tops aligned below the channel
# The Q half is drawn mirrored from the right edge, so that it is the I half's mirror image about
# the centre.
proc place_row {devices origin direction} {
    global ychannel ybottom
    set x $origin
    foreach device $devices {
        lassign $device name type wf l nf drain gate source
        set width [mos $name $type $x $direction [expr {$ychannel - 0.3}] $wf $l $nf $drain $gate $source]
        set ybottom [expr {min($ybottom, $ychannel - 0.3 - $wf - 2.0)}]
        set x [expr {$x + $direction * $width}]
    }
    return [expr {abs($x - $origin)}]
}
set ybottom 0.0
set half [place_row [half_mos I] 2.0 1]
set centre [place_row $centre_mos [expr {3.0 + $half}] 1]
place_row [half_mos Q] [expr {2.0 + 2 * $half + $centre}] -1
set xmos [expr {4.0 + 2 * $half + $centre}]

# place the passive row above the channel, centred on the transistor row
proc place_passive {devices origin direction} {
    global ytop
    set x $origin
    foreach device $devices {
        lassign $device kind name
        if {$kind eq "mim"} {
            lassign $device kind name w l top bottom
            set width [mim $name $x $direction $ytop $w $l $top $bottom]
        } else {
            lassign $device kind name l first second
            set width [res $name $x $direction $ytop $l $first $second]
        }
        set x [expr {$x + $direction * $width}]
    }
    return [expr {abs($x - $origin)}]
}
proc passive_width {devices} {
    set total 0.0
    foreach device $devices {
        lassign $device kind name w
        set total [expr {$total + ($kind eq "mim" ? [mim_width $w] : 2.2)}]
    }
    return $total
}
set half [passive_width [half_passive I]]
set centre [passive_width $centre_passive]
set start [expr {($xmos - 2 * $half - $centre) / 2.0}]
place_passive [half_passive I] $start 1
place_passive $centre_passive [expr {$start + $half}] 1
place_passive [half_passive Q] [expr {$start + 2 * $half + $centre}] -1

# tie the substrate under the transistor row to vss at both ends, and the shields with it
set ytap [expr {$ybottom - 0.4}]
rect psd 0.0 [expr {$ytap - 0.27}] $xmos [expr {$ytap + 0.27}]
rect psc 0.1 [expr {$ytap - 0.15}] [expr {$xmos - 0.1}] [expr {$ytap + 0.15}]
rect metal1 0.0 [expr {$ytap - 0.25}] $xmos [expr {$ytap + 0.25}]
foreach xend [list 0.5 [expr {$xmos - 0.5}]] {
    foreach layer {via1 via2 via3} { via $layer $xend $ytap }
    foreach net {vss shield1 shield2} { exit_to $net $xend $ytap metal4 }
}

# draw the verticals and the tracks
set span [dict create]
foreach item $exits {
    lassign $item net xe ye layer
    set yt [dict get $track $net]
    set low [expr {min($ye, $yt)}]
    set high [expr {max($ye, $yt)}]
    rect $layer [expr {$xe - 0.15}] $low [expr {$xe + 0.15}] $high
    if {[dict exists $span $net]} {
        lassign [dict get $span $net] left right
        dict set span $net [list [expr {min($left, $xe)}] [expr {max($right, $xe)}]]
    } else {
        dict set span $net [list $xe $xe]
    }
}

# run the tank tracks and the vss tracks from edge to edge
# Every tank node then carries the same length of track, and the coil ports sit at the cell's edges,
# the I coil on the left and the Q coil on the right.
select top cell
lassign [box values] bx1 by1 bx2 by2
set bx1 [expr {$bx1 - 1.0}]
set bx2 [expr {$bx2 + 1.0}]
foreach net {ip in qp qn vss shield1 shield2} { dict set span $net [list $bx1 $bx2] }

foreach net $nets {
    if {$net eq ""} continue
    lassign [dict get $span $net] left right
    set yt [dict get $track $net]
    set left [expr {$left == $bx1 ? $left : $left - 0.2}]
    set right [expr {$right == $bx2 ? $right : $right + 0.2}]
    rect metal3 $left [expr {$yt - $pad}] $right [expr {$yt + $pad}]
}
foreach item $exits {
    lassign $item net xe ye layer
    set yt [dict get $track $net]
    via [expr {$layer eq "metal4" ? "via3" : "via2"}] $xe $yt
}

# label the ports on their tracks
set ports {ip in qp qn vctrl b0 b1 b2 b3 en vbn vdd vss}
set number 1
foreach net $ports {
    lassign [dict get $span $net] left right
    set yt [dict get $track $net]
    set xl [expr {$net in {qp qn} ? $right - 0.3 : $left + 0.3}]
    box [snap [expr {$xl - 0.1}]]um [snap [expr {$yt - 0.1}]]um [snap [expr {$xl + 0.1}]]um [snap [expr {$yt + 0.1}]]um
    label $net c metal3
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
gds write $out
quit -noprompt
