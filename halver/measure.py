"""Waveform measurements on transient vectors (time in seconds, volts, amperes)."""

import math
from dataclasses import dataclass
from itertools import combinations

import numpy as np

from .netlist import TERMINALS


class MeasureError(Exception):
    """A measurement that has nothing, or not enough, to measure."""


# Windows and averages

def check_window(time, start, stop):
    if len(time) < 2:
        raise MeasureError("the waveform has fewer than two points")
    if not stop > start:
        raise MeasureError(f"empty window: from {start:.4g} s to {stop:.4g} s")
    tolerance = 1e-6 * (time[-1] - time[0])
    if start < time[0] - tolerance or stop > time[-1] + tolerance:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")


def integral(time, values, start, stop):
    """Trapezoidal integral from start to stop, interpolating at both ends."""
    check_window(time, start, stop)
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum(np.diff(points) * (samples[1:] + samples[:-1]) / 2))


def average(time, values, start, stop):
    return integral(time, values, start, stop) / (stop - start)


def enough_events(edges, periods):
    """Fail unless the event starts bound at least `periods` whole event periods."""
    if len(edges) < max(periods, 1) + 1:
        raise MeasureError(f"{len(edges)} event start(s) in the window; {max(periods, 1)} whole event period(s) "
                           f"need at least {max(periods, 1) + 1}")


def average_over_events(time, values, command, vout, start, stop, periods=1):
    """Average from the first event start in the window to the last, so the ripple's sawtooth averages out."""
    check_window(time, start, stop)
    edges = event_starts(time, command, vout, start, stop)
    enough_events(edges, periods)
    return average(time, values, edges[0], edges[-1]), len(edges)


def samples_in(time, values, start, stop):
    """The samples inside the window plus the interpolated end points."""
    check_window(time, start, stop)
    inside = (time >= start) & (time <= stop)
    return np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))


# Edges

def crossings(time, values, level, rising=True):
    """Times where values cross level (a number or a vector), by linear interpolation."""
    difference = values - level
    above = difference > 0
    if rising:
        marks = np.flatnonzero(~above[:-1] & above[1:])
    else:
        marks = np.flatnonzero(above[:-1] & ~above[1:])
    left, right = difference[marks], difference[marks + 1]
    share = left / (left - right)
    return time[marks] + share * (time[marks + 1] - time[marks])


def event_starts(time, command, vout, start=None, stop=None):
    """Rising edges of the P1 command through half of VOUT."""
    edges = crossings(time, command, vout / 2, rising=True)
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    return edges


def back_to_back(edges, period):
    """Events that start one clock period after the previous one."""
    if period <= 0:
        raise MeasureError("the clock period must be positive")
    return int(np.sum(np.diff(edges) < 1.5 * period))


# Converter figures

@dataclass
class Efficiency:
    efficiency_pct: float
    input_w: float
    output_w: float
    events: int
    events_per_us: float
    start: float
    stop: float
    drive_pj_per_event: float = math.nan


def efficiency(time, vin, iin, vout, iload, command, start, stop, drive_power=None, periods=1):
    """Output over input power across whole event periods, from the first event start in the window to the last."""
    check_window(time, start, stop)
    edges = event_starts(time, command, vout, start, stop)
    enough_events(edges, periods)
    first, last = edges[0], edges[-1]
    power_in = average(time, vin * iin, first, last)
    power_out = average(time, vout * iload, first, last)
    if power_in <= 0:
        raise MeasureError(f"input power is {power_in:.4g} W; check the sign of the input current")
    if power_out > power_in:
        raise MeasureError(f"output power {power_out:.4g} W exceeds input power {power_in:.4g} W; "
                           "the output is discharging, not in steady regulation")
    result = Efficiency(100 * power_out / power_in, power_in, power_out, len(edges),
                        (len(edges) - 1) / (last - first) * 1e-6, first, last)
    if drive_power is not None:
        result.drive_pj_per_event = integral(time, drive_power, first, last) / (len(edges) - 1) * 1e12
    return result


def ripple(time, vout, start, stop):
    """Peak-to-peak VOUT in the window, in volts."""
    window = samples_in(time, vout, start, stop)
    return float(window.max() - window.min())


@dataclass
class Undershoot:
    undershoot_v: float
    valley_v: float
    minimum_v: float
    minimum_time: float


def undershoot(time, vout, step, before, stop):
    """Pre-step valley minus the lowest VOUT after the step (positive when VOUT went lower)."""
    if before <= 0:
        raise MeasureError("the pre-step window must have a positive length")
    valley = samples_in(time, vout, step - before, step).min()
    check_window(time, step, stop)
    inside = (time >= step) & (time <= stop)
    if not inside.any():
        raise MeasureError("no sample after the step")
    lowest = int(np.argmin(np.where(inside, vout, np.inf)))
    return Undershoot(float(valley - vout[lowest]), float(valley), float(vout[lowest]), float(time[lowest]))


def charge_per_event(time, current, command, vout, start, stop):
    edges = event_starts(time, command, vout, start, stop)
    if len(edges) < 2:
        raise MeasureError(f"{len(edges)} event start(s) in the window; charge per event needs at least two")
    return integral(time, current, edges[0], edges[-1]) / (len(edges) - 1)


@dataclass
class Tone:
    gain_db: float
    input_amplitude: float
    output_amplitude: float
    periods: int
    start: float
    stop: float


def tone_amplitude(time, values, frequency, start, periods, points_per_period):
    """Amplitude of one tone over exactly `periods` periods, resampled onto a uniform grid."""
    count = periods * points_per_period
    grid = start + np.arange(count) / (frequency * points_per_period)
    spectrum = np.fft.rfft(np.interp(grid, time, values))
    return float(2 * abs(spectrum[periods]) / count)


def tone(time, vin, vout, frequency, start, stop, least=1):
    """Tone at VOUT over tone at VIN, in dB.

    The window is cut to a whole number of tone periods, so the tone lands exactly on one FFT bin and needs
    no taper. What the switching adds does not repeat in that window and spreads over all bins, and VIN and
    VOUT share the same window, so the ratio is unbiased.
    """
    check_window(time, start, stop)
    periods = int(math.floor((stop - start) * frequency * (1 + 1e-9)))
    if periods < 1:
        raise MeasureError(f"the window holds no whole period of {frequency:.4g} Hz")
    if periods < least:
        raise MeasureError(f"the window holds {periods} whole period(s) of {frequency:.4g} Hz, fewer than {least}")

    # Resample at least as finely as the simulator stepped, so no ripple edge is smoothed away
    inside = (time >= start) & (time <= stop)
    step = float(np.median(np.diff(time[inside]))) if inside.sum() > 2 else 1 / (256 * frequency)
    points = int(min(max(256, math.ceil(1 / (frequency * step))), 2 ** 21 // periods))
    input_amplitude = tone_amplitude(time, vin, frequency, start, periods, points)
    output_amplitude = tone_amplitude(time, vout, frequency, start, periods, points)
    if input_amplitude <= 0:
        raise MeasureError("no tone on VIN")
    return Tone(20 * math.log10(max(output_amplitude, 1e-300) / input_amplitude), input_amplitude, output_amplitude, periods, start, start + periods / frequency)


@dataclass
class Startup:
    startup_s: float
    enable_time: float
    ready_time: float
    final_v: float
    minimum_after_ready_v: float


def startup(time, enable, vout, final_window, ready=None, band=None):
    """Enable edge to the first time VOUT reaches 95% of its final value.

    With band = (low, high), a final value outside it means that VOUT did not come into regulation,
    which is a failed start-up rather than a fast one.
    """
    if not 0 < final_window < time[-1] - time[0]:
        raise MeasureError("the final window must be shorter than the run")
    final = average(time, vout, time[-1] - final_window, time[-1])
    if final <= 0:
        raise MeasureError(f"VOUT ends at {final:.4g} V; the converter never started")
    if band is not None and not band[0] <= final <= band[1]:
        raise MeasureError(f"VOUT ends at {final:.4g} V, outside {band[0]:.4g} to {band[1]:.4g} V; "
                           "the converter did not come into regulation")
    enable_edges = crossings(time, enable, enable[-1] / 2, rising=True)
    if enable[-1] <= 0 or len(enable_edges) == 0:
        raise MeasureError("enable never rises")
    enabled = enable_edges[0]
    reached = crossings(time, vout, 0.95 * final, rising=True)
    reached = reached[reached >= enabled]
    if len(reached) == 0:
        raise MeasureError(f"VOUT never reaches 95% of {final:.4g} V after enable")

    ready_time, lowest = math.nan, math.nan
    if ready is not None:
        # Against half the final VOUT, so that READY's millivolts while VOUT is still near zero do not count
        ready_edges = crossings(time, ready, final / 2, rising=True)
        ready_edges = ready_edges[ready_edges >= enabled]
        if len(ready_edges) == 0:
            raise MeasureError("ready never rises after enable")
        ready_time = float(ready_edges[0])
        lowest = float(samples_in(time, vout, ready_time, time[-1]).min())
    return Startup(float(reached[0] - enabled), float(enabled), ready_time, final, lowest)


def whole_periods(start, stop, period):
    if period is None:
        return stop
    count = math.floor((stop - start) / period * (1 + 1e-9))
    if count < 1:
        raise MeasureError(f"the window holds no whole period of {period:.4g} s")
    return start + count * period


# Terminal stress

PAIRS = tuple(combinations(range(4), 2))


@dataclass
class Stress:
    path: str
    model: str
    volts: float
    pair: str
    time: float


def stress(plot, devices, chunk_values=4_000_000):
    """Largest |v(a) - v(b)| over every terminal pair of every device, over the whole run, worst first."""
    if not devices:
        raise MeasureError("no 1.8 V device found in the netlist")
    nets = sorted({net for device in devices for net in device.nets})
    columns, missing = {}, []
    for net in nets:
        if net == "0":
            continue
        number = plot.find(f"v({net})")
        if number is None:
            missing.append(net)
        columns[net] = number
    if missing:
        users = [device.path for device in devices if set(device.nets) & set(missing)]
        raise MeasureError(f"{len(missing)} device net(s) are not in the raw file, e.g. {', '.join(missing[:5])} "
                           f"(on {', '.join(users[:3])}); save every node")

    # Ground gets a column of zeros after the real ones
    order = [net for net in nets if net != "0"]
    position = {net: number for number, net in enumerate(order)}
    position["0"] = len(order)
    wanted = np.array([columns[net] for net in order], dtype=int)
    terminals = np.array([[position[net] for net in device.nets] for device in devices], dtype=int)
    time = plot.time

    worst = np.full((len(devices), len(PAIRS)), -1.0)
    when = np.zeros((len(devices), len(PAIRS)), dtype=int)
    rows = max(1, chunk_values // max(len(devices), len(order)))
    for begin in range(0, len(plot), rows):
        block = np.asarray(plot.data[begin:begin + rows])[:, wanted]
        if np.iscomplexobj(block):
            raise MeasureError("the raw file is complex; stress needs a transient")
        block = np.concatenate((block, np.zeros((block.shape[0], 1))), axis=1)
        if not np.all(np.isfinite(block)):
            raise MeasureError(f"the raw file holds a non-finite voltage near t = {time[begin]:.4g} s")
        for number, (first, second) in enumerate(PAIRS):
            across = np.abs(block[:, terminals[:, first]] - block[:, terminals[:, second]])
            peak = np.argmax(across, axis=0)
            value = across[peak, np.arange(len(devices))]
            better = value > worst[:, number]
            worst[better, number] = value[better]
            when[better, number] = begin + peak[better]

    found = []
    for number, device in enumerate(devices):
        pair = int(np.argmax(worst[number]))
        first, second = PAIRS[pair]
        found.append(Stress(device.path, device.model, float(worst[number, pair]), f"{TERMINALS[first]}-{TERMINALS[second]}",
                            float(time[when[number, pair]])))
    return sorted(found, key=lambda item: -item.volts)
