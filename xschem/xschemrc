# ditphase xschem setup

# load the SKY130 kit setup
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# add the project cells
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
