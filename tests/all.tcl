# cumsize test runner

package require tcltest 2
namespace import ::tcltest::*

set directory [file dirname [file normalize [info script]]]
configure -testdir $directory -verbose {start pass error skip}
set ::cumsize_root [file dirname $directory]

# Run every suite in this interpreter, so that one count covers all
foreach file [lsort [glob -directory $directory *.test]] {
    puts "== [file tail $file]"
    if {[catch {source $file} message]} {
        puts "suite [file tail $file] stopped: $message"
        incr ::tcltest::numTests(Failed)
        incr ::tcltest::numTests(Total)
    }
}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
set skipped $::tcltest::numTests(Skipped)
if {$skipped > 0} {
    puts "$skipped skipped: a skip counts as a failure here"
    incr failed $skipped
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
