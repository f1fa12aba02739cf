* halver first events of a start-up from empty into 1.3 kOhm (1 mA at 1.3 V)
.include ../netlist/halver.spice
.include harness.inc
.include supply.inc

VEN en_source 0 pwl(0 0 50n 0 50.1n {vio})
REN en_source en 1k
RLOAD load 0 1.3k

.tran 100p 3u

.control
set num_threads=1

* precharge until READY, then stop at the start of the eleventh event
stop when v(xdut.ready) > 0.6
run
delete all
let started = 0
while started < 11
  stop when v(xdut.s1on) > 0.65
  resume
  delete all
  let started = started + 1
  if started < 11
    stop when v(xdut.s1on) < 0.3
    resume
    delete all
  end
end
let last_time = time[length(time) - 1]
let stop_time = last_time + 1n
stop when time > $&stop_time
resume
delete all
write bench.raw

* S1a in each of the first ten events, worst terminal pair (its body is on M1)
let drain_source = abs(v(vin) - v(xdut.m1))
let drain_gate = abs(v(vin) - v(xdut.xcore.g1a))
let gate_source = abs(v(xdut.xcore.g1a) - v(xdut.m1))
let pair_worst = (drain_source + drain_gate + abs(drain_source - drain_gate)) / 2
let s1a_across = (pair_worst + gate_source + abs(pair_worst - gate_source)) / 2
meas tran ready_time when v(xdut.ready)=0.6 rise=1
meas tran vout_ready find v(vout) at=ready_time
let event = 1
let s1a_worst = 0
while event <= 10
  let following = event + 1
  meas tran event_start when v(xdut.s1on)=0.65 rise=$&event td=$&ready_time
  meas tran event_end when v(xdut.s1on)=0.65 rise=$&following td=$&ready_time
  meas tran event_peak max s1a_across from=$&event_start to=$&event_end
  meas tran event_vout find v(vout) at=$&event_start
  echo "s1a_event{$&event}_v = $&event_peak"
  echo "vout_event{$&event}_v = $&event_vout"
  let s1a_worst = (s1a_worst + event_peak + abs(s1a_worst - event_peak)) / 2
  let event = event + 1
end
echo "s1a_first_events_v = $&s1a_worst"
echo "ready_us = $&ready_time"

* VB of each domain at the first command of its switch after READY
let vb_m1 = v(xdut.xcore.m1h) - v(xdut.m1)
let vb_ct = v(xdut.xcore.cth) - v(xdut.ct)
let vb_cb = v(xdut.xcore.cbh) - v(xdut.cb)
let vb_m3 = v(xdut.xcore.m3h) - v(xdut.m3)
let vb_vouth = v(xdut.xcore.vouth) - v(vout)
meas tran first_p1 when v(xdut.s1on)=0.65 rise=1 td=$&ready_time
meas tran first_p2 when v(xdut.s3on)=0.65 rise=1 td=$&ready_time
meas tran vb_m1_first find vb_m1 at=$&first_p1
meas tran vb_ct_first find vb_ct at=$&first_p1
meas tran vb_cb_first find vb_cb at=$&first_p1
meas tran vb_m3_first find vb_m3 at=$&first_p2
meas tran vb_vouth_first find vb_vouth at=$&first_p2
meas tran vout_first find v(vout) at=$&first_p1
let first_event_us = first_p1 * 1e6
echo "first_event_us = $&first_event_us"
echo "vout_first_event_v = $&vout_first"
echo "vb_m1_first_v = $&vb_m1_first"
echo "vb_ct_first_v = $&vb_ct_first"
echo "vb_cb_first_v = $&vb_cb_first"
echo "vb_m3_first_v = $&vb_m3_first"
echo "vb_vouth_first_v = $&vb_vouth_first"
.endc
.end
