# HUSK

HUSK is a 4 MHz Pierce crystal oscillator macro for IHP SG13G2, built only from 1.2 V
sg13_lv devices. In oscillation mode (EN high) a current-starved CMOS inverter drives the
crystal between the XI and XO pads, and a squaring buffer turns the sine into the clock XC.
An amplitude regulator (husk_alc) takes current from the amplifier as the swing grows, so the
core runs at 7.5 uW at typical (osc bench, tt, code 4, extracted). In receive mode (EN low) the amplifier is off, XO is held at VSS, and XI
takes a host clock of 0 to VDD or 0 to 2xVDD. A single-path tolerant input keeps every
thin-oxide device within VDD + 100 mV in both modes. The kit's DRC and LVS never check that,
so the project carries its own per-device terminal-stress extractor. The core is drawn by a
klayout.db script and every row below is judged on its extracted netlist. A Python model of the
oscillator (husk/model.py) covers what a transient run cannot, such as the crystal's start-up
over milliseconds and a phase-noise estimate, and doc/datasheet.md is the macro's datasheet.
HUSK has no synthesised logic: its mode and trim decoding are transistors in the cells, so
there is no logic testbench and no OpenROAD flow.

```
            VDD  EN  TRIM[2:0]                       XCEN
             |    |     |                              |
 XI pad --+--[ husk_tolerant ]--XP--+--[ husk_amp ]--+-|------ XO pad
          |   MN1 blocking, keeper  |  starved inv.   | |
          |   bootstrap XI to XP    +--- RF (rhigh) --+ |
          |   MP1 in floating well  |                   |
          |   well and gate switches+--[ husk_squarer ]-+--> XC
          |          |                  AC-coupled NAND, inverter
      crystal        +----- RECV ---------->  (mode)
      (board)                   [ husk_bias ] --> PBIAS to husk_alc and squarer
 XO pad --+                      beta multiplier with start-up
                                [ husk_alc ] XP's swing --> PAMP to the amplifier's DAC
```

XP is the protected node: everything to its right sees at most VDD. RECV is high with EN low
or while the tolerant input remembers a recent host clock above VDD, and it sets the
squarer's mode.

## Getting started

From a clone, with the IHP SG13G2 kit under PDK_ROOT and `signoff` on the PATH:

```
make sim     # installs the Python package, draws and extracts the core, then runs osc and recv at tt
make check   # the CI job: tests, layout, every sign-off configuration, datasheet check, pending list
```

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | core supply and ground |
| XI | in | 0 to 2xVDD | crystal input, or host clock in receive mode |
| XO | out | 0 to VDD | crystal drive; held at VSS in receive mode |
| EN | in | VDD logic | 1 = oscillate, 0 = receive |
| TRIM0 to TRIM2 | in | VDD logic | binary amplifier current trim, code 0 to 7 |
| XCEN | in | VDD logic | 1 = XC runs, 0 = XC held low |
| XC | out | VDD logic | clock to the next stage |

All pins are on Metal4 at the top edge of the core.

## Results

The tables below are from the `signoff run signoff/husk.toml` of `.ci/run` on a clean clone at
commit 0fc3654, on the extracted netlist of the drawn core (Magic's, with the floating well's
capacitance added, see Layout). That run of `.ci/run` passed in 3887 s. Its sign-off stage took
3796 s and ended SIGNOFF OPEN with the three rows below listed in signoff/pending, and
signoff/husk_core.toml said SIGNOFF PASS.
doc/datasheet.md's characteristics block is written by `make datasheet` from a sign-off run.
Where a row runs at several codes, the cell gives the one nearest its limit. The corners are tt
(1.2 V, 27 C), ss_cold (1.08 V, -20 C, wcs passives) and ff_hot (1.32 V, 85 C, bcs passives).

| Row | Bench | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| neg_res, code 0 | nres | at least 175 Ohm | 361.4 | 261.0 | 506.5 |
| osc_power, code 4 | osc | at most 25 uW | 7.55 | | |
| osc_duty, codes 0 and 7 | osc | 40 to 60% | 52.90 | 53.82 | 53.52 |
| osc_duty_mismatch, code 0, 8 samples | osc | 40 to 60% | 50.16 to 55.66 | | |
| osc_frequency_typ, code 4 | osc | 3.998 to 4.002 MHz | 4.00060 | | |
| osc_frequency, codes 0 and 7 | osc | 3.998 to 4.002 MHz | 4.00059 | 4.00065 | 4.00057 |
| recv_duty_2x | recv | 45 to 55% | 50.91 | 50.80 | 51.05 |
| recv_duty_1x | recv | 45 to 55% | 50.36 | 50.10 | 50.52 |
| recv_stress, margin to VDD + 100 mV | recv | at least 0 mV | 22.3 | 25.5 | 33.3 |
| pad_leakage | padleak | at most 1000 nA | | | 66.6 |
| bias_startup | startup | at most 20 us | 0.29 | 0.16 | 0.65 |
| model_agreement, code 0 | model | at most 15% | 1.42 | 1.59 | 1.53 |
| jitter_estimate (stretch, an estimate) | model | at most 50 ps | 20.2 | 19.7 | 23.4 |
| alc_phase_margin, codes 0 and 7 | model | at least 60 deg | 103.4 | 95.7 | 116.5 |

The project adds rows of its own, from the design review:

| Row | Bench | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| neg_res_mismatch, code 0, 8 samples | nres | at least 175 Ohm | 343.9 to 380.2 | | |
| recv_duty_mismatch_2x and _1x, 8 samples | recv | 45 to 55% | 50.88 to 50.94, 50.33 to 50.38 | | |
| recv_stress_mismatch, 8 samples | recv | at least 0 mV | 22.1 to 22.7 | | |
| osc_stress, codes 0, 4 and 7 | osc | at least 0 mV | 70.2 | 48.7 | 56.6 |
| osc_power_corners, code 4 | osc | at most 25 uW | 7.55 | 3.44 | 21.16 |
| model_amplitude, codes 0, 4 and 7 | osc | -5 to +5% | +1.10 | +0.83 | +2.27 |
| alc_rest, code 7 | alc | -10 to +10 mV | -0.43 | -0.10 | 3.10 |
| alc_cut, code 7 | alc | at least 50 mV | 167.0 | 124.3 | 168.5 |
| recv_edge_stress, 0.3 ns and 5 ns host edges | recv_edge | at least 0 mV | 23.1 | 30.3 | 21.3 |
| recv_modechange_stress, EN raised for 1 us during a 2xVDD clock | recv | at least 0 mV | 21.8 | 24.0 | 33.1 |
| recv_enphase_stress, EN raised and lowered at eleven phases of a 2xVDD clock | recv_enphase | at least 0 mV | 22.1 | 25.7 | 32.9 |
| xcenlow_stress, EN high, XCEN low, 275 uA motional current | xcenlow | at least 0 mV | 55.1 | 56.7 | 52.1 |
| host_start_stress, 2xVDD host starting with EN high | recv_host | at least 0 mV | -793.0 | -844.1 | -764.1 |
| host_burst_stress, 2xVDD bursts 6 us apart with EN high | recv_host | at least 0 mV | -780.6 | -843.1 | -704.2 |
| alc_host_stress, husk_alc alone in the recv_host runs | recv_host | at least 0 mV | -203.9 | -263.5 | -103.7 |
| host_memory_release, XC back after a 2 ns kick of XI, code 4 | hostrelease | at most 5 us | 0.14 | 0.16 | 1.14 |
| host_release_mean, XI's mean 50 us after the kick less before it, code 4 | hostrelease | -20 to +20 mV | -2.18 | -1.00 | +0.02 |
| host_release_residual, the envelope's residual 50 us after the kick, code 4 | hostrelease | at least 0 Ohm | +57.3 | +53.2 | +51.0 |
| en_pulse_mean, XI's mean 50 us after a 3 us EN pulse less before it, code 7 | enpulse | -20 to +20 mV | +8.6 | +8.4 | -14.8 |
| en_pulse_residual, the envelope's residual 50 us after the pulse, code 7 | enpulse | at least 0 Ohm | +77.4 | +78.7 | +59.0 |
| en_pulse_stress, over the whole EN-pulse run from the holding point, code 7 | enpulse | at least 0 mV | 10.7 | 2.3 | 32.5 |

The host_start_stress, host_burst_stress and alc_host_stress rows are missed at every corner
and listed in signoff/pending. The enpulse and hostrelease rows start from the osc bench's
holding point, which lies 5 Ohm or more above Rm, so their residual rows judge a growing
envelope (runs/en_pulse.md). The holding point is a smaller sine than the regulated one, and
from the regulated amplitude an EN pulse at ss_cold takes the restore switch past VDD + 100 mV,
so the datasheet lists the EN pulse among the exceptions to the stress limit.

In the sign-off run the seeded oscillation drew 5.9 to 6.3 uA at tt (7.0 to 7.5 uW over codes
0, 4 and 7), 3.1 to 3.2 uA at ss_cold and 14.9 to 16.3 uA at ff_hot, and XI stayed between
-0.017 and 0.684 V at every corner and code. The crystal alone shows 0.17 Ohm of numerical loss
under the seeded run's integration. In receive mode the core draws 19.5 uA at tt over the last
ten host cycles of the 8 us run, with XO held within 3.8 mV of VSS. The pad current at ff_hot
splits into MN1 4.4 nA, MP1 40.0 nA, the well and gate switches 22.5 nA and the ESD diode
0.003 nA (runs/padleak_devices.md, schematic, since device currents do not survive extraction). FNW's junction leakage is not
included, because the kit has no N-well to substrate diode model.

signoff's table for this configuration (spec/table.md) calls these rows "on the schematic".
Each run's cells.spice begins "husk_core, extracted by the project", and `make netlists`,
run in CI after sign-off, fails unless every bench run says so. The XC load, the kit's
sg13g2_buf_4, is simulated from its SPICE netlist.

## Model

husk/model.py is the oscillator's model, and the model bench (benches/model.py, a command
bench of signoff) takes every parameter from its own runs of the extracted core at the same
corner, so nothing is typed in from another run:

- The three-point network at 4 MHz. Two .ac runs give the two-port admittances of the core on
  its pads between the crystal pins (XI driven with XO held, then the reverse, each pin held
  through 1 F so that the operating point is untouched). The 20 pF board loads and the
  crystal's C0 are added. gm is the transadmittance from XI to XO, complex, since the rail
  bypass and the tolerant input turn its phase. gds is XO's conductance, and C1, C2 and C3 come
  from the admittances' imaginary parts. The three-point equations ("Radiation-tolerant
  voltage-controlled crystal oscillator (VCXO) in 130 nm CMOS for PLLs in high energy physics
  experiments", Section IV.B), solved by nodal analysis so that gds and a complex gm stay in,
  give the negative resistance, the critical gm and the largest negative resistance.
- The steady amplitude, from a describing function of the current-starved inverter. The gain
  pair's DC currents are tabulated on a 25 mV grid at the corner, the rail's bypass comes from
  the rail's .ac swing, and DC sweeps give the currents that leave XI and XO through the pads'
  diodes and the core's junctions. A cosine motional current drives this reduced network
  through whole cycles, and the power it gives the arm, 2 P / Im^2, is the large-signal
  negative resistance. The steady amplitude is where that falls to Rm.
- Start-up. The envelope grows as dIm/dt = Im (R(Im) - Rm) / (2 Lm) from the crystal's own
  thermal noise (Lm <i^2> = kT) to 90% of the steady amplitude, at every code. 2 Lm / (|Rn| - Rm)
  is the small-signal time constant.
- Power at each code from its operating point (it leaves out the squarer's switching), and the
  frequency where the motional arm's reactance cancels the network's, with gm at its critical
  value.
- Phase noise, an estimate: Leeson's model as the same paper's Section II gives it, with the
  noise factor from a .noise run of the network between the crystal pins (every device and
  resistor, KLU off, and a check that rhigh makes 4 k T R), the power that the steady current
  dissipates in Rm, the crystal's Q and the gain pair's flicker corner from .noise at its
  operating point. ngspice has no periodic noise analysis and its devices are silent in
  transient, so the figures are estimates. The period jitter estimate at XC covers the sine's
  crossing at the squarer's input, from the .noise spectrum at SQIN over the sine's slope
  there, and the oscillator's white-FM jitter. It leaves out the noise of the squarer's own
  NAND and output inverter, which reaches NDO and XC without passing SQIN, so the jitter at XC
  is larger than the estimate.

The model's negative resistance at code 0 agrees with the transistors' .ac figure within
1.6% at every corner (model_agreement). The figures below are from the model bench at commit
f53aa4b (`signoff sim signoff/husk.toml osc model`, extracted core), with the amplitude
regulated by husk_alc:

| Figure (model bench, extracted) | tt | ss_cold | ff_hot |
|---|---|---|---|
| negative resistance at code 0, model / transistors (Ohm) | 367.2 / 362.2 | 265.6 / 261.6 | 515.2 / 507.5 |
| critical gm / gm at code 0 (uS) | 27.8 / 188.6 | 23.1 / 133.3 | 37.2 / 276.4 |
| regulated steady amplitude at codes 0, 4 and 7 (uA) | 183.0, 202.2, 208.2 | 184.1, 203.9, 209.3 | 181.0, 209.8, 220.6 |
| start-up to 90%, codes 0, 4 and 7 (ms) | 30.5, 15.0, 12.6 | 47.5, 21.0, 16.8 | 20.8, 12.2, 10.4 |
| phase noise at 1 kHz and 100 kHz, code 4 (dBc/Hz, estimate) | -101.9, -121.3 | -103.7, -123.0 | -96.7, -116.3 |
| RMS period jitter at XC from the squarer's input and the oscillator, codes 0, 4 and 7 (ps, estimate, NAND and inverter left out) | 20.7, 18.8, 18.3 | 20.0, 18.2, 17.7 | 24.1, 20.9, 19.9 |

The model bench measures the detector and the pin loads at code 0 and uses them at codes 4
and 7, while the osc bench measures them at its own code, so the two give code 4's amplitude
0.2% apart at tt (202.2 and 202.6 uA).

## Amplitude regulation

Without regulation the amplitude is set only by the starved inverter's limiting, so it grew
with the trim code and at code 4 took XI to -0.25 V at ff_hot. husk_alc takes current from the
amplifier once the swing at XP is large enough. The DAC legs' gates sit on PAMP, a copy of
PBIAS made by a cascoded mirror, so at rest the code's full current starts the crystal. XP's
swing is coupled through about 80 fF onto G, which rests at REP, the level of a replica of the
gain NMOS at a fixed current, so about 4/5 of the swing reaches G and XP carries about 15 fF of
it. A PMOS pair compares G with VREF, 7/12 of REP, and the current of its G side, averaged on
DET past a dead zone, steals from the mirror's input, so PAMP rises and the DAC current falls.
Each branch of the pair has a cascode, since a host's first edge with EN high lifts G well
above VDD less DET. REP follows the inverter's trip point over the corners, which keeps XI's lowest level
near 0.1 V, and a change of the DAC's current does not reach G. A 14 x 14 um MIM capacitor holds
about 0.3 pF from REP to VSS. In receive mode, with REP's current source off, G follows XP's
swing through 2 MOhm and the replica's diode conducts on REP's tops only, so without that
capacitor REP would be pumped below VSS. The first version compared XP
itself with a fixed VREF and latched, because cutting the DAC lowers XP's mean through RF
(doc/failures.rst, design review R9).

XI's mean settles through RF with RF x C1 of 30 to 70 us, far longer than a balance run, so
the osc bench solves for the regulated state at each motional current instead of waiting for
it. The state is XI's and XO's means, DET and PAMP at the cosine's phase zero. Each 20-cycle
balance run reads it at cycles 5, 10, 15 and 20, and Gauss-Newton steps on the stacked
residual (each boundary's state less the preset), with a Jacobian measured by runs with one
state moved, bring the step and every boundary's residual under 2 mV. Reading four boundaries
matters because the regulation loop rings with a period near the run's 5 us, so a state on
that ringing returns to itself at the run's end. husk_alc's other nodes, the amplifier's rail
and the DAC's drains are not solved for but start each run where the previous one ended, since
they settle within a microsecond or two and otherwise kick the loop at every start. A run
whose XI mean moves by more than 0.3 V has left the oscillator's range and is not used, and a
point above the model's amplitude whose runs keep leaving it, while those in range read R
below Rm, bounds the search from above. The amplitude where the settled R equals Rm is
bracketed by false position. The seeded run starts from the state settled at the model's
amplitude. A mismatch sample takes that state from the nominal run of its corner and code,
which publishes it in the bench's folder, and runs only the seeded transient.
runs/osc_balance_state.md records the solver. The nominal run also publishes its holding
point, the settled point of highest amplitude whose R is at least Rm + 5 Ohm, from which an undisturbed
run does not decay. The enpulse and hostrelease benches, which pulse EN and kick XI while
oscillating, start there and judge XI's mean and the envelope's residual 50 us later
(runs/en_pulse.md).

The crystal seeded at tt, code 4 from the balance's 201.1 uA and its state ran for 240 us at
a residual of -0.59 Ohm over its last 100 us, with DET and PAMP within 0.4 mV. XI's mean rose
8 mV in the first 100 us and then held, so the solver left XI a few millivolts low, its
weakest direction (runs/osc_settled_240us.md, extracted, on the bench one change before the
final one).

The model (husk/model.py) takes every parameter from the core's own runs: DC sweeps with DET
held, .ac runs for DET's capacitance and PAMP's time constant, and one transient of the core
with XP driven by a 4 MHz sine and DET held, which gives the detector's mean current over
whole cycles against the depth of XP's swing (its describing function). A DC table of the
detector read along the cycle put the amplitude 6 to 44% high, since the pair's common node
follows G's valley only in part at 4 MHz. XI's mean in the model's large-signal runs is a
bracketed root of its mean current, so the model always ends with a figure.
runs/model_amplitude.md records the attempts.

| osc run (extracted) | model (uA) | settled balance (uA) | model against balance | residual (Ohm) | power (uW) | duty (%) | XI lowest (V) | osc_stress (mV) |
|---|---|---|---|---|---|---|---|---|
| tt, code 0 | 183.0 | 181.9 | +0.59% | -1.8 | 7.12 | 53.4 | +0.000 | 77.0 |
| tt, code 4 | 202.6 | 201.2 | +0.67% | -4.2 | 7.35 | 53.2 | -0.027 | 70.4 |
| tt, code 7 | 209.4 | 206.8 | +1.25% | -10.5 | 7.20 | 53.1 | -0.020 | 71.8 |
| ss_cold, code 0 | 184.1 | 184.1 | +0.00% | +0.6 | 3.31 | 54.4 | +0.030 | 58.7 |
| ss_cold, code 4 | 203.8 | 202.8 | +0.47% | -4.2 | 3.37 | 54.1 | -0.004 | 51.1 |
| ss_cold, code 7 | 210.1 | 207.9 | +1.08% | -11.8 | 3.13 | 54.0 | -0.017 | 48.2 |
| ff_hot, code 0 | 181.0 | 177.8 | +1.82% | -6.6 | 19.79 | 53.7 | +0.037 | 67.2 |
| ff_hot, code 4 | 209.9 | 206.2 | +1.80% | -9.2 | 20.88 | 53.2 | +0.016 | 60.9 |
| ff_hot, code 7 | 221.7 | 216.1 | +2.59% | -11.7 | 21.33 | 53.1 | +0.013 | 58.3 |

The rows are from the osc bench at commit f53aa4b named under Model. The residual is the
seeded run's, at the model's amplitude, so it is negative where the model sits above the
balance (about 0.4 Ohm per uA at code 7). At ss_cold, code 0 the model's own point read within
2 Ohm of Rm, so the search stopped there, which stands for about 0.3% of amplitude.

## Receive robustness

A host's edge is not ours to choose, so at the sign-off corners the stress rows hold for host
edges from 0.3 ns to 5 ns. XC's duty rows hold with 1 ns and 0.3 ns edges and fail with 5 ns
edges, where XC's duty is 55.7 to 56.6% (recv_edge bench's duty_slow_pct, tt, ss_cold and
ff_hot, extracted, in the sign-off run), because XP clips at VDD and the squarer switches at a
quarter of a 2xVDD host's swing. On a fast edge the keeper reacts too late to keep MN1 within
its limit, so a 215 fF MIM capacitor from XI to XP lifts XP with the edge and MN1 never holds
the whole step. The keeper and its boost are armed by EN low, and with EN high by XI above VDD
(seen when the gate tracker lifts MP1's gate) only within the EN-low memory, about 2 us past
EN's rise. That window covers EN raised for 1 us during a host clock (recv_modechange_stress)
and EN rising at any phase of it (recv_enphase_stress). The host memory only chooses the
squarer's mode through RECV, is set within the same window, and a weak leak clears it once no
host clock is present.

An EN pulse while the crystal runs is the case the window exists for. With EN low the keeper
holds XP at VDD on every top of the crystal's free ring, and MN1 lifts XI's mean by about 0.7 V
in 3 us. If the keeper stayed armed after EN rose, the ring's tops would re-arm it every cycle,
and MP1 would pass XI's raised tops to XP, past the gain pair's limit. Now, once the window has
run out, REST ties XP to XO through one wide NMOS and 43 kOhm for about 8 us, and XI's mean
follows through MN1 within a few microseconds. The restore's timer is a 0.15/100 um PMOS into
0.7 pF, because subthreshold timing spread fivefold over the corners, and two inverters sharpen
its ramp, since a switch that opens slowly shifts XI's mean. GATE_LOW droops through a mirror of
a 40 to 70 nA bias over 5 to 20 us, so MP1 stays off until XI's tops are back under VDD. XO's
mean sits up to 0.1 V under the regulated XI mean at ff_hot, where leakage into XP flows through
RF, so the restore ends early enough for RF to take the last part. A kick of XI with EN high
no longer arms the keeper, and XC keeps running. The design steps and their figures are in
runs/en_pulse_control.md.

EN raised while XI is high used to let GATE_LOW droop before the next falling edge, which
overstressed MP1's gate switch. A small PMOS on EN now holds gate_down at GATE_LOW while EN is
low, so EN's rise shares no charge with it, and gate_down runs on its row's lowest track, under
the supply's and away from EN's (runs/recv_enphase_stress.md, recv_enphase_stress).

One case stays open. A host that starts while EN is already high meets MP1 with its gate at
VSS, so the first edge passes through MP1 to XP and the squarer's input reaches about 2 V before
the gate tracker acts. A detector of XI above VDD is too late here by construction, because
MP1's gate-source passes the limit once XI passes VDD by 0.1 V. Past the EN-low memory the
keeper no longer arms for such a host at all, which the datasheet's usage rule already excludes.
The three recorded attempts at the input's control are in runs/recv_edge_stress.md and
runs/host_start_control.md. The drawn core first
missed the receive rows by up to 60 mV, since the wiring couples the input's fast logic nodes,
and the changes that closed them are in runs/extracted_receive.md.

## Corners, crossings and mismatch

The short benches (nres, recv, recv_edge, padleak, startup, alc, xcenlow and hostrelease) and
the osc bench at codes 0 and 7 were also run at eight crossings of the specification's ranges
(runs/crossings.toml, `make crossings`, outside CI): ss at -20 C and 1.32 V and at 85 C and
1.08 V, ff at 85 C and 1.08 V and at -20 C and 1.32 V, and ss transistors with bcs passives
and ff transistors with wcs passives at both supply ends. The figures are in
runs/crossings.md, on the final regulator's extracted core. Every osc row holds at every
crossing (osc_stress 44.7 mV or more, model_amplitude within -0.73 to +2.36%, at most 20.7 uW).
The project's own recv_edge_stress misses at two 1.08 V crossings, and host_memory_release
misses at two and gives no figure at a third. Those hostrelease runs were of the earlier kick
deck. `make crossings` now runs the kick and EN-pulse benches in its second pass, beside the
osc bench at codes 0, 4 and 7, whose holding point they take; that pass has not been run.

Three figures besides the negative resistance depend on matching. The amplifier's current at
code 0 is set by the ratio-8 bias pair and the DAC's offset leg, so neg_res_mismatch runs the
nres bench over eight fixed-seed mismatch samples. XC's duty in oscillation depends on the
squarer's replica matching its NAND, and osc_duty_mismatch runs the osc bench at code 0 over
eight samples, each seeded from the nominal run's state at the model's amplitude. Both are in
CI at tt, on the extracted core. The receive duty depends on the
squarer's NAND and inverter and on the tolerant input's edges, and the receive stress margin on
the keeper's race. recv_duty_mismatch_2x, recv_duty_mismatch_1x and recv_stress_mismatch run the
recv bench over eight samples at tt in CI, with each host run held for 720 ns (the bench's hold
parameter) instead of the nominal 8 us. Those figures act from the first host edges, and REP's
settling is judged by the nominal runs at every corner. Before they were added, a run of those samples at
e1dac64 (same cells) gave duties of 50.86 to 50.94% and 50.35 to 50.39% and a margin of 21.5 to
22.1 mV (runs/recv_mismatch.md). The
DAC's steps depend on how its 29 unit devices match. Each unit is its own instance and draws
its own mismatch, but no row judges the steps and they have not been run over mismatch.

## Layout

![husk_core layout](doc/husk_core_layout.png)

layout/husk_core.py draws husk_core from the kit's PCells (sg13_lv_nmos, sg13_lv_pmos, rhigh,
cap_cmim) and writes build/gds/husk_core.gds (`make gds`). The picture above was made by
`make layout-picture` (layout/picture.py) from that file; it is 262.4 x 478.5 um (125 525 um2 of bounding box, signoff's area figure). Devices sit in rows, each with its own ring: NMOS rows
in a P+ ring on VSS, PMOS rows in an N-well with an N+ ring on their bulk net (VDD, VRAIL for
the gain PMOS, FNW for the floating well, which also has a P+ ring on VSS outside it).
Resistors and MIM capacitors sit in rows of their own over field oxide. The script reads the
device sizes and nets from the cells' SPICE, so the drawn core always follows them.

Matching follows the figures that depend on it:

- The gain pair is an 8-finger PMOS over a 2-finger NMOS, each with its XO drains inside and
  a dummy at each end.
- The ratio-8 bias pair is nine 10/1 um fingers with the unit in the middle and a dummy at
  each end.
- The 2/2 um PMOS units of the bias diode, its mirror, the four DAC legs and the squarer's
  sources share one row, each leg spread evenly over both halves and mirrored about the
  centre, with dummies at both ends.
- The rail bypass array is two rows of MOS capacitors, each row inside its own P+ ring.
- In husk_alc the DET diode sits in the middle of its four steal units, the copy mirror and
  its cascodes sit in pairs, the detector pair and the PAMP copy each sit between dummies (the
  pair and its cascodes in a well of their own on VCS), REP's divider is one chain of like
  rhigh segments, and the coupling capacitor sits beside G's end of its bias resistor.

Wiring is one fixed pattern. Each terminal rises on Metal2 to one Metal3 track a net over its
row, the nets with the most terminals nearest. Rows whose tracks can reach a common x share one
Metal4 column a net, placed near the middle of the net's terminals; blocks placed side by side
are joined by a Metal5 strap. Port columns run on to the top edge, where they carry their
labels. Every inner net that a bench prints or probes is labelled too.

Checks on the drawn core:

| Check | Tool | Result |
|---|---|---|
| DRC, kit deck | `signoff run signoff/husk_core.toml` | no violation (density and antenna rules not run) |
| LVS | same | match, 10 ports |
| core_neg_res, the layout fault | same | met at three corners; the fault is caught by LVS |
| LU.b, every part of every N+ area within 20 um of a tie | `make latchup` (layout/latchup.py) | passes |
| floating-well capacitance | `make extracted` (layout/well_cap.py) | 36.8 fF added to Magic's netlist |

Magic's extraction gives the floating well no capacitance to the substrate, so the netlist
that signs off (signoff's `extracted` key) is Magic's, plus the well's zero-bias junction
capacitance from the drawn FNW area and perimeter at the figures of the kit's isolation-box
diode. The file says that layout/well_cap.py generated it. The kit's deck flags under LU.b
only an N+ shape that touches no part of a tie's 20 um zone, so layout/latchup.py measures
every part (tests/test_latchup.py holds a planted strip that the deck's reading passes). The
kit's deck measures the wide-metal spacing rules as the specification states them: we read
M1.e, M1.f and M2.e to M5.f in its rule files and default values (0.22 um beside Metal1 wider
than 0.3 um, 0.24 um beside Metal2 to 5 wider than 0.39 um, over a run above 1 um, and 0.6 um
where width and run pass 10 um). TM2.bR (5 um on TopMetal2) is a recommended rule there, and
the core draws no TopMetal2.

## Commands

| Command | What it does |
|---|---|
| `make sim` | the main job: the oscillation bench at tt, trim code 4, and the receive bench at tt, on the extracted core |
| `make check` | the CI job: Python package and tests, the drawn core and its extracted netlist, LU.b, `signoff run` on every configuration in signoff/, the netlist check, the datasheet's tables and plots written from that run into build/datasheet, and signoff/pending, each stage timed |
| `make gds`, `make extracted` | the drawn core, and its signed-off netlist |
| `make latchup` | the LU.b check of every part of every N+ area |
| `make crossings` | the crossing runs, outside CI |
| `make padleak-devices` | the pad current by device, on the schematic |
| `make layout-picture` | doc/husk_core_layout.png |
| `make datasheet` | doc/datasheet.md's generated tables and its plots (doc/plots.py), from the run folder of a finished `signoff run signoff/husk.toml` (RUN, default build/signoff/husk; CORE_RUN for the core's configuration) |

`make sim` runs both benches whatever they find. Its exit status is 0 when both benches gave
their figures, and it then lists the rows that missed at tt; a bench that gives no figure
makes it 1. `make check` is the test command, and `.ci/run` calls it. `make test` runs pytest
alone (`python3 -m pytest -q tests`). `make gds` needs KLayout's Python module, taken from
$PYTHON_EXE where it is set.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command, required. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending |
| ngspice 45 | every bench, through `signoff` |
| KLayout's Python module | the layout script, the LU.b and well-capacitance scripts, the layout picture |
| Magic and Netgen | extraction and LVS, through `signoff` |
| IHP SG13G2 PDK under `$PDK_ROOT` | device models and PCells, DRC deck, bondpad, ESD diodes and the sg13g2_buf_4 load |
| Python 3 with numpy and pytest | the product code in husk/, the command benches and the post scripts; installed by `python3 -m pip install -e '.[test]'` |
| matplotlib | doc/plots.py for `make datasheet`; installed by `python3 -m pip install -e '.[doc]'` |
| make, patch | the Makefile, and the planted faults that `signoff` applies |

husk/raw.py is a short reader of our own for ngspice raw files. spicelib 1.6.4 reads
ngspice's binary real and complex plots and raises on data cut short, but it accepted a file
cut inside its header as a valid file with no vectors, checks a later plot only when that
plot is read, and brings in scipy and matplotlib. Our reader checks every plot's header and
size when the file is opened and raises on anything cut or garbled.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block: husk_bias, husk_amp, husk_tolerant, husk_squarer, and husk_core, which wires them |
| layout/ | the layout script, the LU.b and well-capacitance scripts, the layout picture |
| benches/ | ngspice decks, the oscillation and model bench scripts with their shared fixture, post scripts, and the shared bench models (crystal, pads, host clock, XC load) |
| husk/ | product code: the terminal-stress extractor, the negative-resistance calculator, the oscillator model and the raw reader |
| tests/ | pytest tests, test decks in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the locked specification rows, the two sign-off configurations and the pending list |
| doc/ | the datasheet with its plot script and plots, the design review table, the design failure notes and the layout picture |
| runs/ | records of attempts, crossings, the schematic-only runs |

## Planted faults

| Fault | Slip | Caught by |
|---|---|---|
| amp_offset_leg | seven offset-leg units wired to the 1x leg | neg_res; it also moves the model (below) |
| bias_no_startup | the start-up injector disabled | bias_startup |
| tolerant_gate_switch_on_vdd | MP1's gate switch with its gate on VDD | recv_edge_stress |
| alc_dead_zone_as_input | husk_alc's dead-zone device drawn at its mirror input's size | alc_cut |
| ring_without_via | the tie rings' Via1 left out of the layout script | LVS of husk_core |

The circuit faults are drawn and extracted again before their rows run, since the drawn core
follows the cells. amp_offset_leg moves the model's figures too. Drawn, extracted and run
through the model bench at tt (outside CI), it takes gm at code 0 from 187.7 to 26.1 uS, the model's
negative resistance from 365.9 to 51.5 Ohm (transistors 361.7 to 47.3 Ohm), the start-up time at code 0
from 34.7 to 623.7 ms and the steady amplitude at code 0 from 233 to 117 uA.

## Not yet met or built

signoff/pending is the one list of what is open, and CI prints it. In short:

- A host that starts or resumes while EN is high overstresses the first edge
  (host_start_stress, host_burst_stress), since MP1's gate sits at VSS with EN high, and XP
  then rises to about 2 V, which also overstresses husk_alc's pair (alc_host_stress, -203.9 mV
  at tt). With XP held within VDD + 0.1 V husk_alc keeps about 99 mV at every corner
  (runs/alc_coupling.md). Three attempts at the tolerant input's control missed these rows, so
  the datasheet applies a host clock above VDD only with EN low.
- The receive, kick and EN-pulse benches have not been run at the crossings on the core with the
  EN-low memory and restore, nor XI's rating decks (control_crossings, xi_ratings_core).
- recv_edge_stress misses at two 1.08 V crossings (runs/crossings.md), and the 3xVDD variant
  is not built.
- The receive stress margin is short of the plan's 50 mV design target, and the bias start-up
  branch draws 16 nA at ff_hot against a 10 nA target. Neither is a limit.
