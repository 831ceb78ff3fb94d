package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require ldosizer

set work [file join $root build tests pass]
file mkdir $work
cd $root

test pass-1.1 {the weakest corner is the one with the least current, listed first} -body {
    ldosizer::pass::weakest {{sf 125 170e-6} {ss -40 190e-6}}
} -result {sf 125 170e-6}

test pass-1.2 {the weakest corner is the one with the least current, listed last} -body {
    ldosizer::pass::weakest {{ss -40 190e-6} {sf 125 170e-6}}
} -result {sf 125 170e-6}

test pass-1.3 {the closest gate is the one with the least VSG, listed first} -body {
    ldosizer::pass::closest {{fs 125 1.2 0.33} {ff 125 0.2 0.41}}
} -result {fs 125 1.2 0.33}

test pass-1.4 {the closest gate is the one with the least VSG, listed last} -body {
    ldosizer::pass::closest {{ff 125 0.2 0.41} {fs 125 1.2 0.33}}
} -result {fs 125 1.2 0.33}

test pass-1.5 {no swept corner is an error} -body {
    list [catch {ldosizer::pass::weakest {}}] [catch {ldosizer::pass::closest {}}]
} -result {1 1}

test pass-2.1 {a finger current that carries the load exactly needs no extra finger} -body {
    ldosizer::pass::fingers [expr {0.025 / 143}] $ldosizer::pass::targets
} -result 143

test pass-2.2 {a finger current just short of it needs one more} -body {
    ldosizer::pass::fingers [expr {0.025 / 143 * 0.9999}] $ldosizer::pass::targets
} -result 144

test pass-2.3 {a zero, negative or garbled finger current is refused} -body {
    list [catch {ldosizer::pass::fingers 0 $ldosizer::pass::targets}] \
        [catch {ldosizer::pass::fingers -1e-4 $ldosizer::pass::targets}] \
        [catch {ldosizer::pass::fingers 1e-4A $ldosizer::pass::targets}]
} -result {1 1 1}

set sweep [ldosizer::pass::sweep 20 0.5 [file join $work sweep]]

test pass-3.1 {the first-cut finger is weakest at sf, 125 C} -body {
    lrange [dict get $sweep weakest] 0 1
} -result {sf 125}

test pass-3.2 {the finger count carries 25 mA at the weakest corner} -body {
    set count [dict get $sweep fingers]
    set current [lindex [dict get $sweep weakest] 2]
    list [expr {$count * $current >= 0.025}] [expr {($count - 1) * $current < 0.025}]
} -result {1 1}

test pass-3.3 {the gate comes closest to vin at fs, 125 C and VSD = 1.2 V} -body {
    lrange [dict get $sweep closest] 0 2
} -result {fs 125 1.2}

# second simulation of the committed array
set fingers [ldosizer::sizes::fingers [ldosizer::sizes::read [file join $root design ldo.sizes.tcl]]]

test pass-4.1 {the array carries its fingers' currents at sf, 125 C} -body {
    set finger [ldosizer::ngspice::run gmid/pass_finger.sp [file join $work finger_sf] \
        -corner sf -temp 125 -figures drive_a]
    set array [ldosizer::ngspice::run tests/cases/pass_array_point.sp [file join $work array_sf] \
        -corner sf -temp 125 -figures array_a]
    set ratio [expr {[dict get $array array_a] / ($fingers * [dict get $finger drive_a])}]
    expr {abs($ratio - 1) < 0.01}
} -result 1

test pass-4.2 {the array carries the divider current at the swept VSG, fs, 125 C} -body {
    set finger [ldosizer::ngspice::run gmid/pass_finger.sp [file join $work finger_fs] \
        -corner fs -temp 125 -params [list leak [expr {3.9e-6 / $fingers}]] -figures vsg_high_v]
    set vsg [dict get $finger vsg_high_v]
    set array [ldosizer::ngspice::run tests/cases/pass_array_point.sp [file join $work array_fs] \
        -corner fs -temp 125 -params [list vsg $vsg vsd 1.2] -figures array_a]
    expr {abs([dict get $array array_a] / 3.9e-6 - 1) < 0.02}
} -result 1

test pass-5.1 {the command prints both results with their corners} -body {
    set output [exec tclsh [file join $root bin ldo-sizer] pass [file join $root design ldo.sizes.tcl]]
    list [regexp {fingers: \d+ .* sf 125 C} $output] [regexp {pass gate top: VIN - 0\.\d+ V, set by fs 125 C at VSD = 1.2 V} $output]
} -result {1 1}

cleanupTests
