"""Run one bench deck at one corner of signoff/corners.toml, outside the sign-off tool."""

import argparse
import glob
import os
import re
import shlex
import subprocess
import sys
from pathlib import Path

from . import spice
from .spice import ROOT, SpiceError

_INCLUDE = re.compile(r"""^\s*\.(inc\w*|lib)\s+['"]?([^'"\s]+)['"]?(.*)$""", re.I)
LOGIC_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def resolve(name, folder):
    name = os.path.expandvars(name.replace("$ROOT", str(ROOT)).replace("${ROOT}", str(ROOT)))
    path = Path(name)
    if path.is_absolute():
        return path
    return (folder / path) if (folder / path).exists() else (ROOT / path)


def is_kit_model(path):
    return "libs.tech" in Path(path).parts


def reached_files(path, seen=None):
    """The project files a netlist file pulls in through .include, itself first."""
    seen = [] if seen is None else seen
    path = Path(path).resolve()
    if path in seen:
        return seen
    seen.append(path)
    for line in path.read_text(errors="replace").splitlines():
        match = _INCLUDE.match(line)
        if match and match[1].lower().startswith("inc"):
            other = resolve(match[2], path.parent)
            if not is_kit_model(other):
                if not other.exists():
                    raise SpiceError(f"{path}: included file {other} does not exist")
                reached_files(other, seen)
    return seen


def deck_body(deck):
    """The deck after its title, with includes made absolute. Returns (title, body lines, notes)."""
    lines = deck.read_text(errors="replace").splitlines()
    if not lines:
        raise SpiceError(f"{deck} is empty")
    title, body, notes = lines[0], [], []
    for number, line in enumerate(lines[1:], start=2):
        word = line.strip().split()[0].lower() if line.strip() else ""
        match = _INCLUDE.match(line)
        if word == ".temp" or re.match(r"^\s*\.options?\b.*\btemp\s*=", line, re.I):
            raise SpiceError(f"{deck}:{number}: a deck does not set its own temperature; the corner does")
        if word == ".end":
            continue
        if match:
            if match[1].lower() == "lib":
                raise SpiceError(f"{deck}:{number}: a deck has no .lib of its own; the corner supplies the models")
            path = resolve(match[2], deck.parent)
            if is_kit_model(path):
                notes.append(f"dropped the deck's own model file {path}")
                continue
            if not path.exists():
                raise SpiceError(f"{deck}:{number}: included file {path} does not exist")
            line = f".include {path}"
        body.append(line)
    return title, body, notes


def cell_files(patterns, reached, required=True):
    found = []
    for pattern in patterns:
        names = sorted(glob.glob(str(resolve(pattern, ROOT)) if not os.path.isabs(pattern) else pattern))
        if not names and required:
            raise SpiceError(f"no cell file matches {pattern}")
        found += [Path(name).resolve() for name in names if Path(name).resolve() not in reached]
    return list(dict.fromkeys(found))


def logic_library(texts):
    """The kit's logic-cell netlist, when cells of it are used and not defined."""
    joined = "\n".join(texts).lower()
    if "sky130_fd_sc_hd__" not in joined or re.search(r"(?m)^\s*\.subckt\s+sky130_fd_sc_hd__", joined):
        return None
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), LOGIC_CELLS)
    if not path.exists():
        raise SpiceError(f"logic cells are used but {path} does not exist")
    return path


def build(deck, point, folder, cell_patterns, overrides, required=True):
    """Write run.sp, cells.spice and .spiceinit into the run folder."""
    deck = Path(deck).resolve()
    if not deck.exists():
        raise SpiceError(f"no deck at {deck}")
    title, body, notes = deck_body(deck)

    reached = []
    for line in body:
        match = _INCLUDE.match(line)
        if match:
            reached_files(Path(match[2]), reached)
    cells = cell_files(cell_patterns, reached, required)
    texts = [path.read_text(errors="replace") for path in (*reached, *cells)] + ["\n".join(body)]
    library = logic_library(texts)

    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("bench.raw", "run.log"):
        (folder / stale).unlink(missing_ok=True)
    cell_lines = [f"* Cells for {deck.name}"] + [f".include {path}" for path in cells]
    if library:
        cell_lines.append(f".include {library}")
    (folder / "cells.spice").write_text("\n".join(cell_lines) + "\n")

    # The corner's values come again after the body, because the last .param wins over a deck's defaults.
    values = point.parameters() | overrides
    text = [title, spice.model_header(point, overrides).rstrip(), ".include cells.spice", *body,
            spice.parameter_line(values), ".end"]
    (folder / "run.sp").write_text("\n".join(text) + "\n")
    (folder / ".spiceinit").write_text(spice.SPICEINIT)
    return notes


def post(arguments, folder):
    command = [sys.executable, "-m", "halver.post", *shlex.split(arguments)]
    done = subprocess.run(command, cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=str(folder)), stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    (folder / "post.log").open("a").write(f"$ {shlex.join(command)}\n{done.stdout}")
    if done.returncode != 0:
        raise SpiceError(f"post '{arguments}' failed: {done.stdout.strip().splitlines()[-1] if done.stdout.strip() else done.returncode}")
    return done.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m halver.run", description="Run a bench deck at one corner.")
    parser.add_argument("deck")
    parser.add_argument("--corner", required=True, help="a corner name from the corner file")
    parser.add_argument("--out", help="run folder (default build/run/DECK/CORNER)")
    parser.add_argument("--corners", default=str(spice.CORNERS), help="corner file (default signoff/corners.toml)")
    parser.add_argument("--cells", action="append", help="cell netlists to include when the deck does not (default netlist/*.spice)")
    parser.add_argument("--no-cells", action="store_true", help="include no cell netlists beyond the deck's own")
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE", help="extra or overriding .param")
    parser.add_argument("--post", action="append", default=[], metavar="ARGS", help="run 'python3 -m halver.post ARGS' on the result")
    parser.add_argument("--minutes", type=float, default=60)
    options = parser.parse_args(argv)

    try:
        point = spice.corner(options.corner, options.corners)
        overrides = {}
        for item in options.param:
            name, equals, value = item.partition("=")
            if not equals or not re.fullmatch(r"[A-Za-z]\w*", name):
                raise SpiceError(f"--param takes NAME=VALUE, not {item!r}")
            overrides[name] = value
        deck = Path(options.deck)
        folder = Path(options.out) if options.out else ROOT / "build" / "run" / deck.stem / point.name
        folder = folder.resolve()
        patterns = [] if options.no_cells else (options.cells or ["netlist/*.spice"])
        for note in build(deck, point, folder, patterns, overrides, required=bool(options.cells)):
            print(f"note: {note}", file=sys.stderr)

        log = spice.ngspice(folder / "run.sp", folder, options.minutes)
        found = spice.figures(log)
        for arguments in options.post:
            found |= spice.figures(post(arguments, folder))
    except (SpiceError, ValueError) as error:
        print(f"halver.run: {error}", file=sys.stderr)
        return 1

    if not found:
        print(f"halver.run: the run printed no figures (log {folder / 'run.log'})", file=sys.stderr)
        return 1
    print(f"run {deck.name} at {point.name} in {folder}")
    for name, value in found.items():
        print(f"{name} = {value:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
