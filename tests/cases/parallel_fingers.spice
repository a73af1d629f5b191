* parallel fingers and metal ties for the characterised copy, written for tests/test_characterised.py
* flat, in the form of the sign-off extraction
.subckt fingers A B Y VDD VSS

* three fingers of one device, the middle one with drain and source swapped
X1 Y A n1 VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.0 as=0.1 ps=0.8 w=0.5 l=0.15
X2 n1 A Y VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=1.2 as=0.4 ps=1.6 w=0.5 l=0.15
X3 Y A n1 VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=2.0 as=0.6 ps=2.4 w=0.5 l=0.15

* each differs from X1 in one of W, L, gate, bulk and model
X4 Y A n1 VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.0 as=0.1 ps=0.8 w=0.6 l=0.15
X5 Y A n1 VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.0 as=0.1 ps=0.8 w=0.5 l=0.18
X6 Y B n1 VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.0 as=0.1 ps=0.8 w=0.5 l=0.15
X7 Y A n1 VDD sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.0 as=0.1 ps=0.8 w=0.5 l=0.15
X8 Y A n1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=1.0 as=0.1 ps=0.8 w=0.5 l=0.15

* two fingers whose drain and source are one net
X9 n2 B n2 VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=0.9 as=0.2 ps=1.1 w=0.5 l=0.15
X10 n2 B n2 VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=1.3 as=0.4 ps=1.5 w=0.5 l=0.15

* a finger on n3, parallel to X1 once the tie R1 joins n3 to n1
X11 n3 A Y VSS sky130_fd_pr__nfet_01v8 ad=0.7 pd=2.8 as=0.8 ps=3.2 w=0.5 l=0.15

* a pull-up on a port, and a poly resistor that is no tie
X12 Y A VDD VDD sky130_fd_pr__pfet_01v8 ad=0.3 pd=1.4 as=0.3 ps=1.4 w=1 l=0.15
X13 n4 Y sky130_fd_pr__res_generic_po w=0.33 l=4

* ties: under the limit, between two ports, over the limit, and a chain that would join two ports
R1 n1 n3 sky130_fd_pr__res_generic_m1 w=0.26 l=10m
R2 A B sky130_fd_pr__res_generic_m1 w=0.26 l=10m
R3 n4 n5 sky130_fd_pr__res_generic_l1 w=0.23 l=5m
R4 VDD n6 sky130_fd_pr__res_generic_m2 w=0.65 l=10m
R5 n6 VSS sky130_fd_pr__res_generic_m2 w=0.65 l=10m

* wiring
C1 n1 n3 1e-15
C2 Y VSS 2e-15
C3 n6 VSS 3e-15
Rfloat0 n5 0 1e15
.ends fingers
