"""The core on its pads and board, as the command benches simulate it, and the model's parameter runs."""

import functools
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# benches run as scripts, so the project's package is found from here whether installed or not
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from husk import model, raw  # noqa: E402
RUN_DIR = Path(os.environ.get("SIGNOFF_DIR", "."))
HEADER = os.environ.get("SIGNOFF_HEADER")
NETLIST = os.environ.get("SIGNOFF_NETLIST")
VDD = float(os.environ.get("SIGNOFF_VDD", "1.2"))
TEMP = float(os.environ.get("SIGNOFF_TEMP", "27"))
TRIM = round(float(os.environ.get("SIGNOFF_TRIM", "0")))
STDCELLS = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")

# the crystal and board of benches/husk_bench.spice and the decks
CRYSTAL = model.Crystal(rm=35.0, cm=5e-15, c0=3e-12, fs=4e6)
C_BOARD = 20e-12
FREQ = CRYSTAL.fs

ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                   r"interrupted due to error|unable to open|could not find", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def check_environment(bench):
    if not (HEADER and NETLIST):
        raise SimulationError(f"{bench}: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")


def trim_bits(code):
    return [(code >> bit) & 1 for bit in range(3)]


def fixture(arm, trim=None, board=True):
    """The core with pads, pins and XC load; board loads unless board is False; `arm` goes across the pins."""
    bits = trim_bits(TRIM if trim is None else trim)
    loads = "Cload_xi PXI 0 20p\nCload_xo PXO 0 20p" if board else ""
    return f"""
.include {HEADER}
.include {NETLIST}
.include {ROOT / 'benches/husk_bench.spice'}
.include {STDCELLS}

.param bit0={bits[0]} bit1={bits[1]} bit2={bits[2]}
Vdd VDD 0 {{vdd}}
Vss VSS 0 0
Ven EN 0 {{vdd}}
Vtrim0 TRIM0 0 {{bit0*vdd}}
Vtrim1 TRIM1 0 {{bit1*vdd}}
Vtrim2 TRIM2 0 {{bit2*vdd}}
Vxcen XCEN 0 {{vdd}}

Xdut VDD VSS XI XO EN TRIM0 TRIM1 TRIM2 XCEN XC husk_core
Xpad_xi PXI XI VDD VSS pad_xi
Xpad_xo PXO XO VDD VSS pad_xo
{loads}
Xload XC VDD VSS xc_load
{arm}
"""


@functools.lru_cache(maxsize=None)
def netlist_text(path):
    return Path(path).read_text().lower()


def probe(block, net):
    """A net inside a block, as the netlist in use names it (flat and labelled in the extracted core)."""
    flat = f"x{block}_{net}"
    return f"xdut.{flat}" if re.search(rf"\b{flat}\b", netlist_text(NETLIST)) else f"xdut.x{block}.{net}"


def set_trim(code):
    """Control lines that move the trim pins to code and rebuild the circuit."""
    bits = trim_bits(code)
    return f"alterparam bit0={bits[0]}\nalterparam bit1={bits[1]}\nalterparam bit2={bits[2]}\nreset\n"


def simulate(name, body, control):
    deck = RUN_DIR / f"{name}.sp"
    deck.write_text(f"* HUSK bench run, {name}\n{body}\n.control\n{control}\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=RUN_DIR, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (RUN_DIR / f"{name}.log").write_text(log)
    if result.returncode != 0 or ERROR.search(log):
        raise SimulationError(f"{name}: ngspice failed, see {name}.log")
    return log


def print_figures(figures):
    """Each figure as 'name = number' for signoff; a figure that is not finite fails the bench."""
    for name, value in figures.items():
        if not math.isfinite(value):
            raise SimulationError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


def run_bench(name, main):
    """Run a bench's main, turning a failed simulation or model into a non-zero exit."""
    try:
        main()
    except (SimulationError, model.ModelError) as error:
        sys.exit(f"{name}: {error}")


def read_columns(path):
    """wrdata output at the simulator's own time points, one scale column and a header of names."""
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != len(names):
        raise SimulationError(f"{path}: short or malformed data")
    return {name: data[:, index] for index, name in enumerate(names)}


def read_plot(path, kind):
    """The one plot of a raw file whose scale or title says kind ('frequency', 'operating')."""
    try:
        plots = raw.read(RUN_DIR / path)
    except raw.RawError as error:
        raise SimulationError(str(error)) from None
    if len(plots) != 1 or kind not in (plots[0].names[0] + plots[0].name).lower():
        raise SimulationError(f"{path}: expected one {kind} plot, found {[plot.name for plot in plots]}")
    return plots[0]


# model parameters from the core at this corner

@dataclass(frozen=True)
class CoreParameters:
    """Operating point and two-port admittances of the core on its pads, at one trim code, at FREQ."""
    supply_current: float
    xp_dc: float
    xo_dc: float
    rail: float
    y11: complex
    y12: complex
    y21: complex
    y22: complex
    pass_ratio: complex
    rail_ratio: complex
    squarer_ratio: complex

    def network(self):
        """Three-point network with the board loads and the crystal's C0, conductances of RF and
        of XI's devices left out as the three-point equations have them."""
        omega = 2 * math.pi * FREQ
        return model.Network(
            gm=self.y21 - self.y12,
            gds=max(float(np.real(self.y22 + self.y12)), 0.0),
            c1=C_BOARD + float(np.imag(self.y11 + self.y12)) / omega,
            c2=C_BOARD + float(np.imag(self.y22 + self.y12)) / omega,
            c3=CRYSTAL.c0 - float(np.imag(self.y12)) / omega,
        )

    def amplifier_gm(self):
        """The pair's transadmittance from XP to XO."""
        return (self.y21 - self.y12) / self.pass_ratio


def core_parameters(codes, name="core"):
    """Each code's operating point, then the two-port's admittances at the pins: XI driven with
    XO held, then XO driven with XI held. The 1 F couplings leave the operating point alone."""
    rail_net, squarer_input = probe("amp", "vrail"), probe("squarer", "sqin")
    ports = ("Cport_xi PXI port_xi 1\nVport_xi port_xi 0 dc 0 ac 1\n"
             "Cport_xo PXO port_xo 1\nVport_xo port_xo 0 dc 0 ac 0\n")
    control = ["option sparse"]
    for code in codes:
        control += [set_trim(code),
                    "alter @vport_xi[acmag] = 1", "alter @vport_xo[acmag] = 0",
                    "op",
                    f"write {name}_op_{code}.raw v(xi) v(xo) v(xdut.xp) v({rail_net}) i(vdd)",
                    f"ac lin 1 {FREQ:g} {FREQ:g}",
                    f"write {name}_xi_{code}.raw v(pxi) v(xdut.xp) v({rail_net}) v({squarer_input}) i(vport_xi) i(vport_xo)",
                    "alter @vport_xi[acmag] = 0", "alter @vport_xo[acmag] = 1",
                    f"ac lin 1 {FREQ:g} {FREQ:g}",
                    f"write {name}_xo_{code}.raw v(pxo) i(vport_xi) i(vport_xo)"]
    simulate(name, fixture(ports, trim=codes[0], board=False), "\n".join(control))

    parameters = {}
    for code in codes:
        op = read_plot(f"{name}_op_{code}.raw", "operating")
        drive_xi = read_plot(f"{name}_xi_{code}.raw", "frequency")
        drive_xo = read_plot(f"{name}_xo_{code}.raw", "frequency")
        at = lambda plot, name: complex(plot.vector(name)[0])
        v_xi, v_xo = at(drive_xi, "v(pxi)"), at(drive_xo, "v(pxo)")
        # ngspice's source current flows into its + node, so the current into a pin is -i(V)
        parameters[code] = CoreParameters(
            supply_current=-float(np.real(op.vector("i(vdd)")[0])),
            xp_dc=float(np.real(op.voltage("xdut.xp")[0])),
            xo_dc=float(np.real(op.voltage("xo")[0])),
            rail=float(np.real(op.voltage(rail_net)[0])),
            y11=-at(drive_xi, "i(vport_xi)") / v_xi,
            y21=-at(drive_xi, "i(vport_xo)") / v_xi,
            y12=-at(drive_xo, "i(vport_xi)") / v_xo,
            y22=-at(drive_xo, "i(vport_xo)") / v_xo,
            pass_ratio=at(drive_xi, "v(xdut.xp)") / v_xi,
            rail_ratio=at(drive_xi, f"v({rail_net})") / at(drive_xi, "v(xdut.xp)"),
            squarer_ratio=at(drive_xi, f"v({squarer_input})") / at(drive_xi, "v(xdut.xp)"),
        )
    return parameters


# gain pair alone, drawn sizes of cells/husk_amp.spice, for the describing function; nominal
# devices (mm_ok=0), since in a mismatch sample they would draw a mismatch of their own that
# the core's pair does not have
NMOS = "sg13_lv_nmos w=5u l=0.13u ng=2 mm_ok=0"
PMOS = "sg13_lv_pmos w=20u l=0.13u ng=8 mm_ok=0"
GRID = (-2.0, 3.0, 0.025)


def device_tables(name="devices"):
    """Drain current of each gain device on a grid of gate-source and drain-source voltage.

    The PMOS has source and bulk at ground, so its gate and drain sit at minus the
    source-gate and source-drain voltages the table is read with.
    """
    start, stop, step = GRID
    body = (f".include {HEADER}\n"
            f"Vgn gn 0 0\nVdn dn 0 0\nXn dn gn 0 0 {NMOS}\n"
            f"Vgp gp 0 0\nVdp dp 0 0\nXp dp gp 0 0 {PMOS}\n")
    simulate(name, body,
             f"option sparse\n"
             f"dc Vdn {start} {stop} {step} Vgn {start} {stop} {step}\n"
             f"write {name}_nmos.raw v(gn) v(dn) i(vdn)\n"
             f"dc Vdp {-start} {-stop} {-step} Vgp {-start} {-stop} {-step}\n"
             f"write {name}_pmos.raw v(gp) v(dp) i(vdp)")
    count = round((stop - start) / step) + 1
    grid = np.linspace(start, stop, count)

    def table(path, gate, drain, current, sign):
        plot = read_plot(path, "sweep")
        if plot.points != count * count:
            raise SimulationError(f"{path}: {plot.points} points, expected {count * count}")
        vgs = sign * np.real(plot.voltage(gate)).reshape(count, count)
        vds = sign * np.real(plot.voltage(drain)).reshape(count, count)
        if not (np.allclose(vgs[:, 0], grid, atol=1e-6) and np.allclose(vds[0, :], grid, atol=1e-6)):
            raise SimulationError(f"{path}: sweep grid is not the one asked for")
        return model.DeviceTable(grid, grid, np.real(plot.vector(current)).reshape(count, count))

    # into the NMOS drain is -i(Vdn); out of the PMOS drain into Vdp is +i(Vdp)
    nmos = table(f"{name}_nmos.raw", "gn", "dn", "i(vdn)", 1)
    nmos = model.DeviceTable(nmos.vgs, nmos.vds, -nmos.current)
    pmos = table(f"{name}_pmos.raw", "gp", "dp", "i(vdp)", -1)
    return nmos, pmos


PIN_STEP = 0.005
PIN_HEADROOM = 0.6
TRIAL_HEADROOM = 0.25


def pin_loads(parameters, name="pins"):
    """DC current that leaves XI and XO through the pads' diodes and the core's junctions.

    XI is swept on the core with XO held at its operating point, which also takes in RF and
    MN1. XO is swept on its pad alone, since the gain pair's tables carry its own junctions.
    Each is shifted to zero at the operating point.
    """
    # With EN high the keeper arms only within the EN-low memory, which has run out at DC, so
    # the sweep runs well past VDD. The model's largest trial swings at ff_hot take XI there.
    low, high = -1.5, VDD + PIN_HEADROOM
    body = fixture(f"Vsweep PXI 0 {parameters.xp_dc:.6g}\nVhold PXO 0 {parameters.xo_dc:.6g}", board=False)
    body += f"Xpad_alone PXA XA VDD VSS pad_xo\nVpad XA 0 {parameters.xo_dc:.6g}\n"
    simulate(name, body,
             f"option sparse\n"
             f"dc Vsweep {low} {high} {PIN_STEP}\nwrite {name}_xi.raw i(vsweep)\n"
             f"dc Vpad {low} {high} {PIN_STEP}\nwrite {name}_xo.raw i(vpad)")
    loads = []
    for pin, operating in (("xi", parameters.xp_dc), ("xo", parameters.xo_dc)):
        plot = read_plot(f"{name}_{pin}.raw", "sweep")
        voltage = np.real(plot.scale)
        # the source's current flows into its + node, so what leaves the pin into the devices is -i
        current = -np.real(plot.vector(f"i(v{'sweep' if pin == 'xi' else 'pad'})"))
        loads.append(model.PinLoad(voltage, current).zeroed_at(operating))
    return loads


def amplifier(parameters, tables, loads=None):
    """The gain pair at this code's operating point, its rail bypass taken from the rail's .ac swing.

    With XO held, the rail's KCL reads s C v(rail) = gm_p (v(XP) - v(rail)) - gds_p v(rail),
    with the PMOS's gm and gds from its table at the operating point.
    """
    nmos, pmos = tables
    gm, gds = pmos.slopes(parameters.rail - parameters.xp_dc, parameters.rail - parameters.xo_dc)
    ratio = parameters.rail_ratio
    admittance = (gm * (1 - ratio) - gds * ratio) / ratio
    capacitance = float(np.imag(admittance)) / (2 * math.pi * FREQ)
    # the tables' own balance, a few millivolts from the circuit's, so that no drift starts the run
    rail = model.balanced_rail(nmos, pmos, parameters.xp_dc, parameters.xo_dc, VDD)
    if not loads:
        return model.Amplifier(nmos=nmos, pmos=pmos, xp_dc=parameters.xp_dc, xo_dc=parameters.xo_dc,
                               rail_dc=rail, rail_capacitance=capacitance)

    # XI's sweep held XO still, so its slope at the operating point is RF's conductance,
    # which the model puts between XI and XO instead
    xi_load = loads[0].zeroed_at(parameters.xp_dc)
    feedback = float(xi_load(parameters.xp_dc + 0.01) - xi_load(parameters.xp_dc - 0.01)) / 0.02
    xi_load = model.PinLoad(xi_load.voltage, xi_load.current - feedback * (xi_load.voltage - parameters.xp_dc))
    return model.Amplifier(nmos=nmos, pmos=pmos, xp_dc=parameters.xp_dc, xo_dc=parameters.xo_dc,
                           rail_dc=rail, rail_capacitance=capacitance, xi_load=xi_load,
                           xo_load=loads[1].zeroed_at(parameters.xo_dc), feedback_conductance=feedback)


# amplitude regulation, from the core with DET, and XP for the detector, held by sources

DET_HELD = (0.0, 0.4, 0.0025)
DETECTOR_G = (-0.3, 0.9, 0.02)
DETECTOR_DET = (0.0, 0.4, 0.01)
FILTER_FREQ = 1e6
FILTER_HOLD = 1e6
FILTER_LEVELS = (0.0, 0.05, 0.1, 0.125, 0.15, 0.175, 0.2, 0.25, 0.3)
CUT_FLOOR = 0.03


@dataclass(frozen=True)
class Filter:
    """DET's capacitance and PAMP's time constant against DET's level."""
    det: np.ndarray
    det_capacitance: np.ndarray
    pamp_time: np.ndarray

    def at(self, det):
        return (float(np.interp(det, self.det, self.det_capacitance)), float(np.interp(det, self.det, self.pamp_time)))


def detector_static(name="alc_detector"):
    """Net current into DET with G and DET held, from a DC sweep of both; G's resting level and
    its coupling to XP at FREQ, from an operating point and an .ac run with XI driven.

    The describing function reads this table only at G's resting level, so G is swept over
    the grid's one cell that holds it, which keeps the reading of the whole grid's sweep.
    ngspice solves each step of the outer sweep from scratch, by gmin stepping at about 1 s a
    step on the extracted core, so DET is swept inside G.
    """
    det, g, rep = probe("alc", "det"), probe("alc", "g"), probe("alc", "rep")
    ports = "Cport_xi PXI port_xi 1\nVport_xi port_xi 0 dc 0 ac 1\nVhold PXO 0 0\n"
    simulate(f"{name}_coupling", fixture(ports, board=False),
             f"option sparse\nop\nwrite {name}_op.raw v({rep}) v({g})\n"
             f"ac lin 1 {FREQ:g} {FREQ:g}\nwrite {name}_ac.raw v(xdut.xp) v({g})")
    op = read_plot(f"{name}_op.raw", "operating")
    rest = float(np.real(op.voltage(g)[0]))
    ac = read_plot(f"{name}_ac.raw", "frequency")
    coupling = abs(complex(ac.voltage(g)[0]) / complex(ac.voltage("xdut.xp")[0]))

    (g_start, g_stop, g_step), (det_start, det_stop, det_step) = DETECTOR_G, DETECTOR_DET
    cells = round((g_stop - g_start) / g_step)
    if not g_start <= rest <= g_stop:
        raise SimulationError(f"{name}: G rests at {rest:.4g} V, outside {g_start} to {g_stop} V")
    cell = min(int((rest - g_start) / g_step), cells - 1)
    g_low, g_high = g_start + cell * g_step, g_start + (cell + 1) * g_step
    body = fixture(f"Vdet {det} 0 0\nVg {g} 0 {g_low:.6g}", board=False)
    # the node shunt lets the sweep's first point converge at ss_cold on the extracted core
    simulate(name, body, f"option sparse rshunt=1e15\ndc Vdet {det_start} {det_stop} {det_step} Vg {g_low:.6g} {g_high:.6g} {g_step}\n"
                         f"write {name}.raw v({g}) v({det}) i(vdet)")
    g_grid = np.array([g_low, g_high])
    det_grid = np.linspace(det_start, det_stop, round((det_stop - det_start) / det_step) + 1)
    plot = read_plot(f"{name}.raw", "sweep")
    if plot.points != len(g_grid) * len(det_grid):
        raise SimulationError(f"{name}: {plot.points} points, expected {len(g_grid) * len(det_grid)}")
    shape = (len(g_grid), len(det_grid))
    held_g = np.real(plot.voltage(g)).reshape(shape)
    if not (np.allclose(held_g[:, 0], g_grid, atol=1e-6) and np.allclose(np.real(plot.voltage(det)).reshape(shape)[0], det_grid, atol=1e-6)):
        raise SimulationError(f"{name}: sweep grid is not the one asked for")
    # the source's current flows into its + node, which is DET, so i(vdet) is what the circuit puts into DET
    return model.Detector(g_grid, det_grid, np.real(plot.vector("i(vdet)")).reshape(shape), rest, coupling)


SWEPT_DEPTH = (0.1, 0.2, 0.25, 0.3, 0.35, 0.4, 0.5)
SWEPT_DET = (0.1, 0.2, 0.3)
SWEPT_DWELL = 3
SWEPT_LEVEL_DWELL = 5
SWEPT_AVERAGED = 1
SWEPT_STEPS = 40
SWEPT_EDGE = 1e-9


def detector(name="alc_swept"):
    """The detector's describing function: mean current into DET with DET held, against the
    depth of a sine at FREQ on XP, from one transient of the core.

    XP is driven itself, through 1 F, so the coupling onto G, G's load and the pair's well are
    the core's own, and the table's input is XP's swing, which the large-signal runs give; driven
    at XI's pad, MN1's pass ratio would be counted again. XO is held at its operating point
    by 1 nF, fifty times its board load. The depth and DET step together as staircases, at
    the sine's zero crossings, and the current is averaged over the last cycle of each step,
    once G's coupling has settled. Depth runs up at one DET level and down at the next, so each
    step is one depth apart.
    G's coupling settles slowly after a depth step. Read from a step's second cycle, the table
    moved the model's amplitude by up to 0.2%, from its third by up to 0.05% (tt, codes 0 and 4,
    ss_cold and ff_hot, code 0, extracted), so each step dwells three cycles. A step of DET
    also charges DET's capacitance from the source, which takes three cycles at ss_cold, so
    the first step at each level dwells five. The regulated swing is 0.26 to 0.32 V deep at
    every corner, and depths 0.05 V apart around it and 0.1 V apart elsewhere read the
    amplitude of ten depths 0.05 V apart to 0.01%, where five depths 0.1 V apart moved it by
    1.4% at ss_cold, code 0.
    At ss_cold a 1 F hold on XO and the trapezoidal method both stopped the run on XO's ESD
    diode in its first nanosecond, hence the smaller hold, Gear's method and the node shunt.
    """
    static = detector_static()
    det_node, period = probe("alc", "det"), 1 / FREQ
    plan = []
    for index, level in enumerate(SWEPT_DET):
        depths = SWEPT_DEPTH if index % 2 == 0 else SWEPT_DEPTH[::-1]
        plan += [(level, depth, SWEPT_LEVEL_DWELL if step == 0 else SWEPT_DWELL) for step, depth in enumerate(depths)]
    ends = period * np.cumsum([cycles for _, _, cycles in plan])

    def staircase(values):
        points = []
        for index, value in enumerate(values):
            start = ends[index - 1] + SWEPT_EDGE if index else 0
            points += [(start, value), (ends[index], value)]
        return " ".join(f"{time:.12g} {value:.6g}" for time, value in points)

    arm = (f"Vdepth depth 0 pwl({staircase([depth for _, depth, _ in plan])})\n"
           f"Bdrive drive 0 V = v(depth) * sin({2 * math.pi * FREQ:.10g} * time)\n"
           f"Cdrive xdut.xp drive 1\nCxo PXO 0 1n\n"
           f"Vdet {det_node} 0 pwl({staircase([level for level, _, _ in plan])})")
    step = period / SWEPT_STEPS
    simulate(name, fixture(arm, board=False),
             f"option method=gear reltol=1e-4 rshunt=1e15\ntran {step:.4g} {ends[-1]:.6g} 0 {step:.4g}\n"
             f"set wr_singlescale\nset wr_vecnames\nwrdata {name}.txt i(vdet) v(xdut.xp)")
    data = read_columns(RUN_DIR / f"{name}.txt")
    time = data["time"]
    swept = np.empty((len(SWEPT_DEPTH), len(SWEPT_DET)))
    for index, (level, depth, _) in enumerate(plan):
        end = ends[index]
        start = end - SWEPT_AVERAGED * period
        inside = (time > start) & (time <= end + 1e-13)
        if np.count_nonzero(inside) < SWEPT_AVERAGED * SWEPT_STEPS // 2 or time[inside][-1] < end - 1e-12:
            raise SimulationError(f"{name}: the run stops short of DET {level} V, depth {depth} V")
        window = np.concatenate([[start], time[inside]])
        mean = lambda values: np.trapezoid(np.concatenate([[np.interp(start, time, values)], values[inside]]),
                                           window) / (end - start)
        xp = data["v(xdut.xp)"]
        seen = mean(xp) - xp[inside].min()
        if abs(seen / depth - 1) > 0.02:
            raise SimulationError(f"{name}: XP's swing is {seen:.4g} V deep, not {depth} V")
        # the source's current flows into its + node, which is DET, so i(vdet) is what the circuit puts into DET
        swept[SWEPT_DEPTH.index(depth), SWEPT_DET.index(level)] = mean(data["i(vdet)"])
    return model.detector_response(static, SWEPT_DEPTH, SWEPT_DET, swept)


def regulation(codes, tables, name="alc_held"):
    """Each code's DC state with DET held over a sweep, down to where the amplifier carries 3% of its full current."""
    det, rail_net = probe("alc", "det"), probe("amp", "vrail")
    start, stop, step = DET_HELD
    control = ["option sparse rshunt=1e15"]
    for code in codes:
        control += [set_trim(code), f"dc Vdet {start} {stop} {step}",
                    f"write {name}_{code}.raw v(xdut.xp) v(xo) v(xdut.pamp) i(vdd)"]
    simulate(name, fixture(f"Vdet {det} 0 0", trim=codes[0], board=False), "\n".join(control))
    nmos = tables[0]
    held = {}
    for code in codes:
        plot = read_plot(f"{name}_{code}.raw", "sweep")
        levels = np.real(plot.scale)
        xp, xo = np.real(plot.voltage("xdut.xp")), np.real(plot.voltage("xo"))
        current = nmos(xp, xo)
        # keep the falling part, since the current flattens where the DAC is cut off
        keep = [0]
        for index in range(1, len(levels)):
            if current[index] < current[keep[-1]] and current[keep[-1]] > CUT_FLOOR * current[0]:
                keep.append(index)
        if len(keep) < 10:
            raise SimulationError(f"{name}: code {code}'s amplifier current does not fall with DET")
        keep = np.array(keep)
        held[code] = model.Regulation(
            det=levels[keep], amplifier_current=current[keep], xp_dc=xp[keep], xo_dc=xo[keep],
            pamp=np.real(plot.voltage("xdut.pamp"))[keep], supply_current=-np.real(plot.vector("i(vdd)"))[keep])
    return held


def filters(code, name="alc_filter"):
    """DET's capacitance and PAMP's time constant, from .ac runs with DET held through 1 MOhm at
    a set of levels. The resistor's conductance is real, so DET's capacitance is read past it."""
    det = probe("alc", "det")
    body = fixture(f"Vhold det_hold 0 0\nRhold det_hold {det} {FILTER_HOLD:g}\n"
                   f"Idet 0 {det} dc 0 ac 1\nIpamp 0 xdut.pamp dc 0 ac 0", trim=code, board=False)
    control = ["option sparse"]
    for index, level in enumerate(FILTER_LEVELS):
        control += [f"alter vhold dc = {level:.4g}",
                    "alter @idet[acmag] = 1", "alter @ipamp[acmag] = 0", "op",
                    f"write {name}_op_{index}.raw v({det})",
                    f"ac lin 1 {FILTER_FREQ:g} {FILTER_FREQ:g}", f"write {name}_det_{index}.raw v({det})",
                    "alter @idet[acmag] = 0", "alter @ipamp[acmag] = 1",
                    f"ac lin 1 {FILTER_FREQ:g} {FILTER_FREQ:g}", f"write {name}_pamp_{index}.raw v(xdut.pamp)"]
    simulate(name, body, "\n".join(control))
    omega = 2 * math.pi * FILTER_FREQ
    rows = []
    for index in range(len(FILTER_LEVELS)):
        level = float(np.real(read_plot(f"{name}_op_{index}.raw", "operating").voltage(det)[0]))
        det_admittance = 1 / complex(read_plot(f"{name}_det_{index}.raw", "frequency").voltage(det)[0])
        pamp_admittance = 1 / complex(read_plot(f"{name}_pamp_{index}.raw", "frequency").voltage("xdut.pamp")[0])
        capacitance = det_admittance.imag / omega
        if capacitance <= 0 or pamp_admittance.real <= 0 or pamp_admittance.imag <= 0:
            raise SimulationError(f"{name}: DET or PAMP is not a conductance and a capacitance at {level:.3g} V")
        rows.append((level, capacitance, pamp_admittance.imag / omega / pamp_admittance.real))
    rows = sorted(rows)
    levels = np.array([row[0] for row in rows])
    if np.any(np.diff(levels) <= 1e-4):
        raise SimulationError(f"{name}: DET did not follow its hold: {levels}")
    return Filter(levels, np.array([row[1] for row in rows]), np.array([row[2] for row in rows]))


OPERATING_POINTS = 7
SMALLEST_SHARE = 0.05
MOTIONAL_POINTS = 20


def regulated_model(parameters, tables, loads, detector_table, held, low=5e-6, settle_mean=True):
    """The regulated steady state at one code, and the curves it was found on.

    The large-signal runs sit at operating points of the held-DET sweep from the code's full
    current down to 5% of it, and at motional currents up to where XI would swing to the pin
    loads' headroom with C1 alone.
    """
    base = amplifier(parameters, tables, loads)
    full = held.amplifier_current[0]
    targets = full * np.geomspace(SMALLEST_SHARE, 1, OPERATING_POINTS)
    targets[-1] = full
    amplifiers = []
    for target in targets:
        level = held.det_for(target)
        xp_dc, xo_dc = held.at(level, "xp_dc"), held.at(level, "xo_dc")
        amplifiers.append(amplifier_at(base, loads, tables, xp_dc, xo_dc))
    network = parameters.network()
    # the largest trial swing stays well inside the pin table, whose top is past it to leave room
    # for XI's mean to rise at that swing
    headroom = VDD + TRIAL_HEADROOM - 0.05 - parameters.xp_dc
    currents = np.geomspace(low, 2 * math.pi * FREQ * network.c1 * headroom, MOTIONAL_POINTS)
    curves = model.regulated_curves(network, amplifiers, parameters.pass_ratio, FREQ, currents, detector_table, settle_mean)
    return curves, model.regulated_steady_state(curves, held, CRYSTAL)


def amplifier_at(base, loads, tables, xp_dc, xo_dc):
    """The same gain pair at another operating point: the rail balanced again, the pin loads zeroed there."""
    nmos, pmos = tables
    rail = model.balanced_rail(nmos, pmos, xp_dc, xo_dc, VDD)
    xi_load = loads[0].zeroed_at(xp_dc)
    feedback = base.feedback_conductance
    xi_load = model.PinLoad(xi_load.voltage, xi_load.current - feedback * (xi_load.voltage - xp_dc))
    return model.Amplifier(nmos=nmos, pmos=pmos, xp_dc=xp_dc, xo_dc=xo_dc, rail_dc=rail,
                           rail_capacitance=base.rail_capacitance, xi_load=xi_load,
                           xo_load=loads[1].zeroed_at(xo_dc), feedback_conductance=feedback)
