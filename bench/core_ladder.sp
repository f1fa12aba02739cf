* halver_core ladder: ordered commands, VOUT held at 1.3 V, back-to-back and isolated events
.include ../netlist/halver_core.spice

* event train
* back-to-back events, then isolated ones every fourth clock, then one event after a gap
.param vout_level=1.3
.param vin_drop=0
.param back=300
.param isolated=300
.param spacing=4
.param gap=5u
.param first=20n
.param iso_start={first + back*10n + 30n}
.param gap_event={iso_start + (isolated - 1)*spacing*10n + 10n + gap}
.param stop_time={gap_event + 12n}
.param vin_level={vdd - vin_drop}
.param vmid={(vin_level + vout_level)/2}
.csparam back={back} isolated={isolated} spacing={spacing} first={first} iso_start={iso_start}
.csparam gap={gap} gap_event={gap_event} vout_level={vout_level}

* supplies
VVIN vin_source 0 {vin_level}
RVIN vin_source vin_wire 1
LVIN vin_wire vin 0.5n
VVOUT vout_source 0 {vout_level}
RVOUT vout_source vout 0.1
VREADY ready 0 {vout_level}

* RUN rises one clock before the first event, as from the controller
VRUN run 0 PWL(0 0 {first - 10n} 0 {first - 9.9n} {vout_level})

* clock pin, 100 MHz through 50 Ohm
VCLK clk_source 0 PULSE(0 {vio} {first - 50p} 100p 100p 4.9n 10n)
RCLK clk_source clk 50

* commands at 50%
* S2 0.35 ns, S1 0.65 ns, both off 5.05 ns, S4 5.35 ns, S3 5.65 ns, both off 10.05 ns
* Each command is three sources in series, one for each part of the train.
VS2B s2on s2_iso PULSE(0 {vout_level} {first + 0.325n} 50p 50p 4.65n 10n {back})
VS2I s2_iso s2_gap PULSE(0 {vout_level} {iso_start + 0.325n} 50p 50p 4.65n {spacing*10n} {isolated})
VS2G s2_gap 0 PULSE(0 {vout_level} {gap_event + 0.325n} 50p 50p 4.65n 20n 1)
VS1B s1on s1_iso PULSE(0 {vout_level} {first + 0.625n} 50p 50p 4.35n 10n {back})
VS1I s1_iso s1_gap PULSE(0 {vout_level} {iso_start + 0.625n} 50p 50p 4.35n {spacing*10n} {isolated})
VS1G s1_gap 0 PULSE(0 {vout_level} {gap_event + 0.625n} 50p 50p 4.35n 20n 1)
VS4B s4on s4_iso PULSE(0 {vout_level} {first + 5.325n} 50p 50p 4.65n 10n {back})
VS4I s4_iso s4_gap PULSE(0 {vout_level} {iso_start + 5.325n} 50p 50p 4.65n {spacing*10n} {isolated})
VS4G s4_gap 0 PULSE(0 {vout_level} {gap_event + 5.325n} 50p 50p 4.65n 20n 1)
VS3B s3on s3_iso PULSE(0 {vout_level} {first + 5.625n} 50p 50p 4.35n 10n {back})
VS3I s3_iso s3_gap PULSE(0 {vout_level} {iso_start + 5.625n} 50p 50p 4.35n {spacing*10n} {isolated})
VS3G s3_gap 0 PULSE(0 {vout_level} {gap_event + 5.625n} 50p 50p 4.35n 20n 1)

* keepers and presets of the start-up block
VVMID vmid_source 0 {vmid}
RKEEP_M1 m1 vmid_source 2Meg
RKEEP_M3 m3 vout 1Meg
RPRESET_CT ct vout 1Meg
RPRESET_CB cb 0 1Meg

XCORE vin vout 0 ct cb m1 m3 clk ready run s1on s2on s3on s4on halver_core

* rest state between events
.ic v(ct)={vout_level} v(cb)=0 v(m1)={vmid} v(m3)={vout_level}
.ic v(xcore.vouth)={2*vout_level} v(xcore.cbh)={vout_level} v(xcore.m3h)={2*vout_level}
.ic v(xcore.cth)={2*vout_level} v(xcore.m1h)={vmid + vout_level}
.ic v(xcore.pump_clock_a)={vout_level} v(xcore.pump_clock_b)={2*vout_level}
.ic v(xcore.pump_event_a)={vout_level} v(xcore.pump_event_b)={2*vout_level}
.ic v(xcore.pump_event_q)=0 v(xcore.pump_event_qb)={vout_level}
.ic v(xcore.pump_seen)={vout_level} v(xcore.pump_seenb)=0
.ic v(xcore.xs4_shift.p)=0 v(xcore.xs4_shift.n)={vout_level}
.ic v(xcore.xs2_shift.p)=0 v(xcore.xs2_shift.n)={vout_level}
.ic v(xcore.xrefresh_cb_shift.p)=0 v(xcore.xrefresh_cb_shift.n)={vout_level}
.ic v(xcore.xs3b_shift.p)={vout_level} v(xcore.xs3b_shift.n)={2*vout_level}
.ic v(xcore.xpump_event_shift.p)={vout_level} v(xcore.xpump_event_shift.n)={2*vout_level}
.ic v(xcore.xs3a_shift.p)={vout_level} v(xcore.xs3a_shift.n)={2*vout_level}
.ic v(xcore.xs1b_shift.p)={vout_level} v(xcore.xs1b_shift.n)={2*vout_level}
.ic v(xcore.xrefresh_ct_shift.p)={vout_level} v(xcore.xrefresh_ct_shift.n)={2*vout_level}
.ic v(xcore.xs1a_shift.p)={vmid} v(xcore.xs1a_shift.n)={vmid + vout_level}

* 100 ps caps the step between edges; VB moves by under 1 mV in that time
.tran 100p {stop_time}

.control
set num_threads=1
save vin vout ct cb m1 m3 s1on s2on s3on s4on i(vvout) i(vvin)
save xcore.vouth xcore.cbh xcore.m3h xcore.cth xcore.m1h
save xcore.g1a xcore.g1b xcore.g2 xcore.g3a xcore.g3b xcore.g4
save xcore.cb_refresh xcore.m3_refresh xcore.ct_refresh xcore.m1_refresh
save xcore.pump_event_a xcore.pump_event_b
run

let period_iso = spacing * 10n
let t_back_end = first + back * 10n
let t_iso = iso_start
let t_gap = gap_event
let tend = time[length(time) - 1]

* bootstrap supplies
let vb_cb = xcore.cbh - cb
let vb_m3 = xcore.m3h - m3
let vb_ct = xcore.cth - ct
let vb_m1 = xcore.m1h - m1
let vb_vouth = xcore.vouth - vout


* VB at every turn-on: back-to-back events are rises 1 to back, isolated ones follow
let on_cb_min = 9
let on_m3_min = 9
let on_ct_min = 9
let on_m1_min = 9
let on_vouth_min = 9
let iso_cb_min = 9
let iso_m3_min = 9
let iso_ct_min = 9
let iso_m1_min = 9
let iso_vouth_min = 9
let k = 1
while k <= back + isolated
  meas tran x_cb find vb_cb when s2on=0.65 rise=$&k
  meas tran x_m3 find vb_m3 when s3on=0.65 rise=$&k
  meas tran x_ct find vb_ct when s1on=0.65 rise=$&k
  meas tran x_m1 find vb_m1 when s1on=0.65 rise=$&k
  meas tran x_vouth find vb_vouth when s3on=0.65 rise=$&k
  if k <= back
    let on_cb_min = (on_cb_min + x_cb - abs(on_cb_min - x_cb)) / 2
    let on_m3_min = (on_m3_min + x_m3 - abs(on_m3_min - x_m3)) / 2
    let on_ct_min = (on_ct_min + x_ct - abs(on_ct_min - x_ct)) / 2
    let on_m1_min = (on_m1_min + x_m1 - abs(on_m1_min - x_m1)) / 2
    let on_vouth_min = (on_vouth_min + x_vouth - abs(on_vouth_min - x_vouth)) / 2
  else
    let iso_cb_min = (iso_cb_min + x_cb - abs(iso_cb_min - x_cb)) / 2
    let iso_m3_min = (iso_m3_min + x_m3 - abs(iso_m3_min - x_m3)) / 2
    let iso_ct_min = (iso_ct_min + x_ct - abs(iso_ct_min - x_ct)) / 2
    let iso_m1_min = (iso_m1_min + x_m1 - abs(iso_m1_min - x_m1)) / 2
    let iso_vouth_min = (iso_vouth_min + x_vouth - abs(iso_vouth_min - x_vouth)) / 2
  end
  if k = back
    let back_last_cb = x_cb
    let back_last_m3 = x_m3
    let back_last_ct = x_ct
    let back_last_m1 = x_m1
    let back_last_vouth = x_vouth
  end
  let k = k + 1
end

echo "vb_cb_back_min = $&on_cb_min"
echo "vb_cb_back_last = $&back_last_cb"
echo "vb_cb_isolated_min = $&iso_cb_min"
echo "vb_cb_isolated_last = $&x_cb"
echo "vb_m3_back_min = $&on_m3_min"
echo "vb_m3_back_last = $&back_last_m3"
echo "vb_m3_isolated_min = $&iso_m3_min"
echo "vb_m3_isolated_last = $&x_m3"
echo "vb_ct_back_min = $&on_ct_min"
echo "vb_ct_back_last = $&back_last_ct"
echo "vb_ct_isolated_min = $&iso_ct_min"
echo "vb_ct_isolated_last = $&x_ct"
echo "vb_m1_back_min = $&on_m1_min"
echo "vb_m1_back_last = $&back_last_m1"
echo "vb_m1_isolated_min = $&iso_m1_min"
echo "vb_m1_isolated_last = $&x_m1"
echo "vb_vouth_back_min = $&on_vouth_min"
echo "vb_vouth_back_last = $&back_last_vouth"
echo "vb_vouth_isolated_min = $&iso_vouth_min"
echo "vb_vouth_isolated_last = $&x_vouth"

* first turn-on after the gap
let k = back + isolated + 1
meas tran vb_cb_after_gap find vb_cb when s2on=0.65 rise=$&k
meas tran vb_m3_after_gap find vb_m3 when s3on=0.65 rise=$&k
meas tran vb_ct_after_gap find vb_ct when s1on=0.65 rise=$&k
meas tran vb_m1_after_gap find vb_m1 when s1on=0.65 rise=$&k
meas tran vb_vouth_after_gap find vb_vouth when s3on=0.65 rise=$&k

* leakage of each domain over the gap, from the droop of VB and the nominal bootstrap
* (CBH and M1H 20 pF, M3H 60, CTH 80, VOUTH 130)
let t_a = t_gap - gap + 100n
let t_b = t_gap - 10n
meas tran gap_a_cb find vb_cb at=$&t_a
meas tran gap_b_cb find vb_cb at=$&t_b
let leak_cb_na = (gap_a_cb - gap_b_cb) * 2e-11 / (t_b - t_a) * 1e9
echo "leak_cb_na = $&leak_cb_na"
meas tran gap_a_m3 find vb_m3 at=$&t_a
meas tran gap_b_m3 find vb_m3 at=$&t_b
let leak_m3_na = (gap_a_m3 - gap_b_m3) * 6e-11 / (t_b - t_a) * 1e9
echo "leak_m3_na = $&leak_m3_na"
meas tran gap_a_ct find vb_ct at=$&t_a
meas tran gap_b_ct find vb_ct at=$&t_b
let leak_ct_na = (gap_a_ct - gap_b_ct) * 8e-11 / (t_b - t_a) * 1e9
echo "leak_ct_na = $&leak_ct_na"
meas tran gap_a_m1 find vb_m1 at=$&t_a
meas tran gap_b_m1 find vb_m1 at=$&t_b
let leak_m1_na = (gap_a_m1 - gap_b_m1) * 2e-11 / (t_b - t_a) * 1e9
echo "leak_m1_na = $&leak_m1_na"
meas tran gap_a_vouth find vb_vouth at=$&t_a
meas tran gap_b_vouth find vb_vouth at=$&t_b
let leak_vouth_na = (gap_a_vouth - gap_b_vouth) * 1.3e-10 / (t_b - t_a) * 1e9
echo "leak_vouth_na = $&leak_vouth_na"

* chain loss at the last back-to-back turn-on
let loss_doubler = vout_level - back_last_vouth

let loss_vouth_m3h = back_last_vouth - back_last_m3
let loss_m3h_cth = back_last_m3 - back_last_ct
let loss_cth_m1h = back_last_ct - back_last_m1
echo "loss_doubler_v = $&loss_doubler"
echo "loss_vouth_m3h_v = $&loss_vouth_m3h"
echo "loss_m3h_cth_v = $&loss_m3h_cth"
echo "loss_cth_m1h_v = $&loss_cth_m1h"

* charge per event, second half of the back-to-back events and of the isolated ones
let tw = first + floor(back / 2) * 10n
let n_back = back - floor(back / 2)
meas tran q_out integ i(vvout) from=$&tw to=$&t_back_end
meas tran q_in integ i(vvin) from=$&tw to=$&t_back_end
let charge_pc = q_out / n_back * 1e12
let charge_in_pc = -q_in / n_back * 1e12
echo "charge_per_event_back_pc = $&charge_pc"
echo "charge_in_per_event_back_pc = $&charge_in_pc"
let tiw = t_iso + floor(isolated / 2) * period_iso
let tie = t_iso + isolated * period_iso
let n_iso = isolated - floor(isolated / 2)
meas tran qi_out integ i(vvout) from=$&tiw to=$&tie
let charge_iso_pc = qi_out / n_iso * 1e12
echo "charge_per_event_isolated_pc = $&charge_iso_pc"


* stress over the whole run
let stress_v = 0
let stress_s1a = 0
let s = vecmax(abs(vin - m1))
let stress_s1a = (stress_s1a + s + abs(stress_s1a - s)) / 2
let s = vecmax(abs(xcore.g1a - m1))
let stress_s1a = (stress_s1a + s + abs(stress_s1a - s)) / 2
let s = vecmax(abs(xcore.g1a - vin))
let stress_s1a = (stress_s1a + s + abs(stress_s1a - s)) / 2
let stress_v = (stress_v + stress_s1a + abs(stress_v - stress_s1a)) / 2
echo "stress_s1a_v = $&stress_s1a"
let stress_s1b = 0
let s = vecmax(abs(m1 - ct))
let stress_s1b = (stress_s1b + s + abs(stress_s1b - s)) / 2
let s = vecmax(abs(xcore.g1b - ct))
let stress_s1b = (stress_s1b + s + abs(stress_s1b - s)) / 2
let s = vecmax(abs(xcore.g1b - m1))
let stress_s1b = (stress_s1b + s + abs(stress_s1b - s)) / 2
let stress_v = (stress_v + stress_s1b + abs(stress_v - stress_s1b)) / 2
echo "stress_s1b_v = $&stress_s1b"
let stress_s2 = 0
let s = vecmax(abs(vout - cb))
let stress_s2 = (stress_s2 + s + abs(stress_s2 - s)) / 2
let s = vecmax(abs(xcore.g2 - cb))
let stress_s2 = (stress_s2 + s + abs(stress_s2 - s)) / 2
let s = vecmax(abs(xcore.g2 - vout))
let stress_s2 = (stress_s2 + s + abs(stress_s2 - s)) / 2
let stress_v = (stress_v + stress_s2 + abs(stress_v - stress_s2)) / 2
echo "stress_s2_v = $&stress_s2"
let stress_s3a = 0
let s = vecmax(abs(ct - m3))
let stress_s3a = (stress_s3a + s + abs(stress_s3a - s)) / 2
let s = vecmax(abs(xcore.g3a - m3))
let stress_s3a = (stress_s3a + s + abs(stress_s3a - s)) / 2
let s = vecmax(abs(xcore.g3a - ct))
let stress_s3a = (stress_s3a + s + abs(stress_s3a - s)) / 2
let stress_v = (stress_v + stress_s3a + abs(stress_v - stress_s3a)) / 2
echo "stress_s3a_v = $&stress_s3a"
let stress_s3b = 0
let s = vecmax(abs(m3 - vout))
let stress_s3b = (stress_s3b + s + abs(stress_s3b - s)) / 2
let s = vecmax(abs(xcore.g3b - vout))
let stress_s3b = (stress_s3b + s + abs(stress_s3b - s)) / 2
let s = vecmax(abs(xcore.g3b - m3))
let stress_s3b = (stress_s3b + s + abs(stress_s3b - s)) / 2
let stress_v = (stress_v + stress_s3b + abs(stress_v - stress_s3b)) / 2
echo "stress_s3b_v = $&stress_s3b"
let stress_s4 = 0
let s = vecmax(abs(cb))
let stress_s4 = (stress_s4 + s + abs(stress_s4 - s)) / 2
let s = vecmax(abs(xcore.g4))
let stress_s4 = (stress_s4 + s + abs(stress_s4 - s)) / 2
let s = vecmax(abs(xcore.g4 - cb))
let stress_s4 = (stress_s4 + s + abs(stress_s4 - s)) / 2
let stress_v = (stress_v + stress_s4 + abs(stress_v - stress_s4)) / 2
echo "stress_s4_v = $&stress_s4"
let stress_refresh = 0
let s = vecmax(abs(vout - xcore.cbh))
let stress_refresh = (stress_refresh + s + abs(stress_refresh - s)) / 2
let s = vecmax(abs(xcore.cb_refresh - vout))
let stress_refresh = (stress_refresh + s + abs(stress_refresh - s)) / 2
let s = vecmax(abs(xcore.cb_refresh - xcore.cbh))
let stress_refresh = (stress_refresh + s + abs(stress_refresh - s)) / 2
let s = vecmax(abs(xcore.vouth - xcore.m3h))
let stress_refresh = (stress_refresh + s + abs(stress_refresh - s)) / 2
let s = vecmax(abs(xcore.m3_refresh - xcore.vouth))
let stress_refresh = (stress_refresh + s + abs(stress_refresh - s)) / 2
let s = vecmax(abs(xcore.m3_refresh - xcore.m3h))
let stress_refresh = (stress_refresh + s + abs(stress_refresh - s)) / 2
let s = vecmax(abs(xcore.m3h - xcore.cth))
let stress_refresh = (stress_refresh + s + abs(stress_refresh - s)) / 2
let s = vecmax(abs(xcore.ct_refresh - xcore.m3h))
let stress_refresh = (stress_refresh + s + abs(stress_refresh - s)) / 2
let s = vecmax(abs(xcore.ct_refresh - xcore.cth))
let stress_refresh = (stress_refresh + s + abs(stress_refresh - s)) / 2
let s = vecmax(abs(xcore.cth - xcore.m1h))
let stress_refresh = (stress_refresh + s + abs(stress_refresh - s)) / 2
let s = vecmax(abs(xcore.m1_refresh - xcore.cth))
let stress_refresh = (stress_refresh + s + abs(stress_refresh - s)) / 2
let s = vecmax(abs(xcore.m1_refresh - xcore.m1h))
let stress_refresh = (stress_refresh + s + abs(stress_refresh - s)) / 2
let stress_v = (stress_v + stress_refresh + abs(stress_v - stress_refresh)) / 2
echo "stress_refresh_v = $&stress_refresh"
let stress_domains = 0
let s = vecmax(abs(xcore.cbh - cb))
let stress_domains = (stress_domains + s + abs(stress_domains - s)) / 2
let s = vecmax(abs(xcore.m3h - m3))
let stress_domains = (stress_domains + s + abs(stress_domains - s)) / 2
let s = vecmax(abs(xcore.cth - ct))
let stress_domains = (stress_domains + s + abs(stress_domains - s)) / 2
let s = vecmax(abs(xcore.m1h - m1))
let stress_domains = (stress_domains + s + abs(stress_domains - s)) / 2
let s = vecmax(abs(xcore.vouth - vout))
let stress_domains = (stress_domains + s + abs(stress_domains - s)) / 2
let stress_v = (stress_v + stress_domains + abs(stress_v - stress_domains)) / 2
echo "stress_domains_v = $&stress_domains"
let stress_pump = 0
let s = vecmax(abs(xcore.pump_event_a - vout))
let stress_pump = (stress_pump + s + abs(stress_pump - s)) / 2
let s = vecmax(abs(xcore.pump_event_a - xcore.vouth))
let stress_pump = (stress_pump + s + abs(stress_pump - s)) / 2
let s = vecmax(abs(xcore.pump_event_b - vout))
let stress_pump = (stress_pump + s + abs(stress_pump - s)) / 2
let s = vecmax(abs(xcore.pump_event_b - xcore.vouth))
let stress_pump = (stress_pump + s + abs(stress_pump - s)) / 2
let stress_v = (stress_v + stress_pump + abs(stress_v - stress_pump)) / 2
echo "stress_pump_v = $&stress_pump"
echo "stress_v = $&stress_v"

* command to gate at half swing, last back-to-back event
let half_s1a = xcore.g1a - m1 - vb_m1 / 2
let half_s1b = xcore.g1b - ct - vb_ct / 2
let half_s2 = xcore.g2 - cb - vb_cb / 2
let half_s3a = xcore.g3a - m3 - vb_m3 / 2
let half_s3b = xcore.g3b - vout - vb_vouth / 2
let half_s4 = xcore.g4 - vout / 2
let k = back
meas tran t_s1 when s1on=0.65 rise=$&k
meas tran t_s2 when s2on=0.65 rise=$&k
meas tran t_s3 when s3on=0.65 rise=$&k
meas tran t_s4 when s4on=0.65 rise=$&k
meas tran t_s1_off when s1on=0.65 fall=$&k
meas tran t_s3_off when s3on=0.65 fall=$&k
meas tran t_g_s1a when half_s1a=0 rise=1 from=$&t_s1
meas tran t_g_s1a_off when half_s1a=0 fall=1 from=$&t_s1_off
let d = (t_g_s1a - t_s1) * 1e12
echo "delay_s1a_on_ps = $&d"
let d = (t_g_s1a_off - t_s1_off) * 1e12
echo "delay_s1a_off_ps = $&d"
meas tran t_g_s1b when half_s1b=0 rise=1 from=$&t_s1
meas tran t_g_s1b_off when half_s1b=0 fall=1 from=$&t_s1_off
let d = (t_g_s1b - t_s1) * 1e12
echo "delay_s1b_on_ps = $&d"
let d = (t_g_s1b_off - t_s1_off) * 1e12
echo "delay_s1b_off_ps = $&d"
meas tran t_g_s2 when half_s2=0 rise=1 from=$&t_s2
meas tran t_g_s2_off when half_s2=0 fall=1 from=$&t_s1_off
let d = (t_g_s2 - t_s2) * 1e12
echo "delay_s2_on_ps = $&d"
let d = (t_g_s2_off - t_s1_off) * 1e12
echo "delay_s2_off_ps = $&d"
meas tran t_g_s3a when half_s3a=0 rise=1 from=$&t_s3
meas tran t_g_s3a_off when half_s3a=0 fall=1 from=$&t_s3_off
let d = (t_g_s3a - t_s3) * 1e12
echo "delay_s3a_on_ps = $&d"
let d = (t_g_s3a_off - t_s3_off) * 1e12
echo "delay_s3a_off_ps = $&d"
meas tran t_g_s3b when half_s3b=0 rise=1 from=$&t_s3
meas tran t_g_s3b_off when half_s3b=0 fall=1 from=$&t_s3_off
let d = (t_g_s3b - t_s3) * 1e12
echo "delay_s3b_on_ps = $&d"
let d = (t_g_s3b_off - t_s3_off) * 1e12
echo "delay_s3b_off_ps = $&d"
meas tran t_g_s4 when half_s4=0 rise=1 from=$&t_s4
meas tran t_g_s4_off when half_s4=0 fall=1 from=$&t_s3_off
let d = (t_g_s4 - t_s4) * 1e12
echo "delay_s4_on_ps = $&d"
let d = (t_g_s4_off - t_s3_off) * 1e12
echo "delay_s4_off_ps = $&d"

* drive: 20 back-to-back events with VIN at 2 VOUT, where CF moves no charge, so that VOUT
* supplies only the drivers, shifters, refresh, pump and the CB plate. What VIN gives there
* is mostly the plate and well parasitics of CT and M1 that S1 charges in each P1.
set charge_net = $&charge_pc
let vin_drive = vout_level * 2
let vmid_drive = vout_level * 1.5
alter vvin dc = $&vin_drive
set vin_drive_v = $&vin_drive
alter vvmid dc = $&vmid_drive
tran 100p 240n
meas tran q_drive integ i(vvout) from=40n to=240n
meas tran q_drive_in integ i(vvin) from=40n to=240n
let drive_pj = -q_drive / 20 * vout_level * 1e12
let vin_energy_pj = -q_drive_in / 20 * $vin_drive_v * 1e12
echo "drive_pj_per_event = $&drive_pj"
echo "vin_energy_at_2vout_pj_per_event = $&vin_energy_pj"
let gross_pc = $charge_net - q_drive / 20 * 1e12
echo "charge_gross_per_event_pc = $&gross_pc"
.endc
.end
