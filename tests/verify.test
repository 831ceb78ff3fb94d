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
} -result 3.000

test verify-1.3 {the hand reference current lies between weak-inversion bounds} -body {
    # n VT ln(8) / R_B is the weak-inversion value for n from 1.2 to 2.2
    set hand [ldosizer::verify::hand $sizes]
    set reference [dict get $hand reference_ua]
    set resistor [ldosizer::verify::resistance 0.35 20]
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
    set path [spill [file join $work garbled.tcl] [string map {"resistor_length 20" "resistor_length twenty"} [slurp [file join $root design ldo.sizes.tcl]]]]
    list [catch {exec tclsh [file join $root bin ldo-sizer] verify $path} message] [string match "*key reference.resistor_length is not a number*" $message]
} -result {1 1}

cleanupTests
