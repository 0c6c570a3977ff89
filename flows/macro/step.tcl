# Step marker of the macro flow: prints each step's wall time as TIME <step> <s> (read by pilar/macro/route.py).
proc step {name} {
    global t0
    set t [clock milliseconds]
    if {[info exists t0]} { puts "TIME [lindex $::step_now 0] [expr {($t - $t0) / 1000.0}]" }
    set t0 $t
    set ::step_now $name
    puts "==== $name"
}
