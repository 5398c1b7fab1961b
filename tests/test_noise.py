"""benches/noise.py: the pump deck's sense resistance with its 10 Gohm shunt; the fm deck's ramped-start fallback."""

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


def _fm_corner():
    return type("C", (), {"vdd": 0.665, "name": "ss", "includes": lambda self, *a: "* includes"})()


def test_fm_runs_again_from_a_ramped_start_when_its_operating_point_fails(monkeypatch, tmp_path):
    decks, guesses = [], []

    def fake_run(text, folder, name, files=()):
        decks.append(text)
        if len(decks) == 1:
            raise noise.spicerun.ngrun.RunError("noise_fm: Error: Transient op failed, timestep too small")
        raise RuntimeError("stop here")        # the second run: its tables are not read here

    monkeypatch.setattr(noise.spicerun, "run_analysis", fake_run)
    monkeypatch.setattr(noise.spicerun, "ramp_guess", lambda lines, folder, name: guesses.append(name) or [".nodeset v(nbva)=0.27"])
    with pytest.raises(RuntimeError, match="stop here"):
        noise.fm(_fm_corner(), tmp_path, 0.33, 3, 0.27)
    assert guesses == ["noise_fm_ramp"] and len(decks) == 2
    assert ".nodeset v(nbva)=0.27" not in decks[0] and ".nodeset v(nbva)=0.27" in decks[1]
    assert decks[1].index(".nodeset") < decks[1].index(".control")


def test_fm_fails_where_the_ramped_start_fails_too(monkeypatch, tmp_path):
    def fake_run(text, folder, name, files=()):
        raise noise.spicerun.ngrun.RunError("noise_fm: Error: Transient op failed, timestep too small")

    def no_guess(lines, folder, name):
        raise noise.spicerun.ngrun.RunError(f"{name}: no operating point from a ramped start either")

    monkeypatch.setattr(noise.spicerun, "run_analysis", fake_run)
    monkeypatch.setattr(noise.spicerun, "ramp_guess", no_guess)
    with pytest.raises(noise.spicerun.ngrun.RunError, match="ramped start either"):
        noise.fm(_fm_corner(), tmp_path, 0.33, 3, 0.27)
