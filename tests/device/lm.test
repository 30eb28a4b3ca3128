package require tcltest 2
namespace import ::tcltest::*
package require lacet

# Compare numbers within a tolerance and other words exactly
proc within {tolerance expected actual} {
    if {[string is double -strict $expected]} {
        return [expr {[string is double -strict $actual] && abs($expected - $actual) <= $tolerance}]
    }
    if {[llength $expected] < 2} {
        return [expr {$expected eq $actual}]
    }
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {![within $tolerance $e $a]} {
            return 0
        }
    }
    return 1
}
customMatch step [list within 1e-12]
customMatch fit [list within 1e-8]

# Load the solver inside the test, so a missing build fails every test that needs it
proc step {args} {
    lacet::lm::require
    return [lmsolve::step {*}$args]
}

proc exponential {xs parameters} {
    lassign $parameters a b
    lmap x $xs {expr {$a * exp($b * $x) - 2.0 * exp(-1.5 * $x)}}
}
set xs [lmap index {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20} {expr {$index * 0.1}}]

proc rosenbrock {parameters} {
    lassign $parameters x y
    list [expr {10.0 * ($y - $x * $x)}] [expr {1.0 - $x}]
}

# Give NaN once the parameter passes 1.5
proc poisoned {parameters} {
    set p [lindex $parameters 0]
    list [expr {$p > 1.5 ? "NaN" : $p - 2.0}]
}

proc summary {result} {
    dict with result {}
    list $reason $iterations $parameters [llength $history] [expr {[lindex $history end] == $cost}]
}

puts "step"

# J = {1 0} {0 2} {1 1} and r = {1 2 3} give J^T J = {2 1} {1 5} and J^T r = {4 7}.
# Lambda 0: {2 1} {1 5} d = {-4 -7}, det 9, so d = {(-20 + 7)/9 (4 - 14)/9} = {-13/9 -10/9}.
# Lambda 0.5 adds half of the diagonal: {3 1} {1 7.5} d = {-4 -7}, det 21.5,
# so d = {(-30 + 7)/21.5 (4 - 21)/21.5} = {-46/43 -34/43}.
test lm-step-1 {hand-worked 3x2 step with lambda 0} -body {
    step {{1 0} {0 2} {1 1}} {1 2 3} 0
} -match step -result [list [expr {-13.0 / 9}] [expr {-10.0 / 9}]]

test lm-step-2 {hand-worked 3x2 step with lambda 0.5} -body {
    step {{1 0} {0 2} {1 1}} {1 2 3} 0.5
} -match step -result [list [expr {-46.0 / 43}] [expr {-34.0 / 43}]]

# J = {1 0} {2 0} {3 0} and r = {1 1 1} give J^T J = {14 0} {0 0} and J^T r = {6 0}.
# Lambda 0.5 damps the zero diagonal by 0.5 * 1: {21 0} {0 0.5} d = {-6 0}, so d = {-2/7 0}.
test lm-step-3 {a parameter with no effect is damped by lambda alone} -body {
    step {{1 0} {2 0} {3 0}} {1 1 1} 0.5
} -match step -result [list [expr {-2.0 / 7}] 0.0]

test lm-step-4 {a 1x1 system} -body {
    step {{2}} {3} 0
} -match step -result -1.5

puts "step failures"

test lm-step-bad-1 {too few arguments} -body {
    step {{1}} {1}
} -returnCodes error -result {wrong # args: should be "lmsolve::step jacobian residuals lambda"}

test lm-step-bad-2 {too many arguments} -body {
    step {{1}} {1} 0 0
} -returnCodes error -result {wrong # args: should be "lmsolve::step jacobian residuals lambda"}

test lm-step-bad-3 {ragged rows} -body {
    step {{1 2 3 4 5} {1 2 3 4 5} {1 2 3 4}} {1 2 3} 0
} -returnCodes error -result {lmsolve::step: row 3 has 4 values, expected 5}

test lm-step-bad-4 {fewer residuals than rows} -body {
    step {{1 0} {0 1} {1 1}} {1 2} 0
} -returnCodes error -result {lmsolve::step: 2 residuals for 3 jacobian rows}

test lm-step-bad-5 {more residuals than rows} -body {
    step {{1 0} {0 1}} {1 2 3} 0
} -returnCodes error -result {lmsolve::step: 3 residuals for 2 jacobian rows}

test lm-step-bad-6 {no rows} -body {
    step {} {} 0
} -returnCodes error -result {lmsolve::step: the jacobian has no rows}

test lm-step-bad-7 {no columns} -body {
    step {{} {}} {1 2} 0
} -returnCodes error -result {lmsolve::step: row 1 has no values}

test lm-step-bad-8 {a jacobian that is not a list} -body {
    step "\{1 2" {1} 0
} -returnCodes error -result {lmsolve::step: the jacobian is not a list}

test lm-step-bad-9 {a word in the jacobian} -body {
    step {{1 0} {abc 1}} {1 2} 0
} -returnCodes error -result {lmsolve::step: row 2 value 1 is not a finite number: abc}

test lm-step-bad-10 {NaN in the jacobian} -body {
    step {{1 0} {0 nan}} {1 2} 0
} -returnCodes error -result {lmsolve::step: row 2 value 2 is not a finite number: nan}

test lm-step-bad-11 {Inf in the jacobian} -body {
    step {{Inf 0} {0 1}} {1 2} 0
} -returnCodes error -result {lmsolve::step: row 1 value 1 is not a finite number: Inf}

test lm-step-bad-12 {NaN in the residuals} -body {
    step {{1} {1} {1} {1} {1} {1} {1}} {1 2 3 4 5 6 nan} 0
} -returnCodes error -result {lmsolve::step: residual 7 is not a finite number: nan}

test lm-step-bad-13 {-Inf and a word in the residuals} -body {
    list [catch {step {{1} {1}} {-Inf 1} 0} first] $first [catch {step {{1} {1}} {1 x} 0} second] $second
} -result {1 {lmsolve::step: residual 1 is not a finite number: -Inf} 1 {lmsolve::step: residual 2 is not a finite number: x}}

test lm-step-bad-14 {negative lambda} -body {
    step {{1}} {1} -1
} -returnCodes error -result {lmsolve::step: lambda must be a finite number >= 0, not -1}

test lm-step-bad-15 {NaN, Inf and word lambdas} -body {
    lmap lambda {NaN Inf x} {
        catch {step {{1}} {1} $lambda} message
        set message
    }
} -result [list {lmsolve::step: lambda must be a finite number >= 0, not NaN} \
    {lmsolve::step: lambda must be a finite number >= 0, not Inf} \
    {lmsolve::step: lambda must be a finite number >= 0, not x}]

# The second column is twice the first, so J^T J has rank 1.
test lm-step-bad-16 {rank-deficient jacobian with lambda 0} -body {
    list [catch {step {{1 2} {2 4} {3 6}} {1 1 1} 0} message options] $message \
        [dict get $options -errorcode]
} -match glob -result {1 {lmsolve::step: the system is singular (reciprocal condition *), the jacobian is rank-deficient for lambda 0} {LMSOLVE SINGULAR}}

test lm-step-bad-17 {a parameter with no effect and lambda 0} -body {
    step {{1 0} {2 0} {3 0}} {1 1 1} 0
} -returnCodes error -result {lmsolve::step: the system is singular: parameter 2 has no effect and lambda is 0}

test lm-step-bad-18 {more parameters than rows with lambda 0} -body {
    step {{1 2 3}} {1} 0
} -returnCodes error -match glob -result {lmsolve::step: the system is singular*}

test lm-step-5 {the same rank-deficient jacobian solves with lambda 0.1} -body {
    llength [step {{1 2} {2 4} {3 6}} {1 1 1} 0.1]
} -result 2

puts "loading"

test lm-load-1 {a missing library names the file and the make target} -setup {
    set child [interp create]
    $child eval [list set auto_path $::auto_path]
} -body {
    $child eval {
        package require lacet
        set ::lacet::root /nonexistent/lacet
        lacet::lm::require
    }
} -cleanup {
    interp delete $child
} -returnCodes error -result {/nonexistent/lacet/build/lmsolve/liblmsolve.so: file: the step solver is missing, run make lmsolve}

test lm-load-2 {the library provides its package} -body {
    lacet::lm::require
    package present lmsolve
} -result 0.1

puts "minimize"

test lm-minimize-1 {a*exp(b*x) from a = 1, b = -0.5 reaches a = 2, b = -1.5} -body {
    summary [lacet::lm::minimize [list exponential $xs] {1 -0.5}]
} -match fit -result {tolerance 5 {2.0 -1.5} 5 1}

# Residuals p - 1 and p - 3 leave a cost of (1 + 1) / 2 at p = 2, so only the
# relative decrease can stop the fit.
test lm-minimize-2 {a fit with residual left at the optimum stops on the cost decrease} -body {
    set result [lacet::lm::minimize {apply {{p} {list [expr {[lindex $p 0] - 1.0}] [expr {[lindex $p 0] - 3.0}]}}} {10}]
    list [dict get $result reason] [dict get $result parameters] [dict get $result cost]
} -match fit -result {tolerance 2.0 1.0}

test lm-minimize-3 {Rosenbrock from (-1.2, 1) stops on the count after 3 iterations} -body {
    set result [lacet::lm::minimize rosenbrock {-1.2 1} -iterations 3]
    set history [dict get $result history]
    list [dict get $result reason] [dict get $result iterations] [llength $history] \
        [expr {[lindex $history 0] > [lindex $history 2]}]
} -result {count 3 3 1}

test lm-minimize-4 {Rosenbrock from (-1.2, 1) converges without the limit} -body {
    set result [lacet::lm::minimize rosenbrock {-1.2 1}]
    list [dict get $result reason] [dict get $result parameters] [expr {[dict get $result iterations] > 3}]
} -match fit -result {tolerance {1.0 1.0} 1}

# |p| + 1 has its least value at p = 0, but the forward difference there sees
# slope 1, so every step moves downhill to p < 0 and raises the cost.
test lm-minimize-5 {a kink that rejects every step stops on lambda} -body {
    summary [lacet::lm::minimize {apply {{p} {list [expr {abs([lindex $p 0]) + 1.0}]}}} {0.0}]
} -match fit -result {lambda 1 0.0 1 1}

test lm-minimize-6 {bounds clamp the fit} -body {
    set result [lacet::lm::minimize [list exponential $xs] {1 -0.5} -bounds {{0 1.5} {-1 0}}]
    dict get $result parameters
} -match fit -result {1.5 -1.0}

test lm-minimize-7 {options are passed} -body {
    set result [lacet::lm::minimize [list exponential $xs] {1 -0.5} -lambda 10 -step 1e-7 -tolerance 1e-12 -iterations 50]
    dict get $result parameters
} -match fit -result {2.0 -1.5}

puts "minimize failures"

test lm-minimize-bad-1 {NaN from the residual command on a trial step} -body {
    lacet::lm::minimize poisoned {1.0}
} -returnCodes error -result {lacet::lm::minimize: iteration 1: residual 1 is not a finite number: 'NaN'}

test lm-minimize-bad-2 {NaN from the residual command at the start} -body {
    lacet::lm::minimize poisoned {1.6}
} -returnCodes error -result {lacet::lm::minimize: iteration 0: residual 1 is not a finite number: 'NaN'}

test lm-minimize-bad-3 {a residual list whose length changes} -body {
    lacet::lm::minimize {apply {{p} {expr {[lindex $p 0] == 1.0 ? {1 2} : {1}}}}} {1.0}
} -returnCodes error -result {lacet::lm::minimize: iteration 1: the residual list has 1 values, expected 2}

test lm-minimize-bad-4 {an empty residual list} -body {
    lacet::lm::minimize {apply {{p} {list}}} {1.0}
} -returnCodes error -result {lacet::lm::minimize: iteration 0: the residual command gave no values}

test lm-minimize-bad-5 {an unknown option} -body {
    lacet::lm::minimize rosenbrock {-1.2 1} -damping 1
} -returnCodes error -result {lacet::lm::minimize: -damping: unknown option, expected one of -iterations, -tolerance, -step, -lambda, -bounds}

test lm-minimize-bad-6 {bad option values} -body {
    lmap {option value} {-iterations 0 -tolerance -1 -step 0 -lambda 0 -lambda NaN} {
        catch {lacet::lm::minimize rosenbrock {-1.2 1} $option $value} message
        set message
    }
} -result [list {lacet::lm::minimize: -iterations: must be a positive integer, not '0'} \
    {lacet::lm::minimize: -tolerance: must not be negative, not -1.0} \
    {lacet::lm::minimize: -step: must be positive, not 0.0} \
    {lacet::lm::minimize: -lambda: must be positive, not 0.0} \
    {lacet::lm::minimize: -lambda: not a finite number: 'NaN'}]

test lm-minimize-bad-7 {a start outside its bounds} -body {
    lacet::lm::minimize rosenbrock {-1.2 1} -bounds {{-1 1} {0 2}}
} -returnCodes error -result {lacet::lm::minimize: start: parameter 1 is -1.2, outside its bounds -1.0 to 1.0}

test lm-minimize-bad-8 {bounds of the wrong length} -body {
    lacet::lm::minimize rosenbrock {-1.2 1} -bounds {{-2 2}}
} -returnCodes error -result {lacet::lm::minimize: -bounds: has 1 pairs for 2 parameters}

# Jacobian differences

# Residuals {1 2 4} at the start; a step of 0.5 in the first parameter gives
# {2 2 3}, and a step of -0.25 in the second gives {1 3 4}, so the rows are
# {2 -0} {0 -4} {-2 -0}.
test lm-differences-1 {the rows are the forward differences over each step} -body {
    lacet::lm::require
    lmsolve::differences {{2 2 3} {1 3 4}} {1 2 4} {0.5 -0.25}
} -result {{2.0 -0.0} {0.0 -4.0} {-2.0 -0.0}}

test lm-differences-2 {the jacobian of a fit equals the Tcl differences to the bit} -body {
    lacet::lm::require
    set parameters {0.7 -1.3}
    set residuals [exponential $xs $parameters]
    set rows [lacet::lm::jacobian [list exponential $xs] $parameters $residuals {} 1e-6 1]
    set expected {}
    set columns {}
    foreach index {0 1} {
        set value [lindex $parameters $index]
        set step [expr {max(1e-6 * abs($value), 1e-9)}]
        set shifted [exponential $xs [lreplace $parameters $index $index [expr {$value + $step}]]]
        lappend columns [lmap new $shifted old $residuals {expr {($new - $old) / $step}}]
    }
    set same 1
    foreach row $rows first [lindex $columns 0] second [lindex $columns 1] {
        if {$row ne [list $first $second]} {
            set same 0
        }
    }
    list [llength $rows] $same
} -result {21 1}

# Give 3 p below the bound of 1 and NaN above it, and record each trial
proc bounded {parameters} {
    lappend ::trials [lindex $parameters 0]
    set p [lindex $parameters 0]
    list [expr {$p > 1.0 ? "NaN" : 3.0 * $p}]
}

test lm-differences-3 {a parameter at its upper bound is stepped down, never past the bound} -body {
    lacet::lm::require
    set ::trials {}
    set rows [lacet::lm::jacobian bounded {1.0} [bounded {1.0}] {{0.0 1.0}} 1e-6 1]
    list [expr {[lindex $::trials end] < 1.0}] [format %.6f [lindex $rows 0 0]]
} -result {1 3.000000}

foreach {name shifted residuals steps message} {
    count {{1 2}} {1 2} {0.1 0.2} {1 shifted lists, 2 steps and 2 residuals}
    short-list {{1 2} {3}} {1 2} {0.1 0.2} {shifted list 2 does not hold 2 values}
    zero-step {{1 2}} {1 2} {0} {step 1 is not a finite non-zero number: 0}
    word {{1 x}} {1 2} {0.1} {shifted list 1 value 2 is not a finite number: x}
    nan-residual {{1 2}} {1 NaN} {0.1} {residual 2 is not a finite number: NaN}
} {
    test lm-differences-bad-$name "bad input to the differences fails: $name" -body {
        lacet::lm::require
        lmsolve::differences $shifted $residuals $steps
    } -returnCodes error -result "lmsolve::differences: $message"
}

cleanupTests
