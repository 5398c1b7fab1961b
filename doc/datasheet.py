#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------------
# doc/datasheet.py: the datasheet, its plots and README's results
# ---------------------------------------------------------------------------------------------------
#   python3 doc/datasheet.py            every run of RUNS through `signoff sim`, then the documents
#   python3 doc/datasheet.py --logs     the documents again from the last runs' logs (build/datasheet/)
#
# Writes doc/datasheet.md, doc/plots/tuning_corners.png, lock_tt.png, phase_noise_ss.png and
# logic_layout.png (the flow run's layout.png), and README.md between RESULTS_BEGIN and RESULTS_END.
# The margin section is doc/margins.md as doc/margins.py wrote it from a whole sign-off run.

import json
import re
import shutil
import subprocess
import sys
import textwrap
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "doc"))
import margins  # noqa: E402  (doc/margins.py: the margin section's markers)

CONFIG = "signoff/kilnpll.toml"
BUILD = ROOT / "build" / "datasheet"
# (folder, bench, corner); None: a bench with no corners, run as signoff runs it (its tt)
RUNS = [("osc_tt", "osc", "tt"), ("osc_ss", "osc", "ss"), ("osc_ff", "osc", "ff"),
        ("model_tt", "model", "tt"), ("model_ss", "model", "ss"), ("pfdcp_tt", "pfdcp", "tt"),
        ("loop_tt", "loop", "tt"), ("oscmm_tt", "oscmm", "tt"), ("logic", "logic", None),
        ("reset", "reset", None), ("flow", "flow", None)]
CORES = 4
# CPU minutes of a run (the longest start first); cores a run holds (pfdcp runs two ngspice, the
# flow NUM_CORES = 2)
COST = {"loop": 12, "osc": 10, "flow": 15, "model": 3, "oscmm": 2.5, "pfdcp": 1.5, "logic": 1.5, "reset": 0.2}
HOLDS = {"pfdcp": 2, "flow": 2}
NO_CORNERS = {bench for _, bench, corner in RUNS if corner is None}
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
BEGIN, END = "<!-- RESULTS_BEGIN: written by doc/datasheet.py -->", "<!-- RESULTS_END -->"
PLOT_LINE = "![lock](doc/plots/lock_tt.png)"
PLOTS = ("tuning_corners.png", "lock_tt.png", "phase_noise_ss.png", "logic_layout.png")

# the run that makes a figure: BENCH.FIGURE first, then BENCH
RUN = {
    "osc": "osc bench, transistors (ring, doubler, output buffer; divider and counter on their own)",
    "oscmm": "oscmm bench, transistors (ring, tap buffers, doubler, output buffer; 20 seeds of offsets)",
    "pfdcp": "pfdcp bench, transistors (pfd, cp, lpf, bias; ring runs for Kvco)",
    "model": "model, fed by the model bench's block runs on transistors",
    "loop.lock_phase_ps": "loop bench, settling run (pfd, cp, lpf, bias on transistors; ring and divider behavioural)",
    "loop.start_phase_ps": "loop bench, settling run (pfd, cp, lpf, bias on transistors; ring and divider behavioural)",
    "loop.count_err": "loop bench, transistor run (whole loop on transistors, from lock with a phase step)",
    "loop.power_mw": "loop bench, transistor run (whole loop on transistors)",
    "loop.model_err_pct": "loop bench: the model against the transistor run's phase-step response",
    "loop": "loop bench: ring runs, settling run (ring and divider behavioural), whole loop on transistors, model",
    "logic": "logic bench (RTL in Icarus, closed around the model)",
    "reset": "reset bench (RTL in Icarus)",
    "flow": "flow bench (the logic through OpenROAD on asap7, routed)",
}
TRIMMED = "trimmed at the corner's temperature"     # band and trim are held; nothing tracks temperature
RUN.update({f"model.{f}": f"{RUN['model']}, {TRIMMED}" for f in ("bw_min_mhz", "bw_max_mhz", "peaking_db")})


class ReadError(Exception):
    """A run's log, a report or a project file that the datasheet can't read."""


# ---- project files ------------------------------------------------------------------------------

def spec_rows():
    """Every [[spec]] row of the locked limits, then the project's own, in file order."""
    return [row for name in ("kilnpll.limits.toml", "kilnpll.toml")
            for row in tomllib.loads((ROOT / "signoff" / name).read_text()).get("spec", [])]


def project_rows():
    """Names of the project's own rows (signoff/kilnpll.toml), beside the specification's."""
    return {row["name"] for row in tomllib.loads((ROOT / "signoff" / "kilnpll.toml").read_text()).get("spec", [])}


def corners():
    return {c["name"]: c for c in tomllib.loads((ROOT / "signoff/kilnpll.limits.toml").read_text())["corner"]}


def corner_at(name):
    """The corner's temperature and parameters, so that `signoff sim` runs a bench once, at the corner
    as it is defined, in place of each row's own points."""
    c = corners()[name]
    return [f"temp={c['temp']}"] + [f"{key}={value}" for key, value in c["params"].items()]


def corner_text(name):
    c = corners()[name]
    p = c["params"]
    kr = f"kr = kc = {p['kr']:g}" if p["kr"] == p["kc"] else f"kr = {p['kr']:g}, kc = {p['kc']:g}"
    return (f"{name}: {c['process']} models, {c['vdd']:.3g} V, {c['temp']:g} C, {kr}, "
            f"cw {p['cw'] * 1e15:g} fF, spine {p['cspine'] * 1e15:g} fF")


def corner_short(name):
    c = corners()[name]
    return f"{name}, {c['vdd']:.3g} V, {c['temp']:g} C"


def parse_pending(text):
    """[(key, record)] of signoff/pending: a key and its words on each line that is not blank or a
    comment; a key with no words fails."""
    out = []
    for n, line in enumerate(text.split("\n"), 1):
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or not parts[1].strip():
            raise ReadError(f"signoff/pending:{n}: {parts[0]!r} has no record")
        out.append((parts[0], parts[1].strip()))
    return out


def pending():
    return parse_pending((ROOT / "signoff" / "pending").read_text())


def pending_rows():
    """{row: record} of the rows that signoff/pending lists (keys kilnpll:spec:ROW)."""
    return {key.split(":")[2]: text for key, text in pending() if key.startswith("kilnpll:spec:")}


def rows_elsewhere(temp):
    """Rows held only at other temperatures (their `at` lists temperatures without this one): a run at
    the corner's own temperature does not measure them (drift_margin at 25 C, for one)."""
    return {row["name"] for row in spec_rows() if "temp" in row.get("at", {}) and temp not in row["at"]["temp"]}


def stretch_rows():
    """Rows that are a stretch (`stretch = true`): printed, gating nothing (jitter_stretch)."""
    return {row["name"] for row in spec_rows() if row.get("stretch")}


def subckt_ports(text, name):
    """The ports of `.subckt NAME ...` with its '+' continuation lines; a missing subckt fails."""
    lines = text.split("\n")
    for i, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            ports = words[2:]
            for more in lines[i + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [p for p in ports if "=" not in p]
    raise ReadError(f"no .subckt {name}")


def device_counts(text):
    """(transistors, resistors, capacitors other than the {cw} wire loads) of a built leaf netlist."""
    body = [line.split() for line in text.split("\n") if line.strip() and not line.startswith(("*", "+"))]
    if not any(w[0].lower() == ".subckt" for w in body):
        raise ReadError("not a subckt netlist")
    n = sum(1 for w in body if w[0][0] in "Nn")
    r = sum(1 for w in body if w[0][0] in "Rr")
    c = sum(1 for w in body if w[0][0] in "Cc" and "{cw}" not in w)
    if n == 0:
        raise ReadError("a netlist with no transistor")
    return n, r, c


def device_sizes(text):
    """{name: value} of a built leaf netlist: a transistor's fins (nfin times m), a resistor's or
    capacitor's value in ohms or farads at kr = kc = 1 (the {v*kr} / {v*kc} form); the {cw} wires left out."""
    units = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "k": 1e3, "meg": 1e6, "": 1.0}
    sizes = {}
    for line in text.split("\n"):
        words = line.split()
        if not words or line.startswith(("*", "+", ".")) or "{cw}" in words:
            continue
        name = words[0]
        if name[0] in "Nn":
            fins = re.search(r"(?i)\bnfin\s*=\s*(\d+)(?![\w.])", line)
            mult = re.search(r"(?i)\bm\s*=\s*(\d+)(?![\w.])", line)
            if not fins or (re.search(r"(?i)\bm\s*=", line) and not mult):
                raise ReadError(f"a transistor with no whole nfin or m: {line.strip()}")
            sizes[name] = int(fins[1]) * (int(mult[1]) if mult else 1)
        elif name[0] in "RrCc":
            value = re.fullmatch(r"(?i)\{([0-9.]+)(meg|[fpnk]?)\*k[rc]\}", words[3]) if len(words) > 3 else None
            if not value:
                raise ReadError(f"a resistor or capacitor not in the {{value*kr}} form: {line.strip()}")
            sizes[name] = float(value[1]) * units[value[2].lower()]
    if not sizes:
        raise ReadError("a netlist with no device")
    return sizes


def sv_ports(text, module):
    """[(direction, width, name, comment)] of an ANSI module header; a line of the header that is not
    a port fails."""
    m = re.search(rf"\bmodule\s+{module}\s*\((.*?)\n\s*\);", text, re.S)
    if not m:
        raise ReadError(f"no module {module} with an ANSI port list")
    out = []
    for line in m[1].split("\n"):
        if not line.strip():
            continue
        p = re.match(r"^\s*(input|output|inout)\s+logic\s*(?:\[(\d+):0\])?\s*(\w+)\s*,?\s*(?://\s*(.*))?$", line)
        if not p:
            raise ReadError(f"module {module}: port line not read: {line.strip()!r}")
        out.append((p[1], int(p[2]) + 1 if p[2] else 1, p[3], (p[4] or "").strip()))
    if not out:
        raise ReadError(f"module {module}: no port")
    return out


def register_table(text):
    """The table lines under rtl/README.md's '## Registers' heading."""
    m = re.search(r"^## Registers[^\n]*\n(.*?)(?=^## |\Z)", text, re.S | re.M)
    if not m:
        raise ReadError("rtl/README.md: no Registers section")
    rows = [line for line in m[1].split("\n") if line.startswith("|")]
    if len(rows) < 3 or not re.match(r"^\|[-| ]+\|$", rows[1]):
        raise ReadError("rtl/README.md: the Registers section has no table")
    return rows


def margins_table(text):
    """(the run's name, {(row, corner): (limit, plain, margin, doubled, margin)}) of doc/margins.md."""
    flat = " ".join(text.split())
    m = re.search(r"Figures from (.+?)(?: \(|: `signoff run`)", flat)
    if not m:
        raise ReadError("doc/margins.md names no run")
    out = {}
    for line in text.split("\n"):
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if not line.startswith("|") or len(cells) != 8 or cells[0] in ("row", "") or set(cells[0]) <= set("-"):
            continue
        out[(cells[0], cells[1])] = tuple(cells[2:7])
    if not out:
        raise ReadError("doc/margins.md has no table")
    return m[1], out


# ---- the runs -------------------------------------------------------------------------------------

def command(folder, bench, corner):
    """The `signoff sim` line of one run."""
    at = [] if corner is None else ["--corner", corner] + [w for pair in corner_at(corner) for w in ("--at", pair)]
    return ["signoff", "sim", CONFIG, bench, "-j", "1", *at, "--out", f"build/datasheet/{folder}"]


def refusal(folder, corner, returncode, summary, pending_names, elsewhere, stretch):
    """Why a finished run can't serve, or None. Exit 0 serves; exit 1 serves when every row it missed
    is pending, a stretch, or held only at other temperatures (drift_margin at 25 C)."""
    unmet = set(re.findall(r"(?m)^row (\w+), (?!met)", summary)) - elsewhere - stretch
    if returncode == 0 or returncode == 1 and unmet <= pending_names:
        return None
    return (f"datasheet: signoff sim for {folder} failed (exit {returncode}; rows missed and not pending: "
            f"{sorted(unmet - pending_names) or 'none'}):\n{summary[-3000:]}")


def simulate(runs=RUNS):
    """Every run through `signoff sim`, each in its own folder (its printout beside it, FOLDER.log),
    never more than CORES cores at once, the longest first. After a run that can't serve nothing more
    starts, and the datasheet stops once the others end."""
    BUILD.mkdir(parents=True, exist_ok=True)
    (BUILD / "sources.txt").write_text(sources())
    queue = sorted(runs, key=lambda run: -COST[run[1]])
    running, failures = {}, []
    while queue or running:
        while queue and not failures and sum(HOLDS.get(r[1], 1) for r in running.values()) + HOLDS.get(queue[0][1], 1) <= CORES:
            run = queue.pop(0)
            log = BUILD / f"{run[0]}.log"
            log.parent.mkdir(parents=True, exist_ok=True)
            with log.open("w") as out:
                running[subprocess.Popen(command(*run), cwd=ROOT, stdout=out, stderr=subprocess.STDOUT)] = run
            print("datasheet: " + " ".join(command(*run)), flush=True)
        if not running:
            break
        while not (ended := [proc for proc in running if proc.poll() is not None]):
            time.sleep(2)
        for proc in ended:
            folder, _, corner = running.pop(proc)
            print(f"datasheet: {folder} ended, exit {proc.returncode}", flush=True)
            temp = corners()[corner or "tt"]["temp"]
            if why := refusal(folder, corner, proc.returncode, (BUILD / f"{folder}.log").read_text(),
                              set(pending_rows()), rows_elsewhere(temp), stretch_rows()):
                failures.append(why)
    if failures:
        sys.exit("\n".join(failures))


SOURCES = ["cells", "spice", "benches", "model", "rtl", "tb", "flow", "signoff", "Makefile", "xschemrc"]


def sources():
    """The commit the runs start from, and the source files that differ from it (the tree is shared)."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--", *SOURCES], cwd=ROOT, capture_output=True,
                             text=True, check=True)
    return head.stdout.strip() + "\n" + changed.stdout


def parse_sources(text):
    """(commit, [changed source files]) of build/datasheet/sources.txt."""
    lines = text.split("\n")
    if not re.fullmatch(r"[0-9a-f]{7,40}", lines[0]):
        raise ReadError(f"build/datasheet/sources.txt: no commit in {lines[0]!r}")
    return lines[0], [line[3:] for line in lines[1:] if line.strip()]


def parse_log(text, where):
    """({name: figure}, [comment lines]) of a bench's command.log: `name = number` lines and '# '
    lines ('note: ' lines kept whole). A figure line that is not a finite number, a figure printed
    twice with two values, or a log with no figure fails."""
    figures, notes = {}, []
    for n, line in enumerate(text.split("\n"), 1):
        if line.startswith("# "):
            notes.append(line[2:])
        elif line.startswith("note: "):
            notes.append(line)
        elif m := FIGURE.match(line):
            if not re.fullmatch(NUMBER, m[2]):
                raise ReadError(f"{where}:{n}: {m[1]} is not a number: {m[2]!r}")
            value = float(m[2])
            if m[1] in figures and figures[m[1]] != value:
                raise ReadError(f"{where}:{n}: {m[1]} printed twice, {figures[m[1]]:g} and {value:g}")
            figures[m[1]] = value
    if not figures:
        raise ReadError(f"{where}: no figure")
    return figures, notes


def parse_summary(text):
    """{row: status} from `signoff sim`'s 'row NAME, STATUS: ...' lines: met, missed, or the words
    signoff gave (not measured)."""
    out = {}
    for m in re.finditer(r"(?m)^row (\w+), ([^:\n]+)", text):
        words = m[2].strip()
        out[m[1]] = "met" if words.startswith("met") else "missed" if words.startswith("missed") else words
    return out


class Run:
    """One run's figures, comment lines, folder and signoff's status of each row."""

    def __init__(self, folder, bench, corner):
        self.folder, self.bench, self.corner = folder, bench, corner
        logs = sorted((BUILD / folder).glob(f"spec/{bench}/*/command.log"))
        if len(logs) != 1:
            raise ReadError(f"build/datasheet/{folder} holds {len(logs)} run logs of {bench}, not one")
        self.dir = logs[0].parent
        self.figures, self.notes = parse_log(logs[0].read_text(), str(logs[0].relative_to(ROOT)))
        summary = BUILD / f"{folder}.log"
        if not summary.is_file():
            raise ReadError(f"build/datasheet/{folder}.log is missing (signoff sim's printout)")
        self.status = parse_summary(summary.read_text())

    def __getitem__(self, name):
        if name not in self.figures:
            raise ReadError(f"{self.folder}: {self.bench} printed no {name}")
        return self.figures[name]

    def one(self, pattern, what):
        return one(self.notes, pattern, f"{self.folder}: {what}")

    def where(self):
        return corner_short(self.corner) if self.corner else "no corners"


def one(notes, pattern, what):
    """The match of the one comment line that matches pattern; none, or two, fail."""
    found = [m for note in notes if (m := re.search(pattern, note))]
    if len(found) != 1:
        raise ReadError(f"{what}: {len(found)} lines match, not one")
    return found[0]


def same(notes, pattern, what):
    """The match of the comment lines that match pattern, all alike; none, or two that differ, fail."""
    found = [m for note in notes if (m := re.search(pattern, note))]
    if not found or any(m[0] != found[0][0] for m in found):
        raise ReadError(f"{what}: {len(found)} lines match, not one or several alike")
    return found[0]


# ---- figure pickers -------------------------------------------------------------------------------

def osc_bands(notes, figures):
    """{band: {tap: (VCTRL V, ring GHz, output GHz)}} from osc's '# band BB: tap K V V F GHz (out F)'
    lines: 32 bands, the same taps in each, each output as the figure bandBB_tapK_ghz prints it."""
    bands = {}
    for note in notes:
        if m := re.match(r"band\s+(\d+): (tap .*)$", note):
            items = re.findall(rf"tap (\d) ({NUMBER}) V ({NUMBER}) GHz \(out ({NUMBER})\)", m[2])
            if not items or int(m[1]) in bands:
                raise ReadError(f"osc: band line not read: {note!r}")
            bands[int(m[1])] = {int(k): (float(v), float(f), float(o)) for k, v, f, o in items}
    if sorted(bands) != list(range(32)):
        raise ReadError(f"osc: bands {sorted(bands)} printed, not 0..31")
    taps = sorted(bands[0])
    for b, row in bands.items():
        if sorted(row) != taps:
            raise ReadError(f"osc: band {b} at taps {sorted(row)}, band 0 at {taps}")
        for k, (_, _, out) in row.items():
            name = f"band{b:02d}_tap{k}_ghz"
            if name not in figures or abs(figures[name] - out) > 6e-4:
                raise ReadError(f"osc: {name} {figures.get(name)} against the band line's {out}")
    return bands


def cycles(notes, kind):
    """[(cycle, phase error ps, VCTRL V)] from the loop bench's '<kind> cycle k: REF .. ns, error ..
    ps, VCTRL .. V' lines; none fails."""
    found = [(int(m[1]), float(m[2]), float(m[3])) for note in notes
             if (m := re.match(rf"{kind} cycle\s+(\d+): REF .*?error\s+({NUMBER}) ps, VCTRL ({NUMBER}) V", note))]
    if not found:
        raise ReadError(f"loop: no {kind} cycle")
    return found


def model_response(notes):
    """The model's phase errors (ps) a cycle for the transistor run's step, from the loop's '# model:'
    line."""
    m = one(notes, r"^model: .*errors (.*) ps$", "loop: the model's response")
    try:
        return [float(x) for x in m[1].split(",")]
    except ValueError:
        raise ReadError(f"loop: the model's errors not read: {m[1]!r}") from None


def loop_figures(run):
    """The lock table's figures from the loop bench's comment lines."""
    cal = run.one(rf"^calibration: counts (\d+) \(tap (\d)\) and (\d+) \(tap (\d)\) in (\d+) ns, dc (\d+); "
                  rf"lock tap (\d) \(({NUMBER}) GHz, ({NUMBER}) % off\); K (\d+) .*B\+T = round\(K\*N/dc\) = (\d+), T = (\d+)",
                  "calibration")
    ring = run.one(rf"^ring runs: VCTRL for ({NUMBER}) GHz ({NUMBER}) V, Kvco there ({NUMBER}) GHz/V", "ring runs")
    # a guess that missed leaves a ring run of another band before the kept one: the kept one prints taps
    kept = run.one(r"^ring run band(\d+): taps ", "the ring runs' taps")[1]
    band = run.one(rf"^ring run band{kept}: band ({kept}) at tap 3: ({NUMBER}) GHz", "the ring runs' band")
    bias = same(run.notes, rf"^ring runs: the bias's operating point: NBV ({NUMBER}) V, VPRE at taps 0..7 (.*) V$",
                f"{run.folder}: bias")
    settle = run.one(r"^settling run: (\d+) cycles after release", "settling run")
    step = run.one(rf"^transistor run \(whole loop on transistors, (\d+) cycles after a ({NUMBER}) ps step\)", "step")
    open_loop = run.one(rf"^transistor run, open loop .*: ring ({NUMBER}) GHz, ({NUMBER}) % off", "open loop")
    return {
        "c_lo": int(cal[1]), "tap_lo": int(cal[2]), "c_hi": int(cal[3]), "tap_hi": int(cal[4]), "window_ns": int(cal[5]),
        "dc": int(cal[6]), "lock_tap": int(cal[7]), "lock_tap_ghz": float(cal[8]), "lock_tap_off_pct": float(cal[9]),
        "k": int(cal[10]), "code": int(cal[11]), "trim": int(cal[12]),
        "target_ghz": float(ring[1]), "vlock": float(ring[2]), "kvco_ghz": float(ring[3]), "band": int(band[1]),
        "nbv": float(bias[1]), "vpre": [float(x) for x in bias[2].split(",")],
        "settle_cycles": int(settle[1]), "step_cycles": int(step[1]), "step_ps": float(step[2]),
        "open_ghz": float(open_loop[1]), "open_off_pct": float(open_loop[2]),
    }


def pump_figures(run):
    """The pump table's figures from the pfdcp bench's comment lines."""
    p = run.one(rf"^pump at ({NUMBER}) V: UP ({NUMBER}) / ({NUMBER}) uA, DN ({NUMBER}) / ({NUMBER}) uA at T = 0 / 31; "
                rf"Iu ({NUMBER}) uA, B ({NUMBER}); trim law \(Icp\*Kvco/N = ({NUMBER}) mA\*MHz/V\): T = (\d+)( \(saturated\))?, "
                rf"Icp ({NUMBER}) uA", "pump currents")
    ring = run.one(rf"^ring at \w+: band (\d+), lock VCTRL ({NUMBER}) V for ({NUMBER}) GHz, Kvco ({NUMBER}) GHz/V \(ring\)", "ring")
    taps = {}
    for note in run.notes:
        if m := re.match(rf"tap (\d): VCTRL ({NUMBER}) V, .*zero at ({NUMBER}) ps$", note):
            if int(m[1]) in taps:
                raise ReadError(f"pfdcp: tap {m[1]} printed twice")
            taps[int(m[1])] = (float(m[2]), float(m[3]))
    if sorted(taps) != list(range(8)):
        raise ReadError(f"pfdcp: static phase at taps {sorted(taps)}, not 0..7")
    spurs = [(int(m[1]), float(m[2]), float(m[3])) for note in run.notes
             if (m := re.match(rf"VCTRL at (\d+) MHz: ({NUMBER}) uV; spur ({NUMBER}) dBc", note))]
    if not spurs:
        raise ReadError("pfdcp: no spur line")
    return {"v": float(p[1]), "up0": float(p[2]), "up31": float(p[3]), "dn0": float(p[4]), "dn31": float(p[5]),
            "iu": float(p[6]), "base": float(p[7]), "gain": float(p[8]), "trim": int(p[9]), "saturated": bool(p[10]),
            "icp": float(p[11]), "band": int(ring[1]), "vlock": float(ring[2]), "kvco_ghz": float(ring[4]),
            "taps": taps, "spurs": spurs}


def oscmm_figures(run):
    worst = run.one(rf"^({NUMBER}) GHz out: worst ({NUMBER}) ps \(seed (\d+)\)", "worst seed")
    tune = run.one(rf"^tune: band (\d+) \(.*\); VCTRL ({NUMBER}) V for ({NUMBER}) GHz, Kvco ({NUMBER}) GHz/V", "tune")
    return {"out_ghz": float(worst[1]), "seed": int(worst[3]), "band": int(tune[1]), "vctrl": float(tune[2]),
            "ring_ghz": float(tune[3])}


def logic_figures(run):
    """Cases, failures, and the cold-start and relock cycles of the logic bench's PASS/FAIL lines; a
    count of case lines unequal to `cases` fails."""
    lines = [(m[1], m[2], m[3]) for note in run.notes if (m := re.match(r"^(PASS|FAIL) (\S+): (.*)$", note))]
    if len(lines) != run["cases"]:
        raise ReadError(f"logic: {len(lines)} case lines, cases = {run['cases']:g}")
    cold = {}
    for verdict, name, text in lines:
        if m := re.match(r"cold_(\w+?)_(-?\d+)_n(\d+)$", name):
            c = re.match(rf"lock at (\d+) cycles \(({NUMBER}) us\)", text)
            if not c:
                raise ReadError(f"logic: {name}: no lock cycles in {text!r}")
            cold.setdefault(f"{m[1]} {m[2]} C", []).append((int(m[3]), int(c[1]), float(c[2])))
    relock = [(int(a), int(b)) for verdict, name, text in lines if name.startswith("cal_all_steps")
              for a, b in re.findall(r"->(\d+): (\d+) \(model", text)]
    if not cold or not relock:
        raise ReadError("logic: no cold start or no relock case")
    return {"lines": lines, "cold": cold, "relock": relock,
            "failed": [name for verdict, name, _ in lines if verdict == "FAIL"]}


def trim_mid():
    """The pump code at which the model bench measures BOOST, mismatch and noise (benches/blocks.py)."""
    sys.path.insert(0, str(ROOT / "benches"))
    import blocks
    return blocks.TRIM_MID


def model_extras(run):
    """The model's own figures at this run's corner, by model.corner.figures on the run's measured.json
    (cases, jitter by source, calibration a ratio); its jitter must be the one the run printed."""
    from model import corner as model_corner
    path = run.dir / "measured.json"
    if not path.is_file():
        raise ReadError(f"{run.folder}: no measured.json")
    measured = json.loads(path.read_text())
    figures = model_corner.figures(measured)
    if abs(figures["jitter_ps"] - run["jitter_ps"]) > 1e-3 * run["jitter_ps"]:
        raise ReadError(f"{run.folder}: the model gives {figures['jitter_ps']:.4f} ps, the run printed {run['jitter_ps']:.4f}")
    return measured, figures


def value_range(values):
    """(least, greatest) of values; none fails."""
    values = list(values)
    if not values:
        raise ReadError("no value")
    return min(values), max(values)


# ---- formatting -----------------------------------------------------------------------------------

POWER_CYCLES = 8                # benches/loop.py's POWER_CYCLES
POWER_BLOCKS = [("bias", "xbias", 1), ("pfd", "xpfd", 1), ("cp", "xcp", 1), ("lpf", "xlpf", 1),
                ("vco_v2i", "xvco_xvco_v2i", 1), ("vco_stage (four)", "xvco_xvco_stage", 4),
                ("tapbuf (eight: five used, three dummies)", "xvco_xtapbuf_", 8), ("dbl", "xdbl", 1),
                ("outbuf, into the spine", "xout", 1), ("div", "xdiv", 1)]


def power_rows(run):
    """The loop bench's power by block (figures power_<meter>_mw) as table rows, each block's meters
    summed, with the vco's own meter against its cells' and the total against the blocks'."""
    meters = {k[len("power_"):-len("_mw")]: v for k, v in run.figures.items()
              if k.startswith("power_") and k.endswith("_mw") and k != "power_mw"}
    rows, total, blocks = [], run["power_mw"], 0.0
    for label, prefix, count in POWER_BLOCKS:
        found = [v for k, v in meters.items() if (k == prefix if count == 1 else k.startswith(prefix))]
        if len(found) != count:
            raise ReadError(f"{run.folder}: {len(found)} power meters for {label}, not {count}")
        rows.append((label, f"{sum(found):.4f}", f"{100 * sum(found) / total:.1f} %"))
        blocks += sum(found)
    if "xvco" not in meters:
        raise ReadError(f"{run.folder}: no power meter on the vco")
    inside = sum(v for k, v in meters.items() if k.startswith("xvco_"))
    if abs(inside - meters["xvco"]) > 0.01 * meters["xvco"]:
        raise ReadError(f"{run.folder}: the vco's cells draw {inside:.4f} mW, its own meter {meters['xvco']:.4f}")
    rest = round(total - blocks, 4) + 0.0            # + 0.0: a rest that rounds to zero prints unsigned
    rows.append(("the bench's own loads on the supply", f"{rest:.4f}", f"{round(100 * rest / total, 1) + 0.0:.1f} %"))
    rows.append(("total (power_mw)", f"{total:.4f}", "100 %"))
    return rows


def fmt(x, digits=4):
    return f"{x:.{digits}g}"


def bound(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = [f">= {row['min']:g}" if "min" in row else "", f"<= {row['max']:g}" if "max" in row else ""]
    return " and ".join(p for p in parts if p) + unit


def run_of(bench, name):
    return RUN.get(f"{bench}.{name}", RUN[bench])


def table(head, rows):
    return ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)] + ["| " + " | ".join(str(c) for c in r) + " |" for r in rows]


# ---- the results table ----------------------------------------------------------------------------

def results_rows(R, w2_run, w2):
    """[(row, figure, tt, limit, status, run and where held)] for every row of the specification and
    of the project."""
    pend, own = pending_rows(), project_rows()
    out = []
    for row in spec_rows():
        name, (bench, figure) = row["name"], row["figure"].split(".", 1)
        held = []
        if "temp" in row.get("at", {}):
            held.append("held at " + " and ".join(f"{t:g}" for t in row["at"]["temp"]) + " C")
        if row.get("corners"):
            held.append("held at " + ", ".join(row["corners"]) + " only" if bench not in NO_CORNERS else
                        "held once" + (" (the flow times its own slow and fast corners)" if bench == "flow" else ""))
        label = name + (" (stretch)" if row.get("stretch") else "") + (" (project)" if name in own else "")
        unit = f" {row['unit']}" if row.get("unit") else ""
        if "cw" in row.get("at", {}):
            got = w2.get((name[:-3], "tt"))
            if got is None:
                raise ReadError(f"doc/margins.md has no tt line for {name}")
            value, margin = got[3], got[4]
            status = "met" if not margin.startswith("-") else "missed"
            where = f"{run_of(bench, figure)}, wires and spine doubled, 25 C: {w2_run} (doc/margins.md)"
        elif bench in ("logic", "reset", "flow"):
            run = R[bench]
            value, status, where = fmt(run[figure]) + unit, run.status.get(name, "not judged"), run_of(bench, figure) + ", no corners"
        else:
            run = R[f"{bench}_tt"]
            if figure not in run.figures:
                if name not in rows_elsewhere(corners()["tt"]["temp"]):
                    raise ReadError(f"{run.folder}: no {figure} for row {name}")
                others = [f"{corner_short(c)}: {fmt(R[f'{bench}_{c}'][figure])}{unit}" for c in ("ss", "ff")]
                value, status = "not measured at 25 C", "-"
                where = f"{run_of(bench, figure)}; " + ", ".join(others)
            else:
                value, status = fmt(run[figure]) + unit, run.status.get(name, "not judged")
                where = run_of(bench, figure) + (", at 25 C" if held and "temp" in row.get("at", {}) else "")
        if name in pend:
            status += ", pending"
        elif row.get("stretch") and status == "missed":
            status += " (stretch: gates nothing)"
        out.append((label, row["figure"], value, bound(row), status, "; ".join([where] + held)))
    return out


# ---- plots ----------------------------------------------------------------------------------------

def plots(R, bands, measured_ss):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from model import corner as model_corner
    from model import plots as model_plots

    folder = ROOT / "doc" / "plots"
    folder.mkdir(exist_ok=True)
    fig, axes = plt.subplots(1, 3, figsize=(11, 4), dpi=80, sharey=True, layout="constrained")
    cmap = plt.get_cmap("viridis")
    for ax, c in zip(axes, ("tt", "ss", "ff")):
        for b, row in sorted(bands[c].items()):
            taps = sorted(row)
            ax.plot([row[k][0] for k in taps], [row[k][2] for k in taps], "-", marker=".", ms=3, lw=0.8, color=cmap(b / 31))
        ax.axhspan(4.0, 6.0, color="0.88", zorder=0, label="4-6 GHz")
        ax.set_title(f"{corner_short(c)}", fontsize=9)
        ax.set_xlabel("VCTRL (V), taps 0, 3, 7")
        ax.grid(True, lw=0.3)
    axes[0].set_ylabel("output at the spine (GHz)")
    axes[0].legend(loc="upper left", fontsize=8)
    sm = plt.cm.ScalarMappable(cmap=cmap, norm=plt.Normalize(0, 31))
    fig.colorbar(sm, ax=axes, label="BAND", fraction=0.03, pad=0.01)
    fig.suptitle("tuning, every band: osc bench on transistors (ring, doubler, output buffer)", fontsize=10)
    fig.savefig(folder / "tuning_corners.png")
    plt.close(fig)

    loop = R["loop_tt"]
    settle, step, model = cycles(loop.notes, "settling"), cycles(loop.notes, "transistor"), model_response(loop.notes)
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(9, 3.8), dpi=90)
    ax1.plot([c for c, _, _ in settle], [e for _, e, _ in settle], "o-", ms=2, lw=1)
    ax1.axhspan(-30, 30, color="0.9", zorder=0)
    ax1.set_xlabel("reference cycle after release")
    ax1.set_ylabel("phase error at the PFD (ps)")
    ax1.set_title("settling run (pfd, cp, lpf, bias on transistors)", fontsize=9)
    ax2.plot([c for c, _, _ in step], [e for _, e, _ in step], "o-", ms=3, lw=1, label="transistor run")
    ax2.plot(range(len(model)), model, "s--", ms=3, lw=1, label="model")
    ax2.set_xlabel("reference cycle")
    ax2.set_ylabel("phase error at the PFD (ps)")
    ax2.set_title("phase step: whole loop on transistors, and the model", fontsize=9)
    ax2.legend()
    fig.suptitle(f"loop bench, {corner_short('tt')}, N = 12 (6 GHz)", fontsize=10)
    fig.tight_layout()
    fig.savefig(folder / "lock_tt.png")
    plt.close(fig)

    freqs, sources = model_corner.phase_noise(measured_ss, n=12)
    model_plots.plot_phase_noise(freqs, sources, folder / "phase_noise_ss.png",
                                 title=f"phase noise at 6 GHz by source (model; model bench at {corner_short('ss')})")

    layout = R["flow"].dir / "layout.png"
    if not layout.is_file() or layout.read_bytes()[:8] != b"\x89PNG\r\n\x1a\n":
        raise ReadError(f"flow: {layout.relative_to(ROOT)} is missing or not a PNG")
    shutil.copyfile(layout, folder / "logic_layout.png")
    for stale in folder.glob("*.png"):
        if stale.name not in PLOTS:
            stale.unlink()


# ---- sections -------------------------------------------------------------------------------------

def not_met_section(R, w2_run, w2):
    """Every row that signoff/pending lists, with its limit, this datasheet's figure and the record."""
    rows = {row["name"]: row for row in spec_rows()}
    lines = []
    for name, record in pending_rows().items():
        row = rows.get(name)
        if row is None:
            raise ReadError(f"signoff/pending lists {name}, which no [[spec]] holds")
        bench, figure = row["figure"].split(".", 1)
        here, verdicts = [], []
        for folder, run in R.items():
            if run.bench == bench and figure in run.figures and "cw" not in row.get("at", {}):
                here.append(f"{fmt(run[figure])} ({run.where()})")
                verdicts.append(f"{run.status.get(name, 'not judged')} ({run.where()})")
        if "cw" in row.get("at", {}) and (name[:-3], "tt") in w2:
            got = w2[(name[:-3], "tt")]
            here.append(f"{got[3]} (tt, wires and spine doubled: {w2_run}, doc/margins.md)")
            verdicts.append(f"{'missed' if got[4].startswith('-') else 'met'} (margin {got[4]})")
        got = ", ".join(here) if here else "no figure"
        status = ", ".join(f"**{v}**" if not v.startswith("met") else v for v in verdicts) or "**not met**"
        lines.append((name, row["figure"], bound(row), got, status, record))
    return table(["row", "figure", "limit", "figure in this datasheet's runs", "signoff's status there",
                  "record (signoff/pending)"], lines)


def blocks_section(R, ctx):
    """A paragraph a block: what it does, which way its controls act, where its current comes from,
    its range; each figure with its run."""
    loop, pump, m_tt, m_ss = ctx["loop"], ctx["pump"], R["model_tt"], R["model_ss"]
    dev = ctx["devices"]
    st, vi, tb = (ctx["sizes"][cell] for cell in ("vco_stage", "vco_v2i", "tapbuf"))
    x_tt, x_ss = ctx["model_tt"], ctx["model_ss"]
    bank_caps = ", ".join(f"{st['C%d' % (2 * k + 1)] * 1e15:.4g}" for k in range(5))
    bank_fins = ", ".join(str(st["N%d" % (11 + 2 * k)]) for k in range(5))
    osc = {c: R[f"osc_{c}"] for c in ("tt", "ss", "ff")}
    bands = ctx["bands"]
    meas = ctx["measured_tt"]
    r, c1, c2 = meas["r_ohm"], meas["c1_f"], meas["c2_f"]
    import math
    zero = 1 / (2 * math.pi * r * c1)
    pole3 = (c1 + c2) / (2 * math.pi * r * c1 * c2)
    taps = sorted(bands["tt"][0])

    def span(c):
        lo, hi = bands[c][0][taps[0]], bands[c][31][taps[-1]]
        return f"{lo[1]:.3f}-{hi[1]:.3f} GHz ring, {lo[2]:.3f}-{hi[2]:.3f} GHz out ({corner_short(c)})"

    def step_top(c):
        f30, f31 = bands[c][30][3][1], bands[c][31][3][1]
        return f"{100 * (f31 / f30 - 1):.1f} %"

    def n(cell):
        t, rr, cc = dev[cell]
        def count(k, what):
            return f", {k} {what}{'s' if k > 1 else ''}" if k else ""
        return f"{t} transistors" + count(rr, "resistor") + count(cc, "capacitor") + " (built netlist)"

    vpre = ", ".join(f"{v:.4f}" for v in loop["vpre"])
    out = []
    out.append(
        f"**bias** makes the unit currents and the preset voltage. Iref = V/R: a loop of four unit devices puts the "
        f"unit's Vgs across RREF = 50 kohm x kr, so 4 Iu = Vgs/RREF and Iu = 1.5 uA at tt, falling as 1/kr so that Icp x R "
        f"of the filter holds. NB is the unit diode (nmos_lvt, l = 80 nm, 2 fins) that the pump mirrors; NBV, a four-unit "
        f"diode filtered by 80 Mohm x kr and 10 pF x kc (200 Hz), feeds the ring's converter; the filter is bypassed "
        f"while PRE is high, for about 70 ns after EN rises, and while EN is low. EN high starts the cell; EN low turns "
        f"every leg off with NB = NBV = 0 V. VPRE = (0.30 + 0.40 k/7) VDD for k = 4 SEL2 + 2 SEL1 + SEL0, from a "
        f"ratio-metric divider through a complementary-input buffer that drives only while PRE and EN are high: SEL up "
        f"raises VPRE. At tt NBV is {loop['nbv']:.4f} V and VPRE at taps 0..7 is {vpre} V (the loop bench's operating "
        f"point); the pump's code step of {pump['iu']:.3f} uA is 2 Iu (pfdcp bench, tt). The preset settles to 2 mV "
        f"from 0 V in {m_tt['preset_from0_ns']:.1f} ns and from tap to tap in {m_tt['preset_tap_ns']:.1f} ns at tt, "
        f"{m_ss['preset_from0_ns']:.1f} and {m_ss['preset_tap_ns']:.1f} ns at ss (the model bench's preset run), inside "
        f"the 20 reference cycles (80 ns) that the logic gives it. Locked it draws 13.2 uW at tt (doc/notes/bias-12). "
        f"{n('bias')}.")
    out.append(
        f"**pfd** is a falling-edge phase-frequency detector with NAND reset. REF and DIV each pass one equal inverter "
        f"into a precharged edge-triggered state element: REF falling before DIV falling (the divided clock lags) "
        f"sets UP, which raises VCTRL and the frequency; DIV first sets DN. The reset loop is seven stages, so both "
        f"outputs reach full level at zero phase error (no dead zone): the reset pulse is {m_tt['pfd_pulse_ps']:.1f} ps "
        f"at tt and {m_ss['pfd_pulse_ps']:.1f} ps at ss (the model bench's pfd_pulse run). EN (PFDEN at the top) low "
        f"holds UP = DN = 0 and clears LOCKWIN. LOCKWIN is high when the last UP-DN width difference was under about "
        f"60 ps at tt (about 40 ps at ff and 90 ps at ss; the cell's comments, doc/notes/pfd-01). It draws 1.6 uW at "
        f"250 MHz at tt (doc/notes/pfd-01). {n('pfd')}.")
    out.append(
        f"**cp** is a charge pump with switched current mirrors, the switches at the mirror sources: "
        f"Icp = 2 Iu (2 + T) for T = T[4:0] = 0..31, so T up raises Icp, and BOOST multiplies it by about 4 (its switch "
        f"cuts 392 of the PMOS diode's 512 fins off, so the outputs mirror four times the current). Its current comes "
        f"from NB: trim legs, four of the bias's unit devices a unit, sink Iref = 4 Iu (2 + T) from the PMOS diode, "
        f"whose outputs mirror half of it. UP sources into OUT (VCTRL up), DN "
        f"sinks; a replica amplifier sets DN equal to UP at the present VCTRL and keeps the off twins at VCTRL, so "
        f"turning on moves no charge. At VCTRL {pump['v']:.4f} V (pfdcp bench, tt): UP {pump['up0']:.2f} / "
        f"{pump['up31']:.2f} uA and DN {pump['dn0']:.2f} / {pump['dn31']:.2f} uA at T = 0 / 31, a code step of "
        f"{pump['iu']:.3f} uA; the trim law's code there is T = {pump['trim']} (Icp {pump['icp']:.1f} uA). At T = {ctx['trim_mid']}, "
        f"BOOST gives x{meas['boost_gain']:.2f} and UP and DN part by {100 * meas['updn_mismatch']:+.2f} % (the model "
        f"bench's pump runs, tt). {n('cp')}.")
    out.append(
        f"**lpf** is the passive second-order filter: R = {r / 1e3:g} kohm x kr (two halves) in series with C1 = "
        f"{c1 * 1e12:.4g} pF x kc, C2 = {c2 * 1e12:.4g} pF x kc across (read from the built netlist by the model bench, "
        f"tt): the zero at {zero / 1e6:.2f} MHz and the third pole at {pole3 / 1e6:.2f} MHz. GEAR high shorts half of R "
        f"while the pump is boosted, so the damping holds; PRE high ties VPRE to VCTRL and to the R-C1 node, so the "
        f"bias's buffer presets both capacitors (PREB is made inside). {n('lpf')}.")
    out.append(
        f"**vco_stage** is one of the ring's four pseudo-differential current-starved stages: an inverter pair "
        f"({st['N1']} fins, l = 40 nm) with cross-coupled keepers ({st['N5']} fins) between a {st['N10']}-fin header and "
        f"footer, which mirror vco_v2i's VP and VN diodes {st['N10'] / vi['N4']:.2f} times. Each output carries a 5-bit "
        f"bank ({bank_caps} fF x kc for bits 0..4, through {bank_fins}-fin PMOS switches) and a fixed "
        f"{st['C11'] * 1e15:.4g} fF: a set BAND bit turns its switch off and removes its capacitor, "
        f"so the frequency rises with BAND (BAND = 31 the fastest). Range over the bands at taps {taps[0]} and "
        f"{taps[-1]}: {span('tt')}; {span('ss')}; {span('ff')} (osc bench). The top band step at tap 3 is "
        f"{step_top('tt')} at tt, {step_top('ss')} at ss and {step_top('ff')} at ff (osc bench). {n('vco_stage')}.")
    out.append(
        f"**vco_v2i** turns VCTRL into the starve biases VP and VN of all four stages: VCTRL up raises the current and "
        f"the frequency. Its diodes ({vi['N4']} fins, l = 40 nm) carry {vi['N4'] / (st['N10'] / 4):.2f} times a "
        f"first-cut stage's header current (a 128-fin header on a 13-fin diode), so that their noise stays a small "
        f"part of the jitter (design review G1, H4). Its floor comes from NBV ({vi['N1'] // 2} plain units of the bias's "
        f"2-fin NBV device, and {vi['N7'] // 2} units degenerated by {vi['RS'] / 1e3:g} kohm x kr, whose current rises "
        f"about as kT/q), an NMOS input ({vi['N2']} fins, l = 160 nm) adds current as VCTRL rises, and a PMOS input "
        f"({vi['N3']} fins) takes it away at the low end; the temperature coefficients of the floor and of the NMOS input flatten "
        f"the ring over -40..125 C. At tt the ring's gain at 3.0 GHz is {loop['kvco_ghz']:.3f} GHz/V at "
        f"{loop['vlock']:.4f} V (the loop bench's ring runs), {m_tt['kvco_3g_ghz_per_v']:.3f} GHz/V at 3.0 GHz and "
        f"{m_tt['kvco_2g_ghz_per_v']:.3f} GHz/V at 2.0 GHz (the model bench's tune runs; at ss "
        f"{m_ss['kvco_3g_ghz_per_v']:.3f} and {m_ss['kvco_2g_ghz_per_v']:.3f}); the least Kvco/f over the bands is "
        f"{osc['tt']['kvco_min_per_v']:.3f} /V at tt, {osc['ss']['kvco_min_per_v']:.3f} at ss and "
        f"{osc['ff']['kvco_min_per_v']:.3f} at ff (osc bench). The bands the search picks keep "
        f"{osc['ss']['drift_margin_pct']:.2f} % of tuning at the other end of the temperature range with the supply 5 % "
        f"up and down at ss (picked at 125 C) and {osc['ff']['drift_margin_pct']:.2f} % at ff (picked at -40 C) "
        f"(osc bench, drift_margin_pct); the trim code is held with the band, so the loop's bandwidth moves with the "
        f"ring's gain there (section 6). Its noise gives {x_tt['jitter_by_source_ps']['vco_v2i']:.2f} ps rms of the "
        f"jitter at tt and {x_ss['jitter_by_source_ps']['vco_v2i']:.2f} ps at ss (section 6). {n('vco_v2i')}.")
    mm = ctx["oscmm"]
    out.append(
        f"**tapbuf** is an inverter pair ({tb['N1']} fins, then {tb['N3']}) from a ring node to the doubler or the divider. All eight "
        f"ring nodes carry one, so the ring is loaded evenly: five are used (IP and IN from stage 1, QP and QN from "
        f"stage 3, CK from stage 2) and three are dummies whose outputs carry a used tap's load (a doubler input on "
        f"stage 4's pair, the divider's clock input on stage 2's other side). With threshold offsets on every device of the ring, tap "
        f"buffers, doubler and output buffer, the alternate-period error at 4 GHz is {R['oscmm_tt']['alt_period_err_ps']:.2f} "
        f"ps worst of {R['oscmm_tt']['samples']:g} seeds, mean {R['oscmm_tt']['alt_period_mean_ps']:.2f} ps (oscmm bench, "
        f"tt; {row_status(R['oscmm_tt'], 'alt_period')}). {n('tapbuf')}.")
    out.append(
        f"**dbl** is a static XOR edge combiner of eight devices: OUT = XNOR(I, Q) at twice the ring's frequency, the "
        f"rising edges made by Q's edges through the PMOS stacks and the falling ones by I's through the NMOS "
        f"stacks; each of IP, IN, QP, QN drives one NMOS and one PMOS gate, so alternate periods see the same path. "
        f"It has no control; its per-edge jitter is {m_tt['edge_jitter_dbl_out_fs']:.0f} fs at tt (the model bench's "
        f"additive run, an estimate from .noise and kicks). {n('dbl')}.")
    out.append(
        f"**outbuf** is two tapered inverters (7 + 5 fins, then 72 + 54) from the doubler into the clock spine "
        f"(50 fF at every corner, 100 fF in the doubled-wire rows); the doubler's node sees only the first. Its "
        f"per-edge jitter is {m_tt['edge_jitter_out_ob_fs']:.0f} fs at tt (the model bench's additive run, an "
        f"estimate). Its edges are about 14 ps (20-80 %) into 50 fF at tt and 21 ps at ss 125 C "
        f"(doc/notes/dbl-01). {n('outbuf')}.")
    out.append(
        f"**div** divides the ring's CK by N = 8 + 4 P2 + 2 P1 + P0 (8..12 used, 8..15 possible) in three modular /2,/3 "
        f"cells of TSPC flops; OUT (DIV) is a one-CK-cycle pulse whose falling edge is CK's rising edge through one "
        f"clocked stack, whatever the ratio. RSTB low holds it; the first DIV falling edge comes on the 9th CK rising "
        f"edge after RSTB rises. Every ratio divides right at the ring's slowest and fastest point (band 0 at tap "
        f"{taps[0]}, band 31 at tap {taps[-1]}): div_err = {osc['tt']['div_err']:g} at tt, {osc['ss']['div_err']:g} at ss, "
        f"{osc['ff']['div_err']:g} at ff (osc bench, from a tap buffer driven at those frequencies). {n('div')}.")
    out.append(
        f"**gcnt** is the gain counter on the divider's CK: a latch and NAND make GCK = CK while GATE and RSTB are "
        f"high, and ten static master-slave toggle bits count it in ripple; the count C[9:0] holds while GATE is low "
        f"and RSTB low clears it. The logic reads it at taps 3 and 7 for the trim law. Two gated counts against "
        f"the CK edges in the gate differ by at most {osc['tt']['gain_count_err']:g} at tt, {osc['ss']['gain_count_err']:g} "
        f"at ss and {osc['ff']['gain_count_err']:g} at ff (osc bench, gain_count_err; the row allows 1). A leaf of its "
        f"own, so that the loop bench replaces it by its clock input's load. {n('gcnt')}.")
    lg = ctx["logic"]
    out.append(
        f"**logic** (kilnpll_ctrl, rtl/) runs on REF: the register bus (section 12), the start-up sequencer, the band "
        f"search MSB first at tap 3 with DIV counted in REF-aligned windows, the gain counts at taps 3 and 7 and the "
        f"trim law B + T = round(157 N / dc), the lock tap interpolated in ln f between the two counts, the band "
        f"table for relock, lock and loss of lock. It counts DIV's falling edges in Gray code and crosses them to REF "
        f"through two flops. Around the model (logic bench): {R['logic']['cases']:g} cases, {R['logic']['failures']:g} "
        f"failures, calibration failing as it must in {R['logic']['cal_fail_cases']:g} cases with targets outside every "
        f"band; cold start to lock {'-'.join(map(str, value_range(x[1] for v in lg['cold'].values() for x in v)))} "
        f"REF cycles over the six corner maps; relock {'-'.join(map(str, value_range(b for _, b in lg['relock'])))} "
        f"cycles. The reset bench finds "
        f"{R['reset']['unknown_outputs']:g} unknown outputs after {R['reset']['seeds']:g} starts. Routed on asap7 (flow "
        f"bench): die {fmt(R['flow']['die_width_um'])} x {fmt(R['flow']['die_height_um'])} um, "
        f"{R['flow']['cells']:g} standard cells, {fmt(R['flow']['power_mw'], 3)} mW at the fast corner (section 9).")
    return out


CASE = re.compile(r"^(?:(\d+)->(\d+): )?N=(\d+) kr=(\d+(?:\.\d+)?) kc=(\d+(?:\.\d+)?)(?: e0=([-+]\d+(?:\.\d+)?)Tvco)?$")


def case_text(case):
    """A case of model.corner.figures ('9->10: N=10 kr=1.2 kc=0.8 e0=-0.5Tvco') in words
    ('N = 9 to 10, kr = 1.2, kc = 0.8, start -0.5 ring period'); a case not in that form fails."""
    m = CASE.match(case)
    if not m or (m[1] and m[2] != m[3]):
        raise ReadError(f"the model's case not read: {case!r}")
    n = f"N = {m[1]} to {m[2]}" if m[1] else f"N = {m[3]}"
    kr = f"kr = kc = {m[4]}" if m[4] == m[5] else f"kr = {m[4]}, kc = {m[5]}"
    start = "" if m[6] is None else f", start {'0' if float(m[6]) == 0 else m[6]} ring period"
    return f"{n}, {kr}{start}"


def row_status(run, row):
    """signoff's status of a row in a run, with the row's name: 'peaking: met'."""
    return f"{row}: {run.status.get(row, 'not judged')}"


def lock_section(R, ctx):
    """Section 5: the loop bench at tt, a table by run, the power by block, the lock plot."""
    L, loop = R["loop_tt"], ctx["loop"]
    out = ["## 5. Lock", "",
           f"The loop bench at {corner_short('tt')}, N = 12 (6 GHz out), figure by figure with the run that made it: "
           "its ring runs and the chip's calibration from them, the settling run from the presets (pfd, cp, lpf and "
           "bias on transistors, ring and divider behavioural), the transistor run (the whole loop from lock with a "
           "phase step) and the model against that run:", ""]
    out += table(["figure", "value", "run"], [
        ("band (the search's, tap 3)", f"{loop['band']}", "ring runs"),
        ("VCTRL for 3.0 GHz, Kvco there", f"{loop['vlock']:.4f} V, {loop['kvco_ghz']:.3f} GHz/V (ring)", "ring runs"),
        ("gain counts, dc", f"{loop['c_lo']} (tap {loop['tap_lo']}) and {loop['c_hi']} (tap {loop['tap_hi']}) in "
                            f"{loop['window_ns']} ns, dc {loop['dc']}", "ring runs"),
        ("trim code", f"B + T = round({loop['k']} N / dc) = {loop['code']}, T = {loop['trim']}", "trim law on the ring runs"),
        ("lock tap", f"{loop['lock_tap']} ({loop['lock_tap_ghz']:.4f} GHz, {loop['lock_tap_off_pct']:+.2f} % off)", "ring runs"),
        ("start phase error", f"{L['start_phase_ps']:.1f} ps ({row_status(L, 'lock_start')})", "settling run"),
        ("settling", f"{loop['settle_cycles']} reference cycles after release", "settling run"),
        ("lock phase error, last 16 cycles", f"{L['lock_phase_ps']:.2f} ps ({row_status(L, 'lock_typical')})", "settling run"),
        ("ring, open loop", f"{loop['open_ghz']:.4f} GHz ({loop['open_off_pct']:+.3f} % off 3.0)", "transistor run"),
        ("phase step", f"{loop['step_ps']:.0f} ps, {loop['step_cycles']} cycles", "transistor run"),
        ("output-count and sign errors", f"{L['count_err']:g} ({row_status(L, 'lock_count')})", "transistor run"),
        ("supply power, locked, 6 GHz", f"{L['power_mw']:.3f} mW ({row_status(L, 'power')})", "transistor run"),
        ("model against the transistor run, largest gap", f"{L['model_err_pct']:.2f} % of the step "
                                                          f"({row_status(L, 'model_agreement')})", "model"),
    ])
    out += ["", f"Power by block over the last {POWER_CYCLES} locked cycles of the same transistor run, from a 0 V "
            "supply meter on each instance of spice/kilnpll.spice and on each cell inside the vco:", ""]
    out += table(["block", "mW", "share of the total"], power_rows(L))
    out += ["", "![lock transient with the model](plots/lock_tt.png)", ""]
    return out


def model_section(R, ctx):
    """Section 6: the model's figures at tt and ss, the measured inputs it reads, phase noise at
    1 MHz, the calibration by ratio, the jitter by source, the phase-noise plot."""
    m_tt, m_ss, x_tt, x_ss = R["model_tt"], R["model_ss"], ctx["model_tt"], ctx["model_ss"]
    meas_tt, meas_ss, mid = ctx["measured_tt"], ctx["measured_ss"], ctx["trim_mid"]
    out = ["## 6. Model", "",
           "The phase-domain model at tt and at ss, each fed by the model bench's block runs at its corner, worst "
           "over N = 8..12, the crossed kr/kc pairs and five start phases, with signoff's status of each row at tt "
           "and ss:", ""]

    def both(name, unit, digits=4):
        return f"{fmt(m_tt[name], digits)}{unit}", f"{fmt(m_ss[name], digits)}{unit}"

    def status(row):
        return f"{row}: {m_tt.status.get(row, 'not judged')}; {m_ss.status.get(row, 'not judged')}"

    def cases(key):
        return case_text(x_tt[key]), case_text(x_ss[key])

    out += table(["figure", "tt", "ss", "row: status at tt; ss", "worst case at tt", "worst case at ss"], [
        ("cold-start lock", *both("cold_lock_us", " us"), status("cold_lock"), *cases("cold_lock_case")),
        ("relock after a one-step ratio change", *both("relock_us", " us"), status("relock"), *cases("relock_case")),
        ("least -3 dB bandwidth, " + TRIMMED, *both("bw_min_mhz", " MHz"), status("bw_low"), *cases("bw_min_case")),
        ("greatest -3 dB bandwidth, " + TRIMMED, *both("bw_max_mhz", " MHz"), status("bw_high"), *cases("bw_max_case")),
        ("greatest peaking, " + TRIMMED, *both("peaking_db", " dB"), status("peaking"), *cases("peaking_case")),
        ("least phase margin", *both("phase_margin_min_deg", " deg"), "no row", "", ""),
        ("jitter, 10 kHz-100 MHz, 6 GHz (estimate)", *both("jitter_ps", " ps"), status("jitter"), "N = 12", "N = 12"),
        ("REF cycles before release, cold start", *both("cycles_before_release", ""), "no row", "", ""),
        ("largest start frequency error at release", *both("start_err_max_pct", " %", 3), "no row", "", ""),
    ])
    out += ["", "Bandwidth and peaking hold after a trim at the operating temperature; the trim does not track "
            "temperature, so after a large temperature change since the calibration, write RECAL (rtl/README.md)."]
    out += ["", "The measured inputs that the model reads, each from the model bench's run named beside it at that "
            "corner:", ""]
    out += table(["input", "tt", "ss", "run"], [
        ("Kvco at 3.0 GHz (band)", f"{m_tt['kvco_3g_ghz_per_v']:.3f} GHz/V ({m_tt['band_3g']:g})",
         f"{m_ss['kvco_3g_ghz_per_v']:.3f} GHz/V ({m_ss['band_3g']:g})", "tune run, ring at the lock VCTRL"),
        ("Kvco at 2.0 GHz (band)", f"{m_tt['kvco_2g_ghz_per_v']:.3f} GHz/V ({m_tt['band_2g']:g})",
         f"{m_ss['kvco_2g_ghz_per_v']:.3f} GHz/V ({m_ss['band_2g']:g})", "tune run"),
        (f"Icp at T = {mid}, measured / from unit and base", f"{m_tt['icp_mid_ua']:.2f} / {m_tt['icp_mid_law_ua']:.2f} uA",
         f"{m_ss['icp_mid_ua']:.2f} / {m_ss['icp_mid_law_ua']:.2f} uA", "pump run"),
        ("pump unit (2 Iu), base", f"{meas_tt['icp_unit_a'] * 1e6:.3f} uA, {meas_tt['icp_base']}",
         f"{meas_ss['icp_unit_a'] * 1e6:.3f} uA, {meas_ss['icp_base']}", "pump run"),
        (f"BOOST gain at T = {mid}", f"x{meas_tt['boost_gain']:.2f}", f"x{meas_ss['boost_gain']:.2f}", "pump run"),
        (f"UP/DN mismatch at T = {mid}, over the taps", f"{100 * meas_tt['updn_mismatch']:+.2f} %",
         f"{100 * meas_ss['updn_mismatch']:+.2f} %", "pump run"),
        ("preset to 2 mV, from 0 V / tap to tap (20 REF cycles allowed)",
         f"{m_tt['preset_from0_ns']:.1f} / {m_tt['preset_tap_ns']:.1f} ns",
         f"{m_ss['preset_from0_ns']:.1f} / {m_ss['preset_tap_ns']:.1f} ns", "preset run"),
        ("PFD reset pulse", f"{m_tt['pfd_pulse_ps']:.1f} ps", f"{m_ss['pfd_pulse_ps']:.1f} ps", "pfd_pulse run"),
        ("R, C1, C2 at the corner's kr, kc", f"{meas_tt['r_ohm'] / 1e3:g} k, {meas_tt['c1_f'] * 1e12:.4g} p, "
         f"{meas_tt['c2_f'] * 1e12:.4g} p", f"{meas_ss['r_ohm'] / 1e3:g} k, {meas_ss['c1_f'] * 1e12:.4g} p, "
         f"{meas_ss['c2_f'] * 1e12:.4g} p", "the netlist"),
        ("ISF rms (ring at)", f"{m_tt['gamma_rms']:.3f} ({m_tt['isf_ring_ghz']:.3f} GHz)",
         f"{m_ss['gamma_rms']:.3f} ({m_ss['isf_ring_ghz']:.3f} GHz)", "isf run, charge kicks"),
    ])
    l1m = sorted({k for k in m_tt.figures if k.startswith("l1m_")} | {k for k in m_ss.figures if k.startswith("l1m_")})
    out += ["", "Phase noise at 1 MHz at the ring's fundamental by source, an estimate from the model bench's .noise "
            "and ISF runs:", ""]
    out += table(["source", "tt", "ss"], [(k[4:-4], *[f"{run[k]:.1f} dBc/Hz" if k in run.figures else "none (0 at 1 MHz)"
                                                       for run in (m_tt, m_ss)]) for k in l1m])
    out += ["", "The calibration that the model runs at each ratio on the bands that the model bench measured:", ""]
    out += table(["N", "band tt", "trim tt", "lock tap tt", "band ss", "trim ss", "lock tap ss"],
                 [(n, f"{m_tt[f'band_n{n}']:g}", f"{m_tt[f'trim_n{n}']:g}", f"{m_tt[f'tap_n{n}']:g}",
                   f"{m_ss[f'band_n{n}']:g}", f"{m_ss[f'trim_n{n}']:g}", f"{m_ss[f'tap_n{n}']:g}") for n in range(8, 13)])
    src_tt, src_ss = x_tt["jitter_by_source_ps"], x_ss["jitter_by_source_ps"]
    if set(src_tt) != set(src_ss):
        raise ReadError("the model's jitter sources differ between tt and ss")
    out += ["", "The jitter by source in ps rms (10 kHz-100 MHz at 6 GHz, N = 12, sources adding in power), an estimate "
            "by the model from the ISF, .noise at the cycle's bias points and the measured gains, shaped by the "
            "linear loop:", ""]
    out += table(["source", "tt", "ss"], [(s, f"{src_tt[s]:.3f}", f"{src_ss[s]:.3f}") for s in src_tt]
                 + [("total", f"{m_tt['jitter_ps']:.3f}", f"{m_ss['jitter_ps']:.3f}")])
    out += ["", f"Phase noise by source at the 6 GHz output, N = 12, {corner_short('ss')} (model, from the model bench at "
            "ss; an estimate):", "", "![phase noise by source](plots/phase_noise_ss.png)", ""]
    return out


PUMP_SHOWN = {"static_phase_err_ps", "ref_spur_dbc", "cpu_min"}


def pump_section(R, ctx):
    """Section 7: the pfdcp bench at tt: the pump's figures, the static phase by tap, the spur by
    harmonic; any other figure the bench printed joins the first table under its own name."""
    P, pump = R["pfdcp_tt"], ctx["pump"]
    rows = [
        ("UP at T = 0 / 31", f"{pump['up0']:.2f} / {pump['up31']:.2f} uA"),
        ("DN at T = 0 / 31", f"{pump['dn0']:.2f} / {pump['dn31']:.2f} uA"),
        ("code step (2 Iu), base B", f"{pump['iu']:.3f} uA, {pump['base']:.2f}"),
        ("Kvco at 3.0 GHz (ring runs)", f"{pump['kvco_ghz']:.3f} GHz/V"),
        ("trim law's code", f"T = {pump['trim']}{' (saturated)' if pump['saturated'] else ''}, Icp {pump['icp']:.1f} uA "
                            f"(Icp Kvco / N = {pump['gain']:g} mA MHz/V)"),
        ("static phase error, worst of taps 0..7", f"{P['static_phase_err_ps']:.3f} ps ({row_status(P, 'static_phase')})"),
        ("reference spur at the output, largest harmonic", f"{P['ref_spur_dbc']:.1f} dBc ({row_status(P, 'ref_spur')})"),
    ]
    rows += [(name, fmt(value)) for name, value in sorted(P.figures.items()) if name not in PUMP_SHOWN]
    out = ["## 7. Pump and PFD", "",
           f"The pfdcp bench at {corner_short('tt')} (pfd, cp, lpf and bias on transistors, Kvco from its own ring "
           f"runs at band {pump['band']}), the pump measured at the lock voltage {pump['vlock']:.4f} V:", ""]
    out += table(["figure", "value"], rows)
    out += ["", "The static phase error at each tap, the REF-DIV offset at which the pump's net charge a cycle is zero "
            "(positive: DIV lags REF in lock):", ""]
    out += table(["tap", "VCTRL", "static phase"], [(k, f"{v:.4f} V", f"{z:+.3f} ps") for k, (v, z) in sorted(pump["taps"].items())])
    out += ["", "The reference spur at the output by harmonic, from the locked ripple of VCTRL and the measured Kvco:", ""]
    out += table(["harmonic", "VCTRL amplitude", "spur"], [(f"{h} MHz", f"{a:.3f} uV", f"{s:.1f} dBc") for h, a, s in pump["spurs"]])
    out += [""]
    return out


FLOW_ROWS = [
    ("setup_slack_ns", "worst setup slack, slow and fast corners, 5 % derate", "ns"),
    ("setup_slack_slow_ns", "setup slack, slow corner", "ns"),
    ("setup_slack_fast_ns", "setup slack, fast corner", "ns"),
    ("hold_slack_ns", "worst hold slack, slow and fast corners, 5 % derate", "ns"),
    ("hold_slack_slow_ns", "hold slack, slow corner", "ns"),
    ("hold_slack_fast_ns", "hold slack, fast corner", "ns"),
    ("gray_slack_ns", "worst slack of the Gray bits against their max delay (DIV to REF)", "ns"),
    ("rel_early_slack_ns", "worst slack of the half-cycle path into rel_early", "ns"),
    ("route_violations", "DRC violations left by the router", ""),
    ("cells", "standard cells (without tap and fill cells)", ""),
    ("tap_cells", "tap cells", ""),
    ("fill_cells", "fill and decap cells, placed after routing", ""),
    ("cell_area_um2", "standard-cell area", "um2"),
    ("power_mw", "power, fast corner, inputs at 0.1 toggles a REF cycle", "mW"),
    ("cpu_min", "CPU minutes of the run", ""),
]


def flow_rows(flow):
    """The routed logic's figures as the flow bench prints them: die and core first, then FLOW_ROWS,
    then any other figure it printed; a figure of FLOW_ROWS that it did not print fails."""
    rows = []
    for part in ("die", "core"):
        w, h, a = flow[f"{part}_width_um"], flow[f"{part}_height_um"], flow[f"{part}_area_um2"]
        rows.append((f"{part} size", f"{fmt(w)} x {fmt(h)} um, {fmt(a)} um2",
                     f"{part}_width_um, {part}_height_um, {part}_area_um2"))
    for name, label, unit in FLOW_ROWS:
        rows.append((label, fmt(flow[name]) + (f" {unit}" if unit else ""), name))
    shown = {n for n, _, _ in FLOW_ROWS} | {f"{p}_{k}" for p in ("die", "core") for k in ("width_um", "height_um", "area_um2")}
    rows += [(name.replace("_", " "), fmt(value), name) for name, value in sorted(flow.figures.items()) if name not in shown]
    return rows


def ports_section(ctx):
    analog = ctx["ports_analog"]
    desc = {
        "VDD": ("supply", "0.7 V (0.665-0.735 V over the corners)"),
        "VSS": ("supply", "ground"),
        "REF": ("in", "reference clock, 250 MHz, into the PFD's input buffer"),
        "CLKOUT": ("out", "the output, 4.0-6.0 GHz (2 x the ring), into the clock spine"),
        "DIV": ("out", "the divided clock (to the PFD inside, and to the logic)"),
        "EN": ("in", "starts the bias (and the ring); low: every current off"),
        "PFDEN": ("in", "enables the PFD; low: UP = DN = 0, LOCKWIN = 0"),
        "PRE": ("in", "preset: VPRE drives VCTRL and the R-C1 node, NBV's filter bypassed"),
        "GEAR": ("in", "shorts half of the filter's R"),
        "BOOST": ("in", "pump current x4"),
        "SEL0": ("in", "VPRE tap k = 4 SEL2 + 2 SEL1 + SEL0"), "SEL1": ("in", "VPRE tap"), "SEL2": ("in", "VPRE tap, MSB"),
        "B0": ("in", "BAND[0]: set removes the bank's capacitor (faster)"), "B1": ("in", "BAND[1]"), "B2": ("in", "BAND[2]"),
        "B3": ("in", "BAND[3]"), "B4": ("in", "BAND[4], MSB"),
        "T0": ("in", "pump trim T[0]: Icp = 2 Iu (2 + T)"), "T1": ("in", "T[1]"), "T2": ("in", "T[2]"), "T3": ("in", "T[3]"),
        "T4": ("in", "T[4], MSB"),
        "P0": ("in", "ratio N = 8 + 4 P2 + 2 P1 + P0"), "P1": ("in", "ratio"), "P2": ("in", "ratio, MSB"),
        "RSTB": ("in", "low: divider held and gain counter cleared"),
        "GATE": ("in", "high: the gain counter counts CK"),
        **{f"C{k}": ("out", f"gain count C[{k}]" + (", MSB" if k == 9 else ", LSB" if k == 0 else "")) for k in range(10)},
        "LOCKWIN": ("out", "high while the last UP-DN difference was under about 60 ps (tt)"),
    }
    if set(analog) != set(desc):
        raise ReadError(f"spice/kilnpll.spice's ports {sorted(set(analog) ^ set(desc))} differ from the datasheet's")
    out = ["The analog top, `kilnpll` in spice/kilnpll.spice, in its port order (the spine load on CLKOUT is the "
           "bench's):", ""]
    out += table(["port", "direction", "what"], [(p, *desc[p]) for p in analog])
    logic_desc = {
        "clk": "REF, 250 MHz: every flop but the DIV counter's", "rst_n": "reset, asynchronous, active low",
        "addr": "register address", "wr": "register write strobe", "wdata": "register write data",
        "rdata": "register read data", "div": "DIV, counted on its falling edge", "lockwin": "LOCKWIN from the PFD",
        "gcnt": "C[9:0] from the gain counter, read while GATE is low", "en": "to EN", "pfden": "to PFDEN",
        "pre": "to PRE", "sel": "to SEL[2:0]", "boost": "to BOOST", "gear": "to GEAR", "band": "to B[4:0]",
        "trim": "to T[4:0]", "p": "to P[2:0]", "rstb": "to RSTB", "gate": "to GATE",
        "locked": "STATUS bit 0 at a pin", "cal_fail": "STATUS bit 2 at a pin",
    }
    ports = ctx["ports_logic"]
    if {p[2] for p in ports} != set(logic_desc):
        raise ReadError(f"kilnpll_ctrl's ports {sorted({p[2] for p in ports} ^ set(logic_desc))} differ from the datasheet's")
    out += ["", "The logic, `kilnpll_ctrl` in rtl/kilnpll_ctrl.sv:", ""]
    way = {"input": "in", "output": "out", "inout": "in/out"}
    out += table(["port", "direction", "bits", "what"], [(name, way[d], w, logic_desc[name]) for d, w, name, _ in ports])
    return out


# ---- documents ------------------------------------------------------------------------------------

def read_all():
    R = {folder: Run(folder, bench, corner) for folder, bench, corner in RUNS}
    bands = {c: osc_bands(R[f"osc_{c}"].notes, R[f"osc_{c}"].figures) for c in ("tt", "ss", "ff")}
    measured_tt, model_tt = model_extras(R["model_tt"])
    measured_ss, model_ss = model_extras(R["model_ss"])
    ctx = {
        "bands": bands, "loop": loop_figures(R["loop_tt"]), "pump": pump_figures(R["pfdcp_tt"]),
        "oscmm": oscmm_figures(R["oscmm_tt"]), "logic": logic_figures(R["logic"]),
        "measured_tt": measured_tt, "measured_ss": measured_ss, "model_tt": model_tt, "model_ss": model_ss,
        "devices": {cell: device_counts((ROOT / "build" / "cells" / f"{cell}.spice").read_text())
                    for cell in ("bias", "pfd", "cp", "lpf", "vco_stage", "vco_v2i", "tapbuf", "dbl", "outbuf", "div", "gcnt")},
        "sizes": {cell: device_sizes((ROOT / "build" / "cells" / f"{cell}.spice").read_text())
                  for cell in ("vco_stage", "vco_v2i", "tapbuf")},
        "ports_analog": subckt_ports((ROOT / "spice" / "kilnpll.spice").read_text(), "kilnpll"),
        "ports_logic": sv_ports((ROOT / "rtl" / "kilnpll_ctrl.sv").read_text(), "kilnpll_ctrl"),
        "registers": register_table((ROOT / "rtl" / "README.md").read_text()),
        "trim_mid": trim_mid(),
    }
    if not (BUILD / "sources.txt").is_file():
        raise ReadError("build/datasheet/sources.txt is missing (the runs write it)")
    ctx["sources"] = parse_sources((BUILD / "sources.txt").read_text())
    path = ROOT / "doc" / "margins.md"
    if not path.is_file():
        raise ReadError("doc/margins.md is missing (doc/margins.py writes it from a sign-off run)")
    ctx["w2_run"], ctx["w2"] = margins_table(path.read_text())
    return R, ctx


def margins_section():
    """The margin table as doc/margins.py last wrote it."""
    lines = (ROOT / "doc" / "margins.md").read_text().split("\n")
    start = next((i for i, line in enumerate(lines) if line.startswith("Each row that")), None)
    if start is None:
        raise ReadError("doc/margins.md has no table")
    section = lines[start:]
    while section and not section[-1].strip():
        section.pop()
    return section


def datasheet(R, ctx):
    mm, lg = ctx["oscmm"], ctx["logic"]
    bands = ctx["bands"]
    taps = sorted(bands["tt"][0])
    out = ["# kilnpll datasheet", "",
           "kilnpll is a 4.0-6.0 GHz integer-N core-clock PLL on ASAP7 from a 250 MHz reference: a four-stage ring with a "
           "5-bit capacitor bank runs at N x 250 MHz = 2.0-3.0 GHz (N = 8..12), the divider counts it, and an XOR of its "
           "quadrature phases doubles it to the output. It is pre-layout: the analog blocks are transistor schematics "
           "with ideal, corner-scaled resistors and capacitors and estimated wire loads; the one layout is the logic's "
           "routed block.", "",
           "Generated by `doc/datasheet.py` (`make`) from the runs of section 1, each figure with its run: a block bench "
           "on transistors, the transistor loop, or the phase-domain model fed by the model bench's block runs, and the "
           "corner. Random jitter and phase noise are estimates from simulated sensitivities and device noise: ngspice's "
           "devices are silent in transient. The whole sign-off at every corner is `signoff run` (`make test`); what it "
           "does not meet is in `signoff/pending` and in section 3.", ""]

    # 1
    out += ["## 1. Corners and runs", "",
            "The corners, as the locked limits define them (kr and kc scale every resistor and capacitor, cw is the "
            "wire load on every local net, the spine is CLKOUT's load):", ""]
    out += [f"- {corner_text(c)}" for c in ("tt", "ss", "ff")]
    out += ["", "The runs behind this datasheet, each `signoff sim signoff/kilnpll.toml BENCH` once at the corner's own "
            "temperature and parameters (the logic, reset and flow benches have no corners), with the CPU minutes "
            "that each printed:", ""]
    rows = []
    for folder, bench, corner in RUNS:
        run = R[folder]
        rows.append((bench, run.where(), RUN[bench], fmt(run["cpu_min"], 3)))
    out += table(["bench", "corner", "run", "CPU minutes"], rows)
    commit, changed = ctx["sources"]
    out += ["", f"In all {sum(R[f]['cpu_min'] for f, _, _ in RUNS):.1f} CPU minutes, on the sources of commit {commit}"
            + (f", with these files changed in the tree: {', '.join(changed)}" if changed else "")
            + ". Their logs stay in the run folders (build/datasheet/).", ""]

    # 2
    out += ["## 2. Figures at tt", "",
            "Each row of the specification and of the project, its figure at tt with signoff's status at that point (a "
            "doubled-wire row: by its margin in doc/margins.md), its limit, and the run that made it (where the row is "
            "held at other temperatures or corners, it says so):", ""]
    out += table(["row", "figure", "tt", "limit", "status", "run"], results_rows(R, ctx["w2_run"], ctx["w2"]))

    # 3
    out += ["", "## 3. Rows not met", "",
            "Every row that `signoff/pending` lists as not met, with its limit, its figure in this datasheet's runs "
            "with signoff's status there, and the record that stands in `signoff/pending` (best figures at every "
            "corner, attempts):", ""]
    out += not_met_section(R, ctx["w2_run"], ctx["w2"])
    others = [(key, text) for key, text in pending() if not key.startswith("kilnpll:spec:")]
    out += ["", "The other items of `signoff/pending` (parts not built, crossed corners that fail, review cases still "
            "open):", ""]
    out += table(["item", "record"], others)

    # 4
    out += ["", "## 4. Tuning", "",
            f"The output frequency at the spine (GHz) for every band at taps {', '.join(map(str, taps))} at each corner "
            "(osc bench, transistors: ring, tap buffers, doubler, output buffer into the spine, VCTRL and NBV at the "
            "bias cell's operating point of each tap):", ""]
    head = ["BAND"] + [f"{c} tap {k}" for c in ("tt", "ss", "ff") for k in taps]
    out += table(head, [[b] + [f"{bands[c][b][k][2]:.3f}" for c in ("tt", "ss", "ff") for k in taps] for b in range(32)])
    out += ["", "The VCTRL of each tap at each corner (the bias cell's operating point, osc bench):", ""]
    out += table(["corner"] + [f"tap {k}" for k in taps],
                 [[corner_short(c)] + [f"{bands[c][0][k][0]:.3f} V" for k in taps] for c in ("tt", "ss", "ff")])
    names = [("fout_min_ghz", "lowest output, GHz"), ("fout_max_ghz", "highest output, GHz"),
             ("overlap_min_pct", "least band overlap, % of a step"), ("search_margin_pct", "search margin, %"),
             ("kvco_min_per_v", "least Kvco/f, /V"), ("div_err", "ratios dividing wrongly"),
             ("gain_count_err", "gain counter's largest error, counts"), ("drift_margin_pct", "drift margin, %")]
    out += ["", "The osc bench's figures at each corner's own temperature (the range rows are held at -40 and 125 C in "
            "`signoff run`; the drift margin moves the bands picked at this end to the other, so it has no figure at "
            "25 C):", ""]
    out += table(["figure", "tt", "ss", "ff"],
                 [(label, *[fmt(R[f"osc_{c}"][name]) if name in R[f"osc_{c}"].figures else "not measured"
                            for c in ("tt", "ss", "ff")]) for name, label in names])
    out += ["", "![tuning curves at tt, ss and ff](plots/tuning_corners.png)", ""]

    out += lock_section(R, ctx)
    out += model_section(R, ctx)
    out += pump_section(R, ctx)

    # 8
    o = R["oscmm_tt"]
    out += ["## 8. Mismatch", "",
            f"The oscmm bench at {corner_short('tt')}: ring, tap buffers, doubler and output buffer on transistors with a "
            "threshold offset (DELVTRAND, 15 mV/sqrt(nfin)) on every device, each seed at the band and its own VCTRL for "
            "the ring's frequency (the bias by its operating point, off the mismatch):", ""]
    out += table(["figure", "value"], [
        ("output, ring", f"{mm['out_ghz']:g} GHz, band {mm['band']} ({mm['ring_ghz']:g} GHz, VCTRL {mm['vctrl']:.4f} V nominal)"),
        ("alternate-period error, worst seed", f"{o['alt_period_err_ps']:.3f} ps (seed {mm['seed']}; {row_status(o, 'alt_period')})"),
        ("mean, sigma of the seeds' errors", f"{o['alt_period_mean_ps']:.3f} ps, {o['alt_period_sigma_ps']:.3f} ps"),
        ("seeds", f"{o['samples']:g}"),
    ])
    out += [""]

    # 9
    lgr, rs, fl = R["logic"], R["reset"], R["flow"]
    out += ["## 9. Logic", "",
            "The logic bench (cocotb on Icarus: kilnpll_ctrl closed around the phase-domain model, the band maps of "
            "recorded osc runs at the six corner points) and the reset bench (Icarus, random and unknown starts):", ""]
    cold = lg["cold"]
    out += table(["figure", "value", "run"], [
        ("cases, failures", f"{lgr['cases']:g}, {lgr['failures']:g}" + (f" ({', '.join(lg['failed'])})" if lg["failed"] else ""), "logic bench"),
        ("cases where calibration must fail, and did", f"{lgr['cal_fail_cases']:g}", "logic bench"),
        *[(f"cold start to lock, map {m}", "{}-{} REF cycles".format(*value_range(x[1] for x in v))
           + " ({:.3f}-{:.3f} us, N = 8..12)".format(*value_range(x[2] for x in v)), "logic bench") for m, v in cold.items()],
        ("relock after a one-step ratio change", "{}-{} REF cycles".format(*value_range(b for _, b in lg["relock"])), "logic bench"),
        ("outputs unknown after reset", f"{rs['unknown_outputs']:g} in {rs['seeds']:g} starts", "reset bench"),
    ])
    out += ["", "The routed logic (flow bench: kilnpll_ctrl through the kit's stock OpenROAD flow on asap7, timed with "
            "the flow's extracted parasitics at its slow and fast Liberty corners), as its run prints it. Its power is "
            "an estimate from propagated activity, and is not in the loop bench's power_mw, which is the analog "
            "part's:", ""]
    out += table(["figure", "value", "printed as"], flow_rows(fl))
    out += ["", "![routed logic](plots/logic_layout.png)", ""]

    # 10
    out += ["## 10. Blocks", "",
            "What each block does, which way its controls act, where its current comes from and its range; each figure "
            "with its run (the runs of this datasheet, or the note named).", ""]
    for paragraph in blocks_section(R, ctx):
        out += [paragraph, ""]

    # 11
    out += ["## 11. Ports", ""]
    out += ports_section(ctx)
    out += [""]

    # 12
    out += ["## 12. Registers", "",
            "The logic's registers (8 bits on REF; unused bits read 0; writes to read-only addresses are ignored), as "
            "rtl/README.md holds them with the sequence they drive:", ""]
    out += ctx["registers"]
    out += [""]

    # 13
    out += ["## 13. Margins at plain and doubled wire loads", ""]
    out += [margins.BEGIN] + margins_section() + [margins.END]
    out += [""]

    # 14
    out += ["## 14. Not run, and where results are recorded", "",
            "Not run for this datasheet, or not built:", "",
            "- `make loop-full`: the whole loop on transistors from the presets (about 45 CPU minutes a corner); the "
            "loop bench's two runs stand in its place at every corner (doc/notes/loop-07).",
            "- `make crossings`, the crossed corners (ss at -40 C and ff at 125 C, both at 0.665 V, passives crossed): "
            "run with the plain wire loads only, never with the wires doubled; results and failures in "
            "doc/notes/crossings-01.",
            "- `make -k -j2 oscmm-100`, 100 seeds at 4, 5 and 6 GHz: run at tt only, plain wires; not at ss or ff, nor "
            "with the wires doubled (doc/notes/oscmm-03).",
            "- The duty trim on I and Q that would meet the alternate-period row: bounded by a scratch run "
            "(doc/notes/oscmm-04), not built.",
            "- Extraction of any analog layout: there is none; every analog figure is from the schematics with "
            "estimated wire loads, and the doubled-wire rows (section 13) stand where an extraction would.",
            "- LVS and KLayout DRC of the routed logic (the flow's `make lvs` fails as installed and is not used: "
            "flow/README.md), and IR drop.",
            "- Bandwidth and peaking with a trim made at one temperature and run at another: the model bench "
            "computes each corner at its own calibration only (section 6).",
            "- Only tt (and ss for the model) in this datasheet's runs for the loop, model, pump and mismatch benches; "
            "every corner of every row runs in `signoff run` (its figures for the doubled wires: section 13).", "",
            "Where the make targets' results are recorded: `make loop-full` in doc/notes/ when it is run (none yet); "
            "`make crossings` in doc/notes/crossings-01; `make oscmm-100` in doc/notes/oscmm-03; `make rtl-lint` in "
            "doc/notes/rtl-01; the flow's settings and runs in doc/notes/flow-01 and flow-02; the CI runs' CPU minutes in doc/ci-time.md; each design failure, with its cause and fix, "
            "in doc/notes/.", ""]
    return out


def wrap(lines, width=110):
    """Prose and list lines folded at width; tables, headings, images and the margin block kept."""
    out, keep = [], False
    for line in lines:
        if line == margins.BEGIN:
            keep = True
        if keep or len(line) <= width or line.startswith(("|", "#", "!", "<!--")):
            out.append(line)
        elif line.startswith("- "):
            out += textwrap.wrap(line, width, subsequent_indent="  ", break_on_hyphens=False, break_long_words=False)
        else:
            out += textwrap.wrap(line, width, break_on_hyphens=False, break_long_words=False)
        if line == margins.END:
            keep = False
    return out


def readme(lines):
    path = ROOT / "README.md"
    text = path.read_text()
    if BEGIN not in text or END not in text:
        raise ReadError("README.md lacks the results markers")
    head, rest = text.split(BEGIN, 1)
    tail = rest.split(END, 1)[1]
    path.write_text(head + BEGIN + "\n" + "\n".join(lines) + "\n" + END + tail)


def main():
    if sys.argv[1:] not in ([], ["--logs"]):
        sys.exit("usage: doc/datasheet.py [--logs]")
    if not sys.argv[1:]:
        simulate()
    try:
        R, ctx = read_all()
        plots(R, ctx["bands"], ctx["measured_ss"])
        text = "\n".join(wrap(datasheet(R, ctx)))
        rows = results_rows(R, ctx["w2_run"], ctx["w2"])
    except ReadError as error:
        sys.exit(f"datasheet: {error}")
    (ROOT / "doc" / "datasheet.md").write_text(text)
    readme(wrap([f"Each figure names its run; {corner_text('tt')}. Rows held at other temperatures or corners say "
                 "where; rows not met stand in `signoff/pending` (doc/datasheet.md, section 3).", ""])
           + table(["row", "figure", "tt", "limit", "status", "run"], rows))
    print("wrote doc/datasheet.md, doc/plots/ and README.md's results")


if __name__ == "__main__":
    main()
