"""Reader for the digital nodes that ngspice's eprvcd writes."""


def read(path):
    """Map each signal name to its list of (time in s, value) changes."""
    with open(path) as handle:
        lines = handle.read().split("\n")
    scale = None
    names = {}
    changes = {}
    now = None
    body = False
    for number, raw in enumerate(lines, 1):
        line = raw.strip()
        if not line:
            continue
        if not body:
            words = line.split()
            if words[0] == "$timescale":
                scale = _scale(" ".join(words[1:-1]))
            elif words[0] == "$var":
                if len(words) < 6 or words[-1] != "$end":
                    raise ValueError(f"{path}:{number}: bad $var line")
                names[words[3]] = words[4]
                changes[words[4]] = []
            elif words[0] == "$enddefinitions":
                if scale is None:
                    raise ValueError(f"{path}: no $timescale before the signals' changes")
                body = True
            continue
        if line.startswith("#"):
            now = int(line[1:]) * scale
        elif line in ("$dumpvars", "$end"):
            continue
        elif line[0] in "01xzXZ" and line[1:] in names:
            if now is None:
                now = 0.0
            changes[names[line[1:]]].append((now, line[0].lower()))
        else:
            raise ValueError(f"{path}:{number}: unreadable line {line!r}")
    if scale is None or not body:
        raise ValueError(f"{path}: no $timescale or header")
    if not names:
        raise ValueError(f"{path}: no signals")
    return changes


def value_at(changes, time):
    """Value of one signal at a time, from its list of changes."""
    value = None
    for when, level in changes:
        if when > time:
            break
        value = level
    if value is None:
        raise ValueError(f"no value before {time}")
    return value


def _scale(text):
    units = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
    text = text.replace(" ", "")
    digits = text.rstrip("munpfs")
    unit = text[len(digits):]
    if unit not in units or not digits.isdigit():
        raise ValueError(f"bad timescale {text!r}")
    return int(digits) * units[unit]
