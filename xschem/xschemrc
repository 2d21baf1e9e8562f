# the kit's rc takes PDK from the environment, which may name another kit
set project_xschem [file dirname [file normalize [info script]]]
set ::env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :$project_xschem
set netlist_dir $project_xschem/../build/netlist
