import re
from collections import namedtuple

TimingPath = namedtuple("TimingPath", "delay group startpoint endpoint check slack")


def route_violations(report, log):
    """Violations left by the detailed router, from its final DRC report, checked against the count in its log."""
    if "Complete detail routing." not in log:
        raise ValueError("the detailed router's log does not reach the end of routing")
    counts = re.findall(r"Number of violations = (\d+)\.", log)
    if not counts:
        raise ValueError("the detailed router's log gives no count of violations")
    entries = len(re.findall(r"^violation type:", report, re.MULTILINE))
    if entries != int(counts[-1]):
        raise ValueError(f"the DRC report lists {entries} violations and the router's last count is {counts[-1]}")
    return entries


def figures(log):
    """The 'figure NAME VALUE' lines of the timing script."""
    found = {}
    for name, value in re.findall(r"^figure (\w+) (\S+)$", log, re.MULTILINE):
        try:
            found[name] = float(value)
        except ValueError:
            raise ValueError(f"figure {name} reads '{value}', not a number") from None
    return found


def timing_paths(report):
    """Every path of OpenSTA's report_checks output in full format."""
    paths = []
    for block in re.split(r"^(?=Startpoint: )", report, flags=re.MULTILINE)[1:]:
        startpoint = re.search(r"^Startpoint: (\S+)", block, re.MULTILINE)
        endpoint = re.search(r"^Endpoint: (\S+)", block, re.MULTILINE)
        group = re.search(r"^Path Group: (\S+)", block, re.MULTILINE)
        delay = re.search(r"^Path Type: (max|min)$", block, re.MULTILINE)
        slack = re.search(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)", block, re.MULTILINE)
        if not (startpoint and endpoint and group and delay and slack):
            raise ValueError("a path of the timing report lacks its start, end, group, type or slack:\n"
                             + block[:400])
        check = re.search(r"\((recovery|removal|setup|hold) check against", block)
        check = check or re.search(r"^\s*-?\d+\.\d+\s+-?\d+\.\d+\s+library (recovery|removal|setup|hold) time$",
                                   block, re.MULTILINE)
        if check:
            check = check.group(1)
        elif "output external delay" in block:
            check = "setup" if delay.group(1) == "max" else "hold"
        else:
            raise ValueError(f"the path to {endpoint.group(1)} names no check")
        paths.append(TimingPath(delay.group(1), group.group(1), startpoint.group(1), endpoint.group(1),
                                check, float(slack.group(1))))
    return paths


def worst_path(report, delay):
    """The path of least slack for max (setup and recovery) or min (hold and removal) delay.

    Its slack must agree with report_worst_slack in the same report, so that a path left
    out of the listing can't hide the worst one.
    """
    paths = [path for path in timing_paths(report) if path.delay == delay]
    if not paths:
        raise ValueError(f"the timing report has no {delay} path")
    worst = min(paths, key=lambda path: path.slack)
    stated = re.search(rf"^worst slack {delay} (-?\d+(?:\.\d+)?)$", report, re.MULTILINE)
    if not stated:
        raise ValueError(f"the timing report gives no worst {delay} slack")
    if abs(float(stated.group(1)) - worst.slack) > 0.0015:
        raise ValueError(f"the worst {delay} slack is {stated.group(1)} ns, "
                         f"and the paths listed reach only {worst.slack} ns")
    return worst


def reset_checks(report, port):
    """The least recovery and removal slack of paths from an asynchronous reset port."""
    found = []
    for delay, check in (("max", "recovery"), ("min", "removal")):
        paths = [path for path in timing_paths(report)
                 if path.startpoint == port and path.delay == delay and path.check == check]
        if not paths:
            raise ValueError(f"no {check} check is timed from {port}")
        found.append(min(paths, key=lambda path: path.slack))
    return tuple(found)
