# Design files

design/ldo.tcl holds the design targets and the designer's choices of the block. `bin/ldo-sizer size design/ldo.tcl` reads it, carries out the architecture's design procedure and writes a sizes file in the form of design/ldo.sizes.tcl. Both files are data only and are never evaluated. Values are in SI units, except widths and lengths, which are in um.

The committed design/ldo.sizes.tcl is still the hand-written file that signoff holds to the dc rows. The sizer's output differs from it in the pass device (144 fingers, in two rows, against 150), in R_B (20.3 against 20 um) and in each R_QFG (905 against 813 um). Until that output has been signed off, the sizer writes to a file named by `--out`, and signoff's `rebuilt` check does not yet hold the sizes file.

## Running

`bin/ldo-sizer size DESIGN [--out SIZES]` prints one line for each decision with its basis and then writes SIZES, by default the design file's name with `.sizes.tcl`. It reads the gm/ID tables of build/gmid/ (`make gmid`) and runs its ngspice decks in build/sizer/. A missing table or key, a garbled file or a refused target stops the run before anything is written, and the old sizes file stays as it was. Each refusal names the target that it breaks.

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
| targets.phase_margin | 45 | least phase margin, degrees |
| targets.sigma_vout | 9e-3 | greatest sigma(vout) from mismatch, V |
| targets.temperatures | -40 27 125 | temperatures at which resistor values are worked out |

## Choices and steps

| Step | Keys | What the sizer does |
|---|---|---|
| passives | mim.side | runs gmid/passives.sp at tt, ll and hh for the value per um and the heads of each resistor body, the MIM unit and the end capacitance of res_xhigh_po |
| 2, divider | divider.body, current, units, dummies, sigma | unit length in whole squares for the current at 27 C, the current at each temperature with the temperature coefficient applied by hand, and sigma(vout) from the resistor's Pelgrom coefficient, refused above divider.sigma |
| 1, pass device | pass.* | sweeps one finger at the drive corners (gmid/pass_finger.sp) and rounds the count up to whole rows with the margin; at the leakage corners finds the gate voltage for the divider current at the hottest temperature, and refuses a pass.gate_headroom looser than that |
| reference | reference.* | MB1 units from the current density, MB2 as ratio times MB1, and R_B from VGS(MB1) - VGS(MB2) in the nfet table with MB2's body effect |
| bias | bias.* | each source in whole mirror units, each replica one unit of the device it biases, each shift resistor for its voltage at the table's unit current |
| 3, first stage | first.* | M1 and M2 by gm/ID, M9 and the cascodes by current density, and the shortest load length of the list whose offset referred to vout stays within first.offset_sigma |
| 4, second stage | second.* | M13 in units of the V_CN diode, M16 and the cascodes by current density, and a check that M16 and M14 saturate within the pass gate top |
| 6, quasi-floating gates | qfg.* | each R_QFG in whole squares for the time constant at the geometric middle of the window, judged at tt, both res corners, -40 and 125 C and both combinations, with the coupled fraction |
| 5, compensation | compensation.* | C_CB in whole MIM units for compensation.gbw, and the model's margins and p2/z2 with the design file's R_CC, C_CC, R_M and C_M |
| 8, mismatch | targets.sigma_vout | the divider and the first stage's offset together, refused above the target |

The start-up devices and the transient enhancement devices are taken from the design file as they stand. Step 5 chooses only C_CB so far. R_CC, C_CC, R_M and C_M remain the values that the load-pulse probe left settled (doc/block.md), because the model's least margin with them, 31.1 degrees at IL = 1 mA and C_L = 0, disagrees with benches/probes/tian_probe.sp, which gave 96 to 112 degrees at 1 and 20 mA. Step 9 is `bin/ldo-sizer verify`.

## Resistor temperature coefficient

ngspice drops the tc1 and tc2 of res_xhigh_po, so the simulated corners show the divider and reference currents of 27 C at every temperature. The sizer applies the model card's coefficients by hand (body tc1 = -1.47e-3 - 5e-7 rs and tc2 = 2.7e-6, head tc1 = -4.3e-4 and tc2 = -1.3e-5, tnom = 25 C) to the divider current, the reference current and the time constants. The body factor is 1.172 at -40 C and 0.780 at 125 C at the tt sheet of 2000 ohm, the same as a plain ngspice resistor with those coefficients (tests/size.test). res_high_po, used for R_CC and R_M, keeps its coefficients in ngspice.

## Results of the committed design file

From `bin/ldo-sizer size design/ldo.tcl --out build/sizer/ldo.sizes.tcl` on the tables of this machine.

| Figure | Value |
|---|---|
| pass device | 144 fingers of 20/0.5 um, 175.6 uA per finger at sf, 125 C |
| pass gate top | vin - 0.333 V at fs, 125 C, VSD 1.2 V, for 3.85 uA |
| divider current | 2.56 uA at -40 C, 3.02 uA at 27 C, 3.85 uA at 125 C |
| reference current | 0.66 uA by the table, 148.8 kOhm of R_B |
| R_QFG time constants | 5.68 to 5.73 us at tt, 27 C, 3.41 to 8.78 us over all points |
| C_CB | 5 units, GBW = Gm1/C_CB of 411 kHz |
| sigma(vout) | 4.86 mV, 2.47 mV from the divider and 4.19 mV from the first stage |
