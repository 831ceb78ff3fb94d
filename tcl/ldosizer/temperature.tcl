namespace eval ldosizer::temperature {
    namespace export section corner_name factor limits judged beyond runs bench_copy prepare_run \
        pool execute worst shown pick_sentence line document

    variable processes {tt ss ff sf fs}
    variable temperatures {-40 125}
    variable supplies {2.0 3.0}

    # resistor and capacitor corners, by signoff's name, with the kit's
    # section of each, which size.tcl's corners also use
    variable corners {typical tt low ll high hh}

    # Each bench's figures map to the row of the limits file that judges
    # them, and the picks name the figures whose worst run is reported. A
    # bench may print any name of its unmeasured list as unmeasured, a
    # figure that is not read here included.
    variable benches {
        dc {
            deck benches/dc.sp
            figures {iq_ua iq vout_full_load_v vout_dropout vout_min_v vout_low vout_max_v vout_high}
            unmeasured {iq_ua gate_headroom_v vout_min_v vout_max_v vout_full_load_v load_reg_mv_per_ma line_reg_mv_per_v}
            picks {iq_ua greatest vout_full_load_v least}
            document doc/temperature.md
        }
    }

    variable limits_file signoff/ldo.limits.toml

    # the runs of the pool, while it runs
    variable pool
    variable finished 0
}

proc ldosizer::temperature::fail {message} {
    return -code error -errorcode {LDOSIZER TEMPERATURE} $message
}

proc ldosizer::temperature::section {corner} {
    variable corners
    if {[dict exists $corners $corner]} {
        return [dict get $corners $corner]
    }
    if {$corner in [dict values $corners]} {
        return $corner
    }
    fail "$corner is no resistor corner; name one of [join [dict keys $corners] {, }]"
}

proc ldosizer::temperature::corner_name {corner} {
    variable corners
    set section [section $corner]
    foreach {name kit} $corners {
        if {$kit eq $section} {
            return $name
        }
    }
}

# the res_xhigh_po body factor at a corner and temperature, against the value
# that ngspice simulates at every temperature
proc ldosizer::temperature::factor {corner temperature} {
    set section [section $corner]
    if {![string is double -strict $temperature]} {
        fail "the temperature $temperature is not a number"
    }
    if {![dict exists $ldosizer::size::corners $section]} {
        fail "the sizer has no sheet resistance for the $section section"
    }
    set sheet [dict get $ldosizer::size::corners $section]
    return [lindex [ldosizer::size::xhigh_factors $sheet $temperature] 0]
}

proc ldosizer::temperature::unquote {text} {
    set text [string trim $text]
    if {[regexp {^"(.*)"$} $text -> inner]} {
        return $inner
    }
    return $text
}

# The named [[spec]] rows of a limits file, each as a dict of its min or max,
# unit and the supplies it is judged at (empty for every supply). The file is
# read line by line, and a line that is no header, comment or key = value
# fails, as does a named row that is missing or has no limit.
proc ldosizer::temperature::limits {path names} {
    if {![file readable $path]} {
        fail "cannot read the limits file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set rows {}
    set row {}
    set inside 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[?([A-Za-z_.]+)\]\]?$} $line -> table]} {
            if {$inside} {
                lappend rows $row
            }
            set inside [expr {$table eq "spec"}]
            set row {}
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.+)$} $line -> key value]} {
            fail "$path:$number: a line this reader does not follow: $line"
        }
        if {$inside} {
            dict set row $key [string trim $value]
        }
    }
    if {$inside} {
        lappend rows $row
    }

    set result {}
    foreach name $names {
        set found ""
        foreach row $rows {
            if {[dict exists $row name] && [unquote [dict get $row name]] eq $name} {
                set found $row
            }
        }
        if {$found eq ""} {
            fail "$path has no \[\[spec\]\] row $name"
        }
        set limit {}
        foreach kind {min max} {
            if {[dict exists $found $kind]} {
                set value [dict get $found $kind]
                if {![string is double -strict $value]} {
                    fail "$path: row $name has a $kind that is no number: $value"
                }
                dict set limit kind $kind
                dict set limit value $value
            }
        }
        if {![dict exists $limit kind]} {
            fail "$path: row $name has no min or max"
        }
        dict set limit unit [expr {[dict exists $found unit] ? [unquote [dict get $found unit]] : ""}]
        dict set limit supplies {}
        if {[dict exists $found at]} {
            set at [dict get $found at]
            if {[regexp {vdd\s*=\s*\[([^\]]*)\]} $at -> listed]} {
                dict set limit supplies [lmap value [split $listed ,] {string trim $value}]
            } elseif {[regexp {vdd\s*=\s*([-+0-9.eE]+)} $at -> single]} {
                dict set limit supplies [list $single]
            }
            foreach value [dict get $limit supplies] {
                if {![string is double -strict $value]} {
                    fail "$path: row $name is judged at a vdd that is no number: $at"
                }
            }
        }
        dict set result $name $limit
    }
    return $result
}

proc ldosizer::temperature::judged {limit supply} {
    set supplies [dict get $limit supplies]
    if {[llength $supplies] == 0} {
        return 1
    }
    foreach value $supplies {
        if {abs($value - $supply) < 1e-9} {
            return 1
        }
    }
    return 0
}

# Whether a value is past its limit at that supply. An unmeasured value is
# not a number and is never beyond.
proc ldosizer::temperature::beyond {limit value supply} {
    if {![string is double -strict $value] || ![judged $limit $supply]} {
        return 0
    }
    if {[dict get $limit kind] eq "min"} {
        return [expr {$value < [dict get $limit value]}]
    }
    return [expr {$value > [dict get $limit value]}]
}

proc ldosizer::temperature::temperature_label {temperature} {
    return [string map {- m} $temperature]
}

# every crossing of process, temperature, resistor corner and supply
proc ldosizer::temperature::runs {} {
    variable processes
    variable temperatures
    variable corners
    variable supplies
    set runs {}
    foreach process $processes {
        foreach temperature $temperatures {
            foreach corner [dict keys $corners] {
                foreach supply $supplies {
                    set name ${process}_[temperature_label $temperature]_${corner}_[string map {. v} $supply]
                    lappend runs [dict create name $name process $process temperature $temperature \
                        corner $corner supply $supply]
                }
            }
        }
    }
    return $runs
}

# The bench with its includes of cells/ replaced by the copies in netlist.
# A deck with no .temp line gets one, for prepare to set.
proc ldosizer::temperature::bench_copy {deck netlist target} {
    if {![file readable $deck]} {
        fail "cannot read the bench $deck"
    }
    set channel [open $deck r]
    set text [read $channel]
    close $channel

    set lines [split $text \n]
    set output [list [lindex $lines 0]]
    set included 0
    set temps 0
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.include\s+["']?cells/([^"'\s]+)} $line -> file]} {
            set copy [file join $netlist $file]
            if {![file exists $copy]} {
                fail "$deck includes cells/$file, which has no scaled copy in $netlist"
            }
            lappend output ".include [file normalize $copy]"
            incr included
            continue
        }
        if {[regexp -nocase {^\s*\.temp\s} $line]} {
            incr temps
        }
        lappend output $line
    }
    if {$included == 0} {
        fail "$deck includes no cells/ file to replace"
    }
    if {$temps == 0} {
        set output [linsert $output 1 ".temp 27"]
    }
    set channel [open $target w]
    puts -nonewline $channel [join $output \n]
    close $channel
    return $target
}

# Writes the scaled netlist, the bench copy and the staged ngspice folder of
# one run, and returns the job for the pool.
proc ldosizer::temperature::prepare_run {bench sizes source run folder} {
    set deck [file join $ldosizer::gmid::root [dict get $bench deck]]
    set temperature [dict get $run temperature]
    set corner [dict get $run corner]
    file delete -force $folder
    file mkdir $folder
    set netlist [file join $folder netlist]
    ldosizer::netlist::write $sizes $source $netlist $temperature $corner
    set copy [bench_copy $deck $netlist [file join $folder [file tail $deck]]]
    set staged [file join $folder run]
    set name [ldosizer::ngspice::stage $copy $staged -corner [dict get $run process] \
        -passives [section $corner] -temp $temperature -params [list vdd [dict get $run supply]]]
    return [dict create deck $copy folder $staged name $name figures [dict keys [dict get $bench figures]] \
        unmeasured [dict get $bench unmeasured]]
}

# Runs staged jobs side by side, at most count at a time, each ngspice with
# one thread, and returns one result a job in their order: status ok with
# the figures (the last value of each, unmeasured kept as the word), or
# status failed with the message. A job names its deck, staged folder and
# name there, figures and the names it may print as unmeasured (its figures
# when not given). A job given as a failure is kept as one. report is
# called with the job's index and result as each one ends.
proc ldosizer::temperature::pool {jobs count {report ""}} {
    variable pool
    variable finished
    if {![string is integer -strict $count] || $count < 1} {
        fail "the number of jobs must be a whole number of at least 1, not $count"
    }
    array unset pool
    set pool(jobs) $jobs
    set pool(next) 0
    set pool(active) 0
    set pool(done) 0
    set pool(count) $count
    set pool(report) $report
    set pool(results) [lrepeat [llength $jobs] {}]
    set finished 0
    if {[llength $jobs] == 0} {
        return {}
    }
    fill
    while {!$finished} {
        vwait ::ldosizer::temperature::finished
    }
    return $pool(results)
}

proc ldosizer::temperature::fill {} {
    variable pool
    while {$pool(active) < $pool(count) && $pool(next) < [llength $pool(jobs)]} {
        set index $pool(next)
        incr pool(next)
        set job [lindex $pool(jobs) $index]
        if {[dict exists $job status]} {
            finish $index $job
            continue
        }
        if {[catch {ldosizer::ngspice::start [dict get $job folder] [dict get $job name]} channel]} {
            finish $index [dict create status failed message $channel]
            continue
        }
        fconfigure $channel -blocking 0 -translation binary
        set pool(output,$index) ""
        set pool(channel,$index) $channel
        incr pool(active)
        fileevent $channel readable [list ldosizer::temperature::drain $index]
    }
}

proc ldosizer::temperature::drain {index} {
    variable pool
    set channel $pool(channel,$index)
    if {[catch {append pool(output,$index) [read $channel]} message]} {
        set ended 1
    } else {
        set ended [eof $channel]
    }
    if {!$ended} {
        return
    }
    fileevent $channel readable {}
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    incr pool(active) -1

    # an error here would leave the pool waiting, so it fails the run instead
    set job [lindex $pool(jobs) $index]
    set folder [dict get $job folder]
    set figures [dict get $job figures]
    set unmeasured [expr {[dict exists $job unmeasured] ? [dict get $job unmeasured] : $figures}]
    set failed [catch {
        set log [open [file join $folder run.log] w]
        fconfigure $log -translation binary
        puts -nonewline $log $pool(output,$index)
        close $log
        set values [ldosizer::ngspice::collect [dict get $job deck] $folder $status $message $figures $unmeasured]
        set kept {}
        foreach name $figures {
            dict set kept $name [lindex [dict get $values $name] end]
        }
    } reason]
    unset pool(output,$index) pool(channel,$index)
    if {$failed} {
        finish $index [dict create status failed message $reason]
    } else {
        finish $index [dict create status ok figures $kept]
    }
    fill
}

proc ldosizer::temperature::finish {index result} {
    variable pool
    variable finished
    lset pool(results) $index $result
    incr pool(done)
    if {$pool(report) ne "" && [catch {{*}$pool(report) $index $result} message]} {
        puts stderr "the report of run [expr {$index + 1}] failed: $message"
    }
    if {$pool(done) == [llength $pool(jobs)]} {
        set finished 1
    }
}

# Every run of a bench, each staged under folder and run in the pool. Returns
# the runs, each with its status and figures or message.
proc ldosizer::temperature::execute {bench sizes source folder count {report ""}} {
    set runs [runs]
    set jobs {}
    foreach run $runs {
        if {[catch {prepare_run $bench $sizes $source $run [file join $folder [dict get $run name]]} job]} {
            set job [dict create status failed message $job]
        }
        lappend jobs $job
    }
    set results [pool $jobs $count [list apply {{runs report index result} {
        if {$report ne ""} {
            {*}$report [dict merge [lindex $runs $index] $result]
        }
    }} $runs $report]]
    set merged {}
    foreach run $runs result $results {
        lappend merged [dict merge $run $result]
    }
    return $merged
}

# The run with the greatest or least value of a figure among those measured
# at a supply the limit judges, or an empty string when there is none.
proc ldosizer::temperature::worst {results figure sense limit} {
    set best ""
    foreach result $results {
        if {[dict get $result status] ne "ok" || ![judged $limit [dict get $result supply]]} {
            continue
        }
        set value [dict get $result figures $figure]
        if {![string is double -strict $value]} {
            continue
        }
        if {$best eq ""
                || ($sense eq "greatest" && $value > [dict get $best figures $figure])
                || ($sense eq "least" && $value < [dict get $best figures $figure])} {
            set best $result
        }
    }
    return $best
}

# volts to 0.1 mV, other units to two places
proc ldosizer::temperature::number_text {value limit} {
    format [expr {[dict get $limit unit] eq "V" ? "%.4f" : "%.2f"}] $value
}

# a value as the document and the printed lines show it, marked when it is
# past its limit
proc ldosizer::temperature::shown {result figure limit} {
    if {[dict get $result status] ne "ok"} {
        return failed
    }
    set value [dict get $result figures $figure]
    if {![string is double -strict $value]} {
        return unmeasured
    }
    set text [number_text $value $limit]
    if {[beyond $limit $value [dict get $result supply]]} {
        append text " (beyond)"
    }
    return $text
}

proc ldosizer::temperature::pick_text {result figure limit} {
    set value [dict get $result figures $figure]
    set text [string trim "[number_text $value $limit] [dict get $limit unit]"]
    if {[beyond $limit $value [dict get $result supply]]} {
        append text ", past its limit"
    }
    return $text
}

proc ldosizer::temperature::pick_sentence {bench limits results figure sense} {
    set limit [dict get $limits [dict get $bench figures $figure]]
    set at ""
    if {[llength [dict get $limit supplies]] == 1} {
        set at [format " at VIN %.1f V" [lindex [dict get $limit supplies] 0]]
    }
    set best [worst $results $figure $sense $limit]
    if {$best eq ""} {
        return "No run measured $figure$at, so it has no $sense value."
    }
    return "The $sense $figure$at is [pick_text $best $figure $limit], at [run_name $best]."
}

proc ldosizer::temperature::run_name {result} {
    format "%s, %g C, %s resistors and capacitors, VIN %.1f V" [dict get $result process] \
        [dict get $result temperature] [corner_name [dict get $result corner]] [dict get $result supply]
}

proc ldosizer::temperature::line {bench limits result} {
    set text [format "%-2s %4s C  %-7s  VIN %.1f V" [dict get $result process] [dict get $result temperature] \
        [corner_name [dict get $result corner]] [dict get $result supply]]
    if {[dict get $result status] ne "ok"} {
        return "$text  failed: [dict get $result message]"
    }
    foreach {figure row} [dict get $bench figures] {
        set limit [dict get $limits $row]
        append text "  $figure [shown $result $figure $limit]"
    }
    return $text
}

proc ldosizer::temperature::limit_text {limit} {
    set bound [expr {[dict get $limit kind] eq "min" ? "at least" : "at most"}]
    return [string trim "$bound [dict get $limit value] [dict get $limit unit]"]
}

proc ldosizer::temperature::supplies_text {supplies} {
    set values [lmap value $supplies {format %.1f $value}]
    if {[llength $values] == 0} {
        return "every VIN"
    }
    if {[llength $values] == 1} {
        return "VIN $values V only"
    }
    return "VIN [join [lrange $values 0 end-1] {, }] and [lindex $values end] V"
}

# The generated document of a bench's runs. context holds command, commit,
# changed (whether the working tree had changes), bench_name and limits_file.
proc ldosizer::temperature::document {bench limits results context} {
    variable corners
    variable processes
    variable temperatures
    variable supplies
    set bench_name [dict get $context bench_name]
    set deck [dict get $bench deck]
    set changes [expr {[dict get $context changed] ? ", with uncommitted changes in the working tree" : ", with a clean working tree"}]

    lappend text "<!-- generated by make temperature (bin/ldo-sizer temperature); run it again rather than edit this file -->"
    lappend text "# Temperature characterisation" ""
    lappend text "The $bench_name bench ($deck) runs here on the block at [join $temperatures { and }] C with the temperature coefficient of res_xhigh_po applied by hand. Each of the process corners [join $processes {, }] runs with typical, low and high resistors and capacitors, at VIN [join [lmap value $supplies {format %.1f $value}] { and }] V, [llength $results] runs in all. This is a characterisation outside CI and outside signoff's corners, which show every res_xhigh_po at its 27 C value." ""
    lappend text "| Item | Value |" "|---|---|"
    lappend text "| Command | `[dict get $context command]` |"
    lappend text "| Commit | [dict get $context commit]$changes |" ""

    lappend text "## Scaling" ""
    lappend text "ngspice drops the temperature coefficient of res_xhigh_po, so every res_xhigh_po length of the block, the divider and the R_QFG included, is multiplied by the body factor 1 + tc1 (T - tnom) + tc2 (T - tnom)^2. Here tc1 = -1.47e-3 - 5e-7 rs, tc2 = 2.7e-6 and tnom = 25 C, where rs is the sheet resistance of the resistor corner in ohm per square. The ends of each resistor keep their value. The res_high_po resistors keep their lengths, because ngspice applies their own coefficients." ""
    lappend text "A process corner with low or high resistors and capacitors is the kit's process section whose parameters_res, parameters_cap and rescap includes are replaced by those of its ll or hh section." ""
    lappend text "| Resistors and capacitors | Kit section | rs (ohm/sq) | Factor at [join [lmap value $temperatures {format "%g C" $value}] { | Factor at }] |"
    lappend text "|---|---|---|[string repeat ---| [llength $temperatures]]"
    foreach {name section} $corners {
        set row "| $name | $section | [format %g [dict get $ldosizer::size::corners $section]] |"
        foreach temperature $temperatures {
            append row " [format %.4f [factor $name $temperature]] |"
        }
        lappend text $row
    }
    lappend text ""

    lappend text "## Limits" ""
    lappend text "The limits are the rows of [dict get $context limits_file] that judge the bench's figures." ""
    lappend text "| Figure | Row | Limit | Judged at |" "|---|---|---|---|"
    foreach {figure row} [dict get $bench figures] {
        set limit [dict get $limits $row]
        lappend text "| $figure | $row | [limit_text $limit] | [supplies_text [dict get $limit supplies]] |"
    }
    lappend text ""

    lappend text "## Results" ""
    lappend text "A value past its limit is followed by (beyond). A figure that the bench prints as unmeasured is shown so, and a run that failed is shown as failed." ""
    set header "| Process | Temperature (C) | Resistors and capacitors | VIN (V) |"
    set rule "|---|---|---|---|"
    foreach {figure row} [dict get $bench figures] {
        set unit [dict get $limits $row unit]
        append header " $figure[expr {$unit eq "" ? "" : " ($unit)"}] |"
        append rule "---|"
    }
    lappend text $header $rule
    foreach result $results {
        set row [format "| %s | %g | %s | %.1f |" [dict get $result process] [dict get $result temperature] \
            [corner_name [dict get $result corner]] [dict get $result supply]]
        foreach {figure limit_row} [dict get $bench figures] {
            append row " [shown $result $figure [dict get $limits $limit_row]] |"
        }
        lappend text $row
    }
    lappend text ""

    foreach {figure sense} [dict get $bench picks] {
        lappend text [pick_sentence $bench $limits $results $figure $sense] ""
    }

    set failed {}
    foreach result $results {
        if {[dict get $result status] ne "ok"} {
            lappend failed "- [run_name $result]: [dict get $result message]"
        }
    }
    if {[llength $failed]} {
        lappend text "These runs failed." "" {*}$failed ""
    }
    return [join $text \n]
}
