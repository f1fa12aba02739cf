Attempts at missed limits
=========================

Each attempt names what was changed and the figure it gave. Figures come from the core's
ladder bench (bench/core_ladder.sp, schematic, signoff sim), 40 events, VIN 2.9 V at
ss_m40c_3v0 (the 3.0 V corner less the tone's 100 mV) unless stated. Gross charge is what CF
hands to VOUT before the drive is taken from it.

Charge per event at ss and -40 C (budget 46 pC)
-----------------------------------------------

The first cut collapsed at back-to-back events (-11 pC) because the M1 domain lost its state.

1. M1 refresh PMOS from 120 to 240 um alone. Still collapsed at event 9 (-12 pC net).
2. Narrow PMOS fingers, refresh gates driven from each shifter's complementary output, the
   event doubler doubled with 100 pF fly capacitors, CTH 80 pF and M3H 60 pF, CT refresh delay
   of four inverters. No collapse, 44.0 pC gross.
3. Switches from 280 to 300 um (sizing/tables/switch_width.csv) and a 66 um driver pull-up.
   47.5 pC gross, M1's VB 1.07 V.
4. A cross-coupled start pair in the event doubler and the clocked doubler sized for ss.
   47.7 pC gross back-to-back and 48.3 pC isolated (33.6 and 34.1 pC net), VB of M1 1.083 V.

A diagnostic run with an ideal VOUTH gave 41.5 pC net and VB of M1 1.153 V, so the VOUTH
source is the largest single loss.

VB at every turn-on (budget 0.95 VOUT, 1.235 V)
-----------------------------------------------

1. CT refresh delay of two inverters. The CT refresh latch missed its set.
2. CTH 80 pF with M1H 40 pF. Collapsed again at event 15.
3. VOUTH reservoir from 130 to 180 pF. No change.
4. Event-doubler fly capacitors from 60 to 100 pF. VB of M1 up by 18 mV.

At typical the losses along the chain are 43 mV in the doubler (2 VOUT - VOUTH), 84 mV from
VOUTH to M3H, 43 mV from M3H to CTH and 72 mV from CTH to M1H, 242 mV against the 65 mV that
would leave M1 at 1.235 V. Each refresh equalises its two rails while its phase current still
flows, and the upstream rail droops while it supplies. The smallest change found is a VOUTH
domain of about 1.5 V, so that each upper domain lands at 1.25 V or more with every device
under 1.5 V. That is a change of the plan's VB = VOUT and needs its own review first.

Gate drive per event (budget 9 pJ)
----------------------------------

The cut in the tree takes 18.3 pJ at typical. An ammeter run at VIN = 2 VOUT showed 13.4 pC
a event from VOUT, of which 10.9 pC go to the event doubler's plate drivers.

1. Shifter coupling capacitors from 80 to 40 fF. The M1 domain lost its state at typical and
   stress reached 2.03 V. Rejected.
2. Pump at 1.5 times instead of two, 80 pF fly capacitors. 16.6 pJ, but VB of M1 fell to
   1.01 V at ss and the gross charge to 45.6 pC. Rejected.
3. As attempt 1 with 60 pF fly capacitors. 15.7 pJ, still broken.

With an ideal doubler the floor is about 7.4 pC from VOUT (9.6 pJ), because the four floating
switches' gate charge passes through the doubler and costs twice its value.

Efficiency at 2 mA and 3.3 V (at least 63% on the schematic)
------------------------------------------------------------

Figures from the eff bench at tt_27c_3v3 (schematic, signoff sim at commit 872ce86, starting state
rebuilt). The loss table is doc/losses.rst.

1. lvt logic in the floating domains and the rest leakers replaced by gate presets. 61.2%, 25.0
   events per us, 29.1 pJ of drive and plate charge an event for 81.9 pC delivered.
2. CF from 80 to 120 pF with the VOUT decoupling from 1.5 to 2.9 nF, switches unchanged. 62.8%,
   20.8 events per us, 30.3 pJ for 98.5 pC. The charge per event grew by a fifth, not a half,
   because the series time constant grows with CF and the events settle less. Not taken into the
   tree: it misses 63% at typical, and the larger decoupling slows the precharge ramp by half.

VB at every turn-on with lvt logic (budget 0.95 VOUT, 1.235 V)
-------------------------------------------------------------

From the ladder bench's 300 back-to-back and 300 isolated events (schematic, signoff sim of
review/ladder.toml; attempt 5 at commit c332d1c, 6 at 872ce86).

5. lvt for every device of a floating domain. The charge collapsed at ss (-4.1 pC net an event over
   300 events, VB of M1 0.995 V) and at ff (-19.9 pC, VB of M1 0.77 V).
6. lvt only where a device conducts between events, 100 kOhm gate presets in place of the 2 MOhm
   leakers, the M1 refresh at 300 um and L 0.18. S1a breaks 1.11 ns after its command at ss and
   3.0 V (1.88 ns before). VB at turn-on at ss and 3.0 V: CB 1.300, M3 1.169, CT 1.124, M1 1.032 V,
   VOUTH 1.247 V; at ff: M1 0.996 V; at ss and 3.6 V: M1 0.989 V. Net charge at ss and 3.0 V is
   39.3 pC back-to-back (45.8 pC before), because S1a no longer stays on into P2.
7. pfet_01v8 at L 0.18 for every PMOS that is off between events. Leakage fell, but at ss S1a made in
   2.38 ns and the charge fell to 21 pC. Rejected.

The chain's loss, step by step, doubler / VOUTH to M3H / M3H to CTH / CTH to M1H: 49 / 76 / 46 / 86 mV
at ss before the change and 53 / 78 / 45 / 92 mV after; at ff 54 / 97 / 49 / 104 mV; at ss and 3.6 V
53 / 79 / 45 / 135 mV. The last step is the largest. lvt logic does not close the chain, and the
remaining lever is a higher VOUTH, which changes the plan and waits for its own review.

Leakage of each domain at ff and 85 C (budget 0.05 VOUT x C_boot / 6 us)
--------------------------------------------------------------------------

From the droop of each bootstrap over the ladder bench's 5 us gap at ff_85c_3v6 (schematic).

1. First cut, 2 MOhm leakers and pfet_01v8 at L 0.15: CB 1314, M1 1291, M3 1387, CT 1208 and VOUTH
   3104 nA.
2. Leakers removed, gate presets, doubler PMOS at L 0.2: CB 881 (budget 217), M1 634 (217), M3 747
   (650), CT 662 (867) and VOUTH 741 nA (1408). VB of M1 at the first turn-on after the gap is
   0.845 V (0.689 V before).
3. Only the driver's final pull-up at L 0.18, 92 um. CB about 434 and M1 about 288 nA, but at ss S1a
   made in 2.18 ns and the charge fell to 31 pC. Rejected.

The CB, M1 and M3 domains stay over budget. The leakage is that of the pfet_01v8 at L 0.15 that are
off between events, and a longer L costs the make at ss.

CI time (the plan's 200 CPU minutes for a whole sign-off, and a .ci/run under 90 minutes)
-----------------------------------------------------------------------------------------

Each figure is a clean-clone `bash .ci/run` on this machine (8 logical cores), schematic.

1. Windows as long as their measurements need, regulation and trim checks over whole event
   periods, signoff/blocks.toml beside the converter's configuration: about 87 minutes at commit
   4204ab7, with the 14 us no-load run starting last.
2. A 250 ps time step: 28% less time, but wrong stress figures (doc/failures.rst). Rejected.
3. The no-load run first: ended by the out-of-memory killer at 15.6 GB (design review, finding 33).
4. signoff/crossings.toml at the lowest priority beside the converter's configuration: 102 minutes
   and about 520 CPU minutes in run H at commit 5e45a60; 143 minutes and 726 CPU minutes in run I
   at commit 86d108e with the same benches on a slower day.
5. The trim points, the regulation run and the no-load run end on a count of three whole event
   periods; shorter ripple, load-step and tone windows; the committed starting state instead of
   the warm-up in CI; every configuration started at once. At commit ab1a0b7: 67 minutes and
   428.4 CPU minutes (signoff/halver.toml 388.9, signoff/blocks.toml 14.0, signoff/crossings.toml
   25.5), but its event counter stopped one trim point early and the run failed (doc/failures.rst).
6. The same with the count taken in ngspice's control block (run K, commit 1c04c76): 60.2 minutes
   and 411.4 CPU minutes (signoff/halver.toml 372.2, signoff/blocks.toml 15.4,
   signoff/crossings.toml 23.8); every converter row gave the figures in the README.

The no-load run sets the end: at no load an event period is 2.1 us at tt, so its three periods
take about 6.4 us of simulation, and signoff starts it last because its rows come last.
