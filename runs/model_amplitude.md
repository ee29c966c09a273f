# Model's steady amplitude against the energy balance

The osc bench seeds the crystal at the model's steady amplitude and prints the energy
balance's amplitude beside it, and the seeded run's residual growth in Ohm. We aimed for a
residual within 5 Ohm at every corner and code of the osc rows. Each attempt below changed the
model's describing function of the current-starved inverter (husk/model.py). Every figure is
on the extracted core. The early attempts were judged in scratch runs of the model on one
corner's parameters against balance runs of the osc bench at the same corner (tt, code 4:
288, 189, 113, 67 and 22 Ohm at 150, 200, 250, 300 and 400 uA, steady at 361 uA).

| Attempt | What changed | Figure |
|---|---|---|
| 1 | one-harmonic balance: XI, XO and a held rail as sines, the gain pair's fundamental from its DC tables, linear terms making up the .ac gm and gds | tt, code 4: steady 234 uA against 362 uA; the held rail keeps the .ac gm's quadrature part at full size at any swing |
| 2 | as 1, with the rail riding on its bypass (its capacitance from the rail's .ac swing) | tt, code 4: steady 275 uA; 0.8 degree of XO's phase away from the balance's waveforms is 30 Ohm here |
| 3 | as 2, with harmonics on XO and the rail iterated | does not converge above 260 uA, since the NMOS's triode conductance is larger than C2's admittance at the harmonics |
| 4 | the reduced network (C1, C2, C3, the rail's bypass, the pair's tables) stepped through whole cycles with a cosine motional current, still with the linear make-up terms | about 37 Ohm above the balance from 150 to 400 uA at tt, code 4; the make-up terms never compress and feed the arm 1.6 uW at 300 uA |
| 5 | as 4 without the make-up terms; tables read in asinh(I) along the gate voltage | tt, code 4: 369 against 362 uA (residual -2.4 Ohm); ss_cold, code 0: 193 against 199 uA (3.8 Ohm); ff_hot, code 7: 605 against 523 uA (-23.3 Ohm) |
| 6 | as 5, with the DC currents that leave XI and XO through the pads' diodes and the core's junctions | ff_hot, code 7: 555 against 523 uA (-9.2 Ohm); ff_hot, code 0: 272 against 263 uA (-5.2 Ohm); ss_cold, code 7: 342 against 362 uA (8.9 Ohm) |
| 7 | as 6, with RF between XI and XO instead of inside XI's DC load, and nominal tables in mismatch samples | see the table below |

Tried and not kept: the DAC's DC current against the rail's level moved ff_hot, code 7 from
42.0 to 41.7 Ohm at 525 uA (balance 34.4 Ohm); the rail's .ac conductance as a linear loss moved
it to 38.0 Ohm but took tt, code 4 from 67.4 to 74.9 Ohm at 300 uA (balance 67.3 Ohm).

Attempt 7, from the sign-off run of signoff/husk.toml (osc bench, extracted):

| Run | Model (uA) | Energy balance (uA) | Model against balance | Residual (Ohm) |
|---|---|---|---|---|
| tt, code 0 | 233.4 | 234.2 | -0.3% | 1.1 |
| tt, code 4 | 360.3 | 361.2 | -0.3% | 0.8 |
| tt, code 7 | 446.6 | 443.6 | 0.7% | -0.5 |
| ss_cold, code 0 | 193.2 | 199.3 | -3.1% | 3.5 |
| ss_cold, code 7 | 339.3 | 362.2 | -6.3% | 10.1 |
| ff_hot, code 0 | 264.4 | 262.1 | 0.9% | -0.7 |
| ff_hot, code 7 | 543.8 | 523.5 | 3.9% | -5.7 |

The eight mismatch samples at tt, code 0 give residuals from -5.0 to 15.1 Ohm, since the
model's tables stay nominal while the core's pair draws its mismatch. ss_cold, code 7 and
ff_hot, code 7 stay above 5 Ohm. doc/failures.rst gives what was found about the cause.

## The regulated core

With husk_alc in the core, the model's regulated amplitude is compared with the osc bench's
energy balance at tt, ss_cold and ff_hot and codes 0, 4 and 7, and the project's row
model_amplitude wants it within 5%. Every run below is on the extracted core.

| Attempt | What changed | Figure |
|---|---|---|
| 8 | the detector read from its DC table with G and DET held, applied along the cycle as G = REP + coupling x XP's swing (the model as it landed with husk_alc) | tt, code 4: 204.8 against 167.4 uA, +22%; ss_cold, code 7: 284.2 against 196.7 uA, +44%; ss_cold gave no model figure, since XI's mean was still moving by 5.55 mV after six rounds (model and osc benches) |
| 9 | the detector's describing function: one transient of the core with XP driven through 1 F by a 4 MHz sine of 0.05 to 0.5 V depth and DET held at 0.1, 0.2 and 0.3 V, averaged over whole cycles once G's coupling has settled, with the DC table's row at G's rest for zero depth and for DET's sinks between the held levels; XI's mean as a bracketed root | model bench, tt: 139.4, 147.7 and 150.1 uA at codes 0, 4 and 7 (185.9, 204.8 and 210.6 uA from the DC table on the same runs); osc bench, tt, code 4, with the balance as it stood: 147.7 against 150.1 uA, -1.6%, residual +3.2 Ohm, DET's drift 0.004 mV over the seeded run |
| 10 | as 9, with XI's mean found in rounds of six cycles, a tolerance that closes the bracket and 100 mV bracketing steps, after rounds of three cycles left columns without a bracket at ff_hot; the swept run by Gear's method with XO held by 1 nF, after the trapezoidal run with a 1 F hold stopped in its first nanosecond at ss_cold | model bench, every figure at every corner, see the table below |

Attempt 10, model bench (extracted). The ff_hot run still held XO by 1 F in the swept run;
XO's hold does not reach DET, since XP is driven.

| Corner | Code 0 (uA) | Code 4 (uA) | Code 7 (uA) | DET at code 4 (V) | Phase margin, codes 0 and 7 (deg) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 139.4 | 147.7 | 150.1 | 0.177 | 95.2, 88.9 | 626 |
| ss_cold | 162.5 | 173.4 | 175.8 | 0.229 | 100.0, 91.2 | 812 |
| ff_hot | 114.8 | 129.8 | 140.3 | 0.135 | 103.9, no crossing | 727 |

The tt figures are of attempt 9's settling (rounds of three cycles); a scratch run of attempt
10's model on the same bench files gave 139.5, 147.8 and 150.2 uA. In the large-signal runs
at the least swing, XI's settled mean is within 2.7 mV (tt), 1.9 mV (ss_cold) and 0.2 mV
(ff_hot) of XP in the held-DET sweep at the same amplifier current, so the model follows the
operating point as husk_alc cuts the DAC.

Against the osc bench's balance as it stood (a 7.5 us run from the model's presets):

| Corner, code | Model (uA) | Balance (uA) | Model against balance | Residual (Ohm) |
|---|---|---|---|---|
| tt, code 4 | 147.7 | 150.1 | -1.6% | +3.2 |
| ff_hot, code 4 | 129.8 | 128.9 | +0.8% | -1.7 |
| ss_cold, code 7 | 176.9 | 188.2 | -6.0% | +15.1 |

At ss_cold, code 7 the row misses by 1%, and the seeded run still grows at +15.1 Ohm, so at
that bench's state the core holds more than the model's amplitude. That balance's points moved
DET by -3.1 to 42.4 mV over their runs, so it too reads a state on its way; the balance that
settles XI's mean has not been run against this model. The seeded runs leave osc_stress 86.2
mV (tt, code 4), 86.7 mV (ff_hot, code 4) and 63.9 mV (ss_cold, code 7).
