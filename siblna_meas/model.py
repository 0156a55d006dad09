import math

import numpy as np

FREQUENCY = 666e6
LOAD = 1e3
LOAD_C = 1e-12
OMEGA = 2 * math.pi * FREQUENCY

# the fit spans +-20 mV of gate swing, well inside the 35 mV or so at which OUT1 reaches VDD
SPAN = 0.02
DEGREE = 5
BUFFER_SPAN = 0.2
BUFFER_REACH = 0.02


def taylor(x, y, x0, span=SPAN, degree=DEGREE, reach=None):
    """First three Taylor coefficients of y(x) at x0, from a polynomial fitted within x0 +- span.

    The swept points must reach at least `reach` (0.9 span unless given) on either side.
    """
    reach = 0.9 * span if reach is None else reach
    x = np.real(np.asarray(x, dtype=complex))
    inside = np.abs(x - x0) <= span * (1 + 1e-9)
    if np.count_nonzero(inside) < degree + 4:
        raise ValueError(f"only {np.count_nonzero(inside)} swept points within {span * 1e3:g} mV of {x0:g} V")
    if x[inside].min() > x0 - reach or x[inside].max() < x0 + reach:
        raise ValueError(f"the sweep does not reach {reach * 1e3:g} mV either side of {x0:g} V")
    return taylor_within(x, y, x0, inside, degree)


def taylor_within(x, y, x0, inside, degree=DEGREE):
    """First three Taylor coefficients of y(x) at x0, fitted to the points selected by inside."""
    x = np.real(np.asarray(x, dtype=complex))[inside]
    y = np.real(np.asarray(y, dtype=complex))[inside]
    if x.size < degree + 4 or x.min() >= x0 or x.max() <= x0:
        raise ValueError(f"{x.size} selected points do not straddle {x0:g}")
    coefficients = np.polynomial.polynomial.polyfit(x - x0, y, degree)
    return tuple(float(value) for value in coefficients[1:4])


def slope(x, y):
    x = np.real(np.asarray(x, dtype=complex))
    y = np.real(np.asarray(y, dtype=complex))
    return float(np.polyfit(x, y, 1)[0])


def point(vectors, name):
    values = np.asarray(vectors[name])
    if values.size != 1:
        raise ValueError(f"{name} must hold the one point at {FREQUENCY:g} Hz")
    return complex(values[0])


def clip_excursion(x, y, x0):
    """Gate excursion below x0 at which the local gain of y(x) has fallen to half its value at x0."""
    x = np.real(np.asarray(x, dtype=complex))
    y = np.real(np.asarray(y, dtype=complex))
    gain = np.abs(np.gradient(y, x))
    centre = int(np.argmin(np.abs(x - x0)))
    below = np.nonzero(gain[:centre] < 0.5 * gain[centre])[0]
    if below.size == 0:
        raise ValueError("the gate sweep does not reach the point where OUT1 clips")
    return float(x0 - x[below[-1]])


def parameters(gate_op, dc_gate, dc_out1, dc_rfout, ac_input, ac_out1, ac_gate):
    """Model parameters from the open-loop block measurements, all at one corner and code.

    dc_gate is the sweep of M1's gate with the servo held (OUT1 and RFOUT with the
    mixer load), dc_out1 and dc_rfout sweeps of test currents into OUT1 and RFOUT;
    the ac runs hold the gate and drive the source, a 1 A current into OUT1, or the gate.
    """
    gate, x, out1, rfout = (np.real(dc_gate[name]) for name in
                            ("v(xdut.xcore.g)", "v(xdut.xcore.x)", "v(xdut.out1)", "v(rfout)"))

    # output conductance of the open-loop core, and the core's transconductance polynomial
    current = np.real(next(iter(dc_out1.values())))
    go = 1 / slope(current, dc_out1["v(xdut.out1)"])
    a1, a2, a3 = taylor(gate, out1, gate_op)
    if a1 >= 0:
        raise ValueError(f"the core does not invert at dc (gain {a1:.3g})")

    # cascode: the current that M2 passes against its gate-source swing, -(X - X at the op)
    x_op = float(np.interp(gate_op, gate, x))
    out1_op = float(np.interp(gate_op, gate, out1))
    within = np.abs(gate - gate_op) <= SPAN * (1 + 1e-9)
    c1, c2, c3 = taylor_within(x_op - x, go * (out1_op - out1), 0.0, within)

    # follower: output conductance against the mixer load, open-circuit gain polynomial
    current = np.real(next(iter(dc_rfout.values())))
    loaded = slope(current, dc_rfout["v(rfout)"])
    gbuf = 1 / loaded - 1 / LOAD
    if gbuf <= 0:
        raise ValueError(f"the follower's output resistance is not below the load ({loaded:.4g} ohm loaded)")
    # OUT1 swings 0.2 V or so at the gate's fit span, less where it nears VDD
    b1, b2, b3 = taylor(out1, rfout, out1_op, span=BUFFER_SPAN, reach=BUFFER_REACH)
    open_circuit = 1 + 1 / (LOAD * gbuf)

    # input network: Cin from the current that the source drives into the held gate
    rfin = point(ac_input, "v(rfin)")
    into_gate = point(ac_input, "i(vgate)")
    source = (point(ac_input, "v(source)") - rfin) / 50
    cin = (into_gate / rfin).imag / OMEGA
    cpad = (source / rfin).imag / OMEGA - cin

    # OUT1: the feedback branch from the held gate's current, the rest is OUT1's own admittance
    v_out1 = point(ac_out1, "v(xdut.out1)")
    feedback = point(ac_out1, "i(vgate)") / v_out1
    zf = 1 / feedback
    own = 1 / v_out1 - feedback

    # follower at 666 MHz, gate held: the output capacitance that gives the same loss
    follower = abs(point(ac_out1, "v(rfout)") / v_out1)
    reactive = (b1 * open_circuit * gbuf / follower) ** 2 - (gbuf + 1 / LOAD) ** 2
    if reactive <= 0:
        raise ValueError(f"the follower loses less at {FREQUENCY:g} Hz ({follower:.4g}) than at dc")
    cbuf = math.sqrt(reactive) / OMEGA - LOAD_C

    # gate: what the driven gate draws beyond the feedback branch and Cin
    gain = point(ac_gate, "v(xdut.out1)")
    drawn = -point(ac_gate, "i(vgate)")
    rest = drawn - feedback * (1 - gain) - (1 - point(ac_gate, "v(rfin)")) * 1j * OMEGA * cin

    # the core's transconductance at 666 MHz, whose phase comes from node X's capacitance
    transconductance = feedback - gain / v_out1

    values = {
        "cpad": cpad,
        "cin": cin,
        "cg": rest.imag / OMEGA,
        "gg": rest.real,
        "rf": zf.real,
        "cf": -1 / (OMEGA * zf.imag),
        "gm1": -go * a1,
        "gm2": -go * a2,
        "gm3": -go * a3,
        "gc1": c1,
        "gc2": c2,
        "gc3": c3,
        "cx": (-go * a1 / transconductance).imag * c1 / OMEGA,
        "go": go,
        "cout1": own.imag / OMEGA,
        "abuf": b1 * open_circuit,
        "abuf2": b2 * open_circuit,
        "abuf3": b3 * open_circuit,
        "gbuf": gbuf,
        "cbuf": cbuf,
    }
    for name in ("cin", "cg", "rf", "cf", "gm1", "gc1", "go", "cout1", "abuf", "gbuf"):
        if not values[name] > 0:
            raise ValueError(f"fitted {name} = {values[name]:.4g} is not positive")
    for name in ("cpad", "gg", "cx", "cbuf"):
        if values[name] < 0:
            raise ValueError(f"fitted {name} = {values[name]:.4g} is negative")
    return values


def noise_sources(groups, transfers):
    """White noise current densities that give each group's output noise at 666 MHz.

    groups maps a node (gate, core, buffer) to the transistors' output noise of the
    devices that it stands for, in V^2/Hz at RFOUT; transfers maps it to the closed-loop
    transimpedance from a current into that node to RFOUT.
    """
    return {node: groups[node] / abs(transfers[node]) ** 2 for node in groups}


def model_card(name, values, noise):
    fields = dict(values)
    fields.update({"ngate": noise["gate"], "ncore": noise["core"], "nbuffer": noise["buffer"]})
    body = "\n".join(f"+ {key}={value:.8g}" for key, value in fields.items())
    return f".model {name} siblna\n{body}\n"


# parts of the bench, not of siblna; the model's own bench has the same source and load
BENCH_PARTS = ("rsource", "rmixer", "rgate", "rservo", "rsupply", "rcode")


def noise_groups(devices, cells, top="siblna"):
    """Output noise of siblna's devices, summed by the model node that stands for them.

    RB and the bias DAC (whose VB noise reaches the gate through RB) go to the gate,
    the follower and its sink to the buffer, RF to rf (the model's own resistor), and
    every other device to the core at OUT1.
    """
    groups = {"gate": 0.0, "core": 0.0, "buffer": 0.0, "rf": 0.0}
    for path, value in devices.items():
        names = path.lower().split(".")
        if names[0] != "xdut":
            if not names[0].startswith(BENCH_PARTS):
                raise ValueError(f"noise from {path}, which is neither siblna's nor a known bench part")
            continue
        block = names[1] if len(names) > 1 else ""
        model, nodes = cells[top].get(block, ("", []))
        device = cells.get(model, {}).get(names[2], ("", [])) if len(names) > 2 else ("", [])
        ends = set(device[1][:2])
        if model == "lna_core" and ends == {"f", "out1"}:
            groups["rf"] += value
        elif (model == "lna_core" and ends == {"g", "vb"}) or model == "bias_dac":
            groups["gate"] += value
        elif model == "rf_buffer":
            groups["buffer"] += value
        else:
            groups["core"] += value
    return groups
