package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require ldosizer
source [file join $root tests files.tcl]

set work [file join $root build tests verify]
file mkdir $work
set sizes [ldosizer::sizes::read [file join $root design ldo.sizes.tcl]]

# Two outputs of the reference mirror held at one voltage carry the ratio of
# their unit counts, 2 to 1, by hand.
test verify-1.1 {the tail and V_BN copies of the reference are 2 to 1} -body {
    cd $root
    set figures [ldosizer::ngspice::run [file join $root tests cases bias_mirror_ratio.sp] [file join $work mirror] -figures {tail_ua bn_ua ratio}]
    set ratio [lindex [dict get $figures ratio] 0]
    expr {abs($ratio - 2.0) < 0.05}
} -result 1

test verify-1.2 {the divider current by hand is 1.8 V over three units} -body {
    set hand [ldosizer::verify::hand $sizes]
    format %.3f [expr {[dict get $hand branches divider] * 1e6}]
} -result 3.001

test verify-1.3 {the hand reference current lies between weak-inversion bounds} -body {
    # n VT ln(8) / R_B is the weak-inversion value for n from 1.2 to 2.2
    set hand [ldosizer::verify::hand $sizes]
    set reference [dict get $hand reference_ua]
    set resistor [ldosizer::verify::high_po_resistance [dict get $sizes reference resistor_length]]
    set low [expr {1.2 * 0.02585 * log(8) / $resistor * 1e6}]
    set high [expr {2.2 * 0.02585 * log(8) / $resistor * 1e6}]
    expr {$reference > $low && $reference < $high}
} -result 1

test verify-1.4 {a body width with no sheet value is refused} -body {
    ldosizer::verify::resistance 0.69 10
} -returnCodes error -result "no sheet value for a res_xhigh_po body of 0.69 um"

test verify-2.1 {the simulated quiescent current lies within 20 percent of the hand figure} -body {
    set hand [ldosizer::verify::hand $sizes]
    set simulated [ldosizer::verify::simulate $sizes design/ldo.sizes.tcl $work]
    set ratio [expr {[dict get $simulated iq_ua] / [dict get $hand iq_ua]}]
    list [expr {$ratio > 0.8 && $ratio < 1.2}] [expr {abs([dict get $simulated vout_min_v] - 1.8) < 0.036}]
} -result {1 1}

test verify-2.2 {the report sets hand and simulated figures side by side} -body {
    set report [ldosizer::verify::report {reference_ua 0.7 iq_ua 15.0 vout_v 1.8} \
        {iq_ua 16.0 vout_min_v 1.799 vout_max_v 1.8 vout_full_load_v 1.799 load_reg_mv_per_ma 0.001
         gate_headroom_v 0.7 mo1_ua 0.1 mu1_ua 0.06 mu1r_ua 0.06}]
    list [regexp {quiescent current\s+15\s+16\s+1 uA} $report] [regexp {vout at IL = 0\s+1.8\s+1.799\s+-1 mV} $report]
} -result {1 1}

test verify-2.3 {a sizes file with a garbled size fails before any run} -body {
    set path [spill [file join $work garbled.tcl] [regsub {resistor_length [0-9.]+} [slurp [file join $root design ldo.sizes.tcl]] {resistor_length twenty}]]
    list [catch {exec tclsh [file join $root bin ldo-sizer] verify $path} message] [string match "*key reference.resistor_length is not a number*" $message]
} -result {1 1}

test verify-2.4 {the resting currents come from the probe on the schematic, each between 0 and 1 uA} -body {
    set simulated [ldosizer::verify::simulate $sizes design/ldo.sizes.tcl [file join $work resting]]
    list [file exists [file join $work resting resting run.log]] \
        {*}[lmap name {mo1_ua mu1_ua mu1r_ua} {expr {[dict get $simulated $name] > 0 && [dict get $simulated $name] < 1}}]
} -result {1 1 1 1}

set model_rows {
    {current 0 capacitance 0 gbw 280e3 pm 113.8}
    {current 0 capacitance 1e-10 gbw 126e3 pm 41.0}
}
set probe_rows {
    {current 0 capacitance 0 gbw 292e3 pm 99.9}
    {current 0 capacitance 1e-10 gbw 132e3 pm 36.1}
}

# the one row of rows at a load condition
proc at {rows current capacitance} {
    set found {}
    foreach row $rows {
        if {[dict get $row current] == $current && [dict get $row capacitance] == $capacitance} {
            lappend found $row
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] rows at IL $current A, C_L $capacitance F"
    }
    return $found
}

# benches/loop.sp and benches/loop_inductor.sp on the committed sizes, run
# once for the tests that read them; a failed run fails each of them
proc loop_runs {} {
    global loop_runs sizes root work
    if {![info exists loop_runs]} {
        cd $root
        set status [catch {ldosizer::verify::loops $sizes design/ldo.sizes.tcl [file join $work loops]} result]
        set loop_runs [list $status $result]
    }
    lassign $loop_runs status result
    if {$status} {
        error $result
    }
    return $result
}

test verify-3.1 {the margin table sets the model and the probe side by side at each condition} -body {
    set table [ldosizer::verify::table title [ldosizer::verify::compare probe $probe_rows model $model_rows]]
    list [regexp {\n0\s+0\s+280.0\s+292.0\s+-4.1\s+113.8\s+99.9\s+\+13.9\s+miss\n} $table] \
        [regexp {\n0\s+100\s+126.0\s+132.0\s+-4.5\s+41.0\s+36.1\s+\+4.9\s+met\n} $table] \
        [regexp {\nnot met:\n  IL 0 mA, C_L 0 pF: the model's margin is 13.9 degrees above the probe's$} $table]
} -result {1 1 1}

test verify-3.2 {a condition missing from the model fails} -body {
    set comparison [ldosizer::verify::compare probe $probe_rows model [lrange $model_rows 0 0]]
    list [dict get $comparison met] [lindex [dict get $comparison misses] end]
} -result {0 {IL 0 mA, C_L 100 pF: missing from the model}}

test verify-3.3 {a condition missing from the probe fails} -body {
    set comparison [ldosizer::verify::compare probe [lrange $probe_rows 1 1] model $model_rows]
    list [dict get $comparison met] [dict get $comparison missed] [string match "*missing from the probe*" [ldosizer::verify::table title $comparison]]
} -result {0 {{IL 0 mA, C_L 0 pF}} 1}

test verify-3.4 {the design file is the sizes file's name without .sizes} -body {
    list [ldosizer::verify::design_of design/ldo.sizes.tcl] [catch {ldosizer::verify::design_of build/other.tcl}]
} -result {design/ldo.tcl 1}

test verify-3.5 {a sizes file that the sizer would not write from its design file is refused} -body {
    set text [slurp [file join $root design ldo.sizes.tcl]]
    regexp {c_m_units ([0-9]+)} $text -> units
    set path [spill [file join $work changed.sizes.tcl] [regsub {c_m_units [0-9]+} $text "c_m_units [expr {$units + 1}]"]]
    ldosizer::verify::model $path [file join $root design ldo.tcl] [file join $work sizer]
} -returnCodes error -match glob -result {*changed.sizes.tcl is not what bin/ldo-sizer size writes from *design/ldo.tcl*}

proc model_and_probe {current capacitance} {
    global root work
    cd $root
    set rows [dict get [ldosizer::verify::model [file join $root design ldo.sizes.tcl] [file join $root design ldo.tcl] [file join $work sizer]] rows]
    return [list [at $rows $current $capacitance] [at [dict get [loop_runs] probe] $current $capacitance]]
}

# IL = 1 mA and C_L = 100 pF, where the model meets the loop bench's probe on
# the committed sizes. The model's GBW halved or its phase with the wrong
# sign must fall outside the bounds.
test verify-3.6 {the model's GBW and least margin at IL 1 mA, C_L 100 pF meet the loop bench's probe} -body {
    lassign [model_and_probe 0.001 1e-10] model probe
    set row [lindex $model 0]
    set halved [list [dict replace $row gbw [expr {[dict get $row gbw] / 2}]]]
    set slipped [list [dict replace $row pm [expr {360 - [dict get $row pm]}]]]
    set comparison [ldosizer::verify::compare probe $probe model $model]
    list [dict get $comparison met] [dict get $comparison misses] \
        [dict get [ldosizer::verify::compare probe $probe model $halved] met] \
        [dict get [ldosizer::verify::compare probe $probe model $slipped] met]
} -result {1 {} 0 0}

# The model's hardest condition, IL = 0 and C_L = 100 pF, met the probe with
# the compensation before the loop bench tuned it, and misses it now by more
# than 10 degrees (miss:model_vs_probe). This case holds the miss as it
# stands, so that a change of the model or the sizes that moves it is seen.
test verify-3.9 {the model's margin at IL 0, C_L 100 pF lies more than 10 degrees above the probe's} -body {
    lassign [model_and_probe 0 1e-10] model probe
    set comparison [ldosizer::verify::compare probe $probe model $model]
    set difference [expr {[dict get [lindex $model 0] pm] - [dict get [lindex $probe 0] pm]}]
    list [dict get $comparison met] [expr {$difference > 10}]
} -result {0 1}

test verify-3.7 {the loop bench's probe meets the inductor break at IL 20 mA, C_L 100 pF} -body {
    set runs [loop_runs]
    set comparison [ldosizer::verify::compare inductor [at [dict get $runs inductor] 0.02 1e-10] \
        probe [at [dict get $runs probe] 0.02 1e-10]]
    list [dict get $comparison met] [dict get $comparison misses]
} -result {1 {}}

test verify-3.8 {a false operating point in the inductor break fails the run} -body {
    cd $root
    ldosizer::ngspice::run [file join $root benches loop_inductor.sp] [file join $work inductor_low] \
        -corner tt -params {vdd 1.0} -figures {pm_deg gbw_khz}
} -returnCodes error -match glob -result {*loop_inductor.sp: figure pm_deg does not parse as a number: 'unmeasured'}

# One condition, the probe at 100 kHz and 50 degrees, against a model that
# differs by the given fraction of GBW and degrees of margin.
proc bounded {gbw_fraction pm_degrees} {
    set probe {{current 0 capacitance 1e-10 gbw 100e3 pm 50.0}}
    set model [list [dict create current 0 capacitance 1e-10 \
        gbw [expr {100e3 * (1 + $gbw_fraction)}] pm [expr {50.0 + $pm_degrees}]]]
    set comparison [ldosizer::verify::compare probe $probe model $model]
    list [dict get $comparison met] [dict get $comparison misses]
}

test verify-4.1 {a model GBW 29.9 percent above the probe's is met} -body {
    bounded 0.299 0
} -result {1 {}}

test verify-4.2 {a model GBW 30.1 percent above the probe's misses} -body {
    bounded 0.301 0
} -result {0 {{IL 0 mA, C_L 100 pF: the model's GBW is 30.1% above the probe's}}}

test verify-4.3 {a model GBW 29.9 percent below the probe's is met} -body {
    bounded -0.299 0
} -result {1 {}}

test verify-4.4 {a model GBW 30.1 percent below the probe's misses} -body {
    bounded -0.301 0
} -result {0 {{IL 0 mA, C_L 100 pF: the model's GBW is 30.1% below the probe's}}}

test verify-4.5 {a model margin 9.9 degrees above the probe's is met} -body {
    bounded 0 9.9
} -result {1 {}}

test verify-4.6 {a model margin 10.1 degrees above the probe's misses} -body {
    bounded 0 10.1
} -result {0 {{IL 0 mA, C_L 100 pF: the model's margin is 10.1 degrees above the probe's}}}

test verify-4.7 {a model margin 9.9 degrees below the probe's is met} -body {
    bounded 0 -9.9
} -result {1 {}}

test verify-4.8 {a model margin 10.1 degrees below the probe's misses} -body {
    bounded 0 -10.1
} -result {0 {{IL 0 mA, C_L 100 pF: the model's margin is 10.1 degrees below the probe's}}}

test verify-4.9 {a miss in GBW and in margin at one condition are both named} -body {
    bounded -0.5 -20
} -result {0 {{IL 0 mA, C_L 100 pF: the model's GBW is 50.0% below the probe's} {IL 0 mA, C_L 100 pF: the model's margin is 20.0 degrees below the probe's}}}

test verify-4.10 {a probe without a unity crossing misses} -body {
    set comparison [ldosizer::verify::compare probe {{current 0 capacitance 0 gbw 0 pm 0}} model [lrange $model_rows 0 0]]
    list [dict get $comparison met] [dict get $comparison misses]
} -result {0 {{IL 0 mA, C_L 0 pF: no unity crossing in the probe}}}

test verify-4.11 {a GBW that is not a number is refused} -body {
    ldosizer::verify::compare probe $probe_rows model {{current 0 capacitance 0 gbw fast pm 113.8}}
} -returnCodes error -result {a row of the model has a gbw that is not a finite number: 'fast'}

test verify-4.12 {a margin that is not finite is refused} -body {
    ldosizer::verify::compare probe {{current 0 capacitance 0 gbw 292e3 pm NaN}} model [lrange $model_rows 0 0]
} -returnCodes error -result {a row of the probe has a pm that is not a finite number: 'NaN'}

test verify-4.13 {a row without a margin is refused} -body {
    ldosizer::verify::compare probe $probe_rows model {{current 0 capacitance 0 gbw 280e3}}
} -returnCodes error -result {a row of the model has no pm: 'current 0 capacitance 0 gbw 280e3'}

test verify-4.14 {a condition listed twice is refused} -body {
    ldosizer::verify::compare probe [concat $probe_rows [lrange $probe_rows 0 0]] model $model_rows
} -returnCodes error -result {the probe lists IL 0 mA, C_L 0 pF twice}

test verify-4.15 {two empty sides are refused} -body {
    ldosizer::verify::compare probe {} model {}
} -returnCodes error -result {neither the probe nor the model has a load condition}

test verify-4.16 {the loop bench's conditions are read from its lists of loads and capacitances} -body {
    ldosizer::verify::deck_conditions [file join $root benches loop.sp]
} -result {{0 0} {0.001 0} {0.02 0} {0 1e-10} {0.001 1e-10} {0.02 1e-10}}

test verify-4.17 {the inductor break lists the loop bench's conditions} -body {
    expr {[ldosizer::verify::deck_conditions [file join $root benches loop_inductor.sp]]
        eq [ldosizer::verify::deck_conditions [file join $root benches loop.sp]]}
} -result 1

test verify-4.18 {a garbled load in a loop deck is refused} -body {
    ldosizer::verify::deck_conditions [file join $root tests cases verify_loop_garbled.sp]
} -returnCodes error -result {'1x' is not a number}

test verify-4.19 {a deck without a list of loads is refused} -body {
    ldosizer::verify::deck_conditions [file join $root benches probes error_amplifier.sp]
} -returnCodes error -match glob -result {*error_amplifier.sp has no single line 'set loads = ( ... )' to read its load conditions from}

test verify-4.20 {a bench that printed fewer values than it has conditions is refused} -body {
    ldosizer::verify::bench_rows [file join $root benches loop.sp] \
        {gbw_khz {292 315 92 132 315} probe_pm_deg {99 112 96 36 111 96}} gbw_khz probe_pm_deg
} -returnCodes error -result {loop.sp printed 5 values of gbw_khz for its 6 load conditions}

test verify-4.21 {bench figures become rows in hertz at the deck's conditions} -body {
    set rows [ldosizer::verify::bench_rows [file join $root benches loop.sp] \
        {gbw_khz {292 315 92 132 315 92} probe_pm_deg {99 112 96 36 111 96}} gbw_khz probe_pm_deg]
    lindex $rows 3
} -result {current 0 capacitance 1e-10 gbw 132000.0 pm 36}

test verify-5.1 {a figure allowed to be unmeasured comes back as the word, and others still fail} -body {
    cd $root
    set figures [ldosizer::ngspice::run [file join $root benches loop_inductor.sp] [file join $work inductor_unmeasured] \
        -corner tt -params {vdd 1.0} -figures {pm_deg} -unmeasured {pm_deg}]
    list [lsort -unique [dict get $figures pm_deg]] [catch {ldosizer::ngspice::run [file join $root benches loop_inductor.sp] \
        [file join $work inductor_unmeasured_strict] -corner tt -params {vdd 1.0} -figures {pm_deg} -unmeasured {gbw_khz}}]
} -result {unmeasured 1}

test verify-5.2 {an unmeasured condition on either side is a miss that names it} -body {
    set measured {{current 1e-3 capacitance 1e-10 gbw 300e3 pm 60.0}}
    set unmeasured {{current 1e-3 capacitance 1e-10 gbw unmeasured pm unmeasured}}
    list [dict get [ldosizer::verify::compare probe $unmeasured model $measured] misses] \
        [dict get [ldosizer::verify::compare probe $measured model $unmeasured] misses]
} -result {{{IL 1 mA, C_L 100 pF: no valid operating point in the probe}} {{IL 1 mA, C_L 100 pF: no valid operating point in the model}}}

cleanupTests
