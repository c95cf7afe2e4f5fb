# gm/ID table and corner tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set tables [file join $cases tables]
set work [file join $root build tests tables]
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

# Look up in the synthetic tables
proc at {args} {
    ::celdra::tables::lookup sg13_lv_nmos tt {*}$args $::tables
}

# Match numbers to a part in a million
proc near {expected actual} {
    if {![string is double -strict $actual]} {
        return 0
    }
    expr {abs($expected - $actual) <= 1e-6 * max(abs($expected), 1e-30)}
}
customMatch near near

puts "tables: lookup inside the grid"

# L 2 um lies halfway between 1 and 4 um in log L, VDS 0.4 V halfway
# between 0.2 and 0.6 V, VSB 0.1 V a quarter of the way to 0.4 V and VGS
# 0.5 V halfway between 0.4 and 0.6 V. gds_id = 0.1 L/um + VDS + VSB + VGS
# at every row, so the interpolated value is 0.1 x 2.5 + 0.4 + 0.1 + 0.5.
test tables-lookup-interior {an inner point equals the hand-interpolated rows} -body {
    at 2e-06 0.4 0.1 vgs 0.5 gds_id
} -match near -result 1.25

# cgg_w = 1e-9 (1 + L/um + VGS) gives 1e-9 x (1 + 2.5 + 0.5)
test tables-lookup-interior-cgg {a second column at the same inner point} -body {
    at 2e-06 0.4 0.1 vgs 0.5 cgg_w
} -match near -result 4e-09

# id_w is exponential in VGS and interpolated as a logarithm there, so each
# node gives (1 + VDS)(1 + VSB) L/um 10^-0.5 exactly, and the nodes are
# then weighted linearly: 1.4 x 1.1 x 2.5 x 0.316228
test tables-lookup-interior-id {id_w at the inner point} -body {
    at 2e-06 0.4 0.1 vgs 0.5 id_w
} -match near -result 1.2174766

# At L 1 um, VDS 0.2 V, VSB 0 gm_id falls 21.4, 17.4, 13.4, 9.4 over VGS
# 0.2 to 0.8 V, so gm_id 15.4 lies at VGS 0.5 V.
test tables-lookup-gmid-vgs {VGS where gm/ID has a given value} -body {
    at 1e-06 0.2 0 gm_id 15.4 vgs
} -match near -result 0.5

test tables-lookup-gmid-id {id_w where gm/ID has a given value} -body {
    at 1e-06 0.2 0 gm_id 15.4 id_w
} -match near -result 0.37947332

test tables-lookup-id-vgs {VGS where id_w has a given value} -body {
    at 1e-06 0.2 0 id_w 0.37947332 vgs
} -match near -result 0.5

test tables-lookup-grid-corner {the far corner of the grid is inside} -body {
    at 4e-06 0.6 0.4 vgs 0.8 gds_id
} -match near -result 2.2

puts "tables: gm/ID above the peak"

# At L 1 um, VDS 0.2 V, VSB 0.4 V gm_id runs 13.8, 17.8, 13.8, 9.8, so its
# peak is on the second row, and 15.8 must be read on the falling side.
test tables-gmid-falling-side {gm/ID is read above its peak, not below it} -body {
    at 1e-06 0.2 0.4 gm_id 15.8 vgs
} -match near -result 0.5

test tables-gmid-peak-second {gm/ID above a peak on the second row fails} -body {
    failure {at 1e-06 0.2 0.4 gm_id 17.9 vgs}
} -match glob -result "gm/ID 17.9 is above the table's largest, 17.8,*"

test tables-gmid-peak-first {gm/ID above a peak on the first row fails} -body {
    failure {at 1e-06 0.2 0 gm_id 21.5 vgs}
} -match glob -result "gm/ID 21.5 is above the table's largest, 21.4,*"

test tables-gmid-peak-first-inside {gm/ID just under a peak on the first row is read} -body {
    at 1e-06 0.2 0 gm_id 21.3 vgs
} -match near -result 0.205

test tables-gmid-least {gm/ID under the least value fails} -body {
    failure {at 1e-06 0.2 0 gm_id 9.3 vgs}
} -match glob -result "gm/ID 9.3 is below the table's least, 9.4,*"

puts "tables: requests just past each edge"

foreach {name arguments pattern} {
    l-low    {0.99e-06 0.4 0.1 vgs 0.5 gds_id} {L 0.99e-06 is outside*}
    l-high   {4.01e-06 0.4 0.1 vgs 0.5 gds_id} {L 4.01e-06 is outside*}
    vds-low  {2e-06 0.199 0.1 vgs 0.5 gds_id}  {VDS 0.199 is outside*}
    vds-high {2e-06 0.601 0.1 vgs 0.5 gds_id}  {VDS 0.601 is outside*}
    vsb-low  {2e-06 0.4 -0.001 vgs 0.5 gds_id} {VSB -0.001 is outside*}
    vsb-high {2e-06 0.4 0.401 vgs 0.5 gds_id}  {VSB 0.401 is outside*}
    vgs-low  {2e-06 0.4 0.1 vgs 0.199 gds_id}  {vgs 0.199 is outside*}
    vgs-high {2e-06 0.4 0.1 vgs 0.801 gds_id}  {vgs 0.801 is outside*}
    id-low   {1e-06 0.2 0 id_w 0.0119 vgs}     {id_w 0.0119 is outside*}
    id-high  {1e-06 0.2 0 id_w 12.1 vgs}       {id_w 12.1 is outside*}
} {
    test tables-edge-$name "a request just past the grid fails ($name)" -body {
        failure [list at {*}$arguments]
    } -match glob -result $pattern
}

puts "tables: bad requests"

test tables-bad-given {an unknown given column fails} -body {
    failure {at 2e-06 0.4 0.1 cgg_w 1e-9 vgs}
} -result "a lookup is given vgs, gm_id or id_w, not cgg_w"

test tables-bad-column {an unknown wanted column fails} -body {
    failure {at 2e-06 0.4 0.1 vgs 0.5 gain}
} -result "unknown column gain"

test tables-bad-number {a request that is not a number fails} -body {
    failure {at 2e-06 abc 0.1 vgs 0.5 gds_id}
} -result "VDS abc is not a number"

test tables-missing-corner {a corner with no table fails and names it} -body {
    failure {::celdra::tables::lookup sg13_lv_nmos ss_hot 2e-06 0.4 0.1 vgs 0.5 gds_id $tables}
} -match glob -result "no table for sg13_lv_nmos at corner ss_hot (*sg13_lv_nmos_ss_hot.txt)"

puts "tables: garbled tables"

foreach {corner pattern} {
    no_column  {*sg13_lv_nmos_no_column.txt:10: column sfl_w missing}
    not_number {*sg13_lv_nmos_not_number.txt:31: gm_id is abc, which is not a number}
    truncated  {*sg13_lv_nmos_truncated.txt:38: the table ends after 27 of 32 rows}
    swapped    {*sg13_lv_nmos_swapped.txt:14: vgs is 0.8 where the grid has 0.6}
    no_grid    {*sg13_lv_nmos_no_grid.txt: the header has no grid vsb}
} {
    test tables-garbled-$corner "a garbled table fails with file and line ($corner)" -body {
        failure [list ::celdra::tables::lookup sg13_lv_nmos $corner 2e-06 0.4 0.1 vgs 0.5 gds_id $tables]
    } -match glob -result $pattern
}

test tables-read-missing {reading a missing table fails and names it} -body {
    failure {::celdra::tables::read [file join $work absent.txt]}
} -match glob -result "*absent.txt: cannot read the table"

puts "tables: writing"

test tables-write-rows {a table with a row short of its grid is not written} -body {
    set path [file join $work short.txt]
    set header [dict create generator test device d corner c process tt temp 27 vdd 1.2 \
        ngspice ngspice-45 kit ihp-sg13g2 width 2e-06 fingers 1]
    set grid {l {1e-06} vsb {0} vds {0.6} vgs {0.2 0.4}}
    list [failure {::celdra::tables::write $path $header $grid [list [lrepeat 15 1]]}] \
        [file exists $path] [file exists $path.tmp]
} -result {{table of d at c has 1 rows, the grid needs 2} 0 0}

test tables-write-read {a written table reads back with its grid and header} -body {
    set path [file join $work round.txt]
    set grid {l {1e-06} vsb {0} vds {0.6} vgs {0.2 0.4}}
    set rows [list [list 1e-06 0.2 0.6 0 {*}[lrepeat 11 1]] [list 1e-06 0.4 0.6 0 {*}[lrepeat 11 2]]]
    ::celdra::tables::write $path $header $grid $rows
    set table [::celdra::tables::read $path]
    list [file exists $path.tmp] [dict get $table header corner] [dict get $table header ngspice] \
        [dict get $table grid vgs] [lindex [dict get $table nodes "0 0 0"] 1 0]
} -result {0 c ngspice-45 {0.2 0.4} 2}

test tables-cases-current {the committed synthetic tables equal what their generator writes now} -body {
    set fresh [file join $work cases]
    exec [info nameofexecutable] [file join $cases make_tables.tcl] $fresh
    set differing {}
    foreach path [lsort [glob -directory $tables *.txt]] {
        set name [file tail $path]
        set channel [open $path r]
        set committed [read $channel]
        close $channel
        set channel [open [file join $fresh $name] r]
        set written [read $channel]
        close $channel
        if {$committed ne $written} {
            lappend differing $name
        }
    }
    list [llength [glob -directory $fresh *.txt]] $differing
} -result {6 {}}

puts "tables: corners"

set limits [file join $root signoff opamp1.limits.toml]

test corners-read {the specification's corners come first, then the crossings} -body {
    dict keys [::celdra::corners::read $limits]
} -result {tt ss_hot ff_cold ss_cold_low ff_hot_low ss_passives_bcs ff_passives_wcs ff_hot_mid ff_hot_high ff_hot_low_wcs ff_hot_mid_wcs ff_hot_high_wcs ss_passives_bcs_room ss_passives_bcs_cold ss_passives_bcs_mid ff_passives_wcs_room ff_passives_wcs_mid tt_hot ss_passives_bcs_room_mid}

test corners-setting {a corner's setting is read from the limits file} -body {
    dict get [::celdra::corners::read $limits] ss_hot
} -result {process ss temp 85 vdd 1.08 res wcs cap wcs}

test corners-default-passives {a corner without passives is typical} -body {
    dict get [::celdra::corners::read $limits] tt
} -result {process tt temp 27 vdd 1.2 res typ cap typ}

test corners-transistor {eight corners differ in the transistors} -body {
    ::celdra::corners::transistor [::celdra::corners::read $limits]
} -result {tt ss_hot ff_cold ss_cold_low ff_hot_low ss_passives_bcs_room ff_passives_wcs_room tt_hot}

test corners-table-passive-crossings {the passive crossings take the tables of ss_hot and ff_cold} -body {
    set corners [::celdra::corners::read $limits]
    list [::celdra::corners::tableCorner $corners ss_passives_bcs] \
        [::celdra::corners::tableCorner $corners ff_passives_wcs] \
        [::celdra::corners::tableCorner $corners ss_cold_low]
} -result {ss_hot ff_cold ss_cold_low}

# The first corner of each process and temperature serves the others,
# whichever order the file gives them in
test corners-table-order {the first of two corners with equal transistors serves both} -body {
    set corners [::celdra::corners::specified [file join $cases limits_two_orders.toml]]
    list [::celdra::corners::transistor $corners] \
        [::celdra::corners::tableCorner $corners hot_bcs] \
        [::celdra::corners::tableCorner $corners hot_wcs]
} -result {{hot_wcs cold} hot_wcs hot_wcs}

test corners-unknown {an unknown corner fails} -body {
    failure {::celdra::corners::tableCorner [::celdra::corners::read $limits] nocorner}
} -match glob -result "unknown corner nocorner (known: tt, *"

foreach {name file pattern} {
    garbled   limits_garbled.toml          {*limits_garbled.toml: not a TOML file*}
    none      limits_no_corner.toml        {*limits_no_corner.toml: no \[\[corner\]\] table}
    twice     limits_twice.toml            {*limits_twice.toml: corner tt is given twice}
    process   limits_unknown_process.toml  {*limits_unknown_process.toml: corner odd has unknown process xx}
    missing   limits_absent.toml           {*limits_absent.toml: cannot read the file}
} {
    test corners-bad-$name "a bad limits file fails ($name)" -body {
        failure [list ::celdra::corners::specified [file join $cases $file]]
    } -match glob -result $pattern
}

puts "tables: finger widths"

# Tables at 1, 2, 4 and 8 um whose id_w and gm_id equal the width in um
set widthFolder [file join $work widths]
foreach width {1e-06 2e-06 4e-06 8e-06} {
    set scale [expr {$width * 1e6}]
    set rows {}
    foreach l {1e-06 4e-06} {
        foreach vsb {0 0.4} {
            foreach vds {0.2 0.6} {
                foreach vgs {0.2 0.4} {
                    lappend rows [list $l $vgs $vds $vsb [expr {$scale * (1 + $vgs)}] [expr {$scale * (2 - $vgs)}] \
                        0.1 0.1 1e-9 1e-10 1e-10 0.3 0.1 1e-24 1e-18]
                }
            }
        }
    }
    set header [dict create generator "tests/tables.test, width tables" device sg13_lv_nmos corner tt \
        process tt temp 27 vdd 1.2 ngspice ngspice-45 kit ihp-sg13g2 width $width fingers 1]
    ::celdra::tables::write [::celdra::tables::path sg13_lv_nmos tt $widthFolder $width] $header \
        {l {1e-06 4e-06} vsb {0 0.4} vds {0.2 0.6} vgs {0.2 0.4}} $rows
}

proc widthAt {width column} {
    ::celdra::tables::lookup sg13_lv_nmos tt 1e-06 0.2 0 vgs 0.2 $column $::widthFolder $width
}

test tables-width-node {a width on the grid reads its own table} -body {
    widthAt 4e-06 gm_id
} -match near -result 7.2

test tables-width-log {id_w between two widths is interpolated as a logarithm in log W} -body {
    widthAt [expr {sqrt(2) * 1e-6}] id_w
} -match near -result [expr {sqrt(1.2 * 2.4)}]

test tables-width-linear {gm_id between two widths is interpolated linearly in log W} -body {
    widthAt [expr {sqrt(2) * 1e-6}] gm_id
} -match near -result 2.7

test tables-width-wide {a width above the widest table takes the widest} -body {
    widthAt 2e-05 gm_id
} -match near -result 14.4

test tables-width-missing {a width whose table is missing fails} -body {
    failure {widthAt 6e-07 gm_id}
} -match glob -result {no table for sg13_lv_nmos at corner tt*_w500.txt)}

test tables-width-narrow {a finger between 0.25 and 0.5 um reads the 0.25 um table, whose absence fails} -body {
    failure {widthAt 3e-07 gm_id}
} -match glob -result {no table for sg13_lv_nmos at corner tt*_w250.txt)}

test tables-width-garbled {a width that is not a number fails} -body {
    failure {widthAt wide gm_id}
} -result {finger width wide is not a positive number}

cleanupTests
