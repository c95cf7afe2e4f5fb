# Celdra corners and crossings

package provide celdra 0.1
package require json

namespace eval ::celdra::corners {

    # Crossings of the specification's ranges, run outside CI
    variable crossings {
        ss_cold_low     {process ss temp -40 vdd 1.08 res wcs cap wcs}
        ff_hot_low      {process ff temp 85  vdd 1.08 res bcs cap bcs}
        ss_passives_bcs {process ss temp 85  vdd 1.08 res bcs cap bcs}
        ff_passives_wcs {process ff temp -40 vdd 1.32 res wcs cap wcs}
        ff_hot_mid      {process ff temp 85  vdd 1.2  res bcs cap bcs}
        ff_hot_high     {process ff temp 85  vdd 1.32 res bcs cap bcs}
        ff_hot_low_wcs  {process ff temp 85  vdd 1.08 res wcs cap wcs}
        ff_hot_mid_wcs  {process ff temp 85  vdd 1.2  res wcs cap wcs}
        ff_hot_high_wcs {process ff temp 85  vdd 1.32 res wcs cap wcs}
        ss_passives_bcs_room {process ss temp 27  vdd 1.08 res bcs cap bcs}
        ss_passives_bcs_cold {process ss temp -40 vdd 1.08 res bcs cap bcs}
        ss_passives_bcs_mid  {process ss temp 85  vdd 1.2  res bcs cap bcs}
        ff_passives_wcs_room {process ff temp 27  vdd 1.32 res wcs cap wcs}
        ff_passives_wcs_mid  {process ff temp -40 vdd 1.2  res wcs cap wcs}
        tt_hot               {process tt temp 85  vdd 1.2  res typ cap typ}
        ss_passives_bcs_room_mid {process ss temp 27 vdd 1.2 res bcs cap bcs}
    }

    # Kit corners that a corner may name
    variable processes {tt ss ff sf fs}
    variable passives {typ wcs bcs}
}

# Corners of a limits file, then the crossings
# Returns a dict name -> {process P temp T vdd V res R cap C}.
proc ::celdra::corners::read {limits} {
    variable crossings
    set corners [specified $limits]
    dict for {name setting} $crossings {
        if {[dict exists $corners $name]} {
            Fail "$limits: corner $name is also a crossing"
        }
        dict set corners $name $setting
    }
    return $corners
}

# Corners of a limits file alone
proc ::celdra::corners::specified {limits} {
    variable processes
    variable passives

    set document [document $limits]
    if {![dict exists $document corner] || [llength [dict get $document corner]] == 0} {
        Fail "$limits: no \[\[corner\]\] table"
    }

    set corners [dict create]
    set index 0
    foreach entry [dict get $document corner] {
        incr index
        foreach key {name process temp} {
            if {![dict exists $entry $key]} {
                Fail "$limits: corner $index has no $key"
            }
        }
        set name [dict get $entry name]
        if {[dict exists $corners $name]} {
            Fail "$limits: corner $name is given twice"
        }
        set process [dict get $entry process]
        if {$process ni $processes} {
            Fail "$limits: corner $name has unknown process $process"
        }
        set temp [dict get $entry temp]
        if {![string is double -strict $temp]} {
            Fail "$limits: corner $name has temperature $temp, which is not a number"
        }

        # Take the nominal supply and passives where a corner gives none
        set vdd [expr {[dict exists $entry vdd] ? [dict get $entry vdd] : 1.2}]
        if {![string is double -strict $vdd] || $vdd <= 0} {
            Fail "$limits: corner $name has supply $vdd, which is not a positive number"
        }
        set setting [dict create process $process temp $temp vdd $vdd]
        foreach key {res cap} {
            set value [expr {[dict exists $entry $key] ? [dict get $entry $key] : "typ"}]
            if {$value ni $passives} {
                Fail "$limits: corner $name has unknown $key corner $value"
            }
            dict set setting $key $value
        }
        dict set corners $name $setting
    }
    return $corners
}

# A TOML file as a dict, read through Python's tomllib
proc ::celdra::corners::document {file} {
    if {![file isfile $file] || ![file readable $file]} {
        Fail "$file: cannot read the file"
    }
    set python [auto_execok python3]
    if {$python eq ""} {
        Fail "python3 is not on PATH, so $file cannot be read"
    }
    set script {import json, sys, tomllib; print(json.dumps(tomllib.load(open(sys.argv[1], "rb"))))}
    if {[catch {exec {*}$python -c $script $file 2>@1} text]} {
        Fail "$file: not a TOML file ([lindex [split [string trim $text] \n] end])"
    }
    return [::json::json2dict $text]
}

# Corners that differ in the transistors, one for each process and temperature
# Returns the names, the first corner of each pair.
proc ::celdra::corners::transistor {corners} {
    set seen [dict create]
    set names {}
    dict for {name setting} $corners {
        set key [list [dict get $setting process] [expr {double([dict get $setting temp])}]]
        if {![dict exists $seen $key]} {
            dict set seen $key $name
            lappend names $name
        }
    }
    return $names
}

# The corner whose transistor table serves a given corner
proc ::celdra::corners::tableCorner {corners name} {
    if {![dict exists $corners $name]} {
        Fail "unknown corner $name (known: [join [dict keys $corners] {, }])"
    }
    set setting [dict get $corners $name]
    foreach candidate [transistor $corners] {
        set other [dict get $corners $candidate]
        if {[dict get $other process] eq [dict get $setting process]
                && double([dict get $other temp]) == double([dict get $setting temp])} {
            return $candidate
        }
    }
    Fail "no transistor corner serves $name"
}

proc ::celdra::corners::Fail {message} {
    return -code error -level 2 -errorcode {CELDRA CORNERS} $message
}
