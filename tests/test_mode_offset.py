import numpy as np
import pytest

from pemtrix import mode_offset, ngspice, ra_bench

ATTENUATION = 0.87
GAIN_TOP = 53.0
SWING = 0.93


def _wave(pwl):
    numbers = [float(v) for v in pwl[len("pwl("):-1].split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def _level(pwl, time):
    return float(np.interp(time, *_wave(pwl)))


def _area(pwl, start, end):
    """Exact integral of a piecewise-linear source from start to end."""
    times, values = _wave(pwl)
    grid = np.array(sorted({start, end, *times[(times > start) & (times < end)]}))
    levels = np.interp(grid, times, values)
    return float(np.sum((levels[1:] + levels[:-1]) / 2 * np.diff(grid)))


def _search(threshold, memory=0.0):
    """Inputs of a binary search run as the deck runs it, on a comparator with a known threshold.

    The top plates keep memory times the last conversion's difference, as after short tracking.
    """
    value, tops, decided = 0.0, [], []
    for k in range(len(mode_offset.STEPS) + 1):
        top = ATTENUATION * value + memory * (tops[-1] if tops else 0.0)
        high = top > threshold
        tops.append(top)
        decided.append(high)
        if k < len(mode_offset.STEPS):
            value += -mode_offset.STEPS[k] if high else mode_offset.STEPS[k]
    return tops, decided


# COMPARATOR THRESHOLD
@pytest.mark.parametrize("threshold", [1.3e-3, -1.3e-3, 0.02e-3, -17.9e-3])
def test_the_search_finds_a_known_threshold(threshold):
    tops, decided = _search(threshold)
    found, width = mode_offset.threshold(tops, decided)
    assert width <= 0.03e-3
    assert found == pytest.approx(threshold, abs=0.015e-3)


def test_memory_of_the_top_plates_widens_the_bracket_but_keeps_the_threshold():
    # Between the second decision, which follows the 16 mV step, and the later ones below it.
    threshold = 7.05e-3
    tops, decided = _search(threshold, memory=0.01)
    found, width = mode_offset.threshold(tops, decided)
    assert 0.05e-3 < width < mode_offset.BRACKET
    assert abs(found - threshold) <= width / 2


def test_the_threshold_is_the_midpoint_of_the_closest_pair():
    tops = [0.3e-3, -1e-3, 0.5e-3, 0.21e-3, 0.2e-3, 0.24e-3]
    decided = [True, False, True, False, False, True]
    found, width = mode_offset.threshold(tops, decided)
    assert found == pytest.approx(0.225e-3)
    assert width == pytest.approx(0.03e-3)


def test_a_threshold_outside_the_search_fails():
    tops, decided = _search(40e-3)
    assert not any(decided)
    with pytest.raises(ValueError, match="outside"):
        mode_offset.threshold(tops, decided)


def test_a_wide_or_crossed_bracket_fails():
    with pytest.raises(ValueError, match="bracket"):
        mode_offset.threshold([0.0, 1e-3], [False, True])
    with pytest.raises(ValueError, match="overlap"):
        mode_offset.threshold([0.0, 0.3e-3, 1e-3], [True, False, True])


@pytest.mark.parametrize("tops, decided", [([], []), ([0.0, float("nan")], [False, True]), ([0.0], [False, True])])
def test_garbled_decisions_fail(tops, decided):
    with pytest.raises(ValueError):
        mode_offset.threshold(tops, decided)


# AMPLIFIER CROSSING
@pytest.mark.parametrize("offset", [0.4e-3, -0.4e-3, 1.1e-3])
def test_the_fit_finds_a_known_crossing(offset):
    tops = [offset + 1.7e-3, offset - 1.7e-3, offset + 0.1e-3]
    held = [GAIN_TOP * (t - offset) for t in tops]
    found, slope = mode_offset.crossing(tops, held)
    assert found == pytest.approx(offset, rel=1e-9)
    assert slope == pytest.approx(GAIN_TOP, rel=1e-9)


def test_the_fit_is_least_squares():
    tops = [-2e-3, 0.0, 2e-3]
    held = [-0.1, 0.006, 0.1]
    found, slope = mode_offset.crossing(tops, held)
    assert slope == pytest.approx(50.0)
    assert found == pytest.approx(-0.04e-3)


@pytest.mark.parametrize("tops, held, message", [
    ([-2e-3, 2e-3, 0.0], [0.1, -0.1, 0.0], "falls"),
    ([-2e-3, 2e-3, 0.0], [-0.2, SWING, 0.1], "straight"),
    ([1e-3, 3e-3, 2e-3], [0.05, 0.15, 0.1], "outside"),
    ([0.0, 0.0, 0.0], [0.0, 0.1, -0.1], "equal"),
    ([0.0, 1e-3], [0.0, float("nan")], "finite"),
    ([0.0, 1e-3], [0.0], "equal length"),
])
def test_a_bad_law_fails(tops, held, message):
    with pytest.raises(ValueError, match=message):
        mode_offset.crossing(tops, held)


# DECK
@pytest.fixture
def signoff_files(tmp_path, monkeypatch):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / key
        path.write_text("* empty\n")
        monkeypatch.setenv(key, str(path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))


def test_comparator_decisions_keep_amp_low(signoff_files):
    modes = mode_offset.modes()
    text = ra_bench.deck(mode_offset.CODE, mode_offset.residues(), 1.2, 0.9, 0.45, precharge=2e-9, amplify=modes,
                         search=mode_offset.search_lines(1.2, ra_bench.CLK_RISE))
    amp = next(line for line in text.splitlines() if line.startswith("vamp")).split(" 0 ", 1)[1]
    times, end = ra_bench.starts(modes)
    for t0, high in zip(times, modes):
        for moment in (ra_bench.AMP_RISE - 0.5e-9, ra_bench.CLK_RISE, ra_bench.COMPARE_READ):
            assert _level(amp, t0 + moment) == pytest.approx(1.2 if high and moment > ra_bench.AMP_RISE else 0.0)
    assert f".tran {ra_bench.STEP} {end:.6g}" in text
    assert "vp_sum" in text and "v(search)" in text


def test_every_step_window_moves_the_search_by_its_step():
    lines = mode_offset.search_lines(1.2, ra_bench.CLK_RISE)
    step = next(line for line in lines if line.startswith("vstep")).split(" 0 ", 1)[1]
    newton = next(line for line in lines if line.startswith("vnewton")).split(" 0 ", 1)[1]
    bisect = next(line for line in lines if line.startswith("vbisect")).split(" 0 ", 1)[1]
    times, end = ra_bench.starts(mode_offset.modes())
    areas = [_area(step, t0, t1) / mode_offset.WINDOW for t0, t1 in zip(times, times[1:] + [end])]
    assert areas[:len(mode_offset.STEPS)] == pytest.approx(mode_offset.STEPS, rel=1e-9)
    assert max(abs(a) for a in areas[len(mode_offset.STEPS):]) == 0
    first = len(mode_offset.STEPS) + 1
    searched = range(first, first + len(mode_offset.BISECT))
    for k, t0 in enumerate(times):
        gain = _level(newton, t0 + mode_offset.AMPLIFY_UPDATE + 0.5e-9)
        assert gain == pytest.approx(1 / mode_offset.GAIN if k in searched else 0.0)
        size = _level(bisect, t0 + mode_offset.AMPLIFY_UPDATE + 0.5e-9)
        assert size == pytest.approx(mode_offset.BISECT[k - first] if k in searched else 0.0)
    current = next(line for line in lines if line.startswith("bsearch")).replace(" ", "")
    held = "(v(outp_a)-v(outm_a))"
    assert "v(step)*(v(dec)>0.6?-1:1)" in current
    assert f"(abs{held}>0.3?-v(bisect)*sgn{held}:-v(newton)*{held})" in current


# WHOLE BENCH ON A MODEL LATCH
def _simulated(comparator, amplifier):
    """What ngspice prints for the deck, from a latch model with known thresholds at the top plates."""
    modes = mode_offset.modes()
    times, _ = ra_bench.starts(modes)
    value, lines = 0.0, []
    for k, (t0, high, offset) in enumerate(zip(times, modes, mode_offset.residues())):
        fire = t0 + ra_bench.CLK_RISE
        top = ATTENUATION * (value + offset)
        lines += [f"search_{k} = {value:e}", f"top_p_{k} = {0.9 - top / 2:e}", f"top_m_{k} = {0.9 + top / 2:e}"]
        if not high:
            decided = top > comparator
            lines += [f"tvalid_{k} = {fire + 1e-9:e}", f"dec_{k} = {1.2 if decided else 0.0:e}"]
            if k < len(mode_offset.STEPS):
                value += -mode_offset.STEPS[k] if decided else mode_offset.STEPS[k]
            continue
        held = SWING * float(np.tanh(GAIN_TOP * (top - amplifier) / SWING))
        row = {"held_p": 0.6 + held / 2, "held_m": 0.6 - held / 2, "heldb_p": 0.6 + held / 2, "heldb_m": 0.6 - held / 2,
               "tdone": fire + 4.5e-9, "trip_p": 0.6, "trip_m": 0.6, "topen": fire + 6.4e-9, "frozen_p": 0.6,
               "frozen_m": 0.6, "tvalid": fire + 6.7e-9, "dec": 1.2 if held > 0 else 0.0}
        lines += [f"{name}_{k} = {number:e}" for name, number in row.items()]
        if k < len(modes) - len(mode_offset.FIT):
            size = mode_offset.BISECT[k - len(mode_offset.STEPS) - 1]
            value -= np.sign(held) * size if abs(held) > mode_offset.LINEAR else held / mode_offset.GAIN
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("comparator, amplifier", [(0.3e-3, 0.9e-3), (0.9e-3, 0.3e-3), (-2.5e-3, -1.5e-3),
                                                   (4e-3, -8e-3), (-8.8e-3, -50e-3)])
def test_the_bench_reads_both_offsets_and_their_difference(signoff_files, monkeypatch, comparator, amplifier):
    monkeypatch.setattr(ngspice, "run", lambda deck, folder, name, minutes=20: _simulated(comparator, amplifier))
    corner = {"vdd": 1.2, "vref": 0.9, "vicm": 0.45, "precharge": 2e-9}
    found = mode_offset.figures(corner)
    assert found["offset_comparator_mv"] == pytest.approx(comparator * 1e3, abs=0.03)
    assert found["offset_amplifier_mv"] == pytest.approx(amplifier * 1e3, abs=1e-3)
    assert found["difference_mv"] == pytest.approx((amplifier - comparator) * 1e3, abs=0.03)
    assert found["gain_top"] == pytest.approx(GAIN_TOP, rel=0.01)
    assert found["attenuation"] == pytest.approx(ATTENUATION, rel=1e-4)


@pytest.mark.parametrize("spoil", [
    lambda text: text.replace("search_3 =", "search_3 = nan #"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("dec_4")),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("top_m_14")),
    lambda text: "",
    lambda text: text.replace("held_p_", "hold_p_"),
])
def test_missing_or_garbled_output_fails_the_bench(signoff_files, monkeypatch, spoil):
    monkeypatch.setattr(ngspice, "run", lambda deck, folder, name, minutes=20: spoil(_simulated(0.3e-3, 0.9e-3)))
    for key, value in {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_VREF": "0.9", "SIGNOFF_VICM": "0.45",
                       "SIGNOFF_TEMP": "27"}.items():
        monkeypatch.setenv(key, value)
    with pytest.raises(SystemExit) as stop:
        ngspice.run_bench("mode_offset", mode_offset.main)
    assert stop.value.code not in (0, None)


def test_a_late_comparator_decision_fails(signoff_files, monkeypatch):
    text = _simulated(0.3e-3, 0.9e-3)
    late = ra_bench.starts(mode_offset.modes())[0][2] + ra_bench.COMPARE_READ + 0.1e-9
    text = "\n".join(f"tvalid_2 = {late:e}" if line.startswith("tvalid_2 ") else line for line in text.splitlines())
    monkeypatch.setattr(ngspice, "run", lambda deck, folder, name, minutes=20: text)
    with pytest.raises(ngspice.SimulationError, match="late"):
        mode_offset.figures({"vdd": 1.2, "vref": 0.9, "vicm": 0.45, "precharge": 2e-9})
