namespace eval ldosizer::gmid {
    namespace export build load table lookup lookup_current forget

    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable folder [file join $root build gmid]
    variable decks [file join $root gmid]

    variable devices {
        nfet sky130_fd_pr__nfet_g5v0d10v5
        pfet sky130_fd_pr__pfet_g5v0d10v5
    }
    variable lengths {0.5 0.6 0.8 1 2 4}
    variable columns {vgs id_w gm_id gm_gds ft cgg_w vdsat}
    variable units {vgs V id_w A/um gm_id S/A gm_gds {} ft Hz cgg_w F/um vdsat V}

    # VGS of every table, in V, and the share of the gm/ID peak that is served
    variable sweep_start 0.0
    variable sweep_stop 3.0
    variable sweep_step 0.01
    variable ceiling 0.95

    variable cache {}
}

proc ldosizer::gmid::fail {message} {
    return -code error -errorcode {LDOSIZER GMID} $message
}

proc ldosizer::gmid::forget {} {
    variable cache
    set cache {}
}

proc ldosizer::gmid::device_check {device} {
    variable devices
    if {![dict exists $devices $device]} {
        fail "unknown device '$device'; the tables hold [join [dict keys $devices] { and }]"
    }
}

proc ldosizer::gmid::path {device length} {
    variable folder
    device_check $device
    return [file join $folder ${device}_[format %g $length].tsv]
}

# Rows run from VGS = 0 upward. The kept branch is the run over which gm/ID
# falls without a break up to the last row, and its first row is the peak.
# Below it the kit's models can show other maxima at picoamperes per um (the
# nfet at L = 4 um has 25.7 S/A at VGS = 0.23 V), which the branch leaves out.
# The ID/W lookup likewise keeps the run over which ID/W rises to the last
# row, since drain leakage can fall as the gate first turns on.
proc ldosizer::gmid::load {path} {
    variable columns
    variable sweep_start
    variable sweep_stop
    variable sweep_step
    variable ceiling

    if {![file readable $path]} {
        fail "$path: cannot read the table"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set header {}
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string match "#*" $line]} {
            continue
        }
        set fields [split $line \t]
        if {$header eq ""} {
            set header $fields
            foreach column $columns {
                if {$column ni $header} {
                    fail "$path: missing column $column"
                }
            }
            continue
        }
        if {[llength $fields] != [llength $header]} {
            fail "$path: line $number is garbled, [llength $fields] fields for [llength $header] columns"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                fail "$path: line $number is garbled, '$field' is not a number"
            }
        }
        set row {}
        foreach column $columns {
            lappend row [lindex $fields [lsearch -exact $header $column]]
        }
        lappend rows $row
    }
    if {$header eq ""} {
        fail "$path: no header line"
    }

    set expected [expr {int(round(($sweep_stop - $sweep_start) / $sweep_step)) + 1}]
    if {[llength $rows] == 0} {
        fail "$path: no rows"
    }
    if {[llength $rows] != $expected} {
        fail "$path: [llength $rows] rows, the sweep of VGS from $sweep_start to $sweep_stop V in steps of $sweep_step V has $expected"
    }
    set index 0
    foreach row $rows {
        set vgs [lindex $row 0]
        set planned [expr {$sweep_start + $index * $sweep_step}]
        if {abs($vgs - $planned) > 1e-6} {
            fail "$path: row [expr {$index + 1}] has VGS $vgs V where the sweep has $planned V"
        }
        incr index
    }

    set first_rising [expr {[llength $rows] - 1}]
    while {$first_rising > 0 && [lindex $rows $first_rising-1 1] < [lindex $rows $first_rising 1]} {
        incr first_rising -1
    }

    set peak_index [expr {[llength $rows] - 1}]
    while {$peak_index > 0 && [lindex $rows $peak_index-1 2] > [lindex $rows $peak_index 2]} {
        incr peak_index -1
    }
    set peak [lindex $rows $peak_index 2]
    set limit [expr {$ceiling * $peak}]
    if {[lindex $rows end 2] > $limit} {
        fail "$path: gm/ID does not fall below [format %.4g $limit] S/A after its peak at VGS [lindex $rows $peak_index 0] V"
    }
    foreach row [lrange $rows $peak_index end] {
        foreach column [lrange $columns 1 end] value [lrange $row 1 end] {
            if {$value <= 0} {
                fail "$path: $column is not positive at VGS [lindex $row 0] V"
            }
        }
    }
    if {$first_rising > $peak_index} {
        fail "$path: ID/W does not rise at VGS [lindex $rows $first_rising 0] V, above the gm/ID peak"
    }

    return [dict create path $path rows $rows peak $peak \
        peak_vgs [lindex $rows $peak_index 0] branch [lrange $rows $peak_index end] \
        rising [lrange $rows $first_rising end]]
}

proc ldosizer::gmid::table {device length} {
    variable cache
    set path [path $device $length]
    if {![dict exists $cache $path]} {
        if {![file exists $path]} {
            fail "$path is missing; 'make gmid' builds it"
        }
        dict set cache $path [load $path]
    }
    return [dict get $cache $path]
}

proc ldosizer::gmid::blend {lower upper fraction} {
    variable columns
    set result {}
    foreach column $columns low $lower high $upper {
        dict set result $column [expr {$low + ($high - $low) * $fraction}]
    }
    return $result
}

proc ldosizer::gmid::number_check {what value} {
    if {![string is double -strict $value] || $value <= 0} {
        fail "$what must be a positive number, not '$value'"
    }
}

proc ldosizer::gmid::at_gm_id {data gm_id} {
    variable ceiling
    set path [dict get $data path]
    set peak [dict get $data peak]
    set limit [expr {$ceiling * $peak}]
    set branch [dict get $data branch]
    set least [lindex $branch end 2]
    if {$gm_id > $limit} {
        fail [format "%s: gm/ID %.4g S/A is above %g%% of the peak of %.4g S/A at VGS %.3g V (%.4g S/A); a device this far into weak inversion is sized by ID/W" \
            $path $gm_id [expr {$ceiling * 100}] $peak [dict get $data peak_vgs] $limit]
    }
    if {$gm_id < $least} {
        fail [format "%s: gm/ID %.4g S/A is outside the table, whose least is %.4g S/A at VGS %.3g V; the peak is %.4g S/A" \
            $path $gm_id $least [lindex $branch end 0] $peak]
    }
    for {set index 1} {$index < [llength $branch]} {incr index} {
        set upper [lindex $branch $index]
        if {[lindex $upper 2] <= $gm_id} {
            set lower [lindex $branch $index-1]
            set fraction [expr {([lindex $lower 2] - $gm_id) / ([lindex $lower 2] - [lindex $upper 2])}]
            set result [blend $lower $upper $fraction]
            dict set result gm_id $gm_id
            return $result
        }
    }
}

# ID/W spans many decades in weak inversion, where it is exponential in VGS,
# so the interpolation is linear in its logarithm.
proc ldosizer::gmid::at_id_w {data id_w} {
    set path [dict get $data path]
    set rows [dict get $data rising]
    set least [lindex $rows 0 1]
    set most [lindex $rows end 1]
    if {$id_w < $least || $id_w > $most} {
        fail [format "%s: ID/W %.4g A/um is outside the table, which spans %.4g to %.4g A/um" \
            $path $id_w $least $most]
    }
    for {set index 1} {$index < [llength $rows]} {incr index} {
        set upper [lindex $rows $index]
        if {[lindex $upper 1] >= $id_w} {
            set lower [lindex $rows $index-1]
            set fraction [expr {log($id_w / [lindex $lower 1]) / log([lindex $upper 1] / [lindex $lower 1])}]
            set result [blend $lower $upper $fraction]
            dict set result id_w $id_w
            return $result
        }
    }
}

# Between tabulated lengths each column is interpolated linearly in L from
# the rows of the two neighbouring tables at the same request.
proc ldosizer::gmid::across_lengths {device length finder value} {
    variable lengths
    device_check $device
    if {![string is double -strict $length]} {
        fail "the length must be a number in um, not '$length'"
    }
    set shortest [lindex $lengths 0]
    set longest [lindex $lengths end]
    if {$length < $shortest - 1e-9 || $length > $longest + 1e-9} {
        fail "L = $length um is outside the $device tables, which run from $shortest to $longest um"
    }
    foreach tabulated $lengths {
        if {abs($length - $tabulated) < 1e-9} {
            return [$finder [table $device $tabulated] $value]
        }
    }
    foreach shorter [lrange $lengths 0 end-1] longer [lrange $lengths 1 end] {
        if {$length > $shorter && $length < $longer} {
            set lower [$finder [table $device $shorter] $value]
            set upper [$finder [table $device $longer] $value]
            set fraction [expr {($length - $shorter) / double($longer - $shorter)}]
            return [blend [dict values $lower] [dict values $upper] $fraction]
        }
    }
}

proc ldosizer::gmid::lookup {device length gm_id} {
    number_check gm/ID $gm_id
    return [across_lengths $device $length [namespace current]::at_gm_id $gm_id]
}

proc ldosizer::gmid::lookup_current {device length id_w} {
    number_check ID/W $id_w
    return [across_lengths $device $length [namespace current]::at_id_w $id_w]
}

# Runs the device's deck at one length in its own folder and writes the table
# only once it reads back whole, so a failed run leaves no table behind.
proc ldosizer::gmid::build {device length output} {
    variable columns
    variable decks
    device_check $device
    set deck [file join $decks $device.sp]
    set folder [file join [file dirname $output] run [file rootname [file tail $output]]]
    if {[catch {ldosizer::ngspice::run $deck $folder -params [list length $length]} message]} {
        fail "$output: $message"
    }

    set sweep [file join $folder sweep.dat]
    if {![file readable $sweep]} {
        fail "$output: the run wrote no $sweep"
    }
    set channel [open $sweep r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne [list v-sweep {*}$columns]} {
        fail "$output: $sweep has the columns '$header', not v-sweep $columns"
    }

    set partial $output.part
    file mkdir [file dirname $output]
    set channel [open $partial w]
    puts $channel "# generated by bin/ldo-sizer table from gmid/$device.sp, L = [format %g $length] um, tt, 27 C"
    puts $channel [join $columns \t]
    foreach line [lrange $lines 1 end] {
        puts $channel [join [lrange [regexp -all -inline {\S+} $line] 1 end] \t]
    }
    close $channel

    if {[catch {load $partial} message]} {
        file delete $partial
        fail "$output: [string map [list "$partial: " ""] $message]"
    }
    file rename -force $partial $output
    return $output
}
