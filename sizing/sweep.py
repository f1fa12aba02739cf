"""Sizing tables of nfet_01v8 and pfet_01v8 from ngspice sweeps, and the switch-width sweep.

Writes, for each corner, gm/ID against current density, on-resistance times width, gate
charge per width and the delay of a fan-out-of-4 inverter at the VOUT supply, then sweeps
the power-switch width for loss per delivered charge at 2 mA and 3.3 V.

    python3 sizing/sweep.py            (make tables)
"""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
CORNERS = {"tt_27c": ("tt", 27), "ss_m40c": ("ss", -40), "ff_85c": ("ff", 85)}
DEVICES = ("nfet_01v8", "pfet_01v8")
DRIVE_V = 1.3          # every floating domain has VB = VOUT
LENGTH_UM = 0.15
WIDTH_UM = 10           # wide enough that the per-width figures hold for the switches
FO4_PN = 2.0           # inverter PMOS over NMOS width

# Switch-width sweep, the plan's operating point
CF_F = 80e-12
VIN_V, VOUT_V, LOAD_A, CLOCK_HZ = 3.3, 1.3, 2e-3, 100e6
WINDOW_S = 4.2e-9      # least conduction window per phase
TAU_MAX_S = 1.1e-9     # series time constant at every corner
SWITCHES_IN_SERIES = 3
SWITCHES = 6
DRIVER_OVERHEAD = 1.35  # driver chain, shifter and refresh charge on top of the switch gate, fan-out 4 taper


class SweepError(Exception):
    pass


def deck(device, process, temp, kit):
    nmos = device.startswith("n")
    sign = 1 if nmos else -1
    model = f"sky130_fd_pr__{device}"
    geometry = f"w={WIDTH_UM} l={LENGTH_UM} ad={0.29 * WIDTH_UM:.3g} as={0.29 * WIDTH_UM:.3g} pd={2 * WIDTH_UM + 0.58:.4g} ps={2 * WIDTH_UM + 0.58:.4g}"
    return f"""* {device} sizing sweeps at {process} {temp} C
.lib {kit} {process}
.temp {temp}
XM d g 0 0 {model} {geometry}
VD d 0 {sign * 0.65}
VG g 0 0
XQ qd qg 0 0 {model} {geometry}
VQD qd 0 0
VQG qg 0 pwl(0 0 1n {sign * DRIVE_V})
* fan-out-of-4 inverter chain at {DRIVE_V} V
VDDI vddi 0 {DRIVE_V}
VIN in 0 pulse(0 {DRIVE_V} 1n 50p 50p 2n 4n)
XN1 a in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1 a in vddi vddi sky130_fd_pr__pfet_01v8 w={FO4_PN} l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 b a 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2 b a vddi vddi sky130_fd_pr__pfet_01v8 w={4 * FO4_PN} l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN3 c b 0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XP3 c b vddi vddi sky130_fd_pr__pfet_01v8 w={16 * FO4_PN} l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XN4 e c 0 0 sky130_fd_pr__nfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58
XP4 e c vddi vddi sky130_fd_pr__pfet_01v8 w={64 * FO4_PN} l=0.15 ad=37.12 as=37.12 pd=256.58 ps=256.58
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc VG 0 {sign * 1.8} {sign * 0.01}
let id = abs(i(VD)) / {WIDTH_UM}
let gm = abs(deriv(id))
wrdata gmid.txt id gm
alter VD dc = {sign * 0.05}
alter VG dc = {sign * DRIVE_V}
op
let ron = abs(0.05 / i(VD)) * {WIDTH_UM}
echo "ron_ohm_um = $&ron"
tran 5p 2n
meas tran qgate integ i(VQG) from=0 to=2n
let qabs = abs(qgate) / {WIDTH_UM}
echo "qgate_fc_per_um = $&qabs"
tran 2p 9n
meas tran afall when v(a)={DRIVE_V / 2} fall=1
meas tran brise when v(b)={DRIVE_V / 2} rise=1
meas tran arise when v(a)={DRIVE_V / 2} rise=1
meas tran bfall when v(b)={DRIVE_V / 2} fall=1
let fo4 = ((brise - afall) + (bfall - arise)) / 2
echo "fo4_ps = $&fo4"
quit
.endc
.end
"""


def run(text, folder):
    path = Path(folder, "sweep.sp")
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"(?im)^\s*error|could not find|aborted", log):
        raise SweepError(f"ngspice failed in {folder}:\n{log[-2000:]}")
    figures = {}
    for name in ("ron_ohm_um", "qgate_fc_per_um", "fo4_ps"):
        match = re.search(rf"^{name} = (\S+)", log, re.M)
        if not match:
            raise SweepError(f"ngspice printed no {name} in {folder}")
        figures[name] = float(match[1])
    figures["qgate_fc_per_um"] *= 1e15
    figures["fo4_ps"] *= 1e12
    rows = []
    lines = Path(folder, "gmid.txt").read_text().split("\n")
    for line in lines[1:]:
        words = line.split()
        if len(words) == 3:
            vgs, current, gm = map(float, words)
            if current > 1e-12:
                rows.append((abs(vgs), current, gm / current))
    if len(rows) < 100:
        raise SweepError(f"the gm/ID sweep in {folder} has {len(rows)} points")
    return figures, rows


def switch_sweep(ron_ohm_um, qgate_fc_per_um, widths):
    """Loss per delivered charge against switch width, at the plan's operating point."""
    rows = []
    for width in widths:
        series = SWITCHES_IN_SERIES * ron_ohm_um / width
        tau = series * CF_F
        settled = 1 - math.exp(-WINDOW_S / tau)
        charge = 2 * CF_F * (VIN_V - 2 * VOUT_V) * settled
        drive = SWITCHES * DRIVER_OVERHEAD * qgate_fc_per_um * 1e-15 * width * DRIVE_V
        # A conduction shortfall makes events smaller, so more of them (and their drive) per load charge
        rate = LOAD_A / charge
        loss_w = rate * drive
        rows.append({"width_um": width, "series_ohm": series, "tau_ns": tau * 1e9, "charge_pc": charge * 1e12,
                     "drive_pj": drive * 1e12, "events_per_us": rate * 1e-6,
                     "drive_loss_uw": loss_w * 1e6, "loss_per_charge_pj_per_pc": drive / charge})
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, default=HERE / "tables")
    options = parser.parse_args(argv)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
    if not kit.exists():
        print(f"sweep: no kit library at {kit}", file=sys.stderr)
        return 1
    options.out.mkdir(parents=True, exist_ok=True)
    generated = "# generated by sizing/sweep.py; do not edit\n"
    summary = []
    try:
        for corner, (process, temp) in CORNERS.items():
            for device in DEVICES:
                with tempfile.TemporaryDirectory() as folder:
                    figures, rows = run(deck(device, process, temp, kit), folder)
                with open(options.out / f"gmid_{device}_{corner}.csv", "w", newline="") as stream:
                    stream.write(generated)
                    writer = csv.writer(stream)
                    writer.writerow(["vgs_v", "id_ua_per_um", "gm_over_id_per_v"])
                    for vgs, current, ratio in rows[::5]:
                        writer.writerow([f"{vgs:.3f}", f"{current * 1e6:.5g}", f"{ratio:.4g}"])
                summary.append({"corner": corner, "device": device, **{key: round(value, 4) for key, value in figures.items()}})
    except (SweepError, OSError, subprocess.TimeoutExpired) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1

    with open(options.out / "devices.csv", "w", newline="") as stream:
        stream.write(generated)
        writer = csv.DictWriter(stream, fieldnames=list(summary[0]))
        writer.writeheader()
        writer.writerows(summary)

    widths = [25 * step for step in range(2, 25)]
    with open(options.out / "switch_width.csv", "w", newline="") as stream:
        stream.write(generated)
        for corner in CORNERS:
            nmos = next(row for row in summary if row["corner"] == corner and row["device"] == "nfet_01v8")
            rows = switch_sweep(nmos["ron_ohm_um"], nmos["qgate_fc_per_um"], widths)
            writer = csv.DictWriter(stream, fieldnames=["corner", *rows[0]])
            if corner == next(iter(CORNERS)):
                writer.writeheader()
            for row in rows:
                writer.writerow({"corner": corner, **{key: round(value, 4) for key, value in row.items()}})
    # Loss per delivered charge only rises with width (drive grows as W, charge saturates), so the
    # width is set by the time constant: the smallest width that holds it at every corner.
    chosen = max(min(width for width in widths
                     if switch_sweep(row["ron_ohm_um"], row["qgate_fc_per_um"], [width])[0]["tau_ns"] <= TAU_MAX_S * 1e9)
                 for row in summary if row["device"] == "nfet_01v8")
    print(f"switch width {chosen} um: the smallest that holds the series time constant to {TAU_MAX_S * 1e9:.2f} ns at every corner")
    for row in summary:
        print(", ".join(f"{key} {value}" for key, value in row.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
