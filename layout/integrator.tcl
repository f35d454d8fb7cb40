# Crovane integrator layout: transistor rows over Metal3 channels, Metal4 spines at the left, Cint and the rhigh strips on top

namespace eval integrator {
    variable left 0
    variable ties {}
}

# Channel of Metal3 tracks: the gate nets of the row below first, then the strip nets of the
# row above. Gates rise only to the lower tracks and strips drop only to the upper ones, so
# their Metal2 never overlaps. A tie (p or n) runs under the row above once the rows are
# placed. Returns the y where the row above may start.
proc integrator::channel {index bottom ups downs {tie ""}} {
    set top [expr {[channel::open $index [concat $ups $downs] $bottom] + 0.6}]
    if {$tie ne ""} {
        variable ties
        set ytie [expr {$top + 0.5}]
        lappend ties [list $index $tie $ytie]
        set top [expr {$ytie + 0.6}]
    }
    return [expr {$top + 0.7}]
}

# Substrate and well ties of the channels, out to the right edge of the rows they serve,
# each with a via at the left end dropped to its channel
proc integrator::ties {rights} {
    variable ties
    variable left
    foreach item $ties {
        lassign $item index kind ytie
        tie $kind [expr {$left - 1.3}] $ytie [dict get $rights $kind] [expr {$ytie + 0.6}]
        set x [expr {$left - 1.0}]
        set y [expr {$ytie + 0.3}]
        via $x $y 1 2 0.3
        channel::drop $index [expr {$kind eq "p" ? "VSS" : "VDD"}] $x $y
    }
}

# A row of MOS devices from x, bottoms at y. Each item is {name device parameters gap drain
# source gate}; an empty gate marks a dummy, whose strips and gate are strapped to the source.
# Drains and sources drop to channel index, gates rise to channel index + 1.
proc integrator::row {index x y items} {
    set top $y
    foreach item $items {
        lassign $item name device parameters gap drain source gate
        lassign [place $name $device [dict merge {botc 0} $parameters] $x $y] x0 y0 x1 y1
        set x [expr {$x1 + $gap}]
        set top [expr {max($top, $y1)}]
        set xs [strips $name]
        set ystrip [lindex [terminal $name [expr {[llength $xs] > 2 ? "D0" : "D"}]] 1]
        if {$gate eq ""} {
            strap $name {0 1}
            channel::drop $index $source [lindex $xs 1] $ystrip
            continue
        }
        foreach xd [evens $xs] { channel::drop $index $drain $xd $ystrip }
        foreach xs_ [odds $xs] { channel::drop $index $source $xs_ $ystrip }
        lassign [gates $name] centres ytop
        foreach xg $centres { channel::drop [expr {$index + 1}] $gate $xg $ytop }
    }
    return [list $x $top]
}

# NWell of its own for a PMOS whose body is not VDD: a tie under the device, its via at the
# left end dropped to channel index. The kit's guard ring leaves the gate ends short of pSD
# and a 0.4 um device's strips short of the Metal1 area, so the ring is not used here.
# Returns the well's box.
proc integrator::well {index net name} {
    lassign [bounds $name] x0 y0 x1 y1
    set top [expr {$y0 - 0.3}]
    tie n [expr {$x0 - 0.1}] [expr {$top - 0.6}] [expr {$x1 + 0.1}] $top
    set box [list [expr {$x0 - 0.8}] [expr {$top - 1.3}] [expr {$x1 + 0.8}] $y1]
    paint_box nwell {*}$box
    set x [expr {$x0 + 0.2}]
    set y [expr {$top - 0.3}]
    via $x $y 1 2 0.3
    channel::drop $index $net $x $y
    return $box
}

# Substrate tie under a group of NMOS that stands in a row of wells, its via at the left end
# dropped to channel index
proc integrator::base {index first last} {
    set x0 [lindex [bounds $first] 0]
    set x1 [lindex [bounds $last] 2]
    set top [expr {[lindex [bounds $first] 1] - 0.3}]
    tie p [expr {$x0 - 0.1}] [expr {$top - 0.6}] [expr {$x1 + 0.1}] $top
    set x [expr {$x0 + 0.2}]
    set y [expr {$top - 0.3}]
    via $x $y 1 2 0.3
    channel::drop $index VSS $x $y
}

# Metal1 widened outward on both strips of a 0.4 or 0.5 um device, for the Metal1 area
proc integrator::widen {name} {
    lassign [strips $name] xd xs
    set y [lindex [terminal $name D] 1]
    paint_box m1 [expr {$xd - 0.35}] [expr {$y - 0.13}] [expr {$xd + 0.13}] [expr {$y + 0.13}]
    paint_box m1 [expr {$xs - 0.13}] [expr {$y - 0.13}] [expr {$xs + 0.35}] [expr {$y + 0.13}]
}

# Series strip of nx rhigh segments: links at alternating ends on Metal2, the two free ends
# at the bottom dropped to channel index
proc integrator::strip {index name length segments x y first last} {
    set box [place $name rhigh [list w 0.5 l $length nx $segments guard 0 bar 0] $x $y]
    for {set k 0} {$k < $segments - 1} {incr k} {
        set side [expr {$k % 2 ? "R2" : "R1"}]
        lassign [terminal $name ${side}_$k] xa ya
        run m2 0.3 $xa $ya [lindex [terminal $name ${side}_[expr {$k + 1}]] 0] $ya
    }
    lassign [terminal $name R2_0] xa ya
    channel::drop $index $first $xa $ya
    lassign [terminal $name R2_[expr {$segments - 1}]] xb yb
    channel::drop $index $last $xb $yb
    return $box
}

proc draw_crovane_integrator {} {
    set nmos sg13_hv_nmos
    set pmos sg13_hv_pmos
    channel::reset
    set integrator::ties {}

    # Spine bank, one Metal4 column a net; z sits under Cint's first column
    set bank {}
    set x 1.0
    foreach net {VSS VDD IBIAS pd d1 OUT s1 s2 tail INP INN RANGE VTIA FAST ARM clamp_gate limit_gate EDGE z} {
        dict set bank $net $x
        set x [expr {$x + 1.0}]
    }
    set left [expr {$x + 2.0}]
    set integrator::left $left

    set unit {w 2 l 10 nf 1}
    set mirror {w 4 l 40 nf 1}
    set pair {w 4 l 20 nf 1}

    # Fast path comparator, in four rows under the mirror. Its nets that stay below the mirror
    # share the bank's columns of nets that start above it.
    set lower {}
    foreach {net above} {da clamp_gate db limit_gate SET EDGE VALID tail DISARM s1} {
        dict set lower $net [dict get $bank $above]
    }

    # Trickle, DISARM pull-up and the latch's inverter PMOS
    set y [integrator::channel -4 0 {} {VDD da DISARM ARM} n]
    set wellbottom [expr {$y - 2.4}]
    lassign [integrator::row -4 $left $y [list \
        [list xmtra $pmos {w 0.5 l 80 nf 1} 0.6 da VDD pd] \
        [list xmpu $pmos {w 1 l 40 nf 1} 0.6 DISARM VDD pd] \
        [list xmip $pmos {w 0.5 l 4 nf 1} 0.3 ARM VDD DISARM]]] right4 top
    foreach name {xmtra xmip} {
        integrator::widen $name
    }

    # Comparator pair as halves in one common-centroid row, A B C D D C B A between dummies,
    # then the tail. xmfc is the 10% wider REPL side device.
    set y [integrator::channel -3 $top {pd DISARM} {VDD ftail da db FAST SET VTIA VALID VSS} n]
    set half {w 2 l 10 nf 1}
    set wide {w 2.2 l 10 nf 1}
    lassign [integrator::row -3 $left $y [list \
        [list xdf1 $pmos $half 0.3 VDD VDD ""] \
        [list xmfa1 $pmos $half 0.3 da ftail INP] \
        [list xmfb1 $pmos $half 0.3 db ftail INN] \
        [list xmfc1 $pmos $wide 0.3 FAST ftail INP] \
        [list xmfd1 $pmos $half 0.3 SET ftail INN] \
        [list xmfd2 $pmos $half 0.3 SET ftail INN] \
        [list xmfc2 $pmos $wide 0.3 FAST ftail INP] \
        [list xmfb2 $pmos $half 0.3 db ftail INN] \
        [list xmfa2 $pmos $half 0.3 da ftail INP] \
        [list xdf2 $pmos $half 0.6 VDD VDD ""] \
        [list xmft $pmos $half 0 ftail VDD pd]]] - top
    set fright [expr {max([lindex [bounds xmft] 2], [lindex [bounds xmip] 2])}]
    paint_box nwell [expr {$left - 2.0}] $wellbottom [expr {$fright + 1.3}] $top

    # REPL valid PMOS in a VTIA well of its own, a substrate tie between it and the VDD well
    set space 3.4
    set x [expr {$fright + 1.3 + $space + 0.8}]
    lassign [integrator::row -3 $x $y [list [list xmv $pmos {w 1 l 10 nf 1} 0 VALID VTIA INP]]] - vtop
    set vwell [integrator::well -3 VTIA xmv]
    set top [expr {max($top, $vtop)}]
    set middle [expr {$fright + 1.3 + $space / 2.0}]
    tie p [expr {$middle - 0.3}] [lindex $vwell 1] [expr {$middle + 0.3}] [lindex $vwell 3]
    via $middle [expr {[lindex $vwell 1] + 0.3}] 1 2 0.3
    channel::drop -3 VSS $middle [expr {[lindex $vwell 1] + 0.3}]

    # HOLD side diode and FAST sinks interleaved, each group centred, then the range switch
    set y [integrator::channel -2 $top {INP INN pd} {VSS db FAST kfx} p]
    set items [list [list xdk1 $nmos $unit 1 VSS VSS ""]]
    foreach {name drain} {xmkf1 FAST xmdb1 db xmkf2 FAST xmkf6 kfx xmdb2 db xmkf3 FAST \
        xmdb3 db xmkf7 kfx xmkf4 FAST xmdb4 db xmkf5 FAST} {
        lappend items [list $name $nmos $unit 1 $drain VSS db]
    }
    lappend items [list xdk2 $nmos $unit 1 VSS VSS ""]
    lappend items [list xmkfs $nmos {w 2 l 1 nf 1} 1 FAST kfx RANGE]
    lassign [integrator::row -2 $left $y $items] - top

    # REPL side diode among its SET sinks, the valid sink and the arming latch.
    set y [integrator::channel -1 $top {db RANGE} {VSS da SET VALID DISARM sn1 sn2 ARM FAST} p]
    set short {w 1 l 4 nf 1}
    lassign [integrator::row -1 $left $y [list \
        [list xdd1 $nmos $short 1 VSS VSS ""] \
        [list xmks1 $nmos $short 1 SET VSS da] \
        [list xmda1 $nmos $short 1 da VSS da] \
        [list xmks2 $nmos $short 1 SET VSS da] \
        [list xmda2 $nmos $short 1 da VSS da] \
        [list xmks3 $nmos $short 1 SET VSS da] \
        [list xdd2 $nmos $short 2 VSS VSS ""] \
        [list xmvs $nmos {w 1 l 20 nf 1} 2 VALID VSS IBIAS] \
        [list xml1 $nmos {w 1 l 2 nf 1} 1 DISARM sn1 SET] \
        [list xml2 $nmos {w 1 l 2 nf 1} 1 sn1 sn2 VALID] \
        [list xml3 $nmos {w 2 l 20 nf 1} 2 sn2 VSS IBIAS] \
        [list xmin $nmos {w 2 l 1 nf 1} 1 ARM VSS DISARM] \
        [list xmfbk $nmos {w 1 l 2 nf 1} 2 DISARM VSS ARM] \
        [list xmfz $nmos {w 0.5 l 60 nf 1} 0 FAST VSS IBIAS]]] - top
    integrator::widen xmfz
    set kright [expr {max([lindex [bounds xmfz] 2], [lindex [bounds xmkfs] 2])}]
    integrator::ties [dict create p [expr {$kright + 1.0}] n [expr {$fright + 0.3}]]
    set integrator::ties {}

    # DISARM's 10 um MIM right of the trickle row, top plate on DISARM and bottom plate on VDD.
    # A unit's Metal5 plate is 0.6 um wider each way than its MIM, its TopMetal1 0.2 um narrower.
    place xcd cap_cmim {w 10 l 10} [expr {$right4 + 3.0}] 5.5
    lassign [terminal xcd C1] xc yc
    set ytap [expr {$yc - 5.6 - 1.5}]
    set xplus [expr {$xc - 2.5}]
    set xminus [expr {$xc + 2.5}]
    run m6 2 $xplus [expr {$yc - 4.8 + 0.3}] $xplus $ytap
    via $xplus $ytap 4 6
    run m5 1 $xminus [expr {$yc - 5.6 + 0.3}] $xminus [expr {$ytap - 0.5}]
    via $xminus $ytap 4 5
    channel::spine DISARM $xplus {-4} $ytap
    channel::spine VDD $xminus {-4} $ytap

    # Mirror xm3/xm4, two rows of A B and B A between dummies
    set y [integrator::channel 0 $top {da SET VALID IBIAS DISARM ARM} {VSS d1 OUT} p]
    lassign [integrator::row 0 $left $y [list \
        [list xdm1 $nmos $mirror 1 VSS VSS ""] \
        [list xm3a $nmos $mirror 1 d1 VSS d1] \
        [list xm4a $nmos $mirror 1 OUT VSS d1] \
        [list xdm2 $nmos $mirror 1 VSS VSS ""]]] - top
    set y [integrator::channel 1 $top {d1} {VSS d1 OUT} p]
    lassign [integrator::row 1 $left $y [list \
        [list xdm3 $nmos $mirror 1 VSS VSS ""] \
        [list xm4b $nmos $mirror 1 OUT VSS d1] \
        [list xm3b $nmos $mirror 1 d1 VSS d1] \
        [list xdm4 $nmos $mirror 1 VSS VSS ""]]] - top

    # Bias row: the five IBIAS diodes spread among the tail, EDGE and limit sinks, dummies at
    # the ends, then the long clamp sink
    set y [integrator::channel 2 $top {d1} {VSS EDGE pd limit_gate clamp_gate IBIAS} p]
    set items [list [list xdb1 $nmos $unit 1 VSS VSS ""]]
    foreach {name drain} {xmn2 EDGE xmb1 IBIAS xmb2 IBIAS xmn1 pd xmb3 IBIAS xmzb limit_gate \
        xmb4 IBIAS xmb5 IBIAS xmn3 EDGE} {
        lappend items [list $name $nmos $unit 1 $drain VSS IBIAS]
    }
    lappend items [list xdb2 $nmos $unit 2 VSS VSS ""]
    lappend items [list xmcb $nmos {w 1 l 40 nf 1} 1 clamp_gate VSS IBIAS]
    lassign [integrator::row 2 $left $y $items] - top
    set nright [lindex [bounds xmcb] 2]

    # Input pair A B B A between dummies, in the VDD well
    set y [integrator::channel 3 $top {IBIAS} {VDD d1 s1 OUT s2} n]
    set wellbottom [expr {$y - 2.4}]
    lassign [integrator::row 3 $left $y [list \
        [list xdp1 $pmos $pair 0.3 VDD VDD ""] \
        [list xm1a $pmos $pair 0.3 d1 s1 INP] \
        [list xm2a $pmos $pair 0.3 OUT s2 INN] \
        [list xm2b $pmos $pair 0.3 OUT s2 INN] \
        [list xm1b $pmos $pair 0.3 d1 s1 INP] \
        [list xdp2 $pmos $pair 0.3 VDD VDD ""]]] right top

    # Tail mirror and degeneration switches
    set y [integrator::channel 4 $top {INP INN} {VDD pd tail s1 s2} n]
    lassign [integrator::row 4 $left $y [list \
        [list xdq1 $pmos $unit 0.3 VDD VDD ""] \
        [list xmpd $pmos $unit 0.3 pd VDD pd] \
        [list xmt $pmos $unit 0.3 tail VDD pd] \
        [list xdq2 $pmos $unit 2.0 VDD VDD ""] \
        [list xms1 $pmos {w 2 l 0.4 nf 1} 0.3 tail s1 RANGE] \
        [list xms2 $pmos {w 2 l 0.4 nf 1} 0.3 tail s2 RANGE]]] - top
    set pright [expr {max([lindex [bounds xdp2] 2], [lindex [bounds xms2] 2])}]
    paint_box nwell [expr {$left - 2.0}] $wellbottom [expr {$pright + 1.3}] $top
    integrator::ties [dict create p [expr {$nright + 1.0}] n [expr {$pright + 0.3}]]

    # Devices with a body of their own, each in a well of its own: the EDGE replica on VTIA,
    # the clamp and limit diodes on EDGE, the clamp on OUT and the limit on z. The wells
    # stand 3.4 um apart with a substrate tie between, since the kit's deck reads them as
    # one net through the channels and misses NW.b1.
    set small {w 0.4 l 2 nf 1}
    set fine {w 0.5 l 2 nf 1}
    set y [integrator::channel 5 $top {pd RANGE} {EDGE VTIA clamp_gate limit_gate OUT z VSS FAST fo1}]
    set y [expr {$y + 2.2}]
    set x [expr {$left + 1.0}]

    # xme as the triode it copies, two 10 um fingers in a guard ring. Its strips leave on
    # Metal3 across the fingers, because a Metal2 drop along a strip passes the gate pads
    # under the 0.21 um spacing.
    lassign [place xme $pmos {w 10 l 2 nf 2 guard 1} $x [expr {$y - 1.3}]] x0 - x1
    lassign [strips xme] xdrain xsource xother
    lassign [gates xme] centres ygate ybottom
    set ymiddle [expr {($ygate + $ybottom) / 2.0}]
    foreach xg $centres { channel::drop 6 EDGE $xg $ygate }
    set ydrain [expr {$ymiddle + 2.0}]
    set xedge [expr {$x1 + 0.6}]
    across $ydrain $xdrain $xedge
    foreach xd [list $xdrain $xother] { via $xd $ydrain 2 3 0.3 }
    via $xedge $ydrain 2 3 0.3
    channel::drop 6 EDGE $xedge $ydrain
    set ysource [expr {$ymiddle - 2.0}]
    set xring [expr {$x0 + 0.61}]
    set xvtia [expr {$x0 - 0.6}]
    across $ysource $xvtia $xsource
    via $xsource $ysource 2 3 0.3
    via $xring $ysource 1 3
    via $xvtia $ysource 2 3 0.3
    channel::drop 5 VTIA $xvtia $ysource

    # The four small devices, then a substrate tie between every two wells. The fast mirror
    # onto z follows in the same row to keep z's track short: xmfo is 16 fingers of xmfdi's
    # 0.5 um, split in two about it between dummies, over a substrate tie of its own.
    set wells [list [bounds xme]]
    set x [expr {[lindex $wells 0 2] + $space + 0.8}]
    lassign [integrator::row 5 $x $y [list \
        [list xmcd $pmos $small [expr {$space + 1.6}] clamp_gate EDGE clamp_gate] \
        [list xmzd $pmos $small [expr {$space + 1.6}] limit_gate EDGE limit_gate] \
        [list xmcl $pmos $small [expr {$space + 1.6}] VSS OUT clamp_gate] \
        [list xmzc $pmos {w 1.3 l 2 nf 1} [expr {$space + 0.8}] VSS z limit_gate] \
        [list xdz1 $nmos $fine 0.6 VSS VSS ""] \
        [list xmfoa $nmos {w 0.5 l 2 nf 8} 0.6 z fo1 FAST] \
        [list xmfdi $nmos $fine 0.6 FAST VSS FAST] \
        [list xmfob $nmos {w 0.5 l 2 nf 8} 0.6 z fo1 FAST] \
        [list xdz2 $nmos $fine 1.0 VSS VSS ""] \
        [list xmfs $nmos {w 2 l 1 nf 1} 0 fo1 VSS ARM]]] - top
    integrator::base 5 xdz1 xmfs
    foreach name {xdz1 xmfdi xdz2} {
        integrator::widen $name
    }
    foreach {name net} {xmcd EDGE xmzd EDGE xmcl OUT xmzc z} {
        lappend wells [integrator::well 5 $net $name]
    }
    foreach name {xmcd xmzd xmcl} {
        integrator::widen $name
    }
    foreach one [lrange $wells 0 end-1] other [lrange $wells 1 end] {
        set middle [expr {([lindex $one 2] + [lindex $other 0]) / 2.0}]
        set bottom [expr {min([lindex $one 1], [lindex $other 1])}]
        tie p [expr {$middle - 0.3}] $bottom [expr {$middle + 0.3}] [expr {max([lindex $one 3], [lindex $other 3])}]
        via $middle [expr {$bottom + 0.3}] 1 2 0.3
        channel::drop 5 VSS $middle [expr {$bottom + 0.3}]
    }
    set top [tcl::mathfunc::max $top {*}[lmap well $wells {lindex $well 3}]]

    # Cint, 16 units of 25 um, placed with its first column over the z spine. The top plate
    # takes z, the high-impedance node, so the bottom plate on EDGE (a diode node) shields
    # it from the substrate.
    set y [integrator::channel 6 $top {EDGE clamp_gate limit_gate FAST ARM} {tail s1 s2 OUT z}]
    set ycap [expr {$y + 5.0}]
    set xz [dict get $bank z]
    place xcint cap_cmim {w 25 l 25 nx 4 ny 4} $xz $ycap
    nudge xcint [expr {$xz - [lindex [terminal xcint C1_0] 0]}] 0
    lassign [terminal xcint C1_0] - row0
    set step [expr {[lindex [terminal xcint C1_1] 0] - $xz}]
    for {set row 0} {$row < 4} {incr row} {
        set yc [expr {$row0 + $row * $step}]
        for {set column 0} {$column < 3} {incr column} {
            set xc [expr {$xz + ($column + 0.5) * $step}]
            paint_box m5 [expr {$xc - 0.9}] [expr {$yc - 1}] [expr {$xc + 0.9}] [expr {$yc + 1}]
            paint_box m6 [expr {$xc - 1.6}] [expr {$yc - 1}] [expr {$xc + 1.6}] [expr {$yc + 1}]
        }
    }

    # rhigh strips beside Cint. The kit's model puts a head of about 160 Ohm on each end of
    # every segment (317 Ohm, or 0.098 um of strip, per extra segment at tt), so each strip
    # is drawn 0.098 um shorter per extra segment and simulates at the schematic's resistance.
    set x [expr {[lindex [bounds xcint] 2] + 4.0}]
    lassign [integrator::strip 6 xrd1 102.05 14 $x [expr {$y + 0.5}] s1 tail] - - x
    lassign [integrator::strip 6 xrd2 102.05 14 [expr {$x + 2.0}] [expr {$y + 0.5}] tail s2] - - x
    integrator::strip 6 xrz 100.135 22 [expr {$x + 2.0}] [expr {$y + 0.5}] OUT z

    # Plates down to their spines
    set ybottom [lindex [bounds xcint] 1]
    set xe [dict get $bank EDGE]
    shielded {
        run m5 1 $xe [expr {$ybottom + 1.0}] $xe [expr {$ybottom - 1.5}]
        via $xe [expr {$ybottom - 1.5}] 4 5
        run m6 1.64 $xz [expr {$ybottom + 0.1}] $xz [expr {$ybottom - 4.0}]
        via $xz [expr {$ybottom - 4.0}] 4 6
    }

    # Fill kept off every matched row, the replica, both MIMs and the rhigh strips, and off the
    # routes of z, EDGE and OUT (VCTRL)
    nofill_over xdm1 xm3a xm4a xdm2 xdm3 xm4b xm3b xdm4 \
        xdb1 xmn2 xmb1 xmb2 xmn1 xmb3 xmzb xmb4 xmb5 xmn3 xdb2 \
        xdp1 xm1a xm2a xm2b xm1b xdp2 xdq1 xmpd xmt xdq2 xme xcint xrd1 xrd2 xrz \
        xdf1 xmfa1 xmfb1 xmfc1 xmfd1 xmfd2 xmfc2 xmfb2 xmfa2 xdf2 xmft \
        xdk1 xmkf1 xmdb1 xmkf2 xmkf6 xmdb2 xmkf3 xmdb3 xmkf7 xmkf4 xmdb4 xmkf5 xdk2 \
        xdd1 xmks1 xmda1 xmks2 xmda2 xmks3 xdd2 xdz1 xmfoa xmfdi xmfob xdz2 xmfs xcd
    channel::quiet {z EDGE OUT}

    # Spines, and the port tracks carried out to the left edge
    dict for {net x} $bank {
        set heights {}
        if {$net eq "EDGE"} { set heights [expr {$ybottom - 1.5}] }
        if {$net eq "z"} { set heights [expr {$ybottom - 4.0}] }
        channel::spine $net $x {} $heights
    }
    dict for {net x} $lower {
        channel::spine $net $x
    }
    foreach {net index} {INP 4 INN 4 RANGE 5 VTIA 5} {
        channel::extend $index $net 0.5
    }
    set spines [channel::wire]

    # Ports on the spines or at the left end of their tracks, inner nets named on their spines
    foreach net {VSS VDD IBIAS OUT} {
        pin $net m4 [dict get $bank $net] [lindex [dict get $spines $net] 2]
    }
    foreach {net index} {INP 4 INN 4 RANGE 5 VTIA 5} {
        pin $net m3 0.5 [channel::track $index $net]
    }
    foreach net {pd d1 s1 s2 tail clamp_gate limit_gate EDGE z FAST ARM da db SET VALID DISARM} {
        set x [expr {[dict exists $lower $net] ? [dict get $lower $net] : [dict get $bank $net]}]
        set y [lindex [dict get $spines $net] 2]
        box values $x $y $x $y
        label $net c m4
    }
}
