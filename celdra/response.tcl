# Celdra small-signal predictions of opamp1

package provide celdra 0.1

namespace eval ::celdra::size {

    # Nets that carry signal; every other net is an AC ground
    variable signalNets {
        inp inn tail pcm vf
        f1 y1 g1 x1 cx1 cy1 outp
        f2 y2 g2 x2 cx2 cy2 outn
    }

    # CMFB capacitors as the DC benches see them, with phi2 high
    variable phi2Nets {swt1 vf swb1 outp swt2 vf swb2 outn}

    # Loads and the first integrator
    variable loadCap 1e-12
    variable samplingCap 1e-12
    variable integratingCap 8e-12
    variable inputHold 1e-3
    variable releasedHold 1e-9
    variable inputResistance 1e9
    variable stepHeight 1.2

    # Gates of the input pair when the loop of the first integrator is broken there
    variable loopGates {XMin1 {inp gatep} XMin2 {inn gaten}}

    # MIM and rppd corner parameters of the kit
    variable capCorner {typ 1.0 wcs 1.1 bcs 0.9}
    variable capSide 40e-12
    variable capTc1 3.6e-6
    variable capTc2 2e-9
    variable sheetCorner {typ 260.0 wcs 286.0 bcs 234.0}
    variable resTc1 170e-6
    variable resTc2 0.4e-6
    variable contactTc1 -950e-6
    variable resCapArea 90e-6
    variable resCapPerimeter 25e-12
    variable resHead 0.86e-6

    # Sweeps
    variable perDecade 20
    variable lowest 1.0
    variable highest 10e9
    variable noiseLow 100.0
    variable noiseHigh 10e3
    variable noisePerDecade 20
    variable settleBand 1e-3
    variable settleWindow 280e-9
    variable settleStep 0.2e-9

    variable boltzmann 1.380649e-23
}

# Device parameters

# Small-signal parameters of a transistor at its operating point:
# id gm gds gmb cgs cgd cdb csb sid sfl
proc ::celdra::size::smallSignal {name op} {
    variable sizes
    variable table
    variable folder
    set device [dict get $sizes $name]
    set model [dict get $device model]
    set l [dict get $device l]
    set vgs [Clamp [dict get $op vgs] 0 1.325]
    set vds [Clamp [dict get $op vds] 0.05 1.32]
    set vsb [Clamp [dict get $op vsb] 0 0.6]
    set finger [Finger $device]
    set width [expr {[dict get $device w] * [dict get $device m]}]
    set values [dict create]
    foreach column {id_w gm_id gds_id gmb_id cgg_w cgd_w cdd_w sid_w sfl_w} {
        dict set values $column [::celdra::tables::lookup $model $table $l $vds $vsb vgs $vgs $column $folder $finger]
    }
    set id [Id $name [dict get $op vgs] [dict get $op vds] [dict get $op vsb]]
    dict with values {}
    set cgd [expr {$cgd_w * $width}]
    set junction [expr {max($cdd_w * $width - $cgd, 0.0)}]
    return [dict create id $id gm [expr {$gm_id * $id}] gds [expr {$gds_id * $id}] gmb [expr {$gmb_id * $id}] \
        cgs [expr {max($cgg_w * $width - $cgd, 0.0)}] cgd $cgd cdb $junction csb $junction \
        sid [expr {$sid_w * $width}] sfl [expr {$sfl_w * $width}]]
}

# Capacitance of a cap_cmim at a corner
proc ::celdra::size::mimValue {w l setting} {
    variable capArea
    variable capCorner
    variable capSide
    variable capTc1
    variable capTc2
    set scale [dict get $capCorner [dict get $setting cap]]
    set dt [expr {[dict get $setting temp] - 27.0}]
    set value [expr {$scale * $capArea * $w * $l + $capSide * 2.0 * ($w + $l)}]
    return [expr {$value * (1.0 + $capTc1 * $dt + $capTc2 * $dt * $dt)}]
}

# Resistance of one rppd segment at a corner, and its capacitance to the substrate at each end
proc ::celdra::size::rppdValue {w l setting} {
    variable sheetCorner
    variable resWidthBias
    variable resContact
    variable resTc1
    variable resTc2
    variable contactTc1
    variable resCapArea
    variable resCapPerimeter
    variable resHead
    set dt [expr {[dict get $setting temp] - 27.0}]
    set sheet [dict get $sheetCorner [dict get $setting res]]
    set body [expr {$sheet * $l / ($w + $resWidthBias) * (1.0 + $resTc1 * $dt + $resTc2 * $dt * $dt)}]
    set contact [expr {2.0 * $resContact / $w * (1.0 + $contactTc1 * $dt)}]
    set area [expr {0.5 * ($l + $resHead) * $w}]
    set end [expr {$resCapArea * $area + $resCapPerimeter * ($l + $resHead + $w)}]
    return [list [expr {$body + $contact}] $end]
}

# The small-signal circuit

# Elements of the whole cell at a solved state. Nets that carry no signal
# are AC grounds, the Miller resistors are lumped into one resistor a
# branch, and the CMFB capacitors sit as phi2 holds them. A gate named in
# rename is moved to another net, which opens a loop there.
# Returns a dict nodes elements params.
proc ::celdra::size::cellCircuit {state setting {rename {}}} {
    variable sizes
    variable signalNets
    variable phi2Nets
    variable resSegments

    set nodes {}
    set elements {}
    set params [dict create]
    set op [dict get $state op]

    # Refuse a rename of a device that the cell does not hold, which would open nothing
    foreach name [dict keys $rename] {
        if {![dict exists $sizes $name] || [dict get $sizes $name model] ni {sg13_lv_nmos sg13_lv_pmos}
                || ![dict exists $op $name]} {
            Fail "cannot move the gate of $name, which is no transistor of the cell"
        }
    }

    # Transistors
    dict for {name device} $sizes {
        set model [dict get $device model]
        if {$model ni {sg13_lv_nmos sg13_lv_pmos} || ![dict exists $op $name]} {
            continue
        }
        set mapped [lmap net [dict get $device nets] {expr {$net in $signalNets ? $net : "0"}}]
        lassign $mapped d g s b
        if {[dict exists $rename $name]} {
            set g [dict get $rename $name]
        }
        if {$d eq "0" && $g eq "0" && $s eq "0"} {
            continue
        }
        set p [smallSignal $name [dict get $op $name]]
        dict set params $name $p
        dict with p {}
        lappend elements [list T $name.gm $d $s $g $s $gm]
        lappend elements [list G $name.gds $d $s $gds]
        if {$b ne $s} {
            lappend elements [list T $name.gmb $d $s $b $s $gmb]
            lappend elements [list C $name.csb $s $b $csb]
        }
        lappend elements [list C $name.cgs $g $s $cgs]
        lappend elements [list C $name.cgd $g $d $cgd]
        lappend elements [list C $name.cdb $d $b $cdb]
    }

    # Miller branches, CMFB capacitors and the lumped Miller resistors
    set chains [dict create]
    dict for {name device} $sizes {
        set model [dict get $device model]
        set nets [dict get $device nets]
        if {$model eq "cap_cmim"} {
            set value [mimValue [dict get $device w] [dict get $device l] $setting]
            set nets [lmap net $nets {expr {[dict exists $phi2Nets $net] ? [dict get $phi2Nets $net] : $net}}]
            set nets [lmap net $nets {expr {$net in $signalNets ? $net : "0"}}]
            if {$nets eq {0 0}} {
                continue
            }
            lappend elements [list C $name {*}$nets $value]
            dict set params $name [dict create c $value]
        } elseif {$model eq "rppd"} {
            regexp {^(XRz[xy][12])[a-d]$} $name -> chain
            lassign [rppdValue [dict get $device w] [dict get $device l] $setting] r end
            dict lappend chains $chain [list [lindex $nets 0] [lindex $nets 1] $r $end]
        }
    }
    dict for {chain segments} $chains {
        if {[llength $segments] != $resSegments} {
            Fail "$chain has [llength $segments] segments, not $resSegments"
        }
        set from [lindex $segments 0 0]
        set to [lindex $segments end 1]
        set r 0.0
        set c 0.0
        foreach segment $segments {
            set r [expr {$r + [lindex $segment 2]}]
            set c [expr {$c + 2.0 * [lindex $segment 3]}]
        }
        lappend elements [list G $chain $from $to [expr {1.0 / $r}]]
        lappend elements [list C $chain.from $from 0 [expr {$c / 2.0}]]
        lappend elements [list C $chain.to $to 0 [expr {$c / 2.0}]]
        dict set params $chain [dict create r $r c $c]
    }

    # Nodes that the elements use
    foreach element $elements {
        set count [expr {[lindex $element 0] eq "T" ? 4 : 2}]
        foreach net [lrange $element 2 [expr {1 + $count}]] {
            if {$net ne "0" && $net ni $nodes} {
                lappend nodes $net
            }
        }
    }
    return [dict create nodes $nodes elements $elements params $params]
}

# Add elements and nodes to a circuit
proc ::celdra::size::Extend {circuit elements {nodes {}}} {
    foreach node $nodes {
        if {$node ni [dict get $circuit nodes]} {
            dict lappend circuit nodes $node
        }
    }
    dict set circuit elements [concat [dict get $circuit elements] $elements]
    return $circuit
}

# Benches of the model

# Open-loop differential circuit: ideal differential drive of 1 V and a
# load on each output
proc ::celdra::size::openLoop {cell load} {
    return [Extend $cell [list \
        [list V vinp inp 0 0.5] [list V vinn inn 0 -0.5] \
        [list C cloadp outp 0 $load] [list C cloadn outn 0 $load]]]
}

# Common-mode loop opened at the gate of Mcm by a series source of 1 V,
# as an injection between vf and the gate would measure it. The loop gain
# is -v(vf)/v(vfg). At 1 pF vinp and vinn hold the inputs. With integrating
# set, the network is that of the settle bench during the step: CS from each
# input to AC ground (its plate is held by its source), CI from each input to
# the opposite output, and the inputs free but for the DC loop's resistors
# and the released common-mode hold, so the input common mode follows the
# output common mode through CI.
proc ::celdra::size::commonModeLoop {state setting {integrating 0}} {
    variable loadCap
    variable samplingCap
    variable integratingCap
    variable releasedHold
    variable inputResistance
    set cell [cellCircuit $state $setting {XMcm vfg}]
    set elements [list [list V vinj vfg vf 1.0] \
        [list C cloadp outp 0 $loadCap] [list C cloadn outn 0 $loadCap]]
    if {!$integrating} {
        return [Extend $cell [concat {{V vinp inp 0 0.0} {V vinn inn 0 0.0}} $elements] {vfg}]
    }
    set hold [expr {-0.5 * $releasedHold}]
    lappend elements \
        [list C csp inp 0 $samplingCap] [list C csn inn 0 $samplingCap] \
        [list C cip inp outn $integratingCap] [list C cin inn outp $integratingCap] \
        [list G rbp inp 0 [expr {1.0 / $inputResistance}]] [list G rbn inn 0 [expr {1.0 / $inputResistance}]] \
        [list T gcmpa 0 inp inp 0 $hold] [list T gcmpb 0 inp inn 0 $hold] \
        [list T gcmna 0 inn inp 0 $hold] [list T gcmnb 0 inn inn 0 $hold]
    return [Extend $cell $elements {vfg}]
}

# The first integrator in its integrating phase, as the settle bench holds
# it during the step: CS from each sampling plate to its input, CI from each
# input to the opposite output, the DC loop's resistors and the released
# common-mode hold on the inputs, and a step of the given height on each
# plate in opposite senses.
proc ::celdra::size::integrator {cell height} {
    variable loadCap
    variable samplingCap
    variable integratingCap
    variable releasedHold
    variable inputResistance
    set hold [expr {-0.5 * $releasedHold}]
    return [Extend $cell [list \
        [list V vsp sp 0 $height] [list V vsn sn 0 [expr {-$height}]] \
        [list C csp inp sp $samplingCap] [list C csn inn sn $samplingCap] \
        [list C cip inp outn $integratingCap] [list C cin inn outp $integratingCap] \
        [list G rbp inp 0 [expr {1.0 / $inputResistance}]] [list G rbn inn 0 [expr {1.0 / $inputResistance}]] \
        [list T gcmpa 0 inp inp 0 $hold] [list T gcmpb 0 inp inn 0 $hold] \
        [list T gcmna 0 inn inp 0 $hold] [list T gcmnb 0 inn inn 0 $hold] \
        [list C cloadp outp 0 $loadCap] [list C cloadn outn 0 $loadCap]] {sp sn}]
}

# Loop of the first integrator in its integrating phase, broken at the gates
# of the input pair. The cell comes with the gates of the pair on gatep and
# gaten. CS runs from each input to AC ground (its plate held), CI from each
# input to the opposite output, the input common mode is held through 1 mS
# as in the loopgain bench, and each output carries 1 pF. vinjp and vinjn
# inject half of a differential 1 V between each input (the network side)
# and its gate, so the loop gain is -(v(inp) - v(inn))/(v(gatep) - v(gaten)).
# The gates load the network far less than the network drives them, which
# keeps the injection close to the loop gain.
proc ::celdra::size::integratorLoop {cell} {
    variable loadCap
    variable samplingCap
    variable integratingCap
    variable inputHold
    foreach gate {gatep gaten} {
        if {$gate ni [dict get $cell nodes]} {
            Fail "the cell has no gate on $gate, so the loop of the first integrator is not broken"
        }
    }
    set hold [expr {-0.5 * $inputHold}]
    return [Extend $cell [list \
        [list V vinjp gatep inp 0.5] [list V vinjn gaten inn -0.5] \
        [list C csp inp 0 $samplingCap] [list C csn inn 0 $samplingCap] \
        [list C cip inp outn $integratingCap] [list C cin inn outp $integratingCap] \
        [list T gcmpa 0 inp inp 0 $hold] [list T gcmpb 0 inp inn 0 $hold] \
        [list T gcmna 0 inn inp 0 $hold] [list T gcmnb 0 inn inn 0 $hold] \
        [list C cloadp outp 0 $loadCap] [list C cloadn outn 0 $loadCap]] {inp inn}]
}

# The cell with the gates of the input pair moved to gatep and gaten, for
# integratorLoop. Refuses a pair whose gates are not on inp and inn.
proc ::celdra::size::loopCell {state setting} {
    variable sizes
    variable loopGates
    set rename [dict create]
    dict for {name nets} $loopGates {
        lassign $nets from to
        if {![dict exists $sizes $name]} {
            Fail "the cell has no $name, whose gate the loop of the first integrator is broken at"
        }
        set gate [lindex [dict get $sizes $name nets] 1]
        if {$gate ne $from} {
            Fail "$name has its gate on '$gate', not on $from"
        }
        dict set rename $name $to
    }
    return [cellCircuit $state $setting $rename]
}

# Loop gain -(v(a) - v(a2))/(v(b) - v(b2)) of a circuit broken by injection,
# with network = {a a2} and gate = {b b2}, as a list of {f re im}
proc ::celdra::size::loopResponse {circuit frequencies network gate} {
    set stamped [::celdra::linear::stamp $circuit]
    set response {}
    foreach f $frequencies {
        lassign [lindex [::celdra::linear::solveAt $stamped $f] 0] xr xi
        lassign [::celdra::linear::difference $stamped $xr $xi {*}$network] ar ai
        lassign [::celdra::linear::difference $stamped $xr $xi {*}$gate] br bi
        set d [expr {$br * $br + $bi * $bi}]
        if {$d == 0.0} {
            Fail "the gate side of the loop is at rest at [format %.4g $f] Hz"
        }
        lappend response [list $f [expr {-($ar * $br + $ai * $bi) / $d}] [expr {-($ai * $br - $ar * $bi) / $d}]]
    }
    return $response
}

# Load that the integrator puts on each output: 1 pF and CI in series with
# CS and the input capacitance
proc ::celdra::size::integratingLoad {cell} {
    variable loadCap
    variable samplingCap
    variable integratingCap
    set input [dict get $cell params XMin1]
    set cin [expr {[dict get $input cgs] + [dict get $input cgd]}]
    set other [expr {$samplingCap + $cin}]
    return [expr {$loadCap + $integratingCap * $other / ($integratingCap + $other)}]
}

# Share of the output common mode that the free inputs follow through CI:
# CI/(CI + CS + Cin), with the gate capacitance of one input device
proc ::celdra::size::inputFollow {cell} {
    variable samplingCap
    variable integratingCap
    set input [dict get $cell params XMin1]
    set cin [expr {[dict get $input cgs] + [dict get $input cgd]}]
    return [expr {$integratingCap / ($integratingCap + $samplingCap + $cin)}]
}

# Predictions

# Small-signal figures of one corner: open loop at 1 pF and at the
# integrating-phase load, stage gains, the common-mode loop at both loads,
# slew, settling and noise. jumps 0 leaves out the common-mode jumps of the
# large-signal step, which a compensation scan does not report. Returns a
# dict of figures in SI units.
proc ::celdra::size::smallSignalFigures {sized corners corner state {jumps 1}} {
    variable sizes
    variable table
    variable loadCap
    variable perDecade
    variable lowest
    variable highest
    set sizes $sized
    set table [::celdra::corners::tableCorner $corners $corner]
    set setting [dict get $corners $corner]
    set frequencies [::celdra::linear::decades $lowest $highest $perDecade]
    set figures [dict create]

    # Open loop at 1 pF
    set cell [cellCircuit $state $setting]
    set circuit [openLoop $cell $loadCap]
    set stamped [::celdra::linear::stamp $circuit]
    set response {}
    set first {}
    foreach f $frequencies {
        lassign [lindex [::celdra::linear::solveAt $stamped $f] 0] xr xi
        lassign [::celdra::linear::difference $stamped $xr $xi outp outn] re im
        lappend response [list $f $re $im]
        if {$first eq ""} {
            set first [::celdra::linear::difference $stamped $xr $xi y1 y2]
        }
    }
    set open [Read $response "open loop at 1 pF, $corner"]
    dict set figures dc_gain_db [dict get $open dc_gain_db]
    dict set figures gbw [dict get $open ugf_hz]
    dict set figures pm_deg [dict get $open pm_deg]
    set gain1 [expr {20.0 * log10(hypot([lindex $first 0], [lindex $first 1]))}]
    dict set figures gain1_db $gain1
    dict set figures gain2_db [expr {[dict get $open dc_gain_db] - $gain1}]

    # Output pole and zero at 1 pF
    set found [poles $cell $loadCap]
    dict set figures p2 [dict get $found p2]
    dict set figures zero [dict get $found zero]
    dict set figures gm2 [dict get $found gm2]
    dict set figures rz [dict get $found rz]

    # Open loop at the integrating-phase load
    set load [integratingLoad $cell]
    dict set figures load_int $load
    set heavy [Read [::celdra::linear::ac [openLoop $cell $load] $frequencies outp outn] "open loop at the integrating-phase load, $corner"]
    dict set figures gbw_int [dict get $heavy ugf_hz]
    dict set figures pm_int_deg [dict get $heavy pm_deg]

    # Loop of the first integrator in its integrating phase
    set loop [Read [loopResponse [integratorLoop [loopCell $state $setting]] $frequencies {inp inn} {gatep gaten}] \
        "loop of the first integrator, $corner"]
    dict set figures loop_dc_gain_db [dict get $loop dc_gain_db]
    dict set figures loop_gbw [dict get $loop ugf_hz]
    dict set figures loop_pm_deg [dict get $loop pm_deg]

    # Common-mode loop at 1 pF
    set response [loopResponse [commonModeLoop $state $setting] $frequencies vf vfg]
    set cm [Read $response "common-mode loop, $corner"]
    dict set figures cm_dc_gain_db [dict get $cm dc_gain_db]
    dict set figures cm_gbw [dict get $cm ugf_hz]
    dict set figures cm_pm_deg [dict get $cm pm_deg]

    # Common-mode loop at the integrating network, read at its crossing alone
    set response [loopResponse [commonModeLoop $state $setting 1] $frequencies vf vfg]
    set cm [Read $response "common-mode loop at the integrating-phase load, $corner" crossing]
    dict set figures cm_gbw_int [dict get $cm ugf_hz]
    dict set figures cm_pm_int_deg [dict get $cm pm_deg]

    # Slew, settling and noise
    set figures [dict merge $figures [settling $cell $state $jumps]]
    set figures [dict merge $figures [noise $cell $setting $frequencies]]
    return $figures
}

# readout, or another reader of ::celdra::linear, with the place named in its message
proc ::celdra::size::Read {response what {reader readout}} {
    if {[catch {::celdra::linear::$reader $response} result]} {
        Fail "$what: $result"
    }
    return $result
}

# Slew of each output and settling in the first integrator, for the rising
# and the falling step. In the settle bench the rising step raises inp, so
# Min1 turns off: Mcn1 then carries Iab + tail/2 against Iab from Msrc1, and
# outp rises at tail/(2 Cc). Mcn2 would carry Iab - tail/2, so it cuts off
# once the tail half exceeds Iab, and outn falls at Iab/Cc. The falling step
# lowers inp and turns Min2 off, so by the same argument outn rises at
# tail/(2 Cc) and outp falls at min(Iab, tail/2)/Cc. The linear step
# response of the integrator, taken from where its slope falls to the
# differential slew rate, is added to the time spent slewing. Rates are
# magnitudes in V/s. With jumps set, the common-mode jump of each step comes
# from the large-signal transient of commonModeJump, signed and positive
# where the common mode rises.
proc ::celdra::size::settling {cell state {jumps 1}} {
    variable stepHeight
    variable settleBand
    variable settleWindow
    variable settleStep

    set tail [dict get $state figures tail]
    set src [dict get $state figures src]
    set cc 0.0
    foreach name {XCcx1 XCcy1} {
        set cc [expr {$cc + [dict get $cell params $name c]}]
    }
    set rise [expr {$tail / (2.0 * $cc)}]
    set fall [expr {min($src, $tail / 2.0) / $cc}]
    set rate [expr {$rise + $fall}]
    set result [dict create cc $cc]

    # Each edge: suffix of its figures, sign of the plate step and the signed rates of outp and outn
    foreach {suffix sign outp outn} [list "" 1.0 $rise [expr {-$fall}] _fall -1.0 [expr {-$fall}] $rise] {
        set rows [::celdra::linear::step [integrator $cell [expr {$sign * $stepHeight}]] \
            [expr {2.0 * $settleWindow}] $settleStep outp outn]
        lassign [slewSettle $rows $rate $settleBand] size slewing linear
        dict set result slew${suffix}_outp [expr {abs($outp)}]
        dict set result slew${suffix}_outn [expr {abs($outn)}]
        dict set result step${suffix}_v $size
        dict set result slewing${suffix}_s $slewing
        dict set result linear${suffix}_s $linear
        dict set result settle${suffix} [expr {$slewing + $linear}]
        if {$jumps} {
            dict set result cm_jump${suffix} [dict get [commonModeJump $cell $state $sign] jump]
        }
    }
    return $result
}

# Settling of a step response with slewing. rows is the linear response,
# {t v} from the step, and rate the slew rate in V/s. Where the linear
# response would move faster than the slew rate, the output slews until the
# slope of the linear response has fallen back to the rate, and the rest
# follows the linear response from there. Returns {step slewing linear} in
# V and s; the settling time is slewing + linear.
proc ::celdra::size::slewSettle {rows rate band} {
    if {[llength $rows] < 3} {
        Fail "a step response needs at least three points"
    }
    if {![::celdra::finite $rate] || $rate <= 0} {
        Fail "slew rate $rate is not a positive number"
    }
    set final [lindex $rows end 1]
    set size [expr {abs($final)}]
    if {$size < 1e-6} {
        Fail "the step response ends at [format %.3g $final] V"
    }

    # Last time outside the band, and where the slope first falls to the slew rate after its peak
    set tolerance [expr {$band * $size}]
    set last 0.0
    set handover ""
    set remaining $size
    set peak 0.0
    set previous [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        lassign $previous t0 v0
        lassign $row t1 v1
        if {abs($v1 - $final) > $tolerance} {
            set last $t1
        }
        set slope [expr {abs($v1 - $v0) / ($t1 - $t0)}]
        set peak [expr {max($peak, $slope)}]
        if {$handover eq "" && $slope < $rate && $peak >= $rate} {
            set handover $t1
            set remaining [expr {abs($final - $v1)}]
        }
        set previous $row
    }
    set end [lindex $rows end 0]
    if {$last >= $end - 0.25 * $end} {
        Fail [format "the step response has not settled by %.0f ns, three quarters of its length" [expr {0.75e9 * $end}]]
    }

    # Slewing covers the step less what the linear response has left at the handover
    if {$handover eq ""} {
        return [list $size 0.0 $last]
    }
    return [list $size [expr {max($size - $remaining, 0.0) / $rate}] [expr {max($last - $handover, 0.0)}]]
}

# Input-referred noise from 100 Hz to 10 kHz, with the share of each device.
# Every transistor and resistor of the circuit adds its own noise current,
# and its transfer to the differential output is referred to the input
# through the differential gain.
proc ::celdra::size::noise {cell setting frequencies} {
    variable noiseLow
    variable noiseHigh
    variable noisePerDecade
    variable boltzmann
    set circuit [openLoop $cell 1e-12]
    set stamped [::celdra::linear::stamp $circuit]
    set kelvin [expr {[dict get $setting temp] + 273.15}]

    # Noise sources: name, nodes and density terms
    set sources {}
    foreach element [dict get $cell elements] {
        lassign $element kind name
        if {$kind eq "T" && [string match *.gm $name]} {
            set device [string range $name 0 end-3]
            set p [dict get $cell params $device]
            lappend sources [list $device [lindex $element 2] [lindex $element 3] [dict get $p sid] [dict get $p sfl]]
        } elseif {$kind eq "G" && [regexp {^XRz[xy][12]$} $name]} {
            lappend sources [list $name [lindex $element 2] [lindex $element 3] \
                [expr {4.0 * $boltzmann * $kelvin * [lindex $element 4]}] 0.0]
        }
    }
    set injections [lmap source $sources {lrange $source 1 2}]

    # Input-referred density at each frequency
    set points [::celdra::linear::decades $noiseLow $noiseHigh $noisePerDecade]
    set densities {}
    set shares [dict create]
    foreach f $points {
        set solutions [::celdra::linear::solveAt $stamped $f]
        lassign [lindex $solutions 0] xr xi
        lassign [::celdra::linear::difference $stamped $xr $xi outp outn] gr gi
        set gain2 [expr {$gr * $gr + $gi * $gi}]
        set total 0.0
        set parts [dict create]
        foreach source $sources transfer [::celdra::linear::transfers $stamped $f $injections outp outn] {
            lassign $source name - - thermal flicker
            lassign $transfer hr hi
            set density [expr {($hr * $hr + $hi * $hi) * ($thermal + $flicker / $f) / $gain2}]
            set total [expr {$total + $density}]
            dict set parts $name $density
        }
        lappend densities [list $f $total $parts]
    }

    # Integrate over frequency
    set power 0.0
    set previous ""
    foreach row $densities {
        lassign $row f total parts
        if {$previous ne ""} {
            lassign $previous f0 total0 parts0
            set width [expr {$f - $f0}]
            set power [expr {$power + 0.5 * $width * ($total + $total0)}]
            dict for {name value} $parts {
                set before [expr {[dict exists $shares $name] ? [dict get $shares $name] : 0.0}]
                dict set shares $name [expr {$before + 0.5 * $width * ($value + [dict get $parts0 $name])}]
            }
        }
        set previous $row
    }
    set result [dict create noise [expr {sqrt($power)}] noise_shares [dict create]]
    dict for {name value} $shares {
        dict set result noise_shares $name [expr {$value / $power}]
    }
    return $result
}

# Output pole and Miller zero

# Output pole at 1 pF and the zero of the split Miller branches. X and Y
# move together in the signal band, so both branches of one output act as
# Cc in series with Rz/2, and the zero lies at 1/(2 pi Cc (Rz/2 - 1/gm2)),
# in the left half plane once Rz/2 exceeds 1/gm2. The output pole is
# gm2 Cc / (2 pi (C1 C2 + Cc (C1 + C2))), with C1 at X and Y together and
# C2 at the output. Returns a dict gm2 c1 c2 cc rz p2 zero (Hz, signed).
proc ::celdra::size::poles {cell load} {
    set params [dict get $cell params]
    set gm2 [expr {[dict get $params XMoutp1 gm] + [dict get $params XMoutn1 gm]}]
    set cc [expr {[dict get $params XCcx1 c] + [dict get $params XCcy1 c]}]
    set rz [dict get $params XRzx1 r]
    set inner {x1 y1}
    set c1 0.0
    set c2 $load
    foreach element [dict get $cell elements] {
        lassign $element kind name a b
        if {$kind ne "C" || [string match XCc* $name]} {
            continue
        }
        set value [lindex $element end]
        if {($a in $inner) != ($b in $inner)} {
            if {"outp" in [list $a $b]} {
                set cc [expr {$cc + $value}]
            } else {
                set c1 [expr {$c1 + $value}]
            }
        } elseif {"outp" in [list $a $b] && [lsearch -regexp [list $a $b] {^c[xy]1$}] < 0} {
            set c2 [expr {$c2 + $value}]
        }
    }
    set twoPi [expr {2.0 * acos(-1)}]
    set p2 [expr {$gm2 * $cc / ($twoPi * ($c1 * $c2 + $cc * ($c1 + $c2)))}]
    set lag [expr {$rz / 2.0 - 1.0 / $gm2}]
    set zero [expr {$lag == 0.0 ? 1e300 : 1.0 / ($twoPi * $cc * $lag)}]
    return [dict create gm2 $gm2 c1 $c1 c2 $c2 cc $cc rz $rz p2 $p2 zero $zero]
}

# Compensation rules

# Draw Cc (both branches of one output) and Rz (one branch) into a sized cell
proc ::celdra::size::drawCompensation {sized cc rz} {
    set side [CapSide [expr {$cc / 2.0}]]
    foreach name {XCcx1 XCcy1 XCcx2 XCcy2} {
        dict set sized $name w $side
        dict set sized $name l $side
    }
    dict for {name device} $sized {
        if {[string match XRz* $name]} {
            dict set sized $name l [ResLength $rz [dict get $device w]]
        }
    }
    return $sized
}

# Readout of the open loop at 1 pF of a sized cell at a solved corner
proc ::celdra::size::openLoopReadout {sized corners corner state} {
    variable sizes
    variable table
    variable loadCap
    variable perDecade
    variable lowest
    variable highest
    set sizes $sized
    set table [::celdra::corners::tableCorner $corners $corner]
    set cell [cellCircuit $state [dict get $corners $corner]]
    set response [::celdra::linear::ac [openLoop $cell $loadCap] \
        [::celdra::linear::decades $lowest $highest $perDecade] outp outn]
    return [Read $response "open loop at 1 pF, $corner"]
}

# Size Cc and Rz by the rules of the intent. Rz puts the Miller zero at the
# given multiple of the output pole at 1 pF at the typical corner, and Cc
# puts the unity-gain frequency at the given corner on its target. Rz is
# placed again for every Cc that the search tries, because a zero placed for
# another Cc can hold the gain above 0 dB far past the crossover.
# Returns {sized cc rz}.
proc ::celdra::size::compensate {sized intent corners states progress} {
    set values [dict get $intent values]
    set cc [Placeholder $intent cc]
    set rz [Placeholder $intent rz]
    set ccRule [dict exists $values cc gbw]
    set rzRule [dict exists $values rz zero]
    if {!$ccRule && !$rzRule} {
        return [list $sized $cc $rz]
    }
    if {!$ccRule} {
        set rz [ZeroRule $sized $intent $corners $states $cc]
        Say $progress [format "compensation: Rz %.2f kOhm per branch for Cc %.1f fF per output" [expr {$rz / 1e3}] [expr {$cc * 1e15}]]
        return [list [drawCompensation $sized $cc $rz] $cc $rz]
    }

    set corner [dict get $values cc corner]
    if {![dict exists $corners $corner] || ![dict exists $states $corner]} {
        Fail "capacitor cc: unknown corner $corner (known: [join [dict keys $corners] {, }])"
    }
    set target [dict get $values cc gbw]

    # Bracket the target on a coarse grid, then halve the bracket on a log scale.
    # Take the largest Cc that reaches the target, because for a tiny Cc the zero
    # rule draws so large an Rz that the unity-gain frequency falls again.
    set grid {}
    for {set i 0} {$i <= 20} {incr i} {
        lappend grid [expr {50e-15 * 100.0 ** ($i / 20.0)}]
    }
    set gains [lmap edge $grid {CompensatedGbw $sized $intent $corners $states $corner $edge $rz $rzRule}]
    set bracket ""
    for {set i [expr {[llength $grid] - 2}]} {$i >= 0} {incr i -1} {
        if {[lindex $gains $i] >= $target && [lindex $gains [expr {$i + 1}]] < $target} {
            set bracket $i
            break
        }
    }
    if {$bracket eq ""} {
        set span [format "no Cc from %.0f fF to %.1f pF gives %.2f MHz at %s" \
            [expr {[lindex $grid 0] * 1e15}] [expr {[lindex $grid end] * 1e12}] [expr {$target / 1e6}] $corner]
        if {[lindex $gains end] >= $target} {
            Fail [format "capacitor cc: %s (%.2f MHz at %.1f pF)" $span [expr {[lindex $gains end] / 1e6}] [expr {[lindex $grid end] * 1e12}]]
        }
        Fail [format "capacitor cc: %s (at most %.2f MHz)" $span [expr {[tcl::mathfunc::max {*}$gains] / 1e6}]]
    }
    set low [lindex $grid $bracket]
    set high [lindex $grid [expr {$bracket + 1}]]
    while {$high / $low > 1.002} {
        set middle [expr {sqrt($low * $high)}]
        if {[CompensatedGbw $sized $intent $corners $states $corner $middle $rz $rzRule] >= $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set cc [expr {sqrt($low * $high)}]
    if {$rzRule} {
        set rz [ZeroRule $sized $intent $corners $states $cc]
    }
    Say $progress [format "compensation: Cc %.1f fF per output, Rz %.2f kOhm per branch" [expr {$cc * 1e15}] [expr {$rz / 1e3}]]
    return [list [drawCompensation $sized $cc $rz] $cc $rz]
}

# Unity-gain frequency at a corner with a given Cc, and Rz by its rule or as given
# A Cc so small that the zero rule finds no Rz reaches no unity-gain frequency.
proc ::celdra::size::CompensatedGbw {sized intent corners states corner cc rz rzRule} {
    if {$rzRule} {
        try {
            set rz [ZeroRule $sized $intent $corners $states $cc]
        } trap {CELDRA SIZE UNSETTLED} {} {
            return 0.0
        }
    }
    return [dict get [openLoopReadout [drawCompensation $sized $cc $rz] $corners $corner [dict get $states $corner]] ugf_hz]
}

# Rz of one branch that puts the zero at the intent's multiple of the output
# pole at 1 pF at the typical corner, for a given Cc
# The substrate capacitance of the rppd chain loads X and Y and so moves the
# output pole with Rz, so Rz is placed again with its own chain drawn until it
# moves by less than 0.1 %.
proc ::celdra::size::ZeroRule {sized intent corners states cc} {
    variable sizes
    variable table
    variable loadCap
    set typical [lindex [dict keys $corners] 0]
    set table [::celdra::corners::tableCorner $corners $typical]
    set rz [Placeholder $intent rz]
    for {set i 0} {$i < 10} {incr i} {
        set sizes [drawCompensation $sized $cc $rz]
        set cell [cellCircuit [dict get $states $typical] [dict get $corners $typical]]
        set found [poles $cell $loadCap]
        set zero [expr {[dict get $intent values rz zero] * [dict get $found p2]}]
        set next [expr {2.0 * (1.0 / (2.0 * acos(-1) * [dict get $found cc] * $zero) + 1.0 / [dict get $found gm2])}]
        if {abs($next - $rz) <= 1e-3 * $rz} {
            return $next
        }
        set rz $next
    }
    return -code error -errorcode {CELDRA SIZE UNSETTLED} \
        [format "the zero rule does not settle on an Rz for Cc %.1f fF (last %.2f kOhm)" [expr {$cc * 1e15}] [expr {$rz / 1e3}]]
}

# Predicted figures against the binding rows of the specification

# The predicted value of a row at a corner, as {low high} in the row's unit.
# A row that gives a spread is judged at both ends.
proc ::celdra::size::predictedRow {row result} {
    set small [dict get $result small]
    set figure [dict get $row figure]
    set statistic [expr {[dict exists $row statistic] ? [dict get $row statistic] : ""}]
    set sampled [dict exists $row samples]
    switch -- $figure {
        ac.gain_db      { set value [dict get $small dc_gain_db] }
        ac.gbw_mhz      { set value [expr {[dict get $small gbw] / 1e6}] }
        ac.pm_deg       { set value [dict get $small pm_deg] }
        settle.settle_ns {
            # Judge the slower of the rising and the falling step
            foreach key {settle settle_fall} {
                if {![dict exists $small $key] || ![::celdra::finite [dict get $small $key]]} {
                    Fail "row [dict get $row name]: no predicted $key to judge"
                }
            }
            return [lsort -real [list [expr {[dict get $small settle] * 1e9}] [expr {[dict get $small settle_fall] * 1e9}]]]
        }
        noise.noise_uvrms { set value [expr {[dict get $small noise] * 1e6}] }
        op.supply_ua {
            set at state
            if {[dict exists $row at vdd]} {
                set vdd [dict get $row at vdd]
                if {[::celdra::finite $vdd] && abs($vdd - 1.2) < 1e-9} {
                    set at nominal
                } elseif {![::celdra::finite $vdd] || abs($vdd - [dict get $result state nodes vdd]) > 1e-9} {
                    Fail "row [dict get $row name]: the tool predicts the supply current at 1.2 V and at the corner's own supply, not at $vdd V"
                }
            }
            set value [expr {[dict get $result $at figures supply] * 1e6}]
            if {$sampled} {
                if {$statistic ne "3sigma"} {
                    Fail "row [dict get $row name]: the tool predicts the 3sigma statistic only, not '$statistic'"
                }
                set value [expr {$value + 3e6 * [dict get $result supply_sigma]}]
            }
        }
        offset.offset_mv {
            if {!$sampled || $statistic ne "3sigma"} {
                Fail "row [dict get $row name]: the tool predicts the offset as a 3sigma spread only"
            }
            set spread [expr {3e3 * [dict get $result offset_sigma]}]
            return [list [expr {-$spread}] $spread]
        }
        default {
            return ""
        }
    }
    return [list $value $value]
}

# Judge every binding row at every corner. Returns {corner row text} for
# each miss; a binding row whose figure the tool does not predict fails.
proc ::celdra::size::predictedSpec {limits results} {
    set document [::celdra::corners::document $limits]
    if {![dict exists $document spec]} {
        Fail "$limits: no \[\[spec\]\] rows"
    }
    set missed {}
    foreach row [dict get $document spec] {
        if {[dict exists $row stretch] && [dict get $row stretch]} {
            continue
        }
        set name [dict get $row name]
        dict for {corner result} $results {
            set range [predictedRow $row $result]
            if {$range eq ""} {
                Fail "$limits: the tool predicts no figure for the binding row $name ([dict get $row figure])"
            }
            lassign $range low high
            foreach key {min max} {
                if {[dict exists $row $key] && ![::celdra::finite [dict get $row $key]]} {
                    Fail "$limits: row $name has $key '[dict get $row $key]', which is not a number"
                }
            }
            set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
            if {[dict exists $row min] && $low < [dict get $row min]} {
                lappend missed [list $corner $name [format "predicted %.4g%s against at least %s" $low $unit [dict get $row min]]]
            }
            if {[dict exists $row max] && $high > [dict get $row max]} {
                lappend missed [list $corner $name [format "predicted %.4g%s against at most %s" $high $unit [dict get $row max]]]
            }
        }
    }
    return $missed
}

# Compensation scan

# Predict the unity-gain frequency, phase margin and settling of a netlist
# with every pair of Cc (both branches of one output) and Rz (one branch)
# at the given corners. Returns the lines of a tab-separated table.
proc ::celdra::size::scan {args} {
    variable root
    variable folder
    variable Intent
    set options [::celdra::options [dict create \
        -netlist [file join $root designs opamp1 opamp1.spice] \
        -intent [file join $root designs opamp1 intent.tcl] \
        -limits [file join $root signoff opamp1.limits.toml] \
        -tables "" \
        -cc {} -rz {} -corners {tt ss_hot ff_cold} -progress 1] $args]
    set folder [dict get $options -tables]
    set progress [dict get $options -progress]
    set Intent [intent [dict get $options -intent]]
    set Intent [dict replace $Intent currents [Currents $Intent]]
    set corners [::celdra::corners::read [dict get $options -limits]]
    set sized [readNetlist [dict get $options -netlist]]
    foreach key {-cc -rz} {
        if {[llength [dict get $options $key]] == 0} {
            Fail "scan needs a list of values for $key"
        }
        foreach value [dict get $options $key] {
            Value $value "scan $key"
        }
    }

    # Solve each corner once, since neither Cc nor Rz moves the DC state
    set states [dict create]
    foreach corner [dict get $options -corners] {
        if {![dict exists $corners $corner]} {
            Fail "unknown corner $corner (known: [join [dict keys $corners] {, }])"
        }
        Say $progress "solving $corner"
        dict set states $corner [solve $sized $corners $corner [dict get $corners $corner vdd]]
    }

    set header {cc_ff rz_kohm}
    foreach corner [dict keys $states] {
        lappend header $corner.gbw_mhz $corner.pm_deg $corner.gbw_int_mhz $corner.pm_int_deg $corner.settle_ns
    }
    set lines [list [join $header \t]]
    foreach cc [dict get $options -cc] {
        foreach rz [dict get $options -rz] {
            set cc [Value $cc "scan -cc"]
            set rz [Value $rz "scan -rz"]
            set trial [drawCompensation $sized $cc $rz]
            set row [list [Number [expr {$cc * 1e15}]] [Number [expr {$rz / 1e3}]]]
            dict for {corner state} $states {
                set f [smallSignalFigures $trial $corners $corner $state 0]
                lappend row [Number [expr {[dict get $f gbw] / 1e6}]] [Number [dict get $f pm_deg]] \
                    [Number [expr {[dict get $f gbw_int] / 1e6}]] [Number [dict get $f pm_int_deg]] \
                    [Number [expr {[dict get $f settle] * 1e9}]]
            }
            Say $progress "Cc [lindex $row 0] fF, Rz [lindex $row 1] kOhm done"
            lappend lines [join $row \t]
        }
    }
    return $lines
}
