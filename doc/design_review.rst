=========================
lucsac design review
=========================

1 Findings
==========

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below was worked as a concrete case
by hand calculation, and the plan was fixed before the first circuit. The
table gives the failing case, its severity, the fix and the run that covers it.
Figures in the later sections come from the schematic, as nothing is drawn
or modelled yet.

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
     - offset bench (pre_offset_mv, lsb_mv, full_scale_mv), row residual_offset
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
     - fixed
     - The offset bench runs the logic in the loop on the core with each
       mismatch draw, with codes of both signs. A system run with the
       draws of seeds 1 to 8 at tt calibrated through the column wiring
       and read back every cell; seed 3 (+16.97 mV before trim) ended at
       code -4 and seed 8 (-14.57 mV) at code +4 (design notes 2.11).
     - offset bench; a one-off system run with mismatch (design notes
       2.11), not in CI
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
     - offset bench, lsb_mv and full_scale_mv; R5 for the comparison with sigma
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

4 Review of the first cut
=========================

The first cut of the whole column was reviewed after it landed, by a
reviewer who had no part in its design, from the netlists, benches and logs
and from short single-thread decks. The plan was then revised, and its
revision was read once more (RP1 to RP5). The table gives each finding as
it stands in this design.

.. list-table::
   :header-rows: 1
   :widths: 6 36 10 28 20

   * - Case
     - Failing case
     - Status
     - Fix or reason
     - Covered by
   * - FC1
     - The readcal bench calibrated the core in a deck where it came first,
       then read a column deck in which drivers, cells and precharge came
       before it. Mismatch is drawn in netlist order, so the code on the
       pins belonged to another core, and some seeds read correctly even
       with full scale on the wrong side.
     - fixed
     - Every bench instantiates the circuit under test first, and the
       column places the core first and ctrl second. The readcal and
       offset benches print the threshold shift of the core's first and
       last transistor in both of their decks and fail when they differ.
     - readcal and offset benches (draw check, wrong-side reads);
       tests/test_draw.py, tests/test_offset.py
   * - FC2
     - The logic stays on VDDL in power-down, and one transistor-level
       flip-flop leaks 42 nA at ff_hot, so the logic alone is far over the
       20 nA row and unseen by periphery_na.
     - fixed
     - The logic runs on VVDDL behind a second sg13_hv header with its own
       clamp, cleared by CLR_N, and the power-down bench adds the header's
       VDDL current (design notes 1.16).
     - powerdown bench
   * - FC3
     - The trim unit's capacitive part sets its step, so the latch pFETs
       were widened to hold it. That costs the residual at ff_hot, the read
       energy, the read time at ss_cold and reads at 500 MHz.
     - partly fixed
     - Three studies compared unit topologies in core decks at ss_cold, tt
       and ff_hot (design notes 1.14). The design now has a parked-source
       unit with a PMOS switch, latch PMOS of 2.0 um, latch-node reset PMOS
       and a 1.0 um tail precharge. The ratio over corners, full scale and
       memory at ff_hot meet their budgets; the step at tt and ff_hot, the
       trim load at code 15 and the memory at ss_cold do not. On the drawn
       core the step grows two to three times with the source nodes'
       wiring. Units with a twin node, which hold the latch-node
       capacitance whatever the code, were simulated and drawn (design
       notes 1.19): the wiring no longer moves their step, but the step
       left over does not track the corners except near L = 0.6 um, and
       fifteen separate units a side put 32 fF of wiring on each latch
       node.
     - offset bench (lsb_mv, full_scale_mv); design notes 1.14 and 1.19;
       signoff/pending
   * - FC4
     - trim_step_mv is the shift from code 0 to 8 over 8, while the trim
       compresses, so the step at code 1 is up to 1.19 times larger.
     - fixed
     - The offset bench prints lsb_mv, the flip shift at code 1 on the side
       that the calibration chose, and full_scale_mv, the shift at code 15
       over 15.
     - offset bench; tests/test_offset.py (a compressing latch model)
   * - FC5
     - The system stimulus leaves WE and DIN high from the last write
       through the calibration, so the latch fires with the write path on.
     - fixed
     - Idle cycles return WE and DIN to 0, and ctrl holds its write enable
       low while CAL is high (design notes 2.8).
     - system bench, written case
   * - FC6
     - The system bench fires SAE at a fixed edge, 10.2 mV at the latch at
       tt and 8.2 mV at ff_hot, not at the 30 mV split.
     - fixed
     - A timing case in the system bench finds the SAE delay for the
       30 mV split at each corner and clock, and the bench prints the split
       of every read (design notes 2.8).
     - system bench; tests/test_system.py
   * - FC7
     - An offset sample took 101 to 124 s of CPU, a readcal sample 107 to
       137 s and a system run 236 to 350 s, and the whole CI 64.7 minutes.
     - still open
     - Measured and shortened where it did not change what is checked
       (design notes 2.6). In the CI run of commit 7acebfa an offset
       sample took 52 to 95 s, a readcal sample 93 to 149 s and a system
       run 163 to 258 s, and the whole CI 66 minutes. In the CI run of
       commit 4480561 they took 57 to 94 s, 72 to 101 s and 216 to 316 s,
       and the whole CI 68 minutes. The calibration transient alone takes
       25 to 31 s, so the offset and readcal budgets and the CI time are
       still missed.
     - cpu_s of every bench; signoff/pending
   * - RP1
     - With the logic on the column's rail, 23 flip-flops take 0.6 to
       0.8 pJ a read cycle, and d_cosim hides it.
     - fixed
     - The logic has its own rail VVDDL, and its registers run on the kit
       clock gate sg13g2_lgcp_1, which CAL_DONE closes. The benches load
       the rail with a stand-in behind the same gate, and the energy bench
       prints the logic rail's energy a read.
     - energy bench (logic_energy_fj); the wake bench's clock-gate check
       in make test; system bench with the gated logic in d_cosim
   * - RP2
     - A 1 kOhm header stalls near 0.5 V at ss_cold under the logic's
       clock current at 500 MHz.
     - fixed
     - The logic's clock load is on VVDDL, a stand-in of it loads the
       header in the system bench, and the largest dip at one clock edge at
       500 MHz and ss_cold is 36.6 mV (design notes 1.16).
     - system bench; scratch header decks
   * - RP3
     - A residual budget of 3.5 mV with steps up to 3.0 mV and 1.5 mV
       between columns cannot be met, and 15 steps of 1.8 mV cover only
       3.4 sigma of 8 mV.
     - plan fixed
     - Residual budget 4.5 mV and sigma budget 6.7 mV. The pre-trim sigma
       measured 5.90 to 6.57 mV (offset bench, 20 seeds a corner, CI run of
       commit 7acebfa).
     - offset bench
   * - RP4
     - CLR_N rises in cycle 1 at ss_cold, so CAL_DONE comes at cycle 27 of
       the revised wake, not 24.
     - fixed in the bench
     - The logic counts from CLR_N, and the system bench issues the first
       read 34 cycles after PD falls. CLR_N takes 8.0 ns at ss_cold, so the
       plan's 30 cycles at 500 MHz are missed by about six (design notes
       1.16 and 1.20).
     - system bench (clear_ns, wake_cycles); signoff/pending
   * - RP5
     - A PD pulse of about 1 ns dips VVDD without clearing the logic, and
       the next read skips the wait.
     - fixed in the circuit
     - CLR_N is the NOR of PD and the rail detector, and a 1 ns PD pulse
       pulls it low within 0.70 ns at ss_cold. The logic bench with a
       one-cycle PD pulse is not built yet.
     - scratch header decks; signoff/pending
   * - WS1
     - Extracted core, ss_cold: decisions reached the logic up to 0.38 ns
       after their sampling edge.
     - fixed in the logic
     - DOUT is taken on the next CLK fall, and each group adds an
       uncounted firing (design notes 1.20).
     - wake bench
