"""benches/noise.py: the pump deck's sense resistance with its 10 Gohm shunt."""

import pytest

import noise


def test_sense_ohm_with_the_pump_decks_shunt():
    assert noise.sense_ohm() == 1e9
    assert noise.sense_ohm(1e10) == pytest.approx(1e9 / 1.1, rel=1e-12)       # 1 G || 10 G: 0.909 G, not 1 G or 11 G
    assert noise.sense_ohm(noise.PUMP_RSHUNT) == pytest.approx(noise.sense_ohm(1e10), rel=1e-12)


def test_the_pump_deck_carries_the_shunt(tmp_path, monkeypatch):
    seen = {}

    def fake_run(text, folder, name, files=()):
        seen["text"] = text
        raise RuntimeError("stop here")

    monkeypatch.setattr(noise.spicerun, "run_analysis", fake_run)
    corner = type("C", (), {"vdd": 0.7, "name": "tt", "includes": lambda self, *a: "* includes"})()
    with pytest.raises(RuntimeError):
        noise.pump(corner, tmp_path, 0.35, 11)
    assert ".options rshunt=1e+10" in seen["text"].split("\n")
    assert "{76p*kc}" in seen["text"] and "{26p*kc}" not in seen["text"]
