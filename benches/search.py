import numpy as np

from siblna_bench import LONG_RUN_S, emit, main, search_result
from siblna_meas import search as sar
from siblna_meas.spice import SpiceError

# a held code lasts one clock period, an edge's passing code well under a nanosecond
SHORTEST_HOLD = 50e-9
GUARD = 2e-9


def measure(corner):
    corner.run("search", timeout_s=LONG_RUN_S)
    vectors = corner.raw("search.raw")
    t = vectors["time"]

    # sweep: the latched decision just before each code's hold ends
    bits = np.array([vectors[f"v(code{bit})"] for bit in range(6)])
    sweep = sar.code_runs(t, bits, corner.vdd, SHORTEST_HOLD)[:sar.CODE_COUNT]
    held = [code for code, _, _ in sweep]
    if held != list(range(sar.CODE_COUNT)):
        raise SpiceError(f"the sweep held codes {held}, not 0 to 63 in order")
    decisions = sar.sweep_decisions(sar.values_before_ends(t, vectors["v(cmp)"], sweep, GUARD), corner.vdd)
    reference = sar.sweep_reference(decisions)
    legs = [sar.values_before_ends(t, vectors[name], sweep, GUARD)
            for name in ("v(xdut.xrep.vga)", "v(xdut.xrep.vgb)", "v(xdut.vb)")]
    leg_error = sar.leg_bias_error(*legs)

    # search started straight after code 63
    result = search_result(corner, vectors)
    emit(code=result.code, reference=reference, code_error_lsb=sar.code_error_lsb(result.code, reference),
         cycles=result.cycles, leg_bias_error_mv=leg_error * 1e3)
    print("decisions " + "".join(str(decision) for decision in decisions))


main(measure)
