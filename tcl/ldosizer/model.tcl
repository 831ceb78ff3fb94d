package require math::linearalgebra

namespace eval ldosizer::model {
    namespace export read check conditions terms window network ea_network \
        two_port return_ratio sweep crossing rhp_count least loop spice evaluate report

    # loop gain sweep, in Hz
    variable grid {from 1e-2 to 1e10 per_decade 10}

    # The argument principle walks det Y(jw) from DC to far above every
    # natural frequency, so the walk starts and ends well outside the loop grid.
    variable count_grid {from 1e-9 to 1e16 per_decade 8}

    # the sizer's window for p2/z2
    variable window {0.8 1.0}

    # key and bound of every parameter
    variable keys {
        vref                   positive
        divider.r_f1           positive
        divider.r_f2           positive
        first.gm               positive
        first.r                positive
        first.c                non_negative
        buffers.gm_icb         positive
        buffers.gm_mirror      positive
        buffers.c_mirror       non_negative
        buffers.gm_6           positive
        second.gm              positive
        second.r               positive
        second.c               non_negative
        compensation.c_cb      positive
        compensation.r_cc      positive
        compensation.c_cc      positive
        compensation.r_m       positive
        compensation.c_m       non_negative
        ea_load                positive
    }
    variable pass_keys {
        gm      positive
        r       positive
        c_gate  non_negative
        c_drain non_negative
    }

    variable pi [expr {acos(-1)}]
}

proc ldosizer::model::fail {message} {
    return -code error -errorcode {LDOSIZER MODEL} $message
}

proc ldosizer::model::read {path} {
    if {[catch {ldosizer::sizes::data $path "parameter file"} parameters]} {
        fail $parameters
    }
    if {[catch {check $parameters} message]} {
        fail "$path: $message"
    }
    return $parameters
}

proc ldosizer::model::bounded {key value bound} {
    if {![string is double -strict $value]} {
        fail "key $key is not a number: '$value'"
    }
    if {$bound eq "positive" && $value <= 0} {
        fail "key $key = $value must be positive"
    }
    if {$bound eq "non_negative" && $value < 0} {
        fail "key $key = $value must not be negative"
    }
}

proc ldosizer::model::check {parameters} {
    variable keys
    variable pass_keys

    if {[catch {dict size $parameters}]} {
        fail "the parameters are not a Tcl dict"
    }
    set known {}
    foreach {key bound} $keys {
        lappend known $key
        if {[catch {dict get $parameters {*}[split $key .]} value]} {
            fail "missing key $key"
        }
        bounded $key $value $bound
    }

    # load conditions
    if {![dict exists $parameters load_capacitances]} {
        fail "missing key load_capacitances"
    }
    set capacitances [dict get $parameters load_capacitances]
    if {[llength $capacitances] == 0} {
        fail "key load_capacitances lists no capacitance"
    }
    foreach capacitance $capacitances {
        bounded load_capacitances $capacitance non_negative
    }
    if {![dict exists $parameters pass] || [catch {dict size [dict get $parameters pass]} count] || $count == 0} {
        fail "key pass must map each load current to the pass device's parameters"
    }
    dict for {current device} [dict get $parameters pass] {
        bounded "pass load current" $current non_negative
        if {[catch {dict size $device}]} {
            fail "key pass.$current is not a dict"
        }
        foreach {key bound} $pass_keys {
            if {![dict exists $device $key]} {
                fail "missing key pass.$current.$key"
            }
            bounded pass.$current.$key [dict get $device $key] $bound
        }
        foreach key [dict keys $device] {
            if {![dict exists $pass_keys $key]} {
                fail "unknown key pass.$current.$key"
            }
        }
    }

    if {[dict exists $parameters grid]} {
        set grid [dict get $parameters grid]
        if {[catch {dict size $grid}]} {
            fail "key grid is not a dict"
        }
        foreach key [dict keys $grid] {
            if {$key ni {from to per_decade}} {
                fail "unknown key grid.$key"
            }
        }
        frequencies [dict merge $ldosizer::model::grid $grid]
    }

    # A misspelt key must not leave its parameter at nothing.
    foreach top [dict keys $parameters] {
        if {$top in {pass load_capacitances grid}} continue
        set value [dict get $parameters $top]
        if {$top in $known} continue
        set members [lsearch -all -inline -glob $known $top.*]
        if {[llength $members] == 0} {
            fail "unknown key $top"
        }
        if {[catch {dict keys $value} inner]} {
            fail "key $top is not a dict"
        }
        foreach key $inner {
            if {"$top.$key" ni $members} {
                fail "unknown key $top.$key"
            }
        }
    }
    return $parameters
}

# Each condition is {load_current load_capacitance}, currents in the order of
# the pass table sorted by value.
proc ldosizer::model::conditions {parameters} {
    set result {}
    foreach current [lsort -real [dict keys [dict get $parameters pass]]] {
        foreach capacitance [dict get $parameters load_capacitances] {
            lappend result [list $current $capacitance]
        }
    }
    return $result
}

proc ldosizer::model::window {ratio} {
    variable window
    lassign $window low high
    return [expr {$ratio >= $low && $ratio <= $high}]
}

proc ldosizer::model::pass_entry {parameters current} {
    foreach key [dict keys [dict get $parameters pass]] {
        if {$key == $current} {
            return [dict get $parameters pass $key]
        }
    }
    fail "no pass device parameters at a load current of $current A"
}

# Closed forms of the reference paper's section 2, angular frequencies in rad/s.
proc ldosizer::model::terms {parameters current capacitance} {
    set device [pass_entry $parameters $current]
    set r_f1 [dict get $parameters divider r_f1]
    set r_f2 [dict get $parameters divider r_f2]
    set gm1 [dict get $parameters first gm]
    set r1 [dict get $parameters first r]
    set gm2 [dict get $parameters second gm]
    set r2 [dict get $parameters second r]
    set gm3 [dict get $device gm]
    set r3 [expr {1.0 / (1.0 / [dict get $device r] + 1.0 / ($r_f1 + $r_f2))}]
    set c3 [expr {[dict get $device c_drain] + $capacitance}]
    set c_cb [dict get $parameters compensation c_cb]
    set r_cc [dict get $parameters compensation r_cc]
    set c_cc [dict get $parameters compensation c_cc]
    set gm_icb [dict get $parameters buffers gm_icb]
    set gm_6 [dict get $parameters buffers gm_6]

    set beta [expr {$r_f2 / ($r_f1 + $r_f2)}]
    set a_dc [expr {$beta * $gm1 * $r1 * $gm2 * $r2 * $gm3 * $r3}]
    set p2 [expr {1.0 / ($r_cc * $c_cc + $c_cc / $gm_6 + $c_cc * $c3 / ($c_cb * $gm3))}]
    set z2 [expr {1.0 / ($r_cc * $c_cc)}]
    return [dict create \
        vout [expr {(1 + $r_f1 / $r_f2) * [dict get $parameters vref]}] \
        beta $beta \
        r3 $r3 \
        a_dc $a_dc \
        gm1_c_cb [expr {$gm1 / $c_cb}] \
        p1 [expr {1.0 / ($r1 * $c_cb * $gm2 * $r2 * $gm3 * $r3)}] \
        p2 $p2 \
        z1 [expr {$gm_icb / $c_cb}] \
        z2 $z2 \
        p2_z2 [expr {$p2 / $z2}]]
}

# The small-signal network of the reference paper's Figure 4 at one load
# condition. Elements are {r a b ohm}, {c a b farad} and
# {gm into from control_plus control_minus siemens}, the last delivering
# gm (v(control_plus) - v(control_minus)) into node `into` and drawing it from
# node `from`. Node 0 is ground. The cut lies between out and sense.
proc ldosizer::model::network {parameters current capacitance {compensated 1}} {
    set device [pass_entry $parameters $current]
    set c_cb [dict get $parameters compensation c_cb]
    set c_cc [dict get $parameters compensation c_cc]
    set c_m [dict get $parameters compensation c_m]
    if {!$compensated} {
        lassign {0 0 0} c_cb c_cc c_m
    }

    set elements [list \
        [list r sense fb [dict get $parameters divider r_f1]] \
        [list r fb 0 [dict get $parameters divider r_f2]] \
        [list gm v1 0 0 fb [dict get $parameters first gm]] \
        [list r v1 0 [dict get $parameters first r]] \
        [list c v1 0 [dict get $parameters first c]] \
        [list gm v2 0 0 v1 [dict get $parameters second gm]] \
        [list r v2 0 [dict get $parameters second r]] \
        [list c v2 0 [expr {[dict get $parameters second c] + [dict get $device c_gate]}]] \
        [list gm out 0 0 v2 [dict get $device gm]] \
        [list r out 0 [dict get $device r]] \
        [list c out 0 [expr {[dict get $device c_drain] + $capacitance}]]]
    lappend elements {*}[compensation $parameters out $c_cb $c_cc $c_m]
    return [dict create elements $elements forward sense return out]
}

# C_CB from the output into the source of the cascode M3, R_CC and C_CC from
# the pass gate into the common-gate buffer M6, and R_M with C_M from the
# first-stage output to the pass gate. M3 passes the current of C_CB to the
# mirror node, where the diode M7 and the gates of M7 and M8 hold it, and M8
# returns it inverted through M6 to v1. M6 passes the current of C_CC on to v1.
proc ldosizer::model::compensation {parameters output c_cb c_cc c_m} {
    set gm_icb [dict get $parameters buffers gm_icb]
    set gm_mirror [dict get $parameters buffers gm_mirror]
    set gm_6 [dict get $parameters buffers gm_6]
    return [list \
        [list c $output icb $c_cb] \
        [list r icb 0 [expr {1.0 / $gm_icb}]] \
        [list gm mirror 0 icb 0 $gm_icb] \
        [list r mirror 0 [expr {1.0 / $gm_mirror}]] \
        [list c mirror 0 [dict get $parameters buffers c_mirror]] \
        [list gm cb6 0 0 mirror $gm_mirror] \
        [list r v2 cc [dict get $parameters compensation r_cc]] \
        [list c cc cb6 $c_cc] \
        [list r cb6 0 [expr {1.0 / $gm_6}]] \
        [list gm v1 0 cb6 0 $gm_6] \
        [list r v1 damping [dict get $parameters compensation r_m]] \
        [list c damping v2 $c_m]]
}

# The error amplifier alone, its output v2 loaded by ea_load instead of the
# pass gate and fed back to the reference input in unity gain. The output is
# held at ground, so C_CB loads the inverting buffer only.
proc ldosizer::model::ea_network {parameters} {
    set elements [list \
        [list gm v1 0 in 0 [dict get $parameters first gm]] \
        [list r v1 0 [dict get $parameters first r]] \
        [list c v1 0 [dict get $parameters first c]] \
        [list gm v2 0 0 v1 [dict get $parameters second gm]] \
        [list r v2 0 [dict get $parameters second r]] \
        [list c v2 0 [expr {[dict get $parameters second c] + [dict get $parameters ea_load]}]]]
    lappend elements {*}[compensation $parameters 0 \
        [dict get $parameters compensation c_cb] \
        [dict get $parameters compensation c_cc] \
        [dict get $parameters compensation c_m]]
    return [dict create elements $elements forward in return v2]
}

# G and C of the nodal matrix Y(s) = G + sC over the nodes that remain after
# renaming, ground excluded. A node renamed to 0 is grounded.
proc ldosizer::model::matrices {elements {rename {}}} {
    set nodes {}
    set renamed {}
    foreach element $elements {
        set kind [lindex $element 0]
        switch -- $kind {
            r - c {set terminals [lrange $element 1 2]; set value [lindex $element 3]}
            gm {set terminals [lrange $element 1 4]; set value [lindex $element 5]}
            default {fail "unknown element '$kind' in the network"}
        }
        if {![string is double -strict $value]} {
            fail "element '$element' has no numeric value"
        }
        if {$kind eq "r" && $value <= 0} {
            fail "resistor '$element' must be positive"
        }
        set mapped {}
        foreach node $terminals {
            if {[dict exists $rename $node]} {
                set node [dict get $rename $node]
            }
            lappend mapped $node
            if {$node ne "0" && $node ni $nodes} {
                lappend nodes $node
            }
        }
        lappend renamed [list $kind $mapped $value]
    }

    set size [llength $nodes]
    set g [math::linearalgebra::mkMatrix $size $size 0.0]
    set c $g
    set index {}
    set i 0
    foreach node $nodes {
        dict set index $node $i
        incr i
    }
    dict set index 0 -1

    foreach element $renamed {
        lassign $element kind terminals value
        set at {}
        foreach node $terminals {
            lappend at [dict get $index $node]
        }
        switch -- $kind {
            r {admit g {*}$at [expr {1.0 / $value}]}
            c {admit c {*}$at $value}
            gm {
                lassign $at into from plus minus
                foreach {row sign} [list $into -1 $from 1] {
                    if {$row < 0} continue
                    foreach {column factor} [list $plus 1 $minus -1] {
                        if {$column < 0} continue
                        lset g $row $column [expr {[lindex $g $row $column] + $sign * $factor * $value}]
                    }
                }
            }
        }
    }
    return [dict create nodes $nodes g $g c $c]
}

proc ldosizer::model::admit {matrixName a b value} {
    upvar 1 $matrixName matrix
    foreach {row column sign} [list $a $a 1 $b $b 1 $a $b -1 $b $a -1] {
        if {$row < 0 || $column < 0} continue
        lset matrix $row $column [expr {[lindex $matrix $row $column] + $sign * $value}]
    }
}

# The y-parameters of the cut's two ports (1 forward, 2 return) at angular
# frequency omega, each a complex {re im}. The inner nodes are eliminated by
# solving Y_ii X = Y_ip as a real system of twice the size.
proc ldosizer::model::two_port {assembled ports omega} {
    set nodes [dict get $assembled nodes]
    set g [dict get $assembled g]
    set c [dict get $assembled c]
    set port_index {}
    foreach port $ports {
        set i [lsearch -exact $nodes $port]
        if {$i < 0} {
            fail "the cut's node $port is not in the network"
        }
        lappend port_index $i
    }
    set inner {}
    for {set i 0} {$i < [llength $nodes]} {incr i} {
        if {$i ni $port_index} {
            lappend inner $i
        }
    }
    set m [llength $inner]

    # real form of Y_ii and of the right-hand side Y_ip
    set system {}
    set right {}
    foreach part {re im} {
        foreach i $inner {
            set row {}
            foreach part_column {re im} {
                foreach j $inner {
                    set gij [lindex $g $i $j]
                    set bij [expr {$omega * [lindex $c $i $j]}]
                    if {$part eq "re"} {
                        lappend row [expr {$part_column eq "re" ? $gij : -$bij}]
                    } else {
                        lappend row [expr {$part_column eq "re" ? $bij : $gij}]
                    }
                }
            }
            lappend system $row
            set row {}
            foreach p $port_index {
                lappend row [expr {$part eq "re" ? [lindex $g $i $p] : $omega * [lindex $c $i $p]}]
            }
            lappend right $row
        }
    }
    if {$m > 0} {
        if {[catch {math::linearalgebra::solvePGauss $system $right} solution]} {
            fail "the network's inner nodes are singular at [expr {$omega / 2 / acos(-1)}] Hz"
        }
    }

    # y = Y_pp - Y_pi X
    set y {}
    foreach p $port_index {
        set row {}
        foreach q [lrange {0 1} 0 end] {
            set column [lindex $port_index $q]
            set re [lindex $g $p $column]
            set im [expr {$omega * [lindex $c $p $column]}]
            set k 0
            foreach i $inner {
                set a_re [lindex $g $p $i]
                set a_im [expr {$omega * [lindex $c $p $i]}]
                set x_re [lindex $solution $k $q]
                set x_im [lindex $solution [expr {$k + $m}] $q]
                set re [expr {$re - ($a_re * $x_re - $a_im * $x_im)}]
                set im [expr {$im - ($a_re * $x_im + $a_im * $x_re)}]
                incr k
            }
            lappend row [list $re $im]
        }
        lappend y $row
    }
    return $y
}

proc ldosizer::model::complex_divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} {
        fail "the return ratio is undefined: its denominator is zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

# The return ratio at the cut, (y21 - y12) / (y11 + y22 + 2 y12), which is the
# figure a Tian probe at the same cut measures. It is positive at DC for
# negative feedback.
proc ldosizer::model::return_ratio {assembled ports omega} {
    lassign [two_port $assembled $ports $omega] row1 row2
    lassign $row1 y11 y12
    lassign $row2 y21 y22
    set numerator [list [expr {[lindex $y21 0] - [lindex $y12 0]}] [expr {[lindex $y21 1] - [lindex $y12 1]}]]
    set denominator [list \
        [expr {[lindex $y11 0] + [lindex $y22 0] + 2 * [lindex $y12 0]}] \
        [expr {[lindex $y11 1] + [lindex $y22 1] + 2 * [lindex $y12 1]}]]
    return [complex_divide $numerator $denominator]
}

proc ldosizer::model::frequencies {grid} {
    foreach key {from to per_decade} {
        if {![dict exists $grid $key] || ![string is double -strict [dict get $grid $key]] || [dict get $grid $key] <= 0} {
            fail "the frequency grid needs a positive '$key'"
        }
    }
    set from [dict get $grid from]
    set to [dict get $grid to]
    set per_decade [dict get $grid per_decade]
    if {$to <= $from} {
        fail "the frequency grid ends at $to Hz, not above its start at $from Hz"
    }
    set steps [expr {int(ceil(log10($to / $from) * $per_decade))}]
    set result {}
    for {set i 0} {$i <= $steps} {incr i} {
        lappend result [expr {$from * pow($to / $from, double($i) / $steps)}]
    }
    return $result
}

proc ldosizer::model::magnitude {z} {
    return [expr {hypot([lindex $z 0], [lindex $z 1])}]
}

proc ldosizer::model::angle {z} {
    return [expr {atan2([lindex $z 1], [lindex $z 0])}]
}

# the step from one phase to the next, taken the short way round
proc ldosizer::model::phase_step {from to} {
    variable pi
    set step [expr {$to - $from}]
    return [expr {$step - 2 * $pi * round($step / (2 * $pi))}]
}

# The return ratio over the grid, as {hertz magnitude phase} with the phase
# unwrapped in radians from its value at the first frequency.
proc ldosizer::model::sweep {network {grid {}}} {
    variable pi
    if {$grid eq ""} {
        set grid $ldosizer::model::grid
    }
    set assembled [matrices [dict get $network elements]]
    set ports [list [dict get $network forward] [dict get $network return]]
    set points {}
    set phase {}
    foreach hertz [frequencies $grid] {
        set ratio [return_ratio $assembled $ports [expr {2 * $pi * $hertz}]]
        set wrapped [angle $ratio]
        if {$phase eq ""} {
            set phase $wrapped
        } else {
            set phase [expr {$phase + [phase_step $phase $wrapped]}]
        }
        lappend points [list $hertz [magnitude $ratio] $phase]
    }
    return [dict create assembled $assembled ports $ports points $points]
}

# The unity-gain frequency is the first crossing of |T| = 1 from above, and
# the margin is the least over every such crossing on the grid.
proc ldosizer::model::crossing {swept} {
    variable pi
    set points [dict get $swept points]
    set assembled [dict get $swept assembled]
    set ports [dict get $swept ports]
    lassign [lindex $points 0] first_hertz first_magnitude
    lassign [lindex $points end] last_hertz last_magnitude
    if {$first_magnitude < 1} {
        fail [format "the loop gain is %.3g at %g Hz, the first frequency of the grid, so it never crosses unity gain from above" $first_magnitude $first_hertz]
    }

    set crossings {}
    for {set i 0} {$i < [llength $points] - 1} {incr i} {
        lassign [lindex $points $i] low_hertz low_magnitude low_phase
        lassign [lindex $points [expr {$i + 1}]] high_hertz high_magnitude
        if {!($low_magnitude >= 1 && $high_magnitude < 1)} continue

        # bisect in log frequency
        set low $low_hertz
        set high $high_hertz
        for {set step 0} {$step < 20} {incr step} {
            set middle [expr {sqrt($low * $high)}]
            set ratio [return_ratio $assembled $ports [expr {2 * $pi * $middle}]]
            if {[magnitude $ratio] >= 1} {
                set low $middle
            } else {
                set high $middle
            }
        }
        set ratio [return_ratio $assembled $ports [expr {2 * $pi * $low}]]
        set phase [expr {$low_phase + [phase_step $low_phase [angle $ratio]]}]
        # a phase that leads at the crossing is that far from -180 the other way
        set margin [expr {180 + $phase * 180 / $pi}]
        if {$margin > 180} {
            set margin [expr {360 - $margin}]
        }
        lappend crossings [list $low $margin]
    }
    if {[llength $crossings] == 0} {
        fail [format "the loop gain never crosses unity gain between %g and %g Hz (%.3g at the top)" $first_hertz $last_hertz $last_magnitude]
    }
    return [dict create gbw [lindex $crossings 0 0] pm [lindex [least $crossings 1] 1] crossings $crossings]
}

# log|det| and arg det of G + j omega C, by elimination with partial pivoting
# in complex arithmetic (math::linearalgebra has no complex determinant).
proc ldosizer::model::determinant {g c omega} {
    variable pi
    set size [llength $g]
    set re {}
    set im {}
    for {set i 0} {$i < $size} {incr i} {
        set row_re {}
        set row_im {}
        for {set j 0} {$j < $size} {incr j} {
            lappend row_re [expr {double([lindex $g $i $j])}]
            lappend row_im [expr {$omega * [lindex $c $i $j]}]
        }
        lappend re $row_re
        lappend im $row_im
    }
    set log_magnitude 0.0
    set phase 0.0
    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        set largest -1.0
        for {set i $k} {$i < $size} {incr i} {
            set size_i [expr {hypot([lindex $re $i $k], [lindex $im $i $k])}]
            if {$size_i > $largest} {
                set largest $size_i
                set pivot $i
            }
        }
        if {$largest == 0} {
            return [list -Inf 0.0]
        }
        if {$pivot != $k} {
            foreach name {re im} {
                set matrix [set $name]
                set swap [lindex $matrix $k]
                lset matrix $k [lindex $matrix $pivot]
                lset matrix $pivot $swap
                set $name $matrix
            }
            set phase [expr {$phase + $pi}]
        }
        set p_re [lindex $re $k $k]
        set p_im [lindex $im $k $k]
        set log_magnitude [expr {$log_magnitude + log(hypot($p_re, $p_im))}]
        set phase [expr {$phase + atan2($p_im, $p_re)}]
        set p_size [expr {$p_re * $p_re + $p_im * $p_im}]
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            set a_re [lindex $re $i $k]
            set a_im [lindex $im $i $k]
            if {$a_re == 0 && $a_im == 0} continue
            set f_re [expr {($a_re * $p_re + $a_im * $p_im) / $p_size}]
            set f_im [expr {($a_im * $p_re - $a_re * $p_im) / $p_size}]
            for {set j $k} {$j < $size} {incr j} {
                set b_re [lindex $re $k $j]
                set b_im [lindex $im $k $j]
                lset re $i $j [expr {[lindex $re $i $j] - ($f_re * $b_re - $f_im * $b_im)}]
                lset im $i $j [expr {[lindex $im $i $j] - ($f_re * $b_im + $f_im * $b_re)}]
            }
        }
    }
    return [list $log_magnitude $phase]
}

# Right-half-plane zeros of det Y(s) by the argument principle along the jw
# axis. For a real polynomial of degree n with k such zeros the phase of
# det Y(jw) rises by (n - 2k) pi/2 from DC to infinity. The degree is read
# from the slope of |det Y| over the last decade of the walk.
proc ldosizer::model::rhp_count {elements {rename {}}} {
    variable pi
    variable count_grid
    set assembled [matrices $elements $rename]
    set g [dict get $assembled g]
    set c [dict get $assembled c]
    if {[llength $g] == 0} {
        fail "the network has no node"
    }

    lassign [determinant $g $c 0.0] dc_log dc_phase
    if {$dc_log == -Inf} {
        fail "det Y is zero at DC: a node of the network has no path to ground"
    }

    set hertz [frequencies $count_grid]
    set walk [list [list 0.0 $dc_log $dc_phase]]
    set total 0.0
    set previous [list 0.0 $dc_log $dc_phase]
    foreach f $hertz {
        set point [list $f {*}[determinant $g $c [expr {2 * $pi * $f}]]]
        if {[lindex $point 1] == -Inf} {
            fail [format "det Y is zero at %g Hz: a natural frequency lies on the jw axis" $f]
        }
        if {[lindex $previous 0] == 0.0} {
            # the walk must start below every natural frequency
            if {abs([lindex $point 1] - $dc_log) > 0.01 || abs([phase_step $dc_phase [lindex $point 2]]) > 0.05} {
                fail [format "det Y has moved by %g Hz, the first frequency of the walk, so a natural frequency lies below it" $f]
            }
            set total [expr {$total + [phase_step $dc_phase [lindex $point 2]]}]
        } else {
            set total [expr {$total + [refined_step $g $c $previous $point 0]}]
        }
        set previous $point
        lappend walk $point
    }

    # degree from the slope of the last decade
    set per_decade [dict get $count_grid per_decade]
    set top [lindex $walk end]
    set decade_below [lindex $walk end-[expr {int($per_decade)}]]
    set slope [expr {([lindex $top 1] - [lindex $decade_below 1]) / log([lindex $top 0] / [lindex $decade_below 0])}]
    set degree [expr {round($slope)}]
    if {abs($slope - $degree) > 0.02} {
        fail [format "|det Y| rises by %.3f decades per decade at %g Hz, so a natural frequency lies above the walk" $slope [lindex $top 0]]
    }
    set count [expr {($degree - $total / ($pi / 2)) / 2.0}]
    set whole [expr {round($count)}]
    if {abs($count - $whole) > 0.1 || $whole < 0 || $whole > $degree} {
        fail [format "the phase of det Y turned by %.3f quarter turns for degree %d, which no count of right-half-plane zeros explains" [expr {$total / ($pi / 2)}] $degree]
    }
    return [dict create count $whole degree $degree]
}

# A phase step larger than 30 degrees is split at the geometric middle, up to
# 30 levels, so that a lightly damped pair is followed round and not jumped.
proc ldosizer::model::refined_step {g c from to depth} {
    variable pi
    set step [phase_step [lindex $from 2] [lindex $to 2]]
    if {abs($step) <= $pi / 6} {
        return $step
    }
    if {$depth >= 30} {
        fail [format "the phase of det Y jumps by %.0f degrees near %g Hz: a natural frequency lies on or too near the jw axis" [expr {$step * 180 / $pi}] [lindex $to 0]]
    }
    set middle [expr {sqrt([lindex $from 0] * [lindex $to 0])}]
    set point [list $middle {*}[determinant $g $c [expr {2 * $pi * $middle}]]]
    if {[lindex $point 1] == -Inf} {
        fail [format "det Y is zero at %g Hz: a natural frequency lies on the jw axis" $middle]
    }
    return [expr {[refined_step $g $c $from $point [expr {$depth + 1}]] + [refined_step $g $c $point $to [expr {$depth + 1}]]}]
}

# Each record is a list whose field holds a margin. The least is returned.
proc ldosizer::model::least {records field} {
    if {[llength $records] == 0} {
        fail "no crossing or load condition to take the least margin over"
    }
    return [lindex [lsort -real -index $field $records] 0]
}

proc ldosizer::model::loop {network {grid {}}} {
    set elements [dict get $network elements]
    set forward [dict get $network forward]
    set return [dict get $network return]
    set result [crossing [sweep $network $grid]]
    dict set result rhp_open [dict get [rhp_count $elements [list $forward 0]] count]
    dict set result rhp_closed [dict get [rhp_count $elements [list $forward $return]] count]
    dict set result stable [expr {[dict get $result rhp_open] == 0 && [dict get $result rhp_closed] == 0}]
    return $result
}

# The network as SPICE elements, for a second simulation of the same circuit.
# A G element draws its current from its first node and delivers it into
# its second.
proc ldosizer::model::spice {network} {
    set lines {}
    set count 0
    foreach element [dict get $network elements] {
        incr count
        switch -- [lindex $element 0] {
            r {lappend lines "r$count [lindex $element 1] [lindex $element 2] [lindex $element 3]"}
            c {
                if {[lindex $element 3] == 0} continue
                lappend lines "c$count [lindex $element 1] [lindex $element 2] [lindex $element 3]"
            }
            gm {
                lassign $element - into from plus minus value
                lappend lines "g$count $from $into $plus $minus $value"
            }
            default {fail "unknown element '[lindex $element 0]' in the network"}
        }
    }
    return [join $lines \n]
}

# Every figure of the model, or an error before any is printed.
proc ldosizer::model::evaluate {parameters} {
    check $parameters
    set grid {}
    if {[dict exists $parameters grid]} {
        set grid [dict merge $ldosizer::model::grid [dict get $parameters grid]]
    }
    set rows {}
    foreach condition [conditions $parameters] {
        lassign $condition current capacitance
        set row [terms $parameters $current $capacitance]
        set row [dict merge $row [loop [network $parameters $current $capacitance] $grid]]
        dict set row current $current
        dict set row capacitance $capacitance
        lappend rows $row
    }

    set margins {}
    foreach row $rows {
        lappend margins [list [dict get $row current] [dict get $row capacitance] [dict get $row pm]]
    }

    set uncompensated {}
    set lightest [lindex [lsort -real [dict keys [dict get $parameters pass]]] 0]
    foreach capacitance [dict get $parameters load_capacitances] {
        set result [loop [network $parameters $lightest $capacitance 0] $grid]
        dict set result current $lightest
        dict set result capacitance $capacitance
        lappend uncompensated $result
    }

    set ea [loop [ea_network $parameters] $grid]

    set stable 1
    foreach row $rows {
        set stable [expr {$stable && [dict get $row stable]}]
    }
    return [dict create rows $rows least [least $margins 2] stable $stable \
        uncompensated $uncompensated ea $ea]
}

proc ldosizer::model::report {parameters evaluated} {
    variable pi
    set hertz [expr {1.0 / (2 * $pi)}]
    set first [lindex [dict get $evaluated rows] 0]
    set lines {}

    lappend lines "Closed-form terms (reference paper, section 2)"
    lappend lines [format "  %-22s %12.4g %s" "V_OUT" [dict get $first vout] V]
    lappend lines [format "  %-22s %12.4g %s" "beta" [dict get $first beta] ""]
    lappend lines [format "  %-22s %12.4g %s" "GBW = Gm1/C_CB" [expr {[dict get $first gm1_c_cb] * $hertz / 1e3}] kHz]
    lappend lines [format "  %-22s %12.4g %s" "z1 = gmICB/C_CB" [expr {[dict get $first z1] * $hertz / 1e3}] kHz]
    lappend lines [format "  %-22s %12.4g %s" "z2 = 1/(R_CC C_CC)" [expr {[dict get $first z2] * $hertz / 1e3}] kHz]
    lappend lines ""
    lappend lines [format "  %-6s %-6s %8s %10s %10s %7s %s" "IL" "C_L" "A_DC" "p1" "p2" "p2/z2" ""]
    lappend lines [format "  %-6s %-6s %8s %10s %10s %7s %s" "mA" "pF" "dB" "Hz" "kHz" "" ""]
    foreach row [dict get $evaluated rows] {
        lappend lines [format "  %-6g %-6g %8.1f %10.4g %10.4g %7.3f %s" \
            [expr {[dict get $row current] * 1e3}] [expr {[dict get $row capacitance] * 1e12}] \
            [expr {20 * log10([dict get $row a_dc])}] [expr {[dict get $row p1] * $hertz}] \
            [expr {[dict get $row p2] * $hertz / 1e3}] [dict get $row p2_z2] \
            [expr {[window [dict get $row p2_z2]] ? "" : "outside 0.8 to 1.0"}]]
    }

    lappend lines ""
    lappend lines "Loop at the sense cut (network of the reference paper, Figure 4)"
    lappend lines [format "  %-6s %-6s %10s %8s %9s %11s %s" "IL" "C_L" "GBW" "PM" "RHP open" "RHP closed" ""]
    lappend lines [format "  %-6s %-6s %10s %8s %9s %11s %s" "mA" "pF" "kHz" "deg" "" "" ""]
    foreach row [dict get $evaluated rows] {
        lappend lines [format "  %-6g %-6g %10.1f %8.1f %9d %11d %s" \
            [expr {[dict get $row current] * 1e3}] [expr {[dict get $row capacitance] * 1e12}] \
            [expr {[dict get $row gbw] / 1e3}] [dict get $row pm] \
            [dict get $row rhp_open] [dict get $row rhp_closed] \
            [expr {[dict get $row stable] ? "" : "unstable"}]]
    }
    lassign [dict get $evaluated least] current capacitance margin
    lappend lines [format "  least phase margin %.1f deg at IL = %g mA, C_L = %g pF" $margin [expr {$current * 1e3}] [expr {$capacitance * 1e12}]]
    lappend lines [format "  %s" [expr {[dict get $evaluated stable] ? "no right-half-plane natural frequency" : "unstable: a right-half-plane natural frequency, whatever the margin"}]]

    lappend lines ""
    lappend lines "Printed and not judged"
    foreach result [dict get $evaluated uncompensated] {
        lappend lines [format "  %-44s %8.1f deg at %.4g kHz, RHP closed %d" \
            [format "PM without C_CB, C_CC, C_M, IL %g mA, C_L %g pF" [expr {[dict get $result current] * 1e3}] [expr {[dict get $result capacitance] * 1e12}]] \
            [dict get $result pm] [expr {[dict get $result gbw] / 1e3}] [dict get $result rhp_closed]]
    }
    set ea [dict get $evaluated ea]
    lappend lines [format "  %-44s %8.1f deg at %.4g kHz, RHP closed %d" \
        [format "error amplifier PM with %g pF" [expr {[dict get $parameters ea_load] * 1e12}]] \
        [dict get $ea pm] [expr {[dict get $ea gbw] / 1e3}] [dict get $ea rhp_closed]]
    return [join $lines \n]
}
