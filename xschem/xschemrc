# sustainbitcells xschem setup

# Kit setup
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  error "PDK_ROOT is not set, so the sky130A xschem setup cannot be found"
}
set env(PDK) sky130A
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# Library path
# The kit appends the user's own ~/.xschem library and XSCHEM_USER_LIBRARY_PATH.
# The path is rebuilt here so that netlists never depend on the caller's HOME.
set XSCHEM_LIBRARY_PATH [file dirname [file normalize [info script]]]
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library
append XSCHEM_LIBRARY_PATH :$env(PDK_ROOT)/sky130A/libs.tech/xschem

# No waveform server
# The kit opens a TCP port for bespice in every run, which batch runs started
# together would compete for.
unset -nocomplain bespice_listen_port
