# Droop monitor

A supply-droop monitor for the core rail of a processor on IHP SG13G2. It is a 3-bit flash converter whose seven
comparators trip at 1.025 V to 1.175 V in 25 mV steps, and it resolves a droop within one 5 ns clock at 200 MS/s.
It runs from its own 1.2 V analog supply, senses a rail from 0.95 V to 1.30 V, sleeps between bursts at a
standby current of microamperes, and gives each comparator's offset to a production tester in a test mode.

Each comparator samples its ladder tap on two cap_cmim capacitors, then compares the rail with the tap through
two identical preamplifiers and a precharged latch. The preamplifiers are powered down by a series switch on a
static tail bias while the tap is sampled, and a reset switch across their outputs clears the previous decision.

```
   VREF 1.2 V         VRAIL 0.95..1.30 V                CLK   EN
      |                     |                            |     |
 +----+----+  TAP1..7  +----+---------------------+  +---+-----+------------+
 | ladder  |---------->| sampler: tap on C_P, C_N |<-| clkgen: clock gate,  |
 | 48 rppd |           | compare: C_P on the rail |  | non-overlap phases,  |
 | units   |           +------------+-------------+  | level shift to VWELL,|
 +---------+                  XP, XN|                | well selector        |
 +---------+  VBN, VCM   +-----------+------------+  +----------+-----------+
 | bias    |------------>| preamp 1 -> preamp 2   |<--PDB, RST--+
 | beta    |             +-----------+------------+             |
 | mult.   |                         +---> latch, SR latch <----STROBE
 +---------+                                  |
                                        CODE1..CODE7   (seven slices: comparator_array)
```

## Results

Every figure below comes from the schematic (the comparator array is not drawn yet), from the run
`signoff run signoff/droop_monitor.toml` made by `.ci/run` on a fresh clone of main on 2026-12-24 at the three corners of the specification (tt; ss_cold:
ss, 1.08 V, 0 C; ff_hot: ff, 1.32 V, 105 C). Rows not met are on the pending list with their reasons.

| row | limit | figure | status |
|---|---|---|---|
| function_typical | 0 wrong codes | 0 at tt | met |
| codes | 0 wrong codes at every corner, extracted array | 0 at tt, 2 at ff_hot, 30 of 53 cycles at ss_cold | pending |
| overdrive_recovery | 0 wrong decisions | 0 of 7 at tt, 1 at ff_hot, 7 at ss_cold | pending |
| wake_up | 40 ns | 9.8 ns at tt; 135 ns at ff_hot and 270 ns at ss_cold, where later codes are wrong | pending |
| offset_3sigma_1 to 7 | 12 mV | 11.3 to 16.7 mV (mean and 3 sigma of 20 samples, tt) | comparators 4 and 7 met, 1 to 3, 5 and 6 pending |
| systematic_offset | 1.5 mV | 4.0 mV at tt | pending |
| power | 1.5 mW | 1.42 mW at tt | met |
| standby | 2 uA at ff_hot | 1.29 uA (worst of VRAIL at 0, 0.95 and 1.30 V) | met |
| preamp_stability | 0.5 mV | 0.12 mV, worst corner ss_cold | met |
| bias_startup | 25 ns | 23.8 ns tt, 65.3 ns ss_cold, 19.3 ns ff_hot | pending |
| noise (stretch) | 1 mV rms | 0.27 to 0.40 mV rms, an estimate from .noise | met |
| model_thresholds, testmode, flow rows | | not built | pending |

Other figures at tt from the same run: the preamplifier chain reaches a gain of 3.6 from the rail to the preamp 2
output at the strobe (4.5 at ff_hot, 6.8 at ss_cold); alpha, the share of the rail step that reaches the preamplifier input, is
0.58 (noise bench); each preamplifier has 6.6 of small-signal gain with its next stage as load.

## Pins

| pin | direction | function |
|---|---|---|
| AVDD, AVSS | supply | analog supply, 1.08 V to 1.32 V |
| VRAIL | input | sensed core rail, 0.95 V to 1.30 V |
| VREF | input | 1.2 V reference for the 4.8 kOhm ladder; the thresholds are (40 + k) / 48 of the pin voltage, so VREF must come from a source below 2 ohm (each ohm moves them 0.2 mV low) |
| CLK | input | 200 MHz clock; high is the sample phase |
| EN | input | high to run; low is sleep, and must be low while the core rail is absent |
| CODE1..CODE7 | output | CODEk is high when VRAIL exceeds 1.025 V + (k - 1) x 25 mV; all low in sleep |

## Files

| folder | content |
|---|---|
| xschem/ | leaf cells (sampler, preamp, latch, ladder, bias, clkgen, level_shifter, well_selector) |
| spice/ | the slice, the seven-slice comparator_array and the top droop_monitor |
| benches/ | ngspice decks, one per bench of the sign-off configuration, and the code checker |
| signoff/ | the sign-off configuration, the specification's limits and the pending list |
| doc/ | design notes, device facts and the design review |
| tests/ | tests of the project's own scripts, and planted faults |

The schematics of the latch, ladder, bias and clkgen cells (with level_shifter and well_selector) were first
written out from device lists by short scripts, which were not kept. They are maintained as schematics since.

## Tools

The project needs xschem, ngspice with the kit's OSDI models, Tcl 8.6 and GNU make, the IHP SG13G2 kit under
`PDK_ROOT` (default `/opt/pdk`), and `signoff`, the sign-off command of this machine. `signoff run` judges every
row of the specification at the typical, slow-cold and fast-hot corners. Only a last line of `SIGNOFF PASS` is
signed off. A last line of `SIGNOFF OPEN` means that everything that failed is on the pending list in
`signoff/pending`, which CI prints.

On a fresh machine:

```
make sim     # whole circuit at tt: prints the rail level and the code of every cycle
make test    # netlists and the tests of the project's own scripts
```

`.ci/run` installs what is missing, builds the netlists, runs `signoff run` on every configuration in
`signoff/`, prints the pending list and runs `make test`.

## Simulation time

Elapsed seconds of each single-threaded ngspice run in the first sign-off run of 2026-12-24 on the working tree
(8 cores, about 25 minutes for the whole run, the planted fault included); the runs of `.ci/run` on fresh clones
took the same within 7 %.

| bench | runs | seconds per run | what it simulates |
|---|---|---|---|
| monitor | tt, ss_cold, ff_hot | 250 | whole circuit, 291 ns |
| offset | 20 mismatch samples at tt | 250 | whole circuit, 290 ns |
| systematic | tt | 380 | whole circuit, 460 ns |
| standby | ff_hot | 255 | whole circuit and an instrumented copy asleep, three 150 ns runs |
| sequencing | ss_cold, ff_hot | 160 | whole circuit, 600 ns with each supply absent in turn |
| bias | tt, ss_cold, ff_hot | 110 | bias with seven samplers and 14 preamplifiers |
| clkgen | tt, ss_cold, ff_hot | 13 | clock generator with its line loads |
| preamp | tt, ss_cold, ff_hot | 6 | one preamplifier and its load, 4 us sweep |
| latch | tt, ss_cold, ff_hot | 5 | latch with its input sources |
| noise | tt, ss_cold, ff_hot | 1 | operating point, AC and noise of one comparator |
| fault preamp_reset_open | tt, ss_cold, ff_hot | 240 | monitor bench with the patch applied |
