import pytest

from siblna_meas import flow

ROUTER_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 35.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
"""

DRC_REPORT = """violation type: Metal Spacing
\tsrcs: net:trial\\[0\\]
\tbbox = (34.1300, 26.1250) - (34.4200, 26.2200) on Layer met1
violation type: Short
\tsrcs: net:_010_ net:state\\[0\\]
\tbbox = (35.1200, 27.9800) - (35.2600, 28.1200) on Layer met1
"""


def path(delay, start, end, check, slack):
    if check in ("setup", "hold"):
        end_line = f"Endpoint: {end}\n          (rising edge-triggered flip-flop clocked by CAL_CLK)"
        group = "CAL_CLK"
    elif check == "output":
        end_line = f"Endpoint: {end} (output port clocked by CAL_CLK)"
        group = "CAL_CLK"
    else:
        end_line = f"Endpoint: {end}\n          ({check} check against rising-edge clock CAL_CLK)"
        group = "asynchronous"
    library = "" if check == "output" else f"   0.263    0.512   library {check} time\n"
    external = "  -90.000   10.008   output external delay\n" if check == "output" else ""
    return f"""Startpoint: {start}
            (rising edge-triggered flip-flop clocked by CAL_CLK)
{end_line}
Path Group: {group}
Path Type: {delay}

   Delay     Time   Description
-----------------------------------------------------------
   0.000    0.000   clock CAL_CLK (rise edge)
   0.203    0.391 ^ {start}/Q (sky130_fd_sc_hd__dfrtp_1)
            0.622   data arrival time

{external}{library}            0.512   data required time
-----------------------------------------------------------
{slack:>18.3f}   slack ({'MET' if slack >= 0 else 'VIOLATED'})

"""


def report(paths, worst_max, worst_min):
    return "".join(paths) + f"worst slack max {worst_max:.3f}\nworst slack min {worst_min:.3f}\n"


def test_route_count_from_report():
    assert flow.route_violations(DRC_REPORT, ROUTER_LOG.format(last=2)) == 2
    assert flow.route_violations("", ROUTER_LOG.format(last=0)) == 0


def test_route_count_must_agree_with_log():
    with pytest.raises(ValueError, match="lists 0 violations"):
        flow.route_violations("", ROUTER_LOG.format(last=2))


def test_unfinished_router_is_refused():
    with pytest.raises(ValueError, match="does not reach"):
        flow.route_violations("", "[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(ValueError, match="no count"):
        flow.route_violations("", "[INFO DRT-0198] Complete detail routing.\n")


def test_worst_setup_and_removal_either_order():
    paths = [
        path("max", "rst_n", "reset_sync[0]$_DFF_PN0_", "recovery", 78.705),
        path("max", "code[1]$_DFFE_PN1P_", "code[1]", "output", 8.116),
        path("min", "reset_sync[1]$_DFF_PN0_", "trial[0]$_DFFE_PN0P_", "removal", 0.110),
        path("min", "reset_sync[0]$_DFF_PN0_", "reset_sync[1]$_DFF_PN0_", "hold", 0.162),
    ]
    for ordered in (paths, paths[::-1]):
        text = report(ordered, 8.116, 0.110)
        setup = flow.worst_path(text, "max")
        hold = flow.worst_path(text, "min")
        assert (setup.check, setup.endpoint, setup.slack) == ("setup", "code[1]", pytest.approx(8.116))
        assert (hold.check, hold.startpoint, hold.slack) == ("removal", "reset_sync[1]$_DFF_PN0_",
                                                             pytest.approx(0.110))


def test_worst_recovery_and_negative_hold():
    paths = [
        path("max", "rst_n", "reset_sync[0]$_DFF_PN0_", "recovery", 1.250),
        path("max", "trial[1]$_DFFE_PN0P_", "code[1]$_DFFE_PN1P_", "setup", 40.5),
        path("min", "reset_sync[0]$_DFF_PN0_", "reset_sync[1]$_DFF_PN0_", "hold", -0.042),
        path("min", "reset_sync[1]$_DFF_PN0_", "trial[0]$_DFFE_PN0P_", "removal", 0.300),
    ]
    for ordered in (paths, paths[::-1]):
        text = report(ordered, 1.250, -0.042)
        assert flow.worst_path(text, "max").check == "recovery"
        hold = flow.worst_path(text, "min")
        assert (hold.check, hold.slack) == ("hold", pytest.approx(-0.042))


def test_listing_must_reach_the_stated_worst():
    text = report([path("max", "a", "b", "setup", 8.1), path("min", "a", "b", "hold", 0.2)], 7.0, 0.2)
    with pytest.raises(ValueError, match="reach only"):
        flow.worst_path(text, "max")


def test_garbled_reports_fail():
    with pytest.raises(ValueError, match="no worst max"):
        flow.worst_path(path("max", "a", "b", "setup", 8.1), "max")
    with pytest.raises(ValueError, match="no min path"):
        flow.worst_path(report([path("max", "a", "b", "setup", 8.1)], 8.1, 0.0), "min")
    cut = path("min", "a", "b", "hold", 0.2).replace("slack (MET)", "")
    with pytest.raises(ValueError, match="lacks"):
        flow.worst_path(report([cut], 8.1, 0.2), "min")
    unnamed = path("min", "a", "b", "hold", 0.2).replace("library hold time", "library time")
    with pytest.raises(ValueError, match="names no check"):
        flow.worst_path(report([unnamed], 8.1, 0.2), "min")


def test_figures():
    assert flow.figures("figure cells 88\nfigure core_area_um2 3415.776\nother 3\n") == {
        "cells": 88.0, "core_area_um2": pytest.approx(3415.776)}
    with pytest.raises(ValueError, match="not a number"):
        flow.figures("figure cells many\n")


def test_reset_checks():
    paths = [
        path("max", "rst_n", "reset_sync[1]$_DFF_PN0_", "recovery", 78.9),
        path("max", "rst_n", "reset_sync[0]$_DFF_PN0_", "recovery", 78.7),
        path("min", "rst_n", "reset_sync[0]$_DFF_PN0_", "removal", 0.41),
        path("min", "reset_sync[1]$_DFF_PN0_", "trial[0]$_DFFE_PN0P_", "removal", 0.11),
        path("min", "rst_n", "reset_sync[1]$_DFF_PN0_", "removal", 0.52),
    ]
    for ordered in (paths, paths[::-1]):
        recovery, removal = flow.reset_checks(report(ordered, 78.7, 0.11), "rst_n")
        assert (recovery.endpoint, recovery.slack) == ("reset_sync[0]$_DFF_PN0_", pytest.approx(78.7))
        assert (removal.endpoint, removal.slack) == ("reset_sync[0]$_DFF_PN0_", pytest.approx(0.41))


def test_reset_without_removal_fails():
    # an input delay with -max alone leaves the removal check untimed
    text = report([path("max", "rst_n", "reset_sync[0]$_DFF_PN0_", "recovery", 78.7)], 78.7, 0.0)
    with pytest.raises(ValueError, match="no removal check"):
        flow.reset_checks(text, "rst_n")
