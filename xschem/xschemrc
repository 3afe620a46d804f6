# pohtap xschem set-up: the project's ASAP7 device symbols, then xschem's own devices library.
set POHTAP_XSCHEM [file dirname [file normalize [info script]]]
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH $POHTAP_XSCHEM
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
append XSCHEM_LIBRARY_PATH :[file dirname $POHTAP_XSCHEM]/cells
# a leaf schematic netlists as a .subckt whose ports are its pins
set top_is_subckt 1
set spiceprefix 1
set undo_type memory
