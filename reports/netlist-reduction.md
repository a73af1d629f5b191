# Reduced netlist at tt:25

Every deck includes the characterised copy sky130_fd_io__top_gpiov2.extracted.spice, which is reduced from the flat extraction sky130_fd_io__top_gpiov2.unreduced.spice. According to the copy's first lines, 213 of 224 metal ties, those under 0.05 ohm, are shorted, and parallel MOS instances are merged into one instance with m set to their count, which takes 1799 MOS instances to 947. Both copies are simulated at tt:25, and every figure must agree within 0.5 %. The difference is (reduced - unreduced) / unreduced.

The OUT to PAD point has an input slew of 0.1 ns and an outside load of 5 pF, and is simulated with a maximum time step of 10 ps. The capacitance of PAD is read with the driver off (OE_N = 1) and every other pin at rest, at each bias alone, from the lowest decade that the next decade confirms within 1 %.

| Figure | Unreduced | Reduced | Difference | Within bound |
|---|---|---|---|---|
| cell_rise | 4.32108 ns | 4.32137 ns | +0.007 % | yes |
| rise_transition | 1.50093 ns | 1.50101 ns | +0.005 % | yes |
| cell_fall | 4.50446 ns | 4.50872 ns | +0.094 % | yes |
| fall_transition | 1.41654 ns | 1.41879 ns | +0.158 % | yes |
| PAD capacitance at 0.825 V | 1.92763 pF | 1.92767 pF | +0.002 % | yes |
| PAD capacitance at 2.475 V | 1.96955 pF | 1.96956 pF | +0.001 % | yes |

## Sessions

Each session is one ngspice process, and 2 ran at once. Its wall time runs from the write of its deck to its last output file.

| Session | Unreduced (s) | Reduced (s) |
|---|---|---|
| OUT to PAD point | 260 | 140 |
| PAD capacitance at both biases | 124 | 51 |

## Inputs

The tests simulate neither copy. They read the figures above back and hold them to the bound, and they recompute the SHA-256 digest of every input below from the build, with the four decks rendered again but not run. A change to either copy, to a deck, to the model library or to the kit header fails the tests until this check is run again. A deck names the netlist and the model library by absolute path, which differs between clones, so each deck is digested with both paths reduced to the file name. The model library is digested as the one file that the decks name, without the files that it includes.

| Input | File | SHA-256 |
|---|---|---|
| unreduced copy | sky130_fd_io__top_gpiov2.unreduced.spice | bdeb9bbb22cc6579cb628a9dfa94eb9860cd62a6fbc568c5e8dd48031424bab8 |
| characterised copy | sky130_fd_io__top_gpiov2.extracted.spice | c8c3e42cefb67735abce6c9fb8341dcfe89409e6ffc97730076bfd67818506de |
| deck OUT_PAD_unreduced_0 | OUT_PAD_unreduced_0/deck.spice | 68347f9ed09ba470cfdf86b7dce98acdc6a55804b551fa7280f3902ae5231262 |
| deck pincap_PAD_unreduced | pincap_PAD_unreduced/deck.spice | e75b080d10564a10f1f6630042e9f8702eb53073d05a183c9d5813cff869888d |
| deck OUT_PAD_extracted_0 | OUT_PAD_extracted_0/deck.spice | 5cc6d2fbbb8a9f024c3e543af306840ca598cb21055dfb472ecb96d2441181a1 |
| deck pincap_PAD_extracted | pincap_PAD_extracted/deck.spice | d6a6ff92850ed23b5358475dd5bde4029b9035a53a66fc87af5d8cc536673f9b |
| model library | sky130.lib.spice | c1c0e4950016db2cf5fb1ad3fbf4e1adcdefa8a0c02b75747114de0e87d63a8b |
| kit header | sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib | 1e08ef30d2b94db7648fe33c4c2cfa65a151307a01a3d1dcfd61a0021b452694 |

Made by `knownpad copycheck --corner tt:25 --workers 2`.
