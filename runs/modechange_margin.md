# recv.modechange_margin_mv

Row recv_modechange_stress of the project's own configuration: at least 0 mV. The recv bench raises EN for 1 us during the 2xVDD host clock, and the
stress extractor judges every device under xdut. All runs are on the schematic netlist, with
the tolerant input as committed.

| Attempt | What changed | tt | ss_cold | ff_hot | Worst device where it fails |
|---|---|---|---|---|---|
| 1 | squarer AC-coupled through 0.5 pF, mode from EN | -17.5 | 28.3 | -99.4 | squarer input SQIN, pumped above VDD by the full-swing XP |
| 2 | 0.5 pF MIM from SQIN to VSS, always connected | 61.0 | -402.3 | 65.4 | ss_cold: MP1 gate-source on the first edge, XP slowed by 0.5 pF in receive mode |
| 3 | the same divider, switched off with EN low | not run | -366.8 | 62.2 | ss_cold: MP1 gate-source at the first edge after EN rises, XP slowed by the divider |
| 4 | squarer mode taken from the tolerant input's receive signal, divider switched by it | 49.3 | 28.2 | 55.0 | passes, but the host memory settles at mid-rail in the operating point with EN high, and XC stopped in the oscillation run at tt |
| 5 | coupling and divider both 0.25 pF, switched by EN | 49.1 | -118.1 | 62.2 | ss_cold: MN1 drain-source 1.298 V; and the osc bench at ff_hot, code 7 read XC at 4.0045 MHz, off its row |

| 6 | attempt 1, with MP1's gate pull-up and pull-down following EN instead of the receive signal | -378.8 | -448.2 | -296.7 | MP1's gate is pulled to VSS between edges, so XP follows the next edge above VDD until Xtrack lifts the gate |

Attempt 6 is what stands. With the pull-up on the receive signal (attempts 1 to 5), the host
memory and MP1's gate formed a loop that held XP at VDD with EN high at ss_cold, and the
oscillator did not run (osc bench, ss_cold, code 0). The next step is a host-detect signal
from the tolerant input whose memory has one stable state with EN high and no host clock, so
that MP1's gate and the squarer can take their receive states whenever a host drives XI.
