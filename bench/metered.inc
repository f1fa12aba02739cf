* halver with metered block rails, written by halver/metered.py from netlist/halver.spice; do not edit
.subckt halver vin vout gnd clk en vref trim3 trim2 trim1 trim0

* Power stage, drivers, shifters and pump
XCORE vin_core vout_core gnd ct cb m1 m3 clk ready run s1on s2on s3on s4on halver_core
VMETER_CORE_VIN vin vin_core 0
VMETER_CORE_VOUT vout vout_core 0

* Ladder, keepers, presets, precharge and READY
XSTARTUP vin_startup vout_startup gnd en done run ct cb m1 m3 ready halver_startup
VMETER_STARTUP_VIN vin vin_startup 0
VMETER_STARTUP_VOUT vout vout_startup 0

* Control path, supplied from VOUT
XDIV vout_div gnd trim3 trim2 trim1 trim0 vfb halver_divider
VMETER_DIV_VOUT vout vout_div 0
XCMP vout_cmp gnd vfb vref strobe low halver_comparator
VMETER_CMP_VOUT vout vout_cmp 0
XPHASE vout_phase gnd clk fire s1on s2on s3on s4on strobe halver_phasegen
VMETER_PHASE_VOUT vout vout_phase 0
XCTRL vout_ctrl gnd clk en ready low fire done run halver_ctrl
VMETER_CTRL_VOUT vout vout_ctrl 0

* Reference filter
* With the pin's 1 kOhm source this is a 10 ns pole; it mainly takes the comparator's kickback.
XCREF vref gnd sky130_fd_pr__cap_mim_m3_1 w=71 l=71 ; 10 pF
Cref_wire vref gnd 20f ; pin to comparator routing, estimate

.ends halver
