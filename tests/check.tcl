# Pass and fail counting shared by the Tcl test runners

set passed 0
set failed 0

proc check {name condition} {
    if {[uplevel 1 [list expr $condition]]} {
        puts "ok   $name"
        incr ::passed
    } else {
        puts "FAIL $name"
        incr ::failed
    }
}
