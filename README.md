# halver

The halver is a trimmed 2:1 switched-capacitor step-down converter, delivered as a hard macro on SKY130. It turns a 3.0 to 3.6 V supply into a regulated 1.3 V at 0.2 to 3 mA, by pulse skipping on a 100 MHz clock, and is built only from 1.8 V devices, none of which may see more than 1.98 V between any two terminals.

The design is at an early stage. The trimmed feedback divider (netlist/halver_divider.spice) and a first draft of the Python measurement code (halver/) are in the tree. Nothing has been simulated as a whole converter yet, so there is no table of results. Every part that is not built, and every row of the specification not yet measured, stands in signoff/pending.

## Sign-off

The project is signed off by the `signoff` command, a tool the project needs on the machine (`signoff help`). Only a last line of SIGNOFF PASS is signed off. The configuration signoff/halver.toml and the CI script are not written yet.
