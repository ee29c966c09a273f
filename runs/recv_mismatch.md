# Receive mode over mismatch

`signoff sim signoff/husk.toml recv --corner tt --samples 8 -j 2`, the recv deck on the
extracted core at e1dac64, the same cells as today (the cells.spice of every run is the extracted netlist), the nominal
run and eight fixed-seed mismatch samples at tt. Only tt was run.

| Figure | Nominal | Samples, lowest to highest | Sigma | Row |
|---|---|---|---|---|
| duty_2x_pct | 50.91 | 50.86 to 50.94 | 0.026 | recv_duty_mismatch_2x, 45 to 55 |
| duty_1x_pct | 50.37 | 50.35 to 50.39 | 0.014 | recv_duty_mismatch_1x, 45 to 55 |
| stress_margin_mv | 21.9 | 21.5 to 22.1 | 0.21 | recv_stress_mismatch, at least 0 |
| modechange_margin_mv | 21.4 | 21.0 to 21.6 | 0.25 | |
| supply_ua | 19.05 | 18.82 to 19.24 | 0.17 | |

Every sample meets the three rows. The duty moves by under 0.1 point because in receive mode
the squarer is a DC path with fast edges, so a threshold offset of some millivolts moves an
edge of a 1 ns host ramp by picoseconds only. The stress margin is set by the keeper's race on
the first edges, and mismatch moves it by under 0.5 mV.
