# Celdra sizing of opamp1

package provide celdra 0.1

namespace eval ::celdra::size {

    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Devices of the cell by section: name, model, nets, group, current
    # The current names a current of the intent, or a derived one (half, cm).
    variable topology {
        "bias reference and PMOS mirrors" {
            XMref    sg13_lv_pmos {ibias ibias vdd vdd} pmirror ibias
            XMtail   sg13_lv_pmos {tail ibias vdd vdd}  pmirror tail
            XMsrc1   sg13_lv_pmos {g1 ibias vdd vdd}    pmirror src
            XMsrc2   sg13_lv_pmos {g2 ibias vdd vdd}    pmirror src
            XMpn     sg13_lv_pmos {nref ibias vdd vdd}  pmirror unit
            XMpstkn  sg13_lv_pmos {vabn ibias vdd vdd}  pmirror unit
            XMpbcn   sg13_lv_pmos {vcn ibias vdd vdd}   pmirror unit
            XMpcmr   sg13_lv_pmos {vb ibias vdd vdd}    pmirror unit
        }
        "NMOS reference branch and mirrors" {
            XMrefn   sg13_lv_nmos {nref nref vss vss}   nmirror unit
            XMsink1  sg13_lv_nmos {f1 nref vss vss}     nmirror sink
            XMsink2  sg13_lv_nmos {f2 nref vss vss}     nmirror sink
            XMnstkp  sg13_lv_nmos {vabp nref vss vss}   nmirror unit
            XMnbcp   sg13_lv_nmos {vcp nref vss vss}    nmirror unit
        }
        "cascode gate biases" {
            XMbcn1   sg13_lv_nmos {vcn vcn nbcn vss}    bcn1 unit
            XMbcn2   sg13_lv_nmos {nbcn nbcn vss vss}   bcn2 unit
            XMbcp1   sg13_lv_pmos {vcp vcp nbcp vdd}    bcp1 unit
            XMbcp2   sg13_lv_pmos {nbcp nbcp vdd vdd}   bcp2 unit
        }
        "class-AB diode stacks" {
            XMstkn1  sg13_lv_nmos {vabn vabn nstkn vss}   stkn1 unit
            XMstkn2  sg13_lv_nmos {nstkn nstkn vss vss}   stkn2 unit
            XMstkp1  sg13_lv_pmos {nstkp nstkp vdd vdd}   stkp1 unit
            XMstkp2  sg13_lv_pmos {vabp vabp nstkp nstkp} stkp2 unit
        }
        "input pair and tail" {
            XMtailcm sg13_lv_pmos {tail pcm vdd vdd}    cmd tailcm
            XMin1    sg13_lv_pmos {f1 inp tail tail}    input half
            XMin2    sg13_lv_pmos {f2 inn tail tail}    input half
        }
        "folded-cascode summing stage" {
            XMcn1    sg13_lv_nmos {y1 vcn f1 vss}       ncascode src
            XMcn2    sg13_lv_nmos {y2 vcn f2 vss}       ncascode src
            XMcp1    sg13_lv_pmos {x1 vcp g1 vdd}       pcascode src
            XMcp2    sg13_lv_pmos {x2 vcp g2 vdd}       pcascode src
        }
        "floating class-AB control" {
            XMabn1   sg13_lv_nmos {x1 vabn y1 vss}      abn abn
            XMabn2   sg13_lv_nmos {x2 vabn y2 vss}      abn abn
            XMabp1   sg13_lv_pmos {y1 vabp x1 x1}       abp abp
            XMabp2   sg13_lv_pmos {y2 vabp x2 x2}       abp abp
        }
        "push-pull output stage" {
            XMoutp1  sg13_lv_pmos {outp x1 vdd vdd}     outp iq
            XMoutp2  sg13_lv_pmos {outn x2 vdd vdd}     outp iq
            XMoutn1  sg13_lv_nmos {outp y1 vss vss}     outn iq
            XMoutn2  sg13_lv_nmos {outn y2 vss vss}     outn iq
        }
        "split Miller compensation with nulling resistors" {
            XCcx1    cap_cmim {cx1 outp}         cc -
            XCcy1    cap_cmim {cy1 outp}         cc -
            XCcx2    cap_cmim {cx2 outn}         cc -
            XCcy2    cap_cmim {cy2 outn}         cc -
            XRzx1a   rppd {cx1 rx1a vss}         rz -
            XRzx1b   rppd {rx1a rx1b vss}        rz -
            XRzx1c   rppd {rx1b rx1c vss}        rz -
            XRzx1d   rppd {rx1c x1 vss}          rz -
            XRzy1a   rppd {cy1 ry1a vss}         rz -
            XRzy1b   rppd {ry1a ry1b vss}        rz -
            XRzy1c   rppd {ry1b ry1c vss}        rz -
            XRzy1d   rppd {ry1c y1 vss}          rz -
            XRzx2a   rppd {cx2 rx2a vss}         rz -
            XRzx2b   rppd {rx2a rx2b vss}        rz -
            XRzx2c   rppd {rx2b rx2c vss}        rz -
            XRzx2d   rppd {rx2c x2 vss}          rz -
            XRzy2a   rppd {cy2 ry2a vss}         rz -
            XRzy2b   rppd {ry2a ry2b vss}        rz -
            XRzy2c   rppd {ry2b ry2c vss}        rz -
            XRzy2d   rppd {ry2c y2 vss}          rz -
        }
        "CMFB control, mirror and replica" {
            XMcm     sg13_lv_nmos {pcm vf vss vss}      cm unit
            XMcmd    sg13_lv_pmos {pcm pcm vdd vdd}     cmd unit
            XMcmr    sg13_lv_nmos {vb vb vss vss}       cm unit
        }
        "CMFB capacitors" {
            XCfix1   cap_cmim {vf outp}          cfix -
            XCfix2   cap_cmim {vf outn}          cfix -
            XCsw1    cap_cmim {swt1 swb1}        csw -
            XCsw2    cap_cmim {swt2 swb2}        csw -
            XCvf1    cap_cmim {vf vss}           cvf -
            XCvf2    cap_cmim {vf vss}           cvf -
        }
        "clock inverters" {
            XMi1n    sg13_lv_nmos {phi1b phi1 vss vss}  inverter_n -
            XMi1p    sg13_lv_pmos {phi1b phi1 vdd vdd}  inverter_p -
            XMi2n    sg13_lv_nmos {phi2b phi2 vss vss}  inverter_n -
            XMi2p    sg13_lv_pmos {phi2b phi2 vdd vdd}  inverter_p -
        }
        "CMFB switches: transmission gates at the output and vcm plates, NMOS at the vb and vf plates" {
            XMs1an   sg13_lv_nmos {swb1 phi1 vcm vss}   switch_n -
            XMs1ap   sg13_lv_pmos {swb1 phi1b vcm vdd}  switch_p -
            XMs2an   sg13_lv_nmos {swb1 phi2 outp vss}  switch_n -
            XMs2ap   sg13_lv_pmos {swb1 phi2b outp vdd} switch_p -
            XMs1bn   sg13_lv_nmos {swt1 phi1 vb vss}    switch_n -
            XMs2bn   sg13_lv_nmos {swt1 phi2 vf vss}    switch_n -
            XMs3an   sg13_lv_nmos {swb2 phi1 vcm vss}   switch_n -
            XMs3ap   sg13_lv_pmos {swb2 phi1b vcm vdd}  switch_p -
            XMs4an   sg13_lv_nmos {swb2 phi2 outn vss}  switch_n -
            XMs4ap   sg13_lv_pmos {swb2 phi2b outn vdd} switch_p -
            XMs3bn   sg13_lv_nmos {swt2 phi1 vb vss}    switch_n -
            XMs4bn   sg13_lv_nmos {swt2 phi2 vf vss}    switch_n -
        }
    }

    variable ports {vdd vss inp inn outp outn vcm ibias phi1 phi2}

    # Device groups of the intent: model and how each is sized
    # gmid: from gm/ID, L and current; loop: W from the translinear loop at its L;
    # fixed: W and L given; cap and res: a value. An optional group's devices
    # are left out of the cell when the intent does not give it.
    variable groups {
        pmirror    {model sg13_lv_pmos kind unit}
        nmirror    {model sg13_lv_nmos kind unit}
        bcn1       {model sg13_lv_nmos kind gmid}
        bcn2       {model sg13_lv_nmos kind gmid}
        bcp1       {model sg13_lv_pmos kind gmid}
        bcp2       {model sg13_lv_pmos kind gmid}
        stkn1      {model sg13_lv_nmos kind gmid}
        stkn2      {model sg13_lv_nmos kind loop}
        stkp1      {model sg13_lv_pmos kind loop}
        stkp2      {model sg13_lv_pmos kind gmid}
        cmd        {model sg13_lv_pmos kind unit}
        cm         {model sg13_lv_nmos kind gmid}
        input      {model sg13_lv_pmos kind gmid}
        ncascode   {model sg13_lv_nmos kind gmid}
        pcascode   {model sg13_lv_pmos kind gmid}
        abn        {model sg13_lv_nmos kind gmid}
        abp        {model sg13_lv_pmos kind gmid}
        outn       {model sg13_lv_nmos kind gmid}
        outp       {model sg13_lv_pmos kind gmid}
        inverter_n {model sg13_lv_nmos kind fixed}
        inverter_p {model sg13_lv_pmos kind fixed}
        switch_n   {model sg13_lv_nmos kind fixed}
        switch_p   {model sg13_lv_pmos kind fixed}
        cc         {model cap_cmim kind cap}
        cfix       {model cap_cmim kind cap}
        csw        {model cap_cmim kind cap}
        cvf        {model cap_cmim kind cap optional 1}
        rz         {model rppd kind res}
    }

    # Currents of the intent
    variable currents {ibias unit tail tailcm src sink iq}

    # Headroom rules in V
    variable margin_v 0.05
    variable swing_v 0.15
    variable cmBand_v 0.05

    # Design target of the static common-mode error vf - vb at three sigma, in V
    variable cmTarget_v 0.035

    # Rows of the headroom table that name a device
    variable rows {
        XMtail   "tail VSD"
        XMtailcm "tail VSD"
        XMsink1  "F, the sink's VDS"
        XMsink2  "F, the sink's VDS"
        XMcn1    "Y - F, the NMOS cascode's VDS"
        XMcn2    "Y - F, the NMOS cascode's VDS"
        XMabn1   "X - Y, the VDS of Mabn and Mabp"
        XMabn2   "X - Y, the VDS of Mabn and Mabp"
        XMabp1   "X - Y, the VDS of Mabn and Mabp"
        XMabp2   "X - Y, the VDS of Mabn and Mabp"
        XMnstkp  "PMOS stack sink VDS"
        XMpstkn  "NMOS stack source VSD"
    }

    # MIM capacitance per area and per perimeter, and rppd, at the typical corner
    variable capArea 1.5e-3
    variable capPerimeter 40e-12
    variable sheet 260.0
    variable resWidthBias 0.012e-6
    variable resContact 35e-6
    variable resSegments 4

    # Drawing grid in m, and the kit's narrowest finger
    variable grid 5e-9
    variable narrowGrid 10e-9
    variable narrow 500e-9
    variable finger_min 0.15e-6

    # Perturbations for the mismatch sensitivities
    variable deltaVt 1e-3
    variable deltaBeta 0.01

    # Starting Cc and Rz of the compensation rules
    variable placeholders {cc 500e-15 rz 50e3}

    # State of one solve
    variable sizes
    variable table
    variable perturb [dict create]
    variable folder ""
}

# Reading the intent

# Read the design intent in a safe interpreter.
# Returns a dict: groups NAME -> {gmid l fingers m w}, currents, split, input_cm, values.
proc ::celdra::size::intent {file} {
    variable groups
    variable currents
    variable Recorded

    if {![file isfile $file] || ![file readable $file]} {
        Fail "$file: cannot read the design intent"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel

    set Recorded [dict create groups {} currents {} values {}]
    set interp [interp create -safe]
    foreach command {group current split input_cm capacitor resistor} {
        interp alias $interp $command {} ::celdra::size::Record $command
    }
    # Evaluate through eval, because only then does the error trace give the line
    set code [catch {interp eval $interp [list eval $text]} message options]
    interp delete $interp
    if {$code} {
        set line ""
        regexp {body line (\d+)\)} [dict get $options -errorinfo] -> line
        Fail "$file[expr {$line ne "" ? ":$line" : ""}]: $message"
    }

    # Check that nothing is missing
    set missing {}
    dict for {name entry} $groups {
        if {![dict exists $Recorded groups $name] && ![dict exists $Recorded values $name]
                && ![dict exists $entry optional]} {
            lappend missing $name
        }
    }
    foreach name $currents {
        if {![dict exists $Recorded currents $name]} {
            lappend missing "current $name"
        }
    }
    foreach name {split input_cm} {
        if {![dict exists $Recorded $name]} {
            lappend missing $name
        }
    }
    if {[llength $missing]} {
        Fail "$file: the intent gives no [join $missing {, }]"
    }
    return $Recorded
}

# Record one command of the intent file
proc ::celdra::size::Record {command args} {
    variable groups
    variable currents
    variable Recorded

    switch -- $command {
        group {
            set name [lindex $args 0]
            if {![dict exists $groups $name]} {
                error "unknown device group $name (known: [join [dict keys $groups] {, }])"
            }
            set kind [dict get $groups $name kind]
            if {$kind in {cap res}} {
                error "$name is a [expr {$kind eq "cap" ? "capacitor" : "resistor"}], not a device group"
            }
            if {[dict exists $Recorded groups $name]} {
                error "group $name is given twice"
            }
            set allowed [dict get {
                unit  {-gmid -l -long}
                gmid  {-gmid -l -fingers -m}
                loop  {-l -fingers}
                fixed {-w -l}
            } $kind]
            set options [lrange $args 1 end]
            if {[llength $options] % 2} {
                error "group $name: options come in pairs"
            }
            set entry [dict create fingers 1 m 1 long {}]
            foreach {option value} $options {
                if {$option ni $allowed} {
                    error "group $name takes [join $allowed {, }], not $option"
                }
                if {$option eq "-long"} {
                    dict set entry long [Long $name $value]
                    continue
                }
                dict set entry [string range $option 1 end] [Value $value "group $name $option"]
            }
            foreach option $allowed {
                set key [string range $option 1 end]
                if {$key ni {fingers m long} && ![dict exists $entry $key]} {
                    error "group $name has no $option"
                }
            }
            foreach key {fingers m} {
                set count [dict get $entry $key]
                if {$count != round($count) || $count < 1} {
                    error "group $name: -$key $count is not a whole number of at least 1"
                }
                dict set entry $key [expr {int(round($count))}]
            }
            dict set Recorded groups $name $entry
        }
        current {
            if {[llength $args] != 2} {
                error "usage: current NAME VALUE"
            }
            lassign $args name value
            if {$name ni $currents} {
                error "unknown current $name (known: [join $currents {, }])"
            }
            dict set Recorded currents $name [Value $value "current $name"]
        }
        split - input_cm {
            if {[llength $args] != 1} {
                error "usage: $command VALUE"
            }
            set value [Value [lindex $args 0] $command]
            if {$command eq "split" && $value >= 1} {
                error "split $value is not a share between 0 and 1"
            }
            dict set Recorded $command $value
        }
        capacitor - resistor {
            set kind [expr {$command eq "capacitor" ? "cap" : "res"}]
            if {[llength $args] < 2} {
                error "usage: $command NAME VALUE ?-w WIDTH?, or a rule for cc and rz"
            }
            set name [lindex $args 0]
            if {![dict exists $groups $name] || [dict get $groups $name kind] ne $kind} {
                set known [lmap {key entry} $groups {expr {[dict get $entry kind] eq $kind ? $key : [continue]}}]
                error "unknown $command $name (known: [join $known {, }])"
            }

            # Take a value, or a rule that the compensation step sizes
            set rules [dict get {cc {-gbw -corner} rz {-zero}} [expr {$name in {cc rz} ? $name : "cc"}]]
            set options [lrange $args 1 end]
            set entry [dict create]
            if {![string match -* [lindex $options 0]]} {
                dict set entry value [Value [lindex $options 0] "$command $name"]
                set options [lrange $options 1 end]
            } elseif {$name ni {cc rz}} {
                error "$command $name takes a value, not a rule"
            }
            if {[llength $options] % 2} {
                error "$command $name: options come in pairs"
            }
            foreach {option setting} $options {
                if {$kind eq "res" && $option eq "-w"} {
                    dict set entry w [Value $setting "$command $name -w"]
                } elseif {$name in {cc rz} && $option in $rules} {
                    if {$option eq "-corner"} {
                        dict set entry corner $setting
                    } else {
                        dict set entry [string range $option 1 end] [Value $setting "$command $name $option"]
                    }
                } else {
                    error "$command $name takes no option $option"
                }
            }
            if {$kind eq "res" && ![dict exists $entry w]} {
                error "resistor $name has no -w"
            }
            set ruled [expr {[dict exists $entry gbw] || [dict exists $entry zero]}]
            if {$ruled && [dict exists $entry value]} {
                error "$command $name has both a value and a rule"
            }
            if {!$ruled && ![dict exists $entry value]} {
                error "$command $name has no value"
            }
            if {[dict exists $entry gbw] != [dict exists $entry corner]} {
                error "capacitor cc needs -gbw and -corner together"
            }
            dict set Recorded values $name $entry
        }
    }
    return
}

# Devices of a mirror family drawn long: DEVICE FACTOR pairs, each device of
# the family at FACTOR times the unit's L with FACTOR times its fingers, which
# keeps the unit's W/L and current density and grows the area FACTOR squared
proc ::celdra::size::Long {group value} {
    variable topology
    if {[catch {llength $value} count] || $count % 2} {
        error "group $group -long: '$value' is not a list of device and factor pairs"
    }
    set members {}
    foreach {section entries} $topology {
        foreach {name model nets family current} $entries {
            if {$family eq $group} {
                lappend members $name
            }
        }
    }
    set long [dict create]
    foreach {device factor} $value {
        if {$device ni $members} {
            error "group $group -long: $device is no device of the family (devices: [join $members {, }])"
        }
        if {[dict exists $long $device]} {
            error "group $group -long: $device is given twice"
        }
        if {![string is integer -strict $factor] || $factor < 2} {
            error "group $group -long: factor '$factor' of $device is not a whole number of at least 2"
        }
        dict set long $device $factor
    }
    return $long
}

# A positive number, with an optional SPICE scale suffix
proc ::celdra::size::Value {text what} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(f|p|n|u|m|k|meg)?$} $text -> number suffix]} {
        error "$what: '$text' is not a number"
    }
    set value [expr {double($number)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    if {$value <= 0} {
        error "$what: $text is not positive"
    }
    return $value
}

# Device currents of the intent
proc ::celdra::size::Currents {intent} {
    set currents [dict get $intent currents]
    set src [dict get $currents src]
    set split [dict get $intent split]
    dict set currents half [expr {([dict get $currents tail] + [dict get $currents tailcm]) / 2.0}]
    dict set currents abn [expr {$src * $split}]
    dict set currents abp [expr {$src * (1.0 - $split)}]
    return $currents
}

# Sizing

# Size every device at the typical corner.
# Returns a dict name -> {model nets group w l ng m} (w in m, per instance).
proc ::celdra::size::devices {intent corners} {
    variable Intent
    set Intent $intent

    # Start from a rough state, then size again at the solved operating points
    set state [dict create]
    set typical [lindex [dict keys $corners] 0]
    set setting [dict get $corners $typical]
    for {set round 0} {$round < 4} {incr round} {
        set sized [Sized $intent $state [::celdra::corners::tableCorner $corners $typical]]
        set state [solve $sized $corners $typical [dict get $setting vdd]]
    }
    return $sized
}

# One sizing pass from the operating points of a state (empty: a first guess)
proc ::celdra::size::Sized {intent state typical} {
    variable topology
    variable groups
    variable table
    variable folder

    set table $typical
    set currents [Currents $intent]
    set specs [dict get $intent groups]
    set sized [dict create]

    # Find the unit finger of each mirror family and its gate voltage at its reference device
    set units [dict create]
    set gates [dict create]
    foreach {family reference} {pmirror XMref nmirror XMrefn cmd XMcmd} {
        set spec [dict get $specs $family]
        set model [dict get $groups $family model]
        lassign [Bias $state $reference] vds vsb
        set w [Width $family $model [dict get $spec l] $vds $vsb [dict get $spec gmid] [dict get $currents unit]]
        dict set units $family [RoundWidth $family $w]
        if {[catch {::celdra::tables::lookup $model $table [dict get $spec l] [Clamp $vds 0.05 1.32] [Clamp $vsb 0 0.6] \
                gm_id [dict get $spec gmid] vgs $folder [dict get $units $family]} vgs]} {
            Fail "group $family: $vgs"
        }
        dict set gates $family $vgs
    }

    set widths [dict create]
    set references {cm XMcmr}
    foreach {section entries} $topology {
        foreach {name model nets group current} $entries {
            if {[Absent $intent $group]} {
                continue
            }
            set kind [dict get $groups $group kind]
            set entry [dict create model $model nets $nets group $group]
            switch -- $kind {
                unit {
                    set spec [dict get $specs $group]
                    set amount [dict get $currents $current]
                    set count [expr {$amount / [dict get $currents unit]}]
                    if {abs($count - round($count)) > 1e-6} {
                        Fail "$name carries [Micro $amount] uA, which is no whole number of [Micro [dict get $currents unit]] uA units"
                    }
                    set factor [expr {[dict exists $spec long $name] ? [dict get $spec long $name] : 1}]
                    set ng [expr {int(round($count)) * $factor}]
                    set finger [dict get $units $group]
                    if {$factor > 1} {
                        # Widen a long device's fingers so that it carries its units at the unit's gate
                        # voltage, because a longer channel alone changes the current at one W/L.
                        lassign [Bias $state $name] vds vsb
                        set finger [RoundWidth $group [LongFinger $group $model [expr {$factor * [dict get $spec l]}] \
                            $vds $vsb [dict get $gates $group] $amount $ng $finger]]
                    }
                    dict set entry w [expr {$ng * $finger}]
                    dict set entry l [expr {$factor * [dict get $spec l]}]
                    dict set entry ng $ng
                    dict set entry m 1
                }
                gmid {
                    # Size matched devices alike, at the operating point of the group's reference
                    set spec [dict get $specs $group]
                    if {![dict exists $widths $group]} {
                        set reference [expr {[dict exists $references $group] ? [dict get $references $group] : $name}]
                        lassign [Bias $state $reference] vds vsb
                        dict set widths $group [Width $group $model [dict get $spec l] $vds $vsb [dict get $spec gmid] \
                            [dict get $currents $current] [expr {[dict get $spec fingers] * [dict get $spec m]}]]
                    }
                    set total [dict get $widths $group]
                    set ng [dict get $spec fingers]
                    set m [dict get $spec m]
                    set finger [RoundWidth $group [expr {$total / ($ng * $m)}]]
                    dict set entry w [expr {$ng * $finger}]
                    dict set entry l [dict get $spec l]
                    dict set entry ng $ng
                    dict set entry m $m
                }
                loop {
                    set spec [dict get $specs $group]
                    set w [LoopWidth $intent $currents $state $name $spec $sized]
                    set ng [dict get $spec fingers]
                    set finger [RoundWidth $group [expr {$w / $ng}]]
                    dict set entry w [expr {$ng * $finger}]
                    dict set entry l [dict get $spec l]
                    dict set entry ng $ng
                    dict set entry m 1
                }
                fixed {
                    set spec [dict get $specs $group]
                    dict set entry w [RoundWidth $group [dict get $spec w]]
                    dict set entry l [dict get $spec l]
                    dict set entry ng 1
                    dict set entry m 1
                }
                cap {
                    # Cc is split into the branches to X and to Y, and the divider on vf into
                    # one half for each side of the axis; a rule takes the value of Cc later
                    set value [Placeholder $intent $group]
                    set side [CapSide [expr {$group in {cc cvf} ? $value / 2.0 : $value}]]
                    dict set entry w $side
                    dict set entry l $side
                    dict set entry m 1
                }
                res {
                    set w [dict get $intent values $group w]
                    dict set entry w $w
                    dict set entry l [ResLength [Placeholder $intent $group] $w]
                    dict set entry b 0
                    dict set entry m 1
                }
            }
            dict set sized $name $entry
        }
    }
    return $sized
}

# Whether an optional group is left out of the cell by the intent
proc ::celdra::size::Absent {intent group} {
    variable groups
    return [expr {[dict exists $groups $group optional]
        && ![dict exists $intent groups $group] && ![dict exists $intent values $group]}]
}

# Value of a capacitor or resistor, or a start for one that a rule sizes
proc ::celdra::size::Placeholder {intent group} {
    variable placeholders
    set entry [dict get $intent values $group]
    if {[dict exists $entry value]} {
        return [dict get $entry value]
    }
    return [dict get $placeholders $group]
}

# VDS and VSB of a device in a solved state, or a first guess
proc ::celdra::size::Bias {state name} {
    if {[dict size $state] == 0} {
        return {0.6 0.0}
    }
    set op [dict get $state op $name]
    return [list [dict get $op vds] [dict get $op vsb]]
}

# Width that carries a current at a gm/ID
# The current density depends on the finger width, so the width is found by iteration.
proc ::celdra::size::Width {group model l vds vsb gmid current {fingers 1}} {
    variable table
    variable folder
    CheckLength $group $l
    set finger 2e-6
    for {set i 0} {$i < 6} {incr i} {
        if {[catch {::celdra::tables::lookup $model $table $l [Clamp $vds 0.05 1.32] [Clamp $vsb 0 0.6] gm_id $gmid id_w $folder $finger} density]} {
            Fail "group $group: $density"
        }
        set total [expr {$current / $density}]
        set finger [expr {max($total / $fingers, 0.15e-6)}]
    }
    return $total
}

# Finger width of a long mirror device that carries a current at a gate voltage
proc ::celdra::size::LongFinger {group model l vds vsb vgs current fingers finger} {
    variable table
    variable folder
    CheckLength $group $l
    for {set i 0} {$i < 6} {incr i} {
        if {[catch {::celdra::tables::lookup $model $table $l [Clamp $vds 0.05 1.32] [Clamp $vsb 0 0.6] vgs [Clamp $vgs 0 1.325] id_w $folder $finger} density]} {
            Fail "group $group: $density"
        }
        set finger [expr {max($current / $density / $fingers, 0.15e-6)}]
    }
    return $finger
}

# Width of the stack device that closes a translinear loop at the intended Iq
# The NMOS loop is Vgs(Moutn) + Vgs(Mabn) = Vgs(Mstkn1) + Vgs(Mstkn2), the PMOS
# loop Vsg(Moutp) + Vsg(Mabp) = Vsg(Mstkp1) + Vsg(Mstkp2), each at the intended
# currents and gm/ID at the typical corner.
proc ::celdra::size::LoopWidth {intent currents state name spec sized} {
    variable table
    variable folder
    variable groups
    set specs [dict get $intent groups]
    # Take the stack and summing-branch currents that the mirrors really give
    set feeder [dict get {XMstkn2 XMpstkn XMstkp1 XMnstkp} $name]
    set stack [dict get $currents unit]
    set src [dict get $currents src]
    if {[dict size $state]} {
        set stack [dict get $state currents $feeder]
        set src [dict get $state figures src]
    }
    set split [dict get $intent split]
    if {$name eq "XMstkn2"} {
        set plan [list outn XMoutn1 [dict get $currents iq] + abn XMabn1 [expr {$src * $split}] + stkn1 XMstkn1 $stack -]
    } else {
        set plan [list outp XMoutp1 [dict get $currents iq] + abp XMabp1 [expr {$src * (1.0 - $split)}] + stkp2 XMstkp2 $stack -]
    }

    # Sum the gate voltages around the loop, each device at its own size
    set vgs 0.0
    foreach {group device current sign} $plan {
        lassign [Bias $state $device] vds vsb
        if {[dict size $state]} {
            set value [Vgs $device $current $vds $vsb]
        } else {
            set model [dict get $groups $group model]
            set spec [dict get $specs $group]
            CheckLength $group [dict get $spec l]
            if {[catch {::celdra::tables::lookup $model $table [dict get $spec l] [Clamp $vds 0.05 1.32] [Clamp $vsb 0 0.6] gm_id [dict get $spec gmid] vgs $folder} value]} {
                Fail "group $group: $value"
            }
        }
        set vgs [expr "$vgs $sign $value"]
    }
    set model [dict get $groups [dict get {XMstkn2 stkn2 XMstkp1 stkp1} $name] model]
    set l [dict get [dict get $specs [dict get {XMstkn2 stkn2 XMstkp1 stkp1} $name]] l]
    CheckLength [dict get {XMstkn2 stkn2 XMstkp1 stkp1} $name] $l
    if {$vgs <= 0.05 || $vgs > 1.3} {
        Fail "$name: the translinear loop asks for a VGS of [format %.3f $vgs] V, which no device can give"
    }
    set finger 2e-6
    set count [dict get $spec fingers]
    for {set i 0} {$i < 6} {incr i} {
        if {[catch {::celdra::tables::lookup $model $table $l [Clamp $vgs 0.05 1.32] 0.0 vgs $vgs id_w $folder $finger} density]} {
            Fail "$name: $density"
        }
        set w [expr {$stack / $density}]
        set finger [expr {max($w / $count, 0.15e-6)}]
    }
    return $w
}

proc ::celdra::size::CheckLength {group l} {
    variable grid
    if {$l < 0.13e-6 - 1e-12 || $l > 10e-6 + 1e-12} {
        Fail "group $group: L [Micro $l] um lies outside the tables' 0.13 to 10 um"
    }
    if {abs($l / $grid - round($l / $grid)) > 1e-6} {
        Fail "group $group: L [Micro $l] um is off the 5 nm grid"
    }
}

# Round a finger width to the drawing grid
proc ::celdra::size::RoundWidth {group w} {
    variable grid
    variable narrowGrid
    variable narrow
    variable finger_min
    set step [expr {$w < $narrow ? $narrowGrid : $grid}]
    set rounded [expr {round($w / $step) * $step}]
    if {$rounded < $finger_min - 1e-12} {
        Fail "group $group: a finger of [format %.3f [expr {$w * 1e6}]] um is narrower than the kit's 0.15 um; lower the gm/ID or shorten L"
    }
    return $rounded
}

# Side of a square MIM capacitor of a given capacitance
proc ::celdra::size::CapSide {value} {
    variable capArea
    variable capPerimeter
    variable grid
    set side [expr {(-4.0 * $capPerimeter + sqrt(16.0 * $capPerimeter ** 2 + 4.0 * $capArea * $value)) / (2.0 * $capArea)}]
    return [expr {round($side / $grid) * $grid}]
}

# Length of each rppd segment of a resistor
proc ::celdra::size::ResLength {value w} {
    variable sheet
    variable resWidthBias
    variable resContact
    variable resSegments
    variable grid
    set body [expr {$value / $resSegments - 2.0 * $resContact / $w}]
    if {$body <= 0} {
        Fail "resistor of [expr {$value / 1e3}] kOhm is too small for $resSegments segments of width [Micro $w] um"
    }
    set l [expr {$body * ($w + $resWidthBias) / $sheet}]
    return [expr {round($l / $grid) * $grid}]
}

# Device model from the tables

# Drain current of a device; PMOS values are magnitudes
proc ::celdra::size::Id {name vgs vds vsb} {
    variable sizes
    variable table
    variable perturb
    variable folder
    set device [dict get $sizes $name]
    set factor 1.0
    if {[dict exists $perturb $name]} {
        set vgs [expr {$vgs - [dict get $perturb $name vt]}]
        set factor [expr {1.0 + [dict get $perturb $name beta]}]
    }
    if {$vds <= 0} {
        return 0.0
    }
    set scale 1.0
    if {$vds < 0.05} {
        set scale [expr {$vds / 0.05}]
        set vds 0.05
    }
    set density [::celdra::tables::lookup [dict get $device model] $table [dict get $device l] \
        [Clamp $vds 0.05 1.32] [Clamp $vsb 0 0.6] vgs [Clamp $vgs 0 1.325] id_w $folder [Finger $device]]
    return [expr {$density * [dict get $device w] * [dict get $device m] * $scale * $factor}]
}

# Gate voltage at which a device carries a current
proc ::celdra::size::Vgs {name current vds vsb} {
    variable sizes
    variable table
    variable perturb
    variable folder
    set device [dict get $sizes $name]
    set shift 0.0
    set factor 1.0
    if {[dict exists $perturb $name]} {
        set shift [dict get $perturb $name vt]
        set factor [expr {1.0 + [dict get $perturb $name beta]}]
    }
    set scale 1.0
    if {$vds < 0.05} {
        set scale [expr {max($vds, 1e-4) / 0.05}]
    }
    set density [expr {$current / ([dict get $device w] * [dict get $device m] * $scale * $factor)}]
    set model [dict get $device model]
    set l [dict get $device l]
    set vds [Clamp $vds 0.05 1.32]
    set vsb [Clamp $vsb 0 0.6]
    set finger [Finger $device]
    if {[catch {::celdra::tables::lookup $model $table $l $vds $vsb id_w $density vgs $folder $finger} vgs]} {
        # Clamp a current outside the table to its end
        set low [::celdra::tables::lookup $model $table $l $vds $vsb vgs 0.0 id_w $folder $finger]
        set vgs [expr {$density <= $low ? 0.0 : 1.325}]
    }
    return [expr {$vgs + $shift}]
}

# Gate voltage of a diode-connected device
proc ::celdra::size::Diode {name current vsb} {
    set v 0.4
    for {set i 0} {$i < 5} {incr i} {
        set v [Vgs $name $current $v $vsb]
    }
    return $v
}

proc ::celdra::size::Clamp {value low high} {
    return [expr {min(max($value, $low), $high)}]
}

# Finger width of a device
proc ::celdra::size::Finger {device} {
    set fingers [expr {[dict exists $device ng] ? [dict get $device ng] : 1}]
    return [expr {[dict get $device w] / $fingers}]
}

# Solving the DC state

# Solve the DC state of a sized cell at a corner and supply, with the outputs
# held at vdd/2 and the inputs at the input common mode.
# Returns a dict: nodes, currents, op (each transistor's vgs vds vsb vdsat), and figures.
proc ::celdra::size::solve {sized corners corner vdd {perturbation {}}} {
    variable sizes
    variable table
    variable perturb
    set sizes $sized
    set table [::celdra::corners::tableCorner $corners $corner]
    set perturb $perturbation

    set shared [Shared $vdd]
    set half1 [Half 1 $shared]
    if {[Touches]} {
        set half2 [Half 2 $shared]
    } else {
        set half2 $half1
    }
    set state [Combine $shared $half1 $half2 [expr {[dict size $perturb] == 0}]]
    set perturb [dict create]
    return $state
}

# Whether a perturbation touches a device of one half only
proc ::celdra::size::Touches {} {
    variable perturb
    foreach name [dict keys $perturb] {
        if {[regexp {^XM(src|sink|cn|cp|abn|abp|outp|outn|in)[12]$} $name]} {
            return 1
        }
    }
    return 0
}

# Bias branches that both halves share
proc ::celdra::size::Shared {vdd} {
    variable Intent
    set currents [dict get $Intent currents]
    set ibias [dict get $currents ibias]
    set s [dict create vdd $vdd ibias $ibias]

    # PMOS reference and the NMOS reference branch
    set vsg [Diode XMref $ibias 0.0]
    dict set s vsgref $vsg
    dict set s nodes ibias [expr {$vdd - $vsg}]
    lassign [Fed XMpn $vsg {{XMrefn 0}} $vdd] current distance
    dict set s current XMpn $current
    dict set s nodes nref [lindex $distance 0]
    set vgsn [lindex $distance 0]
    dict set s vgsn $vgsn

    # CMFB replica, cascode bias and class-AB stacks
    lassign [Fed XMpcmr $vsg {{XMcmr 0}} $vdd] current distance
    dict set s current XMpcmr $current
    dict set s nodes vb [lindex $distance 0]
    lassign [Fed XMpbcn $vsg {{XMbcn2 0} {XMbcn1 bottom}} $vdd] current distance
    dict set s current XMpbcn $current
    dict set s nodes nbcn [lindex $distance 0]
    dict set s nodes vcn [lindex $distance 1]
    lassign [Fed XMpstkn $vsg {{XMstkn2 0} {XMstkn1 bottom}} $vdd] current distance
    dict set s current XMpstkn $current
    dict set s nodes nstkn [lindex $distance 0]
    dict set s nodes vabn [lindex $distance 1]
    lassign [Fed XMnbcp $vgsn {{XMbcp2 0} {XMbcp1 bottom}} $vdd] current distance
    dict set s current XMnbcp $current
    dict set s nodes nbcp [expr {$vdd - [lindex $distance 0]}]
    dict set s nodes vcp [expr {$vdd - [lindex $distance 1]}]
    lassign [Fed XMnstkp $vgsn {{XMstkp1 0} {XMstkp2 0}} $vdd] current distance
    dict set s current XMnstkp $current
    dict set s nodes nstkp [expr {$vdd - [lindex $distance 0]}]
    dict set s nodes vabp [expr {$vdd - [lindex $distance 1]}]
    return $s
}

# A stack of diode-connected devices fed from the other rail by a current source.
# stack lists {device body} from the rail up, where body is 0 for a source-tied
# body and "bottom" for a body on the rail. Returns {current {distances from the rail}}.
proc ::celdra::size::Fed {feeder vgs stack vdd} {
    set current [Id $feeder $vgs [expr {$vdd / 2.0}] 0.0]
    for {set i 0} {$i < 30} {incr i} {
        set distances [Distances $stack $current]
        set next [Id $feeder $vgs [expr {$vdd - [lindex $distances end]}] 0.0]
        if {abs($next - $current) <= 1e-7 * $current} {
            return [list $next [Distances $stack $next]]
        }
        set current [expr {0.5 * ($current + $next)}]
    }
    return [list $current [Distances $stack $current]]
}

proc ::celdra::size::Distances {stack current} {
    set total 0.0
    set distances {}
    foreach item $stack {
        lassign $item device body
        set vsb [expr {$body eq "bottom" ? $total : 0.0}]
        set total [expr {$total + [Diode $device $current $vsb]}]
        lappend distances $total
    }
    return $distances
}

# One half of the summing stage, the class-AB control and the output stage
proc ::celdra::size::Half {h shared} {
    variable Intent
    set vdd [dict get $shared vdd]
    set vcm [expr {$vdd / 2.0}]
    set nodes [dict get $shared nodes]
    set vcn [dict get $nodes vcn]
    set vcp [dict get $nodes vcp]
    set vsg [dict get $shared vsgref]

    set g [expr {$vdd - 0.3}]
    set f 0.2
    set y 0.3
    set window {}
    for {set i 0} {$i < 40} {incr i} {
        set src [Id XMsrc$h $vsg [expr {$vdd - $g}] 0.0]
        lassign [ClassAB $h $src $shared $window] x y iq
        set window [list [expr {$y - 0.02}] [expr {$y + 0.02}]]
        set gNext [expr {$vcp + [Vgs XMcp$h $src [expr {$g - $x}] [expr {$vdd - $g}]]}]
        set fNext [expr {$vcn - [Vgs XMcn$h $src [expr {$y - $f}] $f]}]
        set fNext [expr {max($fNext, 0.0)}]
        set done [expr {abs($gNext - $g) < 1e-6 && abs($fNext - $f) < 1e-6}]
        set g [expr {0.5 * ($g + $gNext)}]
        set f [expr {0.5 * ($f + $fNext)}]
        if {$done} {
            break
        }
    }
    set src [Id XMsrc$h $vsg [expr {$vdd - $g}] 0.0]
    set sink [Id XMsink$h [dict get $shared vgsn] $f 0.0]
    return [dict create x $x y $y g $g f $f src $src sink $sink iq $iq]
}

# Output gates X and Y and the quiescent current for a summing-branch current
proc ::celdra::size::ClassAB {h src shared window} {
    set vdd [dict get $shared vdd]
    set vcm [expr {$vdd / 2.0}]
    set vabn [dict get $shared nodes vabn]
    set vabp [dict get $shared nodes vabp]
    set low 0.0
    set high $vabn
    if {[llength $window]} {
        lassign $window a b
        if {[Residual $h $a $src $vdd $vcm $vabn $vabp] > 0 && [Residual $h $b $src $vdd $vcm $vabn $vabp] < 0} {
            set low $a
            set high $b
        }
    }
    for {set i 0} {$i < 30 && $high - $low > 2e-7} {incr i} {
        set mid [expr {0.5 * ($low + $high)}]
        if {[Residual $h $mid $src $vdd $vcm $vabn $vabp] > 0} {
            set low $mid
        } else {
            set high $mid
        }
    }
    set y [expr {0.5 * ($low + $high)}]
    set iq [Id XMoutn$h $y $vcm 0.0]
    set x [expr {$vdd - [Vgs XMoutp$h $iq [expr {$vdd - $vcm}] 0.0]}]
    return [list $x $y $iq]
}

# Current through the floating control less the summing-branch current, at a given Y
proc ::celdra::size::Residual {h y src vdd vcm vabn vabp} {
    set iq [Id XMoutn$h $y $vcm 0.0]
    set x [expr {$vdd - [Vgs XMoutp$h $iq [expr {$vdd - $vcm}] 0.0]}]
    set abn [Id XMabn$h [expr {$vabn - $y}] [expr {$x - $y}] $y]
    set abp [Id XMabp$h [expr {$x - $vabp}] [expr {$x - $y}] 0.0]
    return [expr {$abn + $abp - $src}]
}

# Tail, CMFB and totals from the shared branches and both halves
proc ::celdra::size::Combine {shared half1 half2 full} {
    variable Intent
    variable cmBand_v
    set vdd [dict get $shared vdd]
    set vsg [dict get $shared vsgref]
    set vincm [dict get $Intent input_cm]
    set vb [dict get $shared nodes vb]

    # Tail node from the input pair at its share of the tail
    set in1 [expr {[dict get $half1 sink] - [dict get $half1 src]}]
    set in2 [expr {[dict get $half2 sink] - [dict get $half2 src]}]
    set tail [expr {$in1 + $in2}]
    set problems {}
    if {$in1 <= 0 || $in2 <= 0} {
        lappend problems "the sinks carry less than the sources, so the input pair has no current"
    }
    set vtail [expr {$vincm + 0.4}]
    for {set i 0} {$i < 6} {incr i} {
        set vtail [expr {$vincm + [Vgs XMin1 [expr {max($in1, 1e-12)}] [expr {$vtail - [dict get $half1 f]}] 0.0]}]
    }

    # CMFB part of the tail and the control node
    set fixed [Id XMtail $vsg [expr {$vdd - $vtail}] 0.0]
    set tailcm [expr {$tail - $fixed}]
    if {$tailcm <= 0} {
        lappend problems "the fixed tail alone gives more than the [Micro $tail] uA that the summing stage balances"
        set vsgcm 0.0
    } else {
        set vsgcm [Vgs XMtailcm $tailcm [expr {$vdd - $vtail}] 0.0]
    }
    set cmd [Id XMcmd $vsgcm $vsgcm 0.0]
    set pcm [expr {$vdd - $vsgcm}]
    set vf [Vgs XMcm $cmd $pcm 0.0]
    set range [list [CmfbTail [expr {$vb - $cmBand_v}] $vdd $vtail] [CmfbTail [expr {$vb + $cmBand_v}] $vdd $vtail]]

    # Nodes and branch currents
    set nodes [dict merge [dict get $shared nodes] [dict create vdd $vdd vss 0.0 \
        inp $vincm inn $vincm outp [expr {$vdd / 2.0}] outn [expr {$vdd / 2.0}] \
        tail $vtail pcm $pcm vf $vf vcm [expr {$vdd / 2.0}]]]
    foreach h {1 2} half [list $half1 $half2] {
        foreach key {x y g f} {
            dict set nodes $key$h [dict get $half $key]
        }
    }
    set currents [dict get $shared current]
    dict set currents XMref [dict get $shared ibias]
    dict set currents XMtail $fixed
    dict set currents XMtailcm $tailcm
    dict set currents XMcmd $cmd
    foreach h {1 2} half [list $half1 $half2] {
        dict set currents XMsrc$h [dict get $half src]
        dict set currents XMsink$h [dict get $half sink]
        dict set currents XMoutp$h [dict get $half iq]
    }
    set supply 0.0
    dict for {name value} $currents {
        if {$name ni {XMsink1 XMsink2}} {
            set supply [expr {$supply + $value}]
        }
    }

    set figures [dict create \
        supply $supply iq [dict get $half1 iq] iq2 [dict get $half2 iq] \
        tail $tail tail_fixed $fixed tailcm $tailcm cmfb_low [lindex $range 0] cmfb_high [lindex $range 1] \
        cm_error [expr {$vf - $vb}] src [dict get $half1 src] sink [dict get $half1 sink] \
        in1 $in1 in2 $in2]
    set op [expr {$full ? [Operating $nodes] : {}}]
    return [dict create nodes $nodes currents $currents figures $figures problems $problems op $op]
}

# Tail current of Mtailcm with vf at a given voltage
proc ::celdra::size::CmfbTail {vf vdd vtail} {
    set low 0.0
    set high $vdd
    for {set i 0} {$i < 30} {incr i} {
        set s [expr {0.5 * ($low + $high)}]
        if {[Id XMcmd $s $s 0.0] - [Id XMcm $vf [expr {$vdd - $s}] 0.0] > 0} {
            set high $s
        } else {
            set low $s
        }
    }
    return [Id XMtailcm [expr {0.5 * ($low + $high)}] [expr {$vdd - $vtail}] 0.0]
}

# Operating point of every transistor from the node voltages
proc ::celdra::size::Operating {nodes} {
    variable sizes
    variable table
    variable folder
    set op [dict create]
    dict for {name device} $sizes {
        set model [dict get $device model]
        if {$model ni {sg13_lv_nmos sg13_lv_pmos}} {
            continue
        }
        set values {}
        foreach net [dict get $device nets] {
            if {![dict exists $nodes $net]} {
                set values {}
                break
            }
            lappend values [dict get $nodes $net]
        }
        if {$values eq ""} {
            continue
        }
        lassign $values d g s b
        set sign [expr {$model eq "sg13_lv_pmos" ? -1.0 : 1.0}]
        set vgs [expr {$sign * ($g - $s)}]
        set vds [expr {$sign * ($d - $s)}]
        set vsb [expr {$sign * ($s - $b)}]
        set vdsat [::celdra::tables::lookup $model $table [dict get $device l] [Clamp $vds 0.05 1.32] \
            [Clamp $vsb 0 0.6] vgs [Clamp $vgs 0 1.325] vdsat $folder [Finger $device]]
        dict set op $name [dict create vgs $vgs vds $vds vsb $vsb vdsat $vdsat]
    }
    return $op
}

# Checks

# Headroom of every transistor that must stay saturated, and the output swing.
# A diode-connected device is left out, because its VDS is its own VGS and
# its current is set through its gate. Returns a list of {device row short_mV}.
proc ::celdra::size::headroom {state} {
    variable sizes
    variable margin_v
    variable swing_v
    variable rows
    set short {}
    dict for {name op} [dict get $state op] {
        if {![Checked $name]} {
            continue
        }
        set row [expr {[dict exists $rows $name] ? [dict get $rows $name] : "saturation"}]
        set spare [expr {[dict get $op vds] - [dict get $op vdsat] - $margin_v}]
        if {$spare < 0} {
            lappend short [list $name $row [expr {-1e3 * $spare}]]
        }
        if {[dict get $sizes $name group] in {outn outp}} {
            set spare [expr {$swing_v - [dict get $op vdsat]}]
            if {$spare < 0} {
                lappend short [list $name "output swing" [expr {-1e3 * $spare}]]
            }
        }
    }
    return $short
}

# Whether a transistor's headroom is checked
proc ::celdra::size::Checked {name} {
    variable sizes
    set device [dict get $sizes $name]
    set group [dict get $device group]
    if {[string match switch_* $group] || [string match inverter_* $group]} {
        return 0
    }
    return [expr {[lindex [dict get $device nets] 0] ne [lindex [dict get $device nets] 1]}]
}

# Least headroom over the devices that must stay saturated: {device margin_mV}
proc ::celdra::size::leastHeadroom {state} {
    set least ""
    dict for {name op} [dict get $state op] {
        if {![Checked $name]} {
            continue
        }
        set margin [expr {1e3 * ([dict get $op vds] - [dict get $op vdsat])}]
        if {$least eq "" || $margin < [lindex $least 1]} {
            set least [list $name $margin]
        }
    }
    return $least
}

# The CMFB range: the tail current that the CMFB must add against what it
# gives with vf within the band around vb. Returns a reason, or "" when it holds.
proc ::celdra::size::cmfbRange {figures} {
    variable cmBand_v
    set needed [dict get $figures tailcm]
    set low [dict get $figures cmfb_low]
    set high [dict get $figures cmfb_high]
    if {$needed >= $low && $needed <= $high} {
        return ""
    }
    return [format "the CMFB must add %.3f uA to the tail, but gives %.3f to %.3f uA with vf within %.0f mV of vb" \
        [expr {$needed * 1e6}] [expr {$low * 1e6}] [expr {$high * 1e6}] [expr {$cmBand_v * 1e3}]]
}

# The design target of the static common-mode error: vf - vb at plus and
# minus three sigma within the target. Returns a reason, or "" when it holds.
proc ::celdra::size::cmTarget {error sigma} {
    variable cmTarget_v
    foreach {name value} [list "vf - vb" $error sigma $sigma] {
        if {![::celdra::finite $value]} {
            Fail "$name is '$value', which is not a number"
        }
    }
    if {$sigma < 0} {
        Fail "sigma [format %.4g $sigma] is negative"
    }
    set low [expr {$error - 3.0 * $sigma}]
    set high [expr {$error + 3.0 * $sigma}]
    if {$low >= -$cmTarget_v && $high <= $cmTarget_v} {
        return ""
    }
    return [format "vf - vb %.2f mV with a sigma of %.2f mV spans %.2f to %.2f mV at three sigma, outside the target of %.0f mV either way" \
        [expr {1e3 * $error}] [expr {1e3 * $sigma}] [expr {1e3 * $low}] [expr {1e3 * $high}] [expr {1e3 * $cmTarget_v}]]
}

# The least of {name value} pairs, the first of equal ones
proc ::celdra::size::worst {pairs} {
    set least ""
    foreach {name value} $pairs {
        if {$least eq "" || $value < [lindex $least 1]} {
            set least [list $name $value]
        }
    }
    if {$least eq ""} {
        Fail "no values to pick the least of"
    }
    return $least
}

# Read a netlist of opamp1 into sized devices
proc ::celdra::size::readNetlist {file} {
    variable topology
    variable groups
    set devices [::celdra::netlist::read $file opamp1]
    set sized [dict create]
    foreach {section entries} $topology {
        foreach {name model nets group current} $entries {
            if {![dict exists $devices $name] && [dict exists $groups $group optional]} {
                continue
            }
            if {![dict exists $devices $name]} {
                Fail "$file: opamp1 has no $name"
            }
            set device [dict get $devices $name]
            if {[dict get $device model] ne $model || [dict get $device nets] ne $nets} {
                Fail "$file: $name is [dict get $device model] on [dict get $device nets], not $model on $nets"
            }
            set params [dict get $device params]
            set entry [dict create model $model nets $nets group $group w [dict get $params w] l [dict get $params l] m 1]
            foreach key {ng m} {
                if {[dict exists $params $key]} {
                    dict set entry $key [dict get $params $key]
                }
            }
            dict set sized $name $entry
        }
    }
    if {[dict size $devices] != [dict size $sized]} {
        Fail "$file: opamp1 has [dict size $devices] devices, the topology [dict size $sized]"
    }
    return $sized
}

# Mismatch

# Input-referred offset sigma in V from the pair, the sinks and the sources
proc ::celdra::size::offsetSigma {sized state pelgrom} {
    set op [dict get $state op]
    set currents [dict get $state currents]
    set inputCurrent [dict get $state figures in1]
    set gmIn [Gm $sized XMin1 [dict get $op XMin1] $inputCurrent]
    set variance 0.0
    foreach {name current} [list XMin1 $inputCurrent XMsink1 [dict get $currents XMsink1] XMsrc1 [dict get $currents XMsrc1]] {
        set device [dict get $sized $name]
        set area [expr {[dict get $device w] * [dict get $device m] * [dict get $device l] * 1e12}]
        set coefficients [dict get $pelgrom [dict get $device model]]
        set sigmaVt [expr {[dict get $coefficients avt_pair] * 1e-3 / sqrt($area)}]
        set sigmaBeta [expr {[dict get $coefficients abeta_pair] * 1e-2 / sqrt($area)}]
        set gm [Gm $sized $name [dict get $op $name] $current]
        set variance [expr {$variance + ($gm * $sigmaVt / $gmIn) ** 2 + ($current * $sigmaBeta / $gmIn) ** 2}]
    }
    return [expr {sqrt($variance)}]
}

# Transconductance of a device at its operating point
proc ::celdra::size::Gm {sized name op current} {
    variable table
    variable folder
    set device [dict get $sized $name]
    set gmid [::celdra::tables::lookup [dict get $device model] $table [dict get $device l] \
        [Clamp [dict get $op vds] 0.05 1.32] [Clamp [dict get $op vsb] 0 0.6] vgs [Clamp [dict get $op vgs] 0 1.325] gm_id $folder [Finger $device]]
    return [expr {$gmid * $current}]
}

# Sigma of Iq, of the supply current and of the static common-mode error
# vf - vb from the sensitivity to each device's threshold. A current-factor
# error acts as a threshold error of -dbeta/(gm/ID), so one perturbation a
# device serves all three. The devices of half 2 mirror those of half 1 and
# count twice in the supply and in vf - vb. Returns {iq_sigma supply_sigma
# cm_sigma contributions} in A and V, where contributions maps each device
# to the move of vf - vb when that device moves by one sigma.
proc ::celdra::size::spread {sized corners corner vdd state pelgrom} {
    variable deltaVt
    variable sizes
    variable table
    variable perturb
    set sizes $sized
    set table [::celdra::corners::tableCorner $corners $corner]
    set perturb [dict create]
    set shared [Shared $vdd]
    set half [Half 1 $shared]
    set base [Combine $shared $half $half 0]
    set iq0 [dict get $base figures iq]
    set supply0 [dict get $base figures supply]
    set cm0 [dict get $base figures cm_error]

    set iqVariance 0.0
    set supplyVariance 0.0
    set cmVariance 0.0
    set contributions [dict create]
    dict for {name device} $sized {
        set group [dict get $device group]
        if {[dict get $device model] ni {sg13_lv_nmos sg13_lv_pmos}
                || [string match switch_* $group] || [string match inverter_* $group]
                || [regexp {^XM(src|sink|cn|cp|abn|abp|outp|outn|in)2$} $name]} {
            continue
        }
        set area [expr {[dict get $device w] * [dict get $device m] * [dict get $device l] * 1e12}]
        set coefficients [dict get $pelgrom [dict get $device model]]
        set sigmaVt [expr {[dict get $coefficients avt] * 1e-3 / sqrt($area)}]
        set sigmaBeta [expr {[dict get $coefficients abeta] * 1e-2 / sqrt($area)}]
        set op [dict get $state op $name]
        set gmid [::celdra::tables::lookup [dict get $device model] $table [dict get $device l] \
            [Clamp [dict get $op vds] 0.05 1.32] [Clamp [dict get $op vsb] 0 0.6] vgs [Clamp [dict get $op vgs] 0 1.325] gm_id $::celdra::size::folder [Finger $device]]
        set sigma [expr {sqrt($sigmaVt ** 2 + ($sigmaBeta / $gmid) ** 2) / $deltaVt}]

        # Perturb one device and solve again
        set perturb [dict create $name [dict create vt $deltaVt beta 0.0]]
        if {[regexp {^XM(src|sink|cn|cp|abn|abp|outp|outn|in)1$} $name]} {
            set moved [Combine $shared [Half 1 $shared] $half 0]
            set count 2.0
        } else {
            set movedShared [Shared $vdd]
            set movedHalf [Half 1 $movedShared]
            set moved [Combine $movedShared $movedHalf $movedHalf 0]
            set count 1.0
        }
        set perturb [dict create]
        set iqVariance [expr {$iqVariance + (([dict get $moved figures iq] - $iq0) * $sigma) ** 2}]
        set supplyVariance [expr {$supplyVariance + $count * (([dict get $moved figures supply] - $supply0) * $sigma) ** 2}]
        set shift [expr {([dict get $moved figures cm_error] - $cm0) * $sigma}]
        set cmVariance [expr {$cmVariance + $count * $shift ** 2}]
        dict set contributions $name $shift
    }
    return [list [expr {sqrt($iqVariance)}] [expr {sqrt($supplyVariance)}] [expr {sqrt($cmVariance)}] $contributions]
}

# The devices that move vf - vb most, as {name shift} pairs, largest first.
# Equal moves keep the order of the contributions.
proc ::celdra::size::largest {contributions count} {
    if {![string is integer -strict $count] || $count < 1} {
        Fail "count '$count' is not a whole number of at least 1"
    }
    set pairs {}
    dict for {name shift} $contributions {
        if {![::celdra::finite $shift]} {
            Fail "the move of $name is '$shift', which is not a number"
        }
        lappend pairs [list $name $shift]
    }
    set sorted [lsort -decreasing -command ::celdra::size::ByMagnitude $pairs]
    return [lrange $sorted 0 [expr {$count - 1}]]
}

proc ::celdra::size::ByMagnitude {a b} {
    set x [expr {abs([lindex $a 1])}]
    set y [expr {abs([lindex $b 1])}]
    return [expr {$x < $y ? -1 : ($x > $y ? 1 : 0)}]
}

# Pelgrom coefficients from the mismatch fit
proc ::celdra::size::Pelgrom {file} {
    if {![file isfile $file]} {
        Fail "$file: no Pelgrom coefficients (run celdra mismatch)"
    }
    set channel [open $file r]
    set result [dict create]
    foreach line [split [read $channel] \n] {
        if {[lindex $line 0] eq "coefficient"} {
            lassign $line - device avt abeta avtPair abetaPair
            foreach value [list $avt $abeta $avtPair $abetaPair] {
                if {![::celdra::finite $value] || $value <= 0} {
                    close $channel
                    Fail "$file: garbled coefficient line: $line"
                }
            }
            dict set result $device [dict create avt $avt abeta $abeta avt_pair $avtPair abeta_pair $abetaPair]
        }
    }
    close $channel
    foreach device {sg13_lv_nmos sg13_lv_pmos} {
        if {![dict exists $result $device]} {
            Fail "$file: no coefficient line for $device"
        }
    }
    return $result
}

# Faults

# Apply a planted fault of the plan to a sized cell
proc ::celdra::size::fault {sized name} {
    switch -- $name {
        miller_cap_shrunk {
            foreach device {XCcx1 XCcy1 XCcx2 XCcy2} {
                set side [dict get $sized $device w]
                dict set sized $device w [expr {$side / 2.0}]
                dict set sized $device l [expr {$side / 2.0}]
            }
        }
        class_ab_missized {
            foreach device {XMoutp1 XMoutp2 XMoutn1 XMoutn2} {
                dict set sized $device w [expr {2.0 * [dict get $sized $device w]}]
                dict set sized $device ng [expr {2 * [dict get $sized $device ng]}]
            }
        }
        default {
            Fail "unknown fault $name"
        }
    }
    return $sized
}

# The whole run

# Size opamp1, predict its DC state at every corner and crossing, and write
# the netlist and the predictions into out. Nothing is written when a check fails.
proc ::celdra::size::run {args} {
    variable root
    variable folder
    variable Intent
    set options [::celdra::options [dict create \
        -intent [file join $root designs opamp1 intent.tcl] \
        -limits [file join $root signoff opamp1.limits.toml] \
        -tables "" \
        -out [file join $root designs opamp1] \
        -pending [file join $root signoff pending] \
        -progress 1] $args]
    set folder [dict get $options -tables]
    set tableFolder [expr {$folder eq "" ? $::celdra::tables::folder : $folder}]
    set progress [dict get $options -progress]

    set Intent [intent [dict get $options -intent]]
    set Intent [dict replace $Intent currents [Currents $Intent]]
    set corners [::celdra::corners::read [dict get $options -limits]]
    set pelgrom [Pelgrom [file join $tableFolder pelgrom.txt]]

    # Size at the typical corner
    Say $progress "sizing at [lindex [dict keys $corners] 0]"
    set sized [devices $Intent $corners]

    # Predict every corner at its own supply and at 1.2 V
    set results [dict create]
    set cache [dict create]
    set short {}
    set cmfb {}
    set targets {}
    dict for {corner setting} $corners {
        set table [::celdra::corners::tableCorner $corners $corner]
        set vdd [dict get $setting vdd]
        Say $progress "solving $corner at $vdd V"
        set key [list $table $vdd]
        if {![dict exists $cache $key]} {
            dict set cache $key [solve $sized $corners $corner $vdd]
        }
        set state [dict get $cache $key]
        set key [list $table 1.2]
        if {![dict exists $cache $key]} {
            dict set cache $key [solve $sized $corners $corner 1.2]
        }
        set nominal [dict get $cache $key]

        # Mismatch at 1.2 V, once for each transistor corner
        set key [list spread $table]
        if {![dict exists $cache $key]} {
            Say $progress "mismatch sensitivities at $corner"
            dict set cache $key [spread $sized $corners $corner 1.2 $nominal $pelgrom]
            lassign [dict get $cache $key] - - cmSigma contributions
            set shifts [lmap pair [largest $contributions 5] {
                format "%s %+.2f" {*}[lreplace $pair 1 1 [expr {1e3 * [lindex $pair 1]}]]
            }]
            Say $progress [format "vf - vb sigma at %s, 1.2 V: %.2f mV; largest moves per sigma in mV: %s" \
                $corner [expr {1e3 * $cmSigma}] [join $shifts {, }]]
        }
        lassign [dict get $cache $key] iqSigma supplySigma cmSigma

        # Faults at 1.2 V
        set faults [dict create]
        foreach name {miller_cap_shrunk class_ab_missized} {
            set key [list fault $name $table]
            if {![dict exists $cache $key]} {
                dict set cache $key [dict get [solve [fault $sized $name] $corners $corner 1.2] figures supply]
            }
            dict set faults $name [dict get $cache $key]
        }

        set offset [offsetSigma $sized $state $pelgrom]
        dict set results $corner [dict create state $state nominal $nominal \
            iq_sigma $iqSigma supply_sigma $supplySigma cm_sigma $cmSigma offset_sigma $offset faults $faults]

        foreach item [headroom $state] {
            lappend short [list $corner {*}$item]
        }
        set problems [dict get $state problems]
        set range [cmfbRange [dict get $state figures]]
        if {$range ne ""} {
            lappend problems $range
        }
        if {[llength $problems]} {
            lappend cmfb $corner [join $problems "; "]
        }
        set reason [cmTarget [dict get $state figures cm_error] $cmSigma]
        if {$reason ne ""} {
            lappend targets [list $corner cm_static $reason]
        }
    }

    # Size Cc and Rz where the intent gives rules for them
    set states [dict map {corner result} $results {dict get $result state}]
    lassign [compensate $sized $Intent $corners $states $progress] sized

    # Small-signal figures at each corner's own supply, and the phase margin of the shrunk Miller capacitors
    set shrunk [fault $sized miller_cap_shrunk]
    dict for {corner result} $results {
        Say $progress "small-signal figures at $corner"
        set small [smallSignalFigures $sized $corners $corner [dict get $result state]]
        set faulty [dict get [openLoopReadout $shrunk $corners $corner [dict get $result state]] pm_deg]
        dict set small fault_miller_cap_shrunk_pm_deg $faulty
        dict set results $corner small $small
    }
    set missed [predictedSpec [dict get $options -limits] $results]

    set table [Predictions $sized $corners $results [dict get $options -intent]]
    if {$progress} {
        puts -nonewline $table
    }
    set pairs {}
    dict for {corner result} $results {
        lassign [leastHeadroom [dict get $result state]] device margin
        lappend pairs "$device at $corner" $margin
    }
    lassign [worst $pairs] where margin
    Say $progress [format "least VDS over VDSsat: %.1f mV, %s" $margin $where]
    Judge $short $cmfb [Listed [dict get $options -pending]] $progress $missed $targets

    # Write both files, each through a temporary file
    set out [dict get $options -out]
    file mkdir $out
    set written {}
    foreach {name text} [list opamp1.spice [netlist $sized [dict get $options -intent]] predicted.tsv $table] {
        set path [file join $out $name]
        set channel [open $path.tmp w]
        puts -nonewline $channel $text
        close $channel
        lappend written $path
    }
    foreach path $written {
        file rename -force $path.tmp $path
    }
    return $written
}

# Refuse a sizing that breaks the headroom table, the CMFB range, a binding
# row or a design target, unless the miss is listed in the pending file; a
# listed row that now holds also fails. short holds {corner device row
# short_mV}, cmfb a dict corner -> reason, missed and targets {corner row text}.
proc ::celdra::size::Judge {short cmfb listed progress {missed {}} {targets {}}} {
    set found [dict create]
    foreach item $missed {
        lassign $item corner row text
        dict set found celdra:sizing:opamp1:spec:$corner:$row [list 0 "$row at $corner: $text"]
    }
    foreach item $targets {
        lassign $item corner target text
        dict set found celdra:sizing:opamp1:target:$corner:$target [list 0 "target $target at $corner: $text"]
    }
    foreach item $short {
        lassign $item corner device row margin
        set twin [regsub {^(XM(?:src|sink|cn|cp|abn|abp|outp|outn|in))2$} $device {\11}]
        set key celdra:sizing:opamp1:headroom:$corner:$twin[expr {$row eq "output swing" ? ":swing" : ""}]
        if {![dict exists $found $key] || [lindex [dict get $found $key] 0] < $margin} {
            dict set found $key [list $margin [format "%s at %s: %.1f mV short (%s)" $device $corner $margin $row]]
        }
    }
    dict for {corner reason} $cmfb {
        dict set found celdra:sizing:opamp1:cmfb:$corner [list 0 "$corner: $reason"]
    }

    set unlisted {}
    set stale {}
    dict for {key entry} $found {
        if {[dict exists $listed $key]} {
            Say $progress "listed miss: [lindex $entry 1]"
        } else {
            lappend unlisted [lindex $entry 1]
        }
    }
    dict for {key reason} $listed {
        if {![dict exists $found $key]} {
            lappend stale $key
        }
    }
    set lines {}
    if {[llength $unlisted]} {
        lappend lines "sizing refused:" {*}[lmap line $unlisted {string cat "  " $line}]
    }
    if {[llength $stale]} {
        lappend lines "listed rows that now hold, remove them from the pending list:" {*}[lmap key $stale {string cat "  " $key}]
    }
    if {[llength $lines]} {
        Fail "[join $lines \n]\nnothing written"
    }
}

# Headroom, CMFB, spec and target rows of the pending file: key -> reason
proc ::celdra::size::Listed {file} {
    if {![file isfile $file] || ![file readable $file]} {
        Fail "$file: cannot read the pending list"
    }
    set channel [open $file r]
    set lines [split [read $channel] \n]
    close $channel
    set listed [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {![regexp {^celdra:sizing:opamp1:(headroom|cmfb|spec|target):} $line]} {
            continue
        }
        if {![regexp {^(celdra:sizing:opamp1:headroom:[a-z_]+:XM[A-Za-z0-9]+(?::swing)?|celdra:sizing:opamp1:cmfb:[a-z_]+|celdra:sizing:opamp1:spec:[a-z_]+:[a-z_]+|celdra:sizing:opamp1:target:[a-z_]+:cm_static)\s+(\S.*)$} $line -> key reason]} {
            Fail "$file:$number: garbled row: $line"
        }
        dict set listed $key $reason
    }
    return $listed
}

proc ::celdra::size::Say {progress line} {
    if {$progress} {
        puts "size: $line"
        flush stdout
    }
}

# Output files

# The sized netlist
proc ::celdra::size::netlist {sized intentFile} {
    variable topology
    variable ports
    set lines {}
    lappend lines "* opamp1 netlist, generated by celdra size opamp1 from [::celdra::relative $intentFile]; do not edit"
    lappend lines "* fully differential class-AB Miller op-amp with switched-capacitor CMFB"
    lappend lines ""
    lappend lines ".subckt opamp1 $ports"
    foreach {section entries} $topology {
        lappend lines ""
        lappend lines "* $section"
        foreach {name model nets group current} $entries {
            if {![dict exists $sized $name]} {
                continue
            }
            set device [dict get $sized $name]
            switch -- $model {
                cap_cmim {
                    lappend lines "$name $nets $model w=[Meters [dict get $device w]] l=[Meters [dict get $device l]] m=1"
                }
                rppd {
                    lappend lines "$name $nets $model w=[Meters [dict get $device w]] l=[Meters [dict get $device l]] b=0 m=1"
                }
                default {
                    lappend lines "$name $nets $model w=[Microns [dict get $device w]] l=[Microns [dict get $device l]] ng=[dict get $device ng] m=[dict get $device m]"
                }
            }
        }
    }
    lappend lines ""
    lappend lines ".ends opamp1"
    return "[join $lines \n]\n"
}

proc ::celdra::size::Microns {value} {
    return "[Trim [format %.3f [expr {$value * 1e6}]]]u"
}

proc ::celdra::size::Meters {value} {
    return "[Trim [format %.3f [expr {$value * 1e6}]]]e-6"
}

proc ::celdra::size::Trim {text} {
    if {[string first . $text] >= 0} {
        set text [string trimright [string trimright $text 0] .]
    }
    return $text
}


# The predictions, one row a figure and one column a corner
proc ::celdra::size::Predictions {sized corners results intentFile} {
    set names [dict keys $corners]
    set lines {}
    lappend lines "# opamp1 predictions, generated by celdra size opamp1 from [::celdra::relative $intentFile]; do not edit"
    lappend lines [join [concat figure unit $names] \t]

    set rows {
        iq_ua              uA  {state figures iq 1e6}
        supply_ua          uA  {nominal figures supply 1e6}
        supply_vdd_ua      uA  {state figures supply 1e6}
        supply_sigma_ua    uA  {supply_sigma 1e6}
        supply_3sigma_ua   uA  {supply3 1e6}
        iq_sigma_ua        uA  {iq_sigma 1e6}
        offset_sigma_mv    mV  {offset_sigma 1e3}
        offset_3sigma_mv   mV  {offset3 1e3}
        tail_ua            uA  {state figures tail 1e6}
        tail_fixed_ua      uA  {state figures tail_fixed 1e6}
        tailcm_ua          uA  {state figures tailcm 1e6}
        cmfb_low_ua        uA  {state figures cmfb_low 1e6}
        cmfb_high_ua       uA  {state figures cmfb_high 1e6}
        cm_error_mv        mV  {state figures cm_error 1e3}
        cm_error_sigma_mv  mV  {cm_sigma 1e3}
        cm_error_low_mv    mV  {cm3 -1 1e3}
        cm_error_high_mv   mV  {cm3 1 1e3}
        src_ua             uA  {state figures src 1e6}
        sink_ua            uA  {state figures sink 1e6}
        fault_miller_cap_shrunk_supply_ua uA {fault miller_cap_shrunk 1e6}
        fault_class_ab_missized_supply_ua uA {fault class_ab_missized 1e6}
    }
    foreach {figure unit path} $rows {
        set values {}
        foreach corner $names {
            set result [dict get $results $corner]
            set scale [lindex $path end]
            switch -- [lindex $path 0] {
                supply3 {
                    set value [expr {[dict get $result nominal figures supply] + 3.0 * [dict get $result supply_sigma]}]
                }
                offset3 {
                    set value [expr {3.0 * [dict get $result offset_sigma]}]
                }
                cm3 {
                    set value [expr {[dict get $result state figures cm_error] + 3.0 * [lindex $path 1] * [dict get $result cm_sigma]}]
                }
                fault {
                    set value [dict get $result faults [lindex $path 1]]
                }
                default {
                    set value [dict get $result {*}[lrange $path 0 end-1]]
                }
            }
            lappend values [Number [expr {$value * $scale}]]
        }
        lappend lines [join [concat $figure $unit $values] \t]
    }

    # Small-signal figures at each corner's own supply
    set smallRows {
        dc_gain_db        dB   dc_gain_db 1
        gain1_db          dB   gain1_db 1
        gain2_db          dB   gain2_db 1
        gbw_mhz           MHz  gbw 1e-6
        pm_deg            deg  pm_deg 1
        loop_dc_gain_db   dB   loop_dc_gain_db 1
        loop_gbw_mhz      MHz  loop_gbw 1e-6
        loop_pm_deg       deg  loop_pm_deg 1
        p2_mhz            MHz  p2 1e-6
        zero_mhz          MHz  zero 1e-6
        gm2_us            uS   gm2 1e6
        cc_ff             fF   cc 1e15
        rz_kohm           kOhm rz 1e-3
        load_int_pf       pF   load_int 1e12
        gbw_int_mhz       MHz  gbw_int 1e-6
        pm_int_deg        deg  pm_int_deg 1
        cm_dc_gain_db     dB   cm_dc_gain_db 1
        cm_gbw_mhz        MHz  cm_gbw 1e-6
        cm_pm_deg         deg  cm_pm_deg 1
        cm_gbw_int_mhz    MHz  cm_gbw_int 1e-6
        cm_pm_int_deg     deg  cm_pm_int_deg 1
        slew_outp_v_us    V/us slew_outp 1e-6
        slew_outn_v_us    V/us slew_outn 1e-6
        slewing_ns        ns   slewing_s 1e9
        linear_ns         ns   linear_s 1e9
        settle_ns         ns   settle 1e9
        cm_jump_mv        mV   cm_jump 1e3
        slew_fall_outp_v_us V/us slew_fall_outp 1e-6
        slew_fall_outn_v_us V/us slew_fall_outn 1e-6
        settle_fall_ns    ns   settle_fall 1e9
        cm_jump_fall_mv   mV   cm_jump_fall 1e3
        noise_uvrms       uV   noise 1e6
        fault_miller_cap_shrunk_pm_deg deg fault_miller_cap_shrunk_pm_deg 1
    }
    foreach {figure unit key scale} $smallRows {
        set values [lmap corner $names {Number [expr {[dict get $results $corner small $key] * $scale}]}]
        lappend lines [join [concat $figure $unit $values] \t]
    }

    # Noise share of each device, both halves together
    set shares [dict create]
    foreach corner $names {
        dict for {name share} [dict get $results $corner small noise_shares] {
            set key [regsub {^(XM(?:src|sink|cn|cp|abn|abp|outp|outn|in)|XRz[xy])2$} $name {\11}]
            dict set shares $key $corner [expr {([dict exists $shares $key $corner] ? [dict get $shares $key $corner] : 0.0) + $share}]
        }
    }
    # Leave out devices under 0.01 % at every corner, whose shares are round-off
    foreach name [lsort -command [list ShareOrder $shares [lindex $names 0]] [dict keys $shares]] {
        if {[tcl::mathfunc::max {*}[dict values [dict get $shares $name]]] < 1e-4} {
            continue
        }
        set values [lmap corner $names {Number [expr {100.0 * [dict get $shares $name $corner]}]}]
        lappend lines [join [concat noise_share_pct.$name % $values] \t]
    }

    # Node voltages at each corner's own supply
    foreach node {ibias nref vb vcn nbcn vcp nbcp vabn nstkn vabp nstkp tail f1 g1 x1 y1 pcm vf} {
        set values [lmap corner $names {Number [dict get $results $corner state nodes $node]}]
        lappend lines [join [concat v_$node V $values] \t]
    }

    # Headroom of each transistor
    set values [lmap corner $names {Number [lindex [leastHeadroomOf $sized [dict get $results $corner state]] 1]}]
    lappend lines [join [concat headroom_least_mv mV $values] \t]
    set values [lmap corner $names {lindex [leastHeadroomOf $sized [dict get $results $corner state]] 0}]
    lappend lines [join [concat headroom_least_device - $values] \t]
    foreach name [dict keys [dict get $results [lindex $names 0] state op]] {
        if {![Checked $name]} {
            continue
        }
        set values [lmap corner $names {
            set op [dict get $results $corner state op $name]
            Number [expr {1e3 * ([dict get $op vds] - [dict get $op vdsat])}]
        }]
        lappend lines [join [concat vds_over_vdsat_mv.$name mV $values] \t]
    }
    return "[join $lines \n]\n"
}

# Larger noise share at a corner first
proc ::celdra::size::ShareOrder {shares corner a b} {
    set x [dict get $shares $a $corner]
    set y [dict get $shares $b $corner]
    return [expr {$x > $y ? -1 : ($x < $y ? 1 : [string compare $a $b])}]
}

proc ::celdra::size::leastHeadroomOf {sized state} {
    variable sizes
    set sizes $sized
    return [leastHeadroom $state]
}

proc ::celdra::size::Number {value} {
    return [format %.4g $value]
}

proc ::celdra::size::Micro {value} {
    return [Trim [format %.4f [expr {$value * 1e6}]]]
}

proc ::celdra::size::Fail {message} {
    return -code error -level 2 -errorcode {CELDRA SIZE} $message
}
