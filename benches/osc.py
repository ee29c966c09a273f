"""HUSK oscillation bench: the crystal seeded at the model's steady amplitude, beside the energy balance's.

We cannot afford the crystal's 18 ms envelope settling, so the real crystal is seeded with
motional current at the model's steady amplitude, and duty, frequency and power are read
over its last 20 cycles. Its envelope's growth, 2 Lm d(ln Im)/dt, is the residual negative
resistance that the seed leaves. The transistors' own amplitude comes from an energy
balance: the motional arm is replaced by a cosine current source beside C0, and the power
the core gives it over whole cycles is its large-signal negative resistance, 2 P / Im^2,
which equals Rm at the steady amplitude. XI's mean takes RF C1 (30 to 70 us) to settle, so
each balance point solves for the regulated state instead of waiting for it.
"""

import fcntl
import hashlib
import json
import math
import os
import time
from pathlib import Path

import numpy as np

import fixture
from fixture import CRYSTAL, C_BOARD, FREQ, RUN_DIR, TRIM, VDD, SimulationError, read_columns, simulate
from husk import model, raw, stress

RM = CRYSTAL.rm
LM = CRYSTAL.lm
F_PULLED = FREQ * (1 + CRYSTAL.cm / (2 * (CRYSTAL.c0 + (C_BOARD + 1e-12) / 2)))
SAMPLE = bool(os.environ.get("SIGNOFF_SEED"))

# integration: trapezoidal, step capped at a 300th of a period where the crystal is simulated;
# the balance runs have no motional arm to damp and take a 50th, which moves R by under 0.5 Ohm
# against a 100th (tt, code 4, extracted)
PERIOD = 1 / FREQ
STEP = PERIOD / 300
BALANCE_STEP = PERIOD / 50
BALANCE_CYCLES = 20
BALANCE_MEASURE_CYCLES = 12
SEEDED_CYCLES = 40
MEASURE_CYCLES = 20
SETTLE_CYCLES = 5

# the seeded run's raw file for the stress extractor, every node at a 50th of a period
RAW_STEP = PERIOD / 50
STRESS_LIMIT_ABOVE_VDD = 0.1
MACRO = "xdut"

# amplitude search, bounded by count
IM_FIRST_STEP = 1.1
IM_STEP = 1.5
IM_MIN_STEP = 1.02
IM_CLOSE = 1.03
R_CLOSE = 2.0
MAX_BALANCE_POINTS = 8
MAX_HOLDING_POINTS = 2
# A seed right at Rm neither grows nor decays, so a residual judged at 0 Ohm from it is decided
# by the fit's noise (tt, code 4: +0.3 Ohm undisturbed, -0.1 Ohm after the kick).
HOLDING_MARGIN = 5.0

# regulated state: XI's mean, XO's mean, DET and PAMP, each read at the cosine's phase zero,
# then the nodes of husk_alc and the amplifier's rail that are carried from run to run and not
# solved for
SOLVED_NAMES = ("xi", "xo", "det", "pamp")
CARRIED = (("alc", "g"), ("alc", "rep"), ("alc", "vcs"), ("alc", "dz"), ("alc", "xp_d"), ("alc", "ref_d"),
           ("alc", "n1"), ("alc", "n1_low"), ("alc", "pamp_low"), ("alc", "copy_d"), ("alc", "tail_d"), ("alc", "vref"),
           ("amp", "vrail"), ("amp", "d_off"), ("amp", "d_1x"), ("amp", "d_2x"), ("amp", "d_4x"))
STATE_NAMES = SOLVED_NAMES + tuple(f"{block}_{net}" for block, net in CARRIED)
SOLVED = len(SOLVED_NAMES)
# The state is read at four cycle boundaries of each balance run, not at its end alone. The
# regulation loop rings with a period near the run's 5 us (tt, code 4, extracted), so a state on
# that ringing comes back to itself at cycle 20 while it sits a quarter and a half period off at
# cycles 5 and 10.
BOUNDARY_CYCLES = (5, 10, 15, BALANCE_CYCLES)
SETTLED = 0.002
MAX_SETTLE_RUNS = 16
MAX_MEASUREMENTS = 3
# runs in a row whose step is settled while their boundaries are not, before a point is given up
MAX_STUCK_RUNS = 3
MAX_STATE_STEP = 0.15
# A balance run whose XI mean moves this far has left the oscillator's range: XI's tops passed
# VDD and the tolerant input's keeper pumped XI up (ff_hot, code 4, extracted: +0.81 V in one run).
OUT_OF_RANGE = 0.3
# share of each state's error left after one balance run, before any run has shown it:
# XI's mean through RF C1, XO's mean tied to it, DET in a few microseconds, PAMP slower
PRIOR_REMAINING = (0.85, 0.3, 0.1, 0.6)
PERTURBATION = (0.01, 0.01, 0.01, 0.02)
PAST_CUTOFF = 0.03
# singular values of the stacked Jacobian below this share of the largest give no step
RCOND = 1e-3

# A mismatch sample takes the nominal run's state at the model's amplitude from the bench's
# folder, where the nominal run publishes it under a lock, and the enpulse and hostrelease
# benches take its holding point from there. A reader that finds neither the record nor the
# lock taken yet tries again, a bounded number of times.
NOMINAL_TRIES = 90
NOMINAL_POLL = 10


def whole_cycles(time, value, cycles, period):
    """Average of value over the last whole cycles of the run."""
    start = time[-1] - cycles * period
    keep = time >= start
    return np.trapezoid(value[keep], time[keep]) / (time[keep][-1] - time[keep][0])


def presets(state):
    """.ic lines that start husk_alc's nodes, the amplifier's rail and the pins at a regulated
    state (STATE_NAMES); a carried node that is not known (NaN) is left to the operating point.

    XP and the pads start at their pin's level, as at the sine's mean crossing, where the
    cosine of the motional current starts.
    """
    xi, xo, det, pamp = state[:SOLVED]
    lines = [f".ic v({fixture.probe('alc', 'det')})={det:.6g} v(xdut.pamp)={pamp:.6g}",
             f".ic v(xi)={xi:.6g} v(pxi)={xi:.6g} v(xdut.xp)={xi:.6g}",
             f".ic v(xo)={xo:.6g} v(pxo)={xo:.6g}"]
    for node, value in zip(state_nodes()[SOLVED:], state[SOLVED:]):
        if math.isfinite(value):
            lines.append(f".ic {node}={value:.6g}")
    return "\n".join(lines)


def state_nodes():
    return (("v(xi)", "v(xo)", f"v({fixture.probe('alc', 'det')})", "v(xdut.pamp)")
            + tuple(f"v({fixture.probe(block, net)})" for block, net in CARRIED))


def model_preset(state):
    return np.concatenate([[state.xi_mean, state.xo_mean, state.det, state.pamp], np.full(len(CARRIED), math.nan)])


def show(state, carried=False):
    names = STATE_NAMES if carried else SOLVED_NAMES
    return ", ".join(f"{name} {value:.4f}" for name, value in zip(names, state) if math.isfinite(value))


def arm_resistance(im, state, name):
    """Large-signal negative resistance at motional current amplitude im, C0 in place, from a
    preset state; and the state at each of BOUNDARY_CYCLES, at the cosine's phase zero, one row
    a boundary."""
    # a cosine switched on after the operating point: the pads start at their mean, as in the steady state
    arm = (f"Barm PXI PXO I={im:.6g}*cos({2 * math.pi * F_PULLED:.9g}*time)*u(time-1e-12)\n"
           f"Xc0 PXI PXO crystal_static")
    stop = BALANCE_CYCLES / F_PULLED
    simulate(name, fixture.fixture(f"{arm}\n{presets(state)}"),
             f"option method=trap\ntran {BALANCE_STEP:.4g} {stop:.6g} 0 {BALANCE_STEP:.4g}\n"
             f"set wr_singlescale\nset wr_vecnames\n"
             f"wrdata {name}.txt v(pxi) v(pxo) {' '.join(state_nodes())}")
    data = read_columns(RUN_DIR / f"{name}.txt")
    time = data["time"]
    current = im * np.cos(2 * math.pi * F_PULLED * time)
    power = (data["v(pxi)"] - data["v(pxo)"]) * current
    ends = np.array([[np.interp(cycle / F_PULLED, time, data[node]) for node in state_nodes()]
                     for cycle in BOUNDARY_CYCLES])
    return 2 * whole_cycles(time, power, BALANCE_MEASURE_CYCLES, 1 / F_PULLED) / im ** 2, ends


class AboveSteadyAmplitude(SimulationError):
    """A balance point that did not settle because its runs pump XI out of range, while every
    run that stayed in range read R below Rm: the motional current is above the steady one."""

    def __init__(self, message, resistance):
        super().__init__(message)
        self.resistance = resistance


class StateSolver:
    """Gauss-Newton steps on a balance run's residual: the solved states at each of
    BOUNDARY_CYCLES less their presets, stacked into one vector of four rows a boundary.

    The Jacobian of that residual comes from runs with one state moved, and Broyden's update on
    the stacked form keeps it from run to run and from one motional current to the next. It is
    measured again when a step comes out longer than the one before, and where the regime
    changes (below). XO's mean integrates the pair's mean current against the DAC's, so a
    millivolt of XI moves it by several millivolts over a run: no diagonal guess works.

    The nodes in CARRIED settle within a microsecond or two once the others hold still, so each
    run starts them where the run before ended. Left at their operating point, G sits about
    70 mV, the rail 70 mV and the PAMP mirror's gate 15 mV off their oscillating levels (tt,
    code 4, extracted), and they kick the regulation loop into a ringing that no preset of the
    other four removes.

    Past the DAC's cut-off PAMP only creeps towards VDD on the picoamperes that its diode
    still carries, and no longer moves the amplifier's current. There its preset is held
    and not judged, and the step is taken in the other three states. Letting it follow its
    own runs would move the map under the other three from run to run.
    """

    def __init__(self, cutoff):
        self.cutoff = cutoff
        self.jacobian = np.vstack([np.diag(np.array(PRIOR_REMAINING) ** (cycles / BALANCE_CYCLES) - 1)
                                   for cycles in BOUNDARY_CYCLES])
        self.regime = None

    def pinned(self, preset, change):
        return preset[3] > self.cutoff and change[-1, 3] > 0

    @staticmethod
    def judged(pinned):
        """The free states, and their rows in the stacked residual."""
        free = [0, 1, 2] if pinned else [0, 1, 2, 3]
        return free, [boundary * SOLVED + index for boundary in range(len(BOUNDARY_CYCLES)) for index in free]

    def measure(self, im, preset, residual, pinned, count):
        for index in self.judged(pinned)[0]:
            moved = preset.copy()
            moved[index] += PERTURBATION[index]
            _, ends = arm_resistance(im, moved, f"balance_{im * 1e6:.1f}u_{count}_{STATE_NAMES[index]}")
            self.jacobian[:, index] = ((ends - moved)[:, :SOLVED].ravel() - residual) / PERTURBATION[index]
        self.regime = pinned

    def step(self, residual, pinned):
        """The least-squares step of the solved states from the run's preset, zero in PAMP where it is held."""
        free, rows = self.judged(pinned)
        solution = np.linalg.lstsq(self.jacobian[np.ix_(rows, free)], -residual[rows], rcond=RCOND)[0]
        step = np.zeros(SOLVED)
        step[free] = solution
        return step

    def update(self, moved, changed, pinned):
        """Broyden's update from two runs at the same motional current."""
        free, rows = self.judged(pinned)
        moved, changed = moved[free], changed[rows]
        if np.dot(moved, moved) > 0:
            block = self.jacobian[np.ix_(rows, free)]
            self.jacobian[np.ix_(rows, free)] = block + np.outer(changed - block @ moved, moved) / np.dot(moved, moved)

    def settle(self, im, preset):
        """The regulated state at motional current im, and the negative resistance there.

        The state counts as settled when the Gauss-Newton step is under SETTLED in every solved
        state that is judged, every judged state comes back within SETTLED of its preset at
        every boundary, and the carried nodes do so at the run's end; the resistance is that
        run's. The residual alone would pass XI, whose 48 us settling leaves a tenth of its
        error over a run, and the step alone would pass a state whose boundaries disagree in a
        way that no preset removes. A carried node is judged inside the run only through the
        solved states, since nodes that are not preset at all still move it by a few millivolts in
        the first cycles at ss_cold (the taps of the VREF divider, which the extracted netlist
        leaves unnamed, settle over about ten cycles).
        """
        last, tried, accepted, out_of_range, measured, stuck = None, [], [], 0, 0, 0
        for count in range(MAX_SETTLE_RUNS):
            resistance, ends = arm_resistance(im, preset, f"balance_{im * 1e6:.1f}u_{count}")
            tried.append(resistance)
            change = ends - preset
            xi_moved = change[np.argmax(np.abs(change[:, 0])), 0]

            # Such a run says nothing of the map near the regulated state, so it updates no
            # Jacobian. The next preset goes halfway back to the last run that stayed in range,
            # or, before any did, one bounded step the way XI moved.
            if abs(xi_moved) > OUT_OF_RANGE:
                out_of_range += 1
                print(f"balance: im {im * 1e6:.1f} uA, run {count}: from {show(preset)}; XI's mean moved "
                      f"{xi_moved * 1e3:+.1f} mV, out of the oscillator's range; run not used")
                if last is None:
                    preset = preset.copy()
                    preset[0] = min(max(preset[0] + math.copysign(MAX_STATE_STEP, xi_moved), 0.0), VDD)
                else:
                    preset = (last[0] + preset) / 2
                continue
            accepted.append(resistance)
            pinned = self.pinned(preset, change)
            residual = change[:, :SOLVED].ravel()
            if self.regime is not pinned:
                self.measure(im, preset, residual, pinned, count)
                measured += 1
                step = self.step(residual, pinned)
            else:
                if last is not None:
                    self.update((preset - last[0])[:SOLVED], residual - last[1], pinned)
                step = self.step(residual, pinned)
                if (last is not None and measured < MAX_MEASUREMENTS
                        and np.max(np.abs(step)) > np.max(np.abs(last[2]))):
                    self.measure(im, preset, residual, pinned, count)
                    measured += 1
                    step = self.step(residual, pinned)
            free = self.judged(pinned)[0]
            worst = np.argmax(np.abs(change[:, :SOLVED]), axis=0)
            carried = np.nan_to_num(np.abs(change[:, SOLVED:]), nan=np.inf)
            row, column = np.unravel_index(np.argmax(carried), carried.shape)
            print(f"balance: im {im * 1e6:.1f} uA, run {count}: from {show(preset)}; "
                  f"negative resistance {resistance:.1f} ohm; largest residual "
                  + " ".join(f"{change[row, index] * 1e3:+.1f}" for index, row in enumerate(worst))
                  + " mV at cycles " + " ".join(str(BOUNDARY_CYCLES[row]) for row in worst)
                  + f", {STATE_NAMES[SOLVED + column]} {change[row, SOLVED + column] * 1e3:+.1f} mV"
                  + f" at cycle {BOUNDARY_CYCLES[row]}"
                  + "; step " + " ".join(f"{value * 1e3:+.1f}" for value in step) + " mV"
                  + ("; PAMP past the DAC's cut-off" if pinned else ""))
            if np.max(np.abs(step)) < SETTLED and np.all(np.isfinite(preset)):
                if max(np.max(np.abs(change[:, free])), np.max(np.abs(change[-1, SOLVED:]))) < SETTLED:
                    return preset, resistance
                stuck += 1
                if stuck == MAX_STUCK_RUNS:
                    break
            else:
                stuck = 0

            # a long step on a Jacobian that no run has checked yet can leave the operating region
            last = (preset, residual, step)
            longest = np.max(np.abs(step))
            if longest > MAX_STATE_STEP:
                step = step * MAX_STATE_STEP / longest
            preset = np.concatenate([np.clip(preset[:SOLVED] + step, 0.0, VDD), ends[-1, SOLVED:]])
            if not pinned:
                preset[3] = min(preset[3], self.cutoff + PAST_CUTOFF)
        message = (f"the regulated state at {im * 1e6:.1f} uA did not settle in {len(tried)} balance runs "
                   f"(negative resistance {', '.join(f'{value:.1f}' for value in tried)} ohm)")
        if out_of_range and accepted and max(accepted) < RM - R_CLOSE:
            raise AboveSteadyAmplitude(message, accepted[-1])
        raise SimulationError(message)


def balance_amplitude(model_im, start, cutoff, publish=None):
    """Motional current amplitude where the transistors' settled negative resistance equals Rm;
    the settled state and resistance at the model's amplitude, where the search starts; and the
    seed of the disturbed-oscillator benches (holding_point).

    The regulator makes R fall steeply through Rm (tt, code 4, extracted: 52 Ohm at 150 uA and
    under 0 Ohm with the DAC cut off at 167 uA), so the first step is short and the following
    ones are secants in log(Im), bounded by IM_STEP.
    """
    solver = StateSolver(cutoff)
    settled, points = {}, []
    found = amplitude_search(solver, model_im, start, cutoff, publish, settled, points)

    # A search that stops on a point near Rm may have settled none at or above the margin. The
    # holding point is then looked for below its lowest point, IM_MIN_STEP apart.
    for _ in range(MAX_HOLDING_POINTS):
        if holding_point(points, settled):
            break
        lowest = min(points)[0]
        im = lowest / IM_MIN_STEP
        try:
            settled[im], resistance = solver.settle(im, settled[lowest])
        except SimulationError as error:
            print(f"balance: no holding point at {im * 1e6:.1f} uA: {error}")
            break
        points.append((im, resistance))
        print(f"balance: im {im * 1e6:.1f} uA settled for a holding point, negative resistance {resistance:.1f} ohm")
    return found, settled[model_im], points[0][1], holding_point(points, settled)


def holding_point(points, settled):
    """The settled point of highest amplitude whose negative resistance is at least Rm plus
    HOLDING_MARGIN, as (amplitude, state, resistance), or None. A run seeded there grows. A
    point taken as above the steady amplitude without settling reads below Rm, so it is never
    chosen."""
    holding = [point for point in points if point[1] >= RM + HOLDING_MARGIN]
    if not holding:
        return None
    im, resistance = max(holding)
    return im, settled[im], resistance


def amplitude_search(solver, model_im, start, cutoff, publish, settled, points):
    """The search of balance_amplitude, which fills settled ({amplitude: state}) and points
    ([(amplitude, resistance)]) as it goes."""
    weight, last_kept = {}, None
    im, preset = model_im, start
    for _ in range(MAX_BALANCE_POINTS):
        # The model's own point must settle, since the seeded run starts from its state. Past it,
        # a point whose runs leave the range only bounds the search from above.
        try:
            state, resistance = solver.settle(im, preset)
            print(f"balance: im {im * 1e6:.1f} uA settled, negative resistance {resistance:.1f} ohm")
        except AboveSteadyAmplitude as above_steady:
            if im == model_im:
                raise
            state, resistance = preset, above_steady.resistance
            print(f"balance: im {im * 1e6:.1f} uA not settled, its runs leave the oscillator's range; "
                  f"taken as above the steady amplitude at {resistance:.1f} ohm")
        settled[im] = state
        points.append((im, resistance))
        if im == model_im and publish:
            publish(state, resistance)
        if abs(resistance - RM) < R_CLOSE:
            return im

        above = [point for point in points if point[1] >= RM]
        below = [point for point in points if point[1] < RM]
        if above and below:
            high, low = max(above), min(below)
            if low[0] / high[0] < IM_CLOSE:
                return bracket_estimate(high, low)
            # Past the DAC's cut-off R flattens and says little of where it crosses Rm, so such an
            # end is met halfway. Otherwise false position with the Illinois rule: an end kept
            # twice in a row counts half as far from Rm.
            kept = high if points[-1] is low else low
            weight[kept] = weight.get(kept, 1.0) / 2 if last_kept == kept else 1.0
            last_kept = kept
            if settled[low[0]][3] > cutoff:
                following = math.sqrt(high[0] * low[0])
            else:
                following = bracket_estimate(*[(point[0], RM + (point[1] - RM) * weight.get(point, 1.0)) for point in (high, low)])
        elif len(points) == 1:
            following = im * (IM_FIRST_STEP if resistance > RM else 1 / IM_FIRST_STEP)
        else:
            nearest = sorted(points, key=lambda point: abs(point[1] - RM))[:2]
            if nearest[0][1] == nearest[1][1]:
                guess = im * (IM_STEP if resistance > RM else 1 / IM_STEP)
            else:
                guess = bracket_estimate(*nearest)
            following = min(max(guess, im / IM_STEP), im * IM_STEP)
        if abs(math.log(following / im)) < math.log(IM_MIN_STEP):
            following = im * (IM_MIN_STEP if following > im else 1 / IM_MIN_STEP)

        # The next preset follows the settled states' trend in log(Im). A state past the DAC's
        # cut-off says nothing of one below it, where the model's state is the better start.
        active = sorted((tried for tried in settled if settled[tried][3] <= cutoff),
                        key=lambda tried: abs(math.log(tried / following)))
        if len(active) > 1:
            im_a, im_b = active[:2]
            share = math.log(following / im_a) / math.log(im_b / im_a)
            preset = settled[im_a] + share * (settled[im_b] - settled[im_a])
        elif active:
            preset = settled[active[0]]
        else:
            preset = start
        im = following

    above = [point for point in points if point[1] >= RM]
    below = [point for point in points if point[1] < RM]
    if above and below:
        return bracket_estimate(max(above), min(below))
    raise SimulationError(f"no amplitude within {MAX_BALANCE_POINTS} balance points brackets Rm: "
                          + ", ".join(f"{im * 1e6:.1f} uA {resistance:.1f} ohm" for im, resistance in points))


def bracket_estimate(first, second):
    """Interpolate log(Im) linearly in resistance between two balance points on either side of Rm."""
    return model.crossing_current(first, second, RM)


def model_state():
    """The model's regulated steady state at this corner and code, from the core's own parameter
    runs, and PAMP where the held-DET sweep finds the DAC cut off."""
    parameters = fixture.core_parameters([TRIM], name="model_core")[TRIM]
    tables = fixture.device_tables()
    held = fixture.regulation([TRIM], tables)[TRIM]
    state = fixture.regulated_model(parameters, tables, fixture.pin_loads(parameters), fixture.detector(), held)[1]
    return state, float(held.pamp[-1])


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


def seeded_run(im, state):
    """The real crystal seeded at im from a regulated state; duty, frequency, power, drift and the raw file of every node."""
    arm = f"Xcrystal PXI PXO crystal im0={im:.6g}\n{presets(state)}"
    stop = SEEDED_CYCLES * PERIOD
    # wrdata keeps the simulator's own steps for the edges of XC, and the raw file is
    # interpolated to a coarser grid, where a sine's peak is read within 0.2%
    simulate("seeded", fixture.fixture(arm),
             f"option method=trap\ntran {RAW_STEP:.4g} {stop:.6g} 0 {STEP:.4g}\n"
             f"set wr_singlescale\nset wr_vecnames\n"
             f"wrdata seeded.txt v(xc) i(vdd) i(v.xcrystal.vm) v(xdut.xp) {' '.join(state_nodes()[:SOLVED])}\n"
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
    drift = state_drift(time, data, motional, state)
    return {
        **{f"{name}_drift_mv": value * 1e3 for name, value in zip(SOLVED_NAMES, drift)},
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


def state_drift(time, data, motional, state):
    """Each preset's change over the seeded run, read at the last peak of the motional current,
    the phase that the presets stand for."""
    falls = crossings(time, motional, 0.0, False)
    peak = falls[-1] - PERIOD / 4
    return np.array([np.interp(peak, time, data[node]) for node in state_nodes()[:SOLVED]]) - state[:SOLVED]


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


def netlist_hash(path):
    """The netlist's hash without its comment lines, since signoff heads each bench's copy with
    the bench's name."""
    lines = [line for line in Path(path).read_text().splitlines() if not line.lstrip().startswith("*")]
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()


class Published:
    """A record that the nominal run at one corner and code writes once, under a file lock, into
    the osc bench's folder, for other runs of the same corner and code."""

    def __init__(self, kind, folder=None):
        corner = os.environ.get("SIGNOFF_CORNER", "nominal")
        self.kind = kind
        self.record = (folder or RUN_DIR.resolve().parent) / f"{kind}_{corner}_trim_{TRIM}.json"
        self.lock = None
        self.netlist = netlist_hash(fixture.NETLIST)

    def open_lock(self):
        """The lock file, once the osc bench's folder exists."""
        if self.lock is None and self.record.parent.is_dir():
            self.lock = open(self.record.with_suffix(".lock"), "a")
        return self.lock

    def hold(self):
        fcntl.flock(self.open_lock(), fcntl.LOCK_EX)

    def publish(self, **entries):
        written = self.record.with_suffix(".part")
        written.write_text(json.dumps({"netlist": self.netlist, **entries}))
        written.replace(self.record)
        fcntl.flock(self.lock, fcntl.LOCK_UN)

    def take(self):
        """The record's entries. The nominal run holds the lock until it publishes, so a reader
        waits on it there; before that run has started, the reader polls, a bounded number of
        times."""
        for _ in range(NOMINAL_TRIES):
            found = None
            if self.open_lock():
                fcntl.flock(self.lock, fcntl.LOCK_SH)
                found = json.loads(self.record.read_text()) if self.record.exists() else None
                fcntl.flock(self.lock, fcntl.LOCK_UN)
            if found:
                break
            time.sleep(NOMINAL_POLL)
        else:
            raise SimulationError(f"no nominal run published its {self.kind} in {self.record.parent}")
        if "failed" in found:
            raise SimulationError(f"the nominal run failed: {found['failed']}")
        if found["netlist"] != self.netlist:
            raise SimulationError(f"the nominal run's {self.kind} is of another netlist")
        return found


class NominalState(Published):
    """The nominal run's settled state at the model's amplitude, for the mismatch samples."""

    def __init__(self):
        super().__init__("nominal_state")

    def take(self):
        found = super().take()
        return found["im_model"], np.array(found["state"])


class BalanceSeed(Published):
    """The nominal run's holding point, for the benches that disturb a running oscillator. They
    run in folders of their own beside the osc bench's, so they name its folder."""

    def __init__(self, folder=None):
        super().__init__("balance_seed", folder)

    def take(self):
        found = super().take()
        return found["im"], np.array(found["state"]), found["resistance"]


def nominal_run(shared, seed):
    """The model's state, the balance's amplitude and the state settled at the model's amplitude;
    the holding point is published for the disturbed-oscillator benches."""
    shared.hold()
    seed.hold()
    try:
        state, cutoff = model_state()
        im_model = state.motional_current
        start = model_preset(state)
        print(f"model: steady amplitude {im_model * 1e6:.1f} uA, {show(start)}")
        publish = lambda settled, _: shared.publish(im_model=im_model, state=settled.tolist())
        im_balance, settled, resistance, holding = balance_amplitude(im_model, start, cutoff, publish)
    except (SimulationError, model.ModelError) as error:
        for record in (shared, seed):
            if not record.record.exists():
                record.publish(failed=str(error))
        raise
    if holding:
        im_seed, state_seed, resistance_seed = holding
        print(f"balance: holding point {im_seed * 1e6:.1f} uA, negative resistance {resistance_seed:.1f} ohm")
        seed.publish(im=im_seed, state=state_seed.tolist(), resistance=resistance_seed)
    else:
        seed.publish(failed=f"no settled balance point reached Rm; the search ended at {im_balance * 1e6:.1f} uA")
    figures = {
        "balance_model_im_ohm": resistance,
        "model_im_ua": im_model * 1e6,
        "balance_im_ua": im_balance * 1e6,
        "model_im_error_pct": 100 * (im_model / im_balance - 1),
    }
    return im_model, settled, figures


def main():
    fixture.check_environment("osc")
    shared = NominalState()

    # A mismatch sample runs only the seeded transient, from the nominal run's state at the model's
    # amplitude; the nominal run's search is the one that the rows judge.
    if SAMPLE:
        im_model, settled = shared.take()
        figures = {}
    else:
        im_model, settled, figures = nominal_run(shared, BalanceSeed())
    print(f"seeded run from the state settled at {im_model * 1e6:.1f} uA: {show(settled, carried=True)}")

    figures |= seeded_run(im_model, settled)
    figures["stress_margin_mv"] = stress_margin()
    figures["xtal_loss_ohm"] = crystal_loss(im_model)
    fixture.print_figures(figures)


if __name__ == "__main__":
    fixture.run_bench("osc", main)
