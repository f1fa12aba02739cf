* halver rejection of a 100 mV, 2 MHz tone on VIN at 3 mA
* Window: three whole periods of the tone from 0.5 us (post --periods 3)
.include ../netlist/halver.spice
.include harness.inc
VSUP vin_source 0 sin({vdd} 0.1 2meg)
RSUP vin_source vin_series 1
LSUP vin_series vin 0.5n
VEN en_source 0 {vio}
REN en_source en 1k
ILOAD load 0 3m
.include steady.inc
.tran 100p 2u
.control
set num_threads=1
run
write bench.raw
.endc
.end
