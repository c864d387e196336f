# the flow's 6_final.v leaves out every cell without logic pins; this one keeps them,
# so that afkeep.block.compare sees each cell that the flow added
write_verilog $::env(RESULTS_DIR)/6_final_cells.v
