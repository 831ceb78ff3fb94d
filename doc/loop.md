# Loop benches

Two decks measure the main loop of `ldo`. benches/loop.sp is the bench that signoff runs for the phase_margin and psrr_1k rows. benches/loop_inductor.sp breaks the same loop another way at tt, 27 C and serves only to check the first. `bin/ldo-sizer verify` runs both and sets them beside the equation model.

## The loop bench

The block's sense port carries only the divider current, so the deck breaks the loop there. A voltage source between sense and vout and a current source into vout form a Tian probe, and the return ratio comes from one ac run with each source. The deck runs six load conditions in one ngspice run, C_L = 0 and then 100 pF, each at IL = 0, 1 mA and 20 mA.

| Figure | Printed | Meaning |
|---|---|---|
| pm_deg | six times, in the order of the conditions | the lower of the probe's margin and the ring-down margin, judged by phase_margin |
| gbw_khz | six times | the first unity crossing of the return ratio |
| probe_pm_deg | six times | the probe's least margin over every unity crossing |
| psrr_1k_db | at IL = 0 and 20 mA with 100 pF | vin to vout at 1 kHz with the loop closed, judged by psrr_1k |

The probe's margin is read at every crossing of 0 dB, from above and from below, and the least one counts. A loop whose gain peaks above 0 dB again at a few megahertz is therefore not passed on its first crossing. Where the return ratio has no crossing between 1 Hz and 1 GHz the deck says so and takes a margin of 0.

### Ring-down

A probe at sense cannot see a loop that does not pass through the divider, such as the inner loop through C_CB and the current buffer. The deck therefore runs one transient for each C_L that powers the block up from zero, with vin ramped over 10 us, and then steps the load by 10 uA at IL = 0 and by 1% at 1 and 20 mA, up and back down after 20 us. The first pulse comes at 80 us, after the slowest corner has settled from its start-up. After each edge it walks vout and records its extremes, each only once vout has turned back from it by 0.5% of the window's largest excursion. The swing into the first and the second extreme of the same sign, one period apart, gives the decay ratio r, the damping ratio follows as zeta = d / sqrt(4 pi^2 + d^2) with d = -ln r, and the phase margin of a second-order loop with that damping is atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)). A ringing whose second swing is not smaller than its first gives 0. A response with fewer than four extremes in the window is too damped to read, and the probe's margin stands. Each condition takes the lower of its two edges, and the deck prints a line naming whether pm_deg came from the probe or from the ring-down.

The 10 uA step at IL = 0 is not a small signal. With C_L = 100 pF it moves vout by 60 to 160 mV, because the pass device then carries only the divider's 3 uA and the first stage leaves its linear range. That reading is a large-signal one, and at sf, 125 C it lies a few degrees below the probe's.

### Operating point

ngspice's gmin stepping lands on false solutions of this block at some corners, with about a kilovolt across a divider unit where the res_xhigh_po model turns negative, and source stepping trips over the same model's power terms. The deck therefore finds each operating point by a transient of 150 us from all nodes at zero with the sources ramped over 10 us (`optran`), long enough for the slowest start-up with the compensation below, which 60 us was not at ff, 125 C, VIN 2.0 V with loads, and repeats it with a 130 ns and a 70 ns step where the point is false. The load of the ac runs is a transconductance from a 1 V source, so that it ramps with the supplies. A point is false where vout lies outside 1.7 to 1.9 V, the vin current outside IL to IL + 1 mA, or the divider current outside 1 to 10 uA. Before each pulse the transient must hold vout within 1.7 to 1.9 V as well.

A power-up that leaves vout outside 1.7 to 1.9 V before any first pulse is run again with a 13 ns step in place of 20 ns. The ring-down transients do not start from an operating point. A transient started from one, found in the same way, began at some corners in a false solution other than the one that the op command had found, with vout above vin or below ground, so the transient now starts with every node at zero and vin ramped by a pwl that the deck sets with `alter` after the ac runs. The deck also selects ngspice's Sparse solver over the KLU that signoff sets for every simulation, since with KLU its transient operating points failed at 125 C (doc/runtime.md).

A condition with a false point prints `pm_deg = unmeasured`, which fails the row, unless its ring-down shows a ringing that does not decay, which prints 0. A loop that oscillates has no operating point that a transient reaches, so an oscillating condition always lands here. The end of the transient is taken as the operating point without a further Newton solution, so where the loop is slow to settle the point is a few tenths of a millivolt from the solved one.

## The inductor break

benches/loop_inductor.sp opens the loop between vout and sense with a 1 kH inductor that closes it at dc, and drives sense from the ac source through 1 F. The return ratio is -v(vout)/v(sense) at each of the six conditions, read at every crossing as above, at tt, 27 C and VIN = 2.0 V. The deck finds its operating points by source stepping, since a transient would leave sense behind 1 F and 1 kH. The inductor and the capacitor are ideal elements of the bench, never of the block.

## Checks of the measures

tests/loop.test runs benches/loop.sp on networks of ideal elements in tests/cases/ in place of the block.

| Case | Hand figure | Test |
|---|---|---|
| two-pole loop | GBW and margin of A0 / ((1 + s/p1)(1 + s/p2)) | loop-1.1 within 3% and 1 degree, loop-1.2 pm_deg the lower of its margin and its ring-down |
| inner loop with damping 0.1 | 11.4 degrees | loop-2.1 within 1 degree, the probe above 80 |
| damping 0.42, 0.41 and 0.43 | 45.0, 44.0 and 45.9 degrees | loop-2.2 to loop-2.4 within 0.5 degree and on the right side of 45 |
| undamped inner loop | 0 | loop-2.5 |
| inner loop damped only by C_L | 5.4 degrees at 100 pF | loop-3.1, the probe and C_L = 0 above 80 |
| a transient that stops, a false operating point | | loop-4.1 and loop-4.2, the run fails |
| a reference that still rises at the first pulse, its means 0.63 and 0.46 mV apart | | loop-4.3 unmeasured at the first condition of each C_L, loop-4.4 measured |

tests/verify.test holds the comparison to its bounds with the model above and below the probe, just inside and just outside 30% and 10 degrees, and with a condition missing or unmeasured on either side.

## Figures

### The block before its compensation is tuned

`signoff sim signoff/ldo.toml loop --schematic --at vdd=2.0,3.0` on commit 6700d7e, whose deck found its operating points with a 120 us transient, sought the ring-down transient's starting point again at each C_L and began the pulses 5 us later, printed these pm_deg values, in degrees. "none" marks a condition that found no valid operating point and printed `pm_deg = unmeasured`.

| Corner | VIN | IL 0, C_L 0 | 1 mA, 0 | 20 mA, 0 | 0, 100 pF | 1 mA, 100 pF | 20 mA, 100 pF |
|---|---|---|---|---|---|---|---|
| tt 27 | 2.0 | 28.7 | 24.3 | 14.6 | 35.8 | 0.0 | 14.3 |
| tt 27 | 3.0 | 35.9 | 21.7 | 30.3 | 35.0 | 0.0 | 15.2 |
| tt -40 | 2.0 | 24.9 | 15.5 | 13.1 | 40.1 | 0.0 | 12.7 |
| tt -40 | 3.0 | 39.1 | 18.9 | 23.5 | none | none | none |
| tt 125 | 2.0 | 30.4 | 33.6 | 94.2 | 31.4 | 0.0 | 94.2 |
| tt 125 | 3.0 | 28.2 | 20.3 | 41.1 | none | none | none |
| ss -40 | 2.0 | 23.6 | 12.0 | 12.6 | 39.5 | 0.0 | 12.2 |
| ss -40 | 3.0 | 39.2 | 17.4 | 19.6 | none | none | none |
| ss 27 | 2.0 | 28.0 | 21.2 | 14.3 | 35.2 | 0.0 | 14.1 |
| ss 27 | 3.0 | 30.2 | 23.9 | 28.1 | none | none | none |
| ss 125 | 2.0 | 94.9 | 30.9 | 93.9 | 30.8 | 0.0 | 93.9 |
| ss 125 | 3.0 | 27.4 | 24.0 | 48.0 | 30.1 | 0.0 | 19.6 |
| ff -40 | 2.0 | 26.6 | 19.6 | 13.7 | 40.7 | 0.0 | 13.4 |
| ff -40 | 3.0 | 31.4 | 17.9 | 26.9 | 40.0 | 0.0 | 12.9 |
| ff 27 | 2.0 | 31.7 | 27.7 | 15.0 | 36.4 | 0.0 | 14.7 |
| ff 27 | 3.0 | 35.5 | 18.8 | 30.5 | 35.6 | 0.0 | 15.8 |
| ff 125 | 2.0 | 29.2 | 36.9 | 94.6 | 32.0 | 0.0 | 14.9 |
| ff 125 | 3.0 | 29.6 | 16.9 | 33.7 | 31.2 | 0.0 | 19.4 |
| sf -40 | 2.0 | 26.2 | 17.2 | 13.6 | 39.9 | 0.0 | 13.2 |
| sf -40 | 3.0 | 39.0 | 21.9 | 25.2 | 39.3 | 0.0 | 13.0 |
| sf 27 | 2.0 | 38.8 | 25.4 | 15.1 | 35.6 | 0.0 | 14.9 |
| sf 27 | 3.0 | 36.0 | 24.5 | 31.9 | 35.0 | 0.0 | 16.7 |
| sf 125 | 2.0 | 94.8 | 34.6 | 94.0 | 30.3 | 0.1 | 94.0 |
| sf 125 | 3.0 | 28.7 | 23.2 | 46.2 | 30.6 | 0.0 | 22.4 |
| fs -40 | 2.0 | 24.4 | 14.4 | 12.8 | 40.3 | 0.0 | 12.4 |
| fs -40 | 3.0 | none | none | none | 39.4 | 0.0 | 8.7 |
| fs 27 | 2.0 | 28.9 | 23.5 | 14.3 | 35.9 | 0.0 | 14.1 |
| fs 27 | 3.0 | none | none | none | 35.0 | 0.0 | 13.2 |
| fs 125 | 2.0 | 28.0 | 34.2 | 14.6 | 31.5 | 0.0 | 14.5 |
| fs 125 | 3.0 | 28.8 | 17.9 | 36.4 | 30.5 | 0.0 | 18.0 |
| tt 27, low R and C | 2.0 | 25.4 | 19.9 | 15.4 | 32.4 | 0.3 | 15.3 |
| tt 27, low R and C | 3.0 | 26.9 | 25.9 | 26.9 | 31.8 | 0.0 | 11.8 |
| tt 27, high R and C | 2.0 | 31.7 | 28.0 | 13.8 | 38.9 | 0.0 | 13.7 |
| tt 27, high R and C | 3.0 | 38.3 | 17.7 | 30.9 | 37.9 | 0.2 | 16.0 |

At IL = 1 mA and C_L = 100 pF the block rings without decay at every corner, with about 90 mV peak to peak at 2.5 to 4 MHz at tt, 27 C. The Tian probe alone reads 105 to 163 degrees there, so the ring-down check is what fails it, as the review of the as-built block found. The probe's own margins lie between 94 and 114 degrees at C_L = 0 and at 20 mA, and near 30 to 40 degrees at IL = 0, C_L = 100 pF, where the ring-down agrees with it. Most of the remaining low figures are ringing at 5 to 7 MHz after the 1 mA and 20 mA pulses, which the probe at sense does not see. psrr_1k_db lies between 31.2 dB (sf, 125 C, VIN 2.0 V, IL 20 mA) and 54.8 dB in the same run.

Six runs at VIN 3.0 V found no valid operating point or transient at three of their conditions, in states with vout below ground or near vin and milliamperes through the divider. Those conditions fail the row as unmeasured.

### The tuned compensation

`signoff sim signoff/ldo.toml loop --schematic --at vdd=2.0,3.0` on commit 3f2f940 printed these pm_deg values, in degrees, with C_CB into the source of M3 (22 units), C_CC of 4 units with R_CC of 30.1 um, and C_M of 20 units with R_M of 39.9 um. Every condition of the 34 runs found a valid operating point.

| Corner | VIN | IL 0, C_L 0 | 1 mA, 0 | 20 mA, 0 | 0, 100 pF | 1 mA, 100 pF | 20 mA, 100 pF |
|---|---|---|---|---|---|---|---|
| tt 27 | 2.0 | 83.3 | 88.6 | 85.3 | 51.7 | 89.7 | 85.3 |
| tt 27 | 3.0 | 82.2 | 37.5 | 68.2 | 50.3 | 64.0 | 65.1 |
| tt -40 | 2.0 | 84.3 | 82.0 | 84.9 | 58.0 | 81.9 | 84.9 |
| tt -40 | 3.0 | 83.9 | 39.2 | 64.4 | 56.5 | 38.6 | 61.3 |
| tt 125 | 2.0 | 84.0 | 93.5 | 86.1 | 45.2 | 93.3 | 86.1 |
| tt 125 | 3.0 | 79.8 | 32.4 | 70.9 | 44.3 | 75.3 | 68.2 |
| ss -40 | 2.0 | 84.4 | 77.1 | 84.9 | 57.3 | 75.6 | 84.8 |
| ss -40 | 3.0 | 83.8 | 41.1 | 61.6 | 55.7 | 35.5 | 58.2 |
| ss 27 | 2.0 | 83.3 | 86.0 | 85.3 | 51.1 | 87.0 | 85.3 |
| ss 27 | 3.0 | 82.1 | 40.6 | 66.6 | 49.6 | 38.6 | 63.1 |
| ss 125 | 2.0 | 87.8 | 98.0 | 85.9 | 40.7 | 97.9 | 85.9 |
| ss 125 | 3.0 | 79.7 | 34.7 | 70.6 | 43.7 | 72.7 | 67.3 |
| ff -40 | 2.0 | 84.3 | 87.4 | 85.1 | 58.6 | 89.0 | 85.0 |
| ff -40 | 3.0 | 83.9 | 36.5 | 67.5 | 57.2 | 62.4 | 64.5 |
| ff 27 | 2.0 | 83.1 | 89.6 | 85.4 | 53.0 | 89.5 | 85.4 |
| ff 27 | 3.0 | 82.3 | 35.5 | 70.4 | 51.1 | 67.8 | 67.4 |
| ff 125 | 2.0 | 82.5 | 91.5 | 86.2 | 46.5 | 91.3 | 86.2 |
| ff 125 | 3.0 | 80.0 | 30.3 | 71.6 | 45.0 | 78.1 | 68.9 |
| sf -40 | 2.0 | 84.7 | 84.7 | 85.0 | 58.1 | 82.8 | 85.0 |
| sf -40 | 3.0 | 83.8 | 39.3 | 65.0 | 56.5 | 38.9 | 61.7 |
| sf 27 | 2.0 | 85.6 | 92.4 | 85.4 | 40.8 | 92.4 | 85.4 |
| sf 27 | 3.0 | 82.2 | 37.5 | 68.5 | 50.5 | 63.6 | 65.0 |
| sf 125 | 2.0 | 104.2 | 120.7 | 85.5 | 31.0 | 120.5 | 85.5 |
| sf 125 | 3.0 | 80.0 | 32.8 | 70.6 | 44.4 | 73.7 | 67.4 |
| fs -40 | 2.0 | 84.2 | 81.5 | 85.0 | 58.1 | 82.0 | 84.9 |
| fs -40 | 3.0 | 83.9 | 39.1 | 64.0 | 56.5 | 38.3 | 60.9 |
| fs 27 | 2.0 | 82.8 | 87.9 | 85.3 | 52.1 | 89.3 | 85.3 |
| fs 27 | 3.0 | 82.3 | 37.3 | 68.4 | 50.3 | 64.6 | 65.1 |
| fs 125 | 2.0 | 81.0 | 90.2 | 86.2 | 45.9 | 90.0 | 86.2 |
| fs 125 | 3.0 | 79.6 | 31.8 | 71.2 | 44.0 | 77.0 | 68.5 |
| tt 27, low R and C | 2.0 | 83.3 | 85.6 | 85.3 | 43.4 | 84.6 | 85.3 |
| tt 27, low R and C | 3.0 | 81.8 | 49.7 | 65.5 | 44.1 | 33.8 | 61.0 |
| tt 27, high R and C | 2.0 | 83.4 | 89.7 | 85.3 | 55.2 | 89.6 | 85.3 |
| tt 27, high R and C | 3.0 | 82.6 | 34.8 | 71.7 | 53.4 | 68.2 | 69.3 |

The least margin is 30.3 degrees at ff, 125 C, VIN 3.0 V, IL = 1 mA, C_L = 0, and 31 of the 204 values lie under 45 degrees. They fall in three places. At VIN 3.0 V, IL = 1 mA and C_L = 0 every corner reads 30 to 50 degrees, from a ringing near 9 MHz that a lower R_M or R_CC damps. At IL = 0 and C_L = 100 pF the main loop reads 31 to 46 degrees at 125 C, at sf, 27 C and at the low R and C corner, because the pass device then carries only the divider current and its output pole lies near the crossing. At VIN 3.0 V, IL = 1 mA and C_L = 100 pF the cold corners other than ff and the low R and C corner read 34 to 39 degrees, which a higher R_M or a larger C_M raises. The two ends of R_M pull these cases in opposite directions. psrr_1k_db lies between 26.0 dB (sf, 125 C, VIN 2.0 V, IL 20 mA) and 74.0 dB, lower than before because the loop's GBW at 20 mA is now 25 kHz.

### With res_high_po bias resistors

R_B and the shift resistors of the replica biases became res_high_po, whose temperature coefficient ngspice applies (doc/design.md). The same command on commit b05a026, with the compensation unchanged, printed these pm_deg values. At ff, -40 C, VIN 3.0 V the ring-down's power-up with 100 pF ended with vout near -0.6 V at a 20 ns step, and the bench now runs such a power-up again at 13 ns, which gave a valid run.

| Corner | VIN | IL 0, C_L 0 | 1 mA, 0 | 20 mA, 0 | 0, 100 pF | 1 mA, 100 pF | 20 mA, 100 pF |
|---|---|---|---|---|---|---|---|
| tt 27 | 2.0 | 83.1 | 87.9 | 85.4 | 51.3 | 89.8 | 85.4 |
| tt 27 | 3.0 | 82.2 | 34.5 | 66.7 | 50.0 | 64.0 | 63.7 |
| tt -40 | 2.0 | 84.1 | 80.3 | 85.1 | 57.0 | 81.6 | 85.1 |
| tt -40 | 3.0 | 83.7 | 33.8 | 37.4 | 55.6 | 39.3 | 38.1 |
| tt 125 | 2.0 | 83.3 | 92.2 | 86.0 | 44.2 | 92.0 | 86.0 |
| tt 125 | 3.0 | 80.3 | 34.0 | 75.0 | 45.0 | 74.6 | 71.4 |
| ss -40 | 2.0 | 84.0 | 75.5 | 85.1 | 55.7 | 76.4 | 85.1 |
| ss -40 | 3.0 | 83.4 | 32.6 | 37.6 | 54.2 | 37.4 | 37.5 |
| ss 27 | 2.0 | 83.1 | 84.7 | 85.5 | 50.2 | 87.6 | 85.5 |
| ss 27 | 3.0 | 81.8 | 32.9 | 37.7 | 48.7 | 40.2 | 38.3 |
| ss 125 | 2.0 | 87.3 | 97.2 | 86.0 | 41.0 | 97.0 | 85.9 |
| ss 125 | 3.0 | 79.8 | 33.3 | 70.5 | 43.7 | 72.5 | 67.6 |
| ff -40 | 2.0 | 84.3 | 86.5 | 85.1 | 58.4 | 88.3 | 85.1 |
| ff -40 | 3.0 | 83.9 | 34.7 | 66.3 | 56.9 | 61.9 | 63.3 |
| ff 27 | 2.0 | 82.9 | 89.6 | 85.3 | 53.1 | 89.5 | 85.3 |
| ff 27 | 3.0 | 82.5 | 34.8 | 71.1 | 51.4 | 67.4 | 68.0 |
| ff 125 | 2.0 | 82.4 | 90.6 | 85.9 | 47.9 | 90.5 | 85.9 |
| ff 125 | 3.0 | 80.7 | 35.0 | 78.3 | 46.2 | 77.5 | 75.3 |
| sf -40 | 2.0 | 84.7 | 83.6 | 85.2 | 57.0 | 83.3 | 85.2 |
| sf -40 | 3.0 | 83.6 | 33.6 | 37.6 | 55.6 | 39.5 | 38.2 |
| sf 27 | 2.0 | 85.9 | 92.7 | 85.5 | 41.3 | 92.5 | 85.4 |
| sf 27 | 3.0 | 82.1 | 34.5 | 66.7 | 50.2 | 63.4 | 63.7 |
| sf 125 | 2.0 | 100.6 | 113.9 | 85.5 | 33.2 | 113.8 | 85.5 |
| sf 125 | 3.0 | 80.4 | 34.0 | 73.7 | 45.0 | 73.1 | 70.6 |
| fs -40 | 2.0 | 84.1 | 79.8 | 85.1 | 57.2 | 81.8 | 85.1 |
| fs -40 | 3.0 | 83.7 | 33.8 | 37.3 | 55.6 | 39.2 | 37.8 |
| fs 27 | 2.0 | 82.7 | 87.0 | 85.4 | 51.6 | 89.4 | 85.4 |
| fs 27 | 3.0 | 82.2 | 34.4 | 66.9 | 50.0 | 64.7 | 63.8 |
| fs 125 | 2.0 | 81.3 | 90.0 | 86.1 | 46.7 | 89.7 | 86.1 |
| fs 125 | 3.0 | 80.1 | 33.7 | 74.5 | 44.6 | 75.9 | 71.7 |
| tt 27, low R and C | 2.0 | 83.2 | 85.7 | 85.4 | 43.2 | 84.9 | 85.4 |
| tt 27, low R and C | 3.0 | 81.8 | 40.0 | 64.2 | 43.9 | 34.7 | 59.9 |
| tt 27, high R and C | 2.0 | 82.9 | 89.8 | 85.4 | 54.8 | 89.7 | 85.4 |
| tt 27, high R and C | 3.0 | 82.4 | 30.9 | 69.4 | 52.9 | 67.9 | 67.1 |

The least margin is 30.9 degrees at tt with high R and C, VIN 3.0 V, IL = 1 mA, C_L = 0, and 43 of the 204 values lie under 45 degrees. The three places of the section above remain, and IL = 20 mA at VIN 3.0 V now reads 37.3 to 38.3 degrees at -40 C at every process but ff and at ss, 27 C, with either C_L. psrr_1k_db lies between 26.2 and 74.1 dB.

### The model against the probe

`bin/ldo-sizer verify design/ldo.sizes.tcl` on commit 3f2f940 printed this table at tt, 27 C, VIN = 2.0 V. PM is the least margin over every unity crossing and GBW the first crossing. A condition is met within 30% of the probe's GBW and 10 degrees.

| IL | C_L | GBW model | GBW probe | PM model | PM probe | Result |
|---|---|---|---|---|---|---|
| 0 | 0 | 68.9 kHz | 62.7 kHz | 120.8 | 83.3 | missed by 37.5 degrees |
| 1 mA | 0 | 72.1 kHz | 60.4 kHz | 57.9 | 88.6 | missed by 30.7 degrees |
| 20 mA | 0 | 24.7 kHz | 24.9 kHz | 98.5 | 85.3 | missed by 13.2 degrees |
| 0 | 100 pF | 65.5 kHz | 57.9 kHz | 77.2 | 51.7 | missed by 25.6 degrees |
| 1 mA | 100 pF | 72.3 kHz | 60.4 kHz | 89.0 | 89.7 | met |
| 20 mA | 100 pF | 24.7 kHz | 25.1 kHz | 98.5 | 85.3 | missed by 13.1 degrees |

The model's network now has the mirror node of M7 and M8 and takes the current of C_CB into the source of M3, as the block does. Its GBW lies within 20% of the probe's at every condition, but its margins miss at five. At IL = 1 mA, C_L = 0 its least margin lies at a second crossing at 40.3 MHz, which the simulated loop does not have, and its first crossing has 129.6 degrees. Elsewhere it is 13 to 38 degrees above the probe. It still leaves out the pass device's gate to drain capacitance, the cascode nodes of the second stage and the path of M13 through C_A, which the runs below show to matter at C_L = 0. The misses stand in signoff/pending as miss:model_vs_probe, and test verify-3.9 holds the one at IL = 0, C_L = 100 pF as it stands.

### The probe against the inductor break

The same run set the probe beside benches/loop_inductor.sp. They agree within 0.8% and 1.1 degrees at all six conditions.

### Printed and not judged

| Loop | GBW model | GBW probe | PM model | PM probe |
|---|---|---|---|---|
| without C_CB, C_CC and C_M, IL = 0, C_L = 100 pF | 3101 kHz | 2237 kHz | -89.8 | -123.6 |
| error amplifier with 20 pF | 90.5 kHz | 92.7 kHz | 101.4 | 96.6 |

The uncompensated loop is unstable in both, as the reference paper reports. The probes are benches/probes/uncompensated_loop.sp and benches/probes/error_amplifier.sp.

## Compensation attempts

The runs below used copies of benches/loop.sp on edited copies of the cells, outside the tool, and the copies were not kept. Each gives the least pm_deg over the six conditions.

### With C_CB into the source of M5, on commit 6700d7e

The compensation of commit 6700d7e was the design file's (C_CB 5 units, R_CC 30.1 um with C_CC 4 units, R_M 58.1 um with C_M 4 units), at tt, 27 C.

| Change | VIN 2.0 V | VIN 3.0 V |
|---|---|---|
| none | 0.0 | 0.0 |
| M7, M8 8/2 um in place of 4/8 um | -20.7, the probe at IL 0, C_L 0 | -51.9, the same |
| res_high_po of 100 um (103 kOhm) in series with C_CB | 30.1 | 22.2, one condition unmeasured |
| the same with 200 um | 18.9 | not run |
| two sinks that add current into the cascode branches, M7 and M8 12/8 um, C_CB 10, C_CC 6, C_M 6 and 60 um in series with C_CB | 34.3 | 23.4 |

At IL = 1 mA, C_L = 100 pF, C_CB sees the current buffer's input at s5 as an inductance, C_d3/(gm5 gm7), about 3.4 mH, and the pair resonates near 2 to 4 MHz. A Tian probe at the C_CB cut reads a peak of 22.7 dB at 2 MHz and a crossing at 3.9 MHz with -7.8 degrees. The diode loop of M5 and M7 has its second pole at s5, gm5/C_CB, below its own crossing gm7/C_d3, so no series resistor or current within the quiescent current budget damped it at every load.

### With C_CB into the source of M3, on commit 942c345

76 copies with C_CB still into s5 ran at tt, 27 C, VIN 2.0 V (C_CB of 2 to 8 units, 0 to 100 um of res_high_po in series with it, C_CC of 1 to 4 units, C_M of 0 to 4 units), and the best least margin was 29.6 degrees, with 100 um in series with 4 units. Moving C_CB to d1, the source of M3, took IL = 1 mA, C_L = 100 pF from 0 to between 39 and 88 degrees at once, because the diode loop then carries no external capacitor. The remaining limits at tt, 27 C were IL = 0, C_L = 100 pF, which grew with C_CB and C_M, and IL = 1 mA, C_L = 0, which fell as R_CC rose.

| Attempt | Compensation | Corners | Least | Where |
|---|---|---|---|---|
| 1 | C_CB 14, C_CC 4, C_M 16 units, R_CC 20 um, R_M 58.1 um | tt, 27 C, VIN 2.0 V | 44.1 | IL 0, C_L 100 pF |
| 2 | C_CB 22, C_CC 4, C_M 16 units, R_CC 20 um, R_M 58.1 um | 17 corners, both supplies | 15.2, and three conditions of one run unmeasured | ff, 125 C, VIN 3.0 V, IL 1 mA, C_L 0 |
| 3 | C_CB 22, C_CC 4, C_M 16 units, R_CC 30 um, R_M 40 um | 17 corners, both supplies | 27.3 | sf, 125 C, VIN 2.0 V, IL 0, C_L 100 pF |
| 4 | C_CB 22, C_CC 4, C_M 20 units, R_CC 30 um, R_M 40 um, the committed values | 17 corners, both supplies | 30.3 | ff, 125 C, VIN 3.0 V, IL 1 mA, C_L 0 |

Attempts 2 and 3 ran before the bench's ring-down started from a power-up and before the first pulse moved to 180 us. Between attempts 3 and 4, runs at the five corners that limited them (ss, -40 C and sf, 125 C at VIN 2.0 V, ff at -40 and 125 C and tt with low R and C at VIN 3.0 V) tried R_M from 35 to 80 um, R_CC from 15 to 40 um, C_CC of 3 and 6 units, C_M from 12 to 24 units and C_CB of 18 and 26 units. None reached a least margin above 30.2 degrees there. These did not help either. The rows on the second stage's current come from the bench of commit 78db830 at six corners: ff and tt at 125 C, tt with low R and C and ss, -40 C at VIN 3.0 V, and sf, 125 C and tt, 27 C at VIN 2.0 V.

| Change to attempt 3 or its neighbours | Effect |
|---|---|
| C_A, the class AB coupling of M13, taken to vss | IL = 1 mA, C_L = 0 rose to 63 degrees at ff, 125 C, VIN 3.0 V, but the probe read -85 degrees at the low R and C corner, VIN 3.0 V, and the stage loses its class AB drive |
| 25 or 50 um of res_high_po in series with C_CB | IL = 0, C_L = 100 pF fell by 1 to 2.5 degrees at sf, 125 C, VIN 2.0 V |
| the second stage's current of 5.3 uA raised to 8 or 10.6 uA through design/ldo.tcl | IL = 1 mA, C_L = 0 fell to -2.6 and -1.0 degrees at ff, 125 C, VIN 3.0 V |
| the same lowered to 4 or 3.2 uA | IL = 1 mA, C_L = 0 rose to 62 and 67 degrees there, but IL = 1 mA, C_L = 100 pF fell to 27.5 and 21.8 degrees at ss, -40 C, VIN 3.0 V, and with 4 uA R_M of 50 um or C_M of 24 units left the least over six corners at 29.7 and 29.1 degrees |
| an ideal 3 uA load in the bench at IL = 0, as a bleeder would give | the probe at IL = 0, C_L = 100 pF rose from 29 to 40 degrees at sf, 125 C, but the ring-down of the 10 uA pulse there fell to 21 degrees |

The margin at IL = 0, C_L = 100 pF is set by the pass device's output pole at the divider current, and the 10 uA pulse there is a large signal for a first stage of 0.66 uA a branch. The ringing at 8 to 10 MHz at IL = 1 mA, C_L = 0 follows the class AB path of M13 and the resistors in series with C_M and C_CC. Meeting 45 degrees at every corner needs a faster second stage or a smaller C_M, which the large-signal budget of the architecture (design step 10) asks for as well, and the phase margin row stays open in signoff/pending with 30.3 degrees.
