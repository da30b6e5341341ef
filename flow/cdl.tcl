# Cells only, in the pin order of the kit's SPICE subcircuits
read_db $::env(RESULTS_DIR)/6_final.odb
write_cdl -masters $::env(CELL_SPICE) $::env(CDL_NETLIST)
