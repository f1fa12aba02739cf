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
| halver_divider | netlist/halver_divider.spice | trimmed res_high_po divider and its tap tree |
| halver_comparator | netlist/halver_comparator.spice | StrongARM latch and SR stage |
| halver_phasegen | netlist/halver_phasegen.spice | metastability filter, P2 hold, starved-inverter non-overlap, strobe delay |
| halver_ctrl | rtl/halver_ctrl.sv | decision latch, synchronisers, domain-fill wait, RUN and the start-up handshake; synthesised to sky130_fd_sc_hd by `make ctrl` |

The controller raises RUN 32 clocks after READY, one clock before its first event can fire, and drops it two clocks after the last event once EN has fallen. While RUN is low the start-up block holds M1 at VMID, CT and M3 at VOUT and CB at ground, and each floating gate rests at its source through 100 kOhm. While the domains fill, DONE follows the comparator clock by clock, so the precharge holds VOUT at the threshold.

## Results

@@RESULTS@@

## Layout

layout/halver_core.py (gdstk) draws halver_core alone, 1438 x 758 um, and `make layout` writes build/gds/halver_core.gds. Each floating domain is one deep n-well tile with its switch, shifters, driver, refresh gate, refresh PMOS and bootstrap. The tiles of each stack (M1 over CT, M3 over VOUTH) are drawn alike. CF is 64 units of cap_mim_m3_1 in a ring of 36 dummies, the VOUT decoupling is 2500 nfet fingers under its MIM, and the P1 and P2 paths run on straps as wide as the switches, with VIN, VOUT and ground on met5.

![Core layout](doc/layout_core.png)

The core's drawn checks are review/core.toml, run by `make drawn`. In the clean-clone run at commit 4204ab7 the extraction (pex) passed with 9.19e4 fF of wiring, Magic's DRC crashed with signal 11 just after loading its CIF style, and an earlier run of the same GDS (commit 2c0af90) gave 0 DRC errors in both KLayout and Magic. Because that crash can fail a clean layout, the drawn checks run outside CI (signoff/pending, core_drawn_checks). LVS does not match yet: the schematic still carries its 121 ideal wire-load estimates, and the six 100 kOhm gate presets are not drawn; against the core at commit c332d1c every other device and net matched. The extracted high rails carry 0.6 to 1.7 pF to ground against the schematic's 0.2 to 0.3 pF estimates. Magic extracts each finger as a device (6,197 transistor fingers in an extraction made while drawing), which would make every converter bench several times slower, so halver/merge_fingers.py folds the fingers of each device back into one (277 transistors there) before a converter bench simulates the extraction. The converter's rows are therefore still judged on the schematic.

## Use

On a machine with the tools below, set up and run the converter at typical:

    python3 -m pip install -r requirements.txt && make all
    signoff sim signoff/halver.toml reg --corner tt_27c_3v3

Run the tests and the whole sign-off, as CI does:

    bash .ci/run

The test command is `make test signoff`: pytest on the measurement code, then `signoff run` on each configuration in signoff/, whole. signoff/halver.toml starts first, after the warm-up that builds its starting state, and signoff/blocks.toml runs beside it. Outside CI, `make review` runs the design review's converter runs (review/review.toml), `make drawn` the core's drawn checks (review/core.toml), and `signoff run review/ladder.toml` the core's ladder bench at 300 back-to-back and 300 isolated events.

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
