"""Design review R4: every input port of every leaf (and of vco) is driven.

Reads the leaf netlists that `make netlists` builds (build/cells/NAME.spice: `.subckt NAME ports` and
`*.PININFO A:I B:O C:B`, I input, O output, B inout), the hand-written levels spice/vco.spice and
spice/kilnpll.spice, and the port table of doc/cells.md. Inside kilnpll and vco, each input port of
each instance must sit on a net that an output or inout port of another instance drives, or on a port
of the enclosing subcircuit (driven from outside), or on ground. A netlist that is missing fails the
check that needs it, by name: a check that cannot run does not pass.
"""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DOC = (ROOT / "doc" / "cells.md").read_text()
LEAVES = {m[1]: m[2].split() for m in re.finditer(r"(?m)^\| (\w+) \| ([A-Z0-9 ]+?) \|", DOC)}
LEVELS = {m[1]: m[2].split() for m in re.finditer(r"(?m)^- `(\w+)`: ([A-Z0-9\s]+?)\.", DOC)}
# vco is hand-written and has no PININFO: its directions are those of doc/cells.md.
VCO_INPUTS = {"VDD", "VSS", "VCTRL", "NBV", "B0", "B1", "B2", "B3", "B4"}
VCO_OUTPUTS = {"IP", "IN", "QP", "QN", "CK"}


class Missing(Exception):
    """A netlist that the check needs does not exist."""


def parse(path):
    """(name, ports, {port: 'I'/'O'/'B'}, [(instance, nodes, cell)]) of the subcircuit in a netlist;
    names are lower case, as SPICE reads them."""
    if not path.is_file():
        raise Missing(f"{path.relative_to(ROOT)} is missing")
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    name, ports, dirs, instances = None, [], {}, []
    for line in lines:
        words = [w for w in line.split() if "=" not in w]       # drop parameters (m=1, f0=...)
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt" and name is None:
            name, ports = words[1].lower(), [w.lower() for w in words[2:]]
        elif key == "*.pininfo":
            dirs.update((p.lower(), d.upper()) for p, d in (w.rsplit(":", 1) for w in words[1:]))
        elif key.startswith("x") and name is not None:
            instances.append((key, [w.lower() for w in words[1:-1]], words[-1].lower()))
    return name, ports, dirs, instances


def directions(cell):
    """[(port, direction)] of a leaf (from its built netlist's PININFO) or of vco (from doc/cells.md)."""
    if cell == "vco":
        return [(p.lower(), "I" if p in VCO_INPUTS else "O" if p in VCO_OUTPUTS else "?") for p in LEVELS["vco"]]
    if cell not in LEAVES:
        raise Missing(f"{cell} is neither a leaf of doc/cells.md nor vco")
    _, ports, dirs, _ = parse(ROOT / "build" / "cells" / f"{cell}.spice")
    return [(p, dirs.get(p, "?")) for p in ports]


def instance_params():
    params = []
    for level in ("kilnpll", "vco"):
        try:
            params += [pytest.param(level, inst, id=f"{level}:{inst[0]}")
                       for inst in parse(ROOT / "spice" / f"{level}.spice")[3]]
        except Missing:
            params.append(pytest.param(level, None, id=f"{level}:missing"))
    return params


def test_doc_lists_the_leaves_that_make_builds():
    cells = re.search(r"(?m)^CELLS := (.*)$", (ROOT / "Makefile").read_text())[1].split()
    assert sorted(LEAVES) == sorted(cells)
    assert sorted(LEVELS) == ["kilnpll", "vco"]


@pytest.mark.parametrize("leaf", sorted(LEAVES))
def test_leaf_netlist_ports_follow_the_doc(leaf):
    path = ROOT / "build" / "cells" / f"{leaf}.spice"
    assert path.is_file(), f"{leaf}: no built netlist build/cells/{leaf}.spice (cells/{leaf}.sch missing, or run `make netlists`)"
    name, ports, dirs, _ = parse(path)
    assert name == leaf, f"build/cells/{leaf}.spice holds .subckt {name}"
    assert ports == [p.lower() for p in LEAVES[leaf]], f"{leaf}: .subckt ports {ports}, doc/cells.md {LEAVES[leaf]}"
    assert all(dirs.get(p) in ("I", "O", "B") for p in ports), f"{leaf}: PININFO {dirs} does not give every port a direction"


@pytest.mark.parametrize("level", ["kilnpll", "vco"])
def test_level_ports_follow_the_doc(level):
    try:
        name, ports, _, _ = parse(ROOT / "spice" / f"{level}.spice")
    except Missing as error:
        pytest.fail(str(error))
    assert name == level
    assert ports == [p.lower() for p in LEVELS[level]], f"{level}: .subckt ports {ports}, doc/cells.md {LEVELS[level]}"


@pytest.mark.parametrize("level, inst", instance_params())
def test_every_input_is_driven(level, inst):
    if inst is None:
        pytest.fail(f"spice/{level}.spice is missing: its instances cannot be checked")
    _, level_ports, _, instances = parse(ROOT / "spice" / f"{level}.spice")
    me, nodes, cell = inst
    try:
        mine = directions(cell)
    except Missing as error:
        pytest.fail(f"{me} ({cell}) in {level}: {error}")
    assert len(nodes) == len(mine), f"{me}: {len(nodes)} nodes for the {len(mine)} ports of {cell}"
    assert all(d in ("I", "O", "B") for _, d in mine), f"{me}: {cell} has a port of no direction: {mine}"

    driven, unknown = set(level_ports) | {"0"}, {}
    for other, other_nodes, other_cell in instances:
        if other == me:
            continue
        try:
            driven |= {n for n, (_, d) in zip(other_nodes, directions(other_cell)) if d in ("O", "B")}
        except Missing as error:
            unknown[other] = (set(other_nodes), error)
    undriven = {node: port for node, (port, d) in zip(nodes, mine) if d == "I" and node not in driven}
    blind = [f"{other}: {error}" for other, (on, error) in unknown.items() if on & set(undriven)]
    assert not undriven, (f"{me} ({cell}) in {level}: input {', '.join(f'{p} (net {n})' for n, p in undriven.items())} "
                          f"driven by no output of another instance nor a port of {level}"
                          + (f"; cannot tell while {'; '.join(blind)}" if blind else ""))


def test_gain_counter_is_its_own_leaf_on_the_divider_clock():
    """The gain counter (gcnt) is a leaf apart from the divider, so a deck that does not read the
    count can put its clock input's load in its place; in kilnpll it shares CK and RSTB with div."""
    try:
        _, _, _, instances = parse(ROOT / "spice" / "kilnpll.spice")
    except Missing as error:
        pytest.fail(str(error))
    lines = [line.strip() for line in (ROOT / "spice" / "kilnpll.spice").read_text().splitlines()]
    assert "xgcnt VDD VSS CK RSTB GATE C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 gcnt" in lines
    by_cell = {cell: (me, nodes) for me, nodes, cell in instances}
    assert {"div", "gcnt"} <= set(by_cell), f"kilnpll instantiates {sorted(by_cell)}"
    div = dict(zip([p for p, _ in directions("div")], by_cell["div"][1]))
    gcnt = dict(zip([p for p, _ in directions("gcnt")], by_cell["gcnt"][1]))
    assert div["ck"] == gcnt["ck"] == "ck" and div["rstb"] == gcnt["rstb"] == "rstb"
    assert not {f"c{k}" for k in range(10)} & set(div), "the divider still has counter ports"
