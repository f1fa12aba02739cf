* halver efficiency at 2 mA
.include metered.inc
.include harness.inc
.include supply.inc
VEN en_source 0 {vio}
REN en_source en 1k
ILOAD load 0 2m
.include steady.inc
.tran 100p 1.4u
.control
set num_threads=1
run
write bench.raw
.endc
.end
