* halver_phasegen: non-overlap phase generator, strobe delay and FIRE filter
.subckt halver_phasegen vout gnd clk fire s1on s2on s3on s4on strobe

* Cells
.subckt halver_phasegen_inv in out vout gnd wn=0.5 wp=1
XN out in gnd gnd sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XP out in vout vout sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends halver_phasegen_inv

* Inverter whose rising edge is set by a resistor and the plate on x
* The PMOS works as a switch in triode, so the rise is an RC exponential and follows the
* res_high_po corner rather than the transistors; the NMOS cuts it short at once.
.subckt halver_phasegen_slow in x vout gnd rl=20
XP nd in vout vout sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; about 5 kOhm at ss, well under the resistor
XR nd x gnd sky130_fd_pr__res_high_po_0p35 l={rl}
XN x in gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC x gnd sky130_fd_pr__cap_mim_m3_1 w=2 l=2 ; 8 fF, with about 5 fF of gates and junctions
CBP x gnd 0.05f ; plate to substrate, estimate
.ends halver_phasegen_slow

* NOR for the second command of a phase
* Its rise comes after the first command's tap and through two series PMOS and a short
* resistor, which sets the make delay; its fall matches the first command's inverter.
.subckt halver_phasegen_slow2 an bn x vout gnd rl=2
XPA pa an vout vout sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPB nd bn pa vout sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XR nd x gnd sky130_fd_pr__res_high_po_0p35 l={rl}
XNA x an gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB x bn gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends halver_phasegen_slow2

* NAND
.subckt halver_phasegen_nand a b y vout gnd
XPA y a vout vout sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPB y b vout vout sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNA y a na gnd sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNB na b gnd gnd sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends halver_phasegen_nand

* Four-input NAND, for a command that also waits for the other phase to release
.subckt halver_phasegen_nand4 a b c d y vout gnd
XPA y a vout vout sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPB y b vout vout sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPC y c vout vout sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPD y d vout vout sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNA y a na gnd sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNB na b nb gnd sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNC nb c nc gnd sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XND nc d gnd gnd sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends halver_phasegen_nand4

* Output driver for a 50 fF shifter input
.subckt halver_phasegen_drive x out vout gnd
XI1 x d1 vout gnd halver_phasegen_inv wn=1 wp=2
XI2 d1 d2 vout gnd halver_phasegen_inv wn=1 wp=3
XI3 d2 d3 vout gnd halver_phasegen_inv wn=2 wp=6
XI4 d3 out vout gnd halver_phasegen_inv wn=4 wp=12 ; 50 fF rises in about 0.1 ns at ss
.ends halver_phasegen_drive

* Clock input
* clk swings to vio (up to 1.89 V), which the first gate takes on its gate only.
XCK0 clk ckb vout gnd halver_phasegen_inv wn=2 wp=12 ; wide pfet keeps both clk edges within 0.1 ns at ss
XCK1 ckb ck vout gnd halver_phasegen_inv wn=3 wp=8
XCKN ckbm vout ckb gnd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCKP ckbm gnd ckb vout sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Phase windows
* winp rises one dead time after clk rises and falls at once when clk falls; winn is the
* same for the low half. The gap between them is the break-to-make dead time. ckbm is ckb
* through a pass gate, to line its edges up with ck.
XWP ckbm wpx vout gnd halver_phasegen_slow rl=26 ; P2 to P1 dead time
XWPI wpx winpn vout gnd halver_phasegen_inv wn=1 wp=2
XWPB winpn winp vout gnd halver_phasegen_inv wn=2 wp=4
XWN ck wnx vout gnd halver_phasegen_slow rl=18 ; P1 to P2 dead time, shorter for the heavier winn load
XWNI wnx winnn vout gnd halver_phasegen_inv wn=1 wp=2
XWNB winnn winn vout gnd halver_phasegen_inv wn=2 wp=4

* FIRE filter
* A Schmitt trigger turns a fire that hangs mid-rail into a clean level, and the filter latch,
* open only while winn is high, takes one decision per clock. Every command below comes from
* its one output.
XST1 sm1 fire gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST2 firen fire sm1 gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST3 sm1 firen vout gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST4 sp1 fire vout vout sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST5 firen fire sp1 vout sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST6 sp1 firen gnd vout sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSTB firen firep vout gnd halver_phasegen_inv wn=1 wp=4

* Filter latch
* At ss and -40 C a CMOS latch held near 0.5 V has both devices under threshold and can take
* 4 ns to resolve, so the latch regenerates through an NMOS pair against always-on PMOS
* loads, which keeps its devices above threshold at the balance point. The pair is enabled
* while the latch is closed, and the strong loads only until winp rises, because they draw
* up to 25 uA at ff once the latch has resolved. Weak loads stay on through the high half
* for a latch that is still deep in metastability, and a cross-coupled PMOS pair restores
* the rail.
XFT1N firep winn fq1 gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFT1P firep winnn fq1 vout sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XFT2N firen winn fq0 gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFT2P firen winnn fq0 vout sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XFN1 fq1 fq0 ftail gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFN2 fq0 fq1 ftail gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFNT ftail winnn gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFS1 fs1 winn vout vout sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFP1 fq1 winp fs1 vout sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFS2 fs2 winn vout vout sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFP2 fq0 winp fs2 vout sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFW1 fq1 winn vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XFW2 fq0 winn vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XFC1 fq1 fq0 vout vout sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFC2 fq0 fq1 vout vout sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Metastability filter
* fireok follows fq1 only once fq1 is a pfet threshold above fq0, so a filter latch that is
* still resolving gives 0, and one that has passed that point never returns.
XMP fireok fq0 fq1 vout sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; opens only past |Vtp|, 0.4 to 0.9 V
XMN fireok fq0 gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMI fireok fireokn vout gnd halver_phasegen_inv wn=0.5 wp=1
XMB fireokn fireon vout gnd halver_phasegen_inv wn=1.5 wp=4

* P2 hold latch
* Open while winp is high, when the filter latch is closed. It takes fireok, so P2 follows
* only a P1 that has started.
XH1N fireokn winp hq gnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XH1P fireokn winpn hq vout sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XH2 hq held vout gnd halver_phasegen_inv wn=1 wp=2
XH3N hq held hn1 gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XH4N hn1 winpn gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XH3P hq held hp1 vout sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XH4P hp1 winp vout vout sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* P1 commands
* Break before make and the make order are interlocked, so they hold at any supply and
* corner: P1 waits until both P2 gates have released (r3, r4), and s1on's gate waits for
* s2on's (r2). Both commands are one gate and four driver stages from p1n, so they break
* together; the interlock taps have their own inverters to keep the driver loads equal.
XP1G winp fireon r3 r4 p1n vout gnd halver_phasegen_nand4
XS2G p1n s2x vout gnd halver_phasegen_inv wn=2 wp=8
XS2D s2x s2on vout gnd halver_phasegen_drive
XS1G p1n r2 s1x vout gnd halver_phasegen_slow2 rl=2
XS1D s1x s1on vout gnd halver_phasegen_drive
XR1 s1x r1 vout gnd halver_phasegen_inv wn=2 wp=4
XR2 s2x r2 vout gnd halver_phasegen_inv wn=2 wp=4

* P2 commands
XP2G winn held r1 r2 p2n vout gnd halver_phasegen_nand4
XS4G p2n s4x vout gnd halver_phasegen_inv wn=2 wp=8
XS4D s4x s4on vout gnd halver_phasegen_drive
XS3G p2n r4 s3x vout gnd halver_phasegen_slow2 rl=2
XS3D s3x s3on vout gnd halver_phasegen_drive
XR3 s3x r3 vout gnd halver_phasegen_inv wn=2 wp=4
XR4 s4x r4 vout gnd halver_phasegen_inv wn=2 wp=4

* Strobe
* stx is precharged while clk is high and discharges through the resistor once clk falls.
* The sense stage is ratioed against a resistor load, so it trips when its NMOS is near
* threshold: a slow corner trips earlier on the RC curve, and the delay stays near 2 ns.
XSTP stx ckb vout vout sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSTR0 stx str1 gnd sky130_fd_pr__res_high_po_0p35 l=20
XSTR1 str1 str2 gnd sky130_fd_pr__res_high_po_0p35 l=20
XSTR2 str2 stn gnd sky130_fd_pr__res_high_po_0p35 l=20
XSTN stn ckb gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSTC stx gnd sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6 ; 26 fF, with 62 kOhm about 2 ns
CSTBP stx gnd 0.2f ; plate to substrate, estimate
XSSN sto stx gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; trips near 12 uA of load current
XSSP sl0 ck vout vout sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSL0 sl0 sl1 gnd sky130_fd_pr__res_high_po_0p35 l=20
XSL1 sl1 sl2 gnd sky130_fd_pr__res_high_po_0p35 l=20
XSL2 sl2 sl3 gnd sky130_fd_pr__res_high_po_0p35 l=20
XSL3 sl3 sl4 gnd sky130_fd_pr__res_high_po_0p35 l=20
XSL4 sl4 sto gnd sky130_fd_pr__res_high_po_0p35 l=20
XSB1 sto stb1 vout gnd halver_phasegen_inv wn=1 wp=2
XSB2 stb1 strobe vout gnd halver_phasegen_inv wn=2 wp=6 ; comparator strobe, about 30 fF

.ends halver_phasegen
