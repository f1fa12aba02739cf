Design failures
===============

Each failure met while the halver was designed, with its cause and the fix that was made.

Controller
----------

An asynchronous clear from EN
  The first controller draft cleared its enable synchroniser asynchronously when EN fell. That
  drops ARMED at any moment, including the closing edge of the decision latch, which is the hazard
  of a disable in the middle of an event. The controller now has no asynchronous reset. EN and
  READY pass two flip-flops on the rising edge, so arming only changes while the latch is closed,
  and EN held low for four clocks brings every output low, RUN included (rtl/tests/reset.sh, 0
  unknown outputs in 800 samples).

DONE stuck high from power-up
  DONE ends the precharge. Held in a plain flip-flop, a power-up value of 1 would stop the
  precharge before VOUT could supply the controller, and nothing would clear it. DONE is now
  cleared on every clock in which the controller is not armed.

Power stage
-----------

Bootstrap charge lost to the wells
  The well and shifter charge lifted with each domain jump took about 0.1 V from CBH in every P1.
  The deep n-well estimate was raised to 0.2 pF and the bootstraps were enlarged.

A clocked doubler too weak for VOUTH
  The cross-coupled doubler behaved like a 250 to 400 Ohm source, because of the losses while its
  plates crossed. A second doubler clocked by the events, with NMOS switched from the VOUTH domain,
  now supplies what the events take; the clocked one only fills VOUTH between READY and the first
  event. VOUTH still sits near 0.94 VOUT at back-to-back events.

Both pump plates low at idle
  Both flying nodes then rose to VOUTH, and the next plate swing would have put 3.9 V on them. The
  plates are now driven complementary from a latch.

Pump plates crossing in the wrong order
  The non-overlap let VOUTH empty in -10 mA spikes. The rising plate now leads by 0.3 ns, and each
  NMOS is held off until its own node has come down.

CT refresh opening too early
  The CT refresh opened while CT was still 0.3 to 0.7 V above M3 and emptied CTH into M3H. Its
  command is now s3on with the rising edge delayed by about 1 ns in the VOUT domain.

A delay chain inside a floating domain
  At 0.9 V of VB it stalled and never turned the M1 refresh on. Delays now sit in the VOUT domain.

S1a breaking late at low VB
  M1 stayed near VIN into P2 and S1b saw 1.93 V. A stronger VB chain fixed the typical corner. At
  ss and -40 C the M1 domain still fails (signoff/pending).

The M3 refresh gated by its own empty domain
  M3H only reached VOUTH less a diode drop (0.76 V across the domain), so S3a never turned on,
  and a start-up into 3 mA ended at 1.05 V. The refresh gates are now driven from each shifter's
  complementary output.

M1 domain collapse at ss and -40 C
  The PMOS threshold of about 0.95 V there weakened the M1 logic and refresh below about 1.1 V of
  VB, and the M1 refresh stayed on after S4 made, running backwards. A 240 um refresh with narrow
  fingers and 300 um switches hold the domain now (47.7 pC gross an event at 2.9 V).

Empty domains that do not fill (open)
  Each refresh gate powers up off with its latch, and the doubler's gated NMOS need a live VOUTH
  domain, so an empty M3, CT or M1 domain fills only through body diodes. A cold start therefore
  hands over to the loop only if the domains were already charged. The fix needs a fill path that
  does not depend on the receiving latch, for example a refresh forced on while that domain's VB
  is low. It is not built, and the benches start from a warm-up that begins with full domains.

S1a's gate at rest (open at ff)
  With EN low the ladder holds M1 near VIN/2 while the other plates rest near ground. The empty
  M1 domain had no DC path, M1H leaked 0.45 V below M1, and S1a's gate sat near 1.3 V, so S1a saw
  2.01 V from drain to gate at typical before the first event. A diode from M1 to the gate alone
  raised it by 30 mV only, because the driver's PMOS ties the gate to M1H. A 2 MOhm leaker from XH
  to X in the M1, CT, M3 and CB domains now holds each empty domain at its source, and the typical
  start-up peaks at 1.92 V, during the events (startup bench, run E of the README). At ff and 85 C the leakage of the 240 um refresh PMOS and of S1b still beats the
  2 MOhm keepers: M1 rests at 1.43 V instead of 1.8 V and S1a sees 2.59 V. A stiffer rest state for
  M1 is needed there.


A plain diode mirror with a fixed cascode gate
  At ss the output device had 0.3 V across it against 1.1 V on the diode, and the precharge gave
  2.3 to 2.6 mA. The reference is now cascoded by a device that shares the output cascode's gate.

Mixed lengths in the precharge stack
  A 0.25 um top device under a leakier 0.15 um cascode let the node between them fall, and the top
  device saw 2.36 V at ff with EN low. All three devices are now 0.15 um.

A floating reference cascode
  A leaky cascode over a long reference device put 1.98 V on the reference. A grounded-gate leaker
  was added and the cascode gate moved to 0.45 VIN.

A diode-biased cascode branch
  At ff its diodes conducted in the off state, and at turn-on the branch lagged the mirror and put
  2.14 V on the cascode. It was dropped.

The M1 clamp's well on M1
  S1 takes M1 to VIN in every P1, which forward-biased the clamp's well into its node (2.45 V rising
  to 2.98 V in 20 events). The well is tied to the clamp's own anode.

CT preset by a resistor alone
  CF ties CT to CB, so CT could not follow the 1 us ramp of VOUT and S1b would exceed 1.98 V.
  Ramp switches now hold CT and M3 at VOUT and CB at ground from enable until READY.

Ramp switches closing again when READY fell
  They pulled CB 0.11 V below ground and would close onto a running power stage. They now close
  once per enable.

DONE kicking the precharge gate
  DONE's rising edge lifted the gate node to 1.97 V. It has 0.2 pF of MIM now.

Comparator and phase generator
------------------------------

A StrongARM directly on VFB
  Its kickback moved VFB by 130 to 170 mV through the 40 kOhm tap tree and gave wrong decisions.
  A static cascoded preamp now sits in front, and the kickback is under 1.3 mV.

An SR stage with state-dependent load
  The two latch outputs were loaded unequally, which gave an offset that depended on the last
  decision. Equal buffer inverters now drive a NOR SR stage.

Preamp memory
  With 100 kOhm loads (1.5 ns) about 2 mV of the previous decision carried into the next. The
  loads are 72 kOhm and the pair is wider.

Weak regeneration at ss and -40 C
  The PMOS threshold of 0.87 to 1.1 V left the latch regenerating in weak inversion, taking 2.8 ns
  at 1.24 V. Restore loads that switch off once their side has won brought it to 1.45 ns.

Mirror-biased starved inverters
  Their delay spread 2.7 to 2.9 times between ss and ff, so the make delay fell to 0.14 ns at ff.
  The rising edges are now timed by a res_high_po resistor into a MIM plate (spread 1.4 to 1.8).

A resistor below the switch
  It made the delay cell a current source that depended on VGS. The resistor now sits above a
  switch in triode.

Unequal P1 and P2 windows
  A weak input PMOS made the windows differ by 0.35 ns at ss (s3on 4.15 ns). The PMOS was widened
  and the two clock phases aligned through a pass gate.

A slow strobe sense
  A plain inverter gave a strobe 3 to 5.6 ns after the falling edge at ss. The strobe is now a
  precharged node discharged through a resistor and sensed by a ratioed stage.

A runt P1 from the FIRE filter
  At ss the CMOS filter latch sat near 0.45 V for more than 4 ns and produced a runt on s2on
  alone, which the closing-edge bisection found. FIRE now passes only once the latch has resolved,
  and P2 takes the filtered output.

Filter latch current and overlap at low VOUT
  The strong latch loads drew 25 uA at ff and are now switched off once P1's window opens. At 1.1 V
  and ss the break path was slower than the make path and P1 and P2 overlapped by 0.3 ns; each
  phase now waits until the other's gates have released.

Divider
-------

Compensation before a slow tap tree
  The divider's 2.0 and 0.88 pF compensation pair sat on tap 8, before the tap tree. At -40 C
  the tree's gates pass 0.9 V with little drive, and vfb reached only 0.27 of a VOUT step within
  6 ns at tt (0.64 after 45 ns). At its strobe the comparator then saw almost none of the
  running event and fired the next clock too, so at 3 mA, 3.6 V and -40 C events paired on
  consecutive clocks and the ripple reached 90.3 mV at tt and 93.7 mV at ff (signoff/crossings.toml
  at commit 9782209). The pair now sits on vfb, with its bottom plate set to 0.86 pF so that the
  step ratio matches the DC ratio at code 8 with the comparator's input included (0.6886 against
  0.6884). The starting state of the benches leaves vfb and the tree to the operating point, so
  that a trim check at another code does not start with vfb at code 8's level on 2.9 pF. With the
  pair on vfb the ripple at 3.6 V and -40 C is 72.5 mV at tt, 45.2 mV at ss and 46.9 mV at ff
  (signoff sim at commit 7804cc2). The same runs before and after the change give efficiency at
  2 mA and 3.3 V of 50.0 and 51.6% at ss and 58.8 and 56.7% at ff, and a cold start at ss that
  ends at 0.855 and 0.780 V. At tt the clean-clone run H gives 60.4% (61.2% in run F).

Measurements
------------

A starting state that went stale
  The benches start from .ic cards for every node of a regulating run. Each change of a netlist
  renamed some nodes, and ngspice's "IC on non-existent node" voids the run. The state is now made
  by `make steady` from bench/warmup.sp before every sign-off run. A warm-up that only used
  .nodeset started with empty M1 and CT domains, so the warm-up sets the plates, rails and shifter
  latches with .ic.

READY detected at the enable edge
  The start-up measurement took READY's edge at half of VOUT, which READY's millivolts crossed
  while VOUT was still near zero, and it reported 0.004 V as the lowest VOUT after READY. The edge
  is now taken at half the final VOUT.

Yosys's SPICE writer
  write_spice guesses the pin order of kit cells and leaves out their supply pins. The controller's
  netlist is written by halver/logic_spice.py instead, which connects each pin by name against the
  kit's .subckt line.

A test input that git ignored
  The garbled raw file of the tests was named with the .raw ending, which the project ignores
  as waveform output, so a clean clone had no such file and the test failed there. The case is now
  tests/cases/garbled_raw.txt.

A start-up judged against its own final value
  Start-up time was taken to 95% of the value that VOUT ends at, so a cold start that stalled at
  0.9 V at ss counted as a fast start-up (0.51 us). A final VOUT outside the regulation band of
  1.22 to 1.38 V now fails the start-up bench with its value.

A no-load run too short for its average
  At no load events are microseconds apart. The 9 us run held three event starts after 1 us, two
  whole periods against the three that the idle average needs, so the row gave no value. The run is
  14 us now.

Measures that find nothing
  The phase generator's low-supply pass finds no edges at 0.95 V and ss, where the generator
  stops, and ngspice's failed measures voided the whole run. The bench lists them as may_fail,
  and prints zero windows and a partial event for that case, so the stop is still counted.

One failing configuration hiding the next
  make signoff stopped at the first configuration that failed, so the converter rows were never
  run after a block row failed. It now runs every configuration and fails at the end.


A sign-off run out of memory
  The trim bench ran three of its checks at once, and signoff runs it at the three corners and four
  samples together, so 21 simulations of about 1 GB each filled the 23 GB of the machine and a
  no-load run beside them was killed. The trim bench now runs its checks one at a time.

A precharge left on through the domain fill
  The controller's fill wait of 32 clocks after READY kept DONE low, so the precharge's 3.5 to 7 mA
  went on lifting VOUT for 320 ns, about 0.6 V on 2.5 nF. The warm-up began from VOUT at 1.33 V and
  reached 1.5 V before the first event, and the comparator's input pair saw 2.79 V (reg bench at
  tt, schematic, signoff sim). While the domains fill, DONE now follows the comparator clock by
  clock, so the precharge holds VOUT at the threshold; once the controller is armed DONE is sticky
  as before.

lvt pull-ups that leak and load
  The first cut put every stage of the floating logic in lvt. At ff and 85 C pfet_01v8_lvt leaks
  300 nA/um at L 0.35 (50 at L 0.5, 4.8 at L 1), and at L 1 it is no stronger at VB 1.05 V and ss
  than pfet_01v8 at L 0.18, with about five times the gate. The shifter latches lost their state in
  the P1 jumps, S1a made 2.2 ns after its command, and over 60 back-to-back events at ss the charge
  fell from 60 to 24 pC and then below zero (core_ladder). lvt now stands only where a device
  conducts between events, so every break runs through lvt devices and the pull-ups that are off
  between events stay pfet_01v8.

Unequal latch pull-ups for the power-up skew
  A p-side pull-up stronger than the n-side one, meant to bring an empty domain up with its switch
  off, turned S1b off in the CT jump at ss and -40 C. The pull-ups are equal again and small gate
  capacitors from the latch nodes skew the power-up.

nfet_01v8_lvt at L 0.25
  Above 1.2 V of VB it is weaker than nfet_01v8 at L 0.15, and S2's make slowed from 0.94 to
  1.26 ns. The lvt NMOS are at L 0.15.

A VOUTH rail leaking through the doubler
  The event doubler's 360 um PMOS at L 0.15 leaked 3.3 uA from VOUTH at ff and 85 C. They are 500 um
  at L 0.2 now, and VOUTH leaks 0.74 uA (core_ladder, 5 us gap).

Start-up block
--------------

A preset gate clamped by its own floor diode
  With EN low at ff the floor diode of the preset gate had its well on its source, which
  forward-biased into VOUT and held the gate at 0.55 V. The well is on VOUT now.

A preset gate that crept on in regulation
  At ff the weak hold lost to the 5 MOhm ladder and the preset gate crept to 1.63 V with RUN high.
  The ladder is 15 MOhm and the hold 0.3 uA.

An M1 rail pulled low by a short sink
  The rail's sink at L 0.15 lowered its threshold under 1.8 V of drain, and its idle current pulled
  the rail 287 mV low at ff with VOUT at 0, so S1a saw 2.14 V. The sink and its replica are at L 0.5,
  and the rail resistor is trimmed to cancel the replica's current.

Long-channel holds in series
  Stacks of 20 um long devices spiked to 29 V in transient and broke the operating point at ss.
  Each hold is one 15 um long device with a source resistor.

Hold nodes lifted by RUN's edge
  RUN's edge coupled floating hold nodes up to 2.8 V, which put up to 3.2 V across a pulse sink.
  Each hold node carries 0.3 pF.

A slow re-engage
  With 15 MOhm ladders the presets came back about 5 us after RUN fell. In a 3 mA disable at ss the
  CT preset came on late and hard, CB went to -0.35 V and S1b reached 1.864 V. A 3 pF kick on the
  preset gate and rail-driven pull-ups bring CT back in 3 to 7 ns and M1 in 13 ns at ff.

A bistable preset ladder
  A positive-feedback ladder with a weak starter came up released at ss with EN low, and CT sat at
  0.35 V at READY. It was taken out.

CB lifted with CT during the precharge
  At ss CB followed CT to 0.5 V while the precharge lifted VOUT, because CB's preset ran from VOUT.
  A small CB preset driven from EN holds it from the start.

The EN inverter kicked below ground
  Kicked nodes pulled the EN inverter's gate and output below ground, and it saw 1.985 V at ff. The
  long gates take a buffered copy of RUN, the inverter's output carries 0.2 pF and the EN-driven
  preset is smaller.

A sink cascode gate too high
  With its gate at 0.7 VIN the sink's cascode saw 1.91 V from gate to source while off. Its gate is
  on the 0.53 VIN tap, with two cascodes.

A starting state out of date
  The committed starting state named nodes that a changed netlist no longer had, and every warm
  bench stopped on ngspice's warning. CI builds the starting state from the warm-up before the
  converter's benches, and the committed copy is regenerated with each netlist change.

A held-low review run with the clock running
  EN held low for 20 us with CLK toggling took over 17 CPU minutes. The clock pin is held low in
  that run, since nothing clocks while the macro is disabled.

A cold start at typical that no longer hands over
  With the lvt floating logic, the gate presets in place of the rest leakers and the presets
  released by RUN, the cold start at tt ends at 1.126 V and does not come into regulation (start-up
  bench, clean-clone run at commit 4204ab7); it handed over in 0.66 us at tt before. The domains
  start empty and fill only in the first events, through body diodes, and the fill paths that
  would fill them before the first event are not in the core yet. The cause of the stall at tt
  was not traced further in this run.

A cold start from a VIN ramp that cycles at typical
  With VIN ramped from 0 in 0.1 us and EN raised 0.2 us later, VOUT first reaches 95% about 0.7 us
  after EN, but each time RUN rises the events fire on every clock, VOUT falls to about 1.0 V,
  READY and RUN fall, and the cycle repeats about every 0.7 us (signoff sim at commit e00e93b, tt,
  schematic). S1b sees 2.753 V in it. The cause is the same: the domains are not filled before
  the first events. No fix is built yet. With EN raised on VIN already present the start-up at
  tt cycles the same way (run W in the README, schematic); the 2.5 us start-up bench ends in a
  high phase of a cycle and reads 0.67 us, so it does not show the failure. The start-up
  measurement asks only the last 300 ns to lie in the band; a check that VOUT stays in the band
  after its first crossing is not built.

Measurement
-----------

An efficiency measured on a discharging output
  A warm bench started from a state that no longer matched the core ran with its power stage moving
  no charge, and the efficiency run printed 4317% from the decoupling's discharge. An efficiency
  above 100% now fails the measurement.

A coarser time step for CI
  With `.tran 250p` the regulation run took 28% less time than with 100p, but a latch node inside a
  kit cell swung to -1.16 V and the stress check reported 2.54 V (2.84 V in the efficiency run),
  where the 100 ps run gave 1.84 V (reg and eff benches at tt, signoff sim at commit 3aa8363). The
  benches keep 100 ps, and CI time is cut by shorter windows instead. With `.tran 1n` the
  regulation run at tt took 29% less time but read 1.326 V against 1.315 V and 2.60 V of stress;
  with Gear integration, at 1 ns and at 200 ps, VOUT came within 1.7 mV and the stress within
  18 mV, but the runs took as many Newton iterations as the 100 ps trapezoidal run and saved 5 to
  11% of the time (signoff sim at commit f812012, tt).

A window that starts before the output settles
  The benches start from the state of a 1 mA run. Moving the efficiency window's start from 0.6 us
  to 0.3 us gave 58.7% at tt against 60.4%: events delivered 2.09 mA into a 2 mA load, so part of
  the input charged the output's capacitance (signoff sim at commit f812012, tt, schematic). The
  efficiency window keeps its start at 0.6 us; the windows that were shortened for CI (regulation,
  trim points) start where 1 mA runs had settled to within 1.6 mV.

An event counter that counted ripple
  The first count-ended runs counted events with a behavioural source that added up every rise of
  S1ON. At ss, 3.0 V and 85 C events came in pairs one clock apart, S1ON rang near its top in the
  second, the counter took that event as 1.55, and the trim point stopped after three event starts;
  its measurement failed on the count (clean-clone CI run at commit ab1a0b7). The runs now count in
  ngspice's control block, S1ON falling through 0.3 V and then rising through 0.65 V, end 1 ns after
  the last rise, and never resume past the analysis's end, where a resume would start a new run.

Extracted core
--------------

One device a finger
  Magic extracts each finger of a transistor as a device of its own, 6,197 in an extraction of the
  core made while drawing against the schematic's few hundred, which would make every converter run
  several times slower. halver/merge_fingers.py folds the fingers that share all four nets, model,
  length and finger width back into one device with nf, as the schematic draws it.
