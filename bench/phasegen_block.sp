* halver_phasegen windows, dead times, strobe delay and whole events
.include ../netlist/halver_phasegen.spice

.param supply=1.3

* Supply and clock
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
VFIRE fire 0 PWL(0n {supply*0} 10n {supply*0} 10.08n {supply*1} 40n {supply*1} 40.08n
+ {supply*0} 60n {supply*0} 60.08n {supply*1} 70n {supply*1} 70.08n {supply*0} 80n {supply*0}
+ 80.08n {supply*1} 110n {supply*1} 110.08n {supply*0} 201n {supply*0} 201.08n {supply*1} 210n
+ {supply*1} 210.08n {supply*0} 221.5n {supply*0} 221.58n {supply*1} 230n {supply*1} 230.08n
+ {supply*0} 241.7n {supply*0} 241.78n {supply*1} 250n {supply*1} 250.08n {supply*0} 261.8n
+ {supply*0} 261.88n {supply*1} 270n {supply*1} 270.08n {supply*0} 281.85n {supply*0} 281.93n
+ {supply*1} 290n {supply*1} 290.08n {supply*0} 301.9n {supply*0} 301.98n {supply*1} 310n
+ {supply*1} 310.08n {supply*0} 321.925n {supply*0} 322.005n {supply*1} 330n {supply*1} 330.08n
+ {supply*0} 341.95n {supply*0} 342.03n {supply*1} 350n {supply*1} 350.08n {supply*0} 361.975n
+ {supply*0} 362.055n {supply*1} 370n {supply*1} 370.08n {supply*0} 382n {supply*0} 382.08n
+ {supply*1} 390n {supply*1} 390.08n {supply*0} 402.025n {supply*0} 402.105n {supply*1} 410n
+ {supply*1} 410.08n {supply*0} 422.05n {supply*0} 422.13n {supply*1} 430n {supply*1} 430.08n
+ {supply*0} 442.075n {supply*0} 442.155n {supply*1} 450n {supply*1} 450.08n {supply*0} 462.1n
+ {supply*0} 462.18n {supply*1} 470n {supply*1} 470.08n {supply*0} 482.15n {supply*0} 482.23n
+ {supply*1} 490n {supply*1} 490.08n {supply*0} 502.2n {supply*0} 502.28n {supply*1} 510n
+ {supply*1} 510.08n {supply*0} 522.3n {supply*0} 522.38n {supply*1} 530n {supply*1} 530.08n
+ {supply*0} 542.5n {supply*0} 542.58n {supply*1} 550n {supply*1} 550.08n {supply*0} 563n
+ {supply*0} 563.08n {supply*1} 570n {supply*1} 570.08n {supply*0} 584n {supply*0} 584.08n
+ {supply*1} 590n {supply*1} 590.08n {supply*0} 601n {supply*0} 601.3n {supply*0.45} 610n
+ {supply*0.45} 610.08n {supply*0} 621n {supply*0} 621.3n {supply*0.55} 630n {supply*0.55}
+ 630.08n {supply*0} 641n {supply*0} 641.3n {supply*0.65} 650n {supply*0.65} 650.08n {supply*0}
+ 661n {supply*0} 661.3n {supply*0.75} 670n {supply*0.75} 670.08n {supply*0} 681n {supply*0}
+ 681.3n {supply*0.85} 690n {supply*0.85} 690.08n {supply*0} 710n {supply*0})

XPG vout 0 clk fire s1on s2on s3on s4on strobe halver_phasegen

* Loads
C1 s1on 0 50f ; level-shifter input and wiring, estimate
C2 s2on 0 50f ; level-shifter input and wiring, estimate
C3 s3on 0 50f ; level-shifter input and wiring, estimate
C4 s4on 0 50f ; level-shifter input and wiring, estimate
CSTB strobe 0 30f ; comparator strobe input, estimate

.tran 50p 710n

.control
set num_threads=1
save v(clk) v(fire) v(s1on) v(s2on) v(s3on) v(s4on) v(strobe) i(VSUP)

foreach level 1.3 1.24
  alterparam supply=$level
  reset
  run
  let half = $level / 2
  meas tran vio_level max v(clk) from=0 to=10n
  let clkhalf = vio_level / 2

  * regular events, clock 2 after clock 1
  meas tran r2 when v(s2on)=$&half rise=1 td=22n
  meas tran r1 when v(s1on)=$&half rise=1 td=22n
  meas tran f2 when v(s2on)=$&half fall=1 td=22n
  meas tran f1 when v(s1on)=$&half fall=1 td=22n
  meas tran r4 when v(s4on)=$&half rise=1 td=22n
  meas tran r3 when v(s3on)=$&half rise=1 td=22n
  meas tran f4 when v(s4on)=$&half fall=1 td=28n
  meas tran f3 when v(s3on)=$&half fall=1 td=28n
  meas tran rnext when v(s2on)=$&half rise=1 td=30n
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

  * supply current, events every clock (8 to 10) and none (12 to 18)
  meas tran ievents avg i(VSUP) from=82n to=112n
  meas tran iidle avg i(VSUP) from=122n to=192n
  let supply_events = -1e6 * ievents
  let supply_idle = -1e6 * iidle

  * every clock: whole event, nothing, or a partial one
  let whole = 0
  let none = 0
  let partial = 0
  let k = 0
  while k < 70
    let t1 = 10n * k + 2n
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
      if w1 > 1 & w2 > w1 & w3 > 1 & w4 > w3
        let whole = whole + 1
      else
        let partial = partial + 1
        echo "partial event in clock $&k: widths $&w1 $&w2 $&w3 $&w4 ns"
      end
    end
    let k = k + 1
  end

  if $level = 1.24
    set tag = "_1v24"
  else
    set tag = ""
  end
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
  echo "strobe_delay_ns$tag = $&strobe_delay"
  echo "strobe_release_ns$tag = $&strobe_release"
  echo "supply_events_ua$tag = $&supply_events"
  echo "supply_idle_ua$tag = $&supply_idle"
  echo "whole_events$tag = $&whole"
  echo "empty_clocks$tag = $&none"
  echo "partial_events$tag = $&partial"
end
.endc
.end
