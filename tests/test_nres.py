import re
import subprocess
import sys
from pathlib import Path

import pytest

from husk import nres, raw

ROOT = Path(__file__).parent.parent
C1, C2, C3, FREQ = 22e-12, 22e-12, 3.5e-12, 4e6


def cli(*arguments):
    return subprocess.run([sys.executable, "-m", "husk.nres", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def figure(done):
    assert done.returncode == 0, done.stderr
    match = re.fullmatch(r"neg_res_ohm = (\S+)\n", done.stdout)
    assert match, done.stdout
    return float(match[1])


# three-point equations

def test_known_answer():
    # w = 2.5133e7 rad/s, C1C2 + C1C3 + C2C3 = 638e-24 F^2, so
    # -R = 1e-4 * 484e-24 / ((3.5e-16)^2 + 6.3165e14 * 4.0704e-43) = 188.16 Ohm
    assert nres.negative_resistance(100e-6, 0, C1, C2, C3, FREQ) == pytest.approx(188.16, rel=0.005)
    assert nres.negative_resistance_closed(100e-6, C1, C2, C3, FREQ) == pytest.approx(188.16, rel=0.005)


@pytest.mark.parametrize("gm", [1e-6, 30e-6, 120e-6, 1e-3, 10e-3])
def test_nodal_matches_closed_form(gm):
    assert nres.negative_resistance(gm, 0, C1, C2, C3, FREQ) == pytest.approx(
        nres.negative_resistance_closed(gm, C1, C2, C3, FREQ), rel=1e-9)


def test_critical_gm_and_peak():
    gm = nres.critical_gm(35, C1, C2, C3, FREQ)
    assert gm == pytest.approx(18.6e-6, rel=0.005)
    assert nres.negative_resistance(gm, 0, C1, C2, C3, FREQ) == pytest.approx(35, rel=1e-9)
    assert nres.max_negative_resistance(C1, C2, C3, FREQ) == pytest.approx(4312, rel=0.005)
    with pytest.raises(ValueError):
        nres.critical_gm(5000, C1, C2, C3, FREQ)


def test_output_conductance_lowers_negative_resistance():
    assert nres.negative_resistance(100e-6, 5e-6, C1, C2, C3, FREQ) < nres.negative_resistance(100e-6, 0, C1, C2, C3, FREQ)


# from .ac data

def test_ac_deck_matches_equation(simulate):
    result_raw, _ = simulate("three_point.sp")
    expected = nres.negative_resistance(100e-6, 5e-6, C1, C2, C3, FREQ)
    assert figure(cli("ac", result_raw, "--plus", "xi", "--minus", "xo", "--freq", FREQ)) == pytest.approx(expected, rel=0.01)
    assert figure(cli("ac", result_raw, "--plus", "xo", "--minus", "xi", "--freq", FREQ)) == pytest.approx(-expected, rel=0.01)
    assert figure(cli("ac", result_raw, "--plus", "ra", "--minus", "rb", "--freq", FREQ)) == pytest.approx(-150, rel=0.001)

    plot = raw.read(result_raw)[0]
    swept = plot.scale.real
    impedance = plot.voltage("xi") - plot.voltage("xo")
    assert impedance == pytest.approx(nres.three_point_impedance(100e-6, 5e-6, C1, C2, C3, swept), rel=1e-3)


@pytest.mark.parametrize("arguments", [
    ["--plus", "nowhere", "--minus", "xo", "--freq", FREQ],
    ["--plus", "xi", "--minus", "xo", "--freq", 20e6],
    ["--plus", "xi", "--minus", "xo"],
])
def test_bad_request_fails(simulate, arguments):
    result_raw, _ = simulate("three_point.sp")
    done = cli("ac", result_raw, *arguments)
    assert done.returncode != 0 and "neg_res_ohm" not in done.stdout


def test_cut_ac_raw_fails(simulate, tmp_path):
    result_raw, _ = simulate("three_point.sp")
    short = tmp_path / "short.raw"
    short.write_bytes(result_raw.read_bytes()[:-100])
    done = cli("ac", short, "--plus", "xi", "--minus", "xo", "--freq", FREQ)
    assert done.returncode != 0 and "cut short" in done.stderr and not done.stdout


def test_missing_raw_fails(tmp_path):
    done = cli("ac", tmp_path / "none.raw", "--plus", "xi", "--minus", "xo", "--freq", FREQ)
    assert done.returncode != 0 and not done.stdout


@pytest.mark.parametrize("scale, flags, message", [("time", "real", "0 ac plots"), ("frequency", "real", "not complex")])
def test_not_ac_data_fails(tmp_path, scale, flags, message):
    path = tmp_path / "plain.raw"
    path.write_text(f"Title: plain\nPlotname: Some Analysis\nFlags: {flags}\nNo. Variables: 3\nNo. Points: 2\n"
                    f"Variables:\n\t0\t{scale}\t{scale}\n\t1\tv(xi)\tvoltage\n\t2\tv(xo)\tvoltage\n"
                    "Values:\n 0\t1e6\n\t1\n\t0\n\n 1\t1e7\n\t1\n\t0\n")
    with pytest.raises(raw.RawError, match=message):
        nres.from_ac(path, "xi", "xo", FREQ)
    assert cli("ac", path, "--plus", "xi", "--minus", "xo", "--freq", FREQ).returncode != 0
