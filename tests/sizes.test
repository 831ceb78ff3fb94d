package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require ldosizer
source [file join $root tests files.tcl]

set work [file join $root build tests sizes]
file mkdir $work

proc sizes_file {name text} {
    spill [file join $::work $name] $text
}

proc sizes_text {args} {
    set sizes [ldosizer::sizes::data [file join $::root design ldo.sizes.tcl] "sizes file"]
    foreach {key value} $args {
        if {$value eq "-"} {
            dict unset sizes {*}[split $key .]
        } else {
            dict set sizes {*}[split $key .] $value
        }
    }
    return "# test sizes\n$sizes\n"
}

proc read_error {name args} {
    set path [sizes_file $name [sizes_text {*}$args]]
    if {[catch {ldosizer::sizes::read $path} message]} {
        return $message
    }
    return "accepted"
}

test sizes-1.1 {the project's sizes file reads} -body {
    dict get [ldosizer::sizes::read [file join $root design ldo.sizes.tcl]] pass finger_width
} -result 20

test sizes-1.2 {a missing file is named} -body {
    ldosizer::sizes::read [file join $work absent.tcl]
} -returnCodes error -match glob -result "*absent.tcl: cannot read the sizes file"

test sizes-1.3 {a missing key is named with its file} -body {
    read_error missing_key.tcl pass.length -
} -match glob -result "*missing_key.tcl: missing key pass.length"

test sizes-1.4 {a non-numeric value is named with its file} -body {
    read_error garbled.tcl divider.unit_length 135.4um
} -match glob -result "*garbled.tcl: key divider.unit_length is not a number: '135.4um'"

test sizes-1.5 {a fractional unit count is refused} -body {
    read_error units.tcl divider.units 3.0
} -match glob -result "*units.tcl: key divider.units is not a whole number*"

test sizes-1.6 {a file that is not a dict is refused} -body {
    set path [sizes_file odd.tcl "pass {width 3000}\ndivider\n"]
    catch {ldosizer::sizes::read $path} message
    set message
} -match glob -result "*odd.tcl: not a Tcl dict"

test sizes-1.7 {an empty file is refused} -body {
    set path [sizes_file empty.tcl "# nothing\n"]
    catch {ldosizer::sizes::read $path} message
    set message
} -match glob -result "*empty.tcl: not a Tcl dict"

test sizes-2.1 {length just below the 0.5 um minimum is refused} -body {
    read_error short.tcl pass.length 0.499
} -match glob -result "*short.tcl: key pass.length = 0.499 um is below the kit's minimum length of 0.5 um"

test sizes-2.2 {length at the minimum is accepted} -body {
    read_error at_length.tcl pass.length 0.5
} -result accepted

test sizes-2.3 {finger width just below the 0.42 um minimum is refused} -body {
    read_error narrow.tcl pass.finger_width 0.419
} -match glob -result "*narrow.tcl: key pass.finger_width = 0.419 um is below the kit's minimum width of 0.42 um"

test sizes-2.4 {finger width at the minimum is accepted} -body {
    read_error at_width.tcl pass.finger_width 0.42
} -result accepted

test sizes-2.5 {a total width below the minimum is refused} -body {
    read_error total.tcl pass.width 0.41 pass.finger_width 0.42
} -match glob -result "*total.tcl: key pass.width = 0.41 um is below*"

test sizes-2.6 {a file missing each group of the block names that group's first key} -body {
    set refused {}
    foreach group {reference startup bias first second trec compensation mim} {
        set message [read_error no_$group.tcl $group -]
        if {[string match "*no_$group.tcl: missing key $group.*" $message]} {
            lappend refused $group
        } else {
            lappend refused "$group: $message"
        }
    }
    set refused
} -result {reference startup bias first second trec compensation mim}

test sizes-2.7 {a transistor of the block just below the minimum length is refused} -body {
    read_error short_mirror.tcl trec.mirror.l 0.499
} -match glob -result "*short_mirror.tcl: key trec.mirror.l = 0.499 um is below the kit's minimum length of 0.5 um"

test sizes-2.8 {a transistor of the block just below the minimum width is refused} -body {
    read_error narrow_pullup.tcl startup.pullup.w 0.419
} -match glob -result "*narrow_pullup.tcl: key startup.pullup.w = 0.419 um is below the kit's minimum width of 0.42 um"

test sizes-2.9 {a fractional count of capacitor units is refused} -body {
    read_error half_unit.tcl compensation.c_cb_units 4.5
} -match glob -result "*half_unit.tcl: key compensation.c_cb_units is not a whole number*"

test sizes-2.10 {a resistor of no length is refused} -body {
    read_error no_length.tcl second.qfg_length 0
} -match glob -result "*no_length.tcl: key second.qfg_length = 0 must be positive"

test sizes-2.11 {a garbled device size is refused} -body {
    read_error garbled_device.tcl first.input.w 8um
} -match glob -result "*garbled_device.tcl: key first.input.w is not a number: '8um'"

test sizes-3.1 {an exact multiple gives that many fingers} -body {
    ldosizer::sizes::fingers {pass {width 3000 finger_width 20}}
} -result 150

test sizes-3.2 {a width just above a multiple rounds up} -body {
    ldosizer::sizes::fingers {pass {width 3000.01 finger_width 20}}
} -result 151

test sizes-3.3 {a width just below a multiple rounds up to it} -body {
    ldosizer::sizes::fingers {pass {width 2999.99 finger_width 20}}
} -result 150

test sizes-3.4 {a multiple that is inexact in binary stays whole} -body {
    ldosizer::sizes::fingers {pass {width 0.3 finger_width 0.1}}
} -result 3

cleanupTests
