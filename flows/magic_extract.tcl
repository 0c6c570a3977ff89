# Magic extraction of one GDS top cell to SPICE. Env: GDS, TOP, OUT, MODE (lvs | pex)
#   lvs: devices and connectivity;  pex: plus every parasitic capacitance (cthresh 0)
set top $env(TOP)
gds read $env(GDS)
load $top
select top cell
extract all
ext2spice lvs
if {$env(MODE) eq "pex"} {
    ext2spice cthresh 0
}
ext2spice -o $env(OUT).tmp
file rename -force $env(OUT).tmp $env(OUT)
quit -noprompt
