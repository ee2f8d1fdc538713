# LO waveform measurements

import math
import os
import sys

# One BLAS thread, because sign-off runs many scripts side by side
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

WINDOW_S = 20e-9
MIN_PEAK_V = 0.020
MIN_CROSSINGS = 8
MIN_CARRIER_CROSSINGS = 16
DRIFT_LIMIT_DEG = 1.0

# A crossing counts only after the signal has been below -HYSTERESIS * peak and
# then rises above +HYSTERESIS * peak, so ringing near zero is never a cycle.
HYSTERESIS = 0.25


class MeasureError(Exception):
    pass


def run_folder(argv):
    positional = [arg for arg in argv[1:] if not arg.startswith("-")]
    folder = positional[0] if positional else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        raise MeasureError("no run folder: give it as the first argument or set SIGNOFF_DIR")
    if not os.path.isdir(folder):
        raise MeasureError(f"run folder {folder} does not exist")
    return folder


def read_table(path, columns):
    name = os.path.basename(path)

    # Read the whole file
    try:
        with open(path, encoding="ascii") as handle:
            text = handle.read()
    except FileNotFoundError:
        raise MeasureError(f"{path} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None

    # ngspice ends every row with a newline, so a missing one means a cut file
    lines = text.split("\n")
    if lines[-1] != "":
        raise MeasureError(f"{name} is truncated: its last line has no end of line")
    lines.pop()

    # Skip leading comments
    first = 0
    while first < len(lines) and (not lines[first].strip() or lines[first].lstrip().startswith("#")):
        first += 1
    if first == len(lines):
        raise MeasureError(f"{name} has no header line")

    # Check the header
    header = lines[first].split()
    if header[0] != "time":
        raise MeasureError(f"{name} header starts with {header[0]!r}, not 'time'")
    if len(set(header)) != len(header):
        raise MeasureError(f"{name} header repeats a column name: {' '.join(header)}")
    missing = [column for column in columns if column not in header]
    if missing:
        raise MeasureError(f"{name} has no column {', '.join(missing)} (it has {' '.join(header)})")

    # Split the rows
    rows = lines[first + 1:]
    if len(rows) < 2:
        raise MeasureError(f"{name} has {len(rows)} data rows, too few to measure")
    width = len(header)
    fields = []
    for offset, line in enumerate(rows):
        parts = line.split()
        if len(parts) != width:
            number = first + 2 + offset
            if offset == len(rows) - 1:
                raise MeasureError(f"{name} is truncated: last line {number} has {len(parts)} of {width} fields")
            raise MeasureError(f"{name} line {number} has {len(parts)} fields, the header has {width}")
        fields.extend(parts)

    # Convert, then locate the first bad line only when something failed
    try:
        data = np.array(fields, dtype=float).reshape(len(rows), width)
    except ValueError:
        for offset, line in enumerate(rows):
            try:
                [float(part) for part in line.split()]
            except ValueError:
                raise MeasureError(f"{name} line {first + 2 + offset} is not numeric: {line.strip()[:60]}") from None
        raise
    finite = np.isfinite(data).all(axis=1)
    if not finite.all():
        offset = int(np.argmin(finite))
        raise MeasureError(f"{name} line {first + 2 + offset} holds a value that is not finite")

    # Check time order
    time = data[:, 0]
    steps = np.diff(time)
    if (steps <= 0).any():
        offset = int(np.argmax(steps <= 0)) + 1
        raise MeasureError(f"{name} line {first + 2 + offset}: time does not increase")

    return {column: data[:, header.index(column)] for column in ("time", *columns)}


def rising_crossings(time, values, threshold):
    """Interpolated rising zero crossings, each armed by a swing below -threshold."""
    state = np.where(values > threshold, 1, np.where(values < -threshold, -1, 0))
    marked = np.flatnonzero(state)
    levels = state[marked]
    rises = marked[1:][(levels[:-1] == -1) & (levels[1:] == 1)]
    zeros = np.flatnonzero((values[:-1] < 0) & (values[1:] >= 0))
    if rises.size == 0:
        return np.empty(0)

    # Take the last zero crossing before each rise above the threshold
    below = zeros[np.searchsorted(zeros, rises) - 1]
    t0, t1 = time[below], time[below + 1]
    v0, v1 = values[below], values[below + 1]
    return t0 - v0 * (t1 - t0) / (v1 - v0)


def interpolate(x, xp, fp):
    """Linear interpolation that extends the end segments instead of clamping."""
    x = np.asarray(x, dtype=float)
    y = np.interp(x, xp, fp)
    before = x < xp[0]
    after = x > xp[-1]
    y[before] = fp[0] + (x[before] - xp[0]) * (fp[1] - fp[0]) / (xp[1] - xp[0])
    y[after] = fp[-1] + (x[after] - xp[-1]) * (fp[-1] - fp[-2]) / (xp[-1] - xp[-2])
    return y


def cycle_swing(time, values, edges):
    """Peak swing averaged over the whole cycles between successive crossings."""
    bounds = np.searchsorted(time, edges)
    highs = np.maximum.reduceat(values[:bounds[-1]], bounds[:-1])
    lows = np.minimum.reduceat(values[:bounds[-1]], bounds[:-1])
    return float(np.mean(highs - lows) / 2)


def half_peak(values):
    return (values.max() - values.min()) / 2


class Window:
    def __init__(self, start, end, periods):
        self.start = start
        self.end = end
        self.periods = periods

    def holds(self, times):
        return (times >= self.start) & (times < self.end)


class Output:
    def __init__(self, name, times, phases, swing_mv, periods):
        self.name = name
        self.times = times
        self.phases = phases
        self.count = times.size
        self.phase = float(phases.mean())
        self.drift = float(phases.max() - phases.min())
        self.swing_mv = swing_mv

        # Allow one crossing either way for the window edges
        self.at_half = abs(2 * self.count - periods) <= 2
        self.locked = self.at_half and self.drift < DRIFT_LIMIT_DEG


class Record:
    def __init__(self, folder, filename, outputs=("lo_i", "lo_q"), extra=()):
        self.name = filename
        columns = read_table(os.path.join(folder, filename), ("carrier", *outputs, *extra))
        self.time = columns.pop("time")
        self.columns = columns

        # Find the carrier edges and frequency
        carrier = columns["carrier"]
        peak = half_peak(carrier)
        if peak < MIN_PEAK_V:
            self.fail(f"carrier is flat ({peak * 1e3:.1f} mV peak)")
        self.edges = rising_crossings(self.time, carrier, HYSTERESIS * peak)
        if self.edges.size < MIN_CARRIER_CROSSINGS:
            self.fail(f"carrier has {self.edges.size} rising crossings, at least {MIN_CARRIER_CROSSINGS} are needed")
        self.fin = (self.edges.size - 1) / (self.edges[-1] - self.edges[0])
        spread = np.abs(np.diff(self.edges) * self.fin - 1).max()
        if spread > 0.05:
            self.fail(f"carrier period varies by {spread * 100:.1f}%")

        print(f"{filename}: {self.time.size} rows, {self.time[-1] * 1e9:.2f} ns, "
              f"carrier {self.fin / 1e9:.4f} GHz", file=sys.stderr)

    def fail(self, message):
        raise MeasureError(f"{self.name}: {message}")

    def periods(self, length):
        # Round a count within 0.001 of an integer up, so 50 ns at 4.88 GHz
        # gives 244 periods whatever the last digits of the estimate.
        return math.floor(length * self.fin + 1e-3)

    def last_window(self, length=WINDOW_S):
        periods = self.periods(length)
        end = self.time[-1]
        window = self.check_length(Window(end - periods / self.fin, end, periods))

        # Check the carrier over the window that phases are taken in
        edges = np.count_nonzero(window.holds(self.edges))
        if abs(edges - periods) > 1:
            self.fail(f"carrier has {edges} rising crossings in a window of {periods} periods")
        return window

    def first_window(self, length=WINDOW_S):
        periods = self.periods(length)
        start = self.time[0]
        return self.check_length(Window(start, start + periods / self.fin, periods))

    def check_length(self, window):
        if window.start < self.time[0] or window.end > self.time[-1]:
            self.fail(f"record is {(self.time[-1] - self.time[0]) * 1e9:.2f} ns, the window needs "
                      f"{(window.end - window.start) * 1e9:.2f} ns")
        return window

    def half_carrier_deg(self, times):
        cycles = interpolate(times, self.edges, np.arange(self.edges.size, dtype=float))
        return 360 * np.mod(cycles / 2, 1)

    def phases(self, times):
        # Reduce modulo 180 before unwrapping, because each divider has two lock
        # states and the half-carrier reference is itself ambiguous by 180.
        return np.unwrap(np.mod(self.half_carrier_deg(times), 180), period=180)

    def crossings(self, name, window):
        values = self.columns[name]
        inside = (self.time >= window.start) & (self.time <= window.end)
        peak = half_peak(values[inside])
        if peak < MIN_PEAK_V:
            self.fail(f"{name} is flat ({peak * 1e3:.1f} mV peak in the window)")
        return rising_crossings(self.time, values, HYSTERESIS * peak)

    def output(self, name, window):
        edges = self.crossings(name, window)
        times = edges[window.holds(edges)]
        if times.size < MIN_CROSSINGS:
            self.fail(f"{name} has {times.size} rising crossings in the window, at least {MIN_CROSSINGS} are needed")

        swing_mv = cycle_swing(self.time, self.columns[name], times) * 1e3
        return Output(name, times, self.phases(times), swing_mv, window.periods)

    def cycle_difference(self, first, second, window):
        """Phase of the second output at each crossing of the first, less the first's."""
        edges = self.crossings(second.name, window)
        near = edges[(edges >= window.start - 2 / self.fin) & (edges < window.end)]
        if near.size < 2:
            self.fail(f"{second.name} has too few crossings to interpolate")
        difference = interpolate(first.times, near, self.phases(near)) - first.phases
        return np.unwrap(difference, period=180)

    def mean(self, name, window):
        """Time-weighted mean over the window, because the time step is not uniform."""
        values = self.columns[name]
        inside = (self.time > window.start) & (self.time < window.end)
        times = np.concatenate(([window.start], self.time[inside], [window.end]))
        samples = np.concatenate((np.interp([window.start], self.time, values),
                                  values[inside],
                                  np.interp([window.end], self.time, values)))
        area = np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(times))
        return float(area / (window.end - window.start))


def difference_deg(first, second):
    """Second output's phase less the first's, in [0, 180)."""
    difference = (second.phase - first.phase) % 180
    return 0.0 if difference >= 180 else difference


def emit(figures):
    lines = []
    for name, value in figures:
        if isinstance(value, (bool, int, np.integer)):
            lines.append(f"{name} = {int(value)}")
            continue
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        lines.append(f"{name} = {float(value):.6g}")
    print("\n".join(lines))


def run(label, main):
    try:
        figures = main(sys.argv)
        emit(figures)
    except MeasureError as error:
        print(f"{label}: {error}", file=sys.stderr)
        sys.exit(1)
