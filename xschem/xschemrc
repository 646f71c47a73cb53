# =============================================================================
# xschemrc          xschem setup for the KEDRI symbol and testbench
# =============================================================================

set kedri_xschem_dir [file dirname [file normalize [info script]]]

# -----------------------------------------------------------------------------
# Kit
# -----------------------------------------------------------------------------
# The kit is taken from PDK_ROOT alone. xschem goes on after a Tcl error in
# this file and writes a netlist without the kit, so a missing kit exits.

if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
    puts stderr "xschemrc: PDK_ROOT is not set"
    exit 1
}
set PDK_ROOT        $env(PDK_ROOT)
set PDK             sky130A
set SKYWATER_MODELS ${PDK_ROOT}/${PDK}/libs.tech/combined

foreach kit_file [list ${PDK_ROOT}/${PDK}/libs.tech/xschem/sky130_fd_pr/corner.sym \
                       ${SKYWATER_MODELS}/sky130.lib.spice] {
    if {![file isfile $kit_file]} {
        puts stderr "xschemrc: $kit_file is missing, check PDK_ROOT"
        exit 1
    }
}

# -----------------------------------------------------------------------------
# Symbol search path
# -----------------------------------------------------------------------------
# Nothing under ~/.xschem is searched, so every run sees the same symbols.

set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH $kedri_xschem_dir
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library
append XSCHEM_LIBRARY_PATH :${PDK_ROOT}/${PDK}/libs.tech/xschem

set XSCHEM_START_WINDOW $kedri_xschem_dir/kedri_tb.sch

# cells/ of this tree, for the testbench's includes
set kedri_cells [file normalize $kedri_xschem_dir/../cells]

# -----------------------------------------------------------------------------
# Netlists
# -----------------------------------------------------------------------------

set netlist_type spice
set netlist_dir  [file normalize $kedri_xschem_dir/../build/xschem]
