* halver_startup block bench: precharge, READY, presets, their release by RUN and stress
.include ../netlist/halver_startup.spice

.param iload=1m
.param t_run=1.29u
.param t_disable=3u

* Supplies and pins
VVIN vin_source 0 {vdd}
RVIN vin_source vin_wire 1
LVIN vin_wire vin 0.5n
CVIN vin 0 200p ; core's VIN decoupling, estimate
VEN en_source 0 pwl(0 0 100n 0 101n {vio} {t_disable} {vio} {t_disable+1n} 0)
REN en_source en 1k

* Controller stand-in: done latches at VOUT = 1.3 V while en is high
* RUN rises 10 ns before the first event, or with done if VOUT is late, and falls with en.
BLATCH latch 0 V = (v(en) > 0.9) * (((v(vout) > 1.3) + (v(latch_held) > 0.5)) > 0.5)
RLATCH latch latch_held 1k
CLATCH latch_held 0 1p
BDONE done_source 0 V = v(vout) * v(latch_held)
RDONE done_source done 100
BRUN run_source 0 V = v(vout) * v(latch_held) * (time > {t_run})
RRUN run_source run 1k

* Converter stand-in: holds VOUT at 1.3 V from done until en falls
VHOLD hold_source 0 1.3
SHOLD hold_source vout hold_on 0 hold_switch
BHOLDON hold_on 0 V = v(latch_held)
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* Power stage stand-in: 20 back-to-back events from 1.3 us once done is high
* S2 makes before S1 and S4 before S3, 0.3 ns apart; both switches of a phase break together.
* The first event runs without S1a, as a domain that lost its charge would, so the M1 clamp acts.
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
CRUN run 0 20f

* VOUT: kit capacitor, on-macro decoupling, load
COUT vout 0 1n
CDEC vout 0 1.5n
BLOAD vout 0 I = {iload} * tanh(max(v(vout), 0) / 0.05)

XDUT vin vout 0 en done run ct cb m1 m3 ready halver_startup

* Hold state at the 3.7 V crest of a supply tone, EN and RUN low, VOUT forced
* A second copy of the block takes a test current into each preset node for the resistance
* of its preset.
.param vout_hold=0 itest=0
VHVIN hold_vin 0 {vdd + 0.1}
VHVOUT hold_vout 0 {vout_hold}
XHOLD hold_vin hold_vout 0 0 0 0 hold_ct hold_cb hold_m1 hold_m3 hold_ready halver_startup
CHOLDCT hold_ct hold_cb 80p
ITESTM1 0 hold_m1 {itest}
ITESTCT 0 hold_ct {itest}
ITESTM3 0 hold_m3 {itest}
ITESTCB 0 hold_cb {itest}

.control
set num_threads=1
define mx(p, q) (p + q + abs(p - q)) / 2
define mn(p, q) (p + q - abs(p - q)) / 2
define spread(p, q, r, u) vecmax(mx(mx(p, q), mx(r, u)) - mn(mn(p, q), mn(r, u)))

* Hold state, VOUT empty and VOUT at 1.3 V
* Each preset's current at 50 mV of error, against the core's leakage in the EN-low review run.
foreach held 0 1.3
  alterparam vout_hold=$held
  alterparam itest=0
  reset
  op
  let target_m1 = (v(hold_vin) + v(hold_vout)) / 2
  let s1a_rest = v(hold_vin) - v(hold_m1)
  let s1b_rest = v(hold_m1) - v(hold_ct)
  let offset_m1 = (v(hold_m1) - target_m1) * 1e3
  let offset_ct = (v(hold_ct) - v(hold_vout)) * 1e3
  let offset_m3 = (v(hold_m3) - v(hold_vout)) * 1e3
  let offset_cb = v(hold_cb) * 1e3
  let m1_free = v(hold_m1)
  let ct_free = v(hold_ct)
  let m3_free = v(hold_m3)
  let cb_free = v(hold_cb)
  set m1_free = $&m1_free
  set ct_free = $&ct_free
  set m3_free = $&m3_free
  set cb_free = $&cb_free
  if $held = 0
    set tag = empty
  else
    set tag = full
  end
  echo "hold_{$tag}_m1_offset_mv = $&offset_m1"
  echo "hold_{$tag}_ct_offset_mv = $&offset_ct"
  echo "hold_{$tag}_m3_offset_mv = $&offset_m3"
  echo "hold_{$tag}_cb_offset_mv = $&offset_cb"
  echo "hold_{$tag}_s1a_v = $&s1a_rest"
  echo "hold_{$tag}_s1b_v = $&s1b_rest"
  let hold_stress = 0
  set hold_worst = none
  let s = spread(v(xhold.clamp), v(xhold.clamp), v(hold_m1), v(xhold.clamp))
  if s > hold_stress
    let hold_stress = s
    set hold_worst = xclamp
  end
  let s = spread(v(xhold.ref_low), v(xhold.pre), 0, 0)
  if s > hold_stress
    let hold_stress = s
    set hold_worst = xnr
  end
  let s = spread(v(xhold.ref_low), 0, 0, 0)
  if s > hold_stress
    let hold_stress = s
    set hold_worst = xnleak
  end
  let s = spread(v(xhold.ref_mid), v(xhold.bias_ref), v(xhold.ref_low), v(xhold.ref_low))
  if s > hold_stress
    let hold_stress = s
    set hold_worst = xnc2
  end
  let s = spread(v(xhold.pgate), v(xhold.bias_high), v(xhold.ref_mid), v(xhold.ref_mid))
  if s > hold_stress
    let hold_stress = s
    set hold_worst = xnc1
  end
  let s = spread(v(xhold.pgate), v(xhold.cascode), v(xhold.ref_top), v(xhold.ref_top))
  if s > hold_stress
    let hold_stress = s
    set hold_worst = xpr2
  end
  let s = spread(v(xhold.ref_top), v(xhold.pgate), v(hold_vin), v(hold_vin))
  if s > hold_stress
    let hold_stress = s
    set hold_worst = xpr1
  end
  let s = spread(v(xhold.pre_top), v(xhold.pgate), v(hold_vin), v(hold_vin))
  if s > hold_stress
    let hold_stress = s
    set hold_worst = xptop
  end
  let s = spread(v(xhold.pre_bottom), v(xhold.cascode), v(xhold.pre_top), v(xhold.pre_top))
  if s > hold_stress
    let hold_stress = s
    set hold_worst = xpcas
  end
  let s = spread(v(hold_vout), v(xhold.bias_low), v(xhold.pre_bottom), v(xhold.pre_bottom))
  if s > hold_stress
    let hold_stress = s
    set hold_worst = xpout
  end
  let s = spread(v(xhold.pre), 0, 0, 0)
  if s > hold_stress
    let hold_stress = s
    set hold_worst = xppre
  end
  let s = spread(v(xhold.pre), 0, 0, 0)
  if s > hold_stress
    let hold_stress = s
    set hold_worst = xnpre
  end
  let s = spread(v(xhold.ready_ref), v(xhold.above), v(xhold.ready_hyst), 0)
  if s > hold_stress
    let hold_stress = s
    set hold_worst = xnhyst
  end
  let s = spread(v(xhold.sense), v(hold_vout), v(xhold.tail), 0)
  if s > hold_stress
    let hold_stress = s
    set hold_worst = xnsa
  end
  let s = spread(v(xhold.sense_ref), v(xhold.ready_ref), v(xhold.tail), 0)
  if s > hold_stress
    let hold_stress = s
    set hold_worst = xnsb
  end
  let s = spread(v(xhold.sense_ref), v(xhold.sense_ref), 0, 0)
  if s > hold_stress
    let hold_stress = s
    set hold_worst = xpsb
  end
  let s = spread(v(xhold.sense), v(xhold.sense_ref), 0, 0)
  if s > hold_stress
    let hold_stress = s
    set hold_worst = xpsa
  end
  let s = spread(v(xhold.above), v(xhold.sense), 0, 0)
  if s > hold_stress
    let hold_stress = s
    set hold_worst = xpi1
  end
  let s = spread(v(xhold.above), v(xhold.sense), 0, 0)
  if s > hold_stress
    let hold_stress = s
    set hold_worst = xni1
  end
  let s = spread(v(xhold.below), v(xhold.above), 0, 0)
  if s > hold_stress
    let hold_stress = s
    set hold_worst = xpi2
  end
  let s = spread(v(xhold.below), v(xhold.above), 0, 0)
  if s > hold_stress
    let hold_stress = s
    set hold_worst = xni2
  end
  let s = spread(v(xhold.run_delayed_b), v(xhold.run_delayed), v(hold_vout), v(hold_vout))
  if s > hold_stress
    let hold_stress = s
    set hold_worst = xprund
  end
  let s = spread(v(xhold.run_delayed_b), v(xhold.run_delayed), 0, 0)
  if s > hold_stress
    let hold_stress = s
    set hold_worst = xnrund
  end
  let s = spread(v(xhold.pulse_b), 0, v(hold_vout), v(hold_vout))
  if s > hold_stress
    let hold_stress = s
    set hold_worst = xppulsea
  end
  let s = spread(v(xhold.pulse_b), v(xhold.run_delayed_b), v(hold_vout), v(hold_vout))
  if s > hold_stress
    let hold_stress = s
    set hold_worst = xppulseb
  end
  let s = spread(v(xhold.pulse_b), 0, v(xhold.pulse_stack), 0)
  if s > hold_stress
    let hold_stress = s
    set hold_worst = xnpulsea
  end
  let s = spread(v(xhold.pulse_stack), v(xhold.run_delayed_b), 0, 0)
  if s > hold_stress
    let hold_stress = s
    set hold_worst = xnpulseb
  end
  let s = spread(v(xhold.pulse), v(xhold.pulse_b), v(hold_vout), v(hold_vout))
  if s > hold_stress
    let hold_stress = s
    set hold_worst = xppulse
  end
  let s = spread(v(xhold.pulse), v(xhold.pulse_b), 0, 0)
  if s > hold_stress
    let hold_stress = s
    set hold_worst = xnpulse
  end
  let s = spread(v(xhold.run_b), 0, v(hold_vout), v(hold_vout))
  if s > hold_stress
    let hold_stress = s
    set hold_worst = xprunb
  end
  let s = spread(v(xhold.run_b), 0, 0, 0)
  if s > hold_stress
    let hold_stress = s
    set hold_worst = xnrunb
  end
  let s = spread(v(xhold.run_buffer), v(xhold.run_b), v(hold_vout), v(hold_vout))
  if s > hold_stress
    let hold_stress = s
    set hold_worst = xprunbuf
  end
  let s = spread(v(xhold.run_buffer), v(xhold.run_b), 0, 0)
  if s > hold_stress
    let hold_stress = s
    set hold_worst = xnrunbuf
  end
  let s = spread(v(xhold.run_en_b), v(xhold.run_buffer), 0, 0)
  if s > hold_stress
    let hold_stress = s
    set hold_worst = xprunen
  end
  let s = spread(v(xhold.run_en_b), v(xhold.run_buffer), 0, 0)
  if s > hold_stress
    let hold_stress = s
    set hold_worst = xnrunen
  end
  let s = spread(v(hold_vout), v(hold_vout), v(xhold.preset_gate), v(hold_vout))
  if s > hold_stress
    let hold_stress = s
    set hold_worst = xnpgfloor
  end
  let s = spread(v(xhold.preset_gate), v(xhold.cascode), v(xhold.preset_hold_top), v(xhold.preset_hold_top))
  if s > hold_stress
    let hold_stress = s
    set hold_worst = xnpgc1
  end
  let s = spread(v(xhold.preset_hold_top), v(xhold.bias_ref), v(xhold.preset_hold), v(xhold.preset_hold))
  if s > hold_stress
    let hold_stress = s
    set hold_worst = xnpgc2
  end
  let s = spread(v(xhold.preset_hold), v(xhold.pulse), 0, 0)
  if s > hold_stress
    let hold_stress = s
    set hold_worst = xnpgpulse
  end
  let s = spread(v(xhold.preset_hold), v(xhold.run_buffer), v(xhold.preset_weak), 0)
  if s > hold_stress
    let hold_stress = s
    set hold_worst = xnpgweak
  end
  let s = spread(v(xhold.m1_gate), v(xhold.m1_rail), v(hold_vin), v(hold_vin))
  if s > hold_stress
    let hold_stress = s
    set hold_worst = xpmgup
  end
  let s = spread(v(hold_vin), v(xhold.vmid), v(xhold.m1_gate), v(xhold.m1_gate))
  if s > hold_stress
    let hold_stress = s
    set hold_worst = xnmgfollow
  end
  let s = spread(v(xhold.m1_gate), v(xhold.bias_high), v(xhold.m1_hold_top), v(xhold.m1_hold_top))
  if s > hold_stress
    let hold_stress = s
    set hold_worst = xnmgc1
  end
  let s = spread(v(xhold.m1_hold_top), v(xhold.bias_ref), v(xhold.m1_hold), v(xhold.m1_hold))
  if s > hold_stress
    let hold_stress = s
    set hold_worst = xnmgc2
  end
  let s = spread(v(xhold.m1_hold), v(xhold.pulse), 0, 0)
  if s > hold_stress
    let hold_stress = s
    set hold_worst = xnmgpulse
  end
  let s = spread(v(xhold.m1_hold), v(xhold.run_buffer), v(xhold.m1_weak), 0)
  if s > hold_stress
    let hold_stress = s
    set hold_worst = xnmgweak
  end
  let s = spread(v(xhold.m1_lower), v(xhold.vmid), v(xhold.m1_bottom), v(xhold.m1_bottom))
  if s > hold_stress
    let hold_stress = s
    set hold_worst = xnmrcas
  end
  let s = spread(v(xhold.m1_bottom), v(xhold.preset_gate), v(hold_vout), v(hold_vout))
  if s > hold_stress
    let hold_stress = s
    set hold_worst = xnmrsw
  end
  let s = spread(v(xhold.m1_lower), v(xhold.sink_gate), v(xhold.m1_rail), v(xhold.m1_rail))
  if s > hold_stress
    let hold_stress = s
    set hold_worst = xpmrsink
  end
  let s = spread(v(xhold.sink_gate), v(xhold.sink_gate), v(xhold.m1_upper), v(xhold.m1_upper))
  if s > hold_stress
    let hold_stress = s
    set hold_worst = xpmrrep
  end
  let s = spread(v(xhold.m1_rail), v(xhold.m1_gate), v(hold_m1), v(hold_m1))
  if s > hold_stress
    let hold_stress = s
    set hold_worst = xnm1
  end
  let s = spread(v(hold_ct), v(xhold.vmid), v(xhold.ct_mid), v(xhold.ct_mid))
  if s > hold_stress
    let hold_stress = s
    set hold_worst = xncta
  end
  let s = spread(v(xhold.ct_mid), v(xhold.preset_gate), v(hold_vout), v(hold_vout))
  if s > hold_stress
    let hold_stress = s
    set hold_worst = xnctb
  end
  let s = spread(v(hold_m3), v(xhold.preset_gate), v(hold_vout), v(hold_vout))
  if s > hold_stress
    let hold_stress = s
    set hold_worst = xnm3
  end
  let s = spread(v(hold_cb), v(xhold.run_b), 0, 0)
  if s > hold_stress
    let hold_stress = s
    set hold_worst = xncb
  end
  let s = spread(v(hold_cb), v(xhold.run_en_b), 0, 0)
  if s > hold_stress
    let hold_stress = s
    set hold_worst = xncben
  end
  let s = spread(v(xhold.en_b), 0, v(hold_vout), v(hold_vout))
  if s > hold_stress
    let hold_stress = s
    set hold_worst = xpen
  end
  let s = spread(v(xhold.en_b), 0, 0, 0)
  if s > hold_stress
    let hold_stress = s
    set hold_worst = xnen
  end
  let s = spread(v(xhold.ready_stack), v(xhold.en_b), v(hold_vout), v(hold_vout))
  if s > hold_stress
    let hold_stress = s
    set hold_worst = xprd1
  end
  let s = spread(v(hold_ready), v(xhold.below), v(xhold.ready_stack), v(hold_vout))
  if s > hold_stress
    let hold_stress = s
    set hold_worst = xprd2
  end
  let s = spread(v(hold_ready), v(xhold.below), 0, 0)
  if s > hold_stress
    let hold_stress = s
    set hold_worst = xnrd1
  end
  let s = spread(v(hold_ready), v(xhold.en_b), 0, 0)
  if s > hold_stress
    let hold_stress = s
    set hold_worst = xnrd2
  end
  echo "hold_{$tag}_stress_v = $&hold_stress"
  echo "hold_{$tag}_stress_device = $hold_worst"
  alterparam itest=1u
  reset
  op
  let resistance_m1 = abs(v(hold_m1) - $m1_free) / 1u
  let resistance_ct = abs(v(hold_ct) - $ct_free) / 1u
  let resistance_m3 = abs(v(hold_m3) - $m3_free) / 1u
  let resistance_cb = abs(v(hold_cb) - $cb_free) / 1u
  let capacity_m1 = 0.05 / resistance_m1 * 1e9
  let capacity_ct = 0.05 / resistance_ct * 1e9
  let capacity_m3 = 0.05 / resistance_m3 * 1e9
  let capacity_cb = 0.05 / resistance_cb * 1e9
  let preset_m1_kohm = resistance_m1 / 1e3
  let preset_ct_kohm = resistance_ct / 1e3
  let preset_m3_kohm = resistance_m3 / 1e3
  let preset_cb_kohm = resistance_cb / 1e3
  echo "hold_{$tag}_m1_preset_kohm = $&preset_m1_kohm"
  echo "hold_{$tag}_ct_preset_kohm = $&preset_ct_kohm"
  echo "hold_{$tag}_m3_preset_kohm = $&preset_m3_kohm"
  echo "hold_{$tag}_cb_preset_kohm = $&preset_cb_kohm"
  echo "hold_{$tag}_m1_na_at_50mv = $&capacity_m1"
  echo "hold_{$tag}_ct_na_at_50mv = $&capacity_ct"
  echo "hold_{$tag}_m3_na_at_50mv = $&capacity_m3"
  echo "hold_{$tag}_cb_na_at_50mv = $&capacity_cb"
end
alterparam vout_hold=0
alterparam itest=0

* The same run at 1 mA and at 3 mA of load
foreach load 1 3
if $load = 3
  alterparam iload=3m
end
reset
save all i(VVIN) i(VEN) @m.xdut.xpout.msky130_fd_pr__pfet_01v8[id] @m.xdut.xnmrsw.msky130_fd_pr__nfet_01v8_lvt[id]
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

* Presets at READY and their release by RUN
let m1_error = v(m1) - v(xdut.vmid)
meas tran m1_ready find m1_error at=t_ready_rise
meas tran t_run_rise when v(run)=0.65 rise=1
let ct_switch_drive = v(xdut.preset_gate) - v(vout)
let m1_switch_drive = v(xdut.m1_gate) - v(xdut.vmid)
meas tran t_ct_off when ct_switch_drive=0 fall=1
meas tran t_m1_off when m1_switch_drive=0 fall=1
meas tran t_cb_off when v(xdut.run_b)=0.2 fall=1
let ct_release_ns = (t_ct_off - t_run_rise) * 1e9
let m1_release_ns = (t_m1_off - t_run_rise) * 1e9
let cb_release_ns = (t_cb_off - t_run_rise) * 1e9
meas tran ct_drive_event max ct_switch_drive from=1.35u to=2.9u
meas tran m1_drive_event max m1_switch_drive from=1.35u to=2.9u
meas tran cb_gate_event max v(xdut.run_b) from=1.35u to=2.9u

* M1 after the first P2 edge of the burst, held up by the clamp
meas tran m1_first find v(m1) at=1.3098u
let s1a = v(vin) - v(m1)
meas tran s1a_worst max s1a from=1.3u to=1.5u

* Regulation: en high, RUN high, VOUT held at 1.3 V
meas tran vmid_reg avg v(xdut.vmid) from=2.2u to=2.9u
meas tran iq avg i(VVIN) from=2.2u to=2.9u
meas tran ien avg i(VEN) from=2.2u to=2.9u
let quiescent_ua = -iq * 1e6
let en_current_ua = -ien * 1e6

* M1 rail before the first event: en high, RUN low, VOUT held at 1.3 V
meas tran irail avg @m.xdut.xnmrsw.msky130_fd_pr__nfet_01v8_lvt[id] from=1.2u to=1.28u
let rail_ua = irail * 1e6

* Disable: presets engage again while the load empties VOUT
meas tran t_ct_on when ct_switch_drive=0.6 rise=1 td=3u
meas tran t_m1_on when m1_switch_drive=0.6 rise=1 td=3u
let ct_engage_us = (t_ct_on - 3u) * 1e6
let m1_engage_us = (t_m1_on - 3u) * 1e6
let s1b = v(m1) - v(ct)
meas tran s1a_off max s1a from=3u to=6u
meas tran s1b_off max s1b from=3u to=6u
meas tran m1_end find m1_error at=5.99u
meas tran idisabled avg i(VVIN) from=5.5u to=6u
let disabled_ua = -idisabled * 1e6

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
let s = spread(v(xdut.run_delayed_b), v(xdut.run_delayed), v(vout), v(vout))
if s > stress_v
  let stress_v = s
  set worst = xprund
end
let s = spread(v(xdut.run_delayed_b), v(xdut.run_delayed), 0, 0)
if s > stress_v
  let stress_v = s
  set worst = xnrund
end
let s = spread(v(xdut.pulse_b), v(run), v(vout), v(vout))
if s > stress_v
  let stress_v = s
  set worst = xppulsea
end
let s = spread(v(xdut.pulse_b), v(xdut.run_delayed_b), v(vout), v(vout))
if s > stress_v
  let stress_v = s
  set worst = xppulseb
end
let s = spread(v(xdut.pulse_b), v(run), v(xdut.pulse_stack), 0)
if s > stress_v
  let stress_v = s
  set worst = xnpulsea
end
let s = spread(v(xdut.pulse_stack), v(xdut.run_delayed_b), 0, 0)
if s > stress_v
  let stress_v = s
  set worst = xnpulseb
end
let s = spread(v(xdut.pulse), v(xdut.pulse_b), v(vout), v(vout))
if s > stress_v
  let stress_v = s
  set worst = xppulse
end
let s = spread(v(xdut.pulse), v(xdut.pulse_b), 0, 0)
if s > stress_v
  let stress_v = s
  set worst = xnpulse
end
let s = spread(v(xdut.run_b), v(run), v(vout), v(vout))
if s > stress_v
  let stress_v = s
  set worst = xprunb
end
let s = spread(v(xdut.run_b), v(run), 0, 0)
if s > stress_v
  let stress_v = s
  set worst = xnrunb
end
let s = spread(v(xdut.run_buffer), v(xdut.run_b), v(vout), v(vout))
if s > stress_v
  let stress_v = s
  set worst = xprunbuf
end
let s = spread(v(xdut.run_buffer), v(xdut.run_b), 0, 0)
if s > stress_v
  let stress_v = s
  set worst = xnrunbuf
end
let s = spread(v(xdut.run_en_b), v(xdut.run_buffer), v(en), v(en))
if s > stress_v
  let stress_v = s
  set worst = xprunen
end
let s = spread(v(xdut.run_en_b), v(xdut.run_buffer), 0, 0)
if s > stress_v
  let stress_v = s
  set worst = xnrunen
end
let s = spread(v(vout), v(vout), v(xdut.preset_gate), v(vout))
if s > stress_v
  let stress_v = s
  set worst = xnpgfloor
end
let s = spread(v(xdut.preset_gate), v(xdut.cascode), v(xdut.preset_hold_top), v(xdut.preset_hold_top))
if s > stress_v
  let stress_v = s
  set worst = xnpgc1
end
let s = spread(v(xdut.preset_hold_top), v(xdut.bias_ref), v(xdut.preset_hold), v(xdut.preset_hold))
if s > stress_v
  let stress_v = s
  set worst = xnpgc2
end
let s = spread(v(xdut.preset_hold), v(xdut.pulse), 0, 0)
if s > stress_v
  let stress_v = s
  set worst = xnpgpulse
end
let s = spread(v(xdut.preset_hold), v(xdut.run_buffer), v(xdut.preset_weak), 0)
if s > stress_v
  let stress_v = s
  set worst = xnpgweak
end
let s = spread(v(xdut.m1_gate), v(xdut.m1_rail), v(vin), v(vin))
if s > stress_v
  let stress_v = s
  set worst = xpmgup
end
let s = spread(v(vin), v(xdut.vmid), v(xdut.m1_gate), v(xdut.m1_gate))
if s > stress_v
  let stress_v = s
  set worst = xnmgfollow
end
let s = spread(v(xdut.m1_gate), v(xdut.bias_high), v(xdut.m1_hold_top), v(xdut.m1_hold_top))
if s > stress_v
  let stress_v = s
  set worst = xnmgc1
end
let s = spread(v(xdut.m1_hold_top), v(xdut.bias_ref), v(xdut.m1_hold), v(xdut.m1_hold))
if s > stress_v
  let stress_v = s
  set worst = xnmgc2
end
let s = spread(v(xdut.m1_hold), v(xdut.pulse), 0, 0)
if s > stress_v
  let stress_v = s
  set worst = xnmgpulse
end
let s = spread(v(xdut.m1_hold), v(xdut.run_buffer), v(xdut.m1_weak), 0)
if s > stress_v
  let stress_v = s
  set worst = xnmgweak
end
let s = spread(v(xdut.m1_lower), v(xdut.vmid), v(xdut.m1_bottom), v(xdut.m1_bottom))
if s > stress_v
  let stress_v = s
  set worst = xnmrcas
end
let s = spread(v(xdut.m1_bottom), v(xdut.preset_gate), v(vout), v(vout))
if s > stress_v
  let stress_v = s
  set worst = xnmrsw
end
let s = spread(v(xdut.m1_lower), v(xdut.sink_gate), v(xdut.m1_rail), v(xdut.m1_rail))
if s > stress_v
  let stress_v = s
  set worst = xpmrsink
end
let s = spread(v(xdut.sink_gate), v(xdut.sink_gate), v(xdut.m1_upper), v(xdut.m1_upper))
if s > stress_v
  let stress_v = s
  set worst = xpmrrep
end
let s = spread(v(xdut.m1_rail), v(xdut.m1_gate), v(m1), v(m1))
if s > stress_v
  let stress_v = s
  set worst = xnm1
end
let s = spread(v(ct), v(xdut.vmid), v(xdut.ct_mid), v(xdut.ct_mid))
if s > stress_v
  let stress_v = s
  set worst = xncta
end
let s = spread(v(xdut.ct_mid), v(xdut.preset_gate), v(vout), v(vout))
if s > stress_v
  let stress_v = s
  set worst = xnctb
end
let s = spread(v(m3), v(xdut.preset_gate), v(vout), v(vout))
if s > stress_v
  let stress_v = s
  set worst = xnm3
end
let s = spread(v(cb), v(xdut.run_b), 0, 0)
if s > stress_v
  let stress_v = s
  set worst = xncb
end
let s = spread(v(cb), v(xdut.run_en_b), 0, 0)
if s > stress_v
  let stress_v = s
  set worst = xncben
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
  echo "m1_error_at_ready_v = $&m1_ready"
  echo "ct_release_ns = $&ct_release_ns"
  echo "m1_release_ns = $&m1_release_ns"
  echo "cb_release_ns = $&cb_release_ns"
  echo "ct_preset_drive_released_v = $&ct_drive_event"
  echo "m1_preset_drive_released_v = $&m1_drive_event"
  echo "cb_preset_gate_released_v = $&cb_gate_event"
  echo "m1_first_p2_v = $&m1_first"
  echo "s1a_max_v = $&s1a_worst"
  echo "vmid_v = $&vmid_reg"
  echo "quiescent_ua = $&quiescent_ua"
  echo "m1_rail_ua = $&rail_ua"
  echo "en_current_ua = $&en_current_ua"
  echo "ct_engage_us = $&ct_engage_us"
  echo "m1_engage_us = $&m1_engage_us"
  echo "s1a_disabled_v = $&s1a_off"
  echo "s1b_disabled_v = $&s1b_off"
  echo "m1_error_disabled_v = $&m1_end"
  echo "disabled_ua = $&disabled_ua"
  echo "stress_v = $&stress_v"
  echo "stress_device = $worst"
else
  echo "vout_1v3_3ma_us = $&vout_1v3_us"
  echo "precharge_3ma_ma_1v0 = $&precharge_ma_1v0"
  echo "s1a_disabled_3ma_v = $&s1a_off"
  echo "s1b_disabled_3ma_v = $&s1b_off"
  echo "stress_3ma_v = $&stress_v"
  echo "stress_3ma_device = $worst"
end
end
.endc
.end
