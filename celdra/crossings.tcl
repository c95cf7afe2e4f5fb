# Celdra crossing report

package provide celdra 0.1
package require json
package require csv

namespace eval ::celdra::crossings {

    # Prefix of the rows that repeat a sampled row at the crossings
    variable prefix crossings_

    # Corner whose mismatch samples a sampled row without corners takes
    variable typical tt
}

# Rows and corners of a configuration and every file it includes
# Returns a dict with keys corner, spec and bench, each a list of dicts, the included files' first.
proc ::celdra::crossings::configuration {file {root .} {seen {}}} {
    if {$file in $seen} {
        Fail "$file is included twice"
    }
    lappend seen $file
    set document [::celdra::corners::document [file join $root $file]]
    set merged [dict create corner {} spec {} bench {}]
    if {[dict exists $document include]} {
        foreach name [dict get $document include] {
            set included [configuration $name $root $seen]
            foreach key {corner spec bench} {
                dict lappend merged $key {*}[dict get $included $key]
            }
        }
    }
    foreach key {corner spec bench} {
        if {[dict exists $document $key]} {
            dict lappend merged $key {*}[dict get $document $key]
        }
    }
    return $merged
}

# The row that a repeated row stands for
# crossings_NAME repeats row NAME, and crossings_NAME_CORNER repeats it at its one corner CORNER.
proc ::celdra::crossings::baseName {row names} {
    variable prefix
    set name [dict get $row name]
    if {![string match $prefix* $name]} {
        return $name
    }
    set rest [string range $name [string length $prefix] end]
    if {$rest in $names} {
        return $rest
    }
    if {[dict exists $row corners] && [llength [dict get $row corners]] == 1} {
        set corner [lindex [dict get $row corners] 0]
        set base [string range $rest 0 end-[string length _$corner]]
        if {[string match *_$corner $rest] && $base in $names} {
            return $base
        }
    }
    Fail "row $name repeats no row of the configuration"
}

# Values of signoff's spec/values.csv
# Returns a list of {row corner where value unit}.
proc ::celdra::crossings::values {file corners} {
    if {[catch {open $file r} channel]} {
        Fail "cannot read $file"
    }
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        Fail "$file: the header is not row,where,value,unit,netlist"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {::csv::split $line} fields] || [llength $fields] != 5} {
            Fail "$file line $number: not five fields: $line"
        }
        lassign $fields row where value unit netlist
        if {![::celdra::finite $value]} {
            Fail "$file line $number: $value is not a number"
        }
        set corner [lindex [split $where " ,"] 0]
        if {$corner ni $corners} {
            set corner ""
        }
        lappend values [list $row $corner $where $value $unit]
    }
    return $values
}

# Margin of a value to the limits of a row: negative outside
proc ::celdra::crossings::margin {row value} {
    set margins {}
    if {[dict exists $row min]} {
        lappend margins [expr {$value - [dict get $row min]}]
    }
    if {[dict exists $row max]} {
        lappend margins [expr {[dict get $row max] - $value}]
    }
    if {![llength $margins]} {
        return ""
    }
    return [tcl::mathfunc::min {*}$margins]
}

# The value with the least margin, or the first for a row with no limit
proc ::celdra::crossings::worst {row values} {
    if {![llength $values]} {
        Fail "no value to judge for row [dict get $row name]"
    }
    set worst [lindex $values 0]
    set least [margin $row $worst]
    if {$least eq ""} {
        return $worst
    }
    foreach value [lrange $values 1 end] {
        set margin [margin $row $value]
        if {$margin < $least} {
            set worst $value
            set least $margin
        }
    }
    return $worst
}

# Limits of a row in words
proc ::celdra::crossings::limit {row} {
    set words {}
    if {[dict exists $row min]} {
        lappend words "at least [dict get $row min]"
    }
    if {[dict exists $row max]} {
        lappend words "at most [dict get $row max]"
    }
    if {![llength $words]} {
        return "no limit"
    }
    return [join $words ", "]
}

# Corners at which a row is judged
proc ::celdra::crossings::rowCorners {row corners} {
    variable typical
    if {[dict exists $row corners]} {
        return [dict get $row corners]
    }
    if {[dict exists $row samples]} {
        return [list $typical]
    }
    return $corners
}

# Judge every row at every corner
# Returns a list of dicts: row (base name), about, unit, limit, stretch, corner, status, value, count.
proc ::celdra::crossings::judge {config values checks} {
    set corners [Names $config corner]
    set benches [Names $config bench]
    set names [Names $config spec]
    set results {}
    foreach row [dict get $config spec] {
        set name [dict get $row name]
        set base [baseName $row $names]
        set stretch [expr {[dict exists $row stretch] && [dict get $row stretch]}]

        # Skip a cell's area and a stretch row that has no bench yet
        set figure [dict get $row figure]
        set bench [lindex [split $figure .] 0]
        if {$bench ni $benches} {
            if {$stretch} {
                continue
            }
            Fail "row $name reads $figure, but the configuration has no bench $bench"
        }
        # Stretch rows gate nothing, so signoff's spec check has no item for them
        if {![dict exists $checks $name] && !$stretch} {
            Fail "signoff's report has no item for row $name"
        }
        foreach entry $values {
            lassign $entry valueRow valueCorner where
            if {$valueRow eq $name && $valueCorner eq ""} {
                Fail "row $name has a value at \"$where\", which names no corner of the configuration"
            }
        }
        set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
        set failed 0
        foreach corner [rowCorners $row $corners] {
            if {$corner ni $corners} {
                Fail "row $name names corner $corner, which the configuration does not have"
            }
            set found {}
            foreach entry $values {
                lassign $entry valueRow valueCorner where value valueUnit
                if {$valueRow eq $name && $valueCorner eq $corner} {
                    lappend found $value
                }
            }
            set result [dict create row $base name $name about [dict get $row about] unit $unit \
                limit [limit $row] stretch $stretch corner $corner count [llength $found]]
            if {![llength $found]} {
                dict set result status "not printed"
                dict set result value ""
                set failed 1
            } else {
                set value [worst $row $found]
                set margin [margin $row $value]
                dict set result value $value
                dict set result status [expr {$margin ne "" && $margin < 0 ? "missed" : "met"}]
                if {$margin ne "" && $margin < 0} {
                    set failed 1
                }
            }
            lappend results $result
        }

        # Hold each row's verdict to signoff's own
        if {$stretch} {
            continue
        }
        set status [dict get $checks $name status]
        if {$failed && $status eq "pass"} {
            Fail "row $name misses a limit here, but signoff passed it"
        }
        if {!$failed && $status ne "pass"} {
            Fail "row $name meets its limits here, but signoff gave it $status"
        }
    }
    return $results
}

# Items of signoff's spec check by name
proc ::celdra::crossings::checks {report} {
    if {[catch {open $report r} channel]} {
        Fail "cannot read $report"
    }
    set text [read $channel]
    close $channel
    if {[catch {::json::json2dict $text} document]} {
        Fail "$report: not JSON"
    }
    foreach key {verdict checks} {
        if {![dict exists $document $key]} {
            Fail "$report: no $key"
        }
    }
    if {![dict exists $document checks spec items]} {
        Fail "$report: no spec check"
    }
    set items [dict create]
    foreach item [dict get $document checks spec items] {
        dict set items [dict get $item name] $item
    }
    set statuses [dict create]
    dict for {name check} [dict get $document checks] {
        dict set statuses $name [dict get $check status]
    }
    return [dict create verdict [dict get $document verdict] items $items checks $statuses \
        inputs [expr {[dict exists $document inputs] ? [dict get $document inputs] : {}}]]
}

# The commit that the run's committed inputs come from
proc ::celdra::crossings::commit {inputs root} {
    if {[catch {exec git -C $root rev-parse HEAD} commit]} {
        Fail "cannot read the commit of $root ($commit)"
    }
    dict for {path hash} $inputs {
        if {[string match build/* $path]} {
            continue
        }
        if {[catch {exec git -C $root show HEAD:$path | sha256sum} line]} {
            Fail "$path is an input of the run but is not committed"
        }
        if {[lindex $line 0] ne $hash} {
            Fail "$path differs from its committed copy at $commit, so the run names no commit"
        }
    }
    return $commit
}

# Write the Markdown report and its table of misses
proc ::celdra::crossings::write {results checks config command commit out crossings} {
    set corners [Names $config corner]
    foreach crossing $crossings {
        if {$crossing ni $corners} {
            Fail "the run has no crossing $crossing"
        }
    }

    # Gather the figures of each row by corner
    set order {}
    set table [dict create]
    foreach result $results {
        set row [dict get $result row]
        if {$row ni $order} {
            lappend order $row
        }
        # Let a repeated row's figure stand for its base row's at the same corner
        set corner [dict get $result corner]
        if {![dict exists $table $row $corner] || [dict get $result name] ne $row} {
            dict set table $row $corner $result
        }
        dict set table $row about [dict get $result about]
        dict set table $row limit [dict get $result limit]
        dict set table $row unit [dict get $result unit]
        dict set table $row stretch [dict get $result stretch]
    }

    set lines {}
    lappend lines "<!-- generated by bin/celdra crossings from signoff's report.json and spec/values.csv -->"
    lappend lines "# opamp1 at the corners and crossings" ""
    set words {zero one two three four five six seven eight nine ten eleven twelve}
    set counts {}
    foreach count [list [expr {[llength $corners] - [llength $crossings]}] [llength $crossings]] {
        lappend counts [expr {$count < [llength $words] ? [lindex $words $count] : $count}]
    }
    lappend lines "The figures below come from one signoff run on the extracted netlist of opamp1 at the [lindex $counts 0] corners of the specification and at the [lindex $counts 1] crossings of its ranges, made by `$command` at commit $commit. Each cell gives the worst value at that corner, and a row with mismatch samples gives its worst sample or its statistic. A missed or unprinted figure is marked, and stretch rows gate nothing." ""
    set header "| Row | Limit | Unit |"
    set rule "|---|---|---|"
    foreach corner $corners {
        append header " $corner |"
        append rule "---|"
    }
    lappend lines $header $rule
    set misses {}
    foreach row $order {
        set cells [list [dict get $table $row about] [dict get $table $row limit] [dict get $table $row unit]]
        foreach corner $corners {
            if {![dict exists $table $row $corner]} {
                lappend cells ""
                continue
            }
            set result [dict get $table $row $corner]
            set status [dict get $result status]
            set text [expr {$status eq "not printed" ? "not printed" : [Format [dict get $result value]]}]
            if {$status eq "missed"} {
                append text " (missed[expr {[dict get $result stretch] ? ", stretch" : ""}])"
            }
            if {$status ne "met" && $corner in $crossings && ![dict get $result stretch]} {
                lappend misses $result
            }
            lappend cells $text
        }
        lappend lines "| [join $cells { | }] |"
    }

    lappend lines "" "## Misses at the crossings" ""
    if {![llength $misses]} {
        lappend lines "No row is missed at a crossing."
    } else {
        lappend lines "| Crossing | Row | Figure | Limit | Unit |" "|---|---|---|---|---|"
        foreach result $misses {
            set figure [expr {[dict get $result status] eq "not printed" ? "not printed" : [Format [dict get $result value]]}]
            lappend lines "| [dict get $result corner] | [dict get $result row] | $figure | [dict get $result limit] | [dict get $result unit] |"
        }
    }
    lappend lines "" "## Checks" "" "| Check | Status |" "|---|---|"
    dict for {name status} [dict get $checks checks] {
        lappend lines "| $name | $status |"
    }
    lappend lines "" "signoff's verdict on this run was [dict get $checks verdict]. The configuration is not the project's sign-off, so its verdict gates nothing."

    file mkdir [file dirname $out]
    set channel [open $out.tmp w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $out.tmp $out

    # Write one pending row for each miss
    set tsv [file rootname $out].tsv
    set channel [open $tsv.tmp w]
    puts $channel "# generated by bin/celdra crossings at commit $commit"
    foreach result $misses {
        set figure [expr {[dict get $result status] eq "not printed" ? "not printed" : [Format [dict get $result value]]}]
        puts $channel [join [list [dict get $result corner] [dict get $result row] $figure \
            [dict get $result unit] [dict get $result limit]] \t]
    }
    close $channel
    file rename -force $tsv.tmp $tsv
    return $misses
}

# Report a crossing run
proc ::celdra::crossings::report {signoffDir config out {root .}} {
    variable ::celdra::corners::crossings

    set document [configuration $config $root]
    set corners [Names $document corner]
    set checks [checks [file join $signoffDir report.json]]
    foreach name {drc lvs pex} {
        if {![dict exists $checks checks $name] || [dict get $checks checks $name] ne "pass"} {
            Fail "the run's $name check did not pass, so its figures are not of the drawn layout"
        }
    }
    set values [values [file join $signoffDir spec values.csv] $corners]
    set results [judge $document $values [dict get $checks items]]
    set commit [commit [dict get $checks inputs] $root]
    return [write $results $checks $document "make crossings" $commit $out [dict keys $crossings]]
}

# The rows of the pending list that a table of misses asks for
proc ::celdra::crossings::pendingRows {tsv} {
    if {[catch {open $tsv r} channel]} {
        Fail "cannot read $tsv"
    }
    set rows [dict create]
    set number 0
    foreach line [split [string trimright [read $channel] \n] \n] {
        incr number
        if {[string match "#*" $line]} {
            continue
        }
        set fields [split $line \t]
        if {[llength $fields] != 5} {
            close $channel
            Fail "$tsv line $number: not five fields"
        }
        lassign $fields corner row figure unit limit
        dict set rows celdra:crossings:opamp1:$corner:$row [list $figure $unit $limit]
    }
    close $channel
    return $rows
}

# Names of the corners, benches or rows of a configuration
proc ::celdra::crossings::Names {config key} {
    set names {}
    foreach entry [dict get $config $key] {
        lappend names [dict get $entry name]
    }
    return $names
}

proc ::celdra::crossings::Format {value} {
    return [format %.4g $value]
}

proc ::celdra::crossings::Fail {message} {
    return -code error -level 2 -errorcode {CELDRA CROSSINGS} $message
}
