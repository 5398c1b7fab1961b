#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# flow/run.py: kilnpll_ctrl through the stock ORFS asap7 flow
# ------------------------------------------------------------------------------------------------
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "kilnpll_ctrl"
CORNERS = ("slow", "fast")
GRAY_BITS = 10                                    # kilnpll_divcnt's count
TO_NS = {"ps": 1e-3, "ns": 1.0}
TO_MW = {"uW": 1e-3, "mW": 1.0, "W": 1e3}


class FlowError(Exception):
    """A flow stage that failed, or a report that is missing or can't be read."""


def cpu_minutes():
    use = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return sum(u.ru_utime + u.ru_stime for u in use) / 60


# ---- reports ------------------------------------------------------------------------------------

def parse_report(text):
    """report.tcl's `kilnpll KEY [CORNER] NUMBER... [UNIT]` lines: {(key, corner): (numbers, unit)}."""
    out = {}
    for line in text.splitlines():
        tok = line.split()
        if len(tok) < 3 or tok[0] != "kilnpll":
            continue
        key, rest = tok[1], tok[2:]
        corner = rest.pop(0) if rest[0] in CORNERS else None
        unit = rest.pop() if rest and re.fullmatch(r"[A-Za-z][A-Za-z0-9]*", rest[-1]) else None
        try:
            nums = [float(t) for t in rest]
        except ValueError:
            raise FlowError(f"report: unreadable line {line.strip()!r}") from None
        if not nums:
            raise FlowError(f"report: no number in {line.strip()!r}")
        if (key, corner) in out:
            raise FlowError(f"report: {key} {corner or ''} given twice")
        out[(key, corner)] = (nums, unit)
    if not out:
        raise FlowError("report: no kilnpll line")
    return out


def _entry(rep, key, corner, count):
    if (key, corner) not in rep:
        raise FlowError(f"report: no {key}" + (f" at {corner}" if corner else ""))
    nums, unit = rep[(key, corner)]
    if len(nums) != count:
        raise FlowError(f"report: {key} has {len(nums)} numbers, not {count}")
    return nums, unit


def time_ns(rep, key, corner=None):
    (v,), unit = _entry(rep, key, corner, 1)
    if unit not in TO_NS:
        raise FlowError(f"report: {key} in {unit!r}, not ps or ns")
    return v * TO_NS[unit]


def power_mw(rep, corner):
    (v,), unit = _entry(rep, "power", corner, 1)
    if unit not in TO_MW:
        raise FlowError(f"report: power in {unit!r}")
    return v * TO_MW[unit]


def count(rep, key, corner=None):
    (v,), unit = _entry(rep, key, corner, 1)
    if unit is not None or v != int(v) or v < 0:
        raise FlowError(f"report: {key} is not a count")
    return int(v)


def size_um(rep, key):
    (w, h), unit = _entry(rep, key, None, 2)
    if unit != "um" or w <= 0 or h <= 0:
        raise FlowError(f"report: {key} is not a size in um")
    return w, h


def worst(per_corner):
    """The least of the corners' values; every corner must have one."""
    missing = [c for c in CORNERS if per_corner.get(c) is None]
    if missing:
        raise FlowError(f"no figure at {', '.join(missing)}")
    return min(per_corner[c] for c in CORNERS)


def route_violations(route_log, drc_report):
    """Violations the detailed router left: its last count in the log, and the entries of its DRC
    report, which must agree."""
    if "Complete detail routing" not in route_log:
        raise FlowError("route log: detailed routing did not complete")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", route_log)
    if not counts:
        raise FlowError("route log: no count of violations")
    n = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.M))
    if listed != n:
        raise FlowError(f"the router counts {n} violations, its DRC report lists {listed}")
    return n


def figures(rep, route_log, drc_report):
    """{name: value} of the bench from the report and the router's log and DRC report."""
    fig = {}
    for key in ("setup_slack", "hold_slack"):
        per = {c: time_ns(rep, key, c) for c in CORNERS}
        fig[f"{key}_ns"] = worst(per)
        for c in CORNERS:
            fig[f"{key}_{c}_ns"] = per[c]
    fig["route_violations"] = route_violations(route_log, drc_report)
    for c in CORNERS:
        n = count(rep, "gray_max_delay_paths", c)
        if n != GRAY_BITS:
            raise FlowError(f"{n} of the {GRAY_BITS} Gray bits are timed against the max delay at {c}")
    fig["gray_slack_ns"] = worst({c: time_ns(rep, "gray_slack", c) for c in CORNERS})
    half = time_ns(rep, "ref_period") / 2
    for c in CORNERS:
        if abs(time_ns(rep, "rel_early_capture", c) - half) > 1e-6:
            raise FlowError(f"the path into rel_early is not captured half a REF period on at {c}")
    fig["rel_early_slack_ns"] = worst({c: time_ns(rep, "rel_early_slack", c) for c in CORNERS})
    if count(rep, "unannotated_loaded_drivers") != 0:
        raise FlowError("nets with loads but no extracted parasitics")
    (dw, dh), (cw, ch) = size_um(rep, "die_size"), size_um(rep, "core_size")
    fig.update(die_width_um=dw, die_height_um=dh, die_area_um2=dw * dh,
               core_width_um=cw, core_height_um=ch, core_area_um2=cw * ch)
    fig["cells"] = count(rep, "cells")
    fig["tap_cells"] = count(rep, "tap_cells")
    fig["fill_cells"] = count(rep, "fill_cells")
    if count(rep, "other_instances") != 0:
        raise FlowError("instances that are neither standard nor tap cells")
    (area,), unit = _entry(rep, "cell_area", None, 1)
    if unit != "um2":
        raise FlowError("report: cell_area is not in um2")
    fig["cell_area_um2"] = area
    fig["power_mw"] = power_mw(rep, "fast")
    return fig


# ---- the flow -----------------------------------------------------------------------------------

def make(folder, work, log, *args, env=None):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    cmd = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
           f"WORK_HOME={work}", *args]
    with open(log, "w") as out:
        rc = subprocess.run(cmd, cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                            env={**os.environ, "TMPDIR": "/tmp", **(env or {})}).returncode
    if rc != 0:
        raise FlowError(f"`make {' '.join(args)}` exited {rc} ({log.name})")


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path.name}")
    return path.read_text(errors="replace")


RENDER = """
import sys
import klayout.lay as lay
gds, lyp, png = sys.argv[1:4]
view = lay.LayoutView()
view.set_config("background-color", "#000000")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(lyp)
shown = [f" M{i} drawing" for i in range(1, 8)] + [f" V{i} drawing" for i in range(1, 7)]
it = view.begin_layers()
while not it.at_end():
    it.current().visible = any(s in it.current().name for s in shown)
    it.next()
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 900)
"""


def layout_png(gds, png):
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise FlowError("PYTHON_EXE (the Python with the klayout module) is not set")
    lyp = Path(os.environ["FLOW_HOME"]) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
    png.unlink(missing_ok=True)
    rc = subprocess.run([python, "-c", RENDER, str(gds), str(lyp), str(png)]).returncode
    if rc != 0 or not png.is_file():
        raise FlowError("KLayout wrote no layout.png")


def run(folder):
    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    make(folder, work, folder / "flow.log", "finish")
    base = Path("asap7") / DESIGN / "base"
    results, logs, reports = (work / d / base for d in ("results", "logs", "reports"))
    paths = folder / "timing_paths.rpt"
    make(folder, work, folder / "report.log", f"RUN_SCRIPT={FLOW / 'report.tcl'}", "run",
         env={"KILNPLL_PATHS": str(paths)})
    fig = figures(parse_report(read(folder / "report.log")), read(logs / "5_2_route.log"),
                  read(reports / "5_route_drc.rpt"))
    layout_png(results / "6_final.gds", folder / "layout.png")
    return fig


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        fig = run(folder)
    except FlowError as exc:
        print(f"flow: {exc}", file=sys.stderr)
        print(f"cpu_min = {cpu_minutes():.3f}")
        return 1
    print("# slack: routed, OpenRCX parasitics, 5 % derate; worst of slow and fast")
    print("# power: fast corner, inputs at 0.1 toggles a REF cycle; cells: without tap and fill cells")
    for name, value in fig.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_min = {cpu_minutes():.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
