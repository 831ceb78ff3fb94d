package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require ldosizer
source [file join $root tests files.tcl]

set work [file join $root build tests loop]
file mkdir [file join $work decks]
set pi [expr {acos(-1)}]

# the deck's six conditions, in the order it prints them
set conditions {{0 0} {0 1m} {0 20m} {100p 0} {100p 1m} {100p 20m}}
set capacitances {0 0 0 1e-10 1e-10 1e-10}

# The bench as it stands, with its cells replaced by one case file. A bench
# that no longer includes cells/ would run without the case, so it fails here.
proc bench {case} {
    set lines {}
    set included 0
    foreach line [split [slurp [file join $::root benches loop.sp]] \n] {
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
        return -code error "benches/loop.sp includes no cells/ file to replace"
    }
    spill [file join $::work decks $case.sp] [join $lines \n]\n
}

# each case runs once, from the project root
proc figures {case} {
    variable runs
    if {![info exists runs($case)]} {
        cd $::root
        set runs($case) [ldosizer::ngspice::run [bench $case] [file join $::work $case] \
            -corner tt -figures {pm_deg gbw_khz probe_pm_deg}]
    }
    return $runs($case)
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

# phase margin of T(s) = w^2 / (s (s + 2 zeta w)), whose closed loop has the damping zeta
proc margin_of_damping {zeta} {
    expr {atan(2 * $zeta / sqrt(sqrt(1 + 4 * $zeta ** 4) - 2 * $zeta ** 2)) * 180 / $::pi}
}

# Each condition whose figure lies further than tolerance from its hand
# value, as "C_L IL: printed, hand"; none is a pass.
proc misses {printed hands tolerance {conditions {}}} {
    if {$conditions eq ""} {
        set conditions $::conditions
    }
    set misses {}
    foreach value $printed hand $hands condition $conditions {
        if {abs($value - $hand) > $tolerance} {
            lappend misses "$condition: [format %.2f $value], hand [format %.2f $hand]"
        }
    }
    return $misses
}

# each condition whose figure lies on the wrong side of a limit
proc below {printed limit {conditions {}}} {
    if {$conditions eq ""} {
        set conditions $::conditions
    }
    set misses {}
    foreach value $printed condition $conditions {
        if {$value <= $limit} {
            lappend misses "$condition: [format %.2f $value]"
        }
    }
    return $misses
}

proc above {printed limit} {
    set misses {}
    foreach value $printed condition $::conditions {
        if {$value >= $limit} {
            lappend misses "$condition: [format %.2f $value]"
        }
    }
    return $misses
}

# Hand figures of the two-pole loop: T(s) = A0 / ((1 + s/p1)(1 + s/p2)).
# |T| = 1 is a quadratic in w^2. The deck's ring-down reads the closed loop,
# whose s^2 + (p1 + p2) s + (1 + A0) p1 p2 has the damping below, and its
# pm_deg is the lower of the two margins.
proc two_pole {} {
    set values [parameters loop_two_pole]
    dict with values {
        set beta [expr {$bottom_resistance / ($top_resistance + $bottom_resistance)}]
        set gain [expr {$beta * $first_transconductance * $first_resistance * $second_transconductance * $second_resistance}]
        set p1 [expr {1 / ($first_resistance * $first_capacitance)}]
        set p2 [expr {1 / ($second_resistance * $second_capacitance)}]
    }
    set sum [expr {$p1 ** 2 + $p2 ** 2}]
    set unity [expr {sqrt((-$sum + sqrt($sum ** 2 + 4 * ($gain ** 2 - 1) * $p1 ** 2 * $p2 ** 2)) / 2)}]
    set margin [expr {180 - (atan($unity / $p1) + atan($unity / $p2)) * 180 / $::pi}]
    set zeta [expr {($p1 + $p2) / (2 * sqrt((1 + $gain) * $p1 * $p2))}]
    dict create gbw_khz [expr {$unity / (2 * $::pi) / 1e3}] margin $margin \
        ring [margin_of_damping $zeta] pm_deg [expr {min($margin, [margin_of_damping $zeta])}]
}

test loop-1.1 {a two-pole loop: GBW within 3% and the probe's margin within 1 degree of hand at each condition} -body {
    set hand [two_pole]
    set figures [figures loop_two_pole]
    list [misses [lmap value [dict get $figures gbw_khz] {expr {$value / [dict get $hand gbw_khz]}}] {1 1 1 1 1 1} 0.03] \
        [misses [dict get $figures probe_pm_deg] [lrepeat 6 [dict get $hand margin]] 1]
} -result {{} {}}

test loop-1.2 {a two-pole loop: pm_deg within 1 degree of the lower of its margin and its ring-down's} -body {
    misses [dict get [figures loop_two_pole] pm_deg] [lrepeat 6 [dict get [two_pole] pm_deg]] 1
} -result {}

# Hand margin of a damping case at each condition. C_L behind the output
# resistance adds a pole, whose phase at the inner loop's crossover comes off
# the margin: 0.3 degrees or so at 100 pF.
proc damping_hands {case} {
    set values [parameters $case]
    dict with values {
        set margin [margin_of_damping $damping]
        set crossover [expr {2 * $::pi * $natural_frequency * sqrt(sqrt(1 + 4 * $damping ** 4) - 2 * $damping ** 2)}]
    }
    lmap capacitance $::capacitances {
        expr {$margin - atan($crossover * $output_resistance * $capacitance) * 180 / $::pi}
    }
}

# The damping cases ring from an inner loop the probe does not see, so
# pm_deg comes from the ring-down alone. The lightly damped one rings at
# 500 kHz so that its ringing has died 20 us later, at the next load change.
# The ones near 45 degrees ring at 100 kHz behind 100 ohm: their second swing
# is 5% of the first, near 60 uV at a 10 uA pulse, well above the deck's
# threshold of 0.5% of the largest excursion.
test loop-2.1 {damping 0.1 prints about 11 degrees at each condition, the probe over 80} -body {
    set figures [figures loop_damping_light]
    list [format %.1f [margin_of_damping [dict get [parameters loop_damping_light] damping]]] \
        [misses [dict get $figures pm_deg] [damping_hands loop_damping_light] 1] \
        [below [dict get $figures probe_pm_deg] 80]
} -result {11.4 {} {}}

test loop-2.2 {damping 0.42 prints 45 degrees within 0.5 at each condition} -body {
    set figures [figures loop_damping_45]
    list [format %.1f [margin_of_damping [dict get [parameters loop_damping_45] damping]]] \
        [misses [dict get $figures pm_deg] [damping_hands loop_damping_45] 0.5] \
        [below [dict get $figures probe_pm_deg] 80]
} -result {45.0 {} {}}

test loop-2.3 {damping 0.41 prints just under 45 degrees at each condition} -body {
    set figures [figures loop_damping_under_45]
    set printed [dict get $figures pm_deg]
    list [format %.1f [margin_of_damping [dict get [parameters loop_damping_under_45] damping]]] \
        [misses $printed [damping_hands loop_damping_under_45] 0.5] \
        [above $printed 45]
} -result {44.0 {} {}}

test loop-2.4 {damping 0.43 prints just over 45 degrees at each condition} -body {
    set figures [figures loop_damping_over_45]
    set printed [dict get $figures pm_deg]
    list [format %.1f [margin_of_damping [dict get [parameters loop_damping_over_45] damping]]] \
        [misses $printed [damping_hands loop_damping_over_45] 0.5] \
        [below $printed 45]
} -result {45.9 {} {}}

# With no damping the ringing keeps its swing, and C_L's pole makes it grow
# slowly at 100 pF, by about 1% a period. The case damps itself only in the
# first 18 us of a transient, to settle the deck's operating point.
test loop-2.5 {a ringing that does not decay prints pm_deg near 0 at each condition} -body {
    set figures [figures loop_damping_none]
    list [misses [dict get $figures pm_deg] [lrepeat 6 0] 1] [below [dict get $figures probe_pm_deg] 80]
} -result {{} {}}

# The inner loop is one integrator crossing unity at inner_bandwidth; C_L
# behind the node's resistance R adds the pole q = 1 / (R C_L), which makes
# it second order with w^2 = q w_u and 2 zeta w = q.
test loop-3.1 {an inner loop damped only by C_L prints its low margin at 100 pF, the probe's at 0} -body {
    set values [parameters loop_inner_load]
    dict with values {
        set divider [expr {$top_resistance + $bottom_resistance}]
        set resistance [expr {$node_resistance * $divider / ($node_resistance + $divider)}]
        set pole [expr {1 / ($resistance * 100e-12)}]
        set natural [expr {sqrt($pole * 2 * $pi * $inner_bandwidth)}]
    }
    set zeta [expr {$pole / (2 * $natural)}]
    set figures [figures loop_inner_load]
    set printed [dict get $figures pm_deg]
    list [format %.3f $zeta] [misses [lrange $printed 3 5] [lrepeat 3 [margin_of_damping $zeta]] 1 [lrange $conditions 3 5]] \
        [below [lrange $printed 0 2] 80 [lrange $conditions 0 2]] [below [dict get $figures probe_pm_deg] 80]
} -result {0.047 {} {} {}}

test loop-4.1 {a transient that stops fails the run} -body {
    figures loop_transient_fails
} -returnCodes error -match glob -result {*loop_transient_fails.sp: ngspice*}

test loop-4.2 {an operating point outside the band fails the run on its unmeasured figures} -body {
    figures loop_false_level
} -returnCodes error -match glob -result {*figure * does not parse as a number: 'unmeasured'}

# The first pulse after the power-up needs the means of vout over the two 5 us
# before it to agree within 0.5 mV. A reference still rising after the
# power-up parts them by 0.63 mV, which leaves the first condition of each C_L
# unmeasured, and by about 0.46 mV, which does not.
proc slow_start {case} {
    cd $::root
    set values [ldosizer::ngspice::run [bench $case] [file join $::work $case] \
        -corner tt -figures {pm_deg} -unmeasured {pm_deg gbw_khz probe_pm_deg}]
    set log [slurp [file join $::work $case run.log]]
    list [lmap value [dict get $values pm_deg] {expr {$value eq "unmeasured" ? "unmeasured" : "measured"}}] \
        [regexp -all {unsettled transient at IL condition} $log]
}

test loop-4.3 {vout drifting 0.63 mV before the first pulse leaves that condition unmeasured} -body {
    slow_start loop_slow_start
} -result {{unmeasured measured measured unmeasured measured measured} 2}

test loop-4.4 {vout drifting about 0.46 mV before the first pulse is settled} -body {
    slow_start loop_slow_start_inside
} -result {{measured measured measured measured measured measured} 0}

cleanupTests
