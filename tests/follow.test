# Input common mode of the settle bench during the step against CI/(CI + CS + Cin)

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests follow]
lappend auto_path $root
package require celdra 0.1

file delete -force $work
file mkdir $work

set opamp1 [file join $root designs opamp1 opamp1.spice]

# Expected share CI/(CI + CS + Cin) of the committed netlist at tt
puts "follow: solving the committed netlist at tt"
set ::celdra::size::Intent [::celdra::size::intent [file join $root designs opamp1 intent.tcl]]
set ::celdra::size::Intent [dict replace $::celdra::size::Intent currents [::celdra::size::Currents $::celdra::size::Intent]]
set corners [::celdra::corners::read [file join $root signoff opamp1.limits.toml]]
set setting [dict merge [dict get $corners tt] {name tt}]
set sized [::celdra::size::readNetlist $opamp1]
set state [::celdra::size::solve $sized $corners tt [dict get $setting vdd]]
set ::celdra::size::sizes $sized
set ::celdra::size::table [::celdra::corners::tableCorner $corners tt]
set expected [::celdra::size::inputFollow [::celdra::size::cellCircuit $state [dict get $corners tt]]]
puts [format "follow: CI/(CI + CS + Cin) = %.4f at tt" $expected]

# The settle deck at tt, with lines replaced when asked. A replaced line must
# occur exactly once, so a deck that drops it fails.
proc variantDeck {netlist args} {
    set lines [split [::celdra::compare::deck settle $netlist $::setting] \n]
    foreach {old new} $args {
        set found [lsearch -all -exact $lines $old]
        if {[llength $found] != 1} {
            error "the settle deck has [llength $found] lines '$old'"
        }
        lset lines [lindex $found 0] $new
    }
    join $lines \n
}

# Run the deck as it is, with the 1 mS hold kept through the step, and on a netlist without opamp1
puts "follow: running the settle deck at tt, as it is, held through the step and on a netlist without opamp1"
set empty [file join $work empty.spice]
set channel [open $empty w]
puts $channel "* netlist without the subcircuit opamp1"
close $channel
set variants [dict create \
    bench [list $opamp1] \
    held [list $opamp1 {vhold hold 0 pwl(0 1 6.4u 1 6.401u 1u)} {vhold hold 0 dc 1}] \
    failed [list $empty]]
set folders [dict create]
set decks [dict create]
dict for {name arguments} $variants {
    if {[catch {variantDeck {*}$arguments} text]} {
        dict set decks $name "no deck: $text"
        continue
    }
    dict set folders $name [::celdra::spice::prepare [file join $work $name] $text]
}
set outcomes [::celdra::spice::runAll [dict values $folders] 2]

# Ratio of a run and its verdict, or why it has none
proc judged {name} {
    if {[dict exists $::decks $name]} {
        return [dict get $::decks $name]
    }
    set folder [dict get $::folders $name]
    set outcome [dict get $::outcomes $folder]
    if {[dict get $outcome status] ne "ok"} {
        return "run failed: [dict get $outcome message]"
    }
    if {[catch {::celdra::compare::follow $folder} ratio]} {
        return "cannot be read: $ratio"
    }
    set verdict [::celdra::compare::followVerdict $ratio $::expected]
    puts [format "follow: %s, ratio %.4f against %.4f (%+.1f %%)" $name $ratio $::expected [dict get $verdict error]]
    dict get $verdict verdict
}

test follow-tt {the input common mode of the settle bench at tt follows the output common mode by CI/(CI + CS + Cin) within 20 %} -body {
    judged bench
} -result ok

test follow-held {a settle bench that keeps its 1 mS hold through the step misses the ratio} -body {
    judged held
} -result miss

test follow-failed-run {a settle run on a netlist without opamp1 fails and gives no ratio} -body {
    set found [judged failed]
    puts "follow: failed, $found"
    regexp {^(run failed|cannot be read): } $found
} -result 1

test follow-variant-line {a variant that names a line the deck does not hold fails} -body {
    catch {variantDeck $opamp1 {vhold hold 0 dc 2} {vhold hold 0 dc 1}} message
    set message
} -result {the settle deck has 0 lines 'vhold hold 0 dc 2'}

cleanupTests
