package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require ldosizer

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
} -result {divider pass reference bias first second qfg compensation mismatch}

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

cleanupTests
