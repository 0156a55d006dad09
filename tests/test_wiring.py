import subprocess
import sys
from pathlib import Path

import pytest

from siblna_meas import wiring

CASES = Path(__file__).parent / "cases"
BENCH = Path(__file__).parents[1] / "benches" / "blocks" / "wiring.py"


def netlist(name):
    return wiring.parse((CASES / f"wiring_{name}.spice").read_text())


def figures(cell, net, feed, take, tied=()):
    voltages = wiring.solve(cell, net, feed, take, tied)
    drop, node = wiring.worst_drop(voltages, feed, take)
    return drop, node, wiring.effective_resistance(voltages, feed, take)


def test_series_chain_adds():
    cell = netlist("chain")
    drop, node, effective = figures(cell, "N", [("N", 2e-3)], [("n__a_10_0t3", 2e-3)])
    assert drop / 2e-3 == pytest.approx(5.0, rel=1e-9)
    assert effective == pytest.approx(5.0, rel=1e-9)
    assert node == "n__a_10_0t3"


def test_parallel_routes_combine():
    cell = netlist("parallel")
    drop, _, effective = figures(cell, "p", [("P", 1.0)], [("p__a_0_0t9", 1.0)])
    assert drop == pytest.approx(2.0, rel=1e-9)
    assert effective == pytest.approx(2.0, rel=1e-9)


def test_ladder_of_fingers():
    cell = netlist("ladder")
    fingers = wiring.select(cell, "nfet_01v8", 0.18, gate="G")
    assert sorted(item["name"] for item in fingers) == ["x3", "x4", "x5"]
    sources = wiring.terminals(fingers, "channel", "VSS")
    assert sorted(sources) == ["vss__a_0_0t1", "vss__a_0_0t2", "vss__a_0_0t3"]

    take = wiring.spread(sources, 3e-3)
    drop, node, effective = figures(cell, "VSS", wiring.spread(wiring.port(cell, "VSS"), 3e-3), take)
    assert drop == pytest.approx(8e-3, rel=1e-9)
    assert drop / 3e-3 == pytest.approx(8 / 3, rel=1e-9)
    assert effective == pytest.approx(20 / 9, rel=1e-9)
    assert node == "vss__a_0_0t3"


def test_tied_plates_feed_the_gates():
    cell = netlist("ladder")
    plates = wiring.terminals(wiring.select(cell, "cap_mim_m3_1", top="RFIN"), "bottom", "G")
    assert sorted(plates) == ["g__a_9_9t1", "g__a_9_9t2"]
    gates = wiring.terminals(wiring.select(cell, "nfet_01v8", 0.18, gate="G"), "gate", "G")
    feed = wiring.spread(plates, 1.0)
    take = wiring.spread(gates, 1.0)

    drop, _, effective = figures(cell, "G", feed, take, tied=plates)
    assert effective == pytest.approx(2.75, rel=1e-9)
    assert drop == pytest.approx(2.75, rel=1e-9)

    # untied, half the current enters through each plate
    _, _, apart = figures(cell, "G", feed, take)
    assert apart == pytest.approx(3.0, rel=1e-9)


@pytest.mark.parametrize("currents, worst, drop, effective", [
    ((3.0, 1.0), "p__a_0_0t1", 3.0, 11 / 16),
    ((1.0, 3.0), "p__a_0_0t2", 6.0, 19 / 16),
])
def test_unequal_currents_pick_the_worst(currents, worst, drop, effective):
    cell = netlist("star")
    take = list(zip(["p__a_0_0t1", "p__a_0_0t2"], currents))
    found, node, power = figures(cell, "P", [("P", sum(currents))], take)
    assert node == worst
    assert found == pytest.approx(drop, rel=1e-9)
    assert power == pytest.approx(effective, rel=1e-9)


def test_split_net_fails():
    cell = netlist("split")
    with pytest.raises(ValueError, match="does not join"):
        wiring.solve(cell, "N", [("N", 1.0)], [("n__a_5_0t3", 1.0)])


def test_garbled_lines_fail():
    with pytest.raises(ValueError, match="garbled resistor"):
        netlist("garbled")
    with pytest.raises(ValueError):
        wiring.parse(".subckt a N\nRw0 N n__b 1k\n.ends\n")
    with pytest.raises(ValueError):
        wiring.parse(".subckt a N\nQ0 N n__b n__c npn\n.ends\n")
    with pytest.raises(ValueError):
        wiring.parse(".subckt a N\nX0 N n__b n__c sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    with pytest.raises(ValueError):
        wiring.parse(".subckt a N\nRw0 N n__b 1\n")


def test_unknown_nets_and_empty_selections_fail():
    cell = netlist("ladder")
    with pytest.raises(ValueError, match="no net"):
        wiring.solve(cell, "Q", [("q", 1.0)], [("q__a_0_0t1", 1.0)])
    with pytest.raises(ValueError, match="not on net"):
        wiring.solve(cell, "VSS", [("VSS", 1.0)], [("g__a_9_9t11", 1.0)])
    with pytest.raises(ValueError, match="no device"):
        wiring.select(cell, "nfet_01v8", 0.18, gate="VCAS")
    with pytest.raises(ValueError, match="no port"):
        wiring.port(cell, "VDD")
    with pytest.raises(ValueError):
        wiring.solve(cell, "VSS", [("VSS", 2.0)], [("vss__a_0_0t1", 1.0)])


def test_gate_poly_by_hand():
    # 48.2 * 8 / (12 * 0.18) + 161.3 / 2 over 80 fingers
    assert wiring.gate_poly(8, 0.18, 80, ends=2) == pytest.approx(3.23961, rel=1e-5)
    # 48.2 * 8 / (3 * 0.18) + 161.3 over 80 fingers
    assert wiring.gate_poly(8, 0.18, 80) == pytest.approx(10.9422, rel=1e-5)
    # 48.2 * 2 / (3 * 0.18) + 161.3 / 2 over 320 fingers, two cuts a finger
    assert wiring.gate_poly(2, 0.18, 320, contacts=2) == pytest.approx(0.809902, rel=1e-5)
    # the follower: 48.2 * 5 / (12 * 0.18) + 161.3 / 2 over 80 fingers
    assert wiring.gate_poly(5, 0.18, 80, ends=2) == pytest.approx(2.402801, rel=1e-5)
    with pytest.raises(ValueError):
        wiring.gate_poly(2, 0.18, 320, ends=3)


def bench(*arguments):
    return subprocess.run([sys.executable, str(BENCH), *arguments], capture_output=True, text=True)


def buffer_figures(temp):
    """The figures that the bench prints for the rf_buffer case at temp."""
    run = bench("rf_buffer", "--netlist", str(CASES / "wiring_rf_buffer.spice"), "--temp", temp)
    assert run.returncode == 0, run.stderr
    return dict(line.split(" = ") for line in run.stdout.splitlines() if " = " in line)


def test_bench_prints_the_figures():
    printed = buffer_figures("27")
    # each terminal's nearest resistor reaches the port here, so the wiring alone is nil
    assert float(printed["follower_drain_ohm"]) == pytest.approx(0.0, abs=1e-9)
    assert float(printed["follower_drain_extracted_ohm"]) == pytest.approx(1.0, rel=1e-5)
    assert float(printed["rfout_ohm"]) == pytest.approx(0.4, rel=1e-5)
    # half the current crosses the 0.4 ohm strip and all of it the 0.2 ohm one; the
    # extraction adds 1 ohm and 2 ohm contacts at half the current
    assert float(printed["sink_source_ohm"]) == pytest.approx(0.4, rel=1e-5)
    assert float(printed["sink_source_extracted_ohm"]) == pytest.approx(1.9, rel=1e-5)
    # the units' VSS ends meet on one node 0.1 ohm from the port
    assert float(printed["sink_return_ohm"]) == pytest.approx(0.1, rel=1e-5)
    assert float(printed["sink_return_extracted_ohm"]) == pytest.approx(1.1, rel=1e-5)


def test_bench_adds_the_follower_gate_poly():
    printed = buffer_figures("27")
    # 1 A through the 2 ohm strip and half of it through the 1 ohm bar: 2 + 0.25 ohm
    assert float(printed["follower_gate_wiring_ohm"]) == pytest.approx(2.25, rel=1e-5)
    # each finger's 50 ohm lump carries half: 2.25 + 2 * 0.25 * 50 ohm
    assert float(printed["follower_gate_wiring_extracted_ohm"]) == pytest.approx(27.25, rel=1e-5)
    # two fingers of 5 um at L 0.18 um, both ends contacted
    poly = wiring.gate_poly(5, 0.18, 2, ends=2)
    assert float(printed["follower_poly_ohm"]) == pytest.approx(poly, rel=1e-5)
    assert float(printed["follower_gate_ohm"]) == pytest.approx(2.25 + poly, rel=1e-5)


def test_bench_raises_the_wiring_with_temperature():
    printed = buffer_figures("85")
    assert float(printed["sink_source_extracted_ohm"]) == pytest.approx(1.9 * (1 + 3.424e-3 * 58), rel=1e-5)
    # the gate poly stays at its nominal value
    poly = wiring.gate_poly(5, 0.18, 2, ends=2)
    assert float(printed["follower_gate_ohm"]) == pytest.approx(2.25 * (1 + 3.424e-3 * 58) + poly, rel=1e-5)
    assert bench("rf_buffer", "--netlist", str(CASES / "wiring_rf_buffer.spice")).returncode != 0


def test_bench_fails_without_its_devices(tmp_path):
    text = (CASES / "wiring_rf_buffer.spice").read_text()
    broken = tmp_path / "rf_buffer.spice"
    broken.write_text("\n".join(line for line in text.splitlines() if "VBUF ss" not in line and "VBUF rfout" not in line))
    run = bench("rf_buffer", "--netlist", str(broken), "--temp", "27")
    assert run.returncode != 0
    assert "rfout_ohm" in run.stderr and "sink_source_ohm" in run.stderr
    assert "follower_drain_ohm = " in run.stdout
    assert "follower_gate_ohm = " in run.stdout
    assert "sink_return_ohm = " in run.stdout

    assert bench("lna_core", "--netlist", str(CASES / "wiring_rf_buffer.spice"), "--temp", "27").returncode != 0
    assert bench("rf_buffer", "--netlist", str(tmp_path / "missing.spice"), "--temp", "27").returncode != 0


def test_contacts_are_shorted_to_the_nearest_metal_only():
    netlist = wiring.parse((CASES / "wiring_contacts.spice").read_text())
    fingers = wiring.terminals(wiring.select(netlist, "nfet_01v8", 0.18, gate="G"), "channel", "VSS")
    groups = wiring.contacts(netlist, fingers)
    assert sorted(map(sorted, groups)) == [["vss__c1", "vss__m1"], ["vss__c2", "vss__m2"]]
    feed = wiring.spread(wiring.port(netlist, "VSS"), 10e-3)
    take = wiring.spread(fingers, 10e-3)
    wired = wiring.solve(netlist, "VSS", feed, take, groups=groups)
    whole = wiring.solve(netlist, "VSS", feed, take)
    # 10 mA through 0.1 ohm and 5 mA through 0.2 ohm, then 5 mA through a 20 ohm contact
    assert wiring.worst_drop(wired, feed, take) == pytest.approx((2e-3, "vss__c2"))
    assert wiring.worst_drop(whole, feed, take) == pytest.approx((102e-3, "vss__c2"))
