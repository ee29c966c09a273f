# EN pulse and kick while oscillating

The enpulse and hostrelease benches (benches/enpulse.py) disturb a running oscillator and judge
whether the amplifier has taken the crystal back 50 us later. XC edges do not show it, since
the squarer slices the crystal's free ring for milliseconds. Both benches start from the osc
bench's holding point at the same corner and code: the settled balance point of highest
amplitude whose negative resistance is at least Rm + 5 Ohm. The osc bench's nominal run publishes it
beside its state at the model's amplitude, and the two benches wait for it and run only their
seeded transient, so they add no model or balance runs of their own.

The enpulse bench runs ten cycles from the seed, pulls EN low for 3 us with 1 ns edges, and runs
on for 50 us after EN rises (55.5 us in all). The hostrelease bench kicks XI above VDD at 3.1 us
with a 2 ns current doublet and runs on for 50 us after the kick. Both judge two figures at the
end of the run:

| Figure | How | Row |
|---|---|---|
| xi_mean_error_mv | XI's mean over the last 20 cycles less its mean over the 8 cycles before the disturbance | en_pulse_mean, host_release_mean, -20 to +20 mV |
| residual_ohm | the envelope's growth, 2 Lm d ln Im/dt, fitted over the last 20 us | en_pulse_residual, host_release_residual, at least 0 Ohm |
| stress_margin_mv | VDD + 100 mV less the worst terminal pair under xdut over the whole run (enpulse only) | en_pulse_stress, at least 0 mV |
| release_us | time from the kick until every later XC period is within 1% of the crystal's (hostrelease only) | host_memory_release, at most 5 us |

seed_residual_ohm, the holding point's own negative resistance less Rm, is printed beside
residual_ohm. An undisturbed run from the seed grows at about that rate, so a core that
recovers fully shows a residual near it. The stress extractor reads a raw file with only the
device terminals under xdut, at a 50th of a period.

Every run below is on the extracted core (`make gds extracted`), with the osc bench at the same
corner and code in the same signoff run, as in
`signoff sim signoff/husk.toml osc enpulse --corner tt --at trim=7 --samples 0 -j 2`. The
benches find the holding point in the osc bench's folder of the same run, so a signoff run of
enpulse alone fails once its wait runs out. With -j 1 the enpulse bench can take the one core
first and wait for an osc run that cannot start (doc/failures.rst), so two cores are given.

## EN pulse (code 7)

Runs with the benches as committed, a 150th of a period as the step cap. tt and ff_hot come
from one signoff run (`--corner tt,ff_hot`), ss_cold from another.

| Figure | tt | ss_cold | ff_hot | Row |
|---|---|---|---|---|
| osc bench: model's amplitude, balance's amplitude (uA) | 209.4, 206.8 | 210.1, 207.9 | 221.7, 216.1 | |
| seed_im_ua, the holding point | 190.3 | 191.0 | 212.9 | printed |
| seed_residual_ohm | +79.7 | +78.7 | +10.2 | printed |
| XI's mean before the pulse (V) | 0.2943 | 0.3382 | 0.3379 | |
| XI's mean 50 us after EN's rise (V) | 0.5316 | 0.5940 | 1.3118 | |
| xi_mean_error_mv | +237.3 | +255.9 | +973.9 | en_pulse_mean, -20 to +20 |
| residual_ohm | -63.1 | -55.9 | -712.8 | en_pulse_residual, at least 0 |
| XI after EN's rise, lowest to highest (V) | 0.246 to 1.508 | 0.308 to 1.335 | 0.907 to 1.824 | |
| stress_margin_mv | -79.3 | -90.6 | -112.9 | en_pulse_stress, at least 0 |
| Worst device | gain PMOS gate-drain, 1.379 V at 6.54 us | the same, 1.271 V at 6.56 us | the same, 1.533 V at 9.53 us | |
| Simulator CPU of the seeded run (s) | 179 | 170 | 179 | |

Every row misses at every corner, as expected of the core before the tolerant input's control
is built. The gain PMOS (XO, XP, VRAIL) takes XP against XO 1 to 4 us after EN rises, when MP1
passes XI's tops to XP. At ff_hot XI's mean is still 0.97 V above its level before the pulse
and the envelope decays at -713 Ohm, so the keeper's pumping holds XI up, as design review DR23 describes.

The holding point sits 8% below the balance's amplitude at tt and ss_cold, where the
search's first step down from the model's amplitude lands at +79 Ohm and the next point just
under Rm, and 1.5% below at ff_hot, where a fourth point was settled. The seed is therefore a
smaller sine than the regulated one at tt and ss_cold, with lower tops at XI.

## Kick (hostrelease, code 4)

Runs with the benches as committed, one signoff run for the three corners
(`signoff sim signoff/husk.toml osc hostrelease --corner tt,ss_cold,ff_hot --at trim=4
--samples 0 -j 2`).

| Figure | tt | ss_cold | ff_hot | Row |
|---|---|---|---|---|
| osc bench: model's amplitude, balance's amplitude (uA) | 202.6, 201.2 | 203.8, 202.8 | 209.9, 206.2 | |
| seed_im_ua, the holding point | 184.2 | 202.8 | 190.8 | printed |
| seed_residual_ohm | +63.3 | +0.09 | +53.6 | printed |
| kick_above_vdd_mv | 851.3 | 845.6 | 924.1 | printed |
| release_us | 4.65 | 0.16 | 41.15 | host_memory_release, at most 5 |
| xi_mean_error_mv | +290.6 | -0.12 | +600.9 | host_release_mean, -20 to +20 |
| residual_ohm | -128.5 | +0.27 | -362.8 | host_release_residual, at least 0 |
| XI after the kick, lowest to highest (V) | 0.295 to 1.489 | -0.033 to 0.585 | 0.394 to 1.784 | |
| Simulator CPU of the seeded run (s) | 174 | 162 | 151 | |

At tt XC is back at the crystal's period 4.65 us after the kick, within host_memory_release,
but 50 us later XI's mean is still 291 mV high and the envelope decays at -129 Ohm: the edges
are the squarer slicing the free ring. At ss_cold the kick does not set the host memory and the
oscillator is unharmed; its residual, +0.27 Ohm, sits on the seed's own +0.09 Ohm, so the row
is met with no margin to speak of. At ff_hot XC settles at the crystal's period only 41 us
after the kick.

The tt run at a 300th of a period, before the step change, gave +293.0 mV, -131.1 Ohm and
4.64 us from the same holding point. The kick's figures move by about 2.5 mV and 2.5 Ohm with
the cap, ten times as much as the EN pulse's, while the core does not recover. Both stay far
outside their rows.

## Undisturbed control (code 7)

The bench's deck was run again with EN held high, from the same holding point over the same
55.5 us, and judged by the bench's own function (`python3 runs/en_pulse_control.py
RUN_FOLDER`, on the enpulse run folders of the table above). At tt it was run at both step caps.

| Figure | tt, a 150th | tt, a 300th | ss_cold | ff_hot |
|---|---|---|---|---|
| seed_residual_ohm, by the balance | +79.7 | +79.7 | +78.7 | +10.2 |
| residual_ohm | +74.63 | +74.66 | +73.86 | +12.09 |
| xi_mean_error_mv | +3.71 | +3.71 | -5.92 | -4.86 |
| XI after 5.5 us, lowest to highest (V) | 0.020 to 0.574 | 0.020 to 0.574 | 0.055 to 0.613 | 0.023 to 0.648 |

Undisturbed, the envelope grows at close to the seed's own rate by the balance at every corner,
so en_pulse_residual is met by a core that recovers from the pulse. XI's mean moves 4 to 6 mV
over the run as RF settles it, well inside en_pulse_mean's 20 mV.

## Integration step

The seeded run of the osc bench caps the trapezoidal step at a 300th of a period. The EN-pulse
run at tt, code 7, from the same holding point, was compared at three caps:

| Cap | xi_mean_error_mv | residual_ohm | stress_margin_mv | Simulator CPU (s) |
|---|---|---|---|---|
| a 300th of a period | +237.07 | -62.93 | -79.11 | 292 |
| a 150th | +237.25 | -63.13 | -79.28 | 162 |
| a 100th | +250.91 | -77.72 | -79.30 | 126 |

A 150th moves no figure by more than 0.2 mV or 0.2 Ohm, here and in the tt control above, and
nearly halves the run, so the benches use it. A 100th moves XI's mean after the pulse by 14 mV.
The 300th row is a bench run before the change; the 150th and 100th rows are the bench's own
function run by hand with the cap changed, and the 150th row agrees with the later bench run
to every printed digit.

## One run as CI orders it

`signoff sim signoff/husk.toml osc enpulse hostrelease --corner ff_hot --samples 0 -j 2`, with
each row at its own codes (osc at 0, 4 and 7, enpulse at 7, hostrelease at 4), ran the osc runs
first and each disturbed bench on the holding point of its own code. It gave the ff_hot figures
of both tables above to every printed digit, in about 14 minutes on two cores.

## The osc bench after the change

The osc bench's search is unchanged, and its figures at tt, ss_cold and ff_hot, codes 4 and 7,
in the runs above equal those of the last CI run digit for digit (for example model_amplitude
+1.254% and osc_stress 71.8 mV at tt, code 7). Its mismatch samples still take the nominal
state: `signoff sim signoff/husk.toml osc --corner tt --at trim=0 --samples 2 -j 2` gave duty
50.94 and 55.40% in the two samples, against 50.54 to 55.40% over the eight of the CI run.

## First cut, seeded at the model's amplitude

The first cut of these benches ran the model and the state solver itself and seeded the crystal
at the model's amplitude, where the transistors' balance is 10 to 16 Ohm under Rm at code 7
(extracted, at e1dac64, a 300th of a period). The EN pulse gave +237.2 / +301.4 / +951.3 mV
and -110.8 / -125.5 / -952.4 Ohm at tt / ss_cold / ff_hot, and the undisturbed control at tt
decayed at -11.3 Ohm, so a core that recovers fully would have missed en_pulse_residual. Its
runs took 470 to 680 s of wall time each, about half of it in the model and the balance.

## CPU in CI

The simulator times above were measured on the shared machine with other runs beside these.
Each seeded run takes 151 to 179 s of simulator time, and the stress extractor under a second.
Over the three corners the enpulse bench takes about 530 s and the hostrelease bench about
490 s, about 1020 core-seconds together. The hostrelease deck that the kick bench replaces took
133 s at tt, about 400 s over three corners if the other two are alike, so the two benches add
about 620 core-seconds to a sign-off run, under 80 s on 8 cores if they pack well. The osc bench's search costs nothing more, since the holding point
is one of the points it settles anyway; only a search that stops on a point just under Rm with
none above settles one or two more.

A disturbed bench holds its core while it waits for the holding point. In `signoff run` the
rows of both benches come after the osc rows, so their runs start once the osc runs at every
corner and code have started, and they wait only for the rest of a search. The longest chain is
the osc bench at ss_cold, code 7 (584 s measured in CI), then enpulse (about 190 s), within
the sign-off stage's 1264 s. A full `.ci/run` with the two benches has not been run.
