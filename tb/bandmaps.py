# --------------------------------------------------------------------------------------------------
# tb/bandmaps.py: band maps and loop values for the logic bench
# --------------------------------------------------------------------------------------------------
"""Band maps and loop values for the logic bench, from the analog benches' own outputs.

    python3 tb/bandmaps.py osc LOG CORNER TEMP RUN OUT.json
        an osc bench's command.log: its `# bands: ... VPRE at taps 0..7 ... V` line and its 32
        `# band NN: tap 0 V f GHz (out ...), tap 3 ..., tap 7 ...` lines; writes the band map
    python3 tb/bandmaps.py loop MEASURED.json RUN OUT.json
        the model bench's measured dict; writes the part that the plant's loop uses

RUN names the run the input came from (bench, corner, temperature, commit).
"""

import json
import math
import re
import sys

BAND_LINE = re.compile(
    r"^# band\s+(\d+): tap 0 ([0-9.]+) V ([0-9.]+) GHz \(out [0-9.]+\), "
    r"tap 3 ([0-9.]+) V ([0-9.]+) GHz \(out [0-9.]+\), tap 7 ([0-9.]+) V ([0-9.]+) GHz \(out [0-9.]+\)\s*$")
TAPS_LINE = re.compile(r"^# bands: .*VPRE at taps 0\.\.7 ((?:[0-9.]+ ){8})V")
MEASURED_TAPS = (0, 3, 7)
TAP_READ_TOL = 1.5e-3     # V: the band lines print the tap voltage to 1 mV; the taps line to 10 uV
LOOP_KEYS = ("corner", "temp", "vdd", "kr", "kc", "fref", "icp_unit_a", "icp_base", "boost_gain",
             "updn_mismatch", "r_ohm", "c1_f", "c2_f")
CORNER_VDD = {"tt": 0.7, "ss": 0.665, "ff": 0.735}   # the corners' supply (signoff/kilnpll.limits.toml)


def parse_osc_log(text):
    """(tap_volts[8], {band: [f_tap0, f_tap3, f_tap7] in Hz}) from an osc bench log; ValueError if the
    taps line or any of the 32 band lines is missing, repeated or garbled."""
    taps = None
    bands = {}
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("# bands:"):
            m = TAPS_LINE.match(line)
            if not m:
                raise ValueError(f"line {number}: the taps line is garbled: {line[:120]!r}")
            if taps is not None:
                raise ValueError(f"line {number}: a second taps line")
            taps = [float(x) for x in m.group(1).split()]
        elif line.startswith("# band "):
            m = BAND_LINE.match(line)
            if not m:
                raise ValueError(f"line {number}: a band line is garbled: {line[:120]!r}")
            band = int(m.group(1))
            if not 0 <= band <= 31:
                raise ValueError(f"line {number}: band {band} is not 0..31")
            if band in bands:
                raise ValueError(f"line {number}: band {band} twice")
            volts = [float(m.group(i)) for i in (2, 4, 6)]
            freqs = [float(m.group(i)) * 1e9 for i in (3, 5, 7)]
            bands[band] = (volts, freqs)
    if taps is None:
        raise ValueError("no `# bands: ... VPRE at taps 0..7 ... V` line")
    if any(b <= a for a, b in zip(taps, taps[1:])) or taps[0] <= 0:
        raise ValueError(f"the tap voltages do not rise: {taps}")
    missing = sorted(set(range(32)) - set(bands))
    if missing:
        raise ValueError(f"band lines missing for bands {missing}")
    out = {}
    for band, (volts, freqs) in sorted(bands.items()):
        for tap, v in zip(MEASURED_TAPS, volts):
            if abs(v - taps[tap]) > TAP_READ_TOL:
                raise ValueError(f"band {band}: tap {tap} at {v} V, the taps line says {taps[tap]} V")
        if not all(f > 0 and math.isfinite(f) for f in freqs) or not freqs[0] < freqs[1] < freqs[2]:
            raise ValueError(f"band {band}: frequencies {freqs} do not rise with the tap")
        out[band] = freqs
    for band in range(31):
        for i, tap in enumerate(MEASURED_TAPS):
            if not out[band + 1][i] > out[band][i]:
                raise ValueError(f"tap {tap}: band {band + 1} is not faster than band {band}")
    return taps, out


def osc_map(log_text, corner, temp, run):
    if corner not in CORNER_VDD:
        raise ValueError(f"corner {corner!r} is not one of {sorted(CORNER_VDD)}")
    taps, bands = parse_osc_log(log_text)
    return {
        "generated": f"by tb/bandmaps.py (osc) from the osc bench's command.log of {run}; do not edit",
        "script": "tb/bandmaps.py",
        "run": run,
        "corner": corner,
        "temp": float(temp),
        "vdd": CORNER_VDD[corner],
        "tap_volts": taps,
        "measured_taps": list(MEASURED_TAPS),
        "interpolation": "taps 1, 2, 4, 5, 6: ln f linear in the tap voltage between the measured taps (tb/plant.py)",
        "bands_hz": {str(b): f for b, f in bands.items()},
    }


def loop_values(measured, run):
    if not isinstance(measured, dict):
        raise ValueError("the measured file does not hold a dict")
    out = {"generated": f"by tb/bandmaps.py (loop) from the model bench's measured dict of {run}; do not edit",
           "script": "tb/bandmaps.py", "run": run}
    for key in LOOP_KEYS:
        if key not in measured:
            raise ValueError(f"measured[{key!r}] is missing")
        out[key] = measured[key]
    ps = measured.get("preset_settle_s")
    if not isinstance(ps, dict) or not all(isinstance(ps.get(k), (int, float)) for k in ("from0", "tap_to_tap")):
        raise ValueError("measured['preset_settle_s'] must hold from0 and tap_to_tap")
    out["preset_settle_s"] = {"from0": ps["from0"], "tap_to_tap": ps["tap_to_tap"]}
    for key in LOOP_KEYS[1:]:
        x = out[key]
        if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
            raise ValueError(f"measured[{key!r}] must be a finite number, got {x!r}")
    return out


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) == 6 and argv[0] == "osc":
            _, log, corner, temp, run, out = argv
            with open(log) as fh:
                data = osc_map(fh.read(), corner, float(temp), run)
        elif len(argv) == 4 and argv[0] == "loop":
            _, path, run, out = argv
            with open(path) as fh:
                data = loop_values(json.load(fh), run)
        else:
            print(__doc__, file=sys.stderr)
            return 2
    except (OSError, ValueError) as exc:
        print(f"bandmaps: {exc}", file=sys.stderr)
        return 2
    with open(out, "w") as fh:
        json.dump(data, fh, indent=1)
        fh.write("\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
