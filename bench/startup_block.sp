* halver_startup block bench: precharge, READY, ramp switches, clamp and stress
.include ../netlist/halver_startup.spice

.param iload=1m
.param t_release=2u
.param t_disable=3u

* Supplies and pins
VVIN vin_source 0 {vdd}
RVIN vin_source vin_wire 1
LVIN vin_wire vin 0.5n
CVIN vin 0 200p ; core's VIN decoupling, estimate
VEN en_source 0 pulse(0 {vio} 100n 1n 1n {t_disable-100n} 1)
REN en_source en 1k

* Controller stand-in: done latches at VOUT = 1.3 V while en is high
BLATCH latch 0 V = (v(en) > 0.9) * (((v(vout) > 1.3) + (v(latch_held) > 0.5)) > 0.5)
RLATCH latch latch_held 1k
CLATCH latch_held 0 1p
BDONE done_source 0 V = v(vout) * v(latch_held)
RDONE done_source done 100

* Converter stand-in: holds VOUT at 1.3 V once done is high, until t_release
VHOLD hold_source 0 1.3
SHOLD hold_source vout hold_on 0 hold_switch
BHOLDON hold_on 0 V = v(latch_held) * (time < {t_release})
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* Power stage stand-in: 20 back-to-back events from 1.3 us once done is high
* S2 makes before S1 and S4 before S3, 0.3 ns apart; both switches of a phase break together.
* The first event runs without S1a, as when the M1 domain first fills, so the M1 clamp acts.
VP1 p1_clock 0 pulse(0 1 1.3u 0.1n 0.1n 4.7n 10n 20)
VP1L p1_late 0 pulse(0 1 1.3003u 0.1n 0.1n 4.4n 10n 20)
VP2 p2_clock 0 pulse(0 1 1.3053u 0.1n 0.1n 4.7n 10n 20)
VP2L p2_late 0 pulse(0 1 1.3056u 0.1n 0.1n 4.4n 10n 20)
BP1 p1 0 V = v(p1_clock) * v(latch_held)
BP1L p1l 0 V = v(p1_late) * v(latch_held)
BP2 p2 0 V = v(p2_clock) * v(latch_held)
BP2L p2l 0 V = v(p2_late) * v(latch_held)
BP1A p1a 0 V = v(p1l) * (time > 1.31u)
SS1A vin m1 p1a 0 power_switch
SS1B m1 ct p1l 0 power_switch
SS2 cb vout p1 0 power_switch
SS3A ct m3 p2l 0 power_switch
SS3B m3 vout p2l 0 power_switch
SS4 cb 0 p2 0 power_switch
.model power_switch sw vt=0.5 vh=0.1 ron=5 roff=1e12

* Power stage loads, estimates
CCT ct 0 5p
CCB cb 0 1p
CM1 m1 0 2p
CM3 m3 0 2p
CFLY ct cb 80p ; CF
CBAL1 ct m1 2p ; balance capacitor, division 0.5
CBAL3 ct m3 2p
CREADY ready 0 20f

* VOUT: kit capacitor, on-macro decoupling, load
COUT vout 0 1n
CDEC vout 0 1.5n
BLOAD vout 0 I = {iload} * tanh(max(v(vout), 0) / 0.05)

XDUT vin vout 0 en done done ct cb m1 m3 ready halver_startup

.control
set num_threads=1
define mx(p, q) (p + q + abs(p - q)) / 2
define mn(p, q) (p + q - abs(p - q)) / 2
define spread(p, q, r, u) vecmax(mx(mx(p, q), mx(r, u)) - mn(mn(p, q), mn(r, u)))

* The same run at 1 mA and at 3 mA of load
foreach load 1 3
if $load = 3
  alterparam iload=3m
  reset
end
save all i(VVIN) i(VEN) @m.xdut.xpout.msky130_fd_pr__pfet_01v8[id]
tran 0.1n 6u

* Precharge current through the output device
let ipre = abs(@m.xdut.xpout.msky130_fd_pr__pfet_01v8[id])
meas tran ipre_0v0 find ipre when v(vout)=0.02 rise=1
meas tran ipre_0v6 find ipre when v(vout)=0.6 rise=1
meas tran ipre_1v0 find ipre when v(vout)=1.0 rise=1
meas tran ipre_1v3 find ipre when v(vout)=1.29 rise=1
let precharge_ma_0v0 = ipre_0v0 * 1e3
let precharge_ma_0v6 = ipre_0v6 * 1e3
let precharge_ma_1v0 = ipre_1v0 * 1e3
let precharge_ma_1v3 = ipre_1v3 * 1e3

* Delays from en
meas tran t_en when v(en)=0.9 rise=1
meas tran t_on when ipre=1m rise=1
meas tran t_1v3 when v(vout)=1.3 rise=1
let precharge_delay_ns = (t_on - t_en) * 1e9
let vout_1v3_us = (t_1v3 - t_en) * 1e6

* READY thresholds
* READY counts as high above half of VOUT; the 50 mV offset keeps the crossing away from VOUT near 0.
let ready_margin = v(ready) - 0.5 * v(vout) - 0.05
meas tran t_ready_rise when ready_margin=0 rise=1
meas tran t_ready_fall when ready_margin=0 fall=last
meas tran vout_ready_rise find v(vout) at=t_ready_rise
meas tran vout_ready_fall find v(vout) at=t_ready_fall
meas tran ct_ready find v(ct) at=t_ready_rise
meas tran cb_ready find v(cb) at=t_ready_rise

* M1 after the first P2 edge of the burst, held up by the clamp
meas tran m1_first find v(m1) at=1.3098u
let s1a = v(vin) - v(m1)
meas tran s1a_worst max s1a from=1.3u to=1.5u

* Regulation: en high, done high, VOUT held at 1.3 V
meas tran vmid_reg avg v(xdut.vmid) from=1.7u to=1.95u
meas tran iq avg i(VVIN) from=1.7u to=1.95u
meas tran ien avg i(VEN) from=1.7u to=1.95u
let quiescent_ua = -iq * 1e6
let en_current_ua = -ien * 1e6

* Largest voltage across two terminals of any MOS
let stress_v = 0
set worst = none
let s = spread(v(xdut.clamp), v(xdut.clamp), v(m1), v(xdut.clamp))
if s > stress_v
  let stress_v = s
  set worst = xclamp
end
let s = spread(v(xdut.ref_low), v(xdut.pre), 0, 0)
if s > stress_v
  let stress_v = s
  set worst = xnr
end
let s = spread(v(xdut.ref_low), 0, 0, 0)
if s > stress_v
  let stress_v = s
  set worst = xnleak
end
let s = spread(v(xdut.ref_mid), v(xdut.bias_ref), v(xdut.ref_low), v(xdut.ref_low))
if s > stress_v
  let stress_v = s
  set worst = xnc2
end
let s = spread(v(xdut.pgate), v(xdut.bias_high), v(xdut.ref_mid), v(xdut.ref_mid))
if s > stress_v
  let stress_v = s
  set worst = xnc1
end
let s = spread(v(xdut.pgate), v(xdut.cascode), v(xdut.ref_top), v(xdut.ref_top))
if s > stress_v
  let stress_v = s
  set worst = xpr2
end
let s = spread(v(xdut.ref_top), v(xdut.pgate), v(vin), v(vin))
if s > stress_v
  let stress_v = s
  set worst = xpr1
end
let s = spread(v(xdut.pre_top), v(xdut.pgate), v(vin), v(vin))
if s > stress_v
  let stress_v = s
  set worst = xptop
end
let s = spread(v(xdut.pre_bottom), v(xdut.cascode), v(xdut.pre_top), v(xdut.pre_top))
if s > stress_v
  let stress_v = s
  set worst = xpcas
end
let s = spread(v(vout), v(xdut.bias_low), v(xdut.pre_bottom), v(xdut.pre_bottom))
if s > stress_v
  let stress_v = s
  set worst = xpout
end
let s = spread(v(xdut.pre), v(done), v(en), v(en))
if s > stress_v
  let stress_v = s
  set worst = xppre
end
let s = spread(v(xdut.pre), v(done), 0, 0)
if s > stress_v
  let stress_v = s
  set worst = xnpre
end
let s = spread(v(xdut.ready_ref), v(xdut.above), v(xdut.ready_hyst), 0)
if s > stress_v
  let stress_v = s
  set worst = xnhyst
end
let s = spread(v(xdut.sense), v(vout), v(xdut.tail), 0)
if s > stress_v
  let stress_v = s
  set worst = xnsa
end
let s = spread(v(xdut.sense_ref), v(xdut.ready_ref), v(xdut.tail), 0)
if s > stress_v
  let stress_v = s
  set worst = xnsb
end
let s = spread(v(xdut.sense_ref), v(xdut.sense_ref), v(en), v(en))
if s > stress_v
  let stress_v = s
  set worst = xpsb
end
let s = spread(v(xdut.sense), v(xdut.sense_ref), v(en), v(en))
if s > stress_v
  let stress_v = s
  set worst = xpsa
end
let s = spread(v(xdut.above), v(xdut.sense), v(en), v(en))
if s > stress_v
  let stress_v = s
  set worst = xpi1
end
let s = spread(v(xdut.above), v(xdut.sense), 0, 0)
if s > stress_v
  let stress_v = s
  set worst = xni1
end
let s = spread(v(xdut.below), v(xdut.above), v(en), v(en))
if s > stress_v
  let stress_v = s
  set worst = xpi2
end
let s = spread(v(xdut.below), v(xdut.above), 0, 0)
if s > stress_v
  let stress_v = s
  set worst = xni2
end
let s = spread(v(xdut.ramp_on), v(xdut.ramp_done), v(en), v(en))
if s > stress_v
  let stress_v = s
  set worst = xpl1
end
let s = spread(v(xdut.ramp_on), v(xdut.ramp_done), 0, 0)
if s > stress_v
  let stress_v = s
  set worst = xnl1
end
let s = spread(v(xdut.ramp_done), v(xdut.ramp_on), v(en), v(en))
if s > stress_v
  let stress_v = s
  set worst = xpl2
end
let s = spread(v(xdut.ramp_done), v(xdut.ramp_on), 0, 0)
if s > stress_v
  let stress_v = s
  set worst = xnl2
end
let s = spread(v(xdut.ramp_on), v(xdut.above), 0, 0)
if s > stress_v
  let stress_v = s
  set worst = xnset
end
let s = spread(v(xdut.ramp_gate), v(xdut.ramp_done), v(en), v(en))
if s > stress_v
  let stress_v = s
  set worst = xprg
end
let s = spread(v(ct), v(xdut.vmid), v(xdut.ct_mid), v(xdut.ct_mid))
if s > stress_v
  let stress_v = s
  set worst = xncta
end
let s = spread(v(xdut.ct_mid), v(xdut.ramp_gate), v(vout), v(vout))
if s > stress_v
  let stress_v = s
  set worst = xnctb
end
let s = spread(v(m3), v(xdut.ramp_gate), v(vout), v(vout))
if s > stress_v
  let stress_v = s
  set worst = xnm3
end
let s = spread(v(cb), v(xdut.ramp_on), 0, 0)
if s > stress_v
  let stress_v = s
  set worst = xncb
end
let s = spread(v(xdut.en_b), v(en), v(vout), v(vout))
if s > stress_v
  let stress_v = s
  set worst = xpen
end
let s = spread(v(xdut.en_b), v(en), 0, 0)
if s > stress_v
  let stress_v = s
  set worst = xnen
end
let s = spread(v(xdut.ready_stack), v(xdut.en_b), v(vout), v(vout))
if s > stress_v
  let stress_v = s
  set worst = xprd1
end
let s = spread(v(ready), v(xdut.below), v(xdut.ready_stack), v(vout))
if s > stress_v
  let stress_v = s
  set worst = xprd2
end
let s = spread(v(ready), v(xdut.below), 0, 0)
if s > stress_v
  let stress_v = s
  set worst = xnrd1
end
let s = spread(v(ready), v(xdut.en_b), 0, 0)
if s > stress_v
  let stress_v = s
  set worst = xnrd2
end

if $load = 1
  echo "precharge_ma_0v0 = $&precharge_ma_0v0"
  echo "precharge_ma_0v6 = $&precharge_ma_0v6"
  echo "precharge_ma_1v0 = $&precharge_ma_1v0"
  echo "precharge_ma_1v3 = $&precharge_ma_1v3"
  echo "precharge_delay_ns = $&precharge_delay_ns"
  echo "vout_1v3_us = $&vout_1v3_us"
  echo "v_ready_rise_v = $&vout_ready_rise"
  echo "v_ready_fall_v = $&vout_ready_fall"
  echo "ct_at_ready_v = $&ct_ready"
  echo "cb_at_ready_v = $&cb_ready"
  echo "m1_first_p2_v = $&m1_first"
  echo "s1a_max_v = $&s1a_worst"
  echo "vmid_v = $&vmid_reg"
  echo "quiescent_ua = $&quiescent_ua"
  echo "en_current_ua = $&en_current_ua"
  echo "stress_v = $&stress_v"
  echo "stress_device = $worst"
else
  echo "vout_1v3_3ma_us = $&vout_1v3_us"
  echo "precharge_3ma_ma_1v0 = $&precharge_ma_1v0"
  echo "stress_3ma_v = $&stress_v"
  echo "stress_3ma_device = $worst"
end
end
.endc
.end
