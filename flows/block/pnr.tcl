# Plain OpenROAD flow of a PILAR block, part 1: floorplan, taps, power grid, placement, global route
# (route.tcl goes on from grt.odb in a second process).
# Env: TECH_LEF, CELL_LEF, LIB (tt Liberty), NETLIST, TOP, SDC, OUT (folder), FLOW (this folder),
#      DIE, CORE ("x0 y0 x1 y1" um; CORE on the 0.46 x 2.72 grid)
source $::env(FLOW)/step.tcl
set out $::env(OUT)
step read
read_lef $::env(TECH_LEF)
read_lef $::env(CELL_LEF)
read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
link_design $::env(TOP)
read_sdc $::env(SDC)

step floorplan
initialize_floorplan -site pilar_row -additional_sites pilar_dbl \
    -die_area $::env(DIE) -core_area $::env(CORE)
# the kit's routing pitches (as its sky130hd platform sets them)
make_tracks li1  -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34
make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40
place_pins -hor_layers met3 -ver_layers met2 -min_distance 2 -min_distance_in_tracks

step tapcell
tapcell -distance 14 -tapcell_master pilar__tap_1
# A self-tapped cell (its own tap column, pilar__cmp4_1: 30.8 um) is wider than any gap between
# the tap columns: it is placed first, fixed at the left end of the second row (FS), and the
# tap cells under it are removed. Its tap column serves its own diffusion; the rest of that row
# keeps the checkerboard's taps of the rows above and below (Magic's LU rules check the merged
# GDS).
set block [ord::get_db_block]
set core [$block getCoreArea]
set row_h [expr {round(2.72 * [$block getDbUnitsPerMicron])}]
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] ne "pilar__cmp4_1"} { continue }
    set x [$core xMin]
    set y [expr {[$core yMin] + $row_h}]
    $inst setOrient MX
    $inst setLocation $x $y
    $inst setPlacementStatus FIRM
    set bb [$inst getBBox]
    foreach tap [$block getInsts] {
        if {[[$tap getMaster] getName] ne "pilar__tap_1"} { continue }
        set tb [$tap getBBox]
        if {[$tb xMin] < [$bb xMax] && [$tb xMax] > [$bb xMin] &&
            [$tb yMin] < [$bb yMax] && [$tb yMax] > [$bb yMin]} {
            puts "tap [$tap getName] under [$inst getName]: removed"
            odb::dbInst_destroy $tap
        }
    }
}

step place
set_routing_layers -signal met1-met4
set_wire_rc -signal -layer met2
set_wire_rc -clock -layer met3
global_placement -density 0.6 -pad_left 1 -pad_right 1
estimate_parasitics -placement
repair_design
# one site of room beside every cell: the router reaches pins that sit near a cell edge
# (pilar__xnor2_1 A, pilar__inv_1 A) without crossing a neighbour's met1
set_placement_padding -global -left 1 -right 1
detailed_placement
optimize_mirroring
check_placement -verbose

step pdn
# the double-height rows have served placement; the rails follow the single rows only
foreach row [[ord::get_db_block] getRows] {
    if {[[$row getSite] getName] eq "pilar_dbl"} { odb::dbRow_destroy $row }
}
source $::env(FLOW)/pdn.tcl
pdngen
global_connect

step groute
set_global_routing_layer_adjustment met1-met4 0.3
global_route -allow_congestion -verbose
write_db $out/grt.odb
write_guides $out/grt.guide
step end
