# Deliberate test failure: driver-1.2 expects the wrong sum, so tests/all.tcl must fail on this folder.
package require tcltest 2.5
namespace import ::tcltest::*

test driver-1.1 {sum that holds} -body {
    expr {2 + 2}
} -result 4

test driver-1.2 {sum that does not hold} -body {
    expr {2 + 2}
} -result 5

cleanupTests
