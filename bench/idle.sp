* halver input current with no load
* Window: three whole event periods (2.1 us each at tt) from the first event start; the run ends in the
* fourth event start (bench/counter.inc), or at 10 us with too few events, which fails the post
.include ../netlist/halver.spice
.include harness.inc
.include supply.inc
VEN en_source 0 {vio}
REN en_source en 1k
ILOAD load 0 0
.include steady.inc
.param count_from=0
.include counter.inc
.tran 100p 10u
.control
set num_threads=1
stop when v(events) > 3.9
run
write bench.raw
.endc
.end
