# Pulses the load by 1% (10 uA at 10 uA) at eight corners, both supplies and
# four loads, and lists each run whose ringing 45 to 55 us after the release
# still spans more than 0.1 mV. Run from the project's root.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require ldosizer

set deck [file join $root benches probes load_pulse.sp]
set rang {}
set count 0
foreach {corner temp} {tt 27 fs -40 ss -40 ff 125 sf 125 fs 125 sf -40 ff -40} {
    foreach vdd {2.0 3.0} {
        foreach load {10e-6 1e-3 5e-3 20e-3} {
            set step [expr {$load < 1e-4 ? 10e-6 : 0.01 * $load}]
            set folder [file join $root build probes load_pulse ${corner}_${temp}_${vdd}_$load]
            set figures [ldosizer::ngspice::run $deck $folder -corner $corner -temp $temp \
                -params [list vdd $vdd load $load step $step] -figures {early late}]
            set late [lindex [dict get $figures late] 0]
            incr count
            if {$late > 1e-4} {
                lappend rang "$corner $temp C, VIN $vdd V, IL $load A: $late V"
            }
        }
    }
}
puts "$count pulses, [llength $rang] still ringing"
foreach line $rang {
    puts $line
}
