import shutil

import numpy as np
import pytest
from test_model import LATE_HIGH, LATE_LOW, flat_lane, known_ctle

from model import ami, ctle, link
from model.data import ModelError


@pytest.fixture(scope="module")
def library():
    if shutil.which("g++") is None:
        pytest.fail("g++ is needed to build the AMI model")
    return ami.build()


def test_ami_flat_channel_eyes_are_the_level_steps(library):
    lane = flat_lane(weights=(0.8, 0.2))
    tap, _ = link.predict(lane)
    found = ami.run(lane, tap, library)
    assert found["eyes"] == pytest.approx([20.0, 20.0, 20.0], abs=1.0)
    assert found["errors"] == 0
    assert found["compared"] >= 250


def test_ami_follows_the_python_ctle(library):
    pair = known_ctle()
    pair.delay = 0.0
    lane = flat_lane(weights=(0.7, 0.2, 0.1), ctle=pair, curve=ctle.linear_curve(1.0, 0.15), ctle_delay_ps=70.0)
    tap, _ = link.predict(lane)
    found = ami.run(lane, tap, library)
    assert found["eyes"] == pytest.approx(lane.eyes(tap), abs=0.3)
    doubled = flat_lane(weights=(0.7, 0.2, 0.1), ctle=pair, curve=ctle.linear_curve(2.0, 0.15), ctle_delay_ps=70.0)
    assert min(ami.run(doubled, tap, library)["eyes"]) == pytest.approx(2 * min(found["eyes"]), rel=0.02)


def test_ami_reads_each_eye_at_its_own_slicers_aperture(library):
    codes = {"a0": -50, "a1": 0, "a2": 50, "b0": -50, "b1": 0, "b2": 50}
    for aperture_map, closed in ((LATE_LOW, 0), (LATE_HIGH, 2)):
        lane = flat_lane(weights=(0.8, 0.2), aperture_map=aperture_map)
        found = ami.run(lane, 1, library, codes=codes)
        assert found["eyes"] == pytest.approx(lane.eyes(1, codes), abs=0.5)
        assert found["eyes"][closed] < -50
        assert found["errors"] > 0


def test_ami_init_returns_the_small_signal_gain(library):
    lane = flat_lane(curve=ctle.linear_curve(1.3, 0.15))
    found = ami.run(lane, 0, library)
    assert np.sum(found["impulse"]) == pytest.approx(1.3, rel=0.01)


def test_ami_init_refuses_a_missing_parameter(library, monkeypatch):
    original = ami.parameters

    def without_curve(lane, tap, codes=None):
        values = original(lane, tap, codes)
        del values["ctle_curve"]
        return values

    monkeypatch.setattr(ami, "parameters", without_curve)
    with pytest.raises(ModelError, match="refused"):
        ami.run(flat_lane(), 0, library)


def test_ami_and_ibis_files_parse():
    found = ami.check_files()
    assert "ctle_curve" in found["model_specific"]
    assert found["reserved"]["GetWave_Exists"].pvalue is True


def test_garbled_ami_and_ibis_files_fail(tmp_path):
    shutil.copy(ami.FOLDER / "elam_rx.ami", tmp_path)
    shutil.copy(ami.FOLDER / "elam_rx.ibs", tmp_path)
    text = (tmp_path / "elam_rx.ami").read_text()
    (tmp_path / "elam_rx.ami").write_text(text.replace("GetWave_Exists", "GetWaveExists"))
    with pytest.raises((ModelError, RuntimeError)):
        ami.check_files(tmp_path)
    (tmp_path / "elam_rx.ami").write_text(text)
    ibis = (tmp_path / "elam_rx.ibs").read_text()
    (tmp_path / "elam_rx.ibs").write_text(ibis.replace("[Model]         elam_rx", "[Model]         other"))
    with pytest.raises(ModelError):
        ami.check_files(tmp_path)
    (tmp_path / "elam_rx.ibs").write_text(ibis.replace("[End Algorithmic Model]\n", ""))
    with pytest.raises(ModelError):
        ami.check_files(tmp_path)


def test_written_files_match_the_committed_ones(tmp_path):
    ami.write_files(tmp_path)
    for name in ("elam_rx.ami", "elam_rx.ibs"):
        assert (tmp_path / name).read_text() == (ami.FOLDER / name).read_text()
