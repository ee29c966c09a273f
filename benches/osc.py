"""HUSK oscillation bench: the crystal seeded at the model's steady amplitude, beside the energy balance's.

We cannot afford the crystal's 18 ms envelope settling, so the real crystal is seeded with
motional current at the model's steady amplitude, and duty, frequency and power are read
over its last 20 cycles. Its envelope's growth, 2 Lm d(ln Im)/dt, is the residual negative
resistance that the seed leaves. The transistors' own amplitude comes from an energy
balance: the motional arm is replaced by a cosine current source beside C0, and the power
the core gives it over whole cycles is its large-signal negative resistance, 2 P / Im^2,
which equals Rm at the steady amplitude.
"""

import math

import numpy as np

import fixture
from fixture import CRYSTAL, C_BOARD, FREQ, RUN_DIR, TRIM, VDD, SimulationError, read_columns, simulate
from husk import model, raw, stress

RM = CRYSTAL.rm
LM = CRYSTAL.lm
F_PULLED = FREQ * (1 + CRYSTAL.cm / (2 * (CRYSTAL.c0 + (C_BOARD + 1e-12) / 2)))

# integration: trapezoidal, step capped at a 300th of a period where the crystal is simulated;
# the balance runs have no motional arm to damp and take a 100th
PERIOD = 1 / FREQ
STEP = PERIOD / 300
BALANCE_STEP = PERIOD / 100
BALANCE_CYCLES = 30
BALANCE_MEASURE_CYCLES = 12
SEEDED_CYCLES = 40
MEASURE_CYCLES = 20
SETTLE_CYCLES = 5

# the seeded run's raw file for the stress extractor, every node at a 50th of a period
RAW_STEP = PERIOD / 50
STRESS_LIMIT_ABOVE_VDD = 0.1
MACRO = "xdut"

# amplitude search, bounded by count
IM_STEP = 1.5
IM_MIN_STEP = 1.05
MAX_BALANCE_RUNS = 7


def whole_cycles(time, value, cycles, period):
    """Average of value over the last whole cycles of the run."""
    start = time[-1] - cycles * period
    keep = time >= start
    return np.trapezoid(value[keep], time[keep]) / (time[keep][-1] - time[keep][0])


def presets(state):
    """.ic lines that start husk_alc's filter nodes and the pins' means at the model's steady state.

    DET and PAMP take microseconds, and XI's mean, which the class-C shift of XO's mean reaches
    only through RF, takes over 50 us, so a run that started from the operating point would
    average a regulator and a bias still on their way.
    """
    det = fixture.probe("alc", "det")
    return (f".ic v({det})={state.det:.6g} v(xdut.pamp)={state.pamp:.6g}\n"
            f".ic v(xi)={state.xi_mean:.6g} v(pxi)={state.xi_mean:.6g} v(xdut.xp)={state.xi_mean:.6g}\n"
            f".ic v(xo)={state.xo_mean:.6g} v(pxo)={state.xo_mean:.6g}")


def filter_drift(time, data, state, cycles, period):
    """DET's and PAMP's mean over the last cycles less their preset levels."""
    det = fixture.probe("alc", "det")
    return (whole_cycles(time, data[f"v({det})"], cycles, period) - state.det,
            whole_cycles(time, data["v(xdut.pamp)"], cycles, period) - state.pamp)


def arm_resistance(im, state):
    """Large-signal negative resistance at motional current amplitude im, C0 in place, and DET's drift."""
    # a cosine switched on after the operating point: the pads start at their mean, as in the steady state
    arm = (f"Barm PXI PXO I={im:.6g}*cos({2 * math.pi * F_PULLED:.9g}*time)*u(time-1e-12)\n"
           f"Xc0 PXI PXO crystal_static")
    stop = BALANCE_CYCLES / F_PULLED
    name = f"balance_{im * 1e6:.0f}u"
    det = fixture.probe("alc", "det")
    simulate(name, fixture.fixture(f"{arm}\n{presets(state)}"),
             f"option method=trap\ntran {BALANCE_STEP:.4g} {stop:.6g} 0 {BALANCE_STEP:.4g}\n"
             f"set wr_singlescale\nset wr_vecnames\n"
             f"wrdata {name}.txt v(pxi) v(pxo) v({det}) v(xdut.pamp)")
    data = read_columns(RUN_DIR / f"{name}.txt")
    time = data["time"]
    current = im * np.cos(2 * math.pi * F_PULLED * time)
    power = (data["v(pxi)"] - data["v(pxo)"]) * current
    drift, _ = filter_drift(time, data, state, BALANCE_MEASURE_CYCLES, 1 / F_PULLED)
    return 2 * whole_cycles(time, power, BALANCE_MEASURE_CYCLES, 1 / F_PULLED) / im ** 2, drift


def balance_amplitude(state):
    """Motional current amplitude where the transistors' negative resistance falls to Rm, with
    DET's drift in the balance run nearest to it."""
    points, drifts = [], {}
    im = state.motional_current
    for _ in range(MAX_BALANCE_RUNS):
        resistance, drifts[im] = arm_resistance(im, state)
        points.append((im, resistance))
        print(f"balance: im {im * 1e6:.1f} uA, negative resistance {resistance:.1f} ohm, "
              f"DET drift {drifts[im] * 1e3:.2f} mV")
        if len(points) > 1 and (points[-2][1] >= RM) != (resistance >= RM):
            break
        # A limiting amplifier's negative resistance falls about as 1/Im, so the next try aims
        # at Im R/Rm; at least 5% and at most IM_STEP away, since a long step past the steady
        # current drives the ESD diodes hard enough to stop the run.
        factor = min(max(resistance / RM, IM_MIN_STEP), IM_STEP) if resistance >= RM \
            else max(min(resistance / RM, 1 / IM_MIN_STEP), 1 / IM_STEP)
        im = im * factor
    else:
        raise SimulationError(f"no amplitude brackets Rm: {points}")

    # one more run at the first estimate, then the tighter bracket
    first, second = points[-2], points[-1]
    im = bracket_estimate(first, second)
    resistance, drifts[im] = arm_resistance(im, state)
    middle = (im, resistance)
    print(f"balance: im {im * 1e6:.1f} uA, negative resistance {resistance:.1f} ohm, DET drift {drifts[im] * 1e3:.2f} mV")
    found = bracket_estimate(middle, second) if (middle[1] >= RM) == (first[1] >= RM) else bracket_estimate(first, middle)
    nearest = min(drifts, key=lambda tried: abs(math.log(tried / found)))
    return found, drifts[nearest]


def bracket_estimate(first, second):
    """Interpolate log(Im) linearly in resistance between two balance points on either side of Rm."""
    return model.crossing_current(first, second, RM)


def model_state():
    """The model's regulated steady state at this corner and code, from the core's own parameter runs."""
    parameters = fixture.core_parameters([TRIM], name="model_core")[TRIM]
    tables = fixture.device_tables()
    held = fixture.regulation([TRIM], tables)[TRIM]
    return fixture.regulated_model(parameters, tables, fixture.pin_loads(parameters), fixture.detector(), held)[1]


def crossings(time, value, level, rising):
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def envelope_growth(time, current):
    """Exponential growth rate of a sine's amplitude after the first few cycles.

    Each whole cycle's amplitude comes from a least-squares fit of a cosine, a sine and an
    offset at the frequency of the current's own zero crossings, and ln(amplitude) is fitted
    by a line over the cycles. The peak of the samples alone would read a 300-point cycle's
    amplitude to 5e-5, about 4 Ohm of residual over this run.
    """
    rises = crossings(time, current, 0.0, True)
    if len(rises) < SETTLE_CYCLES + 5:
        raise SimulationError(f"the motional current has {len(rises)} rising zero crossings")
    period = (rises[-1] - rises[SETTLE_CYCLES]) / (len(rises) - 1 - SETTLE_CYCLES)
    centres, amplitudes = [], []
    for start in np.arange(rises[SETTLE_CYCLES], time[-1] - period, period):
        keep = (time >= start) & (time < start + period)
        phase = 2 * math.pi * time[keep] / period
        basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(phase)])
        (cosine, sine, _), *_ = np.linalg.lstsq(basis, current[keep], rcond=None)
        centres.append(start + period / 2)
        amplitudes.append(math.hypot(cosine, sine))
    return np.polyfit(centres, np.log(amplitudes), 1)[0]


def seeded_run(state):
    """The real crystal seeded at the model's steady state; duty, frequency, power, drift and the raw file of every node."""
    im = state.motional_current
    arm = f"Xcrystal PXI PXO crystal im0={im:.6g}\n{presets(state)}"
    stop = SEEDED_CYCLES * PERIOD
    det = fixture.probe("alc", "det")
    # wrdata keeps the simulator's own steps for the edges of XC, and the raw file is
    # interpolated to a coarser grid, where a sine's peak is read within 0.2%
    simulate("seeded", fixture.fixture(arm),
             f"option method=trap\ntran {RAW_STEP:.4g} {stop:.6g} 0 {STEP:.4g}\n"
             f"set wr_singlescale\nset wr_vecnames\n"
             f"wrdata seeded.txt v(xc) i(vdd) i(v.xcrystal.vm) v(xi) v(xdut.xp) v(xo) v({det}) v(xdut.pamp)\n"
             f"linearize\nwrite seeded.raw")
    data = read_columns(RUN_DIR / "seeded.txt")
    time = data["time"]
    window = time[-1] - MEASURE_CYCLES * PERIOD

    rises = crossings(time, data["v(xc)"], VDD / 2, True)
    falls = crossings(time, data["v(xc)"], VDD / 2, False)
    rises = rises[rises >= window]
    highs, periods = [], []
    for start, end in zip(rises, rises[1:]):
        inside = falls[(falls > start) & (falls < end)]
        if len(inside) != 1:
            raise SimulationError(f"XC has {len(inside)} falling edges in the cycle at {start:.4g} s")
        highs.append(inside[0] - start)
        periods.append(end - start)
    if len(periods) < MEASURE_CYCLES // 2:
        raise SimulationError(f"XC gave {len(periods)} whole cycles in the last {MEASURE_CYCLES}")
    duty = 100 * np.mean(np.array(highs) / np.array(periods))
    frequency = (len(rises) - 1) / (rises[-1] - rises[0])

    keep = time >= window
    supply = -np.trapezoid(data["i(vdd)"][keep], time[keep]) / (time[keep][-1] - time[keep][0])

    motional = data["i(v.xcrystal.vm)"]
    xi = data["v(xi)"][keep]
    det_drift, pamp_drift = filter_drift(time, data, state, MEASURE_CYCLES, PERIOD)
    return {
        "det_drift_mv": det_drift * 1e3,
        "pamp_drift_mv": pamp_drift * 1e3,
        "xi_min_v": float(xi.min()),
        "xi_max_v": float(xi.max()),
        "duty_pct": duty,
        "f_xc_mhz": frequency / 1e6,
        "power_uw": supply * VDD * 1e6,
        "supply_ua": supply * 1e6,
        "amplitude_ua": np.max(np.abs(motional[keep])) * 1e6,
        "residual_ohm": 2 * LM * envelope_growth(time, motional),
        "xi_swing_mv": (xi.max() - xi.min()) / 2 * 1e3,
    }


def crystal_loss(im):
    """Numerical loss of the crystal alone under the same integration settings."""
    body = (f".include {fixture.ROOT / 'benches/husk_bench.spice'}\n"
            f"Xcrystal A 0 crystal im0={im:.6g}\nRa A 0 1e9\n")
    stop = SEEDED_CYCLES * PERIOD
    simulate("crystal_alone", body,
             f"option method=trap\ntran {STEP:.4g} {stop:.6g} 0 {STEP:.4g}\n"
             f"set wr_singlescale\nset wr_vecnames\n"
             f"wrdata crystal_alone.txt i(v.xcrystal.vm)")
    data = read_columns(RUN_DIR / "crystal_alone.txt")
    return -2 * LM * envelope_growth(data["time"], data["i(v.xcrystal.vm)"]) - RM


def stress_margin():
    """VDD + 100 mV less the worst terminal pair of the core's devices over the seeded run, in mV."""
    try:
        records = stress.extract(RUN_DIR / "seeded.raw", RUN_DIR / "seeded.sp", top=MACRO)
    except (raw.RawError, stress.NetlistError) as error:
        raise SimulationError(f"stress extractor: {error}") from None
    worst = stress.worst(records)
    print(f"worst under {MACRO}: {worst.device} ({' '.join(worst.nodes)}) {worst.pair} "
          f"{worst.worst_v:.4f} V at {worst.time_s * 1e9:.2f} ns")
    return (VDD + STRESS_LIMIT_ABOVE_VDD - worst.worst_v) * 1e3


def main():
    fixture.check_environment("osc")
    state = model_state()
    im_model = state.motional_current
    print(f"model: steady amplitude {im_model * 1e6:.1f} uA, DET {state.det:.4f} V, PAMP {state.pamp:.4f} V, "
          f"XI mean {state.xi_mean:.4f} V, XO mean {state.xo_mean:.4f} V")
    im_balance, balance_drift = balance_amplitude(state)
    figures = seeded_run(state)
    figures["stress_margin_mv"] = stress_margin()
    figures["model_im_ua"] = im_model * 1e6
    figures["balance_im_ua"] = im_balance * 1e6
    figures["balance_det_drift_mv"] = balance_drift * 1e3
    figures["model_im_error_pct"] = 100 * (im_model / im_balance - 1)
    figures["xtal_loss_ohm"] = crystal_loss(im_model)
    fixture.print_figures(figures)


if __name__ == "__main__":
    fixture.run_bench("osc", main)
