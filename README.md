# knownpad

knownpad characterises the sky130 GPIO pad sky130_fd_io__top_gpiov2 in ngspice and writes its timing views. The pad is simulated at transistor level in one operating mode (strong push-pull output, CMOS input threshold), on the extraction of the kit's layout. Units, thresholds and supplies are taken from the kit's own Liberty of the same corner, called the kit header below. The views written now are the Liberty files at tt:25, ss:125 and ff:-40, lib/knownpad__top_gpiov2_tt_25.lib, lib/knownpad__top_gpiov2_ss_125.lib and lib/knownpad__top_gpiov2_ff_n40.lib. Each contains the OUT to PAD arc, the three_state_enable and three_state_disable arcs from OE_N and the capacitance of every input pin and of every bidirectional pin (PAD, AMUXBUS_A, AMUXBUS_B, PAD_A_ESD_0_H, PAD_A_ESD_1_H and PAD_A_NOESD_H). The files of tt:25 and ss:125 also contain the PAD to IN arc of the input receiver, which the file of ff:-40 leaves out because its tables miss the kit's by more than their bound (see Corners). SPEF, SDF, a Verilog specify model, a datasheet and IBIS models will follow. Each view or check that is not built yet is listed in signoff/pending, which CI prints.

## Tools the project needs

| Tool | Use |
|---|---|
| ngspice 45 | every simulation deck |
| Magic 8.3 | extraction of the kit's layout, run by the sign-off command, and the extraction with resistance of the predriver-to-gate nets |
| KLayout's Python module (`klayout`, from PyPI) | the flattened copy of the pad's layout that Magic extracts with resistance, and the contacts of the driver's fingers |
| OpenSTA 3.1 (`sta`) | reading the written Liberty in the tests and in the sign-off Liberty check |
| Yosys | reading the written Liberty in the sign-off Liberty check |
| Python 3.11 | the knownpad package and its tests |
| `signoff` | the project's sign-off command, `signoff run signoff/knownpad.toml` |

The kit is read from sky130A under `$PDK_ROOT`, which defaults to /opt/pdk. Only a run of `signoff run signoff/knownpad.toml` whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every failure is on the pending list. It is not signed off, even though the command then exits with 0.

## Set-up and runs

Two commands do all set-up on a fresh machine. Each creates the virtual environment .venv with `python3.11 -m venv`, installs the package with `pip install -e '.[test]'` and builds what it needs.

| Command | Action |
|---|---|
| `make models` | builds the netlists (`knownpad netlist`) and runs `knownpad liberty --pad sky130_fd_io__top_gpiov2 --corners tt:25,ss:125,ff:-40`, which writes the Liberty file of each corner to lib/ and its report to reports/ |
| `make test` | builds the netlists, the CI sample (`knownpad liberty --grid sample --lib build/sample`) and, beside it, the deck of the predriver-to-gate nets (`knownpad gatenet`), each where it is missing or older than the package's sources, and runs pytest |

`make pad-in-step` runs the time step check of PAD to IN and writes reports/pad-in-step.md (see Input receiver). `make solver` compares the two matrix solvers and writes reports/solver.md, and `make copycheck` compares the characterised copy with the unreduced one and writes reports/netlist-reduction.md (see Data flow). `make ladders` reduces the ladders of knownpad/ladder.py and writes reports/ladders.md. `make gatenet` writes build/gatenet/gpio_ext.spice, which tests/cases/gpio_ext.spice commits, and `make gatenet-report` reduces every net of the committed deck and writes reports/gate-net.md and its histogram. `make cv` runs `knownpad cv` on every signal pin at tt:25, ss:125 and ff:-40, writes the tables reports/cv-pins-tt.md, reports/cv-pins-ss.md and reports/cv-pins-ff.md, and writes PAD's report, plot and parameters at ss:125 to reports/cv-PAD-ss-125.md, .png and .json. `make compare-ff` runs the kit comparison at ff:-40, `make compare-older` runs it at tt:25 and ff:-40 on the kit's older model set, and `make model-sets` writes reports/kit-model-sets.md from the four comparisons (see Model sets). `make offset` wrote reports/kit-offset-ff.md from an earlier Liberty of ff:-40, made on Sparse 1.3 and left out of the library at the time. Each step prints its wall time and the processor time of its processes. `make WORKERS=N` sets the number of ngspice workers, which is the number of cores by default. `knownpad liberty --corners C --add-bidirectional` measures the bidirectional pins other than PAD alone and adds their capacitance to the corner's file in lib/ and to its report, simulating no arc and refusing a pin that has a capacitance already. The three files of the library took theirs in this way, and each report names that run under its pin table.

CI runs .ci/run with N the number of cores. It first builds the netlists, the CI sample and the gate-net deck (`make -j 2 sample gatenet`), which the tests and the sign-off both read. It then starts `signoff run signoff/knownpad.toml -j N` and runs `make test` beside it, which finds those three up to date, so the sign-off's checks and the tests share the cores. It prints the sign-off's output, signoff/pending and its own wall time, and fails when either the tests fail or the sign-off's verdict is neither PASS nor OPEN. The netlists, the sample and the deck are files that make remakes when the package, its decks and templates, pyproject.toml or the sign-off configuration change.

Two sign-off items cannot judge this pad, and each stands in signoff/pending as a 'tool:' row with the own test that replaces it. The logic check's pull on a three-stated output scales with its step, so no step lets PAD (1.96 pF at tt:25 in lib/knownpad__top_gpiov2_tt_25.lib) follow it; tests/test_float.py checks that a three-stated PAD follows a 10 kohm pull. The arcs check places the whole load index outside PAD, which counts PAD's own capacitance twice; tests/test_resimulate.py simulates the same points of the OUT to PAD and enable tables with the table's outside load. The sign-off command does not simulate three_state_disable, so tests/test_disable.py simulates the disable tables again at two slews that the characterisation never ran and at one grid point, within 5 % or 2 ps. Nor does it reach PAD to IN, because it drives only inputs and its `vectors` key refuses PAD, so tests/test_pad_in.py simulates that table again at three points (see Input receiver). At each corner of the library, the float run and every re-simulated point share one ngspice session. tests/conftest.py starts the sessions of all corners side by side, once, and each holds only what the collected test files read, so a run of tests/test_predriver_point.py alone simulates its one point. tests/test_inout_capacitance.py requires a capacitance on every inout pin of each file of the library, sweeps the six bidirectional pins of each corner again in one AC session a corner, started beside the own sessions, and holds each file's value to that run within 5 % or 10 fF, whichever is larger.

The sign-off faults check plants each patch of tests/faults/ in a copy of the project and expects a check that passes here to fail there. tests/faults/predriver_length.patch doubles the length of the head pfet of the pd_h[2] pull-up in the strong pull-down predriver when the characterised copy is written, and keeps the committed Liberty. tests/test_predriver_point.py then simulates the committed OUT to PAD grid point at 0.02 ns and 5 pF outside load again and fails on its falling edge (reports/predriver-fault.md). tests/faults/m_fixed.patch holds every m of the junction law at 1, and tests/test_single_junction.py then fails on the fitted m of every case. tests/faults/rg_for_rg3.patch takes Rg in place of Rg/3 as the effective resistance of a gate driven from one end, and tests/test_reduce_ladders.py then fails on the fitted R_eff of every such ladder against its closed form. tests/faults/y3_sign.patch flips the sign of the fitted y3, and the same test then fails on C_far, which misses the exact moments' by 200 %.

## Corners

A corner is named process:temperature. The model section of the combined models is the process, and the supplies and thresholds come from the kit header that the corner rule picks (the same process for both device types, then the nearest temperature, then the highest VDDIO).

| Corner | Kit header | VCCD, VCCHIB (V) | VDDIO (V) | Kit tables compared | In the library |
|---|---|---|---|---|---|
| tt:25 | tt_tt_025C_1v80_3v30 | 1.80 | 3.30 | yes, medians 7.47 % (OUT to PAD), 7.15 % (enable), 4.90 % (disable) and 7.38 % (PAD to IN) in reports/kit-comparison-tt.md, each within 10 % | yes |
| ss:125 | ss_ss_100C_1v60_3v00 | 1.60 | 3.00 | no, the kit has no table at 125 C | yes |
| ff:-40 | ff_ff_n40C_1v95_5v50 | 1.95 | 5.50 | yes, medians 15.18 % (OUT to PAD), 16.04 % (enable), 9.01 % (disable) and 18.04 % (PAD to IN) in reports/kit-comparison-ff.md, against the bounds of Model sets | yes, without PAD to IN |

`knownpad liberty` judges the full-grid tables of every corner whose kit header has the corner's own temperature before the file joins the library (the CI sample is written unjudged). Each arc type (OUT to PAD, enable, disable, PAD to IN) is judged apart. The tables of PAD are read at a 0.1 ns slew and seven outside loads from 0.01 to 50 pF, each at the outside load plus the PAD capacitance of their own file, and the kit's at the outside load plus the kit's PAD capacitance. The disable has no load axis, so its one value is compared with the kit's disable at each of the seven loads. PAD to IN is read at PAD slews of 0.1 and 25 ns, where the receiver's thresholds set the delay, and at loads on IN of 0.01, 0.05, 0.1, 0.5, 1 and 1.4 pF, in the kit's table of IN for `!IB_MODE_SEL & !VTRIP_SEL`. Each arc type is held to its kit bound at the corner, which is 10 % unless a measured model-set shift widens it (see Model sets). A median error above the bound on OUT to PAD leaves the whole file out of lib/ (it is written to build/left_out/). A median above the bound on any other arc type leaves that arc out of the file in lib/, and the file with every arc is written to build/left_out/. Either way the command exits 1 after the other corners. The corner's report, reports/liberty-<process>.md, is written in every case and gives each arc type's median. tests/test_kit_gate.py applies the same medians and bounds to the committed file of every comparable corner in CI, and requires every arc type that a file leaves out to stand in signoff/pending.

At tt:25 PAD to IN meets the bound with a median of 8.00 % for the tables (reports/liberty-tt.md), against 7.38 % in `knownpad compare --corner tt:25` and 18.68 % on the plain netlist (reports/kit-comparison-tt.md). In that comparison, at a 0.1 ns slew the project's cell_rise lies 11 to 12 % and its cell_fall 6 to 10 % above the kit's, and at every slew its rise_transition lies 10 to 21 % above, most at the lightest loads. At 25 ns the delays lie within 7 %. The disable ends at the kit header's share of 0.1 % of the on current and meets the bound with a median of 4.54 % for the tables (reports/liberty-tt.md), against 4.90 % in `knownpad compare --corner tt:25` and 33.40 % on the plain netlist (reports/kit-comparison-tt.md). In the same comparison, at a 0.1 ns slew it is 2.40 ns from a driven 0 and 2.48 ns from a driven 1, 2.7 % and 7.1 % above the kit's 2.34 and 2.31 ns at every compared load. reports/kit-comparison-tt.md also reads the same runs at 50 %, 10 % and 1 % of the on current. At 10 %, the share that the disable used before it was read from the header, it gives delays of 1.99 and 1.70 ns, 14.8 % and 26.5 % below the kit's disable at the lightest load.

At ff:-40 the file's tables miss the kit's by a median of 15.14 % for OUT to PAD, 16.08 % for the enable, 8.39 % for the disable and 19.09 % for PAD to IN (reports/liberty-ff.md), against bounds of 17.37, 17.74, 18.19 and 18.76 % from the measured model-set shifts. PAD to IN is therefore left out of lib/knownpad__top_gpiov2_ff_n40.lib and stands in signoff/pending with its error, and the other arcs are in it. Before the older model set was compared, the runs of reports/kit-offset-ff.md (`make offset`, on an earlier Liberty of ff:-40 made on Sparse 1.3) split each edge where the first finger group of the output driver starts to turn on. From tt:25 to ff:-40 the predriver chain shortens to 0.56 to 0.57 of its tt time on both edges and the output stage to 0.69 to 0.85 on the rise and 0.56 to 0.62 on the fall, while the kit's whole delay shortens to 0.59 to 0.71 on the rise and 0.53 to 0.59 on the fall. None of the candidates measured there accounts for the offset: the tt model section at the ff supplies and temperature moves the delays by 1.1 to 6.0 %, an RC input edge in place of the ramp by 0.5 to 1.4 %, and taking the difference between the project's PAD capacitance (1.89 pF) and the kit's (1.05 pF) out of the load lowers the errors by 0.7 to 3.8 points. The same points on the kit's older model set miss the kit by 5.93 % (reports/kit-comparison-ff-ngspice.md).

The files of tt:25 and ss:125 were characterised on KLU before two changes of method that came with ff:-40: the disable runs take Gear's method (see Measurement definitions), and PAD to IN runs a ramp shorter than 0.1 ns at a fixed step of 10 ps and ngspice's default tolerance (see Input receiver). Their tables were not made again. The own sessions of CI simulate points of them with the present method and hold each table to the simulation within 5 % or 2 ps (tests/test_disable.py and tests/test_pad_in.py).

### Model sets

The kit's pad tables follow the kit's older model set, libs.tech/ngspice/sky130.lib.spice, while every view is made on libs.tech/combined/sky130.lib.spice. The two sets agree closely at tt and place ff further apart, so a fixed bound at ff:-40 would judge the model set and not the characterisation. `knownpad compare --models FILE` runs the comparison on another model library for study. Its record (build/runs/compare_<corner>_ngspice/record.json) and its report (reports/kit-comparison-<process>-ngspice.md and .csv) name the library, and its medians are reported but judged by nothing. `knownpad liberty --models` refuses every library but the combined one, and a missing library, one without `.lib` sections or one without the corner's section stops either command before any run.

The shift s of an arc type at a corner is the change of its signed median error from the older set to the combined set at the corner, less the same change at tt:25, on the extracted netlist at the comparison's points. Where the older set meets 10 % at the corner and s has the sign of the combined set's signed median there, the arc type's kit bound at that corner is 10 % plus |s|, at most 20 %; otherwise it is 10 %. At tt:25 the bound is 10 %. knownpad/modelsets.py reads s from the four committed CSV files (reports/kit-comparison-tt.csv, -tt-ngspice.csv, -ff.csv and -ff-ngspice.csv), so `knownpad liberty`, `knownpad compare` and tests/test_kit_gate.py apply the same bound, and a comparison made again moves it. The bounds against direct ngspice runs (5 % or 2 ps) do not change with it.

These runs of `knownpad compare`, each on KLU, gave the bounds at ff:-40 (reports/kit-model-sets.md, written by `make model-sets`). Each cell gives the median of the absolute error and, in parentheses, the signed median, in percent.

| Arc | combined tt:25 | ngspice tt:25 | combined ff:-40 | ngspice ff:-40 | s (points) | Bound at ff:-40 |
|---|---|---|---|---|---|---|
| OUT to PAD | 7.47 (+7.31) | 5.38 (+5.01) | 15.18 (+15.18) | 5.93 (+5.51) | +7.37 | 17.37 % |
| enable | 7.15 (+7.15) | 5.14 (+4.75) | 16.04 (+16.04) | 6.62 (+5.90) | +7.74 | 17.74 % |
| disable | 4.90 (+4.90) | 2.23 (+2.23) | 9.01 (+9.01) | 3.73 (-1.84) | +8.19 | 18.19 % |
| PAD to IN | 7.38 (+7.33) | 5.17 (+3.71) | 18.04 (+14.60) | 4.78 (+2.21) | +8.76 | 18.76 % |

reports/kit-model-sets.md also holds the second evidence, the plain kit cells sky130_fd_sc_hd__inv_1 and __buf_1 at two slews and three loads on the kit's own grid, all four kinds, against the kit's hd tables (knownpad/hdcells.py). Their signed median moved from tt:25 to ff:-40 by +6.24 points on the combined set (-10.61 to -4.37 %) and by +0.60 points on the older set (-17.66 to -17.06 %).

## Data flow

The schematic is the kit's SPICE cut to the pad's hierarchy, with the corrections that make it match the layout, and is written to build/netlist/sky130_fd_io__top_gpiov2.spice. The corrections are the open NWELLRING tokens of two local ESD clamps in the input buffer and the devices that the layout draws at other sizes than the kit gives, metal tokens and shorts and the two local ESD clamps (knownpad/drawn_sizes.csv). `signoff extract` matches the layout against this schematic and writes the flat extraction.

knownpad writes two copies of the extraction. The unreduced copy, build/netlist/sky130_fd_io__top_gpiov2.unreduced.spice, only substitutes the ESD clamp, because the combined models have no bin for sky130_fd_pr__esd_nfet_g5v0d10v5 under W = 17.495 um. The clamp becomes sky130_fd_pr__nfet_g5v0d10v5 of the same size. The characterised copy, build/netlist/sky130_fd_io__top_gpiov2.extracted.spice, is reduced further in two steps (knownpad/characterised.py), and its first lines give each step with its counts.

| Step | Rule |
|---|---|
| metal ties | A `sky130_fd_pr__res_generic_*` tie becomes a merge of its two nets when its resistance is under 0.05 ohm at tt:25, ss:125 and ff:-40, read from ngspice with the combined models. Two nets that each hold a port are never joined. A resistor or capacitor left with both ends on one net is removed |
| parallel devices | MOS instances with the same model, gate, bulk, unordered drain and source pair, W and L become one instance with `m` set to their count. AD, AS, PD and PS are averaged with drain and source oriented alike, so the total junction area and perimeter stay |

Each session of the pad spends most of its set-up expanding the model subcircuits of every instance, so the reduction shortens every run. `knownpad copycheck` (`make copycheck`) runs one OUT to PAD point and PAD's capacitance at two biases on both copies, which must agree within 0.5 %, and writes reports/netlist-reduction.md. It is a developer run, and its report carries the SHA-256 digests of its inputs: both copies, the four rendered decks, the combined model library (without the files it includes) and the kit header. tests/test_copycheck.py simulates neither copy. It recomputes every digest from the build, with the decks rendered again but not run, and holds the report's figures to the bound, so a change to either copy or to the extraction fails CI until the report is made again and committed. Every deck includes the characterised copy, and the sign-off configuration names it with `netlist`, so the characterisation and the sign-off checks simulate the same netlist.

The plain netlist (the schematic with the same substitution) is kept for comparison only. `knownpad compare` runs OUT to PAD, the enable, the disable and PAD to IN on both netlists and writes reports/kit-comparison-tt.md with the error of every point against the kit's tables, and the disable read again at 50 %, 10 %, 1 % and 0.1 % of its on current. The median error of each arc type of the extracted netlist must be within 10 %, and at tt:25 every arc type meets it. The measured values are written to build/runs/compare_tt_25/record.json before the kit's tables are read, and `knownpad compare --from-record build/runs/compare_tt_25/record.json` repeats the comparison and its report from them without simulating.

A table of PAD is read at the measured input slew and at the outside load plus the PAD capacitance of the same header, and the table of IN at the PAD slew and the load on IN. A point past an axis end by no more than the end's written precision is read at that end, and any point further out is refused. The written precision is half a unit of the last written digit, but at most half a unit of the sixth significant digit, because the kit writes six significant digits and drops trailing zeros (0.01 is read as 0.0100000). At ff:-40, for example, the first load index is written 1.05777 pF, while 0.01 pF plus the header's PAD capacitance of 1.047768 pF is 1.057768 pF.

The full grid, the default of `knownpad liberty`, starts from input slews of 0.02, 0.4 and 1.5 ns and outside loads of 0.01, 1, 5, 20 and 50 pF. In up to three rounds it simulates the midpoints between axis points and adds an axis point wherever interpolation misses by more than half of 5 % or 2 ps, whichever is larger. The enable starts from the same seed and is refined in the same way, and the disable starts from the same slews and gains slews alone. The CI sample grid is 0.1 and 1 ns by 1 and 10 pF, without refinement, and holds OUT to PAD alone. Every measured value is also written to a record of the run, such as build/runs/knownpad__top_gpiov2_tt_25_full/record.json.

## Input receiver

PAD to IN is the arc of the input receiver with the CMOS threshold (VTRIP_SEL and IB_MODE_SEL at 0). The driver is off (OE_N at 1, OUT at 0), PAD is driven by an ideal ramp between VSSIO and VDDIO, and IN carries a capacitor to ground. Its table is indexed by PAD slew and the load on IN, and IN gets `max_capacitance` at the largest load characterised.

The full grid starts from PAD slews of 0.02, 0.4, 1.5, 6 and 25 ns and loads on IN of 0.01, 0.1, 0.5 and 1.4 pF, and is refined like OUT to PAD in up to four rounds. The largest time step is 0.1 ns or 1 % of the ramp, whichever is larger, because the delay of a slow edge grows with the ramp, and the truncation control takes shorter steps where IN switches. IN still switches in about 0.1 ns at every slew (0.09 ns into 0.01 pF at 0.02 and 25 ns in reports/pad-in-step.md), and at ngspice's default truncation tolerance the steps of a 25 ns ramp passed over its edge and lengthened its transitions, so these runs set `trtol=0.5`. A ramp shorter than the largest step (the 0.02 ns slew) is run at a fixed step of 10 ps and the default tolerance instead, because in the first characterisation of ff:-40 a 0.02 ns slew into 0.5 or 1.4 pF stopped with a time step too small where PAD's ramp ends, and trial runs of those two points stopped in the same way at a `trtol` of 0.5, 0.7 or 1 and at steps of 0.1 and 0.01 ns alike. Each point sets its own tolerance in the session with ngspice's `option` command. `make pad-in-step` runs a fast and two slow points again at a fixed step of 5 or 10 ps and the default tolerance, and reports/pad-in-step.md gives each difference as a share of the bound of 5 % or 2 ps. The command fails past half of the bound, because the grid's refinement leaves the other half to interpolation. The largest difference there is 0.38 of the bound, in the fall_transition at 25 ns and 0.01 pF, and the fast point lies within 0.05 of it. At tt:25 and ss:125 the seed grid already held every midpoint within half the bound, so no round added a point, and the worst unseen point lies at 0.35 and 0.37 of the bound (reports/liberty-tt.md and reports/liberty-ss.md). At ff:-40 the first round added a slew of 15.5 ns, and the worst unseen point lies at 0.45 of the bound (reports/liberty-ff.md).

After the grid, `knownpad liberty` simulates one more point in each cell of it, a third of the way along the slew interval and two thirds along the load interval, where no round simulated. Each table must meet every one of them within 5 % or 2 ps, whichever is larger, or the arc is left out of the corner's file as for a kit miss, and the report of the corner gives the worst of them per table. In CI, tests/test_pad_in.py simulates three more points of every corner of the library in the corner's own session, one in the last interval of both axes, one in an inner cell and one on the grid, with the same bound.

## Capacitance against bias

`knownpad cv --pad sky130_fd_io__top_gpiov2 --pin PAD --state hiz --corner ss --temp 125` sweeps a pin from its ground rail to its power rail with the driver off (OE_N = 1) and every other pin at its rest level. `--pin` also takes a comma list or `all`, which is PAD and every input pin. The full steps of at most 0.1 V are fitted, and the half steps between them are simulated in the same ngspice session but never fitted. Each point is read as in the pin capacitance definition below.

Every pin is swept twice, on the characterised copy and on a receiver cut of it. The pin's side is every net that reaches the pin through resistors, and the receiver cut moves every gate on that side to the pin's ground rail, so what is left is junctions and wiring. The law is fitted to the cut, with an area part and a side-wall part for each diffusion type on the pin's side (Implementation Technology, Section 6.2.2.3.2, Table 1):

C(V) = C_fixed + sum over n and p of [ A cj / (1 + Vr/phi)^m + P cjsw / (1 + Vr/phisw)^msw ]

Vr is V - VSS for n diffusions (in p-substrate or p-well) and VDD - V for p diffusions in n-well, and A and P are the drain and source area and perimeter on the pin's side, summed from the extraction. The fit is a bounded least-squares fit with every phi free in 0.05 to 5 V and every m free in 0 to 1. Standard errors come from the Jacobian, and the report names every parameter that sits on a bound, whose error exceeds its value, or that is correlated with another at 0.99 or more. The receiver term, the whole pin less the cut, is measured at every point and reported apart, because it peaks at the receiver's trip point within a single step (by 494 fF from 1.15 V to 1.2 V at ss:125 in reports/cv-PAD-ss-125.md). The bias-averaged capacitance is the closed-form average of the law plus the average of the receiver term, and it is the Liberty capacitance of PAD.

| Check | Bound |
|---|---|
| the law against the cut at every half step | 5 % or 10 fF, whichever is larger |
| the bias-averaged capacitance against the charge over the swing from the AC runs of the whole pin | 5 % or 10 fF, whichever is larger |

The law is tested where m and phi can be told apart, on the single junctions of tests/cases/single_junctions.toml: the kit diode sky130_fd_pr__diode_pw2nd_05v5 and one drain each of sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5, the two devices that hold every junction on PAD. Each is swept from 0 V to its rated reverse bias at the process and temperature of tt:25, ss:125 and ff:-40 and fitted with a single part and no fixed part (knownpad/diffusion.py). The fitted m must lie within 0.012 of the model's own mj, and phi within 0.035 V of its pb at the corner's temperature. reports/single-junctions.md gives the reason for the bound and the fitted values, and tests/test_single_junction.py runs the nine sessions.

`knownpad liberty` stops when PAD misses either check. Each pin's parameters, checks and plot are written to build/cv/cv-PIN-PROCESS-TEMP.json, .md and .png, and `--summary FILE` adds a table of every pin swept.

## Reduction of an RC net

`knownpad reduce --net NET --deck DECK --source-ohm R1,R2` reduces the RC net held by subcircuit NET in DECK. The subcircuit's first port is the driving point and its other ports are the sinks, and it may hold only resistors and capacitors. Without `--source-ohm` the command takes the rising and falling resistances that the deck's `source_ohm` line states for the net. An AC source holds the driving point, and the sweep runs from 0.01 to 0.3 of 1/(2 pi tau) at 20 points a decade, where tau is the largest resistance of a shortest path from the driving point to a node times the net's total capacitance. No node's resistance from the drive exceeds its shortest path, so tau bounds every time constant of the net. The sum of the resistors also bounds tau, but on a net of parallel paths it places the band so low that the real part of Y is too small for the fit to find y2. The driving-point admittance Y(s) = y1 s + y2 s^2 + y3 s^3 + ... is fitted by least squares, with Im(Y)/w as a series in w^2 of four terms and Re(Y)/w^2 of three, and each sink's transfer function is fitted in the same way for its first two moments. The same moments are computed from the net's conductance and capacitance matrices, and every fitted moment must agree with them within 0.01 %.

| Figure | Formula |
|---|---|
| pi model (O'Brien and Savarino) | C_far = y2^2/y3, C_near = y1 - C_far, R_pi = -y3^2/y2^3 |
| effective resistance | R_eff = -y2/y1^2 |
| Elmore delay of a sink | -m1 of its transfer function |
| sink model | 1/(1 + a1 s + a2 s^2) with a1 = -m1 and a2 = m1^2 - m2 where a2 > 0, else (1 + alpha tau s)/(1 + tau s) with tau = m2/a1 and alpha = 1 - a1/tau |

A pi model is realisable when 0 < C_far <= y1 and R_pi > 0, and any other model stops the command with its values. A single RC section has C_far = y1, and a fitted C_far within 0.01 % above y1 is taken as y1. The command then drives the full net and its reduced model through each source resistance with one ramp in ngspice, and every sink's 50 % delay of the reduced model must lie within 5 % or 2 ps of the full net's, whichever is larger. It writes NET.json, NET.md, a plot of the fit (NET.png), the SPEF of the net, a Verilog design that holds just this net between a stand-in driver and stand-in sinks, and the stand-in cells' Liberty, to `--to` (build/reduce by default). OpenSTA reads these and its `report_dcalc` gives its own pi model of the SPEF, which must agree with the fitted one within 1 %. The command exits with 1 and names each check that missed.

OpenSTA treats a capacitor between two nodes of the same net as two grounded capacitors, one at each end, and reduces a net as a tree, so a resistor that closes a loop is not in its pi model. The exact moments hold both.

The method is checked on the uniform ladders of knownpad/ladder.py, n T sections of 2 kohm and 0.25 pF in all for n = 1, 2, 5, 20 and 200, driven from one end or from both ends (tests/cases/ladder_*.spice, written by `python -m knownpad.ladder tests/cases`). Their closed forms are y1 = C, R_eff = Rg/3 (1 + 1/2n^2) from one end and Rg/12 (1 + 2/n^2) from both ends, and y3 = Rg^2 C^3 (8n^4 + 5n^2 + 2)/60n^4 and Rg^2 C^3 (2n^4 + 5n^2 + 8)/240n^4, so R_eff tends to the distributed gate's Rg/3 and Rg/12 with Rg = R_sheet x W/(N x L) (Implementation Technology, Sections 6.2.2.5 and 6.2.3.2). tests/test_reduce_ladders.py checks every ladder's fitted R_eff against its closed form, its moments and pi elements against the exact ones, its pi elements against OpenSTA's, and every sink's delay through 0.1, 1 and 4 times the ladder's own resistance. `make ladders` writes reports/ladders.md. Through a tenth of the ladder's resistance the sinks near a driven end miss on every ladder of two sections or more driven from one end and of five or more driven from both, and OpenSTA's R_pi of every ladder driven from both ends misses. Each of these stands in signoff/pending with its error, and the test fails on any other miss or on a row under which nothing misses.

## Predriver-to-gate nets

`knownpad gatenet` writes build/gatenet/gpio_ext.spice, the four gate nets of the strong output driver as RC nets, each from its predriver pin in sky130_fd_io__gpiov2_octl_dat to the gates of its fingers. The gates of each net are counted in reports/gate-net.md (`make gatenet-report`).

| Net | Predriver pin | Fingers | Driver |
|---|---|---|---|
| pd_h3 | PD_H[3] | 38 | sky130_fd_pr__nfet_g5v0d10v5, W = 5 um, L = 0.6 um |
| pd_h2 | PD_H[2] | 8 | the same |
| pu_h_n3 | PU_H_N[3] | 26 | sky130_fd_pr__pfet_g5v0d10v5, W = 5 um, L = 0.6 um |
| pu_h_n2 | PU_H_N[2] | 20, and three gates of the predriver | the same |

The sign-off command's GDS of the pad (build/extracted) is flattened with KLayout, its metal tie markers (datatypes 13 and 15 of layers 67 to 72) and labels are taken out, and each net is labelled at its pin of sky130_fd_io__gpio_odrvr_subv2. Magic extracts the flat cell and runs `extresist` on the four labelled nets only. With the tie markers in place `extresist` stops on signal 11 while it reads the metal resistor devices that they make, which is why the sign-off command's extraction with `parasitics = "rc"` fails. ext2spice writes each coupling capacitor twice, once on the labelled node and once spread over the resistor nodes, and the deck keeps the spread copy and grounds it. Each net is driven at its resistor node nearest the predriver pin. Every gate is a sink, named f01 and up for the driver's fingers in the order of their place and g01 and up for other gates, and carries its gate capacitance, each device's charge over the swing from AC runs at tt:25. The deck's `source_ohm` line for each net gives the predriver's output resistance, rising and falling: its average voltage over its average current from the start of the net's edge to its 50 % crossing, in one transient of the whole characterised copy in which each net's predriver drains are moved to a separate port.

tests/test_gate_net.py reduces every net of the committed deck and checks:

| Check | Bound |
|---|---|
| every fitted moment against the exact moments | 0.01 % |
| pi elements against those of the exact moments, and against OpenSTA's reduction of the SPEF | 1 % |
| every sink of the reduced model against the full net, through the predriver's rising and falling resistance and through the net's R_eff | 5 % or 2 ps |
| fingers of each net against the kit's schematic of the driver | equal |
| the deck's wiring capacitance against the sign-off command's extraction without resistance | 1 % |
| one finger's gate capacitance against the charge of a slow ramp of its gate | 1 % |
| the deck's load (wiring and gates) against the charge that the predriver gives the net in the whole pad, over the voltage it moves | 25 % |
| the deck that `make test` rebuilds against the committed one: sinks, sources and resistor values equal, every moment and Elmore delay | 0.01 % |

The load bound is wide because the gates' capacitance moves with their bias and with PAD during the edge. The rebuilt deck is compared as a network and not through the sign-off command's `[[rebuilt]]`, because Magic's extresist numbers the terminal nodes and rounds the last digit of some capacitances differently from run to run, so no rebuilt deck equals the committed one line for line (signoff/pending). Through the predriver's resistance (1 to 17 kohm against an R_eff of 83 to 131 ohm in reports/gate-net.md) every sink's delay is mostly the predriver's time constant, so the check through the net's R_eff is the one that tests the sink models. OpenSTA's pi model misses on every gate net, because Magic's resistor network of each net holds loops and OpenSTA reduces a net as a tree; each miss stands in signoff/pending. reports/gate-net.md gives the nets' figures, the histogram of sink errors and R_eff against Rg.

## Load index for STA

The load index of the timing tables (index_2) is the total net capacitance, which is the outside (board) load plus the Liberty capacitance of PAD given in the same file. This is how OpenSTA looks up a pad output, because it adds the capacitance of the PAD pin to the value of `set_load`. A chip team therefore sets `set_load` to the board capacitance alone, as with the kit's Liberty. tests/test_liberty.py::test_sta_looks_up_board_load_plus_pad checks this with OpenSTA 3.1 on a Liberty file that it renders with a PAD capacitance of 1.25 pF, where a `set_load` of 3.0 pF is looked up at 4.25 pF.

## Measurement definitions

| Quantity | Definition |
|---|---|
| Delay | from 50 % of the input swing to 50 % of the output swing (kit header) |
| Transition | 20 % to 80 % of the output swing (kit header) |
| Input ramp | straight, with a 20 to 80 % time equal to the slew index |
| OUT swing | VSSD to VCCHIB |
| PAD swing | VSSIO to VDDIO |
| Outside load | a capacitor from PAD to ground |
| Settling | PAD must lie within 2 % of its swing of the expected rail before each edge and at the end of the run |
| Pin capacitance | average over the pin's swing, in bias steps of at most 0.1 V, of Im(Y)/(2 pi f) from AC runs, which equals the charge over the swing divided by the swing. Each bias point is read at the lowest of 1 kHz, 10 kHz, 100 kHz and 1 MHz whose value the next decade confirms within 1 %, and a point where no two neighbouring decades agree is an error |
| Enable | OE_N falls with OUT set so that PAD leaves its rail. Before the edge a 10 kohm pull holds PAD at the other rail, and its conductance ramps to zero while OE_N moves. cell_rise and rise_transition are the enable to 1, cell_fall and fall_transition the enable to 0, both in one transient with OE_N raised between them |
| Disable | PAD is held at 50 % of VDDIO by an ideal source. OE_N rises with OUT at 0 (cell_rise) and, in a second transient, at 1 (cell_fall), each from its own operating point. The delay ends when the magnitude of the source's current has fallen to the share of its value before the edge that the kit header gives as `zstate_leak_threshold_pct` (0.1 % in every header of the pad). A header without that attribute, or with a value that is not a number between 0 and 100, is an error. So is an on current under 1 mA, a current that never falls to the share, one that changes sign after the edge and passes the share the other way, and one that rises past it again before the end of the run, and each error names the run folder. The kit header also names 1 kohm pulls for its own three-state bench, which are not used, because a pull lets PAD move and the current into PAD's own capacitance then hides the driver's at that share. The disable runs take Gear's second-order method, because the trapezoidal rule left a point-to-point ripple on the source's current that at ff:-40 crossed the share again after falling through it |
| PAD capacitance | the bias average of PAD's junction law and its measured receiver term, with the driver off (OE_N = 1) |
| Bidirectional pin capacitance | the pin capacitance of AMUXBUS_A, AMUXBUS_B, PAD_A_ESD_0_H, PAD_A_ESD_1_H and PAD_A_NOESD_H over the swing to the pin's related power rail, with the driver off (OE_N = 1, OUT = 0), the analog switches off (ANALOG_EN = 0, with ANALOG_POL and ANALOG_SEL at 0), every input at its mode level and every other bidirectional pin, PAD among them, open. The five pins are swept in turn in one ngspice session, and each source reaches its pin through 1 mohm while the pin is tested and through 1e15 ohm while another is |
| PAD to IN | OE_N at 1 and OUT at 0, PAD driven by an ideal ramp between VSSIO and VDDIO, IN loaded by a capacitor to ground. The delay runs from PAD at 50 % of VDDIO to IN at 50 % of VCCHIB, both edges in one transient, and IN must be settled as PAD is above |
| Load on IN | a capacitor from IN to ground. It is the whole index_2 of the IN table, because IN has no capacitance of its own in the file |
| Pins at rest | during a capacitance run of an input every other input is held at its mode level, with OUT at 0 and OE_N at 1, PAD is held at VSSIO and the other bidirectional pins are open |

At tt:25 the file gives AMUXBUS_A 0.1665 pF and AMUXBUS_B 0.1587 pF, where the kit header gives 0.1485 and 0.1417 pF, and each of PAD's three resistor taps 1.962 pF, for which the kit header gives none (reports/liberty-tt.md).

## Operating mode

The pad is biased for a strong push-pull output with the CMOS input threshold. A level of 1 is the pin's related power rail in the kit header, and 0 its related ground rail.

| Pin | Level | Rail | Volts at tt |
|---|---|---|---|
| DM[2], DM[1] | 1 | VCCD | 1.8 |
| DM[0] | 0 | VSSD | 0 |
| SLOW, VTRIP_SEL | 0 | VSSD | 0 |
| ENABLE_H, ENABLE_INP_H, HLD_H_N | 1 | VDDIO | 3.3 |
| ENABLE_VDDA_H | 1 | VDDA | 3.3 |
| ENABLE_VSWITCH_H | 1 | VSWITCH | 3.3 |
| ENABLE_VDDIO | 1 | VCCHIB | 1.8 |
| HLD_OVR, INP_DIS, IB_MODE_SEL | 0 | VSSD | 0 |
| ANALOG_EN, ANALOG_POL, ANALOG_SEL | 0 | VSSD | 0 |
| OE_N, OUT to PAD arc | 0 | VSSD | 0 |
| OE_N, pin capacitance and PAD to IN arc | 1 | VCCHIB | 1.8 |
| OUT, PAD to IN arc | 0 | VSSD | 0 |

The OUT to PAD arc is compared with the kit's table for `!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW`, and PAD to IN with the kit's table of IN for `!IB_MODE_SEL & !VTRIP_SEL`.

## Matrix solver and operating point

Every deck names KLU as ngspice's matrix solver, and every deck of the pad sets `.option klu rshunt=1e12`. The sign-off configuration sets the same in `[spice] options`. ngspice 45 has KLU built in but uses Sparse 1.3 when a deck names no solver. `make solver` simulates, at tt:25 on the characterised copy, four OUT to PAD points at the ends of the full grid's slews and loads, two enable points, both disable edges at a 0.1 ns slew, four PAD to IN points at the ends of its full grid and PAD's capacitance at two biases, each on both solvers in a session of its own, and writes reports/solver.md. Every figure must agree between the solvers within 0.01 % or 0.01 ps, whichever is larger. In that run 43 of the 44 figures did, with a largest difference of 0.024 ps in a delay or slew and 0.0012 % in a capacitance. The fall_transition of PAD to IN at a 25 ns slew into 1.4 pF differed by 0.93 ps (0.11 %), because those runs set `trtol=0.5` and take steps of up to 0.42 ns, and it stands in signoff/pending. The twelve sessions spent 260 s in analysis on KLU against 571 s on Sparse 1.3, and about a minute each in set-up on either solver (the run after the disable moved to Gear's method and the fastest PAD to IN ramps to a fixed step, three sessions at a time). The report carries the SHA-256 digests of its inputs (the characterised copy, every deck with its paths reduced to file names, the model library and the kit header), and tests/test_solver.py recomputes them from the build and holds the committed figures to the bound without simulating, except those that signoff/pending lists, and fails on a listed row whose figure is within the bound.

The library at tt:25 and ss:125 was characterised again on KLU (reports/liberty-tt.md and reports/liberty-ss.md). The committed files of the earlier run on Sparse 1.3 (commit 402e88e) and of the run on KLU (commit ba4326b) were compared table by table. Every OUT to PAD and enable value and PAD's capacitance moved by less than 0.005 %, the other pin capacitances by at most 0.013 fF (0.067 %), and the PAD to IN tables by at most 0.93 ps (0.37 %, in a fall_transition at 25 ns). On the plain netlist the solvers differ more. The rise_transition of OUT to PAD at 0.1 ns and 50 pF moved by 1.06 % (52 ps) between the plain rows of reports/kit-comparison-tt.md on Sparse 1.3 (commit 402e88e) and on KLU (commit ba4326b). reports/liberty-tt.md, reports/liberty-ss.md, reports/liberty-ff.md, the four kit comparisons and reports/kit-model-sets.md, reports/netlist-reduction.md, reports/pad-in-step.md and reports/solver.md come from runs on KLU. The other reports were made on Sparse 1.3 and were not made again.

The isolated p-wells of the deep n-well devices (nets w_*) have no tie in the extraction. Without the shunt, an operating point of the tt extraction failed dynamic gmin stepping, true gmin stepping and source stepping in turn.

## Layout

| Path | Contents |
|---|---|
| knownpad/cli.py | command line (`netlist`, `liberty`, `compare`, `float`, `cv`, `reduce`, `gatenet`, `copycheck`) |
| knownpad/flow.py | command flows and grids |
| knownpad/corners.py | corners and the choice of the kit header for each |
| knownpad/kit.py | kit paths, the kit header and its timing tables |
| knownpad/tables.py | tables of slew by load and of slew alone, and their lookup, for the kit's tables and the project's own |
| knownpad/netlist.py | schematic cut and corrections, plain netlist, unreduced copy of the extraction |
| knownpad/characterised.py | characterised copy: metal ties shorted, parallel devices merged |
| knownpad/copycheck.py | the characterised copy against the unreduced one |
| knownpad/solver.py | `make solver`: Sparse 1.3 against KLU on the characterised copy |
| knownpad/committed.py | developer reports read back without simulating: their tables and the digests of their inputs |
| knownpad/drawn_sizes.csv | metal tokens, metal shorts and the two local ESD clamps of the input buffer, drawn at other sizes than the kit gives |
| knownpad/bench.py | operating mode, supplies and options of every deck |
| knownpad/decks/ | ngspice deck templates |
| knownpad/ngspice.py | batch runs of ngspice |
| knownpad/raw.py | raw file reader |
| knownpad/measure.py | crossings, delay, transition and capacitance |
| knownpad/arcs.py | OUT to PAD transients and grid refinement |
| knownpad/oe_n.py | OE_N to PAD transients: the enable and the disable |
| knownpad/pad_in.py | PAD to IN transients, their time step, and the unseen points of the grid |
| knownpad/pincap.py | pin capacitance from AC runs |
| knownpad/cv.py | capacitance against bias, the pin's side, its junction geometry and the receiver cut |
| knownpad/junction.py | junction-law fit, its standard errors and its bias average |
| knownpad/diffusion.py | junction parameters of the kit's diode and MOS models, and the single-junction runs |
| knownpad/liberty.py | Liberty view, with its template in knownpad/templates/ |
| knownpad/reference.py | comparison with the kit's tables and its report |
| knownpad/modelsets.py | `make model-sets`: the model-set shift and kit bound of each arc type at a corner |
| knownpad/hdcells.py | the kit's hd inverter and buffer on both model sets against the kit's hd tables |
| knownpad/moments.py | RC net reader, exact and fitted moments, pi model, sink models |
| knownpad/ladder.py | uniform RC ladders and their closed forms |
| knownpad/reduction.py | `knownpad reduce`: AC and transient runs, checks, reports, and the ladder list |
| knownpad/spef.py | SPEF of a net, its stand-in design, and OpenSTA's reduction of it |
| knownpad/gatenet.py | `knownpad gatenet`: the layout cut, Magic's extraction with resistance, gate loads, predriver resistance, the deck, and its reduction report |
| knownpad/templates/gate_rc.tcl.j2 | Magic script of the extraction with resistance |
| signoff/knownpad.toml | sign-off configuration |
| lib/ | written Liberty, and the CI sample in lib/sample/ |
| reports/ | layout match, Liberty run, kit comparison on both model sets and the model-set study, float measurement, netlist reduction, matrix solvers, predriver fault, capacitance against bias, single-junction cases, ladders, gate nets, the time step of PAD to IN and CI budget, each naming the run that made it |
| doc/design_review.rst | design review findings and the tests that cover them |
| tests/ | pytest tests |
