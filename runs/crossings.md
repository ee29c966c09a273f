# Crossing runs

The three sign-off corners tie supply and passives to the transistor corner. ss_cold is slow
and cold at 1.08 V with wcs passives, and ff_hot is fast and hot at 1.32 V with bcs passives. The
specification's ranges allow other combinations, so before the corners count as closed we run
the short benches once at eight crossings, outside CI:

| Crossing | MOS | Passives (res, cap, hbt) | Temperature | VDD | vhost |
|---|---|---|---|---|---|
| ss_cold_1v32 | ss | wcs | -20 C | 1.32 V | 2.64 V |
| ff_hot_1v08 | ff | bcs | 85 C | 1.08 V | 2.16 V |
| ss_bcs_cold_1v08 | ss | bcs | -20 C | 1.08 V | 2.16 V |
| ss_bcs_cold_1v32 | ss | bcs | -20 C | 1.32 V | 2.64 V |
| ff_wcs_hot_1v08 | ff | wcs | 85 C | 1.08 V | 2.16 V |
| ff_wcs_hot_1v32 | ff | wcs | 85 C | 1.32 V | 2.64 V |
| ss_hot_1v08 | ss | wcs | 85 C | 1.08 V | 2.16 V |
| ff_cold_1v32 | ff | bcs | -20 C | 1.32 V | 2.64 V |

The corners are defined in runs/crossings.toml, which includes signoff/husk.toml for the cell,
the benches and the rows. It sits outside signoff/ because CI runs every configuration there.
`make crossings` runs nres, recv, recv_edge, padleak, startup, alc, xcenlow and hostrelease at
all eight, two simulations at a time, and leaves the runs and spec/table.md in
build/signoff/crossings/, then osc at codes 0 and 7 into build/signoff/crossings_osc/
(CROSSING_CORES sets how many run at a time). The model bench is not part of it. A subset is run with, for example, `make crossings CROSSING_BENCHES="recv recv_edge
padleak"` after a change to the tolerant input. Each figure is judged against the limit of its
row, whatever corners the row names (the pad_leakage row, for one, names ff_hot only). The
target exits non-zero while a row is missed or a run gives no figure. The first section below
lists what does so today.

Note that when one run of a row gives no value, signoff reports the whole row as not measured
and leaves its other figures out of spec/values.csv. A figure past the limit at another
crossing then shows only in that bench's own line of the log, so read every line.

## Extracted runs of the final regulator, with osc at codes 0 and 7

These figures come from the two `signoff sim` commands of `make crossings`. The short benches
ran at commit 4af6a95 and osc at commit f53aa4b, whose cells and layout are the same (the
commits between them change only the osc and model benches' Python). The core is the one
with husk_alc's 80 fF coupling onto a cascoded pair, drawn and extracted by `make gds
extracted` (245.1 x 415.7 um, 36.8 fF of floating well added), and every run simulated that
extracted netlist. Every run is one nominal sample. osc ran at codes 0 and 7, the second pass
of the target; model, recv_enphase, recv_host and padleak_devices were not run.

Every row holds at every crossing but two:

- recv_edge_stress is missed at ss_bcs_cold_1v08 (-33.4 mV) and ff_hot_1v08 (-18.5 mV), worse
  than on the first regulator's core (-40.4 and -24.4 mV there). It is listed in signoff/pending and belongs to the tolerant input's control.
- host_memory_release is missed at ff_hot_1v08 and ff_wcs_hot_1v08 and gives no value at
  ff_wcs_hot_1v32. The row is missed at ff_hot too and is listed.

bias_startup now gives a value at both ss_bcs crossings, where the operating point failed on
the earlier core.

### Figures

Receive mode and the amplifier:

| Crossing | neg_res Ohm | recv_duty_2x % | recv_duty_1x % | recv_stress mV | recv_modechange mV | recv_edge mV | pad_leakage nA |
|---|---|---|---|---|---|---|---|
| ss_cold_1v32 | 288.7 | 50.94 | 50.39 | 6.6 | 6.1 | 16.3 | 0.0526 |
| ff_hot_1v08 | 482.7 | 50.91 | 50.39 | 39.9 | 39.6 | -18.5 (missed) | 57.9 |
| ss_bcs_cold_1v08 | 390.9 | 50.85 | 50.08 | 29.9 | 29.9 | -33.4 (missed) | 0.0462 |
| ss_bcs_cold_1v32 | 434.2 | 50.97 | 50.37 | 17.1 | 17.0 | 7.1 | 0.0526 |
| ff_wcs_hot_1v08 | 321.2 | 50.86 | 50.42 | 28.1 | 27.7 | 33.2 | 57.9 |
| ff_wcs_hot_1v32 | 339.1 | 51.01 | 50.51 | 22.8 | 22.0 | 21.5 | 66.6 |
| ss_hot_1v08 | 341.1 | 50.77 | 50.23 | 34.9 | 34.5 | 17.4 | 1.48 |
| ff_cold_1v32 | 413.5 | 51.06 | 50.47 | 19.6 | 19.4 | 11.0 | 1.19 |

Bias start-up, the regulator and the kick:

| Crossing | bias_startup us | alc_rest mV | alc_cut mV | xcenlow_stress mV | host_memory_release us |
|---|---|---|---|---|---|
| ss_cold_1v32 | 0.25 | -0.42 | 127.5 | 57.9 | 1.52 |
| ff_hot_1v08 | 0.69 | 3.65 | 168.9 | 51.0 | 5.27 (missed) |
| ss_bcs_cold_1v08 | 0.23 | -0.01 | 149.8 | 59.2 | 1.02 |
| ss_bcs_cold_1v32 | 0.09 | -0.40 | 153.9 | 58.5 | 0.28 |
| ff_wcs_hot_1v08 | 0.79 | 4.61 | 137.1 | 50.4 | 6.02 (missed) |
| ff_wcs_hot_1v32 | 0.77 | 4.04 | 139.0 | 50.0 | no value (failed) |
| ss_hot_1v08 | 2.51 | 0.12 | 182.1 | 53.8 | 1.02 |
| ff_cold_1v32 | 0.07 | -0.64 | 154.9 | 54.7 | 3.52 |

Seeded oscillation at the regulated amplitude (osc bench, the balance judged at four cycle
boundaries; osc_duty, osc_frequency, osc_power_corners and model_amplitude are judged here
against their limits at every crossing):

| Crossing, code | model (uA) | settled balance (uA) | model_amplitude % | residual Ohm | power uW | duty % | XI lowest V | osc_stress mV |
|---|---|---|---|---|---|---|---|---|
| ss_cold_1v32, 0 | 188.0 | 189.4 | -0.73 | +1.7 | 5.92 | 55.0 | +0.029 | 58.3 |
| ss_cold_1v32, 7 | 214.2 | 212.5 | +0.83 | -9.3 | 5.74 | 54.6 | +0.013 | 54.4 |
| ff_hot_1v08, 0 | 178.5 | 175.9 | +1.50 | -5.2 | 10.75 | 52.7 | +0.024 | 69.9 |
| ff_hot_1v08, 7 | 218.8 | 213.8 | +2.36 | -10.4 | 12.18 | 52.2 | -0.005 | 60.3 |
| ss_bcs_cold_1v08, 0 | 216.9 | 215.2 | +0.78 | -3.1 | 4.43 | 53.0 | -0.014 | 48.7 |
| ss_bcs_cold_1v08, 7 | 242.7 | 240.5 | +0.90 | -9.0 | 4.66 | 52.8 | -0.031 | 44.7 |
| ss_bcs_cold_1v32, 0 | 221.6 | 220.0 | +0.70 | -3.1 | 7.25 | 53.4 | -0.005 | 50.7 |
| ss_bcs_cold_1v32, 7 | 248.1 | 244.8 | +1.35 | -11.5 | 7.41 | 53.2 | -0.028 | 45.3 |
| ff_wcs_hot_1v08, 0 | 143.8 | 142.4 | +0.96 | -1.4 | 8.65 | 53.5 | +0.070 | 75.2 |
| ff_wcs_hot_1v08, 7 | 178.3 | 175.4 | +1.64 | -5.6 | 9.68 | 53.0 | +0.047 | 66.9 |
| ff_wcs_hot_1v32, 0 | 144.8 | 143.1 | +1.17 | -2.9 | 20.16 | 55.7 | +0.089 | 72.8 |
| ff_wcs_hot_1v32, 7 | 179.9 | 176.1 | +2.12 | -7.8 | 20.71 | 54.9 | +0.070 | 64.4 |
| ss_hot_1v08, 0 | 186.4 | 184.2 | +1.22 | -3.8 | 5.07 | 53.2 | -0.000 | 80.4 |
| ss_hot_1v08, 7 | 212.9 | 209.9 | +1.41 | -9.9 | 5.29 | 52.9 | -0.022 | 76.8 |
| ff_cold_1v32, 0 | 187.3 | 185.7 | +0.90 | -3.2 | 12.57 | 53.4 | +0.006 | 75.1 |
| ff_cold_1v32, 7 | 214.2 | 211.9 | +1.13 | -8.5 | 12.78 | 53.1 | -0.013 | 70.1 |

The lowest osc_stress margin, 44.7 mV, is at ss_bcs_cold_1v08, code 7, where the regulated
swing is largest (242.7 uA, XI down to -0.031 V), and the most power, 20.7 uW, at
ff_wcs_hot_1v32, code 7. The frequency is 4.0005 to 4.0006 MHz everywhere.

## Extracted runs at 70f7dba, with the amplitude regulator

These figures come from one `make crossings` run at commit 70f7dba. Its cells, layout and bench
decks are those of dd9e7bb, the first core with the amplitude regulator (husk_alc), and the
commit itself only adds the two new crossings and the three benches to the target. The core
was drawn and extracted by `make gds extracted` (245.1 x 387.0 um, 36.8 fF of floating well
added), and each of the 64 runs simulated that extracted netlist, as its cells.spice shows by
beginning "husk_core, extracted by the project". The bench's XC load, the kit's sg13g2_buf_4,
stays a schematic, which is why `signoff sim` labels each row "on the schematic". Every run is
one nominal sample, so neg_res_mismatch was not judged. No cell, bench or row was changed for
these runs.

The benches run were nres, recv, recv_edge, padleak, startup, alc, xcenlow and hostrelease, at
all eight crossings. osc, the seeded oscillation bench, was not run in this pass, nor were
model, recv_enphase, recv_host and padleak_devices.

Every row holds at the two new crossings, ss_hot_1v08 and ff_cold_1v32. Elsewhere three rows
fail:

- recv_edge_stress is missed at ff_hot_1v08 and ss_bcs_cold_1v08.
- host_memory_release is missed at ff_wcs_hot_1v08 and gives no value at ff_wcs_hot_1v32.
- bias_startup, a locked row, gives no value at ss_bcs_cold_1v08 and ss_bcs_cold_1v32, because
  one of the deck's operating points failed. That is a failed check, not a pass.

The rows and their limits:

| Row | Locked | Bench | Figure | Limit |
|---|---|---|---|---|
| neg_res | yes | nres | neg_res_ohm | at least 175 Ohm |
| recv_duty_2x, recv_duty_1x | yes | recv | duty_2x_pct, duty_1x_pct | 45 to 55% |
| recv_stress | yes | recv | stress_margin_mv | at least 0 mV |
| recv_modechange_stress | no | recv | modechange_margin_mv | at least 0 mV |
| recv_edge_stress | no | recv_edge | stress_margin_mv | at least 0 mV |
| pad_leakage | yes | padleak | pad_current_na | at most 1000 nA |
| bias_startup | yes | startup | settle_us | at most 20 us |
| alc_rest | no | alc | rest_mv | -10 to 10 mV |
| alc_cut | no | alc | cut_mv | at least 50 mV |
| xcenlow_stress | no | xcenlow | stress_margin_mv | at least 0 mV |
| host_memory_release | no | hostrelease | release_us | at most 5 us |

### Figures

Receive mode and the amplifier:

| Crossing | neg_res Ohm | recv_duty_2x % | recv_duty_1x % | recv_stress mV | recv_modechange mV | recv_edge mV | pad_leakage nA |
|---|---|---|---|---|---|---|---|
| ss_cold_1v32 | 289.5 | 50.95 | 50.39 | 7.8 | 7.4 | 16.3 | 0.053 |
| ff_hot_1v08 | 476.8 | 50.92 | 50.38 | 41.0 | 40.7 | -24.4 (missed) | 57.9 |
| ss_bcs_cold_1v08 | 392.0 | 50.83 | 50.11 | 29.8 | 29.7 | -40.4 (missed) | 0.027 |
| ss_bcs_cold_1v32 | 435.3 | 50.95 | 50.38 | 16.8 | 16.8 | 7.1 | 0.053 |
| ff_wcs_hot_1v08 | 311.5 | 50.87 | 50.43 | 29.0 | 29.0 | 33.4 | 57.9 |
| ff_wcs_hot_1v32 | 321.6 | 51.01 | 50.51 | 24.1 | 23.2 | 21.6 | 66.6 |
| ss_hot_1v08 | 340.5 | 50.78 | 50.23 | 36.0 | 35.5 | 13.5 | 1.48 |
| ff_cold_1v32 | 414.4 | 51.10 | 50.47 | 19.3 | 19.1 | 10.9 | 1.19 |

Bias start-up, the regulator and oscillation:

| Crossing | bias_startup us | alc_rest mV | alc_cut mV | xcenlow_stress mV | host_memory_release us |
|---|---|---|---|---|---|
| ss_cold_1v32 | 0.26 | -0.42 | 124.5 | 72.8 | 1.52 |
| ff_hot_1v08 | 0.62 | 4.93 | 189.5 | 53.8 | 4.27 |
| ss_bcs_cold_1v08 | no value (failed) | -0.01 | 146.3 | 71.1 | 1.02 |
| ss_bcs_cold_1v32 | no value (failed) | -0.39 | 151.3 | 72.8 | 0.28 |
| ff_wcs_hot_1v08 | 0.73 | 6.49 | 153.2 | 53.8 | 6.27 (missed) |
| ff_wcs_hot_1v32 | 0.69 | 6.14 | 156.6 | 53.0 | no value (failed) |
| ss_hot_1v08 | 2.29 | 0.56 | 182.7 | 70.1 | 1.02 |
| ff_cold_1v32 | 0.09 | -0.59 | 154.5 | 58.6 | 3.52 |

The lowest negative resistance is still at ss_cold_1v32. With the regulator in the core, ff
transistors with wcs passives now give 311.5 and 321.6 Ohm, against 339.9 and 356.2 Ohm at
e52e14b.

The decks drive less motional current than their headers say. xcenlow drives a 250 uA cosine
(its header and its row's description still give 530 uA), and hostrelease drives 160 uA at
code 4 (its header gives 362 uA). The figures above are at the currents in the decks.

### Worst devices of the stress rows

Extraction renumbers the devices, so each is given with its drain, gate, source and bulk nets
as the post script prints them, without the xdut prefix. Node 0 is VSS in the receive benches.

| Crossing | recv, 2xVDD run | recv_edge, worse run | xcenlow |
|---|---|---|---|
| ss_cold_1v32 | x137 gs 1.412 V | x14 gd 1.404 V (fast) | x239 gd 1.347 V |
| ff_hot_1v08 | x137 gs 1.139 V | x147 ds 1.204 V (fast) | x286 gs 1.126 V |
| ss_bcs_cold_1v08 | x14 gd 1.150 V | x147 ds 1.220 V (fast) | x239 gd 1.109 V |
| ss_bcs_cold_1v32 | x14 gd 1.403 V | x14 gd 1.413 V (fast) | x239 gd 1.347 V |
| ff_wcs_hot_1v08 | x137 gs 1.151 V | x14 gd 1.147 V (fast) | x286 gs 1.126 V |
| ff_wcs_hot_1v32 | x137 gs 1.396 V | x14 gd 1.398 V (fast) | x286 gs 1.367 V |
| ss_hot_1v08 | x137 gs 1.144 V | x147 ds 1.167 V (fast) | x286 gs 1.110 V |
| ff_cold_1v32 | x14 gd 1.401 V | x14 gd 1.409 V (fast) | x286 gs 1.361 V |

| Device | Nets (drain, gate, source, bulk) | In the cells |
|---|---|---|
| x137 | XO, xp, 0, 0 | the amplifier's gain NMOS (Xmn), its gate on XP |
| x14 | xtolerant_boost_end, xtolerant_keepb_delay, 0, 0 | Xend_na of the boost timing logic |
| x147 | xp, xtolerant_gate, XI, xtolerant_fnw | one of MP1's two parts |
| x239 | xtolerant_gate, vdd, xi, xtolerant_fnw | the gate tracker (Xtrack) |
| x286 | xamp_rfo, en, xo, vss | the feedback resistor's NMOS switch (Xrf_n) |

The mode-change run of recv has the same worst device as the 2xVDD run at every crossing but
ff_wcs_hot_1v32, where it is x131 (xtolerant_boost_mid, xtolerant_boostb, xp, vdd), one part of
the boost switch Xboost_a, at 1.397 V gate-source, 1151 ns into the run. In the slow-edge run
of recv_edge the worst device is the series node capacitor x7 (0, xtolerant_gate_hold, 0, 0) at
every crossing but ff_wcs_hot_1v32.

### What failed

**recv_edge_stress at ff_hot_1v08 and ss_bcs_cold_1v08.** Both misses are on the first 0.3 ns
edge at 1.08 V, 5.4 ns into the fast run. The worst device is x147 (xp, xtolerant_gate, XI,
xtolerant_fnw), one of MP1's two parts, with 1.204 V drain-source at ff_hot_1v08 (-24.4 mV)
and 1.220 V at ss_bcs_cold_1v08 (-40.4 mV). At 9cd3c31 the same two crossings missed by -2.9
and -20.4 mV, then at MN1's drain-source. ss_hot_1v08, the third crossing at 1.08 V, has x147
as its worst device too, at 1.167 V, and meets the row with 13.5 mV.

**host_memory_release at ff_wcs_hot_1v08 and ff_wcs_hot_1v32.** The kick lifted XI 608 to 796
mV above VDD at every crossing, so every run met the bench's condition. At ff_wcs_hot_1v08 XC's
periods come back within 1% of the crystal's only 6.27 us after the kick, past the 5 us limit.
At ff_wcs_hot_1v32 XC rose once, at 3.1006 us during the kick, and never again before the run
ends at 18 us, so the measure of the second edge failed on every pass of the loop. The deck
still printed release_us = 0.0006 from the first edge, but ngspice had reported the failed
measures, so signoff voided the run. XC does not restart there. The two runs that meet the row
with the least margin are also fast and hot or fast and cold (4.27 us at ff_hot_1v08, 3.52 us
at ff_cold_1v32). The bench has no stress extractor, so its log names no worst device.

**bias_startup at ss_bcs_cold_1v08 and ss_bcs_cold_1v32.** The deck runs three transients.
The started-on run and the supply-ramp run completed (branch 57.9 and 62.3 mV, the ramp case
settled within the ramp), but the zero-current run, which starts from .ic with PBIAS at VDD
and the bias NMOS gate at VSS, found no operating point. Dynamic and true gmin stepping and
source stepping all failed, and the transient operating point stopped with "timestep too
small", naming the XI pad's ESD diode (d.xpad_xi.xesd.diodevss_2kv). At ss_bcs_cold_1v32 the
feedback resistor's rhigh segments warned that they passed vmax during those iterations. The
deck's script then printed settle_us = 0 from the other two runs, which signoff rightly voided,
so bias_startup has no figure at these two crossings. At e52e14b the same crossings settled in
0.59 and 0.37 us. The bench has no stress extractor, so no device is named, and we have not yet
looked for the cause.

### Figures printed but not judged

| Crossing | recv supply uA | XO max mV | alc supply at rest / cut uA | XI valley at cut V | squarer input max, XCEN low mV | startup branch mV |
|---|---|---|---|---|---|---|
| ss_cold_1v32 | 18.9 | 4.0 | 10.4 / 2.8 | -0.121 | 2.8 | 62.5 |
| ff_hot_1v08 | 20.2 | 3.1 | 31.1 / 7.1 | -0.200 | 3.4 | 90.1 |
| ss_bcs_cold_1v08 | 15.4 | 3.2 | 12.0 / 2.4 | -0.132 | 3.4 | 57.9 |
| ss_bcs_cold_1v32 | 20.2 | 3.9 | 17.1 / 3.4 | -0.122 | 2.3 | 62.3 |
| ff_wcs_hot_1v08 | 18.7 | 3.1 | 18.9 / 5.9 | -0.206 | 4.2 | 91.9 |
| ff_wcs_hot_1v32 | 25.4 | 3.9 | 20.3 / 11.6 | -0.192 | 3.3 | 96.3 |
| ss_hot_1v08 | 15.6 | 3.1 | 17.0 / 3.1 | -0.157 | 4.7 | 83.7 |
| ff_cold_1v32 | 23.5 | 4.6 | 18.9 / 7.0 | -0.191 | 2.2 | 66.2 |

XC stayed within 6.5 uV of VSS in every xcenlow run. The duty of recv_edge's runs is printed
but not judged: 50.21 to 50.35% with 0.3 ns edges and 55.77 to 56.64% with 5 ns edges.

### Solver messages

Apart from the failed operating points and measures above, no run reported an error. Several
operating points reported a singular matrix and converged by gmin stepping:

- In recv, recv_edge and padleak at ss_cold_1v32, ss_bcs_cold_1v08, ss_bcs_cold_1v32 and
  ss_hot_1v08, and in startup at ss_hot_1v08, at a middle node of the squarer's rhigh
  self-bias chain.
- In alc at ff_hot_1v08, in hostrelease at ss_hot_1v08, ff_wcs_hot_1v08 and ff_wcs_hot_1v32,
  and in nres at ff_wcs_hot_1v32, at a middle node of the squarer's chain or of the
  regulator's reference divider.

At ss_cold_1v32 the startup deck's zero-current operating point, the one that failed at both
ss_bcs_cold crossings, converged only by source stepping after both kinds of gmin stepping had
failed. At ss_hot_1v08 the same deck's first operating point had rhigh warnings of a segment
past its vmax, in the squarer's chain.

## Extracted runs of the receive benches at 9cd3c31

The tolerant input's series node capacitors were enlarged in 9cd3c31 (runs/extracted_receive.md),
after the run of the next section. recv and recv_edge were run again at the six crossings
(`signoff sim runs/crossings.toml recv recv_edge`, cells and layout as at 9cd3c31, extracted
netlist with the well's 36.8 fF). Every locked row holds at every crossing.

| Crossing | recv_stress mV | recv_modechange mV | recv_edge mV |
|---|---|---|---|
| ss_cold_1v32 | 6.6 | 6.8 | 15.6 |
| ff_hot_1v08 | 39.8 | 39.8 | -2.9 (missed) |
| ss_bcs_cold_1v08 | 29.5 | 29.5 | -20.4 (missed) |
| ss_bcs_cold_1v32 | 16.6 | 16.6 | 6.4 |
| ff_wcs_hot_1v08 | 28.0 | 27.7 | 32.5 |
| ff_wcs_hot_1v32 | 23.8 | 23.4 | 20.8 |

Receive duty was 50.86 to 51.01% (2xVDD) and 50.08 to 50.50% (VDD) over the six crossings,
all within 45 to 55%.
Both recv_edge misses are MN1's drain-source on the first 0.3 ns edge at 1.08 V (1.200 V at
ss_bcs_cold_1v08, 1.183 V at ff_hot_1v08, 5.4 ns into the run): bcs passives make the
bootstrap capacitor about 10% smaller. A 13 x 13 um bootstrap capacitor met recv_edge at
ss_bcs_cold_1v08, ff_hot_1v08 and ss_cold_1v32, but lifted XP past VDD on the 1 ns edges of the
recv bench (recv_stress -6.7 mV at ss_cold_1v32, the amplifier NMOS's gate-source 1.427 V; 5.7 mV
at ss_cold), so the 12 x 12 um capacitor stands and the two crossing cases are listed in
signoff/pending.

The osc bench at ss_bcs_cold_1v32, code 7, which gave no value in the schematic runs below,
now finds its amplitude (benches/osc.py aims each step at Im R/Rm): 52.32% duty, 4.00055 MHz,
452 uA (extracted, cells as at 9cd3c31).

## Extracted runs at e52e14b, before the series node capacitors

These figures come from one `make crossings` run of its five benches, with the cells and
layout at commit e52e14b, after the tolerant input's redesign.
The core was drawn and extracted by `make gds extracted`, so every bench simulated the
project's extracted netlist of husk_core (Magic's, with the floating well's 36.8 fF added). The
bench's XC load, the kit's sg13g2_buf_4, stays a schematic, which is why `signoff sim` labels
each row "on the schematic". Every run is one nominal sample.

The locked recv_stress row is missed at three crossings, and the project's own
recv_modechange_stress and recv_edge_stress rows at three and four. Every other row holds. No
cell was changed for these runs.

### nres (amplifier), row neg_res, at least 175 Ohm

| Crossing | neg_res_ohm | Status |
|---|---|---|
| ss_cold_1v32 | 287.7 | met |
| ff_hot_1v08 | 499.4 | met |
| ss_bcs_cold_1v08 | 392.3 | met |
| ss_bcs_cold_1v32 | 433.6 | met |
| ff_wcs_hot_1v08 | 339.9 | met |
| ff_wcs_hot_1v32 | 356.2 | met |

The drawn core's wiring moves the negative resistance by at most 1.5 Ohm from the schematic
runs below, and ss_cold_1v32 stays the worst crossing.

### recv (tolerant input and squarer)

Rows recv_duty_2x and recv_duty_1x (45 to 55%), recv_stress (at least 0 mV, locked) and the
project's own recv_modechange_stress (at least 0 mV).

| Crossing | duty_2x_pct | duty_1x_pct | stress_margin_mv | modechange_margin_mv | Status |
|---|---|---|---|---|---|
| ss_cold_1v32 | 50.93 | 50.39 | -37.0 | -36.8 | recv_stress and recv_modechange_stress missed |
| ff_hot_1v08 | 50.93 | 50.40 | 17.7 | 17.1 | met |
| ss_bcs_cold_1v08 | 50.85 | 50.08 | -22.7 | -22.7 | recv_stress and recv_modechange_stress missed |
| ss_bcs_cold_1v32 | 50.96 | 50.37 | -33.1 | -33.0 | recv_stress and recv_modechange_stress missed |
| ff_wcs_hot_1v08 | 50.87 | 50.43 | 11.6 | 11.6 | met |
| ff_wcs_hot_1v32 | 51.01 | 50.50 | 11.5 | 11.6 | met |

Extraction renumbers the devices, so the stress report names each one with its drain, gate,
source and bulk nets. In every recv run the worst device under xdut is x193 (VSS, gate_hold,
VSS, VSS), a 1/1 um NMOS that is the series node capacitor Xgate_hold_c of the tolerant input.
Its gate-source voltage is gate_hold itself, the node between the two PMOS switches that refresh
GATE_LOW in the boost window, which rises 80 to 140 mV above VDD.

| Crossing | Figure | Worst device | Pair | Voltage | Time |
|---|---|---|---|---|---|
| ss_cold_1v32 | stress_margin_mv | x193 (VSS, gate_hold, VSS, VSS) | gate-source | 1.457 V | 177.6 ns |
| ss_cold_1v32 | modechange_margin_mv | x193 (VSS, gate_hold, VSS, VSS) | gate-source | 1.457 V | 77.6 ns |
| ff_hot_1v08 | stress_margin_mv | x193 (VSS, gate_hold, VSS, VSS) | gate-source | 1.162 V | 127.8 ns |
| ff_hot_1v08 | modechange_margin_mv | x193 (VSS, gate_hold, VSS, VSS) | gate-source | 1.163 V | 1227.8 ns |
| ss_bcs_cold_1v08 | stress_margin_mv | x193 (VSS, gate_hold, VSS, VSS) | gate-source | 1.203 V | 329.2 ns |
| ss_bcs_cold_1v08 | modechange_margin_mv | x193 (VSS, gate_hold, VSS, VSS) | gate-source | 1.203 V | 79.1 ns |
| ss_bcs_cold_1v32 | stress_margin_mv | x193 (VSS, gate_hold, VSS, VSS) | gate-source | 1.453 V | 377.7 ns |
| ss_bcs_cold_1v32 | modechange_margin_mv | x193 (VSS, gate_hold, VSS, VSS) | gate-source | 1.453 V | 1177.7 ns |
| ff_wcs_hot_1v08 | stress_margin_mv | x193 (VSS, gate_hold, VSS, VSS) | gate-source | 1.168 V | 27.7 ns |
| ff_wcs_hot_1v08 | modechange_margin_mv | x193 (VSS, gate_hold, VSS, VSS) | gate-source | 1.168 V | 27.7 ns |
| ff_wcs_hot_1v32 | stress_margin_mv | x193 (VSS, gate_hold, VSS, VSS) | gate-source | 1.409 V | 77.2 ns |
| ff_wcs_hot_1v32 | modechange_margin_mv | x193 (VSS, gate_hold, VSS, VSS) | gate-source | 1.408 V | 427.2 ns |

In the 2xVDD run each worst case falls 2 to 4.5 ns after a falling host edge begins. In the
mode-change run five of the six fall where EN is low (before 150 ns or after 1.15 us), so this
is not the mode change of the design review's DR3. The same run prints a receive supply current
of 14.7 to 24.5 uA and XO at most 4.1 mV above VSS. Neither is judged.

The miss is not special to the crossings. We ran recv and recv_edge at the three sign-off
corners on the same extracted netlist (`signoff sim signoff/husk.toml recv recv_edge --corner
tt,ss_cold,ff_hot`), and recv_stress gives -14.1 mV at tt, -24.8 mV at ss_cold and 20.7 mV at
ff_hot, again at x193 (recv_modechange_stress -14.3, -24.6 and 20.9 mV). The record "Receive
rows on the drawn core" closed these rows at commit 1408240 (14.8 mV at ss_cold, 23.4 mV at
tt). Between that commit and e52e14b the only change to the cells or the layout is the order of
the routing tracks, which now gives the nets with the most terminals the nearest tracks. We
drew and extracted 1408240's layout script again and reran recv at ss_cold and tt: 14.8 and
23.4 mV, with x28 (BOOSTB, boostb_n, VSS, VSS) at ss_cold and x159 (VSS, XP, keepb_mid, VSS) at
tt as the worst devices. After the reordering boostb_n couples to gate_hold through 4.0 fF of
wiring, against 0.04 fF before. That comparison points at the track order, but no fix has been
tried.

### recv_edge (tolerant input), own row recv_edge_stress, at least 0 mV

The bench drives the 2xVDD clock once with 0.3 ns edges (fast) and once with 5 ns edges (slow),
and the worse run sets the figure. Its duty figures are printed but no row judges them.

| Crossing | duty_fast_pct | duty_slow_pct | stress_margin_mv | Worst device | Pair | Voltage | Run, time | Status |
|---|---|---|---|---|---|---|---|---|
| ss_cold_1v32 | 50.27 | 56.16 | -36.6 | x193 (VSS, gate_hold, VSS, VSS) | gate-source | 1.457 V | both runs, 182.0 and 386.3 ns | missed |
| ff_hot_1v08 | 50.23 | 56.37 | -4.2 | x129 (XI, VDD, XP, VSS), one of MN1's three parts | drain-source | 1.184 V | fast, 5.4 ns | missed |
| ss_bcs_cold_1v08 | 50.34 | 55.80 | -23.1 | x193 (VSS, gate_hold, VSS, VSS) | gate-source | 1.203 V | slow, 37.9 ns | missed |
| ss_bcs_cold_1v32 | 50.28 | 56.12 | -33.8 | x193 (VSS, gate_hold, VSS, VSS) | gate-source | 1.454 V | slow, 236.4 ns | missed |
| ff_wcs_hot_1v08 | 50.19 | 56.33 | 10.7 | x193 (VSS, gate_hold, VSS, VSS) | gate-source | 1.169 V | slow, 36.5 ns | met |
| ff_wcs_hot_1v32 | 50.21 | 56.62 | 7.6 | x193 (VSS, gate_hold, VSS, VSS) | gate-source | 1.412 V | fast, 31.5 ns | met |

At ff_hot_1v08 MN1 takes the first 0.3 ns edge (5 ns into the run) before the keeper and the
bootstrap have lifted XP. The slow run there peaks at gate_hold, 1.165 V. At
the sign-off corners the same bench gives -14.6 mV at tt, -24.9 mV at ss_cold and 14.8 mV at
ff_hot, each at x193. With 5 ns edges XC's duty is 55.8 to 56.6% at the crossings and 55.8 to
56.5% at tt, ss_cold and ff_hot.

### padleak (tolerant input), row pad_leakage, at most 1000 nA

| Crossing | pad_current_na | Status |
|---|---|---|
| ss_cold_1v32 | 0.053 | met |
| ff_hot_1v08 | 57.9 | met |
| ss_bcs_cold_1v08 | 0.027 | met |
| ss_bcs_cold_1v32 | 0.053 | met |
| ff_wcs_hot_1v08 | 57.9 | met |
| ff_wcs_hot_1v32 | 66.6 | met |

On the drawn core the deck reads the pad current from its own source, so it gives no split by
device. That split is the schematic's padleak_devices bench, which was not run at the
crossings.

### startup (bias), row bias_startup, at most 20 us

| Crossing | settle_us | branch_mv | startup_gate_mv | Status |
|---|---|---|---|---|
| ss_cold_1v32 | 0.14 | 62.5 | 3.04 | met |
| ff_hot_1v08 | 0.91 | 90.1 | 0.29 | met |
| ss_bcs_cold_1v08 | 0.59 | 57.9 | 1.20 | met |
| ss_bcs_cold_1v32 | 0.37 | 62.3 | 1.82 | met |
| ff_wcs_hot_1v08 | 1.07 | 91.9 | 0.43 | met |
| ff_wcs_hot_1v32 | 1.03 | 96.3 | 0.58 | met |

As on the schematic, the supply-ramp case settles within the ramp in every run, so settle_us is
the zero-current case, and the start-up switch's gate ends within 3.1 mV of VSS.

### Solver messages

No transient reported a warning. Several operating points did, and each converged by gmin
stepping:

- At ss_bcs_cold_1v08 (recv, recv_edge and padleak) ngspice reported a singular matrix at
  net_1_88_304_64, the middle node of the squarer's rhigh self-bias chain (rb2 in the cell).
- At ss_cold_1v32 and ss_bcs_cold_1v32 (recv, recv_edge and padleak) and at ff_hot_1v08 (nres)
  the rhigh model warned that a segment passed its vmax during the first Newton iterations.

## Schematic runs at 603cf3e, before the redesign

Every locked row that the four benches judge holds at every crossing. Their figures below come
from one `make crossings` run on the schematic netlist, with the cells at commit 603cf3e and
the estimated wire loads of cells/husk_core.spice. For comparison, the same cells were run at
the three sign-off corners with the nres and recv benches (schematic).

### nres (amplifier), row neg_res, at least 175 Ohm

| Crossing | MOS | Passives | Temperature | VDD | neg_res_ohm | Status |
|---|---|---|---|---|---|---|
| ss_cold_1v32 | ss | wcs | -20 C | 1.32 V | 288.8 | met |
| ff_hot_1v08 | ff | bcs | 85 C | 1.08 V | 500.0 | met |
| ss_bcs_cold_1v08 | ss | bcs | -20 C | 1.08 V | 393.7 | met |
| ss_bcs_cold_1v32 | ss | bcs | -20 C | 1.32 V | 434.7 | met |
| ff_wcs_hot_1v08 | ff | wcs | 85 C | 1.08 V | 340.8 | met |
| ff_wcs_hot_1v32 | ff | wcs | 85 C | 1.32 V | 357.1 | met |

The worst case stays ss_cold itself, at 263.6 Ohm (362.8 at tt, 522.7 at ff_hot). The bias is a constant-gm loop, so its current goes as one over
the rhigh source resistor: bcs passives raise the amplifier's current and wcs passives lower
it, which is why ff with wcs falls to 341 Ohm and ss with bcs rises to 394 Ohm.

At ss_cold_1v32 the operating point reported a singular matrix at the squarer's self-bias
chain (xdut.xsquarer.rb2) and converged by gmin stepping. The point it found is normal (XP at
0.472 V, the squarer's reference at 0.473 V). No other crossing or corner showed this.

### recv (tolerant input and squarer)

Rows recv_duty_2x and recv_duty_1x (45 to 55%) and recv_stress (at least 0 mV). The stress
margin is VDD + 100 mV less the worst terminal pair of any device in the core over the EN-low
2xVDD run.

| Crossing | MOS | Passives | Temperature | VDD | duty_2x_pct | duty_1x_pct | stress_margin_mv | Status |
|---|---|---|---|---|---|---|---|---|
| ss_cold_1v32 | ss | wcs | -20 C | 1.32 V | 51.09 | 50.35 | 37.6 | met |
| ff_hot_1v08 | ff | bcs | 85 C | 1.08 V | 51.05 | 50.40 | 60.4 | met |
| ss_bcs_cold_1v08 | ss | bcs | -20 C | 1.08 V | 50.66 | 49.97 | 28.4 | met |
| ss_bcs_cold_1v32 | ss | bcs | -20 C | 1.32 V | 51.08 | 50.34 | 38.5 | met |
| ff_wcs_hot_1v08 | ff | wcs | 85 C | 1.08 V | 51.06 | 50.44 | 51.9 | met |
| ff_wcs_hot_1v32 | ff | wcs | 85 C | 1.32 V | 51.20 | 50.50 | 62.5 | met |

The device under xdut that sets each stress margin:

| Crossing | Worst device | Pair | Voltage | Time |
|---|---|---|---|---|
| ss_cold_1v32 | xtolerant.xkeepb_nb | gate-source | 1.382 V | 326.1 ns |
| ff_hot_1v08 | xtolerant.xkeepb_nb | gate-source | 1.120 V | 376.1 ns |
| ss_bcs_cold_1v08 | xtolerant.xboost_b | gate-source | 1.152 V | 176.1 ns |
| ss_bcs_cold_1v32 | xtolerant.xkeepb_nb | gate-source | 1.382 V | 676.1 ns |
| ff_wcs_hot_1v08 | xtolerant.xgate_down | gate-drain | 1.128 V | 0.3 ns |
| ff_wcs_hot_1v32 | xtolerant.xgate_down | gate-drain | 1.358 V | 600.3 ns |

The worst crossing, ss_bcs_cold_1v08, is within a millivolt of ss_cold (27.9 mV, against
48.7 at tt and 62.5 at ff_hot), and its worst device is the same boost gate.

At ss_bcs_cold_1v08 the bench's own XC load (xload.xbuf.xn1, drain-source 1.165 V) comes
closer to its limit than any device of the core, but it is not the macro's and is not judged.

The same runs print the project's own row recv_modechange_stress (EN raised for 1 us during
the 2xVDD clock, at least 0 mV). It is missed at every crossing, as at the sign-off corners
(-378.6 mV at tt, -449.1 at ss_cold, -296.7 at ff_hot), and ss_cold_1v32 is its worst case so
far:

| Crossing | modechange_margin_mv | Worst device | Pair | Voltage | Time |
|---|---|---|---|---|---|
| ss_cold_1v32 | -478.1 | xtolerant.xgate_sw | gate-source | 1.898 V | 153.5 ns |
| ff_hot_1v08 | -269.2 | xtolerant.xgate_sw | gate-source | 1.449 V | 154.0 ns |
| ss_bcs_cold_1v08 | -449.1 | xtolerant.xgate_sw | gate-source | 1.629 V | 155.1 ns |
| ss_bcs_cold_1v32 | -477.2 | xtolerant.xgate_sw | gate-source | 1.897 V | 153.3 ns |
| ff_wcs_hot_1v08 | -268.2 | xtolerant.xgate_sw | gate-source | 1.448 V | 154.1 ns |
| ff_wcs_hot_1v32 | -295.9 | xtolerant.xgate_sw | gate-source | 1.716 V | 153.0 ns |

EN rises at 150 ns, so every worst case falls on the first host edge after it. The fix
belongs to the tolerant input, which is being redesigned, and the row stays on the pending
list.

### padleak (tolerant input), row pad_leakage, at most 1000 nA

| Crossing | MOS | Passives | Temperature | VDD | pad_current_na | MN1 | MP1 | Switches | Status |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_1v32 | ss | wcs | -20 C | 1.32 V | 0.061 | 0.004 | 0.001 | 0.053 | met |
| ff_hot_1v08 | ff | bcs | 85 C | 1.08 V | 58.0 | 6.6 | 33.0 | 18.3 | met |
| ss_bcs_cold_1v08 | ss | bcs | -20 C | 1.08 V | 0.030 | 0.002 | 0.001 | 0.025 | met |
| ss_bcs_cold_1v32 | ss | bcs | -20 C | 1.32 V | 0.061 | 0.004 | 0.001 | 0.053 | met |
| ff_wcs_hot_1v08 | ff | wcs | 85 C | 1.08 V | 58.0 | 6.6 | 33.0 | 18.3 | met |
| ff_wcs_hot_1v32 | ff | wcs | 85 C | 1.32 V | 66.9 | 4.4 | 40.0 | 22.5 | met |

Device currents are in nA. The passives hardly enter the pad current (each pair of runs that
differs only in passives agrees to four digits), so ff_wcs_hot_1v32 repeats the ff_hot figure.
The floating well's junction to the substrate is not simulated, because the kit has no N-well
to substrate diode model.

### startup (bias), row bias_startup, at most 20 us

| Crossing | MOS | Passives | Temperature | VDD | settle_us | branch_mv | startup_gate_mv | Status |
|---|---|---|---|---|---|---|---|---|
| ss_cold_1v32 | ss | wcs | -20 C | 1.32 V | 0.11 | 62.5 | 2.97 | met |
| ff_hot_1v08 | ff | bcs | 85 C | 1.08 V | 0.81 | 90.1 | 0.29 | met |
| ss_bcs_cold_1v08 | ss | bcs | -20 C | 1.08 V | 0.52 | 57.9 | 1.17 | met |
| ss_bcs_cold_1v32 | ss | bcs | -20 C | 1.32 V | 0.32 | 62.3 | 1.78 | met |
| ff_wcs_hot_1v08 | ff | wcs | 85 C | 1.08 V | 0.95 | 91.9 | 0.43 | met |
| ff_wcs_hot_1v32 | ff | wcs | 85 C | 1.32 V | 0.91 | 96.3 | 0.58 | met |

In every run the supply-ramp case settles within the ramp, so settle_us is the zero-current
case. The start-up switch's gate (startup_gate_mv) ends within 3 mV of VSS, so the start-up
branch is off. At ss_bcs_cold_1v08 and ss_bcs_cold_1v32 the rhigh model warned that a segment
passed its vmax during the first Newton iterations of the operating points, before gmin
stepping. No warning came during the transients.

### osc (squarer in oscillation), rows osc_duty (40 to 60%) and osc_frequency

recv exercises the squarer in receive mode only, with its coupling capacitor bypassed. Its
oscillation-mode path (AC coupling, rhigh self-bias, starved NAND) depends on the passives,
so we also ran the osc bench at codes 0 and 7 at the six crossings (`signoff sim
runs/crossings.toml osc` with `--at trim=0,7`, schematic, cells at 603cf3e). The amplitude is
the motional current where the energy balance meets Rm, and the XI swing is half its peak to
peak.

| Crossing | MOS | Passives | Temperature | VDD | Code | duty_pct | f_xc_mhz | Amplitude | XI swing | Status |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_1v32 | ss | wcs | -20 C | 1.32 V | 0 | 53.42 | 4.00093 | 177 uA | 262 mV | met |
| ss_cold_1v32 | ss | wcs | -20 C | 1.32 V | 7 | 52.92 | 4.00072 | 341 uA | 507 mV | met |
| ff_hot_1v08 | ff | bcs | 85 C | 1.08 V | 0 | 52.27 | 4.00058 | 226 uA | 331 mV | met |
| ff_hot_1v08 | ff | bcs | 85 C | 1.08 V | 7 | 53.61 | 4.00061 | 423 uA | 634 mV | met |
| ss_bcs_cold_1v08 | ss | bcs | -20 C | 1.08 V | 0 | 52.00 | 4.00069 | 216 uA | 322 mV | met |
| ss_bcs_cold_1v08 | ss | bcs | -20 C | 1.08 V | 7 | 51.45 | 4.00060 | 406 uA | 608 mV | met |
| ss_bcs_cold_1v32 | ss | bcs | -20 C | 1.32 V | 0 | 52.38 | 4.00066 | 225 uA | 334 mV | met |
| ss_bcs_cold_1v32 | ss | bcs | -20 C | 1.32 V | 7 | no value | | | | not measured |
| ff_wcs_hot_1v08 | ff | wcs | 85 C | 1.08 V | 0 | 53.08 | 4.00063 | 177 uA | 257 mV | met |
| ff_wcs_hot_1v08 | ff | wcs | 85 C | 1.08 V | 7 | 54.04 | 4.00057 | 366 uA | 547 mV | met |
| ff_wcs_hot_1v32 | ff | wcs | 85 C | 1.32 V | 0 | 54.05 | 4.00061 | 181 uA | 263 mV | met |
| ff_wcs_hot_1v32 | ff | wcs | 85 C | 1.32 V | 7 | 55.01 | 4.00058 | 376 uA | 564 mV | met |

At ss_bcs_cold_1v32, code 7, the bench's amplitude search found 35.5 Ohm at 450 uA, just
above Rm, and stepped by 1.5 to 675 uA, where ngspice stopped with 'timestep too small' in
the XI pad's ESD diode. The failure lies in the bench's search rather than in the core. A
scratch copy of the bench with steps of 1.25 (not committed) bracketed the balance between 391
and 488 uA and gave 51.61% duty and 4.00052 MHz at 453 uA, with XI swinging 680 mV. That
amplitude stays below the 470 uA that the xcenlow bench forces.

## Not run at the crossings

- osc and model on the extracted netlist at the crossings, apart from the one osc point at
  ss_bcs_cold_1v32 in the 9cd3c31 section. The osc crossing table above is from the schematic
  at 603cf3e.
- recv_host and recv_enphase, the host-start, burst and EN-phase benches of the redesigned input.
- padleak_devices, the pad current split by device, after the redesign.
- Mismatch: every crossing run is one nominal sample.
