"""Negative resistance of the Pierce amplifier, from .ac data or from the three-point equations."""

import argparse
import math
import sys

import numpy as np

from husk import raw


def three_point_voltages(gm, gds, c1, c2, c3, freq):
    """V(XI) and V(XO) of the three-point network for a 1 A test current into XI and out of XO.

    gm pulls gm * V(XI) out of XO, gds loads XO, C1 and C2 go from XI and XO to ground
    and C3 bridges them. gm may be complex.
    """
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    y11 = s * (c1 + c3)
    y12 = -s * c3
    y21 = gm - s * c3
    y22 = s * (c2 + c3) + gds
    determinant = y11 * y22 - y12 * y21
    return (y22 + y12) / determinant, (-y21 - y11) / determinant


def three_point_impedance(gm, gds, c1, c2, c3, freq):
    """Impedance between XI and XO of the three-point network, by nodal analysis."""
    v_xi, v_xo = three_point_voltages(gm, gds, c1, c2, c3, freq)
    return v_xi - v_xo


def negative_resistance(gm, gds, c1, c2, c3, freq):
    return -np.real(three_point_impedance(gm, gds, c1, c2, c3, freq))


def negative_resistance_closed(gm, c1, c2, c3, freq):
    """-Re(Z) with no output conductance.

    From "Radiation-tolerant voltage-controlled crystal oscillator (VCXO) in 130 nm CMOS for
    PLLs in high energy physics experiments", Section IV.B:
    -R = gm C1 C2 / ((gm C3)^2 + w^2 (C1 C2 + C1 C3 + C2 C3)^2).
    """
    omega = 2 * math.pi * freq
    series = c1 * c2 + c1 * c3 + c2 * c3
    return gm * c1 * c2 / ((gm * c3) ** 2 + omega ** 2 * series ** 2)


def critical_gm(rm, c1, c2, c3, freq):
    """Least gm whose negative resistance equals the motional resistance rm.

    Equation 4 of the same reference and section gives the small-gm form
    gm_crit = w^2 Rm (C1 C2 + C1 C3 + C2 C3)^2 / (C1 C2). Here we keep the (gm C3)^2 term
    and take the lower root, which is point A of that section. No root means rm exceeds
    the largest negative resistance the network can give.
    """
    omega = 2 * math.pi * freq
    series = c1 * c2 + c1 * c3 + c2 * c3
    if c3 == 0:
        return omega ** 2 * rm * series ** 2 / (c1 * c2)
    a, b, c = rm * c3 ** 2, -c1 * c2, rm * omega ** 2 * series ** 2
    discriminant = b * b - 4 * a * c
    if discriminant < 0:
        raise ValueError(f"{rm} ohm is above the largest negative resistance, {max_negative_resistance(c1, c2, c3, freq):.4g} ohm")
    return (-b - math.sqrt(discriminant)) / (2 * a)


def max_negative_resistance(c1, c2, c3, freq):
    """Peak of the closed form, reached at gm = w (C1 C2 + C1 C3 + C2 C3) / C3."""
    omega = 2 * math.pi * freq
    return c1 * c2 / (2 * omega * c3 * (c1 * c2 + c1 * c3 + c2 * c3))


def from_ac(raw_path, plus, minus, freq):
    """-Re(V(plus) - V(minus)) at freq, for a deck whose 1 A ac source pushes current into plus."""
    plots = [plot for plot in raw.read(raw_path) if plot.names[0].lower() == "frequency"]
    if len(plots) != 1:
        raise raw.RawError(f"{raw_path}: {len(plots)} ac plots, where exactly one is read")
    plot = plots[0]
    if not plot.is_complex:
        raise raw.RawError(f"{raw_path}: the ac plot is not complex")

    frequency = np.real(plot.scale)
    impedance = plot.voltage(plus) - plot.voltage(minus)
    if not np.all(np.isfinite(impedance)) or np.any(np.diff(frequency) <= 0):
        raise raw.RawError(f"{raw_path}: the ac data is not finite or not rising in frequency")
    if not frequency[0] <= freq <= frequency[-1]:
        raise raw.RawError(f"{raw_path}: {freq:g} Hz is outside the sweep, {frequency[0]:g} to {frequency[-1]:g} Hz")
    return -float(np.interp(freq, frequency, np.real(impedance)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m husk.nres", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    ac = commands.add_parser("ac", help="from an ngspice .ac raw file")
    ac.add_argument("raw")
    ac.add_argument("--plus", required=True, help="node the test current enters")
    ac.add_argument("--minus", required=True, help="node the test current leaves")
    ac.add_argument("--freq", required=True, type=float, help="Hz")
    arguments = parser.parse_args(argv)

    try:
        value = from_ac(arguments.raw, arguments.plus, arguments.minus, arguments.freq)
    except raw.RawError as error:
        print(f"husk.nres: error: {error}", file=sys.stderr)
        return 1
    print(f"neg_res_ohm = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
