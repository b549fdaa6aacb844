# -----------------------------------------------------------------------------
# netlists.py    two builds of a cell's netlist compared
# -----------------------------------------------------------------------------

import argparse
import collections
import pathlib
import re
import subprocess
import sys
import tempfile

SIZE_KEYS   = ("w", "l", "nf", "mult", "m", "mf")
AUTO_NET    = re.compile(r"^net\d+$", re.IGNORECASE)
NETGEN_OK   = "Circuits match uniquely."
NETGEN_SETUP = "sky130A/libs.tech/netgen/sky130A_setup.tcl"


class NetlistError(Exception):
    pass


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------
def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_params(tokens):
    """Positional tokens and key=value parameters, with quoted values kept whole."""
    text = " ".join(tokens)
    params = {}
    for key, value in re.findall(r"(\w+)\s*=\s*('[^']*'|\"[^\"]*\"|\S+)", text):
        params[key.lower()] = value.strip("'\"")
    positional = re.sub(r"\w+\s*=\s*('[^']*'|\"[^\"]*\"|\S+)", " ", text).split()
    return positional, params


def read_subcircuits(text):
    cells, current = {}, None
    for line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            if current is not None:
                raise NetlistError(f".subckt {line.split()[1]} inside {current}")
            positional, _ = split_params(line.split()[1:])
            current = positional[0]
            cells[current] = {"ports": positional[1:], "body": []}
        elif word == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            current = None
        elif current is not None and not word.startswith("."):
            cells[current]["body"].append(line)
    if current is not None:
        raise NetlistError(f".subckt {current} has no .ends")
    return cells


# -----------------------------------------------------------------------------
# Flattening
# -----------------------------------------------------------------------------
def flatten(cells, top):
    """Every device of top as (kind, sizes, nets), nets named by their path from top."""
    if top not in cells:
        raise NetlistError(f"no .subckt {top}")
    devices = []

    def walk(cell, prefix, mapping, depth):
        if depth > 20:
            raise NetlistError(f"hierarchy under {top} is deeper than 20")

        def net(name):
            return mapping.get(name, prefix + name)

        for line in cells[cell]["body"]:
            tokens = line.split()
            name, letter = tokens[0], tokens[0][0].upper()
            positional, params = split_params(tokens[1:])
            if letter == "X":
                target = positional[-1]
                nodes = positional[:-1]
                if target in cells:
                    ports = cells[target]["ports"]
                    if len(ports) != len(nodes):
                        raise NetlistError(f"{name} gives {len(nodes)} nodes to {target}, "
                                           f"which has {len(ports)}")
                    walk(target, f"{prefix}{name}.", {port: net(node) for port, node
                                                       in zip(ports, nodes)}, depth + 1)
                    continue
                kind = target
            elif letter in "CR":
                nodes, kind = positional[:2], letter
                params = dict(params, value=positional[2] if len(positional) > 2 else "")
            elif letter == "M":
                nodes, kind = positional[:4], positional[4]
            else:
                raise NetlistError(f"unknown device {name}")
            sizes = tuple(sorted((key, params[key]) for key in SIZE_KEYS + ("value",)
                                 if key in params))
            devices.append((kind, sizes, tuple(net(node) for node in nodes)))

    walk(top, "", {port: port for port in cells[top]["ports"]}, 0)
    return devices


def size_counts(devices):
    return collections.Counter((kind, sizes) for kind, sizes, _ in devices)


def named_nets(devices):
    """Nets that carry a name of their own, not one made up by the netlister."""
    return {node for _, _, nodes in devices for node in nodes
            if not AUTO_NET.match(node.rsplit(".", 1)[-1])}


def differences(old_text, new_text, top):
    """What the new netlist of top lacks or adds against the old one."""
    old = flatten(read_subcircuits(old_text), top)
    new = flatten(read_subcircuits(new_text), top)
    found = []
    old_sizes, new_sizes = size_counts(old), size_counts(new)
    for key in sorted(set(old_sizes) | set(new_sizes), key=str):
        if old_sizes[key] != new_sizes[key]:
            found.append(f"{key[0]} {dict(key[1])}: {old_sizes[key]} before, "
                         f"{new_sizes[key]} after")
    return found


def gone_nets(old_text, new_text, top):
    """Named nets of the old netlist that the new one does not have by that path."""
    old = flatten(read_subcircuits(old_text), top)
    new = flatten(read_subcircuits(new_text), top)
    return sorted(named_nets(old) - named_nets(new))


# -----------------------------------------------------------------------------
# Connections by netgen
# -----------------------------------------------------------------------------
def netgen_match(old_path, new_path, top, pdk_root):
    setup = pathlib.Path(pdk_root) / NETGEN_SETUP
    if not setup.is_file():
        raise NetlistError(f"no netgen setup at {setup}")
    with tempfile.TemporaryDirectory() as folder:
        report = pathlib.Path(folder) / "compare.out"
        command = ["netgen", "-batch", "lvs", f"{old_path} {top}", f"{new_path} {top}",
                   str(setup), str(report)]
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                timeout=600)
        if result.returncode != 0 or not report.is_file():
            raise NetlistError(f"netgen failed on {top}: exit {result.returncode}")
        lines = [line for line in report.read_text().splitlines() if "Final result" in line]
    if not lines:
        raise NetlistError(f"netgen gave no final result for {top}")
    return NETGEN_OK in lines[-1], lines[-1]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.netlists")
    parser.add_argument("old", help="folder of the netlists before")
    parser.add_argument("new", help="folder of the netlists after")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--pdk-root", default="/opt/pdk")
    options = parser.parse_args(argv)
    failed = 0
    for cell in options.cells:
        old = pathlib.Path(options.old) / f"{cell}.spice"
        new = pathlib.Path(options.new) / f"{cell}.spice"
        found = differences(old.read_text(), new.read_text(), cell)
        matched, verdict = netgen_match(old.resolve(), new.resolve(), cell, options.pdk_root)
        if found or not matched:
            failed += 1
        print(f"{cell}: {len(flatten(read_subcircuits(new.read_text()), cell))} devices, "
              f"{'same' if not found else 'DIFFERENT'} device sizes, netgen: {verdict}")
        for line in found:
            print(f"  {line}")
        for node in gone_nets(old.read_text(), new.read_text(), cell):
            print(f"  note: net {node} has no node of that name now")
    print(f"{len(options.cells) - failed} of {len(options.cells)} cells equal")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (NetlistError, OSError, subprocess.TimeoutExpired) as error:
        print(f"netlists: {error}", file=sys.stderr)
        sys.exit(1)
