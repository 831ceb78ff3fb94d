namespace eval ldosizer::ngspice {
    namespace export prepare run library_section crossed_section stage start collect

    variable program ngspice

    # KLU, as in signoff's runs; it gave the same sizes and dc figures as
    # ngspice's default Sparse 1.3 (doc/runtime.md). A deck that needs Sparse
    # says `.options sparse`, which ngspice takes after this line.
    variable solver klu

    # lines of ngspice's output that mean the run or one of its measures failed,
    # although ngspice still exits 0 in batch mode
    variable failures {
        {^\s*Error}
        {\mfailed!}
        {is not available or has zero length}
        {no such variable}
        {^\s*doAnalyses:}
        {simulation\(s\) aborted}
        {Timestep too small}
    }

    # the include lines that carry a section's resistors and capacitors, by
    # the pattern each matches against its path from the library's folder
    variable passive_includes {
        continuous/parameters_res_*
        continuous/parameters_cap_*
        rescap/*
    }
}

proc ldosizer::ngspice::fail {deck message} {
    return -code error -errorcode {LDOSIZER NGSPICE} "$deck: $message"
}

proc ldosizer::ngspice::expand {path} {
    set result ""
    while {[regexp -indices {\$\{?([A-Za-z_][A-Za-z0-9_]*)\}?} $path match name]} {
        append result [string range $path 0 [lindex $match 0]-1]
        set variable [string range $path {*}$name]
        if {![info exists ::env($variable)]} {
            return -code error -errorcode {LDOSIZER NGSPICE} "the environment variable $variable is not set"
        }
        append result $::env($variable)
        set path [string range $path [lindex $match 1]+1 end]
    }
    return $result$path
}

# The kit's sections hold only .param and .include lines, with includes
# relative to the library file. They are returned with absolute paths, which
# ngspice loads in a fraction of the time it takes to read them through .lib.
proc ldosizer::ngspice::library_section {path section} {
    if {![file readable $path]} {
        return -code error -errorcode {LDOSIZER NGSPICE} "cannot read the model library $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set folder [file dirname [file normalize $path]]
    set inside 0
    set found 0
    set lines {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$keyword eq ".lib" && [llength $words] == 2 && [lindex $words 1] eq $section} {
                set inside 1
                set found 1
            }
            continue
        }
        switch -- $keyword {
            .endl {
                return $lines
            }
            .include - .inc {
                set file [string trim [lindex $words 1] {"'}]
                lappend lines ".include [file join $folder $file]"
            }
            .param {
                lappend lines [string trim $line]
            }
            "" {}
            default {
                if {![string match "\\**" $keyword]} {
                    return -code error -errorcode {LDOSIZER NGSPICE} \
                        "$path: section $section holds a line this reader does not follow: $line"
                }
            }
        }
    }
    if {$found} {
        return -code error -errorcode {LDOSIZER NGSPICE} "$path: section $section has no .endl"
    }
    return -code error -errorcode {LDOSIZER NGSPICE} "$path has no section $section"
}

proc ldosizer::ngspice::passive_include {folder line} {
    variable passive_includes
    set words [regexp -all -inline {\S+} $line]
    if {[string tolower [lindex $words 0]] ne ".include"} {
        return ""
    }
    set file [lindex $words 1]
    if {[string first $folder/ $file] == 0} {
        set file [string range $file [string length $folder/] end]
    }
    foreach pattern $passive_includes {
        if {[string match $pattern $file]} {
            return $pattern
        }
    }
    return ""
}

# The kit has no section for a process corner with other resistors and
# capacitors, such as ss devices with low ones. The crossing is the process
# section with its resistor and capacitor includes replaced, each group in its
# place, by those of the passives section.
proc ldosizer::ngspice::crossed_section {path process passives} {
    variable passive_includes
    set folder [file dirname [file normalize $path]]
    set process_lines [library_section $path $process]
    set passive_lines [library_section $path $passives]

    set taken [dict create]
    foreach line $passive_lines {
        set pattern [passive_include $folder $line]
        if {$pattern ne ""} {
            dict lappend taken $pattern $line
        }
    }
    set lines {}
    set placed {}
    foreach line $process_lines {
        set pattern [passive_include $folder $line]
        if {$pattern eq ""} {
            lappend lines $line
        } elseif {$pattern ni $placed} {
            lappend placed $pattern
            if {[dict exists $taken $pattern]} {
                lappend lines {*}[dict get $taken $pattern]
            }
        }
    }

    foreach pattern $passive_includes {
        if {$pattern ni $placed} {
            return -code error -errorcode {LDOSIZER NGSPICE} \
                "$path: section $process has no .include of $pattern to replace"
        }
        if {![dict exists $taken $pattern]} {
            return -code error -errorcode {LDOSIZER NGSPICE} \
                "$path: section $passives has no .include of $pattern to take"
        }
    }
    return $lines
}

# Returns the text of a deck ready to run in a folder of its own: .lib lines
# become the includes of their section (of -corner where given, crossed with
# the resistors and capacitors of -passives where given), relative includes
# become absolute from the current folder, .temp and the named .param lines
# take the given values.
proc ldosizer::ngspice::prepare {deck args} {
    set options [dict merge {-corner "" -passives "" -temp "" -params {}} $args]
    if {[dict size $options] != 4} {
        fail $deck "unknown option in [dict keys $args]"
    }
    if {![file readable $deck]} {
        fail $deck "cannot read the deck"
    }
    set channel [open $deck r]
    set text [read $channel]
    close $channel

    set corner [dict get $options -corner]
    set passives [dict get $options -passives]
    set temp [dict get $options -temp]
    set params [dict get $options -params]
    set replaced {}
    set libraries 0
    set temps 0
    set lines [split $text \n]
    set output [list [lindex $lines 0]]
    foreach line [lrange $lines 1 end] {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        switch -- $keyword {
            .lib {
                if {[llength $words] != 3} {
                    fail $deck "a .lib line needs a file and a section: $line"
                }
                set section [expr {$corner eq "" ? [lindex $words 2] : $corner}]
                if {$passives eq ""} {
                    set status [catch {library_section [expand [lindex $words 1]] $section} section_lines]
                } else {
                    set status [catch {crossed_section [expand [lindex $words 1]] $section $passives} section_lines]
                }
                if {$status} {
                    fail $deck $section_lines
                }
                lappend output {*}$section_lines
                incr libraries
                continue
            }
            .include - .inc {
                set file [string trim [lindex $words 1] {"'}]
                if {[catch {expand $file} file]} {
                    fail $deck $file
                }
                lappend output ".include [file normalize $file]"
                continue
            }
            .temp {
                if {$temp ne ""} {
                    set line ".temp $temp"
                }
                incr temps
            }
            .param {
                if {[regexp {^\s*\.param\s+([A-Za-z_][A-Za-z0-9_]*)\s*=\s*\S+\s*$} $line -> name]
                        && [dict exists $params $name]} {
                    set line ".param $name=[dict get $params $name]"
                    lappend replaced $name
                }
            }
        }
        lappend output $line
    }

    if {$corner ne "" && $libraries == 0} {
        fail $deck "no .lib line to set the corner $corner on"
    }
    if {$passives ne "" && $libraries == 0} {
        fail $deck "no .lib line to set the passives $passives on"
    }
    if {$temp ne "" && $temps == 0} {
        fail $deck "no .temp line to set $temp C on"
    }
    foreach name [dict keys $params] {
        if {$name ni $replaced} {
            fail $deck "no line of the form .param $name=VALUE"
        }
    }
    return [join $output \n]
}

# Runs the deck with one ngspice thread in folder and returns a dict of every
# "name = number" line it printed, each name with the list of its values. Each
# name in -figures must be there. A name in -unmeasured may also print the
# word unmeasured, which is kept as its value.
proc ldosizer::ngspice::run {deck folder args} {
    variable program

    set figures {}
    if {[dict exists $args -figures]} {
        set figures [dict get $args -figures]
        dict unset args -figures
    }
    set unmeasured {}
    if {[dict exists $args -unmeasured]} {
        set unmeasured [dict get $args -unmeasured]
        dict unset args -unmeasured
    }
    set name [stage $deck $folder {*}$args]
    lassign [one_thread $folder [list exec $program -b $name >& run.log]] status message
    return [collect $deck $folder $status $message $figures $unmeasured]
}

# Runs a command in the run's folder with OpenMP held to one thread, and
# returns its catch status and result.
proc ldosizer::ngspice::one_thread {folder command} {
    set here [pwd]
    cd $folder
    set saved [array get ::env OMP_NUM_THREADS]
    set ::env(OMP_NUM_THREADS) 1
    set status [catch {uplevel 1 $command} result]
    cd $here
    unset ::env(OMP_NUM_THREADS)
    array set ::env $saved
    return [list $status $result]
}

# Writes the prepared deck and a one-thread .spiceinit into a fresh folder
# and returns the deck's name there. The options are those of prepare.
proc ldosizer::ngspice::stage {deck folder args} {
    variable solver
    set text [prepare $deck {*}$args]
    if {$solver ne ""} {
        set lines [split $text \n]
        set text [join [linsert $lines 1 ".options $solver"] \n]
    }

    file delete -force $folder
    file mkdir $folder
    set name [file tail $deck]
    set channel [open [file join $folder $name] w]
    puts $channel $text
    close $channel
    # the same compatibility mode as signoff's runs, so both read the kit alike
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    puts $channel "set ngbehavior=hsa"
    puts $channel "set ng_nomodcheck"
    close $channel
    return $name
}

# Starts ngspice on a staged deck in the background and returns a channel
# that reads its output, standard error included. The caller writes that
# output to run.log in the folder and hands the status of closing the
# channel to collect.
proc ldosizer::ngspice::start {folder name} {
    variable program
    lassign [one_thread $folder [list open [list | $program -b $name 2>@1] r]] status channel
    if {$status} {
        return -code error -errorcode {LDOSIZER NGSPICE} "[file join $folder $name]: ngspice did not start: $channel"
    }
    return $channel
}

# Reads run.log of a finished run in folder, given the status and message of
# the ngspice process, and returns its figures as run does.
proc ldosizer::ngspice::collect {deck folder status message figures unmeasured} {
    variable failures
    set log [file join $folder run.log]
    if {![file readable $log]} {
        fail $deck "ngspice did not run: $message"
    }
    set channel [open $log r]
    set output [read $channel]
    close $channel
    if {$status} {
        set reason [lindex [split [string trim $output] \n] end]
        foreach line [split $output \n] {
            if {[regexp {^\s*Error} $line]} {
                set reason [string trim $line]
                break
            }
        }
        fail $deck "ngspice failed, see $log: $reason"
    }
    foreach line [split $output \n] {
        if {[string match "Circuit:*" $line]} {
            continue
        }
        foreach pattern $failures {
            if {[regexp $pattern $line]} {
                fail $deck "ngspice reported, see $log: [string trim $line]"
            }
        }
    }

    set values {}
    foreach line [split $output \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*)$} $line -> key value]} {
            continue
        }
        regexp {^\S*} [string trim $value] number
        if {$number eq "unmeasured" && $key in $unmeasured} {
            dict lappend values $key $number
            continue
        }
        if {![string is double -strict $number]} {
            fail $deck "figure $key does not parse as a number: '[string trim $value]'"
        }
        dict lappend values $key $number
    }
    foreach key $figures {
        if {![dict exists $values $key]} {
            fail $deck "figure $key was not printed, see $log"
        }
    }
    return $values
}
