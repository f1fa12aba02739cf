* halver warm-up at typical for the steady state of the benches (run by make steady)
.include ../netlist/halver.spice
.include harness.inc
.include supply.inc
VEN en_source 0 {vio}
REN en_source en 1k
ILOAD load 0 1m
* Plates, midpoints and domain rails between events, by hand from the architecture's node table;
* every other node starts from the operating point and settles in the first microsecond
.nodeset v(vout)=1.3 v(xdut.ct)=1.3 v(xdut.cb)=0 v(xdut.m1)=2.3 v(xdut.m3)=1.3
.nodeset v(xdut.xcore.vouth)=2.6 v(xdut.xcore.cbh)=1.3 v(xdut.xcore.m3h)=2.6
.nodeset v(xdut.xcore.cth)=2.6 v(xdut.xcore.m1h)=3.6 v(xdut.done)=1.3 v(xdut.ready)=1.3
.ic v(vout)=1.3
.tran 100p 1.6u
.control
set num_threads=1
run
write warmup.raw
.endc
.end
