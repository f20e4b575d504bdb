set PROJECT_ROOT [file dirname [file normalize [info script]]]
append XSCHEM_LIBRARY_PATH :$PROJECT_ROOT/schematic/sym
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
set top_is_subckt 1
set netlist_type spice
