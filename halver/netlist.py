"""SPICE netlist reading and flattening with ngspice's hierarchical names."""

import os
import re
from dataclasses import dataclass, field
from pathlib import Path

LOW_VOLTAGE_MODELS = frozenset({
    "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8_lvt",
})
TERMINALS = ("d", "g", "s", "b")


class NetlistError(Exception):
    """A netlist that can't be read or flattened."""


@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    where: str


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = field(default_factory=list)


@dataclass
class Device:
    path: str
    model: str
    nets: tuple


@dataclass
class Netlist:
    top: Subcircuit
    subcircuits: dict
    globals: set


def is_kit_model(path):
    return "libs.tech" in Path(path).parts


def _tokens(line, where):
    """Split a card into words, keeping {...} and '...' expressions whole."""
    line = re.sub(r"\s*=\s*", "=", line)
    words, word, depth, quote = [], "", 0, False
    for character in line:
        if character == "'":
            quote = not quote
        elif character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
            if depth < 0:
                raise NetlistError(f"{where}: unbalanced braces")
        if character.isspace() and not depth and not quote:
            if word:
                words.append(word)
            word = ""
        else:
            word += character
    if depth or quote:
        raise NetlistError(f"{where}: unbalanced braces or quotes")
    return words + [word] * bool(word)


def _cards(path, seen):
    """(where, text) of every card of a file and the project files it includes, lines joined, comments gone."""
    path = Path(path).resolve()
    if path in seen:
        return
    seen.add(path)
    if not path.exists():
        raise NetlistError(f"no netlist file at {path}")
    lines = path.read_text(errors="replace").splitlines()
    cards = []
    for number, line in enumerate(lines, start=1):
        line = re.sub(r"(\s\$\s|\s;|^;).*", "", line).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not cards:
                raise NetlistError(f"{path}:{number}: a continuation line with nothing to continue")
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + line.lstrip()[1:])
        else:
            cards.append((f"{path}:{number}", line.strip()))
    for where, card in cards:
        match = re.match(r"""(?i)^\.inc\w*\s+['"]?([^'"\s]+)""", card)
        if match:
            name = os.path.expandvars(match[1])
            other = Path(name) if os.path.isabs(name) else path.parent / name
            if not is_kit_model(other):
                yield from _cards(other, seen)
        else:
            yield where, card


def read(path, title=True):
    """Read a deck (first line a title) or a cell file, following its includes."""
    path = Path(path)
    if not path.exists():
        raise NetlistError(f"no netlist file at {path}")
    cards = list(_cards(path, set()))
    if title and cards and cards[0][0] == f"{path.resolve()}:1":
        cards = cards[1:]

    top = Subcircuit("", [])
    subcircuits, global_nets = {}, set()
    stack, control = [top], False
    for where, card in cards:
        words = _tokens(card.lower(), where)
        first = words[0]
        if first == ".control":
            control = True
        elif first == ".endc":
            control = False
        elif control:
            continue
        elif first in (".lib", ".endl"):
            continue
        elif first == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            cell = Subcircuit(words[1], ports)
            if cell.name not in subcircuits:
                # ngspice keeps the first definition of a name
                subcircuits[cell.name] = cell
            stack.append(cell)
        elif first == ".ends":
            if len(stack) == 1:
                raise NetlistError(f"{where}: .ends without .subckt")
            stack.pop()
        elif first == ".global":
            global_nets.update(words[1:])
        elif first[0] in "xm":
            nodes = [word for word in words[1:] if "=" not in word and word != "params:"]
            if len(nodes) < 2:
                raise NetlistError(f"{where}: can't read the instance line '{card}'")
            stack[-1].instances.append(Instance(first, nodes[:-1], nodes[-1], where))
    if len(stack) != 1:
        raise NetlistError(f"{path}: .subckt {stack[-1].name} has no .ends")
    return Netlist(top, subcircuits, global_nets)


def devices(netlist, models=LOW_VOLTAGE_MODELS):
    """Every instance of the given models in the flattened circuit, with nets named as ngspice names them."""
    found = []

    def walk(cell, prefix, mapping, trail):
        for instance in cell.instances:
            path = prefix + instance.name
            nets = [net_name(node, prefix, mapping, netlist.globals) for node in instance.nodes]
            if instance.model in models:
                if len(nets) != 4:
                    raise NetlistError(f"{instance.where}: {instance.name} of {instance.model} has {len(nets)} terminals, not 4")
                found.append(Device(path, instance.model, tuple(nets)))
            elif instance.name[0] == "m":
                continue
            elif instance.model in netlist.subcircuits:
                child = netlist.subcircuits[instance.model]
                if child.name in trail:
                    raise NetlistError(f"{instance.where}: {child.name} instantiates itself")
                if len(child.ports) != len(nets):
                    raise NetlistError(f"{instance.where}: {instance.name} gives {len(nets)} nodes to {child.name}, "
                                       f"which has {len(child.ports)} ports")
                walk(child, path + ".", dict(zip(child.ports, nets)), trail | {child.name})
            elif not instance.model.startswith("sky130_fd_pr__"):
                raise NetlistError(f"{instance.where}: {instance.name} uses {instance.model}, which is not defined")

    walk(netlist.top, "", {}, frozenset())
    return found


def net_name(node, prefix, mapping, global_nets):
    if node == "0" or node in global_nets:
        return node
    if node in mapping:
        return mapping[node]
    return prefix + node
