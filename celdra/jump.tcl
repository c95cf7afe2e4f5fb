# Celdra large-signal step of the first integrator

package provide celdra 0.1

namespace eval ::celdra::size {

    # Plate edge of the settle bench and the window of its ring measurement
    variable edgeTime 1e-9
    variable jumpWindow 182.75e-9

    # Inputs during the step: 1 GOhm to the frozen DC loop and the released 1 nS hold
    variable inputLeak 1e-9
    variable releasedHold 1e-9

    # Saturated vds of the forward current under the first vds point of the tables
    variable forwardVds 0.6

    # Time steps: fixed through the edge, then grown while the nodes move little
    variable edgeStep 0.1e-9
    variable longestStep 1e-9
    variable stepChange 0.02
    variable shortestStep 1e-13

    # Newton iterations: tolerances, largest update and iteration limit
    variable newtonVoltage 1e-6
    variable newtonRelative 1e-4
    variable newtonLargest 0.3
    variable newtonLimit 40

    # I-V and charge surfaces by model, table corner, folder, L and finger width
    variable Surfaces [dict create]
    variable Charges [dict create]
}

# I-V surfaces

# Tables of a device around its finger width, as ::celdra::tables::lookup
# takes them, with their stamps for the caches of the surfaces. Returns a
# dict: stamps, parts ({table weight} by finger width), lengths (the L
# bracket), vgs, vds and vsb grids, and first, step and count of vgs.
proc ::celdra::size::Tables {model corner l finger folder} {
    foreach {name value} [list L $l "finger width" $finger] {
        if {![::celdra::finite $value] || $value <= 0} {
            Fail "$model: $name '$value' is not a positive number"
        }
    }

    # Take the tables around the finger width
    set widths $::celdra::tables::widths
    set finger [expr {min(max($finger, [lindex $widths 0]), [lindex $widths end])}]
    set parts {}
    set stamps {}
    set grid ""
    foreach {index weight} [::celdra::tables::Bracket $widths $finger W log] {
        set width [lindex $widths $index]
        if {[catch {::celdra::tables::load $model $corner $folder $width} table]} {
            Fail "$model at $corner: $table"
        }
        set path [dict get $table path]
        lappend stamps $path [file mtime $path]
        set here [dict get $table grid]
        if {$grid eq ""} {
            set grid $here
        } elseif {$here ne $grid} {
            Fail "$path: its grid differs from that of the other finger widths"
        }
        lappend parts [list $table $weight]
    }

    # Check the grids
    set vgsGrid [dict get $grid vgs]
    set count [llength $vgsGrid]
    if {$count < 2} {
        Fail "$model at $corner: the table has fewer than two vgs points"
    }
    set first [lindex $vgsGrid 0]
    set step [expr {([lindex $vgsGrid end] - $first) / ($count - 1.0)}]
    for {set k 0} {$k < $count} {incr k} {
        if {abs([lindex $vgsGrid $k] - ($first + $k * $step)) > 1e-6 * $step} {
            Fail "$model at $corner: the vgs grid is not evenly spaced"
        }
    }
    if {[catch {::celdra::tables::Bracket [dict get $grid l] $l L log} lengths]} {
        Fail "$model at $corner: $lengths"
    }
    return [dict create stamps $stamps parts $parts lengths $lengths vgs $vgsGrid vds [dict get $grid vds] \
        vsb [dict get $grid vsb] first $first step $step count $count]
}

# Cached surface under a key, or an empty string where a table has changed
proc ::celdra::size::Cached {cache key} {
    if {![dict exists $cache $key]} {
        return ""
    }
    lassign [dict get $cache $key] stamps built
    foreach {path mtime} $stamps {
        if {![file isfile $path] || [file mtime $path] != $mtime} {
            return ""
        }
    }
    return $built
}

# Drain current density of a device on the grid of its tables, blended over
# L and finger width as ::celdra::tables::lookup blends them at a grid point.
# Returns a list: first vgs, vgs step, vgs count, vds grid, vsb grid and the
# logarithm of id_w at every grid point (vsb outermost, vgs fastest).
proc ::celdra::size::surface {model corner l finger {folder ""}} {
    variable Surfaces
    set key [list $model $corner $folder $l $finger]
    set built [Cached $Surfaces $key]
    if {$built ne ""} {
        return $built
    }
    set tables [Tables $model $corner $l $finger $folder]
    dict with tables {}
    set vgsGrid $vgs
    set vdsGrid $vds
    set vsbGrid $vsb

    # Blend L linearly in log L and the widths as logarithms, at every grid point
    set position [lsearch -exact [lrange [dict keys $::celdra::tables::columns] 4 end] id_w]
    set logs {}
    for {set isb 0} {$isb < [llength $vsbGrid]} {incr isb} {
        for {set ids 0} {$ids < [llength $vdsGrid]} {incr ids} {
            set blended {}
            foreach part $parts {
                lassign $part table weight
                set sums [lrepeat $count 0.0]
                foreach {il wl} $lengths {
                    set k 0
                    foreach row [dict get $table nodes "$il $isb $ids"] {
                        lset sums $k [expr {[lindex $sums $k] + $wl * [lindex $row $position]}]
                        incr k
                    }
                }
                lappend blended [list $sums $weight]
            }
            for {set k 0} {$k < $count} {incr k} {
                set log 0.0
                foreach item $blended {
                    lassign $item sums weight
                    set value [lindex $sums $k]
                    if {$value <= 0} {
                        Fail [format "%s at %s: id_w is %g at vgs %.3f V, vds %g V, vsb %g V, so its logarithm cannot be taken" \
                            $model $corner $value [lindex $vgsGrid $k] [lindex $vdsGrid $ids] [lindex $vsbGrid $isb]]
                    }
                    set log [expr {$log + $weight * log($value)}]
                }
                lappend logs $log
            }
        }
    }
    set built [list $first $step $count $vdsGrid $vsbGrid $logs]
    dict set Surfaces $key [list $stamps $built]
    return $built
}

# A value clamped to the ends of a rising grid, as {value slope}: the slope
# is 1 inside the grid and 0 at or past either end.
proc ::celdra::size::ClampToGrid {grid value} {
    if {$value <= [lindex $grid 0]} {
        return [list [lindex $grid 0] 0.0]
    }
    if {$value >= [lindex $grid end]} {
        return [list [lindex $grid end] 0.0]
    }
    return [list $value 1.0]
}

# The interval of a rising grid that holds value, as {index weight span}:
# the index of its lower point, the weight of value between its two points
# and its width. Beyond either end the end interval is taken and the weight
# runs on past 0 or 1.
proc ::celdra::size::Interval {grid value} {
    set count [llength $grid]
    set index 0
    while {$index < $count - 2 && $value > [lindex $grid [expr {$index + 1}]]} {
        incr index
    }
    set low [lindex $grid $index]
    set span [expr {[lindex $grid [expr {$index + 1}]] - $low}]
    return [list $index [expr {($value - $low) / $span}] $span]
}

# Drain current of a device on its surface, as ::celdra::size::Id gives it
# for vds >= 0, with its partial derivatives: {id d/dvgs d/dvds d/dvsb}.
# Along vgs the logarithm is interpolated, along vds and vsb the value. A
# voltage clamped to the grid has no derivative, and under 0.05 V the
# current at 0.05 V is scaled linearly with vds.
proc ::celdra::size::surfaceCurrent {surface width vgs vds vsb} {
    lassign $surface first step count vdsGrid vsbGrid logs

    # Clamp vgs and find its interval
    set dg 1.0
    set last [expr {$first + ($count - 1) * $step}]
    if {$vgs <= $first} {
        set vgs $first
        set dg 0.0
    } elseif {$vgs >= $last} {
        set vgs $last
        set dg 0.0
    }
    set position [expr {($vgs - $first) / $step}]
    set k [expr {min(int($position), $count - 2)}]
    set t [expr {$position - $k}]

    # Scale vds under its grid, and clamp it above
    set scale 1.0
    set dscale 0.0
    set dd 1.0
    set low [lindex $vdsGrid 0]
    if {$vds < $low} {
        set scale [expr {max($vds, 0.0) / $low}]
        set dscale [expr {1.0 / $low}]
        set vds $low
        set dd 0.0
    } elseif {$vds >= [lindex $vdsGrid end]} {
        set vds [lindex $vdsGrid end]
        set dd 0.0
    }
    set nds [llength $vdsGrid]
    lassign [Interval $vdsGrid $vds] j wd spanD

    # Clamp vsb and find its interval
    lassign [ClampToGrid $vsbGrid $vsb] vsb ds
    lassign [Interval $vsbGrid $vsb] i ws spanS

    # Interpolate at the four vds and vsb corners along vgs
    set base00 [expr {($i * $nds + $j) * $count + $k}]
    set base01 [expr {$base00 + $count}]
    set base10 [expr {$base00 + $nds * $count}]
    set base11 [expr {$base10 + $count}]
    set values {}
    set slopes {}
    foreach base [list $base00 $base01 $base10 $base11] {
        set a [lindex $logs $base]
        set b [lindex $logs [expr {$base + 1}]]
        set value [expr {exp($a + $t * ($b - $a))}]
        lappend values $value
        lappend slopes [expr {$value * ($b - $a) / $step}]
    }
    lassign $values n00 n01 n10 n11
    lassign $slopes g00 g01 g10 g11
    set current [expr {(1.0 - $ws) * ((1.0 - $wd) * $n00 + $wd * $n01) + $ws * ((1.0 - $wd) * $n10 + $wd * $n11)}]
    set byVgs [expr {(1.0 - $ws) * ((1.0 - $wd) * $g00 + $wd * $g01) + $ws * ((1.0 - $wd) * $g10 + $wd * $g11)}]
    set byVds [expr {((1.0 - $ws) * ($n01 - $n00) + $ws * ($n11 - $n10)) / $spanD}]
    set byVsb [expr {((1.0 - $wd) * ($n10 - $n00) + $wd * ($n11 - $n01)) / $spanS}]
    set factor [expr {$width * $scale}]
    return [list [expr {$factor * $current}] [expr {$factor * $dg * $byVgs}] \
        [expr {$width * ($scale * $dd * $byVds + $dscale * $current)}] [expr {$factor * $ds * $byVsb}]]
}

# Drain current of a device for vds >= 0 with its partial derivatives, as
# surfaceCurrent gives it from the first vds point of the grid up. Under
# that point the current is the table's current there, times the forward
# current less the reverse current over the same at the first point:
# I(vds) = I(v0) (F(vgs, vsb) - F(vgs - vds, vsb + vds)) / (F(vgs, vsb) -
# F(vgs - v0, vsb + v0)), where F is the table current at the saturated
# vds of forwardVds. This gives 1 - exp(-vds/Ut) in weak inversion and
# vds (vov - n vds/2) in strong inversion, where the linear scaling of
# surfaceCurrent falls short.
proc ::celdra::size::channelCurrent {surface width vgs vds vsb} {
    variable forwardVds
    set low [lindex $surface 3 0]
    if {$vds >= $low} {
        return [surfaceCurrent $surface $width $vgs $vds $vsb]
    }
    set vds [expr {max($vds, 0.0)}]
    lassign [surfaceCurrent $surface $width $vgs $low $vsb] i0 i0g - i0b
    lassign [surfaceCurrent $surface $width $vgs $forwardVds $vsb] f0 f0g - f0b
    lassign [surfaceCurrent $surface $width [expr {$vgs - $vds}] $forwardVds [expr {$vsb + $vds}]] f1 f1g - f1b
    lassign [surfaceCurrent $surface $width [expr {$vgs - $low}] $forwardVds [expr {$vsb + $low}]] f2 f2g - f2b

    # Fall back to the linear scaling where the forward current does not move
    set span [expr {$f0 - $f2}]
    if {!($span > 1e-9 * $f0)} {
        lassign [surfaceCurrent $surface $width $vgs $vds $vsb] i g d b
        return [list $i $g $d $b]
    }
    set ratio [expr {($f0 - $f1) / $span}]
    set byVgs [expr {($f0g - $f1g - $ratio * ($f0g - $f2g)) / $span}]
    set byVds [expr {($f1g - $f1b) / $span}]
    set byVsb [expr {($f0b - $f1b - $ratio * ($f0b - $f2b)) / $span}]
    return [list [expr {$i0 * $ratio}] [expr {$i0g * $ratio + $i0 * $byVgs}] [expr {$i0 * $byVds}] \
        [expr {$i0b * $ratio + $i0 * $byVsb}]]
}

# Current from drain to source of a transistor at its node voltages, with
# its derivatives by the drain, gate, source and bulk voltages. polarity is
# 1 for an NMOS and -1 for a PMOS. Where vds is negative the drain and the
# source swap their parts.
proc ::celdra::size::deviceCurrent {surface width polarity vd vg vs vb} {
    set vds [expr {$polarity * ($vd - $vs)}]
    if {$vds >= 0} {
        lassign [channelCurrent $surface $width [expr {$polarity * ($vg - $vs)}] $vds [expr {$polarity * ($vs - $vb)}]] i fg fd fb
        return [list [expr {$polarity * $i}] $fd $fg [expr {$fb - $fg - $fd}] [expr {-$fb}]]
    }
    lassign [channelCurrent $surface $width [expr {$polarity * ($vg - $vd)}] [expr {-$vds}] [expr {$polarity * ($vd - $vb)}]] i fg fd fb
    return [list [expr {-$polarity * $i}] [expr {$fg + $fd - $fb}] [expr {-$fg}] [expr {-$fd}] $fb]
}

# Gate charges

# Gate and drain charge densities of a device on the grid of its tables,
# from cgg_w, cgd_w and cdd_w blended over L and finger width as the lookup
# blends them. The vds grid gains a point at 0 V.
#   gate   cgg integrated along vgs from vgs = 0, where the charge is the
#          overlap charge that cgd gives along vds. Between 0 V and the first
#          vds point it changes with the mean of cgd there and at 0 V.
#   drain  at 0 V, minus the gate-drain capacitance of the symmetric channel
#          (see Symmetric) integrated along vgs; above, the channel's part of
#          cdd (cdd less its value at vgs = 0, where it holds the junction)
#          integrated along vds, from its value at the first point down to 0 V.
# The source takes the rest and the bulk nothing, as in the small-signal
# cell. Returns a list: first vgs, vgs step, vgs count, vds grid with 0 V,
# vsb grid, and at every grid point (vsb outermost, vgs fastest) the gate
# charge, the drain charge and their slopes along vgs.
proc ::celdra::size::chargeSurface {model corner l finger {folder ""}} {
    variable Charges
    set key [list $model $corner $folder $l $finger]
    set built [Cached $Charges $key]
    if {$built ne ""} {
        return $built
    }
    set tables [Tables $model $corner $l $finger $folder]
    dict with tables {}
    if {[lindex $vds 0] <= 0} {
        Fail "$model at $corner: the vds grid starts at [lindex $vds 0] V, not above 0 V"
    }

    # Blend the capacitances at every grid point
    set names [lrange [dict keys $::celdra::tables::columns] 4 end]
    set columns [lmap column {cgg_w cgd_w cdd_w} {lsearch -exact $names $column}]
    set capacitances [dict create]
    for {set isb 0} {$isb < [llength $vsb]} {incr isb} {
        for {set ids 0} {$ids < [llength $vds]} {incr ids} {
            set sums [lrepeat 3 [lrepeat $count 0.0]]
            foreach part $parts {
                lassign $part table weight
                foreach {il wl} $lengths {
                    set share [expr {$weight * $wl}]
                    set k 0
                    foreach row [dict get $table nodes "$il $isb $ids"] {
                        foreach c {0 1 2} position $columns {
                            lset sums $c $k [expr {[lindex $sums $c $k] + $share * [lindex $row $position]}]
                        }
                        incr k
                    }
                }
            }
            foreach value [concat {*}$sums] {
                if {![::celdra::finite $value] || $value < 0} {
                    Fail [format "%s at %s: a capacitance is '%s' at vds %g V, vsb %g V" \
                        $model $corner $value [lindex $vds $ids] [lindex $vsb $isb]]
                }
            }
            dict set capacitances "$isb $ids" $sums
        }
    }

    set charges {}
    set low [lindex $vds 0]
    for {set isb 0} {$isb < [llength $vsb]} {incr isb} {
        set symmetric [Symmetric $capacitances $vsb $isb $step]
        set gate {}
        set drain [list [Integral $symmetric $step -1.0]]
        set slopes {}
        set overlap 0.0
        set before ""
        for {set ids 0} {$ids < [llength $vds]} {incr ids} {
            lassign [dict get $capacitances "$isb $ids"] cgg cgd cdd
            set channel [lmap c $cdd {expr {$c - [lindex $cdd 0] + [lindex $cgd 0]}}]

            # Add the overlap charge along vds, then cgg along vgs
            if {$ids == 0} {
                set overlap [expr {[lindex $cgd 0] * $low}]
            } else {
                set overlap [expr {$overlap + 0.5 * ([lindex $vds $ids] - [lindex $vds [expr {$ids - 1}]]) \
                    * ([lindex $cgd 0] + [lindex $before 1])}]
            }
            set qg [lmap q [Integral $cgg $step 1.0] {expr {$q - $overlap}}]

            # Take the row at 0 V from the first point, and the drain along vds
            if {$ids == 0} {
                lappend gate [lmap q $qg a $cgd b $symmetric {expr {$q + 0.5 * ($a + $b) * $low}}]
                set span $low
                set channelBefore $channel
            } else {
                set span [expr {[lindex $vds $ids] - [lindex $vds [expr {$ids - 1}]]}]
                set channelBefore [lindex $before 0]
            }
            lappend drain [lmap q [lindex $drain end] a $channelBefore b $channel {expr {$q + 0.5 * $span * ($a + $b)}}]
            lappend gate $qg
            lappend slopes $cgg
            set before [list $channel [lindex $cgd 0]]
        }

        # Take cgg as the gate's slope along vgs, and differences elsewhere
        foreach qg $gate qd $drain row [concat [list ""] $slopes] {
            set gateSlopes [expr {$row eq "" ? [Slopes $qg $step] : $row}]
            foreach a $qg b $qd c $gateSlopes d [Slopes $qd $step] {
                lappend charges $a $b $c $d
            }
        }
    }
    set built [list $first $step $count [concat 0.0 $vds] $vsb $charges]
    dict set Charges $key [list $stamps $built]
    return $built
}

# Running integral of values on an even grid from the first point, by the
# trapezoidal rule, times a sign
proc ::celdra::size::Integral {values step sign} {
    set sum 0.0
    set result {}
    set before ""
    foreach value $values {
        if {$before ne ""} {
            set sum [expr {$sum + $sign * 0.5 * $step * ($before + $value)}]
        }
        lappend result $sum
        set before $value
    }
    return $result
}

# Gate-drain capacitance at vds = 0 along the vgs grid of one vsb row, where
# the channel couples the gate to drain and source alike: (cgg - cgb)/2,
# from the tables' cgg and cgd at their first vds point. cgb is the gate's
# coupling to the bulk at vgs = 0, cgg less both overlaps, plus cgg's change
# with vsb integrated along vgs, as dcgb/dvgs = dcgg/dvsb. The result lies
# between cgd at the first vds point and cgg/2.
proc ::celdra::size::Symmetric {capacitances vsbGrid isb step} {
    set next [expr {$isb < [llength $vsbGrid] - 1 ? $isb + 1 : $isb - 1}]
    set spanS [expr {[lindex $vsbGrid $next] - [lindex $vsbGrid $isb]}]
    lassign [dict get $capacitances "$isb 0"] cgg cgd
    set other [lindex [dict get $capacitances "$next 0"] 0]
    set cgb [expr {[lindex $cgg 0] - 2.0 * [lindex $cgd 0]}]
    set result {}
    set before ""
    foreach a $cgg b $other c $cgd {
        set slope [expr {($b - $a) / $spanS}]
        if {$before ne ""} {
            set cgb [expr {$cgb + 0.5 * $step * ($slope + $before)}]
        }
        set before $slope
        lappend result [expr {min(max(0.5 * ($a - $cgb), $c), 0.5 * $a)}]
    }
    return $result
}

# Slopes of values on an even grid: central differences inside, one-sided at the ends
proc ::celdra::size::Slopes {values step} {
    set count [llength $values]
    set slopes {}
    for {set k 0} {$k < $count} {incr k} {
        set a [lindex $values [expr {max($k - 1, 0)}]]
        set b [lindex $values [expr {min($k + 1, $count - 1)}]]
        lappend slopes [expr {($b - $a) / ($step * (min($k + 1, $count - 1) - max($k - 1, 0)))}]
    }
    return $slopes
}

# Gate and drain charge of a device on its charge surface, with their
# partial derivatives: {qg dqg/dvgs dqg/dvds dqg/dvsb qd dqd/dvgs dqd/dvds
# dqd/dvsb}. Along vgs each charge is the cubic through its values and
# slopes at the grid points, so its capacitance is continuous, and along vds
# and vsb it is interpolated linearly. Outside the vgs and vds grids the
# charges go on linearly with the slope at the edge, and vsb is clamped to
# its grid.
proc ::celdra::size::surfaceCharge {surface width vgs vds vsb} {
    lassign $surface first step count vdsGrid vsbGrid charges

    # Find the vgs interval, and the distance beyond the grid
    set last [expr {$first + ($count - 1) * $step}]
    set beyond 0.0
    if {$vgs < $first} {
        set beyond [expr {$vgs - $first}]
        set vgs $first
    } elseif {$vgs > $last} {
        set beyond [expr {$vgs - $last}]
        set vgs $last
    }
    set position [expr {($vgs - $first) / $step}]
    set k [expr {min(int($position), $count - 2)}]
    set t [expr {$position - $k}]

    # Find the vds interval; beyond the grid its weight runs on linearly
    set nds [llength $vdsGrid]
    lassign [Interval $vdsGrid $vds] j wd spanD

    # Clamp vsb and find its interval
    lassign [ClampToGrid $vsbGrid $vsb] vsb ds
    lassign [Interval $vsbGrid $vsb] i ws spanS

    # Charges and capacitances at the four vds and vsb corners along vgs, two where vsb is clamped
    set row [expr {$ds == 0.0 && $ws > 0.5 ? $i + 1 : $i}]
    set bases [list [expr {($row * $nds + $j) * $count + $k}] [expr {($row * $nds + $j + 1) * $count + $k}]]
    if {$ds != 0.0} {
        lappend bases [expr {(($i + 1) * $nds + $j) * $count + $k}] [expr {(($i + 1) * $nds + $j + 1) * $count + $k}]
    }
    set result {}
    foreach offset {0 1} {
        set corners {}
        foreach base $bases {
            set q0 [lindex $charges [expr {4 * $base + $offset}]]
            set q1 [lindex $charges [expr {4 * ($base + 1) + $offset}]]
            set c0 [lindex $charges [expr {4 * $base + 2 + $offset}]]
            set c1 [lindex $charges [expr {4 * ($base + 1) + 2 + $offset}]]
            set q [expr {(2.0 * $t - 3.0) * $t * $t * ($q0 - $q1) + $q0 \
                + $step * $t * ((1.0 - $t) * (1.0 - $t) * $c0 - $t * (1.0 - $t) * $c1)}]
            set c [expr {(6.0 * $t - 6.0) * $t * ($q0 - $q1) / $step + (1.0 - $t) * (1.0 - 3.0 * $t) * $c0 \
                + $t * (3.0 * $t - 2.0) * $c1}]
            lappend corners [expr {$q + $c * $beyond}] $c
        }
        if {$ds == 0.0} {
            lappend corners {*}$corners
        }
        lassign $corners q00 c00 q01 c01 q10 c10 q11 c11
        set charge [expr {(1.0 - $ws) * ((1.0 - $wd) * $q00 + $wd * $q01) + $ws * ((1.0 - $wd) * $q10 + $wd * $q11)}]
        set byVgs [expr {(1.0 - $ws) * ((1.0 - $wd) * $c00 + $wd * $c01) + $ws * ((1.0 - $wd) * $c10 + $wd * $c11)}]
        set byVds [expr {((1.0 - $ws) * ($q01 - $q00) + $ws * ($q11 - $q10)) / $spanD}]
        set byVsb [expr {$ds * ((1.0 - $wd) * ($q10 - $q00) + $wd * ($q11 - $q01)) / $spanS}]
        lappend result [expr {$width * $charge}] [expr {$width * $byVgs}] [expr {$width * $byVds}] [expr {$width * $byVsb}]
    }
    return $result
}

# Gate, drain and source charge of a transistor at its node voltages, with
# the derivatives of the gate and the drain charge by the drain, gate,
# source and bulk voltages: {qg qd qs {dqg/dvd dvg dvs dvb} {dqd/dvd ...}}.
# The charges keep the named drain and source in both senses of vds.
proc ::celdra::size::deviceCharge {surface width polarity vd vg vs vb} {
    lassign [surfaceCharge $surface $width [expr {$polarity * ($vg - $vs)}] [expr {$polarity * ($vd - $vs)}] \
        [expr {$polarity * ($vs - $vb)}]] qg gg gd gb qd dg dd db
    set qg [expr {$polarity * $qg}]
    set qd [expr {$polarity * $qd}]
    return [list $qg $qd [expr {-$qg - $qd}] \
        [list $gd $gg [expr {$gb - $gg - $gd}] [expr {-$gb}]] \
        [list $dd $dg [expr {$db - $dg - $dd}] [expr {-$db}]]]
}

# Transient of a nonlinear circuit

# A circuit for transient is a dict:
#   nodes     the unknown nodes
#   start     node -> voltage at t = 0, for every unknown node and every held node
#   held      node -> {t v t v ...}, a node driven by a piecewise-linear source
#   elements  C, G, T and I elements as in ::celdra::linear, transistors
#             {M name d g s b surface width polarity} and the gate charges
#             of transistors {Q name d g s b charges width polarity}
# A net named 0 is the ground. Options: -stop (s), -equilibrium (1 cancels
# the KCL residual of every node at t = 0 with a constant current), -fine
# (time until which every step is -step long), -step, -longest, -change (V
# a step before the step grows no further) and -method (euler, or gear2 for
# the second-order backward difference after a first Euler step).
# Returns a dict: nodes, rows ({t v...} for every accepted step, t = 0
# first), steps and iterations.
proc ::celdra::size::transient {circuit args} {
    variable edgeStep
    variable longestStep
    variable stepChange
    variable shortestStep
    set options [::celdra::options [dict create -stop "" -equilibrium 0 -fine 0.0 -step $edgeStep \
        -longest $longestStep -change $stepChange -method gear2] $args]
    dict with options {}
    foreach {name value} [list -stop ${-stop} -step ${-step} -longest ${-longest} -change ${-change}] {
        if {![::celdra::finite $value] || $value <= 0} {
            Fail "transient: $name '$value' is not a positive number"
        }
    }
    if {${-method} ni {euler gear2}} {
        Fail "transient: unknown method ${-method} (known: euler, gear2)"
    }
    if {${-equilibrium} ni {0 1}} {
        Fail "transient: -equilibrium '${-equilibrium}' is not 0 or 1"
    }
    if {![::celdra::finite ${-fine}] || ${-fine} < 0} {
        Fail "transient: -fine '${-fine}' is not a number of at least 0"
    }
    set model [TransientModel $circuit]
    dict with model {}

    # Balance the start where asked, so that it is an equilibrium
    set voltages $start
    set bias [lrepeat $unknowns 0.0]
    if {${-equilibrium}} {
        lassign [Assemble $model $voltages {} 0.0 $bias] residual
        set bias [lmap value $residual {expr {-$value}}]
    }

    set rows [list [concat 0.0 [lrange $voltages 0 [expr {$unknowns - 1}]]]]
    set charged [Charges $model $voltages]
    set previous ""
    set time 0.0
    set h ${-step}
    set total 0
    set iterations 0
    set stop ${-stop}
    while {$time < $stop * (1.0 - 1e-12)} {
        if {$time < ${-fine} * (1.0 - 1e-9)} {
            set h [expr {min($h, ${-step}, ${-fine} - $time)}]
        }
        set h [expr {min($h, $stop - $time)}]
        set next [expr {$time + $h}]

        # Take a step, halving it where Newton does not converge
        set outcome [Step $model $voltages $previous $time $next $bias ${-method} $charged]
        while {[lindex $outcome 0] ne "ok"} {
            set h [expr {0.5 * $h}]
            if {$h < $shortestStep} {
                Fail [format "transient: Newton did not converge at %.4g ns, %s" [expr {$time * 1e9}] [lindex $outcome 1]]
            }
            set next [expr {$time + $h}]
            set outcome [Step $model $voltages $previous $time $next $bias ${-method} $charged]
        }
        lassign $outcome - reached count
        incr iterations $count

        # Change of the largest-moving node, which sets the next step
        set change 0.0
        foreach a [lrange $voltages 0 [expr {$unknowns - 1}]] b [lrange $reached 0 [expr {$unknowns - 1}]] {
            set change [expr {max($change, abs($b - $a))}]
        }
        set previous [list $time $voltages $charged]
        set voltages $reached
        set charged [Charges $model $voltages]
        set time $next
        incr total
        lappend rows [concat $time [lrange $voltages 0 [expr {$unknowns - 1}]]]
        if {$time >= ${-fine} * (1.0 - 1e-9)} {
            if {$change < 0.5 * ${-change}} {
                set h [expr {min(2.0 * $h, ${-longest})}]
            } elseif {$change > ${-change}} {
                set h [expr {max(0.5 * $h, ${-step} / 8.0)}]
            }
        }
    }
    return [dict create nodes [lrange $names 0 [expr {$unknowns - 1}]] rows $rows steps $total iterations $iterations]
}

# Check a circuit for transient and index its nodes: unknown nodes first,
# then the held ones. Returns a dict: names, unknowns, start, waves,
# linear (C, G, T and I elements by index) and devices.
proc ::celdra::size::TransientModel {circuit} {
    foreach key {nodes start elements} {
        if {![dict exists $circuit $key]} {
            Fail "transient: the circuit has no $key"
        }
    }
    set held [expr {[dict exists $circuit held] ? [dict get $circuit held] : {}}]
    set index [dict create]
    set names {}
    foreach node [dict get $circuit nodes] {
        if {$node eq "0" || [dict exists $index $node]} {
            Fail "transient: node '$node' is the ground or is listed twice"
        }
        dict set index $node [llength $names]
        lappend names $node
    }
    set unknowns [llength $names]
    if {$unknowns == 0} {
        Fail "transient: the circuit has no unknown nodes"
    }
    set waves {}
    dict for {node wave} $held {
        if {$node eq "0" || [dict exists $index $node]} {
            Fail "transient: held node '$node' is the ground or an unknown node"
        }
        if {[catch {llength $wave} length] || $length < 2 || $length % 2} {
            Fail "transient: the wave of $node is not a list of times and voltages"
        }
        set last ""
        foreach {t v} $wave {
            if {![::celdra::finite $t] || ![::celdra::finite $v] || ($last ne "" && $t <= $last)} {
                Fail "transient: the wave of $node holds '$t $v', which is not a rising time and a voltage"
            }
            set last $t
        }
        dict set index $node [llength $names]
        lappend names $node
        lappend waves $wave
    }
    foreach node [dict keys [dict get $circuit start]] {
        if {![dict exists $index $node]} {
            Fail "transient: start voltage for $node, which the circuit does not list"
        }
    }
    set start {}
    foreach node $names {
        if {![dict exists $circuit start $node] || ![::celdra::finite [dict get $circuit start $node]]} {
            Fail "transient: no start voltage for node $node"
        }
        lappend start [expr {double([dict get $circuit start $node])}]
    }

    # Elements by index, the ground as -1
    set linear {}
    set devices {}
    set charges {}
    set seen [dict create]
    foreach element [dict get $circuit elements] {
        set kind [lindex $element 0]
        if {![dict exists {C 2 G 2 T 4 I 2 M 4 Q 4} $kind]} {
            Fail "transient: element '$element' is of unknown kind $kind"
        }
        set nets [dict get {C 2 G 2 T 4 I 2 M 4 Q 4} $kind]
        set length [expr {$kind in {M Q} ? 9 : $nets + 3}]
        if {[llength $element] != $length} {
            Fail "transient: element '$element' needs a name, $nets nets and [expr {$kind in {M Q} ? "a surface, a width and a polarity" : "a value"}]"
        }
        set name [lindex $element 1]
        if {[dict exists $seen $name]} {
            Fail "transient: element $name is given twice"
        }
        dict set seen $name 1
        set at {}
        foreach net [lrange $element 2 [expr {1 + $nets}]] {
            if {$net eq "0"} {
                lappend at -1
            } elseif {[dict exists $index $net]} {
                lappend at [dict get $index $net]
            } else {
                Fail "transient: element $name names node $net, which the circuit does not list"
            }
        }
        if {$kind eq "M"} {
            lassign [lrange $element 6 8] surface width polarity
            if {[catch {llength $surface} size] || $size != 6} {
                Fail "transient: transistor $name has no I-V surface"
            }
            if {![::celdra::finite $width] || $width <= 0 || $polarity ni {1 -1}} {
                Fail "transient: transistor $name needs a positive width and a polarity of 1 or -1"
            }
            lappend devices [list $name {*}$at $surface $width $polarity]
            continue
        }
        if {$kind eq "Q"} {
            lassign [lrange $element 6 8] surface width polarity
            if {[catch {llength $surface} size] || $size != 6} {
                Fail "transient: the gate charges of $name have no charge surface"
            }
            if {![::celdra::finite $width] || $width <= 0 || $polarity ni {1 -1}} {
                Fail "transient: the gate charges of $name need a positive width and a polarity of 1 or -1"
            }
            lappend charges [list $name {*}$at $surface $width $polarity]
            continue
        }
        set value [lindex $element end]
        if {![::celdra::finite $value]} {
            Fail "transient: element $name has value '$value', which is not a number"
        }
        lappend linear [list $kind {*}$at [expr {double($value)}]]
    }
    return [dict create names $names unknowns $unknowns start $start waves $waves linear $linear devices $devices \
        charges $charges]
}

# Voltage of each held node at a time
proc ::celdra::size::HeldVoltages {waves time} {
    set values {}
    foreach wave $waves {
        set value [lindex $wave end]
        if {$time <= [lindex $wave 0]} {
            set value [lindex $wave 1]
        } else {
            foreach {t0 v0} $wave {t1 v1} [lrange $wave 2 end] {
                if {$t1 ne "" && $time < $t1} {
                    set value [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
                    break
                }
            }
        }
        lappend values $value
    }
    return $values
}

# One step of the transient from time to next by Newton iterations. The
# Jacobian is factored at the first iteration and again after an update
# that shrank less than fourfold from the one before it. previous is {time
# voltages charges} of the step before, or empty for a first step, which is
# taken by backward Euler, and charged holds the gate and drain charges at
# voltages. Returns {ok voltages iterations}, or {fail reason}.
proc ::celdra::size::Step {model voltages previous time next bias method charged} {
    variable newtonVoltage
    variable newtonRelative
    variable newtonLargest
    variable newtonLimit
    set unknowns [dict get $model unknowns]
    set h [expr {$next - $time}]

    # Coefficients of the derivative: a0 x(next) + a1 x(time) + a2 x(before), over h
    set ratio 0.0
    if {$previous ne ""} {
        set ratio [expr {$h / ($time - [lindex $previous 0])}]
    }

    # Take backward Euler for a first step and after a step far shorter than this one
    if {$method eq "euler" || $previous eq "" || $ratio > 3.0} {
        set coefficients [list 1.0 -1.0 0.0]
        set older $voltages
    } else {
        set older [lindex $previous 1]
        set coefficients [list [expr {(1.0 + 2.0 * $ratio) / (1.0 + $ratio)}] [expr {-(1.0 + $ratio)}] \
            [expr {$ratio * $ratio / (1.0 + $ratio)}]]
    }
    lassign $coefficients a0 a1 a2
    set history [lmap x $voltages y $older {expr {($a1 * $x + $a2 * $y) / $h}}]

    # Add the history of the gate and drain charges of each transistor
    set earlier [expr {$a2 == 0.0 ? $charged : [lindex $previous 2]}]
    set past [lmap now $charged before $earlier {
        lassign $now qg qd
        lassign $before pg pd
        list [expr {($a1 * $qg + $a2 * $pg) / $h}] [expr {($a1 * $qd + $a2 * $pd) / $h}]
    }]
    set held [HeldVoltages [dict get $model waves] $next]
    set guess [concat [lrange $voltages 0 [expr {$unknowns - 1}]] $held]
    set rate [expr {$a0 / $h}]

    set factors ""
    set updates {}
    for {set count 1} {$count <= $newtonLimit} {incr count} {
        lassign [Assemble $model $guess $history $rate $bias $past] residual jacobian

        # Factor again where the updates no longer shrink fourfold
        lassign [lrange $updates end-1 end] earlier last
        if {$factors eq "" || ([llength $updates] > 1 && !($last < 0.25 * $earlier))} {
            if {[catch {::celdra::linear::Factor $jacobian} factors]} {
                return [list fail "the Jacobian is singular"]
            }
            set updates {}
        }
        set update [::celdra::linear::Substitute $factors [lmap value $residual {expr {-$value}}]]

        # Limit the update, then test it
        set largest 0.0
        foreach value $update {
            set largest [expr {max($largest, abs($value))}]
        }
        if {!($largest == $largest) || $largest > 1e6} {
            return [list fail "the update is not finite"]
        }
        lappend updates $largest
        set shrink [expr {$largest > $newtonLargest ? $newtonLargest / $largest : 1.0}]
        set done 1
        set moved {}
        set i 0
        foreach value $update {
            set x [lindex $guess $i]
            set step [expr {$shrink * $value}]
            if {abs($step) > $newtonVoltage + $newtonRelative * abs($x) || $shrink < 1.0} {
                set done 0
            }
            lappend moved [expr {$x + $step}]
            incr i
        }
        set guess [concat $moved $held]
        if {$done} {
            return [list ok $guess $count]
        }
    }
    set worst 0
    set size 0.0
    set i 0
    foreach value $update {
        if {abs($value) > $size} {
            set size [expr {abs($value)}]
            set worst $i
        }
        incr i
    }
    return [list fail [format "node %s still moves by %.3g V after %d iterations" \
        [lindex [dict get $model names] $worst] $size $newtonLimit]]
}

# Gate and drain charge of every transistor at node voltages, {qg qd} each
proc ::celdra::size::Charges {model voltages} {
    lmap device [dict get $model charges] {
        lassign $device name d g s b surface width polarity
        set values [lmap net [list $d $g $s $b] {expr {$net < 0 ? 0.0 : [lindex $voltages $net]}}]
        lrange [deviceCharge $surface $width $polarity {*}$values] 0 1
    }
}

# Residual of every unknown node (current leaving it) and the Jacobian at
# node voltages, with the derivative rate x history for the capacitors and
# rate x charge + past for the gate charges, past holding the history of
# the gate and the drain charge of each transistor. An empty history leaves
# the capacitors and the charges out.
proc ::celdra::size::Assemble {model voltages history rate bias {past {}}} {
    set unknowns [dict get $model unknowns]
    set residual $bias
    set row [lrepeat $unknowns 0.0]
    set jacobian [lrepeat $unknowns $row]
    set dynamic [expr {[llength $history] > 0}]

    # Add the linear elements
    foreach element [dict get $model linear] {
        lassign $element kind a b c d
        switch -- $kind {
            C {
                if {!$dynamic} {
                    continue
                }
                set value $c
                set va [expr {$a < 0 ? 0.0 : $rate * [lindex $voltages $a] + [lindex $history $a]}]
                set vb [expr {$b < 0 ? 0.0 : $rate * [lindex $voltages $b] + [lindex $history $b]}]
                set current [expr {$value * ($va - $vb)}]
                set slope [expr {$value * $rate}]
                set pairs [list $a $a $slope $a $b [expr {-$slope}] $b $a [expr {-$slope}] $b $b $slope]
            }
            G {
                set value $c
                set va [expr {$a < 0 ? 0.0 : [lindex $voltages $a]}]
                set vb [expr {$b < 0 ? 0.0 : [lindex $voltages $b]}]
                set current [expr {$value * ($va - $vb)}]
                set pairs [list $a $a $value $a $b [expr {-$value}] $b $a [expr {-$value}] $b $b $value]
            }
            T {
                set value [lindex $element 5]
                set vc [expr {$c < 0 ? 0.0 : [lindex $voltages $c]}]
                set vd [expr {$d < 0 ? 0.0 : [lindex $voltages $d]}]
                set current [expr {$value * ($vc - $vd)}]
                set pairs [list $a $c $value $a $d [expr {-$value}] $b $c [expr {-$value}] $b $d $value]
            }
            I {
                set current $c
                set pairs {}
            }
        }
        if {$a >= 0 && $a < $unknowns} {
            lset residual $a [expr {[lindex $residual $a] + $current}]
        }
        if {$b >= 0 && $b < $unknowns} {
            lset residual $b [expr {[lindex $residual $b] - $current}]
        }
        foreach {i j value} $pairs {
            if {$i >= 0 && $i < $unknowns && $j >= 0 && $j < $unknowns} {
                lset jacobian $i $j [expr {[lindex $jacobian $i $j] + $value}]
            }
        }
    }

    # Add the gate charges, each terminal's current the rate of its charge
    if {$dynamic} {
        foreach device [dict get $model charges] sums $past {
            lassign $device name d g s b surface width polarity
            set values [lmap net [list $d $g $s $b] {expr {$net < 0 ? 0.0 : [lindex $voltages $net]}}]
            lassign [deviceCharge $surface $width $polarity {*}$values] qg qd qs byGate byDrain
            set ig [expr {$rate * $qg + [lindex $sums 0]}]
            set id [expr {$rate * $qd + [lindex $sums 1]}]
            set bySource [lmap x $byGate y $byDrain {expr {-$x - $y}}]
            foreach net [list $g $d $s] current [list $ig $id [expr {-$ig - $id}]] slopes [list $byGate $byDrain $bySource] {
                if {$net < 0 || $net >= $unknowns} {
                    continue
                }
                lset residual $net [expr {[lindex $residual $net] + $current}]
                foreach other [list $d $g $s $b] slope $slopes {
                    if {$other >= 0 && $other < $unknowns && $slope != 0.0} {
                        lset jacobian $net $other [expr {[lindex $jacobian $net $other] + $rate * $slope}]
                    }
                }
            }
        }
    }

    # Add the transistors, each a current from drain to source
    foreach device [dict get $model devices] {
        lassign $device name d g s b surface width polarity
        set values {}
        foreach net [list $d $g $s $b] {
            lappend values [expr {$net < 0 ? 0.0 : [lindex $voltages $net]}]
        }
        set derivatives [lassign [deviceCurrent $surface $width $polarity {*}$values] current]
        foreach net [list $d $s] sign {1.0 -1.0} {
            if {$net < 0 || $net >= $unknowns} {
                continue
            }
            lset residual $net [expr {[lindex $residual $net] + $sign * $current}]
            foreach other [list $d $g $s $b] slope $derivatives {
                if {$other >= 0 && $other < $unknowns && $slope != 0.0} {
                    lset jacobian $net $other [expr {[lindex $jacobian $net $other] + $sign * $slope}]
                }
            }
        }
    }
    return [list $residual $jacobian]
}

# The step of the settle bench

# The first integrator of the settle bench around the cell at its solved
# state, for the large-signal step. Every solved transistor carries its
# table current and its gate charges at its own terminal voltages, the
# junctions, the MIM capacitors and the lumped Miller resistors stay as the
# small-signal cell has them, and the bias nets move with the cell. Only
# vdd, vss and vcm are held. CS runs from each plate to its input, CI from
# each input to the opposite output, each output carries 1 pF and each input
# 1 GOhm to the frozen DC loop and the released hold. The plates ramp by the
# step height in opposite senses over the bench's edge, sp up on the rising
# step (sign 1) and down on the falling one.
proc ::celdra::size::stepCircuit {cell state sign} {
    variable sizes
    variable table
    variable folder
    variable loadCap
    variable samplingCap
    variable integratingCap
    variable stepHeight
    variable edgeTime
    variable inputLeak
    variable releasedHold

    set voltages [dict get $state nodes]
    set op [dict get $state op]
    set unknown [dict get $cell nodes]
    foreach net {inp inn outp outn} {
        if {$net ni $unknown} {
            Fail "the cell has no signal net $net for the step of the first integrator"
        }
    }

    # Linear elements of the cell, without the gate capacitances that the charges replace
    set elements {}
    foreach element [dict get $cell elements] {
        lassign $element kind name
        if {$kind eq "C" && [regexp {\.(cgs|cgd)$} $name]} {
            continue
        }
        if {$kind eq "C" || ($kind eq "G" && ![string match *.gds $name])} {
            lappend elements $element
        }
    }

    # Free the bias nets of the solved transistors
    set transistors {}
    dict for {name device} $sizes {
        if {[dict get $device model] in {sg13_lv_nmos sg13_lv_pmos} && [dict exists $op $name]} {
            lappend transistors $name
            foreach net [dict get $device nets] {
                if {$net ni $unknown && $net ni {vdd vss vcm}} {
                    lappend unknown $net
                }
            }
        }
    }

    # Add every solved transistor on its surfaces, with the junctions of those outside the cell
    set held [dict create]
    foreach name $transistors {
        set device [dict get $sizes $name]
        set model [dict get $device model]
        set nets [dict get $device nets]
        foreach net $nets {
            if {$net ni $unknown} {
                if {![dict exists $voltages $net]} {
                    Fail "$name: net $net has no solved voltage"
                }
                dict set held $net [list 0.0 [dict get $voltages $net]]
            }
        }
        if {![dict exists $cell params $name gm]} {
            lassign $nets d g s b
            set junctions [smallSignal $name [dict get $op $name]]
            lappend elements [list C $name.cdb $d $b [dict get $junctions cdb]]
            if {$b ne $s} {
                lappend elements [list C $name.csb $s $b [dict get $junctions csb]]
            }
        }
        set polarity [dict get {sg13_lv_nmos 1 sg13_lv_pmos -1} $model]
        set l [dict get $device l]
        set finger [Finger $device]
        set width [expr {[dict get $device w] * [dict get $device m]}]
        lappend elements [list M $name {*}$nets [surface $model $table $l $finger $folder] $width $polarity] \
            [list Q $name.q {*}$nets [chargeSurface $model $table $l $finger $folder] $width $polarity]
    }

    # Start from the solved state; a node behind a Miller resistor starts at the far end
    set start [dict create]
    foreach net $unknown {
        if {[dict exists $voltages $net]} {
            dict set start $net [dict get $voltages $net]
        }
    }
    foreach element [dict get $cell elements] {
        lassign $element kind name a b
        if {$kind eq "G" && [regexp {^XRz} $name]} {
            if {![dict exists $start $a] && [dict exists $start $b]} {
                dict set start $a [dict get $start $b]
            } elseif {![dict exists $start $b] && [dict exists $start $a]} {
                dict set start $b [dict get $start $a]
            }
        }
    }
    dict for {net wave} $held {
        dict set start $net [lindex $wave 1]
    }

    # Integrator network, loads, input leak and the released hold
    set hold [expr {-0.5 * $releasedHold}]
    lappend elements \
        [list C csp inp sp $samplingCap] [list C csn inn sn $samplingCap] \
        [list C cip inp outn $integratingCap] [list C cin inn outp $integratingCap] \
        [list C cloadp outp 0 $loadCap] [list C cloadn outn 0 $loadCap] \
        [list G rbp inp 0 $inputLeak] [list G rbn inn 0 $inputLeak] \
        [list T gcmpa 0 inp inp 0 $hold] [list T gcmpb 0 inp inn 0 $hold] \
        [list T gcmna 0 inn inp 0 $hold] [list T gcmnb 0 inn inn 0 $hold]

    # Plates in opposite senses
    set high $stepHeight
    if {$sign > 0} {
        dict set held sp [list 0.0 0.0 $edgeTime $high]
        dict set held sn [list 0.0 $high $edgeTime 0.0]
    } else {
        dict set held sp [list 0.0 $high $edgeTime 0.0]
        dict set held sn [list 0.0 0.0 $edgeTime $high]
    }
    dict set start sp [lindex [dict get $held sp] 1]
    dict set start sn [lindex [dict get $held sn] 1]
    return [dict create nodes $unknown start $start held $held elements $elements]
}

# Common-mode jump of the settle bench's step: the larger excursion of
# (outp + outn)/2 from its value before the step within the bench's window,
# with its sign, the one above on a tie. Returns a dict: jump, above and
# below in V, the time of the jump in s, the steps and the Newton iterations.
proc ::celdra::size::commonModeJump {cell state sign} {
    variable edgeTime
    variable jumpWindow
    set circuit [stepCircuit $cell $state $sign]
    if {[catch {transient $circuit -stop $jumpWindow -equilibrium 1 -fine $edgeTime} run]} {
        Fail "common-mode jump of the [expr {$sign > 0 ? "rising" : "falling"}] step: $run"
    }
    set nodes [dict get $run nodes]
    set p [expr {[lsearch -exact $nodes outp] + 1}]
    set n [expr {[lsearch -exact $nodes outn] + 1}]
    set rows [dict get $run rows]
    set before [expr {0.5 * ([lindex $rows 0 $p] + [lindex $rows 0 $n])}]
    set above 0.0
    set below 0.0
    set highAt 0.0
    set lowAt 0.0
    foreach row $rows {
        set excursion [expr {0.5 * ([lindex $row $p] + [lindex $row $n]) - $before}]
        if {$excursion > $above} {
            set above $excursion
            set highAt [lindex $row 0]
        }
        if {$excursion < $below} {
            set below $excursion
            set lowAt [lindex $row 0]
        }
    }
    if {abs($above) >= abs($below)} {
        set jump $above
        set at $highAt
    } else {
        set jump $below
        set at $lowAt
    }
    return [dict create jump $jump above $above below $below at $at \
        steps [dict get $run steps] iterations [dict get $run iterations]]
}

# Common-mode jump of both steps of a netlist at the given corners.
# Returns the lines of a tab-separated table.
proc ::celdra::size::jumps {args} {
    variable root
    variable folder
    variable Intent
    set options [::celdra::options [dict create \
        -netlist [file join $root designs opamp1 opamp1.spice] \
        -intent [file join $root designs opamp1 intent.tcl] \
        -limits [file join $root signoff opamp1.limits.toml] \
        -tables "" -corners {tt ss_hot ff_cold} -progress 1] $args]
    set folder [dict get $options -tables]
    set progress [dict get $options -progress]
    set Intent [intent [dict get $options -intent]]
    set Intent [dict replace $Intent currents [Currents $Intent]]
    set corners [::celdra::corners::read [dict get $options -limits]]
    set sized [readNetlist [dict get $options -netlist]]
    foreach corner [dict get $options -corners] {
        if {![dict exists $corners $corner]} {
            Fail "unknown corner $corner (known: [join [dict keys $corners] {, }])"
        }
    }

    set lines [list [join {corner cm_jump_mv cm_jump_fall_mv peak_ns peak_fall_ns seconds} \t]]
    foreach corner [dict get $options -corners] {
        set setting [dict get $corners $corner]
        Say $progress "solving $corner"
        set state [solve $sized $corners $corner [dict get $setting vdd]]
        set cell [cellCircuit $state $setting]
        set started [clock milliseconds]
        set rising [commonModeJump $cell $state 1]
        set falling [commonModeJump $cell $state -1]
        set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
        Say $progress [format "%s: %+.2f mV rising, %+.2f mV falling, %.1f s" $corner \
            [expr {1e3 * [dict get $rising jump]}] [expr {1e3 * [dict get $falling jump]}] $seconds]
        lappend lines [join [list $corner [Number [expr {1e3 * [dict get $rising jump]}]] \
            [Number [expr {1e3 * [dict get $falling jump]}]] [Number [expr {1e9 * [dict get $rising at]}]] \
            [Number [expr {1e9 * [dict get $falling at]}]] [Number $seconds]] \t]
    }
    return $lines
}
