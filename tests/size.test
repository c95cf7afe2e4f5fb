# Sizing tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases size]
set work [file join $root build tests size]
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

# Match numbers to a part in a thousand
proc nearly {expected actual} {
    if {![string is double -strict $actual]} {
        return 0
    }
    expr {abs($expected - $actual) <= 1e-3 * max(abs($expected), 1e-30)}
}
customMatch close nearly

# Whether a folder holds no file
proc empty {folder} {
    expr {![file exists $folder] || [llength [glob -nocomplain -directory $folder *]] == 0}
}

# Exponential tables and the committed netlist
puts "size: writing exponential tables"
set tables [file join $work tables]
exec [info nameofexecutable] [file join $root tests cases make_exponential_tables.tcl] $tables
set slope 0.07
set i0 1e-3
set netlist [file join $root designs opamp1 opamp1.spice]
set sized [::celdra::size::readNetlist $netlist]
set synthetic {tt {process tt temp 27 vdd 1.32 res typ cap typ}}

proc width {name} {
    expr {[dict get $::sized $name w] * [dict get $::sized $name m]}
}

# Solve on the exponential tables at 1.32 V
proc exponential {{perturbation {}}} {
    set saved $::celdra::size::folder
    set ::celdra::size::folder $::tables
    set ::celdra::size::Intent [dict create currents [dict create ibias 0.5e-6] input_cm 0.3]
    set code [catch {::celdra::size::solve $::sized $::synthetic tt 1.32 $perturbation} result]
    set ::celdra::size::folder $saved
    if {$code} {
        error $result
    }
    return $result
}

# Closed-form figures of the exponential law
set reference 0.5e-6
set pn [expr {$reference * [width XMpn] / [width XMref]}]
set stackn [expr {$reference * [width XMpstkn] / [width XMref]}]
set stackp [expr {$pn * [width XMnstkp] / [width XMrefn]}]
set src [expr {$reference * [width XMsrc1] / [width XMref]}]
set sink [expr {$pn * [width XMsink1] / [width XMrefn]}]
set kn [expr {$stackn ** 2 * [width XMoutn1] * [width XMabn1] / ([width XMstkn1] * [width XMstkn2])}]
set kp [expr {$stackp ** 2 * [width XMoutp1] * [width XMabp1] / ([width XMstkp1] * [width XMstkp2])}]
set iq [expr {($kn + $kp) / $src}]
set tail [expr {2.0 * ($sink - $src)}]
set tailcm [expr {$tail - $reference * [width XMtail] / [width XMref]}]
set cmd [expr {$tailcm * [width XMcmd] / [width XMtailcm]}]
set bcp [expr {$pn * [width XMnbcp] / [width XMrefn]}]
set bcn [expr {$reference * [width XMpbcn] / [width XMref]}]
set supply [expr {$reference + 3.0 * $pn * [width XMpstkn] / [width XMpn] + $pn + $tail + $cmd + $stackp + $bcp + 2.0 * ($src + $iq)}]
set state [exponential]

puts "size: DC figures against the exponential law"

test size-mirror-sink {the sink mirrors the NMOS reference by its width ratio} -body {
    dict get $state figures sink
} -match close -result $sink

test size-node-nref {the NMOS reference node sits at s ln(I / (W I0))} -body {
    dict get $state nodes nref
} -match close -result [expr {$slope * log($pn / ([width XMrefn] * $i0))}]

test size-node-vcn {vcn is the sum of both cascode-bias diodes} -body {
    dict get $state nodes vcn
} -match close -result [expr {$slope * log($bcn ** 2 / ([width XMbcn1] * [width XMbcn2] * $i0 ** 2))}]

test size-iq-loop {Iq from both translinear loops is (Kn + Kp) / Isrc} -body {
    dict get $state figures iq
} -match close -result $iq

test size-supply {the supply current adds every branch from vdd} -body {
    dict get $state figures supply
} -match close -result $supply

test size-tail {the CMFB part of the tail balances the sinks against the sources} -body {
    dict get $state figures tailcm
} -match close -result $tailcm

test size-cm-error {the clocked common-mode error is vf - vb} -body {
    dict get $state figures cm_error
} -match close -result [expr {$slope * log(($cmd / [width XMcm]) / ($pn * [width XMpcmr] / [width XMpn] / [width XMcmr]))}]

puts "size: mismatch sensitivities against the exponential law"

# A threshold 1 mV higher in Moutn scales Kn by exp(-1 mV / s)
test size-sensitivity-outn {Iq moves with the threshold of Moutn} -body {
    dict get [exponential {XMoutn1 {vt 0.001 beta 0.0}}] figures iq
} -match close -result [expr {($kn * exp(-0.001 / $slope) + $kp) / $src}]

test size-sensitivity-outp {Iq moves with the threshold of Moutp, not of Moutn's loop} -body {
    dict get [exponential {XMoutp1 {vt 0.001 beta 0.0}}] figures iq
} -match close -result [expr {($kn + $kp * exp(-0.001 / $slope)) / $src}]

test size-sensitivity-beta {a 1 % larger current factor of Mstkn2 lowers Kn by 1 %} -body {
    dict get [exponential {XMstkn2 {vt 0.0 beta 0.01}}] figures iq
} -match close -result [expr {($kn / 1.01 + $kp) / $src}]

test size-sensitivity-half {a mismatch in half 1 leaves half 2 alone} -body {
    dict get [exponential {XMoutn1 {vt 0.001 beta 0.0}}] figures iq2
} -match close -result $iq

# Offset sigma in closed form, with gm/ID = 1/s for every device
set pelgrom {
    sg13_lv_nmos {avt 4.0 abeta 0.7 avt_pair 5.0 abeta_pair 1.0}
    sg13_lv_pmos {avt 2.0 abeta 0.5 avt_pair 3.0 abeta_pair 0.8}
}
set input [expr {$sink - $src}]
set variance 0.0
foreach {name current} [list XMin1 $input XMsink1 $sink XMsrc1 $src] {
    set area [expr {[width $name] * [dict get $sized $name l] * 1e12}]
    set coefficients [dict get $pelgrom [dict get $sized $name model]]
    set sigmaVt [expr {[dict get $coefficients avt_pair] * 1e-3 / sqrt($area)}]
    set sigmaBeta [expr {[dict get $coefficients abeta_pair] * 1e-2 / sqrt($area)}]
    set variance [expr {$variance + ($current / $input) ** 2 * ($sigmaVt ** 2 + ($slope * $sigmaBeta) ** 2)}]
}

test size-offset-sigma {offset sigma from the pair, the sinks and the sources} -body {
    set saved $::celdra::size::folder
    set ::celdra::size::folder $tables
    set ::celdra::size::table tt
    set sigma [::celdra::size::offsetSigma $sized $state $pelgrom]
    set ::celdra::size::folder $saved
    set sigma
} -match close -result [expr {sqrt($variance)}]

puts "size: spread of vf - vb against the exponential law"

# Spread on the exponential tables at 1.32 V
proc exponentialSpread {pelgrom} {
    set saved $::celdra::size::folder
    set ::celdra::size::folder $::tables
    set ::celdra::size::Intent [dict create currents [dict create ibias 0.5e-6] input_cm 0.3]
    set code [catch {::celdra::size::spread $::sized $::synthetic tt 1.32 $::state $pelgrom} result]
    set ::celdra::size::folder $saved
    if {$code} {
        error $result
    }
    return $result
}

# One device 1 mV up moves vf - vb by s ln of the change of the CMFB tail,
# or by 1 mV where it sits in the CMFB mirror or the replica itself.
set fixed [expr {$reference * [width XMtail] / [width XMref]}]
set step [expr {exp(0.001 / $slope)}]
set moves [dict create \
    XMcm 0.001 XMcmr -0.001 XMpcmr 0.001 XMtailcm 0.001 XMcmd -0.001 XMref 0.0 \
    XMpn [expr {$slope * log((2.0 * $sink / $step - 2.0 * $src - $fixed) / $tailcm)}] \
    XMrefn [expr {$slope * log((2.0 * $sink * $step - 2.0 * $src - $fixed) / $tailcm)}] \
    XMsink1 [expr {$slope * log(($sink / $step + $sink - 2.0 * $src - $fixed) / $tailcm)}] \
    XMsrc1 [expr {$slope * log((2.0 * $sink - $src / $step - $src - $fixed) / $tailcm)}] \
    XMtail [expr {$slope * log((2.0 * $sink - 2.0 * $src - $fixed / $step) / $tailcm)}]]

# Sigma of each device in V, with gm/ID = 1/s
proc deviceSigma {name pelgrom} {
    set area [expr {[width $name] * [dict get $::sized $name l] * 1e12}]
    set coefficients [dict get $pelgrom [dict get $::sized $name model]]
    set sigmaVt [expr {[dict get $coefficients avt] * 1e-3 / sqrt($area)}]
    set sigmaBeta [expr {[dict get $coefficients abeta] * 1e-2 / sqrt($area)}]
    expr {sqrt($sigmaVt ** 2 + ($::slope * $sigmaBeta) ** 2)}
}
set variance 0.0
dict for {name move} $moves {
    set count [expr {$name in {XMsink1 XMsrc1} ? 2.0 : 1.0}]
    set variance [expr {$variance + $count * ($move / 0.001 * [deviceSigma $name $pelgrom]) ** 2}]
}
set spreadResult [exponentialSpread $pelgrom]

test size-cm-sigma {the sigma of vf - vb adds the moves of the CMFB and mirror devices, the halves twice} -body {
    lindex $spreadResult 2
} -match close -result [expr {sqrt($variance)}]

test size-cm-sigma-scales {Pelgrom coefficients twice as large give twice the sigma of vf - vb} -body {
    set doubled [dict map {model coefficients} $pelgrom {dict map {key value} $coefficients {expr {2.0 * $value}}}]
    expr {[lindex [exponentialSpread $doubled] 2] / [lindex $spreadResult 2]}
} -match close -result 2.0

test size-cm-move-mirror {a threshold one sigma up in XMcm raises vf - vb by that sigma, one in XMcmr lowers it} -body {
    set contributions [lindex $spreadResult 3]
    list [nearly 1.0 [expr {[dict get $contributions XMcm] / [deviceSigma XMcm $pelgrom]}]] \
        [nearly -1.0 [expr {[dict get $contributions XMcmr] / [deviceSigma XMcmr $pelgrom]}]]
} -result {1 1}

test size-cm-move-reference {a sink reference one sigma up moves vf - vb by s ln of the CMFB tail it adds} -body {
    expr {[dict get [lindex $spreadResult 3] XMrefn] / [deviceSigma XMrefn $pelgrom]}
} -match close -result [expr {[dict get $moves XMrefn] / 0.001}]

test size-cm-move-none {the PMOS reference moves every current alike and leaves vf - vb} -body {
    expr {abs([dict get [lindex $spreadResult 3] XMref]) < 1e-6 * [lindex $spreadResult 2]}
} -result 1

test size-cm-half-once {the devices of half 2 give no contribution of their own} -body {
    lsearch -all -inline -regexp [dict keys [lindex $spreadResult 3]] {^XM(src|sink|cn|cp|abn|abp|outp|outn|in)2$}
} -result {}

puts "size: largest moves of vf - vb"

test size-largest-first {the larger move is picked when it comes first} -body {
    ::celdra::size::largest {XMrefn 0.0104 XMpn -0.0035 XMcm 0.0027} 2
} -result {{XMrefn 0.0104} {XMpn -0.0035}}

test size-largest-second {the larger move is picked when it comes second} -body {
    ::celdra::size::largest {XMcm 0.0027 XMpn -0.0035 XMrefn 0.0104} 2
} -result {{XMrefn 0.0104} {XMpn -0.0035}}

test size-largest-sign {a fall is ranked by its size, in both orders} -body {
    list [::celdra::size::largest {XMcm 0.002 XMcmr -0.003} 1] [::celdra::size::largest {XMcmr -0.003 XMcm 0.002} 1]
} -result {{{XMcmr -0.003}} {{XMcmr -0.003}}}

test size-largest-tie {equal moves keep their order} -body {
    list [::celdra::size::largest {XMcm 0.002 XMcmr -0.002} 1] [::celdra::size::largest {XMcmr -0.002 XMcm 0.002} 1]
} -result {{{XMcm 0.002}} {{XMcmr -0.002}}}

test size-largest-few {fewer moves than asked for give them all} -body {
    ::celdra::size::largest {XMcm 0.002} 5
} -result {{XMcm 0.002}}

test size-largest-garbled {a move that is not a number fails} -body {
    failure {::celdra::size::largest {XMcm 0.002 XMcmr high} 5}
} -result {the move of XMcmr is 'high', which is not a number}

test size-largest-count {a count that is not a whole number of at least 1 fails} -body {
    lmap count {0 x 1.5} {failure {::celdra::size::largest {XMcm 0.002} $count}}
} -result {{count '0' is not a whole number of at least 1} {count 'x' is not a whole number of at least 1} {count '1.5' is not a whole number of at least 1}}

puts "size: passive sizes against the kit's models"

# The kit's cmim has 1.5 fF/um2 and 40 aF/um of edge: 15.6 um square is 367.5 fF
test size-cap-side {a 367.5 fF MIM capacitor is 15.6 um square} -body {
    format %.3f [expr {1e6 * [::celdra::size::CapSide 367.5e-15]}]
} -result 15.600

# ngspice gave 22.4838 kOhm for one rppd of 0.5 um by 44 um at the typical corner
test size-res-length {four rppd segments of 0.5 um for 89.94 kOhm are 44 um long} -body {
    format %.3f [expr {1e6 * [::celdra::size::ResLength 89.94e3 0.5e-6]}]
} -result 44.000

test size-res-small {a resistor below its contact resistance fails} -body {
    failure {::celdra::size::ResLength 400 0.5e-6}
} -match glob -result {resistor of 0.4 kOhm is too small for 4 segments*}

puts "size: finger widths on the drawing grid"

# The layout draws a finger under 0.5 um on the 10 nm grid (0.445 um came out as 0.45 um)
test size-round-narrow {a finger just under 0.5 um is rounded to 10 nm} -body {
    format %.3f [expr {1e6 * [::celdra::size::RoundWidth test 0.4949e-6]}]
} -result 0.490

test size-round-half {a finger of 0.445 um is drawn at 0.45 um} -body {
    format %.3f [expr {1e6 * [::celdra::size::RoundWidth test 0.445e-6]}]
} -result 0.450

test size-round-wide {a finger of 0.5 um and more keeps the 5 nm grid} -body {
    list [format %.3f [expr {1e6 * [::celdra::size::RoundWidth test 0.515e-6]}]] \
        [format %.3f [expr {1e6 * [::celdra::size::RoundWidth test 0.5e-6]}]]
} -result {0.515 0.500}

test size-round-too-narrow {a finger under the kit's 0.15 um fails} -body {
    failure {::celdra::size::RoundWidth test 0.14e-6}
} -match glob -result {group test: a finger of 0.140 um is narrower than the kit's 0.15 um*}

puts "size: headroom checks just inside and just past each limit"

# A state of operating points written out here
proc checked {ops} {
    set ::celdra::size::sizes $::sized
    ::celdra::size::headroom [dict create op $ops]
}

test size-headroom-inside {0.1 mV above VDSsat + 50 mV passes} -body {
    checked {XMsink1 {vgs 0.3 vds 0.2 vsb 0 vdsat 0.1499}}
} -result {}

test size-headroom-past {0.1 mV under VDSsat + 50 mV fails and names the row} -body {
    set short [checked {XMsink1 {vgs 0.3 vds 0.2 vsb 0 vdsat 0.1501}}]
    list [lindex $short 0 0] [lindex $short 0 1] [format %.1f [lindex $short 0 2]]
} -result {XMsink1 {F, the sink's VDS} 0.1}

test size-headroom-cascode {the NMOS cascode names its row} -body {
    lindex [checked {XMcn1 {vgs 0.3 vds 0.15 vsb 0.2 vdsat 0.11}}] 0 1
} -result {Y - F, the NMOS cascode's VDS}

test size-headroom-diode {a diode-connected device is left out} -body {
    checked {XMrefn {vgs 0.2 vds 0.2 vsb 0 vdsat 0.19}}
} -result {}

test size-headroom-switch {a CMFB switch is left out} -body {
    checked {XMs1an {vgs 0.6 vds 0.0 vsb 0 vdsat 0.1}}
} -result {}

test size-swing-inside {VDSsat of Moutn 0.1 mV under 0.15 V passes} -body {
    checked {XMoutn1 {vgs 0.3 vds 0.6 vsb 0 vdsat 0.1499}}
} -result {}

test size-swing-past {VDSsat of Moutp 0.1 mV over 0.15 V fails the swing row} -body {
    set short [checked {XMoutp1 {vgs 0.4 vds 0.6 vsb 0 vdsat 0.1501}}]
    list [lindex $short 0 1] [format %.1f [lindex $short 0 2]]
} -result {{output swing} 0.1}

test size-cmfb-inside {a needed CMFB current just inside its range passes} -body {
    ::celdra::size::cmfbRange {tailcm 1.0e-6 cmfb_low 0.999e-6 cmfb_high 3e-6}
} -result {}

test size-cmfb-low {a needed CMFB current just under its range fails} -body {
    ::celdra::size::cmfbRange {tailcm 0.998e-6 cmfb_low 0.999e-6 cmfb_high 3e-6}
} -match glob -result {the CMFB must add 0.998 uA to the tail, but gives 0.999 to 3.000 uA*}

test size-cmfb-high {a needed CMFB current just over its range fails} -body {
    ::celdra::size::cmfbRange {tailcm 3.001e-6 cmfb_low 0.5e-6 cmfb_high 3e-6}
} -match glob -result {the CMFB must add 3.001 uA*}

puts "size: worst-case picks in both orders"

test size-least-device-first {the least headroom of two devices, the lesser first} -body {
    ::celdra::size::leastHeadroom {op {XMsink1 {vds 0.18 vdsat 0.15} XMcn1 {vds 0.20 vdsat 0.16}}}
} -match glob -result {XMsink1 30.0*}

test size-least-device-second {the least headroom of two devices, the lesser second} -body {
    ::celdra::size::leastHeadroom {op {XMcn1 {vds 0.20 vdsat 0.16} XMsink1 {vds 0.18 vdsat 0.15}}}
} -match glob -result {XMsink1 30.0*}

test size-worst-corner-first {the least of two corners, the lesser first} -body {
    ::celdra::size::worst {ss_hot 12.5 tt 40.0}
} -result {ss_hot 12.5}

test size-worst-corner-second {the least of two corners, the lesser second} -body {
    ::celdra::size::worst {tt 40.0 ff_hot_low -3.0}
} -result {ff_hot_low -3.0}

test size-worst-empty {no values to pick from fails} -body {
    failure {::celdra::size::worst {}}
} -result {no values to pick the least of}

# The mirrored halves share a row, which takes the larger shortfall
proc judged {short listed} {
    failure {::celdra::size::Judge $short {} $listed 0}
}

test size-halves-first {the larger shortfall of two halves is reported, it first} -body {
    judged {{tt XMsink2 {F, the sink's VDS} 20.0} {tt XMsink1 {F, the sink's VDS} 10.0}} {}
} -match glob -result {*XMsink2 at tt: 20.0 mV short*}

test size-halves-second {the larger shortfall of two halves is reported, it second} -body {
    judged {{tt XMsink1 {F, the sink's VDS} 10.0} {tt XMsink2 {F, the sink's VDS} 20.0}} {}
} -match glob -result {*XMsink2 at tt: 20.0 mV short*}

puts "size: listed misses"

test size-listed-miss {a listed shortfall passes} -body {
    judged {{tt XMsink1 {F, the sink's VDS} 10.0}} {celdra:sizing:opamp1:headroom:tt:XMsink1 reason}
} -result {no error}

test size-listed-stale {a listed row that holds fails so that it is removed} -body {
    judged {} {celdra:sizing:opamp1:headroom:tt:XMsink1 reason}
} -match glob -result {*remove them from the pending list:*celdra:sizing:opamp1:headroom:tt:XMsink1*}

test size-listed-other-corner {a listed row at another corner does not excuse a miss} -body {
    judged {{tt XMsink1 {F, the sink's VDS} 10.0} {ss_hot XMsink1 {F, the sink's VDS} 10.0}} \
        {celdra:sizing:opamp1:headroom:tt:XMsink1 reason}
} -match glob -result {sizing refused:*XMsink1 at ss_hot*}

test size-listed-garbled {a headroom row without a reason fails} -body {
    set file [file join $work pending_garbled]
    set channel [open $file w]
    puts $channel "celdra:sizing:opamp1:headroom:tt:XMsink1"
    close $channel
    failure {::celdra::size::Listed $file}
} -match glob -result {*pending_garbled:1: garbled row*}

test size-listed-missing {a missing pending list fails} -body {
    failure {::celdra::size::Listed [file join $work no_pending]}
} -match glob -result {*cannot read the pending list}

puts "size: design target of the static common-mode error"

test size-target-high-inside {vf - vb plus three sigma 0.03 mV under 35 mV passes} -body {
    ::celdra::size::cmTarget 0.005 0.00999
} -result {}

test size-target-high-past {vf - vb plus three sigma 0.03 mV over 35 mV fails} -body {
    ::celdra::size::cmTarget 0.005 0.01001
} -result {vf - vb 5.00 mV with a sigma of 10.01 mV spans -25.03 to 35.03 mV at three sigma, outside the target of 35 mV either way}

test size-target-low-inside {vf - vb minus three sigma 0.03 mV above -35 mV passes} -body {
    ::celdra::size::cmTarget -0.005 0.00999
} -result {}

test size-target-low-past {vf - vb minus three sigma 0.03 mV under -35 mV fails} -body {
    ::celdra::size::cmTarget -0.005 0.01001
} -result {vf - vb -5.00 mV with a sigma of 10.01 mV spans -35.03 to 25.03 mV at three sigma, outside the target of 35 mV either way}

test size-target-mean {a mean past the target fails with no spread} -body {
    ::celdra::size::cmTarget -0.0636 0.0
} -match glob -result {vf - vb -63.60 mV with a sigma of 0.00 mV spans -63.60 to -63.60 mV*}

test size-target-garbled {a mean or sigma that is not a number, or a negative sigma, fails} -body {
    list [failure {::celdra::size::cmTarget low 0.01}] [failure {::celdra::size::cmTarget 0.0 NaN}] \
        [failure {::celdra::size::cmTarget 0.0 -0.001}]
} -result {{vf - vb is 'low', which is not a number} {sigma is 'NaN', which is not a number} {sigma -0.001 is negative}}

# Judge target misses against a pending list
proc targetJudged {targets listed} {
    failure {::celdra::size::Judge {} {} $listed 0 {} $targets}
}

test size-target-unlisted {an unlisted target miss stops the tool and names the corner} -body {
    targetJudged {{tt cm_static {vf - vb spans -47.31 to 24.37 mV}}} {}
} -result "sizing refused:\n  target cm_static at tt: vf - vb spans -47.31 to 24.37 mV\nnothing written"

test size-target-listed {a listed target miss passes} -body {
    targetJudged {{tt cm_static {vf - vb spans -47.31 to 24.37 mV}}} {celdra:sizing:opamp1:target:tt:cm_static reason}
} -result {no error}

test size-target-other-corner {a target row of another corner does not excuse a miss, and goes stale} -body {
    targetJudged {{ss_hot cm_static {vf - vb spans -48.0 to 23.0 mV}}} {celdra:sizing:opamp1:target:tt:cm_static reason}
} -result "sizing refused:\n  target cm_static at ss_hot: vf - vb spans -48.0 to 23.0 mV\nlisted rows that now hold, remove them from the pending list:\n  celdra:sizing:opamp1:target:tt:cm_static\nnothing written"

test size-target-stale {a listed target row that now holds stops the tool} -body {
    targetJudged {} {celdra:sizing:opamp1:target:tt:cm_static reason}
} -result "listed rows that now hold, remove them from the pending list:\n  celdra:sizing:opamp1:target:tt:cm_static\nnothing written"

test size-target-read {a target row is read with its reason} -body {
    ::celdra::size::Listed [file join $cases pending_target]
} -result {celdra:sizing:opamp1:target:ff_hot_low:cm_static {vf - vb spans -96.4 to -30.7 mV at three sigma, a test row}}

test size-target-no-reason {a target row without a reason fails} -body {
    failure {::celdra::size::Listed [file join $cases pending_target_bare]}
} -match glob -result {*pending_target_bare:2: garbled row: celdra:sizing:opamp1:target:tt:cm_static}

test size-target-unknown {a target row of an unknown target fails} -body {
    failure {::celdra::size::Listed [file join $cases pending_target_unknown]}
} -match glob -result {*pending_target_unknown:2: garbled row: celdra:sizing:opamp1:target:tt:cm_dynamic *}

puts "size: bad intents write nothing"

# Run the tool on one intent and report its error and whether it wrote
proc sizeWith {name text} {
    set intent [file join $::work $name.tcl]
    if {$text ne ""} {
        set channel [open $intent w]
        puts -nonewline $channel $text
        close $channel
    }
    set out [file join $::work out_$name]
    set message [failure {::celdra::size::run -intent $intent -out $out -progress 0}]
    list $message [empty $out]
}

# The committed intent with one line replaced
proc edited {pattern replacement} {
    set channel [open [file join $::root designs opamp1 intent.tcl] r]
    set text [read $channel]
    close $channel
    set count [regsub -line $pattern $text $replacement text]
    if {$count != 1} {
        error "pattern $pattern matched $count lines"
    }
    return $text
}

test size-intent-missing {a missing intent file fails and writes nothing} -body {
    sizeWith missing ""
} -match glob -result {{*missing.tcl: cannot read the design intent} 1}

test size-intent-garbled {an intent that is not Tcl fails and writes nothing} -body {
    sizeWith garbled [edited {^group outn .*$} "group outn -gmid \{14.56 -l 1u"]
} -match glob -result {{*garbled.tcl*} 1}

test size-intent-not-number {a gm/ID that is not a number fails and writes nothing} -body {
    sizeWith letters [edited {^group outn .*$} "group outn -gmid fourteen -l 1u"]
} -match glob -result {{*letters.tcl:*group outn -gmid: 'fourteen' is not a number} 1}

test size-intent-unknown-group {an unknown device group fails and writes nothing} -body {
    sizeWith unknown [edited {^group outn .*$} "group outx -gmid 14.56 -l 1u"]
} -match glob -result {{*unknown.tcl:*unknown device group outx (known: *} 1}

test size-intent-missing-group {an intent without a group fails and writes nothing} -body {
    sizeWith nogroup [edited {^group outn .*$} ""]
} -match glob -result {{*nogroup.tcl: the intent gives no outn} 1}

test size-intent-gmid-high {a gm/ID above the tables fails and writes nothing} -body {
    sizeWith gmid_high [edited {^group outn .*$} "group outn -gmid 40 -l 1u"]
} -match glob -result {{group outn: gm/ID 40* is above the table's largest*} 1}

test size-intent-gmid-low {a gm/ID below the tables fails and writes nothing} -body {
    sizeWith gmid_low [edited {^group outn .*$} "group outn -gmid 0.5 -l 1u"]
} -match glob -result {{group outn: gm/ID 0.5 is below the table's least*} 1}

test size-intent-length {an L outside the tables fails and writes nothing} -body {
    sizeWith length [edited {^group outn .*$} "group outn -gmid 14.56 -l 20u"]
} -match glob -result {{group outn: L 20 um lies outside the tables' 0.13 to 10 um} 1}

test size-intent-units {a mirror current that is no whole number of units fails} -body {
    sizeWith units [edited {^current sink .*$} "current sink 3.6u"]
} -match glob -result {{XMsink1 carries 3.6 uA, which is no whole number of 0.25 uA units} 1}

test size-intent-long-one {a long factor of 1 fails} -body {
    sizeWith long_one [edited {^group nmirror .*$} "group nmirror -gmid 18.207 -l 4u -long {XMrefn 1}"]
} -match glob -result {{*long_one.tcl:*group nmirror -long: factor '1' of XMrefn is not a whole number of at least 2} 1}

test size-intent-long-fraction {a long factor that is no whole number fails} -body {
    sizeWith long_fraction [edited {^group nmirror .*$} "group nmirror -gmid 18.207 -l 4u -long {XMrefn 2.5}"]
} -match glob -result {{*long_fraction.tcl:*factor '2.5' of XMrefn is not a whole number of at least 2} 1}

test size-intent-long-stranger {a long device of another family fails} -body {
    sizeWith long_stranger [edited {^group nmirror .*$} "group nmirror -gmid 18.207 -l 4u -long {XMsrc1 2}"]
} -match glob -result {{*long_stranger.tcl:*group nmirror -long: XMsrc1 is no device of the family (devices: XMrefn, XMsink1, *} 1}

test size-intent-long-odd {a long list without its factor fails} -body {
    sizeWith long_odd [edited {^group nmirror .*$} "group nmirror -gmid 18.207 -l 4u -long XMrefn"]
} -match glob -result {{*long_odd.tcl:*group nmirror -long: 'XMrefn' is not a list of device and factor pairs} 1}

test size-intent-long-twice {a long device given twice fails} -body {
    sizeWith long_twice [edited {^group nmirror .*$} "group nmirror -gmid 18.207 -l 4u -long {XMrefn 2 XMrefn 2}"]
} -match glob -result {{*long_twice.tcl:*group nmirror -long: XMrefn is given twice} 1}

test size-intent-long-length {a long device past the tables' longest L fails and writes nothing} -body {
    sizeWith long_length [edited {^group nmirror .*$} "group nmirror -gmid 18.207 -l 4u -long {XMrefn 3}"]
} -match glob -result {{group nmirror: L 12 um lies outside the tables' 0.13 to 10 um} 1}

puts "size: long mirror devices and the divider on vf"

# Committed intent, and the sizes it gives at tt
proc committedIntent {{text ""}} {
    set file [file join $::root designs opamp1 intent.tcl]
    if {$text ne ""} {
        set file [file join $::work edited_intent.tcl]
        set channel [open $file w]
        puts -nonewline $channel $text
        close $channel
    }
    set intent [::celdra::size::intent $file]
    dict replace $intent currents [::celdra::size::Currents $intent]
}
set fullCorners [::celdra::corners::read [file join $root signoff opamp1.limits.toml]]

test size-long-drawn {XMrefn is drawn at twice the unit's L with twice its fingers} -body {
    set device [dict get $sized XMrefn]
    set unit [dict get $sized XMsink1]
    list [expr {[dict get $device l] / [dict get $unit l]}] [dict get $device ng] \
        [expr {[dict get $unit w] / [dict get $unit ng] < [dict get $device w] / [dict get $device ng]}]
} -result {2.0 2 0}

test size-long-density {at the unit's gate voltage the long XMrefn carries one unit within 1 %} -body {
    set unit [dict get $sized XMsink1]
    set device [dict get $sized XMrefn]
    set finger [expr {[dict get $unit w] / [dict get $unit ng]}]
    set vgs [::celdra::tables::lookup sg13_lv_nmos tt [dict get $unit l] 0.27 0 id_w [expr {0.25e-6 / $finger}] vgs "" $finger]
    set longFinger [expr {[dict get $device w] / [dict get $device ng]}]
    set current [expr {[::celdra::tables::lookup sg13_lv_nmos tt [dict get $device l] $vgs 0 vgs $vgs id_w "" $longFinger] * [dict get $device w]}]
    expr {abs($current / 0.25e-6 - 1.0) <= 0.01 ? "ok" : "$current A"}
} -result ok

test size-mirror-ratio {on the kit's tables at tt the 14 fingers of a sink carry 14 units of 0.25 uA within 5 %, with XMrefn drawn long} -body {
    set ::celdra::size::Intent [committedIntent]
    set solved [::celdra::size::solve $sized $fullCorners tt 1.2]
    set units [expr {[dict get $solved figures sink] / 0.25e-6}]
    expr {abs($units / 14.0 - 1.0) <= 0.05 ? "ok" : "$units units"}
} -result ok

test size-cvf-halves {the divider on vf is drawn as two halves from vf to vss} -body {
    set sides [lmap name {XCvf1 XCvf2} {dict get $sized $name w}]
    list [dict get $sized XCvf1 nets] [dict get $sized XCvf2 nets] \
        [expr {[lindex $sides 0] == [lindex $sides 1] && [lindex $sides 0] == [::celdra::size::CapSide 150e-15]}]
} -result {{vf vss} {vf vss} 1}

test size-cvf-ground {the model puts the divider from vf to ground} -body {
    set ::celdra::size::Intent [committedIntent]
    set state [::celdra::size::solve $sized $fullCorners tt 1.2]
    set cell [::celdra::size::cellCircuit $state [dict get $fullCorners tt]]
    lmap element [dict get $cell elements] {
        expr {[string match XCvf* [lindex $element 1]] ? [lrange $element 0 3] : [continue]}
    }
} -result {{C XCvf1 vf 0} {C XCvf2 vf 0}}

test size-cvf-absent {an intent without cvf draws no divider, and its netlist reads back} -body {
    set intent [committedIntent [edited {^capacitor cvf .*$} ""]]
    set ::celdra::size::Intent $intent
    set devices [::celdra::size::devices $intent $fullCorners]
    set file [file join $work no_cvf.spice]
    set channel [open $file w]
    puts -nonewline $channel [::celdra::size::netlist $devices [file join $work no_cvf.tcl]]
    close $channel
    set read [::celdra::size::readNetlist $file]
    list [dict exists $devices XCvf1] [dict exists $read XCvf1] [expr {[dict size $read] == [dict size $devices]}] \
        [regexp {XCvf} [::celdra::compare::Contents $file]]
} -result {0 0 1 0}

puts "size: committed predictions against ngspice .op at every corner"

# Read the committed predictions: figure -> {corner value}
proc predictions {file} {
    set channel [open $file r]
    gets $channel
    set names [lrange [split [gets $channel] \t] 2 end]
    set result [dict create]
    while {[gets $channel line] >= 0} {
        set fields [split $line \t]
        foreach corner $names value [lrange $fields 2 end] {
            dict set result [lindex $fields 0] $corner $value
        }
    }
    close $channel
    return $result
}
set predicted [predictions [file join $root designs opamp1 predicted.tsv]]
set corners [::celdra::corners::read [file join $root signoff opamp1.limits.toml]]

# Run each corner at its own supply, and each transistor corner again at 1.2 V
set settings [dict create]
dict for {corner setting} $corners {
    dict set settings $corner $setting
    if {[dict get $setting vdd] != 1.2 && $corner in [::celdra::corners::transistor $corners]} {
        dict set settings ${corner}_1v2 [dict replace $setting vdd 1.2]
    }
}
set simulated [::celdra::opcheck::run $netlist $settings [file join $work opcheck] 2]

# Compare one figure within a relative tolerance
proc relative {figure corner simulated tolerance} {
    set value [dict get $::predicted $figure $corner]
    set error [expr {($value - $simulated) / $simulated}]
    if {abs($error) <= $tolerance} {
        return ok
    }
    format "%s %.4g predicted, %.4g simulated, %+.1f %%" $figure $value $simulated [expr {100 * $error}]
}

dict for {corner setting} $corners {
    set result [dict get $simulated $corner]
    set table [::celdra::corners::tableCorner $corners $corner]

    test size-ngspice-iq-$corner "Iq within 10 % of ngspice at $corner" -body {
        relative iq_ua $corner [expr {1e6 * abs([dict get $result devices XMoutp1 ids])}] 0.10
    } -result ok

    test size-ngspice-supply-$corner "supply current at the corner's supply within 10 % at $corner" -body {
        relative supply_vdd_ua $corner [dict get $result supply_ua] 0.10
    } -result ok

    set name [expr {[dict exists $simulated ${table}_1v2] ? "${table}_1v2" : $table}]
    test size-ngspice-supply-1v2-$corner "supply current at 1.2 V within 10 % at $corner" -body {
        relative supply_ua $corner [dict get $simulated $name supply_ua] 0.10
    } -result ok

    test size-ngspice-nodes-$corner "every node voltage within 30 mV at $corner" -body {
        set worst {}
        dict for {figure values} $predicted {
            if {![string match v_* $figure]} {
                continue
            }
            set node [string range $figure 2 end]
            set difference [expr {1e3 * ([dict get $values $corner] - [dict get $result nodes $node])}]
            if {$worst eq "" || abs($difference) > abs([lindex $worst 1])} {
                set worst [list $node $difference]
            }
        }
        if {abs([lindex $worst 1]) <= 30} {
            set worst ok
        } else {
            format "%s %+.1f mV" {*}$worst
        }
    } -result ok
}

# Each predicted miss of the specification listed in signoff/pending must begin
# with the committed prediction, so that a row's figure cannot go stale
test size-pending-figures "every celdra:sizing:opamp1:spec row of signoff/pending begins with the committed prediction" -body {
    set figureOf {gbw gbw_mhz phase_margin pm_deg supply_current_mismatch supply_3sigma_ua settling settle_ns}
    set channel [open [file join $root designs opamp1 predicted.tsv] r]
    set lines [lrange [split [string trim [read $channel]] \n] 1 end]
    close $channel
    set columns [lrange [split [lindex $lines 0] \t] 2 end]
    set predicted [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [split $line \t]
        foreach corner $columns value [lrange $fields 2 end] {
            dict set predicted [lindex $fields 0] $corner $value
        }
    }
    set channel [open [file join $root signoff pending] r]
    set rows [split [read $channel] \n]
    close $channel
    set problems {}
    set count 0
    foreach line $rows {
        if {![regexp {^celdra:sizing:opamp1:spec:([^:\s]+):(\S+)\s+predicted (\S+) } $line -> corner row figure]} {
            continue
        }
        incr count
        if {![dict exists $figureOf $row] || ![dict exists $predicted [dict get $figureOf $row] $corner]} {
            lappend problems "$row at $corner has no committed prediction"
        } elseif {![string is double -strict $figure]
                || $figure != [dict get $predicted [dict get $figureOf $row] $corner]} {
            lappend problems "$row at $corner lists $figure against [dict get $predicted [dict get $figureOf $row] $corner] predicted"
        }
    }
    expr {$count > 0 ? $problems : "no sizing rows found"}
} -result {}

cleanupTests
