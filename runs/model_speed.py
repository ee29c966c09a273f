"""The osc bench's model step at one corner and code, timed step by step, outside CI.

Run from the project's root with the cells.spice of a finished signoff run; the header is
written here for the corner:

    python3 runs/model_speed.py CORNER CODE FOLDER CELLS [SAVED.pickle]
"""

import os
import pickle
import resource
import shutil
import sys
import time
from pathlib import Path

CORNERS = {
    "tt": ("tt", "typ", "typ", "tt", 27, 1.2),
    "ss_cold": ("ss", "wcs", "wcs", "ss", -20, 1.08),
    "ff_hot": ("ff", "bcs", "bcs", "ff", 85, 1.32),
}

corner, code, folder, cells = sys.argv[1], int(sys.argv[2]), Path(sys.argv[3]).resolve(), Path(sys.argv[4])
saved = Path(sys.argv[5]) if len(sys.argv) > 5 else None
mos, res, cap, dio, temp, vdd = CORNERS[corner]
models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")
folder.mkdir(parents=True, exist_ok=True)
(folder / "header.spice").write_text(
    f"* {corner} trim={code}\n"
    f".lib {models}/cornerMOSlv.lib mos_{mos}\n.lib {models}/cornerMOShv.lib mos_{mos}\n"
    f".lib {models}/cornerRES.lib res_{res}\n.lib {models}/cornerCAP.lib cap_{cap}\n"
    f".lib {models}/cornerHBT.lib hbt_{res}\n.lib {models}/cornerDIO.lib dio_{dio}\n"
    f".include {models}/sg13g2_bondpad.lib\n.option seed=1\n.temp {temp}\n"
    f".param vdd={vdd}\n.param vhost={2 * vdd}\n.param trim={code}\n")
shutil.copy(cells, folder / "cells.spice")
osdi = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi")
(folder / ".spiceinit").write_text(
    "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
    + "".join(f"osdi {osdi}/{name}.osdi\n" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")))
os.environ.update(SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"),
                  SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_VDD=str(vdd), SIGNOFF_TEMP=str(temp),
                  SIGNOFF_TRIM=str(code))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import fixture  # noqa: E402

# each step's CPU time, its own and that of its ngspice runs
times = {}


def cpu():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def timed(name, function):
    def run(*args, **options):
        start, wall = cpu(), time.time()
        result = function(*args, **options)
        times[name] = (cpu() - start, time.time() - wall)
        return result
    return run


detector_static = fixture.detector_static
fixture.detector_static = timed("detector_static", detector_static)
parameters = timed("core_parameters", fixture.core_parameters)([code], name="model_core")[code]
tables = timed("device_tables", fixture.device_tables)()
held = timed("regulation", fixture.regulation)([code], tables)[code]
loads = timed("pin_loads", fixture.pin_loads)(parameters)
swept = timed("detector", fixture.detector)()
curves, state = timed("regulated_model", fixture.regulated_model)(parameters, tables, loads, swept, held)
swept_cpu, swept_wall = times["detector"]
times["detector"] = (swept_cpu - times["detector_static"][0], swept_wall - times["detector_static"][1])

print(f"{corner} code {code}: steady amplitude {state.motional_current * 1e6:.3f} uA")
for name in ("motional_current", "amplifier_current", "det", "pamp", "xp_dc", "xo_dc", "xi_low", "xi_high",
             "xp_low", "xi_mean", "xo_mean"):
    print(f"  {name} = {getattr(state, name):.6g}")
print("step CPU_s wall_s")
for name, (cpu_time, wall) in times.items():
    print(f"  {name} {cpu_time:.1f} {wall:.1f}")
print(f"  total {sum(value[0] for value in times.values()):.1f} {sum(value[1] for value in times.values()):.1f}")
if saved:
    with open(saved, "wb") as output:
        pickle.dump(dict(parameters=parameters, tables=tables, held=held, loads=loads, detector=swept,
                         curves=curves, state=state, times=times), output)
