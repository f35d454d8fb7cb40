# Crovane layout: draws each block named in CROVANE_BLOCKS, then saves its .mag and GDS in build/layout

# Coordinates stay on the 5 nm grid
proc snap {value} {
    return [expr {round($value * 200) / 200.0}]
}

# Placement
# Every instance is moved so that its bounding box starts at (x, y), turned a quarter left
# first if asked; its terminals are then found from the generator's own labels.
proc place {name device parameters x y {turned 0}} {
    global offset fingers turn
    set fingers($name) [expr {[dict exists $parameters nf] ? [dict get $parameters nf] : 1}]
    set turn($name) $turned
    box values 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$parameters
    set top [cellname list window]
    load [instance list celldef $name]
    select top cell
    lassign [box values] ix0 iy0 ix1 iy1
    load $top
    select cell $name
    if {$turned} { clockwise 270 }
    move to $x $y
    lassign [box values] ox0 oy0 ox1 oy1
    if {$turned} {
        set offset($name) [list [expr {$ox0 + $iy1}] [expr {$oy0 - $ix0}]]
    } else {
        set offset($name) [list [expr {$ox0 - $ix0}] [expr {$oy0 - $iy0}]]
    }
    select clear
    return [list $ox0 $oy0 $ox1 $oy1]
}

# Width and height a generator cell will take, from a copy placed and deleted again
proc measure {device parameters} {
    lassign [place measure_probe $device $parameters 0 0] x0 y0 x1 y1
    select cell measure_probe
    delete
    select clear
    return [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
}

# Move an instance by (dx, dy)
proc nudge {name dx dy} {
    global offset
    lassign [bounds $name] x0 y0
    select cell $name
    move to [expr {$x0 + $dx}] [expr {$y0 + $dy}]
    select clear
    lassign $offset($name) ox oy
    set offset($name) [list [expr {$ox + $dx}] [expr {$oy + $dy}]]
}

# Where a generator label lies, in the block's coordinates
proc terminal {name label} {
    global offset turn
    set top [cellname list window]
    load [instance list celldef $name]
    select top cell
    findlabel $label
    set spot [box values]
    load $top
    lassign $offset($name) dx dy
    lassign $spot sx sy
    if {$turn($name)} {
        return [list [snap [expr {$dx - $sy}]] [snap [expr {$sx + $dy}]]]
    }
    return [list [snap [expr {$sx + $dx}]] [snap [expr {$sy + $dy}]]]
}

proc bounds {name} {
    select cell $name
    set b [box values]
    select clear
    return $b
}

# Source and drain strips of a MOS instance, left to right
proc strips {name} {
    global fingers
    set many [expr {$fingers($name) > 1}]
    set first [lindex [terminal $name [expr {$many ? "D0" : "D"}]] 0]
    set pitch [expr {[lindex [terminal $name [expr {$many ? "S1" : "S"}]] 0] - $first}]
    set xs {}
    for {set k 0} {$k <= $fingers($name)} {incr k} {
        lappend xs [expr {$first + $k * $pitch}]
    }
    return $xs
}

# Drains (even strips) and sources (odd strips)
proc evens {items} {
    set out {}
    foreach {a b} $items { lappend out $a }
    return $out
}

proc odds {items} {
    set out {}
    foreach {a b} $items { if {$b ne ""} { lappend out $b } }
    return $out
}

# Gate contacts of a MOS instance: the x of each finger, then the y of the top and bottom rows.
# Leave the generator's conn_gates off: its Metal2 bar passes 0.105 um from the strips, under
# the 0.21 um spacing, so join the fingers' pads with a metal 3 track instead.
proc gates {name} {
    global fingers
    set xs [strips $name]
    set top [lindex [terminal $name [expr {$fingers($name) > 1 ? "G0" : "G"}]] 1]
    lassign [bounds $name] x0 y0 x1 y1
    set centres {}
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        lappend centres [expr {($a + $b) / 2.0}]
    }
    return [list $centres $top [expr {$y0 + $y1 - $top}]]
}

# Metal 2 over the top gate row, joining the listed strips of a one-finger MOS to its gate
proc strap {name indices} {
    set xs [strips $name]
    lassign [gates $name] centres top
    set chosen [lmap k $indices {lindex $xs $k}]
    set x0 [expr {min([tcl::mathfunc::min {*}$chosen] - 0.1, [lindex $centres 0])}]
    set x1 [expr {max([tcl::mathfunc::max {*}$chosen] + 0.1, [lindex $centres 0])}]
    paint_box m2 $x0 [expr {$top - 0.35}] $x1 [expr {$top + 0.145}]
}

# Fill exclusion
# Magic paints an obstruction type over the metal it blocks, so the boxes are written
# beside the GDS instead and fix_gds.py puts them on the kit's nofill layers.
set nofill {}
set shielding 0

proc nofill {x0 y0 x1 y1 {margin 1.0}} {
    global nofill
    lappend nofill [list [snap [expr {min($x0, $x1) - $margin}]] [snap [expr {min($y0, $y1) - $margin}]] \
        [snap [expr {max($x0, $x1) + $margin}]] [snap [expr {max($y0, $y1) + $margin}]]]
}

proc nofill_over {args} {
    foreach name $args {
        nofill {*}[bounds $name]
    }
}

# Everything the script paints is kept free of fill, for a high-impedance route
proc shielded {script} {
    global shielding
    incr shielding
    set code [catch {uplevel 1 $script} result]
    incr shielding -1
    return -code $code $result
}

# Wiring
proc paint_box {layer x0 y0 x1 y1} {
    box values [snap [expr {min($x0, $x1)}]] [snap [expr {min($y0, $y1)}]] [snap [expr {max($x0, $x1)}]] [snap [expr {max($y0, $y1)}]]
    paint $layer
    if {$::shielding} {
        nofill $x0 $y0 $x1 $y1
    }
}

# A straight run from (x0, y0) to (x1, y1), horizontal or vertical, its ends squared off at the points
proc run {layer width x0 y0 x1 y1} {
    set half [expr {$width / 2.0}]
    if {$y0 == $y1} {
        paint_box $layer $x0 [expr {$y0 - $half}] $x1 [expr {$y0 + $half}]
    } else {
        paint_box $layer [expr {$x0 - $half}] $y0 [expr {$x0 + $half}] $y1
    }
}

# Substrate (p) or well (n) tie: diffusion, metal 1 over it, contacts inset
proc tie {kind x0 y0 x1 y1} {
    paint_box hv${kind}sd $x0 $y0 $x1 $y1
    paint_box hv${kind}sc [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
    paint_box m1 $x0 $y0 $x1 $y1
}

# Metal 3 along y and metal 4 along x, reaching 0.3 um past the outermost of the points given
proc across {y args} {
    set xs [concat {*}$args]
    run m3 0.4 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] $y [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] $y
}

proc along {x args} {
    set ys [concat {*}$args]
    run m4 0.4 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] $x [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
}

# Vias from metal `from` up to metal `to`, centred on (x, y).
# TopVia1 needs a 1 um landing and a wide TopMetal1 pad around it.
proc via {x y from to {size 0.4}} {
    for {set level $from} {$level < $to} {incr level} {
        set half [expr {$level == 5 ? 0.5 : $size / 2.0}]
        paint_box via$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        if {$level == 5} {
            paint_box m6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
        }
    }
}

# Channels
# A channel is a stack of Metal3 tracks, one a net, under or between device rows. Pins drop
# to their net's track on Metal2, Metal4 spines join a net's tracks across channels, and
# nothing is painted until wire_channels, once every pin is known. Tracks only reach as
# far as their drops, spines and reach points.
namespace eval channel {
    variable tracks {}
    variable drops {}
    variable spines {}
    variable reach {}
    variable quiet {}
}

proc channel::reset {} {
    foreach name {tracks drops spines reach quiet} {
        variable $name
        set $name {}
    }
}

# Tracks listed from the bottom up, the first 0.6 um above bottom; returns the top track's y
proc channel::open {name nets bottom {pitch 0.9}} {
    variable tracks
    set y [expr {$bottom + 0.6}]
    foreach net $nets {
        dict set tracks $name $net [snap $y]
        set y [expr {$y + $pitch}]
    }
    return [snap [expr {$y - $pitch}]]
}

proc channel::track {name net} {
    variable tracks
    if {![dict exists $tracks $name $net]} {
        error "channel $name has no track for $net"
    }
    return [dict get $tracks $name $net]
}

proc channel::has {name net} {
    variable tracks
    return [dict exists $tracks $name $net]
}

# Metal2 from a pin at (x, y) to its net's track, width wide
proc channel::drop {name net x y {width 0.2}} {
    variable drops
    lappend drops [list $name $net [snap $x] [snap $y] $width]
}

# Metal4 spine at x through the net's tracks in the channels named (every channel holding
# the net when none are named); heights adds points that the block wires up itself
proc channel::spine {net x {names {}} {heights {}}} {
    variable spines
    lappend spines [list $net [snap $x] $names $heights]
}

# A track carried on to x, for a connection drawn apart
proc channel::extend {name net x} {
    variable reach
    dict lappend reach [list $name $net] [snap $x]
}

# Nets whose drops, tracks and spines are kept free of fill
proc channel::quiet {nets} {
    variable quiet
    lappend quiet {*}$nets
}

# Paints drops, spines and tracks. Returns a dict from each spine's net to its {x bottom top}.
proc channel::wire {} {
    variable tracks
    variable drops
    variable spines
    variable reach
    variable quiet

    foreach drop $drops {
        lassign $drop name net x y width
        set yt [track $name $net]
        set ::shielding [expr {$net in $quiet}]
        run m2 $width $x $y $x $yt
        via $x $yt 2 3 0.3
        extend $name $net $x
    }

    set ends {}
    foreach spine $spines {
        lassign $spine net x names heights
        if {$names eq {}} {
            dict for {name nets} $tracks {
                if {[dict exists $nets $net]} { lappend names $name }
            }
        }
        set ::shielding [expr {$net in $quiet}]
        set ys $heights
        foreach name $names {
            set yt [track $name $net]
            lappend ys $yt
            via $x $yt 3 4
            extend $name $net $x
        }
        along $x $ys
        dict set ends $net [list $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
    }

    dict for {key xs} $reach {
        lassign $key name net
        set ::shielding [expr {$net in $quiet}]
        across [track $name $net] $xs
    }
    set ::shielding 0
    return $ends
}

# Port label on metal, in the block's top cell
proc pin {name layer x y} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    label $name c $layer
    port make
}

# Blocks
cd [file dirname [file dirname [file normalize [info script]]]]
file mkdir build/layout
if {[catch {
    foreach block $env(CROVANE_BLOCKS) {
        source layout/$block.tcl
        load crovane_$block -force
        set nofill {}
        draw_crovane_$block
        select top cell
        puts "crovane_$block: [box values]"
        cd build/layout
        writeall force
        gds write crovane_$block.magic.gds
        set file [open crovane_$block.nofill w]
        foreach area $nofill { puts $file $area }
        close $file
        cd ../..
    }
} problem]} {
    puts stderr "layout: $problem"
    exit 1
}
quit -noprompt
