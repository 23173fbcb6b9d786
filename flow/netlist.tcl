# Final netlist of drive with its physical-only cells kept
read_db $::env(RESULTS_DIR)/6_final.odb
write_verilog $::env(NETLIST)
