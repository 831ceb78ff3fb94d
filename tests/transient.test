package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require ldosizer
source [file join $root tests files.tcl]

set work [file join $root build tests transient]
file mkdir [file join $work decks]

# every figure of each deck, in the order it prints them
set names(load_step) {overshoot_mv undershoot_mv settle_us iq_release_ua qfg_tau_us}
set names(load_step_fast) $names(load_step)
set names(line_step) {overshoot_mv undershoot_mv}
set names(startup) {iq_ua overshoot_mv startup_us}

# The bench as it stands, with its cells replaced by one case file. A bench
# that no longer includes cells/ would run without the case, so it fails here.
proc bench {deck case} {
    set lines {}
    set included 0
    foreach line [split [slurp [file join $::root benches $deck.sp]] \n] {
        if {[regexp -nocase {^\s*\.include\s+cells/} $line]} {
            if {!$included} {
                lappend lines ".include tests/cases/$case.spice"
                set included 1
            }
            continue
        }
        lappend lines $line
    }
    if {!$included} {
        return -code error "benches/$deck.sp includes no cells/ file to replace"
    }
    file mkdir [file join $::work decks $deck]
    spill [file join $::work decks $deck $case.sp] [join $lines \n]\n
}

# Each case runs once on each deck, from the project root. Every figure must
# be printed, as a number or as unmeasured.
proc figures {deck case} {
    variable runs
    if {![info exists runs($deck,$case)]} {
        cd $::root
        set runs($deck,$case) [ldosizer::ngspice::run [bench $deck $case] [file join $::work $deck $case] \
            -corner tt -figures $::names($deck) -unmeasured $::names($deck)]
    }
    return $runs($deck,$case)
}

proc run_log {deck case} {
    figures $deck $case
    slurp [file join $::work $deck $case run.log]
}

proc parameters {case} {
    set values {}
    foreach line [split [slurp [file join $::root tests cases $case.spice]] \n] {
        if {![regexp -nocase {^\s*\.param\s} $line]} {
            continue
        }
        foreach {- name value} [regexp -all -inline {([A-Za-z_]\w*)=([-+0-9.eE]+)(?=\s|$)} $line] {
            dict set values $name $value
        }
    }
    return $values
}

# Each printed figure further than tolerance, a fraction of its hand value
# and at least floor, from that value, as "position: printed, hand"; none is
# a pass. unmeasured matches only unmeasured.
proc misses {printed hands tolerance {floor 0}} {
    set misses {}
    set position 0
    foreach value $printed hand $hands {
        if {$value eq "unmeasured" || $hand eq "unmeasured"} {
            set missed [expr {$value ne $hand}]
        } elseif {$value eq "" || $hand eq ""} {
            set missed 1
        } else {
            set missed [expr {abs($value - $hand) > max($tolerance * abs($hand), $floor)}]
        }
        if {$missed} {
            lappend misses "$position: $value, hand $hand"
        }
        incr position
    }
    return $misses
}

proc figure_misses {figures hands tolerance {floor 0}} {
    set misses {}
    dict for {name hand} $hands {
        set printed [expr {[dict exists $figures $name] ? [dict get $figures $name] : {}}]
        foreach miss [misses $printed $hand $tolerance $floor] {
            lappend misses "$name $miss"
        }
    }
    return $misses
}

proc unmeasured {figures deck} {
    lmap name $::names($deck) {dict get $figures $name}
}

# How far the input of a first-order lag of time constant lag lies from its
# output, after a span in which the input moves at slope.
proc departure_after {departure slope span lag} {
    expr {$slope * $lag + ($departure - $slope * $lag) * exp(-$span / $lag)}
}

# The load step deck's load at each corner of its sequence: a release at
# 1 us, a step at 40 us, a release 2 us after reaching 20 mA, a step 2 us
# after reaching 0 and 8 us of full load.
proc load_corners {edge} {
    set second_release [expr {40e-6 + $edge + 2e-6}]
    set second_step [expr {$second_release + $edge + 2e-6}]
    list 0 20e-3 1e-6 20e-3 [expr {1e-6 + $edge}] 0 40e-6 0 [expr {40e-6 + $edge}] 20e-3 \
        $second_release 20e-3 [expr {$second_release + $edge}] 0 \
        $second_step 0 [expr {$second_step + $edge}] 20e-3 [expr {$second_step + $edge + 8e-6}] 20e-3
}

# Hand figures of a load step case. Its vout is level - R_out I - R (I - y),
# with y the output current I through a lag of recovery, and R the release
# resistance while I lies below y and the step resistance while it lies
# above. Each excursion so peaks at the end of its edge and then returns as
# exp(-t / recovery). The divider's current is left out of I, being constant.
proc load_step_hands {case edge} {
    set values [parameters $case]
    dict with values {
        set departure 0
        set levels {}
        set times {}
        foreach {time load} [load_corners $edge] {
            if {$times ne ""} {
                set span [expr {$time - [lindex $times end]}]
                set departure [departure_after $departure [expr {($load - $previous) / $span}] $span $recovery]
            }
            set resistance [expr {$departure < 0 ? $release_resistance : $step_resistance}]
            lappend levels [expr {$level - $output_resistance * $load - $resistance * $departure}]
            lappend times $time
            set previous $load
        }
        lassign $levels - full released rest stepped - second_released - second_stepped -
        lassign $times - release - step - - - second_step - finish

        # settling within 1% of the level it returns to, from the start of the edge
        set settles {}
        foreach {excursion final hold} [list [expr {$released - $rest}] $rest [expr {$step - $release}] \
                [expr {$full - $second_stepped}] $full [expr {$finish - $second_step}]] {
            set settle [expr {$edge + $recovery * log($excursion / (0.01 * $final))}]
            lappend settles [expr {$settle < $hold ? $settle * 1e6 : "unmeasured"}]
        }

        # MO1's gate is the pass gate's ramp through a high-pass of og_time
        set og_time [expr {$og_resistance * $og_capacitance}]
        set og_peak [expr {$gate_slope * 20e-3 / $edge * $og_time * (1 - exp(-$edge / $og_time))}]
        set og_return [expr {$og_time * log(1 / 0.37)}]
        if {$og_peak < 10e-3 || $release + $edge + $og_return > $step} {
            set og_return unmeasured
        } else {
            set og_return [expr {$og_return * 1e6}]
        }

        dict create \
            overshoot_mv [list [expr {1e3 * ($released - $full)}] [expr {1e3 * ($second_released - $full)}]] \
            undershoot_mv [list [expr {1e3 * ($rest - $stepped)}] [expr {1e3 * ($rest - $second_stepped)}]] \
            settle_us $settles \
            iq_release_ua [expr {($bias_current + $level / $sense_resistance) * 1e6}] \
            qfg_tau_us $og_return
    }
}

test load_step-1.1 {the releases' overshoots and the steps' undershoots within 1% of hand, each pair unequal} -body {
    set hands [load_step_hands load_step_recovery 1e-6]
    set figures [figures load_step load_step_recovery]
    list [lmap value [concat [dict get $hands overshoot_mv] [dict get $hands undershoot_mv]] {format %.1f $value}] \
        [figure_misses $figures [dict filter $hands key *shoot_mv] 0.01]
} -result {{65.0 50.9 96.4 80.1} {}}

test load_step-1.2 {settling into 1% after the first release and the last step within 1% of the edge plus recovery ln(excursion / band)} -body {
    set hands [load_step_hands load_step_recovery 1e-6]
    list [lmap value [dict get $hands settle_us] {format %.2f $value}] \
        [figure_misses [figures load_step load_step_recovery] [dict filter $hands key settle_us] 0.01]
} -result {{3.50 3.94} {}}

test load_step-1.3 {MO1's gate returning through an RC of 5 us prints its 37% time, 4.971 us, within 1%} -body {
    set hands [load_step_hands load_step_recovery 1e-6]
    list [format %.3f [dict get $hands qfg_tau_us]] \
        [figure_misses [figures load_step load_step_recovery] [dict filter $hands key qfg_tau_us] 0.01]
} -result {4.971 {}}

test load_step-1.4 {the vin current at rest prints the bias and divider currents within 1%} -body {
    set hands [load_step_hands load_step_recovery 1e-6]
    list [format %.1f [dict get $hands iq_release_ua]] \
        [figure_misses [figures load_step load_step_recovery] [dict filter $hands key iq_release_ua] 0.01]
} -result {63.0 {}}

# The slow case's last step leaves vout 273 mV below its full-load level,
# and its return of 5 us leaves it 55 mV out at the end of the run, against a
# band of 18 mV. Its og follows the pass gate for 10 ns only, so MO1's gate
# rises by 4 mV.
test load_step-2.1 {a step still 55 mV out at the end prints settle_us unmeasured for it, the release's time within 1%} -body {
    set hands [load_step_hands load_step_slow_recovery 1e-6]
    set figures [figures load_step load_step_slow_recovery]
    list [dict get $hands settle_us] [dict get $figures settle_us] \
        [figure_misses $figures $hands 0.01] \
        [regexp -all {has not settled within 1% by} [run_log load_step load_step_slow_recovery]]
} -match glob -result {{7.9* unmeasured} {7.9* unmeasured} {} 1}

test load_step-2.2 {MO1's gate rising by 4 mV after the release prints qfg_tau_us unmeasured} -body {
    list [dict get [figures load_step load_step_slow_recovery] qfg_tau_us] \
        [regexp -all {too little to time} [run_log load_step load_step_slow_recovery]]
} -result {unmeasured 1}

test load_step-2.3 {a run that needs settle_us as a number fails on the unsettled step} -body {
    cd $root
    ldosizer::ngspice::run [bench load_step load_step_slow_recovery] [file join $work strict load_step_slow_recovery] \
        -corner tt -figures $names(load_step)
} -returnCodes error -match glob -result {*figure settle_us does not parse as a number: 'unmeasured'}

proc start_level {case} {
    set values [parameters $case]
    format %.4f [expr {[dict get $values level] - [dict get $values output_resistance] * 20e-3}]
}

test load_step-3.1 {vout 1.69 V at the start leaves both starts false and prints every figure unmeasured} -body {
    list [start_level load_step_false_level] [unmeasured [figures load_step load_step_false_level] load_step] \
        [regexp -all {the start at \S+ s is false} [run_log load_step load_step_false_level]]
} -result {1.6900 {unmeasured unmeasured unmeasured unmeasured unmeasured} 2}

test load_step-3.2 {vout 1.71 V and a divider current of 9.2 uA at the start are valid, every figure within 1% of hand} -body {
    set values [parameters load_step_inside_limits]
    list [start_level load_step_inside_limits] \
        [format %.1f [expr {[start_level load_step_inside_limits] / [dict get $values sense_resistance] * 1e6}]] \
        [figure_misses [figures load_step load_step_inside_limits] [load_step_hands load_step_inside_limits 1e-6] 0.01] \
        [regexp -all {is false} [run_log load_step load_step_inside_limits]]
} -result {1.7100 9.2 {} 0}

test load_step-3.3 {a divider current of 10.3 uA at the start prints every figure unmeasured} -body {
    set values [parameters load_step_divider_over]
    list [format %.1f [expr {[start_level load_step_divider_over] / [dict get $values sense_resistance] * 1e6}]] \
        [unmeasured [figures load_step load_step_divider_over] load_step]
} -result {10.3 {unmeasured unmeasured unmeasured unmeasured unmeasured}}

# The late start case draws 2 mA more from vin for the first 50 us of each
# transient, so its vin current is 22 mA at the first release from the
# operating point and 20.06 mA after the power-up.
test load_step-3.4 {a false start from the operating point falls back to the power-up and prints the same hand figures} -body {
    list [figure_misses [figures load_step load_step_late_start] [load_step_hands load_step_late_start 1e-6] 0.01] \
        [regexp -all {the start at 0 s is false} [run_log load_step load_step_late_start]] \
        [regexp -all {is false} [run_log load_step load_step_late_start]]
} -result {{} 1 1}

# With 100 ns edges the lag of 2 us barely moves during an edge, so the
# excursions are 4 to 24% larger than with 1 us edges.
test load_step_fast-1.1 {the fast deck's edges last 100 ns: every figure within 1% of hand at 100 ns, no excursion within 1% at 1 us} -body {
    set figures [figures load_step_fast load_step_recovery]
    set slow [load_step_hands load_step_recovery 1e-6]
    list [figure_misses $figures [load_step_hands load_step_recovery 100e-9] 0.01] \
        [llength [figure_misses $figures [dict filter $slow key *shoot_mv] 0.01]]
} -result {{} 4}

# Hand figures of a line step case at IL 0 and 20 mA, in the order the deck
# prints them, the rise before the fall. Its vout moves by line_regulation
# (vin - supply) plus k times vin's departure from its lag, where k grows
# with the output current. The excursions peak at the ends of vin's edges,
# and the rise never takes vout below its level nor the fall above it but
# for the line regulation.
proc line_step_hands {case} {
    set values [parameters $case]
    set overshoots {}
    set undershoots {}
    dict with values {
        foreach load {0 20e-3} {
            set k [expr {$coupling + $coupling_per_ampere * ($load + $level / $sense_resistance)}]
            set top [departure_after 0 1e6 1e-6 $line_lag]
            set fall [departure_after $top 0 10e-6 $line_lag]
            set bottom [departure_after $fall -1e6 1e-6 $line_lag]
            lappend overshoots [expr {1e3 * ($line_regulation + $k * $top)}] \
                [expr {1e3 * ($line_regulation + $k * $fall)}]
            lappend undershoots 0 [expr {-1e3 * $k * $bottom}]
        }
    }
    dict create overshoot_mv $overshoots undershoot_mv $undershoots
}

test line_step-1.1 {overshoot on the rise and undershoot on the fall within 1% of hand at IL 0 and 20 mA, in the deck's order} -body {
    set hands [line_step_hands line_step_coupling]
    list [lmap name {overshoot_mv undershoot_mv} {lmap value [dict get $hands $name] {format %.1f $value}}] \
        [figure_misses [figures line_step line_step_coupling] $hands 0.01 0.05]
} -result {{{26.6 5.0 39.6 5.0} {0.0 21.6 0.0 34.6}} {}}

# The case's vout droops by 20 mV at 20 mA through a lag of 2 us. A 20 mA run
# started from the operating point at IL 0 would still move by 3.4 mV in the
# 0.5 us before the rise, and fall back to the power-up.
test line_step-1.2 {each load starts from its own operating point, not the power-up} -body {
    regexp -all {is false} [run_log line_step line_step_coupling]
} -result 0

test line_step-2.1 {a vin current 1.013 mA above the load at 20 mA leaves that load unmeasured and IL 0 measured} -body {
    set values [parameters line_step_ground_current]
    set divider [expr {[dict get $values level] / [dict get $values sense_resistance]}]
    set excess [expr {$divider + (20e-3 + $divider) * [dict get $values ground_fraction] + [dict get $values bias_current]}]
    set hands [line_step_hands line_step_ground_current]
    set figures [figures line_step line_step_ground_current]
    list [format %.3f [expr {$excess * 1e3}]] \
        [figure_misses [dict map {name values} [dict filter $figures key *shoot_mv] {lrange $values 0 1}] \
            [dict map {name values} $hands {lrange $values 0 1}] 0.01 0.05] \
        [dict get $figures overshoot_mv] [dict get $figures undershoot_mv] \
        [regexp -all {at IL 0.02 A is false} [run_log line_step line_step_ground_current]]
} -match glob -result {1.013 {} {2.6* 5.0* unmeasured unmeasured} {0.0* 2.1* unmeasured unmeasured} 2}

# The late start case draws 2 mA more from vin for the first 50 us of each
# transient, past the load plus 1 mA at both loads.
test line_step-2.2 {false starts from the operating point at both loads fall back to the power-up and print the same hand figures} -body {
    list [figure_misses [figures line_step line_step_late_start] [line_step_hands line_step_late_start] 0.01 0.05] \
        [regexp -all {the start at 0 s at IL \S+ A is false} [run_log line_step line_step_late_start]] \
        [regexp -all {is false} [run_log line_step line_step_late_start]]
} -result {{} 2 2}

# Hand figures of a start-up case, vin ramped from 0 to 2 V in 10 us. Its
# vout is tracking vin plus coupling times vin's departure from a lag, which
# peaks at the end of the ramp and returns as exp(-t / lead).
proc startup_hands {case} {
    set values [parameters $case]
    dict with values {
        set level [expr {$tracking * 2.0}]
        set overshoot [expr {$coupling * [departure_after 0 2e5 10e-6 $lead]}]
        dict create iq_ua [expr {($bias_current + $level / $sense_resistance) * 1e6}] \
            overshoot_mv [expr {$overshoot * 1e3}] \
            startup_us [expr {(10e-6 + $lead * log($overshoot / (0.01 * $level))) * 1e6}]
    }
}

test startup-1.1 {overshoot, start-up time and quiescent current within 1% of hand} -body {
    set hands [startup_hands startup_overshoot]
    list [lmap name {overshoot_mv startup_us iq_ua} {format %.1f [dict get $hands $name]}] \
        [figure_misses [figures startup startup_overshoot] $hands 0.01]
} -result {{73.4 15.6 63.0} {}}

test startup-1.2 {vout settling at 1.69 V prints every figure unmeasured} -body {
    set figures [figures startup startup_false_level]
    list [format %.3f [expr {[dict get [parameters startup_false_level] tracking] * 2.0}]] \
        [unmeasured $figures startup] [regexp -all {false end} [run_log startup startup_false_level]]
} -result {1.690 {unmeasured unmeasured unmeasured} 1}

cleanupTests
