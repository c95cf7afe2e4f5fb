#!/usr/bin/env tclsh
# opamp1 common-mode transfer figure

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path $root
package require celdra 0.1

if {$argc < 1 || $argc > 2} {
    puts stderr "usage: tclsh doc/figures/cm_transfer.tcl PNG ?WORK_FOLDER?"
    exit 2
}
set png [file normalize [lindex $argv 0]]
set work [file join $root build figures cm_transfer]
if {$argc == 2} {
    set work [file normalize [lindex $argv 1]]
}
set netlist [file join $root designs opamp1 opamp1.spice]

# Take tt from the specification's corners and draw both sweeps
set code [catch {
    set corners [::celdra::corners::read [file join $root signoff opamp1.limits.toml]]
    set setting [dict merge [dict get $corners tt] {name tt}]
    ::celdra::cmtransfer::figure $png $netlist $setting $work doc/figures/cm_transfer.tcl
} message]
if {$code} {
    puts stderr "cm_transfer: $message"
    exit 1
}
