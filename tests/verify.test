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
    set resistor [ldosizer::verify::resistance 0.35 [dict get $sizes reference resistor_length]]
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
    set path [spill [file join $work garbled.tcl] [string map {"resistor_length 20.3" "resistor_length twenty"} [slurp [file join $root design ldo.sizes.tcl]]]]
    list [catch {exec tclsh [file join $root bin ldo-sizer] verify $path} message] [string match "*key reference.resistor_length is not a number*" $message]
} -result {1 1}

set model_rows {
    {current 0 capacitance 0 gbw 280e3 first 113.8 least 113.8}
    {current 0 capacitance 1e-10 gbw 126e3 first 41.0 least 41.0}
}
set probe_rows {
    {current 0 capacitance 0 gbw 292e3 pm 99.9}
    {current 0 capacitance 1e-10 gbw 132e3 pm 36.1}
}

test verify-3.1 {the margin table sets the model and the probe side by side at each condition} -body {
    set table [ldosizer::verify::margins $model_rows $probe_rows]
    list [regexp {\n0\s+0\s+280\s+292\s+113.8\s+99.9\s+113.8} $table] [regexp {\n0\s+100\s+126\s+132\s+41.0\s+36.1\s+41.0} $table]
} -result {1 1}

test verify-3.2 {a condition missing from the probe fails} -body {
    ldosizer::verify::margins $model_rows [lrange $probe_rows 0 0]
} -returnCodes error -result {the model has 2 load conditions and the probe 1}

test verify-3.3 {conditions in another order fail} -body {
    ldosizer::verify::margins $model_rows [lreverse $probe_rows]
} -returnCodes error -result {the model and the probe list their load conditions in different orders}

test verify-3.4 {the design file is the sizes file's name without .sizes} -body {
    list [ldosizer::verify::design_of design/ldo.sizes.tcl] [catch {ldosizer::verify::design_of build/other.tcl}]
} -result {design/ldo.tcl 1}

test verify-3.5 {a sizes file that the sizer would not write from its design file is refused} -body {
    set path [spill [file join $work changed.sizes.tcl] [string map {"c_m_units 4" "c_m_units 5"} [slurp [file join $root design ldo.sizes.tcl]]]]
    ldosizer::verify::model $path [file join $root design ldo.tcl] [file join $work sizer]
} -returnCodes error -match glob -result {*changed.sizes.tcl is not what bin/ldo-sizer size writes from *design/ldo.tcl*}

# The hardest condition of the model, IL = 0 and C_L = 100 pF, against the
# probe on the committed cells: a factor of 2 in GBW or a sign slip in the
# phase would fall far outside.
test verify-3.6 {the model's GBW and first margin at IL 0, C_L 100 pF lie within 30% and 10 degrees of the probe} -body {
    cd $root
    set rows [lrange [ldosizer::verify::model [file join $root design ldo.sizes.tcl] [file join $root design ldo.tcl] [file join $work sizer]] 1 1]
    set probed [ldosizer::verify::probe $sizes design/ldo.sizes.tcl $rows [file join $work probe]]
    set model [lindex $rows 0]
    set measured [lindex $probed 0]
    list [expr {[dict get $model capacitance] * 1e12}] [expr {abs([dict get $model gbw] / [dict get $measured gbw] - 1) < 0.3}] \
        [expr {abs([dict get $model first] - [dict get $measured pm]) < 10}]
} -result {100.0 1 1}

cleanupTests
