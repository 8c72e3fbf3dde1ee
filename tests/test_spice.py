import pytest

from elam import spice

DIVIDER = """divider of three equal resistors
v1 top 0 1.2
r1 top mid 1k
r2 mid low 1k
r3 low 0 1k
.control
op
let upper = v(mid)
let lower = v(low)
echo "divider_upper_v = $&upper"
echo "divider_lower_v = $&lower"
.endc
.end
"""

SLOW = """a run far longer than its cpu limit
v1 a 0 pulse(0 1 0 1p 1p 1p 2p)
r1 a b 1k
c1 b 0 1f
.control
tran 1f 1u
.endc
.end
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


@pytest.fixture
def no_cells(tmp_path, monkeypatch):
    """The runs below need no leaf cell, so they get an empty cell netlist."""
    monkeypatch.setenv("SIGNOFF_NETLIST", str(write(tmp_path, "cells.spice", "* no cells\n")))


def test_run_reads_figures_and_counts_cpu(tmp_path, no_cells):
    deck = write(tmp_path, "divider.sp", DIVIDER)
    usage = {}
    figures = spice.run(deck, tmp_path / "first", usage=usage)
    assert figures["divider_upper_v"] == pytest.approx(0.8, abs=1e-6)
    assert figures["divider_lower_v"] == pytest.approx(0.4, abs=1e-6)
    first = usage["cpu_s"]
    assert 0 < first < 60
    spice.run(deck, tmp_path / "second", usage=usage)
    assert usage["cpu_s"] > first


SWITCHED = """a deck with a switch that defaults to its full form
v1 top 0 1.2
r1 top 0 1k
.csparam lane_only=0
.control
op
echo "switch_value = $&lane_only"
if lane_only
  quit 0
end
echo "full_form_value = 1"
.endc
.end
"""


def test_extra_lines_override_the_decks_own_default(tmp_path, no_cells):
    deck = write(tmp_path, "switched.sp", SWITCHED)
    full = spice.run(deck, tmp_path / "full")
    cut = spice.run(deck, tmp_path / "cut", extra=".csparam lane_only=1")
    assert full == {"switch_value": 0.0, "full_form_value": 1.0}
    assert cut == {"switch_value": 1.0}


def test_extra_lines_go_in_before_the_decks_end(tmp_path, no_cells):
    deck = write(tmp_path, "switched.sp", SWITCHED)
    target = spice.assemble(deck, tmp_path, "header.spice", "cells.spice", ".csparam lane_only=1\n.options trtol=7\n")
    lines = target.read_text().splitlines()
    assert lines[:3] == ["a deck with a switch that defaults to its full form", ".include header.spice", ".include cells.spice"]
    assert lines[-3:] == [".csparam lane_only=1", ".options trtol=7", ".end"]
    assert lines.index(".csparam lane_only=0") < lines.index(".csparam lane_only=1")


def test_extra_lines_close_a_deck_without_an_end(tmp_path, no_cells):
    deck = write(tmp_path, "open.sp", SWITCHED.replace(".endc\n.end\n", ".endc\n"))
    target = spice.assemble(deck, tmp_path, "header.spice", "cells.spice", ".csparam lane_only=1")
    assert target.read_text().splitlines()[-2:] == [".endc", ".csparam lane_only=1"]


def test_run_fails_on_a_broken_deck(tmp_path, no_cells):
    deck = write(tmp_path, "broken.sp", DIVIDER.replace("r3 low 0 1k", "r3 low 0 1k\nx1 top 0 nosuchcell"))
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path / "broken")


def test_run_stops_at_its_cpu_limit_and_still_counts_cpu(tmp_path, no_cells):
    deck = write(tmp_path, "slow.sp", SLOW)
    usage = {}
    with pytest.raises(spice.SimulationError, match="CPU limit of 2 s"):
        spice.run(deck, tmp_path / "slow", cpu_limit=2, usage=usage)
    assert 1.5 < usage["cpu_s"] < 40
    assert not list((tmp_path / "slow").glob("core*"))


def test_short_run_passes_under_a_tight_cpu_limit(tmp_path, no_cells):
    deck = write(tmp_path, "divider.sp", DIVIDER)
    figures = spice.run(deck, tmp_path / "tight", cpu_limit=5)
    assert figures["divider_upper_v"] == pytest.approx(0.8, abs=1e-6)


def test_cpu_limit_follows_the_deck():
    assert spice.cpu_limit_of("benches/lane.sp") >= 4 * 1745
    assert spice.cpu_limit_of("benches/clk_rx.sp") == spice.DEFAULT_CPU_LIMIT
    assert spice.cpu_limit_of("benches/clk_rx.sp") >= 4 * 440
    assert spice.cpu_limit_of("benches/clk_rx.sp") < spice.cpu_limit_of("benches/lane.sp")



def lane_config(extracted):
    return {"library": {"cells": ["pad", "ctle"]}, "cell": [{"name": "ctle", "extracted": str(extracted)}]}


def test_hand_netlist_takes_the_extraction_in_place_of_the_schematic(tmp_path, monkeypatch):
    extracted = write(tmp_path, "ctle_lane.spice", ".subckt ctle in vref outp outn pk0 pk1 cal vdd vss\n* merged fingers\n.ends ctle\n")
    monkeypatch.setattr(spice, "config", lambda: lane_config(extracted))
    text = spice.hand_netlist()
    assert "* merged fingers" in text
    assert ".subckt pad" in text
    assert "constant-gm bias" not in text
    assert text.count(".subckt ctle") == 1


def test_hand_netlist_fails_without_the_extraction(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "config", lambda: lane_config(tmp_path / "missing.spice"))
    with pytest.raises(spice.SimulationError, match="cell ctle: no netlist .*missing.spice.*make extract"):
        spice.hand_netlist()


def test_hand_run_fails_without_the_extraction(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setattr(spice, "config", lambda: lane_config(tmp_path / "missing.spice"))
    deck = write(tmp_path, "divider.sp", DIVIDER)
    with pytest.raises(spice.SimulationError, match="no netlist"):
        spice.run(deck, tmp_path / "run")
    assert not (tmp_path / "run" / "divider.log").exists()
