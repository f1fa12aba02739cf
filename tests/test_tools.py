import json
import re
from pathlib import Path

import numpy as np
import pytest

from halver import logic_spice, merge_fingers, metered, post, steady
from test_measure import write_ascii_raw

LIBRARY = """\
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB
+ VPB VPWR Q
.ends
"""


def design(cells):
    return {"modules": {"top": {
        "ports": {"a": {"direction": "input", "bits": [2]}, "b": {"direction": "input", "bits": [3]},
                  "y": {"direction": "output", "bits": [4]}},
        "netnames": {"a": {"bits": [2]}, "b": {"bits": [3]}, "y": {"bits": [4]}, "$x": {"bits": [5], "hide_name": 1}},
        "cells": cells}}}


def test_cells_connect_by_pin_name_with_supplies():
    cells = {"u1": {"type": "sky130_fd_sc_hd__nand2_1", "connections": {"Y": [5], "B": [3], "A": [2]}},
             "u2": {"type": "sky130_fd_sc_hd__dfxtp_1", "connections": {"Q": [4], "D": [5], "CLK": [2]}}}
    text = logic_spice.spice_text(design(cells), "top", logic_spice.cell_pins(LIBRARY), ["vout", "gnd", "a", "b", "y"])
    lines = text.splitlines()
    assert lines[0] == ".subckt top vout gnd a b y"
    assert "a n5 gnd gnd vout vout y sky130_fd_sc_hd__dfxtp_1" in lines[1]
    assert "a b gnd gnd vout vout n5 sky130_fd_sc_hd__nand2_1" in lines[2]


def test_unknown_cell_and_open_pin_fail():
    pins = logic_spice.cell_pins(LIBRARY)
    with pytest.raises(logic_spice.NetlistError, match="not in the kit"):
        logic_spice.spice_text(design({"u1": {"type": "sky130_fd_sc_hd__xor9_1", "connections": {}}}), "top", pins,
                               ["vout", "gnd", "a", "b", "y"])
    with pytest.raises(logic_spice.NetlistError, match="not connected"):
        logic_spice.spice_text(design({"u1": {"type": "sky130_fd_sc_hd__nand2_1", "connections": {"A": [2]}}}), "top",
                               pins, ["vout", "gnd", "a", "b", "y"])


def test_post_prints_figures(tmp_path, capsys):
    time = np.linspace(0, 1e-6, 1001)
    command = np.where((time % 100e-9) < 5e-9, 1.3, 0.0)
    write_ascii_raw(tmp_path / "bench.raw", {"time": list(time), "v(vout)": list(1.3 + 0.1 * time / 1e-6),
                                             "v(xdut.s1on)": list(command)})
    assert post.main(["reg", "--raw", str(tmp_path / "bench.raw"), "--no-stress", "--from", "0.45u", "--to", "0.95u"]) == 0
    assert "vout_avg_v = 1.3700" in capsys.readouterr().out


def test_post_fails_on_missing_input(tmp_path, capsys):
    assert post.main(["reg", "--raw", str(tmp_path / "none.raw"), "--no-stress"]) == 1
    assert "no raw file" in capsys.readouterr().err


def test_startup_band_reads_low_and_high():
    assert post.band("1.22:1.38") == (1.22, 1.38)
    for garbled in ("1.3", "1.38:1.22", "a:b"):
        with pytest.raises(Exception, match="band|LOW:HIGH"):
            post.band(garbled)


def test_metered_top_is_up_to_date():
    assert metered.main(["--check"]) == 0


def test_metered_top_meters_each_rail_pin():
    text = metered.metered(".subckt halver vin vout gnd\nXA vin vout gnd a ; block\nXB vout gnd b\nC1 vin gnd 1p\n.ends halver\n")
    assert "XA vin_a vout_a gnd a ; block" in text
    assert "VMETER_A_VIN vin vin_a 0" in text and "VMETER_A_VOUT vout vout_a 0" in text
    assert "XB vout_b gnd b" in text and "C1 vin gnd 1p" in text


def test_eff_drive_from_the_core_pins(tmp_path, capsys):
    # two events of 100 ns: the core takes 50 pC from VIN and returns 90 pC net, so it drew 10 pC back from VOUT
    time = np.linspace(0, 300e-9, 3001)
    command = np.where((time % 100e-9) < 5e-9, 1.3, 0.0)
    core_vin = np.full_like(time, 50e-12 / 100e-9)
    core_vout = np.full_like(time, -90e-12 / 100e-9)
    columns = {"time": time, "v(vout)": np.full_like(time, 1.3), "v(vin)": np.full_like(time, 3.3),
               "i(vsup)": np.full_like(time, -0.5e-3), "i(vload)": np.full_like(time, 0.9e-3),
               "v(xdut.s1on)": command, "i(vcore_vin)": core_vin, "i(vcore_vout)": core_vout}
    write_ascii_raw(tmp_path / "bench.raw", {name: list(values) for name, values in columns.items()})
    assert post.main(["eff", "--raw", str(tmp_path / "bench.raw"), "--no-stress", "--core-vin-i", "i(vcore_vin)",
                      "--core-vout-i", "i(vcore_vout)"]) == 0
    out = capsys.readouterr().out
    assert "drive_pj_per_event = 13.0000" in out
    assert "delivered_pc_per_event = 90.0000" in out
    assert "drive_pj_per_pc = 0.14444" in out
    # 3.3 V x 0.5 mA into the core, of which 2 x 1.3 V x 0.5 mA passes as gross charge
    assert "core_input_uw = 1650.0000" in out and "ratio_loss_uw = 350.0000" in out
    assert "drive_uw = 130.0000" in out


def test_merge_fingers_sums_a_device_in_either_orientation():
    text = "\n".join([
        ".subckt flat",
        "X0 d g s b sky130_fd_pr__nfet_01v8 ad=0.3 pd=1 as=0.2 ps=2 w=1 l=0.15",
        "X1 s g d b sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.4 ps=4 w=1 l=0.15",
        "X2 d g s b sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=2 l=0.15",
        "X3 top bottom sky130_fd_pr__cap_mim_m3_1 l=25 w=25",
        "C0 d s 1.5f",
        ".ends"])
    merged, fingers, devices = merge_fingers.merge(text)
    assert (fingers, devices) == (3, 2)
    assert "X0 d g s b sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.7 as=0.7 pd=5 ps=5" in merged
    assert "X2 d g s b sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1" in merged
    assert "X3 top bottom sky130_fd_pr__cap_mim_m3_1 l=25 w=25" in merged and "C0 d s 1.5f" in merged


def test_merge_fingers_refuses_a_multiplier():
    with pytest.raises(merge_fingers.MergeError, match="multiplier"):
        merge_fingers.merge("X0 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2\n")


def test_bench_starting_state_is_current():
    """bench/steady.inc is committed and read by every converter bench; it must come from the
    present warm-up deck, netlists (the controller's as built by make ctrl) and generator."""
    recorded = steady.recorded_digest(steady.ROOT / "bench" / "steady.inc")
    assert recorded == steady.input_digest(), "bench/steady.inc is stale: run make steady"


def test_digest_follows_every_input(tmp_path):
    for name in steady.DIGEST_INPUTS:
        Path(tmp_path, name).parent.mkdir(parents=True, exist_ok=True)
        Path(tmp_path, name).write_text(name)
    first = steady.input_digest(tmp_path)
    Path(tmp_path, steady.DIGEST_INPUTS[-1]).write_text("changed")
    assert steady.input_digest(tmp_path) != first
    Path(tmp_path, steady.DIGEST_INPUTS[0]).unlink()
    with pytest.raises(OSError):
        steady.input_digest(tmp_path)


@pytest.mark.parametrize("deck, count_from, end", [("reg", 0.2e-6, 1.2e-6), ("idle", 0, 10e-6)])
def test_count_ended_decks_use_the_trim_benchs_loop(deck, count_from, end):
    """The regulation and no-load decks are plain ngspice decks, so they carry a copy of the control
    lines that halver.sim.count_events gives the trim points; the copy must stay the same."""
    from halver import sim
    text = (steady.ROOT / "bench" / f"{deck}.sp").read_text()
    assert re.search(r"(?m)^\.tran 100p (\S+)$", text)[1] == f"{end * 1e6:g}u"
    assert "\n".join(sim.count_events(count_from, 4, end)) + "\nwrite bench.raw" in text
