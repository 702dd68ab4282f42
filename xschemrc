# ============================================================================
# xschemrc  kit libraries plus the project's own cells
# ============================================================================
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]/cells

# Leaf cells are netlisted as subcircuits, so that the levels above can use them
set top_is_subckt 1
