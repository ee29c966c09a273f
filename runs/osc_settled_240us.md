# 240 us from the settled balance (tt, code 4)

## Balance judged at four cycle boundaries

The balance of `signoff sim signoff/husk.toml osc --corner tt --samples 0 --at trim=4`
(extracted core) with the state judged at cycles 5, 10, 15 and 20 of each run, husk_alc's
nodes, the amplifier's rail and the DAC's drains carried from run to run, gave these points:

| Motional current (uA) | R (Ohm) | Settled state XI / XO / DET / PAMP (V) |
|---|---|---|
| 202.4 (the model's) | 30.4 | 0.2735 / 0.2761 / 0.1937 / 0.8486 |
| 184.0 | 98.0 | 0.2794 / 0.2717 / 0.1799 / 0.8175 |
| 201.1 | 34.1 | 0.2757 / 0.2731 / 0.1928 / 0.8472 |

The search stopped at 201.1 uA, 0.9 Ohm from Rm. The crystal was seeded there for 240 us at a
300th of a period (runs/osc_settled.py in a copy of that run's folder) from the state that
run settled, XI 0.2757, XO 0.2731, DET 0.1928, PAMP 0.8472 V, with the carried nodes at their
presets of that run (G 0.2927, REP 0.3631, rail 0.5500 V among them). That run's bench still
carried 16 nodes, without VREF. The run took 1380 s of one core.

| Time (us) | XI mean (V) | XO mean (V) | DET mean (V) | PAMP mean (V) | Motional current (uA) |
|---|---|---|---|---|---|
| 0 | 0.2758 | 0.2786 | 0.1913 | 0.8476 | 201.1 |
| 20 | 0.2803 | 0.2840 | 0.1990 | 0.8471 | 201.1 |
| 40 | 0.2824 | 0.2835 | 0.1990 | 0.8470 | 201.1 |
| 60 | 0.2840 | 0.2830 | 0.1990 | 0.8470 | 201.1 |
| 100 | 0.2856 | 0.2827 | 0.1990 | 0.8470 | 201.1 |
| 140 | 0.2863 | 0.2825 | 0.1990 | 0.8469 | 201.1 |
| 180 | 0.2866 | 0.2824 | 0.1990 | 0.8469 | 201.1 |
| 220 | 0.2860 | 0.2831 | 0.1990 | 0.8469 | 201.1 |

| Figure | Value |
|---|---|
| Residual over the last 100 us, R - Rm | -0.59 Ohm |
| Residual over the whole run | -0.60 Ohm |
| Change at the motional current's last peak against the preset, XI / XO / DET / PAMP | +9.24 / -1.46 / +0.05 / -0.40 mV |
| Supply over the last 100 us | 6.29 uA (7.55 uW) |

The balance found the steady amplitude. The envelope neither grows nor decays within 1 Ohm,
and DET and PAMP hold within 0.4 mV over the whole run. DET's mean over the first cycle
still carries the start, and from 20 us on it does not move. XI's mean is not quite settled. It
rises by 8 mV over the first 100 us and then stays within 1 mV, so the solver left XI about
9 mV low. XI is the solver's weakest direction, because a 10 mV error in XI moves XI by under
1 mV over a 5 us run. The point at 201.1 uA settled in two runs on a Jacobian that Broyden's
update carried over from 202.4 uA, and that Jacobian underestimated XI's error. XO follows XI
within 2 mV and the resistance does not notice. A fresh Jacobian at the last point of the
search, or a step bound in XI tighter than 2 mV, would take the rest. Neither was run.

## First attempt: the end state alone

The crystal was seeded at the settled balance's amplitude, with the state solved there, and
run for 240 us at a 300th of a period (runs/osc_settled.py, in a copy of the osc bench's
folder at tt, code 4, extracted core). The balance bracketed Rm between its settled points
at 149.6 uA (54.8 Ohm; XI 0.2630, XO 0.2477, DET 0.1738, PAMP 0.8612 V) and 152.6 uA
(33.6 Ohm; XI 0.2508, XO 0.2379, DET 0.1765, PAMP 0.8775 V) and put the amplitude at
152.4 uA. The seed used that amplitude and the state interpolated in log(Im), XI 0.2515,
XO 0.2385, DET 0.1763, PAMP 0.8765 V. The run took 1379 s of one core.

| Time (us) | XI mean (V) | XO mean (V) | DET mean (V) | PAMP mean (V) | Motional current (uA) |
|---|---|---|---|---|---|
| 0 | 0.2522 | 0.2491 | 0.1738 | 0.8759 | 152.4 |
| 20 | 0.2451 | 0.2194 | 0.1819 | 0.9104 | 152.4 |
| 40 | 0.2388 | 0.2184 | 0.1818 | 0.9165 | 152.2 |
| 60 | 0.2350 | 0.2198 | 0.1816 | 0.9150 | 152.1 |
| 100 | 0.2315 | 0.2230 | 0.1813 | 0.9107 | 151.8 |
| 140 | 0.2308 | 0.2254 | 0.1810 | 0.9071 | 151.5 |
| 180 | 0.2314 | 0.2272 | 0.1807 | 0.9040 | 151.2 |
| 220 | 0.2318 | 0.2292 | 0.1804 | 0.9013 | 151.0 |

| Figure | Value |
|---|---|
| Residual over the last 100 us, R - Rm | -26.3 Ohm |
| Residual over the whole run | -28.7 Ohm |
| Change at the motional current's last peak against the preset, XI / XO / DET / PAMP | -19.2 / -12.1 / +0.5 / +23.2 mV |
| Supply over the last 100 us | 4.73 uA (5.7 uW) |

The balance did not find the steady state. XI's mean falls by 21 mV over the first 120 us
and then turns, PAMP rises by 41 mV within 40 us and falls back by 15 mV, and the envelope
decays at 26 Ohm, against 44 Ohm from the previous bench's 167 uA. The true amplitude at tt,
code 4 is therefore still below 152 uA.

The cause is in the balance run itself. Its cycle means ring within the 20 cycles of the run
that the solver accepted at 152.6 uA: XO's mean goes 0.2688, 0.2518, 0.2523, 0.2406 V at
cycles 1, 5, 10 and 19, and PAMP's 0.8566, 0.8401, 0.8689, 0.8601 V, while the four states at
the run's two ends agree within 2 mV. The regulation loop's ringing through XO, XI and PAMP
has a period of a few microseconds, close to the run's 5 us, so a state on that ringing
returns to itself at the run's end and the map from preset to end state has a fixed point
that is not the steady state. The solver must ask for the state at several cycle boundaries
within the run (for example cycles 5, 10, 15 and 20) to equal the preset, a Gauss-Newton
step on the stacked residual with the same measured Jacobian, or judge the cycle means over
the whole run. This was not built or run.
