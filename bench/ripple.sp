* halver output ripple at 3 mA
* Window: peak to peak from 0.5 us to the end
.include ../netlist/halver.spice
.include harness.inc
.include supply.inc
VEN en_source 0 {vio}
REN en_source en 1k
ILOAD load 0 3m
.include steady.inc
.tran 100p 1.2u
.control
set num_threads=1
run
write bench.raw
.endc
.end
