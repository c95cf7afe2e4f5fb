# Layout floorplan tests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root layout floorplan.tcl]

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

proc mos {model nets w l {ng 1} {m 1}} {
    return [dict create model $model nets $nets params [dict create w $w l $l ng $ng m $m]]
}

proc pmos {nets w l {ng 1} {m 1}} {
    return [mos sg13_lv_pmos $nets $w $l $ng $m]
}

# Device names of a sub-row, a dummy as D
proc names {row} {
    lmap slot [::floorplan::sequence $row] {
        expr {[dict get $slot dummy] ? "D" : [dict get $slot device]}
    }
}

proc width {slot} {
    return 1000
}

set pair [dict create \
    A1 [pmos {d1 g1 s w} 2e-6 1e-6 1 2] \
    A2 [pmos {d2 g2 s w} 2e-6 1e-6 1 2] \
    C [pmos {c c s w} 1e-6 1e-6]]

puts "layout floorplan: sizes"

test layout-size-mos {a transistor gives its finger width and length in nm} -body {
    dict get [::floorplan::size M [pmos {d g s b} 8e-6 1e-6 4 2]] finger
} -result 2000

test layout-size-off-grid {a finger width off the 5 nm grid fails} -body {
    failure {::floorplan::size M [pmos {d g s b} 1.0025e-6 1e-6]}
} -result {M: finger width w/ng of 1002.5 nm is off the 5 nm grid}

test layout-size-garbled {a width that is no number fails} -body {
    failure {::floorplan::size M [pmos {d g s b} 2u5 1e-6]}
} -result {M: w is '2u5', which is not a number}

test layout-size-missing {a netlist entry without l fails} -body {
    failure {::floorplan::size M {model sg13_lv_pmos nets {d g s b} params {w 1e-6 m 1}}}
} -result {M: the netlist gives no l}

test layout-size-narrow-finger {a finger under 300 nm must be a multiple of 10 nm} -body {
    list [failure {::floorplan::size M [pmos {d g s b} 0.295e-6 0.13e-6]}] \
        [dict get [::floorplan::size M [pmos {d g s b} 0.29e-6 0.13e-6]] finger] \
        [dict get [::floorplan::size M [pmos {d g s b} 0.305e-6 0.13e-6]] finger]
} -result {{M: finger width of 295 nm is under 300 nm and no multiple of 10 nm} 290 305}

test layout-size-bent {a resistor with b other than 0 fails} -body {
    failure {::floorplan::size R {model rppd nets {a b vss} params {w 0.5e-6 l 10e-6 b 1 m 1}}}
} -result {R: b is '1', but only straight resistors (b=0) are drawn}

test layout-size-model {a model without generator fails} -body {
    failure {::floorplan::size Q {model npn13g2 nets {c b e} params {w 1e-6 l 1e-6 m 1}}}
} -result {Q: model npn13g2 has no generator here}

puts "layout floorplan: finger units"

test layout-fingers-prime {thirteen long fingers become thirteen units} -body {
    ::floorplan::fingers [::floorplan::size M [pmos {d g s b} 26e-6 4e-6 13]]
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1}

test layout-fingers-split {four long fingers become two units of two} -body {
    ::floorplan::fingers [::floorplan::size M [pmos {d g s b} 8e-6 4e-6 4 1]]
} -result {2 2}

test layout-fingers-limit {a unit exactly at the widest width stays whole, 5 nm more splits it} -body {
    list [::floorplan::fingers [::floorplan::size M [pmos {d g s b} 2e-6 5.285e-6 2]]] \
        [::floorplan::fingers [::floorplan::size M [pmos {d g s b} 2e-6 5.29e-6 2]]]
} -result {2 {1 1}}

puts "layout floorplan: rows"

test layout-rows-centroid {a pair of two units each is D A B B A D} -body {
    set rows [::floorplan::rows [dict remove $pair C] {{{array {{A1 A2}} {}}}}]
    names [lindex [::floorplan::fold $pair [lindex $rows 0] width 100000 300] 0]
} -result {D A1 A2 A2 A1 D}

test layout-rows-centre {a centre device sits on the axis inside the pair} -body {
    set rows [::floorplan::rows $pair {{{array {{A1 A2}} {C}}}}]
    names [lindex [::floorplan::fold $pair [lindex $rows 0] width 100000 300] 0]
} -result {D A1 A2 C A2 A1 D}

test layout-rows-odd {single units of a pair are mirrored about the centre} -body {
    set devices [dict create A1 [pmos {d1 g1 s w} 2e-6 1e-6] A2 [pmos {d2 g2 s w} 2e-6 1e-6] C [pmos {c c s w} 1e-6 1e-6]]
    set rows [::floorplan::rows $devices {{{array {{A1 A2}} {C}}}}]
    names [lindex [::floorplan::fold $devices [lindex $rows 0] width 100000 300] 0]
} -result {D A1 C A2 D}

test layout-rows-dummy-net {a dummy takes the bulk net of its neighbour} -body {
    set rows [::floorplan::rows [dict remove $pair C] {{{array {{A1 A2}} {}}}}]
    set row [lindex [::floorplan::fold $pair [lindex $rows 0] width 100000 300] 0]
    dict get [lindex [::floorplan::sequence $row] 0] net
} -result w

test layout-rows-missing {a floorplan device missing from the netlist fails} -body {
    failure {::floorplan::rows [dict remove $pair A2] {{{array {{A1 A2}} {C}}}}}
} -result {floorplan: device A2 is missing from the netlist}

test layout-rows-unplaced {a netlist device left out of the floorplan fails} -body {
    failure {::floorplan::rows $pair {{{array {{A1 A2}} {}}}}}
} -result {floorplan: device C of the netlist is not placed}

test layout-rows-twice {a device placed in two rows fails} -body {
    failure {::floorplan::rows $pair {{{array {{A1 A2}} {C}}} {{pair C C}}}}
} -result {floorplan: device C is placed more often than its 1 units}

test layout-rows-unequal {a matched pair of different sizes fails} -body {
    set devices [dict replace $pair A2 [pmos {d2 g2 s w} 2.5e-6 1e-6 1 2]]
    failure {::floorplan::rows $devices {{{array {{A1 A2}} {C}}}}}
} -result {floorplan: array pair A1 and A2 differ in size}

test layout-rows-garbled {an unknown floorplan item fails} -body {
    failure {::floorplan::rows $pair {{{column A1 A2}}}}
} -result {floorplan: unknown item 'column' in row: {column A1 A2}}

test layout-rows-garbled-size {a garbled size in the netlist fails while planning} -body {
    set devices [dict replace $pair C [pmos {c c s w} abc 1e-6]]
    failure {::floorplan::rows $devices {{{array {{A1 A2}} {C}}}}}
} -result {C: w is 'abc', which is not a number}

set three [dict create A1 [pmos {d1 g1 s w} 2e-6 1e-6 1 3] A2 [pmos {d2 g2 s w} 2e-6 1e-6 1 3]]

test layout-rows-pair-parts {a pair in two parts places the remainder in the first} -body {
    set rows [::floorplan::rows $three {{{pair A1 A2 1/2}} {{pair A1 A2 2/2}}}]
    lmap row $rows {names [lindex [::floorplan::fold $three $row width 100000 300] 0]}
} -result {{A1 A1 A2 A2} {A1 A2}}

test layout-rows-part-limit {a part one past the count of parts fails, and so does part 0} -body {
    list [failure {::floorplan::rows $three {{{pair A1 A2 3/2}}}}] \
        [failure {::floorplan::rows $three {{{pair A1 A2 0/2}}}}]
} -result {{floorplan: pair part '3/2' is not of the form k/n} {floorplan: pair part '0/2' is not of the form k/n}}

test layout-rows-part-garbled {a garbled part or an extra word in a pair fails} -body {
    list [failure {::floorplan::rows $three {{{pair A1 A2 half}}}}] \
        [failure {::floorplan::rows $three {{{pair A1 A2 1/2 more}}}}]
} -result {{floorplan: pair part 'half' is not of the form k/n} {floorplan: pair 'pair A1 A2 1/2 more' is not {pair A B ?k/n?}}}

test layout-rows-part-missing {a pair given only its first part leaves units unplaced} -body {
    failure {::floorplan::rows $three {{{pair A1 A2 1/2}}}}
} -result {floorplan: device A1 has 3 units but 2 are placed}

test layout-rows-flip {a row marked flip is flipped, and the mark is no item of the array rule} -body {
    lmap row [::floorplan::rows $pair {{{flip} {array {{A1 A2}} {}}} {{pair C C}}}] {dict get $row flip}
} -result {1 0}

test layout-rows-flip-garbled {a second flip or a flip with a word fails} -body {
    list [failure {::floorplan::rows $pair {{{flip} {flip} {array {{A1 A2}} {C}}}}}] \
        [failure {::floorplan::rows $pair {{{flip up} {array {{A1 A2}} {C}}}}}]
} -result {{floorplan: row has a bad or second flip: {flip} {flip} {array {{A1 A2}} {C}}} {floorplan: row has a bad or second flip: {flip up} {array {{A1 A2}} {C}}}}

puts "layout floorplan: folding and packing"

test layout-fold-rings {a wide array folds into rings that keep A and B together} -body {
    set devices [dict create A1 [pmos {d1 g1 s w} 2e-6 1e-6 1 4] A2 [pmos {d2 g2 s w} 2e-6 1e-6 1 4]]
    set rows [::floorplan::rows $devices {{{array {{A1 A2}} {}}}}]
    lmap row [::floorplan::fold $devices [lindex $rows 0] width 7000 0] {names $row}
} -result {{D A1 A2 A2 A1 D} {D A1 A2 A2 A1 D}}

test layout-fold-fits {an array that fits stays one row} -body {
    set devices [dict create A1 [pmos {d1 g1 s w} 2e-6 1e-6 1 4] A2 [pmos {d2 g2 s w} 2e-6 1e-6 1 4]]
    set rows [::floorplan::rows $devices {{{array {{A1 A2}} {}}}}]
    llength [::floorplan::fold $devices [lindex $rows 0] width 11000 0]
} -result 1

test layout-nest-middle {a sub-row with a middle cannot go outside} -body {
    failure {::floorplan::nest {} {left {} middle {} right {}} {left {} middle {{device C}} right {}}}
} -result {nest: the outer sub-row holds middle units}

test layout-nest-dummies {array units of an outer ring get dummies toward the inner sub-row} -body {
    set devices [dict create A1 [pmos {d1 g1 s w} 2e-6 1e-6 1 4] A2 [pmos {d2 g2 s w} 2e-6 1e-6 1 4] C [pmos {c c s w} 1e-6 1e-6]]
    set rows [::floorplan::rows $devices {{{array {{A1 A2}} {}}} {{array {} {C}}}}]
    set outer [lindex [::floorplan::fold $devices [lindex $rows 0] width 7000 0] 1]
    set inner [lindex [::floorplan::fold $devices [lindex $rows 1] width 7000 0] 0]
    names [::floorplan::nest $devices $inner $outer]
} -result {D A1 A2 D D C D D A2 A1 D}

proc count {row} {
    return [expr {[llength [::floorplan::sequence $row]] * 1000}]
}

set one [dict create left {} middle [list [dict create device C dummy 0 array 0]] right {}]
set two [dict create left [list [dict create device P dummy 0 array 0]] middle {} right [list [dict create device Q dummy 0 array 0]]]

test layout-pack-fits {a pair-only sub-row goes around a centred one that fits} -body {
    set packed [::floorplan::pack {} [list [list mos $one] [list mos $two]] count 3000]
    list [llength $packed] [names [lindex $packed 0 1]]
} -result {1 {P C Q}}

test layout-pack-order {the centred sub-row goes inside whichever comes first} -body {
    set packed [::floorplan::pack {} [list [list mos $two] [list mos $one]] count 3000]
    list [llength $packed] [names [lindex $packed 0 1]]
} -result {1 {P C Q}}

test layout-pack-limit {sub-rows just wider than the limit stay apart} -body {
    llength [::floorplan::pack {} [list [list mos $one] [list mos $two]] count 2999]
} -result 2

test layout-pack-class {a capacitor sub-row is never merged with transistors} -body {
    llength [::floorplan::pack {} [list [list mos $one] [list cap $two]] count 10000]
} -result 2

test layout-pack-flip {sub-rows of opposite orientation stay apart, in both orders} -body {
    list [llength [::floorplan::pack {} [list [list mos [dict replace $one flip 1]] [list mos $two]] count 3000]] \
        [llength [::floorplan::pack {} [list [list mos $one] [list mos [dict replace $two flip 1]]] count 3000]]
} -result {2 2}

test layout-pack-flip-kept {two flipped sub-rows merge into a flipped one} -body {
    set packed [::floorplan::pack {} [list [list mos [dict replace $one flip 1]] [list mos [dict replace $two flip 1]]] count 3000]
    list [llength $packed] [dict get [lindex $packed 0 1] flip] [names [lindex $packed 0 1]]
} -result {1 1 {P C Q}}

puts "layout floorplan: tracks and trunks"

test layout-tracks-overlap {overlapping spans get their own tracks, in both orders} -body {
    list [::floorplan::tracks {{a 0 10} {b 5 20}} 3] [::floorplan::tracks {{b 5 20} {a 0 10}} 3]
} -result {{a 0 b 1} {a 0 b 1}}

test layout-tracks-gap {spans exactly the gap apart share a track, one unit closer do not} -body {
    list [::floorplan::tracks {{a 0 10} {b 13 20}} 3] [::floorplan::tracks {{a 0 10} {b 12 20}} 3]
} -result {{a 0 b 0} {a 0 b 1}}

test layout-tracks-quiet {a quiet span keeps the track beside it free, in both orders} -body {
    list [::floorplan::tracks {{a 0 10} {b 5 20}} 3 {a}] [::floorplan::tracks {{b 5 20} {a 0 10}} 3 {a}] \
        [::floorplan::tracks {{a 0 10} {b 5 20}} 3 {b}]
} -result {{a 0 b 2} {a 0 b 2} {a 0 b 2}}

test layout-tracks-quiet-gap {a span exactly the gap beside a quiet one may take the next track, one unit closer may not} -body {
    list [::floorplan::tracks {{a 0 10} {e 13 20} {f 13 40}} 3 {a}] \
        [::floorplan::tracks {{a 0 10} {e 13 20} {f 12 40}} 3 {a}]
} -result {{a 0 e 0 f 1} {a 0 f 2 e 0}}

test layout-tracks-garbled {a span that ends before it starts fails} -body {
    failure {::floorplan::tracks {{a 10 0}} 3}
} -result {tracks: interval a has the bad span '10 0'}

test layout-tracks-short {an interval without an end fails} -body {
    failure {::floorplan::tracks {{a 10}} 3}
} -result {tracks: interval 'a 10' is not {key x1 x2}}

test layout-columns-overlap {trunks that share bands take neighbouring columns, longest first} -body {
    list [::floorplan::columns {{a 0 0 3} {b 0 2 9}} 600] [::floorplan::columns {{b 0 2 9} {a 0 0 3}} 600]
} -result {{b 0 a -600} {b 0 a -600}}

test layout-columns-apart {trunks in separate bands share a column} -body {
    ::floorplan::columns {{a 0 0 2} {b 0 3 5}} 600
} -result {a 0 b 0}

test layout-columns-blocked {a trunk that crosses a blocked row moves aside, one that ends there does not} -body {
    list [::floorplan::columns {{a 0 0 5}} 600 {{2.5 -100 100}}] [::floorplan::columns {{a 0 0 2}} 600 {{2.5 -100 100}}]
} -result {{a -600} {a 0}}

test layout-columns-quiet {a quiet trunk keeps the columns beside it free, in both orders} -body {
    list [::floorplan::columns {{a 0 0 3} {b 0 2 9}} 600 {} {a}] [::floorplan::columns {{b 0 2 9} {a 0 0 3}} 600 {} {a}]
} -result {{a 0 b -1200} {a 0 b -1200}}

test layout-columns-quiet-ends {a trunk beside a quiet one must miss its channels, sharing the end one is too close} -body {
    list [::floorplan::columns {{a 0 0 3} {b 600 4 5}} 600 {} {a}] [::floorplan::columns {{a 0 0 3} {b 600 3 5}} 600 {} {a}]
} -result {{a 0 b 600} {a 0 b 1200}}

test layout-columns-quiet-first {a short quiet trunk takes its column before a longer one, in both orders} -body {
    list [::floorplan::columns {{a 0 0 2} {b 0 0 9}} 600 {} {a}] [::floorplan::columns {{b 0 0 9} {a 0 0 2}} 600 {} {a}]
} -result {{a 0 b -1200} {a 0 b -1200}}

test layout-columns-garbled {a trunk with a garbled position fails} -body {
    failure {::floorplan::columns {{a x 0 2}} 600}
} -result {columns: trunk a has the bad value 'x'}

puts "layout floorplan: channels"

test layout-channel-order {a stub from above ends on a track over a close stub from below, in both orders} -body {
    list [::floorplan::channel {{a 0 2000 {0} {}} {b 0 2000 {} {300}}} 300 410] \
        [::floorplan::channel {{b 0 2000 {} {300}} {a 0 2000 {0} {}}} 300 410]
} -result {{merged 2 {{a both 0 0 2000} {b both 1 0 2000}}} {merged 2 {{a both 0 0 2000} {b both 1 0 2000}}}}

test layout-channel-reverse {the order flips when the stubs come from the other sides} -body {
    ::floorplan::channel {{a 0 2000 {} {0}} {b 0 2000 {300} {}}} 300 410
} -result {merged 2 {{b both 0 0 2000} {a both 1 0 2000}}}

test layout-channel-clearance {stubs exactly the clearance apart leave the order free} -body {
    ::floorplan::channel {{a 0 2000 {} {0}} {b 2300 4000 {410} {}}} 300 410
} -result {merged 1 {{a both 0 0 2000} {b both 0 2300 4000}}}

test layout-channel-cycle {crossing constraints split the channel} -body {
    ::floorplan::channel {{a 0 2000 {0} {1300}} {b 0 2000 {1000} {300}}} 300 410
} -result {split 4 {{a top 0 0 2000} {b top 1 0 2000} {a bottom 2 0 2000} {b bottom 3 0 2000}}}

test layout-channel-forced {a split asked for is drawn even without constraints} -body {
    ::floorplan::channel {{a 0 2000 {0} {}} {b 3000 4000 {} {3500}}} 300 410 split
} -result {split 2 {{a top 0 0 2000} {b bottom 1 3000 4000}}}

test layout-channel-merges {the cycle check agrees with the channel} -body {
    list [::floorplan::merges {{a 0 0 {0} {1300}} {b 0 0 {1000} {300}}} 410] \
        [::floorplan::merges {{a 0 0 {0} {}} {b 0 0 {} {300}}} 410]
} -result {0 1}

test layout-channel-quiet {a quiet net and an overlapping one leave a free track between them, in both orders} -body {
    list [::floorplan::channel {{a 0 2000 {0} {}} {b 0 2000 {} {300}}} 300 410 any {a}] \
        [::floorplan::channel {{b 0 2000 {} {300}} {a 0 2000 {0} {}}} 300 410 any {a}] \
        [::floorplan::channel {{a 0 2000 {0} {}} {b 0 2000 {} {300}}} 300 410 any {b}]
} -result {{merged 3 {{a both 0 0 2000} {b both 2 0 2000}}} {merged 3 {{a both 0 0 2000} {b both 2 0 2000}}} {merged 3 {{a both 0 0 2000} {b both 2 0 2000}}}}

test layout-channel-quiet-apart {a quiet net shares its track with a net exactly the gap away} -body {
    ::floorplan::channel {{a 0 2000 {} {0}} {b 2300 4000 {410} {}}} 300 410 any {a}
} -result {merged 1 {{a both 0 0 2000} {b both 0 2300 4000}}}

test layout-channel-quiet-split {a split channel frees a track where a quiet span meets the lower part, not where it misses it} -body {
    list [::floorplan::channel {{a 0 2000 {0} {}} {b 0 2000 {} {300}}} 300 410 split {a}] \
        [::floorplan::channel {{a 0 2000 {0} {}} {b 2300 4000 {} {2600}}} 300 410 split {a}]
} -result {{split 3 {{a top 0 0 2000} {b bottom 2 0 2000}}} {split 2 {{a top 0 0 2000} {b bottom 1 2300 4000}}}}

test layout-channel-garbled {a net with a garbled span fails} -body {
    failure {::floorplan::channel {{a 0 x {} {}}} 300 410}
} -result {channel: net a has the bad span '0 x'}

test layout-channel-mode {an unknown mode fails} -body {
    failure {::floorplan::channel {} 300 410 merged}
} -result {channel: mode 'merged' is neither any nor split}

puts "layout floorplan: resistor orientations"

test layout-orient-single {one resistor turns to meet its neighbour} -body {
    ::floorplan::orient {a 0 b 0} {{{{a 0} {n 10}} {{a 10} {n 0}}} {{{n 0} {b 10}} {{n 10} {b 0}}}}
} -result {0 1}

test layout-orient-chain {a chain turns as a whole where single turns do not help, in both orders} -body {
    list [::floorplan::orient {a 0 b 0} {{{{a 10} {n 0}} {{a 0} {n 10}}} {{{n 0} {b 10}} {{n 10} {b 0}}}}] \
        [::floorplan::orient {a 0 b 0} {{{{n 0} {b 10}} {{n 10} {b 0}}} {{{a 10} {n 0}} {{a 0} {n 10}}}}]
} -result {{1 1} {1 1}}

test layout-orient-least {the shorter option is taken whichever comes first} -body {
    list [::floorplan::orient {a 0} {{{{a 10}} {{a 2}}}}] [::floorplan::orient {a 0} {{{{a 2}} {{a 10}}}}]
} -result {1 0}

test layout-orient-tie {options of equal span keep the first} -body {
    ::floorplan::orient {} {{{{a 0} {b 10}} {{a 10} {b 0}}}}
} -result 0

test layout-orient-garbled {a garbled pin, a missing option or a garbled fixed pin fails} -body {
    list [failure {::floorplan::orient {} {{{{a x}} {{a 0}}}}}] \
        [failure {::floorplan::orient {} {{{{a 0}}}}}] \
        [failure {::floorplan::orient {a y} {{{{a 0}} {{a 1}}}}}]
} -result {{orient: pin 'a x' is not {net x}} {orient: resistor '{{a 0}}' does not have two options} {orient: fixed pin of a at 'y' is no number}}

cleanupTests
