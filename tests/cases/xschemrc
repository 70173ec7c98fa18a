# xschem set-up for the symbol test

# Find the symbols from this file's own place, so the test runs from any folder
set project_root [file normalize [file join [file dirname [info script]] .. ..]]

# Search the project's symbols, then xschem's devices for the pins
set XSCHEM_LIBRARY_PATH $project_root/symbols:$XSCHEM_SHAREDIR/xschem_library/devices
