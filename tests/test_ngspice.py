import pytest

from pemtrix import ngspice


def test_values_reads_names_and_numbers_and_skips_prose():
    found = ngspice.values("gain = 31.5\nnote = nan?\nTotal analysis time (seconds) = 3\noffset_mv=-4.2e-1\n")
    assert found == {"gain": 31.5, "offset_mv": -0.42}


def test_require_fails_on_a_missing_or_non_finite_value():
    assert ngspice.require({"a": 1.0, "b": 2.0}, ["b", "a"]) == [2.0, 1.0]
    with pytest.raises(ngspice.SimulationError):
        ngspice.require({"a": 1.0}, ["a", "b"])
    with pytest.raises(ngspice.SimulationError):
        ngspice.require({"a": float("nan")}, ["a"])


def test_signoff_files_fail_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(ngspice.SimulationError):
        ngspice.signoff_files()


def test_run_fails_on_an_error_in_the_log(tmp_path):
    deck = "broken deck\nv1 a 0 1\nr1 a 0 1k\n.tran 1n 10n\n.control\nrun\nmeas tran x find v(nowhere) at=5n\n.endc\n.end\n"
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck, tmp_path, "broken")


def test_the_icarus_shim_time_reversal_alone_voids_no_run():
    reversal = "Error: time reversal (1.1e-10->1.05e-10) in Icarus Shim VPI!"
    assert ngspice.fatal_lines(f"Reference value :  1.2e-10{reversal}\n{reversal}\nout = 1\n") == []


@pytest.mark.parametrize("line", ["Instance: a.xdut.alogic   Message: Warning: mismatched XSPICE/co-simulator input counts: 20/0.",
                                  "SDF ERROR: sequencer_logic_typ.sdf:607: Invalid/malformed COND",
                                  "Error: time reversal (1e-10->9e-11) in Icarus Shim VPI! Error: singular matrix",
                                  "/build/rtl/sequencer_logic_typ.vvp: Unable to open input file."])
def test_a_broken_co_simulation_voids_the_run(line):
    assert ngspice.fatal_lines(f"out = 1\n{line}\n") == [line.strip()]


def test_run_returns_the_printed_values(tmp_path):
    deck = "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.op\n.control\nrun\nlet half = v(b)\necho out = $&half\n.endc\n.end\n"
    assert ngspice.values(ngspice.run(deck, tmp_path, "divider"))["out"] == pytest.approx(0.75)


def test_a_stopped_run_is_repeated_with_the_next_settings(tmp_path, monkeypatch):
    from pemtrix import adc

    tried = []

    def fake_run(text, folder, name, minutes=20):
        tried.append(next(line for line in text.splitlines() if line.startswith(".options")))
        log = "Total elapsed time (seconds) = 5\n"
        if len(tried) <= len(adc.RETRY_OPTIONS):
            (folder / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small; trouble with node \"vref\"\n" + log)
            raise ngspice.SimulationError("ngspice exited with 1")
        (folder / f"{name}.log").write_text(log)
        return log

    monkeypatch.setattr(adc, "run", fake_run)
    monkeypatch.setattr(adc, "signoff_files", lambda: ("header.spice", "cells.spice"))
    monkeypatch.setattr(adc.codes, "read_table", lambda path, names: (_ for _ in ()).throw(RuntimeError("read")))
    corner = adc.Corner(1.2, 0.9, 0.45, 27, "tt")
    with pytest.raises(RuntimeError, match="read"):
        adc.convert(corner, [0.1], 4, folder=tmp_path)
    assert tried == [f".options {adc.OPTIONS}", *[f".options {options}" for options in adc.RETRY_OPTIONS]]
    assert (tmp_path / "adc" / "conversions_stopped0.log").exists()


def test_a_bench_copy_of_the_netlist_replaces_signoff_s(tmp_path, monkeypatch):
    from pemtrix import adc

    decks = []

    def fake_run(text, folder, name, minutes=20):
        decks.append(text)
        raise ngspice.SimulationError("stop")

    monkeypatch.setattr(adc, "run", fake_run)
    monkeypatch.setattr(adc, "signoff_files", lambda: ("header.spice", "cells.spice"))
    corner = adc.Corner(1.2, 0.9, 0.45, 27, "tt")
    for netlist in (None, tmp_path / "copy.spice"):
        with pytest.raises(ngspice.SimulationError):
            adc.convert_parts(corner, [[0.1]], 4, folder=tmp_path, netlist=netlist)
    assert '.include "cells.spice"' in decks[0] and "copy.spice" not in decks[0]
    assert f'.include "{tmp_path / "copy.spice"}"' in decks[1] and "cells.spice" not in decks[1]


def tries_until_failure(tmp_path, monkeypatch, log, message):
    """Number of ngspice runs that convert makes when every run fails with this log."""
    from pemtrix import adc

    tried = []

    def fake_run(text, folder, name, minutes=20):
        tried.append(name)
        (folder / f"{name}.log").write_text(log)
        raise ngspice.SimulationError(message)

    monkeypatch.setattr(adc, "run", fake_run)
    monkeypatch.setattr(adc, "signoff_files", lambda: ("header.spice", "cells.spice"))
    with pytest.raises(ngspice.SimulationError):
        adc.convert(adc.Corner(1.2, 0.9, 0.45, 27, "tt"), [0.1], 4, folder=tmp_path)
    return len(tried)


def test_a_run_that_stops_at_every_setting_fails(tmp_path, monkeypatch):
    from pemtrix import adc

    log = "doAnalyses: TRAN:  Timestep too small; trouble with node \"vref\"\n"
    assert tries_until_failure(tmp_path, monkeypatch, log, "ngspice exited with 1") == 1 + len(adc.RETRY_OPTIONS)


def test_a_run_that_fails_otherwise_is_not_repeated(tmp_path, monkeypatch):
    assert tries_until_failure(tmp_path, monkeypatch, "Error: unknown subckt\n", "unknown subckt") == 1


def test_a_ramp_slope_passes_through_the_first_sampled_value():
    from pemtrix import adc

    timing = adc.Timing()
    slope = 1e5
    points = adc.input_wave([0.1], timing, slope)
    (t0, v0), (t1, v1) = points
    edge = timing.sampling(0)
    assert v0 + (v1 - v0) * (edge - t0) / (t1 - t0) == pytest.approx(0.1)
    assert (v1 - v0) / (t1 - t0) == pytest.approx(slope)
    assert adc.input_wave([0.1, 0.2], timing, True)[-1][1] == pytest.approx(0.2)
