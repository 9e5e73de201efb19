import pytest

from ricflat import spice


@pytest.fixture(autouse=True)
def fresh_reruns(monkeypatch):
    monkeypatch.setattr(spice, "RERUNS", {"op_restarts": 0, "first_order_runs": 0})


@pytest.fixture(autouse=True)
def bench_point(tmp_path, monkeypatch):
    """A bench point's environment as signoff sets it, with a deck store of the test's own."""
    folder = tmp_path / "point"
    folder.mkdir()
    (tmp_path / "header.spice").write_text("* run at tt, 1.2 V, 27 C\n.temp 27\n.param vdd=1.2\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    monkeypatch.setattr(spice, "deck_store", lambda: tmp_path / "decks")
    return folder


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


OP_LOST = ("x.sp failed (1): Error: Transient op failed, timestep too small | Error: The operating point could not be "
           "simulated successfully.")


def op_lost_then(calls, tmp_path, nodes, later=None):
    """A fake ngspice: the first deck loses its operating point, the looser op writes nodes, later decks run."""
    def fake(name, body, temp, vdd, minutes):
        calls.append((name, body))
        if len(calls) == 1:
            raise spice.SimulationError(OP_LOST)
        if name.endswith("_op_start"):
            (tmp_path / f"{name}.txt").write_text(nodes)
            return "log"
        if later:
            raise spice.SimulationError(later)
        return "log"
    return fake


NODES = "* Intermediate Transient Solution\n.ic v(xdut.vg) = 0.68\n.ic v(xdut.xbandgap.na) = 0.696\n"
BODY = ("vctrl nctrl 0 0.55\n.ic v(xdut.vtri)=0.5\n.nodeset v(xdut.vg)=0.7\n.tran 2n 5u\n"
        ".control\nrun\nwrdata reading.txt v(clk)\n.endc\n")


def test_lost_operating_point_restarts_from_a_looser_one(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    calls = []
    monkeypatch.setattr(spice, "simulate", op_lost_then(calls, tmp_path, NODES))
    assert spice.run("reading", BODY) == "log"
    assert [name for name, _ in calls] == ["reading", "reading_op_start", "reading_op_started"]
    start = calls[1][1]
    assert start.startswith(".options reltol=1e-2 abstol=1e-9 vntol=1e-4\n") and ".ic v(xdut.vtri)=0.5" in start
    assert ".tran" not in start and "wrdata" not in start and ".nodeset" not in start and "\ntran 1n 2n\n" in start
    rerun = calls[2][1]
    assert rerun.startswith(".nodeset v(xdut.vg) = 0.68\n.nodeset v(xdut.xbandgap.na) = 0.696\n")
    assert ".nodeset v(xdut.vg)=0.7" not in rerun and ".tran 2n 5u" in rerun and "wrdata reading.txt" in rerun
    assert "operating point" in capsys.readouterr().out


def test_restart_that_stalls_falls_back_to_first_order(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    calls = []
    monkeypatch.setattr(spice, "simulate", op_lost_then(calls, tmp_path, NODES, later="Timestep too small; time = 2e-6"))
    with pytest.raises(spice.SimulationError, match="Timestep"):
        spice.run("reading", BODY)
    assert [name for name, _ in calls] == ["reading", "reading_op_start", "reading_op_started", "reading_first_order"]
    assert calls[3][1].startswith(".options method=gear maxord=1\n.nodeset v(xdut.vg) = 0.68\n")


def test_looser_operating_point_without_values_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    calls = []
    monkeypatch.setattr(spice, "simulate", op_lost_then(calls, tmp_path, ".ic v(xdut.vg) = -nan\n"))
    with pytest.raises(spice.SimulationError, match="no usable node voltages"):
        spice.run("reading", BODY)


def test_second_looser_start_keeps_the_nodesets_at_a_smaller_gmin(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    calls = []

    def fake(name, body, temp, vdd, minutes):
        calls.append((name, body))
        if name in ("reading", "reading_op_start"):
            raise spice.SimulationError(OP_LOST if name == "reading" else "Timestep too small; time = 1e-9")
        if name == "reading_op_start2":
            (tmp_path / "reading_op_start.txt").write_text(NODES)
        return "log"

    monkeypatch.setattr(spice, "simulate", fake)
    assert spice.run("reading", BODY) == "log"
    assert [name for name, _ in calls] == ["reading", "reading_op_start", "reading_op_start2", "reading_op_started"]
    second = calls[2][1]
    assert second.startswith(".options reltol=1e-2 abstol=1e-9 vntol=1e-4 gmin=1e-12\n")
    assert ".nodeset v(xdut.vg)=0.7" in second and ".tran" not in second
    assert calls[3][1].startswith(".nodeset v(xdut.vg) = 0.68\n")


def test_both_looser_starts_failing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def fake(name, body, temp, vdd, minutes):
        raise spice.SimulationError(OP_LOST if name == "reading" else "Transient op failed, timestep too small")

    monkeypatch.setattr(spice, "simulate", fake)
    with pytest.raises(spice.SimulationError, match="timestep too small"):
        spice.run("reading", BODY)


def printed_reruns(capsys):
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name in spice.RERUNS:
            found[name] = int(value)
    return found


def test_reruns_print_zero_when_nothing_was_rerun(monkeypatch, capsys):
    monkeypatch.setattr(spice, "simulate", lambda name, body, temp, vdd, minutes: "log")
    spice.run("reading", "body")
    spice.print_reruns()
    assert printed_reruns(capsys) == {"op_restarts": 0, "first_order_runs": 0}


def test_first_order_runs_are_counted(monkeypatch, capsys):
    for _ in range(2):
        monkeypatch.setattr(spice, "simulate", stalls_then_runs([], "x.sp failed (1): Timestep too small"))
        spice.run("reading", "body")
    spice.print_reruns()
    assert printed_reruns(capsys) == {"op_restarts": 0, "first_order_runs": 2}


def test_failed_runs_count_nothing(monkeypatch, capsys):
    monkeypatch.setattr(spice, "simulate", stalls_then_runs([], "x.sp failed (1): Error: unknown subckt"))
    with pytest.raises(spice.SimulationError):
        spice.run("reading", "body")
    monkeypatch.setattr(spice, "simulate", stalls_then_runs([], "Timestep too small"))
    with pytest.raises(spice.SimulationError):
        spice.run("step", "body", fallback=False)
    spice.print_reruns()
    assert printed_reruns(capsys) == {"op_restarts": 0, "first_order_runs": 0}


def test_operating_point_restart_is_counted(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(spice, "simulate", op_lost_then([], tmp_path, NODES))
    spice.run("reading", BODY)
    spice.print_reruns()
    assert printed_reruns(capsys) == {"op_restarts": 1, "first_order_runs": 0}


def test_restart_and_fallback_of_one_deck_count_once_each(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    calls = []

    def fake(name, body, temp, vdd, minutes):
        calls.append(name)
        if name == "reading":
            raise spice.SimulationError(OP_LOST)
        if name == "reading_op_start":
            (tmp_path / "reading_op_start.txt").write_text(NODES)
        if name == "reading_op_started":
            raise spice.SimulationError("Timestep too small; time = 2e-6")
        return "log"

    monkeypatch.setattr(spice, "simulate", fake)
    assert spice.run("reading", BODY) == "log"
    assert calls[-1] == "reading_first_order"
    spice.print_reruns()
    assert printed_reruns(capsys) == {"op_restarts": 1, "first_order_runs": 1}


def writes_its_wave(calls):
    """A fake ngspice that writes the deck's waveform file and returns a log naming the deck."""
    def fake(name, body, temp, vdd, minutes):
        calls.append(name)
        folder = spice.Path(spice.environment("SIGNOFF_DIR"))
        (folder / f"{name}.txt").write_text(f"wave of {name}\n")
        return f"log of {name}"
    return fake


def another_point(tmp_path, monkeypatch, name="other"):
    folder = tmp_path / name
    folder.mkdir()
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return folder


def test_a_deck_already_run_is_reused_under_its_new_name(tmp_path, monkeypatch, capsys):
    calls = []
    monkeypatch.setattr(spice, "simulate", writes_its_wave(calls))
    assert spice.run("reading", "x\nwrdata reading.txt v(clk)", temp=27, vdd=1.2) == "log of reading"
    folder = another_point(tmp_path, monkeypatch)
    assert spice.run("transistors", "x\nwrdata transistors.txt v(clk)", temp=27.0, vdd=1.2) == "log of reading"
    assert calls == ["reading"]
    assert (folder / "transistors.txt").read_text() == "wave of reading\n"
    assert "reading.sp ran, and its results were reused" in capsys.readouterr().out


def test_a_deck_differing_in_body_header_or_netlist_runs(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(spice, "simulate", writes_its_wave(calls))
    spice.run("reading", "x", temp=27)
    spice.run("reading", "y", temp=27)
    spice.run("reading", "x", temp=125)
    (tmp_path / "cells.spice").write_text("* cells\nr1 a b 2k\n")
    spice.run("reading", "x", temp=27)
    assert calls == ["reading"] * 4


def test_header_comments_do_not_part_decks(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(spice, "simulate", writes_its_wave(calls))
    spice.run("reading", "x", temp=27, vdd=1.2)
    (tmp_path / "header.spice").write_text("* run at tt, 1.2 V, -40 C\n.temp -40\n.param vdd=1.2\n")
    another_point(tmp_path, monkeypatch)
    spice.run("reading", "x", temp=27, vdd=1.2)
    assert calls == ["reading"]


def test_netlist_comments_do_not_part_decks(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(spice, "simulate", writes_its_wave(calls))
    (tmp_path / "cells.spice").write_text("* The cells of bench carrier\nr1 a b 1k\n")
    spice.run("reading", "x")
    (tmp_path / "cells.spice").write_text("* The cells of bench model\nr1 a b 1k\n")
    another_point(tmp_path, monkeypatch)
    spice.run("transistors", "x")
    assert calls == ["reading"]


def test_a_failed_deck_is_not_kept(monkeypatch):
    calls = []
    monkeypatch.setattr(spice, "simulate", stalls_then_runs(calls, "x.sp failed (1): Error: unknown subckt"))
    with pytest.raises(spice.SimulationError):
        spice.run("reading", "body")
    assert spice.run("reading", "body") == "log"
    assert len(calls) == 2


def test_a_reused_deck_counts_its_reruns_again(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(spice, "simulate", stalls_then_runs([], "x.sp failed (1): Timestep too small"))
    spice.run("reading", "body")
    another_point(tmp_path, monkeypatch)
    spice.run("reading", "body")
    spice.print_reruns()
    assert printed_reruns(capsys) == {"op_restarts": 0, "first_order_runs": 2}
