package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches probes load_pulses.tcl]
source [file join $root tests files.tcl]

set work [file join $root build tests load_pulses]
file mkdir [file join $work decks]

# The probe's deck with its cells replaced by one case file. A deck that no
# longer includes cells/ would run without the case, so it fails here.
proc deck {case} {
    set lines {}
    set included 0
    foreach line [split [slurp [file join $::root benches probes load_pulse.sp]] \n] {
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
        return -code error "benches/probes/load_pulse.sp includes no cells/ file to replace"
    }
    spill [file join $::work decks $case.sp] [join $lines \n]\n
}

# one condition at IL 1 mA, without and with C_L
set conditions {tt 27 2.0 1e-3 0 tt 27 2.0 1e-3 100e-12}

proc ringing {case} {
    cd $::root
    load_pulses::ringing [deck $case] [file join $::work $case] $::conditions
}

test load_pulses-1.1 {a resonator with a damping of 0.1 decays and is not listed, with or without C_L} -body {
    ringing pulse_decaying
} -result {}

test load_pulses-1.2 {an undamped resonator is listed with and without C_L, each with its corner, VIN, IL and C_L} -body {
    lmap line [ringing pulse_ringing] {regsub {: \S+ V$} $line {}}
} -result {{tt 27 C, VIN 2.0 V, IL 1e-3 A, C_L 0 F} {tt 27 C, VIN 2.0 V, IL 1e-3 A, C_L 100e-12 F}}

test load_pulses-1.3 {a transient that aborts before the late window fails the probe} -body {
    ringing pulse_failing
} -returnCodes error -match glob -result {*ngspice failed*}

test load_pulses-2.1 {the ringing test lists a span just over 0.1 mV and not one just under} -body {
    list [load_pulses::rings {early 1e-3 late 1.01e-4}] [load_pulses::rings {early 1e-3 late 0.99e-4}]
} -result {1 0}

test load_pulses-2.2 {the full probe covers eight corners, both supplies, four loads and both C_L} -body {
    set conditions [load_pulses::conditions]
    list [expr {[llength $conditions] / 5}] [lsort -unique [lmap {- - - - capacitance} $conditions {set capacitance}]]
} -result {128 {0 100e-12}}

cleanupTests
