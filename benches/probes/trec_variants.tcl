# Runs the load step bench with and without C_D2 and with and without MO1's
# clamp at tt, 27 C and sf, -40 C, and the line step bench with and without
# MU1R at tt, 27 C, each on a copy of the committed cells with one device
# line removed from ldo_trec. Run from the project's root.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require ldosizer
source [file join $root tests files.tcl]

set work [file join $root build probes trec_variants]
set trec [slurp [file join $root cells ldo_trec.spice]]

# each variant's ldo_trec and a copy of the deck that includes it
proc variant {bench name device} {
    set folder [file join $::work $name]
    file mkdir $folder
    set text $::trec
    if {$device ne ""} {
        set lines {}
        set found 0
        foreach line [split $text \n] {
            if {[string match "$device *" $line]} {
                set found 1
                continue
            }
            lappend lines $line
        }
        if {!$found} {
            return -code error "cells/ldo_trec.spice has no $device"
        }
        set text [join $lines \n]
    }
    spill [file join $folder ldo_trec.spice] $text
    set deck [slurp [file join $::root benches $bench.sp]]
    set deck [string map [list ".include cells/ldo_trec.spice" ".include [file join $folder ldo_trec.spice]" \
        "\n.param vdd=2.0\n" "\n.param vdd=2.0\n.temp 27\n"] $deck]
    spill [file join $folder $bench.sp] $deck
    return [file join $folder $bench.sp]
}

proc show {values} {
    set words {}
    foreach value $values {
        if {[string is double -strict $value]} {
            lappend words [format %.1f $value]
        } else {
            lappend words $value
        }
    }
    return [join $words {, }]
}

set figures {overshoot_mv undershoot_mv settle_us iq_release_ua qfg_tau_us}
foreach {name device} {committed "" without_cd2 XCD2 without_clamp XMC} {
    set deck [variant load_step $name $device]
    foreach {corner temp} {tt 27 sf -40} {
        foreach vdd {2.0 3.0} {
            set folder [file join $work $name load_step_${corner}_${temp}_$vdd]
            set result [ldosizer::ngspice::run $deck $folder -corner $corner -temp $temp \
                -params [list vdd $vdd] -figures $figures -unmeasured $figures]
            set row "load_step $name $corner $temp C VIN $vdd V:"
            foreach figure $figures {
                append row " $figure [show [dict get $result $figure]];"
            }
            puts $row
        }
    }
}

foreach {name device} {committed "" without_mu1r XMU1R} {
    set deck [variant line_step $name $device]
    set folder [file join $work $name line_step_tt_27]
    set result [ldosizer::ngspice::run $deck $folder -corner tt -temp 27 \
        -params {vdd 2.0} -figures {overshoot_mv undershoot_mv} -unmeasured {overshoot_mv undershoot_mv}]
    puts "line_step $name tt 27 C: overshoot_mv [show [dict get $result overshoot_mv]];\
        undershoot_mv [show [dict get $result undershoot_mv]]"
}
