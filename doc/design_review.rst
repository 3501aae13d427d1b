=========================
lucsac design review
=========================

1 Findings
==========

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below was worked as a concrete case
by hand calculation, and the plan was fixed before the first circuit. The
table gives the failing case, its severity, the fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A trim leg in parallel with the input nFET scales with the firing
       overdrive (0.49 V at ss_cold, 0.95 V at ff_hot) while threshold
       offset does not, so 15 steps sized at one corner miss 4 sigma or
       leave 5 to 6.5 mV at another. Short input devices push sigma to
       11 to 14 mV.
     - high
     - Input L of 0.26 um or more for 8 mV sigma, a tail that limits the
       firing current, long-channel trim switches that set the unit current,
       and a step budget of 2.2 to 3.5 mV at every corner. A fifth trim bit
       is rejected, because the sign and four binary devices are fixed.
     - offset bench (pre_offset_mv, trim_step_mv), row residual_offset
   * - DR2
     - With SAE at the pin when the bitlines differ by 30 mV, the latch can
       see 150 to 300 mV at tt, or only 3 to 7 mV at ss_cold and fs_hot.
     - high
     - The split is taken at the latch nodes and SAE is timed for it in a
       second pass. The wrong-side full-scale read must fail. The model
       carries the bitline-to-latch RC.
     - read and readcal benches, rows read_time and read_errors_calibrated
   * - DR3
     - Calibration sees other charge injection, latch load and kick-back
       than a read, which differ per column.
     - medium
     - The read leg switches while CLK is high, calibration is a dummy read
       through the selected column, ISO turns off before SAE_I fires, and
       the residual is taken through the same sequence on all four columns.
     - offset bench, worst of four columns
   * - DR4
     - At ff_hot the array feeds up to 0.6 uA through the bitlines into the
       collapsed periphery, which a VDDP ammeter never sees.
     - high
     - The power-down current adds the net bitline current to VDDP. Bitline
       PMOS n-wells sit on VDDP, PCB_N and RSEL_N are held at VDDP by
       sg13_hv stages, and VVDD is clamped.
     - powerdown bench, row powerdown_current
   * - DR5
     - VVDD leaks down by less than 0.1 mV per us, so no bench ever wakes
       the header from a collapsed rail.
     - high
     - An sg13_hv clamp collapses VVDD, N_WAKE is 8, and the wake is also
       run from initial conditions with the rail and sense nodes at 0 V.
     - system bench, long-sleep case
   * - DR6
     - A fixed schedule prints the same wake count whatever the column does,
       and at 500 MHz and ss_cold decisions can go stale unseen.
     - medium
     - wake_cycles counts to the end of the first read that returns the
       written data, or prints 1000.
     - system bench at 4.0 and 2.0 ns
   * - DR7
     - The planned sample counts need 45 to 70 minutes of CI.
     - medium
     - Column 0 is written and the neighbours hold data from initial
       conditions, every bench prints its CPU seconds, and faults aim at
       rows without samples.
     - CI log, cpu_s figures
   * - DR8
     - Latch, trim legs, PCB_N, control lines and the output stage add 62 to
       115 fJ to the bitlines, against a 150 fJ limit.
     - medium
     - The wordline falls 50 ps after ISO, RSEL_N stays low between reads of
       one column, and the energy bench reports each supply.
     - energy bench, row read_energy

2 Second review
===============

A second reading of the plan and the specification raised five more cases.
Each was worked through the design as it stands, with the result below.

.. list-table::
   :header-rows: 1
   :widths: 6 36 12 26 20

   * - Case
     - Failing case
     - Status
     - Fix or reason
     - Covered by
   * - R1
     - Only the system bench joins the logic to the transistors, and its
       latch has no mismatch, so a dead or misordered TRIM_C path still
       passes every row.
     - still open
     - The offset bench runs the logic in the loop on the core with each
       mismatch draw. Its seeds gave pre-trim offsets of -11.6 to +11.2 mV
       and codes of both signs, so both trim sides are driven by the logic
       on transistors. The column wiring from the logic to the core is
       still run only by the nominal system bench, and a system run with
       fixed draws of about +15 and -15 mV is not built.
     - offset bench; signoff/pending
   * - R2
     - The split is read while the isolation gates still conduct, so the
       latch may decide on more than 30 mV.
     - fixed
     - The split is taken when SAE_I reaches a fifth of vdd, after ISO has
       turned the isolation gates off, and SAE is moved by secant steps
       until that value is 30 mV.
     - read and readcal benches
   * - R3
     - A power-down with the clock stopped, or shorter than a cycle, leaves
       CAL_DONE high and skips the calibration.
     - fixed
     - PD clears the calibration state and CAL_DONE without a clock, and
       its release passes a two-flop synchroniser.
     - tests/test_cal_logic.py, cases 2 and 3, and its synchronous-clear
       fault
   * - R4
     - The calibration logic stays on VDDL in power-down and its leakage is
       not counted.
     - still open
     - The logic is not behind a header, and its transistor leakage is not
       in periphery_na.
     - signoff/pending
   * - R5
     - No check holds the trim range to four sigma of the pre-trim offset.
     - still open
     - The offset bench prints the pre-trim offset and the trim step of
       every sample, but nothing compares 15 steps with four sigma yet.
     - signoff/pending

3 Review of the changes
=======================

The design departed from the plan in five places: the final stages of
PCB_N and RSEL_N, the trim unit, a latch-node equalizer, the latch-node
buffers ahead of a NOR set-reset latch, and a calibration logic that PD
clears without a clock. A reviewer who had no part in the design read the
specification, the plan, its first review and the netlists of the changes,
and ran nominal decks of the core and control block at single corners. The
table gives each finding as it stands now.

.. list-table::
   :header-rows: 1
   :widths: 6 36 10 28 20

   * - Case
     - Failing case
     - Status
     - Fix or reason
     - Covered by
   * - C1
     - At ss_cold full scale moved the flip by 21.8 mV, short of four
       sigma of the input pair alone (25 mV), and the step spread 3.2:1
       between ff_hot and ss_cold.
     - fixed
     - With the tail precharged (C2) and latch PMOS of 6.0 um, scratch
       core decks give 3.25 mV a unit at ss_cold and 5.3 mV at ff_hot,
       1.6:1, and 49 mV of full scale at ss_cold.
     - offset bench, trim_step_mv; R5 for the comparison with sigma
   * - C2
     - The tail floated in precharge, so a code of 8 at tt flipped at
       23.4 mV after 2 ns of precharge and 38.5 mV after a long idle.
     - fixed
     - A PMOS precharges the tail to VVDD once SAE_I is low. Code 8 at tt
       flips at 45.2 mV firing every 4.5 ns and 44.4 mV every 12.5 ns.
     - design notes 1.9
   * - C3
     - The equalizer turned on 270 ps before the tail turned off and
       shorted the decided latch, 9 fJ a read.
     - fixed
     - The equalizer and the tail precharge share a gate that a NOR of
       PCS_N and SAE_I pulls low only once the tail is off.
     - energy bench
   * - C4
     - A PMOS pass cannot pull a unit gate below about 0.44 V, so the units
       that are on keep drawing 5 uA from the winning node until the
       precharge, about 6 fJ a read at tt.
     - still open
     - A transmission gate would cost an nFET a unit. The read energy row
       is open for larger reasons.
     - signoff/pending
   * - C5
     - In power-down the footer's drain leaks to 0.17 V at ff_hot, so the
       sg13_lv NMOS of each final stage holds 1.15 V, against the rule
       that no sg13_lv device holds a supply across it. The current is
       0.82 nA for the whole control block.
     - still open
     - The comments now say so. An sg13_hv pull-down would keep to the
       rule at the cost of the PCB_N fall time.
     - powerdown bench; signoff/pending
