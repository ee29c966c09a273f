# CPU time of the model step

Every osc run starts with the model's regulated steady state at its corner and code
(`model_state()` in benches/osc.py), and the model bench calls the same parameter runs and
model. We cut that step from 357 to 454 s of one core to 117 to 140 s at tt, ss_cold and
ff_hot (132 s at tt, code 0), and the model bench from 769 s to 267 s at tt. The model
computes the same thing, and its steady amplitude moved by at most 0.16% at those corners
and codes 0, 4 and 7.

Every figure here is on the extracted core. The step's times and states come from
runs/model_speed.py, which runs the parameter runs and `fixture.regulated_model` in the order
of `model_state()` and prints each step's CPU time, its own and its ngspice runs'. The machine
was shared with other runs throughout, so a step's time varies by about 20% from run to run
(pin_loads took 5.0 to 8.1 s with the same deck).

## Where the time went

At tt, code 0 the step took 375 s. `python3 -m cProfile` on `fixture.regulated_model`, with the
run's own parameters, tables and detector read back, put 193 of its 194 s in the seven calls of
`large_signal_run`: 794 000 calls of its `flows`, each reading the two device tables and the two
pin loads on 20 columns, so numpy's call overhead made up nearly all of it.
`regulated_steady_state` took under a second.

The detector's static table swept G over 61 levels inside DET's 41. ngspice solves each outer
step afresh with dynamic gmin stepping, about 1 s a step on the extracted core, which was most
of its 41 s. The swept transient ran 150 cycles and wrote 20 855 time points. Gear's step
control, not the 40-step cap, sets the step, at about 140 points a cycle, so its time follows
the count of cycles and a coarser cap saves nothing.

## What changed

- `large_signal_runs` in husk/model.py runs every operating point of the held-DET sweep side by
  side, one column for each operating point and motional current (140 at a time). The flows at
  a Newton step's trial and at its three probes come from one call. `large_signal_run` is the
  one-operating-point case. Results agree with the old loop to 1e-7 Ohm and 1e-11 of the
  detector table's span (tt and ss_cold, code 0, same inputs).
- `regulated_envelope` reads DET's net current and the two levels for its conductance in one
  call of the detector.
- `detector_static` sweeps G only over the 20 mV cell of its grid that holds G's resting level,
  with DET inside. The row the model reads agrees within 12 fA, in 4 to 6 s.
- The detector's swept run has seven depths (0.1, 0.2, 0.25, 0.3, 0.35, 0.4 and 0.5 V), dwells
  three cycles a step and five at each new DET level, and reads the last cycle: 69 cycles
  in place of 150.

The swept run's settings came from the five-cycle runs before the change, read again at other
windows by a scratch Python script that was not kept. Reading only a step's third cycle moved
the amplitude by up to 0.05%, its second by up to 0.2% (tt, codes 0 and 4, ss_cold and ff_hot,
code 0). After DET's step to 0.3 V at ss_cold the current needs three cycles to come within
0.1% of the table's span. Rebuilding the table from a subset of the ten depths and running the
model on it gave these amplitude shifts against all ten:

| Depths (V) | Runs | Largest shift |
|---|---|---|
| 0.1 to 0.5 by 0.1 | tt, codes 0 and 4, ss_cold, code 0 | 1.4% (ss_cold, code 0) |
| 0.1, 0.2, 0.25, 0.3, 0.35, 0.5 | all nine | 0.13% (tt, code 7) |
| 0.1, 0.2, 0.25, 0.3, 0.35, 0.4, 0.5 | all nine | 0.009% (ff_hot, code 7) |

All nine are tt, ss_cold and ff_hot at codes 0, 4 and 7. The regulated swing on XP is 0.26 to
0.32 V deep in all of them.

## Attempts

| Attempt | What changed | Figure |
|---|---|---|
| 1 | vectorised large-signal runs; G swept over one cell, outside DET; ten depths, two cycles a step (three at a new DET level) | tt, codes 0, 4 and 7: amplitude +0.17%, +0.33%, +0.40%; static table still 35 s |
| 2 | as 1, DET swept inside G; five depths 0.1 V apart, four cycles a step (five at a new level) | tt, code 0: -0.01%, 127 s; ss_cold, codes 0, 4 and 7: -1.42%, -0.27%, -0.03% |
| 3 | as 2 with the seven depths above, three cycles a step (five at a new level) | the tables below |

## Model step, before and after

runs/model_speed.py at each corner and code, extracted. Amplitude and amplifier current in uA,
levels in V, times in s of one core. The table moved by at most the share of its span given
(over every depth up to 0.5 V, which the model reads).

| Corner | Code | Amplitude before | after | Change | DET before | after | Amplifier before | after | XI mean before | after | PAMP before | after | Table moved | Time before | after |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 182.88 | 182.98 | +0.06% | 0.1848 | 0.1848 | 1.743 | 1.744 | 0.2756 | 0.2756 | 0.8155 | 0.8154 | 0.42% | 375 | 132 |
| tt | 4 | 202.40 | 202.57 | +0.08% | 0.1990 | 0.1990 | 2.242 | 2.245 | 0.2876 | 0.2878 | 0.8467 | 0.8466 | 0.42% | 386 | 129 |
| tt | 7 | 209.03 | 209.36 | +0.16% | 0.2028 | 0.2027 | 2.373 | 2.384 | 0.2935 | 0.2938 | 0.8597 | 0.8595 | 0.41% | 357 | 125 |
| ss_cold | 0 | 184.09 | 184.11 | +0.01% | 0.2272 | 0.2272 | 1.350 | 1.350 | 0.3067 | 0.3068 | 0.6337 | 0.6337 | 0.36% | 454 | 129 |
| ss_cold | 4 | 203.85 | 203.77 | -0.04% | 0.2484 | 0.2484 | 1.558 | 1.557 | 0.3091 | 0.3091 | 0.6635 | 0.6636 | 0.36% | 346 | 128 |
| ss_cold | 7 | 210.11 | 210.14 | +0.01% | 0.2521 | 0.2521 | 1.654 | 1.654 | 0.3103 | 0.3103 | 0.6742 | 0.6742 | 0.37% | 367 | 124 |
| ff_hot | 0 | 180.99 | 180.98 | -0.00% | 0.1345 | 0.1345 | 3.382 | 3.382 | 0.3028 | 0.3028 | 0.9835 | 0.9835 | 0.33% | 360 | 138 |
| ff_hot | 4 | 209.83 | 209.88 | +0.02% | 0.1517 | 0.1517 | 4.763 | 4.765 | 0.3256 | 0.3256 | 1.0198 | 1.0197 | 0.33% | 360 | 117 |
| ff_hot | 7 | 221.49 | 221.72 | +0.10% | 0.1566 | 0.1566 | 5.483 | 5.495 | 0.3339 | 0.3341 | 1.0330 | 1.0328 | 0.33% | 371 | 140 |

Each step at tt, code 0:

| Step | Before (s) | After (s) |
|---|---|---|
| core_parameters | 3.2 | 3.5 |
| device_tables | 3.0 | 2.3 |
| regulation | 2.5 | 2.5 |
| pin_loads | 5.0 | 8.1 |
| detector_static | 41.2 | 5.9 |
| detector (swept run) | 185.5 | 86.3 |
| regulated_model | 134.2 | 23.2 |
| total | 374.6 | 131.9 |

## Model bench, before and after

`signoff sim signoff/husk.toml model --corner tt`, extracted.

| Figure | Before | After |
|---|---|---|
| CPU time (s, user and system) | 769 | 267 |
| nres_error_pct (model_agreement) | 1.3759 | 1.3759 |
| alc_phase_margin_deg | 99.608 | 99.677 |
| alc_settling_ms | 2.920 | 2.938 |
| jitter_ps | 20.724 | 20.713 |
| amplitude_code0_ua | 182.877 | 182.982 |
| amplitude_code4_ua | 202.029 | 202.169 |
| amplitude_code7_ua | 208.017 | 208.200 |
| startup_max_ms | 30.485 | 30.515 |

Of the bench's 94 figures, those that moved by more than 1% are the loop's crossing at codes 0
and 4 (-1.1% and +2.9%), which comes from the detector table's slopes, XI's and XP's lowest
levels at code 7 (about -11.5 mV, 0.12 mV lower), and the envelope's overshoot at codes 0 and 7
(0.020% and 0.015% before, 0.017% and 0.014% after).

Not run: the osc bench itself, the model bench at ss_cold and ff_hot, and any mismatch sample.
