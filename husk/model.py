"""Model of the HUSK Pierce oscillator: three-point network, start-up, amplitude, power and noise."""

import math
from dataclasses import dataclass, replace

import numpy as np

from husk import nres

BOLTZMANN = 1.380649e-23
TABLE_SCALE = 1e-12


class ModelError(ValueError):
    pass


def kelvin(celsius):
    return celsius + 273.15


def _finite(name, *values):
    for value in values:
        if not np.all(np.isfinite(value)):
            raise ModelError(f"{name} is not a finite number: {value!r}")


@dataclass(frozen=True)
class Crystal:
    rm: float = 35.0
    cm: float = 5e-15
    c0: float = 3e-12
    fs: float = 4e6

    def __post_init__(self):
        _finite("crystal", self.rm, self.cm, self.c0, self.fs)
        if min(self.rm, self.cm, self.fs) <= 0 or self.c0 < 0:
            raise ModelError(f"crystal values must be positive: {self}")

    @property
    def lm(self):
        return 1 / ((2 * math.pi * self.fs) ** 2 * self.cm)

    @property
    def q(self):
        return 2 * math.pi * self.fs * self.lm / self.rm


@dataclass(frozen=True)
class Network:
    """The three-point network at the crystal's pins.

    gm is the amplifier's transadmittance from XI to XO, complex, since the rail bypass and
    the tolerant input shift its phase at 4 MHz. gds is its output conductance, C1 and C2 go
    from XI and XO to ground, and C3 bridges them (the crystal's C0 included).
    """
    gm: complex
    gds: float
    c1: float
    c2: float
    c3: float

    def __post_init__(self):
        _finite("network", self.gm, self.gds, self.c1, self.c2, self.c3)
        if min(self.c1, self.c2) <= 0 or self.c3 < 0 or self.gds < 0 or self.gm == 0:
            raise ModelError(f"network values out of range: {self}")

    def with_gm(self, magnitude):
        """The same network with |gm| set and its phase kept."""
        return replace(self, gm=magnitude * self.gm / abs(self.gm))


def _bisect_rising(function, target, low, high, steps=50):
    """x in [low, high] where the rising function's value is target, by bisection; None if not bracketed."""
    if low > high or function(low) > target or function(high) < target:
        return None
    for _ in range(steps):
        middle = (low + high) / 2
        if function(middle) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def crossing_current(first, second, rm):
    """Where the negative resistance crosses rm between two (current, resistance) points,
    linear in resistance against log current."""
    (im_a, r_a), (im_b, r_b) = first, second
    share = (r_a - rm) / (r_a - r_b)
    return math.exp(math.log(im_a) + share * math.log(im_b / im_a))


# Three-point equations, "Radiation-tolerant voltage-controlled crystal oscillator (VCXO) in
# 130 nm CMOS for PLLs in high energy physics experiments", Section IV.B, solved by nodal
# analysis so that gds and a complex gm are kept.

def negative_resistance(network, freq):
    z = nres.three_point_impedance(network.gm, network.gds, network.c1, network.c2, network.c3, freq)
    return -np.real(z)


def peak_negative_resistance(network, freq, steps=80):
    """Largest negative resistance over |gm|, and the |gm| where it peaks (golden section in log gm)."""
    golden = (math.sqrt(5) - 1) / 2
    low, high = math.log(1e-8), math.log(1.0)
    for _ in range(steps):
        left = high - golden * (high - low)
        right = low + golden * (high - low)
        if negative_resistance(network.with_gm(math.exp(left)), freq) > negative_resistance(network.with_gm(math.exp(right)), freq):
            high = right
        else:
            low = left
    gm = math.exp((low + high) / 2)
    return gm, float(negative_resistance(network.with_gm(gm), freq))


def critical_gm(network, rm, freq, steps=80):
    """Least |gm| whose negative resistance reaches rm, point A of the reference's Section IV.B."""
    gm_peak, r_max = peak_negative_resistance(network, freq)
    if r_max <= rm:
        raise ModelError(f"{rm} ohm is above the largest negative resistance, {r_max:.4g} ohm")
    resistance = lambda log_gm: float(negative_resistance(network.with_gm(math.exp(log_gm)), freq))
    log_gm = _bisect_rising(resistance, rm, math.log(1e-12), math.log(gm_peak), steps)
    if log_gm is None:
        raise ModelError(f"{rm} ohm is not reached between 1 pS and the peak's {gm_peak:.4g} S")
    return math.exp(log_gm)


def pulling_ppm(network, crystal):
    """Oscillation above fs: the motional arm sees C3 plus C1 and C2 in series."""
    load = network.c3 + network.c1 * network.c2 / (network.c1 + network.c2)
    return 1e6 * crystal.cm / (2 * load)


def oscillation_frequency(network, crystal, steps=60):
    """Where the motional arm's reactance cancels the network's, with gm at its steady value.

    In the steady state the swing has pulled gm down to the critical gm, whose phase adds to
    the network's reactance, so this is closer than the load-capacitance formula.
    """
    steady = network.with_gm(critical_gm(network, crystal.rm, crystal.fs))

    def reactance(freq):
        omega = 2 * math.pi * freq
        z = nres.three_point_impedance(steady.gm, steady.gds, steady.c1, steady.c2, steady.c3, freq)
        return omega * crystal.lm - 1 / (omega * crystal.cm) + float(np.imag(z))

    frequency = _bisect_rising(reactance, 0.0, crystal.fs, crystal.fs * (1 + 1e-2), steps)
    if frequency is None:
        raise ModelError("no frequency within 1% above fs cancels the reactance")
    return frequency


def power(supply_current, vdd):
    _finite("supply current", supply_current)
    if supply_current <= 0:
        raise ModelError(f"supply current must be positive: {supply_current}")
    return supply_current * vdd


# Start-up

def envelope_time_constant(rn, crystal):
    """e-fold time of the motional current while it is small: 2 Lm / (|Rn| - Rm)."""
    if rn <= crystal.rm:
        raise ModelError(f"{rn:.4g} ohm of negative resistance cannot start a {crystal.rm:g} ohm crystal")
    return 2 * crystal.lm / (rn - crystal.rm)


def noise_seed(crystal, temp_c):
    """Peak motional current of the crystal's own thermal noise, from Lm <i^2> = kT."""
    return math.sqrt(2 * BOLTZMANN * kelvin(temp_c) / crystal.lm)


def start_up_time(resistance_at, steady, crystal, temp_c, steps=400):
    """Time for the envelope to grow from the noise seed to 90% of the steady amplitude.

    The envelope obeys dI/dt = I (R(I) - Rm) / (2 Lm), so t = sum of 2 Lm d(ln I) / (R(I) - Rm),
    taken at the midpoints of equal steps in ln I.
    """
    start, end = math.log(noise_seed(crystal, temp_c)), math.log(0.9 * steady)
    if end <= start:
        raise ModelError(f"steady amplitude {steady:.4g} A is below the noise seed")
    step = (end - start) / steps
    total = 0.0
    for index in range(steps):
        current = math.exp(start + (index + 0.5) * step)
        excess = resistance_at(current) - crystal.rm
        if excess <= 0:
            raise ModelError(f"the envelope stops growing at {current:.4g} A, below 90% of {steady:.4g} A")
        total += 2 * crystal.lm * step / excess
    return total


# Steady amplitude. The large-signal negative resistance of the current-starved inverter is
# taken as a describing function: a cosine motional current drives the reduced network (C1, C2
# and C3, the rail's bypass, the gain pair from its tables) to its periodic state, and the power
# the network gives the arm over whole cycles is R Im^2 / 2. A one-harmonic balance was not
# enough here, since XO flattens near VSS where the NMOS enters triode.

@dataclass(frozen=True)
class DeviceTable:
    """Drain current on an even grid of gate-source and drain-source voltage.

    Along the gate voltage it is read linearly in asinh(I / 1 pA), which is linear in weak
    inversion; read straight, a 25 mV grid would change the slope by about half from one cell
    to the next, since 25 mV is about n UT. Along the drain voltage it is read linearly in I,
    which holds the triode region's straight line through zero.
    """
    vgs: np.ndarray
    vds: np.ndarray
    current: np.ndarray

    def __post_init__(self):
        if self.current.shape != (len(self.vgs), len(self.vds)) or min(len(self.vgs), len(self.vds)) < 2:
            raise ModelError(f"device table is {self.current.shape}, grid is {len(self.vgs)} x {len(self.vds)}")
        _finite("device table", self.vgs, self.vds, self.current)
        for axis in (self.vgs, self.vds):
            steps = np.diff(axis)
            if np.any(steps <= 0) or np.ptp(steps) > 1e-6 * steps[0]:
                raise ModelError("device table grid is not even and rising")
        object.__setattr__(self, "_shaped", np.arcsinh(self.current / TABLE_SCALE))

    def __call__(self, vgs, vds):
        vgs, vds = np.asarray(vgs, dtype=float), np.asarray(vds, dtype=float)
        x = (vgs - self.vgs[0]) / (self.vgs[1] - self.vgs[0])
        y = (vds - self.vds[0]) / (self.vds[1] - self.vds[0])
        if np.min(x) < 0 or np.max(x) > len(self.vgs) - 1 or np.min(y) < 0 or np.max(y) > len(self.vds) - 1:
            raise ModelError("voltage outside the device table")
        row = np.minimum(x.astype(int), len(self.vgs) - 2)
        column = np.minimum(y.astype(int), len(self.vds) - 2)
        u, v = x - row, y - column
        table = self._shaped
        near = np.sinh((1 - u) * table[row, column] + u * table[row + 1, column])
        far = np.sinh((1 - u) * table[row, column + 1] + u * table[row + 1, column + 1])
        return TABLE_SCALE * ((1 - v) * near + v * far)

    def slopes(self, vgs, vds, step=1e-3):
        """d/dvgs and d/dvds at one point."""
        return ((self(vgs + step, vds) - self(vgs - step, vds)) / (2 * step),
                (self(vgs, vds + step) - self(vgs, vds - step)) / (2 * step))


@dataclass(frozen=True)
class PinLoad:
    """DC current leaving a pin against its voltage, read linearly, zero at the operating point."""
    voltage: np.ndarray
    current: np.ndarray

    def __post_init__(self):
        _finite("pin load", self.voltage, self.current)
        if len(self.voltage) < 2 or len(self.voltage) != len(self.current) or np.any(np.diff(self.voltage) <= 0):
            raise ModelError("pin load table must rise in voltage and match its currents")

    @classmethod
    def none(cls):
        return cls(np.array([-1e3, 1e3]), np.zeros(2))

    def __call__(self, voltage):
        voltage = np.asarray(voltage, dtype=float)
        if np.min(voltage) < self.voltage[0] or np.max(voltage) > self.voltage[-1]:
            raise ModelError("voltage outside the pin load table")
        return np.interp(voltage, self.voltage, self.current)

    def zeroed_at(self, voltage):
        """The same load, shifted to carry no current at voltage."""
        return PinLoad(self.voltage, self.current - float(self(voltage)))


@dataclass(frozen=True)
class Amplifier:
    """The gain pair at its operating point: NMOS from XO to VSS, PMOS from the rail to XO.

    pmos is read with vgs = rail - XP and vds = rail - XO. The DAC feeds the rail with the
    bias current, and rail_capacitance bypasses it. xi_load and xo_load are the DC currents
    that leave XI and XO through the pads' diodes and the core's junctions, and
    feedback_conductance is RF's, from XI (through XP) to XO. RF matters in a large-signal
    run, since XO's mean falls as the swing grows and RF then pulls XI's mean down after it.
    """
    nmos: DeviceTable
    pmos: DeviceTable
    xp_dc: float
    xo_dc: float
    rail_dc: float
    rail_capacitance: float
    xi_load: "PinLoad" = None
    xo_load: "PinLoad" = None
    feedback_conductance: float = 0.0

    def __post_init__(self):
        for name in ("xi_load", "xo_load"):
            if getattr(self, name) is None:
                object.__setattr__(self, name, PinLoad.none())
        _finite("amplifier", self.xp_dc, self.xo_dc, self.rail_dc, self.rail_capacitance)
        if self.rail_capacitance <= 0 or self.bias_current <= 0:
            raise ModelError(f"rail capacitance and bias current must be positive: {self.rail_capacitance}, {self.bias_current}")

    @property
    def bias_current(self):
        return float(self.nmos(self.xp_dc, self.xo_dc))


def balanced_rail(nmos, pmos, xp_dc, xo_dc, vdd):
    """The rail level at which the PMOS table carries what the NMOS table does at the operating point."""
    bias = float(nmos(xp_dc, xo_dc))
    rail = _bisect_rising(lambda level: float(pmos(level - xp_dc, level - xo_dc)), bias, max(xp_dc, xo_dc), vdd)
    if rail is None:
        raise ModelError(f"no rail below {vdd} V carries the NMOS's {bias:.4g} A")
    return rail


def small_signal_gains(amplifier, freq):
    """The pair's gm from XP and gds from XO at freq, with the rail riding on its bypass."""
    s = 2j * math.pi * freq
    gm_n, gds_n = amplifier.nmos.slopes(amplifier.xp_dc, amplifier.xo_dc)
    gm_p, gds_p = amplifier.pmos.slopes(amplifier.rail_dc - amplifier.xp_dc, amplifier.rail_dc - amplifier.xo_dc)

    def sunk(xp, xo):
        rail = (gm_p * xp + gds_p * xo) / (s * amplifier.rail_capacitance + gm_p + gds_p)
        return gm_n * xp + gds_n * xo - (gm_p * (rail - xp) + gds_p * (rail - xo))

    return sunk(1, 0), sunk(0, 1)


def resistance_curve(network, amplifier, pass_ratio, freq, currents, cycles=12, measured=4, steps=128, newton=30):
    """Large-signal negative resistance at each motional current amplitude, in one vector run.

    Trapezoidal steps over the charge balance of XI, XO and the rail, each step solved by
    Newton's method. The pair's gm and gds come from its tables alone. The .ac network's are
    a few percent higher, but a linear term that made up the difference would keep its gain
    at any swing and feed the arm power that nothing supplies.
    """
    currents = np.asarray(currents, dtype=float)
    c1, c2, c3 = network.c1, network.c2, network.c3
    k = float(np.real(pass_ratio))
    bias, rail_c = amplifier.bias_current, amplifier.rail_capacitance
    omega, h = 2 * math.pi * freq, 1 / (freq * steps)
    capacitance = np.array([[c1 + c3, -c3, 0], [-c3, c2 + c3, 0], [0, 0, rail_c]])

    def flows(state):
        """Current leaving XI, XO and the rail through the devices, for swings in state (3, N).

        XI's operating point is XP's, since MN1 carries no DC current.
        """
        xi, xo, rail = state
        xp = amplifier.xp_dc + k * xi
        vi = amplifier.xp_dc + xi
        vo = amplifier.xo_dc + xo
        vr = amplifier.rail_dc + rail
        pmos = amplifier.pmos(vr - xp, vr - vo)
        feedback = amplifier.feedback_conductance * (xi - xo)
        return np.array([amplifier.xi_load(vi) + feedback,
                         amplifier.nmos(xp, vo) - pmos + amplifier.xo_load(vo) - feedback, pmos - bias])

    state = np.zeros((3, len(currents)))
    before = flows(state)
    energy = np.zeros_like(currents)
    power_before = np.zeros_like(currents)
    delta = 1e-6
    tolerance = 1e-8 * currents * h
    for index in range(cycles * steps):
        # charge the arm takes out of XI and puts into XO over this step
        charge = currents * (math.sin(omega * h * (index + 1)) - math.sin(omega * h * index)) / omega
        arm = np.array([-charge, charge, np.zeros_like(charge)])
        trial = state.copy()
        for _ in range(newton):
            now = flows(trial)
            residual = capacitance @ (trial - state) - arm + h / 2 * (before + now)
            if np.all(np.max(np.abs(residual), axis=0) < tolerance):
                break
            jacobian = np.empty((len(currents), 3, 3))
            for column in range(3):
                probe = trial.copy()
                probe[column] += delta
                jacobian[:, :, column] = (capacitance[:, column][:, None] + h / 2 * (flows(probe) - now) / delta).T
            step = np.linalg.solve(jacobian, residual.T[:, :, None])[:, :, 0].T
            step = np.clip(step, -0.02, 0.02)
            trial = trial - step
            # a table has kinks at its cell edges, where Newton can hop to and fro by less
            # than a nanovolt without its residual dropping further
            if np.max(np.abs(step)) < 1e-9:
                break
        else:
            worst = np.max(np.max(np.abs(residual), axis=0) / (currents * h))
            raise ModelError(f"a step of the large-signal run did not converge, residual {worst:.3g} of a step's charge")
        state = trial
        before = flows(state)

        power = (state[0] - state[1]) * currents * math.cos(omega * h * (index + 1))
        if index >= (cycles - measured) * steps:
            energy += h / 2 * (power + power_before)
        power_before = power
    return 2 * energy / (measured * steps * h) / currents ** 2


def steady_amplitude(network, amplifier, pass_ratio, crystal, freq, swing_limit, low=10e-6, points=12, fine=8):
    """Motional current amplitude where the large-signal negative resistance falls to Rm.

    A coarse log sweep finds the first crossing, a finer sweep inside it narrows it, and the
    two nearest points are interpolated in log current. The sweep stops where XI would swing
    swing_limit either way with C1 alone, which keeps XI inside the range of its DC load.
    """
    high = 2 * math.pi * freq * network.c1 * swing_limit
    currents = np.geomspace(low, high, points)
    for sweep in range(2):
        resistance = resistance_curve(network, amplifier, pass_ratio, freq, currents)
        below = np.nonzero(resistance <= crystal.rm)[0]
        if resistance[0] <= crystal.rm or len(below) == 0:
            raise ModelError(f"Rm is not crossed between {currents[0]:.3g} and {currents[-1]:.3g} A: {resistance}")
        first = below[0]
        if sweep == 0:
            currents = np.geomspace(currents[first - 1], currents[first], fine)
    return crossing_current((currents[first - 1], resistance[first - 1]), (currents[first], resistance[first]), crystal.rm)


# Noise. Leeson's model as the reference gives it in Section II, equation (1):
# L(df) = 10 log10[(2 F k T / Psig) (1 + (f0 / (2 QL df))^2) (1 + fc / df)].
# We take F as the loop's whole series noise over the motional resistance's own, Psig as the
# power the motional resistance dissipates and QL as the crystal's Q in the loop, which gives
# the same 1/df^2 region as a series RLC loop driven by the network's open-circuit noise.

def noise_factor(network_noise, crystal, temp_c):
    """Series noise in the loop (V^2/Hz, one-sided) over 4 k T Rm."""
    _finite("noise density", network_noise)
    if network_noise < 0:
        raise ModelError(f"negative noise density {network_noise}")
    thermal = 4 * BOLTZMANN * kelvin(temp_c) * crystal.rm
    return (network_noise + thermal) / thermal


def signal_power(im, crystal):
    return crystal.rm * im ** 2 / 2


def phase_noise_dbc(offset, f0, factor, power_signal, q_loaded, flicker_corner, temp_c):
    offset = np.asarray(offset, dtype=float)
    floor = 2 * factor * BOLTZMANN * kelvin(temp_c) / power_signal
    shaped = floor * (1 + (f0 / (2 * q_loaded * offset)) ** 2) * (1 + flicker_corner / offset)
    return 10 * np.log10(shaped)


def oscillator_period_jitter(factor, power_signal, q_loaded, f0, temp_c):
    """RMS period jitter of the 1/df^2 region: L = c f0^2 / df^2 and one period's variance is c / f0."""
    c = 2 * factor * BOLTZMANN * kelvin(temp_c) / power_signal / (4 * q_loaded ** 2)
    return math.sqrt(c / f0)


def crossing_period_jitter(frequency, density, slope, period):
    """RMS period jitter that additive noise at a threshold adds, over the signal's slope there.

    The difference of a stationary noise taken one period apart has variance
    integral of S(f) 2 (1 - cos(2 pi f T)) df, with S one-sided in V^2/Hz.
    """
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    _finite("noise spectrum", frequency, density)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise ModelError("noise spectrum must rise in frequency and be non-negative")
    if slope <= 0:
        raise ModelError(f"slope must be positive: {slope}")
    weight = 2 * (1 - np.cos(2 * math.pi * frequency * period))
    variance = np.trapezoid(density * weight, frequency)
    return math.sqrt(variance) / slope
