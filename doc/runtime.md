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

## Transient benches on the extracted ldo_pass

These figures were measured on commit 2839f25 on an eight-core machine on which other simulations ran at the same time, at a load average of 1.7 to 6.0. The benches were committed while the runs were being made, so the runs were made three times, and the tables give the last set.

### Runs

`make layout` rebuilt build/gds/ldo_pass.gds, and

    signoff extract signoff/ldo.toml ldo_pass --to build/timing/extracted

wrote a subcircuit `ldo_pass` with the ports vout gate vin vss, 144 devices, 2,718 resistors and 20 capacitors, the counts of the netlist in "The dc bench on the extracted block".

Each bench was copied twice into build/timing, once with cells/ldo_pass.spice and once with the extracted netlist in its place. The copies keep the `.lib ... tt` line and the decks' `.options sparse`, name their includes by absolute path, and add a bare `rusage` after `.control` and `rusage all` before `.endc`. Each copy ran in a folder of its own that holds the .spiceinit of tcl/ldosizer/ngspice.tcl (`set num_threads=1`, `set ngbehavior=hsa`, `set ng_nomodcheck`), as

    cd build/timing/BENCH.VIEW && OMP_NUM_THREADS=1 taskset -c CORE ngspice -b ../BENCH.VIEW.sp

with load_step on core 4 beside line_step on core 5, and load_step_fast on core 6 beside startup on core 7. The two extracted pairs ran first and the two schematic pairs after them. startup does not ask for Sparse, so under signoff it takes the `.options klu` of signoff/ldo.toml. A fifth pair therefore ran startup with `.options klu` after its title, on the extracted netlist on core 6 beside the schematic on core 7.

Loading is the elapsed time that the first `rusage` prints, which covers reading the kit's library through `.lib` and the netlists. Signoff writes include lines in place of `.lib`, and its runs load in 0.2 to 0.3 s (architecture, CI). Analysis is ngspice's total analysis time at the end of the run. It holds the transient operating points that load_step and line_step find with `optran` before each transient, and the operating point columns below give the analysis less ngspice's transient analysis time. Wall time is that of /usr/bin/time and also holds the control section's measures. In every run the user and system time came within 0.1 s of the wall time, so no other process shared the run's core. Every run exited 0 and printed every figure, the second settle_us of each load step as unmeasured. The transient operating points warned of a singular matrix at xldo.fb on both netlists, and each of them then finished.

### Run times

load_step has a share of 10 s of analysis.

| ldo_pass | Loading | Analysis | Operating point in the analysis | Wall time | Time points | Analysis against the share |
|---|---|---|---|---|---|---|
| schematic | 4.8 s | 3.2 s | 1.0 s | 8.0 s | 2,785 | 6.8 s within |
| extracted | 6.2 s | 48.6 s | 13.6 s | 54.8 s | 2,785 | 38.6 s over, 4.9 times the share |

line_step has a share of 6 s of analysis.

| ldo_pass | Loading | Analysis | Operating points in the analysis | Wall time | Time points | Analysis against the share |
|---|---|---|---|---|---|---|
| schematic | 5.7 s | 3.6 s | 2.0 s | 9.3 s | 2,355 | 2.4 s within |
| extracted | 5.6 s | 66.7 s | 38.5 s | 72.3 s | 2,354 | 60.7 s over, 11.1 times the share |

The architecture names no share for load_step_fast. Its bench sets `minutes = 5` in signoff/ldo.toml.

| ldo_pass | Loading | Analysis | Operating point in the analysis | Wall time | Time points |
|---|---|---|---|---|---|
| schematic | 4.9 s | 21.5 s | 0.9 s | 26.4 s | 26,181 |
| extracted | 4.9 s | 263.0 s | 13.7 s | 268.0 s | 26,181 |

The architecture names no share for startup, which starts from zero without an operating point.

| ldo_pass | Solver | Loading | Analysis | Wall time | Time points |
|---|---|---|---|---|---|
| schematic | Sparse | 4.3 s | 3.3 s | 7.9 s | 4,027 |
| extracted | Sparse | 5.6 s | 33.7 s | 39.6 s | 4,027 |
| schematic | KLU | 4.7 s | 2.3 s | 7.3 s | 4,027 |
| extracted | KLU | 5.1 s | 9.8 s | 15.2 s | 4,027 |

The first set ran from copies taken on commit dc854d7, where the four benches were uncommitted files of its working tree, and the second on commit e330301, in which they were committed. That copy of line_step took its vin levels from vdd, which gives the same 2.0 and 3.0 V. Commit 76122ad then changed only the measures of load_step, load_step_fast and line_step, and all three sets printed the same figures. The analysis times of the three sets are these.

| Bench | ldo_pass | dc854d7, working tree | e330301 | 2839f25 |
|---|---|---|---|---|
| load_step | schematic | 3.1 s | 3.1 s | 3.2 s |
| load_step | extracted | 45.0 s | 39.4 s | 48.6 s |
| line_step | schematic | 3.9 s | 4.6 s | 3.6 s |
| line_step | extracted | 46.2 s | 53.9 s | 66.7 s |
| load_step_fast | schematic | 18.5 s | 18.6 s | 21.5 s |
| load_step_fast | extracted | 261.1 s | 263.5 s | 263.0 s |
| startup, Sparse | schematic | 2.5 s | 2.7 s | 3.3 s |
| startup, Sparse | extracted | 30.5 s | 36.1 s | 33.7 s |
| startup, KLU | schematic | 2.3 s | 2.5 s | 2.3 s |
| startup, KLU | extracted | 10.1 s | 11.0 s | 9.8 s |

load_step on the extracted ldo_pass misses its share of 10 s by 29.4 to 38.6 s, at 3.9 to 4.9 times the share. line_step misses its share of 6 s by 40.2 to 60.7 s, at 7.7 to 11.1 times the share. Neither would meet it without the operating points, since the transients alone took 26.9 to 35.0 s and 20.1 to 28.2 s. On the schematic both benches are within their shares in every set. The extracted netlist takes the same number of time points as the schematic in every bench, and each transient point costs 9.5 to 17 times as much with Sparse. load_step_fast on the extracted ldo_pass took 268 to 274 s of wall time, 4.2 to 4.9 s of it loading, against the 300 s that its `minutes = 5` allows. startup with KLU took about a third of the analysis that it took with Sparse on the extracted ldo_pass and printed the same figures.

### With KLU

The comparison above ran the load and line step decks with Sparse, which they then selected. Copies of the decks as the next commit holds them, without `.options sparse` and with `.options klu` after the title, the solver that signoff/ldo.toml sets, ran the same way, load_step and line_step on the extracted ldo_pass on cores 4 and 5 beside load_step_fast on the extracted ldo_pass on core 6 and load_step on the schematic on core 7, and then line_step and load_step_fast on the schematic on cores 4 and 5. Every figure was the same as with Sparse within 0.01 mV or 0.01 us. The decks now leave the solver to signoff.

| Bench | ldo_pass | Analysis | Transient in it | Time points | Share |
|---|---|---|---|---|---|
| load_step | schematic | 4.6 s | 3.0 s | 2,787 | 10 s, met |
| load_step | extracted | 14.0 s | 10.2 s | 2,787 | 10 s, 4.0 s over |
| line_step | schematic | 3.6 s | 1.7 s | 2,360 | 6 s, met |
| line_step | extracted | 17.8 s | 7.6 s | 2,361 | 6 s, 11.8 s over |
| load_step_fast | schematic | 21.8 s | 20.6 s | 26,181 | none named |
| load_step_fast | extracted | 84.2 s | 80.4 s | 26,181 | none named |

With KLU the extracted ldo_pass costs three to four times less than with Sparse, but load_step still misses its share by 40% and line_step, whose two operating points take 10.2 s, by three times (miss:transient_bench_shares). A copy of load_step whose `optran` took steps of 1 us in place of 100 ns found its operating point in 1.0 s in place of 3.5 s with the same figures, but the same change made line_step's operating points slower, so neither deck takes it. The largest time step does not set the cost of the 1 us benches: with 100 ns in place of 20 ns load_step took the same 2,787 points. With the whole block extracted every bench will cost more than here.

### Figures

| Bench | Figure | Schematic | Extracted | Difference |
|---|---|---|---|---|
| load_step | overshoot_mv, first release | 200.524 | 200.524 | 0.000 |
| load_step | overshoot_mv, second release | 200.427 | 200.424 | -0.003 |
| load_step | undershoot_mv, first step | 626.146 | 629.544 | +3.398 |
| load_step | undershoot_mv, second step | 603.374 | 608.094 | +4.720 |
| load_step | settle_us, first release | 17.420 | 17.828 | +0.408 |
| load_step | settle_us, second step | unmeasured | unmeasured | |
| load_step | iq_release_ua | 15.247 | 15.257 | +0.010 |
| load_step | qfg_tau_us | 6.800 | 6.867 | +0.067 |
| load_step_fast | overshoot_mv, first release | 200.515 | 200.515 | 0.000 |
| load_step_fast | overshoot_mv, second release | 200.374 | 200.360 | -0.014 |
| load_step_fast | undershoot_mv, first step | 923.867 | 928.379 | +4.512 |
| load_step_fast | undershoot_mv, second step | 771.856 | 755.169 | -16.687 |
| load_step_fast | settle_us, first release | 19.396 | 19.863 | +0.467 |
| load_step_fast | settle_us, second step | unmeasured | unmeasured | |
| load_step_fast | iq_release_ua | 15.286 | 15.301 | +0.015 |
| load_step_fast | qfg_tau_us | 7.491 | 7.640 | +0.149 |
| line_step | overshoot_mv, rise at IL 0 | 1200.125 | 1200.092 | -0.033 |
| line_step | undershoot_mv, rise at IL 0 | 0.000 | 0.000 | 0.000 |
| line_step | overshoot_mv, fall at IL 0 | 183.865 | 184.656 | +0.791 |
| line_step | undershoot_mv, fall at IL 0 | 214.799 | 217.420 | +2.621 |
| line_step | overshoot_mv, rise at IL 20 mA | 1116.156 | 1108.742 | -7.414 |
| line_step | undershoot_mv, rise at IL 20 mA | 0.000 | 0.000 | 0.000 |
| line_step | overshoot_mv, fall at IL 20 mA | 313.538 | 323.646 | +10.108 |
| line_step | undershoot_mv, fall at IL 20 mA | 1085.817 | 1072.066 | -13.751 |
| startup | iq_ua | 15.082 | 15.084 | +0.002 |
| startup | overshoot_mv | 106.450 | 105.317 | -1.133 |
| startup | startup_us | 33.349 | 33.367 | +0.018 |

The extracted ldo_pass moves no excursion by more than 16.7 mV, no time by more than 0.5 us and iq by no more than 0.015 uA. The second settle_us is unmeasured on both netlists, because vout had not come within 1% of its level by the end of the run (55 us for load_step, 52.3 us for load_step_fast). Both netlists miss the rows' limits in undershoot_mv, overshoot_mv and settle_us, so these runs time the benches on a block that does not yet pass them.

## CI with the transient benches

.ci/run on a fresh clone of commit 214d771, with an empty HOME under `taskset -c 0,1`, ended SIGNOFF OPEN after 19 min 4 s, with the load step, fast load step, line step and start-up benches in signoff/ldo.toml and the bias resistors of res_high_po. report.json gave 891.7 s for spec, 17.5 s for the faults, 32.8 s for pex, 17.2 s for drc and 9.0 s for lvs. It gives no time for each row, so the table takes each run's time from its folder, the time between the deck's writing and the last write of its log. The runs share the two cores, and their sum exceeds the spec time.

| Bench | Runs | Seconds in all | Seconds a run | Longest run |
|---|---|---|---|---|
| dc | 94 | 122.0 | 1.3 | 8.5 |
| loop | 34 | 1377.6 | 40.5 | 72.9 |
| load_step | 34 | 94.2 | 2.8 | 5.5 |
| line_step | 27 | 93.0 | 3.4 | 5.3 |
| load_step_fast | 6 | 72.7 | 12.1 | 13.2 |
| startup | 6 | 13.3 | 2.2 | 2.4 |

The transient benches add about 270 s of runs, under half the loop bench's share. One load_step run on the schematic took 2.8 s on average, within the 10 s share, which the extracted ldo_pass misses as the section above gives.
