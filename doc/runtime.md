# Run times

These figures were measured on commit d517b55 on a machine with eight cores. The sign-off figures were taken under `taskset -c 0,1`, as CI runs on two cores.

## Sign-off of ldo_pass

The single-cell figures come from a configuration that lists only `ldo_pass`, written to build/runtime/ldo_pass.toml with the same `include`, `[library]` keys and `[[cell]]` entry as signoff/ldo.toml, and run as

    taskset -c 0,1 signoff run build/runtime/ldo_pass.toml --only drc,lvs,pex --out build/runtime/signoff

| Check | Seconds in report.json |
|---|---|
| drc (Magic full rules and the kit's KLayout deck) | 22.3 |
| lvs | 13.1 |
| pex, parasitics "rc" | 44.5 |

The whole run took 46 s of wall time, since signoff runs the checks side by side.

## Sign-off of both cells in CI

.ci/run ran from a fresh clone with an empty HOME as `env HOME=(empty folder) CI=true taskset -c 0,1 bash .ci/run` and took 80 s in all, with `make`, the tcltest suite and `signoff run signoff/ldo.toml`.

| Check | Seconds in report.json |
|---|---|
| drc | 26.1 |
| lvs | 16.0 |
| pex | 48.0 |
| faults (guard ring missing, metal spacing cut) | 24.6 |

## Extracted ldo_pass

`signoff extract signoff/ldo.toml ldo_pass` wrote build/extracted/ldo_pass.spice.

| Element | Count |
|---|---|
| pfet_g5v0d10v5 fingers | 150 |
| resistors | 2121 |
| capacitors | 20 |

Wiring capacitance is 1650 fF by signoff's pex figure.

## One transient of the extracted ldo_pass

benches/pass_step.sp drives the gate from an ideal 0.5 V source at VIN = 2.0 V, loads vout with 100 pF and steps the load from 0 to 20 mA with a 1 us edge, over a 15 us run with one ngspice thread. It ran as `taskset -c 4 ngspice -b benches/pass_step.sp` from the project's root, with `rusage time` added after `run` to split the analysis from the loading.

| Solver | Wall time | Transient analysis | Drop at 20 mA |
|---|---|---|---|
| KLU (`.options klu`, as committed) | 11.4 s | 4.1 s | 178.12 mV |
| default | 20.7 s | 12.6 s | 178.12 mV |

Reading the kit's combined library and the netlist takes 7.3 to 8.1 s of each run and does not depend on the layout. The 5 s bound for this cell is therefore applied to the analysis time, which KLU meets. The same deck with cells/ldo_pass.spice in place of the extracted netlist gave a drop of 167.51 mV, so the extracted layout adds 10.6 mV at 20 mA, about 0.53 ohm in the source and drain wiring.

## What reduced the analysis time

Magic chains the well resistance through every tap contact, which joins the body nodes of all fingers in one large network. Each row below is an intermediate version of layout/ldo_pass.tcl that was simulated with the default solver and not committed, with the change listed applied on top of the row above.

| Layout | Wiring resistors | Analysis time |
|---|---|---|
| gates contacted at both ends, guard ring stacked to every vin strap it passes, continuous tap contacts | 17531 | 69.0 s |
| guard ring stacked to the straps only under the vin connector | 4670 | 37.5 s |
| gates contacted at one end | 4727 | 26.9 s |
| tap contacts along the rows every six fingers (4.74 um) | 2121 | 12.2 s |

A single row of 150 fingers and holes in the nwell to split the well did not help. Tap contacts every twelve fingers gave 10.3 s. The committed layout keeps the spacing of six.

## Sizing runs

These figures were measured on commit b5189a4 under `taskset -c 0,1`, from a fresh clone.

| Command | Runs | Wall time |
|---|---|---|
| `make -B -j2 gmid` | 12 DC sweeps of 301 points | 1.8 s |
| `bin/ldo-sizer pass design/ldo.sizes.tcl` | 6 | 1.3 s |
| `tclsh tests/all.tcl` | 97 tests with 22 ngspice runs | 7.2 s |

Each of these runs reads the kit's corner section as `.include` lines through ldosizer::ngspice, and ngspice then loads and runs one gm/ID sweep in about 0.1 s. A hand run of benches/divider_op.sp, which reads the same models through `.lib`, took 4.5 s on the same machine while it was otherwise idle.

.ci/run on that commit, from a fresh clone with an empty HOME under `taskset -c 0,1`, took 59 s in all and ended SIGNOFF OPEN.

## Model runs

These figures were measured on commit 58ca3be under `taskset -c 0,1`.

| Command | Work | Wall time |
|---|---|---|
| `bin/ldo-sizer model tests/cases/model_first_cut.tcl` | 9 loop sweeps of 121 points, 18 right-half-plane counts | 6.9 s |
| `tclsh tests/all.tcl -file model.test` | 32 tests, one run of the command above, 3 ngspice runs | 7.7 s |
| `tclsh tests/all.tcl` | 141 tests | 17.5 s |

Most of the model's time goes into math::linearalgebra::solvePGauss, about 3.3 ms for the 14 by 14 real system of one frequency of the block's network.

## The dc bench

These figures were measured on the netlists of commit 7d24a37.

`taskset -c 0,1 signoff run signoff/ldo.toml` took 4 min 55 s of wall time and ended SIGNOFF OPEN.

| Check | Work | Seconds in report.json |
|---|---|---|
| spec | 34 dc runs at the corners and 60 mismatch samples | 228.8 |
| faults | guard ring missing, metal spacing cut, pass device W halved (17 dc runs) | 65.3 |
| drc | both drawn cells | 13.4 |
| lvs | both drawn cells | 7.0 |
| pex | both drawn cells | 41.9 |

One dc run is a transient of 502 us with a step of at most 100 ns. `bin/ldo-sizer verify design/ldo.sizes.tcl`, which runs it once through the includes at tt, 27 C, took 4.4 s on an idle machine. The same deck by hand, `ngspice -b benches/dc.sp`, took 6.9 s, most of it reading the models through `.lib`. A run that reaches a false solution repeats its transient, which happened in 2 of the 94 runs. The architecture's share for a dc run was 1.5 s of analysis for an op and two dc sweeps, which the transient replaces (doc/block.md, "The dc bench").

.ci/run on commit 467d431 ran from a fresh clone with an empty HOME under `taskset -c 0,1` in 5 min 25 s, with 164 tests and SIGNOFF OPEN.

## The sizer

These figures were measured on commit 4f9eb66 on an otherwise busy eight-core machine, each command pinned to two cores.

| Command | Runs | Wall time |
|---|---|---|
| `bin/ldo-sizer size design/ldo.tcl` | 5 passives runs, the pass device sweep, one small-signal run of the pass device, 9 loop sweeps and 18 right-half-plane counts of the model | 6.4 s |
| `bin/ldo-sizer verify design/ldo.sizes.tcl` | the sizer again, one dc run, 6 Tian probe runs | 11.4 s |

`make` runs the sizer once for the rebuilt copy of the sizes, and the suite runs it, whole or up to a refusal, six more times.

.ci/run on commit 4f9eb66 ran from a fresh clone with an empty HOME under `taskset -c 0,1` in 4 min 31 s, with 196 tests and SIGNOFF OPEN.

| Check | Seconds in report.json |
|---|---|
| spec | 160.9 |
| faults | 50.7 |
| drc | 18.8 |
| lvs | 8.4 |
| pex | 39.6 |

## The loop bench

One run of benches/loop.sp at tt, 27 C, VIN 2.0 V took 31.4 s of wall time on commit 44ca286's deck, run alone as `taskset -c 4 signoff sim signoff/ldo.toml loop --schematic --corner tt_27 --at vdd=2.0`. About two thirds of it are the eight operating points found by transient and the two ring-down transients of 210 us at a 20 ns step.

The clean-clone CI run of commit 44ca286 under `taskset -c 0,1` with an empty HOME took 45 min 55 s. Its spec check, with the dc and loop rows on the schematic at every corner, took 796 s in report.json. The faults took 1842 s, almost all of it the R_CC shorted fault, which ran the phase margin row at all 34 corners and supplies one run after another and then could catch nothing, because the row fails without it. That fault is therefore taken out until the row is met.

### The tuned compensation

One run of benches/loop.sp at tt, 27 C, VIN 2.0 V on commit 78db830 took 50.9 s of wall time, run alone as `taskset -c 7 signoff sim signoff/ldo.toml loop --schematic --corner tt_27 --at vdd=2.0`. Its operating points now come from transients of 150 us rather than 60 us, and its two ring-down transients last 385 us from a power-up rather than 210 us from an operating point (doc/loop.md).

signoff/ldo.toml asks for KLU in every simulation, and benches/loop.sp sets `.options sparse`, which ngspice takes after signoff's option line. With KLU the deck's transient operating points failed at tt, ss, ff and sf at 125 C with a timestep too small after overflows in the resistor models, and three runs at -40 C, VIN 3.0 V printed no margin, in `signoff sim signoff/ldo.toml loop --schematic --at vdd=2.0,3.0` on the work tree of commit bb362dd. With Sparse every one of the 34 runs found its points.

The dc bench's holds grew with the slower loop, and its run from 371 us to 541 us. On commit 78db830 one run at tt, 27 C, VIN 2.0 V with the extracted `ldo_pass` in place of its schematic took 2.4 s of analysis with KLU and 5.7 to 6.7 s without, two copies side by side under `taskset -c 2,3`, at 704 time points. The slower compensation lets the step grow, so the run takes fewer points than the shorter one of the section below.

The clean-clone CI run of commit 78db830 under `taskset -c 0,1` with an empty HOME took 21 min 7 s and ended SIGNOFF OPEN. Its spec check, with the dc and loop rows on the schematic at every corner, took 1029 s in report.json, and the faults took 20 s.

## The dc bench on the extracted block

These figures were measured on commit 942c345 with the changes of issue 22 not yet committed, on an eight-core machine on which other simulations ran at the same time. "Present" is benches/dc.sp of commit 942c345, and "shortened" is the bench as changed. The runs without KLU used copies of signoff/ldo.toml with no [spice] table, and the runs of the present bench used a copy that names its deck.

### Figures

Each point ran as

    signoff sim signoff/ldo.toml dc --schematic --corner tt_27,ss_m40,ff_125 --at vdd=2.0,3.0 --samples 0

| Corner | VIN | Run | iq_ua | gate_headroom_v | vout_min_v | vout_max_v | vout_full_load_v | load_reg_mv_per_ma | line_reg_mv_per_v |
|---|---|---|---|---|---|---|---|---|---|
| tt, 27 C | 2.0 V | present, default | 15.144 | 0.709604 | 1.799462 | 1.799464 | 1.799462 | 0.00010 | 0.077 |
| tt, 27 C | 2.0 V | present, KLU | 15.115 | 0.709604 | 1.799462 | 1.799463 | 1.799462 | 0.00005 | 0.077 |
| tt, 27 C | 2.0 V | shortened, default | 15.085 | 0.709604 | 1.799463 | 1.799469 | 1.799468 | 0.00030 | 0.067 |
| tt, 27 C | 2.0 V | shortened, KLU | 15.085 | 0.709604 | 1.799463 | 1.799469 | 1.799468 | 0.00030 | 0.067 |
| tt, 27 C | 3.0 V | present, default | 16.344 | 0.678356 | 1.799529 | 1.799541 | 1.799540 | 0.00060 |  |
| tt, 27 C | 3.0 V | present, KLU | 16.097 | 0.678355 | 1.799530 | 1.799541 | 1.799540 | 0.00055 |  |
| tt, 27 C | 3.0 V | shortened, default | 15.969 | 0.678353 | 1.799539 | 1.799546 | 1.799542 | 0.00035 |  |
| tt, 27 C | 3.0 V | shortened, KLU | 15.969 | 0.678353 | 1.799539 | 1.799546 | 1.799542 | 0.00035 |  |
| ss, -40 C | 2.0 V | present, default | 11.987 | 0.937226 | 1.799569 | 1.799571 | 1.799569 | 0.00010 | 0.048 |
| ss, -40 C | 2.0 V | present, KLU | 12.012 | 0.937226 | 1.799569 | 1.799570 | 1.799569 | 0.00005 | 0.048 |
| ss, -40 C | 2.0 V | shortened, default | 12.004 | 0.937226 | 1.799570 | 1.799575 | 1.799575 | 0.00025 | 0.035 |
| ss, -40 C | 2.0 V | shortened, KLU | 12.004 | 0.937226 | 1.799570 | 1.799575 | 1.799575 | 0.00025 | 0.035 |
| ss, -40 C | 3.0 V | present, default | 12.780 | 0.909579 | 1.799619 | 1.799624 | 1.799619 | 0.00025 |  |
| ss, -40 C | 3.0 V | present, KLU | 12.812 | 0.909580 | 1.799617 | 1.799620 | 1.799619 | 0.00015 |  |
| ss, -40 C | 3.0 V | shortened, default | 12.869 | 0.909580 | 1.799618 | 1.799624 | 1.799622 | 0.00030 |  |
| ss, -40 C | 3.0 V | shortened, KLU | 12.869 | 0.909580 | 1.799618 | 1.799624 | 1.799622 | 0.00030 |  |
| ff, 125 C | 2.0 V | present, default | 19.900 | 0.398417 | 1.799168 | 1.799172 | 1.799168 | 0.00020 | 0.164 |
| ff, 125 C | 2.0 V | present, KLU | 19.900 | 0.398417 | 1.799168 | 1.799172 | 1.799168 | 0.00020 | 0.164 |
| ff, 125 C | 2.0 V | shortened, default | 19.899 | 0.398417 | 1.799172 | 1.799176 | 1.799175 | 0.00020 | 0.155 |
| ff, 125 C | 2.0 V | shortened, KLU | 19.899 | 0.398417 | 1.799172 | 1.799176 | 1.799175 | 0.00020 | 0.155 |
| ff, 125 C | 3.0 V | present, default | 20.812 | 0.362219 | 1.799333 | 1.799343 | 1.799333 | 0.00050 |  |
| ff, 125 C | 3.0 V | present, KLU | 20.816 | 0.362219 | 1.799333 | 1.799344 | 1.799333 | 0.00055 |  |
| ff, 125 C | 3.0 V | shortened, default | 20.904 | 0.362221 | 1.799335 | 1.799339 | 1.799335 | 0.00020 |  |
| ff, 125 C | 3.0 V | shortened, KLU | 20.904 | 0.362221 | 1.799335 | 1.799339 | 1.799335 | 0.00020 |  |

KLU changes no figure of the shortened bench. It changes no vout figure of the present bench by more than 0.004 mV and no headroom by more than 0.001 mV, but moves its iq_ua by up to 0.247 uA (tt, 27 C, VIN 3.0 V). The present bench with KLU at ss, -40 C, VIN 3.0 V reached a false solution at steps of 100 and 70 ns and printed its figures from the run at 130 ns.

The shortened bench with KLU agrees with the present one without it within 0.010 mV in every vout figure, 0.003 mV in gate_headroom_v, 0.0003 mV/mA in load_reg_mv_per_ma and 0.013 mV/V in line_reg_mv_per_v. iq_ua differs by up to 0.375 uA, at tt, 27 C, VIN 3.0 V. The present bench reads the vin current at 120 us, the instant the load ramp begins, and that reading moved by up to 0.247 uA with the solver. A copy of the present bench that also printed the mean vin current over 116 to 120 us gave the figures below, which the shortened bench meets within 0.0004 uA.

| Corner | VIN | Present, at 120 us | Present, mean over 116 to 120 us | Shortened, KLU |
|---|---|---|---|---|
| tt, 27 C | 2.0 V | 15.144 | 15.085 | 15.085 |
| tt, 27 C | 3.0 V | 16.344 | 15.969 | 15.969 |
| ss, -40 C | 2.0 V | 11.987 | 12.003 | 12.004 |
| ss, -40 C | 3.0 V | 12.780 | 12.869 | 12.869 |
| ff, 125 C | 2.0 V | 19.900 | 19.899 | 19.899 |
| ff, 125 C | 3.0 V | 20.812 | 20.904 | 20.904 |

`taskset -c 0,1 signoff sim CONFIG dc --schematic -j 2` ran every dc row at its corners and samples, the present bench without KLU and the shortened bench with it. Over the 17 corners at both supplies, the two agree within 0.014 mV in every vout figure, 0.003 mV in gate_headroom_v and 0.05 mV/V in line_reg_mv_per_v, and iq_ua differs by up to 0.392 uA, at tt, -40 C, VIN 3.0 V. Over the 60 mismatch samples they agree within 0.017 mV in every vout figure. The least vout_min_v is 1.787737 V against 1.787735 V, and the greatest vout_max_v 1.810564 V against 1.810561 V. Every row has the same verdict with both benches. The present bench took 204 s of wall time and repeated a transient after a false solution in 3 of its 94 runs. The shortened bench took 97 s and repeated none.

The shortened bench without KLU also ran 60 mismatch samples at each of ss, -40 C and ff, 125 C, and none of these runs reached a false solution. The present bench reached one in 6 of the 60 at ss, -40 C. At that corner both benches leave unmeasured the samples that oscillate at 1 or 5 mA, nine with the shortened bench and eleven with the present one. Sample 12 at VIN 2.0 V rings at 1 and 5 mA, still 0.25 and 0.15 mV peak to peak at the end of the present bench's 40 us holds, and decays with a time constant of about 11 us in a run at a 50 ns step. Sample 16 at VIN 3.0 V settles at every load with Gear integration, but at a 50 ns step with the trapezoidal rule it breaks into an oscillation of 20 mV at 1 mA. No mismatch row runs at that corner.

### Run times

The extracted run of each bench is signoff's deck for tt, 27 C, VIN 2.0 V with build/extracted/ldo_pass.spice (2,718 resistors, 144 devices and 20 capacitors, from `signoff extract signoff/ldo.toml ldo_pass`) in place of the schematic of `ldo_pass`, and `rusage everything` before `.endc`. Two copies of each ran side by side as `taskset -c 0,1 ngspice -b run.sp`, while other simulations loaded the machine to a load average of 6 to 8.

| Bench | Solver | Analysis, first copy | Analysis, second copy | Wall time, each copy | Time points |
|---|---|---|---|---|---|
| present | default | 38.6 s | 33.6 s | 39.7 s, 39.7 s | 5155 |
| present | KLU | 13.9 s | 14.1 s | 15.0 s, 15.2 s | 5152 |
| shortened | default | 11.5 s | 13.8 s | 12.3 s, 14.5 s | 1247 |
| shortened | KLU | 5.5 s | 4.2 s | 6.3 s, 6.2 s | 1249 |

The shortened bench takes a quarter of the time points, at about 3.2 Newton iterations each against 2.2. On the extracted `ldo_pass` it printed the figures of the schematic within 0.001 mV and 0.0001 uA, while the present bench's iq_ua moved by 0.047 uA. With KLU, one dc run on the extracted `ldo_pass` takes about 5 s of analysis, three times the architecture's share of 1.5 s. At about 6.3 s of wall time a run, two at a time, the 94 dc runs of the rows and the 17 of the W-halved fault take about 6 minutes on two cores, against about 14 minutes for the present bench with KLU and 37 minutes without it. On the schematic, where CI runs the dc rows until the block is laid out, they take 97 s against 204 s.

### The tool's own runs

tcl/ldosizer/ngspice.tcl adds `.options klu` to every deck that the tool runs. benches/loop.sp, benches/probes/load_pulse.sp and the pole-zero deck of the model's tests ask for `.options sparse` themselves, which ngspice takes after that line, as it does after signoff's. In a copy of commit 942c345 with these changes, the twelve gm/ID tables built with KLU differ from those of the default solver by at most 5e-5 of a value, in weak inversion, and `bin/ldo-sizer size design/ldo.tcl` wrote the committed sizes from either set with either solver. `bin/ldo-sizer verify design/ldo.sizes.tcl` printed the same report with both solvers except the GBW of benches/probes/uncompensated_loop.sp, 2237.2 kHz with KLU against 2236.9 kHz. Both runs exited 1 for the misses of the model against the probe that signoff/pending lists. With KLU for benches/loop.sp as well, its Tian probe at IL 1 mA, C_L 100 pF moved from 254.7 kHz and 105.0 degrees to 512.7 kHz and 133.7 degrees, because the probe starts from the end of a transient in which the block oscillates, so that deck keeps the default solver. benches/probes/load_pulse.sp pulses the same loop and was not compared, so it keeps the default solver as well. The sizer took 7.0 to 10.4 s with KLU and 6.3 to 7.4 s without, since its decks are small.
