# Celdra clocked CMFB check

package provide celdra 0.1

namespace eval ::celdra::cmfb {

    # Accepted common-mode error in mV
    variable band_mv 50

    # Accepted miss of the forced differential output in V
    variable vdiff_tolerance_v 0.02

    # Corners and crossings
    variable corners {
        tt      {process tt temp 27  vdd 1.2  res typ cap typ}
        ss_hot  {process ss temp 85  vdd 1.08 res wcs cap wcs}
        ff_cold {process ff temp -40 vdd 1.32 res bcs cap bcs}
        ss_cold {process ss temp -40 vdd 1.08 res wcs cap wcs}
        ff_hot  {process ff temp 85  vdd 1.08 res bcs cap bcs}
    }

    # Bench whose circuit the check runs
    variable bench [file join [file dirname [file dirname [file normalize [info script]]]] benches cmclk.sp]

    # Longest ngspice run in seconds
    variable timeout_s 300

    # Printed figures
    variable figures {cm_error_mv vdiff_v}
}

# Public commands

proc ::celdra::cmfb::deck {corner vdiff netlist} {
    variable corners
    variable bench

    # Check the arguments
    if {![dict exists $corners $corner]} {
        Fail "unknown corner $corner (known: [join [dict keys $corners] {, }])"
    }
    if {![string is double -strict $vdiff]} {
        Fail "differential output $vdiff is not a number"
    }
    if {![file isfile $netlist] || ![file readable $netlist]} {
        Fail "$netlist: cannot read the netlist file"
    }
    if {![file isfile $bench] || ![file readable $bench]} {
        Fail "$bench: cannot read the cmclk bench"
    }
    set models [Models]
    set netlist [file normalize $netlist]
    set setting [dict get $corners $corner]

    # Read the bench without its title line
    set channel [open $bench r]
    set body [lrange [split [read $channel] \n] 1 end]
    close $channel
    set found [lsearch -all -regexp $body {^\.param vdiff=}]
    if {[llength $found] != 1} {
        Fail "$bench: expected one line '.param vdiff=...', found [llength $found]"
    }
    set body [lreplace $body $found $found ".param vdiff=$vdiff"]
    set control [lsearch -exact $body .control]
    if {$control < 0} {
        Fail "$bench: no .control line"
    }
    set body [linsert $body [expr {$control + 1}] "set num_threads=1"]

    # Put the kit corner in front of the bench
    set lines {}
    lappend lines "* opamp1 clocked CMFB check at $corner, vdiff $vdiff V"
    lappend lines ""
    lappend lines "* kit models"
    lappend lines ".lib [file join $models cornerMOSlv.lib] mos_[dict get $setting process]"
    lappend lines ".lib [file join $models cornerRES.lib] res_[dict get $setting res]"
    lappend lines ".lib [file join $models cornerCAP.lib] cap_[dict get $setting cap]"
    lappend lines ".temp [dict get $setting temp]"
    lappend lines ".param vdd=[dict get $setting vdd]"
    lappend lines ".include $netlist"
    return "[join [concat $lines $body] \n]\n"
}

proc ::celdra::cmfb::run {corner vdiff netlist dir} {
    variable timeout_s

    # Find the tools
    set ngspice [auto_execok ngspice]
    if {$ngspice eq ""} {
        Fail "ngspice is not on PATH, so the clocked CMFB run at $corner cannot be made"
    }
    set timer [auto_execok timeout]
    if {$timer eq ""} {
        Fail "timeout is not on PATH, so the ngspice run at $corner cannot be limited"
    }
    set spiceinit [file join [Kit] libs.tech ngspice .spiceinit]
    if {![file isfile $spiceinit]} {
        Fail "$spiceinit: the kit's ngspice setup is missing"
    }

    # Write the run folder
    set text [deck $corner $vdiff $netlist]
    file mkdir $dir
    set dir [file normalize $dir]
    set deckFile [file join $dir cmfb.sp]
    set log [file join $dir cmfb.log]
    file delete -force $log
    set channel [open $deckFile w]
    puts -nonewline $channel $text
    close $channel
    file copy -force $spiceinit [file join $dir .spiceinit]

    # Run ngspice in its folder
    set here [pwd]
    cd $dir
    set code [catch {
        exec {*}$timer $timeout_s env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 \
            {*}$ngspice -b [file tail $deckFile] >& $log
    } message options]
    cd $here
    if {$code} {
        lassign [dict get $options -errorcode] kind - status
        if {$kind eq "CHILDSTATUS" && $status == 124} {
            Fail "$log: ngspice ran longer than $timeout_s s at $corner"
        }
        if {$kind eq "CHILDSTATUS"} {
            Fail "$log: ngspice exited with status $status at $corner"
        }
        Fail "$log: ngspice failed at $corner ($message)"
    }

    # Read the figures
    if {![file isfile $log]} {
        Fail "$log: ngspice wrote no log"
    }
    set channel [open $log r]
    set output [read $channel]
    close $channel
    if {[catch {parse $output} message]} {
        Fail "$log: $message"
    }
    return $message
}

proc ::celdra::cmfb::parse {text} {
    variable figures

    if {[catch {::celdra::spice::figures $text $figures} result]} {
        Fail $result
    }
    return $result
}

proc ::celdra::cmfb::judge {figures band_mv vdiff} {
    variable vdiff_tolerance_v

    # Check the arguments
    if {![Finite $band_mv] || $band_mv <= 0} {
        Fail "band $band_mv mV is not a positive number"
    }
    if {![Finite $vdiff]} {
        Fail "differential output $vdiff is not a number"
    }
    if {[catch {dict size $figures}]} {
        Fail "figures are not a dictionary: $figures"
    }
    foreach name {cm_error_mv vdiff_v} {
        if {![dict exists $figures $name]} {
            Fail "figure $name is missing"
        }
        if {![Finite [dict get $figures $name]]} {
            Fail "figure $name is [dict get $figures $name], which is not a number"
        }
    }

    # Compare with the limits
    set problems {}
    set cmError [dict get $figures cm_error_mv]
    set reached [dict get $figures vdiff_v]
    if {abs($cmError) > $band_mv} {
        lappend problems "clocked common-mode error $cmError mV is outside the band of +-$band_mv mV"
    }
    if {abs($reached - $vdiff) > $vdiff_tolerance_v} {
        lappend problems "differential output reached $reached V against $vdiff V, more than $vdiff_tolerance_v V off, so the loop lost control"
    }
    if {[llength $problems] > 0} {
        Fail [join $problems ", and "]
    }
    return ok
}

# Helpers

proc ::celdra::cmfb::Kit {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        Fail "PDK_ROOT is not set, so the ihp-sg13g2 models cannot be found"
    }
    return [file join $::env(PDK_ROOT) ihp-sg13g2]
}

proc ::celdra::cmfb::Models {} {
    set models [file join [Kit] libs.tech ngspice models]
    foreach library {cornerMOSlv.lib cornerRES.lib cornerCAP.lib} {
        if {![file isfile [file join $models $library]]} {
            Fail "[file join $models $library]: the kit's corner library is missing"
        }
    }
    return $models
}

proc ::celdra::cmfb::Finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }

    # Reject NaN and infinity, which Tcl reads as doubles
    return [expr {$value == $value && abs($value) < 1e300}]
}

proc ::celdra::cmfb::Fail {message} {
    return -code error -level 2 -errorcode {CELDRA CMFB} $message
}
