# XI's absolute ratings

XI takes a host clock of 0 to 2xVDD on 1.2 V devices. MN1's gate sits at VDD, so by MN1 alone
XI could go from about -0.1 V to 2xVDD + 0.1 V before its gate-drain passes VDD + 100 mV. The
receive stress margin at exactly 2xVDD is only 20 to 40 mV, and other devices of the tolerant
input see part of any overshoot or undershoot too, so the rating below comes from runs of the
receive decks with the host's levels moved past the rails.

Every figure here is on today's tolerant input (cells at commit bcf9ef4, the same as e1dac64),
drawn and extracted by `make gds extracted`, and every run simulated that extracted netlist.
The tolerant input's control is being changed, so these runs must be repeated once it lands.
`make ratings` repeats all of them.

## Decks and runs

runs/ratings.toml includes signoff/husk.toml and adds the four 1.08 V crossings of
runs/crossings.toml (ff_hot_1v08, ss_bcs_cold_1v08, ff_wcs_hot_1v08 and ss_hot_1v08), where the
receive margins are smallest. With the three sign-off corners that makes seven. It sits
outside signoff/ because CI runs every configuration there.

| Deck | Derived from | Host clock | Figures |
|---|---|---|---|
| runs/ratings_recv.sp | the recv bench's 2xVDD run | 20 MHz, 1 ns edges, 50 Ohm | stress_margin_mv, duty_2x_pct |
| runs/ratings_edge.sp | the recv_edge bench | 20 MHz, 0.3 ns edges, then 5 ns edges, 50 Ohm | fast_margin_mv, slow_margin_mv, duty_fast_pct, duty_slow_pct |
| runs/ratings_board.sp | the recv_edge bench's fast run | 20 MHz, 0.2 ns edges, rsource and 5 nH of trace | stress_margin_mv, duty_pct |

The host's high level is vhost + overshoot and its low level is undershoot below VSS. Both
are parameters of the decks (0 by default) and are swept with `--at`. EN is low in every run.
Each deck also prints the host source's levels and XI's highest and lowest level
(xi_top_v, xi_bottom_v), and the stress margin comes from the benches' own post script, which
prints the worst device of each raw file in the run's post.log.

`make ratings` runs, two simulations at a time:

1. ratings_recv and ratings_edge at the seven corners with overshoot of 0, 10, 25, 50, 75 and
   100 mV (build/signoff/ratings_overshoot).
2. The same with undershoot of 25, 50 and 100 mV (build/signoff/ratings_undershoot).
3. ratings_board at tt and ff_hot with 50 and 150 Ohm (build/signoff/ratings_board).

The figures below come from one `make ratings` run with overshoot of 0, 10, 25 and 50 mV, and a
second `signoff sim` run of the same two decks at 75 and 100 mV
(build/signoff/ratings_overshoot_high). The target's defaults now hold all six values. Every
run is one nominal sample.

At zero overshoot and undershoot the decks repeat the benches. ratings_recv gives 21.9 and
31.2 mV at tt and ff_hot, the recv bench's figures on this core, and 23.0 mV at ss_cold
against the bench's 22.8 mV. ratings_edge gives -18.5, -33.4, 33.2 and 17.4 mV at ff_hot_1v08,
ss_bcs_cold_1v08, ff_wcs_hot_1v08 and ss_hot_1v08, as the recv_edge bench does at those
crossings (runs/crossings.md).

## Overshoot above 2xVDD

Stress margin in mV (VDD + 100 mV less the worst terminal pair of any device in the core)
against the host's level above 2xVDD:

| Corner | Edges | 0 mV | 10 mV | 25 mV | 50 mV | 75 mV | 100 mV |
|---|---|---|---|---|---|---|---|
| tt | 1 ns | 21.9 | 21.5 | 20.8 | 19.7 | 18.7 | -2.8 |
| tt | 0.3 ns | 20.4 | 20.2 | 20.1 | 19.8 | 7.5 | -5.8 |
| tt | 5 ns | 39.0 | 39.0 | 39.0 | 39.0 | 22.3 | -2.7 |
| ss_cold | 1 ns | 23.0 | 21.9 | 20.2 | 17.5 | 15.5 | -2.8 |
| ss_cold | 0.3 ns | 28.5 | 28.4 | 28.3 | 14.9 | 0.8 | -14.2 |
| ss_cold | 5 ns | 34.7 | 34.7 | 34.6 | 34.6 | 21.8 | -3.1 |
| ff_hot | 1 ns | 31.2 | 31.2 | 31.1 | 31.1 | 22.2 | -2.8 |
| ff_hot | 0.3 ns | 18.5 | 18.4 | 18.3 | 18.0 | 17.8 | -4.0 |
| ff_hot | 5 ns | 51.1 | 51.4 | 51.4 | 47.2 | 22.2 | -2.8 |
| ff_hot_1v08 | 1 ns | 39.9 | 39.5 | 39.0 | 38.1 | 22.4 | -2.6 |
| ff_hot_1v08 | 0.3 ns | -18.5 | -24.5 | -33.3 | -48.0 | -62.7 | -77.5 |
| ff_hot_1v08 | 5 ns | 52.0 | 52.2 | 52.2 | 47.4 | 22.4 | -2.5 |
| ss_bcs_cold_1v08 | 1 ns | 30.0 | 29.9 | 29.9 | 29.9 | 22.0 | -3.0 |
| ss_bcs_cold_1v08 | 0.3 ns | -33.4 | -40.7 | -50.6 | -64.8 | -80.6 | -96.4 |
| ss_bcs_cold_1v08 | 5 ns | 35.6 | 35.6 | 35.6 | 35.6 | 21.8 | -3.2 |
| ff_wcs_hot_1v08 | 1 ns | 28.1 | 27.6 | 26.9 | 25.9 | 22.9 | -2.1 |
| ff_wcs_hot_1v08 | 0.3 ns | 33.2 | 33.0 | 32.8 | 32.4 | 19.0 | -2.6 |
| ff_wcs_hot_1v08 | 5 ns | 50.3 | 50.3 | 50.1 | 47.9 | 22.9 | -2.1 |
| ss_hot_1v08 | 1 ns | 35.1 | 33.2 | 31.4 | 28.1 | 22.3 | -2.7 |
| ss_hot_1v08 | 0.3 ns | 17.4 | 11.9 | 4.1 | -10.3 | -24.3 | -38.0 |
| ss_hot_1v08 | 5 ns | 40.2 | 40.2 | 40.2 | 40.2 | 22.3 | -2.7 |

With 1 ns and 5 ns edges the margin hardly moves up to 50 mV, because the worst device at
2xVDD is not on XI. It is Xkeepb_na (gate on XP, which rides a few tens of millivolts above
VDD), Xend_na of the boost timing, or the series node capacitor Xgate_hold_c, depending on the
corner. The devices between XI and a node held near VDD take over as XI's top approaches
2xVDD + 0.1 V: MN1, the gate switch Xgate_sw (gate on XI, source on GATE_LOW) and MP1 (gate
against XP). At 100 mV every 1 ns run misses by 2.1 to 3.0 mV, because those nodes sit a few
millivolts below VDD.

With 0.3 ns edges the first edge sets the margin. XP lags XI by a few hundred picoseconds, so
MN1's drain-source carries any overshoot almost one for one. ff_hot_1v08 and ss_bcs_cold_1v08
miss at exactly 2xVDD (the recv_edge_crossings entry of signoff/pending), and ss_hot_1v08
falls from 17.4 mV to 4.1 mV at 25 mV and misses at 50 mV. At the other corners 0.3 ns edges
hold to 75 mV, with 0.8 mV to spare at ss_cold.

The largest overshoot run that holds is therefore 75 mV with 1 ns and 5 ns edges at every
corner (15.5 mV of margin left at ss_cold, 1 ns). The host's level then puts XI's top 75 to
79 mV above 2xVDD, the last few millivolts from the pad's ring on the fast edge.

## Undershoot below VSS

Stress margin in mV against the host's low level below VSS (the 0 mV column is the overshoot
sweep's first run):

| Corner | Edges | 0 mV | 25 mV | 50 mV | 100 mV |
|---|---|---|---|---|---|
| tt | 1 ns | 21.9 | 21.5 | 21.3 | -28.5 |
| tt | 0.3 ns | 20.4 | 18.7 | 16.9 | -29.1 |
| tt | 5 ns | 39.0 | 38.7 | 24.0 | -28.3 |
| ss_cold | 1 ns | 23.0 | 23.8 | 2.2 | -51.1 |
| ss_cold | 0.3 ns | 28.5 | 26.8 | 1.1 | -51.8 |
| ss_cold | 5 ns | 34.7 | 28.9 | 2.5 | -49.8 |
| ff_hot | 1 ns | 31.2 | 29.5 | 27.8 | 0.0 |
| ff_hot | 0.3 ns | 18.5 | 16.8 | 15.1 | 0.0 |
| ff_hot | 5 ns | 51.1 | 54.2 | 49.3 | 0.0 |
| ff_hot_1v08 | 1 ns | 39.9 | 40.2 | 38.8 | -6.8 |
| ff_hot_1v08 | 0.3 ns | -18.5 | -28.5 | -39.2 | -57.1 |
| ff_hot_1v08 | 5 ns | 52.0 | 51.5 | 43.9 | -7.3 |
| ss_bcs_cold_1v08 | 1 ns | 30.0 | 28.2 | 5.9 | -46.8 |
| ss_bcs_cold_1v08 | 0.3 ns | -33.4 | -41.1 | -47.1 | -61.5 |
| ss_bcs_cold_1v08 | 5 ns | 35.6 | 32.2 | 5.9 | -46.6 |
| ff_wcs_hot_1v08 | 1 ns | 28.1 | 27.8 | 27.9 | -10.3 |
| ff_wcs_hot_1v08 | 0.3 ns | 33.2 | 31.6 | 30.1 | -10.7 |
| ff_wcs_hot_1v08 | 5 ns | 50.3 | 49.4 | 40.5 | -11.1 |
| ss_hot_1v08 | 1 ns | 35.1 | 36.6 | 21.5 | -31.3 |
| ss_hot_1v08 | 0.3 ns | 17.4 | 9.0 | 1.2 | -32.1 |
| ss_hot_1v08 | 5 ns | 40.2 | 39.6 | 21.1 | -31.6 |

The undershoot rating is not MN1's. XP follows XI below VSS through MN1, and the boost switch
Xboost_a, whose source sits at VDD between host edges, then sees VDD plus the undershoot
between drain and source. It is the worst device at 100 mV in every run but those at ff_hot
and the 0.3 ns runs at ff_hot_1v08 and ss_bcs_cold_1v08, and it sets the margin at 50 mV
where that is smallest (ss_cold: 2.2 mV at 1 ns, 1.1 and 2.5 mV at 0.3 and
5 ns). At ff_hot and 100 mV the margin is exactly 0.0 mV, set by MN1's gate-drain at the
start of the run with XI held at -0.1 V.

The largest undershoot run that holds is 50 mV at every corner and edge but the 0.3 ns runs
at ff_hot_1v08 and ss_bcs_cold_1v08, which miss at 0 mV. The margin left at 50 mV is small
(1.1 mV at ss_cold with 0.3 ns edges, 1.2 mV at ss_hot_1v08), so 75 mV, which was not run,
would miss there.

## Board note runs

The host drives XI through its own source resistance, the board trace and the bond wire, and
the pad's capacitance closes a series resonator. With 5 nH of trace, 2 nH of bond wire and
about 1.3 pF at the pad (1 pF of package, the ESD diode and the core), L is 7 nH and
sqrt(L/C) is about 73 Ohm. Critical damping needs at least 2 sqrt(L/C), about 150 Ohm. At
100 Ohm the damping factor is 0.68 and the step still overshoots by about 5% (0.14 V on
2.64 V), and at 50 Ohm by about 30%.

runs/ratings_board.sp drives a 2xVDD host with 0.2 ns edges through the source resistance
and 5 nH into the XI pad (EN low, 20 MHz, 400 ns, the step held to 20 ps):

| Corner | Source | Pin highest | Pin lowest | XI highest | XI lowest | Stress margin | Worst device | XC duty |
|---|---|---|---|---|---|---|---|---|
| tt | 50 Ohm | 2.866 V | -0.404 V | 2.888 V | -0.463 V | -388.4 mV | MN1, gate-drain 1.688 V | 50.15% |
| tt | 150 Ohm | 2.400 V | 0.000 V | 2.400 V | 0.000 V | 29.5 mV | Xend_na, gate-drain 1.271 V | 50.36% |
| ff_hot | 50 Ohm | 3.173 V | -0.432 V | 3.163 V | -0.499 V | -443.4 mV | MP1, gate-drain 1.863 V | 50.10% |
| ff_hot | 150 Ohm | 2.640 V | 0.000 V | 2.640 V | 0.000 V | 31.2 mV | Xend_na, gate-drain 1.389 V | 50.44% |

The pin is the package side of the bond wire. With 150 Ohm neither the pin nor XI moves past
the host's own levels by as much as a millivolt, and the margin is that of the recv bench at
ff_hot (31.2 mV) and better than it at tt (29.5 against 21.9 mV), because the slower edge at
the pad helps the first edge. With 50 Ohm XI rings about 0.5 V past both rails.

## Not run

- EN high with a host clock. The rating assumes EN low, and a 2xVDD host with EN high is
  outside the specification's receive runs and still missed (host_start_stress,
  host_burst_stress).
- Edges between 0.3 ns and 1 ns, and between 1 ns and 5 ns. The rating holds only for the
  edges run.
- Undershoot of 75 mV, overshoot between 75 and 100 mV, the other four crossings of runs/crossings.toml (at 1.32 V, where the
  margins at 2xVDD are larger) and mismatch samples.
- The 150 Ohm board case at ss_cold and at the crossings, and trace lengths other than 5 nH.
- The schematic netlist. Every figure is extracted.

## Datasheet draft: absolute ratings at XI

This section is written for doc/datasheet.md. The figures are on today's tolerant input and
must be run again (`make ratings`) once its control changes.

### Absolute ratings

| Parameter | Min | Max | Condition | Runs |
|---|---|---|---|---|
| XI level, host clock with EN low | -50 mV | 2xVDD + 75 mV | 1 ns and 5 ns edges through 50 Ohm, 20 MHz | ratings_recv and ratings_edge at the sign-off corners and the four 1.08 V crossings, extracted |
| XI level, 0.3 ns edges | not rated | not rated | ff_hot_1v08 and ss_bcs_cold_1v08 miss at exactly 2xVDD | ratings_edge, extracted |
| Host clock level with EN high | | VDD | a host clock above VDD must be applied only with EN low | host_start_stress and host_burst_stress missed (recv_host, extracted) |

The levels are the host's, overshoot and undershoot included, at its source behind 50 Ohm
(XI itself rang up to 4 mV past them on 0.3 ns edges). Every device of the core then stays
within VDD + 100 mV. The levels were run at 1 ns edges (a 20 MHz
clock of 0 to 2xVDD, ratings_recv) and at 5 ns edges (ratings_edge). With 0.3 ns edges the
rating holds at tt, ss_cold, ff_hot and ff_wcs_hot_1v08 for the same levels, at ss_hot_1v08
only for 25 mV of overshoot, and at ff_hot_1v08 and ss_bcs_cold_1v08 not even at exactly
2xVDD. The rating is narrower than MN1's own -0.1 V and 2xVDD + 0.1 V, because the boost
switch sees XP follow XI below VSS and the first fast edge puts XI's overshoot across MN1's
drain and source.

### Board note

A host clock must reach XI through a source resistance of at least 150 Ohm (in the driver or
in series on the board) for 5 nH of trace, with 2 nH of bond wire and about 1.3 pF at the
pad. That is 2 sqrt(L/C) for the 7 nH total, so the trace, bond wire and pad are critically
damped and XI does not ring past the host's levels. With 0.2 ns edges and 5 nH of trace, 50
Ohm rings XI to 2.89 V and -0.46 V at tt and to 3.16 V and -0.50 V at ff_hot, 388 to 443 mV
past the limit, while 150 Ohm keeps XI within a millivolt of 0 V and 2xVDD with 29.5 and 31.2
mV of margin (ratings_board, tt and ff_hot, extracted). A longer trace needs more, 2
sqrt((L_trace + 2 nH) / 1.3 pF).

These runs were made on the core before the tolerant input's EN-low memory and restore were
added, and have not been repeated on today's core.
