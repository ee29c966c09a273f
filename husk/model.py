"""Model of the HUSK Pierce oscillator: three-point network, start-up, amplitude and its regulation, power and noise."""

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


class RisingRoot:
    """Where each column's rising function is zero, from one value at a time.

    Each update takes the function's values at x and returns the next x. Until a column has
    values of both signs, it steps by -value / slope, doubling the step each time the sign
    holds, and never by more than largest_step; slope is a lower bound of the function's
    slope, so a straight line is bracketed at once. A value within tolerance counts as a
    root. Once bracketed it narrows the bracket by false position with the Illinois halving,
    so the root always stays inside it.
    """

    def __init__(self, start, inverse_slope, expansions=6, largest_step=np.inf, tolerance=0.0):
        self.x = np.array(start, dtype=float)
        self.tolerance = tolerance
        self.inverse_slope = inverse_slope
        self.expansions = expansions
        self.largest_step = largest_step
        shape = self.x.shape
        self.low, self.high = np.full(shape, np.nan), np.full(shape, np.nan)
        self.value_low, self.value_high = np.full(shape, np.nan), np.full(shape, np.nan)
        self.grown = np.zeros(shape)
        self.side = np.zeros(shape, dtype=int)

    @property
    def bracketed(self):
        return np.isfinite(self.low) & np.isfinite(self.high)

    def update(self, value):
        value = np.asarray(value, dtype=float)
        _finite("root's function", value)
        # a value within the tolerance closes the bracket on x itself
        close = np.abs(value) <= self.tolerance
        self.low = np.where(close, self.x, self.low)
        self.value_low = np.where(close, 0.0, self.value_low)
        value = np.where(close, 0.0, value)
        high_side = value >= 0
        was = self.bracketed

        # Illinois: halve the kept end's value when the same end moves twice running
        kept_low = was & high_side & (self.side == 1)
        kept_high = was & ~high_side & (self.side == -1)
        self.value_low = np.where(kept_low, self.value_low / 2, self.value_low)
        self.value_high = np.where(kept_high, self.value_high / 2, self.value_high)
        self.high = np.where(high_side, self.x, self.high)
        self.value_high = np.where(high_side, value, self.value_high)
        self.low = np.where(high_side, self.low, self.x)
        self.value_low = np.where(high_side, self.value_low, value)
        self.side = np.where(high_side, 1, -1)

        with np.errstate(invalid="ignore", divide="ignore"):
            share = self.value_low / (self.value_low - self.value_high)
            narrowed = self.low + np.nan_to_num(share, nan=0.5) * (self.high - self.low)
        step = -value * self.inverse_slope * 2.0 ** np.minimum(self.grown, self.expansions)
        step = np.clip(step, -self.largest_step, self.largest_step)
        self.grown = np.where(self.bracketed, self.grown, self.grown + 1)
        self.x = np.where(value == 0, self.x, np.where(self.bracketed, narrowed, self.x + step))
        return self.x.copy()


def rising_root(function, start, inverse_slope, evaluations=20):
    """Root of a rising function, one per column, after a fixed count of evaluations (see RisingRoot)."""
    root = RisingRoot(start, inverse_slope)
    for _ in range(evaluations):
        root.update(function(root.x))
    if not np.all(root.bracketed):
        raise ModelError(f"no sign change found from {start} within {evaluations} evaluations")
    return root.x


@dataclass(frozen=True)
class LargeSignal:
    """A large-signal run: the negative resistance at each motional current, and the levels of
    XI, XP and XO over its last cycle (one row a step, one column a current)."""
    currents: np.ndarray
    resistance: np.ndarray
    xi: np.ndarray
    xp: np.ndarray
    xo: np.ndarray


class _PinLoads:
    """The pin loads of several operating points, each read over its own block of columns."""

    def __init__(self, loads, width):
        self.loads, self.width = loads, width
        self.voltage = loads[0].voltage
        self.shared = all(np.array_equal(load.voltage, self.voltage) for load in loads)
        if self.shared:
            self.current = np.array([load.current for load in loads])

    def __call__(self, voltage):
        blocks = voltage.reshape(-1, len(self.loads), self.width)
        if not self.shared:
            read = [load(blocks[:, index]) for index, load in enumerate(self.loads)]
            return np.stack(read, axis=1).reshape(voltage.shape)
        if np.min(voltage) < self.voltage[0] or np.max(voltage) > self.voltage[-1]:
            raise ModelError("voltage outside the pin load table")
        index = np.clip(np.searchsorted(self.voltage, blocks, side="right") - 1, 0, len(self.voltage) - 2)
        share = (blocks - self.voltage[index]) / (self.voltage[index + 1] - self.voltage[index])
        rows = np.arange(len(self.loads))[None, :, None]
        current = (1 - share) * self.current[rows, index] + share * self.current[rows, index + 1]
        return current.reshape(voltage.shape)


def large_signal_run(network, amplifier, pass_ratio, freq, currents, **options):
    """Large-signal negative resistance at each motional current amplitude (see large_signal_runs)."""
    return large_signal_runs(network, [amplifier], pass_ratio, freq, currents, **options)[0]


def large_signal_runs(network, amplifiers, pass_ratio, freq, currents, cycles=12, measured=4, steps=128, newton=30,
                      settle_mean=False, rounds=8, round_cycles=6):
    """Large-signal runs at several operating points of one gain pair, side by side in one vector
    run with a column for each operating point and motional current; one LargeSignal each.

    Trapezoidal steps over the charge balance of XI, XO and the rail, each step solved by
    Newton's method. The pair's gm and gds come from its tables alone. The .ac network's are
    a few percent higher, but a linear term that made up the difference would keep its gain
    at any swing and feed the arm power that nothing supplies.

    With settle_mean, XI's mean is first moved to where no DC current leaves XI over a cycle,
    as in the crystal's steady state. RF and C1 would take over 50 us to get there, since the
    class-C shift of XO's mean reaches XI only through RF, so XI's mean is solved for instead:
    each round of a few cycles reads the last cycle's mean current through RF and XI's loads,
    which rises with XI's mean, and a RisingRoot brackets and narrows the level where it is zero.
    """
    nmos, pmos = amplifiers[0].nmos, amplifiers[0].pmos
    if any(amplifier.nmos is not nmos or amplifier.pmos is not pmos for amplifier in amplifiers):
        raise ModelError("the operating points of one large-signal run must share the pair's tables")
    width = len(currents)
    column = lambda name: np.repeat([float(getattr(amplifier, name)) for amplifier in amplifiers], width)
    xp_dc, xo_dc, rail_dc = column("xp_dc"), column("xo_dc"), column("rail_dc")
    bias, conductance = column("bias_current"), column("feedback_conductance")
    xi_load = _PinLoads([amplifier.xi_load for amplifier in amplifiers], width)
    xo_load = _PinLoads([amplifier.xo_load for amplifier in amplifiers], width)
    motional = np.tile(np.asarray(currents, dtype=float), len(amplifiers))
    count = len(motional)
    c1, c2, c3 = network.c1, network.c2, network.c3
    k = float(np.real(pass_ratio))
    omega, h = 2 * math.pi * freq, 1 / (freq * steps)
    capacitance = np.zeros((count, 3, 3))
    capacitance[:, :2, :2] = [[c1 + c3, -c3], [-c3, c2 + c3]]
    capacitance[:, 2, 2] = column("rail_capacitance")
    if settle_mean and np.any(conductance <= 0):
        raise ModelError("XI's mean cannot settle without RF's conductance")

    # the operating point for one block of columns, and for the four that a Newton step reads
    operating = {blocks: [np.tile(values, blocks) for values in (xp_dc, xo_dc, rail_dc, conductance, bias)]
                 for blocks in (1, 4)}

    def flows(state):
        """Current leaving XI, XO and the rail through the devices, for swings in state (3, N)
        or for four such blocks side by side.

        XI's operating point is XP's, since MN1 carries no DC current.
        """
        xp_level, xo_level, rail_level, feedback_conductance, bias_current = operating[state.shape[1] // count]
        xi, xo, rail = state
        xp = xp_level + k * xi
        vi = xp_level + xi
        vo = xo_level + xo
        vr = rail_level + rail
        drain = pmos(vr - xp, vr - vo)
        feedback = feedback_conductance * (xi - xo)
        return np.array([xi_load(vi) + feedback,
                         nmos(xp, vo) - drain + xo_load(vo) - feedback, drain - bias_current])

    # the first round is twice as long, since it also carries the start from rest
    round_ends = round_cycles * (2 + np.arange(rounds)) if settle_mean else np.array([], dtype=int)
    settling = int(round_ends[-1]) if settle_mean else 0
    total = settling + cycles
    state = np.zeros((3, count))
    before = flows(state)
    energy = np.zeros(count)
    power_before = np.zeros(count)
    dc_flow = np.zeros(count)
    # steps of at most 100 mV while bracketing, since the first one from a slope bound can
    # overshoot by the pair's gain and take XI's tops past the pin loads' table; a mean current
    # that RF would carry with 0.2 mV across it counts as settled
    root = (RisingRoot(np.zeros(count), 1 / conductance, largest_step=0.1, tolerance=conductance * 2e-4)
            if settle_mean else None)
    applied = np.zeros(count)
    last_cycle = []
    delta = 1e-6
    tolerance = 1e-8 * motional * h
    probes = np.kron(np.eye(3), np.ones(count)) * delta
    for index in range(total * steps):
        # charge the arm takes out of XI and puts into XO over this step
        charge = motional * (math.sin(omega * h * (index + 1)) - math.sin(omega * h * index)) / omega
        arm = np.array([-charge, charge, np.zeros(count)])
        trial = state.copy()
        for _ in range(newton):
            # the flows at the trial and at a probe along each unknown, in one call
            probed = flows(np.concatenate([trial, np.tile(trial, 3) + probes], axis=1))
            now = probed[:, :count]
            residual = np.einsum("nij,jn->in", capacitance, trial - state) - arm + h / 2 * (before + now)
            if np.all(np.max(np.abs(residual), axis=0) < tolerance):
                break
            slopes = (probed[:, count:].reshape(3, 3, count) - now[:, None, :]) / delta
            jacobian = capacitance + h / 2 * slopes.transpose(2, 0, 1)
            step = np.linalg.solve(jacobian, residual.T[:, :, None])[:, :, 0].T
            step = np.clip(step, -0.02, 0.02)
            trial = trial - step
            # a table has kinks at its cell edges, where Newton can hop to and fro by less
            # than a nanovolt without its residual dropping further
            if np.max(np.abs(step)) < 1e-9:
                break
        else:
            worst = np.max(np.max(np.abs(residual), axis=0) / (motional * h))
            raise ModelError(f"a step of the large-signal run did not converge, residual {worst:.3g} of a step's charge")
        state = trial
        before = flows(state)

        # XI's mean, moved at the end of each round from the round's last cycle
        cycle, position = divmod(index + 1, steps)
        if settle_mean and cycle <= settling:
            if (np.any(round_ends == cycle + 1) and position > 0) or (np.any(round_ends == cycle) and position == 0):
                dc_flow += before[0] / steps
            if position == 0 and np.any(round_ends == cycle):
                shift = root.update(dc_flow)
                state[0] += shift - applied
                applied = shift
                before = flows(state)
                dc_flow = np.zeros(count)

        power = (state[0] - state[1]) * motional * math.cos(omega * h * (index + 1))
        if index >= (total - measured) * steps:
            energy += h / 2 * (power + power_before)
        if index >= (total - 1) * steps:
            last_cycle.append(state.copy())
        power_before = power
    if settle_mean and not np.all(root.bracketed):
        raise ModelError(f"no level of XI's mean within {1e3 * np.max(np.abs(root.x)):.3g} mV of the operating point "
                         f"carries zero mean current through RF and XI's loads")
    swing = np.array(last_cycle)
    resistance = 2 * energy / (measured * steps * h) / motional ** 2
    runs = []
    for number, amplifier in enumerate(amplifiers):
        block = slice(number * width, (number + 1) * width)
        runs.append(LargeSignal(currents=np.asarray(currents, dtype=float), resistance=resistance[block],
                                xi=amplifier.xp_dc + swing[:, 0, block], xp=amplifier.xp_dc + k * swing[:, 0, block],
                                xo=amplifier.xo_dc + swing[:, 1, block]))
    return runs


def resistance_curve(network, amplifier, pass_ratio, freq, currents, **options):
    """Large-signal negative resistance at each motional current amplitude (see large_signal_run)."""
    return large_signal_run(network, amplifier, pass_ratio, freq, currents, **options).resistance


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


# Amplitude regulation. husk_alc averages the current of its pair's XP side on DET, and DET
# takes current from the DAC through PAMP. With Im the motional current amplitude, I the
# amplifier current and V the level of DET:
#   dIm/dt     = Im (R(Im, I) - Rm) / (2 Lm)
#   C_det dV/dt = D(Im, I, V)
#   tau dI/dt  = I_held(V) - I
# D is the net current into DET averaged over a cycle of XP, I_held the amplifier current with
# DET held at V, and tau the PAMP node's time constant. The detector and filter are
# microseconds, the envelope milliseconds.

def _position(axis, value, name):
    """Cell and share of value on a rising axis, for linear interpolation."""
    value = np.asarray(value, dtype=float)
    if np.min(value) < axis[0] - 1e-12 * abs(axis[0]) or np.max(value) > axis[-1] + 1e-12 * abs(axis[-1]):
        raise ModelError(f"{name} outside its table: {np.min(value):.4g} to {np.max(value):.4g}")
    index = np.clip(np.searchsorted(axis, value, side="right") - 1, 0, len(axis) - 2)
    share = np.clip((value - axis[index]) / (axis[index + 1] - axis[index]), 0.0, 1.0)
    return index, share


def _rising(name, *axes):
    for axis in axes:
        _finite(name, axis)
        if len(axis) < 2 or np.any(np.diff(axis) <= 0):
            raise ModelError(f"{name}: the grid must rise")


@dataclass(frozen=True)
class Detector:
    """Net current into DET with G and DET held by DC sources: the pair's G side less the dead zone's and the diode's sinks.

    G is XP's swing coupled onto the replica's level, so over a cycle G = rest + coupling (XP - mean XP).
    """
    g: np.ndarray
    det: np.ndarray
    current: np.ndarray
    rest: float
    coupling: float

    def __post_init__(self):
        _rising("detector", self.g, self.det)
        _finite("detector", self.current, self.rest, self.coupling)
        if self.current.shape != (len(self.g), len(self.det)):
            raise ModelError(f"detector table is {self.current.shape}, grid is {len(self.g)} x {len(self.det)}")
        if not 0 < self.coupling <= 1.05:
            raise ModelError(f"G's coupling to XP must be a positive share, not {self.coupling:.4g}")

    def at_rest(self):
        """The current at G's resting level, at every DET of the grid."""
        index, share = _position(self.g, self.rest, "G's resting level")
        return (1 - share) * self.current[index] + share * self.current[index + 1]

    def averaged(self, xp):
        """Mean over the first axis of xp (one cycle's levels) at every DET of the grid.

        G beyond the table is read at its edge, where one side of the pair carries the whole tail.
        """
        g = self.rest + self.coupling * (xp - np.mean(xp, axis=0))
        index, share = _position(self.g, np.clip(g, self.g[0], self.g[-1]), "G")
        share = share[..., None]
        return ((1 - share) * self.current[index] + share * self.current[index + 1]).mean(axis=0)


@dataclass(frozen=True)
class DetectorResponse:
    """Mean current into DET over whole cycles, against the depth of XP's swing below its mean and DET's level.

    It is the detector's describing function: the pair's common node follows G's valley only
    in part at 4 MHz, so a DC table read along the cycle says too little. A swing deeper than
    the table is read at its last row.
    """
    depth: np.ndarray
    det: np.ndarray
    current: np.ndarray

    def __post_init__(self):
        _rising("detector response", self.depth, self.det)
        _finite("detector response", self.current)
        if self.depth[0] != 0 or self.current.shape != (len(self.depth), len(self.det)):
            raise ModelError(f"detector response is {self.current.shape} from depth {self.depth[0]:.3g}, "
                             f"grid is {len(self.depth)} x {len(self.det)}")

    def at(self, depth):
        """The row at each depth, one row a depth."""
        index, share = _position(self.depth, np.clip(depth, 0, self.depth[-1]), "depth")
        share = share[..., None]
        return (1 - share) * self.current[index] + share * self.current[index + 1]

    def averaged(self, xp):
        """The row for each column of xp (one cycle's levels down the first axis)."""
        return self.at(np.mean(xp, axis=0) - np.min(xp, axis=0))


def detector_response(static, depth, det, swept):
    """A DetectorResponse on the static table's DET grid.

    swept holds the transient runs' mean current into DET at each depth (rows) and at the
    levels det (columns), all depths above zero. The static table, read at G's resting level,
    gives the zero-depth row, and with it the sharp rise of DET's own sinks along DET; what the
    swing adds to it is read linearly between the swept levels.
    """
    depth, det, swept = np.asarray(depth, dtype=float), np.asarray(det, dtype=float), np.asarray(swept, dtype=float)
    _rising("swept depth", depth)
    _rising("swept DET", det)
    if depth[0] <= 0 or swept.shape != (len(depth), len(det)):
        raise ModelError(f"swept runs are {swept.shape}, for {len(depth)} depths above zero and {len(det)} levels")
    rest = static.at_rest()
    added = swept - np.array([np.interp(det, static.det, rest)])
    rows = [rest] + [rest + np.interp(static.det, det, row) for row in added]
    return DetectorResponse(np.concatenate([[0.0], depth]), static.det, np.array(rows))


@dataclass(frozen=True)
class Regulation:
    """The core's DC state at one code with DET held: as DET rises, PAMP rises and the amplifier current falls."""
    det: np.ndarray
    amplifier_current: np.ndarray
    xp_dc: np.ndarray
    xo_dc: np.ndarray
    pamp: np.ndarray
    supply_current: np.ndarray

    def __post_init__(self):
        _rising("held DET", self.det)
        _finite("regulation", self.amplifier_current, self.xp_dc, self.xo_dc, self.pamp, self.supply_current)
        if np.any(np.diff(self.amplifier_current) >= 0) or self.amplifier_current[-1] <= 0:
            raise ModelError("the amplifier current must fall as DET rises, and stay positive")

    def at(self, det, name):
        return float(np.interp(det, self.det, getattr(self, name)))

    def det_for(self, current):
        """DET that holds the amplifier at current."""
        return float(np.interp(current, self.amplifier_current[::-1], self.det[::-1]))


@dataclass(frozen=True)
class RegulatedCurves:
    """Large-signal runs on a grid of motional current and amplifier current, XI's mean settled.

    resistance and the pins' levels are (motional, amplifier) tables, detector adds the DET grid.
    Both axes are read linearly in their logarithm, and a motional current below the grid is
    read at its first row, where the swing is too small to matter.
    """
    currents: np.ndarray
    amplifier_currents: np.ndarray
    resistance: np.ndarray
    det: np.ndarray
    detector: np.ndarray
    xi_low: np.ndarray
    xi_high: np.ndarray
    xp_low: np.ndarray
    xi_mean: np.ndarray
    xo_mean: np.ndarray

    def __post_init__(self):
        _rising("regulated curves", self.currents, self.amplifier_currents, self.det)
        _finite("regulated curves", self.resistance, self.detector)
        shape = (len(self.currents), len(self.amplifier_currents))
        if self.resistance.shape != shape or self.detector.shape != shape + (len(self.det),):
            raise ModelError(f"regulated curves: tables do not match the {shape} grid")

    def _cell(self, im, current):
        im = min(max(im, self.currents[0]), self.currents[-1])
        row, u = _position(np.log(self.currents), math.log(im), "motional current")
        # The grid's top is the code's full current recomputed from the tables at that operating
        # point, so a current above it, which the DAC cannot carry, reads at the top; one within
        # 2% below the grid's bottom reads there too.
        logs = np.log(self.amplifier_currents)
        wanted = np.minimum(np.log(current), logs[-1])
        wanted = np.where(wanted >= logs[0] - 0.02, np.maximum(wanted, logs[0]), wanted)
        column, v = _position(logs, wanted, "amplifier current")
        return row, float(u), column, v

    def _read(self, table, im, current):
        row, u, column, v = self._cell(im, current)
        v = v.reshape(v.shape + (1,) * (table.ndim - 2))
        near = (1 - v) * table[row, column] + v * table[row, column + 1]
        far = (1 - v) * table[row + 1, column] + v * table[row + 1, column + 1]
        return (1 - u) * near + u * far

    def resistance_at(self, im, current):
        return float(self._read(self.resistance, im, current))

    def level(self, name, im, current):
        return float(self._read(getattr(self, name), im, current))

    def detector_at(self, im, current, det):
        """Net current into DET; current and det may be arrays of one shape."""
        current, det = np.broadcast_arrays(np.asarray(current, dtype=float), np.asarray(det, dtype=float))
        over_det = self._read(self.detector, im, current.ravel())
        index, share = _position(self.det, det.ravel(), "DET")
        rows = np.arange(len(index))
        value = (1 - share) * over_det[rows, index] + share * over_det[rows, index + 1]
        return value.reshape(det.shape)


def regulated_curves(network, amplifiers, pass_ratio, freq, currents, detector, settle_mean=True):
    """Large-signal runs at each amplifier operating point, amplifiers by rising current."""
    columns = large_signal_runs(network, amplifiers, pass_ratio, freq, currents, settle_mean=settle_mean)
    stack = lambda values: np.stack(values, axis=1)
    return RegulatedCurves(
        currents=np.asarray(currents, dtype=float),
        amplifier_currents=np.array([amplifier.bias_current for amplifier in amplifiers]),
        resistance=stack([run.resistance for run in columns]),
        det=detector.det,
        detector=stack([detector.averaged(run.xp) for run in columns]),
        xi_low=stack([run.xi.min(axis=0) for run in columns]),
        xi_high=stack([run.xi.max(axis=0) for run in columns]),
        xp_low=stack([run.xp.min(axis=0) for run in columns]),
        xi_mean=stack([run.xi.mean(axis=0) for run in columns]),
        xo_mean=stack([run.xo.mean(axis=0) for run in columns]),
    )


def det_balance(curves, regulation, im):
    """DET's level at motional current im: the lowest where its net current is zero, since DET
    charges up from its idle level near VSS."""
    inside = regulation.amplifier_current >= curves.amplifier_currents[0]
    levels, currents = regulation.det[inside], regulation.amplifier_current[inside]
    net = curves.detector_at(im, np.minimum(currents, curves.amplifier_currents[-1]), levels)
    if net[0] <= 0:
        return float(levels[0])
    above = np.nonzero(net <= 0)[0]
    if len(above) == 0:
        # the pair outruns the diode all the way up: DET runs to where the DAC is cut
        return float(levels[-1])
    j = above[0]
    share = net[j - 1] / (net[j - 1] - net[j])
    return float(levels[j - 1] + share * (levels[j] - levels[j - 1]))


def regulated_resistance(curves, regulation, im):
    """Negative resistance at im with DET at its balance, and that balance and the amplifier current."""
    det = det_balance(curves, regulation, im)
    current = regulation.at(det, "amplifier_current")
    return curves.resistance_at(im, current), det, current


@dataclass(frozen=True)
class RegulatedState:
    motional_current: float
    amplifier_current: float
    full_current: float
    det: float
    pamp: float
    supply_current: float
    xp_dc: float
    xo_dc: float
    xi_low: float
    xi_high: float
    xp_low: float
    xi_mean: float
    xo_mean: float


def regulated_steady_state(curves, regulation, crystal, points=400):
    """Where the regulated amplifier current meets the describing function, R(Im, I) = Rm.

    The envelope grows from the noise while the negative resistance, with DET at its balance,
    is above Rm, so it stops at the first crossing. A second crossing above it means the
    start-up stalls where the regulator already cuts the current, short of a steady state
    that the regulator was meant to hold.
    """
    ims = np.geomspace(curves.currents[0], curves.currents[-1], points)
    excess = np.array([regulated_resistance(curves, regulation, im)[0] for im in ims]) - crystal.rm
    if excess[0] <= 0:
        raise ModelError(f"no start-up: {excess[0] + crystal.rm:.4g} ohm at {ims[0]:.3g} A is not above Rm")
    below = np.nonzero(excess <= 0)[0]
    if len(below) == 0:
        raise ModelError(f"the regulator does not bring R down to Rm below {ims[-1]:.3g} A")
    j = below[0]
    im = math.exp(math.log(ims[j - 1]) + excess[j - 1] / (excess[j - 1] - excess[j]) * math.log(ims[j] / ims[j - 1]))
    _, det, current = regulated_resistance(curves, regulation, im)
    if det >= regulation.det[regulation.amplifier_current >= curves.amplifier_currents[0]][-1]:
        raise ModelError(f"at {im:.4g} A DET has no balance below the cut-off, so the regulator latches "
                         f"instead of holding the amplitude")
    again = np.nonzero(excess[j:] > 0)[0]
    if len(again):
        cut = 1 - current / regulation.amplifier_current[0]
        raise ModelError(f"start-up stalls at {im:.4g} A with the amplifier current cut by {100 * cut:.0f}%, "
                         f"and R rises above Rm again at {ims[j + again[0]]:.4g} A")
    return RegulatedState(
        motional_current=im, amplifier_current=current, full_current=float(regulation.amplifier_current[0]),
        det=det, pamp=regulation.at(det, "pamp"),
        supply_current=regulation.at(det, "supply_current"), xp_dc=regulation.at(det, "xp_dc"),
        xo_dc=regulation.at(det, "xo_dc"),
        **{name: curves.level(name, im, current) for name in ("xi_low", "xi_high", "xp_low", "xi_mean", "xo_mean")})


# Regulation loop, linearised at the steady state and broken at the amplifier current

@dataclass(frozen=True)
class LoopCoefficients:
    resistance_slope: float      # dR / d ln Im
    resistance_gain: float       # dR / dI
    detector_slope: float        # dD / d ln Im
    detector_gain: float         # dD / dI
    detector_conductance: float  # -dD / dV
    regulator_gain: float        # dI_held / dV
    det_capacitance: float
    pamp_time: float
    lm: float


def loop_coefficients(curves, regulation, state, det_capacitance, pamp_time, crystal, step=0.03, det_step=2e-3):
    im, current, det = state.motional_current, state.amplifier_current, state.det
    up, down = math.exp(step), math.exp(-step)
    net = lambda m, i, d: float(curves.detector_at(m, i, d))
    held = lambda d: regulation.at(d, "amplifier_current")
    low, high = max(det - det_step, regulation.det[0]), det + det_step
    return LoopCoefficients(
        resistance_slope=(curves.resistance_at(im * up, current) - curves.resistance_at(im * down, current)) / (2 * step),
        resistance_gain=(curves.resistance_at(im, current * up) - curves.resistance_at(im, current * down)) / (current * (up - down)),
        detector_slope=(net(im * up, current, det) - net(im * down, current, det)) / (2 * step),
        detector_gain=(net(im, current * up, det) - net(im, current * down, det)) / (current * (up - down)),
        detector_conductance=-(net(im, current, high) - net(im, current, low)) / (high - low),
        regulator_gain=(held(high) - held(low)) / (high - low),
        det_capacitance=det_capacitance, pamp_time=pamp_time, lm=crystal.lm)


def regulation_loop(c):
    """Loop gain L(s), broken at the amplifier current; negative feedback has L(0) > 0."""
    def loop(s):
        envelope = c.resistance_gain / (2 * c.lm * s - c.resistance_slope)
        det = (c.detector_slope * envelope + c.detector_gain) / (s * c.det_capacitance + c.detector_conductance)
        return -c.regulator_gain * det / (1 + s * c.pamp_time)
    return loop


def phase_margin(loop, low, high, points=4000):
    """Phase margin in degrees and the crossing in rad/s of a loop gain with a finite, positive
    gain at low; 180 degrees with no crossing, where the gain is below one everywhere."""
    omega = np.geomspace(low, high, points)
    values = np.array([loop(1j * w) for w in omega])
    _finite("loop gain", values)
    if np.real(values[0]) <= 0 or abs(np.angle(values[0])) > math.radians(10):
        raise ModelError(f"the loop's gain at {low:g} rad/s is {values[0]:.3g}, not negative feedback")
    magnitude, phase = np.abs(values), np.unwrap(np.angle(values))
    if magnitude[0] < 1:
        return 180.0, 0.0
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise ModelError(f"the loop's gain is still above one at {high:g} rad/s")
    j = below[0]
    share = math.log(magnitude[j - 1]) / math.log(magnitude[j - 1] / magnitude[j])
    crossing = math.exp(math.log(omega[j - 1]) + share * math.log(omega[j] / omega[j - 1]))
    return 180 + math.degrees(phase[j - 1] + share * (phase[j] - phase[j - 1])), crossing


# Envelope in time, from the crystal's noise to the regulated amplitude

@dataclass(frozen=True)
class Envelope:
    time: np.ndarray
    current: np.ndarray
    det: np.ndarray
    amplifier_current: np.ndarray


def regulated_envelope(resistance, detector, held_current, det_capacitance, pamp_time, crystal, seed, det_start,
                       horizon, steps=40000):
    """The three equations above stepped in time: ln Im by Euler, DET and the amplifier
    current by exponential steps, so that a step much longer than the filters stays stable.

    resistance(im, current), detector(im, current, det) and held_current(det) are callables;
    detector takes an array of DET levels, so that DET's conductance comes from the same call.
    """
    h = horizon / steps
    decay = math.exp(-h / pamp_time)
    im, det, current = seed, det_start, held_current(det_start)
    time, record = np.arange(1, steps + 1) * h, np.empty((steps, 3))
    for index in range(steps):
        im *= math.exp(h * (resistance(im, current) - crystal.rm) / (2 * crystal.lm))
        net, above, below = detector(im, current, det + np.array([0.0, 1e-4, -1e-4]))
        conductance = -(above - below) / 2e-4
        if conductance > 0:
            det += net / conductance * -math.expm1(-h * conductance / det_capacitance)
        else:
            det += h * net / det_capacitance
        target = held_current(det)
        current = target + (current - target) * decay
        record[index] = im, det, current
    _finite("envelope", record)
    return Envelope(time, record[:, 0], record[:, 1], record[:, 2])


def envelope_figures(envelope, steady, band=0.02, reach=0.9):
    """Start-up to 90% of steady, overshoot past it and settling time after the start-up, into a 2% band."""
    time, current = envelope.time, envelope.current
    reached = np.nonzero(current >= reach * steady)[0]
    if len(reached) == 0:
        raise ModelError(f"the envelope stalls at {current.max():.4g} A, below {reach:.0%} of {steady:.4g} A")
    start = reached[0]
    outside = np.nonzero(np.abs(current / steady - 1) > band)[0]
    if outside[-1] == len(current) - 1:
        raise ModelError(f"the envelope has not settled within {band:.0%} of {steady:.4g} A after {time[-1]:.3g} s, "
                         f"ending at {current[-1]:.4g} A")
    return time[start], max(0.0, current[start:].max() / steady - 1), time[outside[-1] + 1] - time[start]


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
