# Capacitance that Magic extracts from a coil GDS, to compare with luncoil's Cox.
# usage: COIL_GDS=... COIL_CELL=... magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc verify/magic_cap.tcl
crashbackups stop
drc off
if {[catch {
    gds read $::env(COIL_GDS)
    if {[cellname list exists $::env(COIL_CELL)] eq 0} { error "no cell $::env(COIL_CELL) in $::env(COIL_GDS)" }
    load $::env(COIL_CELL)
    select top cell
    expand
    extract no resistance
    extract all
    ext2spice cthresh 0
    ext2spice -o coil_cap.spice
} problem]} {
    puts "magic_cap: $problem"
    quit -noprompt
}
puts "magic_cap: done"
quit -noprompt
