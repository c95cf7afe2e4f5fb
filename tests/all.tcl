# Celdra test runner

package require Tcl 8.6

# Child mode
# Each test file runs in its own tclsh, so a file that exits or hangs
# cannot take the runner with it. The wrapped test command writes one
# result row for each test to the result file.
if {[lindex $argv 0] eq "-child"} {
    lassign $argv - testFile resultFile

    # Clear the arguments, because tcltest reads them as its own options
    set argv {}
    set argc 0
    package require tcltest
    set ::resultChannel [open $resultFile w]
    fconfigure $::resultChannel -buffering line

    rename ::tcltest::test ::tcltest::OriginalTest
    proc ::tcltest::test {name args} {
        variable numTests
        set before [array get numTests]
        uplevel 1 [list ::tcltest::OriginalTest $name {*}$args]
        array set earlier $before
        if {$numTests(Failed) > $earlier(Failed)} {
            set outcome FAILED
        } elseif {$numTests(Skipped) > $earlier(Skipped)} {
            set outcome SKIPPED
        } elseif {$numTests(Passed) > $earlier(Passed)} {
            set outcome PASSED
        } else {
            set outcome UNKNOWN
        }
        puts $::resultChannel [list $outcome $name]
    }

    if {[catch {uplevel #0 [list source $testFile]} message]} {
        puts stderr "error sourcing $testFile: $message"
        exit 1
    }
    puts $::resultChannel [list DONE]
    close $::resultChannel
    exit 0
}

# Options
set runner [file normalize [info script]]
set root [file dirname [file dirname $runner]]
set testDirectory [file join $root tests]
set pendingFile [file join $root signoff pending]
set timeout 600
set usage "usage: tclsh tests/all.tcl ?-testdir DIR? ?-pending FILE? ?-timeout SECONDS?"
if {[llength $argv] % 2} {
    puts stderr $usage
    exit 2
}
foreach {option value} $argv {
    switch -- $option {
        -testdir { set testDirectory [file normalize $value] }
        -pending { set pendingFile [file normalize $value] }
        -timeout {
            if {![string is double -strict $value] || $value <= 0} {
                puts stderr "-timeout needs a number of seconds, not $value"
                exit 2
            }
            set timeout $value
        }
        default {
            puts stderr $usage
            exit 2
        }
    }
}

set passed 0
set failed 0
set misses 0

# Read listed misses
# Rows match test names exactly, with no wildcards, because the pending
# file carries a celdra:test:* row that would otherwise excuse every test.
set listed [dict create]
if {[catch {open $pendingFile r} channel]} {
    puts "cannot read the pending list $pendingFile"
    puts "0 passed, 1 failed"
    exit 1
}
set number 0
foreach line [split [read $channel] \n] {
    incr number
    set line [string trim $line]
    if {![string match celdra:test:* $line]} {
        continue
    }
    regexp {^(\S+)\s*(.*)$} $line -> key reason
    set name [string range $key [string length celdra:test:] end]
    if {$name eq "*"} {
        continue
    }
    if {$name eq "" || $reason eq ""} {
        puts "garbled row at $pendingFile line $number: $line"
        incr failed
        continue
    }
    dict set listed $name $reason
}
close $channel

# Run one file
proc runFile {testFile timeout} {
    close [file tempfile resultFile celdra-results]
    set command [list [info nameofexecutable] $::runner -child $testFile $resultFile]
    set pipe [open |[concat $command [list 2>@1]] r]
    fconfigure $pipe -blocking 0 -buffering line
    set ::finished($pipe) ""
    fileevent $pipe readable [list relay $pipe]
    set timer [after [expr {round($timeout * 1000)}] [list set ::finished($pipe) timeout]]
    vwait ::finished($pipe)
    after cancel $timer

    # Stop a hung file
    set status ok
    if {$::finished($pipe) eq "timeout"} {
        puts "time-out after $timeout s: [file tail $testFile]"
        foreach id [pid $pipe] {
            catch {exec kill $id}
        }
        set status timeout
    }
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe}] && $status eq "ok"} {
        set status crashed
    }
    unset ::finished($pipe)

    set results {}
    if {[file exists $resultFile]} {
        set channel [open $resultFile r]
        set results [split [string trim [read $channel]] \n]
        close $channel
        file delete $resultFile
    }
    if {[lindex $results end] ne "DONE"} {
        set status [expr {$status eq "ok" ? "stopped early" : $status}]
    } else {
        set results [lrange $results 0 end-1]
    }
    return [list $status $results]
}

proc relay {pipe} {
    if {[gets $pipe line] >= 0} {
        puts $line
    } elseif {[eof $pipe]} {
        set ::finished($pipe) eof
    }
}

# Run every file
set testFiles [lsort [glob -nocomplain -directory $testDirectory *.test]]
foreach testFile $testFiles {
    puts "running [file tail $testFile]"
    lassign [runFile $testFile $timeout] status results
    if {$status ne "ok"} {
        puts "file failed ($status): [file tail $testFile]"
        incr failed
    }

    # Count each test
    foreach row $results {
        lassign $row outcome name
        set isListed [dict exists $listed $name]
        if {$outcome eq "PASSED" && !$isListed} {
            incr passed
        } elseif {$outcome eq "PASSED"} {
            puts "listed test now passes, remove its row: $name"
            incr failed
        } elseif {$isListed} {
            puts "listed miss: $name"
            incr misses
        } else {
            puts "test [string tolower $outcome]: $name"
            incr failed
        }
    }
}

# Report totals
# Listed misses are counted in neither total and get a line of their own.
if {$passed + $failed + $misses == 0} {
    puts "no test ran in $testDirectory"
    puts "0 passed, 0 failed"
    exit 1
}
if {$misses > 0} {
    puts "listed misses: $misses"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
