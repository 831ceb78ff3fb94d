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
    variable mos_min_width
    variable mos_min_length

    foreach {key kind bound} $keys {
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
