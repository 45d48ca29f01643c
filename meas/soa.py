#!/usr/bin/env python3
"""Safe operating area of a transient run: junction forward bias, gate-oxide and MIM capacitor voltage.

Every MOSFET, diode and MIM capacitor of the netlist is found by flattening its subcircuits down to the kit's
devices; its terminal voltages are read from an ngspice binary raw file over the whole run.
  NMOS: forward bias is body - source and body - drain; PMOS: source - body and drain - body.
  Diode: anode - cathode. Gate oxide: |gate - source|, |gate - drain|, |gate - body| of every MOSFET.
  MIM: |top - bottom| of every cap_mim_m3_1 and cap_mim_m3_2.

As a signoff post script (no arguments) it reads $SIGNOFF_DIR/run.sp and $SIGNOFF_DIR/soa.raw, prints
fwd_max_v, gox_max_v and mim_max_v, and deletes the raw file. `soa.py saves CELL INSTANCE FILE...` writes the .save
lines that a deck needs for the inner nodes of INSTANCE of CELL.
"""
import argparse
import os
import re
import sys

import numpy as np

GROUND = {"0", "gnd", "gnd!"}
MIM = ("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2")
PASSIVE = ("sky130_fd_pr__cap_", "sky130_fd_pr__res_", "sky130_fd_pr__model__parasitic__cap")
SKIPPED_INCLUDE = "/libs.tech/"


class SoaError(Exception):
    pass


# netlist

def logical_lines(text):
    """Joins continuation lines, drops comments, lowercases (ngspice is case-blind)."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise SoaError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def read_netlist(path, seen=None):
    """Returns the logical lines of a file and of every file it includes, kit model files aside."""
    seen = set() if seen is None else seen
    path = os.path.abspath(path)
    if path in seen:
        return []
    seen.add(path)
    try:
        with open(path, errors="replace") as source:
            text = source.read()
    except OSError as error:
        raise SoaError(f"cannot read netlist {path}: {error}") from error
    lines = []
    for line in logical_lines(text):
        words = line.split()
        if words[0] in (".include", ".inc"):
            included = line.split(None, 1)[1].strip().strip("'\"")
            target = _original_case(text, included)
            if not os.path.isabs(target):
                target = os.path.join(os.path.dirname(path), target)
            if SKIPPED_INCLUDE in target:
                continue
            lines.extend(read_netlist(target, seen))
        elif words[0] == ".lib":
            continue
        else:
            lines.append(line)
    return lines


def _original_case(text, lowered):
    """Paths are case-sensitive: find the include's path as it was written."""
    for match in re.finditer(r"^\s*\.inc\w*\s+['\"]?([^'\"\s]+)", text, flags=re.I | re.M):
        if match.group(1).lower() == lowered:
            return match.group(1)
    raise SoaError(f"include path not found as written: {lowered}")


def instance_nodes(words):
    """Nodes and model (or subcircuit) name of an element line, parameters dropped."""
    plain = [word for word in words[1:] if "=" not in word]
    if len(words) > 1 and any("=" in word for word in words):
        first = next(index for index, word in enumerate(words) if "=" in word)
        plain = words[1:first]
    return plain[:-1], plain[-1] if plain else None


def parse(lines):
    """Splits lines into subcircuit bodies and the top level."""
    subcircuits, top, current = {}, [], None
    in_control = False
    for line in lines:
        words = line.split()
        head = words[0]
        # skip the control block: its meas, let and print lines are commands, not elements
        if head == ".control":
            in_control = True
            continue
        if head == ".endc":
            in_control = False
            continue
        if in_control:
            continue
        if head == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            current = (words[1], ports, [])
            continue
        if head == ".ends":
            if current is None:
                raise SoaError(".ends without .subckt")
            # ngspice keeps the first definition of a name and ignores the later ones
            subcircuits.setdefault(current[0], (current[1], current[2]))
            current = None
            continue
        if head.startswith(".") or head in (".end",):
            continue
        (current[2] if current else top).append(words)
    if current is not None:
        raise SoaError(f"subcircuit {current[0]} has no .ends")
    return subcircuits, top


def device_kind(model):
    if "nfet" in model or model.startswith("nmos"):
        return "n"
    if "pfet" in model or model.startswith("pmos"):
        return "p"
    if "diode" in model:
        return "d"
    if model in MIM:
        return "c"
    if model.startswith(PASSIVE):
        return None
    raise SoaError(f"unknown device model {model}")


def flatten(subcircuits, elements, prefix="", mapping=None, devices=None):
    """Collects (name, kind, nodes) of every MOSFET, diode and MIM with ngspice's flat node names."""
    mapping = mapping or {}
    devices = [] if devices is None else devices

    def node(name):
        if name in GROUND:
            return "0"
        if name in mapping:
            return mapping[name]
        return prefix + name

    for words in elements:
        letter = words[0][0]
        if letter == "x":
            nodes, model = instance_nodes(words)
            if model in subcircuits and not model.startswith("sky130_fd_pr__"):
                ports, body = subcircuits[model]
                if len(ports) != len(nodes):
                    raise SoaError(f"{prefix}{words[0]}: {len(nodes)} nodes for {len(ports)} ports of {model}")
                inner = dict(zip(ports, (node(name) for name in nodes)))
                flatten(subcircuits, body, f"{prefix}{words[0]}.", inner, devices)
                continue
            if not model.startswith("sky130_fd_pr__"):
                raise SoaError(f"{prefix}{words[0]}: subcircuit {model} is not defined")
            kind = device_kind(model)
        elif letter in "md":
            nodes, model = instance_nodes(words)
            kind = device_kind(model) if letter == "m" else "d"
        else:
            continue
        if kind is None:
            continue
        need = 2 if kind in "dc" else 4
        if len(nodes) < need:
            raise SoaError(f"{prefix}{words[0]}: {model} needs {need} nodes")
        devices.append((prefix + words[0], kind, [node(name) for name in nodes[:need]]))
    return devices


# raw file

def read_raw(path):
    """Reads an ngspice binary raw file of real vectors: names and an array [variable, point]."""
    try:
        with open(path, "rb") as source:
            data = source.read()
    except OSError as error:
        raise SoaError(f"cannot read raw file {path}: {error}") from error
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SoaError(f"{path}: not an ngspice binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    fields, names = {}, []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1].lower())
                continue
            in_variables = False
        if line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    if "complex" in fields.get("Flags", ""):
        raise SoaError(f"{path}: complex data, expected a transient")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise SoaError(f"{path}: header lacks variable or point count") from error
    if count != len(names) or count == 0:
        raise SoaError(f"{path}: {len(names)} variables listed, {count} declared")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points or points == 0:
        raise SoaError(f"{path}: {len(body)} bytes of data, expected {8 * count * points}")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count).T
    if not np.all(np.isfinite(values)):
        raise SoaError(f"{path}: data holds NaN or infinity")
    return names, values


def vector_index(names):
    index = {}
    for position, name in enumerate(names):
        match = re.fullmatch(r"v\((.+)\)", name)
        index[match.group(1) if match else name] = position
    return index


# measurement

TERMINALS_FWD = {"n": [(3, 2, "body-source"), (3, 0, "body-drain")],
                 "p": [(2, 3, "source-body"), (0, 3, "drain-body")],
                 "d": [(0, 1, "anode-cathode")]}
TERMINALS_GOX = [(1, 2, "gate-source"), (1, 0, "gate-drain"), (1, 3, "gate-body")]
TERMINALS_MIM = [(0, 1, "top-bottom")]


def measure(devices, names, values):
    """Returns the worst (volts, where) of fwd, gox and mim; where = (device, terminals, time).

    mim is (-inf, None) where the netlist has no MIM capacitor."""
    if not any(kind in "npd" for _, kind, _ in devices):
        raise SoaError("no MOSFET or diode found in the netlist")
    index = vector_index(names)
    if "time" not in index:
        raise SoaError("the raw file has no time vector")
    time = values[index["time"]]
    rows = np.vstack([values, np.zeros((1, values.shape[1]))])
    ground = rows.shape[0] - 1
    missing = sorted({node for _, _, nodes in devices for node in nodes if node != "0" and node not in index})
    if missing:
        shown = ", ".join(missing[:8])
        raise SoaError(f"{len(missing)} device nodes are not in the raw file, e.g. {shown}")

    def row(node):
        return ground if node == "0" else index[node]

    worst = {"fwd": (-np.inf, None), "gox": (-np.inf, None), "mim": (-np.inf, None)}
    for name, kind, nodes in devices:
        if kind == "c":
            pairs = [("mim", a, b, label, 0) for a, b, label in TERMINALS_MIM]
        else:
            pairs = [("fwd", a, b, label, 1) for a, b, label in TERMINALS_FWD[kind]]
        if kind in "np":
            pairs += [("gox", a, b, label, 0) for a, b, label in TERMINALS_GOX]
        for figure, a, b, label, signed in pairs:
            difference = rows[row(nodes[a])] - rows[row(nodes[b])]
            if not signed:
                difference = np.abs(difference)
            point = int(np.argmax(difference))
            if difference[point] > worst[figure][0]:
                worst[figure] = (float(difference[point]), (name, label, float(time[point])))
    return worst["fwd"], worst["gox"], worst["mim"]


def save_lines(cell, instance, files):
    lines = []
    for path in files:
        lines.extend(read_netlist(path))
    subcircuits, _ = parse(lines)
    if cell not in subcircuits:
        raise SoaError(f"cell {cell} is not defined in {' '.join(files)}")
    ports = subcircuits[cell][0]
    top = [[instance] + ports + [cell]]
    devices = flatten(subcircuits, top)
    inner = sorted({node for _, _, nodes in devices for node in nodes if node.startswith(instance + ".")})
    return [".save " + " ".join(f"v({node})" for node in inner[start:start + 8])
            for start in range(0, len(inner), 8)]


def run_post(folder, keep):
    deck = os.path.join(folder, "run.sp")
    raw = os.path.join(folder, "soa.raw")
    subcircuits, top = parse(read_netlist(deck))
    devices = flatten(subcircuits, top)
    names, values = read_raw(raw)
    (fwd, fwd_where), (gox, gox_where), (mim, mim_where) = measure(devices, names, values)
    print(f"soa: {len(devices)} devices over {values.shape[1]} points")
    print(f"soa: worst forward bias {fwd:.4f} V, {fwd_where[1]} of {fwd_where[0]} at {fwd_where[2] * 1e6:.4f} us")
    print(f"soa: worst gate oxide {gox:.4f} V, {gox_where[1]} of {gox_where[0]} at {gox_where[2] * 1e6:.4f} us")
    if mim_where is None:
        print("soa: no MIM capacitor in the netlist, so no mim_max_v")
    else:
        print(f"soa: worst MIM voltage {mim:.4f} V, {mim_where[1]} of {mim_where[0]} "
              f"at {mim_where[2] * 1e6:.4f} us")
    print(f"fwd_max_v = {fwd:.4f}")
    print(f"gox_max_v = {gox:.4f}")
    if mim_where is not None:
        print(f"mim_max_v = {mim:.4f}")
    if not keep:
        os.remove(raw)


def main(argv=None):
    parser = argparse.ArgumentParser(description="largest junction forward bias and gate-oxide voltage")
    parser.add_argument("mode", nargs="?", default="post", choices=["post", "saves"])
    parser.add_argument("args", nargs="*")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--keep", action="store_true", help="keep the raw file")
    options = parser.parse_args(argv)
    try:
        if options.mode == "saves":
            if len(options.args) < 3:
                raise SoaError("usage: soa.py saves CELL INSTANCE FILE...")
            cell, instance, *files = options.args
            print("\n".join(save_lines(cell.lower(), instance.lower(), files)))
        else:
            if not options.dir:
                raise SoaError("no run folder: set SIGNOFF_DIR or give --dir")
            run_post(options.dir, options.keep)
    except SoaError as error:
        print(f"soa: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
