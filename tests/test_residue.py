import math

import numpy as np
import pytest

from pemtrix import ngspice, ra_bench, residue

LSB1 = 0.028125
POINTS = [k * LSB1 / 8 for k in range(-6, 7)]


# SLOPE
def test_slope_of_an_exact_line():
    held = [32 * x + 0.01 for x in POINTS]
    assert residue.slope(POINTS, held) == pytest.approx(32, rel=1e-9)


def test_slope_tells_16_from_32_and_keeps_the_sign():
    assert residue.slope(POINTS, [16 * x for x in POINTS]) == pytest.approx(16, rel=1e-9)
    assert residue.slope(POINTS, [-32 * x for x in POINTS]) == pytest.approx(-32, rel=1e-9)


def test_slope_is_least_squares_not_end_points():
    # Compression at both ends pulls the fitted slope below the centre's 32.
    x = [-2.0, -1.0, 0.0, 1.0, 2.0]
    y = [-60.0, -32.0, 0.0, 32.0, 60.0]
    assert residue.slope(x, y) == pytest.approx(30.4, rel=1e-9)


# DEVIATION AND MONOTONIC
def test_deviation_finds_the_moved_point():
    held = [32 * x for x in POINTS]
    held[3] += 0.010
    expected = max(abs(h - (a * x + b)) for x, h in zip(POINTS, held)
                   for a, b in [residue.line(POINTS, held)])
    assert residue.deviation(POINTS, held) == pytest.approx(expected, rel=1e-9)
    assert 0.008 < residue.deviation(POINTS, held) < 0.010


def test_deviation_takes_the_worst_whichever_side():
    x = [0.0, 1.0, 2.0, 3.0, 4.0]
    up = [0.0, 1.0, 2.4, 3.0, 4.0]
    down = [0.0, 1.0, 1.6, 3.0, 4.0]
    assert residue.deviation(x, up) == pytest.approx(0.32, rel=1e-9)
    assert residue.deviation(x, down) == pytest.approx(0.32, rel=1e-9)
    small_first = [0.0, 1.1, 2.0, 2.6, 4.0]
    large_first = [0.0, 0.6, 2.0, 3.1, 4.0]
    assert residue.deviation(x, small_first) > residue.deviation(x, [0.0, 1.1, 2.0, 3.0, 4.0])
    assert residue.deviation(x, large_first) > residue.deviation(x, [0.0, 1.0, 2.0, 3.1, 4.0])


def test_monotonic():
    assert residue.monotonic(POINTS, [32 * x for x in POINTS]) == 1
    assert residue.monotonic(POINTS, [-32 * x for x in POINTS]) == 0
    folded = [32 * x for x in POINTS]
    folded[-1] = folded[-2] - 0.001
    assert residue.monotonic(POINTS, folded) == 0


def test_monotonic_sorts_by_residue():
    x = [0.5, -0.5, 0.0]
    assert residue.monotonic(x, [16.0, -16.0, 0.0]) == 1
    assert residue.monotonic(x, [-16.0, 16.0, 0.0]) == 0


# TRIM STEPS
def test_steps_are_falls_in_percent():
    steps = residue.steps_pct([40.0, 38.0, 36.1])
    assert steps == pytest.approx([5.0, 5.0], rel=1e-9)


def test_a_wrong_way_step_is_negative_in_either_place():
    assert min(residue.steps_pct([40.0, 42.0, 40.0])) == pytest.approx(-5.0, rel=1e-9)
    assert min(residue.steps_pct([42.0, 40.0, 42.0])) == pytest.approx(-5.0, rel=1e-9)
    assert max(residue.steps_pct([40.0, 36.0, 35.0])) == pytest.approx(10.0, rel=1e-9)
    assert max(residue.steps_pct([40.0, 39.0, 35.1])) == pytest.approx(10.0, rel=1e-9)


# BAD INPUT
@pytest.mark.parametrize("x, y", [
    ([], []),
    ([0.1], [3.2]),
    ([0.1, 0.2], [3.2]),
    ([0.1, 0.1, 0.1], [1.0, 2.0, 3.0]),
    ([0.1, math.nan], [1.0, 2.0]),
    ([0.1, 0.2], [1.0, math.inf]),
    (["a", "b"], [1.0, 2.0]),
    ([0.1, None], [1.0, 2.0]),
])
def test_garbled_points_raise(x, y):
    for function in (residue.slope, residue.deviation, residue.monotonic):
        with pytest.raises(ValueError):
            function(x, y)


@pytest.mark.parametrize("gains", [[], [32.0], [32.0, math.nan], [32.0, 0.0], [32.0, -30.0], ["x", 30.0]])
def test_garbled_gains_raise(gains):
    with pytest.raises(ValueError):
        residue.steps_pct(gains)


# SIMULATOR OUTPUT
def _printed(count, drop=None, **changes):
    lines = []
    for k in range(count):
        t0 = ra_bench.START + k * ra_bench.PERIOD + ra_bench.CLK_RISE
        row = {"held_p": 0.7, "held_m": 0.6, "heldb_p": 0.7, "heldb_m": 0.6, "tdone": t0 + 3e-9, "trip_p": 0.71,
               "trip_m": 0.6, "topen": t0 + 5e-9, "frozen_p": 0.7, "frozen_m": 0.6, "tvalid": t0 + 5.5e-9, "dec": 1.2,
               "top_p": 0.9, "top_m": 0.902}
        row.update(changes)
        for name, value in row.items():
            if f"{name}_{k}" != drop:
                lines.append(f"{name}_{k}            =  {value:e}")
    return "\n".join(lines)


def test_conversions_read_back():
    out = ra_bench.conversions(ngspice.values(_printed(2)), 2, 1.2)
    assert out[1]["held"] == pytest.approx(0.1)
    assert out[1]["t_done"] == pytest.approx(3e-9, rel=1e-6)
    assert out[0]["dec"] is True
    assert out[0]["top"] == pytest.approx(0.002)


def test_a_missing_measure_raises():
    with pytest.raises(ngspice.SimulationError):
        ra_bench.conversions(ngspice.values(_printed(2, drop="held_p_1")), 2, 1.2)


def test_garbled_output_raises():
    text = _printed(1).replace("held_p_0            =  7.000000e-01", "held_p_0 = nan")
    with pytest.raises(ngspice.SimulationError):
        ra_bench.conversions(ngspice.values(text), 1, 1.2)
    with pytest.raises(ngspice.SimulationError):
        ra_bench.conversions(ngspice.values("no figures at all"), 1, 1.2)


def test_valid_before_the_switches_open_raises():
    with pytest.raises(ngspice.SimulationError):
        ra_bench.conversions(ngspice.values(_printed(1, tvalid=ra_bench.START + ra_bench.CLK_RISE + 4e-9)), 1, 1.2)


# DECKS
def _level(pwl, time):
    numbers = [float(v) for v in pwl[len("pwl("):-1].split()]
    times, values = numbers[0::2], numbers[1::2]
    return float(np.interp(time, times, values))


def test_trim_bits_follow_each_conversion():
    codes = [5, 2, 7]
    for k, code in enumerate(codes):
        fire = ra_bench.START + k * ra_bench.PERIOD + ra_bench.CLK_RISE
        for bit in range(3):
            expected = 1.2 * ((code >> bit) & 1)
            assert _level(ra_bench._trim(codes, bit, 1.2), fire) == pytest.approx(expected)


def test_supplies_start_from_zero_and_the_run_uses_uic(tmp_path, monkeypatch):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / key
        path.write_text("* empty\n")
        monkeypatch.setenv(key, str(path))
    text = ra_bench.deck([4, 3], [0.01, -0.01], 1.2, 0.9, 0.45)
    assert f"vsup vdd 0 pwl(0 0 {ra_bench.POWER_UP:.6g} 1.2)" in text
    assert text.splitlines()[[line.startswith(".tran") for line in text.splitlines()].index(True)].endswith("uic")
    with pytest.raises(ValueError):
        ra_bench.deck([4], [0.01, -0.01], 1.2, 0.9, 0.45)
    with pytest.raises(ValueError):
        ra_bench.deck([8, 4], [0.01, -0.01], 1.2, 0.9, 0.45)


@pytest.mark.parametrize("order", [1, -1])
def test_measure_codes_gives_each_code_its_own_gain(monkeypatch, order):
    from pemtrix import ra_gain

    def fake_run(codes, residues, name, vdd, vref, vicm, temp=None, precharge=None):
        each = [codes] * len(residues) if isinstance(codes, int) else codes
        return [{"held": (40.0 - order * 2.0 * code) * x} for code, x in zip(each, residues)]

    monkeypatch.setattr(ra_bench, "run", fake_run)
    gains, runs = ra_gain.measure_codes({"vdd": 1.2, "vref": 0.9, "vicm": 0.45, "precharge": 2e-9})
    assert [gains[k] for k in range(8)] == pytest.approx([40.0 - order * 2.0 * k for k in range(8)], rel=1e-9)
    assert len(runs[3]) == len(ra_gain.CODE_POINTS)


# gain at code k as offset - slope * k; the target is 32
@pytest.mark.parametrize("offset, slope, visited, expected", [
    (40.6, 2.0, [4, 6, 5], 4),     # the target inside the codes
    (40.6, -2.0, [4, 6, 7], 7),    # a gain that rises with the code walks to the top code
    (20.6, -0.2, [4, 2, 1, 0], 0),  # every code short of the target: code 0 is measured as well
])
def test_a_sample_measures_only_the_codes_of_the_search(monkeypatch, offset, slope, visited, expected):
    from pemtrix import ra_gain

    seen = []

    def fake_run(codes, residues, name, vdd, vref, vicm, temp=None, precharge=None):
        seen.append(codes)
        return [{"held": (offset - slope * codes) * x} for x in residues]

    monkeypatch.setattr(ra_bench, "run", fake_run)
    code, gains, runs = ra_gain.search_codes({"vdd": 1.2, "vref": 0.9, "vicm": 0.45, "precharge": 2e-9})
    # one deck a code
    assert seen == visited
    assert set(gains) == set(visited) and set(runs) == set(visited)
    assert code == expected
    assert gains[code] == pytest.approx(offset - slope * code, rel=1e-9)


def test_the_corner_sets_the_precharge_time(monkeypatch):
    for key, value in {"SIGNOFF_VDD": "1.08", "SIGNOFF_VREF": "0.9", "SIGNOFF_VICM": "0.45", "SIGNOFF_TEMP": "0"}.items():
        monkeypatch.setenv(key, value)
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    assert ra_bench.corner()["precharge"] == pytest.approx(2.9e-9)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert ra_bench.corner()["precharge"] == pytest.approx(2.0e-9)
    monkeypatch.setenv("SIGNOFF_CORNER", "sf")
    with pytest.raises(ngspice.SimulationError):
        ra_bench.corner()
    monkeypatch.delenv("SIGNOFF_CORNER")
    with pytest.raises(ngspice.SimulationError):
        ra_bench.corner()


def test_the_clock_rises_one_precharge_after_amp(tmp_path, monkeypatch):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / key
        path.write_text("* empty\n")
        monkeypatch.setenv(key, str(path))
    text = ra_bench.deck([4], [0.01], 1.2, 0.9, 0.45, precharge=2.9e-9)
    clock = next(line for line in text.splitlines() if line.startswith("vclk"))
    pwl = clock.split(" 0 ", 1)[1]
    rise = ra_bench.START + ra_bench.AMP_RISE + 2.9e-9
    assert _level(pwl, rise - 0.05e-9) == pytest.approx(0.0)
    assert _level(pwl, rise + 0.2e-9) == pytest.approx(1.2)


# SPAN GAIN IN RA_GAIN
def test_every_code_gain_is_a_span_fit_over_five_points():
    from pemtrix import ra_gain

    inside = [p for p in ra_gain.CODE_POINTS if abs(p) <= ra_gain.SPAN]
    assert len(set(inside)) >= 5
    assert min(inside) == -ra_gain.SPAN and max(inside) == ra_gain.SPAN


def test_the_printed_law_has_thirteen_points_with_the_small_residues():
    from pemtrix import ra_gain

    grid = set(ra_gain.CODE_POINTS + ra_gain.SWEEP_POINTS)
    assert len(grid) >= 13
    assert {0.0, 1 / 32, -1 / 32, 1 / 8, -1 / 8, 0.75, -0.75} <= grid
    assert len({ra_gain.held_name(p) for p in grid}) == len(grid)


def test_a_bowed_law_reads_its_span_slope_not_its_two_point_slope(monkeypatch):
    from pemtrix import ra_gain

    # A fifth-order bow, whose slope through plus and minus 0.46 LSB1 is 12% above the span fit.
    def bowed(x):
        u = x / LSB1
        return LSB1 * (40.0 * u - 400.0 * u ** 5)

    def fake_run(codes, residues, name, vdd, vref, vicm, temp=None, precharge=None):
        return [{"held": bowed(x)} for x in residues]

    monkeypatch.setattr(ra_bench, "run", fake_run)
    gains, _ = ra_gain.measure_codes({"vdd": 1.2, "vref": 0.9, "vicm": 0.45, "precharge": 2e-9})
    span = [p * LSB1 for p in ra_gain.CODE_POINTS]
    expected = residue.slope(span, [bowed(x) for x in span])
    two_point = (bowed(0.46 * LSB1) - bowed(-0.46 * LSB1)) / (0.92 * LSB1)
    assert abs(two_point / expected - 1) > 0.1
    assert gains[4] == pytest.approx(expected, rel=1e-9)


def test_valid_after_clk_ra_falls_is_late():
    t0 = ra_bench.START + ra_bench.CLK_RISE
    late = ra_bench.START + (ra_bench.CLK_FALL + ra_bench.AMP_FALL) / 2
    with pytest.raises(ngspice.SimulationError):
        ra_bench.conversions(ngspice.values(_printed(1, tvalid=late)), 1, 1.2)
    assert ra_bench.conversions(ngspice.values(_printed(1, tvalid=t0 + 5.5e-9)), 1, 1.2)


def test_a_sample_takes_no_sweep_and_prints_the_gain_of_its_code(monkeypatch):
    from pemtrix import ra_gain

    seen = []

    def fake_run(codes, residues, name, vdd, vref, vicm, temp=None, precharge=None):
        seen.append(name)
        each = [codes] * len(residues) if isinstance(codes, int) else codes
        return [{"held": (40.6 - 2.0 * code) * x, "trip": x, "frozen": x, "dec": x > 0, "t_done": 1e-9,
                 "t_valid": 2e-9} for code, x in zip(each, residues)]

    monkeypatch.setattr(ra_bench, "run", fake_run)
    corner = {"vdd": 1.2, "vref": 0.9, "vicm": 0.45, "precharge": 2e-9}
    found = ra_gain.figures(corner, sample=True)
    assert "sweep" not in seen
    assert found["trim_code"] == 4
    assert found["gain"] == pytest.approx(found["gain_code4"], rel=1e-9)
    seen.clear()
    nominal = ra_gain.figures(corner)
    assert "sweep" in seen and "trim_step_max_pct" in nominal
