* halver_core alone, drawn: twelve back-to-back events from ideal commands
.include ../netlist/halver_core.spice

.param vout_level=1.3
.param events=12
.param first=10n
.param period=10n
.param stop_time={first + events*period}
.param vin_level={vdd}
.param vmid={(vin_level + vout_level)/2}

* supplies
VVIN vin_source 0 {vin_level}
RVIN vin_source vin_wire 1
LVIN vin_wire vin 0.5n
VVOUT vout_source 0 {vout_level}
RVOUT vout_source vout 0.1
VREADY ready 0 {vout_level}
VRUN run 0 {vout_level}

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

XCORE vin vout 0 ct cb m1 m3 clk ready run s1on s2on s3on s4on halver_core

* rest state between events, nets of the core's top level only
.ic v(ct)={vout_level} v(cb)=0 v(m1)={vmid} v(m3)={vout_level}
.ic v(xcore.vouth)={2*vout_level} v(xcore.cbh)={vout_level} v(xcore.m3h)={2*vout_level}
.ic v(xcore.cth)={2*vout_level} v(xcore.m1h)={vmid + vout_level}
.ic v(xcore.pump_event_a)={vout_level} v(xcore.pump_event_b)={2*vout_level}

.tran 100p {stop_time}

.control
set num_threads=1
save vin vout ct cb m1 m3 s2on i(vvout) i(vvin)
run

* window: the second half of the run
let tend = time[length(time) - 1]
let tw = tend / 2 + 5n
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
echo "events_in_window = $&rises"
echo "charge_per_event_pc = $&charge_pc"
echo "charge_in_per_event_pc = $&charge_in_pc"
.endc
.end
