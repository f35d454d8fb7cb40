# Crovane servo layout: kit devices in rows over Metal3 channels, Metal4 spines, MIM caps at the left

namespace eval servo {
    variable current 0
    variable count 0
    variable first {}
    variable runs {}
}

# Via n joins metal n and n+1; via5 is TopVia1, drawn with pads no wider than the servo's
# 1.64 um TopMetal1 runs
proc servo::via {n x y} {
    if {$n == 5} {
        paint_box via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
        paint_box m5 [expr {$x - 0.36}] [expr {$y - 0.36}] [expr {$x + 0.36}] [expr {$y + 0.36}]
        paint_box m6 [expr {$x - 0.63}] [expr {$y - 0.63}] [expr {$x + 0.63}] [expr {$y + 0.63}]
        return
    }
    ::via $x $y $n [expr {$n + 1}] 0.3
}

# Tracks of a channel, listed top first, from its bottom edge up; returns its top edge.
# Pins drop into the channel opened last.
proc servo::channel {nets bottom} {
    variable current
    variable count
    set current $count
    incr count
    return [expr {[channel::open $current [lreverse $nets] $bottom] + 0.6}]
}

# A pin dropped onto its net's track in the channel under the current row. Every row drops
# all its pins into a channel of its own, so Metal2 drops never meet; a net in more than one
# channel is joined by a Metal4 spine.
proc servo::pin {net x y} {
    variable current
    variable first
    if {![channel::has $current $net]} { error "the channel under $x $y has no track for $net" }
    channel::drop $current $net $x $y 0.3
    if {![dict exists $first $net]} {
        dict set first $net [list $x [channel::track $current $net]]
    }
}

# MOS device with its gate contacts below the channel and no vias on the gates (they are
# added here, off the source and drain columns). nets: one per diffusion, left to right;
# gates: one net (joined gates) or one per finger.
proc servo::mos {name type x y w l nf nets gates} {
    set joined [expr {[llength $gates] == 1}]
    set params [list w $w l $l nf $nf conn_gates [expr {$joined && $nf > 1}] \
        topc 0 botc 1 guard 0 viagate 0]
    set bbox [place $name sg13_hv_${type}mos $params $x $y]
    set xs [strips $name]
    set yc [lindex [terminal $name [expr {$nf > 1 ? "D0" : "D"}]] 1]
    # The gate label is off the contact's centre line, which lies 0.22 um below the gate
    set yg [expr {$yc - $w / 2.0 - 0.22}]
    set centres [lindex [gates $name] 0]

    foreach net $nets xd $xs {
        pin $net $xd $yc
    }
    if {$joined} {
        # Metal1 from the first gate contact out past the drain column to a via
        set xv [expr {[lindex $xs 0] - 0.6}]
        paint_box m1 [expr {$xv - 0.15}] [expr {$yg - 0.08}] [lindex $centres 0] [expr {$yg + 0.08}]
        via 1 $xv $yg
        pin [lindex $gates 0] $xv $yg
    } else {
        foreach net $gates xg $centres {
            # as the kit draws a gate via: narrow in Metal1 height, wide in Metal2
            paint_box m1 [expr {$xg - 0.15}] [expr {$yg - 0.105}] [expr {$xg + 0.15}] [expr {$yg + 0.105}]
            paint_box m2 [expr {$xg - 0.15}] [expr {$yg - 0.145}] [expr {$xg + 0.15}] [expr {$yg + 0.145}]
            paint_box via1 [expr {$xg - 0.1}] [expr {$yg - 0.1}] [expr {$xg + 0.1}] [expr {$yg + 0.1}]
            pin $net $xg $yg
        }
    }
    return $bbox
}

# A row of devices from x, bottoms at y; items are {name type w l nf nets gates gap}
proc servo::row {x y items} {
    set right $x
    set top $y
    foreach item $items {
        lassign $item name type w l nf nets gates gap
        lassign [mos $name $type $x $y $w $l $nf $nets $gates] x1 y1 x2 y2
        set x [expr {$x2 + $gap}]
        set right [expr {max($right, $x2)}]
        set top [expr {max($top, $y2)}]
    }
    return [list $right $top]
}

# Width a row of items will take, from the generator's own cells
proc servo::width {items} {
    set total 0.0
    foreach item $items {
        lassign $item name type w l nf nets gates gap
        set params [list w $w l $l nf $nf conn_gates [expr {[llength $gates] == 1 && $nf > 1}] \
            topc 0 botc 1 guard 0 viagate 0]
        set total [expr {$total + [lindex [measure sg13_hv_${type}mos $params] 0] + $gap}]
    }
    return [expr {$total - $gap}]
}

# Tap ring on the centre line of a box: substrate (VSS) or NWell (VDD), tied at its lower left
proc servo::ring {kind x1 y1 x2 y2} {
    if {$kind eq "n"} {
        set contact hvnsc
        set diffusion hvnsd
        paint_box nwell [expr {$x1 - 1.0}] [expr {$y1 - 1.0}] [expr {$x2 + 1.0}] [expr {$y2 + 1.0}]
        set net VDD
    } else {
        set contact hvpsc
        set diffusion hvpsd
        set net VSS
    }
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        paint_box $diffusion [expr {$a - 0.27}] [expr {$b - 0.27}] [expr {$c + 0.27}] [expr {$d + 0.27}]
        paint_box $contact [expr {$a - 0.2}] [expr {$b - 0.2}] [expr {$c + 0.2}] [expr {$d + 0.2}]
        paint_box m1 [expr {$a - 0.25}] [expr {$b - 0.25}] [expr {$c + 0.25}] [expr {$d + 0.25}]
    }
    via 1 $x1 $y1
    pin $net $x1 $y1
}

# Resistor of nx equal segments joined in series on Metal1, both ends on the same side
# (the bottom, or the right when turned a quarter left); taps names the junctions that
# get a label (junction k follows segment k)
proc servo::resistor {name device x y w l nx first last taps {turned 0}} {
    set bbox [place $name $device [list w $w l $l nx $nx bar 0 guard 0 vias 0] $x $y $turned]
    for {set k 0} {$k < $nx - 1} {incr k} {
        set side [expr {$k % 2 ? "R2" : "R1"}]
        lassign [terminal $name ${side}_$k] xa ya
        lassign [terminal $name ${side}_[expr {$k + 1}]] xb yb
        paint_box m1 [expr {$xa - 0.08}] [expr {$ya - 0.08}] [expr {$xb + 0.08}] [expr {$yb + 0.08}]
        if {[dict exists $taps $k]} {
            label_at [dict get $taps $k] [expr {($xa + $xb) / 2.0}] [expr {($ya + $yb) / 2.0}] m1
        }
    }

    # when turned, both ends share a column, so the first is taken out sideways
    lassign [terminal $name R2_0] xa ya
    if {$turned} {
        paint_box m1 $xa [expr {$ya - 0.08}] [expr {$xa + 0.8}] [expr {$ya + 0.08}]
        set xa [expr {$xa + 0.8}]
    }
    via 1 $xa $ya
    pin $first $xa $ya
    lassign [terminal $name R2_[expr {$nx - 1}]] xa ya
    via 1 $xa $ya
    pin $last $xa $ya
    return $bbox
}

# MIM array of n x n units joined on both plates; returns the first unit row's centre,
# the right edge and the right edge of the last column's top plate
proc servo::mim {name x y side} {
    set n [expr {int(ceil($side / 30.0 - 1e-9))}]
    set unit [snap [expr {double($side) / $n}]]
    lassign [place $name cap_cmim [list w $unit l $unit nx $n ny $n] $x $y] x1 y1 x2 y2
    lassign [terminal $name C1_0] xfirst yfirst
    set xlast [lindex [terminal $name C1_[expr {$n - 1}]] 0]
    set step [expr {($xlast - $xfirst) / ($n - 1)}]
    set plate [expr {($unit - 0.4) / 2.0}]
    for {set row 0} {$row < $n} {incr row} {
        set yc [expr {$yfirst + $row * $step}]
        for {set col 0} {$col < $n - 1} {incr col} {
            set xc [expr {$xfirst + $col * $step}]
            paint_box m5 $xc [expr {$yc - 0.5}] [expr {$xc + $step}] [expr {$yc + 0.5}]
            paint_box m6 [expr {$xc + $plate}] [expr {$yc - 0.82}] [expr {$xc + $step - $plate}] [expr {$yc + 0.82}]
        }
    }
    return [list $yfirst $x2 [expr {$xlast + $plate}]]
}

# Plate terminals on the right of a MIM array, each taken down to Metal3 at its own height
proc servo::mim_terminals {edge plate top ytop bottom ybottom} {
    variable runs
    paint_box m5 [expr {$edge - 1.0}] [expr {$ybottom - 0.5}] [expr {$edge + 2.0}] [expr {$ybottom + 0.5}]
    via 4 [expr {$edge + 1.5}] $ybottom
    via 3 [expr {$edge + 1.5}] $ybottom
    paint_box m4 [expr {$edge + 1.25}] [expr {$ybottom - 0.25}] [expr {$edge + 1.75}] [expr {$ybottom + 0.25}]
    lappend runs [list $bottom [snap [expr {$edge + 1.5}]] [snap $ybottom]]

    paint_box m6 [expr {$plate - 1.0}] [expr {$ytop - 0.82}] [expr {$edge + 3.9}] [expr {$ytop + 0.82}]
    via 5 [expr {$edge + 3.0}] $ytop
    via 4 [expr {$edge + 3.0}] $ytop
    via 3 [expr {$edge + 3.0}] $ytop
    paint_box m4 [expr {$edge + 2.75}] [expr {$ytop - 0.25}] [expr {$edge + 3.25}] [expr {$ytop + 0.25}]
    lappend runs [list $top [snap [expr {$edge + 3.0}]] [snap $ytop]]
}

proc servo::label_at {text x y layer} {
    paint_box $layer [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $text c $layer
    if {$text in {VDD VSS DRIVE VCM OUT IBIAS}} {
        select area label
        port make
        select clear
    }
}

# Spines at the bank's columns through every channel and cap run of their net, then every
# drop and track; bank nets are named at the top of their spine, the rest on a track
proc servo::wire {bank} {
    variable runs
    variable first
    foreach {net x} $bank {
        set heights {}
        foreach run $runs {
            lassign $run rnet xr yr
            if {$rnet eq $net} {
                paint_box m3 $xr [expr {$yr - 0.2}] $x [expr {$yr + 0.2}]
                via 3 $x $yr
                lappend heights $yr
            }
        }
        channel::spine $net $x {} $heights
    }
    set spines [channel::wire]
    foreach {net x} $bank {
        label_at $net $x [lindex [dict get $spines $net] 2] m4
    }
    dict for {net spot} $first {
        if {![dict exists $bank $net]} {
            label_at $net {*}$spot m3
        }
    }
}

proc draw_crovane_servo {} {
    # Sizes, as in the schematic. Pairs and mirrors are drawn as two fingers a side
    # (ABBA), the bias mirror as unit fingers, long resistors as equal segments.
    set pair_w 10;    set pair_l 10      ;# xm1 xm2
    set mirror_w 6;   set mirror_l 6     ;# xm3 xm4
    set ppair_w 4;    set ppair_l 2      ;# xm5 xm6
    set pmirror_w 4;  set pmirror_l 4    ;# xm7 xm8
    set unit_w 2;     set unit_l 2       ;# bias mirror unit
    set units_b 5;    set units_pt 10;   set units_rs 10;   set units_os 50
    set tail_w 1;     set tail_l 10      ;# xmt
    set follow_w 4;   set follow_l 1;    set follow_m 5     ;# xmo, and xmrf alone
    set rep_w 5;      set rep_l 0.5      ;# xmr
    set filter_l 1350; set filter_n 30   ;# xrlp, rhigh w=1
    set load_l 232;   set load_n 6       ;# xrd1-6, rppd w=1
    set degen_l 24.5; set degen_n 6      ;# xrs1-6
    set ccomp 115;    set cfilter 33;    set cpreset 38     ;# MIM sides

    channel::reset
    set servo::count 0
    set servo::current 0
    set servo::first {}
    set servo::runs {}
    set gap 1.2

    # The replica load keeps the driver's 232 um unit, so the ratio of 30 holds with
    # the contact resistance included. Its six units lie turned along the bottom.
    set top [servo::channel {VDD replica_drain VSS} 0]
    set ystrip [expr {$top + 1.4}]
    set load [list w 1 l $load_l nx $load_n bar 0 guard 0 vias 0]
    lassign [measure rppd $load] load_across load_along
    set top [expr {$ystrip + $load_across + 1.4}]

    # resistor channel; the MIM terminals sit at heights of the resistor row above it
    set top [servo::channel {DRIVE VSS filtered replica_source} [expr {$top + 0.6}]]
    set ylow [expr {$top + 1.4}]

    # MIM caps at the left, each with its plate terminals on its right side
    lassign [servo::mim xccomp 0 $ylow $ccomp] yrow edge plate
    servo::mim_terminals $edge $plate integrator [expr {$yrow + 4}] preset [expr {$yrow - 4}]
    set xcaps [expr {$edge + 8.0}]
    lassign [servo::mim xclp $xcaps $ylow $cfilter] yrow edge plate
    servo::mim_terminals $edge $plate filtered [expr {$yrow + 4}] VSS [expr {$yrow - 4}]
    lassign [servo::mim xcp $xcaps [expr {[lindex [bounds xclp] 3] + 3.4}] $cpreset] yrow edge2 plate
    servo::mim_terminals $edge2 $plate preset [expr {$yrow + 4}] VSS [expr {$yrow - 4}]

    # spine bank, sensitive nets between quiet ones, then the rows
    set bank {}
    set x [expr {max($edge, $edge2) + 6.0}]
    foreach net {filtered VSS preset VDD integrator IBIAS replica_drain replica_source replica_gate OUT} {
        lappend bank $net $x
        set x [expr {$x + 1.0}]
    }
    set x0 [expr {$x + 3.0}]

    # replica load strip, drawn now that the rows' left edge is known
    set taps {}
    for {set k 1} {$k < $load_n} {incr k} { dict set taps [expr {$k - 1}] load$k }
    set servo::current 0
    lassign [servo::resistor xrd rppd [expr {$x0 + 50.0 - $load_along}] $ystrip 1 $load_l $load_n \
        VDD replica_drain $taps 1] x1 y1 x2 y2
    servo::ring p [expr {$x1 - 1.4}] [expr {$y1 - 1.4}] [expr {$x2 + 1.4}] [expr {$y2 + 1.4}]
    set servo::current 1

    # rhigh filter and the rppd degeneration
    set ybottom $ylow
    lassign [servo::resistor xrlp rhigh $x0 $ybottom 1 [expr {$filter_l / double($filter_n)}] $filter_n \
        DRIVE filtered {}] - - x rtop
    set taps {}
    for {set k 1} {$k < $degen_n} {incr k} { dict set taps [expr {$k - 1}] degen$k }
    lassign [servo::resistor xrs rppd [expr {$x + 3}] $ybottom 1 $degen_l $degen_n \
        replica_source VSS $taps] - - x y
    set rtop [expr {max($rtop, $y)}]
    servo::ring p [expr {$x0 - 1.4}] [expr {$ybottom - 1.4}] [expr {$x + 1.4}] [expr {$rtop + 1.4}]
    set y [expr {$rtop + 2.0}]

    # bias mirror: output halves below and above the reference row
    set dummy [list n $unit_w $unit_l 1 {VSS VSS} VSS $gap]
    set half [expr {$units_os / 2}]
    foreach rowname {low mid high} {
        if {$rowname eq "mid"} {
            set items [list [list xdb1 {*}$dummy]]
            foreach {name count net} [list xmpt $units_pt replica_tail xmb $units_b IBIAS xmrs $units_rs replica_gate] {
                set nets {}
                for {set j 0} {$j <= $count} {incr j} { lappend nets [expr {$j % 2 ? "VSS" : $net}] }
                lappend items [list $name n $unit_w $unit_l $count $nets IBIAS $gap]
            }
            lappend items [list xdb2 {*}$dummy]
            set channel {replica_tail IBIAS replica_gate VSS}
        } else {
            set nets {}
            for {set j 0} {$j <= $half} {incr j} { lappend nets [expr {$j % 2 ? "VSS" : "OUT"}] }
            set items [list [list xd${rowname}1 {*}$dummy] \
                [list xmos_$rowname n $unit_w $unit_l $half $nets IBIAS $gap] \
                [list xd${rowname}2 {*}$dummy]]
            set channel {OUT VSS IBIAS}
        }
        set top [servo::channel $channel $y]
        lassign [servo::row $x0 [expr {$top + 1.4}] $items] right rowtop
        servo::ring p [expr {$x0 - 1.4}] $top [expr {$right + 1.4}] [expr {$rowtop + 1.4}]
        set y [expr {$rowtop + 2.0}]
    }

    # followers, replica driver and the OTA tail source
    set nets {}
    for {set j 0} {$j <= $follow_m} {incr j} { lappend nets [expr {$j % 2 ? "OUT" : "VDD"}] }
    set top [servo::channel {VDD OUT integrator preset replica_gate replica_source tail IBIAS replica_drain VSS} $y]
    lassign [servo::row $x0 [expr {$top + 1.4}] [list \
        [list xmo n $follow_w $follow_l $follow_m $nets integrator $gap] \
        [list xmrf n $follow_w $follow_l 1 {VDD replica_gate} preset 3.0] \
        [list xmr n $rep_w $rep_l 1 {replica_drain replica_source} replica_gate 3.0] \
        [list xmt n $tail_w $tail_l 1 {tail VSS} IBIAS $gap]]] right rowtop
    servo::ring p [expr {$x0 - 1.4}] $top [expr {$right + 1.4}] [expr {$rowtop + 1.4}]
    set y [expr {$rowtop + 2.0}]

    # OTA pairs, ABBA between dummies: A drains at both ends, B in the middle, tails between
    set w [expr {$pair_w / 2.0}]
    set pw [expr {$ppair_w / 2.0}]
    set top [servo::channel {tail mirror integrator VSS filtered VCM replica_drain replica_tail preset replica_mirror} $y]
    lassign [servo::row $x0 [expr {$top + 1.4}] [list \
        [list xdp1 n $w $pair_l 1 {VSS VSS} VSS $gap] \
        [list xm12 n $w $pair_l 4 {mirror tail integrator tail mirror} {filtered VCM VCM filtered} $gap] \
        [list xdp2 n $w $pair_l 1 {VSS VSS} VSS 4.0] \
        [list xdq1 n $pw $ppair_l 1 {VSS VSS} VSS $gap] \
        [list xm56 n $pw $ppair_l 4 {replica_mirror replica_tail preset replica_tail replica_mirror} \
            {replica_drain VCM VCM replica_drain} $gap] \
        [list xdq2 n $pw $ppair_l 1 {VSS VSS} VSS $gap]]] right rowtop
    servo::ring p [expr {$x0 - 1.4}] $top [expr {$right + 1.4}] [expr {$rowtop + 1.4}]
    lassign [bounds xm12] pair_x1 - pair_x2
    lassign [bounds xm56] ppair_x1 - ppair_x2
    set y [expr {$rowtop + 2.0}]

    # PMOS mirrors centred over their pairs, ABBA with the gates joined
    set w [expr {$mirror_w / 2.0}]
    set pw [expr {$pmirror_w / 2.0}]
    set top [servo::channel {VDD mirror integrator replica_mirror preset} $y]
    set ybase [expr {$top + 2.4}]
    set items [list \
        [list xdm1 p $w $mirror_l 1 {VDD VDD} VDD 0.4] \
        [list xm34 p $w $mirror_l 4 {mirror VDD integrator VDD mirror} mirror 0.4] \
        [list xdm2 p $w $mirror_l 1 {VDD VDD} VDD 0.4]]
    set left [expr {($pair_x1 + $pair_x2 - [servo::width $items]) / 2.0}]
    lassign [servo::row $left $ybase $items] right rowtop
    set items [list \
        [list xdn1 p $pw $pmirror_l 1 {VDD VDD} VDD 0.4] \
        [list xm78 p $pw $pmirror_l 4 {replica_mirror VDD preset VDD replica_mirror} replica_mirror 0.4] \
        [list xdn2 p $pw $pmirror_l 1 {VDD VDD} VDD 0.4]]
    set x [expr {max($right + 3.0, ($ppair_x1 + $ppair_x2 - [servo::width $items]) / 2.0)}]
    lassign [servo::row $x $ybase $items] right rowtop2
    set rowtop [expr {max($rowtop, $rowtop2)}]
    servo::ring n [expr {min($x0, $left) - 1.4}] [expr {$top + 1.0}] [expr {$right + 1.4}] [expr {$rowtop + 1.4}]

    # Fill kept off the pairs, mirrors, bias rows, followers, resistors and capacitors
    nofill_over xccomp xclp xcp xrd xrlp xrs xdb1 xmpt xmb xmrs xdb2 \
        xdlow1 xmos_low xdlow2 xdhigh1 xmos_high xdhigh2 xmo xmrf xmr \
        xdp1 xm12 xdp2 xdq1 xm56 xdq2 xdm1 xm34 xdm2 xdn1 xm78 xdn2

    # local spines over the devices they join, then every wire
    lappend bank mirror [expr {$pair_x1 + 5.0}] tail [expr {$pair_x2 - 5.0}] \
        replica_mirror [expr {$ppair_x1 + 1.0}] replica_tail [expr {$ppair_x2 - 1.0}]
    servo::wire $bank
}
