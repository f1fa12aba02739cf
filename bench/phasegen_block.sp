* halver_phasegen windows, dead times, strobe delay and whole events
.include ../netlist/halver_phasegen.spice

.param supply=1.3 pattern=1 lateamp=0 latedelay=0

* Supply and clock
* The block runs from VOUT, which the bench sets, so the corner's VIN ({vdd}) does not reach it.
* clk rises at 10k + 2 ns and falls at 10k + 7 ns, from the pin through 50 Ohm.
VSUP vout 0 {supply}
VCLK clk_pin 0 PULSE(0 {vio} 1.95n 100p 100p 4.9n 10n)
RCLK clk_pin clk 50
CCLK clk 0 20f ; pad and wiring, estimate

* FIRE
* Clocks 1 to 3, 6 and 8 to 10 fire regularly. From clock 20, every second clock has a fire
* that rises at clk rise plus -1, -0.5, -0.3 ... +2 ns, as a decision latch gives when the
* comparator resolves late. From clock 60, every second clock has a fire that hangs at 0.45,
* 0.55, 0.65, 0.75 and 0.85 of the supply from 1 ns before clk rises to the next low half.
VFIRE unit 0 PWL(0n 0 10n 0 10.08n 1 40n 1 40.08n 0 60n 0 60.08n 1 70n 1 70.08n 0 80n 0 80.08n 1
+ 110n 1 110.08n 0 201n 0 201.08n 1 210n 1 210.08n 0 221.5n 0 221.58n 1 230n 1 230.08n 0 241.7n 0
+ 241.78n 1 250n 1 250.08n 0 261.8n 0 261.88n 1 270n 1 270.08n 0 281.85n 0 281.93n 1 290n 1
+ 290.08n 0 301.9n 0 301.98n 1 310n 1 310.08n 0 321.925n 0 322.005n 1 330n 1 330.08n 0 341.95n 0
+ 342.03n 1 350n 1 350.08n 0 361.975n 0 362.055n 1 370n 1 370.08n 0 382n 0 382.08n 1 390n 1
+ 390.08n 0 402.025n 0 402.105n 1 410n 1 410.08n 0 422.05n 0 422.13n 1 430n 1 430.08n 0 442.075n 0
+ 442.155n 1 450n 1 450.08n 0 462.1n 0 462.18n 1 470n 1 470.08n 0 482.15n 0 482.23n 1 490n 1
+ 490.08n 0 502.2n 0 502.28n 1 510n 1 510.08n 0 522.3n 0 522.38n 1 530n 1 530.08n 0 542.5n 0
+ 542.58n 1 550n 1 550.08n 0 563n 0 563.08n 1 570n 1 570.08n 0 584n 0 584.08n 1 590n 1 590.08n 0
+ 601n 0 601.3n 0.45 610n 0.45 610.08n 0 621n 0 621.3n 0.55 630n 0.55 630.08n 0 641n 0 641.3n 0.65
+ 650n 0.65 650.08n 0 661n 0 661.3n 0.75 670n 0.75 670.08n 0 681n 0 681.3n 0.85 690n 0.85 690.08n
+ 0 710n 0)
EFIRE firemain 0 unit 0 {pattern*supply}

* A single fire in clock 1 at clk rise plus latedelay (ns), for the search below
VLATE fire firemain PULSE(0 {lateamp*supply} {12n + latedelay*1n} 80p 80p {7.9n - latedelay*1n} 100n)

XPG vout 0 clk fire s1on s2on s3on s4on strobe halver_phasegen

* Loads
C1 s1on 0 50f ; level-shifter input and wiring, estimate
C2 s2on 0 50f ; level-shifter input and wiring, estimate
C3 s3on 0 50f ; level-shifter input and wiring, estimate
C4 s4on 0 50f ; level-shifter input and wiring, estimate
CSTB strobe 0 15f ; comparator strobe input (tail and reset gates, about 9 fF) and wiring, estimate

.tran 50p 710n

.control
set num_threads=1
save v(clk) v(fire) v(s1on) v(s2on) v(s3on) v(s4on) v(strobe) i(VSUP)

let dead_min = 1
let dead_max = 0
let window_min = 5
let partial_all = 0
let faults_all = 0

* Sweep
* A whole event has s2on wider than s1on, s1on at least 0.1 ns, and a P2 at least p2min wide
* with s4on wider than s3on. P1 may be short when a decision resolves late. At 0.95 V only
* the order and positive windows are asked for, so P2 may be short there.
foreach level 1.3 1.24 0.95
  alterparam supply=$level
  reset
  run
  let half = $level / 2
  let third = 0.3 * $level
  meas tran vio_level max v(clk) from=0 to=10n
  let clkhalf = vio_level / 2
  if $level = 0.95
    set tag = "_low"
    let p2min = 0.1
  else
    if $level = 1.24
      set tag = "_1v24"
    else
      set tag = ""
    end
    let p2min = 1
  end

  * latency of the first make, which grows at low supply
  let first = 0
  meas tran first when v(s2on)=$&half rise=1 td=10n
  let lag = first - 12.6n
  if lag < 0
    let lag = 0
  end

  * regular events, clock 2 after clock 1
  * Every crossing starts at zero, so a level where an edge never comes reports zero rather
  * than the last level's value.
  let r1 = 0
  let r2 = 0
  let r3 = 0
  let r4 = 0
  let f1 = 0
  let f2 = 0
  let f3 = 0
  let f4 = 0
  let rnext = 0
  let strise = 0
  let stfall = 0
  let t0 = 22n + lag
  let t5 = 27n + lag
  let t8 = 30n + lag
  meas tran r2 when v(s2on)=$&half rise=1 td=$&t0
  meas tran r1 when v(s1on)=$&half rise=1 td=$&t0
  meas tran f2 when v(s2on)=$&half fall=1 td=$&t0
  meas tran f1 when v(s1on)=$&half fall=1 td=$&t0
  meas tran r4 when v(s4on)=$&half rise=1 td=$&t0
  meas tran r3 when v(s3on)=$&half rise=1 td=$&t0
  meas tran f4 when v(s4on)=$&half fall=1 td=$&t5
  meas tran f3 when v(s3on)=$&half fall=1 td=$&t5
  meas tran rnext when v(s2on)=$&half rise=1 td=$&t8
  meas tran clkfall when v(clk)=$&clkhalf fall=1 td=25n
  meas tran clkrise when v(clk)=$&clkhalf rise=1 td=30n
  meas tran strise when v(strobe)=$&half rise=1 td=25n
  meas tran stfall when v(strobe)=$&half fall=1 td=30n
  let make_p1 = 1e9 * (r1 - r2)
  let make_p2 = 1e9 * (r3 - r4)
  let break_p1 = 1e9 * abs(f1 - f2)
  let break_p2 = 1e9 * abs(f3 - f4)
  let dead_p1p2 = 1e9 * (r4 - max(f1, f2))
  let dead_p2p1 = 1e9 * (rnext - max(f3, f4))
  let win1 = 1e9 * (f1 - r1)
  let win2 = 1e9 * (f2 - r2)
  let win3 = 1e9 * (f3 - r3)
  let win4 = 1e9 * (f4 - r4)
  let strobe_delay = 1e9 * (strise - clkfall)
  let strobe_release = 1e9 * (stfall - clkrise)
  if strise = 0
    let strobe_delay = 0
  end
  let dmin = min(min(make_p1, make_p2), min(dead_p1p2, dead_p2p1))
  let dmax = max(max(make_p1, make_p2), max(dead_p1p2, dead_p2p1))
  let wmin = min(min(win1, win2), min(win3, win4))

  * supply current, events every clock (8 to 10) and none (12 to 18)
  meas tran ievents avg i(VSUP) from=82n to=112n
  meas tran iidle avg i(VSUP) from=122n to=192n
  let supply_events = -1e6 * ievents
  let supply_idle = -1e6 * iidle

  * time with a P1 and a P2 command both above 30% of the supply
  let p1up = (v(s1on) gt third) | (v(s2on) gt third)
  let p2up = (v(s3on) gt third) | (v(s4on) gt third)
  let both = p1up & p2up
  meas tran overlap integ both from=5n to=705n
  let overlap_ns = 1e9 * overlap

  * every clock: whole event, nothing, or a partial one
  let whole = 0
  let none = 0
  let partial = 0
  let order_faults = 0
  let k = 0
  while k < 70
    let t1 = 10n * k + 2n + lag
    let t2 = t1 + 9n
    let t3 = t1 + 5n
    let t4 = t1 + 14n
    meas tran a1 integ v(s1on) from=$&t1 to=$&t2
    meas tran a2 integ v(s2on) from=$&t1 to=$&t2
    meas tran a3 integ v(s3on) from=$&t3 to=$&t4
    meas tran a4 integ v(s4on) from=$&t3 to=$&t4
    let w1 = 1e9 * a1 / $level
    let w2 = 1e9 * a2 / $level
    let w3 = 1e9 * a3 / $level
    let w4 = 1e9 * a4 / $level
    if w1 < 0.02 & w2 < 0.02 & w3 < 0.02 & w4 < 0.02
      let none = none + 1
    else
      if w1 > 0.1 & w2 > w1 & w3 > p2min & w4 > w3
        let whole = whole + 1
        meas tran e2 when v(s2on)=$&half rise=1 td=$&t1
        meas tran e1 when v(s1on)=$&half rise=1 td=$&t1
        meas tran b1 when v(s1on)=$&half fall=1 td=$&t1
        meas tran b2 when v(s2on)=$&half fall=1 td=$&t1
        meas tran e4 when v(s4on)=$&half rise=1 td=$&t3
        meas tran e3 when v(s3on)=$&half rise=1 td=$&t3
        if e1 < e2 | e3 < e4 | e4 < b1 | e4 < b2
          let order_faults = order_faults + 1
          echo "make order fault in clock $&k"
        end
      else
        let partial = partial + 1
        echo "partial event in clock $&k: widths $&w1 $&w2 $&w3 $&w4 ns"
      end
    end
    let k = k + 1
  end

  if $level = 0.95
    echo "make_p1_ns_low = $&make_p1"
    echo "make_p2_ns_low = $&make_p2"
    echo "dead_p1p2_ns_low = $&dead_p1p2"
    echo "dead_p2p1_ns_low = $&dead_p2p1"
    if whole = 0
      let wmin = 0
    end
    echo "window_min_low_ns = $&wmin"
    echo "overlap_low_ns = $&overlap_ns"
    echo "strobe_delay_low_ns = $&strobe_delay"
    echo "whole_events_low = $&whole"
    echo "partial_events_low = $&partial"
    echo "order_faults_low = $&order_faults"
  else
    let dead_min = min(dead_min, dmin)
    let dead_max = max(dead_max, dmax)
    let window_min = min(window_min, wmin)
    let partial_all = partial_all + partial
    let faults_all = faults_all + order_faults
    echo "make_p1_ns$tag = $&make_p1"
    echo "make_p2_ns$tag = $&make_p2"
    echo "break_skew_p1_ns$tag = $&break_p1"
    echo "break_skew_p2_ns$tag = $&break_p2"
    echo "dead_p1p2_ns$tag = $&dead_p1p2"
    echo "dead_p2p1_ns$tag = $&dead_p2p1"
    echo "window_s1on_ns$tag = $&win1"
    echo "window_s2on_ns$tag = $&win2"
    echo "window_s3on_ns$tag = $&win3"
    echo "window_s4on_ns$tag = $&win4"
    echo "overlap_ns$tag = $&overlap_ns"
    echo "strobe_delay_ns$tag = $&strobe_delay"
    echo "strobe_release_ns$tag = $&strobe_release"
    echo "supply_events_ua$tag = $&supply_events"
    echo "supply_idle_ua$tag = $&supply_idle"
    echo "whole_events$tag = $&whole"
    echo "empty_clocks$tag = $&none"
    echo "partial_events_sweep$tag = $&partial"
    echo "order_faults_sweep$tag = $&order_faults"
  end
end

* Closing edge search
* One fire in clock 1 is moved by bisection onto the edge where the filter latch closes, at
* 1.3 V and at 1.24 V, and every run must still give a whole event or none.
alterparam pattern=0
alterparam lateamp=1
foreach level 1.3 1.24
  alterparam supply=$level
  set lo = -0.4
  set hi = 0.4
  set runs = 0
  set search_partial = 0
  set shortest = 5
  while $runs < 18
    let mid = ($lo + $hi) / 2
    set middle = $&mid
    alterparam latedelay=$middle
    reset
    tran 20p 32n
    meas tran a1 integ v(s1on) from=12n to=21n
    meas tran a2 integ v(s2on) from=12n to=21n
    meas tran a3 integ v(s3on) from=17n to=26n
    meas tran a4 integ v(s4on) from=17n to=26n
    let w1 = 1e9 * a1 / $level
    let w2 = 1e9 * a2 / $level
    let w3 = 1e9 * a3 / $level
    let w4 = 1e9 * a4 / $level
    if w1 < 0.02 & w2 < 0.02 & w3 < 0.02 & w4 < 0.02
      set hi = $middle
    else
      set lo = $middle
      if w1 > 0.1 & w2 > w1 & w3 > 1 & w4 > w3
        if w1 < $shortest
          set shortest = $&w1
        end
      else
        let count = $search_partial + 1
        set search_partial = $&count
        echo "partial event at $level V, fire delay $middle ns: widths $&w1 $&w2 $&w3 $&w4 ns"
      end
    end
    let count = $runs + 1
    set runs = $&count
  end
  let edge = ($lo + $hi) / 2
  let partial_all = partial_all + $search_partial
  if $level = 1.24
    set tag = "_1v24"
  else
    set tag = ""
  end
  echo "closing_edge_ns$tag = $&edge"
  echo "closing_partial_events$tag = $search_partial"
  echo "closing_shortest_s1on_ns$tag = $shortest"
end

* Figures held to limits, over 1.3 V and 1.24 V
echo "dead_min_ns = $&dead_min"
echo "dead_max_ns = $&dead_max"
echo "window_min_ns = $&window_min"
echo "partial_events = $&partial_all"
echo "order_faults = $&faults_all"
.endc
.end
