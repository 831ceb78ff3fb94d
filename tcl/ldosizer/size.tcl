namespace eval ldosizer::size {
    namespace export read check temperature_factor resistance divider_sigma \
        qfg_window gate_check sigma_check run write

    variable passives_deck [file join $ldosizer::gmid::decks passives.sp]
    variable pass_deck [file join $ldosizer::gmid::decks pass_small_signal.sp]
    variable rest_deck [file join $ldosizer::gmid::decks block_rest.sp]
    variable detector_deck [file join $ldosizer::gmid::decks detectors.sp]

    # The kit's resistor corners: tt, low (ll) and high (hh) resistors and
    # capacitors, with the res_xhigh_po sheet resistance of each.
    variable corners {tt 2000.0 ll 1700.0 hh 2300.0}

    # Temperature coefficients of the res_xhigh_po model card, which ngspice
    # drops; its tc1 depends on the sheet resistance.
    variable xhigh_body {tc1 -1.47e-3 tc1_per_sheet -5e-7 tc2 2.7e-6 tnom 25}
    variable xhigh_head {tc1 -4.3e-4 tc2 -1.3e-5 tnom 25}

    # Pelgrom coefficients of the kit: V um for the devices, fraction um for res_xhigh_po
    variable pelgrom {nfet 8.2e-3 pfet 12e-3 resistor 4.64e-2}

    # the time constant is judged at the res corners, the temperature ends and both together
    variable qfg_points {
        {ll 27} {hh 27} {tt -40} {tt 125} {hh -40} {ll 125}
    }

    # key, kind of every entry of the design file
    variable keys {
        targets.vin                 pair
        targets.vout                positive
        targets.vout_full_load      positive
        targets.vref                positive
        targets.load_currents       list
        targets.load_capacitances   list
        targets.iq                  positive
        targets.iq_hot              positive
        targets.load_edge           positive
        targets.undershoot          positive
        targets.overshoot           positive
        targets.gate_slew           positive
        targets.phase_margin        positive
        targets.sigma_vout          positive
        targets.temperatures        list
        pass.finger_width           positive
        pass.length                 positive
        pass.rows                   count
        pass.margin                 non_negative
        pass.drive_headroom         positive
        pass.drive_vsd              positive
        pass.drive_corners          corners
        pass.leakage_corners        corners
        pass.leakage_vsd            pair
        pass.gate_headroom          positive
        divider.body                positive
        divider.current             positive
        divider.units               count
        divider.dummies             whole
        divider.sigma               positive
        reference.current           positive
        reference.length            positive
        reference.diode_width       positive
        reference.diode_density     positive
        reference.ratio             count
        reference.mirror_width      positive
        reference.mirror_units      count
        reference.body_coefficient  positive
        reference.surface_potential positive
        startup.pullup              size
        startup.pullups             count
        startup.sense_units         count
        startup.inject              size
        bias.tail_units             count
        bias.bn_units               count
        bias.cn_units               count
        bias.n_units                count
        bias.clamp_units            count
        bias.bp_units               count
        bias.p_units                count
        bias.n_shift                positive
        bias.clamp_shift            positive
        bias.bp_shift               positive
        bias.p_shift                positive
        bias.bn_shift               positive
        first.input                 gm_id
        first.sink                  density
        first.ncascode              density
        first.pcascode              density
        first.load                  load
        first.offset_sigma          positive
        first.drain_capacitance     non_negative
        second.current              positive
        second.sink_unit            size
        second.driver               density
        second.pcascode             density
        second.ncascode             density
        second.drain_capacitance    non_negative
        trec.overshoot              size
        trec.clamp                  size
        trec.undershoot             size
        trec.mirror                 size
        trec.swing                  positive
        trec.rest_budget            positive
        qfg.coupling_units          count
        qfg.time_constant           pair
        qfg.coupled_fraction        positive
        compensation.gbw            positive
        compensation.p2_z2          pair
        compensation.c_cc_units     count
        compensation.c_m_units      count
        compensation.r_cc_length    positive
        compensation.r_m_length     positive
        compensation.ea_load        positive
        mim.side                    positive
    }

    # the members of each kind of dict entry
    variable members {
        size    {w l ?m}
        gm_id   {gm_id length unit_width}
        density {density length unit_width}
        load    {unit_width lengths}
    }

    # the decisions of the run, each a line with its basis
    variable decisions {}
}

proc ldosizer::size::fail {message} {
    return -code error -errorcode {LDOSIZER SIZE} $message
}

proc ldosizer::size::decide {line} {
    variable decisions
    lappend decisions $line
}

proc ldosizer::size::read {path} {
    if {[catch {ldosizer::sizes::data $path "design file"} design]} {
        fail $design
    }
    if {[catch {check $design} message]} {
        fail "$path: $message"
    }
    return $design
}

proc ldosizer::size::check {design} {
    variable keys
    variable members

    if {[catch {dict size $design}]} {
        fail "the design file is not a Tcl dict"
    }
    foreach {key kind} $keys {
        if {[catch {dict get $design {*}[split $key .]} value]} {
            fail "missing key $key"
        }
        switch -- $kind {
            positive - non_negative {
                ldosizer::model::bounded $key $value $kind
            }
            count - whole {
                if {![string is entier -strict $value] || $value < ($kind eq "count" ? 1 : 0)} {
                    fail "key $key is not a [expr {$kind eq "count" ? "positive" : ""}] whole number: '$value'"
                }
            }
            pair {
                if {[llength $value] != 2} {
                    fail "key $key must hold two numbers, lower first: '$value'"
                }
                foreach item $value {
                    ldosizer::model::bounded $key $item non_negative
                }
                if {[lindex $value 0] >= [lindex $value 1]} {
                    fail "key $key must hold two numbers, lower first: '$value'"
                }
            }
            list {
                if {[llength $value] == 0} {
                    fail "key $key lists nothing"
                }
                foreach item $value {
                    if {![string is double -strict $item]} {
                        fail "key $key is not a number: '$value'"
                    }
                }
            }
            corners {
                if {[llength $value] == 0 || [llength $value] % 2} {
                    fail "key $key must list corners and temperatures in pairs: '$value'"
                }
                foreach {corner temp} $value {
                    if {$corner ni {tt ss ff sf fs}} {
                        fail "key $key names '$corner', which is not a process corner of the kit"
                    }
                    ldosizer::model::bounded $key $temp any
                }
            }
            default {
                if {[catch {dict size $value}]} {
                    fail "key $key is not a dict"
                }
                foreach member [dict get $members $kind] {
                    set optional [string match ?* $member]
                    set member [string trimleft $member ?]
                    if {![dict exists $value $member]} {
                        if {$optional} continue
                        fail "missing key $key.$member"
                    }
                    if {$member eq "lengths"} {
                        foreach item [dict get $value $member] {
                            ldosizer::model::bounded $key.$member $item positive
                        }
                        continue
                    }
                    ldosizer::model::bounded $key.$member [dict get $value $member] positive
                }
                foreach member [dict keys $value] {
                    if {$member ni [string map {? ""} [dict get $members $kind]]} {
                        fail "unknown key $key.$member"
                    }
                }
            }
        }
    }
    return $design
}

# Resistance factor against the simulated value, which ngspice gives at the
# card's tnom for res_xhigh_po.
proc ldosizer::size::temperature_factor {tc1 tc2 tnom temp} {
    set delta [expr {$temp - $tnom}]
    return [expr {1.0 + $tc1 * $delta + $tc2 * $delta * $delta}]
}

proc ldosizer::size::xhigh_factors {sheet temp} {
    variable xhigh_body
    variable xhigh_head
    set tc1 [expr {[dict get $xhigh_body tc1] + [dict get $xhigh_body tc1_per_sheet] * $sheet}]
    return [list [temperature_factor $tc1 [dict get $xhigh_body tc2] [dict get $xhigh_body tnom] $temp] \
        [temperature_factor [dict get $xhigh_head tc1] [dict get $xhigh_head tc2] [dict get $xhigh_head tnom] $temp]]
}

# The passives at each resistor corner: per-length and head values of each
# resistor body, the MIM unit and the end capacitance of 1000 um of the
# 0.35 um body. The typical corner is also run at the temperature ends for
# res_high_po, whose coefficients ngspice applies.
proc ldosizer::size::passives {design folder} {
    variable passives_deck
    variable corners
    set result {}
    set temperatures [dict get $design targets temperatures]
    set runs {}
    foreach corner [dict keys $corners] {
        lappend runs $corner 27
    }
    foreach temp $temperatures {
        if {$temp != 27} {
            lappend runs tt $temp
        }
    }
    foreach {corner temp} $runs {
        set figures [ldosizer::ngspice::run $passives_deck [file join $folder passives_${corner}_$temp] \
            -corner $corner -temp $temp -params [list side [dict get $design mim side]] \
            -figures {xhigh_0p35_1 xhigh_0p35_2 xhigh_1p41_1 xhigh_1p41_2 high_0p35_1 high_0p35_2 mim_unit_f resistor_end_f}]
        set values {}
        foreach {name short long} {xhigh_0p35 100.0 200.0 xhigh_1p41 100.0 200.0 high_0p35 20.0 40.0} {
            set first [lindex [dict get $figures ${name}_1] 0]
            set second [lindex [dict get $figures ${name}_2] 0]
            set slope [expr {($second - $first) / ($long - $short)}]
            set head [expr {$first - $slope * $short}]
            if {$slope <= 0} {
                fail "$passives_deck at $corner, $temp C: $name does not grow with its length"
            }
            dict set values $name [list slope $slope head $head]
        }
        if {$temp != 27} {
            dict set result temperatures $temp high_0p35 [dict get $values high_0p35]
            continue
        }
        dict set result $corner $values
        dict set result $corner mim [lindex [dict get $figures mim_unit_f] 0]
        dict set result $corner end_per_um [expr {[lindex [dict get $figures resistor_end_f] 0] / 1002.08}]
    }
    return $result
}

# The resistance in silicon of a res_xhigh_po body of a given length at a
# corner and temperature, the temperature coefficient applied by hand.
proc ldosizer::size::resistance {passives corner body length temp} {
    variable corners
    set values [dict get $passives $corner [body_name $body]]
    lassign [xhigh_factors [dict get $corners $corner] $temp] body_factor head_factor
    return [expr {[dict get $values slope] * $length * $body_factor + [dict get $values head] * $head_factor}]
}

proc ldosizer::size::body_name {body} {
    switch -- $body {
        0.35 { return xhigh_0p35 }
        1.41 { return xhigh_1p41 }
    }
    fail "no res_xhigh_po body of $body um is characterised"
}

# The length of whole squares whose resistance at tt, 27 C is nearest the value.
proc ldosizer::size::length_for {passives body value} {
    set values [dict get $passives tt [body_name $body]]
    lassign [xhigh_factors 2000.0 27] body_factor head_factor
    set length [expr {($value - [dict get $values head] * $head_factor) / ([dict get $values slope] * $body_factor)}]
    set squares [expr {max(1, round($length / $body))}]
    return [squares $body $squares]
}

# The length of whole 0.35 um squares of res_high_po whose resistance at
# tt, 27 C is nearest the value.
proc ldosizer::size::high_length_for {passives value} {
    set values [dict get $passives tt high_0p35]
    set length [expr {($value - [dict get $values head]) / [dict get $values slope]}]
    return [squares 0.35 [expr {max(1, round($length / 0.35))}]]
}

proc ldosizer::size::squares {body count} {
    return [expr {double([format %.4f [expr {$body * $count}]])}]
}

proc ldosizer::size::unit {w l {m 1}} {
    set size [list w $w l $l]
    if {$m > 1} {
        lappend size m $m
    }
    return $size
}

# Units of a given width that carry a current at a density, rounded up.
proc ldosizer::size::units_for {current density width} {
    return [expr {max(1, int(ceil($current / ($density * $width) - 1e-6)))}]
}

proc ldosizer::size::format_current {value} {
    return [format "%.3g uA" [expr {$value * 1e6}]]
}

# design procedure step 2
proc ldosizer::size::divider_sigma {vout units body length coefficient} {
    set upper [expr {$units / 3}]
    set lower [expr {$units - $upper}]
    set unit [expr {$coefficient / sqrt($body * $length)}]
    return [expr {$vout * $upper / double($units) * $unit * sqrt(1.0 / $upper + 1.0 / $lower)}]
}

proc ldosizer::size::divider {design passives} {
    variable pelgrom
    set targets [dict get $design targets]
    set choice [dict get $design divider]
    set vout [dict get $targets vout]
    set units [dict get $choice units]
    set body [dict get $choice body]
    if {$units % 3} {
        fail "key divider.units = $units must be a multiple of 3 for a 1:2 divider"
    }
    set unit_value [expr {$vout / ($units * [dict get $choice current])}]
    set length [length_for $passives $body $unit_value]
    set sigma [divider_sigma $vout $units $body $length [dict get $pelgrom resistor]]
    if {$sigma > [dict get $choice sigma]} {
        fail [format "target divider.sigma: the divider's %.2f mV sigma(vout) from resistor mismatch is above %.2f mV" \
            [expr {$sigma * 1e3}] [expr {[dict get $choice sigma] * 1e3}]]
    }
    set currents {}
    foreach temp [dict get $targets temperatures] {
        dict set currents $temp [expr {$vout / ($units * [resistance $passives tt $body $length $temp])}]
    }
    decide [format "divider: %d units of %g x %g um res_xhigh_po, %.4g kOhm each at 27 C (passives sweep, tc by hand)" \
        $units $body $length [expr {[resistance $passives tt $body $length 27] / 1e3}]]
    decide [format "divider: current %s at -40 C, %s at 27 C, %s at 125 C; sigma(vout) %.2f mV (Pelgrom, 4.64 %% um)" \
        [format_current [dict get $currents -40]] [format_current [dict get $currents 27]] \
        [format_current [dict get $currents 125]] [expr {$sigma * 1e3}]]
    return [dict create sizes [dict create unit_width $body unit_length $length units $units \
        dummies [dict get $choice dummies]] currents $currents sigma $sigma]
}

# design procedure step 1, with the divider's current at the hottest temperature
proc ldosizer::size::gate_check {target closest} {
    lassign $closest corner temp vsd vsg
    if {$target > $vsg} {
        fail [format "target pass.gate_headroom = %g V is looser than the %.3f V that the pass device needs at %s %s C, VSD %g V, to carry no more than the divider current" \
            $target $vsg $corner $temp $vsd]
    }
    return [expr {$vsg - $target}]
}

proc ldosizer::size::pass_device {design divider folder} {
    set targets [dict get $design targets]
    set choice [dict get $design pass]
    set hottest [tcl::mathfunc::max {*}[dict get $targets temperatures]]
    set overrides [dict create \
        load_current [tcl::mathfunc::max {*}[dict get $targets load_currents]] \
        margin [dict get $choice margin] \
        rows [dict get $choice rows] \
        vsg_drive [expr {[lindex [dict get $targets vin] 0] - [dict get $choice drive_headroom]}] \
        vsd_drive [dict get $choice drive_vsd] \
        divider_current [dict get $divider currents $hottest] \
        vsd_low [lindex [dict get $choice leakage_vsd] 0] \
        vsd_high [lindex [dict get $choice leakage_vsd] 1] \
        drive_corners [dict get $choice drive_corners] \
        leakage_corners [dict get $choice leakage_corners]]
    set sweep [ldosizer::pass::sweep [dict get $choice finger_width] [dict get $choice length] $folder $overrides]
    set count [dict get $sweep fingers]
    set finger_width [dict get $choice finger_width]
    lassign [dict get $sweep weakest] corner temp current
    decide [format "pass: %d fingers of %g/%g um (W = %g um), %.1f uA per finger at %s %s C, VSG %g V, VSD %g V (pass sweep), %g mA with a %g%% margin in %d rows" \
        $count $finger_width [dict get $choice length] [expr {$count * $finger_width}] \
        [expr {$current * 1e6}] $corner $temp [dict get $overrides vsg_drive] [dict get $overrides vsd_drive] \
        [expr {[dict get $overrides load_current] * 1e3}] [expr {[dict get $choice margin] * 100}] [dict get $choice rows]]
    set spare [gate_check [dict get $choice gate_headroom] [dict get $sweep closest]]
    lassign [dict get $sweep closest] corner temp vsd vsg
    decide [format "pass: the gate must reach vin - %.3f V at %s %s C, VSD %g V, for the divider's %s at %g C; the target vin - %g V has %.0f mV to spare" \
        $vsg $corner $temp $vsd [format_current [dict get $overrides divider_current]] $hottest \
        [dict get $choice gate_headroom] [expr {$spare * 1e3}]]
    return [dict create sizes [dict create width [expr {$count * $finger_width}] \
        finger_width $finger_width length [dict get $choice length]] sweep $sweep fingers $count]
}

# The beta multiplier holds VGS(MB1) - VGS(MB2) = I R_B. Both VGS come from
# the nfet table at the reference length, taken with the source on the body,
# so MB2's threshold is raised by hand for its source at I R_B.
proc ldosizer::size::beta_multiplier {choice narrow wide current} {
    set length [dict get $choice length]
    set vgs_diode [dict get [ldosizer::gmid::lookup_current nfet $length [expr {$current / $narrow}]] vgs]
    set low 0.0
    set high 1.0
    for {set step 0} {$step < 60} {incr step} {
        set drop [expr {($low + $high) / 2}]
        set vgs_wide [dict get [ldosizer::gmid::lookup_current nfet $length [expr {$current / $wide}]] vgs]
        set surface [dict get $choice surface_potential]
        set vgs_wide [expr {$vgs_wide + [dict get $choice body_coefficient] * (sqrt($surface + $drop) - sqrt($surface))}]
        if {$vgs_diode - $vgs_wide > $drop} {
            set low $drop
        } else {
            set high $drop
        }
    }
    return [expr {($low + $high) / 2}]
}

proc ldosizer::size::reference {design passives} {
    set choice [dict get $design reference]
    set current [dict get $choice current]
    set length [dict get $choice length]
    set diode_width [dict get $choice diode_width]
    set diode_units [units_for $current [dict get $choice diode_density] $diode_width]
    set wide_units [expr {$diode_units * [dict get $choice ratio]}]
    set drop [beta_multiplier $choice [expr {$diode_units * $diode_width}] [expr {$wide_units * $diode_width}] $current]
    set resistor_length [high_length_for $passives [expr {$drop / $current}]]
    set value [high_po $passives $resistor_length]
    set unit_current [expr {$current / [dict get $choice mirror_units]}]
    decide [format "reference: MB1 %d x %g/%g um, MB2 %d units, R_B %g um of res_high_po (%.4g kOhm) for %s (nfet L = %g table, body effect of MB2, passives sweep)" \
        $diode_units $diode_width $length $wide_units $resistor_length [expr {$value / 1e3}] \
        [format_current $current] $length]
    set at {}
    foreach temp {-40 125} {
        lappend at [format "%s at %g C" \
            [format_current [expr {$drop / [high_po $passives $resistor_length $temp]}]] $temp]
    }
    decide "reference: with R_B's temperature coefficient alone, which the simulator applies, [join $at {, }]; mirror unit [format_current $unit_current]"
    set sizes [dict create \
        diode [unit $diode_width $length $diode_units] \
        degenerated [unit $diode_width $length $wide_units] \
        resistor_length $resistor_length \
        mirror [unit [dict get $choice mirror_width] $length [dict get $choice mirror_units]]]
    return [dict create sizes $sizes current $current unit_current $unit_current diode_units $diode_units]
}

proc ldosizer::size::shift_length {passives shift current} {
    return [high_length_for $passives [expr {$shift / $current}]]
}

# Every bias current is a whole number of units of the reference mirror.
# Each replica is one unit of the device it biases.
proc ldosizer::size::bias {design passives reference} {
    set choice [dict get $design bias]
    set mirror [dict get $design reference]
    set length [dict get $mirror length]
    set width [dict get $mirror mirror_width]
    set diode_width [dict get $mirror diode_width]
    set unit_current [dict get $reference unit_current]
    set trec [dict get $design trec]
    set pcascode [dict get $design first pcascode]

    set sizes {}
    foreach {name units} {tail_source tail_units bn_source bn_units cn_source cn_units n_source n_units clamp_source clamp_units} {
        dict set sizes $name [unit $width $length [dict get $choice $units]]
    }
    dict set sizes cn_diode [dict get $design second sink_unit]
    dict set sizes n_replica [unit [dict get $trec overshoot w] [dict get $trec overshoot l]]
    dict set sizes clamp_replica [unit [dict get $trec clamp w] [dict get $trec clamp l]]
    dict set sizes bp_diode [unit [dict get $pcascode unit_width] [dict get $pcascode length]]
    dict set sizes bp_sink [unit $diode_width $length [dict get $choice bp_units]]
    dict set sizes p_replica [unit [dict get $trec undershoot w] [dict get $trec undershoot l]]
    dict set sizes p_sink [unit $diode_width $length [dict get $choice p_units]]

    foreach {name shift units} {n_shift_length n_shift n_units clamp_shift_length clamp_shift clamp_units
                                bp_shift_length bp_shift bp_units p_shift_length p_shift p_units} {
        set current [expr {[dict get $choice $units] * $unit_current}]
        dict set sizes $name [shift_length $passives [dict get $choice $shift] $current]
        decide [format "bias: %s %g um of res_high_po, %g V toward cut-off at %s" $name [dict get $sizes $name] \
            [dict get $choice $shift] [format_current $current]]
    }
    return [dict create sizes $sizes]
}

# design procedure step 3
proc ldosizer::size::first {design passives reference} {
    variable pelgrom
    set choice [dict get $design first]
    set bias [dict get $design bias]
    set unit_current [dict get $reference unit_current]
    set tail [expr {[dict get $bias tail_units] * $unit_current}]

    # M1 and M2 carry the tail current at balance, each twice a follower
    set input [dict get $choice input]
    set row [ldosizer::gmid::lookup nfet [dict get $input length] [dict get $input gm_id]]
    set input_units [units_for $tail [dict get $row id_w] [dict get $input unit_width]]
    set input_units [expr {$input_units + $input_units % 2}]
    set input_width [expr {$input_units * [dict get $input unit_width]}]
    set gm1 [expr {[dict get $input gm_id] * $tail}]
    decide [format "first: M1, M2 %d x %g/%g um at %g S/A, %.3g uA/um (nfet table), gm %.3g uS at %s" \
        $input_units [dict get $input unit_width] [dict get $input length] [dict get $input gm_id] \
        [expr {[dict get $row id_w] * 1e6}] [expr {$gm1 * 1e6}] [format_current $tail]]

    # M9 sinks both input devices and both followers
    set sizes {}
    dict set sizes input [unit [dict get $input unit_width] [dict get $input length] $input_units]
    dict set sizes follower [unit [dict get $input unit_width] [dict get $input length] [expr {$input_units / 2}]]
    foreach {name current device} [list sink [expr {3 * $tail}] nfet ncascode $tail nfet pcascode $tail pfet] {
        set entry [dict get $choice $name]
        set count [units_for $current [dict get $entry density] [dict get $entry unit_width]]
        dict set sizes $name [unit [dict get $entry unit_width] [dict get $entry length] $count]
        set row [ldosizer::gmid::lookup_current $device [dict get $entry length] [expr {$current / ($count * [dict get $entry unit_width])}]]
        decide [format "first: %s %d x %g/%g um at %s, VDSAT %.3g V (%s table)" $name $count \
            [dict get $entry unit_width] [dict get $entry length] [format_current $current] [dict get $row vdsat] $device]
    }

    # loads: the shortest length of the list whose offset stays within the share
    set load [dict get $choice load]
    set beta [expr {[dict get $design targets vref] / [dict get $design targets vout]}]
    set pair [expr {sqrt(2.0) * [dict get $pelgrom nfet] / sqrt($input_width * [dict get $input length])}]
    set load_width [dict get $load unit_width]
    set chosen ""
    foreach length [dict get $load lengths] {
        set table_length [expr {min($length, [tcl::mathfunc::max {*}$ldosizer::gmid::lengths])}]
        set row [ldosizer::gmid::lookup_current pfet $table_length [expr {$tail / $load_width}]]
        set ratio [expr {[dict get $row gm_id] / [dict get $input gm_id]}]
        set mirror [expr {sqrt(2.0) * [dict get $pelgrom pfet] / sqrt($load_width * $length) * $ratio}]
        set offset [expr {sqrt($pair * $pair + $mirror * $mirror) / $beta}]
        if {$offset <= [dict get $choice offset_sigma]} {
            set chosen $length
            break
        }
    }
    if {$chosen eq ""} {
        fail [format "target first.offset_sigma: the first stage's offset referred to vout has a sigma of %.2f mV with the longest load, above %.2f mV" \
            [expr {$offset * 1e3}] [expr {[dict get $choice offset_sigma] * 1e3}]]
    }
    dict set sizes load [unit $load_width $chosen]
    decide [format "first: loads %g/%g um, offset sigma %.2f mV at vout (pair %.2f mV, loads %.2f mV at the input; gm/ID from the L = %g table)" \
        $load_width $chosen [expr {$offset * 1e3}] [expr {$pair * 1e3}] [expr {$mirror * 1e3}] $table_length]

    set ncascode [dict get $choice ncascode]
    dict set sizes bn_diode [unit [dict get $ncascode unit_width] [dict get $ncascode length]]
    dict set sizes bn_shift_length [shift_length $passives [dict get $bias bn_shift] [expr {[dict get $bias bn_units] * $unit_current}]]
    decide [format "first: bn_shift_length %g um of res_high_po, %g V above V_X at %s" [dict get $sizes bn_shift_length] \
        [dict get $bias bn_shift] [format_current [expr {[dict get $bias bn_units] * $unit_current}]]]
    return [dict create sizes $sizes tail $tail gm1 $gm1 offset $offset]
}

# design procedure step 4
proc ldosizer::size::second {design reference pass} {
    set choice [dict get $design second]
    set unit_current [dict get $reference unit_current]
    set diode_current [expr {[dict get $design bias cn_units] * $unit_current}]
    set sink_unit [dict get $choice sink_unit]
    set ratio [expr {max(1, round([dict get $choice current] / $diode_current))}]
    set current [expr {$ratio * $diode_current}]
    set sizes {}
    dict set sizes sink [unit [dict get $sink_unit w] [dict get $sink_unit l] $ratio]
    decide [format "second: M13 %d units of the V_CN diode %g/%g um, %s" $ratio \
        [dict get $sink_unit w] [dict get $sink_unit l] [format_current $current]]

    set headroom 0
    foreach {name device} {driver pfet pcascode pfet ncascode nfet} {
        set entry [dict get $choice $name]
        set count [units_for $current [dict get $entry density] [dict get $entry unit_width]]
        dict set sizes $name [unit [dict get $entry unit_width] [dict get $entry length] $count]
        set row [ldosizer::gmid::lookup_current $device [dict get $entry length] [expr {$current / ($count * [dict get $entry unit_width])}]]
        dict set rows $name $row
        if {$device eq "pfet"} {
            set headroom [expr {$headroom + [dict get $row vdsat]}]
        }
        decide [format "second: %s %d x %g/%g um, VDSAT %.3g V (%s table)" $name $count \
            [dict get $entry unit_width] [dict get $entry length] [dict get $row vdsat] $device]
    }

    # the pull-up must leave the pass gate its top at the leakage corner
    lassign [dict get $pass sweep closest] corner temp vsd vsg
    if {$headroom > $vsg} {
        fail [format "target pass.gate_headroom: M16 and M14 need %.3f V of VSD, more than the %.3f V that %s %s C leaves the pass gate" \
            $headroom $vsg $corner $temp]
    }
    decide [format "second: M16 and M14 saturate with %.3f V, within the %.3f V of the pass gate top" $headroom $vsg]
    return [dict create sizes $sizes current $current rows $rows]
}

# design procedure step 6: a window check of the time constant at every point
proc ldosizer::size::qfg_window {name taus window} {
    lassign $window low high
    foreach {point tau} $taus {
        lassign $point corner temp
        if {$tau < $low || $tau > $high} {
            fail [format "target qfg.time_constant: %s's time constant is %.3g us at %s, %g C, outside %g to %g us" \
                $name [expr {$tau * 1e6}] [corner_name $corner] $temp [expr {$low * 1e6}] [expr {$high * 1e6}]]
        }
    }
}

proc ldosizer::size::corner_name {corner} {
    return [dict get {tt "typical passives" ll "low resistors and capacitors" hh "high resistors and capacitors"} $corner]
}

proc ldosizer::size::gate_capacitance {size device current} {
    set count [expr {[dict exists $size m] ? [dict get $size m] : 1}]
    set width [expr {[dict get $size w] * $count}]
    set row [ldosizer::gmid::lookup_current $device [dict get $size l] [expr {$current / $width}]]
    return [expr {[dict get $row cgg_w] * $width}]
}

proc ldosizer::size::qfg {design passives reference second} {
    variable qfg_points
    set choice [dict get $design qfg]
    set units [dict get $choice coupling_units]
    set window [dict get $choice time_constant]
    set unit_current [dict get $reference unit_current]
    set trec [dict get $design trec]

    # each quasi-floating gate with its device and a current for its capacitance
    set gates [list \
        M13 [dict get $second sizes sink] nfet [dict get $second current] second \
        MO1 [dict get $trec overshoot] nfet $unit_current trec \
        MU1 [dict get $trec undershoot] pfet $unit_current trec]

    set coupling [expr {$units * [dict get $passives tt mim]}]
    set spread_high 1.0
    set spread_low 1e9
    foreach point $qfg_points {
        lassign $point corner temp
        set factor [expr {[resistance $passives $corner 0.35 1000.0 $temp] / [resistance $passives tt 0.35 1000.0 27] \
            * [dict get $passives $corner mim] / [dict get $passives tt mim]}]
        set spread_high [expr {max($spread_high, $factor)}]
        set spread_low [expr {min($spread_low, $factor)}]
    }
    lassign $window low high
    if {$spread_high / $spread_low > $high / $low} {
        fail [format "target qfg.time_constant: the passives spread the time constant %.3g times, wider than the window of %g to %g us" \
            [expr {$spread_high / $spread_low}] [expr {$low * 1e6}] [expr {$high * 1e6}]]
    }
    set centre [expr {sqrt($low * $high / ($spread_high * $spread_low))}]

    set lengths {}
    foreach group {second trec} {
        set total 0.0
        set count 0
        foreach {name size device current owner} $gates {
            if {$owner ne $group} continue
            set gate [gate_capacitance $size $device $current]
            set fraction [expr {$coupling / ($coupling + $gate)}]
            if {$fraction < [dict get $choice coupled_fraction]} {
                fail [format "target qfg.coupled_fraction: %s couples %.3f of an edge, below %g" $name $fraction [dict get $choice coupled_fraction]]
            }
            set total [expr {$total + $coupling + $gate}]
            incr count
            dict set fractions $name $fraction
            dict set capacitances $name $gate
        }
        set capacitance [expr {$total / $count}]

        # the resistor's end capacitance grows with its length, so two passes
        set value [expr {$centre / $capacitance}]
        set length [length_for $passives 0.35 $value]
        set value [expr {$centre / ($capacitance + [dict get $passives tt end_per_um] * $length)}]
        set length [length_for $passives 0.35 $value]
        dict set lengths $group $length
    }

    foreach {name size device current owner} $gates {
        set length [dict get $lengths $owner]
        set taus {}
        foreach point [linsert $qfg_points 0 {tt 27}] {
            lassign $point corner temp
            set scale [expr {[dict get $passives $corner mim] / [dict get $passives tt mim]}]
            set capacitance [expr {$coupling * $scale + [dict get $capacitances $name] + [dict get $passives $corner end_per_um] * $length}]
            lappend taus $point [expr {[resistance $passives $corner 0.35 $length $temp] * $capacitance}]
        }
        qfg_window $name $taus $window
        set values [dict values $taus]
        decide [format "qfg: %s R_QFG %g um (%.3g MOhm), %.2f us at tt, 27 C, %.2f to %.2f us over the res corners and -40 to 125 C, couples %.3f (passives sweep, gate from the %s table)" \
            $name $length [expr {[resistance $passives tt 0.35 $length 27] / 1e6}] [expr {[lindex $values 0] * 1e6}] \
            [expr {[tcl::mathfunc::min {*}$values] * 1e6}] [expr {[tcl::mathfunc::max {*}$values] * 1e6}] \
            [dict get $fractions $name] $device]
        dict set result $name $taus
    }
    return [dict create lengths $lengths taus $result coupling $coupling gates $capacitances]
}

# The pass device's small-signal parameters at tt, 27 C for the model, at the
# divider current and at each load.
proc ldosizer::size::pass_parameters {design pass divider folder} {
    variable pass_deck
    set choice [dict get $design pass]
    set currents [lsort -real [dict get $design targets load_currents]]
    if {[llength $currents] != 3 || [lindex $currents 0] != 0} {
        fail "key targets.load_currents must list no load and two others, not '$currents'"
    }
    set count [dict get $pass fingers]
    set rest [dict get $divider currents 27]
    set figures [ldosizer::ngspice::run $pass_deck [file join $folder pass_small_signal] \
        -params [list width [dict get $choice finger_width] length [dict get $choice length] fingers $count \
            vin [lindex [dict get $design targets vin] 0] \
            vsd [expr {[lindex [dict get $design targets vin] 0] - [dict get $design targets vout]}] \
            rest $rest light [lindex $currents 1] full [lindex $currents 2]] \
        -figures {vsg_rest vsg_full gm_rest gds_rest cgg_rest cdd_rest gm_light gds_light cgg_light cdd_light gm_full gds_full cgg_full cdd_full}]
    set result {}
    foreach current $currents name {rest light full} {
        set value {}
        dict set value gm [expr {$count * [lindex [dict get $figures gm_$name] 0]}]
        dict set value r [expr {1.0 / ($count * [lindex [dict get $figures gds_$name] 0])}]
        dict set value c_gate [expr {$count * [lindex [dict get $figures cgg_$name] 0]}]
        dict set value c_drain [expr {$count * [lindex [dict get $figures cdd_$name] 0]}]
        dict set result $current $value
    }
    return [list $result [expr {[lindex [dict get $figures vsg_full] 0] - [lindex [dict get $figures vsg_rest] 0]}]]
}

proc ldosizer::size::small_signal {device length current width} {
    set row [ldosizer::gmid::lookup_current $device [expr {min($length, 4.0)}] [expr {$current / $width}]]
    set gm [expr {[dict get $row gm_id] * $current}]
    return [dict create gm $gm ro [expr {[dict get $row gm_gds] / $gm}] cgg [expr {[dict get $row cgg_w] * $width}]]
}

proc ldosizer::size::drawn_width {size} {
    expr {[dict get $size w] * ([dict exists $size m] ? [dict get $size m] : 1)}
}

# The model's parameters (the reference paper's Figure 4) from the tables
# at each device's current, with the compensation given.
proc ldosizer::size::model_parameters {design first second pass_small passives compensation} {
    set tail [dict get $first tail]
    set current [dict get $second current]
    set devices [dict get $first sizes]
    foreach {name device} {input nfet ncascode nfet pcascode pfet load pfet} {
        set size [dict get $devices $name]
        dict set one $name [small_signal $device [dict get $size l] $tail [drawn_width $size]]
    }
    set devices [dict get $second sizes]
    foreach {name device} {driver pfet pcascode pfet ncascode nfet sink nfet} {
        set size [dict get $devices $name]
        dict set two $name [small_signal $device [dict get $size l] $current [drawn_width $size]]
    }
    set unit [dict get $passives tt mim]
    set c_a [expr {[dict get $design qfg coupling_units] * $unit}]
    set c13 [dict get $two sink cgg]
    set coupled [expr {$c_a / ($c_a + $c13)}]

    set cascoded {{gm_c ro_c ro_s} {expr {$gm_c * $ro_c * $ro_s}}}
    set parallel {{a b} {expr {$a * $b / ($a + $b)}}}
    set r1 [apply $parallel \
        [apply $cascoded [dict get $one ncascode gm] [dict get $one ncascode ro] [dict get $one input ro]] \
        [apply $cascoded [dict get $one pcascode gm] [dict get $one pcascode ro] [dict get $one load ro]]]
    set r2 [apply $parallel \
        [apply $cascoded [dict get $two ncascode gm] [dict get $two ncascode ro] [dict get $two sink ro]] \
        [apply $cascoded [dict get $two pcascode gm] [dict get $two pcascode ro] [dict get $two driver ro]]]

    set vout [dict get $design targets vout]
    set vref [dict get $design targets vref]
    set r_total [expr {$vout / [dict get $design divider current]}]
    return [dict create \
        vref $vref \
        divider [dict create r_f1 [expr {$r_total * (1 - $vref / $vout)}] r_f2 [expr {$r_total * $vref / $vout}]] \
        first [dict create gm [dict get $one input gm] r $r1 \
            c [expr {[dict get $two driver cgg] + $c_a * $c13 / ($c_a + $c13) + [dict get $design first drain_capacitance]}]] \
        buffers [dict create gm_icb [dict get $one ncascode gm] gm_mirror [dict get $one load gm] \
            c_mirror [expr {2 * [dict get $one load cgg] + [dict get $design first drain_capacitance]}] \
            gm_6 [dict get $one pcascode gm]] \
        second [dict create gm [expr {[dict get $two driver gm] + $coupled * [dict get $two sink gm]}] r $r2 \
            c [dict get $design second drain_capacitance]] \
        pass $pass_small \
        compensation $compensation \
        load_capacitances [dict get $design targets load_capacitances] \
        ea_load [dict get $design compensation ea_load]]
}

# ngspice gives res_high_po with its temperature coefficients applied, so the
# value at another temperature is read from the passives run there.
proc ldosizer::size::high_po {passives length {temp 27}} {
    if {$temp == 27} {
        set values [dict get $passives tt high_0p35]
    } else {
        set values [dict get $passives temperatures $temp high_0p35]
    }
    return [expr {[dict get $values slope] * $length + [dict get $values head]}]
}

# The R_CC that puts p2/z2 at the window's lower end, from
# p2/z2 = R_CC / (R_CC + 1/gm6 + C3/(C_CB Gm3)), at the condition that needs most.
proc ldosizer::size::window_resistance {rows c_cc r_cc low} {
    set needed 0.0
    set worst {}
    foreach row $rows {
        set rest [expr {1.0 / ([dict get $row p2] * $c_cc) - $r_cc}]
        set value [expr {$low / (1.0 - $low) * $rest}]
        if {$value > $needed} {
            set needed $value
            set worst [list [dict get $row current] [dict get $row capacitance]]
        }
    }
    return [list $needed {*}$worst]
}

# design procedure steps 5 and 7: C_CB for the GBW in whole MIM units. R_CC,
# C_CC, R_M and C_M are the design file's, R_CC and R_M rounded to whole
# squares, and the model is evaluated with the rounded values.
proc ldosizer::size::compensation {design passives first second pass_small} {
    set choice [dict get $design compensation]
    set unit [dict get $passives tt mim]
    set gm1 [dict get $first gm1]
    set pi [expr {acos(-1)}]
    set c_cb_units [expr {max(1, int(ceil($gm1 / (2 * $pi * [dict get $choice gbw]) / $unit - 1e-6)))}]
    decide [format "compensation: C_CB %d units (%.3g pF) for GBW = Gm1/C_CB = %.3g kHz against %g kHz" \
        $c_cb_units [expr {$c_cb_units * $unit * 1e12}] \
        [expr {$gm1 / (2 * $pi * $c_cb_units * $unit) / 1e3}] [expr {[dict get $choice gbw] / 1e3}]]

    set r_cc_length [squares 0.35 [expr {round([dict get $choice r_cc_length] / 0.35)}]]
    set r_m_length [squares 0.35 [expr {round([dict get $choice r_m_length] / 0.35)}]]
    set r_cc [high_po $passives $r_cc_length]
    set r_m [high_po $passives $r_m_length]
    set c_cc [expr {[dict get $choice c_cc_units] * $unit}]
    set values [dict create c_cb [expr {$c_cb_units * $unit}] r_cc $r_cc \
        c_cc $c_cc r_m $r_m c_m [expr {[dict get $choice c_m_units] * $unit}]]
    set parameters [model_parameters $design $first $second $pass_small $passives $values]
    set evaluated [ldosizer::model::evaluate $parameters]
    lassign [dict get $evaluated least] current capacitance margin
    decide [format "compensation: R_CC %g um of res_high_po (%.3g kOhm), C_CC %d units, R_M %g um (%.3g kOhm), C_M %d units from the design file" \
        $r_cc_length [expr {$r_cc / 1e3}] [dict get $choice c_cc_units] \
        $r_m_length [expr {$r_m / 1e3}] [dict get $choice c_m_units]]
    set at {}
    foreach temp [dict get $design targets temperatures] {
        if {$temp == 27} continue
        lappend at [format "%.3g kOhm at %g C" [expr {[high_po $passives $r_cc_length $temp] / 1e3}] $temp]
    }
    decide "compensation: R_CC [join $at {, }] (res_high_po, whose coefficients the simulator applies)"

    set ratios {}
    foreach row [dict get $evaluated rows] {
        lappend ratios [format %.2f [dict get $row p2_z2]]
    }
    lassign [dict get $choice p2_z2] low
    lassign [window_resistance [dict get $evaluated rows] $c_cc $r_cc $low] needed worst_current worst_capacitance
    decide [format "compensation: p2/z2 over the six conditions %s; %g needs R_CC of at least %.3g MOhm, %g times 1/gm6 + C3/(C_CB Gm3) at IL %g mA, C_L %g pF (model terms)" \
        [join $ratios {, }] $low [expr {$needed / 1e6}] [expr {$low / (1.0 - $low)}] \
        [expr {$worst_current * 1e3}] [expr {$worst_capacitance * 1e12}]]
    set target [dict get $design targets phase_margin]
    decide [format "compensation: model least phase margin %.1f deg at IL %g mA, C_L %g pF, %s the target of %g deg; %s" \
        $margin [expr {$current * 1e3}] [expr {$capacitance * 1e12}] \
        [expr {$margin >= $target ? "meeting" : "below"}] $target \
        [expr {[dict get $evaluated stable] ? "no right-half-plane natural frequency" : "UNSTABLE"}]]
    if {![dict get $evaluated stable]} {
        fail "target targets.phase_margin: the model finds a right-half-plane natural frequency"
    }
    set sizes [dict create c_cb_units $c_cb_units c_cc_units [dict get $choice c_cc_units] \
        c_m_units [dict get $choice c_m_units] r_cc_length $r_cc_length r_m_length $r_m_length]
    return [dict create sizes $sizes evaluated $evaluated]
}

# design procedure step 10, the large-signal budget
proc ldosizer::size::budget_figures {inputs} {
    dict with inputs {
        set slope [expr {$load / $edge}]
        set figures [dict create \
            undershoot_time [expr {sqrt(2 * $capacitance * $undershoot / $slope)}] \
            overshoot_time [expr {sqrt(2 * $capacitance * $overshoot / $slope)}] \
            node [expr {$gate + $compensation + $coupling}]]
        dict set figures charge [expr {[dict get $figures node] * $swing}]
        dict set figures charge_current [expr {[dict get $figures charge] / [dict get $figures undershoot_time]}]
        dict set figures slew_down [expr {$down / $compensation}]
        dict set figures slew_up [expr {$up / $compensation}]
        dict set figures slew_current [expr {$slew * $compensation}]
    }
    return $figures
}

# The detectors at the hottest temperature and the slow corner, where a
# weak-inversion device gains least from a coupled swing. The pass gate is
# pulled down by MU3 with MU1's excess over MU1R, and pulled up only through
# v1 by the first stage, which gives at most twice its resting branch current.
proc ldosizer::size::budget {design result folder} {
    variable detector_deck
    set targets [dict get $design targets]
    set trec [dict get $design trec]
    set bias [dict get $design bias]
    set passives [dict get $result passives]
    set unit [dict get $passives tt mim]
    set hottest [tcl::mathfunc::max {*}[dict get $targets temperatures]]
    set undershoot [dict get $trec undershoot]
    set overshoot [dict get $trec overshoot]
    set mirror [dict get $trec mirror]
    set count [expr {[dict exists $undershoot m] ? [dict get $undershoot m] : 1}]
    set overshoot_count [expr {[dict exists $overshoot m] ? [dict get $overshoot m] : 1}]
    set figures [ldosizer::ngspice::run $detector_deck [file join $folder detectors] -corner ss -temp $hottest \
        -params [list vin [lindex [dict get $targets vin] 0] vout [dict get $targets vout] \
            p_w [dict get $undershoot w] p_l [dict get $undershoot l] p_m $count \
            n_w [dict get $overshoot w] n_l [dict get $overshoot l] n_m $overshoot_count \
            mirror_w [dict get $mirror w] mirror_l [dict get $mirror l] \
            unit_current [dict get $result reference unit_current] \
            p_shift [dict get $bias p_shift] n_shift [dict get $bias n_shift] swing [dict get $trec swing]] \
        -figures {mu1_rest mo1_rest mu1_swing mo1_swing p_swing_vsg n_swing_vgs}]
    foreach name {mu1_rest mo1_rest mu1_swing mo1_swing p_swing_vsg n_swing_vgs} {
        set $name [lindex [dict get $figures $name] 0]
    }
    set ratio $ldosizer::netlist::undershoot_ratio
    set first [dict get $result first sizes]
    set branch [expr {[dict get $result first tail] * [drawn_width [dict get $first input]] / [drawn_width [dict get $first follower]]}]
    set compensation [dict get $result compensation sizes]
    set full [lindex [lsort -real [dict get $targets load_currents]] end]
    set inputs [dict create \
        load [tcl::mathfunc::max {*}[dict get $targets load_currents]] \
        capacitance [tcl::mathfunc::max {*}[dict get $targets load_capacitances]] \
        edge [dict get $targets load_edge] undershoot [dict get $targets undershoot] overshoot [dict get $targets overshoot] \
        gate [dict get $result pass_small $full c_gate] \
        compensation [expr {([dict get $compensation c_cc_units] + [dict get $compensation c_m_units]) * $unit}] \
        coupling [expr {[dict get $design qfg coupling_units] * $unit}] \
        swing [dict get $result pass_swing] \
        down [expr {$ratio * ($mu1_swing - $mu1_rest)}] up [expr {2 * $branch}] \
        slew [dict get $targets gate_slew]]
    set budget [budget_figures $inputs]
    dict with budget {}
    set resting [expr {2 * $mu1_rest + $mo1_rest}]

    decide [format "budget: %.1f ns to the undershoot limit and %.1f ns to the overshoot limit, the load changing at %.3g mA/us into %.3g pF" \
        [expr {$undershoot_time * 1e9}] [expr {$overshoot_time * 1e9}] \
        [expr {[dict get $inputs load] / [dict get $inputs edge] * 1e-3}] [expr {[dict get $inputs capacitance] * 1e12}]]
    decide [format "budget: pass gate swing %.3f V from the divider current to full load, node %.3g pF (MP %.3g pF, C_CC and C_M %.3g pF, C_D1 %.3g pF), charge %.3g pC, %s within the time to the undershoot limit (pass sweep, tt, 27 C)" \
        [dict get $inputs swing] [expr {$node * 1e12}] [expr {[dict get $inputs gate] * 1e12}] \
        [expr {[dict get $inputs compensation] * 1e12}] [expr {[dict get $inputs coupling] * 1e12}] \
        [expr {$charge * 1e12}] [format_current $charge_current]]
    decide [format "budget: MU1 rests at %s and gives %s at a %g mV swing, MO1 %s and %s, at ss, %g C (detector op)" \
        [format_current $mu1_rest] [format_current $mu1_swing] [expr {[dict get $trec swing] * 1e3}] \
        [format_current $mo1_rest] [format_current $mo1_swing] $hottest]
    decide [format "budget: gate slew %.3g V/us down from MU3 at 1:%g, %.3g V/us up from the first stage's %s, into C_CC and C_M; %g V/us needs %s" \
        [expr {$slew_down * 1e-6}] $ratio [expr {$slew_up * 1e-6}] [format_current [dict get $inputs up]] \
        [expr {[dict get $inputs slew] * 1e-6}] [format_current $slew_current]]
    decide [format "budget: detectors at rest %s against %s for the transient enhancement circuit; neither figure is judged until the large-signal circuit is chosen" \
        [format_current $resting] [format_current [dict get $trec rest_budget]]]
    return [dict merge $budget [dict create mu1_rest $mu1_rest mo1_rest $mo1_rest mu1_swing $mu1_swing \
        mo1_swing $mo1_swing mu1_vsg $p_swing_vsg mo1_vgs $n_swing_vgs resting $resting inputs $inputs \
        corner ss temp $hottest]]
}

# The simulated rest current misses only the divider's rise with temperature,
# since every bias resistor is res_high_po, whose coefficient ngspice applies,
# and the R_QFG carry no dc current. Each estimate adds that rise by hand.
proc ldosizer::size::hot_estimates {design result folder} {
    variable rest_deck
    set targets [dict get $design targets]
    set hottest [tcl::mathfunc::max {*}[dict get $targets temperatures]]
    set vin [lindex [dict get $targets vin] end]
    set passives [dict get $result passives]
    set divider [dict get $result divider sizes]
    set vout [dict get $targets vout]
    set units [dict get $divider units]
    set body [dict get $divider unit_width]
    set length [dict get $divider unit_length]

    file delete -force $folder
    file mkdir $folder
    set sizes_path [write $design $result [file join $folder ldo.sizes.tcl] [file join $folder ldo.sizes.tcl]]
    set sizes [ldosizer::sizes::read $sizes_path]
    ldosizer::netlist::write $sizes $sizes_path [file join $folder cells]
    set copy [ldosizer::temperature::bench_copy $rest_deck [file join $folder cells] [file join $folder block_rest.sp]]

    set estimates {}
    foreach {process resistors} {tt tt ss tt ff tt sf tt fs tt tt ll} {
        set corner [expr {$resistors eq "tt" ? $process : $resistors}]
        set figures [ldosizer::ngspice::run $copy [file join $folder ${corner}_$hottest] \
            -corner $corner -temp $hottest -params [list vdd $vin] -figures iq_ua]
        set simulated [expr {[lindex [dict get $figures iq_ua] 0] * 1e-6}]
        set rise [expr {$vout / ($units * [resistance $passives $resistors $body $length $hottest]) \
            - $vout / ($units * [resistance $passives $resistors $body $length 27])}]
        lappend estimates [dict create process $process resistors $resistors temp $hottest vin $vin \
            simulated $simulated rise $rise estimate [expr {$simulated + $rise}]]
    }
    return $estimates
}

# The process corners at typical resistors are judged, the low resistor
# corner is printed beside them.
proc ldosizer::size::hot_check {estimates limit} {
    set worst {}
    foreach estimate $estimates {
        set line [format "quiescent: %s%s, %g C, VIN %g V: %s simulated, %s with the divider's rise" \
            [dict get $estimate process] [expr {[dict get $estimate resistors] eq "tt" ? "" : " with low resistors and capacitors"}] \
            [dict get $estimate temp] [dict get $estimate vin] [format_current [dict get $estimate simulated]] \
            [format_current [dict get $estimate estimate]]]
        decide $line
        if {[dict get $estimate resistors] ne "tt"} {
            continue
        }
        if {$worst eq "" || [dict get $estimate estimate] > [dict get $worst estimate]} {
            set worst $estimate
        }
    }
    if {$worst eq ""} {
        fail "no quiescent current estimate at typical resistors"
    }
    if {[dict get $worst estimate] > $limit} {
        fail [format "target targets.iq_hot: the quiescent current at %s, %g C, VIN %g V is estimated at %s, above %s" \
            [dict get $worst process] [dict get $worst temp] [dict get $worst vin] \
            [format_current [dict get $worst estimate]] [format_current $limit]]
    }
    return $worst
}

# design procedure step 8
proc ldosizer::size::sigma_check {divider offset limit} {
    set sigma [expr {sqrt($divider * $divider + $offset * $offset)}]
    if {$sigma > $limit} {
        fail [format "target targets.sigma_vout: sigma(vout) is %.2f mV (divider %.2f mV, first stage %.2f mV), above %.2f mV" \
            [expr {$sigma * 1e3}] [expr {$divider * 1e3}] [expr {$offset * 1e3}] [expr {$limit * 1e3}]]
    }
    return $sigma
}

proc ldosizer::size::run {design folder} {
    variable decisions
    set decisions {}
    file mkdir $folder

    set passives [passives $design $folder]
    set divider [divider $design $passives]
    set pass [pass_device $design $divider [file join $folder pass]]
    set reference [reference $design $passives]
    set bias [bias $design $passives $reference]
    set first [first $design $passives $reference]
    set second [second $design $reference $pass]
    set qfg [qfg $design $passives $reference $second]
    lassign [pass_parameters $design $pass $divider $folder] pass_small pass_swing
    set compensation [compensation $design $passives $first $second $pass_small]

    set sigma [sigma_check [dict get $divider sigma] [dict get $first offset] [dict get $design targets sigma_vout]]
    decide [format "mismatch: sigma(vout) %.2f mV, of which the divider %.2f mV and the first stage %.2f mV" \
        [expr {$sigma * 1e3}] [expr {[dict get $divider sigma] * 1e3}] [expr {[dict get $first offset] * 1e3}]]

    set result [dict create passives $passives divider $divider pass $pass reference $reference bias $bias \
        first $first second $second qfg $qfg pass_small $pass_small pass_swing $pass_swing \
        compensation $compensation sigma $sigma]
    dict set result budget [budget $design $result $folder]
    set estimates [hot_estimates $design $result [file join $folder rest]]
    dict set result hot [hot_check $estimates [dict get $design targets iq_hot]]
    dict set result hot_estimates $estimates
    dict set result decisions $decisions
    return $result
}

proc ldosizer::size::value {value} {
    if {[string is entier -strict $value]} {
        return $value
    }
    return [format %.6g $value]
}

proc ldosizer::size::entry {name value} {
    if {[llength $value] > 1} {
        set words {}
        foreach {key item} $value {
            lappend words $key [value $item]
        }
        return "    $name {[join $words]}\n"
    }
    return "    $name [value $value]\n"
}

proc ldosizer::size::group {name basis entries} {
    set text "# $basis\n$name \{\n"
    foreach {key item} $entries {
        append text [entry $key $item]
    }
    return "$text\}\n"
}

# The sizes file, in the form that ldosizer::sizes::read takes.
proc ldosizer::size::text {design result source} {
    set trec [dict get $design trec]
    set second [dict get $result second sizes]
    set compensation [dict get $result compensation sizes]
    set qfg [dict get $result qfg lengths]
    set startup [dict get $design startup]
    set reference [dict get $result reference sizes]
    set diode [dict get $reference diode]

    set groups [list \
        pass "pass device: the weakest finger of the drive corners, 25% margin" [dict get $result pass sizes] \
        divider "divider: res_xhigh_po units for the divider current" [dict get $result divider sizes] \
        reference "reference: beta multiplier, R_B from the nfet table" $reference \
        startup "start-up: the design file's choices" [list \
            pullup [dict get $startup pullup] pullups [dict get $startup pullups] \
            sense [unit [dict get $diode w] [dict get $diode l] [dict get $startup sense_units]] \
            inject [dict get $startup inject]] \
        bias "replica biases: whole units of the reference mirror, shifts at the table's unit current" [dict get $result bias sizes] \
        first "first stage: input pair by gm/ID, loads for the offset" [dict get $result first sizes] \
        second "second stage: M13 in units of the V_CN diode, R_QFG for the time constant window" \
            [dict merge $second [dict create qfg_length [dict get $qfg second] coupling_units [dict get $design qfg coupling_units]]] \
        trec "transient enhancement: the design file's devices, R_QFG for the time constant window" [list \
            overshoot [dict get $trec overshoot] clamp [dict get $trec clamp] undershoot [dict get $trec undershoot] \
            mirror [dict get $trec mirror] qfg_length [dict get $qfg trec] coupling_units [dict get $design qfg coupling_units]] \
        compensation "compensation: C_CB for the GBW; R_CC, C_CC, R_M and C_M of the design file in whole squares and units" $compensation \
        mim "MIM unit of cap_mim_m3_1" [list side [dict get $design mim side]]]

    set text "# generated by bin/ldo-sizer size from $source; widths and lengths in um\n"
    foreach {name basis entries} $groups {
        append text \n [group $name $basis $entries]
    }
    return $text
}

# The file is written beside its target and renamed over it only once it
# reads back, so a failed run leaves the old sizes as they were.
proc ldosizer::size::write {design result source path} {
    set text [text $design $result $source]
    file mkdir [file dirname $path]
    set scratch $path.new
    set channel [open $scratch w]
    puts -nonewline $channel $text
    close $channel
    if {[catch {ldosizer::sizes::read $scratch} message]} {
        file delete $scratch
        fail "the written sizes do not read back: $message"
    }
    file rename -force $scratch $path
    return $path
}
