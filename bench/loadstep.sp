* halver load step from 0.2 to 3 mA in 10 ns
* Window: the pre-step valley over 0.6 to 1.3 us, the step at 1.3 us, the lowest VOUT in the 0.5 us after it
.include ../netlist/halver.spice
.include harness.inc
.include supply.inc
VEN en_source 0 {vio}
REN en_source en 1k
ILOAD load 0 pwl(0 0.2m 1.3u 0.2m 1.31u 3m)
.include steady.inc
.tran 100p 1.8u
.control
set num_threads=1
run
write bench.raw
.endc
.end
