"""Simulations for command benches, through the header and netlist that signoff provides."""

import os
import re
from dataclasses import dataclass
from pathlib import Path

from . import raw, spice
from .spice import SpiceError


@dataclass
class Result:
    plot: raw.Plot
    log: str
    figures: dict
    folder: Path


def signoff_inputs():
    """The paths in $SIGNOFF_HEADER and $SIGNOFF_NETLIST, both of which must exist."""
    found = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(name)
        if not value:
            raise SpiceError(f"${name} is not set; run this from a command bench of signoff")
        if not Path(value).exists():
            raise SpiceError(f"${name} names {value}, which does not exist")
        found.append(Path(value).resolve())
    return found


def deck_text(body, name, header, netlist, save=(), stop_when=None):
    """A whole deck: title, header, cells, the body's circuit and analysis, and a control block that writes NAME.raw.

    stop_when, a condition such as 'v(events) > 3.9', ends the run early at its first time point where it holds."""
    if re.search(r"(?im)^\s*\.control\b", body):
        raise SpiceError("the body holds its own .control block; give the analysis as a dot card (e.g. .tran) instead")
    if re.search(r"(?im)^\s*\.temp\b", body):
        raise SpiceError("the body sets its own temperature; the header does")
    lines = [f"* {name}", f".include {header}", f".include {netlist}", body.strip()]
    lines += [".control", "set num_threads=1"]
    if save:
        lines.append("save " + " ".join(save))
    if stop_when:
        lines.append(f"stop when {stop_when}")
    lines += ["run", f"write {name}.raw", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(body, folder, name="run", header=None, netlist=None, save=(), minutes=30, stop_when=None):
    """Run a bench body in folder and return its transient vectors. Any failure raises SpiceError."""
    if header is None or netlist is None:
        given_header, given_netlist = signoff_inputs()
        header, netlist = header or given_header, netlist or given_netlist
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if not re.fullmatch(r"[\w.+-]+", name):
        raise SpiceError(f"run name {name!r} must be a plain file name")
    raw_file = folder / f"{name}.raw"
    raw_file.unlink(missing_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text(body, name, Path(header).resolve(), Path(netlist).resolve(), save, stop_when))

    log = spice.ngspice(deck, folder, minutes)
    if not raw_file.exists():
        raise SpiceError(f"ngspice wrote no {raw_file.name}; see {deck.with_suffix('.log')}")
    try:
        plot = raw.read(raw_file)
    except raw.RawError as error:
        raise SpiceError(str(error)) from None
    return Result(plot, log, spice.figures(log), folder)
