"""HUSK model bench: the model's parameters from the core's own runs at this corner, and the
transistors' negative resistance that the model is judged against."""

import csv
import math
from dataclasses import replace

import numpy as np

import fixture
from fixture import CRYSTAL, FREQ, RUN_DIR, TEMP, VDD, SimulationError, read_plot, simulate
from husk import model, nres

CODES = list(range(8))
REPORTED_CODES = (0, 4, 7)
LOOP_CODES = (0, 7)
SWEEP = (3.9e6, 4.1e6, 41)
NOISE_SWEEP = (1e3, 1e9, 20)
OFFSETS = np.geomspace(10, 1e6, 51)
SENSE = 1e3
LOOP_BAND = (1e-1, 1e9)

# the envelope runs over three times the quasi-static start-up, in fixed steps
ENVELOPE_SPAN = 3
ENVELOPE_STEPS = 30000

CODE_FIGURES = (("amplitude", "ua"), ("amplifier", "ua"), ("amplifier_full", "ua"), ("xi_low", "v"), ("xi_high", "v"),
                ("xp_low", "v"), ("det", "v"), ("pamp", "v"), ("det_pole", "us"), ("pamp_pole", "us"),
                ("phase_margin", "deg"), ("crossing", "rad_s"), ("overshoot", "pct"), ("settling", "ms"),
                ("startup", "ms"), ("power_regulated", "uw"), ("xi_mean_offset", "mv"), ("jitter", "ps"), ("jitter_squarer", "ps"))

# the nres bench's arrangement: crystal without its motional arm, 1 A from XO's pin into XI's
STATIC_ARM = "Xcrystal PXI PXO crystal_static\nItest PXO PXI dc 0 ac 1"


def transistor_sweeps():
    """The nres bench's .ac measurement at each code: 1 A between the pins, motional arm removed."""
    control = ["option sparse"]
    for code in CODES:
        control += [fixture.set_trim(code), "op",
                    f"ac lin {SWEEP[2]} {SWEEP[0]:g} {SWEEP[1]:g}",
                    f"write nres_{code}.raw v(pxi) v(pxo)"]
    simulate("nres", fixture.fixture(STATIC_ARM, trim=0),
             "\n".join(control))
    sweeps = {}
    for code in CODES:
        plot = read_plot(f"nres_{code}.raw", "frequency")
        frequency = np.real(plot.scale)
        sweeps[code] = (frequency, -np.real(plot.voltage("pxi") - plot.voltage("pxo")))
    return sweeps


def noise_spectra(codes, squarer_input, det_levels):
    """Open-circuit noise between the pins and at the squarer's input, each code with DET held at
    its regulated level, with KLU off."""
    start, stop, points = NOISE_SWEEP
    control = ["option sparse"]
    runs = []
    for code in codes:
        control += [fixture.set_trim(code), f"alter vdet dc = {det_levels[code]:.6g}"]
        for name, output in (("pins", "v(pxi,pxo)"), ("squarer", f"v({squarer_input})")):
            control += [f"noise {output} itest dec {points} {start:g} {stop:g}",
                        f"setplot noise{2 * len(runs) + 1}",
                        f"write noise_{name}_{code}.raw onoise_spectrum"]
            runs.append((name, code))
    arm = f"{STATIC_ARM}\nVdet {fixture.probe('alc', 'det')} 0 0"
    log = simulate("noise", fixture.fixture(arm, trim=codes[0]), "\n".join(control))
    if "KLU" in log or "SPARSE" not in log:
        raise SimulationError("noise: the run did not use the Sparse solver, and KLU breaks .noise")
    spectra = {}
    for name, code in runs:
        plot = read_plot(f"noise_{name}_{code}.raw", "frequency")
        spectra[name, code] = (np.real(plot.scale), np.real(plot.vector("onoise_spectrum")) ** 2)
    return spectra


def resistor_noise_ratio():
    """A feedback resistor segment's noise density over 4 k T R, from .noise at 10 kHz."""
    body = (f".include {fixture.HEADER}\nItest 0 a dc 0 ac 1\nXr a 0 0 rhigh w=0.5u l=184u\n")
    simulate("rhigh_noise", body,
             "option sparse\nop\nac lin 1 10e3 10e3\nwrite rhigh_ac.raw v(a)\n"
             "noise v(a) itest lin 1 10e3 10e3\nsetplot noise1\nwrite rhigh_noise.raw onoise_spectrum")
    resistance = float(np.real(read_plot("rhigh_ac.raw", "frequency").voltage("a")[0]))
    density = float(np.real(read_plot("rhigh_noise.raw", "frequency").vector("onoise_spectrum")[0])) ** 2
    return density / (4 * model.BOLTZMANN * model.kelvin(TEMP) * resistance)


def flicker_corner(parameters):
    """Where the gain pair's drain current noise at its operating point is twice its white level.

    Each drain is read across a noiseless sense resistor, small beside the device's output
    resistance.
    """
    body = (f".include {fixture.HEADER}\n"
            f"Vgn gn 0 dc {parameters.xp_dc:.6g} ac 1\nVdn supply_n 0 {parameters.xo_dc:.6g}\n"
            f"Rsn supply_n dn {SENSE:g} noisy=0\nXn dn gn 0 0 {fixture.NMOS}\n"
            f"Vrail rail 0 {parameters.rail:.6g}\nVgp gp 0 dc {parameters.xp_dc:.6g} ac 1\n"
            f"Vdp supply_p 0 {parameters.xo_dc:.6g}\nRsp supply_p dp {SENSE:g} noisy=0\n"
            f"Xp dp gp rail rail {fixture.PMOS}\n")
    start, stop, points = 10.0, 100e6, 10
    simulate("flicker", body,
             f"option sparse\nop\nnoise v(dn) vgn dec {points} {start:g} {stop:g}\nsetplot noise1\n"
             f"write flicker_n.raw onoise_spectrum\n"
             f"noise v(dp) vgp dec {points} {start:g} {stop:g}\nsetplot noise3\n"
             f"write flicker_p.raw onoise_spectrum")
    frequency = np.real(read_plot("flicker_n.raw", "frequency").scale)
    density = sum(np.real(read_plot(f"flicker_{device}.raw", "frequency").vector("onoise_spectrum")) ** 2
                  for device in "np")
    above = np.nonzero(density > 2 * density[-1])[0]
    if len(above) == 0 or above[-1] + 1 >= len(frequency):
        raise SimulationError("the gain pair's noise has no flicker corner inside the sweep")
    low, high = above[-1], above[-1] + 1
    share = math.log(density[low] / (2 * density[-1])) / math.log(density[low] / density[high])
    return float(math.exp(math.log(frequency[low]) + share * math.log(frequency[high] / frequency[low])))


def regulated(parameters, tables, loads, detector, held, filters):
    """The regulated steady state at one code, the loop's phase margin there, and the envelope from the noise."""
    curves, state = fixture.regulated_model(parameters, tables, loads, detector, held)
    det_capacitance, pamp_time = filters.at(state.det)
    coefficients = model.loop_coefficients(curves, held, state, det_capacitance, pamp_time, CRYSTAL)
    margin, crossing = model.phase_margin(model.regulation_loop(coefficients), LOOP_BAND[0], LOOP_BAND[1])

    # below the curves' least amplifier current the regulator has cut the DAC off
    floor = curves.amplifier_currents[0]
    resistance = lambda im, current: curves.resistance_at(im, max(current, floor))
    net = lambda im, current, det: curves.detector_at(im, max(current, floor), det)
    held_current = lambda det: held.at(det, "amplifier_current")
    quasi_static = lambda im: model.regulated_resistance(curves, held, im)[0]
    estimate = model.start_up_time(quasi_static, state.motional_current, CRYSTAL, TEMP)
    seed = model.noise_seed(CRYSTAL, TEMP)
    envelope = model.regulated_envelope(resistance, net, held_current, det_capacitance, pamp_time, CRYSTAL, seed,
                                        model.det_balance(curves, held, seed), ENVELOPE_SPAN * estimate,
                                        ENVELOPE_STEPS)
    startup, overshoot, settling = model.envelope_figures(envelope, state.motional_current)

    # at the least swing the settled mean must be the held sweep's XP at that amplifier current
    held_xp = np.array([held.at(held.det_for(current), "xp_dc") for current in curves.amplifier_currents])
    offset = np.max(np.abs(curves.xi_mean[0] - held_xp))
    return curves, state, {
        "xi_mean_offset_mv": offset * 1e3,
        "amplitude_ua": state.motional_current * 1e6,
        "amplifier_ua": state.amplifier_current * 1e6,
        "amplifier_full_ua": state.full_current * 1e6,
        "xi_low_v": state.xi_low,
        "xi_high_v": state.xi_high,
        "xp_low_v": state.xp_low,
        "det_v": state.det,
        "pamp_v": state.pamp,
        "det_pole_us": det_capacitance / coefficients.detector_conductance * 1e6,
        "pamp_pole_us": pamp_time * 1e6,
        "phase_margin_deg": margin,
        "crossing_rad_s": crossing,
        "overshoot_pct": 100 * overshoot,
        "settling_ms": settling * 1e3,
        "startup_ms": startup * 1e3,
        "power_regulated_uw": model.power(state.supply_current, VDD) * 1e6,
    }


def main():
    fixture.check_environment("model")
    squarer_input = fixture.probe("squarer", "sqin")
    parameters = fixture.core_parameters(CODES)
    tables = fixture.device_tables()
    loads = fixture.pin_loads(parameters[0])
    sweeps = transistor_sweeps()
    detector = fixture.detector()
    held = fixture.regulation(list(REPORTED_CODES), tables)
    filters = fixture.filters(REPORTED_CODES[0])
    figures, rows = {}, []

    # small signal at every code
    results = {}
    for code in CODES:
        network = parameters[code].network()
        frequency, transistors = sweeps[code]
        if not frequency[0] <= FREQ <= frequency[-1]:
            raise SimulationError(f"the .ac sweep misses {FREQ:g} Hz")
        results[code] = {
            "network": network,
            "nres_model": float(model.negative_resistance(network, FREQ)),
            "nres_ac": float(np.interp(FREQ, frequency, transistors)),
            "power_uw": model.power(parameters[code].supply_current, VDD) * 1e6,
        }
        rows += [("neg_res_code", code, results[code]["nres_model"]),
                 ("neg_res_code_ac", code, results[code]["nres_ac"]),
                 ("power", code, results[code]["power_uw"])]
    results[0]["tau_ms"] = model.envelope_time_constant(results[0]["nres_model"], CRYSTAL) * 1e3

    # regulated steady state, loop and envelope
    states = {}
    for code in REPORTED_CODES:
        _, states[code], regulated_figures = regulated(parameters[code], tables, loads, detector,
                                                            held[code], filters)
        results[code].update(regulated_figures)
        rows += [("amplitude", code, results[code]["amplitude_ua"]), ("startup", code, results[code]["startup_ms"])]

    # noise at the regulated operating point
    spectra = noise_spectra(list(REPORTED_CODES), squarer_input, {code: states[code].det for code in REPORTED_CODES})
    for code in REPORTED_CODES:
        result, state = results[code], states[code]
        network = result["network"]
        frequency, density = spectra["pins", code]
        factor = model.noise_factor(float(np.interp(FREQ, frequency, density)), CRYSTAL, TEMP)
        im = state.motional_current
        signal = model.signal_power(im, CRYSTAL)
        rail = model.balanced_rail(*tables, state.xp_dc, state.xo_dc, VDD)
        corner = flicker_corner(replace(parameters[code], xp_dc=state.xp_dc, xo_dc=state.xo_dc, rail=rail))
        noise = model.phase_noise_dbc(OFFSETS, FREQ, factor, signal, CRYSTAL.q, corner, TEMP)
        rows += [(f"phase_noise_code{code}", offset, value) for offset, value in zip(OFFSETS, noise)]

        # XI's swing at the steady state, where the network's gm has fallen to the critical gm
        gm_critical = model.critical_gm(network, CRYSTAL.rm, FREQ)
        steady_network = network.with_gm(gm_critical)
        v_xi, _ = nres.three_point_voltages(steady_network.gm, steady_network.gds, steady_network.c1,
                                             steady_network.c2, steady_network.c3, FREQ)
        squarer_swing = abs(v_xi) * im * abs(parameters[code].pass_ratio) * abs(parameters[code].squarer_ratio)
        squarer_frequency, squarer_density = spectra["squarer", code]
        crossing = model.crossing_period_jitter(squarer_frequency, squarer_density,
                                                2 * math.pi * FREQ * squarer_swing, 1 / FREQ)
        oscillator = model.oscillator_period_jitter(factor, signal, CRYSTAL.q, FREQ, TEMP)
        result.update(noise_factor=factor, flicker_khz=corner / 1e3, gm_crit_us=gm_critical * 1e6,
                      jitter_ps=math.hypot(crossing, oscillator) * 1e12,
                      jitter_oscillator_ps=oscillator * 1e12, jitter_squarer_ps=crossing * 1e12,
                      pn_1k=float(model.phase_noise_dbc(1e3, FREQ, factor, signal, CRYSTAL.q, corner, TEMP)),
                      pn_100k=float(model.phase_noise_dbc(100e3, FREQ, factor, signal, CRYSTAL.q, corner, TEMP)))

    # code 0 against the transistors, over the sweep as well
    base = results[0]
    frequency, transistors = sweeps[0]
    rows += [("neg_res", f, float(model.negative_resistance(base["network"], f))) for f in frequency]
    rows += [("neg_res_ac", f, r) for f, r in zip(frequency, transistors)]
    gm_peak, r_max = model.peak_negative_resistance(base["network"], FREQ)
    network = base["network"]
    figures.update({
        "nres_error_pct": 100 * abs(base["nres_model"] - base["nres_ac"]) / base["nres_ac"],
        "jitter_ps": max(results[code]["jitter_ps"] for code in REPORTED_CODES),
        "alc_phase_margin_deg": min(results[code]["phase_margin_deg"] for code in LOOP_CODES),
        "alc_settling_ms": max(results[code]["settling_ms"] for code in LOOP_CODES),
        "nres_model_ohm": base["nres_model"],
        "nres_ac_ohm": base["nres_ac"],
        "gm_us": abs(network.gm) * 1e6,
        "gm_phase_deg": math.degrees(np.angle(network.gm)),
        "gm_xp_us": abs(parameters[0].amplifier_gm()) * 1e6,
        "gds_us": network.gds * 1e6,
        "c1_pf": network.c1 * 1e12,
        "c2_pf": network.c2 * 1e12,
        "c3_pf": network.c3 * 1e12,
        "rail_c_pf": fixture.amplifier(parameters[0], tables).rail_capacitance * 1e12,
        "gm_crit_us": base["gm_crit_us"],
        "nres_max_ohm": r_max,
        "gm_peak_us": gm_peak * 1e6,
        "pulling_ppm": 1e6 * (model.oscillation_frequency(network, CRYSTAL) / CRYSTAL.fs - 1),
        "pulling_load_ppm": model.pulling_ppm(network, CRYSTAL),
        "rhigh_noise_ratio": resistor_noise_ratio(),
        "tau_code0_ms": base["tau_ms"],
    })
    for code in REPORTED_CODES:
        result = results[code]
        figures[f"power_code{code}_uw"] = result["power_uw"]
        for stem, unit in CODE_FIGURES:
            figures[f"{stem}_code{code}_{unit}"] = result[f"{stem}_{unit}"]
        figures[f"noise_factor_code{code}"] = result["noise_factor"]
        figures[f"flicker_corner_code{code}_khz"] = result["flicker_khz"]
        figures[f"phase_noise_1k_code{code}_dbc"] = result["pn_1k"]
        figures[f"phase_noise_100k_code{code}_dbc"] = result["pn_100k"]
    figures["startup_max_ms"] = max(results[code]["startup_ms"] for code in REPORTED_CODES)

    if not 0.8 < figures["rhigh_noise_ratio"] < 1.25:
        raise SimulationError(f"rhigh makes {figures['rhigh_noise_ratio']:.3g} of its thermal noise")
    with open(RUN_DIR / "model_curves.csv", "w", newline="") as output:
        writer = csv.writer(output)
        writer.writerow(["curve", "x", "y"])
        writer.writerows((name, f"{x:.6g}", f"{y:.6g}") for name, x, y in rows)
    fixture.print_figures(figures)


if __name__ == "__main__":
    fixture.run_bench("model", main)
