# Settling prediction against the settle bench

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests settle_model]
lappend auto_path $root
package require celdra 0.1

file delete -force $work
file mkdir $work

# Committed netlist and a copy with Cc cut to 300 fF per output
puts "settle_model: solving the committed netlist at tt"
set intentFile [file join $root designs opamp1 intent.tcl]
set ::celdra::size::Intent [::celdra::size::intent $intentFile]
set ::celdra::size::Intent [dict replace $::celdra::size::Intent currents [::celdra::size::Currents $::celdra::size::Intent]]
set corners [::celdra::corners::read [file join $root signoff opamp1.limits.toml]]
set setting [dict get $corners tt]
set committed [file join $root designs opamp1 opamp1.spice]
set sized [::celdra::size::readNetlist $committed]
set state [::celdra::size::solve $sized $corners tt [dict get $setting vdd]]
set rz [::celdra::size::rppdValue [dict get $sized XRzx1a w] [dict get $sized XRzx1a l] {temp 27 res typ cap typ}]
set small [::celdra::size::drawCompensation $sized 300e-15 [expr {4.0 * [lindex $rz 0]}]]
set variant [file join $work opamp1_cc300.spice]
set channel [open $variant w]
puts -nonewline $channel [::celdra::size::netlist $small $intentFile]
close $channel

# Predict both
puts "settle_model: predicting the settling of both netlists"
set predicted [dict create]
foreach {name cell} [list committed $sized cc300 $small] {
    dict set predicted $name [expr {1e9 * [dict get [::celdra::size::smallSignalFigures $cell $corners tt $state] settle]}]
}

# Run the settle bench on both, two at a time
puts "settle_model: running the settle bench on both netlists at tt"
set folders [dict create]
foreach {name netlist} [list committed $committed cc300 $variant] {
    set text [::celdra::compare::deck settle $netlist [dict merge $setting {name tt}]]
    dict set folders $name [::celdra::spice::prepare [file join $work $name] $text]
}
set outcomes [::celdra::spice::runAll [dict values $folders] 2]
set simulated [dict create]
dict for {name folder} $folders {
    if {[dict get $outcomes $folder status] eq "ok"} {
        dict set simulated $name [dict get [::celdra::compare::evaluate settle $folder] settle_ns]
    } else {
        dict set simulated $name "run failed: [dict get $outcomes $folder message]"
    }
}

# Say ok when the prediction lies within 20 % of the bench, or say how far off it is
proc within {name} {
    set bench [dict get $::simulated $name]
    set guess [dict get $::predicted $name]
    if {![string is double -strict $bench]} {
        return $bench
    }
    set error [expr {100.0 * ($guess - $bench) / $bench}]
    puts [format "settle_model: %s predicted %.1f ns, settle bench %.1f ns (%+.1f %%)" $name $guess $bench $error]
    expr {abs($error) <= 20.0 ? "ok" : [format "%.1f ns predicted against %.1f ns (%+.1f %%)" $guess $bench $error]}
}

test settle-model-first-cut {the settling of the committed netlist at tt lies within 20 % of the settle bench} -body {
    within committed
} -result ok

test settle-model-small-cc {with Cc cut to 300 fF per output the settling at tt lies within 20 % of the settle bench} -body {
    within cc300
} -result ok

cleanupTests
