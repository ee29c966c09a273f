# xcenlow.stress_margin_mv

Row of the project's own configuration: at least 0 mV. EN high, XCEN low, a 470 uA cosine
motional current in place of the crystal's arm, the stress extractor over every device under
xdut. All runs are on the schematic netlist.

| Attempt | What changed | tt | ss_cold | ff_hot | Worst device |
|---|---|---|---|---|---|
| 1 | amplifier NMOS 20u/0.5u, XP's DC level 0.23 V at tt | not run | not run | -961.7 | MN1 gate-source, with a 400 uA current whose operating point took a DC step (bench fault, since fixed) |
| 2 | same, bench fixed (the step applied after the operating point) | not run | not run | -233.5 | MN1 gate-source, XI at -0.33 V |
| 3 | amplifier NMOS 5u/0.13u for a higher threshold, XP's DC level 0.40 V at tt | not run | not run | -67.8 | MN1 gate-source, 400 uA |
| 4 | 470 uA, the steady amplitude at code 7 and ff_hot from the osc bench, tolerant input as committed | -129.7 | -107.3 | -169.2 | tt: MP1's gate switch, gate-bulk with XI at -0.23 V; ss_cold: amplifier NMOS gate-drain, XO below VSS; ff_hot: MN1 gate-drain, XI at -0.27 V |

The squarer input itself stays within 9 mV of VSS in every run (sqin_max_mv). What is left is
the sine's amplitude: at code 7 and ff_hot the crystal swings XI by 0.69 V around a 0.3 V DC
level. Amplitude regulation, or a higher DC level at XP, is the next step.

Since the osc bench's energy balance has the crystal's C0 in place, its steady amplitude at
code 7 and ff_hot is 523 uA, so the bench now holds 530 uA. On the extracted core that gives
-215.5 mV at tt, -242.0 mV at ss_cold and -254.2 mV at ff_hot (xcenlow bench, extracted). The
worst devices are the well switch from XI to FNW (gate-drain 1.516 V at tt, gate-source 1.674 V
at ff_hot) and the gain PMOS (gate-drain 1.422 V at ss_cold). No further attempt was made at
530 uA.

The squarer's input is no longer held at VSS with XCEN low (design review DR24). It stays
self-biased at its trip point, so sqin_max_mv now reads the trip point with the sine on top:
734, 812 and 659 mV at tt, ss_cold and ff_hot, with XC at most 0.012 mV. xcenlow_stress is
54.9, 58.7 and 51.2 mV there, and the worst device is the amplifier's RF switch (xcenlow
bench, extracted, runs/recv_host_xcen_low.md).
