# Crovane integrator layout: transistor rows over Metal3 channels, Metal4 spines at the left, Cint and the rhigh strips on top

namespace eval integrator {
    variable pitch 0.9
    variable tracks {}
    variable drops {}
    variable risers {}
    variable left 0
}

# Channel of Metal3 tracks: the gate nets of the row below first, then the strip nets of the
# row above. Gates rise only to the lower tracks and strips drop only to the upper ones, so
# their Metal2 never overlaps. A tie {p|n right} runs under the row above, from the left
# edge of the rows to right. Returns the y where the row above may start.
proc integrator::channel {index bottom ups downs {tie ""}} {
    variable pitch
    variable tracks
    variable risers
    set y [expr {$bottom + 0.6}]
    foreach net [concat $ups $downs] {
        dict set tracks [list $index $net] [snap $y]
        set y [expr {$y + $pitch}]
    }
    set top [expr {$y - $pitch + 0.6}]
    if {$tie ne ""} {
        lassign $tie kind right
        variable left
        set ytie [expr {$top + 0.5}]
        tie $kind [expr {$left - 1.3}] $ytie $right [expr {$ytie + 0.6}]
        via [expr {$left - 1.0}] [expr {$ytie + 0.3}] 1 2 0.3
        set net [expr {$kind eq "p" ? "VSS" : "VDD"}]
        lappend risers [list $index $net [expr {$left - 1.0}] [expr {$ytie + 0.3}]]
        set top [expr {$ytie + 0.6}]
    }
    return [expr {$top + 0.7}]
}

proc integrator::track {index net} {
    variable tracks
    if {![dict exists $tracks [list $index $net]]} {
        error "channel $index has no track for $net"
    }
    return [dict get $tracks [list $index $net]]
}

# A Metal2 drop from (x, y) to its net's track in channel index
proc integrator::drop {index net x y} {
    variable drops
    lappend drops [list $index $net [snap $x] [snap $y]]
}

# A row of MOS devices from x, bottoms at y. Each item is {name device parameters gap drain
# source gate}; an empty gate marks a dummy, whose strips and gate are strapped to the source.
# Drains and sources drop to channel index, gates rise to channel index + 1.
proc integrator::row {index x y items} {
    set top $y
    foreach item $items {
        lassign $item name device parameters gap drain source gate
        lassign [place $name $device [dict merge $parameters {botc 0}] $x $y] x0 y0 x1 y1
        set x [expr {$x1 + $gap}]
        set top [expr {max($top, $y1)}]
        set xs [strips $name]
        set ystrip [lindex [terminal $name [expr {[llength $xs] > 2 ? "D0" : "D"}]] 1]
        if {$gate eq ""} {
            strap $name {0 1}
            drop $index $source [lindex $xs 1] $ystrip
            continue
        }
        foreach xd [evens $xs] { drop $index $drain $xd $ystrip }
        foreach xs_ [odds $xs] { drop $index $source $xs_ $ystrip }
        lassign [gates $name] centres ytop
        foreach xg $centres { drop [expr {$index + 1}] $gate $xg $ytop }
    }
    return [list $x $top]
}

# NWell of its own for a PMOS whose body is not VDD: a tie under the device, its via at the
# left end dropped to channel index. The kit's guard ring leaves the gate ends short of pSD
# and a 0.4 um device's strips short of the Metal1 area, so the ring is not used.
proc integrator::well {index net name} {
    lassign [bounds $name] x0 y0 x1 y1
    set top [expr {$y0 - 0.3}]
    tie n [expr {$x0 - 0.1}] [expr {$top - 0.6}] [expr {$x1 + 0.1}] $top
    paint_box nwell [expr {$x0 - 0.8}] [expr {$top - 1.3}] [expr {$x1 + 0.8}] $y1
    set x [expr {$x0 + 0.2}]
    set y [expr {$top - 0.3}]
    via $x $y 1 2 0.3
    drop $index $net $x $y
}

# Metal1 widened outward on both strips of a 0.4 um device, for the Metal1 area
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
    drop $index $first $xa $ya
    lassign [terminal $name R2_[expr {$segments - 1}]] xb yb
    drop $index $last $xb $yb
    return $box
}

# Drops, tracks and spines, once every pin is known. extra holds more heights for a spine,
# ends more x for a track's net; returns the top of each spine.
proc integrator::wire {bank extra ends} {
    variable drops
    variable tracks
    variable risers

    set along {}
    foreach drop [concat $drops $risers] {
        lassign $drop index net x y
        set yt [track $index $net]
        run m2 0.2 $x $y $x $yt
        via $x $yt 2 3 0.3
        dict lappend along [list $index $net] $x
    }

    dict for {key y} $tracks {
        lassign $key index net
        set xs [expr {[dict exists $along $key] ? [dict get $along $key] : {}}]
        if {[dict exists $ends $net]} {
            lappend xs [dict get $ends $net]
        }
        if {[dict exists $bank $net]} {
            set xb [dict get $bank $net]
            lappend xs $xb
            via $xb $y 3 4
            dict lappend extra $net $y
        }
        if {[llength $xs] > 1} {
            across $y $xs
        }
    }

    set tops {}
    dict for {net xb} $bank {
        set ys [dict get $extra $net]
        along $xb $ys
        dict set tops $net [tcl::mathfunc::max {*}$ys]
    }
    return $tops
}

proc draw_crovane_integrator {} {
    set nmos sg13_hv_nmos
    set pmos sg13_hv_pmos
    set integrator::tracks {}
    set integrator::drops {}
    set integrator::risers {}

    # Spine bank, one Metal4 column a net; z sits under Cint's first column
    set bank {}
    set x 1.0
    foreach net {VSS VDD IBIAS pd d1 OUT s1 s2 tail clamp_gate limit_gate EDGE z} {
        dict set bank $net $x
        set x [expr {$x + 1.0}]
    }
    set left [expr {$x + 2.0}]
    set integrator::left $left
    set pside [expr {$left + 171}]
    set nside [expr {$left + 132.5}]

    set unit {w 2 l 10 nf 1}
    set mirror {w 4 l 40 nf 1}
    set pair {w 4 l 20 nf 1}

    # Mirror xm3/xm4, two rows of A B and B A between dummies
    set y [integrator::channel 0 0 {} {VSS d1 OUT} [list p $pside]]
    lassign [integrator::row 0 $left $y [list \
        [list xdm1 $nmos $mirror 1 VSS VSS ""] \
        [list xm3a $nmos $mirror 1 d1 VSS d1] \
        [list xm4a $nmos $mirror 1 OUT VSS d1] \
        [list xdm2 $nmos $mirror 1 VSS VSS ""]]] - top
    set y [integrator::channel 1 $top {d1} {VSS d1 OUT} [list p $pside]]
    lassign [integrator::row 1 $left $y [list \
        [list xdm3 $nmos $mirror 1 VSS VSS ""] \
        [list xm4b $nmos $mirror 1 OUT VSS d1] \
        [list xm3b $nmos $mirror 1 d1 VSS d1] \
        [list xdm4 $nmos $mirror 1 VSS VSS ""]]] - top

    # Bias row: the five IBIAS diodes spread among the tail, EDGE and limit sinks, dummies at
    # the ends, then the long clamp sink
    set y [integrator::channel 2 $top {d1} {VSS EDGE pd limit_gate clamp_gate IBIAS} [list p $pside]]
    set items [list [list xdb1 $nmos $unit 1 VSS VSS ""]]
    foreach {name drain} {xmn2 EDGE xmb1 IBIAS xmb2 IBIAS xmn1 pd xmb3 IBIAS xmzb limit_gate \
        xmb4 IBIAS xmb5 IBIAS xmn3 EDGE} {
        lappend items [list $name $nmos $unit 1 $drain VSS IBIAS]
    }
    lappend items [list xdb2 $nmos $unit 2 VSS VSS ""]
    lappend items [list xmcb $nmos {w 1 l 40 nf 1} 1 clamp_gate VSS IBIAS]
    lassign [integrator::row 2 $left $y $items] - top

    # Input pair A B B A between dummies, in the VDD well
    set y [integrator::channel 3 $top {IBIAS} {VDD d1 s1 OUT s2} [list n $nside]]
    set wellbottom [expr {$y - 2.4}]
    lassign [integrator::row 3 $left $y [list \
        [list xdp1 $pmos $pair 0.3 VDD VDD ""] \
        [list xm1a $pmos $pair 0.3 d1 s1 INP] \
        [list xm2a $pmos $pair 0.3 OUT s2 INN] \
        [list xm2b $pmos $pair 0.3 OUT s2 INN] \
        [list xm1b $pmos $pair 0.3 d1 s1 INP] \
        [list xdp2 $pmos $pair 0.3 VDD VDD ""]]] right top

    # Tail mirror and degeneration switches
    set y [integrator::channel 4 $top {INP INN} {VDD pd tail s1 s2} [list n $nside]]
    lassign [integrator::row 4 $left $y [list \
        [list xdq1 $pmos $unit 0.3 VDD VDD ""] \
        [list xmpd $pmos $unit 0.3 pd VDD pd] \
        [list xmt $pmos $unit 0.3 tail VDD pd] \
        [list xdq2 $pmos $unit 2.0 VDD VDD ""] \
        [list xms1 $pmos {w 2 l 0.4 nf 1} 0.3 tail s1 RANGE] \
        [list xms2 $pmos {w 2 l 0.4 nf 1} 0.3 tail s2 RANGE]]] - top
    paint_box nwell [expr {$left - 2.0}] $wellbottom [expr {$right + 0.3}] $top

    # Devices with a body of their own, each in a well of its own: the EDGE diode on VTIA,
    # the clamp and limit diodes on EDGE, the clamp on OUT and the limit on z
    set small {w 0.4 l 2 nf 1}
    set y [integrator::channel 5 $top {pd RANGE} {EDGE VTIA clamp_gate limit_gate OUT z VSS}]
    set y [expr {$y + 2.2}]
    lassign [integrator::row 5 [expr {$left + 1.0}] $y [list \
        [list xme $pmos {w 5 l 2 nf 4} 3 EDGE VTIA EDGE] \
        [list xmcd $pmos $small 3 clamp_gate EDGE clamp_gate] \
        [list xmzd $pmos $small 3 limit_gate EDGE limit_gate] \
        [list xmcl $pmos $small 3 VSS OUT clamp_gate] \
        [list xmzc $pmos {w 1.3 l 2 nf 1} 3 VSS z limit_gate]]] - top
    foreach {name net} {xme VTIA xmcd EDGE xmzd EDGE xmcl OUT xmzc z} {
        integrator::well 5 $net $name
    }
    foreach name {xmcd xmzd xmcl} {
        integrator::widen $name
    }

    # Top channel, then Cint and the resistors above it
    set y [integrator::channel 6 $top {EDGE clamp_gate limit_gate} {tail s1 s2 OUT z}]
    set ycap [expr {$y + 5.0}]

    # rhigh strips. The kit's model puts a head of about 160 Ohm on each end of every segment
    # (317 Ohm, or 0.098 um of strip, per extra segment at tt), so each strip is drawn 0.098 um
    # shorter per extra segment and simulates at the schematic's resistance.
    set xz [dict get $bank z]
    set xres [expr {$xz - 13.1 + 106.6 + 4.0}]
    lassign [integrator::strip 6 xrd1 102.05 14 $xres [expr {$y + 0.5}] s1 tail] - - x
    lassign [integrator::strip 6 xrd2 102.05 14 [expr {$x + 2.0}] [expr {$y + 0.5}] tail s2] - - x
    integrator::strip 6 xrz 100.135 22 [expr {$x + 2.0}] [expr {$y + 0.5}] OUT z

    # Cint, 16 units of 25 um. The top plate takes z, the high-impedance node, so the
    # bottom plate on EDGE (a diode node) shields it from the substrate.
    place xcint cap_cmim {w 25 l 25 nx 4 ny 4} [expr {$xz - 13.1}] $ycap
    for {set row 0} {$row < 4} {incr row} {
        set yc [expr {$ycap + 13.4 + $row * 26.8}]
        for {set column 0} {$column < 3} {incr column} {
            set xc [expr {$xz + $column * 26.8}]
            paint_box m5 [expr {$xc + 12.5}] [expr {$yc - 1}] [expr {$xc + 14.3}] [expr {$yc + 1}]
            paint_box m6 [expr {$xc + 11.8}] [expr {$yc - 1}] [expr {$xc + 15.0}] [expr {$yc + 1}]
        }
    }

    # Plates down to their spines
    set xe [dict get $bank EDGE]
    run m5 1 $xe [expr {$ycap + 1.0}] $xe [expr {$ycap - 1.5}]
    via $xe [expr {$ycap - 1.5}] 4 5
    run m6 1.64 $xz [expr {$ycap + 0.1}] $xz [expr {$ycap - 4.0}]
    via $xz [expr {$ycap - 4.0}] 4 6
    set ports {INP 0.5 INN 0.5 RANGE 0.5 VTIA 0.5}
    set tops [integrator::wire $bank [dict create EDGE [expr {$ycap - 1.5}] z [expr {$ycap - 4.0}]] $ports]

    # Ports on the spines or at the left end of their tracks, inner nets named on their spines
    foreach net {VSS VDD IBIAS OUT} {
        pin $net m4 [dict get $bank $net] [dict get $tops $net]
    }
    foreach {net index} {INP 4 INN 4 RANGE 5 VTIA 5} {
        pin $net m3 0.5 [integrator::track $index $net]
    }
    foreach net {pd d1 s1 s2 tail clamp_gate limit_gate EDGE z} {
        set x [dict get $bank $net]
        set y [dict get $tops $net]
        box values $x $y $x $y
        label $net c m4
    }
}
