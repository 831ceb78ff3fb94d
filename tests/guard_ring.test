package require tcltest 2
namespace import ::tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]

if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
    set python $::env(PYTHON_EXE)
} else {
    set python python3
}
set check [file join $root layout guard_ring.py]
set cases [file join $root build tests guard_ring]

file delete -force $cases
catch {exec $python [file join $root tests cases guard_ring_cases.py] $cases 2>@1} generated

proc check_guard_ring {name} {
    global python check cases
    set path [file join $cases $name]
    set status [catch {exec $python $check $path 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error "guard_ring.py did not run: $output"
        }
        set status [lindex $code 2]
    }
    list $status [string match *$path* $output] $output
}

proc outcome {result word} {
    lassign $result status named output
    list $status $named [string match *$word* $output]
}

test guard_ring-0.1 {the generator draws the case layouts} -body {
    concat $generated [lsort [glob -nocomplain -tails -directory $cases *.gds]]
} -result {garbled.gds no_pass_device.gds ring_gap.gds ring_missing.gds ring_other_net.gds ring_tied.gds truncated.gds}

test guard_ring-1.1 {a ring tied to vin passes with one line} -body {
    set result [check_guard_ring ring_tied.gds]
    list {*}[outcome $result passed] [llength [split [lindex $result 2] \n]]
} -result {0 1 1 1}

test guard_ring-1.2 {the passing line counts the gates and the ring} -body {
    string match "*2 pass device gate(s)*1 continuous n-tap ring(s) tied to vin" \
        [lindex [check_guard_ring ring_tied.gds] 2]
} -result 1

test guard_ring-2.1 {no ring fails} -body {
    outcome [check_guard_ring ring_missing.gds] "no n-tap"
} -result {1 1 1}

test guard_ring-2.2 {a ring with one gap fails} -body {
    outcome [check_guard_ring ring_gap.gds] "not a closed ring"
} -result {1 1 1}

test guard_ring-2.3 {a ring on another net fails and names that net} -body {
    outcome [check_guard_ring ring_other_net.gds] "on net vbias, not tied to vin"
} -result {1 1 1}

test guard_ring-2.4 {a layout without pass device diffusion fails} -body {
    outcome [check_guard_ring no_pass_device.gds] "no pass device"
} -result {1 1 1}

test guard_ring-3.1 {a missing file fails and names the file} -body {
    outcome [check_guard_ring absent.gds] "not found"
} -result {1 1 1}

test guard_ring-3.2 {a file that is not GDS fails} -body {
    outcome [check_guard_ring garbled.gds] "not a GDS file"
} -result {1 1 1}

test guard_ring-3.3 {a cut GDS stream fails} -body {
    outcome [check_guard_ring truncated.gds] "unreadable GDS"
} -result {1 1 1}

::tcltest::cleanupTests
