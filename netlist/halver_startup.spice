* halver_startup: stack bias, presets, M1 clamp, precharge and READY
.subckt halver_startup vin vout gnd en done ct cb m1 m3 ready

* VMID ladder
* Compensated by equal MIMs, so VMID follows (VIN + VOUT)/2 at once while the
* precharge lifts VOUT; the resistors only set its DC level.
XRM1 vin vmid gnd sky130_fd_pr__res_high_po_0p35 l=500 ; 0.5 MOhm, 2.3 uA through the pair in regulation
XRM2 vmid vout gnd sky130_fd_pr__res_high_po_0p35 l=500
XCM1 vin vmid sky130_fd_pr__cap_mim_m3_1 w=50 l=50 ; 5 pF, bottom plate on vin
XCM2 vout vmid sky130_fd_pr__cap_mim_m3_1 w=50 l=50 ; 5 pF, bottom plate on vout

* Keepers
XRK1 m1 vmid gnd sky130_fd_pr__res_high_po_0p35 l=2000 ; 2 MOhm, its P1 current shifts VMID by under 40 mV
XRK3 m3 vout gnd sky130_fd_pr__res_high_po_0p35 l=1000 ; 1 MOhm

* Presets
XRPT ct vout gnd sky130_fd_pr__res_high_po_0p35 l=1000 ; 1 MOhm, 85 us with CF, slow against VMID
XRPB cb gnd gnd sky130_fd_pr__res_high_po_0p35 l=1000

* M1 clamp and its reservoir
XRCL vmid clamp gnd sky130_fd_pr__res_high_po_0p35 l=200
XCC1 vin clamp sky130_fd_pr__cap_mim_m3_1 w=63 l=63 ; 8 pF, bottom plate on vin
XCC2 vout clamp sky130_fd_pr__cap_mim_m3_1 w=63 l=63 ; 8 pF, 2 pC costs 0.12 V
XCLAMP clamp clamp m1 m1 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Bias divider from VIN to ground, taps at 0.7, 0.5 and 0.1 of VIN
XRD1 vin bias_high gnd sky130_fd_pr__res_high_po_0p35 l=900
XRD2 bias_high bias_mid gnd sky130_fd_pr__res_high_po_0p35 l=600
XRD3 bias_mid bias_low gnd sky130_fd_pr__res_high_po_0p35 l=1200
XRD4 bias_low gnd gnd sky130_fd_pr__res_high_po_0p35 l=300
XCD1 vin bias_high sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5 ; 1.4 pF
XCD2 gnd bias_high sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3 ; 0.6 pF
XCD3 vin bias_mid sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 ; 1 pF
XCD4 gnd bias_mid sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCD5 vin bias_low sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pF
XCD6 gnd bias_low sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 1.8 pF

* Precharge reference
XNR ref_low pre gnd gnd sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 ad=0.36 as=0.36 pd=3.08 ps=3.08 ; 240 uA at VGS = vio
XNC2 ref_mid bias_mid ref_low ref_low sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNC1 pgate bias_high ref_mid ref_mid sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPR2 pgate bias_mid ref_top ref_top sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPR1 ref_top pgate vin vin sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRPU vin pgate gnd sky130_fd_pr__res_high_po_0p35 l=1000

* Precharge stack, 20 times the reference
XPTOP pre_top pgate vin vin sky130_fd_pr__pfet_01v8 w=200 l=0.25 ad=58 as=58 pd=400.58 ps=400.58
XPCAS pre_bottom bias_mid pre_top pre_top sky130_fd_pr__pfet_01v8 w=400 l=0.15 ad=116 as=116 pd=800.58 ps=800.58
XPOUT vout bias_low pre_bottom pre_bottom sky130_fd_pr__pfet_01v8 w=300 l=0.15 ad=87 as=87 pd=600.58 ps=600.58

* Precharge enable, en and not done
XPPRE pre done en en sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNPRE pre done gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* READY reference from en, 0.602 en rising and 0.575 en falling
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
XNI2 below above gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Ramp switches, on while en is high and READY low
* CT and M3 follow VOUT and CB stays at ground, so CF charges to VOUT before the first event.
XPRG ramp_gate above en en sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRRG ramp_gate vout gnd sky130_fd_pr__res_high_po_0p35 l=500
XNCTA ct vmid ct_mid ct_mid sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XNCTB ct_mid ramp_gate vout vout sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XNM3 m3 ramp_gate vout vout sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNCB cb below gnd gnd sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* READY output on VOUT, low while en is low
XPEN en_b en vout vout sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNEN en_b en gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPRD1 ready_stack en_b vout vout sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPRD2 ready below ready_stack vout sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNRD1 ready below gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNRD2 ready en_b gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends halver_startup
