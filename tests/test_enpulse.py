import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "benches"))
import enpulse  # noqa: E402
import fixture  # noqa: E402

FREQ = 1 / enpulse.PERIOD
STEP = enpulse.PERIOD / 300
DISTURBED = 2.5e-6
STOP = 55.5e-6


def oscillation(mean_before, mean_after, residual_ohm):
    """XI as a sine on a mean that steps at the disturbance, and a motional current whose
    envelope grows at the rate that residual_ohm gives."""
    time = np.arange(0, STOP + STEP / 2, STEP)
    mean = np.where(time < DISTURBED, mean_before, mean_after)
    xi = mean + 0.3 * np.sin(2 * math.pi * FREQ * time)
    growth = residual_ohm / (2 * enpulse.osc.LM)
    motional = 160e-6 * np.exp(growth * time) * np.cos(2 * math.pi * FREQ * time)
    return time, xi, motional


def test_mean_error_and_residual_of_a_known_waveform():
    time, xi, motional = oscillation(0.40, 0.43, -200.0)
    figures = enpulse.judge(time, xi, motional, DISTURBED)
    assert figures["xi_regulated_v"] == pytest.approx(0.40, abs=1e-4)
    assert figures["xi_mean_error_mv"] == pytest.approx(30.0, abs=0.2)
    assert figures["residual_ohm"] == pytest.approx(-200.0, rel=0.01)


def test_signs_follow_the_waveform():
    time, xi, motional = oscillation(0.43, 0.40, 50.0)
    figures = enpulse.judge(time, xi, motional, DISTURBED)
    assert figures["xi_mean_error_mv"] == pytest.approx(-30.0, abs=0.2)
    assert figures["residual_ohm"] == pytest.approx(50.0, rel=0.02)


def test_a_run_without_cycles_before_the_disturbance_fails():
    time, xi, motional = oscillation(0.40, 0.40, 0.0)
    with pytest.raises(fixture.SimulationError, match="no data"):
        enpulse.judge(time, xi, motional, 1e-6)


def test_a_motional_current_that_stops_ringing_fails():
    time, xi, motional = oscillation(0.40, 0.40, 0.0)
    motional[time > STOP - 20e-6] = 0.0
    with pytest.raises(fixture.SimulationError, match="zero crossings"):
        enpulse.judge(time, xi, motional, DISTURBED)


def square(time, edges):
    """XC high for the first half of each interval between rising edges."""
    xc = np.zeros_like(time)
    for start, end in zip(edges, edges[1:]):
        xc[(time >= start) & (time < (start + end) / 2)] = 1.2
    return xc


def test_release_at_the_last_period_off_the_crystal():
    time = np.arange(0, 10e-6, 0.5e-9)
    edges = list(np.arange(0.1e-6, 3.1e-6, enpulse.PERIOD))
    edges += [3.3e-6, 3.5e-6]
    edges += list(3.7e-6 + enpulse.PERIOD * np.arange(0, 26))
    release = enpulse.release_time(time, square(time, edges), 3.1e-6, 1.2)
    assert release == pytest.approx(0.6e-6, abs=1e-9)


def test_an_xc_that_stops_gives_the_run_length():
    time = np.arange(0, 10e-6, 0.5e-9)
    edges = list(np.arange(0.1e-6, 5e-6, enpulse.PERIOD))
    release = enpulse.release_time(time, square(time, edges), 3.1e-6, 1.2)
    assert release == pytest.approx(10e-6 - 0.5e-9 - 3.1e-6, abs=1e-9)


def test_the_pulse_replaces_the_steady_en_source():
    body = enpulse.en_pulse("Ven EN 0 {vdd}\n", 2.5e-6, 5.5e-6)
    assert body.startswith("Ven EN 0 pwl(0 {vdd} 2.5e-06 {vdd} 2.501e-06 0 5.5e-06 0 5.501e-06 {vdd})")
    with pytest.raises(fixture.SimulationError, match="no EN source"):
        enpulse.en_pulse("Ven EN 0 1.2\n", 2.5e-6, 5.5e-6)


def test_the_seed_is_the_osc_bench_holding_point_with_its_residual(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* extracted core\n")
    monkeypatch.setattr(fixture, "NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setattr(enpulse.osc, "NOMINAL_POLL", 0)
    osc_run = tmp_path / "spec" / "osc" / "tt_trim_7"
    own_run = tmp_path / "spec" / "enpulse" / "tt_trim_7"
    osc_run.mkdir(parents=True)
    own_run.mkdir(parents=True)

    monkeypatch.setattr(enpulse.osc, "RUN_DIR", osc_run)
    seed = enpulse.osc.BalanceSeed()
    seed.hold()
    seed.publish(im=190.3e-6, state=[0.28, 0.28, 0.19, 0.87], resistance=114.7)

    monkeypatch.setattr(enpulse, "RUN_DIR", own_run)
    im, state, residual = enpulse.balance_seed()
    assert im == 190.3e-6
    assert np.allclose(state, [0.28, 0.28, 0.19, 0.87])
    assert residual == pytest.approx(114.7 - 35.0)


def test_a_bench_without_an_osc_run_beside_it_fails(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* extracted core\n")
    monkeypatch.setattr(fixture, "NETLIST", str(netlist))
    monkeypatch.setattr(enpulse.osc, "NOMINAL_POLL", 0)
    own_run = tmp_path / "spec" / "enpulse" / "tt_trim_7"
    own_run.mkdir(parents=True)
    monkeypatch.setattr(enpulse, "RUN_DIR", own_run)
    with pytest.raises(fixture.SimulationError, match="no nominal run published its balance_seed"):
        enpulse.balance_seed()
