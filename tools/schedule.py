"""Clock and switch schedule of the cyclic stage, for block benches driven without the decode."""

PERIOD = 1e-9 * 1000 / 24
RISE = 100e-12

# Phase edges within a clock, from the clock's rising edge (clockgen's nominal figures)
PH1_RISE = 0.6e-9
PH1_FALL = PERIOD / 2 - 0.3e-9
PH1E_FALL = PH1_FALL - 0.3e-9
PH2_RISE = PERIOD / 2 + 0.6e-9
PH2_FALL = PERIOD - 0.3e-9
PH2E_FALL = PH2_FALL - 0.3e-9

CONTROLS = ("ph1", "ph2", "smp", "smpcal", "tops", "amp", "c1out", "c2out",
            "dacp", "dacn", "dacz", "chtrk", "chhold", "rst")


def phases(start):
    """Intervals of ph1, ph1e, ph2 and ph2e in the clock that starts at `start`."""
    return {
        "ph1": (start + PH1_RISE, start + PH1_FALL),
        "ph1e": (start + PH1_RISE, start + PH1E_FALL),
        "ph2": (start + PH2_RISE, start + PH2_FALL),
        "ph2e": (start + PH2_RISE, start + PH2E_FALL),
    }


def switch_intervals(index, digit, calibrating, start):
    """Intervals of every MDAC control in one clock, as the decode would assert them.

    index is the clock's place in the conversion (0 to 11), digit the D used in
    its amplify phase (-1, 0 or 1).
    """
    if index not in range(12):
        raise ValueError(f"clock index {index} out of range")
    if digit not in (-1, 0, 1):
        raise ValueError(f"digit {digit} out of range")
    edges = phases(start)
    running = 1 <= index <= 10
    on = {name: [] for name in CONTROLS}
    on["ph1"].append(edges["ph1"])
    on["ph2"].append(edges["ph2"])
    on["chtrk"].append(edges["ph1e"])
    on["chhold"].append(edges["ph2"])
    sample = "smpcal" if calibrating else "smp"
    if running:
        on["amp"].append(edges["ph1"])
        on["c2out"] += [edges["ph1"], edges["ph2"]]
        on["c1out"].append(edges["ph2"])
        on[{1: "dacp", -1: "dacn", 0: "dacz"}[digit]].append(edges["ph1"])
    if index in (11, 0):
        on["rst"].append(edges["ph1"])
    if index == 11:
        on[sample].append(edges["ph2"])
    if index == 0:
        on[sample].append(edges["ph1"])
        on["tops"].append(edges["ph1e"])
    else:
        on["tops"].append(edges["ph2e"])
    return on


def pwl(intervals, high, stop):
    """PWL points of a full-swing line that is high during each interval."""
    points = [(0.0, 0.0)]
    for begin, end in sorted(intervals):
        if begin < points[-1][0] + RISE or end <= begin + RISE:
            raise ValueError(f"interval {begin}..{end} overlaps or is too short")
        points += [(begin, 0.0), (begin + RISE, high), (end, high), (end + RISE, 0.0)]
    if points[-1][0] < stop:
        points.append((stop, 0.0))
    return " ".join(f"{time:.5e} {level:g}" for time, level in points)


# Sequencer outputs that set up each clock of a conversion
MODE_BITS = ("run", "first0", "samp0", "samp11", "rst", "calmode")

# The outputs change this long after the clock's falling edge: the logic clock and the
# co-simulation delay at tt
MODE_DELAY = 11.5e-9


def mode_bits(index, x2):
    """Levels of the sequencer's mode bits for clock `index` of a VIN conversion."""
    if index not in range(12):
        raise ValueError(f"clock index {index} out of range")
    return {"run": 1 <= index <= 10, "first0": index == 1 and x2, "samp0": index == 0,
            "samp11": index == 11, "rst": index in (11, 0), "calmode": False}


def mode_pwl(clocks, high, first_edge):
    """PWL text of each mode bit for a list of (index, x2) clocks.

    Clock k starts at first_edge + k PERIOD, and its bits are set in the phase 2 before it.
    """
    points = {name: [(0.0, 0.0)] for name in MODE_BITS}
    for number, (index, x2) in enumerate(clocks):
        when = first_edge + (number - 1) * PERIOD + PERIOD / 2 + MODE_DELAY
        for name, level in mode_bits(index, x2).items():
            value = high if level else 0.0
            if when <= points[name][-1][0]:
                points[name][-1] = (points[name][-1][0], value)
            elif value != points[name][-1][1]:
                points[name] += [(when, points[name][-1][1]), (when + RISE, value)]
    return {name: " ".join(f"{time:.5e} {level:g}" for time, level in line) for name, line in points.items()}
