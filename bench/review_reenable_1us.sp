* halver re-enable after 1 us with EN low, 3 mA load
.include ../netlist/halver.spice
.include supply.inc

* Pins, as bench/harness.inc
VCLK clk_source 0 pulse(0 {vio} 2n 100p 100p 4.9n 10n)
RCLK clk_source clk 50
VREFP vref_source 0 {vref}
RREF vref_source vref 1k
VTRIM3 trim3_source 0 {vio}
RTRIM3 trim3_source trim3 1k
RTRIM2 trim2 0 1k
RTRIM1 trim1 0 1k
RTRIM0 trim0 0 1k
XDUT vin vout 0 clk en vref trim3 trim2 trim1 trim0 halver
XCLOAD vout 0 sky130_fd_pr__cap_mim_m3_1 w=707 l=707
VLOAD vout load 0

* Load of 3 mA that turns resistive below 0.1 V, so it never pulls VOUT under ground
BLOAD load 0 I = 3m * min(1, max(v(load), 0) / 0.1)

VEN en_source 0 pwl(0 {vio} 60n {vio} 60.1n 0 1060n 0 1060.1n {vio})
REN en_source en 1k

.include steady.inc
.tran 100p 6060n

.control
set num_threads=1

* stop 300 ns after the loop hands over again
stop when time > 1070n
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

meas tran vout_at_enable find v(vout) at=1060n
meas tran vout_lowest min v(vout) from=1060n
meas tran vout_end avg v(vout) from=$&done_time
let recovery = (done_time - 1060n) * 1e6
echo "vout_enable_v = $&vout_at_enable"
echo "vout_min_v = $&vout_lowest"
echo "vout_final_v = $&vout_end"
echo "done_after_enable_us = $&recovery"
.endc
.end
