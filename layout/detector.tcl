# Crovane detector layout

namespace eval detector {}

# Channel of Metal3 tracks below a row at pitch 0.8, listed nearest the row first, from its
# bottom edge up. Returns the y where the row above it starts.
proc detector::channel {name nets bottom} {
    return [expr {[channel::open $name [lreverse $nets] $bottom 0.8] + 0.7}]
}

# A one-finger MOS whose drain, gate and source drop on Metal2 into a channel.
# The gate contacts carry no via of the kit's, so one via1 sits at the finger's centre.
# A PMOS in its guard ring keeps the top gate contact too, because without it the
# generator's pSD falls short of the gate's top end (pSD.i).
proc detector::mos {name device parameters x y channel nets} {
    set box [place $name $device [dict merge {nf 1 topc 0 botc 1 viagate 0} $parameters] $x $y]
    lassign $nets drain gate source
    lassign [terminal $name G] xg yg
    paint_box m1 [expr {$xg - 0.15}] [expr {$yg - 0.105}] [expr {$xg + 0.15}] [expr {$yg + 0.105}]
    paint_box m2 [expr {$xg - 0.15}] [expr {$yg - 0.145}] [expr {$xg + 0.15}] [expr {$yg + 0.145}]
    paint_box via1 [expr {$xg - 0.1}] [expr {$yg - 0.1}] [expr {$xg + 0.1}] [expr {$yg + 0.1}]
    channel::drop $channel $gate $xg $yg 0.3
    foreach label {D S} net [list $drain $source] {
        lassign [terminal $name $label] xs ys
        channel::drop $channel $net $xs $ys
    }
    return $box
}

# Metal1 from a PMOS guard ring to one of its strips, so the well takes that strip's net
proc detector::well {name side} {
    lassign [bounds $name] x0 y0 x1 y1
    lassign [terminal $name $side] xs ys
    set ring [expr {$side eq "D" ? $x0 + 0.75 : $x1 - 0.75}]
    paint_box m1 $ring [expr {$ys - 0.15}] $xs [expr {$ys + 0.15}]
}

proc draw_crovane_detector {} {
    set nmos sg13_hv_nmos
    set pmos sg13_hv_pmos
    set unit {w 4 l 16}
    set piece {w 10 l 10}
    set gap 1.0
    channel::reset

    # Sink rows: two rows of eleven 4/16 units on one column grid. The upper row has the
    # bleed at its centre, with four REPL units, four kx units and two diodes mirrored about
    # it. The lower row has eight diodes, two kx units and one REPL unit under the bleed.
    # Every group is centred on the bleed's column, so a gradient along the rows leaves
    # the bleed-to-K ratio alone.
    set lower {xmd1 xmd2 xmk7 xmd3 xmd4 xmk1 xmd5 xmd6 xmk8 xmd7 xmd8}
    set upper {xmk9 xmk2 xmd9 xmk10 xmk3 xmb xmk4 xmk11 xmd10 xmk5 xmk12}
    set sink [dict create]
    foreach name [concat $lower $upper] {
        switch -glob $name {
            xmd* { dict set sink $name IBIAS }
            xmb { dict set sink $name HOLD }
            xmk7 - xmk8 - xmk9 - xmk1? { dict set sink $name kx }
            default { dict set sink $name REPL }
        }
    }

    # Bank of spines at the left
    set xvss 0.5
    set xibias 1.5
    set x0 3.5

    # Row 2, its channel and the tie below. The column grid is the unit's own width.
    set ytie0 0
    set y [detector::channel row2 {IBIAS kx REPL VG VSS} [expr {$ytie0 + 0.6}]]
    lassign [detector::mos xds1 $nmos $unit $x0 $y row2 {VSS VSS VSS}] - - x
    set pitch [expr {$x - $x0 + $gap}]
    lassign [detector::mos xmcs $nmos {w 4 l 80} [expr {$x + $gap}] $y row2 {VG IBIAS VSS}] - - x
    set xunits [expr {$x + $gap}]
    set xright [expr {$xunits + 12 * $pitch - $gap}]
    set xcentre [expr {$xunits + 5.5 * $pitch - $gap / 2.0}]
    set xkx [expr {$xcentre - 2.5}]
    set xhold [expr {$xcentre + 0.5}]
    set xrepl [expr {$xcentre + 2.5}]
    set x $xunits
    foreach name $lower {
        detector::mos $name $nmos $unit $x $y row2 [list [dict get $sink $name] IBIAS VSS]
        set x [expr {$x + $pitch}]
    }
    set top [lindex [detector::mos xds2 $nmos $unit $x $y row2 {VSS VSS VSS}] 3]

    # Row 1: dummies at the ends of the units; the range switch and the clamp PMOS above xmcs
    set ytie1 [expr {$top + 1.2}]
    set y [detector::channel row1 {IBIAS kx REPL HOLD VG RANGE VSS} [expr {$ytie1 + 0.6}]]
    set x [expr {$xunits - $pitch}]
    detector::mos xds3 $nmos $unit $x $y row1 {VSS VSS VSS}
    foreach name $upper {
        set x [expr {$x + $pitch}]
        detector::mos $name $nmos $unit $x $y row1 [list [dict get $sink $name] IBIAS VSS]
    }
    set top [lindex [detector::mos xds4 $nmos $unit [expr {$x + $pitch}] $y row1 {VSS VSS VSS}] 3]
    lassign [detector::mos xmsw $nmos {w 4 l 1} [expr {$x0 + $pitch + 20}] $y row1 {REPL RANGE kx}] - - x
    lassign [detector::mos xmcr $pmos {w 2 l 4 guard 1 topc 1} [expr {$x + 3.3}] $y row1 {REPL VG VG}] - - x
    set xvg [expr {$x + 4.0}]
    detector::mos xmcl $pmos {w 2 l 4 guard 1 topc 1} [expr {$x + 8.0}] $y row1 {VSS VG HOLD}
    detector::well xmcr D
    detector::well xmcl S

    # Followers: xmf and xmr as two 10/10 pieces each, A B B A between dummies, centred over the bleed
    set ytie2 [expr {$top + 1.2}]
    set y [detector::channel follow {HOLD REPL VSS VDD VSET DRIVE} [expr {$ytie2 + 0.6}]]
    set wpiece [lindex [measure $nmos [dict merge {nf 1 topc 0 botc 1 viagate 0} $piece]] 0]
    set xfirst [expr {$xcentre - 3 * $wpiece - 2.5 * $gap}]
    set x $xfirst
    foreach {name nets} {xdf1 {VSS VSS VSS} xmf1 {VDD DRIVE HOLD} xmr1 {VDD VSET REPL}
                         xmr2 {VDD VSET REPL} xmf2 {VDD DRIVE HOLD} xdf2 {VSS VSS VSS}} {
        set box [detector::mos $name $nmos $piece $x $y follow $nets]
        set x [expr {[lindex $box 2] + $gap}]
    }
    set xfollow [lindex $box 2]
    set top [lindex $box 3]
    set ytie3 [expr {$top + 1.2}]

    # Hold capacitor: four 18 um units in a row left of the followers, 1296 um2 as the
    # schematic's 36 um square. HOLD is the top plate (TopMetal1), so the VSS bottom
    # plate shields it from the substrate.
    set yhold [channel::track follow HOLD]
    set yvss [channel::track follow VSS]
    lassign [place xch cap_cmim {w 18 l 18 nx 4 ny 1} 0 [expr {$yhold + 1.6}]] - - width
    nudge xch [expr {$xfirst - 4 - $width}] 0
    lassign [bounds xch] mx0 my0 mx1 my1
    lassign [terminal xch C1_0] c0 row
    set step [expr {[lindex [terminal xch C1_1] 0] - $c0}]
    for {set k 0} {$k < 3} {incr k} {
        set middle [expr {$c0 + ($k + 0.5) * $step}]
        paint_box m5 [expr {$middle - 1}] [expr {$row - 1}] [expr {$middle + 1}] [expr {$row + 1}]
        paint_box m6 [expr {$middle - 2}] [expr {$row - 1}] [expr {$middle + 2}] [expr {$row + 1}]
    }

    # Top plate from the last unit down to the HOLD track. The run crosses the MIM edge
    # into the plate, as the generator's tab between two rows does, and is as wide as the
    # via's pad: a run that stops short of the MIM, or a step in its width, leaves a
    # TopMetal1 notch.
    set c3 [lindex [terminal xch C1_3] 0]
    shielded {
        run m6 2 $c3 [expr {$my0 + 1.8}] $c3 $yhold
        via $c3 $yhold 3 6
    }
    channel::extend follow HOLD $c3

    # Bottom plate out of the left edge, down to the VSS track
    set xplate [expr {$mx0 - 1.5}]
    paint_box m5 [expr {$xplate - 0.5}] [expr {$row - 0.5}] [expr {$mx0 + 1}] [expr {$row + 0.5}]
    via $xplate $row 4 5
    along $xplate $row $yvss
    via $xplate $yvss 3 4

    # Substrate ties under each channel, and over the followers tied down beside the capacitor
    foreach ytie [list $ytie0 $ytie1 $ytie2] {
        tie p [expr {$xvss - 0.5}] $ytie $xright [expr {$ytie + 0.6}]
        via $xvss [expr {$ytie + 0.3}] 1 4
    }
    set xtie [expr {$xfirst - 2}]
    tie p [expr {$xtie - 0.5}] $ytie3 $xfollow [expr {$ytie3 + 0.6}]
    via $xtie [expr {$ytie3 + 0.3}] 1 4
    along $xtie $yvss [expr {$ytie3 + 0.3}]
    via $xtie $yvss 3 4
    channel::extend follow VSS $xtie

    # Spines: the bank at the left, local ones over the bleed and the clamp
    channel::spine VSS $xvss {row2 row1 follow} [expr {$ytie0 + 0.3}]
    channel::spine IBIAS $xibias {row2 row1}
    channel::spine kx $xkx {row2 row1}
    channel::spine HOLD $xhold {row1 follow}
    channel::spine REPL $xrepl {row2 row1 follow}
    channel::spine VG $xvg {row2 row1}

    # Fill kept off the sink rows, the followers, the hold capacitor and the HOLD and REPL routes
    nofill_over xds1 xds2 xds3 xds4 {*}$lower {*}$upper xdf1 xmf1 xmr1 xmr2 xmf2 xdf2 xch
    channel::quiet {HOLD REPL}

    set xrange [lindex [terminal xmsw G] 0]
    channel::extend row1 RANGE [expr {$xrange - 2}]
    channel::wire

    # Ports on the spines between tracks and on the tracks beside their vias; the two inner nets named
    pin VSS m4 $xvss [expr {$ytie2 - 0.6}]
    pin IBIAS m4 $xibias [expr {$ytie1 - 0.6}]
    pin HOLD m4 $xhold [expr {$ytie2 - 0.6}]
    pin REPL m4 $xrepl [expr {$ytie2 - 0.6}]
    pin DRIVE m3 [expr {[lindex [terminal xmf1 G] 0] + 1}] [channel::track follow DRIVE]
    pin VSET m3 [expr {[lindex [terminal xmr1 G] 0] + 1}] [channel::track follow VSET]
    pin VDD m3 [expr {[lindex [terminal xmf1 D] 0] + 1}] [channel::track follow VDD]
    pin RANGE m3 [expr {$xrange - 1}] [channel::track row1 RANGE]
    foreach {net x} [list kx $xkx VG $xvg] {
        box values [snap $x] [snap [expr {$ytie1 - 0.6}]] [snap $x] [snap [expr {$ytie1 - 0.6}]]
        label $net c m4
    }
}
