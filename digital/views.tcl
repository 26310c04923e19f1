# ----------------------------------------------------------------------------
# views.tcl  netlists and abstract of the routed digital block
# ----------------------------------------------------------------------------

# The converter's LVS needs every instance of the routed block with its
# supply pins, the flow's taps, decaps and buffers included, which the
# synthesised netlist lacks.
set results $::env(RESULTS)
set views   $::env(VIEWS)
file mkdir $views

read_db $results/6_final.odb

write_verilog -include_pwr_gnd $views/digital.v
write_cdl -include_fillers -masters $::env(CDL) $views/digital.cdl
write_abstract_lef -bloat_occupied_layers $views/digital.lef
