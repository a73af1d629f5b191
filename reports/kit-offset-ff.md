# OUT to PAD against the kit at ff:-40: where the offset lies

Made by `python -m knownpad.offset reports/kit-offset-ff.md --liberty build/left_out/knownpad__top_gpiov2_ff_n40.lib` on the characterised copy. Each run drives OUT with a 0.1 ns slew. Each edge is split where the first finger group of the output driver starts to turn on, at the first of its gate nets to leave its rail by 10% of VDDIO (pull-up gates xopath_q0_pu_h_n[1], xopath_q0_pu_h_n[2], xopath_q0_pu_h_n[3] for the rise, pull-down gates xopath_q0_pd_h[1], xopath_q0_pd_h[2], xopath_q0_pd_h[3], xopath_q0_pd_h[4] for the fall). The predriver chain runs from OUT at 50 % to that crossing and the output stage from there to PAD at 50 %. Kit values are read at the outside load plus the kit's PAD capacitance.

| Run | Edge | Outside load (pF) | Delay (ns) | Predriver chain (ns) | Output stage (ns) | First gate | Transition (ns) |
|---|---|---|---|---|---|---|---|
| tt:25 (tt models, ramp) | rise | 0.01 | 3.2118 | 2.1438 | 1.0680 | pu_h_n[1] | 1.2437 |
| tt:25 (tt models, ramp) | fall | 0.01 | 3.6033 | 2.2028 | 1.4005 | pd_h[1] | 0.9732 |
| tt:25 (tt models, ramp) | rise | 5 | 4.3251 | 2.1462 | 2.1788 | pu_h_n[1] | 1.5012 |
| tt:25 (tt models, ramp) | fall | 5 | 4.5095 | 2.2032 | 2.3063 | pd_h[1] | 1.4195 |
| tt:25 (tt models, ramp) | rise | 50 | 7.5735 | 2.1401 | 5.4335 | pu_h_n[1] | 5.3145 |
| tt:25 (tt models, ramp) | fall | 50 | 8.4641 | 2.2084 | 6.2557 | pd_h[1] | 4.6187 |
| ff:-40 (ff models, ramp) | rise | 0.01 | 1.9400 | 1.1991 | 0.7409 | pu_h_n[1] | 0.9401 |
| ff:-40 (ff models, ramp) | fall | 0.01 | 2.0302 | 1.2514 | 0.7788 | pd_h[1] | 0.5639 |
| ff:-40 (ff models, ramp) | rise | 5 | 2.7680 | 1.1984 | 1.5696 | pu_h_n[1] | 1.1218 |
| ff:-40 (ff models, ramp) | fall | 5 | 2.6547 | 1.2578 | 1.3969 | pd_h[1] | 0.9783 |
| ff:-40 (ff models, ramp) | rise | 50 | 5.7928 | 1.1952 | 4.5976 | pu_h_n[1] | 4.7851 |
| ff:-40 (ff models, ramp) | fall | 50 | 5.1087 | 1.2549 | 3.8538 | pd_h[1] | 2.8859 |
| ff:-40 (tt models, ramp) | rise | 0.01 | 2.0551 | 1.2884 | 0.7666 | pu_h_n[1] | 0.9769 |
| ff:-40 (tt models, ramp) | fall | 0.01 | 2.1511 | 1.3464 | 0.8048 | pd_h[1] | 0.5586 |
| ff:-40 (tt models, ramp) | rise | 5 | 2.9171 | 1.2893 | 1.6278 | pu_h_n[1] | 1.1626 |
| ff:-40 (tt models, ramp) | fall | 5 | 2.7505 | 1.3488 | 1.4017 | pd_h[1] | 0.9508 |
| ff:-40 (tt models, ramp) | rise | 50 | 5.9902 | 1.2885 | 4.7017 | pu_h_n[1] | 4.9228 |
| ff:-40 (tt models, ramp) | fall | 50 | 5.1662 | 1.3433 | 3.8229 | pd_h[1] | 2.8195 |
| ff:-40 (ff models, RC edge) | rise | 5 | 2.7813 | 1.2145 | 1.5667 | pu_h_n[1] | 1.1215 |
| ff:-40 (ff models, RC edge) | fall | 5 | 2.6912 | 1.2951 | 1.3962 | pd_h[1] | 0.9783 |
| ff:-40 (ff models, ramp) | rise | 4.155 | 2.6922 | 1.2002 | 1.4920 | pu_h_n[1] | 1.1079 |
| ff:-40 (ff models, ramp) | fall | 4.155 | 2.5675 | 1.2546 | 1.3129 | pd_h[1] | 0.9092 |
| ff:-40 (ff models, ramp) | rise | 49.16 | 5.7399 | 1.1975 | 4.5424 | pu_h_n[1] | 4.7182 |
| ff:-40 (ff models, ramp) | fall | 49.16 | 5.0766 | 1.2533 | 3.8233 | pd_h[1] | 2.8637 |

From tt:25 to ff:-40, each figure of ff over the same figure of tt, beside the kit's ratio:

| Edge | Outside load (pF) | Delay | Predriver chain | Output stage | Kit delay | Transition | Kit transition |
|---|---|---|---|---|---|---|---|
| rise | 0.01 | 0.604 | 0.559 | 0.694 | 0.592 | 0.756 | 0.631 |
| fall | 0.01 | 0.563 | 0.568 | 0.556 | 0.531 | 0.579 | 0.503 |
| rise | 5 | 0.640 | 0.558 | 0.720 | 0.599 | 0.747 | 0.659 |
| fall | 5 | 0.589 | 0.571 | 0.606 | 0.557 | 0.689 | 0.605 |
| rise | 50 | 0.765 | 0.558 | 0.846 | 0.705 | 0.900 | 0.743 |
| fall | 50 | 0.604 | 0.568 | 0.616 | 0.585 | 0.625 | 0.619 |

Error against the kit at ff:-40, (run - kit) / kit:

| Run | Edge | Outside load in the kit's table (pF) | Delay | Transition |
|---|---|---|---|---|
| ff:-40 (ff models, ramp) | rise | 0.01 | +4.73 % | +23.81 % |
| ff:-40 (ff models, ramp) | fall | 0.01 | +13.84 % | +33.01 % |
| ff:-40 (ff models, ramp) | rise | 5 | +15.08 % | +15.42 % |
| ff:-40 (ff models, ramp) | fall | 5 | +14.89 % | +19.62 % |
| ff:-40 (ff models, ramp) | rise | 50 | +9.24 % | +11.98 % |
| ff:-40 (ff models, ramp) | fall | 50 | +17.57 % | +21.78 % |
| ff:-40 (tt models, ramp) | rise | 0.01 | +10.94 % | +28.66 % |
| ff:-40 (tt models, ramp) | fall | 0.01 | +20.63 % | +31.77 % |
| ff:-40 (tt models, ramp) | rise | 5 | +21.28 % | +19.62 % |
| ff:-40 (tt models, ramp) | fall | 5 | +19.04 % | +16.25 % |
| ff:-40 (tt models, ramp) | rise | 50 | +12.96 % | +15.20 % |
| ff:-40 (tt models, ramp) | fall | 50 | +18.89 % | +18.98 % |
| ff:-40 (ff models, RC edge) | rise | 5 | +15.63 % | +15.39 % |
| ff:-40 (ff models, RC edge) | fall | 5 | +16.47 % | +19.62 % |
| ff:-40 (ff models, ramp) | rise | 5 | +11.93 % | +13.99 % |
| ff:-40 (ff models, ramp) | fall | 5 | +11.12 % | +11.16 % |
| ff:-40 (ff models, ramp) | rise | 50 | +8.24 % | +10.42 % |
| ff:-40 (ff models, ramp) | fall | 50 | +16.83 % | +20.85 % |

## What the runs showed

- Scaling from tt:25 to ff:-40, as ff time over tt time: on the rise, the predriver chain 0.56 to 0.56, the output stage 0.69 to 0.85 and the kit's whole delay 0.59 to 0.71; on the fall, the predriver chain 0.57 to 0.57, the output stage 0.56 to 0.62 and the kit's whole delay 0.53 to 0.59.
- Model section: the tt section at the ff supplies and temperature changes the delays by 1.1 to 6.0 % against the ff section.
- Input waveform: an RC edge of the same 20 to 80 % time changes the delays by 0.5 to 1.4 %.
- PAD capacitance: with the difference of 0.845 pF taken out of the load, the delay errors against the kit fall by 0.7 to 3.8 points.

The kit's PAD capacitance at ff:-40 is 1.048 pF and the project's 1.893 pF. The run with the kit's PAD capacitance places the outside load less their difference, so that its net total equals the kit's index at the same outside load.
