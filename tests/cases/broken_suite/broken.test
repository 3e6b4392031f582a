# Deliberate test failure: the brace of driver-2.1 is never closed, so this file cannot load.
package require tcltest 2.5
namespace import ::tcltest::*

test driver-2.1 {never runs} -body {
    expr {2 + 2}
-result 4

cleanupTests
