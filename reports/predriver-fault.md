# Predriver length fault

The fault doubles the length of one transistor in the last predriver stage that drives the output transistors' gates, on the path that is active in the configured mode (tests/faults/predriver_length.patch). The patch changes the build step that writes the characterised copy, so the sign-off faults check remakes the copy and keeps the committed Liberty. The build fails unless exactly one merged instance matches the device's model, gate net and unordered drain and source pair.

## Device

The device is the head pfet of the pd_h[2] pull-up in the strong pull-down predriver, instance XI73 (m = 3) of sky130_fd_io__gpiov2_pdpredrvr_strong_nr2 at Xnr3_q0 of the pd_strong predriver. Every leg of the fast pull-up of pd_h[2] draws its current through it, and pd_h[2] drives the 8 NMOS fingers on PAD that set the falling edge (reports/gate-net.md). Its gate, I2C_MODE_H, is held low in the configured mode, so the fault changes its drive alone and no switching load.

| Field | Value |
|---|---|
| model | sky130_fd_pr__pfet_g5v0d10v5 |
| gate | xopath_q0_xopath_q0_xpredrvr_q0_xpd_strong_q0_mod_slow_h |
| drain and source | VDDIO and xopath_q0_xopath_q0_xpredrvr_q0_xpd_strong_q0_xnr3_q0_net42 |
| bulk | VDDIO |
| fingers in the extraction | 3 (X240, X779, X1041), merged into X240 with m = 3 |
| W, L | 3 um, 0.5 um, doubled to 1 um |

## Delay change

The committed grid point that the own command re-simulates (tests/test_predriver_point.py) was run once at tt:25 on the characterised copy and on the same copy with the fault, each in its own ngspice session with the characterisation's time step, outside any command of the project. The point has a 0.02 ns input slew and 5 pF outside load. The values on the characterised copy equal the committed table of lib/knownpad__top_gpiov2_tt_25.lib at this point (reports/liberty-tt.md). The sign-off faults check runs tests/test_predriver_point.py on the copy with the fault, and the test fails on fall_transition and prints the simulated value beside the table's.

| Figure | Characterised copy | With the fault | Change |
|---|---|---|---|
| cell_rise | 4.2942 ns | 4.2942 ns | 0.00 % |
| rise_transition | 1.5012 ns | 1.5012 ns | 0.00 % |
| cell_fall | 4.4699 ns | 4.6206 ns | +3.37 % |
| fall_transition | 1.4196 ns | 1.5977 ns | +12.54 % |

The delay alone moves less than the 5 % bound, and the fall transition moves by more than twice it, so the command fails on fall_transition. The rising edge does not move.

## Other devices of the last stage

Each group below was run once, in the same way, with every finger at twice its length, on a copy of the characterised netlist, at tt:25 with a 0.1 ns input slew, 5 pF outside load and a 20 ps time step. The deck was rendered from the project's arc template, and the changes are against the same deck on the unchanged copy. No other device of the last stage that was run moved a figure by more than the fault's device. No command here makes this table again.

| Device | Gate | Drives | cell_rise | rise_transition | cell_fall | fall_transition |
|---|---|---|---|---|---|---|
| head pfet of pd_h[2] (the fault, 3 fingers) | mod_slow_h, held low | pd_h[2] up | 0.00 % | 0.00 % | +3.34 % | +12.54 % |
| bias pfet of one pd_h[2] leg (1 finger) | en_fast2_n[1] | pd_h[2] up | 0.00 % | 0.00 % | +3.01 % | +10.03 % |
| input pfet of one pd_h[2] leg (2 fingers) | drvlo_h_n | pd_h[2] up | 0.00 % | -0.01 % | +1.39 % | +4.57 % |
| pull-down nfet of pd_h[2] (2 fingers) | drvlo_h_n | pd_h[2] down | +0.03 % | -0.27 % | +0.73 % | +0.95 % |
| bias nfet of one pu_h_n[2] leg (1 finger) | en_fast_h_3[2] | pu_h_n[2] down | +1.70 % | +5.44 % | +0.02 % | -0.06 % |

pd_h[3] was still at about 0.27 V when PAD crossed 50 % on the falling edge, so the devices that drive it moved cell_fall by at most 0.18 % in the same runs.
