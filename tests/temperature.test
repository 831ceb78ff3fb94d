package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require ldosizer
source [file join $root tests files.tcl]

set work [file join $root build tests temperature]
file delete -force $work
file mkdir $work
set cases [file join $root tests cases]
set kit [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
cd $root

set bench [dict get $ldosizer::temperature::benches dc]
set limits [ldosizer::temperature::limits signoff/ldo.limits.toml {iq vout_dropout vout_low vout_high}]

# one run's result with nominal figures, any of them changed by the arguments
proc result {process temperature corner supply args} {
    set figures [dict merge {iq_ua 20.0 vout_full_load_v 1.79 vout_min_v 1.79 vout_max_v 1.80} $args]
    dict create name ${process}_${temperature}_${corner}_$supply process $process temperature $temperature \
        corner $corner supply $supply status ok figures $figures
}

proc picked {results figure sense} {
    set row [dict get $::bench figures $figure]
    set best [ldosizer::temperature::worst $results $figure $sense [dict get $::limits $row]]
    if {$best eq ""} {
        return none
    }
    return [dict get $best process]
}

proc include_files {lines} {
    lmap line [lsearch -all -inline $lines {.include *}] {file tail [lindex $line 1]}
}

test temperature-1.1 {the greatest iq is picked whichever run comes first} -body {
    set low [result ss 125 low 3.0 iq_ua 21.5]
    set high [result ff 125 high 3.0 iq_ua 27.25]
    list [picked [list $low $high] iq_ua greatest] [picked [list $high $low] iq_ua greatest]
} -result {ff ff}

test temperature-1.2 {the least vout_full_load_v is picked whichever run comes first} -body {
    set low [result sf -40 typical 2.0 vout_full_load_v 1.781]
    set high [result fs -40 typical 2.0 vout_full_load_v 1.795]
    list [picked [list $low $high] vout_full_load_v least] [picked [list $high $low] vout_full_load_v least]
} -result {sf sf}

test temperature-1.3 {a lower vout_full_load_v at VIN 3.0 V is not picked, as its row judges VIN 2.0 V only} -body {
    set judged [result tt 125 typical 2.0 vout_full_load_v 1.79]
    set unjudged [result ss 125 typical 3.0 vout_full_load_v 1.70]
    list [picked [list $judged $unjudged] vout_full_load_v least] [picked [list $unjudged $judged] vout_full_load_v least]
} -result {tt tt}

test temperature-1.4 {an unmeasured figure wins no pick in either order} -body {
    set unmeasured [result ss -40 low 2.0 iq_ua unmeasured vout_full_load_v unmeasured]
    set measured [result tt -40 low 2.0 iq_ua 10.0 vout_full_load_v 1.79]
    list [picked [list $unmeasured $measured] iq_ua greatest] [picked [list $measured $unmeasured] iq_ua greatest] \
        [picked [list $unmeasured $measured] vout_full_load_v least] [picked [list $measured $unmeasured] vout_full_load_v least] \
        [picked [list $unmeasured] iq_ua greatest]
} -result {tt tt tt tt none}

test temperature-1.5 {a failed run wins no pick} -body {
    set failed [dict merge [result ss 125 high 2.0 iq_ua 99.0] {status failed message {ngspice failed}}]
    picked [list $failed [result tt 125 high 2.0 iq_ua 12.0]] iq_ua greatest
} -result tt

test temperature-1.6 {an unmeasured figure is shown as unmeasured in the line and the document} -body {
    set unmeasured [result ss -40 low 2.0 vout_min_v unmeasured]
    set context {command {bin/ldo-sizer temperature design/ldo.sizes.tcl} commit abc1234 changed 0 bench_name dc limits_file signoff/ldo.limits.toml}
    set text [ldosizer::temperature::document $bench $limits [list $unmeasured] $context]
    list [ldosizer::temperature::shown $unmeasured vout_min_v [dict get $limits vout_low]] \
        [regexp {vout_min_v unmeasured} [ldosizer::temperature::line $bench $limits $unmeasured]] \
        [llength [lsearch -all -regexp [split $text \n] {^\| ss \| -40 \| low \| 2\.0 \|.*\| unmeasured \|}]]
} -result {unmeasured 1 1}

test temperature-2.1 {a value just past each limit is marked and one just inside is not} -body {
    set marks {}
    foreach {figure row past inside} {
        iq_ua iq 30.01 29.99
        vout_full_load_v vout_dropout 1.7799 1.7801
        vout_min_v vout_low 1.7639 1.7641
        vout_max_v vout_high 1.8361 1.8359
    } {
        foreach value [list $past $inside] {
            set shown [ldosizer::temperature::shown [result tt 125 typical 2.0 $figure $value] $figure [dict get $limits $row]]
            lappend marks [string match "* (beyond)" $shown]
        }
    }
    set marks
} -result {1 0 1 0 1 0 1 0}

test temperature-2.2 {vout_full_load_v below its limit at VIN 3.0 V is not marked} -body {
    ldosizer::temperature::shown [result tt 125 typical 3.0 vout_full_load_v 1.70] vout_full_load_v [dict get $limits vout_dropout]
} -result 1.7000

test temperature-2.3 {the limits are read from signoff's rows} -body {
    set limits
} -result {iq {kind max value 30 unit uA supplies {2.0 3.0}} vout_dropout {kind min value 1.78 unit V supplies 2.0} vout_low {kind min value 1.764 unit V supplies {2.0 3.0}} vout_high {kind max value 1.836 unit V supplies {2.0 3.0}}}

test temperature-2.4 {a missing limit row fails and names it} -body {
    ldosizer::temperature::limits [file join $cases limits_without_vout_low.toml] {iq vout_dropout vout_low vout_high}
} -returnCodes error -result "[file join $cases limits_without_vout_low.toml] has no \[\[spec\]\] row vout_low"

test temperature-2.5 {a line of the limits file that is not read fails} -body {
    ldosizer::temperature::limits [file join $cases limits_garbled.toml] {iq}
} -returnCodes error -result "[file join $cases limits_garbled.toml]:4: a line this reader does not follow: max 30"

test temperature-3.1 {the body factor at 125 C for the typical sheet resistance is the hand figure} -body {
    # tc1 = -1.47e-3 - 5e-7 * 2000 = -2.47e-3, and 1 - 2.47e-3 * 100 + 2.7e-6 * 100^2 = 0.78
    expr {abs([ldosizer::temperature::factor typical 125] - 0.78) < 1e-12}
} -result 1

test temperature-3.2 {the scaled copy multiplies res_xhigh_po lengths and leaves every other line} -body {
    set sizes [ldosizer::sizes::read [file join $cases netlist_small.tcl]]
    set plain [file join $work plain]
    set scaled [file join $work scaled]
    ldosizer::netlist::write $sizes tests/cases/netlist_small.tcl $plain
    ldosizer::netlist::write $sizes tests/cases/netlist_small.tcl $scaled 125 typical
    set lengths {}
    set changed {}
    set firsts {}
    foreach cell {ldo ldo_pass ldo_divider ldo_bias ldo_first ldo_second ldo_trec ldo_compensation} {
        set before [split [slurp [file join $plain $cell.spice]] \n]
        set after [split [slurp [file join $scaled $cell.spice]] \n]
        lappend firsts [string match "* as a copy scaled for 125 C: *" [lindex $after 0]]
        foreach old [lrange $before 1 end] new [lrange $after 1 end] {
            if {[string match *res_xhigh_po* $old]} {
                regexp {l=(\S+)} $old -> from
                regexp {l=(\S+)} $new -> to
                lappend lengths [expr {abs($to - $from * 0.78) < 1e-9 * $from}]
            } elseif {$old ne $new} {
                lappend changed $old
            }
        }
    }
    set divider [lsearch -inline [split [slurp [file join $scaled ldo_divider.spice]] \n] XRF1_1*]
    list [lsort -unique $firsts] [llength $lengths] [lsort -unique $lengths] $changed $divider
} -result {1 7 1 {} {XRF1_1 sense fb vss sky130_fd_pr__res_xhigh_po_1p41 l=78}}

test temperature-3.3 {a scaled copy is refused in cells/ by the command and by the writer} -body {
    set before [file mtime [file join $root cells ldo.spice]]
    set status [catch {exec tclsh bin/ldo-sizer netlist design/ldo.sizes.tcl --temperature 125 --corner typical} message]
    # empty sizes fail in the first cell's writer before any file is opened
    list $status [string match "*never written into cells/*" $message] [expr {[file mtime [file join $root cells ldo.spice]] == $before}] \
        [catch {ldosizer::netlist::write {} x [file join $root build .. cells] 125 typical} refusal] $refusal
} -result {1 1 1 1 {a copy scaled for 125 C is never written into cells/; name another folder}}

test temperature-3.4 {an unknown resistor corner is refused} -body {
    ldosizer::temperature::factor slow 125
} -returnCodes error -result {slow is no resistor corner; name one of typical, low, high}

test temperature-3.5 {a staged run has the scaled copies, its temperature, supply and crossed section} -body {
    set sizes [ldosizer::sizes::read [file join $cases netlist_small.tcl]]
    set run [dict create name ss_125_low_3v0 process ss temperature 125 corner low supply 3.0]
    set job [ldosizer::temperature::prepare_run $bench $sizes tests/cases/netlist_small.tcl $run [file join $work staged]]
    set lines [split [slurp [file join [dict get $job folder] [dict get $job name]]] \n]
    set cells [lsearch -all -inline -regexp $lines {^\.include .*/staged/netlist/ldo.*\.spice$}]
    set kit_lines [lsearch -all -inline -regexp $lines {^\.include .*/combined/}]
    list [llength $cells] [lsearch -all -inline -regexp $lines {^\.(temp|param vdd)}] \
        [expr {[include_files $kit_lines] eq [include_files [ldosizer::ngspice::crossed_section $kit ss ll]]}]
} -result {8 {{.temp 125} {.param vdd=3.0}} 1}

test temperature-3.6 {a bench with no cells/ include fails} -body {
    ldosizer::temperature::bench_copy [file join $cases ngspice_divider.sp] [file join $work plain] [file join $work copy.sp]
} -returnCodes error -result "[file join $cases ngspice_divider.sp] includes no cells/ file to replace"

test temperature-4.1 {the crossed section takes the process's transistors and the passives' resistors and capacitors} -body {
    set crossed [include_files [ldosizer::ngspice::crossed_section $kit ss ll]]
    set process [include_files [ldosizer::ngspice::library_section $kit ss]]
    list [expr {[llength $crossed] == [llength $process]}] \
        [lsearch -all -inline $crossed *ss*] \
        [lsearch -all -inline -regexp $crossed {^(parameters_res|parameters_cap|res_)}] \
        [lsearch -all -inline -regexp $crossed {nom|typical}]
} -result {1 {parameters_fet_ss.spice ss.spice} {parameters_res_low.spice parameters_cap_low.spice res_low__cap_low.spice res_low__cap_low__lin.spice} {}}

test temperature-4.2 {a crossing with a missing section fails} -body {
    list [catch {ldosizer::ngspice::crossed_section $kit ss xx} message] $message \
        [catch {ldosizer::ngspice::crossed_section $kit xx ll} message] $message
} -result [list 1 "$kit has no section xx" 1 "$kit has no section xx"]

test temperature-4.3 {a passives section without capacitor parameters fails} -body {
    ldosizer::ngspice::crossed_section [file join $cases library_without_cap.lib.spice] pp rl
} -returnCodes error -result "[file join $cases library_without_cap.lib.spice]: section rl has no .include of continuous/parameters_cap_* to take"

test temperature-4.4 {prepare puts the crossing where the .lib line was} -body {
    set deck [spill [file join $work crossed.sp] "crossed case\n.lib \$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt\nr1 a 0 1k\n.end\n"]
    set lines [split [ldosizer::ngspice::prepare $deck -corner ss -passives ll] \n]
    expr {[lrange $lines 1 end-3] eq [ldosizer::ngspice::crossed_section $kit ss ll]}
} -result 1

test temperature-5.1 {the pool runs jobs side by side and keeps a failed one as failed} -body {
    set jobs {}
    foreach deck {ngspice_divider ngspice_syntax} {
        set folder [file join $work pool $deck]
        set name [ldosizer::ngspice::stage [file join $cases $deck.sp] $folder]
        lappend jobs [dict create deck [file join $cases $deck.sp] folder $folder name $name figures half]
    }
    lappend jobs {status failed message {staging failed}}
    set results [ldosizer::temperature::pool $jobs 2]
    list [dict get [lindex $results 0] status] [expr {abs([dict get [lindex $results 0] figures half] - 0.5) < 1e-9}] \
        [dict get [lindex $results 1] status] [string match "*ngspice_syntax.sp: ngspice*" [dict get [lindex $results 1] message]] \
        [lindex $results 2] [file exists [file join $work pool ngspice_divider run.log]]
} -result {ok 1 failed 1 {status failed message {staging failed}} 1}

test temperature-5.2 {a program that does not start fails its run} -setup {
    set saved $ldosizer::ngspice::program
    set ldosizer::ngspice::program [file join $work no_such_ngspice]
} -body {
    set folder [file join $work pool absent]
    set name [ldosizer::ngspice::stage [file join $cases ngspice_divider.sp] $folder]
    set results [ldosizer::temperature::pool [list [dict create deck x folder $folder name $name figures half]] 1]
    list [dict get [lindex $results 0] status] [string match "*did not start*" [dict get [lindex $results 0] message]]
} -cleanup {
    set ldosizer::ngspice::program $saved
} -result {failed 1}

test temperature-6.1 {the runs cross five processes, two temperatures, three corners and two supplies} -body {
    set runs [ldosizer::temperature::runs]
    list [llength $runs] [llength [lsort -unique [lmap run $runs {dict get $run name}]]] [dict get [lindex $runs 0] name]
} -result {60 60 tt_m40_typical_2v0}

test temperature-6.2 {the document says it is generated, gives the commit, marks values and names the worst runs} -body {
    set results [list [result ss 125 low 3.0 iq_ua 31.5] [result sf -40 typical 2.0 vout_full_load_v 1.7712] \
        [dict merge [result fs 125 high 2.0] {status failed message {ngspice failed}}]]
    set context {command {bin/ldo-sizer temperature design/ldo.sizes.tcl} commit abc1234 changed 1 bench_name dc limits_file signoff/ldo.limits.toml}
    set lines [split [ldosizer::temperature::document $bench $limits $results $context] \n]
    list [string match "<!-- generated by make temperature *" [lindex $lines 0]] \
        [llength [lsearch -all $lines "*abc1234, with uncommitted changes*"]] \
        [llength [lsearch -all $lines {*31.50 (beyond)*}]] [llength [lsearch -all $lines {*1.7712 (beyond)*}]] \
        [lsearch -inline $lines {The greatest iq_ua*}] [lsearch -inline $lines {The least vout_full_load_v*}] \
        [llength [lsearch -all $lines {| fs | 125 | high | 2.0 | failed | failed | failed | failed |}]]
} -result [list 1 1 1 1 \
    {The greatest iq_ua is 31.50 uA, past its limit, at ss, 125 C, low resistors and capacitors, VIN 3.0 V.} \
    {The least vout_full_load_v at VIN 2.0 V is 1.7712 V, past its limit, at sf, -40 C, typical resistors and capacitors, VIN 2.0 V.} 1]

cleanupTests
