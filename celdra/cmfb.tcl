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

    # Clock and run length
    # 40 cycles of 3.2 MHz settle the CMFB from its start-up state, and the
    # figures are averaged over the last two cycles.
    variable period_ns 312.5
    variable gap_ns 10
    variable edge_ns 1
    variable cycles 40
    variable averaged_cycles 2

    # Bench drive
    variable input_cm_v 0.30
    variable load_pf 1
    variable bias_ua 0.5

    # Longest ngspice run in seconds
    variable timeout_s 300

    # Printed figures
    variable figures {cm_error_mv vdiff_v}
}

# Public commands

proc ::celdra::cmfb::deck {corner vdiff netlist} {
    variable corners
    variable period_ns
    variable gap_ns
    variable edge_ns
    variable cycles
    variable averaged_cycles
    variable input_cm_v
    variable load_pf
    variable bias_ua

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
    set models [Models]
    set netlist [file normalize $netlist]
    set setting [dict get $corners $corner]
    set vdd [dict get $setting vdd]

    # Clock timing
    set half [expr {$period_ns / 2.0}]
    set width [expr {$half - $gap_ns - 2 * $edge_ns}]
    set phi1_delay $gap_ns
    set phi2_delay [expr {$gap_ns + $half}]
    set stop [expr {$cycles * $period_ns}]
    set start [expr {($cycles - $averaged_cycles) * $period_ns}]

    set lines {}
    lappend lines "* opamp1 clocked CMFB check at $corner, vdiff $vdiff V"
    lappend lines ""
    lappend lines "* kit models"
    lappend lines ".lib [file join $models cornerMOSlv.lib] mos_[dict get $setting process]"
    lappend lines ".lib [file join $models cornerRES.lib] res_[dict get $setting res]"
    lappend lines ".lib [file join $models cornerCAP.lib] cap_[dict get $setting cap]"
    lappend lines ".temp [dict get $setting temp]"
    lappend lines ".param vdd=$vdd vdiff=$vdiff"
    lappend lines ".include $netlist"
    lappend lines ""
    lappend lines "xdut vdd vss inp inn outp outn vcm ibias phi1 phi2 opamp1"
    lappend lines ""
    lappend lines "* supplies and bias"
    lappend lines "vsupply vdd 0 {vdd}"
    lappend lines "vground vss 0 0"
    lappend lines "vcommon vcm 0 {vdd/2}"
    lappend lines "ireference ibias 0 ${bias_ua}u"
    lappend lines ""
    lappend lines "* non-overlapping clocks"
    lappend lines "vphi1 phi1 0 pulse(0 {vdd} ${phi1_delay}n ${edge_ns}n ${edge_ns}n ${width}n ${period_ns}n)"
    lappend lines "vphi2 phi2 0 pulse(0 {vdd} ${phi2_delay}n ${edge_ns}n ${edge_ns}n ${width}n ${period_ns}n)"
    lappend lines ""
    lappend lines "* loads"
    lappend lines "cloadp outp 0 ${load_pf}p"
    lappend lines "cloadn outn 0 ${load_pf}p"
    lappend lines ""
    lappend lines "* unity differential feedback that forces vdiff"
    lappend lines "einp inp 0 value={$input_cm_v + 0.5*(vdiff - (v(outp)-v(outn)))}"
    lappend lines "einn inn 0 value={$input_cm_v - 0.5*(vdiff - (v(outp)-v(outn)))}"
    lappend lines ""
    lappend lines ".control"
    lappend lines "set num_threads=1"
    lappend lines "tran 1n ${stop}n"
    lappend lines ""
    lappend lines "* average the last cycles"
    lappend lines "let output_cm = (v(outp)+v(outn))/2"
    lappend lines "let output_diff = v(outp)-v(outn)"
    lappend lines "meas tran cm_average avg output_cm from=${start}n to=${stop}n"
    lappend lines "meas tran vcm_average avg v(vcm) from=${start}n to=${stop}n"
    lappend lines "meas tran diff_average avg output_diff from=${start}n to=${stop}n"
    lappend lines ""
    lappend lines "* print the figures"
    lappend lines "let cm_error_mv = (cm_average - vcm_average)*1000"
    lappend lines "let vdiff_v = diff_average"
    lappend lines "print cm_error_mv"
    lappend lines "print vdiff_v"
    lappend lines ".endc"
    lappend lines ""
    lappend lines ".end"
    return "[join $lines \n]\n"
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

    set result [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number

        # Reject ngspice errors
        if {[regexp -nocase {\merror\M} $line]} {
            Fail "line $number: ngspice reports an error: [string trim $line]"
        }

        # Read figure lines
        if {![regexp {^\s*([A-Za-z_]\w*)\M(.*)$} $line -> name rest] || $name ni $figures} {
            continue
        }
        if {![regexp {^\s*=\s*(\S+)\s*$} $rest -> value]} {
            Fail "line $number: garbled figure line: [string trim $line]"
        }
        if {![Finite $value]} {
            Fail "line $number: figure $name is $value, which is not a number"
        }
        if {[dict exists $result $name]} {
            Fail "line $number: figure $name is printed twice"
        }
        dict set result $name [expr {double($value)}]
    }

    # Require every figure
    foreach name $figures {
        if {![dict exists $result $name]} {
            Fail "figure $name is missing"
        }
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
