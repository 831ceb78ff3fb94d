set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require ldosizer

set sizes [ldosizer::sizes::read [file join $root design ldo.sizes.tcl]]
set fingers [ldosizer::sizes::fingers $sizes]
set width [dict get $sizes pass finger_width]
set length [dict get $sizes pass length]

# Two rows of 72 fingers give a 58 by 42 um array. One row would be 115 by 20 um
# and three rows 38 by 64 um.
set rows 2
if {$fingers % $rows != 0} {
    error "ldo_pass: $fingers fingers do not split into $rows equal rows"
}
set per_row [expr {$fingers / $rows}]

# geometry of the kit generator
set gate_to_diffcont [dict get $sky130::ruleset gate_to_diffcont]
set gate_to_polycont 0.32
set gate_half 0.115
set pitch [expr {$length + 2 * $gate_to_diffcont}]

# Rows are parted by an n-tap strip, because Magic's latch-up rule (LU.3) wants
# every p-diffusion within 15 um of an n-tap.
set tap_width 0.6
set tap_gap 0.8
set row_pitch [expr {$width + 2 * $tap_gap + $tap_width}]
set array_x [expr {$per_row * $pitch / 2.0 + $gate_to_diffcont}]
set array_y [expr {$rows * $row_pitch / 2.0 - $tap_gap - $tap_width / 2.0}]

# The n-taps along the rows are contacted every six fingers, not continuously.
# Magic chains the well resistance through every tap contact in x order, and
# continuous contacts made the reduced network of vin three times larger and
# the transient twice as slow.
set well_contact_pitch [expr {6 * $pitch}]

# placement
set strip_inset 0.1
set bar_gap 0.45
set bar_width 0.4

# The ring sits 2.43 um beside the array so that the vin connector above it is
# 3.5 um wide, which carries 20 mA on metal4 alone.
set ntap_x [expr {$array_x + 2.43}]
set ntap_y [expr {$array_y + $tap_gap}]
set nwell_enclosure 0.33
set ptap_gap 0.8
set ptap_x [expr {$ntap_x + $tap_width + $ptap_gap}]
set ptap_y [expr {$ntap_y + $tap_width + $ptap_gap}]
set edge_x [expr {$ptap_x + $tap_width}]
set edge_y [expr {$ptap_y + $tap_width}]

# Straps are sized for the kit's DC limits of 6.8 mA/um on metal4 and 10.17
# mA/um on metal5 (technology LEF, Tj = 90 C). They are spaced at the metal5
# minimum of 1.6 um, which also clears the wide metal4 rule.
set strap_space 1.6
set via3_margin 0.1
set via4_inset 0.15

proc on_grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
    paint $layer
}

proc intersect {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set x0 [expr {max($ax0, $bx0)}]
    set y0 [expr {max($ay0, $by0)}]
    set x1 [expr {min($ax1, $bx1)}]
    set y1 [expr {min($ay1, $by1)}]
    if {$x1 <= $x0 || $y1 <= $y0} {
        return {}
    }
    return [list $x0 $y0 $x1 $y1]
}

proc shrink {box amount} {
    lassign $box x0 y0 x1 y1
    return [list [expr {$x0 + $amount}] [expr {$y0 + $amount}] [expr {$x1 - $amount}] [expr {$y1 - $amount}]]
}

proc label_port {name layer x y index} {
    box values [on_grid [expr {$x - 0.15}]]um [on_grid [expr {$y - 0.15}]]um \
        [on_grid [expr {$x + 0.15}]]um [on_grid [expr {$y + 0.15}]]um
    label $name c $layer
    port make $index
}

# Contacts along a horizontal tap from x0 to x1 at y, a continuous row when
# pitch is 0 and single cuts every pitch um otherwise.
proc tap_contacts {contact x0 x1 y pitch} {
    set half 0.085
    foreach cut [list $contact mcon] {
        if {$pitch == 0} {
            rect $cut [expr {$x0 + 0.1}] [expr {$y - $half}] [expr {$x1 - 0.1}] [expr {$y + $half}]
            continue
        }
        set count [expr {int(($x1 - $x0 - 0.4) / $pitch) + 1}]
        set first [expr {($x0 + $x1 - ($count - 1) * $pitch) / 2.0}]
        for {set i 0} {$i < $count} {incr i} {
            set x [expr {$first + $i * $pitch}]
            rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        }
    }
}

# A horizontal tap from x0 to x1 centred on y, with contacts up to metal1.
proc tap_strip {tap contact x0 x1 y width pitch} {
    set half [expr {$width / 2.0}]
    foreach layer [list $tap li m1] {
        rect $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
    }
    tap_contacts $contact $x0 $x1 $y $pitch
}

# The four sides of a ring around the box -x -y x y, each running over the
# corners.
proc ring_sides {x y width} {
    set outer_x [expr {$x + $width}]
    set outer_y [expr {$y + $width}]
    return [list \
        [list -$outer_x -$outer_y $outer_x -$y] \
        [list -$outer_x $y $outer_x $outer_y] \
        [list -$outer_x -$outer_y -$x $outer_y] \
        [list $x -$outer_y $outer_x $outer_y]]
}

# The contacts stop short of the corners, where two rows of cuts would meet.
# The sides along the rows take contacts every pitch um.
proc tap_ring {tap contact x y width pitch} {
    set middle [expr {$width / 2.0}]
    set half 0.085
    foreach side [ring_sides $x $y $width] {
        rect $tap {*}$side
        rect li {*}$side
        rect m1 {*}$side
    }
    foreach sign {-1 1} {
        tap_contacts $contact -$x $x [expr {$sign * ($y + $middle)}] $pitch
        set cx [expr {$sign * ($x + $middle)}]
        foreach cut [list $contact mcon] {
            rect $cut [expr {$cx - $half}] [expr {-$y + 0.1}] [expr {$cx + $half}] [expr {$y - 0.1}]
        }
    }
}

# Stack from metal1 to metal3 along the middle of the box x0 y0 x1 y1, with
# cuts along the middle of cut_box, 0.1 um short of its ends.
proc column_stack {box {cut_box {}}} {
    if {$cut_box eq {}} {
        set cut_box $box
    }
    lassign $box x0 y0 x1 y1
    lassign $cut_box cx0 cy0 cx1 cy1
    if {$x1 - $x0 > $y1 - $y0} {
        set middle [expr {($y0 + $y1) / 2.0}]
        rect m2 $x0 [expr {$middle - 0.16}] $x1 [expr {$middle + 0.16}]
        rect m3 $x0 [expr {$middle - 0.19}] $x1 [expr {$middle + 0.19}]
        foreach {cut half} {via1 0.13 via2 0.14 via3 0.16} {
            rect $cut [expr {$cx0 + 0.1}] [expr {$middle - $half}] [expr {$cx1 - 0.1}] [expr {$middle + $half}]
        }
    } else {
        set middle [expr {($x0 + $x1) / 2.0}]
        rect m2 [expr {$middle - 0.16}] $y0 [expr {$middle + 0.16}] $y1
        rect m3 [expr {$middle - 0.19}] $y0 [expr {$middle + 0.19}] $y1
        foreach {cut half} {via1 0.13 via2 0.14 via3 0.16} {
            rect $cut [expr {$middle - $half}] [expr {$cy0 + 0.1}] [expr {$middle + $half}] [expr {$cy1 - 0.1}]
        }
    }
}

# Full-width stack from metal1 to metal3 along the strip at x, y0 and y1 being
# the ends of its via1 column.
proc strip_stack {x y0 y1} {
    rect m1 [expr {$x - 0.18}] $y0 [expr {$x + 0.18}] $y1
    rect m2 [expr {$x - 0.14}] [expr {$y0 - 0.05}] [expr {$x + 0.14}] [expr {$y1 + 0.05}]
    rect m3 [expr {$x - 0.21}] [expr {$y0 - 0.05}] [expr {$x + 0.21}] [expr {$y1 + 0.05}]
    rect via1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
    rect via2 [expr {$x - 0.14}] $y0 [expr {$x + 0.14}] $y1
}

drc off

# one row of fingers
# The gates are contacted at one end only, on the side facing the well tap
# between the rows. Contacts at both ends close a loop through every finger,
# which the reduced parasitic network turns into a dense mesh.
load ldo_pass_row -silent
box values 0 0 0 0
sky130::sky130_fd_pr__pfet_g5v0d10v5_draw [dict merge [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults] \
    [dict create w $width l $length nf $per_row m 1 guard 0 topc 0 botc 1 gate_to_polycont $gate_to_polycont]]

# The generator centres the device with its contact row, so the diffusion
# sits off the cell origin.
box values -1000um -1000um 1000um 1000um
select area mvpdiff
set diffusion [select bbox]
set diff_offset [expr {([lindex $diffusion 1] + [lindex $diffusion 3]) / 2.0 * [cif scale out]}]
select clear

# rows and well
# Even rows are mirrored, so that the contacts of both rows face the well tap.
load ldo_pass -silent
set row_centers {}
set contact_rows {}
for {set r 0} {$r < $rows} {incr r} {
    set y [expr {($r - ($rows - 1) / 2.0) * $row_pitch}]
    lappend row_centers $y
    box values 0 0 0 0
    if {$r % 2 == 0} {
        getcell ldo_pass_row v child 0 0 parent 0 [on_grid [expr {$y + $diff_offset}]]um
        lappend contact_rows [expr {$y + $width / 2.0 + $gate_to_polycont}]
    } else {
        getcell ldo_pass_row child 0 0 parent 0 [on_grid [expr {$y - $diff_offset}]]um
        lappend contact_rows [expr {$y - $width / 2.0 - $gate_to_polycont}]
    }
}
set nwell_x [expr {$ntap_x + $tap_width + $nwell_enclosure}]
set nwell_y [expr {$ntap_y + $tap_width + $nwell_enclosure}]
rect nwell -$nwell_x -$nwell_y $nwell_x $nwell_y

# strip positions and nets
set strips {}
for {set j 0} {$j <= $per_row} {incr j} {
    set x [expr {($j - $per_row / 2.0) * $pitch}]
    lappend strips $x [expr {$j % 2 == 0 ? "vin" : "vout"}]
}

# Straps run along the rows. The lower half of an even row and the upper half
# of an odd row are vin, so the vout halves of a row pair meet in one strap.
set halves {}
for {set r 0} {$r < $rows} {incr r} {
    set center [lindex $row_centers $r]
    set lower [expr {$r % 2 == 0 ? "vin" : "vout"}]
    set upper [expr {$r % 2 == 0 ? "vout" : "vin"}]
    set bottom [expr {$r == 0 ? -$edge_y : $center - $row_pitch / 2.0}]
    set top [expr {$r == $rows - 1 ? $edge_y : $center + $row_pitch / 2.0}]
    lappend halves [list $lower $bottom $center] [list $upper $center $top]
}
set bands {}
foreach half $halves {
    lassign $half net y0 y1
    if {[llength $bands] && [lindex $bands end 0] eq $net} {
        lset bands end 2 $y1
    } else {
        lappend bands [list $net $y0 $y1]
    }
}
if {[llength [lsearch -all -index 0 $bands vout]] != 1} {
    error "ldo_pass: the strap plan needs the vout halves of all rows in one strap"
}

set vout_left [expr {-$per_row / 2.0 * $pitch + $pitch - 0.3}]
set vin_right [expr {$vout_left - $strap_space}]
set straps {}
for {set i 0} {$i < [llength $bands]} {incr i} {
    lassign [lindex $bands $i] net y0 y1
    if {$i > 0} {
        set y0 [expr {$y0 + $strap_space / 2.0}]
    }
    if {$i < [llength $bands] - 1} {
        set y1 [expr {$y1 - $strap_space / 2.0}]
    }
    set x0 [expr {$net eq "vout" ? $vout_left : -$edge_x}]
    lappend straps [list $net [list $x0 $y0 $edge_x $y1]]
}
set connector [list -$edge_x -$edge_y $vin_right $edge_y]
lappend straps [list vin $connector]
set vout_box [lindex [lsearch -inline -index 0 $straps vout] 1]

# strips and their via stacks
foreach center $row_centers {
    set stack_y0 [expr {$center - $width / 2.0 + $strip_inset}]
    set stack_y1 [expr {$center + $width / 2.0 - $strip_inset}]
    foreach {x net} $strips {
        strip_stack $x $stack_y0 $stack_y1
        foreach strap $straps {
            lassign $strap strap_net box
            if {$strap_net ne $net} continue
            set column [list [expr {$x - 0.16}] $stack_y0 [expr {$x + 0.16}] $stack_y1]
            set overlap [intersect $column [shrink $box $via3_margin]]
            if {$overlap ne {}} {
                rect via3 {*}$overlap
            }
        }
    }
}

# well taps between rows
set bar_inner [expr {$array_x + $bar_gap}]
set bar_outer [expr {$bar_inner + $bar_width}]
set well_tap_x0 [expr {-$ntap_x + 0.3}]
set well_tap_x1 [expr {$bar_inner - 0.3}]
for {set r 1} {$r < $rows} {incr r} {
    set y [expr {([lindex $row_centers $r-1] + [lindex $row_centers $r]) / 2.0}]
    tap_strip mvnsd mvnsc $well_tap_x0 $well_tap_x1 $y $tap_width $well_contact_pitch
    column_stack [list $well_tap_x0 [expr {$y - 0.3}] [expr {$vin_right - 0.2}] [expr {$y + 0.3}]]
}

# gate buses
foreach y $contact_rows {
    rect m1 -$array_x [expr {$y - $gate_half}] $bar_outer [expr {$y + $gate_half}]
}

# gate bar
set bar_y0 [expr {[tcl::mathfunc::min {*}$contact_rows] - $gate_half}]
set bar_y1 [expr {[tcl::mathfunc::max {*}$contact_rows] + $gate_half}]
rect m1 $bar_inner $bar_y0 $bar_outer $bar_y1

# gate exit on metal2
set exit_x [expr {($bar_inner + $bar_outer) / 2.0}]
set exit_y [expr {($bar_y0 + $bar_y1) / 2.0}]
rect m2 $bar_inner [expr {$exit_y - 0.3}] $edge_x [expr {$exit_y + 0.3}]
rect via1 [expr {$exit_x - 0.13}] [expr {$exit_y - 0.13}] [expr {$exit_x + 0.13}] [expr {$exit_y + 0.13}]

# vin and vout straps
foreach strap $straps {
    lassign $strap net box
    rect m4 {*}$box
    rect m5 {*}$box
}

# The connector takes via4 cuts only beside the vout strap, so that no cuts of
# two overlapping straps meet.
foreach strap [lrange $straps 0 end-1] {
    lassign $strap net box
    rect via4 {*}[shrink $box $via4_inset]
}
rect via4 {*}[shrink [list -$edge_x [lindex $vout_box 1] $vin_right [lindex $vout_box 3]] $via4_inset]

# n-tap guard ring on vin
# Only the side under the vin connector is stacked up to the straps. Stacks
# along every side tie the ring to the straps at each finger and make the
# reduced network of vin dense.
proc ntap_guard_ring {x y width connector pitch} {
    tap_ring mvnsd mvnsc $x $y $width $pitch
    set box [shrink $connector 0.2]
    foreach side [ring_sides $x $y $width] {
        lassign $side x0 y0 x1 y1
        if {$x1 - $x0 > $y1 - $y0} continue
        set overlap [intersect $side $box]
        set cuts [intersect [list $x0 -$y $x1 $y] $box]
        if {$overlap ne {} && $cuts ne {}} {
            column_stack $overlap $cuts
        }
    }
}
ntap_guard_ring $ntap_x $ntap_y $tap_width $connector $well_contact_pitch

# p-tap ring on vss
tap_ring mvpsd mvpsc $ptap_x $ptap_y $tap_width 0

# ports
lassign $vout_box x0 y0 x1 y1
label_port vout metal5 [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}] 1
label_port gate metal2 [expr {$edge_x - 0.5}] $exit_y 2
label_port vin metal5 [expr {(-$edge_x + $vin_right) / 2.0}] 0 3
label_port vss metal1 [expr {-$ptap_x - $tap_width / 2.0}] 0 4

puts "ldo_pass: [format %.2f [expr {2 * $edge_x}]] by [format %.2f [expr {2 * $edge_y}]] um"
gds write [file join $root build gds ldo_pass.gds]
quit -noprompt
