* halver_phasegen: non-overlap phase generator, strobe delay and FIRE filter
.subckt halver_phasegen vout gnd clk fire s1on s2on s3on s4on strobe

* Cells
.subckt halver_phasegen_inv in out vout gnd wn=0.5 wp=1
XN out in gnd gnd sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XP out in vout vout sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends halver_phasegen_inv

* NAND whose falling edge is set by the tail current (bias at nbias).
.subckt halver_phasegen_slow a b x nbias vout gnd ws=2
XPA x a vout vout sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB x b vout vout sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA x a na gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB na b nb gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS nb nbias gnd gnd sky130_fd_pr__nfet_01v8 w={ws} l=0.5 ad={ws*0.29} as={ws*0.29} pd={2*ws+0.58} ps={2*ws+0.58}
.ends halver_phasegen_slow

* Output driver, inverting, for a 50 fF shifter input
.subckt halver_phasegen_drive x out vout gnd
XI1 x d1 vout gnd halver_phasegen_inv wn=1 wp=1
XI2 d1 d2 vout gnd halver_phasegen_inv wn=1 wp=3
XI3 d2 out vout gnd halver_phasegen_inv wn=4 wp=12
.ends halver_phasegen_drive

* Bias
* res_high_po into a diode, about 2 uA; every starved tail mirrors it.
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
XRB16 rb16 nbias gnd sky130_fd_pr__res_high_po_0p35 l=20
XNB nbias nbias gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
CBIAS nbias gnd 50f ; gate wiring to eight tails, estimate

* Clock input
* clk swings to vio (up to 1.89 V), which the first gate takes on its gate only.
XCK0 clk ckb vout gnd halver_phasegen_inv wn=1 wp=2
XCK1 ckb ck vout gnd halver_phasegen_inv wn=1 wp=2

* Phase windows
* winp rises one dead time after clk rises and falls at once when clk falls; winn is the
* same for the low half. The gap between them is the break-to-make dead time.
XWP ck vout wpx nbias vout gnd halver_phasegen_slow ws=4
XWPI wpx winp vout gnd halver_phasegen_inv wn=1 wp=2
XWPB winp winpb vout gnd halver_phasegen_inv wn=0.5 wp=1
XWN ckb vout wnx nbias vout gnd halver_phasegen_slow ws=4
XWNI wnx winn vout gnd halver_phasegen_inv wn=1 wp=2
XWNB winn winnb vout gnd halver_phasegen_inv wn=0.5 wp=1

* FIRE filter
* A Schmitt trigger turns a fire that hangs mid-rail into a clean level, and the filter latch,
* open only while winn is high, takes one decision per clock and regenerates it. Every
* command below comes from its one output.
XST1 sm1 fire gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XST2 firen fire sm1 gnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XST3 sm1 firen vout gnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XST4 sp1 fire vout vout sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST5 firen fire sp1 vout sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST6 sp1 firen gnd vout sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XF1N firen winn fq gnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XF1P firen winnb fq vout sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF2 fq firef vout gnd halver_phasegen_inv wn=1 wp=2
XF3N fq firef fn1 gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF4N fn1 winnb gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF3P fq firef fp1 vout sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF4P fp1 winn vout vout sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* P2 hold latch
* Open while winp is high, when the filter latch is closed, so it never sees firef move.
XH1N fq winp hq gnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XH1P fq winpb hq vout sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XH2 hq held vout gnd halver_phasegen_inv wn=1 wp=2
XH3N hq held hn1 gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XH4N hn1 winpb gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XH3P hq held hp1 vout sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XH4P hp1 winp vout vout sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* P1 commands
* s2on's gate is the same NAND with a full-strength tail, so both commands break together and
* s1on makes one dead time after s2on.
XS2G winp firef s2x vout vout gnd halver_phasegen_slow ws=8
XS2D s2x s2on vout gnd halver_phasegen_drive
XS1G winp firef s1x nbias vout gnd halver_phasegen_slow ws=4
XS1D s1x s1on vout gnd halver_phasegen_drive

* P2 commands
XS4G winn held s4x vout vout gnd halver_phasegen_slow ws=8
XS4D s4x s4on vout gnd halver_phasegen_drive
XS3G winn held s3x nbias vout gnd halver_phasegen_slow ws=4
XS3D s3x s3on vout gnd halver_phasegen_drive

* Strobe
* About 2 ns after clk falls, from a weaker tail and a load on the slow node; falls at once
* when clk rises.
XSTG ckb vout stx nbias vout gnd halver_phasegen_slow ws=2
XSTC stx gnd gnd gnd sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSTI stx stb1 vout gnd halver_phasegen_inv wn=1 wp=2
XSTB stb1 stb2 vout gnd halver_phasegen_inv wn=1 wp=2
XSTO stb2 strobe vout gnd halver_phasegen_inv wn=2 wp=6

.ends halver_phasegen
