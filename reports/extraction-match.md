# Layout against schematic for sky130_fd_io__top_gpiov2

The extraction that every deck includes is made by `signoff extract signoff/knownpad.toml sky130_fd_io__top_gpiov2`, which runs only when the kit's layout matches the project's schematic. This report lists each difference between the kit's layout and the kit's SPICE netlist of the pad, its cause, and where it is settled. No layout was edited. The differences were found by running `knownpad netlist` (the sign-off command's match) repeatedly with a growing correction table; each run reports up to six size differences.

## First match of the kit's SPICE as it is

With only `joined = ["VDDIO", "VSSA", "VSSIO"]` in the configuration, the match reported 94 res_generic_m1 in the layout against 92 in the schematic, two extra res_generic_m1 ends on VDDIO_Q, and 56 layout nets ending on one metal resistor.

## Differences and causes

| Difference | Cause | Settled in |
|---|---|---|
| VDDIO, VSSA and VSSIO in several labelled pieces | the pad ring joins them | `joined` in signoff/knownpad.toml |
| two res_generic_m1 more in the layout, both ending on VDDIO_Q, and the unmatched nets that follow | each local ESD clamp sky130_fd_io__signal_5_sym_hv_local_5term in sky130_fd_io__gpio_ovtv2_buf_localesd has a metal1 token (W = 0.02 um, L = 0.005 um) from NWELLRING to its port net16. The layout leaves the far end of that token open, while the kit's netlist ties net16 to VDDIO_Q, which shorts the token out | the schematic leaves net16 of Xggnfet6_q0 and Xggnfet1_q0 open (knownpad/netlist.py) |
| 184 metal tokens (sky130_fd_io__tk_em1s, tk_em1o, tk_em2s, tk_em2o) at other widths | the layout draws the tokens 0.23, 0.26, 0.64, 0.65, 1.32 or 2.5 um wide, where the kit's netlist gives 0.26 or 0.66 um for every instance | one row per resistor in knownpad/drawn_sizes.csv, applied per instance path |
| three metal1 shorts in sky130_fd_io__gpiov2_ctl (Rshort<1>, Rshort<0>, Rshort_hld_i_h) | drawn 0.23 um wide and 0.025 or 0.01 um long, where the kit gives 1 um by 1 um | knownpad/drawn_sizes.csv |
| the two local ESD clamps sky130_fd_pr__esd_nfet_g5v0d10v5 at W = 5.57 um | the kit's netlist gives W = 5.4 um | knownpad/drawn_sizes.csv |

The widths of metal tokens set only the match. A token is two metal resistors of 0.01 um length in series, and at the narrowest width of each metal in either view (metal1 at 0.23 um, metal2 at 0.26 um) its resistance is at most 17 mohm, at ss:125 (tests/test_netlist.py, `test_metal_tokens_are_shorts`, an operating point at each corner of the library). No simulated figure therefore depends on the widths.

Two pairs of open tokens hang on the same net and cannot be told apart by the match (on n<0> of sky130_fd_io__com_pdpredrvr_pbias, and on STARTUP_ST_H of sky130_fd_io__gpiov2_ctl_lsbank). In each pair the layout has one token of each width, so the table gives one width to each.

## ESD clamp model

The combined models have no bin for sky130_fd_pr__esd_nfet_g5v0d10v5 below W = 17.495 um, so ngspice cannot simulate the two local clamps as drawn. The match compares device kinds, so the schematic keeps the ESD device. The copy of the extraction in build/netlist/ and the plain netlist replace it with sky130_fd_pr__nfet_g5v0d10v5 of the same size. The clamps sit on the input buffer's high-voltage input behind its 250 ohm resistor, not on PAD itself. Their effect on PAD capacitance and leakage has not been measured, because the original device cannot be simulated at its size; this stands in signoff/pending.

## Result

With these corrections the match passes. The flat extraction (parasitics "c") holds 11,237 wiring capacitors, and `signoff extract signoff/knownpad.toml sky130_fd_io__top_gpiov2` wrote it in 28 s of wall time on the 8-core machine (one run, after `make netlists`). On this extraction `knownpad compare --corner tt:25` measured OUT to PAD with a 0.1 ns input ramp at 3.21 ns rise and 3.60 ns fall into 0.01 pF, 4.33 ns and 4.51 ns into 5 pF, and 7.57 ns and 8.46 ns into 50 pF (the extracted rows of reports/kit-comparison-tt.md).
