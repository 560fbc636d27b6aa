import re

from measure import MeasureError

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?(?![\w.])", re.IGNORECASE)

# deck nodes that the testbench repeats
NODES = {"clock": "clk_free", "clock_enable": "clken", "reset": "rst_n", "wake": "wake",
         "drift_level": "driftn", "drift_switch": "driftctl", "input": "vins", "reference": "vcms"}


def statements(text):
    """Lines of a deck with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines()[1:]:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def evaluate(token, names):
    """A number with a SPICE suffix, or a {expression} of numbers and names."""
    expression = token[1:-1] if token.startswith("{") and token.endswith("}") else token
    python = NUMBER.sub(lambda match: repr(float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)),
                        expression)
    try:
        return float(eval(python, {"__builtins__": {}}, names))  # noqa: S307, the deck is the project's own
    except Exception as error:
        raise MeasureError(f"cannot evaluate {token}: {error}") from error


def parameters(lines, vdd):
    names = {"vdd": vdd}
    for line in lines:
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[len(".param"):]):
                names[name] = evaluate(value, names)
    return names


def sources(lines, names):
    """Each voltage source's waveform by its positive node: a level, a PWL or a PULSE."""
    found = {}
    for line in lines:
        match = re.match(r"v\w*\s+(\S+)\s+0\s+(.*)$", line, re.IGNORECASE)
        if not match:
            continue
        node, spec = match.groups()
        shape = re.match(r"(pwl|pulse)\s*\((.*)\)\s*$", spec, re.IGNORECASE)
        if shape:
            values = [evaluate(token, names) for token in re.findall(r"\{[^}]*\}|[^\s{}]+", shape.group(2))]
            found[node] = (shape.group(1).lower(), values)
        else:
            found[node] = ("dc", [evaluate(spec.split()[-1], names)])
    return found


def crossings(points, threshold):
    """Times at which a PWL crosses the threshold, each with the level after it."""
    times, values = points[0::2], points[1::2]
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - threshold, values[index] - threshold
        if (before > 0) != (after > 0):
            fraction = before / (before - after)
            found.append((times[index - 1] + fraction * (times[index] - times[index - 1]), after > 0))
    return found


def level_at(points, when):
    times, values = points[0::2], points[1::2]
    for index in range(1, len(times)):
        if times[index - 1] <= when <= times[index]:
            span = times[index] - times[index - 1]
            return values[index] if span == 0 else values[index - 1] + (when - times[index - 1]) / span * (
                values[index] - values[index - 1])
    return values[-1]


def stimulus(text, vdd):
    """Clock, events, stop time and input levels of a wake deck, in ns and V."""
    lines = statements(text)
    names = parameters(lines, vdd)
    waves = sources(lines, names)
    try:
        kinds = {role: waves[node] for role, node in NODES.items()}
        stops = [line.split() for line in lines if line.split()[0].lower() == "tran"]
        stop = evaluate(stops[0][2], names)
    except (KeyError, IndexError) as error:
        raise MeasureError(f"the wake deck has no {error}") from error
    expected = {"clock": "pulse", "clock_enable": "pwl", "reset": "pwl", "wake": "pwl", "drift_level": "pwl",
                "drift_switch": "pwl", "input": "dc", "reference": "dc"}
    for role, kind in expected.items():
        if kinds[role][0] != kind:
            raise MeasureError(f"the wake deck drives {NODES[role]} by {kinds[role][0]}, not {kind}")

    low, high, delay, rise = kinds["clock"][1][:4]
    period = kinds["clock"][1][6]
    events = []
    for role, signal in (("clock_enable", "clken"), ("reset", "rst_n"), ("wake", "wake")):
        points = kinds[role][1]
        events.append((0.0, signal, 1.0 if points[1] > vdd / 2 else 0.0))
        events += [(when, signal, 1.0 if rising else 0.0) for when, rising in crossings(points, vdd / 2)]
    switch = kinds["drift_switch"][1]
    for when, closing in crossings(switch, (min(switch[1::2]) + max(switch[1::2])) / 2):
        level = level_at(kinds["drift_level"][1], when)
        events.append((when, "drift", level) if closing else (when, "release", 0.0))
    events.append((stop, "stop", 0.0))
    return {"clock_ns": period * 1e9, "clock_start_ns": (delay + rise / 2) * 1e9,
            "stop_ns": stop * 1e9, "vin_v": kinds["input"][1][0], "vcm_v": kinds["reference"][1][0],
            "events": sorted(((when * 1e9, signal, value) for when, signal, value in events),
                             key=lambda event: event[0])}
