package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require ldosizer
source [file join $root tests files.tcl]

set work [file join $root build tests dc]
file mkdir $work
set bench [file join $root benches dc.sp]
set standin [file join $root tests cases dc_guard_block.spice]
set names {iq_ua gate_headroom_v vout_min_v vout_max_v vout_full_load_v load_reg_mv_per_ma line_reg_mv_per_v}

# The bench runs on the stand-in, with the given parameters changed, in a
# folder of its own whose other cells are empty. The result holds the
# figures, the steps that reached a false solution and the holds that did
# not settle.
proc guarded {name changes {text ""}} {
    if {$text eq ""} {
        set text [slurp $::standin]
    }
    foreach {parameter value} $changes {
        if {![regsub -line "^\\.param $parameter=\\S+$" $text ".param $parameter=$value" text]} {
            return -code error "the stand-in has no parameter $parameter"
        }
    }
    set folder [file join $::work $name]
    file delete -force $folder
    file mkdir [file join $folder cells]
    foreach cell {ldo_bias ldo_first ldo_second ldo_trec ldo_compensation ldo_pass ldo_divider} {
        spill [file join $folder cells $cell.spice] ""
    }
    spill [file join $folder cells ldo.spice] $text
    set here [pwd]
    cd $folder
    set status [catch {ldosizer::ngspice::run $::bench [file join $folder run] -corner tt \
        -figures $::names -unmeasured $::names} figures]
    cd $here
    if {$status} {
        return -code error $figures
    }
    set log [slurp [file join $folder run run.log]]
    set steps [regexp -all -inline {the run with a (\S+) step reached a false solution} $log]
    set unsettled [regexp -all -inline {the hold ending at (\S+) s has not settled} $log]
    dict create figures $figures \
        false [lmap {line step} $steps {set step}] \
        unsettled [lmap {line end} $unsettled {set end}]
}

proc measured {result} {
    set found {}
    foreach name $::names {
        if {[dict exists $result figures $name]
                && [string is double -strict [lindex [dict get $result figures $name] 0]]} {
            lappend found $name
        }
    }
    lsort $found
}

proc unmeasured {result} {
    set found {}
    dict for {name values} [dict get $result figures] {
        if {"unmeasured" in $values} {
            lappend found $name
        }
    }
    lsort $found
}

# the steps of the bench, as ngspice echoes them
set rerun {2E-06 1.4E-06 1E-06}

test dc-1.1 {a stand-in held just inside every lower bound prints every figure} -body {
    set result [guarded inside_low {
        vout_level 1.001 vout_drift 19.8 fb_above_vout -1m quiescent 5n
        gate_fraction 0 gate_offset 1m gate_kick -0.5 og_fraction 0 og_offset 1m og_kick -0.5}]
    list [dict get $result false] [dict get $result unsettled] [unmeasured $result] [measured $result]
} -result [list {} {} {} [lsort $names]]

test dc-1.2 {a stand-in held just inside every upper bound prints every figure} -body {
    set result [guarded inside_high {
        vout_above_vin -1m vout_ripple 0.099m fb_above_vout -1.1998 quiescent 993.991u
        gate_fraction 1 gate_offset -1m gate_kick 0.5 og_fraction 1 og_offset -1m og_kick 0.5}]
    list [dict get $result false] [dict get $result unsettled] [unmeasured $result] [measured $result]
} -result [list {} {} {} [lsort $names]]

test dc-1.3 {the stand-in as given lies inside the guard} -body {
    set result [guarded given {}]
    list [dict get $result false] [unmeasured $result] \
        [format %.4f [lindex [dict get $result figures vout_min_v] 0]] \
        [format %.3f [lindex [dict get $result figures iq_ua] 0]]
} -result {{} {} 1.9000 13.000}

# Each case is just past one bound of the guard. The bench must reject the
# run at every step and print the figures of the false holds as unmeasured.
set past {
    vout_above_vin  {vout_above_vin 1m}
    vout_below_1v   {vout_level 0.999}
    fb_above_vout   {fb_above_vout 1m}
    sense_over_6ua  {fb_above_vout -1.2002}
    vss_reversed    {from_vref -13.01u}
    vss_over_1ma    {from_vref 987.01u}
    rest_reversed   {quiescent -3.01u}
    rest_over_1ma   {quiescent 997.01u from_vref -10u}
    gate_above_vin  {gate_fraction 1 gate_offset 1m}
    gate_below_vss  {gate_fraction 0 gate_offset -1m}
    og_above_vin    {og_fraction 1 og_offset 1m}
    og_below_vss    {og_fraction 0 og_offset -1m}
    gate_swing_up   {gate_kick 1.501}
    gate_swing_down {gate_kick -1.501}
    og_swing_up     {og_kick 1.901}
    og_swing_down   {og_kick -1.101}
}
set number 0
foreach {name changes} $past {
    incr number
    test dc-2.$number "a stand-in with $name is rerun at every step and left unmeasured" -body {
        set result [guarded $name $changes]
        list [dict get $result false] [expr {"iq_ua" in [unmeasured $result]}] \
            [expr {"vout_min_v" in [unmeasured $result]}]
    } -result [list $rerun 1 1]
}

test dc-3.1 {a vout that moves 0.101 mV in 5 us is unsettled, not false, and unmeasured} -body {
    set result [guarded drifting {vout_drift 20.2}]
    list [dict get $result false] [llength [dict get $result unsettled]] [unmeasured $result]
} -result [list {} 5 [lsort $names]]

test dc-3.2 {a ripple of 0.101 mV at rest leaves the rest unsettled and its figures unmeasured} -body {
    set result [guarded rippling {vout_ripple 0.101m}]
    list [dict get $result false] [dict get $result unsettled] [unmeasured $result]
} -result [list {} 0.0002 [lsort [lsearch -all -inline -not $names line_reg_mv_per_v]]]

test dc-4.1 {a stand-in without MO1's gate fails the run} -body {
    set text [slurp $standin]
    regsub -line {^xtrec .*$} $text "" text
    guarded no_og {} $text
} -returnCodes error -match glob -result "*ngspice*"

test dc-4.2 {a garbled stand-in fails the run} -body {
    set text [slurp $standin]
    regsub -line {^rf1 .*$} $text "rf1 sense fb twohundredk" text
    guarded garbled {} $text
} -returnCodes error -match glob -result "*ngspice*"

test dc-4.3 {a parameter that the stand-in lacks is refused} -body {
    guarded absent {vout_offset 1m}
} -returnCodes error -result "the stand-in has no parameter vout_offset"

cleanupTests
