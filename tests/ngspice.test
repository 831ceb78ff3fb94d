package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require ldosizer
source [file join $root tests files.tcl]

set work [file join $root build tests ngspice]
file mkdir $work
set cases [file join $root tests cases]
set kit [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]

proc keyword {line} {
    string tolower [lindex [regexp -all -inline {\S+} $line] 0]
}

set deck [spill [file join $work prepare.sp] {prepare case
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include prepare_cell.spice
.param length=0.5
.temp 27
v1 a 0 1
r1 a 0 1k
.end
}]

set untempered [spill [file join $work untempered.sp] {prepare case with no .temp
v1 a 0 1
r1 a 0 1k
.end
}]

proc prepared {args} {
    split [ldosizer::ngspice::prepare $::deck {*}$args] \n
}

test ngspice-1.1 {a kit section gives params and includes of files that exist} -body {
    set lines [ldosizer::ngspice::library_section $kit tt]
    set faults {}
    foreach line $lines {
        set file [lindex [regexp -all -inline {\S+} $line] 1]
        switch -- [keyword $line] {
            .param {}
            .include {
                if {[file pathtype $file] ne "absolute" || ![file exists $file]} {
                    lappend faults $line
                }
            }
            default {
                lappend faults $line
            }
        }
    }
    list [expr {[llength $lines] > 0}] $faults
} -result {1 {}}

test ngspice-1.2 {a missing section names the library file} -body {
    ldosizer::ngspice::library_section $kit nokit
} -returnCodes error -result "$kit has no section nokit"

test ngspice-2.1 {a corner replaces the .lib line with its section} -body {
    set lines [prepared -corner ss]
    set section [ldosizer::ngspice::library_section $kit ss]
    list [expr {[lrange $lines 1 [llength $section]] eq $section}] \
        [lsearch -exact [lmap line $lines {keyword $line}] .lib]
} -result {1 -1}

test ngspice-2.2 {a temperature replaces the .temp line} -body {
    lsearch -all -inline -regexp [prepared -temp 125] {^\.temp}
} -result {{.temp 125}}

test ngspice-2.3 {a parameter replaces its .param line} -body {
    lsearch -all -inline -regexp [prepared -params {length 0.6}] {^\.param length}
} -result {{.param length=0.6}}

test ngspice-2.4 {a parameter the deck lacks names the deck and the parameter} -body {
    prepared -params {width 1}
} -returnCodes error -result "$deck: no line of the form .param width=VALUE"

test ngspice-2.5 {a temperature for a deck with no .temp is refused} -body {
    ldosizer::ngspice::prepare $untempered -temp 125
} -returnCodes error -result "$untempered: no .temp line to set 125 C on"

test ngspice-2.6 {a relative include becomes absolute from the current folder} -body {
    lsearch -all -inline -regexp [prepared] {^\.include .*prepare_cell}
} -result [list ".include [file join [pwd] prepare_cell.spice]"]

test ngspice-3.1 {the divider prints half of its supply} -body {
    set figures [ldosizer::ngspice::run [file join $cases ngspice_divider.sp] [file join $work divider] -figures half]
    expr {abs([lindex [dict get $figures half] 0] - 0.5) < 1e-9}
} -result 1

test ngspice-3.2 {a figure that was not printed names the deck and the figure} -body {
    ldosizer::ngspice::run [file join $cases ngspice_divider.sp] [file join $work unprinted] -figures quarter
} -returnCodes error -match glob -result "[file join $cases ngspice_divider.sp]: figure quarter was not printed*"

test ngspice-3.3 {a failed measure fails the run} -body {
    ldosizer::ngspice::run [file join $cases ngspice_measure.sp] [file join $work measure]
} -returnCodes error -match glob -result "[file join $cases ngspice_measure.sp]: ngspice reported*"

test ngspice-3.4 {a missing subcircuit fails the run and quotes the error} -body {
    ldosizer::ngspice::run [file join $cases ngspice_subcircuit.sp] [file join $work subcircuit]
} -returnCodes error -match glob -result "[file join $cases ngspice_subcircuit.sp]: ngspice *Error*nothere*"

test ngspice-3.5 {an undefined vector fails the run} -body {
    ldosizer::ngspice::run [file join $cases ngspice_undefined.sp] [file join $work undefined]
} -returnCodes error -match glob -result "[file join $cases ngspice_undefined.sp]: ngspice reported*"

test ngspice-3.6 {a printed value that is no number names the figure} -body {
    ldosizer::ngspice::run [file join $cases ngspice_garbled.sp] [file join $work garbled]
} -returnCodes error -result "[file join $cases ngspice_garbled.sp]: figure bad does not parse as a number: 'abc'"

test ngspice-3.9 {a printed value with an unmatched quote names the figure} -body {
    set quoted [spill [file join $work quoted.sp] {resistor divider that prints an unmatched quote
v1 a 0 1
r1 a 0 1k
.control
op
echo bad = '"'abc
.endc
.end
}]
    ldosizer::ngspice::run $quoted [file join $work quoted]
} -returnCodes error -result "[file join $work quoted.sp]: figure bad does not parse as a number: '\"abc'"

test ngspice-3.7 {a deck that does not exist is refused} -body {
    ldosizer::ngspice::run [file join $cases ngspice_absent.sp] [file join $work absent]
} -returnCodes error -result "[file join $cases ngspice_absent.sp]: cannot read the deck"

test ngspice-3.8 {the run folder holds the log and a one-thread .spiceinit in signoff's mode} -body {
    set folder [file join $work divider_files]
    ldosizer::ngspice::run [file join $cases ngspice_divider.sp] $folder
    list [file exists [file join $folder run.log]] [split [string trim [slurp [file join $folder .spiceinit]]] \n]
} -result {1 {{set num_threads=1} {set ngbehavior=hsa} {set ng_nomodcheck}}}

test ngspice-4.1 {a deck with a syntax error fails the run} -body {
    ldosizer::ngspice::run [file join $cases ngspice_syntax.sp] [file join $work syntax]
} -returnCodes error -match glob -result "[file join $cases ngspice_syntax.sp]: ngspice*"

test ngspice-4.2 {a deck that names the kit section nokit fails and names the section} -body {
    ldosizer::ngspice::run [file join $cases ngspice_nokit.sp] [file join $work nokit]
} -returnCodes error -match glob -result "[file join $cases ngspice_nokit.sp]: *has no section nokit"

test ngspice-4.3 {a corner of nokit is refused the same way} -body {
    ldosizer::ngspice::run [file join $cases ngspice_operating_point.sp] [file join $work nokit_corner] -corner nokit
} -returnCodes error -match glob -result "*has no section nokit"

# The deck's own .lib is what plain ngspice reads, so one run through the
# library and one through the runner's includes must give one operating point.
test ngspice-4.4 {one device has the same operating point through .lib and through the includes} -body {
    set deck [file join $cases ngspice_operating_point.sp]
    set folder [file join $work through_lib]
    file delete -force $folder
    file mkdir $folder
    file copy -force $deck [file join $folder deck.sp]
    spill [file join $folder .spiceinit] "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
    set here [pwd]
    cd $folder
    catch {exec ngspice -b deck.sp >& lib.log}
    cd $here
    set through_lib {}
    foreach line [split [slurp [file join $folder lib.log]] \n] {
        if {[regexp {^(id_ua|gm_us|vth_v)\s*=\s*(\S+)} $line -> name value]} {
            dict set through_lib $name $value
        }
    }
    set through_includes [ldosizer::ngspice::run $deck [file join $work through_includes] -figures {id_ua gm_us vth_v}]
    set differences {}
    foreach name {id_ua gm_us vth_v} {
        set a [dict get $through_lib $name]
        set b [lindex [dict get $through_includes $name] 0]
        lappend differences [expr {abs($a - $b) <= 1e-6 * abs($a)}]
    }
    set differences
} -result {1 1 1}

test ngspice-5.1 {a run's deck asks for KLU, and ngspice uses it} -body {
    set folder [file join $work solver]
    ldosizer::ngspice::run [file join $cases ngspice_divider.sp] $folder
    list [lindex [split [slurp [file join $folder ngspice_divider.sp]] \n] 1] \
        [regexp {Using KLU} [slurp [file join $folder run.log]]]
} -result {{.options klu} 1}

test ngspice-5.2 {a deck that asks for Sparse keeps it after the KLU line} -body {
    if {![regsub {\n\.end\s*$} [slurp [file join $cases ngspice_divider.sp]] "\n.options sparse\n.end\n" text]} {
        error "the divider case has no .end line"
    }
    set deck [spill [file join $work sparse.sp] $text]
    set folder [file join $work sparse]
    ldosizer::ngspice::run $deck $folder
    set log [slurp [file join $folder run.log]]
    list [regexp {Using SPARSE} $log] [regexp {Using KLU} $log]
} -result {1 0}

proc pole_deck {name options} {
    spill [file join $::work $name.sp] "one pole of an rc
v1 a 0 dc 0 ac 1
r1 a b 1k
c1 b 0 1n
$options
.control
pz a 0 b 0 vol pol
let pole_hz = abs(real(pole(1))) / (2 * pi)
print pole_hz
.endc
.end
"
}

test ngspice-5.3 {a pole-zero analysis runs in a deck that asks for Sparse} -body {
    set figures [ldosizer::ngspice::run [pole_deck poles {.options sparse}] [file join $work poles] -figures pole_hz]
    expr {abs([lindex [dict get $figures pole_hz] 0] / 159154.9 - 1) < 1e-3}
} -result 1

test ngspice-5.4 {a pole-zero analysis under KLU fails the run} -body {
    ldosizer::ngspice::run [pole_deck poles_klu {}] [file join $work poles_klu] -figures pole_hz
} -returnCodes error -match glob -result {*poles_klu.sp: ngspice*}

cleanupTests
