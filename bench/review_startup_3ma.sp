* halver start-up from enable into 433 Ohm (3 mA at 1.3 V)
.include ../netlist/halver.spice
.include harness.inc
.include supply.inc

VEN en_source 0 pwl(0 0 50n 0 50.1n {vio})
REN en_source en 1k
RLOAD load 0 433

* The run stops 300 ns after DONE, so the last 200 ns give the final value.
.tran 100p 5u

.control
set num_threads=1

* precharge until READY, then the loop until DONE
stop when v(xdut.ready) > 0.6
run
delete all
stop when v(xdut.done) > 0.65
resume
delete all
let done_time = time[length(time) - 1]
let hold_end = done_time + 300n
stop when time > $&hold_end
resume
delete all
echo "done_us = $&done_time"
write bench.raw

* S1a in each of the first ten events, worst terminal pair (its body is on M1)
let drain_source = abs(v(vin) - v(xdut.m1))
let drain_gate = abs(v(vin) - v(xdut.xcore.g1a))
let gate_source = abs(v(xdut.xcore.g1a) - v(xdut.m1))
let pair_worst = (drain_source + drain_gate + abs(drain_source - drain_gate)) / 2
let s1a_across = (pair_worst + gate_source + abs(pair_worst - gate_source)) / 2
meas tran ready_time when v(xdut.ready)=0.6 rise=1
let event = 1
let s1a_worst = 0
while event <= 10
  let following = event + 1
  meas tran event_start when v(xdut.s1on)=0.65 rise=$&event td=$&ready_time
  meas tran event_end when v(xdut.s1on)=0.65 rise=$&following td=$&ready_time
  meas tran event_peak max s1a_across from=$&event_start to=$&event_end
  echo "s1a_event{$&event}_v = $&event_peak"
  let s1a_worst = (s1a_worst + event_peak + abs(s1a_worst - event_peak)) / 2
  let event = event + 1
end
echo "s1a_first_events_v = $&s1a_worst"

* READY at a fixed 0.6 V, since both READY and VOUT start near 0
meas tran vout_lowest min v(vout) from=$&ready_time
echo "ready_us = $&ready_time"
echo "vout_lowest_after_ready_v = $&vout_lowest"
.endc
.end
