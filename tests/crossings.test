# Crossing report tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases crossings]
set work [file join $root build tests crossings]
lappend auto_path $root
package require celdra 0.1
package require fileutil

file delete -force $work
file mkdir $work

set crossings {ss_cold_low ff_hot_low ss_passives_bcs ff_passives_wcs}
set corners [concat {tt ss_hot} $crossings]

# Return the error message of a script, or a note that it passed
proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# Write a file under the work folder
proc scratch {name text} {
    set path [file join $::work $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Results of the case run, by row and corner
proc caseResults {} {
    set config [::celdra::crossings::configuration config.toml $::cases]
    set values [::celdra::crossings::values [file join $::cases run spec values.csv] $::corners]
    set checks [::celdra::crossings::checks [file join $::cases run report.json]]
    return [::celdra::crossings::judge $config $values [dict get $checks items]]
}

proc statusAt {results row corner} {
    foreach result $results {
        if {[dict get $result row] eq $row && [dict get $result corner] eq $corner} {
            return "[dict get $result status] [dict get $result value]"
        }
    }
    return "absent"
}

puts "crossings: worst value and limits"

set both {name b min -6 max 6}
set upper {name u max 20}
set lower {name l min 70}
set none {name n}

test crossings-worst-both-orders "the value nearest a limit is picked whichever comes first" -body {
    list [::celdra::crossings::worst $both {-3.5 5.9}] [::celdra::crossings::worst $both {5.9 -3.5}] \
        [::celdra::crossings::worst $both {-5.9 3.5}] [::celdra::crossings::worst $both {3.5 -5.9}]
} -result {5.9 5.9 -5.9 -5.9}

test crossings-worst-upper "a lone maximum picks the greatest" -body {
    list [::celdra::crossings::worst $upper {17.5 19.4}] [::celdra::crossings::worst $upper {19.4 17.5}]
} -result {19.4 19.4}

test crossings-worst-lower "a lone minimum picks the least" -body {
    list [::celdra::crossings::worst $lower {88.1 72.3}] [::celdra::crossings::worst $lower {72.3 88.1}]
} -result {72.3 72.3}

test crossings-worst-no-limit "a row with no limit keeps its first value" -body {
    ::celdra::crossings::worst $none {14572 1}
} -result 14572

test crossings-worst-empty "no value fails" -body {
    failure {::celdra::crossings::worst $upper {}}
} -result "no value to judge for row u"

test crossings-margin-edges "a value on a limit meets it and one just past misses" -body {
    list [::celdra::crossings::margin $upper 20] [expr {[::celdra::crossings::margin $upper 20.001] < 0}] \
        [::celdra::crossings::margin $lower 70] [expr {[::celdra::crossings::margin $lower 69.999] < 0}] \
        [expr {[::celdra::crossings::margin $both -6.001] < 0}] [expr {[::celdra::crossings::margin $both 5.999] > 0}]
} -result {0 1 0 1 1 1}

test crossings-limit-words "limits are written as the specification gives them" -body {
    list [::celdra::crossings::limit $both] [::celdra::crossings::limit $upper] [::celdra::crossings::limit $none]
} -result {{at least -6, at most 6} {at most 20} {no limit}}

puts "crossings: judging the case run"

test crossings-judge-miss "a figure past its limit at a crossing is missed" -body {
    statusAt [caseResults] gain ff_hot_low
} -result "missed 69.9"

test crossings-judge-met "a figure inside its limit is met" -body {
    statusAt [caseResults] gain ss_cold_low
} -result "met 95.1"

test crossings-judge-not-printed "a corner without a value is not printed" -body {
    statusAt [caseResults] supply ff_hot_low
} -result "not printed "

test crossings-judge-sampled "a repeated sampled row is read as its base row at the crossings" -body {
    list [statusAt [caseResults] offset ss_cold_low] [statusAt [caseResults] offset tt] \
        [statusAt [caseResults] offset ss_hot]
} -result {{missed 6.4} {met -3.5} absent}

test crossings-judge-stretch "a stretch row is judged but a row with no bench is left out" -body {
    list [statusAt [caseResults] noise ff_hot_low] [statusAt [caseResults] sqnr tt] [statusAt [caseResults] area tt]
} -result {{missed 24.1} absent absent}

test crossings-judge-disagrees-pass "a miss that signoff passed fails" -body {
    set text [string map {{"name": "gain", "status": "fail"} {"name": "gain", "status": "pass"}} \
        [::fileutil::cat [file join $cases run report.json]]]
    set report [scratch pass/report.json $text]
    set config [::celdra::crossings::configuration config.toml $cases]
    set values [::celdra::crossings::values [file join $cases run spec values.csv] $corners]
    failure {::celdra::crossings::judge $config $values [dict get [::celdra::crossings::checks $report] items]}
} -result "row gain misses a limit here, but signoff passed it"

test crossings-judge-disagrees-fail "a row met everywhere that signoff failed fails" -body {
    set text [string map {{"name": "offset", "status": "pass"} {"name": "offset", "status": "fail"}} \
        [::fileutil::cat [file join $cases run report.json]]]
    set report [scratch fail/report.json $text]
    set config [::celdra::crossings::configuration config.toml $cases]
    set values [::celdra::crossings::values [file join $cases run spec values.csv] $corners]
    failure {::celdra::crossings::judge $config $values [dict get [::celdra::crossings::checks $report] items]}
} -result "row offset meets its limits here, but signoff gave it fail"

test crossings-judge-no-item "a row that signoff's report lacks fails" -body {
    set text [string map {{"name": "gain"} {"name": "gain_renamed"}} [::fileutil::cat [file join $cases run report.json]]]
    set report [scratch noitem/report.json $text]
    set config [::celdra::crossings::configuration config.toml $cases]
    set values [::celdra::crossings::values [file join $cases run spec values.csv] $corners]
    failure {::celdra::crossings::judge $config $values [dict get [::celdra::crossings::checks $report] items]}
} -result "signoff's report has no item for row gain"

puts "crossings: bad inputs"

test crossings-judge-unknown-corner "a value at a corner that the configuration lacks fails" -body {
    set path [scratch unknown.csv "row,where,value,unit,netlist\ngain,ff_hot_high,91.5,dB,layout\n"]
    set config [::celdra::crossings::configuration config.toml $cases]
    set values [::celdra::crossings::values $path $corners]
    failure {::celdra::crossings::judge $config $values [dict get [::celdra::crossings::checks [file join $cases run report.json]] items]}
} -result {row gain has a value at "ff_hot_high", which names no corner of the configuration}

test crossings-values-missing "a missing values file fails" -body {
    failure {::celdra::crossings::values [file join $work absent.csv] $corners}
} -match glob -result "cannot read *absent.csv"

test crossings-values-header "a values file with another header fails" -body {
    set path [scratch header.csv "row,value\ngain,1\n"]
    failure {::celdra::crossings::values $path $corners}
} -match glob -result "*header.csv: the header is not row,where,value,unit,netlist"

test crossings-values-short "a line with four fields fails" -body {
    set path [scratch short.csv "row,where,value,unit,netlist\ngain,tt,91.5,dB\n"]
    failure {::celdra::crossings::values $path $corners}
} -match glob -result "*short.csv line 2: not five fields*"

test crossings-values-number "a value that is not a number fails" -body {
    set path [scratch number.csv "row,where,value,unit,netlist\ngain,tt,nan,dB,layout\n"]
    failure {::celdra::crossings::values $path $corners}
} -match glob -result "*number.csv line 2: nan is not a number"

test crossings-report-missing "a missing report fails" -body {
    failure {::celdra::crossings::checks [file join $work absent.json]}
} -match glob -result "cannot read *absent.json"

test crossings-report-garbled "a report that is not JSON fails" -body {
    set path [scratch garbled.json "\{\"verdict\": "]
    failure {::celdra::crossings::checks $path}
} -match glob -result "*garbled.json: not JSON"

test crossings-report-no-spec "a report without the spec check fails" -body {
    set path [scratch nospec.json {{"verdict": "FAIL", "checks": {"drc": {"status": "pass", "items": []}}}}]
    failure {::celdra::crossings::checks $path}
} -match glob -result "*nospec.json: no spec check"

test crossings-config-missing "a configuration whose include is missing fails" -body {
    scratch broken/config.toml "include = \"absent.toml\"\n"
    failure {::celdra::crossings::configuration config.toml [file join $work broken]}
} -match glob -result "*absent.toml: cannot read the file"

puts "crossings: the written report"

test crossings-write "the report lists each miss at a crossing and no stretch row" -body {
    set config [::celdra::crossings::configuration config.toml $cases]
    set checks [::celdra::crossings::checks [file join $cases run report.json]]
    set out [file join $work case.md]
    set misses [::celdra::crossings::write [caseResults] $checks $config "make crossings" abc123 $out $crossings]
    set rows [::celdra::crossings::pendingRows [file join $work case.tsv]]
    list [llength $misses] [lsort [dict keys $rows]] [dict get $rows celdra:crossings:opamp1:ss_cold_low:offset] \
        [dict get $rows celdra:crossings:opamp1:ss_cold_low:settle]
} -result {7 {celdra:crossings:opamp1:ff_hot_low:gain celdra:crossings:opamp1:ff_hot_low:settle celdra:crossings:opamp1:ff_hot_low:supply celdra:crossings:opamp1:ff_passives_wcs:settle celdra:crossings:opamp1:ss_cold_low:offset celdra:crossings:opamp1:ss_cold_low:settle celdra:crossings:opamp1:ss_passives_bcs:settle} {6.4 mV {at least -6, at most 6}} {256.9 ns {at most 156}}}

test crossings-write-override "a repeated row's figure stands for its base row at its corner" -body {
    set text [::fileutil::cat [file join $work case.md]]
    regexp {\| settling \|[^\n]*} $text line
    set line
} -result {| settling | at most 156 | ns | 120.5 | not printed | 256.9 (missed) | not printed | not printed | not printed |}

test crossings-write-commit "the report names its command and commit in its first lines" -body {
    set text [::fileutil::cat [file join $work case.md]]
    list [string match "<!-- generated by bin/celdra crossings*" $text] [string match "*`make crossings` at commit abc123*" $text]
} -result {1 1}

test crossings-write-counts "the report counts the corners and the crossings of its run" -body {
    set text [::fileutil::cat [file join $work case.md]]
    string match "*at the two corners of the specification and at the four crossings of its ranges*" $text
} -result 1

test crossings-write-no-crossing "a run without every crossing fails" -body {
    set config [::celdra::crossings::configuration config.toml $cases]
    set checks [::celdra::crossings::checks [file join $cases run report.json]]
    failure {::celdra::crossings::write [caseResults] $checks $config "make crossings" abc123 \
        [file join $work none.md] [concat $crossings ff_hot_high]}
} -result "the run has no crossing ff_hot_high"

test crossings-pending-garbled "a garbled table of misses fails" -body {
    set path [scratch garbled.tsv "# generated\nss_cold_low\tgain\n"]
    failure {::celdra::crossings::pendingRows $path}
} -match glob -result "*garbled.tsv line 2: not five fields"

puts "crossings: the commit of a run"

# Commit one input in a scratch repository
proc repository {} {
    set repo [file join $::work repo]
    file delete -force $repo
    file mkdir [file join $repo benches]
    set channel [open [file join $repo benches op.sp] w]
    puts $channel "* op bench"
    close $channel
    exec git -C $repo init -q
    exec git -C $repo -c user.name=ci -c user.email=ci@localhost add benches/op.sp
    exec git -C $repo -c user.name=ci -c user.email=ci@localhost commit -q -m bench
    return $repo
}

test crossings-commit-match "inputs equal to the commit name it" -body {
    set repo [repository]
    set hash [lindex [exec sha256sum [file join $repo benches op.sp]] 0]
    set commit [::celdra::crossings::commit [dict create benches/op.sp $hash build/x.gds 0] $repo]
    expr {$commit eq [exec git -C $repo rev-parse HEAD]}
} -result 1

test crossings-commit-changed "an input that differs from the commit fails" -body {
    set repo [repository]
    failure {::celdra::crossings::commit [dict create benches/op.sp 0123] $repo}
} -match glob -result "benches/op.sp differs from its committed copy at *"

test crossings-commit-uncommitted "an input that is not committed fails" -body {
    set repo [repository]
    failure {::celdra::crossings::commit [dict create benches/new.sp 0123] $repo}
} -result "benches/new.sp is an input of the run but is not committed"

puts "crossings: the project's configuration and pending list"

set project [::celdra::crossings::configuration signoff/opamp1_crossings.toml $root]

test crossings-config-corners "the configuration's crossings are the tool's" -body {
    set found {}
    foreach corner [dict get $project corner] {
        set name [dict get $corner name]
        if {[dict exists $::celdra::corners::crossings $name]} {
            set setting [dict get $::celdra::corners::crossings $name]
            foreach key {process temp vdd res cap} {
                if {[dict get $corner $key] != [dict get $setting $key]} {
                    lappend found "$name $key"
                }
            }
            lappend found $name
        }
    }
    set found
} -result {ss_cold_low ff_hot_low ss_passives_bcs ff_passives_wcs ff_hot_mid ff_hot_high ff_hot_low_wcs ff_hot_mid_wcs ff_hot_high_wcs ss_passives_bcs_room ss_passives_bcs_cold ss_passives_bcs_mid ff_passives_wcs_room ff_passives_wcs_mid tt_hot ss_passives_bcs_room_mid}

test crossings-config-repeats "each repeated row equals its base row but for its corners" -body {
    set rows [dict create]
    set names {}
    foreach row [dict get $project spec] {
        dict set rows [dict get $row name] $row
        lappend names [dict get $row name]
    }
    set differences {}
    set repeated {}
    dict for {name row} $rows {
        if {![string match crossings_* $name]} {
            if {[dict exists $row samples] && ![dict exists $rows crossings_$name]} {
                lappend differences "$name is not repeated"
            }
            continue
        }
        set baseName [::celdra::crossings::baseName $row $names]
        lappend repeated $baseName
        set base [dict get $rows $baseName]
        if {[dict exists $base samples] && [lsort [dict get $row corners]] ne [lsort [dict keys $::celdra::corners::crossings]]} {
            lappend differences "$name corners"
        }
        foreach key [lsort -unique [concat [dict keys $row] [dict keys $base]]] {
            if {$key in {name corners reason}} {
                continue
            }
            if {![dict exists $row $key] || ![dict exists $base $key] || [dict get $row $key] ne [dict get $base $key]} {
                lappend differences "$name $key"
            }
        }
    }
    list [lsort $repeated] $differences
} -result {{offset op_balance op_cm_mismatch settling settling settling settling settling settling settling settling settling settling settling settling settling settling settling settling settling settling settling startup_cm_mismatch startup_diff_mismatch supply_current_mismatch} {}}

test crossings-base-name "a repeated row is read as its base row, and one that repeats nothing fails" -body {
    set names {settling settling_time offset}
    list [::celdra::crossings::baseName {name crossings_offset} $names] \
        [::celdra::crossings::baseName {name crossings_settling_tt corners {tt}} $names] \
        [::celdra::crossings::baseName {name crossings_settling_time} $names] \
        [::celdra::crossings::baseName {name offset} $names] \
        [failure {::celdra::crossings::baseName {name crossings_settling_tt corners {tt ss_hot}} $names}] \
        [failure {::celdra::crossings::baseName {name crossings_gain} $names}]
} -result {offset settling settling_time offset {row crossings_settling_tt repeats no row of the configuration} {row crossings_gain repeats no row of the configuration}}

test crossings-pending-equal "the pending list holds exactly the misses of the committed crossing run" -body {
    set misses [::celdra::crossings::pendingRows [file join $root reports opamp1_crossings.tsv]]
    set channel [open [file join $root signoff pending] r]
    set listed [dict create]
    foreach line [split [read $channel] \n] {
        if {[regexp {^(celdra:crossings:opamp1:\S+)\s+(.*)$} $line -> key reason]} {
            dict set listed $key $reason
        }
    }
    close $channel
    set problems {}
    dict for {key miss} $misses {
        if {![dict exists $listed $key]} {
            lappend problems "$key is not listed"
        } elseif {![string match "[lindex $miss 0] *" [dict get $listed $key]]} {
            lappend problems "$key does not begin with its figure [lindex $miss 0]"
        }
    }
    dict for {key reason} $listed {
        if {![dict exists $misses $key]} {
            lappend problems "$key is listed but not missed"
        }
    }
    set problems
} -result {}

cleanupTests
