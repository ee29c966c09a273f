import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "benches"))
import osc  # noqa: E402

# a settled state and a run map with XO's mean strongly tied to XI's, as the core has it
SETTLED = np.array([0.26, 0.25, 0.174, 0.864])
RUN = np.array([[0.85, 0.0, 0.0, 0.02],
                [6.0, 0.3, 0.0, -0.5],
                [0.0, 0.0, 0.1, 0.0],
                [0.1, 0.0, 0.3, 0.6]])


def linear_run(resistance=50.0):
    calls = []

    def run(im, preset, name):
        calls.append(name)
        return resistance, SETTLED + RUN @ (preset - SETTLED)
    return run, calls


def test_settle_finds_the_fixed_point(monkeypatch):
    run, calls = linear_run()
    monkeypatch.setattr(osc, "arm_resistance", run)
    state, resistance = osc.StateSolver(cutoff=0.95).settle(150e-6, np.array([0.29, 0.285, 0.17, 0.846]))
    assert np.max(np.abs(state - SETTLED)) < osc.SETTLED
    assert resistance == 50.0
    assert len(calls) <= osc.MAX_SETTLE_RUNS + 4


def test_settle_fails_plainly_without_a_fixed_point(monkeypatch):
    # a state that only drifts has no fixed point, and the bench must say so
    monkeypatch.setattr(osc, "arm_resistance", lambda im, preset, name: (50.0, preset + np.array([0.0, 0.0, 0.0, -0.004])))
    with pytest.raises(osc.SimulationError, match="did not settle"):
        osc.StateSolver(cutoff=0.95).settle(150e-6, SETTLED)


def test_pamp_past_the_cutoff_is_not_judged(monkeypatch):
    # past the cut-off PAMP creeps up by a few millivolts a run; the other three are settled
    monkeypatch.setattr(osc, "arm_resistance", lambda im, preset, name: (-20.0, preset + np.array([0.0, 0.0, 0.0, 0.004])))
    state, resistance = osc.StateSolver(cutoff=0.95).settle(205e-6, np.array([0.27, 0.27, 0.209, 0.99]))
    assert state[3] == pytest.approx(0.99)
    assert resistance == -20.0


def test_balance_amplitude_brackets_rm(monkeypatch):
    # R falls linearly in log(Im) through Rm at 155 uA
    def run(im, preset, name):
        return 35 - 600 * np.log(im / 155e-6), SETTLED + RUN @ (preset - SETTLED)
    monkeypatch.setattr(osc, "arm_resistance", run)
    found, state, resistance = osc.balance_amplitude(205e-6, SETTLED, cutoff=0.95)
    assert found == pytest.approx(155e-6, rel=0.002)
    assert resistance == pytest.approx(35 - 600 * np.log(205 / 155), rel=1e-6)


def test_run_out_of_range_is_not_used(monkeypatch):
    # below 0.2 V of XI's preset a run latches and its XI mean jumps by 0.8 V, as the keeper
    # pumped XI at ff_hot; the solver must step out of it and still find the fixed point
    run, calls = linear_run()

    def latching(im, preset, name):
        resistance, end = run(im, preset, name)
        if preset[0] < 0.2:
            return -900.0, end + np.array([0.8, -0.2, -0.06, -0.08])
        return resistance, end
    monkeypatch.setattr(osc, "arm_resistance", latching)
    state, resistance = osc.StateSolver(cutoff=0.95).settle(150e-6, np.array([0.15, 0.285, 0.17, 0.846]))
    assert np.max(np.abs(state - SETTLED)) < osc.SETTLED
    assert resistance == 50.0
    assert not any(name.endswith("_0_xi") for name in calls)



def test_point_out_of_range_is_above_the_steady_amplitude(monkeypatch):
    # runs from XI below 0.2 V pump XI out of range, and those in range read 10 Ohm and drift,
    # so the point cannot settle; it is reported as above the steady amplitude, not as a crash
    def pumping(im, preset, name):
        if preset[0] < 0.2:
            return -600.0, preset + np.array([0.75, -0.2, -0.09, -0.12])
        return 10.0, preset + np.array([-0.06, 0.0, 0.0, 0.0])
    monkeypatch.setattr(osc, "arm_resistance", pumping)
    with pytest.raises(osc.AboveSteadyAmplitude) as raised:
        osc.StateSolver(cutoff=0.95).settle(243.6e-6, np.array([0.15, 0.25, 0.17, 0.85]))
    assert raised.value.resistance == 10.0


def test_point_in_range_that_drifts_still_fails(monkeypatch):
    # no run left the range, so a point that does not settle is a plain failure
    monkeypatch.setattr(osc, "arm_resistance", lambda im, preset, name: (10.0, preset + np.array([-0.06, 0.0, 0.0, 0.0])))
    with pytest.raises(osc.SimulationError) as raised:
        osc.StateSolver(cutoff=0.95).settle(243.6e-6, np.array([0.3, 0.25, 0.17, 0.85]))
    assert not isinstance(raised.value, osc.AboveSteadyAmplitude)
