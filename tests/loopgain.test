# Loop gain of the first integrator: prediction against the loopgain bench

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests loopgain]
lappend auto_path $root
package require celdra 0.1

file delete -force $work
file mkdir $work

set opamp1 [file join $root designs opamp1 opamp1.spice]
set tolerances {loop_gbw_mhz {rel 10} loop_pm_deg {abs 5}}

# Predict the loop of the committed netlist at tt
puts "loopgain: solving the committed netlist at tt"
set ::celdra::size::Intent [::celdra::size::intent [file join $root designs opamp1 intent.tcl]]
set ::celdra::size::Intent [dict replace $::celdra::size::Intent currents [::celdra::size::Currents $::celdra::size::Intent]]
set corners [::celdra::corners::read [file join $root signoff opamp1.limits.toml]]
set setting [dict get $corners tt]
set sized [::celdra::size::readNetlist $opamp1]
set state [::celdra::size::solve $sized $corners tt [dict get $setting vdd]]
puts "loopgain: predicting the loop at tt"
set small [::celdra::size::smallSignalFigures $sized $corners tt $state]
set predicted [dict create loop_gbw_mhz [expr {[dict get $small loop_gbw] / 1e6}] loop_pm_deg [dict get $small loop_pm_deg]]

# The loopgain deck at tt, with one line of the bench replaced when asked.
# A replaced line must occur exactly once, so a bench that drops it fails.
proc variantDeck {args} {
    set lines [split [::celdra::compare::deck loopgain $::opamp1 [dict merge $::setting {name tt}]] \n]
    foreach {old new} $args {
        set found [lsearch -all -exact $lines $old]
        if {[llength $found] != 1} {
            error "the loopgain deck has [llength $found] lines '$old'"
        }
        lset lines [lindex $found 0] $new
    }
    join $lines \n
}

# Run the bench as it is, with the load doubled and with CS doubled, two at a time
puts "loopgain: running the loopgain bench at tt, as it is, with 2 pF loads and with CS = 2 pF"
set variants [dict create \
    bench {} \
    load {{cloadp outp 0 1p} {cloadp outp 0 2p} {cloadn outn 0 1p} {cloadn outn 0 2p}} \
    cs {{csp inp 0 1p} {csp inp 0 2p} {csn inn 0 1p} {csn inn 0 2p}}]
set folders [dict create]
set simulated [dict create]
dict for {name changes} $variants {
    if {[catch {variantDeck {*}$changes} text]} {
        dict set simulated $name "no deck: $text"
        continue
    }
    dict set folders $name [::celdra::spice::prepare [file join $work $name] $text]
}
set outcomes [::celdra::spice::runAll [dict values $folders] 2]
dict for {name folder} $folders {
    set outcome [dict get $outcomes $folder]
    if {[dict get $outcome status] ne "ok"} {
        dict set simulated $name "run failed: [dict get $outcome message] (log [dict get $outcome log])"
    } elseif {[catch {::celdra::compare::evaluate loopgain $folder} figures]} {
        dict set simulated $name "cannot be read: $figures"
    } else {
        dict set simulated $name $figures
    }
}

# Verdict of each figure of a run against the prediction, with the compare
# command's tolerances, or the reason the run has none
proc verdicts {name} {
    set figures [dict get $::simulated $name]
    if {[catch {dict size $figures}] || ![dict exists $figures loop_gbw_mhz]} {
        return $figures
    }
    set result {}
    dict for {figure tolerance} $::tolerances {
        lassign $tolerance kind limit
        set expected [dict get $::predicted $figure]
        set judged [::celdra::compare::judge $kind $limit $expected [dict get $figures $figure]]
        puts [format "loopgain: %s %s predicted %.4g, bench %.4g (error %+.2f%s)" $name $figure $expected \
            [dict get $figures $figure] [dict get $judged error] [expr {$kind eq "rel" ? " %" : " deg"}]]
        lappend result $figure [dict get $judged verdict]
    }
    return $result
}

test loopgain-tt {the predicted crossover and phase margin of the integrator loop lie within 10 % and 5 degrees of the bench at tt} -body {
    verdicts bench
} -result {loop_gbw_mhz ok loop_pm_deg ok}

test loopgain-load-doubled {with 2 pF on each output the bench leaves the tolerance of the prediction, so the comparison would fail} -body {
    set found [verdicts load]
    expr {[llength $found] == 4 && "miss" in [dict values $found] ? "caught" : $found}
} -result caught

test loopgain-cs-doubled {with CS = 2 pF the bench leaves the tolerance of the prediction, so the comparison would fail} -body {
    set found [verdicts cs]
    expr {[llength $found] == 4 && "miss" in [dict values $found] ? "caught" : $found}
} -result caught

test loopgain-variant-line {a variant that names a line the deck does not hold fails} -body {
    catch {variantDeck {cloadp outp 0 3p} {cloadp outp 0 6p}} message
    set message
} -result {the loopgain deck has 0 lines 'cloadp outp 0 3p'}

cleanupTests
