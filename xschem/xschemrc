# ============================================================================
# xschemrc  xschem set-up of the cell schematics
# ============================================================================

# kit symbols and settings
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc

# cell symbols
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# A cell netlists as a .subckt in its symbol's port order, and with the kit's
# lvs_format lines (W, L, nf and m only), which are what netgen compares.
set top_is_subckt 1
set lvs_netlist   1
