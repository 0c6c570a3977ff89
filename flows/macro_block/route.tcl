# The register macro as a block macro, part 2 (modelled on flows/block/route.tcl): detailed route
# (bounded by its iteration count ITERATIONS, never by seconds), fill, DEF and Verilog (plain and
# with power pins). Every file is written under a temporary name and renamed when whole.
# Env: OUT (folder with grt.odb, grt.guide), TOP, FLOW, ITERATIONS
source [file join $::env(FLOW) .. block step.tcl]
set out $::env(OUT)
set top $::env(TOP)
step droute
read_db $out/grt.odb
set_routing_layers -signal met1-met4
read_guides $out/grt.guide
file delete -force $out/route_drc.rpt
detailed_route -output_drc $out/route_drc.rpt.tmp -verbose 1 -droute_end_iter $::env(ITERATIONS)
puts "ROUTE_DRVS [detailed_route_num_drvs]"
if {[file exists $out/route_drc.rpt.tmp]} { file rename -force $out/route_drc.rpt.tmp $out/route_drc.rpt }

step fill
filler_placement {pilar__fill_8 pilar__fill_4 pilar__fill_2 pilar__fill_1}
global_connect

step write
write_def $out/$top.def.tmp
write_verilog $out/$top.v.tmp
write_verilog -include_pwr_gnd $out/$top.pwr.v.tmp
foreach f [list $top.def $top.v $top.pwr.v] { file rename -force $out/$f.tmp $out/$f }
report_design_area
step end
