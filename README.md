# HUSK

HUSK is a 4 MHz Pierce crystal oscillator macro for IHP SG13G2, built only from 1.2 V
sg13_lv devices. In oscillation mode (EN high) a current-starved CMOS inverter drives the
crystal between the XI and XO pads, and a squaring buffer turns the sine into the clock XC,
for under 25 uW at typical. In receive mode (EN low) the amplifier is off, XO is held at VSS,
and XI takes a host clock of 0 to VDD or 0 to 2xVDD. A single-path tolerant input is to keep every
thin-oxide device within VDD + 100 mV in both modes. The kit's DRC and LVS never check that,
so the project carries its own per-device terminal-stress extractor. The receive-mode row is
met; two cases of the design review, listed at the end, are still open.

```
            VDD  EN  TRIM[2:0]                       XCEN
             |    |     |                              |
 XI pad --+--[ husk_tolerant ]--XP--+--[ husk_amp ]--+-|------ XO pad
          |   MN1 blocking, keeper  |  starved inv.   | |
          |   MP1 in floating well  +--- RF (rhigh) --+ |
          |   well and gate switches|                   |
          |                         +--[ husk_squarer ]-+--> XC
      crystal                           AC-coupled NAND, inverter
      (board)                   [ husk_bias ] --> PBIAS to amplifier DAC and squarer
 XO pad --+                      beta multiplier with start-up
```

XP is the protected node: everything to its right sees at most VDD.

## Results

Every figure below comes from `signoff run signoff/husk.toml` on the schematic netlist (the
core is not drawn yet), with the estimated wire loads of cells/husk_core.spice. Where a row
runs at codes 0 and 7, the cell gives the one further from the limit's middle. The corners
are tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C) and ff_hot (1.32 V, 85 C).

| Row | Bench | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| neg_res, code 0 | nres | at least 175 Ohm | 362.8 | 263.6 | 522.7 |
| osc_power, code 4 | osc | at most 25 uW | 15.35 | | |
| osc_duty, codes 0 and 7 | osc | 40 to 60% | 52.69 | 53.07 | 54.90 |
| osc_duty_mismatch, code 0, 8 samples | osc | 40 to 60% | 51.57 to 55.70 | | |
| osc_frequency_typ, code 4 | osc | 3.998 to 4.002 MHz | 4.00064 | | |
| osc_frequency, codes 0 and 7 | osc | 3.998 to 4.002 MHz | 4.00068 | 4.00095 | 4.00088 |
| recv_duty_2x | recv | 45 to 55% | 51.06 | 50.68 | 51.19 |
| recv_duty_1x | recv | 45 to 55% | 50.36 | 50.00 | 50.51 |
| recv_stress, margin to VDD + 100 mV | recv | at least 0 mV | 49.6 | 28.1 | 62.5 |
| pad_leakage | padleak | at most 1000 nA | | | 66.9 |
| bias_startup | startup | at most 20 us | 0.49 | 0.33 | 0.73 |
| model_agreement | model | at most 15% | not built | | |
| jitter_estimate (stretch) | model | at most 50 ps | not built | | |
| xcenlow_stress (own row) | xcenlow | at least 0 mV | -129.7 | -107.3 | -169.2 |
| recv_modechange_stress (own row) | recv | at least 0 mV | -378.8 | -448.2 | -296.7 |

The last two rows are the project's own, from the design review, and are missed; see below.
The verdict of that run is SIGNOFF OPEN: everything that failed is listed in signoff/pending.

Other figures from the same run, printed by the benches but not judged: at tt, code 4 the
steady motional current is 326 uA, XI swings 484 mV around its DC level, and the residual of
the energy balance is 16 Ohm; the crystal alone shows -1.5 Ohm of numerical loss (a slight gain) under the same integration. In receive mode
the core draws 13.2 uA at tt with XO held at 4 mV. At ff_hot the pad current splits into MN1
4.4 nA, MP1 40 nA, switches 22.5 nA and ESD 0.003 nA. FNW's junction leakage is not included,
since the kit has no N-well to substrate diode model.

## Commands

| Command | What it does |
|---|---|
| `make sim` | the main job: the oscillation bench at tt, trim code 4, and the receive bench at tt, printing their figures |
| `make check` | installs the Python package, runs pytest, runs `signoff run` on every configuration in signoff/, and prints signoff/pending (the CI job) |

`make check` is the test command, and `.ci/run` calls it. `make test` runs pytest alone
(`python3 -m pytest -q tests`).

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command, required. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending |
| ngspice 45 | every bench, through `signoff` |
| IHP SG13G2 PDK under `$PDK_ROOT` | device models, bondpad, ESD diodes and the sg13g2_buf_4 load |
| Python 3 with numpy and pytest | the product code in husk/, the oscillation bench and the post scripts; installed by `python3 -m pip install -e '.[test]'` |
| make, patch | the Makefile, and the planted faults that `signoff` applies |

husk/raw.py is a short reader of our own for ngspice raw files. spicelib 1.6.4 reads
ngspice's binary real and complex plots and raises on data cut short, but it accepted a file
cut inside its header as a valid file with no vectors, checks a later plot only when that
plot is read, and brings in scipy and matplotlib. Our reader checks every plot's header and
size when the file is opened and raises on anything cut or garbled.

The kit's DRC deck, run by `signoff` once the core is drawn, checks the latch-up tie
distance (LU.b) and the wide-metal spacing rules, so the project keeps no second copy of
those rules.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block: husk_bias, husk_amp, husk_tolerant, husk_squarer, and husk_core, which wires them with estimated wire loads |
| benches/ | ngspice decks, the oscillation bench script, post scripts, and the shared bench models (crystal, pads, host clock, XC load) |
| husk/ | product code: the terminal-stress extractor, the negative-resistance calculator and the raw reader |
| tests/ | pytest tests, test decks in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the locked specification rows, the sign-off configuration and the pending list |
| doc/ | the design review table and the design failure notes |
| runs/ | records of attempts at rows not yet met |

## Not yet met or built

signoff/pending is the one list of what is open, and CI prints it. In short:

- The Python model is not built, so model_agreement has no bench, and the stretch row
  jitter_estimate waits for it.
- The core is not drawn: every row is judged on the schematic with estimated wire loads,
  and the layout fault, the core's own analog configuration and the extracted runs come
  with the drawing.
- The datasheet is not written.
- Two rows of the project's own configuration are missed on the schematic. In oscillation
  at code 7 the sine takes XI and XP below VSS, so several devices see up to VDD + 0.27 V
  (xcenlow_stress). With EN raised during a 2xVDD host clock, XP follows an edge above VDD
  and the squarer's input is pumped above VDD (recv_modechange_stress). The attempts are
  recorded in runs/.
- Two cases of the design review have no fix or bench yet: a disturbance that sets the
  tolerant input's host memory while oscillating, and a host clock that starts while EN is
  high.
- The crossing runs were made for the bias only.
