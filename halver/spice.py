"""SPICE numbers, corners, model headers and ngspice runs."""

import math
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ROOT / "signoff" / "corners.toml"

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


# Corners

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    params: dict = field(default_factory=dict)

    def parameters(self):
        return {"vdd": self.vdd, **self.params}


def corners(path=CORNERS):
    path = Path(path)
    if not path.exists():
        raise SpiceError(f"no corner file at {path}")
    with path.open("rb") as stream:
        table = tomllib.load(stream)
    found = {}
    for entry in table.get("corner", []):
        try:
            found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                          entry.get("res", "typ"), entry.get("cap", "typ"), dict(entry.get("params", {})))
        except KeyError as missing:
            raise SpiceError(f"{path}: a corner lacks {missing}") from None
    if not found:
        raise SpiceError(f"{path} holds no [[corner]]")
    return found


def corner(name, path=CORNERS):
    table = corners(path)
    if name not in table:
        raise SpiceError(f"no corner {name!r} in {path}; there are {', '.join(table)}")
    return table[name]


def kit_folder():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    folder = Path(root, "sky130A", "libs.tech", "combined")
    if not folder.is_dir():
        raise SpiceError(f"no SKY130 model folder at {folder} (PDK_ROOT={root})")
    return folder


def model_header(point, overrides=None):
    """The kit's combined model files for one corner, as signoff loads them, then temperature and parameters."""
    if point.process not in ("tt", "ss", "ff"):
        raise SpiceError(f"corner {point.name}: process {point.process!r} is not tt, ss or ff")
    folder = kit_folder()
    passive = {"typ": ("nom", "typical"), "high": ("high", "high"), "low": ("low", "low")}
    try:
        res_parameter, res_file = passive[point.res]
        cap_parameter, cap_file = passive[point.cap]
    except KeyError:
        raise SpiceError(f"corner {point.name}: res and cap are typ, high or low") from None

    continuous = folder / "continuous"
    files = [continuous / f"parameters_fet_{point.process}.spice", continuous / f"parameters_res_{res_parameter}.spice",
             continuous / f"parameters_cap_{cap_parameter}.spice"]
    files += [continuous / f"models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [folder / "corners" / f"{point.process}.spice", folder / "corners" / point.process / "specialized_cells.spice"]
    files += [folder / "rescap" / f"res_{res_file}__cap_{cap_file}.spice", folder / "rescap" / f"res_{res_file}__cap_{cap_file}__lin.spice"]
    if missing := [str(path) for path in files if not path.exists()]:
        raise SpiceError(f"model files missing: {', '.join(missing)}")

    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {path}" for path in files]
    lines += [".option seed=1", f".temp {point.temp:g}", parameter_line(point.parameters() | (overrides or {}))]
    return "\n".join(lines) + "\n"


def parameter_line(values):
    return ".param " + " ".join(f"{name}={value}" for name, value in values.items())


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
