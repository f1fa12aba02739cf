* halver_core ladder: ordered commands from ideal sources, VOUT held at 1.3 V
.include ../netlist/halver_core.spice

* spacing 1 gives back-to-back events, 4 gives one event every four clocks
* vin_drop 0.1 puts VIN at the trough of the 100 mV tone
.param vout_level=1.3
.param vin_drop=0
.param spacing=1
.param events=40
.param first=10n
.param period={10n*spacing}
.param stop_time={first + events*period}
.param vin_level={vdd - vin_drop}
.param vmid={(vin_level + vout_level)/2}

* supplies
VVIN vin_source 0 {vin_level}
RVIN vin_source vin_wire 1
LVIN vin_wire vin 0.5n
VVOUT vout_source 0 {vout_level}
RVOUT vout_source vout 0.1
VREADY ready 0 {vout_level}

* clock pin, 100 MHz through 50 Ohm
VCLK clk_source 0 PULSE(0 {vio} {first - 50p} 100p 100p 4.9n 10n)
RCLK clk_source clk 50

* commands at 50%: S2 0.35 ns, S1 0.65 ns, both off 5.05 ns, S4 5.35 ns, S3 5.65 ns, both off 10.05 ns
VS2 s2on 0 PULSE(0 {vout_level} {first + 0.325n} 50p 50p 4.65n {period})
VS1 s1on 0 PULSE(0 {vout_level} {first + 0.625n} 50p 50p 4.35n {period})
VS4 s4on 0 PULSE(0 {vout_level} {first + 5.325n} 50p 50p 4.65n {period})
VS3 s3on 0 PULSE(0 {vout_level} {first + 5.625n} 50p 50p 4.35n {period})

* keepers of the start-up block
VVMID vmid_source 0 {vmid}
RKEEP_M1 m1 vmid_source 500k
RKEEP_M3 m3 vout 500k

XCORE vin vout 0 ct cb m1 m3 clk ready ready s1on s2on s3on s4on halver_core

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

.tran 50p {stop_time}

.control
set num_threads=1
save vin vout ct cb m1 m3 clk s1on s2on s3on s4on i(vvout) i(vvin)
save xcore.vouth xcore.cbh xcore.m3h xcore.cth xcore.m1h
save xcore.g1a xcore.g1b xcore.g2 xcore.g3a xcore.g3b xcore.g4
save xcore.cb_refresh xcore.m3_refresh xcore.ct_refresh xcore.m1_refresh
save xcore.pump_event_a xcore.pump_event_b xcore.pump_clock_a xcore.pump_clock_b
save xcore.xs4_shift.set xcore.xs4_shift.reset xcore.xs2_shift.set xcore.xs2_shift.reset xcore.xrefresh_cb_shift.set xcore.xrefresh_cb_shift.reset xcore.xs3b_shift.set xcore.xs3b_shift.reset xcore.xpump_event_shift.set xcore.xpump_event_shift.reset xcore.xs3a_shift.set xcore.xs3a_shift.reset xcore.xs1b_shift.set xcore.xs1b_shift.reset xcore.xrefresh_ct_shift.set xcore.xrefresh_ct_shift.reset xcore.xs1a_shift.set xcore.xs1a_shift.reset
save xcore.xs4_shift.p xcore.xs4_shift.n xcore.xs2_shift.p xcore.xs2_shift.n xcore.xrefresh_cb_shift.p xcore.xrefresh_cb_shift.n xcore.xs3b_shift.p xcore.xs3b_shift.n xcore.xpump_event_shift.p xcore.xpump_event_shift.n xcore.xs3a_shift.p xcore.xs3a_shift.n xcore.xs1b_shift.p xcore.xs1b_shift.n xcore.xrefresh_ct_shift.p xcore.xrefresh_ct_shift.n xcore.xs1a_shift.p xcore.xs1a_shift.n
run

* window: the second half of the run
let tend = time[length(time) - 1]
let tw = tend / 2 + 5n
let vout_avg = mean(vout)
meas tran q_out integ i(vvout) from=$&tw to=$&tend
meas tran q_in integ i(vvin) from=$&tw to=$&tend
let rises = 0
let k = 1
while k < length(time)
  if time[k] > tw
    if s2on[k] > 0.65
      if s2on[k - 1] <= 0.65
        let rises = rises + 1
      end
    end
  end
  let k = k + 1
end
let charge_pc = q_out / rises * 1e12
let charge_in_pc = -q_in / rises * 1e12
let loss_pj = (2 * charge_in_pc - charge_pc) * vout_avg
echo "events_in_window = $&rises"
echo "charge_per_event_pc = $&charge_pc"
echo "charge_in_per_event_pc = $&charge_in_pc"
echo "loss_beyond_ideal_pj = $&loss_pj"

* bootstrap supplies: lowest in the window, and at the command of every event in it
let vb_cb = xcore.cbh - cb
let vb_m3 = xcore.m3h - m3
let vb_ct = xcore.cth - ct
let vb_m1 = xcore.m1h - m1
let vb_vouth = xcore.vouth - vout
meas tran vb_cb_min min vb_cb from=$&tw to=$&tend
meas tran vb_m3_min min vb_m3 from=$&tw to=$&tend
meas tran vb_ct_min min vb_ct from=$&tw to=$&tend
meas tran vb_m1_min min vb_m1 from=$&tw to=$&tend
meas tran vb_vouth_min min vb_vouth from=$&tw to=$&tend
let total = floor((tend - 10n) / (tend - tw) * rises + 0.5)
let start = total - rises + 1
let on_cb = 9
let on_m3 = 9
let on_ct = 9
let on_m1 = 9
let on_vouth = 9
let k = start
while k <= total
  meas tran x find vb_cb when s2on=0.65 rise=$&k
  let on_cb = (on_cb + x - abs(on_cb - x)) / 2
  meas tran x find vb_ct when s1on=0.65 rise=$&k
  let on_ct = (on_ct + x - abs(on_ct - x)) / 2
  meas tran x find vb_m1 when s1on=0.65 rise=$&k
  let on_m1 = (on_m1 + x - abs(on_m1 - x)) / 2
  meas tran x find vb_m3 when s3on=0.65 rise=$&k
  let on_m3 = (on_m3 + x - abs(on_m3 - x)) / 2
  meas tran x find vb_vouth when s3on=0.65 rise=$&k
  let on_vouth = (on_vouth + x - abs(on_vouth - x)) / 2
  let k = k + 1
end
echo "vb_cb_at_turn_on = $&on_cb"
echo "vb_m3_at_turn_on = $&on_m3"
echo "vb_ct_at_turn_on = $&on_ct"
echo "vb_m1_at_turn_on = $&on_m1"
echo "vb_vouth_at_turn_on = $&on_vouth"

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
let s = vecmax(abs(xcore.pump_clock_a - vout))
let stress_pump = (stress_pump + s + abs(stress_pump - s)) / 2
let s = vecmax(abs(xcore.pump_clock_a - xcore.vouth))
let stress_pump = (stress_pump + s + abs(stress_pump - s)) / 2
let s = vecmax(abs(xcore.pump_clock_b - vout))
let stress_pump = (stress_pump + s + abs(stress_pump - s)) / 2
let s = vecmax(abs(xcore.pump_clock_b - xcore.vouth))
let stress_pump = (stress_pump + s + abs(stress_pump - s)) / 2
let s = vecmax(abs(clk))
let stress_pump = (stress_pump + s + abs(stress_pump - s)) / 2
let stress_v = (stress_v + stress_pump + abs(stress_v - stress_pump)) / 2
echo "stress_pump_v = $&stress_pump"
let stress_shifters = 0
let s = vecmax(abs(xcore.xs4_shift.set))
let stress_shifters = (stress_shifters + s + abs(stress_shifters - s)) / 2
let s = vecmax(abs(xcore.xs4_shift.set - vout))
let stress_shifters = (stress_shifters + s + abs(stress_shifters - s)) / 2
let s = vecmax(abs(xcore.xs4_shift.reset))
let stress_shifters = (stress_shifters + s + abs(stress_shifters - s)) / 2
let s = vecmax(abs(xcore.xs4_shift.reset - vout))
let stress_shifters = (stress_shifters + s + abs(stress_shifters - s)) / 2
let s = vecmax(abs(xcore.xs4_shift.p))
let stress_shifters = (stress_shifters + s + abs(stress_shifters - s)) / 2
let s = vecmax(abs(xcore.xs4_shift.p - vout))
let stress_shifters = (stress_shifters + s + abs(stress_shifters - s)) / 2
let s = vecmax(abs(xcore.xs4_shift.n))
let stress_shifters = (stress_shifters + s + abs(stress_shifters - s)) / 2
let s = vecmax(abs(xcore.xs4_shift.n - vout))
let stress_shifters = (stress_shifters + s + abs(stress_shifters - s)) / 2
let s = vecmax(abs(xcore.xs2_shift.set))
let stress_shifters = (stress_shifters + s + abs(stress_shifters - s)) / 2
let s = vecmax(abs(xcore.xs2_shift.set - vout))
let stress_shifters = (stress_shifters + s + abs(stress_shifters - s)) / 2
let s = vecmax(abs(xcore.xs2_shift.reset))
let stress_shifters = (stress_shifters + s + abs(stress_shifters - s)) / 2
let s = vecmax(abs(xcore.xs2_shift.reset - vout))
let stress_shifters = (stress_shifters + s + abs(stress_shifters - s)) / 2
let s = vecmax(abs(xcore.xs2_shift.p - cb))
let stress_shifters = (stress_shifters + s + abs(stress_shifters - s)) / 2
let s = vecmax(abs(xcore.xs2_shift.p - xcore.cbh))
let stress_shifters = (stress_shifters + s + abs(stress_shifters - s)) / 2
let s = vecmax(abs(xcore.xs2_shift.n - cb))
let stress_shifters = (stress_shifters + s + abs(stress_shifters - s)) / 2
let s = vecmax(abs(xcore.xs2_shift.n - xcore.cbh))
let stress_shifters = (stress_shifters + s + abs(stress_shifters - s)) / 2
let s = vecmax(abs(xcore.xrefresh_cb_shift.set))
let stress_shifters = (stress_shifters + s + abs(stress_shifters - s)) / 2
let s = vecmax(abs(xcore.xrefresh_cb_shift.set - vout))
let stress_shifters = (stress_shifters + s + abs(stress_shifters - s)) / 2
let s = vecmax(abs(xcore.xrefresh_cb_shift.reset))
let stress_shifters = (stress_shifters + s + abs(stress_shifters - s)) / 2
let s = vecmax(abs(xcore.xrefresh_cb_shift.reset - vout))
let stress_shifters = (stress_shifters + s + abs(stress_shifters - s)) / 2
let s = vecmax(abs(xcore.xrefresh_cb_shift.p - cb))
let stress_shifters = (stress_shifters + s + abs(stress_shifters - s)) / 2
let s = vecmax(abs(xcore.xrefresh_cb_shift.p - xcore.cbh))
let stress_shifters = (stress_shifters + s + abs(stress_shifters - s)) / 2
let s = vecmax(abs(xcore.xrefresh_cb_shift.n - cb))
let stress_shifters = (stress_shifters + s + abs(stress_shifters - s)) / 2
let s = vecmax(abs(xcore.xrefresh_cb_shift.n - xcore.cbh))
let stress_shifters = (stress_shifters + s + abs(stress_shifters - s)) / 2
let s = vecmax(abs(xcore.xs3b_shift.set))
let stress_shifters = (stress_shifters + s + abs(stress_shifters - s)) / 2
let s = vecmax(abs(xcore.xs3b_shift.set - vout))
let stress_shifters = (stress_shifters + s + abs(stress_shifters - s)) / 2
let s = vecmax(abs(xcore.xs3b_shift.reset))
let stress_shifters = (stress_shifters + s + abs(stress_shifters - s)) / 2
let s = vecmax(abs(xcore.xs3b_shift.reset - vout))
let stress_shifters = (stress_shifters + s + abs(stress_shifters - s)) / 2
let s = vecmax(abs(xcore.xs3b_shift.p - vout))
let stress_shifters = (stress_shifters + s + abs(stress_shifters - s)) / 2
let s = vecmax(abs(xcore.xs3b_shift.p - xcore.vouth))
let stress_shifters = (stress_shifters + s + abs(stress_shifters - s)) / 2
let s = vecmax(abs(xcore.xs3b_shift.n - vout))
let stress_shifters = (stress_shifters + s + abs(stress_shifters - s)) / 2
let s = vecmax(abs(xcore.xs3b_shift.n - xcore.vouth))
let stress_shifters = (stress_shifters + s + abs(stress_shifters - s)) / 2
let s = vecmax(abs(xcore.xpump_event_shift.set))
let stress_shifters = (stress_shifters + s + abs(stress_shifters - s)) / 2
let s = vecmax(abs(xcore.xpump_event_shift.set - vout))
let stress_shifters = (stress_shifters + s + abs(stress_shifters - s)) / 2
let s = vecmax(abs(xcore.xpump_event_shift.reset))
let stress_shifters = (stress_shifters + s + abs(stress_shifters - s)) / 2
let s = vecmax(abs(xcore.xpump_event_shift.reset - vout))
let stress_shifters = (stress_shifters + s + abs(stress_shifters - s)) / 2
let s = vecmax(abs(xcore.xpump_event_shift.p - vout))
let stress_shifters = (stress_shifters + s + abs(stress_shifters - s)) / 2
let s = vecmax(abs(xcore.xpump_event_shift.p - xcore.vouth))
let stress_shifters = (stress_shifters + s + abs(stress_shifters - s)) / 2
let s = vecmax(abs(xcore.xpump_event_shift.n - vout))
let stress_shifters = (stress_shifters + s + abs(stress_shifters - s)) / 2
let s = vecmax(abs(xcore.xpump_event_shift.n - xcore.vouth))
let stress_shifters = (stress_shifters + s + abs(stress_shifters - s)) / 2
let s = vecmax(abs(xcore.xs3a_shift.set))
let stress_shifters = (stress_shifters + s + abs(stress_shifters - s)) / 2
let s = vecmax(abs(xcore.xs3a_shift.set - vout))
let stress_shifters = (stress_shifters + s + abs(stress_shifters - s)) / 2
let s = vecmax(abs(xcore.xs3a_shift.reset))
let stress_shifters = (stress_shifters + s + abs(stress_shifters - s)) / 2
let s = vecmax(abs(xcore.xs3a_shift.reset - vout))
let stress_shifters = (stress_shifters + s + abs(stress_shifters - s)) / 2
let s = vecmax(abs(xcore.xs3a_shift.p - m3))
let stress_shifters = (stress_shifters + s + abs(stress_shifters - s)) / 2
let s = vecmax(abs(xcore.xs3a_shift.p - xcore.m3h))
let stress_shifters = (stress_shifters + s + abs(stress_shifters - s)) / 2
let s = vecmax(abs(xcore.xs3a_shift.n - m3))
let stress_shifters = (stress_shifters + s + abs(stress_shifters - s)) / 2
let s = vecmax(abs(xcore.xs3a_shift.n - xcore.m3h))
let stress_shifters = (stress_shifters + s + abs(stress_shifters - s)) / 2
let s = vecmax(abs(xcore.xs1b_shift.set))
let stress_shifters = (stress_shifters + s + abs(stress_shifters - s)) / 2
let s = vecmax(abs(xcore.xs1b_shift.set - vout))
let stress_shifters = (stress_shifters + s + abs(stress_shifters - s)) / 2
let s = vecmax(abs(xcore.xs1b_shift.reset))
let stress_shifters = (stress_shifters + s + abs(stress_shifters - s)) / 2
let s = vecmax(abs(xcore.xs1b_shift.reset - vout))
let stress_shifters = (stress_shifters + s + abs(stress_shifters - s)) / 2
let s = vecmax(abs(xcore.xs1b_shift.p - ct))
let stress_shifters = (stress_shifters + s + abs(stress_shifters - s)) / 2
let s = vecmax(abs(xcore.xs1b_shift.p - xcore.cth))
let stress_shifters = (stress_shifters + s + abs(stress_shifters - s)) / 2
let s = vecmax(abs(xcore.xs1b_shift.n - ct))
let stress_shifters = (stress_shifters + s + abs(stress_shifters - s)) / 2
let s = vecmax(abs(xcore.xs1b_shift.n - xcore.cth))
let stress_shifters = (stress_shifters + s + abs(stress_shifters - s)) / 2
let s = vecmax(abs(xcore.xrefresh_ct_shift.set))
let stress_shifters = (stress_shifters + s + abs(stress_shifters - s)) / 2
let s = vecmax(abs(xcore.xrefresh_ct_shift.set - vout))
let stress_shifters = (stress_shifters + s + abs(stress_shifters - s)) / 2
let s = vecmax(abs(xcore.xrefresh_ct_shift.reset))
let stress_shifters = (stress_shifters + s + abs(stress_shifters - s)) / 2
let s = vecmax(abs(xcore.xrefresh_ct_shift.reset - vout))
let stress_shifters = (stress_shifters + s + abs(stress_shifters - s)) / 2
let s = vecmax(abs(xcore.xrefresh_ct_shift.p - ct))
let stress_shifters = (stress_shifters + s + abs(stress_shifters - s)) / 2
let s = vecmax(abs(xcore.xrefresh_ct_shift.p - xcore.cth))
let stress_shifters = (stress_shifters + s + abs(stress_shifters - s)) / 2
let s = vecmax(abs(xcore.xrefresh_ct_shift.n - ct))
let stress_shifters = (stress_shifters + s + abs(stress_shifters - s)) / 2
let s = vecmax(abs(xcore.xrefresh_ct_shift.n - xcore.cth))
let stress_shifters = (stress_shifters + s + abs(stress_shifters - s)) / 2
let s = vecmax(abs(xcore.xs1a_shift.set))
let stress_shifters = (stress_shifters + s + abs(stress_shifters - s)) / 2
let s = vecmax(abs(xcore.xs1a_shift.set - vout))
let stress_shifters = (stress_shifters + s + abs(stress_shifters - s)) / 2
let s = vecmax(abs(xcore.xs1a_shift.reset))
let stress_shifters = (stress_shifters + s + abs(stress_shifters - s)) / 2
let s = vecmax(abs(xcore.xs1a_shift.reset - vout))
let stress_shifters = (stress_shifters + s + abs(stress_shifters - s)) / 2
let s = vecmax(abs(xcore.xs1a_shift.p - m1))
let stress_shifters = (stress_shifters + s + abs(stress_shifters - s)) / 2
let s = vecmax(abs(xcore.xs1a_shift.p - xcore.m1h))
let stress_shifters = (stress_shifters + s + abs(stress_shifters - s)) / 2
let s = vecmax(abs(xcore.xs1a_shift.n - m1))
let stress_shifters = (stress_shifters + s + abs(stress_shifters - s)) / 2
let s = vecmax(abs(xcore.xs1a_shift.n - xcore.m1h))
let stress_shifters = (stress_shifters + s + abs(stress_shifters - s)) / 2
let stress_v = (stress_v + stress_shifters + abs(stress_v - stress_shifters)) / 2
echo "stress_shifters_v = $&stress_shifters"
echo "stress_v = $&stress_v"

* command to gate at half swing, last event
let half_s1a = xcore.g1a - m1 - vb_m1 / 2
let half_s1b = xcore.g1b - ct - vb_ct / 2
let half_s2 = xcore.g2 - cb - vb_cb / 2
let half_s3a = xcore.g3a - m3 - vb_m3 / 2
let half_s3b = xcore.g3b - vout - vb_vouth / 2
let half_s4 = xcore.g4 - vout / 2
meas tran t_s1 when s1on=0.65 rise=last
meas tran t_s2 when s2on=0.65 rise=last
meas tran t_s3 when s3on=0.65 rise=last
meas tran t_s4 when s4on=0.65 rise=last
meas tran t_s1_off when s1on=0.65 fall=last
meas tran t_s3_off when s3on=0.65 fall=last
meas tran t_g1a when half_s1a=0 rise=last
meas tran t_g1b when half_s1b=0 rise=last
meas tran t_g2 when half_s2=0 rise=last
meas tran t_g3a when half_s3a=0 rise=last
meas tran t_g3b when half_s3b=0 rise=last
meas tran t_g4 when half_s4=0 rise=last
meas tran t_g1a_off when half_s1a=0 fall=last
meas tran t_g1b_off when half_s1b=0 fall=last
meas tran t_g2_off when half_s2=0 fall=last
meas tran t_g3a_off when half_s3a=0 fall=last
meas tran t_g3b_off when half_s3b=0 fall=last
meas tran t_g4_off when half_s4=0 fall=last
let d = (t_g1a - t_s1) * 1e12
echo "delay_s1a_on_ps = $&d"
let d = (t_g1b - t_s1) * 1e12
echo "delay_s1b_on_ps = $&d"
let d = (t_g2 - t_s2) * 1e12
echo "delay_s2_on_ps = $&d"
let d = (t_g3a - t_s3) * 1e12
echo "delay_s3a_on_ps = $&d"
let d = (t_g3b - t_s3) * 1e12
echo "delay_s3b_on_ps = $&d"
let d = (t_g4 - t_s4) * 1e12
echo "delay_s4_on_ps = $&d"
let d = (t_g1a_off - t_s1_off) * 1e12
echo "delay_s1a_off_ps = $&d"
let d = (t_g1b_off - t_s1_off) * 1e12
echo "delay_s1b_off_ps = $&d"
let d = (t_g2_off - t_s1_off) * 1e12
echo "delay_s2_off_ps = $&d"
let d = (t_g3a_off - t_s3_off) * 1e12
echo "delay_s3a_off_ps = $&d"
let d = (t_g3b_off - t_s3_off) * 1e12
echo "delay_s3b_off_ps = $&d"
let d = (t_g4_off - t_s3_off) * 1e12
echo "delay_s4_off_ps = $&d"

* state just before the last event
meas tran t_last when s2on=0.65 rise=last
let rest = t_last - 0.2n
meas tran rest_ct find ct at=$&rest
meas tran rest_cb find cb at=$&rest
meas tran rest_m1 find m1 at=$&rest
meas tran rest_m3 find m3 at=$&rest
meas tran rest_vouth find xcore.vouth at=$&rest
meas tran rest_cbh find xcore.cbh at=$&rest
meas tran rest_m3h find xcore.m3h at=$&rest
meas tran rest_cth find xcore.cth at=$&rest
meas tran rest_m1h find xcore.m1h at=$&rest

* drive: the same events with VIN at 2 VOUT, where CF moves no charge, so that VOUT
* supplies only the drivers, shifters, refresh, pump and the CB plate
set window_from = $&tw
set window_to = $&tend
set event_count = $&rises
set vout_mean = $&vout_avg
set charge_net = $&charge_pc
alter vvin dc = 2.6
alter vvmid dc = 1.95
run
meas tran q_drive integ i(vvout) from=$window_from to=$window_to
let drive_pj = -q_drive / $event_count * $vout_mean * 1e12
echo "drive_pj_per_event = $&drive_pj"

* charge that CF hands to VOUT, before the drive takes its share
let gross_pc = $charge_net - q_drive / $event_count * 1e12
echo "charge_gross_per_event_pc = $&gross_pc"
.endc
.end
