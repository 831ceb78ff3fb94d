set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require ldosizer
set sizes [ldosizer::sizes::read [file join $root design ldo.sizes.tcl]]
set gds [file join $root build gds ldo_divider.gds]

set width [dict get $sizes divider unit_width]
set length [dict get $sizes divider unit_length]
set units [dict get $sizes divider units]
set dummies [dict get $sizes divider dummies]
if {$width != 1.41 || $units != 3 || $dummies != 2} {
    error "ldo_divider.tcl draws three 1.41 um units and two dummies, the sizes ask for $units units of $width um and $dummies dummies"
}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# R_F1 sits between the two halves of R_F2, from fb to n2 on its left and
# from n2 to vss on its right.
set row {left_dummy fb_to_n2 sense_to_fb n2_to_vss right_dummy}

# room between the unit ends and the ring for the straps
set end_room 2.5

drc off
load ldo_divider -silent
box values 0 0 0 0

# resistor row and p-tap ring
set parameters [dict merge [sky130::sky130_fd_pr__res_xhigh_po_1p41_defaults] [dict create \
    w $width l $length nx [llength $row] m 1 \
    guard 1 full_metal 1 viagb 100 viagt 100 viagl 96 viagr 96 \
    end_spacing $end_room]]
set parameters [sky130::sky130_fd_pr__res_xhigh_po_1p41_check $parameters]
sky130::sky130_fd_pr__res_xhigh_po_1p41_draw $parameters

# The generator centres the row on the origin and spaces the units by 0.48 um.
# Its drawn body is 0.16 um shorter than l, each end contact sits 1.985 um
# beyond the body, and the metal1 over a contact reaches 0.145 um past it.
set pitch [expr {$width + 0.48}]
set contact_y [expr {($length - 0.16) / 2.0 + 1.985}]
set pad_half 0.655
set pad_outer [expr {$contact_y + 0.145}]
set ring_y [expr {$contact_y + 0.175 + $end_room + 0.085}]
set ring_x [expr {(([llength $row] - 1) * $pitch + $width + 2 * 0.48 + 0.17) / 2.0}]
set ring_inner [expr {$ring_y - 0.115}]
set ring_outer [expr {$ring_y + 0.115}]
set edge [expr {$ring_y + 0.4}]
set column 0
foreach unit $row {
    set x($unit) [expr {($column - ([llength $row] - 1) / 2.0) * $pitch}]
    incr column
}

# The kit's ring has its side vias cut short, since full rows of vias
# collide at the corners. Metal1 on the sides closes the ring.
foreach side {-1 1} {
    rect m1 [expr {$side * $ring_x - 0.115}] -$ring_outer [expr {$side * $ring_x + 0.115}] $ring_outer
}

# dummies tied to the ring at both ends
foreach unit {left_dummy right_dummy} {
    rect m1 [expr {$x($unit) - $pad_half}] $pad_outer [expr {$x($unit) + $pad_half}] $ring_outer
    rect m1 [expr {$x($unit) - $pad_half}] -$ring_outer [expr {$x($unit) + $pad_half}] -$pad_outer
}

# n2 on metal2 across the top of R_F1
set strap_low [expr {$contact_y - 0.9}]
set strap_high [expr {$contact_y - 0.3}]
foreach unit {fb_to_n2 n2_to_vss} {
    rect via1 [expr {$x($unit) - 0.15}] [expr {$strap_low + 0.17}] [expr {$x($unit) + 0.15}] [expr {$strap_high - 0.17}]
}
rect m2 [expr {$x(fb_to_n2) - 0.25}] $strap_low [expr {$x(n2_to_vss) + 0.25}] $strap_high

# sense from the top of R_F1 over the ring on metal2
set centre $x(sense_to_fb)
set sense_via [expr {$pad_outer + 0.8}]
rect m1 [expr {$centre - $pad_half}] $pad_outer [expr {$centre + $pad_half}] [expr {$sense_via + 0.35}]
rect via1 [expr {$centre - 0.15}] $sense_via [expr {$centre + 0.15}] [expr {$sense_via + 0.26}]
rect m2 [expr {$centre - 0.25}] [expr {$sense_via - 0.1}] [expr {$centre + 0.25}] $edge

# fb joins the bottoms of R_F1 and the upper half of R_F2
rect m1 $x(fb_to_n2) -$pad_outer $centre [expr {0.6 - $pad_outer}]

# fb from the bottom of R_F1 over the ring on metal2
set fb_via [expr {-$pad_outer - 1.06}]
rect m1 [expr {$centre - $pad_half}] [expr {$fb_via - 0.09}] [expr {$centre + $pad_half}] -$pad_outer
rect via1 [expr {$centre - 0.15}] $fb_via [expr {$centre + 0.15}] [expr {$fb_via + 0.26}]
rect m2 [expr {$centre - 0.25}] -$edge [expr {$centre + 0.25}] [expr {$fb_via + 0.36}]

# lower half of R_F2 to the ring
rect m1 [expr {$x(n2_to_vss) - $pad_half}] -$ring_outer [expr {$x(n2_to_vss) + $pad_half}] -$pad_outer

# ports
set index 1
foreach {port layer x1 y1 x2 y2} [list \
    sense m2 [expr {$centre - 0.25}] [expr {$edge - 0.4}] [expr {$centre + 0.25}] $edge \
    fb m2 [expr {$centre - 0.25}] -$edge [expr {$centre + 0.25}] [expr {0.4 - $edge}] \
    vss m1 [expr {$x(left_dummy) - $pad_half}] -$ring_outer [expr {$x(left_dummy) + $pad_half}] -$ring_inner] {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $port center $layer
    port make $index
    port class inout
    port use [expr {$port eq "vss" ? "ground" : "signal"}]
    incr index
}

# output
# Magic's DRC loads a CIF style of its own, after which a GDS would lack the
# URPM implant and the resistors would read back as generic poly. The script
# leaves DRC to sign-off for that reason.
gds write $gds
quit -noprompt
