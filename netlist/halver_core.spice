* halver_core: 2:1 power stage, floating drivers, shifters, VOUTH pump and decoupling

* Floating logic
* Every NMOS of a floating domain, and every PMOS that conducts between events, is lvt,
* which keeps 0.3 V of overdrive down to VB 1.05 V at ss -40 C (vth 0.74 V for
* nfet_01v8_lvt at L 0.15, 0.54 V for pfet_01v8_lvt at L 0.35). At L 0.25 the NMOS would
* hold 0.3 V down to 1.0 V, but it is weaker than nfet_01v8 at L 0.15 once VB is above
* 1.2 V, and slowed the make of S2 from 0.94 to 1.26 ns (core_ladder, ss_m40c_3v0). The break of each switch runs through these
* alone. A PMOS that is off between events leaks from its bootstrap for the whole gap,
* and at ff 85 C pfet_01v8_lvt leaks 300 nA/um at L 0.35, 50 at L 0.5 and 4.8 at L 1, so
* the make, the latch pull-ups and the refresh-gate pull-up stay pfet_01v8 at L 0.15 with
* narrow fingers. With lvt pull-ups at L 0.5 to 1 the latches lost their state in the jumps
* of P1 and S1a turned on 2.2 ns after its command (core_ladder, ss_m40c_3v0).

* Narrow PMOS fingers
* At ss -40 C the narrow-width effect gives pfet_01v8 1.3 times the current of 7 um fingers
* at 1.1 V of gate drive and twice at 1.0 V (width sweep at ss_m40c_3v0).

* MIM tile, eight 25 x 25 um units of cap_mim_m3_1 (1.25 pF each)
* c1 is the met3 bottom plate, with 0.012 fF/um2 of plate to substrate.
.subckt halver_core_mim8 top bottom sub
XU0 top bottom sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XU1 top bottom sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XU2 top bottom sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XU3 top bottom sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XU4 top bottom sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XU5 top bottom sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XU6 top bottom sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XU7 top bottom sky130_fd_pr__cap_mim_m3_1 w=25 l=25
CBOTTOM bottom sub 60f ; estimate, 5000 um2 of plate
.ends halver_core_mim8

* Capacitive level shifter into the domain x..xh
* The input side runs from vout. A coupling pair sets and resets the latch, whose
* two nodes carry equal loads so that a jump of the domain moves them alike.
.subckt halver_core_shifter s vout gnd x xh on onb

* input drive, 0..vout
XINN sb s gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINP sb s vout vout sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XSETN set sb gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSETP set sb vout vout sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
XRESETN reset s gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRESETP reset s vout vout sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74

* coupling pair, 80 fF each, bottom plates on the driven side
XCSET p set sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
XCRESET n reset sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3

* latch
XLATCHPN p n x x sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XLATCHPP p n xh xh sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=6 ad=0.725 as=0.9667 pd=6.74 ps=8.987
XLATCHNN n p x x sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XLATCHNP n p xh xh sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=6 ad=0.725 as=0.9667 pd=6.74 ps=8.987

* outputs, one equal load on each latch node
XONN on n x x sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XONP on n xh xh sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=2 ad=0.348 as=0.696 pd=2.98 ps=5.96
XONBN onb p x x sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XONBP onb p xh xh sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
.ends halver_core_shifter

* Gate driver of one power switch, fan-out about 4 a stage
* The last stage drives 300 um of gate (about 0.35 pF). Its PMOS is wide for the
* turn-on at ss -40 C, where VB of the upper domains sits near 1.1 V.
.subckt halver_core_driver on gate x xh
XD1N d1 on x x sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XD1P d1 on xh xh sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=6 ad=0.87 as=1.16 pd=7.74 ps=10.32 ; as strong at VB 1.0 V as 12 um of pfet_01v8, with the same gate area
XD2N gate d1 x x sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74
XD2P gate d1 xh xh sky130_fd_pr__pfet_01v8 w=66 l=0.15 nf=66 ad=9.57 as=9.86 pd=85.14 ps=87.72
.ends halver_core_driver

* Gate driver of a refresh PMOS, low while the channel is set
* It takes the shifter's onb, one stage ahead of on, so that the refresh closes before the
* switch that joins its two references opens. The close runs through lvt devices. The
* open stays on the slower nfet_01v8 pull-down: with an lvt one the M1 refresh opened
* before S1b had made and emptied 40 mV of M1H into CTH in each P1 (core_ladder,
* ss_m40c_3v0).
.subckt halver_core_refresh_gate onb gate x xh
XR1N r1 onb x x sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR1P r1 onb xh xh sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=10 ad=1.45 as=1.74 pd=12.9 ps=15.48
XR2N gate r1 x x sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; not lvt, see below
XR2P gate r1 xh xh sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=20 ad=2.9 as=3.19 pd=25.8 ps=28.38 ; as strong at VB 1.0 V as 40 um of pfet_01v8
.ends halver_core_refresh_gate

.subckt halver_core vin vout gnd ct cb m1 m3 clk ready run s1on s2on s3on s4on

* Gate presets
* Each floating gate rests at its source through 100 kOhm while its domain is empty, in
* place of the 2 MOhm rest leakers across the domains. In an event each costs 13 uA for
* 4.4 ns.
XHOLD_S1A g1a m1 m1 sky130_fd_pr__res_high_po_0p35 l=108
XHOLD_S1B g1b ct ct sky130_fd_pr__res_high_po_0p35 l=108
XHOLD_S2 g2 cb cb sky130_fd_pr__res_high_po_0p35 l=108
XHOLD_S3A g3a m3 m3 sky130_fd_pr__res_high_po_0p35 l=108
XHOLD_S3B g3b vout vout sky130_fd_pr__res_high_po_0p35 l=108
XHOLD_S4 g4 gnd gnd sky130_fd_pr__res_high_po_0p35 l=108

* Power switches
* nfet_01v8 at L 0.15 and 1.3 V drive is about 1.15 kOhm um at tt and 1.26 at ff 85 C,
* so 300 um gives 3.9 to 4.2 Ohm, three in series 12.7 Ohm at most (1.01 ns with CF at
* ff 85 C, switch-width table), and 0.45 pC of gate charge at 1.5 fC/um.
* Each floating switch sits in its own p-well tied to its source.
XS1A vin g1a m1 m1 sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=40 ad=43.5 as=45.67 pd=311.6 ps=327.2
XS1B m1 g1b ct ct sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=40 ad=43.5 as=45.67 pd=311.6 ps=327.2
XS2 vout g2 cb cb sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=40 ad=43.5 as=45.67 pd=311.6 ps=327.2
XS3A ct g3a m3 m3 sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=40 ad=43.5 as=45.67 pd=311.6 ps=327.2
XS3B m3 g3b vout vout sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=40 ad=43.5 as=45.67 pd=311.6 ps=327.2
XS4 cb g4 gnd gnd sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=40 ad=43.5 as=45.67 pd=311.6 ps=327.2

* Flying capacitor, 80 pF in 64 units, bottom plate on cb (0.48 pF to substrate)
XCF0 ct cb gnd halver_core_mim8
XCF1 ct cb gnd halver_core_mim8
XCF2 ct cb gnd halver_core_mim8
XCF3 ct cb gnd halver_core_mim8
XCF4 ct cb gnd halver_core_mim8
XCF5 ct cb gnd halver_core_mim8
XCF6 ct cb gnd halver_core_mim8
XCF7 ct cb gnd halver_core_mim8

* Midpoint balance
* Each midpoint has about 0.65 pF to ac ground (well, wiring, shifter pair, S1a or S3b
* junctions), so an equal MIM from ct sets a division near 0.5.
XBALANCE_M1 m1 ct sky130_fd_pr__cap_mim_m3_1 w=18 l=18 ; 0.65 pF
XBALANCE_M3 m3 ct sky130_fd_pr__cap_mim_m3_1 w=18 l=18 ; 0.65 pF
CBALANCE_M1 ct gnd 4f ; estimate, bottom plate
CBALANCE_M3 ct gnd 4f ; estimate, bottom plate

* Wire and well loads
CWIRE_CT ct gnd 0.3p ; estimate
CWIRE_CB cb gnd 0.2p ; estimate
CWIRE_M1 m1 gnd 0.1p ; estimate
CWIRE_M3 m3 gnd 0.1p ; estimate
CWELL_CB cb cbh 0.3p ; estimate, p-well to deep n-well
CWELL_M3 m3 m3h 0.3p ; estimate, p-well to deep n-well
CWELL_CT ct cth 0.3p ; estimate, p-well to deep n-well
CWELL_M1 m1 m1h 0.3p ; estimate, p-well to deep n-well
CWELL_VOUT vout vouth 0.3p ; estimate, p-well to deep n-well
CDNW_CB cbh gnd 0.2p ; estimate, 30 x 30 um tile with sidewall
CDNW_M3 m3h gnd 0.2p ; estimate, 30 x 30 um tile with sidewall
CDNW_CT cth gnd 0.25p ; estimate, tile with two shifters
CDNW_M1 m1h gnd 0.2p ; estimate, 30 x 30 um tile with sidewall
CDNW_VOUTH vouth gnd 0.3p ; estimate, S3b tile and pump switches

* S4, domain gnd..vout
XS4_SHIFT s4on vout gnd gnd vout s4_on s4_onb halver_core_shifter
XS4_DRIVE s4_on g4 gnd vout halver_core_driver

* S2, domain cb..cbh, refreshed from vout in P2
* CBH is refreshed on the S3 command, one dead time after S4 has taken cb to ground,
* because a refresh that opened with cb still at vout would empty CBH into vout.
XBOOT_CB0 cbh cb gnd halver_core_mim8 ; 20 pF: S2 drive 0.6 pC plus 0.7 pC of well and shifter lift at the P1 jump
XBOOT_CB1 cbh cb gnd halver_core_mim8
XS2_SHIFT s2on vout gnd cb cbh s2_on s2_onb halver_core_shifter
XS2_DRIVE s2_on g2 cb cbh halver_core_driver
XREFRESH_CB_SHIFT s3on vout gnd cb cbh cb_refresh_on cb_refresh_onb halver_core_shifter
XREFRESH_CB_GATE cb_refresh_onb cb_refresh cb cbh halver_core_refresh_gate
XREFRESH_CB vout cb_refresh cbh cbh sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=60 ad=8.7 as=8.99 pd=77.4 ps=79.98 ; 100 Ohm, from a stiff rail

* S3b, domain vout..vouth
XS3B_SHIFT s3on vout gnd vout vouth s3b_on s3b_onb halver_core_shifter
XS3B_DRIVE s3b_on g3b vout vouth halver_core_driver

* S3a, domain m3..m3h, refreshed from vouth in P2
XBOOT_M3_0 m3h m3 gnd halver_core_mim8 ; 60 pF: M3H passes the CT domain's 2 pC as well as its own 1 pC
XBOOT_M3_1 m3h m3 gnd halver_core_mim8
XBOOT_M3_2 m3h m3 gnd halver_core_mim8
XBOOT_M3_3 m3h m3 gnd halver_core_mim8
XBOOT_M3_4 m3h m3 gnd halver_core_mim8
XBOOT_M3_5 m3h m3 gnd halver_core_mim8
XS3A_SHIFT s3on vout gnd m3 m3h s3a_on s3a_onb halver_core_shifter
XS3A_DRIVE s3a_on g3a m3 m3h halver_core_driver
XREFRESH_M3_GATE s3a_onb m3_refresh m3 m3h halver_core_refresh_gate
XREFRESH_M3 vouth m3_refresh m3h m3h sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=240 ad=34.8 as=35.09 pd=309.6 ps=312.2 ; pfet_01v8 at 1.3 V is 5.9 kOhm um at tt, 8.1 at ss -40 C, so 25 to 34 Ohm

* S1b, domain ct..cth, refreshed from vouth through m3h in P2
* CTH also refills M1H in P1, so it holds 80 pF, four times the M1H plate, which keeps its
* droop in P1 near 25 mV.
XBOOT_CT0 cth ct gnd halver_core_mim8
XBOOT_CT1 cth ct gnd halver_core_mim8
XBOOT_CT2 cth ct gnd halver_core_mim8
XBOOT_CT3 cth ct gnd halver_core_mim8
XBOOT_CT4 cth ct gnd halver_core_mim8
XBOOT_CT5 cth ct gnd halver_core_mim8
XBOOT_CT6 cth ct gnd halver_core_mim8
XBOOT_CT7 cth ct gnd halver_core_mim8
XS1B_SHIFT s1on vout gnd ct cth s1b_on s1b_onb halver_core_shifter
XS1B_DRIVE s1b_on g1b ct cth halver_core_driver
* CT refresh command, s3on with its rise delayed by four inverters
* The set edge must reach the latch after CT has fallen. A set that lands during the jump
* of CT is lost (two inverters were too few at ss -40 C).
* CT decays towards vout through the P2 loop, and until it is within a few tens of mV
* of M3 the refresh would run backwards and empty CTH into M3H. The delay is built in
* the vout domain, where the supply is stiff.
XREFRESH_CT_D1N ct_refresh_d1 s3on gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XREFRESH_CT_D1P ct_refresh_d1 s3on vout vout sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XREFRESH_CT_D2N ct_refresh_d2 ct_refresh_d1 gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XREFRESH_CT_D2P ct_refresh_d2 ct_refresh_d1 vout vout sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XREFRESH_CT_D3N ct_refresh_d3 ct_refresh_d2 gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XREFRESH_CT_D3P ct_refresh_d3 ct_refresh_d2 vout vout sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XREFRESH_CT_D4N ct_refresh_late ct_refresh_d3 gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XREFRESH_CT_D4P ct_refresh_late ct_refresh_d3 vout vout sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XREFRESH_CT_ANDN1 ct_refresh_cmdb s3on xrefresh_ct_and_stack gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XREFRESH_CT_ANDN2 xrefresh_ct_and_stack ct_refresh_late gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XREFRESH_CT_ANDP1 ct_refresh_cmdb s3on vout vout sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16
XREFRESH_CT_ANDP2 ct_refresh_cmdb ct_refresh_late vout vout sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16
XREFRESH_CT_CMDN ct_refresh_cmd ct_refresh_cmdb gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XREFRESH_CT_CMDP ct_refresh_cmd ct_refresh_cmdb vout vout sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=2 ad=0.348 as=0.696 pd=2.98 ps=5.96
XREFRESH_CT_SHIFT ct_refresh_cmd vout gnd ct cth ct_refresh_on ct_refresh_onb halver_core_shifter
XREFRESH_CT_GATE ct_refresh_onb ct_refresh ct cth halver_core_refresh_gate
XREFRESH_CT m3h ct_refresh cth cth sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=240 ad=34.8 as=35.09 pd=309.6 ps=312.2 ; 25 Ohm at tt, in series with XREFRESH_M3

* S1a, domain m1..m1h, refreshed from cth in P1 while S1b conducts
XBOOT_M1_0 m1h m1 gnd halver_core_mim8
XBOOT_M1_1 m1h m1 gnd halver_core_mim8
XS1A_SHIFT s1on vout gnd m1 m1h s1a_on s1a_onb halver_core_shifter
XS1A_DRIVE s1a_on g1a m1 m1h halver_core_driver
XREFRESH_M1_GATE s1a_onb m1_refresh m1 m1h halver_core_refresh_gate
XREFRESH_M1 cth m1_refresh m1h m1h sky130_fd_pr__pfet_01v8 w=300 l=0.18 nf=300 ad=43.5 as=43.79 pd=387.0 ps=389.58 ; L 0.18: between events it holds (VIN - VOUT)/2 off, where 240 um at L 0.15 leak about 2.5 uA at ff 85 C and 300 um at L 0.18 about 230 nA

* VOUTH doublers
* The clocked doubler runs on clk from ready until the first event and fills the reservoir.
* It then stops, because its plates cross with both PMOS half on, which holds vouth about
* 30 mV under 2 vout at no load and would pull the rail down between events.
* The event doubler carries the 3.6 pC that each event takes from vouth and costs nothing
* between events. Its plates follow a latch set by s1on and reset by s3on, and its NMOS are
* gated from the vouth domain (S3b's latch and a latch of its own on s1on), so each NMOS is
* off before its plate rises. Cross-coupled NMOS would conduct while the plates cross and
* lose about 4% of the swing. Every doubler NMOS sits in a p-well tied to vout.

* clock gating, from ready until the first event
XPUMP_READYN pump_readyb ready gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPUMP_READYP pump_readyb ready vout vout sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPUMP_SEEN_SETN1 pump_seen pump_readyb gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPUMP_SEEN_SETN2 pump_seen pump_seenb gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPUMP_SEEN_SETP1 pump_seen pump_readyb xpump_seen_set_stack vout sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPUMP_SEEN_SETP2 xpump_seen_set_stack pump_seenb vout vout sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPUMP_SEEN_RESETN1 pump_seenb s1on gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPUMP_SEEN_RESETN2 pump_seenb pump_seen gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPUMP_SEEN_RESETP1 pump_seenb s1on xpump_seen_reset_stack vout sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPUMP_SEEN_RESETP2 xpump_seen_reset_stack pump_seen vout vout sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPUMP_GATEN1 pump_clkb clk pump_gate_stack1 gnd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPUMP_GATEN2 pump_gate_stack1 ready pump_gate_stack2 gnd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPUMP_GATEN3 pump_gate_stack2 pump_seenb gnd gnd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPUMP_GATEP1 pump_clkb clk vout vout sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPUMP_GATEP2 pump_clkb ready vout vout sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPUMP_GATEP3 pump_clkb pump_seenb vout vout sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPUMP_CLKN pump_clk pump_clkb gnd gnd sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPUMP_CLKP pump_clk pump_clkb vout vout sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=6 ad=0.87 as=1.16 pd=7.74 ps=10.32

* clocked plates, complementary with one inverter of skew
XPUMP_CLOCK_A0N pump_clock_a0 pump_clk gnd gnd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPUMP_CLOCK_A0P pump_clock_a0 pump_clk vout vout sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=10 ad=1.45 as=1.74 pd=12.9 ps=15.48
XPUMP_CLOCK_B0N pump_clock_b0 pump_clock_a0 gnd gnd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPUMP_CLOCK_B0P pump_clock_b0 pump_clock_a0 vout vout sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=10 ad=1.45 as=1.74 pd=12.9 ps=15.48
XPUMP_CLOCK_A1N pump_clock_plate_a pump_clock_a0 gnd gnd sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=4 ad=2.175 as=3.262 pd=16.16 ps=24.24
XPUMP_CLOCK_A1P pump_clock_plate_a pump_clock_a0 vout vout sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=40 ad=5.8 as=6.09 pd=51.6 ps=54.18
XPUMP_CLOCK_B1N pump_clock_plate_b pump_clock_b0 gnd gnd sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=4 ad=2.175 as=3.262 pd=16.16 ps=24.24
XPUMP_CLOCK_B1P pump_clock_plate_b pump_clock_b0 vout vout sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=40 ad=5.8 as=6.09 pd=51.6 ps=54.18

* clocked doubler, 5 pF a side
* Plate drivers and switches are sized for ss -40 C, where 8 um plate drivers swung the
* plates only 0.6 to 0.9 V and the doubler gave nothing.
XPUMP_CLOCK_FLY_A0 pump_clock_a pump_clock_plate_a sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XPUMP_CLOCK_FLY_A1 pump_clock_a pump_clock_plate_a sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XPUMP_CLOCK_FLY_A2 pump_clock_a pump_clock_plate_a sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XPUMP_CLOCK_FLY_A3 pump_clock_a pump_clock_plate_a sky130_fd_pr__cap_mim_m3_1 w=25 l=25
CPUMP_CLOCK_PLATE_A pump_clock_plate_a gnd 30f ; estimate, bottom plate
XPUMP_CLOCK_FLY_B0 pump_clock_b pump_clock_plate_b sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XPUMP_CLOCK_FLY_B1 pump_clock_b pump_clock_plate_b sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XPUMP_CLOCK_FLY_B2 pump_clock_b pump_clock_plate_b sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XPUMP_CLOCK_FLY_B3 pump_clock_b pump_clock_plate_b sky130_fd_pr__cap_mim_m3_1 w=25 l=25
CPUMP_CLOCK_PLATE_B pump_clock_plate_b gnd 30f ; estimate, bottom plate
XPUMP_CLOCK_NA pump_clock_a pump_clock_b vout vout sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XPUMP_CLOCK_NB pump_clock_b pump_clock_a vout vout sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XPUMP_CLOCK_PA pump_clock_a pump_clock_b vouth vouth sky130_fd_pr__pfet_01v8 w=64 l=0.2 nf=64 ad=9.28 as=9.57 pd=82.56 ps=85.14
XPUMP_CLOCK_PB pump_clock_b pump_clock_a vouth vouth sky130_fd_pr__pfet_01v8 w=64 l=0.2 nf=64 ad=9.28 as=9.57 pd=82.56 ps=85.14

* event plate latch, set by s1on and reset by s3on
XPUMP_EVENT_SETN1 pump_event_q s3on gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPUMP_EVENT_SETN2 pump_event_q pump_event_qb gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPUMP_EVENT_SETP1 pump_event_q s3on xpump_event_set_stack vout sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XPUMP_EVENT_SETP2 xpump_event_set_stack pump_event_qb vout vout sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XPUMP_EVENT_RESETN1 pump_event_qb s1on gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPUMP_EVENT_RESETN2 pump_event_qb pump_event_q gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPUMP_EVENT_RESETP1 pump_event_qb s1on xpump_event_reset_stack vout sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XPUMP_EVENT_RESETP2 xpump_event_reset_stack pump_event_q vout vout sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

* event plates, each rising at once and falling about 0.3 ns late, so that the rising plate
* leads and turns the other side's PMOS off before that node comes down
XPUMP_EVENT_AD1N pump_event_a_d1 pump_event_q gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPUMP_EVENT_AD1P pump_event_a_d1 pump_event_q vout vout sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPUMP_EVENT_AD2N pump_event_a_d2 pump_event_a_d1 gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPUMP_EVENT_AD2P pump_event_a_d2 pump_event_a_d1 vout vout sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPUMP_EVENT_AD3N pump_event_a_d3 pump_event_a_d2 gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPUMP_EVENT_AD3P pump_event_a_d3 pump_event_a_d2 vout vout sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPUMP_EVENT_AD4N pump_event_a_late pump_event_a_d3 gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPUMP_EVENT_AD4P pump_event_a_late pump_event_a_d3 vout vout sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPUMP_EVENT_A1N1 pump_event_a1 pump_event_q gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPUMP_EVENT_A1N2 pump_event_a1 pump_event_a_late gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPUMP_EVENT_A1P1 pump_event_a1 pump_event_q xpump_event_a1_stack vout sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
XPUMP_EVENT_A1P2 xpump_event_a1_stack pump_event_a_late vout vout sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
XPUMP_EVENT_A2N pump_event_a2 pump_event_a1 gnd gnd sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XPUMP_EVENT_A2P pump_event_a2 pump_event_a1 vout vout sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=20 ad=2.9 as=3.19 pd=25.8 ps=28.38
XPUMP_EVENT_A3N pump_event_a3 pump_event_a2 gnd gnd sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XPUMP_EVENT_A3P pump_event_a3 pump_event_a2 vout vout sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=80 ad=11.6 as=11.89 pd=103.2 ps=105.8
XPUMP_EVENT_A4N pump_event_plate_a pump_event_a3 gnd gnd sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=20 ad=17.4 as=19.14 pd=125.8 ps=138.4
XPUMP_EVENT_A4P pump_event_plate_a pump_event_a3 vout vout sky130_fd_pr__pfet_01v8 w=320 l=0.15 nf=320 ad=46.4 as=46.69 pd=412.8 ps=415.4
XPUMP_EVENT_BD1N pump_event_b_d1 pump_event_qb gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPUMP_EVENT_BD1P pump_event_b_d1 pump_event_qb vout vout sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPUMP_EVENT_BD2N pump_event_b_d2 pump_event_b_d1 gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPUMP_EVENT_BD2P pump_event_b_d2 pump_event_b_d1 vout vout sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPUMP_EVENT_BD3N pump_event_b_d3 pump_event_b_d2 gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPUMP_EVENT_BD3P pump_event_b_d3 pump_event_b_d2 vout vout sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPUMP_EVENT_BD4N pump_event_b_late pump_event_b_d3 gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPUMP_EVENT_BD4P pump_event_b_late pump_event_b_d3 vout vout sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPUMP_EVENT_B1N1 pump_event_b1 pump_event_qb gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPUMP_EVENT_B1N2 pump_event_b1 pump_event_b_late gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPUMP_EVENT_B1P1 pump_event_b1 pump_event_qb xpump_event_b1_stack vout sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
XPUMP_EVENT_B1P2 xpump_event_b1_stack pump_event_b_late vout vout sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
XPUMP_EVENT_B2N pump_event_b2 pump_event_b1 gnd gnd sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XPUMP_EVENT_B2P pump_event_b2 pump_event_b1 vout vout sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=20 ad=2.9 as=3.19 pd=25.8 ps=28.38
XPUMP_EVENT_B3N pump_event_b3 pump_event_b2 gnd gnd sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XPUMP_EVENT_B3P pump_event_b3 pump_event_b2 vout vout sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=80 ad=11.6 as=11.89 pd=103.2 ps=105.8
XPUMP_EVENT_B4N pump_event_plate_b pump_event_b3 gnd gnd sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=20 ad=17.4 as=19.14 pd=125.8 ps=138.4
XPUMP_EVENT_B4P pump_event_plate_b pump_event_b3 vout vout sky130_fd_pr__pfet_01v8 w=320 l=0.15 nf=320 ad=46.4 as=46.69 pd=412.8 ps=415.4

* NMOS gates in the vouth domain, NB in P1 and NA in P2, each held off until its own
* flying node has come down, so that it never opens against a rising plate
XPUMP_EVENT_NB_GATEN1 pump_event_nb_gate pump_event_x_onb vout vout sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPUMP_EVENT_NB_GATEN2 pump_event_nb_gate pump_event_b vout vout sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPUMP_EVENT_NB_GATEP1 pump_event_nb_gate pump_event_x_onb xpump_event_nb_gate_stack vouth sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=12 ad=1.74 as=2.03 pd=15.48 ps=18.06
XPUMP_EVENT_NB_GATEP2 xpump_event_nb_gate_stack pump_event_b vouth vouth sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=12 ad=1.74 as=2.03 pd=15.48 ps=18.06
XPUMP_EVENT_NA_GATEN1 pump_event_na_gate s3b_onb vout vout sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPUMP_EVENT_NA_GATEN2 pump_event_na_gate pump_event_a vout vout sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPUMP_EVENT_NA_GATEP1 pump_event_na_gate s3b_onb xpump_event_na_gate_stack vouth sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=12 ad=1.74 as=2.03 pd=15.48 ps=18.06
XPUMP_EVENT_NA_GATEP2 xpump_event_na_gate_stack pump_event_a vouth vouth sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=12 ad=1.74 as=2.03 pd=15.48 ps=18.06
XPUMP_EVENT_SHIFT s1on vout gnd vout vouth pump_event_x_on pump_event_x_onb halver_core_shifter

* event doubler, 100 pF a side
XPUMP_EVENT_FLY_A0 pump_event_a pump_event_plate_a gnd halver_core_mim8
XPUMP_EVENT_FLY_A1 pump_event_a pump_event_plate_a gnd halver_core_mim8
XPUMP_EVENT_FLY_A2 pump_event_a pump_event_plate_a gnd halver_core_mim8
XPUMP_EVENT_FLY_A3 pump_event_a pump_event_plate_a gnd halver_core_mim8
XPUMP_EVENT_FLY_A4 pump_event_a pump_event_plate_a gnd halver_core_mim8
XPUMP_EVENT_FLY_A5 pump_event_a pump_event_plate_a gnd halver_core_mim8
XPUMP_EVENT_FLY_A6 pump_event_a pump_event_plate_a gnd halver_core_mim8
XPUMP_EVENT_FLY_A7 pump_event_a pump_event_plate_a gnd halver_core_mim8
XPUMP_EVENT_FLY_A8 pump_event_a pump_event_plate_a gnd halver_core_mim8
XPUMP_EVENT_FLY_A9 pump_event_a pump_event_plate_a gnd halver_core_mim8
XPUMP_EVENT_FLY_B0 pump_event_b pump_event_plate_b gnd halver_core_mim8
XPUMP_EVENT_FLY_B1 pump_event_b pump_event_plate_b gnd halver_core_mim8
XPUMP_EVENT_FLY_B2 pump_event_b pump_event_plate_b gnd halver_core_mim8
XPUMP_EVENT_FLY_B3 pump_event_b pump_event_plate_b gnd halver_core_mim8
XPUMP_EVENT_FLY_B4 pump_event_b pump_event_plate_b gnd halver_core_mim8
XPUMP_EVENT_FLY_B5 pump_event_b pump_event_plate_b gnd halver_core_mim8
XPUMP_EVENT_FLY_B6 pump_event_b pump_event_plate_b gnd halver_core_mim8
XPUMP_EVENT_FLY_B7 pump_event_b pump_event_plate_b gnd halver_core_mim8
XPUMP_EVENT_FLY_B8 pump_event_b pump_event_plate_b gnd halver_core_mim8
XPUMP_EVENT_FLY_B9 pump_event_b pump_event_plate_b gnd halver_core_mim8
XPUMP_EVENT_NA pump_event_a pump_event_na_gate vout vout sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48
XPUMP_EVENT_NB pump_event_b pump_event_nb_gate vout vout sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48
* start pair
* The gated NMOS need a live vouth domain, so from empty domains the event doubler
* stalled near 0.7 V of VB at ss -40 C. This small cross-coupled pair lets it climb alone.
XPUMP_EVENT_NA_START pump_event_a pump_event_b vout vout sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XPUMP_EVENT_NB_START pump_event_b pump_event_a vout vout sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XPUMP_EVENT_PA pump_event_a pump_event_b vouth vouth sky130_fd_pr__pfet_01v8 w=500 l=0.2 nf=500 ad=72.5 as=72.79 pd=645.0 ps=647.58 ; L 0.2: off between events with VB across it, where 360 um at L 0.15 leaked 3.3 uA from vouth at ff 85 C (core_ladder, ff_85c_3v6)
XPUMP_EVENT_PB pump_event_b pump_event_a vouth vouth sky130_fd_pr__pfet_01v8 w=500 l=0.2 nf=500 ad=72.5 as=72.79 pd=645.0 ps=647.58

* reservoir, 130 pF from vouth to vout, about 36 times the 3.6 pC an event takes
XPUMP_RESERVOIR0 vouth vout gnd halver_core_mim8
XPUMP_RESERVOIR1 vouth vout gnd halver_core_mim8
XPUMP_RESERVOIR2 vouth vout gnd halver_core_mim8
XPUMP_RESERVOIR3 vouth vout gnd halver_core_mim8
XPUMP_RESERVOIR4 vouth vout gnd halver_core_mim8
XPUMP_RESERVOIR5 vouth vout gnd halver_core_mim8
XPUMP_RESERVOIR6 vouth vout gnd halver_core_mim8
XPUMP_RESERVOIR7 vouth vout gnd halver_core_mim8
XPUMP_RESERVOIR8 vouth vout gnd halver_core_mim8
XPUMP_RESERVOIR9 vouth vout gnd halver_core_mim8
XPUMP_RESERVOIR10 vouth vout gnd halver_core_mim8
XPUMP_RESERVOIR11 vouth vout gnd halver_core_mim8
XPUMP_RESERVOIR12 vouth vout gnd halver_core_mim8

* VIN decoupling, 200 pF
XDECAP_VIN0 vin gnd gnd halver_core_mim8
XDECAP_VIN1 vin gnd gnd halver_core_mim8
XDECAP_VIN2 vin gnd gnd halver_core_mim8
XDECAP_VIN3 vin gnd gnd halver_core_mim8
XDECAP_VIN4 vin gnd gnd halver_core_mim8
XDECAP_VIN5 vin gnd gnd halver_core_mim8
XDECAP_VIN6 vin gnd gnd halver_core_mim8
XDECAP_VIN7 vin gnd gnd halver_core_mim8
XDECAP_VIN8 vin gnd gnd halver_core_mim8
XDECAP_VIN9 vin gnd gnd halver_core_mim8
XDECAP_VIN10 vin gnd gnd halver_core_mim8
XDECAP_VIN11 vin gnd gnd halver_core_mim8
XDECAP_VIN12 vin gnd gnd halver_core_mim8
XDECAP_VIN13 vin gnd gnd halver_core_mim8
XDECAP_VIN14 vin gnd gnd halver_core_mim8
XDECAP_VIN15 vin gnd gnd halver_core_mim8
XDECAP_VIN16 vin gnd gnd halver_core_mim8
XDECAP_VIN17 vin gnd gnd halver_core_mim8
XDECAP_VIN18 vin gnd gnd halver_core_mim8
XDECAP_VIN19 vin gnd gnd halver_core_mim8

* VOUT decoupling, MOS under MIM, about 1.5 nF
* Ten gates of 14000 um2 give about 1.2 nF, the MIM over them 0.24 nF.
XDECAP_VOUT_MOS0 gnd vout gnd gnd sky130_fd_pr__nfet_01v8 w=1750 l=8 nf=250 ad=253.7 as=255.8 pd=1822 ps=1837
XDECAP_VOUT_MOS1 gnd vout gnd gnd sky130_fd_pr__nfet_01v8 w=1750 l=8 nf=250 ad=253.7 as=255.8 pd=1822 ps=1837
XDECAP_VOUT_MOS2 gnd vout gnd gnd sky130_fd_pr__nfet_01v8 w=1750 l=8 nf=250 ad=253.7 as=255.8 pd=1822 ps=1837
XDECAP_VOUT_MOS3 gnd vout gnd gnd sky130_fd_pr__nfet_01v8 w=1750 l=8 nf=250 ad=253.7 as=255.8 pd=1822 ps=1837
XDECAP_VOUT_MOS4 gnd vout gnd gnd sky130_fd_pr__nfet_01v8 w=1750 l=8 nf=250 ad=253.7 as=255.8 pd=1822 ps=1837
XDECAP_VOUT_MOS5 gnd vout gnd gnd sky130_fd_pr__nfet_01v8 w=1750 l=8 nf=250 ad=253.7 as=255.8 pd=1822 ps=1837
XDECAP_VOUT_MOS6 gnd vout gnd gnd sky130_fd_pr__nfet_01v8 w=1750 l=8 nf=250 ad=253.7 as=255.8 pd=1822 ps=1837
XDECAP_VOUT_MOS7 gnd vout gnd gnd sky130_fd_pr__nfet_01v8 w=1750 l=8 nf=250 ad=253.7 as=255.8 pd=1822 ps=1837
XDECAP_VOUT_MOS8 gnd vout gnd gnd sky130_fd_pr__nfet_01v8 w=1750 l=8 nf=250 ad=253.7 as=255.8 pd=1822 ps=1837
XDECAP_VOUT_MOS9 gnd vout gnd gnd sky130_fd_pr__nfet_01v8 w=1750 l=8 nf=250 ad=253.7 as=255.8 pd=1822 ps=1837
XDECAP_VOUT0 vout gnd gnd halver_core_mim8
XDECAP_VOUT1 vout gnd gnd halver_core_mim8
XDECAP_VOUT2 vout gnd gnd halver_core_mim8
XDECAP_VOUT3 vout gnd gnd halver_core_mim8
XDECAP_VOUT4 vout gnd gnd halver_core_mim8
XDECAP_VOUT5 vout gnd gnd halver_core_mim8
XDECAP_VOUT6 vout gnd gnd halver_core_mim8
XDECAP_VOUT7 vout gnd gnd halver_core_mim8
XDECAP_VOUT8 vout gnd gnd halver_core_mim8
XDECAP_VOUT9 vout gnd gnd halver_core_mim8
XDECAP_VOUT10 vout gnd gnd halver_core_mim8
XDECAP_VOUT11 vout gnd gnd halver_core_mim8
XDECAP_VOUT12 vout gnd gnd halver_core_mim8
XDECAP_VOUT13 vout gnd gnd halver_core_mim8
XDECAP_VOUT14 vout gnd gnd halver_core_mim8
XDECAP_VOUT15 vout gnd gnd halver_core_mim8
XDECAP_VOUT16 vout gnd gnd halver_core_mim8
XDECAP_VOUT17 vout gnd gnd halver_core_mim8
XDECAP_VOUT18 vout gnd gnd halver_core_mim8
XDECAP_VOUT19 vout gnd gnd halver_core_mim8
XDECAP_VOUT20 vout gnd gnd halver_core_mim8
XDECAP_VOUT21 vout gnd gnd halver_core_mim8
XDECAP_VOUT22 vout gnd gnd halver_core_mim8
XDECAP_VOUT23 vout gnd gnd halver_core_mim8
.ends halver_core
