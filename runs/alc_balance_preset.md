# Balance with and without husk_alc preset

The osc bench finds the transistors' amplitude by energy balance, with a cosine motional
current across the pins and C0 in place. With husk_alc in the core, a balance run that starts
from the operating point carries the code's full current until DET and PAMP have moved, and
XI's mean still has its class-C shift ahead of it, which RF brings in over 50 us and more. The
bench therefore presets DET, PAMP and the pins' means to the model's steady state.

The preset balance could not be run. On the schematic the model bench finds no regulated
steady state at tt, ss_cold or ff_hot (code 0, DET has no balance short of the DAC's cut-off
above 102.8, 139.8 and 56.7 uA), so the osc bench has nothing to preset and stops at its model
step. The runs below use the balance's arrangement without presets, at a fixed motional
current, for 200 us. R is the balance's 2 P / Im^2 over the last 12 cycles before each time.

| Run (osc balance arrangement, tt, schematic) | Time | XI mean (V) | XI lowest (V) | DET (V) | PAMP (V) | R (Ohm) |
|---|---|---|---|---|---|---|
| code 7, 185 uA, no preset | 25 us | 0.382 | 0.111 | 0.172 | 0.833 | 95.9 |
| code 7, 185 uA, no preset | 200 us | 0.260 | -0.010 | 0.224 | 0.993 | -14.4 |
| code 7, 140 uA, no preset | 25 us | 0.388 | 0.188 | 0.034 | 0.769 | 451.4 |
| code 7, 140 uA, no preset | 200 us | 0.369 | 0.170 | 0.092 | 0.773 | 422.4 |
| code 0, 120 uA, no preset | 200 us | 0.182 | 0.008 | 0.236 | 0.996 | -5.3 |
| code 0, 90 uA, no preset | 200 us | 0.348 | 0.218 | 0.018 | 0.768 | 199.8 |

At 185 uA, code 7, a 25 us balance reads 95.9 Ohm, and R crosses Rm near 30 us, which is where
a 30 us balance would put the amplitude. The same run carries on until the DAC is cut off. DET
drifts 52 mV between 25 us and 200 us, and XI's mean 122 mV. A balance of 25 or 30 us without
presets therefore reads a point on the way to the latch, not a steady state.
