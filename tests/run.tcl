# Runs the project's own tests; a failing case is listed as a miss
package require tcltest

set here [file dirname [file normalize [info script]]]
set total 0
set passed 0
set misses {}
foreach file [lsort [glob -directory $here *.test]] {
    set channel [open "|[list [info nameofexecutable] $file] 2>@1"]
    set output [read $channel]
    if {[catch {close $channel} message] && ![string match "*child process exited abnormally*" $message]} {
        puts "[file tail $file] could not run: $message"
        exit 1
    }
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> all good skipped bad]} {
        puts $output
        puts "[file tail $file] did not finish"
        exit 1
    }
    if {$skipped > 0} {
        puts "[file tail $file] skipped $skipped cases"
        exit 1
    }
    incr total $all
    incr passed $good
    foreach {-> name} [regexp -all -inline {==== (\S+) [^\n]*FAILED} $output] {
        lappend misses "[file tail $file] $name"
    }
}
if {$total == 0} {
    puts "no test ran"
    exit 1
}
puts "own tests: $passed of $total passed"
foreach miss [lsort -unique $misses] {
    puts "miss: $miss"
}
