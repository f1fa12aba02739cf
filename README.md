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
| halver_core | netlist/halver_core.spice | switches, CF array, balance capacitors, drivers, bootstraps, refresh PMOS, shifters, VOUTH pump, decoupling |
| halver_startup | netlist/halver_startup.spice | ladder, VMID, keepers, presets, M1 clamp, precharge, READY |
| halver_divider | netlist/halver_divider.spice | trimmed res_high_po divider and its tap tree |
| halver_comparator | netlist/halver_comparator.spice | StrongARM latch and SR stage |
| halver_phasegen | netlist/halver_phasegen.spice | metastability filter, P2 hold, starved-inverter non-overlap, strobe delay |
| halver_ctrl | rtl/halver_ctrl.sv | decision latch, synchronisers, start-up handshake; synthesised to sky130_fd_sc_hd by `make ctrl` |

## Results

The whole converter regulates on transistors at all three corners, with the controller simulated as the kit's cells. Every figure below is schematic, because no layout is drawn yet. Figures marked E come from `signoff run signoff/halver.toml` at commit 99f1cf1, except the no-load row, which comes from `signoff sim signoff/halver.toml idle --corner tt_27c_3v3` at the same commit. Figures marked B come from `signoff run signoff/blocks.toml` in the clean-clone run at commit 72ab914 (the blocks have not changed since), and figures marked C from the `signoff sim` runs named in doc/design_review.rst and doc/attempts.rst. The clean-clone `.ci/run` at commit 7b717b4 gave the same figures for every row. The rows that are not met stand in signoff/pending with their reasons.

| Row | Limit | tt_27c_3v3 | ss_m40c_3v0 | ff_85c_3v6 | Run |
|---|---|---|---|---|---|
| Average VOUT at 1 mA, code 8 | 1.22 to 1.38 V | 1.314 V | 1.308 V | 1.321 V | E |
| Largest error after trim, 3.0 to 3.6 V, -40 to 85 C | at most 40 mV | 19.3 mV | 93.4 mV | 11.8 mV | E |
| Largest error after trim, four mismatch samples at tt | at most 40 mV | 7.9 to 17.7 mV | | | E |
| Efficiency at 2 mA, 3.3 V | at least 60% (70% stretch) | 60.5% | 48.3% | 59.8% | E |
| Ripple at 3 mA | at most 90 mV | 59.9 mV | 46.0 mV | 76.8 mV | E |
| Load step 0.2 to 3 mA, undershoot | at most 60 mV | 20.5 mV | 30.7 mV | 17.7 mV | E |
| 2 MHz tone at 3 mA | at most -20 dB | -24.5 dB | -37.0 dB | -49.7 dB | E |
| Start-up to 95% at 1 mA | at most 2 us | 0.66 us | ends at 0.897 V | 0.48 us | E |
| Input current with no load | at most 80 uA | 26.3 uA | | | E |
| Controller outputs unknown after reset | 0 | 0 | | | E |

The largest voltage on any 1.8 V device, per run (limit 1.98 V):

| Run | tt_27c_3v3 | ss_m40c_3v0 | ff_85c_3v6 |
|---|---|---|---|
| Regulation | 1.84 V | 1.80 V | 1.92 V |
| Trim checks | 1.981 V | 2.35 V | 1.93 V |
| Efficiency | 1.84 V | 2.01 V | 1.92 V |
| Ripple | 1.84 V | 1.80 V | 1.94 V |
| Load step | 1.84 V | 1.80 V | 1.93 V |
| Supply tone | 1.84 V | 1.80 V | 1.95 V |
| Start-up | 1.92 V | no figure | 2.59 V |
| No load | 1.84 V | | |

At 27 C every typical run stays under 1.98 V. The trim checks at tt reach 1.981 V on S1b at -40 C, and the slow corner loses gate drive in the M1 domain at -40 C, which costs efficiency, the trimmed error at 3.3 V and S1b's stress. The start-up at ss stalls at 0.9 V because empty floating domains do not fill, and at ff leakage pulls M1 low at rest, so S1a sees 2.59 V before the first event. The benches other than start-up begin from a warm-up whose floating domains are set full (bench/warmup.sp).

| Block figure | Budget | Result | Run |
|---|---|---|---|
| Divider taps, codes 0, 8, 15 | -75, +5, +75 mV around 1.3 V | 1.2248, 1.3048 to 1.3052, 1.3745 to 1.3757 V | B |
| Precharge into VOUT, 0 to 1.3 V | 3.5 to 7 mA | 4.10 to 6.14 mA | B |
| READY threshold | 0.95 to 1.2 V | 1.036 to 1.172 V | B |
| Comparator decision on 1 mV | at most 2.5 ns | at most 1.53 ns (ss, VOUT 1.24 V) | B |
| Dead times, conduction windows | 0.15 to 0.4 ns, at least 4.2 ns | 0.17 to 0.39 ns, at least 4.30 ns | B |
| Charge per event, ss, VIN 2.9 V | at least 46 pC | 47.7 pC gross, 33.6 pC net | C (core_ladder) |
| VB at turn-on | at least 1.235 V | 1.06 V (M1) to 1.32 V (CB) at tt | C (core_ladder) |
| Gate drive per event | at most 9 pJ | 18.3 pJ at tt | C (core_ladder) |

![Regulation at typical](doc/regulation_tt.png)

The plot is the reg bench at tt_27c_3v3 (schematic, signoff sim), made by doc/plot_regulation.py.

CPU time: a converter bench takes about 3 CPU minutes per simulated microsecond at typical. In run E every bench but the no-load one had finished after 48 minutes on 8 cores, and the 14 us no-load run, which signoff starts last, takes about 35 minutes more on its own. That is over the 30-minute aim, and it stands in signoff/pending.

## Use

On a machine with the tools below, set up and run the converter at typical:

    python3 -m pip install -r requirements.txt && make all
    signoff sim signoff/halver.toml reg --corner tt_27c_3v3

Run the tests and the whole sign-off, as CI does:

    bash .ci/run

The test command is `make test signoff`: pytest on the measurement code, then `signoff run` on each configuration in signoff/, whole. The design review's longer converter runs are `make review` (review/review.toml), outside CI.

## Tools

The project needs ngspice, Yosys (with read_slang), Icarus Verilog, the sky130A PDK under PDK_ROOT, and `signoff`, the sign-off command of this machine (`signoff help`). signoff judges every row of the specification from the project's benches. Only a last line of SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed is listed in signoff/pending, with its reason.

## Layout of the tree

| Folder | Contents |
|---|---|
| netlist/ | one hand-written SPICE subcircuit per block, and the top level |
| rtl/ | the controller, its synthesis script and its reset test |
| bench/ | plain ngspice decks, one per row of the specification, and block benches |
| halver/ | measurements (efficiency, tone, ripple, undershoot, start-up, stress), the trim search and the netlist writers |
| sizing/ | device sweeps and the switch-width sweep, with their generated tables |
| signoff/ | the sign-off configuration, the locked rows and corners, and the pending list |
| doc/ | the design review table, the attempts at missed limits and the record of design failures |
| review/ | the design review's converter runs, run by make review |
| tests/ | pytest tests of the measurement code, with their inputs in tests/cases/ |
