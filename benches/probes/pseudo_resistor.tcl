# Small-signal resistance of the planned R_QFG, two diode-connected
# pfet_g5v0d10v5 in series, and the time constant it gives with 0.8 pF.
# Run from the project root: tclsh benches/probes/pseudo_resistor.tcl
set folder build/probes/pseudo_resistor
file mkdir $folder
set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]

# gmin is lowered because the default 1e-12 S alone would read as 1 TOhm.
set deck {pseudo-resistor of two diode-connected pmos in series
.lib LIBRARY CORNER
.temp TEMP
.option gmin=1e-18
vb b 0 0
va a 0 dc 1m
xm1 mid mid a a sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=LENGTH
xm2 mid mid b b sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=LENGTH
.control
set num_threads=1
op
let resistance = 1m / abs(i(va))
echo "resistance_ohm = $&resistance"
.endc
.end
}

puts [format "%-6s %6s %10s %15s %10s" corner temp length_um resistance_ohm tau_s]
foreach {corner temp} {tt 27 sf -40 ss -40 ff 125 fs 125} {
    foreach length {0.5 4} {
        set name ${corner}_${temp}_$length
        set text [string map [list LIBRARY $library CORNER $corner TEMP $temp LENGTH $length] $deck]
        set channel [open $folder/$name.sp w]
        puts -nonewline $channel $text
        close $channel
        set output [exec ngspice -b $folder/$name.sp 2>@1]
        if {![regexp {resistance_ohm = (\S+)} $output -> resistance]} {
            error "no resistance in the ngspice output of $folder/$name.sp"
        }
        puts [format "%-6s %6s %10s %15.3g %10.3g" $corner $temp $length $resistance [expr {$resistance * 0.8e-12}]]
    }
}
