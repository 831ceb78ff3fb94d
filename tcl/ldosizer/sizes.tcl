namespace eval ldosizer::sizes {
    namespace export read data fingers

    # kit minimums of the 5 V devices
    variable mos_min_width 0.42
    variable mos_min_length 0.5

    # key, kind and lower bound of every size the netlist and layout read
    variable keys {
        pass.width         number  mos_width
        pass.finger_width  number  mos_width
        pass.length        number  mos_length
        divider.unit_width   number  positive
        divider.unit_length  number  positive
        divider.units        integer units
        divider.dummies      integer count
        reference.resistor_length     number  positive
        startup.pullups               integer positive
        bias.n_shift_length           number  positive
        bias.clamp_shift_length       number  positive
        bias.bp_shift_length          number  positive
        bias.p_shift_length           number  positive
        first.bn_shift_length         number  positive
        second.qfg_length             number  positive
        second.coupling_units         integer positive
        trec.qfg_length               number  positive
        trec.coupling_units           integer positive
        compensation.c_cb_units       integer positive
        compensation.c_cc_units       integer positive
        compensation.c_m_units        integer positive
        compensation.r_cc_length      number  positive
        compensation.r_m_length       number  positive
        mim.side                      number  positive
    }

    # every transistor of the block other than the pass device, each a {w l}
    # pair with an optional count m of identical units
    variable devices {
        reference.diode reference.degenerated reference.mirror
        startup.pullup startup.sense startup.inject
        bias.tail_source bias.bn_source bias.cn_source bias.cn_diode
        bias.n_source bias.n_replica bias.clamp_source bias.clamp_replica
        bias.bp_diode bias.bp_sink bias.p_replica bias.p_sink
        first.input first.follower first.sink first.ncascode first.pcascode first.load first.bn_diode
        second.driver second.pcascode second.ncascode second.sink
        trec.overshoot trec.clamp trec.undershoot trec.mirror
    }
}

proc ldosizer::sizes::fail {path message} {
    return -code error -errorcode {LDOSIZER SIZES} "$path: $message"
}

# Comment lines and comments after a value are dropped and the rest is read
# as a nested dict, so the file is data only and is never evaluated. A # that
# follows white space starts a comment.
proc ldosizer::sizes::data {path what} {
    if {![file readable $path]} {
        fail $path "cannot read the $what"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set body {}
    foreach line [split $text \n] {
        regsub {(^|\s)#.*$} $line {} line
        append body $line \n
    }
    if {[catch {dict size $body}] || [llength $body] == 0} {
        fail $path "not a Tcl dict"
    }
    return $body
}

proc ldosizer::sizes::read {path} {
    set body [data $path "sizes file"]
    check $path $body
    return $body
}

proc ldosizer::sizes::check {path sizes} {
    variable keys
    variable devices
    variable mos_min_width
    variable mos_min_length

    set all $keys
    foreach device $devices {
        lappend all $device.w number mos_width $device.l number mos_length
        if {![catch {dict get $sizes {*}[split $device .] m}]} {
            lappend all $device.m integer positive
        }
    }
    foreach {key kind bound} $all {
        set path_in_dict [split $key .]
        if {[catch {dict get $sizes {*}$path_in_dict} value]} {
            fail $path "missing key $key"
        }
        if {$kind eq "integer"} {
            if {![string is entier -strict $value]} {
                fail $path "key $key is not a whole number: '$value'"
            }
        } elseif {![string is double -strict $value]} {
            fail $path "key $key is not a number: '$value'"
        }
        switch -- $bound {
            mos_width {
                if {$value < $mos_min_width} {
                    fail $path "key $key = $value um is below the kit's minimum width of $mos_min_width um"
                }
            }
            mos_length {
                if {$value < $mos_min_length} {
                    fail $path "key $key = $value um is below the kit's minimum length of $mos_min_length um"
                }
            }
            positive {
                if {$value <= 0} {
                    fail $path "key $key = $value must be positive"
                }
            }
            units {
                if {$value < 3 || $value % 3 != 0} {
                    fail $path "key $key = $value must be a positive multiple of 3 for a 1:2 divider"
                }
            }
            count {
                if {$value < 0} {
                    fail $path "key $key = $value must not be negative"
                }
            }
        }
    }
    if {[dict get $sizes pass finger_width] > [dict get $sizes pass width]} {
        fail $path "key pass.finger_width is wider than pass.width"
    }
}

# The finger count rounds up, so the drawn device is never narrower than asked.
# The tolerance only absorbs floating-point noise in an exact multiple.
proc ldosizer::sizes::fingers {sizes} {
    set ratio [expr {double([dict get $sizes pass width]) / [dict get $sizes pass finger_width]}]
    return [expr {int(ceil($ratio - 1e-9))}]
}
