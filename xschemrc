# xschem set-up for kilnpll: the project's FinFET symbols in cells/, then xschem's own devices.
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH [file dirname [file normalize [info script]]]/cells
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library
set top_is_subckt 1
set undo_type memory
