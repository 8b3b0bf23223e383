"""Behavioural model of ringstore: hold-node discharge, read path, and the figures taken from them."""

import dataclasses
import json
import math
from pathlib import Path

import numpy as np
from scipy.integrate import cumulative_trapezoid
from scipy.interpolate import PchipInterpolator

from ringstore import measure

RANGES = (1, 2)
CHANNELS = 8
FIRST_NS = 5.0
FULL_SCALE_NS = {1: 20.0, 2: 35.0}
STEP_NS = 0.1
HOLD_S = 5e-6
BOLTZMANN = 1.380649e-23


class ModelError(ValueError):
    pass


@dataclasses.dataclass
class Params:
    """The model's parameters. Hold-node tables are indexed by drop_v, VDD minus the hold-node
    voltage, so they follow the discharge. Dictionaries are keyed by range."""

    vdd_v: float
    temp_c: float
    drop_v: list
    current_a: dict
    capacitance_f: dict
    channel_f: list
    offset_ns: dict
    first_write_v: dict
    pedestal_v: float
    trim_lsb_v: float
    read_gain: float
    read_offset_v: float
    clr_ns: dict
    leakage_a: float
    noise_frequency_hz: list
    noise_current_a: dict
    follower_noise_v: float
    source: str

    @classmethod
    def design(cls):
        """Nominal values from the design, for benches that have no block runs: 2 uA units, 14 in
        range 1 and 8 in range 2, 2.0 pF of cap_cmim plus 0.12 pF of drawn wiring on each hold node,
        the window that CLR ends, a trim code of 0.72 fF switched by 1.2 V, and the budgets for
        leakage and follower noise. The sequencer
        raises CLR 22.5 or 37.5 ns after the clock edge that launches START, and START follows that
        edge by 0.5 ns, so a window without STOP lasts 22.0 or 37.0 ns."""
        hold = 2.12e-12
        return cls(vdd_v=1.2, temp_c=27.0, drop_v=[0.0, 0.6],
                   current_a={1: [28e-6, 28e-6], 2: [16e-6, 16e-6]},
                   capacitance_f={1: [hold, hold], 2: [hold, hold]},
                   channel_f=[hold] * CHANNELS, offset_ns={1: 0.0, 2: 0.0}, first_write_v={1: 0.0, 2: 0.0},
                   pedestal_v=0.0, trim_lsb_v=1.2 * 0.72e-15 / hold, read_gain=0.98, read_offset_v=0.0, clr_ns={1: 22.0, 2: 37.0}, leakage_a=2e-9,
                   noise_frequency_hz=[], noise_current_a={1: [], 2: []}, follower_noise_v=60e-6,
                   source="design values, no simulation")

    def to_dict(self):
        values = dataclasses.asdict(self)
        return {name: ({str(key): item for key, item in value.items()} if isinstance(value, dict) else value)
                for name, value in values.items()}

    @classmethod
    def from_dict(cls, values):
        if not isinstance(values, dict):
            raise ModelError("model parameters must be a JSON object")
        names = [field.name for field in dataclasses.fields(cls)]
        missing = [name for name in names if name not in values]
        unknown = [name for name in values if name not in names]
        if missing or unknown:
            raise ModelError(f"model parameters: missing {missing}, unknown {unknown}")
        converted = {}
        for name in names:
            value = values[name]
            if isinstance(value, dict):
                try:
                    value = {int(key): item for key, item in value.items()}
                except ValueError as error:
                    raise ModelError(f"{name}: keys must be ranges") from error
            converted[name] = value
        params = cls(**converted)
        params.check()
        return params

    def save(self, path):
        Path(path).write_text(json.dumps(self.to_dict(), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        try:
            values = json.loads(Path(path).read_text())
        except (OSError, ValueError) as error:
            raise ModelError(f"cannot read model parameters {path}: {error}") from error
        return cls.from_dict(values)

    def check(self):
        """Refuse parameters that would give a wrong figure instead of an error."""
        def numbers(name, value, size=None, positive=False):
            if not isinstance(value, (list, tuple)) or not all(
                    isinstance(item, (int, float)) and not isinstance(item, bool) for item in value):
                raise ModelError(f"{name} is not a list of numbers")
            array = np.asarray(value, dtype=float)
            if array.ndim > 1 or size is not None and array.size != size:
                raise ModelError(f"{name} has {array.size} values, not {size}")
            if not np.all(np.isfinite(array)) or positive and np.any(array <= 0):
                raise ModelError(f"{name} must be finite" + (" and positive" if positive else ""))
            return array

        def by_range(name, value):
            if not isinstance(value, dict) or sorted(value) != list(RANGES):
                raise ModelError(f"{name} needs ranges {RANGES}")
            return value

        drop = numbers("drop_v", self.drop_v)
        if drop.size < 2 or np.any(np.diff(drop) <= 0):
            raise ModelError("drop_v must rise, with two or more points")
        for range_ in RANGES:
            numbers(f"current_a[{range_}]", by_range("current_a", self.current_a)[range_], drop.size, True)
            numbers(f"capacitance_f[{range_}]", by_range("capacitance_f", self.capacitance_f)[range_],
                    drop.size, True)
            numbers(f"offset_ns[{range_}]", [by_range("offset_ns", self.offset_ns)[range_]], 1)
            numbers(f"first_write_v[{range_}]", [by_range("first_write_v", self.first_write_v)[range_]], 1)
            numbers(f"clr_ns[{range_}]", [by_range("clr_ns", self.clr_ns)[range_]], 1, True)
        numbers("channel_f", self.channel_f, CHANNELS, True)
        numbers("vdd_v, read_gain", [self.vdd_v, self.read_gain], 2, True)
        numbers("temp_c, pedestal_v, trim_lsb_v, read_offset_v, leakage_a, follower_noise_v",
                [self.temp_c, self.pedestal_v, self.trim_lsb_v, self.read_offset_v, self.leakage_a,
                 self.follower_noise_v], 6)
        frequency = numbers("noise_frequency_hz", self.noise_frequency_hz)
        if np.any(np.diff(frequency) <= 0):
            raise ModelError("noise_frequency_hz must rise")
        for range_ in RANGES:
            numbers(f"noise_current_a[{range_}]", by_range("noise_current_a", self.noise_current_a)[range_],
                    frequency.size)
        if not isinstance(self.source, str):
            raise ModelError("source must be text")


def _range(range_):
    if range_ not in RANGES:
        raise ModelError(f"range {range_!r} is not 1 or 2")
    return range_


def _channel(channel):
    if channel not in range(CHANNELS):
        raise ModelError(f"channel {channel!r} is not 0 to 7")
    return channel


def _intervals(interval_ns):
    """Intervals as floats, None (no STOP) as infinity."""
    values = np.asarray(interval_ns, dtype=object)
    try:
        flat = np.array([np.inf if value is None else value for value in values.ravel()], dtype=float)
    except (TypeError, ValueError) as error:
        raise ModelError(f"intervals must be numbers or None: {error}") from error
    if np.any(np.isnan(flat)):
        raise ModelError("an interval is NaN")
    return flat.reshape(values.shape)


def window_ns(params, range_, interval_ns):
    """Time the current flows into the hold node: CLR ends a window that saw no STOP, and the
    switching offset comes off every window."""
    clr = params.clr_ns[_range(range_)]
    return np.clip(np.minimum(_intervals(interval_ns), clr) - params.offset_ns[range_], 0.0, None)


def capacitance_f(params, range_, channel, drop_v):
    """Hold-node capacitance with the switch conducting; channels differ by their own wiring."""
    extra = params.channel_f[_channel(channel)] - params.channel_f[0]
    return table_at(params.drop_v, params.capacitance_f[range_], drop_v) + extra


def current_a(params, range_, drop_v):
    """Current into the switch against the hold-node voltage; it falls off near full scale as the
    measure switch and then the source leave saturation."""
    return table_at(params.drop_v, params.current_a[range_], drop_v)


def table_at(grid, values, at):
    """Smooth monotone interpolation, so the DNL shows no steps at the table's points; held at the ends."""
    return PchipInterpolator(grid, values)(np.clip(at, grid[0], grid[-1]))


def discharge_curve(params, range_, channel=0, points=4001):
    """Discharge against time, from C dV/dt = -I(V): the time to reach a drop x is
    t(x) = integral of C(u) / I(u) du from the precharged level."""
    start = -params.pedestal_v
    drop = np.linspace(start, max(params.drop_v[-1], start + 1e-3), points)
    seconds = cumulative_trapezoid(capacitance_f(params, range_, channel, drop) / current_a(params, range_, drop),
                                   drop, initial=0.0)
    return seconds * 1e9, drop - start


def hold_discharge_v(params, range_, interval_ns, channel=0):
    """Volts of discharge on the hold node, from the level left by the precharge."""
    window = window_ns(params, range_, interval_ns)
    times_ns, discharge = discharge_curve(params, range_, channel)
    if np.any(window > times_ns[-1]):
        raise ModelError(f"a window of {np.max(window):.1f} ns runs past the current table")
    result = np.interp(window, times_ns, discharge)
    return float(result) if result.ndim == 0 else result


def out_reading_v(params, range_, interval_ns, channel=0, first=False, code=0):
    """Reset reading minus signal reading at OUT. The read bus shares charge with the hold node and
    the follower scales the difference; read_offset_v is the reading of a node at VDD. The first
    write after a range change, one slot after the range leg switched, takes first_write_v more.
    The channel's trim code lowers the node by trim_lsb_v a code before the window opens."""
    if not 0 <= code <= 31 or int(code) != code:
        raise ModelError(f"trim code {code!r} is not 0 to 31")
    discharge = hold_discharge_v(params, range_, interval_ns, channel) + code * params.trim_lsb_v
    if first:
        discharge = discharge + params.first_write_v[range_]
    return params.read_offset_v + params.read_gain * (discharge - params.pedestal_v)


def slope_mv_ns(params, range_, intervals_ns, channel=0):
    readings = out_reading_v(params, range_, np.asarray(intervals_ns, dtype=float), channel)
    return measure.line_fit(intervals_ns, readings)[0] * 1e3


def transfer(params, range_, channel=0):
    """Intervals in 0.1 ns steps over the range, and the readings at OUT."""
    steps = int(round((FULL_SCALE_NS[_range(range_)] - FIRST_NS) / STEP_NS))
    intervals = FIRST_NS + STEP_NS * np.arange(steps + 1)
    return intervals, out_reading_v(params, range_, intervals, channel)


def dnl_lsb(readings):
    """Each step's size against the mean step, minus one: a code of the time axis."""
    readings = np.asarray(readings, dtype=float)
    if readings.size < 3 or not np.all(np.isfinite(readings)):
        raise ModelError("DNL needs three or more finite readings")
    steps = np.diff(readings)
    mean = (readings[-1] - readings[0]) / steps.size
    if mean == 0:
        raise ModelError("DNL of a flat transfer")
    return steps / mean - 1.0


def inl_ns(intervals_ns, readings):
    """Deviation from the least-squares line, in ns through its slope."""
    slope, intercept = measure.line_fit(intervals_ns, readings)
    return (np.asarray(readings) - slope * np.asarray(intervals_ns) - intercept) / slope


def compression_pct(params, range_):
    """Loss of current at the largest window's discharge against a node at VDD."""
    full = hold_discharge_v(params, range_, None) - params.pedestal_v
    return float((1.0 - current_a(params, range_, full) / current_a(params, range_, 0.0)) * 100.0)


def gain_spread_pct(params, range_=1):
    """Spread of the channels' gains (reset minus final) at full scale, from their capacitances."""
    gains = [hold_discharge_v(params, range_, FULL_SCALE_NS[range_], channel) for channel in range(CHANNELS)]
    return measure.spread_pct(gains)


def droop_v(params, range_=1, hold_s=HOLD_S):
    """Change of a held node over hold_s, from the worst leakage at 125 C."""
    return float(params.leakage_a * hold_s / capacitance_f(params, range_, 0, 0.0))


def jitter_ns(params, range_, interval_ns=None):
    """Timing noise estimate: source and switch noise integrated over the window, kT/C of the
    precharge and the follower referred to the hold node, over the slope. A reading is the
    difference of two samples of OUT, so the follower's noise counts twice in power."""
    window = float(window_ns(params, range_, FULL_SCALE_NS[range_] if interval_ns is None else interval_ns))
    hold = float(capacitance_f(params, range_, 0, 0.0))
    variance = BOLTZMANN * (params.temp_c + 273.15) / hold + 2 * (params.follower_noise_v / params.read_gain) ** 2
    if len(params.noise_frequency_hz):
        variance += measure.integrated_noise_v(np.asarray(params.noise_frequency_hz),
                                               np.asarray(params.noise_current_a[range_]), hold,
                                               window * 1e-9) ** 2
    slope = float(current_a(params, range_, 0.0)) / hold * 1e-9
    return math.sqrt(variance) / slope


def slope_error_pct(model_mv_ns, transistor_mv_ns):
    """The worse range's |model - transistor| / transistor, in percent, and that range."""
    if sorted(model_mv_ns) != sorted(transistor_mv_ns) or not model_mv_ns:
        raise ModelError("model and transistor slopes must cover the same ranges")
    errors = {}
    for range_, measured in transistor_mv_ns.items():
        predicted = model_mv_ns[range_]
        if not (math.isfinite(predicted) and math.isfinite(measured)) or measured == 0:
            raise ModelError(f"range {range_}: no usable slope ({predicted}, {measured})")
        errors[range_] = abs(predicted - measured) / abs(measured) * 100.0
    worst = max(errors, key=errors.get)
    return errors[worst], worst
