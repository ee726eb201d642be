import numpy as np
import pytest

from pemtrix import codes, views
from pemtrix.adc import Result

VDD = 1.2


def test_stage2_result_spans_minus_32_to_31():
    assert views.stage2_result(0, 0, 0, 0, 0, 0, 0, 0) == -32
    assert views.stage2_result(1, 1, 1, 1, 1, 1, 1, 1) == 31
    assert views.stage2_result(1, 0, 0, 0, 0, 0, 0, 0) == 0
    assert views.stage2_result(0, 1, 1, 0, 1, 1, 0, 0) == -32 + 16 + 4 + 1


def run(bits, latches, held, strobe=100e-9, sampling=60e-9):
    """A single conversion's waves: stage-1 controls and stage-2 latches from 80 ns, held residue after 90 ns."""
    time = np.linspace(0, 120e-9, 1201)
    waves = {"time": time}
    for name, bit in zip(codes.STAGE1_WEIGHTS, bits):
        waves[name] = np.where(time > 80e-9, VDD * bit, 0.0)
    for name, bit in zip(views.LATCH_PROBES, latches):
        waves[name] = np.where(time > 80e-9, VDD * bit, 0.0)
    waves["xadc.xcore.closed"] = np.where((time > 70e-9) & (time < 90e-9), VDD, 0.0)
    waves["xadc.outp_a"] = np.where(time > 85e-9, 0.6 + held / 2, VDD)
    waves["xadc.outm_a"] = np.where(time > 85e-9, 0.6 - held / 2, VDD)
    return Result([0.0], [500], [strobe], [0], [sampling], waves, 1.0)


BITS = (1, 0, 1, 1, 0, 0, 1)
LATCHES = (1, 1, 0, 1, 0, 1, 1, 0)


def test_conversion_reads_bits_d2_and_held():
    found = views.conversion(run(BITS, LATCHES, 0.3), VDD)
    assert found["stage1"] == BITS
    assert found["d2"] == views.stage2_result(*LATCHES)
    assert found["held"] == pytest.approx(0.3)


@pytest.mark.parametrize("first, second", [(0.300, 0.302), (0.302, 0.300)])
def test_views_agree_within_the_limits_in_both_orders(first, second):
    a = views.conversion(run(BITS, LATCHES, first), VDD)
    b = views.conversion(run(BITS, LATCHES, second), VDD)
    assert views.summary([(a, b)])["views_disagree"] == 0


@pytest.mark.parametrize("order", [0, 1])
def test_each_kind_of_difference_counts(order):
    plain = views.conversion(run(BITS, LATCHES, 0.3), VDD)
    flipped = views.conversion(run((0,) + BITS[1:], LATCHES, 0.3), VDD)
    d2_two_off = views.conversion(run(BITS, LATCHES[:5] + (0, 0, 0), 0.3), VDD)
    held_off = views.conversion(run(BITS, LATCHES, 0.31), VDD)
    for other in (flipped, d2_two_off, held_off):
        pair = (plain, other) if order == 0 else (other, plain)
        assert views.summary([pair])["views_disagree"] == 1
    found = views.summary([(plain, d2_two_off), (plain, held_off)])
    assert found["view_d2_difference_lsb2"] == 2
    assert found["view_held_difference_pct"] == pytest.approx(100 * (1 - 0.30 / 0.31), rel=1e-3)


def test_missing_or_unfinished_runs_fail():
    broken = run(BITS, LATCHES, 0.3)
    del broken.waves["xadc.xseq.a1"]
    with pytest.raises(codes.MeasurementError):
        views.conversion(broken, VDD)
    with pytest.raises(codes.MeasurementError):
        views.conversion(run(BITS, LATCHES, 0.3, strobe=None), VDD)
    with pytest.raises(codes.MeasurementError):
        views.summary([])
    tiny = views.conversion(run(BITS, LATCHES, 0.0002), VDD)
    with pytest.raises(codes.MeasurementError):
        views.compare(tiny, tiny)


def test_the_logic_model_refuses_a_path_that_ngspice_would_lowercase(tmp_path, monkeypatch):
    from pemtrix import adc
    from pemtrix.adc import Corner
    from pemtrix.ngspice import SimulationError

    corner = Corner(1.2, 0.9, 0.45, 27.0, "tt", "tt", "")
    for folder, fails in (("lower", False), ("Upper", True)):
        path = tmp_path / folder / "sequencer_logic_{liberty}.vvp"
        path.parent.mkdir()
        (path.parent / "sequencer_logic_typ.vvp").write_text("")
        monkeypatch.setattr(adc, "LOGIC", path)
        if fails or str(tmp_path) != str(tmp_path).lower():
            with pytest.raises(SimulationError):
                adc.logic_model(corner)
        else:
            assert str(path.parent) in adc.logic_model(corner)


def test_truncation_is_the_same_in_both_views_and_finer_for_held_voltages():
    from pemtrix.adc import FINE_TRUNCATION, MIXED, TRANSISTOR, TRUNCATION, truncation

    assert truncation(TRANSISTOR, False) == ""
    assert truncation(MIXED, False) == f" xtrtol={TRUNCATION}"
    assert truncation(TRANSISTOR, True) == f" trtol={FINE_TRUNCATION}"
    assert truncation(MIXED, True) == f" trtol={FINE_TRUNCATION} xtrtol={FINE_TRUNCATION}"
    assert FINE_TRUNCATION < TRUNCATION


def test_the_mixed_view_takes_the_headers_truncation_tolerance():
    import re
    import tomllib
    from pathlib import Path

    from pemtrix.adc import TRUNCATION

    config = tomllib.loads((Path(__file__).parents[1] / "signoff" / "pemtrix.toml").read_text())
    assert re.search(r"\btrtol=(\d+)", config["spice"]["options"]).group(1) == str(TRUNCATION)
