import numpy as np
import pytest

from pemtrix import codes
from pemtrix.held_residue import change_pct, delayed_netlist, deviation_pct, done_before_open, residue_after_stage1
from pemtrix.views import held_residue as held_at_stage2


def waves(held, start=80e-9, done_at=77e-9):
    time = np.linspace(0, 120e-9, 2401)
    closed = np.where((time > start - 5e-9) & (time < start), 1.2, 0.0)
    outp = np.where(time > start - 5e-9, 0.6 + held / 2, 1.2)
    outm = np.where(time > start - 5e-9, 0.6 - held / 2, 1.2)
    # DAC a moves to its first threshold 0.5 ns after the switches open
    outp = np.where(time > start + 0.5e-9, outp + 0.3, outp)
    # done also rises at each stage-1 decision, before amp closes the switches
    done = np.zeros_like(time)
    for rise in (65e-9, 70e-9, done_at):
        done = np.where((time >= rise) & (time < rise + 2e-9), 1.2, done)
    return {"time": time, "xadc.xcore.closed": closed, "xadc.outp_a": outp, "xadc.outm_a": outm, "xadc.done": done}


NETLIST = """* the cells
.subckt ra_timer outp outm rst trim0 trim1 trim2 done vdd vss
XMx done outp vss vss sg13_lv_nmos w=1u l=0.13u
.ends ra_timer
.subckt ra_core inp inm clk_ra amp trim0 trim1 trim2 outp_a outm_a outp_b outm_b dec valid done vdd vss
Xbias bias vdd vss ra_bias
Xtimer outp outm clk_ra trim0 trim1 trim2 done vdd vss ra_timer
Xsample outp outm clk_ra amp done stop stop_b closed outp_a outm_a outp_b outm_b vdd vss s2_sample
.ends ra_core
.subckt pemtrix_adc done vdd vss
cw_done done vss 4f
.ends pemtrix_adc
"""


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


def test_done_is_the_last_rise_before_the_switches_open():
    assert done_before_open(waves(0.25), 1.2, 60e-9) == pytest.approx(77e-9, abs=30e-12)
    assert done_before_open(waves(0.25, done_at=77.05e-9), 1.2, 60e-9) == pytest.approx(77.05e-9, abs=30e-12)


def test_done_that_never_rises_or_switches_that_never_open_fail():
    found = waves(0.25)
    found["xadc.done"] = np.zeros_like(found["time"])
    with pytest.raises(codes.MeasurementError):
        done_before_open(found, 1.2, 60e-9)
    with pytest.raises(codes.MeasurementError):
        done_before_open(waves(0.25), 1.2, 100e-9)
    found = waves(0.25)
    del found["xadc.done"]
    with pytest.raises(codes.MeasurementError):
        done_before_open(found, 1.2, 60e-9)


def test_delay_moves_only_the_timer_output():
    copy = delayed_netlist(NETLIST, 50e-12)
    core = copy[copy.index(".subckt ra_core"):copy.index(".ends ra_core")]
    assert "Xtimer outp outm clk_ra trim0 trim1 trim2 done_timer vdd vss ra_timer" in core
    assert "Xsample outp outm clk_ra amp done stop" in core
    assert "tdone_line done_line_in vss done_line_out vss z0=50 td=5e-11 rel=1 abs=1e9" in core
    assert "edone_receive done vss done_line_out vss 2" in core
    # the timer's own definition and the levels above stay as they were
    assert "XMx done outp vss vss" in copy
    assert ".subckt pemtrix_adc done vdd vss\ncw_done done vss 4f" in copy
    assert copy.count("done_timer") == 4


def test_delay_edits_every_copy_of_ra_core():
    copy = delayed_netlist(NETLIST + NETLIST, 50e-12)
    assert copy.count("trim2 done_timer vdd vss ra_timer") == 2
    assert copy.count("tdone_line") == 2
    assert copy.count(".ends ra_core") == 2


def test_delay_fails_on_a_netlist_it_cannot_edit():
    with pytest.raises(codes.MeasurementError):
        delayed_netlist(NETLIST.replace("ra_core", "ra_kern"), 50e-12)
    with pytest.raises(codes.MeasurementError):
        delayed_netlist(NETLIST + NETLIST.replace("trim2 done vdd vss ra_timer", "trim2 fired vdd vss ra_timer"), 50e-12)
    with pytest.raises(codes.MeasurementError):
        delayed_netlist(NETLIST.replace(".ends ra_core\n", ""), 50e-12)
    with pytest.raises(codes.MeasurementError):
        delayed_netlist(NETLIST.replace("trim2 done vdd vss ra_timer", "trim2 fired vdd vss ra_timer"), 50e-12)
    with pytest.raises(codes.MeasurementError):
        delayed_netlist(NETLIST.replace("Xbias bias vdd vss ra_bias", "Xtimer2 a b c d e f done vdd vss ra_timer"),
                        50e-12)
    with pytest.raises(codes.MeasurementError):
        delayed_netlist("", 50e-12)


def test_change_is_relative_to_the_plain_residue_for_either_sign():
    assert change_pct([0.33, -0.33], [0.3, -0.3]) == pytest.approx([10.0, 10.0])
    assert change_pct([0.27, -0.3], [0.3, -0.3]) == pytest.approx([-10.0, 0.0])


def test_change_fails_on_missing_or_garbled_values():
    with pytest.raises(codes.MeasurementError):
        change_pct([0.3], [0.3, -0.3])
    with pytest.raises(codes.MeasurementError):
        change_pct([], [])
    with pytest.raises(codes.MeasurementError):
        change_pct([0.3, float("nan")], [0.3, -0.3])
    with pytest.raises(codes.MeasurementError):
        change_pct([0.3, -0.3], [0.3, float("inf")])
    with pytest.raises(codes.MeasurementError):
        change_pct([0.3, -0.3], [0.3, 0.0])
    with pytest.raises(ValueError):
        change_pct(["0.3", "garbled"], [0.3, -0.3])


FLAT = """* ra_core, extracted
.subckt ra_core inp inm clk_ra amp trim0 trim1 trim2 outp_a outm_a outp_b outm_b dec valid done vdd vss
X31 done xtimer_done_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u
X209 vss xtimer_done_b done vss sg13_lv_nmos w=0.6u l=0.13u
X40 xsample_stop_b done vdd vdd sg13_lv_pmos w=0.6u l=0.13u
C12 done vss 3f
.ends
"""


def test_delay_in_the_flat_core_moves_only_the_timer_output_stage():
    copy = delayed_netlist(FLAT, 50e-12)
    assert "X31 done_timer xtimer_done_b vdd vdd" in copy
    assert "X209 vss xtimer_done_b done_timer vss" in copy
    # what done drives, and its wire, stay on done
    assert "X40 xsample_stop_b done vdd vdd" in copy
    assert "C12 done vss 3f" in copy
    assert "edone_receive done vss done_line_out vss 2" in copy


def test_delay_fails_on_a_flat_core_without_the_timer_output_stage():
    with pytest.raises(codes.MeasurementError):
        delayed_netlist(FLAT.replace("xtimer_done_b", "xsample_other"), 50e-12)
    with pytest.raises(codes.MeasurementError):
        delayed_netlist(FLAT.replace("X209 vss xtimer_done_b done vss", "X209 vss xtimer_done_b fired vss"), 50e-12)
