import re
from collections import defaultdict

KIT_MODEL = re.compile(r"^sky130_fd_pr__(\w+)$", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
QUOTED = re.compile(r"'[^']*'|\{[^}]*\}")


def logical_lines(text):
    """Netlist lines with '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def instances(text):
    """Subcircuit instances of each .subckt: {cell: {instance: (model, nodes)}}, names in lower case."""
    cells = {}
    cell = None
    for line in logical_lines(text):
        opened = SUBCKT.match(line)
        if opened:
            if cell is not None:
                raise ValueError(f".subckt {opened.group(1)} opens inside {cell}")
            cell = opened.group(1).lower()
            cells[cell] = {}
            continue
        if ENDS.match(line):
            if cell is None:
                raise ValueError(".ends without .subckt")
            cell = None
            continue
        if cell is None or line[0] not in "xX":
            continue
        # xschem writes expressions with spaces as quoted or braced values
        words = [word for word in QUOTED.sub("''", line).split() if "=" not in word]
        if len(words) < 3:
            raise ValueError(f"instance line without nodes and model: {line}")
        cells[cell][words[0].lower()] = (words[-1].lower(), [node.lower() for node in words[1:-1]])
    if cell is not None:
        raise ValueError(f".subckt {cell} is never closed")
    return cells


def net_of(node):
    """The net that a node of Magic's extraction belongs to, in lower case: Magic names a net's
    other pieces NET__piece."""
    return node.lower().partition("__")[0]


def wiring_resistors(text):
    """Extracted wiring resistors (Rw...) of each .subckt and their nets: {cell: {name: net}}."""
    cells = {}
    cell = None
    for line in logical_lines(text):
        words = line.split()
        if SUBCKT.match(line):
            cell = words[1].lower()
            cells[cell] = {}
        elif ENDS.match(line):
            cell = None
        elif cell is not None and words[0][:2].lower() == "rw":
            if len(words) < 4:
                raise ValueError(f"wiring resistor without two nodes and a value: {line}")
            low, high = net_of(words[1]), net_of(words[2])
            if low != high:
                raise ValueError(f"wiring resistor {words[0]} joins two nets, {low} and {high}")
            cells[cell][words[0].lower()] = low
    return cells


def device_label(model, nodes):
    """A name for a kit device that the fingers of one drawn device share.

    A transistor is named by its gate and its two channel ends in either order,
    a resistor or capacitor by its two ends, so that every finger and every unit
    in parallel that Magic extracts on its own gets the same label.
    """
    kit = KIT_MODEL.match(model)
    short = kit.group(1) if kit else model
    nodes = [net_of(node) for node in nodes]
    if kit and ("fet" in short) and len(nodes) == 4:
        drain, gate, source, _ = nodes
        low, high = sorted((drain, source))
        return f"{short} gate {gate} channel {low} to {high}"
    low, high = sorted(nodes[:2])
    return f"{short} {low} to {high}"


def group_devices(noise, cells, top_cell, wiring=None):
    """Sums device noise over the devices that share a label.

    noise maps instance paths below the bench (xdut.xcore.x592) to densities;
    cells comes from instances() and holds top_cell, the cell that xdut places.
    wiring, from wiring_resistors(), sums each cell's extracted wiring by net
    under the label OWNER wiring of NET. A path whose device is not a kit
    device or a wiring resistor keeps its own name.
    """
    wiring = wiring or {}
    groups = defaultdict(float)
    for path, value in noise.items():
        names = path.lower().split(".")
        label = path
        cell = top_cell.lower() if names[0] == "xdut" else None
        owner = []
        for index, name in enumerate(names[1:] if cell else []):
            if index == len(names) - 2 and name in wiring.get(cell, {}):
                label = " ".join(owner + [f"wiring of {wiring[cell][name]}"])
                break
            if cell not in cells or name not in cells[cell]:
                break
            model, nodes = cells[cell][name]
            if model in cells:
                owner.append(name)
                cell = model
                continue
            if index == len(names) - 2:
                label = ".".join(owner) + " " + device_label(model, nodes) if owner else device_label(model, nodes)
            break
        groups[label] += value
    return dict(groups)
