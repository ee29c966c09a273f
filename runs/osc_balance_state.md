# The osc bench's settled balance

XI's mean settles through RF with RF x C1 of 30 to 70 us, so a balance run of a few
microseconds from the model's presets reads a state on its way. The osc bench now solves for
the regulated state at each motional current it tries: Newton steps on the map from a
balance run's preset (XI's mean, XO's mean, DET and PAMP, read at the cosine's phase zero) to
the same four at the run's end, 20 cycles later. The Jacobian comes from runs with one state
moved by 10 mV (PAMP 20 mV) and is kept by Broyden's update. The state counts as settled when
the Newton step from the last run's preset, the extrapolated error, is under 2 mV in every
state; that run's 2 P / Im^2 is the point's negative resistance. Past the DAC's cut-off (PAMP
above its level where the held-DET sweep leaves the pair 3% of its full current) PAMP's preset
is held and only the other three are solved.

All runs below are on the extracted core.

## What the state does on its own

A balance run at tt, code 4, 167.4 uA, from the model's presets (XI 0.2899 V, XO 0.2853 V,
DET 0.1707 V, PAMP 0.8457 V), 60 us, a 100th of a period. R is 2 P / Im^2 over the 12 cycles
before each time.

| Time (us) | XI (V) | XO (V) | DET (V) | PAMP (V) | R (Ohm) |
|---|---|---|---|---|---|
| 3 | 0.2827 | 0.2374 | 0.1816 | 0.8616 | 77.5 (from 0) |
| 7.5 | 0.2789 | 0.2293 | 0.1886 | 0.8961 | 16.8 |
| 15 | 0.2670 | 0.2271 | 0.1903 | 0.9270 | -3.1 |
| 30 | 0.2594 | 0.2274 | 0.1905 | 0.9552 | -8.5 |
| 60 | 0.2519 | 0.2280 | 0.1906 | 0.9666 | -9.4 |

DET settles within about 15 us, XO's mean follows XI's, and XI's mean still falls by 0.65 mV
every 2 us at 60 us. PAMP keeps rising past the DAC's cut-off, where the pair carries only a
few percent of its current. The same run's first 7.5 us at a 50th of a period gave
16.36 Ohm against 16.76 Ohm, so the balance runs take a 50th.

## Solver attempts (tt, code 4 unless named)

| Attempt | Result |
|---|---|
| Broyden's update from a diagonal guess (share of each state's error left after a run 0.85, 0.3, 0.1, 0.6), 30-cycle runs | 204.8 uA: PAMP's step grew to 150 mV once PAMP crept past the cut-off. 136.5 uA: not settled in 6 runs, XO's change over a run swung from -85 to +281 mV |
| XI's and PAMP's columns measured once, then Broyden | 136.5 uA: not settled in 6 runs, since the columns came from 204.8 uA past the cut-off |
| Every column measured in each regime and again when a step fails to halve the error, 20-cycle runs, PAMP following its own runs past the cut-off | 150 uA from the model's presets: settled in 4 runs, 51.6 Ohm. 204.8 uA: XI's extrapolated error bounced between -7 and +4 mV while PAMP crept 4 mV a run, not settled in 6 |
| As above, PAMP's preset held past the cut-off | 204.8 uA settled in 3 runs at -16.9 Ohm, 186.2 uA in 3 at -10.5 Ohm, 124.1 uA in 5 at 282.2 Ohm. The search by false position crept from one side and the bench passed its 10 minutes |
| False position with the Illinois rule, 8 points at most, 20 minutes | see the bench runs below |

## Bench runs

Each run is one `signoff sim signoff/husk.toml osc --samples 0` on the extracted core, one
ngspice thread, with the machine shared by two to four other simulations. Times are the
command's wall time from its folder's files: the model step (the core's parameter runs and
the model itself), the balance and the seeded run. The residual of the seeded run and the
settled balance's R - Rm at the model's amplitude are the same quantity, read two ways.

| Corner, code | Model (uA) | Settled balance (uA) | Model against balance | Balance points (uA: Ohm) | R - Rm at the model's amplitude, balance / seeded (Ohm) | Preset drift over the seeded run, XI / XO / DET / PAMP (mV) | Power (uW) | Duty (%) | osc_stress (mV) | XI lowest / highest (V) | Time: total, model, balance (runs), seeded (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 4 | 204.8 | 152.4 | +34.3% | 204.8: -16.9, 186.2: -10.5, 124.1: 282.2, 174.8: -8.8, 166.0: -8.4, 153.9: 25.7, 149.6: 54.8, 152.6: 33.6 | -51.9 / -51.8 | +0.3 / -0.1 / +0.6 / +16.3 | 4.97 | 53.1 | 69.5 | -0.030 / 0.564 | 965, 173, 729 (79), 63 |
| tt, 0 | 185.9 | 144.4 | +28.7% | 185.9: -14.1, 169.0: -10.3, 112.7: 158.3, 151.6: 11.0, 144.4: 35.7 | -49.1 / -49.4 | -0.0 / -0.0 / +0.8 / +14.9 | 5.00 | 53.3 | 72.2 | -0.020 / 0.517 | 721, 135, 532 (69), 54 |
| tt, 7 | 210.5 | 155.2 | +35.6% | 210.5: -18.2, 191.4: -11.6, 127.6: 365.6, 156.2: 27.1, 153.2: 51.5 | -53.2 / -53.1 | -0.3 / -0.0 / +0.5 / +12.8 | 5.01 | 53.1 | 69.8 | -0.030 / 0.581 | 722, 159, 483 (47), 79 |
| ff_hot, 0 | 133.5 | 116.3 | +14.8% | 133.5: -4.0, 121.4: 18.0, 112.8: 50.7, 116.8: 32.8, 114.5: 42.9 | -39.0 / -38.6 | -0.4 / -0.1 / +0.7 / +2.8 | 17.98 | 55.0 | 79.2 | 0.055 / 0.440 | 401, 175, 161 (15), 65 |
| ff_hot, 4 | 148.8 | 131.6 | +13.1% | 148.8: 2.6, 135.3: 24.9, 129.6: 40.9, 132.1: 33.3 | -32.4 / -31.9 | -0.3 / -0.1 / +0.5 / +2.3 | 17.95 | 54.5 | 75.6 | 0.050 / 0.480 | 410, 189, 134 (11), 87 |

The tt runs at codes 0 and 4 used the search before a bracket end past the DAC's cut-off was met
halfway, and measured the Jacobian again whenever a step failed to halve the error: at tt, code 4, 14
sets of Jacobian runs (50 of its 79 balance runs). The ff_hot, code 0 run used the search before
the Illinois rule and went back to 116.8 uA once. At tt the model's amplitude sits past the
DAC's cut-off, so PAMP drifts by 15 to 16 mV over the seeded run there.

At ss_cold the model step stops ("XI's mean is still moving by 5.66 mV a round after 6
rounds", code 4), so the bench gives no figure. The balance was run at ss_cold, code 4 in a
copy of that run's folder with hand presets in place of the model's state (165 uA, XI 0.34 V,
XO 0.30 V, DET 0.22 V, PAMP 0.85 V), followed by the bench's own seeded run at 165 uA from the
state settled there:

| Corner, code | Hand start (uA) | Settled balance (uA) | Balance points (uA: Ohm) | R - Rm at 165 uA, balance / seeded (Ohm) | Preset drift over the seeded run (mV) | Power (uW) | Duty (%) | osc_stress (mV) | Time: balance (runs), seeded (s) |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold, 4 | 165.0 | 183.0 | 165.0: 124.1, 181.5: 42.3, 185.1: 25.1 | +89.1 / +78.5 | -5.3 / -26.4 / +7.0 / +7.7 | 6.04 | 54.2 | 196.6 | 335 (39), 73 |

Seeded 10% below the settled balance, the crystal's envelope grows over the run, so the
presets drift further there than at the other runs.

## What the settled criterion misses

The 240 us run at tt, code 4 (runs/osc_settled_240us.md) showed that a state whose four
presets return within 2 mV at the run's end is not always steady inside the run. The cycle
means inside accepted runs move as well at ff_hot, code 4: at 132.1 uA DET's cycle mean goes
0.1271, 0.1298, 0.1317, 0.1326, 0.1351 V at cycles 1, 5, 10, 15 and 19, and at 148.8 uA
PAMP's between 1.0635 and 1.0799 V. The balance figures above are therefore those of the
bench as it stands, not yet the transistors' steady amplitude.

## A balance run out of range, ff_hot, code 4

In the sign-off run of `.ci/run` at 7775ed4 the bench stopped at ff_hot, code 4 (extracted): the
first run from the model's state (XI 0.3256, XO 0.2559, DET 0.1517, PAMP 1.0198 V, 209.8 uA)
moved XI's mean by +810 mV, and the Jacobian measured on it sent the solver back twice, so the
point did not settle in eight runs. With runs that move XI's mean by more than 0.3 V left out
(`signoff sim signoff/husk.toml osc --corner ff_hot --at trim=4`, extracted, 80 fF coupling):

| Point (uA) | Runs | Settled state XI / XO / DET / PAMP (V) | R (Ohm) |
|---|---|---|---|
| 209.8 | 6, of which 2 out of range | 0.3220 / 0.2310 / 0.1413 / 1.0213 | 32.9 |
| 190.8 | 3 | 0.3132 / 0.2204 / 0.1310 / 0.9968 | 100.3 |
| 209.2 | 1 | 0.3217 / 0.2307 / 0.1410 / 1.0206 | 34.3 |

The seeded run at the model's 209.8 uA from the first state: residual -6.7 Ohm, power 20.82 uW,
duty 53.2%, XI from 0.020 to 0.632 V, osc_stress 60.6 mV (worst pair: RF's NMOS switch,
gate-source 1.359 V), model against balance +0.30%.

## A balance point above the steady amplitude, ff_hot, code 7

In the sign-off run of `.ci/run` at 9b831d0 (extracted) the search at ff_hot, code 7 stepped from
the model's 221.5 uA (settled, 37.2 Ohm) to 243.6 uA, where nine of twelve runs pumped XI out of
range and the three in range read 3.6, 2.3 and -18.9 Ohm, so the bench stopped. Such a point
now bounds the search from above with its last in-range resistance. With that change
(`signoff sim signoff/husk.toml osc --corner ff_hot --at trim=7`, extracted) the search found
222.3 uA (35.3 Ohm), the model's 221.5 uA is -0.37% from it, and the seeded run is the same as
before: osc_stress 56.7 mV, 21.52 uW, 53.05% duty. ff_hot, code 4 gave the same figures as in the
record above.

## Judged at four cycle boundaries

The solver now reads the four states at cycles 5, 10, 15 and 20 of every balance run and
takes Gauss-Newton steps on the stacked residual (each boundary's state less the preset),
with the Jacobian measured by the same one-state-moved runs and kept by Broyden's update. A
point is settled when the step is under 2 mV and every judged state comes back within 2 mV of
its preset at every boundary. All runs below are on the extracted core.

| Attempt | Result |
|---|---|
| Stacked residual, the same four presets as before | tt, code 4, 202.4 uA: within eight runs the step fell to 0.1 mV while DET came back 3.9 mV low at cycle 5 and PAMP went from -5.5 mV at cycle 5 to +3.8 mV at cycle 20, the same in every run. ff_hot, code 4, 209.8 uA: the same pattern (DET -3.6 mV, PAMP -7.0 to +4.2 mV). Neither point could settle, and both runs were stopped |
| A 40-cycle run from the last tt preset with every node saved | G starts at REP (0.360 V) and sits at 0.292 V at the cosine's phase zero from cycle 3 on. The amplifier's rail goes from 0.624 V to 0.567 V at cycle 5 and 0.557 V at cycle 20, the PAMP mirror's gate (n1_low) from 0.153 V to 0.138 V over about 10 cycles, and DET dips by 10 mV in the first cycle |
| The mirror's cascode gate N1 and the rail carried from each run's end to the next run's start (a copy of that run's folder) | N1 came back 18.6 mV off at cycle 5, because the operating point set n1_low, which holds the mirror's memory, from DET |
| n1_low in place of N1 | not settled in 10 runs: DET -3.1 mV and PAMP -3.6 mV at cycle 5, n1_low +9.9 mV and the rail +5 mV, step under 0.1 mV |
| Every labelled node of husk_alc, the rail and the DAC's drains carried (CARRIED in the bench) | 202.4 uA settled in four runs at 29.8 Ohm, against the 41 Ohm that the runs of the attempts above read |
| As above, with the carried nodes judged at every boundary (the tt and ff_hot, code 4 bench runs below) | ss_cold, code 0, 184.1 uA: the four solved states came back within 1.3 mV at every boundary and the step fell to 0.2 mV, but N1 came back 2.3 to 2.4 mV low at cycle 5 in the last three runs, so the point did not settle in 12 runs and the bench gave no figure (600 s). A 20-cycle run from the last preset with every node saved showed the taps of husk_alc's VREF divider, which the extracted netlist leaves unnamed, settling by 3 to 11 mV over about ten cycles |
| Carried nodes judged at the run's end only, the solved states at every boundary, VREF carried | ss_cold, code 0 settled at 184.1 uA in 10 runs (below) |

The Jacobian is measured at most three times a point, and a point whose step stays under
2 mV for three runs while its boundaries do not come back stops at once, since more runs from
the same preset only repeat it.

### Bench runs

Each is `signoff sim signoff/husk.toml osc --samples 0` on the extracted core, one ngspice
thread, on a machine shared with three to five other simulations. Times are wall times from
the run folder's files.

| Corner, code | Model (uA) | Settled balance (uA) | Model against balance | Balance points (uA: Ohm, runs) | R - Rm at the model's amplitude, balance / seeded (Ohm) | Preset drift over the seeded run, XI / XO / DET / PAMP (mV) | Power (uW) | Duty (%) | osc_stress (mV) | XI lowest / highest (V) | Time: total, model, balance (runs), seeded and the rest (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 4 | 202.4 | 201.1 | +0.64% | 202.4: 30.4 (4, and one Jacobian of 4), 184.0: 98.0 (5), 201.1: 34.1 (2) | -4.6 / -4.0 | +1.4 / -0.3 / +0.0 / +1.1 | 7.41 | 53.2 | 72.5 | -0.018 / 0.569 | 624, 379, 168 (15), 77 |
| ff_hot, 4 | 209.8 | 206.2 | +1.77% | 209.8: 22.4 (6, of which 2 out of range, and one Jacobian of 4), 190.8: 90.9 (3), 206.2: 34.1 (2) | -12.6 / -9.5 | -0.7 / +0.2 / -0.0 / +0.1 | 20.94 | 53.2 | 60.7 | 0.018 / 0.630 | 619, 419, 147 (15), 53 |
| ss_cold, 0 | 184.1 | 184.1 | 0.00% | 184.1: 36.5 (10, and three Jacobians of 4) | +1.5 / +0.6 | -1.3 / -0.6 / +0.2 / +0.2 | 3.31 | 54.4 | 59.0 | 0.031 / 0.563 | 645, 375, 210 (22), 60 |

The tt and ff_hot runs used the bench before its last change: 16 carried nodes without VREF,
judged at every boundary. A point that settles under that test also settles under today's.
At ss_cold the model's point fell within 2 Ohm of Rm, so the search ended there and the
model's error reads 0.00%. With the slope of about 4 Ohm per uA seen at tt, that window is
about 0.3% of the amplitude. The XI and XO steps at ss_cold swung between -46 and +34 mV
for six runs before they closed, since XI's 67 us settling leaves little of its error in a run.
