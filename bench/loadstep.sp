* halver load step from 0.2 to 3 mA in 10 ns
.include ../netlist/halver.spice
.include harness.inc
.include supply.inc
VEN en_source 0 {vio}
REN en_source en 1k
ILOAD load 0 pwl(0 0.2m 1.6u 0.2m 1.61u 3m)
.include steady.inc
.tran 100p 2.1u
.control
set num_threads=1
run
write bench.raw
.endc
.end
