# ==============================================================================
# xschemrc                   xschem start-up for the bluprim symbol library
# ==============================================================================

# Symbols are placed as bluprim/NAME.sym, as the kit's are placed as
# sky130_fd_pr/NAME.sym, so the folder above this one goes on the path.

set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
append XSCHEM_LIBRARY_PATH :[file dirname [file dirname [file normalize [info script]]]]

# Block symbols, which make writes as build/symbols/bluprim/NAME.sym, and the
# block schematics that they name as FOLDER/NAME.sch
set bluprim_root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
append XSCHEM_LIBRARY_PATH :$bluprim_root/build/symbols
append XSCHEM_LIBRARY_PATH :$bluprim_root/blocks

# Kit symbols, for a block that places a kit device itself
if {[info exists env(PDK_ROOT)] && [file isdir $env(PDK_ROOT)/sky130A/libs.tech/xschem]} {
  append XSCHEM_LIBRARY_PATH :$env(PDK_ROOT)/sky130A/libs.tech/xschem
}
