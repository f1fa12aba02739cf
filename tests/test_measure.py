import math
from pathlib import Path

import numpy as np
import pytest

from halver import measure, netlist, raw, trim

CASES = Path(__file__).parent / "cases"


def plot_of(columns):
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    return raw.Plot("Transient Analysis", "real", names, ["voltage"] * len(names), data)


def write_ascii_raw(path, columns):
    names = list(columns)
    points = len(columns[names[0]])
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{number}\t{name}\tvoltage" for number, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        for number, name in enumerate(names):
            prefix = f" {point}" if number == 0 else ""
            lines.append(f"{prefix}\t{float(columns[name][point])!r}")
    path.write_text("\n".join(lines) + "\n")


# Averages and windows

def test_average_of_a_ramp_is_its_midpoint():
    time = np.linspace(0, 1e-6, 1001)
    assert measure.average(time, 2 * time / 1e-6, 0.25e-6, 0.75e-6) == pytest.approx(1.0, rel=1e-9)


def sawtooth_events(period, count, step=1e-10):
    """VOUT jumps 40 mV at each P1 edge and droops back, about 1.3 V, with its P1 command."""
    time = np.arange(0, period * count, step)
    phase = (time % period) / period
    vout = 1.3 + 0.04 * (1 - phase)
    command = np.where(phase < 0.05, 1.3, 0.0)
    return time, vout, command


def test_average_over_events_takes_whole_periods():
    time, vout, command = sawtooth_events(100e-9, 10)
    value, events = measure.average_over_events(time, vout, command, vout, 150e-9, 470e-9)
    assert events == 3
    assert value == pytest.approx(1.32, abs=2e-4)
    # a plain average over the same window carries part of a period
    assert abs(measure.average(time, vout, 150e-9, 470e-9) - 1.32) > 1e-4


def test_average_over_events_needs_two_events():
    time, vout, command = sawtooth_events(100e-9, 10)
    with pytest.raises(measure.MeasureError):
        measure.average_over_events(time, vout, command, vout, 150e-9, 240e-9)


def test_window_outside_the_run_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.average(time, time, 0, 2e-6)
    with pytest.raises(measure.MeasureError, match="empty window"):
        measure.average(time, time, 0.5e-6, 0.5e-6)


# Efficiency

def converter(ratio, events=20, period=50e-9, step=0.1e-9):
    """Input power 1 mW, output ratio times that, and a P1 command with one pulse per period."""
    time = np.arange(0, events * period + step / 2, step)
    phase = np.mod(time, period)
    command = np.where(phase < 5e-9, 1.3, 0.0)
    vin = np.full_like(time, 3.3)
    iin = np.full_like(time, 1e-3 / 3.3)
    vout = np.full_like(time, 1.3)
    iload = np.full_like(time, ratio * 1e-3 / 1.3)
    return time, vin, iin, vout, iload, command


def test_efficiency_known_ratio():
    time, vin, iin, vout, iload, command = converter(0.6)
    result = measure.efficiency(time, vin, iin, vout, iload, command, time[0], time[-1])
    assert result.efficiency_pct == pytest.approx(60.0, rel=1e-6)
    assert result.events_per_us == pytest.approx(20.0, rel=1e-3)


def test_efficiency_catches_a_wrong_current_sign():
    time, vin, iin, vout, iload, command = converter(0.6)
    with pytest.raises(measure.MeasureError, match="sign"):
        measure.efficiency(time, vin, -iin, vout, iload, command, time[0], time[-1])


def test_efficiency_averages_over_whole_event_periods():
    # Input current is drawn only during P1; a window cut mid-period would be biased
    time, vin, _, vout, iload, command = converter(0.5)
    iin = np.where(command > 0, 10 * 1e-3 / 3.3, 0.0)
    result = measure.efficiency(time, vin, iin, vout, iload, command, 7e-9, time[-1] - 13e-9)
    assert result.efficiency_pct == pytest.approx(50.0, rel=2e-3)


def test_efficiency_over_100_percent_fails():
    time = np.linspace(0, 1e-6, 1001)
    command = np.where((time % 100e-9) < 5e-9, 1.3, 0.0)
    ones = np.ones_like(time)
    with pytest.raises(measure.MeasureError, match="exceeds input"):
        measure.efficiency(time, 3.3 * ones, 0.1e-3 * ones, 1.3 * ones, 1e-3 * ones, command, 0, 1e-6)


def test_efficiency_needs_two_events():
    time, vin, iin, vout, iload, command = converter(0.6)
    with pytest.raises(measure.MeasureError, match="event start"):
        measure.efficiency(time, vin, iin, vout, iload, np.zeros_like(time), time[0], time[-1])


def test_drive_energy_per_event():
    time, vin, iin, vout, iload, command = converter(0.6)
    drive = np.where(command > 0, 1e-3, 0.0)  # 1 mW during 5 ns of each event: 5 pJ
    result = measure.efficiency(time, vin, iin, vout, iload, command, time[0], time[-1], drive)
    assert result.drive_pj_per_event == pytest.approx(5.0, rel=2e-2)


# Ripple and events

def test_ripple_is_peak_to_peak():
    time = np.linspace(0, 1e-6, 10001)
    vout = 1.3 + 0.03 * np.sin(2 * np.pi * 1e7 * time) - 0.01 * (time > 0.5e-6)
    assert measure.ripple(time, vout, 0, 1e-6) == pytest.approx(0.07, rel=1e-3)


def test_back_to_back_counts_only_adjacent_clocks():
    edges = np.array([0, 10, 20, 50, 60, 100]) * 1e-9
    assert measure.back_to_back(edges, 10e-9) == 3
    assert measure.back_to_back(edges[::-1][::-1], 10e-9) == 3


def test_event_starts_take_rising_edges_only():
    time = np.linspace(0, 40e-9, 4001)
    command = np.where((np.mod(time, 20e-9) > 2e-9) & (np.mod(time, 20e-9) < 7e-9), 1.3, 0.0)
    edges = measure.event_starts(time, command, np.full_like(time, 1.3))
    assert edges == pytest.approx([2e-9, 22e-9], abs=2e-11)


# Load step

def test_undershoot_below_the_valley():
    time = np.linspace(0, 2e-6, 20001)
    ripple = 1.3 + 0.02 * np.cos(2 * np.pi * 2e7 * time)       # valley 1.28 V
    dip = 1.3 - 0.05 * np.exp(-((time - 1.2e-6) / 20e-9) ** 2)  # lowest 1.25 V after the step
    result = measure.undershoot(time, np.where(time < 1e-6, ripple, dip), 1e-6, 200e-9, 2e-6)
    assert result.valley_v == pytest.approx(1.28, abs=1e-4)
    assert result.undershoot_v == pytest.approx(0.03, abs=1e-4)
    assert result.minimum_time == pytest.approx(1.2e-6, abs=1e-9)


def test_undershoot_is_negative_for_an_overshoot():
    time = np.linspace(0, 2e-6, 2001)
    vout = np.where(time > 1.0005e-6, 1.35, 1.30)
    assert measure.undershoot(time, vout, 1.001e-6, 200e-9, 2e-6).undershoot_v == pytest.approx(-0.05, abs=1e-9)


# Supply tone

def test_tone_gain_of_a_tenth_is_minus_20_db():
    time = np.linspace(0, 4e-6, 40001)
    vin = 3.3 + 0.1 * np.sin(2 * np.pi * 2e6 * time)
    vout = 1.3 + 0.01 * np.sin(2 * np.pi * 2e6 * time + 1.0) + 0.02 * np.sin(2 * np.pi * 1e8 * time)
    result = measure.tone(time, vin, vout, 2e6, 0.5e-6, 4e-6)
    assert result.gain_db == pytest.approx(-20.0, abs=0.05)
    assert result.periods == 7


def test_tone_needs_a_whole_period():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(measure.MeasureError, match="no whole period"):
        measure.tone(time, time, time, 2e6, 0.9e-6, 1e-6)


# Start-up

def test_startup_time_to_95_percent():
    time = np.linspace(0, 4e-6, 40001)
    enable = np.where(time > 0.5e-6, 1.8, 0.0)
    vout = np.where(time > 0.5e-6, 1.3 * (1 - np.exp(-(time - 0.5e-6) / 0.3e-6)), 0.0)
    result = measure.startup(time, enable, vout, 200e-9)
    assert result.startup_s == pytest.approx(0.3e-6 * math.log(20), rel=1e-2)


def test_startup_ready_ignores_millivolts_before_vout_rises():
    time = np.linspace(0, 4e-6, 40001)
    enable = np.where(time > 0.5e-6, 1.8, 0.0)
    vout = np.where(time > 0.5e-6, 1.3 * (1 - np.exp(-(time - 0.5e-6) / 0.3e-6)), 0.0)
    ready = np.where(vout > 1.1, vout, 0.02 * (time > 0.5e-6))   # follows VOUT by a few mV at first
    dip = vout - 0.2 * np.exp(-((time - 1.5e-6) / 50e-9) ** 2)
    result = measure.startup(time, enable, dip, 200e-9, ready)
    assert result.ready_time == pytest.approx(0.5e-6 + 0.3e-6 * math.log(1.3 / 0.2), rel=2e-2)
    assert result.minimum_after_ready_v == pytest.approx(dip[time > result.ready_time].min(), abs=1e-9)
    assert result.minimum_after_ready_v < 1.2


def test_startup_that_never_starts_fails():
    time = np.linspace(0, 4e-6, 401)
    with pytest.raises(measure.MeasureError, match="never started"):
        measure.startup(time, np.full_like(time, 1.8), np.zeros_like(time), 200e-9)


def test_startup_below_the_band_fails_and_inside_it_passes():
    time = np.linspace(0, 4e-6, 40001)
    enable = np.where(time > 0.5e-6, 1.8, 0.0)
    low = np.where(time > 0.5e-6, 0.9 * (1 - np.exp(-(time - 0.5e-6) / 0.3e-6)), 0.0)
    with pytest.raises(measure.MeasureError, match="did not come into regulation"):
        measure.startup(time, enable, low, 200e-9, band=(1.22, 1.38))
    with pytest.raises(measure.MeasureError, match="did not come into regulation"):
        measure.startup(time, enable, low + 0.6, 200e-9, band=(1.22, 1.38))
    result = measure.startup(time, enable, low * 1.3 / 0.9, 200e-9, band=(1.22, 1.38))
    assert result.startup_s == pytest.approx(0.3e-6 * math.log(20), rel=1e-2)


# Terminal stress

def test_stress_names_the_worst_device_in_either_order():
    netlist_text = netlist.read(CASES / "stress_deck.sp")
    devices = netlist.devices(netlist_text)
    assert sorted(device.path for device in devices) == ["xp1", "xtop1.xn1"]
    time = np.linspace(0, 1e-9, 11)
    ramp = time / 1e-9
    for first, second in ((1.5, 2.5), (2.5, 1.5)):
        plot = plot_of({"time": time, "v(n1)": first * ramp, "v(n2)": 0 * ramp, "v(n3)": 0 * ramp,
                        "v(n4)": second * ramp})
        found = measure.stress(plot, devices)
        worst = "xtop1.xn1" if first > second else "xp1"
        assert found[0].path == worst
        assert found[0].volts == pytest.approx(max(first, second))
        assert found[0].time == pytest.approx(1e-9)


def test_stress_fails_on_a_missing_node():
    devices = netlist.devices(netlist.read(CASES / "stress_deck.sp"))
    time = np.linspace(0, 1e-9, 3)
    plot = plot_of({"time": time, "v(n1)": time, "v(n2)": time})
    with pytest.raises(measure.MeasureError, match="not in the raw file"):
        measure.stress(plot, devices)


# Raw files

def test_ascii_raw_round_trip(tmp_path):
    columns = {"time": [0.0, 1e-9, 2e-9], "v(vout)": [1.3, 1.31, 1.29]}
    write_ascii_raw(tmp_path / "bench.raw", columns)
    plot = raw.read(tmp_path / "bench.raw")
    assert plot.column("vout") == pytest.approx([1.3, 1.31, 1.29])
    assert plot.time == pytest.approx([0, 1e-9, 2e-9])


def test_garbled_raw_fails_clearly():
    with pytest.raises(raw.RawError, match="garbled value"):
        raw.read(CASES / "garbled_raw.txt")


def test_missing_raw_fails_clearly(tmp_path):
    with pytest.raises(raw.RawError, match="no raw file"):
        raw.read(tmp_path / "none.raw")


# Trim code

@pytest.mark.parametrize("reading, code", [(1.300, 8), (1.305, 8), (1.350, 3), (1.250, 13), (1.2001, 15), (1.42, 0)])
def test_trim_code_moves_against_the_error(reading, code):
    assert trim.code_for_reading(reading) == code


def test_trim_rejects_a_reading_that_is_not_regulation():
    for reading in ("nan", "abc", 0.5, 2.0):
        with pytest.raises(trim.TrimError):
            trim.code_for_reading(reading)


def test_averages_need_the_asked_number_of_event_periods():
    time = np.linspace(0, 1e-6, 10001)
    command = np.where((time % 300e-9) < 5e-9, 1.3, 0.0)
    vout = np.full_like(time, 1.3)
    value, starts = measure.average_over_events(time, vout, command, vout, 0.05e-6, 1e-6, 2)
    assert starts == 3 and value == pytest.approx(1.3)
    with pytest.raises(measure.MeasureError, match="3 whole event period"):
        measure.average_over_events(time, vout, command, vout, 0.05e-6, 1e-6, 3)


def test_tone_needs_the_asked_number_of_periods():
    time = np.linspace(0, 2e-6, 20001)
    vin = 3.3 + 0.1 * np.sin(2 * np.pi * 2e6 * time)
    assert measure.tone(time, vin, vin, 2e6, 0.3e-6, 1.8e-6, 3).periods == 3
    with pytest.raises(measure.MeasureError, match="fewer than 4"):
        measure.tone(time, vin, vin, 2e6, 0.3e-6, 1.8e-6, 4)
