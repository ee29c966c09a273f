import importlib.util
from pathlib import Path

import pytest

from husk import stress

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"

_spec = importlib.util.spec_from_file_location("plots", ROOT / "doc/plots.py")
plots = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(plots)


def edited(tmp_path, case, old, new):
    text = (CASES / case).read_text()
    assert old in text
    path = tmp_path / case
    path.write_text(text.replace(old, new, 1))
    return path


# bench logs

def test_printed_figure():
    assert plots.printed_figure(CASES / "plots_command.log", "power_uw") == 16.1135
    assert plots.printed_figure(CASES / "plots_command.log", "xtal_loss_ohm") == -1.50793


def test_printed_figure_missing_line_fails():
    with pytest.raises(plots.DatasheetError, match="no line 'power_mw = ...'"):
        plots.printed_figure(CASES / "plots_command.log", "power_mw")


@pytest.mark.parametrize("garbled", ["power_uw = 16.11x35", "power_uw =", "power_uw = nan", "power_uw = 16.1 uW"])
def test_printed_figure_garbled_line_fails(tmp_path, garbled):
    path = edited(tmp_path, "plots_command.log", "power_uw = 16.1135", garbled)
    with pytest.raises(plots.DatasheetError):
        plots.printed_figure(path, "power_uw")


def test_printed_figure_twice_fails(tmp_path):
    path = edited(tmp_path, "plots_command.log", "power_uw = 16.1135", "power_uw = 16.1135\npower_uw = 17.2")
    with pytest.raises(plots.DatasheetError, match="2 lines"):
        plots.printed_figure(path, "power_uw")


# signoff's values

def test_values():
    values = plots.read_values(CASES / "plots_values.csv")
    assert [value.value for value in values["neg_res"]] == [361.766, 262.244]
    assert values["osc_duty"][0].trim == 0 and values["neg_res_mismatch"][0].sample == 5


@pytest.mark.parametrize("old, new", [("unit,netlist", "unit"), ("row,where", "name,where")])
def test_values_missing_column_fails(tmp_path, old, new):
    with pytest.raises(plots.DatasheetError, match="no column"):
        plots.read_values(edited(tmp_path, "plots_values.csv", old, new))


@pytest.mark.parametrize("old, new", [("262.244", "262.2.44"), ("262.244", ""), (",ohm,schematic\nosc", ",ohm\nosc"),
                                      ("tt trim=0", "tt trim=zero")])
def test_values_garbled_fails(tmp_path, old, new):
    with pytest.raises(plots.DatasheetError):
        plots.read_values(edited(tmp_path, "plots_values.csv", old, new))


@pytest.mark.parametrize("where, folder", [("ss_cold", "ss_cold"), ("tt trim=4", "tt_trim_4"),
                                           ("tt trim=4.0", "tt_trim_4.0"), ("tt trim=0 sample 5", "tt_trim_0_sample_5"),
                                           ("tt sample 8", "tt_sample_8"),
                                           ("tt hold=720n sample 3", "tt_hold_720n_sample_3")])
def test_folder_names(where, folder):
    assert plots.folder_name(where) == folder


def test_mismatch_row_takes_nominal_run_of_full_length():
    row = plots.Row("recv_stress_mismatch", "recv.stress_margin_mv", "mV", "", 0, None, False, 8)
    samples = [plots.Value(row.name, "tt hold=720n sample 1", 21.5, "mV"),
               plots.Value(row.name, "tt hold=720n sample 2", 23.0, "mV")]
    values = {row.name: samples, "recv_stress": [plots.Value("recv_stress", "ss_cold", 25.5, "mV"),
                                                 plots.Value("recv_stress", "tt", 22.4, "mV")]}
    figures = {row.name: row.figure, "recv_stress": row.figure}
    assert plots.typical(row, samples, values, figures) == "22.4 (nominal)"
    assert plots.runs_text("recv", samples, "extracted") == "recv, tt, 2 samples, host runs of 720ns, extracted"


# waveform columns

def test_columns():
    data = plots.read_columns(CASES / "plots_seeded.txt", ["time", "v(xo)"])
    assert data["time"][1] == pytest.approx(8.333e-12)
    assert data["v(xo)"][0] == pytest.approx(0.43702430575)


def test_missing_column_fails(tmp_path):
    path = edited(tmp_path, "plots_seeded.txt", "v(xo)", "")
    with pytest.raises(plots.DatasheetError, match=r"no column v\(xo\)"):
        plots.read_columns(path, ["time", "v(xi)", "v(xo)", "v(xc)"])


@pytest.mark.parametrize("old, new", [("4.3700522393e-01", ""), ("4.3700522393e-01", "4.37005Z2393e-01")])
def test_garbled_row_fails(tmp_path, old, new):
    with pytest.raises(plots.DatasheetError):
        plots.read_columns(edited(tmp_path, "plots_seeded.txt", old, new), ["time", "v(xo)"])


# netlist and device classes

def test_extracted_check(tmp_path):
    (tmp_path / "cells.spice").write_text("* The cells of bench nres\n* husk_core, extracted by the project\n")
    assert plots.check_extracted(tmp_path) == "extracted"
    (tmp_path / "cells.spice").write_text("* The cells of bench nres\n* husk_core\n")
    with pytest.raises(plots.DatasheetError, match="not the extracted core"):
        plots.check_extracted(tmp_path)
    with pytest.raises(plots.DatasheetError):
        plots.check_extracted(tmp_path / "nowhere")


@pytest.mark.parametrize("nodes, kind", [
    (("xi", "vdd", "xdut.xp", "0"), "pass devices MN1, MP1"),
    (("xdut.xp", "xdut.xtolerant_gate", "xi", "xdut.xtolerant_fnw"), "pass devices MN1, MP1"),
    (("xdut.xtolerant_fnw", "xi", "vdd", "xdut.xtolerant_fnw"), "well switches"),
    (("xdut.xtolerant_gate", "xi", "xdut.xtolerant_gate_low", "xdut.xtolerant_fnw"), "MP1 gate switches"),
    (("xdut.xp", "xdut.xtolerant_keepb", "vdd", "vdd"), "keeper and boost"),
    (("xdut.xtolerant_detb", "xdut.xtolerant_gate_low", "0", "0"), "arming, restore, host memory"),
    (("xo", "xdut.xp", "0", "0"), "amplifier and DAC"),
    (("0", "xdut.xamp_vrail", "0", "0"), "amplifier and DAC"),
    (("xdut.xp", "xdut.recv", "xdut.xsquarer_sqin", "0"), "squarer"),
    (("xdut.pbias", "xdut.pbias", "vdd", "vdd"), "bias"),
    (("xdut.pamp", "xdut.pamp", "vdd", "vdd"), "amplitude regulation"),
    (("xdut.xalc_det", "xdut.xalc_g", "xdut.xalc_vcs", "xdut.xalc_vcs"), "amplitude regulation"),
    (("xdut.xtolerant.keepb", "xdut.xtolerant.arm", "vdd", "vdd"), "keeper and boost"),
    (("vdd", "vdd", "vdd", "vdd"), None),
])
def test_device_class(nodes, kind):
    assert plots.device_class(nodes) == kind


def test_unknown_net_fails():
    with pytest.raises(plots.DatasheetError, match="no stress class"):
        plots.device_class(("xdut.net_186_31_302_64", "vdd", "0", "0"))


def one_of_each_class(worst_v):
    nodes = [("xi", "vdd", "xdut.xp", "0"), ("xdut.xtolerant_fnw", "xi", "vdd", "xdut.xtolerant_fnw"),
             ("xdut.xtolerant_gate", "xi", "xdut.xtolerant_gate_low", "xdut.xtolerant_fnw"),
             ("xdut.xp", "xdut.xtolerant_keepb", "vdd", "vdd"),
             ("xdut.xtolerant_det", "xdut.xtolerant_detb", "0", "0"), ("xo", "xdut.xp", "0", "0"),
             ("xc", "xdut.xsquarer_ndo", "0", "0"), ("xdut.pbias", "xdut.pbias", "vdd", "vdd"),
             ("xdut.xalc_det", "xdut.xalc_g", "xdut.xalc_vcs", "xdut.xalc_vcs")]
    return [stress.DeviceStress(f"xdut.x{index}", "sg13_lv_nmos", worst_v, "gs", 0.0, nodes=terminals)
            for index, terminals in enumerate(nodes)]


@pytest.mark.parametrize("order", [1, -1])
def test_class_worst_in_both_orders(order):
    records = one_of_each_class(1.0)
    records += [stress.DeviceStress("xdut.x100", "sg13_lv_nmos", 1.25, "gd", 1e-9, nodes=("xo", "xdut.xp", "0", "0")),
                stress.DeviceStress("xdut.x101", "sg13_lv_pmos", 1.1, "gs", 2e-9,
                                    nodes=("xo", "xdut.xp", "vdd", "vdd"))]
    worst = plots.class_worst(records[::order], "case")
    assert worst["amplifier and DAC"] == 1.25
    assert worst["squarer"] == 1.0


def test_class_worst_missing_class_fails():
    records = [record for record in one_of_each_class(1.0) if record.nodes[0] != "xc"]
    with pytest.raises(plots.DatasheetError, match="no device in class squarer"):
        plots.class_worst(records, "case")


# the datasheet's blocks

def test_block_markers():
    start, end = plots.block_markers("printed")
    text = f"intro\n{start}\nold\n{end}\nafter\n"
    assert plots.replace_block(text, "printed", ["new"]) == f"intro\n{start}\nnew\n{end}\nafter\n"
    with pytest.raises(plots.DatasheetError, match="marker lines"):
        plots.replace_block(text.replace(end, ""), "printed", ["new"])
    with pytest.raises(plots.DatasheetError, match="marker lines"):
        plots.replace_block(text, "characteristics", ["new"])


def test_stopped_model_run_needs_a_pending_row(tmp_path):
    config = plots.read_config(plots.CONFIG)
    (tmp_path / "command.log").write_text("nres_ac_ohm = 300\nmodel: XI's mean is still moving\n")
    assert plots.accept_stop(tmp_path, {"husk:spec:model_agreement": "why"}, config, "model").startswith("model:")
    with pytest.raises(plots.DatasheetError, match="none of its rows is on signoff/pending"):
        plots.accept_stop(tmp_path, {"husk:spec:recv_stress": "why"}, config, "model")
    (tmp_path / "command.log").write_text("nres_model_ohm = 300\n")
    assert plots.accept_stop(tmp_path, {}, config, "model") is None
