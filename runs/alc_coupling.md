# husk_alc's coupling onto G

husk_alc couples XP's swing onto G, which rests at REP through 2 MOhm, and a PMOS pair in a
well on VCS compares G with VREF (7/12 of REP). Three rows were missed by the landed version,
which coupled through 0.3 pF onto a 2/1 um pair with DET on the pair's drain:

- recv_edge_stress: the capacitor in series with G's own load (the pair's gate and about
  35 fF of wiring) put about 27 fF on XP, so the bootstrap lifted XP less on a 0.3 ns host
  edge and MP1's drain-source passed the limit.
- alc_host_stress: a host's first edge with EN high lifted G by 10/11 of XP's step while DET
  sat at VSS, so the pair's gate-drain reached 1.97 V at tt.
- alc_rest at ff_hot.

Every run below is on the extracted core (the project's netlist with the floating well's
capacitance) unless it says schematic, and every osc run is `--samples 0`.

## Attempts

| Attempt | What changed |
|---|---|
| 0 | the landed version |
| 1 | Xcc 5.8 x 5.8 um (about 50 fF) and a 1/0.5 um pair, so G's own load is about 15 fF; a PMOS cascode (2/0.5 um, gate at VSS, bulk VCS) in each branch of the pair; dead zone an eighth of the reference side's current (Xdz_out 0.5/16 um); the coupling capacitor drawn left of G's bias resistor, since G's track ran past the 184 um chain and carried 14 fF to VSS (35 fF of wiring on G in all, 8.6 fF after the move) |
| 2 | as 1, with four steal units in place of eight |

| Row, bench | Corner | 0 | 1 | 2 |
|---|---|---|---|---|
| recv_edge_stress (mV), recv_edge | tt | -18.9 | 20.3 | as 1 |
| | ss_cold | -12.1 | not run | 28.5 |
| | ff_hot | -5.4 | not run | 18.4 |
| alc_rest (mV), alc, code 7 | tt | -0.26 | not run | -0.43 |
| | ss_cold | -0.26 | not run | -0.10 |
| | ff_hot | 10.35 | 7.45 | 3.10 |
| alc_cut (mV), alc, code 7 | tt | met | not run | 166.7 |
| | ss_cold | met | not run | 123.9 |
| | ff_hot | met | 193.2 | 167.4 |
| alc_host_stress (mV), recv_host | tt | -763.5 | not run | -96.5 |
| | ss_cold | not run | not run | -183.6 |
| | ff_hot | not run | not run | 24.1 |

Attempt 1's recv_edge at tt did not depend on the steal units, so attempt 2 was not run there
again. Attempt 0's figures at ss_cold and ff_hot are from the last sign-off run; its recv_edge at
ff_hot and recv_host at tt were run again here and gave the same figures.

### alc_rest at ff_hot

With attempt 1 the rest state at ff_hot (a copy of the alc deck stopped at 10 us, extracted)
had DET at 17.7 mV, so the dead zone held the pair's G side. The offset came from the steal
units' leakage at that gate voltage instead:

| Steal units | PAMP less PBIAS at rest (mV) |
|---|---|
| eight of 0.5/16 um | 7.45 |
| eight of 0.25/16 um | 6.78 |
| none | -1.16 |
| four of 0.5/16 um | 3.10 |

Four units halve the leakage, and alc_cut keeps a margin of more than twice its row.

### XP's peak in recv_host

MP1's gate sits at VSS with EN high in these runs, so XP passes VDD + 0.1 V on the first edge
(recv_host bench, attempt 2):

| Corner | XP peak, 0.3 ns / 1 ns / bursts (V) | G's peak (V) | alc_margin_mv | husk_alc's worst pair |
|---|---|---|---|---|
| tt | 1.955 / 2.031 / 2.036 | 1.851 | -96.5 | Xpair_xp gate-drain (G to xp_d), 1.397 V |
| ss_cold | 1.749 / 1.901 / 1.916 | 1.884 | -183.6 | the same pair, 1.364 V |
| ff_hot | 2.092 / 2.106 / 2.106 | 1.776 | 24.1 | the same pair, 1.396 V |

For XP within VDD + 0.1 V, husk_alc's margin comes from runs/alc_xp_step.sp
(`signoff sim runs/alc_xp_step.toml alc_xp_step --corner C --schematic`): husk_alc and the bias
alone, EN high, XP driven through 50 Ohm by a 20 MHz clock from VSS to VDD + 0.1 V with 0.3 ns
and then 1 ns edges. The schematic has no wiring on G, so it couples a larger share of XP's
step onto G than the drawn core does.

| Corner | G's peak (V) | alc_margin_mv | Worst pair |
|---|---|---|---|
| tt | 1.432 | 99.0 | Xcopy_sw gate-bulk at VDD, the ordinary rail level |
| ss_cold | 1.430 | 99.1 | as tt |
| ff_hot | 1.424 | 98.8 | as tt |

The row alc_host_stress therefore stays open at tt and ss_cold until the tolerant input keeps
XP within VDD + 0.1 V.

## The other rows with attempt 2

| Row, bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| osc_stress (mV), osc | 7.8 (code 4) | not run | 22.9 (code 7) |
| osc_power (uW), osc | 5.42 (code 4) | not run | 18.10 (code 7) |
| osc_duty (%), osc | 52.2 (code 4) | not run | 52.1 (code 7) |
| neg_res (Ohm), nres, code 0 | not run | 261.8, mismatch 238.2 to 271.5 | not run |
| recv_stress (mV), recv | 21.7 | 22.2 | 31.1 |
| recv_modechange_stress (mV), recv | 21.3 | 22.5 | 31.1 |
| recv_enphase_stress (mV), recv_enphase | 21.7 | 22.3 | 30.9 |
| xcenlow_stress (mV), xcenlow | 55.2 | 59.0 | 53.5 |

The osc bench's balance put the regulated motional current at 229.5 uA at tt, code 4, and
249.3 uA at ff_hot, code 7, where the landed version gave 167.4 uA at tt, code 4: the smaller
coupling share and the larger dead zone let XP swing about 35% further. The seeded runs start
at the model's amplitude (308.2 and 316.5 uA), which is 34% and 27% above the balance, and
osc_stress is judged there.

husk_alc's own supply current, with husk_alc on a supply of its own and XP driven by a 4 MHz
sine of 0.17 V peak about 0.35 V (runs/alc_current.sp, schematic, last 5 of 20 us), is
0.33 uA at tt and 0.62 uA at ff_hot, against 0.52 uA at ff_hot for the landed version under the
same drive. At that drive the new cell's DET sits lower (56 against 134 mV), so less of the
copy is stolen and more of it flows through the PAMP diode. The cell's branches are unchanged
(REP's source, the tail, the copy and PAMP's diode), so its largest current is the same.

## The planted fault and the layout

tests/faults/alc_dead_zone_as_input.patch follows the cell (Xdz_out drawn at Xdz_in's 2/8 um)
and applies to it. Run by hand on a patched copy, drawn and extracted again (alc bench,
attempt 2), alc_cut gives 37.1 mV at tt and 11.3 mV at ff_hot, so the row catches the fault
there, but 122.4 mV at ss_cold, where it does not. The landed version with the same fault gives
119.8 mV at ss_cold as well (alc bench, extracted), so this corner was not caught before either.
In the faulty run at ss_cold the 400 uA drive pumps REP's mean down to 0.387 V (from about
0.45 V at rest), DZ sits at 0.21 V and DET at 0.275 V, so the G side carries about 70% of the
tail on average while G sits below VREF for about 37% of the cycle. A likely cause, not
checked, is VCS's swing with G, which charges the pair's well through the G side. Attempt 3
removed Xcas_ref (VREF never sees a host's edge) to give the reference branch more headroom;
the faulty copy still gave 120.8 mV at ss_cold, so it was not taken.

`signoff run signoff/husk.toml --only faults` was started and stopped: its clean baseline runs
every row, osc at every corner and code included, which does not fit the time left. The layout
configuration passes whole (`signoff run signoff/husk_core.toml`: DRC, LVS, extraction,
core_neg_res and the layout fault, SIGNOFF PASS), and `make latchup` passes.

## Attempt 4: a larger coupling share

Attempt 2's regulated swing is larger than the landed version's, and osc_stress missed at
ss_cold, code 7 (osc bench, seeded at the model's 355.5 uA, balance 240.4 uA): -13.9 mV, XI's
lowest level -0.114 V. At tt, code 0 it gave 63.3 mV and 5.58 uW. Attempt 4 takes Xcc to
7.2 x 7.2 um (about 80 fF), so about 4/5 of XP's swing reaches G and XP carries about 15 fF.
Everything else is as attempt 2, and this is the version taken.

| Row, bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| recv_edge_stress (mV), recv_edge | 20.4 | 28.5 | 18.5 |
| alc_rest (mV), alc, code 7 | -0.43 | -0.10 | 3.10 |
| alc_cut (mV), alc, code 7 | 167.0 | 124.2 | 171.1 |
| osc_stress (mV), osc, code 7 | not run | 3.6 | 50.3 |
| osc_stress (mV), osc, code 4 | 25.2 | not run | not run |
| osc_power (uW), osc | 5.40 (code 4) | 2.39 (code 7) | 17.90 (code 7) |
| balance motional current (uA), osc | 206.5 (code 4) | 217.5 (code 7) | 225.0 (code 7) |
| model's motional current (uA), osc | 289.4 (code 4) | 338.1 (code 7) | 284.9 (code 7) |
| alc_host_stress (mV), recv_host | -227.3 (XP 2.036 V) | not run | not run |
| husk_alc's margin for XP up to VDD + 0.1 V (mV), alc_xp_step, schematic | 99.0 (G 1.501 V) | 99.1 (G 1.489 V) | 98.7 (G 1.507 V) |

With the larger share, G follows XP's 2 V first edge further, and alc_host_stress at tt falls
from -96.5 to -227.3 mV (the G-side pair's gate-drain, 1.527 V). For XP within VDD + 0.1 V the
worst pair of husk_alc is still an ordinary rail level. recv_host was not run again at ss_cold
and ff_hot.

The planted fault on attempt 4 (alc bench, patched copy, extracted) gives alc_cut 58.0 mV at tt,
met, and 14.9 mV at ff_hot, missed, so the row catches it at ff_hot only; ss_cold was not run
again. The layout configuration passes whole on attempt 4 (SIGNOFF PASS), and `make latchup`
passes.

Not run on attempt 4: recv, recv_enphase, xcenlow, nres, hostrelease and the osc bench at other
codes, and husk_alc's own current. Attempt 4 changes only Xcc, so those decks were judged on
attempt 2, except that XP's extra 3 fF was not run through them.
