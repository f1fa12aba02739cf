* halver held disabled for 20 us from power-up, EN low, 1.3 kOhm on VOUT
.include ../netlist/halver.spice
.include supply.inc

* Pins, as bench/harness.inc, with the clock pin held low, since nothing runs while EN is low
VCLK clk_source 0 0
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

VEN en_source 0 0
REN en_source en 1k
RLOAD load 0 1.3k

* From 15 us a test current of 100 nA into each preset node gives the preset's resistance.
ITESTM1 0 xdut.m1 pwl(0 0 15u 0 15.01u 100n)
ITESTCT 0 xdut.ct pwl(0 0 15u 0 15.01u 100n)
ITESTM3 0 xdut.m3 pwl(0 0 15u 0 15.01u 100n)
ITESTCB 0 xdut.cb pwl(0 0 15u 0 15.01u 100n)

* Nothing switches, so the step may grow to 20 ns.
.tran 100p 20u 0 20n

.control
set num_threads=1
save all @m.xdut.xstartup.xnm1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xstartup.xncta.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xstartup.xnm3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xstartup.xncb.msky130_fd_pr__nfet_01v8[id]
run
write bench.raw

* S1a and S1b, worst terminal pair, before the test current
define mx(p, q) (p + q + abs(p - q)) / 2
define mn(p, q) (p + q - abs(p - q)) / 2
define spread(p, q, r, u) mx(mx(p, q), mx(r, u)) - mn(mn(p, q), mn(r, u))
let s1a = spread(v(vin), v(xdut.xcore.g1a), v(xdut.m1), v(xdut.m1))
let s1b = spread(v(xdut.m1), v(xdut.xcore.g1b), v(xdut.ct), v(xdut.ct))
meas tran s1a_worst max s1a from=1u to=15u
meas tran s1b_worst max s1b from=1u to=15u
echo "s1a_low_v = $&s1a_worst"
echo "s1b_low_v = $&s1b_worst"

* Presets against the leakage they carry
let m1_error = v(xdut.m1) - (v(vin) + v(vout)) / 2
let ct_error = v(xdut.ct) - v(vout)
let m3_error = v(xdut.m3) - v(vout)
let cb_error = v(xdut.cb)
meas tran m1_at find m1_error at=14.9u
meas tran ct_at find ct_error at=14.9u
meas tran m3_at find m3_error at=14.9u
meas tran cb_at find cb_error at=14.9u
meas tran m1_test find m1_error at=19.9u
meas tran ct_test find ct_error at=19.9u
meas tran m3_test find m3_error at=19.9u
meas tran cb_test find cb_error at=19.9u
meas tran leak_m1 find @m.xdut.xstartup.xnm1.msky130_fd_pr__nfet_01v8[id] at=14.9u
meas tran leak_ct find @m.xdut.xstartup.xncta.msky130_fd_pr__nfet_01v8[id] at=14.9u
meas tran leak_m3 find @m.xdut.xstartup.xnm3.msky130_fd_pr__nfet_01v8[id] at=14.9u
meas tran leak_cb find @m.xdut.xstartup.xncb.msky130_fd_pr__nfet_01v8[id] at=14.9u
foreach node m1 ct m3 cb
  let offset = {$node}_at * 1e3
  let resistance = abs({$node}_test - {$node}_at) / 100n
  let leak = abs(leak_{$node})
  let leak_na = leak * 1e9
  let resistance_kohm = resistance / 1e3
  let stiffness = 0.05 / resistance / mx(leak, 1e-15)
  echo "{$node}_offset_mv = $&offset"
  echo "{$node}_leak_na = $&leak_na"
  echo "{$node}_preset_kohm = $&resistance_kohm"
  echo "{$node}_stiffness = $&stiffness"
end
.endc
.end
