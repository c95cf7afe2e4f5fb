# Clocked CMFB check tests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set faults [file join $here faults]
set work [file join $root build tests cmfb]
set opamp1 [file join $root designs opamp1 opamp1.spice]
lappend auto_path $root
package require celdra 0.1

set band $::celdra::cmfb::band_mv
file delete -force $work
file mkdir $work

# Return the error message of a script, or a note that it passed
proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# Run with the fake ngspice first on PATH
proc faked {mode script} {
    set savedPath $::env(PATH)
    set ::env(PATH) [file join $::cases cmfb_fake_ngspice]:$savedPath
    set ::env(CELDRA_FAKE_NGSPICE) $mode
    array unset ::auto_execs ngspice
    set code [catch {uplevel 1 $script} result options]
    set ::env(PATH) $savedPath
    unset ::env(CELDRA_FAKE_NGSPICE)
    array unset ::auto_execs ngspice
    return -options $options $result
}

# Read a whole file
proc contents {file} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

# Copy the netlist and apply a fault patch to the copy
proc plant {patch folder} {
    set copy [file join $folder designs opamp1 opamp1.spice]
    file delete -force $folder
    file mkdir [file dirname $copy]
    file copy $::opamp1 $copy
    if {$patch ne ""} {
        exec patch -p1 --batch --no-backup-if-mismatch -d $folder -i [file join $::faults $patch]
    }
    return $copy
}

# Run one corner and report its figures
proc simulate {corner vdiff netlist folder} {
    puts "  ngspice at $corner, vdiff $vdiff V ..."
    set figures [::celdra::cmfb::run $corner $vdiff $netlist [file join $::work $folder]]
    puts [format "  %s, vdiff %s V: cm_error_mv %.2f, vdiff_v %.4f" \
        $corner $vdiff [dict get $figures cm_error_mv] [dict get $figures vdiff_v]]
    return $figures
}

set goodLog {
Circuit: * opamp1 clocked cmfb check
cm_average          =  6.021588e-01 from=  1.187500e-05 to=  1.250000e-05
cm_error_mv = 2.158800e+00
vdiff_v = 6.999671e-01
Note: Simulation executed from .control section
}

puts "clocked CMFB: parse"

test cmfb-parse-figures {parse reads both figures from a log} -body {
    ::celdra::cmfb::parse $goodLog
} -result {cm_error_mv 2.1588 vdiff_v 0.6999671}

test cmfb-parse-garbled {a figure line without a value fails with its line} -body {
    failure {::celdra::cmfb::parse "cm_error_mv = 1.0\nvdiff_v 0.7\n"}
} -result {line 2: garbled figure line: vdiff_v 0.7}

test cmfb-parse-garbled-tail {a figure line with text after the value fails} -body {
    failure {::celdra::cmfb::parse "cm_error_mv = 1.0 mV\nvdiff_v = 0.7\n"}
} -result {line 1: garbled figure line: cm_error_mv = 1.0 mV}

test cmfb-parse-missing {a missing figure fails and names it} -body {
    failure {::celdra::cmfb::parse "cm_error_mv = 1.0\n"}
} -result {figure vdiff_v is missing}

test cmfb-parse-empty {an empty log fails} -body {
    failure {::celdra::cmfb::parse ""}
} -result {figure cm_error_mv is missing}

test cmfb-parse-duplicate {a figure printed twice fails} -body {
    failure {::celdra::cmfb::parse "cm_error_mv = 1.0\nvdiff_v = 0.7\ncm_error_mv = 1.0\n"}
} -result {line 3: figure cm_error_mv is printed twice}

test cmfb-parse-not-number {a figure that is not a number fails} -body {
    failure {::celdra::cmfb::parse "cm_error_mv = failed\nvdiff_v = 0.7\n"}
} -result {line 1: figure cm_error_mv is failed, which is not a number}

test cmfb-parse-nan {a figure that is nan fails} -body {
    failure {::celdra::cmfb::parse "cm_error_mv = 1.0\nvdiff_v = nan\n"}
} -result {line 2: figure vdiff_v is nan, which is not a number}

test cmfb-parse-error-line {an ngspice error line fails even with both figures} -body {
    failure {::celdra::cmfb::parse "Error: no such vector cm_average\ncm_error_mv = 1.0\nvdiff_v = 0.7\n"}
} -result {line 1: ngspice reports an error: Error: no such vector cm_average}

puts "clocked CMFB: judge"

foreach {name error reached outcome} {
    inside-high   49.9  0.7   ok
    inside-low    -49.9 0.7   ok
    past-high     50.1  0.7   {clocked common-mode error 50.1 mV is outside the band of +-50 mV}
    past-low      -50.1 0.7   {clocked common-mode error -50.1 mV is outside the band of +-50 mV}
    reach-high    0.0   0.719 ok
    reach-low     0.0   0.681 ok
    overshoot     0.0   0.721 {differential output reached 0.721 V against 0.7 V, more than 0.02 V off, so the loop lost control}
    undershoot    0.0   0.679 {differential output reached 0.679 V against 0.7 V, more than 0.02 V off, so the loop lost control}
} {
    test cmfb-judge-$name "judge at cm_error_mv $error and vdiff_v $reached" -body {
        catch {::celdra::cmfb::judge [dict create cm_error_mv $error vdiff_v $reached] $band 0.7} verdict
        set verdict
    } -result $outcome
}

test cmfb-judge-both {judge names both misses when both limits are past} -body {
    failure {::celdra::cmfb::judge {cm_error_mv -60 vdiff_v 0.6} $band 0.7}
} -result {clocked common-mode error -60 mV is outside the band of +-50 mV, and differential output reached 0.6 V against 0.7 V, more than 0.02 V off, so the loop lost control}

test cmfb-judge-band-once {the band is 50 mV} -body {
    set band
} -result 50

test cmfb-judge-missing {judge fails on a missing figure} -body {
    failure {::celdra::cmfb::judge {cm_error_mv 1.0} $band 0.7}
} -result {figure vdiff_v is missing}

test cmfb-judge-not-number {judge fails on a figure that is not a number} -body {
    failure {::celdra::cmfb::judge {cm_error_mv high vdiff_v 0.7} $band 0.7}
} -result {figure cm_error_mv is high, which is not a number}

test cmfb-judge-garbled {judge fails on figures that are not a dictionary} -body {
    failure {::celdra::cmfb::judge {cm_error_mv} $band 0.7}
} -result {figures are not a dictionary: cm_error_mv}

test cmfb-judge-bad-band {judge fails on a band that is not positive} -body {
    list [failure {::celdra::cmfb::judge {cm_error_mv 1 vdiff_v 0.7} 0 0.7}] \
        [failure {::celdra::cmfb::judge {cm_error_mv 1 vdiff_v 0.7} wide 0.7}]
} -result {{band 0 mV is not a positive number} {band wide mV is not a positive number}}

puts "clocked CMFB: deck"

test cmfb-deck-title {the deck starts with its title line} -body {
    lindex [split [::celdra::cmfb::deck ss_cold 0.7 $opamp1] \n] 0
} -result {* opamp1 clocked CMFB check at ss_cold, vdiff 0.7 V}

foreach {corner expected} {
    tt      {mos_tt res_typ cap_typ 27 1.2}
    ss_hot  {mos_ss res_wcs cap_wcs 85 1.08}
    ff_cold {mos_ff res_bcs cap_bcs -40 1.32}
    ss_cold {mos_ss res_wcs cap_wcs -40 1.08}
    ff_hot  {mos_ff res_bcs cap_bcs 85 1.08}
} {
    test cmfb-deck-$corner "the $corner deck takes its kit sections, temperature and supply" -body {
        set text [::celdra::cmfb::deck $corner 0 $opamp1]
        set found {}
        foreach library {cornerMOSlv.lib cornerRES.lib cornerCAP.lib} {
            regexp -line "^\\.lib \\S+/$library (\\S+)$" $text -> section
            lappend found $section
        }
        regexp -line {^\.temp (\S+)$} $text -> temperature
        regexp -line {^\.param vdd=(\S+)$} $text -> supply
        concat $found $temperature $supply
    } -result $expected -cleanup {
        unset -nocomplain section temperature supply
    }
}

test cmfb-deck-kit-path {the models come from PDK_ROOT} -body {
    set text [::celdra::cmfb::deck tt 0 $opamp1]
    string first ".lib [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib] mos_tt" $text
} -match regexp -result {^[0-9]+$}

test cmfb-deck-unknown-corner {an unknown corner fails} -body {
    failure {::celdra::cmfb::deck nocorner 0 $opamp1}
} -result {unknown corner nocorner (known: tt, ss_hot, ff_cold, ss_cold, ff_hot)}

test cmfb-deck-not-number {a differential output that is not a number fails} -body {
    failure {::celdra::cmfb::deck tt big $opamp1}
} -result {differential output big is not a number}

test cmfb-deck-missing-netlist {a missing netlist fails and names it} -body {
    set absent [file join $cases cmfb_absent.spice]
    expr {[failure {::celdra::cmfb::deck tt 0 $absent}] eq "$absent: cannot read the netlist file"}
} -result 1

test cmfb-deck-bench-circuit {the deck runs the cmclk bench with the requested vdiff} -body {
    set text [::celdra::cmfb::deck tt -0.7 $opamp1]
    list [regexp -line -all {^\.param vdiff=-0\.7$} $text] [regexp -line -all {^\.param vdiff=} $text] \
        [regexp -line {^vphi2 phi2 0 pulse} $text] [regexp -line {^set num_threads=1$} $text]
} -result {1 1 1 1}

test cmfb-deck-missing-bench {a missing cmclk bench fails and names it} -body {
    set saved $::celdra::cmfb::bench
    set ::celdra::cmfb::bench [file join $cases cmclk_absent.sp]
    set message [failure {::celdra::cmfb::deck tt 0 $opamp1}]
    set ::celdra::cmfb::bench $saved
    expr {$message eq "[file join $cases cmclk_absent.sp]: cannot read the cmclk bench"}
} -result 1

test cmfb-deck-bench-without-vdiff {a bench without its vdiff parameter fails} -body {
    set saved $::celdra::cmfb::bench
    set ::celdra::cmfb::bench [file join $cases cmclk_no_vdiff.sp]
    set message [failure {::celdra::cmfb::deck tt 0 $opamp1}]
    set ::celdra::cmfb::bench $saved
    set message
} -match glob -result {*cmclk_no_vdiff.sp: expected one line '.param vdiff=...', found 0}

test cmfb-deck-no-kit {a missing PDK_ROOT fails} -body {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    set message [failure {::celdra::cmfb::deck tt 0 $opamp1}]
    set ::env(PDK_ROOT) $saved
    set message
} -result {PDK_ROOT is not set, so the ihp-sg13g2 models cannot be found}

test cmfb-package {package require celdra loads the CMFB check} -body {
    set child [interp create]
    $child eval [list lappend auto_path $root]
    $child eval {package require celdra}
    set commands [lsort [$child eval {info commands ::celdra::cmfb::*}]]
    interp delete $child
    expr {{::celdra::cmfb::deck} in $commands && {::celdra::cmfb::run} in $commands
        && {::celdra::cmfb::parse} in $commands && {::celdra::cmfb::judge} in $commands}
} -result 1

puts "clocked CMFB: run with a fake ngspice"

test cmfb-run-fake {run writes its folder, sets PDK and returns the figures} -body {
    set folder [file join $work fake]
    set figures [faked figures {::celdra::cmfb::run tt 0.7 $opamp1 $folder}]
    set log [contents [file join $folder cmfb.log]]
    list $figures [file exists [file join $folder cmfb.sp]] \
        [regexp -line {^fake ngspice -b cmfb.sp$} $log] [regexp -line {^pdk ihp-sg13g2$} $log] \
        [regexp -line {^threads 1$} $log] [regexp -line {^spiceinit present$} $log]
} -result {{cm_error_mv -12.5 vdiff_v 0.6995} 1 1 1 1 1}

foreach {mode pattern} {
    status  {*/fake/cmfb.log: ngspice exited with status 3 at tt}
    error   {*/fake/cmfb.log: line *: ngspice reports an error: Error: no such vector cm_average}
    missing {*/fake/cmfb.log: figure vdiff_v is missing}
} {
    test cmfb-run-fake-$mode "run fails and names the log when the fake ngspice gives $mode" -body {
        set message [faked $mode {failure {::celdra::cmfb::run tt 0.7 $opamp1 [file join $work fake]}}]
        list [string match $pattern $message] $message
    } -match glob -result {1 *}
}

test cmfb-run-timeout {run fails when ngspice runs too long} -body {
    set saved $::celdra::cmfb::timeout_s
    set ::celdra::cmfb::timeout_s 1
    set message [faked hang {failure {::celdra::cmfb::run tt 0.7 $opamp1 [file join $work fake]}}]
    set ::celdra::cmfb::timeout_s $saved
    string match {*/fake/cmfb.log: ngspice ran longer than 1 s at tt} $message
} -result 1

test cmfb-run-no-ngspice {run fails when ngspice is not on PATH} -body {
    set savedPath $::env(PATH)
    set ::env(PATH) [file join $work nobin]
    array unset ::auto_execs ngspice
    set message [failure {::celdra::cmfb::run tt 0 $opamp1 [file join $work fake]}]
    set ::env(PATH) $savedPath
    array unset ::auto_execs ngspice
    set message
} -result {ngspice is not on PATH, so the clocked CMFB run at tt cannot be made}

puts "clocked CMFB: ngspice on a broken netlist"

test cmfb-run-broken {a netlist without opamp1 fails and names the log} -body {
    set message [failure {::celdra::cmfb::run tt 0 [file join $cases cmfb_no_opamp1.spice] [file join $work broken]}]
    string match "[file join $work broken cmfb.log]: *" $message
} -result 1

puts "clocked CMFB: opamp1 runs"

foreach {corner vdiff folder} {
    ss_cold 0.7  ss_cold_plus
    ss_cold -0.7 ss_cold_minus
    tt      0    tt_zero
    ss_hot  0.7  ss_hot_plus
} {
    test cmfb-opamp1-$folder "opamp1 holds the clocked common mode at $corner, vdiff $vdiff V" -body {
        set figures [simulate $corner $vdiff $opamp1 $folder]
        ::celdra::cmfb::judge $figures $band $vdiff
    } -result ok
}

puts "clocked CMFB: planted faults"

test cmfb-fault-nmos-switches {NMOS-only output switches fail the judge at ss_cold, vdiff 0.7 V} -body {
    set folder [file join $work nmos_switches]
    set copy [plant cmfb_nmos_switches.patch [file join $folder netlist]]
    set devices [regexp -all -line {^XMs[1-4]ap } [contents $copy]]
    set figures [simulate ss_cold 0.7 $copy nmos_switches/run]
    set message [failure {::celdra::cmfb::judge $figures $band 0.7}]
    puts "  judge: $message"
    list $devices [string match {clocked common-mode error * mV is outside the band*} $message]
} -result {0 1}

test cmfb-fault-real-netlist {the real netlist keeps its PMOS switch halves} -body {
    regexp -all -line {^XMs[1-4]ap } [contents $opamp1]
} -result 4

test cmfb-fault-vb-low {vb 100 mV low raises cm_error_mv at tt, vdiff 0 V by 100 mV +-30 mV} -body {
    set base [plant "" [file join $work vb_low base_netlist]]
    set copy [plant cmfb_vb_low.patch [file join $work vb_low fault_netlist]]
    set before [dict get [simulate tt 0 $base vb_low/base_run] cm_error_mv]
    set after [dict get [simulate tt 0 $copy vb_low/fault_run] cm_error_mv]
    set shift [expr {$after - $before}]
    puts [format "  vb low moves cm_error_mv by %.2f mV" $shift]
    expr {$shift >= 70 && $shift <= 130}
} -result 1

cleanupTests
