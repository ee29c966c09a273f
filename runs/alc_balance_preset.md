# Balance with and without husk_alc preset

The osc bench finds the transistors' amplitude by energy balance, with a cosine motional
current across the pins and C0 in place. With husk_alc in the core, a balance run that starts
from the operating point carries the code's full current until DET and PAMP have moved, and
XI's mean still has its class-C shift ahead of it, which RF brings in over 50 us and more. The
bench therefore presets DET, PAMP and the pins' means to the model's steady state.

## Final detector (XP's swing coupled onto REP)

The comparison at tt, code 7 of a preset balance against a 25 us balance with no preset was not
run on the final regulator. What was run:

- The osc bench at tt, code 4, extracted, on the version with the coupling behind a
  transmission gate and the pair's bulk on VDD: the preset balance runs at 202.4, 135.0 and
  172.9 uA read -4.4, 97.0 and 10.7 Ohm, with DET drifting 43.3, -2.4 and 29.2 mV over each
  7.5 us run, and settle the amplitude at 161 uA against the model's 202 uA.
- Balance runs at fixed motional currents, 60 us from the operating point with no preset, on
  the same version (schematic). DET reaches its level within 30 us and holds it to 60 us in
  every run, so the loop settles instead of latching:

| Corner, code | Im (uA) | R (Ohm) | XI lowest (V) | XI mean (V) | DET at 30 us / 60 us (V) |
|---|---|---|---|---|---|
| tt, code 0 | 120 / 140 / 160 | 72.3 / -4.0 / -9.8 | 0.115 / 0.058 / 0.045 | 0.289 / 0.262 / 0.277 | 0.154 / 0.153, 0.179 / 0.179, 0.193 / 0.193 |
| tt, code 7 | 130 / 150 / 170 | 116.6 / -6.5 / -12.3 | 0.118 / 0.069 / 0.055 | 0.306 / 0.287 / 0.302 | 0.169 / 0.168, 0.187 / 0.187, 0.198 / 0.198 |
| ss_cold, code 0 | 140 / 165 / 190 | 47.2 / -4.9 / -8.2 | 0.137 / 0.091 / 0.069 | 0.341 / 0.331 / 0.346 | 0.207 / 0.205, 0.239 / 0.238, 0.252 / 0.251 |
| ss_cold, code 7 | 150 / 175 / 200 | 82.7 / -6.0 / -11.1 | 0.141 / 0.099 / 0.076 | 0.358 / 0.354 / 0.367 | 0.225 / 0.223, 0.245 / 0.245, 0.255 / 0.255 |
| ff_hot, code 0 | 95 / 115 / 135 | 103.2 / 9.3 / -13.2 | 0.114 / 0.079 / 0.066 | 0.251 / 0.245 / 0.261 | 0.104 / 0.104, 0.126 / 0.126, 0.143 / 0.142 |
| ff_hot, code 7 | 105 / 125 / 145 | 184.4 / 47.0 / 11.0 | 0.124 / 0.087 / 0.072 | 0.275 / 0.268 / 0.282 | 0.116 / 0.116, 0.135 / 0.135, 0.149 / 0.149 |

## First detector (XP against a fixed VREF)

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
