package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require ldosizer
source [file join $root tests files.tcl]

set two_fingers {
    pass {width 40 finger_width 20 length 0.5}
    divider {unit_width 1.41 unit_length 135.4 units 3 dummies 2}
}

test netlist-1.1 {a two-finger pass device equals the written case} -body {
    ldosizer::netlist::pass $two_fingers design/two_fingers.tcl
} -result [slurp [file join $root tests cases ldo_pass_two_fingers.spice]]

test netlist-1.2 {the divider equals the written case} -body {
    ldosizer::netlist::divider $two_fingers design/two_fingers.tcl
} -result [slurp [file join $root tests cases ldo_divider_first_cut.spice]]

test netlist-1.3 {a width just above two fingers draws three} -body {
    dict set two_fingers pass width 40.01
    regexp -inline {m=\d+} [ldosizer::netlist::pass $two_fingers x]
} -result m=3

test netlist-1.4 {the command refuses a bad sizes file and names it} -body {
    set path [file join $root build tests netlist bad.tcl]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel {pass {width 3000 finger_width 20 length 0.35} divider {unit_width 1.41 unit_length 135.4 units 3 dummies 2}}
    close $channel
    list [catch {exec tclsh [file join $root bin ldo-sizer] netlist $path --out [file dirname $path]} message] \
        [string match "*bad.tcl: key pass.length = 0.35 um is below*" $message]
} -result {1 1}

test netlist-1.5 {the committed cells equal a fresh rebuild} -body {
    set folder [file join $root build tests netlist rebuilt]
    file delete -force $folder
    cd $root
    exec tclsh bin/ldo-sizer netlist design/ldo.sizes.tcl --out $folder
    lmap cell {ldo ldo_pass ldo_divider ldo_bias ldo_first ldo_second ldo_trec ldo_compensation} {
        string equal [slurp cells/$cell.spice] [slurp $folder/$cell.spice]
    }
} -result {1 1 1 1 1 1 1 1}

test netlist-1.6 {a divider width that is no kit body is refused} -body {
    dict set two_fingers divider unit_width 1.40
    ldosizer::netlist::divider $two_fingers x
} -returnCodes error -result {divider.unit_width = 1.40 um is not a res_xhigh_po body of the kit (0.35 0.69 1.41 2.85 5.73 um)}

test netlist-1.7 {each kit body names its own model} -body {
    lmap width {0.35 5.73} {
        dict set two_fingers divider unit_width $width
        regexp -inline {sky130\S+} [ldosizer::netlist::divider $two_fingers x]
    }
} -result {sky130_fd_pr__res_xhigh_po_0p35 sky130_fd_pr__res_xhigh_po_5p73}

test netlist-2.1 {the whole block from a small sizes file equals the written case} -body {
    set folder [file join $root build tests netlist small]
    file delete -force $folder
    set sizes [ldosizer::sizes::read [file join $root tests cases netlist_small.tcl]]
    ldosizer::netlist::write $sizes tests/cases/netlist_small.tcl $folder
    set text ""
    foreach cell {ldo ldo_pass ldo_divider ldo_bias ldo_first ldo_second ldo_trec ldo_compensation} {
        append text [slurp [file join $folder $cell.spice]]
    }
    set text
} -result [slurp [file join $root tests cases netlist_small.spice]]

test netlist-2.2 {each cell of the block is written to its own file} -body {
    lsort [lmap path [glob [file join $root build tests netlist small *.spice]] {file tail $path}]
} -result {ldo.spice ldo_bias.spice ldo_compensation.spice ldo_divider.spice ldo_first.spice ldo_pass.spice ldo_second.spice ldo_trec.spice}

test netlist-2.3 {no subcircuit of the project's own carries m} -body {
    set found {}
    foreach path [glob [file join $root cells *.spice]] {
        foreach line [split [slurp $path] \n] {
            if {[regexp {^X\S+ .* ldo_\w+( |$)} $line] && [regexp {\mm=} $line]} {
                lappend found $line
            }
        }
    }
    set found
} -result {}

test netlist-2.4 {no ideal element stands in the block} -body {
    set found {}
    foreach path [glob [file join $root cells *.spice]] {
        foreach line [split [slurp $path] \n] {
            if {[regexp {^[RrCcLlVvIiEeFfGgHhBb]} $line]} {
                lappend found $line
            }
        }
    }
    set found
} -result {}

test netlist-2.5 {a count of units multiplies a kit device} -body {
    ldosizer::netlist::mos XM1 n d g s {w 1 l 2 m 8}
} -result "XM1 d g s vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 m=8\n"

test netlist-2.6 {a count of units is carried over the given count} -body {
    ldosizer::netlist::mos XMU3 n d g s {w 3 l 0.5 m 2} 2
} -result "XMU3 d g s vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 m=4\n"

cleanupTests
