import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "benches"))
import fixture  # noqa: E402
import osc  # noqa: E402


@pytest.fixture
def folders(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* extracted core\n")
    monkeypatch.setattr(fixture, "NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setattr(osc, "NOMINAL_POLL", 0)

    def run_in(name):
        folder = tmp_path / "osc" / name
        folder.mkdir(parents=True, exist_ok=True)
        monkeypatch.setattr(osc, "RUN_DIR", folder)
        return osc.NominalState()
    return run_in, netlist


def test_a_sample_takes_the_nominal_state(folders):
    run_in, _ = folders
    nominal = run_in("tt_trim_0")
    nominal.hold()
    nominal.publish(im_model=182.9e-6, state=[0.26, 0.25, 0.17, 0.86])
    im, state = run_in("tt_trim_0_sample_1").take()
    assert im == 182.9e-6
    assert np.allclose(state, [0.26, 0.25, 0.17, 0.86])


def test_a_sample_fails_on_another_netlist(folders):
    run_in, netlist = folders
    nominal = run_in("tt_trim_0")
    nominal.hold()
    nominal.publish(im_model=182.9e-6, state=[0.26, 0.25, 0.17, 0.86])
    netlist.write_text("* another core\n")
    with pytest.raises(osc.SimulationError, match="another netlist"):
        run_in("tt_trim_0_sample_1").take()


def test_a_sample_fails_when_the_nominal_run_failed(folders):
    run_in, _ = folders
    nominal = run_in("tt_trim_0")
    nominal.hold()
    nominal.publish(failed="the regulated state did not settle")
    with pytest.raises(osc.SimulationError, match="nominal run failed"):
        run_in("tt_trim_0_sample_1").take()


def test_a_sample_fails_when_no_nominal_run_publishes(folders):
    run_in, _ = folders
    with pytest.raises(osc.SimulationError, match="no nominal run"):
        run_in("tt_trim_0_sample_1").take()
