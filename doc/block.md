# The block at transistor level

`ldo` is the three-stage LDO of the architecture drawn with every device, capacitor and resistor it needs, and with all of its bias made inside. `bin/ldo-sizer netlist design/ldo.sizes.tcl` writes it as eight cells in cells/, each a subcircuit that will later be drawn as a layout cell of its own. The sizes come from `bin/ldo-sizer size design/ldo.tcl`, which writes design/ldo.sizes.tcl (doc/design.md). Only `ldo_pass` and `ldo_divider` are laid out so far, so the block is signed off at schematic level.

## Ports

| Port | Direction | Notes |
|---|---|---|
| vin | supply | 2.0 to 3.0 V |
| vout | output | 1.8 V, 0 to 20 mA |
| sense | input | top of the divider, joined to vout at the load |
| vref | input | 1.2 V, drives the gates of M1 and M11 only |
| vss | ground | ground and substrate |

## Cells

| Cell | Ports | Contents |
|---|---|---|
| `ldo` | vin vout sense vref vss | the seven cells below |
| `ldo_pass` | vout gate vin vss | MP, 144 fingers of 20/0.5 um |
| `ldo_divider` | sense fb vss | three 199 kOhm res_xhigh_po units and two dummies |
| `ldo_bias` | vin vss tail bn vbp vcn vn vnc vp | reference, start-up and replica biases |
| `ldo_first` | vin vss vref fb tail vbp vbn v1 d1 s6 | class AB telescopic first stage and V_BN |
| `ldo_second` | vin vss v1 gate vbp vbn vcn | cascode common-source stage with M13 on a quasi-floating gate |
| `ldo_trec` | vin vss vout gate vn vnc vp | MO1 with its clamp MC, MU1 less MU1R, MU2 and MU3 |
| `ldo_compensation` | vout gate v1 d1 s6 vss | C_CB, R_CC with C_CC, R_M with C_M |

Besides the ports, the dc bench reads two inner nets, gate (the pass gate) and og in `ldo_trec` (MO1's gate), both of which the top cell will label.

## Circuit

### Bias

A beta multiplier sets the reference current. MB1 (two nfet units of 1/4 um) and MB2 (sixteen units) are mirrored by the pfet pair MB3 and MB4, and R_B, 147.35 um of res_high_po (147.6 kOhm), degenerates MB2. At tt, 27 C the reference carries 0.74 uA in each branch, against the sizer's 0.66 uA from the nfet table. Every bias current is a whole number of units of MB3 (2/4 um) or MB1 (1/4 um), because the kit's threshold depends on the width of a device, and a mirror of a 2 um to a 4 um device gave 1.65 where 2.0 was drawn.

The start-up is three 0.42/20 um pfets in series from vin to node st, with their gates on vss. While the reference is off, st is high and MS3 passes current from MB3's gate into MB1's. Once the reference runs, MS2, four units of MB1, pulls st low and MS3 turns off. A first version with the pull-up gate on vref left the reference in a state of a few nanoamps at 27 C and -40 C, where the supply ramp of the dc bench never started the block.

| Output | Units | Made by |
|---|---|---|
| tail (I_B of M11 and M12) | 2 pfet | MPT |
| bn (V_BN current) | 1 pfet | MPBN |
| vcn | 2 pfet into MCN | MCN, one unit of M13's 1/2 um |
| vn | 1 pfet | MNR, one unit of MO1's 2/1 um, with R_N of 736.05 um between gate and drain |
| vnc | 1 pfet | MCR, as MC, with R_C of 559.3 um, its source on vn |
| vbp | 1 nfet sink | MBP, one unit of M5, below R_BP of 596.05 um from vin |
| vp | 1 nfet sink | MUR, one unit of MU1, with R_P of 641.55 um between drain and gate |

Each replica shifts its output toward cut-off by the drop of its resistor, which carries the replica's own current. R_B and the shift resistors are res_high_po of the 0.35 um body, whose temperature coefficient ngspice applies, so the corners show the bias as it is at temperature. As res_xhigh_po they had read their 27 C value at every corner, and the block drew 29.4 to 30.8 uA at 125 C, VIN 3.0 V once their lengths were scaled by hand (review of the as-built block, finding 5). V_N is MNR's drain, 0.27 V below its gate, and V_P is MUR's drain, 0.24 V above its gate. The clamp's gate V_NC sits one MCR gate-source voltage less 0.21 V above V_N, so MC stays off at rest and conducts once MO1's gate falls below V_N.

### First stage

M11 and M12, with gates on vref and fb, share their source x and their drain tail. The tail current enters at tail, and M9, whose gate is tail, sinks whatever x must carry, so x sits one follower gate-source voltage below the larger of vref and fb. M1 and M2 are two follower units each and carry twice the tail current at balance. The cascodes M3, M4 (V_BN) and M5, M6 (V_BP) and the loads M7, M8 form the telescopic stage, with the diode on the vref side and the output v1 on the fb side, so that a rise of fb lowers v1. V_BN is made here, as MBN (one unit of M3) above R_BN of 596.05 um of res_high_po into x, so that M1 and M2 keep 0.22 V of drain-source voltage wherever x goes. The architecture's M10 and second I_B source are not needed in this arrangement.

### Second stage and compensation

M16 (16/1 um) drives the pass gate from v1 through the cascode M14 (four units of M5). M13, eight units of MCN, sinks through the cascode M15 (two units of M3). Its gate returns to V_CN through a res_xhigh_po R_QFG of 904.75 um (6.64 MOhm) and follows v1 through C_A, one MIM unit of 0.81 pF.

C_CB (22 units, 17.9 pF) runs from vout to d1, the drain of M1 and source of the cascode M3. R_CC with C_CC (4 units) runs from the pass gate to s6, the source of M6. R_M with C_M (20 units) runs from v1 to the pass gate. R_CC and R_M are res_high_po, 30.1 and 39.9 um of the 0.35 um body, where the architecture names res_xhigh_po. The res_xhigh_po model's body resistance falls with the voltage across it and turns negative some hundred volts across a short resistor, and ngspice settled on such false solutions with R_CC at -28 kV during a supply ramp. A resistor that carries no dc current is where this happened, and res_high_po has no voltage term. Its model also applies its temperature coefficients, which ngspice drops for res_xhigh_po.

The reference paper and the architecture take C_CB into the source of M5. There the current buffer's input is the diode loop of M5 and M7, which C_CB turns into a parallel resonance, and the block rang without decay at IL = 1 mA, C_L = 100 pF at every corner. Into the source of M3 the current of C_CB still reaches v1 through the mirror M7 and M8, inverted as before, but no longer loads that loop. doc/loop.md gives the runs that chose the connection and the values, and what they still miss. The probes benches/probes/load_pulse.sp and benches/probes/tian_probe.sp, which chose the earlier values without a load capacitor, replace each res_xhigh_po by a linear resistor of its tt value (benches/probes/linear_resistors.spice), which keeps ngspice off the false solutions described below. The first of them now pulses every load with C_L of 0 and of 100 pF.

`tclsh benches/probes/load_pulses.tcl` on commit 2839f25 pulsed the load by 1% (10 uA at 10 uA) at tt, 27 C, at ss, fs and sf, -40 C, at ff, fs and sf, 125 C and at ff, -40 C, at VIN 2.0 and 3.0 V, IL 10 uA, 1, 5 and 20 mA and both capacitances, 128 runs. It lists a run as ringing where vout still spans more than 0.1 mV from 25 to 35 us after the pulse ends. One run rings.

| Corner | VIN | IL | C_L | Span 25 to 35 us after the pulse |
|---|---|---|---|---|
| sf, 125 C | 2.0 V | 10 uA | 100 pF | 0.130 mV |

The next largest span of the other 127 runs is 0.048 mV. At tt, 27 C, VIN 3.0 V, IL = 1 mA, C_L = 100 pF, where the block of the first netlist rang at 77 mV peak to peak without decay, no ringing is left. Its span from 10 to 20 us after the pulse starts is 1.37 mV, ten times the late one, so the run decays slowly rather than oscillates. The loop bench reads 31 to 46 degrees at IL = 0 and C_L = 100 pF when hot (doc/loop.md).

### Transient enhancement

MO1 is ten units of 2/1 um from vout to vss, its gate og held at V_N through its own 905.45 um R_QFG and coupled to the pass gate by C_D1 (one unit). MC, 4/1 um from vin to og with its gate on V_NC, is the clamp. MU1 and MU1R are eight units of 1.5/2 um each (12/2 um), with gates held at V_P through their own R_QFG and coupled by C_D2 to vout and to vss. MU1R's current, mirrored 1:1 by MR1 and MR2, is taken from MU1's at the input of MU2, which drives MU3 at 1:2.

## The dc bench

benches/dc.sp powers the block up in one transient and reads every figure where it has settled. vin ramps from 0 to {vdd} in 10 us, and the block rests at IL = 0 until 201 us. The load then rises to 1, 5 and 20 mA with 20 us ramps, each held for 30 us, 30 us and 80 us. At 20 mA vin ramps to 3.0 V in 40 us from 401 us and holds to the end of the run at 541 us. A run at VIN = 3.0 V prints no line regulation. Each hold is read 1 us before the next edge, at 200, 250, 300, 400 and 540 us, and again 5 us earlier. A figure prints only if vout agrees within 0.1 mV at the two times and stays within 0.1 mV between them. The holds are as long as the loop needs with the compensation of doc/loop.md. Its start-up at -40 C and VIN = 3.0 V came within 0.1 mV at about 160 us. At ss, -40 C it settled about 60 us after the step to 20 mA and about 80 us after the vin ramp.

| Figure | Meaning |
|---|---|
| iq_ua | vin current at rest, IL = 0 |
| gate_headroom_v | vin less the pass gate at rest |
| vout_min_v, vout_max_v | least and greatest vout over 0, 1, 5 and 20 mA |
| vout_full_load_v | vout at 20 mA |
| load_reg_mv_per_ma | (vout_max_v - vout_min_v) / 20 mA |
| line_reg_mv_per_v | change of vout at 20 mA from VIN = 2.0 to 3.0 V |

The bench reads only what an extracted block keeps. These are the port voltages, the vin current, the divider current at sense through a 0 V source, the current returned through vss, and the two labelled nets gate and og. The resting drain currents of MO1, MU1 and MU1R (mo1_ua, mu1_ua, mu1r_ua) need the devices by their schematic names, which an extracted netlist renumbers. benches/probes/resting_currents.sp reads them at 200 us, the end of the same rest, on the schematic, and `bin/ldo-sizer verify` prints them from there. No row of the specification names them.

The transient uses Gear integration with a truncation tolerance of 1 (`.options method=gear trtol=1`) and a step of at most 2 us. The truncation error keeps the step short at each edge and through an oscillation, and lets it grow to 2 us in a settled hold. The trapezoidal rule was tried first. At a step of 1 us it left a ripple of 3 mV peak to peak in vout at rest at VIN = 3.0 V that did not decay. At 0.5 us a ring near 2 MHz at 1 mA, which dies within 25 us in sample 1 at tt, 27 C, still rang at 4 mV peak to peak 36 us after the load reached 1 mA. Gear damps what its step does not resolve. Samples at ss, -40 C that oscillate at 1 mA keep their oscillation and stay unmeasured, but one whose slow ring outlasts a hold and one that breaks into oscillation only at a fine step print figures (doc/runtime.md). The bench does not judge the loop's stability, which the loop bench holds.

A dc sweep or a bare operating point is not used, because the res_xhigh_po model gives ngspice false solutions at some corners and samples. The same netlist found vout at 2.04 V with vin at 2.0 V, fb at -1108 V, and a quiescent current of -9.8 mA, each reached without an error in the log. A transient stays on the physical solution far more often. The bench still checks every hold, on ports and labelled nets only, so that the check runs on the extracted block.

| Check | Bound |
|---|---|
| vout | 1.0 V to vin |
| divider current at sense | 0 to 6 uA |
| current returned through vss | 0 to 1 mA |
| pass gate and MO1's gate at the end of the hold | 0 to vin |
| pass gate and MO1's gate at any time before | within 0.5 V of the rails |
| vin current at rest | 0 to 1 mA |

The divider carries 2.6 to 3.5 uA over the resistor corners. fb falls below 0 only above three times that current, 7.8 uA at the high resistor corner, and fb above vout reverses it. The sense current therefore stands for the former check of fb between 0 and vout, which read a net that the top cell does not label. The former check that no res_xhigh_po body saw more than vin read nodes inside the kit's subcircuits, which an extracted netlist does not have, and is dropped. A run that fails any check is repeated with steps of 1.4 and then 1 us, and a hold that is false in all three prints no figure. tests/dc.test runs the bench on a stand-in block, tests/cases/dc_guard_block.spice, held just inside and just outside each bound.

The bench runs by hand from the project's root with `ngspice -b benches/dc.sp`, and `bin/ldo-sizer verify design/ldo.sizes.tcl` runs it through the tool at tt, 27 C, VIN = 2.0 V beside a hand calculation of the quiescent current and vout. doc/runtime.md compares its figures and run times with those of the bench it replaced.

## Results

These come from `signoff run signoff/ldo.toml` in .ci/run on a fresh clone of commit 214d771, whose netlists are written from the sizer's sizes, at the 17 corners of the lock with VIN = 2.0 and 3.0 V, and 30 mismatch samples at tt, 27 C for each supply. The bias resistors are res_high_po and simulated at temperature. The divider and the R_QFG are res_xhigh_po, whose temperature coefficients the simulator does not apply, and doc/temperature.md gives the dc bench with them scaled by hand.

| Row | Limit | Least margin | Where |
|---|---|---|---|
| iq | at most 30 uA | 21.20 uA | ss, 125 C, VIN 3.0 V |
| vout_dropout | at least 1.78 V | 1.7984 V | sf, 125 C |
| vout_low | at least 1.764 V | 1.7984 V | sf, 125 C, VIN 2.0 V |
| vout_high | at most 1.836 V | 1.7996 V | sf, -40 C, VIN 3.0 V |
| vout_low_mc | at least 1.764 V | 1.7871 V | sample 8, VIN 2.0 V |
| vout_high_mc | at most 1.836 V | 1.8088 V | sample 19, VIN 3.0 V |
| load_regulation | at most 0.1 mV/mA | 0.0024 mV/mA | tt, 27 C with high R and C, VIN 3.0 V |
| line_regulation (stretch) | at most 1 mV/V | 0.993 mV/V | sf, 125 C |

Line regulation fails its stretch limit at sf, 125 C with low resistors and capacitors, a crossing outside the lock's corners.

The figures below this paragraph come from the signoff run of commit 4f9eb66, with the bias resistors of res_xhigh_po. Three of the 94 runs repeated their transient after a false solution. In the signoff run of the same netlists made before that commit, the gate headroom at rest ran from 0.320 V (fs, 125 C, VIN 3.0 V) to 0.980 V (sf, -40 C, VIN 2.0 V). MO1 rested at 0.077 to 0.125 uA over the corners, highest at ff, 125 C and 0.119 uA at sf, 125 C, VIN 2.0 V, and MU1 at 0.052 to 0.076 uA. MU1R followed MU1 within 2%. Together the three stay under 0.3 uA at every corner, against the budget's 1.5 uA for the transient enhancement devices.

With the pass device halved to 72 fingers (tests/faults/pass_w_halved.patch), vout at 20 mA falls to 1.7569 V at sf, 125 C and below 1.78 V at one other corner, and signoff catches the fault on the dropout row.

## Not covered

- The loop is not yet held to a phase margin. benches/probes/tian_probe.sp at tt, 27 C, VIN 2.0 V gave 35.8 degrees and 133 kHz at IL = 0, C_L = 100 pF, under the lock's 45 degrees, and 96 to 112 degrees at 1 and 20 mA.
- A fall of vin from 3.0 to 2.0 V in 40 us at 20 mA reached false solutions in all three steps at tt, 27 C (R_QFG of M13 at 33 kV, and fb at 1114 V). The bench no longer makes that step, and the line step bench must meet it.
