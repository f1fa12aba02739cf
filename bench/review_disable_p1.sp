* halver disable with EN falling inside P1 of an event, 3 mA load, until VOUT is empty
.include ../netlist/halver.spice
.include harness.inc
.include supply.inc

* Load of 3 mA that turns resistive below 0.1 V, so it never pulls VOUT under ground
BLOAD load 0 I = 3m * min(1, max(v(load), 0) / 0.1)

* EN falls about 1.5 ns after S1's command rises, in the first event that starts
* after 50 ns. The bench latches find the event at every corner, where a fixed time
* would not.
BARMED armed 0 V = ((time > 50n) * (v(xdut.s1on) < 0.3) + (v(armed_held) > 0.5)) > 0.5
RARMED armed armed_held 1k
CARMED armed_held 0 0.1p
BSEEN seen 0 V = ((v(armed_held) > 0.5) * (v(xdut.s1on) > 0.65) + (v(seen_held) > 0.5)) > 0.5
RSEEN seen seen_held 1k
CSEEN seen_held 0 1p
.ic v(armed)=0 v(armed_held)=0 v(seen)=0 v(seen_held)=0
BEN en_source 0 V = {vio} * 0.5 * (1 - tanh(40 * (v(seen_held) - 0.75)))
REN en_source en 1k

.include steady.inc
.tran 100p 3u

.control
set num_threads=1

* EN edge, then stop once VOUT is empty
stop when v(en) < 0.5
run
delete all
stop when v(vout) < 0.05
resume
delete all
let empty_time = time[length(time) - 1]
let stop_time = empty_time + 100n
stop when time > $&stop_time
resume
delete all
write bench.raw

* where EN landed
meas tran en_fall when v(en)=0.9 fall=1
meas tran phase_start when v(xdut.s1on)=0.65 rise=1 td=50n
meas tran phase_end when v(xdut.s1on)=0.65 fall=1 td=$&phase_start
let en_into_phase = (en_fall - phase_start) * 1e9
let phase_length = (phase_end - phase_start) * 1e9
echo "en_into_phase_ns = $&en_into_phase"
echo "phase_ns = $&phase_length"
echo "empty_us = $&empty_time"
.endc
.end
