Design failures
===============

Each note gives what went wrong while the core was built, its cause, and the fix. The runs
named are on the schematic netlist unless they are called extracted.

Squarer biased from its own output
----------------------------------

The plan biased the AC-coupled NAND at its own trip point through a resistor from its
output. With a large sine the output is a square wave, and the resistor settles the input
where the output's mean equals the input's level. For a trip point near 0.35 V at 1.2 V
that means the output is high for about 36% of the cycle, so XC would run at about 64% duty.
This was found by hand calculation before the first simulation. The bias now comes from a
half-size replica of the starved NAND with its input tied to its output, which sits at the
trip point whatever the signal does.

Seeded runs offset by the amplitude
-----------------------------------

The first oscillation runs started the motional current at zero with the pads at their DC
level. A sine current into a capacitor that starts at zero leaves a DC offset equal to its
amplitude, so XI swung from its DC level upwards and XP clipped at MN1's pass level, and the
offset decays only through RF in tens of microseconds. The crystal is now seeded at the peak
of its motional current, and the energy-balance source is a cosine switched on just after
the operating point, so the pads start at their mean as in the steady state. The residual
at tt, code 4 fell from -92 Ohm to a few Ohm.

Operating point with the test current on
----------------------------------------

ngspice evaluates u(0) as one, so a current source written as a cosine times u(time) drove
400 uA of DC through the pads in the operating point, and the XCEN-low run started with
XO at 1.86 V. The step is now u(time - 1 ps).

XI swinging below VSS
---------------------

With a wide 0.5 um NMOS in the amplifier, XP and XI sat at 0.23 V, and the sine (about
0.5 V in amplitude at code 4) took XI to -0.3 V. MN1, whose gate is at VDD, then saw more than
VDD + 100 mV from gate to source (xcenlow bench, ff_hot, schematic). A short-channel NMOS
has a higher threshold, which lifts XP's DC level to about 0.4 V at tt for a small loss of
negative resistance (417 to 362 Ohm at tt, nres bench, schematic). The amplitude at code 7
and ff_hot still takes XI below VSS, see the pending list.

ngspice parameter expressions
-----------------------------

The crystal model first wrote Lm as 1/((2*pi*fs)**2*cm). ngspice 45 knows neither pi nor
the ** operator in a subcircuit parameter, and stopped. The expression now uses the number
4 pi^2.

Seeded run kicked by OSDI internal nodes
----------------------------------------

The seeded run first used uic with every node voltage of the operating point. The PSP
devices have internal nodes (gate and source) that the operating point prints with a # in
the name and that .ic cannot set, so they started at 0 V. The first cycle drew about 1 mA,
XI jumped to 1.65 V, and that set the tolerant input's host memory: XP was held at VDD and
XC stopped (osc bench, tt, code 4). The crystal is now seeded without uic. A current source
across Lm carries the seed in the operating point and is removed 1 ps into the run.

Amplitude search into the ESD diodes
------------------------------------

The balance search doubled the forced motional current. At tt, code 7 the step from 400 to
800 uA drove the XO pad's ESD diode into conduction and the run stopped with 'timestep too
small'. The search now steps by 1.5.

Squarer input with EN raised during a host clock
------------------------------------------------

Four fixes were tried for the squarer input's overstress when EN is raised during a host
clock (see the attempt record for recv.modechange_margin_mv). A capacitive divider on the
squarer input fixed tt and ff_hot but loaded XP enough that MP1 or MN1 was overstressed at
ss_cold, and at 0.25 pF it moved XC's edges enough to read 4.0045 MHz at ff_hot, code 7.
Taking the squarer's mode from the tolerant input's receive signal fixed all three corners,
but that signal settled at mid-rail in the operating point with EN high. The first cut keeps
the EN-controlled squarer, and the goal is pending.

Bias start-up latch
-------------------

A cross-coupled latch in the start-up branch was set to 'running' by the ramp's capacitive
current at ss_cold and had no way back when the loop was dead, which left the bias at 3 nA.
It was replaced by a sense device ratioed against a weak static pull-up, which holds no
state.

Bias start-up pull-up
---------------------

Two 0.15/10 um PMOS in series with their gates at VSS drew 300 nA. Ten 0.15/100 um devices
draw 4 to 7 nA. With a sense device of a tenth of a unit, the stack's channel charge held the
start-up node up for over 30 us at ss_cold and the bias ran 5% off for 7 us, so the sense
device is half a unit. Fed from PBIAS, the stack's channel charge flowed back into PBIAS after
start and held the bias 5 to 11% low for several microseconds, so it runs from VDD.

Keeper sizing
-------------

A single 4 um keeper left MN1 at about 1.19 V at ss_cold (limit 1.18 V), and an 8 um keeper
latched XP at 0.6 V against MN1 at ff_hot, drawing 1 mA. A weak 1 um keeper now works with a
strong boost that runs only for 1 to 2 ns after the detector trips.

Keeper detector at ss_cold
--------------------------

With short NMOS the detector hardly moved while XP sat at 0.55 V, and MN1 reached 1.49 V.
The detector NMOS is now 0.5 um long, and the boost is gated directly from its output.

Coupling and floating nodes in the tolerant input
-------------------------------------------------

A boost device with its gate on the detector output and its channel on XP dragged that node
to -0.17 V as XP fell, so it moved to the VDD side of the stack. Series nodes between two
gates were pushed up to 0.2 V past the rails by gate edges, and each now has a small MOS
capacitor. Switching the boost off pushed XP 56 mV above VDD at ff_hot until the boost gate's
rise was slowed. In oscillation mode at ff_hot the boost path leaked about 22 nA into XP
until its XP-side device was held off outside receive mode.

Host detector on XP's level
---------------------------

A host detector that looked at XP's level latched the keeper on in oscillation mode at
ff_hot (XP stuck at VDD, XO at 0) and fired on a large crystal sine. It was replaced by a
memory that is charged on each boost window and set from MP1's gate. Design review R5 shows
that a large enough disturbance still sets it.

Pad leakage run
---------------

An ideal ramp straight onto the pad stopped with 'timestep too small'. The padleak bench
now drives XI through 50 Ohm.

Host memory at mid-rail with EN high
------------------------------------

The first full sign-off run found the oscillator dead at ss_cold, code 0: the operating point
put the tolerant input's host memory at 0.55 V and its receive signal at 0.49 V, with MP1's
gate pull-up half on, the set path half on, and the keeper holding XP at VDD. The transient
stayed there. The pull-up and pull-down of MP1's gate now follow EN alone, which breaks the
loop, and the oscillator runs at ss_cold (53.1% duty, osc bench, schematic). The price is the
EN-change case of the recv bench, which got worse (see the attempt record).

Fast host edges
---------------

The first cut's keeper reacts in 0.15 to 0.4 ns, so a host edge of 0.3 ns put up to 1.70 V
across MN1 before XP left MN1's pass level. A MIM capacitor from XI to XP now lifts XP with a
fast edge. At about 490 fF it lifted XP 0.2 V past VDD (recv_edge bench, tt), and at 250 fF
it kept lifting XP after the boost had brought it to VDD on a 1 ns edge (1.186 V on the
amplifier's NMOS gate at ss_cold, recv bench). It is 215 fF. The margin of the 1 ns run at
ss_cold fell from 28.1 to 7.3 mV with it, since XP now ends each rising edge slightly above
VDD.

GATE_LOW pull-down with EN high
-------------------------------

Once the keeper was armed by XI above VDD, GATE_LOW had to stay near VDD through a host's
high phase with EN high. Two 0.15/20 um NMOS in series with their gates on EN drooped it by
up to 0.3 V in 25 ns, so Xgate_sw saw 1.65 V from XI, and EN's fall pushed their middle node
below VSS through their large gates (2.1 V across one device at ff_hot). One 0.15/40 um
device on EN still kicked GATE_LOW above VDD when EN rose. GATE_LOW now has about 130 fF and
is pulled down through a small switch on EN and one 0.15/80 um device whose gate sits at
VDD. The EN-change row now passes at every corner (recv bench, schematic).

Keeper held on after a disturbance
----------------------------------

Not fixed. With the keeper armed by XI above VDD, a 2 ns kick of XI while oscillating still
stops XC at ff_hot (hostrelease bench, schematic). The keeper pumps XI through MN1 whenever XI
dips below MN1's pass level, XI's mean climbs to about 1.5 V, and every top lifts MP1's gate
and, through Xgate_block, GATE_LOW to about 0.99 V, above the detector's trip. A faster
GATE_LOW pull-down let go within 1.8 us but could not hold GATE_LOW through a host's high
phase. The detector needs to tell a host, which pulls XP low every cycle, from a crystal
node that the keeper itself holds up.

First host edge with EN high
----------------------------

Not fixed. In oscillation mode MP1's gate sits at VSS, so the first 2xVDD edge passes through
MP1 to XP (about 2 V) and to the squarer's AC-coupled input (2.1 V) before Xtrack lifts the
gate (recv_host bench, schematic). A detector of XI above VDD is too late here by
construction, because MP1's gate-source passes the limit once XI passes VDD by 0.1 V.


Well-capacitance estimate refused by LVS
----------------------------------------

The first cut carried the floating well's junction capacitance as a cparasitic of 30 fF in
husk_tolerant. Once the core was drawn, LVS refused the schematic, since an ideal element
cannot be drawn. The capacitance now lives only where it belongs, in the signed-off
extracted netlist: layout/well_cap.py adds it to Magic's netlist from the drawn FNW area and
perimeter (36.8 fF for the first drawn core). Schematic runs no longer see it.

Tie rings without their via
---------------------------

The first drawn core failed LVS with every PMOS body on an unnamed well and every NMOS body
on the bare substrate. The ring function drew the Activ, contacts and Metal1 of each tie
ring and returned the point where its Metal2 should rise to the track, but placed no Via1
there. The ring now places it. The slip is kept as the planted layout fault.

Small Metal1 pads on narrow devices
-----------------------------------

The kit's DRC flagged Metal1 area (M1.d) at the Via1 of each 0.15 um wide start-up device.
Its source and drain strips are shorter than the via's pad, so the pad alone was the whole
polygon, 0.084 um2. The Via1 pad on Metal1 is now sized to the minimum area.

Wiring capacitance of full-width tracks
---------------------------------------

The first wiring ran every shared net's track across the whole row to a Metal4 column at
the right edge. Extraction gave 6.6 pF of wiring in all and 646 fF on XP, against the 20 fF
estimate of the schematic, and the receive stress margin at tt fell from +50 mV to -392 mV
(recv bench, tt, extracted). Each net now gets its Metal4 column near the middle of its
terminals, which brought XP to about 100 fF and the margin back near the schematic's.

Rail nodes kicked through the wiring
------------------------------------

The tolerant input met its receive rows on the schematic, but the first extraction of the
drawn core missed them by up to 60 mV at ss_cold. BOOSTB, held low only weakly as the boost
ends, was kicked to -0.155 V by boostb_n's fall through 15 fF of parallel tracks, and ENB and
end_mid were pushed past the rails by EN's and KEEPB's edges. A wider track and column pitch
cut the coupling by about a third. BOOSTB got a 2/2 um PMOS capacitor and a slow falling edge
on boostb_n, ENB a doubled inverter, and every series node that switches at the rails a
2/2 um capacitor. The three stress rows are now met at every corner on the extracted core
(runs/extracted_receive.md).

Layout builds side by side
--------------------------

In the first whole CI run one planted fault's build stopped with the kit's PCell library
unable to read one of its own modules. The library writes each module, preprocessed, to a
fixed name in the temporary folder and deletes it once loaded, and the planted faults
build their layouts at the same time, so one build deleted the file that another was reading.
`make gds` now gives each build a temporary folder of its own under build/tmp.

Energy balance without C0
-------------------------

The energy balance replaced the whole crystal by a cosine current source, so the crystal's
3 pF C0 was missing from the network that the source saw. C0 is part of C3, and at 333 uA it
moves the large-signal negative resistance from 31.6 to 47.5 Ohm (osc bench, tt, code 4,
extracted). The seeded run, which has C0, therefore still grew at 16 Ohm at the balance's
amplitude. The balance source now has the crystal's static part beside it, and the seeded run
at tt, code 4 is within a few Ohm of steady.

Describing function from a single harmonic
------------------------------------------

The model's first large-signal negative resistance took XI, XO and the amplifier's rail as
pure sines and balanced the fundamental of the gain pair's current. At tt, code 4 it fell to
Rm at about 270 uA, against 362 uA from the energy balance. The waveforms matched the
balance's to a few millivolts, but XO flattens near VSS where the NMOS enters triode, and a
few tens of millivolts there decide how hard the NMOS conducts. Harmonics iterated on XO and
the rail did not converge, since the NMOS's triode conductance is larger than C2's admittance
at the harmonics. The model now steps the reduced network (C1, C2 and C3, the rail's bypass,
the pair from its tables, the pins' DC loads) through whole cycles with a cosine motional
current, and takes the power it gives the arm.

Linear terms that never compress
--------------------------------

The pair's small-signal gm from its tables was a few percent below the .ac network's, and a
linear term made up the difference so that small swings gave the .ac figure exactly. That
term keeps its gain at any swing, and at 300 uA it fed the arm 1.6 uW that no device
supplied, so the model's negative resistance sat about 37 Ohm above the energy balance's over
the whole large-signal range. The term is gone, and the pair's own tables carry the gain.

Device tables read straight
---------------------------

The gain pair's tables are on a 25 mV grid, about n UT, and read bilinearly in current they
changed the pair's slope by about half from one cell to the next. The large-signal negative
resistance then rose from 355 to 386 Ohm between 0.3 and 2 uA of motional current, where it
should stay flat. The tables are now read linearly in asinh(I / 1 pA) along the gate voltage.
Read that way along the drain voltage as well, the triode region's line through zero became
an exponential, and Newton's method stopped converging at 500 uA. The drain direction is now
read linearly in current.

Drift at the start of a model run
---------------------------------

The model's runs started from the circuit's operating point, where the PMOS table carries
about 0.4% more than the NMOS table. The rail then drifted through the whole run and showed as
-103 Ohm at a motional current of 0.1 nA. The rail now starts where the two tables balance.

Seeded runs off steady at the corners' far codes
-------------------------------------------------

The osc bench seeds the crystal at the model's steady amplitude. At tt the model is within 1%
of the energy balance at every code and the seeded runs grow at about 1 Ohm, but at ss_cold,
code 7 the model is 6.3% low and at ff_hot, code 7 3.9% high, and the residual is 10.1 and
-5.7 Ohm (osc bench, extracted). Near the steady amplitude the large-signal negative
resistance falls by 0.3 to 0.45 Ohm per uA, so a few percent of amplitude is this many Ohm.
The balance itself is converged (34.4 and 34.6 Ohm at 525 uA, ff_hot, code 7, with a step of a
100th and a 400th of a period), and the model's waveforms match the balance's to about 1% in
amplitude and 1 degree in phase (XI, XO and the rail at ss_cold, code 7, 366 uA). What was
found and taken in: the pads' diodes and the core's junctions on XI and XO, and RF between XI
and XO. What was found and left out: at ff_hot, code 7 the DAC's current into the rail swings
from 25 to 31 uA with the rail, while its DC curve moves the model by 0.3 Ohm, and the
transistors' circuit loses 0.8 uW outside the gain pair against 0.2 uW in the model. We have
not found a single element for the rest. The attempts are in runs/model_amplitude.md. The
seeded runs are short enough that a residual of 10 Ohm changes the amplitude by well under
0.1%, so duty, frequency and power are read at the model's amplitude, within 6.3% of the
balance's.

gate_down beside EN
-------------------

Holding gate_down at GATE_LOW while EN is low met the EN-phase row on the schematic, but on the
drawn core EN's rise lifted gate_down by about 100 mV through 7.4 fF of parallel Metal3, and
both the EN-phase and the mode-change rows missed by up to 7 mV (recv_enphase and recv benches,
extracted). gate_down now takes its row's lowest track, under the supply's, which cuts the
coupling to 1.3 fF and the lift to about 20 mV.

Oscillation overstressing MN1
-----------------------------

Without regulation the amplitude was set only by the starved inverter's limiting, so it grew
with the trim code. At code 4 the sine took XI to -0.10 V at tt and -0.25 V at ff_hot, and
MN1's gate-drain reached 1.59 V there, while the core spent 16 uW (extracted core, runs of
the osc bench's seeded deck with the stress extractor). No row judged stress in oscillation.
husk_alc now holds XP's lowest level near 0.1 V at every code and corner, and the row
osc_stress judges every device in the osc bench's seeded run.

PAMP off PBIAS through the NMOS mirror's drain voltage
------------------------------------------------------

The first husk_alc copied PBIAS onto PAMP through a plain NMOS mirror. At 60 nA a 2/8 um
lv NMOS carries 28% more at 0.75 V of drain voltage than at 0.19 V, so PAMP sat 16 mV below
PBIAS with the detector idle and the DAC ran 40% over its code's current (scratch operating
point at tt, code 4, schematic). The mirror is now cascoded, and PAMP is within 1 mV of PBIAS
at tt and ss_cold and within 5 mV at ff_hot.

Steal mirror leaking at ff_hot
------------------------------

With the detector's diode and its eight steal units at 1/2 um, the lv NMOS at ff and 85 C
carries about 7 nA at a gate voltage of 12 mV, and the idle diode sits at about that voltage.
The steal units, at a higher drain voltage than the diode, took 54 nA of the copy's 90 nA, and
PAMP sat 48 mV above PBIAS at rest (scratch operating point at ff_hot, code 0, schematic). The
units are now 0.5/16 um, and a dead zone from the pair's reference side (a sixteenth of its
current, sunk from DET) holds DET at VSS until the XP side's current passes it.

A PTAT reference for the valley
-------------------------------

The first reference was a PTAT current from the bias into rhigh. It rose from 0.125 V at
ss_cold to 0.197 V at ff_hot, while XP's operating point falls from 0.47 V to 0.34 V, so at
code 7 the regulated valley sat near 0.045 V at ss_cold and the regulator cut the DAC almost
entirely at ff_hot (scratch balance runs, 20 us, schematic). VREF is now VDD/7 from a divider
of like rhigh segments, which moves only with the supply.

Release measured past the end of the run
----------------------------------------

At the regulated amplitude the kick of the hostrelease bench still sets the host memory, but
XC now stops until the memory releases, since the sine at XP no longer crosses the receive
path's trip point. The bench counted 28 rising edges of XC after the kick in an 11 us run,
which no longer fit, so the measurement failed at tt and ff_hot. The run is now 18 us and the
bench checks 24 edges.

Pad-current operating point at ss
---------------------------------

On the extracted core with husk_alc drawn, the padleak deck's operating point at ss_cold
(EN low, XI at 2xVDD) failed: gmin and source stepping both stopped with singular-matrix
warnings at rhigh joints, and no single node with a 1 GOhm shunt to ground helped. The same
deck converged on the schematic and on the previous drawn core. A shunt of 1 POhm from every
node (option rshunt) makes it converge and adds about 2 fA a node, far below the figure.

Start-up bench's zero-current state at ss with bcs passives
-----------------------------------------------------------

The startup deck presets PBIAS at VDD for its zero-current run. With husk_alc drawn, the
operating point of that state failed at ss_bcs_cold_1v08 and ss_bcs_cold_1v32 (startup bench,
extracted), and a node shunt did not help. PAMP, the regulator's copy of PBIAS, is now preset
with PBIAS, as it sits in that state, and the run converges and starts within 0.11 us there.

Regulator latching through XP's own operating point
---------------------------------------------------

The first husk_alc compared XP itself with a fixed VREF. Cutting the DAC lowers the
inverter's trip point, and RF brings XI's and XP's mean down after it over 50 us and more, so
the valley deepens and the detector cuts further. That inner loop is positive, and with the
regulator's gain it was well above one, so the amplifier ran to cut-off: at tt, code 0 with a
fixed 120 uA cosine motional current XI's mean fell from 0.354 V to 0.182 V in 200 us and the
large-signal resistance ended at -5.3 Ohm (osc balance arrangement, schematic). The model
found no regulated steady state at any corner once it let XI's mean settle. Our own 30 us
balance runs had not shown it, since the mean had barely moved by then. The detector now sees
XP's swing, AC-coupled through 0.3 pF onto REP, the level of a replica of the gain NMOS at a
fixed current, and compares it with 7/12 of REP. A change of the DAC's current no longer
reaches the detector's input, and REP still follows the trip point's spread over the corners.

Coupling capacitor slowing the bootstrap on a fast host edge
------------------------------------------------------------

husk_alc coupled XP through 0.3 pF onto G, whose own load was the 2/1 um pair's gate and
35 fF of wiring, 14 fF of it a track run past the 184 um bias resistor. In series that put
about 27 fF on XP, so the bootstrap across MN1 lifted XP less on a 0.3 ns host edge and MP1's
drain-source passed the limit: recv_edge_stress -18.9, -12.1 and -5.4 mV at tt, ss_cold and
ff_hot, against +20.0, +28.3 and +18.1 mV before husk_alc (recv_edge bench, extracted). The
capacitor is now about 80 fF onto a 1/0.5 um pair, and is drawn left of the resistor, so that
G's track stays short (8.9 fF of wiring). About 4/5 of XP's swing still reaches G, and the
row is met at 20.4, 28.5 and 18.5 mV. With 50 fF (about 3/4 of the swing) the row was met as
well, but the regulated swing grew and osc_stress missed at ss_cold, code 7 (-13.9 mV).

G's first edge with EN high
---------------------------

A host's first edge with EN high took XP to about 2 V, and 10/11 of the step reached G while
DET sat at VSS, so the pair's gate-drain reached 1.97 V at tt (recv_host bench, extracted).
Each branch of the pair now has a PMOS cascode with its gate at VSS, which holds the pair's
drain a threshold above VSS, and the smaller coupling share lowers G's step a little. For XP up to
VDD + 0.1 V, husk_alc's worst pair is an ordinary rail level at every corner (the
alc_xp_step deck of runs/, schematic). XP itself still passes VDD + 0.1 V on that edge, because MP1's
gate sits at VSS with EN high, and there the pair's gate-drain still reaches 1.53 V at tt.

Steal units' leakage at rest, again
-----------------------------------

With the dead zone at an eighth of the reference side's current, DET rests at 17.7 mV at
ff_hot and the pair's G side takes nothing, but eight steal units of 0.5/16 um still leaked
enough at that gate voltage to put PAMP 7.45 mV above PBIAS at rest (alc bench, extracted;
-1.16 mV with the units removed from a copy of the deck). Four units halve the leakage, and
PAMP rests 3.10 mV above PBIAS there, while a deep valley still lifts PAMP by 124 to 167 mV.

Balance state solved from a diagonal guess
------------------------------------------

The first state solver of the osc bench took Newton steps on the balance run's map with a
diagonal Jacobian guessed from the states' time constants and Broyden's update after each
run (tt, code 4, extracted). At 136.5 uA it did not settle in six runs: XO's change over a run
swung from -85 mV to +281 mV and back, because XO's mean integrates the pair's mean current
against the DAC's and a millivolt of XI moves it by several millivolts over a run, which
neither the guess nor a rank-one update captures in time. The Jacobian is now measured by
runs with one state moved, once in each regime and again whenever a Newton step fails to
halve the extrapolated error. At 204.8 uA, past the DAC's cut-off, PAMP creeps by about
4 mV a run and XI's extrapolated error kept bouncing between -7 and +4 mV while PAMP followed
its own runs. PAMP's preset is now held there and only the other three states are solved.

Balance state that rings with the run's length
----------------------------------------------

The osc bench's state solver accepts a state when the four presets come back within 2 mV at
the end of a 20-cycle balance run. At tt, code 4 (extracted) it accepted such a state at
152.6 uA, but inside that run XO's cycle mean rang between 0.24 and 0.27 V and PAMP's between
0.84 and 0.87 V: the regulation loop's ringing has a period near the run's 5 us, so a state on
it returns to itself at the end. The crystal seeded from it for 240 us decayed at 26 Ohm and
XI's mean fell by 21 mV (runs/osc_settled_240us.md).

The solver now reads the state at cycles 5, 10, 15 and 20 of every balance run and takes
Gauss-Newton steps on the stacked residual, each boundary's state less the preset, with the
same measured Jacobian and Broyden's update. A point is settled only when the step is under
2 mV and every boundary comes back within 2 mV of its preset. A state on a ringing of about
20 cycles sits half a period off at cycle 10, so it fails the test.

The first runs with that test never settled (tt and ff_hot, code 4, extracted). At 202.4 uA
and tt the step fell to 0.1 mV while DET stayed 3.9 mV low at cycle 5 and PAMP went from
-5.5 mV at cycle 5 to +3.8 mV at cycle 20, run after run. Nodes that the presets did not
reach were the cause. G starts at REP, about 70 mV from where the coupling puts it at the
cosine's phase zero, the amplifier's rail starts 70 mV high and the PAMP mirror's gate 15 mV
high. They settle within a microsecond or two, but on the way they kick DET and start the
ringing. husk_alc's nodes, the rail and the DAC's drains are now carried from the end of
each run to the start of the next. The same point then settled in four runs at 29.8 Ohm,
against the 41 Ohm that the unsettled runs read.

The carried nodes were first judged at every boundary too. At ss_cold, code 0 (extracted)
the model's point then never settled. The four solved states came back within 1.3 mV, but N1
came back 2.4 mV low at cycle 5 in every run. The likely cause is the taps of the VREF
divider, which the extracted netlist leaves unnamed and no preset reaches, since a run with
every node saved showed them settling over about ten cycles. A
carried node is now judged at the run's end, so that the next run starts where this one
ended, and inside the run only through its effect on the four solved states.

Seeded from the new balance at tt, code 4 (201.1 uA), the crystal held within 0.6 Ohm of Rm
over 240 us, and DET and PAMP stayed within 0.4 mV. XI's mean still rose by 9 mV in the first
100 us (runs/osc_settled_240us.md).

Regulated amplitude from a static detector table
------------------------------------------------

The model first read husk_alc's detector from a DC sweep with G and DET held, applied along
the cycle as G = REP + coupling x XP's swing. The pair's common node VCS sits on a tail of
about 60 nA and the pair's own well, so at 4 MHz it follows G's valley only in part. The G
side of the pair therefore conducts more in the valley than the DC table says, and the model
needed a deeper swing to charge DET: at tt, code 4 it gave 204.8 uA against 167.4 uA from the
osc bench's balance (model and osc benches, extracted). The detector is now read from a
transient of the core with XP driven by a 4 MHz sine and DET held, averaged over whole cycles
(its describing function), which gives 148.0 uA at the same point. In a scratch run of that
deck with DET at 0.2 V (tt, extracted) G's mean also fell from 0.360 to 0.306 V as XP's swing
rose to 0.5 V, which the static reading cannot show.

Large-signal runs that stop undecided
-------------------------------------

The large-signal runs moved XI's mean after every six cycles by a secant on the cycle's mean
current through RF, with the slope frozen after the first two rounds. At ss_cold the slope
was off by enough that the move was still 5.55 mV after six rounds, and the model bench gave
no figure there (model bench, extracted). XI's mean is now a bracketed root: each round of
six cycles reads the last cycle's mean current through RF and XI's loads, the first move from
a lower bound of the slope (RF's conductance) brackets a straight line at once, steps are
doubled until the sign changes and capped at 100 mV, and false position with the Illinois
rule narrows the bracket for a fixed count of rounds. A mean current that RF would carry with
0.2 mV across it counts as a root. The run ends inside its bracket, and fails only if no sign
change is found at all.

Two first cuts failed on the way (model bench, extracted). Moves of -value / G_RF without a
cap took XI's tops past the pin loads' table at tt. Rounds of three cycles with a 50 mV cap
left columns without a bracket at ff_hot (no sign change within 157 mV): at small swings XO's
mean settles with C2 over the pair's output conductance, several cycles, so a round's value
still carried the last move, and the mean current of the smallest swings crept towards zero
from one side without crossing it. Six-cycle rounds, the 100 mV cap and the tolerance found
every column at ff_hot, code 0 in a scratch run of the model on that bench's files.

Balance run that pumps XI out of range
--------------------------------------

In the first sign-off run with the settled balance, the osc bench stopped at ff_hot, code 4
(extracted). Its first balance run started from the model's state, XI's mean at 0.326 V with
PAMP past the DAC's cut-off, and within 0.1 us XI's mean rose to about 1.2 V, its tops passed
VDD and it ended 0.81 V higher, with R at -933 Ohm. Runs started within a few millivolts of
that state either stayed in range or did the same. The solver measured its Jacobian on that
run, and its later Newton steps took it back into the same region twice, so the point did not
settle in eight runs. A run whose XI mean moves by more than 0.3 V is now reported and not
used: the next preset goes halfway back to the last run that stayed in range, or one bounded
step the way XI moved before any did, and a point may take twelve runs. The cause of the jump
itself, a host detection of the tolerant input woken by the forced current, or the balance's
forced current rectified by XO's diode with the DAC cut off, has not been found.

The next sign-off run then stopped at ff_hot, code 7 instead. The search stepped from the
model's 221.5 uA, which settled at 37.2 Ohm, to 243.6 uA, and there nine of twelve runs pumped
XI out of range while the three in range read 3.6, 2.3 and -18.9 Ohm, so the point never
settled. Such a point now bounds the search from above with its last in-range resistance,
since the motional current is plainly above the steady one. The model's own point must still
settle, because the seeded run starts from its state.

Detector's static sweep no faster over one cell of G
----------------------------------------------------

The model's DC table of the detector swept G over 61 levels inside DET's 41 and took about
45 s at tt (extracted). Only G's resting level is ever read, so the sweep was cut to the one
20 mV cell of G that holds it, but the run still took 35 s. ngspice solves each step of the
outer sweep afresh, with dynamic gmin stepping at about 1 s a step on the extracted core, and
DET was the outer sweep. With DET swept inside G's two levels the run takes 4 s and reads
the same row within 12 fA.

Two-cycle steps in the detector's swept run
-------------------------------------------

The first cut of the swept run's time dwelt two cycles at each depth and averaged the second,
since the cycle means of a five-cycle run looked settled after one cycle. The table moved by
only 0.1% of its span, but the model's amplitude rose by 0.17%, 0.33% and 0.40% at tt, codes
0, 4 and 7 (extracted). G's coupling settles slowly after a depth step, and the regulated
amplitude is sensitive to the detector's current near its balance. Each step now dwells three
cycles, and five at a new DET level, whose step charges DET's capacitance.

Five depths in the detector's swept run
---------------------------------------

To pay for longer steps, the depths were thinned to five, 0.1 V apart. At ss_cold, code 0 the
model's amplitude then fell by 1.42% (extracted), with the table moved by only 0.5% of its
span. The regulated swing is 0.26 to 0.32 V deep, and the detector's current bends there, so
a straight line from 0.2 to 0.3 V misreads it. The depths are now 0.05 V apart from 0.2 to
0.4 V and 0.1 V apart elsewhere, which reads the amplitude of ten depths to 0.01%.

XI's rating narrower than MN1's
-------------------------------

The plan rated XI from -0.1 V to 2xVDD + 0.1 V, the levels at which MN1's gate-drain reaches
the limit. Runs of the receive decks with the host's levels moved past the rails (extracted,
runs/xi_ratings.md) give less. Below VSS, XP follows XI through MN1 while the boost switch's
source sits at VDD, so Xboost_a's drain-source reaches the limit at about 50 mV of undershoot
at ss_cold (2.2 mV of margin left). With 0.3 ns edges XP lags XI on the first edge and MN1's
drain-source takes the whole overshoot, so ss_hot_1v08 misses at 50 mV and ff_hot_1v08 and
ss_bcs_cold_1v08 already miss at 2xVDD. The rating is now taken from those runs, and the fix
belongs to the tolerant input's control.

MP1 held off, but no fast detector of a host with EN high
----------------------------------------------------------

Holding MP1's gate at VDD until a sine runs keeps XP and the squarer's input near VDD on a
host's first edge with EN high, but the keeper must still act within the edge, and the old
arming came from GATE_LOW, which then sits at VDD. A copy of the gate circuit puts 2.07 V on its
own switch, because its low node sits at VSS when the edge comes. A detector of XP must trip
above the sine's tops (0.68 V at ss_cold), and a stack of thresholds there carries only nA, so
the keeper fires too late (tt: -235.9 and -147.8 mV) or not at all with EN high, and then the
host memory stays clear and recv_modechange_stress fails (-336.9 mV). All on the schematic at
tt, runs/host_start_control.md. The core keeps the landed tolerant input; a comparator against a
held reference near 0.5 V is the next step.

A single NMOS as the restore switch
-----------------------------------

The first restore tied XP to XO through one NMOS with its gate at VDD. Its conductance follows
the lower of XP and XO, and XO swings 0.5 V against XP, so the switch rectified and held XI's
mean 80 mV above XO's (scratch EN-pulse deck, schematic, tt). A full switch in series with
43 kOhm of rhigh lets the resistor alone set the current.

The restore's end taken from GATE_LOW
-------------------------------------

REST first ended when GATE_LOW drooped through DET's threshold. GATE_LOW carries the ring
through MP1's gate, so DET and REST chattered at 4 MHz for about a microsecond and the switch
sampled the sine, which stepped XI's mean by -65 mV (extracted, tt). A timer that ends slowly
does the same, by 30 to 50 mV, while the switch is half open. The restore now has its own timer,
a current source into a capacitor on a node that nothing couples to, and a feedback PMOS snaps
it past the NOR's threshold.

Timing from subthreshold mirrors
--------------------------------

A mirror of a 50 nA bias set GATE_LOW's droop and the restore's length. Over the corners the
droop ran from about 5 us at ff_hot to 30 us at ss_cold, which left the restore either too short
to bring XI's mean back or so long that it still loaded the oscillator when the envelope was
judged (-99 Ohm at ss_cold, extracted). The restore's timer is now a strong-inversion PMOS into
a capacitor (40 to 70 nA over the corners). GATE_LOW keeps the mirror, since it only has to
outlast the first microseconds of the restore.

An edge detector on a coupled node
----------------------------------

The keeper was first armed with EN high only after a fast edge at XI, seen through 14 fF onto a
node held at a diode's gate level. A 2xVDD edge moved the node 0.22 V, which brings the detector
only into moderate inversion, so its output never fell and the keeper was disarmed as EN rose
in recv_enphase (-273.4 mV, tt, extracted). At ff_hot the detector's idle current was half its
pull-up and its memory stuck set. A falling edge also took the node 0.22 V under its bias, about
1.44 V against the detector's drain at ff_hot. The EN-low memory replaced it: with EN high the
keeper arms only within about 0.3 us of EN's rise.

The restore resistor in RF's row
--------------------------------

Placed beside RF's chain, the restore resistor brought XP's and its own node's tracks over the
row, and when XP fell with EN low they kicked RFO 0.34 V under VSS, past the limit on RF's
PMOS switch (recv_enphase -279.1 mV at tt, extracted). Beside the squarer its XP track loaded
XP instead and cost recv_edge_stress. The switch now sits in the gain pair's NMOS row, which
carries XP and XO already, and the resistor in a row of its own just above.

A latch on the restore's timer
------------------------------

A feedback PMOS first snapped the restore's timer past its NOR's threshold. With it, gmin and
source stepping failed on the extracted core at ss_cold: nres read 103 Ohm of negative
resistance from an operating point at XI = 46 mV, and the model's parameter runs and the osc
bench at ss_cold gave no figure. A weak shunt on every node helped one deck and not the next.
Without the feedback the operating point converges by dynamic gmin stepping at every corner,
and two inverters between the timer and the NOR now sharpen its ramp instead.

A floating node in the host memory's set path
---------------------------------------------

HOST was first set only within the EN-low memory, through two PMOS in series gated by DETB and
the memory's complement. After an EN pulse both are off, and their middle node, with its MOS
capacitor, was kicked about 0.1 V past VDD (en_pulse_stress -7.4 mV at ss_cold, extracted). HOST
is now set by one PMOS on ARMB, which carries the same condition, and the middle node is gone
(+4.9 mV).

A holding point at Rm
---------------------

In the CI run the osc bench's holding point at tt, code 4 lay at 201.5 uA, 0.3 Ohm above Rm.
A run seeded there neither grows nor decays, and after the kick host_release_residual read
-0.09 Ohm, a figure decided by the envelope fit's noise. The holding point must now lie 5 Ohm
above Rm, and where no settled point does, the bench settles up to two more below.

Negative brace expression in the kick's PWL
-------------------------------------------

The first hostrelease run as a command bench stopped before its transient with "incomplete or
empty netlist". The kick's return pulse was written as ``-{(vdd+0.1)*0.033}``, and ngspice
does not take a sign in front of a brace expression in a PWL list. The sign now sits inside
the braces, as ``{-(vdd+0.1)*0.033}``. The model step and the state solver of that run, about
five minutes, were lost with it.

EN pulse while oscillating
--------------------------

The first enpulse runs (code 7, extracted, seeded at the model's amplitude) miss all three
rows at every corner: XI's mean is still 237 to 951 mV above its regulated level 50 us after
EN's rise, the envelope decays at -111 to -952 Ohm, and the gain PMOS sees 1.28 to 1.54 V
from XP to XO about 1 us after EN rises (runs/en_pulse.md). With EN low the keeper holds XP at VDD and MN1 lifts XI's mean
towards VDD while the crystal keeps ringing. When EN rises MP1 passes XI's tops to XP, and
XI's mean can only relax through RF, over 31 to 67 us. At ff_hot the ring's tops re-arm the
keeper, which pumps XI up. The fix is in the tolerant input's control: keeper arming that the
ring on a raised mean cannot reach, MP1's gate kept off until XI's tops are below VDD, and a
restore path for XP's and XI's mean after EN's rise.

Disturbed runs seeded where the balance already decays
------------------------------------------------------

The first enpulse and hostrelease benches ran the model and the state solver themselves and
seeded the crystal at the model's amplitude. The transistors' balance there is 3 to 16 Ohm
under Rm, so an undisturbed run from that seed decays too (-11.3 Ohm at tt, code 7,
extracted), and a core that recovers fully from the pulse would still miss the residual rows.
The benches now take the osc bench's holding point instead: the settled balance point of
highest amplitude whose negative resistance is at least Rm, which the osc bench's nominal run
publishes beside its state at the model's amplitude. They run no model or balance runs of
their own.

Holding point refused as another netlist
----------------------------------------

The first enpulse and hostrelease runs that waited for the osc bench's holding point failed
with "the nominal run's balance_seed is of another netlist" (tt, extracted). signoff heads
each bench's copy of the netlist with a comment naming the bench, so the hashes of the osc
bench's copy and the enpulse bench's copy differ. The hash now leaves comment lines out.

A disturbed bench that takes the only core
------------------------------------------

``signoff sim signoff/husk.toml osc enpulse -j 1`` started the enpulse bench first, which then
waited for a holding point that the osc bench, queued behind it for the one core, could not
publish. signoff's pool has at least two threads, so with one core the two benches race for
it. With as many cores as threads (two or more) the runs start in the configuration's order,
osc first, as they do in CI. The two are run with -j 2.

REP without its capacitor in receive mode
-----------------------------------------

husk_alc's Xrep_cap was drawn with its gate and source on VDD and its drain on REP, so its
channel was off and REP had only junction and overlap capacitance. With EN low REP's current
source is off, and G, which follows XP's 0 to VDD receive swing through the 80 fF coupling,
drives REP through the 2 MOhm of Xrb1 and Xrb2. The replica's diode conducts on REP's tops
only, so REP's mean is pumped down over about 5 us. At ff_hot REP then swung by 0.23 V peak to
peak with its lowest level at -0.11 V, and Xrep_sw's gate-drain (ENB at VDD against REP)
reached 1.426 V against 1.420 V: recv_stress -6.2 mV over an 8 us run (recv bench, ff_hot,
extracted). The receive benches ended after 720 ns or less, when the margin there was still
positive, so no row saw it. The recv bench now holds each host run for 8 us.

The first fix turned the same PMOS into a MOS capacitor, gate on REP and drain, source and well
on VDD, about 0.3 pF in inversion. It held REP at a lowest level of +0.034 V with 35 mV of
ripple (recv_stress 33.2 mV at ff_hot, set elsewhere in the core), but the osc bench's pin
sweep at ss_cold then found no operating point at its first point, XI at -1.5 V, and ran into
the bench's time-out. The same sweep converged in 11 s with an ideal 0.3 pF capacitor in the
device's place, so the MOS capacitor's gate on REP is what broke it. Xrep_cap is now 0.3 pF of
MIM from REP to VSS, which adds nothing at DC. REP's lowest level is now -5.5 mV with 38 mV of
ripple, Xrep_sw keeps 94 mV, and recv_stress is 33.3 mV at ff_hot, set by the boost's end
device in the tolerant input (recv bench, ff_hot, extracted).

Balance at ss_cold, code 0 short of runs
----------------------------------------

With REP's MIM capacitor drawn, the osc bench's state solver at ss_cold, code 0 (187.4 uA)
stopped after its 12 balance runs with the four states back within 0.7 to 1.9 mV but XO's step
still 4.0 mV. Twice a Gauss-Newton step moved XI's mean by 33 to 55 mV from a residual of
4 mV, XI being the direction that a 20-cycle run shows least, and each such step cost about
four runs to undo. The solver now has 16 runs. The same point settled at its 14th run,
36.3 Ohm at 187.4 uA, with osc_stress 57.3 mV and model_amplitude 0.0% (osc bench, ss_cold,
code 0, extracted).
