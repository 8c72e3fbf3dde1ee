import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import merge_fingers  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "fingers.spice"
SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "merge_fingers.py"


def instances(text):
    devices = {}
    for line in text.splitlines():
        if line.startswith("X"):
            words = line.split()
            nodes = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            devices[words[0]] = (nodes[:-1], nodes[-1], params)
    return devices


def capacitors(text):
    return {tuple(sorted(line.split()[1:3])): merge_fingers.value_of(line.split()[3])
            for line in text.splitlines() if line.startswith("C")}


@pytest.fixture
def merged():
    text, counts = merge_fingers.merge(CASE.read_text())
    return text, counts, instances(text)


def test_fingers_with_drain_and_source_swapped_merge(merged):
    _, counts, devices = merged
    nodes, model, params = devices["X0"]
    assert "X1" not in devices
    assert nodes == ["outp", "inp", "tail", "vss"]
    assert model == "sg13_lv_nmos"
    assert merge_fingers.value_of(params["m"]) == 2
    assert merge_fingers.value_of(params["ad"]) == pytest.approx(0.6e-12)
    assert merge_fingers.value_of(params["as"]) == pytest.approx(0.8e-12)
    assert merge_fingers.value_of(params["pd"]) == pytest.approx(3.25e-6)
    assert merge_fingers.value_of(params["ps"]) == pytest.approx(4e-6)
    assert merge_fingers.value_of(params["w"]) == pytest.approx(2e-6)
    assert counts["instances_in"] == 10
    assert counts["instances_out"] == 8


def test_multipliers_add_up(merged):
    _, _, devices = merged
    nodes, _, params = devices["X5"]
    assert "X6" not in devices
    assert sorted([nodes[0], nodes[2]]) == ["tail", "vss"]
    assert merge_fingers.value_of(params["m"]) == 3


def test_devices_that_differ_in_one_terminal_or_size_stay_apart(merged):
    _, _, devices = merged
    assert {"X2", "X3", "X4"} <= set(devices)
    assert devices["X2"][0] == ["outn", "inn", "tail", "vss"]
    assert devices["X4"][0] == ["outn", "inp", "tail", "vss"]
    assert merge_fingers.value_of(devices["X3"][2]["w"]) == pytest.approx(1e-6)
    assert "m" not in devices["X2"][2]


def test_resistors_keep_their_own_parameters(merged):
    _, _, devices = merged
    assert {"X7", "X8", "X9"} <= set(devices)
    assert devices["X9"][2]["ps"] == "0.18u"
    assert devices["X9"][2]["b"] == "2"


def test_capacitance_is_kept_and_parallel_capacitors_summed(merged):
    text, counts, _ = merged
    caps = capacitors(text)
    assert caps[("outp", "vss")] == pytest.approx(2e-15)
    assert caps[("outn", "outp")] == pytest.approx(0.25e-15)
    assert sum(caps.values()) == pytest.approx(14.75e-15)
    assert counts["capacitance_in"] == pytest.approx(counts["capacitance_out"])
    assert "Rfloat0 net_1 0 1e15" in text
    assert text.splitlines()[1].startswith(".subckt pair inp inn")
    assert text.rstrip().endswith(".ends pair")


@pytest.mark.parametrize("old, new", [
    ("w=2u l=0.13u pre_layout=0\nX1", "w=x2u l=0.13u pre_layout=0\nX1"),
    ("C3 tail vss 12.5f", "C3 tail vss"),
    ("X7 vss outp vss rppd", "X7 vss outp rppd"),
    ("X3 outn inn tail vss sg13_lv_nmos", "X3 outn inn tail vss sg13_lv_nmos w="),
    (".ends pair", ""),
    ("Rfloat0 net_1 0 1e15", "L1 net_1 0 1n"),
    ("as=0.7p ps=3.5u ", ""),
    ("ad=0.5p pd=3u as=0.8p ps=4u ", ""),
])
def test_a_garbled_netlist_fails(old, new):
    text = CASE.read_text()
    assert old in text
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(text.replace(old, new, 1))


def test_the_script_writes_the_merged_file(tmp_path):
    out = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, SCRIPT, CASE, out], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "10 instances to 8" in result.stdout
    assert "X1 " not in out.read_text()


@pytest.mark.parametrize("source", ["missing.spice", "empty.spice"])
def test_the_script_fails_on_a_missing_or_empty_netlist(tmp_path, source):
    (tmp_path / "empty.spice").write_text("")
    out = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, SCRIPT, tmp_path / source, out], capture_output=True, text=True)
    assert result.returncode == 1
    assert "merge_fingers:" in result.stderr
    assert not out.exists()
