# Flat extraction of kit cells with coupling capacitance and no resistance

proc extract_cells {} {
    # Inputs set by lib/lagchar/extract.tcl
    foreach name {LAGCHAR_GDS LAGCHAR_CELLS LAGCHAR_RUN_DIR} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set gds $::env(LAGCHAR_GDS)
    set cells $::env(LAGCHAR_CELLS)
    set run_dir $::env(LAGCHAR_RUN_DIR)
    if {![file readable $gds]} {
        error "cannot read $gds"
    }
    cd $run_dir
    file delete done

    # Layout
    gds readonly true
    gds rescale false
    gds read $gds

    # Magic creates an empty cell when asked to load an unknown name, so we
    # check every name before extracting anything.
    foreach cell $cells {
        if {[cellname list exists $cell] ne $cell} {
            error "$cell is not in $gds"
        }
    }

    # Extraction options
    extract do local
    extract do capacitance
    extract do coupling
    extract no resistance
    extract no length

    # We set the netlist options one by one, since "ext2spice lvs" turns
    # hierarchy and black boxes on and drops every capacitor. With scale off,
    # W and L come out as bare microns, which the kit models read through
    # their ".option scale=1.0u".
    ext2spice format ngspice
    ext2spice cthresh 0
    ext2spice rthresh infinite
    ext2spice merge none
    ext2spice scale off
    ext2spice extresist off
    ext2spice hierarchy off
    ext2spice blackbox off
    ext2spice subcircuits top on
    ext2spice renumber off
    ext2spice global off
    ext2spice short none

    # Cells
    foreach cell $cells {
        file delete $cell.spice
        load $cell
        select top cell
        extract all
        ext2spice
        if {![file exists $cell.spice]} {
            error "ext2spice wrote no netlist for $cell"
        }
    }

    # The caller trusts the netlists only when this file exists
    set channel [open done w]
    puts $channel $cells
    close $channel
}

# An error that escapes the script leaves Magic with exit status 0, so we
# catch it here and exit with 1.
if {[catch {extract_cells} message]} {
    puts stderr "magic/extract.tcl: $message"
    exit 1
}
exit 0
