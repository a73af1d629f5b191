# Single-junction cases

On the pad the phi and m of one junction part cannot be told apart from the data, so the junction law is proven on single junctions, where they can. Each case is one device of the kit, swept from 0 V to its rated reverse bias in 0.1 V steps. A single part is fitted to the sweep with no fixed part and every parameter free, and the fitted m and phi are compared with the model's own grading coefficient and its built-in potential at the corner's temperature.

## Cases

The geometry of every case puts nearly all of the zero-bias capacitance in the area part, because the model's reverse-bias law of the area part is exactly the fitted law. The share below is the hand calculation from the model's parameters at tt:25.

| Case | Device | Geometry | Swept terminal | Sensed terminal | Area part |
|---|---|---|---|---|---|
| diode_pw2nd_05v5 | sky130_fd_pr__diode_pw2nd_05v5 (n+ in p-well) | area 10000 um2, perimeter 400 um | n+, 0 to 5.5 V | p-well at 0 V | 99.89 % |
| nfet_g5v0d10v5_drain | sky130_fd_pr__nfet_g5v0d10v5 | W 25 um, L 1.5 um, AD 2500 um2, PD 27 um | drain, 0 to 10.5 V | bulk at 0 V | 99.93 % |
| pfet_g5v0d10v5_drain | sky130_fd_pr__pfet_g5v0d10v5 | W 25 um, L 1.5 um, AD 2500 um2, PD 27 um | drain, 0 to 10.5 V | n-well at 10.5 V | 99.79 % |

The two MOS devices hold every junction on the PAD pin. Their drains are rated at 10.5 V and the diode at 5.5 V. The source of each MOS case has the drain's geometry, and gate and source sit on their own source at the bulk level, so overlap and channel current does not reach the sensed source.

## Measurement

Each case and corner is one ngspice session with the combined models of the corner's process (knownpad/decks/junction_ac.spice.j2). The swept terminal carries the DC bias and an AC drive of 1 V, and the current is read in the DC source on the other side of the junction. Every bias point is an AC run from 1 kHz to 10 MHz, one point a decade, and its capacitance Im(Y)/(2 pi f) is read at the lowest decade that the next decade confirms within 1 %.

## Model parameters

The model's parameters are read from the kit's combined model files, for the MOS devices from the bin that holds the case's W and L. The built-in potential at the corner's temperature T is pb(T) = pb - tpb (T - T0).

| Case | Model | m | pb (V) | tpb (V/K) | T0 |
|---|---|---|---|---|---|
| diode_pw2nd_05v5 | ndiode, level 3, tlevc = 1 | mj = 0.44 | 0.729 | 0.0012287 | 27 C |
| nfet_g5v0d10v5_drain | nhv_model.4, tempmod = 0 | mjs = 0.295 | 0.72468 | 0.001344 | tnom = 30 C |
| pfet_g5v0d10v5_drain | phv_model.4, tempmod = 0 | mjs = 0.33956 | 0.6587 | 0.001671 | tnom = 30 C |

The diode model gives tref = 30, but ngspice 45 refers its tlevc = 1 laws of cj and pb to 27 C all the same. test_diode_capacitance_law_refers_to_27_c in tests/test_single_junction.py checks this on the diode's 0 V point at each of the three corners. It asserts that the measured capacitance equals the hand-computed sum of the diode's parts with cj (1 + cta (T - 27 C)) within a relative difference of 2e-4, and that it differs from the sum with a 30 C reference by more than 2e-3. In the test's sessions of the run given under Test time, the first relative difference was 4.4e-16 or less, and the second was 0.238 % at tt:25, 0.221 % at ss:125 and 0.251 % at ff:-40.

## Bound

The fitted m must lie within 0.012 of the model's m, and the fitted phi within 0.035 V of pb(T), for every case at every corner. Only the side wall and the gate edge can move a single-part fit away from the area part's m and pb. Fitting a single part to the hand-computed sum of the model's parts on each case's bias points moves m by at most 0.0012 and phi by at most 0.0027 V over the three cases and corners. The frequency check lets each reading be off by up to 1 %, and a reading error that grows from 0 to 1 % across the sweep moves m by at most 0.0090 and phi by at most 0.030 V. The bound is the sum of the two, rounded up. tests/test_single_junction.py repeats both calculations and checks that they fit within the bound.

## Results

The table below is the output of `.venv/bin/python -m knownpad.diffusion tests/cases/single_junctions.toml`, which runs the nine sessions on two workers, in one run on KLU. The row of the pfet at ss:125 differs from the table of the earlier run on Sparse 1.3 (0.3397 and 0.4997 V). tests/test_single_junction.py runs the same sessions from the same decks and asserts the bound, and its sessions in the run given under Test time gave the same table. Each fitted value is given with its standard error.

| Case | Corner | m | phi (V) | Model mj | Model pb(T) (V) | m error | phi error (V) |
|---|---|---|---|---|---|---|---|
| diode_pw2nd_05v5 | tt:25 | 0.4389 ± 1.2e-05 | 0.7301 ± 5.1e-05 | 0.4400 | 0.7315 | -0.0011 | -0.0014 |
| diode_pw2nd_05v5 | ss:125 | 0.4390 ± 1.3e-05 | 0.6074 ± 4.7e-05 | 0.4400 | 0.6086 | -0.0010 | -0.0012 |
| diode_pw2nd_05v5 | ff:-40 | 0.4389 ± 1.2e-05 | 0.8098 ± 5.4e-05 | 0.4400 | 0.8113 | -0.0011 | -0.0015 |
| nfet_g5v0d10v5_drain | tt:25 | 0.2947 ± 6.3e-05 | 0.7268 ± 5.1e-04 | 0.2950 | 0.7314 | -0.0003 | -0.0046 |
| nfet_g5v0d10v5_drain | ss:125 | 0.2954 ± 7.3e-05 | 0.5999 ± 5.1e-04 | 0.2950 | 0.5970 | +0.0004 | +0.0029 |
| nfet_g5v0d10v5_drain | ff:-40 | 0.2950 ± 5.1e-06 | 0.8176 ± 4.4e-05 | 0.2950 | 0.8188 | +0.0000 | -0.0011 |
| pfet_g5v0d10v5_drain | tt:25 | 0.3401 ± 1.2e-05 | 0.6691 ± 7.9e-05 | 0.3396 | 0.6671 | +0.0005 | +0.0021 |
| pfet_g5v0d10v5_drain | ss:125 | 0.3402 ± 2.7e-05 | 0.5033 ± 1.4e-04 | 0.3396 | 0.5000 | +0.0006 | +0.0033 |
| pfet_g5v0d10v5_drain | ff:-40 | 0.3401 ± 5.4e-06 | 0.7783 ± 3.9e-05 | 0.3396 | 0.7757 | +0.0006 | +0.0026 |

Every case meets the bound at every corner. The diode's errors, and the pfet's at tt:25 and ff:-40, match the side-part shift of the hand calculation.

test_points_follow_model_parts compares every measured point of every case and corner with the hand-computed sum of the model's parts at the same bias. Each MOS case has one point where drain and source are at the same voltage (0 V for the nfet, 10.5 V for the pfet), which is the bias point at the case's sense level. There the channel's charge follows the drain. That point is judged apart and is left out of a second single-part fit of each MOS case. The bounds below are asserted by the test, and the measured values are the largest in its sessions of the run given under Test time.

| Check | Bound | Measured | Where |
|---|---|---|---|
| Relative difference of every other point | 1e-4 | 7.5e-5 | nfet at ss:125, 0.1 V |
| Relative difference of the equal-voltage point | 2e-3 | 1.7e-3 | nfet at ss:125 |
| m of the fit without that point, against mj | 0.001 | 0.0006 | pfet at ff:-40 |
| phi of the fit without that point, against pb(T) (V) | 0.005 | 0.0028 | pfet at ff:-40 |

The diode's points agree with the sum within 8.9e-16. Leaving the equal-voltage point out moves phi by 3.5 mV and 3.8 mV for the nfet at tt:25 and ss:125, by 1.1 mV for the pfet at ss:125 and by less than 0.6 mV in the other MOS fits.

## Test time

`/usr/bin/time .venv/bin/pytest -q tests/test_single_junction.py --durations=5` took 31.8 s of wall time and 56.7 s of processor time (54.9 s user, 1.8 s system) in one run on the 8-core machine, which other runs shared. The module fixture that runs the nine sessions took 28.0 s. In each session of that run, the time from writing the deck to writing the first raw file, which ngspice spends loading the combined models, was 5.2 to 6.4 s, and the AC runs after it took under 0.04 s in all. The nine loads took 49.6 s of wall time together, so loading the models takes most of the run's processor time.
