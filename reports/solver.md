# Matrix solvers at tt:25

Every deck names KLU as ngspice's matrix solver (`.option klu`). ngspice 45 has KLU built in but uses Sparse 1.3 when no solver is named. Each session below is simulated on the characterised copy at tt:25 twice, once with the bench's options less `klu` (Sparse 1.3) and once with the options as they are (KLU), and each run's log must name the solver that it was meant to use. Every figure must agree between the solvers within 0.01 % or 0.01 ps, whichever is larger, and every capacitance within 0.01 %. The difference is KLU less Sparse 1.3, and the share is taken of the Sparse 1.3 value.

The OUT to PAD points lie at the ends of the full grid's slews (0.02 and 1.5 ns) and outside loads (0.01 and 50 pF) and are simulated with the decks and time step of the characterisation. The enable is simulated at two opposite corners of the same grid, and the disable from both driven levels at a 0.1 ns slew. The capacitance of PAD is read with the driver off at 25 % and 75 % of the PAD swing, as in the check of the characterised copy. PAD to IN is simulated at the ends of its full grid's PAD slews (0.02 and 25 ns) and loads on IN (0.01 and 1.4 pF), with the decks, time step and `trtol=0.5` of its characterisation.

| Session | Figure | Sparse 1.3 | KLU | Difference | Bound | Within bound |
|---|---|---|---|---|---|---|
| OUT to PAD at 0.02 ns and 0.01 pF | cell_rise | 3.178783 ns | 3.178783 ns | -0.0000 ps | 0.3179 ps | yes |
| OUT to PAD at 0.02 ns and 0.01 pF | cell_fall | 3.562291 ns | 3.562291 ns | +0.0000 ps | 0.3562 ps | yes |
| OUT to PAD at 0.02 ns and 0.01 pF | rise_transition | 1.243674 ns | 1.243674 ns | -0.0000 ps | 0.1244 ps | yes |
| OUT to PAD at 0.02 ns and 0.01 pF | fall_transition | 0.973168 ns | 0.973169 ns | +0.0001 ps | 0.0973 ps | yes |
| OUT to PAD at 0.02 ns and 50 pF | cell_rise | 7.549506 ns | 7.549506 ns | +0.0002 ps | 0.7550 ps | yes |
| OUT to PAD at 0.02 ns and 50 pF | cell_fall | 8.456011 ns | 8.456011 ns | +0.0001 ps | 0.8456 ps | yes |
| OUT to PAD at 0.02 ns and 50 pF | rise_transition | 5.321884 ns | 5.321885 ns | +0.0007 ps | 0.5322 ps | yes |
| OUT to PAD at 0.02 ns and 50 pF | fall_transition | 4.622642 ns | 4.622642 ns | +0.0000 ps | 0.4623 ps | yes |
| OUT to PAD at 1.5 ns and 0.01 pF | cell_rise | 3.442789 ns | 3.442789 ns | -0.0000 ps | 0.3443 ps | yes |
| OUT to PAD at 1.5 ns and 0.01 pF | cell_fall | 4.213755 ns | 4.213755 ns | +0.0000 ps | 0.4214 ps | yes |
| OUT to PAD at 1.5 ns and 0.01 pF | rise_transition | 1.243673 ns | 1.243673 ns | -0.0000 ps | 0.1244 ps | yes |
| OUT to PAD at 1.5 ns and 0.01 pF | fall_transition | 0.972951 ns | 0.972951 ns | +0.0001 ps | 0.0973 ps | yes |
| OUT to PAD at 1.5 ns and 50 pF | cell_rise | 7.844703 ns | 7.844703 ns | -0.0001 ps | 0.7845 ps | yes |
| OUT to PAD at 1.5 ns and 50 pF | cell_fall | 9.089971 ns | 9.089971 ns | +0.0001 ps | 0.9090 ps | yes |
| OUT to PAD at 1.5 ns and 50 pF | rise_transition | 5.356097 ns | 5.356097 ns | +0.0000 ps | 0.5356 ps | yes |
| OUT to PAD at 1.5 ns and 50 pF | fall_transition | 4.621290 ns | 4.621291 ns | +0.0000 ps | 0.4621 ps | yes |
| enable at 0.02 ns and 0.01 pF | cell_rise | 3.223332 ns | 3.223332 ns | -0.0000 ps | 0.3223 ps | yes |
| enable at 0.02 ns and 0.01 pF | cell_fall | 3.866871 ns | 3.866871 ns | +0.0001 ps | 0.3867 ps | yes |
| enable at 0.02 ns and 0.01 pF | rise_transition | 1.271322 ns | 1.271322 ns | -0.0000 ps | 0.1271 ps | yes |
| enable at 0.02 ns and 0.01 pF | fall_transition | 1.060612 ns | 1.060612 ns | +0.0001 ps | 0.1061 ps | yes |
| enable at 1.5 ns and 50 pF | cell_rise | 8.266479 ns | 8.266479 ns | -0.0000 ps | 0.8266 ps | yes |
| enable at 1.5 ns and 50 pF | cell_fall | 9.491299 ns | 9.491299 ns | +0.0001 ps | 0.9491 ps | yes |
| enable at 1.5 ns and 50 pF | rise_transition | 5.347743 ns | 5.347743 ns | -0.0000 ps | 0.5348 ps | yes |
| enable at 1.5 ns and 50 pF | fall_transition | 4.651787 ns | 4.651787 ns | +0.0000 ps | 0.4652 ps | yes |
| disable at 0.1 ns | cell_rise | 2.397550 ns | 2.397550 ns | -0.0001 ps | 0.2398 ps | yes |
| disable at 0.1 ns | cell_fall | 2.478048 ns | 2.478049 ns | +0.0005 ps | 0.2478 ps | yes |
| PAD to IN at 0.02 ns and 0.01 pF | cell_rise | 1.292111 ns | 1.292111 ns | -0.0000 ps | 0.1292 ps | yes |
| PAD to IN at 0.02 ns and 0.01 pF | cell_fall | 1.470359 ns | 1.470359 ns | -0.0000 ps | 0.1470 ps | yes |
| PAD to IN at 0.02 ns and 0.01 pF | rise_transition | 0.090502 ns | 0.090502 ns | +0.0000 ps | 0.0100 ps | yes |
| PAD to IN at 0.02 ns and 0.01 pF | fall_transition | 0.097242 ns | 0.097242 ns | -0.0000 ps | 0.0100 ps | yes |
| PAD to IN at 0.02 ns and 1.4 pF | cell_rise | 2.440638 ns | 2.440638 ns | +0.0000 ps | 0.2441 ps | yes |
| PAD to IN at 0.02 ns and 1.4 pF | cell_fall | 2.189373 ns | 2.189375 ns | +0.0018 ps | 0.2189 ps | yes |
| PAD to IN at 0.02 ns and 1.4 pF | rise_transition | 1.643953 ns | 1.643953 ns | -0.0000 ps | 0.1644 ps | yes |
| PAD to IN at 0.02 ns and 1.4 pF | fall_transition | 0.861452 ns | 0.861452 ns | +0.0003 ps | 0.0861 ps | yes |
| PAD to IN at 25 ns and 0.01 pF | cell_rise | 5.066043 ns | 5.066044 ns | +0.0013 ps | 0.5066 ps | yes |
| PAD to IN at 25 ns and 0.01 pF | cell_fall | 7.329704 ns | 7.329704 ns | +0.0000 ps | 0.7330 ps | yes |
| PAD to IN at 25 ns and 0.01 pF | rise_transition | 0.090344 ns | 0.090344 ns | +0.0001 ps | 0.0100 ps | yes |
| PAD to IN at 25 ns and 0.01 pF | fall_transition | 0.097877 ns | 0.097877 ns | -0.0000 ps | 0.0100 ps | yes |
| PAD to IN at 25 ns and 1.4 pF | cell_rise | 6.215540 ns | 6.215541 ns | +0.0007 ps | 0.6216 ps | yes |
| PAD to IN at 25 ns and 1.4 pF | cell_fall | 8.052055 ns | 8.052079 ns | +0.0241 ps | 0.8052 ps | yes |
| PAD to IN at 25 ns and 1.4 pF | rise_transition | 1.660594 ns | 1.660601 ns | +0.0068 ps | 0.1661 ps | yes |
| PAD to IN at 25 ns and 1.4 pF | fall_transition | 0.864198 ns | 0.863271 ns | -0.9267 ps | 0.0864 ps | no |
| PAD capacitance at both biases | PAD capacitance at 0.825 V | 1.9276969 pF | 1.9276745 pF | -0.0012 % | 0.0100 % | yes |
| PAD capacitance at both biases | PAD capacitance at 2.475 V | 1.9695869 pF | 1.9695645 pF | -0.0011 % | 0.0100 % | yes |

1 of the 44 figures are past the bound. Each must stand in signoff/pending under its key (solver:PAD_to_IN_at_25_ns_and_1.4_pF/fall_transition), or the command and the tests fail.

## Sessions

Each session is one ngspice process, and 5 ran at once. The set-up is the netlist loading, subcircuit and parameter expansion and netlist parsing, and the analysis is the total analysis time, each as `rusage all` prints it at the end of the session.

| Session | Sparse 1.3 set-up (s) | Sparse 1.3 analysis (s) | KLU set-up (s) | KLU analysis (s) |
|---|---|---|---|---|
| OUT to PAD at 0.02 ns and 0.01 pF | 55.3 | 66.1 | 55.4 | 35.5 |
| OUT to PAD at 0.02 ns and 50 pF | 56.7 | 37.6 | 56.2 | 20.0 |
| OUT to PAD at 1.5 ns and 0.01 pF | 55.5 | 82.0 | 68.2 | 33.6 |
| OUT to PAD at 1.5 ns and 50 pF | 55.6 | 27.8 | 59.0 | 13.9 |
| enable at 0.02 ns and 0.01 pF | 58.4 | 88.7 | 50.6 | 45.1 |
| enable at 1.5 ns and 50 pF | 53.0 | 43.3 | 62.5 | 19.3 |
| disable at 0.1 ns | 49.0 | 63.0 | 61.4 | 25.5 |
| PAD to IN at 0.02 ns and 0.01 pF | 54.9 | 23.5 | 57.3 | 13.2 |
| PAD to IN at 0.02 ns and 1.4 pF | 54.8 | 33.1 | 60.1 | 17.0 |
| PAD to IN at 25 ns and 0.01 pF | 58.6 | 35.2 | 60.4 | 16.3 |
| PAD to IN at 25 ns and 1.4 pF | 63.6 | 35.0 | 67.8 | 14.2 |
| PAD capacitance at both biases | 55.7 | 7.2 | 49.8 | 4.0 |
| Total | 671.1 | 542.5 | 708.5 | 257.6 |

## Inputs

The tests simulate nothing. They read the figures above back and hold them to the bound, and they recompute the SHA-256 digest of every input below from the build, with the decks rendered again but not run. A change to the copy, to a deck, to the model library or to the kit header fails the tests until this check is run again. A deck names the netlist and the model library by absolute path, which differs between clones, so each deck is digested with both paths reduced to the file name.

| Input | File | SHA-256 |
|---|---|---|
| characterised copy | sky130_fd_io__top_gpiov2.extracted.spice | c8c3e42cefb67735abce6c9fb8341dcfe89409e6ffc97730076bfd67818506de |
| deck default_OUT_PAD_s0.02_c0.01 | default_OUT_PAD_s0.02_c0.01/deck.spice | f35a7b4374743ef1ba0edb570626efd3e8c4630f07177ac9ea373910cddca307 |
| deck klu_OUT_PAD_s0.02_c0.01 | klu_OUT_PAD_s0.02_c0.01/deck.spice | efeeb969e261490ca4e1c009947fb158b2830025ed16f71d1dd69c3e7de66a35 |
| deck default_OUT_PAD_s0.02_c50 | default_OUT_PAD_s0.02_c50/deck.spice | 64d1ab72c3d2e07cf15461e9ed045fe5a962f72161d22c496a07b4e87c784aa8 |
| deck klu_OUT_PAD_s0.02_c50 | klu_OUT_PAD_s0.02_c50/deck.spice | 579fbb921fdb72600df00ae133d89c87cb17c5c176f4ca345214fdcc60502114 |
| deck default_OUT_PAD_s1.5_c0.01 | default_OUT_PAD_s1.5_c0.01/deck.spice | efac661f7df38bd098dcb2ed5dd9378e9a695e4005ed483a1046ce372f4233bb |
| deck klu_OUT_PAD_s1.5_c0.01 | klu_OUT_PAD_s1.5_c0.01/deck.spice | 7ee11d895cbf7217bf119b4d67419be102c349c9d62b9904a69ad4e2e743847f |
| deck default_OUT_PAD_s1.5_c50 | default_OUT_PAD_s1.5_c50/deck.spice | 876dbe3ad7d2887d38f3b34c449e9aad023d5d073e18b732485b43408288a21c |
| deck klu_OUT_PAD_s1.5_c50 | klu_OUT_PAD_s1.5_c50/deck.spice | 60e1aec03f6718c967b6754c549a4e213f92366d23ba16c42efd8953146883fc |
| deck default_enable_s0.02_c0.01 | default_enable_s0.02_c0.01/deck.spice | 10b2ca507eef135ddc91c4d0283258afd1f390d7e55d77a49b82ff0a7002569b |
| deck klu_enable_s0.02_c0.01 | klu_enable_s0.02_c0.01/deck.spice | d5545205bc0a03f6326a8742bbc91bef9d2b3de57bdf84f7ad0eafd26d565373 |
| deck default_enable_s1.5_c50 | default_enable_s1.5_c50/deck.spice | 817bb6f9e87ae34e570a2bdf3b553117c530cf1e7f358c8225a85a864b174f37 |
| deck klu_enable_s1.5_c50 | klu_enable_s1.5_c50/deck.spice | 82db10c0959e3e006d90ff6c7401af2a3935990271706b4c0cfed1df50be5ca0 |
| deck default_disable_s0.1_c0 | default_disable_s0.1_c0/deck.spice | 8e2c6e9ba48853b0f965bc02d8300121ec04c616851ffbf72ec40f2c4b0d8942 |
| deck klu_disable_s0.1_c0 | klu_disable_s0.1_c0/deck.spice | 6d5bf37c7371322357f7f9bd7cb13a2d22f63a2a72334fffaae8c51416be93b9 |
| deck default_PAD_IN_s0.02_c0.01 | default_PAD_IN_s0.02_c0.01/deck.spice | c84866db5cff37a8293bf0f6baad4c4cd949a9424780d95f28dbac05c5e62156 |
| deck klu_PAD_IN_s0.02_c0.01 | klu_PAD_IN_s0.02_c0.01/deck.spice | 7112f521d2b6438d03ff26c7d6bb8611b930b302e20b0ac6bbb712212ff2eb04 |
| deck default_PAD_IN_s0.02_c1.4 | default_PAD_IN_s0.02_c1.4/deck.spice | 83a2e7c491e31f821b4583f290c3e8ae66b116b5b13967a785be0a69b663a0aa |
| deck klu_PAD_IN_s0.02_c1.4 | klu_PAD_IN_s0.02_c1.4/deck.spice | 696de94239691a8b2609af43b3aa503fffeab8a8c3b7a842ca7edb64dc1d2da9 |
| deck default_PAD_IN_s25_c0.01 | default_PAD_IN_s25_c0.01/deck.spice | 3186dae82856dc777ed7940245cc9a5b17bba4263e71ee3bc1e334b362e1a7f0 |
| deck klu_PAD_IN_s25_c0.01 | klu_PAD_IN_s25_c0.01/deck.spice | f7e4d1719a28c843a3ab692d9efb05111dd31eaf9d1b1e306876add2dd785f11 |
| deck default_PAD_IN_s25_c1.4 | default_PAD_IN_s25_c1.4/deck.spice | f9e19992849c9eaed408e5cba527762ffeebd66c08e649d4419421847da4e183 |
| deck klu_PAD_IN_s25_c1.4 | klu_PAD_IN_s25_c1.4/deck.spice | cba99eb96b28e1188a9ad50267447ee84b560daf68d2f198f429d81feefa2304 |
| deck default_pincap_PAD | default_pincap_PAD/deck.spice | 1a9f7726f8b03b0109dd193a7ffe0abc3a4c75d4f6dbd34e334b824ba0cda2f7 |
| deck klu_pincap_PAD | klu_pincap_PAD/deck.spice | 0b388cb828f9824ae9451f567fc5bdbaf316346c5fdde5e410b0b82e1031343e |
| model library | sky130.lib.spice | c1c0e4950016db2cf5fb1ad3fbf4e1adcdefa8a0c02b75747114de0e87d63a8b |
| kit header | sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib | 1e08ef30d2b94db7648fe33c4c2cfa65a151307a01a3d1dcfd61a0021b452694 |

Made by `python -m knownpad.solver reports/solver.md --corner tt:25 --workers 5`.
