# xschem set-up for patap: the system's rc, the leaf cells netlisted as subcircuits,
# and the project's device symbols (sym/) on the library path.
source /usr/local/share/xschem/xschemrc
set top_is_subckt 1
set undo_type memory
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]/sym
