# Common-mode transfer cross-check tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases cmtransfer]
set work [file join $root build tests cmtransfer]
set opamp1 [file join $root designs opamp1 opamp1.spice]
lappend auto_path $root
package require celdra 0.1

file delete -force $work
file mkdir $work

set tt [dict merge [dict get [::celdra::corners::read [file join $root signoff opamp1.limits.toml]] tt] {name tt}]
set transferFigures {vf_up_v vf_down_v vf_gap_mv}

# Return the error message of a script, or a note that it passed
proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# Read a whole file
proc contents {file} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

# Parse a case log
proc parseCase {name figures} {
    ::celdra::cmtransfer::parse [contents [file join $::cases $name]] $figures
}

puts "cmtransfer: parse"

test cmtransfer-parse-transfer {parse reads the three figures of the cmtransfer bench and skips the coarse ones} -body {
    parseCase transfer_good.txt $transferFigures
} -result {vf_up_v 0.2414424 vf_down_v 0.2414424 vf_gap_mv 0.0}

test cmtransfer-parse-op {parse reads servo_vf_v from the op bench} -body {
    parseCase op_good.txt servo_vf_v
} -result {servo_vf_v 0.241442}

test cmtransfer-parse-garbled {a figure line without its equals sign fails with its line} -body {
    failure {parseCase transfer_garbled.txt $transferFigures}
} -result {line 22: garbled figure line: vf_down_v           2.414424e-01}

test cmtransfer-parse-garbled-tail {a figure line with text after the number fails} -body {
    failure {parseCase transfer_garbled_tail.txt $transferFigures}
} -result {line 22: garbled figure line: vf_down_v           =  2.414424e-01 V}

test cmtransfer-parse-not-number {a garbled number fails} -body {
    failure {parseCase transfer_not_number.txt $transferFigures}
} -result {line 18: figure vf_up_v is 2.41x424e-01, which is not a number}

test cmtransfer-parse-nan {a figure that is nan fails} -body {
    failure {::celdra::cmtransfer::parse "servo_vf_v = nan\n" servo_vf_v}
} -result {line 1: figure servo_vf_v is nan, which is not a number}

test cmtransfer-parse-missing {a missing crossing fails and names it} -body {
    failure {parseCase transfer_missing.txt $transferFigures}
} -result {figure vf_down_v is missing}

test cmtransfer-parse-missing-servo {a missing servo_vf_v fails} -body {
    failure {parseCase op_missing.txt servo_vf_v}
} -result {figure servo_vf_v is missing}

test cmtransfer-parse-empty {an empty log fails} -body {
    failure {::celdra::cmtransfer::parse "" $transferFigures}
} -result {figure vf_up_v is missing}

test cmtransfer-parse-meas-failed {a failed measure is an ngspice error} -body {
    failure {parseCase transfer_meas_failed.txt $transferFigures}
} -result {line 22: ngspice reports an error: Error: measure  vf_down_v  when(WHEN) : out of interval}

test cmtransfer-parse-twice {a figure printed twice fails} -body {
    failure {parseCase transfer_twice.txt $transferFigures}
} -result {line 24: figure vf_up_v is printed twice}

test cmtransfer-parse-fallback {a point of the transient operating point fails} -body {
    failure {parseCase op_fallback.txt servo_vf_v}
} -result {line 11: ngspice fell back to its transient operating point, which is no equilibrium}

puts "cmtransfer: judge"

set servo {servo_vf_v 0.24144}
foreach {name up down outcome} {
    equal        0.24144 0.24144 ok
    inside-high  0.24634 0.24634 ok
    inside-low   0.23654 0.23654 ok
    inside-split 0.24634 0.23654 ok
    inside-swap  0.23654 0.24634 ok
    up-high      0.24654 0.24144 {vf_up_v 0.24654 V lies +5.100 mV from servo_vf_v 0.24144 V, more than 5 mV}
    up-low       0.23634 0.24144 {vf_up_v 0.23634 V lies -5.100 mV from servo_vf_v 0.24144 V, more than 5 mV}
    down-high    0.24144 0.24654 {vf_down_v 0.24654 V lies +5.100 mV from servo_vf_v 0.24144 V, more than 5 mV}
    down-low     0.24144 0.23634 {vf_down_v 0.23634 V lies -5.100 mV from servo_vf_v 0.24144 V, more than 5 mV}
    both         0.24654 0.23634 {vf_up_v 0.24654 V lies +5.100 mV from servo_vf_v 0.24144 V, more than 5 mV, and vf_down_v 0.23634 V lies -5.100 mV from servo_vf_v 0.24144 V, more than 5 mV}
} {
    test cmtransfer-judge-$name "judge at vf_up_v $up and vf_down_v $down against servo_vf_v 0.24144" -body {
        catch {::celdra::cmtransfer::judge $servo [dict create vf_up_v $up vf_down_v $down]} verdict
        set verdict
    } -result $outcome
}

test cmtransfer-judge-limit-once {the limit is 5 mV} -body {
    set ::celdra::cmtransfer::limit_mv
} -result 5

test cmtransfer-judge-missing {judge fails on a missing crossing} -body {
    failure {::celdra::cmtransfer::judge $servo {vf_up_v 0.24144}}
} -result {figure vf_down_v is missing}

test cmtransfer-judge-missing-servo {judge fails on a missing servo_vf_v} -body {
    failure {::celdra::cmtransfer::judge {supply_ua 17.5} {vf_up_v 0.24144 vf_down_v 0.24144}}
} -result {figure servo_vf_v is missing}

test cmtransfer-judge-not-number {judge fails on a figure that is not a number} -body {
    failure {::celdra::cmtransfer::judge $servo {vf_up_v 0.24144 vf_down_v low}}
} -result {figure vf_down_v is low, which is not a number}

test cmtransfer-judge-garbled {judge fails on figures that are not a dictionary} -body {
    failure {::celdra::cmtransfer::judge $servo {vf_up_v}}
} -result {cmtransfer figures are not a dictionary: vf_up_v}

test cmtransfer-judge-bad-limit {judge fails on a limit that is not positive} -body {
    list [failure {::celdra::cmtransfer::judge $servo {vf_up_v 0.24144 vf_down_v 0.24144} 0}] \
        [failure {::celdra::cmtransfer::judge $servo {vf_up_v 0.24144 vf_down_v 0.24144} wide}]
} -result {{limit 0 mV is not a positive number} {limit wide mV is not a positive number}}

puts "cmtransfer: decks"

test cmtransfer-deck-title {both decks start with their title line} -body {
    lmap bench {op cmtransfer} {lindex [split [::celdra::cmtransfer::deck $bench $opamp1 $tt] \n] 0}
} -result {{* opamp1 op bench of the celdra cmtransfer check at tt} {* opamp1 cmtransfer bench of the celdra cmtransfer check at tt}}

test cmtransfer-deck-corner {both decks put the tt libraries, temperature, supply and netlist in front} -body {
    set models [::celdra::spice::models]
    lmap bench {op cmtransfer} {
        set lines [split [::celdra::cmtransfer::deck $bench $opamp1 $tt] \n]
        set found [lmap line [list \
            ".lib [file join $models cornerMOSlv.lib] mos_tt" \
            ".lib [file join $models cornerRES.lib] res_typ" \
            ".lib [file join $models cornerCAP.lib] cap_typ" \
            ".temp 27" ".param vdd=1.2" ".include [file normalize $opamp1]"] {
            expr {[lsearch -exact $lines $line] >= 0}
        }]
        join $found ""
    }
} -result {111111 111111}

test cmtransfer-deck-threads {both decks run one thread, set first in the control block, and keep the transient operating point off} -body {
    lmap bench {op cmtransfer} {
        set lines [split [::celdra::cmtransfer::deck $bench $opamp1 $tt] \n]
        list [lindex $lines [expr {[lsearch -exact $lines .control] + 1}]] \
            [llength [lsearch -all -exact $lines "optran 1 1 1 0 10u 0"]]
    }
} -result {{{set num_threads=1} 1} {{set num_threads=1} 1}}

test cmtransfer-deck-data {the figure's deck writes each fine sweep right after its crossing} -body {
    set lines [split [::celdra::cmtransfer::deck cmtransfer $opamp1 $tt 1] \n]
    set found {}
    foreach {direction figure} {up vf_up_v down vf_down_v} {
        set at [lsearch -regexp $lines "^meas dc $figure "]
        lappend found [lrange $lines [expr {$at + 1}] [expr {$at + 2}]]
    }
    lappend found [llength [lsearch -all -exact $lines "set wr_singlescale"]]
} -result {{{let cm_error_mv = cm_error*1000} {wrdata cmtransfer_up.dat vf_v cm_error_mv}} {{let cm_error_mv = cm_error*1000} {wrdata cmtransfer_down.dat vf_v cm_error_mv}} 1}

test cmtransfer-deck-unknown-bench {an unknown bench fails} -body {
    failure {::celdra::cmtransfer::deck ac $opamp1 $tt}
} -result {unknown bench ac (known: op, cmtransfer)}

test cmtransfer-deck-op-data {the op bench writes no sweeps} -body {
    failure {::celdra::cmtransfer::deck op $opamp1 $tt 1}
} -result {only the cmtransfer bench writes its sweeps}

test cmtransfer-deck-missing-netlist {a missing netlist fails and names it} -body {
    set absent [file join $cases absent.spice]
    expr {[failure {::celdra::cmtransfer::deck op $absent $tt}] eq "$absent: cannot read the netlist file"}
} -result 1

test cmtransfer-deck-no-name {a setting without a name fails} -body {
    failure {::celdra::cmtransfer::deck op $opamp1 {process tt}}
} -result {setting has no name: process tt}

puts "cmtransfer: figure data"

test cmtransfer-curve-good {curve reads vf_v and cm_error_mv of a written sweep} -body {
    ::celdra::cmtransfer::curve [file join $cases sweep_good.txt]
} -result {{1.11343538e-06 5.99993289e+02} {2.41318504e-03 5.99993289e+02}}

test cmtransfer-curve-empty {a sweep without rows fails} -body {
    set file [file join $cases sweep_empty.txt]
    expr {[failure {::celdra::cmtransfer::curve $file}] eq "$file: no data rows"}
} -result 1

test cmtransfer-curve-no-column {a sweep without cm_error_mv fails} -body {
    set file [file join $cases sweep_no_column.txt]
    expr {[failure {::celdra::cmtransfer::curve $file}] eq "$file: no column cm_error_mv (found: v-sweep, vf_v, out_cm_mv)"}
} -result 1

test cmtransfer-curve-absent {a sweep that ngspice did not write fails} -body {
    set file [file join $work absent.dat]
    expr {[failure {::celdra::cmtransfer::curve $file}] eq "$file: ngspice wrote no data"}
} -result 1

test cmtransfer-figure-no-gnuplot {the figure fails before any run when gnuplot is not on PATH} -body {
    set savedPath $::env(PATH)
    set ::env(PATH) [file join $work nobin]
    array unset ::auto_execs gnuplot
    set png [file join $work nogp.png]
    set message [failure {::celdra::cmtransfer::figure $png $opamp1 $tt [file join $work nogp]}]
    set ::env(PATH) $savedPath
    array unset ::auto_execs gnuplot
    list $message [file exists [file join $work nogp]]
} -match glob -result {{gnuplot is not on PATH, so */nogp.png cannot be drawn} 0}

puts "cmtransfer: opamp1 at tt"

# Run both benches on the schematic netlist
puts "  ngspice: op bench at tt ..."
set servoOutcome [catch {::celdra::cmtransfer::run op $opamp1 $tt [file join $work op]} servoFigures]
if {!$servoOutcome} {
    puts [format "  op bench at tt: servo_vf_v %.6f V" [dict get $servoFigures servo_vf_v]]
}
puts "  ngspice: cmtransfer bench at tt ..."
set transferOutcome [catch {::celdra::cmtransfer::run cmtransfer $opamp1 $tt [file join $work cmtransfer]} transferResult]
if {!$transferOutcome} {
    puts [format "  cmtransfer bench at tt: vf_up_v %.6f V, vf_down_v %.6f V, vf_gap_mv %.4f" \
        [dict get $transferResult vf_up_v] [dict get $transferResult vf_down_v] [dict get $transferResult vf_gap_mv]]
}

test cmtransfer-opamp1-op {the op bench runs at tt and prints servo_vf_v} -body {
    expr {$servoOutcome ? $servoFigures : "ok"}
} -result ok

test cmtransfer-opamp1-transfer {the cmtransfer bench runs at tt and prints both crossings} -body {
    expr {$transferOutcome ? $transferResult : "ok"}
} -result ok

test cmtransfer-opamp1-cross-check {both crossings of the cmtransfer bench lie within 5 mV of the op bench's servo_vf_v at tt} -body {
    if {$servoOutcome || $transferOutcome} {
        return "a run failed, so the crossings cannot be checked"
    }
    ::celdra::cmtransfer::judge $servoFigures $transferResult
} -result ok

cleanupTests
