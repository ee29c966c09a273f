import cmath
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from husk import model

ROOT = Path(__file__).parent.parent
FREQ = 4e6
CRYSTAL = model.Crystal(rm=35, cm=5e-15, c0=3e-12, fs=FREQ)


def network(gm=100e-6, gds=0.0, c1=22e-12, c2=22e-12, c3=3.5e-12):
    return model.Network(gm=gm, gds=gds, c1=c1, c2=c2, c3=c3)


# three-point network

def test_complex_gm_without_c3():
    # With C3 = 0 and gds = 0, Z = 1/(sC1) + 1/(sC2) + gm/(s^2 C1 C2), so -R = Re(gm) / (w^2 C1 C2):
    # 100 uS at 30 degrees gives 86.60e-6 / (6.3165e14 * 484e-24) = 283.27 Ohm
    gm = 100e-6 * cmath.exp(1j * math.radians(30))
    assert model.negative_resistance(network(gm=gm, c3=0), FREQ) == pytest.approx(283.27, rel=0.002)
    assert model.negative_resistance(network(gm=-gm, c3=0), FREQ) == pytest.approx(-283.27, rel=0.002)


def test_real_gm_matches_the_closed_form():
    # the reference's Section IV.B form at 100 uS, C1 = C2 = 22 pF, C3 = 3.5 pF: 188.16 Ohm
    assert model.negative_resistance(network(), FREQ) == pytest.approx(188.16, rel=0.005)


def test_critical_gm_and_peak():
    # 18.6 uS reaches 35 Ohm; the peak, C1 C2 / (2 w C3 (C1 C2 + C1 C3 + C2 C3)) = 4312 Ohm,
    # lies at gm = w (C1 C2 + C1 C3 + C2 C3) / C3 = 4.581 mS
    assert model.critical_gm(network(), 35, FREQ) == pytest.approx(18.6e-6, rel=0.005)
    gm_peak, r_max = model.peak_negative_resistance(network(), FREQ)
    assert r_max == pytest.approx(4312, rel=0.005)
    assert gm_peak == pytest.approx(4.581e-3, rel=0.01)
    with pytest.raises(model.ModelError):
        model.critical_gm(network(), 5000, FREQ)


def test_pulling():
    # C3 + C1 C2 / (C1 + C2) = 14.5 pF, so 5 fF / 29 pF = 172.4 ppm
    assert model.pulling_ppm(network(), CRYSTAL) == pytest.approx(172.4, rel=0.002)
    # with a real gm the network's reactance is the load capacitance's, to well within 1%
    pulled = model.oscillation_frequency(network(), CRYSTAL)
    assert 1e6 * (pulled / FREQ - 1) == pytest.approx(172.4, rel=0.01)


# start-up

def test_envelope_time_constant():
    # Lm = 1 / ((2 pi 4 MHz)^2 5 fF) = 0.31663 H, so 2 Lm / (135 - 35) = 6.333 ms
    assert CRYSTAL.lm == pytest.approx(0.31663, rel=1e-4)
    assert model.envelope_time_constant(135, CRYSTAL) == pytest.approx(6.333e-3, rel=1e-3)
    with pytest.raises(model.ModelError):
        model.envelope_time_constant(30, CRYSTAL)


def test_start_up_from_the_noise_seed():
    # seed sqrt(2 k 300.15 K / Lm) = 0.16179 nA; at a constant 135 Ohm the envelope takes
    # 6.333 ms * ln(0.9 * 100 uA / 0.16179 nA) = 6.333 ms * 13.229 = 83.77 ms to reach 90%
    assert model.noise_seed(CRYSTAL, 27) == pytest.approx(1.6179e-10, rel=1e-3)
    assert model.start_up_time(lambda current: 135, 100e-6, CRYSTAL, 27) == pytest.approx(83.77e-3, rel=1e-3)
    with pytest.raises(model.ModelError):
        model.start_up_time(lambda current: 135 if current < 50e-6 else 30, 100e-6, CRYSTAL, 27)


def test_power():
    assert model.power(12.5e-6, 1.2) == pytest.approx(15e-6)
    with pytest.raises(model.ModelError):
        model.power(float("nan"), 1.2)


# noise

def test_leeson():
    # F = 2, Psig = 1 uW, 300.15 K: 2 F k T / Psig = 1.6576e-14. Q = w Lm / Rm = 227364, so at
    # 10 Hz (f0 / (2 Q df))^2 = 0.7738; with a 100 kHz corner the product is
    # 1.6576e-14 * 1.7738 * 10001 = 2.940e-10, -95.32 dBc/Hz. At 1 Hz: 77.38 and 100001, -68.86.
    assert CRYSTAL.q == pytest.approx(227364, rel=1e-4)
    values = model.phase_noise_dbc([1, 10], FREQ, 2, 1e-6, CRYSTAL.q, 100e3, 27)
    assert values == pytest.approx([-68.86, -95.32], abs=0.02)


def test_noise_factor():
    # the loop's noise over the motional resistance's own 4 k T Rm = 5.797e-19 V^2/Hz
    assert model.noise_factor(5.797e-19, CRYSTAL, 27) == pytest.approx(2.0, rel=1e-3)
    with pytest.raises(model.ModelError):
        model.noise_factor(-1e-18, CRYSTAL, 27)


def test_oscillator_jitter():
    # c = (2 F k T / Psig) / (4 Q^2) = 1.6576e-14 / 2.0678e11 = 8.016e-26 s, sqrt(c / f0) = 1.416e-16 s
    assert model.oscillator_period_jitter(2, 1e-6, CRYSTAL.q, FREQ, 27) == pytest.approx(1.416e-16, rel=1e-3)


def test_crossing_jitter_of_white_noise():
    # 1e-16 V^2/Hz up to 1 GHz: the cosine term averages out, so the difference one period
    # apart has variance 2 * 1e-16 * 1e9 = 2e-7 V^2; over 1e6 V/s that is 447.2 ps
    frequency = np.linspace(0, 1e9, 2_000_001)
    density = np.full_like(frequency, 1e-16)
    assert model.crossing_period_jitter(frequency, density, 1e6, 250e-9) == pytest.approx(447.2e-12, rel=0.01)


def test_crossing_jitter_ignores_slow_noise():
    # noise far below 1/T moves both crossings alike: 2 (1 - cos(2 pi f T)) = (2 pi f T)^2
    frequency = np.linspace(0, 1e3, 1001)
    density = np.full_like(frequency, 1e-16)
    fast = model.crossing_period_jitter(np.linspace(0, 1e9, 1001), np.full(1001, 1e-16), 1e6, 250e-9)
    assert model.crossing_period_jitter(frequency, density, 1e6, 250e-9) < 1e-3 * fast


@pytest.mark.parametrize("frequency, density, slope", [
    ([1e3, 1e3, 2e3], [1e-16] * 3, 1e6),
    ([1e3, 2e3, 3e3], [1e-16, -1e-16, 1e-16], 1e6),
    ([1e3, 2e3, 3e3], [1e-16, float("nan"), 1e-16], 1e6),
    ([1e3, 2e3, 3e3], [1e-16] * 3, 0),
])
def test_crossing_jitter_rejects_bad_spectra(frequency, density, slope):
    with pytest.raises(model.ModelError):
        model.crossing_period_jitter(frequency, density, slope, 250e-9)


# large signal

def linear_tables(gm_n, gm_p, bias, xp, xo, rail):
    """A pair that never compresses: currents linear in the gate, flat in the drain."""
    grid = np.arange(-2.0, 3.0 + 1e-9, 0.025)
    gate, _ = np.meshgrid(grid, grid, indexing="ij")
    nmos = model.DeviceTable(grid, grid, bias + gm_n * (gate - xp))
    pmos = model.DeviceTable(grid, grid, bias + gm_p * (gate - (rail - xp)))
    return nmos, pmos


def test_linear_pair_gives_the_three_point_answer():
    # A pair with no compression and a stiff rail is the three-point network's gm: with
    # 60 + 40 uS and C1 = C2 = 22 pF, C3 = 3.5 pF, -R is the 188.16 Ohm above at any swing
    nmos, pmos = linear_tables(60e-6, 40e-6, 10e-6, 0.45, 0.45, 0.85)
    amplifier = model.Amplifier(nmos=nmos, pmos=pmos, xp_dc=0.45, xo_dc=0.45, rail_dc=0.85, rail_capacitance=1e-6)
    expected = model.negative_resistance(network(gm=100e-6), FREQ)
    assert expected == pytest.approx(188.16, rel=0.005)
    resistance = model.resistance_curve(network(gm=100e-6), amplifier, 1.0, FREQ, [1e-6, 20e-6])
    assert resistance == pytest.approx([expected, expected], rel=0.02)


def test_small_signal_gains_of_a_linear_pair():
    nmos, pmos = linear_tables(60e-6, 40e-6, 10e-6, 0.45, 0.45, 0.85)
    amplifier = model.Amplifier(nmos=nmos, pmos=pmos, xp_dc=0.45, xo_dc=0.45, rail_dc=0.85, rail_capacitance=1e-6)
    gm, gds = model.small_signal_gains(amplifier, FREQ)
    assert gm == pytest.approx(100e-6, rel=0.01)
    assert abs(gds) < 1e-8


def test_device_table_reads_an_exponential():
    # 1 nA e^(vgs / 50 mV) times vds: between grid points the reading stays within 1%
    grid = np.arange(-1.0, 1.0 + 1e-9, 0.025)
    gate, drain = np.meshgrid(grid, grid, indexing="ij")
    table = model.DeviceTable(grid, grid, 1e-9 * np.exp(gate / 0.05) * drain)
    assert table(0.3125, 0.4125) == pytest.approx(1e-9 * math.exp(0.3125 / 0.05) * 0.4125, rel=0.01)
    assert table(0.3, -0.0125) == pytest.approx(1e-9 * math.exp(0.3 / 0.05) * -0.0125, rel=0.01)
    with pytest.raises(model.ModelError):
        table(1.2, 0.0)


@pytest.mark.parametrize("change", ["uneven", "nan", "shape"])
def test_device_table_rejects_bad_data(change):
    grid = np.arange(0.0, 1.0 + 1e-9, 0.025)
    current = np.zeros((len(grid), len(grid)))
    gate_axis = grid.copy()
    if change == "uneven":
        gate_axis[5] += 0.01
    elif change == "nan":
        current[3, 3] = float("nan")
    else:
        current = current[:, :-1]
    with pytest.raises(model.ModelError):
        model.DeviceTable(gate_axis, grid, current)


@pytest.mark.parametrize("values", [
    dict(rm=-35), dict(cm=0), dict(fs=float("nan")),
])
def test_bad_crystal_fails(values):
    with pytest.raises(model.ModelError):
        model.Crystal(**values)


@pytest.mark.parametrize("values", [
    dict(c1=0), dict(gds=-1e-6), dict(gm=0), dict(c3=float("inf")),
])
def test_bad_network_fails(values):
    with pytest.raises(model.ModelError):
        network(**values)


# the bench itself

def test_bench_without_its_environment_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches/model.py")], cwd=tmp_path, capture_output=True,
                          text=True, timeout=60, env=environment | {"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode != 0
    assert "SIGNOFF_HEADER" in done.stderr


def test_bench_reader_fails_on_a_garbled_raw(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    sys.path.insert(0, str(ROOT / "benches"))
    try:
        import fixture
    finally:
        sys.path.pop(0)
    monkeypatch.setattr(fixture, "RUN_DIR", tmp_path)
    (tmp_path / "cut.raw").write_text("Title: cut\nDate: now\nPlotname: AC Analysis\nFlags: complex\nNo. Variables: 2\n")
    with pytest.raises(fixture.SimulationError):
        fixture.read_plot("cut.raw", "frequency")
    with pytest.raises(fixture.SimulationError):
        fixture.read_plot("missing.raw", "frequency")


def test_pin_load_takes_power_like_a_resistor():
    # 5 uS from XI to ground on the linear pair: the nodal answer with y11 = s (C1 + C3) + G,
    # about 9.5 Ohm below the 188.16 Ohm without it
    s = 2j * math.pi * FREQ
    c1, c2, c3, gm, load = 22e-12, 22e-12, 3.5e-12, 100e-6, 5e-6
    y11, y12, y21, y22 = s * (c1 + c3) + load, -s * c3, gm - s * c3, s * (c2 + c3)
    determinant = y11 * y22 - y12 * y21
    expected = -(((y22 + y12) - (-y21 - y11)) / determinant).real
    nmos, pmos = linear_tables(60e-6, 40e-6, 10e-6, 0.45, 0.45, 0.85)
    conductance = model.PinLoad(np.array([-3.0, 3.0]), np.array([-3.0, 3.0]) * load).zeroed_at(0.45)
    amplifier = model.Amplifier(nmos=nmos, pmos=pmos, xp_dc=0.45, xo_dc=0.45, rail_dc=0.85, rail_capacitance=1e-6,
                                xi_load=conductance)
    assert expected == pytest.approx(188.16 - 9.5, abs=1.0)
    assert model.resistance_curve(network(gm=gm), amplifier, 1.0, FREQ, [10e-6])[0] == pytest.approx(expected, rel=0.02)


def test_pin_load_rejects_bad_tables():
    with pytest.raises(model.ModelError):
        model.PinLoad(np.array([0.0, 0.0]), np.zeros(2))
    with pytest.raises(model.ModelError):
        model.PinLoad(np.array([0.0, 1.0]), np.array([0.0, float("nan")]))
    with pytest.raises(model.ModelError):
        model.PinLoad(np.array([0.0, 1.0]), np.zeros(2))(1.5)


# amplitude regulation

def two_pole(gain, first, second):
    return lambda s: gain / ((1 + s / first) * (1 + s / second))


def test_phase_margin_of_a_two_pole_loop():
    # 10 / ((1 + s)(1 + s / 10)): |L| = 1 where (1 + w^2)(1 + w^2 / 100) = 100, w^2 = 61.08,
    # w = 7.815 rad/s; the phase there is -atan(7.815) - atan(0.7815) = -120.71, so 59.29 degrees
    margin, crossing = model.phase_margin(two_pole(10, 1, 10), 1e-3, 1e4)
    assert crossing == pytest.approx(7.815, rel=2e-3)
    assert margin == pytest.approx(59.29, abs=0.1)
    # twice the gain crosses at 12.47 rad/s with 43.3 degrees, so a factor of 2 cannot pass
    doubled, _ = model.phase_margin(two_pole(20, 1, 10), 1e-3, 1e4)
    assert doubled == pytest.approx(43.3, abs=0.1)
    with pytest.raises(model.ModelError):
        model.phase_margin(two_pole(-10, 1, 10), 1e-3, 1e4)


def test_phase_margin_without_a_crossing():
    assert model.phase_margin(two_pole(0.5, 1, 10), 1e-3, 1e4) == (180.0, 0.0)


def test_regulation_loop_is_the_envelope_in_series_with_two_poles():
    # no detector gain from the amplifier current, a 1 ms envelope pole and two fast poles:
    # L(0) = -I' D_x R_I / (-R_x g) = 2e-5 * 1e-9 * 1e6 / (1 * 1e-8) = 2
    coefficients = model.LoopCoefficients(
        resistance_slope=-1.0, resistance_gain=1e6, detector_slope=1e-9, detector_gain=0.0,
        detector_conductance=1e-8, regulator_gain=-2e-5, det_capacitance=1e-14, pamp_time=1e-6, lm=5e-4)
    loop = model.regulation_loop(coefficients)
    assert loop(0) == pytest.approx(2.0)
    # the envelope pole 1 / (2 Lm / |R_x|) = 1000 rad/s and the DET pole g / C = 1e6 rad/s
    assert loop(1j * 1000) == pytest.approx(2.0 / (1 + 1j) / (1 + 1e-3j) / (1 + 1e-3j), rel=1e-9)
    margin, crossing = model.phase_margin(loop, 1e-1, 1e9)
    assert crossing == pytest.approx(1732, rel=0.01)
    assert margin == pytest.approx(180 - 60 - 0.2, abs=0.2)


def logistic_envelope(excess, steps=20000):
    # R = Rm + excess (1 - Im / 100 uA) with the regulator idle
    rm = CRYSTAL.rm
    return model.regulated_envelope(lambda im, current: rm + excess * (1 - im / 100e-6),
                                    lambda im, current, det: -1e-8 * det, lambda det: 1e-6,
                                    1e-12, 1e-6, CRYSTAL, 1e-9, 0.0, 0.2, steps)


def test_envelope_settles_like_a_logistic():
    # r = 100 / (2 Lm) = 157.91 /s. From 1 nA, 90% of 100 uA takes
    # (ln 9 + ln((1 - 1e-5) / 1e-5)) / r = (2.1972 + 11.5129) / 157.91 = 86.82 ms, and from
    # there into the 2% band ln(49 / 9) / r = 10.73 ms; a logistic never overshoots
    start, overshoot, settling = model.envelope_figures(logistic_envelope(100), 100e-6)
    assert start == pytest.approx(86.82e-3, rel=5e-3)
    assert settling == pytest.approx(10.73e-3, rel=5e-3)
    assert overshoot == 0
    # twice the excess halves both
    start, _, settling = model.envelope_figures(logistic_envelope(200), 100e-6)
    assert start == pytest.approx(43.41e-3, rel=5e-3)
    assert settling == pytest.approx(5.365e-3, rel=5e-3)


def test_envelope_without_excess_stalls():
    with pytest.raises(model.ModelError):
        model.envelope_figures(logistic_envelope(-100), 100e-6)


def synthetic_regulator(bump=False):
    """D = s(Im) - 1e-8 V, I_held = 10 uA (1 - V): DET follows s / 1e-8 and cuts the current.

    R = Rm + 100 I / 10 uA - 50, so R = Rm where DET = 0.5. With s = 1e-8 (Im / 50 uA - 1)
    above 50 uA that is Im = 75 uA. The bump adds 0.8 V of DET between 20 and 30 uA.
    """
    currents = np.geomspace(1e-6, 200e-6, 401)
    amplifier = np.linspace(1e-6, 10e-6, 10)
    det = np.linspace(0.0, 1.0, 101)
    drive = 1e-8 * np.maximum(currents / 50e-6 - 1, 0)
    if bump:
        drive += np.where((currents > 20e-6) & (currents < 30e-6), 0.8e-8, 0)
    shape = (len(currents), len(amplifier))
    resistance = np.broadcast_to(CRYSTAL.rm + 100 * amplifier / 10e-6 - 50, shape).copy()
    detector = drive[:, None, None] - 1e-8 * det[None, None, :] + np.zeros(shape + (len(det),))
    zeros = np.zeros(shape)
    curves = model.RegulatedCurves(currents, amplifier, resistance, det, detector, zeros, zeros, zeros, zeros, zeros)
    levels = np.linspace(0.0, 0.9, 91)
    held = model.Regulation(levels, 10e-6 * (1 - levels), np.full(91, 0.4), np.full(91, 0.4), levels,
                            np.full(91, 15e-6))
    return curves, held


def test_regulated_steady_state():
    curves, held = synthetic_regulator()
    state = model.regulated_steady_state(curves, held, CRYSTAL)
    assert state.motional_current == pytest.approx(75e-6, rel=0.01)
    assert state.det == pytest.approx(0.5, abs=0.01)
    assert state.amplifier_current == pytest.approx(5e-6, rel=0.02)


def test_start_up_stalls_where_the_regulator_cuts_early():
    curves, held = synthetic_regulator(bump=True)
    with pytest.raises(model.ModelError, match="stalls"):
        model.regulated_steady_state(curves, held, CRYSTAL)


def test_large_signal_run_settles_the_mean_of_a_linear_pair():
    # A linear pair has no class-C shift, so XI's mean stays at the operating point
    nmos, pmos = linear_tables(60e-6, 40e-6, 10e-6, 0.45, 0.45, 0.85)
    amplifier = model.Amplifier(nmos=nmos, pmos=pmos, xp_dc=0.45, xo_dc=0.45, rail_dc=0.85, rail_capacitance=1e-6,
                                feedback_conductance=5e-7)
    run = model.large_signal_run(network(gm=100e-6), amplifier, 1.0, FREQ, [10e-6], settle_mean=True)
    assert run.xi.mean() == pytest.approx(0.45, abs=2e-3)
    assert run.resistance[0] == pytest.approx(188.16, rel=0.03)


def test_detector_reads_the_coupled_swing_about_the_rest_level():
    # current = G^2 on the table, so a swing of amplitude a about the rest level r averages
    # r^2 + a^2 / 2; with XP's swing 0.2 V and a coupling of 0.5, a = 0.1 V
    g = np.linspace(-0.3, 0.9, 241)
    det = np.array([0.0, 0.1])
    table = np.stack([g ** 2, g ** 2], axis=1)
    detector = model.Detector(g, det, table, rest=0.3, coupling=0.5)
    phase = np.linspace(0, 2 * np.pi, 400, endpoint=False)
    xp = (0.4 + 0.2 * np.cos(phase))[:, None]
    averaged = detector.averaged(xp).ravel()
    assert averaged == pytest.approx([0.095, 0.095], rel=1e-3)
    # XP's own mean never reaches G
    assert detector.averaged(xp + 0.1).ravel() == pytest.approx(averaged, rel=1e-9)


def test_detector_rejects_a_coupling_past_one():
    g = np.linspace(0, 1, 11)
    with pytest.raises(model.ModelError):
        model.Detector(g, np.array([0.0, 0.1]), np.zeros((11, 2)), rest=0.3, coupling=2.0)


def test_rising_root_finds_each_column_in_both_directions():
    # x^3 + x - c has its one real root at 1, 2 and -3 for c = 2, 10 and -30
    wanted = np.array([1.0, 2.0, -3.0])
    targets = wanted ** 3 + wanted
    root = model.rising_root(lambda x: x ** 3 + x - targets, np.zeros(3), 1.0, evaluations=25)
    assert root == pytest.approx(wanted, abs=1e-6)


def test_rising_root_keeps_its_bracket_on_a_steep_function():
    # the slope bound is 1, the function's slope up to e^3: a steep side must not be overshot for good
    root = model.RisingRoot(np.zeros(2), 1.0)
    function = lambda x: np.exp(x) - np.array([5.0, 0.2])
    for _ in range(30):
        root.update(function(root.x))
        assert np.all(~root.bracketed | ((root.low <= np.log([5.0, 0.2]) + 1e-12) & (root.high >= np.log([5.0, 0.2]) - 1e-12)))
    assert root.x == pytest.approx(np.log([5.0, 0.2]), abs=1e-6)


def test_rising_root_fails_without_a_sign_change():
    with pytest.raises(model.ModelError, match="no sign change"):
        model.rising_root(lambda x: np.exp(x) + 1.0, np.zeros(1), 1.0, evaluations=8)


def test_detector_response_reads_the_depth_below_the_mean():
    # a row per depth of current = 10 nA per volt of depth, plus 1 nA per volt of DET
    depth = np.linspace(0, 0.5, 11)
    det = np.array([0.0, 0.2, 0.4])
    table = 1e-8 * depth[:, None] + 1e-9 * det[None, :]
    response = model.DetectorResponse(depth, det, table)
    phase = np.linspace(0, 2 * np.pi, 400, endpoint=False)
    # a 0.2 V swing about 0.4 V and a 0.1 V one about 0.3 V, one a column
    xp = np.stack([0.4 + 0.2 * np.cos(phase), 0.3 + 0.1 * np.sin(phase)], axis=1)
    averaged = response.averaged(xp)
    assert averaged[0] == pytest.approx(2e-9 + 1e-9 * det, rel=1e-3)
    assert averaged[1] == pytest.approx(1e-9 + 1e-9 * det, rel=1e-3)
    # deeper than the table reads its last row
    assert response.averaged(5 * xp)[0] == pytest.approx(table[-1], rel=1e-9)


def test_detector_response_adds_the_swing_to_the_static_rest():
    # static table: current = -(DET / 0.1)^2 nA at any G, so the rest row carries DET's sharp sinks;
    # the swept runs add 20 nA per volt of depth at DET 0.1 V and 40 nA per volt at 0.3 V
    g = np.linspace(-0.3, 0.9, 61)
    det = np.linspace(0.0, 0.4, 41)
    static = model.Detector(g, det, np.tile(-1e-9 * (det / 0.1) ** 2, (len(g), 1)), rest=0.35, coupling=0.85)
    depth = np.array([0.1, 0.2, 0.3])
    levels = np.array([0.1, 0.3])
    swept = -1e-9 * (levels[None, :] / 0.1) ** 2 + depth[:, None] * np.array([20e-9, 40e-9])[None, :]
    response = model.detector_response(static, depth, levels, swept)
    assert response.depth == pytest.approx([0.0, 0.1, 0.2, 0.3])
    assert response.current[0] == pytest.approx(-1e-9 * (det / 0.1) ** 2, abs=1e-15)
    at_02 = np.argmin(np.abs(det - 0.2))
    # at DET 0.2 V, depth 0.2 V: -4 nA of sinks and 30 nA per volt of depth, 6 nA
    assert response.current[2, at_02] == pytest.approx(-4e-9 + 6e-9, abs=1e-12)


def test_detector_response_rejects_a_swept_row_at_zero_depth():
    g = np.linspace(-0.3, 0.9, 61)
    det = np.linspace(0.0, 0.4, 41)
    static = model.Detector(g, det, np.zeros((61, 41)), rest=0.35, coupling=0.85)
    with pytest.raises(model.ModelError):
        model.detector_response(static, np.array([0.0, 0.1]), np.array([0.1, 0.3]), np.zeros((2, 2)))


def test_large_signal_run_solves_the_mean_against_a_load_on_xi():
    # 0.5 uA leaving XI must come back through RF, which takes XO 4 times as far the other way
    # with 100 uS of pair gm and 20 uS of RF: XI's mean sits 0.5 uA / 100 uS = 5 mV low
    nmos, pmos = linear_tables(60e-6, 40e-6, 10e-6, 0.45, 0.45, 0.85)
    load = model.PinLoad(np.array([-5.0, 5.0]), np.array([0.5e-6, 0.5e-6]))
    amplifier = model.Amplifier(nmos=nmos, pmos=pmos, xp_dc=0.45, xo_dc=0.45, rail_dc=0.85, rail_capacitance=1e-6,
                                xi_load=load, feedback_conductance=20e-6)
    run = model.large_signal_run(network(gm=100e-6), amplifier, 1.0, FREQ, [5e-6, 10e-6], settle_mean=True)
    assert run.xi.mean(axis=0) == pytest.approx([0.445, 0.445], abs=3e-4)
    assert run.xo.mean(axis=0) == pytest.approx([0.47, 0.47], abs=1.2e-3)


def test_rising_root_steps_no_further_than_asked():
    root = model.RisingRoot(np.zeros(1), 1.0, largest_step=0.05)
    assert root.update(np.array([-3.0])) == pytest.approx([0.05])
    assert root.update(np.array([-2.0])) == pytest.approx([0.10])


def square_law_tables():
    """A pair that compresses: square law above 0.3 V of gate, 5% a volt of drain slope."""
    grid = np.arange(-2.0, 3.0 + 1e-9, 0.025)
    gate, drain = np.meshgrid(grid, grid, indexing="ij")
    current = 200e-6 * np.maximum(gate - 0.3, 0) ** 2 * (1 + 0.05 * drain) + 1e-12
    return model.DeviceTable(grid, grid, current), model.DeviceTable(grid, grid, 2 * current)


def test_large_signal_runs_side_by_side_match_runs_one_at_a_time():
    nmos, pmos = square_law_tables()
    diode = model.PinLoad(np.linspace(-3, 3, 61), 1e-9 * np.expm1(np.linspace(-3, 3, 61) / 0.4))
    amplifiers = []
    for xp, xo in ((0.45, 0.4), (0.5, 0.55)):
        rail = model.balanced_rail(nmos, pmos, xp, xo, 1.2)
        amplifiers.append(model.Amplifier(nmos=nmos, pmos=pmos, xp_dc=xp, xo_dc=xo, rail_dc=rail,
                                          rail_capacitance=5e-12, xi_load=diode.zeroed_at(xp),
                                          xo_load=diode.zeroed_at(xo), feedback_conductance=2e-6))
    options = dict(cycles=4, measured=2, steps=64, settle_mean=True, rounds=3, round_cycles=2)
    currents = [20e-6, 150e-6]
    together = model.large_signal_runs(network(gm=100e-6), amplifiers, 1.0, FREQ, currents, **options)
    for amplifier, joint in zip(amplifiers, together):
        alone = model.large_signal_run(network(gm=100e-6), amplifier, 1.0, FREQ, currents, **options)
        assert joint.resistance == pytest.approx(alone.resistance, rel=1e-6)
        assert joint.xo == pytest.approx(alone.xo, abs=1e-7)
        assert joint.xi == pytest.approx(alone.xi, abs=1e-7)
    # the large swing compresses the pair
    assert together[0].resistance[1] < 0.8 * together[0].resistance[0]


@pytest.mark.parametrize("shared", [True, False])
def test_pin_loads_read_side_by_side_match_each_load(shared):
    voltage = np.linspace(-1.0, 2.0, 31)
    other = voltage if shared else np.linspace(-1.5, 2.5, 17)
    loads = [model.PinLoad(voltage, np.sin(3 * voltage)), model.PinLoad(other, other ** 3)]
    levels = np.array([[-0.93, 0.0, 0.51], [1.27, -0.2, 1.99], [0.1, 0.2, 0.3], [1.0, 1.5, -1.0]]).ravel()
    read = model._PinLoads(loads, 3)(levels)
    blocks = levels.reshape(-1, 2, 3)
    direct = np.stack([loads[0](blocks[:, 0]), loads[1](blocks[:, 1])], axis=1).ravel()
    assert read == pytest.approx(direct, abs=1e-12)
    with pytest.raises(model.ModelError):
        model._PinLoads(loads, 3)(levels + 5)


def test_large_signal_runs_need_one_pair():
    nmos, pmos = square_law_tables()
    other, _ = square_law_tables()
    amplifiers = [model.Amplifier(nmos=table, pmos=pmos, xp_dc=0.45, xo_dc=0.4,
                                  rail_dc=model.balanced_rail(table, pmos, 0.45, 0.4, 1.2), rail_capacitance=5e-12)
                  for table in (nmos, other)]
    with pytest.raises(model.ModelError):
        model.large_signal_runs(network(gm=100e-6), amplifiers, 1.0, FREQ, [20e-6])
