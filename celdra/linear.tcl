# Celdra linear circuit analysis

package provide celdra 0.1

namespace eval ::celdra::linear {

    # Element kinds and the number of nets each takes
    variable kinds {G 2 C 2 I 2 T 4 V 2}

    # Pivot below this, in rows scaled to a largest entry of 1, taken as singular
    variable Singular 1e-12
}

# A circuit is a dict: nodes (names, ground is 0) and elements, each a list
#   G name a b siemens       conductance between a and b
#   C name a b farads        capacitance between a and b
#   I name a b amperes       source current from a through the source to b
#   T name a b c d siemens   current siemens*(v(c)-v(d)) from a through the element to b
#   V name a b volts         ideal source with v(a) - v(b) = volts
# Sources take their value as the amplitude of an AC analysis and as the
# height of a step at t = 0 in a transient.

# Stamping

# Build the real matrices G and C and the source vector b of the modified
# nodal equations (G + sC) x = b. Unknowns are the node voltages, then one
# current for each V element.
proc ::celdra::linear::stamp {circuit} {
    variable kinds

    foreach key {nodes elements} {
        if {![dict exists $circuit $key]} {
            Fail "circuit has no $key"
        }
    }
    set index [dict create]
    set count 0
    foreach node [dict get $circuit nodes] {
        if {$node eq "0"} {
            Fail "node 0 is the ground and is not listed"
        }
        if {[dict exists $index $node]} {
            Fail "node $node is listed twice"
        }
        dict set index $node $count
        incr count
    }
    set branches 0
    foreach element [dict get $circuit elements] {
        if {[lindex $element 0] eq "V"} {
            incr branches
        }
    }
    set size [expr {$count + $branches}]
    if {$size == 0} {
        Fail "circuit has no unknowns"
    }
    set row [lrepeat $size 0.0]
    set G [lrepeat $size $row]
    set C $G
    set b $row

    set branch $count
    set names [dict create]
    foreach element [dict get $circuit elements] {
        set kind [lindex $element 0]
        if {![dict exists $kinds $kind]} {
            Fail "element '$element' is of unknown kind $kind"
        }
        set nets [dict get $kinds $kind]
        if {[llength $element] != $nets + 3} {
            Fail "element '$element' needs a name, $nets nets and a value"
        }
        set name [lindex $element 1]
        if {[dict exists $names $name]} {
            Fail "element $name is given twice"
        }
        dict set names $name 1
        set value [lindex $element end]
        if {![::celdra::finite $value]} {
            Fail "element $name has value '$value', which is not a number"
        }
        set value [expr {double($value)}]
        set at {}
        foreach net [lrange $element 2 [expr {1 + $nets}]] {
            if {$net eq "0"} {
                lappend at -1
            } elseif {[dict exists $index $net]} {
                lappend at [dict get $index $net]
            } else {
                Fail "element $name names node $net, which the circuit does not list"
            }
        }
        switch -- $kind {
            G {
                lassign $at p n
                Add G $p $p $value; Add G $n $n $value
                Add G $p $n [expr {-$value}]; Add G $n $p [expr {-$value}]
            }
            C {
                lassign $at p n
                Add C $p $p $value; Add C $n $n $value
                Add C $p $n [expr {-$value}]; Add C $n $p [expr {-$value}]
            }
            I {
                lassign $at p n
                AddVector b $p [expr {-$value}]
                AddVector b $n $value
            }
            T {
                lassign $at p n cp cn
                Add G $p $cp $value; Add G $p $cn [expr {-$value}]
                Add G $n $cp [expr {-$value}]; Add G $n $cn $value
            }
            V {
                lassign $at p n
                Add G $p $branch 1.0; Add G $n $branch -1.0
                Add G $branch $p 1.0; Add G $branch $n -1.0
                AddVector b $branch $value
                incr branch
            }
        }
    }
    return [dict create index $index size $size G $G C $C b $b]
}

proc ::celdra::linear::Add {matrix i j value} {
    upvar 1 $matrix m
    if {$i < 0 || $j < 0} {
        return
    }
    lset m $i $j [expr {[lindex $m $i $j] + $value}]
}

proc ::celdra::linear::AddVector {vector i value} {
    upvar 1 $vector v
    if {$i < 0} {
        return
    }
    lset v $i [expr {[lindex $v $i] + $value}]
}

# Complex solution

# Solve (A + jB) x = rhs for each right-hand side by Gaussian elimination with
# partial pivoting. rhs lists real vectors. Returns one {re im} pair of lists
# for each right-hand side.
proc ::celdra::linear::complexSolve {A B rhsList} {
    variable Singular
    set n [llength $A]
    set count [llength $rhsList]

    # Augment the rows with every right-hand side, each row scaled to a largest entry of 1
    set re {}
    set im {}
    for {set i 0} {$i < $n} {incr i} {
        set scale 0.0
        foreach a [lindex $A $i] b [lindex $B $i] {
            set scale [expr {max($scale, double(abs($a) + abs($b)))}]
        }
        if {$scale == 0.0} {
            Fail "the circuit is singular (unknown [expr {$i + 1}] appears in no equation)"
        }
        set rowRe [lmap value [lindex $A $i] {expr {$value / $scale}}]
        set rowIm [lmap value [lindex $B $i] {expr {$value / $scale}}]
        foreach rhs $rhsList {
            lappend rowRe [expr {[lindex $rhs $i] / $scale}]
            lappend rowIm 0.0
        }
        lappend re $rowRe
        lappend im $rowIm
    }
    set width [expr {$n + $count}]

    # Eliminate below each pivot
    for {set k 0} {$k < $n} {incr k} {
        set best $k
        set size -1.0
        for {set i $k} {$i < $n} {incr i} {
            set magnitude [expr {abs([lindex $re $i $k]) + abs([lindex $im $i $k])}]
            if {$magnitude > $size} {
                set size $magnitude
                set best $i
            }
        }
        if {$size <= $Singular} {
            Fail "the circuit is singular (unknown [expr {$k + 1}] has no independent equation)"
        }
        if {$best != $k} {
            set swap [lindex $re $k]; lset re $k [lindex $re $best]; lset re $best $swap
            set swap [lindex $im $k]; lset im $k [lindex $im $best]; lset im $best $swap
        }
        set pr [lindex $re $k $k]
        set pi [lindex $im $k $k]
        set denominator [expr {$pr * $pr + $pi * $pi}]
        set rowRe [lindex $re $k]
        set rowIm [lindex $im $k]
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set ar [lindex $re $i $k]
            set ai [lindex $im $i $k]
            if {$ar == 0.0 && $ai == 0.0} {
                continue
            }
            # factor = a / pivot
            set fr [expr {($ar * $pr + $ai * $pi) / $denominator}]
            set fi [expr {($ai * $pr - $ar * $pi) / $denominator}]
            set targetRe [lindex $re $i]
            set targetIm [lindex $im $i]
            for {set j $k} {$j < $width} {incr j} {
                set br [lindex $rowRe $j]
                set bi [lindex $rowIm $j]
                if {$br == 0.0 && $bi == 0.0} {
                    continue
                }
                lset targetRe $j [expr {[lindex $targetRe $j] - ($fr * $br - $fi * $bi)}]
                lset targetIm $j [expr {[lindex $targetIm $j] - ($fr * $bi + $fi * $br)}]
            }
            lset re $i $targetRe
            lset im $i $targetIm
        }
    }

    # Substitute back for each right-hand side
    set solutions {}
    for {set r 0} {$r < $count} {incr r} {
        set column [expr {$n + $r}]
        set xr [lrepeat $n 0.0]
        set xi [lrepeat $n 0.0]
        for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
            set sr [lindex $re $i $column]
            set si [lindex $im $i $column]
            for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
                set ar [lindex $re $i $j]
                set ai [lindex $im $i $j]
                set vr [lindex $xr $j]
                set vi [lindex $xi $j]
                set sr [expr {$sr - ($ar * $vr - $ai * $vi)}]
                set si [expr {$si - ($ar * $vi + $ai * $vr)}]
            }
            set pr [lindex $re $i $i]
            set pi [lindex $im $i $i]
            set denominator [expr {$pr * $pr + $pi * $pi}]
            lset xr $i [expr {($sr * $pr + $si * $pi) / $denominator}]
            lset xi $i [expr {($si * $pr - $sr * $pi) / $denominator}]
        }
        lappend solutions [list $xr $xi]
    }
    return $solutions
}

# AC analysis

# Solve the circuit at a frequency for its own sources and for further
# right-hand sides. Returns the solutions as {re im} pairs, own sources first.
proc ::celdra::linear::solveAt {stamped frequency {extra {}}} {
    set w [expr {2.0 * acos(-1) * $frequency}]
    set B [lmap row [dict get $stamped C] {lmap value $row {expr {$w * $value}}}]
    return [complexSolve [dict get $stamped G] $B [concat [list [dict get $stamped b]] $extra]]
}

# Response v(plus) - v(minus) at each frequency: a list of {f re im}
proc ::celdra::linear::ac {circuit frequencies plus {minus 0}} {
    set stamped [stamp $circuit]
    set response {}
    foreach frequency $frequencies {
        lassign [lindex [solveAt $stamped $frequency] 0] xr xi
        lassign [difference $stamped $xr $xi $plus $minus] re im
        lappend response [list $frequency $re $im]
    }
    return $response
}

# v(plus) - v(minus) from a solution
proc ::celdra::linear::difference {stamped xr xi plus {minus 0}} {
    set index [dict get $stamped index]
    set re 0.0
    set im 0.0
    foreach node [list $plus $minus] sign {1.0 -1.0} {
        if {$node eq "0"} {
            continue
        }
        if {![dict exists $index $node]} {
            Fail "no node $node in the circuit"
        }
        set i [dict get $index $node]
        set re [expr {$re + $sign * [lindex $xr $i]}]
        set im [expr {$im + $sign * [lindex $xi $i]}]
    }
    return [list $re $im]
}

# Transfer from a unit current injected from a through the circuit to b
# (into node b, out of node a) to v(plus) - v(minus), for each injection at
# one frequency. Returns a list of {re im}.
proc ::celdra::linear::transfers {stamped frequency injections plus {minus 0}} {
    set index [dict get $stamped index]
    set size [dict get $stamped size]
    set extra {}
    foreach injection $injections {
        lassign $injection a b
        set rhs [lrepeat $size 0.0]
        foreach node [list $a $b] value {-1.0 1.0} {
            if {$node eq "0"} {
                continue
            }
            if {![dict exists $index $node]} {
                Fail "no node $node in the circuit"
            }
            lset rhs [dict get $index $node] $value
        }
        lappend extra $rhs
    }
    set result {}
    foreach solution [lrange [solveAt $stamped $frequency $extra] 1 end] {
        lassign $solution xr xi
        lappend result [difference $stamped $xr $xi $plus $minus]
    }
    return $result
}

# Frequencies from low to high, a given number per decade
proc ::celdra::linear::decades {low high perDecade} {
    if {![::celdra::finite $low] || ![::celdra::finite $high] || ![string is integer -strict $perDecade]
            || $low <= 0 || $high <= $low || $perDecade < 1} {
        Fail "no frequency sweep from $low to $high Hz at $perDecade points a decade"
    }
    set count [expr {int(ceil(log10(double($high) / $low) * $perDecade - 1e-9))}]
    set frequencies {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend frequencies [expr {$low * 10.0 ** (double($i) / $perDecade)}]
    }
    return $frequencies
}

# Transient

# Step response of the circuit, every source stepping from zero to its value
# at t = 0 from a state of rest. Trapezoidal steps follow two backward-Euler
# steps, which damp the jump of nodes without capacitance. Returns a list of
# {t v} with v = v(plus) - v(minus), one row a step from t = 0.
proc ::celdra::linear::step {circuit stop dt plus {minus 0}} {
    if {![::celdra::finite $stop] || ![::celdra::finite $dt] || $dt <= 0 || $stop <= $dt} {
        Fail "no transient to $stop s in steps of $dt s"
    }
    set stamped [stamp $circuit]
    set G [dict get $stamped G]
    set C [dict get $stamped C]
    set b [dict get $stamped b]
    set n [dict get $stamped size]
    set index [dict get $stamped index]
    set probes {}
    foreach node [list $plus $minus] sign {1.0 -1.0} {
        if {$node eq "0"} {
            continue
        }
        if {![dict exists $index $node]} {
            Fail "no node $node in the circuit"
        }
        lappend probes [dict get $index $node] $sign
    }

    # Backward Euler: (G + C/h) x1 = C/h x0 + b
    set euler [Factor [Combine $G $C 1.0 [expr {1.0 / $dt}]]]
    set trapezoid [Factor [Combine $G $C 1.0 [expr {2.0 / $dt}]]]
    set x [lrepeat $n 0.0]
    set rows [list [list 0.0 [Probe $x $probes]]]
    set steps [expr {int(round(double($stop) / $dt))}]
    for {set k 1} {$k <= $steps} {incr k} {
        if {$k <= 2} {
            set rhs [MatVec $C $x [expr {1.0 / $dt}]]
            set rhs [lmap r $rhs v $b {expr {$r + $v}}]
            set x [Substitute $euler $rhs]
        } else {
            # (G + 2C/h) x1 = (2C/h - G) x0 + 2b
            set cx [MatVec $C $x [expr {2.0 / $dt}]]
            set gx [MatVec $G $x 1.0]
            set rhs [lmap c $cx g $gx v $b {expr {$c - $g + 2.0 * $v}}]
            set x [Substitute $trapezoid $rhs]
        }
        lappend rows [list [expr {$k * $dt}] [Probe $x $probes]]
    }
    return $rows
}

proc ::celdra::linear::Probe {x probes} {
    set value 0.0
    foreach {i sign} $probes {
        set value [expr {$value + $sign * [lindex $x $i]}]
    }
    return $value
}

proc ::celdra::linear::Combine {G C a c} {
    lmap rowG $G rowC $C {lmap g $rowG v $rowC {expr {$a * $g + $c * $v}}}
}

proc ::celdra::linear::MatVec {M x scale} {
    lmap row $M {
        set sum 0.0
        foreach m $row v $x {
            if {$m != 0.0} {
                set sum [expr {$sum + $m * $v}]
            }
        }
        expr {$scale * $sum}
    }
}

# LU factors of a real matrix with partial pivoting: {lu permutation}
proc ::celdra::linear::Factor {M} {
    variable Singular
    set n [llength $M]

    # Scale each row to a largest entry of 1
    set scales {}
    set scaled {}
    foreach row $M {
        set scale 0.0
        foreach value $row {
            set scale [expr {max($scale, double(abs($value)))}]
        }
        if {$scale == 0.0} {
            Fail "the circuit is singular (unknown [expr {[llength $scales] + 1}] appears in no equation)"
        }
        lappend scales $scale
        lappend scaled [lmap value $row {expr {$value / $scale}}]
    }
    set M $scaled
    set permutation {}
    for {set i 0} {$i < $n} {incr i} {
        lappend permutation $i
    }
    for {set k 0} {$k < $n} {incr k} {
        set best $k
        set size -1.0
        for {set i $k} {$i < $n} {incr i} {
            if {abs([lindex $M $i $k]) > $size} {
                set size [expr {abs([lindex $M $i $k])}]
                set best $i
            }
        }
        if {$size <= $Singular} {
            Fail "the circuit is singular (unknown [expr {$k + 1}] has no independent equation)"
        }
        if {$best != $k} {
            set swap [lindex $M $k]; lset M $k [lindex $M $best]; lset M $best $swap
            set swap [lindex $permutation $k]; lset permutation $k [lindex $permutation $best]; lset permutation $best $swap
        }
        set pivot [lindex $M $k $k]
        set pivotRow [lindex $M $k]
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set a [lindex $M $i $k]
            if {$a == 0.0} {
                continue
            }
            set factor [expr {$a / $pivot}]
            set row [lindex $M $i]
            lset row $k $factor
            for {set j [expr {$k + 1}]} {$j < $n} {incr j} {
                set v [lindex $pivotRow $j]
                if {$v != 0.0} {
                    lset row $j [expr {[lindex $row $j] - $factor * $v}]
                }
            }
            lset M $i $row
        }
    }
    return [list $M $permutation $scales]
}

proc ::celdra::linear::Substitute {factors rhs} {
    lassign $factors lu permutation scales
    set n [llength $lu]
    set y {}
    foreach p $permutation {
        lappend y [expr {[lindex $rhs $p] / [lindex $scales $p]}]
    }
    for {set i 1} {$i < $n} {incr i} {
        set row [lindex $lu $i]
        set sum [lindex $y $i]
        for {set j 0} {$j < $i} {incr j} {
            set sum [expr {$sum - [lindex $row $j] * [lindex $y $j]}]
        }
        lset y $i $sum
    }
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set row [lindex $lu $i]
        set sum [lindex $y $i]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set sum [expr {$sum - [lindex $row $j] * [lindex $y $j]}]
        }
        lset y $i [expr {$sum / [lindex $row $i]}]
    }
    return $y
}

# Reading a response

# DC gain, unity-gain frequency and phase margin of an open-loop response,
# a list of {f re im} with rising frequencies. The gain at the first point is
# the DC gain. The phase is followed continuously from the first point, and
# the margin is 180 degrees plus the phase where the magnitude falls through
# 1. A response that is inverting at its first point, that never crosses
# unity, or that crosses it more than once is refused.
proc ::celdra::linear::readout {response} {
    set points [Points $response]
    set pi [expr {acos(-1)}]

    # Follow the phase from the first point
    set previous ""
    set offset 0.0
    set rows {}
    foreach point $points {
        lassign $point f re im
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude == 0.0} {
            Fail "the response is zero at [format %.4g $f] Hz"
        }
        set phase [expr {atan2($im, $re)}]
        if {$previous ne ""} {
            while {$phase + $offset - $previous > $pi} {
                set offset [expr {$offset - 2.0 * $pi}]
            }
            while {$phase + $offset - $previous < -$pi} {
                set offset [expr {$offset + 2.0 * $pi}]
            }
        }
        set previous [expr {$phase + $offset}]
        lappend rows [list $f [expr {20.0 * log10($magnitude)}] [expr {$previous * 180.0 / $pi}]]
    }

    lassign [lindex $rows 0] f0 gain0 phase0
    if {abs($phase0) > 90.0} {
        Fail [format "the response is inverting at %.4g Hz (phase %.1f degrees), so its sense is swapped" $f0 $phase0]
    }
    if {$gain0 <= 0.0} {
        Fail [format "the gain is %.2f dB at %.4g Hz, so the response never crosses 0 dB" $gain0 $f0]
    }

    # Find every crossing of 0 dB
    set crossings {}
    for {set i 1} {$i < [llength $rows]} {incr i} {
        lassign [lindex $rows [expr {$i - 1}]] fa ga pa
        lassign [lindex $rows $i] fb gb pb
        if {($ga > 0.0) != ($gb > 0.0)} {
            set share [expr {$ga / ($ga - $gb)}]
            set f [expr {10.0 ** (log10($fa) + $share * (log10($fb) - log10($fa)))}]
            lappend crossings [list $f [expr {$pa + $share * ($pb - $pa)}] [expr {$gb > $ga ? "up" : "down"}]]
        }
    }
    if {[llength $crossings] == 0} {
        Fail [format "the gain is still %.2f dB at %.4g Hz, so the response never crosses 0 dB" \
            [lindex $rows end 1] [lindex $rows end 0]]
    }
    if {[llength $crossings] > 1} {
        set where [lmap crossing $crossings {format "%s at %.4g Hz" [lindex $crossing 2] [lindex $crossing 0]}]
        Fail "the response crosses 0 dB [llength $crossings] times ([join $where {, }])"
    }
    lassign [lindex $crossings 0] ugf phase
    return [dict create dc_gain_db $gain0 ugf_hz $ugf pm_deg [expr {180.0 + $phase}]]
}

# Unity-gain frequency and phase margin of a loop gain read at its crossing
# alone, for a loop whose phase below the crossing says nothing of its
# sense: the common-mode loop with free inputs has a pole in the right half
# plane when it is opened, so its phase lies near 180 degrees below some kHz.
# The margin is 180 degrees plus the phase at the crossing, brought into
# (-180, 180], the angle between the loop gain there and -1. A response that
# starts below 0 dB, never crosses it or crosses it more than once is refused.
proc ::celdra::linear::crossing {response} {
    set points [Points $response]
    set pi [expr {acos(-1)}]

    # Find every crossing of 0 dB, with the phase followed between its two points
    set crossings {}
    set previous ""
    foreach point $points {
        lassign $point f re im
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude == 0.0} {
            Fail "the response is zero at [format %.4g $f] Hz"
        }
        set row [list $f [expr {20.0 * log10($magnitude)}] [expr {atan2($im, $re) * 180.0 / $pi}]]
        if {$previous eq ""} {
            if {[lindex $row 1] <= 0.0} {
                Fail [format "the gain is %.2f dB at %.4g Hz, so the response never crosses 0 dB" [lindex $row 1] $f]
            }
        } else {
            lassign $previous fa ga pa
            lassign $row fb gb pb
            if {($ga > 0.0) != ($gb > 0.0)} {
                set pb [expr {$pb - 360.0 * round(($pb - $pa) / 360.0)}]
                set share [expr {$ga / ($ga - $gb)}]
                set at [expr {10.0 ** (log10($fa) + $share * (log10($fb) - log10($fa)))}]
                lappend crossings [list $at [expr {$pa + $share * ($pb - $pa)}] [expr {$gb > $ga ? "up" : "down"}]]
            }
        }
        set previous $row
    }
    if {[llength $crossings] == 0} {
        Fail [format "the gain is still %.2f dB at %.4g Hz, so the response never crosses 0 dB" \
            [lindex $previous 1] [lindex $previous 0]]
    }
    if {[llength $crossings] > 1} {
        set where [lmap crossing $crossings {format "%s at %.4g Hz" [lindex $crossing 2] [lindex $crossing 0]}]
        Fail "the response crosses 0 dB [llength $crossings] times ([join $where {, }])"
    }
    lassign [lindex $crossings 0] ugf phase
    set margin [expr {180.0 + $phase}]
    set margin [expr {$margin - 360.0 * ceil(($margin - 180.0) / 360.0)}]
    return [dict create ugf_hz $ugf pm_deg $margin]
}

# Check a response: at least two points, numbers, rising frequencies
proc ::celdra::linear::Points {response} {
    if {[catch {llength $response} count] || $count < 2} {
        Fail "a response needs at least two points"
    }
    set last ""
    set number 0
    foreach point $response {
        incr number
        if {[catch {llength $point} length] || $length != 3} {
            Fail "point $number is not {f re im}: $point"
        }
        foreach value $point {
            if {![::celdra::finite $value]} {
                Fail "point $number holds '$value', which is not a number"
            }
        }
        set f [lindex $point 0]
        if {$f <= 0 || ($last ne "" && $f <= $last)} {
            Fail "point $number: frequency $f does not rise"
        }
        set last $f
    }
    return $response
}

proc ::celdra::linear::Fail {message} {
    return -code error -level 2 -errorcode {CELDRA LINEAR} $message
}
