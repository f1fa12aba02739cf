* halver re-enable while the bootstraps still hold their charge, 3 mA load
.include ../netlist/halver.spice
.include harness.inc
.include supply.inc

* Load of 3 mA that turns resistive below 0.1 V, so it never pulls VOUT under ground
BLOAD load 0 I = 3m * min(1, max(v(load), 0) / 0.1)

* EN low for 200 ns, long enough for the controller to reset and the presets to engage
VEN en_source 0 pwl(0 {vio} 60n {vio} 60.1n 0 260n 0 260.1n {vio})
REN en_source en 1k

.include steady.inc
.tran 100p 3u

.control
set num_threads=1

* stop 300 ns after the loop hands over again
stop when time > 270n
run
delete all
stop when v(xdut.done) > 0.65
resume
delete all
let done_time = time[length(time) - 1]
let stop_time = done_time + 300n
stop when time > $&stop_time
resume
delete all
write bench.raw

meas tran vout_at_enable find v(vout) at=260n
meas tran vout_lowest min v(vout) from=260n
meas tran ready_again when v(xdut.ready)=0.6 rise=1 td=260n
meas tran first_event when v(xdut.s1on)=0.65 rise=1 td=260n
meas tran vout_end avg v(vout) from=$&done_time
let recovery = (done_time - 260n) * 1e9
echo "vout_enable_v = $&vout_at_enable"
echo "vout_min_v = $&vout_lowest"
echo "vout_final_v = $&vout_end"
echo "done_after_enable_ns = $&recovery"
.endc
.end
