"""Measurement helpers for the CENOTA command benches."""

import array
import math
import re
import sys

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


# MODEL PARAMETERS AND AGREEMENT

def read_columns(path, columns):
    """Rows of a whitespace table with exactly the given number of numeric columns.

    Lines that start with # are comments.
    """
    rows = []
    try:
        handle = open(path)
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    with handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            if len(fields) != columns:
                raise MeasureError(f"{path}:{number}: expected {columns} columns, got {len(fields)}")
            try:
                row = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()!r}") from None
            if not all(math.isfinite(value) for value in row):
                raise MeasureError(f"{path}:{number}: not finite: {line.strip()!r}")
            rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: no data")
    return rows


def cutoff_hz(frequencies, gains_db, reference_hz=10.0):
    """First frequency above the reference where the gain falls 3 dB below its value there.

    Both the reference gain and the crossing are interpolated linearly in log frequency.
    """
    if len(frequencies) != len(gains_db) or len(frequencies) < 3:
        raise MeasureError("a response needs three or more points with one gain each")
    if any(not (f > 0 and math.isfinite(f)) for f in frequencies):
        raise MeasureError("frequencies must be positive and finite")
    if any(not math.isfinite(g) for g in gains_db):
        raise MeasureError("gains must be finite")
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise MeasureError("frequencies must rise")
    if not frequencies[0] <= reference_hz < frequencies[-1]:
        raise MeasureError(f"the response does not cover the reference {reference_hz:g} Hz")

    def between(index, x):
        x0, x1 = math.log(frequencies[index]), math.log(frequencies[index + 1])
        return (x - x0) / (x1 - x0)

    index = max(i for i in range(len(frequencies) - 1) if frequencies[i] <= reference_hz)
    share = between(index, math.log(reference_hz))
    reference = gains_db[index] + share * (gains_db[index + 1] - gains_db[index])
    level = reference - 3.0

    for i in range(index, len(frequencies) - 1):
        upper, lower = gains_db[i], gains_db[i + 1]
        if frequencies[i + 1] <= reference_hz or not (upper > level >= lower):
            continue
        x0, x1 = math.log(frequencies[i]), math.log(frequencies[i + 1])
        return math.exp(x0 + (x1 - x0) * (upper - level) / (upper - lower))
    raise MeasureError("the gain never falls 3 dB below its reference")


def cubic_fit(x, y):
    """Least-squares c0 + c1 x + c2 x^2 + c3 x^3."""
    if len(x) != len(y) or len(x) < 6:
        raise MeasureError("a cubic fit needs six or more points with one value each")
    if any(not (math.isfinite(a) and math.isfinite(b)) for a, b in zip(x, y)):
        raise MeasureError("fit points must be finite")
    if len({round(a, 12) for a in x}) < 4:
        raise MeasureError("a cubic fit needs four or more distinct abscissae")

    # normal equations, solved by Gaussian elimination with partial pivoting
    scale = max(abs(a) for a in x)
    u = [a / scale for a in x]
    matrix = [[sum(t ** (i + j) for t in u) for j in range(4)] for i in range(4)]
    vector = [sum(b * t ** i for t, b in zip(u, y)) for i in range(4)]
    for column in range(4):
        pivot = max(range(column, 4), key=lambda row: abs(matrix[row][column]))
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        vector[column], vector[pivot] = vector[pivot], vector[column]
        for row in range(column + 1, 4):
            factor = matrix[row][column] / matrix[column][column]
            for k in range(column, 4):
                matrix[row][k] -= factor * matrix[column][k]
            vector[row] -= factor * vector[column]
    coefficients = [0.0] * 4
    for row in reversed(range(4)):
        rest = sum(matrix[row][k] * coefficients[k] for k in range(row + 1, 4))
        coefficients[row] = (vector[row] - rest) / matrix[row][row]
    return [c / scale ** i for i, c in enumerate(coefficients)]


def transconductance(volts, currents):
    """Gm and a3 of i = Gm (v - a3 v^3), from a cubic fit that also takes the offset and v^2."""
    _, linear, _, cubic = cubic_fit(volts, currents)
    if linear == 0:
        raise MeasureError("no linear term in the transfer")
    return linear, -cubic / linear


def admittance(frequency, current, voltage):
    """Conductance and capacitance of i = (G + j w C) v, from one complex AC point."""
    if not (frequency > 0 and math.isfinite(frequency)):
        raise MeasureError(f"frequency must be positive and finite: {frequency}")
    if voltage == 0 or not (math.isfinite(abs(current)) and math.isfinite(abs(voltage))):
        raise MeasureError("an admittance needs a finite current and a finite non-zero voltage")
    value = current / voltage
    return value.real, value.imag / (2 * math.pi * frequency)


def step_gain_db(times, response, frequencies, step, settle=1e-3):
    """Gain at each frequency from a step response, |sum dy e^(-j w t)| / step, in dB.

    The step is applied at the first sample time, from zero. The response must have settled:
    its last tenth may move by no more than settle times its final value, so that the sum
    stands for the whole impulse response.
    """
    if len(times) != len(response) or len(times) < 16:
        raise MeasureError("a step response needs 16 or more samples with one value each")
    if step == 0 or not math.isfinite(step):
        raise MeasureError("the step must be finite and non-zero")
    if any(b <= a for a, b in zip(times, times[1:])):
        raise MeasureError("step response times must rise")
    final = response[-1]
    tail = response[len(response) - max(2, len(response) // 10):]
    if final == 0 or max(tail) - min(tail) > settle * abs(final):
        raise MeasureError("the step response has not settled by the end of its record")

    changes = [response[0]] + [b - a for a, b in zip(response, response[1:])]
    delays = [t - times[0] for t in times]
    gains = []
    for frequency in frequencies:
        omega = 2 * math.pi * frequency
        real = sum(change * math.cos(omega * t) for change, t in zip(changes, delays))
        imag = sum(change * math.sin(omega * t) for change, t in zip(changes, delays))
        magnitude = math.hypot(real, imag) / abs(step)
        if magnitude <= 0:
            raise MeasureError(f"no response at {frequency:g} Hz")
        gains.append(20 * math.log10(magnitude))
    return gains


def worst_ratio_pct(model, reference):
    """Largest |model / reference - 1| in percent over matching keys, and the key."""
    if not reference or set(model) != set(reference):
        raise MeasureError(f"model keys {sorted(model)} and reference keys {sorted(reference)} differ")
    worst_key, worst = None, -1.0
    for key in sorted(reference):
        if not (reference[key] > 0 and math.isfinite(model[key])):
            raise MeasureError(f"cannot compare {key}: {model[key]} against {reference[key]}")
        error = 100 * abs(model[key] / reference[key] - 1)
        if error > worst:
            worst_key, worst = key, error
    return worst, worst_key


# TONES ON A GRID

GRID_HZ = 20.0


def grid_tone(times, values, frequency, start, periods, grid=GRID_HZ):
    """Amplitude of a tone on a frequency grid, over a whole number of grid periods from start."""
    if isinstance(periods, bool) or not isinstance(periods, int) or periods < 1:
        raise MeasureError(f"a window must hold a whole number of {grid:g} Hz periods, not {periods!r}")
    harmonic = frequency / grid
    if not (math.isfinite(harmonic) and harmonic >= 1 and abs(harmonic - round(harmonic)) < 1e-9):
        raise MeasureError(f"{frequency} Hz is not on the {grid:g} Hz grid")
    amplitude = tone(times, values, frequency, start, start + periods / grid)
    if not math.isfinite(amplitude):
        raise MeasureError(f"the record gives no finite amplitude at {frequency:g} Hz")
    return amplitude


def im3_db(times, values, start, periods, low=60.0, high=80.0):
    """Third-order products of two equal tones, each below its neighbouring tone, in dB.

    The window holds whole periods of 20 Hz. Returns (low tone over 2 low - high, high tone over
    2 high - low, amplitudes by frequency).
    """
    if not 0 < low < high < 2 * low:
        raise MeasureError(f"tones {low:g} Hz and {high:g} Hz put no product on each side")
    lower, upper = 2 * low - high, 2 * high - low
    amplitudes = {frequency: grid_tone(times, values, frequency, start, periods)
                  for frequency in (lower, low, high, upper)}
    larger = max(amplitudes[low], amplitudes[high])
    if not larger > 0 or min(amplitudes[low], amplitudes[high]) < larger / 2:
        raise MeasureError("a tone is missing from the record, or the two differ by over 6 dB")
    if amplitudes[lower] <= 0 or amplitudes[upper] <= 0:
        raise MeasureError("a product is exactly zero, the record is not a simulation")
    return (20 * math.log10(amplitudes[low] / amplitudes[lower]),
            20 * math.log10(amplitudes[high] / amplitudes[upper]), amplitudes)


def tone_gain_db(drive, response, frequency, start, periods, grid=GRID_HZ):
    """Gain from one record to another at one grid frequency, in dB. Each is (times, values)."""
    into = grid_tone(*drive, frequency, start, periods, grid)
    out = grid_tone(*response, frequency, start, periods, grid)
    if into <= 0:
        raise MeasureError(f"no drive at {frequency:g} Hz")
    if out <= 0:
        raise MeasureError(f"response at {frequency:g} Hz is exactly zero, the record is not a simulation")
    return 20 * math.log10(out / into)


# NGSPICE RAW FILES

def read_raw(path):
    """Vectors of the first real plot of an ngspice raw file, binary or ASCII.

    Returns {name: (kind, [values])} in file order, where kind is ngspice's (time, voltage,
    current). Node voltages are named without v().
    """
    try:
        data = open(path, "rb").read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None

    header, names, kinds = {}, [], []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise MeasureError(f"{path}: no data section")
        line = data[position:end].decode("ascii", "replace").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        if key in ("Binary", "Values"):
            body = key
            break
        if key == "Variables":
            try:
                count = int(header["No. Variables"])
            except (KeyError, ValueError):
                raise MeasureError(f"{path}: no variable count before the variables") from None
            for _ in range(count):
                end = data.find(b"\n", position)
                fields = data[position:end].decode("ascii", "replace").split()
                position = end + 1
                if end < 0 or len(fields) < 3:
                    raise MeasureError(f"{path}: garbled variable line {fields}")
                name = fields[1].lower()
                if name.startswith("v(") and name.endswith(")"):
                    name = name[2:-1]
                names.append(name)
                kinds.append(fields[2].lower())
            continue
        header[key.strip()] = value.strip()

    if "complex" in header.get("Flags", "").lower():
        raise MeasureError(f"{path}: complex plot, expected a real one")
    try:
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no point count") from None
    if not names or points < 2:
        raise MeasureError(f"{path}: {len(names)} variables and {points} points")

    width = len(names)
    if body == "Binary":
        values = array.array("d")
        size = 8 * width * points
        if len(data) - position < size:
            raise MeasureError(f"{path}: {len(data) - position} bytes of data, expected {size}")
        values.frombytes(data[position:position + size])
        if sys.byteorder != "little":
            values.byteswap()
    else:
        fields = data[position:].decode("ascii", "replace").split()
        if len(fields) != points * (width + 1):
            raise MeasureError(f"{path}: {len(fields)} fields, expected {points * (width + 1)}")
        try:
            values = [float(field) for index, field in enumerate(fields) if index % (width + 1)]
        except ValueError:
            raise MeasureError(f"{path}: a value is not a number") from None
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{path}: a value is not finite")
    return {name: (kind, values[index::width]) for index, (name, kind) in enumerate(zip(names, kinds))}
