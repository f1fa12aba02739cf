* two devices of 1.8 V in a subcircuit, one resistor, for the stress check
.subckt pair a b c gnd
XN1 a b c gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR1 a c gnd sky130_fd_pr__res_high_po_0p35 l=10
.ends pair
XTOP1 n1 n2 n3 0 pair
XP1 n3 n2 n1 n4 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.end
