# Power grid: met1 rails on the cells' rails (VGND at the bottom of an R0 row, VPWR on top),
# joined at both ends of every row to a met4/met5 ring around the core. No via stack sits over a
# cell: the latch cells route inside on met2/met3, which a met1-met4 stack would cut.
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
# detailed placement with the double-height rows removed (their N/FS order would put VPWR on every
# 5.44 um boundary, where the single rows have VGND).
add_pdn_stripe -grid core -layer met1 -width 0.48 -followpins -extend_to_core_ring
add_pdn_connect -grid core -layers {met1 met4}
add_pdn_connect -grid core -layers {met4 met5}
