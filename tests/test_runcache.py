import pytest

from elam import runcache, spice

DIVIDER = """divider of two resistors and a load
v1 top 0 {vdd}
r1 top mid 1k
r2 mid 0 1k
.control
op
let half = v(mid)
echo "divider_half_v = $&half"
echo "0.5" > divider_note.txt
.endc
.end
"""

NETLIST = """* cells
.param shared=1
.subckt inner a b
r1 a b 1k
.ends
.subckt outer a b
xin a b inner
.ends
.subckt unused a b
r1 a b 2k
.ends
"""

BODY = "x1 n1 0 outer\n.tran 1p 1n\n"
HEADER = ".temp 25\n.param vdd=1.2\n.param rxnoise=0\n"


@pytest.fixture(autouse=True)
def no_cells(tmp_path, monkeypatch):
    """Decks of their own, with none of the project's cells, so no extraction is needed."""
    cells = tmp_path / "no_cells.spice"
    cells.write_text("* no cells\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))


def key(body=BODY, header=HEADER, netlist=NETLIST, run_dir=None, init=""):
    return runcache.run_key(body, header, netlist, init, run_dir, "", optional={"vdd", "rxnoise"})


def test_a_cell_the_deck_reaches_changes_the_key(tmp_path):
    base = key(run_dir=tmp_path)
    assert key(netlist=NETLIST.replace("r1 a b 1k", "r1 a b 1.1k"), run_dir=tmp_path) != base
    assert key(netlist=NETLIST.replace("xin a b inner", "xin a 0 inner"), run_dir=tmp_path) != base


def test_a_cell_the_deck_does_not_reach_leaves_the_key(tmp_path):
    base = key(run_dir=tmp_path)
    assert key(netlist=NETLIST.replace("r1 a b 2k", "r1 a b 3k"), run_dir=tmp_path) == base


def test_only_parameters_that_are_named_change_the_key(tmp_path):
    base = key(run_dir=tmp_path)
    assert key(header=HEADER.replace("rxnoise=0", "rxnoise=0.06"), run_dir=tmp_path) == base
    assert key(header=HEADER.replace("vdd=1.2", "vdd=1.14"), run_dir=tmp_path) == base
    powered = BODY + "v1 n1 0 {vdd}\n"
    assert key(body=powered, header=HEADER.replace("vdd=1.2", "vdd=1.14"), run_dir=tmp_path) != key(body=powered,
                                                                                                run_dir=tmp_path)
    kit = HEADER + ".param mc_sigma=1\n"
    assert key(header=kit, run_dir=tmp_path) != key(header=kit.replace("mc_sigma=1", "mc_sigma=2"), run_dir=tmp_path)
    named = BODY + "v2 n1 0 sin(1 {rxnoise/2} 125meg)\n"
    assert key(body=named, run_dir=tmp_path) != key(body=named, header=HEADER.replace("rxnoise=0", "rxnoise=0.06"),
                                                    run_dir=tmp_path)
    assert key(header=HEADER.replace(".temp 25", ".temp 125"), run_dir=tmp_path) != base


def test_comment_lines_leave_the_key(tmp_path):
    base = key(run_dir=tmp_path)
    assert key(header="* slow rxnoise=0.06\n" + HEADER, run_dir=tmp_path) == base
    assert key(netlist=NETLIST.replace("r1 a b 1k", "* the load\nr1 a b 1k"), run_dir=tmp_path) == base
    assert key(body="* bench\n" + BODY, run_dir=tmp_path) == base
    assert key(body=BODY.replace("1n", "2n"), run_dir=tmp_path) != base


def test_an_input_file_the_deck_names_changes_the_key(tmp_path):
    body = BODY + "vin n2 0 pwl file=stimulus.txt\n"
    (tmp_path / "stimulus.txt").write_text("0 0\n1n 1\n")
    (tmp_path / "other.txt").write_text("a\n")
    first = key(body=body, run_dir=tmp_path)
    (tmp_path / "other.txt").write_text("b\n")
    assert key(body=body, run_dir=tmp_path) == first
    (tmp_path / "stimulus.txt").write_text("0 0\n1n 1.2\n")
    assert key(body=body, run_dir=tmp_path) != first


def test_the_project_folder_does_not_change_the_key(tmp_path):
    first, second = tmp_path / "one", tmp_path / "two"
    for root in (first, second):
        root.mkdir()
        (root / "extra.lib").write_text("* same\n")
    keys = [runcache.run_key(BODY, HEADER + f".include {root}/extra.lib\n", NETLIST,
                             f"setcs sourcepath = ( '{root}' )", root, "", root=root) for root in (first, second)]
    assert keys[0] == keys[1]
    (second / "extra.lib").write_text("* changed\n")
    changed = runcache.run_key(BODY, HEADER + f".include {second}/extra.lib\n", NETLIST,
                               f"setcs sourcepath = ( '{second}' )", second, "", root=second)
    assert changed != keys[0]


def test_an_unbalanced_netlist_is_taken_whole():
    assert runcache.cells_used(BODY, NETLIST + ".subckt open a\n") == NETLIST + ".subckt open a\n"
    assert runcache.cells_used(BODY, ".ends\n" + NETLIST) == ".ends\n" + NETLIST
    used = runcache.cells_used(BODY, NETLIST)
    assert "outer" in used and "inner" in used and "unused" not in used
    assert ".param shared=1" in used


def test_a_stored_run_gives_its_figures_files_and_cpu(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text(DIVIDER)
    cache = tmp_path / "cache"
    first, second = {}, {}
    made = spice.run(deck, tmp_path / "first", usage=first, cache=cache)
    taken = spice.run(deck, tmp_path / "second", usage=second, cache=cache)
    assert made["divider_half_v"] == pytest.approx(0.6, abs=1e-6)
    assert taken == made
    assert first["cpu_s"] > 0 and "cached_cpu_s" not in first
    assert "cpu_s" not in second and second["cached_cpu_s"] == pytest.approx(first["cpu_s"])
    assert (tmp_path / "second" / "divider_note.txt").read_text().strip() == "0.5"
    assert "divider_half_v" in (tmp_path / "second" / "divider.log").read_text()
    assert not list(cache.glob("*/files/divider.log"))


def test_another_corner_is_simulated_again(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text(DIVIDER)
    cache = tmp_path / "cache"
    usage = {}
    spice.run(deck, tmp_path / "typical", corner="typical", cache=cache)
    figures = spice.run(deck, tmp_path / "slow", corner="slow", cache=cache, usage=usage)
    assert figures["divider_half_v"] == pytest.approx(0.57, abs=1e-6)
    assert usage["cpu_s"] > 0 and "cached_cpu_s" not in usage


def test_a_failed_run_is_not_stored(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text(DIVIDER.replace("r2 mid 0 1k", "r2 mid 0 1k\nx1 top 0 nosuchcell"))
    cache = tmp_path / "cache"
    for attempt in ("first", "second"):
        with pytest.raises(spice.SimulationError):
            spice.run(deck, tmp_path / attempt, cache=cache)
    assert not list(cache.glob("*/run.json"))


def test_a_run_being_made_elsewhere_is_busy(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text(DIVIDER)
    cache = tmp_path / "cache"
    spice.run(deck, tmp_path / "first", cache=cache)
    (stored,) = [path.parent.name for path in cache.glob("*/run.json")]
    with runcache.Entry(cache, stored).claim(wait=False):
        with pytest.raises(runcache.Busy):
            spice.run(deck, tmp_path / "second", cache=cache, wait=False)
    assert spice.run(deck, tmp_path / "third", cache=cache, wait=False)["divider_half_v"] == pytest.approx(0.6, abs=1e-6)


def test_a_deck_named_after_a_cell_file_is_shared_between_run_folders(tmp_path):
    deck = tmp_path / "inner.sp"
    deck.write_text(DIVIDER.replace("v1 top", "* from circuits/inner.sp\nv1 top", 1))
    cache = tmp_path / "cache"
    usage = {}
    spice.run(deck, tmp_path / "first", cache=cache)
    spice.run(deck, tmp_path / "second", cache=cache, usage=usage)
    assert "cpu_s" not in usage and usage["cached_cpu_s"] > 0
