* halver_comparator decision time, kickback and offset
.include ../netlist/halver_comparator.spice

.param supply=1.3
.param half={supply/2}

* Supply and strobe
* The strobe is high from 7 ns to 10 ns of every 10 ns clock, as the phase generator gives it.
VSUP vout 0 {supply}
VSTB strobe 0 PULSE(0 {supply} 7n 100p 100p 2.9n 10n)
CSTB strobe 0 10f ; wiring, estimate

* Reference through the pin resistance and the macro's filter
VREFS vref_pin 0 {vref}
RREF vref_pin vrefi 1k
CREF vrefi 0 10p ; MIM filter, estimate

* Feedback input
* vfb is held by the divider's compensation pair (2.0 pF from VOUT, 0.86 pF to ground), which
* carries each step at once, and reaches the tap through about 40 kOhm of tap tree for the DC
* level. Both paths are driven from the tap's level, the pair through VOUT's copy at the code-8
* ratio. The input steps once a clock, 0.5 ns after the strobe falls: +5, -1, -5, +1, -5 mV,
* then a ramp from ramp_start in ramp_step a clock.
.param ramp_start=-0.01 ramp_step=0.00025
BTAP tap 0 V = {vref} + ((time-0.5n)/10n < 1 ? 0.005 : (time-0.5n)/10n < 2 ? -0.001 :
+ (time-0.5n)/10n < 3 ? -0.005 : (time-0.5n)/10n < 4 ? 0.001 : (time-0.5n)/10n < 5 ? -0.005 :
+ ramp_start + ramp_step * floor((time-0.5n)/10n - 4))
RTREE tap vfb 40k ; tap tree, from the divider
BSENSE sense 0 V = v(tap) / 0.6897
CTOP sense vfb 2.0p ; compensation pair, as in the divider
CBOT vfb 0 0.86p
CVFB vfb 0 20f ; wiring, estimate

XCMP vout 0 vfb vrefi strobe low halver_comparator
CLOW low 0 5f ; controller latch input, estimate

.tran 20p 900n

.control
set num_threads=1
save v(strobe) v(low) v(vfb) v(tap) v(vref_pin) i(VSUP)

foreach level 1.3 1.24
  alterparam supply=$level
  reset
  run
  let half = $level / 2
  meas tran tpos trig v(strobe) val=$&half rise=2 targ v(low) val=$&half rise=1 td=15n
  meas tran tneg trig v(strobe) val=$&half rise=4 targ v(low) val=$&half fall=1 td=35n
  let kick = v(vfb) - v(tap)
  meas tran kick_max max kick from=25n to=30n
  meas tran kick_min min kick from=25n to=30n
  meas tran tflip when v(low)=$&half fall=1 td=55n
  meas tran isup avg i(VSUP) from=20n to=40n
  let input = v(tap) - v(vref_pin)
  let tprev = tflip - 10n
  meas tran dflip find input at=$&tflip
  meas tran dprev find input at=$&tprev
  let offset = 500 * (dflip + dprev)
  let kickpeak = 1000 * max(abs(kick_max), abs(kick_min))
  let ipos = -1e6 * isup
  let tpos_ns = tpos * 1e9
  let tneg_ns = tneg * 1e9
  if $level = 1.24
    echo "decision_pos_ns = $&tpos_ns"
    echo "decision_neg_ns = $&tneg_ns"
    echo "offset_mv = $&offset"
    echo "kickback_mv = $&kickpeak"
    echo "supply_ua = $&ipos"
  else
    echo "decision_pos_1v3_ns = $&tpos_ns"
    echo "decision_neg_1v3_ns = $&tneg_ns"
    echo "offset_1v3_mv = $&offset"
    echo "kickback_1v3_mv = $&kickpeak"
    echo "supply_1v3_ua = $&ipos"
    echo "supply_idle_ua = $&ipos"
  end
end
.endc
.end
