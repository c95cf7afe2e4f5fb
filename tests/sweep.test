# gm/ID sweep tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set work [file join $root build tests sweep]
set celdra [file join $root bin celdra]
lappend auto_path $root
package require celdra 0.1

file delete -force $work
file mkdir $work

# Return the error message of a script, or a note that it passed
proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# Run celdra with an environment and return its status and output
proc run {environment args} {
    set code [catch {exec env {*}$environment $::celdra {*}$args 2>@1} output options]
    set status 0
    if {$code} {
        set status [lindex [dict get $options -errorcode] 2]
        if {$status eq ""} {
            set status error
        }
    }
    return [list $status $output]
}

proc contents {file} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

set grid [::celdra::sweep::gridValues]
set fake [file join $cases sweep_fake_ngspice]

puts "sweep: grid"

test sweep-grid-lengths {at least 12 lengths from 0.13 um to 10 um, rising} -body {
    set lengths [dict get $grid l]
    list [expr {[llength $lengths] >= 12}] [lindex $lengths 0] [lindex $lengths end] \
        [expr {[lsort -real $lengths] eq $lengths}]
} -result {1 1.3e-07 1e-05 1}

test sweep-grid-vgs {VGS from 0 V in 25 mV steps to 1.32 V or more} -body {
    set values [dict get $grid vgs]
    set steps {}
    foreach a [lrange $values 0 end-1] b [lrange $values 1 end] {
        lappend steps [format %.4f [expr {$b - $a}]]
    }
    list [lindex $values 0] [lsort -unique $steps] [expr {[lindex $values end] >= 1.32}]
} -result {0.0 0.0250 1}

test sweep-grid-vds {several VDS points from 0.05 V to 1.32 V} -body {
    set values [dict get $grid vds]
    list [expr {[llength $values] >= 4}] [lindex $values 0] [lindex $values end]
} -result {1 0.05 1.32}

test sweep-grid-vsb {VSB of 0 V and at least one more value} -body {
    set values [dict get $grid vsb]
    list [lindex $values 0] [expr {[llength $values] >= 2}]
} -result {0 1}

puts "sweep: decks"

set setting {process ss temp 85 vdd 1.08 res wcs cap wcs}

test sweep-deck-nmos {the NMOS deck has the corner, every length and every block} -body {
    set text [::celdra::sweep::deck sg13_lv_nmos ss_hot $setting]
    set lines [split $text \n]
    list [lindex $lines 0] \
        [llength [lsearch -all -regexp $lines {^\.lib .*/cornerMOSlv\.lib mos_ss$}]] \
        [lsearch -inline $lines .temp*] \
        [llength [lsearch -all -regexp $lines {^x\d+ d g 0 b sg13_lv_nmos w=2e-06 l=\S+ ng=1$}]] \
        [llength [lsearch -all -exact $lines "dc vg 0 1.325 0.025"]] \
        [llength [lsearch -all -exact $lines "alter vb dc=-0.2"]] \
        [lsearch -inline $lines "set num_threads=1"]
} -result {{* celdra sweep of sg13_lv_nmos at ss_hot} 1 {.temp 85} 15 40 10 {set num_threads=1}}

test sweep-deck-pmos {the PMOS deck drives gate and drain negative and the bulk positive} -body {
    set lines [split [::celdra::sweep::deck sg13_lv_pmos ss_hot $setting] \n]
    list [llength [lsearch -all -exact $lines "dc vg 0 -1.325 -0.025"]] \
        [llength [lsearch -all -exact $lines "alter vb dc=0.2"]] \
        [llength [lsearch -all -exact $lines "alter vd dc=-0.05"]]
} -result {40 10 4}

test sweep-deck-saves {every operating-point variable of every device is saved} -body {
    set text [::celdra::sweep::deck sg13_lv_nmos ss_hot $setting]
    llength [regexp -all -inline {@n\.x\d+\.nsg13_lv_nmos\[\w+\]} $text]
} -result [expr {15 * 14}]

test sweep-deck-device {an unknown device fails} -body {
    failure {::celdra::sweep::deck sg13_hv_nmos tt {process tt temp 27}}
} -result "unknown device sg13_hv_nmos (known: sg13_lv_nmos, sg13_lv_pmos)"

puts "sweep: one table row"

# A row from hand-picked operating-point values: ID 40 uA in 2 um is
# 20 A/m, gm 200 uS is 5 per V, and the overlaps and the drain junction add
# to the intrinsic capacitances.
test sweep-row {each column is formed from its operating-point variables} -body {
    set point {ids 4e-05 gm 2e-04 gds 8e-06 gmb 3e-05 cgg 15e-15 cgd 0.1e-15 cdd 0.2e-15
        cgsol 1.2e-15 cgdol 1.1e-15 cjd 0.6e-15 vth 0.25 vdss 0.3 sid 3e-24 sfl 7e-18}
    set row [::celdra::sweep::Row $point 1e-06 0.6 0.6 0 2e-06 here]
    set formatted {}
    foreach value $row {
        lappend formatted [format %.4g $value]
    }
    set formatted
} -result {1e-06 0.6 0.6 0 20 5 0.2 0.75 8.65e-09 6e-10 9.5e-10 0.25 0.3 1.5e-18 3.5e-12}

test sweep-row-current {a row whose current is not positive fails} -body {
    set point {ids 0 gm 2e-04 gds 8e-06 gmb 3e-05 cgg 15e-15 cgd 0.1e-15 cdd 0.2e-15
        cgsol 1.2e-15 cgdol 1.1e-15 cjd 0.6e-15 vth 0.25 vdss 0.3 sid 3e-24 sfl 7e-18}
    failure {::celdra::sweep::Row $point 1e-06 0.6 0.6 0 2e-06 here}
} -result "here: drain current 0 is not positive"

puts "sweep: failed runs"

# Put an old table where the failed run would write its own
proc oldTable {folder} {
    file delete -force $folder
    file mkdir $folder
    set old [file join $folder sg13_lv_nmos_tt.txt]
    file copy [file join $::cases tables sg13_lv_nmos_tt.txt] $old
    return $old
}

test sweep-nokit {a run under a kit that does not exist fails, names its log and keeps the old table} -body {
    puts "  ngspice with kit nokit ..."
    set out [file join $work nokit tables]
    set old [oldTable $out]
    set before [contents $old]
    lassign [run {} sweep -kit nokit -corners tt -devices sg13_lv_nmos -jobs 1 -widths 2e-06 \
        -out $out -work [file join $work nokit runs]] status output
    list $status \
        [string match "*1 of 1 runs failed*ngspice exited with status*(log */nokit/runs/sg13_lv_nmos_tt/run.log)*" $output] \
        [expr {[contents $old] eq $before}] [glob -nocomplain -tails -directory $out *]
} -result {1 1 1 sg13_lv_nmos_tt.txt}

foreach {mode pattern} {
    error  {*ngspice reports an error at line 1: Error: no such vector*run.log)*}
    nodata {*block_0_0.txt: ngspice wrote no data for VSB 0, VDS 0.05*run.log)*}
    short  {*block_0_0.txt: no column for gm of device x1*run.log)*}
} {
    test sweep-fake-$mode "a run that leaves no good data fails and keeps the old table ($mode)" -body {
        set out [file join $work $mode tables]
        set old [oldTable $out]
        set before [contents $old]
        lassign [run [list PATH=$fake:$::env(PATH) CELDRA_FAKE_NGSPICE=$mode] \
            sweep -corners tt -devices sg13_lv_nmos -jobs 1 -out $out -work [file join $work $mode runs]] status output
        list $status [string match $pattern $output] [expr {[contents $old] eq $before}] \
            [glob -nocomplain -tails -directory $out *]
    } -result {1 1 1 sg13_lv_nmos_tt.txt}
}

test sweep-timeout {a run past its time limit fails and says so} -body {
    puts "  a run that hangs, with a limit of 1 s ..."
    set savedPath $::env(PATH)
    set savedLimit $::celdra::spice::timeout_s
    set ::env(PATH) $fake:$savedPath
    set ::env(CELDRA_FAKE_NGSPICE) hang
    array unset ::auto_execs ngspice
    set ::celdra::spice::timeout_s 1
    set dir [::celdra::spice::prepare [file join $work hang] "* hang\n.end\n"]
    set code [catch {::celdra::spice::runAll [list $dir] 1} results]
    set ::env(PATH) $savedPath
    unset ::env(CELDRA_FAKE_NGSPICE)
    array unset ::auto_execs ngspice
    set ::celdra::spice::timeout_s $savedLimit
    list $code [dict get $results $dir status] [dict get $results $dir message]
} -result {0 failed {ngspice ran longer than 1 s}}

test sweep-parallel {runs of a pool all finish, more of them than jobs} -body {
    set savedPath $::env(PATH)
    set ::env(PATH) $fake:$savedPath
    set ::env(CELDRA_FAKE_NGSPICE) error
    array unset ::auto_execs ngspice
    set dirs {}
    foreach name {a b c d e} {
        lappend dirs [::celdra::spice::prepare [file join $work pool $name] "* pool\n.end\n"]
    }
    set code [catch {::celdra::spice::runAll $dirs 2} results]
    set ::env(PATH) $savedPath
    unset ::env(CELDRA_FAKE_NGSPICE)
    array unset ::auto_execs ngspice
    set statuses {}
    foreach dir $dirs {
        lappend statuses [dict get $results $dir status]
    }
    list $code $statuses
} -result {0 {failed failed failed failed failed}}

puts "sweep: options"

test sweep-jobs {a job count under 1 fails} -body {
    lassign [run [list PATH=$fake:$::env(PATH)] sweep -jobs 0 -corners tt -devices sg13_lv_nmos \
        -out [file join $work jobs tables] -work [file join $work jobs runs]] status output
    list $status [string match "*job count 0 is not a whole number of at least 1*" $output]
} -result {1 1}

test sweep-deck-width {a deck at another finger width draws every device at that width} -body {
    set text [::celdra::sweep::deck sg13_lv_nmos tt {process tt temp 27 vdd 1.2} ihp-sg13g2 5e-07]
    list [regexp -all {w=5e-07 } $text] [regexp -all {w=2e-06 } $text]
} -result [list [llength [dict get $grid l]] 0]

test sweep-width-narrow {a finger width under the kit's 0.15 um fails before any run} -body {
    lindex [run {} sweep -corners tt -devices sg13_lv_nmos -widths 1e-07 -out [file join $work narrow] \
        -work [file join $work narrow runs]] 1
} -match glob -result {*finger width 1e-07 is not a number of at least 0.15 um*}

test sweep-width-path {a table at another width carries the width in nm in its name} -body {
    list [file tail [::celdra::tables::path sg13_lv_nmos tt /x 5e-07]] [file tail [::celdra::tables::path sg13_lv_nmos tt /x 2e-06]]
} -result {sg13_lv_nmos_tt_w500.txt sg13_lv_nmos_tt.txt}

test sweep-unknown-corner {an unknown corner fails before any run} -body {
    failure {::celdra::sweep::run -corners nocorner -out [file join $work none]}
} -match glob -result "unknown corner nocorner (known: *"

test sweep-unknown-option {an unknown option fails} -body {
    lassign [run {} sweep -speed 2] status output
    list $status [string match "*unknown option -speed of sweep*" $output]
} -result {1 1}

puts "sweep: log check"

test spice-check-clean {a log without errors passes} -body {
    set log [file join $work clean.log]
    set channel [open $log w]
    puts $channel "Circuit: * celdra sweep\nNo. of Data Rows : 54\nNote: Simulation executed from .control section"
    close $channel
    ::celdra::spice::check $log
} -result ""

test spice-check-error {a log with an ngspice error fails and gives the line} -body {
    set log [file join $work error.log]
    set channel [open $log w]
    puts $channel "Circuit: * celdra sweep\nERROR, library file cornerMOSlv.lib not found"
    close $channel
    ::celdra::spice::check $log
} -result "line 2: ERROR, library file cornerMOSlv.lib not found"

test spice-check-fallback {a log whose operating point came from the transient fallback fails and gives the line} -body {
    set log [file join $work fallback.log]
    set channel [open $log w]
    puts $channel "Circuit: * celdra op\nWarning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully"
    close $channel
    ::celdra::spice::check $log
} -result "line 3: ngspice fell back to its transient operating point, which is no equilibrium"

test spice-check-missing {a missing log fails} -body {
    ::celdra::spice::check [file join $work absent.log]
} -result "no log was written"

cleanupTests
