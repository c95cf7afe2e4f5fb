# Celdra predictions against ngspice

package provide celdra 0.1

namespace eval ::celdra::compare {

    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Bench folder
    variable benchFolder [file join $root benches]

    # Benches of every corner
    # Start the settle runs first, because they take far longer than the others.
    # settle_fall and slew_fall are the settle and slew runs with the step reversed.
    variable benches {settle settle_fall slew slew_fall ac cmloop cmloop_int loopgain noise op}

    # Bench file of each run that is not its own name
    variable benchFiles {settle_fall settle cmloop ac cmloop_int ac slew ac slew_fall ac}

    # Integrator network of the settle bench, which the cmloop_int run puts on the cell
    variable integrating {cip cin}
    variable sampling {csp csn}

    # Input sources of the ac bench, which the cmloop_int run moves behind 1 GOhm
    # as the settle bench's DC loop drives the inputs: source, input, new node
    variable released {einp inp bp einn inn bn}
    variable releaseResistance 1g

    # Figures printed by each bench
    variable printed {
        ac          {gain_db gbw_mhz pm_deg}
        cmloop      {}
        cmloop_int  {}
        loopgain    {loop_gbw_mhz loop_pm_deg}
        noise       {noise_uvrms}
        offset      {offset_mv}
        settle      {settle_ns cm_ring_mv cm_error_mv step_v cm_above_mv cm_below_mv}
        settle_fall {settle_ns cm_ring_mv cm_error_mv step_v cm_above_mv cm_below_mv}
        follow      {cm_above_mv cm_below_mv cmi_above_mv cmi_below_mv}
        slew        {slew_outp_v_us slew_outn_v_us}
        slew_fall   {slew_fall_outp_v_us slew_fall_outn_v_us}
        supply      {supply_ua out_cm_error_mv cm_static_mv}
    }

    # Mismatch samples at the typical corner: bench, and each sampled figure with its sigma
    # Give each sample a deck and seed of its own, because the kit draws the
    # mismatch once for each device instance of a run.
    variable samples 50
    variable sampled {
        offset {bench offset.sp figures {offset_mv offset_sigma_mv}}
        supply {bench op.sp     figures {supply_ua supply_sigma_ua cm_static_mv cm_static_sigma_mv}}
    }

    # Supply of the supply samples, that of the prediction
    variable sampleVdd 1.2

    # Static common-mode error of a supply sample, printed last
    # The op bench's servo sets vf to what the cell needs, so vf - vb is the
    # error that the switched-capacitor CMFB leaves on the output common mode.
    # vb is reached by its schematic name, so these lines stay out of the bench,
    # which signoff also runs on the extracted netlist.
    variable staticLines {
        "let cm_static_mv = (v(xdut.vf) - v(xdut.vb))*1e3"
        "echo \"cm_static_mv = $&cm_static_mv\""
    }

    # Settle line in place of settle_ns
    variable unsettled "clocked output common mode out of its band, settling not reported"

    # Differential input step of the slew bench, rising and falling
    variable slewStep "vdiff vd 0 dc 0 pwl(0 0 20n 0 21n 0.2)"
    variable slewFallStep "vdiff vd 0 dc 0 pwl(0 0 20n 0 21n -0.2)"

    # Common-mode excursions of a settle run, above and below the common mode
    # before the step, from the bench's own measurements
    variable cmLines {
        "let cm_above_mv = 1000*(cm_high - cm_before)"
        "let cm_below_mv = 1000*(cm_low - cm_before)"
        "echo \"cm_above_mv = $&cm_above_mv\""
        "echo \"cm_below_mv = $&cm_below_mv\""
    }

    # Input common mode of a settle run at the times of the output's peak
    # excursions, from its mean before the step, in the windows of the bench's
    # own measurements: bench line, then the line made from its window
    variable followLines {
        "meas tran cm_before avg cm" "meas tran cmi_before avg cmi"
        "meas tran cm_high max cm"   "meas tran cm_high_at max_at cm"
        "meas tran cm_low min cm"    "meas tran cm_low_at min_at cm"
    }
    variable followTail {
        "meas tran cmi_high find cmi at=$&cm_high_at"
        "meas tran cmi_low find cmi at=$&cm_low_at"
        "let cmi_above_mv = 1000*(cmi_high - cmi_before)"
        "let cmi_below_mv = 1000*(cmi_low - cmi_before)"
        "echo \"cmi_above_mv = $&cmi_above_mv\""
        "echo \"cmi_below_mv = $&cmi_below_mv\""
    }

    # Tolerance of the input common mode's follow against CI/(CI + CS + Cin), in percent
    variable followTolerance 20

    # Sampling plate sources of the settle bench, whose waveforms the falling run swaps
    variable plates {vsp vsn}

    # Slope levels of the slew bench, in volts from vdd/2
    variable slewLevels {0.05 0.25}

    # wrdata columns after the frequency
    variable columns {
        ac         {out_re out_im stage1_re stage1_im}
        cmloop     {loop_re loop_im}
        cmloop_int {loop_re loop_im}
        loopgain   {loop_re loop_im}
    }

    # Compared figures
    # Kinds: abs is simulated minus predicted in the figure's unit, rel is that
    # difference in percent of the prediction, and ratio is 20 log10 of
    # simulated over predicted. A figure predicted under another name gives
    # its row, and a sampled figure whose mean is predicted gives the row of
    # that mean.
    # A sigma of 50 samples has a standard error of about 10 %, so the 25 % of
    # the mismatch figures is about 2.5 standard errors. The common-mode jumps
    # take 30 %, which a prediction off by a factor of 2 misses, because the
    # model of the step leaves out the clocked CMFB.
    variable figures {
        dc_gain_db      {group response unit dB   kind abs   tolerance 2}
        gain1_db        {group response unit dB   kind abs   tolerance 2}
        gain2_db        {group response unit dB   kind abs   tolerance 2}
        gbw_mhz         {group response unit MHz  kind rel   tolerance 10}
        pm_deg          {group response unit deg  kind abs   tolerance 5}
        cm_gbw_mhz      {group cmloop   unit MHz  kind rel   tolerance 10}
        cm_pm_deg       {group cmloop   unit deg  kind abs   tolerance 5}
        cm_gbw_int_mhz  {group cmloop   unit MHz  kind rel   tolerance 10}
        cm_pm_int_deg   {group cmloop   unit deg  kind abs   tolerance 5}
        iq_ua           {group op       unit uA   kind rel   tolerance 10}
        supply_vdd_ua   {group op       unit uA   kind rel   tolerance 10}
        noise_uvrms     {group noise    unit uV   kind ratio tolerance 2}
        loop_gbw_mhz    {group loop     unit MHz  kind rel   tolerance 10}
        loop_pm_deg     {group loop     unit deg  kind abs   tolerance 5}
        settle_ns       {group settle   unit ns   kind rel   tolerance 20}
        settle_fall_ns  {group settle   unit ns   kind rel   tolerance 20}
        cm_jump_mv      {group settle   unit mV   kind rel   tolerance 30}
        cm_jump_fall_mv {group settle   unit mV   kind rel   tolerance 30}
        slew_outp_v_us  {group slew     unit V/us kind rel   tolerance 20}
        slew_outn_v_us  {group slew     unit V/us kind rel   tolerance 20}
        slew_fall_outp_v_us {group slew unit V/us kind rel   tolerance 20}
        slew_fall_outn_v_us {group slew unit V/us kind rel   tolerance 20}
        offset_sigma_mv {group mismatch unit mV   kind rel   tolerance 25}
        supply_sigma_ua {group mismatch unit uA   kind rel   tolerance 25}
        cm_static_sigma_mv {group mismatch unit mV kind rel  tolerance 25 row cm_error_sigma_mv mean cm_error_mv}
    }

    # Report sections
    variable groups {
        response "Open-loop differential response"
        cmloop   "Common-mode loop"
        loop     "Loop gain of the first integrator"
        op       "Operating point"
        noise    "Noise"
        settle   "Settling"
        slew     "Slew of each output"
    }

    # Readout against the ac bench's own figures
    # The loopgain run is held to its own figures by gbw_percent and pm_deg.
    variable agreement {gain_db 0.1 gbw_percent 1 pm_deg 1}

    # Pending row prefix
    variable prefix celdra:compare:opamp1

    # Pool state
    variable Runs {}
    variable Started {}
    variable Times {}
}

# Decks

# Deck of one bench at a corner
proc ::celdra::compare::deck {bench netlist setting} {
    variable benchFolder
    variable benches
    variable benchFiles
    variable slewStep
    variable slewFallStep
    variable cmLines

    if {[catch {dict exists $setting name} named] || !$named} {
        Fail "setting has no name: $setting"
    }

    # Check every netlist but the cmloop copy, which is written after its deck.
    if {$bench ni {cmloop cmloop_int} && (![file isfile $netlist] || ![file readable $netlist])} {
        Fail "$netlist: cannot read the netlist file"
    }
    if {$bench eq "op"} {
        return [::celdra::opcheck::deck $netlist $setting]
    }
    if {$bench ni $benches} {
        Fail "unknown bench $bench (known: [join $benches {, }])"
    }
    set file [file join $benchFolder [expr {[dict exists $benchFiles $bench] ? [dict get $benchFiles $bench] : $bench}].sp]
    lassign [::celdra::spice::benchBody $file] body start end

    switch -- $bench {
        ac {
            set at [Analysis $file $body $start $end ac]
            set body [linsert $body [expr {$at + 1}] {*}[Written ac]]
            set body [linsert $body [expr {$start + 1}] "set num_threads=1"]
        }
        cmloop - cmloop_int {
            set at [Analysis $file $body $start $end ac]
            set analysis [lindex $body $at]
            set circuit [lrange $body 0 [expr {$start - 1}]]

            # Drop the AC amplitude of vdiff, so that vinj alone drives the loop.
            set source [Single $file $circuit vdiff]
            set line [lindex $circuit $source]
            if {[regsub -nocase {\s+ac\s+\S+} $line "" quiet] != 1} {
                Fail "$file: vdiff has no AC amplitude: $line"
            }
            lset circuit $source $quiet

            # Raise the servo inductor to 1e13 H. At the bench's 1e6 H it resonates with the
            # cell's capacitance near 280 Hz, and the loop gain has a notch near 2.5 kHz with a
            # phase step of almost 180 degrees that the readout would depend on. At 1e13 H the
            # resonance and the notch lie below the 1 Hz start of the sweep.
            set servo [Single $file $circuit lservo]
            set tokens [regexp -all -inline {\S+} [lindex $circuit $servo]]
            if {[llength $tokens] != 4} {
                Fail "$file: expected 'lservo NODE NODE VALUE', found: [lindex $circuit $servo]"
            }
            lset circuit $servo [join [lreplace $tokens 3 3 1e13] " "]

            if {$bench eq "cmloop_int"} {
                set network [Integrating]
                set resistors [Released $file $circuit]
                set circuit [concat [Freed $file $circuit] $network $resistors]
            }
            lappend circuit "* common-mode loop broken at the gate of XMcm" \
                "vinj xdut.vfg xdut.vf dc 0 ac 1" ""
            set control [list .control "set num_threads=1" $analysis {*}[Written $bench] .endc]
            set body [concat $circuit $control [lrange $body [expr {$end + 1}] end]]
        }
        noise {
            set body [linsert $body [expr {$start + 1}] "set num_threads=1"]
        }
        loopgain {
            set at [Analysis $file $body $start $end ac]
            set body [linsert $body [expr {$at + 1}] {*}[Written loopgain]]
            set body [linsert $body [expr {$start + 1}] "set num_threads=1"]
        }
        settle - settle_fall {
            # Reverse the step of the falling run, then print the common-mode
            # excursions and the input common mode at their peaks last
            if {$bench eq "settle_fall"} {
                set body [Reversed $file $body $start]
            }
            set body [linsert $body $end {*}$cmLines {*}[Follow $file $body $start $end]]
            set body [linsert $body [expr {$start + 1}] "set num_threads=1"]
        }
        slew - slew_fall {
            set circuit [lrange $body 0 [expr {$start - 1}]]
            set edge [expr {$bench eq "slew" ? "rise" : "fall"}]
            lset circuit [Single $file $circuit vdiff] [expr {$edge eq "rise" ? $slewStep : $slewFallStep}]
            set control [list .control "set num_threads=1" "tran 0.1n 400n" {*}[Slew $setting $edge] .endc]
            set body [concat $circuit $control [lrange $body [expr {$end + 1}] end]]
        }
    }

    set lines [list "* opamp1 $bench bench of celdra compare at [dict get $setting name]" ""]
    lappend lines {*}[::celdra::spice::cornerHeader $setting $netlist] ""
    return "[join [concat $lines $body] \n]\n"
}

# Deck of one mismatch sample
proc ::celdra::compare::sampleDeck {kind netlist setting seed} {
    variable benchFolder
    variable sampled
    variable sampleVdd
    variable staticLines

    if {![dict exists $sampled $kind]} {
        Fail "unknown sampled bench $kind (known: [join [dict keys $sampled] {, }])"
    }
    if {[catch {dict exists $setting name} named] || !$named} {
        Fail "setting has no name: $setting"
    }
    if {![string is integer -strict $seed] || $seed < 1} {
        Fail "seed '$seed' is not a whole number of at least 1"
    }
    if {![file isfile $netlist] || ![file readable $netlist]} {
        Fail "$netlist: cannot read the netlist file"
    }
    set file [file join $benchFolder [dict get $sampled $kind bench]]
    lassign [::celdra::spice::benchBody $file] body start end

    # Print the static common-mode error of a supply sample, and hold it at the supply of the prediction
    if {$kind eq "supply"} {
        set body [linsert $body $end {*}$staticLines]
        dict set setting vdd $sampleVdd
    }
    set body [linsert $body [expr {$start + 1}] "set num_threads=1"]

    # Select the mismatch section of the corner's MOS library
    if {![dict exists $setting process]} {
        Fail "setting has no process"
    }
    dict set setting process [dict get $setting process]_mismatch

    set lines [list "* opamp1 $kind sample $seed of celdra compare at [dict get $setting name]" ""]
    lappend lines ".option seed=$seed"
    lappend lines {*}[::celdra::spice::cornerHeader $setting $netlist] ""
    return "[join [concat $lines $body] \n]\n"
}

# Netlist with the XMcm gate on vfg
proc ::celdra::compare::loopNetlist {text} {
    set lines [split $text \n]
    set found [lsearch -all -regexp -nocase $lines {^\s*XMcm\s}]
    if {[llength $found] != 1} {
        Fail "expected one device XMcm, found [llength $found]"
    }

    # Refuse a net vfg that already exists, because the rename would join it to the gate.
    if {[regexp -nocase -line {(^|\s)vfg(\s|$)} $text]} {
        Fail "the netlist already has a net vfg"
    }

    set index [lindex $found 0]
    set tokens [regexp -all -inline {\S+} [lindex $lines $index]]
    if {[llength $tokens] < 3 || [string tolower [lindex $tokens 2]] ne "vf"} {
        Fail "XMcm has its gate on '[lindex $tokens 2]', not on vf"
    }
    lset tokens 2 vfg
    lset lines $index [join $tokens " "]
    return [join $lines \n]
}

# Reading the runs

# Figures printed in a log
proc ::celdra::compare::parse {bench text} {
    variable printed
    variable unsettled

    if {![dict exists $printed $bench]} {
        Fail "unknown bench $bench (known: [join [dict keys $printed] {, }])"
    }
    set names [dict get $printed $bench]
    set found [dict create]
    set unprinted 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp -nocase {\merror\M} $line]} {
            Fail "line $number: ngspice reports an error: [string trim $line]"
        }
        if {[::celdra::spice::fallback $line]} {
            Fail "line $number: ngspice fell back to its transient operating point, which is no equilibrium"
        }

        # Fail on a failed meas of the slew bench, but pass the stepping notes
        # of the operating point, which ngspice also prints as failed before it
        # tries the next method.
        if {$bench in {slew slew_fall} && [regexp -nocase {\mfailed\M} $line]
                && ![regexp -nocase {\mstepping failed\M} $line]} {
            Fail "line $number: ngspice reports a failed measurement: [string trim $line]"
        }

        if {$bench in {settle settle_fall} && [string trim $line] eq $unsettled} {
            set unprinted $number
            continue
        }
        if {![regexp {^\s*(\w+)\s*=} $line -> name] || $name ni $names} {
            continue
        }

        # Skip the result lines of meas, which ngspice pads to 20 columns
        # before the sign, because the ac bench measures gain_db and then
        # echoes it under the same name.
        if {[regexp {^(\S+ *)=  \S} $line -> head] && [string length $head] >= 20} {
            continue
        }

        if {![regexp {^(\w+) = (\S*)\s*$} $line -> name value]} {
            Fail "line $number: garbled figure line: [string trim $line]"
        }
        if {![::celdra::finite $value]} {
            Fail "line $number: $name is '$value', which is not a number"
        }
        if {[dict exists $found $name]} {
            Fail "line $number: $name is printed twice"
        }
        dict set found $name [expr {double($value)}]
    }

    # Mark settle_ns not printed
    if {$unprinted} {
        if {[dict exists $found settle_ns]} {
            Fail "line $unprinted: the bench reports its common mode out of band, yet prints settle_ns"
        }
        dict set found settle_ns "not printed"
    }

    set result [dict create]
    foreach name $names {
        if {![dict exists $found $name]} {
            Fail "$name is missing"
        }
        dict set result $name [dict get $found $name]
    }
    return $result
}

# Count, mean and sample sigma (n - 1) of values
proc ::celdra::compare::statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        Fail "a sigma needs two samples at least, not $count"
    }
    foreach value $values {
        if {![::celdra::finite $value]} {
            Fail "sample '$value' is not a number"
        }
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }

    # Refuse equal samples, because they mean the seed never reached the kit's draw.
    if {$squares == 0.0} {
        Fail "all $count samples are [lindex $values 0], so the seed does not change the mismatch draw"
    }
    return [dict create count $count mean $mean sigma [expr {sqrt($squares / ($count - 1))}]]
}

# Rows of a wrdata file
proc ::celdra::compare::data {file columns log} {
    if {[catch {::celdra::spice::readData $file} data]} {
        Fail $data
    }
    lassign $data names rows
    set expected [concat frequency $columns]
    if {$names ne $expected} {
        Fail "$file: columns are '$names', expected '$expected'"
    }
    # Pass over the single rows of operating points, which the ac bench runs before its sweep
    set counts {}
    foreach {line value} [regexp -all -inline -line {^\s*No\. of Data Rows\s*:\s*(\d+)\s*$} $log] {
        lappend counts $value
    }
    while {[llength $counts] > 1 && [lindex $counts 0] == 1} {
        set counts [lrange $counts 1 end]
    }
    if {[llength $counts] != 1} {
        Fail "the log gives [llength $counts] row counts past its operating points, expected one"
    }
    set count [lindex $counts 0]
    if {[llength $rows] != $count} {
        Fail "$file: [llength $rows] rows, but ngspice reports $count"
    }
    if {$count < 2} {
        Fail "$file: [llength $rows] rows are too few for a response"
    }
    return $rows
}

# Readout of the ac or loopgain run against the bench's own figures
proc ::celdra::compare::agree {readout printed {run ac}} {
    variable agreement

    # Names of the printed figures of each run, and what its crossover is called
    switch -- $run {
        ac       { lassign {gain_db gbw_mhz pm_deg {unity-gain frequency}} gainName gbwName pmName crossing }
        loopgain { lassign {{} loop_gbw_mhz loop_pm_deg crossover} gainName gbwName pmName crossing }
        default  { Fail "no readout check for run $run" }
    }

    set problems {}
    if {$gainName ne ""} {
        set gain [dict get $readout dc_gain_db]
        if {abs($gain - [dict get $printed $gainName]) > [dict get $agreement gain_db]} {
            lappend problems [format "DC gain %.3f dB against %.3f dB" $gain [dict get $printed $gainName]]
        }
    }
    set gbw [expr {[dict get $readout ugf_hz] / 1e6}]
    set bench [dict get $printed $gbwName]
    if {abs($gbw - $bench) > [dict get $agreement gbw_percent] / 100.0 * abs($bench)} {
        lappend problems [format "%s %.4g MHz against %.4g MHz" $crossing $gbw $bench]
    }
    set pm [dict get $readout pm_deg]
    if {abs($pm - [dict get $printed $pmName]) > [dict get $agreement pm_deg]} {
        lappend problems [format "phase margin %.2f degrees against %.2f degrees" $pm [dict get $printed $pmName]]
    }
    if {[llength $problems]} {
        Fail "the readout of $run.dat disagrees with the bench's own figures: [join $problems {, }]"
    }
}

# Signed common-mode jump of a settle run in mV: the larger of the excursion
# above the common mode before the step and the one below it, with its sign,
# the one above on a tie. Its size must be the bench's own cm_ring_mv.
proc ::celdra::compare::cmJump {above below ring} {
    foreach {name value} [list cm_above_mv $above cm_below_mv $below cm_ring_mv $ring] {
        if {![::celdra::finite $value]} {
            Fail "$name is '$value', which is not a number"
        }
    }
    set jump [expr {abs($above) >= abs($below) ? double($above) : double($below)}]
    if {abs(abs($jump) - $ring) > 1e-4 * abs($ring) + 1e-4} {
        Fail "the common-mode excursions $above mV and $below mV disagree with cm_ring_mv $ring mV"
    }
    return $jump
}

# Share of the output common mode that the inputs of a settle run follow:
# the input's excursion at the time of the output's larger excursion, the
# one above on a tie, over that excursion
proc ::celdra::compare::followRatio {above below inputAbove inputBelow} {
    foreach {name value} [list cm_above_mv $above cm_below_mv $below cmi_above_mv $inputAbove cmi_below_mv $inputBelow] {
        if {![::celdra::finite $value]} {
            Fail "$name is '$value', which is not a number"
        }
    }
    if {abs($above) >= abs($below)} {
        lassign [list $above $inputAbove] output input
    } else {
        lassign [list $below $inputBelow] output input
    }
    if {$output == 0} {
        Fail "the output common mode does not move, so the input has nothing to follow"
    }
    return [expr {double($input) / $output}]
}

# Follow ratio of a finished settle or settle_fall run
proc ::celdra::compare::follow {folder} {
    set log [file join $folder run.log]
    if {![file isfile $log]} {
        Fail "no log was written"
    }
    set own [parse follow [Contents $log]]
    dict with own {}
    return [followRatio $cm_above_mv $cm_below_mv $cmi_above_mv $cmi_below_mv]
}

# Verdict of a follow ratio against its expected value CI/(CI + CS + Cin),
# as judge gives it with the follow tolerance
proc ::celdra::compare::followVerdict {ratio expected} {
    variable followTolerance
    if {![::celdra::finite $expected] || $expected <= 0} {
        Fail "expected ratio '$expected' is not a positive number"
    }
    return [judge rel $followTolerance $expected $ratio]
}

# Figures of a finished run
proc ::celdra::compare::evaluate {bench folder} {
    variable columns

    set log [file join $folder run.log]
    if {![file isfile $log]} {
        Fail "no log was written"
    }
    set text [Contents $log]
    switch -- $bench {
        ac {
            set own [parse ac $text]
            set rows [data [file join $folder ac.dat] [dict get $columns ac] $text]
            if {[catch {::celdra::linear::readout [lmap row $rows {lrange $row 0 2}]} readout]} {
                Fail "[file join $folder ac.dat]: $readout"
            }
            agree $readout $own
            lassign [lindex $rows 0] f - - re im
            set stage1 [expr {hypot($re, $im)}]
            if {$stage1 == 0.0} {
                Fail "the first-stage output is zero at $f Hz"
            }
            set gain1 [expr {20.0 * log10($stage1)}]
            set gain [dict get $readout dc_gain_db]
            return [dict create dc_gain_db $gain gain1_db $gain1 gain2_db [expr {$gain - $gain1}] \
                gbw_mhz [expr {[dict get $readout ugf_hz] / 1e6}] pm_deg [dict get $readout pm_deg]]
        }
        cmloop - cmloop_int {
            parse $bench $text
            set rows [data [file join $folder $bench.dat] [dict get $columns $bench] $text]
            set read [expr {$bench eq "cmloop" ? "readout" : "crossing"}]
            if {[catch {::celdra::linear::$read $rows} readout]} {
                Fail "[file join $folder $bench.dat]: $readout"
            }
            set names [expr {$bench eq "cmloop" ? {cm_gbw_mhz cm_pm_deg} : {cm_gbw_int_mhz cm_pm_int_deg}}]
            return [dict create [lindex $names 0] [expr {[dict get $readout ugf_hz] / 1e6}] \
                [lindex $names 1] [dict get $readout pm_deg]]
        }
        loopgain {
            set own [parse loopgain $text]
            set rows [data [file join $folder loopgain.dat] [dict get $columns loopgain] $text]
            if {[catch {::celdra::linear::readout $rows} readout]} {
                Fail "[file join $folder loopgain.dat]: $readout"
            }
            agree $readout $own loopgain
            return [dict create loop_gbw_mhz [expr {[dict get $readout ugf_hz] / 1e6}] \
                loop_pm_deg [dict get $readout pm_deg]]
        }
        noise - offset - supply {
            return [parse $bench $text]
        }
        settle - settle_fall {
            set own [parse $bench $text]

            # A rising step raises the differential output and a falling step lowers it
            set step [dict get $own step_v]
            if {($bench eq "settle") != ($step > 0)} {
                Fail "step_v is $step V, so the differential output of the [expr {$bench eq "settle" ? "rising" : "falling"}] step moved the wrong way"
            }
            set jump [cmJump [dict get $own cm_above_mv] [dict get $own cm_below_mv] [dict get $own cm_ring_mv]]
            if {$bench eq "settle"} {
                return [dict create settle_ns [dict get $own settle_ns] cm_jump_mv $jump]
            }
            return [dict create settle_fall_ns [dict get $own settle_ns] cm_jump_fall_mv $jump]
        }
        slew - slew_fall {
            set slopes [parse $bench $text]
            dict for {name value} $slopes {
                if {$value <= 0} {
                    Fail "$name is $value, so the output crossed its levels the wrong way"
                }
            }
            return $slopes
        }
        op {
            set point [::celdra::opcheck::parse $text {} {XMoutp1 XMoutp2}]
            set iq [expr {0.5e6 * (abs([dict get $point devices XMoutp1 ids]) \
                + abs([dict get $point devices XMoutp2 ids]))}]
            return [dict create iq_ua $iq supply_vdd_ua [dict get $point supply_ua]]
        }
    }
    Fail "unknown bench $bench"
}

# Every bench at every corner and the mismatch samples in one pool
# sampling is empty or {corner CORNER count N}. Returns {simulated statistics}.
proc ::celdra::compare::simulate {netlist settings work jobs {progress 1} {sampling {}}} {
    variable benches
    variable sampled
    variable Runs
    variable Started
    variable Times

    # Break the common-mode loop in a copy of the netlist
    set netlist [file normalize $netlist]
    if {![file isfile $netlist] || ![file readable $netlist]} {
        Fail "$netlist: cannot read the netlist file"
    }
    if {[catch {loopNetlist [Contents $netlist]} loop]} {
        Fail "$netlist: $loop"
    }

    # Write the run folders
    set Runs [dict create]
    foreach bench $benches {
        dict for {corner setting} $settings {
            set folder [file normalize [file join $work ${corner}_$bench]]
            set copy [file join $folder opamp1_cmloop.spice]
            dict set setting name $corner
            set loopCopy [expr {$bench in {cmloop cmloop_int}}]
            if {[catch {deck $bench [expr {$loopCopy ? $copy : $netlist}] $setting} text]} {
                Fail "$corner $bench: $text"
            }
            ::celdra::spice::prepare $folder $text
            if {$loopCopy} {
                set channel [open $copy w]
                puts -nonewline $channel $loop
                close $channel
            }
            dict set Runs $folder [list $corner $bench]
        }
    }

    # Write a folder for each mismatch sample
    if {[llength $sampling]} {
        set corner [dict get $sampling corner]
        if {![dict exists $settings $corner]} {
            Fail "mismatch corner $corner is not a corner of the run"
        }
        set setting [dict get $settings $corner]
        dict set setting name $corner
        foreach kind [dict keys $sampled] {
            for {set seed 1} {$seed <= [dict get $sampling count]} {incr seed} {
                set folder [file normalize [file join $work ${corner}_${kind}_seed$seed]]
                if {[catch {sampleDeck $kind $netlist $setting $seed} text]} {
                    Fail "$corner $kind seed $seed: $text"
                }
                ::celdra::spice::prepare $folder $text
                dict set Runs $folder [list $corner $kind $seed]
            }
        }
    }

    # Run them
    set Started [dict create]
    set Times [dict create]
    set results [::celdra::spice::runAll [dict keys $Runs] $jobs "" \
        [expr {$progress ? "::celdra::compare::Progress" : ""}]]
    if {$progress} {
        Durations
    }
    return [gather $Runs $results]
}

# Figures and sample statistics of finished runs
# runs maps each folder to {corner bench}, or to {corner kind seed} for a sample.
# Returns {simulated statistics}.
proc ::celdra::compare::gather {runs results} {
    variable sampled

    set problems {}
    set simulated [dict create]
    set values [dict create]
    dict for {folder run} $runs {
        lassign $run corner bench seed
        set name [Label $corner $bench $seed]
        if {![dict exists $results $folder]} {
            lappend problems "$name: no result"
            continue
        }
        set outcome [dict get $results $folder]
        set log [dict get $outcome log]
        if {[dict get $outcome status] ne "ok"} {
            lappend problems "$name: [dict get $outcome message] (log $log)"
            continue
        }
        if {[catch {evaluate $bench $folder} figures]} {
            lappend problems "$name: $figures (log $log)"
            continue
        }
        if {$seed eq ""} {
            dict for {figure value} $figures {
                dict set simulated $corner $figure $value
            }
        } else {
            foreach {figure sigma} [dict get $sampled $bench figures] {
                dict lappend values [list $corner $bench $figure $sigma] [list $seed [dict get $figures $figure]]
            }
        }
    }
    if {[llength $problems]} {
        Fail "[llength $problems] of [dict size $runs] runs cannot be read:\n  [join $problems "\n  "]"
    }

    # Sigma of each sampled figure
    set statistics [dict create]
    dict for {key pairs} $values {
        lassign $key corner kind figure sigma
        set seeds [lsort -integer [lmap pair $pairs {lindex $pair 0}]]
        if {[catch {statistics [lmap pair $pairs {lindex $pair 1}]} result]} {
            Fail "$corner $kind samples, $figure: $result"
        }
        dict set simulated $corner $sigma [dict get $result sigma]
        dict set statistics $sigma [dict merge $result [dict create corner $corner \
            figure $figure first [lindex $seeds 0] last [lindex $seeds end]]]
    }
    return [list $simulated $statistics]
}

# Judging

# Error and verdict of a figure
proc ::celdra::compare::judge {kind tolerance predicted simulated} {
    if {![::celdra::finite $predicted]} {
        Fail "prediction '$predicted' is not a number"
    }
    if {$simulated eq "not printed"} {
        return [dict create error "" verdict miss]
    }
    if {![::celdra::finite $simulated]} {
        Fail "simulated value '$simulated' is not a number"
    }
    switch -- $kind {
        abs {
            set error [expr {double($simulated) - $predicted}]
        }
        rel {
            if {$predicted == 0} {
                Fail "a prediction of 0 has no relative error"
            }
            set error [expr {100.0 * ($simulated - $predicted) / $predicted}]
        }
        ratio {
            if {$predicted <= 0 || $simulated <= 0} {
                Fail "$simulated against $predicted cannot be compared in dB"
            }
            set error [expr {20.0 * log10(double($simulated) / $predicted)}]
        }
        default {
            Fail "unknown kind $kind (known: abs, rel, ratio)"
        }
    }
    if {![::celdra::finite $tolerance] || $tolerance < 0} {
        Fail "tolerance '$tolerance' is not a number of at least 0"
    }

    # Allow a part in 1e9 over the tolerance, so that a difference that is
    # exactly the tolerance in decimal does not fail on binary rounding.
    set verdict [expr {abs($error) <= $tolerance * (1.0 + 1e-9) ? "ok" : "miss"}]
    return [dict create error $error verdict $verdict]
}

# Worst of {name error} pairs
# An empty error stands for a figure that was not printed, which is worst of all.
proc ::celdra::compare::worst {pairs} {
    set largest ""
    foreach {name value} $pairs {
        set size [expr {$value eq "" ? Inf : abs($value)}]
        if {$largest eq "" || $size > [lindex $largest 1]} {
            set largest [list $name $size]
        }
    }
    if {$largest eq ""} {
        Fail "no values to pick the worst of"
    }
    return [lindex $largest 0]
}

# Inputs

# Predictions of the compared figures
proc ::celdra::compare::predictions {file corners} {
    variable figures

    if {![file isfile $file] || ![file readable $file]} {
        Fail "$file: cannot read the predictions"
    }
    set lines [split [string trimright [Contents $file] \n] \n]
    if {![string match "#*" [lindex $lines 0]]} {
        Fail "$file:1: expected a comment line"
    }
    set header [split [lindex $lines 1] \t]
    if {[lrange $header 0 1] ne {figure unit} || [llength $header] < 3} {
        Fail "$file:2: expected the tab-separated header 'figure unit CORNER ...'"
    }
    set columns [lrange $header 2 end]
    if {[llength [lsort -unique $columns]] != [llength $columns]} {
        Fail "$file:2: a corner is given twice"
    }

    # Read the rows
    set rows [dict create]
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set fields [split $line \t]
        if {[llength $fields] != [llength $header]} {
            Fail "$file:$number: [llength $fields] fields under [llength $header] columns"
        }
        set figure [lindex $fields 0]
        if {[dict exists $rows $figure]} {
            Fail "$file:$number: $figure is given twice"
        }
        dict set rows $figure [list $number [lindex $fields 1] [lrange $fields 2 end]]
    }

    # Require the row of every figure and predicted mean, and every corner
    set wanted [dict create]
    dict for {figure entry} $figures {
        set row [expr {[dict exists $entry row] ? [dict get $entry row] : $figure}]
        dict set wanted $row [list $figure [dict get $entry unit]]
        if {[dict exists $entry mean]} {
            dict set wanted [dict get $entry mean] [list [dict get $entry mean] [dict get $entry unit]]
        }
    }
    set absent {}
    foreach row [dict keys $wanted] {
        if {![dict exists $rows $row]} {
            lappend absent $row
        }
    }
    if {[llength $absent]} {
        Fail "$file: no row for [join $absent {, }]"
    }
    set absent [lmap corner $corners {expr {$corner in $columns ? [continue] : $corner}}]
    if {[llength $absent]} {
        Fail "$file: no column for corner [join $absent {, }]"
    }

    # Read each row under the name of its figure
    set result [dict create]
    dict for {row target} $wanted {
        lassign $target figure expected
        lassign [dict get $rows $row] number unit values
        if {$unit ne $expected} {
            Fail "$file:$number: $row is in '$unit', expected '$expected'"
        }
        foreach corner $corners {
            set value [lindex $values [lsearch -exact $columns $corner]]
            if {![::celdra::finite $value]} {
                Fail "$file:$number: $row at $corner is '$value', which is not a number"
            }
            dict set result $figure $corner [expr {double($value)}]
        }
    }
    return $result
}

# Compare rows of the pending list
proc ::celdra::compare::pending {file} {
    variable prefix

    if {![file isfile $file] || ![file readable $file]} {
        Fail "$file: cannot read the pending list"
    }
    set listed [dict create]
    set number 0
    foreach line [split [Contents $file] \n] {
        incr number
        if {![string match $prefix:* $line]} {
            continue
        }
        if {![regexp "^($prefix:\[a-z0-9_\]+(?::\[a-z0-9_\]+)?)\\s+(\\S.*)\$" $line -> key reason]} {
            Fail "$file:$number: garbled row: [string trim $line]"
        }
        if {[dict exists $listed $key]} {
            Fail "$file:$number: $key is listed twice"
        }
        dict set listed $key [string trim $reason]
    }
    return $listed
}

# Figures and corners of the rows
proc ::celdra::compare::rows {listed known} {
    variable prefix
    variable figures
    dict for {key reason} $listed {
        lassign [split [string range $key [string length $prefix:] end] :] figure corner
        if {![dict exists $figures $figure]} {
            Fail "pending row $key names no compared figure (known: [join [dict keys $figures] {, }])"
        }
        if {$corner ne "" && $corner ni $known} {
            Fail "pending row $key names unknown corner $corner (known: [join $known {, }])"
        }
    }
}

# Pending rows applied to the points
# Leave a row of a corner outside the run unchecked, and a row of a whole
# figure too when the run leaves out one of the full corners, because its
# miss may lie there. A mismatch figure is judged at the first of the full
# corners alone, so its rows of other corners are never checked.
proc ::celdra::compare::excuse {points listed corners full} {
    variable prefix

    set used [dict create]
    set unlisted {}
    set result {}
    foreach point $points {
        if {[dict get $point verdict] eq "miss"} {
            set figure [dict get $point figure]
            set matched {}
            foreach key [list $prefix:$figure:[dict get $point corner] $prefix:$figure] {
                if {[dict exists $listed $key]} {
                    lappend matched $key
                    dict set used $key 1
                }
            }
            if {[llength $matched]} {
                dict set point verdict "listed miss"
                dict set point rows $matched
            } else {
                lappend unlisted $point
            }
        }
        lappend result $point
    }

    # Sort the unused rows
    set whole 1
    foreach corner $full {
        if {$corner ni $corners} {
            set whole 0
        }
    }
    set typical [lindex $full 0]
    set stale {}
    set unchecked {}
    dict for {key reason} $listed {
        if {[dict exists $used $key]} {
            continue
        }
        lassign [lrange [split $key :] 3 4] figure corner
        if {[Sampled $figure]} {
            set checked [expr {$typical in $corners && $corner in [list "" $typical]}]
        } else {
            set checked [expr {$corner eq "" ? $whole : $corner in $corners}]
        }
        if {$checked} {
            lappend stale $key
        } else {
            lappend unchecked $key
        }
    }
    return [list $result $unlisted $stale $unchecked]
}

# Report

# Verdicts and report
# statistics holds the samples of each mismatch figure, as gather returns them.
proc ::celdra::compare::conclude {simulated statistics predicted listed context out progress} {
    variable figures

    # Judge every point, the mismatch figures at the typical corner only
    set corners [dict keys $simulated]
    set typical [lindex [dict get $context full] 0]
    set points {}
    dict for {figure entry} $figures {
        foreach corner $corners {
            if {[Sampled $figure] && $corner ne $typical} {
                continue
            }
            if {[Sampled $figure] && ![dict exists $statistics $figure]} {
                Fail "no samples of $figure at $corner"
            }
            if {![dict exists $simulated $corner $figure]} {
                Fail "no simulated $figure at $corner"
            }
            set value [dict get $simulated $corner $figure]
            set expected [dict get $predicted $figure $corner]
            set judged [judge [dict get $entry kind] [dict get $entry tolerance] $expected $value]
            set point [dict merge [dict create figure $figure corner $corner \
                predicted $expected simulated $value] $judged]
            if {[dict exists $entry mean]} {
                dict set point mean [dict get $predicted [dict get $entry mean] $corner]
            }
            lappend points $point
        }
    }
    lassign [excuse $points $listed $corners [dict get $context full]] points unlisted stale unchecked

    # Write the report before failing
    write $out [report $context $points $statistics $listed $unlisted $stale $unchecked]
    Say $progress "wrote $out"
    set others [lsearch -all -inline -exact -not $corners $typical]
    if {[llength $others]} {
        Say $progress "[Series [SampledFigures]] are compared at $typical only, not at [join $others {, }]"
    }
    foreach point $points {
        if {[dict get $point verdict] eq "listed miss"} {
            Say $progress "listed miss: [Describe $point]"
        }
    }
    foreach key $unchecked {
        Say $progress "not checked in this run: $key"
    }

    set lines {}
    foreach point $unlisted {
        lappend lines "  miss: [Describe $point]"
    }
    foreach key $stale {
        lappend lines "  nothing misses under $key, remove its row"
    }
    if {[llength $lines]} {
        Fail "[Count [llength $unlisted] "unlisted miss" "unlisted misses"] and [Count [llength $stale] "stale pending row" "stale pending rows"], report in $out\n[join $lines \n]"
    }
    Say $progress "every judged figure is within its tolerance or listed"
    return $out
}

# Markdown report
proc ::celdra::compare::report {context points statistics listed unlisted stale unchecked} {
    variable figures
    variable groups

    dict with context {}
    set corners {}
    foreach point $points {
        if {[dict get $point corner] ni $corners} {
            lappend corners [dict get $point corner]
        }
    }
    set lines {}
    lappend lines "<!-- generated by celdra compare opamp1 from `$command` at $commit on $date with $ngspice -->"
    lappend lines "# opamp1 predictions against ngspice" ""
    lappend lines "The predictions of $predicted are compared here with ngspice runs of $netlist at [Series $corners]. Each run is a bench of the project with the corner's models, temperature and supply in front. The error is simulated minus predicted, in percent of the prediction where the tolerance is relative and as 20 log10 of simulated over predicted for the noise. The common-mode jumps of the rising and the falling step (cm_jump_mv and cm_jump_fall_mv) are signed, positive where the common mode rises, so a jump of the wrong sign misses. The figures named _fall are those of the falling step." ""

    # Add the summary
    set misses [llength [lsearch -all -exact [lmap point $points {dict get $point verdict}] miss]]
    set excused [llength [lsearch -all -exact [lmap point $points {dict get $point verdict}] "listed miss"]]
    if {$misses == 0 && $excused == 0 && [llength $stale] == 0} {
        lappend lines "Every judged figure is within its tolerance."
    } else {
        lappend lines "This run has [Count $misses "unlisted miss" "unlisted misses"], [Count $excused "miss" "misses"] listed in $pending and [Count [llength $stale] "stale row" "stale rows"] there."
    }

    # Add a table a group
    dict for {group title} $groups {
        lappend lines "" "## $title" ""
        lappend lines "| figure | corner | predicted | simulated | error | tolerance | verdict |"
        lappend lines "|---|---|---|---|---|---|---|"
        set worstLines {}
        dict for {figure entry} $figures {
            if {[dict get $entry group] ne $group} {
                continue
            }
            set pairs {}
            foreach point $points {
                if {[dict get $point figure] ne $figure} {
                    continue
                }
                lappend lines "| $figure ([dict get $entry unit]) | [dict get $point corner] | [Number [dict get $point predicted]] | [Simulated [dict get $point simulated]] | [ErrorText $entry [dict get $point error]] | [ToleranceText $entry] | [dict get $point verdict] |"
                lappend pairs [dict get $point corner] [dict get $point error]
            }
            set corner [worst $pairs]
            lappend worstLines "| $figure | $corner | [ErrorText $entry [dict get $pairs $corner]] |"
        }
        if {[llength $worstLines]} {
            lappend lines "" "| figure | worst corner | error |" "|---|---|---|" {*}$worstLines
        }
    }

    # Add the mismatch samples
    set typical [lindex $full 0]
    set names [SampledFigures]
    set judged [lmap point $points {expr {[Sampled [dict get $point figure]] ? $point : [continue]}}]
    lappend lines "" "## Mismatch at $typical" ""
    if {[llength $judged] == 0} {
        lappend lines "This run leaves out $typical, so [Series $names] are not compared."
    } else {
        lappend lines "Each simulated sigma is the sample standard deviation (n - 1) of one figure over its samples. Each sample is a run of its bench at $typical with the mismatch section of the MOS library and its own seed. The predicted mean is given where the tool predicts the figure itself (cm_error_mv for cm_static_mv), and it is not judged." ""
        lappend lines "| figure | sampled | predicted sigma | simulated sigma | samples | mean | predicted mean | seeds | error | tolerance | verdict |"
        lappend lines "|---|---|---|---|---|---|---|---|---|---|---|"
        foreach point $judged {
            set figure [dict get $point figure]
            set entry [dict get $figures $figure]
            set samples [dict get $statistics $figure]
            set mean [expr {[dict exists $point mean] ? [Number [dict get $point mean]] : "-"}]
            lappend lines "| $figure ([dict get $entry unit]) | [dict get $samples figure] | [Number [dict get $point predicted]] | [Number [dict get $point simulated]] | [dict get $samples count] | [Number [dict get $samples mean]] | $mean | [dict get $samples first] to [dict get $samples last] | [ErrorText $entry [dict get $point error]] | [ToleranceText $entry] | [dict get $point verdict] |"
        }
        set others [lsearch -all -inline -exact -not $corners $typical]
        if {[llength $others]} {
            lappend lines "" "[Series $names] are compared at $typical only. They are not compared at [Series $others]."
        }
    }

    # Add the pending rows
    set used {}
    foreach point $points {
        if {[dict exists $point rows]} {
            lappend used {*}[dict get $point rows]
        }
    }
    set used [lsort -unique $used]
    if {[llength $used]} {
        lappend lines "" "## Listed misses" "" "| pending row | reason |" "|---|---|"
        foreach key $used {
            lappend lines "| $key | [dict get $listed $key] |"
        }
    }
    if {[llength $unlisted]} {
        lappend lines "" "## Unlisted misses" ""
        foreach point $unlisted {
            lappend lines "- [Describe $point]"
        }
    }
    if {[llength $stale]} {
        lappend lines "" "## Stale pending rows" "" "Nothing misses under these rows, so they must be removed from $pending." ""
        foreach key $stale {
            lappend lines "- $key"
        }
    }
    if {[llength $unchecked]} {
        lappend lines "" "## Rows not checked" "" "These rows name a corner that this run leaves out." ""
        foreach key $unchecked {
            lappend lines "- $key"
        }
    }
    return "[join $lines \n]\n"
}

# Report through a temporary file
proc ::celdra::compare::write {path text} {
    if {[file isdirectory $path]} {
        Fail "$path: cannot write the report over a folder"
    }
    set temporary $path.tmp
    set created 0
    if {[catch {
        file mkdir [file dirname $path]
        set channel [open $temporary w]
        set created 1
        puts -nonewline $channel $text
        close $channel
        file rename -force $temporary $path
    } message]} {
        if {$created} {
            catch {close $channel}
            file delete -force $temporary
        }
        Fail "$path: cannot write the report ($message)"
    }
    return $path
}

# Commit of a work tree
proc ::celdra::compare::commit {folder} {
    if {[catch {exec git -C $folder rev-parse --short HEAD 2>@1} hash]
            || [catch {exec git -C $folder status --porcelain 2>@1} status]} {
        return "no git checkout"
    }
    if {[string trim $status] ne ""} {
        return "commit $hash with uncommitted changes"
    }
    return "commit $hash"
}

# The whole run

proc ::celdra::compare::run {args} {
    variable root
    variable figures
    variable samples
    variable sampled

    set options [::celdra::options [dict create \
        -netlist [file join $root designs opamp1 opamp1.spice] \
        -predicted [file join $root designs opamp1 predicted.tsv] \
        -limits [file join $root signoff opamp1.limits.toml] \
        -pending [file join $root signoff pending] \
        -out [file join $root reports opamp1_compare.md] \
        -work [file join $root build compare] \
        -jobs "" \
        -corners "" \
        -samples $samples \
        -command [concat celdra compare opamp1 $args] \
        -progress 1] $args]
    dict with options {}
    set progress ${-progress}

    # Choose the corners
    set known [::celdra::corners::read ${-limits}]
    set full [dict keys [::celdra::corners::specified ${-limits}]]
    set chosen [expr {${-corners} eq "" ? $full : ${-corners}}]
    if {[catch {llength $chosen}] || [llength $chosen] == 0} {
        Fail "no corners to run: ${-corners}"
    }
    set settings [dict create]
    foreach corner $chosen {
        if {![dict exists $known $corner]} {
            Fail "unknown corner $corner (known: [join [dict keys $known] {, }])"
        }
        if {[dict exists $settings $corner]} {
            Fail "corner $corner is given twice"
        }
        dict set settings $corner [dict get $known $corner]
    }
    set jobs [expr {${-jobs} eq "" ? [::celdra::spice::cores] : ${-jobs}}]
    if {![string is integer -strict ${-samples}] || ${-samples} < 2} {
        Fail "sample count '${-samples}' is not a whole number of at least 2"
    }

    # Sample the mismatch at the first corner of the limits file, when the run has it
    set typical [lindex $full 0]
    set sampling {}
    if {$typical in $chosen} {
        set sampling [dict create corner $typical count ${-samples}]
    }

    # Read the inputs before any run starts
    Say $progress "predictions from ${-predicted}"
    set predicted [predictions ${-predicted} $chosen]
    set listed [pending ${-pending}]
    rows $listed [dict keys $known]
    if {![file isfile ${-netlist}] || ![file readable ${-netlist}]} {
        Fail "${-netlist}: cannot read the netlist file"
    }

    # Simulate
    Say $progress "[llength $::celdra::compare::benches] benches at [join $chosen {, }] with $jobs jobs in ${-work}"
    if {[llength $sampling]} {
        Say $progress "${-samples} mismatch samples of each of [join [dict keys $sampled] { and }] at $typical, seeds 1 to ${-samples}"
    } else {
        Say $progress "no mismatch samples, because the run leaves out $typical"
    }
    set started [clock milliseconds]
    lassign [simulate ${-netlist} $settings ${-work} $jobs $progress $sampling] simulated statistics
    Say $progress [format "every run read in %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
    dict for {corner values} $simulated {
        set shown {}
        foreach figure [dict keys $figures] {
            if {[dict exists $values $figure]} {
                lappend shown "$figure [Simulated [dict get $values $figure]]"
            }
        }
        Say $progress "$corner: [join $shown {, }]"
    }
    dict for {figure entry} $statistics {
        set unit [dict get $figures $figure unit]
        Say $progress [format "%s %s: sigma %s %s, mean %s %s over %d samples" [dict get $entry corner] \
            [dict get $entry figure] [Number [dict get $entry sigma]] $unit [Number [dict get $entry mean]] $unit [dict get $entry count]]
    }

    set context [dict create \
        command ${-command} \
        commit [commit $root] \
        date [clock format [clock seconds] -gmt 1 -format "%Y-%m-%d %H:%M UTC"] \
        ngspice [::celdra::spice::version] \
        netlist [::celdra::relative ${-netlist}] \
        predicted [::celdra::relative ${-predicted}] \
        pending [::celdra::relative ${-pending}] \
        full $full]
    return [conclude $simulated $statistics $predicted $listed $context [file normalize ${-out}] $progress]
}

# Helpers


# Analysis line of the control block
proc ::celdra::compare::Analysis {file body start end kind} {
    set found {}
    for {set i $start} {$i < $end} {incr i} {
        if {[regexp -nocase "^\\s*$kind\\s" [lindex $body $i]]} {
            lappend found $i
        }
    }
    if {[llength $found] != 1} {
        Fail "$file: expected one '$kind' line in the control block, found [llength $found]"
    }
    return [lindex $found 0]
}

# wrdata lines of a response
proc ::celdra::compare::Written {bench} {
    set lines [list "set wr_singlescale" "set wr_vecnames"]
    if {$bench eq "ac"} {
        lappend lines "let out_re = real(v(outp)-v(outn))" "let out_im = imag(v(outp)-v(outn))"
        lappend lines "let stage1_re = real(v(xdut.y1)-v(xdut.y2))" "let stage1_im = imag(v(xdut.y1)-v(xdut.y2))"
        lappend lines "wrdata ac.dat out_re out_im stage1_re stage1_im"
    } elseif {$bench eq "loopgain"} {
        set loop "-(v(inp)-v(inn))/(v(gatep)-v(gaten))"
        lappend lines "let loop_re = real($loop)" "let loop_im = imag($loop)"
        lappend lines "wrdata loopgain.dat loop_re loop_im"
    } else {
        lappend lines "let loop = -v(xdut.vf)/v(xdut.vfg)" "let loop_re = real(loop)" "let loop_im = imag(loop)"
        lappend lines "wrdata $bench.dat loop_re loop_im"
    }
    return $lines
}

# Integrator network of the settle bench for the cmloop_int deck: CI from
# each output to the opposite input and CS from each input to AC ground, in
# place of its plate, whose source holds it during the step
proc ::celdra::compare::Integrating {} {
    variable benchFolder
    variable integrating
    variable sampling
    variable plates
    set file [file join $benchFolder settle.sp]
    lassign [::celdra::spice::benchBody $file] body start
    set circuit [lrange $body 0 [expr {$start - 1}]]
    set lines [list "* integrator network of the settle bench during the step, the sampling plates on AC ground"]
    set loads {}

    # Take CI as it is
    foreach name $integrating {
        set line [lindex $circuit [Single $file $circuit $name]]
        set tokens [regexp -all -inline {\S+} $line]
        if {[llength $tokens] != 4} {
            Fail "$file: expected '$name NODE NODE VALUE', found: $line"
        }
        set nodes [lsort [string tolower [lrange $tokens 1 2]]]
        if {$nodes ni {{inp outn} {inn outp}}} {
            Fail "$file: $name does not run from an output to the opposite input: $line"
        }
        lappend loads [list ci [lsearch -inline -regexp $nodes {^in[pn]$}]]
        lappend lines $line
    }

    # Take CS with its plate on ground
    set plateNodes [lmap name $plates {
        string tolower [lindex [regexp -all -inline {\S+} [lindex $circuit [Single $file $circuit $name]]] 1]
    }]
    foreach name $sampling {
        set line [lindex $circuit [Single $file $circuit $name]]
        set tokens [regexp -all -inline {\S+} $line]
        if {[llength $tokens] != 4} {
            Fail "$file: expected '$name NODE NODE VALUE', found: $line"
        }
        lassign [string tolower [lrange $tokens 1 2]] first second
        if {$first in {inp inn} && $second in $plateNodes} {
            set input $first
        } elseif {$second in {inp inn} && $first in $plateNodes} {
            set input $second
        } else {
            Fail "$file: $name does not run from an input to a sampling plate ([join $plates { or }]): $line"
        }
        lappend loads [list cs $input]
        lappend lines [join [list [lindex $tokens 0] $input 0 [lindex $tokens 3]] " "]
    }

    # Refuse a network that loads one input twice
    if {[lsort $loads] ne {{ci inn} {ci inp} {cs inn} {cs inp}}} {
        Fail "$file: [Series [concat $integrating $sampling]] do not put one CI and one CS on each input"
    }
    return [concat $lines {{}}]
}

# Resistors from the new node of each input source of the ac bench to its input
proc ::celdra::compare::Released {file circuit} {
    variable released
    variable releaseResistance
    set lines [list "* einp and einn reach the inputs through 1 GOhm, as the DC loop of the settle bench does"]
    foreach {source input node} $released {
        set line [lindex $circuit [Single $file $circuit $source]]
        if {[string tolower [lindex [regexp -all -inline {\S+} $line] 1]] ne $input} {
            Fail "$file: $source does not drive $input: $line"
        }

        # Refuse a node that exists, because the move would join the source to it.
        foreach other $circuit {
            if {![string match {\**} $other] && $node in [split [string tolower $other] " \t()"]} {
                Fail "$file: the bench already has a net $node: $other"
            }
        }
        lappend lines "r$node $node $input $releaseResistance"
    }
    return [concat $lines {{}}]
}

# Circuit with each input source of the ac bench moved to its new node
proc ::celdra::compare::Freed {file circuit} {
    variable released
    foreach {source input node} $released {
        set index [Single $file $circuit $source]
        regsub {^(\s*\S+\s+)\S+} [lindex $circuit $index] "\\1$node" moved
        lset circuit $index $moved
    }
    return $circuit
}

# Body of the settle bench with the waveforms of its two plate sources swapped,
# which reverses the step on both plates and leaves the operating point alone
proc ::celdra::compare::Reversed {file body start} {
    variable plates
    set circuit [lrange $body 0 [expr {$start - 1}]]
    set found {}
    foreach name $plates {
        set index [Single $file $circuit $name]
        if {![regexp {^(\S+\s+\S+\s+\S+)\s+(\S.*?)\s*$} [lindex $circuit $index] -> head wave]} {
            Fail "$file: expected '$name NODE NODE WAVEFORM', found: [lindex $circuit $index]"
        }
        lappend found $index $head $wave
    }
    lassign $found first firstHead firstWave second secondHead secondWave
    if {[string tolower $firstWave] eq [string tolower $secondWave]} {
        Fail "$file: [join $plates { and }] have one waveform, so swapping them reverses no step"
    }
    lset body $first "$firstHead $secondWave"
    lset body $second "$secondHead $firstWave"
    return $body
}

# Lines of a settle deck that print the input common mode at the output's peaks
proc ::celdra::compare::Follow {file body start end} {
    variable followLines
    variable followTail
    set lines [list "let cmi = (v(inp)+v(inn))/2"]
    foreach {head made} $followLines {
        set found {}
        for {set i $start} {$i < $end} {incr i} {
            if {[regexp "^\\s*[string map {" " "\\s+"} $head]\\s+(from=\\S+\\s+to=\\S+)\\s*\$" [lindex $body $i] -> window]} {
                lappend found $window
            }
        }
        if {[llength $found] != 1} {
            Fail "$file: expected one line '$head from=... to=...' in the control block, found [llength $found]"
        }
        lappend lines "$made [lindex $found 0]"
    }
    return [concat $lines $followTail]
}

# Line of the one element of a name
proc ::celdra::compare::Single {file lines name} {
    set found [lsearch -all -regexp -nocase $lines "^$name\\s"]
    if {[llength $found] != 1} {
        Fail "$file: expected one line '$name ...', found [llength $found]"
    }
    return [lindex $found 0]
}

# Slope lines of the slew bench
# On the rising step outp rises and outn falls, because the step raises inp
# and turns Min1 off. On the falling step outn rises and outp falls.
proc ::celdra::compare::Slew {setting {step rise}} {
    variable slewLevels
    if {![dict exists $setting vdd]} {
        Fail "setting has no vdd"
    }
    set vdd [dict get $setting vdd]
    if {![::celdra::finite $vdd] || $vdd <= 0} {
        Fail "vdd '$vdd' is not a positive number"
    }
    lassign $slewLevels near far
    set span [format %.6g [expr {$far - $near}]]
    switch -- $step {
        rise { set edges {outp rise 1 outn fall -1}; set prefix slew }
        fall { set edges {outn rise 1 outp fall -1}; set prefix slew_fall }
        default { Fail "unknown step $step (known: rise, fall)" }
    }
    set lines {}
    foreach {output edge sign} $edges {
        set from [format %.6g [expr {$vdd / 2.0 + $sign * $near}]]
        set to [format %.6g [expr {$vdd / 2.0 + $sign * $far}]]
        set name ${prefix}_${output}_v_us
        lappend lines "meas tran ${edge}_$output trig v($output) val=$from $edge=1 targ v($output) val=$to $edge=1"
        lappend lines "let $name = $span/${edge}_$output/1e6"
        lappend lines "echo \"$name = \$&$name\""
    }
    return $lines
}

# Run progress by corner and bench
proc ::celdra::compare::Progress {line} {
    variable Runs
    variable Started
    variable Times
    set event [lindex [split $line " "] 0]
    set rest [string range $line [string length "$event "] end]
    set folder ""
    foreach candidate [dict keys $Runs] {
        if {$rest eq $candidate || [string first "$candidate: " $rest] == 0} {
            set folder $candidate
            set rest [string range $rest [string length $candidate] end]
        }
    }
    if {$folder eq "" || $event ni {started finished failed}} {
        Say 1 $line
        return
    }
    set name [Label {*}[dict get $Runs $folder]]
    set now [clock milliseconds]
    if {$event eq "started"} {
        dict set Started $folder $now
        Say 1 "started $name"
        return
    }
    set seconds [expr {($now - [dict get $Started $folder]) / 1000.0}]
    dict set Times $folder $seconds
    Say 1 [format "%s %s in %.1f s%s" $event $name $seconds $rest]
}

# Name of a run in messages
proc ::celdra::compare::Label {corner bench {seed ""}} {
    if {$seed eq ""} {
        return "$corner $bench"
    }
    return "$corner $bench seed $seed"
}

# Run times of each bench
proc ::celdra::compare::Durations {} {
    variable Runs
    variable Times
    variable benches
    variable sampled
    set kinds [dict create]
    dict for {folder seconds} $Times {
        dict lappend kinds [lindex [dict get $Runs $folder] 1] $seconds
    }
    foreach bench [concat $benches [dict keys $sampled]] {
        if {![dict exists $kinds $bench]} {
            continue
        }
        set list [lsort -real [dict get $kinds $bench]]
        if {[dict exists $sampled $bench]} {
            set total [::tcl::mathop::+ {*}$list]
            Say 1 [format "%d %s samples took %.1f to %.1f s, %.1f s in all" [llength $list] $bench \
                [lindex $list 0] [lindex $list end] $total]
            continue
        }
        Say 1 [format "%s runs took %.1f to %.1f s" $bench [lindex $list 0] [lindex $list end]]
    }
}

# Whether a figure comes from the mismatch samples
proc ::celdra::compare::Sampled {figure} {
    variable figures
    expr {[dict exists $figures $figure] && [dict get $figures $figure group] eq "mismatch"}
}

# Figures of the mismatch samples
proc ::celdra::compare::SampledFigures {} {
    variable sampled
    set names {}
    dict for {kind entry} $sampled {
        foreach {figure sigma} [dict get $entry figures] {
            lappend names $sigma
        }
    }
    return $names
}

# Point in one line
proc ::celdra::compare::Describe {point} {
    variable figures
    set entry [dict get $figures [dict get $point figure]]
    set unit [dict get $entry unit]
    set simulated [dict get $point simulated]
    if {$simulated eq "not printed"} {
        set text "not printed"
    } else {
        set text "[Number $simulated] $unit"
    }
    format "%s at %s: %s simulated against %s %s predicted (error %s, tolerance %s)" \
        [dict get $point figure] [dict get $point corner] $text [Number [dict get $point predicted]] \
        $unit [ErrorText $entry [dict get $point error]] [ToleranceText $entry]
}

proc ::celdra::compare::ErrorText {entry error} {
    if {$error eq ""} {
        return "-"
    }
    switch -- [dict get $entry kind] {
        rel { return [format "%+.1f %%" $error] }
        ratio { return [format "%+.2f dB" $error] }
        default { return [format "%+.2f %s" $error [dict get $entry unit]] }
    }
}

proc ::celdra::compare::ToleranceText {entry} {
    switch -- [dict get $entry kind] {
        rel { return "[dict get $entry tolerance] %" }
        ratio { return "[dict get $entry tolerance] dB" }
        default { return "[dict get $entry tolerance] [dict get $entry unit]" }
    }
}

proc ::celdra::compare::Simulated {value} {
    if {$value eq "not printed"} {
        return $value
    }
    return [Number $value]
}

proc ::celdra::compare::Number {value} {
    return [format %.4g $value]
}

# A count with its noun
proc ::celdra::compare::Count {count one many} {
    return "$count [expr {$count == 1 ? $one : $many}]"
}

# Names as words
proc ::celdra::compare::Series {names} {
    if {[llength $names] < 2} {
        return [join $names]
    }
    return "[join [lrange $names 0 end-1] {, }] and [lindex $names end]"
}


proc ::celdra::compare::Contents {file} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

proc ::celdra::compare::Say {progress line} {
    if {$progress} {
        puts "compare: $line"
        flush stdout
    }
}

proc ::celdra::compare::Fail {message} {
    return -code error -level 2 -errorcode {CELDRA COMPARE} $message
}
