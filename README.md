# lic-ldo-sizer

lic-ldo-sizer sizes output-capacitorless LDO regulators on SKY130 and carries one of them, a three-stage class AB LDO after "Three-Stage CMOS LDO with Optimized Power and Dynamic Performance for Portable Devices" (section 2), through layout and sign-off. The regulator takes 2.0 to 3.0 V on vin, gives 1.8 V on vout from a 1.2 V reference, and serves 0 to 20 mA into 0 to 100 pF with no external capacitor.

The tool is a Tcl 8.6 package, `ldosizer`, run by `bin/ldo-sizer`. It builds gm/ID tables of both 5 V devices from ngspice sweeps, sweeps the pass device at its corners, evaluates the design equations and the small-signal network of the reference paper, and sizes the block from the targets and choices in design/ldo.tcl into design/ldo.sizes.tcl. The netlist writer turns those sizes into the SPICE netlists in cells/. Magic Tcl scripts in layout/ draw the cells from the same sizes. The whole block `ldo` is written as eight cells and held by the dc, loop, load step, line step and start-up benches at schematic level over the corners and mismatch. Two of its cells are laid out, the pass device array `ldo_pass` and the feedback divider `ldo_divider`. What is not yet built or met is listed in signoff/pending.

## Set-up

Two commands do everything, from the project's root.

| Command | What it does |
|---|---|
| `make` | builds the gm/ID tables in build/gmid/, sizes the block into build/design/, writes the netlists to build/cells/, the fast load step deck to build/benches/ and draws the layouts into build/gds/ |
| `make test` | runs the tcltest suite (tests/all.tcl), then `signoff run signoff/ldo.toml` |

The tools must be on the PATH, and `PDK_ROOT` must hold sky130A.

| Tool | Use |
|---|---|
| tclsh 8.6 with tcllib | the package and its tests |
| ngspice 45 | benches and probes |
| Magic 8.3 | layout, extraction |
| Netgen | LVS, through signoff |
| KLayout and a Python with its `klayout` module, named by `PYTHON_EXE` | DRC through signoff, the guard ring check |
| OpenVAF, xschem | the Verilog-A and symbol views of a later release |
| `signoff` | sign-off; required |

`signoff run signoff/ldo.toml` is the project's sign-off. Its last line decides, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, the one list of what is not yet built or met.

.ci/run installs missing tools from Debian's packages (tcl8.6, tcllib, ngspice, netgen-lvs, klayout, make, patch) and the `klayout` module from PyPI where `PYTHON_EXE` lacks it, then runs both commands and prints signoff/pending. Debian 13 serves ngspice 44 and Netgen 1.5.133, the nearest versions to those named above. It serves no Magic, so .ci/run stops with a message where Magic is missing. OpenVAF is not served either and is not used in this release.

## Commands

| Command | Reads | Writes |
|---|---|---|
| `make gmid` | gmid/nfet.sp, gmid/pfet.sp, the kit's combined models | build/gmid/DEVICE_L.tsv for both devices at six lengths |
| `bin/ldo-sizer gmid DEVICE L GM_ID` | build/gmid/ | the table's row at that gm/ID and length, on standard output |
| `bin/ldo-sizer gmid DEVICE L --id-w ID_W` | build/gmid/ | the row at that current density, for weak-inversion devices |
| `bin/ldo-sizer pass design/ldo.sizes.tcl` | gmid/pass_finger.sp, the sizes | the pass device finger count and the top of the pass-gate range, on standard output |
| `bin/ldo-sizer model FILE` | a parameter file such as tests/cases/model_first_cut.tcl | the closed-form terms, GBW, phase margin and right-half-plane counts at each load condition, on standard output |
| `bin/ldo-sizer fom FILE` | measured figures such as tests/cases/fom_reference_paper.tcl | the reference paper's three figures of merit, on standard output |
| `bin/ldo-sizer size design/ldo.tcl [--out SIZES]` | the design targets and choices, the gm/ID tables, gmid/passives.sp, gmid/pass_finger.sp, gmid/pass_small_signal.sp, gmid/block_rest.sp, gmid/detectors.sp | each sizing decision with its basis on standard output, and the sizes file (doc/design.md) |
| `bin/ldo-sizer netlist design/ldo.sizes.tcl [--out FOLDER]` | the sizes | the eight cells of the block, ldo.spice and ldo_*.spice, in cells/ or FOLDER |
| `bin/ldo-sizer netlist design/ldo.sizes.tcl --out FOLDER --temperature T --corner CORNER` | the sizes | a copy of the cells in FOLDER for T C, with every res_xhigh_po length multiplied by its body factor at the typical, low or high resistor corner, never in cells/ |
| `bin/ldo-sizer verify design/ldo.sizes.tcl [--design DESIGN]` | the sizes, their design file, benches/dc.sp, benches/loop.sp, benches/loop_inductor.sp, three probes under benches/probes/, the gm/ID tables | at tt, 27 C, VIN 2.0 V, the dc bench beside a hand calculation of the quiescent current and vout, the model's GBW and phase margin at six load conditions beside the loop bench's probe, and the probe beside the inductor break, on standard output; it exits non-zero when either comparison misses 30% in GBW or 10 degrees; its netlists and runs in build/verify/ |
| `bin/ldo-sizer temperature design/ldo.sizes.tcl [--bench dc] [--jobs N]` | the sizes, benches/dc.sp, signoff/ldo.limits.toml | the bench at five processes, -40 and 125 C, three resistor and capacitor corners and VIN 2.0 and 3.0 V with scaled res_xhigh_po lengths, one line a run on standard output and doc/temperature.md; it exits non-zero when a run fails; its runs in build/temperature/ |
| `make temperature [JOBS=N]` | as above | the same run on the committed sizes, outside `all` and `test` |
| `make layout` | layout/*.tcl, the sizes | build/gds/ldo_pass.gds, build/gds/ldo_divider.gds |
| `make check-guard-ring` | build/gds/ldo_pass.gds | a pass or fail line |

DEVICE is nfet or pfet and L is in um. CORNER is typical, low or high. `temperature` runs N benches side by side, by default one less than the cores that `nproc` reports, each with one ngspice thread. The tool runs every ngspice deck with one thread in a folder of its own under build/, and reads the kit's corner sections as `.include` lines rather than through `.lib`, which loads the models in a fraction of the time.

## Benches

| Bench | Analysis | Figures |
|---|---|---|
| benches/dc.sp | a transient from power-up through loads of 0, 1, 5 and 20 mA and, at 20 mA, vin from 2.0 to 3.0 V, each read where it has settled, from ports and labelled nets only so that it runs on the extracted block | iq_ua, gate_headroom_v, vout_min_v, vout_max_v, vout_full_load_v, load_reg_mv_per_ma, line_reg_mv_per_v; the resting currents of MO1, MU1 and MU1R come from benches/probes/resting_currents.sp on the schematic |
| benches/loop.sp | a Tian probe at the sense port at IL 0, 1 and 20 mA with C_L 0 and 100 pF, ac on vin, and a load pulse transient for each C_L | pm_deg, gbw_khz and probe_pm_deg for each of the six conditions, psrr_1k_db at IL 0 and 20 mA with 100 pF |
| benches/loop_inductor.sp | the same loop broken by a 1 kH inductor, at tt, 27 C, for `bin/ldo-sizer verify` only | pm_deg and gbw_khz for the six conditions |
| benches/load_step.sp | a transient from the operating point at 20 mA with C_L = 100 pF: a release, a step 39 us later, a release 2 us after reaching 20 mA and a step 2 us after reaching 0, all with 1 us edges | overshoot_mv for each release, undershoot_mv for each step, settle_us after the first release and the last step, iq_release_ua, qfg_tau_us |
| benches/load_step_fast.sp | the same with 100 ns edges, generated by `make benches` from benches/load_step.sp | the same figures |
| benches/line_step.sp | vin from 2.0 to 3.0 V in 1 us and back 10 us later, at IL 0 and 20 mA with C_L = 100 pF | overshoot_mv and undershoot_mv for each edge at each load |
| benches/startup.sp | vin ramped from 0 in 10 us with a 1.8 kOhm load and C_L = 100 pF | startup_us, overshoot_mv, iq_ua at 200 us |

Each bench runs by hand from the project's root, for example `ngspice -b benches/dc.sp`, and signoff runs the dc, loop, load step and line step benches at every corner and the fast load step and start-up benches at tt, 27 C, ss, -40 C and ff, 125 C. doc/loop.md describes the loop benches and doc/transient.md the transient ones. doc/block.md explains why the dc bench is a transient: the res_xhigh_po model lets ngspice settle on false solutions in a dc analysis of this loop. ngspice drops the temperature coefficient of res_xhigh_po, so the simulated corners hold the divider and the R_QFG of the quasi-floating gates at their 27 C values, and the divider current and the gates' time constants are those of 27 C at every temperature. The reference resistor, the shift resistors of the replica biases, R_CC and R_M are res_high_po, which ngspice simulates at temperature. The sizer applies the res_xhigh_po coefficients by hand (doc/design.md), and `make temperature` runs the dc bench at -40 and 125 C with every res_xhigh_po length scaled by them (doc/temperature.md). benches/probes/ holds probe decks that are not part of sign-off.

The committed sizes design/ldo.sizes.tcl and netlists in cells/ are generated and say so in their first line. signoff's `rebuilt` check compares them with the copies that `make` writes to build/design/ and build/cells/, so the sizes must be what the sizer gives from the gm/ID tables.

## Documents

| Document | Contents |
|---|---|
| doc/design_review.rst | the review findings, their fixes and the tests that cover them |
| doc/design.md | the design targets and choices, and what the sizer does with each |
| doc/sizing.md | the gm/ID tables, their lookups and the pass device sweep |
| doc/model.md | the equation model, its small-signal network, the right-half-plane count and the figures of merit |
| doc/block.md | the block's cells, circuit, dc bench and dc results |
| doc/loop.md | the loop benches, their checks, the loop figures and the model against the probe |
| doc/transient.md | the load step, line step and start-up benches, their figures at every corner, the transient enhancement variants and the large-signal budget |
| doc/layout.md | the drawn cells, their ports, arrangement and straps |
| doc/runtime.md | measured run times of the checks and of one transient |
| doc/temperature.md | the dc bench at -40 and 125 C with res_xhigh_po scaled by hand, generated by `make temperature` |
