# opamp1 layout generator

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root celdra netlist.tcl]
source [file join $here floorplan.tcl]

namespace eval ::opamp1 {
    variable cell opamp1
    variable netlist designs/opamp1/opamp1.spice
    variable build build/opamp1

    # Rows from bottom to top, items from the axis outward, {flip} for a row drawn upside down
    variable plan {
        {{pair XMs1an XMs3an} {pair XMs2an XMs4an} {pair XMs1bn XMs3bn} {pair XMs2bn XMs4bn}
            {pair XMi1n XMi2n} {pair XMcm XMcmr} {pair XMbcn1 XMbcn2}
            {pair XMs1ap XMs3ap} {pair XMs2ap XMs4ap} {pair XMi1p XMi2p}}
        {{array {{XMsrc1 XMsrc2}} {XMref XMtail}} {pair XMpn XMpstkn} {pair XMpbcn XMpcmr}
            {pair XMcmd XMtailcm} {pair XMbcp1 XMbcp2}}
        {{flip} {array {} {XMrefn XMnstkp XMnbcp}} {pair XMsink1 XMsink2 1/2}}
        {{array {{XMin1 XMin2}} {}} {pair XMcn1 XMcn2} {pair XMsink1 XMsink2 2/2}}
        {{flip} {array {{XMabn1 XMabn2}} {XMstkn1}}}
        {{array {{XMabp1 XMabp2}} {XMstkp2}} {pair XMcp1 XMcp2}}
        {{flip} {array {{XMoutp1 XMoutp2}} {XMstkp1}}}
        {{array {{XMoutn1 XMoutn2}} {XMstkn2}}}
        {{pair XRzy1d XRzy2d}}
        {{pair XRzx1d XRzx2d}}
        {{pair XRzy1c XRzy2c}}
        {{pair XRzx1c XRzx2c}}
        {{pair XRzy1b XRzy2b}}
        {{pair XRzx1b XRzx2b}}
        {{pair XRzy1a XRzy2a}}
        {{flip} {pair XRzx1a XRzx2a}}
        {{pair XCcx1 XCcx2} {pair XCcy1 XCcy2} {pair XCfix1 XCfix2} {pair XCsw1 XCsw2} {pair XCvf1 XCvf2}}
    }

    # Width at which a row folds into sub-rows, in nm
    variable rowWidth 100000

    # Nets whose tracks and trunks keep a free track or column on each side
    variable quiet {
        f1 f2 x1 x2 y1 y2 cx1 cx2 cy1 cy2
        rx1a rx1b rx1c rx2a rx2b rx2c ry1a ry1b ry1c ry2a ry2b ry2c
        outp outn tail g1 g2 vf swb1 swb2 swt1 swt2
    }

    # Rules and pitches, in nm
    variable rule [dict create \
        unitGap 300 resGap 1000 capGap 600 wellGap 2500 typeGap 1400 kindGap 1500 \
        stripGap 400 stripHeight 1000 stripExtension 600 tapInset 300 \
        wellSurround 310 rowMargin 200 rowSpace 2600 plainRowSpace 1400 \
        stub 200 via 200 viaExtension 145 track 300 trackPitch 520 trackGap 300 \
        trackEnd 150 trackLength 600 trunk 300 trunkPitch 520 \
        smallWidth 600 smallGate 370 metal1Area 120000 \
        capTab 1000 capTabReach 1300 capIsland 1000 capOverlap 1000 topMetal 1640 topVia 620 topViaEnclosure 320]

    variable cells [dict create]
}

# Units and numbers

proc ::opamp1::um {nm} {
    return [format %.3fum [expr {$nm / 1000.0}]]
}

proc ::opamp1::Box {x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
}

proc ::opamp1::Paint {layer x1 y1 x2 y2} {
    Box $x1 $y1 $x2 $y2
    paint $layer
}

proc ::opamp1::Say {message} {
    puts stdout "opamp1: $message"
    flush stdout
}

proc ::opamp1::Rule {name} {
    variable rule
    return [dict get $rule $name]
}

# Magic cell files

proc ::opamp1::ReadMag {file} {
    set channel [open $file r]
    set text [read $channel]
    close $channel

    # Units are 10 nm lambdas scaled by magscale
    set numerator 1
    set denominator 1
    regexp -line {^magscale (\d+) (\d+)$} $text -> numerator denominator
    if {(10 * $numerator) % $denominator != 0} {
        error "$file: magscale $numerator $denominator is off the 5 nm grid"
    }
    set unit [expr {10 * $numerator / $denominator}]
    set layers [dict create]
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            if {$layer ni {checkpaint labels properties}} {
                dict lappend layers $layer [list [expr {$x1 * $unit}] [expr {$y1 * $unit}] [expr {$x2 * $unit}] [expr {$y2 * $unit}]]
            }
        }
    }
    return $layers
}

proc ::opamp1::Bound {rects} {
    set x1 Inf
    set y1 Inf
    set x2 -Inf
    set y2 -Inf
    foreach rect $rects {
        lassign $rect a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    if {$x1 == Inf} {
        error "no shapes to bound"
    }
    return [list [expr {int($x1)}] [expr {int($y1)}] [expr {int($x2)}] [expr {int($y2)}]]
}

# Contacts grouped by their span across the axis, in order along it
proc ::opamp1::Contacts {layers layer {axis x}} {
    if {![dict exists $layers $layer]} {
        return {}
    }
    set groups [dict create]
    foreach rect [dict get $layers $layer] {
        lassign $rect x1 y1 x2 y2
        dict lappend groups [expr {$axis eq "x" ? "$x1 $x2" : "$y1 $y2"}] $rect
    }
    set result {}
    dict for {span rects} $groups {
        lassign [Bound $rects] x1 y1 x2 y2
        lappend result [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}] $x1 $y1 $x2 $y2]
    }
    return [lsort -integer -index [expr {$axis eq "x" ? 0 : 1}] $result]
}

# Save in the build folder, because a path given to save renames the cell
proc ::opamp1::Save {name} {
    variable build
    set here [pwd]
    cd $build
    set failed [catch {save $name} problem]
    cd $here
    if {$failed} {
        error "could not save $name: $problem"
    }
}

# Device cells

proc ::opamp1::Generate {generator params label} {
    variable cells
    variable build
    set key [list $generator $params]
    if {[dict exists $cells $key]} {
        return [dict get $cells $key]
    }
    set name "opamp1_$label"
    if {[cellname list exists $name] ne "0"} {
        error "cell $name exists already"
    }
    load $name
    box values 0 0 0 0

    # Draw with the kit's generator and refuse any changed parameter
    set defaults [sg13g2::${generator}_defaults]
    set wanted [dict merge $defaults $params]
    set checked [sg13g2::${generator}_check $wanted]
    dict for {parameter value} $params {
        set got [dict get $checked $parameter]
        if {[string is double -strict $value] && [string is double -strict $got]} {
            set same [expr {abs($value - $got) < 1e-6}]
        } else {
            set same [expr {$value eq $got}]
        }
        if {!$same} {
            error "generator $generator changed $parameter from $value to $got for cell $name"
        }
    }
    if {[catch {sg13g2::${generator}_draw $checked} problem]} {
        error "generator $generator failed for cell $name: $problem"
    }
    property library sg13g2
    property gencell $generator
    property parameters $checked
    Save $name

    # Read the drawn shapes back
    set layers [ReadMag [file join $build $name.mag]]
    select top cell
    set bbox [lmap value [select bbox] {expr {round($value * 1000)}}]
    select clear
    set shapes {}
    dict for {layer rects} $layers {
        if {$layer ne "nwell"} {
            lappend shapes {*}$rects
        }
    }
    set geometry [dict create name $name bbox $bbox core [Bound $shapes] layers $layers]
    dict set cells $key $geometry
    Say "generated $name"
    return $geometry
}

proc ::opamp1::MosCell {size fingers} {
    set finger [dict get $size finger]
    set l [dict get $size l]
    set model [dict get $size model]
    set params [dict create w [expr {$finger / 1000.0}] l [expr {$l / 1000.0}] nf $fingers m 1 \
        topc 1 botc 0 doports 0 guard 0 gate_ring 0 conn_gates [expr {$fingers > 1}]]

    # Move the gate contact clear of narrow diffusion contacts and of the
    # Metal2 strips that a gate bus of several fingers runs across
    if {$finger < [Rule smallWidth] || $fingers > 1} {
        dict set params gate_to_polycont [expr {[Rule smallGate] / 1000.0}]
    }
    set kind [expr {$model eq "sg13_lv_pmos" ? "pmos" : "nmos"}]
    set geometry [Generate $model $params ${kind}_w${finger}_l${l}_f$fingers]

    # Source and drain contacts alternate from a source on the left, so a
    # unit of an even number of fingers keeps its drains inside
    set layers [dict get $geometry layers]
    set diffusion [expr {$kind eq "pmos" ? "pdiffc" : "ndiffc"}]
    set contacts [Contacts $layers $diffusion]
    if {[llength $contacts] != $fingers + 1} {
        error "cell [dict get $geometry name] has [llength $contacts] diffusion contacts, expected [expr {$fingers + 1}]"
    }
    set gates [Contacts $layers polycont]
    if {[llength $gates] != $fingers} {
        error "cell [dict get $geometry name] has [llength $gates] gate contacts, expected $fingers"
    }
    set pins {}
    set extras {}
    set i 0
    foreach contact $contacts {
        lassign $contact x y cx1 cy1 cx2 cy2
        lappend pins [list [expr {$i % 2 ? "d" : "s"}] $x $y down]
        incr i

        # Lengthen Metal1 of small contacts downward to the least area
        set pads [list [list $cx1 $cy1 $cx2 $cy2]]
        foreach layer {metal1 via1} {
            foreach rect [expr {[dict exists $layers $layer] ? [dict get $layers $layer] : {}}] {
                lassign $rect x1 y1 x2 y2
                if {$x1 <= $cx2 && $x2 >= $cx1 && $y1 <= $cy2 && $y2 >= $cy1} {
                    lappend pads $rect
                }
            }
        }
        lassign [Bound $pads] px1 py1 px2 py2
        set width [expr {$px2 - $px1}]
        if {$width * ($py2 - $py1) < [Rule metal1Area]} {
            set reach [expr {(([Rule metal1Area] / $width - ($py2 - $py1)) / 5 + 1) * 5}]
            lappend extras [list metal1 $px1 [expr {$py1 - $reach}] $px2 $py1]
        }
    }
    dict set geometry extras $extras
    lassign [dict get $geometry core] cx1 - cx2
    set centre [expr {($cx1 + $cx2) / 2}]
    set best ""
    foreach gate $gates {
        if {$best eq "" || abs([lindex $gate 0] - $centre) < abs([lindex $best 0] - $centre)} {
            set best $gate
        }
    }
    lappend pins [list g [lindex $best 0] [lindex $best 1] up]
    dict set geometry pins $pins
    return $geometry
}

proc ::opamp1::ResCell {size} {
    set w [dict get $size w]
    set l [dict get $size l]
    set params [dict create w [expr {$w / 1000.0}] l [expr {$l / 1000.0}] m 1 nx 1 \
        bar 0 guard 0 doports 0 snake 0]
    set geometry [Generate rppd $params res_w${w}_l$l]
    set contacts [Contacts [dict get $geometry layers] polycont y]
    if {[llength $contacts] != 2} {
        error "cell [dict get $geometry name] has [llength $contacts] end contacts, expected 2"
    }
    lassign $contacts bottom top
    dict set geometry pins [list [list 1 {*}[lrange $top 0 1] exit] [list 2 {*}[lrange $bottom 0 1] exit]]
    return $geometry
}

proc ::opamp1::CapCell {size} {
    set w [dict get $size w]
    set l [dict get $size l]
    set params [dict create w [expr {$w / 1000.0}] l [expr {$l / 1000.0}] nx 1 ny 1 doports 0]
    set geometry [Generate cap_cmim $params cap_w${w}_l$l]
    set layers [dict get $geometry layers]
    foreach layer {metal5 mimcap mimcapcontact} {
        if {![dict exists $layers $layer]} {
            error "cell [dict get $geometry name] has no $layer"
        }
    }
    lassign [Bound [dict get $layers metal5]] px1 py1 px2 py2
    lassign [Bound [dict get $layers mimcapcontact]] tx1 ty1 tx2 ty2
    set tab [Rule capTab]
    set reach [Rule capTabReach]

    # Bottom plate tab with a via stack at its end
    set bottomX [expr {$px1 + $tab / 2}]
    set bottomY [expr {$py1 - $reach + $tab / 2}]
    set extras [list [list metal5 $px1 [expr {$py1 - $reach}] [expr {$px1 + $tab}] $py1]]
    lappend extras {*}[Stack $bottomX $bottomY 4]

    # Top plate strip of TopMetal1 down to an island of Metal5 below the
    # bottom plate, which keeps TopVia1 and Via4 clear of the MIM
    set half [expr {[Rule topMetal] / 2}]
    set island [expr {[Rule topVia] / 2}]
    set topX [expr {$tx2 - $half}]
    set topY [expr {$py1 - [Rule capIsland]}]
    set bottom [expr {$topY - $island - [Rule topViaEnclosure]}]
    lappend extras [list metal6 [expr {$topX - $half}] $bottom [expr {$topX + $half}] [expr {$ty1 + [Rule capOverlap]}]]
    lappend extras [list metal5 [expr {$topX - $island - 90}] [expr {$topY - $island - 90}] [expr {$topX + $island + 90}] [expr {$topY + $island + 90}]]
    lappend extras [list via5 [expr {$topX - $island}] [expr {$topY - $island}] [expr {$topX + $island}] [expr {$topY + $island}]]
    lappend extras {*}[Stack $topX $topY 4]

    dict set geometry extras $extras
    lassign [dict get $geometry core] cx1 cy1 cx2 cy2
    dict set geometry core [list $cx1 [expr {min($bottom, $py1 - $reach)}] $cx2 $cy2]
    dict set geometry pins [list [list plus $topX $topY exit] [list minus $bottomX $bottomY exit]]
    return $geometry
}

# Via stack from Metal2 up to the given via level
proc ::opamp1::Stack {x y top} {
    set shapes {}
    set h [expr {[Rule via] / 2}]
    for {set level 2} {$level <= $top} {incr level} {
        lappend shapes [list via$level [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]]
        if {$level < $top} {
            set next [expr {$level + 1}]
            lappend shapes [list metal$next [expr {$x - 200}] [expr {$y - 200}] [expr {$x + 200}] [expr {$y + 200}]]
        }
    }
    lappend shapes [list metal2 [expr {$x - 100}] [expr {$y - 200}] [expr {$x + 100}] [expr {$y + 200}]]
    return $shapes
}

# Orientation

proc ::opamp1::Matrix {orient} {
    switch -- $orient {
        0 { return {1 0 0 1} }
        h { return {-1 0 0 1} }
        v { return {1 0 0 -1} }
        180 { return {-1 0 0 -1} }
        90 { return {0 1 -1 0} }
        270 { return {0 -1 1 0} }
    }
    error "unknown orientation $orient"
}

proc ::opamp1::Apply {matrix x y} {
    lassign $matrix a b c d
    return [list [expr {$a * $x + $b * $y}] [expr {$c * $x + $d * $y}]]
}

proc ::opamp1::MapRect {matrix rect} {
    lassign $rect x1 y1 x2 y2
    lassign [Apply $matrix $x1 $y1] a b
    lassign [Apply $matrix $x2 $y2] c d
    return [list [expr {min($a, $c)}] [expr {min($b, $d)}] [expr {max($a, $c)}] [expr {max($b, $d)}]]
}

# Slots

proc ::opamp1::SlotGeometry {devices slot exit {flip 0}} {
    set name [dict get $slot device]
    set device [dict get $devices $name]
    set size [::floorplan::size $name $device]
    switch -- [dict get $size kind] {
        mos {
            set fingers [dict get $slot fingers]
            set geometry [MosCell $size $fingers]
            if {$flip} {
                set orient [expr {[dict get $slot flip] ? "180" : "v"}]
            } else {
                set orient [expr {[dict get $slot flip] ? "h" : "0"}]
            }
            lassign [dict get $device nets] d g s b
            if {[dict get $slot dummy]} {
                set net [dict get $slot net]
                set nets [dict create d $net g $net s $net]
            } else {
                set nets [dict create d $d g $g s $s]
            }
            set well [expr {[dict get $size model] eq "sg13_lv_pmos" ? "n:$b" : "p"}]
            set kind mos
        }
        res {
            set geometry [ResCell $size]
            set orient 90
            lassign [dict get $device nets] one two bulk
            set nets [dict create 1 $one 2 $two]
            set well r
            set kind res
        }
        cap {
            set geometry [CapCell $size]
            set orient [expr {$exit eq "up" ? ([dict get $slot flip] ? "180" : "v") : ([dict get $slot flip] ? "h" : "0")}]
            lassign [dict get $device nets] plus minus
            set nets [dict create plus $plus minus $minus]
            set well c
            set kind cap
        }
    }
    return [dict create slot $slot kind $kind geometry $geometry orient $orient nets $nets well $well exit $exit]
}

proc ::opamp1::SlotCore {placed} {
    return [MapRect [Matrix [dict get $placed orient]] [dict get $placed geometry core]]
}

proc ::opamp1::SlotWidth {devices exit slot} {
    set placed [SlotGeometry $devices $slot $exit]
    lassign [SlotCore $placed] x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}

proc ::opamp1::Gap {left right} {
    set a [dict get $left well]
    set b [dict get $right well]
    if {$a eq $b} {
        switch -- [dict get $left kind] {
            res { return [Rule resGap] }
            cap { return [Rule capGap] }
            default { return [Rule unitGap] }
        }
    }
    if {[string match n:* $a] && [string match n:* $b]} {
        return [Rule wellGap]
    }
    if {[dict get $left kind] eq "mos" && [dict get $right kind] eq "mos"} {
        return [Rule typeGap]
    }
    return [Rule kindGap]
}

# Build the rows

proc ::opamp1::Rows {devices} {
    variable plan
    variable rowWidth
    set planned [::floorplan::rows $devices $plan]
    set entries {}
    set index 0
    foreach row $planned {
        set flip [dict get $row flip]
        set exit [expr {$flip || ($index == 0 && [llength $planned] > 1) ? "up" : "down"}]
        foreach sub [::floorplan::fold $devices $row [list ::opamp1::SlotWidth $devices $exit] $rowWidth [Rule unitGap]] {
            set kinds [lsort -unique [lmap slot [::floorplan::sequence $sub] {
                dict get [::floorplan::size [dict get $slot device] [dict get $devices [dict get $slot device]]] kind
            }]]
            set class [expr {[llength $kinds] == 1 ? [lindex $kinds 0] : "mixed"}]
            lappend entries [list $class [dict replace $sub exit $exit flip $flip]]
        }
        incr index
    }
    set packed [::floorplan::pack $devices $entries [list ::opamp1::PackWidth $devices] $rowWidth]
    set rows {}
    foreach entry $packed {
        set sub [lindex $entry 1]
        set exit [dict get $sub exit]
        set flip [dict get $sub flip]
        lappend rows [list $exit [lmap slot [::floorplan::sequence $sub] {SlotGeometry $devices $slot $exit $flip}] $flip]
        set names [lmap slot [::floorplan::sequence $sub] {expr {[dict get $slot dummy] ? "-" : [string range [dict get $slot device] 1 end]}}]
        Say "row [expr {[llength $rows] - 1}][expr {$flip ? " (flipped)" : ""}]: [join $names { }]"
    }
    Say "[llength $rows] rows from [llength $planned] planned rows"
    return $rows
}

proc ::opamp1::PackWidth {devices sub} {
    set slots [lmap slot [::floorplan::sequence $sub] {SlotGeometry $devices $slot down}]
    return [dict get [PlaceRow [list down $slots]] width]
}

# Place slots along x and group them by well
proc ::opamp1::PlaceRow {row} {
    lassign $row exit slots flip
    if {$flip eq ""} {
        set flip 0
    }
    set strip [Rule stripExtension]

    # Groups of neighbouring slots in one well
    set groups {}
    set group {}
    foreach placed $slots {
        if {[llength $group] > 0 && [dict get [lindex $group end] well] ne [dict get $placed well]} {
            lappend groups $group
            set group {}
        }
        lappend group $placed
    }
    lappend groups $group

    # Widths of groups and the gaps between them
    set x 0
    set laid {}
    set extents {}
    set previous ""
    foreach group $groups {
        if {$previous ne ""} {
            set x [expr {$x + [Gap [lindex $previous end] [lindex $group 0]]}]
        }
        set mos [expr {[dict get [lindex $group 0] kind] eq "mos"}]
        set start $x
        if {$mos} {
            set x [expr {$x + $strip}]
        }
        set last ""
        foreach placed $group {
            if {$last ne ""} {
                set x [expr {$x + [Gap $last $placed]}]
            }
            lassign [SlotCore $placed] cx1 cy1 cx2 cy2
            dict set placed left $x
            lappend laid $placed
            set x [expr {$x + $cx2 - $cx1}]
            set last $placed
        }
        if {$mos} {
            set x [expr {$x + $strip}]
        }
        lappend extents [list $start $x [dict get [lindex $group 0] well] $mos]
        set previous $group
    }

    # Centre the row on the axis
    set shift [expr {-($x / 2 / 5) * 5}]
    set result {}
    set height 0
    foreach placed $laid {
        dict set placed left [expr {[dict get $placed left] + $shift}]
        lassign [SlotCore $placed] cx1 cy1 cx2 cy2
        set height [expr {max($height, $cy2 - $cy1)}]
        lappend result $placed
    }
    set wells {}
    foreach extent $extents {
        lassign $extent start end well mos
        lappend wells [list [expr {$start + $shift}] [expr {$end + $shift}] $well $mos]
    }
    set hasMos [expr {[llength [lsearch -all -index 3 $wells 1]] > 0}]
    if {$hasMos} {
        set height [expr {$height + [Rule stripGap] + [Rule stripHeight]}]
    }

    # Align the slots of a flipped row at its top, above the tap strip
    set result [lmap placed $result {
        lassign [SlotCore $placed] cx1 cy1 cx2 cy2
        dict set placed lift [expr {$flip ? $height - ($cy2 - $cy1) : 0}]
    }]
    return [dict create exit $exit flip $flip slots $result wells $wells height $height mos $hasMos width $x \
        hasWell [expr {[llength [lsearch -all -glob -index 2 $wells n:*]] > 0}]]
}

# Resistor orientation that shortens the nets of their ends
proc ::opamp1::OrientResistors {rowsVar} {
    upvar 1 $rowsVar rows

    # Pins of other slots, and both orientations of each resistor
    set fixed [dict create]
    set places {}
    set options {}
    set r 0
    foreach row $rows {
        set s 0
        foreach placed [dict get $row slots] {
            if {[dict get $placed kind] eq "res"} {
                lappend places [list $r $s]
                lappend options [lmap orient {90 270} {
                    set trial [dict replace $placed orient $orient]
                    lmap pin [dict get $trial geometry pins] {
                        lassign $pin terminal x y
                        list [dict get $trial nets $terminal] [lindex [Local $trial $x $y] 0]
                    }
                }]
            } else {
                foreach pin [dict get $placed geometry pins] {
                    lassign $pin terminal x y
                    dict lappend fixed [dict get $placed nets $terminal] [lindex [Local $placed $x $y] 0]
                }
            }
            incr s
        }
        incr r
    }

    # Apply the chosen orientations
    foreach place $places index [::floorplan::orient $fixed $options] {
        lassign $place r s
        set row [lindex $rows $r]
        set slots [dict get $row slots]
        lset slots $s [dict replace [lindex $slots $s] orient [lindex {90 270} $index]]
        dict set row slots $slots
        lset rows $r $row
    }
}

# Slot point in row coordinates
proc ::opamp1::Local {placed x y} {
    set matrix [Matrix [dict get $placed orient]]
    lassign [Apply $matrix $x $y] a b
    lassign [SlotCore $placed] cx1 cy1
    return [list [expr {$a - $cx1 + [dict get $placed left]}] [expr {$b - $cy1 + [dict get $placed lift]}]]
}

# Draw everything

proc ::opamp1::Build {} {
    variable cell
    variable netlist
    variable build
    variable quiet

    Say "reading $netlist"
    set devices [::celdra::netlist::read $netlist $cell]
    set ports [::celdra::netlist::ports $netlist $cell]
    Say "[dict size $devices] devices, ports $ports"

    # Substrate net
    set substrate ""
    dict for {name device} $devices {
        if {[dict get $device model] eq "sg13_lv_nmos"} {
            set bulk [lindex [dict get $device nets] 3]
            if {$substrate eq ""} {
                set substrate $bulk
            } elseif {$bulk ne $substrate} {
                error "$name has bulk $bulk, but the substrate is $substrate"
            }
        }
    }
    dict for {name device} $devices {
        if {[dict get $device model] eq "rppd" && [lindex [dict get $device nets] 2] ne $substrate} {
            error "$name has body [lindex [dict get $device nets] 2], but the substrate is $substrate"
        }
    }

    # Rows and x placement
    set rows [lmap row [Rows $devices] {PlaceRow $row}]
    OrientResistors rows

    # Pins in row coordinates; channel r lies under row r
    set pins {}
    set r 0
    foreach row $rows {
        foreach placed [dict get $row slots] {
            foreach pin [dict get $placed geometry pins] {
                lassign $pin terminal x y side
                if {$side eq "exit"} {
                    set side [dict get $row exit]
                } elseif {[dict get $row flip]} {
                    set side [expr {$side eq "up" ? "down" : "up"}]
                }
                lassign [Local $placed $x $y] px py
                set channel [expr {$side eq "up" ? $r + 1 : $r}]
                set from [expr {$side eq "up" ? "bottom" : "top"}]
                lappend pins [dict create net [dict get $placed nets $terminal] row $r x $px y $py channel $channel from $from]
            }
        }

        # Tap strip pins at the ends of each transistor group
        if {[dict get $row flip]} {
            set y [expr {[Rule stripHeight] / 2}]
            set channel $r
            set from top
        } else {
            set y [expr {[dict get $row height] - [Rule stripHeight] / 2}]
            set channel [expr {$r + 1}]
            set from bottom
        }
        foreach well [dict get $row wells] {
            lassign $well start end key mos
            if {!$mos} {
                continue
            }
            set net [expr {$key eq "p" ? $substrate : [string range $key 2 end]}]
            foreach x [list [expr {$start + [Rule tapInset]}] [expr {$end - [Rule tapInset]}]] {
                lappend pins [dict create net $net row $r x $x y $y channel $channel from $from tap 1]
            }
        }
        incr r
    }
    set rowCount [llength $rows]

    # Check the spacing of stubs that enter a channel from one side
    set bySide [dict create]
    foreach pin $pins {
        dict lappend bySide "[dict get $pin channel] [dict get $pin from]" $pin
    }
    set clearance [expr {[Rule stub] + 210}]
    dict for {key list} $bySide {
        set sorted [lsort -integer -index 1 [lmap pin $list {list [dict get $pin net] [dict get $pin x]}]]
        for {set i 1} {$i < [llength $sorted]} {incr i} {
            lassign [lindex $sorted [expr {$i - 1}]] netA xA
            lassign [lindex $sorted $i] netB xB
            if {$xB - $xA < $clearance && !($netA eq $netB && $xA == $xB)} {
                error "stubs of $netA and $netB in channel [lindex $key 0] are [expr {$xB - $xA}] nm apart, less than $clearance nm"
            }
        }
    }

    # Pins of each net in each channel, from above and from below
    set nets [dict create]
    set inChannel [dict create]
    foreach pin $pins {
        set net [dict get $pin net]
        dict lappend nets $net $pin
        dict lappend inChannel [dict get $pin channel] $pin
    }
    set sides [dict create]
    dict for {channel list} $inChannel {
        foreach pin $list {
            dict set sides $channel [dict get $pin net] top {}
            dict set sides $channel [dict get $pin net] bottom {}
        }
        foreach pin $list {
            dict with sides $channel [dict get $pin net] {
                lappend [dict get $pin from] [dict get $pin x]
            }
        }
    }

    # Split a channel where one track per net is impossible, or where it
    # takes more tracks and no quiet net would need two. A net with pins on
    # both sides of a split channel needs a trunk.
    set split {}
    dict for {channel list} $sides {
        set entries {}
        set doubled 0
        dict for {net pair} $list {
            set xs [concat [dict get $pair top] [dict get $pair bottom]]
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - [Rule trackEnd]}]
            set x2 [expr {max([tcl::mathfunc::max {*}$xs] + [Rule trackEnd], $x1 + [Rule trackLength])}]
            lappend entries [list $net $x1 $x2 [dict get $pair top] [dict get $pair bottom]]
            if {$net in $quiet && [llength [dict get $pair top]] > 0 && [llength [dict get $pair bottom]] > 0} {
                set doubled 1
            }
        }
        lassign [::floorplan::channel $entries [Rule trackGap] $clearance any $quiet] mode count
        lassign [::floorplan::channel $entries [Rule trackGap] $clearance split $quiet] - splitCount
        if {$mode eq "split" || ($splitCount < $count && !$doubled)} {
            lappend split $channel
        }
    }

    # Trunks
    set trunks {}
    dict for {net list} $nets {
        set channels [lsort -unique -integer [lmap pin $list {dict get $pin channel}]]
        set joins 0
        foreach channel $channels {
            if {$channel in $split && [llength [dict get $sides $channel $net top]] > 0
                    && [llength [dict get $sides $channel $net bottom]] > 0} {
                set joins 1
            }
        }
        if {[llength $channels] > 1 || $joins} {
            set xs [lmap pin $list {dict get $pin x}]
            set mean [expr {[tcl::mathop::+ {*}$xs] / double([llength $xs])}]
            lappend trunks [list $net $mean [lindex $channels 0] [lindex $channels end]]
        }
    }
    set blocked {}
    set r 0
    foreach row $rows {
        foreach placed [dict get $row slots] {
            if {[dict get $placed kind] eq "cap"} {
                lassign [SlotCore $placed] cx1 - cx2
                set left [dict get $placed left]
                lappend blocked [list [expr {$r + 0.5}] [expr {$left - 600}] [expr {$left + $cx2 - $cx1 + 600}]]
            }
        }
        incr r
    }
    set columns [::floorplan::columns $trunks [Rule trunkPitch] $blocked $quiet]
    Say "[llength $trunks] trunks for [dict size $nets] nets, [llength $split] split channels"

    # Tracks in each channel, counted from the top
    set tracks [dict create]
    set counts [dict create]
    for {set channel 0} {$channel <= $rowCount} {incr channel} {
        set entries {}
        if {[dict exists $sides $channel]} {
            dict for {net pair} [dict get $sides $channel] {
                set xs [concat [dict get $pair top] [dict get $pair bottom]]
                if {[dict exists $columns $net]} {
                    lappend xs [dict get $columns $net]
                }
                set x1 [expr {[tcl::mathfunc::min {*}$xs] - [Rule trackEnd]}]
                set x2 [expr {[tcl::mathfunc::max {*}$xs] + [Rule trackEnd]}]
                if {$x2 - $x1 < [Rule trackLength]} {
                    set x2 [expr {$x1 + [Rule trackLength]}]
                }
                lappend entries [list $net $x1 $x2 [dict get $pair top] [dict get $pair bottom]]
            }
        }
        set wanted [expr {$channel in $split ? "split" : "any"}]
        lassign [::floorplan::channel $entries [Rule trackGap] $clearance $wanted $quiet] mode count records
        if {$wanted eq "any" && $mode eq "split"} {
            error "channel $channel needs a split that its trunks do not serve"
        }
        dict set tracks $channel $records
        dict set counts $channel $count
    }

    # Vertical placement of channels and rows
    set y 0
    set channelBase [dict create]
    set rowBase {}
    for {set r 0} {$r < $rowCount} {incr r} {
        set row [lindex $rows $r]
        dict set channelBase $r $y
        set y [expr {$y + [dict get $counts $r] * [Rule trackPitch] + [Rule rowMargin]}]
        if {$r > 0} {
            set previous [lindex $rows [expr {$r - 1}]]
            set space [expr {[dict get $row hasWell] || [dict get $previous hasWell] ? [Rule rowSpace] : [Rule plainRowSpace]}]
            set top [expr {[lindex $rowBase end] + [dict get $previous height]}]
            if {$y - $top < $space} {
                set pad [expr {$space - ($y - $top)}]
                dict set channelBase $r [expr {[dict get $channelBase $r] + $pad / 2}]
                set y [expr {$y + $pad}]
            }
        }
        lappend rowBase $y
        Say [format "row %d: %d slots, %.2f um by %.2f um, %d tracks below, base at %.2f um" $r [llength [dict get $row slots]] \
            [expr {[dict get $row width] / 1000.0}] [expr {[dict get $row height] / 1000.0}] [dict get $counts $r] [expr {$y / 1000.0}]]
        set y [expr {$y + [dict get $row height] + [Rule rowMargin]}]
    }
    dict set channelBase $rowCount $y

    # Track centre heights
    set trackY [dict create]
    dict for {channel records} $tracks {
        set base [dict get $channelBase $channel]
        set count [dict get $counts $channel]
        foreach record $records {
            lassign $record net side index x1 x2
            dict set trackY "$channel $net $side" [expr {$base + ($count - 1 - $index) * [Rule trackPitch] + [Rule trackPitch] / 2}]
        }
    }

    # Top cell
    Say "drawing $cell"
    load $cell
    box values 0 0 0 0
    for {set r 0} {$r < $rowCount} {incr r} {
        DrawRow [lindex $rows $r] [lindex $rowBase $r] $substrate
    }

    set half [expr {[Rule stub] / 2}]
    set v [expr {[Rule via] / 2}]
    set e [Rule viaExtension]
    set wiring [dict create]

    # Join stubs of one net that meet a track from both sides too closely
    set ends [dict create]
    set shared [dict create]
    foreach pin $pins {
        set key "[dict get $pin channel] [dict get $pin net]"
        dict lappend ends $key [dict get $pin x]
    }
    dict for {key xs} $ends {
        lassign $key channel net
        set xs [lsort -integer -unique $xs]
        for {set i 1} {$i < [llength $xs]} {incr i} {
            set a [lindex $xs [expr {$i - 1}]]
            set b [lindex $xs $i]
            if {$b - $a < $clearance && [dict exists $trackY "$channel $net both"]} {
                set ty [dict get $trackY "$channel $net both"]
                Paint metal2 [expr {$a - $half}] [expr {$ty - $e}] [expr {$b + $half}] [expr {$ty + $e}]
                dict set shared "$channel $net $b" 1
            }
        }
    }

    # Stubs from pins to tracks
    foreach pin $pins {
        set net [dict get $pin net]
        set channel [dict get $pin channel]
        set x [dict get $pin x]
        set py [expr {[dict get $pin y] + [lindex $rowBase [dict get $pin row]]}]
        set key "$channel $net both"
        if {![dict exists $trackY $key]} {
            set key "$channel $net [dict get $pin from]"
        }
        set ty [dict get $trackY $key]
        set y1 [expr {$ty < $py ? $ty - $e : $ty + $e}]
        set y2 $py
        if {[dict exists $pin tap]} {
            Paint via1 [expr {$x - $v}] [expr {$py - $v}] [expr {$x + $v}] [expr {$py + $v}]
            set y2 [expr {$ty < $py ? $py + $e : $py - $e}]
        }
        Paint metal2 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
        dict incr wiring "$net metal2" [expr {abs($y2 - $y1)}]
        if {![dict exists $shared "$channel $net $x"]} {
            Paint via2 [expr {$x - $v}] [expr {$ty - $v}] [expr {$x + $v}] [expr {$ty + $v}]
        }
    }

    # Tracks on Metal3
    set h [expr {[Rule track] / 2}]
    dict for {channel records} $tracks {
        foreach record $records {
            lassign $record net side index x1 x2
            set ty [dict get $trackY "$channel $net $side"]
            Paint metal3 $x1 [expr {$ty - $h}] $x2 [expr {$ty + $h}]
            dict incr wiring "$net metal3" [expr {$x2 - $x1}]
        }
    }

    # Trunks on Metal4
    set h [expr {[Rule trunk] / 2}]
    dict for {net x} $columns {
        set ys [lmap key [dict keys $trackY "* $net *"] {dict get $trackY $key}]
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - $e}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + $e}]
        Paint metal4 [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
        dict incr wiring "$net metal4" [expr {$y2 - $y1}]
        foreach ty $ys {
            Paint via3 [expr {$x - $v}] [expr {$ty - $v}] [expr {$x + $v}] [expr {$ty + $v}]
        }
    }

    # Report the wire lengths of the quiet nets
    foreach net $quiet {
        set lengths [lmap layer {metal2 metal3 metal4} {
            expr {[dict exists $wiring "$net $layer"] ? [dict get $wiring "$net $layer"] / 1000.0 : 0}
        }]
        Say [format "wiring of %s: %.1f um of Metal2, %.1f um of Metal3, %.1f um of Metal4" $net {*}$lengths]
    }

    # Port labels on the first track of each port net
    set index 0
    foreach net [concat $ports vf] {
        incr index
        set found ""
        dict for {channel records} $tracks {
            foreach record $records {
                lassign $record name side - x1
                if {$name eq $net} {
                    set found [list $x1 [dict get $trackY "$channel $net $side"]]
                    break
                }
            }
            if {$found ne ""} {
                break
            }
        }
        if {$found eq ""} {
            error "net $net has no track to label"
        }
        lassign $found x ty
        set x [expr {$x + [Rule trackEnd]}]
        Box [expr {$x - 100}] [expr {$ty - 100}] [expr {$x + 100}] [expr {$ty + 100}]
        label $net c metal3
        if {$net in $ports} {
            select area label
            port make $index
            select clear
        }
    }

    # Check and write
    select top cell
    lassign [lmap value [select bbox] {expr {round($value * 1000)}}] bx1 by1 bx2 by2
    select clear
    set area [expr {($bx2 - $bx1) * ($by2 - $by1) / 1e6}]
    Say [format "cell %s is %.1f um by %.1f um, %.0f um2" $cell [expr {($bx2 - $bx1) / 1000.0}] [expr {($by2 - $by1) / 1000.0}] $area]
    Save $cell
    set part [file join $build ${cell}_magic.part.gds]
    set final [file join $build ${cell}_magic.gds]
    file delete -force $part
    gds write $part
    if {![file exists $part]} {
        error "Magic wrote no $part"
    }
    file rename -force $part $final
    Say "wrote $final"
}

proc ::opamp1::DrawRow {row base substrate} {
    foreach placed [dict get $row slots] {
        set geometry [dict get $placed geometry]
        set orient [dict get $placed orient]
        set matrix [Matrix $orient]
        lassign [SlotCore $placed] cx1 cy1 cx2 cy2
        set dx [expr {[dict get $placed left] - $cx1}]
        set dy [expr {$base + [dict get $placed lift] - $cy1}]
        dict set placed dx $dx
        dict set placed dy $dy

        # Instance with its bounding box at the mapped place
        lassign [MapRect $matrix [dict get $geometry bbox]] bx1 by1 bx2 by2
        set x [expr {$bx1 + $dx}]
        set y [expr {$by1 + $dy}]
        Box $x $y $x $y
        getcell [dict get $geometry name] $orient
        set got [lmap value [select bbox] {expr {round($value * 1000)}}]
        set want [list $x $y [expr {$bx2 + $dx}] [expr {$by2 + $dy}]]
        if {$got ne $want} {
            error "instance of [dict get $geometry name] landed at $got instead of $want"
        }
        select clear

        # Extra shapes of the slot
        if {[dict exists $geometry extras]} {
            foreach shape [dict get $geometry extras] {
                lassign $shape layer x1 y1 x2 y2
                lassign [MapRect $matrix [list $x1 $y1 $x2 $y2]] a b c d
                Paint $layer [expr {$a + $dx}] [expr {$b + $dy}] [expr {$c + $dx}] [expr {$d + $dy}]
            }
        }
    }

    # Wells and tap strips of the transistor groups, at the bottom of a flipped row
    set rowTop [expr {$base + [dict get $row height]}]
    if {[dict get $row flip]} {
        set stripBottom $base
    } else {
        set stripBottom [expr {$rowTop - [Rule stripHeight]}]
    }
    set stripTop [expr {$stripBottom + [Rule stripHeight]}]
    foreach well [dict get $row wells] {
        lassign $well start end key mos
        if {!$mos} {
            continue
        }
        if {$key eq "p"} {
            set diffusion psd
            set contact psc
        } else {
            set diffusion nsd
            set contact nsc
        }
        Paint $diffusion $start $stripBottom $end $stripTop
        Paint $contact [expr {$start + 70}] [expr {$stripBottom + 70}] [expr {$end - 70}] [expr {$stripTop - 70}]
        Paint metal1 [expr {$start + 20}] [expr {$stripBottom + 70}] [expr {$end - 20}] [expr {$stripTop - 70}]
        if {$key ne "p"} {
            set s [Rule wellSurround]
            Paint nwell [expr {$start - $s}] [expr {$base - $s}] [expr {$end + $s}] [expr {$rowTop + $s}]
        }
    }
}

# Run from the project root

if {[catch {
    cd $root
    file mkdir $::opamp1::build
    addpath $::opamp1::build
    foreach old [glob -nocomplain -directory $::opamp1::build opamp1*.mag opamp1_magic*.gds] {
        file delete $old
    }
    ::opamp1::Build
} problem]} {
    puts stderr "opamp1: error: $problem"
    exit 1
}
exit 0
