"""Trim search on the transistors: one reading at 3.3 V and 27 C, then the trimmed code
checked at 3.0, 3.3 and 3.6 V, each at -40 and 85 C.

Runs as a command bench of signoff, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST. The
process, the mismatch sample and the models come from the header; the supply and the
temperature of each point are the trim procedure's own.
"""

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import measure, netlist, raw, sim, trim
from .spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent
READING = (3.3, 27)
CHECKS = [(vdd, temp) for vdd in (3.0, 3.3, 3.6) for temp in (-40, 85)]
# Each point starts from the near-steady state of bench/steady.inc and averages VOUT over three
# whole event periods after 150 ns: the run ends 1 ns after the fourth event start after 150 ns
# (halver.sim.count_events), or at 1 us, in which case the point fails on the count. At 1 mA an event
# period is 70 to 80 ns at tt and 100 to 110 ns at ff, 85 C and 3.6 V at code 8. At ss and ff,
# 3.0 V and -40 C and 3.6 V and 85 C, windows starting at 0.15 or 0.2 us gave averages within
# 1.6 mV of a window from 0.4 to 1.0 us (schematic, code 8, signoff sim of 1 us runs at commit
# f812012).
SETTLE_S, STOP_S, LEAST_PERIODS = 0.15e-6, 1.0e-6, 3
RUN = sim.count_events(SETTLE_S, LEAST_PERIODS + 1, STOP_S)


def point_header(header_text, vdd, temp):
    """The corner's header with the supply and temperature of one trim point."""
    text, temps = re.subn(r"(?im)^\.temp\s+\S+", f".temp {temp}", header_text)
    text, supplies = re.subn(r"(?im)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd}", text)
    if temps != 1 or supplies != 1:
        raise SpiceError(f"the header has {temps} .temp and {supplies} vdd lines; exactly one of each is needed")
    return text


def body(code):
    trim_lines = []
    for bit, level in zip((3, 2, 1, 0), trim.bits(code)):
        trim_lines.append(f"VTRIM{bit} trim{bit}_source 0 {{{level}*vio}}")
        trim_lines.append(f"RTRIM{bit} trim{bit}_source trim{bit} 1k")
    harness = (ROOT / "bench" / "harness.inc").read_text()
    harness = re.sub(r"(?ims)^\* Reference and trim code.*?(?=^XDUT)", "", harness)
    return "\n".join([
        f".include {ROOT / 'netlist' / 'halver.spice'}",
        harness,
        "VREFP vref_source 0 {vref}",
        "RREF vref_source vref 1k",
        *trim_lines,
        (ROOT / "bench" / "supply.inc").read_text(),
        "VEN en_source 0 {vio}",
        "REN en_source en 1k",
        "ILOAD load 0 1m",
        (ROOT / "bench" / "steady.inc").read_text(),
        f".tran 100p {STOP_S}",
    ])


def run_point(folder, header_text, netlist_path, code, vdd, temp):
    name = f"code{code}_{vdd:.1f}v_{'m' if temp < 0 else ''}{abs(temp)}c".replace(".", "v", 1)
    header = Path(folder, f"{name}.header.spice")
    header.write_text(point_header(header_text, vdd, temp))
    result = sim.simulate(body(code), folder, name, header, netlist_path, run=RUN)
    time = result.plot.time
    vout_wave = result.plot.column("vout")
    vout, _ = measure.average_over_events(time, vout_wave, result.plot.column("xdut.s1on"), vout_wave, SETTLE_S,
                                          time[-1], LEAST_PERIODS)
    devices = netlist.devices(netlist.read(Path(folder, f"{name}.sp")))
    worst = measure.stress(result.plot, devices)[0]
    Path(folder, f"{name}.raw").unlink(missing_ok=True)
    return vout, worst


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m halver.trim_bench", description=__doc__.splitlines()[0])
    # Each check holds about 1 GB while it runs, and signoff runs the trim bench at seven corners and
    # samples at once, so the checks run one at a time unless asked.
    parser.add_argument("--jobs", type=int, default=1, help="simulations at once for the six checks (default 1)")
    options = parser.parse_args(argv)
    try:
        header_path, netlist_path = sim.signoff_inputs()
        folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
        header_text = header_path.read_text()

        reading, worst = run_point(folder, header_text, netlist_path, trim.RESET_CODE, *READING)
        code = trim.code_for_reading(reading)
        print(f"pretrim_vout_v = {reading:.6f}")
        print(f"pretrim_error_mv = {(reading - trim.TARGET_V) * 1e3:.4f}")
        print(f"code = {code}")

        with ThreadPoolExecutor(max_workers=options.jobs) as pool:
            runs = list(pool.map(lambda point: run_point(folder, header_text, netlist_path, code, *point), CHECKS))
        errors = []
        for (vdd, temp), (vout, stress) in zip(CHECKS, runs):
            errors.append(abs(vout - trim.TARGET_V))
            print(f"trimmed VOUT {vout:.5f} V at {vdd} V and {temp} C")
            if stress.volts > worst.volts:
                worst = stress
        at_3v3 = [vout for (vdd, _), (vout, _) in zip(CHECKS, runs) if vdd == 3.3]
        print(f"error_mv = {max(errors) * 1e3:.4f}")
        print(f"spread_3v3_mv = {(max(at_3v3) - min(at_3v3)) * 1e3:.4f}")
        print(f"stress_v = {worst.volts:.4f}")
        print(f"worst 1.8 V device {worst.path} sees {worst.volts:.4f} V across {worst.pair}")
    except (SpiceError, trim.TrimError, measure.MeasureError, netlist.NetlistError, raw.RawError, OSError) as error:
        print(f"halver.trim_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
