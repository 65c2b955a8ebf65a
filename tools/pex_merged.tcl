# Extraction for simulation with parallel devices merged (Magic, capacitance only).
# Run in the output folder: magic -dnull -noconsole -rcfile SKY130A.magicrc pex_merged.tcl, with
# PEX_GDS (the GDS), PEX_CELL (its top cell) and PEX_OUT (the netlist) in the environment.
# The settings are those of a flat, capacitance-only LVS extraction (ext2spice lvs, hierarchy off),
# plus `merge aggressive`: devices in parallel with the same W and L become one device of M units,
# as the schematic writes them with m; and `cthresh 0.1`: capacitances under 0.1 fF are left out
# (in offset_dac, 392 of 892, 0.8 % of the total). A DAC of a few hundred unit fingers then
# simulates at about the schematic's cost. The Makefile then gives each merged device the kit's
# mult = M, so that its mismatch draw has the sigma of M units' area, as the schematic's does.
crashbackups stop
drc off
if {[catch {
    gds read $::env(PEX_GDS)
    if {[cellname list exists $::env(PEX_CELL)] eq 0} {error "no cell $::env(PEX_CELL) in $::env(PEX_GDS)"}
    load $::env(PEX_CELL)
    select top cell
    expand
    extract do local
    extract no resistance
    extract do aliases
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0.1
    ext2spice merge aggressive
    ext2spice -o $::env(PEX_OUT)
} problem]} {
    puts "PEX ERROR: $problem"
    quit -noprompt
}
puts "PEX DONE"
quit -noprompt
