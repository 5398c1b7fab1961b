# --------------------------------------------------------------------------------------------------
# benches/lpfread.py: the loop filter's R, C1, C2 from its netlist
# --------------------------------------------------------------------------------------------------
# R: the one resistor path from VCTRL to C1's node; C2: every capacitor from VCTRL to VSS; GEAR's
# switch and the preset devices not counted. Values other than SPICE numbers or {expressions} in
# kr, kc, cw fail.

import re

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}
NUMBER = re.compile(r"(?i)(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(meg|[tgkmunpfa])?")


class NetlistError(Exception):
    """The netlist does not hold a filter this reader understands."""


def number(text, params):
    """A SPICE value: '4k', '1.5e-15', or '{4k*kr}' with params {name: float}."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        return expression(text[1:-1], params)
    found = NUMBER.fullmatch(text)
    if not found:
        raise NetlistError(f"{text!r} is not a SPICE number")
    mantissa, exponent, suffix = found.groups()
    return float(mantissa + (exponent or "")) * SUFFIX.get((suffix or "").lower(), 1.0)


def expression(text, params):
    """Evaluate a product/quotient/sum of SPICE numbers and named parameters, nothing else."""
    tokens = re.findall(r"\s*(\d+\.?\d*(?:[eE][-+]?\d+)?(?:[a-zA-Z]+)?|\.\d+(?:[eE][-+]?\d+)?[a-zA-Z]*|[a-zA-Z_]\w*|[-+*/()])",
                        text)
    if "".join(tokens).replace(" ", "") != text.replace(" ", ""):
        raise NetlistError(f"{{{text}}}: cannot read this expression")
    out = []
    for token in tokens:
        token = token.strip()
        if re.fullmatch(r"[a-zA-Z_]\w*", token):
            if token.lower() not in params:
                raise NetlistError(f"{{{text}}}: unknown parameter {token!r}")
            out.append(repr(float(params[token.lower()])))
        elif re.fullmatch(r"[-+*/()]", token):
            out.append(token)
        else:
            out.append(repr(number(token, params)))
    try:
        value = eval("".join(out), {"__builtins__": {}}, {})  # only numbers and + - * / ( ) remain
    except (SyntaxError, ZeroDivisionError) as error:
        raise NetlistError(f"{{{text}}}: {error}") from None
    return float(value)


def subckt(text, name):
    """The element lines of subcircuit `name` (continuations joined, comments dropped) and its ports."""
    lines, joined = text.splitlines(), []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    inside, ports, body = False, None, []
    for line in joined:
        words = line.split()
        if not words or line.lstrip().startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            if ports is not None:
                raise NetlistError(f"subcircuit {name} is defined twice")
            inside, ports = True, [w.lower() for w in words[2:]]
            continue
        if inside and words[0].lower().startswith(".ends"):
            inside = False
            continue
        if inside:
            body.append(words)
    if ports is None:
        raise NetlistError(f"no subcircuit {name}")
    if inside:
        raise NetlistError(f"subcircuit {name} has no .ends")
    return ports, body


def element_value(words, params):
    """Value of an R or C line 'Rname a b value [m=k]' times its multiplier (parallel copies)."""
    if len(words) < 4:
        raise NetlistError(f"{' '.join(words)}: too few fields")
    value = number(words[3], params)
    for extra in words[4:]:
        key, _, val = extra.partition("=")
        if key.lower() == "m":
            mult = number(val, params)
            value = value / mult if words[0][0].lower() == "r" else value * mult
        elif key:
            raise NetlistError(f"{' '.join(words)}: unknown field {extra!r}")
    if value < 0 or (value == 0 and words[0][0].lower() == "r"):
        raise NetlistError(f"{' '.join(words)}: value {value:g} is not positive")
    return value


def read(text, params, name="lpf"):
    """{'r_ohm', 'c1_f', 'c2_f'} of the filter subcircuit in netlist text, at params (kr, kc, cw)."""
    ports, body = subckt(text, name)
    for port in ("vctrl", "vss"):
        if port not in ports:
            raise NetlistError(f"{name} has no port {port.upper()}")
    res = [(w[1].lower(), w[2].lower(), element_value(w, params)) for w in body if w[0][0].lower() == "r"]
    caps = [(w[1].lower(), w[2].lower(), element_value(w, params)) for w in body if w[0][0].lower() == "c"]

    def to_ground(node):
        return sum(v for a, b, v in caps if {a, b} == {node, "vss"})

    # walk the resistor chain from VCTRL: each node on it must have one way on
    node, seen, r_total = "vctrl", {"vctrl"}, 0.0
    while True:
        onward = [(a if b == node else b, v) for a, b, v in res if node in (a, b) and (a if b == node else b) not in seen]
        if not onward:
            break
        if len(onward) > 1:
            raise NetlistError(f"{name}: the resistor path from VCTRL branches at {node}")
        node, value = onward[0]
        seen.add(node)
        r_total += value
    if r_total == 0:
        raise NetlistError(f"{name}: no resistor from VCTRL")
    c1, c2 = to_ground(node), to_ground("vctrl")
    if c1 <= 0 or c2 <= 0:
        raise NetlistError(f"{name}: no capacitor to VSS at the end of the resistor path ({node}) or at VCTRL")
    return {"r_ohm": r_total, "c1_f": c1, "c2_f": c2}
