# Magic extraction of one cell from GDS, for LVS or for parasitic extraction (PEX).
# Sourced by a driver that ipmarg.signoff writes into the run folder; it sets:
#   gds_file   GDS to read            top_cell   cell to extract
#   mode       lvs | pex              out_file   SPICE netlist to write
#   probe_ports  labels (Metal1 text) to make ports before extraction, e.g. {Q QB}; empty for sign-off
#   with_res   1: also extract resistance (extresist), pex mode only
# Run with the kit's magicrc: magic -dnull -noconsole -rcfile $PDK_ROOT/.../ihp-sg13g2.magicrc driver.tcl

gds read $gds_file
load $top_cell
select top cell

# Bench-only ports (the storage nodes of the bitcell): a named label becomes a port of the extracted subckt.
foreach name $probe_ports {
    if {[catch {findlabel $name} err]} {
        puts stderr "ipmarg-extract: label $name not found in $top_cell"
        quit -noprompt
    }
    select area label
    port make
}
select top cell

if {$mode == "lvs"} {
    extract all
    ext2spice lvs
    ext2spice -o $out_file
} else {
    # Do not mix `extract path` with `extract do local`: all files stay in this run folder.
    extract do local
    extract do capacitance
    extract do coupling
    if {$with_res} {
        extract do resistance
    }
    extract all
    if {$with_res} {
        ext2sim labels on
        ext2sim
        extresist tolerance 10
        extresist all
    }
    ext2spice lvs
    ext2spice cthresh 0
    if {$with_res} {
        ext2spice extresist on
    }
    ext2spice -o $out_file
}
puts stdout "ipmarg-extract: wrote $out_file"
quit -noprompt
