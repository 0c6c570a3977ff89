# Magic full DRC of one GDS top cell. Usage (env): GDS, TOP, REPORT
# Writes one line per rule: "<count> <rule text>", and a last line "total <n>".
set gds $env(GDS)
set top $env(TOP)
set report $env(REPORT)
drc style drc(full)
gds read $gds
load $top
select top cell
drc check
drc catchup
set total 0
set f [open $report.tmp w]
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
