Design review
=============

The plan was reviewed before design work by reading and hand calculation against the
specification, and a second set of cases came in later from another reading of the plan. DR10 and DR11
came from a review of the receive repairs, and R7 from runs of the first cut.
No case was simulated by the reviewers. DR ids are the plan's review findings, and R ids are
cases that the project's own runs found. The table keeps every case that held for the plan,
the fix we made, and the bench or run that now covers it. Where a figure is quoted, the
bench, corner and netlist are named.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR1
     - high
     - In sustained oscillation XP's mean falls below the amplifier's small-signal trip
       point (the class-C bias shift), so a DC-coupled slicer gives XC a duty of 20 to 30%.
     - The squarer input is AC-coupled through 0.5 pF of MIM and biased through 2 MOhm of
       rhigh in oscillation mode, with a DC path in receive mode. The bias comes from a
       half-size replica of the starved NAND with its input tied to its output, because
       biasing the NAND from its own output would settle where the output's mean equals the
       trip point, which gives about 64% duty (hand calculation, see the failure notes).
     - osc_duty at codes 0 and 7 at every corner, osc_duty_mismatch
   * - DR2
     - high
     - Receive at ss_cold with a 0 to VDD clock: a minimum-length MN1 stops lifting XP
       below the keeper detector's trip point, so XP creeps up for tens of nanoseconds and
       MN1 sees more than VDD + 100 mV in the 2xVDD run.
     - MN1 is long-channel and carries the mid-rail conductance; VDD less its threshold
       clears the detector trip by at least 100 mV at ss, -20 C.
     - recv_duty_1x, recv_duty_2x and recv_stress at ss_cold
   * - DR3
     - high
     - EN goes high while the host drives XI to 2.64 V at ff_hot. With MP1's gate at VSS,
       XP follows XI and every gate on XP is far over the limit.
     - MP1's gate and well follow XI once XI passes VDD whatever EN is, and the keeper is
       armed by EN low or by XI above VDD. With EN high, GATE_LOW is topped up to VDD in each
       boost window and only a weak pull-down lets it fall, so MP1's gate stays near VDD
       between a host's edges. The host memory keeps the squarer in receive mode while a host
       is present. Met at every corner: 19.9, 7.4 and 34.4 mV at tt, ss_cold and ff_hot (recv
       bench, schematic).
     - recv bench, EN raised for 1 us during the 2xVDD clock, row recv_modechange_stress
   * - DR4
     - high
     - The beta multiplier stays at zero current, or its start-up branch never turns off,
       and a bench reading the supply current still passes.
     - The bench reads the bias branch's own current across its rhigh against a run
       started on with .ic, prints the run length when it never starts, and shows the
       start-up branch off at the end.
     - bias_startup at every corner; planted fault that disables the start-up branch
   * - DR5
     - medium
     - A 3 pF bypass on the PMOS virtual rail leaves half the PMOS gm in quadrature at
       4 MHz, so neg_res at ss_cold falls to about the limit.
     - The rail bypass is 17 pF of NMOS capacitance in inversion: 3 gm_p/omega or more at tt
       and ss_cold, and about 1.7 gm_p/omega at ff_hot, where neg_res has the most margin.
     - neg_res at every corner
   * - DR6
     - medium
     - In receive mode the amplifier NMOS is fully on whenever XP is high and fights the
       PMOS that holds XO: XO toggles or about 1 mA flows.
     - XO is held at VSS with EN low, the DAC is off, and RF is opened by a transmission
       gate so that XP is not loaded through it.
     - recv bench prints the receive supply current and XO's highest level
   * - DR7
     - medium
     - A seeded run keeps whatever amplitude it is given, since the crystal's envelope
       settles in milliseconds.
     - The model finds the steady amplitude from the gain pair's tables and the network of
       the corner's own .ac runs, and the osc bench seeds the crystal there. Beside it the
       osc bench finds the transistors' amplitude by energy balance over whole cycles, with a
       cosine current source beside C0 in place of the motional arm, and prints the seeded
       run's residual negative resistance from the envelope's drift.
     - osc bench figures model_im_ua, balance_im_ua, model_im_error_pct and residual_ohm at
       every corner and code of the osc rows
   * - DR8
     - medium
     - An MP1 wide enough to carry half the pass conductance leaks about 1 uA at ff_hot
       with XI at 2.64 V.
     - MP1 is small and only passes the top of the sine; MN1 carries the mid-rail
       conductance. Each pad device's current is printed.
     - pad_leakage at ff_hot
   * - DR9
     - medium
     - Covering the RF settling at 300 points a cycle in every oscillation run takes longer
       than CI allows, and gear integration adds 120 to 290 Ohm of numerical loss to the
       motional arm.
     - Oscillation runs use trapezoidal integration. The seeded run caps the step at a 300th
       of a period and lasts 40 cycles; the balance runs have no motional arm, take a 50th
       and last 20. The numerical loss of the crystal alone is printed.
     - osc bench figure xtal_loss_ohm; CI prints its time
   * - R1
     - high
     - The start-up bench ramps VDD in 10 us, and the ramp's displacement current through
       the mirror starts the loop even when the start-up branch is dead. With a slow ramp
       the bias may never start.
     - The start-up bench adds a run with VDD already steady and every bias node at the
       zero-current state, and reports the longer settling time.
     - bias_startup; planted fault that disables the start-up branch
   * - R2
     - high
     - Oscillating with XCEN low: a NAND output stuck high pulls the self-biased input to
       VDD, and the sine on top of it overstresses the NAND's gate.
     - The self-bias comes from a replica of the NAND, not from its output, so with XCEN low
       the input stays at the trip point. An NMOS that held the input at VSS with XCEN low
       was removed again for DR24.
     - xcenlow bench: sqin_max_mv, and the row xcenlow_stress over the whole core
   * - R3
     - medium
     - The floating well's capacitance to substrate is left out of the runs that judge edge
       stress, so FNW lags XI on a 2.4 V/ns falling edge by about 0.1 ns more than
       simulated.
     - An estimated well-to-substrate capacitance from the drawn area and perimeter sits on
       FNW in the schematic.
     - recv_stress at every corner
   * - R4
     - high
     - Found by the xcenlow run. At code 7 the sine's amplitude is rail-limited, about
       0.5 V at XI at tt and 0.69 V at ff_hot, around a DC level of 0.3 to 0.4 V. XI and XP
       then swing to -0.27 V, and MN1, MP1's gate switch and every PMOS gate on XP see up to
       VDD + 0.27 V while oscillating.
     - The amplifier NMOS was made short-channel, which lifts XP's DC level from 0.23 V to
       about 0.4 V at tt. That is not enough at code 7. Amplitude regulation is still open.
     - xcenlow_stress (pending)
   * - R5
     - high
     - Found in an oscillation run whose seeding kicked XI to 1.65 V. Once XI passes VDD by a
       PMOS threshold with EN high, the tolerant input's host memory is set, the keeper holds
       XP at VDD, and the crystal's swing pumps XI's DC level up so that the memory stays set.
       XC stops until EN is cycled.
     - The keeper is no longer armed by the host memory, which only sets the squarer's mode
       and clears through a leak. Not enough at ff_hot: after a kick the keeper still pumps
       XI through MN1, XI's tops pass VDD by a threshold each cycle, and GATE_LOW is lifted
       back above the detector's trip through Xgate_block, so the keeper stays armed and XC
       does not restart. XC runs again 0.02 us after the kick at tt and 0.28 us at ss_cold
       (hostrelease bench, extracted). A keeper latch that is set only in a boost window and
       cleared once XP falls met all three corners on the schematic, but its ff_hot receive
       runs start from an unstable DC state and miss recv_edge_stress, so it is not taken
       (runs/host_memory_release.md). Closed by the tolerant input's control: with EN high a
       kick no longer arms the keeper or sets the host memory, so XC runs again 0.14, 0.16 and
       1.40 us after the kick at tt, ss_cold and ff_hot (hostrelease bench, extracted, CI run
       at 79ba777).
     - hostrelease bench, rows host_memory_release (at most 5 us), host_release_mean and
       host_release_residual at every corner
   * - R6
     - medium
     - A host clock that starts while EN is already high: in a scratch run of the tolerant
       input (not a project bench) the first edges reached 1.68 to 1.98 V on the squarer's
       devices before the tolerant input reported the host.
     - None that works. MP1's gate sits at VSS in oscillation mode, so XP follows the first
       edge through MP1 to about 2 V and the squarer's input reaches 2.1 V before Xtrack lifts
       the gate. See DR11.
     - recv_host bench, rows host_start_stress and host_burst_stress (pending)
   * - R7
     - high
     - Found by runs of the first cut's recv deck with a 2xVDD host with 0.3 ns edges: the
       keeper reacts in 0.15 to 0.4 ns, so XI passes XP by more than VDD + 100 mV while XP
       still sits at MN1's pass level. MN1's drain-source reached 1.70 V on the first edge at
       ff_hot, and the margin was -278 to -386 mV.
     - A 215 fF MIM capacitor from XI to XP lifts XP with a fast edge, so MN1 never holds the
       whole step, and the keeper then brings XP to VDD. 56.4, 38.2 and 53.1 mV at tt, ss_cold
       and ff_hot over 0.3 ns and 5 ns edges (recv_edge bench, schematic).
     - recv_edge bench, row recv_edge_stress
   * - DR10
     - high
     - EN low, 20 MHz host, every corner, with a series resistor of a few kOhm between the
       pad and the tolerant input and the first cut's keeper: on a falling edge XP falls only
       to the keeper's current (about 290 uA at ff_hot) times the resistor and MN1, above the
       detector's trip, so the keeper never lets go and XC stops.
     - No series resistor is used. The bootstrap capacitor of R7 bounds the voltage across
       MN1 instead, and on a falling edge it pulls XP down with XI, so the keeper keeps its
       first-cut size.
     - recv_duty_2x, recv_duty_1x, recv_stress and recv_edge_stress at every corner
   * - DR11
     - medium
     - EN high, a 2xVDD host pauses longer than the host memory's release and resumes. The
       memory has cleared, and its set path is far too slow for the first edge, so the
       squarer sees 1.68 to 1.98 V.
     - The keeper, its boost and MP1's gate are armed by XI above VDD (Xtrack lifting MP1's
       gate, seen on GATE_LOW) in either mode, and the memory only chooses the squarer's mode.
       This does not protect the first edge: MP1's gate-source passes the limit as soon as XI
       passes VDD by 0.1 V, before any detector of XI above VDD can act. Figures of the circuit that stands: -830.0,
       -855.5 and -773.5 mV (start with EN high) and -814.5, -855.3 and -734.3 mV (bursts) at
       tt, ss_cold and ff_hot (recv_host bench, schematic). Still open.
     - recv_host bench, rows host_start_stress (0.3 ns and 1 ns edges) and host_burst_stress
       (pending)
   * - DR12
     - medium
     - LVS of the drawn core: the amplifier PMOS has its bulk on VRAIL, but the plan put every
       PMOS group in a well tied to VDD.
     - The gain PMOS and its dummies sit in a row of their own whose well and N+ ring are on
       VRAIL. Every row's well is on the bulk net of its devices, and the layout script stops
       when a device's bulk differs from its row's.
     - LVS of husk_core (signoff/husk_core.toml)
   * - DR13
     - high
     - pad_leakage on the drawn core: the padleak deck read device currents, which extraction
       renumbers, and the nres deck printed inner nets the plan did not label.
     - padleak reads the pad current from its own source. The split by device is a separate
       deck, run on the schematic by make padleak-devices (runs/schematic.toml). Every inner
       net a bench prints or probes is labelled in the top cell.
     - pad_leakage and neg_res on the extracted core; core_neg_res; the layout fault
   * - DR14
     - medium
     - recv_stress on the extracted core: Magic gives the floating well no capacitance, so
       FNW follows XI faster than it would on silicon.
     - The signed-off netlist is Magic's plus the well's junction capacitance from the drawn
       FNW area and perimeter (layout/well_cap.py, 36.8 fF for the drawn well). The 30 fF
       estimate left the schematic, since LVS refuses an element that cannot be drawn.
     - recv_stress and recv_edge_stress on that netlist
   * - DR15
     - medium
     - LU.b on the drawn core: the kit's deck flags only an N+ shape that touches no part of
       a tie's 20 um zone, so a large array can pass with its middle far from any tie.
     - Every NMOS row, the rail bypass array included, sits in its own P+ ring, so no N+
       area is more than a row's height from a tie. layout/latchup.py measures every part of
       every N+ area outside a well and runs in CI (make latchup). Its row in
       signoff/pending starts with 'tool:'.
     - make latchup on the drawn core; tests/test_latchup.py with a planted far strip
   * - R10
     - high
     - Found on the first extraction of the drawn core, receive mode at ss_cold: the wiring
       couples fast logic nodes of the tolerant input to their neighbours (15 fF from
       boostb_n to BOOSTB, 21 fF from EN to ENB), and nodes that switch only at the rails
       were kicked 0.1 to 0.16 V past them. recv_stress -54.6 mV (recv bench, extracted).
     - Wider track and column pitch, a capacitor on BOOSTB and a slow end of the boost, a
       stronger ENB inverter and a larger capacitor on end_mid (runs/extracted_receive.md).
     - recv_stress, recv_modechange_stress and recv_edge_stress on the extracted core
   * - DR16
     - high
     - A 2xVDD host starting with EN high. XP sits at the host's low level before the first
       edge, and the race exists only because MP1's gate is at VSS while nothing oscillates;
       XP and the squarer's input reach about 2 V (host_start_stress -783.0 / -842.6 /
       -743.9 mV, recv_host, extracted).
     - Open. MP1's gate goes to VSS only while a crystal sine runs, and the oscillator starts
       through MN1. Three attempts kept MP1 off until husk_alc cut the DAC, and each needed a
       detector of the host within the edge: a copy of the gate circuit overstressed its own
       switch, and detectors of XP were too slow (best -147.8 mV at tt, schematic, while
       recv_modechange_stress then failed). The core keeps the landed input, and the
       datasheet's absolute ratings apply a host clock above VDD only with EN low.
     - recv_host (host_start_stress, host_burst_stress, alc_host_stress) at every corner;
       runs/host_start_control.md
   * - DR17
     - high
     - The 3xVDD variant in receive mode at ss_cold. With the upper NMOS's gate at 2xVDD the
       middle node reaches only 2xVDD less a threshold, which puts VDD + 0.17 V on the upper
       device in a short phase, and in a long phase the node creeps and overstresses the
       lower one. A 3.3 V host exceeds 3xVDD at 1.08 V.
     - Not built yet. A keeper restores the middle node to the tracked 2xVDD level while XI
       is high, and the variant is rated at 3xVDD, not 3.3 V.
     - none yet; the variant's receive bench and XI held at 3xVDD for 200 us come with it
       (signoff/pending, husk_core3x)
   * - DR18
     - medium
     - XI's absolute rating taken from MN1 alone (2xVDD + 0.1 V and -0.1 V), while the
       receive margin at exactly 2xVDD is only 20 to 31 mV and recv_edge already misses at
       two 1.08 V crossings. A board note of 100 Ohm still overshoots by 5%.
     - The rating comes from the recv and recv_edge decks with the host's high level raised
       and its low level below VSS: -50 mV to 2xVDD + 75 mV for 1 ns and 5 ns edges at the
       three corners and the four 1.08 V crossings, and no rating for 0.3 ns edges at two of
       those crossings. The undershoot limit is the keeper's boost switch. The board note asks
       for at least 150 Ohm, which keeps XI within a millivolt of the host's levels with 5 nH
       of trace (ratings_board, tt and ff_hot, extracted). The datasheet gives both.
     - make ratings (runs/ratings.toml, outside CI), runs/xi_ratings.md; to be run again once
       the tolerant input's control changes
   * - R8
     - high
     - Found by the recv_enphase bench, which raises EN at eleven phases of a 2xVDD host
       clock and lowers it 137.5 ns later. When EN rises while XI is high, GATE_LOW droops
       before the host's next falling edge, and MP1's gate switch then sees XI less GATE_LOW
       above the limit: -87.9 mV at tt, -1.1 mV at ss_cold and -155.7 mV at ff_hot
       (recv_enphase bench, extracted). The recv bench's single EN change, on a rising edge of
       XI, passes.
     - While EN is low a small PMOS on EN holds gate_down at GATE_LOW, so EN's rise shares no
       charge with it, and the drawing gives gate_down its row's lowest Metal3 track, under the
       supply's, since EN's track beside it kicked it by about 100 mV on the drawn core. Four
       attempts are recorded in runs/recv_enphase_stress.md.
     - recv_enphase bench, row recv_enphase_stress
   * - DR19
     - medium
     - Regulated oscillation at ff_hot with an amplitude band that fits ss_cold. XP's trip
       point is 0.34 V at ff_hot and 0.47 V at ss_cold, and the class-C shift lowers the mean
       by up to 0.23 V, so a fixed amplitude takes XI below -0.1 V at ff_hot.
     - husk_alc holds XP's swing to a share of REP, the level of a replica of the gain NMOS,
       so the swing allowed follows the trip point over the corners and XP's lowest level
       stays near 0.1 V. It does not compare XP's own valley with a fixed reference, since
       that version latched (R9).
     - osc_stress at codes 0, 4 and 7 at every corner; the osc bench prints xi_min_v and
       xi_max_v; alc_rest and alc_cut
   * - DR20
     - medium
     - The osc bench's energy balance with a regulator. A balance run that starts at the
       code's full current and averages after 4.5 us still carries much of the excess current
       of a filter of a few microseconds, and reads the amplitude high.
     - Every balance run and the seeded run preset DET, PAMP and the pins' means to the
       model's steady state, and the bench prints the drift of DET and PAMP.
     - osc bench figures det_drift_mv, pamp_drift_mv, xi_drift_mv and xo_drift_mv; the preset
       balance against a 25 us balance with no preset at tt, code 7 (runs/alc_balance_preset.md)
   * - R9
     - high
     - Found by the model once it let XI's mean settle: the first husk_alc, which compared XP
       itself with a fixed VREF, cut the DAC, the inverter's trip point and XI's mean fell
       through RF, the valley deepened and the detector cut further. At tt, code 0 with a
       fixed 120 uA motional current XI's mean fell from 0.354 V to 0.182 V in 200 us and the
       amplifier ran to cut-off (osc balance arrangement, schematic).
     - The detector sees XP's swing AC-coupled onto REP and compares it with 7/12 of REP, so a
       change of the DAC's current does not reach its input.
     - model bench (alc_phase_margin at every corner, the regulated steady state at codes 0,
       4 and 7); 60 us balance runs at fixed motional currents at tt, ss_cold and ff_hot,
       codes 0 and 7 (runs/alc_balance_preset.md)
   * - DR21
     - high
     - The osc bench's balance iterated from its own end state. RF x C1 is 48, 67 and 31 us
       at tt, ss_cold and ff_hot, so a 7.5 us run removes only 11 to 21% of XI's mean error,
       and the balance reads a state on its way. A 240 us run seeded at the old balance's
       167 uA (tt, code 4, extracted) still decayed at -44 Ohm.
     - Each balance point solves for the regulated state (XI's and XO's means, DET, PAMP) by
       Gauss-Newton steps on the states read at cycles 5, 10, 15 and 20 of each run, with a
       measured Jacobian, and counts it settled when the step and every boundary's residual
       are under 2 mV. A state on the regulation loop's ringing, whose period is near the
       run's length, returns to itself at the run's end but not at cycle 10, so it fails.
       husk_alc's other nodes, the rail and the DAC's drains start each run where the last
       ended. The crystal seeded at tt, code 4 from the balance's 201.1 uA ran 240 us at
       -0.59 Ohm over its last 100 us, with XI's mean 8 mV above its preset after 100 us
       (extracted).
     - osc bench at every corner and code; the 240 us run at tt, code 4
       (runs/osc_settled_240us.md); tests/test_osc_balance.py
   * - DR22
     - high
     - A 2xVDD host's first edge with EN high. The 0.3 pF coupling put 10/11 of XP's step onto
       G while DET sat at VSS, so husk_alc's pair saw 1.971 V gate-drain at tt (recv_host
       bench, extracted).
     - The coupling is 80 fF onto a 1/0.5 um pair, about 4/5 of XP's swing, and each branch
       of the pair has a PMOS cascode with its gate at VSS. For XP from VSS to VDD + 0.1 V with
       EN high, husk_alc keeps 98.7 to 99.1 mV of margin at every corner (runs/alc_coupling.md,
       schematic). XP itself still rises to about 2 V in the recv_host runs, since MP1's gate
       sits at VSS with EN high, which the tolerant input's control must remove.
     - the project's row alc_host_stress (recv_host bench, every corner); runs/alc_xp_step.sp
   * - DR23
     - high
     - EN low for 3 us while oscillating. XC edges after EN's rise are the squarer slicing
       the crystal's free ring; the envelope decays at -159 to -760 Ohm and XI's mean is still
       0.67 to 1.26 V 36 us later.
     - With EN high the keeper arms only within the EN-low memory, about 2 us past EN's rise,
       so the ring cannot keep it armed. Once it is disarmed, REST ties XP to XO through a wide
       NMOS and 43 kOhm for about 8 us (a strong-inversion timer sharpened by two inverters),
       and XI's mean follows through MN1. GATE_LOW droops over 5 to 20 us, which holds MP1 off
       until XI's tops are under VDD. At tt, ss_cold and ff_hot XI's mean is within +6.3,
       +8.7 and -13.3 mV of its regulated value 50 us after EN's rise, with residuals of +80.9,
       +79.9 and +19.8 Ohm and stress margins of 11.2, 4.9 and 35.6 mV (enpulse bench,
       extracted, CI run at 79ba777; runs/en_pulse_control.md).
     - enpulse bench, rows en_pulse_mean, en_pulse_residual and en_pulse_stress at every
       corner, seeded at the osc bench's holding point, at least 5 Ohm above Rm, so the residual
       row judges a growing envelope (runs/en_pulse.md)
   * - DR24
     - medium
     - A host's first edge with EN high and XCEN low. HOLD ties the squarer's input to VSS, so
       its 0.49 pF coupling capacitor loads XP and halves the bootstrap's share of the edge.
     - The squarer's input stays self-biased while XCEN is low, and the NAND's XCEN input
       alone holds XC low. XP's peak in recv_host now moves by under 7 mV between the XCEN
       states at every corner (recv_host bench, extracted).
     - recv_host runs each case with XCEN high and again with XCEN low, and
       host_start_stress, host_burst_stress and alc_host_stress judge both; xcenlow_stress
   * - DR25
     - medium
     - CI time. The last run took 1323 s, and the settled balance, the EN-pulse bench, recv_host
       with XCEN low and the ratings runs add about 2200 s on 8 cores.
     - Each bench has a CPU budget at its slowest corner beside it in signoff/husk.toml. A
       mismatch sample of the osc bench takes the nominal run's state at the model's amplitude,
       which that run publishes in the bench's folder, and runs only the seeded transient
       (about 65 s against 540 to 620 s before). The model step runs the large-signal points
       side by side and reads the detector's describing function from a shorter swept run, so
       it takes about 130 s against 375 s, and the model bench about 250 s a corner against
       750 s (runs/model_speed.md). The enpulse and hostrelease benches take the osc
       bench's holding point from the same folder and run only their disturbed transient, at a
       150th of a period (about 180 s of simulator time a run). .ci/run prints each stage's time.
     - .ci/run's stage times
   * - R11
     - medium
     - Receive for 8 us at ff_hot pumps REP, which has no capacitor, to -0.11 V, so Xrep_sw's
       gate-drain reaches 1.426 V (recv bench, extracted).
     - Xrep_cap is 0.3 pF of MIM from REP to VSS.
     - recv_stress, 8 us host runs
