# Test runner self-test

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set runner [file join $root tests all.tcl]
set scratch [file join $root build tests runner]

set header {
    package require tcltest
    namespace import ::tcltest::*
}
set passing {test alpha {passes} -body {expr 1} -result 1}
set failing {test beta {fails} -body {expr 1} -result 2}

# Write a folder of test files and a pending list, then run the runner
proc scenario {name files {pending {}} {options {}}} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    foreach {file body} $files {
        set channel [open [file join $folder $file] w]
        puts $channel $::header
        puts $channel $body
        puts $channel cleanupTests
        close $channel
    }
    set pendingFile [file join $folder pending]
    if {$pending ne "absent"} {
        set channel [open $pendingFile w]
        puts $channel $pending
        close $channel
    }
    set command [list [info nameofexecutable] $::runner -testdir $folder -pending $pendingFile {*}$options]
    set status 0
    if {[catch {exec {*}$command 2>@1} output options]} {

        # Drop the line exec adds for a non-zero exit
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status [split $output \n]]
}

proc has {lines line} {
    expr {$line in $lines}
}

puts "runner self-test: listed misses"

test runner-listed-miss {a listed failure is reported and does not fail the run} -body {
    lassign [scenario listed-miss [list a.test "$passing\n$failing"] "celdra:test:beta   kept on purpose"] status lines
    list $status [has $lines "listed miss: beta"] [has $lines "listed misses: 1"] [lindex $lines end]
} -result {0 1 1 {1 passed, 0 failed}}

test runner-unlisted-failure {an unlisted failure fails the run} -body {
    lassign [scenario unlisted-failure [list a.test "$passing\n$failing"]] status lines
    list $status [has $lines "test failed: beta"] [lindex $lines end]
} -result {1 1 {1 passed, 1 failed}}

test runner-listed-pass {a listed test that passes fails the run} -body {
    lassign [scenario listed-pass [list a.test $passing] "celdra:test:alpha   was failing"] status lines
    list $status [has $lines "listed test now passes, remove its row: alpha"] [lindex $lines end]
} -result {1 1 {0 passed, 1 failed}}

test runner-wildcard-row {a celdra:test:* row excuses no failure} -body {
    lassign [scenario wildcard-row [list a.test "$passing\n$failing"] "celdra:test:*   any test"] status lines
    list $status [lindex $lines end]
} -result {1 {1 passed, 1 failed}}

test runner-garbled-row {a listed row without a reason fails the run} -body {
    lassign [scenario garbled-row [list a.test $passing] "celdra:test:beta"] status lines
    list $status [lindex $lines end]
} -result {1 {1 passed, 1 failed}}

puts "runner self-test: totals over files"

test runner-two-files {totals are summed over every file} -body {
    set other {test gamma {passes} -body {expr 2} -result 2}
    lassign [scenario two-files [list a.test "$passing\n$failing" b.test $other]] status lines
    list $status [lindex $lines end]
} -result {1 {2 passed, 1 failed}}

test runner-skipped {a skipped test that is not listed counts as failed} -body {
    set skipped {test delta {skipped} -constraints nosuchconstraint -body {expr 1} -result 1}
    lassign [scenario skipped [list a.test "$passing\n$skipped"]] status lines
    list $status [has $lines "test skipped: delta"] [lindex $lines end]
} -result {1 1 {1 passed, 1 failed}}

puts "runner self-test: runs that cannot complete"

test runner-no-tests {a run with no test fails} -body {
    lassign [scenario no-tests {}] status lines
    list $status [lindex $lines end]
} -result {1 {0 passed, 0 failed}}

test runner-source-error {a file that cannot be sourced fails the run} -body {
    lassign [scenario source-error [list a.test "$passing\nerror {broken file}" b.test $passing]] status lines
    list $status [has $lines "file failed (crashed): a.test"] [lindex $lines end]
} -result {1 1 {2 passed, 1 failed}}

test runner-early-exit {a file that exits before its end fails the run} -body {
    lassign [scenario early-exit [list a.test "$passing\nexit 0\n$failing"]] status lines
    list $status [has $lines "file failed (stopped early): a.test"] [lindex $lines end]
} -result {1 1 {1 passed, 1 failed}}

test runner-timeout {a file that hangs is stopped and fails the run} -body {
    lassign [scenario timeout [list a.test "$passing\nafter 60000"] {} {-timeout 1}] status lines
    list $status [has $lines "file failed (timeout): a.test"] [lindex $lines end]
} -result {1 1 {1 passed, 1 failed}}

test runner-missing-pending {a missing pending list fails the run} -body {
    lassign [scenario missing-pending [list a.test $passing] absent] status lines
    list $status [lindex $lines end]
} -result {1 {0 passed, 1 failed}}

file delete -force $scratch
cleanupTests
