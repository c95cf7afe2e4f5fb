# Large-signal step tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests jump]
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

# Say ok when a value lies within a relative tolerance, or say how far off it is
proc agrees {expected actual tolerance} {
    if {![string is double -strict $actual]} {
        return "'$actual' is not a number"
    }
    set error [expr {($actual - $expected) / $expected}]
    if {abs($error) <= $tolerance} {
        return ok
    }
    format "%.6g against %.6g (%+.3f %%)" $actual $expected [expr {100.0 * $error}]
}

# Column of a node in the rows of a transient
proc column {run node} {
    expr {[lsearch -exact [dict get $run nodes] $node] + 1}
}

# Time at which a node of a transient first crosses a level, between steps
proc crossing {run node level} {
    set c [column $run $node]
    set previous ""
    foreach row [dict get $run rows] {
        set t [lindex $row 0]
        set v [lindex $row $c]
        if {$previous ne ""} {
            lassign $previous t0 v0
            if {($v0 - $level) * ($v - $level) <= 0 && $v != $v0} {
                return [expr {$t0 + ($t - $t0) * ($level - $v0) / ($v - $v0)}]
            }
        }
        set previous [list $t $v]
    }
    return "no crossing of $level V"
}

puts "jump: RC network stepped through a resistor"

# The source ramps from 0 to 1 V in rise, like the plates of the settle bench;
# closed form of the response of R and C with tau = RC
proc rampResponse {t tau rise} {
    if {$t <= $rise} {
        return [expr {($t - $tau * (1.0 - exp(-$t / $tau))) / $rise}]
    }
    expr {1.0 - $tau / $rise * (exp($rise / $tau) - 1.0) * exp(-$t / $tau)}
}
set rc [dict create nodes {a} start {a 0.0 s 0.0} held {s {0.0 0.0 1e-9 1.0}} \
    elements {{G r s a 1e-4} {C c a 0 1e-12}}]

# Largest miss of the closed form over every step of a run, in V
proc rcMiss {run} {
    set worst 0.0
    foreach row [dict get $run rows] {
        lassign $row t v
        set worst [expr {max($worst, abs($v - [rampResponse $t 10e-9 1e-9]))}]
    }
    return $worst
}

test jump-rc-gear2 {with the steps of the jump, an RC network of 10 ns follows its closed form within 0.1 % of the step} -body {
    set run [::celdra::size::transient $rc -stop 80e-9 -fine 1e-9]
    set miss [rcMiss $run]
    puts [format "  gear2: %d steps, largest miss %.3g V" [dict get $run steps] $miss]
    expr {$miss <= 1e-3 ? "ok" : "misses by $miss V"}
} -result ok

test jump-rc-euler {backward Euler at a tenth of the steps follows the closed form within 0.1 % of the step} -body {
    set run [::celdra::size::transient $rc -stop 80e-9 -fine 1e-9 -method euler -step 0.01e-9 -longest 0.1e-9 -change 0.002]
    set miss [rcMiss $run]
    puts [format "  euler: %d steps, largest miss %.3g V" [dict get $run steps] $miss]
    expr {$miss <= 1e-3 ? "ok" : "misses by $miss V"}
} -result ok

test jump-rc-edge-steps {every step through the edge is 0.1 ns long} -body {
    set run [::celdra::size::transient $rc -stop 20e-9 -fine 1e-9]
    lmap row [lrange [dict get $run rows] 0 10] {format %.2f [expr {[lindex $row 0] * 1e9}]}
} -result {0.00 0.10 0.20 0.30 0.40 0.50 0.60 0.70 0.80 0.90 1.00}

test jump-rc-equilibrium {balancing a start that is no equilibrium holds it there until the step} -body {
    set off [dict replace $rc start {a 0.3 s 0.0} held {s {5e-9 0.0 6e-9 1.0}}]
    set run [::celdra::size::transient $off -stop 5e-9 -equilibrium 1]
    format %.6f [lindex [dict get $run rows] end 1]
} -result 0.300000

puts "jump: a capacitor discharged by one table transistor"

# Current of a device from the tables through ::celdra::size::Id
proc useDevice {name model corner l w} {
    set ::celdra::size::sizes [dict create $name [dict create model $model nets {d g s b} w $w l $l ng 1 m 1]]
    set ::celdra::size::table $corner
    set ::celdra::size::perturb [dict create]
}

# Time for a current that is linear in v between the table's vds points to
# take a capacitor from one voltage to another: the sum over the pieces of
# C ln(I(b)/I(a))/slope, each piece exact for the interpolated current.
proc dischargeTime {name vgs from to cap} {
    set grid {0.05 0.1 0.15 0.2 0.3 0.4 0.6 0.8 1.0 1.32}
    set points [list $to]
    foreach v $grid {
        if {$v > $to && $v < $from} {
            lappend points $v
        }
    }
    lappend points $from
    set total 0.0
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        set ia [::celdra::size::Id $name $vgs $a 0.0]
        set ib [::celdra::size::Id $name $vgs $b 0.0]
        set slope [expr {($ib - $ia) / ($b - $a)}]
        set total [expr {$total + ($slope == 0 ? $cap * ($b - $a) / $ia : $cap * log($ib / $ia) / $slope)}]
    }
    return $total
}

useDevice m1 sg13_lv_nmos tt 1e-6 2e-6
set nmos [::celdra::size::surface sg13_lv_nmos tt 1e-6 2e-6]
set discharge [dict create nodes {d} start {d 1.0 g 0.5} held {g {0.0 0.5}} \
    elements [list {C c d 0 1e-12} [list M m1 d g 0 0 $nmos 2e-6 1]]]
set swapped [dict replace $discharge elements [list {C c d 0 1e-12} [list M m1 0 g d 0 $nmos 2e-6 1]]]
set dischargeRun [::celdra::size::transient $discharge -stop 100e-9 -step 0.02e-9 -longest 0.2e-9 -change 0.005]

test jump-discharge {an NMOS at a constant gate discharges 1 pF from 1 V through 0.6, 0.3 and 0.1 V at the times of its table current within 0.1 %} -body {
    lmap level {0.6 0.3 0.1} {
        set expected [dischargeTime m1 0.5 1.0 $level 1e-12]
        set found [crossing $dischargeRun d $level]
        puts [format "  %.1f V: %.3f ns against %.3f ns from the table current" $level [expr {$found * 1e9}] [expr {$expected * 1e9}]]
        agrees $expected $found 0.001
    }
} -result {ok ok ok}

test jump-swap {the same NMOS with its drain and source named the other way round discharges the same, its vds negative} -body {
    set run [::celdra::size::transient $swapped -stop 100e-9 -step 0.02e-9 -longest 0.2e-9 -change 0.005]
    set worst 0.0
    foreach a [dict get $dischargeRun rows] b [dict get $run rows] {
        set worst [expr {max($worst, abs([lindex $a 1] - [lindex $b 1]))}]
    }
    list [llength [dict get $run rows]] [expr {$worst < 1e-9}]
} -result [list [llength [dict get $dischargeRun rows]] 1]

test jump-pmos-charge {a PMOS at ss_hot with its source at 1.2 V and 0.6 V on its gate charges 1 pF from 0 V to 0.6 V at the time of its table current within 0.1 %} -body {
    useDevice m2 sg13_lv_pmos ss_hot 0.5e-6 1e-6
    set pmos [::celdra::size::surface sg13_lv_pmos ss_hot 0.5e-6 1e-6]
    set circuit [dict create nodes {d} start {d 0.0 g 0.6 vdd 1.2} held {g {0.0 0.6} vdd {0.0 1.2}} \
        elements [list {C c d 0 1e-12} [list M m2 d g vdd vdd $pmos 1e-6 -1]]]
    set run [::celdra::size::transient $circuit -stop 300e-9 -step 0.02e-9 -longest 0.2e-9 -change 0.005]
    set expected [dischargeTime m2 0.6 1.2 0.6 1e-12]
    set found [crossing $run d 0.6]
    puts [format "  PMOS: %.3f ns against %.3f ns from the table current" [expr {$found * 1e9}] [expr {$expected * 1e9}]]
    agrees $expected $found 0.001
} -result ok

puts "jump: the I-V surface against the lookup"

set points {
    {0.2 0.05 0.0} {0.35 0.2 0.2} {0.5 0.6 0.4} {0.8 1.0 0.6} {1.2 1.32 0.2}
}
set devices {
    sg13_lv_nmos tt 0.6e-6 2.2e-6
    sg13_lv_pmos ss_hot 0.3e-6 0.7e-6
    sg13_lv_nmos ff_cold 0.25e-6 0.3e-6
    sg13_lv_pmos ff_cold 4e-6 6e-6
}

# Largest relative difference of the surface from the lookup over points
proc surfaceMiss {model corner l finger points} {
    set surface [::celdra::size::surface $model $corner $l $finger]
    set worst 0.0
    foreach point $points {
        lassign $point vgs vds vsb
        set have [lindex [::celdra::size::surfaceCurrent $surface 1.0 $vgs $vds $vsb] 0]
        set want [::celdra::tables::lookup $model $corner $l $vds $vsb vgs $vgs id_w "" $finger]
        set worst [expr {max($worst, abs($have / $want - 1.0))}]
    }
    return $worst
}

test jump-surface-grid {at grid points of vgs, vds and vsb the surface gives the lookup's id_w within 1e-9, at L and finger widths between the tables} -body {
    lmap {model corner l finger} $devices {expr {[surfaceMiss $model $corner $l $finger $points] < 1e-9}}
} -result {1 1 1 1}

test jump-surface-off-grid {between grid points the surface gives the lookup's id_w within 0.1 %} -body {
    expr {srand(7)}
    set off {}
    for {set i 0} {$i < 12} {incr i} {
        lappend off [list [expr {0.15 + 1.1 * rand()}] [expr {0.06 + 1.25 * rand()}] [expr {0.6 * rand()}]]
    }
    lmap {model corner l finger} $devices {
        set miss [surfaceMiss $model $corner $l $finger $off]
        puts [format "  %s %s: largest difference %.2g" $model $corner $miss]
        expr {$miss < 1e-3}
    }
} -result {1 1 1 1}

test jump-surface-id {under 0.05 V, above the vgs grid and at a negative vsb the surface gives what ::celdra::size::Id gives} -body {
    useDevice m3 sg13_lv_nmos tt 0.6e-6 2.2e-6
    set surface [::celdra::size::surface sg13_lv_nmos tt 0.6e-6 2.2e-6]
    lmap point {{0.5 0.02 0.0} {1.4 0.6 0.0} {0.5 0.6 -0.1} {-0.1 0.6 0.0} {0.5 1.5 0.0} {0.5 0.0 0.0}} {
        lassign $point vgs vds vsb
        set have [lindex [::celdra::size::surfaceCurrent $surface 2.2e-6 {*}$point] 0]
        set want [::celdra::size::Id m3 {*}$point]
        expr {$want == 0.0 ? $have == 0.0 : abs($have / $want - 1.0) < 1e-9}
    }
} -result {1 1 1 1 1 1}

test jump-device-reverse {with vds negative a device carries minus the current of its swapped terminals} -body {
    set forward [lindex [::celdra::size::deviceCurrent $nmos 2e-6 1 0.7 0.9 0.2 0.0] 0]
    set reverse [lindex [::celdra::size::deviceCurrent $nmos 2e-6 1 0.2 0.9 0.7 0.0] 0]
    set pforward [lindex [::celdra::size::deviceCurrent $nmos 2e-6 -1 0.3 0.1 0.9 1.2] 0]
    set preverse [lindex [::celdra::size::deviceCurrent $nmos 2e-6 -1 0.9 0.1 0.3 1.2] 0]
    list [expr {$forward > 0 && abs($reverse + $forward) < 1e-15}] [expr {$pforward < 0 && abs($preverse + $pforward) < 1e-15}]
} -result {1 1}

# Largest relative miss of the analytic derivatives against central differences
proc derivativeMiss {surface polarity voltages} {
    set analytic [lrange [::celdra::size::deviceCurrent $surface 2e-6 $polarity {*}$voltages] 1 end]
    set scale 0.0
    foreach value $analytic {
        set scale [expr {max($scale, abs($value))}]
    }
    set worst 0.0
    foreach index {0 1 2 3} value $analytic {
        set up $voltages
        set down $voltages
        lset up $index [expr {[lindex $up $index] + 1e-6}]
        lset down $index [expr {[lindex $down $index] - 1e-6}]
        set numeric [expr {([lindex [::celdra::size::deviceCurrent $surface 2e-6 $polarity {*}$up] 0] \
            - [lindex [::celdra::size::deviceCurrent $surface 2e-6 $polarity {*}$down] 0]) / 2e-6}]
        set worst [expr {max($worst, abs($numeric - $value) / $scale)}]
    }
    return $worst
}

test jump-derivatives {the derivatives by drain, gate, source and bulk agree with central differences in both senses of vds and under 0.05 V} -body {
    lmap voltages {{0.73 0.61 0.27 0.0} {0.27 0.61 0.73 0.0} {0.283 0.51 0.257 0.0}} {
        expr {[derivativeMiss $nmos 1 $voltages] < 1e-4}
    }
} -result {1 1 1}

puts "jump: the channel under the first vds point"

# Surface of a current that is exponential in vgs with a slope of 1/Ut and
# does not change with vds or vsb, so its forward current is exact
set thermal 0.025852
set exponential [list 0.0 0.025 41 {0.05 0.1 0.6 1.0} {0.0 0.6} \
    [concat {*}[lrepeat 8 [lmap k [lsearch -all [lrepeat 41 x] x] {expr {log(1e-9) + 0.025 * $k / $thermal}}]]]]
set flat [lreplace $exponential end end [lrepeat 328 [expr {log(1e-6)}]]]

test jump-triode-weak {under 0.05 V a current exponential in vgs follows (1 - exp(-vds/Ut)) / (1 - exp(-0.05/Ut)) times its value at 0.05 V within 1e-9, and is 0 at 0 V} -body {
    set at [lindex [::celdra::size::channelCurrent $exponential 1.0 0.5 0.05 0.0] 0]
    lmap vds {0.0 0.01 0.03 0.0499} {
        set have [lindex [::celdra::size::channelCurrent $exponential 1.0 0.5 $vds 0.0] 0]
        set want [expr {$at * (1.0 - exp(-$vds / $thermal)) / (1.0 - exp(-0.05 / $thermal))}]
        expr {$vds == 0.0 ? $have == 0.0 : abs($have / $want - 1.0) < 1e-9}
    }
} -result {1 1 1 1}

test jump-triode-flat {a forward current that does not move with vgs falls back to the linear scaling under 0.05 V} -body {
    set have [lindex [::celdra::size::channelCurrent $flat 1.0 0.5 0.02 0.0] 0]
    expr {abs($have / 0.4e-6 - 1.0) < 1e-9}
} -result 1

test jump-triode-continuous {the current under 0.05 V meets the surface's at 0.05 V, and at and above it the two are the same} -body {
    set surface [::celdra::size::surface sg13_lv_nmos tt 0.5e-6 2e-6]
    set below [lindex [::celdra::size::channelCurrent $surface 2e-6 0.45 [expr {0.05 - 1e-9}] 0.1] 0]
    set at [lindex [::celdra::size::surfaceCurrent $surface 2e-6 0.45 0.05 0.1] 0]
    set above [lindex [::celdra::size::channelCurrent $surface 2e-6 0.45 0.3 0.1] 0]
    list [expr {abs($below / $at - 1.0) < 1e-6}] [expr {$above == [lindex [::celdra::size::surfaceCurrent $surface 2e-6 0.45 0.3 0.1] 0]}]
} -result {1 1}

puts "jump: gate charges"

set charged [::celdra::size::chargeSurface sg13_lv_nmos tt 0.6e-6 2.2e-6]

test jump-charge-grid {at grid points of vgs above the first vds point the gate charge's slope along vgs is the lookup's cgg within 1e-9, at L and finger widths between the tables} -body {
    lmap {model corner l finger} $devices {
        set surface [::celdra::size::chargeSurface $model $corner $l $finger]
        set worst 0.0
        foreach point $points {
            lassign $point vgs vds vsb
            set have [lindex [::celdra::size::surfaceCharge $surface 1.0 $vgs $vds $vsb] 1]
            set want [::celdra::tables::lookup $model $corner $l $vds $vsb vgs $vgs cgg_w "" $finger]
            set worst [expr {max($worst, abs($have / $want - 1.0))}]
        }
        expr {$worst < 1e-9}
    }
} -result {1 1 1 1}

# Gate charge from vgs = 0 to vgs along the lookup's cgg, linear between its grid points
proc gateIntegral {model corner l finger vds vgs} {
    set sum 0.0
    set count [expr {round($vgs / 0.001)}]
    for {set i 0} {$i < $count} {incr i} {
        set a [::celdra::tables::lookup $model $corner $l $vds 0.0 vgs [expr {$i * 0.001}] cgg_w "" $finger]
        set b [::celdra::tables::lookup $model $corner $l $vds 0.0 vgs [expr {($i + 1) * 0.001}] cgg_w "" $finger]
        set sum [expr {$sum + 0.0005 * ($a + $b)}]
    }
    return $sum
}

test jump-charge-integral {at a vds grid point the gate charge between vgs = 0 and 0.3, 0.5 and 0.8 V is the integral of the lookup's cgg within 1e-6} -body {
    lmap vgs {0.3 0.5 0.8} {
        set q0 [lindex [::celdra::size::surfaceCharge $charged 1.0 0.0 0.6 0.0] 0]
        set q1 [lindex [::celdra::size::surfaceCharge $charged 1.0 $vgs 0.6 0.0] 0]
        agrees [gateIntegral sg13_lv_nmos tt 0.6e-6 2.2e-6 0.6 $vgs] [expr {$q1 - $q0}] 1e-6
    }
} -result {ok ok ok}

test jump-charge-sum {the source carries minus the gate and drain charges in both senses of vds} -body {
    lmap voltages {{0.73 0.61 0.27 0.0} {0.27 0.61 0.73 0.0} {0.3 0.1 0.9 1.2}} polarity {1 1 -1} {
        lassign [::celdra::size::deviceCharge $charged 2e-6 $polarity {*}$voltages] qg qd qs
        expr {abs($qg + $qd + $qs) <= 1e-12 * (abs($qg) + abs($qd))}
    }
} -result {1 1 1}

# Largest miss of the charge derivatives against central differences, as a
# share of the largest derivative
proc chargeMiss {surface polarity voltages} {
    lassign [::celdra::size::deviceCharge $surface 2e-6 $polarity {*}$voltages] - - - byGate byDrain
    set scale 0.0
    foreach value [concat $byGate $byDrain] {
        set scale [expr {max($scale, abs($value))}]
    }
    set worst 0.0
    foreach index {0 1 2 3} gate $byGate drain $byDrain {
        set up $voltages
        set down $voltages
        lset up $index [expr {[lindex $up $index] + 1e-6}]
        lset down $index [expr {[lindex $down $index] - 1e-6}]
        lassign [::celdra::size::deviceCharge $surface 2e-6 $polarity {*}$up] gu du
        lassign [::celdra::size::deviceCharge $surface 2e-6 $polarity {*}$down] gd dd
        set worst [expr {max($worst, abs(($gu - $gd) / 2e-6 - $gate) / $scale, abs(($du - $dd) / 2e-6 - $drain) / $scale)}]
    }
    return $worst
}

test jump-charge-derivatives {the charge derivatives by drain, gate, source and bulk agree with central differences in both senses of vds, under 0.05 V, beyond the vgs grid and for a PMOS} -body {
    lmap voltages {{0.73 0.611 0.27 0.0} {0.27 0.611 0.73 0.0} {0.283 0.513 0.257 0.0} {0.62 1.45 0.05 0.0}
            {0.62 -0.05 0.05 0.0} {0.35 0.1 0.9 1.2}} polarity {1 1 1 1 1 -1} {
        expr {[chargeMiss $charged $polarity $voltages] < 1e-4}
    }
} -result {1 1 1 1 1 1}

# Capacitances of two vsb rows for the symmetric channel, {cgg cgd cdd} each
proc rows {first second} {
    dict create "0 0" $first "1 0" $second
}

test jump-symmetric-channel {at vds = 0 the gate-drain capacitance is (cgg - cgb)/2, with cgb from cgg at vgs = 0 and its change with vsb, taken from the row above or, in the last row, below} -body {
    set same {{1.0 2.0 3.0 4.0} {0.1 0.3 0.6 1.2} {0 0 0 0}}
    set lower {{1.0 1.95 2.9 3.85} {0.1 0.3 0.6 1.2} {0 0 0 0}}
    lmap result [list [::celdra::size::Symmetric [rows $same $same] {0.0 0.2} 0 0.1] \
        [::celdra::size::Symmetric [rows $same $lower] {0.0 0.2} 0 0.1] \
        [::celdra::size::Symmetric [rows $same $lower] {0.0 0.2} 1 0.1]] {
        lmap value $result {format %.6f $value}
    }
} -result {{0.100000 0.600000 1.100000 1.600000} {0.100000 0.606250 1.125000 1.656250} {0.100000 0.581250 1.075000 1.581250}}

test jump-symmetric-limits {the symmetric channel's capacitance stays between cgd at the first vds point and cgg/2, just past either limit} -body {
    set low {{1.0 2.0} {0.1 0.601} {0 0}}
    set high {{1.0 2.0} {0.499 0.3} {0 0}}
    set over {{1.0 1.99} {0.499 0.3} {0 0}}
    lmap result [list [::celdra::size::Symmetric [rows $low $low] {0.0 0.2} 0 0.1] \
        [::celdra::size::Symmetric [rows $high $over] {0.0 0.2} 0 0.1]] {
        lmap value $result {format %.6f $value}
    }
} -result {{0.100000 0.601000} {0.499000 1.000000}}

test jump-gate-current {a constant 1 uA into the gate of an NMOS with its drain at 0.6 V, and out of that of a PMOS, reaches 0.3, 0.5 and 0.8 V at the times that the integral of the lookup's cgg gives within 0.2 %} -body {
    set nmosCharges [::celdra::size::chargeSurface sg13_lv_nmos tt 1e-6 1e-6]
    set pmosCharges [::celdra::size::chargeSurface sg13_lv_pmos tt 1e-6 1e-6]
    set up [dict create nodes {g} start {g 0.0 d 0.6} held {d {0.0 0.6}} \
        elements [list {I i1 0 g 1e-6} [list Q q1 d g 0 0 $nmosCharges 1e-6 1]]]
    set down [dict create nodes {g} start {g 1.2 d 0.6 vdd 1.2} held {d {0.0 0.6} vdd {0.0 1.2}} \
        elements [list {I i1 g 0 1e-6} [list Q q1 d g vdd vdd $pmosCharges 1e-6 -1]]]
    set upRun [::celdra::size::transient $up -stop 20e-9 -step 0.01e-9 -longest 0.05e-9 -change 0.002]
    set downRun [::celdra::size::transient $down -stop 20e-9 -step 0.01e-9 -longest 0.05e-9 -change 0.002]
    set result {}
    foreach level {0.3 0.5 0.8} {
        set nmosTime [expr {1e-6 * [gateIntegral sg13_lv_nmos tt 1e-6 1e-6 0.6 $level] / 1e-6}]
        set pmosTime [expr {1e-6 * [gateIntegral sg13_lv_pmos tt 1e-6 1e-6 0.6 $level] / 1e-6}]
        lappend result [agrees $nmosTime [crossing $upRun g $level] 0.002] \
            [agrees $pmosTime [crossing $downRun g [expr {1.2 - $level}]] 0.002]
    }
    puts [format "  0.8 V: NMOS %.3f ns, PMOS %.3f ns" [expr {1e9 * [crossing $upRun g 0.8]}] [expr {1e9 * [crossing $downRun g 0.4]}]]
    set result
} -result {ok ok ok ok ok ok}

puts "jump: circuits that fail"

test jump-no-convergence {a node without capacitance fed more current than its transistor can carry fails where Newton does not converge} -body {
    set circuit [dict create nodes {a} start {a 0.5 g 0.4} held {g {0.0 0.4}} \
        elements [list {I i1 0 a 1e-3} [list M m1 a g 0 0 $nmos 2e-6 1]]]
    failure {::celdra::size::transient $circuit -stop 1e-9}
} -match glob -result {transient: Newton did not converge at 0 ns, *}

test jump-iteration-limit {a step that needs more Newton iterations than allowed fails and names the node} -body {
    set limit $::celdra::size::newtonLimit
    set ::celdra::size::newtonLimit 1
    set message [failure {::celdra::size::transient $rc -stop 5e-9 -fine 1e-9}]
    set ::celdra::size::newtonLimit $limit
    set message
} -match glob -result {transient: Newton did not converge at * ns, node a still moves by * V after 1 iterations}

test jump-unknown-kind {an element of unknown kind fails} -body {
    failure {::celdra::size::transient [dict replace $rc elements {{G r s a 1e-4} {L l a 0 1e-9}}] -stop 1e-9}
} -result {transient: element 'L l a 0 1e-9' is of unknown kind L}

test jump-unknown-node {an element on a node that the circuit does not list fails} -body {
    failure {::celdra::size::transient [dict replace $rc elements {{G r s b 1e-4} {C c a 0 1e-12}}] -stop 1e-9}
} -result {transient: element r names node b, which the circuit does not list}

test jump-not-number {an element whose value is not a number fails} -body {
    failure {::celdra::size::transient [dict replace $rc elements {{G r s a 10k} {C c a 0 1e-12}}] -stop 1e-9}
} -result {transient: element r has value '10k', which is not a number}

test jump-short-element {an element without its value fails} -body {
    failure {::celdra::size::transient [dict replace $rc elements {{G r s a} {C c a 0 1e-12}}] -stop 1e-9}
} -result {transient: element 'G r s a' needs a name, 2 nets and a value}

test jump-twice {an element given twice fails} -body {
    failure {::celdra::size::transient [dict replace $rc elements {{G r s a 1e-4} {C r a 0 1e-12}}] -stop 1e-9}
} -result {transient: element r is given twice}

test jump-no-start {a node without a start voltage fails} -body {
    failure {::celdra::size::transient [dict replace $rc start {s 0.0}] -stop 1e-9}
} -result {transient: no start voltage for node a}

test jump-garbled-wave {a held wave whose times do not rise fails} -body {
    failure {::celdra::size::transient [dict replace $rc held {s {1e-9 0.0 0.5e-9 1.0}}] -stop 1e-9}
} -result {transient: the wave of s holds '0.5e-9 1.0', which is not a rising time and a voltage}

test jump-no-surface {a transistor whose surface is garbled fails} -body {
    failure {::celdra::size::transient [dict replace $discharge elements {{C c d 0 1e-12} {M m1 d g 0 0 {1 2 3} 2e-6 1}}] -stop 1e-9}
} -result {transient: transistor m1 has no I-V surface}

test jump-bad-polarity {a transistor with a polarity other than 1 or -1 fails} -body {
    failure {::celdra::size::transient [dict replace $discharge elements [list {C c d 0 1e-12} [list M m1 d g 0 0 $nmos 2e-6 n]]] -stop 1e-9}
} -result {transient: transistor m1 needs a positive width and a polarity of 1 or -1}

test jump-no-charges {gate charges whose charge surface is garbled fail} -body {
    failure {::celdra::size::transient [dict replace $discharge elements {{C c d 0 1e-12} {Q q1 d g 0 0 {1 2 3} 2e-6 1}}] -stop 1e-9}
} -result {transient: the gate charges of q1 have no charge surface}

test jump-charge-polarity {gate charges with a polarity other than 1 or -1 fail} -body {
    failure {::celdra::size::transient [dict replace $discharge elements [list {C c d 0 1e-12} [list Q q1 d g 0 0 $charged 2e-6 0]]] -stop 1e-9}
} -result {transient: the gate charges of q1 need a positive width and a polarity of 1 or -1}

test jump-charge-width {gate charges without a width fail} -body {
    failure {::celdra::size::transient [dict replace $discharge elements [list {C c d 0 1e-12} [list Q q1 d g 0 0 $charged 1]]] -stop 1e-9}
} -match glob -result {transient: element 'Q q1 d g 0 0 *' needs a name, 4 nets and a surface, a width and a polarity}

test jump-bad-stop {a stop time that is not a positive number fails} -body {
    failure {::celdra::size::transient $rc -stop -1e-9}
} -result {transient: -stop '-1e-9' is not a positive number}

test jump-no-table {a device whose tables are missing fails with the table it looked for} -body {
    set empty [file join $work empty]
    file mkdir $empty
    failure {::celdra::size::surface sg13_lv_nmos tt 1e-6 2e-6 $empty}
} -result "sg13_lv_nmos at tt: no table for sg13_lv_nmos at corner tt ([file join $work empty sg13_lv_nmos_tt.txt])"

test jump-length-outside {a device longer than the tables fails} -body {
    failure {::celdra::size::surface sg13_lv_nmos tt 20e-6 2e-6}
} -result {sg13_lv_nmos at tt: L 20e-6 is outside the table's grid, 1.3e-07 to 1e-05}

test jump-charge-length-outside {the charges of a device longer than the tables fail} -body {
    failure {::celdra::size::chargeSurface sg13_lv_nmos tt 20e-6 2e-6}
} -result {sg13_lv_nmos at tt: L 20e-6 is outside the table's grid, 1.3e-07 to 1e-05}

test jump-charge-negative {a table with a negative cgg fails where the charges are built} -body {
    set garbled [file join $work garbled]
    file mkdir $garbled
    set channel [open [file join $root build tables sg13_lv_nmos_tt.txt]]
    set lines [split [read $channel] \n]
    close $channel
    set row [lsearch -not -glob $lines {#*}]
    lset lines $row [lreplace [lindex $lines $row] 8 8 -1e-9]
    set channel [open [file join $garbled sg13_lv_nmos_tt.txt] w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    failure {::celdra::size::chargeSurface sg13_lv_nmos tt 1.3e-7 2e-6 $garbled}
} -match glob -result {sg13_lv_nmos at tt: a capacitance is '-1*' at vds 0.05 V, vsb 0 V}

puts "jump: the committed netlist against the settle bench at tt"

set ::celdra::size::Intent [::celdra::size::intent [file join $root designs opamp1 intent.tcl]]
set ::celdra::size::Intent [dict replace $::celdra::size::Intent currents [::celdra::size::Currents $::celdra::size::Intent]]
set corners [::celdra::corners::read [file join $root signoff opamp1.limits.toml]]
set setting [dict get $corners tt]
set netlist [file join $root designs opamp1 opamp1.spice]
set sized [::celdra::size::readNetlist $netlist]
set state [::celdra::size::solve $sized $corners tt [dict get $setting vdd]]
set ::celdra::size::sizes $sized
set ::celdra::size::table tt
set cell [::celdra::size::cellCircuit $state $setting]
set started [clock milliseconds]
set rising [::celdra::size::commonModeJump $cell $state 1]
set falling [::celdra::size::commonModeJump $cell $state -1]
puts [format "  model: %+.2f mV rising, %+.2f mV falling, at %.2f ns, in %.1f s" [expr {1e3 * [dict get $rising jump]}] \
    [expr {1e3 * [dict get $falling jump]}] [expr {1e9 * [dict get $rising at]}] [expr {([clock milliseconds] - $started) / 1000.0}]]

test jump-cell-equilibrium {with the plates held the cell stays at its start within 1 uV over the window} -body {
    set circuit [::celdra::size::stepCircuit $cell $state 1]
    dict set circuit held sp {0.0 0.0}
    dict set circuit held sn {0.0 1.2}
    set run [::celdra::size::transient $circuit -stop 50e-9 -equilibrium 1 -fine 1e-9]
    set first [lindex [dict get $run rows] 0]
    set worst 0.0
    foreach row [dict get $run rows] {
        foreach a [lrange $first 1 end] b [lrange $row 1 end] {
            set worst [expr {max($worst, abs($b - $a))}]
        }
    }
    expr {$worst < 1e-6 ? "ok" : "moves by $worst V"}
} -result ok

test jump-step-circuit {the step holds only vdd, vss and the plates, frees the bias nets, and gives every solved transistor its current and its charges in place of cgs and cgd} -body {
    set circuit [::celdra::size::stepCircuit $cell $state 1]
    set kinds [dict create]
    set gates 0
    foreach element [dict get $circuit elements] {
        dict incr kinds [lindex $element 0]
        if {[regexp {\.(cgs|cgd)$} [lindex $element 1]]} {
            incr gates
        }
    }
    list [lsort [dict keys [dict get $circuit held]]] \
        [lmap net {vabn vabp vcn vcp nref ibias nbcn nbcp nstkn nstkp} {expr {$net in [dict get $circuit nodes]}}] \
        [expr {[dict get $kinds M] == [dict size [dict get $state op]]}] [expr {[dict get $kinds Q] == [dict get $kinds M]}] $gates
} -result {{sn sp vdd vss} {1 1 1 1 1 1 1 1 1 1} 1 1 0}

test jump-symmetric {the model's jump is the same on the rising and the falling step} -body {
    agrees [dict get $rising jump] [dict get $falling jump] 1e-6
} -result ok

# Run the settle bench on both steps, two at a time
set folders [dict create]
foreach bench {settle settle_fall} {
    dict set folders $bench [::celdra::spice::prepare [file join $work $bench] \
        [::celdra::compare::deck $bench $netlist [dict merge $setting {name tt}]]]
}

# Devices at single points for PSP's own capacitances and currents: the input
# pair's half at vsg = 0.45 V with vds = 0 and -0.2 V, and a cascode and the
# input pair in triode at the points of the step
set models [::celdra::spice::models]
set deck [list "* PSP capacitances and triode currents at tt" ".lib [file join $models cornerMOSlv.lib] mos_tt" ".temp 27" \
    "vg1 g1 0 -0.45" "vd1 d1 0 0" "vd2 d2 0 -0.2" \
    "x1 d1 g1 0 0 sg13_lv_pmos w=7.52u l=1u ng=2 m=1" "x2 d2 g1 0 0 sg13_lv_pmos w=7.52u l=1u ng=2 m=1" \
    "vd3 d3 0 0.128" "vg3 g3 0 0.474" "vs3 s3 0 0.108" "x3 d3 g3 s3 0 sg13_lv_nmos w=3.96u l=0.5u ng=1 m=1" \
    "vd4 d4 0 0.415" "vg4 g4 0 -0.152" "vs4 s4 0 0.423" "x4 d4 g4 s4 s4 sg13_lv_pmos w=7.52u l=1u ng=2 m=2" \
    .control "set num_threads=1" op]
foreach device {x1 x2} {
    foreach name {cgg cgsol cgdol cdg} {
        lappend deck "print @n.$device.nsg13_lv_pmos\[$name\]"
    }
}
lappend deck "print i(vd3) i(vd4)" .endc .end
set pspFolder [::celdra::spice::prepare [file join $work psp] "[join $deck \n]\n"]

puts "  running the settle bench on both steps at tt and the PSP points"
set outcomes [::celdra::spice::runAll [concat [dict values $folders] [list $pspFolder]] 2]
set simulated [dict create]
dict for {bench folder} $folders {
    if {[dict get $outcomes $folder status] eq "ok"} {
        set figures [::celdra::compare::evaluate $bench $folder]
        dict set simulated $bench [dict get $figures [expr {$bench eq "settle" ? "cm_jump_mv" : "cm_jump_fall_mv"}]]
    } else {
        dict set simulated $bench "run failed: [dict get $outcomes $folder message]"
    }
}

# Verdicts of the compare tolerance on a prediction and on its double and half
proc verdicts {bench figure jump} {
    set bench [dict get $::simulated $bench]
    if {![string is double -strict $bench]} {
        return $bench
    }
    set entry [dict get $::celdra::compare::figures $figure]
    set predicted [expr {1e3 * $jump}]
    puts [format "  %s: predicted %+.2f mV, settle bench %+.2f mV (%+.1f %%)" $figure $predicted $bench [expr {100.0 * ($bench - $predicted) / $predicted}]]
    lmap factor {1.0 2.0 0.5} {
        dict get [::celdra::compare::judge [dict get $entry kind] [dict get $entry tolerance] [expr {$factor * $predicted}] $bench] verdict
    }
}

test jump-bench-rising {the jump of the rising step lies within its compare tolerance of the settle bench at tt, and a doubled or a halved prediction misses} -body {
    verdicts settle cm_jump_mv [dict get $rising jump]
} -result {ok miss miss}

test jump-bench-falling {the jump of the falling step lies within its compare tolerance of the settle bench at tt, and a doubled or a halved prediction misses} -body {
    verdicts settle_fall cm_jump_fall_mv [dict get $falling jump]
} -result {ok miss miss}

# Values that the PSP run printed, by name
set psp [dict create]
if {[dict get $outcomes $pspFolder status] eq "ok"} {
    set channel [open [dict get $outcomes $pspFolder log]]
    foreach line [split [read $channel] \n] {
        if {[regexp {^(\S+) = (\S+)$} [string trim $line] -> name value]} {
            dict set psp $name $value
        }
    }
    close $channel
}

# Value of a PSP operating-point variable of a device
proc psp {device name} {
    dict get $::psp "@n.$device.nsg13_lv_pmos\[$name\]"
}

test jump-charge-psp {the input pair's charges at vsg = 0.45 V give PSP's cgg within 15 % and its cdg within 15 % at vds = 0 and 25 % at 0.2 V, where the cgd of the small-signal cell misses by more than a factor of 2} -body {
    if {[dict size $psp] == 0} {
        return "the PSP run failed"
    }
    set surface [::celdra::size::chargeSurface sg13_lv_pmos tt 1e-6 3.76e-6]
    lassign [::celdra::size::surfaceCharge $surface 7.52e-6 0.45 0.0 0.0] - cgg - - - cdg
    lassign [::celdra::size::surfaceCharge $surface 7.52e-6 0.45 0.2 0.0] - - - - - saturated
    set cgd [expr {7.52e-6 * [::celdra::tables::lookup sg13_lv_pmos tt 1e-6 0.2 0.0 vgs 0.45 cgd_w "" 3.76e-6]}]
    set pspSaturated [expr {[psp x2 cdg] + [psp x2 cgdol]}]
    puts [format "  cgg %.1f fF against %.1f fF, cdg %.1f fF against %.1f fF at 0 V and %.1f fF against %.1f fF at 0.2 V" \
        [expr {1e15 * $cgg}] [expr {1e15 * ([psp x1 cgg] + [psp x1 cgsol] + [psp x1 cgdol])}] \
        [expr {-1e15 * $cdg}] [expr {1e15 * ([psp x1 cdg] + [psp x1 cgdol])}] [expr {-1e15 * $saturated}] [expr {1e15 * $pspSaturated}]]
    list [agrees [expr {[psp x1 cgg] + [psp x1 cgsol] + [psp x1 cgdol]}] $cgg 0.15] \
        [agrees [expr {[psp x1 cdg] + [psp x1 cgdol]}] [expr {-$cdg}] 0.15] [agrees $pspSaturated [expr {-$saturated}] 0.25] \
        [expr {$cgd < 0.5 * $pspSaturated}]
} -result {ok ok ok 1}

test jump-triode-psp {under 0.05 V a cascode and the input pair carry PSP's current within 5 %, where the linear scaling misses by more than 10 %} -body {
    if {[dict size $psp] == 0} {
        return "the PSP run failed"
    }
    set result {}
    foreach {model l finger width vgs vds vsb name} {
        sg13_lv_nmos 0.5e-6 3.96e-6 3.96e-6 0.366 0.020 0.108 i(vd3)
        sg13_lv_pmos 1e-6 3.76e-6 15.04e-6 0.575 0.008 0.0 i(vd4)
    } {
        set surface [::celdra::size::surface $model tt $l $finger]
        set want [expr {abs([dict get $psp $name])}]
        set have [lindex [::celdra::size::channelCurrent $surface $width $vgs $vds $vsb] 0]
        set linear [lindex [::celdra::size::surfaceCurrent $surface $width $vgs $vds $vsb] 0]
        puts [format "  %s: %.3f uA against %.3f uA from PSP, %.3f uA scaled linearly" $model [expr {1e6 * $have}] \
            [expr {1e6 * $want}] [expr {1e6 * $linear}]]
        lappend result [agrees $want $have 0.05] [expr {abs($linear / $want - 1.0) > 0.1}]
    }
    set result
} -result {ok 1 ok 1}

puts "jump: the jump command"

set celdra [file join $root bin celdra]

test jump-command-tt {celdra jump prints the jumps of both steps of the committed netlist at tt as the model gives them} -body {
    set code [catch {exec tclsh $celdra jump opamp1 -corners tt 2>@1} output]
    set row [lsearch -inline -regexp [split $output \n] {^tt\t}]
    lassign [split $row \t] corner up down
    list $code [lsearch -inline [split $output \n] "corner\t*"] \
        [agrees [expr {1e3 * [dict get $rising jump]}] $up 1e-3] [agrees [expr {1e3 * [dict get $falling jump]}] $down 1e-3]
} -result [list 0 "corner\tcm_jump_mv\tcm_jump_fall_mv\tpeak_ns\tpeak_fall_ns\tseconds" ok ok]

test jump-command-corner {celdra jump at an unknown corner fails} -body {
    list [catch {exec tclsh $celdra jump opamp1 -corners nowhere 2>@1} output] [string match "*unknown corner nowhere*" $output]
} -result {1 1}

test jump-command-netlist {celdra jump on a netlist that does not exist fails} -body {
    list [catch {exec tclsh $celdra jump opamp1 -netlist [file join $work none.spice] 2>@1} output] [string match "*none.spice*" $output]
} -result {1 1}

test jump-command-cell {celdra jump of another cell fails} -body {
    list [catch {exec tclsh $celdra jump opamp2 2>@1} output] [string match "*opamp1 only*" $output]
} -result {1 1}

cleanupTests
