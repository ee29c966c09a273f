import subprocess
import sys
from pathlib import Path

import pytest

from husk import raw, stress

ROOT = Path(__file__).parent.parent
VDD = 1.2


def cli(*arguments):
    return subprocess.run([sys.executable, "-m", "husk.stress", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def summary(records):
    return [(record.device, record.pair, round(record.worst_v, 4), round(record.time_s * 1e9, 3)) for record in records]


# known answers

def test_known_ramp(simulate):
    records = stress.extract(*simulate("ramp.sp"))
    assert len(records) == 1
    record = records[0]
    assert (record.device, record.model, record.pair) == ("xramp", "sg13_lv_nmos", "gb")
    assert record.worst_v == pytest.approx(2.0, abs=1e-6)
    assert record.time_s == pytest.approx(1e-6, abs=1e-12)


@pytest.mark.parametrize("case", ["order_ab.sp", "order_ba.sp"])
def test_worst_found_in_both_orders(simulate, case):
    records = stress.extract(*simulate(case))
    assert summary(records) == [("xcell.xa", "gd", 1.4, 1000.0), ("xcell.xb", "gs", 1.1, 1500.0)]
    assert stress.worst(records).device == "xcell.xa"
    assert stress.worst(records[::-1]).device == "xcell.xa"
    assert [record.kind for record in records] == ["nmos", "pmos"]


def test_gate_on_xi_is_flagged(simulate):
    records = stress.extract(*simulate("xi_inverter.sp"))
    flagged = {record.device for record in records if record.worst_v > VDD + 0.1}
    assert flagged == {"xflag.xmn", "xflag.xmp"}
    assert stress.worst(records).worst_v == pytest.approx(2.4, abs=0.05)
    assert stress.extract(*simulate("xi_inverter.sp"), top="xsafe")[0].worst_v < VDD + 0.1


def test_cli_prints_table(simulate):
    result_raw, deck = simulate("order_ab.sp")
    done = cli(result_raw, deck)
    assert done.returncode == 0, done.stderr
    rows = [line.split() for line in done.stdout.splitlines()[1:]]
    assert rows[0][:4] == ["xcell.xa", "sg13_lv_nmos", "gd", "1.4000"]


# broken inputs

@pytest.mark.parametrize("keep", [0.5, "header", -1])
def test_truncated_raw_fails(simulate, tmp_path, keep):
    result_raw, deck = simulate("ramp.sp")
    blob = result_raw.read_bytes()
    if keep == "header":
        cut = blob.index(b"Variables:") + 5
    elif keep == -1:
        cut = len(blob) - 1
    else:
        cut = int(len(blob) * keep)
    short = tmp_path / "short.raw"
    short.write_bytes(blob[:cut])
    with pytest.raises(raw.RawError):
        stress.extract(short, deck)
    done = cli(short, deck)
    assert done.returncode != 0 and "error" in done.stderr and not done.stdout


@pytest.mark.parametrize("old, new", [(b"No. Points: ", b"No. Points: x"), (b"Flags: real", b"Flags: odd"),
                                      (b"No. Variables: ", b"No. Variables: 1")])
def test_garbled_raw_fails(simulate, tmp_path, old, new):
    result_raw, deck = simulate("ramp.sp")
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(result_raw.read_bytes().replace(old, new, 1))
    with pytest.raises(raw.RawError):
        stress.extract(garbled, deck)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(raw.RawError):
        stress.extract(tmp_path / "none.raw", ROOT / "tests" / "cases" / "ramp.sp")
    assert cli(tmp_path / "none.raw", ROOT / "tests" / "cases" / "ramp.sp").returncode != 0


def test_terminal_not_in_raw_fails(simulate, tmp_path):
    result_raw, deck = simulate("ramp.sp")
    other = tmp_path / "other.sp"
    other.write_text(deck.read_text().replace("Xramp d g s 0", "Xramp d g elsewhere 0"))
    with pytest.raises(raw.RawError, match="elsewhere"):
        stress.extract(result_raw, other)


def test_second_transient_plot_fails(tmp_path):
    plot = ("Title: two runs\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 2\n"
            "Variables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n 0\t0\n\t0.5\n\n 1\t1e-9\n\t0.7\n\n")
    path = tmp_path / "two.raw"
    path.write_text(plot)
    only = raw.read(path)[0]
    assert list(only.voltage("a")) == [0.5, 0.7] and list(only.vector("TIME")) == [0, 1e-9]
    path.write_text(plot * 2)
    with pytest.raises(raw.RawError, match="2 transient plots"):
        stress._transient(path)


# netlist reading

def test_netlist_syntax(tmp_path):
    (tmp_path / "libs.tech").mkdir()
    (tmp_path / "libs.tech" / "models.lib").write_text(".bogus card that must not be read\n")
    (tmp_path / "cells.spice").write_text(
        "* cells\n"
        ".subckt inner P Q w=1u\n"
        "XM1 q P n1 gnd sg13_lv_nmos w={w} l=0.13u $ first\n"
        "xm2 n1 vbias\n"
        "+ Q sub sg13_lv_pmos\n"
        "* comment between lines\n"
        "+ w = 2u  ; continued\n"
        "M3 P n1 0 0 ideal_nmos\n"
        "Xr P n1 gnd rhigh w=0.5u l=10u b=0\n"
        ".ends inner\n")
    deck = tmp_path / "deck.sp"
    deck.write_text(
        ".subckt title_line_is_not_read\n"
        ".lib /no/such/kit/cornerMOSlv.lib mos_tt\n"
        f".include {tmp_path / 'libs.tech' / 'models.lib'}\n"
        ".include cells.spice\n"
        ".global VBIAS\n"
        "XTop A B inner params: w=3u // outer\n"
        ".control\n"
        "anything at all\n"
        ".endc\n"
        ".tran 1n 10n\n"
        ".end\n"
        "not read after .end\n")
    found = [(device.path, device.model, device.nodes) for device in stress.devices(stress.read_netlist(deck))]
    assert found == [("xtop.xm1", "sg13_lv_nmos", ("b", "a", "xtop.n1", "0")),
                     ("xtop.xm2", "sg13_lv_pmos", ("xtop.n1", "vbias", "b", "xtop.sub")),
                     ("xtop.m3", "ideal_nmos", ("a", "xtop.n1", "0", "0"))]


@pytest.mark.parametrize("body, message", [
    (".bogus card\nXm d g s b sg13_lv_nmos\n", "not understood"),
    ("Nosdi d g s b psp\n", "not understood"),
    ("Xu a b undefined_cell\n", "not defined"),
    ("Xm d g s sg13_lv_nmos w=1u\n", "d g s b"),
    (".subckt open a\nXm a a a a sg13_lv_nmos\n", "no .ends"),
    (".include missing.spice\n", "not found"),
    ("R1 a 0 1k\n", "no MOS"),
])
def test_netlist_errors(tmp_path, body, message):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n" + body + ".end\n")
    with pytest.raises(stress.NetlistError, match=message):
        stress.extract(tmp_path / "unused.raw", deck)
    done = cli(tmp_path / "unused.raw", deck)
    assert done.returncode != 0 and message in done.stderr


# block membership: by instance path on the schematic, by the block's net prefix on the flat extracted core

def record_at(device, *nodes):
    return stress.DeviceStress(device=device, model="sg13_lv_pmos", worst_v=1.0, pair="gd", time_s=0.0, nodes=nodes)


@pytest.mark.parametrize("record, inside", [
    (record_at("xdut.xalc.xpair_xp", "xdut.xalc.det", "xdut.xp", "xdut.xalc.vcs", "xdut.xalc.vcs"), True),
    (record_at("xdut.x24", "xdut.xalc_det", "xdut.xalc_g", "xdut.xalc_vcs", "xdut.xalc_vcs"), True),
    (record_at("xdut.x13", "xdut.xamp_d_2x", "xdut.pamp", "vdd", "vdd"), False),
    (record_at("xdut.xalcx.xa", "xdut.xalcx_n", "xdut.xp", "0", "0"), False),
    (record_at("xdut.xamp.xmn", "xo", "xdut.xp", "0", "0"), False),
])
def test_block_membership(record, inside):
    assert stress.in_block(record, "xdut", "alc") is inside
