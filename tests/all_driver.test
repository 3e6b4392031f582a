package require tcltest 2.5
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]

# Driver on a planted folder, as exit status and closing line
proc run_driver {suite} {
    global tests
    set command [list [info nameofexecutable] [file join $tests all.tcl] \
        [file join $tests cases $suite]]
    set pipe [open |[concat $command 2>@1] r]
    set output [read $pipe]
    set status 0
    try {
        close $pipe
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    set last [lindex [split [string trimright $output \n] \n] end]
    return "status [expr {$status != 0}]: $last"
}

test all_driver-1.1 {a failing test fails the run} -body {
    run_driver failing_suite
} -result {status 1: 1 passed, 1 failed}

test all_driver-1.2 {a file that cannot load fails the run} -body {
    run_driver broken_suite
} -result {status 1: 1 passed, 1 failed}

test all_driver-1.3 {a passing folder passes} -body {
    run_driver passing_suite
} -result {status 0: 2 passed, 0 failed}

test all_driver-1.4 {a file that exits before reporting fails the run} -body {
    run_driver silent_suite
} -result {status 1: 0 passed, 1 failed}

test all_driver-1.5 {a folder without test files fails the run} -body {
    run_driver empty_suite
} -result {status 1: 0 passed, 1 failed}

test all_driver-1.6 {a missing folder fails the run} -body {
    run_driver no_such_suite
} -result {status 1: 0 passed, 1 failed}

cleanupTests
