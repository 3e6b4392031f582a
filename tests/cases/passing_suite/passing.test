package require tcltest 2.5
namespace import ::tcltest::*

test driver-4.1 {sum} -body {
    expr {2 + 2}
} -result 4

test driver-4.2 {product} -body {
    expr {2 * 3}
} -result 6

cleanupTests
