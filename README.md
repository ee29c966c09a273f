# HUSK

HUSK is a 4 MHz Pierce crystal oscillator macro for IHP SG13G2, built only from 1.2 V
sg13_lv devices. In oscillation mode (EN high) a current-starved CMOS inverter drives the
crystal between the XI and XO pads, and a squaring buffer turns the sine into the clock XC,
for under 25 uW at typical. In receive mode (EN low) the amplifier is off, XO is held at VSS,
and XI takes a host clock of 0 to VDD or 0 to 2xVDD. A single-path tolerant input keeps every
thin-oxide device within VDD + 100 mV in both modes, which the kit's DRC and LVS never check,
so the project carries its own per-device terminal-stress extractor.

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

RESULTS_TABLE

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
