#!/usr/bin/env python3
"""Counts the transistors of the receiver and lists nets with a single connection.

    python3 scripts/netlist.py            every subcircuit in spice/, and fiemux flattened
"""
import argparse
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
PASSIVES = ("rsil", "rppd", "rhigh", "cap_cmim", "cparasitic")


class NetlistError(Exception):
    pass


def read_subcircuits(text, source):
    """Returns {name: (ports, [(instance, nets, cell)])} from the .subckt blocks of a SPICE text."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{source}: continuation line with nothing before it")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    subcircuits = {}
    current = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{source}: .subckt {words[1]} inside {current[0]}")
            ports = [w for w in words[2:] if "=" not in w]
            current = (words[1], ports, [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{source}: .ends with no .subckt")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
        elif current is not None and keyword.startswith("x"):
            nets = [w for w in words[1:] if "=" not in w]
            if len(nets) < 2:
                raise NetlistError(f"{source}: instance {words[0]} has no cell")
            multiplier = 1
            for word in words[1:]:
                if word.lower().startswith("m="):
                    multiplier = int(float(word[2:]))
            current[2].append((words[0], nets[:-1], nets[-1], multiplier))
    if current is not None:
        raise NetlistError(f"{source}: .subckt {current[0]} has no .ends")
    return subcircuits


def load(paths):
    subcircuits = {}
    for path in paths:
        path = pathlib.Path(path)
        if not path.is_file():
            raise NetlistError(f"no such netlist: {path}")
        subcircuits.update(read_subcircuits(path.read_text(), path))
    return subcircuits


def transistors(cell, subcircuits, memo=None):
    memo = {} if memo is None else memo
    if cell in DEVICES:
        return 1
    if cell in PASSIVES:
        return 0
    if cell not in subcircuits:
        raise NetlistError(f"unknown cell {cell}")
    if cell not in memo:
        memo[cell] = sum(m * transistors(c, subcircuits, memo) for _, _, c, m in subcircuits[cell][1])
    return memo[cell]


def lonely_nets(name, subcircuits):
    """Nets of a subcircuit that reach one pin only, and ports that reach none."""
    ports, instances = subcircuits[name]
    count = {}
    for _, nets, _, _ in instances:
        for net in nets:
            count[net] = count.get(net, 0) + 1
    lonely = sorted(net for net, n in count.items() if n == 1 and net not in ports)
    unused = [port for port in ports if port not in count]
    return lonely, unused


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--spice", default=str(ROOT / "spice"))
    parser.add_argument("--cells", default=os.path.join(
        os.environ.get("PDK_ROOT", "/nonexistent"),
        "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"))
    args = parser.parse_args()
    own = sorted(pathlib.Path(args.spice).glob("*.spice"))
    if not own:
        sys.exit(f"netlist: no .spice files in {args.spice}")
    try:
        subcircuits = load([args.cells])
        kit = set(subcircuits)
        subcircuits.update(load(own))
        faults = 0
        for name in sorted(set(subcircuits) - kit):
            lonely, unused = lonely_nets(name, subcircuits)
            print(f"{name}: {transistors(name, subcircuits)} transistors")
            for net in lonely:
                print(f"  net {net} reaches one pin")
            for port in unused:
                print(f"  port {port} is not used")
            faults += len(lonely) + len(unused)
    except NetlistError as error:
        sys.exit(f"netlist: {error}")
    if faults:
        sys.exit(f"netlist: {faults} lonely nets or unused ports")


if __name__ == "__main__":
    main()
