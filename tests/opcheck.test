# Operating-point check tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases opcheck]
set work [file join $root build tests opcheck]
set opamp1 [file join $root designs opamp1 opamp1.spice]
lappend auto_path $root
package require celdra 0.1

file delete -force $work
file mkdir $work

set tt {name tt process tt temp 27 vdd 1.2 res typ cap typ}
set ssCold {name ss_cold process ss temp -40 vdd 1.08 res wcs cap wcs}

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

# Build a deck from a bench with one line changed
proc benchWith {name pattern replacement} {
    set file [file join $::work $name.sp]
    set channel [open $file w]
    puts -nonewline $channel [regsub -all -line $pattern [contents $::celdra::opcheck::bench] $replacement]
    close $channel
    set saved $::celdra::opcheck::bench
    set ::celdra::opcheck::bench $file
    catch {::celdra::opcheck::deck $::opamp1 $::tt} result
    set ::celdra::opcheck::bench $saved
    return $result
}

# Parse a case log for three nodes and two devices
# Keep the case logs as .txt, because git ignores *.log.
proc parseCase {name} {
    ::celdra::opcheck::parse [contents [file join $::cases $name.txt]] {tail vf outp} {XMtail XMoutp1}
}

puts "opcheck: deck"

test opcheck-deck-title {the deck starts with its title line} -body {
    lindex [split [::celdra::opcheck::deck $opamp1 $ssCold] \n] 0
} -result {* opamp1 operating point at ss_cold}

test opcheck-deck-corner {the deck puts the corner libraries, temperature, supply and netlist in front} -body {
    set lines [split [::celdra::opcheck::deck $opamp1 $ssCold] \n]
    set models [::celdra::spice::models]
    lmap line [list \
        ".lib [file join $models cornerMOSlv.lib] mos_ss" \
        ".lib [file join $models cornerRES.lib] res_wcs" \
        ".lib [file join $models cornerCAP.lib] cap_wcs" \
        ".temp -40" ".param vdd=1.08" ".include $opamp1"] {
        expr {[lsearch -exact $lines $line] >= 0}
    }
} -result {1 1 1 1 1 1}

test opcheck-deck-control {the deck keeps the bench circuit and reads five values of each of the 55 MOS devices} -body {
    set text [::celdra::opcheck::deck $opamp1 $tt]
    list [regexp -all -line {^\.control$} $text] [regexp -all -line {^\.endc$} $text] \
        [regexp -all -line {^xdut vdd vss } $text] [regexp -all -line {^set num_threads=1$} $text] \
        [regexp -all -line {out_cm_error_mv} $text] [regexp -all -line {^\.end$} $text] \
        [regexp -all -line {^echo "node vf = \$&v\(xdut\.vf\)"$} $text] \
        [regexp -all -line {^echo "node outn = \$&v\(outn\)"$} $text] \
        [regexp -all -line {^echo "dev XMoutp1 ids = \$&@n\.xdut\.xmoutp1\.nsg13_lv_pmos\[ids\]"$} $text] \
        [regexp -all -line {^echo "dev XMrefn gm = \$&@n\.xdut\.xmrefn\.nsg13_lv_nmos\[gm\]"$} $text] \
        [regexp -all -line {^echo "dev XCcx1 } $text] [regexp -all -line {^echo "dev } $text]
} -result {1 1 1 1 0 1 1 1 1 1 0 275}

test opcheck-deck-no-fallback {the deck switches off the transient operating point just before op} -body {
    set lines [split [::celdra::opcheck::deck $opamp1 $tt] \n]
    set at [lsearch -exact $lines "optran 1 1 1 0 10u 0"]
    list [expr {$at > 0}] [lindex $lines [expr {$at + 1}]]
} -result {1 op}

test opcheck-deck-no-netlist {a missing netlist fails} -body {
    failure {::celdra::opcheck::deck [file join $work none.spice] $tt}
} -result "[file join $work none.spice]: cannot read the netlist file"

test opcheck-deck-unknown-key {a setting with an unknown key fails} -body {
    failure {::celdra::opcheck::deck $opamp1 [dict merge $tt {corner tt}]}
} -result {setting has unknown key corner (known: name, process, temp, vdd, res, cap)}

test opcheck-deck-missing-key {a setting without a key fails} -body {
    failure {::celdra::opcheck::deck $opamp1 [dict remove $tt temp]}
} -result {setting has no temp}

test opcheck-deck-not-number {a supply that is not a number fails} -body {
    failure {::celdra::opcheck::deck $opamp1 [dict replace $tt vdd high]}
} -result {setting vdd high is not a number}

test opcheck-deck-no-bench {an unreadable bench fails} -body {
    set saved $::celdra::opcheck::bench
    set ::celdra::opcheck::bench [file join $work none.sp]
    set message [failure {::celdra::opcheck::deck $opamp1 $tt}]
    set ::celdra::opcheck::bench $saved
    set message
} -result "[file join $work none.sp]: cannot read the op bench"

test opcheck-deck-bench-no-xdut {a bench without its xdut line fails} -body {
    string match {*: expected one line 'xdut ...'} [benchWith no_xdut {^xdut } {* xdut }]
} -result 1

test opcheck-deck-bench-no-control {a bench without its .control line fails} -body {
    string match {*: expected one '.control' line followed by one '.endc' line} [benchWith no_control {^\.control$} {}]
} -result 1

test opcheck-deck-bench-no-endc {a bench without its .endc line fails} -body {
    string match {*: expected one '.control' line followed by one '.endc' line} [benchWith no_endc {^\.endc$} {}]
} -result 1

puts "opcheck: parse"

test opcheck-parse-good {parse reads every figure, node and device value} -body {
    parseCase good
} -result {supply_ua 17.5199 out_cm_v 0.597138 nodes {tail 0.669107 vf 0.241442 outp 0.597138} devices {XMtail {ids 3.2619e-6 vds 0.530893 vgs 0.429471 vdss 0.140692 gm 4.91041e-5} XMoutp1 {ids 4.21142e-6 vds 0.602862 vgs 0.413357 vdss 0.12892 gm 8.30503e-5}}}

test opcheck-parse-missing-node {a missing node fails and names it} -body {
    failure {parseCase missing_node}
} -result {node vf is missing}

test opcheck-parse-garbled {a garbled number fails and names its value} -body {
    failure {parseCase garbled}
} -result {line 13: node tail is '1.2.3', which is not a number}

test opcheck-parse-twice {a value printed twice fails and names it} -body {
    failure {parseCase twice}
} -result {line 22: dev XMoutp1 ids is printed twice}

test opcheck-parse-empty-probe {an empty device value, as ngspice prints for an unknown probe, fails} -body {
    set text [string map {"vdss = 0.140692" "vdss = "} [contents [file join $cases good.txt]]]
    failure {::celdra::opcheck::parse $text {tail vf outp} {XMtail XMoutp1}}
} -result {line 19: dev XMtail vdss is '', which is not a number}

test opcheck-parse-missing-device {a device absent from the log fails and names its first value} -body {
    failure {::celdra::opcheck::parse [contents [file join $cases good.txt]] {tail} {XMtail XMsrc1}}
} -result {dev XMsrc1 ids is missing}

test opcheck-parse-fallback {a log whose operating point came from ngspice's transient fallback fails} -body {
    failure {parseCase good_fallback}
} -result {line 7: ngspice fell back to its transient operating point, which is no equilibrium}

puts "opcheck: run settings and failures"

test opcheck-run-bad-setting {a corner without a supply fails and names the corner} -body {
    failure {::celdra::opcheck::run $opamp1 {tt {process tt temp 27 res typ cap typ}} $work 1}
} -result {corner tt: setting has no vdd}

test opcheck-run-other-name {a corner whose setting names another corner fails} -body {
    failure {::celdra::opcheck::run $opamp1 [dict create ss $tt] $work 1}
} -result {corner ss names itself tt}

test opcheck-run-failed {a corner whose ngspice run fails is named with its log} -body {
    set message [failure {::celdra::opcheck::run $opamp1 {tt {process xx temp 27 vdd 1.2 res typ cap typ}} [file join $work failed] 1}]
    string match "corner tt failed: * (log [file join $work failed tt run.log])" $message
} -result 1

puts "opcheck: opamp1 at tt"

test opcheck-opamp1-run {opamp1 at tt gives one parsed corner} -body {
    set started [clock milliseconds]
    set ::points [::celdra::opcheck::run $opamp1 [dict create tt [dict remove $tt name]] $work 1]
    set point [dict get $::points tt]
    puts [format "  tt in %.1f s: supply_ua %.3f, out_cm_v %.4f, v(xdut.vf) %.4f" \
        [expr {([clock milliseconds] - $started) / 1000.0}] \
        [dict get $point supply_ua] [dict get $point out_cm_v] [dict get $point nodes vf]]
    dict keys $::points
} -result tt

test opcheck-opamp1-supply {the tt supply current is between 10 and 25 uA} -body {
    set supply [dict get $::points tt supply_ua]
    expr {$supply >= 10 && $supply <= 25}
} -result 1

test opcheck-opamp1-vf {the CMFB node vf is read} -body {
    ::celdra::finite [dict get $::points tt nodes vf]
} -result 1

test opcheck-opamp1-outp1 {XMoutp1 carries between 1 and 10 uA} -body {
    set ids [expr {abs([dict get $::points tt devices XMoutp1 ids])}]
    puts [format "  XMoutp1 ids %.4g A" $ids]
    expr {$ids >= 1e-6 && $ids <= 1e-5}
} -result 1

test opcheck-opamp1-supply-sum {the currents of the devices at vdd add up to the supply within 0.5 %} -body {
    set sum 0.0
    foreach name {XMref XMpn XMpstkn XMpbcn XMpcmr XMtail XMtailcm XMsrc1 XMsrc2 XMcmd XMstkp1 XMbcp2 XMoutp1 XMoutp2} {
        set sum [expr {$sum + abs([dict get $::points tt devices $name ids])}]
    }
    set sum [expr {$sum * 1e6}]
    set supply [dict get $::points tt supply_ua]
    puts [format "  device sum %.4f uA against supply %.4f uA" $sum $supply]
    expr {abs($sum - $supply) <= 0.005 * $supply}
} -result 1

cleanupTests
