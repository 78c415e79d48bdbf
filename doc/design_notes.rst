Droop monitor design notes
==========================

Device facts
------------

The thin-oxide devices sg13_lv_nmos and sg13_lv_pmos were characterised with the kit's PSP103 models at the
three project corners before any block was sized. The decks are in benches/devices and are run by
``tclsh scripts/device_facts.tcl``. Every figure below comes from the run of 2026-12-23. The corners change the
process section and the temperature only (tt at 27 C, ss_cold at 0 C, ff_hot at 105 C).

Threshold voltage against length
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The threshold is taken at a constant drain current of 100 nA x W/L, in the linear region (\|Vds\| = 0.05 V) and
in saturation (\|Vds\| = 1.2 V), with source and bulk grounded. The devices are 10 um wide in one finger.

.. table:: sg13_lv_nmos threshold (V), W = 10 um (``tclsh scripts/device_facts.tcl``, 2026-12-23)

   ========  ======  ======  ======  ======  ======  ======  ======  ======
   corner    region  0.13    0.18    0.25    0.35    0.5     1       2
   ========  ======  ======  ======  ======  ======  ======  ======  ======
   ss_cold   lin     0.483   0.417   0.366   0.327   0.297   0.258   0.230
   ss_cold   sat     0.422   0.363   0.317   0.283   0.258   0.225   0.202
   tt        lin     0.410   0.343   0.292   0.255   0.227   0.192   0.169
   tt        sat     0.338   0.281   0.237   0.207   0.184   0.156   0.139
   ff_hot    lin     0.297   0.227   0.176   0.140   0.115   0.084   0.065
   ff_hot    sat     0.213   0.153   0.110   0.082   0.062   0.039   0.026
   ========  ======  ======  ======  ======  ======  ======  ======  ======

.. table:: sg13_lv_pmos threshold magnitude (V), W = 10 um (``tclsh scripts/device_facts.tcl``, 2026-12-23)

   ========  ======  ======  ======  ======  ======  ======  ======  ======
   corner    region  0.13    0.18    0.25    0.35    0.5     1       2
   ========  ======  ======  ======  ======  ======  ======  ======  ======
   ss_cold   lin     0.539   0.500   0.476   0.459   0.447   0.433   0.426
   ss_cold   sat     0.472   0.460   0.448   0.438   0.430   0.420   0.415
   tt        lin     0.448   0.429   0.411   0.397   0.385   0.371   0.364
   tt        sat     0.379   0.387   0.382   0.374   0.367   0.357   0.352
   ff_hot    lin     0.316   0.315   0.305   0.293   0.283   0.270   0.263
   ff_hot    sat     0.240   0.267   0.269   0.264   0.258   0.248   0.243
   ========  ======  ======  ======  ======  ======  ======  ======  ======

Lengths are in um. At W = 1 um the NMOS threshold is 25 to 45 mV higher and the PMOS threshold within 12 mV of
these values. The reverse short-channel effect is strong in the NMOS, whose linear threshold at ss_cold falls
from 0.48 V at 0.13 um to 0.30 V at 0.5 um. The PMOS falls by only 0.09 V over the same range. Note that the
process specification quotes 0.50 V for a 10/0.13 um NMOS, about 90 mV above the constant-current figure used
here, so the two definitions must not be mixed.

Off current against length
~~~~~~~~~~~~~~~~~~~~~~~~~~

The off current is taken with Vgs = 0 and \|Vds\| = 1.32 V at ff_hot, per um of width, for one finger of 1 um and
of 10 um. It contains the channel, junction and gate components of the drain current.

.. table:: Off current at ff_hot (nA/um) (``tclsh scripts/device_facts.tcl``, 2026-12-23)

   ==============  ======  ======  ======  ======  ======  ======  ======
   device          0.13    0.18    0.25    0.35    0.5     1       2
   ==============  ======  ======  ======  ======  ======  ======  ======
   nmos, W = 1     3.7     8.7     15.9    22.2    25.4    22.6    15.5
   nmos, W = 10    7.2     17.3    31.4    42.8    47.9    41.3    28.0
   pmos, W = 1     8.2     2.6     1.5     1.0     0.74    0.43    0.26
   pmos, W = 10    6.4     2.0     1.1     0.76    0.56    0.34    0.21
   ==============  ======  ======  ======  ======  ======  ======  ======

At tt the same devices leak 0.003 to 0.8 nA/um, and at ss_cold under 0.05 nA/um.

Threshold mismatch against area
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each size is drawn from the kit's mismatch section (mos_tt_mismatch) with 100 fixed seeds, and the threshold is
taken at 100 nA x W/L with \|Vds\| = 0.05 V. Two seeds give different draws, and one seed repeats exactly. The
figure includes the width and length mismatch of the model as well as its threshold term.

.. table:: One-device sigma(Vth) at tt (mV) (``tclsh scripts/device_facts.tcl``, 2026-12-23)

   ============  ===========  ===========  ===========
   W x L (um)    area (um2)   nmos         pmos
   ============  ===========  ===========  ===========
   1 x 0.13      0.13         10.5         6.85
   2 x 0.5       1            3.92         2.29
   4 x 1         4            2.04         1.14
   8 x 1         8            1.34         0.87
   16 x 0.5      8            1.53         0.76
   ============  ===========  ===========  ===========

A least-squares fit of sigma = A_VT / sqrt(W L) gives A_VT = 3.81 mV um for the NMOS and 2.44 mV um for the
PMOS. The sigma of a pair difference is sqrt(2) times the one-device figure.

Preamplifier operating points
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The preamplifier devices were biased at their own currents with \|Vds\| = 0.3 V.

.. table:: Preamplifier devices (``tclsh scripts/device_facts.tcl``, 2026-12-23)

   ====================================  ========  ==========  ==========  ==========
   device, current                       figure    ss_cold     tt          ff_hot
   ====================================  ========  ==========  ==========  ==========
   tail 8/0.5 ng=2, 50 uA                Vgs (V)   0.469       0.409       0.329
   tail 8/0.5 ng=2, 50 uA                gm/Id     12.6        11.9        9.8
   pair 24/0.5 ng=6, 25 uA               Vgs (V)   0.364       0.295       0.191
   pair 24/0.5 ng=6, 25 uA               gm/Id     22.6        20.8        16.9
   diode load 8/0.5 ng=2, 15 uA          Vsg (V)   0.563       0.506       0.418
   diode load 8/0.5 ng=2, 15 uA          gm/Id     11.8        11.2        9.9
   ====================================  ========  ==========  ==========  ==========

Consequences for the plan
~~~~~~~~~~~~~~~~~~~~~~~~~

Switches that must conduct at mid-rail (the VCM switches, the equaliser and the preamplifier reset) should be
NMOS of 0.5 um or longer, where the ss_cold threshold is 0.30 V or less, against 0.48 V at minimum length.
Leakage-critical NMOS stay at minimum length, because an NMOS of 0.35 to 1 um leaks five to seven times more at
ff_hot. The figures contradict the plan in two places. A minimum-length NMOS leaks 4 to 7 nA/um at ff_hot, not the
tens of nA/um (near 40 nA/um) assumed in the standby budget, so that budget is conservative for NMOS. The PMOS
behaves the other way, with minimum length the leakiest at 8 nA/um and 0.18 um already three times lower, so
PMOS devices that are off in sleep should be 0.18 um or longer. The NMOS A_VT matches the 3.9 mV um in the offset
budget, while the PMOS figure is 2.44 mV um against the 2.2 mV um assumed, so the PMOS load terms grow by about
10%. The diode load Vsg at ss_cold is 0.563 V, above the 0.53 V limit of the plan's headroom budget.

Simulation cost
~~~~~~~~~~~~~~~

The CPU time per simulated nanosecond sets the length of every whole-circuit bench. One slice (sampler, two
preamplifiers and the latch with its phases from sources) costs 0.16 CPU s/ns with the maximum time step left at
the print step of 5 ps, 0.060 s/ns with a 20 ps print step and 0.042 s/ns with a 100 ps maximum step (scratch
decks, tt). The whole circuit costs 0.85 CPU s/ns in the monitor bench (291 ns in 248 s, tt, 50 ps maximum step)
and 0.82 s/ns in the systematic bench (460 ns in 379 s), in the first sign-off run of 2026-12-24 on the working tree. That is 1.7 times the
plan's 0.5 s/ns. Device evaluation takes 83 % of it, at about 2.7 ms per Newton iteration for the 2213 equations
of the top level (scratch run with ``.options acct``), so the benches were shortened rather than the tolerances
loosened: the offset staircase takes 4 mV steps and starts 37 ns after enable, and every deck sets its maximum time step.

With the extracted array every whole-circuit bench became about four times slower, and CI no longer fitted two
cores. The monitor and array benches therefore run at a relative tolerance of 1e-3, which they set in their decks.
They judge code timing, and against 1e-4 they read the same code errors, recovery errors and wake-up time at each
corner (0, 0 and 9.72 ns at tt; 3, 1 and 239.7 ns at ss_cold; 0, 0 and 9.735 ns at ff_hot) and the same tap 1
threshold and array errors, while power read 1.659 mW against 1.651 mW at tt and the reset residue 2.73 mV
against 2.94 mV. A monitor run at tt took 580 s against 1383 s (scratch copies of the decks of the sign-off run
of 23d468a, one core each, on the loaded 8-core machine). The benches that measure thresholds or sleeping
currents keep 1e-4. At 1e-3 an offset sample's thresholds moved by 0.1 to 0.4 mV, the standby current read
1.835 uA against 1.872 uA and the sequencing pin current 1.911 uA against 1.947 uA at ff_hot.

Offset budget
~~~~~~~~~~~~~

``make offset-budget`` takes the offset bench's decks at tt and runs each one with the kit's mismatch left on in a
single stage (``mm_ok=0`` on every other device), three seeds a stage, seven comparators each. A stage's share is
the rms of its thresholds less those of the copy without mismatch, so the latch and preamp 2 are already referred
to the rail through the gain in front of them.

   ==========  ==================  ==================
   stage       rms at the rail     largest of 21
   ==========  ==================  ==================
   preamp 1    2.35 mV             4.12 mV
   latch       0.81 mV             1.87 mV
   preamp 2    0.78 mV             1.38 mV
   ladder      0.10 mV             0.26 mV
   sampler     0.06 mV             0.13 mV
   sum         2.61 mV (rss)
   ==========  ==================  ==================

Preamp 1's pair and loads dominate, so a smaller offset needs a larger preamp 1 pair or more gain in its
load, not a better latch. The latch's own input offset, 7.4 mV at one sigma, divided by the chain's gain at the
strobe (7.9 at tt in the monitor bench, extracted array) gives 0.94 mV, close to the 0.81 mV found here. Without mismatch the
thresholds sit 1.31 to 1.68 mV above their ideal values. The whole slices on the same decks read 1.6 mV rms over
two seeds, and 2.0 to 2.8 mV over the 20 samples of the offset rows in the sign-off run. Figures from
``make offset-budget`` of 2026-12-24 at 18:06 UTC, schematic slices on the offset bench's own rail feeds, tt.

Design failures
---------------

Each failure met while the first whole circuit was brought up, with its cause and the fix taken. Runs are
``signoff sim signoff/droop_monitor.toml BENCH --corner tt`` on the schematic unless a scratch deck is named.

Floating C_N kicked its tap
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first whole-circuit run put every threshold 5 to 25 mV low. C_N was switched between two tap-side switches,
so its top plate floated in the non-overlap gap while the bottom plates were released, followed them down by about
45 mV, and dumped that charge into the tap when the compare switch closed. The tap dipped 75 mV at the start of the
compare phase, XP - XN swung 39 mV the wrong way, and preamp 2 was still on the wrong side at the strobe. C_N is
now held on its tap through a copy of the sample switch that is always on.

Hard-wired C_N sampled an error
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With C_N tied straight to the tap, the common-mode drop of the bottom plates at the sampling instant pulled the
tap down, and the two top plates followed it through unequal source resistances. XP - XN was -10 mV when the
equaliser opened. The always-on switch gives both plates the same resistance to the tap, and the sampled residue
fell to 0.7 mV (scratch deck from the monitor bench, rail held at 1.030 V).

Rail step at the start of the compare phase
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the rail stepping 3.4 ns after the clock edge, 0.95 V to 1.180 V, the compare switch closed while the rail
was still rising. The preamplifiers swung 180 mV towards the old level and were still there at the strobe, so
comparator 7 read low with the rail 5 mV above its threshold. The positive-feedback load gives each preamplifier a
time constant near 1.8 ns, about the length of the compare phase. Steps 0.35 ns earlier, just after the sampling
instant, decide correctly. This is left open: a rail that moves at the start of the compare phase is decided one
clock late, and a faster preamplifier is part of the corner work.

A 9.6 kOhm ladder settled too slowly
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Doubling the ladder to halve the drop in the reference feed made every comparator trip 3 mV early. The common-mode
drop of the bottom plates at the sampling instant pulls each tap down by up to 70 mV through C_N, and with 9.6 kOhm
the tap was still recovering halfway through the compare phase, when the slow preamplifiers had already moved. The
ladder was returned to 4.8 kOhm.

Wider sampler switches
~~~~~~~~~~~~~~~~~~~~~~

Doubling the VCM and equaliser switches to 10 um, to settle the bottom plates faster after a large overdrive, made
every comparator trip about 5 mV late and left 6 mV of XP - XN when the equaliser opened, from their larger
channel charge (scratch run of the monitor bench, tt). Doubling the preamplifier reset switch as well changed
nothing more. The 5 um switches were kept, and the residue after the 155 mV and 275 mV cycles is still up to
0.56 mV at tt.

Operating point at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~

The operating point of the sleeping whole circuit failed at ss_cold ("timestep too small" in the transient
operating point), which voided the monitor run there. The monitor bench now starts from all nodes at zero and lets
the circuit sleep for 21 ns before enabling it.

Systematic staircase too narrow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first systematic bench stepped 0.5 mV over +-2.5 mV around each threshold. Comparators 1 to 3 trip more than
2.5 mV late, so their codes rose only in the next comparator's window and read 22.8 mV. The staircase now spans
+-5 mV in 1 mV steps.

Reference feed resistance
~~~~~~~~~~~~~~~~~~~~~~~~~

With 20 ohm in the VREF feed the 250 uA ladder current lowered the VREF pin by 4.7 mV and every threshold by about
4 mV, which left less than 1 mV of the 5 mV overdrive at the top comparators. Thresholds are now defined against
the VREF pin, as for any ratiometric ladder, and the benches feed VREF through 2 ohm, which is a bond wire and a
short trace. The datasheet requirement is a VREF source below 2 ohm.

Clock generator
~~~~~~~~~~~~~~~

The first clock generator was three to four times too slow: chains of minimum inverters loaded by their taps ran at
about 100 ps a stage, and a level shifter with 0.3 um cross-coupled PMOS made the non-overlap loop 0.4 ns long. A
short wide delay line, a buffered inverting level shifter, and CLK fed straight into the compare-request and
RSTB/PDB gates fixed the speed. VWELL dipped 64 mV on 4.8 pF when SAMPB and COMPB switched; 9.4 pF and a 12 um AVDD
switch bring it to 39 mV at tt. Sub-cell symbols must be referenced as ``xschem/NAME.sym`` from the project root,
or xschem reports them missing and exits with status 10.

Bias generator
~~~~~~~~~~~~~~

A 2 pF VBN reservoir let the tail current rise 8.7 % at 3.15 ns when the 14 tails switched (design review R1); 6 pF
gives 2.8 %. An 8 pF VCM reservoir made the enable-step start-up 77 ns, because the tails' Vds follows VCM. An
NMOS drain switch on the VBN follower capped its drain at EN - Vt and stretched the ss_cold start-up beyond 100 ns;
a PMOS switch brought tt from 52 ns to 39 ns. An 8 um follower overshot VBN by 45 mV with only the 6 uA load to
pull it back.

In the whole circuit VCM carries the 14 bottom plates and preamp 1 gates, about 10 pF, so the 25 uA replica
settled with a time constant near 30 ns and VCM was still 30 mV low 80 ns after enable. A self-timed wake boost
now runs three more replica tails and wider replica loads for the first nanoseconds, with a 4 um follower and a
25 uA pull-down on VBN. Three problems came with it: VCM crept 20 mV after the boost until the boost loads were
made lighter, a large timer device coupled into the beta multiplier for tens of nanoseconds until it was made
small and latched, and the start-up node was dragged to -0.25 V through the kick device's gate until a 4x4 um
MIM held it. Start-up is now 23.8 ns at tt and 19.3 ns at ff_hot, but 65.3 ns at ss_cold, where the core itself
starts late (bias bench, sign-off run of 2026-12-24 by ``.ci/run`` on a fresh clone).

Latch
~~~~~

At ss_cold, 1.08 V, the StrongARM's internal nodes stall near 0.55 V where both devices are barely on, and the
+-2 mV cycles resolve 0.94 to 0.96 ns after STROBE, past the 1.0 ns check. A wider input pair (8 um) removes the
errors at 19.6 uW per latch at tt against a budget of 16 uW. This is left open for the corner work.

Bench mechanics
~~~~~~~~~~~~~~~

Several ngspice behaviours cost runs. A ``par()`` expression in ``.meas`` creates a hidden source whose node is not
kept under an explicit ``.save``, so explicit B sources are used. ``.meas ... at=`` does not take another
measure's result, and ``find`` with a differential ``v(a, b)`` does not parse, so ``find ... when`` and explicit
difference sources are used. A deck parameter such as ``vdd`` inside a ``.meas param`` expression fails on the
second evaluation with "insertnumber: fails", so those expressions use measured values only. A ``.tran`` whose
maximum step defaults to the print step ran four times slower than one with a maximum step of 50 ps. Under
``ngspice -b`` a ``run`` in a control block simulates the circuit a second time after the batch run, which had
doubled the monitor bench, so whole-circuit decks start their transient from the control block and carry no
``.tran`` card, and their measures are control-block ``meas`` commands. ``eq`` is an
operator in the control language, so ``v(eq)`` cannot be written with ``wrdata``.

With the bias of the start-up work the standby bench ran past sign-off's default limit of 30 minutes a run on a
loaded machine, and the whole-circuit benches were given 45 and then 60 minutes. The ``.ci/run`` of 2026-12-25 took
60 minutes on 8 cores, its single-threaded runs added up to about 390 minutes, and a run on two cores was stopped
after 29 minutes with two of its 51 runs done. The benches were then cut to what they judge.

The standby bench simulates one monitor. It had carried a second copy of the monitor on sense sources and an awake
run for the power of each block, which took 37 minutes. Each of its three sleeps (VRAIL at 0, 0.95 and 1.30 V,
clock running, EN low) starts from the operating point at its rail and lasts 60 ns, and the current is averaged
from 30 to 60 ns. The first clock edges draw extra current from AVDD that dies out within 30 ns at ff_hot. The
three totals are 1.8717, 1.8155 and 1.7589 uA against 1.8726, 1.8153 and 1.7590 uA over the last 50 ns of 150 ns
sleeps (ff_hot, extracted array, scratch run against the ``.ci/run`` of 2026-12-25), and a run takes under 3 minutes.
At tt a tail of 5 to 9 nA is left at 60 ns, so the bench reads 0.034 uA where 150 ns sleeps read 0.029 uA. The
current and power of each block now come from the power_split bench, which no row reads and ``make power-split``
runs at tt. At ff_hot its figures are within 0.25 % of the old instrumented copy, and at tt it gives 0.20 mW for
the ladder, 0.10 mW for the bias, 0.57 mW for the clock generator and 0.76 mW for the array, 1.64 mW in all
(extracted array, scratch run).

In the sequencing bench AVDD is absent for 100 ns instead of 200 ns. That case starts from the operating point,
and its pin currents are flat after 40 ns. The reference-absent and rail-absent cases follow a ramp, and their
currents still drift 190 ns after it, so each keeps 200 ns. The largest forward bias is 0.2200 V at ss_cold and
0.2476 V at ff_hot and the largest pin current 1.0897 uA and 1.9474 uA, against 0.2200 V, 0.2478 V, 1.0897 uA and
1.9465 uA in the 600 ns bench (extracted array, scratch runs). A run takes about 6.5 minutes instead of 11.

The offset bench ends at 87 ns, 0.4 ns after its last update, and printed the same 28 figures in every digit for
samples 1 to 4. The systematic bench moves the rail to the next comparator's threshold with the ninth update of
the previous one, since no decision follows that update, ends at 362 ns instead of 397 ns, and solves with KLU.
Its seven figures moved by less than 2 uV (worst 0.8128 mV against 0.8125 mV), and side by side the two decks
took 1268 s and 1600 s (tt, extracted array, scratch runs). An enable and search 5 ns earlier, a 200 ps maximum
step and KLU each moved c1_mv of offset sample 1 from 0.81 to 1.06 mV, because its decision at the 1.0 mV step had
a margin of about 22 uV at the rail, so any other time grid at reltol 1e-4 can flip it. Starting awake from the
operating point with the search at 25 ns saved 16 % and flipped one decision in each of samples 2 and 4 (0.12 and
0.25 mV). The offset bench now solves with KLU, which took 64 CPU minutes for the 20 samples against 81 in the
sign-off run of eba7b4a on a similarly loaded machine. Its mean + 3 sigma figures moved by -0.08 to +0.04 mV and
its mean - 3 sigma figures by less than 0.05 mV (``signoff sim`` of the offset bench with KLU, 20 samples, tt).

``.ci/run`` now runs the two configurations one after the other, each with as many jobs as ``nproc`` gives. On a
fresh clone of eba7b4a under ``taskset -c 0,1`` it took 94 minutes (6 for the drawn array, 87 for the whole
circuit, whose runs add up to 170 minutes), and on six cores beside it 46 minutes (runs of 2026-12-25, both exit
0 with both configurations SIGNOFF OPEN). That fits CI's 120-minute limit on two cores but not the 75 minutes
allowed there, nor the 30 minutes aimed at. The largest shares are the 20 offset samples (70 minutes), the systematic bench (25) and the three
monitor runs (23).

Corner work
-----------

Failures met while the corners and mismatch were closed. Scratch runs drive one slice, or the seven slices on
the real ladder and bias, with ideal phase sources at the cycle of the clock generator, so that the slice could
be studied before the clock generator was rebuilt. They are not part of the project.

Reset switch off at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the preamplifiers powered down, their outputs float up to about 0.7 V at ss_cold. The NMOS reset switch
then has 0.38 V of gate drive against a threshold near 0.48 V, and the 2 um PMOS has about 0.18 V of overdrive,
so 420 mV of preamp 1 output and 27 mV of preamp 2 output were left when the preamplifiers woke. A 5 mV input
after a -150 mV cycle then decided wrong (preamp 2 output 0.8 mV at the strobe). An 8 um PMOS clears the outputs
to under 2 mV within the reset phase, and the same input gives 35 mV at the strobe (scratch slice, ss_cold).

Bottom-plate edges at the sampling instant
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the VCM switches opening only 50 ps before the equaliser, the charge of both edges pulled XP and XN down by
up to 200 mV and the tap by 84 mV just as the equaliser opened. C_P and C_N followed the tap through switches of
unequal load, so XP - XN sampled -0.55 mV of error (scratch slice, ss_cold). Opening the VCM switches 0.35 ns
before the equaliser lets that transient settle first, and the sampled error fell to -0.06 mV.

Sample switch opening seen by the awake preamplifiers
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Between the sample switch opening and the compare switch closing, C_P's top plate floats, and the sample switch's
gate edge lifts it by about 45 mV. XP follows by about 30 mV for 0.1 ns. The final XP - XN is unaffected, since
the compare switch then forces the plate to the rail, but the preamplifiers are awake and integrate the transient,
which is worth a third of a 5 mV overdrive. Every comparator tripped 1.4 to 1.8 mV early (seven slices on the
real ladder, scratch). The preamplifier reset is now held until the compare switches have closed, and the error
fell to -0.5 to -0.6 mV. Releasing the reset 0.15 ns later spread it to -1.0 to -0.3 mV across the slices.

Quantised offset figures
~~~~~~~~~~~~~~~~~~~~~~~~

The first offset bench stepped the rail 4 mV a clock, so each threshold was known to +-2 mV and the 20-sample
spread was quantised. The systematic bench stepped 1 mV over +-5 mV around each threshold. Both now find each
threshold by successive approximation: each slice of the offset bench has its own rail feed, and the systematic
bench takes the comparators one after another on the shared rail. Nine decisions bound a threshold within
62.5 uV over +-32 mV. The offset bench simulates 87 ns instead of 290 ns, and the systematic bench 362 ns instead
of 460 ns.

VCM after the wake boost
~~~~~~~~~~~~~~~~~~~~~~~~

The offset and systematic searches cannot start earlier, because VCM is still settling. At tt the wake boost ends
31 ns after enable. The cycle average of VCM then falls from 0.687 V to 0.667 V (0.660 V in the whole circuit)
and recovers with a time constant of about 30 ns, so 79 ns after enable it is still about 10 mV below its running
level of 0.70 V. VBN is within 0.2 mV of its final value from 19 ns after enable, and every clock phase edge is
within 15 ps of its final time from the third cycle. The preamplifiers follow VCM: the thresholds of slices 1 and
4 of offset sample 1 fall by 0.14 mV between 39 and 74 ns after enable and by 4 uV in the following clock, and in
the whole circuit comparator 1 moves by about 0.12 mV at the rail over 39 to 79 ns (scratch copies of both decks
with every rail held at its ideal threshold, tt). The offset bench takes its last three decisions 69 to 79 ns
after enable, where the thresholds are within about 35 uV of their settled values. The drift is small against the
5 mV steps of the monitor bench's wake-up row. A boost that ends on VCM itself would remove it.

Clock generator spread
~~~~~~~~~~~~~~~~~~~~~~

Inverter chains spread 2.4 times between the corners (five stages took 0.17 ns at ff_hot and 0.42 ns at
ss_cold), so no chain could hold the sampling instant within 1.5 to 2.5 ns and close the compare switches by
2.45 ns at both. A plain RC with a half-supply detector spread 1.46 to 1.7 times. The delays are now an RC sensed
at an NMOS threshold against a weak pull-up, whose trip moves with Vtn and cancels most of the gate spread. The
sampling instant lands at 1.56, 1.61 and 1.84 ns (ff_hot, tt, ss_cold; clkgen bench). The same compensation
depends on temperature, so the crossings of slow devices at 105 C and fast devices at 0 C spread the window by
0.65 ns.

The inverting level shifter's slow edge took five gates (250 to 310 ps at ss_cold) on the sample-off and
compare-off paths. The shifter is now non-inverting, with its output NMOS driven from the input and the PMOS gate
pulled either way by the input, two gates an edge. A request that sensed the other switch's line at half the
supply read it as off before the switch was off (the compare switch turns off only at 0.99 V at ff_hot), and the
sample-on gap fell to 80 ps. The sense is now a VWELL-domain NAND whose narrow NMOS makes it trip near the
switch's own threshold.

The crossings found two more failures. With fast devices at 1.08 V, 105 C and low-resistance passives, the
compare switch turns off only 43 mV below VWELL, and BOT, EQ and COMPB all draw from VWELL at once, which dips
62 mV. COMPB crosses the switch's threshold 1.09 ns after the clock, after the sample request has tripped, and
the two switches overlap by 0.40 ns. With slow devices and low-resistance passives the wake delay fires before
the gate-delayed power-down begins, so the preamplifiers never power down.

A reworked clock generator was tried for both and for power, and it is not in the design. BOT and EQ came from
AVDD-domain inverters, SAMPB and COMPB from a two-inverter buffer whose output pair sat on VWELL in place of the
level shifters, the wake delay's pull-up was enabled only by the short delay and the end delay's only by the
wake, and the sense and driver devices were trimmed. Clkgen bench power at tt fell from 0.667 to 0.572 mW, against
0.334 mW for the line loads alone (1.16 pF at 1.2 V and 200 MHz), and every clkgen row held at the three corners
and the four crossings. Driving BOT from AVDD let it fall to 0 V with AVDD absent, and C_N then followed the
falling tap until XN reached -0.361 V at ss_cold (sequencing bench). Holding BOT high in sleep from a 14 um
VWELL-supplied inverter brought that to 0.105 V. But the one-slice recovery bench then read one 5 mV decision
wrong after a large overdrive at ss_cold, where the previous clock generator gives none. The bottom-plate pulse
at ss_cold is 91 ps in the reworked generator against 130 ps, which is the likely cause, and this was not
followed further. Halving the RC stages' weak pull-ups, smaller line buffers and smaller BOT drivers each broke a
phase row at ss_cold on the way (clkgen bench runs of 2026-12-24).

Well selector with AVDD absent
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With AVDD absent and the rail 0.1 V above VREF, both selector pairs were below threshold. The AVDD switch's own
leakage pulled VWELL to 0.91 V at ss_cold, and the half-on top-plate switches fed 4.6 uA from the rail into the
ladder. The second VREF device now sees the rail less a PMOS threshold, through a 1 uA sink enabled only while
AVDD is absent, so VWELL holds 1.2 V. A keeper that pulled the level shifter's output-PMOS gate with its own gate
on the input crowbarred while AVDD was absent and now takes its source from AVDD. The old sequencing bench
averaged pin currents over windows that included the supply ramps and read 73 uA of which most was ramp charge.
The windows now end before each ramp. With EN high VWELL is AVDD, because the line drivers' current must come
from a switch that is fully on.

Double-tail latch
~~~~~~~~~~~~~~~~~

The StrongARM's internal nodes stalled near mid-rail at 1.08 V with a 0.54 V input common mode, so it was
replaced by a double-tail latch whose second stage has two devices from AVDD to its outputs. In the first version
the NAND set-reset latch needed three gates to reset OUT (0.38 ns from ON to OUT at ss_cold). ON now pulls OUT down
directly and OP sets it through one NAND, and the +-2 mV delay at ss_cold fell from 0.79 ns to about 0.6 ns. One
strobe switch shared by the second-stage PMOS pair integrated their mismatch onto OP and ON (1.0 mV of offset per
mV of threshold mismatch, 9.6 mV one sigma). A switch for each side cut that to 0.3 mV/mV and 7.4 mV (20 seeds at
tt, scratch deck). The first stage costs about 25 fC a cycle, mostly the input pair's channel charge, so its power
scales with the input area and so with the offset. The latch takes 18.4 uW at tt.

Bias start-up at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~

At ss_cold the kick held the start-up node at 0.2 V, the core overshot by 85 % and the beta multiplier alone took
27 ns to come within 1 %, because of the gate load of the 1 um mirrors. With 0.5 um mirrors and a half-width kick
device it settles in 20 ns at ss_cold and 13 ns at tt. The bias as a whole still takes 34.3 ns at ss_cold (bias
bench). The 25 uA boost pull-down leaves the 4 um VBN follower without headroom at 1.08 V, so VBN sits 5 mV low
until the boost ends near 30 ns, and VCM then relaxes with the replica's own time constant of about 30 ns. An
8 um follower or a second follower during the boost made VBN follow the core's overshoot and ring (41 to 63 ns),
removing the pull-down gave 57 ns at ss_cold, and a longer boost stepped VCM by 6 mV at its end.

Two more tries were made on the bias bench and neither is in the design. In the first, the pull-down was removed
and the boost tails were biased from a small copy of the VBN regulator, which reaches VBN's final level as fast
as the core settles. Start-up became 23.0 ns at tt and 28.5 ns at ss_cold, but 30.4 ns at ff_hot (19.0 ns
before), because the timed boost ends at 12 ns with VCM still 70 mV low after a VBN overshoot. At ss_cold it was
limited by a 1.6 mV VBN overshoot and the core's own 0.6 % tail. A larger timing capacitor (10 um square), the
second try, made tt and ss_cold worse. The level that VCM holds during the boost differs from its clocked level
by a different amount at each corner (+15 mV at ss_cold, -14 mV at ff_hot for a 3x boost copy), so no fixed boost
ratio can fit, and the next step is a boost that ends on VCM itself or a VCM buffer.

The third try followed the causes in the bias bench waveforms. At ss_cold the 1 % point was set by VBN, not VCM.
The boost pull-down doubled the follower current, the follower gate rose to 0.95 V and the 3.8 um mirror feeding it
went into triode, so VBN sat 5 mV low until the boost ended. Without the pull-down three further causes showed. The
boost load gates reached VCM through a minimum-length NMOS that is off at mid-rail at ss_cold, so they lagged VCM
by 30 to 40 mV and the boost held VCM 15 to 20 mV high, which is why no fixed boost ratio fitted every corner. The
latch of the timer stepped its node through the timer device's gate-drain capacitance and dipped the core by
0.8 %. The 4 um follower supply switch slewed the VBN reservoir in 17 ns. The pull-down is now removed, the supply
switch is 12 um, the boost load switch is a 2/0.5 um NMOS, and the timer is a copy of the tail current on VBN that
discharges a 9 um square MIM, with the boost held by a keeper. Start-up is 20.8 ns at tt, 19.8 ns at ss_cold and
16.6 ns at ff_hot, and 23.2, 20.9, 14.9 and 21.4 ns at the four crossings (bias bench, schematic, runs of
2026-12-24 at about 19:40 UTC). The bias takes 0.23 uA asleep at ff_hot instead of 0.12 uA, mostly through the
longer boost load switch. At ss_cold the 1 % band is crossed at 19.8 ns with the core still 0.5 % high, so the
margin there is thin.

Drawn array
~~~~~~~~~~~

On the first extracted array every comparator read low 5 mV above its threshold at tt. The extracted latch
decided +2 mV and +20 mV the wrong way because the STROBE track ran beside the XA track only (1.1 fF against
0.2 fF to XB) and the input and tail tracks coupled unequally to the two drain nodes. The tracks are now mirrored
with equal neighbours on both sides. The reset PMOS's gate riser sat beside the OUTN track (0.71 fF against
0.44 fF to OUTP), so preamp 2 began each compare phase at -4 mV with no input. Its gate contact now sits on the far
side, at 0.15 and 0.18 fF. The equaliser and bottom-plate gate lines first crossed only XP (0.26 fF against 0.16 fF
to XN) and now run between or beyond both tracks. After these repairs code_errors at tt went from 14 to 0
(array bench, extracted).

The drawn latch was slow at ss_cold: 748 ps from STROBE to OUT against 393 ps on the schematic, and CODE came
0.77 to 0.92 ns after CLK. About 5 fF of wiring on each of DP, DN, OP and ON doubled the charge that the latch
switches, and the first stage took 420 ps to bring DP and DN to half supply instead of 185 ps. A first redraw of
the latch section took the array's wrong codes at ss_cold from 13 to 2. A second, tighter latch section with
wider second-stage devices (M8 and M9 2 um, M10 and M11 1.5 um) and stronger set and reset pull-downs (0.8 um
NMOS, 0.22 um PMOS) brought the drawn latch to 603 to 631 ps at +-25 mV (scratch deck with the extracted latch,
ss_cold) and the array's wrong codes at ss_cold to one. Comparator 7 at +5 mV now settles 0.79 ns after CLK, so
only 10 ps remain at ss_cold. A wider tail switch (0.8 and 1.2 um against 0.4 um), the third try, sped up the
first stage but took its gain, so the second stage's layout asymmetry decided, and at 1.2 um a -2 mV input
resolved the wrong way. The 0.4 um switch was kept. The new sizes take 19.9 uW at tt against 18.4 uW, and the
latch's input offset fell from 7.4 to 5.7 mV at one sigma (20 seeds, scratch latch deck, tt).

The one error left at ss_cold is comparator 1 reading high 5 mV below its threshold, after cycles at +80 mV.
XP - XN at the strobe is -0.46 mV against about -2.9 mV expected, and preamp 2 is still at +9.7 mV at the end of
its reset, so the latch receives the wrong sign. That is the memory of the sampler and preamplifiers described
under "Memory at the sampling instant", not the latch.

Reset release and rail steps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the reset released 0.3 ns after the compare switches closed, a rail step arriving with the compare switches
(85 mV down to 5 mV below comparator 1, and 230 mV up to 5 mV above comparator 7) was still settling through the
rail's 2 ohm and 100 pF when the preamplifiers began to integrate, and both decided wrong at tt and ff_hot (monitor
bench, schematic array). The reset now holds until the delayed clock's falling edge, 1.2 ns after the compare
switches close, and every code was right at tt and ss_cold in the same run. The CLK high time therefore sets the
end of the reset, and the preamplifiers integrate for about 2 ns.

Power at 200 MS/s
~~~~~~~~~~~~~~~~~

The longer compare phase keeps the preamplifiers on for about 87 % of the cycle instead of 58 %, and the clock
generator with its VWELL-domain bottom-plate and equaliser drivers takes 0.51 mW in the circuit. Power per block at
tt is 0.29 mW ladder, 0.10 mW bias, 0.51 mW clock generator and 0.85 mW array, 1.76 mW in all (standby bench,
schematic, before the latch and bias of this work), against 1.42 mW for the first circuit. The whole circuit with
the extracted array takes 1.91 mW at tt (`.ci/run` of 2026-12-24), so the power row is open.

The ladder was the first power repair tried. Units of 4 um instead of 8 um (11.1 kOhm, 108 uA at tt) saved
0.17 mW, but the extracted array then read the rail high 5 mV below three thresholds at ss_cold, four wrong codes
against two (array bench). Units of 5.65 um (7.2 kOhm, 159 uA at tt, 143 uA at ss_cold, 174 uA at ff_hot) gave
the same codes as the 4.8 kOhm ladder at every corner. The taps settle within 0.05 mV by the strobe and the
recovery bench decides every cycle correctly at tt, ss_cold and ff_hot. These runs used the drawn latch of the
first redraw. The 7.2 kOhm ladder is kept and saves about 0.11 mW at tt. It works where 9.6 kOhm failed because
the sampling instant now comes at 1.6 ns instead of 2.95 ns, so the taps have 3.5 ns to recover before the strobe.

The preamplifier tails came second. A 6.4 um tail on the same VBN carries 40 uA instead of 50 uA and takes
0.15 mW off the 14 preamplifiers at tt. The chain's gain from the rail to preamp 2's output at the strobe fell
from 7.9 to 6.3 at tt, the array kept its codes at every corner (one wrong code at ss_cold, as with 50 uA), the
recovery bench decided every cycle correctly at ss_cold, and the preamplifier's hysteresis stayed at 0.18 mV
(array, recovery and preamp benches). The 40 uA tail is kept. With the 7.2 kOhm ladder, the 40 uA tails and the
latch of the second redraw, the monitor bench reads 1.65 mW at tt (scratch run on the extracted array,
2026-12-24, 19:39 UTC), still over the 1.5 mW limit. The sign-off run of be1582d (``.ci/run`` on a fresh clone)
gives the same 1.65 mW.

Memory at the sampling instant
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The NMOS VCM switches and equaliser have almost no overdrive at tt. With their gates at 1.2 V and their sources
near 0.7 V, the body effect puts the threshold close to the gate drive. XP therefore does not return to VCM in the
0.5 ns that the VCM switches are closed. It drifted from 0.81 V to 0.68 V over ten cycles against a VCM of 0.70 V,
and XP - XN read -1.0 mV when the equaliser turned off, after cycles of only 5 mV (one slice on the real ladder,
bias and clock generator, scratch copy of the recovery bench at tt, XP - XN taken where the equaliser gate
crosses VCM + 0.45 V). After 150 mV and 200 mV cycles it read -1.4 to -1.7 mV, and +0.4 mV after -150 mV.

Three repairs were tried on that scratch bench. The first, a 10 um equaliser, is described under "Wider sampler
switches". A 5/0.25 um PMOS in parallel with the equaliser, with its well on VCM and its gate driven by a local
inverter from EQ, brought the quiet-cycle figure to -0.11 mV. With 5/0.25 um PMOS VCM switches added in the same
way, XP held VCM within 2 mV and the quiet-cycle figure fell to -0.03 mV. The memory of large cycles stayed,
-0.76 and -0.98 mV after +150 and +200 mV and +0.91 mV after -150 mV, since it is set by the top plates. They
settle through the sample switch and the always-on C_N switch with a time constant of about 0.25 ns after the
bottom-plate excursions at the start of the sample phase, and the differential current they drive through C_P and
C_N is still flowing when the equaliser opens. A 15 um PMOS equaliser beside those VCM switches, the third try,
made 3 of the bench's 10 decisions wrong and was dropped. The PMOS switches need a local inverter and a VCM well
in each slice of the drawn array, so they are not yet in the design, and the reset residue row stays open.

Sleep entry with the codes high
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With every code high, enable falling left all seven codes high at ss_cold and the monitor drew 370 uA, with STROBE
high or low at the entry (first version of the sleep bench, with 100 ns sleeps, on the extracted array and on the
schematic alike). The output latch had one sleep reset, and it was ratioed. The 0.5 um enable PMOS M33 pulled QB
up against the 0.3 um keeper NMOS M32, which holds QB low while OUT is high. With slow devices at 1.08 V and 0 C
the NMOS won, QB stopped near 0.46 V, below the switching point of the OUT inverter, and each latch carried about
53 uA through M33 and M32 (a scratch copy of the latch bench with a high code at the entry). At tt and ff_hot M33
won and the codes fell. The standby bench starts asleep from the operating point, where the latch settles in its
reset state, and the latch bench entered sleep after a low code, so neither bench could show it.

A 0.3 um NMOS M34 driven by enable now sits in series with the keeper's source, so in sleep QB has no path to AVSS
and M33 pulls it to AVDD whatever the corner. It only halves the keeper's strength while running, which eases the
reset of QB through M26. In the drawn latch M32 and M34 share one diffusion, and M34's gate climbs to the P-side
enable track because the OUT pad track runs over it. The first draw left the stripe between the two devices short
of the Metal1 minimum area (M1.d in KLayout, once in each slice), so the script now lengthens the inner stripe of
a narrow row. After the change no code is high 10 ns after either entry at ss_cold and the monitor draws 0.96 uA
at the end of a 100 ns sleep (scratch run of the sleep bench with 100 ns sleeps, extracted array).

The current after an entry at ff_hot settled slowly at first. The bottom plates XP and XN floated in sleep with
the charge of the last cycle and leaked to ground, C_P's in about 0.5 us and C_N's in about 2 us. While XN fell,
C_N's top plate was held on its tap, so the taps drew about 0.8 uA from VREF. The whole circuit drew 3.3 uA 100 ns
after the entry, 2.6 uA after 1 us and 1.80 uA after 2 us (scratch runs on the schematic, ff_hot, rail 1.2 V), so
the sleep bench needed a 2.4 us sleep and 21 minutes a corner. A timer in the clock generator now holds BOT on and
the well on AVDD for about 30 ns after enable falls (40 ns at ss_cold), so the plates follow VCM to AVSS with the
sleeping bias. BOT is not held for the whole sleep, because each VCM switch then draws 13 nA of gate current at
ff_hot. With the hold the monitor draws 2.40 uA 100 ns after the entry at ff_hot and 1.82 uA at the end of a
600 ns sleep, against 1.818 uA at the end of a 2.4 us sleep, so the bench's second sleep lasts 600 ns (sleep bench
on schematic slices, scratch runs at tt, ss_cold, ff_hot and ss_cold_passives_bcs). The clock-generator, latch and
recovery rows held at the three corners, and the monitor bench read the same codes at tt and ff_hot (9.724 ns and
9.737 ns wake-up). With the hold the standby and monitor decks at ff_hot became prone to stop on a time step too
small at AVDD: the old two-copy standby deck stopped at 5.9 ns, and the monitor deck at reltol 1e-3 ran only with
KLU, which it now uses. In scratch runs the same decks ran to the end with the series pair M131 and M133 in the
other order, which also saved 0.8 uW running, but that order has not been through the sign-off benches and is not
in the design. At tt and ss_cold the preamplifier loads keep the sleeping current falling by about 8 nA per 100 ns
for microseconds, so the 600 ns figures (0.09 and 0.06 uA) are 0.04 and 0.03 uA above those after 2.4 us. The
standby bench reads 1.88 uA instead of 1.87 uA, the timer's own leakage.
