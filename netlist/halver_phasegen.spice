* halver_phasegen: ordered switch commands, strobe delay and FIRE filter
.subckt halver_phasegen vout gnd clk fire s1on s2on s3on s4on strobe

* Cells
.subckt halver_phasegen_inv in out vout gnd wn=0.5 wp=1
XN out in gnd gnd sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XP out in vout vout sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends halver_phasegen_inv

* Inverter whose rising edge is an RC ramp
* The PMOS is a switch in series with the resistor, so the ramp follows the res_high_po and
* MIM corners more than the transistors. The NMOS resets x at once.
.subckt halver_phasegen_ramp in x vout gnd rl=20 wp=2 wn=1 cw=2
XP nd in vout vout sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XR nd x gnd sky130_fd_pr__res_high_po_0p35 l={rl}
XN x in gnd gnd sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XC x gnd sky130_fd_pr__cap_mim_m3_1 w={cw} l={cw} ; bottom plate on gnd
.ends halver_phasegen_ramp

* Three-input NAND
.subckt halver_phasegen_nand3 a b c y vout gnd
XPA y a vout vout sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB y b vout vout sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC y c vout vout sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNA y a na gnd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB na b nb gnd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNC nb c gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends halver_phasegen_nand3

* Four-input NAND
.subckt halver_phasegen_nand4 a b c d y vout gnd
XPA y a vout vout sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB y b vout vout sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC y c vout vout sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD y d vout vout sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNA y a na gnd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB na b nb gnd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNC nb c nc gnd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XND nc d gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends halver_phasegen_nand4

* Output buffer for a 50 fF shifter input
.subckt halver_phasegen_drive x out vout gnd
XI1 x d1 vout gnd halver_phasegen_inv wn=1 wp=3
XI2 d1 out vout gnd halver_phasegen_inv wn=3 wp=8 ; 50 fF in about 0.1 ns at ss
.ends halver_phasegen_drive

* Transmission gate
.subckt halver_phasegen_tg a b on onb vout gnd wp=0.5
XN a on b gnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP a onb b vout sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends halver_phasegen_tg

* Clock
* clk swings to vio, above VOUT, so it only ever reaches gates here. It drives every gate
* that needs its own polarity directly, which saves a buffer stage at low VOUT.
XCK0 clk ckb vout gnd halver_phasegen_inv wn=1 wp=5 ; wide pfet, the ckb rise sets the low-VOUT limit at ss

* Phase ramps
* xp rises from clk rise and xn from clk fall, and each is reset by the other edge. The gap
* from one command gate's release to the other's ramp is the break-to-make dead time. xn
* takes clk on its gates directly, so P2's ramp starts one gate earlier than P1's release.
XRP ckb xp vout gnd halver_phasegen_ramp rl=8.5 wp=4 wn=1.5 cw=1.4 ; P2 to P1 dead time
XRN clk xn vout gnd halver_phasegen_ramp rl=17 wp=4 wn=1.5 cw=1.4 ; P1 to P2 dead time

* FIRE filter latch
* Open while clk is low and closed from clk rise. A CMOS latch left near mid-rail at ss and
* -40 C has both pairs under threshold and resolves slowly. While it is closed, xp has ramped
* and neither filter half has fired, the PMOS loads lift both sides and the NMOS pair
* regenerates from near the rail. A clean decision fires its filter before xp gets there,
* so the loads stay off and draw nothing in normal clocks.
XFIN fire firen vout gnd halver_phasegen_inv wn=0.42 wp=2
XT1 fire fq1 ckb clk vout gnd halver_phasegen_tg wp=1.5 ; the pfet passes a high fire at low VOUT
XT0 firen fq0 ckb clk vout gnd halver_phasegen_tg wp=1.5
XFN1 fq1 fq0 ftail gnd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XFN2 fq0 fq1 ftail gnd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XFNT ftail clk gnd gnd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XFP1 fq1 fq0 vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XFP2 fq0 fq1 vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XFLS1 fls1 ckb vout vout sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFL1 fq1 unsure fls1 vout sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFLS0 fls0 ckb vout vout sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFL0 fq0 unsure fls0 vout sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFU1 unsure y vout vout sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFU2 unsure y0 vout vout sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFU3 unsure y fu gnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFU4 fu y0 fv gnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFU5 fv xp gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFU6 unsure xp vout vout sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Metastability filter
* y falls only once fq1 is an NMOS threshold above fq0, so a latch that is still resolving
* gives fok = 0 and every command below waits. The mirror half (fno) balances the latch and
* ends the pull-up on a decision of no fire. Both halves are reset high while clk is low and
* judge only once the latch has closed, so the pull-up engages at every closing edge instead
* of waiting for a weak PMOS to undo the last clock's decision.
XMPR y clk vout vout sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNE y clk ym gnd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMN ym fq1 fq0 gnd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP y fq1 vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI y fok vout gnd halver_phasegen_inv wn=0.5 wp=2.5
XMPR0 y0 clk vout vout sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNE0 y0 clk ym0 gnd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMN0 ym0 fq0 fq1 gnd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP0 y0 fq0 vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI0 y0 fno vout gnd halver_phasegen_inv wn=0.5 wp=2.5

* P2 hold latch
* Open while clk is high, so P2 follows only a P1 that has started.
XHT fok hq clk ckb vout gnd halver_phasegen_tg
XHI hq hqn vout gnd halver_phasegen_inv wn=0.42 wp=0.84
XHF hqn held vout gnd halver_phasegen_inv wn=0.42 wp=0.84
XHK held hq ckb clk vout gnd halver_phasegen_tg

* Command gates
* Cross-coupled, so neither phase's gate falls before the other's has released, at any
* supply. Above 1.2 V the ramps set the timing and the interlock is not reached. P1 also
* takes clk itself, so it releases one gate after clk falls, as P2 does after clk rises.
XP1G fok p2n xp clk p1n vout gnd halver_phasegen_nand4
XP2G xn held p1n p2n vout gnd halver_phasegen_nand3

* Commands
* The bottom switch of each phase makes first. The top one's make waits for a ramp, which
* is slower than the bottom one's inverter at every supply, and both break together.
XS2X p1n s2x vout gnd halver_phasegen_inv wn=1 wp=3
XS2D s2x s2on vout gnd halver_phasegen_drive
XS1X p1n s1x vout gnd halver_phasegen_ramp rl=14 wp=3 wn=1.5 cw=1.2 ; make delay
XS1D s1x s1on vout gnd halver_phasegen_drive
XS4X p2n s4x vout gnd halver_phasegen_inv wn=1 wp=3
XS4D s4x s4on vout gnd halver_phasegen_drive
XS3X p2n s3x vout gnd halver_phasegen_ramp rl=14 wp=3 wn=1.5 cw=1.2 ; make delay
XS3D s3x s3on vout gnd halver_phasegen_drive

* Strobe
* stx is precharged while clk is high and discharges through the resistor once clk falls.
* The sense stage is ratioed against a resistor load, so it trips when its NMOS is near
* threshold: a slow corner trips earlier on the RC curve, and the delay stays near 2 ns.
* The load is on only while clk is low and stx is above threshold, about 2 ns a clock.
XSTP stx ckb vout vout sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSTR0 stx str1 gnd sky130_fd_pr__res_high_po_0p35 l=20
XSTR1 str1 str2 gnd sky130_fd_pr__res_high_po_0p35 l=20
XSTR2 str2 stn gnd sky130_fd_pr__res_high_po_0p35 l=20
XSTN stn ckb gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTC stx gnd sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6 ; 26 fF, with 62 kOhm about 2 ns
CSTBP stx gnd 0.2f ; plate to substrate, estimate
XSSN sto stx gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; trips near 12 uA of load current
XSSP sl0 clk vout vout sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSL0 sl0 sl1 gnd sky130_fd_pr__res_high_po_0p35 l=20
XSL1 sl1 sl2 gnd sky130_fd_pr__res_high_po_0p35 l=20
XSL2 sl2 sl3 gnd sky130_fd_pr__res_high_po_0p35 l=20
XSL3 sl3 sl4 gnd sky130_fd_pr__res_high_po_0p35 l=20
XSL4 sl4 sto gnd sky130_fd_pr__res_high_po_0p35 l=20
XSB1 sto stb1 vout gnd halver_phasegen_inv wn=1 wp=2
XSB2 stb1 strobe vout gnd halver_phasegen_inv wn=1 wp=3 ; comparator strobe input

.ends halver_phasegen
