Design failures
===============

Each note gives what went wrong while the first cut was built, its cause, and the fix. The
runs named are on the schematic netlist.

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
