package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require ldosizer
source [file join $root tests files.tcl]

set work [file join $root build tests size]
file delete -force $work
file mkdir $work
cd $root

proc refusal {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no refusal"
    }
    return $message
}

proc design_with {changes} {
    set design [ldosizer::size::read design/ldo.tcl]
    foreach {key value} $changes {
        dict set design {*}[split $key .] $value
    }
    return $design
}

test size-1.1 {the hand temperature factor matches a plain ngspice resistor at -40 and 125 C} -body {
    set result {}
    foreach temp {-40 125} {
        set figures [ldosizer::ngspice::run tests/cases/resistor_tc.sp [file join $work tc_$temp] -temp $temp -figures resistance]
        set simulated [expr {[lindex [dict get $figures resistance] 0] / 1e6}]
        lassign [ldosizer::size::xhigh_factors 2000.0 $temp] hand
        lappend result [expr {abs($hand / $simulated - 1) < 1e-4}] [format %.3f $hand]
    }
    set result
} -result {1 1.172 1 0.780}

test size-2.1 {a pass gate target looser than the sweep is refused and named} -body {
    refusal {ldosizer::size::gate_check 0.34 {fs 125 1.2 0.333}}
} -match glob -result {target pass.gate_headroom = 0.34 V is looser than the 0.333 V*fs 125 C*}

test size-2.2 {a target just inside the sweep is kept, with its spare} -body {
    format %.3f [ldosizer::size::gate_check 0.33 {fs 125 1.2 0.333}]
} -result 0.003

set inside {{tt 27} 5.7e-6 {ll 27} 4.0e-6 {hh 27} 7.5e-6 {tt -40} 6.7e-6 {tt 125} 4.5e-6 {hh -40} 8.8e-6 {ll 125} 3.4e-6}

test size-3.1 {a time constant inside the window at every point is kept} -body {
    ldosizer::size::qfg_window MO1 $inside {3e-6 10e-6}
} -result {}

foreach {number point tau words} {
    2 {ll 27} 2.99e-6 {low resistors and capacitors, 27 C}
    3 {hh 27} 10.01e-6 {high resistors and capacitors, 27 C}
    4 {tt -40} 10.01e-6 {typical passives, -40 C}
    5 {tt 125} 2.99e-6 {typical passives, 125 C}
    6 {ll 27} 10.01e-6 {low resistors and capacitors, 27 C}
    7 {hh 27} 2.99e-6 {high resistors and capacitors, 27 C}
    8 {tt -40} 2.99e-6 {typical passives, -40 C}
    9 {tt 125} 10.01e-6 {typical passives, 125 C}
} {
    test size-3.$number "a time constant of [expr {$tau * 1e6}] us at $point is refused and named" -body {
        set taus $inside
        dict set taus $point $tau
        refusal {ldosizer::size::qfg_window MO1 $taus {3e-6 10e-6}}
    } -match glob -result "target qfg.time_constant: MO1's time constant is * us at $words, outside 3 to 10 us"
}

test size-4.1 {sigma(vout) just above 9 mV is refused and named} -body {
    refusal {ldosizer::size::sigma_check 3e-3 8.49e-3 9e-3}
} -match glob -result {target targets.sigma_vout: sigma(vout) is 9.00 mV*}

test size-4.2 {sigma(vout) just below 9 mV is kept} -body {
    format %.3f [expr {[ldosizer::size::sigma_check 3e-3 8.48e-3 9e-3] * 1e3}]
} -result 8.995

test size-4.3 {the divider sigma by hand: 1.8 V x 1/3 x 4.64% / sqrt(1.41 x 135.36) x sqrt(1.5)} -body {
    format %.3f [expr {[ldosizer::size::divider_sigma 1.8 3 1.41 135.36 0.0464] * 1e3}]
} -result 2.468

test size-5.1 {a missing key is refused before anything runs} -body {
    set design [design_with {}]
    dict unset design divider current
    refusal {ldosizer::size::check $design}
} -result {missing key divider.current}

test size-5.2 {a garbled value is refused} -body {
    refusal {ldosizer::size::check [design_with {pass.margin 25%}]}
} -result {key pass.margin is not a number: '25%'}

test size-5.3 {a garbled design file fails and leaves the old sizes file as it was} -body {
    set garbled [file join $work garbled.tcl]
    set channel [open $garbled w]
    puts $channel "targets \{ vin \{2.0 3.0\}"
    close $channel
    set target [file join $work kept.sizes.tcl]
    set channel [open $target w]
    puts -nonewline $channel "old sizes\n"
    close $channel
    set status [catch {exec tclsh bin/ldo-sizer size $garbled --out $target} message]
    set channel [open $target r]
    set kept [read $channel]
    close $channel
    list $status $kept
} -result [list 1 "old sizes\n"]

test size-5.4 {a looser pass gate target refuses the whole run, names it and writes nothing} -body {
    set loose [file join $work loose.tcl]
    set channel [open design/ldo.tcl r]
    set text [read $channel]
    close $channel
    set channel [open $loose w]
    puts -nonewline $channel [string map {"gate_headroom 0.25" "gate_headroom 0.4"} $text]
    close $channel
    set target [file join $work loose.sizes.tcl]
    set status [catch {exec tclsh bin/ldo-sizer size $loose --out $target} message]
    list $status [string match "*target pass.gate_headroom = 0.4 V is looser*nothing was written*" $message] [file exists $target]
} -result {1 1 0}

set sized [file join $work ldo.sizes.tcl]
set status [catch {exec tclsh bin/ldo-sizer size design/ldo.tcl --out $sized} printed]

test size-6.1 {the design file sizes the block and the sizes read back} -body {
    list $status [dict get [ldosizer::sizes::read $sized] pass width]
} -result {0 2880}

test size-6.2 {the sizer prints its decision and basis for every step} -body {
    set steps {}
    foreach line [split $printed \n] {
        if {[regexp {^(\w+):} $line -> step] && $step ni $steps} {
            lappend steps $step
        }
    }
    set steps
} -result {divider pass reference bias first second qfg compensation mismatch budget quiescent}

test size-6.3 {a full load of 10 mA halves the pass device, as the hand ratio 10/20 predicts within 25%} -body {
    set design [ldosizer::size::read design/ldo.tcl]
    set half [ldosizer::size::run [dict set design targets load_currents {0 1e-3 10e-3}] [file join $work half]]
    set ratio [expr {double([dict get $half pass fingers]) / [dict get [ldosizer::sizes::read $sized] pass width] * 20}]
    list [dict get $half pass fingers] [expr {abs($ratio / 0.5 - 1) <= 0.25}]
} -result {72 1}

test size-7.1 {the divider's sigma(vout) estimate lies within 20% of 100 mismatch samples of the divider alone} -body {
    set divider [dict get [ldosizer::sizes::read design/ldo.sizes.tcl] divider]
    set estimate [ldosizer::size::divider_sigma 1.8 [dict get $divider units] [dict get $divider unit_width] \
        [dict get $divider unit_length] [dict get $ldosizer::size::pelgrom resistor]]
    set figures [ldosizer::ngspice::run tests/cases/divider_mismatch.sp [file join $work divider_mismatch] -figures sigma_vout_mv]
    set simulated [expr {[lindex [dict get $figures sigma_vout_mv] 0] * 1e-3}]
    expr {abs($simulated / $estimate - 1) <= 0.2}
} -result 1

# p2 = 1/(R_CC C_CC + C_CC T), so with C_CC = 1 pF and R_CC = 10 kOhm a row of
# T = 100 kOhm needs 400 kOhm for p2/z2 = 0.8 and one of 50 kOhm needs 200 kOhm.
proc window_row {current rest} {
    dict create current $current capacitance 1e-10 p2 [expr {1.0 / (1e4 * 1e-12 + 1e-12 * $rest)}]
}

test size-8.1 {the R_CC of the p2/z2 window is four times the larger rest, listed first} -body {
    lassign [ldosizer::size::window_resistance [list [window_row 0 1e5] [window_row 1e-3 5e4]] 1e-12 1e4 0.8] needed current
    list [format %.4g $needed] $current
} -result {4e+05 0}

test size-8.2 {the R_CC of the p2/z2 window is four times the larger rest, listed last} -body {
    lassign [ldosizer::size::window_resistance [list [window_row 0 5e4] [window_row 1e-3 1e5]] 1e-12 1e4 0.8] needed current
    list [format %.4g $needed] $current
} -result {4e+05 1e-3}

test size-9.1 {res_high_po from the passives run at 125 and -40 C follows its model card's coefficients by hand} -body {
    set passives [ldosizer::size::passives [design_with {}] [file join $work passives]]
    # body tc1 = 0.514e-3 and tc2 = 1.22e-6 about tnom = 30 C; the head of 20 um has none
    set result {}
    foreach temp {125 -40} {
        set body [expr {(1 + 0.514e-3 * ($temp - 30) + 1.22e-6 * pow($temp - 30, 2)) / (1 + 0.514e-3 * (27 - 30) + 1.22e-6 * 9)}]
        set hand [expr {$body * [ldosizer::size::high_po $passives 1000.0]}]
        lappend result [expr {abs([ldosizer::size::high_po $passives 1000.0 $temp] / $hand - 1) < 0.005}]
    }
    set result
} -result {1 1}

test size-10.1 {a coupled fraction just above MO1's 0.957 refuses the run and names MO1} -body {
    refusal {ldosizer::size::run [design_with {qfg.coupled_fraction 0.958}] [file join $work fraction]}
} -match glob -result {target qfg.coupled_fraction: MO1 couples 0.957 of an edge, below 0.958}

proc estimate {process resistors value} {
    dict create process $process resistors $resistors temp 125 vin 3.0 simulated [expr {$value - 0.85e-6}] \
        rise 0.85e-6 estimate $value
}

test size-11.1 {the greater of two unequal estimates is judged, in both orders} -body {
    set low [estimate ff tt 20e-6]
    set high [estimate ss tt 22e-6]
    list [dict get [ldosizer::size::hot_check [list $low $high] 27e-6] process] \
        [dict get [ldosizer::size::hot_check [list $high $low] 27e-6] process]
} -result {ss ss}

test size-11.2 {an estimate just above 27 uA is refused and named, one just below is kept} -body {
    list [refusal {ldosizer::size::hot_check [list [estimate tt tt 20e-6] [estimate ss tt 27.01e-6]] 27e-6}] \
        [dict get [ldosizer::size::hot_check [list [estimate tt tt 20e-6] [estimate ss tt 26.99e-6]] 27e-6] process]
} -result {{target targets.iq_hot: the quiescent current at ss, 125 C, VIN 3 V is estimated at 27 uA, above 27 uA} ss}

test size-11.3 {the low resistor estimate is printed but not judged} -body {
    set ldosizer::size::decisions {}
    set worst [ldosizer::size::hot_check [list [estimate tt tt 20e-6] [estimate tt ll 28e-6]] 27e-6]
    list [dict get $worst resistors] [llength [lsearch -all $ldosizer::size::decisions "*low resistors*28 uA*"]]
} -result {tt 1}

test size-11.4 {no estimate at typical resistors fails} -body {
    refusal {ldosizer::size::hot_check [list [estimate tt ll 20e-6]] 27e-6}
} -result {no quiescent current estimate at typical resistors}

set full [ldosizer::size::run [design_with {}] [file join $work full]]
set worst [dict get $full hot estimate]

test size-11.5 {the committed design's worst estimate at 125 C lies under 27 uA, 0.5 to 1.2 uA above its simulation} -body {
    set hot [dict get $full hot]
    list [dict get $hot temp] [dict get $hot vin] [expr {$worst < 27e-6}] \
        [expr {[dict get $hot rise] > 0.5e-6 && [dict get $hot rise] < 1.2e-6}]
} -result {125 3.0 1 1}

# The scaled run is the dc bench of make temperature, on the sizes that the
# estimate ran on, with every res_xhigh_po length multiplied by 0.78.
test size-11.9 {the estimate at ss, 125 C, VIN 3.0 V lies within 10% of the dc bench with scaled res_xhigh_po lengths} -body {
    set estimate {}
    foreach item [dict get $full hot_estimates] {
        if {[dict get $item process] eq "ss" && [dict get $item resistors] eq "tt"} {
            set estimate [dict get $item estimate]
        }
    }
    set sizes_path [file join $work full rest ldo.sizes.tcl]
    set run [dict create name ss_125_typical_3v0 process ss temperature 125 corner typical supply 3.0]
    set job [ldosizer::temperature::prepare_run [dict get $ldosizer::temperature::benches dc] \
        [ldosizer::sizes::read $sizes_path] $sizes_path $run [file join $work scaled]]
    set result [lindex [ldosizer::temperature::pool [list $job] 1] 0]
    set scaled [expr {[dict get $result figures iq_ua] * 1e-6}]
    list [dict get $result status] [expr {abs($estimate / $scaled - 1) < 0.10}]
} -result {ok 1}

test size-11.6 {a design file whose limit lies 0.05 uA under its estimate is refused and writes nothing} -body {
    set path [file join $work tight.tcl]
    set channel [open $path w]
    puts $channel [regsub {iq_hot [0-9.e-]+} [slurp design/ldo.tcl] "iq_hot [expr {$worst - 0.05e-6}]"]
    close $channel
    set target [file join $work tight.sizes.tcl]
    set status [catch {exec tclsh bin/ldo-sizer size $path --out $target} message]
    list $status [string match "*target targets.iq_hot: the quiescent current at * is estimated at *nothing was written*" $message] \
        [file exists $target]
} -result {1 1 0}

test size-11.7 {a limit 0.05 uA above the estimate is kept} -body {
    set kept [ldosizer::size::run [design_with [list targets.iq_hot [expr {$worst + 0.05e-6}]]] [file join $work loose]]
    expr {abs([dict get $kept hot estimate] - $worst) < 1e-9}
} -result 1

test size-11.8 {a res_high_po length missing or garbled in the design file is refused before anything runs} -body {
    set design [ldosizer::size::read design/ldo.tcl]
    dict unset design compensation r_cc_length
    list [refusal {ldosizer::size::check $design}] \
        [refusal {ldosizer::size::check [design_with {compensation.r_m_length forty}]}]
} -match glob -result {{missing key compensation.r_cc_length} {*compensation.r_m_length*forty*}}

test size-12.1 {the budget at one point against a hand calculation, with unequal currents down and up} -body {
    set figures [ldosizer::size::budget_figures {load 20e-3 edge 1e-6 capacitance 100e-12 undershoot 0.3 overshoot 0.2
        gate 3e-12 compensation 2e-12 coupling 0.8e-12 swing 0.45 down 20e-6 up 6e-6 slew 5e6}]
    set hand [dict create undershoot_time [expr {sqrt(2 * 100e-12 * 0.3 / 2e4)}] overshoot_time [expr {sqrt(2 * 100e-12 * 0.2 / 2e4)}] \
        node 5.8e-12 charge [expr {5.8e-12 * 0.45}] slew_down 10e6 slew_up 3e6 slew_current 10e-6]
    dict set hand charge_current [expr {[dict get $hand charge] / [dict get $hand undershoot_time]}]
    set misses {}
    dict for {name value} $hand {
        if {abs([dict get $figures $name] / $value - 1) > 1e-9} {
            lappend misses "$name [dict get $figures $name], hand $value"
        }
    }
    list [format %.2f [expr {[dict get $figures undershoot_time] * 1e9}]] $misses
} -result {54.77 {}}

set budget [dict get $full budget]

# The detector deck finds each detector's gate voltage from its replica; an
# operating point of the detectors alone at those voltages must give the
# currents that the budget takes.
test size-12.2 {each detector's current at the coupled swing at ss, 125 C lies within 2% of an operating point at its gate voltage} -body {
    set figures [ldosizer::ngspice::run [file join $root tests cases detector_point.sp] [file join $work detector_point] \
        -corner [dict get $budget corner] -temp [dict get $budget temp] \
        -params [list vsg [dict get $budget mu1_vsg] vgs [dict get $budget mo1_vgs]] -figures {mu1_a mo1_a}]
    set mu1 [lindex [dict get $figures mu1_a] 0]
    set mo1 [lindex [dict get $figures mo1_a] 0]
    list [expr {abs([dict get $budget mu1_swing] / $mu1 - 1) < 0.02}] [expr {abs([dict get $budget mo1_swing] / $mo1 - 1) < 0.02}] \
        [expr {[dict get $budget mu1_swing] > 2 * [dict get $budget mu1_rest]}]
} -result {1 1 1}

test size-12.3 {the gate slew down and up against a transient of the compensation capacitance driven by each current} -body {
    set inputs [dict get $budget inputs]
    set result {}
    foreach direction {down up} sign {1 -1} {
        set figures [ldosizer::ngspice::run [file join $root tests cases gate_node.sp] [file join $work gate_$direction] \
            -params [list capacitance [dict get $inputs compensation] current [expr {$sign * [dict get $inputs $direction]}]] \
            -figures slope_v_per_us]
        set slope [expr {[lindex [dict get $figures slope_v_per_us] 0] * 1e6}]
        set expected [expr {-$sign * [dict get $budget slew_$direction]}]
        lappend result [expr {abs($slope / $expected - 1) < 0.01}]
    }
    set result
} -result {1 1}

cleanupTests
