"""Measurement helpers for the CENOTA command benches."""

import math
import re

FIGURE = re.compile(r"^@@ ([a-z][a-z0-9_]*) = (\S+)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE)


class MeasureError(Exception):
    pass


def parse_figures(text, required):
    """Figures that a deck echoed as '@@ name = value', each name once."""
    for line in text.splitlines():
        if ERROR.match(line):
            raise MeasureError(f"ngspice reported: {line.strip()}")

    figures = {}
    for line in text.splitlines():
        if not line.startswith("@@"):
            continue
        match = FIGURE.match(line)
        if not match:
            raise MeasureError(f"unparsed figure line: {line.strip()!r}")
        name, raw = match.groups()
        try:
            value = float(raw)
        except ValueError:
            raise MeasureError(f"figure {name} is not a number: {raw!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"figure {name} is not finite: {raw}")
        if name in figures:
            raise MeasureError(f"figure {name} printed twice")
        figures[name] = value

    missing = [name for name in required if name not in figures]
    if missing:
        raise MeasureError("missing figures: " + ", ".join(missing))
    return figures


def pick_code(cutoffs, target):
    """Code whose cutoff is nearest the target in log ratio; the lower code wins a tie."""
    if len(cutoffs) != 8:
        raise MeasureError(f"expected 8 cutoffs, got {len(cutoffs)}")
    if target <= 0 or any(not (f > 0 and math.isfinite(f)) for f in cutoffs):
        raise MeasureError(f"cutoffs must be positive and finite: {cutoffs}")
    costs = [abs(math.log(f / target)) for f in cutoffs]
    return min(range(8), key=lambda code: (costs[code], code))


def bisect_code(cutoff, target, codes=8):
    """Code nearest the target in log ratio, by bisection over a rising code table.

    cutoff(code) gives one code's cutoff. Returns the code and the codes visited, in order.
    The lower code wins a tie, as in pick_code.
    """
    low, high = -1, codes
    visited = {}
    while high - low > 1:
        code = (low + high) // 2
        visited[code] = cutoff(code)
        if visited[code] < target:
            low = code
        else:
            high = code

    ordered = sorted(visited)
    for lower, upper in zip(ordered, ordered[1:]):
        if not visited[lower] < visited[upper]:
            raise MeasureError(f"cutoff table is not monotonic: code {lower} gives "
                               f"{visited[lower]:g} Hz and code {upper} gives {visited[upper]:g} Hz")
    if low < 0:
        return high, list(visited)
    if high >= codes:
        return low, list(visited)
    if abs(math.log(visited[low] / target)) <= abs(math.log(visited[high] / target)):
        return low, list(visited)
    return high, list(visited)


def read_wrdata(path):
    """Two columns (time, value) from ngspice wrdata."""
    times, values = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise MeasureError(f"{path}:{number}: expected 2 columns, got {len(fields)}")
            try:
                times.append(float(fields[0]))
                values.append(float(fields[1]))
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()!r}") from None
    if len(times) < 16:
        raise MeasureError(f"{path}: only {len(times)} samples")
    return times, values


def tone(times, values, frequency, start, stop):
    """Amplitude of one tone over start..stop, which must hold whole periods of it.

    A single-bin DFT on a uniform resample of the record.
    """
    slack = 1e-9 * stop
    if times[0] > start + slack or times[-1] < stop - slack:
        raise MeasureError(f"record {times[0]}..{times[-1]} s does not cover {start}..{stop} s")
    count = 4096
    step = (stop - start) / count
    real = imag = 0.0
    index = 0
    for k in range(count):
        t = start + (k + 0.5) * step
        while index + 2 < len(times) and times[index + 1] < t:
            index += 1
        t0, t1 = times[index], times[index + 1]
        v = values[index] + (values[index + 1] - values[index]) * (t - t0) / (t1 - t0)
        phase = 2 * math.pi * frequency * (t - start)
        real += v * math.cos(phase)
        imag += v * math.sin(phase)
    return 2 * math.hypot(real, imag) / count


def hd3_db(times, values, fundamental, start, periods):
    """Third harmonic below the fundamental, in dB."""
    stop = start + periods / fundamental
    first = tone(times, values, fundamental, start, stop)
    third = tone(times, values, 3 * fundamental, start, stop)
    if first <= 0:
        raise MeasureError("no fundamental in the record")
    if third <= 0:
        raise MeasureError("third harmonic is exactly zero, record is not a simulation")
    return 20 * math.log10(first / third)
