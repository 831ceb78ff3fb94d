package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require ldosizer

proc within {value expected share} {
    expr {abs($value - $expected) <= $share * abs($expected)}
}

proc between {value low high} {
    expr {$value >= $low && $value <= $high}
}

proc refusal {measured} {
    if {[catch {ldosizer::fom::figures $measured} message options]} {
        return [list [dict get $options -errorcode] $message]
    }
    return [list passed $message]
}

# columns of Table 2 of the reference paper, in SI units
set own {
    delta_vout 0.222 t_edge 0.1e-6 t_edge_least 0.1e-6 iq 13.8e-6 il 50e-3 il_min 0
    t_settle 2.03e-6 c_load 100e-12 lnr 0.027e-3 ldr 0.0014
}
set column2 {
    delta_vout 0.252 t_edge 1e-6 t_edge_least 0.1e-6 iq 14e-6 il 100e-3 il_min 0
    t_settle 7.3e-6 c_load 1000e-12 lnr 0.5e-3 ldr 0.025
}
set column16 {
    delta_vout 0.200 t_edge 0.1e-6 t_edge_least 0.1e-6 iq 10.2e-6 il 100e-3 il_min 1e-3
    t_settle 0.22e-6 c_load 100e-12 lnr 10e-3 ldr 0.081
}

test fom-1.1 {the paper's own column gives the three figures computed by hand} -body {
    set result [ldosizer::fom::figures $own]
    list [within [dict get $result fom1] 0.0613e-3 0.02] \
        [within [dict get $result fom2] 0.560e-9 0.02] \
        [within [dict get $result fom3] 0.00104e-15 0.02]
} -result {1 1 1}

test fom-1.2 {the paper's own column agrees with its table within the rounding} -body {
    set result [ldosizer::fom::figures $own]
    list [between [expr {[dict get $result fom1] * 1e3}] 0.055 0.065] \
        [between [expr {[dict get $result fom2] * 1e9}] 0.545 0.565] \
        [between [expr {[dict get $result fom3] * 1e15}] 0.0005 0.0015]
} -result {1 1 1}

test fom-1.3 {column 2 takes K = 10 from its 1 us edge} -body {
    set result [ldosizer::fom::figures $column2]
    list [within [dict get $result k] 10 1e-9] \
        [within [dict get $result fom1] 0.353e-3 0.01] \
        [within [dict get $result fom2] 1.02e-9 0.01] \
        [within [dict get $result fom3] 1.75e-15 0.01]
} -result {1 1 1 1}

test fom-1.4 {column 16 takes gamma from its 1 mA least load} -body {
    set result [ldosizer::fom::figures $column16]
    list [within [dict get $result gamma] 99.04 0.001] \
        [within [dict get $result fom2] 2.22e-9 0.01] \
        [within [dict get $result fom3] 8.26e-15 0.01]
} -result {1 1 1}

test fom-2.1 {a zero load current is refused before any division} -body {
    refusal [dict replace $own il 0]
} -match glob -result {{LDOSIZER FOM} {measured figure il of 0 A must be above zero}}

test fom-2.2 {a zero quiescent current is refused} -body {
    refusal [dict replace $own iq 0]
} -match glob -result {{LDOSIZER FOM} {measured figure iq of 0 A must be above zero}}

test fom-2.3 {each missing figure is refused by name} -body {
    set wrong {}
    foreach key [dict keys $own] {
        set answer [refusal [dict remove $own $key]]
        if {$answer ne [list {LDOSIZER FOM} "measured figure $key is missing"]} {
            lappend wrong $key $answer
        }
    }
    set wrong
} -result {}

test fom-2.4 {a garbled or undefined value is refused} -body {
    list [refusal [dict replace $own c_load 12x]] [refusal [dict replace $own lnr NaN]]
} -match glob -result {{{LDOSIZER FOM} {measured figure c_load of '12x' F is not a number}} {{LDOSIZER FOM} {measured figure lnr of 'NaN' V/V is not a number}}}

test fom-2.5 {a negative value is refused} -body {
    refusal [dict replace $own ldr -0.0014]
} -match glob -result {{LDOSIZER FOM} {measured figure ldr of -0.0014 V/A must not be negative}}

test fom-2.6 {an edge faster than the fastest one compared is refused} -body {
    refusal [dict replace $own t_edge 0.05e-6]
} -match glob -result {{LDOSIZER FOM} {measured figure t_edge of 0.05e-6 s is below*t_edge_least*}}

test fom-2.7 {a misspelt figure is refused by name} -body {
    refusal [dict replace [dict remove $own il_min] il_mni 0]
} -match glob -result {{LDOSIZER FOM} {unknown measured figure il_mni}}

test fom-3.1 {the table prints each figure in the paper's units} -body {
    ldosizer::fom::table [ldosizer::fom::figures $own]
} -result {{K     1} {gamma 1} {FOM1  0.0613 mV} {FOM2  0.560 ns} {FOM3  0.00104 fs}}

cleanupTests
