import numpy as np
import pytest

from pemtrix import codes
from pemtrix.adc_dc import DC_INPUTS_LSB1, gain_from_codes
from pemtrix.adc_startup import first_good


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


def test_gain_from_codes_scales_and_keeps_sign():
    assert gain_from_codes(100, 114.4) == pytest.approx(32.0)
    assert gain_from_codes(100, 128.8) == pytest.approx(64.0)
    assert gain_from_codes(114.4, 100) == pytest.approx(-32.0)
    with pytest.raises(codes.MeasurementError):
        gain_from_codes(None, 100)


def test_first_good_counts_from_the_last_bad_code():
    assert first_good([20, None, 3, 1, 0]) == 2
    assert first_good([0, 1, 2]) == 0
    assert first_good([0, 1, 9]) == 99
    assert first_good([0, 1, None]) == 99
    assert first_good([]) == 99
    assert first_good([0, -9, 1]) == 2


def test_dc_inputs_spread_their_residues():
    residues = [value - np.floor(value) - 0.5 for value in DC_INPUTS_LSB1]
    assert min(residues) < -0.4 and max(residues) > 0.4
    near = [value for value in DC_INPUTS_LSB1 if min(value - np.floor(value), np.ceil(value) - value) <= 0.05]
    assert len(near) >= 2
