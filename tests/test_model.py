import math
import os
from pathlib import Path

import numpy as np
import pytest

from pemtrix import codes, model

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def nominal(gain=32.0, **changes):
    """Parameters of an ideal die with an attenuation of 0.87 and a straight held residue of the given gain."""
    units, sampled, rest, _ = model.stage1_array((ROOT / "cells" / "s1_dac.sp").read_text())
    unit = 4e-15
    grid = np.linspace(-0.75, 0.75, 13) * model.LSB1
    values = dict(units=units, sampled=frozenset(sampled), rest=rest, unit_capacitance=unit, unit_sigma=0.0,
                  parasitic=model.parasitic_from_attenuation(units, sampled, unit, 0.87), vref=0.9, temperature=27.0,
                  law=model.Law.fit(0.87 * grid, gain * grid), comparator_offset_sigma=0.0, mode_offset_sigma=0.0,
                  latch_noise=0.0, stage2_capacitance=1e-9, stage2_offset_sigma=0.0, interp_offset_sigma=0.0,
                  stage2_noise=0.0)
    values.update(changes)
    return model.Parameters(**values)


# SPECTRUM
def test_known_sine_with_known_noise():
    amplitude, sigma = 0.8, 1e-3
    rng = np.random.default_rng(7)
    record = model.sine(amplitude=amplitude) + sigma * rng.standard_normal(model.SAMPLES)
    expected = 10 * math.log10(amplitude**2 / 2 / sigma**2)
    assert model.tone(record, model.CYCLES)["sndr_db"] == pytest.approx(expected, abs=0.2)


def test_spur_sets_sfdr():
    n = np.arange(model.SAMPLES)
    record = model.sine() + 0.85e-3 * np.sin(2 * np.pi * 3 * model.CYCLES * n / model.SAMPLES)
    assert model.tone(record, model.CYCLES)["sfdr_db"] == pytest.approx(60.0, abs=0.01)


def test_ideal_converter_gives_ten_bit_sndr():
    parameters = nominal()
    codes_out, _, _ = model.convert(parameters, model.draw_die(parameters, None, mismatch=False), model.sine())
    expected = 6.02 * 10 + 1.76 + 20 * math.log10(model.AMPLITUDE / 0.9)
    assert model.tone(codes_out, model.CYCLES)["sndr_db"] == pytest.approx(expected, abs=0.3)


@pytest.mark.parametrize("record", [
    list(model.sine()[:-1]) + ["x"],
    model.sine()[:3000],
    np.append(model.sine()[:-1], np.nan),
])
def test_garbled_or_truncated_record_fails(record):
    with pytest.raises(codes.MeasurementError):
        model.tone(record, model.CYCLES)


def test_incoherent_record_fails():
    with pytest.raises(codes.MeasurementError):
        model.tone(model.sine(), 2048)


# WORST OF THE SEEDS
def test_worst_picks_the_lowest_in_both_orders():
    assert model.worst([55.0, 61.0]) == 55.0
    assert model.worst([61.0, 55.0]) == 55.0


def test_worst_refuses_a_missing_figure():
    with pytest.raises(codes.MeasurementError):
        model.worst([55.0, float("nan")])
    with pytest.raises(codes.MeasurementError):
        model.worst([])


# GAIN
SPAN = np.array([-0.5, -0.25, -0.125, -0.03125, 0.0, 0.03125, 0.125, 0.25, 0.5]) * model.LSB1


def test_gain_of_sixteen_against_thirty_two():
    noisy = dict(latch_noise=100e-6, stage2_noise=0.4e-3)
    measured = model.residue_gain(nominal(gain=16.0, **noisy), SPAN)
    assert measured == pytest.approx(16.0, rel=0.01)
    assert model.agreement_pct(measured, 32.0) == pytest.approx(50.0, abs=1.0)
    assert model.residue_gain(nominal(**noisy), SPAN) == pytest.approx(32.0, rel=0.01)


def test_agreement_is_symmetric_in_sign():
    assert model.agreement_pct(30.4, 32.0) == pytest.approx(5.0)
    assert model.agreement_pct(33.6, 32.0) == pytest.approx(5.0)


def test_gain_fit_refuses_a_short_grid():
    with pytest.raises(codes.MeasurementError):
        model.Law.fit([0.0, 0.01], [0.0, 0.32])


# NETLIST AND KIT
def test_array_weights_follow_the_netlist():
    text = (ROOT / "cells" / "s1_dac.sp").read_text()
    units, sampled, rest, size = model.stage1_array(text)
    assert units == {6: 32, 5: 16, 4: 8, 3: 4, 2: 4, 1: 2, 0: 1}
    assert sampled == {6, 5, 4, 3, 2} and rest[6] == "vss" and rest[5] == "vref"
    wrong, _, _, _ = model.stage1_array(text.replace("Xc0 top b0 s1_cap1", "Xc0 top b0 s1_cap2"))
    assert wrong[0] == 2


def test_a_wrong_capacitor_moves_the_sndr():
    parameters = nominal(units={6: 32, 5: 16, 4: 8, 3: 4, 2: 4, 1: 2, 0: 2})
    codes_out, _, _ = model.convert(parameters, model.draw_die(parameters, None, mismatch=False), model.sine())
    assert model.tone(codes_out, model.CYCLES)["sndr_db"] < 54


def test_kit_matching_gives_the_unit_sigma():
    # the kit is required: a missing kit fails here rather than skipping
    assert KIT.is_dir(), f"{KIT} is missing"
    assert model.mim_matching(KIT) == pytest.approx(0.01)
    assert model.mim_capacitance(KIT, (1.58e-6, 1.58e-6)) == pytest.approx(4.0e-15, rel=0.01)
