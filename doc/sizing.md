# Sizing data

The sizer reads two kinds of single-device data, the gm/ID tables of both 5 V devices and a drive and leakage sweep of one pass device finger. Both come from ngspice decks in gmid/ run on the kit's combined model library.

## gm/ID tables

`make gmid` runs gmid/nfet.sp and gmid/pfet.sp at six lengths and writes twelve tables, build/gmid/DEVICE_L.tsv, which are never committed. Each table is one DC sweep of a single W = 10 um device at tt, 27 C, with VSB = 0 and |VDS| = 0.9 V. VGS runs from 0 to 3.0 V in 10 mV steps, so a table has 301 rows. Each run has its own folder under build/gmid/run/ and one ngspice thread, and `make -j` runs them side by side.

| Device | Deck | Lengths, um |
|---|---|---|
| nfet (sky130_fd_pr__nfet_g5v0d10v5) | gmid/nfet.sp | 0.5, 0.6, 0.8, 1, 2, 4 |
| pfet (sky130_fd_pr__pfet_g5v0d10v5) | gmid/pfet.sp | 0.5, 0.6, 0.8, 1, 2, 4 |

A table is a tab-separated file with a comment line naming its generator, a header line, and these columns. For the pfet, vgs and vdsat are magnitudes, so vgs is VSG.

| Column | Quantity | Unit |
|---|---|---|
| vgs | gate-source voltage | V |
| id_w | drain current per width | A/um |
| gm_id | gm/ID | S/A |
| gm_gds | intrinsic gain gm/gds | |
| ft | gm / (2 pi Cgg) | Hz |
| cgg_w | gate capacitance per width | F/um |
| vdsat | saturation voltage of the model | V |

`bin/ldo-sizer table DEVICE L OUTPUT` runs one sweep. It writes the table only after reading it back whole, so a failed ngspice run, an ngspice error, a short or empty table, a garbled row or a missing column fails the make target with a message that names the file, and leaves no table behind.

## Lookups

`ldosizer::gmid::lookup DEVICE L GM_ID` returns every column at a given gm/ID, and `bin/ldo-sizer gmid DEVICE L GM_ID` prints it. Within a table the columns are interpolated linearly in gm/ID. Between two tabulated lengths each column is interpolated linearly in L from the rows of both neighbours at the same gm/ID. The interpolation is the project's own, because it must walk a falling branch and interpolate ID/W in its logarithm, which tcllib's math::interpolate does not do. Nothing is extrapolated, so a length outside 0.5 to 4 um and a gm/ID outside the table are refused.

gm/ID is not single-valued in VGS. It rises from VGS = 0, where junction leakage sets the current, to a peak and falls from there to 3.0 V. The reader keeps only the branch over which gm/ID falls without a break up to 3.0 V and takes its first row as the peak. It refuses a request above 95% of that peak, and the message names the table, the peak and the request. At L = 0.5 um the nfet is flat within 1% from about 0.2 to 0.7 V, so a request in that range would otherwise find rows whose ID/W differ by more than three decades.

| Device | L, um | Peak, S/A | At VGS, V | Least gm/ID, S/A |
|---|---|---|---|---|
| nfet | 0.5 | 18.17 | 0.46 | 0.469 |
| nfet | 1 | 18.79 | 0.76 | 0.516 |
| nfet | 4 | 18.40 | 0.74 | 0.537 |
| pfet | 0.5 | 21.54 | 0.50 | 0.507 |
| pfet | 2 | 24.03 | 0.65 | 0.567 |
| pfet | 4 | 21.27 | 0.67 | 0.581 |

The figures come from the tables of `make gmid`. The nfet at L = 4 um has a second, higher maximum of 25.7 S/A at VGS = 0.23 V, where the current is about 1 pA/um. The kept branch leaves it out with the rest of the weak-inversion part.

A device deeper in weak inversion than the ceiling is sized by its current density. `ldosizer::gmid::lookup_current DEVICE L ID_W`, or `bin/ldo-sizer gmid DEVICE L --id-w ID_W`, returns the row at a given ID/W, interpolated linearly in the logarithm of ID/W. It serves the part of the table over which ID/W rises without a break up to 3.0 V. The pfet at L = 2 um loses its first three rows to that rule, since its drain leakage falls as the gate first turns on.

At L = 0.5 um the nfet gives VGS = 0.860 V and ID/W = 1.59 uA/um at 15 S/A. The test suite compares the table with a second simulation at VGS = 0.86 V, a central difference of the drain current over 4 mV, for both devices.

## Pass device

Design step 1 sizes the pass device MP from one 20 um finger. gmid/pass_finger.sp holds the finger's source and body at vin and sets its gate and drain from the source. It prints the finger current at VSG = 1.7 V and VSD = 0.2 V, and the VSG at which the finger carries a given current at VSD = 0.2 and 1.2 V. `bin/ldo-sizer pass SIZES` runs it at every corner below, each run in its own folder under build/pass/, and prints both results with the corner that set them.

| Result | Corners | Rule |
|---|---|---|
| finger count | ss and sf at -40 and 125 C | 20 mA with a 25% margin at the weakest corner, rounded up |
| top of the pass-gate range | ff and fs at 125 C, VSD 0.2 and 1.2 V | the least VSG at which the whole device carries the 3.9 uA divider current |

With L = 0.5 um the run on design/ldo.sizes.tcl gave these figures.

| Corner | Finger current at VSG 1.7 V, VSD 0.2 V |
|---|---|
| ss, -40 C | 198.6 uA |
| ss, 125 C | 180.9 uA |
| sf, -40 C | 183.5 uA |
| sf, 125 C | 175.6 uA |

The weakest corner is sf, 125 C, and 25 mA needs 143 fingers there, 2.86 mm. At 143 fingers the device carries 3.9 uA at these gate voltages.

| Corner, 125 C | VSG at VSD 0.2 V | VSG at VSD 1.2 V |
|---|---|---|
| ff | 0.413 V | 0.377 V |
| fs | 0.369 V | 0.335 V |

The second stage must therefore pull the pass gate up to VIN - 0.335 V, set by fs, 125 C at VSD = 1.2 V, which is VIN = 3.0 V.

### First-cut sizes against the sweep

| First-cut number | Sweep | Holds |
|---|---|---|
| MP of 150 fingers of 20 um, 3.0 mm | 143 fingers, 2.86 mm | yes, with 4.9% more than the 25% margin |
| 3.0 mm carries 26 to 28 mA at VSG 1.7 V, sf, 125 C | 150 x 175.6 uA = 26.3 mA | yes |
| MP current at VSG 0.5 V, VSD 1.2 V, 125 C: fs 54, ff 29, tt 12, ss 5.1 uA | 54.3, 28.6, 12.1, 5.10 uA for 150 fingers | yes |
| VSG for 3.9 uA at 125 C: fs 0.32, ff 0.36, tt 0.41, ss 0.47 V | 0.332, 0.374, 0.429, 0.483 V at VSD 1.2 V for 150 fingers | about 15 mV low, so the first cut asked slightly more of the second stage than needed |
| pass gate top about VIN - 0.25 V | VIN - 0.335 V | yes, the first cut keeps 85 mV in hand |

The VSG figures for 150 fingers come from gmid/pass_finger.sp run at each corner, 125 C, with leak = 26 nA per finger. The currents at VSG = 0.5 V come from tests/cases/pass_array_point.sp, which includes the committed 150-finger `ldo_pass` netlist, run with vsg = 0.5 and vsd = 1.2. Both were run through ldosizer::ngspice::run. The test suite compares the finger with the committed 150-finger `ldo_pass` netlist at two points, the drive at sf, 125 C and the divider current at the swept VSG at fs, 125 C.

The sweep takes the pass device's length from the sizes file and holds the other targets (20 mA, 25%, VSG 1.7 V, VSD 0.2 V, 3.9 uA) in ldosizer::pass until the design targets file holds them.
