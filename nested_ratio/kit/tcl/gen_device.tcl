# Draw one kit device with Magic's own sky130 generator and write it as GDS.
# The caller sets: dev (e.g. sky130_fd_pr__nfet_01v8), params (a dict), cell, out (GDS path).
# The generator's _check step clamps illegal values; the Python side refuses those sizes first,
# and the clamped dict is printed so the caller can see that nothing was changed.
if {[catch {
    load $cell -silent
    set p [dict merge [sky130::${dev}_defaults] $params]
    set p [sky130::${dev}_check $p]
    puts "NESTED_PARAMS $p"
    sky130::${dev}_draw $p
    gds write $out
} err]} {
    puts "NESTED_ERROR $err"
    quit -noprompt
}
puts "NESTED_DONE"
quit -noprompt
