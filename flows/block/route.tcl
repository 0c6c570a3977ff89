# Plain OpenROAD flow of a PILAR block, part 2: detailed route, fill, the views.
# Env: OUT (folder with grt.odb, grt.guide), TOP, RCX_RULES
source $::env(FLOW)/step.tcl
set out $::env(OUT)
set top $::env(TOP)
step droute
read_db $out/grt.odb
set_routing_layers -signal met1-met4
read_guides $out/grt.guide
detailed_route -output_drc $out/route_drc.rpt -verbose 1 -droute_end_iter 20
puts "ROUTE_DRVS [detailed_route_num_drvs]"

step fill
filler_placement {pilar__fill_8 pilar__fill_4 pilar__fill_2 pilar__fill_1}
# every other 4-site filler becomes a decap cell (same size and site)
set decap [[ord::get_db] findMaster pilar__decap_4]
set k 0
foreach inst [[ord::get_db_block] getInsts] {
    if {[[$inst getMaster] getName] eq "pilar__fill_4" && [incr k] % 2 == 0} {
        $inst swapMaster $decap
    }
}
global_connect
# (no check_placement here: pnr.tcl checked the placement before the double-height rows were
# removed for the power grid; the rails check of pilar.signoff.block checks those cells)

step write
write_def $out/$top.def
write_verilog $out/$top.v
write_verilog -include_pwr_gnd $out/$top.pwr.v
write_db $out/$top.odb
report_design_area
# parasitics of the routed wires for OpenSTA (sta.tcl): OpenROAD's extractor with the RC rules
# of the flow's sky130hd platform, read from $FLOW_HOME at run time
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $out/$top.spef
step end
