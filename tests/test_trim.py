import math

import pytest

from pemtrix import trim


def ladder(top=40.0, step=0.05):
    """Gains that fall by an even step from code 0."""
    return [top * (1 - step) ** k for k in range(8)]


def counted(gains):
    calls = []

    def measure(code):
        calls.append(code)
        return gains[code]

    return measure, calls


@pytest.mark.parametrize("target_code", range(8))
def test_search_lands_on_the_code_nearest_the_target(target_code):
    gains = ladder()
    measure, calls = counted(gains)
    code, measured = trim.search(measure, gains[target_code] * 0.999)
    assert code == target_code
    assert len(calls) == 3
    assert all(measured[c] == gains[c] for c in calls)


def test_search_takes_the_nearer_of_two_codes():
    gains = [40.0, 38.0, 36.0, 34.0, 32.5, 30.0, 28.0, 26.0]
    code, _ = trim.search(counted(gains)[0], 32.0)
    assert code == 4
    gains = [40.0, 38.0, 36.0, 34.0, 33.8, 32.2, 28.0, 26.0]
    code, _ = trim.search(counted(gains)[0], 32.0)
    assert code == 5


def test_search_direction_higher_code_lower_gain():
    # A gain of 16 against 32 must drive the search to the lowest code, never the highest.
    low, _ = trim.search(counted([16.0 * (1 - 0.05 * k) for k in range(8)])[0], 32.0)
    high, _ = trim.search(counted([64.0 * (1 - 0.05 * k) for k in range(8)])[0], 32.0)
    assert low == 0
    assert high == 7


def test_search_uses_three_steps_for_three_bits_and_two_for_two():
    measure, calls = counted(ladder())
    trim.search(measure, 33.0, bits=3)
    assert calls[0] == 4 and len(calls) == 3
    measure, calls = counted(ladder()[:4])
    trim.search(measure, 38.0, bits=2)
    assert calls[0] == 2 and len(calls) == 2


@pytest.mark.parametrize("bad", [math.nan, math.inf, -3.0, 0.0, None, "32"])
def test_a_garbled_measurement_raises(bad):
    with pytest.raises(ValueError):
        trim.search(lambda code: bad, 32.0)


@pytest.mark.parametrize("target", [0.0, -32.0, math.nan, None])
def test_a_bad_target_raises(target):
    with pytest.raises(ValueError):
        trim.search(lambda code: 30.0, target)


def test_a_failed_measurement_propagates():
    def measure(code):
        raise RuntimeError("simulation failed")

    with pytest.raises(RuntimeError):
        trim.search(measure, 32.0)


# CHOICE
def test_the_row_band_comes_from_the_limits():
    low, high = trim.row_band()
    assert 0 < low < 32 < high


def test_a_missing_row_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "other"\nmin = 1\nmax = 2\n')
    with pytest.raises(ValueError):
        trim.row_band(path)


@pytest.mark.parametrize("code, gain, inside, message", [
    (4, 32.1, 1, ""),
    (0, 13.4, 0, "no code reaches"),
    (7, 44.0, 0, "no code reaches"),
    (3, 28.0, 0, "nearest code tried"),
])
def test_the_verdict_says_where_the_trim_misses_the_row(capsys, code, gain, inside, message):
    found = trim.verdict(code, {code: gain}, (29.44, 34.56))
    assert found == {"trim_code": code, "trim_gain": gain, "trim_in_row": inside}
    assert message in capsys.readouterr().err


def test_a_code_never_measured_fails():
    with pytest.raises(ValueError):
        trim.verdict(2, {4: 32.0}, (29.44, 34.56))
