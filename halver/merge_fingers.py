"""Merge the fingers of each extracted transistor into one device, as the schematic draws it."""

import argparse
import re
import sys
from pathlib import Path

from .spice import number as spice_number

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")


class MergeError(Exception):
    """An extracted netlist that can't be merged safely."""


def number(text):
    try:
        return spice_number(text)
    except ValueError as error:
        raise MergeError(str(error)) from None


def parameters(words, where):
    values = {}
    for word in words:
        name, equals, value = word.partition("=")
        if not equals:
            raise MergeError(f"{where}: expected name=value, got {word!r}")
        values[name.lower()] = value
    return values


def merge(text):
    """The netlist with the fingers of each transistor (same nets, model, W and L) as one device with nf."""
    groups, order, lines = {}, [], []
    for number_in_file, line in enumerate(text.splitlines(), 1):
        words = line.split()
        model = next((word for word in words[5:6] if MOS.fullmatch(word)), None)
        if not words or words[0][0] not in "xX" or model is None:
            lines.append(line)
            continue
        where = f"line {number_in_file}"
        name, drain, gate, source, body = words[:5]
        values = parameters(words[6:], where)
        if "m" in values or "mult" in values:
            raise MergeError(f"{where}: {name} has a multiplier, which the merge does not handle")
        fingers = int(number(values.get("nf", "1")))
        if drain > source:
            drain, source = source, drain
            values["ad"], values["as"] = values.get("as", "0"), values.get("ad", "0")
            values["pd"], values["ps"] = values.get("ps", "0"), values.get("pd", "0")
        width = number(values["w"]) / fingers
        key = (model, drain, gate, source, body, values["l"], f"{width:.6g}")
        if key not in groups:
            groups[key] = {"name": name, "fingers": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            order.append(key)
            lines.append(key)
        group = groups[key]
        group["fingers"] += fingers
        for side in ("ad", "as", "pd", "ps"):
            group[side] += number(values.get(side, "0"))

    out = []
    for line in lines:
        if isinstance(line, tuple):
            model, drain, gate, source, body, length, width = line
            group = groups[line]
            total = float(width) * group["fingers"]
            out.append(f"{group['name']} {drain} {gate} {source} {body} {model} w={total:.6g} l={length} "
                       f"nf={group['fingers']} ad={group['ad']:.6g} as={group['as']:.6g} "
                       f"pd={group['pd']:.6g} ps={group['ps']:.6g}")
        else:
            out.append(line)
    return "\n".join(out) + "\n", sum(groups[key]["fingers"] for key in order), len(order)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m halver.merge_fingers", description=__doc__.splitlines()[0])
    parser.add_argument("source", type=Path, help="extracted netlist")
    parser.add_argument("output", type=Path)
    options = parser.parse_args(argv)
    try:
        text, fingers, devices = merge(options.source.read_text())
    except (MergeError, OSError, KeyError) as error:
        print(f"halver.merge_fingers: {error}", file=sys.stderr)
        return 1
    options.output.write_text(text)
    print(f"{fingers} fingers merged into {devices} transistors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
