import numpy as np
import pytest

from pemtrix import codes
from pemtrix.held_residue import deviation_pct, held_at_stage2, residue_after_stage1


def waves(held, start=80e-9):
    time = np.linspace(0, 120e-9, 2401)
    closed = np.where((time > start - 5e-9) & (time < start), 1.2, 0.0)
    outp = np.where(time > start - 5e-9, 0.6 + held / 2, 1.2)
    outm = np.where(time > start - 5e-9, 0.6 - held / 2, 1.2)
    # DAC a moves to its first threshold 0.5 ns after the switches open
    outp = np.where(time > start + 0.5e-9, outp + 0.3, outp)
    return {"time": time, "xadc.xcore.closed": closed, "xadc.outp_a": outp, "xadc.outm_a": outm}


def test_held_residue_is_read_before_dac_a_moves():
    assert held_at_stage2(waves(0.25), 1.2, 60e-9) == pytest.approx(0.25, abs=1e-9)
    assert held_at_stage2(waves(-0.1), 1.2, 60e-9) == pytest.approx(-0.1, abs=1e-9)


def test_switches_that_never_open_fail():
    with pytest.raises(codes.MeasurementError):
        held_at_stage2(waves(0.25), 1.2, 100e-9)


def test_residue_follows_the_stage1_level():
    assert residue_after_stage1(3.8 * codes.LSB1, 37) == pytest.approx(0.3 * codes.LSB1)
    assert residue_after_stage1(-6.8 * codes.LSB1, 27) == pytest.approx(-0.3 * codes.LSB1)
    with pytest.raises(codes.MeasurementError):
        residue_after_stage1(0.0, None)


def test_deviation_is_the_worst_in_either_order():
    assert deviation_pct([0.26, -0.25], [0.25, -0.25]) == pytest.approx(4.0)
    assert deviation_pct([-0.25, 0.26], [-0.25, 0.25]) == pytest.approx(4.0)
    assert deviation_pct([0.5, -0.5], [0.25, -0.25]) == pytest.approx(100.0)
    assert deviation_pct([-0.25, 0.25], [0.25, -0.25]) == pytest.approx(200.0)


def test_deviation_fails_on_missing_values():
    with pytest.raises(codes.MeasurementError):
        deviation_pct([0.25], [0.25, -0.25])
    with pytest.raises(codes.MeasurementError):
        deviation_pct([float("nan"), 0.2], [0.25, -0.25])
    with pytest.raises(codes.MeasurementError):
        deviation_pct([0.2, 0.2], [0.0, -0.25])
