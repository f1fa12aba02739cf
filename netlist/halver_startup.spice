* halver_startup: stack bias, presets, M1 clamp, precharge and READY
.subckt halver_startup vin vout gnd en done run ct cb m1 m3 ready

* VMID ladder
* Compensated by equal MIMs, so VMID follows (VIN + VOUT)/2 at once while the
* precharge lifts VOUT; the resistors only set its DC level.
XRM1 vin vmid gnd sky130_fd_pr__res_high_po_0p35 l=500 ; 0.5 MOhm, 2 uA through the pair in regulation
XRM2 vmid vout gnd sky130_fd_pr__res_high_po_0p35 l=500
XCM1 vin vmid sky130_fd_pr__cap_mim_m3_1 w=50 l=50 ; 5 pF, bottom plate on vin
XCM2 vout vmid sky130_fd_pr__cap_mim_m3_1 w=50 l=50 ; 5 pF, bottom plate on vout

* Keepers
XRK1 m1 vmid gnd sky130_fd_pr__res_high_po_0p35 l=2000 ; 2 MOhm, so its P1 current moves VMID by under 40 mV
XRK3 m3 vout gnd sky130_fd_pr__res_high_po_0p35 l=1000 ; 1 MOhm

* Rest resistors
XRPT ct vout gnd sky130_fd_pr__res_high_po_0p35 l=1000 ; 1 MOhm, 85 us with CF, slow against VMID
XRPB cb gnd gnd sky130_fd_pr__res_high_po_0p35 l=1000

* M1 clamp and its reservoir
XRCL vmid clamp gnd sky130_fd_pr__res_high_po_0p35 l=200
XCC1 vin clamp sky130_fd_pr__cap_mim_m3_1 w=63 l=63 ; 8 pF, bottom plate on vin
XCC2 vout clamp sky130_fd_pr__cap_mim_m3_1 w=63 l=63 ; 8 pF, 2 pC costs 0.12 V
* Its p-well is tied to the clamp node, not to M1: S1 lifts M1 to VIN in every P1, and a
* well on M1 would then forward-bias into the clamp node.
XCLAMP clamp clamp m1 clamp sky130_fd_pr__nfet_01v8 w=150 l=0.25 ad=43.5 as=43.5 pd=300.58 ps=300.58

* Bias divider from VIN to ground, taps at 0.7, 0.53, 0.45 and 0.15 of VIN
XRD1 vin bias_high gnd sky130_fd_pr__res_high_po_0p35 l=900
XRD2 bias_high cascode gnd sky130_fd_pr__res_high_po_0p35 l=510
XRD3 cascode bias_ref gnd sky130_fd_pr__res_high_po_0p35 l=240
XRD4 bias_ref bias_low gnd sky130_fd_pr__res_high_po_0p35 l=900
XRD5 bias_low gnd gnd sky130_fd_pr__res_high_po_0p35 l=450
XCD1 vin bias_high sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5 ; 1.4 pF
XCD2 gnd bias_high sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3 ; 0.6 pF
XCD3 vin cascode sky130_fd_pr__cap_mim_m3_1 w=30.5 l=30.5 ; 1.86 pF
XCD4 gnd cascode sky130_fd_pr__cap_mim_m3_1 w=33 l=33 ; 2.14 pF
XCD5 vin bias_ref sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 ; 0.5 pF
XCD6 gnd bias_ref sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3 ; 0.6 pF
XCD7 vin bias_low sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2 ; 0.3 pF
XCD8 gnd bias_low sky130_fd_pr__cap_mim_m3_1 w=29.2 l=29.2 ; 1.7 pF

* Precharge mirror reference
* The leakers hold the cascode sources below their gates while the reference is off.
XNR ref_low pre gnd gnd sky130_fd_pr__nfet_01v8 w=1.18 l=0.5 ad=0.34 as=0.34 pd=2.94 ps=2.94 ; 250 uA at VGS = vio
XNLEAK ref_low gnd gnd gnd sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNC2 ref_mid bias_ref ref_low ref_low sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNC1 pgate bias_high ref_mid ref_mid sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPR2 pgate cascode ref_top ref_top sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XPR1 ref_top pgate vin vin sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
XRPU vin pgate gnd sky130_fd_pr__res_high_po_0p35 l=1000

* Precharge stack, 20 times the reference
* The cascode gate sits at 0.53 VIN, so while off each device holds about a third of VIN - VOUT.
XPTOP pre_top pgate vin vin sky130_fd_pr__pfet_01v8 w=300 l=0.15 ad=87 as=87 pd=600.58 ps=600.58
XPCAS pre_bottom cascode pre_top pre_top sky130_fd_pr__pfet_01v8 w=800 l=0.15 ad=232 as=232 pd=1600.58 ps=1600.58
XPOUT vout bias_low pre_bottom pre_bottom sky130_fd_pr__pfet_01v8 w=300 l=0.15 ad=87 as=87 pd=600.58 ps=600.58

* Precharge enable, en and not done
XPPRE pre done en en sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCPRE gnd pre sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pF, keeps the done edge off pre
XNPRE pre done gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* READY reference from en, 0.583 en rising and 0.556 en falling
XRR1 en ready_ref gnd sky130_fd_pr__res_high_po_0p35 l=800
XRR2 ready_ref ready_hyst gnd sky130_fd_pr__res_high_po_0p35 l=120
XRR3 ready_hyst gnd gnd sky130_fd_pr__res_high_po_0p35 l=1000
XNHYST ready_ref above ready_hyst gnd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* READY comparator on en
XNSA sense vout tail gnd sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNSB sense_ref ready_ref tail gnd sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRTAIL tail gnd gnd sky130_fd_pr__res_high_po_0p35 l=150
XPSB sense_ref sense_ref en en sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XPSA sense sense_ref en en sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* Holds sense at en while en rises, so READY starts low.
XCSENSE en sense sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* Full-swing copies on en: above is high once VOUT passes the threshold, below is its complement
XPI1 above sense en en sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNI1 above sense gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPI2 below above en en sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNI2 below above gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Release pulse from RUN
* A strong sink pulls each preset gate off within a few ns of RUN rising, one clock before
* the first event, and a weak one then holds it off, so the presets cost under 1 uA in regulation.
* The pulse lasts until the M1 rail has risen to VIN and turned the fast pull-ups off, because
* the preset gate and the rail otherwise hold each other on.
XRRUN run run_delayed gnd sky130_fd_pr__res_high_po_0p35 l=1000 ; 1 MOhm into 0.5 pF, a pulse of about 0.35 us
XCRUN run_delayed gnd sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XPRUND run_delayed_b run_delayed vout vout sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNRUND run_delayed_b run_delayed gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPPULSEA pulse_b run vout vout sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPPULSEB pulse_b run_delayed_b vout vout sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNPULSEA pulse_b run pulse_stack gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNPULSEB pulse_stack run_delayed_b gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPPULSE pulse pulse_b vout vout sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNPULSE pulse pulse_b gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RUN inverted on VOUT and on EN for the CB presets, and buffered for the long gates
* The 6 um2 gates of the weak holds and the EN inverter hang on run_buffer, because their
* drains jump with the kicks and pulled RUN 0.1 V under ground through the controller's cell.
* The EN copy holds CB while the precharge lifts VOUT from empty, where the VOUT copy has
* no drive, and the VOUT copy holds it after EN falls.
XPRUNB run_b run vout vout sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; drives the 3 pF kick in about 4 ns
XNRUNB run_b run gnd gnd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPRUNBUF run_buffer run_b vout vout sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNRUNBUF run_buffer run_b gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPRUNEN run_en_b run_buffer en en sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, since RUN high leaves it 0.5 V of drive
XNRUNEN run_en_b run_buffer gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCRUNEN run_en_b gnd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pF, so CB's fall in P2 cannot pull this node under ground

* Preset gate of the CT, M3 and M1 rail switches
* Its own ladder puts it at (VIN + VOUT)/2 while RUN is low, so each switch from VOUT gets
* (VIN - VOUT)/2 of drive at any VOUT and never more than 1.85 V. The ladder alone takes about
* 5 us to engage, so RUN's fall kicks the gate up by about 1 V through the MIM at once.
XRPG1 vin preset_gate gnd sky130_fd_pr__res_high_po_0p35 l=15000 ; 15 MOhm, 0.18 uA at the off level
XRPG2 preset_gate vout gnd sky130_fd_pr__res_high_po_0p35 l=15000
XCPGKICK preset_gate run_b sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7 ; 3 pF against about 0.65 pF on the gate
* Off at VOUT less a threshold, held by a diode from VOUT. A gate pulled to ground would put
* 2.1 V between it and the CT cascode node at ff and 3.7 V.
XNPGFLOOR vout vout preset_gate vout sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNPGC1 preset_gate cascode preset_hold_top preset_hold_top sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; the kick lifts the gate to VIN/2 + VOUT at the end of the precharge
XNPGC2 preset_hold_top bias_ref preset_hold preset_hold sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNPGPULSE preset_hold pulse gnd gnd sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1.3 pC off the gate and its kick in about 3 ns
* Weak hold, 0.29 to 0.37 uA
XNPGWEAK preset_hold run_buffer preset_weak gnd sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRPGWEAK preset_weak gnd gnd sky130_fd_pr__res_high_po_0p35 l=1000
* RUN's edge couples through the long gate, which lifted this floating node to 2.4 V.
XCPGHOLD preset_hold gnd sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2 ; 0.3 pF

* M1 gate
* Pulled to VIN while the M1 rail is low. Off at VMID less a threshold, held by a follower
* from VIN, which keeps it within 1.98 V of VIN when S1 lifts M1 there and under M1 when P2
* leaves M1 below VMID.
XPMGUP m1_gate m1_rail vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNMGFOLLOW vin vmid m1_gate m1_gate sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; carries the pulse at 0.2 V over threshold
XNMGC1 m1_gate bias_high m1_hold_top m1_hold_top sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNMGC2 m1_hold_top bias_ref m1_hold m1_hold sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNMGPULSE m1_hold pulse gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Weak hold, 0.17 to 0.23 uA
XNMGWEAK m1_hold run_buffer m1_weak gnd sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRMGWEAK m1_weak gnd gnd sky130_fd_pr__res_high_po_0p35 l=2000
XCMGHOLD m1_hold gnd sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2 ; 0.3 pF, as XCPGHOLD

* M1 rail
* A 50 kOhm copy of VMID, on only while RUN is low. The PMOS sink takes the charge that the
* M1 domain's fill pushes into M1, up to about 1 mA. The replica's source sits 0.25 to 0.35 V
* above the rail with VOUT at 1.3 V, so the sink idles near 0.1 uA and conducts once the rail
* rises by that much. Both are L 0.5, because at L 0.15 the sink's 1.8 V of drain lowered its
* threshold against the replica's and its idle current pulled the rail 0.29 V low at ff 85 C.
XRMR1 vin m1_upper gnd sky130_fd_pr__res_high_po_0p35 l=66 ; 4 kOhm short, for the replica's current
XRMR2 m1_upper m1_rail gnd sky130_fd_pr__res_high_po_0p35 l=30
XRMR3 m1_rail m1_lower gnd sky130_fd_pr__res_high_po_0p35 l=100
XNMRCAS m1_lower vmid m1_bottom m1_bottom sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNMRSW m1_bottom preset_gate vout vout sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; lvt, so the kick starts the rail at ss -40 C
XPMRSINK m1_lower sink_gate m1_rail m1_rail sky130_fd_pr__pfet_01v8 w=400 l=0.5 nf=40 ad=58.0 as=60.9 pd=411.6 ps=432.18
XPMRREP sink_gate sink_gate m1_upper m1_upper sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRMRREP sink_gate m1_lower gnd sky130_fd_pr__res_high_po_0p35 l=2000
XCMRSINK sink_gate vout sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 ; 2 pF, so the sink's gate charge does not lift its gate during a fill

* Presets
* Each well is tied to the lower of its channel nodes. With RUN high the M1 rail sits at VIN,
* above M1, so M1's preset sits in a well on M1.
XNM1 m1_rail m1_gate m1 m1 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XNCTA ct vmid ct_mid ct_mid sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; cascode, so that neither device sees CT at VIN
XNCTB ct_mid preset_gate vout vout sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XNM3 m3 preset_gate vout vout sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XNCB cb run_b gnd gnd sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XNCBEN cb run_en_b gnd gnd sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; small, since its gate sits at EN, 1.89 V at ff, and CB couples into it

* READY output on VOUT, low while en is low
XPEN en_b en vout vout sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNEN en_b en gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPRD1 ready_stack en_b vout vout sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPRD2 ready below ready_stack vout sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNRD1 ready below gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNRD2 ready en_b gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends halver_startup
