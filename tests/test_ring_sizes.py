"""The ring's sizes that the design review's G1, G3 and H4 rest on, read from the built netlists."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FIRST_CUT_HEADER = 128      # fins of a first-cut vco_stage header (l = 40n), on a 13-fin diode


def devices(cell):
    """{device: (fins, l)} of build/cells/CELL.spice; a missing netlist or a device without nfin fails."""
    path = ROOT / "build" / "cells" / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing (make netlists)")
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Nn":
            fins = re.search(r"\bnfin=(\d+)(?![\w.])", line)
            length = re.search(r"\bl=(\d+)n\b", line)
            if not fins or not length or re.search(r"\bm=", line):
                pytest.fail(f"{cell}: {line.strip()} has no whole nfin and l in nm, or has an m")
            found[words[0]] = (int(fins[1]), int(length[1]))
    return found


def test_converter_diodes_carry_twice_a_first_cut_header_current():
    # H4: at the same l and current density, current goes with fins
    v2i, stage = devices("vco_v2i"), devices("vco_stage")
    for diode in ("N4", "N6"):
        assert v2i[diode][1] == stage["N10"][1] == stage["N9"][1]
        assert v2i[diode][0] >= 2.0 * FIRST_CUT_HEADER
    # G1: a 4x ring's header and footer mirror their diode by at most 2 (0.5 of the ring's current)
    assert stage["N10"][0] / v2i["N4"][0] <= 2.0 and stage["N9"][0] / v2i["N6"][0] <= 2.0
    assert v2i["N5"] == v2i["N4"]


def test_ring_and_tap_buffers_at_four_times_the_first_cut():
    # G3: the offsets' sigma halves only with every device at 4x fins and current
    stage, tapbuf = devices("vco_stage"), devices("tapbuf")
    first_stage = {"N1": 32, "N2": 32, "N3": 32, "N4": 32, "N5": 16, "N6": 16, "N7": 16, "N8": 16, "N9": 128, "N10": 128,
                   **{f"N{11 + k}": 2 ** (k // 2 + 1) for k in range(10)}}
    first_tapbuf = {"N1": 16, "N2": 16, "N3": 8, "N4": 8}
    assert {name: fins for name, (fins, _) in stage.items()} == {name: 4 * f for name, f in first_stage.items()}
    assert {name: fins for name, (fins, _) in tapbuf.items()} == {name: 4 * f for name, f in first_tapbuf.items()}
