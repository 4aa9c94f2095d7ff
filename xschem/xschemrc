# =============================================================================
# xschemrc   GRIFO schematic search path over the SKY130 kit
# =============================================================================

source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# concurrent netlist runs share no undo files
set undo_type memory
set top_is_subckt 1
