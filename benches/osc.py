"""HUSK oscillation bench: steady amplitude by energy balance, then a seeded run there.

We cannot afford the crystal's 18 ms envelope settling, so the motional arm is first
replaced by a cosine current source at a few amplitudes. The power the core gives that
arm over whole cycles is its large-signal negative resistance, 2 P / Im^2, and the
steady amplitude is where this equals Rm. The real crystal is then seeded at that
amplitude, and duty, frequency and power are read over its last 20 cycles.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
RUN_DIR = Path(os.environ.get("SIGNOFF_DIR", "."))
HEADER = os.environ.get("SIGNOFF_HEADER")
NETLIST = os.environ.get("SIGNOFF_NETLIST")
VDD = float(os.environ.get("SIGNOFF_VDD", "1.2"))
TRIM = round(float(os.environ.get("SIGNOFF_TRIM", "0")))
STDCELLS = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")

# crystal and board
FS = 4e6
RM = 35.0
CM = 5e-15
C0 = 3e-12
LM = 1 / ((2 * math.pi * FS) ** 2 * CM)
C_BOARD = 20e-12 + 1e-12
F_PULLED = FS * (1 + CM / (2 * (C0 + C_BOARD / 2)))

# integration: trapezoidal, step capped at a 300th of a period where the crystal is simulated;
# the balance runs have no motional arm to damp and take a 100th
PERIOD = 1 / FS
STEP = PERIOD / 300
BALANCE_STEP = PERIOD / 100
BALANCE_CYCLES = 30
BALANCE_MEASURE_CYCLES = 12
SEEDED_CYCLES = 40
MEASURE_CYCLES = 20

# amplitude search, bounded by count
FIRST_IM = 200e-6
IM_STEP = 1.5
IM_MIN_STEP = 1.05
MAX_BALANCE_RUNS = 7

ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                   r"interrupted due to error|unable to open|could not find", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def fixture(arm):
    """The core with pads, board loads, pins and XC load; `arm` is the crystal or its stand-in."""
    trim_bits = [(TRIM >> bit) & 1 for bit in range(3)]
    return f"""
.include {HEADER}
.include {NETLIST}
.include {ROOT / 'benches/husk_bench.spice'}
.include {STDCELLS}

Vdd VDD 0 {{vdd}}
Vss VSS 0 0
Ven EN 0 {{vdd}}
Vtrim0 TRIM0 0 {{{trim_bits[0]}*vdd}}
Vtrim1 TRIM1 0 {{{trim_bits[1]}*vdd}}
Vtrim2 TRIM2 0 {{{trim_bits[2]}*vdd}}
Vxcen XCEN 0 {{vdd}}

Xdut VDD VSS XI XO EN TRIM0 TRIM1 TRIM2 XCEN XC husk_core
Xpad_xi PXI XI VDD VSS pad_xi
Xpad_xo PXO XO VDD VSS pad_xo
Cload_xi PXI 0 20p
Cload_xo PXO 0 20p
Xload XC VDD VSS xc_load
{arm}
"""


def simulate(name, body, control):
    deck = RUN_DIR / f"{name}.sp"
    deck.write_text(f"* HUSK osc bench, {name}\n{body}\n.control\n{control}\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=RUN_DIR, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (RUN_DIR / f"{name}.log").write_text(log)
    if result.returncode != 0 or ERROR.search(log):
        raise SimulationError(f"{name}: ngspice failed, see {name}.log")
    return log


def read_columns(path):
    """wrdata output at the simulator's own time points, one scale column and a header of names."""
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != len(names):
        raise SimulationError(f"{path}: short or malformed data")
    return {name: data[:, index] for index, name in enumerate(names)}


def whole_cycles(time, value, cycles, period):
    """Average of value over the last whole cycles of the run."""
    start = time[-1] - cycles * period
    keep = time >= start
    return np.trapezoid(value[keep], time[keep]) / (time[keep][-1] - time[keep][0])


def arm_resistance(im):
    """Large-signal negative resistance at motional current amplitude im."""
    # a cosine switched on after the operating point: the pads start at their mean, as in the steady state
    arm = f"Barm PXI PXO I={im:.6g}*cos({2 * math.pi * F_PULLED:.9g}*time)*u(time-1e-12)"
    stop = BALANCE_CYCLES / F_PULLED
    name = f"balance_{im * 1e6:.0f}u"
    simulate(name, fixture(arm),
             f"option method=trap\ntran {BALANCE_STEP:.4g} {stop:.6g} 0 {BALANCE_STEP:.4g}\n"
             f"set wr_singlescale\nset wr_vecnames\n"
             f"wrdata {name}.txt v(pxi) v(pxo)")
    data = read_columns(RUN_DIR / f"{name}.txt")
    time = data["time"]
    current = im * np.cos(2 * math.pi * F_PULLED * time)
    power = (data["v(pxi)"] - data["v(pxo)"]) * current
    return 2 * whole_cycles(time, power, BALANCE_MEASURE_CYCLES, 1 / F_PULLED) / im ** 2


def steady_amplitude():
    """Motional current amplitude where the core's negative resistance falls to Rm."""
    points = []
    im = FIRST_IM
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
    (im_a, r_a), (im_b, r_b) = first, second
    share = (r_a - RM) / (r_a - r_b)
    return math.exp(math.log(im_a) + share * math.log(im_b / im_a))


def crossings(time, value, level, rising):
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def envelope(time, current, start, stop):
    keep = (time >= start) & (time <= stop)
    return np.max(np.abs(current[keep]))


def envelope_growth(time, current):
    """Exponential growth rate of the motional current from cycles 5-15 to the last 10."""
    early = envelope(time, current, 5 * PERIOD, 15 * PERIOD)
    late = envelope(time, current, time[-1] - 10 * PERIOD, time[-1])
    return math.log(late / early) / (time[-1] - 5 * PERIOD - 10 * PERIOD)


def seeded_run(im):
    """The real crystal seeded at amplitude im; duty, frequency, power and drift."""
    arm = f"Xcrystal PXI PXO crystal im0={im:.6g}"
    stop = SEEDED_CYCLES * PERIOD
    simulate("seeded", fixture(arm),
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
    growth = envelope_growth(time, motional)
    late = envelope(time, motional, time[-1] - 10 * PERIOD, time[-1])
    residual = 2 * LM * growth

    xi = data["v(xi)"][keep]
    return {
        "duty_pct": duty,
        "f_xc_mhz": frequency / 1e6,
        "power_uw": supply * VDD * 1e6,
        "supply_ua": supply * 1e6,
        "amplitude_ua": late * 1e6,
        "residual_ohm": residual,
        "xi_swing_mv": (xi.max() - xi.min()) / 2 * 1e3,
    }


def crystal_loss(im):
    """Numerical loss of the crystal alone under the same integration settings."""
    body = (f".include {ROOT / 'benches/husk_bench.spice'}\n"
            f"Xcrystal A 0 crystal im0={im:.6g}\nRa A 0 1e9\n")
    stop = SEEDED_CYCLES * PERIOD
    simulate("crystal_alone", body,
             f"option method=trap\ntran {STEP:.4g} {stop:.6g} 0 {STEP:.4g}\n"
             f"set wr_singlescale\nset wr_vecnames\n"
             f"wrdata crystal_alone.txt i(v.xcrystal.vm)")
    data = read_columns(RUN_DIR / "crystal_alone.txt")
    time, current = data["time"], data["i(v.xcrystal.vm)"]
    return -2 * LM * envelope_growth(time, current) - RM


def main():
    if not (HEADER and NETLIST):
        sys.exit("osc: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    im = steady_amplitude()
    figures = seeded_run(im)
    figures["balance_im_ua"] = im * 1e6
    figures["xtal_loss_ohm"] = crystal_loss(im)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        sys.exit(f"osc: {error}")
