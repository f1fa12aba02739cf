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

Results are added here as the runs that make them are completed. Every figure names its run and says whether it comes from the schematic, the extracted layout or the model. Rows that are not met yet stand in signoff/pending with their figure.

## Use

On a machine with the tools below, set up and run the converter at typical:

    python3 -m pip install -r requirements.txt && make all
    signoff sim signoff/halver.toml reg --corner tt_27c_3v3

Run the tests and the whole sign-off, as CI does:

    bash .ci/run

The test command is `make test signoff`: pytest on the measurement code, then `signoff run` on each configuration in signoff/, whole.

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
| doc/ | the design review table and the record of design failures |
| tests/ | pytest tests of the measurement code, with their inputs in tests/cases/ |
