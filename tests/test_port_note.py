"""doc/port-note.md: the numbers of its table of the three changes, against the built netlists.

Each row of that table names its kilnpll facts as numbers in a fixed order; the test reads them from
the row (a number inside a word, as in vco_v2i or P2, is not one) and derives the same list from
build/cells/*.spice (`make netlists`), spice/vco.spice and the divider's own text in cells/div.sch.
A file that is missing, a device line without nfin, or a row that is missing fails.
"""

import re
from collections import defaultdict
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
NOTE = ROOT / "doc" / "port-note.md"
BUILT = ROOT / "build" / "cells"
VCO = ROOT / "spice" / "vco.spice"
NUMBER = re.compile(r"(?<![\w.])\d+(?:\.\d+)?(?![\w])")


class Missing(Exception):
    """A file, or a row of the note, that the check needs is not there."""


def text(path):
    if not path.is_file():
        shown = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path.name
        raise Missing(f"{shown} is missing")
    return path.read_text()


def numbers(s):
    """The numbers of a text, in order; digits inside a word (v2i, P2, B0) are not numbers."""
    return [float(m) for m in NUMBER.findall(s)]


def parse(source):
    """devices [(name, d, g, s, b, model, nfin)], caps [(name, a, b, value)] and instances
    [(name, nodes, cell)] of the first subcircuit in a netlist's text; names upper case."""
    lines = []
    for raw in source.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    devices, caps, instances, inside = [], [], [], False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].upper()
        if key == ".SUBCKT":
            inside = True
        elif key == ".ENDS":
            break
        elif inside and key.startswith("N"):
            params = dict(w.split("=", 1) for w in words[6:] if "=" in w)
            if len(words) < 6 or "nfin" not in params:
                raise ValueError(f"garbled device line: {line}")
            d, g, s, b = (w.upper() for w in words[1:5])
            devices.append((key, d, g, s, b, words[5].lower(), int(params["nfin"])))
        elif inside and key.startswith("C"):
            caps.append((key, words[1].upper(), words[2].upper(), words[3]))
        elif key.startswith("X"):
            nodes = [w.upper() for w in words[1:] if "=" not in w]
            instances.append((key, nodes[:-1], nodes[-1].lower()))
    return devices, caps, instances


def leaf(name):
    devices, caps, _ = parse(text(BUILT / f"{name}.spice"))
    if not devices:
        raise ValueError(f"{name}: no devices in the built netlist")
    return devices, caps


def pulled(devices, levels, out="OUT"):
    """Switch-level value of net out (1 or 0) with the gates at levels {net: 0/1}; a gate at an
    unknown level, a floating output or a fight fails."""
    levels = {**levels, "VDD": 1, "VSS": 0}
    joined = defaultdict(set)
    for name, d, g, s, _, model, _ in devices:
        if g not in levels:
            raise ValueError(f"{name}: gate {g} has no level")
        if levels[g] == (1 if model.startswith("nmos") else 0):
            joined[d].add(s)
            joined[s].add(d)
    seen, todo = {out}, [out]
    while todo:
        for net in joined[todo.pop()] - seen:
            seen.add(net)
            todo.append(net)
    up, down = "VDD" in seen, "VSS" in seen
    if up == down:
        raise ValueError(f"{out} is {'fought over' if up else 'floating'} at {levels}")
    return 1 if up else 0


def row(label, note=None):
    """The kilnpll cell of the note's row `| label | paper | kilnpll |`."""
    source = text(NOTE) if note is None else note
    for line in source.splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) == 3 and cells[0] == label:
            return cells[2]
    raise Missing(f"doc/port-note.md has no row '{label}'")


def one(values, what):
    values = set(values)
    if len(values) != 1:
        raise ValueError(f"{what}: not one size but {sorted(values)}")
    return values.pop()


def ring():
    """(stages in ring order from the one after the crossing, crossings, {ring net: stage number},
    the vco level's instances)."""
    _, _, instances = parse(text(VCO))
    stages = {n: nodes for n, nodes, cell in instances if cell == "vco_stage"}
    if not stages:
        raise ValueError("spice/vco.spice holds no vco_stage")
    pins = {n: dict(zip(("INP", "INN", "OUTP", "OUTN"), nodes[2:6])) for n, nodes in stages.items()}
    after = {}
    for a, pa in pins.items():
        for b, pb in pins.items():
            if (pb["INP"], pb["INN"]) == (pa["OUTP"], pa["OUTN"]):
                after[a] = (b, False)
            elif (pb["INP"], pb["INN"]) == (pa["OUTN"], pa["OUTP"]):
                after[a] = (b, True)
    if len(after) != len(pins):
        raise ValueError("the stages do not close one ring")
    crossed = [b for b, c in after.values() if c]
    if len(crossed) != 1:
        raise ValueError(f"{len(crossed)} crossed feedbacks, not 1")
    order, stage = [], crossed[0]
    while stage not in order:
        order.append(stage)
        stage = after[stage][0]
    if len(order) != len(pins):
        raise ValueError("the stages form more than one loop")
    nets = {pins[s][k]: i + 1 for i, s in enumerate(order) for k in ("OUTP", "OUTN")}
    return order, len(crossed), nets, instances


def taps():
    """{tap output net (IP, IN, QP, QN, CK, dummies): ring net} of the vco level's tap buffers."""
    *_, instances = ring()
    return {nodes[3]: nodes[2] for _, nodes, cell in instances if cell == "tapbuf"}


def inverter_pair(devices, into):
    """(pmos fins, nmos fins) of the devices whose gate is net into."""
    gated = [d for d in devices if d[2] == into]
    return (one([d[6] for d in gated if d[5].startswith("pmos")], f"pmos on {into}"),
            one([d[6] for d in gated if d[5].startswith("nmos")], f"nmos on {into}"))


# ---- the helpers on known answers


def test_numbers_skip_digits_inside_words():
    assert numbers("vco_v2i, a 5-bit bank: 1.55, 21.522 fF; 2/3 cells, N = 8 + 4 P2; 16 + 16") == \
        [5, 1.55, 21.522, 2, 3, 8, 4, 16, 16]


NAND = """.subckt nand VDD VSS A B OUT
N1 OUT A VDD VDD pmos_lvt l=20n nfin=2
N2 OUT B VDD VDD pmos_lvt l=20n nfin=2
N3 OUT A X VSS nmos_lvt l=20n nfin=2
N4 X B VSS VSS nmos_lvt l=20n nfin=2
.ends
"""


def test_pulled_gives_a_nand_truth_table():
    devices, _, _ = parse(NAND)
    table = {(a, b): pulled(devices, {"A": a, "B": b}) for a in (0, 1) for b in (0, 1)}
    assert table == {(0, 0): 1, (0, 1): 1, (1, 0): 1, (1, 1): 0}


def test_pulled_fails_on_a_floating_output_and_an_unknown_gate():
    devices, _, _ = parse(NAND.replace("N2 OUT B VDD", "N2 OUT B Y"))
    with pytest.raises(ValueError, match="floating"):
        pulled(devices, {"A": 1, "B": 0})
    devices, _, _ = parse(NAND)
    with pytest.raises(ValueError, match="no level"):
        pulled(devices, {"A": 1})


def test_a_device_line_without_nfin_fails():
    with pytest.raises(ValueError, match="garbled"):
        parse(NAND.replace("nfin=2\nN2", "\nN2"))


def test_a_missing_file_or_row_fails(tmp_path):
    with pytest.raises(Missing):
        text(tmp_path / "absent.spice")
    with pytest.raises(Missing):
        row("ring", note="| block | paper | kilnpll |\n|---|---|---|\n| doubler | a | b |\n")
    assert row("doubler", note="| doubler | a | static XNOR, 8 |\n") == "static XNOR, 8"


# ---- the note against the netlists


def test_oscillator_row():
    order, crossings, nets, _ = ring()
    devices, _ = leaf("vco_stage")
    fins = {role: one([d[6] for d in devices if d[2] in gates], role) for role, gates in
            (("inverter", {"INP", "INN"}), ("keeper", {"OUTP", "OUTN"}), ("starve", {"VN", "VP"}))}
    tap = taps()
    stage_of = {t: nets[tap[t]] for t in ("IP", "IN", "QP", "QN", "CK")}
    assert stage_of["IP"] == stage_of["IN"] and stage_of["QP"] == stage_of["QN"]
    assert tap["IP"] != tap["IN"] and tap["QP"] != tap["QN"]
    cell = row("oscillator")
    assert numbers(cell) == [len(order), fins["inverter"], fins["keeper"], fins["starve"],
                             stage_of["IP"], stage_of["QP"], stage_of["CK"]]
    assert crossings == 1 and "fed back crossed" in cell


def test_tuning_row():
    order, _, nets, _ = ring()
    devices, caps = leaf("vco_stage")
    switches = {d[1]: d for d in devices if re.fullmatch(r"B\d", d[2])}    # drain (plate) -> switch
    bank = defaultdict(list)                                               # bit -> [(node, value, switch)]
    for _, a, b, value in caps:
        if value == "{cw}":                                                # wire load
            continue
        node, plate = (a, b) if b in switches else (b, a) if a in switches else (None, None)
        if node is None:
            continue
        size = re.fullmatch(r"\{?([\d.]+)f\*kc\}?", value)
        if not size:
            raise ValueError(f"bank capacitor value {value} is not C*kc in fF")
        bank[int(switches[plate][2][1:])].append((node, float(size[1]), switches[plate]))
    bits = sorted(bank)
    assert bits == list(range(len(bits))) and bits
    values = [one([v for _, v, _ in bank[k]], f"bit {k} capacitor") for k in bits]
    switch_fins = [one([s[6] for *_, s in bank[k]], f"bit {k} switch") for k in bits]
    sides = {node for k in bits for node, _, _ in bank[k]}
    assert sides == {"OUTP", "OUTN"}
    kinds = {(s[5][:4], s[3]) for k in bits for *_, s in bank[k]}
    assert len(kinds) == 1
    kind = kinds.pop()
    cell = row("tuning")
    assert numbers(cell) == [len(bits), len(order) * len(sides), *values, *switch_fins]
    assert f"{kind[0].upper()} switches" in cell
    # a PMOS switch from VDD is on while its bit is low: a set bit takes its capacitor off the node
    removes = kind == ("pmos", "VDD")
    assert kind in {("pmos", "VDD"), ("nmos", "VSS")}
    assert f"a set BAND bit {'removes' if removes else 'adds'} its capacitor" in cell
    assert ("frequency rises with BAND" if removes else "frequency falls with BAND") in cell
    assert len(nets) == len(order) * 2


def test_doubler_row():
    devices, _ = leaf("dbl")
    table = {(i, q): pulled(devices, {"IP": i, "IN": 1 - i, "QP": q, "QN": 1 - q})
             for i in (0, 1) for q in (0, 1)}
    xnor = {(i, q): int(i == q) for i in (0, 1) for q in (0, 1)}
    xor = {k: 1 - v for k, v in xnor.items()}
    assert table in (xnor, xor)
    gate = "XNOR" if table == xnor else "XOR"
    models = {d[5] for d in devices}
    flavour = one([m.split("_")[1] for m in models], "dbl threshold flavour")
    pmos = one([d[6] for d in devices if d[5].startswith("pmos")], "dbl pmos")
    nmos = one([d[6] for d in devices if d[5].startswith("nmos")], "dbl nmos")
    tap_devices, _ = leaf("tapbuf")
    tap_in = inverter_pair(tap_devices, "IN")
    tap_mid = one([d[1] for d in tap_devices if d[2] == "IN"], "tapbuf first stage output")
    tap_out = inverter_pair(tap_devices, tap_mid)
    buf_devices, _ = leaf("outbuf")
    buf_in = inverter_pair(buf_devices, "IN")
    buf_mid = one([d[1] for d in buf_devices if d[2] == "IN"], "outbuf first stage output")
    buf_out = inverter_pair(buf_devices, buf_mid)
    cell = row("doubler")
    assert numbers(cell) == [len(devices), pmos, nmos, len(taps()), *tap_in, *tap_out, *buf_in, *buf_out]
    assert f"static {gate} of I and Q" in cell and f"({flavour}," in cell


def test_divider_row():
    devices, _ = leaf("div")
    counter, _ = leaf("gcnt")
    ports = re.search(r"(?m)^\.subckt div (.*)$", text(BUILT / "div.spice"))[1].split()
    program = [p for p in ports if re.fullmatch(r"P\d", p)]
    outputs = re.search(r"(?m)^\.subckt gcnt (.*)$", text(BUILT / "gcnt.spice"))[1].split()
    bits = [p for p in outputs if re.fullmatch(r"C\d", p)]
    div_text = text(ROOT / "cells" / "div.sch")
    law = re.search(r"N = (\d+) \+ 4\*P2 \+ 2\*P1 \+ P0 \((\d+)\.\.(\d+); (\d+)\.\.(\d+) used\)", div_text)
    if not law:
        raise ValueError("cells/div.sch does not state its ratio law")
    base, low, high, used_low, used_high = (int(x) for x in law.groups())
    assert (low, high) == (base, base + 4 + 2 + 1)
    assert "TSPC" in div_text and "static master-slave" in text(ROOT / "cells" / "gcnt.sch")
    cell = row("divider")
    assert numbers(cell) == [len(program), 2, 3, len(devices), base, 4, 2, low, high, used_low,
                             used_high, len(bits), len(counter)]
    assert "TSPC flops" in cell and "static master-slave bits" in cell
    assert cell.count("TSPC") == 1                                          # the divider's, not the counter's
