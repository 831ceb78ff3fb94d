package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require ldosizer
source [file join $root tests files.tcl]

set work [file join $root build tests model]
file mkdir $work
cd $root

set pi [expr {acos(-1)}]
set first_cut [file join $root tests cases model_first_cut.tcl]

proc model_command {path} {
    set status [catch {exec tclsh [file join $::root bin ldo-sizer] model $path 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

# the first cut takes several seconds, so its printout is made once
proc first_cut_printout {} {
    if {![info exists ::first_cut_printout]} {
        set ::first_cut_printout [model_command $::first_cut]
    }
    return $::first_cut_printout
}

proc within {value expected share} {
    expr {abs($value - $expected) <= $share * abs($expected)}
}

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# unity-gain frequency of a hand-written |T(w)|, by bisection in log w
proc unity {magnitude low high} {
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[$magnitude $middle] >= 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# two-stage Miller amplifier in unity feedback: gm1 into v1, an inverting
# second stage gm2 into out, Cc from v1 to out, and no capacitance on v1
set miller {gm1 10e-6 r1 100e6 gm2 200e-6 r2 1e6 c2 10e-12 cc 1e-12}
proc miller_network {values} {
    dict with values {}
    return [dict create forward in return out elements [list \
        [list gm v1 0 in 0 $gm1] [list r v1 0 $r1] \
        [list gm out 0 0 v1 $gm2] [list r out 0 $r2] [list c out 0 $c2] \
        [list c v1 out $cc]]]
}

# hand calculation: dominant pole, GBW = gm1/Cc, non-dominant pole gm2/C2 and
# the right-half-plane zero gm2/Cc of the feedforward through Cc
proc miller_hand {values} {
    dict with values {}
    set ::hand_gain [expr {$gm1 * $r1 * $gm2 * $r2}]
    set ::hand_p1 [expr {1.0 / ($r1 * $cc * $gm2 * $r2)}]
    set ::hand_p2 [expr {$gm2 / $c2}]
    set ::hand_z [expr {$gm2 / $cc}]
    set omega [unity miller_magnitude 1.0 1e12]
    set phase [expr {-atan($omega / $::hand_p1) - atan($omega / $::hand_p2) - atan($omega / $::hand_z)}]
    return [list [expr {$omega / 2 / acos(-1)}] [expr {180 + $phase * 180 / acos(-1)}] [expr {$gm1 / $cc / 2 / acos(-1)}]]
}
proc miller_magnitude {omega} {
    expr {$::hand_gain * hypot(1, $omega / $::hand_z) / hypot(1, $omega / $::hand_p1) / hypot(1, $omega / $::hand_p2)}
}

test model-1.1 {two-stage Miller amplifier: GBW is gm1/Cc and the margin follows gm2/C2, as by hand} -body {
    lassign [miller_hand $miller] hand_gbw hand_pm estimate
    set result [ldosizer::model::loop [miller_network $miller]]
    list [within [dict get $result gbw] $hand_gbw 0.005] [within $hand_gbw $estimate 0.12] \
        [close_to [dict get $result pm] $hand_pm 0.3] [dict get $result stable]
} -result {1 1 1 1}

test model-1.2 {twice the load capacitance moves the margin by more than the tolerance} -body {
    set doubled $miller
    dict set doubled c2 20e-12
    lassign [miller_hand $miller] - hand_pm
    set result [ldosizer::model::loop [miller_network $doubled]]
    expr {abs([dict get $result pm] - $hand_pm) > 3}
} -result 1

test model-1.3 {swapping Cc and the load capacitance moves GBW tenfold} -body {
    set swapped $miller
    dict set swapped cc 10e-12
    dict set swapped c2 1e-12
    lassign [miller_hand $miller] hand_gbw
    set result [ldosizer::model::loop [miller_network $swapped]]
    within [dict get $result gbw] [expr {$hand_gbw / 10}] 0.2
} -result 1

# T = gm R / (1 + s R C) crosses unity at w R C = sqrt(A^2 - 1)
test model-2.1 {a single-pole loop has a margin of 90 degrees} -body {
    set network {forward in return out elements {
        {gm out 0 0 in 1e-3} {r out 0 1e6} {c out 0 1e-12}}}
    set result [ldosizer::model::loop $network]
    set gain 1000.0
    set hand_pm [expr {180 - atan(sqrt($gain * $gain - 1)) * 180 / $pi}]
    set hand_gbw [expr {sqrt($gain * $gain - 1) / (1e6 * 1e-12) / 2 / $pi}]
    list [close_to [dict get $result pm] $hand_pm 0.01] [close_to $hand_pm 90 0.1] \
        [within [dict get $result gbw] $hand_gbw 1e-4]
} -result {1 1 1}

# T = A / (1 + s/p)^2 crosses unity at w/p = sqrt(A - 1)
test model-2.2 {two equal poles give the closed-form margin 180 - 2 atan(sqrt(A - 1))} -body {
    set network {forward in return out elements {
        {gm a 0 in 0 1e-4} {r a 0 1e5} {c a 0 1e-12}
        {gm out 0 0 a 1e-4} {r out 0 1e5} {c out 0 1e-12}}}
    set result [ldosizer::model::loop $network]
    set gain 100.0
    set hand_pm [expr {180 - 2 * atan(sqrt($gain - 1)) * 180 / $pi}]
    set hand_gbw [expr {sqrt($gain - 1) / (1e5 * 1e-12) / 2 / $pi}]
    list [close_to [dict get $result pm] $hand_pm 0.05] [within [dict get $result gbw] $hand_gbw 1e-4] \
        [format %.1f $hand_pm]
} -result {1 1 11.5}

# A cross-coupled pair hung on the first-stage output has natural
# frequencies (g - G)/C and -(g + G)/C. The cut does not see it.
proc latched {coupling} {
    set network [miller_network $::miller]
    dict lappend network elements \
        [list gm x 0 v1 0 1e-6] \
        [list gm x 0 y 0 $coupling] [list r x 0 1e6] [list c x 0 1e-12] \
        [list gm y 0 x 0 $coupling] [list r y 0 1e6] [list c y 0 1e-12]
    return $network
}

test model-3.1 {a positive-feedback inner loop is counted and the network is unstable, whatever its margin} -body {
    set result [ldosizer::model::loop [latched 2e-6]]
    list [dict get $result rhp_open] [dict get $result rhp_closed] [dict get $result stable] \
        [expr {[dict get $result pm] > 45}]
} -result {1 1 0 1}

test model-3.2 {the same loop with a gain below one counts no zero} -body {
    set result [ldosizer::model::loop [latched 0.5e-6]]
    list [dict get $result rhp_open] [dict get $result rhp_closed] [dict get $result stable]
} -result {0 0 1}

test model-3.3 {the count and the degree of det Y for a known pair of right-half-plane zeros} -body {
    # det = (G + sC)^2 - g^2 for each pair, two pairs with g > G
    set elements {}
    foreach pair {a b} {
        lappend elements [list gm ${pair}1 0 ${pair}2 0 4e-6] [list r ${pair}1 0 1e6] [list c ${pair}1 0 1e-12]
        lappend elements [list gm ${pair}2 0 ${pair}1 0 4e-6] [list r ${pair}2 0 1e6] [list c ${pair}2 0 1e-12]
    }
    ldosizer::model::rhp_count $elements
} -result {count 2 degree 4}

test model-3.4 {a loop that is positive at DC is counted with the cut closed only} -body {
    # The non-inverting stage feeds its own input, a pole at (gm R - 1)/(R C).
    # T = -1000/(1 + jx) meets unity at 180 - atan(x) degrees, atan(x) from -180.
    set network {forward in return out elements {
        {gm out 0 in 0 1e-3} {r out 0 1e6} {c out 0 1e-12}}}
    set result [ldosizer::model::loop $network]
    set hand_pm [expr {atan(sqrt(1000.0 * 1000 - 1)) * 180 / $pi}]
    list [dict get $result rhp_open] [dict get $result rhp_closed] [dict get $result stable] \
        [close_to [dict get $result pm] $hand_pm 0.01]
} -result {0 1 0 1}

test model-3.5 {a node with no path to ground is refused} -body {
    ldosizer::model::rhp_count {{c a 0 1e-12} {r a b 1e3}}
} -returnCodes error -match glob -result {*zero at DC*}

test model-4.1 {the least margin is picked with its condition, the lesser listed last} -body {
    ldosizer::model::least {{0 0 62.5} {0.02 1e-10 48.1}} 2
} -result {0.02 1e-10 48.1}

test model-4.2 {the least margin is picked with its condition, the lesser listed first} -body {
    ldosizer::model::least {{0.02 1e-10 48.1} {0 0 62.5}} 2
} -result {0.02 1e-10 48.1}

test model-4.3 {no crossing or condition is an error} -body {
    ldosizer::model::least {} 2
} -returnCodes error -result {no crossing or load condition to take the least margin over}

test model-4.4 {the printout names the least of its six margins} -body {
    lassign [first_cut_printout] status output
    set margins [regexp -all -inline -line {^  (?:0|1|20)\s+(?:0|100)\s+[0-9.]+\s+(-?[0-9.]+)\s+[0-9]+\s+[0-9]+} $output]
    set margins [lmap {line margin} $margins {set margin}]
    regexp {least phase margin (-?[0-9.]+) deg} $output - least
    list $status [llength $margins] [expr {$least == [tcl::mathfunc::min {*}$margins]}]
} -result {0 6 1}

# p2/z2 = R_CC / (R_CC + 1/gm6 + C3/(C_CB Gm3)), so R_CC = 4 (1/gm6 + ...) gives 0.8
proc ratio_for {share} {
    set parameters [ldosizer::model::read $::first_cut]
    set gm6 [dict get $parameters buffers gm_6]
    set c3 [expr {[dict get $parameters pass 0 c_drain] + 100e-12}]
    set rest [expr {1.0 / $gm6 + $c3 / ([dict get $parameters compensation c_cb] * [dict get $parameters pass 0 gm])}]
    dict set parameters compensation r_cc [expr {$share / (1 - $share) * $rest}]
    dict get [ldosizer::model::terms $parameters 0 100e-12] p2_z2
}

test model-5.1 {p2/z2 just inside 0.8 is in the window, just outside is not} -body {
    list [ldosizer::model::window [ratio_for 0.8001]] [ldosizer::model::window [ratio_for 0.7999]] \
        [format %.4f [ratio_for 0.8001]]
} -result {1 0 0.8001}

test model-5.2 {p2/z2 just inside 1.0 is in the window, just outside is not} -body {
    list [ldosizer::model::window 0.9999] [ldosizer::model::window 1.0001]
} -result {1 0}

test model-6.1 {the closed forms against a hand calculation} -body {
    set parameters [ldosizer::model::read $first_cut]
    set terms [ldosizer::model::terms $parameters 0 100e-12]
    set r3 [expr {1.0 / (1.0 / [dict get $parameters pass 0 r] + 1.0 / 600e3)}]
    set a_dc [expr {2.0 / 3 * [dict get $parameters first gm] * [dict get $parameters first r] \
        * [dict get $parameters second gm] * [dict get $parameters second r] * [dict get $parameters pass 0 gm] * $r3}]
    list [format %.3f [dict get $terms vout]] [within [dict get $terms a_dc] $a_dc 1e-9] \
        [within [dict get $terms gm1_c_cb] [expr {[dict get $parameters first gm] / [dict get $parameters compensation c_cb]}] 1e-9] \
        [within [dict get $terms z2] [expr {1.0 / ([dict get $parameters compensation r_cc] * [dict get $parameters compensation c_cc])}] 1e-9]
} -result {1.800 1 1 1}

test model-6.2 {without compensation the network keeps no C_CB, C_CC or C_M} -body {
    set parameters [ldosizer::model::read $first_cut]
    set values {}
    foreach element [dict get [ldosizer::model::network $parameters 0 0 0] elements] {
        if {[lindex $element 0] eq "c" && [lindex $element 3] == 0} {
            lappend values [lrange $element 1 2]
        }
    }
    set values
} -result {{out icb} {cc cb6} {damping v2}}

# second simulation: the same network in ngspice with a Tian probe at the cut
test model-7.1 {GBW and margin of the first cut at IL 20 mA, C_L 100 pF agree with a Tian probe in ngspice} -body {
    set parameters [ldosizer::model::read $first_cut]
    set network [ldosizer::model::network $parameters 0.02 100e-12]
    file mkdir [file join $work tian]
    spill [file join $work tian network.cir] "[ldosizer::model::spice $network]\n"
    set probe [ldosizer::ngspice::run tests/cases/model_tian.sp [file join $work tian run] -figures {gbw_hz pm_deg}]
    set result [ldosizer::model::loop $network]
    list [within [dict get $result gbw] [dict get $probe gbw_hz] 0.005] \
        [close_to [dict get $result pm] [dict get $probe pm_deg] 0.5]
} -result {1 1}

test model-7.2 {right-half-plane counts agree with ngspice's poles, for the first cut and for a compensation that fails} -body {
    set parameters [ldosizer::model::read $first_cut]
    set failing $parameters
    dict set failing compensation {c_cb 2e-12 r_cc 4e6 c_cc 0.5e-12 r_m 10e3 c_m 0.2e-12}
    set counts {}
    foreach design [list $parameters $failing] {
        set network [ldosizer::model::network $design 0 0]
        file mkdir [file join $work poles]
        spill [file join $work poles network.cir] "[ldosizer::model::spice $network]\n"
        set poles [ldosizer::ngspice::run tests/cases/model_poles.sp [file join $work poles run] -figures rhp_poles]
        set count [ldosizer::model::rhp_count [dict get $network elements] {sense out}]
        lappend counts [expr {int([dict get $poles rhp_poles])}] [dict get $count count] [dict get $count degree]
    }
    set counts
} -result {0 0 7 2 2 7}

# command line

test model-8.1 {the first cut prints every term, six margins and two counts} -body {
    lassign [first_cut_printout] status output
    set rows [regexp -all -line {^  (0|1|20)\s+(0|100)\s+[0-9.]+\s+-?[0-9.]+\s+[0-9]+\s+[0-9]+} $output]
    list $status $rows [regexp {least phase margin} $output] [regexp {V_OUT +1.8 V} $output] \
        [regexp {error amplifier PM with 20 pF} $output] [regexp -all {PM without C_CB} $output]
} -result {0 6 1 1 1 2}

proc broken {name text} {
    spill [file join $::work $name] $text
}

set good [slurp $first_cut]

test model-8.2 {a missing file ends with an error and no table} -body {
    model_command [file join $work absent.tcl]
} -result [list 1 "ldo-sizer: [file join $work absent.tcl]: cannot read the parameter file"]

test model-8.3 {a garbled file ends with an error and no table} -body {
    model_command [broken garbled.tcl "vref 1.2\ndivider \x7br_f1 200e3\n"]
} -match glob -result {1 {ldo-sizer: *garbled.tcl: not a Tcl dict}}

test model-8.4 {a missing key ends with an error naming it} -body {
    model_command [broken missing.tcl [regsub {c_cb [^ ]+} $good {}]]
} -match glob -result {1 {ldo-sizer: *missing.tcl: missing key compensation.c_cb}}

test model-8.5 {a garbled value ends with an error naming its key} -body {
    model_command [broken value.tcl [regsub {r_f1 [^ ]+} $good {r_f1 2OOk}]]
} -match glob -result {1 {ldo-sizer: *value.tcl: key divider.r_f1 is not a number: '2OOk'}}

test model-8.6 {a zero transconductance ends with an error} -body {
    model_command [broken zero.tcl [regsub {gm_6 [^ ]+} $good {gm_6 0}]]
} -match glob -result {1 {ldo-sizer: *zero.tcl: key buffers.gm_6 = 0 must be positive}}

test model-8.7 {a negative capacitance ends with an error} -body {
    model_command [broken negative.tcl [regsub {ea_load [^ ]+} $good {ea_load -20e-12}]]
} -match glob -result {1 {ldo-sizer: *negative.tcl: key ea_load = -20e-12 must be positive}}

test model-8.8 {a negative pass device capacitance ends with an error} -body {
    model_command [broken pass.tcl [regsub {c_gate [^ ]+} $good {c_gate -1e-12}]]
} -match glob -result {1 {ldo-sizer: *pass.tcl: key pass.0.c_gate = -1e-12 must not be negative}}

test model-8.9 {a misspelt key ends with an error naming it} -body {
    model_command [broken misspelt.tcl [regsub {r_cc } $good {r_c }]]
} -match glob -result {1 {ldo-sizer: *misspelt.tcl: missing key compensation.r_cc}}

test model-8.10 {an unknown key ends with an error naming it} -body {
    model_command [broken unknown.tcl "$good\nsecond_stage {gm 1}\n"]
} -match glob -result {1 {ldo-sizer: *unknown.tcl: unknown key second_stage}}

test model-8.11 {a grid that ends below the crossing ends with an error and no table} -body {
    model_command [broken grid.tcl "$good\ngrid {from 1e-2 to 1e3 per_decade 10}\n"]
} -match glob -result {1 {ldo-sizer: *grid.tcl: the loop gain never crosses unity gain between 0.01 and 1000 Hz*}}

test model-8.12 {a grid that starts above the crossing ends with an error and no table} -body {
    model_command [broken late.tcl "$good\ngrid {from 1e8 to 1e10 per_decade 10}\n"]
} -match glob -result {1 {ldo-sizer: *late.tcl: the loop gain is * at 1e+08 Hz, the first frequency of the grid, so it never crosses unity gain from above}}

cleanupTests
