# Small-signal prediction tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases response]
set work [file join $root build tests response]
lappend auto_path $root
package require celdra 0.1

file delete -force $work
file mkdir $work

set pi [expr {acos(-1)}]

# Return the error message of a script, or a note that it passed
proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# Say ok when a value lies within a relative tolerance, or say how far off it is
proc agrees {expected actual tolerance} {
    if {![string is double -strict $actual]} {
        return "'$actual' is not a number"
    }
    set error [expr {($actual - $expected) / $expected}]
    if {abs($error) <= $tolerance} {
        return ok
    }
    format "%.6g against %.6g (%+.2f %%)" $actual $expected [expr {100.0 * $error}]
}

# Point the size namespace at a sized cell and a table corner
proc use {sized corner} {
    set ::celdra::size::sizes $sized
    set ::celdra::size::table $corner
}

# Committed netlist solved at tt
puts "response: solving the committed netlist at tt"
set netlist [file join $root designs opamp1 opamp1.spice]
set ::celdra::size::Intent [::celdra::size::intent [file join $root designs opamp1 intent.tcl]]
set ::celdra::size::Intent [dict replace $::celdra::size::Intent currents [::celdra::size::Currents $::celdra::size::Intent]]
set corners [::celdra::corners::read [file join $root signoff opamp1.limits.toml]]
set setting [dict get $corners tt]
set sized [::celdra::size::readNetlist $netlist]
set state [::celdra::size::solve $sized $corners tt [dict get $setting vdd]]
puts "response: small-signal figures at tt"
set figures [::celdra::size::smallSignalFigures $sized $corners tt $state]
use $sized tt
set cell [::celdra::size::cellCircuit $state $setting]

puts "response: slew and settling of a one-pole step"

# One-pole step response v(t) = height (1 - exp(-t/tau))
proc onePole {height tau dt stop} {
    set rows {}
    set count [expr {int(round($stop / $dt))}]
    for {set k 0} {$k <= $count} {incr k} {
        set t [expr {$k * $dt}]
        lappend rows [list $t [expr {$height * (1.0 - exp(-$t / $tau))}]]
    }
    return $rows
}

set height 0.3
set tau 10e-9
set band 1e-3
set rows [onePole $height $tau 0.05e-9 600e-9]
set fastest [expr {$height / $tau}]

test response-slew-half {at half the fastest slope, slewing and linear settling follow the closed form} -body {
    set rate [expr {0.5 * $fastest}]
    lassign [::celdra::size::slewSettle $rows $rate $band] size slewing linear
    list [agrees $height $size 1e-6] \
        [agrees [expr {($height - $rate * $tau) / $rate}] $slewing 0.01] \
        [agrees [expr {$tau * log($rate * $tau / ($band * $height))}] $linear 0.01]
} -result {ok ok ok}

test response-slew-below {just below the fastest slope a short slew adds to the linear settling} -body {
    set rate [expr {0.99 * $fastest}]
    lassign [::celdra::size::slewSettle $rows $rate $band] size slewing linear
    set expected [expr {($height - $rate * $tau) / $rate + $tau * log($rate * $tau / ($band * $height))}]
    list [expr {$slewing > 0.0 && $slewing < 0.5e-9}] [agrees $expected [expr {$slewing + $linear}] 0.01]
} -result {1 ok}

test response-slew-above {just above the fastest slope there is no slewing} -body {
    lassign [::celdra::size::slewSettle $rows [expr {1.01 * $fastest}] $band] size slewing linear
    list $slewing [agrees [expr {$tau * log(1.0 / $band)}] $linear 0.01]
} -result {0.0 ok}

test response-slew-fast {at twice the fastest slope the settling is tau ln(1/band)} -body {
    lassign [::celdra::size::slewSettle $rows [expr {2.0 * $fastest}] $band] size slewing linear
    list $slewing [agrees [expr {$tau * log(1.0 / $band)}] $linear 0.01]
} -result {0.0 ok}

test response-slew-falling {a falling step settles like a rising one} -body {
    set falling [lmap row $rows {list [lindex $row 0] [expr {-[lindex $row 1]}]}]
    set rate [expr {0.5 * $fastest}]
    lassign [::celdra::size::slewSettle $falling $rate $band] size slewing linear
    list [agrees $height $size 1e-6] [agrees [expr {($height - $rate * $tau) / $rate}] $slewing 0.01]
} -result {ok ok}

# A jump from 0 to 1 at a given step of a 100-step response; the step is a power of two in s
proc jumpAt {index} {
    set dt [expr {2.0 ** -30}]
    set rows {}
    for {set k 0} {$k <= 100} {incr k} {
        lappend rows [list [expr {$k * $dt}] [expr {$k >= $index ? 1.0 : 0.0}]]
    }
    return $rows
}

test response-slew-quarter-inside {a response last outside its band just before three quarters passes} -body {
    lassign [::celdra::size::slewSettle [jumpAt 75] 1e12 $band] size slewing linear
    format %.0f [expr {$linear / 2.0 ** -30}]
} -result 74

test response-slew-quarter-past {a response last outside its band at three quarters fails} -body {
    failure {::celdra::size::slewSettle [jumpAt 76] 1e12 $band}
} -match glob -result {the step response has not settled by * ns, three quarters of its length}

test response-slew-unsettled {a slow response that has not settled fails} -body {
    failure {::celdra::size::slewSettle [onePole $height 100e-9 0.5e-9 600e-9] 1e7 $band}
} -match glob -result {the step response has not settled by 450 ns*}

test response-slew-two-points {a response of two points fails} -body {
    failure {::celdra::size::slewSettle {{0 0} {1e-9 0.3}} 1e7 $band}
} -result {a step response needs at least three points}

test response-slew-rate-zero {a slew rate of zero fails} -body {
    failure {::celdra::size::slewSettle $rows 0 $band}
} -result {slew rate 0 is not a positive number}

test response-slew-rate-word {a slew rate that is a word fails} -body {
    failure {::celdra::size::slewSettle $rows fast $band}
} -result {slew rate fast is not a positive number}

test response-slew-ends-zero {a response that ends at 0 V fails} -body {
    failure {::celdra::size::slewSettle {{0 0} {1e-9 0.1} {2e-9 0.0}} 1e7 $band}
} -match glob -result {the step response ends at 0 V}

test response-slew-garbled-row {a response with a word for a voltage fails} -body {
    failure {::celdra::size::slewSettle {{0 0} {1e-9 high} {2e-9 0.3}} 1e7 $band}
} -match regexp -result {^(?!no error$)}

puts "response: loop gain of a one-pole integrator against the hand formula"

# A two-stage op-amp with an ideal second stage: gm into X, Cc from X to the
# output, and a second stage of gain G2/go with its pole far above the sweep.
# Its gain is gm/(s Cc) above its dominant pole, so the loop of the
# integrator crosses over at beta gm/(2 pi Cc).
proc tinyCell {gm cc cin} {
    set g2 10e-3
    set go 1e-6
    set gx 1e-6
    set elements {}
    foreach {gate x out} {gatep xp outp gaten xn outn} {
        lappend elements [list C $gate.cin $gate 0 $cin] [list T $x.gm $x 0 $gate 0 $gm] [list G $x.gx $x 0 $gx] \
            [list C $x.cc $x $out $cc] [list T $out.gm $out 0 $x 0 $g2] [list G $out.go $out 0 $go]
    }
    dict create nodes {gatep gaten xp xn outp outn} elements $elements params {}
}

# Crossover in Hz, phase margin and DC loop gain in dB of the tiny integrator
proc tinyLoop {gm cc cin} {
    set frequencies [::celdra::linear::decades 1.0 10e9 20]
    set response [::celdra::size::loopResponse [::celdra::size::integratorLoop [tinyCell $gm $cc $cin]] \
        $frequencies {inp inn} {gatep gaten}]
    set readout [::celdra::linear::readout $response]
    list [dict get $readout ugf_hz] [dict get $readout pm_deg] [dict get $readout dc_gain_db]
}

set tinyGm 50e-6
set tinyCc 1e-12

test response-loop-tiny-no-cin {with no gate capacitance the crossover is beta gm/(2 pi Cc), beta = CI/(CI + CS)} -body {
    lassign [tinyLoop $tinyGm $tinyCc 0.0] ugf pm dc
    set beta [expr {8.0 / 9.0}]
    list [agrees [expr {$beta * $tinyGm / (2.0 * $pi * $tinyCc)}] $ugf 0.005] [expr {abs($pm - 90.0) < 1.0}] \
        [agrees [expr {$beta * ($tinyGm / 1e-6) * (10e-3 / 1e-6)}] [expr {10.0 ** ($dc / 20.0)}] 0.005]
} -result {ok 1 ok}

test response-loop-tiny-cin {with 120 fF at each gate the crossover is beta gm/(2 pi Cc), beta = CI/(CI + CS + Cin), within Cin/(CI + CS)} -body {
    set cin 120e-15
    lassign [tinyLoop $tinyGm $tinyCc $cin] ugf pm dc
    set beta [expr {8e-12 / (9e-12 + $cin)}]
    agrees [expr {$beta * $tinyGm / (2.0 * $pi * $tinyCc)}] $ugf [expr {$cin / 9e-12 + 0.005}]
} -result ok

test response-loop-tiny-twice-gm {twice the gm misses the hand formula of the first gm, by a factor of 2} -body {
    lassign [tinyLoop [expr {2.0 * $tinyGm}] $tinyCc 0.0] ugf
    set expected [expr {8.0 / 9.0 * $tinyGm / (2.0 * $pi * $tinyCc)}]
    list [string match "* against *" [agrees $expected $ugf 0.10]] [format %.2f [expr {$ugf / $expected}]]
} -result {1 2.00}

test response-loop-no-gate {a cell whose gates are not on gatep and gaten fails} -body {
    set tiny [tinyCell $tinyGm $tinyCc 0.0]
    dict set tiny nodes {gp gaten xp xn outp outn}
    failure {::celdra::size::integratorLoop $tiny}
} -result {the cell has no gate on gatep, so the loop of the first integrator is not broken}

puts "response: Miller zero against a nodal solution"

# Output node driven by gm from X and Y, which move together, with the split Miller branches to the output
proc millerCircuit {gmp gmn cc rz} {
    dict create nodes {x y out cx cy} elements [list \
        [list V vx x 0 1.0] [list V vy y 0 1.0] [list V vout out 0 0.0] \
        [list T gmp out 0 x 0 $gmp] [list T gmn out 0 y 0 $gmn] \
        [list C cload out 0 1e-12] [list G gload out 0 1e-6] \
        [list C ccx out cx [expr {$cc / 2.0}]] [list G rzx cx x [expr {1.0 / $rz}]] \
        [list C ccy out cy [expr {$cc / 2.0}]] [list G rzy cy y [expr {1.0 / $rz}]]]
}

# Current into the shorted output at a real frequency s, over its value at DC
proc shortCurrent {circuit s} {
    set stamped [::celdra::linear::stamp $circuit]
    set zero [lrepeat [dict get $stamped size] [lrepeat [dict get $stamped size] 0.0]]
    set branch [expr {[llength [dict get $circuit nodes]] + 2}]
    set result {}
    foreach sigma [list 0.0 $s] {
        set A [lmap rowG [dict get $stamped G] rowC [dict get $stamped C] {
            lmap g $rowG c $rowC {expr {$g + $sigma * $c}}
        }]
        lassign [lindex [::celdra::linear::complexSolve $A $zero [list [dict get $stamped b]]] 0] xr xi
        lappend result [expr {hypot([lindex $xr $branch], [lindex $xi $branch])}]
    }
    expr {[lindex $result 1] / [lindex $result 0]}
}

# A cell of the two output devices and the Miller branches alone
proc millerCell {gmp gmn cc rz} {
    dict create params [dict create XMoutp1 [dict create gm $gmp] XMoutn1 [dict create gm $gmn] \
        XCcx1 [dict create c [expr {$cc / 2.0}]] XCcy1 [dict create c [expr {$cc / 2.0}]] XRzx1 [dict create r $rz]] \
        elements [list [list C XCcx1 cx1 outp [expr {$cc / 2.0}]] [list C XCcy1 cy1 outp [expr {$cc / 2.0}]]]
}

set gmp 100e-6
set gmn 46e-6
set cc 735e-15
set rz 90e3

test response-zero-nodal {the output current vanishes at the zero that poles gives} -body {
    set zero [dict get [::celdra::size::poles [millerCell $gmp $gmn $cc $rz] 1e-12] zero]
    expr {[shortCurrent [millerCircuit $gmp $gmn $cc $rz] [expr {-2.0 * $pi * $zero}]] < 1e-9}
} -result 1

test response-zero-whole-rz {the output current does not vanish at the zero taken with Rz for Rz/2} -body {
    set wrong [expr {1.0 / (2.0 * $pi * $cc * ($rz - 1.0 / ($gmp + $gmn)))}]
    expr {[shortCurrent [millerCircuit $gmp $gmn $cc $rz] [expr {-2.0 * $pi * $wrong}]] > 0.1}
} -result 1

test response-zero-right-half {with Rz/2 under 1/gm2 the zero is negative and still a zero} -body {
    set zero [dict get [::celdra::size::poles [millerCell $gmp $gmn $cc 10e3] 1e-12] zero]
    list [expr {$zero < 0}] [expr {[shortCurrent [millerCircuit $gmp $gmn $cc 10e3] [expr {-2.0 * $pi * $zero}]] < 1e-9}]
} -result {1 1}

puts "response: output pole and zero of a cell written out here"

# Which capacitors count: C1 at X and Y, C2 at the output, Cc across X or Y and the output
set synthetic {
    params {
        XMoutp1 {gm 100e-6} XMoutn1 {gm 50e-6}
        XCcx1 {c 300e-15} XCcy1 {c 400e-15} XRzx1 {r 60e3}
    }
    elements {
        {C XCcx1 cx1 outp 300e-15}
        {C XCcy1 cy1 outp 400e-15}
        {C XMoutp1.cgs x1 0 40e-15}
        {C XMoutn1.cgs 0 y1 20e-15}
        {C XMoutp1.cgd x1 outp 3e-15}
        {C XMoutn1.cgd outp y1 2e-15}
        {C XMoutp1.cdb outp 0 30e-15}
        {C XCfix1 vf outp 100e-15}
        {C XMabp1.cdb y1 x1 9e-15}
        {C XRzx1.from cx1 0 8e-15}
        {C XRzx1.to x1 0 8e-15}
        {C stray cx1 outp 5e-15}
        {C XMoutp2.cdb outn 0 30e-15}
        {G XMoutp1.gds outp 0 1e-6}
        {T XMoutp1.gm outp 0 x1 0 100e-6}
    }
}
set found [::celdra::size::poles $synthetic 1e-12]
set c1 68e-15
set c2 1.13e-12
set ccAll 705e-15

test response-poles-c1 {C1 takes the capacitors from X or Y to ground, in either order} -body {
    agrees $c1 [dict get $found c1] 1e-9
} -result ok

test response-poles-c2 {C2 takes the load and the capacitors at the output, not those to cx1 or the other output} -body {
    agrees $c2 [dict get $found c2] 1e-9
} -result ok

test response-poles-cc {Cc takes both branches and the gate-drain capacitors of the output pair} -body {
    agrees $ccAll [dict get $found cc] 1e-9
} -result ok

test response-poles-p2 {the output pole is gm2 Cc / (2 pi (C1 C2 + Cc (C1 + C2)))} -body {
    agrees [expr {150e-6 * $ccAll / (2.0 * $pi * ($c1 * $c2 + $ccAll * ($c1 + $c2)))}] [dict get $found p2] 1e-9
} -result ok

test response-poles-zero {the zero is 1/(2 pi Cc (Rz/2 - 1/gm2))} -body {
    agrees [expr {1.0 / (2.0 * $pi * $ccAll * (30e3 - 1.0 / 150e-6))}] [dict get $found zero] 1e-9
} -result ok

test response-poles-missing {a cell without the Miller resistor fails} -body {
    failure {::celdra::size::poles [dict remove $synthetic elements] 1e-12}
} -match regexp -result {^(?!no error$)}

puts "response: predicted rows against the limits"

set limits [file join $cases limits.toml]

# Results of one corner that pass every row, with the given paths changed
proc result {args} {
    set result {
        small {dc_gain_db 80.0 gbw 30e6 pm_deg 70.0 settle 100e-9 settle_fall 100e-9 noise 15e-6}
        state {nodes {vdd 1.2} figures {supply 18e-6}}
        nominal {figures {supply 17e-6}}
        supply_sigma 0.5e-6
        offset_sigma 1e-3
    }
    foreach {path value} $args {
        dict set result {*}$path $value
    }
    return $result
}

# Misses of predictedSpec, or its error message
proc judged {file args} {
    catch {::celdra::size::predictedSpec $file [dict create {*}$args]} outcome
    return $outcome
}

test response-spec-pass {a corner inside every row misses nothing} -body {
    judged $limits tt [result]
} -result {}

test response-gain-inside {70.01 dB of DC gain passes} -body {
    judged $limits tt [result {small dc_gain_db} 70.01]
} -result {}

test response-gain-past {69.99 dB of DC gain misses} -body {
    judged $limits tt [result {small dc_gain_db} 69.99]
} -result {{tt dc_gain {predicted 69.99 dB against at least 70}}}

test response-gbw-inside {20.01 MHz passes} -body {
    judged $limits tt [result {small gbw} 20.01e6]
} -result {}

test response-gbw-past {19.99 MHz misses} -body {
    judged $limits tt [result {small gbw} 19.99e6]
} -result {{tt gbw {predicted 19.99 MHz against at least 20}}}

test response-pm-inside {55.01 degrees of phase margin passes} -body {
    judged $limits tt [result {small pm_deg} 55.01]
} -result {}

test response-pm-past {54.99 degrees of phase margin misses} -body {
    judged $limits tt [result {small pm_deg} 54.99]
} -result {{tt phase_margin {predicted 54.99 deg against at least 55}}}

test response-supply-inside {19.99 uA at 1.2 V passes, whatever the corner's own supply draws} -body {
    judged $limits tt [result {nominal figures supply} 19.99e-6 {state figures supply} 25e-6 supply_sigma 0.0]
} -result {}

test response-supply-past {20.01 uA at 1.2 V misses, however little the corner's own supply draws} -body {
    judged $limits tt [result {nominal figures supply} 20.01e-6 {state figures supply} 15e-6 supply_sigma 0.0]
} -result {{tt supply_current {predicted 20.01 uA against at most 20}} {tt supply_current_mismatch {predicted 20.01 uA against at most 20}}}

test response-mismatch-inside {a mean plus three sigma of 19.99 uA passes} -body {
    judged $limits tt [result {nominal figures supply} 17e-6 supply_sigma [expr {2.99e-6 / 3.0}]]
} -result {}

test response-mismatch-past {a mean plus three sigma of 20.01 uA misses} -body {
    judged $limits tt [result {nominal figures supply} 17e-6 supply_sigma [expr {3.01e-6 / 3.0}]]
} -result {{tt supply_current_mismatch {predicted 20.01 uA against at most 20}}}

test response-offset-inside {a three-sigma offset of 5.97 mV passes} -body {
    judged $limits tt [result offset_sigma 1.99e-3]
} -result {}

test response-offset-past {a three-sigma offset of 6.03 mV misses at both ends} -body {
    judged $limits tt [result offset_sigma 2.01e-3]
} -result {{tt offset {predicted -6.03 mV against at least -6}} {tt offset {predicted 6.03 mV against at most 6}}}

test response-settle-inside {155.9 ns of settling passes} -body {
    judged $limits tt [result {small settle} 155.9e-9]
} -result {}

test response-settle-past {156.1 ns of settling misses} -body {
    judged $limits tt [result {small settle} 156.1e-9]
} -result {{tt settling {predicted 156.1 ns against at most 156}}}

test response-settle-fall-past {a falling step 156.1 ns long misses, however fast the rising step} -body {
    judged $limits tt [result {small settle} 100e-9 {small settle_fall} 156.1e-9]
} -result {{tt settling {predicted 156.1 ns against at most 156}}}

test response-settle-worst-rising {of a slow rising and a quick falling step the rising one is judged} -body {
    judged $limits tt [result {small settle} 157e-9 {small settle_fall} 150e-9]
} -result {{tt settling {predicted 157 ns against at most 156}}}

test response-settle-worst-falling {of a quick rising and a slow falling step the falling one is judged} -body {
    judged $limits tt [result {small settle} 150e-9 {small settle_fall} 157e-9]
} -result {{tt settling {predicted 157 ns against at most 156}}}

test response-settle-both-inside {both steps inside the row pass} -body {
    judged $limits tt [result {small settle} 155.9e-9 {small settle_fall} 155.8e-9]
} -result {}

test response-settle-fall-missing {a prediction without the falling step fails} -body {
    set small [dict remove [dict get [result] small] settle_fall]
    judged $limits tt [result small $small]
} -result {row settling: no predicted settle_fall to judge}

test response-settle-fall-garbled {a falling step that is not a number fails} -body {
    judged $limits tt [result {small settle_fall} 1.5.6e-7]
} -result {row settling: no predicted settle_fall to judge}

test response-noise-stretch {the stretch row input_noise is never judged} -body {
    judged $limits tt [result {small noise} 1e-3]
} -result {}

test response-noise-absent {a missing noise figure does not matter, since its row is a stretch} -body {
    set small [dict remove [dict get [result] small] noise]
    judged $limits tt [result small $small]
} -result {}

test response-worst-first {of two corners the one that misses is named, it first} -body {
    judged $limits ss_hot [result {small dc_gain_db} 69.99] tt [result]
} -result {{ss_hot dc_gain {predicted 69.99 dB against at least 70}}}

test response-worst-second {of two corners the one that misses is named, it second} -body {
    judged $limits tt [result] ss_hot [result {small dc_gain_db} 69.99]
} -result {{ss_hot dc_gain {predicted 69.99 dB against at least 70}}}

test response-spec-unpredicted {a binding row whose figure the tool does not predict fails} -body {
    judged [file join $cases limits_unpredicted.toml] tt [result]
} -match glob -result {*limits_unpredicted.toml: the tool predicts no figure for the binding row sqnr (loop.sqnr_db)}

test response-spec-statistic {a sampled supply row with a statistic other than 3sigma fails} -body {
    judged [file join $cases limits_statistic.toml] tt [result]
} -result {row supply_current_mismatch: the tool predicts the 3sigma statistic only, not 'mean'}

test response-spec-supply-vdd {a supply row at a supply the tool does not predict fails} -body {
    judged [file join $cases limits_supply_vdd.toml] tt [result]
} -match glob -result {*supply_current*1.08*}

test response-spec-limit-text {a limit written as text fails rather than passing 1000 ns} -body {
    judged [file join $cases limits_limit_text.toml] tt [result {small settle} 1000e-9]
} -match glob -result {*settling*156 ns*}

test response-spec-no-rows {a limits file without rows fails} -body {
    judged [file join $cases limits_no_spec.toml] tt [result]
} -match glob -result {*limits_no_spec.toml: no \[\[spec\]\] rows}

test response-spec-missing {a missing limits file fails} -body {
    judged [file join $cases no_limits.toml] tt [result]
} -match glob -result {*no_limits.toml: cannot read the file}

puts "response: settling against the single-pole hand calculation and the 156 ns row"

# Slewing plus linear settling of a single pole in closed form, in s
proc handSettle {size rate tau band} {
    expr {($size - $rate * $tau) / $rate + $tau * log($rate * $tau / ($band * $size))}
}

# Slew rate below size/tau at which the hand result is the given time, by bisection
proc rateFor {target size tau band} {
    set low [expr {0.05 * $size / $tau}]
    set high [expr {$size / $tau}]
    if {[handSettle $size $low $tau $band] < $target || [handSettle $size $high $tau $band] > $target} {
        error "no slew rate under size/tau gives [expr {$target * 1e9}] ns"
    }
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[handSettle $size $middle $tau $band] > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {0.5 * ($low + $high)}
}

# The tool's settling of a 0.3 V single pole of 15 ns at the rate that gives
# the target in closed form, judged against the rows. The tool must lie within
# 0.25 ns of the hand result, so a target 1 ns from the row is judged on its
# own side of it.
set handTau 15e-9
set handRows [onePole $height $handTau 0.05e-9 600e-9]
proc handJudged {target} {
    set rate [rateFor $target $::height $::handTau $::band]
    set hand [handSettle $::height $rate $::handTau $::band]
    lassign [::celdra::size::slewSettle $::handRows $rate $::band] size slewing linear
    set settle [expr {$slewing + $linear}]
    puts [format "response: %.3f V/us, hand %.3f ns, tool %.3f ns (slewing %.3f ns, linear %.3f ns)" \
        [expr {$rate / 1e6}] [expr {$hand * 1e9}] [expr {$settle * 1e9}] [expr {$slewing * 1e9}] [expr {$linear * 1e9}]]
    if {$slewing <= 0.0} {
        return "no slewing at [expr {$rate / 1e6}] V/us"
    }
    if {abs($settle - $hand) > 0.25e-9} {
        return [format "tool %.3f ns against hand %.3f ns" [expr {$settle * 1e9}] [expr {$hand * 1e9}]]
    }
    list [format %.4g [expr {$settle * 1e9}]] [judged $::limits tt [result {small settle} $settle {small settle_fall} $settle]]
}

test response-hand-settle {at one point the tool gives (V - SR tau)/SR + tau ln(SR tau/(0.001 V)) within 0.1 %, its slewing within 1 %} -body {
    set rate 8e6
    lassign [::celdra::size::slewSettle $handRows $rate $band] size slewing linear
    set hand [handSettle $height $rate $handTau $band]
    list [agrees [expr {($height - $rate * $handTau) / $rate}] $slewing 0.01] [agrees $hand [expr {$slewing + $linear}] 1e-3]
} -result {ok ok}

test response-hand-past {a hand result of 157 ns, 1 ns past the settling row, is judged a miss} -body {
    lassign [handJudged 157e-9] settle missed
    expr {$missed eq [list [list tt settling "predicted $settle ns against at most 156"]] ? "miss" : "$settle ns: $missed"}
} -result miss

test response-hand-inside {a hand result of 155 ns, 1 ns inside the settling row, passes} -body {
    lassign [handJudged 155e-9] settle missed
    expr {$missed eq "" && $settle < 156 ? "pass" : "$settle ns: $missed"}
} -result pass

puts "response: input-pair noise against its closed form at tt"

# The pair's drain noise refers to the input through its own gm, both devices alike
set input [::celdra::size::smallSignal XMin1 [dict get $state op XMin1]]
set pairPower [expr {2.0 * ([dict get $input sid] * 9900.0 + [dict get $input sfl] * log(100.0)) / [dict get $input gm] ** 2}]
set totalPower [expr {[dict get $figures noise] ** 2}]
set pairShare [expr {[dict get $figures noise_shares XMin1] + [dict get $figures noise_shares XMin2]}]

test response-noise-pair {the input pair's share is 2 (sid 9900 + sfl ln 100) / gm^2 of the noise power} -body {
    agrees [expr {$pairPower / $totalPower}] $pairShare 0.03
} -result ok

test response-noise-pair-half {the share of one device alone misses the comparison by a factor of 2} -body {
    agrees [expr {0.5 * $pairPower / $totalPower}] $pairShare 0.03
} -match glob -result {* (+*)}

puts "response: benches of the model at tt"

test response-gain-stages {the open-loop DC gain is gain1_db + gain2_db, each read from the bench} -body {
    set stamped [::celdra::linear::stamp [::celdra::size::openLoop $cell 1e-12]]
    lassign [lindex [::celdra::linear::solveAt $stamped 1.0] 0] xr xi
    lassign [::celdra::linear::difference $stamped $xr $xi outp outn] re im
    set out [expr {20.0 * log10(hypot($re, $im))}]
    lassign [::celdra::linear::difference $stamped $xr $xi y1 y2] re im
    set first [expr {20.0 * log10(hypot($re, $im))}]
    list [agrees $out [dict get $figures dc_gain_db] 1e-9] \
        [agrees [expr {$out - $first}] [dict get $figures gain2_db] 1e-9] \
        [agrees [dict get $figures dc_gain_db] [expr {[dict get $figures gain1_db] + [dict get $figures gain2_db]}] 1e-9]
} -result {ok ok ok}

test response-cm-sign {the common-mode loop gain is positive at 1 Hz, so the loop feeds back negatively} -body {
    use $sized tt
    set stamped [::celdra::linear::stamp [::celdra::size::commonModeLoop $state $setting]]
    lassign [lindex [::celdra::linear::solveAt $stamped 1.0] 0] xr xi
    lassign [::celdra::linear::difference $stamped $xr $xi vf] ar ai
    lassign [::celdra::linear::difference $stamped $xr $xi vfg] br bi
    set d [expr {$br * $br + $bi * $bi}]
    set re [expr {-($ar * $br + $ai * $bi) / $d}]
    set im [expr {-($ai * $br - $ar * $bi) / $d}]
    list [expr {$re > 0 && abs($im) < 0.01 * $re}] \
        [agrees [expr {20.0 * log10(hypot($re, $im))}] [dict get $figures cm_dc_gain_db] 1e-6]
} -result {1 ok}

test response-cm-margin {the common-mode loop has a phase margin read between 0 and 180 degrees} -body {
    set margin [dict get $figures cm_pm_deg]
    expr {$margin > 0 && $margin < 180 && [dict get $figures cm_gbw] > 0}
} -result 1

test response-cm-rename {renaming the gate of XMcm moves exactly that gate to vfg} -body {
    use $sized tt
    set opened [::celdra::size::cellCircuit $state $setting {XMcm vfg}]
    set changed {}
    foreach before [dict get $cell elements] after [dict get $opened elements] {
        if {$before ne $after} {
            lappend changed [lindex $after 1] [expr {[string map {vfg vf} $after] eq $before}]
        }
    }
    set touching [lmap element [dict get $opened elements] {
        expr {"vfg" in [lrange $element 2 end-1] ? [lindex $element 1] : [continue]}
    }]
    set added [lsort [dict get $opened nodes]]
    list $changed $touching [expr {$added eq [lsort [concat [dict get $cell nodes] vfg]]}]
} -result {{XMcm.gm 1 XMcm.cgs 1 XMcm.cgd 1} {XMcm.gm XMcm.cgs XMcm.cgd} 1}

test response-cm-int-elements {the common-mode loop at the integrating network frees the inputs and adds the network of the settle bench during the step} -body {
    use $sized tt
    set light [dict get [::celdra::size::commonModeLoop $state $setting] elements]
    set heavy [dict get [::celdra::size::commonModeLoop $state $setting 1] elements]
    set held [lmap element $light {expr {[lindex $element 1] in {vinp vinn} ? [continue] : $element}}]
    list [lmap element $light {expr {[lindex $element 1] in {vinp vinn} ? $element : [continue]}}] \
        [expr {[lrange $heavy 0 [expr {[llength $held] - 1}]] eq $held}] [lrange $heavy [llength $held] end]
} -result {{{V vinp inp 0 0.0} {V vinn inn 0 0.0}} 1 {{C csp inp 0 1e-12} {C csn inn 0 1e-12} {C cip inp outn 8e-12} {C cin inn outp 8e-12} {G rbp inp 0 1e-9} {G rbn inn 0 1e-9} {T gcmpa 0 inp inp 0 -5e-10} {T gcmpb 0 inp inn 0 -5e-10} {T gcmna 0 inn inp 0 -5e-10} {T gcmnb 0 inn inn 0 -5e-10}}}

# Share of the output common mode at the inputs of a common-mode loop at 1 MHz
proc inputShare {circuit} {
    set stamped [::celdra::linear::stamp $circuit]
    lassign [lindex [::celdra::linear::solveAt $stamped 1e6] 0] xr xi
    set sum {{a b} {
        lassign $a ar ai
        lassign $b br bi
        list [expr {$ar + $br}] [expr {$ai + $bi}]
    }}
    lassign [apply $sum [::celdra::linear::difference $stamped $xr $xi inp] [::celdra::linear::difference $stamped $xr $xi inn]] ir ii
    lassign [apply $sum [::celdra::linear::difference $stamped $xr $xi outp] [::celdra::linear::difference $stamped $xr $xi outn]] or oi
    expr {hypot($ir, $ii) / hypot($or, $oi)}
}

test response-cm-int-follow {at 1 MHz the free inputs follow the output common mode by CI/(CI + CS + Cin) within 2 %} -body {
    use $sized tt
    set expected [::celdra::size::inputFollow $cell]
    set share [inputShare [::celdra::size::commonModeLoop $state $setting 1]]
    puts [format "  input follow at 1 MHz %.4f, CI/(CI + CS + Cin) %.4f" $share $expected]
    agrees $expected $share 0.02
} -result ok

test response-cm-int-follow-held {with the inputs held as in the loop at 1 pF, the inputs do not follow, so the check fails} -body {
    use $sized tt
    set held [::celdra::size::Extend [::celdra::size::commonModeLoop $state $setting] {{C cip inp outn 8e-12} {C cin inn outp 8e-12}}]
    expr {[agrees [::celdra::size::inputFollow $cell] [inputShare $held] 0.02] ne "ok"}
} -result 1

test response-follow-arithmetic {the follow ratio is 8 pF over 8 pF, 1 pF and 120 fF} -body {
    format %.6f [::celdra::size::inputFollow {params {XMin1 {cgs 100e-15 cgd 20e-15}}}]
} -result [format %.6f [expr {8.0 / 9.12}]]

test response-cm-int-margin {the common-mode loop at the integrating network crosses once, with a margin between 0 and 180 degrees} -body {
    set margin [dict get $figures cm_pm_int_deg]
    list [expr {[dict get $figures cm_gbw_int] > 0}] [expr {$margin > 0 && $margin < 180}]
} -result {1 1}

test response-cm-int-inverting {the common-mode loop at the integrating network is inverting at 1 kHz, so the phase followed from 1 Hz has turned by a whole circle at the crossing that crossing reads} -body {
    use $sized tt
    set response [::celdra::size::loopResponse [::celdra::size::commonModeLoop $state $setting 1] \
        [::celdra::linear::decades 1.0 10e9 20] vf vfg]
    lassign [lindex $response 60] f re
    set followed [::celdra::linear::readout $response]
    set read [::celdra::linear::crossing $response]
    list [format %.0f $f] [expr {$re < 0}] [format %.6f [expr {[dict get $followed pm_deg] - [dict get $read pm_deg]}]] \
        [agrees [dict get $figures cm_gbw_int] [dict get $read ugf_hz] 1e-9] [agrees [dict get $figures cm_pm_int_deg] [dict get $read pm_deg] 1e-9]
} -result {1000 1 360.000000 ok ok}

test response-settle-hold {the settling of the integrator does not depend on its common-mode hold, released or at 1 mS} -body {
    use $sized tt
    set released [::celdra::size::settling $cell $state]
    set saved $::celdra::size::releasedHold
    set ::celdra::size::releasedHold 1e-3
    set strong [::celdra::size::settling $cell $state]
    set ::celdra::size::releasedHold $saved
    lmap key {settle settle_fall} {
        puts [format "  %s %.4f ns released, %.4f ns held through 1 mS" $key [expr {1e9 * [dict get $released $key]}] [expr {1e9 * [dict get $strong $key]}]]
        expr {abs([dict get $released $key] - [dict get $strong $key]) < 0.01e-9 ? "ok" : "moved"}
    }
} -result {ok ok}

test response-load-arithmetic {the integrating load is 1 pF plus 8 pF in series with 1 pF and 120 fF} -body {
    format %.6f [expr {1e12 * [::celdra::size::integratingLoad {params {XMin1 {cgs 100e-15 cgd 20e-15}}}]}]
} -result [format %.6f [expr {1.0 + 8.0 * 1.12 / 9.12}]]

test response-load-cell {the integrating load of the cell takes the gate capacitance of XMin1} -body {
    set gate [expr {[dict get $input cgs] + [dict get $input cgd]}]
    set other [expr {1e-12 + $gate}]
    agrees [expr {1e-12 + 8e-12 * $other / (8e-12 + $other)}] [dict get $figures load_int] 1e-9
} -result ok

test response-loop-rename {the loop cell moves exactly the gates of XMin1 and XMin2} -body {
    use $sized tt
    set opened [::celdra::size::loopCell $state $setting]
    set changed {}
    foreach before [dict get $cell elements] after [dict get $opened elements] {
        if {$before ne $after} {
            lappend changed [lindex $after 1] [expr {[string map {gatep inp gaten inn} $after] eq $before}]
        }
    }
    lsort -stride 2 $changed
} -result {XMin1.cgd 1 XMin1.cgs 1 XMin1.gm 1 XMin2.cgd 1 XMin2.cgs 1 XMin2.gm 1}

test response-loop-gate-elsewhere {an input pair whose gate is not on inp fails} -body {
    set moved [dict replace $sized XMin1 [dict replace [dict get $sized XMin1] nets {f1 inn tail tail}]]
    use $moved tt
    set message [failure {::celdra::size::loopCell $state $setting}]
    use $sized tt
    set message
} -result {XMin1 has its gate on 'inn', not on inp}

test response-rename-unknown {moving the gate of a device the cell does not hold fails} -body {
    use $sized tt
    failure {::celdra::size::cellCircuit $state $setting {XMnone gatep}}
} -result {cannot move the gate of XMnone, which is no transistor of the cell}

test response-loop-dc {the loop gain at 1 Hz is the open-loop gain times CI/(CI + CS) within 0.1 dB} -body {
    agrees [expr {[dict get $figures dc_gain_db] + 20.0 * log10(8.0 / 9.0)}] [dict get $figures loop_dc_gain_db] [expr {0.1 / 90.0}]
} -result ok

test response-loop-margin {the loop of the integrator crosses once, below the open-loop crossover at 1 pF, with a margin between 0 and 180 degrees} -body {
    set margin [dict get $figures loop_pm_deg]
    list [expr {[dict get $figures loop_gbw] > 0 && [dict get $figures loop_gbw] < [dict get $figures gbw]}] \
        [expr {$margin > 0 && $margin < 180}]
} -result {1 1}

# Settling with the tail and source currents changed
proc slewed {tail src} {
    set changed [dict replace $::state figures [dict replace [dict get $::state figures] tail $tail src $src]]
    ::celdra::size::settling $::cell $changed 0
}
set ccCell [expr {[dict get $cell params XCcx1 c] + [dict get $cell params XCcy1 c]}]

test response-slew-source-less {with the source under half the tail, outn falls at Isrc/Cc} -body {
    set slew [slewed 4e-6 1e-6]
    list [agrees [expr {2e-6 / $ccCell}] [dict get $slew slew_outp] 1e-9] [agrees [expr {1e-6 / $ccCell}] [dict get $slew slew_outn] 1e-9]
} -result {ok ok}

test response-slew-tail-less {with half the tail under the source, outn falls at Itail/(2 Cc)} -body {
    set slew [slewed 4e-6 3e-6]
    list [agrees [expr {2e-6 / $ccCell}] [dict get $slew slew_outp] 1e-9] [agrees [expr {2e-6 / $ccCell}] [dict get $slew slew_outn] 1e-9]
} -result {ok ok}

test response-slew-fall-source-less {on the falling step outn rises at Itail/(2 Cc) and outp falls at Isrc/Cc} -body {
    set slew [slewed 4e-6 1e-6]
    list [agrees [expr {2e-6 / $ccCell}] [dict get $slew slew_fall_outn] 1e-9] [agrees [expr {1e-6 / $ccCell}] [dict get $slew slew_fall_outp] 1e-9]
} -result {ok ok}

test response-slew-fall-tail-less {on the falling step with half the tail under the source, outp falls at Itail/(2 Cc)} -body {
    set slew [slewed 4e-6 3e-6]
    list [agrees [expr {2e-6 / $ccCell}] [dict get $slew slew_fall_outn] 1e-9] [agrees [expr {2e-6 / $ccCell}] [dict get $slew slew_fall_outp] 1e-9]
} -result {ok ok}

test response-cm-jump-transient {the common-mode jumps of the settling figures are those of the large-signal step on each edge} -body {
    set rising [::celdra::size::commonModeJump $cell $state 1]
    set falling [::celdra::size::commonModeJump $cell $state -1]
    list [agrees [dict get $rising jump] [dict get $figures cm_jump] 1e-12] \
        [agrees [dict get $falling jump] [dict get $figures cm_jump_fall] 1e-12] \
        [expr {[dict get $figures cm_jump] > 0}]
} -result {ok ok 1}

test response-cm-jump-left-out {without jumps the settling figures hold no common-mode jump, as the compensation scan takes them} -body {
    set slew [slewed 4e-6 1e-6]
    list [dict exists $slew cm_jump] [dict exists $slew cm_jump_fall] [dict exists $slew settle_fall]
} -result {0 0 1}

test response-settle-fall-linear {the falling step of the linear model settles like the rising one, and its step is the same size} -body {
    list [agrees [dict get $figures settle] [dict get $figures settle_fall] 1e-6] \
        [agrees [dict get $figures step_v] [dict get $figures step_fall_v] 1e-9]
} -result {ok ok}

puts "response: MIM and rppd values against the kit's models"

# Kit MIM: area 1.5 fF/um2 at typ scaled by corner, edge 40 aF/um, TC around 27 C; w and l in um, result in fF
proc kitMim {w l scale temp} {
    set dt [expr {$temp - 27.0}]
    expr {($scale * 1.5 * $w * $l + 0.04 * 2.0 * ($w + $l)) * (1.0 + 3.6e-6 * $dt + 2e-9 * $dt * $dt)}
}

# Kit rppd: sheet by corner over a width biased by 0.012 um, and 35e-6/w ohm at each end; w and l in um
proc kitRppd {w l sheet temp} {
    set dt [expr {$temp - 27.0}]
    expr {$sheet * $l / ($w + 0.012) * (1.0 + 170e-6 * $dt + 0.4e-6 * $dt * $dt) + 2.0 * 35.0 / $w * (1.0 - 950e-6 * $dt)}
}

proc mim {cap temp} {
    expr {1e15 * [::celdra::size::mimValue 10e-6 10e-6 [dict create cap $cap temp $temp]]}
}

proc rppd {res temp} {
    lindex [::celdra::size::rppdValue 0.5e-6 44e-6 [dict create res $res temp $temp]] 0
}

foreach {cap scale temp} {typ 1.0 27 wcs 1.1 27 bcs 0.9 27 typ 1.0 -40 typ 1.0 85 wcs 1.1 85 bcs 0.9 -40} {
    test response-mim-$cap-$temp "a 10 um square MIM at $cap and $temp C" -body {
        agrees [kitMim 10 10 $scale $temp] [mim $cap $temp] 1e-9
    } -result ok
}

foreach {res sheet temp} {typ 260 27 wcs 286 27 bcs 234 27 typ 260 -40 typ 260 85 wcs 286 85 bcs 234 -40} {
    test response-rppd-$res-$temp "an rppd of 0.5 um by 44 um at $res and $temp C" -body {
        agrees [kitRppd 0.5 44 $sheet $temp] [rppd $res $temp] 1e-9
    } -result ok
}

test response-mim-typical-value {a 10 um square MIM is 151.6 fF at typ and 27 C} -body {
    format %.3f [mim typ 27]
} -result 151.600

test response-rppd-typical-value {an rppd of 0.5 um by 44 um is 22483.75 ohm at typ and 27 C} -body {
    format %.2f [rppd typ 27]
} -result 22483.75

test response-mim-swapped {the MIM at bcs does not pass for the kit's wcs value} -body {
    agrees [kitMim 10 10 1.1 27] [mim bcs 27] 1e-3
} -match glob -result {* (-*)}

test response-mim-double-tc {the MIM at 85 C does not pass for one with twice the kit's temperature terms} -body {
    set doubled [expr {151.6 * (1.0 + 2.0 * (3.6e-6 * 58 + 2e-9 * 58 * 58))}]
    agrees $doubled [mim typ 85] 1e-5
} -match glob -result {* (-*)}

test response-rppd-swapped {the rppd at wcs does not pass for the kit's bcs value} -body {
    agrees [kitRppd 0.5 44 234 27] [rppd wcs 27] 1e-3
} -match glob -result {* (+*)}

test response-rppd-double {the rppd does not pass for twice the kit's value} -body {
    agrees [expr {2.0 * [kitRppd 0.5 44 260 27]}] [rppd typ 27] 1e-3
} -match glob -result {* (-*)}

test response-mim-unknown-corner {a MIM corner the kit does not have fails} -body {
    failure {mim slow 27}
} -match regexp -result {^(?!no error$)}

test response-rppd-missing-temp {an rppd without a temperature fails} -body {
    failure {::celdra::size::rppdValue 0.5e-6 44e-6 {res typ}}
} -match regexp -result {^(?!no error$)}

puts "response: compensation rules"

test response-compensate-rules {Cc for 25 MHz at tt and Rz with the zero on the output pole} -body {
    set intent {values {cc {gbw 25e6 corner tt} rz {zero 1.0 w 0.5e-6}}}
    if {[catch {::celdra::size::compensate $sized $intent $corners [dict create tt $state] 0} outcome]} {
        return $outcome
    }
    set drawn [lindex $outcome 0]
    set gbw [dict get [::celdra::size::openLoopReadout $drawn $corners tt $state] ugf_hz]
    set found [::celdra::size::poles [::celdra::size::cellCircuit $state $setting] 1e-12]
    list [agrees 25e6 $gbw 0.01] [agrees [dict get $found p2] [dict get $found zero] 0.02]
} -result {ok ok}

test response-compensate-high {a target above what any Cc reaches fails plainly} -body {
    failure {::celdra::size::compensate $sized {values {cc {gbw 1e9 corner tt} rz {value 89.94e3 w 0.5e-6}}} \
        $corners [dict create tt $state] 0}
} -match glob -result {capacitor cc: no Cc from 50 fF to 5.0 pF gives 1000.00 MHz at tt (at most * MHz)}

test response-compensate-low {a target below what 5 pF reaches fails plainly} -body {
    failure {::celdra::size::compensate $sized {values {cc {gbw 1e3 corner tt} rz {value 89.94e3 w 0.5e-6}}} \
        $corners [dict create tt $state] 0}
} -match glob -result {capacitor cc: no Cc from 50 fF to 5.0 pF gives 0.00 MHz at tt (* MHz at 5.0 pF)}

test response-compensate-corner {a rule at an unknown corner fails} -body {
    failure {::celdra::size::compensate $sized {values {cc {gbw 25e6 corner slow} rz {value 89.94e3 w 0.5e-6}}} \
        $corners [dict create tt $state] 0}
} -match glob -result {capacitor cc: unknown corner slow (known: tt, *)}

# The zero rule of the committed intent, one pass of it by the closed form:
# 2 (1/(2 pi Cc zero) + 1/gm2) with the zero at 0.8 of the output pole of the
# cell drawn with the given Rz
set zeroIntent {values {rz {zero 0.8 w 0.5e-6}}}
proc zeroPass {cc rz} {
    set ::celdra::size::sizes [::celdra::size::drawCompensation $::sized $cc $rz]
    set ::celdra::size::table tt
    set found [::celdra::size::poles [::celdra::size::cellCircuit $::state $::setting] 1e-12]
    set zero [expr {0.8 * [dict get $found p2]}]
    return [expr {2.0 * (1.0 / (2.0 * $::pi * [dict get $found cc] * $zero) + 1.0 / [dict get $found gm2])}]
}

test response-zero-rule-settled {at the committed Cc the zero rule returns an Rz that one more pass with its own chain drawn moves by at most 0.1 %} -body {
    set rz [::celdra::size::ZeroRule $sized $zeroIntent $corners [dict create tt $state] 367.9e-15]
    set next [zeroPass 367.9e-15 $rz]
    list [agrees $rz $next 1e-3] [agrees 111.40e3 $rz 1e-3]
} -result {ok ok}

test response-zero-rule-unsettled {a Cc of 100 fF, for which the zero rule runs away, stops it with its errorcode and the Cc} -body {
    list [catch {::celdra::size::ZeroRule $sized $zeroIntent $corners [dict create tt $state] 100e-15} message options] \
        [dict get $options -errorcode] [string match "the zero rule does not settle on an Rz for Cc 100.0 fF (last *" $message]
} -result {1 {CELDRA SIZE UNSETTLED} 1}

test response-compensated-gbw-unsettled {the Cc search takes a Cc whose zero rule does not settle as reaching no unity-gain frequency} -body {
    ::celdra::size::CompensatedGbw $sized $zeroIntent $corners [dict create tt $state] tt 100e-15 0 1
} -result 0.0

test response-compensated-gbw-settled {a Cc whose zero rule settles keeps its unity-gain frequency, above 1 MHz} -body {
    expr {[::celdra::size::CompensatedGbw $sized $zeroIntent $corners [dict create tt $state] tt 367.9e-15 0 1] > 1e6}
} -result 1

# Write the committed intent with whole lines replaced, into the work folder.
# Returns {file line}, the line of the first replacement.
proc variantIntent {name args} {
    set channel [open [file join $::root designs opamp1 intent.tcl] r]
    set lines [split [read $channel] \n]
    close $channel
    set first ""
    foreach {pattern replacement} $args {
        set found [lsearch -all -regexp $lines $pattern]
        if {[llength $found] != 1} {
            error "the committed intent has [llength $found] lines that match '$pattern'"
        }
        lset lines [lindex $found 0] $replacement
        if {$first eq ""} {
            set first [expr {[lindex $found 0] + 1}]
        }
    }
    set file [file join $::work $name.tcl]
    set channel [open $file w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    return [list $file $first]
}

test response-intent-rules {rules for Cc and Rz are read} -body {
    lassign [variantIntent rules {^capacitor cc } {capacitor cc -gbw 22meg -corner ss_hot} \
        {^resistor +rz } {resistor rz -zero 1.0 -w 0.5u}] file
    set values [dict get [::celdra::size::intent $file] values]
    list [dict get $values cc corner] [agrees 22e6 [dict get $values cc gbw] 1e-12] \
        [agrees 1.0 [dict get $values rz zero] 1e-12] [agrees 0.5e-6 [dict get $values rz w] 1e-12] \
        [dict exists $values cc value] [dict exists $values rz value]
} -result {ss_hot ok ok ok 0 0}

# Each faulty line, the message it gives and the file and line the message must name
foreach {name pattern replacement message} {
    value_and_rule {^capacitor cc } {capacitor cc 735f -gbw 22meg -corner tt} "capacitor cc has both a value and a rule"
    gbw_alone {^capacitor cc } {capacitor cc -gbw 22meg} "capacitor cc needs -gbw and -corner together"
    cfix_rule {^capacitor cfix } {capacitor cfix -gbw 22meg -corner tt} "capacitor cfix takes a value, not a rule"
    unknown_option {^resistor +rz } {resistor rz 89.94k -w 0.5u -segments 4} "resistor rz takes no option -segments"
} {
    test response-intent-[string map {_ -} $name] "the intent line '$replacement' fails with the file and line" -body {
        lassign [variantIntent $name $pattern $replacement] file line
        expr {[failure {::celdra::size::intent $file}] eq "$file:$line: $message" ? "ok" : [failure {::celdra::size::intent $file}]}
    } -result ok
}

puts "response: compensation scan"

test response-scan-figures {one Cc and one Rz at tt give the figures of smallSignalFigures} -body {
    set lines [::celdra::size::scan -cc 735f -rz 89.94k -corners tt -progress 0]
    set drawn [::celdra::size::drawCompensation $sized 735e-15 89.94e3]
    set f [::celdra::size::smallSignalFigures $drawn $corners tt $state]
    set row [list 735 89.94]
    foreach {key scale} {gbw 1e-6 pm_deg 1 gbw_int 1e-6 pm_int_deg 1 settle 1e9} {
        lappend row [format %.4g [expr {[dict get $f $key] * $scale}]]
    }
    list [llength $lines] [lindex $lines 0] [expr {[lindex $lines 1] eq [join $row \t]}]
} -result [list 2 [join {cc_ff rz_kohm tt.gbw_mhz tt.pm_deg tt.gbw_int_mhz tt.pm_int_deg tt.settle_ns} \t] 1]

test response-scan-empty {an empty -cc list fails} -body {
    failure {::celdra::size::scan -cc {} -rz 89.94k -corners tt -progress 0}
} -result {scan needs a list of values for -cc}

test response-scan-word {an Rz that is a word fails} -body {
    failure {::celdra::size::scan -cc 735f -rz large -corners tt -progress 0}
} -result {scan -rz: 'large' is not a number}

test response-scan-corner {an unknown corner fails} -body {
    failure {::celdra::size::scan -cc 735f -rz 89.94k -corners slow -progress 0}
} -match glob -result {unknown corner slow (known: tt, *)}

cleanupTests
