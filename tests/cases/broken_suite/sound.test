package require tcltest 2.5
namespace import ::tcltest::*

test driver-3.1 {file beside a broken one} -body {
    expr {2 + 2}
} -result 4

cleanupTests
