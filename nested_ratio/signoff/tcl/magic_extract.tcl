# Magic extraction of one GDS cell for LVS (mode lvs) or for simulation with parasitics (mode pex).
# The caller sets: gds, top, outdir, mode. Writes <outdir>/<top>.spice (lvs) or <outdir>/<top>.pex.spice.
if {[catch {
    gds read $gds
    load $top
    select top cell
    file mkdir $outdir/ext
    extract path $outdir/ext
    if {$mode eq "lvs"} {
        extract all
        ext2spice lvs
        ext2spice -p $outdir/ext -o $outdir/$top.spice
    } else {
        # R+C: flatten first, then resistance extraction (TOOLNOTES)
        flatten ${top}_flat
        load ${top}_flat
        select top cell
        extract all
        extresist tolerance 10
        extresist all
        ext2spice lvs
        ext2spice cthresh 0
        ext2spice extresist on
        ext2spice -p $outdir/ext -o $outdir/$top.pex.spice
    }
    puts "NESTED_DONE"
} err]} {
    puts "NESTED_ERROR $err"
}
quit -noprompt
