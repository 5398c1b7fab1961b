"""benches/ring.py: windows sized to the slowest ring a point reaches at any corner (SLOWEST_AT),
start-up sized to the corner (START_AT), and their fall-back to the bounds of every corner."""

import types

import pytest

import ring


def corner(name="tt", kr=1.0, kc=1.0, cw=0.15e-15, temp=25.0):
    return types.SimpleNamespace(name=name, temp=temp, params={"kr": kr, "kc": kc, "cw": cw, "cspine": 50e-15})


def test_measuring_without_a_corner_keeps_the_bound_of_every_corner():
    assert ring.measuring(0) == pytest.approx(2 / 0.6e9, rel=1e-9)
    assert ring.measuring(31) == pytest.approx(2 / 1.8e9, rel=1e-9)


@pytest.mark.parametrize("name, kr", [("tt", 1.0), ("ss", 1.2), ("ff", 0.8)])
def test_measuring_at_a_corner_of_the_table_is_two_periods_of_the_slowest_ring_of_any_corner(name, kr):
    # the least of the three processes' lines at tap 0 (ss's), at every corner alike
    f0 = min(row[0][0] for row in ring.SLOWEST_AT.values())
    f31 = min(row[0][1] for row in ring.SLOWEST_AT.values())
    assert (f0, f31) == ring.SLOWEST_AT["ss"][0]
    at = corner(name, kr, kr)
    assert ring.measuring(0, at) == pytest.approx(2 / (ring.MARGIN * f0), rel=1e-9)
    # band 15: 1/f linear in the code between bands 0 and 31
    period = 1 / f0 + (1 / f31 - 1 / f0) * 15 / 31
    assert ring.measuring(15, at) == pytest.approx(max(ring.MEASURE, 2 * period / ring.MARGIN), rel=1e-9)
    # never longer than the bound of every corner at band 0, never shorter than MEASURE
    assert ring.measuring(0, at) < ring.measuring(0)
    assert ring.measuring(31, at, tap=7) >= ring.MEASURE


def test_a_slower_process_lengthens_every_corners_windows(monkeypatch):
    at = corner("ff", 0.8, 0.8)
    before = ring.measuring(0, at, tap=7)
    table = {name: dict(row) for name, row in ring.SLOWEST_AT.items()}
    f0, f31 = table["tt"][7]
    table["tt"][7] = (f0 / 2, f31 / 2)         # tt's tap 7 now the slowest of any corner
    monkeypatch.setattr(ring, "SLOWEST_AT", table)
    assert ring.measuring(0, at, tap=7) == pytest.approx(2 / (ring.MARGIN * f0 / 2), rel=1e-9)
    assert ring.measuring(0, at, tap=7) > before


def test_measuring_follows_the_tap_and_a_tap_between_takes_the_slower_line():
    at = corner()
    assert ring.measuring(0, at, tap=7) < ring.measuring(0, at, tap=3) < ring.measuring(0, at, tap=0)
    assert ring.measuring(0, at, tap=5) == ring.measuring(0, at, tap=3)
    assert ring.measuring(0, at, tap=2) == ring.measuring(0, at, tap=0)


def test_measuring_is_longer_where_the_supply_is_down_and_not_shorter_where_it_is_up():
    at = corner()
    plain = ring.measuring(0, at)
    assert ring.measuring(0, at, scale=0.95) == pytest.approx(plain / (1 - ring.SUPPLY_SLOWING * 0.05), rel=1e-9)
    assert ring.measuring(0, at, scale=1.05) == pytest.approx(plain, rel=1e-12)


@pytest.mark.parametrize("other", [corner("tt", kc=1.2), corner("ss", 1.0, 1.0), corner("tt", cw=0.6e-15),
                                   corner("nokit"), types.SimpleNamespace(name="tt", params={})])
def test_a_corner_off_the_table_falls_back_to_every_corner(other):
    assert ring.table_process(other) is None
    assert ring.measuring(0, other) == ring.measuring(0)
    assert ring.start(125, other) == ring.START_WARM and ring.start(-40, other) == ring.START_COLD


def test_doubled_wires_keep_the_table():
    assert ring.table_process(corner("ss", 1.2, 1.2, cw=0.3e-15)) == "ss"


def test_start_at_each_end_and_the_longer_inside():
    ss, ff = corner("ss", 1.2, 1.2), corner("ff", 0.8, 0.8)
    assert ring.start(125, ss) == ring.START_AT["ss"][125]
    assert ring.start(-40, ff) == ring.START_AT["ff"][-40]
    assert ring.start(25, ff) == max(ring.START_AT["ff"].values())
    # ss waits longer than ff: NBV's filter is kr*kc = 1.44 against 0.64
    assert ring.start(-40, ss) > 1.5 * ring.start(-40, ff)
    assert ring.first_dwell(125, 0, ss) == pytest.approx(ring.start(125, ss) + ring.measuring(0, ss), rel=1e-12)


def test_windows_at_a_corner_are_its_measuring_times():
    at = corner("ff", 0.8, 0.8)
    points = [(0, 0), (1, 0), (1, 7)]
    found, stop = ring.windows(points, first=30e-9, corner=at)
    lengths = [b - a for a, b in found]
    assert lengths == pytest.approx([ring.measuring(0, at, 0), ring.measuring(1, at, 0), ring.measuring(1, at, 7)], rel=1e-9)
    assert stop == pytest.approx(30e-9 + 2 * ring.SETTLE + ring.TAP_SETTLE + sum(lengths[1:]), rel=1e-12)
    # the same points without a corner are measured for the bound of every corner: longer
    assert ring.windows(points, first=30e-9)[1] > stop
