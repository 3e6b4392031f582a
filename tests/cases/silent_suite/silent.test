# Deliberate test failure: this file exits before cleanupTests, so its counts never reach the driver.
package require tcltest 2.5
namespace import ::tcltest::*

test driver-5.1 {sum} -body {
    expr {2 + 2}
} -result 4

exit 0
