# Routed netlist with every cell

# Write the netlist with fill kept, for the power-down leakage sum
write_verilog $::env(RESULTS_DIR)/6_final_all_cells.v

# End the step before it saves its images
# The stock final report renders about twenty GUI images after this hook, and
# nothing reads them. Its metrics are already reported and are written on exit.
exit
