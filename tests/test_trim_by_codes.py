import math

import numpy as np
import pytest

from pemtrix import codes, trim
from pemtrix.adc_dc import DC_INPUTS_LSB1, TRIM_STEP


def converter(vin_lsb1, gain, offset_lsb1=0.0):
    """Codes and stage-1 sums of a converter whose only faults are its residue gain and latch offset.

    Stage 1 picks the bin of vin less the offset, and the code adds the held residue as the correction
    assumes a gain of 32, so a code moves by gain / 32 codes for each code of residue.
    """
    found, sums = [], []
    for value in vin_lsb1:
        bin_index = math.floor(value - offset_lsb1)
        level = bin_index + 0.5
        stage1 = bin_index + 34
        residue_codes = (value - level - offset_lsb1) * 16
        found.append(math.floor(511.5 + 16 * level + gain / 32 * residue_codes + 0.5))
        sums.append(stage1)
    return found, sums


def measured_gain(gain, offset_lsb1=0.0, inputs=DC_INPUTS_LSB1):
    found, sums = converter(inputs, gain, offset_lsb1)
    return codes.gain_from_codes(found, [value * codes.LSB1 for value in inputs], sums)


# Eight codes of whole LSB resolve the gain to a few percent, a little over one trim step at worst
RESOLUTION = 0.06


@pytest.mark.parametrize("gain", [16.0, 28.0, 32.0, 36.0])
def test_gain_from_codes_reads_the_gain_within_its_resolution(gain):
    assert measured_gain(gain) == pytest.approx(gain, rel=RESOLUTION)


def test_gain_from_codes_tells_16_from_32():
    assert measured_gain(16.0) < 18 and measured_gain(32.0) > 30


@pytest.mark.parametrize("offset", [-0.2, 0.2, 0.45])
def test_gain_from_codes_holds_under_latch_offset(offset):
    # inputs near a transition change bin with the offset, and the stage-1 sums carry that
    for gain in (28.0, 36.0):
        assert measured_gain(gain, offset) == pytest.approx(gain, rel=RESOLUTION)
    assert measured_gain(28.0, offset) < measured_gain(32.0, offset) < measured_gain(36.0, offset)


def test_gain_from_codes_keeps_the_sign():
    found, sums = converter(DC_INPUTS_LSB1, 32.0)
    vin = [value * codes.LSB1 for value in DC_INPUTS_LSB1]
    forward = codes.gain_from_codes(found, vin, sums)
    assert codes.gain_from_codes(found[::-1], vin[::-1], sums[::-1]) == pytest.approx(forward)
    inverted = [2 * 16 * s - c + 1023 for c, s in zip(found, sums)]
    assert codes.gain_from_codes(inverted, vin, sums) < 0


def test_gain_from_codes_fails_on_missing_or_bunched_inputs():
    found, sums = converter(DC_INPUTS_LSB1, 32.0)
    vin = [value * codes.LSB1 for value in DC_INPUTS_LSB1]
    with pytest.raises(codes.MeasurementError):
        codes.gain_from_codes(found, vin, sums[:-1] + [None])
    with pytest.raises(codes.MeasurementError):
        codes.gain_from_codes(found[:2], vin[:2], sums[:2])
    bunched = [2.5, 2.51, 2.52, 2.53]
    found, sums = converter(bunched, 32.0)
    with pytest.raises(codes.MeasurementError):
        codes.gain_from_codes(found, [value * codes.LSB1 for value in bunched], sums)


def test_gain_from_codes_fails_on_stage1_sums_off_by_a_factor():
    found, sums = converter(DC_INPUTS_LSB1, 32.0)
    vin = [value * codes.LSB1 for value in DC_INPUTS_LSB1]
    with pytest.raises(codes.MeasurementError):
        codes.gain_from_codes(found, vin, [2 * value for value in sums])


def test_read_stage1_weights_each_control():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    waves = {"time": time}
    for name in codes.STAGE1_WEIGHTS:
        waves[name] = np.zeros(4)
    waves["ctl_p6"][:] = 1.2
    waves["ctl_m2"][:] = 1.2
    waves["ctl_m0"][2:] = 1.2
    assert codes.read_stage1(waves, 1.2, [1.0, 3.0, None], lead=0.0) == [36, 37, None]


def ladder(top, step=TRIM_STEP):
    return [top * (1 - step) ** code for code in range(8)]


def walked(gains, **options):
    calls = []

    def measure(code):
        calls.append(code)
        return gains[code]

    code, measured = trim.walk(measure, 32.0, step=TRIM_STEP, **options)
    return code, calls


@pytest.mark.parametrize("untrimmed", [28.0, 36.0])
def test_walk_goes_the_right_way(untrimmed):
    gains = ladder(untrimmed * (1 - TRIM_STEP) ** -4)
    code, calls = walked(gains)
    best = min(range(8), key=lambda k: abs(math.log(gains[k] / 32)))
    assert code == best
    assert (code < 4) == (untrimmed < 32)
    assert len(calls) <= 3 and calls[0] == 4


def test_walk_stops_at_the_start_when_it_is_nearest():
    gains = ladder(32.5 * (1 - TRIM_STEP) ** -4)
    code, calls = walked(gains)
    assert code == 4 and calls == [4]


def test_walk_uses_the_measured_step_when_the_nominal_is_wrong():
    # steps of 10% a code where 5% is assumed: the first prediction overshoots
    gains = [32.0 * 0.9 ** (code - 1) for code in range(8)]
    code, calls = walked(gains)
    assert code == 1


def test_walk_rejects_a_bad_gain_and_bad_settings():
    with pytest.raises(ValueError):
        trim.walk(lambda code: float("nan"), 32.0)
    with pytest.raises(ValueError):
        trim.walk(lambda code: 32.0, 32.0, step=1.5)
    with pytest.raises(ValueError):
        trim.walk(lambda code: 32.0, -1)


@pytest.mark.parametrize("offset", [-0.3, 0.0, 0.3])
@pytest.mark.parametrize("gain", [26.0, 32.0, 38.0])
def test_the_four_trim_inputs_read_the_gain_within_two_steps(gain, offset):
    from pemtrix.adc_dc import TRIM_INPUTS

    inputs = [DC_INPUTS_LSB1[index] for index in TRIM_INPUTS]
    assert measured_gain(gain, offset, inputs) == pytest.approx(gain, rel=2 * TRIM_STEP)


class FakeResult:
    def __init__(self, vin, code, stage1):
        self.vin, self.codes, self.stage1 = [vin], [code], [stage1]


def fake_trim(gain_of_code, corner_name="tt"):
    """A Trim whose conversions come from the model converter above, with the gain that each code has."""
    from pemtrix.adc import Corner
    from pemtrix.adc_dc import Trim

    bench = Trim(corner=Corner(1.2, 0.9, 0.45, 27, corner_name), timing=None)

    def convert(code, indices, tag):
        inputs = [DC_INPUTS_LSB1[index] for index in indices]
        found, sums = converter(inputs, gain_of_code(code))
        return {index: FakeResult(value * codes.LSB1, c, s) for index, value, c, s in zip(indices, inputs, found, sums)}

    bench.convert = convert
    return bench


def test_trim_stops_at_the_start_when_stage2_does_not_move():
    from pemtrix.adc_dc import UNTRIMMED

    bench = fake_trim(lambda code: 0.0)
    assert bench.run() == UNTRIMMED
    assert bench.stopped and list(bench.gains) == [UNTRIMMED]


def test_trim_keeps_the_last_code_with_a_gain_when_the_next_has_none():
    from pemtrix.adc_dc import UNTRIMMED

    bench = fake_trim(lambda code: 36.0 if code == UNTRIMMED else 0.0)
    assert bench.run() == UNTRIMMED
    assert bench.stopped and len(bench.gains) == 2


def test_trim_walks_when_every_code_has_a_gain():
    bench = fake_trim(lambda code: 36.0 * (1 - TRIM_STEP) ** (code - 4))
    code = bench.run()
    assert not bench.stopped and code > 4


def test_trim_confirming_its_start_code_converts_one_set():
    bench = fake_trim(lambda code: 24.0 * (1 - TRIM_STEP) ** code, corner_name="ss_cold")
    assert bench.run() == 0
    assert list(bench.gains) == [0]
