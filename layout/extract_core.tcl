# FLAT COPY
# The core is extracted flat, as the LVS and pex checks extract it, so that the
# wiring capacitance comes out the same.
gds readonly true
gds read build/layout/mixer_core.gds
load mixer_core
select top cell
flatten mixer_core_flat
load mixer_core_flat

# EXTRACTION
# Fingers stay apart here and are merged afterwards by layout/merge_fingers.py,
# because Magic's merge keeps the first finger's junction areas for the whole device.
set dir build/layout/extract
file mkdir $dir
set root [pwd]
cd $dir
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice merge none
ext2spice -o mixer_core_flat.spice
cd $root

# HBT EMITTERS
# Magic leaves the emitter of the kit's npn13G2 cell on a node of its own, named
# after the corner of its emitter contact. The emitter's net is the one of the via1
# over that corner.
set ext [open $dir/mixer_core_flat.ext]
set text [read $ext]
close $ext
set out [open $dir/emitters.txt w]
foreach line [split $text \n] {
    if {![regexp {^device msubckt npn13g2 } $line]} {
        continue
    }
    if {![regexp {"(a_(n?[0-9]+)_(n?[0-9]+)#)"} $line -> node x y]} {
        puts stderr "extract_core: no emitter node in: $line"
        exit 1
    }
    set x [string map {n -} $x]
    set y [string map {n -} $y]
    select clear
    box [expr {$x + 1}]i [expr {$y + 1}]i [expr {$x + 2}]i [expr {$y + 2}]i
    select area via1
    set net [getnode]
    if {$net eq ""} {
        puts stderr "extract_core: no via1 over emitter $node"
        exit 1
    }
    puts $out "$node $net"
}
close $out
quit -noprompt
