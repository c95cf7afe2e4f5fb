# Celdra gm/ID tables

package provide celdra 0.1

namespace eval ::celdra::tables {

    # Columns and their units
    variable columns {
        l      m
        vgs    V
        vds    V
        vsb    V
        id_w   A/m
        gm_id  1/V
        gds_id 1/V
        gmb_id 1/V
        cgg_w  F/m
        cgd_w  F/m
        cdd_w  F/m
        vth    V
        vdsat  V
        sid_w  A^2/Hz/m
        sfl_w  A^2/Hz/m@1Hz
    }

    # Grid columns, outermost first; vgs runs fastest in the file
    variable gridOrder {l vsb vds vgs}

    # Columns interpolated as logarithms along vgs, because they grow exponentially there
    variable logColumns {id_w sid_w sfl_w}

    # Folder of the tables
    variable folder [file join [file dirname [file dirname [file normalize [info script]]]] build tables]

    # Relative slack at a grid edge, so that a grid value itself is inside
    variable slack 1e-9

    # Loaded tables, by file name
    variable cache [dict create]

    # Finger widths of the tables, and the one whose file carries no width in its name
    variable widths {2.5e-07 5e-07 1e-06 2e-06 4e-06 8e-06}
    variable reference 2e-06
}

# File names

proc ::celdra::tables::path {device corner {folder ""} {width ""}} {
    variable reference
    if {$folder eq ""} {
        set folder $::celdra::tables::folder
    }
    if {$width eq "" || abs($width - $reference) < 1e-12} {
        return [::file join $folder ${device}_$corner.txt]
    }
    return [::file join $folder ${device}_${corner}_w[expr {round($width * 1e9)}].txt]
}

# Writing

# Write a table to a temporary file and rename it into place.
# header is a dict with device corner process temp vdd ngspice kit width
# fingers generator; grid a dict of the four grid lists; rows a list of rows
# in file order, each with every column.
proc ::celdra::tables::write {path header grid rows} {
    variable columns
    variable gridOrder

    foreach key {generator device corner process temp vdd ngspice kit width fingers} {
        if {![dict exists $header $key]} {
            Fail "table header has no $key"
        }
    }
    set expected 1
    foreach name $gridOrder {
        set expected [expr {$expected * [llength [dict get $grid $name]]}]
    }
    if {[llength $rows] != $expected} {
        Fail "table of [dict get $header device] at [dict get $header corner] has [llength $rows] rows, the grid needs $expected"
    }

    set temporary $path.tmp
    ::file mkdir [::file dirname $path]
    set channel [open $temporary w]
    puts $channel "# [dict get $header generator]; generated, do not edit"
    puts $channel "# device [dict get $header device]"
    puts $channel "# corner [dict get $header corner] process [dict get $header process] temp [dict get $header temp] vdd [dict get $header vdd]"
    puts $channel "# ngspice [dict get $header ngspice] kit [dict get $header kit]"
    puts $channel "# width [dict get $header width] fingers [dict get $header fingers]"
    foreach name $gridOrder {
        puts $channel "# grid $name [dict get $grid $name]"
    }
    puts $channel "# columns [dict keys $columns]"
    puts $channel "# units [dict values $columns]"
    foreach row $rows {
        set fields {}
        foreach value $row {
            lappend fields [format %.6g $value]
        }
        puts $channel [join $fields " "]
    }
    close $channel
    ::file rename -force $temporary $path
    return $path
}

# Reading

# Read a table and check it against its own header.
# Returns a dict with header, grid and nodes (key "il ivsb ivds" -> rows of
# the columns after the grid columns, one row for each vgs).
proc ::celdra::tables::read {path} {
    variable columns
    variable gridOrder

    if {![::file isfile $path] || ![::file readable $path]} {
        Fail "$path: cannot read the table"
    }
    set channel [open $path r]
    set lines [split [::read $channel] \n]
    close $channel
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }

    # Header
    set header [dict create]
    set grid [dict create]
    set number 0
    foreach line $lines {
        if {[string index $line 0] ne "#"} {
            break
        }
        incr number
        set words [regexp -all -inline {\S+} $line]
        set key [lindex $words 1]
        switch -- $key {
            device  { dict set header device [lindex $words 2] }
            corner - ngspice - width {
                set pairs [lrange $words 1 end]
                if {[llength $pairs] % 2} {
                    Fail "$path:$number: garbled header line: $line"
                }
                set header [dict merge $header $pairs]
            }
            grid {
                set name [lindex $words 2]
                if {$name ni $gridOrder} {
                    Fail "$path:$number: unknown grid $name"
                }
                set values [lrange $words 3 end]
                foreach value $values {
                    if {![::celdra::finite $value]} {
                        Fail "$path:$number: grid value $value of $name is not a number"
                    }
                }
                if {[llength $values] < 1} {
                    Fail "$path:$number: grid $name is empty"
                }
                dict set grid $name $values
            }
            columns {
                set names [lrange $words 2 end]
                if {$names ne [dict keys $columns]} {
                    set missing {}
                    foreach name [dict keys $columns] {
                        if {$name ni $names} {
                            lappend missing $name
                        }
                    }
                    if {[llength $missing]} {
                        Fail "$path:$number: column [join $missing {, }] missing"
                    }
                    Fail "$path:$number: columns are not [dict keys $columns]"
                }
                dict set header columns $names
            }
            units {
                if {[lrange $words 2 end] ne [dict values $columns]} {
                    Fail "$path:$number: units are not [dict values $columns]"
                }
            }
        }
    }
    foreach key {device corner process temp vdd ngspice kit width columns} {
        if {![dict exists $header $key]} {
            Fail "$path: the header has no $key"
        }
    }
    foreach name $gridOrder {
        if {![dict exists $grid $name]} {
            Fail "$path: the header has no grid $name"
        }
    }

    # Rows in grid order
    set width [dict size $columns]
    set nl [llength [dict get $grid l]]
    set nsb [llength [dict get $grid vsb]]
    set nds [llength [dict get $grid vds]]
    set ngs [llength [dict get $grid vgs]]
    set expected [expr {$nl * $nsb * $nds * $ngs}]
    set nodes [dict create]
    set index 0
    foreach line [lrange $lines $number end] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $width} {
            Fail "$path:$number: [llength $values] values, the columns need $width"
        }
        foreach value $values name [dict keys $columns] {
            if {![::celdra::finite $value]} {
                Fail "$path:$number: $name is $value, which is not a number"
            }
        }
        if {$index >= $expected} {
            Fail "$path:$number: more rows than the grid's $expected"
        }

        # Check the grid point of this row
        set igs [expr {$index % $ngs}]
        set ids [expr {($index / $ngs) % $nds}]
        set isb [expr {($index / ($ngs * $nds)) % $nsb}]
        set il [expr {$index / ($ngs * $nds * $nsb)}]
        foreach name {l vsb vds vgs} position [list $il $isb $ids $igs] column {0 3 2 1} {
            set want [lindex [dict get $grid $name] $position]
            set have [lindex $values $column]
            if {abs($have - $want) > 1e-6 * max(abs($want), 1e-9)} {
                Fail "$path:$number: $name is $have where the grid has $want"
            }
        }
        dict lappend nodes "$il $isb $ids" [lrange $values 4 end]
        incr index
    }
    if {$index < $expected} {
        Fail "$path:$number: the table ends after $index of $expected rows"
    }
    return [dict create header $header grid $grid nodes $nodes path $path]
}

# Load a table once
proc ::celdra::tables::load {device corner {folder ""} {width ""}} {
    variable cache
    set path [path $device $corner $folder $width]
    if {![::file isfile $path]} {
        Fail "no table for $device at corner $corner ($path)"
    }
    set key [::file normalize $path]
    if {![dict exists $cache $key] || [dict get $cache $key mtime] != [::file mtime $path]} {
        set table [read $path]
        if {[dict get $table header device] ne $device || [dict get $table header corner] ne $corner} {
            Fail "$path: holds [dict get $table header device] at [dict get $table header corner], not $device at $corner"
        }
        if {$width ne "" && abs([dict get $table header width] - $width) > 1e-12} {
            Fail "$path: holds a finger width of [dict get $table header width] m, not $width m"
        }
        dict set table mtime [::file mtime $path]
        dict set cache $key $table
    }
    return [dict get $cache $key]
}

# Lookup

# Interpolate column at L, VDS and VSB where the given column (vgs, gm_id or
# id_w) has the given value. L is interpolated in log L, VDS and VSB
# linearly. Along VGS, id_w and the noise densities are interpolated as
# logarithms. A request outside the grid is an error.
proc ::celdra::tables::lookup {device corner l vds vsb given value column {folder ""} {width ""}} {
    variable widths
    variable logColumns
    if {$width eq ""} {
        return [Single $device $corner $l $vds $vsb $given $value $column $folder ""]
    }
    if {![::celdra::finite $width] || $width <= 0} {
        Fail "finger width $width is not a positive number"
    }

    # Take the nearest table's values outside the swept widths
    set width [expr {min(max($width, [lindex $widths 0]), [lindex $widths end])}]
    set result ""
    foreach {index weight} [Bracket $widths $width W log] {
        set part [Single $device $corner $l $vds $vsb $given $value $column $folder [lindex $widths $index]]
        if {$result eq ""} {
            set result [list $part $weight]
        } else {
            lassign $result first share
            if {$column in $logColumns && $first > 0 && $part > 0} {
                return [expr {exp($share * log($first) + $weight * log($part))}]
            }
            return [expr {$share * $first + $weight * $part}]
        }
    }
    return [lindex $result 0]
}

# Interpolate in the table of one finger width
proc ::celdra::tables::Single {device corner l vds vsb given value column folder width} {
    variable columns
    foreach {name number} [list L $l VDS $vds VSB $vsb $given $value] {
        if {![::celdra::finite $number]} {
            Fail "$name $number is not a number"
        }
    }
    if {$given ni {vgs gm_id id_w}} {
        Fail "a lookup is given vgs, gm_id or id_w, not $given"
    }
    if {$column ni [dict keys $columns] || $column in {l vds vsb}} {
        Fail "unknown column $column"
    }
    set table [load $device $corner $folder $width]
    set grid [dict get $table grid]

    set result 0.0
    foreach {il wl} [Bracket [dict get $grid l] $l L log] {
        foreach {isb wsb} [Bracket [dict get $grid vsb] $vsb VSB linear] {
            foreach {ids wds} [Bracket [dict get $grid vds] $vds VDS linear] {
                set weight [expr {$wl * $wsb * $wds}]
                if {$weight == 0} {
                    continue
                }
                set rows [dict get $table nodes "$il $isb $ids"]
                set at [list [lindex [dict get $grid l] $il] [lindex [dict get $grid vds] $ids] [lindex [dict get $grid vsb] $isb]]
                set node [Node $rows [dict get $grid vgs] $given $value $column $at]
                set result [expr {$result + $weight * $node}]
            }
        }
    }
    return $result
}

# Helpers

# Indices and weights of the grid points around a value
proc ::celdra::tables::Bracket {values x name scale} {
    variable slack
    set first [lindex $values 0]
    set last [lindex $values end]
    set tolerance [expr {$slack * max(abs($first), abs($last), 1e-12)}]
    if {$x < $first - $tolerance || $x > $last + $tolerance} {
        Fail "$name $x is outside the table's grid, $first to $last"
    }
    set count [llength $values]
    for {set i 0} {$i < $count} {incr i} {
        if {abs($x - [lindex $values $i]) <= $tolerance} {
            return [list $i 1.0]
        }
    }
    for {set i 0} {$i < $count - 1} {incr i} {
        set a [lindex $values $i]
        set b [lindex $values [expr {$i + 1}]]
        if {$x > $a && $x < $b} {
            if {$scale eq "log"} {
                set t [expr {log($x / $a) / log($b / $a)}]
            } else {
                set t [expr {($x - $a) / ($b - $a)}]
            }
            return [list $i [expr {1.0 - $t}] [expr {$i + 1}] $t]
        }
    }
    Fail "$name $x lies between no two grid values"
}

# Value of a column at one grid node, where the given column has its value
proc ::celdra::tables::Node {rows vgsGrid given value column at} {
    variable columns
    variable logColumns
    set names [lrange [dict keys $columns] 4 end]
    lassign $at l vds vsb
    set where "at L $l, VDS $vds, VSB $vsb"

    # Given column along VGS
    if {$given eq "vgs"} {
        set sequence $vgsGrid
    } else {
        set position [lsearch -exact $names $given]
        set sequence {}
        foreach row $rows {
            lappend sequence [lindex $row $position]
        }
    }

    # Find the interval that holds the given value
    set count [llength $sequence]
    set start 0
    if {$given eq "gm_id"} {
        # gm/ID falls with VGS only above its peak in weak inversion
        set peak [lindex $sequence 0]
        for {set i 1} {$i < $count} {incr i} {
            if {[lindex $sequence $i] > $peak} {
                set peak [lindex $sequence $i]
                set start $i
            }
        }
        if {$value > $peak} {
            Fail "gm/ID $value is above the table's largest, $peak, $where"
        }
        set lowest [lindex $sequence end]
        if {$value < $lowest} {
            Fail "gm/ID $value is below the table's least, $lowest, $where"
        }
    } else {
        set lowest [lindex $sequence 0]
        set highest [lindex $sequence end]
        if {$value < $lowest || $value > $highest} {
            Fail "$given $value is outside the table's $lowest to $highest $where"
        }
    }
    set found -1
    for {set i $start} {$i < $count - 1} {incr i} {
        set a [lindex $sequence $i]
        set b [lindex $sequence [expr {$i + 1}]]
        if {($a <= $value && $value <= $b) || ($b <= $value && $value <= $a)} {
            set found $i
            break
        }
    }
    if {$found < 0} {
        Fail "$given $value is in no interval of the table $where"
    }
    set a [lindex $sequence $found]
    set b [lindex $sequence [expr {$found + 1}]]
    if {$a == $b} {
        set t 0.0
    } elseif {$given in $logColumns && $a > 0 && $b > 0} {
        set t [expr {log($value / $a) / log($b / $a)}]
    } else {
        set t [expr {($value - $a) / double($b - $a)}]
    }

    # Interpolate the wanted column in the same interval
    if {$column eq "vgs"} {
        set y0 [lindex $vgsGrid $found]
        set y1 [lindex $vgsGrid [expr {$found + 1}]]
    } else {
        set position [lsearch -exact $names $column]
        set y0 [lindex $rows $found $position]
        set y1 [lindex $rows [expr {$found + 1}] $position]
    }
    if {$column in $logColumns && $y0 > 0 && $y1 > 0} {
        return [expr {exp((1.0 - $t) * log($y0) + $t * log($y1))}]
    }
    return [expr {(1.0 - $t) * $y0 + $t * $y1}]
}

proc ::celdra::tables::Fail {message} {
    return -code error -level 2 -errorcode {CELDRA TABLES} $message
}
