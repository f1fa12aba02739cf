* halver_comparator: preamplified StrongARM latch with an SR output stage
.subckt halver_comparator vout gnd vfb vref strobe low

* Bias
* About 1.8 uA from 375 kOhm of resistor, mirrored up by half into the preamplifier tail.
XRB0 vout rb1 gnd sky130_fd_pr__res_high_po_0p35 l=20
XRB1 rb1 rb2 gnd sky130_fd_pr__res_high_po_0p35 l=20
XRB2 rb2 rb3 gnd sky130_fd_pr__res_high_po_0p35 l=20
XRB3 rb3 rb4 gnd sky130_fd_pr__res_high_po_0p35 l=20
XRB4 rb4 rb5 gnd sky130_fd_pr__res_high_po_0p35 l=20
XRB5 rb5 rb6 gnd sky130_fd_pr__res_high_po_0p35 l=20
XRB6 rb6 rb7 gnd sky130_fd_pr__res_high_po_0p35 l=20
XRB7 rb7 rb8 gnd sky130_fd_pr__res_high_po_0p35 l=20
XRB8 rb8 rb9 gnd sky130_fd_pr__res_high_po_0p35 l=20
XRB9 rb9 rb10 gnd sky130_fd_pr__res_high_po_0p35 l=20
XRB10 rb10 rb11 gnd sky130_fd_pr__res_high_po_0p35 l=20
XRB11 rb11 rb12 gnd sky130_fd_pr__res_high_po_0p35 l=20
XRB12 rb12 rb13 gnd sky130_fd_pr__res_high_po_0p35 l=20
XRB13 rb13 rb14 gnd sky130_fd_pr__res_high_po_0p35 l=20
XRB14 rb14 rb15 gnd sky130_fd_pr__res_high_po_0p35 l=20
XRB15 rb15 rb16 gnd sky130_fd_pr__res_high_po_0p35 l=20
XRB16 rb16 rb17 gnd sky130_fd_pr__res_high_po_0p35 l=20
XRB17 rb17 nbias gnd sky130_fd_pr__res_high_po_0p35 l=20
XNB nbias nbias gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNT ptail nbias gnd gnd sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Preamplifier
* The divider reaches vfb through about 40 kOhm of tap tree, so a StrongARM pair on vfb
* would kick it by over 100 mV at the strobe. A static pair keeps its channel charge
* constant, and the cascodes hold its drains still while the latch kicks the loads.
* WL = 6 um2 gives 2.0 mV per device at AVT 5 mV um, 2.9 mV across the pair. The 108 kOhm
* loads drop about 0.15 V on three quarters of the first cut's tail current, so the gain
* stays near 2.5 while the static current falls by a sixth.
XP1 pd1 vfb ptail gnd sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XP2 pd2 vref ptail gnd sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XC1 pa1 vout pd1 gnd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC2 pa2 vout pd2 gnd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRL1A vout rl1 gnd sky130_fd_pr__res_high_po_0p35 l=17
XRL1B rl1 rl2 gnd sky130_fd_pr__res_high_po_0p35 l=17
XRL1C rl2 rl3 gnd sky130_fd_pr__res_high_po_0p35 l=17
XRL1D rl3 rl4 gnd sky130_fd_pr__res_high_po_0p35 l=17
XRL1E rl4 rl5 gnd sky130_fd_pr__res_high_po_0p35 l=17
XRL1F rl5 pa1 gnd sky130_fd_pr__res_high_po_0p35 l=17
XRL2A vout rr1 gnd sky130_fd_pr__res_high_po_0p35 l=17
XRL2B rr1 rr2 gnd sky130_fd_pr__res_high_po_0p35 l=17
XRL2C rr2 rr3 gnd sky130_fd_pr__res_high_po_0p35 l=17
XRL2D rr3 rr4 gnd sky130_fd_pr__res_high_po_0p35 l=17
XRL2E rr4 rr5 gnd sky130_fd_pr__res_high_po_0p35 l=17
XRL2F rr5 pa2 gnd sky130_fd_pr__res_high_po_0p35 l=17

* StrongARM
* vfb below vref leaves pa1 above pa2, so out1 falls first.
XTAIL tail strobe gnd gnd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIN1 mid1 pa1 tail gnd sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 6.5 mV pair, over a gain of 2.3 to 2.9
XIN2 mid2 pa2 tail gnd sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLN1 out1 out2 mid1 gnd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLN2 out2 out1 mid2 gnd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLP1 out1 out2 vout vout sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLP2 out2 out1 vout vout sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Loser restore
* At ss and -40 C the pfet threshold is near 0.9 V, so the cross-coupled pair only helps once
* the winner is below 0.4 V. These loads lift the losing side back to the rail, which cuts a
* 1 mV decision at 1.24 V there from 2.8 to 1.4 ns. Each one is turned off by its own side's
* buffer once that side has won, so it draws no current after the decision.
XLD1 out1 set vout vout sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLD2 out2 clear vout vout sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Reset
XRO1 out1 strobe vout vout sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRO2 out2 strobe vout vout sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRM1 mid1 strobe vout vout sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRM2 mid2 strobe vout vout sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Output buffers
* Equal inverters isolate the latch from the SR stage, whose input load depends on its state
* and would otherwise give the comparator hysteresis.
XBN1 set out1 gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBP1 set out1 vout vout sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN2 clear out2 gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBP2 clear out2 vout vout sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SR stage
XSN1 low clear gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSN2 low lowb gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSP1 sp1 clear vout vout sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP2 low lowb sp1 vout sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN3 lowb set gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSN4 lowb low gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSP3 sp2 set vout vout sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP4 lowb low sp2 vout sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends halver_comparator
