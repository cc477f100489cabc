"""Comparator handshake and decisions read from CLK, DEC and RDY as the logic sees them."""


def crossings(times, values, level):
    """Times at which a waveform crosses a level, each with +1 for rising and -1 for falling."""
    if len(times) != len(values) or len(times) < 2:
        raise ValueError("a waveform needs matching time and value lists of two points or more")
    found = []
    for i in range(1, len(times)):
        before, after = values[i - 1] - level, values[i] - level
        if (before < 0) != (after < 0):
            fraction = before / (before - after)
            found.append((times[i - 1] + fraction * (times[i] - times[i - 1]), 1 if after >= 0 else -1))
    return found


def level_at(times, values, moment):
    for i in range(1, len(times)):
        if times[i] >= moment:
            span = times[i] - times[i - 1]
            fraction = (moment - times[i - 1]) / span if span > 0 else 1.0
            return values[i - 1] + fraction * (values[i] - values[i - 1])
    raise ValueError("the moment lies after the waveform")


def strobes(times, clk, dec, rdy, level):
    """One entry for every CLK high phase that begins inside the run.

    Each entry gives the time RDY rose in that phase (None if it did not), DEC at that moment,
    how long DEC had been settled by then, and how long DEC then held before it changed or CLK fell."""
    clk_edges = crossings(times, clk, level)
    dec_edges = [t for t, _ in crossings(times, dec, level)]
    rdy_rises = [t for t, sense in crossings(times, rdy, level) if sense > 0]
    phases = []
    for i, (start, sense) in enumerate(clk_edges):
        if sense < 0:
            continue
        ends = [t for t, s in clk_edges[i + 1:] if s < 0]
        end = ends[0] if ends else times[-1]
        inside = [t for t in rdy_rises if start <= t < end]
        if not inside:
            phases.append({"start": start, "ready": None})
            continue
        ready = inside[0]
        earlier = [t for t in dec_edges if t <= ready]
        later = [t for t in dec_edges if t > ready]
        settled = ready - (earlier[-1] if earlier else times[0])
        held = min(later[0] if later else end, end) - ready
        phases.append({"start": start, "ready": ready, "dec": level_at(times, dec, ready) > level,
                       "settled": settled, "held": held, "extra": len(inside) - 1})
    return phases


def handshake_ns(phases):
    """Smallest margin in ns over all decisions: DEC settled before RDY rose, and DEC held after it."""
    margins = [min(p["settled"], p["held"]) for p in phases if p["ready"] is not None]
    if not margins:
        raise ValueError("RDY never rose in a CLK high phase")
    return 1e9 * min(margins)


def wrong_decisions(phases, expected):
    """Phases whose decision is missing, doubled or not the expected one, given one expected decision a phase."""
    if not phases:
        raise ValueError("no CLK high phase in the run")
    if len(phases) != len(expected):
        raise ValueError(f"{len(phases)} CLK high phases against {len(expected)} expected decisions")
    return sum(1 for p, high in zip(phases, expected) if p["ready"] is None or p["extra"] or p["dec"] != high)


def applied_errors(times, error, phases):
    """The input error at the start of each CLK high phase, when the comparator is strobed."""
    return [level_at(times, error, p["start"]) for p in phases]


def read_columns(path, count):
    """Time and `count` waveforms from an ngspice wrdata file (time and value pairs)."""
    times, columns = [], [[] for _ in range(count)]
    with open(path) as lines:
        for line in lines:
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * count:
                raise ValueError(f"{path}: expected {2 * count} columns, found {len(fields)}")
            numbers = [float(field) for field in fields]
            times.append(numbers[0])
            for k in range(count):
                columns[k].append(numbers[2 * k + 1])
    if len(times) < 2:
        raise ValueError(f"{path}: no waveform")
    return times, columns
