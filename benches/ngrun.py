# --------------------------------------------------------------------------------------------------
# benches/ngrun.py: building, running and reading ngspice decks
# --------------------------------------------------------------------------------------------------
# Decks include $SIGNOFF_HEADER, $SIGNOFF_NETLIST and the levels above, and run in $SIGNOFF_DIR.

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# Lines that make a run worthless. ngspice can abort (time step too small) and still exit 0.
FATAL = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                   r"doanalyses:|interrupted due to error|no such vector|unable to open|"
                   r"undefined parameter|too (few|many) parameters for subcircuit|unknown subckt|"
                   r"could not find a valid modelname")


class RunError(Exception):
    """A simulation that did not run to its end, or left no result to read."""


class Corner:
    """The corner a bench runs at, from the environment that signoff sets."""

    def __init__(self, env=None):
        env = os.environ if env is None else env
        need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER"]
        if missing := [name for name in need if not env.get(name)]:
            raise RunError(f"not started by signoff: {', '.join(missing)} unset")
        self.header = Path(env["SIGNOFF_HEADER"])
        self.netlist = Path(env["SIGNOFF_NETLIST"])
        self.folder = Path(env["SIGNOFF_DIR"])
        self.name = env["SIGNOFF_CORNER"]
        self.vdd = float(env["SIGNOFF_VDD"])
        self.temp = float(env["SIGNOFF_TEMP"])
        self.params = {key[8:].lower(): float(value) for key, value in env.items()
                       if key in ("SIGNOFF_KR", "SIGNOFF_KC", "SIGNOFF_CW", "SIGNOFF_CSPINE")}
        for name in ("kr", "kc", "cw", "cspine"):
            if name not in self.params:
                raise RunError(f"the corner gives no {name}")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise RunError(f"{path} is missing")

    def includes(self, *levels):
        """The deck lines that load the corner, the leaf cells and the named levels above them."""
        lines = [f'.include "{self.header}"', f'.include "{self.netlist}"']
        lines += [f'.include "{ROOT / "spice" / level}"' for level in levels]
        return "\n".join(lines)


def run(deck_text, folder, name):
    """Write the deck, run ngspice in batch, and return the log; raise RunError on any sign of failure."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, errors="replace", check=False)
    log.write_text(done.stdout)
    check_log(done.stdout, f"{name} (log {log})")
    if done.returncode != 0:
        raise RunError(f"{name}: ngspice exit code {done.returncode} (log {log})")
    return done.stdout


def run_stepped(make_deck, steps, folder, name):
    """Run make_deck(step) at each largest time step of `steps` in turn until one runs to its end.

    ASAP7's OSDI devices can stall ngspice ("timestep too small") at one step limit and run cleanly at
    a finer one; any other failure is not retried. Returns the log and the step that served."""
    for k, step in enumerate(steps):
        try:
            return run(make_deck(step), folder, name), step
        except RunError as error:
            if "timestep too small" not in str(error).lower() or k == len(steps) - 1:
                raise
            print(f"# {name}: stalled at a {step * 1e12:g} ps step limit (timestep too small); run again at "
                  f"{steps[k + 1] * 1e12:g} ps", flush=True)
    raise RunError(f"{name}: no time step given")


def check_log(text, what):
    if bad := FATAL.search(text):
        line = text[text.rfind("\n", 0, bad.start()) + 1:text.find("\n", bad.end())].strip()
        raise RunError(f"{what}: {line}")
    # Every bench deck runs one transient, from an operating point or, in the loop, from its initial
    # conditions (uic); ngspice prints the one line or the other, and the data rows at the end.
    if not re.search(r"(?m)^(Initial Transient Solution|Operating point simulation skipped by 'uic',)\s*$", text) or not re.search(r"(?m)^No\. of Data Rows\s*:\s*[1-9]", text):
        raise RunError(f"{what}: no transient analysis ran to its end")


def read_table(path, names):
    """Read a `wrdata` file written with wr_singlescale and wr_vecnames: {name: array}, time first."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path} was not written")
    lines = path.read_text(errors="replace").strip().split("\n")
    if len(lines) < 3:
        raise RunError(f"{path} holds no data")
    head = lines[0].split()
    if len(head) != len(names) + 1:
        raise RunError(f"{path} has columns {head}, wanted time and {names}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise RunError(f"{path}: a line is not numbers ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names) + 1:
        raise RunError(f"{path}: ragged rows")
    return {"time": data[:, 0], **{name: data[:, k + 1] for k, name in enumerate(names)}}


def tran_tail(stop, step, name, nodes):
    """The end of a transient deck: .tran to `stop` at most `step` a step, then save, run and write the
    voltages of `nodes` to NAME.txt (read by read_table with the same names)."""
    saved = " ".join(f"v({node})" for node in nodes)
    return [f".tran 1p {stop:.6e} 0 {step:.3g}", ".control", "set numdgt=12", f"save {saved}", "run", "rusage all",
            "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt {saved}", ".endc", ".end"]


def driver(node, wave):
    """A bench source for a logic pin: the waveform through 500 ohm, with 1 fF of driver output at the
    pin (a real source; a pin with no capacitance of its own also stalls ngspice's time step)."""
    return [f"v{node} {node}_s 0 {wave}", f"r{node} {node}_s {node} 500", f"c{node}_drv {node} 0 1f"]


def print_figure(name, value):
    """Print one figure the way signoff reads it: 'name = number'."""
    if value is None or not np.isfinite(value):
        raise RunError(f"{name} has no value")
    print(f"{name} = {value:.6g}", flush=True)
