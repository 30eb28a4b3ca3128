package require tcltest 2
namespace import ::tcltest::*
package require lacet

test common-1 {write_atomic leaves no temporary file} -setup {
    set directory [makeDirectory atomic]
} -body {
    lacet::write_atomic [file join $directory out.txt] hello
    lsort [glob -tails -directory $directory *]
} -cleanup {
    removeDirectory atomic
} -result out.txt
cleanupTests
