"""Figures of a bench run, from the raw file and deck in $SIGNOFF_DIR."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

from . import measure, netlist, raw
from .spice import number

SWITCHES = ("s1a", "s1b", "s2", "s3a", "s3b", "s4")

def seconds(text):
    try:
        return number(text)
    except ValueError as error:
        raise argparse.ArgumentTypeError(str(error)) from None

def band(text):
    """LOW:HIGH in volts."""
    try:
        low, high = (number(part) for part in text.split(":"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"expected LOW:HIGH in volts, got {text!r}") from None
    if not low < high:
        raise argparse.ArgumentTypeError(f"the band {text!r} is empty")
    return low, high

def vector(plot, spec):
    """A vector by name; a leading minus sign negates it (e.g. -i(vsup))."""
    spec = spec.strip()
    sign = -1.0 if spec.startswith("-") else 1.0
    return sign * plot.column(spec.lstrip("-").strip())

def switch_of(path):
    """The named power switch a device belongs to: an element of its path is xs1a, or starts with xs1a_."""
    for element in path.split("."):
        for name in SWITCHES:
            if element == "x" + name or element.startswith(f"x{name}_"):
                return name
    return None

def is_refresh(path):
    """Refresh devices carry 'refresh' in an element of their path (e.g. xrefresh_cb or xm_refresh)."""
    return any("refresh" in element for element in path.split("."))

def report_stress(plot, deck):
    devices = netlist.devices(netlist.read(deck))
    found = measure.stress(plot, devices)
    worst = found[0]
    lines = [f"stress_v = {worst.volts:.4f}",
             f"worst 1.8 V device {worst.path} ({worst.model}) sees {worst.volts:.4f} V across {worst.pair} at {worst.time * 1e6:.4f} us",
             f"{len(found)} devices of 1.8 V checked"]
    for name in SWITCHES:
        group = [item for item in found if switch_of(item.path) == name]
        if group:
            lines.append(f"stress_{name}_v = {group[0].volts:.4f}")
            lines.append(f"switch {name.upper()} worst is {group[0].path} across {group[0].pair} at {group[0].time * 1e6:.4f} us")
    refresh = [item for item in found if is_refresh(item.path)]
    if refresh:
        lines.append(f"stress_refresh_v = {refresh[0].volts:.4f}")
        lines += [f"refresh device {item.path} sees {item.volts:.4f} V across {item.pair} at {item.time * 1e6:.4f} us" for item in refresh]
    return lines

# Bench figures

def reg(plot, options, start, stop):
    time = plot.time
    vout = vector(plot, options.vout)
    value, events = measure.average_over_events(time, vout, vector(plot, options.command), vout, start, stop,
                                                options.periods)
    return [f"vout_avg_v = {value:.6f}", f"averaged over {events - 1} event periods"]

def eff(plot, options, start, stop):
    time = plot.time
    vout = vector(plot, options.vout)
    vin = vector(plot, options.vin)
    drive = None
    if options.core_vin_i and options.core_vout_i:
        # CF passes the core's VIN charge twice, once through S2 in P1 and once through S3 in P2,
        # so what the core draws back from VOUT is that gross charge less its net output.
        core_vin = vector(plot, options.core_vin_i)
        core_vout = vector(plot, options.core_vout_i)
        drive = vout * (2 * core_vin + core_vout)
    result = measure.efficiency(time, vin, vector(plot, options.iin), vout, vector(plot, options.iload),
                                vector(plot, options.command), start, stop, drive, options.periods)
    lines = [f"efficiency_pct = {result.efficiency_pct:.4f}",
             f"events_per_us = {result.events_per_us:.4f}",
             f"input_uw = {result.input_w * 1e6:.4f}",
             f"output_uw = {result.output_w * 1e6:.4f}",
             f"averaged over {result.events - 1} event periods from {result.start * 1e6:.4f} to {result.stop * 1e6:.4f} us"]
    if drive is not None:
        periods = result.events - 1
        delivered = -measure.integral(time, core_vout, result.start, result.stop) / periods
        core_input = measure.average(time, vin * core_vin, result.start, result.stop)
        gross = measure.average(time, 2 * vout * core_vin, result.start, result.stop)
        lines += [f"core_input_uw = {core_input * 1e6:.4f}",
                  f"ratio_loss_uw = {(core_input - gross) * 1e6:.4f}",
                  f"drive_uw = {measure.average(time, drive, result.start, result.stop) * 1e6:.4f}",
                  f"drive_pj_per_event = {result.drive_pj_per_event:.4f}",
                  f"delivered_pc_per_event = {delivered * 1e12:.4f}",
                  f"drive_pj_per_pc = {result.drive_pj_per_event / (delivered * 1e12):.5f}",
                  f"core_input_pc_per_event = {measure.integral(time, core_vin, result.start, result.stop) / periods * 1e12:.4f}"]
    for name, spec, rail in (("bias_uw", options.bias_i, vin), ("control_uw", options.control_i, vout)):
        if spec:
            current = sum(vector(plot, item) for item in spec.split(","))
            lines.append(f"{name} = {measure.average(time, rail * current, result.start, result.stop) * 1e6:.4f}")
    return lines

def ripple(plot, options, start, stop):
    time = plot.time
    vout = vector(plot, options.vout)
    edges = measure.event_starts(time, vector(plot, options.command), vout, start, stop)
    return [f"ripple_mv = {measure.ripple(time, vout, start, stop) * 1e3:.4f}",
            f"back_to_back = {measure.back_to_back(edges, options.period)}",
            f"{len(edges)} events in the window"]

def loadstep(plot, options, start, stop):
    time = plot.time
    vout = vector(plot, options.vout)
    result = measure.undershoot(time, vout, options.step, options.before, stop)
    lines = [f"undershoot_mv = {result.undershoot_v * 1e3:.4f}",
             f"pre-step valley {result.valley_v:.5f} V, lowest after the step {result.minimum_v:.5f} V at {result.minimum_time * 1e6:.4f} us"]
    if options.charge_i:
        charge = measure.charge_per_event(time, vector(plot, options.charge_i), vector(plot, options.command), vout, options.step, stop)
        lines.append(f"charge_per_event_pc = {charge * 1e12:.4f}")
    return lines

def psrr(plot, options, start, stop):
    time = plot.time
    result = measure.tone(time, vector(plot, options.vin), vector(plot, options.vout), options.freq, start, stop,
                          options.periods)
    return [f"tone_db = {result.gain_db:.4f}",
            f"vin_tone_mv = {result.input_amplitude * 1e3:.4f}",
            f"vout_tone_mv = {result.output_amplitude * 1e3:.4f}",
            f"tone window {result.periods} periods from {result.start * 1e6:.4f} to {result.stop * 1e6:.4f} us"]

def startup(plot, options, start, stop):
    time = plot.time
    ready = vector(plot, options.ready) if options.ready else None
    result = measure.startup(time, vector(plot, options.enable), vector(plot, options.vout), options.final, ready,
                             options.band)
    lines = [f"startup_us = {result.startup_s * 1e6:.4f}",
             f"vout_final_v = {result.final_v:.5f}",
             f"enable edge at {result.enable_time * 1e6:.4f} us"]
    if ready is not None:
        lines.append(f"vout_min_after_ready_v = {result.minimum_after_ready_v:.5f}")
        lines.append(f"ready rises at {result.ready_time * 1e6:.4f} us")
    return lines

def idle(plot, options, start, stop):
    """Input current averaged over whole event periods, at least three of them."""
    time = plot.time
    edges = measure.event_starts(time, vector(plot, options.command), vector(plot, options.vout), start, stop)
    measure.enough_events(edges, max(options.periods, 3))
    first, last = edges[0], edges[-1]
    return [f"iin_ua = {measure.average(time, vector(plot, options.iin), first, last) * 1e6:.4f}",
            f"averaged over {len(edges) - 1} event periods from {first * 1e6:.4f} to {last * 1e6:.4f} us"]

BENCHES = {"reg": reg, "eff": eff, "ripple": ripple, "loadstep": loadstep, "psrr": psrr, "startup": startup, "idle": idle,
           "stress": None}

def parser():
    make = argparse.ArgumentParser(prog="python3 -m halver.post", description="Print a bench's figures as name = number lines.")
    make.add_argument("bench", choices=sorted(BENCHES))
    make.add_argument("--raw", help="raw file (default $SIGNOFF_DIR/bench.raw)")
    make.add_argument("--netlist", help="deck for the stress check (default $SIGNOFF_DIR/run.sp)")
    make.add_argument("--from", dest="start", type=seconds, help="window start, s (default start of run)")
    make.add_argument("--to", dest="stop", type=seconds, help="window end, s (default end of run)")
    make.add_argument("--vout", default="vout", help="output node (default vout)")
    make.add_argument("--command", default="xdut.s1on", help="P1 command node that marks events (default xdut.s1on)")
    make.add_argument("--no-stress", action="store_true", help="skip the terminal stress check")
    make.add_argument("--drop-raw", action="store_true", help="delete the raw file once it is measured (it can exceed 1 GB)")
    make.add_argument("--vin", default="vin", help="input pin node (default vin)")
    make.add_argument("--iin", default="-i(vsup)", help="input current into the pin (default -i(vsup))")
    make.add_argument("--iload", default="i(vload)", help="load current out of VOUT (default i(vload))")
    make.add_argument("--core-vin-i", help="current into the core's VIN pin; with --core-vout-i gives the drive per event")
    make.add_argument("--core-vout-i", help="current into the core's VOUT pin")
    make.add_argument("--bias-i", help="currents from VIN into the bias blocks, comma-separated; gives bias_uw")
    make.add_argument("--control-i", help="currents from VOUT into the control blocks, comma-separated; gives control_uw")
    make.add_argument("--periods", type=int, default=1,
                      help="least whole periods in the window: event periods (reg, eff, idle: at least 3) or tone periods (psrr)")
    make.add_argument("--period", type=seconds, default=None, help="clock period, s (ripple default 10n; idle: whole periods)")
    make.add_argument("--step", type=seconds, help="load step time, s (loadstep)")
    make.add_argument("--before", type=seconds, default=200e-9, help="length of the pre-step valley window, s (default 200n)")
    make.add_argument("--charge-i", help="current whose charge per event is printed (loadstep)")
    make.add_argument("--freq", type=seconds, default=2e6, help="tone frequency, Hz (default 2meg)")
    make.add_argument("--enable", default="en", help="enable node (default en)")
    make.add_argument("--ready", default="xdut.ready", help="ready node, or '' for none (default xdut.ready)")
    make.add_argument("--final", type=seconds, default=200e-9, help="length of the final-value window at the end, s (default 200n)")
    make.add_argument("--band", type=band, help="LOW:HIGH, V; a final VOUT outside it fails the start-up")
    return make

def main(argv=None):
    options = parser().parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not (options.raw and (options.netlist or options.no_stress)) and not folder:
            raise measure.MeasureError("SIGNOFF_DIR is not set, and --raw/--netlist do not name every input")
        raw_path = Path(options.raw or Path(folder, "bench.raw"))
        deck = Path(options.netlist or Path(folder, "run.sp")) if not options.no_stress else None
        if options.bench == "stress" and options.no_stress:
            raise measure.MeasureError("the stress bench with --no-stress measures nothing")
        if options.bench == "loadstep" and options.step is None:
            raise measure.MeasureError("loadstep needs --step")
        if options.bench == "ripple" and options.period is None:
            options.period = 10e-9

        plot = raw.read(raw_path)
        time = plot.time
        start = time[0] if options.start is None else options.start
        stop = time[-1] if options.stop is None else options.stop
        measure.check_window(time, start, stop)

        lines = []
        if BENCHES[options.bench]:
            lines += BENCHES[options.bench](plot, options, start, stop)
        if deck is not None:
            lines += report_stress(plot, deck)
        if options.drop_raw:
            del plot
            raw_path.unlink()
    except (measure.MeasureError, raw.RawError, netlist.NetlistError, ValueError, OSError) as error:
        print(f"halver.post {options.bench}: {error}", file=sys.stderr)
        return 1

    for line in lines:
        check = re.match(r"^(\w+) = (.*)$", line)
        if check and not math.isfinite(float(check[2])):
            print(f"halver.post {options.bench}: {check[1]} is not a finite number", file=sys.stderr)
            return 1
        print(line)
    return 0

if __name__ == "__main__":
    sys.exit(main())
