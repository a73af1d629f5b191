* two pins coupled by 0.5 pF, for the pin capacitance sessions: with the other pin open AMUXBUS_A reads
* 1 pF + 0.5 pF in series with 2 pF = 1.4 pF and AMUXBUS_B reads 2 pF + 0.5 pF in series with 1 pF = 2.333 pF;
* with the other pin held, 1.5 pF and 2.5 pF
.subckt sky130_fd_io__top_gpiov2 AMUXBUS_A AMUXBUS_B
CA AMUXBUS_A 0 1p
CB AMUXBUS_B 0 2p
CAB AMUXBUS_A AMUXBUS_B 0.5p
.ends sky130_fd_io__top_gpiov2
