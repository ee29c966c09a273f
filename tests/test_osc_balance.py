import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "benches"))
import osc  # noqa: E402

# a settled state and a run map over five cycles with XO's mean strongly tied to XI's, as the
# core has it; the carried nodes settle at once unless a case says otherwise
SETTLED = np.array([0.26, 0.25, 0.174, 0.864])
CARRIED = np.linspace(0.1, 0.6, len(osc.STATE_NAMES) - 4)
FIVE_CYCLES = np.array([[0.96, 0.0, 0.0, 0.005],
                        [1.5, 0.74, 0.0, -0.12],
                        [0.0, 0.0, 0.56, 0.0],
                        [0.025, 0.0, 0.075, 0.88]])


def start(*solved):
    """A preset as the model gives it, with the carried nodes not known."""
    return np.append(solved, np.full(len(CARRIED), np.nan))


def with_carried(solved):
    return np.column_stack([solved, np.tile(CARRIED, (len(solved), 1))])


def boundaries(preset, per_five=FIVE_CYCLES):
    return with_carried([SETTLED + np.linalg.matrix_power(per_five, cycles // 5) @ (preset[:4] - SETTLED)
                         for cycles in osc.BOUNDARY_CYCLES])


def drifting(step):
    """A state that moves by `step` every run and has no fixed point."""
    return lambda preset: with_carried([preset[:4] + step * cycles / osc.BALANCE_CYCLES
                                        for cycles in osc.BOUNDARY_CYCLES])


def linear_run(resistance=50.0):
    calls = []

    def run(im, preset, name):
        calls.append(name)
        return resistance, boundaries(preset)
    return run, calls


def ringing_states(hidden=None):
    """Cycle boundaries of a loop whose DET and PAMP ring with a period of exactly 20 cycles,
    losing 4% a period, beside a node that decays within a few cycles and kicks DET on its way.
    That node is one the bench carries from the run before, or, given `hidden`, a node that
    the bench does not preset and that starts that far off its oscillating level in every run."""
    angle = 2 * math.pi / 20
    per_cycle = np.zeros((5, 5))
    per_cycle[0, 0] = 0.995
    per_cycle[1, :2] = (0.3, 0.7)
    per_cycle[2:4, 2:4] = 0.998 * np.array([[math.cos(angle), -math.sin(angle)],
                                            [math.sin(angle), math.cos(angle)]])
    per_cycle[4, 4] = 0.88
    per_cycle[2, 4] = 0.02

    def states(preset):
        if hidden is not None:
            node = hidden
        else:
            node = preset[4] - CARRIED[0] if np.isfinite(preset[4]) else 0.05
        first = np.append(preset[:4] - SETTLED, node)
        ends = np.array([np.linalg.matrix_power(per_cycle, cycles) @ first for cycles in osc.BOUNDARY_CYCLES])
        carried = ends[:, 4] + CARRIED[0] if hidden is None else np.full(len(ends), CARRIED[0])
        return np.column_stack([SETTLED + ends[:, :4], carried, np.tile(CARRIED[1:], (len(ends), 1))])
    return states


def test_settle_finds_the_fixed_point(monkeypatch):
    run, calls = linear_run()
    monkeypatch.setattr(osc, "arm_resistance", run)
    state, resistance = osc.StateSolver(cutoff=0.95).settle(150e-6, start(0.29, 0.285, 0.17, 0.846))
    assert np.max(np.abs(state[:4] - SETTLED)) < osc.SETTLED
    assert resistance == 50.0
    assert len(calls) <= osc.MAX_SETTLE_RUNS + 4 * osc.MAX_MEASUREMENTS


def test_settle_fails_plainly_without_a_fixed_point(monkeypatch):
    # a state that only drifts has no fixed point, and the bench must say so
    states = drifting(np.array([0.0, 0.0, 0.0, -0.004]))
    monkeypatch.setattr(osc, "arm_resistance", lambda im, preset, name: (50.0, states(preset)))
    with pytest.raises(osc.SimulationError, match="did not settle"):
        osc.StateSolver(cutoff=0.95).settle(150e-6, start(*SETTLED))


def test_ringing_loop_settles_at_its_steady_state(monkeypatch):
    # the carried node starts 50 mV off while it is not known and then follows the runs' ends
    states = ringing_states()
    monkeypatch.setattr(osc, "arm_resistance", lambda im, preset, name: (50.0, states(preset)))
    state, _ = osc.StateSolver(cutoff=0.95).settle(150e-6, start(0.27, 0.26, 0.18, 0.85))
    assert np.max(np.abs(state[:4] - SETTLED)) < osc.SETTLED
    assert state[4] == pytest.approx(CARRIED[0], abs=osc.SETTLED)


def test_ringing_state_that_returns_at_the_run_end_is_rejected(monkeypatch):
    # The end state alone has a fixed point 16 mV off in DET and 69 mV in PAMP, on the ringing,
    # which a solver judging cycle 20 alone accepts. No preset brings back all four boundaries.
    states = ringing_states(hidden=0.05)

    def end(solved):
        return states(start(*solved))[-1, :4]
    end_map = np.column_stack([end(SETTLED + column) - end(SETTLED) for column in np.eye(4)])
    end_fixed_point = SETTLED + np.linalg.solve(np.eye(4) - end_map, end(SETTLED) - SETTLED)
    assert np.max(np.abs(end(end_fixed_point) - end_fixed_point)) < 1e-6
    assert np.max(np.abs(end_fixed_point - SETTLED)) > 0.05

    monkeypatch.setattr(osc, "arm_resistance", lambda im, preset, name: (50.0, states(preset)))
    with pytest.raises(osc.SimulationError, match="did not settle"):
        osc.StateSolver(cutoff=0.95).settle(150e-6, start(*end_fixed_point))


def test_pamp_past_the_cutoff_is_not_judged(monkeypatch):
    # past the cut-off PAMP creeps up by a few millivolts a run; the other three are settled
    states = drifting(np.array([0.0, 0.0, 0.0, 0.004]))
    monkeypatch.setattr(osc, "arm_resistance", lambda im, preset, name: (-20.0, states(preset)))
    state, resistance = osc.StateSolver(cutoff=0.95).settle(205e-6, start(0.27, 0.27, 0.209, 0.99))
    assert state[3] == pytest.approx(0.99)
    assert resistance == -20.0


def test_balance_amplitude_brackets_rm(monkeypatch):
    # R falls linearly in log(Im) through Rm at 155 uA
    def run(im, preset, name):
        return 35 - 600 * np.log(im / 155e-6), boundaries(preset)
    monkeypatch.setattr(osc, "arm_resistance", run)
    found, state, resistance, holding = osc.balance_amplitude(205e-6, start(*SETTLED), cutoff=0.95)
    assert found == pytest.approx(155e-6, rel=0.002)
    assert resistance == pytest.approx(35 - 600 * np.log(205 / 155), rel=1e-6)
    im, _, held = holding
    assert held >= osc.RM
    assert held == pytest.approx(35 - 600 * np.log(im / 155e-6), rel=1e-6)


def test_a_search_that_stops_just_under_rm_settles_a_holding_point_below(monkeypatch):
    # the first step lands 1 Ohm under Rm, which ends the search with no point at or above it
    crossing = 205e-6 / osc.IM_FIRST_STEP * np.exp(-1 / 600)
    tried = []

    def run(im, preset, name):
        tried.append(im)
        return 35 - 600 * np.log(im / crossing), boundaries(preset)
    monkeypatch.setattr(osc, "arm_resistance", run)
    found, _, _, (im, _, resistance) = osc.balance_amplitude(205e-6, start(*SETTLED), cutoff=0.95)
    assert found == pytest.approx(205e-6 / osc.IM_FIRST_STEP)
    assert im == pytest.approx(found / osc.IM_MIN_STEP)
    assert resistance == pytest.approx(35 - 600 * np.log(im / crossing))
    assert resistance > osc.RM


def test_holding_point_is_the_highest_amplitude_past_the_margin():
    # the search's points in the order it settles them, as at tt, code 7 (extracted), with two
    # more below; a point at Rm does not hold, one exactly at the margin does
    points = [(209.4e-6, 23.0), (170.0e-6, 160.0), (190.3e-6, 114.7), (206.8e-6, 33.3), (203.0e-6, 35.0),
              (200.0e-6, 40.0)]
    settled = {im: np.full(4, im * 1e3) for im, _ in points}
    im, state, resistance = osc.holding_point(points, settled)
    assert im == 200.0e-6
    assert resistance == 40.0
    assert np.allclose(state, 0.2)


def test_no_holding_point_when_every_point_is_below_rm():
    points = [(184.1e-6, 34.1), (190.0e-6, 20.0)]
    assert osc.holding_point(points, {im: np.zeros(4) for im, _ in points}) is None


def test_run_out_of_range_is_not_used(monkeypatch):
    # below 0.2 V of XI's preset a run latches and its XI mean jumps by 0.8 V, as the keeper
    # pumped XI at ff_hot; the solver must step out of it and still find the fixed point
    run, calls = linear_run()

    def latching(im, preset, name):
        resistance, ends = run(im, preset, name)
        if preset[0] < 0.2:
            return -900.0, ends + np.append([0.8, -0.2, -0.06, -0.08], np.zeros(len(CARRIED)))
        return resistance, ends
    monkeypatch.setattr(osc, "arm_resistance", latching)
    state, resistance = osc.StateSolver(cutoff=0.95).settle(150e-6, start(0.15, 0.285, 0.17, 0.846))
    assert np.max(np.abs(state[:4] - SETTLED)) < osc.SETTLED
    assert resistance == 50.0
    assert not any(name.endswith("_0_xi") for name in calls)


def test_point_out_of_range_is_above_the_steady_amplitude(monkeypatch):
    # runs from XI below 0.2 V pump XI out of range, and those in range read 10 Ohm and drift,
    # so the point cannot settle; it is reported as above the steady amplitude, not as a crash
    pumped = drifting(np.array([0.75, -0.2, -0.09, -0.12]))
    falling = drifting(np.array([-0.06, 0.0, 0.0, 0.0]))

    def pumping(im, preset, name):
        if preset[0] < 0.2:
            return -600.0, pumped(preset)
        return 10.0, falling(preset)
    monkeypatch.setattr(osc, "arm_resistance", pumping)
    with pytest.raises(osc.AboveSteadyAmplitude) as raised:
        osc.StateSolver(cutoff=0.95).settle(243.6e-6, start(0.15, 0.25, 0.17, 0.85))
    assert raised.value.resistance == 10.0


def test_point_in_range_that_drifts_still_fails(monkeypatch):
    # no run left the range, so a point that does not settle is a plain failure
    states = drifting(np.array([-0.06, 0.0, 0.0, 0.0]))
    monkeypatch.setattr(osc, "arm_resistance", lambda im, preset, name: (10.0, states(preset)))
    with pytest.raises(osc.SimulationError) as raised:
        osc.StateSolver(cutoff=0.95).settle(243.6e-6, start(0.3, 0.25, 0.17, 0.85))
    assert not isinstance(raised.value, osc.AboveSteadyAmplitude)
