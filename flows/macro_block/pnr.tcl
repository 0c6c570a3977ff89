# The register macro as a block macro, part 1 (modelled on flows/block/pnr.tcl): floorplan with
# pilar_regs4x8 FIXED in the core, rows cut around it, taps, placement of the few cells, power
# grid (met1 rails, met4/met5 ring, met4 stripes from the ring onto the ends of the macro's
# met4 power straps), global
# route. route.tcl goes on from grt.odb in a second process.
# Env: TECH_LEF, CELL_LEF, MACRO_LEF, LIB (tt Liberty of the cells), NETLIST, TOP, MACRO (master),
#      OUT (folder), FLOW (this folder), DIE, CORE ("x0 y0 x1 y1" um), MACRO_AT ("x y" um of the
#      macro's origin), HALO (um around the macro: no row, no cell)
#
# The macro has no Liberty (pilar/macro/views.py writes a scalar one only from the ideal-wire
# simulation, not a view to sign a block with): nothing here is timing-driven (no SDC, no
# repair_design, global_placement without -timing_driven); OpenSTA never sees the macro's arcs.
source [file join $::env(FLOW) .. block step.tcl]
set out $::env(OUT)
# [net x0 x1 ...] (um, placed) of the macro's power straps: its LEF pins of USE POWER / GROUND on
# met4 (R0 only)
proc macro_straps {inst_name} {
    set block [ord::get_db_block]
    set dbu [$block getDbUnitsPerMicron]
    set inst [$block findInst $inst_name]
    if {$inst eq "NULL"} { error "no instance $inst_name" }
    if {[$inst getOrient] ne "R0"} { error "$inst_name: orientation [$inst getOrient], R0 expected" }
    set ox [lindex [$inst getLocation] 0]
    set straps {}
    foreach mterm [[$inst getMaster] getMTerms] {
        set type [$mterm getSigType]
        if {$type ne "POWER" && $type ne "GROUND"} { continue }
        foreach mpin [$mterm getMPins] {
            foreach box [$mpin getGeometry] {
                if {[[$box getTechLayer] getName] ne "met4"} { continue }
                lappend straps [list [$mterm getName] [expr {($ox + [$box xMin]) / double($dbu)}] \
                                    [expr {($ox + [$box xMax]) / double($dbu)}]]
            }
        }
    }
    if {[llength $straps] == 0} { error "[[$inst getMaster] getName]: no met4 power pin in its LEF" }
    return [concat {*}$straps]
}

# [net x0 x1 ...] (um) of one core met4 stripe per power strap of the macro: as wide as `width`
# (at least the strap), covering the strap, grown away from the nearest strap of the other net
# (pdn.tcl)
proc macro_stripes {inst_name width} {
    set straps {}
    foreach {net a b} [macro_straps $inst_name] { lappend straps [list $net $a $b] }
    set out {}
    foreach s $straps {
        lassign $s net a b
        if {$b - $a > $width + 1e-6} { error "$net strap $a-$b is wider than the stripe ($width um)" }
        # the other net's nearest strap: grow away from it
        set best {}
        foreach o $straps {
            lassign $o n2 c d
            if {$n2 eq $net} { continue }
            set dist [expr {$c >= $b ? $c - $b : $a - $d}]
            if {$best eq "" || $dist < [lindex $best 0]} { set best [list $dist [expr {$c >= $b}]] }
        }
        if {$best ne "" && [lindex $best 1]} {
            lappend out $net [format %.3f [expr {$b - $width}]] $b
        } else {
            lappend out $net $a [format %.3f [expr {$a + $width}]]
        }
    }
    puts "macro power stripes (net x0 x1 um): $out"
    return $out
}

# After pdngen: met4 of each strap's own width from the end of the core stripe that serves it
# (pdn.tcl; pdngen stops it short of the macro) up to the macro's edge and `overlap` um onto the
# strap, at the bottom and at the top edge, added to the strap net's special wiring.
proc macro_bridges {inst_name overlap} {
    set block [ord::get_db_block]
    set dbu [$block getDbUnitsPerMicron]
    set inst [$block findInst $inst_name]
    set bb [$inst getBBox]
    set m4 [[[ord::get_db] getTech] findLayer met4]
    set ov [expr {round($overlap * $dbu)}]
    foreach {net x0 x1} [macro_straps $inst_name] {
        set a [expr {round($x0 * $dbu)}]
        set b [expr {round($x1 * $dbu)}]
        set dbnet [$block findNet $net]
        set below {}
        set above {}
        foreach sw [$dbnet getSWires] {
            foreach sb [$sw getWires] {
                if {[$sb isVia] || [$sb getTechLayer] ne $m4} { continue }
                if {[$sb xMin] > $a || [$sb xMax] < $b} { continue }
                if {[$sb yMax] <= [$bb yMin] && ($below eq "" || [$sb yMax] > $below)} { set below [$sb yMax] }
                if {[$sb yMin] >= [$bb yMax] && ($above eq "" || [$sb yMin] < $above)} { set above [$sb yMin] }
            }
        }
        if {$below eq "" || $above eq ""} {
            error "$net strap at $x0-$x1 um: no met4 stripe below and above the macro to join (pdn.tcl)"
        }
        set sw [odb::dbSWire_create $dbnet ROUTED]
        odb::dbSBox_create $sw $m4 $a $below $b [expr {[$bb yMin] + $ov}] STRIPE
        odb::dbSBox_create $sw $m4 $a [expr {[$bb yMax] - $ov}] $b $above STRIPE
        puts "macro strap $net $x0-$x1: bridges [expr {$below / double($dbu)}]-[expr {([$bb yMin] + $ov) / double($dbu)}]\
 and [expr {([$bb yMax] - $ov) / double($dbu)}]-[expr {$above / double($dbu)}] um"
    }
}

step read
read_lef $::env(TECH_LEF)
read_lef $::env(CELL_LEF)
puts "==== read macro LEF $::env(MACRO_LEF)"
read_lef $::env(MACRO_LEF)
puts "==== macro LEF read"
read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
link_design $::env(TOP)

set db [ord::get_db]
set macro_master [$db findMaster $::env(MACRO)]
if {$macro_master eq "NULL"} { error "no master $::env(MACRO) in $::env(MACRO_LEF)" }
if {[$macro_master getType] ne "BLOCK"} {
    error "$::env(MACRO) in $::env(MACRO_LEF) is CLASS [$macro_master getType], not BLOCK"
}
set block [ord::get_db_block]
set macros {}
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] eq $::env(MACRO)} { lappend macros $inst }
}
if {[llength $macros] != 1} {
    error "$::env(NETLIST): [llength $macros] instances of $::env(MACRO), one expected"
}
set macro [lindex $macros 0]

step floorplan
initialize_floorplan -site pilar_row -additional_sites pilar_dbl \
    -die_area $::env(DIE) -core_area $::env(CORE)
# the kit's routing pitches (as its sky130hd platform, flows/block/pnr.tcl and the macro's own
# route set them): the macro's origin sits on a multiple of 15.64 um (the least common multiple
# of 0.34, 0.46, 0.68 and 0.92), so its pins and wires keep the tracks it was routed on
make_tracks li1  -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34
make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40

step macro
lassign $::env(MACRO_AT) mx my
set dbu [$block getDbUnitsPerMicron]
foreach v [list $mx $my] {
    set k [expr {round($v * $dbu)}]
    if {$k % round(15.64 * $dbu) != 0} {
        error "MACRO_AT $::env(MACRO_AT): $v um is not a multiple of 15.64 um (the tracks' common pitch)"
    }
}
$macro setOrient R0
$macro setLocation [expr {round($mx * $dbu)}] [expr {round($my * $dbu)}]
$macro setPlacementStatus FIRM
set mb [$macro getBBox]
set core [$block getCoreArea]
if {[$mb xMin] < [$core xMin] || [$mb yMin] < [$core yMin] || [$mb xMax] > [$core xMax] ||
    [$mb yMax] > [$core yMax]} {
    error "MACRO_AT $::env(MACRO_AT): the macro ([expr {[$mb xMin] / double($dbu)}] [expr {[$mb yMin] / double($dbu)}]\
 [expr {[$mb xMax] / double($dbu)}] [expr {[$mb yMax] / double($dbu)}]) is not inside the core $::env(CORE)"
}
puts "macro [$macro getName] FIXED at $mx $my, [expr {[$mb getDX] / double($dbu)}] x [expr {[$mb getDY] / double($dbu)}] um"
# no row under the macro and its halo: every row it (with HALO) overlaps is cut, row pieces
# narrower than 10 um (beside the macro) are dropped
cut_rows -halo_width_x $::env(HALO) -halo_width_y $::env(HALO) -row_min_width 10
# the halo as a placement blockage too (rows are gone; this keeps any cell off it)
set h $::env(HALO)
create_blockage -region [list [expr {[$mb xMin] / double($dbu) - $h}] [expr {[$mb yMin] / double($dbu) - $h}] \
    [expr {[$mb xMax] / double($dbu) + $h}] [expr {[$mb yMax] / double($dbu) + $h}]]
# no cell under the met4 stripes that join the macro's straps to the ring (pdn.tcl), nor
# between them and the core's nearer edge: the stripes' via stacks onto the rails land on empty
# rows, and no piece of row is left beside them without a tap (an untapped nwell: nwell.4)
set cx0 [expr {[$core xMin] / double($dbu)}]
set cx1 [expr {[$core xMax] / double($dbu)}]
set cy0 [expr {[$core yMin] / double($dbu)}]
set cy1 [expr {[$core yMax] / double($dbu)}]
set mid [expr {([$mb xMin] + [$mb xMax]) / 2.0 / $dbu}]
foreach {net x0 x1} [macro_stripes [$macro getName] 1.2] {
    if {$x1 < $mid} {
        create_blockage -region [list $cx0 $cy0 [expr {$x1 + 0.5}] $cy1]
    } else {
        create_blockage -region [list [expr {$x0 - 0.5}] $cy0 $cx1 $cy1]
    }
}
# ports: inputs on the bottom edge (under the macro's input pins), outputs on the top
set_io_pin_constraint -direction input -region bottom:*
set_io_pin_constraint -direction output -region top:*
place_pins -hor_layers met3 -ver_layers met2 -min_distance 2 -min_distance_in_tracks

step tapcell
tapcell -distance 14 -tapcell_master pilar__tap_1

step place
set_routing_layers -signal met1-met4
global_placement -density 0.5 -pad_left 1 -pad_right 1
# one site of room beside every cell, as in the block
set_placement_padding -global -left 1 -right 1
detailed_placement
optimize_mirroring
check_placement -verbose

step pdn
foreach row [$block getRows] {
    if {[[$row getSite] getName] eq "pilar_dbl"} { odb::dbRow_destroy $row }
}
source $::env(FLOW)/pdn.tcl
pdngen
macro_bridges [$macro getName] 0.5
global_connect

step groute
set_global_routing_layer_adjustment met1-met4 0.3
global_route -verbose
write_db $out/grt.odb.tmp
file rename -force $out/grt.odb.tmp $out/grt.odb
write_guides $out/grt.guide.tmp
file rename -force $out/grt.guide.tmp $out/grt.guide
step end
