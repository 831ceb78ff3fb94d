# Pulses the load by 1% (10 uA at 10 uA) at eight corners, both supplies, four
# loads and C_L of 0 and 100 pF, and lists each run whose ringing 25 to 35 us
# after the pulse still spans more than 0.1 mV. Run from the project's root.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require ldosizer

namespace eval load_pulses {
    variable corners {tt 27 fs -40 ss -40 ff 125 sf 125 fs 125 sf -40 ff -40}
    variable supplies {2.0 3.0}
    variable loads {10e-6 1e-3 5e-3 20e-3}
    variable capacitances {0 100e-12}
}

# A run rings where vout still spans more than 0.1 mV from 50 to 60 us.
proc load_pulses::rings {figures} {
    expr {[lindex [dict get $figures late] 0] > 1e-4}
}

# Each condition is corner, temperature, VIN, IL and C_L. Returns one line for
# each run that rings. A run whose measure fails raises its error.
proc load_pulses::ringing {deck folder conditions} {
    set rang {}
    foreach {corner temp vdd load capacitance} $conditions {
        set step [expr {$load < 1e-4 ? 10e-6 : 0.01 * $load}]
        set run [file join $folder ${corner}_${temp}_${vdd}_${load}_$capacitance]
        set figures [ldosizer::ngspice::run $deck $run -corner $corner -temp $temp \
            -params [list vdd $vdd load $load step $step cload $capacitance] -figures {early late}]
        if {[rings $figures]} {
            set late [lindex [dict get $figures late] 0]
            lappend rang "$corner $temp C, VIN $vdd V, IL $load A, C_L $capacitance F: $late V"
        }
    }
    return $rang
}

proc load_pulses::conditions {} {
    variable corners
    variable supplies
    variable loads
    variable capacitances
    set conditions {}
    foreach {corner temp} $corners {
        foreach vdd $supplies {
            foreach load $loads {
                foreach capacitance $capacitances {
                    lappend conditions $corner $temp $vdd $load $capacitance
                }
            }
        }
    }
    return $conditions
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set conditions [load_pulses::conditions]
    set rang [load_pulses::ringing [file join $root benches probes load_pulse.sp] \
        [file join $root build probes load_pulse] $conditions]
    puts "[expr {[llength $conditions] / 5}] pulses, [llength $rang] still ringing"
    foreach line $rang {
        puts $line
    }
}
