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
from husk import model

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

# amplitude search, bounded by count
IM_STEP = 1.5
IM_MIN_STEP = 1.05
MAX_BALANCE_RUNS = 7


def whole_cycles(time, value, cycles, period):
    """Average of value over the last whole cycles of the run."""
    start = time[-1] - cycles * period
    keep = time >= start
    return np.trapezoid(value[keep], time[keep]) / (time[keep][-1] - time[keep][0])


def arm_resistance(im):
    """Large-signal negative resistance at motional current amplitude im, C0 in place."""
    # a cosine switched on after the operating point: the pads start at their mean, as in the steady state
    arm = (f"Barm PXI PXO I={im:.6g}*cos({2 * math.pi * F_PULLED:.9g}*time)*u(time-1e-12)\n"
           f"Xc0 PXI PXO crystal_static")
    stop = BALANCE_CYCLES / F_PULLED
    name = f"balance_{im * 1e6:.0f}u"
    simulate(name, fixture.fixture(arm),
             f"option method=trap\ntran {BALANCE_STEP:.4g} {stop:.6g} 0 {BALANCE_STEP:.4g}\n"
             f"set wr_singlescale\nset wr_vecnames\n"
             f"wrdata {name}.txt v(pxi) v(pxo)")
    data = read_columns(RUN_DIR / f"{name}.txt")
    time = data["time"]
    current = im * np.cos(2 * math.pi * F_PULLED * time)
    power = (data["v(pxi)"] - data["v(pxo)"]) * current
    return 2 * whole_cycles(time, power, BALANCE_MEASURE_CYCLES, 1 / F_PULLED) / im ** 2


def balance_amplitude(first):
    """Motional current amplitude where the transistors' negative resistance falls to Rm."""
    points = []
    im = first
    for _ in range(MAX_BALANCE_RUNS):
        resistance = arm_resistance(im)
        points.append((im, resistance))
        print(f"balance: im {im * 1e6:.1f} uA, negative resistance {resistance:.1f} ohm")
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
    middle = (im, arm_resistance(im))
    print(f"balance: im {im * 1e6:.1f} uA, negative resistance {middle[1]:.1f} ohm")
    if (middle[1] >= RM) == (first[1] >= RM):
        return bracket_estimate(middle, second)
    return bracket_estimate(first, middle)


def bracket_estimate(first, second):
    """Interpolate log(Im) linearly in resistance between two balance points on either side of Rm."""
    return model.crossing_current(first, second, RM)


def model_amplitude():
    """The model's steady amplitude at this corner and code, from the core's own parameter runs."""
    parameters = fixture.core_parameters([TRIM], name="model_core")[TRIM]
    amplifier = fixture.amplifier(parameters, fixture.device_tables(), fixture.pin_loads(parameters))
    return model.steady_amplitude(parameters.network(), amplifier, parameters.pass_ratio, CRYSTAL, FREQ,
                                  swing_limit=VDD + fixture.PIN_HEADROOM - 0.05 - parameters.xp_dc)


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


def seeded_run(im):
    """The real crystal seeded at amplitude im; duty, frequency, power and drift."""
    arm = f"Xcrystal PXI PXO crystal im0={im:.6g}"
    stop = SEEDED_CYCLES * PERIOD
    simulate("seeded", fixture.fixture(arm),
             f"option method=trap\ntran {STEP:.4g} {stop:.6g} 0 {STEP:.4g}\n"
             f"set wr_singlescale\nset wr_vecnames\n"
             f"wrdata seeded.txt v(xc) i(vdd) i(v.xcrystal.vm) v(xi) v(xdut.xp) v(xo)")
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
    return {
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


def main():
    fixture.check_environment("osc")
    im_model = model_amplitude()
    print(f"model: steady amplitude {im_model * 1e6:.1f} uA")
    im_balance = balance_amplitude(im_model)
    figures = seeded_run(im_model)
    figures["model_im_ua"] = im_model * 1e6
    figures["balance_im_ua"] = im_balance * 1e6
    figures["model_im_error_pct"] = 100 * (im_model / im_balance - 1)
    figures["xtal_loss_ohm"] = crystal_loss(im_model)
    fixture.print_figures(figures)


if __name__ == "__main__":
    fixture.run_bench("osc", main)
