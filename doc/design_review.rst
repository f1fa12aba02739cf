Design review
=============

The plan of the halver was read against the specification before any circuit was drawn,
in three rounds of hand calculation, and again after the first whole-converter runs. The converter runs named below are in
review/review.toml (make review, outside CI) and their figures come from signoff sim on the
schematic; the other figures name their run. Run E is `signoff run signoff/halver.toml` at commit
99f1cf1 (schematic). Run F is `bash .ci/run` from a clean clone at commit 4204ab7 (schematic), and run H the same at commit 5e45a60. Runs K, M, V and W are those of the README. Each finding below gives the case that failed, how
serious it is, what the plan does about it, and the run that shows the fix. The status
column says what that run gives today.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 18 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - A chain of shared bootstrap capacitors left S1a with 0.45 to 0.59 VOUT of gate drive in steady pulse
       skipping, below threshold at ss and -40 C, so P1 moved no charge.
     - Breaks every row at ss
     - VOUTH is a static rail from a clocked doubler with a reservoir. CBH refreshes from VOUT, M3H and CTH
       from VOUTH in P2. Only CTH to M1H is shared (40 and 20 times the gate charge of S1a).
     - core_ladder bench (review/ladder.toml, outside CI): VB at every turn-on over 300 back-to-back and
       300 isolated events at ss_m40c_3v0, ff_85c_3v6 and ss at 3.6 V
     - open: no collapse at any corner, but VB of M1 is 1.03 V at ss and 0.99 V at ff against 1.235 V
       (core_ladder at commit 872ce86, doc/attempts.rst)
   * - 2
     - A refresh PMOS timed by its own domain's command conducts outside its phase in the CB and CT domains
       and ties two rails with different references.
     - Breaks rows
     - The CB and CT domains take both phase commands (seven shifter channels).
     - core_ladder bench, and every refresh PMOS named in stress_v
     - done in the netlist (nine shifter channels); refresh devices at most 1.79 V in the converter
       runs at every corner (run F)
   * - 3
     - Left alone, M1 and M3 follow CT by 15 to 26%, so S1b and S3a see 1.70 to 1.92 V at ff and 3.7 V, and
       more with larger bootstrap plates.
     - Risks the stress rows
     - MIM balance capacitors from CT to each midpoint, sized to its ground load.
     - stress_v with S1a, S1b, S3a, S3b named, in the ripple and loadstep benches at ff_85c_3v6
     - met in regulation: S1a, S1b, S3a and S3b stay at or under 1.77 V in the regulation, efficiency,
       ripple, load-step and tone runs at every corner (run F), and the trim checks reach 1.889 V at ss
       (2.35 V before); after a disable at ff S1b stays at 1.738 V (review_disable_p1 and p2)
   * - 4
     - A strobe at the falling edge sees only P1 of the running event and fires a second event back to back
       half the time at ff, 3.6 V and 3 mA.
     - Breaks ripple
     - Strobe about 2 ns after the falling edge, more VOUT decoupling, CF sized against both ends.
     - ripple bench at ff_85c_3v6 with the count of back-to-back events
     - met at every corner in run F: 58.8, 44.2 and 71.6 mV at tt, ss and ff, with 28, 108 and 21
       back-to-back events
   * - 5
     - Three dead times in series and a flip-flop's clock-to-output at 1.28 V left P1 1.7 to 3.2 ns at ss.
     - Risks loadstep
     - One dead time per transition, make order kept, P1 = CLK and FIRE from a transparent-low latch.
     - phasegen_block bench at every corner, conduction windows of at least 4.2 ns
     - met at VOUT 1.3 V (windows 4.30 to 4.80 ns, dead times 0.20 to 0.37 ns, schematic, signoff sim);
       at 1.24 V and ss the dead times reach 0.45 ns (open)
   * - 6
     - The precharge stopped at READY with empty domains, VOUT sagged to 0.45 V at ff, and a partial event put
       more than 1.98 V across S1a.
     - Breaks startup and its stress
     - The precharge stays on until the comparator first reports VOUT high. READY has hysteresis, latches
       power up off, and no event runs below 0.95 V.
     - startup bench at ff_85c_3v6 and ss_m40c_3v0: lowest VOUT after READY, stress_v with S1a named
     - open: at ff the start-up hands over in 0.48 us with 1.078 V the lowest VOUT after READY, but
       S1a sees 1.984 V; at tt and ss the cold start from empty domains ends at 1.126 and 0.855 V
       (run F, signoff/pending)
   * - 7
     - The planned runs came to about 490 CPU minutes.
     - Makes the plan unverifiable in CI
     - Benches start near steady state, the trim search is one reading and six checks, mismatch is four
       samples.
     - the whole sign-off in CI, with the CPU time of each bench in the README
     - open: about 87 minutes on 8 cores in the clean-clone run at commit 4204ab7, most of it the trim search and the no-load run, which signoff starts last (signoff/pending, ci_time)
   * - 8
     - Sixteen 10 mV steps from code 8 reached -80 and +70 mV.
     - Minor
     - Taps at -75 to +75 mV, code 8 at +5 mV.
     - divider bench over all 16 codes, signoff/blocks.toml rows divider_code0, 8 and 15
     - met at all three corners (schematic, signoff run of signoff/blocks.toml: code 0 at 1.2248 to
       1.2251 V, code 15 at 1.3745 to 1.3757 V, 10 mV steps)
   * - 9
     - The controller's slack was to be judged at 1.6 V and above, while it runs from VOUT.
     - Risks the meaning of the slack rows
     - The flow times ss_n40C_1v28 and ff_n40C_1v56.
     - ctrl_flow slack rows
     - not built
   * - 10
     - Gate drive, loss and peak current budgets did not close as first written.
     - Minor
     - Budgets restated (9 pJ a event after the third round), wires sized for the peak current, and the
       shifter capacitors' rating quoted in the datasheet.
     - eff bench printing efficiency; gate-drive energy per event from core_ladder
     - open: the core's drive is 17.4 pJ an event at ss and 20.1 pJ at ff (core_ladder), and drive
       with plate charge 29.1 pJ at tt in the converter (run F, doc/losses.rst)
   * - 11
     - "Conduction loss equals drive loss" has no balance point in pulse skipping.
     - Minor
     - The sweep is taken as loss per delivered charge against width, and the series time constant at every
       corner sets the width where it asks for more.
     - make tables (sizing/tables/switch_width.csv): loss per charge rises with width, so 300 um is set by
       the time constant
     - done

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 18 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 12
     - With a 3 mA load and 2.5 mA of precharge, VOUT never reaches V_READY and the controller stays in
       reset.
     - Breaks the main function at full load
     - Precharge 3.5 to 7 mA at every corner.
     - startup_block bench at 3 mA at every corner (signoff/blocks.toml rows precharge_empty,
       precharge_full, precharge_3ma, startup_3ma); the whole converter's run is review_startup_3ma
     - met on the block: precharge 4.10 to 6.14 mA, VOUT reaches 1.3 V with 3 mA in 1.06 to 2.51 us
       (schematic, run F, signoff/blocks.toml); review_startup_3ma on the whole converter was not run
       with the present core and start-up block (signoff/pending, review_runs)
   * - 13
     - At 2.9 V in, a 36 pF event carries 22 pC against 33 pC a clock, the loop saturates and passes the tone
       at about -10 dB.
     - Breaks supply rejection
     - CF 80 pF (after the third round), 1.5 nF of VOUT decoupling, the tone bench at 3 mA.
     - psrr bench at 3 mA at every corner; ripple bench at ff_85c_3v6
     - met at every corner in run F: -25.6, -27.0 and -43.5 dB at tt, ss and ff
   * - 14
     - A decision resolving as the decision latch closes gives a runt P1 that the shifters need not agree on.
     - Breaks the stress limit, rarely
     - A metastability filter after the held decision feeds every channel.
     - phasegen_block bench with FIRE moving at the closing edge and bisected onto it, counting
       events that are not whole
     - 0 partial events at every corner at 1.3 and 1.24 V (schematic, signoff sim of phasegen_block);
       the sweep of the comparator input through zero on the whole converter is open
   * - 15
     - M3's division was set for a rest level above VOUT, but P2 leaves M3 at VOUT; S3a reaches 2.08 V at the
       low capacitor corner.
     - Breaks the stress limit
     - M3 rests at VOUT through a keeper, with a division near 0.5.
     - S3a and S3b from M3 = VOUT and VOUT + 0.3 V at both capacitor corners
     - division set near 0.5 in the core; the run from M3 = VOUT + 0.3 V is not made (open)
   * - 16
     - EN falling during P1 with an asynchronous reset skips P2 and leaves CT and M3 high while VOUT empties.
     - Breaks the stress limit on disable
     - EN is synchronised and acts only between events.
     - review_disable_p1 and review_disable_p2 (make review)
     - open: at ff the started event completes with S1a at 1.854 V and S1b at 1.738 V in P1 and in P2
       (2.27 to 2.28 V before the presets), and at ss in P1 S1b stays at 1.71 V, but once VOUT has emptied
       a running CLK puts 2.013 V on the phase generator's input (review_disable_p1 and p2, signoff sim,
       schematic); the disables at tt and in P2 at ss were not run

Third round
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 18 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 17
     - In the start-up event that first fills the M1 domain, M1 follows CT to 2 VOUT and S1a sees 2.1 V after
       the next P2 edge.
     - Breaks startup_stress at ff
     - A diode clamp from VMID holds M1 at VMID less a threshold.
     - review_first_events_1ma and review_first_events_3ma (make review)
     - open: at ff and 1 mA S1a's largest voltage in the first ten events is 1.18 to 1.89 V
       (review_first_events_1ma, signoff sim); the start-up bench at ff reaches 1.984 V on S1a (run F)
   * - 18
     - A plain cross-coupled shifter for S3b swings 0 to 2 VOUT across its devices.
     - Breaks every stress row
     - S3b takes a capacitive shifter (or one cascoded at VOUT); the doubler's NMOS sit in a p-well on VOUT.
     - stress_v of every bench with the shifter and doubler devices named
     - met in the core: S3b's channel is a capacitive shifter, and the pump devices stay at or
       under 1.8 V (core_ladder)
   * - 19
     - CT preset to VMID while the divisions assume CT = M3 = VOUT puts up to 2.08 V across S1a in the first P2.
     - Breaks startup_stress and any re-enable
     - CT is preset to VOUT through a slow resistor.
     - review_reenable (make review)
     - open: CT's preset is now a switch to VOUT released by RUN; a re-enable after 1 us low at ff
       ends at 1.310 V with S1a at 1.854 V and S1b at 1.736 V, but the phase generator's clock input sees
       2.013 V (review_reenable_1us); the re-enables at ss were not run
   * - 20
     - VOUTH's reservoir to ground holds VOUTH near 2.3 V while a disabled macro's load empties VOUT.
     - Breaks the stress limit on disable
     - The reservoir sits between VOUTH and VOUT.
     - review_disable_p1 and review_disable_p2 at all three corners
     - met for S3b (1.37 to 1.43 V in the disable runs made before this round); other devices as in
       finding 16

Fourth round
------------

The first whole-converter runs, at the three corners on the schematic, gave findings 21 to 26;
one more reading of the revised plan by hand calculation gave 27 to 29. The status column's
efficiency figures come from `signoff sim` of the eff bench at commit 872ce86 with its starting
state rebuilt, the core's from core_ladder (review/ladder.toml, 300 back-to-back and 300 isolated
events) and the presets' from the startup_block bench in signoff/blocks.toml, all on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 18 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 21
     - At ss and -40 C the refresh chain leaves the M1 domain 1.06 to 1.08 V of VB, and its logic switches
       with 0.1 V of overdrive. S1a breaks late, M1 stays near VIN into P2 and S1b sees 2.35 V in the
       trim checks; efficiency is 48%.
     - Breaks trimmed, efficiency and their stress rows at ss
     - Floating-domain logic in nfet_01v8_lvt and pfet_01v8_lvt with 0.3 V of overdrive at the lowest VB;
       the chain's loss measured step by step.
     - trim and eff benches at ss_m40c_3v0 and 3.3 V; core_ladder at 300 back-to-back and 300 isolated
       events (review/ladder.toml)
     - open: S1a breaks 1.11 ns after its command at ss and 3.0 V (1.88 ns before), and the efficiency run at ss keeps S1b at 1.76 V (1.80 V stress, was 2.01 V), but VB of M1 is 1.03 V at ss and 0.99 V at ff against 1.235 V (core_ladder, doc/attempts.rst); efficiency at ss 50.0%
   * - 22
     - An empty M1, CT or M3 domain fills only through body diodes, so a cold start at ss stalls at 0.9 V,
       and every bench but start-up begins from domains set full by hand.
     - Breaks startup at ss and hides every cold case
     - Every domain fills in the preset state before the first event, which waits 32 clocks after READY.
     - startup bench from empty domains at every corner; the warm-up without domains set full
     - open: the fill paths were drawn up but left CT at 0.49 V and M1 at 0.33 V at ss and are not in the core; the controller waits 32 clocks and DONE holds VOUT at the threshold meanwhile; in the clean-clone run at commit 4204ab7 the cold start ends at 1.126 V at tt and 0.855 V at ss (it handed over in 0.66 us at tt in run E) and takes 0.48 us at ff; the warm-up still sets the domains full
   * - 23
     - With EN low at ff, 85 C and 3.6 V, leakage beats the 2 MOhm keepers, M1 rests at 1.43 V and S1a
       sees 2.59 V before the first event.
     - Breaks startup_stress at ff
     - Presets hold M1 at VMID, CT and M3 at VOUT, CB at ground and each floating gate at its source,
       ten times stiffer than the worst off leakage, released by RUN.
     - review run with EN held low for 20 us at ff, 85 C and 3.7 V; the start-up bench at ff
     - open: with EN and RUN low at the 3.7 V crest M1 sits 3 to 13 mV from VMID and S1a sees at most 1.85 V at ff (startup_block, rows m1_preset_empty and m1_preset_full); on the whole converter held low for 20 us at ff and 3.7 V S1a sees 1.871 V and S1b 1.818 V (review_hold_low), but M1's preset carries 311 nA of leakage and gives only 3.8 times that at 50 mV of error, against ten
   * - 24
     - After a disable at ff S1b reaches 2.27 V, and a re-enable 2.09 V.
     - Breaks the stress limit on disable and re-enable
     - The presets engage two clocks after the last P2 and every domain is emptied together.
     - review runs of disable in P1 and P2 and of re-enable
     - open: the presets engage 3 to 13 ns after RUN falls at ff (startup_block); EN falling in P1 and in P2 at ff leaves S1a at 1.854 V and S1b at 1.738 V (review_disable_p1 and _p2), but the phase generator's clock input sees 2.013 V once VOUT has emptied with CLK still running; emptying every domain together is not built (domain_empty); the re-enable runs at ss and the 10 and 50 us runs were not made
   * - 25
     - Drive takes 18.3 pJ an event against 9 pJ, and with about 450 uW of other losses the first cut
       gives 60.5% at tt and 48.3% at ss.
     - Leaves under a point of margin at tt before extraction
     - Budgets from a measured loss table; at least 63% on the schematic at every corner.
     - the loss table of doc/losses.rst; eff bench printing drive per event and per delivered pC
     - open: the loss table is doc/losses.rst; 61.2% at tt, 50.0% at ss and 58.8% at ff on the schematic; CF at 120 pF gave 62.8% at tt (doc/attempts.rst)
   * - 26
     - A whole CI run took about 86 minutes on 8 cores, and CI stops at 120 minutes.
     - Blocks every later landing
     - Windows as long as their measurements need, the long configuration started first with the
       others beside it.
     - the clean-clone .ci/run, with each bench's CPU time in the README
     - open: the regulation, efficiency and ripple windows are shorter, regulation and the trim checks average over whole event periods, and signoff/blocks.toml runs beside the converter's configuration; the clean-clone run at commit 4204ab7 took about 87 minutes, and run K at commit 1c04c76, with count-ended trim and no-load runs, 60.2 minutes, and run M at commit 5321ce9 56.3 minutes; the no-load run still starts last (README, signoff/pending ci_time)
   * - 27
     - The 2 MOhm leakers take 0.65 uA from each bootstrap, and over a 5 us gap VB falls 0.16 V, so S1a
       turns on near 0.9 V at ss and 3.6 V.
     - Breaks the bootstrap budget at ff and ss
     - Leakers removed (none under 20 MOhm); each domain's leakage at ff and 85 C within 0.05 VOUT C_boot / 6 us.
     - core_ladder: VB at the first turn-on after a 5 us gap at ff and 85 C and at ss and 3.6 V
     - open: leakers removed, 100 kOhm gate presets; leakage at ff is 881, 634 and 747 nA in CB, M1 and M3 against 217, 217 and 650 nA, and VB of M1 after a 5 us gap at ff is 0.845 V (0.689 V before)
   * - 28
     - The planned start-up's third P1 had S1b on and S1a off, and S1a saw about 2.1 V at 3.6 V.
     - Breaks startup_stress at ss, and at ff at the tone's crest
     - Domains full before the first event, so S1a and S1b make together from the first P1.
     - review cold starts at ss and ff, 1 and 3 mA, printing S1a's largest voltage in each of the first ten events
     - open: waits for the fill (finding 22)
   * - 29
     - Domains drain at unequal rates after a disable, so a re-enable 30 to 150 us later finds M1 and CB
       dead while CT is live, and S1a sees 2.0 to 2.3 V.
     - Breaks the stress limit on re-enable
     - Every domain is emptied together at disable.
     - re-enable after 1, 10, 50 and 200 us low at ss and ff
     - open: the domains are not emptied together (signoff/pending, domain_empty)

Fifth round
-----------

After the first drawn core and its cold starts, the review re-ran the start-up and efficiency benches, read
the netlists and timed the sign-off (30 to 35); one more reading by hand calculation gave 36 to 39.
The status column gives run H or the ladder bench (L) where they bear on the finding, and runs I and K (the clean-clone CI runs at commits 86d108e and 1c04c76) for CI time.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 18 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 30
     - With CT and M3 preset to VOUT, the CT and M1 domains fill only through refresh PMOS whose drivers power up off; at tt the cold start ran 73 weak events and ended at 1.126 V.
     - Breaks startup at tt and ss
     - Commanded fill: refresh latches power up on and are held through the fill; M1 fills from VIN.
     - startup bench from empty domains at every corner; review cold starts
     - open: not built; run H ends at 0.780 V at ss; at tt the start-up cycles and never regulates, from a VIN ramp and with VIN already present (L3); at ff 0.48 us, after one fall back under the band (run W in the README)
   * - 31
     - Two events fired at VOUT 0.83 V before READY in a cold start at tt; the controller has no reset.
     - Risks every stress row at start-up
     - FIRE gated by READY on transistors in the phase generator.
     - the cold starts, counting events before READY
     - open: not built (signoff/pending early_fire)
   * - 32
     - signoff's Magic DRC crashes in some runs on a clean GDS, and the whole drawn configuration was moved out of CI.
     - Every row naming the core goes unjudged
     - The core's configuration in CI, only the Magic DRC item as a 'tool:' row, KLayout standing in.
     - clean-clone .ci/run with LVS matched
     - open: drawn checks still outside CI, LVS not matched
   * - 33
     - A sign-off of about 440 CPU minutes, 87 minutes on 8 cores and over three hours on 2; the no-load run ends last and holds 15.6 GB.
     - Blocks landing on a smaller machine
     - Runs save only what they measure, about 2.5 GB each; 200 CPU minutes in all.
     - clean-clone .ci/run printing CPU minutes
     - open: run M took 56.3 minutes and 364.9 CPU minutes (run K 60.2 and 411.4, run I 143 and 726); runs still save every node (a 5 us no-load run held 2.5 GB, signoff sim at commit f812012)
   * - 34
     - The drawing's 0.6 to 1.7 pF per high rail gives 57.7% at tt against 61.2% on the schematic.
     - Breaks efficiency on the extraction
     - Extraction budgeted at 3 points; tiles as small as their devices; schematic at 64% or more.
     - efficiency on schematic and extraction at every corner
     - open: the extraction fails in the converter (L1); run H 60.4 / 51.6 / 56.7% on the schematic
   * - 35
     - lvt logic left M1 at 1.03 V of VB at ss, and an ss event moves 44.5 against 81.9 pC at tt.
     - Breaks efficiency at ss
     - Chain mended step by step, largest loss part first; series time constant next; higher VOUTH last, reviewed first.
     - ladder per-step split at ss and ff; efficiency at ss
     - open: split not built; VB of M1 1.032 V (L)
   * - 36
     - A refresh held to the end of its phase moves its reference, not its bootstrap, and holds a midpoint at the next make (S3a 1.85 to 1.96 V at ff).
     - Risks every stress row
     - Each refresh still opens before its switch breaks.
     - ladder split at ss and ff; stress_v naming every refresh PMOS
     - open: refresh timing unchanged; split not built (signoff/pending refresh_timing)
   * - 37
     - Filling M1H from VIN before CTH puts up to 2.75 V across the M1 refresh PMOS, and a refresh latch powering up on would turn S1a on.
     - Breaks stress in every cold start
     - M1 fills last through a path that stops at CTH + 1.5 V; switch latches power up off.
     - cold starts at ss and ff, 1 and 3 mA
     - open: not built (domain_fill)
   * - 38
     - Running every converter bench on schematic and extraction would take about 840 CPU minutes.
     - Blocks landing
     - Each row once per corner, on the extraction once the layout key is set; short trim and no-load windows.
     - clean-clone .ci/run printing CPU minutes
     - open: trim and no-load runs end on three event periods; 364.9 CPU minutes in run M against 200
   * - 39
     - At ss, 64% needs events about 90% settled while today's settle about 60%; two-clock events cost 3.7 mV a clock after a load step.
     - Risks efficiency at ss and the load step
     - Series time constant at ss first; events stretched only over clocks that decide not to fire.
     - efficiency at ss; load step at ss
     - open: 51.6% at ss in run H; no stretched events (signoff/pending event_settling)

Later findings
--------------

Findings from the converter's own runs after the fourth round, kept here with the run that shows them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 18 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - L1
     - The extracted core in the converter: S3b's shifter misses P2 in some events at every corner.
       A cold start at tt puts over 1.98 V across S1b.
     - Breaks trim, efficiency, stress
     - None yet
     - signoff/pending core_extracted, startup_stress
     - open
   * - L2
     - At 3 mA, 3.6 V and -40 C events paired on consecutive clocks (90.3 mV at tt, 93.7 mV at ff),
       because vfb lagged VOUT through the cold tap tree.
     - Breaks ripple
     - Compensation pair moved onto vfb
     - signoff/crossings.toml
     - met, run H
   * - L3
     - At tt a start-up cycles, from a VIN ramp and with VIN already present: each RUN rise fires
       every clock, VOUT falls to about 1.0 V, READY drops, and it never regulates. The 95% figure
       can still read 0.7 us.
     - Breaks start-up
     - None yet (domain_fill)
     - signoff/pending startup
     - open
