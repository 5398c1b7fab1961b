"""The reset bench's own code (tb/reset.py, tb/reset_cocotb.py): the state it deposits into, the
reading of each run, the sum, and a planted unknown output that must count."""

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))

import reset  # noqa: E402
import reset_cocotb  # noqa: E402


def test_unknown_bits_names_x_and_z_bits():
    assert reset_cocotb.unknown_bits("band", "10x1z") == ["band[2]", "band[0]"]
    assert reset_cocotb.unknown_bits("sel", "XXX") == ["sel[2]", "sel[1]", "sel[0]"]
    assert reset_cocotb.unknown_bits("locked", "0") == []


def test_state_names_finds_flops_not_comparisons(tmp_path):
    src = tmp_path / "m.sv"
    src.write_text("""
module m (input logic clk, input logic rst_n, input logic [3:0] a, output logic [3:0] q);
  logic [3:0] r [4];
  logic b, c;
  always_comb c = (a <= 4'd3);
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin q <= '0; b <= 1'b0; end   // reset
    else if (a <= q) r[a[1:0]] <= a;
    else begin
      if (b) q <= q + 4'd1;
      b <= ~b;
    end
  end
endmodule
module n (input logic d, output logic e);
  assign e = d;
endmodule
""")
    assert reset.state_names([src]) == {"m": ["b", "q", "r"], "n": []}


def test_state_names_of_the_rtl_cover_every_flop_module():
    state = reset.state_names(sorted((ROOT / "rtl").glob("*.sv")))
    assert state["kilnpll_divcnt"] == ["bin", "gray"]
    assert state["kilnpll_rstsync"] == ["rst_n_s", "stage"]
    assert {"st", "cnt", "valid_q", "tband_q", "locked"} <= set(state["kilnpll_seq"])
    assert state["kilnpll_gray2bin"] == []


def test_state_names_fails_when_a_block_parses_to_nothing(tmp_path):
    src = tmp_path / "m.sv"
    src.write_text("module m (input logic clk); always_ff @(posedge clk) begin end endmodule\n")
    with pytest.raises(reset.ResetError):
        reset.state_names([src])


def good(seed="3", unknown=0):
    return {"seed": seed, "div": "still", "deposited": 91, "output_bits": 33, "unknown": unknown,
            "unknown_bits": []}


def test_read_result_good_missing_and_garbled(tmp_path):
    p = tmp_path / "r.json"
    p.write_text(json.dumps(good(unknown=2)))
    assert reset.read_result(p, "3")["unknown"] == 2
    with pytest.raises(reset.ResetError):
        reset.read_result(tmp_path / "none.json", "3")
    p.write_text("{\"seed\": \"3\", \"unknown\": ")
    with pytest.raises(reset.ResetError):
        reset.read_result(p, "3")
    p.write_text(json.dumps(good(seed="4")))
    with pytest.raises(reset.ResetError):
        reset.read_result(p, "3")
    bad = good()
    del bad["unknown"]
    p.write_text(json.dumps(bad))
    with pytest.raises(reset.ResetError):
        reset.read_result(p, "3")
    bad = good(unknown=40)
    p.write_text(json.dumps(bad))
    with pytest.raises(reset.ResetError):
        reset.read_result(p, "3")
    bad = good()
    bad["deposited"] = 0
    p.write_text(json.dumps(bad))
    with pytest.raises(reset.ResetError):
        reset.read_result(p, "3")
    bad["seed"] = "x"
    p.write_text(json.dumps(bad))
    assert reset.read_result(p, "x")["unknown"] == 0


def test_total_sums_and_fails_on_a_missing_run():
    readings = {"0": good("0", 1), "1": good("1", 0), "x": good("x", 5)}
    assert reset.total(readings, ["0", "1", "x"]) == 6
    with pytest.raises(reset.ResetError):
        reset.total(readings, ["0", "1", "2", "x"])


def test_starts_are_twenty_seeds_and_the_all_x_start():
    s = reset.starts()
    assert len(s) == 21 and s[-1] == ("x", "toggle")
    assert {d for _, d in s[:-1]} == {"toggle", "still"}


def test_an_output_forced_to_x_counts(tmp_path):
    # one random start and the all-X start, with BAND forced to X: 5 bits each must count
    readings = reset.run_all(tmp_path, force_x="band", only={"3", "x"})
    assert {s: r["unknown"] for s, r in readings.items()} == {"3": 5, "x": 5}
    assert readings["3"]["unknown_bits"] == [f"band[{i}]" for i in range(5)]
    assert readings["3"]["deposited"] > 80 and readings["x"]["deposited"] == 0
