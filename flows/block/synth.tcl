# yosys -c synth.tcl: RTL -> gate netlist on the PILAR Liberty (tt).
# Env: LIB (Liberty), RTL (Verilog), TOP, OUT (netlist), STAT (area report)
yosys read_liberty -lib $::env(LIB)
yosys read_verilog $::env(RTL)
yosys synth -top $::env(TOP) -flatten
yosys abc -liberty $::env(LIB)
# the tie cell: one pilar__conb_1 for the constant ones and one for the zeros
yosys hilomap -singleton -hicell pilar__conb_1 HI -locell pilar__conb_1 LO
yosys opt_clean -purge
yosys setundef -zero
yosys check -assert
yosys tee -o $::env(STAT) stat -liberty $::env(LIB)
yosys write_verilog -noattr -noexpr -nohex -nodec $::env(OUT)
