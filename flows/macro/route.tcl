# OpenROAD on the macro's fixed placement (pilar/macro/route.py writes the DEF): global and
# detailed route of every signal net on met1-met4 inside the macro, power as the DEF's special
# nets. Detailed routing is bounded by its iteration count (ITERATIONS), never by seconds.
# Env: TECH_LEF, CELL_LEF, DEF_IN, OUT (folder), TOP, ITERATIONS. Every file is written under a
# temporary name and renamed when whole.
source [file join [file dirname [info script]] .. block step.tcl]
set out $::env(OUT)
step read
read_lef $::env(TECH_LEF)
read_lef $::env(CELL_LEF)
read_def $::env(DEF_IN)
# the kit's routing pitches (as its sky130hd platform and flows/block/pnr.tcl set them); the
# macro's rows and channels sit on whole met3 pitches, so every cell keeps its tracks
make_tracks li1  -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34
make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
set block [ord::get_db_block]
foreach inst [$block getInsts] {
    if {[$inst getPlacementStatus] ne "FIRM" && [$inst getPlacementStatus] ne "LOCKED"} {
        error "instance [$inst getName] is not FIXED in $::env(DEF_IN)"
    }
}

step groute
set_routing_layers -signal met1-met4
file delete -force $out/grt_congestion.rpt
global_route -verbose -congestion_report_file $out/grt_congestion.rpt.tmp
if {[file exists $out/grt_congestion.rpt.tmp]} { file rename -force $out/grt_congestion.rpt.tmp $out/grt_congestion.rpt }
write_guides $out/route.guide.tmp
file rename -force $out/route.guide.tmp $out/route.guide

step droute
file delete -force $out/route_drc.rpt
detailed_route -output_drc $out/route_drc.rpt.tmp -verbose 1 -droute_end_iter $::env(ITERATIONS)
puts "ROUTE_DRVS [detailed_route_num_drvs]"
if {[file exists $out/route_drc.rpt.tmp]} { file rename -force $out/route_drc.rpt.tmp $out/route_drc.rpt }

step write
write_def $out/route.def.tmp
file rename -force $out/route.def.tmp $out/$::env(TOP).def
step end
