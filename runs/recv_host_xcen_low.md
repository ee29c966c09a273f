# A host with EN high and XCEN low

The squarer's input now stays self-biased while XCEN is low. HOLD, its decode and the NMOS
that tied SQIN to VSS are gone from cells/husk_squarer.spice and from the squarer's drawn
rows, and the NAND's XCEN input alone holds XC low. The recv_host bench runs each of its three
cases (0.3 ns and 1 ns first edges, 400 ns each, and two bursts 6 us apart, 7.1 us) twice, with
XCEN high and with XCEN low from the start, each run to its own raw file. host_start_stress,
host_burst_stress and alc_host_stress take the worse of both states.

Every figure below is on the extracted core of this change (`make gds extracted`, the cells.spice
of each run is the project's extracted netlist), from `signoff sim signoff/husk.toml BENCH
--corner CORNER --samples 0`.

## The drawn core

`signoff run signoff/husk_core.toml` gives SIGNOFF PASS: DRC, LVS, extraction and the layout
fault pass, and core_neg_res is 261.7 Ohm. The project's LU.b script (`make latchup`) passes.

## recv_host

Margins are VDD + 100 mV less the worst terminal pair, in mV.

| Row | XCEN | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| host_start_stress | high | -796.2 | -846.9 | -744.2 |
| host_start_stress | low | -799.3 | -847.6 | -744.5 |
| host_burst_stress | high | -786.9 | -846.8 | -697.4 |
| host_burst_stress | low | -788.4 | -846.5 | -697.7 |
| alc_host_stress | high | -227.0 | -296.7 | -120.6 |
| alc_host_stress | low | -226.2 | -289.2 | -119.9 |
| Row figure, worse of both | | -799.3 / -788.4 / -227.0 | -847.6 / -846.8 / -296.7 | -744.5 / -697.7 / -120.6 |

The per-state figures come from the post script's worst device in each raw file. The worst
device is the squarer's NAND input device (SQIN, gate-bulk) at tt and ss_cold, and MP1's gate
switch (GATE to XI, gate-source) at ff_hot. In husk_alc it is the G-side pair against its
cascode (gate-drain) at every corner.

XP's peak, in V:

| Case | XCEN | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 0.3 ns edges | high | 1.9549 | 1.7513 | 2.0920 |
| 0.3 ns edges | low | 1.9550 | 1.7530 | 2.0917 |
| 1 ns edges | high | 2.0301 | 1.8984 | 2.1055 |
| 1 ns edges | low | 2.0299 | 1.8978 | 2.1054 |
| two bursts | high | 2.0353 | 1.9116 | 2.1057 |
| two bursts | low | 2.0350 | 1.9047 | 2.1055 |

XP's peak moves by at most 6.9 mV between the XCEN states, so the squarer's coupling capacitor
no longer changes what the bootstrap does to a host's first edge. The three rows stay missed for
the reason they missed before (MP1's gate sits at VSS with EN high).

CPU time of the whole bench (ngspice and the post script, `/usr/bin/time`), with at most two
simulations of this work running at once on a shared machine:

| Corner | CPU s |
|---|---|
| tt | 353 |
| ss_cold | 352 |
| ff_hot | 340 |
| tt, the bench without the XCEN-low runs on the same core | 188 |

## Other benches on the new core

| Bench | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| xcenlow | xcenlow_stress | 54.9 mV | 58.7 mV | 51.2 mV |
| xcenlow | SQIN's highest level | 734 mV | 812 mV | 659 mV |
| xcenlow | XC's highest level | 0.007 mV | 0.008 mV | 0.012 mV |
| recv | recv_duty_2x, recv_duty_1x | 50.90%, 50.37% | 50.80%, 50.14% | 51.03%, 50.51% |
| recv | recv_stress, recv_modechange_stress | 21.6 mV, 21.0 mV | 21.5 mV, 21.6 mV | 31.0 mV, 30.9 mV |
| osc, code 4 | osc_duty, osc_power, osc_stress | 52.83%, 7.08 uW, 73.1 mV | not run | not run |
| osc, code 4 | model_amplitude, osc_frequency | +0.81%, 4.00059 MHz | not run | not run |
| recv_edge | recv_edge_stress | 20.2 mV | not run | not run |
| hostrelease | host_memory_release | 4.02 us | not run | not run |

With XCEN low the squarer's input now sits on its trip point with the sine on top (SQIN up to
0.81 V), and XC stays at VSS. The worst device of the xcenlow run is the amplifier's RF switch
at every corner, not the squarer. The osc bench ran at tt and code 4 only, with no mismatch
samples. Not run on this core: nres, padleak, startup, alc, recv_enphase, model, and the osc
bench at codes 0 and 7 or at ss_cold and ff_hot.

None of the planted faults in tests/faults touches the squarer. Each applies to a copy with
`patch -p1 --batch --forward`, as signoff applies it. `git apply --check` refuses
alc_dead_zone_as_input.patch because its hunk has no context lines, on the core before this
change too. The faults were not rerun, except the layout fault inside the husk_core sign-off.
