# Celdra SPICE netlist reader

package provide celdra 0.1

namespace eval ::celdra::netlist {

    # Kit devices
    # Terminals and defaults are those of the kit's model subcircuits
    # (sg13g2_moslv_mod.lib, capacitors_mod.lib, resistors_mod.lib).
    # cap_cmim declares no m, so the usual SPICE default of 1 is used.
    variable devices {
        sg13_lv_nmos {
            terminals {d g s b}
            defaults {w 0.35e-6 l 0.34e-6 ng 1 m 1}
            integers {ng m}
        }
        sg13_lv_pmos {
            terminals {d g s b}
            defaults {w 0.35e-6 l 0.28e-6 ng 1 m 1}
            integers {ng m}
        }
        cap_cmim {
            terminals {plus minus}
            defaults {w 7e-6 l 7e-6 m 1}
            integers {m}
        }
        rppd {
            terminals {1 2 bn}
            defaults {w 0.5e-6 l 0.5e-6 b 0 m 1}
            integers {b m}
        }
    }

    # Kit size limits in metres
    # Read from the *_defaults and *_check procedures of the kit's Magic
    # device generators (ihp-sg13g2-fet.tcl, -cap.tcl, -res.tcl). The MOS
    # maximum of 29 um is the value mos_check clamps to for tap spacing.
    # wfinger is w divided by ng. An empty maximum means none is set.
    variable limits {
        sg13_lv_nmos {l {0.13e-6 29e-6} wfinger {0.15e-6 29e-6}}
        sg13_lv_pmos {l {0.13e-6 29e-6} wfinger {0.15e-6 29e-6}}
        cap_cmim     {w {2e-6 30e-6} l {2e-6 30e-6}}
        rppd         {w {0.5e-6 {}} l {0.5e-6 {}}}
    }

    # Least whole-number values
    variable counts {ng 1 m 1 b 0}

    # SPICE scale suffixes
    variable scales {t 12 g 9 meg 6 k 3 m -3 u -6 n -9 p -12 f -15 a -18}
}

# Public commands

proc ::celdra::netlist::read {file cell} {
    variable devices

    set netlist [Load $file]
    set definition [Cell $netlist $file $cell]
    set owned [dict get $netlist cells]

    set result [dict create]
    set seen [dict create]
    foreach {number text} [dict get $definition body] {
        set where "$file:$number"
        set tokens [Tokens $text]
        set name [lindex $tokens 0]

        # Reject other elements and cards
        if {[string index $name 0] eq "."} {
            Fail $where "card [string tolower $name] is not supported inside a subcircuit"
        }
        if {[string tolower [string index $name 0]] ne "x"} {
            Fail $where "element $name is not a subcircuit instance"
        }

        # Reject duplicate names
        set key [string tolower $name]
        if {[dict exists $seen $key]} {
            Fail $where "instance $name is also defined at line [dict get $seen $key]"
        }
        dict set seen $key $number

        # Split terminals from parameters
        set positional {}
        set assignments {}
        foreach token [lrange $tokens 1 end] {
            if {[string first = $token] >= 0} {
                lappend assignments $token
            } elseif {[llength $assignments] > 0} {
                Fail $where "parameter $token of $name has no value"
            } else {
                lappend positional $token
            }
        }
        if {[llength $positional] < 2} {
            Fail $where "instance $name has no terminals or no model"
        }
        set model [lindex $positional end]
        set nets [lrange $positional 0 end-1]
        set given [Assignments $where $name $assignments]

        # Own subcircuit instance
        set modelKey [string tolower $model]
        if {![dict exists $devices $modelKey]} {
            set match [OwnCell $owned $model]
            if {$match eq ""} {
                Fail $where "instance $name uses unknown model $model"
            }
            if {[dict exists $given m]} {
                Fail $where "instance $name of own subcircuit $match carries m=, which is not allowed"
            }
            set ports [dict get $owned $match ports]
            if {[llength $nets] != [llength $ports]} {
                Fail $where "instance $name has [llength $nets] terminals but $match has [llength $ports] ports"
            }
            set params [dict create]
            dict for {parameter value} $given {
                dict set params $parameter [Number $where $name $parameter $value]
            }
            dict set result $name [dict create model $match nets $nets params $params]
            continue
        }

        # Kit device instance
        set device [dict get $devices $modelKey]
        set terminals [dict get $device terminals]
        if {[llength $nets] != [llength $terminals]} {
            Fail $where "instance $name of $modelKey has [llength $nets] terminals, $modelKey needs [llength $terminals] ($terminals)"
        }
        set params [dict create]
        dict for {parameter value} [dict get $device defaults] {
            dict set params $parameter [expr {$value * 1}]
        }
        dict for {parameter value} $given {
            if {![dict exists $params $parameter]} {
                Fail $where "instance $name has parameter $parameter, which $modelKey does not take here (allowed: [dict keys $params])"
            }
            set number [Number $where $name $parameter $value]
            if {$parameter in [dict get $device integers]} {
                set number [Whole $where $name $parameter $value $number]
            }
            dict set params $parameter $number
        }
        CheckSize $where $name $modelKey $params
        dict set result $name [dict create model $modelKey nets $nets params $params]
    }
    return $result
}

proc ::celdra::netlist::ports {file cell} {
    set netlist [Load $file]
    return [dict get [Cell $netlist $file $cell] ports]
}

proc ::celdra::netlist::require {devices names {source ""}} {
    set missing {}
    foreach name $names {
        if {![dict exists $devices $name]} {
            lappend missing $name
        }
    }
    if {[llength $missing] == 0} {
        return
    }
    set message "missing [expr {[llength $missing] == 1 ? "device" : "devices"}]: [join $missing {, }]"
    if {$source ne ""} {
        set message "$source: $message"
    }
    return -code error -errorcode {CELDRA NETLIST} $message
}

# File structure

proc ::celdra::netlist::Load {file} {
    if {![file isfile $file] || ![file readable $file]} {
        return -code error -errorcode {CELDRA NETLIST} "$file: cannot read the netlist file"
    }
    set channel [::open $file r]
    set text [::read $channel]
    ::close $channel

    # Join continuation lines
    set lines {}
    set number 0
    foreach raw [split $text \n] {
        incr number
        set line [string trim [Uncomment $raw]]
        if {$line eq ""} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                Fail "$file:$number" "continuation line has no line to continue"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }

    # Collect subcircuits
    set cells [dict create]
    set open ""
    foreach entry $lines {
        lassign $entry number line
        set where "$file:$number"
        set tokens [Tokens $line]
        set card [string tolower [lindex $tokens 0]]
        if {$card eq ".subckt"} {
            if {$open ne ""} {
                Fail $where "nested .subckt inside $open is not supported"
            }
            set open [lindex $tokens 1]
            if {$open eq ""} {
                Fail $where ".subckt has no name"
            }
            if {[OwnCell $cells $open] ne ""} {
                Fail $where "subcircuit $open is defined twice"
            }
            set ports {}
            foreach token [lrange $tokens 2 end] {
                if {[string tolower $token] eq "params:" || [string first = $token] >= 0} {
                    break
                }
                lappend ports $token
            }
            dict set cells $open [dict create line $number ports $ports body {}]
        } elseif {$card eq ".ends"} {
            if {$open eq ""} {
                Fail $where ".ends has no open .subckt"
            }
            set closing [lindex $tokens 1]
            if {$closing ne "" && ![string equal -nocase $closing $open]} {
                Fail $where ".ends $closing does not close $open"
            }
            set open ""
        } elseif {$open ne ""} {
            set body [dict get $cells $open body]
            lappend body $number $line
            dict set cells $open body $body
        }
    }
    if {$open ne ""} {
        Fail "$file:[dict get $cells $open line]" "subcircuit $open has no .ends"
    }
    return [dict create cells $cells]
}

proc ::celdra::netlist::Cell {netlist file cell} {
    set cells [dict get $netlist cells]
    set match [OwnCell $cells $cell]
    if {$match eq ""} {
        return -code error -errorcode {CELDRA NETLIST} "$file: no subcircuit $cell"
    }
    return [dict get $cells $match]
}

proc ::celdra::netlist::OwnCell {cells name} {
    foreach candidate [dict keys $cells] {
        if {[string equal -nocase $candidate $name]} {
            return $candidate
        }
    }
    return ""
}

# Line helpers

proc ::celdra::netlist::Uncomment {line} {
    set trimmed [string trimleft $line]
    if {[string index $trimmed 0] eq "*"} {
        return ""
    }

    # Cut trailing comments
    set semicolon [string first ";" $line]
    if {$semicolon >= 0} {
        set line [string range $line 0 [expr {$semicolon - 1}]]
    }
    if {[regexp -indices {(^|\s)\$} $line span]} {
        set line [string range $line 0 [expr {[lindex $span 0] - 1}]]
    }
    return $line
}

proc ::celdra::netlist::Tokens {line} {
    set tokens {}
    foreach word [regexp -all -inline {\S+} $line] {
        if {[llength $tokens] > 0} {
            set last [lindex $tokens end]

            # Join spaced assignments
            if {[string index $word 0] eq "="
                    || ([string index $last end] eq "=" && [string first = $word] < 0)} {
                lset tokens end $last$word
                continue
            }
        }
        lappend tokens $word
    }
    return $tokens
}

proc ::celdra::netlist::Assignments {where name assignments} {
    set given [dict create]
    foreach assignment $assignments {
        set split [string first = $assignment]
        set parameter [string tolower [string range $assignment 0 [expr {$split - 1}]]]
        set value [string range $assignment [expr {$split + 1}] end]
        if {$parameter eq ""} {
            Fail $where "instance $name has a value $value without a parameter name"
        }
        if {$value eq ""} {
            Fail $where "parameter $parameter of $name has no value"
        }
        if {[dict exists $given $parameter]} {
            Fail $where "parameter $parameter of $name is given twice"
        }
        dict set given $parameter $value
    }
    return $given
}

# Values

proc ::celdra::netlist::Number {where name parameter value} {
    variable scales
    set pattern {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+))(?:[eE]([+-]?[0-9]+))?(meg|mil|[tgkmunpfa])?$}
    if {![regexp -nocase $pattern $value -> significand exponent suffix]} {
        Fail $where "parameter $parameter of $name has value $value, which is not a number"
    }
    if {$exponent eq ""} {
        set exponent 0
    }
    set suffix [string tolower $suffix]

    # Scale through the exponent to keep values as written
    if {$suffix eq "mil"} {
        return [expr {double("${significand}e$exponent") * 25.4e-6}]
    }
    if {$suffix ne ""} {
        incr exponent [dict get $scales $suffix]
    }
    return [expr {double("${significand}e$exponent") * 1.0}]
}

proc ::celdra::netlist::Whole {where name parameter value number} {
    variable counts
    if {$number != round($number)} {
        Fail $where "parameter $parameter of $name has value $value, which is not a whole number"
    }
    set whole [expr {entier(round($number))}]
    if {$whole < [dict get $counts $parameter]} {
        Fail $where "parameter $parameter of $name is $whole, the least allowed is [dict get $counts $parameter]"
    }
    return $whole
}

proc ::celdra::netlist::CheckSize {where name model params} {
    variable limits
    set sizes $params
    if {[dict exists $params ng]} {
        dict set sizes wfinger [expr {[dict get $params w] / [dict get $params ng]}]
    }

    # Compare with a relative margin for rounding
    dict for {size range} [dict get $limits $model] {
        lassign $range least greatest
        set value [dict get $sizes $size]
        set label [expr {$size eq "wfinger" ? "finger width w/ng" : $size}]
        if {$value < $least * (1.0 - 1e-9)} {
            Fail $where "instance $name of $model has $label [Micron $value], below the kit minimum [Micron $least]"
        }
        if {$greatest ne "" && $value > $greatest * (1.0 + 1e-9)} {
            Fail $where "instance $name of $model has $label [Micron $value], above the kit maximum [Micron $greatest]"
        }
    }
}

proc ::celdra::netlist::Micron {value} {
    return "[expr {round($value * 1e9) / 1000.0}] um"
}

proc ::celdra::netlist::Fail {where message} {
    return -code error -level 2 -errorcode {CELDRA NETLIST} "$where: $message"
}
