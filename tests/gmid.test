package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require ldosizer
source [file join $root tests files.tcl]

set work [file join $root build tests gmid]
file mkdir $work
set tables $ldosizer::gmid::folder
set real [file join $tables nfet_0.5.tsv]

proc within {value expected share} {
    expr {abs($value - $expected) <= $share * abs($expected)}
}

proc between {value one other} {
    expr {$one != $other && $value > min($one, $other) && $value < max($one, $other)}
}

# the comment line, the header and the rows of the real nfet table at 0.5 um
proc real_lines {} {
    split [string trimright [slurp $::real] \n] \n
}

proc load_error {name lines} {
    set path [spill [file join $::work $name] [join $lines \n]\n]
    if {[catch {ldosizer::gmid::load $path} message]} {
        return $message
    }
    return accepted
}

proc scaled_table {path factor} {
    set lines [real_lines]
    set output [lrange $lines 0 1]
    foreach line [lrange $lines 2 end] {
        set fields [split $line \t]
        lset fields 1 [expr {[lindex $fields 1] * $factor}]
        lappend output [join $fields \t]
    }
    spill $path [join $output \n]\n
}

# Points the package at a folder of nfet tables at 0.6 and 0.8 um, each the
# real 0.5 um table with ID/W scaled by the given factor.
proc synthetic_tables {name shorter longer} {
    set folder [file join $::work $name]
    file delete -force $folder
    file mkdir $folder
    scaled_table [file join $folder nfet_0.6.tsv] $shorter
    scaled_table [file join $folder nfet_0.8.tsv] $longer
    set ldosizer::gmid::folder $folder
    ldosizer::gmid::forget
}

proc restore_tables {} {
    set ldosizer::gmid::folder $::tables
    ldosizer::gmid::forget
}

proc table_row {device length vgs} {
    foreach row [dict get [ldosizer::gmid::table $device $length] rows] {
        if {abs([lindex $row 0] - $vgs) < 1e-6} {
            return $row
        }
    }
    error "no row at VGS $vgs V"
}

proc sizer {args} {
    set status [catch {exec tclsh [file join $::root bin ldo-sizer] {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
    }
    return [list $code $output]
}

test gmid-1.1 {nfet at 15 S/A gives the expected bias and current} -body {
    set row [ldosizer::gmid::lookup nfet 0.5 15]
    list [expr {abs([dict get $row vgs] - 0.86) <= 0.02}] [within [dict get $row id_w] 1.6e-6 0.1]
} -result {1 1}

test gmid-2.1 {a request above the peak names the table, the peak and the request} -body {
    ldosizer::gmid::lookup nfet 0.5 18.3
} -returnCodes error -match glob -result "$real: gm/ID 18.3 S/A is above 95% of the peak of 18.17 S/A at VGS 0.46 V*"

test gmid-3.1 {a request on the plateau is refused} -body {
    ldosizer::gmid::lookup nfet 0.5 18.5
} -returnCodes error -match glob -result "$real: gm/ID 18.5 S/A is above 95% of the peak*"

test gmid-3.2 {the ID/W lookup serves the plateau} -body {
    set table [ldosizer::gmid::table nfet 0.5]
    set row [ldosizer::gmid::lookup_current nfet 0.5 1e-9]
    list [expr {[dict get $row vgs] < [dict get $table peak_vgs]}] \
        [within [dict get $row gm_id] [dict get $table peak] 0.01]
} -result {1 1}

# The kit's plateau at L = 0.5 um lies near 18.1 S/A, just below the 18.5
# S/A of the architecture's estimate, so a value on it is tested as well.
test gmid-3.3 {a request on the measured plateau is refused} -body {
    set row [table_row nfet 0.5 0.3]
    ldosizer::gmid::lookup nfet 0.5 [lindex $row 2]
} -returnCodes error -match glob -result "$real: gm/ID 18.* S/A is above 95% of the peak*"

test gmid-4.1 {the bound is 95% of the peak} -body {
    set peak [dict get [ldosizer::gmid::table nfet 0.5] peak]
    list [catch {ldosizer::gmid::lookup nfet 0.5 [expr {0.95 * $peak * 1.001}]}] \
        [catch {ldosizer::gmid::lookup nfet 0.5 [expr {0.95 * $peak * 0.999}]}]
} -result {1 0}

test gmid-5.1 {a request below the least gm/ID is outside the table} -body {
    ldosizer::gmid::lookup nfet 0.5 0.1
} -returnCodes error -match glob -result "$real: gm/ID 0.1 S/A is outside the table*"

test gmid-5.2 {a length below the tables is refused} -body {
    ldosizer::gmid::lookup nfet 0.45 10
} -returnCodes error -result {L = 0.45 um is outside the nfet tables, which run from 0.5 to 4 um}

test gmid-5.3 {a length above the tables is refused} -body {
    ldosizer::gmid::lookup nfet 4.5 10
} -returnCodes error -result {L = 4.5 um is outside the nfet tables, which run from 0.5 to 4 um}

test gmid-5.4 {a non-numeric gm/ID is refused} -body {
    ldosizer::gmid::lookup nfet 0.5 fifteen
} -returnCodes error -result {gm/ID must be a positive number, not 'fifteen'}

test gmid-5.5 {a negative gm/ID is refused} -body {
    ldosizer::gmid::lookup nfet 0.5 -15
} -returnCodes error -result {gm/ID must be a positive number, not '-15'}

test gmid-5.6 {an unknown device is refused} -body {
    ldosizer::gmid::lookup nokit 0.5 15
} -returnCodes error -match glob -result "unknown device 'nokit'*"

test gmid-5.7 {an ID/W above the table is refused} -body {
    ldosizer::gmid::lookup_current nfet 0.5 1e-3
} -returnCodes error -match glob -result "$real: ID/W 0.001 A/um is outside the table*"

test gmid-6.1 {between lengths ID/W is the blend with the larger table longer} -setup {
    synthetic_tables rising 1 2
} -body {
    set single [dict get [ldosizer::gmid::lookup nfet 0.6 15] id_w]
    set blended [dict get [ldosizer::gmid::lookup nfet 0.7 15] id_w]
    within $blended [expr {1.5 * $single}] 1e-6
} -cleanup {
    restore_tables
} -result 1

test gmid-6.2 {between lengths ID/W is the blend with the larger table shorter} -setup {
    synthetic_tables falling 2 1
} -body {
    set single [dict get [ldosizer::gmid::lookup nfet 0.8 15] id_w]
    set blended [dict get [ldosizer::gmid::lookup nfet 0.7 15] id_w]
    within $blended [expr {1.5 * $single}] 1e-6
} -cleanup {
    restore_tables
} -result 1

test gmid-6.3 {between real lengths ID/W and gm/gds lie between their neighbours} -body {
    set shorter [ldosizer::gmid::lookup nfet 0.6 10]
    set middle [ldosizer::gmid::lookup nfet 0.7 10]
    set longer [ldosizer::gmid::lookup nfet 0.8 10]
    lmap column {id_w gm_gds} {
        between [dict get $middle $column] [dict get $shorter $column] [dict get $longer $column]
    }
} -result {1 1}

test gmid-7.1 {a copy of the real table loads} -body {
    load_error copy.tsv [real_lines]
} -result accepted

test gmid-7.2 {a garbled row names its file} -body {
    set lines [real_lines]
    set fields [split [lindex $lines 40] \t]
    lset fields 3 abc
    load_error garbled.tsv [lreplace $lines 40 40 [join $fields \t]]
} -match glob -result "[file join $work garbled.tsv]: line 41 is garbled, 'abc' is not a number"

test gmid-7.3 {a row with a missing field names its file} -body {
    set lines [real_lines]
    set fields [lrange [split [lindex $lines 40] \t] 0 end-1]
    load_error short_row.tsv [lreplace $lines 40 40 [join $fields \t]]
} -match glob -result "[file join $work short_row.tsv]: line 41 is garbled, 6 fields for 7 columns"

test gmid-7.4 {a missing column names its file} -body {
    set lines [lrange [real_lines] 1 end]
    set column [lsearch -exact [split [lindex $lines 0] \t] ft]
    load_error no_ft.tsv [lmap line $lines {join [lreplace [split $line \t] $column $column] \t}]
} -match glob -result "[file join $work no_ft.tsv]: missing column ft"

test gmid-7.5 {a header with no rows names its file} -body {
    load_error no_rows.tsv [lrange [real_lines] 0 1]
} -match glob -result "[file join $work no_rows.tsv]: no rows"

test gmid-7.6 {a short table names its file} -body {
    load_error hundred_rows.tsv [lrange [real_lines] 0 101]
} -match glob -result "[file join $work hundred_rows.tsv]: 100 rows, *"

test gmid-7.7 {a table with no header names its file} -body {
    load_error no_header.tsv [lrange [real_lines] 2 end]
} -match glob -result "[file join $work no_header.tsv]: *"

test gmid-7.8 {a negative vdsat on the kept branch names its file} -body {
    set lines [real_lines]
    set fields [split [lindex $lines 200] \t]
    lset fields 6 [expr {-[lindex $fields 6]}]
    load_error negative_vdsat.tsv [lreplace $lines 200 200 [join $fields \t]]
} -match glob -result "[file join $work negative_vdsat.tsv]: vdsat is not positive at VGS *"

test gmid-8.1 {a missing table names its path and the make target} -setup {
    set folder [file join $work empty]
    file delete -force $folder
    file mkdir $folder
    set ldosizer::gmid::folder $folder
    ldosizer::gmid::forget
} -body {
    ldosizer::gmid::table nfet 0.5
} -cleanup {
    restore_tables
} -returnCodes error -match glob -result "*[file join $work empty nfet_0.5.tsv]*'make gmid'*"

foreach device {nfet pfet} number {1 2} {
    test gmid-9.$number "the $device table agrees with a second simulation at 0.86 V" -body {
        set deck [file join $root tests cases gmid_point_$device.sp]
        set figures [ldosizer::ngspice::run $deck [file join $work point_$device] -figures {id_w gm_id}]
        lassign [table_row $device 0.5 0.86] vgs id_w gm_id
        list [within [lindex [dict get $figures id_w] 0] $id_w 0.01] \
            [within [lindex [dict get $figures gm_id] 0] $gm_id 0.01]
    } -result {1 1}
}

test gmid-10.1 {the command prints the bias for a gm/ID} -body {
    lassign [sizer gmid nfet 0.5 15] code output
    list $code [regexp -line {^vgs +\S+ V$} $output]
} -result {0 1}

test gmid-10.2 {the command refuses an unknown device and names it} -body {
    lassign [sizer gmid nokit 0.5 15] code output
    list [expr {$code != 0}] [string match "*nokit*" $output]
} -result {1 1}

test gmid-10.3 {the command serves an ID/W on the plateau} -body {
    lindex [sizer gmid nfet 0.5 --id-w 1e-9] 0
} -result 0

test gmid-11.1 {the table builder refuses an unknown device and writes nothing} -body {
    set output [file join $work nokit_0.5.tsv]
    file delete $output
    lassign [sizer table nokit 0.5 $output] code
    list [expr {$code != 0}] [file exists $output]
} -result {1 0}

# Copies of the nfet deck with one fault each stand in for the real one.
proc faulty_deck {name from to} {
    set folder [file join $::work decks_$name]
    file delete -force $folder
    file mkdir $folder
    set text [slurp [file join $::root gmid nfet.sp]]
    if {[string first $from $text] < 0} {
        error "the nfet deck has no '$from'"
    }
    spill [file join $folder nfet.sp] [string map [list $from $to] $text]
    set ldosizer::gmid::decks $folder
}

test gmid-11.2 {a failed ngspice run names the table and leaves none} -setup {
    faulty_deck unknown_model "sky130_fd_pr__nfet_g5v0d10v5 w=10" "nokit_nfet w=10"
} -body {
    set output [file join $work unknown_model nfet_0.5.tsv]
    list [catch {ldosizer::gmid::build nfet 0.5 $output} message] \
        [string match "$output: *" $message] [file exists $output] [file exists $output.part]
} -cleanup {
    set ldosizer::gmid::decks [file join $root gmid]
} -result {1 1 0 0}

test gmid-11.3 {a short sweep names the table and leaves none} -setup {
    faulty_deck short_sweep "dc vgate 0 3.0 0.01" "dc vgate 0 1.0 0.01"
} -body {
    set output [file join $work short_sweep nfet_0.5.tsv]
    list [catch {ldosizer::gmid::build nfet 0.5 $output} message] \
        [string match "$output: 101 rows, *" $message] [file exists $output] [file exists $output.part]
} -cleanup {
    set ldosizer::gmid::decks [file join $root gmid]
} -result {1 1 0 0}

cleanupTests
