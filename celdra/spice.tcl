# Celdra kit paths and ngspice runs

package provide celdra 0.1

namespace eval ::celdra::spice {

    # Root of the project
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Kit of every run unless a caller names another
    variable kit ihp-sg13g2

    # Longest ngspice run in seconds
    variable timeout_s 600
}

# Options of a command: defaults overridden by -name value pairs
proc ::celdra::options {defaults arguments} {
    if {[llength $arguments] % 2} {
        return -code error -errorcode {CELDRA OPTIONS} "options come in pairs: $arguments"
    }
    foreach {option value} $arguments {
        if {![dict exists $defaults $option]} {
            return -code error -errorcode {CELDRA OPTIONS} \
                "unknown option $option (known: [join [dict keys $defaults] {, }])"
        }
        dict set defaults $option $value
    }
    return $defaults
}

# A number that is neither NaN nor infinite
proc ::celdra::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    return [expr {$value == $value && abs($value) < 1e300}]
}

# A path below the project's root as a relative path, or else its file name
proc ::celdra::relative {path} {
    set root $::celdra::spice::root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return [file tail $path]
}

# Cores of this machine, the default job count
proc ::celdra::spice::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        Fail "cannot count the cores with nproc ($count)"
    }
    return $count
}

# Kit paths

proc ::celdra::spice::root {{kit ""}} {
    if {$kit eq ""} {
        set kit $::celdra::spice::kit
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        Fail "PDK_ROOT is not set, so the $kit models cannot be found"
    }
    return [file join $::env(PDK_ROOT) $kit]
}

proc ::celdra::spice::models {{kit ""}} {
    return [file join [root $kit] libs.tech ngspice models]
}

# The kit's ngspice setup is always taken from ihp-sg13g2, because it names
# the models through $PDK, so a run under another kit name fails in ngspice
# itself and leaves its log.
proc ::celdra::spice::spiceinit {} {
    set file [file join [root ihp-sg13g2] libs.tech ngspice .spiceinit]
    if {![file isfile $file]} {
        Fail "$file: the kit's ngspice setup is missing"
    }
    return $file
}

proc ::celdra::spice::version {} {
    set ngspice [auto_execok ngspice]
    if {$ngspice eq ""} {
        Fail "ngspice is not on PATH"
    }
    catch {exec {*}$ngspice -v} output
    if {![regexp {ngspice-(\d+)} $output -> number]} {
        Fail "cannot read the ngspice version from 'ngspice -v': [string range $output 0 200]"
    }
    return ngspice-$number
}

# Corner lines in front of a bench
proc ::celdra::spice::cornerHeader {setting netlist} {
    if {[catch {dict size $setting}]} {
        Fail "setting is not a dictionary: $setting"
    }
    foreach key {process temp vdd res cap} {
        if {![dict exists $setting $key]} {
            Fail "setting has no $key"
        }
    }
    set models [models]
    set lines {}
    lappend lines ".lib [file join $models cornerMOSlv.lib] mos_[dict get $setting process]"
    lappend lines ".lib [file join $models cornerRES.lib] res_[dict get $setting res]"
    lappend lines ".lib [file join $models cornerCAP.lib] cap_[dict get $setting cap]"
    lappend lines ".temp [dict get $setting temp]" ".param vdd=[dict get $setting vdd]"
    lappend lines ".include [file normalize $netlist]"
    return $lines
}

# Run folders

# Write a deck and the kit's .spiceinit into a new run folder
proc ::celdra::spice::prepare {dir deck} {
    set init [spiceinit]
    file delete -force $dir
    file mkdir $dir
    file copy $init [file join $dir .spiceinit]
    set channel [open [file join $dir run.sp] w]
    puts -nonewline $channel $deck
    close $channel
    return [file normalize $dir]
}

# Run ngspice in each folder, at most jobs at a time, each with one thread.
# Returns a dict folder -> {status ok|failed message TEXT log FILE}.
proc ::celdra::spice::runAll {dirs jobs {kit ""} {progress ""}} {
    variable timeout_s
    variable Pool
    if {$kit eq ""} {
        set kit $::celdra::spice::kit
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        Fail "job count $jobs is not a whole number of at least 1"
    }
    set ngspice [auto_execok ngspice]
    if {$ngspice eq ""} {
        Fail "ngspice is not on PATH"
    }
    set timer [auto_execok timeout]
    if {$timer eq ""} {
        Fail "timeout is not on PATH, so ngspice runs cannot be limited"
    }

    array unset Pool
    set Pool(waiting) $dirs
    set Pool(running) 0
    set Pool(results) [dict create]
    set Pool(command) [list {*}$timer $timeout_s env PDK=$kit OMP_NUM_THREADS=1 {*}$ngspice -b run.sp]
    set Pool(progress) $progress
    while {[llength $Pool(waiting)] > 0 || $Pool(running) > 0} {
        while {$Pool(running) < $jobs && [llength $Pool(waiting)] > 0} {
            set dir [lindex $Pool(waiting) 0]
            set Pool(waiting) [lrange $Pool(waiting) 1 end]
            Start $dir
        }
        if {$Pool(running) > 0} {
            vwait ::celdra::spice::Pool(running)
        }
    }
    return $Pool(results)
}

# Check a finished run's log for ngspice errors
proc ::celdra::spice::check {log} {
    if {![file isfile $log]} {
        return "no log was written"
    }
    set channel [open $log r]
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        if {[regexp -nocase {\merror\M|\mcould not\M|\mfatal\M|\mno such\M} $line]} {
            close $channel
            return "line $number: [string trim $line]"
        }
        if {[fallback $line]} {
            close $channel
            return "line $number: ngspice fell back to its transient operating point, which is no equilibrium"
        }
    }
    close $channel
    return ""
}

# Figures of an ngspice log, each printed once as "name = number"
# Returns a dictionary of every name in names.
proc ::celdra::spice::figures {text names} {
    set result [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number

        # Reject errors and the transient operating point
        if {[regexp -nocase {\merror\M} $line]} {
            Fail "line $number: ngspice reports an error: [string trim $line]"
        }
        if {[fallback $line]} {
            Fail "line $number: ngspice fell back to its transient operating point, which is no equilibrium"
        }

        # Read figure lines
        if {![regexp {^\s*([A-Za-z_]\w*)\M(.*)$} $line -> name rest] || $name ni $names} {
            continue
        }
        if {![regexp {^\s*=\s*(\S+)\s*$} $rest -> value]} {
            Fail "line $number: garbled figure line: [string trim $line]"
        }
        if {![::celdra::finite $value]} {
            Fail "line $number: figure $name is $value, which is not a number"
        }
        if {[dict exists $result $name]} {
            Fail "line $number: figure $name is printed twice"
        }
        dict set result $name [expr {double($value)}]
    }

    # Require every figure
    foreach name $names {
        if {![dict exists $result $name]} {
            Fail "figure $name is missing"
        }
    }
    return $result
}

# Whether a log line says that ngspice took its operating point from a pseudo-transient
proc ::celdra::spice::fallback {line} {
    return [regexp -nocase {transient op started} $line]
}

# Read a file that wrdata wrote with wr_vecnames and wr_singlescale.
# Returns {names rows}; every row must hold a number under every name.
proc ::celdra::spice::readData {file} {
    if {![file isfile $file]} {
        Fail "$file: ngspice wrote no data"
    }
    set channel [open $file r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            Fail "$file:$number: [llength $values] values under [llength $names] names"
        }
        foreach value $values {
            if {![::celdra::finite $value]} {
                Fail "$file:$number: $value is not a number"
            }
        }
        lappend rows $values
    }
    return [list $names $rows]
}

# A bench without its title line, with the places of its control block.
# Returns {body start end}.
proc ::celdra::spice::benchBody {file} {
    if {![file isfile $file] || ![file readable $file]} {
        Fail "$file: cannot read the bench"
    }
    set channel [open $file r]
    set body [lrange [split [read $channel] \n] 1 end]
    close $channel
    if {[llength [lsearch -all -regexp -nocase $body {^xdut\s}]] != 1} {
        Fail "$file: expected one line 'xdut ...'"
    }
    set start [lsearch -all -exact $body .control]
    set end [lsearch -all -exact $body .endc]
    if {[llength $start] != 1 || [llength $end] != 1 || $end < $start} {
        Fail "$file: expected one '.control' line followed by one '.endc' line"
    }
    return [list $body $start $end]
}

# Helpers

proc ::celdra::spice::Start {dir} {
    variable Pool
    set log [file join $dir run.log]
    set here [pwd]
    cd $dir
    set code [catch {open |[concat $Pool(command) [list 2>@1]] r} pipe]
    cd $here
    if {$code} {
        Finish $dir failed "ngspice did not start: $pipe"
        return
    }
    set Pool(log,$pipe) [open $log w]
    incr Pool(running)
    Report "started $dir"
    fconfigure $pipe -blocking 0 -translation binary
    fileevent $pipe readable [list ::celdra::spice::Read $pipe $dir]
}

proc ::celdra::spice::Read {pipe dir} {
    variable Pool
    set data [read $pipe]
    puts -nonewline $Pool(log,$pipe) $data
    if {![eof $pipe]} {
        return
    }
    close $Pool(log,$pipe)
    unset Pool(log,$pipe)
    fconfigure $pipe -blocking 1
    set status ok
    set message ""
    if {[catch {close $pipe} message options]} {
        lassign [dict get $options -errorcode] kind - code
        set status failed
        if {$kind eq "CHILDSTATUS" && $code == 124} {
            set message "ngspice ran longer than $::celdra::spice::timeout_s s"
        } elseif {$kind eq "CHILDSTATUS"} {
            set message "ngspice exited with status $code"
        } else {
            set message "ngspice failed ($message)"
        }
    }
    if {$status eq "ok"} {
        set problem [check [file join $dir run.log]]
        if {$problem ne ""} {
            set status failed
            set message "ngspice reports an error at $problem"
        }
    }
    incr Pool(running) -1
    Finish $dir $status $message
}

proc ::celdra::spice::Finish {dir status message} {
    variable Pool
    set log [file join $dir run.log]
    dict set Pool(results) $dir [dict create status $status message $message log $log]
    if {$status eq "ok"} {
        Report "finished $dir"
    } else {
        Report "failed $dir: $message (log $log)"
    }
}

proc ::celdra::spice::Report {line} {
    variable Pool
    if {$Pool(progress) ne ""} {
        {*}$Pool(progress) $line
    }
}

proc ::celdra::spice::Fail {message} {
    return -code error -level 2 -errorcode {CELDRA SPICE} $message
}
