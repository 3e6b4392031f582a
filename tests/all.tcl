# Test driver: tclsh tests/all.tcl ?FOLDER? ?tcltest options?

package require Tcl 8.6
package require tcltest 2.5

# Test folder
set folder [file dirname [file normalize [info script]]]
if {[llength $argv] > 0 && ![string match -* [lindex $argv 0]]} {
    set argv [lassign $argv folder]
    set folder [file normalize $folder]
}
if {![file isdirectory $folder]} {
    puts "no test folder $folder"
    puts "0 passed, 1 failed"
    exit 1
}

# Transcript of stdout
namespace eval transcript {
    variable bytes ""
}
proc transcript::record {command handle args} {
    variable bytes
    switch -- $command {
        initialize {return {initialize finalize write}}
        write {
            append bytes [lindex $args 0]
            return [lindex $args 0]
        }
    }
}

# Totals before cleanupTests clears them
set reports 0
trace add variable tcltest::numTests write {apply {{name index op} {
    if {$index eq "Total"} {incr ::reports}
}}}
proc tcltest::cleanupTestsHook {} {
    variable numTests
    variable numTestFiles
    set ::totals(numTests) [array get numTests]
    set ::totals(files) $numTestFiles
    set ::totals(reports) $::reports
}

# Run every *.test file directly in the folder, each in its own tclsh
tcltest::configure -testdir $folder -file *.test -asidefromdir * {*}$argv
chan push stdout transcript::record
set status [tcltest::runAllTests]
chan pop stdout
set text [encoding convertfrom [chan configure stdout -encoding] $transcript::bytes]

# runAllTests returns a flag but never exits, so a driver that ends with it
# exits 0 whatever failed (Tcl 8.6.16). A file that stops before cleanupTests
# also drops its counts without any error, so every file must report.
set broken 0
set heading "Test files exiting with errors:"
set at [string last $heading $text]
if {$at >= 0} {
    foreach line [split [string range $text [expr {$at + [string length $heading]}] end] \n] {
        if {[string trim $line] ne ""} {incr broken}
    }
}
if {![info exists totals(files)]} {
    puts "runAllTests gave no totals"
    puts "0 passed, 1 failed"
    exit 1
}
array set counts $totals(numTests)
set silent [expr {$totals(files) - $totals(reports)}]
if {$silent > 0} {
    puts "test files that ended without a report: $silent"
}

# A file can both fail to load and stay silent, so the larger of the two is
# counted: a lower bound on the files lost, never zero when either is not.
set failed [expr {$counts(Failed) + max($broken, $silent)}]
if {$totals(files) == 0} {
    puts "no *.test files in $folder"
    incr failed
}
if {$status && $failed == 0} {
    puts "runAllTests reported a failure that was not counted"
    set failed 1
}
puts "$counts(Passed) passed, $failed failed"
exit [expr {$failed > 0}]
