"""Netlist flattening and raw files"""

import re
from pathlib import Path

import numpy as np

# Nodes that each element type connects, ahead of its value or model
NODE_COUNTS = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "e": 4, "g": 4, "h": 2, "f": 2, "m": 4}


def logical_lines(text):
    """Return the lines of SPICE text, lower case, comments dropped and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [line.lower() for line in lines]


def read_subcircuits(*texts):
    """Return every subcircuit of the texts as name: (ports, body lines)."""
    found = {}
    for text in texts:
        name = None
        for line in logical_lines(text):
            words = line.split()
            if words[0] == ".subckt":
                if name is not None:
                    raise ValueError(f"subcircuit {words[1]} opens inside {name}")
                if any("=" in word for word in words[2:]):
                    raise ValueError(f"subcircuit {words[1]} takes parameters, which are not flattened")
                name, ports, body = words[1], words[2:], []
            elif words[0] == ".ends":
                if name is None:
                    raise ValueError(".ends without .subckt")
                found[name] = (ports, body)
                name = None
            elif name is not None:
                body.append(line)
        if name is not None:
            raise ValueError(f"subcircuit {name} has no .ends")
    return found


def split_instance(words):
    """Split an X line into its nodes, subcircuit name and parameters."""
    position = next((index for index, word in enumerate(words) if "=" in word), len(words))
    return words[1:position - 1], words[position - 1], words[position:]


def flatten(lines, subcircuits, prefix="", ports=None):
    """Expand every instance of the given subcircuits into top-level elements.

    Inner nets and element names take the instance path joined by '_', so a
    net that ngspice calls xdut.x1.net in a hierarchical run is xdut_x1_net
    here. Instances of other subcircuits (the kit's devices) are kept.
    """
    ports = ports or {}

    def net(name):
        if name == "0" or name in ports:
            return ports.get(name, name)
        return prefix + name

    flat = []
    for line in logical_lines("\n".join(lines)) if prefix == "" else lines:
        words = line.split()
        kind = words[0][0]
        if words[0].startswith("."):
            if prefix:
                raise ValueError(f"control line {words[0]} inside a flattened subcircuit")
            flat.append(line)
            continue
        if kind == "x":
            nodes, cell, parameters = split_instance(words)
            if cell in subcircuits:
                if parameters:
                    raise ValueError(f"instance {words[0]} of {cell} has parameters")
                inner_ports, body = subcircuits[cell]
                if len(inner_ports) != len(nodes):
                    raise ValueError(f"instance {words[0]} has {len(nodes)} nodes, {cell} "
                                     f"has {len(inner_ports)} ports")
                mapping = dict(zip(inner_ports, (net(node) for node in nodes)))
                flat += flatten(body, subcircuits, prefix + words[0] + "_", mapping)
                continue
            count = len(nodes)
        elif kind in NODE_COUNTS:
            count = NODE_COUNTS[kind]
        else:
            raise ValueError(f"element {words[0]} is of a type that is not flattened")
        name = kind + prefix + words[0] if prefix else words[0]
        flat.append(" ".join([name] + [net(node) for node in words[1:count + 1]]
                             + words[count + 1:]))
    return flat


def nets_of(lines, subcircuits=()):
    """Return the nets that the element lines connect."""
    nets = set()
    for line in lines:
        words = line.split()
        kind = words[0][0]
        if kind == "x":
            nets.update(split_instance(words)[0])
        elif kind in NODE_COUNTS:
            nets.update(words[1:NODE_COUNTS[kind] + 1])
    nets.discard("0")
    return nets


def read_raw(path):
    """Read an ngspice binary raw file of real vectors; return the names and a points by vectors array."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no raw file at {path}")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path} is not a binary raw file")
    header = blob[:marker].decode(errors="replace")
    if "complex" in re.search(r"Flags:\s*(.*)", header).group(1):
        raise ValueError(f"{path} holds complex data")
    count = int(re.search(r"No\. Variables:\s*(\d+)", header).group(1))
    points = int(re.search(r"No\. Points:\s*(\d+)", header).group(1))
    listing = header.split("Variables:\n", 1)[1].strip().splitlines()
    if len(listing) != count:
        raise ValueError(f"{path}: {len(listing)} variables listed, {count} declared")
    names = [line.split()[1].lower() for line in listing]
    data = np.frombuffer(blob[marker + len("Binary:\n"):], dtype="<f8")
    if data.size != count * points:
        raise ValueError(f"{path}: {data.size} values for {points} points of {count} vectors")
    data = data.reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds NaN or infinite values")
    return names, data


def node_voltages(names, data, time):
    """Return every node voltage of a transient raw file at one time, by net name."""
    if names[0] != "time":
        raise ValueError("the raw file's first vector is not time")
    scale = data[:, 0]
    if not scale[0] <= time <= scale[-1]:
        raise ValueError(f"time {time:.4e} s lies outside the run")
    keep = np.concatenate((np.diff(scale) > 0, [True]))
    values = {}
    for column, name in enumerate(names[1:], start=1):
        match = re.fullmatch(r"v\((.+)\)", name) or re.fullmatch(r"([^()#]+)", name)
        if not match or "#" in name:
            continue
        values[match.group(1)] = float(np.interp(time, scale[keep], data[keep, column]))
    return values
