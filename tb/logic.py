# --------------------------------------------------------------------------------------------------
# tb/logic.py: bench logic: kilnpll_ctrl in Icarus around the plant
# --------------------------------------------------------------------------------------------------
# python3 tb/logic.py                            every case (tb/logic_cases.py)
# LOGIC_CASES=cold_tt,lol python3 tb/logic.py    the cases whose names start so

import glob
import json
import os
import resource
import shutil
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build", "logic")
TOP = "kilnpll_ctrl"


def cpu_minutes():
    own, kids = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime) / 60


def planned_cases():
    """The case names the run must give a verdict for (tb/logic_cases.py's list, with LOGIC_CASES)."""
    sys.path.insert(0, ROOT)
    from tb import logic_cases
    return [name for name, _, _ in logic_cases.case_list()]


def summarise(planned, results):
    """(lines, figures, complete) from the planned case names and the results file's records."""
    by_name = {}
    for r in results:
        if not isinstance(r, dict) or r.get("verdict") not in ("PASS", "FAIL") or "case" not in r:
            raise ValueError(f"a garbled result record: {r!r}")
        by_name[r["case"]] = r
    lines, failing = [], []
    for name in planned:
        r = by_name.get(name)
        if r is None:
            lines.append(f"# NO VERDICT {name}")
            failing.append(name)
            continue
        lines.append(f"# {r['verdict']} {name}: {r.get('reason', '')} [{r.get('cycles', '?')} cycles, "
                     f"{r.get('cpu_s', '?')} s]")
        if r["verdict"] != "PASS":
            failing.append(name)
    complete = all(name in by_name for name in planned)
    figures = {
        "failures": len(failing),
        "cal_fail_cases": sum(1 for name in planned if name in by_name and by_name[name].get("cal_fail_case")),
        "cases": len(planned),
    }
    lines.append(f"# releases whose first phase error was checked against the model's start: "
                 f"{sum(r.get('releases', 0) for r in by_name.values())}")
    if failing:
        lines.append("# failing cases: " + ", ".join(failing))
    return lines, figures, complete


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"logic: {tool} is not installed", file=sys.stderr)
            return 1
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as exc:
        print(f"logic: cocotb cannot be imported ({exc})", file=sys.stderr)
        return 1
    sources = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    if not sources:
        print("logic: no rtl/*.sv to build", file=sys.stderr)
        return 1
    planned = planned_cases()
    os.makedirs(BUILD, exist_ok=True)
    results_path = os.path.join(BUILD, "logic_results.json")
    if os.path.exists(results_path):
        os.remove(results_path)
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources, hdl_toplevel=TOP, build_dir=BUILD, always=True,
                     timescale=("1ps", "1ps"), log_file=os.path.join(BUILD, "build.log"))
        runner.test(test_module="logic_cases", hdl_toplevel=TOP, build_dir=BUILD, test_dir=BUILD,
                    extra_env={"LOGIC_RESULTS": results_path,
                               "PYTHONPATH": os.pathsep.join([os.path.join(ROOT, "tb"), ROOT]),
                               "COCOTB_RANDOM_SEED": "1"},
                    results_xml=os.path.join(BUILD, "results.xml"), log_file=os.path.join(BUILD, "sim.log"))
    except Exception as exc:       # a build or simulator failure: no figures
        print(f"logic: Icarus/cocotb did not run: {exc} (logs in build/logic)", file=sys.stderr)
        return 1
    try:
        with open(results_path) as fh:
            results = json.load(fh)
        lines, figures, complete = summarise(planned, results)
    except (OSError, ValueError) as exc:
        print(f"logic: no case results ({exc}); see build/logic/sim.log", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    for k, v in figures.items():
        print(f"{k} = {v}")
    print(f"cpu_min = {cpu_minutes():.3f}", flush=True)
    if not complete:
        print("logic: a case has no verdict (the simulation stopped); see build/logic/sim.log", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
