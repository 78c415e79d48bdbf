Design review
=============

The architecture was reviewed before any circuit was designed, and a second review of the same plan followed.
Each finding below has the failing case, its severity, the fix taken and the bench or run that covers it. Bench
names are those of ``signoff/droop_monitor.toml``; rows marked *own* are the project's own rows in that file, not
rows of the specification.

Architecture review
-------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Switching all 14 tail gates between AVSS and VBN at 2.55 ns draws 95 to 185 fC a cycle from a bias branch
       of about 10 uA, so VBN sags and the tails open the compare phase at a third of their current.
     - serious
     - The tails stay on a static VBN. A series NMOS switch driven by PDB cuts each preamp's current.
     - bias bench, tail current at 3.15 ns and 5.10 ns against DC with 14 tails switching (own rows
       tail_current_compare_start and tail_current_strobe, 5 %).
   * - R2
     - VCM sits near AVDD minus a PMOS Vsg, so short NMOS switches at VCM have about 0.5 V of gate drive against
       a threshold near 0.6 V at ss_cold, and up to 165 mV of a 150 mV cycle survives to the sampling instant.
     - serious
     - VCM, equaliser and reset switches use L = 0.5 um, chosen from the measured threshold against length. The
       reset is a transmission gate.
     - monitor bench, XP - XN at the sampling instant after 155 mV and 275 mV cycles (own row reset_residue,
       100 uV), and the overdrive_recovery row.
   * - R3
     - With VREF up before AVDD a tap switch's p+ diffusion forward-biases an unpowered well. With AVDD up and
       the core rail absent the rail switches' wells are forward-biased from the taps.
     - serious
     - Every top-plate switch well and the drivers of its gates sit at VWELL = max(AVDD, VRAIL, VREF) from a PMOS
       well selector. Keepers hold the switches off while AVDD is absent. EN is held low while the core rail is
       absent.
     - sequencing bench at ss_cold and ff_hot with each supply absent in turn (own rows sequencing_forward_bias,
       0.3 V, and sequencing_pin_current, 10 uA).
   * - R4
     - A clock running in sleep through fast phase drivers and the plan's long sleep devices leaks about 3 uA at
       ff_hot, against 2 uA.
     - serious
     - The clock stops at the first gate it reaches. Sleep devices are stacked and of minimum length, because in
       this kit a long channel leaks more.
     - standby bench with the current of each supply and each block (ladder, bias, clock generator, array).
   * - R5
     - Inverting buffers between the latch and a NAND SR latch force both SR inputs low in precharge, so every
       code reads high for half of each cycle.
     - serious
     - Non-inverting buffers into the NAND SR latch.
     - latch bench, CODE at 1.0, 3.0 and 4.9 ns after each clock edge (own row code_held); the monitor bench
       checks every code over the whole cycle.
   * - R6
     - The offset budget used alpha = 0.8, but the pair's own capacitance gives 0.61 to 0.74.
     - serious
     - C_S of about 200 fF, alpha taken from the measured capacitances, each stage's offset divided by the gain
       reached at the strobe.
     - noise bench prints alpha from an AC analysis of the compare phase; preamp bench prints the gm of the pair
       and the loads at its operating point; offset bench.
   * - R7
     - Two preamps at 40 uA reach a gain of 6 to 11 at the strobe, not the 16 budgeted.
     - serious
     - 50 uA a preamp with a 0.58 duty; the offset budget is taken at the gain reached.
     - monitor bench prints chain_gain, the preamp 2 output at the strobe over a 5 mV rail overdrive.
   * - R8
     - Seven sampling capacitors kick the ladder together, leaving tap 1 3.1 mV off at its threshold with 9.6 kOhm.
     - moderate
     - A 4.8 kOhm ladder (7.2 kOhm since the power work, once the sampling instant had moved earlier).
     - ladder bench (residue at the sampling instant and the strobe); covered in full by the corner work that
       follows.
   * - R9
     - At the sampling instant the VCM switches' charge and the preamps' wake-up charge pull the floating inputs
       down and starve the tail.
     - moderate
     - PDB rises 0.4 ns before the sampling instant, so the wake-up charge comes from VCM; the VCM switches open
       50 ps before the equaliser.
     - covered by the corner work that follows (input common mode at the sampling instant at ss_cold).
   * - R10
     - The CPU time of the whole-circuit runs was unproven.
     - moderate
     - CPU time per simulated ns measured first; sequences kept short.
     - README table of CPU time per bench; covered in full by the corner work that follows.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - In sleep the taps sit at VREF. A tap-side switch gated from the rail domain has 0.25 V of Vsg with the rail
       at 0.95 V, and is fully on with the rail absent, so VREF feeds the dead rail.
     - serious
     - In sleep every top-plate switch, tap side included, is held off with its gate at VWELL.
     - standby bench with the rail at 0, 0.95 and 1.30 V, the worst reported (standby row, and own row
       standby_rail_absent).
   * - S2
     - A sampler that stores the rail on one capacitor decides on the mean of the rail at the sampling instant
       and at the strobe, so a droop just after the sampling instant is resolved a clock late.
     - serious
     - Both capacitors store the tap in the sample phase. In the compare phase C_P takes the rail and C_N keeps
       the tap, so only the rail during the compare phase is decided. The signal is halved.
     - monitor bench, where the threshold sweep and one 100 mV droop step the rail just after the sampling
       instant at tt (function_typical row).
   * - S3
     - The codes row can pass on the schematic while extracted wiring lowers the gain at ss_cold.
     - moderate
     - The codes row is judged on the extracted array at all three corners.
     - codes stays on the pending list until the array is drawn and extracted.

Review of the first circuit
---------------------------

The first whole circuit was reviewed by reading its netlists and the waveforms of the monitor bench, with the
clock source edge at 0 ns. Each repair below lists the bench or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - At ss_cold the phases landed late (STROBE 0.33 ns, sampling instant 3.41 ns, compare switches closed at
       4.02 ns), leaving the preamplifiers 1.3 ns of compare phase. At ff_hot the VCM switches, the equaliser
       and the sample switches opened within 64 ps.
     - serious
     - Every phase comes from the rising clock edge. The sampling instant is set by an RC delay sensed at an
       NMOS threshold, whose trip cancels most of the gate spread. Each switch request reads the other line
       through a gate that trips near the switch's own threshold.
     - clkgen bench prints every phase time at each corner, measured at each switch's threshold. Own rows
       strobe_delay, sampling_instant, compare_on_time, compare_phase and the phase_gap rows.
   * - C2
     - At ss_cold XP and XN sat 70 mV above VCM late in the sample phase and fell as the preamplifiers woke,
       so the tap dipped 37 mV at the sampling instant and comparators 5 to 7 decided wrong 5 mV below their
       thresholds.
     - serious
     - The VCM switches open 0.5 ns before the equaliser, so their edge settles before the sampling instant.
       The preamplifier reset is held into the compare phase, so the awake preamplifiers integrate neither the
       top-plate kick between sample-off and compare-on nor a rail still settling.
     - monitor bench at the three corners (codes, own row reset_residue); own row phase_gap_bottom_plate.
   * - C3
     - After a 230 mV rail move at the start of the compare phase the positive-feedback load stayed on one side
       (ff_hot, comparator 7), and the chain gain at the strobe was 3.6 at tt.
     - serious
     - The compare phase lengthens to 2.8 to 3.3 ns, the reset PMOS across the preamplifier outputs widens to
       8 um, and the reset is released only after the clock's falling edge. Power per block is reported.
     - monitor bench (overdrive_recovery, chain_gain); recovery bench, one slice after 150 mV and 200 mV (own row
       slice_recovery); standby bench prints power per block when running.
   * - C4
     - The StrongARM latch, four devices high, resolved +-2 mV in 0.95 ns at 1.08 V and 0 C.
     - serious
     - A double-tail latch. CODE must be valid 0.8 ns after CLK rises at every corner.
     - latch bench, CODE at 0.8, 3.0 and 4.9 ns after each edge with STROBE at 0.15 ns (own row code_held);
       clock_to_code_ns printed.
   * - C5
     - Bias start-up took 65 ns at ss_cold against 25 ns.
     - serious
     - Shorter mirrors and a half-width kick device settle the beta multiplier in 20 ns at ss_cold. The whole
       bias still takes 34.3 ns there, which stays on the pending list.
     - bias bench (bias_startup row).
   * - C6
     - With AVDD absent the well selector held VWELL at 0.88 to 0.98 V when VRAIL and VREF were within a
       threshold of each other: 73 uA into a pin and 0.44 V of forward bias.
     - serious
     - A second VREF device sees the rail less a PMOS threshold through a 1 uA sink that is enabled only while
       AVDD is absent, so VWELL holds the maximum.
     - sequencing bench at ss_cold and ff_hot (own rows sequencing_forward_bias and sequencing_pin_current).
   * - C7
     - The offset bench stepped the rail 4 mV a clock, so every threshold was known to +-2 mV.
     - moderate
     - Each slice on its own rail feed, with the real ladder, bias and clock generator, and each threshold found
       by nine decisions of a successive approximation to within 62.5 uV. The systematic bench does the same
       on the shared rail, one comparator after another.
     - offset bench (offset rows, 20 samples); systematic bench.
   * - C8
     - The preamp and latch benches took VBN from an ideal 50 uA source into a diode, and the noise bench held
       the phases with ideal sources.
     - moderate
     - The preamp and latch benches take VBN from the bias cell, and the noise bench holds the clock generator
       in its compare phase.
     - preamp, latch and noise benches.
   * - C9
     - The reset-switch fault patched the preamp schematic, which stops reaching the simulation once the monitor
       bench runs the extracted array.
     - serious
     - The fault is aimed at a one-slice schematic bench: 150 mV and 200 mV, then 5 mV of the opposite sign.
     - recovery bench at the three corners (own row slice_recovery); the fault preamp_reset_open.
   * - C10
     - Enable falling with every code high left the codes high at ss_cold, 370 uA: M33 fought the keeper M32.
     - serious
     - M34, driven by enable, opens the keeper's source in sleep.
     - sleep bench (own rows sleep_entry_codes and sleep_entry_current).
   * - C11
     - The bottom plates floated in sleep and leaked for about 2 us at ff_hot, so the sleep current settled late.
     - minor
     - A timer in the clock generator holds BOT on for about 30 ns after enable falls.
     - sleep bench, 600 ns second sleep (own row sleep_entry_current).

Review of the plan for the corners, the drawn array and the model
-----------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - A model whose offsets come from the same whole-circuit staircase returns the transistors' thresholds by
       construction, whatever the circuit does.
     - serious
     - The model's parameters come from block benches, and the fault that must move the model swaps two taps
       in the top netlist.
     - model_thresholds and that fault, not built yet (pending).
   * - W2
     - The reset-switch fault reaches nothing once the monitor bench runs the extracted array.
     - serious
     - A one-slice schematic bench of its own (C9).
     - the fault preamp_reset_open on slice_recovery.
   * - W3
     - Naming the drawn array in place of its cells breaks the block benches, and a whole-circuit offset bench
       would silently run on the extracted array.
     - serious
     - The array joins the cell list with its layout; the offset bench instantiates schematic slices.
     - the offset rows print "schematic"; the block rows still run.
   * - W4
     - CI grows by about half with the array bench, the extracted netlists and a second configuration.
     - serious
     - The two configurations run side by side, the array bench keeps to the threshold cycles, the layout
       fault is aimed at the own rule script.
     - README table of CPU time per bench.
   * - W5
     - The test-mode bench runs at no corner and cannot take the model's simulated parameters.
     - serious
     - A typed parameter set in tests/cases is its known answer.
     - testmode_bench, not built yet (pending).
