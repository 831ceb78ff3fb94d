namespace eval ldosizer::pass {
    namespace export sweep weakest fingers closest report

    variable deck [file join $ldosizer::gmid::decks pass_finger.sp]

    # design step 1 of the architecture, until the design targets file holds them
    variable targets {
        load_current 0.02
        margin 0.25
        vsg_drive 1.7
        vsd_drive 0.2
        divider_current 3.9e-6
        vsd_low 0.2
        vsd_high 1.2
        drive_corners {ss -40 ss 125 sf -40 sf 125}
        leakage_corners {ff 125 fs 125}
    }
}

proc ldosizer::pass::fail {message} {
    return -code error -errorcode {LDOSIZER PASS} $message
}

proc ldosizer::pass::least {records field what} {
    if {[llength $records] == 0} {
        fail "no corner was swept for the pass device $what"
    }
    return [lindex [lsort -real -index $field $records] 0]
}

# Each drive is {corner temp current}; the weakest carries the least current.
proc ldosizer::pass::weakest {drives} {
    return [least $drives 2 drive]
}

proc ldosizer::pass::fingers {current targets} {
    if {![string is double -strict $current] || $current <= 0} {
        fail "a finger current of '$current' A cannot carry the load"
    }
    set needed [expr {[dict get $targets load_current] * (1 + [dict get $targets margin])}]
    set count [expr {int(ceil($needed / $current - 1e-9))}]

    # the array is drawn in rows of equal length
    set rows [expr {[dict exists $targets rows] ? [dict get $targets rows] : 1}]
    return [expr {$rows * int(ceil($count / double($rows)))}]
}

# Each leakage is {corner temp vsd vsg}, the VSG at which the whole device
# carries the divider current. The least VSG is the gate closest to vin.
proc ldosizer::pass::closest {leakages} {
    return [least $leakages 3 leakage]
}

proc ldosizer::pass::folder_name {corner temp} {
    return ${corner}_[string map {- m} $temp]
}

# Sweeps one finger at the drive corners, sizes the device from the weakest,
# then finds at the leakage corners the VSG at which that many fingers carry
# the divider current.
proc ldosizer::pass::sweep {finger_width length folder {overrides {}}} {
    variable deck
    variable targets
    set goals [dict merge $targets $overrides]
    set common [list length $length width $finger_width]

    set drives {}
    foreach {corner temp} [dict get $goals drive_corners] {
        set params [list {*}$common vsg_drive [dict get $goals vsg_drive] vsd_drive [dict get $goals vsd_drive]]
        set figures [ldosizer::ngspice::run $deck [file join $folder [folder_name $corner $temp]] \
            -corner $corner -temp $temp -params $params -figures drive_a]
        lappend drives [list $corner $temp [lindex [dict get $figures drive_a] 0]]
    }
    set weakest [weakest $drives]
    set count [fingers [lindex $weakest 2] $goals]

    set leak [expr {[dict get $goals divider_current] / $count}]
    set leakages {}
    foreach {corner temp} [dict get $goals leakage_corners] {
        set params [list {*}$common leak $leak vsd_low [dict get $goals vsd_low] vsd_high [dict get $goals vsd_high]]
        set figures [ldosizer::ngspice::run $deck [file join $folder [folder_name $corner $temp]] \
            -corner $corner -temp $temp -params $params -figures {vsg_low_v vsg_high_v}]
        lappend leakages [list $corner $temp [dict get $goals vsd_low] [lindex [dict get $figures vsg_low_v] 0]]
        lappend leakages [list $corner $temp [dict get $goals vsd_high] [lindex [dict get $figures vsg_high_v] 0]]
    }

    return [dict create goals $goals finger_width $finger_width length $length \
        drives $drives weakest $weakest fingers $count \
        leak_per_finger $leak leakages $leakages closest [closest $leakages]]
}

proc ldosizer::pass::report {result} {
    set goals [dict get $result goals]
    set count [dict get $result fingers]
    set finger_width [dict get $result finger_width]

    lappend lines [format "pass device finger W = %g um, L = %g um, at VSG = %g V, VSD = %g V" \
        $finger_width [dict get $result length] [dict get $goals vsg_drive] [dict get $goals vsd_drive]]
    lappend lines [format "%-8s %6s %12s" corner temp_c finger_ua]
    foreach drive [dict get $result drives] {
        lassign $drive corner temp current
        lappend lines [format "%-8s %6s %12.1f" $corner $temp [expr {$current * 1e6}]]
    }
    lassign [dict get $result weakest] corner temp current
    lappend lines [format "fingers: %d (W = %g um) carry %g mA with a %g%% margin at the weakest corner, %s %s C" \
        $count [expr {$count * $finger_width}] [expr {[dict get $goals load_current] * 1e3}] \
        [expr {[dict get $goals margin] * 100}] $corner $temp]
    lappend lines ""

    lappend lines [format "leakage at IL = 0: %g uA over %d fingers, %.4g nA per finger" \
        [expr {[dict get $goals divider_current] * 1e6}] $count [expr {[dict get $result leak_per_finger] * 1e9}]]
    lappend lines [format "%-8s %6s %7s %8s" corner temp_c vsd_v vsg_v]
    foreach leakage [dict get $result leakages] {
        lassign $leakage corner temp vsd vsg
        lappend lines [format "%-8s %6s %7g %8.3f" $corner $temp $vsd $vsg]
    }
    lassign [dict get $result closest] corner temp vsd vsg
    lappend lines [format "pass gate top: VIN - %.3f V, set by %s %s C at VSD = %g V" $vsg $corner $temp $vsd]
    return [join $lines \n]
}
