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
| disable at 0.1 ns | cell_rise | 2.400088 ns | 2.400088 ns | -0.0000 ps | 0.2400 ps | yes |
| disable at 0.1 ns | cell_fall | 2.477278 ns | 2.477278 ns | -0.0002 ps | 0.2477 ps | yes |
| PAD to IN at 0.02 ns and 0.01 pF | cell_rise | 1.291039 ns | 1.291039 ns | +0.0000 ps | 0.1291 ps | yes |
| PAD to IN at 0.02 ns and 0.01 pF | cell_fall | 1.470675 ns | 1.470675 ns | -0.0000 ps | 0.1471 ps | yes |
| PAD to IN at 0.02 ns and 0.01 pF | rise_transition | 0.089603 ns | 0.089603 ns | -0.0000 ps | 0.0100 ps | yes |
| PAD to IN at 0.02 ns and 0.01 pF | fall_transition | 0.095475 ns | 0.095475 ns | +0.0000 ps | 0.0100 ps | yes |
| PAD to IN at 0.02 ns and 1.4 pF | cell_rise | 2.439744 ns | 2.439744 ns | +0.0000 ps | 0.2440 ps | yes |
| PAD to IN at 0.02 ns and 1.4 pF | cell_fall | 2.188085 ns | 2.188085 ns | -0.0000 ps | 0.2188 ps | yes |
| PAD to IN at 0.02 ns and 1.4 pF | rise_transition | 1.643123 ns | 1.643123 ns | -0.0000 ps | 0.1643 ps | yes |
| PAD to IN at 0.02 ns and 1.4 pF | fall_transition | 0.858050 ns | 0.858050 ns | +0.0000 ps | 0.0858 ps | yes |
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

Each session is one ngspice process, and 3 ran at once. The set-up is the netlist loading, subcircuit and parameter expansion and netlist parsing, and the analysis is the total analysis time, each as `rusage all` prints it at the end of the session.

| Session | Sparse 1.3 set-up (s) | Sparse 1.3 analysis (s) | KLU set-up (s) | KLU analysis (s) |
|---|---|---|---|---|
| OUT to PAD at 0.02 ns and 0.01 pF | 61.2 | 60.7 | 59.6 | 34.3 |
| OUT to PAD at 0.02 ns and 50 pF | 60.2 | 34.9 | 55.8 | 15.8 |
| OUT to PAD at 1.5 ns and 0.01 pF | 52.7 | 63.0 | 50.1 | 32.5 |
| OUT to PAD at 1.5 ns and 50 pF | 54.1 | 24.0 | 48.6 | 15.1 |
| enable at 0.02 ns and 0.01 pF | 50.0 | 91.0 | 50.9 | 37.0 |
| enable at 1.5 ns and 50 pF | 51.5 | 37.1 | 56.8 | 12.3 |
| disable at 0.1 ns | 50.4 | 52.7 | 55.8 | 23.3 |
| PAD to IN at 0.02 ns and 0.01 pF | 43.5 | 52.5 | 54.2 | 25.7 |
| PAD to IN at 0.02 ns and 1.4 pF | 63.6 | 83.9 | 55.1 | 36.9 |
| PAD to IN at 25 ns and 0.01 pF | 56.3 | 31.6 | 46.2 | 11.6 |
| PAD to IN at 25 ns and 1.4 pF | 49.1 | 33.4 | 40.1 | 11.8 |
| PAD capacitance at both biases | 45.7 | 6.0 | 42.7 | 3.4 |
| Total | 638.4 | 570.8 | 615.8 | 259.6 |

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
| deck default_disable_s0.1_c0 | default_disable_s0.1_c0/deck.spice | 531ff02cedf4b89707d9acff75711eebeefb90e9a08dd1bfcc143cc9b5e914dd |
| deck klu_disable_s0.1_c0 | klu_disable_s0.1_c0/deck.spice | 6857358ad3e0226f2f64f93183d19694ee241f0320997681981947136ed54ad8 |
| deck default_PAD_IN_s0.02_c0.01 | default_PAD_IN_s0.02_c0.01/deck.spice | c08c87f299a756fea0fdf072b89fbc6913fdce2316261735c496cea3496af476 |
| deck klu_PAD_IN_s0.02_c0.01 | klu_PAD_IN_s0.02_c0.01/deck.spice | 965800be66466e2f5bdf64dc0b5c03a5eaeef61afe6e79c6ac8dee0718a28bed |
| deck default_PAD_IN_s0.02_c1.4 | default_PAD_IN_s0.02_c1.4/deck.spice | 60abb386a9532d8ac19c5db4c59e502baae0514da5f07b6bf38099fafa3f0adc |
| deck klu_PAD_IN_s0.02_c1.4 | klu_PAD_IN_s0.02_c1.4/deck.spice | 6b88c71cfe17679f0e5ec6ea15808aef87a571bac8e183404707e08a4c49d411 |
| deck default_PAD_IN_s25_c0.01 | default_PAD_IN_s25_c0.01/deck.spice | c309171704649a8b41b96b92eed5ba3beb6ed36f35affb6289961352a6d055bb |
| deck klu_PAD_IN_s25_c0.01 | klu_PAD_IN_s25_c0.01/deck.spice | eb0b345a1412781a6ab20024b750d45e5116b6a7397b3bfb21be169acad44380 |
| deck default_PAD_IN_s25_c1.4 | default_PAD_IN_s25_c1.4/deck.spice | 6cd43cc09863be7e11cbb9c4535ce26d2e850b853f03ac6b41dcc8fc221b0fbd |
| deck klu_PAD_IN_s25_c1.4 | klu_PAD_IN_s25_c1.4/deck.spice | 270137ba2dabaf6cf5619b10f4e665160b51a42e6ee9eb75fbf0fa00e66a182c |
| deck default_pincap_PAD | default_pincap_PAD/deck.spice | 1a9f7726f8b03b0109dd193a7ffe0abc3a4c75d4f6dbd34e334b824ba0cda2f7 |
| deck klu_pincap_PAD | klu_pincap_PAD/deck.spice | 0b388cb828f9824ae9451f567fc5bdbaf316346c5fdde5e410b0b82e1031343e |
| model library | sky130.lib.spice | c1c0e4950016db2cf5fb1ad3fbf4e1adcdefa8a0c02b75747114de0e87d63a8b |
| kit header | sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib | 1e08ef30d2b94db7648fe33c4c2cfa65a151307a01a3d1dcfd61a0021b452694 |

Made by `python -m knownpad.solver reports/solver.md --corner tt:25 --workers 3`.
