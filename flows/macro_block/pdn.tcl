# Power grid of the macro test block (flows/block/pdn.tcl, plus the macro): met1 rails on the
# cells' rails joined at the row ends to a met4/met5 ring around the core, and the macro's power
# pins (met4 straps over its whole height, LEF pins VPWR / VGND) joined on met4 at both of their
# ends: one core met4 stripe per strap, from the bottom ring to the macro's bottom edge and from
# its top edge to the top ring (the core grid is cut at the macro's outline, halo 0), overlapping
# the strap's end: pdngen stops a core stripe 0.6 um short of the macro's outline, and
# macro_bridges (pnr.tcl, after pdngen) closes that gap with met4 of the strap's own width that
# overlaps the strap's end by 0.5 um (pin metal only: no wire of the macro comes nearer).
#
# The stripes outside the macro are as wide as the straps (1.2 um: room for the ring's via4).
# Over the macro, a chip's met5 grid as a chip would draw it (macro grid macro_met5, at the end):
# met5 stripes across it, each dropping a via4 onto every strap of its net; inblock.py counts
# those vias (a strap narrower than a via4 with its enclosure, 1.18 um, gets none: PDN-0110).
# Cells keep off those stripes (pnr.tcl blocks their columns): the met1-met4 stacks where a
# stripe crosses a rail land on fill only.
# Env: MACRO_INST (instance name of the macro)
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name core -voltage_domains CORE -pins {met4 met5}
add_pdn_ring -grid core -layers {met4 met5} -widths {1.6 1.6} -spacings {1.7 1.7} \
    -core_offsets {1.0 1.0}
# Followpins take each rail's net from the rows' orientation: pnr.tcl runs this after
# detailed placement with the double-height rows removed (as the block does).
add_pdn_stripe -grid core -layer met1 -width 0.48 -followpins -extend_to_core_ring
foreach {net x0 x1} [macro_stripes $::env(MACRO_INST) 1.2] {
    set core [[ord::get_db_block] getCoreArea]
    set dbu [[ord::get_db_block] getDbUnitsPerMicron]
    # the offset places the stripe's centre line
    add_pdn_stripe -grid core -layer met4 -width [expr {$x1 - $x0}] -nets $net \
        -offset [expr {($x0 + $x1) / 2.0 - [$core xMin] / double($dbu)}] -pitch 1000 \
        -number_of_straps 1 -extend_to_core_ring
}
add_pdn_connect -grid core -layers {met1 met4}
add_pdn_connect -grid core -layers {met4 met5}
# A chip's met5 grid over the macro: met5 stripes across it, each dropping a via4 onto every
# strap of its net (the straps are wide enough for one: pilar/macro/layout.py STRAP_W)
define_pdn_grid -macro -name macro_met5 -instances $::env(MACRO_INST) -voltage_domains CORE \
    -halo {0 0 0 0} -grid_over_boundary
add_pdn_stripe -grid macro_met5 -layer met5 -width 1.6 -pitch 6.8 -offset 3.4
add_pdn_connect -grid macro_met5 -layers {met4 met5}
