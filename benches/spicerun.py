# --------------------------------------------------------------------------------------------------
# benches/spicerun.py: operating-point and .noise runs of the model bench
# --------------------------------------------------------------------------------------------------
# A log is checked for ngrun's fatal lines, then for every value or file the deck must leave.

import re
import subprocess
from pathlib import Path

import numpy as np

import ngrun

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# The .noise output is a current sensed through a 0 V source and copied (F, gain 1) into this
# resistor to ground: its own noise current, 4kT/R = 1.6e-29 A^2/Hz, is far under any device's.
SENSE_OHM = 1e9


# ngspice looks for an operating point by Newton from zero, then by gmin stepping (dynamic, then true),
# then by source stepping. The pump and bias decks with the supply up fail both gmin steppings and
# spend 1,700-3,300 iterations there (1.5-5 CPU seconds an operating point); source stepping alone
# finds the same point in about 200 (currents within 5e-6 of each other, tt). A deck is run first with
# gmin stepping off and, if that run fails, once more as written (doc/notes/model-bench-08-cpu.md).
FAST_OP = "option gminsteps=0"


# Where a deck's operating point fails with the supply up (ss, -40 C: pfdcp's pump decks, the bias with PRE
# low), a guess from a ramped start: ngspice's transient operating point (optran) with every source ramped
# from 0 V over RAMP (STEP its largest step, LENGTH in all), its node voltages written (wrnodev) for a
# .nodeset, from which Newton converges to the operating point itself (doc/notes/pfdcp-07). The second
# set of steps serves where the first stalls.
RAMP_STARTS = [(50e-12, 100e-9, 20e-9), (10e-12, 40e-9, 10e-9)]
OP_FAILED = re.compile(r"(?i)op failed|operating point could not be simulated|dc solution failed")


def fast_op(deck_text, fast=True):
    """The deck with FAST_OP as the first line of its .control section (fast), or as it is."""
    if not fast:
        return deck_text
    if deck_text.count("\n.control\n") != 1:
        raise ngrun.RunError("a deck for fast_op needs one .control section")
    return deck_text.replace("\n.control\n", f"\n.control\n{FAST_OP}\n", 1)


def with_fast_op(attempt, name):
    """attempt(True), the deck's operating points by source stepping; if it raises ngrun.RunError,
    attempt(False), ngspice's default order."""
    try:
        return attempt(True)
    except ngrun.RunError as error:
        print(f"# {name}: failed with the operating point by source stepping alone ({error}); "
              "run again with ngspice's default (gmin stepping first)", flush=True)
        return attempt(False)


def run_analysis(deck_text, folder, name, values=(), files=(), fast=True):
    """Run a deck of operating points or .noise (FAST_OP first, then as written if that fails; as
    written only, with fast=False); return ({value name: [floats in print order]}, log).

    `values` are names the deck prints as 'name = number' (each at least once); `files` are files
    it must write. A fatal line in the log, a missing value or file raises ngrun.RunError."""
    if not fast:
        return _run_analysis(deck_text, folder, name, values, files)
    try:
        return with_fast_op(lambda quick: _run_analysis(fast_op(deck_text, quick), folder, name, values, files), name)
    except ngrun.RunError as error:
        if not OP_FAILED.search(str(error)):
            raise
        # Hazard: at the ss -40 C crossing the bias and pump decks' operating points fail by every
        # stepping (the model bench's noise_fm and pfd_pulse); the deck runs again, once, from the
        # .nodeset of a ramped start, and a failure there fails
        print(f"# {name}: no operating point ({str(error).splitlines()[0][:160]}); again from the .nodeset of a "
              "ramped start", flush=True)
        return _run_analysis(with_nodeset(deck_text, folder, name), folder, name, values, files)


def with_nodeset(deck_text, folder, name):
    """The deck with the .nodeset of ramp_guess on its circuit (every line before .control) before its
    .control section; RunError if the deck has no one .control section or the ramped start fails."""
    if deck_text.count("\n.control\n") != 1:
        raise ngrun.RunError(f"{name}: a deck for a ramped start needs one .control section")
    circuit, control = deck_text.split("\n.control\n")
    nodeset = ramp_guess(circuit.split("\n"), folder, f"{name}_ramp")
    return "\n".join([circuit, *nodeset, ".control", control])


def _run_analysis(deck_text, folder, name, values=(), files=()):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(deck_text)
    for file in files:
        (folder / file).unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, errors="replace", check=False)
    log.write_text(done.stdout)
    if bad := ngrun.FATAL.search(done.stdout):
        line = done.stdout[done.stdout.rfind("\n", 0, bad.start()) + 1:done.stdout.find("\n", bad.end())].strip()
        raise ngrun.RunError(f"{name} (log {log}): {line}")
    if done.returncode != 0:
        raise ngrun.RunError(f"{name}: ngspice exit code {done.returncode} (log {log})")
    found = parse_values(done.stdout, values)
    for file in files:
        if not (folder / file).is_file():
            raise ngrun.RunError(f"{name}: {file} was not written (log {log})")
    return found, done.stdout


def parse_values(text, names):
    """{name: [every number printed as 'name = number', in order]}; a name never printed, or printed
    with something that is not a number, raises ngrun.RunError."""
    found = {}
    for name in names:
        lines = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
        if not lines:
            raise ngrun.RunError(f"'{name}' was never printed")
        values = []
        for word in lines:
            if not re.fullmatch(NUMBER, word):
                raise ngrun.RunError(f"'{name}' was printed as {word!r}, not a number")
            values.append(float(word))
        found[name] = values
    return found


def read_spectrum(path):
    """A wrdata file of onoise_spectrum (V/sqrt(Hz)) written with wr_singlescale and wr_vecnames:
    (frequencies, output noise in V^2/Hz)."""
    table = ngrun.read_table(path, ["onoise_spectrum"])
    freqs, volts = table["frequency" if "frequency" in table else "time"], table["onoise_spectrum"]
    if np.any(freqs <= 0) or np.any(np.diff(freqs) <= 0) or np.any(volts < 0):
        raise ngrun.RunError(f"{path}: frequencies not rising or a negative noise")
    return freqs, volts ** 2


def logic(node, vdd, high, edge_at=None, edge=30e-12):
    """A logic pin through a real source: DC at its level, or (edge_at) low until then and its level
    after; 500 ohm and 1 fF as ngrun.driver."""
    level = vdd if high else 0.0
    if edge_at is None or not high:
        wave = f"DC {level}"
    else:
        wave = f"PWL(0 0 {edge_at:.4e} 0 {edge_at + edge:.4e} {level})"
    return ngrun.driver(node, wave)


def nodeset_lines(text):
    """.nodeset lines from a file that ngspice's wrnodev wrote ('.ic v(node) = volts' a line, comments
    starting with '*'); a line of any other form, a value that is not a finite number, or no node at all
    raises ngrun.RunError."""
    lines = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        m = re.fullmatch(r"\.ic\s+v\(([^()\s]+)\)\s*=\s*(\S+)", line)
        try:
            value = float(m.group(2)) if m else None
        except ValueError:
            value = None
        if value is None or not np.isfinite(value):
            raise ngrun.RunError(f"wrnodev: an unreadable line {line!r}")
        lines.append(f".nodeset v({m.group(1)})={value:.9g}")
    if not lines:
        raise ngrun.RunError("wrnodev: no node voltage written")
    return lines


def ramp_guess(circuit, folder, name):
    """A .nodeset for `circuit` (deck lines without analysis): its operating point found by ngspice's
    transient operating point with every source ramped from 0 V (RAMP_STARTS, the next where one fails),
    node voltages written by wrnodev. Fails where none gives an operating point."""
    failed = []
    for step, length, ramp in RAMP_STARTS:
        text = "\n".join([f"* {name}: the operating point from a ramped start", *circuit, ".control",
                          f"optran 0 0 0 {step:.3g} {length:.3g} {ramp:.3g}", "op", f"wrnodev {name}.ic",
                          ".endc", ".end"]) + "\n"
        (Path(folder) / f"{name}.ic").unlink(missing_ok=True)
        try:
            run_analysis(text, folder, name, files=[f"{name}.ic"], fast=False)
        except ngrun.RunError as error:
            failed.append(f"{step * 1e12:g} ps steps: {str(error).splitlines()[0][:160]}")
            continue
        return nodeset_lines((Path(folder) / f"{name}.ic").read_text())
    raise ngrun.RunError(f"{name}: no operating point from a ramped start either ({'; '.join(failed)})")
