"""SPICE numbers, figures in a log, and ngspice runs."""

import math
import os
import re
import subprocess
from pathlib import Path

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_SPICE_NUMBER = re.compile(rf"\s*({NUMBER})(meg|mil|[tgkmunpfa])?([a-z]*)\s*", re.I)
_FIGURE = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})(?=\s|,|$)")
_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                    r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                    r"Unable to open input file|could not find a valid modelname|Could not find include file|"
                    r"^Too (few|many) parameters for subcircuit|unknown subckt")


class SpiceError(Exception):
    """A run, deck or input that can't give a trustworthy result."""


def number(text):
    """Value of a SPICE number such as 1.2u, 10meg or 3.3 (trailing units are ignored)."""
    if isinstance(text, (int, float)):
        value = float(text)
    else:
        match = _SPICE_NUMBER.fullmatch(str(text))
        if not match:
            raise ValueError(f"not a number: {text!r}")
        value = float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1.0)
    if not math.isfinite(value):
        raise ValueError(f"not a finite number: {text!r}")
    return value


def figures(text):
    """Every 'name = number' line of a log as {name: last value}, names in lower case."""
    found = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


def errors(text):
    return [line.strip() for line in text.splitlines() if _ERROR.search(line)]


# ngspice

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset norefvalue\nset numdgt=10\n"


def ngspice(deck, folder, minutes=60):
    """Run ngspice in batch mode in the deck's folder. Returns the log text; raises SpiceError on any failure."""
    deck, folder = Path(deck), Path(folder)
    environment = dict(os.environ, OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1")
    if "SPICE_USERINIT_DIR" not in environment or not Path(environment["SPICE_USERINIT_DIR"], ".spiceinit").exists():
        (folder / ".spiceinit").write_text(SPICEINIT)
        environment["SPICE_USERINIT_DIR"] = str(folder)
    log = folder / (deck.stem + ".log")

    # Line buffering keeps a message on stderr from landing inside a printed number.
    command = ["stdbuf", "-oL", "ngspice", "-b", deck.name]
    try:
        done = subprocess.run(command, cwd=folder, env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, errors="replace", timeout=minutes * 60)
    except FileNotFoundError:
        raise SpiceError("ngspice (or stdbuf) is not installed") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice ran past {minutes} minutes on {deck}") from None
    log.write_text(done.stdout)

    if found := errors(done.stdout):
        raise SpiceError(f"ngspice failed on {deck}: {found[0]} (log {log})")
    if done.returncode != 0:
        raise SpiceError(f"ngspice exited with code {done.returncode} on {deck} (log {log})")
    return done.stdout
