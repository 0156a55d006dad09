import re

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
COUNT = re.compile(r"^[-+]?\d+$")


def printed_counts(text, names):
    """The named whole-number figures that a testbench printed as `name = N`, one line each.

    A name that is missing, printed more than once or not followed by a whole
    number raises ValueError.
    """
    values = {name: [] for name in names}
    for line in text.splitlines():
        match = LINE.match(line)
        if match and match.group(1) in values:
            values[match.group(1)].append(match.group(2))

    found = {}
    problems = []
    for name, printed in values.items():
        if not printed:
            problems.append(f"{name} missing")
        elif len(printed) > 1:
            problems.append(f"{name} printed {len(printed)} times")
        elif not COUNT.match(printed[0]):
            problems.append(f"{name} is '{printed[0]}', not a whole number")
        else:
            found[name] = int(printed[0])
    if problems:
        raise ValueError("; ".join(problems))
    return found
