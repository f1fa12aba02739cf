* halver: top level of the 2:1 switched-capacitor converter
.subckt halver vin vout gnd clk en vref trim3 trim2 trim1 trim0

* Power stage, drivers, shifters and pump
XCORE vin vout gnd ct cb m1 m3 clk ready run s1on s2on s3on s4on halver_core

* Ladder, keepers, presets, precharge and READY
XSTARTUP vin vout gnd en done run ct cb m1 m3 ready halver_startup

* Control path, supplied from VOUT
XDIV vout gnd trim3 trim2 trim1 trim0 vfb halver_divider
XCMP vout gnd vfb vref strobe low halver_comparator
XPHASE vout gnd clk fire s1on s2on s3on s4on strobe halver_phasegen
XCTRL vout gnd clk en ready low fire done run halver_ctrl

* Reference filter
* With the pin's 1 kOhm source this is a 10 ns pole; it mainly takes the comparator's kickback.
XCREF vref gnd sky130_fd_pr__cap_mim_m3_1 w=71 l=71 ; 10 pF
Cref_wire vref gnd 20f ; pin to comparator routing, estimate

.ends halver
