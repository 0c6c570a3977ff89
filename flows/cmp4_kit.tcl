# The same function as pilar__cmp4_1, mapped by yosys + abc onto sky130_fd_sc_hd (Liberty read
# from $PDK_ROOT at run time). Env: LIB (Liberty), OUT (mapped netlist).  yosys -c cmp4_kit.tcl
yosys read_verilog cells/pilar__cmp4_1/pilar__cmp4_1.v
yosys hierarchy -top pilar__cmp4_1
yosys synth -flatten -top pilar__cmp4_1
# lpflow cells (isolation, keep-alive) are power-management cells, not for plain logic
yosys abc -liberty $::env(LIB) -dont_use sky130_fd_sc_hd__lpflow_*
yosys opt_clean -purge
yosys tee -o $::env(OUT).stat stat -liberty $::env(LIB)
yosys write_verilog -noattr $::env(OUT)
