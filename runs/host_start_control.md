# host_start_stress and host_burst_stress: the tolerant input's control

Rows host_start_stress and host_burst_stress of the project's own configuration: at least
0 mV. The recv_host bench starts a 20 MHz clock of 0 to 2xVDD at XI with EN high and the host
memory clear (0.3 ns and 1 ns edges), and sends bursts 6 us apart. The stress extractor judges
every device under xdut. The landed core gives -783.0, -842.6 and -743.9 mV (start) and
-779.1, -841.0 and -697.5 mV (burst) at tt, ss_cold and ff_hot, extracted, because MP1's gate
sits at VSS with EN high and XP follows the edge to about 2 V.

The three attempts below all keep MP1 off until a crystal sine runs. RUN, a new signal of the
tolerant input, is high only with EN high, no host in the memory and husk_alc cutting the DAC
by more than two thirds (PAMP against PBIAS through a pair of 2/16 um units). MP1's gate follows
GATE_LOW, which sits at VDD while RUN is low and falls through the weak pull-down while RUN is
high. The squarer's coupling capacitor is bypassed while RUN is low, so a host's first edge lifts
SQIN with XP and not 1.5 V past it. Every run is on the schematic netlist at tt.

| Attempt | What changed | host_start_stress | host_burst_stress | alc_host_stress | Worst device, and the row it breaks |
|---|---|---|---|---|---|
| 1 | A copy of the gate circuit (SENSE, SENSE_LOW, its refresh and pull-down) detects XI above VDD for the keeper's arming and the host memory, since GATE_LOW now sits at VDD while no sine runs | -767.4 mV | -728.3 mV | +3.4 mV | SENSE's switch, gate-source 2.07 V: SENSE_LOW sits at VSS when the first edge comes, as GATE_LOW did before |
| 2 | The copy replaced by a detector of XP (an inverter with two NMOS thresholds under its NMOS, trip 0.85 V at ss_cold, 0.95 V at tt, 1.05 V at ff_hot by dc sweep) that arms the keeper and sets the host memory | -235.9 mV | -234.0 mV | +12.9 mV | amplifier NMOS gate-source 1.53 V: the detector carries too little current to arm the keeper within the edge, so XP rides the bootstrap to 1.5 V. recv_stress -11.9 mV (detector's inverter kicked by XP) and recv_modechange_stress -247.5 mV (boost driver, drain-source 1.55 V) |
| 3 | The keeper stays armed with EN high, and three diode-connected NMOS (4/0.13 um) under the keeper detector's input device lift its trip to 0.86, 0.96 and 1.06 V; shorted with EN low. The keeper's detector sets the host memory. recv_host also runs every case with XCEN low | -147.8 mV | -109.8 mV | +98.3 mV | KEEPB kicked to 1.45 V by XP's rise, since the level-shifted stack conducts only tens of nA near its trip. With EN high and a host the keeper never fires, so the host memory is never set and RUN rises on husk_alc's response to the host: recv_modechange_stress -336.9 mV (MP1's gate switch, 1.64 V, with GATE_LOW pulled down while XI is high); recv_stress +19.8 mV |

Attempt 3's burst figure comes from a run in which the bench's XCEN change for the second pair
of bursts failed (a vector read from the wrong plot), so XCEN was low for both bursts after the
first microsecond; the start figure covers both XCEN states. The figures of attempt 3 were read
with the project's stress extractor from the run's raw files.

None of the three meets the rows, and attempts 2 and 3 miss rows that the landed core meets,
so the core keeps the landed tolerant input. What the attempts show:

- MP1 held off until a sine runs works as planned for the squarer and husk_alc: with the
  capacitor bypassed, alc_host_stress goes from -355.1 to +98.3 mV at tt (schematic).
- Every detector of XI above VDD built from the gate circuit has a device between XI and a
  node at VSS when the first edge comes. A detector of XP cannot tell a host from the sine
  quickly enough: the sine's tops reach 0.68 V at ss_cold, so the trip must sit above them,
  and a stack of thresholds there carries only nA. A comparator of XP against a held reference
  near 0.5 V (a diode-connected NMOS at about 100 nA with a 1 pF MOS capacitor) is the next
  candidate; it still needs KEEPB restored to a full logic level and a host memory that is
  set while the keeper holds XP at VDD.

## The squarer's input with XCEN low

A core with the landed tolerant input and the squarer's input self-biased while XCEN is low
(the HOLD device removed, the NAND's XCEN input alone holding XC low), drawn and extracted
(DRC, LVS and core_neg_res pass, and the project's LU.b script passes), was also run. It is not
the core of this commit. XP's peak in recv_host was the same with XCEN high and low (tt: 1.955
and 1.955 V at 0.3 ns edges, 2.030 and 2.032 V at 1 ns edges), so the squarer no longer moved
the bootstrap's share of the edge (DR24).

| Row | Bench | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| host_start_stress, XCEN high and low | recv_host | -796.2 mV | -846.9 mV | -745.2 mV |
| host_burst_stress, XCEN high and low | recv_host | -786.9 mV | -846.8 mV | -697.4 mV |
| alc_host_stress | recv_host | -227.0 mV | -296.7 mV | -120.6 mV |
| xcenlow_stress | xcenlow | 54.9 mV | 58.7 mV | 51.2 mV |
| recv_duty_2x, recv_duty_1x | recv | 50.90%, 50.37% | 50.80%, 50.14% | 51.03%, 50.51% |
| recv_stress, recv_modechange_stress | recv | 21.6 mV, 21.0 mV | 21.5 mV, 21.6 mV | 31.0 mV, 30.9 mV |
| recv_edge_stress | recv_edge | 20.2 mV | 28.4 mV | 18.3 mV |
| neg_res | nres | 362.3 Ohm | 261.7 Ohm | 507.6 Ohm |

Every figure in this table is on that extracted core. Not run on it: recv_enphase,
hostrelease, startup, padleak, alc and osc (codes 0 and 7). It was not taken into the core
yet, because the recv_host bench with its XCEN-low copies took about 15 minutes a corner on a
loaded machine, against 133 s without them, which CI's 30 minutes cannot hold beside the rest.
