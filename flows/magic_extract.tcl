# Magic extraction of one GDS top cell to SPICE. Env: GDS, TOP, OUT, MODE (lvs | pex | block)
#   lvs: devices and connectivity;  pex: plus every parasitic capacitance (cthresh 0)
#   block: as lvs, for a placed block: no parasitic or resistance extraction (fast)
set top $env(TOP)
gds read $env(GDS)
load $top
select top cell
if {$env(MODE) eq "block"} {
    extract no all
    extract do local
}
extract all
ext2spice lvs
if {$env(MODE) eq "pex"} {
    ext2spice cthresh 0
}
ext2spice -o $env(OUT).tmp
file rename -force $env(OUT).tmp $env(OUT)
quit -noprompt
