"""Long seeded run from the osc bench's settled balance, outside CI.

Run from the project's root with a finished osc bench run's folder, which holds its header
and netlist, and the balance's amplitude and state as the bench printed them, every value of
the state in the order of osc.STATE_NAMES (XI, XO, DET, PAMP, then the carried nodes):

    python3 runs/osc_settled.py RUN_FOLDER IM_UA STATE... [MICROSECONDS]
"""

import os
import sys
from pathlib import Path

folder = Path(sys.argv[1]).resolve()
os.environ.setdefault("SIGNOFF_DIR", str(folder))
os.environ.setdefault("SIGNOFF_HEADER", str(folder / "header.spice"))
os.environ.setdefault("SIGNOFF_NETLIST", str(folder / "cells.spice"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import numpy as np  # noqa: E402

import fixture  # noqa: E402
import osc  # noqa: E402

LATE = 100e-6
im = float(sys.argv[2]) * 1e-6
end = 3 + len(osc.STATE_NAMES)
state = np.array([float(value) for value in sys.argv[3:end]])
stop = float(sys.argv[end]) * 1e-6 if len(sys.argv) > end else 240e-6

name = "settled_long"
fixture.simulate(name, fixture.fixture(f"Xcrystal PXI PXO crystal im0={im:.6g}\n{osc.presets(state)}"),
                 f"option method=trap\ntran {osc.STEP:.4g} {stop:.6g} 0 {osc.STEP:.4g}\n"
                 f"set wr_singlescale\nset wr_vecnames\n"
                 f"wrdata {name}.txt i(vdd) i(v.xcrystal.vm) {' '.join(osc.state_nodes()[:osc.SOLVED])}")
data = fixture.read_columns(fixture.RUN_DIR / f"{name}.txt")
time, motional = data["time"], data["i(v.xcrystal.vm)"]

# cycle means of the slow states, every 20 us
print(f"seeded at {im * 1e6:.1f} uA from {osc.show(state)}")
print("time_us " + " ".join(f"{node}_mean" for node in osc.SOLVED_NAMES) + " amplitude_ua")
for start in np.arange(0, stop - osc.PERIOD / 2, 20e-6):
    keep = (time >= start) & (time <= start + osc.PERIOD)
    means = [np.trapezoid(data[node][keep], time[keep]) / (time[keep][-1] - time[keep][0])
             for node in osc.state_nodes()[:osc.SOLVED]]
    print(f"{start * 1e6:7.1f} " + " ".join(f"{value:.4f}" for value in means)
          + f" {np.max(np.abs(motional[keep])) * 1e6:.1f}")

late = time >= time[-1] - LATE
residual = 2 * osc.LM * osc.envelope_growth(time[late], motional[late])
drift = osc.state_drift(time, data, motional, state)
supply = -np.trapezoid(data["i(vdd)"][late], time[late]) / (time[late][-1] - time[late][0])
print(f"residual_last_100us_ohm = {residual:.2f}")
print(f"residual_whole_run_ohm = {2 * osc.LM * osc.envelope_growth(time, motional):.2f}")
for node, value in zip(osc.SOLVED_NAMES, drift):
    print(f"{node}_drift_mv = {value * 1e3:.2f}")
print(f"supply_ua = {supply * 1e6:.3f}")
