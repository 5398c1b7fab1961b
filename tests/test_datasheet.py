"""doc/datasheet.py: its readers of the runs' logs and the project's files, and its run scheduler."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import datasheet as ds  # noqa: E402

CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / f"datasheet_{name}").read_text()


# ---- logs ----

def test_parse_log_known_answer():
    figures, notes = ds.parse_log(case("pfdcp.log"), "pfdcp")
    assert figures["static_phase_err_ps"] == pytest.approx(3.12873)
    assert figures["ref_spur_dbc"] == pytest.approx(-79.1931)
    assert notes[0].startswith("bias at its operating point")


@pytest.mark.parametrize("text", ["", "# only a comment\n", "x = 1.5 ps\n", "x = nan\n", "x = 1.0\nx = 2.0\n",
                                  "x = 0x10\n"])
def test_parse_log_refuses_a_garbled_or_empty_log(text):
    with pytest.raises(ds.ReadError):
        ds.parse_log(text, "case")


def test_parse_log_keeps_a_figure_printed_twice_alike():
    figures, _ = ds.parse_log("x = 1.0\nx = 1.0\ny = -2e-3\n", "case")
    assert figures == {"x": 1.0, "y": -0.002}


def test_parse_summary_statuses():
    status = ds.parse_summary(case("summary.log"))
    assert status["cold_lock"] == "met" and status["jitter"] == "missed" and status["jitter_stretch"] == "missed"
    assert ds.parse_summary("row drift_margin, not measured: no value\n") == {"drift_margin": "not measured"}


def test_refusal():
    summary = case("summary.log")      # misses jitter, jitter_stretch and jitter_w2
    args = ({"jitter", "jitter_w2"}, set(), {"jitter_stretch"})
    assert ds.refusal("m", "ss", 1, summary, *args) is None
    assert ds.refusal("m", "ss", 0, "", *args) is None
    assert "jitter_w2" in ds.refusal("m", "ss", 1, summary, {"jitter"}, set(), {"jitter_stretch"})
    assert ds.refusal("m", "ss", 1, summary, {"jitter"}, {"jitter_w2"}, {"jitter_stretch"}) is None
    assert ds.refusal("m", "ss", 2, summary, *args) is not None          # a fault, whatever it missed
    assert ds.refusal("m", "ss", -9, "", *args) is not None


def test_osc_bands_known_answer():
    figures, notes = ds.parse_log(case("osc.log"), "osc")
    bands = ds.osc_bands(notes, figures)
    assert sorted(bands) == list(range(32)) and sorted(bands[0]) == [0, 3, 7]
    assert bands[0][0] == (0.210, 1.0168, 2.0338)
    assert bands[31][7] == (0.491, 5.0158, 10.0308)
    assert bands[27][3][2] == pytest.approx(5.7214)


def test_osc_bands_refuses_a_missing_band_or_a_figure_that_disagrees():
    figures, notes = ds.parse_log(case("osc.log"), "osc")
    with pytest.raises(ds.ReadError):
        ds.osc_bands([n for n in notes if not n.startswith("band 17:")], figures)
    swapped = dict(figures, band05_tap3_ghz=figures["band05_tap7_ghz"], band05_tap7_ghz=figures["band05_tap3_ghz"])
    with pytest.raises(ds.ReadError):
        ds.osc_bands(notes, swapped)


# ---- the loop bench ----

class FakeRun:
    def __init__(self, name, folder="case", status=None):
        self.figures, self.notes = ds.parse_log(case(name), folder)
        self.folder = folder
        self.status = status or {}

    def one(self, pattern, what):
        return ds.one(self.notes, pattern, what)

    def __getitem__(self, name):
        if name not in self.figures:
            raise ds.ReadError(f"no {name}")
        return self.figures[name]


def test_loop_figures_known_answer():
    f = ds.loop_figures(FakeRun("loop.log"))
    assert (f["c_lo"], f["tap_lo"], f["c_hi"], f["tap_hi"], f["dc"]) == (366, 3, 509, 7, 143)
    assert (f["lock_tap"], f["lock_tap_off_pct"], f["code"], f["trim"], f["k"]) == (4, 3.40, 13, 11, 157)
    assert (f["band"], f["vlock"], f["kvco_ghz"]) == (27, 0.3540, 6.115)
    assert f["settle_cycles"] == 216 and (f["step_cycles"], f["step_ps"]) == (10, 158)
    assert f["open_off_pct"] == -0.285 and f["nbv"] == 0.29107 and f["vpre"][0] == 0.2098 and f["vpre"][7] == 0.4912


def test_loop_figures_read_the_kept_band_after_a_missed_guess():
    run = FakeRun("loop.log")
    i = next(k for k, n in enumerate(run.notes) if n.startswith("ring run band27: band 27 at tap 3"))
    bias = next(n for n in run.notes if n.startswith("ring runs: the bias's operating point"))
    run.notes[i:i] = [bias, "ring run band28: band 28 at tap 3: 3.1200 GHz, band 29: 3.2900 GHz"]
    f = ds.loop_figures(run)
    assert f["band"] == 27 and f["nbv"] == 0.29107
    run.notes.insert(i, bias.replace("0.29107", "0.29000"))        # two bias lines that differ
    with pytest.raises(ds.ReadError):
        ds.loop_figures(run)


def test_loop_cycles_and_model_response():
    run = FakeRun("loop.log")
    settle, step = ds.cycles(run.notes, "settling"), ds.cycles(run.notes, "transistor")
    assert settle[0] == (0, 248.99, 0.3708) and settle[2][1] == -97.67 and settle[-1][0] == 215
    assert step[0] == (0, 157.87, 0.3540) and len(step) == 11
    model = ds.model_response(run.notes)
    assert model[0] == 157.9 and model[-1] == 46.8 and len(model) == 11


def test_loop_readers_refuse_missing_lines():
    run = FakeRun("loop.log")
    run.notes = [n for n in run.notes if not n.startswith("calibration:")]
    with pytest.raises(ds.ReadError):
        ds.loop_figures(run)
    with pytest.raises(ds.ReadError):
        ds.cycles(["settling run: 216 cycles after release"], "settling")
    with pytest.raises(ds.ReadError):
        ds.model_response(["model: errors 1.0, x ps"])
    with pytest.raises(ds.ReadError):
        ds.one(["a 1", "a 2"], r"^a (\d)", "twice")


def test_pump_figures_known_answer():
    f = ds.pump_figures(FakeRun("pfdcp.log"))
    assert (f["up0"], f["up31"], f["dn0"], f["dn31"]) == (1.60, 24.86, 1.61, 24.89)
    assert (f["iu"], f["trim"], f["icp"], f["saturated"]) == (0.751, 14, 12.1, False)
    assert f["taps"][0] == (0.2099, -3.129) and f["taps"][7] == (0.4900, -2.237)
    assert f["spurs"][0] == (250, 4.765, -79.2) and len(f["spurs"]) == 4
    assert (f["band"], f["vlock"], f["kvco_ghz"]) == (27, 0.3551, 5.758)


def test_pump_figures_refuse_a_missing_tap():
    run = FakeRun("pfdcp.log")
    run.notes = [n for n in run.notes if not n.startswith("tap 5:")]
    with pytest.raises(ds.ReadError):
        ds.pump_figures(run)


def test_logic_figures():
    run = FakeRun("logic.log")
    f = ds.logic_figures(run)
    assert f["failed"] == [] and len(f["lines"]) == 50
    assert (12, 563, 2.254) in f["cold"]["tt -40 C"] and len(f["cold"]) == 6
    assert ds.value_range(b for _, b in f["relock"]) == (88, 194)
    run.notes = run.notes[1:]
    with pytest.raises(ds.ReadError):
        ds.logic_figures(run)


def test_value_range_in_both_orders():
    assert ds.value_range([5, 3, 9]) == (3, 9)
    assert ds.value_range([9, 3, 5]) == (3, 9)
    with pytest.raises(ds.ReadError):
        ds.value_range([])


# ---- project files ----

def test_parse_pending():
    got = ds.parse_pending("# head\n\nkilnpll:spec:jitter   model bench: 9.37 ps\nflow   not built\n")
    assert got == [("kilnpll:spec:jitter", "model bench: 9.37 ps"), ("flow", "not built")]
    with pytest.raises(ds.ReadError):
        ds.parse_pending("kilnpll:spec:jitter\n")


def test_margins_table():
    text = case("margins.md")
    run, rows = ds.margins_table(text)
    assert run == "the CI run on 5f845fd"
    assert rows[("range_low", "tt")] == ("<= 4 GHz", "2.075 GHz *", "+1.925", "2.013 GHz", "+1.987")
    assert rows[("jitter", "ss")][4] == "-2.338"
    with pytest.raises(ds.ReadError):
        ds.margins_table("no table here")


def test_subckt_ports_and_devices():
    text = ("* top\n.subckt top VDD VSS A\n+ B C\nN1 A B VSS VSS nmos_lvt l=20n nfin=2\nR1 A B {1k*kr} m=1\n"
            "C1 A VSS {1p*kc} m=1\nCW1 A VSS {cw} m=1\n.ends\n")
    assert ds.subckt_ports(text, "top") == ["VDD", "VSS", "A", "B", "C"]
    assert ds.device_counts(text) == (1, 1, 1)
    with pytest.raises(ds.ReadError):
        ds.subckt_ports(text, "other")
    with pytest.raises(ds.ReadError):
        ds.device_counts("R1 A B 1k\n")


def test_sv_ports():
    text = ("module m (\n  input  logic       clk,  // REF\n  input  logic [3:0] addr,\n"
            "  output logic [7:0] rdata\n);\nendmodule\n")
    assert ds.sv_ports(text, "m") == [("input", 1, "clk", "REF"), ("input", 4, "addr", ""), ("output", 8, "rdata", "")]
    with pytest.raises(ds.ReadError):
        ds.sv_ports(text.replace("logic [3:0] addr", "wire addr"), "m")
    with pytest.raises(ds.ReadError):
        ds.sv_ports(text, "other")


def test_register_table():
    text = "## Registers (8 bits)\n\n| addr | name |\n|---|---|\n| 0x0 | CTRL |\n\nWhat a write does\n## Sequence\n"
    assert ds.register_table(text) == ["| addr | name |", "|---|---|", "| 0x0 | CTRL |"]
    with pytest.raises(ds.ReadError):
        ds.register_table("## Registers\n\nno table\n")


# ---- the scheduler ----

def test_simulate_never_holds_more_than_four_cores(monkeypatch, tmp_path):
    live, most, started = [], [0], []

    class Proc:
        def __init__(self, argv, **_):
            self.bench, self.polls, self.returncode = argv[3], 3, None
            live.append(self)
            started.append(self.bench)
            most[0] = max(most[0], sum(ds.HOLDS.get(p.bench, 1) for p in live))

        def poll(self):
            self.polls -= 1
            if self.polls <= 0 and self.returncode is None:
                self.returncode = 0
                live.remove(self)
            return self.returncode

    monkeypatch.setattr(ds, "BUILD", tmp_path)
    monkeypatch.setattr(ds, "sources", lambda: "aa37cec\n")
    monkeypatch.setattr(ds.subprocess, "Popen", Proc)
    monkeypatch.setattr(ds.time, "sleep", lambda s: None)
    ds.simulate()
    assert sorted(started) == sorted(b for _, b, _ in ds.RUNS)
    assert most[0] == ds.CORES
    assert started[0] == "flow"                 # the longest first (COST: flow 15, loop 12)


def test_simulate_stops_on_a_run_that_faults(monkeypatch, tmp_path):
    class Proc:
        def __init__(self, argv, **_):
            self.returncode = 2

        def poll(self):
            return self.returncode

    monkeypatch.setattr(ds, "BUILD", tmp_path)
    monkeypatch.setattr(ds, "sources", lambda: "aa37cec\n")
    monkeypatch.setattr(ds.subprocess, "Popen", Proc)
    with pytest.raises(SystemExit):
        ds.simulate()


def test_parse_sources():
    assert ds.parse_sources("aa37cec\n M cells/cp.sch\n?? flow/run.py\n") == ("aa37cec", ["cells/cp.sch", "flow/run.py"])
    assert ds.parse_sources("aa37cec\n") == ("aa37cec", [])
    with pytest.raises(ds.ReadError):
        ds.parse_sources("\n M cells/cp.sch\n")


def test_flow_rows():
    run = FakeRun("flow.log")
    rows = {printed: value for _, value, printed in ds.flow_rows(run)}
    assert rows["die_width_um, die_height_um, die_area_um2"] == "60 x 50 um, 3000 um2"
    assert rows["core_width_um, core_height_um, core_area_um2"] == "55 x 45 um, 2475 um2"
    assert rows["setup_slack_ns"] == "0.5 ns" and rows["hold_slack_fast_ns"] == "0.02 ns"
    assert rows["power_mw"] == "0.5 mW" and rows["cells"] == "3000" and rows["extra_figure"] == "7"
    del run.figures["core_height_um"]
    with pytest.raises(ds.ReadError):
        ds.flow_rows(run)


class Figures(dict):
    folder = "loop_tt"

    @property
    def figures(self):
        return self


def power_run(*drop):
    figs = {"power_mw": 3.0, "power_xbias_mw": 0.1, "power_xpfd_mw": 0.01, "power_xcp_mw": 0.05, "power_xlpf_mw": 0.0,
            "power_xvco_mw": 2.0, "power_xvco_xvco_v2i_mw": 0.8, "power_xdbl_mw": 0.2, "power_xout_mw": 0.4,
            "power_xdiv_mw": 0.14}
    figs |= {f"power_xvco_xvco_stage{k}_mw": 0.25 for k in range(1, 5)}
    figs |= {f"power_xvco_xtapbuf_{n}_mw": 0.025 for n in ("ip", "in", "ck", "qp", "qn", "d2", "d4p", "d4n")}
    for name in drop:
        figs.pop(name)
    return Figures(figs)


def test_power_rows_sum_each_block_and_keep_the_rest():
    rows = {label: (mw, share) for label, mw, share in ds.power_rows(power_run())}
    assert rows["vco_stage (four)"] == ("1.0000", "33.3 %")
    assert rows["tapbuf (eight: five used, three dummies)"][0] == "0.2000"
    assert rows["vco_v2i"][0] == "0.8000" and rows["bias"][0] == "0.1000"
    assert rows["the bench's own loads on the supply"][0] == "0.1000"     # 3.0 less the blocks' 2.9
    assert rows["total (power_mw)"] == ("3.0000", "100 %")


def test_power_rows_refuse_a_missing_meter_or_a_vco_that_does_not_add_up():
    with pytest.raises(ds.ReadError, match="3 power meters for vco_stage"):
        ds.power_rows(power_run("power_xvco_xvco_stage2_mw"))
    run = power_run()
    run["power_xvco_mw"] = 2.5
    with pytest.raises(ds.ReadError, match="its own meter 2.5000"):
        ds.power_rows(run)


def test_device_sizes_read_fins_and_values():
    text = (".subckt top VDD VSS A\nN1 A B VSS VSS nmos_lvt l=40n nfin=128\nN2 A B VDD VDD pmos_lvt l=20n nfin=3 m=2\n"
            "RS A B {1k*kr} m=1\nC1 A X {6.2f*kc} m=1\nRF A B {80Meg*kr} m=1\nCW1 A VSS {cw} m=1\n.ends\n")
    sizes = ds.device_sizes(text)
    assert sizes == {"N1": 128, "N2": 6, "RS": pytest.approx(1e3), "C1": pytest.approx(6.2e-15), "RF": pytest.approx(80e6)}
    with pytest.raises(ds.ReadError, match="no whole nfin"):
        ds.device_sizes(text.replace("nfin=128", "nfin=1.5"))
    with pytest.raises(ds.ReadError, match="no whole nfin or m"):
        ds.device_sizes(text.replace("nfin=3 m=2", "nfin=3 m=2.5"))
    with pytest.raises(ds.ReadError, match="form"):
        ds.device_sizes(text.replace("{1k*kr}", "1k"))
    with pytest.raises(ds.ReadError, match="no device"):
        ds.device_sizes(".subckt top A\n.ends\n")


# ---- sections 5-7: tables, each introduced by one sentence ----

def measured_of(run):
    """The measured dict's scalars that the model bench prints as '# key: json' lines."""
    import json
    out = {}
    for note in run.notes:
        key, _, value = note.partition(": ")
        if key in ("icp_unit_a", "icp_base", "boost_gain", "updn_mismatch", "r_ohm", "c1_f", "c2_f"):
            out[key] = json.loads(value)
    return out


SOURCES = ("ring_white", "ring_flicker", "vco_v2i", "bias", "cp", "ref", "lpf_r", "tapbuf", "dbl", "outbuf")


def model_ctx(runs):
    tt = {"cold_lock_case": "N=10 kr=1.2 kc=1.2 e0=-0.5Tvco", "relock_case": "9->10: N=10 kr=1.2 kc=1.2 e0=-0.5Tvco",
          "bw_min_case": "N=11 kr=1.2 kc=1.2", "bw_max_case": "N=9 kr=0.8 kc=1.2", "peaking_case": "N=11 kr=0.8 kc=0.8",
          "jitter_by_source_ps": dict(zip(SOURCES, (0.787, 0.009, 1.880, 0.062, 0.995, 0.105, 1.869, 0.005, 0.013, 0.011)))}
    ss = {"cold_lock_case": "N=10 kr=1.2 kc=1.2 e0=+0.5Tvco", "relock_case": "9->10: N=10 kr=1.2 kc=1.2 e0=+0.5Tvco",
          "bw_min_case": "N=10 kr=1.2 kc=1.2", "bw_max_case": "N=8 kr=0.8 kc=0.8", "peaking_case": "N=8 kr=1.2 kc=1.2",
          "jitter_by_source_ps": dict(zip(SOURCES, (0.758, 0.002, 1.462, 0.032, 0.824, 0.111, 1.519, 0.009, 0.021, 0.018)))}
    return {"model_tt": tt, "model_ss": ss, "measured_tt": measured_of(runs["model_tt"]),
            "measured_ss": measured_of(runs["model_ss"]), "trim_mid": 16}


def section_runs():
    met = {row: "met" for row in ("cold_lock", "relock", "bw_low", "bw_high", "peaking", "jitter", "static_phase",
                                  "ref_spur", "lock_start", "lock_typical", "lock_count", "power", "model_agreement")}
    runs = {"model_tt": FakeRun("model_tt.log", "model_tt", dict(met)),
            "model_ss": FakeRun("model_ss.log", "model_ss", dict(met, peaking="missed")),
            "pfdcp_tt": FakeRun("pfdcp.log", "pfdcp_tt", met), "loop_tt": FakeRun("loop.log", "loop_tt", met)}
    runs["loop_tt"].figures.update(power_run().figures)
    return runs


def tables_by_sentence(lines, heading):
    """[(the sentence before a table, [table rows as cell lists])] of one section; a paragraph before
    a table that is not one sentence ending in a colon, or a line that is neither prose, table, plot
    nor blank, fails the test."""
    assert lines[0] == heading and lines[1] == ""
    out, prose = [], None
    for line in lines[2:]:
        if line.startswith("|"):
            if prose is not None:
                assert prose.endswith(":") and prose.count(". ") == 0, prose
                out.append((prose, []))
                prose = None
            if not line.startswith("|---"):
                out[-1][1].append([c.strip() for c in line.strip("|").split("|")])
        elif line.startswith("!["):
            prose = None
        elif line:
            assert not ds.FIGURE.match(line), f"a log's figure line: {line}"
            prose = line
    assert out
    return out


def cells(tables, first):
    return {row[0]: row[1:] for _, rows in tables for row in rows if rows and rows[0][0] == first}


def test_case_text_in_words():
    assert ds.case_text("N=10 kr=1.2 kc=1.2 e0=-0.5Tvco") == "N = 10, kr = kc = 1.2, start -0.5 ring period"
    assert ds.case_text("9->10: N=10 kr=0.8 kc=1.2 e0=+0.25Tvco") == "N = 9 to 10, kr = 0.8, kc = 1.2, start +0.25 ring period"
    assert ds.case_text("11->10: N=10 kr=1.2 kc=0.8 e0=+0Tvco") == "N = 11 to 10, kr = 1.2, kc = 0.8, start 0 ring period"
    assert ds.case_text("N=8 kr=0.8 kc=0.8") == "N = 8, kr = kc = 0.8"


@pytest.mark.parametrize("bad", ["", "N=10", "N=10 kr=1.2", "9->11: N=10 kr=1.2 kc=1.2", "N=10 kr=x kc=1.2",
                                 "{'n': 10, 'kr': 1.2}", "N=10 kr=1.2 kc=1.2 e0=0.5"])
def test_case_text_refuses_a_garbled_case(bad):
    with pytest.raises(ds.ReadError):
        ds.case_text(bad)


def test_lock_section_is_tables_with_one_sentence_each():
    runs = section_runs()
    ctx = {"loop": ds.loop_figures(runs["loop_tt"])}
    lines = ds.lock_section(runs, ctx)
    tables = tables_by_sentence(lines, "## 5. Lock")
    assert len(tables) == 2 and "![lock transient with the model](plots/lock_tt.png)" in lines
    lock = {row[0]: row[1:] for row in tables[0][1][1:]}
    assert lock["lock tap"] == ["4 (3.1020 GHz, +3.40 % off)", "ring runs"]
    assert lock["start phase error"] == ["249.0 ps (lock_start: met)", "settling run"]
    assert lock["lock phase error, last 16 cycles"] == ["19.19 ps (lock_typical: met)", "settling run"]
    assert lock["model against the transistor run, largest gap"][1] == "model"
    assert "tt, 0.7 V, 25 C" in tables[0][0]
    power = {row[0]: row[1:] for row in tables[1][1][1:]}
    assert power["total (power_mw)"] == ["3.0000", "100 %"]


def test_model_section_known_answer_and_columns_not_swapped():
    runs = section_runs()
    lines = ds.model_section(runs, model_ctx(runs))
    tables = tables_by_sentence(lines, "## 6. Model")
    assert len(tables) == 5
    fig = cells(tables, "figure")
    assert fig["cold-start lock"] == ["2.464 us", "2.356 us", "cold_lock: met; met",
                                      "N = 10, kr = kc = 1.2, start -0.5 ring period",
                                      "N = 10, kr = kc = 1.2, start +0.5 ring period"]
    assert fig["relock after a one-step ratio change"][3] == "N = 9 to 10, kr = kc = 1.2, start -0.5 ring period"
    assert fig["greatest peaking, trimmed at the corner's temperature"][:3] == ["0.907 dB", "1.13 dB", "peaking: met; missed"]
    assert fig["greatest -3 dB bandwidth, trimmed at the corner's temperature"][3:] == ["N = 9, kr = 0.8, kc = 1.2", "N = 8, kr = kc = 0.8"]
    inputs = cells(tables, "input")
    assert inputs["Kvco at 3.0 GHz (band)"][:2] == ["6.248 GHz/V (27)", "4.310 GHz/V (30)"]
    assert inputs["R, C1, C2 at the corner's kr, kc"][:2] == ["10 k, 25 p, 1 p", "12 k, 30 p, 1.2 p"]
    assert inputs["pump unit (2 Iu), base"][:2] == ["0.749 uA, 2", "0.589 uA, 2"]
    noise = {row[0]: row[1:] for row in tables[2][1][1:]}
    assert noise["ring_flicker"] == ["-125.3 dBc/Hz", "none (0 at 1 MHz)"]
    assert noise["vco_v2i"] == ["-86.3 dBc/Hz", "-88.6 dBc/Hz"]
    jitter = {row[0]: row[1:] for row in tables[4][1][1:]}
    assert jitter["vco_v2i"] == ["1.880", "1.462"] and jitter["total"] == ["2.943", "2.391"]
    assert cells(tables, "N")["12"] == ["27", "11", "3", "30", "21", "4"]
    assert "plots/phase_noise_ss.png" in "\n".join(lines)
    text = "\n".join(lines)
    assert "N=10" not in text and "Tvco" not in text and " = 2.464" not in text


def test_model_section_refuses_a_garbled_case_or_unequal_sources():
    runs = section_runs()
    ctx = model_ctx(runs)
    ctx["model_ss"]["peaking_case"] = "{'N': 8}"
    with pytest.raises(ds.ReadError):
        ds.model_section(runs, ctx)
    ctx = model_ctx(runs)
    del ctx["model_ss"]["jitter_by_source_ps"]["dbl"]
    with pytest.raises(ds.ReadError, match="jitter sources differ"):
        ds.model_section(runs, ctx)


def test_pump_section_known_answer_and_no_figure_lines():
    runs = section_runs()
    ctx = {"pump": ds.pump_figures(runs["pfdcp_tt"])}
    lines = ds.pump_section(runs, ctx)
    tables = tables_by_sentence(lines, "## 7. Pump and PFD")
    assert len(tables) == 3
    fig = cells(tables, "figure")
    assert fig["static phase error, worst of taps 0..7"] == ["3.129 ps (static_phase: met)"]
    assert fig["reference spur at the output, largest harmonic"] == ["-79.2 dBc (ref_spur: met)"]
    assert fig["UP at T = 0 / 31"] == ["1.60 / 24.86 uA"]
    taps = cells(tables, "tap")
    assert taps["0"] == ["0.2099 V", "-3.129 ps"] and taps["7"] == ["0.4900 V", "-2.237 ps"]
    assert cells(tables, "harmonic")["250 MHz"] == ["4.765 uV", "-79.2 dBc"]
    assert "0.3551 V" in tables[0][0] and "band 27" in tables[0][0]


def test_pump_section_shows_a_further_figure_under_its_name():
    runs = section_runs()
    runs["pfdcp_tt"].figures["leak_off_na"] = 12.5
    lines = ds.pump_section(runs, {"pump": ds.pump_figures(runs["pfdcp_tt"])})
    assert cells(tables_by_sentence(lines, "## 7. Pump and PFD"), "figure")["leak_off_na"] == ["12.5"]
