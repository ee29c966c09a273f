"""Undisturbed control of the enpulse bench, outside CI.

Run from the project's root with a finished enpulse run's folder (build/signoff/CONFIG/spec/
enpulse/POINT). The bench's own deck is run again with EN held high and judged by the bench's
own function:

    python3 runs/en_pulse_control.py RUN_FOLDER
"""

import os
import re
import sys
from pathlib import Path

folder = Path(sys.argv[1]).resolve()
os.environ.setdefault("SIGNOFF_DIR", str(folder))
# signoff's own ngspice settings (one thread, the kit's compiled models) for this configuration
os.environ.setdefault("SPICE_USERINIT_DIR", str(folder.parents[2] / "spice"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import enpulse  # noqa: E402
import fixture  # noqa: E402

deck = (folder / "pulsed.sp").read_text()
held, count = re.subn(r"^Ven EN 0 pwl\(.*\)$", "Ven EN 0 {vdd}", deck, flags=re.M)
if count != 1:
    sys.exit("en_pulse_control: the deck has no EN pulse to hold")

# no raw file for the stress extractor, and the control's own wrdata file
held = re.sub(r"^linearize\n^write pulsed\.raw .*\n", "", held, flags=re.M)
held = held.replace("wrdata pulsed.txt", "wrdata held.txt")
body, control = held.split("\n", 1)[1].split("\n.control\n")
try:
    fixture.simulate("held", body, control.split("\n.endc\n")[0])
except fixture.SimulationError as error:
    sys.exit(f"en_pulse_control: {error}")

data = fixture.read_columns(folder / "held.txt")
figures = enpulse.judge(data["time"], data["v(xi)"], data["i(v.xcrystal.vm)"], enpulse.EN_FALL)
after = data["time"] > enpulse.EN_FALL + enpulse.EN_LOW
figures["xi_max_after_v"] = float(data["v(xi)"][after].max())
figures["xi_min_after_v"] = float(data["v(xi)"][after].min())
fixture.print_figures(figures)
