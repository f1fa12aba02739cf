* halver_core ladder: events from ideal commands, VOUT held at 1.3 V
.include ../netlist/halver_core.spice

.param vout_level=1.3
.param period=10n
.param events=20
.param first=10n
.param stop_time={first + events*period}
.param window_start={first + events*period/2}
.param vmid={(vdd + vout_level)/2}

* supplies
VVIN vin_source 0 {vdd}
RVIN vin_source vin_wire 1
LVIN vin_wire vin 0.5n
VVOUT vout_source 0 {vout_level}
RVOUT vout_source vout 0.1
VREADY ready 0 {vout_level}

* clock pin, 100 MHz through 50 Ohm
VCLK clk_source 0 PULSE(0 {vio} {first - 50p} 100p 100p 4.9n 10n)
RCLK clk_source clk 50

* commands, 50% points: S2 0.35 ns, S1 0.65 ns, both off 5.05 ns, S4 5.35 ns, S3 5.65 ns, both off 10.05 ns
VS2 s2on 0 PULSE(0 {vout_level} {first + 0.325n} 50p 50p 4.65n {period})
VS1 s1on 0 PULSE(0 {vout_level} {first + 0.625n} 50p 50p 4.35n {period})
VS4 s4on 0 PULSE(0 {vout_level} {first + 5.325n} 50p 50p 4.65n {period})
VS3 s3on 0 PULSE(0 {vout_level} {first + 5.625n} 50p 50p 4.35n {period})

* keepers of the start-up block
VVMID vmid_source 0 {vmid}
RKEEP_M1 m1 vmid_source 500k
RKEEP_M3 m3 vout 500k

XCORE vin vout 0 ct cb m1 m3 clk ready s1on s2on s3on s4on halver_core

* rest state between events
.ic v(ct)={vout_level} v(cb)=0 v(m1)={vmid} v(m3)={vout_level}
.ic v(xcore.vouth)={2*vout_level} v(xcore.cbh)={vout_level} v(xcore.m3h)={2*vout_level}
.ic v(xcore.cth)={2*vout_level} v(xcore.m1h)={vmid + vout_level}
.ic v(xcore.pump_clock_a)={vout_level} v(xcore.pump_clock_b)={2*vout_level}
.ic v(xcore.pump_event_a)={vout_level} v(xcore.pump_event_b)={2*vout_level}
.ic v(xcore.xs4_shift.p)=0 v(xcore.xs4_shift.n)={vout_level}
.ic v(xcore.xs2_shift.p)=0 v(xcore.xs2_shift.n)={vout_level}
.ic v(xcore.xrefresh_cb_shift.p)=0 v(xcore.xrefresh_cb_shift.n)={vout_level}
.ic v(xcore.xs3b_shift.p)={vout_level} v(xcore.xs3b_shift.n)={2*vout_level}
.ic v(xcore.xs3a_shift.p)={vout_level} v(xcore.xs3a_shift.n)={2*vout_level}
.ic v(xcore.xs1b_shift.p)={vout_level} v(xcore.xs1b_shift.n)={2*vout_level}
.ic v(xcore.xrefresh_ct_shift.p)={vout_level} v(xcore.xrefresh_ct_shift.n)={2*vout_level}
.ic v(xcore.xs1a_shift.p)={vmid} v(xcore.xs1a_shift.n)={vmid + vout_level}
.ic v(xcore.xpump_event_shift.p)={vout_level} v(xcore.xpump_event_shift.n)={2*vout_level}
.ic v(xcore.pump_event_q)=0 v(xcore.pump_event_qb)={vout_level}
.ic v(xcore.pump_seen)={vout_level} v(xcore.pump_seenb)=0

.tran 50p {stop_time}

.control
set num_threads=1
save vin vout ct cb m1 m3 s1on s2on s3on s4on i(vvout) i(vvin)
save xcore.vouth xcore.cbh xcore.m3h xcore.cth xcore.m1h
save xcore.g1a xcore.g1b xcore.g2 xcore.g3a xcore.g3b xcore.g4 xcore.pump_event_a xcore.pump_event_b xcore.pump_event_plate_a xcore.pump_event_plate_b xcore.pump_event_na_gate xcore.pump_event_nb_gate
run
write core_ladder.raw
rusage totcputime

* measurement window, the second half of the run
let tend = time[length(time) - 1]
let tw = tend / 2 + 5n
let count = floor((tend - tw) / 10n + 0.5)
let p = 0
let events = 0

* charge per event: every s2on rise in the window
meas tran q_out integ i(vvout) from=$&tw to=$&tend
meas tran q_in integ i(vvin) from=$&tw to=$&tend
meas tran vout_avg avg vout from=$&tw to=$&tend
let commands = s2on
let rises = 0
let k = 1
while k < length(time)
  if time[k] > tw
    if commands[k] > 0.65
      if commands[k - 1] <= 0.65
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
echo "drive_and_parasitic_pj = $&loss_pj"

* bootstrap supplies, lowest over the window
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

* bootstrap supplies just before each switch's command, last event
let last = tend - 10n
meas tran vb_cb_at_s2 find vb_cb when s2on=0.65 rise=last
meas tran vb_ct_at_s1 find vb_ct when s1on=0.65 rise=last
meas tran vb_m1_at_s1 find vb_m1 when s1on=0.65 rise=last
meas tran vb_m3_at_s3 find vb_m3 when s3on=0.65 rise=last
meas tran vb_vouth_at_s3 find vb_vouth when s3on=0.65 rise=last

* gate drive, lowest over each switch's window in the last event
let gs_s1a = xcore.g1a - m1
let gs_s1b = xcore.g1b - ct
let gs_s2 = xcore.g2 - cb
let gs_s3a = xcore.g3a - m3
let gs_s3b = xcore.g3b - vout
let gs_s4 = xcore.g4

* stress on the switches, the largest over the run
let pair1 = vecmax(abs(vin - m1))
let pair2 = vecmax(abs(gs_s1a))
let pair3 = vecmax(abs(xcore.g1a - vin))
let stress_s1a = (pair1 + pair2 + abs(pair1 - pair2)) / 2
let stress_s1a = (stress_s1a + pair3 + abs(stress_s1a - pair3)) / 2
let pair1 = vecmax(abs(m1 - ct))
let pair2 = vecmax(abs(gs_s1b))
let pair3 = vecmax(abs(xcore.g1b - m1))
let stress_s1b = (pair1 + pair2 + abs(pair1 - pair2)) / 2
let stress_s1b = (stress_s1b + pair3 + abs(stress_s1b - pair3)) / 2
let pair1 = vecmax(abs(vout - cb))
let pair2 = vecmax(abs(gs_s2))
let pair3 = vecmax(abs(xcore.g2 - vout))
let stress_s2 = (pair1 + pair2 + abs(pair1 - pair2)) / 2
let stress_s2 = (stress_s2 + pair3 + abs(stress_s2 - pair3)) / 2
let pair1 = vecmax(abs(ct - m3))
let pair2 = vecmax(abs(gs_s3a))
let pair3 = vecmax(abs(xcore.g3a - ct))
let stress_s3a = (pair1 + pair2 + abs(pair1 - pair2)) / 2
let stress_s3a = (stress_s3a + pair3 + abs(stress_s3a - pair3)) / 2
let pair1 = vecmax(abs(m3 - vout))
let pair2 = vecmax(abs(gs_s3b))
let pair3 = vecmax(abs(xcore.g3b - m3))
let stress_s3b = (pair1 + pair2 + abs(pair1 - pair2)) / 2
let stress_s3b = (stress_s3b + pair3 + abs(stress_s3b - pair3)) / 2
let pair1 = vecmax(abs(cb))
let pair2 = vecmax(abs(gs_s4))
let pair3 = vecmax(abs(xcore.g4 - cb))
let stress_s4 = (pair1 + pair2 + abs(pair1 - pair2)) / 2
let stress_s4 = (stress_s4 + pair3 + abs(stress_s4 - pair3)) / 2
echo "stress_s1a_v = $&stress_s1a"
echo "stress_s1b_v = $&stress_s1b"
echo "stress_s2_v = $&stress_s2"
echo "stress_s3a_v = $&stress_s3a"
echo "stress_s3b_v = $&stress_s3b"
echo "stress_s4_v = $&stress_s4"

* refresh PMOS, supply side against the receiving rail and its gate
let pair1 = vecmax(abs(vout - xcore.cbh))
let pair2 = vecmax(abs(xcore.vouth - xcore.m3h))
let pair3 = vecmax(abs(xcore.m3h - xcore.cth))
let pair4 = vecmax(abs(xcore.cth - xcore.m1h))
echo "refresh_cb_v = $&pair1"
echo "refresh_m3_v = $&pair2"
echo "refresh_ct_v = $&pair3"
echo "refresh_m1_v = $&pair4"

* domain supplies, the largest over the run
let pair1 = vecmax(vb_cb)
let pair2 = vecmax(vb_m3)
let pair3 = vecmax(vb_ct)
let pair4 = vecmax(vb_m1)
let pair5 = vecmax(vb_vouth)
echo "vb_cb_max = $&pair1"
echo "vb_m3_max = $&pair2"
echo "vb_ct_max = $&pair3"
echo "vb_m1_max = $&pair4"
echo "vb_vouth_max = $&pair5"

* command to gate, last event, gate at half of its domain's supply
meas tran t_s2on when s2on=0.65 rise=last
meas tran t_s1on when s1on=0.65 rise=last
meas tran t_s4on when s4on=0.65 rise=last
meas tran t_s3on when s3on=0.65 rise=last
let half_s1a = gs_s1a - vb_m1 / 2
let half_s1b = gs_s1b - vb_ct / 2
let half_s2 = gs_s2 - vb_cb / 2
let half_s3a = gs_s3a - vb_m3 / 2
let half_s3b = gs_s3b - vb_vouth / 2
let half_s4 = gs_s4 - vout / 2
meas tran t_g1a when half_s1a=0 rise=last
meas tran t_g1b when half_s1b=0 rise=last
meas tran t_g2 when half_s2=0 rise=last
meas tran t_g3a when half_s3a=0 rise=last
meas tran t_g3b when half_s3b=0 rise=last
meas tran t_g4 when half_s4=0 rise=last
let delay = (t_g1a - t_s1on) * 1e12
echo "delay_s1a_ps = $&delay"
let delay = (t_g1b - t_s1on) * 1e12
echo "delay_s1b_ps = $&delay"
let delay = (t_g2 - t_s2on) * 1e12
echo "delay_s2_ps = $&delay"
let delay = (t_g3a - t_s3on) * 1e12
echo "delay_s3a_ps = $&delay"
let delay = (t_g3b - t_s3on) * 1e12
echo "delay_s3b_ps = $&delay"
let delay = (t_g4 - t_s4on) * 1e12
echo "delay_s4_ps = $&delay"

* state between events, just before the last event
let rest = tend - 10n + 0.2n
meas tran rest_ct find ct at=$&rest
meas tran rest_cb find cb at=$&rest
meas tran rest_m1 find m1 at=$&rest
meas tran rest_m3 find m3 at=$&rest
meas tran rest_vouth find xcore.vouth at=$&rest
meas tran rest_cbh find xcore.cbh at=$&rest
meas tran rest_m3h find xcore.m3h at=$&rest
meas tran rest_cth find xcore.cth at=$&rest
meas tran rest_m1h find xcore.m1h at=$&rest
.endc
.end
