# Antenna check tests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set work [file join $root build tests antenna]
set check [file join $root layout antenna.py]
set fakeKit [file join $cases antenna_fake_kit]
set python python3
if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
    set python $::env(PYTHON_EXE)
}

file delete -force $work
file mkdir $work

# Run a program and return its exit status and output lines
proc launch {command} {
    set status 0
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error "cannot run [lindex $command 0]: $output"
        }
        set status [lindex $code 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status [split [string trim $output \n] \n]]
}

# Draw both test layouts once
proc layouts {} {
    set folder [file join $::work layouts]
    if {![file exists [file join $folder antenna_short.gds]]} {
        puts "  drawing the test layouts into $folder"
        lassign [launch [list $::python [file join $::cases antenna_wire.py] $folder]] status lines
        foreach line $lines {
            puts "  $line"
        }
        if {$status != 0} {
            return -code error "antenna_wire.py exited with status $status"
        }
    }
    return $folder
}

# Run the antenna check and echo its output
proc antenna {gds topcell folder} {
    set run [launch [list $::python $::check $gds $topcell [file join $::work $folder]]]
    foreach line [lindex $run 1] {
        puts "  $line"
    }
    return $run
}

# Run with PDK_ROOT, PATH or the fake runner mode changed, and restore them after
proc with {settings script} {
    set saved {}
    foreach {name value} $settings {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        if {$value eq "unset"} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $value
        }
    }
    try {
        uplevel 1 $script
    } finally {
        foreach {name value} $settings {
            if {[dict exists $saved $name]} {
                set ::env($name) [dict get $saved $name]
            } else {
                unset -nocomplain ::env($name)
            }
        }
    }
}

# Return a clean report of the short wire, made once with the kit's runner
proc cleanReport {} {
    set report [file join $::work clean antenna_short_antenna_short_antenna.lyrdb]
    if {![file exists $report]} {
        puts "  making a clean report with the kit's runner"
        lassign [antenna [file join [layouts] antenna_short.gds] antenna_short clean] status
        if {$status != 0 || ![file exists $report]} {
            return -code error "the short wire gave no clean report"
        }
    }
    return $report
}

puts "antenna check: the kit's deck"

test antenna-long-wire {a gate on a 200 um Metal1 wire fails Ant.b_Metal1 and names the gate} -body {
    lassign [antenna [file join [layouts] antenna_long.gds] antenna_long long] status lines
    list $status [lsearch -inline -regexp $lines {^antenna: Ant\.b_Metal1: }] \
        [regexp {^antenna: antenna_long fails \d+ of 31 rules} [lindex $lines end]]
} -result {1 {antenna: Ant.b_Metal1: 1 violation at (0.420, 0.500) um in antenna_long} 1}

test antenna-short-wire {the same gate on a 2 um wire passes} -body {
    lassign [antenna [file join [layouts] antenna_short.gds] antenna_short short] status lines
    list $status [lindex $lines end]
} -result {0 {antenna: antenna_short clean (31 rules checked)}}

test antenna-stale-report {a second run into the same folder removes the first report before it runs} -body {
    set gds [file join [layouts] antenna_short.gds]
    file mkdir [file join $work stale]
    file copy -force [cleanReport] [file join $work stale]
    lassign [with [list PDK_ROOT $fakeKit CELDRA_FAKE_ANTENNA none] {antenna $gds antenna_short stale}] status lines
    list $status [lindex $lines end] [file exists [file join $work stale antenna_short_antenna_short_antenna.lyrdb]]
} -result [list 1 "antenna: antenna_short: the runner exited with status 0 but wrote no report [file join $work stale antenna_short_antenna_short_antenna.lyrdb]" 0]

puts "antenna check: runs that cannot pass"

test antenna-no-gds {a missing GDS fails and names it} -body {
    lassign [antenna [file join $work absent.gds] antenna_long absent] status lines
    list $status [lindex $lines end]
} -result [list 1 "antenna: antenna_long: no layout at [file join $work absent.gds]"]

test antenna-no-report {a runner that writes no report fails} -body {
    set gds [file join [layouts] antenna_short.gds]
    lassign [with [list PDK_ROOT $fakeKit CELDRA_FAKE_ANTENNA none] {antenna $gds antenna_short none}] status lines
    list $status [lindex $lines end]
} -result [list 1 "antenna: antenna_short: the runner exited with status 0 but wrote no report [file join $work none antenna_short_antenna_short_antenna.lyrdb]"]

test antenna-garbled-report {a report that is no report database fails} -body {
    set gds [file join [layouts] antenna_short.gds]
    lassign [with [list PDK_ROOT $fakeKit CELDRA_FAKE_ANTENNA garbled] {antenna $gds antenna_short garbled}] status lines
    list $status [lindex $lines end]
} -result [list 1 "antenna: antenna_short: cannot read the report [file join $work garbled antenna_short_antenna_short_antenna.lyrdb]: Marker database has unknown format in ReportDatabase.load"]

test antenna-empty-report {a report without the antenna rules fails, although it holds no item} -body {
    set gds [file join [layouts] antenna_short.gds]
    lassign [with [list PDK_ROOT $fakeKit CELDRA_FAKE_ANTENNA empty] {antenna $gds antenna_short empty}] status lines
    list $status [regexp {^antenna: antenna_short: the report \S+ lacks the antenna rules Ant\.a, Ant\.c, .*, Ant\.i, so the deck did not run in full$} [lindex $lines end]]
} -result {1 1}

test antenna-runner-status {a clean report fails when the runner exits with status 1} -body {
    set gds [file join [layouts] antenna_short.gds]
    set settings [list PDK_ROOT $fakeKit CELDRA_FAKE_ANTENNA status CELDRA_FAKE_ANTENNA_REPORT [cleanReport]]
    lassign [with $settings {antenna $gds antenna_short status}] status lines
    list $status [lindex $lines end]
} -result [list 1 "antenna: antenna_short: the runner exited with status 1 but its report holds no violation (output in [file join $work status runner.log])"]

test antenna-no-klayout {the kit's runner without klayout on PATH fails} -body {
    set gds [file join [layouts] antenna_short.gds]
    file mkdir [file join $work empty_path]
    lassign [with [list PATH [file join $work empty_path]] {antenna $gds antenna_short no_klayout}] status lines
    list $status [lindex $lines end]
} -result [list 1 "antenna: antenna_short: the runner exited with status 1 but wrote no report [file join $work no_klayout antenna_short_antenna_short_antenna.lyrdb]"]

test antenna-no-pdk-root {an unset PDK_ROOT fails} -body {
    set gds [file join [layouts] antenna_short.gds]
    lassign [with {PDK_ROOT unset} {antenna $gds antenna_short unset}] status lines
    list $status [lindex $lines end]
} -result {1 {antenna: antenna_short: PDK_ROOT is not set, so the kit's antenna deck cannot be found}}

test antenna-nokit {a PDK_ROOT without the kit fails and names the runner it looked for} -body {
    set gds [file join [layouts] antenna_short.gds]
    set nokit [file join $work nokit]
    file mkdir $nokit
    lassign [with [list PDK_ROOT $nokit] {antenna $gds antenna_short nokit_run}] status lines
    list $status [lindex $lines end]
} -result [list 1 "antenna: antenna_short: no antenna runner at [file join $work nokit ihp-sg13g2 libs.tech klayout tech drc run_drc.py], so PDK_ROOT holds no ihp-sg13g2 KLayout deck"]

cleanupTests
