# Routed netlist with every cell

# Write the netlist with fill kept, for the power-down leakage sum
write_verilog $::env(RESULTS_DIR)/6_final_all_cells.v
