"""Plots and tables of doc/datasheet.md, from the folder of a finished `signoff run signoff/husk.toml`."""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from husk import raw, stress  # noqa: E402

DOC = ROOT / "doc"
DATASHEET = DOC / "datasheet.md"
CONFIG = ROOT / "signoff/husk.toml"
CORE_CONFIG = ROOT / "signoff/husk_core.toml"
PENDING = ROOT / "signoff/pending"

EXTRACTED_MARK = "husk_core, extracted by the project"
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
LIMIT_ABOVE_VDD = 0.1
MACRO = "xdut"
MODEL_CURVES = "model_curves.csv"
VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")

# 640 x 400 pixels
FIGURE_INCHES = (6.4, 4.0)
FIGURE_DPI = 100

WHERE = re.compile(r"(?P<corner>[a-z][a-z0-9_]*?)(?: trim=(?P<trim>[0-9.]+))?(?: hold=(?P<hold>[0-9.]+[a-z]*))?"
                   r"(?: sample (?P<sample>[0-9]+))?")
FOLDER = re.compile(r"(?P<corner>[a-z][a-z0-9_]*?)(?:_trim_(?P<trim>[0-9.]+))?(?:_hold_(?P<hold>[0-9.]+[a-z]*))?"
                    r"(?:_sample_(?P<sample>[0-9]+))?")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class DatasheetError(Exception):
    pass


# configuration

@dataclass
class Row:
    name: str
    figure: str
    unit: str
    about: str
    minimum: float = None
    maximum: float = None
    stretch: bool = False
    samples: int = 0

    @property
    def bench(self):
        return self.figure.split(".")[0]

    @property
    def is_estimate(self):
        return "estimate" in self.name or "estimate" in self.about.lower()

    def limit(self):
        if self.minimum is not None and self.maximum is not None:
            return f"{self.minimum:g} to {self.maximum:g}"
        if self.minimum is not None:
            return f"at least {self.minimum:g}"
        if self.maximum is not None:
            return f"at most {self.maximum:g}"
        raise DatasheetError(f"row {self.name} has neither min nor max")


@dataclass
class Config:
    corners: dict = field(default_factory=dict)
    rows: list = field(default_factory=list)
    benches: set = field(default_factory=set)


def read_config(path):
    """Corners (name to VDD), rows and bench names of a configuration and the files it includes."""
    config = Config()
    _read_config_file(Path(path), config)
    if not config.rows:
        raise DatasheetError(f"{path}: no [[spec]] row")
    missing = [name for name in CORNERS if name not in config.corners]
    if missing:
        raise DatasheetError(f"{path}: corners {', '.join(missing)} are not defined")
    return config


def _read_config_file(path, config):
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None

    # included rows come first, as in signoff's table
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        _read_config_file(ROOT / include, config)

    try:
        for corner in data.get("corner", []):
            config.corners[corner["name"]] = float(corner["vdd"])
        for bench in data.get("bench", []):
            config.benches.add(bench["name"])
        for spec in data.get("spec", []):
            config.rows.append(Row(spec["name"], spec["figure"], spec.get("unit", ""), spec.get("about", spec["name"]),
                                   spec.get("min"), spec.get("max"), bool(spec.get("stretch", False)),
                                   int(spec.get("samples", 0))))
    except KeyError as error:
        raise DatasheetError(f"{path}: a corner, bench or row lacks {error}") from None


def read_pending(path=PENDING):
    """Key to reason, from signoff/pending (KEY, two or more spaces, reason)."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    reasons = {}
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.startswith("#"):
            continue
        match = re.fullmatch(r"(\S+)\s{2,}(\S.*)", line)
        if not match:
            raise DatasheetError(f"{path}:{number}: line not understood: {line[:60]!r}")
        reasons[match[1]] = match[2]
    return reasons


# what the run folder holds

@dataclass
class Value:
    row: str
    where: str
    value: float
    unit: str

    @property
    def corner(self):
        return parse_where(self.where)["corner"]

    @property
    def sample(self):
        return parse_where(self.where)["sample"]

    @property
    def trim(self):
        return parse_where(self.where)["trim"]

    @property
    def hold(self):
        return parse_where(self.where)["hold"]


def parse_where(where):
    """Corner, trim code, receive hold and sample of signoff's 'where', such as 'tt trim=0 sample 5'."""
    match = _where(where)
    return {"corner": match["corner"], "trim": float(match["trim"]) if match["trim"] else None,
            "hold": match["hold"], "sample": int(match["sample"]) if match["sample"] else None}


def folder_name(where):
    """The run's folder under spec/BENCH for signoff's 'where'."""
    match = _where(where)
    return match["corner"] + (f"_trim_{match['trim']}" if match["trim"] else "") \
        + (f"_hold_{match['hold']}" if match["hold"] else "") + (f"_sample_{match['sample']}" if match["sample"] else "")


def _where(where):
    match = WHERE.fullmatch(where.strip())
    if not match:
        raise DatasheetError(f"where {where!r} not understood")
    return match


def parse_number(text, where):
    text = text.strip()
    if not NUMBER.fullmatch(text):
        raise DatasheetError(f"{where}: {text[:40]!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not finite")
    return value


def read_values(path):
    """Row name to its values, from signoff's spec/values.csv."""
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            missing = [column for column in VALUE_COLUMNS if column not in (reader.fieldnames or [])]
            if missing:
                raise DatasheetError(f"{path}: no column {', '.join(missing)}")
            values = {}
            for number, line in enumerate(reader, 2):
                if None in line or any(line[column] is None for column in VALUE_COLUMNS):
                    raise DatasheetError(f"{path}:{number}: wrong number of fields")
                value = Value(line["row"], line["where"], parse_number(line["value"], f"{path}:{number}"), line["unit"])
                parse_where(value.where)
                values.setdefault(value.row, []).append(value)
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    return values


def read_report(path):
    """signoff's spec items by row name, and its notes, from report.json."""
    try:
        report = json.loads(Path(path).read_text())
        spec = report["checks"]["spec"]
        items = {item["name"]: item for item in spec["items"]}
        notes = list(spec.get("notes", []))
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    except (ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: not a signoff report with spec items ({error})") from None
    return items, notes


def printed_figure(path, name):
    """The figure that a bench printed as 'name = number', exactly once, in its log."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    lines = [line for line in text.splitlines() if re.match(rf"{re.escape(name)}\s*=", line)]
    if not lines:
        raise DatasheetError(f"{path}: no line '{name} = ...'")
    if len(lines) > 1:
        raise DatasheetError(f"{path}: {len(lines)} lines '{name} = ...', where one is read")
    return parse_number(lines[0].split("=", 1)[1], f"{path}: {name}")


def bench_stop(folder):
    """The message with which a command bench stopped in this run folder, or None if it finished.

    run_bench exits with 'BENCH: message' as the log's last line.
    """
    try:
        lines = [line for line in (Path(folder) / "command.log").read_text(errors="replace").splitlines() if line.strip()]
    except OSError as error:
        raise DatasheetError(f"{folder}/command.log: {error.strerror}") from None
    if lines and re.match(r"(model|osc): ", lines[-1]):
        return lines[-1]
    return None


def accept_stop(folder, pending, config, bench):
    """A stopped run is drawn as not measured only while a row of its bench is on signoff/pending."""
    stop = bench_stop(folder)
    if stop is None:
        return None
    rows = [row.name for row in config.rows if row.figure.startswith(f"{bench}.")]
    if not any(f"husk:spec:{name}" in pending for name in rows):
        raise DatasheetError(f"{folder}: the {bench} bench stopped ({stop}) and none of its rows is on signoff/pending")
    return stop


def read_columns(path, names):
    """Named columns of a wrdata file with a header line of vector names."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    if len(lines) < 3:
        raise DatasheetError(f"{path}: no data")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise DatasheetError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(header):
            raise DatasheetError(f"{path}:{number}: {len(words)} values under {len(header)} names")
        rows.append([parse_number(word, f"{path}:{number}") for word in words])
    data = np.array(rows)
    return {name: data[:, header.index(name)] for name in names}


def run_folder(run, bench, name):
    folder = Path(run) / "spec" / bench / name
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no such run folder")
    return folder


def find_run(run, bench, corner, trim=None):
    """The one folder of bench at corner (and trim code) without a mismatch sample."""
    base = Path(run) / "spec" / bench
    if not base.is_dir():
        raise DatasheetError(f"{base}: no such bench folder")
    found = []
    for folder in sorted(base.iterdir()):
        match = FOLDER.fullmatch(folder.name)
        if not folder.is_dir() or not match or match["sample"] or match["hold"] or match["corner"] != corner:
            continue
        code = float(match["trim"]) if match["trim"] else None
        if code == trim:
            found.append(folder)
    if len(found) != 1:
        at = f"{corner}" + (f", trim {trim:g}" if trim is not None else "")
        raise DatasheetError(f"{base}: {len(found)} runs at {at}, where one is read")
    return found[0]


def check_extracted(folder):
    """'extracted' where the run's cells.spice is the project's extracted core, whatever signoff's table says."""
    cells = Path(folder) / "cells.spice"
    try:
        text = cells.read_text(errors="replace")
    except OSError as error:
        raise DatasheetError(f"{cells}: {error.strerror}") from None
    if EXTRACTED_MARK not in text:
        raise DatasheetError(f"{cells}: not the extracted core")
    return "extracted"


# curves

def ac_negative_resistance(path, plus="pxi", minus="pxo"):
    """Frequency and -Re(V(plus) - V(minus)) of the nres deck's 1 A test current."""
    plots = [plot for plot in raw.read(path) if plot.names[0].lower() == "frequency"]
    if len(plots) != 1 or not plots[0].is_complex:
        raise DatasheetError(f"{path}: {len(plots)} complex ac plots, where one is read")
    plot = plots[0]
    frequency = np.real(plot.scale)
    resistance = -np.real(plot.voltage(plus) - plot.voltage(minus))
    if not np.all(np.isfinite(resistance)) or np.any(np.diff(frequency) <= 0):
        raise DatasheetError(f"{path}: the ac data is not finite or not rising in frequency")
    return frequency, resistance


def transient(path, nodes):
    plots = [plot for plot in raw.read(path) if plot.names[0].lower() == "time"]
    if len(plots) != 1:
        raise DatasheetError(f"{path}: {len(plots)} transient plots, where one is read")
    try:
        return np.real(plots[0].scale), [np.real(plots[0].voltage(node)) for node in nodes]
    except raw.RawError as error:
        raise DatasheetError(str(error)) from None


def model_curve(config, run, corner, curve):
    """The Python model's curve at a corner, or None while the configuration has no model bench.

    The model bench writes spec/model/CORNER/model_curves.csv with the columns curve, x and y,
    one row a point: neg_res (x in Hz, y in Ohm), neg_res_code and neg_res_code_ac (x the trim
    code, y in Ohm, the model's and the transistors' .ac), power (x the trim code, y in uW) and
    phase_noise_codeN (x the offset in Hz, y in dBc/Hz).
    """
    if "model" not in config.benches:
        return None
    if accept_stop(run_folder(run, "model", corner), read_pending(), config, "model"):
        return None
    path = run_folder(run, "model", corner) / MODEL_CURVES
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            missing = [column for column in ("curve", "x", "y") if column not in (reader.fieldnames or [])]
            if missing:
                raise DatasheetError(f"{path}: no column {', '.join(missing)}")
            points = [(parse_number(line["x"], f"{path}:{number}"), parse_number(line["y"], f"{path}:{number}"))
                      for number, line in enumerate(reader, 2) if line["curve"] == curve]
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    if len(points) < 2:
        raise DatasheetError(f"{path}: curve {curve} has {len(points)} points")
    return np.array(points).T


# stress classes

RAILS = {"vdd", "0"}
TOLERANT_GATE = {"xtolerant_gate", "xtolerant_gate_low", "xtolerant_gate_hold", "xtolerant_gate_down", "xtolerant_vb"}
TOLERANT_KEEPER = {"xtolerant_keepb", "xtolerant_keepb_mid", "xtolerant_keepb_delay", "xtolerant_boost_end",
                   "xtolerant_end_mid", "xtolerant_boostb", "xtolerant_boostb_n", "xtolerant_boostb_mid",
                   "xtolerant_boost_mid"}
TOLERANT_MODE = {"xtolerant_enb", "xtolerant_arm", "xtolerant_armb", "xtolerant_armb_mid", "xtolerant_det",
                 "xtolerant_detb", "xtolerant_host", "xtolerant_host_leak", "xtolerant_recvb",
                 "xtolerant_recvb_mid", "recv", "xtolerant_armb_low", "xtolerant_recent_hold",
                 "xtolerant_recentb", "xtolerant_recent", "rest", "xtolerant_rest_mid", "xtolerant_restore_time",
                 "xtolerant_restore_timeb", "xtolerant_restore_end"}
STRESS_CLASSES = ("pass devices MN1, MP1", "well switches", "MP1 gate switches", "keeper and boost",
                  "arming, restore, host memory", "amplifier and DAC", "amplitude regulation", "squarer", "bias")


def net_name(node):
    """A core net as the extracted netlist names it, from the flat node name of the testbench."""
    node = node.lower()
    if node.startswith(MACRO + "."):
        node = node[len(MACRO) + 1:]
    return node.replace(".", "_")


def device_class(nodes):
    """Class of a core device from its terminal nets (d, g, s, b), since extraction renumbers devices.

    A device belongs to the nets its channel drives. A MOS capacitor, whose channel sits on the
    rails, goes by its gate, and so does a device whose channel joins the rails to XP alone
    (the keeper). None for a dummy with every terminal on one net.
    """
    drain, gate, source, bulk = (net_name(node) for node in nodes)
    if len({drain, gate, source, bulk}) == 1:
        return None
    channel = {drain, source} - RAILS
    if channel == {"xi", "xp"}:
        return "pass devices MN1, MP1"
    nets = {gate} if not channel or channel == {"xp"} else channel
    if "xtolerant_fnw" in nets:
        return "well switches"
    if nets & TOLERANT_GATE:
        return "MP1 gate switches"
    if nets & TOLERANT_KEEPER:
        return "keeper and boost"
    if nets & TOLERANT_MODE:
        return "arming, restore, host memory"
    if "xo" in nets or any(net.startswith("xamp_") for net in nets):
        return "amplifier and DAC"
    if "pamp" in nets or any(net.startswith("xalc_") for net in nets):
        return "amplitude regulation"
    if "xc" in nets or any(net.startswith("xsquarer_") for net in nets):
        return "squarer"
    if "pbias" in nets or any(net.startswith("xbias_") for net in nets):
        return "bias"
    raise DatasheetError(f"no stress class for a device on {drain} {gate} {source} {bulk}")


def class_worst(records, where):
    """Worst terminal-pair voltage of each class over the stress extractor's records."""
    worst = {}
    for record in records:
        kind = device_class(record.nodes)
        if kind is not None:
            worst[kind] = max(worst.get(kind, 0.0), record.worst_v)
    missing = [kind for kind in STRESS_CLASSES if kind not in worst]
    if missing:
        raise DatasheetError(f"{where}: no device in class {', '.join(missing)}")
    return worst


def class_margins(folder, vdd):
    """Least margin to VDD + 100 mV of each class in the 2xVDD receive run, in mV.

    The least of them must be the figure that the bench's post script printed.
    """
    try:
        records = stress.extract(folder / "recv_2x.raw", folder / "run.sp", top=MACRO)
    except (raw.RawError, stress.NetlistError) as error:
        raise DatasheetError(str(error)) from None
    worst = class_worst(records, folder)
    margins = {kind: (vdd + LIMIT_ABOVE_VDD - worst[kind]) * 1e3 for kind in STRESS_CLASSES}

    printed = printed_figure(folder / "post.log", "stress_margin_mv")
    if abs(min(margins.values()) - printed) > 0.051:
        raise DatasheetError(f"{folder}: least class margin {min(margins.values()):.2f} mV, "
                             f"post script printed {printed} mV")
    return margins


# plots

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3})
    return plt


def save(plt, figure, path, source):
    figure.tight_layout()
    description = f"generated by doc/plots.py from {source}"
    figure.savefig(path, dpi=FIGURE_DPI, metadata={"Software": "doc/plots.py", "Description": description})
    plt.close(figure)


def plot_negative_resistance(plt, config, run, path, label):
    figure, axes = plt.subplots(figsize=FIGURE_INCHES)
    for corner in CORNERS:
        folder = run_folder(run, "nres", corner)
        check_extracted(folder)
        frequency, resistance = ac_negative_resistance(folder / "nres.raw")
        if frequency[0] > 3.9e6 or frequency[-1] < 4.1e6:
            raise DatasheetError(f"{folder}: the sweep does not cover 3.9 to 4.1 MHz")
        axes.plot(frequency / 1e6, resistance, color=COLOURS[corner], label=f"{corner}, transistors")
        model = model_curve(config, run, corner, "neg_res")
        if model is not None:
            axes.plot(model[0] / 1e6, model[1], color=COLOURS[corner], linestyle="--", label=f"{corner}, model")
    limit = next(row for row in config.rows if row.name == "neg_res").minimum
    axes.axhline(limit, color="grey", linestyle=":", label=f"limit, {limit:g} Ohm")
    axes.set_xlim(3.9, 4.1)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("negative resistance (Ohm)")
    axes.legend(loc="lower right")
    save(plt, figure, path, label)
    return ("Negative resistance between the crystal pins, trim code 0, C0 and the pad loads included "
            f"(nres bench, tt, ss_cold and ff_hot, extracted netlist, {label}).")


def plot_power(plt, config, run, path, label):
    figure, axes = plt.subplots(figsize=FIGURE_INCHES)
    for corner in CORNERS:
        powers = []
        for code in (0, 7):
            folder = find_run(run, "osc", corner, code)
            check_extracted(folder)
            powers.append(printed_figure(folder / "command.log", "power_uw"))
        axes.plot([0, 7], powers, color=COLOURS[corner], marker="o", label=f"{corner}, transistors")
        model = model_curve(config, run, corner, "power")
        if model is not None:
            axes.plot(model[0], model[1], color=COLOURS[corner], linestyle="--",
                      label=f"{corner}, model (operating point)")
    folder = find_run(run, "osc", "tt", 4)
    check_extracted(folder)
    axes.plot([4], [printed_figure(folder / "command.log", "power_uw")], color=COLOURS["tt"], marker="s",
              linestyle="none", label="tt, code 4")
    limit = next(row for row in config.rows if row.name == "osc_power").maximum
    axes.plot([3.5, 4.5], [limit, limit], color="grey", linestyle=":", label=f"limit at tt, code 4, {limit:g} uW")
    axes.set_xticks(range(8))
    axes.set_ylim(bottom=0)
    axes.set_xlabel("trim code")
    axes.set_ylabel("supply power (uW)")
    axes.legend(loc="upper left")
    save(plt, figure, path, label)
    return ("Supply power in sustained oscillation against trim code "
            "(osc bench, codes 0 and 7 at tt, ss_cold and ff_hot and code 4 at tt, extracted netlist), and the "
            "model's power from each code's operating point, which leaves out the squarer's switching "
            f"(model bench, extracted netlist; {label}).")


def plot_oscillation(plt, config, run, path, label, cycles=3):
    folder = find_run(run, "osc", "tt", 4)
    check_extracted(folder)
    data = read_columns(folder / "seeded.txt", ["time", "v(xi)", "v(xo)", "v(xc)"])
    time = data["time"]
    start = time[-1] - cycles / 4e6
    keep = time >= start
    figure, axes = plt.subplots(figsize=FIGURE_INCHES)
    for name, colour in (("v(xi)", "tab:blue"), ("v(xo)", "tab:red"), ("v(xc)", "black")):
        axes.plot((time[keep] - start) * 1e9, data[name][keep], color=colour, label=name[2:-1].upper())
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("voltage (V)")
    axes.legend(loc="upper right")
    save(plt, figure, path, label)
    return (f"XI, XO and XC over the last {cycles} cycles of the seeded run, trim code 4 "
            f"(osc bench, tt, extracted netlist, {label}).")


def plot_receive(plt, config, run, path, label, window=200e-9):
    folder = run_folder(run, "recv", "tt")
    check_extracted(folder)
    time, (xi, xp, xc) = transient(folder / "recv_2x.raw", ["xi", "xdut.xp", "xc"])
    start = time[-1] - window
    keep = time >= start
    nanoseconds = (time[keep] - start) * 1e9

    # XP and XC share their levels, so XC gets a panel of its own
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=FIGURE_INCHES,
                                         gridspec_kw={"height_ratios": (3, 2)})
    upper.plot(nanoseconds, xi[keep], color="tab:blue", label="XI")
    upper.plot(nanoseconds, xp[keep], color="tab:red", label="XP")
    lower.plot(nanoseconds, xc[keep], color="black", label="XC")
    for axes in (upper, lower):
        axes.set_ylabel("voltage (V)")
        axes.legend(loc="upper right")
    lower.set_xlabel("time (ns)")
    save(plt, figure, path, label)
    return ("XI, XP and XC in receive mode with a 20 MHz host clock of 0 to 2xVDD, EN low, "
            f"last {window * 1e9:.0f} ns of the run (recv bench, tt, extracted netlist, {label}).")


def plot_stress(plt, config, run, path, label):
    margins = {}
    for corner in CORNERS:
        folder = run_folder(run, "recv", corner)
        check_extracted(folder)
        margins[corner] = class_margins(folder, config.corners[corner])
    figure, axes = plt.subplots(figsize=FIGURE_INCHES)
    height = 0.27
    positions = np.arange(len(STRESS_CLASSES))
    for index, corner in enumerate(CORNERS):
        axes.barh(positions + (index - 1) * height, [margins[corner][kind] for kind in STRESS_CLASSES], height,
                  color=COLOURS[corner], label=corner)
    axes.set_yticks(positions, STRESS_CLASSES)
    axes.invert_yaxis()
    axes.axvline(0, color="grey", linestyle=":")
    axes.set_xlabel("margin to VDD + 100 mV (mV)")
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, 1.12), ncol=3, frameon=False)
    save(plt, figure, path, label)
    return ("Least margin of each device class to VDD + 100 mV over the worst of |Vgs|, |Vgd|, |Vgb| and |Vds|, "
            "receive mode with the 2xVDD host clock. A device's class is that of the nets its channel drives, "
            "or of its gate net for a MOS capacitor and for the keeper, and dummies are left out "
            f"(recv bench, tt, ss_cold and ff_hot, extracted netlist, {label}).")


def plot_trim_resistance(plt, config, run, path, label):
    """Negative resistance at 4 MHz against trim code; None while the configuration has no model bench."""
    if "model" not in config.benches:
        return None
    figure, axes = plt.subplots(figsize=FIGURE_INCHES)
    for corner in CORNERS:
        check_extracted(run_folder(run, "model", corner))
        transistors = model_curve(config, run, corner, "neg_res_code_ac")
        estimate = model_curve(config, run, corner, "neg_res_code")
        if transistors is None or estimate is None:
            continue
        axes.plot(transistors[0], transistors[1], color=COLOURS[corner], marker="o", label=f"{corner}, transistors")
        axes.plot(estimate[0], estimate[1], color=COLOURS[corner], linestyle="--", label=f"{corner}, model")
    limit = next(row for row in config.rows if row.name == "neg_res").minimum
    axes.axhline(limit, color="grey", linestyle=":", label=f"limit at code 0, {limit:g} Ohm")
    axes.set_xticks(range(8))
    axes.set_ylim(bottom=0)
    axes.set_xlabel("trim code")
    axes.set_ylabel("negative resistance at 4 MHz (Ohm)")
    axes.legend(loc="upper left", fontsize=7)
    save(plt, figure, path, label)
    return ("Negative resistance at 4 MHz against trim code, C0 and the pad loads included: the transistors' .ac "
            "figure and the model's three-point network, each from the model bench's own runs "
            f"(model bench, tt, ss_cold and ff_hot, extracted netlist, {label}).")


def plot_phase_noise(plt, config, run, path, label):
    """The model's phase-noise estimate at tt; None while the configuration has no model bench."""
    if "model" not in config.benches:
        return None
    check_extracted(run_folder(run, "model", "tt"))
    figure, axes = plt.subplots(figsize=FIGURE_INCHES)
    for code, colour in ((0, "tab:blue"), (4, "black"), (7, "tab:red")):
        curve = model_curve(config, run, "tt", f"phase_noise_code{code}")
        axes.semilogx(curve[0], curve[1], color=colour, label=f"code {code}")
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.legend(loc="upper right")
    save(plt, figure, path, label)
    return ("Phase noise of the oscillation, an estimate: Leeson's model with the noise factor from .noise of the "
            "network between the crystal pins, the steady amplitude from the model and the gain pair's flicker "
            f"corner (model bench, tt, extracted netlist, {label}).")


PLOTS = (
    ("negative_resistance", plot_negative_resistance),
    ("trim_resistance", plot_trim_resistance),
    ("power_trim", plot_power),
    ("oscillation", plot_oscillation),
    ("receive", plot_receive),
    ("stress_classes", plot_stress),
    ("phase_noise", plot_phase_noise),
)


# tables

def cell(text):
    return str(text).replace("|", "\\|")


def number(value, unit):
    return f"{value:.6g}" if unit == "MHz" else f"{value:.4g}"


def span(values, unit):
    low, high = min(values), max(values)
    if low == high:
        return number(low, unit)
    return f"{number(low, unit)} to {number(high, unit)}"


def runs_text(bench, values, netlist):
    corners = [corner for corner in CORNERS if any(value.corner == corner for value in values)]
    codes = sorted({value.trim for value in values if value.trim is not None})
    samples = {value.sample for value in values if value.sample is not None}
    holds = sorted({value.hold for value in values if value.hold is not None})
    text = f"{bench}, {', '.join(corners)}"
    if codes:
        text += ", code" + ("s " if len(codes) > 1 else " ") + " and ".join(f"{code:g}" for code in codes)
    if samples:
        text += f", {len(samples)} samples"
    if holds:
        text += ", host runs of " + " and ".join(holds) + "s"
    return f"{text}, {netlist}"


def typical(row, values, all_values, figures):
    """The row's figure at tt. A mismatch row gives its nominal run, the same bench, corner and code without a
    sample, and at the bench's own hold where the samples' runs are shorter."""
    if row.samples:
        wanted = {(value.corner, value.trim) for value in values}
        nominal = [other.value for name, others in all_values.items() if figures.get(name) == row.figure
                   for other in others if other.sample is None and other.hold is None
                   and (other.corner, other.trim) in wanted]
        if not nominal:
            return "no nominal run"
        return span(nominal, row.unit) + " (nominal)"
    at_tt = [value.value for value in values if value.corner == "tt"]
    if not at_tt:
        return "not run at tt"
    return span(at_tt, row.unit)


# what a row's locked wording leaves out
ROW_NOTES = {
    "jitter_estimate": "It covers the sine's crossing at the squarer's input and the oscillator, and leaves out the "
                       "noise of the squarer's own NAND and output inverter",
}


def row_lines(config, run, pending, configuration_key):
    """Table lines and notes for every row of a configuration, from its run folder."""
    values = read_values(Path(run) / "spec/values.csv")
    items, notes = read_report(Path(run) / "report.json")
    figures = {row.name: row.figure for row in config.rows}

    unknown = sorted(set(values) - {row.name for row in config.rows})
    if unknown:
        raise DatasheetError(f"{run}: values of rows that the configuration does not have: {', '.join(unknown)}")

    lines, open_rows = [], []
    for row in config.rows:
        found = values.get(row.name, [])
        item = items.get(row.name)
        note = next((text for text in notes if re.match(rf"stretch row {re.escape(row.name)}\b", text)), None)
        labels = (["stretch"] if row.stretch else []) + (["an estimate"] if row.is_estimate else [])
        labels += [] if configuration_key == "husk" else [f"{configuration_key}.toml"]
        name = row.name + (f" ({', '.join(labels)})" if labels else "")

        if found:
            units = {value.unit for value in found}
            if units != {row.unit}:
                raise DatasheetError(f"{run}: row {row.name} is in {', '.join(sorted(units))}, the configuration "
                                     f"says {row.unit}")
            for value in found:
                check_extracted(run_folder(run, row.bench, folder_name(value.where)))
            least = number(min(value.value for value in found), row.unit)
            greatest = number(max(value.value for value in found), row.unit)
            middle = typical(row, found, values, figures)
            source = runs_text(row.bench, found, "extracted")
            if item is not None:
                status = "met" if item["status"] == "pass" else "missed"
                said = item["text"]
            elif row.stretch and note is not None:
                # signoff reports a stretch row as a note, "stretch row NAME, met: ..."
                verdict = re.match(rf"stretch row {re.escape(row.name)}, (met|missed)\b", note)
                if not verdict:
                    raise DatasheetError(f"{run}: the note of stretch row {row.name} is not understood: {note}")
                status, said = verdict[1], note.split(":", 1)[1].strip()
            else:
                raise DatasheetError(f"{run}: row {row.name} has values and no item in the report")
        else:
            least = middle = greatest = "not measured"
            source = f"{row.bench}, no run"
            if item is not None:
                if item["status"] == "pass":
                    raise DatasheetError(f"{run}: row {row.name} passed with no value")
                status, said = "not measured", item["text"]
            elif note is not None:
                status, said = "not measured", note.split(":", 1)[1].strip()
            else:
                status, said = "not in this run", "the run folder has no item for this row, so the run predates it"

        condition = row.about + (f". {ROW_NOTES[row.name]}" if row.name in ROW_NOTES else "")
        lines.append(f"| {name} | {cell(condition)} | {row.limit()} | {least} | {middle} | {greatest} | {row.unit} "
                     f"| {source} | {status} |")
        if status != "met":
            reason = pending.get(f"{configuration_key}:spec:{row.name}")
            listed = f"signoff/pending: {reason.rstrip('.')}." if reason else "It is not on signoff/pending."
            open_rows.append(f"- {row.name}, {status}: {said.rstrip('.')}. {listed}")
    return lines, open_rows


def characteristics(config, run, core_config, core_run, pending):
    lines = ["| Row | Condition | Limit | Least | Typical (tt) | Greatest | Unit | Runs | Status |",
             "|---|---|---|---|---|---|---|---|---|"]
    body, open_rows = row_lines(config, run, pending, "husk")
    lines += body
    if core_run:
        body, core_open = row_lines(core_config, core_run, pending, "husk_core")
        lines += body
        open_rows += core_open
    lines.append("")
    source = f"Rows of signoff/husk.toml from {run}"
    source += f", and of signoff/husk_core.toml from {core_run}." if core_run else "."
    lines.append(source + " Least and greatest are over every corner, code and sample of the row.")
    if open_rows:
        lines += ["", "Rows not met:", ""] + open_rows
    return lines


PRINTED = (
    # (figure, unit, bench, log, corners, trim, description)
    ("supply_ua", "uA", "recv", "run.log", CORNERS, None, "Receive-mode supply current, 2xVDD host clock"),
    ("xo_max_mv", "mV", "recv", "run.log", CORNERS, None, "Highest level of XO in receive mode"),
    ("supply_ua", "uA", "osc", "command.log", ("tt",), 4, "Supply current in oscillation, code 4"),
    ("amplitude_ua", "uA", "osc", "command.log", ("tt",), 4, "Motional current amplitude, code 4"),
    ("xi_swing_mv", "mV", "osc", "command.log", ("tt",), 4, "XI swing around its DC level, code 4"),
)


def printed_lines(run):
    lines = ["| Figure | tt | ss_cold | ff_hot | Unit | Runs |", "|---|---|---|---|---|---|"]
    for name, unit, bench, log, corners, trim, description in PRINTED:
        cells = []
        for corner in CORNERS:
            if corner not in corners:
                cells.append("not run")
                continue
            folder = find_run(run, bench, corner, trim)
            check_extracted(folder)
            cells.append(number(printed_figure(folder / log, name), unit))
        at = ", ".join(corners) + (f", code {trim}" if trim is not None else "")
        lines.append(f"| {description} | {' | '.join(cells)} | {unit} | {bench} ({name}), {at}, extracted |")
    lines += ["", f"Figures that the benches print and no row judges, from {run}."]
    return lines


MODEL_FIGURES = (
    # (figure, unit, description)
    ("nres_model_ohm", "Ohm", "Negative resistance at 4 MHz, code 0, model"),
    ("nres_ac_ohm", "Ohm", "Negative resistance at 4 MHz, code 0, transistors (.ac)"),
    ("nres_error_pct", "%", "Model against transistors, code 0"),
    ("gm_us", "uS", "Amplifier transadmittance XI to XO, code 0, magnitude"),
    ("gm_phase_deg", "degree", "Amplifier transadmittance XI to XO, code 0, phase"),
    ("gds_us", "uS", "Output conductance at XO, code 0"),
    ("c1_pf", "pF", "C1, XI to ground, board load included"),
    ("c2_pf", "pF", "C2, XO to ground, board load included"),
    ("c3_pf", "pF", "C3, XI to XO, C0 included"),
    ("rail_c_pf", "pF", "Amplifier rail bypass, from the rail's .ac swing"),
    ("gm_crit_us", "uS", "Critical transadmittance for Rm"),
    ("nres_max_ohm", "Ohm", "Largest negative resistance over gm"),
    ("pulling_ppm", "ppm", "Oscillation frequency above fs, code 0"),
    ("power_code0_uw", "uW", "Power at code 0, operating point"),
    ("power_code4_uw", "uW", "Power at code 4, operating point"),
    ("power_code7_uw", "uW", "Power at code 7, operating point"),
    ("amplitude_code0_ua", "uA", "Steady motional current amplitude, code 0"),
    ("amplitude_code4_ua", "uA", "Steady motional current amplitude, code 4"),
    ("amplitude_code7_ua", "uA", "Steady motional current amplitude, code 7"),
    ("tau_code0_ms", "ms", "Envelope time constant 2 Lm / (-R - Rm), code 0"),
    ("startup_code0_ms", "ms", "Start-up from the noise seed to 90% amplitude, code 0"),
    ("startup_code4_ms", "ms", "Start-up from the noise seed to 90% amplitude, code 4"),
    ("startup_code7_ms", "ms", "Start-up from the noise seed to 90% amplitude, code 7"),
    ("startup_max_ms", "ms", "Start-up, longest over codes 0, 4 and 7"),
    ("phase_noise_1k_code4_dbc", "dBc/Hz", "Phase noise at 1 kHz, code 4 (estimate)"),
    ("phase_noise_100k_code4_dbc", "dBc/Hz", "Phase noise at 100 kHz, code 4 (estimate)"),
    ("noise_factor_code4", "", "Leeson noise factor F, code 4 (estimate)"),
    ("flicker_corner_code4_khz", "kHz", "Gain pair's flicker corner, code 4"),
    ("jitter_code0_ps", "ps",
     "RMS period jitter at XC from SQIN and the oscillator, code 0 (estimate, NAND and inverter left out)"),
    ("jitter_code4_ps", "ps",
     "RMS period jitter at XC from SQIN and the oscillator, code 4 (estimate, NAND and inverter left out)"),
    ("jitter_code7_ps", "ps",
     "RMS period jitter at XC from SQIN and the oscillator, code 7 (estimate, NAND and inverter left out)"),
    ("rhigh_noise_ratio", "", "rhigh noise density over 4 k T R in .noise"),
)

SEEDED_FIGURES = (
    ("model_im_ua", "uA", "model's steady amplitude, the seed"),
    ("balance_im_ua", "uA", "energy balance's amplitude"),
    ("model_im_error_pct", "%", "model against balance"),
    ("residual_ohm", "Ohm", "residual growth of the seeded run"),
    ("xtal_loss_ohm", "Ohm", "numerical loss of the crystal alone"),
)


def model_lines(config, run):
    if "model" not in config.benches:
        return ["The configuration has no model bench."]
    lines = ["| Figure | tt | ss_cold | ff_hot | Unit |", "|---|---|---|---|---|"]
    folders = {corner: run_folder(run, "model", corner) for corner in CORNERS}
    pending = read_pending()
    stops = {}
    for corner, folder in folders.items():
        check_extracted(folder)
        stop = accept_stop(folder, pending, config, "model")
        if stop:
            stops[corner] = stop
    for name, unit, description in MODEL_FIGURES:
        cells = ["not measured" if corner in stops else number(printed_figure(folders[corner] / "command.log", name), unit)
                 for corner in CORNERS]
        lines.append(f"| {description} | {' | '.join(cells)} | {unit} |")
    lines += ["", f"Model bench, tt, ss_cold and ff_hot, extracted netlist, from {run}."]
    lines += [f"At {corner} the model bench stopped ({cell(stop)}), so its figures there are not measured; "
              "signoff/pending says why." for corner, stop in stops.items()]
    return lines


def seeded_lines(run):
    lines = ["| Run | " + " | ".join(description for _, _, description in SEEDED_FIGURES) + " |",
             "|---" * (len(SEEDED_FIGURES) + 1) + "|"]
    for corner, code in [(corner, code) for corner in CORNERS for code in (0, 7)] + [("tt", 4)]:
        folder = find_run(run, "osc", corner, code)
        check_extracted(folder)
        cells = [f"{number(printed_figure(folder / 'command.log', name), unit)} {unit}"
                 for name, unit, _ in SEEDED_FIGURES]
        lines.append(f"| {corner}, code {code} | {' | '.join(cells)} |")
    return lines + ["", f"Osc bench, extracted netlist, from {run}."]


def pending_lines(pending, keys_shown):
    lines = ["| Entry | Reason |", "|---|---|"]
    lines += [f"| {key} | {cell(reason)} |" for key, reason in pending.items() if key not in keys_shown]
    return lines + ["", "From signoff/pending."]


# datasheet blocks

def block_markers(name):
    return (f"<!-- block {name}: generated by doc/plots.py, do not edit -->",
            f"<!-- end of block {name} -->")


def replace_block(text, name, lines):
    start, end = block_markers(name)
    if text.count(start) != 1 or text.count(end) != 1 or text.index(start) > text.index(end):
        raise DatasheetError(f"{DATASHEET}: block {name} wants exactly one pair of marker lines")
    before, rest = text.split(start, 1)
    after = rest.split(end, 1)[1]
    return before + start + "\n" + "\n".join(lines) + "\n" + end + after


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of a finished `signoff run signoff/husk.toml`")
    parser.add_argument("--core", help="folder of a finished `signoff run signoff/husk_core.toml`")
    parser.add_argument("--seeded", help="run folder for the seeded oscillation waveform, if not RUN")
    parser.add_argument("--datasheet", default=str(DATASHEET))
    arguments = parser.parse_args(argv)

    try:
        run = Path(arguments.run)
        for needed in (run / "report.json", run / "spec/values.csv"):
            if not needed.is_file():
                raise DatasheetError(f"{needed}: no such file")
        config = read_config(CONFIG)
        core_config = read_config(CORE_CONFIG) if arguments.core else None
        pending = read_pending()
        datasheet = Path(arguments.datasheet)
        try:
            text = datasheet.read_text()
        except OSError as error:
            raise DatasheetError(f"{datasheet}: {error.strerror}") from None

        text = replace_block(text, "characteristics",
                             characteristics(config, run, core_config, arguments.core, pending))
        text = replace_block(text, "printed", printed_lines(run))
        text = replace_block(text, "model", model_lines(config, run))
        text = replace_block(text, "seeded", seeded_lines(run))
        rows = [f"husk:spec:{row.name}" for row in config.rows]
        rows += [f"husk_core:spec:{row.name}" for row in core_config.rows] if core_config else []
        text = replace_block(text, "pending", pending_lines(pending, set(rows)))

        plt = pyplot()
        for index, (name, plot) in enumerate(PLOTS, 1):
            source, label = run, f"run folder {run}"
            if name == "oscillation" and arguments.seeded:
                source = Path(arguments.seeded)
                label = f"run folder {source}, a run of the osc bench apart from the sign-off run"
            png = datasheet.parent / f"{name}.png"
            caption = plot(plt, config, source, png, label)
            if caption is None:
                lines = ["The model bench does not exist yet, so this curve is not drawn."]
            else:
                lines = [f"![{name}]({png.name})", "",
                         f"*Figure {index}. {caption} Generated by doc/plots.py.*"]
            text = replace_block(text, f"figure_{name}", lines)
            print(f"{name}: " + (f"wrote {png}" if caption else "no model bench, not drawn"))

        datasheet.write_text(text)
        print(f"wrote {datasheet}")
    except (DatasheetError, raw.RawError) as error:
        print(f"plots.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
