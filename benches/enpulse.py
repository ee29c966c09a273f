"""HUSK oscillating at a settled balance point, then disturbed: EN pulsed low, or XI kicked above VDD."""

import argparse
import resource
import sys

import numpy as np

import fixture
import osc
from fixture import RUN_DIR, VDD, SimulationError, read_columns, simulate
from husk import raw, stress

PERIOD = 1 / osc.F_PULLED

# EN pulse: low for 3 us after ten cycles from the seed, with the pins' 1 ns edges
EN_FALL = 10 * osc.PERIOD
EN_LOW = 3e-6
EDGE = 1e-9

# Kick: a current doublet into the XI pin at 3.1 us. It is 1.6 times what the 21 pF on PXI needs
# for VDD + 0.1 V in 1 ns, because the tolerant input clamps XI near VDD once the keeper is armed.
KICK = 3.1e-6
KICK_CURRENT = 33e-3

AFTER = 50e-6
REFERENCE_CYCLES = 8
MEAN_CYCLES = 20
RESIDUAL_WINDOW = 20e-6
RELEASE_TOLERANCE = 0.01

# Trapezoidal steps of a 150th of a period, against the osc bench's 300th, moved the EN pulse's
# figures by under 0.2 mV and 0.2 Ohm, pulsed and with EN held, and the kick's by about 2.5 mV and
# 2.5 Ohm (tt, extracted, a core that does not recover); a 100th moved XI's mean after the pulse
# by 14 mV
STEP = osc.PERIOD / 150

# The raw file for the stress extractor holds only the device terminals under xdut, at a 50th of
# a period. Every node of the extracted core, the models' internal ones included, would be about
# 100 MB over a 55 us run.
RAW_STEP = osc.RAW_STEP


def window_mean(time, value, start, stop):
    """Average of value from start to stop, interpolated at both ends."""
    if start < time[0] or stop > time[-1] + 1e-15 or stop <= start:
        raise SimulationError(f"no data from {start * 1e6:.3f} to {stop * 1e6:.3f} us")
    inside = (time > start) & (time < stop)
    window = np.concatenate([[start], time[inside], [stop]])
    values = np.concatenate([[np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]])
    return np.trapezoid(values, window) / (stop - start)


def judge(time, xi, motional, disturbed):
    """XI's mean over the last whole cycles less its mean over the cycles before the disturbance,
    and the envelope's residual negative resistance over the last RESIDUAL_WINDOW."""
    end = time[-1]
    regulated = window_mean(time, xi, disturbed - REFERENCE_CYCLES * PERIOD, disturbed)
    settled = window_mean(time, xi, end - MEAN_CYCLES * PERIOD, end)
    keep = time >= end - RESIDUAL_WINDOW
    residual = 2 * osc.LM * osc.envelope_growth(time[keep], motional[keep])
    return {
        "xi_regulated_v": regulated,
        "xi_mean_v": settled,
        "xi_mean_error_mv": (settled - regulated) * 1e3,
        "residual_ohm": residual,
    }


def release_time(time, xc, kick, vdd):
    """Time from the kick until every later period of XC is within RELEASE_TOLERANCE of the
    crystal's; the run's length after the kick where XC has stopped or never settles."""
    rises = osc.crossings(time, xc, vdd / 2, True)
    rises = rises[rises > kick]
    length = time[-1] - kick
    if len(rises) < 3 or time[-1] - rises[-1] > 2 * PERIOD:
        return length
    periods = np.diff(rises)
    off = np.nonzero(np.abs(periods / PERIOD - 1) > RELEASE_TOLERANCE)[0]
    settled = rises[off[-1] + 1] if len(off) else rises[0]
    return settled - kick


def en_pulse(body, fall, rise):
    """The fixture with EN pulsed low from fall to rise."""
    steady = "Ven EN 0 {vdd}"
    if steady not in body:
        raise SimulationError("the fixture has no EN source of the form the bench replaces")
    pulse = (f"Ven EN 0 pwl(0 {{vdd}} {fall:.9g} {{vdd}} {fall + EDGE:.9g} 0 "
             f"{rise:.9g} 0 {rise + EDGE:.9g} {{vdd}})")
    return body.replace(steady, pulse)


def kick_source(kick):
    """A current doublet into PXI: XI lifted past VDD + 100 mV for about 1 ns, then the charge taken back."""
    level = f"{{(vdd+0.1)*{KICK_CURRENT:g}}}"
    back = f"{{-(vdd+0.1)*{KICK_CURRENT:g}}}"
    points = [(0, "0"), (kick, "0"), (kick + 0.1e-9, level), (kick + 0.9e-9, level), (kick + 1e-9, "0"),
              (kick + 3e-9, "0"), (kick + 3.1e-9, back), (kick + 3.9e-9, back), (kick + 4e-9, "0")]
    return "Ikick 0 PXI pwl(" + " ".join(f"{time:.9g} {value}" for time, value in points) + ")"


def terminals(body, name):
    """Every terminal net of the devices under xdut in the deck that body makes."""
    deck = RUN_DIR / f"{name}_netlist.sp"
    deck.write_text(f"* HUSK bench netlist, {name}\n{body}\n.end\n")
    try:
        found = stress.devices(stress.read_netlist(deck))
    except stress.NetlistError as error:
        raise SimulationError(f"stress extractor: {error}") from None
    nets = {node for device in found if stress.is_under(device.path, osc.MACRO) for node in device.nodes}
    nets.discard("0")
    if not nets:
        raise SimulationError(f"{deck.name}: no device under {osc.MACRO}")
    return sorted(nets)


def stress_margin(name):
    """VDD + 100 mV less the worst terminal pair of the core's devices over the whole run, in mV."""
    try:
        records = stress.extract(RUN_DIR / f"{name}.raw", RUN_DIR / f"{name}.sp", top=osc.MACRO)
    except (raw.RawError, stress.NetlistError) as error:
        raise SimulationError(f"stress extractor: {error}") from None
    worst = stress.worst(records)
    print(f"worst under {osc.MACRO}: {worst.device} ({' '.join(worst.nodes)}) {worst.pair} "
          f"{worst.worst_v:.4f} V at {worst.time_s * 1e9:.2f} ns")
    return (VDD + osc.STRESS_LIMIT_ABOVE_VDD - worst.worst_v) * 1e3


def balance_seed():
    """The osc bench's holding point at this corner and code: the settled balance point of highest
    amplitude whose negative resistance is at least Rm + 5 Ohm, published by its nominal run."""
    folder = RUN_DIR.resolve().parent.parent / "osc"
    im, state, resistance = osc.BalanceSeed(folder).take()
    print(f"seed: the osc bench's holding point, {im * 1e6:.1f} uA, negative resistance {resistance:.1f} ohm: "
          f"{osc.show(state, carried=True)}")
    return im, state, resistance - osc.RM


def disturbed_run(im, state, kick):
    """The real crystal seeded at the holding point, disturbed, and run on for AFTER."""
    name = "kicked" if kick else "pulsed"
    arm = f"Xcrystal PXI PXO crystal im0={im:.6g}\n{osc.presets(state)}"
    if kick:
        disturbed, recovered = KICK, KICK + 4e-9
        body = fixture.fixture(f"{arm}\n{kick_source(KICK)}")
    else:
        disturbed, recovered = EN_FALL, EN_FALL + EN_LOW
        body = en_pulse(fixture.fixture(arm), EN_FALL, recovered)
    stop = recovered + AFTER

    written = ""
    if not kick:
        nets = terminals(body, name)
        written = "linearize\nwrite {}.raw {}".format(name, " ".join(f"v({net})" for net in nets))
    simulate(name, body,
             f"option method=trap\ntran {RAW_STEP:.4g} {stop:.6g} 0 {STEP:.4g}\n"
             f"set wr_singlescale\nset wr_vecnames\n"
             f"wrdata {name}.txt v(xc) v(xi) v(en) i(v.xcrystal.vm)\n{written}")
    data = read_columns(RUN_DIR / f"{name}.txt")
    time = data["time"]
    if time[-1] < stop * (1 - 1e-6):
        raise SimulationError(f"{name}: the run stops at {time[-1] * 1e6:.3f} us")

    figures = judge(time, data["v(xi)"], data["i(v.xcrystal.vm)"], disturbed)
    after = time > recovered
    figures["xi_max_after_v"] = float(data["v(xi)"][after].max())
    figures["xi_min_after_v"] = float(data["v(xi)"][after].min())
    if kick:
        lifted = (time > KICK) & (time < KICK + 2e-9)
        figures["kick_above_vdd_mv"] = (float(data["v(xi)"][lifted].max()) - VDD) * 1e3
        figures["release_us"] = release_time(time, data["v(xc)"], KICK, VDD) * 1e6
    else:
        figures["stress_margin_mv"] = stress_margin(name)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--kick", action="store_true", help="kick XI above VDD instead of pulsing EN")
    kick = parser.parse_args().kick
    fixture.check_environment("hostrelease" if kick else "enpulse")
    im, state, seed_residual = balance_seed()

    figures = {"seed_im_ua": im * 1e6, "seed_residual_ohm": seed_residual} | disturbed_run(im, state, kick)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu: {used.ru_utime + used.ru_stime:.0f} s in the simulator")
    fixture.print_figures(figures)


if __name__ == "__main__":
    fixture.run_bench("hostrelease" if "--kick" in sys.argv else "enpulse", main)
