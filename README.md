# halver

The halver is a trimmed 2:1 switched-capacitor step-down converter, delivered as a hard macro on SKY130. It turns the 3.0 to 3.6 V pad rail into a regulated 1.3 V at 0.2 to 3 mA by pulse skipping on a 100 MHz clock. It is built only from 1.8 V devices, and none of them may see more than 1.98 V between any two terminals.

```
            VIN 3.0-3.6 V
               |
          S1a (M1) S1b          series phase P1:   VIN -> S1 -> CF -> S2 -> VOUT
               |                parallel phase P2: CF top -> S3 -> VOUT, CF bottom -> S4 -> GND
               CT ----+---- S3a (M3) S3b ----+
               |      |                      |
              CF 80 pF + balance caps        |
               |                             |
               CB ---- S2 -------------------+---- VOUT 1.3 V, 1 nF + on-macro 1.5 nF
               |                             |
               S4                     divider (trim) -> comparator (StrongARM)
               |                             |
              GND              controller (kit cells) -> phase generator -> level shifters
```

Every switch is an nfet_01v8 in its own isolated p-well, driven by an inverter chain that floats on the switch's source with a bootstrap capacitor charged to VOUT. The two switches that block VIN minus VOUT are stacks of two devices, whose midpoints M1 and M3 are set at every edge by MIM balance capacitors. Commands cross into the floating domains through capacitively coupled level shifters. A start-up block presets the plates and midpoints, precharges VOUT from VIN until the loop first reports VOUT high, and raises READY. The comparator, the phase generator and the controller run from VOUT.

| Cell | File | Contents |
|---|---|---|
| halver | netlist/halver.spice | top level, included by the benches |
| halver_core | netlist/halver_core.spice | switches, CF array, balance capacitors, drivers with lvt where they conduct between events, gate presets, bootstraps, refresh PMOS, shifters, VOUTH pump, decoupling; drawn by layout/halver_core.py |
| halver_startup | netlist/halver_startup.spice | ladder, VMID, keepers, presets of M1, CT, M3 and CB held while RUN is low, M1 clamp, precharge, READY |
| halver_divider | netlist/halver_divider.spice | trimmed res_high_po divider, its tap tree and the compensation pair on its output |
| halver_comparator | netlist/halver_comparator.spice | StrongARM latch and SR stage |
| halver_phasegen | netlist/halver_phasegen.spice | metastability filter, P2 hold, starved-inverter non-overlap, strobe delay |
| halver_ctrl | rtl/halver_ctrl.sv | decision latch, synchronisers, domain-fill wait, RUN and the start-up handshake; synthesised to sky130_fd_sc_hd by `make ctrl` |

The controller raises RUN 32 clocks after READY, one clock before its first event can fire, and drops it two clocks after the last event once EN has fallen. While RUN is low the start-up block holds M1 at VMID, CT and M3 at VOUT and CB at ground, and each floating gate rests at its source through 100 kOhm. While the domains fill, DONE follows the comparator clock by clock, so the precharge holds VOUT at the threshold.

## Results

The whole converter regulates on transistors at all three corners, with the controller simulated as the kit's cells. Every converter figure below is schematic. The core is drawn, and its extraction, simulated in the whole converter, fails: S3b's level shifter misses its P2 command in a share of events at every corner, so the trim, efficiency and device-stress rows fail on the drawn core. Figures marked K come from run K, `bash .ci/run` from a clean clone at commit 1c04c76 with an empty HOME (signoff run of signoff/halver.toml, signoff/crossings.toml and signoff/blocks.toml); the commits after it change documents and the pending list only. Figures marked H come from run H, the same at commit 5e45a60 with the longer windows of that time; the efficiency and start-up benches have not changed since and gave the same figures in run K, and the block benches have not changed since and signoff/blocks.toml passed in run K (20 rows met). Figures marked V come from run V, signoff sim at commit e00e93b of a deck that is not kept in the tree: the start-up bench with VIN ramped from 0 to 3.3 V in 0.1 us, EN raised 0.2 us after the ramp, no initial condition, 3.0 us after EN, at tt only. Figures marked W come from run W, signoff sim at commit ea84692 of the start-up bench with only its stop time moved from 2.5 to 5 us (a deck that is not kept in the tree), at tt and ff. Figures marked L come from the core's ladder bench (review/ladder.toml, signoff sim at commit 872ce86). The rows that are not met stand in signoff/pending with their reasons.

| Row | Limit | tt_27c_3v3 | ss_m40c_3v0 | ff_85c_3v6 | Run |
|---|---|---|---|---|---|
| Average VOUT at 1 mA, code 8 | 1.22 to 1.38 V | 1.316 V | 1.308 V | 1.321 V | K |
| Largest error after trim, 3.0 to 3.6 V, -40 to 85 C | at most 40 mV | 18.2 mV | 13.7 mV | 19.6 mV | K |
| Largest error after trim, four mismatch samples at tt | at most 40 mV | 17.9 to 21.5 mV | | | K |
| Error before trim, 3.3 V and 27 C (four samples 16.0 to 21.7 mV) | printed | 14.8 mV | 9.7 mV | 14.3 mV | K |
| Spread of the trimmed VOUT at 3.3 V alone | printed | 4.5 mV | 9.0 mV | 4.2 mV | K |
| Efficiency at 2 mA, 3.3 V | at least 60% (70% stretch) | 60.4% | 51.6% | 56.7% | H |
| Ripple at 3 mA | at most 90 mV | 55.5 mV | 32.0 mV | 72.4 mV | K |
| Ripple at 3 mA, 3.6 V and -40 C | at most 90 mV | 71.1 mV | 44.3 mV | 46.8 mV | K |
| Load step 0.2 to 3 mA, undershoot | at most 60 mV | 18.2 mV | 29.6 mV | 17.4 mV | K |
| 2 MHz tone at 3 mA | at most -20 dB | -28.4 dB | -36.2 dB | -38.9 dB | K |
| Start-up to 95% at 1 mA, EN raised with VIN already present | at most 2 us | fails: VOUT cycles as from a VIN ramp and does not come into regulation | ends at 0.780 V | 0.48 us | W; ss H |
| Start-up at 1 mA, cold from a VIN ramp | at most 2 us | fails: VOUT cycles between about 1.0 and 1.31 V and does not come into regulation | not run | not run | V |
| Input current with no load | at most 80 uA | 28.0 uA | | | K |
| Controller outputs unknown after reset | 0 | 0 | | | K |

The locked corners pair 3.6 V with 85 C and 3.0 V with -40 C, while the largest event comes at the highest VIN and the coldest die. The ripple row therefore also runs at 3.6 V and -40 C at every process in CI (signoff/crossings.toml), and the ripple bench was run once at every crossing of 3.0 and 3.6 V with -40 and 85 C (signoff sim at commit 7804cc2, schematic):

| Ripple at 3 mA (at most 90 mV) | 3.0 V, -40 C | 3.0 V, 85 C | 3.6 V, -40 C | 3.6 V, 85 C |
|---|---|---|---|---|
| tt | 34.5 mV | 30.3 mV | 72.5 mV | 70.7 mV |
| ss | the ss_m40c_3v0 corner above | 29.4 mV | 45.2 mV | 63.1 mV |
| ff | 20.8 mV | 21.6 mV | 46.9 mV | 72.8 mV |

The start-up fails at ss: an empty floating domain does not fill before the first event, and the cold start stalls below the regulation band. It fails at tt too, both for a cold start from a VIN ramp (run V) and with EN raised on VIN already present (run W): VOUT first reaches 95% about 0.7 us after EN, but each time RUN rises the events fire on every clock and pull VOUT down to about 1.0 V, READY and RUN fall, the start-up block lifts VOUT back to about 1.33 V, and this repeats about every 0.7 us, so the converter never hands over to the loop (the same cause, domain_fill). In run W RUN rises six times in 5 us and VOUT averages 1.137 V over the last 300 ns. At ff, with VIN already present, VOUT reaches 95% 0.48 us after EN, falls back under the band once, to 1.074 V, and stays within 1.22 to 1.38 V from 1.04 us after EN (run W). The start-up figure is the first crossing of 95% of the average VOUT over the last 300 ns, with that average asked to lie in 1.22 to 1.38 V; it does not show that VOUT stays in the band, and a run that cycles can read as a start-up of about 0.7 us when its last 300 ns fall in a high phase, as the 2.5 us start-up bench at tt does. Efficiency fails at ss and ff, and holds at tt with 0.4 points to spare. The M1 domain turns S1a on with about 1.0 V of VB, so at ss each event moves about half the charge that it moves at tt (45.4 against 81.3 pC) for the same drive.

The largest voltage on any 1.8 V device, per run (limit 1.98 V, run K):

| Run | tt_27c_3v3 | ss_m40c_3v0 | ff_85c_3v6 |
|---|---|---|---|
| Regulation | 1.839 V | 1.797 V | 1.917 V |
| Trim checks | 1.856 V | 1.846 V | 1.938 V |
| Efficiency | 1.842 V | 1.797 V | 1.917 V |
| Ripple | 1.842 V | 1.797 V | 1.937 V |
| Ripple at 3.6 V and -40 C | 1.865 V | 1.898 V | 1.934 V |
| Load step | 1.841 V | 1.797 V | 1.936 V |
| Supply tone | 1.841 V | 1.797 V | 1.944 V |
| Start-up | 1.890 V; from a VIN ramp 2.753 V (S1b, run V), fails | no figure | 1.992 V (S1a) |
| No load | 1.839 V | | |

Every run but the start-up stays under 1.98 V at every corner; the trim checks at ss, which reached 2.35 V on S1b before the floating logic moved to lvt, now reach 1.846 V. At ff the cold start puts 1.992 V across S1a while the domains fill in the first events. At tt the start-up bench, which raises EN with VIN already present, stays at 1.890 V, over 5 us as well (run W), but a cold start with VIN ramped up from 0 in 0.1 us puts 2.753 V across S1b 0.3 us after EN, and 2.098 V across S1a at the end of the ramp while EN is still low (run V). The benches other than start-up begin from the state of a warm-up whose floating domains are set full (bench/warmup.sp, written to bench/steady.inc by `make steady`).

The efficiency run meters each block's rails (bench/metered.inc), so its losses are measured by share. At 2 mA and 3.3 V, run H:

| Share | tt_27c_3v3 | ss_m40c_3v0 | ff_85c_3v6 |
|---|---|---|---|
| Ratio loss, (VIN - 2 VOUT) times the core's VIN charge | 877 uW | 1053 uW | 934 uW |
| Drive and plate charge from VOUT | 762 uW | 1301 uW | 944 uW |
| Drive per event, and per delivered pC | 30.1 pJ, 0.370 pJ/pC | 28.7 pJ, 0.632 pJ/pC | 32.6 pJ, 0.454 pJ/pC |
| Control from VOUT | 64 uW | 69 uW | 64 uW |
| VIN bias and ladder | 12 uW | 11 uW | 26 uW |

doc/losses.rst gives the table at typical against the plan's allocation, from the eff bench at commit 872ce86.

| Block figure | Budget | Result | Run |
|---|---|---|---|
| Divider taps, codes 0, 8, 15 | -75, +5, +75 mV around 1.3 V | within a quarter step at every corner | H |
| Precharge, READY, comparator, dead times and windows | the block rows of signoff/blocks.toml | all 20 rows met, SIGNOFF PASS | H |
| M1 less VMID while RUN is low, VIN 3.7 V | within 50 mV | 2.7 to 12.9 mV | H |
| VB at turn-on after 300 events, M1 / CT / M3 at ss | at least 1.235 V | 1.032 / 1.124 / 1.169 V | L |
| VB of M1 after a 5 us gap at ff | at least 1.235 V | 0.845 V | L |
| Leakage of the CB / M1 / M3 domains at ff | 217 / 217 / 650 nA | 881 / 634 / 747 nA | L |
| Gate drive, refresh and pump per event (VOUT held) | at most 9 pJ | 17.4 pJ at ss, 20.1 pJ at ff | L |

![Regulation at typical](doc/regulation_tt.png)

The plot is the reg bench at tt_27c_3v3 at commit 4681904 (schematic, signoff sim), made by doc/plot_regulation.py; it predates the present core.

CPU time: each converter run is one single-threaded ngspice, and `make signoff` prints each configuration's CPU minutes (user and system time of signoff and every simulation it waits for) and their sum. In run K, on this machine's 8 logical cores, with all three configurations started at once: signoff/halver.toml 372.2 CPU minutes in 60.0 minutes, signoff/blocks.toml 15.4 in 5.3, signoff/crossings.toml 23.8 in 47.1 (at the lowest priority), 411.4 CPU minutes in all, 60 minutes for the sign-off and 60.2 minutes (3,611 s) for the whole `bash .ci/run`, against the plan's 200 CPU minutes and the aim of 30 minutes (signoff/pending, ci_time). The trim points, the regulation run and the no-load run end 1 ns after the fourth event start after their settling time, so each averages three whole event periods; the ripple, load-step and tone windows are shorter than in run H; and CI reads the committed starting state instead of running the warm-up. The no-load run sets the end: at no load an event period is 2.1 us at tt, so its three periods took 6.4 us of simulation (0.03 to 6.41 us), and signoff starts it last, 34 minutes into run K, because its rows come last. For comparison, run H (commit 5e45a60, the longer windows and the warm-up) took 102 minutes and about 520 CPU minutes, and run I (commit 86d108e, the same benches) 143 minutes and 726 CPU minutes on a slower day, over the 120 minutes at which CI stops. The latest whole run, run M (a fresh clone at commit 5321ce9, empty HOME, the same benches), took 56.3 minutes (3,375 s) and 364.9 CPU minutes (signoff/halver.toml 326.1, signoff/blocks.toml 12.1, signoff/crossings.toml 26.7) and gave the same converter figures as run K. The per-run CPU minutes of each bench are not printed; a 2-core machine of this kind would need about 411 / 2, some 206 minutes, for run K's simulations, and about 182 for run M's.

## Layout

layout/halver_core.py (gdstk) draws halver_core alone, 1438 x 758 um, and `make layout` writes build/gds/halver_core.gds. Each floating domain is one deep n-well tile with its switch, shifters, driver, refresh gate, refresh PMOS and bootstrap. The tiles of each stack (M1 over CT, M3 over VOUTH) are drawn alike. CF is 64 units of cap_mim_m3_1 in a ring of 36 dummies, the VOUT decoupling is 2500 nfet fingers under its MIM, and the P1 and P2 paths run on straps as wide as the switches, with VIN, VOUT and ground on met5.

![Core layout](doc/layout_core.png)

The core's drawn checks are review/core.toml, run by `make drawn`. In the clean-clone run at commit 4204ab7 the extraction (pex) passed with 9.19e4 fF of wiring, Magic's DRC crashed with signal 11 just after loading its CIF style, and an earlier run of the same GDS (commit 2c0af90) gave 0 DRC errors in both KLayout and Magic. Because that crash can fail a clean layout, the drawn checks run outside CI (signoff/pending, core_drawn_checks). LVS does not match yet: the schematic still carries its 121 ideal wire-load estimates, and the six 100 kOhm gate presets are not drawn; against the core at commit c332d1c every other device and net matched. The extracted high rails carry 0.6 to 1.7 pF to ground against the schematic's 0.2 to 0.3 pF estimates. Magic extracts each finger as a device (6,197 transistor fingers in an extraction made while drawing), which would make every converter bench several times slower, so halver/merge_fingers.py folds the fingers of each device back into one (277 transistors there) before a converter bench simulates the extraction. The converter's rows are still judged on the schematic (Results).

## Use

On a machine with the tools below, set up and run the converter at typical:

    python3 -m pip install -r requirements.txt && make all
    signoff sim signoff/halver.toml reg --corner tt_27c_3v3

Run the tests and the whole sign-off, as CI does:

    bash .ci/run

The test command is `make test signoff`: pytest on the measurement code, then `signoff run` on each configuration in signoff/, whole. Every configuration starts at once from the committed starting state of the benches, bench/steady.inc, which `make steady` writes from the warm-up with a digest of the warm-up's inputs; a test fails when any of those inputs has changed since. signoff/blocks.toml runs beside signoff/halver.toml, and signoff/crossings.toml beside both at the lowest priority. `make signoff` ends by printing each configuration's CPU minutes (bash's time: signoff and every simulation it waits for) and their sum. Outside CI, `make review` runs the design review's converter runs (review/review.toml), `make drawn` the core's drawn checks (review/core.toml), and `signoff run review/ladder.toml` the core's ladder bench at 300 back-to-back and 300 isolated events.

## Tools

The project needs ngspice, Yosys (with read_slang), Icarus Verilog, Magic, netgen and KLayout (for the drawn checks), gdstk (from PyPI, in requirements.txt), the sky130A PDK under PDK_ROOT, and `signoff`, the sign-off command of this machine (`signoff help`). signoff judges every row of the specification from the project's benches. Only a last line of SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed is listed in signoff/pending, with its reason.

## Layout of the tree

| Folder | Contents |
|---|---|
| netlist/ | one hand-written SPICE subcircuit per block, and the top level |
| rtl/ | the controller, its synthesis script and its reset test |
| bench/ | plain ngspice decks, one per row of the specification, block benches, and the metered top level of the efficiency run (bench/metered.inc, written by halver/metered.py) |
| halver/ | measurements (efficiency, tone, ripple, undershoot, start-up, stress), the trim search, the netlist writers and the finger merge of the extracted core |
| layout/ | the core's gdstk script and its picture |
| sizing/ | device sweeps and the switch-width sweep, with their generated tables |
| signoff/ | the sign-off configuration, the locked rows and corners, and the pending list |
| doc/ | the design review table, the loss table, the attempts at missed limits and the record of design failures |
| review/ | the design review's converter runs (make review), the core's drawn checks (make drawn) and its ladder bench |
| tests/ | pytest tests of the measurement code, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
