* halver start-up from enable at 1 mA
.include ../netlist/halver.spice
.include harness.inc
.include supply.inc
VEN en_source 0 pwl(0 0 200n 0 201n {vio})
REN en_source en 1k
RLOAD load 0 1.3k ; 1 mA at 1.3 V, and no pull below ground before the converter runs
.tran 100p 2.5u
.control
set num_threads=1
run
write bench.raw
.endc
.end
