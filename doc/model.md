# Equation model

The equation model in tcl/ldosizer/model.tcl describes the block at one corner and one input voltage by the small-signal parameters of its stages. It needs neither the gm/ID tables nor a netlist, so the sizer can call it with any trial design. It prints the closed-form terms of "Three-Stage CMOS LDO with Optimized Power and Dynamic Performance for Portable Devices" (section 2), solves the small-signal network of the same paper's Figure 4 for GBW and phase margin at each load condition, and counts the right-half-plane natural frequencies of that network. tcl/ldosizer/fom.tcl computes the paper's figures of merit from measured figures.

`bin/ldo-sizer model FILE` prints every term with its unit. A missing or garbled file or key, an impossible value, or a loop gain that never crosses unity on the frequency grid ends the command with an error and exit status 1, before anything is printed.

## Parameter file

The file is a Tcl dict of data in the form of the sizes file. A `#` after white space starts a comment, so each value can carry its source beside it on the same line. All values are in SI units.

| Key | Meaning | Unit |
|---|---|---|
| vref | reference voltage | V |
| divider.r_f1, divider.r_f2 | feedback divider, sense to fb and fb to vss | ohm |
| first.gm, first.r, first.c | Gm1, R1 and C1 of the first stage at its output v1 | S, ohm, F |
| buffers.gm_icb | input conductance of the inverting current buffer at the source of M3 | S |
| buffers.gm_mirror | transconductance of each of the mirror devices M7 and M8 | S |
| buffers.c_mirror | capacitance at the mirror node, the gates of M7 and M8 with the drains there | F |
| buffers.gm_6 | input conductance of the common-gate buffer M6 | S |
| second.gm, second.r, second.c | Gm2, R2 and C2 of the second stage at the pass gate v2, without the pass gate's own capacitance | S, ohm, F |
| pass.IL.gm, pass.IL.r | Gm3 and output resistance of the pass device at load current IL in A | S, ohm |
| pass.IL.c_gate, pass.IL.c_drain | gate capacitance and drain capacitance of the pass device at IL | F |
| compensation.c_cb, r_cc, c_cc, r_m, c_m | C_CB, R_CC, C_CC, R_M and C_M | F, ohm |
| load_capacitances | list of C_L values | F |
| ea_load | load of the error amplifier for its own margin | F |
| grid.from, grid.to, grid.per_decade | optional loop gain grid, 0.01 Hz to 10 GHz at 10 points per decade by default | Hz |

The load conditions are every load current of `pass` with every value of `load_capacitances`. R3 in the closed forms is the pass device's output resistance in parallel with the divider, and C3 is its drain capacitance plus C_L.

tests/cases/model_first_cut.tcl holds the first-cut design at tt, 27 C and VIN = 2.0 V with the source of each value beside it.

## Closed-form terms

| Term | Expression | Printed in |
|---|---|---|
| V_OUT | (1 + R_F1/R_F2) V_REF | V |
| beta | R_F2/(R_F1 + R_F2) | |
| A_DC | beta Gm1 R1 Gm2 R2 Gm3 R3 | dB, per condition |
| GBW | Gm1/C_CB | kHz |
| p1 | 1/(R1 C_CB Gm2 R2 Gm3 R3) | Hz, per condition |
| p2 | 1/(R_CC C_CC + C_CC/gm6 + C_CC C3/(C_CB Gm3)) | kHz, per condition |
| z1 | gmICB/C_CB | kHz |
| z2 | 1/(R_CC C_CC) | kHz |
| p2/z2 | | per condition, marked when outside 0.8 to 1.0 |

These terms are the sizer's starting point. p2/z2 is always below 1, since the denominator of p2 holds R_CC C_CC and two positive terms. The window of 0.8 to 1.0 is the sizer's rule, and the model only marks a ratio outside it.

## Small-signal network

The network has one node per stage output and one per compensation branch. Each stage is a transconductance into a resistor and a capacitor to ground.

| Node | Elements |
|---|---|
| fb | R_F1 from sense, R_F2 to ground |
| v1 | Gm1 from fb, inverting, R1, C1 |
| v2 (pass gate) | Gm2 from v1, inverting, R2, C2 plus the pass gate capacitance |
| out (vout) | Gm3 from v2, inverting, the pass device resistance, its drain capacitance plus C_L |
| icb | C_CB from out, 1/gmICB to ground, and the current gmICB v(icb) that M3 passes to the mirror node |
| mirror | 1/gm_mirror of the diode M7 to ground, c_mirror, and the current gm_mirror v(mirror) that M8 draws from cb6 |
| cc, cb6 | R_CC from v2 to cc, C_CC from cc to cb6, 1/gm6 to ground, and the current gm6 v(cb6) delivered into v1 |
| damping | R_M from v1, C_M to v2 |

The outer loop runs from out through C_CB, M3, the mirror and M6 into v1, so it is negative feedback around the two inverting stages that follow. The inner loop runs from the pass gate through R_CC, C_CC and the non-inverting buffer M6 into v1, around the second stage alone.

The paper's text names R_M and C_M as damping of the high-frequency poles without saying where they connect, and its figures were not copied. The model places them in series across the second stage, from v1 to the pass gate, where a compensation capacitor with a series resistor usually sits. This is the project's reading, and the first-cut values were chosen with it.

The transient enhancement circuit is not in the network. At rest MU1, MU1R and MO1 carry about 50 nA each, so their transconductance is about 1 uS each, against 63.5 uS of the pass device at IL = 0. The pass device's gate-to-drain capacitance is not a separate element either, as in the paper's model.

## Return ratio and phase margin

The loop is cut between out and sense, where the loop bench places its probe. The model eliminates every other node and reads the two-port admittances y11, y12, y21 and y22 of the cut, with sense as port 1 and out as port 2. The return ratio is

T = (y21 - y12) / (y11 + y22 + 2 y12),

which is the figure that a Tian probe at the same cut measures. It is positive at DC for negative feedback. Each frequency is solved as a real system of twice the size with tcllib's math::linearalgebra::solvePGauss.

GBW is the first frequency at which |T| falls through 1, found on the grid and refined by 20 bisections in log frequency. The phase margin is 180 degrees plus the unwrapped phase of T there, and where |T| falls through 1 more than once, it is the least over those crossings. The least margin over the load conditions is printed with the condition that sets it.

Test model-7.1 builds the first-cut network at IL = 20 mA, C_L = 100 pF as a SPICE netlist and measures it with two AC runs of a Tian probe in ngspice (tests/cases/model_tian.sp). GBW agrees within 0.5% and the margin within 0.5 degrees.

## Right-half-plane count

A margin read at one cut shows stability only when the network with that cut open has no natural frequency in the right half plane, because the C_CB loop and the inner loop stay closed when the divider path is cut. The natural frequencies are the zeros of det Y(s), the determinant of the nodal matrix. The model counts the zeros in the right half plane by the argument principle. For a real polynomial of degree n with k such zeros, the phase of det Y(jw) changes by (n - 2k) pi/2 from w = 0 to infinity.

The walk starts at DC and runs from 1 nHz to 10 PHz at 8 points per decade. A phase step of more than 30 degrees between two points is split at their geometric middle, up to 30 times, so a lightly damped pair is followed and not jumped. The degree n is the slope of |det Y| over the last decade. The count is refused when the first point has already moved away from DC, when the slope at the top is not a whole number, or when the turn does not give a whole k between 0 and n.

The cut is open when sense is held at ground and closed when sense is joined to out. Since sense carries only the divider, holding it at ground leaves the natural frequencies of the rest of the network as they are with sense open. A zero with the cut closed is an unstable closed loop. A zero with the cut open makes the margin meaningless. Either marks the condition unstable in the printout, whatever its margin.

Test model-7.2 compares the closed-cut count at IL = 0, C_L = 0 with the poles that ngspice's pole-zero analysis finds in the same netlist (tests/cases/model_poles.sp), once for the first cut, which has none, and once for a compensation that leaves two.

## Terms printed and not judged

| Term | Network |
|---|---|
| margin without compensation | the network at the lightest load with C_CB, C_CC and C_M set to zero, at each C_L. The paper reports that the loop is then unstable at IL = 0. |
| error amplifier margin | the first and second stages with their inner compensation, v2 loaded by ea_load instead of the pass gate, fed back in unity gain to the reference input, with vout held at ground so that C_CB loads only its buffer. The paper gives 60 degrees at 20 pF. |

Each is printed with its unity-gain frequency and its closed-cut count.

## Figures of merit

`bin/ldo-sizer fom FILE` reads measured figures as a dict in SI units and prints the three figures of merit of the paper's section 3.3. They are printed and not judged.

| Figure | Expression | Printed in |
|---|---|---|
| K | t_edge / t_edge_least | |
| gamma | (iq + il_min) / iq | |
| FOM1 | K delta_vout iq / il | mV |
| FOM2 | t_settle iq / il gamma | ns |
| FOM3 | 1000 c_load lnr ldr iq / il | fs |

The inputs are delta_vout (V), t_edge and t_edge_least (s), iq, il and il_min (A), t_settle (s), c_load (F), lnr (V/V) and ldr (V/A). A missing, unknown or garbled input, a negative value, a zero il, iq or edge time, and an edge time below the least one compared are refused. tests/cases/fom_reference_paper.tcl holds the paper's own column of its Table 2, which gives FOM1 = 0.0613 mV, FOM2 = 0.560 ns and FOM3 = 0.00104 fs against the table's 0.06 mV, 0.55 ns and 0.001 fs (tests fom-1.1 and fom-1.2).

## First cut

`bin/ldo-sizer model tests/cases/model_first_cut.tcl` prints these margins for the first-cut design at tt, 27 C and VIN = 2.0 V.

| IL | C_L | GBW | Phase margin | Right-half-plane zeros, cut open and closed |
|---|---|---|---|---|
| 0 | 0 | 296 kHz | 125.4 degrees | 0, 0 |
| 0 | 100 pF | 147 kHz | 58.5 degrees | 0, 0 |
| 1 mA | 0 | 328 kHz | 132.7 degrees | 0, 0 |
| 1 mA | 100 pF | 329 kHz | 82.7 degrees | 0, 0 |
| 20 mA | 0 | 110 kHz | 107.5 degrees | 0, 0 |
| 20 mA | 100 pF | 110 kHz | 107.5 degrees | 0, 0 |

The least margin is at IL = 0, C_L = 100 pF, the condition that design step 5 of the architecture names. Without C_CB, C_CC and C_M the loop at IL = 0 has two right-half-plane zeros with the cut closed, as the paper reports an unstable loop there. The error amplifier alone has 78.8 degrees at 20 pF, against the paper's 60 degrees for its own design.

The pass device rows come from one ngspice run of a finger. The gm and gds of the error amplifier devices come from the gm/ID tables, and C1 and C2 are estimates. C_CB, R_CC, C_CC, R_M and C_M were chosen by trials of the model and rounded. p2/z2 lies between 0.12 and 0.37 with these values, outside the sizer's window. With R_CC raised to 2.1 MOhm and C_CC at 0.05, 0.2 or 1 pF, which brings p2/z2 to between 0.80 and 0.95, the network stays stable but the least margin falls to 41 degrees. The first cut is a starting point for the sizer and is not a signed-off design.
