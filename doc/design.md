# Design files

design/ldo.tcl holds the design targets and the designer's choices of the block. `bin/ldo-sizer size design/ldo.tcl` reads it, carries out the architecture's design procedure and writes design/ldo.sizes.tcl, from which the netlist writer and the layout scripts take every size. Both files are data only and are never evaluated. Values are in SI units, except widths and lengths, which are in um.

design/ldo.sizes.tcl is generated and says so in its first line. `make` writes a second copy to build/design/ldo.sizes.tcl from the gm/ID tables of the machine, and signoff's `rebuilt` check holds the committed file to it, so a change of target or choice is one run of the sizer.

## Running

`bin/ldo-sizer size DESIGN [--out SIZES]` prints one line for each decision with its basis and then writes SIZES, by default the design file's name with `.sizes.tcl`. It reads the gm/ID tables of build/gmid/ (`make gmid`) and runs its ngspice decks in build/sizer/. A missing table or key, a garbled file or a refused target stops the run before anything is written, and the old sizes file stays as it was. Each refusal names the target that it breaks. The sizer takes about 13 s, of which six runs of the block at rest take 5 s.

`bin/ldo-sizer verify design/ldo.sizes.tcl` checks the sizes by simulation at tt, 27 C, VIN = 2.0 V. It runs the sizer again on design/ldo.tcl and refuses a sizes file that differs from what the sizer writes, so that the model's figures belong to the simulated netlist. It then prints the dc bench beside the hand calculation of the quiescent current and vout, the model's GBW and phase margin at the six load conditions beside the Tian probe of benches/loop.sp, and that probe beside the inductor break of benches/loop_inductor.sp. doc/loop.md describes both benches and gives the comparison.

## Targets

| Key | Value | Meaning |
|---|---|---|
| targets.vin | 2.0 3.0 | input range, V |
| targets.vout | 1.8 | output, V |
| targets.vout_full_load | 1.78 | least output at the lowest vin and the highest load, V |
| targets.vref | 1.2 | reference, V |
| targets.load_currents | 0 1e-3 20e-3 | the loads of the model's conditions, A |
| targets.load_capacitances | 0 100e-12 | the load capacitances of the model's conditions, F |
| targets.iq | 30e-6 | quiescent current limit, A |
| targets.iq_hot | 27e-6 | greatest quiescent current estimated at the hottest temperature and the highest vin, at typical resistors, A |
| targets.load_edge | 1e-6 | the load step's edge from 0 to the largest load, s |
| targets.undershoot, targets.overshoot | 0.3, 0.2 | the load step's limits, V |
| targets.gate_slew | 5e6 | the pass gate's slew in both directions that the large-signal budget asks for, V/s |
| targets.phase_margin | 45 | least phase margin, degrees |
| targets.sigma_vout | 9e-3 | greatest sigma(vout) from mismatch, V |
| targets.temperatures | -40 27 125 | temperatures at which resistor values are worked out |

## Choices and steps

| Step | Keys | What the sizer does |
|---|---|---|
| passives | mim.side | runs gmid/passives.sp at tt, ll and hh for the value per um and the heads of each resistor body, the MIM unit and the end capacitance of res_xhigh_po, and at tt, -40 and 125 C for res_high_po |
| 2, divider | divider.body, current, units, dummies, sigma | unit length in whole squares for the current at 27 C, the current at each temperature with the temperature coefficient applied by hand, and sigma(vout) from the resistor's Pelgrom coefficient, refused above divider.sigma |
| 1, pass device | pass.* | sweeps one finger at the drive corners (gmid/pass_finger.sp) and rounds the count up to whole rows with the margin; at the leakage corners finds the gate voltage for the divider current at the hottest temperature, and refuses a pass.gate_headroom looser than that |
| reference | reference.* | MB1 units from the current density, MB2 as ratio times MB1, and R_B in whole squares of res_high_po from VGS(MB1) - VGS(MB2) in the nfet table with MB2's body effect |
| bias | bias.* | each source in whole mirror units, each replica one unit of the device it biases, each shift resistor in whole squares of res_high_po for its voltage at the table's unit current |
| 3, first stage | first.* | M1 and M2 by gm/ID, M9 and the cascodes by current density, and the shortest load length of the list whose offset referred to vout stays within first.offset_sigma |
| 4, second stage | second.* | M13 in units of the V_CN diode, M16 and the cascodes by current density, and a check that M16 and M14 saturate within the pass gate top |
| 6, quasi-floating gates | qfg.* | each R_QFG in whole squares for the time constant at the geometric middle of the window, judged at tt, both res corners, -40 and 125 C and both combinations, with the coupled fraction |
| 5 and 7, compensation | compensation.* | C_CB in whole MIM units for compensation.gbw; R_CC and R_M of the design file rounded to whole squares of res_high_po; the model evaluated with the rounded values, its margins and p2/z2 printed, and the R_CC that the p2/z2 window needs |
| 8, mismatch | targets.sigma_vout | the divider and the first stage's offset together, refused above the target |
| 10, large-signal budget | targets.load_edge, undershoot, overshoot, gate_slew, trec.swing, trec.rest_budget | runs gmid/detectors.sp at ss and the hottest temperature, where MU1's and MO1's gates sit at their replicas' voltages less the shift, and again opened by trec.swing, and prints the time to each limit, the pass gate's swing, node capacitance and charge, the gate slew down from MU3 and up from the first stage into C_CC and C_M, and the detectors' resting current against trec.rest_budget; nothing of it is judged until the large-signal circuit is chosen |
| quiescent current | targets.iq_hot | writes the sized block to build/sizer/rest/ and runs gmid/block_rest.sp, the dc bench's power-up and rest, at the hottest temperature and the highest vin at the five processes and at tt with low resistors and capacitors, adds the divider's rise by hand, and refuses a greatest estimate at typical resistors above the target |
| 9, simulation | | `bin/ldo-sizer verify`, as above |

The start-up devices and the transient enhancement devices are taken from the design file as they stand.

## Compensation

Step 5 chooses C_CB from compensation.gbw. R_CC, C_CC, R_M and C_M are the design file's, chosen with the loop bench's ring-down at five corners and then run at all 17 (doc/loop.md). compensation.gbw of 95 kHz is what gives the 22 units of C_CB that those runs chose, and it is the target that the loop at IL = 0, C_L = 100 pF needs, where the pass device carries only the divider current. The sizer refuses a compensation in which the model finds a right-half-plane natural frequency. It prints a least margin below targets.phase_margin without refusing, because the model misses the loop bench's probe by more than 10 degrees at five of the six conditions (doc/loop.md).

The p2/z2 window of the architecture needs R_CC of at least 0.722 MOhm, four times 1/gm6 + C3/(C_CB Gm3) at IL = 0 and C_L = 100 pF, where Gm3 is that of the divider current. The design file's 30.9 kOhm gives p2/z2 of 0.15 there and 0.25 at the other conditions. In the runs of doc/loop.md, R_CC of 40 um gave a lower least margin over five corners than 30 um (23.3 against 30.1 degrees, both at ff, 125 C, VIN 3.0 V, IL = 1 mA, C_L = 0), and 100 um gave 12.5 degrees at tt, 27 C with 10 units of C_CB. The window is therefore not met (miss:p2_z2_window in signoff/pending).

## Resistor temperature coefficient

ngspice drops the tc1 and tc2 of res_xhigh_po, so the simulated corners show the divider and reference currents of 27 C at every temperature. The sizer applies the model card's coefficients by hand (body tc1 = -1.47e-3 - 5e-7 rs and tc2 = 2.7e-6, head tc1 = -4.3e-4 and tc2 = -1.3e-5, tnom = 25 C) to the divider current, the reference current and the time constants. The body factor is 1.172 at -40 C and 0.780 at 125 C at the tt sheet of 2000 ohm, the same as a plain ngspice resistor with those coefficients (test size-1.1). res_high_po keeps its coefficients in ngspice, and the sizer reads it at -40 and 125 C from the passives run there (test size-9.1). Every resistor whose value sets a bias current or shift is therefore res_high_po, R_B and the shift resistors as well as R_CC and R_M, and only the divider and the R_QFG are res_xhigh_po.

The quiescent current at the hottest temperature is a simulation of the block at rest with its res_high_po at temperature, plus the divider's rise from its 27 C current, which the simulation leaves out. The R_QFG carry no dc current. `make temperature` runs the dc bench with every res_xhigh_po length scaled instead (doc/temperature.md), and the estimate at ss, 125 C, VIN 3.0 V lies within 10% of it (test size-11.9).

## Results of the committed design file

From `bin/ldo-sizer size design/ldo.tcl` on commit b05a026, which wrote the committed design/ldo.sizes.tcl, and on commit 028386a for the large-signal budget, which left the sizes as they were.

| Figure | Value |
|---|---|
| pass device | 144 fingers of 20/0.5 um in two rows, 175.6 uA per finger at sf, 125 C, VSG 1.7 V, VSD 0.2 V |
| pass gate top | vin - 0.333 V at fs, 125 C, VSD 1.2 V, for 3.85 uA |
| divider | three units of 1.41 by 135.36 um, 2.56 uA at -40 C, 3.02 uA at 27 C, 3.85 uA at 125 C |
| reference current | 0.66 uA by the table, R_B of 147.35 um of res_high_po (147.6 kOhm), 0.679 uA at -40 C and 0.622 uA at 125 C with R_B's coefficient alone |
| shift resistors | R_N 736.05 um, R_C 559.3 um, R_BP and R_BN 596.05 um, R_P 641.55 um of res_high_po, each at 0.33 uA |
| R_QFG | 904.75 um for M13 and 905.45 um for MO1 and MU1, 6.64 MOhm, 5.68 to 5.73 us at tt, 27 C and 3.41 to 8.78 us over all points |
| C_CB | 22 units, GBW = Gm1/C_CB of 93.5 kHz |
| R_CC, C_CC, R_M, C_M | 30.1 um (30.9 kOhm), 4 units, 39.9 um (40.7 kOhm), 20 units |
| model margin | least 57.9 degrees at IL = 1 mA, C_L = 0, at a second crossing near 40 MHz, and 77.2 degrees at IL = 0, C_L = 100 pF |
| sigma(vout) | 4.86 mV, 2.47 mV from the divider and 4.19 mV from the first stage |
| large-signal budget | 54.8 ns to the undershoot limit and 44.7 ns to the overshoot limit; a gate swing of 0.751 V on 23.1 pF, 17.4 pC; gate slew 0.127 V/us down and 0.135 V/us up against 5 V/us, which needs 97.4 uA into the 19.5 pF of C_CC and C_M; detectors at rest 0.51 uA at ss, 125 C against 1.5 uA |
| quiescent current at 125 C, VIN 3.0 V | 19.9 to 22.0 uA over the five processes, the greatest at ss, 25.8 uA at tt with low resistors and capacitors, each with about 0.83 uA of the divider's rise |

The divider's estimate of 2.47 mV lies within 20% of 100 mismatch samples of the divider alone, which give 2.42 mV (test size-7.1, tests/cases/divider_mismatch.sp).

`bin/ldo-sizer verify design/ldo.sizes.tcl` on the same sizes gave these dc figures at tt, 27 C, VIN = 2.0 V.

| Figure | Hand | Simulated |
|---|---|---|
| quiescent current | 13.89 uA | 15.29 uA |
| vout at IL = 0 | 1.8 V | 1.7995 V |

Its comparison of the model's loop with the loop bench's probe and with the inductor break is in doc/loop.md.
