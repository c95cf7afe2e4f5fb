# Celdra command tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set celdra [file join $root bin celdra]
set cases [file join $root tests cases]

# Run celdra and return its exit code, stdout and stderr
proc run {args} {
    set code [catch {exec $::celdra {*}$args 2>@1} output options]
    set status 0
    if {$code} {
        set status [lindex [dict get $options -errorcode] 2]
        if {$status eq ""} {
            set status error
        }
    }
    return [list $status $output]
}

puts "celdra command: help"

test celdra-help {help exits 0 and lists every command} -body {
    lassign [run help] status output
    list $status [regexp -line {^\s+help\M} $output] [regexp -line {^\s+devices FILE CELL\M} $output]
} -result {0 1 1}

test celdra-no-command {no command exits non-zero} -body {
    lindex [run] 0
} -result 1

test celdra-unknown-command {an unknown command exits non-zero and names it} -body {
    lassign [run nosuchcommand] status output
    list $status [string match "*unknown command nosuchcommand*" $output]
} -result {1 1}

puts "celdra command: devices"

test celdra-devices {devices prints one line for each device} -body {
    set lines [split [exec $celdra devices [file join $cases netlist_forms.spice] forms 2>/dev/null] \n]
    list [llength $lines] [lindex $lines 0] [lindex $lines 2]
} -result {4 {xMsplit sg13_lv_nmos {out in vss vss} 2e-6 5e-7 2 1} {XCdefault cap_cmim {out vss} 7e-6 7e-6 - 1}}

test celdra-devices-missing-file {devices on a missing file exits non-zero and names it} -body {
    set absent [file join $cases netlist_absent.spice]
    lassign [run devices $absent absent] status output
    list $status [string match "*$absent: cannot read the netlist file*" $output]
} -result {1 1}

test celdra-devices-garbled {devices on a garbled netlist exits non-zero with file and line} -body {
    set garbled [file join $cases netlist_not_number.spice]
    lassign [run devices $garbled notnumber] status output
    list $status [string match "*$garbled:4: *" $output]
} -result {1 1}

test celdra-devices-arguments {devices without its arguments exits non-zero} -body {
    lindex [run devices] 0
} -result 1

cleanupTests
