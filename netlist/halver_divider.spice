* halver_divider: trimmed feedback divider
.subckt halver_divider vout gnd trim3 trim2 trim1 trim0 vfb

* String, about 510 kOhm (2.5 uA at 1.3 V)
* res_high_po_0p35 here is 964 Ohm of heads plus 995 Ohm/um of body (tt fit), so every
* segment is sized with its heads included. Tap k regulates VOUT at 1.3 V + (10 k - 75) mV.
* The long sections are repeated 20 um units to keep the ratio through the corners.
XRT0 vout top1 gnd sky130_fd_pr__res_high_po_0p35 l=20
XRT1 top1 top2 gnd sky130_fd_pr__res_high_po_0p35 l=20
XRT2 top2 top3 gnd sky130_fd_pr__res_high_po_0p35 l=20
XRT3 top3 top4 gnd sky130_fd_pr__res_high_po_0p35 l=20
XRT4 top4 top5 gnd sky130_fd_pr__res_high_po_0p35 l=20
XRT5 top5 top6 gnd sky130_fd_pr__res_high_po_0p35 l=20
XRT6 top6 tap0 gnd sky130_fd_pr__res_high_po_0p35 l=9.206 ; trims the top section to 135.3 kOhm

* Tap segments, 2.45 to 3.03 kOhm, each one 10 mV of VOUT
XRS0 tap0 tap1 gnd sky130_fd_pr__res_high_po_0p35 l=2.08
XRS1 tap1 tap2 gnd sky130_fd_pr__res_high_po_0p35 l=2.031
XRS2 tap2 tap3 gnd sky130_fd_pr__res_high_po_0p35 l=1.984
XRS3 tap3 tap4 gnd sky130_fd_pr__res_high_po_0p35 l=1.937
XRS4 tap4 tap5 gnd sky130_fd_pr__res_high_po_0p35 l=1.891
XRS5 tap5 tap6 gnd sky130_fd_pr__res_high_po_0p35 l=1.847
XRS6 tap6 tap7 gnd sky130_fd_pr__res_high_po_0p35 l=1.803
XRS7 tap7 tap8 gnd sky130_fd_pr__res_high_po_0p35 l=1.761
XRS8 tap8 tap9 gnd sky130_fd_pr__res_high_po_0p35 l=1.719
XRS9 tap9 tap10 gnd sky130_fd_pr__res_high_po_0p35 l=1.679
XRS10 tap10 tap11 gnd sky130_fd_pr__res_high_po_0p35 l=1.639
XRS11 tap11 tap12 gnd sky130_fd_pr__res_high_po_0p35 l=1.6
XRS12 tap12 tap13 gnd sky130_fd_pr__res_high_po_0p35 l=1.562
XRS13 tap13 tap14 gnd sky130_fd_pr__res_high_po_0p35 l=1.525
XRS14 tap14 tap15 gnd sky130_fd_pr__res_high_po_0p35 l=1.489

* Bottom section, 16 units, 333.8 kOhm
XRB0 tap15 bot1 gnd sky130_fd_pr__res_high_po_0p35 l=20
XRB1 bot1 bot2 gnd sky130_fd_pr__res_high_po_0p35 l=20
XRB2 bot2 bot3 gnd sky130_fd_pr__res_high_po_0p35 l=20
XRB3 bot3 bot4 gnd sky130_fd_pr__res_high_po_0p35 l=20
XRB4 bot4 bot5 gnd sky130_fd_pr__res_high_po_0p35 l=20
XRB5 bot5 bot6 gnd sky130_fd_pr__res_high_po_0p35 l=20
XRB6 bot6 bot7 gnd sky130_fd_pr__res_high_po_0p35 l=20
XRB7 bot7 bot8 gnd sky130_fd_pr__res_high_po_0p35 l=20
XRB8 bot8 bot9 gnd sky130_fd_pr__res_high_po_0p35 l=20
XRB9 bot9 bot10 gnd sky130_fd_pr__res_high_po_0p35 l=20
XRB10 bot10 bot11 gnd sky130_fd_pr__res_high_po_0p35 l=20
XRB11 bot11 bot12 gnd sky130_fd_pr__res_high_po_0p35 l=20
XRB12 bot12 bot13 gnd sky130_fd_pr__res_high_po_0p35 l=20
XRB13 bot13 bot14 gnd sky130_fd_pr__res_high_po_0p35 l=20
XRB14 bot14 bot15 gnd sky130_fd_pr__res_high_po_0p35 l=20
XRB15 bot15 gnd gnd sky130_fd_pr__res_high_po_0p35 l=20

* Compensation
* The pair sits on vfb, after the tap tree. At 0.9 V neither device of a tree gate has much
* drive when cold, and with the pair on tap 8 vfb reached only 0.27 of a VOUT step within
* 6 ns at -40 C, so the comparator missed the running event and fired the next clock too.
* The ratio matches the DC ratio at code 8 (0.690) with the comparator's input included.
XCT vout vfb sky130_fd_pr__cap_mim_m3_1 w=30.6 l=30.6 ; 2.0 pF, bottom plate on vout
XCB vfb gnd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; 0.86 pF
Cwire vfb gnd 20f ; tree output and comparator input wiring, estimate

* Trim buffers
* TRIM arrives at vio (up to 1.89 V); the VOUT-supplied inverters take it on their gates.
XNI0 trimn0 trim0 gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPI0 trimn0 trim0 vout vout sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNB0 trimp0 trimn0 gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPB0 trimp0 trimn0 vout vout sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNI1 trimn1 trim1 gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPI1 trimn1 trim1 vout vout sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNB1 trimp1 trimn1 gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPB1 trimp1 trimn1 vout vout sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNI2 trimn2 trim2 gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPI2 trimn2 trim2 vout vout sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNB2 trimp2 trimn2 gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPB2 trimp2 trimn2 vout vout sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNI3 trimn3 trim3 gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPI3 trimn3 trim3 vout vout sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNB3 trimp3 trimn3 gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPB3 trimp3 trimn3 vout vout sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Tap tree
* At 0.9 V the NMOS of each gate has only 0.4 V of drive, so the PMOS (2 um, 0.9 V of drive)
* carries the tap; four levels in series stay near 40 kOhm, 1 ns into the comparator's input.
.subckt halver_divider_mux in0 in1 out sel seln gnd vout
XN0 in0 seln out gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP0 in0 sel out vout sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1 in1 sel out gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1 in1 seln out vout sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends halver_divider_mux

XM0_0 tap0 tap1 l0_0 trimp0 trimn0 gnd vout halver_divider_mux
XM0_1 tap2 tap3 l0_1 trimp0 trimn0 gnd vout halver_divider_mux
XM0_2 tap4 tap5 l0_2 trimp0 trimn0 gnd vout halver_divider_mux
XM0_3 tap6 tap7 l0_3 trimp0 trimn0 gnd vout halver_divider_mux
XM0_4 tap8 tap9 l0_4 trimp0 trimn0 gnd vout halver_divider_mux
XM0_5 tap10 tap11 l0_5 trimp0 trimn0 gnd vout halver_divider_mux
XM0_6 tap12 tap13 l0_6 trimp0 trimn0 gnd vout halver_divider_mux
XM0_7 tap14 tap15 l0_7 trimp0 trimn0 gnd vout halver_divider_mux
XM1_0 l0_0 l0_1 l1_0 trimp1 trimn1 gnd vout halver_divider_mux
XM1_1 l0_2 l0_3 l1_1 trimp1 trimn1 gnd vout halver_divider_mux
XM1_2 l0_4 l0_5 l1_2 trimp1 trimn1 gnd vout halver_divider_mux
XM1_3 l0_6 l0_7 l1_3 trimp1 trimn1 gnd vout halver_divider_mux
XM2_0 l1_0 l1_1 l2_0 trimp2 trimn2 gnd vout halver_divider_mux
XM2_1 l1_2 l1_3 l2_1 trimp2 trimn2 gnd vout halver_divider_mux
XM3 l2_0 l2_1 vfb trimp3 trimn3 gnd vout halver_divider_mux
.ends halver_divider
