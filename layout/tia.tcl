# Crovane TIA layout

proc draw_crovane_tia {} {
    set nmos sg13_hv_nmos
    set pmos sg13_hv_pmos
    set unit {w 2 l 2 nf 1}
    set pair {w 10 l 1 nf 1}
    set load {w 2 l 1 nf 1}

    # Feedback devices: the 50 kOhm bound as eight series segments, the triode in a VTIA well
    set segments 8
    set rf [place xrf rppd [list w 0.5 l 12 nx $segments guard 0 bar 0] 0 3]
    set mf [place xmf $pmos {w 10 l 2 nf 2 guard 1} [expr {[lindex $rf 2] + 2.5}] 3]

    # Trunks between the feedback devices and the amplifier
    set xin [expr {[lindex $mf 2] + 1}]
    set xfb [expr {$xin + 2.5}]
    set xvss [expr {$xfb + 2}]
    set left [expr {$xvss + 1.5}]

    # NMOS mirror: dummy, three tail units, bias diode, three tail units, dummy
    set x $left
    foreach {name fingers} {xdm1 1 xm5a 3 xm0 1 xm5b 3 xdm2 1} {
        set b [place $name $nmos [dict replace $unit nf $fingers] $x 1.8]
        set x [expr {[lindex $b 2] + 1}]
    }
    set right [expr {$x - 1}]
    set middle [expr {($left + $right) / 2.0}]

    # Input pair, A B B A between dummies
    set x [expr {$middle - (6 * [lindex [measure $nmos $pair] 0] + 5) / 2.0}]
    foreach name {xdi1 xm1a xm2a xm2b xm1b xdi2} {
        set b [place $name $nmos $pair $x 6.2]
        set x [expr {[lindex $b 2] + 1}]
    }

    # PMOS mirror, A B B A between dummies
    set x [expr {$middle - (6 * [lindex [measure $pmos $load] 0] + 5 * 0.3) / 2.0}]
    foreach name {xdp1 xm3a xm4a xm4b xm3b xdp2} {
        set b [place $name $pmos $load $x 22]
        set x [expr {[lindex $b 2] + 0.3}]
    }

    # Strips, gates and centre line of each row
    foreach name {xdm1 xm5a xm0 xm5b xdm2 xdi1 xm1a xm2a xm2b xm1b xdi2 xdp1 xm3a xm4a xm4b xm3b xdp2 xmf} {
        set s($name) [strips $name]
        lassign [gates $name] g($name) top($name) bottom($name)
    }
    set mirror [expr {($top(xm0) + $bottom(xm0)) / 2.0}]
    set input [expr {($top(xm1a) + $bottom(xm1a)) / 2.0}]
    set upper [expr {($top(xm3a) + $bottom(xm3a)) / 2.0}]
    set triode [expr {($top(xmf) + $bottom(xmf)) / 2.0}]

    # Output stage, centred on the OUT trunk: xm7's gates on the bias row, xm6's on the n2 row.
    # xm6 has eight fingers, so the well stays low.
    set ibias $top(xm0)
    set n2 [expr {$upper + 0.45}]
    place xm7 $nmos {w 12.5 l 2 nf 4} [expr {$right + 2}] 0
    nudge xm7 0 [expr {$ibias - [lindex [gates xm7] 2]}]
    set xout [lindex [strips xm7] 2]
    place xm6 $pmos {w 7.5 l 0.5 nf 8} $xout 20
    nudge xm6 [expr {$xout - [lindex [strips xm6] 4]}] [expr {$n2 - [lindex [gates xm6] 2]}]
    foreach name {xm7 xm6} {
        set s($name) [strips $name]
        lassign [gates $name] g($name) top($name) bottom($name)
        set centre($name) [expr {($top($name) + $bottom($name)) / 2.0}]
    }

    # Miller resistor, its n2 end on the n2 row
    set xvss2 [expr {[lindex [bounds xm7] 2] + 1}]
    place xrc rppd {w 1 l 22 nx 1 guard 0 bar 0} [expr {$xvss2 + 1.5}] 0
    nudge xrc 0 [expr {$n2 - [lindex [terminal xrc R1] 1]}]
    set xrc [lindex [terminal xrc R1] 0]
    set nc [lindex [terminal xrc R2] 1]

    # Substrate ties below and above the NMOS rows, the VDD well with a tie along each edge
    set end [expr {$xvss2 + 0.5}]
    tie p [expr {$xvss - 0.5}] 0 $end 0.6
    tie p [expr {$xvss - 0.5}] 17.9 $end 18.5
    set wellleft [expr {[lindex [bounds xdp1] 0] - 1.5}]
    set wellright [expr {[lindex [bounds xm6] 2] + 0.5}]
    set welltop [expr {[lindex [bounds xm6] 3] + 1.8}]
    paint_box nwell $wellleft 19.6 $wellright $welltop
    tie n [expr {$wellleft + 0.7}] 20.3 [expr {$wellright - 0.7}] 20.9
    tie n [expr {$wellleft + 0.7}] [expr {$welltop - 1.3}] [expr {$wellright - 0.7}] [expr {$welltop - 0.7}]
    set vddtop [expr {$welltop - 1.0}]

    # Diodes and dummies
    foreach name {xm0 xm3a xm3b} { strap $name 0 }
    foreach name {xdm1 xdm2 xdi1 xdi2 xdp1 xdp2} { strap $name {0 1} }

    # VSS: ties, the mirror and dummy sources, xm7 sources
    set vss [expr {$mirror - 0.45}]
    set dummies [expr {$input + 3}]
    set sink [expr {$centre(xm7) - 2}]
    set sources [concat [lindex $s(xdm1) 0] [odds $s(xm5a)] [odds $s(xm0)] [odds $s(xm5b)] [lindex $s(xdm2) 1]]
    set ends [list [lindex $s(xdi1) 0] [lindex $s(xdi2) 1]]
    across $vss $xvss $sources
    across $dummies $xvss $ends
    across $sink [odds $s(xm7)] $xvss2
    foreach x $sources { via $x $vss 2 3 }
    foreach x $ends { via $x $dummies 2 3 }
    foreach x [odds $s(xm7)] { via $x $sink 2 3 }
    foreach x [list $xvss $xvss2] {
        along $x 0.3 18.2
        via $x 0.3 1 4
        via $x 18.2 1 4
    }
    via $xvss $vss 3 4
    via $xvss $dummies 3 4
    via $xvss2 $sink 3 4

    # IBIAS: the mirror's gates, its diode and xm7's gates
    set biased [concat $g(xm5a) $g(xm0) $g(xm5b) $g(xm7)]
    across $ibias [expr {$left - 0.5}] $biased
    foreach x $biased { via $x $ibias 2 3 0.26 }

    # Tail
    set tail [expr {$mirror + 0.45}]
    set sunk [expr {$input - 3}]
    set drains [concat [evens $s(xm5a)] [evens $s(xm5b)]]
    set pairs [list [lindex $s(xm1a) 1] [lindex $s(xm2a) 1] [lindex $s(xm2b) 1] [lindex $s(xm1b) 1]]
    set xtail [lindex $s(xm2a) 1]
    across $tail $drains
    across $sunk $pairs
    foreach x $drains { via $x $tail 2 3 }
    foreach x $pairs { via $x $sunk 2 3 }
    along $xtail $tail $sunk
    via $xtail $tail 3 4
    via $xtail $sunk 3 4

    # n1: pair drains A up to the PMOS gates
    set n1 [expr {$input - 1}]
    set xn1 [lindex $s(xm1a) 0]
    set loads [concat $g(xm3a) $g(xm4a) $g(xm4b) $g(xm3b)]
    across $n1 $xn1 [lindex $s(xm1b) 0]
    foreach x [list $xn1 [lindex $s(xm1b) 0]] { via $x $n1 2 3 }
    across $top(xm3a) $loads
    foreach x $loads { via $x $top(xm3a) 2 3 0.26 }
    along $xn1 $n1 $top(xm3a)
    via $xn1 $n1 3 4
    via $xn1 $top(xm3a) 3 4

    # n2: pair drains B, xm4 drains, xm6 gates, the Miller resistor
    set lower [expr {$input + 1}]
    set xn2 [lindex $s(xm2b) 0]
    set loaded [list [lindex $s(xm4a) 0] [lindex $s(xm4b) 0]]
    across $lower [lindex $s(xm2a) 0] $xn2
    foreach x [list [lindex $s(xm2a) 0] $xn2] { via $x $lower 2 3 }
    across $n2 $loaded $g(xm6) $xrc
    foreach x $loaded { via $x $n2 2 3 }
    via $xrc $n2 2 3
    along $xn2 $lower $n2
    via $xn2 $lower 3 4
    via $xn2 $n2 3 4

    # A 0.5 um finger's gate pads are under the Metal2 minimum area, so each is lengthened outward
    foreach x $g(xm6) {
        via $x $n2 2 3 0.26
        paint_box m2 [expr {$x - 0.14}] [expr {$bottom(xm6) - 0.395}] [expr {$x + 0.14}] [expr {$bottom(xm6) + 0.145}]
        paint_box m2 [expr {$x - 0.14}] [expr {$top(xm6) - 0.145}] [expr {$x + 0.14}] [expr {$top(xm6) + 0.395}]
    }

    # VDD: ties, the PMOS mirror sources and dummies, xm6 sources
    set xvdd [expr {$wellleft + 1.2}]
    set supply [expr {$upper - 0.45}]
    set rail [expr {$centre(xm6) - 2}]
    set feeds [concat [lindex $s(xdp1) 0] [lindex $s(xm3a) 1] [lindex $s(xm4a) 1] [lindex $s(xm4b) 1] \
        [lindex $s(xm3b) 1] [lindex $s(xdp2) 1]]
    across $supply $xvdd $feeds
    across $rail $xvdd [odds $s(xm6)]
    foreach x $feeds { via $x $supply 2 3 }
    foreach x [odds $s(xm6)] { via $x $rail 2 3 }
    along $xvdd 20.6 $vddtop
    foreach y [list 20.6 $vddtop] { via $xvdd $y 1 4 }
    foreach y [list $supply $rail] { via $xvdd $y 3 4 }

    # OUT: drains of xm7 and xm6 onto the trunk
    foreach name {xm7 xm6} {
        set outrow($name) [expr {$centre($name) + 2}]
        across $outrow($name) [evens $s($name)]
        foreach x [evens $s($name)] { via $x $outrow($name) 2 3 }
        via $xout $outrow($name) 3 4
    }

    # VTIA: pair gates B to the triode's well ring, just inside the ring's outer edge
    set xring [expr {[lindex $mf 2] - 0.61}]
    set vtia $bottom(xm2a)
    across $vtia $xring $g(xm2a) $g(xm2b)
    foreach x [concat $g(xm2a) $g(xm2b)] { via $x $vtia 2 3 0.26 }
    via $xring $vtia 1 3

    # Bound in series: links at alternate ends, IN and FB at the two free bottom ends
    for {set k 0} {$k < $segments - 1} {incr k} {
        set side [expr {$k % 2 ? "R2" : "R1"}]
        lassign [terminal xrf ${side}_$k] xa ya
        run m2 0.3 $xa $ya [lindex [terminal xrf ${side}_[expr {$k + 1}]] 0] $ya
    }
    lassign [terminal xrf R2_0] xrf0 yrf
    set xrf7 [lindex [terminal xrf R2_[expr {$segments - 1}]] 0]

    # IN: triode drains, the bound, pair gates A
    set yin [expr {$triode + 3}]
    across $yin $xrf0 $s(xmf) $xin
    foreach x [evens $s(xmf)] { via $x $yin 2 3 }
    via $xrf0 $yrf 2 4
    along $xrf0 $yrf $yin
    foreach x [list $xrf0 $xin] { via $x $yin 3 4 }
    across $top(xm1a) $xin $g(xm1a) $g(xm1b)
    foreach x [concat $g(xm1a) $g(xm1b)] { via $x $top(xm1a) 2 3 0.26 }
    via $xin $top(xm1a) 3 4

    # FB: triode source, the bound
    set yfb [expr {$triode - 4}]
    across $yfb [odds $s(xmf)] $xfb
    across $yrf $xrf7 $xfb
    via [odds $s(xmf)] $yfb 2 3
    via $xrf7 $yrf 2 3
    foreach y [list $yfb $yrf] { via $xfb $y 3 4 }

    # VCTRL: the triode's gates out to the left edge
    set xctrl -1.5
    across $top(xmf) $xctrl $g(xmf)
    foreach x $g(xmf) { via $x $top(xmf) 2 3 0.26 }
    via $xctrl $top(xmf) 3 4

    # Capacitors: Cf (four units) and Cc above the transistors, the two bootstrap caps above Cf.
    # A unit's Metal5 plate is 0.6 um wider each way than its MIM, its TopMetal1 0.2 um
    # narrower; wide and narrow hold those half widths for each unit size.
    array set mim {cf 22.35 cc 30 cg 26}
    foreach name {cf cc cg} {
        set wide($name) [expr {$mim($name) / 2.0 + 0.6}]
        set narrow($name) [expr {$mim($name) / 2.0 - 0.2}]
    }
    set ycap [expr {$welltop + 2.5}]
    set cf [place xcf cap_cmim [list w $mim(cf) l $mim(cf) nx 2 ny 2] 0 $ycap]
    place xcc cap_cmim [list w $mim(cc) l $mim(cc)] [expr {[lindex $cf 2] + 3}] $ycap
    lassign [terminal xcf C1_0] c0 r0
    set c1 [lindex [terminal xcf C1_1] 0]
    set r1 [expr {$r0 + $c1 - $c0}]
    set cfbottom [expr {$r0 - $wide(cf)}]
    set cftop [expr {$r1 + $wide(cf)}]
    set cg1 [place xcg1 cap_cmim [list w $mim(cg) l $mim(cg)] 0 [expr {$cftop + 5}]]
    place xcg2 cap_cmim [list w $mim(cg) l $mim(cg)] [expr {[lindex $cg1 2] + 3}] [expr {$cftop + 5}]
    lassign [terminal xcg1 C1] g1 gy
    set g2 [lindex [terminal xcg2 C1] 0]
    set ccy [lindex [terminal xcc C1] 1]

    # Cf units joined across the columns
    foreach y [list $r0 $r1] {
        paint_box m5 [expr {$c0 + $wide(cf) - 0.275}] [expr {$y - 1}] [expr {$c1 - $wide(cf) + 0.275}] [expr {$y + 1}]
        paint_box m6 [expr {$c0 + $narrow(cf) - 0.475}] [expr {$y - 1}] [expr {$c1 - $narrow(cf) + 0.475}] [expr {$y + 1}]
    }

    # Cf down to the trunks: top plate to IN, bottom plate to FB
    set ytap [expr {$cfbottom - 1.5}]
    run m6 2 $xin [expr {$r0 - $narrow(cf) + 0.475}] $xin $ytap
    via $xin $ytap 4 6
    run m5 1 $xfb [expr {$cfbottom + 0.3}] $xfb [expr {$ytap - 0.5}]
    via $xfb $ytap 4 5
    along $xin $yin $ytap
    along $xfb $yrf $ytap
    nofill $xrf0 $yin $xin $ytap 0.5

    # Cg1's bottom plate onto Cf's top plate (IN), Cg2's onto Cf's bottom plate (FB)
    set yjoin [expr {$cftop + 2.5}]
    set xjoin [expr {$c0 - 6}]
    run m6 2 $xjoin [expr {$r1 + $narrow(cf) - 0.475}] $xjoin $yjoin
    run m5 1 $xjoin [expr {$yjoin - 0.5}] $xjoin [expr {$cftop + 5.3}]
    nofill $xjoin $cftop $xjoin [expr {$cftop + 5.3}]
    via $xjoin $yjoin 5 6
    run m5 2 [expr {$c1 + 4}] [expr {$cftop - 0.3}] [expr {$c1 + 4}] [expr {$cftop + 5.3}]

    # Bootstrap top plates joined (VCTRL), then down the left edge to the triode's gates
    paint_box m6 [expr {$g1 + $narrow(cg) - 0.5}] [expr {$gy - 1}] [expr {$g2 - $narrow(cg) + 0.5}] [expr {$gy + 1}]
    run m6 2 [expr {$g1 - $narrow(cg) + 0.5}] $gy $xctrl $gy
    via $xctrl $gy 4 6
    along $xctrl $top(xmf) $gy
    nofill $xctrl $top(xmf) $xctrl $gy
    nofill $xctrl $gy [expr {$g1 - $narrow(cg) + 0.5}] $gy

    # Cc: bottom plate to OUT, top plate to the Miller resistor's nc end
    set ytap [expr {$ccy - $wide(cc) - 1.5}]
    run m5 1 $xout [expr {$ccy - $wide(cc) + 0.3}] $xout [expr {$ytap - 0.5}]
    via $xout $ytap 4 5
    run m6 2 $xrc [expr {$ccy - $narrow(cc) + 0.3}] $xrc $ytap
    via $xrc $ytap 4 6
    along $xout $outrow(xm7) $ytap
    via $xrc $nc 2 4
    along $xrc $nc $ytap

    # Fill kept off the matched rows, the bound, the Miller resistor and the capacitors
    nofill_over xrf xmf xdm1 xm5a xm0 xm5b xdm2 xdi1 xm1a xm2a xm2b xm1b xdi2 \
        xdp1 xm3a xm4a xm4b xm3b xdp2 xrc xcf xcc xcg1 xcg2

    # Ports
    pin VSS m4 $xvss 9
    pin VDD m4 $xvdd 30
    pin IBIAS m3 [expr {$left - 0.4}] $ibias
    pin VTIA m3 [expr {$xring + 0.4}] $vtia
    pin IN m4 $xin 30
    pin FB m4 $xfb 30
    pin OUT m4 $xout 20
    pin VCTRL m4 $xctrl 30
}
