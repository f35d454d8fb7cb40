# Magic driver: draws each block named in CROVANE_BLOCKS and writes its .mag and GDS under build/layout
set root [pwd]
set blocks [string map {, " "} $env(CROVANE_BLOCKS)]
file mkdir build/layout

# gencell subcells are written beside each top cell, so the .mag files read back on their own
foreach block $blocks {
    file delete build/layout/crovane_$block.magic.gds
    if {[catch {
        source $root/layout/$block.tcl
        cd $root/build/layout
        # a .mag left from an earlier run would be read back and drawn over
        file delete crovane_$block.mag
        load crovane_$block -force
        draw_crovane_$block
        select top cell
        writeall force crovane_$block {*}[cellname list children crovane_$block]
        gds write crovane_$block.magic.gds
        cd $root
    } problem]} {
        puts stderr "layout of $block: $problem"
        exit 1
    }
}
quit -noprompt
