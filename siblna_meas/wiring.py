import math

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import spsolve

from siblna_meas.netlist import logical_lines, net_of

# sheet and cut resistances of the nominal extract style in sky130A.tech, the kit's Magic tech file
POLY_SHEET = 48.2
POLY_CONTACT = 152.0
MCON = 9.3

KIT_PREFIX = "sky130_fd_pr__"

# terminal roles by device kind, as positions in the node list
ROLES = {
    "fet": {"channel": (0, 2), "gate": (1,), "body": (3,)},
    "res": {"end": (0, 1), "body": (2,)},
    "mim": {"top": (0,), "bottom": (1,)},
}
NODE_COUNTS = {"fet": 4, "res": 3, "mim": 2}


def kind_of(model):
    if "fet" in model:
        return "fet"
    if model.startswith("res_"):
        return "res"
    if model.startswith("cap_mim"):
        return "mim"
    return None


def number(text, line):
    try:
        return float(text)
    except ValueError:
        raise ValueError(f"not a number '{text}' in: {line}") from None


def parse(text):
    """Ports, wiring resistors and devices of a flat netlist extracted by Magic.

    Node names come back in lower case. Capacitors are dropped. Every other
    line that is not a resistor, a device or the cell's frame fails.
    """
    cell = None
    ports = []
    wires = []
    devices = []
    closed = False
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if cell is not None:
                raise ValueError(f"second .subckt in a flat netlist: {line}")
            if len(words) < 2:
                raise ValueError(f"garbled line: {line}")
            cell = words[1].lower()
            ports = [port.lower() for port in words[2:]]
        elif head == ".ends":
            if cell is None or closed:
                raise ValueError(".ends without .subckt")
            closed = True
        elif cell is None or closed:
            raise ValueError(f"line outside the cell: {line}")
        elif head[0] == "c":
            continue
        elif head[0] == "r":
            if len(words) != 4:
                raise ValueError(f"garbled resistor: {line}")
            ohms = number(words[3], line)
            if not ohms > 0:
                raise ValueError(f"resistor of {words[3]} ohm: {line}")
            wires.append((words[1].lower(), words[2].lower(), ohms))
        elif head[0] == "x":
            devices.append(device(words, line))
        else:
            raise ValueError(f"garbled line: {line}")
    if cell is None or not closed:
        raise ValueError("netlist has no closed .subckt")
    return {"cell": cell, "ports": ports, "wires": wires, "devices": devices}


def device(words, line):
    plain = [word for word in words if "=" not in word]
    if len(plain) < 3:
        raise ValueError(f"device line without nodes and model: {line}")
    model = plain[-1].lower()
    short = model[len(KIT_PREFIX):] if model.startswith(KIT_PREFIX) else model
    nodes = [node.lower() for node in plain[1:-1]]
    kind = kind_of(short)
    if kind and len(nodes) != NODE_COUNTS[kind]:
        raise ValueError(f"{short} with {len(nodes)} nodes: {line}")
    parameters = {}
    for word in words:
        if "=" in word:
            key, _, value = word.partition("=")
            parameters[key.lower()] = value
    return {"name": plain[0].lower(), "model": short, "kind": kind, "nodes": nodes, "parameters": parameters}


def parameter(item, key):
    if key not in item["parameters"]:
        raise ValueError(f"device {item['name']} has no {key}")
    return number(item["parameters"][key], item["name"])


def role_nodes(item, role):
    roles = ROLES.get(item["kind"], {})
    if role not in roles:
        raise ValueError(f"{item['model']} has no terminal '{role}'")
    return [item["nodes"][position] for position in roles[role]]


def select(netlist, model, length=None, **nets):
    """Devices of one model and length with a terminal of each given role on the given net.

    For example select(netlist, "nfet_01v8", 0.18, gate="G") gives every
    finger whose gate is on G. An empty selection fails.
    """
    found = []
    for item in netlist["devices"]:
        if item["model"] != model.lower():
            continue
        if length is not None and not math.isclose(parameter(item, "l"), length, rel_tol=1e-6, abs_tol=1e-9):
            continue
        if all(net.lower() in map(net_of, role_nodes(item, role)) for role, net in nets.items()):
            found.append(item)
    if not found:
        wanted = " ".join([model] + ([f"l={length:g}"] if length is not None else [])
                          + [f"{role} on {net}" for role, net in nets.items()])
        raise ValueError(f"no device {wanted} in {netlist['cell']}")
    return found


def terminals(devices, role, net):
    """The node of each device's terminal of that role on net, one for each device."""
    nodes = []
    for item in devices:
        matching = [node for node in role_nodes(item, role) if net_of(node) == net.lower()]
        if len(matching) != 1:
            raise ValueError(f"device {item['name']} has {len(matching)} {role} terminals on {net}")
        nodes.append(matching[0])
    return nodes


def port(netlist, name):
    """The node of a port at its label."""
    if name.lower() not in netlist["ports"]:
        raise ValueError(f"{netlist['cell']} has no port {name}")
    return [name.lower()]


def spread(nodes, total):
    """A whole current split evenly over nodes, as (node, current) pairs."""
    if not nodes:
        raise ValueError("no terminals to carry the current")
    return [(node, total / len(nodes)) for node in nodes]


def contacts(netlist, nodes):
    """Each device terminal node with the node that Magic's extraction joins it to most closely.

    That first resistor stands for the device's own contacts, its local
    interconnect and, on a gate, its poly, so shorting it leaves the drawn
    wiring. Only the nearest neighbour is taken, because the others run
    through the device to far parts of the net.
    """
    wanted = {node.lower() for node in nodes}
    terminals = {node for item in netlist["devices"] for node in item["nodes"]}
    nearest = {}
    for a, b, ohms in netlist["wires"]:
        for node, other in ((a, b), (b, a)):
            if node in wanted and other not in terminals and ohms < nearest.get(node, (math.inf, None))[0]:
                nearest[node] = (ohms, other)
    return [[node, other] for node, (_, other) in nearest.items()]


def solve(netlist, net, feed, take, tied=(), groups=()):
    """Node voltages of one net with currents in at feed and out at take.

    feed and take are (node, current) pairs. The nodes in tied are joined as
    one ideal node, and so are the nodes of each list in groups. Voltages are
    in V against the first feed node, so the take side lies below zero for
    positive currents.
    """
    net = net.lower()
    feed, take, tied = list(feed), list(take), [node.lower() for node in tied]
    groups = [tied] + [[node.lower() for node in group] for group in groups]
    if not feed or not take:
        raise ValueError(f"net {net}: both sides need terminals")
    supplied = sum(current for _, current in feed)
    drawn = sum(current for _, current in take)
    if not supplied > 0 or not math.isclose(supplied, drawn, rel_tol=1e-9):
        raise ValueError(f"net {net}: {supplied:g} A in against {drawn:g} A out")

    wires = []
    for a, b, ohms in netlist["wires"]:
        inside = (net_of(a) == net, net_of(b) == net)
        if inside == (True, True):
            wires.append((a, b, ohms))
        elif any(inside):
            raise ValueError(f"wire from {a} to {b} leaves net {net}")
    known = {node for a, b, _ in wires for node in (a, b)}
    known |= {node for item in netlist["devices"] for node in item["nodes"] if net_of(node) == net}
    if not known:
        raise ValueError(f"no net {net} in {netlist['cell']}")
    named = [node.lower() for node, _ in feed + take] + [node for group in groups for node in group]
    for node in named:
        if net_of(node) != net:
            raise ValueError(f"node {node} is not on net {net}")
    known |= set(named)

    # the nodes of each group share one index, and groups that meet are joined
    nodes = sorted(known)
    parent = list(range(len(nodes)))

    def root(position):
        while parent[position] != position:
            parent[position] = parent[parent[position]]
            position = parent[position]
        return position

    position_of = {node: position for position, node in enumerate(nodes)}
    for group in groups:
        for node in group[1:]:
            parent[root(position_of[node])] = root(position_of[group[0]])
    index = {node: root(position) for node, position in position_of.items()}
    merged = sorted(set(index.values()))
    compact = {old: new for new, old in enumerate(merged)}
    index = {node: compact[position] for node, position in index.items()}
    size = len(merged)

    rows = np.array([index[a] for a, _, _ in wires], dtype=int)
    cols = np.array([index[b] for _, b, _ in wires], dtype=int)
    conductance = np.array([1 / ohms for _, _, ohms in wires])
    graph = coo_matrix((np.ones(rows.size), (rows, cols)), shape=(size, size))
    _, label = connected_components(graph, directed=False)
    island = label[index[feed[0][0].lower()]]
    for node in named:
        if label[index[node]] != island:
            raise ValueError(f"net {net} does not join {feed[0][0]} to {node}")

    # keep the feed's island and ground its first node
    kept = np.flatnonzero(label == island)
    local = -np.ones(size, dtype=int)
    local[kept] = np.arange(kept.size)
    inner = (label[rows] == island) & (rows != cols)
    a, b, g = local[rows[inner]], local[cols[inner]], conductance[inner]
    laplacian = coo_matrix(
        (np.concatenate([g, g, -g, -g]), (np.concatenate([a, b, a, b]), np.concatenate([a, b, b, a]))),
        shape=(kept.size, kept.size)).tocsr()
    injected = np.zeros(kept.size)
    for node, current in feed:
        injected[local[index[node.lower()]]] += current
    for node, current in take:
        injected[local[index[node.lower()]]] -= current

    ground = local[index[feed[0][0].lower()]]
    free = np.flatnonzero(np.arange(kept.size) != ground)
    voltage = np.zeros(kept.size)
    if free.size:
        reduced = laplacian[free][:, free].tocsc()
        voltage[free] = np.atleast_1d(spsolve(reduced, injected[free]))
    if not np.all(np.isfinite(voltage)):
        raise ValueError(f"net {net}: singular network")
    return {node: float(voltage[local[position]]) for node, position in index.items() if label[position] == island}


def worst_drop(voltages, feed, take):
    """The largest drop in V from the feed side to a take node, and that node."""
    top = max(voltages[node.lower()] for node, _ in feed)
    node = min((node.lower() for node, _ in take), key=lambda name: voltages[name])
    return top - voltages[node], node


def effective_resistance(voltages, feed, take):
    """Power in the net over the total current squared, sum(I_k V_k) / I^2."""
    total = sum(current for _, current in feed)
    power = sum(current * voltages[node.lower()] for node, current in feed)
    power -= sum(current * voltages[node.lower()] for node, current in take)
    return power / total**2


def gate_poly(width, length, fingers, ends=1, contacts=1):
    """Gate resistance in ohm of fingers of width and length (um) in parallel.

    Each finger is contacted at one or both ends with contacts cuts on each
    end, each cut a licon on poly and an mcon.
    """
    if ends not in (1, 2):
        raise ValueError("a gate finger is contacted at one end or at both")
    if fingers < 1 or contacts < 1 or not width > 0 or not length > 0:
        raise ValueError("gate poly needs positive sizes and counts")
    distributed = POLY_SHEET * width / length / (3 if ends == 1 else 12)
    contact = (POLY_CONTACT + MCON) / contacts / ends
    return (distributed + contact) / fingers
