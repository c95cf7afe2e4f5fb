# Celdra gm/ID sweeps

package provide celdra 0.1

namespace eval ::celdra::sweep {

    # Grid, fixed by count
    variable grid {
        l   {1.3e-07 1.5e-07 1.8e-07 2.5e-07 3.5e-07 5e-07 7e-07 1e-06 1.4e-06 2e-06 3e-06 4e-06 5e-06 7e-06 1e-05}
        vsb {0 0.2 0.4 0.6}
        vds {0.05 0.1 0.15 0.2 0.3 0.4 0.6 0.8 1 1.32}
        vgs {}
    }

    # VGS from 0 V to 1.325 V in 25 mV steps
    variable vgsStep 0.025
    variable vgsCount 54

    # Drawn finger widths of the swept devices, one finger each, as the lookup expects them
    variable width $::celdra::tables::reference
    variable widths $::celdra::tables::widths
    variable fingers 1

    variable devices {sg13_lv_nmos sg13_lv_pmos}

    # Operating-point variables of PSP that the table is made from
    variable opvars {ids gm gds gmb cgg cgd cdd cgsol cgdol cjd vth vdss sid sfl}

    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc ::celdra::sweep::vgsGrid {} {
    variable vgsStep
    variable vgsCount
    set values {}
    for {set i 0} {$i < $vgsCount} {incr i} {
        lappend values [expr {round($i * $vgsStep * 1e6) / 1e6}]
    }
    return $values
}

proc ::celdra::sweep::gridValues {} {
    variable grid
    dict set grid vgs [vgsGrid]
    return $grid
}

# Deck

proc ::celdra::sweep::deck {device corner setting {kit ""} {width ""}} {
    variable fingers
    if {$width eq ""} {
        set width $::celdra::sweep::width
    }
    variable opvars
    variable vgsStep

    if {$device ni $::celdra::sweep::devices} {
        Fail "unknown device $device (known: [join $::celdra::sweep::devices {, }])"
    }
    set grid [gridValues]
    set models [::celdra::spice::models $kit]

    # PMOS is driven with negative gate and drain and a positive bulk
    set sign [expr {$device eq "sg13_lv_pmos" ? -1 : 1}]
    set lines {}
    lappend lines "* celdra sweep of $device at $corner"
    lappend lines ".lib [file join $models cornerMOSlv.lib] mos_[dict get $setting process]"
    lappend lines ".temp [dict get $setting temp]"
    lappend lines "vg g 0 0"
    lappend lines "vd d 0 0"
    lappend lines "vb b 0 0"
    set index 0
    foreach l [dict get $grid l] {
        incr index
        lappend lines "x$index d g 0 b $device w=$width l=$l ng=$fingers"
    }

    # Save the operating-point variables of every device
    lappend lines ".control"
    lappend lines "set num_threads=1"
    lappend lines "set wr_singlescale"
    lappend lines "set wr_vecnames"
    set saves {}
    for {set i 1} {$i <= $index} {incr i} {
        foreach name $opvars {
            lappend saves "@n.x$i.n$device\[$name\]"
        }
    }
    # Save in short lines, because ngspice drops an overlong one
    for {set i 0} {$i < [llength $saves]} {incr i 40} {
        lappend lines "save [join [lrange $saves $i [expr {$i + 39}]]]"
    }

    # Sweep VGS for each VSB and VDS
    set last [lindex [dict get $grid vgs] end]
    set isb 0
    foreach vsb [dict get $grid vsb] {
        set ids 0
        foreach vds [dict get $grid vds] {
            lappend lines "alter vb dc=[expr {-$sign * $vsb}]"
            lappend lines "alter vd dc=[expr {$sign * $vds}]"
            lappend lines "dc vg 0 [expr {$sign * $last}] [expr {$sign * $vgsStep}]"
            lappend lines "wrdata block_${isb}_$ids.txt all"
            incr ids
        }
        incr isb
    }
    lappend lines ".endc"
    lappend lines ".end"
    return "[join $lines \n]\n"
}

# Table from a finished run folder
proc ::celdra::sweep::assemble {dir device {width ""}} {
    variable opvars
    if {$width eq ""} {
        set width $::celdra::sweep::width
    }

    set grid [gridValues]
    set vgs [dict get $grid vgs]
    set lengths [dict get $grid l]
    set count [llength $lengths]

    # Read every block into data(isb,ids,il) -> list of opvar dicts
    set isb 0
    foreach vsb [dict get $grid vsb] {
        set ids 0
        foreach vds [dict get $grid vds] {
            set file [file join $dir block_${isb}_$ids.txt]
            if {![file isfile $file]} {
                Fail "$file: ngspice wrote no data for VSB $vsb, VDS $vds"
            }
            lassign [::celdra::spice::readData $file] names rows
            set positions [dict create]
            set column 0
            foreach name $names {
                if {[regexp {^@n\.x(\d+)\.n\w+\[(\w+)\]$} $name -> instance variable]} {
                    dict set positions $instance $variable $column
                }
                incr column
            }
            for {set i 1} {$i <= $count} {incr i} {
                foreach variable $opvars {
                    if {![dict exists $positions $i $variable]} {
                        Fail "$file: no column for $variable of device x$i"
                    }
                }
            }
            if {[llength $rows] != [llength $vgs]} {
                Fail "$file: [llength $rows] rows, the VGS grid has [llength $vgs]"
            }
            set number 1
            foreach values $rows want $vgs {
                incr number
                if {abs(abs([lindex $values 0]) - $want) > 1e-6} {
                    Fail "$file:$number: VGS [lindex $values 0] where the grid has $want"
                }
                for {set i 1} {$i <= $count} {incr i} {
                    set point [dict create]
                    foreach variable $opvars {
                        dict set point $variable [lindex $values [dict get $positions $i $variable]]
                    }
                    lappend data($isb,$ids,[expr {$i - 1}]) $point
                }
            }
            incr ids
        }
        incr isb
    }

    # Rows in file order: l, vsb, vds, vgs
    set table {}
    set il 0
    foreach l $lengths {
        set isb 0
        foreach vsb [dict get $grid vsb] {
            set ids 0
            foreach vds [dict get $grid vds] {
                foreach point $data($isb,$ids,$il) v $vgs {
                    lappend table [Row $point $l $v $vds $vsb $width "$dir, L $l, VSB $vsb, VDS $vds, VGS $v"]
                }
                incr ids
            }
            incr isb
        }
        incr il
    }
    return $table
}

# One table row from the operating-point variables
# PSP gives magnitudes for both device types. cgg, cgd and cdd are
# intrinsic, so the overlaps and the drain junction are added.
proc ::celdra::sweep::Row {point l vgs vds vsb width where} {
    dict with point {}
    if {$ids <= 0} {
        Fail "$where: drain current $ids is not positive"
    }
    return [list $l $vgs $vds $vsb \
        [expr {$ids / $width}] \
        [expr {$gm / $ids}] \
        [expr {$gds / $ids}] \
        [expr {$gmb / $ids}] \
        [expr {($cgg + $cgsol + $cgdol) / $width}] \
        [expr {($cgd + $cgdol) / $width}] \
        [expr {($cdd + $cgdol + $cjd) / $width}] \
        $vth $vdss \
        [expr {$sid / $width}] \
        [expr {$sfl / $width}]]
}

# Whole sweep
# Options: -jobs N, -corners NAMES, -devices NAMES, -out DIR, -work DIR,
# -kit NAME, -limits FILE. Returns the written tables; fails after all runs
# when one failed, naming each log.
proc ::celdra::sweep::run {args} {
    variable root
    variable devices
    variable widths
    variable fingers

    set options [dict create \
        -jobs [::celdra::spice::cores] \
        -corners {} \
        -devices $devices \
        -out [file join $root build tables] \
        -work [file join $root build sweep] \
        -kit ihp-sg13g2 \
        -widths $widths \
        -limits [file join $root signoff opamp1.limits.toml]]
    set options [::celdra::options $options $args]
    dict with options {}
    set jobs ${-jobs}

    # Corners with their own transistor tables
    set corners [::celdra::corners::read ${-limits}]
    set names ${-corners}
    if {[llength $names] == 0} {
        set names [::celdra::corners::transistor $corners]
    }
    foreach name $names {
        if {![dict exists $corners $name]} {
            Fail "unknown corner $name (known: [join [dict keys $corners] {, }])"
        }
    }
    foreach device ${-devices} {
        if {$device ni $devices} {
            Fail "unknown device $device (known: [join $devices {, }])"
        }
    }
    set version [::celdra::spice::version]

    foreach width ${-widths} {
        if {![::celdra::finite $width] || $width < 0.15e-6} {
            Fail "finger width $width is not a number of at least 0.15 um"
        }
    }

    # Write every run folder
    set runs [dict create]
    foreach device ${-devices} {
        foreach name $names {
            foreach width ${-widths} {
                set setting [dict get $corners $name]
                set text [deck $device $name $setting ${-kit} $width]
                set folder [file rootname [file tail [::celdra::tables::path $device $name ${-work} $width]]]
                set dir [::celdra::spice::prepare [file join ${-work} $folder] $text]
                dict set runs $dir [list $device $name $width]
            }
        }
    }

    # Run them and write each table that succeeded
    Progress "[dict size $runs] runs, $jobs at a time"
    set results [::celdra::spice::runAll [dict keys $runs] $jobs ${-kit} ::celdra::sweep::Progress]
    set written {}
    set failures {}
    dict for {dir run} $runs {
        lassign $run device name width
        set result [dict get $results $dir]
        if {[dict get $result status] ne "ok"} {
            lappend failures "$device at $name, finger width $width: [dict get $result message] (log [dict get $result log])"
            continue
        }
        if {[catch {assemble $dir $device $width} rows]} {
            lappend failures "$device at $name, finger width $width: $rows (log [dict get $result log])"
            continue
        }
        set setting [dict get $corners $name]
        set header [dict create \
            generator "celdra sweep, gm/ID table of $device" \
            device $device corner $name \
            process [dict get $setting process] temp [dict get $setting temp] vdd [dict get $setting vdd] \
            ngspice $version kit ${-kit} width $width fingers $fingers]
        set path [::celdra::tables::path $device $name ${-out} $width]
        ::celdra::tables::write $path $header [gridValues] $rows
        Progress "wrote $path"
        lappend written $path
    }
    if {[llength $failures]} {
        Fail "[llength $failures] of [dict size $runs] runs failed, their tables were not written:\n  [join $failures "\n  "]"
    }
    return $written
}

# Helpers

proc ::celdra::sweep::Progress {line} {
    puts stderr "celdra sweep: $line"
}

proc ::celdra::sweep::Fail {message} {
    return -code error -level 2 -errorcode {CELDRA SWEEP} $message
}
