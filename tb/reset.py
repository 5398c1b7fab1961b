# --------------------------------------------------------------------------------------------------
# tb/reset.py: bench reset: every output known after reset
# --------------------------------------------------------------------------------------------------

import json
import os
import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SEEDS = 20
TOP = "kilnpll_ctrl"


class ResetError(Exception):
    """A run that did not give a reading, or a result file that can't be read."""


def starts():
    """(seed, div) of every run: the random seeds, then the all-X start (DIV toggling)."""
    return [(str(s), "toggle" if s % 2 == 0 else "still") for s in range(SEEDS)] + [("x", "toggle")]


def _statements(body):
    """The statements of a block body: split at ';', with begin/end/else and if (...) heads removed."""
    out = []
    for stmt in body.split(";"):
        s = stmt.strip()
        while True:
            s2 = re.sub(r"^(begin\b|end\b|else\b)\s*", "", s)
            if s2.startswith("if") and re.match(r"if\s*\(", s2):
                depth, i = 0, s2.index("(")
                for j in range(i, len(s2)):
                    depth += {"(": 1, ")": -1}.get(s2[j], 0)
                    if depth == 0:
                        s2 = s2[j + 1:].strip()
                        break
            if s2 == s:
                break
            s = s2
        out.append(s)
    return out


def _nba_target(stmt):
    """The variable a statement `name[...]... <= ...` assigns (selects may nest), else None."""
    m = re.match(r"^(\w+)\s*", stmt)
    if not m:
        return None
    i = m.end()
    while i < len(stmt) and stmt[i] == "[":
        depth = 0
        for j in range(i, len(stmt)):
            depth += {"[": 1, "]": -1}.get(stmt[j], 0)
            if depth == 0:
                break
        else:
            return None
        i = j + 1
        while i < len(stmt) and stmt[i].isspace():
            i += 1
    return m.group(1) if stmt.startswith("<=", i) else None


def state_names(sources):
    """{module: the variables its always_ff blocks assign (<=)}: the flops, a memory's words."""
    state = {}
    for src in sources:
        text = re.sub(r"//[^\n]*", "", Path(src).read_text())
        for m in re.finditer(r"\bmodule\s+(\w+)(.*?)\bendmodule\b", text, re.S):
            names = set()
            for blk in re.finditer(r"\balways_ff\b\s*@\s*\([^)]*\)(.*?)(?=\balways_ff\b|\balways_comb\b|"
                                   r"\bassign\b|\bendmodule\b|$)", m.group(2) + " endmodule", re.S):
                for stmt in _statements(blk.group(1)):
                    name = _nba_target(stmt)
                    if name:
                        names.add(name)
            if re.search(r"\balways_ff\b", m.group(2)) and not names:
                raise ResetError(f"module {m.group(1)}: always_ff with no assignment found (the parse failed)")
            state[m.group(1)] = sorted(names)
    if not any(state.values()):
        raise ResetError("no always_ff state found in rtl/*.sv")
    return state


def read_result(path, seed):
    """One run's reading: the count of unknown output bits. ResetError if missing or garbled."""
    path = Path(path)
    if not path.is_file():
        raise ResetError(f"run {seed}: no result ({path.name})")
    try:
        r = json.loads(path.read_text())
    except (OSError, ValueError) as exc:
        raise ResetError(f"run {seed}: result {path.name} is not JSON: {exc}") from None
    if not isinstance(r, dict) or r.get("seed") != seed:
        raise ResetError(f"run {seed}: result {path.name} is for another run or garbled")
    for key in ("unknown", "output_bits", "deposited"):
        v = r.get(key)
        if isinstance(v, bool) or not isinstance(v, int) or v < 0:
            raise ResetError(f"run {seed}: result {path.name} has no count {key!r}")
    if r["output_bits"] == 0 or r["unknown"] > r["output_bits"]:
        raise ResetError(f"run {seed}: result {path.name} counts {r['unknown']} of {r['output_bits']} bits")
    if seed != "x" and r["deposited"] == 0:
        raise ResetError(f"run {seed}: nothing was deposited (the hierarchy was not reached)")
    return r


def total(readings, expected):
    """unknown_outputs over the runs; ResetError unless every expected run gave a reading."""
    missing = [s for s in expected if s not in readings]
    if missing:
        raise ResetError(f"no reading from runs {missing}")
    return sum(readings[s]["unknown"] for s in expected)


def cpu_minutes():
    use = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return sum(u.ru_utime + u.ru_stime for u in use) / 60


def run_all(folder, force_x="", only=None):
    """Build once, run every start (or those in only); returns {seed: reading}. ResetError on a tool
    failure. force_x names an output to force to X (a planted fault, for tests)."""
    try:
        from cocotb_tools.runner import get_results, get_runner
    except ImportError as exc:
        raise ResetError(f"cocotb is not installed: {exc}") from None
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise ResetError("no rtl/*.sv")
    # cocotb's runner hands the simulator this process's sys.path: the test module is in tb/
    here = str(Path(__file__).resolve().parent)
    if here not in sys.path:
        sys.path.insert(0, here)
    state = folder / "state.json"
    state.write_text(json.dumps(state_names(sources), indent=1))
    runner = get_runner("icarus")
    build = folder / "sim_build"
    try:
        runner.build(sources=sources, hdl_toplevel=TOP, build_dir=build, always=True,
                     timescale=("1ns", "1ps"), log_file=folder / "build.log")
    except Exception as exc:   # the runner raises its own types for a failed compile
        raise ResetError(f"Icarus could not build {TOP}: {exc}") from None
    readings = {}
    for seed, div in starts():
        if only is not None and seed not in only:
            continue
        result = folder / f"result_{seed}.json"
        result.unlink(missing_ok=True)
        env = {"RESET_SEED": seed, "RESET_DIV": div, "RESET_RESULT": str(result), "RESET_STATE": str(state),
               "RESET_FORCE_X": force_x}
        try:
            runner.test(test_module="reset_cocotb", hdl_toplevel=TOP, build_dir=build,
                        test_dir=folder, extra_env=env, seed=0 if seed == "x" else int(seed) + 1,
                        results_xml=str(folder / f"results_{seed}.xml"), log_file=folder / f"run_{seed}.log",
                        timescale=("1ns", "1ps"))
            tests, failed = get_results(folder / f"results_{seed}.xml")
        except Exception as exc:
            raise ResetError(f"run {seed}: Icarus/cocotb failed: {exc}") from None
        if tests != 1 or failed:
            raise ResetError(f"run {seed}: the cocotb test failed (run_{seed}.log)")
        readings[seed] = read_result(result, seed)
    return readings


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reset"))
    try:
        readings = run_all(folder)
        expected = [s for s, _ in starts()]
        unknown = total(readings, expected)
    except ResetError as exc:
        print(f"reset: {exc}", file=sys.stderr)
        print(f"cpu_min = {cpu_minutes():.4g}")
        return 1
    for s in expected:
        r = readings[s]
        bits = ", ".join(r["unknown_bits"][:8]) or "none"
        print(f"# run {s} (div {r['div']}, {r['deposited']} objects deposited): {r['unknown']} of "
              f"{r['output_bits']} output bits unknown ({bits})")
    print(f"unknown_outputs = {unknown}")
    print(f"seeds = {len(readings)}")
    print(f"cpu_min = {cpu_minutes():.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
