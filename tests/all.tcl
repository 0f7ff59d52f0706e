# ==============================================================================
# all.tcl  Runs every tcltest suite and fails on any failure
# ==============================================================================

package require tcltest 2

set failed 0
foreach suite [lsort [glob -directory [file dirname [file normalize [info script]]] *.test]] {
    puts "== [file tail $suite]"
    set status [catch {exec [info nameofexecutable] $suite >@ stdout 2>@ stderr} message]
    if {$status} {
        puts "suite [file tail $suite] failed: $message"
        incr failed
    }
}
if {$failed} {
    puts "$failed suite(s) failed"
    exit 1
}
puts "all suites passed"
