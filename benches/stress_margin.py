"""Post script: terminal-stress margin of each raw file a deck wrote.

Arguments are RAW=FIGURE or RAW=FIGURE@INSTANCE; each prints FIGURE = (VDD + 100 mV - worst
pair) in mV for the netlist that signoff simulated in $SIGNOFF_DIR, over the devices at or
below INSTANCE where one is given.
"""

import os
import sys
from pathlib import Path

from husk import stress

LIMIT_ABOVE_VDD = 0.1


def main(pairs):
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    netlist = run_dir / "run.sp"
    for pair in pairs:
        raw_name, figure = pair.split("=")
        figure, _, instance = figure.partition("@")
        records = stress.extract(run_dir / raw_name, netlist, top=instance or None)
        top = stress.worst(records)
        print(f"worst for {figure}: {top.device} {top.pair} {top.worst_v:.4f} V at {top.time_s * 1e9:.2f} ns")
        print(f"{figure} = {(vdd + LIMIT_ABOVE_VDD - top.worst_v) * 1e3:.1f}")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: stress_margin.py RAW=FIGURE ...")
    main(sys.argv[1:])
