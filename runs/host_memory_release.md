# hostrelease.release_us

Row host_memory_release of the project's own configuration: at most 5 us. The hostrelease
bench runs the core oscillating at trim code 4 with a 362 uA cosine motional current, kicks XI
0.5 V above VDD for 2 ns at 3.1 us, and reports the time from the kick until every later
period of XC is within 1% of the crystal's. Every figure here is from the schematic netlist,
one bench at a time (`signoff sim signoff/husk.toml BENCH --corner C --schematic --samples 0`).
The tolerant input as it stood (after runs/recv_enphase_stress.md) gave 0.272 and 0.276 us at
tt and ss_cold, and no value at ff_hot, where XC never restarts. That record gives 2.768 us at
tt for the same cell, which this run of the bench does not reproduce.

## Cause

We probed the tolerant input's nodes in a copy of the hostrelease deck kept outside the
project. At tt and ss_cold the kick lifts GATE_LOW to 0.50 and 0.38 V, below DET's trip, so the
keeper is never armed and XC only loses a period or two. At ff_hot GATE_LOW reaches about 1.3 V,
DET arms the keeper, and the kick's boost window lifts XP to VDD. XI comes out of the kick at
0.14 V and rising, while the keeper holds XP at VDD. XP cannot fall below the keeper's trip
(0.36 V) while XI itself stays above it, so the keeper stays on and drives its current through
MN1 into XI whenever XI is below MN1's pass level (about 0.98 V at ff_hot). In the first cycle
XI already swings 0.63 to 1.35 V, by 4 us the pump has raised it to 0.94 to 2.12 V, and it
settles at 0.98 to 2.14 V. XI's tops then pass VDD by a PMOS threshold every cycle, Xtrack
lifts MP1's gate, and Xgate_block passes GATE_LOW back up to 0.99 V, above DET's trip. DET, the
keeper and the host memory stay set, the squarer stays in receive mode, and XC stays high.

The pump can only be undone through MN1 and RF, because XI has no other DC path. With the
keeper released, XI's mean relaxes through RF with a time constant of tens of microseconds, so
the fix has to stop the pump within the first cycle after the kick rather than drain it later.

## Attempts

The release row, in us (hostrelease bench):

| Attempt | What changed | host_memory_release tt / ss_cold / ff_hot | State at ff_hot where the row fails |
|---|---|---|---|
| start | the cell as it stood | 0.272 / 0.276 / no value | keeper held on, XI at 0.98 to 2.14 V, GATE_LOW at 0.88 to 0.99 V, DET and HOST set, XC high |
| 1 | GATE_LOW pull-down Xgate_down 0.15/20 um instead of 0.15/80 um | 0.273 / 0.276 / no value | DET now falls late in each cycle, but XI sits at 0.98 to 2.24 V and its tops lift GATE_LOW above the trip again every cycle. HOST stays set and XC stays high. XP reaches 1.61 V |
| 2 | keeper in series with a PMOS, Xkeep_en, driven by a second NAND of XP and ARM (KEEPH) whose trip is high, so the keeper lets go once MN1 pulls XP below about 0.87 V | 0.273 / 0.276 / no value | XC runs until about 5 us. KEEPH's trip lies below MN1's pass level, so XP rising with XI through MN1 enables the keeper again and it pumps XI for the rest of each rise. From about 5 us XC stays high, and XI settles at 1.00 to 2.17 V |
| 3a | KEEPH made a latch: set in a boost window (Xkeeph_set on boostb_n), held through KEEPHB, cleared by ARM low or by XP below a trip of 0.55 to 0.87 V (ss_cold to ff_hot) | 0.273 / 0.276 / 2.768 | none |
| 3b | as 3a, with Xkeeph_na 0.5/0.5 um instead of 0.3/1 um (trip 0.52 to 0.79 V), a 2 x 2 um MOS capacitor on keeph_mid instead of 1 x 1 um, and a 2 x 1 um MOS capacitor (about 30 fF) on KEEPH | 0.273 / 0.276 / 2.769 | none |

The receive stress rows on the same circuits, in mV:

| Attempt | recv_stress tt / ss_cold / ff_hot | recv_modechange_stress tt / ss_cold / ff_hot | recv_edge_stress tt / ss_cold / ff_hot | recv_enphase_stress tt / ss_cold / ff_hot | Worst device where a row fails |
|---|---|---|---|---|---|
| start | 20.4 / 5.4 / 38.0 | 20.3 / 5.4 / 38.0 | 34.9 / 36.4 / 31.3 | 20.3 / 5.4 / 38.0 | none (figures from runs/recv_enphase_stress.md, attempt 3) |
| 1 | not run | not run | not run | not run | |
| 2 | not run | not run | not run | not run | |
| 3a | 19.6 / -2.8 / 36.5 | 19.2 / -9.4 / 36.2 | -10.0 / -14.0 / 21.7 | 19.3 / -5.2 / 36.1 | Xkeeph_na drain-source 1.183 V at ss_cold (recv, 2xVDD run, 426.98 ns), with keeph_mid pushed to -0.10 V as XP falls. Xkeep_en gate-source 1.194 V at ss_cold (recv_edge, 0.3 ns edges, 80.19 ns), with KEEPH pushed to -0.11 V by the same fall. Xkeeph_na drain-source 1.310 V at tt (recv_edge, 0.3 ns edges, 30.95 ns) |
| 3b | 19.9 / 7.0 / 33.9 | 19.7 / 6.8 / 33.9 | 53.8 / 34.7 / -219.0 | 19.7 / 6.8 / 33.9 | recv_edge at ff_hot: amplifier NMOS gate-source 1.639 V at 5.32 ns, on the first 0.3 ns edge, after a start from the unstable DC solution (see below) |

The other rows on the same circuits:

| Attempt | recv_duty_2x tt / ss_cold / ff_hot (%) | recv_duty_1x tt / ss_cold / ff_hot (%) | pad_leakage ff_hot (nA) | neg_res ss_cold (Ohm) | osc at ss_cold, code 0 |
|---|---|---|---|---|---|
| 3a | 50.76 / 50.66 / 50.92 | 50.32 / 50.20 / 50.46 | not run | not run | not run |
| 3b | 50.78 / 50.67 / 50.97 | 50.34 / 50.21 / 50.43 | 66.87 | 264.6 | 52.89% duty, 4.0009 MHz, 3.79 uW |

Attempts 1 and 2 missed their own row, so their other rows were not run. The trip figures of
attempts 2, 3a and 3b come from a DC sweep of the detector's devices alone at each corner,
outside the project. The states at ff_hot in the first table come from the probed copy of the
hostrelease deck, run with each attempt's cell.

## The DC solution at ff_hot

Every ff_hot run of attempt 3b in the recv, recv_edge and recv_enphase benches started from the
unstable DC solution described in runs/recv_enphase_stress.md: XP at 0.352 V and KEEPB at
0.670 V, with both boost devices half on and about 0.9 mA flowing through MN1 into the host's
50 Ohm. The keeper is off there (KEEPH at 1.315 V), so the solution belongs to the boost loop
and not to the change. From it the transient fires the boost before the first edge, and the
bootstrap capacitor lifts XP to 1.63 V on the first 0.3 ns edge. The recv and recv_enphase
runs start with 1 ns edges and pass. Attempt 3a's runs at ff_hot started from the idle state
(XP at VSS, KEEPB at VDD).

A copy of attempt 3b's recv_edge deck at ff_hot, kept outside the project and judged by the
project's stress extractor, gave 52.7 mV when started from the idle state through
`.ic v(xdut.xp)=0 v(xdut.xtolerant.keepb)=1.32` (without uic). Its worst devices were the
amplifier NMOS's gate-source at 1.367 V (0.3 ns edges, 5.38 ns) and Xboost_a's gate-bulk at
1.346 V (5 ns edges, 135.29 ns). A `.nodeset` of the same two nodes still landed on the
unstable solution. The benches are unchanged.

## Result

Attempt 3b is the best of the three. It meets host_memory_release at the three corners, with
2.77 us at ff_hot, and keeps recv_stress, recv_modechange_stress, recv_enphase_stress, both
duty rows, pad_leakage, neg_res and the osc rows at ss_cold met. It misses recv_edge_stress at
ff_hot as judged (-219.0 mV), and that miss rests on which DC solution ngspice reaches before
the first edge. The nres run also ran the eight mismatch samples of neg_res_mismatch: 253.3 to
271.1 Ohm. The recv bench's receive supply current was 10.77, 7.23 and 18.29 uA at tt, ss_cold
and ff_hot.

Attempt 3b adds eleven devices to the tolerant input, all of which the drawn core lacks:
Xkeep_en, Xkeep_c, Xkeeph_pa, Xkeeph_pb, Xkeeph_na, Xkeeph_nb, Xkeeph_set, Xkeeph_c,
Xkeeph_cap, Xkeephb_n and Xkeephb_p. Xkeep's source moves from VDD to keep_mid.

At ff_hot the release time is set by GATE_LOW's fall below DET's trip and then the host
memory's leak, not by the keeper. After the kick XI's mean stays raised for several
microseconds (0.37 to 1.50 V at 3.5 us, 0.24 to 1.35 V at 10.5 us in the probed copy), and MP1
passes the tops to XP, which reaches 1.50 V. XC runs throughout, so the hostrelease row is met,
but the amplifier's gates see XP above VDD + 100 mV until about 6 us. During the kick itself XP
reaches 1.85 V in every version, the start included. No row judges stress in the hostrelease
bench.

Not run:

- every row on the extracted core, since the drawn core does not have the new devices, and the
  layout build and extraction with them
- the recv_host, xcenlow and startup benches, and the model bench
- recv, recv_edge, recv_enphase, padleak, nres and osc for attempts 1 and 2, and padleak, nres
  and osc for attempt 3a
- the osc bench at any corner but ss_cold, or at any code but 0
- the crossings
- the planted faults

Attempt 3b's cell change is not in the project's cells. Its ff_hot receive runs start from the
unstable DC solution and miss recv_edge_stress, and the drawn core lacks its eleven devices.
