"""Post script: terminal-stress margin of each raw file that a deck wrote.

Arguments are RAW=FIGURE pairs, where RAW may join several raw files with '+'. Each prints
FIGURE = (VDD + 100 mV less the worst terminal pair) in mV over the macro's devices (those
under xdut) and over every file named, for the netlist that signoff simulated in
$SIGNOFF_DIR. FIGURE@BLOCK judges only that block's devices, such as alc for husk_alc. The worst device of the whole deck, which includes the bench's own XC load, is
printed as a note.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from husk import stress  # noqa: E402

LIMIT_ABOVE_VDD = 0.1
MACRO = "xdut"


def describe(record):
    # extraction renumbers devices, so the terminals' nets say which one it is
    nets = " ".join(record.nodes)
    return f"{record.device} ({nets}) {record.pair} {record.worst_v:.4f} V at {record.time_s * 1e9:.2f} ns"


def main(pairs):
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    netlist = run_dir / "run.sp"

    for pair in pairs:
        raw_names, figure = pair.split("=")
        figure, _, block = figure.partition("@")
        judged = []
        for raw_name in raw_names.split("+"):
            records = stress.extract(run_dir / raw_name, netlist)
            macro = [record for record in records if stress.is_under(record.device, MACRO)]
            if block:
                macro = [record for record in macro if stress.in_block(record, MACRO, block)]
                if not macro:
                    sys.exit(f"no device of block {block} in {raw_name}")
            worst_here = stress.worst(macro)
            print(f"worst under {MACRO}{' in ' + block if block else ''} in {raw_name}: {describe(worst_here)}")
            print(f"worst in the whole deck in {raw_name}: {describe(stress.worst(records))}")
            judged.append(worst_here)
        print(f"{figure} = {(vdd + LIMIT_ABOVE_VDD - stress.worst(judged).worst_v) * 1e3:.1f}")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: stress_margin.py RAW=FIGURE ...")
    main(sys.argv[1:])
