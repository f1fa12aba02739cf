"""Write the top level with 0 V meters in series with each block's VIN and VOUT pins."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "netlist" / "halver.spice"
OUTPUT = ROOT / "bench" / "metered.inc"
RAILS = ("vin", "vout")


def metered(text):
    """The halver subcircuit with each instance's rail pins on a net of its own, metered from the rail."""
    lines = ["* halver with metered block rails, written by halver/metered.py from netlist/halver.spice; do not edit"]
    inside = False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "halver"]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        if not (inside and words and words[0][0] in "xX" and not line.startswith("*")):
            if not line.startswith("* halver:"):
                lines.append(line)
            continue
        body, _, comment = line.partition(";")
        words = body.split()
        parameters = [word for word in words if "=" in word]
        words = [word for word in words if "=" not in word]
        name = words[0][1:].lower()
        nodes, meters = [], []
        for word in words[1:-1]:
            if word in RAILS:
                nodes.append(f"{word}_{name}")
                meters.append(f"VMETER_{name.upper()}_{word.upper()} {word} {word}_{name} 0")
            else:
                nodes.append(word)
        card = " ".join([words[0], *nodes, words[-1], *parameters])
        lines.append(f"{card} ;{comment}" if comment else card)
        lines += meters
    if inside:
        raise ValueError("netlist/halver.spice has no .ends for the halver subcircuit")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m halver.metered", description=__doc__.splitlines()[0])
    parser.add_argument("--check", action="store_true", help="fail if bench/metered.inc is not up to date")
    options = parser.parse_args(argv)
    text = metered(SOURCE.read_text())
    if options.check:
        if not OUTPUT.exists() or OUTPUT.read_text() != text:
            print("halver.metered: bench/metered.inc is not up to date; run python3 -m halver.metered", file=sys.stderr)
            return 1
        return 0
    OUTPUT.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
