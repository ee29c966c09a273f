import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "benches"))
import fixture  # noqa: E402
import osc  # noqa: E402


@pytest.fixture
def folders(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench osc\nR1 a b 1k\n")
    monkeypatch.setattr(fixture, "NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setattr(osc, "NOMINAL_POLL", 0)

    def run_in(name, record=osc.NominalState):
        folder = tmp_path / name
        folder.mkdir(parents=True, exist_ok=True)
        monkeypatch.setattr(osc, "RUN_DIR", folder)
        return record()
    return run_in, netlist


def test_a_sample_takes_the_nominal_state(folders):
    run_in, _ = folders
    nominal = run_in("osc/tt_trim_0")
    nominal.hold()
    nominal.publish(im_model=182.9e-6, state=[0.26, 0.25, 0.17, 0.86])
    im, state = run_in("osc/tt_trim_0_sample_1").take()
    assert im == 182.9e-6
    assert np.allclose(state, [0.26, 0.25, 0.17, 0.86])


def test_a_sample_fails_on_another_netlist(folders):
    run_in, netlist = folders
    nominal = run_in("osc/tt_trim_0")
    nominal.hold()
    nominal.publish(im_model=182.9e-6, state=[0.26, 0.25, 0.17, 0.86])
    netlist.write_text("* The cells of bench osc\nR1 a b 2k\n")
    with pytest.raises(osc.SimulationError, match="another netlist"):
        run_in("osc/tt_trim_0_sample_1").take()


def test_a_sample_fails_when_the_nominal_run_failed(folders):
    run_in, _ = folders
    nominal = run_in("osc/tt_trim_0")
    nominal.hold()
    nominal.publish(failed="the regulated state did not settle")
    with pytest.raises(osc.SimulationError, match="nominal run failed"):
        run_in("osc/tt_trim_0_sample_1").take()


def test_a_sample_fails_when_no_nominal_run_publishes(folders):
    run_in, _ = folders
    with pytest.raises(osc.SimulationError, match="no nominal run"):
        run_in("osc/tt_trim_0_sample_1").take()


def test_a_disturbed_bench_takes_the_holding_point(folders, tmp_path):
    run_in, _ = folders
    seed = run_in("osc/tt_trim_7", osc.BalanceSeed)
    seed.hold()
    seed.publish(im=190.3e-6, state=[0.28, 0.28, 0.19, 0.87], resistance=114.7)
    run_in("enpulse/tt_trim_7", lambda: None)
    im, state, resistance = osc.BalanceSeed(tmp_path / "osc").take()
    assert (im, resistance) == (190.3e-6, 114.7)
    assert np.allclose(state, [0.28, 0.28, 0.19, 0.87])


def test_the_holding_point_and_the_nominal_state_are_separate_records(folders, tmp_path):
    run_in, _ = folders
    nominal = run_in("osc/tt_trim_7")
    nominal.hold()
    nominal.publish(im_model=209.4e-6, state=[0.28, 0.28, 0.20, 0.86])
    with pytest.raises(osc.SimulationError, match="no nominal run published its balance_seed"):
        osc.BalanceSeed(tmp_path / "osc").take()


def test_a_failed_holding_point_fails_the_disturbed_bench(folders, tmp_path):
    run_in, _ = folders
    seed = run_in("osc/tt_trim_7", osc.BalanceSeed)
    seed.hold()
    seed.publish(failed="no settled balance point reached Rm")
    with pytest.raises(osc.SimulationError, match="reached Rm"):
        osc.BalanceSeed(tmp_path / "osc").take()


def test_a_holding_point_of_another_netlist_fails(folders, tmp_path):
    run_in, netlist = folders
    seed = run_in("osc/tt_trim_7", osc.BalanceSeed)
    seed.hold()
    seed.publish(im=190.3e-6, state=[0.28, 0.28, 0.19, 0.87], resistance=114.7)
    netlist.write_text("* The cells of bench osc\nR1 a b 2k\n")
    with pytest.raises(osc.SimulationError, match="another netlist"):
        osc.BalanceSeed(tmp_path / "osc").take()


def test_no_osc_folder_fails_after_the_bounded_wait(folders, tmp_path):
    with pytest.raises(osc.SimulationError, match="no nominal run published"):
        osc.BalanceSeed(tmp_path / "osc").take()


def test_the_bench_names_at_the_netlist_head_do_not_count(tmp_path):
    ours, theirs, other = (tmp_path / name for name in ("osc.spice", "enpulse.spice", "other.spice"))
    ours.write_text("* The cells of bench osc\nR1 a b 1k\n")
    theirs.write_text("* The cells of bench enpulse\nR1 a b 1k\n")
    other.write_text("* The cells of bench enpulse\nR1 a b 1.1k\n")
    assert osc.netlist_hash(ours) == osc.netlist_hash(theirs)
    assert osc.netlist_hash(ours) != osc.netlist_hash(other)


def model_said(monkeypatch, holding):
    state = SimpleNamespace(motional_current=209.4e-6, xi_mean=0.29, xo_mean=0.29, det=0.20, pamp=0.86)
    monkeypatch.setattr(osc, "model_state", lambda: (state, 0.95))

    def search(im, start, cutoff, publish):
        publish(np.array([0.28, 0.28, 0.20, 0.87]), 23.0)
        return 206.8e-6, np.array([0.28, 0.28, 0.20, 0.87]), 23.0, holding
    monkeypatch.setattr(osc, "balance_amplitude", search)


def test_the_nominal_run_publishes_its_holding_point(folders, monkeypatch, tmp_path):
    run_in, _ = folders
    model_said(monkeypatch, (190.3e-6, np.array([0.29, 0.27, 0.18, 0.83]), 114.7))
    osc.nominal_run(run_in("osc/tt_trim_7"), osc.BalanceSeed())
    im, state, resistance = osc.BalanceSeed(tmp_path / "osc").take()
    assert (im, resistance) == (190.3e-6, 114.7)
    assert np.allclose(state, [0.29, 0.27, 0.18, 0.83])
    assert osc.NominalState().take()[0] == 209.4e-6


def test_a_search_without_a_holding_point_fails_only_the_disturbed_benches(folders, monkeypatch, tmp_path):
    run_in, _ = folders
    model_said(monkeypatch, None)
    figures = osc.nominal_run(run_in("osc/tt_trim_7"), osc.BalanceSeed())[2]
    assert figures["balance_im_ua"] == pytest.approx(206.8)
    with pytest.raises(osc.SimulationError, match="no settled balance point reached Rm"):
        osc.BalanceSeed(tmp_path / "osc").take()
    assert osc.NominalState().take()[0] == 209.4e-6


def test_a_failed_search_fails_both_records(folders, monkeypatch, tmp_path):
    run_in, _ = folders
    state = SimpleNamespace(motional_current=209.4e-6, xi_mean=0.29, xo_mean=0.29, det=0.20, pamp=0.86)
    monkeypatch.setattr(osc, "model_state", lambda: (state, 0.95))

    def search(im, start, cutoff, publish):
        raise osc.SimulationError("the regulated state at 209.4 uA did not settle")
    monkeypatch.setattr(osc, "balance_amplitude", search)
    with pytest.raises(osc.SimulationError):
        osc.nominal_run(run_in("osc/tt_trim_7"), osc.BalanceSeed())
    for record in (osc.NominalState(), osc.BalanceSeed(tmp_path / "osc")):
        with pytest.raises(osc.SimulationError, match="did not settle"):
            record.take()
