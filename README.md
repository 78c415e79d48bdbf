# Droop monitor

A supply-droop monitor for the core rail of a processor on IHP SG13G2. It is a 3-bit flash converter whose seven
comparators trip at 1.025 V to 1.175 V in 25 mV steps, and it resolves a droop within one 5 ns clock at 200 MS/s.
It runs from its own 1.2 V analog supply, senses a rail from 0.95 V to 1.30 V, sleeps between bursts at a
standby current of microamperes, and gives each comparator's offset to a production tester in a test mode.

Each comparator samples its ladder tap on two cap_cmim capacitors, then compares the rail with the tap through
two identical preamplifiers and a double-tail latch. The preamplifiers are powered down by a series switch on a
static tail bias while the tap is sampled, and a reset switch across their outputs clears the previous decision.
The reset is held into the compare phase until after the clock's falling edge, so the preamplifiers integrate
neither the switching of the sampling capacitors nor a rail that is still settling as the compare switches close.

```
   VREF 1.2 V         VRAIL 0.95..1.30 V                CLK   EN
      |                     |                            |     |
 +----+----+  TAP1..7  +----+---------------------+  +---+-----+------------+
 | ladder  |---------->| sampler: tap on C_P, C_N |<-| clkgen: clock gate,  |
 | 48 rppd |           | compare: C_P on the rail |  | RC phase delays,     |
 | units   |           +------------+-------------+  | level shift to VWELL,|
 +---------+                  XP, XN|                | well selector        |
 +---------+  VBN, VCM   +-----------+------------+  +----------+-----------+
 | bias    |------------>| preamp 1 -> preamp 2   |<--PDB, RST--+
 | beta    |             +-----------+------------+             |
 | mult.   |                         +---> double-tail latch <--STROBE
 +---------+                                  |
                                        CODE1..CODE7   (seven slices: comparator_array, drawn)
```

## Cycle

Every phase is drawn from the rising clock edge. Times are from the CLK pin through half its swing to where each
switch really turns on or off, from the clkgen bench on the schematic at tt, ss_cold and ff_hot in brackets (`signoff sim signoff/droop_monitor.toml
clkgen`, 2026-12-24).

| event | time (ns) |
|---|---|
| STROBE rises, latch decides the previous compare phase | 0.09 (0.14, 0.06) |
| compare switches off | 0.56 (0.90, 0.40) |
| preamplifiers off and reset; equaliser, VCM and sample switches on | 0.64 to 0.71 (1.01 to 1.15, 0.47 to 0.51) |
| VCM switches off | 1.03 (1.24, 0.96) |
| preamplifiers awake | 1.15 (1.22, 1.04) |
| equaliser off: the sampling instant | 1.57 (1.79, 1.54) |
| sample switches off, STROBE falls | 1.70 (2.00, 1.62) |
| compare switches on, C_P takes the rail and C_N keeps the tap | 1.90 (2.33, 1.76) |
| preamplifier reset released, after the clock's falling edge | 3.14 (3.51, 2.95) |
| next STROBE | 5.09 (5.14, 5.06) |
| CODE valid, 20 fF on each CODE pin | at most 0.8 after CLK rises; exceeded at ss_cold for 5 mV inputs (see codes under Results) |

## Results

Figures come from `.ci/run` on a fresh clone of main at eba7b4a on 2026-12-25 (`signoff run` on both configurations), at the
three corners of the specification (tt; ss_cold: ss, 1.08 V, 0 C; ff_hot: ff, 1.32 V, 105 C). The view is
named in each row: the whole circuit runs with the extracted comparator array, and the offset rows stay on the
schematic slices as the specification sets them. Rows marked own are the project's rows from the design review. Rows not met are on the pending list with their reasons.

| row | limit | figure | view | status |
|---|---|---|---|---|
| function_typical | 0 wrong codes | 0 at tt | extracted array | met |
| codes | 0 wrong codes, every corner | 0 at tt and ff_hot; 2 at ss_cold (comparator 7 at +5 mV just later than 0.8 ns, comparator 1 after cycles at 1.105 V) | extracted array | pending |
| overdrive_recovery | 0 wrong decisions | 0 of 7 at tt and ff_hot; 1 of 7 at ss_cold, a late code | extracted array | pending |
| wake_up | 40 ns | 9.7 ns at tt and ff_hot with the rail held at 1.105 V; 135 ns at ss_cold, where a later code is late. With the rail at 1.080 V the first code after enable is wrong at tt, so the wake-up is longer there | extracted array | pending |
| offset_3sigma_1 to 7 | -12 to 12 mV | mean - 3 sigma from -7.1 to -3.7 mV, mean + 3 sigma from 6.0 to 10.9 mV (20 samples at tt; the same to 0.1 mV with the KLU solver that the bench now uses, `signoff sim` of that deck) | schematic | met |
| systematic_offset | 1.5 mV | 0.69 mV (comparators from -0.32 to +0.69 mV) at tt | extracted array | met |
| power | 1.5 mW | 1.66 mW at tt (1.14 mW ss_cold, 2.60 mW ff_hot) | extracted array | pending |
| standby | 2 uA at ff_hot | 1.88 uA (worst of VRAIL at 0, 0.95 and 1.30 V) | extracted array | met |
| sleep_entry_codes (own) | 0 codes high | 0 at every corner, with STROBE high or low as enable falls | schematic slices | met |
| sleep_entry_current (own) | 2 uA, settled | 1.82 uA at ff_hot, 0.09 uA at tt, 0.06 uA at ss_cold, 600 ns after the entry | schematic slices | met |
| preamp_stability | 0.5 mV | 0.18 mV, worst corner ss_cold | schematic | met |
| bias_startup | 25 ns | 20.6 ns, worst corner tt (16.6 ns ff_hot) | schematic | met |
| noise (stretch) | 1 mV rms | 0.27 to 0.40 mV rms, an estimate from .noise | schematic | met |
| array codes (comparator_array) | 0 wrong codes, every corner | 0 at tt and ff_hot, 1 at ss_cold | extracted array | pending |
| model_thresholds, testmode, flow rows | | not built | | pending |

The comparator array is DRC-clean in the kit's KLayout deck, matches its schematic in netgen (463 devices, 29
ports), and shows no violation of LU.b or the wide-metal spacing in the own measure. Its area is 15781 um2. At
ss_cold the drawn latch is the slowest part: extracted, it takes 631 ps from STROBE to OUT, against 370 ps on the
schematic (scratch deck of 2026-12-24, +-25 mV inputs), so comparator 7 at +5 mV settles 0.79 ns after CLK in the array bench and just
after 0.8 ns in some cycles of the monitor bench. The one wrong code of the array bench at ss_cold is comparator 1
reading high 5 mV below its threshold after cycles at +80 mV, the front-end memory of the reset_residue row.

The offset budget per stage, from `make offset-budget` (schematic slices at tt, the kit's mismatch on in one stage
at a time, three seeds, run of 2026-12-24), is 2.35 mV rms at the rail for preamp 1, 0.81 mV for the latch,
0.78 mV for preamp 2, 0.10 mV for the ladder and 0.06 mV for the sampler, 2.61 mV root sum of squares. Preamp 1
dominates (design notes, offset budget).

Other figures from the same run. The preamplifier chain reaches a gain of 6.3 from the rail to the preamp 2 output
at the strobe at tt (5.2 at ss_cold, 7.2 at ff_hot) with its 40 uA tails, and alpha, the share of the rail step
that reaches the preamplifier input, is 0.59 at tt (noise bench). The latch gives CODE 0.43 to 0.74 ns after CLK
over the corners for +-2 mV inputs on the schematic, the slowest at ss_cold. The one-slice recovery bench decides
5 mV correctly after 150 mV and 200 mV of the opposite sign at every corner, and the planted fault with the preamp
reset open is caught there. With each supply absent in turn the largest junction forward bias is 0.25 V and the
largest pin current 1.96 uA (sequencing bench at ss_cold and ff_hot). The reset residue is 2.7 mV at tt.

Sleep entered from a run with every code high leaves every code low 10 ns after enable falls, with STROBE high
or low at the entry (sleep bench on schematic slices, same run). For about 30 ns after enable falls the clock
generator keeps the VCM switches on, so the bottom plates settle on AVSS instead of floating. The monitor then
draws 2.40 uA 100 ns after an entry at ff_hot (0.36 uA at tt, 0.55 uA at ss_cold) and 1.82 uA 600 ns after it.

## Crossings

`make crossings` runs the block benches once at the crossings of the specification's ranges, on the schematic.
The table gives the runs of 2026-12-24: the clock generator from the first crossing run, the bias from its run
after the start-up work, and the latch, preamp, ladder and recovery from a run of the tree that `.ci/run` checked.
The sleep bench was run at ss_cold_passives_bcs alone, on 2026-12-25 with the clock generator's sleep hold (a
scratch run of the committed deck). No other bench has been run at the crossings since that hold was added.
Failures are on the pending list.

| crossing | devices, supply, temperature, passives | what the benches showed |
|---|---|---|
| ss_cold_high | ss, 1.32 V, 0 C, wcs | phases hold (sampling instant 1.65 ns, compare phase 3.09 ns); latch 0.49 ns clock to code; recovery 0 errors; bias start-up 23.2 ns |
| ff_hot_low | ff, 1.08 V, 105 C, bcs | sample and compare switches overlap by 0.40 ns and the compare-on gap is 87 ps: the clock generator fails here; latch 0.49 ns; recovery 0 errors; bias 14.9 ns |
| ff_hot_passives_wcs | ff, 1.32 V, 105 C, wcs | sampling instant 1.99 ns, compare phase 2.84 ns, every gap holds; latch 0.44 ns; recovery 0 errors; bias 21.4 ns |
| ss_cold_passives_bcs | ss, 1.08 V, 0 C, bcs | the wake delay fires before the preamplifiers power down, so neither PDB nor BOT switches: the clock generator fails here; latch 0.72 ns; recovery 0 errors; bias 20.9 ns; after sleep entry with every code high, 0 codes high and 0.06 uA settled |

The preamplifier's hysteresis stays between 0.11 and 0.16 mV and the ladder's tap error under 0.25 mV at every
crossing.

## Pins

| pin | direction | function |
|---|---|---|
| AVDD, AVSS | supply | analog supply, 1.08 V to 1.32 V |
| VRAIL | input | sensed core rail, 0.95 V to 1.30 V |
| VREF | input | 1.2 V reference for the 7.2 kOhm ladder; the thresholds are (40 + k) / 48 of the pin voltage, so VREF must come from a source below 2 ohm (each ohm moves them about 0.15 mV low) |
| CLK | input | 200 MHz clock, high for 2.5 ns; high is the sample phase, and the falling edge ends the preamplifier reset |
| EN | input | high to run; low is sleep, and must be low while the core rail is absent |
| CODE1..CODE7 | output | CODEk is high when VRAIL exceeds 1.025 V + (k - 1) x 25 mV; all low in sleep. Valid 0.8 ns after CLK rises with 20 fF on the pin, later at ss_cold for 5 mV inputs |

## Files

| folder | content |
|---|---|
| xschem/ | leaf cells (sampler, preamp, latch, ladder, bias, clkgen, level_shifter, well_selector) |
| spice/ | the slice, the seven-slice comparator_array and the top droop_monitor; slice_loaded adds estimated local wires for the benches that stay on the schematic |
| layout/ | the Magic script that draws the comparator array, and the script that renders its picture |
| benches/ | ngspice decks, one per bench of the sign-off configurations, the code checker, and the crossings configuration |
| scripts/ | the own measure of two of the kit's layout rules, the offset budget runner, and the device-facts runner |
| signoff/ | the two sign-off configurations, the specification's limits and the pending list |
| doc/ | design notes, device facts, the design review and the layout picture |
| tests/ | tests of the project's own scripts, and planted faults |

The schematics of the latch, ladder, bias and clkgen cells (with level_shifter and well_selector) were written out
from device lists by short scripts, which were not kept. They are maintained as schematics since.

## Comparator array

![comparator array](doc/comparator_array_layout.png)

The seven slices are drawn by `layout/comparator_array.tcl` in Magic from kit devices and abut at a 26.6 um pitch,
191.8 um by 82.3 um in all, with a grounded minimum-width poly line along each end of the array. Each preamplifier
pair and the latch input pair are common-centroid with dummies, and C_P and C_N sit side by side with the same
surroundings. The script checks its device table against the schematic netlists and stops on any difference.
`signoff/comparator_array.toml` judges DRC (the kit's KLayout deck), LVS (netgen) and the codes of the extracted
array. `scripts/kit_rules.py` measures LU.b (every part of an N+ area outside a well within 20 um of a substrate
tie) and the spacing beside wide metal lines on the built array (`make kit-rules`). Its tests type out small
layouts and run in `make test`.

## Tools

The project needs xschem, ngspice with the kit's OSDI models, Magic, netgen, KLayout with its Python module
(`$PYTHON_EXE`), Tcl 8.6 and GNU make, the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), and `signoff`,
the sign-off command of this machine. `signoff run` judges every row of the specification at the typical,
slow-cold and fast-hot corners. Only a last line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN`
means that everything that failed is on the pending list in `signoff/pending`, which CI prints.

On a fresh machine:

```
make sim         # whole circuit at tt with the extracted array: the rail level and the code of every cycle
make test        # netlists and the tests of the project's own scripts
make layout      # the comparator array's GDS in build/layout
make kit-rules   # the own measure of LU.b and the wide-metal spacing on it
make crossings   # each block's shortest bench at the crossings of the specification's ranges
make offset-budget  # each stage's share of the offset at tt
make power-split    # each block's current asleep and power running, at tt
```

`.ci/run` installs what is missing, builds the netlists and the layout, measures the kit rules, runs `signoff run`
on the two configurations one after the other, each with as many jobs as `nproc` gives, prints the pending
list and runs `make test`.

## Simulation time

Elapsed seconds of each single-threaded ngspice run in the `.ci/run` of 2026-12-25 on a fresh clone of eba7b4a,
on two cores (`taskset -c 0,1`), with the configurations one after the other, two runs at a time. The whole of
`.ci/run` took 94 minutes, against the 30 minutes aimed at: 6 minutes for the drawn array and 87 for the whole
circuit, whose runs add up to 170 minutes. A six-core run of the same tree, started beside it on the other cores
of the machine, took 46 minutes. The offset bench has solved with KLU since that run, which took about a fifth off
its runs in a separate `signoff sim`.

| bench | runs | seconds per run | what it simulates |
|---|---|---|---|
| offset | 20 mismatch samples at tt | 161 to 259 | seven schematic slices on the real ladder, bias and clock generator, 87 ns |
| systematic | tt | 1496 | whole circuit with the extracted array, 362 ns |
| monitor | tt, ss_cold, ff_hot | 432 to 505 | whole circuit with the extracted array, 291 ns, reltol 1e-3 |
| sleep | tt, ss_cold, ff_hot | 354 to 373 | whole circuit on seven schematic slices, 813 ns with two sleep entries |
| sequencing | ss_cold, ff_hot | 378 to 545 | whole circuit, 500 ns with each supply absent in turn |
| bias | tt, ss_cold, ff_hot | 158 to 226 | bias with seven samplers and 14 preamplifiers |
| array | tt, ss_cold, ff_hot | 165 to 194 | extracted array on the schematic ladder, bias and clock generator, reltol 1e-3 |
| standby | ff_hot | 176 | whole circuit, three 60 ns sleeps |
| recovery | tt, ss_cold, ff_hot | 67 to 76 | one slice on the real ladder, bias and clock generator, 101 ns |
| preamp | tt, ss_cold, ff_hot | 16 to 21 | one preamplifier and its load, 4 us sweep |
| clkgen | tt, ss_cold, ff_hot | 16 to 20 | clock generator with its line loads |
| latch | tt, ss_cold, ff_hot | 10 | latch with its input sources |
| noise | tt, ss_cold, ff_hot | 3 to 6 | operating point, AC and noise of one comparator |
| fault preamp_reset_open | tt, ss_cold, ff_hot | 134 in all | recovery bench with the patch applied |

The seconds are from the run folders' file times, so they include ngspice's start and the bench's own output.
Magic draws the array in under 2 s. In this run the extraction check took 7 s and netgen's LVS 7 s, and the layout
fault (the latch's substrate ties dropped) was caught by the own rule script in 2 s.
