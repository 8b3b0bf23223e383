"""Measurements on ngspice waveforms (wrdata files) for the ringstore testbenches."""

import numpy as np


class MeasurementError(RuntimeError):
    pass


def load_columns(path, scale="time"):
    """Read a wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if not header or header[0] != scale:
        raise MeasurementError(f"{path}: no '{scale}' header")
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasurementError(f"{path}: {data.shape[1] if data.size else 0} columns for {len(header)} names")
    if np.any(np.diff(data[:, 0]) < 0) or not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: {scale} not monotonic or values not finite")
    return {name: data[:, column] for column, name in enumerate(header)}


def load_numbers(path, count):
    """Read exactly count numbers from a one-line text file."""
    try:
        values = [float(word) for word in open(path).read().split()]
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if len(values) != count or not np.all(np.isfinite(values)):
        raise MeasurementError(f"{path}: expected {count} numbers, found {len(values)}")
    return values


def value_at(t, v, when):
    """Linear interpolation at the given times; a time outside the record is an error."""
    when = np.atleast_1d(np.asarray(when, dtype=float))
    if np.any(when < t[0]) or np.any(when > t[-1]):
        raise MeasurementError(f"sample time outside the record ({t[0]:g} to {t[-1]:g} s)")
    return np.interp(when, t, v)


def rising_edges(t, v, threshold):
    """Times where v crosses threshold upwards, interpolated between samples."""
    above = np.asarray(v) > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    v0, v1 = v[index], v[index + 1]
    return t[index] + (threshold - v0) / (v1 - v0) * (t[index + 1] - t[index])


def high_lines(columns, names, when, threshold):
    """Indices of the lines among names that are above threshold at time when."""
    t = columns["time"]
    return [number for number, name in enumerate(names)
            if value_at(t, columns[name], when)[0] > threshold]


def line_fit(x, y):
    """Least-squares line: slope and intercept."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size < 2 or x.size != y.size or np.ptp(x) == 0:
        raise MeasurementError("line fit needs two or more distinct points")
    slope, intercept = np.polyfit(x, y, 1)
    return slope, intercept


def deviation_ns(intervals_ns, readings):
    """Worst deviation from the best-fit line, expressed as time through the fitted slope."""
    slope, intercept = line_fit(intervals_ns, readings)
    residual = np.asarray(readings) - (slope * np.asarray(intervals_ns) + intercept)
    return float(np.max(np.abs(residual)) / abs(slope))


def channels_ok(intervals_ns, readings, design_slope, window_ns=0.5, slope_tolerance=0.15):
    """Channels whose reading lies within window_ns of the line through all of them, provided the
    line's slope is within slope_tolerance of design_slope (else none count)."""
    slope, intercept = line_fit(intervals_ns, readings)
    if abs(slope / design_slope - 1.0) > slope_tolerance:
        return 0
    residual = np.asarray(readings) - (slope * np.asarray(intervals_ns) + intercept)
    return int(np.sum(np.abs(residual) / abs(slope) <= window_ns))


def spread_pct(gains):
    gains = np.asarray(gains, dtype=float)
    if gains.size < 2 or np.mean(gains) <= 0:
        raise MeasurementError("spread needs two or more positive gains")
    return float((gains.max() - gains.min()) / gains.mean() * 100.0)


def settle_ns(t, v, edge_s, end_s, tolerance_v=1e-3, final_window_s=2e-9):
    """Time from edge_s to the last moment v is more than tolerance_v off its final value, which is
    the mean over the last final_window_s before end_s."""
    if not t[0] <= edge_s < end_s - final_window_s <= t[-1]:
        raise MeasurementError("settling window outside the record")
    tail = (t >= end_s - final_window_s) & (t <= end_s)
    final = np.mean(v[tail]) if np.any(tail) else value_at(t, v, end_s)[0]
    window = (t >= edge_s) & (t <= end_s)
    times = t[window]
    off = np.abs(v[window] - final) > tolerance_v
    if not np.any(off):
        return 0.0
    last = np.nonzero(off)[0][-1]
    if last + 1 < times.size:
        # crossing between the last sample outside and the next one inside
        t0, t1 = times[last], times[last + 1]
        e0 = abs(v[window][last] - final) - tolerance_v
        e1 = abs(v[window][last + 1] - final) - tolerance_v
        crossing = t0 + (t1 - t0) * e0 / (e0 - e1)
    else:
        crossing = times[last]
    return float((crossing - edge_s) * 1e9)


def drift_mv(t, v, when_s, window_s):
    """Largest distance of v from its value at when_s over the window_s before it, in mV."""
    if not t[0] <= when_s - window_s < when_s <= t[-1]:
        raise MeasurementError("drift window outside the record")
    inside = (t > when_s - window_s) & (t < when_s)
    ends = value_at(t, v, [when_s - window_s, when_s])
    values = np.concatenate((v[inside], ends[:1]))
    return float(np.max(np.abs(values - ends[1])) * 1e3)


def _inside(t, a, b, t0_s, t1_s):
    """Samples of the window with both ends interpolated in, and the time step of each segment."""
    if not t[0] <= t0_s < t1_s <= t[-1]:
        raise MeasurementError("switching window outside the record")
    grid = np.concatenate(([t0_s], t[(t > t0_s) & (t < t1_s)], [t1_s]))
    return grid, np.interp(grid, t, a), np.interp(grid, t, b)


def overlap_s(t, a, b, threshold, t0_s, t1_s):
    """Time in the window with both lines above threshold, or minus the time with both below it
    where that happens at all: a gap means the current source turned off."""
    grid, va, vb = _inside(t, a, b, t0_s, t1_s)
    step = np.diff(grid)
    middle = lambda v: (v[1:] + v[:-1]) / 2
    both_low = float(np.sum(step[(middle(va) < threshold) & (middle(vb) < threshold)]))
    if both_low > 0:
        return -both_low
    return float(np.sum(step[(middle(va) > threshold) & (middle(vb) > threshold)]))


def edge_s(t, v, low, high, t0_s, t1_s):
    """Duration of the first passage between low and high inside the window, in either direction."""
    grid, value, _ = _inside(t, v, v, t0_s, t1_s)
    rising = value[-1] > value[0]
    start, end = (low, high) if rising else (high, low)
    times = []
    for level in (start, end):
        beyond = value >= level if rising else value <= level
        index = np.nonzero(beyond)[0]
        if index.size == 0 or index[0] == 0:
            raise MeasurementError("no full edge inside the switching window")
        k = index[0]
        times.append(grid[k - 1] + (level - value[k - 1]) * (grid[k] - grid[k - 1]) / (value[k] - value[k - 1]))
    return float(times[1] - times[0])


def change_mv(t, v, t0_s, t1_s):
    """Magnitude of the change of v between two times, in mV."""
    v0, v1 = value_at(t, v, [t0_s, t1_s])
    return float(abs(v1 - v0) * 1e3)


def mean_power_mw(t, supplies, t0_s, t1_s):
    """Mean power delivered by supplies, a list of (voltage, current) waveform pairs with ngspice's
    sign (current into the source's positive terminal), over t0_s to t1_s."""
    if not t[0] <= t0_s < t1_s <= t[-1]:
        raise MeasurementError("power window outside the record")
    inside = (t > t0_s) & (t < t1_s)
    grid = np.concatenate(([t0_s], t[inside], [t1_s]))
    total = 0.0
    for voltage, current in supplies:
        power = -np.interp(grid, t, voltage) * np.interp(grid, t, current)
        total += np.trapezoid(power, grid) / (t1_s - t0_s)
    return float(total * 1e3)


BOLTZMANN = 1.380649e-23


def integrated_noise_v(frequency, current_density, capacitance, interval_s):
    """RMS voltage that a current noise density (A/sqrt(Hz), one-sided) leaves on a capacitor
    integrating it for interval_s: the window's transfer is interval_s * sinc(f * interval_s)."""
    window = interval_s * np.sinc(frequency * interval_s)
    variance = np.trapezoid(current_density ** 2 * window ** 2, frequency) / capacitance ** 2
    return float(np.sqrt(variance))


def ktc_v(capacitance, temperature_c):
    return float(np.sqrt(BOLTZMANN * (temperature_c + 273.15) / capacitance))


def rms_v(frequency, voltage_density):
    return float(np.sqrt(np.trapezoid(voltage_density ** 2, frequency)))


def kick_mv(t, v, edge_s, lead_s=10e-9, gap_s=1e-9, after_s=5e-9):
    """Change of v across an edge, in mV: its value after_s past the edge against the line fitted to
    it over the lead_s that ends gap_s before the edge, so a steady leak does not count."""
    if not t[0] <= edge_s - lead_s and edge_s + after_s <= t[-1]:
        raise MeasurementError("kick window outside the record")
    lead = np.linspace(edge_s - lead_s, edge_s - gap_s, 11)
    slope, intercept = line_fit(lead - edge_s, value_at(t, v, lead))
    return float((value_at(t, v, edge_s + after_s)[0] - (intercept + slope * after_s)) * 1e3)


def mean_between(t, v, t0_s, t1_s):
    """Mean of v over a window, from the samples in it and both ends interpolated."""
    if not t[0] <= t0_s < t1_s <= t[-1]:
        raise MeasurementError("averaging window outside the record")
    grid = np.concatenate(([t0_s], t[(t > t0_s) & (t < t1_s)], [t1_s]))
    return float(np.trapezoid(np.interp(grid, t, v), grid) / (t1_s - t0_s))


def dac_figures(steps):
    """Figures of a binary-weighted DAC from the steps it gave at code 0, at each bit alone and at
    the full code (a dict of code to step). Each bit's weight is its step less code 0's, the LSB is
    the weights' sum over the full code, and the DNL of every code comes from the weights."""
    if 0 not in steps or len(steps) < 3:
        raise MeasurementError("a DAC needs its code 0, its bits and its full code measured")
    full = max(steps)
    bits = full.bit_length()
    if full != 2 ** bits - 1 or sorted(steps) != sorted({0, full} | {1 << bit for bit in range(bits)}):
        raise MeasurementError(f"DAC codes {sorted(steps)} are not code 0, every bit and the full code")
    weights = np.array([steps[1 << bit] - steps[0] for bit in range(bits)])
    levels = np.array([sum(weights[bit] for bit in range(bits) if code >> bit & 1) for code in range(full + 1)])
    lsb = levels[-1] / full
    if lsb == 0:
        raise MeasurementError("the DAC's bits sum to nothing")
    dnl = np.diff(levels) / lsb - 1.0
    return {"lsb": float(lsb), "range": float(steps[full] - steps[0]),
            "dnl_lsb": float(np.max(np.abs(dnl))), "monotonic": int(np.all(np.diff(levels) * lsb > 0)),
            "full_against_bits_lsb": float((steps[full] - steps[0] - levels[-1]) / lsb)}


def code_step_fit(groups, intervals_ns, readings, codes):
    """The reading added by one code step, fitted together with one line a group (a range): the
    readings are modelled as a line of the interval in each group plus step times the code."""
    groups, codes = np.asarray(groups), np.asarray(codes, dtype=float)
    intervals_ns, readings = np.asarray(intervals_ns, dtype=float), np.asarray(readings, dtype=float)
    if not groups.size == codes.size == intervals_ns.size == readings.size:
        raise MeasurementError("code fit needs a group, an interval, a reading and a code for each point")
    names = sorted(set(groups.tolist()))
    columns = [codes]
    for name in names:
        inside = (groups == name).astype(float)
        if np.sum(inside) < 2 or np.ptp(intervals_ns[groups == name]) == 0:
            raise MeasurementError(f"code fit needs two or more distinct intervals in group {name}")
        columns += [inside, inside * intervals_ns]
    matrix = np.column_stack(columns)
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise MeasurementError("code fit cannot tell the codes from the lines")
    return float(np.linalg.lstsq(matrix, readings, rcond=None)[0][0])
