* halver warm-up at typical for the steady state of the benches (run by make steady)
.include ../netlist/halver.spice
.include harness.inc
.include supply.inc
VEN en_source 0 {vio}
REN en_source en 1k
ILOAD load 0 1m
* Plates, midpoints, domain rails and shifter latches between events, from the core's ladder
* bench at typical; every other node starts from the operating point. The domain rails and
* latches stay set by hand until the core's fill paths are in the committed netlist, since
* without them an empty M1 or CT domain never reaches its VB.
.ic v(vout)=1.3 v(xdut.ct)=1.33 v(xdut.cb)=0 v(xdut.m1)=2.23 v(xdut.m3)=1.32
.ic v(xdut.xcore.vouth)=2.52 v(xdut.xcore.cbh)=1.32 v(xdut.xcore.m3h)=2.49
.ic v(xdut.xcore.cth)=2.46 v(xdut.xcore.m1h)=3.26 v(xdut.xstartup.vmid)=2.3
.ic v(xdut.xcore.pump_clock_a)=1.3 v(xdut.xcore.pump_clock_b)=2.6
.ic v(xdut.xcore.pump_event_a)=1.3 v(xdut.xcore.pump_event_b)=2.6
.ic v(xdut.xcore.pump_event_q)=0 v(xdut.xcore.pump_event_qb)=1.3
.ic v(xdut.xcore.pump_seen)=1.3 v(xdut.xcore.pump_seenb)=0
.ic v(xdut.xcore.xs4_shift.p)=0 v(xdut.xcore.xs4_shift.n)=1.3
.ic v(xdut.xcore.xs2_shift.p)=0 v(xdut.xcore.xs2_shift.n)=1.32
.ic v(xdut.xcore.xrefresh_cb_shift.p)=0 v(xdut.xcore.xrefresh_cb_shift.n)=1.32
.ic v(xdut.xcore.xs3b_shift.p)=1.3 v(xdut.xcore.xs3b_shift.n)=2.52
.ic v(xdut.xcore.xpump_event_shift.p)=1.3 v(xdut.xcore.xpump_event_shift.n)=2.52
.ic v(xdut.xcore.xs3a_shift.p)=1.32 v(xdut.xcore.xs3a_shift.n)=2.49
.ic v(xdut.xcore.xs1b_shift.p)=1.33 v(xdut.xcore.xs1b_shift.n)=2.46
.ic v(xdut.xcore.xrefresh_ct_shift.p)=1.33 v(xdut.xcore.xrefresh_ct_shift.n)=2.46
.ic v(xdut.xcore.xs1a_shift.p)=2.23 v(xdut.xcore.xs1a_shift.n)=3.26
.tran 100p 1.6u
.control
set num_threads=1
run
write warmup.raw
.endc
.end
