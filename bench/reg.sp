* halver regulation at 1 mA, trim code 8
* Window: three whole event periods from 0.2 us; the run ends in the fourth event start after 0.2 us
* (bench/counter.inc), or at 1.2 us with too few events, which fails the post (--periods 3)
.include ../netlist/halver.spice
.include harness.inc
.include supply.inc
VEN en_source 0 {vio}
REN en_source en 1k
ILOAD load 0 1m
.include steady.inc
.param count_from=0.2u
.include counter.inc
.tran 100p 1.2u
.control
set num_threads=1
stop when v(events) > 3.9
run
write bench.raw
.endc
.end
