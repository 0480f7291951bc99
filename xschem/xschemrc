source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
# a cell netlists as a subcircuit, a testbench as a deck
set top_is_subckt [expr {![info exists env(SNERRA_BENCH)]}]
set spiceprefix 1
