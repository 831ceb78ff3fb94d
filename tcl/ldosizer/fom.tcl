namespace eval ldosizer::fom {
    namespace export figures table

    # measured figures in SI units, after the comparison section (3.3) of
    # "Three-Stage CMOS LDO with Optimized Power and Dynamic Performance for Portable Devices"
    variable units {
        delta_vout V
        t_edge s
        t_edge_least s
        iq A
        il A
        il_min A
        t_settle s
        c_load F
        lnr V/V
        ldr V/A
    }
    variable divisors {il iq t_edge t_edge_least}

    # each printed figure with its unit and the scale to that unit
    variable printed {
        k K {} 1
        gamma gamma {} 1
        fom1 FOM1 mV 1e3
        fom2 FOM2 ns 1e9
        fom3 FOM3 fs 1e15
    }
}

proc ldosizer::fom::fail {message} {
    return -code error -errorcode {LDOSIZER FOM} $message
}

proc ldosizer::fom::check {measured} {
    variable units
    variable divisors

    if {[catch {dict size $measured}]} {
        fail "the measured figures are not a dict of names and values"
    }
    foreach key [dict keys $measured] {
        if {![dict exists $units $key]} {
            fail "unknown measured figure $key"
        }
    }

    dict for {key unit} $units {
        if {![dict exists $measured $key]} {
            fail "measured figure $key is missing"
        }
        set value [dict get $measured $key]
        if {![string is double -strict $value] || !($value == $value && abs($value) < Inf)} {
            fail "measured figure $key of '$value' $unit is not a number"
        }
        if {$key in $divisors} {
            if {$value <= 0} {
                fail "measured figure $key of $value $unit must be above zero"
            }
        } elseif {$value < 0} {
            fail "measured figure $key of $value $unit must not be negative"
        }
    }

    # K under 1 would mean an edge faster than the fastest one compared
    if {[dict get $measured t_edge] < [dict get $measured t_edge_least]} {
        fail "measured figure t_edge of [dict get $measured t_edge] s is below\
            t_edge_least of [dict get $measured t_edge_least] s"
    }
}

proc ldosizer::fom::figures {measured} {
    check $measured
    dict with measured {}

    set k [expr {double($t_edge) / $t_edge_least}]
    set gamma [expr {(double($iq) + $il_min) / $iq}]
    set fom1 [expr {$k * $delta_vout * $iq / $il}]
    set fom2 [expr {double($t_settle) * $iq / $il * $gamma}]

    # In SI units the product is already in seconds. The factor of 1000 is kept
    # only because the paper's table is computed with it.
    set fom3 [expr {double($c_load) * $lnr * $ldr * $iq * 1000 / $il}]

    return [dict create k $k gamma $gamma fom1 $fom1 fom2 $fom2 fom3 $fom3]
}

proc ldosizer::fom::table {figures} {
    variable printed

    set lines {}
    foreach {key label unit scale} $printed {
        set value [expr {[dict get $figures $key] * $scale}]
        if {$unit eq ""} {
            lappend lines [format "%-6s%g" $label $value]
        } else {
            set shown [string trimright [format %#.3g $value] .]
            lappend lines [format "%-6s%s %s" $label $shown $unit]
        }
    }
    return $lines
}
