# Layout

The cells are drawn by Magic Tcl scripts in layout/ from design/ldo.sizes.tcl. `make layout` runs each script in batch and writes build/gds/CELL.gds. Devices come from Magic's generators for the kit, and everything else is painted.

## Nets that the benches read

Under a layout fault signoff can probe only the nets that the top cell labels, and a bench that reads a missing net loses its run with every figure in it. The top cell `ldo` must therefore label these inner nets on metal, beside its five ports.

| Net | Node in the schematic | Read by |
|---|---|---|
| pass gate | xldo.gate | benches/dc.sp, benches/load_step.sp, benches/load_step_fast.sp, benches/line_step.sp, benches/startup.sp |
| MO1's gate | xldo.xtrec.og | benches/dc.sp, benches/load_step.sp, benches/load_step_fast.sp, benches/line_step.sp |

A bench that reads another inner net adds it to this table, and the top cell's script labels it.

## ldo_pass

The pass device MP is a sky130_fd_pr__pfet_g5v0d10v5 of 144 fingers, each 20 um wide and 0.5 um long, 2.88 mm in all. The fingers stand in two rows of 72 with shared source and drain strips, which gives an array of 58 by 42 um and a cell of 66.0 by 47.8 um. One row would be 115 by 20 um and three rows 38 by 64 um. The second row is mirrored, so the drain halves of both rows meet under one vout strap in the middle of the array and the source halves lie under two vin straps at the outer edges.

| Port | Layer | Net |
|---|---|---|
| vout | metal5, at the middle of the vout strap | drains |
| gate | metal2, on the right edge | gates |
| vin | metal5, on the vin connector at the left | sources, body, n-tap guard ring |
| vss | metal1, on the p-tap ring | substrate |

An n-tap strip between the rows and the n-tap guard ring around the array tie the well to vin, and a p-tap ring on vss surrounds both. The guard ring is the only n-tap within the 15 um of the latch-up rule LU.3 for the outer edge of each row, so the kit's DRC in signoff fails as well as the project's guard ring check when the ring is removed. The tap strips carry contacts every six fingers (4.74 um), and the guard ring is stacked to the straps only under the vin connector. Both choices keep the well network of the extracted netlist small, as doc/runtime.md records.

Each finger's gate is contacted at its inner end. Two metal1 buses along the rows meet in a bar at the right, and the gate leaves on metal2.

Every source and drain strip carries metal1 to metal3 over its whole length, with via3 into the strap of its own net and via4 between the metal4 and metal5 straps.

### Straps

The straps are metal4 and metal5 stacked. The kit gives its current density limits in the technology LEF of sky130_fd_sc_hd, as DCCURRENTDENSITY AVERAGE of LAYER met4 and met5 at Tj = 90 C. These are 6.8 mA/um on metal4 and 10.17 mA/um on metal5, with 0.48 mA for each via3 cut and 2.49 mA for each via4 cut. No such table was found in the SkyWater SKY130 documentation, and no limit is given there for 125 C.

| Strap | Width | Current at 20 mA load | Metal4 limit at 90 C |
|---|---|---|---|
| vout | 20.6 um | 20 mA | 140 mA |
| vin, each of two | 12.0 um | 10 mA | 82 mA |
| vin connector, left edge | 3.47 um | 10 mA each way from the pin | 23.6 mA |

The metal5 layer above each strap carries 1.5 times the metal4 figure again.

## ldo_divider

The feedback divider is three sky130_fd_pr__res_xhigh_po units with the 1.41 um body, each 135.36 um long and 199 kOhm at tt, 27 C. R_F1 is one unit from sense to fb and R_F2 is two units in series from fb to vss. The units stand side by side on a 1.89 um pitch in one row, with R_F1 between the two halves of R_F2 and a dummy at each end whose ends and body are on vss. A p-tap ring on vss surrounds the row. The cell is 10.5 by 145.5 um.

| Port | Layer | Net |
|---|---|---|
| sense | metal2, at the top | top of R_F1 |
| fb | metal2, at the bottom | R_F1 to R_F2 |
| vss | metal1, on the p-tap ring | bottom of R_F2, dummies, substrate |

The middle node of R_F2 crosses over R_F1 on metal2, and a metal1 strap joins the two fb ends. benches/divider_op.sp holds sense at 1.8 V at tt, 27 C. Run as `ngspice -b benches/divider_op.sp`, and again with build/extracted/ldo_divider.spice from `signoff extract signoff/ldo.toml ldo_divider` in place of the schematic, it gave these figures on commit d517b55. A hand calculation of 1.8 V across three units of 200 kOhm gives 3.0 uA and 1.2 V.

| Netlist | Divider current | fb |
|---|---|---|
| cells/ldo_divider.spice | 3.0002 uA | 1.2002 V |
| extracted | 3.0001 uA | 1.2001 V |

Magic's DRC must not run in a layout script before `gds write`, because after it has run `gds write` leaves out the URPM layer and the resistors read back as res_generic_po. The scripts leave DRC to signoff.
