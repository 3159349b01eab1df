# Magic extraction of one flat GDS cell. The caller sets: gds, top, outdir, mode.
#   mode lvs: devices and connectivity            -> <outdir>/<top>.spice
#   mode pex: two netlists of the same extraction -> <outdir>/<top>.c.spice (every capacitance,
#             coupling included, flat) and <outdir>/<top>.r.spice (the resistance network from
#             extresist). extresist moves each coupling capacitance to the substrate at both ends
#             (Magic issue #550), so its capacitors are not used: pex.py joins the R network of
#             the one with the capacitors of the other.
#   mode cap: capacitance only, every one (cthresh 0), coupling kept, flat -> <outdir>/<top>.cap.spice
#             (signoff/capx.py: the capacitance a primitive's nets see, its devices included)
# The caller may also set `ports` (a list): the layout's declared port order. ext2spice writes the
# .subckt line in port index order, which Magic gives in GDS label reading order; each declared port
# gets the next index after every existing one, in the declared order, so the line follows it. A
# declared port without a label is printed (NESTED_NO_PORT) and left out of the line, where the
# LVS step finds it missing.
if {[catch {
    gds read $gds
    load $top
    select top cell
    if {[info exists ports]} {
        set index [port last]
        if {$index eq "" || $index < 0} {
            set index 0
        }
        foreach p $ports {
            if {[port $p exists] ne "1"} {
                puts "NESTED_NO_PORT $p"
                continue
            }
            port $p index [incr index]
        }
    }
    file mkdir $outdir/ext
    extract path $outdir/ext
    extract all
    if {$mode eq "lvs"} {
        ext2spice lvs
        ext2spice -p $outdir/ext -o $outdir/$top.spice
    } elseif {$mode eq "cap"} {
        ext2spice lvs
        ext2spice hierarchy off
        ext2spice subcircuits top on
        ext2spice cthresh 0
        ext2spice -p $outdir/ext -o $outdir/$top.cap.spice
    } else {
        ext2spice lvs
        ext2spice hierarchy off
        ext2spice subcircuits top on
        ext2spice cthresh 0
        ext2spice -p $outdir/ext -o $outdir/$top.c.spice
        extresist tolerance 10
        extresist all
        ext2spice lvs
        ext2spice hierarchy off
        ext2spice subcircuits top on
        ext2spice cthresh 0
        ext2spice extresist on
        ext2spice -p $outdir/ext -o $outdir/$top.r.spice
    }
    puts "NESTED_DONE"
} err]} {
    puts "NESTED_ERROR $err"
}
quit -noprompt
