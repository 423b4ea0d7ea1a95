# Parasitic extraction (R and C, or C only; flat) of one cell with Magic.
#
# Inputs, from the environment (the Makefile's pex target sets them; a tile's pex step too):
#   PEX_GDS  layout to read                       (e.g. build/udamp_ota.gds)
#   PEX_TOP  top cell in it                       (default udamp_ota)
#   PEX_OUT  raw flat SPICE netlist to write       (e.g. build/pex/udamp_ota_raw.spice)
#   PEX_RESISTANCE  1: R and C (default); 0: C only, each net one node, as a tile's drain
#            balance reads it (udamp.tile.parasitics)
# Magic's side files (.ext, .sim, .nodes, .res.ext) go beside PEX_OUT.
#
# Run:
#   PDK=ihp-sg13g2 PEX_GDS=... PEX_OUT=... magic -dnull -noconsole \
#     -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc signoff/extract.tcl
#
# Magic can end with exit 0 after an error: the caller checks PEX_OUT itself
# (python -m udamp.pex wrap refuses a missing or device-less netlist).
# The raw netlist keeps Magic's port order and device lines; udamp.pex wraps it.
#
# Known limit (Magic 8.3.629): extresist books each coupling cap of a net it splits as a cap to
# substrate, and ext2spice still writes the coupling caps of nets that keep their label name.
# Compared on udamp_ota with a C-only extraction of the same GDS, ol at typ moved by under a
# per cent in UGB and a fraction of a degree in PM between the two, so the R+C netlist stands
# (README, the post-layout diagnosis, has the node-by-node split). Compare again when the layout
# changes shape.

proc pex_env {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    if {$default eq ""} { error "extract.tcl: environment variable $name is not set" }
    return $default
}

proc pex_run {} {
    set gds [file normalize [pex_env PEX_GDS ""]]
    set top [pex_env PEX_TOP udamp_ota]
    set out [file normalize [pex_env PEX_OUT ""]]
    file mkdir [file dirname $out]
    cd [file dirname $out]
    file delete -force $out

    # The rc file seeds Magic's random generator from the clock; fix it so two
    # runs on one GDS write the same netlist.
    random seed 1
    gds read $gds
    if {[lsearch -exact [cellname list allcells] $top] < 0} {
        error "extract.tcl: no cell $top in $gds"
    }
    # Flatten: extracted hierarchically, the PCell cell named rppd becomes a
    # subckt that collides with the kit's rppd model.
    load $top
    select top cell
    set flat ${top}_flat
    flatten $flat
    load $flat
    # Until the source cell is gone, Magic keeps it as the edit cell and
    # ext2sim/port act on it instead of the flat copy.
    cellname delete $top
    select top cell
    # GDS text (datatype 25) reads as plain labels; ports make ext2spice put
    # them in the .subckt line (in Magic's order; udamp.pex reorders).
    port makeall

    # C: area, perimeter and coupling; R: extresist on every net.
    set with_r [pex_env PEX_RESISTANCE 1]
    extract do local
    extract do capacitance
    extract do coupling
    if {$with_r} { extract do resistance } else { extract no resistance }
    extract all
    if {$with_r} {
        ext2sim labels on
        ext2sim
        extresist all
    }
    ext2spice format ngspice
    ext2spice subcircuit top on
    ext2spice cthresh 0
    if {$with_r} { ext2spice extresist on }
    ext2spice -o $out
    if {![file exists $out]} { error "extract.tcl: ext2spice wrote no $out" }
    puts "extract.tcl: wrote $out"
}

if {[catch pex_run msg]} {
    puts stderr $msg
    exit 1
}
quit -noprompt
