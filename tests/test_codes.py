import numpy as np
import pytest

from pemtrix import codes
from pemtrix.adc_dc import DC_INPUTS_LSB1
from pemtrix.adc_startup import first_good, missed


def test_ideal_code_at_mid_scale_and_ends():
    assert codes.ideal_code(0.0) == pytest.approx(511.5)
    assert codes.ideal_code(0.9 - codes.LSB / 2) == pytest.approx(1023.0)
    assert codes.ideal_code(-0.9 + codes.LSB / 2) == pytest.approx(0.0)


def test_worst_error_finds_the_largest_either_way():
    vin = np.array([-0.5, 0.0, 0.5])
    ideal = codes.ideal_code(vin)
    assert codes.worst_error(ideal + [0, 3, -1], vin) == pytest.approx(3)
    assert codes.worst_error(ideal + [0, -1, 3], vin) == pytest.approx(3)
    assert codes.worst_error(ideal + [-5, 1, 0], vin) == pytest.approx(5)


def test_line_distance_ignores_gain_and_offset_but_not_a_bow():
    vin = np.linspace(-0.8, 0.8, 8)
    line = 2.0 * codes.ideal_code(vin) + 7
    assert codes.line_distance(line, vin) == pytest.approx(0, abs=1e-9)
    bowed = line.copy()
    bowed[3] += 4
    assert 2.5 < codes.line_distance(bowed, vin) < 4
    assert codes.line_distance(bowed, vin) == pytest.approx(codes.line_distance(bowed[::-1], vin[::-1]))


def test_errors_reject_mismatched_or_missing_codes():
    with pytest.raises(codes.MeasurementError):
        codes.worst_error([1, 2], [0.1])
    with pytest.raises(codes.MeasurementError):
        codes.worst_error([1, None], [0.1, 0.2])
    with pytest.raises(codes.MeasurementError):
        codes.line_distance([1, 2], [0.1, 0.2])


def test_edges_interpolate_and_keep_direction():
    time = np.array([0, 1, 2, 3, 4.0])
    signal = np.array([0, 0, 1, 1, 0.0])
    assert codes.edges(time, signal, 0.5) == pytest.approx([1.5])
    assert codes.edges(time, signal, 0.5, rising=False) == pytest.approx([3.5])


def waves_for(code_values, vdd=1.2, period=10.0):
    time = np.arange(0, period * len(code_values) + 1, 0.5)
    waves = {"time": time, "drdy": np.zeros_like(time)}
    for bit in range(10):
        waves[f"dout{bit}"] = np.zeros_like(time)
    for index, code in enumerate(code_values):
        start = index * period
        if code is None:
            continue
        ready = (time >= start + 5) & (time < start + period)
        waves["drdy"][ready] = vdd
        for bit in range(10):
            if code >> bit & 1:
                waves[f"dout{bit}"][time >= start + 4.5] = vdd
            else:
                waves[f"dout{bit}"][time >= start + 4.5] = 0
    return waves


def test_read_codes_reads_bits_in_order_and_counts_a_missing_code():
    waves = waves_for([1, 512, None, 1023])
    found, strobes = codes.read_codes(waves, 1.2, [(i * 10.0, i * 10.0 + 10) for i in range(4)], delay=0.5)
    assert found == [1, 512, None, 1023]
    assert strobes[2] is None and strobes[0] == pytest.approx(4.75)


def test_read_table_fails_on_garbled_or_short_files(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("0 1 0 2\n1e-9 1.1 1e-9 2.2\n")
    waves = codes.read_table(good, ["a", "b"])
    assert waves["b"][1] == pytest.approx(2.2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 0 2\n1e-9 nan? 1e-9 2.2\n")
    with pytest.raises(codes.MeasurementError):
        codes.read_table(garbled, ["a", "b"])
    short = tmp_path / "short.txt"
    short.write_text("0 1 0 2\n")
    with pytest.raises(codes.MeasurementError):
        codes.read_table(short, ["a", "b"])
    with pytest.raises(codes.MeasurementError):
        codes.read_table(good, ["a", "b", "c"])


def test_average_power_sign_and_value():
    time = np.linspace(0, 1e-6, 11)
    current = -np.full_like(time, 10e-6)
    assert codes.average_power(time, current, 1.2, 0, 1e-6) == pytest.approx(12e-6)
    with pytest.raises(codes.MeasurementError):
        codes.average_power(time, current, 1.2, 0, 2e-6)


def ideal(values):
    return [int(round(float(codes.ideal_code(value)))) for value in values]


def test_first_good_counts_from_the_last_bad_code():
    vin = [0.1, -0.3, 0.2] * 2
    good = ideal(vin)
    assert first_good(good, vin) == 0
    assert first_good([good[0] + 20, None] + good[2:], vin) == 2
    assert first_good(good[:5] + [None], vin) == 99
    assert first_good([], []) == 99
    with pytest.raises(codes.MeasurementError):
        first_good(good, vin[:-1])


def test_first_good_catches_a_stage_2_that_starts_dead():
    # the first two conversions keep only the stage-1 part, 5 codes off but inside the ideal limit
    vin = [0.1, -0.3, 0.2] * 2
    good = ideal(vin)
    dead = [good[0] - 5, good[1] + 5] + good[2:]
    assert first_good(dead, vin) == 2
    late = good[:2] + [good[2] + 5] + good[3:]
    assert first_good(late, vin) == 3


def test_missed_counts_drdy_from_an_abort():
    rises = [200.0, 400.0, 600.0]
    assert missed([150.0, 350.0, 550.0], rises) == 0
    # drdy only from the clock edge that ends each conversion
    assert missed([200.4, 400.4, 600.4], rises) == 3
    assert missed([150.0, None, 600.4], rises) == 2
    with pytest.raises(codes.MeasurementError):
        missed([150.0], rises)


def test_startup_bench_on_waveforms_with_aborts_only():
    period, count = 10.0, 3
    waves = waves_for([700, 300, 600], period=period)
    # drdy rises only just after each next clock edge, as the abort path raises it
    time = waves["time"]
    waves["drdy"] = np.where(((time % period) >= 0.5) & ((time % period) < 2.5) & (time >= period), 1.2, 0.0)
    windows = [(index * period + 3, (index + 1) * period + 3) for index in range(count)]
    found, strobes = codes.read_codes(waves, 1.2, windows, delay=0.2)
    assert missed(strobes, [(index + 1) * period for index in range(count)]) == count


def test_dc_inputs_spread_their_residues():
    residues = [value - np.floor(value) - 0.5 for value in DC_INPUTS_LSB1]
    assert min(residues) < -0.4 and max(residues) > 0.4
    near = [value for value in DC_INPUTS_LSB1 if min(value - np.floor(value), np.ceil(value) - value) <= 0.05]
    assert len(near) >= 2
