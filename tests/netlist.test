# Netlist reader tests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $root celdra netlist.tcl]

proc case {name} {
    return [file join $::cases netlist_$name.spice]
}

# Return the error message of a script, or a note that it passed
proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# Check that a message starts with a file and line
proc names {message file line} {
    return [string match "$file:$line: *" $message]
}

puts "netlist reader: real opamp1 netlist"

set opamp1 [file join $root designs opamp1 opamp1.spice]
set stages {
    XMtail XMtailcm XMin1 XMin2 XMsink1 XMsink2 XMcn1 XMcn2 XMsrc1 XMsrc2
    XMcp1 XMcp2 XMabn1 XMabn2 XMabp1 XMabp2 XMoutp1 XMoutp2 XMoutn1 XMoutn2
    XMref XMrefn XMcm XMcmd XMcmr XCcx1 XCcx2 XCcy1 XCcy2 XCfix1 XCfix2
    XCsw1 XCsw2 XMstkn1 XMstkn2 XMstkp1 XMstkp2
}

test netlist-opamp1-stages {opamp1 holds every device of the Stages table} -body {
    set devices [::celdra::netlist::read $opamp1 opamp1]
    ::celdra::netlist::require $devices $stages $opamp1
} -result {}

test netlist-opamp1-models {every opamp1 device is a kit device with its terminals} -body {
    set devices [::celdra::netlist::read $opamp1 opamp1]
    set wrong {}
    dict for {name device} $devices {
        set count [dict get {sg13_lv_nmos 4 sg13_lv_pmos 4 cap_cmim 2 rppd 3} [dict get $device model]]
        if {[llength [dict get $device nets]] != $count} {
            lappend wrong $name
        }
    }
    set wrong
} -result {}

test netlist-opamp1-ports {opamp1 ports start with the supplies} -body {
    lrange [::celdra::netlist::ports $opamp1 opamp1] 0 1
} -result {vdd vss}

puts "netlist reader: forms and values"

test netlist-forms-continuation {continuation lines, comments and letter case are read} -body {
    set devices [::celdra::netlist::read [case forms] forms]
    dict get $devices xMsplit
} -result {model sg13_lv_nmos nets {out in vss vss} params {w 2e-6 l 5e-7 ng 2 m 1}}

test netlist-forms-defaults {absent parameters take the kit defaults} -body {
    set devices [::celdra::netlist::read [case forms] forms]
    list [dict get $devices XMplain params] [dict get $devices XCdefault params] \
        [dict get $devices XRhead params]
} -result {{w 4e-6 l 5e-7 ng 1 m 3} {w 7e-6 l 7e-6 m 1} {w 1e-6 l 1e-5 b 2 m 1}}

test netlist-forms-ports {ports stop before the subcircuit parameters} -body {
    ::celdra::netlist::ports [case forms] forms
} -result {vdd vss in out}

test netlist-forms-cell-case {cell names are matched without regard to case} -body {
    dict size [::celdra::netlist::read [case forms] FORMS]
} -result 4

test netlist-suffixes {a value with each SPICE suffix} -body {
    set devices [::celdra::netlist::read [case suffixes] suffixes]
    set params [dict get $devices Xvalues params]
    set expected {
        tera 1e12 giga 2e9 mega 3e6 kilo 4e3 milli 5e-3 mils 50.8e-6
        micro 6e-6 nano 7e-9 pico 8e-12 femto 9e-15 atto 3e-18
        exponent 8.3e-6 upper 1.5e-6 plain 12 signed -0.5 point 0.25
    }
    set wrong {}
    dict for {key value} $expected {
        if {abs([dict get $params $key] - $value) > 1e-12 * abs($value)} {
            lappend wrong $key=[dict get $params $key]
        }
    }
    set wrong
} -result {}

test netlist-suffixes-kit {exponent and nano values on kit devices} -body {
    set devices [::celdra::netlist::read [case suffixes] suffixes]
    list [dict get $devices XMexponent params] [dict get $devices XMnano params]
} -result {{w 1.2e-6 l 1.3e-7 ng 1 m 1} {w 1.5e-6 l 3.5e-7 ng 1 m 1}}

test netlist-suffixes-own {an own subcircuit instance keeps its model and nets} -body {
    set devices [::celdra::netlist::read [case suffixes] suffixes]
    list [dict get $devices Xvalues model] [dict get $devices Xvalues nets]
} -result {holder {a b}}

test netlist-limits-pass {every size exactly at a kit limit passes} -body {
    dict size [::celdra::netlist::read [case limits] limits]
} -result 9

puts "netlist reader: sizes past the kit limits"

foreach {name line text} {
    mos_l_short       4 {l 0.129 um, below the kit minimum 0.13 um}
    mos_l_long        4 {l 29.01 um, above the kit maximum 29.0 um}
    mos_w_narrow      4 {finger width w/ng 0.149 um, below the kit minimum 0.15 um}
    mos_finger_narrow 4 {finger width w/ng 0.145 um, below the kit minimum 0.15 um}
    mos_w_wide        4 {finger width w/ng 29.01 um, above the kit maximum 29.0 um}
    cap_w_narrow      4 {w 1.99 um, below the kit minimum 2.0 um}
    cap_w_wide        4 {w 30.01 um, above the kit maximum 30.0 um}
    cap_l_short       4 {l 1.99 um, below the kit minimum 2.0 um}
    cap_l_long        4 {l 30.01 um, above the kit maximum 30.0 um}
    res_w_narrow      4 {w 0.49 um, below the kit minimum 0.5 um}
    res_l_short       4 {l 0.49 um, below the kit minimum 0.5 um}
} {
    test netlist-limit-$name "$name fails with file, line and the limit" -body {
        set message [failure {::celdra::netlist::read [case $name] $name}]
        list [names $message [case $name] $line] [string match "*$text" $message]
    } -result {1 1}
}

puts "netlist reader: garbled input"

foreach {name cell line pattern} {
    terminals         terminals  5 {*XMshort of sg13_lv_nmos has 3 terminals*}
    not_number        notnumber  4 {*w of XMword has value wide, which is not a number}
    no_value          novalue    4 {*parameter w of XMempty has no value}
    bare_parameter    bare       4 {*parameter ng of XMbare has no value}
    unknown_model     unknown    4 {*XMtypo uses unknown model sg13_lv_nmoss}
    own_m             array      9 {*Xunit2 of own subcircuit unit carries m=*}
    whole             whole      4 {*m of XMhalf has value 1.5, which is not a whole number}
    zero_fingers      zero       4 {*ng of XMnone is 0, the least allowed is 1}
    unknown_parameter fingers    4 {*XMnf has parameter nf*}
    duplicate         twice      5 {*XMSAME is also defined at line 4}
    no_ends           open       3 {*subcircuit open has no .ends}
    element           element    4 {*element R1 is not a subcircuit instance}
} {
    test netlist-garbled-$name "$name fails with file, line and reason" -body {
        set message [failure {::celdra::netlist::read [case $name] $cell}]
        list [names $message [case $name] $line] [string match $pattern $message]
    } -result {1 1}
}

puts "netlist reader: missing input"

test netlist-missing-device {a missing device fails and names the file} -body {
    set devices [::celdra::netlist::read [case missing_device] pair]
    set message [failure {::celdra::netlist::require $devices {XMin1 XMin2} [case missing_device]}]
    list [string match "[case missing_device]: *" $message] [string match "*missing device: XMin2" $message]
} -result {1 1}

test netlist-missing-devices-order {missing devices are listed in the order asked} -body {
    set devices [::celdra::netlist::read [case missing_device] pair]
    list [failure {::celdra::netlist::require $devices {XMb XMin1 XMa}}] \
        [failure {::celdra::netlist::require $devices {XMa XMin1 XMb}}]
} -result {{missing devices: XMb, XMa} {missing devices: XMa, XMb}}

test netlist-missing-file {a missing file fails and names it} -body {
    failure {::celdra::netlist::read [case absent] absent}
} -result "[case absent]: cannot read the netlist file"

test netlist-missing-file-ports {ports of a missing file fails and names it} -body {
    failure {::celdra::netlist::ports [case absent] absent}
} -result "[case absent]: cannot read the netlist file"

test netlist-missing-cell {a missing cell fails and names the file and cell} -body {
    failure {::celdra::netlist::read [case forms] nocell}
} -result "[case forms]: no subcircuit nocell"

cleanupTests
