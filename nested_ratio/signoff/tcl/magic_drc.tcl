# Magic full-style DRC of one GDS cell. The caller sets: gds (path), top (cell name).
# Prints one NESTED_DRC line per rule with its error-tile count, then NESTED_DRC_TOTAL.
# Magic counts error tiles, not violations: zero against non-zero is all that is compared.
if {[catch {
    gds read $gds
    load $top
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set total 0
    foreach {why boxes} [drc listall why] {
        set n [llength $boxes]
        incr total $n
        puts "NESTED_DRC $n $why"
    }
    puts "NESTED_DRC_TOTAL $total"
} err]} {
    puts "NESTED_ERROR $err"
}
quit -noprompt
