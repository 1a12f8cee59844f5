if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq {}} {
  puts stderr "diode-domino xschemrc: PDK_ROOT is not set"
} else {
  source $::env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
}

# Templates and their symbols
append XSCHEM_LIBRARY_PATH :[file normalize [file dirname [info script]]]
