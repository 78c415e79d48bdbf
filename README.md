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

RESULTS_TABLE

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
