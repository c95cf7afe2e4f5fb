# Common-mode loop at the integrating network: prediction against the cmloop_int deck

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests cmloop]
lappend auto_path $root
package require celdra 0.1

file delete -force $work
file mkdir $work

set opamp1 [file join $root designs opamp1 opamp1.spice]

# Predict the common-mode loops of the committed netlist at tt
puts "cmloop: solving the committed netlist at tt"
set ::celdra::size::Intent [::celdra::size::intent [file join $root designs opamp1 intent.tcl]]
set ::celdra::size::Intent [dict replace $::celdra::size::Intent currents [::celdra::size::Currents $::celdra::size::Intent]]
set corners [::celdra::corners::read [file join $root signoff opamp1.limits.toml]]
set setting [dict get $corners tt]
set sized [::celdra::size::readNetlist $opamp1]
set state [::celdra::size::solve $sized $corners tt [dict get $setting vdd]]
puts "cmloop: predicting the common-mode loop at tt"
set small [::celdra::size::smallSignalFigures $sized $corners tt $state]
set predicted [dict create cm_gbw_int_mhz [expr {[dict get $small cm_gbw_int] / 1e6}] cm_pm_int_deg [dict get $small cm_pm_int_deg]]
set predicted1pF [dict create cm_gbw_int_mhz [expr {[dict get $small cm_gbw] / 1e6}] cm_pm_int_deg [dict get $small cm_pm_deg]]

# Predict the loop of the old network too, CI from each output to an input that vinp and vinn hold
set held [::celdra::size::Extend [::celdra::size::commonModeLoop $state $setting] \
    [list [list C cip inp outn $::celdra::size::integratingCap] [list C cin inn outp $::celdra::size::integratingCap]]]
set heldLoop [::celdra::linear::crossing [::celdra::size::loopResponse $held \
    [::celdra::linear::decades $::celdra::size::lowest $::celdra::size::highest $::celdra::size::perDecade] vf vfg]]
set predictedHeld [dict create cm_gbw_int_mhz [expr {[dict get $heldLoop ugf_hz] / 1e6}] cm_pm_int_deg [dict get $heldLoop pm_deg]]
foreach {label values} [list "integrating network" $predicted "held inputs" $predictedHeld "1 pF" $predicted1pF] {
    puts [format "cmloop: predicted %.4g MHz and %.2f deg with the %s" \
        [dict get $values cm_gbw_int_mhz] [dict get $values cm_pm_int_deg] $label]
}

# The cmloop_int deck at tt, with lines of the deck replaced when asked.
# A replaced line must occur exactly once, so a deck that drops it fails.
proc variantDeck {copy args} {
    set lines [split [::celdra::compare::deck cmloop_int $copy [dict merge $::setting {name tt}]] \n]
    foreach {old new} $args {
        set found [lsearch -all -exact $lines $old]
        if {[llength $found] != 1} {
            error "the cmloop_int deck has [llength $found] lines '$old'"
        }
        lset lines [lindex $found 0] $new
    }
    join $lines \n
}

# Run the deck as it is, with the inputs held as the ac bench holds them (CS
# left out, so each CI runs to AC ground), and with CI left out
puts "cmloop: running the cmloop_int deck at tt, as it is, with held inputs and without CI"
set loop [::celdra::compare::loopNetlist [::celdra::compare::Contents $opamp1]]
set variants [dict create \
    bench {} \
    held {{einp bp 0 value={0.30 + 0.5*v(vd) - 0.5*v(fbl)}} {einp inp 0 value={0.30 + 0.5*v(vd) - 0.5*v(fbl)}}
          {einn bn 0 value={0.30 - 0.5*v(vd) + 0.5*v(fbl)}} {einn inn 0 value={0.30 - 0.5*v(vd) + 0.5*v(fbl)}}
          {rbp bp inp 1g} {* rbp left out} {rbn bn inn 1g} {* rbn left out}
          {csp inp 0 1p} {* csp left out} {csn inn 0 1p} {* csn left out}} \
    no_ci {{cip inp outn 8p} {* cip left out} {cin inn outp 8p} {* cin left out}}]
set folders [dict create]
set simulated [dict create]
dict for {name changes} $variants {
    set folder [file join $work $name]
    set copy [file join $folder opamp1_cmloop.spice]
    if {[catch {variantDeck $copy {*}$changes} text]} {
        dict set simulated $name "no deck: $text"
        continue
    }
    dict set folders $name [::celdra::spice::prepare $folder $text]
    set channel [open $copy w]
    puts -nonewline $channel $loop
    close $channel
}
set outcomes [::celdra::spice::runAll [dict values $folders] 2]
dict for {name folder} $folders {
    set outcome [dict get $outcomes $folder]
    if {[dict get $outcome status] ne "ok"} {
        dict set simulated $name "run failed: [dict get $outcome message] (log [dict get $outcome log])"
    } elseif {[catch {::celdra::compare::evaluate cmloop_int $folder} figures]} {
        dict set simulated $name "cannot be read: $figures"
    } else {
        dict set simulated $name $figures
    }
}

# Verdict of each figure of a run against a prediction, with the compare
# command's tolerances, or the reason the run has none
proc verdicts {name expected label} {
    set figures [dict get $::simulated $name]
    if {[catch {dict size $figures}] || ![dict exists $figures cm_gbw_int_mhz]} {
        return $figures
    }
    set result {}
    foreach figure {cm_gbw_int_mhz cm_pm_int_deg} {
        set entry [dict get $::celdra::compare::figures $figure]
        set value [dict get $expected $figure]
        set judged [::celdra::compare::judge [dict get $entry kind] [dict get $entry tolerance] $value [dict get $figures $figure]]
        puts [format "cmloop: %s, %s predicted %.4g, deck %.4g (error %+.2f%s)" $label $figure $value \
            [dict get $figures $figure] [dict get $judged error] [expr {[dict get $entry kind] eq "rel" ? " %" : " deg"}]]
        lappend result $figure [dict get $judged verdict]
    }
    return $result
}

# Say caught when a run misses its prediction in one figure at least
proc caught {name expected label} {
    set found [verdicts $name $expected $label]
    expr {[llength $found] == 4 && "miss" in [dict values $found] ? "caught" : $found}
}

test cmloop-int-tt {the predicted crossover and phase margin of the common-mode loop at the integrating network lie within 10 % and 5 degrees of the deck at tt} -body {
    verdicts bench $predicted "deck as it is"
} -result {cm_gbw_int_mhz ok cm_pm_int_deg ok}

test cmloop-int-deck-held {the deck with the inputs held and CI to AC ground, the old network, leaves the tolerance of the prediction} -body {
    caught held $predicted "deck with held inputs"
} -result caught

test cmloop-int-deck-no-ci {the deck without CI, 1 pF on each output alone, leaves the tolerance of the prediction} -body {
    caught no_ci $predicted "deck without CI"
} -result caught

test cmloop-int-model-held {the model's loop with the inputs held leaves the tolerance of the deck, so a prediction of the old network would fail} -body {
    caught bench $predictedHeld "model with held inputs"
} -result caught

test cmloop-int-model-1pf {the model's loop at 1 pF leaves the tolerance of the deck, so a prediction without CI would fail} -body {
    caught bench $predicted1pF "model at 1 pF"
} -result caught

test cmloop-int-variant-line {a variant that names a line the deck does not hold fails} -body {
    catch {variantDeck [file join $work none.spice] {cip inp outn 9p} {cip inp outn 1p}} message
    set message
} -result {the cmloop_int deck has 0 lines 'cip inp outn 9p'}

cleanupTests
