# Magic full DRC of one GDS top cell. Usage (env): GDS, TOP, REPORT
# Writes one line per rule: "<count> <rule text>", and a last line "total <n>".
# A check that cannot have run writes no report and exits 2, naming why: Magic's `load` of a
# missing cell makes a new empty one, on which any count would be 0.
set gds $env(GDS)
set top $env(TOP)
set report $env(REPORT)
proc refuse {why} {
    puts stderr "magic_drc: $why"
    exit 2
}
drc style drc(full)
if {[drc list style] ne "drc(full)"} { refuse "DRC style is [drc list style], not drc(full)" }
if {![file exists $gds]} { refuse "no GDS file $gds" }
gds read $gds
if {[cellname list exists $top] eq "0"} { refuse "cell $top is not in $gds" }
load $top
select top cell
lassign [box values] x0 y0 x1 y1
# an empty cell's box is the 1 x 1 default at its origin (a label alone gives the same)
if {$x1 - $x0 <= 1 || $y1 - $y0 <= 1} { refuse "cell $top in $gds has no shapes (box $x0 $y0 $x1 $y1)" }
drc check
drc catchup
set total 0
set f [open $report.tmp w]
puts $f "style [drc list style] cell $top box $x0 $y0 $x1 $y1"
foreach {why boxes} [drc listall why] {
    set n [llength $boxes]
    incr total $n
    puts $f "$n $why"
    foreach b $boxes { puts $f "    at $b" }
}
puts $f "total $total"
close $f
file rename -force $report.tmp $report
quit -noprompt
