# Project xschemrc for diode-domino.
# Sources the SKY130 kit's xschemrc, then adds this folder (the templates)
# to the symbol search path.  Use from the project root:
#   xschem --rcfile xschem/xschemrc xschem/dom_and2.sch
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq {}} {
  puts stderr "diode-domino xschemrc: PDK_ROOT is not set"
} else {
  source $::env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
}
append XSCHEM_LIBRARY_PATH :[file normalize [file dirname [info script]]]
