Design review
=============

The plan was reviewed before design work by reading and hand calculation against the
specification, and a second set of cases came in later from another reading of the plan.
No case was simulated by the reviewers. The table keeps every case that held for the plan,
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
     - MP1's gate and well follow XI whatever EN is, and the keeper also acts on XI high in
       either mode.
     - recv bench, EN raised for 1 us during the 2xVDD clock, recv.modechange_margin_mv
       bounded by a goal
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
     - The rail bypass is an NMOS capacitor in inversion of at least 3 gm_p/omega.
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
     - The osc bench finds the steady amplitude by energy balance over whole cycles with a
       cosine current source in place of the motional arm, then seeds the crystal there and
       prints the residual negative resistance from the envelope's drift.
     - osc bench figures balance_im_ua and residual_ohm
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
     - Oscillation runs use trapezoidal integration with the step capped at a 300th of a
       period and last 60 cycles. The numerical loss of the crystal alone is printed.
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
     - With EN high and XCEN low the bias path is opened and an NMOS of a few kOhm holds
       the squarer input at VSS. The replica bias also no longer follows the NAND output.
     - xcenlow bench, goals on xcenlow.squarer_margin_mv and xcenlow.stress_margin_mv
   * - R3
     - medium
     - The floating well's capacitance to substrate is left out of the runs that judge edge
       stress, so FNW lags XI on a 2.4 V/ns falling edge by about 0.1 ns more than
       simulated.
     - An estimated well-to-substrate capacitance from the drawn area and perimeter sits on
       FNW in the schematic.
     - recv_stress at every corner
