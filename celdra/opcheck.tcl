# Celdra operating-point check

package provide celdra 0.1

namespace eval ::celdra::opcheck {

    # Inner nodes of the cell, read as v(xdut.NAME)
    variable nodes {tail f1 f2 y1 y2 x1 x2 g1 g2 vabn vabp nstkn nstkp vcn vcp nbcn nbcp nref vb pcm vf}

    # Bench nets, read as v(NAME)
    variable outer {ibias outp outn}

    # PSP operating-point values of every MOS device
    variable quantities {ids vds vgs vdss gm}

    variable models {sg13_lv_nmos sg13_lv_pmos}

    variable keys {name process temp vdd res cap}

    variable bench [file join [file dirname [file dirname [file normalize [info script]]]] benches op.sp]
}

# Public commands

proc ::celdra::opcheck::deck {netlist setting} {
    variable bench
    variable nodes
    variable outer
    variable quantities

    # Check the arguments
    Setting $setting
    if {![file isfile $bench] || ![file readable $bench]} {
        Fail "$bench: cannot read the op bench"
    }
    set devices [Devices $netlist]

    # Read the bench without its title line
    lassign [::celdra::spice::benchBody $bench] body start end

    # Print every figure, node and device value
    # Switch off ngspice's transient operating point, so that a point which direct iteration, gmin
    # and source stepping cannot reach fails the run instead of giving a pseudo-transient snapshot.
    set control [list .control "set num_threads=1" "optran 1 1 1 0 10u 0" op]
    lappend control "let supply_ua = -i(vsup)*1e6" "let out_cm_v = 0.5*(v(outp)+v(outn))"
    lappend control {echo "supply_ua = $&supply_ua"} {echo "out_cm_v = $&out_cm_v"}
    foreach name $nodes {
        lappend control "echo \"node $name = \$&v(xdut.$name)\""
    }
    foreach name $outer {
        lappend control "echo \"node $name = \$&v($name)\""
    }
    dict for {name model} $devices {
        set probe "@n.xdut.[string tolower $name].n$model"
        foreach quantity $quantities {
            lappend control "echo \"dev $name $quantity = \$&$probe\[$quantity\]\""
        }
    }
    lappend control .endc
    set body [lreplace $body $start $end {*}$control]

    # Put the kit corner in front of the bench
    set lines [list "* opamp1 operating point at [dict get $setting name]" ""]
    lappend lines {*}[::celdra::spice::cornerHeader $setting $netlist]
    return "[join [concat $lines $body] \n]\n"
}

proc ::celdra::opcheck::parse {text nodes devices} {
    variable quantities

    # Name every expected value
    set expected [dict create supply_ua {supply_ua supply_ua} out_cm_v {out_cm_v out_cm_v}]
    foreach name $nodes {
        dict set expected [string tolower "node $name"] [list "node $name" [list nodes $name]]
    }
    foreach name $devices {
        foreach quantity $quantities {
            dict set expected [string tolower "dev $name $quantity"] \
                [list "dev $name $quantity" [list devices $name $quantity]]
        }
    }

    # Read the value lines
    set found [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp -nocase {\merror\M} $line]} {
            Fail "line $number: ngspice reports an error: [string trim $line]"
        }
        if {[::celdra::spice::fallback $line]} {
            Fail "line $number: ngspice fell back to its transient operating point, which is no equilibrium"
        }
        if {![regexp {^\s*([^=]*\S)\s*=(.*)$} $line -> label value]} {
            continue
        }
        set key [string tolower [regsub -all {\s+} $label " "]]
        if {![dict exists $expected $key]} {
            continue
        }
        set label [lindex [dict get $expected $key] 0]
        set value [string trim $value]

        # An unknown probe prints an empty value rather than an ngspice
        # error, so the number check is what catches a misspelt device.
        if {![::celdra::finite $value]} {
            Fail "line $number: $label is '$value', which is not a number"
        }
        if {[dict exists $found $key]} {
            Fail "line $number: $label is printed twice"
        }
        dict set found $key [expr {double($value)}]
    }

    # Require every value
    set result [dict create supply_ua {} out_cm_v {} nodes {} devices {}]
    dict for {key entry} $expected {
        lassign $entry label path
        if {![dict exists $found $key]} {
            Fail "$label is missing"
        }
        dict set result {*}$path [dict get $found $key]
    }
    return $result
}

proc ::celdra::opcheck::run {netlist settings dir jobs} {
    variable nodes
    variable outer

    # Write one run folder a corner
    set runs [dict create]
    dict for {corner setting} $settings {
        if {[catch {dict exists $setting name} named]} {
            Fail "corner $corner: setting is not a dictionary: $setting"
        }
        if {$named && [dict get $setting name] ne $corner} {
            Fail "corner $corner names itself [dict get $setting name]"
        }
        dict set setting name $corner
        if {[catch {deck $netlist $setting} text]} {
            Fail "corner $corner: $text"
        }
        set folder [::celdra::spice::prepare [file join $dir $corner] $text]
        dict set runs $folder $corner
    }
    set devices [dict keys [Devices $netlist]]

    # Run them and read each log
    set results [::celdra::spice::runAll [dict keys $runs] $jobs "" ::celdra::opcheck::Progress]
    set result [dict create]
    dict for {folder corner} $runs {
        set outcome [dict get $results $folder]
        set log [dict get $outcome log]
        if {[dict get $outcome status] ne "ok"} {
            Fail "corner $corner failed: [dict get $outcome message] (log $log)"
        }
        if {[catch {parse [Contents $log] [concat $nodes $outer] $devices} values]} {
            Fail "corner $corner: $log: $values"
        }
        dict set result $corner $values
    }
    return $result
}

# Helpers

# Check a corner setting
proc ::celdra::opcheck::Setting {setting} {
    variable keys
    if {[catch {dict size $setting}]} {
        Fail "setting is not a dictionary: $setting"
    }
    foreach key [dict keys $setting] {
        if {$key ni $keys} {
            Fail "setting has unknown key $key (known: [join $keys {, }])"
        }
    }
    foreach key $keys {
        if {![dict exists $setting $key]} {
            Fail "setting has no $key"
        }
    }
    foreach key {temp vdd} {
        if {![::celdra::finite [dict get $setting $key]]} {
            Fail "setting $key [dict get $setting $key] is not a number"
        }
    }
}

# Read the cell's MOS devices as name -> model
proc ::celdra::opcheck::Devices {netlist} {
    variable models
    if {![file isfile $netlist] || ![file readable $netlist]} {
        Fail "$netlist: cannot read the netlist file"
    }
    set devices [dict create]
    dict for {name device} [::celdra::netlist::read $netlist opamp1] {
        if {[dict get $device model] in $models} {
            dict set devices $name [dict get $device model]
        }
    }
    return $devices
}

proc ::celdra::opcheck::Contents {file} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

proc ::celdra::opcheck::Progress {line} {
    puts "opcheck: $line"
}

proc ::celdra::opcheck::Fail {message} {
    return -code error -level 2 -errorcode {CELDRA OPCHECK} $message
}
