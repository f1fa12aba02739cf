"""Initial conditions near steady state, taken from a regulating run.

Writes an .ic card for every node of the macro at one instant between events, so that
the benches start where the converter settles and reach their windows within a
microsecond. With --warm-up it first runs bench/warmup.sp at typical and picks the
instant itself: 2 ns before a clock edge, with no event in that clock or the one before.

    python3 -m halver.steady RAW TIME OUTPUT
    python3 -m halver.steady --warm-up OUTPUT
"""

import argparse
import hashlib
import os
import re
import sys
import tempfile
from pathlib import Path

import numpy as np

from . import measure, raw, spice
from .spice import number

ROOT = Path(__file__).resolve().parent.parent
CLOCK_START_S, CLOCK_PERIOD_S = 2e-9, 10e-9
TYPICAL = {"process": "tt", "temp": 27, "vdd": 3.3, "vio": 1.8, "vref": 0.9}

# Nodes inside the kit's device models are left free, and so are the divider's tap tree and
# its output: their levels follow the trim code, so the operating point sets them for the
# code of each run instead of leaving vfb to settle from code 8 through the tree.
SKIPPED = re.compile(r"#\w|^xdut\.vfb$|^xdut\.xdiv\.l\d+_\d+$")

# Everything that the warm-up and the choice of its instant read from the tree. The benches
# start from the committed state, and the tests compare this digest with the one in its header,
# so that a change to any of these files fails until the state is made again (make steady).
DIGEST_INPUTS = ["bench/warmup.sp", "bench/harness.inc", "bench/supply.inc", "netlist/halver.spice",
                 "netlist/halver_comparator.spice", "netlist/halver_core.spice", "netlist/halver_ctrl.spice",
                 "netlist/halver_divider.spice", "netlist/halver_phasegen.spice", "netlist/halver_startup.spice",
                 "halver/steady.py"]
DIGEST_LINE = re.compile(r"^\* inputs sha256 ([0-9a-f]{64})$", re.M)


def input_digest(root=ROOT):
    """SHA-256 over the names and contents of DIGEST_INPUTS; a missing file raises OSError."""
    digest = hashlib.sha256()
    for name in DIGEST_INPUTS:
        digest.update(name.encode() + b"\0" + Path(root, name).read_bytes() + b"\0")
    return digest.hexdigest()


def recorded_digest(path):
    match = DIGEST_LINE.search(Path(path).read_text())
    if not match:
        raise ValueError(f"{path} has no '* inputs sha256' line")
    return match[1]


def initial_conditions(plot, when, prefix="xdut."):
    time = plot.time
    if not time[0] <= when <= time[-1]:
        raise raw.RawError(f"{when:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    lines = []
    for name, kind in zip(plot.names, plot.kinds):
        match = re.fullmatch(r"v\((.*)\)", name.lower()) or (re.fullmatch(r"([^()]*)", name.lower()) if kind == "voltage" else None)
        if not match:
            continue
        node = match[1]
        if not (node.startswith(prefix) or node == "vout") or SKIPPED.search(node):
            continue
        value = float(np.interp(when, time, plot.column(name)))
        lines.append(f".ic v({node})={value:.5f}")
    if not any(line.startswith(".ic v(vout)=") for line in lines):
        raise raw.RawError("the run has no vout node")
    return lines


def quiet_instant(plot, settle=0.8e-6):
    """2 ns before the latest clock edge whose clock, and the one before, fire no event."""
    time = plot.time
    vout = plot.column("vout")
    events = measure.event_starts(time, plot.column("xdut.s1on"), vout)
    if len(events) < 2:
        raise raw.RawError(f"the warm-up fired {len(events)} events; the converter is not regulating")
    edges = CLOCK_START_S + CLOCK_PERIOD_S * np.arange(int((time[-1] - CLOCK_START_S) / CLOCK_PERIOD_S) + 1)
    for edge in edges[::-1]:
        if edge - 2e-9 < settle:
            break
        if not np.any((events > edge - CLOCK_PERIOD_S) & (events < edge + CLOCK_PERIOD_S)):
            return float(edge - 2e-9)
    raise raw.RawError("no clock without events after the settling time")


def warm_up(folder):
    """Run the warm-up deck at typical in plain ngspice with the kit's combined models."""
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A")
    kit = pdk / "libs.tech/combined/sky130.lib.spice"
    cells = pdk / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    for needed in (kit, cells):
        if not needed.exists():
            raise spice.SpiceError(f"no {needed}")
    blocks = sorted((ROOT / "netlist").glob("halver_*.spice"))
    if not any(block.name == "halver_ctrl.spice" for block in blocks):
        raise spice.SpiceError("netlist/halver_ctrl.spice is not built; run make ctrl")
    deck = (ROOT / "bench" / "warmup.sp").read_text()
    deck = re.sub(r"(?m)^\.include (\S+)", lambda match: f".include {(ROOT / 'bench' / match[1]).resolve()}", deck)
    title, _, rest = deck.partition("\n")
    lines = [title, f".lib {kit} {TYPICAL['process']}", f".temp {TYPICAL['temp']}",
             *(f".param {name}={TYPICAL[name]}" for name in ("vdd", "vio", "vref")),
             f".include {cells}", *(f".include {block}" for block in blocks), rest]
    path = Path(folder, "warmup.sp")
    path.write_text("\n".join(lines))
    spice.ngspice(path, folder, minutes=60)
    return raw.read(Path(folder, "warmup.raw"))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m halver.steady", description=__doc__.splitlines()[0])
    parser.add_argument("inputs", nargs="+", help="RAW TIME OUTPUT, or OUTPUT with --warm-up")
    parser.add_argument("--warm-up", action="store_true", help="run bench/warmup.sp at typical and pick the instant")
    parser.add_argument("--source", default="", help="the run that made the raw file, for the header")
    options = parser.parse_args(argv)
    try:
        if options.warm_up:
            if len(options.inputs) != 1:
                raise ValueError("--warm-up takes only the output file")
            options.output = Path(options.inputs[0])
            with tempfile.TemporaryDirectory() as folder:
                plot = warm_up(folder)
                options.time = quiet_instant(plot)
                lines = initial_conditions(plot, options.time)
                del plot
            options.source = "bench/warmup.sp at tt, 27 C, 3.3 V (schematic, plain ngspice)"
            digest = input_digest()
        else:
            if len(options.inputs) != 3:
                raise ValueError("give RAW TIME OUTPUT")
            options.raw, options.output = Path(options.inputs[0]), Path(options.inputs[2])
            options.time = number(options.inputs[1])
            lines = initial_conditions(raw.read(options.raw), options.time)
            digest = None
    except (raw.RawError, measure.MeasureError, spice.SpiceError, ValueError, OSError) as error:
        print(f"halver.steady: {error}", file=sys.stderr)
        return 1
    header = [f"* Initial state near steady regulation, generated by halver/steady.py; do not edit",
              f"* taken at {options.time * 1e9:.1f} ns of {options.source or options.raw}"]
    if digest:
        header.append(f"* inputs sha256 {digest}")
    options.output.write_text("\n".join(header + lines) + "\n")
    print(f"{len(lines)} nodes written to {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
