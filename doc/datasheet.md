# HUSK datasheet

HUSK is a 4 MHz Pierce crystal oscillator macro for IHP SG13G2, built only from 1.2 V sg13_lv
devices. With EN high a current-starved CMOS inverter drives the crystal between the XI and XO
pads and a squaring buffer turns the sine at XI into the clock XC. With EN low the amplifier is
off, XO is held at VSS, and XI takes a host clock of 0 to VDD or 0 to 2xVDD, which the squarer
passes to XC. A single-path tolerant input sits between the XI pad and the rest of the core and
keeps every thin-oxide device within VDD + 100 mV in both modes, except in the host sequences
and the EN pulse listed under "Receive mode and the XI pad". The core is one hard macro,
husk_core, and every figure in the tables and plots below was simulated on its extracted
netlist.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | core supply and ground |
| XI | in | 0 to 2xVDD | crystal input, or host clock with EN low |
| XO | out | 0 to VDD | crystal drive, held at VSS with EN low |
| EN | in | VDD logic | 1 = oscillate, 0 = receive |
| TRIM0 to TRIM2 | in | VDD logic | binary amplifier current trim, code 0 to 7 (TRIM0 is the LSB) |
| XCEN | in | VDD logic | 1 = XC runs, 0 = XC held low |
| XC | out | VDD logic | clock to the next stage |

The pad cells are not part of the macro. The testbenches use the kit's bondpad with a single
diodevss_2kv on XI, because a diode to VDD would clamp a 2xVDD host clock, and diodevdd_2kv and
diodevss_2kv on XO. The 20 pF load capacitors are placed on the board. All pins of husk_core
are on Metal4 at the top edge of the macro.

## Block diagram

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

XP is the protected node, and everything to its right sees at most VDD. husk_alc regulates
the oscillation's amplitude. XP's swing is coupled through about 80 fF onto a node that rests
at the level of a replica of the gain NMOS, and once that swing passes a share of the
replica's level, husk_alc takes current from the amplifier's DAC. At rest the DAC carries the
trim code's full current, so the code sets the start-up margin. The squarer is
AC-coupled to XP while oscillating, so XC's duty does not depend on XP's DC level, and DC-coupled
in receive mode. RECV selects the squarer's mode. It is high with EN low, and also for a few
microseconds after a host clock that was still running when EN rose. After EN rises on a
running crystal, the tolerant input ties XP to XO for about 8 us, which brings XI's mean back
within a few microseconds of EN's rise.

## Operating conditions

Every figure in this datasheet was simulated under these conditions, with the kit's bondpad
and ESD diodes, 1 pF of package capacitance and 2 nH of bond wire on each pad.

| Parameter | Value |
|---|---|
| Supply VDD | 1.08 to 1.32 V |
| Temperature | -20 to 85 C |
| Corners | tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C, wcs passives), ff_hot (1.32 V, 85 C, bcs passives) |
| Crystal | 4 MHz series resonance, Rm 35 Ohm, Cm 5 fF, C0 3 pF |
| Load capacitors | 20 pF from each crystal pin to ground |
| Host clock (EN low) | 20 MHz, 0 to VDD or 0 to 2xVDD, through 50 Ohm |
| Host clock edges | 1 ns, and 0.3 ns and 5 ns in the edge testbench. XC's duty rows hold with 1 ns and 0.3 ns edges and fail with 5 ns edges (55.7 to 56.6% duty, see "Receive mode and the XI pad") |
| XC load | the kit's sg13g2_buf_4 and 20 fF of wiring |
| EN, TRIM, XCEN | driven from sources with 1 ns edges |

Note that the board leaves the crystal and its load capacitors out when a host clock is used.
The receive testbenches have 1 pF on the XO pin and nothing on XI besides the pad.

## Electrical characteristics

The table below is written by `make datasheet` (doc/plots.py) from the run folder of a finished
`signoff run signoff/husk.toml`. signoff's own table calls these rows "on the schematic", so
the script reads each run's cells.spice and writes "extracted" only where that run simulated
the project's extracted netlist. It stops with an error otherwise. A row with trim codes gives
its least and greatest over both codes and every corner. A mismatch row gives the nominal run of
its bench as its typical figure. The blocks in this datasheet come from the sign-off run of
`.ci/run` on a clean clone at commit 0fc3654.

<!-- block characteristics: generated by doc/plots.py, do not edit -->
| Row | Condition | Limit | Least | Typical (tt) | Greatest | Unit | Runs | Status |
|---|---|---|---|---|---|---|---|---|
| neg_res | Negative resistance at 4 MHz, C0 included, trim code 0 (5 x Rm) | at least 175 | 261 | 361.4 | 506.5 | ohm | nres, tt, ss_cold, ff_hot, extracted | met |
| osc_power | Supply power in sustained oscillation, trim code 4 | at most 25 | 7.546 | 7.546 | 7.546 | uW | osc, tt, code 4, extracted | met |
| osc_duty | XC duty cycle in seeded sustained oscillation, trim codes 0 and 7 | 40 to 60 | 52.61 | 52.61 to 52.9 | 53.82 | % | osc, tt, ss_cold, ff_hot, codes 0 and 7, extracted | met |
| osc_duty_mismatch | XC duty cycle over mismatch samples, trim code 0 | 40 to 60 | 50.16 | 52.9 (nominal) | 55.66 | % | osc, tt, code 0, 8 samples, extracted | met |
| osc_frequency_typ | XC runs at the crystal frequency, trim code 4 | 3.998 to 4.002 | 4.0006 | 4.0006 | 4.0006 | MHz | osc, tt, code 4, extracted | met |
| osc_frequency | XC runs at the crystal frequency, trim codes 0 and 7 | 3.998 to 4.002 | 4.00057 | 4.00058 to 4.00059 | 4.00065 | MHz | osc, tt, ss_cold, ff_hot, codes 0 and 7, extracted | met |
| recv_duty_2x | XC duty cycle with a 0 to 2xVDD clock on XI | 45 to 55 | 50.8 | 50.91 | 51.05 | % | recv, tt, ss_cold, ff_hot, extracted | met |
| recv_duty_1x | XC duty cycle with a 0 to VDD clock on XI | 45 to 55 | 50.1 | 50.36 | 50.52 | % | recv, tt, ss_cold, ff_hot, extracted | met |
| recv_stress | VDD + 100 mV less the worst gate-source, gate-drain, gate-bulk or drain-source voltage of any device, 2xVDD clock | at least 0 | 22.3 | 22.3 | 33.3 | mV | recv, tt, ss_cold, ff_hot, extracted | met |
| pad_leakage | XI pad current, EN low, XI held at 2xVDD | at most 1000 | 66.64 | not run at tt | 66.64 | nA | padleak, ff_hot, extracted | met |
| bias_startup | Time after the supply ramp until the bias branch current is within 5% of a started-on run; the run length if it never starts | at most 20 | 0.1639 | 0.2857 | 0.6456 | us | startup, tt, ss_cold, ff_hot, extracted | met |
| model_agreement | Model negative resistance against the transistors' .ac figure, trim code 0 | at most 15 | 1.416 | 1.416 | 1.588 | % | model, tt, ss_cold, ff_hot, extracted | met |
| jitter_estimate (stretch, an estimate) | Estimated RMS period jitter at XC, from .noise data (an estimate). It covers the sine's crossing at the squarer's input and the oscillator, and leaves out the noise of the squarer's own NAND and output inverter | at most 50 | 19.66 | 20.19 | 23.41 | ps | model, tt, ss_cold, ff_hot, extracted | met |
| alc_phase_margin | Phase margin of the amplitude regulation loop (crystal envelope, detector and PAMP), the worse of trim codes 0 and 7 | at least 60 | 95.68 | 103.4 | 116.5 | deg | model, tt, ss_cold, ff_hot, extracted | met |
| xcenlow_stress | VDD + 100 mV less the worst terminal pair in the core, EN high, XCEN low, 275 uA motional current | at least 0 | 52.1 | 55.1 | 56.7 | mV | xcenlow, tt, ss_cold, ff_hot, extracted | met |
| osc_stress | VDD + 100 mV less the worst terminal pair in the core, seeded sustained oscillation, trim codes 0, 4 and 7 | at least 0 | 48.74 | 70.24 to 73.83 | 73.83 | mV | osc, tt, ss_cold, ff_hot, codes 0 and 4 and 7, extracted | met |
| osc_power_corners | Supply power in seeded sustained oscillation, trim code 4 | at most 25 | 3.439 | 7.546 | 21.16 | uW | osc, tt, ss_cold, ff_hot, code 4, extracted | met |
| model_amplitude | Model's regulated motional current amplitude less the energy balance's, over the balance's, trim codes 0, 4 and 7 | -5 to 5 | 0 | 0.6369 to 1.102 | 2.273 | % | osc, tt, ss_cold, ff_hot, codes 0 and 4 and 7, extracted | met |
| recv_modechange_stress | VDD + 100 mV less the worst terminal pair in the core, EN raised for 1 us during the 2xVDD clock | at least 0 | 21.8 | 21.8 | 33.1 | mV | recv, tt, ss_cold, ff_hot, extracted | met |
| alc_rest | PAMP less PBIAS with nothing driving the crystal's pins, trim code 7 | -10 to 10 | -0.4266 | -0.4266 | 3.097 | mV | alc, tt, ss_cold, ff_hot, extracted | met |
| alc_cut | PAMP less PBIAS after 20 us of a 400 uA cosine motional current, trim code 7 | at least 50 | 124.3 | 167 | 168.5 | mV | alc, tt, ss_cold, ff_hot, extracted | met |
| neg_res_mismatch | Negative resistance at 4 MHz, C0 included, trim code 0, over mismatch samples | at least 175 | 343.9 | 361.4 (nominal) | 380.2 | ohm | nres, tt, 8 samples, extracted | met |
| recv_duty_mismatch_2x | XC duty cycle with a 0 to 2xVDD clock on XI, over mismatch samples | 45 to 55 | 50.88 | 50.91 (nominal) | 50.94 | % | recv, tt, 8 samples, host runs of 720ns, extracted | met |
| recv_duty_mismatch_1x | XC duty cycle with a 0 to VDD clock on XI, over mismatch samples | 45 to 55 | 50.33 | 50.36 (nominal) | 50.38 | % | recv, tt, 8 samples, host runs of 720ns, extracted | met |
| recv_stress_mismatch | VDD + 100 mV less the worst terminal pair in the core, 2xVDD clock, over mismatch samples | at least 0 | 22.1 | 22.3 (nominal) | 22.7 | mV | recv, tt, 8 samples, host runs of 720ns, extracted | met |
| recv_edge_stress | VDD + 100 mV less the worst terminal pair in the core, 2xVDD clock with 0.3 ns and with 5 ns edges | at least 0 | 21.3 | 23.1 | 30.3 | mV | recv_edge, tt, ss_cold, ff_hot, extracted | met |
| recv_enphase_stress | VDD + 100 mV less the worst terminal pair in the core, EN raised and lowered at eleven phases of the 2xVDD clock | at least 0 | 22.1 | 22.1 | 32.9 | mV | recv_enphase, tt, ss_cold, ff_hot, extracted | met |
| host_start_stress | VDD + 100 mV less the worst terminal pair in the core, EN high, 2xVDD clock starting with 0.3 ns and with 1 ns edges | at least 0 | -844.1 | -793 | -764.1 | mV | recv_host, tt, ss_cold, ff_hot, extracted | missed |
| alc_host_stress | VDD + 100 mV less the worst terminal pair of husk_alc's devices, EN high, a 2xVDD clock starting with 0.3 ns and 1 ns edges, and two bursts | at least 0 | -263.5 | -203.9 | -103.7 | mV | recv_host, tt, ss_cold, ff_hot, extracted | missed |
| host_burst_stress | VDD + 100 mV less the worst terminal pair in the core, EN high, two 2xVDD bursts 6 us apart | at least 0 | -843.1 | -780.6 | -704.2 | mV | recv_host, tt, ss_cold, ff_hot, extracted | missed |
| host_memory_release | Time from a 2 ns kick of XI to 0.5 V above VDD until XC runs at the crystal's frequency again, trim code 4 | at most 5 | 0.1429 | 0.1429 | 1.143 | us | hostrelease, tt, ss_cold, ff_hot, code 4, extracted | met |
| host_release_mean | XI's mean over the last 20 cycles, 50 us after the kick, less its mean before the kick, trim code 4 | -20 to 20 | -2.181 | -2.181 | 0.01814 | mV | hostrelease, tt, ss_cold, ff_hot, code 4, extracted | met |
| host_release_residual | Envelope's residual negative resistance over the last 20 us, 50 us after the kick, trim code 4 | at least 0 | 50.96 | 57.28 | 57.28 | ohm | hostrelease, tt, ss_cold, ff_hot, code 4, extracted | met |
| en_pulse_mean | XI's mean over the last 20 cycles, 50 us after EN rises, less its mean before EN fell, trim code 7 | -20 to 20 | -14.79 | 8.599 | 8.599 | mV | enpulse, tt, ss_cold, ff_hot, code 7, extracted | met |
| en_pulse_residual | Envelope's residual negative resistance over the last 20 us, 50 us after EN rises, trim code 7 | at least 0 | 58.95 | 77.39 | 78.73 | ohm | enpulse, tt, ss_cold, ff_hot, code 7, extracted | met |
| en_pulse_stress | VDD + 100 mV less the worst terminal pair in the core over the whole EN-pulse run, trim code 7 | at least 0 | 2.264 | 10.69 | 32.54 | mV | enpulse, tt, ss_cold, ff_hot, code 7, extracted | met |
| core_neg_res (husk_core.toml) | Negative resistance at 4 MHz of the extracted core, C0 included, trim code 0 (5 x Rm) | at least 175 | 261 | 361.4 | 506.5 | ohm | nres, tt, ss_cold, ff_hot, extracted | met |

Rows of signoff/husk.toml from /work/ci2/build/signoff/husk, and of signoff/husk_core.toml from /work/ci2/build/signoff/husk_core. Least and greatest are over every corner, code and sample of the row.

Rows not met:

- host_start_stress, missed: -844.1 mV (at least 0) at ss_cold; 3 values from -844.1 to -764.1, 3 outside. signoff/pending: design review R6 and DR11: a 2xVDD host that starts while EN is high meets MP1's gate at VSS, so XP and the squarer's input reach about 2 V on the first edge; -793.0 mV at tt, -844.1 mV at ss_cold, -764.1 mV at ff_hot, the worse of XCEN high and low (recv_host bench, extracted, with the EN-low memory and restore); three recorded attempts, best -790.4 mV at tt on the schematic (runs/recv_edge_stress.md); three attempts at the tolerant input's control that keeps MP1 off until a crystal sine runs, best -147.8 mV at tt on the schematic, each missing other rows (runs/host_start_control.md); until it is met the datasheet's absolute ratings apply a host clock above VDD only with EN low.
- alc_host_stress, missed: -263.5 mV (at least 0) at ss_cold; 3 values from -263.5 to -103.7, 3 outside. signoff/pending: a 2xVDD host's first edge with EN high takes XP to about 2 V, past VDD + 0.1 V, because MP1's gate sits at VSS with EN high; about 4/5 of the step reaches G, and the G-side pair's gate-drain against its cascode passes the limit: -203.9 mV at tt, -263.5 mV at ss_cold, -103.7 mV at ff_hot, the worse of XCEN high and low (recv_host bench, extracted, with the EN-low memory and restore); for XP from VSS to VDD + 0.1 V husk_alc keeps 98.7 to 99.1 mV at every corner (runs/alc_coupling.md, schematic), so the row waits for the tolerant input's control.
- host_burst_stress, missed: -843.1 mV (at least 0) at ss_cold; 3 values from -843.1 to -704.2, 3 outside. signoff/pending: design review DR11: the same first-edge overstress when a 2xVDD burst resumes after 6 us with EN high; -780.6 mV at tt, -843.1 mV at ss_cold, -704.2 mV at ff_hot, the worse of XCEN high and low (recv_host bench, extracted, with the EN-low memory and restore); three recorded attempts, best -790.2 mV at tt on the schematic (runs/recv_edge_stress.md); three attempts at the tolerant input's control, best -109.8 mV at tt on the schematic (runs/host_start_control.md).
<!-- end of block characteristics -->

Other figures that the benches print are not judged by any row, but a SoC team will want them:

<!-- block printed: generated by doc/plots.py, do not edit -->
| Figure | tt | ss_cold | ff_hot | Unit | Runs |
|---|---|---|---|---|---|
| Receive-mode supply current, 2xVDD host clock | 19.53 | 14.73 | 27.78 | uA | recv (supply_ua), tt, ss_cold, ff_hot, extracted |
| Highest level of XO in receive mode | 3.817 | 3.607 | 4.244 | mV | recv (xo_max_mv), tt, ss_cold, ff_hot, extracted |
| Supply current in oscillation, code 4 | 6.289 | not run | not run | uA | osc (supply_ua), tt, code 4, extracted |
| Motional current amplitude, code 4 | 210.7 | not run | not run | uA | osc (amplitude_ua), tt, code 4, extracted |
| XI swing around its DC level, code 4 | 305.3 | not run | not run | mV | osc (xi_swing_mv), tt, code 4, extracted |

Figures that the benches print and no row judges, from /work/ci2/build/signoff/husk.
<!-- end of block printed -->

## Curves

The negative resistance at 4 MHz sets the start-up margin. The specification asks for five
times Rm (175 Ohm) at the lowest trim code, where the amplifier current is smallest.

<!-- block figure_negative_resistance: generated by doc/plots.py, do not edit -->
![negative_resistance](negative_resistance.png)

*Figure 1. Negative resistance between the crystal pins, trim code 0, C0 and the pad loads included (nres bench, tt, ss_cold and ff_hot, extracted netlist, run folder /work/ci2/build/signoff/husk). Generated by doc/plots.py.*
<!-- end of block figure_negative_resistance -->

The trim code sets the amplifier's current, and with it the small-signal negative resistance.
The model's three-point network follows the transistors' .ac figure at every code.

<!-- block figure_trim_resistance: generated by doc/plots.py, do not edit -->
![trim_resistance](trim_resistance.png)

*Figure 2. Negative resistance at 4 MHz against trim code, C0 and the pad loads included: the transistors' .ac figure and the model's three-point network, each from the model bench's own runs (model bench, tt, ss_cold and ff_hot, extracted netlist, run folder /work/ci2/build/signoff/husk). Generated by doc/plots.py.*
<!-- end of block figure_trim_resistance -->

Power in oscillation grows with the trim code, since each step of the code adds one LSB of the
DAC's current to the amplifier. The limit of the specification applies at tt and code 4 only.

<!-- block figure_power_trim: generated by doc/plots.py, do not edit -->
![power_trim](power_trim.png)

*Figure 3. Supply power in sustained oscillation against trim code (osc bench, codes 0 and 7 at tt, ss_cold and ff_hot and code 4 at tt, extracted netlist), and the model's power from each code's operating point, which leaves out the squarer's switching (model bench, extracted netlist; run folder /work/ci2/build/signoff/husk). Generated by doc/plots.py.*
<!-- end of block figure_power_trim -->

In sustained oscillation XI and XO swing in opposite phase around the amplifier's DC level,
and XC switches once a cycle.

<!-- block figure_oscillation: generated by doc/plots.py, do not edit -->
![oscillation](oscillation.png)

*Figure 4. XI, XO and XC over the last 3 cycles of the seeded run, trim code 4 (osc bench, tt, extracted netlist, run folder /work/ci2/build/signoff/husk). Generated by doc/plots.py.*
<!-- end of block figure_oscillation -->

In receive mode XI swings from 0 to 2xVDD while XP stays near VDD, and XC follows the host.

<!-- block figure_receive: generated by doc/plots.py, do not edit -->
![receive](receive.png)

*Figure 5. XI, XP and XC in receive mode with a 20 MHz host clock of 0 to 2xVDD, EN low, last 200 ns of the run (recv bench, tt, extracted netlist, run folder /work/ci2/build/signoff/husk). Generated by doc/plots.py.*
<!-- end of block figure_receive -->

The next plot splits the receive stress margin by device class, so a reader can see which part
of the core is closest to its limit. The devices on XP (the keeper's detector and boost, the
amplifier's gain pair and the squarer's receive bypass) are nearest, because XP rises a little
above VDD on each rising host edge before the keeper settles it.

<!-- block figure_stress_classes: generated by doc/plots.py, do not edit -->
![stress_classes](stress_classes.png)

*Figure 6. Least margin of each device class to VDD + 100 mV over the worst of |Vgs|, |Vgd|, |Vgb| and |Vds|, receive mode with the 2xVDD host clock. A device's class is that of the nets its channel drives, or of its gate net for a MOS capacitor and for the keeper, and dummies are left out (recv bench, tt, ss_cold and ff_hot, extracted netlist, run folder /work/ci2/build/signoff/husk). Generated by doc/plots.py.*
<!-- end of block figure_stress_classes -->

The phase noise below is an estimate from the model, not a simulation of the oscillator:
ngspice has no periodic noise analysis and its devices are silent in transient. The model takes
Leeson's form with the noise factor from a .noise run of the network between the crystal pins,
the power that the steady motional current dissipates in Rm and the crystal's Q. The crystal's
half-bandwidth, f0 / (2 Q), is only about 9 Hz, so at the offsets plotted the estimate is the
amplifier's noise floor raised by the gain pair's flicker corner.

<!-- block figure_phase_noise: generated by doc/plots.py, do not edit -->
![phase_noise](phase_noise.png)

*Figure 7. Phase noise of the oscillation, an estimate: Leeson's model with the noise factor from .noise of the network between the crystal pins, the steady amplitude from the model and the gain pair's flicker corner (model bench, tt, extracted netlist, run folder /work/ci2/build/signoff/husk). Generated by doc/plots.py.*
<!-- end of block figure_phase_noise -->

## Receive mode and the XI pad

With EN low the core draws the receive-mode supply current given under "Other figures" above,
measured from VDD over the last ten host cycles of an 8 us run, with the XC load on its own
supply. XO stays within a few millivolts of VSS. The receive testbench holds each host clock
for 8 us, because husk_alc's REP moves for several microseconds once EN is low, and judges
XC's duty over ten cycles after the first edges and over the last ten.

The pad current with EN low and XI held at 2xVDD is the pad_leakage row, judged at ff_hot where
it is largest. A schematic run of the padleak_devices testbench at ff_hot splits it into MN1
4.4 nA, MP1 40.0 nA, the well and gate switches 22.5 nA and the ESD diode 0.003 nA
(runs/padleak_devices.md). Device currents do not survive extraction, which renumbers the
devices, so this split is only available on the schematic. The floating well's junction
leakage to the substrate is not included, because the kit has no N-well to substrate diode
model.

XC's duty stays within the specification's 45 to 55% with 1 ns and 0.3 ns host edges, but not
with 5 ns edges, where it is 55.7 to 56.6% (recv_edge testbench, duty_slow_pct, tt, ss_cold and
ff_hot, extracted, in the sign-off run). XP clips at VDD, so the squarer switches at a quarter of
a 2xVDD host's swing, and XC's high time grows by about half an edge time.

The receive stress rows hold for host edges from 0.3 ns to 5 ns at the three sign-off corners
(recv_edge_stress), EN may be raised for 1 us during a 2xVDD host clock
(recv_modechange_stress), and EN may rise and fall at any phase of that clock
(recv_enphase_stress). EN may be pulsed low for 3 us while the crystal runs: 50 us after EN's
rise XI's mean is back within 20 mV of its regulated value and the envelope grows
(en_pulse_mean, en_pulse_residual, en_pulse_stress). These rows are measured from the osc
bench's holding point, a smaller sine than the regulated one. From the regulated amplitude an
EN pulse at ss_cold takes the restore switch past VDD + 100 mV shortly after EN's rise, so the
EN pulse is one of the exceptions to the stress limit. A 2 ns kick of XI above VDD while
oscillating leaves XC running (host_memory_release, host_release_mean, host_release_residual).

With EN high the keeper that protects XP from a 2xVDD clock arms only within about 2 us of EN's
rise. A 2xVDD host that starts, or resumes after a pause, while EN is high therefore
overstresses the core (host_start_stress, host_burst_stress), and XP's rise to about 2 V also
overstresses husk_alc's detector pair (alc_host_stress). These rows are missed, and a host
clock above VDD must be applied only with EN low, as the absolute ratings below state.

## Absolute ratings at XI

Every device of the core stays within VDD + 100 mV while the host's levels stay inside this
table. The levels are the host's, overshoot and undershoot included, at its source behind
50 Ohm. They come from the rating decks (runs/ratings_recv.sp, runs/ratings_edge.sp and
runs/ratings_board.sp, `make ratings`, outside CI) at the three sign-off corners and the four
1.08 V crossings, on the extracted core before the EN-low memory and the restore were added,
one nominal sample each (runs/xi_ratings.md). They have not been run again on today's core,
whose receive rows moved by under 3 mV at their worst corner.

| Parameter | Min | Max | Condition |
|---|---|---|---|
| XI level, host clock with EN low | -50 mV | 2xVDD + 75 mV | 1 ns and 5 ns edges, 20 MHz |
| XI level, 0.3 ns edges with EN low | not rated | not rated | ff_hot_1v08 and ss_bcs_cold_1v08 miss at exactly 2xVDD |
| Host clock level with EN high | | VDD | a host clock above VDD is applied only with EN low |

With 0.3 ns edges the same levels hold at tt, ss_cold, ff_hot and ff_wcs_hot_1v08, and at
ss_hot_1v08 only up to 25 mV of overshoot. At 100 mV of overshoot every 1 ns and 5 ns run
misses by 2 to 3 mV, on MN1, MP1's gate switch or MP1. The undershoot limit is set by the
keeper's boost switch, not by MN1, because XP follows XI below VSS while the switch's other
side sits at VDD.

A host clock reaches XI through at least 150 Ohm of source resistance, in the driver or in
series on the board, for 5 nH of trace. With the 2 nH bond wire and about 1.3 pF at the pad
that is 2 sqrt(L/C), so the trace is critically damped and XI does not ring past the host's
levels. With 0.2 ns edges and 5 nH of trace, 50 Ohm rings XI to 2.89 V and -0.46 V at tt and to
3.16 V and -0.50 V at ff_hot, 388 to 443 mV past the limit, while 150 Ohm keeps XI within a
millivolt of 0 V and 2xVDD with 29.5 and 31.2 mV of margin (ratings_board, tt and ff_hot,
extracted). A longer trace needs 2 sqrt((L_trace + 2 nH) / 1.3 pF) or more.

## Start-up and the model

The bias start-up time after a supply ramp is the bias_startup row. The crystal's own start-up
takes milliseconds, far longer than a transient run, so it comes from the model (husk/model.py,
run by the model bench on the extracted core at each corner). The envelope of the motional
current grows as dIm/dt = Im (R(Im) - Rm) / (2 Lm), where R(Im) is the large-signal negative
resistance. It starts from the crystal's own thermal noise, Lm <i^2> = kT, and the start-up time
is taken to 90% of the steady amplitude. The envelope grows by about 14 e-folds on the way, each
taking the small-signal time constant 2 Lm / (|Rn| - Rm) while the swing is small, and longer
near the end, where R(Im) has fallen close to Rm. At the lowest code and ss_cold the start-up
is about 50 ms, so firmware should wait that long before it uses XC for anything that needs the
crystal's accuracy.

The model's other figures are below. Its negative resistance at code 0 is judged against the
transistors' .ac figure (model_agreement), and its jitter estimate is the stretch row
jitter_estimate. The jitter estimate covers the sine's crossing at the squarer's input (SQIN)
and the oscillator's white-FM jitter. It leaves out the noise of the squarer's own NAND and
output inverter, which reaches XC without passing SQIN, so the jitter at XC is larger than the
estimate.

<!-- block model: generated by doc/plots.py, do not edit -->
| Figure | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| Negative resistance at 4 MHz, code 0, model | 366.5 | 265.1 | 514.2 | Ohm |
| Negative resistance at 4 MHz, code 0, transistors (.ac) | 361.4 | 261 | 506.5 | Ohm |
| Model against transistors, code 0 | 1.416 | 1.588 | 1.528 | % |
| Amplifier transadmittance XI to XO, code 0, magnitude | 188.6 | 133.3 | 276.4 | uS |
| Amplifier transadmittance XI to XO, code 0, phase | 6.516 | 4.293 | 9.521 | degree |
| Output conductance at XO, code 0 | 10.75 | 6.339 | 19.57 | uS |
| C1, XI to ground, board load included | 21.55 | 21.53 | 21.57 | pF |
| C2, XO to ground, board load included | 21.26 | 21.24 | 21.31 | pF |
| C3, XI to XO, C0 included | 3.004 | 3.005 | 3.003 | pF |
| Amplifier rail bypass, from the rail's .ac swing | 17.11 | 16.92 | 17.04 | pF |
| Critical transadmittance for Rm | 27.79 | 23.12 | 37.26 | uS |
| Largest negative resistance over gm | 4520 | 4737 | 4217 | Ohm |
| Oscillation frequency above fs, code 0 | 182.8 | 182.8 | 183.1 | ppm |
| Power at code 0, operating point | 8.358 | 4.062 | 18.56 | uW |
| Power at code 4, operating point | 15.5 | 7.341 | 33.52 | uW |
| Power at code 7, operating point | 20.84 | 9.454 | 44.74 | uW |
| Steady motional current amplitude, code 0 | 189 | 187.4 | 187.7 | uA |
| Steady motional current amplitude, code 4 | 210.4 | 209.2 | 220.1 | uA |
| Steady motional current amplitude, code 7 | 216.8 | 213.6 | 233.4 | uA |
| Envelope time constant 2 Lm / (-R - Rm), code 0 | 1.91 | 2.752 | 1.321 | ms |
| Start-up from the noise seed to 90% amplitude, code 0 | 30.84 | 47.98 | 21.01 | ms |
| Start-up from the noise seed to 90% amplitude, code 4 | 15.13 | 21.27 | 12.36 | ms |
| Start-up from the noise seed to 90% amplitude, code 7 | 12.68 | 16.93 | 10.64 | ms |
| Start-up, longest over codes 0, 4 and 7 | 30.84 | 47.98 | 21.01 | ms |
| Phase noise at 1 kHz, code 4 (estimate) | -101.5 | -103.5 | -96.12 | dBc/Hz |
| Phase noise at 100 kHz, code 4 (estimate) | -121 | -122.8 | -115.8 | dBc/Hz |
| Leeson noise factor F, code 4 (estimate) | 9.475 | 8.117 | 17.88 |  |
| Gain pair's flicker corner, code 4 | 691.8 | 600.4 | 1171 | kHz |
| RMS period jitter at XC from SQIN and the oscillator, code 0 (estimate, NAND and inverter left out) | 20.19 | 19.66 | 23.41 | ps |
| RMS period jitter at XC from SQIN and the oscillator, code 4 (estimate, NAND and inverter left out) | 18.22 | 17.67 | 20.07 | ps |
| RMS period jitter at XC from SQIN and the oscillator, code 7 (estimate, NAND and inverter left out) | 17.71 | 17.32 | 18.96 | ps |
| rhigh noise density over 4 k T R in .noise | 1 | 1 | 1 |  |

Model bench, tt, ss_cold and ff_hot, extracted netlist, from /work/ci2/build/signoff/husk.
<!-- end of block model -->

The oscillation testbench seeds the crystal at the model's steady amplitude and runs it for
40 cycles, from the regulated state (XI's and XO's means, DET and PAMP) that the bench's
energy balance settles at that amplitude. Beside it, the balance finds the transistors' own
steady amplitude, and the
seeded run's envelope gives the negative resistance left over at the seed (positive means it
still grows). The numerical loss of the crystal alone under the same integration is printed
for comparison.

<!-- block seeded: generated by doc/plots.py, do not edit -->
| Run | model's steady amplitude, the seed | energy balance's amplitude | model against balance | residual growth of the seeded run | numerical loss of the crystal alone |
|---|---|---|---|---|---|
| tt, code 0 | 189 uA | 187.8 uA | 0.6369 % | -1.837 Ohm | 0.1717 Ohm |
| tt, code 7 | 217.8 uA | 215.4 uA | 1.102 % | -8.12 Ohm | 0.1717 Ohm |
| ss_cold, code 0 | 187.4 uA | 187.4 uA | 0 % | 0.6391 Ohm | 0.1717 Ohm |
| ss_cold, code 7 | 214.5 uA | 212.7 uA | 0.8265 % | -9.079 Ohm | 0.1717 Ohm |
| ff_hot, code 0 | 187.7 uA | 184.3 uA | 1.813 % | -6.402 Ohm | 0.1717 Ohm |
| ff_hot, code 7 | 234.8 uA | 229.6 uA | 2.273 % | -11.96 Ohm | 0.1717 Ohm |
| tt, code 4 | 210.7 uA | 209.1 uA | 0.7751 % | -4.243 Ohm | 0.1717 Ohm |

Osc bench, extracted netlist, from /work/ci2/build/signoff/husk.
<!-- end of block seeded -->

## Area

The core's bounding box is 262.4 x 478.5 um, or 125 525 um2. We read it from the GDS written by
`make gds` (build/gds/husk_core.gds) with REP's MIM capacitor drawn, with KLayout's Python module.

## Layout

![husk_core layout](husk_core_layout.png)

*The drawn core, from `make layout-picture` (layout/picture.py) on build/gds/husk_core.gds.*

## Open items

The rows that are not met are listed under the table of electrical characteristics. The
other entries of signoff/pending are copied here as they stand:

<!-- block pending: generated by doc/plots.py, do not edit -->
| Entry | Reason |
|---|---|
| lub_every_part | tool: the kit's LU.b keeps only N+ shapes that touch no part of a tie's 20 um zone, so a large N+ area can pass with parts far from every tie; layout/latchup.py, run by make latchup in CI, measures every part of every N+ area outside a well and passes on the drawn core |
| netlist_label | tool: signoff's table (spec/table.md, values.csv) calls the rows of signoff/husk.toml 'on the schematic', though each run simulated the project's extracted netlist; make netlists, run in CI, fails unless every bench run's cells.spice is the extracted core |
| bias_startup_draw | the start-up branch draws 16.1 nA once the bias runs at ff_hot, against the plan's design target of under 10 nA (8.6 nA at tt, 4.8 nA at ss_cold; scratch runs of the bias block, schematic); no limit of the specification is involved |
| recv_stress_target | the receive-mode stress margin is 22.3 mV at tt, 25.5 mV at ss_cold and 33.3 mV at ff_hot, short of the plan's design target of 50 mV (VDD + 50 mV); the limit of VDD + 100 mV is met (recv bench with 8 us host runs, extracted) |
| recv_edge_crossings | at two crossings at 1.08 V with 0.3 ns host edges MN1's drain-source passes the limit on the first edge, since bcs passives make the bootstrap capacitor about 10% smaller: recv_edge -33.4 mV at ss_bcs_cold_1v08 and -18.5 mV at ff_hot_1v08 (recv_edge bench, extracted, at f53aa4b with the 80 fF coupling of husk_alc, runs/crossings.md); a larger capacitor met both on the earlier core but pushed XP past VDD on 1 ns edges (recv_stress -6.7 mV at ss_cold_1v32) |
| husk_core3x | the specification's later work, the 3xVDD-tolerant variant with stacked NMOS blocking, is not built |
| alc_current_target | husk_alc draws 0.62 uA at ff_hot (0.33 uA at tt) with XP driven at 0.17 V peak (runs/alc_current.sp, schematic), against the plan's design target of 0.5 uA while oscillating; no limit of the specification is involved, and it has not been measured at the regulated state |
| host_memory_start | the host memory's node HOST comes out of the operating point at about 1.12 V in the recv_host runs at tt (schematic), so RECV starts high with EN high until the leak clears it a few microseconds later; seen while the tolerant input's control was tried, not yet judged by a row |
| detector_table_cell | husk/model.py's Detector.averaged would clip G to the one 20 mV cell that the detector's static sweep now covers; no bench calls it today, and a caller must sweep G over its whole range first |
| control_crossings | recv_host, hostrelease and enpulse have not been run at the crossings on the core with the EN-low memory and the restore; `make crossings` runs them, and runs/crossings.md still holds the earlier core's receive and kick figures |
| xi_ratings_core | XI's absolute ratings (runs/xi_ratings.md, `make ratings`) were run on the core before the EN-low memory and the restore and have not been run again; the receive rows moved by under 3 mV at their worst corner (signoff run at tt, ss_cold and ff_hot against the CI run at 10651b0) |

From signoff/pending.
<!-- end of block pending -->
