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

The whole converter regulates on transistors, with the controller simulated as the kit's cells. In the first whole run it collapsed at the slow corner, where the upper floating domains ran short of gate drive, and it exceeded 1.98 V on some devices at the fast corner. After the core's second cut, the regulation bench of the last run (marked D, `make test signoff` from a clean clone at commit 72ab914, of which only the regulation bench had finished at this writing) holds VOUT at all three corners. Every figure below is schematic (no layout is drawn yet). Figures marked A come from the first whole `signoff run signoff/halver.toml` (commit 9ca1f1c). Figures marked B come from the blocks' benches in `signoff run signoff/blocks.toml` within the last run (D), which passed all 18 of its rows. Figures marked C come from `signoff sim` runs named in doc/design_review.rst and doc/attempts.rst. The rows that are not met stand in signoff/pending.

| Row | Limit | tt_27c_3v3 | ss_m40c_3v0 | ff_85c_3v6 | Run |
|---|---|---|---|---|---|
| Average VOUT at 1 mA, code 8 | 1.22 to 1.38 V | 1.314 V | 0.62 V | 1.322 V | A |
| Average VOUT at 1 mA, code 8 | 1.22 to 1.38 V | 1.314 V | 1.309 V | 1.321 V | D |
| Largest voltage on a 1.8 V device, regulation | at most 1.98 V | 1.83 V | 1.80 V | 1.92 V | D |
| Efficiency at 2 mA, 3.3 V | at least 60% (70% stretch) | 63.5% | no event | 61.3% | A |
| Ripple at 3 mA | at most 90 mV | 59.7 mV | 795 mV | 79.0 mV | A |
| Load step 0.2 to 3 mA, undershoot | at most 60 mV | 22.1 mV | 786 mV | 73.7 mV | A |
| 2 MHz tone at 3 mA | at most -20 dB | -28.5 dB | -8.8 dB | -39.2 dB | A |
| Start-up to 95% at 1 mA | at most 2 us | 0.61 us | 0.44 us | 0.46 us | A |
| Largest voltage on a 1.8 V device, regulation | at most 1.98 V | 1.83 V | 1.80 V | 2.34 V | A |
| Largest voltage on a 1.8 V device, start-up | at most 1.98 V | 1.94 V | 1.981 V | 2.44 V | A |
| Controller outputs unknown after reset | 0 | 0 | | | A |

The start-up figures of run A hide a fault that later runs found: an empty M1 or CT domain does not fill by itself, so a cold start does not hand over to the loop, and the converter benches start from a warm-up whose domains are set full (bench/warmup.sp). The trim search, the no-load current and the model rows have no figure yet.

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

CPU time: a converter bench takes about 3 CPU minutes per simulated microsecond at typical, and the first whole sign-off took 240 CPU minutes (55 minutes on 8 cores, with the trim search failing early). That is over the 30-minute aim, and it stands in signoff/pending.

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
