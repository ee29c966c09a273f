# recv_enphase.stress_margin_mv

Row recv_enphase_stress of the project's own configuration: at least 0 mV. The recv_enphase
bench drives a 20 MHz clock of 0 to 2xVDD with 1 ns edges into XI through 50 Ohm, raises EN at
eleven points spread over one host period and lowers it 137.5 ns later. The stress extractor
judges every device under xdut over all eleven runs. Every figure here is from the schematic
netlist, one bench at one corner (`signoff sim signoff/husk.toml BENCH --corner C --schematic`).
The tolerant input as it stood, after runs/recv_edge_stress.md and runs/extracted_receive.md,
gave -167.3, -67.6 and -222.5 mV (tt, ss_cold, ff_hot).

## Cause

With EN low, Xgate_down_sw is off and the long pull-down Xgate_down holds gate_down at VSS.
When EN rises, Xgate_down_sw joins GATE_LOW to gate_down, and GATE_LOW shares its charge with
gate_down's capacitor and the long device's channel. At tt GATE_LOW fell from 1.20 V to 0.93 V
within 3 ns (EN rising at 60 ns, with XI high). Only a boost window tops GATE_LOW up again, and
that comes after the next rising edge of XP, so nothing restores it before the falling edge at
80 ns. There Xgate_sw's gate-source (XI less GATE_LOW) reached 1.467 V at tt and 1.643 V at
ff_hot. At ss_cold the worst device was Xgate_block, whose drain-source (MP1's gate at XI, less
GATE_LOW) reached 1.248 V. When EN rose in a low phase of XI, the next rising edge's boost
window refreshed GATE_LOW in time, with 10 to 14 mV to spare at tt and ff_hot.

## Attempts

Receive stress rows, in mV:

| Attempt | What changed | recv_enphase tt / ss_cold / ff_hot | recv_stress tt / ss_cold / ff_hot | recv_modechange_stress tt / ss_cold / ff_hot | recv_edge tt / ss_cold / ff_hot | Worst device where a row fails |
|---|---|---|---|---|---|---|
| start | the cell as it stood | -167.3 / -67.6 / -222.5 | 20.4 / 5.5 / 38.0 | 20.3 / 5.4 / 17.3 | 35.0 / 36.4 / 32.1 | recv_enphase: Xgate_sw gate-source 1.643 V at ff_hot, 80.00 ns, EN raised at 64.5 ns with XI high |
| 1 | Xgate_down and Xgate_down_sw swapped, so the long device sits on GATE_LOW and the switch on EN next to VSS | -106.0 / -68.5 / -124.6 | not run | not run | not run | recv_enphase: Xgate_down drain-source 1.545 V at ff_hot, 67.33 ns. EN's rise pulls gate_down from 0.96 V to VSS, the long device's channel forms and draws part of its charge from GATE_LOW, which is kicked to 1.40 V at tt |
| 2 | as at the start, plus a 0.3/0.13 um PMOS on EN from VDD to gate_down, which holds gate_down at VDD with EN low | 20.3 / 5.2 / 35.4 | 20.4 / 5.4 / 35.4 | 20.2 / 5.3 / 35.4 | 34.9 / 36.4 / -194.0 | recv_edge at ff_hot: amplifier NMOS gate-source 1.614 V at 5.32 ns, on the first 0.3 ns edge, after a start from an unstable DC solution (see below) |
| 3 | the PMOS of attempt 2 runs from GATE_LOW to gate_down instead of from VDD | 20.3 / 5.4 / 38.0 | 20.4 / 5.4 / 38.0 | 20.3 / 5.4 / 38.0 | 34.9 / 36.4 / 31.3 | none of these rows |

The other locked rows on the same circuits (osc bench at ss_cold, code 0):

| Attempt | recv_duty_2x tt / ss_cold / ff_hot (%) | recv_duty_1x tt / ss_cold / ff_hot (%) | pad_leakage ff_hot (nA) | neg_res ss_cold (Ohm) | osc duty, frequency, power |
|---|---|---|---|---|---|
| start | 50.89 / 50.73 / 51.05 | 50.40 / 50.26 / 50.55 | 66.86 | 264.7 | not run |
| 1 | not run | not run | not run | not run | not run |
| 2 | 50.89 / 50.72 / 51.06 | 50.40 / 50.26 / 50.52 | 66.86 | 264.7 | 52.98%, 4.00096 MHz, 3.82 uW |
| 3 | 50.89 / 50.73 / 51.05 | 50.40 / 50.26 / 50.54 | 66.86 | 264.7 | 52.98%, 4.00095 MHz, 3.81 uW |

Attempt 1 missed its own row at every corner, so its other rows were not run. In attempts 2
and 3 GATE_LOW stays within 5 mV of VDD through EN's rise at every corner. Its slow fall with EN
high then begins once the long device has pulled gate_down a threshold below VDD. The worst
device of recv_enphase is then the one that limits recv_stress (the amplifier NMOS's
gate-source at tt and ss_cold, with XP lifted past VDD by the bootstrap capacitor on a rising
edge, and Xboost_a's gate-drain at ff_hot), and the two rows agree to 0.2 mV.

## The DC solution at ff_hot

Attempt 2 missed recv_edge_stress at ff_hot for a reason that is not in the change itself. At
ff_hot its DC operating point, which every receive bench starts from, was not the idle state
(XP at VSS, KEEPB at VDD) but an unstable solution with XP at 0.352 V, KEEPB at 0.679 V and the
boost half on, which drives about 0.9 mA through MN1 into the host's 50 Ohm (XI at 44 mV). The
boost window has no delay at DC, so both boost devices conduct while KEEPB sits between the
boost-end gate's trip and VDD less a PMOS threshold. From there the transient fires the boost,
XP is at 1.0 V when the first 0.3 ns edge arrives at 5 ns, and the bootstrap capacitor lifts it
to 1.61 V. The recv and recv_enphase runs of attempt 2 at ff_hot started from the same
solution. Their first edges are 1 ns, and they passed.

Operating-point runs of the recv_edge deck at ff_hot (a scratch deck, not a project bench)
show that the added device is not the cause. The cell as it stood, with an unconnected
0.3/0.13 um PMOS and 0.15/80 um NMOS added, lands on the same solution, while attempt 3 with
and without that pair lands on the idle state. Every other run of the recv, recv_edge and
recv_enphase benches in the tables started from the idle state (XP and KEEPB read at 0 ns in
each raw file). The ff_hot receive figures
therefore depend on which DC solution ngspice's gmin stepping reaches, for the cell as it
stood as much as for attempt 3. A nodeset of XP at VSS in the receive decks, or a first host
edge that comes after the boost has ended, would remove that dependence. Neither was tried,
and the benches are unchanged.

## Result

Attempt 3 stands. It meets recv_enphase_stress at the three corners and keeps every row above
met. It costs receive-mode supply current, because with EN low the long pull-down now draws
from VDD through Xgate_up: 12.15, 7.95 and 20.69 uA against 11.82, 7.69 and 20.51 uA at tt,
ss_cold and ff_hot (recv bench). The nres run at ss_cold also ran its eight mismatch samples,
which moved from 240.4 to 276.9 Ohm to 255.4 to 297.0 Ohm. We put that down to the added
instance shifting the fixed-seed draws of the instances after it, which was not checked.

The planted fault tolerant_gate_switch_on_vdd, patched into copies of attempt 3 and of the
starting cell and run outside signoff's fault flow, still fails recv_stress at tt: -290.1 and -290.5 mV (recv bench, schematic).

The hostrelease bench, whose row host_memory_release is still open, was run on the starting
cell and on attempt 3 alike: 2.768 us at tt, 0.276 us at ss_cold and no value at ff_hot, where
XC does not restart after the kick (runs/recv_edge_stress.md).

Not run:

- every row on the extracted core, since the drawn core does not have the new device yet
- the recv_host, xcenlow and startup benches
- the osc bench at any other corner or code, and on the starting cell
- the crossings

## On the drawn core

The layout script takes its devices from the cells, so at commit 0947f72 it places
Xgate_down_pre in the tolerant input's VDD PMOS row with no change to the script. The core grew
from 245.1 x 312.5 um to 245.1 x 313.2 um. `signoff run signoff/husk_core.toml` gave SIGNOFF
PASS: the kit's DRC found no violation (density and antenna rules not run), LVS matched 196
devices and 10 ports, and the ring_without_via fault was caught by LVS. `make latchup` passed
LU.b. Every figure below is from the extracted netlist (`make gds extracted`, Magic's netlist
plus 36.8 fF of floating well), one `signoff sim signoff/husk.toml BENCH --corner C --samples 0`
a bench.

| Row | Bench | tt | ss_cold | ff_hot | Worst device where missed |
|---|---|---|---|---|---|
| recv_enphase_stress (mV) | recv_enphase | -7.3 | -2.4 | -7.3 | Xgate_down_c (X49 extracted) gate-source, that is gate_down, 1.3073 V at tt, 1.1824 V at ss_cold, 1.4273 V at ff_hot, at the end of EN's 1 ns rise, phase 10 |
| recv_stress (mV) | recv | 22.2 | 20.0 | 30.6 | |
| recv_modechange_stress (mV) | recv | -2.9 | 2.5 | -5.0 | Xgate_down_c gate-source 1.3029 V at tt and 1.4250 V at ff_hot, at 151.00 ns, the end of EN's rise |
| recv_duty_2x (%) | recv | 50.93 | 50.82 | 51.06 | |
| recv_duty_1x (%) | recv | 50.37 | 50.17 | 50.50 | |
| recv_edge_stress (mV) | recv_edge | 19.8 | 28.1 | 17.9 | |
| pad_leakage (nA) | padleak | | | 66.64 | |
| neg_res, code 0 (Ohm) | nres | 361.75 | 262.23 | 522.16 | |
| host_memory_release (us) | hostrelease | 0.267 | 0.275 | no value | XC does not restart, as before the change |

The osc bench at ss_cold, code 0, gave 53.99% duty, 4.00095 MHz and 3.96 uW. The receive
supply current on the recv bench was 18.5, 13.9 and 26.2 uA at tt, ss_cold and ff_hot. Every
recv, recv_edge and recv_enphase run at every corner started from the idle state (XP at 0 V,
KEEPB at VDD, read at 0 ns in each raw file), the ff_hot runs included.

On the schematic the change holds gate_down at GATE_LOW, about VDD, with EN low, and EN's
rise lifts it by at most 13 mV (recv_enphase, tt, schematic: 1.2106 V at phase 10; the other
corners were not run on the schematic). On the extracted netlist the same rise lifts it by 96
to 110 mV over the eleven phases and three corners, and by 100 to 107 mV in the recv bench's
mode change. Once both switches are off, the long pull-down is the only path back, and
gate_down is still at 1.26 to 1.27 V 10 ns later at tt. The extracted netlist has 7.4 fF from
EN to gate_down. In the tolerant input's NMOS row the two nets have neighbouring Metal3
tracks, which run side by side from x = 112.5 um to EN's Metal4 column at x = 170 um. Before
the change gate_down sat at VSS with EN low, so a kick of this size stayed far from the limit.
No change to the drawing or the cells was tried here.

Not run on the drawn core: the recv_host, xcenlow, startup and model benches, the osc bench at
any other corner or code, the mismatch samples of nres and osc, the planted faults of
signoff/husk.toml, and the crossings.

## Attempt 4: gate_down's track on the drawn core

The cells are as in attempt 3. At commit 9b07517 the layout script gives gate_down the lowest
track of each row it is in, with the supply's track as its only Metal3 neighbour: VSS in the
tolerant input's NMOS row and VDD in its VDD PMOS row. EN's track in the NMOS row keeps its
place and still runs from x = 2.6 um to its column at x = 170 um, now twelve pitches (7.68 um)
above gate_down's, and gate_down's Metal2 risers end at the lowest track. Only the order of the
tracks changed, so the core stays 245.1 x 313.2 um.

Magic's netlist before and after (`make gds extracted`, commits cdcd2d9 and 9b07517):

| Coupling of gate_down | Before (fF) | After (fF) |
|---|---|---|
| EN | 7.38 | 1.34 |
| GATE_LOW | 2.62 | 2.04 |
| VSS | 14.36 | 20.02 |
| VDD | 2.08 | 6.95 |
| every net | 29.41 | 31.15 |

No other coupling to EN moved by more than 0.6 fF (EN to boostb_n went from 0.43 to 0.94 fF
and EN to GATE_LOW from 2.32 to 2.65 fF). `signoff run signoff/husk_core.toml` gave SIGNOFF
PASS: the kit's DRC found no violation (density and antenna rules not run), LVS matched 196
devices and 10 ports, the ring_without_via fault was caught by LVS, and core_neg_res was 262.2
Ohm at ss_cold. `make latchup` passed LU.b.

Every figure below is from the extracted netlist at commit 9b07517 (each run's cells.spice
begins with the extracted header), one `signoff sim signoff/husk.toml BENCH --corner C
--samples 0` a bench. The "before" column repeats the previous section.

| Row | Bench | Before tt / ss_cold / ff_hot | Attempt 4 tt / ss_cold / ff_hot |
|---|---|---|---|
| recv_enphase_stress (mV) | recv_enphase | -7.3 / -2.4 / -7.3 | 22.4 / 20.5 / 30.3 |
| recv_stress (mV) | recv | 22.2 / 20.0 / 30.6 | 22.4 / 20.4 / 30.7 |
| recv_modechange_stress (mV) | recv | -2.9 / 2.5 / -5.0 | 22.0 / 20.4 / 30.6 |
| recv_duty_2x (%) | recv | 50.93 / 50.82 / 51.06 | 50.92 / 50.84 / 51.06 |
| recv_duty_1x (%) | recv | 50.37 / 50.17 / 50.50 | 50.37 / 50.16 / 50.49 |
| recv_edge_stress (mV) | recv_edge | 19.8 / 28.1 / 17.9 | 20.0 / 28.3 / 18.1 |
| pad_leakage (nA) | padleak | ff_hot 66.64 | ff_hot 66.64 |
| neg_res, code 0 (Ohm) | nres | ss_cold 262.23 | ss_cold 262.22 |

Every row is met at the corners run. EN's rise now lifts gate_down by 18 to 23 mV over the
eleven phases and three corners (recv_enphase, highest 1.2287 V at tt, phase 10), and by 20 to
29 mV in the recv bench's mode change, against 96 to 110 mV and 100 to 107 mV before. The
schematic gave 13 mV at tt. gate_down is no longer the worst device. In recv_enphase that is
the amplifier NMOS's gate-source (X171 extracted, 1.2776 V at tt and 1.1593 V at ss_cold, phase
10 at 256.0 ns) and Xend_na's gate-drain at ff_hot (X62, 1.3893 V, phase 10 at 181.2 ns), the
same devices that limit recv_stress and the mode change. The receive supply current on the recv
bench was 18.7, 14.1 and 26.4 uA at tt, ss_cold and ff_hot. Every recv, recv_edge and
recv_enphase run started from the idle state (XP at 0 V, KEEPB at VDD at 0 ns).

Not run for attempt 4: the recv_host, xcenlow, startup, hostrelease, model and osc benches,
nres at tt and ff_hot in signoff/husk.toml (the core configuration ran all three), the mismatch
samples of nres and osc, the planted faults of signoff/husk.toml, the crossings, and any
schematic run, since the cells did not change.
