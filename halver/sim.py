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


def count_events(count_from, events, end, command="xdut.s1on", high=0.65, low=0.3):
    """Control lines that run from count_from (s) until the command has fallen through `low` and then
    risen through `high` `events` times, and end the run 1 ns after the last rise, so that the last
    rise has passed half of VOUT where the measurement marks an event start. The loop stops once the
    run reaches `end` (s, the analysis's stop time), since a resume after that would start a new
    run; such a run keeps fewer events, and its measurement fails on the count."""
    done = f"  if time[length(time) - 1] > {end - 1e-9:g}"
    return [f"stop when time > {max(count_from, 1e-12):g}", "run", "delete all",
            f"repeat {events}",
            f"  stop when v({command}) < {low}", "  resume", "  delete all", done, "    break", "  end",
            f"  stop when v({command}) > {high}", "  resume", "  delete all", done, "    break", "  end",
            "end",
            f"if time[length(time) - 1] < {end - 1e-9:g}",
            "  let stop_time = time[length(time) - 1] + 1n", "  stop when time > $&stop_time", "  resume",
            "  delete all",
            "end"]


def deck_text(body, name, header, netlist, save=(), run=("run",)):
    """A whole deck: title, header, cells, the body's circuit and analysis, and a control block that writes NAME.raw.

    run gives the control lines that run the analysis (default: 'run'), such as count_events()."""
    if re.search(r"(?im)^\s*\.control\b", body):
        raise SpiceError("the body holds its own .control block; give the analysis as a dot card (e.g. .tran) instead")
    if re.search(r"(?im)^\s*\.temp\b", body):
        raise SpiceError("the body sets its own temperature; the header does")
    lines = [f"* {name}", f".include {header}", f".include {netlist}", body.strip()]
    lines += [".control", "set num_threads=1"]
    if save:
        lines.append("save " + " ".join(save))
    lines += [*run, f"write {name}.raw", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(body, folder, name="run", header=None, netlist=None, save=(), minutes=30, run=("run",)):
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
    deck.write_text(deck_text(body, name, Path(header).resolve(), Path(netlist).resolve(), save, run))

    log = spice.ngspice(deck, folder, minutes)
    if not raw_file.exists():
        raise SpiceError(f"ngspice wrote no {raw_file.name}; see {deck.with_suffix('.log')}")
    try:
        plot = raw.read(raw_file)
    except raw.RawError as error:
        raise SpiceError(str(error)) from None
    return Result(plot, log, spice.figures(log), folder)
