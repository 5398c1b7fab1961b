"""benches/isf.py's kick deck: each ring on sources of its own, and the two rings in step in ngspice
on stand-in cells (tests/cases/isf_cells.spice, level-1 MOSFETs, about 2 CPU seconds)."""

import re
import shutil
from collections import defaultdict
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

import isf
import ngrun

CASES = Path(__file__).resolve().parent / "cases"
VCTRL, NBV = 0.4123, 0.2871
STAND_PERIOD = 255.05e-12   # the stand-in ring's period at VCTRL 0.4 V (its ring B in this deck, ngspice 45)
STAND_NODE_C = (20.15e-15, 21.15e-15)  # R1P's and R1N's capacitance: C1, C2 and vco.spice's {cw}


def stub_corner():
    return SimpleNamespace(vdd=0.7, name="tt", includes=lambda *levels: "* includes")


def elements(text):
    """{name: (kind, nets, value)} of the deck's two-terminal elements, and {name: nets} of its instances
    (the netlist, up to .control)."""
    parts, instances = {}, {}
    for line in text.split(".control")[0].split("\n"):
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        kind = words[0][0].lower()
        if kind == "x":
            instances[words[0]] = words[1:-1]
        else:
            parts[words[0]] = (kind, words[1:3], " ".join(words[3:]))
    return parts, instances


def test_each_ring_has_its_own_vctrl_and_nbv_sources():
    text, _, _ = isf.deck(stub_corner(), 5, VCTRL, NBV, 1 / 3e9)
    parts, instances = elements(text)
    pins = {ring: instances[f"x{ring}"][2:4] for ring in "ab"}
    assert pins == {"a": ["vctrla", "nbva"], "b": ["vctrlb", "nbvb"]}
    # the rings share the supply and the band bits, and nothing else
    assert instances["xa"][:2] == instances["xb"][:2] == ["vdd", "0"]
    assert instances["xa"][4:9] == instances["xb"][4:9] == [f"b{bit}" for bit in range(5)]
    # nets joined by resistors: each ring's VCTRL and NBV a group of its own, fed by one source to ground
    group = {}

    def find(net):
        while group.get(net, net) != net:
            net = group[net]
        return net

    for kind, (p, n), _ in parts.values():
        if kind == "r":
            group[find(p)] = find(n)
    pin_nets = [net for ring in "ab" for net in pins[ring]]
    assert len({find(net) for net in pin_nets}) == 4
    sources = defaultdict(list)
    for name, (kind, (p, n), value) in parts.items():
        if kind in "vb" and n == "0" and find(p) in {find(net) for net in pin_nets}:
            sources[find(p)].append(value)
    for ring in "ab":
        vctrl, nbv = (sources[find(net)] for net in pins[ring])
        assert vctrl == [f"{VCTRL:.6f}"]                      # VCTRL's level, not NBV's
        assert len(nbv) == 1 and nbv[0].startswith(f"V={NBV:.6f}*")
        assert parts[f"rvc{ring}"][2] == parts[f"rnbv{ring}"][2] == "1k"
        assert parts[f"cvc{ring}"] == ("c", [f"vctrl{ring}", "0"], "{1p*kc}")
        assert parts[f"cnbv{ring}"] == ("c", [f"nbv{ring}", "0"], "{0.1p*kc}")
    # the kicks land on ring A alone
    assert parts["bkick"][1] == ["0", "xa.r1p"]
    assert not re.search(r"xb\.r1p", parts["bkick"][2])


def test_the_two_rings_run_in_step_and_read_the_rings_isf(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed: the deck cannot be run"
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    env = {"SIGNOFF_HEADER": str(CASES / "isf_header.spice"), "SIGNOFF_NETLIST": str(CASES / "isf_cells.spice"),
           "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "0.7", "SIGNOFF_TEMP": "25", "SIGNOFF_CORNER": "tt",
           "SIGNOFF_KR": "1", "SIGNOFF_KC": "1", "SIGNOFF_CW": "1.5e-16", "SIGNOFF_CSPINE": "5e-14"}
    corner = ngrun.Corner(env)
    found = isf.run(corner, tmp_path, 5, 0.4, 0.3, STAND_PERIOD)   # every lead under a quarter cycle, or it raises
    period = found["period"]
    assert period == pytest.approx(STAND_PERIOD, rel=5e-3)
    table = ngrun.read_table(tmp_path / "isf.txt", isf.columns())
    t = table["time"]
    kicks, charges = isf.kick_times(isf.SETTLE, STAND_PERIOD), isf.kick_charges()
    rises_a = isf.measure.crossings(t, table["a_r1p"], 0.35, "rise", 0.07)
    rises_b = found["rises_b"]
    before = rises_b[(rises_b > 1e-9) & (rises_b < kicks[0])]
    offset = isf.ring_offset(rises_a, before, period)
    assert abs(offset) < 0.005 * period
    # in step: A's lead at the record's end is the sum of the kicks' read steps (no pull back towards B)
    steps = found["g"] * charges
    lead_end = isf.phase_lead(rises_a - offset, rises_b[-2:], period).mean()
    assert lead_end == pytest.approx(steps.sum(), abs=0.1 * np.abs(steps).sum())
    # known answer: a shift of the whole waveform by dt moves the phase by 2 pi dt/T, so over the eight
    # nodes sum C_i g_i(x) dv_i/dt averages 2 pi/T (read 0.90 of it: the kick's width and the fit's five
    # harmonics); a doubled kick reads 0.45, a reversed one -0.90
    t0, t1 = rises_b[-3], rises_b[-2]
    x = np.linspace(0, 2 * np.pi, 2000, endpoint=False)
    slope = np.interp(t0 + (t1 - t0) * x / (2 * np.pi), t, np.gradient(table["b_r1p"], t))
    ratio = 8 * np.mean(STAND_NODE_C) * np.mean(isf.evaluate(found["coeffs"], x) * slope) / (2 * np.pi / (t1 - t0))
    assert 0.75 < ratio < 1.15
