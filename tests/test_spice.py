import pytest

from ricflat import spice


def netlist(tmp_path, monkeypatch, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))


def test_extracted_cell_is_seen(tmp_path, monkeypatch):
    netlist(tmp_path, monkeypatch, "* The cells of bench carrier\n* trigen, extracted by Magic\n"
                                   ".subckt trigen vdd vss itrim\n.ends\n* bandgap\n.subckt bandgap vdd vss\n.ends\n")
    assert spice.extracted("trigen")
    assert not spice.extracted("bandgap")


def test_schematic_cell_is_not_extracted(tmp_path, monkeypatch):
    netlist(tmp_path, monkeypatch, "* trigen\n.subckt trigen vdd vss itrim\n.ends\n")
    assert not spice.extracted("trigen")


def test_missing_cell_fails(tmp_path, monkeypatch):
    netlist(tmp_path, monkeypatch, "* bandgap, extracted by Magic\n.subckt bandgap vdd vss\n.ends\n")
    with pytest.raises(spice.SimulationError, match="no subcircuit trigen"):
        spice.extracted("trigen")


def test_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    with pytest.raises(spice.SimulationError):
        spice.extracted("trigen")


def test_unset_netlist_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(spice.SimulationError, match="not set"):
        spice.extracted("trigen")


def stalls_then_runs(calls, first_error):
    def fake(name, body, temp, vdd, minutes):
        calls.append((name, body))
        if len(calls) == 1:
            raise spice.SimulationError(first_error)
        return "log"
    return fake


def test_stall_is_run_again_with_first_order(monkeypatch, capsys):
    calls = []
    monkeypatch.setattr(spice, "simulate", stalls_then_runs(calls, "x.sp failed (1): Timestep too small; time = 1e-6"))
    assert spice.run("reading", "wrdata reading.txt v(clk)") == "log"
    assert [name for name, _ in calls] == ["reading", "reading_first_order"]
    assert calls[1][1].startswith(".options method=gear maxord=1\n")
    assert "wrdata reading.txt" in calls[1][1]
    assert "first order" in capsys.readouterr().out


def test_other_errors_are_not_run_again(monkeypatch):
    calls = []
    monkeypatch.setattr(spice, "simulate", stalls_then_runs(calls, "x.sp failed (1): Error: unknown subckt"))
    with pytest.raises(spice.SimulationError, match="unknown subckt"):
        spice.run("reading", "body")
    assert len(calls) == 1


def test_no_fallback_when_turned_off(monkeypatch):
    calls = []
    monkeypatch.setattr(spice, "simulate", stalls_then_runs(calls, "Timestep too small"))
    with pytest.raises(spice.SimulationError):
        spice.run("step", "body", fallback=False)
    assert len(calls) == 1
