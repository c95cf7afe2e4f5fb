# Floorplan helpers for the opamp1 layout

namespace eval ::floorplan {
    variable grid 5

    # Widest unit of fingers, in nm
    variable unitWidth 12000
}

# Sizes

proc ::floorplan::Nanometres {name what value} {
    variable grid
    if {![string is double -strict $value]} {
        error "$name: $what is '$value', which is not a number"
    }
    set nm [expr {$value * 1e9}]
    set whole [expr {round($nm)}]
    if {abs($nm - $whole) > 1e-3 || $whole % $grid != 0} {
        error "$name: $what of [format %g $nm] nm is off the ${grid} nm grid"
    }
    if {$whole <= 0} {
        error "$name: $what of $whole nm is not positive"
    }
    return $whole
}

proc ::floorplan::Count {name what value} {
    if {![string is integer -strict $value] || $value < 1} {
        error "$name: $what is '$value', which is not a whole number of at least 1"
    }
    return $value
}

proc ::floorplan::size {name device} {
    foreach key {model nets params} {
        if {![dict exists $device $key]} {
            error "$name: the netlist entry has no $key"
        }
    }
    set model [dict get $device model]
    set params [dict get $device params]
    foreach key {w l m} {
        if {![dict exists $params $key]} {
            error "$name: the netlist gives no $key"
        }
    }
    set m [Count $name m [dict get $params m]]
    switch -- $model {
        sg13_lv_nmos - sg13_lv_pmos {
            if {[llength [dict get $device nets]] != 4} {
                error "$name: a transistor needs the nets d g s b"
            }
            set ng [Count $name ng [expr {[dict exists $params ng] ? [dict get $params ng] : 1}]]
            set l [Nanometres $name l [dict get $params l]]
            set w [dict get $params w]
            if {![string is double -strict $w]} {
                error "$name: w is '$w', which is not a number"
            }
            set finger [Nanometres $name "finger width w/ng" [expr {$w / $ng}]]

            # Keep contacts in narrow fingers
            if {$finger < 300 && $finger % 10 != 0} {
                error "$name: finger width of $finger nm is under 300 nm and no multiple of 10 nm"
            }
            return [dict create kind mos model $model finger $finger l $l ng $ng m $m]
        }
        cap_cmim {
            set w [Nanometres $name w [dict get $params w]]
            set l [Nanometres $name l [dict get $params l]]
            return [dict create kind cap model $model w $w l $l m $m]
        }
        rppd {
            set w [Nanometres $name w [dict get $params w]]
            set l [Nanometres $name l [dict get $params l]]
            set b [expr {[dict exists $params b] ? [dict get $params b] : 0}]
            if {![string is integer -strict $b] || $b != 0} {
                error "$name: b is '$b', but only straight resistors (b=0) are drawn"
            }
            return [dict create kind res model $model w $w l $l m $m]
        }
        default {
            error "$name: model $model has no generator here"
        }
    }
}

# Units of a device

proc ::floorplan::fingers {size} {
    variable unitWidth
    if {[dict get $size kind] ne "mos"} {
        return [lrepeat [dict get $size m] 1]
    }
    set ng [dict get $size ng]
    set pitch [expr {[dict get $size l] + 510}]

    # Split fingers into equal units no wider than unitWidth
    set chosen 1
    for {set f $ng} {$f > 1} {incr f -1} {
        if {$ng % $f == 0 && $f * $pitch + 410 <= $unitWidth} {
            set chosen $f
            break
        }
    }
    return [lrepeat [expr {[dict get $size m] * $ng / $chosen}] $chosen]
}

# Planned rows

proc ::floorplan::rows {devices plan} {
    set units [dict create]
    dict for {name device} $devices {
        dict set units $name [fingers [size $name $device]]
    }
    set placed [dict create]
    set rows {}
    foreach row $plan {
        set middle {}
        set outward {}
        set first 1
        set flip 0
        foreach item $row {
            set kind [lindex $item 0]
            if {$kind eq "flip"} {
                if {[llength $item] != 1 || $flip} {
                    error "floorplan: row has a bad or second flip: $row"
                }
                set flip 1
                continue
            }
            switch -- $kind {
                array {
                    if {!$first} {
                        error "floorplan: an array must be the first item of its row: $item"
                    }
                    lassign [Array $devices $units $item placed] middle outward
                }
                pair {
                    lappend outward {*}[Pair $devices $units $item placed]
                }
                default {
                    error "floorplan: unknown item '$kind' in row: $row"
                }
            }
            set first 0
        }
        lappend rows [dict create middle $middle outward $outward flip $flip]
    }

    # Check every unit once
    dict for {name list} $units {
        set count [expr {[dict exists $placed $name] ? [dict get $placed $name] : 0}]
        if {$count == 0} {
            error "floorplan: device $name of the netlist is not placed"
        }
        if {$count != [llength $list]} {
            error "floorplan: device $name has [llength $list] units but $count are placed"
        }
    }
    return $rows
}

proc ::floorplan::Known {devices name} {
    if {![dict exists $devices $name]} {
        error "floorplan: device $name is missing from the netlist"
    }
}

proc ::floorplan::Slot {units name flip placedVar {array 0}} {
    upvar 1 $placedVar placed
    set index [expr {[dict exists $placed $name] ? [dict get $placed $name] : 0}]
    set list [dict get $units $name]
    if {$index >= [llength $list]} {
        error "floorplan: device $name is placed more often than its [llength $list] units"
    }
    dict set placed $name [expr {$index + 1}]
    return [dict create device $name fingers [lindex $list $index] flip $flip dummy 0 net "" array $array]
}

proc ::floorplan::Array {devices units item placedVar} {
    upvar 1 $placedVar placed
    if {[llength $item] < 3 || [llength $item] > 4} {
        error "floorplan: array '$item' is not {array PAIRS CENTRE ?k/n?}"
    }
    lassign $item - pairs centre part
    lassign [Part array $part] index parts
    set middle {}
    set outward {}
    set block 0

    # Centre devices
    foreach name $centre {
        Known $devices $name
        set count [llength [dict get $units $name]]
        if {$count % 2} {
            lappend middle [Slot $units $name 0 placed 1]
        }
        for {set i 0} {$i < $count / 2} {incr i} {
            lappend outward [list [Slot $units $name 0 placed 1] [Slot $units $name 1 placed 1] 1 [incr block]]
        }
    }

    # Matched pairs
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            error "floorplan: array pair '$pair' does not name two devices"
        }
        lassign $pair a b
        Known $devices $a
        Known $devices $b
        set ua [dict get $units $a]
        set ub [dict get $units $b]
        if {[dict get $devices $a params] ne [dict get $devices $b params]} {
            error "floorplan: array pair $a and $b differ in size"
        }
        set n [Share [llength $ua] $index $parts]
        # Keep each A and B of an even count in one sub-row
        for {set i 0} {$i < $n} {incr i} {
            if {$n % 2 == 0} {
                set name [expr {$i % 2 ? $a : $b}]
                if {$i % 2 == 0} {
                    incr block
                }
                lappend outward [list [Slot $units $name 0 placed 1] [Slot $units $name 1 placed 1] 1 $block]
            } else {
                set inner [expr {$i % 2 ? $b : $a}]
                set outer [expr {$i % 2 ? $a : $b}]
                lappend outward [list [Slot $units $inner 0 placed 1] [Slot $units $outer 1 placed 1] 1 [incr block]]
            }
        }
    }
    if {[llength $middle] + [llength $outward] == 0} {
        error "floorplan: array '$item' holds no device"
    }
    foreach slot [concat $middle [join [lmap entry $outward {lrange $entry 0 1}]]] {
        set name [dict get $slot device]
        if {[dict get [size $name [dict get $devices $name]] kind] ne "mos"} {
            error "floorplan: array '$item' holds $name, which is no transistor"
        }
    }
    return [list $middle $outward]
}

# Part k of n, from 1
proc ::floorplan::Part {kind part} {
    if {$part eq ""} {
        set part 1/1
    }
    if {![regexp {^([0-9]+)/([0-9]+)$} $part -> index parts] || $index < 1 || $index > $parts} {
        error "floorplan: $kind part '$part' is not of the form k/n"
    }
    return [list $index $parts]
}

# Units in part k of n, with the remainder in the first parts
proc ::floorplan::Share {total index parts} {
    return [expr {$total / $parts + ($index <= $total % $parts ? 1 : 0)}]
}

proc ::floorplan::Pair {devices units item placedVar} {
    upvar 1 $placedVar placed
    if {[llength $item] < 3 || [llength $item] > 4} {
        error "floorplan: pair '$item' is not {pair A B ?k/n?}"
    }
    lassign $item - a b part
    lassign [Part pair $part] index parts
    Known $devices $a
    Known $devices $b
    set na [Share [llength [dict get $units $a]] $index $parts]
    set nb [Share [llength [dict get $units $b]] $index $parts]
    if {$a eq $b} {
        set leftCount [expr {($na + 1) / 2}]
        set rightCount [expr {$na / 2}]
    } else {
        set leftCount $na
        set rightCount $nb
    }
    set outward {}
    for {set i 0} {$i < max($leftCount, $rightCount)} {incr i} {
        set leftSlot [expr {$i < $leftCount ? [Slot $units $a 0 placed] : ""}]
        set rightSlot [expr {$i < $rightCount ? [Slot $units $b 1 placed] : ""}]
        lappend outward [list $leftSlot $rightSlot 0 {}]
    }
    return $outward
}

# Folding into sub-rows

proc ::floorplan::fold {devices row widthCommand limit gap} {
    set middle [dict get $row middle]
    set outward [dict get $row outward]

    # Group the entries into blocks that stay together
    set blocks {}
    set previous ""
    foreach entry $outward {
        set block [lindex $entry 3]
        if {$block eq "" || $block ne $previous || [llength $blocks] == 0} {
            lappend blocks [list $entry]
        } else {
            lset blocks end [concat [lindex $blocks end] [list $entry]]
        }
        set previous $block
    }

    # Cut the blocks into rings, leaving room for a dummy at each end
    set rings {}
    set ring {}
    set half [expr {[Widths $middle $widthCommand $gap] / 2.0}]
    foreach block $blocks {
        set width 0
        set widest 0
        foreach entry $block {
            lassign $entry leftSlot rightSlot inArray
            set one [expr {max([Widths [list $leftSlot] $widthCommand $gap], [Widths [list $rightSlot] $widthCommand $gap])}]
            set width [expr {$width + $one + $gap}]
            if {$inArray} {
                set widest [expr {max($widest, $one)}]
            }
        }
        if {[llength $ring] > 0 && $half + $width + $widest + $gap > $limit / 2.0} {
            lappend rings $ring
            set ring {}
            set half 0
        }
        lappend ring {*}$block
        set half [expr {$half + $width}]
    }
    if {[llength $ring] > 0 || [llength $rings] == 0} {
        lappend rings $ring
    }

    # Lay out each ring with dummies after its array units
    set result {}
    set first 1
    set number 0
    foreach ring $rings {
        incr number
        set ring [lmap entry $ring {
            lassign $entry leftSlot rightSlot inArray block
            if {$inArray} {
                if {$leftSlot ne ""} { dict set leftSlot array $number }
                if {$rightSlot ne ""} { dict set rightSlot array $number }
            }
            list $leftSlot $rightSlot $inArray $block
        }]
        set left {}
        set right {}
        set arrayLeft [expr {$first && [llength $middle] > 0 ? [dict get [lindex $middle 0] device] : ""}]
        set arrayRight [expr {$first && [llength $middle] > 0 ? [dict get [lindex $middle end] device] : ""}]
        set closed 0
        foreach entry $ring {
            lassign $entry leftSlot rightSlot inArray
            if {!$inArray && !$closed && ($arrayLeft ne "" || $arrayRight ne "")} {
                Close $devices left right $arrayLeft $arrayRight
                set closed 1
            }
            if {$leftSlot ne ""} {
                lappend left $leftSlot
                if {$inArray} { set arrayLeft [dict get $leftSlot device] }
            }
            if {$rightSlot ne ""} {
                lappend right $rightSlot
                if {$inArray} { set arrayRight [dict get $rightSlot device] }
            }
        }
        if {!$closed && ($arrayLeft ne "" || $arrayRight ne "")} {
            Close $devices left right $arrayLeft $arrayRight
        }
        set left [lmap slot $left {expr {[dict get $slot dummy] ? [dict replace $slot array $number] : $slot}}]
        set right [lmap slot $right {expr {[dict get $slot dummy] ? [dict replace $slot array $number] : $slot}}]
        lappend result [dict create left $left middle [expr {$first ? $middle : {}}] right $right]
        set first 0
    }
    return $result
}

# Slots of a sub-row from left to right
proc ::floorplan::sequence {row} {
    return [concat [lreverse [dict get $row left]] [dict get $row middle] [dict get $row right]]
}

# One sub-row inside another; only the inner one may hold a middle
proc ::floorplan::nest {devices inner outer} {
    if {[llength [dict get $outer middle]] > 0} {
        error "nest: the outer sub-row holds middle units"
    }

    # Bound array units that now face the inner sub-row with dummies
    set left [dict get $outer left]
    set right [dict get $outer right]
    set first [lindex $left 0]
    if {$first ne "" && [dict get $first array] > 0 && ![dict get $first dummy]} {
        set left [linsert $left 0 [Dummy $devices [dict get $first device] 0 [dict get $first array]]]
    }
    set first [lindex $right 0]
    if {$first ne "" && [dict get $first array] > 0 && ![dict get $first dummy]} {
        set right [linsert $right 0 [Dummy $devices [dict get $first device] 1 [dict get $first array]]]
    }
    return [dict replace $outer \
        left [concat [dict get $inner left] $left] \
        middle [dict get $inner middle] \
        right [concat [dict get $inner right] $right]]
}

# Whether a sub-row may go around another: no middle and no compact array
proc ::floorplan::Outer {row} {
    if {[llength [dict get $row middle]] > 0} {
        return 0
    }
    foreach slot [concat [dict get $row left] [dict get $row right]] {
        if {[dict get $slot array] == 1} {
            return 0
        }
    }
    return 1
}

# Merge neighbouring transistor sub-rows of one orientation while they fit the width
proc ::floorplan::pack {devices rows widthCommand limit} {
    set result {}
    set current ""
    foreach entry $rows {
        lassign $entry class row
        if {$current ne ""} {
            lassign $current currentClass currentRow
            set merged ""
            if {$class eq "mos" && $currentClass eq "mos" && [Flipped $row] == [Flipped $currentRow]} {
                foreach {inner outer} [list $currentRow $row $row $currentRow] {
                    if {[Outer $outer]} {
                        set candidate [nest $devices $inner $outer]
                        if {[{*}$widthCommand $candidate] <= $limit} {
                            set merged $candidate
                            break
                        }
                    }
                }
            }
            if {$merged ne ""} {
                set current [list $class $merged]
                continue
            }
            lappend result $current
        }
        set current $entry
    }
    if {$current ne ""} {
        lappend result $current
    }
    return $result
}

proc ::floorplan::Flipped {row} {
    return [expr {[dict exists $row flip] && [dict get $row flip]}]
}

proc ::floorplan::Close {devices leftVar rightVar leftName rightName} {
    upvar 1 $leftVar left $rightVar right
    if {$leftName ne ""} {
        lappend left [Dummy $devices $leftName 0]
    }
    if {$rightName ne ""} {
        lappend right [Dummy $devices $rightName 1]
    }
}

proc ::floorplan::Dummy {devices name flip {array 1}} {
    set net [lindex [dict get $devices $name nets] 3]
    return [dict create device $name fingers 1 flip $flip dummy 1 net $net array $array]
}

proc ::floorplan::Widths {slots widthCommand gap} {
    set total 0
    set count 0
    foreach slot $slots {
        if {$slot eq ""} {
            continue
        }
        set total [expr {$total + [{*}$widthCommand $slot]}]
        incr count
    }
    if {$count > 1} {
        set total [expr {$total + ($count - 1) * $gap}]
    }
    return $total
}

# Track assignment
# A track of a quiet net keeps the tracks beside it free over its span.

proc ::floorplan::tracks {intervals gap {quiet {}}} {
    foreach interval $intervals {
        if {[llength $interval] != 3} {
            error "tracks: interval '$interval' is not {key x1 x2}"
        }
        lassign $interval key x1 x2
        if {![string is double -strict $x1] || ![string is double -strict $x2] || $x2 < $x1} {
            error "tracks: interval $key has the bad span '$x1 $x2'"
        }
    }
    set levels {}
    set result [dict create]
    foreach interval [lsort -real -index 1 [lsort -index 0 $intervals]] {
        lassign $interval key x1 x2
        if {[dict exists $result $key]} {
            error "tracks: interval $key is given twice"
        }

        # First track that fits, where a new track may leave one free
        for {set t 0} {1} {incr t} {
            if {$t >= [llength $levels]} {
                lappend levels {}
            }
            set last [lindex $levels $t end]
            if {($last eq "" || [lindex $last 2] + $gap <= $x1) && [Clear $levels $t $key $x1 $x2 $gap $quiet]} {
                break
            }
        }
        lset levels $t [concat [lindex $levels $t] [list $interval]]
        dict set result $key $t
    }
    return $result
}

# Whether a span on a track keeps clear of quiet spans on the tracks beside it
proc ::floorplan::Clear {levels index key x1 x2 gap quiet} {
    foreach neighbour [list [expr {$index - 1}] [expr {$index + 1}]] {
        if {$neighbour < 0 || $neighbour >= [llength $levels]} {
            continue
        }
        foreach other [lindex $levels $neighbour] {
            lassign $other name otherX1 otherX2
            if {($key in $quiet || $name in $quiet) && $otherX1 < $x2 + $gap && $x1 < $otherX2 + $gap} {
                return 0
            }
        }
    }
    return 1
}

# Channels between rows
# A net's stub from the row above must end on a track above that of any
# other net whose stub from the row below comes within the clearance.

proc ::floorplan::Constraints {nets clearance} {
    set below [dict create]
    foreach a $nets {
        lassign $a netA - - topA
        dict set below $netA {}
    }
    foreach a $nets {
        lassign $a netA - - topA
        foreach b $nets {
            lassign $b netB - - - bottomB
            if {$netA eq $netB} {
                continue
            }
            foreach x $topA {
                foreach y $bottomB {
                    if {abs($x - $y) < $clearance} {
                        dict lappend below $netA $netB
                    }
                }
            }
        }
    }
    dict for {net list} $below {
        dict set below $net [lsort -unique $list]
    }
    return $below
}

# Tracks of one channel, counted from the top: {mode count records}
proc ::floorplan::channel {nets gap clearance {mode any} {quiet {}}} {
    if {$mode ni {any split}} {
        error "channel: mode '$mode' is neither any nor split"
    }
    foreach net $nets {
        if {[llength $net] != 5} {
            error "channel: net '$net' is not {net x1 x2 top bottom}"
        }
        lassign $net name x1 x2
        if {![string is double -strict $x1] || ![string is double -strict $x2] || $x2 < $x1} {
            error "channel: net $name has the bad span '$x1 $x2'"
        }
    }
    set below [Constraints $nets $clearance]
    set spans [dict create]
    foreach net $nets {
        lassign $net name x1 x2
        dict set spans $name [list $x1 $x2]
    }

    # Constrained left edge from the top
    set remaining [lsort [dict keys $spans]]
    set records {}
    set levels {}
    set index 0
    set merged [expr {$mode eq "any"}]
    while {$merged && [llength $remaining] > 0} {
        set free {}
        foreach name $remaining {
            set blocked 0
            foreach other $remaining {
                if {$other ne $name && $name in [dict get $below $other]} {
                    set blocked 1
                    break
                }
            }
            if {!$blocked} {
                lappend free [list $name {*}[dict get $spans $name]]
            }
        }
        if {[llength $free] == 0} {
            set merged 0
            break
        }
        set end ""
        set taken {}
        lappend levels {}
        foreach entry [lsort -real -index 1 $free] {
            lassign $entry name x1 x2
            if {($end eq "" || $end + $gap <= $x1) && [Clear $levels $index $name $x1 $x2 $gap $quiet]} {
                lappend records [list $name both $index $x1 $x2]
                lset levels $index [concat [lindex $levels $index] [list $entry]]
                lappend taken $name
                set end $x2
            }
        }
        set remaining [lmap name $remaining {expr {$name in $taken ? [continue] : $name}}]
        incr index
    }
    if {$merged} {
        return [list merged $index $records]
    }

    # Split: nets of the row above on top, those of the row below under them
    set records {}
    set count 0
    set above {}
    foreach side {top bottom} position {3 4} {
        set intervals {}
        foreach net $nets {
            if {[llength [lindex $net $position]] > 0} {
                lappend intervals [lrange $net 0 2]
            }
        }
        set assigned [tracks $intervals $gap $quiet]
        set most [tcl::mathfunc::max -1 {*}[dict values $assigned]]
        set first [lmap interval $intervals {expr {[dict get $assigned [lindex $interval 0]] == 0 ? $interval : [continue]}}]
        set last [lmap interval $intervals {expr {[dict get $assigned [lindex $interval 0]] == $most ? $interval : [continue]}}]

        # Leave a free track where quiet spans of the two parts would meet
        if {[llength $above] > 0} {
            foreach interval $first {
                lassign $interval name x1 x2
                if {![Clear [list $above {}] 1 $name $x1 $x2 $gap $quiet]} {
                    incr count
                    break
                }
            }
        }
        foreach interval $intervals {
            lassign $interval name x1 x2
            set t [dict get $assigned $name]
            lappend records [list $name $side [expr {$count + $t}] $x1 $x2]
        }
        incr count [expr {$most + 1}]
        set above $last
    }
    return [list split $count $records]
}

# Whether a channel can hold one track per net
proc ::floorplan::merges {nets clearance} {
    set below [Constraints $nets $clearance]
    set remaining [dict keys $below]
    while {[llength $remaining] > 0} {
        set free [lmap name $remaining {
            set blocked 0
            foreach other $remaining {
                if {$other ne $name && $name in [dict get $below $other]} {
                    set blocked 1
                    break
                }
            }
            expr {$blocked ? [continue] : $name}
        }]
        if {[llength $free] == 0} {
            return 0
        }
        set remaining [lmap name $remaining {expr {$name in $free ? [continue] : $name}}]
    }
    return 1
}

# Resistor orientations
# Each resistor has two options, each a list of {net x} pins. Resistors are
# turned one at a time, and chains of them as a whole, while that shortens
# the summed spans of their nets, whose other pins are fixed. Resistors
# judged together against one state would turn back and forth.

proc ::floorplan::orient {fixed options} {
    foreach choice $options {
        if {[llength $choice] != 2} {
            error "orient: resistor '$choice' does not have two options"
        }
        foreach option $choice {
            foreach pin $option {
                if {[llength $pin] != 2 || ![string is double -strict [lindex $pin 1]]} {
                    error "orient: pin '$pin' is not {net x}"
                }
            }
        }
    }
    dict for {net xs} $fixed {
        foreach x $xs {
            if {![string is double -strict $x]} {
                error "orient: fixed pin of $net at '$x' is no number"
            }
        }
    }

    # Chains of resistors joined by their nets
    set label {}
    set owner [dict create]
    for {set i 0} {$i < [llength $options]} {incr i} {
        lappend label $i
        foreach pin [lindex $options $i 0] {
            set net [lindex $pin 0]
            if {[dict exists $owner $net]} {
                set from [lindex $label $i]
                set to [lindex $label [dict get $owner $net]]
                set label [lmap value $label {expr {$value == $from ? $to : $value}}]
            } else {
                dict set owner $net $i
            }
        }
    }
    set moves [lmap chain [lsort -unique -integer $label] {lsearch -all -exact $label $chain}]
    for {set i 0} {$i < [llength $options]} {incr i} {
        lappend moves $i
    }

    # Keep each turn that shortens the nets
    set chosen [lrepeat [llength $options] 0]
    set best [Spans $fixed $options $chosen]
    for {set pass 0} {$pass < 20} {incr pass} {
        set improved 0
        foreach move $moves {
            set trial $chosen
            foreach i $move {
                lset trial $i [expr {1 - [lindex $trial $i]}]
            }
            set cost [Spans $fixed $options $trial]
            if {$cost < $best} {
                set chosen $trial
                set best $cost
                set improved 1
            }
        }
        if {!$improved} {
            break
        }
    }
    return $chosen
}

# Summed spans of the nets of the resistors
proc ::floorplan::Spans {fixed options chosen} {
    set xs [dict create]
    foreach choice $options index $chosen {
        foreach pin [lindex $choice $index] {
            lassign $pin net x
            dict lappend xs $net $x
        }
    }
    set total 0
    dict for {net list} $xs {
        if {[dict exists $fixed $net]} {
            lappend list {*}[dict get $fixed $net]
        }
        set total [expr {$total + [tcl::mathfunc::max {*}$list] - [tcl::mathfunc::min {*}$list]}]
    }
    return $total
}

# Trunk columns
# Quiet trunks take their columns first and keep the columns beside them free.

proc ::floorplan::columns {trunks pitch {blocked {}} {quiet {}}} {
    foreach trunk $trunks {
        if {[llength $trunk] != 4} {
            error "columns: trunk '$trunk' is not {key x lo hi}"
        }
        lassign $trunk key desired lo hi
        foreach value [list $desired $lo $hi] {
            if {![string is double -strict $value]} {
                error "columns: trunk $key has the bad value '$value'"
            }
        }
        if {$hi < $lo} {
            error "columns: trunk $key ends below its start"
        }
    }
    set taken [dict create]
    set result [dict create]
    set order [lsort -decreasing -command ::floorplan::Span [lsort -index 0 $trunks]]
    set order [concat [lmap trunk $order {expr {[lindex $trunk 0] in $quiet ? $trunk : [continue]}}] \
        [lmap trunk $order {expr {[lindex $trunk 0] in $quiet ? [continue] : $trunk}}]]
    foreach trunk $order {
        lassign $trunk key desired lo hi
        if {[dict exists $result $key]} {
            error "columns: trunk $key is given twice"
        }
        set spaced [expr {$key in $quiet}]
        set home [expr {round(double($desired) / $pitch)}]
        for {set step 0} {$step < 100000} {incr step} {
            set found ""
            foreach column [lsort -unique -integer [list [expr {$home - $step}] [expr {$home + $step}]]] {
                if {[Free $taken $blocked $column $pitch $lo $hi $spaced]} {
                    set found $column
                    break
                }
            }
            if {$found ne ""} {
                break
            }
        }
        dict lappend taken $found [list $lo $hi $spaced]
        dict set result $key [expr {$found * $pitch}]
    }
    return $result
}

proc ::floorplan::Free {taken blocked column pitch lo hi spaced} {
    foreach neighbour [list [expr {$column - 1}] $column [expr {$column + 1}]] {
        if {![dict exists $taken $neighbour]} {
            continue
        }
        foreach span [dict get $taken $neighbour] {
            lassign $span otherLo otherHi otherSpaced
            if {$lo <= $otherHi && $otherLo <= $hi && ($neighbour == $column || $spaced || $otherSpaced)} {
                return 0
            }
        }
    }
    set x [expr {$column * $pitch}]
    foreach block $blocked {
        lassign $block y x1 x2
        if {$lo < $y && $y < $hi && $x >= $x1 && $x <= $x2} {
            return 0
        }
    }
    return 1
}

proc ::floorplan::Span {a b} {
    lassign $a - - aLo aHi
    lassign $b - - bLo bHi
    set difference [expr {($aHi - $aLo) - ($bHi - $bLo)}]
    return [expr {$difference > 0 ? 1 : ($difference < 0 ? -1 : 0)}]
}
