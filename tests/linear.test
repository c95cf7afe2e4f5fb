# Linear solver tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require celdra 0.1

set pi [expr {acos(-1)}]

# Return the error message of a script, or a note that it passed
proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# Complex arithmetic on {re im} pairs
proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set denominator [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $denominator}] [expr {($ai * $br - $ar * $bi) / $denominator}]
}

proc cabs {a} {
    lassign $a re im
    expr {hypot($re, $im)}
}

# Give the angle of a / b in degrees, free of wrapping
proc angleBetween {a b} {
    lassign [cdiv $a $b] re im
    expr {atan2($im, $re) * 180.0 / $::pi}
}

# Polynomials in s, lowest power first
proc polyAdd {a b} {
    set sum {}
    for {set k 0} {$k < max([llength $a], [llength $b])} {incr k} {
        set x [expr {$k < [llength $a] ? [lindex $a $k] : 0.0}]
        set y [expr {$k < [llength $b] ? [lindex $b $k] : 0.0}]
        lappend sum [expr {$x + $y}]
    }
    return $sum
}

proc polyMultiply {a b} {
    set product [lrepeat [expr {[llength $a] + [llength $b] - 1}] 0.0]
    set i 0
    foreach x $a {
        set j 0
        foreach y $b {
            lset product [expr {$i + $j}] [expr {[lindex $product [expr {$i + $j}]] + $x * $y}]
            incr j
        }
        incr i
    }
    return $product
}

# Evaluate a polynomial at s = j 2 pi f
proc polyAt {coefficients f} {
    set w [expr {2.0 * $::pi * $f}]
    set re 0.0
    set im 0.0
    foreach c [lreverse $coefficients] {
        set next [expr {-$im * $w + $c}]
        set im [expr {$re * $w}]
        set re $next
    }
    list $re $im
}

# Evaluate numerator over denominator at f
proc ratioAt {numerator denominator f} {
    cdiv [polyAt $numerator $f] [polyAt $denominator $f]
}

# Evaluate a factored form A0 (1 - s/z...) / (1 - s/p...) at f
proc factoredAt {gain zeros poles f} {
    set s [list 0.0 [expr {2.0 * $::pi * $f}]]
    set value [list $gain 0.0]
    foreach z $zeros {
        set value [cmul $value [list [expr {1.0 - [lindex $s 0] / $z}] [expr {-[lindex $s 1] / $z}]]]
    }
    foreach p $poles {
        set value [cdiv $value [list [expr {1.0 - [lindex $s 0] / $p}] [expr {-[lindex $s 1] / $p}]]]
    }
    return $value
}

# Compare a response with a closed form, worst point named
proc against {response exact tolerance} {
    set worst 0.0
    set where ""
    foreach point $response {
        lassign $point f re im
        set expected [{*}$exact $f]
        set error [expr {[cabs [list [expr {$re - [lindex $expected 0]}] [expr {$im - [lindex $expected 1]}]]] / [cabs $expected]}]
        if {$error > $worst} {
            set worst $error
            set where $f
        }
    }
    if {$worst <= $tolerance} {
        return ok
    }
    format "relative error %.3g at %.6g Hz" $worst $where
}

# Compare a step response with a closed form at chosen times
proc stepAgainst {rows dt times exact tolerance {scale {}}} {
    set misses {}
    foreach t $times {
        set k [expr {int(round($t / $dt))}]
        lassign [lindex $rows $k] time value
        set expected [{*}$exact $time]
        set reference [expr {$scale eq "" ? abs($expected) : $scale}]
        set error [expr {abs($value - $expected) / $reference}]
        if {$error > $tolerance} {
            lappend misses [format "t %.4g: %.6g against %.6g" $time $value $expected]
        }
    }
    if {[llength $misses] == 0} {
        return ok
    }
    join $misses ", "
}

# Find where a magnitude crosses 1, by bisection in log f
proc unityAt {magnitude low high} {
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        if {[{*}$magnitude $middle] > 1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {sqrt($low * $high)}
}

# Build a sweep that brackets f closely
proc sweepAround {low high perDecade f} {
    lsort -real -unique [concat [::celdra::linear::decades $low $high $perDecade] \
        [list [expr {$f * (1.0 - 1e-6)}] [expr {$f * (1.0 + 1e-6)}]]]
}

# Check that two numbers agree to a relative tolerance
proc near {expected actual tolerance} {
    expr {abs($actual - $expected) <= $tolerance * abs($expected)}
}

# One-pole amplifier
set onePole {gm 1e-3 R 1e5 C 1e-12}
dict with onePole {
    set A0 [expr {$gm * $R}]
    set fp [expr {1.0 / (2.0 * $pi * $R * $C)}]
}

# Drive a VCCS into R parallel C from an ideal source of amplitude vin
proc onePoleCircuit {parameters {vin 1.0} {sense 1}} {
    dict with parameters {}
    if {$sense > 0} {
        set stage [list T gm 0 out in 0 $gm]
    } else {
        set stage [list T gm out 0 in 0 $gm]
    }
    dict create nodes {in out} elements [list \
        [list V vin in 0 $vin] $stage [list G ro out 0 [expr {1.0 / $R}]] [list C cl out 0 $C]]
}

proc onePoleAt {f} {
    cdiv [list $::A0 0.0] [list 1.0 [expr {$f / $::fp}]]
}

# Two-stage Miller model
set miller {gm1 100e-6 G1 1e-6 C1 50e-15 gm2 1e-3 G2 10e-6 C2 1e-12 Cc 735e-15 Rz 0.0}

# Build the Miller model, Rz in series with Cc when it is not zero
proc millerCircuit {parameters} {
    dict with parameters {}
    set nodes {in n1 out}
    set elements [list [list V vin in 0 1.0] \
        [list T g1 n1 0 in 0 $gm1] [list G r1 n1 0 $G1] [list C c1 n1 0 $C1] \
        [list T g2 out 0 n1 0 $gm2] [list G r2 out 0 $G2] [list C c2 out 0 $C2]]
    if {$Rz == 0.0} {
        lappend elements [list C cc n1 out $Cc]
    } else {
        lappend nodes x
        lappend elements [list G rz n1 x [expr {1.0 / $Rz}]] [list C cc x out $Cc]
    }
    dict create nodes $nodes elements $elements
}

# Derive vout/vin of the Miller model as numerator and denominator
# KCL at n1 and out with Yc = sCc / (1 + s Cc Rz), cleared of the fraction,
# gives gm1 (gm2 + s Cc (gm2 Rz - 1)) over
# (1 + s Cc Rz)(G1 + s C1)(G2 + s C2) + s Cc (G1 + G2 + gm2 + s (C1 + C2)).
proc millerExact {parameters} {
    dict with parameters {}
    set numerator [list [expr {$gm1 * $gm2}] [expr {$gm1 * $Cc * ($gm2 * $Rz - 1.0)}]]
    set loads [polyMultiply [list $G1 $C1] [list $G2 $C2]]
    set denominator [polyAdd [polyMultiply [list 1.0 [expr {$Cc * $Rz}]] $loads] \
        [polyMultiply [list 0.0 $Cc] [list [expr {$G1 + $G2 + $gm2}] [expr {$C1 + $C2}]]]]
    list $numerator $denominator
}

# Give the zero of the Miller model in rad/s, positive in the right half plane
proc millerZero {parameters} {
    dict with parameters {}
    expr {1.0 / ($Cc * (1.0 / $gm2 - $Rz))}
}

# Give the two real poles of a quadratic in rad/s, the lower first
proc quadraticRoots {coefficients} {
    lassign $coefficients a0 a1 a2
    set q [expr {-0.5 * ($a1 + sqrt($a1 * $a1 - 4.0 * $a0 * $a2))}]
    list [expr {$a0 / $q}] [expr {$q / $a2}]
}

set millerFrequencies [lsort -real [concat [::celdra::linear::decades 1 1e10 2] \
    [expr {[millerZero $miller] / (2.0 * $pi)}]]]

puts "linear: stamping and the complex solver"

test linear-stamp-each-kind {each element kind lands in G, C and b with its sign} -body {
    set stamped [::celdra::linear::stamp {nodes {a b} elements {
        {G g1 a b 2} {C c1 a 0 3} {I i1 a b 5} {T t1 b 0 a 0 7} {V v1 a 0 11}}}]
    dict with stamped {}
    list $index $size $G $C $b
} -result {{a 0 b 1} 3 {{2.0 -2.0 1.0} {5.0 2.0 0.0} {1.0 0.0 0.0}} {{3.0 0.0 0.0} {0.0 0.0 0.0} {0.0 0.0 0.0}} {-5.0 5.0 11.0}}

test linear-stamp-floating-elements {elements between two nodes stamp all four entries} -body {
    set stamped [::celdra::linear::stamp {nodes {a b c d} elements {
        {T t1 a b c d 2} {C c1 c d 3} {V v1 c d 1} {G g1 a 0 1} {G g2 b 0 1} {G g3 c 0 1}}}]
    dict with stamped {}
    list $G [lrange [lindex $C 2] 0 3] [lrange [lindex $C 3] 0 3] $b
} -result {{{1.0 0.0 2.0 -2.0 0.0} {0.0 1.0 -2.0 2.0 0.0} {0.0 0.0 1.0 0.0 1.0} {0.0 0.0 0.0 0.0 -1.0} {0.0 0.0 1.0 -1.0 0.0}} {0.0 0.0 3.0 -3.0} {0.0 0.0 -3.0 3.0} {0.0 0.0 0.0 0.0 1.0}}

test linear-complex-solve-known {a complex 2 by 2 system gives its hand solution} -body {
    lassign [lindex [::celdra::linear::complexSolve {{1.0 2.0} {3.0 4.0}} {{0.0 1.0} {1.0 0.0}} {{5.0 6.0}}] 0] xr xi
    set expected {{0.846153846153846 1.769230769230769} {1.307692307692308 -1.538461538461538}}
    set misses 0
    foreach re $xr im $xi value $expected {
        if {[cabs [list [expr {$re - [lindex $value 0]}] [expr {$im - [lindex $value 1]}]]] > 1e-12} {
            incr misses
        }
    }
    set misses
} -result 0

test linear-complex-solve-pivot {a system with zeros on the diagonal solves both right-hand sides} -body {
    set A {{0.0 2.0 0.0 1.0} {3.0 0.0 1.0 0.0} {0.0 1.0 0.0 4.0} {1.0 0.0 5.0 0.0}}
    set B {{0.0 0.0 1e-3 0.0} {0.0 2.0 0.0 0.0} {0.0 0.0 0.0 0.0} {0.0 0.0 0.0 1.0}}
    set rhsList {{1.0 0.0 0.0 0.0} {0.0 1.0 2.0 3.0}}
    set worst 0.0
    foreach solution [::celdra::linear::complexSolve $A $B $rhsList] rhs $rhsList {
        lassign $solution xr xi
        foreach rowA $A rowB $B target $rhs {
            set re 0.0
            set im 0.0
            foreach a $rowA b $rowB vr $xr vi $xi {
                set re [expr {$re + $a * $vr - $b * $vi}]
                set im [expr {$im + $a * $vi + $b * $vr}]
            }
            set worst [expr {max($worst, hypot($re - $target, $im))}]
        }
    }
    expr {$worst < 1e-12}
} -result 1

puts "linear: stamp errors"

test linear-stamp-unknown-kind {an unknown element kind fails and names it} -body {
    string match {*unknown kind L*} [failure {::celdra::linear::stamp {nodes {a} elements {{L l1 a 0 1e-9}}}}]
} -result 1

test linear-stamp-field-count {an element with the wrong field count fails} -body {
    list [string match {*needs a name, 2 nets and a value*} [failure {::celdra::linear::stamp {nodes {a} elements {{G r1 a 0}}}}]] \
        [string match {*needs a name, 4 nets and a value*} [failure {::celdra::linear::stamp {nodes {a} elements {{T t1 a 0 a 1e-3}}}}]]
} -result {1 1}

test linear-stamp-unlisted-node {an element on an unlisted node fails and names the node} -body {
    string match {*names node b, which the circuit does not list*} \
        [failure {::celdra::linear::stamp {nodes {a} elements {{G r1 a b 1e-3}}}}]
} -result 1

test linear-stamp-node-twice {a node listed twice fails} -body {
    string match {*node a is listed twice*} [failure {::celdra::linear::stamp {nodes {a b a} elements {{G r1 a 0 1}}}}]
} -result 1

test linear-stamp-ground-listed {ground listed as a node fails} -body {
    string match {*ground*} [failure {::celdra::linear::stamp {nodes {a 0} elements {{G r1 a 0 1}}}}]
} -result 1

test linear-stamp-not-number {a value that is not a number fails and names it} -body {
    list [string match {*'1k', which is not a number*} [failure {::celdra::linear::stamp {nodes {a} elements {{G r1 a 0 1k}}}}]] \
        [string match {*not a number*} [failure {::celdra::linear::stamp {nodes {a} elements {{C c1 a 0 NaN}}}}]]
} -result {1 1}

test linear-stamp-duplicate-name {an element name given twice fails, across kinds too} -body {
    string match {*element x1 is given twice*} \
        [failure {::celdra::linear::stamp {nodes {a} elements {{G x1 a 0 1} {C x1 a 0 1e-12}}}}]
} -result 1

test linear-stamp-missing-key {a circuit without nodes or elements fails} -body {
    list [string match {*no nodes*} [failure {::celdra::linear::stamp {elements {{G r1 a 0 1}}}}]] \
        [string match {*no elements*} [failure {::celdra::linear::stamp {nodes {a}}}]]
} -result {1 1}

test linear-singular-dc {a node held only by a capacitor is singular at DC and solves above it} -body {
    set stamped [::celdra::linear::stamp {nodes {a b} elements {{I i1 0 a 1e-6} {G r1 a 0 1e-3} {C c1 a b 1e-12}}}]
    set message [failure {::celdra::linear::solveAt $stamped 0}]
    lassign [lindex [::celdra::linear::solveAt $stamped 1e6] 0] xr xi
    list [string match {*circuit is singular*} $message] \
        [expr {abs([lindex $xr 0] - 1e-3) < 1e-15 && abs([lindex $xr 1] - 1e-3) < 1e-15}] \
        [expr {abs([lindex $xi 0]) < 1e-15 && abs([lindex $xi 1]) < 1e-15}]
} -result {1 1 1}

test linear-ac-unknown-probe {a probe on a node the circuit lacks fails} -body {
    string match {*no node nowhere*} [failure {::celdra::linear::ac [onePoleCircuit $onePole] {1e3} nowhere}]
} -result 1

puts "linear: one-pole amplifier"

test linear-one-pole-response {magnitude and phase follow A0 / (1 + j f/fp) to 1e-6} -body {
    set misses {}
    foreach ratio {0.001 0.1 0.5 1 2 10 99.99 1000} {
        set f [expr {$ratio * $fp}]
        lassign [lindex [::celdra::linear::ac [onePoleCircuit $onePole] [list $f] out] 0] - re im
        set magnitude [expr {$A0 / sqrt(1.0 + $ratio * $ratio)}]
        set phase [expr {-atan($ratio) * 180.0 / $pi}]
        if {![near $magnitude [expr {hypot($re, $im)}] 1e-6] || abs(atan2($im, $re) * 180.0 / $pi - $phase) > 1e-6} {
            lappend misses $ratio
        }
    }
    set misses
} -result {}

test linear-one-pole-inverting {the inverting stage gives -A0 at low frequency} -body {
    lassign [lindex [::celdra::linear::ac [onePoleCircuit $onePole 1.0 -1] [list [expr {1e-3 * $fp}]] out] 0] - re im
    near [expr {-$A0}] $re 1e-6
} -result 1

test linear-one-pole-readout {readout gives the exact unity-gain frequency and phase margin} -body {
    set ugf [expr {$fp * sqrt($A0 * $A0 - 1.0)}]
    set pm [expr {180.0 - atan($ugf / $fp) * 180.0 / $pi}]
    set result [::celdra::linear::readout [::celdra::linear::ac [onePoleCircuit $onePole] [sweepAround 1 1e10 10 $ugf] out]]
    puts [format "  one pole: ugf %.6g Hz (exact %.6g), pm %.6f deg (exact %.6f)" \
        [dict get $result ugf_hz] $ugf [dict get $result pm_deg] $pm]
    list [near $ugf [dict get $result ugf_hz] 1e-6] [expr {abs([dict get $result pm_deg] - $pm) < 1e-6}] \
        [expr {abs([dict get $result dc_gain_db] - 20.0 * log10([cabs [onePoleAt 1.0]])) < 1e-9}]
} -result {1 1 1}

test linear-one-pole-scaled {a source of 10 mV scales the response by 0.01} -body {
    set f [expr {3.0 * $fp}]
    lassign [lindex [::celdra::linear::ac [onePoleCircuit $onePole 0.01] [list $f] out] 0] - re im
    set expected [onePoleAt $f]
    expr {[cabs [list [expr {$re - 0.01 * [lindex $expected 0]}] [expr {$im - 0.01 * [lindex $expected 1]}]]] < 1e-9 * [cabs $expected]}
} -result 1

puts "linear: two-stage Miller model"

test linear-miller-cc {the Miller model with Cc alone matches its exact transfer function} -body {
    lassign [millerExact $miller] numerator denominator
    against [::celdra::linear::ac [millerCircuit $miller] $millerFrequencies out] [list ratioAt $numerator $denominator] 1e-6
} -result ok

test linear-miller-factored {the factored form with the zero at +gm2/Cc matches the solver} -body {
    lassign [millerExact $miller] numerator denominator
    lassign [quadraticRoots $denominator] p1 p2
    set z [millerZero $miller]
    set gain [expr {[lindex $numerator 0] / [lindex $denominator 0]}]
    puts [format "  Cc alone: poles %.4g and %.4g Hz, zero %+.4g Hz" \
        [expr {$p1 / (2 * $pi)}] [expr {$p2 / (2 * $pi)}] [expr {$z / (2 * $pi)}]]
    list [near [expr {[dict get $miller gm2] / [dict get $miller Cc]}] $z 1e-12] \
        [against [::celdra::linear::ac [millerCircuit $miller] $millerFrequencies out] \
            [list factoredAt $gain [list $z] [list $p1 $p2]] 1e-6]
} -result {1 ok}

test linear-miller-sensitive {a closed form with pole and zero swapped, a mirrored zero, or a doubled Cc fails the comparison} -body {
    lassign [millerExact $miller] numerator denominator
    lassign [quadraticRoots $denominator] p1 p2
    set z [millerZero $miller]
    set gain [expr {[lindex $numerator 0] / [lindex $denominator 0]}]
    set response [::celdra::linear::ac [millerCircuit $miller] $millerFrequencies out]
    set doubled [::celdra::linear::ac [millerCircuit [dict replace $miller Cc [expr {2 * [dict get $miller Cc]}]]] $millerFrequencies out]
    lmap verdict [list \
        [against $response [list factoredAt $gain [list $p2] [list $p1 $z]] 1e-6] \
        [against $response [list factoredAt $gain [list [expr {-$z}]] [list $p1 $p2]] 1e-6] \
        [against $doubled [list ratioAt $numerator $denominator] 1e-6]] {
        expr {$verdict eq "ok" ? "passed" : "rejected"}
    }
} -result {rejected rejected rejected}

test linear-miller-rhp-phase {at the zero's frequency the phase has the right-half-plane sign} -body {
    lassign [millerExact $miller] numerator denominator
    set fz [expr {[millerZero $miller] / (2.0 * $pi)}]
    lassign [lindex [::celdra::linear::ac [millerCircuit $miller] [list $fz] out] 0] - re im
    set mirrored [list [lindex $numerator 0] [expr {-[lindex $numerator 1]}]]
    set right [angleBetween [list $re $im] [ratioAt $numerator $denominator $fz]]
    set left [angleBetween [list $re $im] [ratioAt $mirrored $denominator $fz]]
    puts [format "  phase against the right-half-plane zero %.2g deg, against the mirrored zero %.2f deg" $right $left]
    list [expr {abs($right) < 1e-6}] [expr {abs($left + 90.0) < 1.0}]
} -result {1 1}

test linear-miller-rz {with Rz = 2/gm2 the zero moves to the left half plane and the model still matches} -body {
    set nulled [dict replace $miller Rz [expr {2.0 / [dict get $miller gm2]}]]
    lassign [millerExact $nulled] numerator denominator
    set z [millerZero $nulled]
    set fz [expr {abs($z) / (2.0 * $pi)}]
    set frequencies [lsort -real [concat [::celdra::linear::decades 1 1e11 2] $fz]]
    set response [::celdra::linear::ac [millerCircuit $nulled] $frequencies out]
    lassign [lindex [::celdra::linear::ac [millerCircuit $nulled] [list $fz] out] 0] - re im
    set mirrored [list [lindex $numerator 0] [expr {-[lindex $numerator 1]}]]
    set left [angleBetween [list $re $im] [ratioAt $numerator $denominator $fz]]
    set right [angleBetween [list $re $im] [ratioAt $mirrored $denominator $fz]]
    puts [format "  Rz %.4g ohm: zero %+.4g Hz, phase against the mirrored zero %.2f deg" \
        [dict get $nulled Rz] [expr {$z / (2.0 * $pi)}] $right]
    list [expr {$z < 0}] [llength $denominator] [against $response [list ratioAt $numerator $denominator] 1e-6] \
        [expr {abs($left) < 1e-6}] [expr {abs($right - 90.0) < 1.0}]
} -result {1 4 ok 1 1}

test linear-miller-rz-below {with Rz below 1/gm2 the zero stays in the right half plane, further out} -body {
    set partial [dict replace $miller Rz [expr {0.5 / [dict get $miller gm2]}]]
    lassign [millerExact $partial] numerator denominator
    list [near [expr {2.0 * [millerZero $miller]}] [millerZero $partial] 1e-12] \
        [against [::celdra::linear::ac [millerCircuit $partial] $millerFrequencies out] [list ratioAt $numerator $denominator] 1e-6]
} -result {1 ok}

test linear-miller-readout {readout gives the exact unity-gain frequency and phase margin of the Miller model} -body {
    lassign [millerExact $miller] numerator denominator
    set ugf [unityAt [list apply {{numerator denominator f} {cabs [ratioAt $numerator $denominator $f]}} $numerator $denominator] 1e3 1e10]
    lassign [ratioAt $numerator $denominator $ugf] re im
    set pm [expr {180.0 + atan2($im, $re) * 180.0 / $pi}]
    set result [::celdra::linear::readout [::celdra::linear::ac [millerCircuit $miller] [sweepAround 1 1e10 10 $ugf] out]]
    puts [format "  Miller: ugf %.6g Hz (exact %.6g), pm %.4f deg (exact %.4f)" \
        [dict get $result ugf_hz] $ugf [dict get $result pm_deg] $pm]
    list [near $ugf [dict get $result ugf_hz] 1e-6] [expr {abs([dict get $result pm_deg] - $pm) < 1e-4}]
} -result {1 1}

puts "linear: sources and transfers"

test linear-voltage-source {an ideal source of 2 V drives an RC low-pass} -body {
    set circuit {nodes {in out} elements {{V vin in 0 2} {G r1 in out 1e-4} {C c1 out 0 1e-9}}}
    set fc [expr {1e-4 / (2.0 * $pi * 1e-9)}]
    set frequencies [list 0 [expr {0.1 * $fc}] $fc [expr {10 * $fc}]]
    list [against [::celdra::linear::ac $circuit $frequencies out] \
            [list apply {{fc f} {cdiv {2.0 0.0} [list 1.0 [expr {$f / $fc}]]}} $fc] 1e-9] \
        [against [::celdra::linear::ac $circuit [lrange $frequencies 1 end] in out] \
            [list apply {{fc f} {cdiv [list 0.0 [expr {2.0 * $f / $fc}]] [list 1.0 [expr {$f / $fc}]]}} $fc] 1e-9] \
        [lrange [lindex [::celdra::linear::ac $circuit {1e6} in] 0] 1 2]
} -result {ok ok {2.0 0.0}}

test linear-voltage-source-floating {a source between two loaded nodes splits its voltage by KCL} -body {
    set circuit {nodes {a b} elements {{I i1 0 a 1e-3} {G ra a 0 1e-3} {G rb b 0 1e-3} {V v1 a b 0.5}}}
    lmap point [::celdra::linear::ac $circuit {0 1e3} a] {
        expr {abs([lindex $point 1] - 0.75) < 1e-12 && [lindex $point 2] == 0.0}
    }
} -result {1 1}

test linear-current-source {a current source drives R parallel C with its sign} -body {
    set load {G ro out 0 1e-5}
    set cap {C cl out 0 1e-12}
    set forward [dict create nodes {out} elements [list {I i1 0 out 1e-6} $load $cap]]
    set reverse [dict create nodes {out} elements [list {I i1 out 0 1e-6} $load $cap]]
    set frequencies [list 1.0 $fp [expr {7 * $fp}]]
    set exact [list apply {{fp f} {cdiv {0.1 0.0} [list 1.0 [expr {$f / $fp}]]}} $fp]
    set negative [list apply {{fp f} {cdiv {-0.1 0.0} [list 1.0 [expr {$f / $fp}]]}} $fp]
    list [against [::celdra::linear::ac $forward $frequencies out] $exact 1e-9] \
        [against [::celdra::linear::ac $reverse $frequencies out] $negative 1e-9]
} -result {ok ok}

test linear-transfers-closed-form {a unit current into the one-pole output sees R / (1 + j f/fp)} -body {
    set stamped [::celdra::linear::stamp [onePoleCircuit $onePole]]
    set f [expr {2.5 * $fp}]
    lassign [::celdra::linear::transfers $stamped $f {{0 out} {out 0}} out] into outOf
    set exact [cdiv [list [dict get $onePole R] 0.0] [list 1.0 2.5]]
    list [expr {[cabs [list [expr {[lindex $into 0] - [lindex $exact 0]}] [expr {[lindex $into 1] - [lindex $exact 1]}]]] < 1e-9 * [cabs $exact]}] \
        [expr {[cabs [list [expr {[lindex $outOf 0] + [lindex $exact 0]}] [expr {[lindex $outOf 1] + [lindex $exact 1]}]]] < 1e-9 * [cabs $exact]}]
} -result {1 1}

test linear-transfers-against-ac {transfers match ac of the same injection with the circuit's sources at zero} -body {
    set nulled [dict replace $miller Rz [expr {2.0 / [dict get $miller gm2]}]]
    set circuit [millerCircuit $nulled]
    set quiet [dict replace $circuit elements [lreplace [dict get $circuit elements] 0 0 {V vin in 0 0}]]
    set f 3e6
    set injections {{0 n1} {out 0} {n1 out} {x 0}}
    set stamped [::celdra::linear::stamp $circuit]
    set verdicts {}
    foreach {plus minus} {out 0 out n1} {
        foreach injection $injections transfer [::celdra::linear::transfers $stamped $f $injections $plus $minus] {
            set injected [dict replace $quiet elements [concat [dict get $quiet elements] [list [list I inj {*}$injection 1.0]]]]
            lappend verdicts [against [::celdra::linear::ac $injected [list $f] $plus $minus] [list apply {{value f} {set value}} $transfer] 1e-9]
        }
    }
    set verdicts
} -result {ok ok ok ok ok ok ok ok}

test linear-transfers-unknown-node {an injection into a node the circuit lacks fails} -body {
    string match {*no node nowhere*} \
        [failure {::celdra::linear::transfers [::celdra::linear::stamp [onePoleCircuit $onePole]] 1e3 {{0 nowhere}} out}]
} -result 1

puts "linear: step response"

# RC low-pass with tau = 10 us
set rc {nodes {in out} elements {{V vin in 0 1} {G r1 in out 1e-4} {C c1 out 0 1e-9}}}
set tau 1e-5

test linear-step-rc {the RC step follows 1 - exp(-t/tau) within 0.5 %} -body {
    set dt [expr {$tau / 100}]
    set rows [::celdra::linear::step $rc [expr {5 * $tau}] $dt out]
    set times [lmap ratio {0.1 0.5 1 2 3 5} {expr {$ratio * $tau}}]
    list [llength $rows] [lindex $rows 0] [near [expr {$tau}] [lindex $rows 100 0] 1e-12] \
        [stepAgainst $rows $dt $times [list apply {{tau t} {expr {1.0 - exp(-$t / $tau)}}} $tau] 0.005]
} -result {501 {0.0 0.0} 1 ok}

test linear-step-scheme {the RC step takes two backward-Euler steps, then trapezoidal ones} -body {
    set a 0.01
    set rows [::celdra::linear::step $rc [expr {5 * $a * $tau}] [expr {$a * $tau}] out]
    set v1 [expr {$a / (1.0 + $a)}]
    set v2 [expr {($v1 + $a) / (1.0 + $a)}]
    set v3 [expr {((1.0 - $a / 2) * $v2 + $a) / (1.0 + $a / 2)}]
    set v4 [expr {((1.0 - $a / 2) * $v3 + $a) / (1.0 + $a / 2)}]
    lmap k {1 2 3 4} expected [list $v1 $v2 $v3 $v4] {
        near $expected [lindex $rows $k 1] 1e-12
    }
} -result {1 1 1 1}

test linear-step-rc-sensitive {the RC step with C doubled fails the same comparison} -body {
    set dt [expr {$tau / 100}]
    set doubled [dict replace $rc elements [lreplace [dict get $rc elements] 2 2 {C c1 out 0 2e-9}]]
    set rows [::celdra::linear::step $doubled [expr {5 * $tau}] $dt out]
    expr {[stepAgainst $rows $dt [list $tau [expr {2 * $tau}]] [list apply {{tau t} {expr {1.0 - exp(-$t / $tau)}}} $tau] 0.005] ne "ok"}
} -result 1

test linear-step-difference {the step across the resistor is exp(-t/tau)} -body {
    set dt [expr {$tau / 100}]
    set rows [::celdra::linear::step $rc [expr {3 * $tau}] $dt in out]
    stepAgainst $rows $dt [lmap ratio {0.2 1 2 3} {expr {$ratio * $tau}}] [list apply {{tau t} {expr {exp(-$t / $tau)}}} $tau] 0.005
} -result ok

test linear-step-source-node {a node held by an ideal source is 1 at every step, without trapezoidal ringing} -body {
    set dt [expr {$tau / 100}]
    set rows [::celdra::linear::step $rc [expr {$tau / 10}] $dt in]
    lsort -unique [lmap row [lrange $rows 1 end] {expr {abs([lindex $row 1] - 1.0) < 1e-12}}]
} -result 1

test linear-step-high-pass {a series capacitor passes the jump, then decays as exp(-t/tau)} -body {
    set circuit {nodes {in out} elements {{V vin in 0 1} {C c1 in out 1e-9} {G r1 out 0 1e-4}}}
    set dt [expr {$tau / 100}]
    set rows [::celdra::linear::step $circuit [expr {3 * $tau}] $dt out]
    stepAgainst $rows $dt [lmap ratio {0.01 0.1 0.5 1 2 3} {expr {$ratio * $tau}}] [list apply {{tau t} {expr {exp(-$t / $tau)}}} $tau] 0.005
} -result ok

test linear-step-one-pole {the one-pole amplifier rises as A0 vin (1 - exp(-t/RC)) within 0.5 %} -body {
    set time [expr {[dict get $onePole R] * [dict get $onePole C]}]
    set dt [expr {$time / 100}]
    set rows [::celdra::linear::step [onePoleCircuit $onePole 0.01] [expr {4 * $time}] $dt out]
    stepAgainst $rows $dt [lmap ratio {0.05 0.5 1 2 4} {expr {$ratio * $time}}] \
        [list apply {{gain time t} {expr {0.01 * $gain * (1.0 - exp(-$t / $time))}}} $A0 $time] 0.005
} -result ok

# Underdamped gm-C loop
# Node a integrates gm1 (vin - vb) on C1 and node b integrates gm2 va on C2,
# so vb/vin = gm1 gm2 / ((G1 + s C1)(G2 + s C2) + gm1 gm2).
set loop {gm1 1e-4 gm2 1e-4 G1 3e-5 G2 3e-5 C1 1e-12 C2 1e-12}

proc loopCircuit {parameters} {
    dict with parameters {}
    dict create nodes {in a b} elements [list {V vin in 0 1} \
        [list T g1 0 a in 0 $gm1] [list T f1 a 0 b 0 $gm1] [list G r1 a 0 $G1] [list C c1 a 0 $C1] \
        [list T g2 0 b a 0 $gm2] [list G r2 b 0 $G2] [list C c2 b 0 $C2]]
}

# Give the closed-form step of the loop at t
proc loopStep {parameters t} {
    dict with parameters {}
    set gain [expr {$gm1 * $gm2 / ($G1 * $G2 + $gm1 * $gm2)}]
    set w0 [expr {sqrt(($G1 * $G2 + $gm1 * $gm2) / ($C1 * $C2))}]
    set zeta [expr {($C1 * $G2 + $C2 * $G1) / ($C1 * $C2) / (2.0 * $w0)}]
    set wd [expr {$w0 * sqrt(1.0 - $zeta * $zeta)}]
    expr {$gain * (1.0 - exp(-$zeta * $w0 * $t) * (cos($wd * $t) + $zeta / sqrt(1.0 - $zeta * $zeta) * sin($wd * $t)))}
}

dict with loop {
    set loopGain [expr {$gm1 * $gm2 / ($G1 * $G2 + $gm1 * $gm2)}]
    set w0 [expr {sqrt(($G1 * $G2 + $gm1 * $gm2) / ($C1 * $C2))}]
    set zeta [expr {($C1 * $G2 + $C2 * $G1) / ($C1 * $C2) / (2.0 * $w0)}]
}
set loopDt [expr {1.0 / ($w0 * 100)}]
set loopTimes [lmap ratio {0.5 1 2 3 5 8 12 20} {expr {$ratio / $w0}}]
lappend loopTimes [expr {$pi / ($w0 * sqrt(1.0 - $zeta * $zeta))}]

test linear-step-underdamped {the underdamped loop follows its closed form within 1 % of the final value} -body {
    set rows [::celdra::linear::step [loopCircuit $loop] [expr {25.0 / $w0}] $loopDt b]
    set peak [tcl::mathfunc::max {*}[lmap row $rows {lindex $row 1}]]
    set overshoot [expr {exp(-$pi * $zeta / sqrt(1.0 - $zeta * $zeta))}]
    puts [format "  zeta %.3f, f0 %.4g Hz, overshoot %.2f %% (exact %.2f %%)" $zeta [expr {$w0 / (2 * $pi)}] \
        [expr {100.0 * ($peak / $loopGain - 1.0)}] [expr {100.0 * $overshoot}]]
    list [stepAgainst $rows $loopDt $loopTimes [list loopStep $loop] 0.01 $loopGain] \
        [expr {abs($peak / $loopGain - 1.0 - $overshoot) < 0.01}]
} -result {ok 1}

test linear-step-underdamped-sensitive {a doubled C2 or a wrong damping fails the same comparison} -body {
    set doubled [::celdra::linear::step [loopCircuit [dict replace $loop C2 2e-12]] [expr {25.0 / $w0}] $loopDt b]
    set rows [::celdra::linear::step [loopCircuit $loop] [expr {25.0 / $w0}] $loopDt b]
    list [expr {[stepAgainst $doubled $loopDt $loopTimes [list loopStep $loop] 0.01 $loopGain] ne "ok"}] \
        [expr {[stepAgainst $rows $loopDt $loopTimes [list loopStep [dict replace $loop G1 1.5e-5 G2 1.5e-5]] 0.01 $loopGain] ne "ok"}]
} -result {1 1}

test linear-step-bad-times {a stop not beyond one step, a step not above zero or a time that is not a number fails} -body {
    lmap arguments {{1e-6 1e-6} {1e-5 0} {1e-5 -1e-7} {abc 1e-7} {1e-5 NaN}} {
        string match {no transient to *} [failure {::celdra::linear::step $rc {*}$arguments out}]
    }
} -result {1 1 1 1 1}

test linear-step-unknown-probe {a step probe on a node the circuit lacks fails} -body {
    string match {*no node nowhere*} [failure {::celdra::linear::step $rc 1e-5 1e-7 out nowhere}]
} -result 1

puts "linear: readout"

test linear-readout-interpolation {the crossing is interpolated in log f and dB, the phase along with it} -body {
    set result [::celdra::linear::readout {{1e3 10 0} {1e4 0 -0.001}}]
    list [near [expr {10 ** 3.25}] [dict get $result ugf_hz] 1e-12] [expr {abs([dict get $result pm_deg] - 157.5) < 1e-9}] \
        [expr {abs([dict get $result dc_gain_db] - 20.0) < 1e-12}]
} -result {1 1 1}

test linear-readout-coarse {a sweep of ten points a decade reads the one-pole crossing to 1e-4} -body {
    set ugf [expr {$fp * sqrt($A0 * $A0 - 1.0)}]
    set pm [expr {180.0 - atan($ugf / $fp) * 180.0 / $pi}]
    set result [::celdra::linear::readout [::celdra::linear::ac [onePoleCircuit $onePole] [::celdra::linear::decades 1 1e10 10] out]]
    list [near $ugf [dict get $result ugf_hz] 1e-4] [expr {abs([dict get $result pm_deg] - $pm) < 1e-2}]
} -result {1 1}

test linear-readout-below {a response below 0 dB from the start never crosses} -body {
    string match {*never crosses 0 dB*} [failure {::celdra::linear::readout {{1 0.5 0} {10 0.2 -0.1} {100 0.01 -0.05}}}]
} -result 1

test linear-readout-above {a sweep that ends above 0 dB never crosses} -body {
    set message [failure {::celdra::linear::readout [::celdra::linear::ac [onePoleCircuit $onePole] [::celdra::linear::decades 1 1e6 10] out]}]
    string match {*still*never crosses 0 dB*} $message
} -result 1

test linear-readout-twice {a response that dips below 0 dB and rises again crosses twice} -body {
    string match {*crosses 0 dB 2 times*} [failure {::celdra::linear::readout {{1 10 0} {10 0.5 -0.1} {100 3 -0.5}}}]
} -result 1

test linear-readout-inverting {a response with phase 180 degrees at DC is refused as inverting} -body {
    list [string match {*inverting*} [failure {::celdra::linear::readout {{1 -100 0} {1e3 -0.1 0}}}]] \
        [string match {*inverting*} [failure {::celdra::linear::readout \
            [::celdra::linear::ac [onePoleCircuit $onePole 1.0 -1] [::celdra::linear::decades 1 1e10 10] out]}]]
} -result {1 1}

test linear-readout-few-points {fewer than two points fail} -body {
    lmap response {{} {{1 10 0}}} {
        string match {*at least two points*} [failure {::celdra::linear::readout $response}]
    }
} -result {1 1}

test linear-readout-not-number {a point that holds a non-number fails and names it} -body {
    list [string match {*'abc', which is not a number*} [failure {::celdra::linear::readout {{1 10 0} {10 abc 0}}}]] \
        [string match {*not a number*} [failure {::celdra::linear::readout {{1 10 0} {NaN 0.1 0}}}]]
} -result {1 1}

test linear-readout-not-rising {frequencies that fall, repeat or start at zero fail} -body {
    lmap response {{{10 10 0} {1 0.1 0}} {{10 10 0} {10 0.1 0}} {{0 10 0} {10 0.1 0}}} {
        string match {*does not rise*} [failure {::celdra::linear::readout $response}]
    }
} -result {1 1 1}

test linear-readout-short-point {a point with two fields fails} -body {
    string match {*point 2 is not {f re im}*} [failure {::celdra::linear::readout {{1 10 0} {10 0.1} {100 0.01 0}}}]
} -result 1

test linear-readout-zero {a response that is zero at a point fails} -body {
    string match {*zero at*} [failure {::celdra::linear::readout {{1 10 0} {10 0 0} {100 0.01 0}}}]
} -result 1

# Three non-inverting stages, poles at 1, 3 and 10 kHz, 60 dB at DC
set threePoles {1e3 3e3 10e3}

proc threePoleCircuit {poles} {
    set elements {{V vin in 0 1}}
    set previous in
    set number 0
    foreach pole $poles {
        incr number
        set C [expr {1e-4 / (2.0 * acos(-1) * $pole)}]
        lappend elements [list T g$number 0 n$number $previous 0 1e-3] [list G r$number n$number 0 1e-4] \
            [list C c$number n$number 0 $C]
        set previous n$number
    }
    dict create nodes [list in n1 n2 n3] elements $elements
}

test linear-readout-unwrap {a three-pole response past -180 degrees at the crossing gives a negative phase margin} -body {
    set magnitude [list apply {{poles f} {
        set value 1000.0
        foreach pole $poles {
            set value [expr {$value / hypot(1.0, $f / $pole)}]
        }
        set value
    }} $threePoles]
    set ugf [unityAt $magnitude 1e3 1e6]
    set phase 0.0
    foreach pole $threePoles {
        set phase [expr {$phase - atan($ugf / $pole) * 180.0 / $pi}]
    }
    set pm [expr {180.0 + $phase}]
    set result [::celdra::linear::readout [::celdra::linear::ac [threePoleCircuit $threePoles] [sweepAround 10 1e7 20 $ugf] n3]]
    puts [format "  three poles: ugf %.6g Hz (exact %.6g), pm %.4f deg (exact %.4f)" \
        [dict get $result ugf_hz] $ugf [dict get $result pm_deg] $pm]
    list [expr {[dict get $result pm_deg] < 0}] [near $ugf [dict get $result ugf_hz] 1e-6] \
        [expr {abs([dict get $result pm_deg] - $pm) < 1e-4}] [expr {abs([dict get $result dc_gain_db] - 60.0) < 1e-3}]
} -result {1 1 1 1}

puts "linear: crossing"

test linear-crossing-one-pole {crossing reads the one-pole crossing and margin as readout does} -body {
    set response [::celdra::linear::ac [onePoleCircuit $onePole] [::celdra::linear::decades 1 1e10 10] out]
    set read [::celdra::linear::crossing $response]
    set followed [::celdra::linear::readout $response]
    list [near [dict get $followed ugf_hz] [dict get $read ugf_hz] 1e-12] \
        [expr {abs([dict get $read pm_deg] - [dict get $followed pm_deg]) < 1e-9}] [lsort [dict keys $read]]
} -result {1 1 {pm_deg ugf_hz}}

test linear-crossing-three-poles {crossing reads the negative margin of the three-pole response past -180 degrees as readout does} -body {
    set response [::celdra::linear::ac [threePoleCircuit $threePoles] [::celdra::linear::decades 10 1e7 20] n3]
    set read [::celdra::linear::crossing $response]
    set followed [::celdra::linear::readout $response]
    list [expr {[dict get $read pm_deg] < 0}] [expr {abs([dict get $read pm_deg] - [dict get $followed pm_deg]) < 1e-9}]
} -result {1 1}

test linear-crossing-inverting {an inverting start, which readout refuses, is read from the crossing alone} -body {
    set response {{1e3 -10 0} {1e4 0 -0.001}}
    list [dict get [::celdra::linear::crossing $response] pm_deg] \
        [string match {*inverting*} [failure {::celdra::linear::readout $response}]]
} -result {22.5 1}

test linear-crossing-turned {a phase followed past +180 degrees, as in a loop with a right-half-plane pole, gives a margin a whole turn below readout's} -body {
    set response {{1 10 0} {10 9 9} {100 -9 9} {1e3 -9 -9} {1e4 -0.001 -0.1}}
    set read [::celdra::linear::crossing $response]
    set followed [::celdra::linear::readout $response]
    list [format %.6f [dict get $read pm_deg]] [format %.6f [expr {[dict get $followed pm_deg] - [dict get $read pm_deg]}]]
} -result {68.319378 360.000000}

test linear-crossing-half-turn {the margin is brought into (-180, 180], just inside on either side of a phase of 0 at the crossing} -body {
    lmap im {-1e-4 0 1e-4} {
        format %.4f [dict get [::celdra::linear::crossing [list {1 10 0} [list 10 0.1 $im]]] pm_deg]
    }
} -result {179.9714 180.0000 -179.9714}

test linear-crossing-below {a response below 0 dB from the start fails} -body {
    failure {::celdra::linear::crossing {{1 0.5 0} {10 0.2 -0.1}}}
} -match glob -result {*never crosses 0 dB*}

test linear-crossing-above {a response that ends above 0 dB fails} -body {
    failure {::celdra::linear::crossing {{1 10 0} {10 2 -1}}}
} -match glob -result {*still*never crosses 0 dB*}

test linear-crossing-twice {a response that crosses 0 dB twice fails} -body {
    failure {::celdra::linear::crossing {{1 10 0} {10 0.5 -0.1} {100 3 -0.5}}}
} -match glob -result {*crosses 0 dB 2 times*}

test linear-crossing-zero {a response that is zero at a point fails} -body {
    failure {::celdra::linear::crossing {{1 10 0} {10 0 0} {100 0.01 0}}}
} -match glob -result {*zero at*}

test linear-crossing-garbled {a point that is not a number or a response of one point fails} -body {
    list [failure {::celdra::linear::crossing {{1 10 0} {10 abc 0}}}] [failure {::celdra::linear::crossing {{1 10 0}}}]
} -match glob -result {{*'abc', which is not a number*} {*at least two points*}}

puts "linear: decades"

test linear-decades-whole {three decades at ten a decade give 31 points from low to high} -body {
    set frequencies [::celdra::linear::decades 1e3 1e6 10]
    list [llength $frequencies] [lindex $frequencies 0] [near 1e6 [lindex $frequencies end] 1e-12] \
        [near [expr {1e3 * 10 ** 0.1}] [lindex $frequencies 1] 1e-12] [near 1e4 [lindex $frequencies 10] 1e-12]
} -result {31 1000.0 1 1 1}

test linear-decades-part {a sweep over part of a decade ends at the first point at or past high} -body {
    set frequencies [::celdra::linear::decades 1 500 10]
    list [llength $frequencies] [near [expr {10 ** 2.7}] [lindex $frequencies end] 1e-12] \
        [expr {[lindex $frequencies end-1] < 500}] [::celdra::linear::decades 1 10 1]
} -result {28 1 1 {1.0 10.0}}

test linear-decades-rising {every point of a sweep rises by the same ratio} -body {
    set frequencies [::celdra::linear::decades 0.5 2e9 7]
    set ratio [expr {10 ** (1.0 / 7)}]
    set misses 0
    foreach low [lrange $frequencies 0 end-1] high [lrange $frequencies 1 end] {
        if {![near $ratio [expr {$high / $low}] 1e-12]} {
            incr misses
        }
    }
    set misses
} -result 0

test linear-decades-bad {a low end at or below zero, a high end not above low or fewer than one point a decade fails} -body {
    lmap arguments {{0 10 10} {-1 10 10} {10 10 10} {100 10 10} {1 10 0} {1 10 0.5}} {
        string match {no frequency sweep from *} [failure {::celdra::linear::decades {*}$arguments}]
    }
} -result {1 1 1 1 1 1}

test linear-decades-garbled {a word or an overflowing end in place of a number fails plainly} -body {
    lmap arguments {{1 10 abc} {1 abc 10} {abc 10 10} {1 1e400 1}} {
        string match {no frequency sweep from *} [failure {::celdra::linear::decades {*}$arguments}]
    }
} -result {1 1 1 1}

test linear-decades-integers {whole-number ends give the same sweep as their doubles} -body {
    list [::celdra::linear::decades 3 10 10] [expr {[::celdra::linear::decades 3 10 10] eq [::celdra::linear::decades 3.0 10.0 10]}] \
        [expr {[lindex [::celdra::linear::decades 3 10 10] end] >= 10}]
} -match glob -result {* 1 1}

puts "linear: whole-number inputs and singular circuits"

test linear-solve-integers {whole-number matrix entries are solved in floating point} -body {
    lassign [lindex [::celdra::linear::complexSolve {{1 2} {3 4}} {{0 0} {0 0}} {{5 6}}] 0] xr xi
    list [format %.9f [lindex $xr 0]] [format %.9f [lindex $xr 1]] $xi
} -result {-4.000000000 4.500000000 {0.0 0.0}}

test linear-step-integers {a whole-number stop and step give the same count of rows as their doubles} -body {
    set circuit {nodes a elements {{G r a 0 1} {C c a 0 1} {I i 0 a 1}}}
    list [llength [::celdra::linear::step $circuit 5 2 a]] [llength [::celdra::linear::step $circuit 5.0 2.0 a]]
} -result {4 4}

test linear-floating-network {a network with no path to ground fails at DC in both ratios of its resistors} -body {
    lmap values {{0.1 0.7 0.29} {0.1 0.3 0.29}} {
        lassign $values g1 g2 g3
        set circuit [dict create nodes {a b c} elements [list [list G r1 a b $g1] [list G r2 b c $g2] [list G r3 c a $g3] {I i1 a b 1e-3}]]
        list [string match {*singular*} [failure {::celdra::linear::ac $circuit 0 a}]] \
            [string match {*singular*} [failure {::celdra::linear::step $circuit 1 0.1 a}]]
    }
} -result {{1 1} {1 1}}

test linear-small-admittance {a node held only by 1 fF at 1 Hz beside a 1 S resistor is still solved} -body {
    set circuit {nodes {a b} elements {{V v a 0 1} {G r a b 1.0} {C c b 0 1e-15} {C tiny b 0 0}}}
    lassign [lindex [::celdra::linear::ac $circuit 1.0 b] 0] f re im
    list [format %.6f $re] [expr {abs($im) < 1e-9}]
} -result {1.000000 1}

cleanupTests
