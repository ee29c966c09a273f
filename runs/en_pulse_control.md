# EN pulse and kick: the keeper's arming and the restore

The tolerant input now handles an EN pulse while the crystal runs in three steps.

1. With EN high, the keeper arms only within the EN-low memory (RECENT, about 2 us past EN's
   rise) and while DET sees GATE_LOW high. A host that is still clocking when EN rises keeps
   the keeper armed through the window, which covers EN raised for 1 us during a host clock. The
   crystal's ring cannot arm the keeper once the window has closed, so it cannot pump XI's
   mean through MN1 any longer, and a kick of XI with EN high does not arm it at all.
2. Once the keeper is disarmed with EN high, REST ties XP to XO through 43 kOhm and a wide
   NMOS for about 8 us. XI's mean follows XP through MN1 and is back within a few
   microseconds. The timer is a 0.15/100 um PMOS current source into 0.7 pF, and two inverters
   sharpen its ramp, so REST opens fast.
3. GATE_LOW droops through a mirror of a 40 to 70 nA bias (5 to 20 us over the corners), so MP1
   stays off until the restore has brought XI's tops below VDD.

The figures below come from a scratch deck outside the project (the osc bench's seeded deck
with EN pulsed low for 3 us after ten cycles, run on for 45 us after EN's rise). Each run was
seeded from the state that the osc bench of the sign-off run at 10651b0 published for its own
core (code 7 for the pulse, code 4 for the kick), so the seed is close to, not exactly at, the
state of the core under test. XI's mean error is over the last 2 us against the 8 cycles before
the pulse; the residual is a fit of the envelope over the last 10 us, not the bench's 20 us;
stress is the project's extractor over the whole run. Each attempt's netlist is named.

## Attempt 1: a detector of XI's edges, an NMOS restore (schematic, tt)

The keeper armed with EN high only after a fast edge at XI, seen by a 14 fF capacitor onto a
node biased at a diode's gate level. REST was NOR(DETB, ARM) and drove a single NMOS from XP to
XO. GATE_LOW drooped through a subthreshold mirror.

| Netlist, corner | XI's mean error, 18 us after | Stress | What it showed |
|---|---|---|---|
| schematic, tt, before any change | +557.7 mV | -617.5 mV | MP1 passes XI's raised tops to XP |
| schematic, tt, first cut | +281 mV | -921.9 mV (husk_alc's copy source at EN's rise, schematic only) | GATE_LOW fell in 1.5 us, so the restore stopped early |
| schematic, tt, slower droop | +61 mV | as above | the single NMOS rectifies XO's swing and holds XI 80 mV high |
| schematic, tt, full switch and 43 kOhm | +32 mV | as above | restore ends when GATE_LOW passes DET's threshold |
| extracted, tt / ss_cold / ff_hot, slower droop | -3.7 / +3.7 / +1133 mV | +5.7 / +3.1 / -59.7 mV | the ring's ripple on GATE_LOW makes REST chatter as it droops (-65 mV step at tt); the edge detector stuck at ff_hot and armed the keeper for good |

## Attempt 2: a timer of its own for the restore (extracted)

REST was ended by its own timer, charged while armed and discharged through the same mirror,
so that the chatter on GATE_LOW no longer reached it.

| Change | tt | ss_cold | ff_hot |
|---|---|---|---|
| timer set by a PMOS, mirrored leak | operating point failed at tt and ss_cold in nres (gmin stepping) | | |
| timer set by an NMOS | +71 mV, REST about 4 us | +177 mV: the timer only reached VDD less a threshold, about 0.53 V, and REST ended at once | +14 mV |
| strong-inversion current source into 1.3 pF | -22.2 mV | -6.6 mV | -37.6 mV |

With the last change the stress held at every corner (31.3, 3.1 and 4.6 mV), but REST opened
slowly as the timer crept through the NOR's threshold, and each time the partly open switch
shifted XI's mean by 30 to 50 mV. The edge detector also proved too weak: a 2xVDD edge moved
its node 0.22 V, which brings its NMOS only to moderate inversion, so recv_enphase_stress missed
by 273 mV at tt (the keeper was disarmed as EN rose). Its node also swings
0.22 V under VB on a falling edge, 1.44 V against its drain at ff_hot.

## Attempt 3: the EN-low memory, a snapped 8 us timer (extracted)

The edge detector was removed. The keeper arms with EN high only within the EN-low memory,
and the timer has 0.7 pF and a feedback PMOS.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| XI's mean error, 44 to 46 us after EN's rise | -3.7 mV | -9.8 mV | -13.4 mV |
| Envelope residual, last 10 us | +3.0 Ohm | -0.7 Ohm | -2.2 Ohm |
| Stress margin over the whole run | +20.2 mV | +2.2 mV | +33.6 mV |
| REST's length | about 10 us | about 14 us | about 9 us |

The seed's own balance decays at -12.0, -10.0 and -16.1 Ohm at these corners (runs/en_pulse.md),
so the residuals are not yet the bench's judgement. The ss_cold stress margin was the restore
switch's NMOS, gate against XO at -0.1 V; the switch now sits on XP's side of the resistor.
A kick of XI at tt (code 4) left XI's mean within +6.3 mV 41 us later and a residual of +3.0 Ohm;
the keeper did not arm and the host memory stayed clear.

recv_enphase (signoff sim, tt, extracted): -273.4 mV with the edge detector (MN1 drain-source),
-279.1 mV with the EN-low memory while the restore resistor lay in RF's row, whose tracks kicked
RFO 0.34 V under VSS when XP fell with EN low, and 13.7 mV with the resistor beside the squarer.

## The design on the sign-off benches (extracted)

Attempt 3 then went through the full sign-off configuration, and each miss there changed the
design as follows.

| Change | Why |
|---|---|
| EN-low memory from 0.3 to about 2 us | recv_modechange_stress raises EN for 1 us during a host clock and missed by 291 mV at ss_cold |
| Restore switch one 4/0.13 um NMOS on XP's side, in the gain pair's NMOS row | a full switch put a PMOS gate at VDD against XP's undershoot (recv_stress -24.1 mV at tt) |
| The control's devices in rows of their own above the tolerant input, and the restore resistor in a row above RF's, not between the gain pair and the tolerant input | with both in the receive path's rows, recv_edge_stress missed by 56 to 94 mV (MP1 drain-source on the first fast edge) and recv_stress by 3.6 mV at ss_cold (the boost driver's node kicked under VSS); the two moves were made together, so their shares are not known |
| The timer's feedback PMOS replaced by two inverters | with the latch the operating point failed at ss_cold (nres, model and osc) |
| Pin sweep for the model to VDD + 0.6 V | the keeper no longer arms at DC with EN high, so its current no longer held the model's largest trial swing inside the table at ff_hot |
| HOST set by ARMB alone | the host memory's set path had a series node between two devices off at rest, kicked 0.1 V past VDD (en_pulse_stress -7.4 mV at ss_cold) |

The sign-off configuration's own run before the last change (all benches, extracted, one run
of `signoff run signoff/husk.toml` on a clone):

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| en_pulse_mean | -20 to +20 mV | -0.1 | +4.9 | -12.8 |
| en_pulse_residual | at least 0 Ohm | +80.5 | +80.0 | +18.2 |
| en_pulse_stress | at least 0 mV | +11.7 | -7.4 | +51.0 |
| host_memory_release | at most 5 us | 0.14 | 0.16 | 1.14 |
| host_release_mean | -20 to +20 mV | -1.2 | +2.6 | -0.5 |
| host_release_residual | at least 0 Ohm | +60.7 | +57.9 | +1.5 |
| recv_stress | at least 0 mV | 22.4 | 25.5 | 33.2 |
| recv_edge_stress | at least 0 mV | 23.0 | 31.2 | 21.2 |
| recv_enphase_stress | at least 0 mV | 22.1 | 25.2 | 32.7 |

The seeds' own residuals by the balance were +81.6, +79.5 and +10.1 Ohm (code 7) and +63.7,
+59.1 and +0.2 Ohm (code 4): the holding point lies well under the balance's amplitude at tt
and ss_cold, so the residual rows there judge a growing envelope. Every other row of the
configuration was met except host_start_stress, host_burst_stress and alc_host_stress, which
the EN-low memory does not address. The final figures are those of the CI run in the README.

After the last change, osc and enpulse at ss_cold, code 7 (`signoff sim signoff/husk.toml osc
enpulse --corner ss_cold --at trim=7 --samples 0`, extracted) gave en_pulse_mean +8.7 mV,
en_pulse_residual +79.9 Ohm and en_pulse_stress +4.9 mV (the boost's end gate, drain-source), and
recv, recv_enphase (tt) and recv_edge (ss_cold) gave 22.4, 22.2 and 31.3 mV.
