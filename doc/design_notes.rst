=====================
lucsac design notes
=====================

Each entry below is a failure met while the column was built, with its
cause and its fix. Every figure comes from the schematic unless it is said
to come from the extracted core (sections 1.18 and the layout figures
there), and names the run that showed it. Nothing is modelled yet.
Scratch runs were single ngspice decks outside signoff, on the netlists of
that moment, and are called so.

1 Circuit
=========

1.1 Bitline precharge released late
-----------------------------------

The first control block drove PCB_N from an sg13_hv NAND on VDDP. PCB_N rose
580 ps after CLK fell at tt (scratch read deck), so the wordline fought the
precharge and the read time grew. An sg13_hv PMOS gives about 17 uA/um at
1.2 V against 211 uA/um for sg13_lv (scratch DC run), so no reasonable
width could fix it.

Fix: the final stages of PCB_N and RSEL_N are an sg13_lv PMOS from VDDP, an
sg13_lv NMOS over an sg13_hv footer that PD turns off, and an sg13_hv keeper
that PD turns on. The PMOS gate falls with the collapsed VVDD, so in
power-down the PMOS holds its output at VDDP with no voltage across it, and
the footer holds the supply. PCB_N now rises 164 ps after CLK falls at tt,
261 ps at ss_cold and 116 ps at ff_hot (scratch control deck).

1.2 Tail fired a nanosecond after ISO
-------------------------------------

The ISO to SAE_I delay was four inverters of L = 0.5 um with 2 fF each, and
took 950 ps at tt. A chain of two inverters of L = 0.25 um with 0.5 fF each
gives 234 ps at tt, 365 ps at ss_cold and 176 ps at ff_hot (scratch control
deck), which keeps the isolation gates off for 150 ps or more before the
tail fires at every corner.

1.3 SAE to ISO through four gates
---------------------------------

ISO came from two NOR gates and two inverters, 220 ps after SAE at tt. ISO is
now the output of the second NOR, 102 ps after SAE at tt and 184 ps at
ss_cold (scratch control deck).

1.4 Read energy
---------------

The first complete column drew 271 fJ a read at tt (read bench, signoff
sim). Splitting VVDD by block in a scratch copy gave 48 fJ in the bitline
precharge, 153 fJ in the control block and 79 fJ in the core. Gate and
junction capacitance of the control block came out near 2 fF per um of
width, twice the estimate of the plan. Three changes followed:

- The bench raises the wordline 150 ps after CLK falls, once the precharge
  is off, as the operation of the column intends. Before, the cell current
  ran through the precharge PMOS for 100 ps.
- The control block was resized, PCS_N became the output of the first clock
  inverter, and the tail delay lost two stages.
- The isolation and sense-line precharge PMOS were narrowed.

The read bench then gave 202 fJ at tt. The row stays open.

1.5 Slow latch at ss_cold
-------------------------

With a 0.6 um tail and 1.2/0.2 um latch PMOS, the read time at ss_cold was
1.47 ns of the 1.5 ns limit (read bench). Both latch nodes fall to about
0.55 V before they part, and the winning node climbs back slowly against
the trim legs and the set-reset latch inputs. In a scratch core deck at
ss_cold, SAE_I to DOUT was 731 ps. Latch PMOS of 2.0/0.13 um and a 1.0 um
tail brought it to 570 ps, and the shorter tail delay of 1.2 saves another
180 ps. The read bench then gave 1.18 ns at ss_cold and 0.69 ns at tt.

1.6 Calibration that repeated its last decision
-----------------------------------------------

The first system run at tt (system bench, signoff sim) read back every cell
correctly, but the calibration ended at +15 in the written case and -15 in
the long-sleep case, with DOUT unchanged through all 15 firings of each.
The set-reset latch was two NAND gates on SO_T and SO_C, and the gate
capacitance that a NAND input shows depends on the state of the other
input. In a scratch core deck at tt the decision flipped between +5 and
+15 mV of bitline split with Q low, and between -15 and -5 mV with Q high,
so the latch repeated its previous result over more than the full trim
range. Each latch node now drives its own inverter, whose load does not
depend on DOUT, and a NOR set-reset latch follows. The same deck then flips
between -2 and +2 mV in either state.

1.7 Trim units that acted the wrong way, remembered or spread
--------------------------------------------------------------

A unit that pulls its latch node down also adds capacitance, and the
common-mode fall before the latch regenerates is about 0.5 V, so a
femtofarad of imbalance on a 15 fF node is worth tens of millivolts. Every
trim unit tried had a current part and a capacitive part, and they often
fought. Flip points against bitline split were found by bisection in a
core deck with the code on pins (scratch runs on the netlists of that
moment, no mismatch).

.. list-table:: Trim units tried, in order
   :header-rows: 1
   :widths: 34 66

   * - Unit
     - Result
   * - Leg 0.15/0.13 with gate and drain of the input nFET, long switch
       0.15/1.0 to the tail, as planned
     - Favoured SO_T by 0.55 mV a unit at tt, the wrong sign, and held the
       charge of the last decision on the floating middle node.
   * - Switch 0.3/0.13 at the latch node, leg 0.15/0.5 to the tail
     - 2.7 mV a unit at tt, about 1 mV at ss_cold, and the wrong sign at
       fs_hot (system bench at fs_hot ended at code -15 with 19 errors).
   * - Unit 0.15/0.5 with its gate switched to the other latch node, one
       switch a bit
     - Right sign at every corner and no memory, but 10 mV for the first
       unit and 4.6 mV for each further one at tt, so the steps were not
       binary.
   * - The same with a switch a unit, unit L of 0.5, 1.0 and 2.0 um
     - 7.3, -3.1 and -17 mV a unit at tt. The tail edge couples through the
       unit's gate into the other node, and that term grows with L while
       the current falls, so the sign turns near L = 0.8 um.
   * - Short unit 0.15/0.13 with a switch a unit, over a long always-on
       device 0.15/1.0 to the tail
     - 3.0 mV a unit at tt and fs_hot, 4.1 at ff_hot, 1.5 at ss_cold and
       1.7 at sf_cold, binary and of the right sign. Without an equalizer
       the tail, now 45 fF, recharges through the pair and left the latch
       nodes 50 mV apart when ISO rose at ss_cold, and at fs_hot codes 1, 4
       and 15 flipped near -19, -15 and -2 mV.

The last unit is the design, with a PMOS that equalizes SO_T and SO_C while
PCS_N is low. With it, the flip no longer depended on the last decision at
tt and ss_cold, and codes 1 and 4 flipped at 3.1 and 12.1 mV at fs_hot.
The spread of the step over the corners was 2.7:1 against the budget of
1.6:1, and full scale about 22 mV at ss_cold, short of four sigma. Section
1.9 changes both.

1.8 Memory with a short precharge
---------------------------------

The offset bench first fired once every 3.5 ns with 1 ns of precharge. The
flip moved by 6 mV towards the last decision at tt (scratch core deck), and
the bisections ended on the edges of their brackets. With 2 ns of precharge
the flip did not move. The long trim devices and the tail recharge slowly
through the input pair, and the equalizer only balances what has
recharged. The offset bench now precharges for 2 ns. At 500 MHz the column
precharges for 1 ns, so the calibration there can carry this memory.

1.9 Tail left floating in precharge
-----------------------------------

With SAE_I low the tail recharged only through the input pair, so its level
at the next firing depended on how long the latch had idled. An independent
review of the changes found that at tt a code of 8 flipped at 23.4 mV after
2 ns of precharge and at 38.5 mV with the tail settled, and that at ss_cold
full scale went from 21.8 to 47 mV (nominal core decks). The system bench
at ss_cold ended its calibration at code -15 with 9 read errors (signoff
sim, nominal latch). A PMOS now precharges the tail to VVDD, and the
equalizer shares its gate, which a NOR of PCS_N and SAE_I pulls low only
once the tail is off. Code 8 at tt then flipped at 45.2 mV firing every
4.5 ns and at 44.4 mV every 12.5 ns (scratch core deck).

With the tail starting at VVDD the step no longer followed the pair width
or the length of the long trim device. Scratch core decks at code 8 gave
the steps below, in mV a unit.

.. list-table:: Step a unit with the tail precharged
   :header-rows: 1
   :widths: 40 20 20 20

   * - Variant
     - ss_cold
     - tt
     - ff_hot
   * - Long device L 1.0 um, latch PMOS 2.0 um
     - 4.1
     - 5.7
     - 7.1
   * - Long device L 0.3, 0.5 and 1.6 um
     - 4.3, 4.0, 4.3
     - 6.5, 5.7, 6.5
     - 9.2, 7.4, 8.5
   * - Input pair 2 x 2.0 and 2 x 2.5 um a side
     - 4.1, 4.0
     - 5.6, 5.5
     - 6.9, 6.7
   * - Tail device 0.5 um
     - unresolved
     - 4.6
     - 5.7
   * - 6 and 10 fF more on each latch node
     - 3.0, unresolved
     - 4.4, 3.9
     - 5.7, 5.2
   * - Latch PMOS 4.0 and 6.0 um
     - 3.6, 3.2
     - 4.9, not run
     - 6.0, 5.3

Latch PMOS of 6.0 um are the design. They load both nodes, which sets the
step, and speed the regeneration that extra capacitance alone would slow.

1.10 Read time at ss_cold with the tail precharged
--------------------------------------------------

The tail now falls from VVDD before the pair conducts, and the 6.0 um latch
PMOS load the nodes, so the read time at ss_cold went from 1.36 ns to
1.58 ns (read bench, signoff sim), over the 1.5 ns limit. SAE_I to DOUT
took 0.92 ns for a 1 and 1.03 ns for a 0. The changes below were each run
with the read bench at ss_cold (signoff sim) and a scratch core deck for
the step at code 8.

.. list-table:: Read time at ss_cold and step a unit
   :header-rows: 1
   :widths: 46 18 12 12 12

   * - Change, each on top of the row before unless noted
     - Read time
     - ss_cold
     - tt
     - ff_hot
   * - Tail delay inverters of L 0.13 um in place of 0.25 um
     - 1.503 ns
     - 3.25
     - 4.4
     - 5.3
   * - Set-reset NOR PMOS of 1.6 um in place of 0.8 um (not kept)
     - 1.561 ns
     - not run
     - not run
     - not run
   * - Latch-node buffers of 1.2/0.6 um in place of 0.6/0.3 um
     - 1.464 ns
     - 3.06
     - 4.23
     - 5.04
   * - Tail device of 1.5 um in place of 1.0 um
     - 1.374 ns
     - 3.40
     - 4.70
     - 5.64
   * - Tail device of 1.25 um instead
     - 1.408 ns
     - 3.25
     - 4.49
     - 5.37

The last row is the design. A wider tail fires sooner and moves the step
up, so 1.25 um balances the read time against the residual at ff_hot. With
the shorter tail delay, ISO to SAE_I is 121 ps at ff_hot, 175 ps at tt and
295 ps at ss_cold in a calibration firing (scratch core deck), against the
150 ps of the plan.

1.11 Read energy with the trim units
------------------------------------

The trim units load the tail with about 45 fF of always-on channel and put
their gate switches on the latch nodes. The energy bench gave 262 fJ at tt
(signoff sim), against 196 fJ before. With the tail precharged to VVDD and
the 6.0 um latch PMOS it gave 289 fJ, and 296 fJ with the latch-node
buffers and tail device of 1.10. The row stays open.

1.12 Residual offset at ff_hot
------------------------------

The offset bench at ff_hot (signoff sim, 20 seeds) gave a worst residual of
6.17 mV against the 6 mV limit, with a step of 5.21 to 5.45 mV. In that seed
the offset with code 2 was about 0.4 mV, the majority of three firings
judged it flipped, and the search kept code 1, one step away. The search
can always leave up to one step, so the step at ff_hot has to come down to
about 4.5 mV. Every change tried in 1.9 and 1.10 that lowered it either
slowed the read at ss_cold past its limit or failed to resolve there. With
the flip search of 2.6 the worst is 6.09 mV, in seed 18, which starts at
-11.65 mV and ends at code +1 (CI run of commit 7acebfa). The row stays
open.

1.13 Reads at 500 MHz
---------------------

At tclk_ns = 2.0 the system bench read back wrong data at tt (22 errors,
code +15), ss_cold, sf_cold and fs_hot (20 errors each), and right data at
ff_hot (CI run of commit 7acebfa). The cause was not traced. The precharge
phase is then 1 ns, which section 1.8 found too short before the tail was
precharged, and the evaluation phase of 1 ns is shorter than WL to DOUT at
ss_cold. Only the stretch row of the wake at 500 MHz uses this clock. It
counts to the first correct read, so it prints 26 cycles at sf_cold while
later reads fail, and 1000 at tt, ss_cold and fs_hot. This is not fixed in
this cut.

Once the system bench timed SAE itself, its timing case at 500 MHz showed
the cause at tt. At the same SAE delay the read of a 1 parted the latch by
27.6 mV, and the read of a 0 that follows it, after 1 ns of precharge, by
only 18.5 mV, so the latch and sense lines still held part of the previous
decision. The calibration then ended at code -15 with 18 read errors
(signoff sim system at tt, tclk_ns = 2.0, on commit ee13098). This is the
memory that the trim unit study of 1.14 measures. With the unit of 1.14 and
its reset of the latch nodes, the system bench at tt and 500 MHz read back
every cell, with a wake of 30 cycles and read splits of 29.98 mV or more
(signoff sim system at tt, tclk_ns = 2.0, on commit e7c5365).

At ss_cold the 500 MHz clock still fails, with 22 read errors although the
first read after the wake is right (wake_cycles 30), and one read parted
the latch by -43.8 mV where the data asked for a positive split (signoff
sim system at ss_cold, tclk_ns = 2.0, on commit dc088ef). The timing case
of that run, rerun from its deck with the bitlines and sense lines saved,
shows why. The precharge starts when PCB_N falls, 637 ps after the CLK
rise, and ends 382 ps after the CLK fall, so at 500 MHz the bitlines are
precharged for about 0.75 ns, of which 0.23 ns overlap the next wordline.
When the wordline of the read of a 0 rises, 3.1 ns into the run, the
previous read of a 1 still holds BLT0 and BLC0 at 1.004 and 0.967 V, the
sense lines at 1.010 and 0.947 V and the latch nodes at 1.046 and 0.836 V,
against 1.08 V of supply. The read of a 0 therefore starts with the
previous decision on every node, parts the latch by only 22 to 28 mV at the
SAE delay that gives the read of a 1 32 to 41 mV, and in the cases some
reads come out wrong. The cure is a precharge that starts within about
0.2 ns of the CLK rise, which needs a faster PCB_N path than the sg13_hv
final stage on VDDP gives at ss_cold, and a latch-node reset that finishes
within the precharge. It is not made here, because only the stretch rows
run at 500 MHz.

1.14 Trim unit topologies compared
----------------------------------

Two unit topologies were compared with the present unit in core-alone
decks (the firing deck of the offset bench, nominal devices, code on pins,
flips to 0.1 mV), each with latch PMOS of 2.0 um in place of 6.0 um. In the
parked-source unit, an nFET with the gate and drain of the input nFET of
its side has its source on a node that a switch joins to the tail when the
bit is on, and a PMOS parks it on the unit's own drain when the bit is off.
In the static-gate unit, an nFET from the latch node to the tail has its
gate on the buffered trim bit. Memory is the move of the flip at code +8
between 1 ns and 10 ns of precharge, each probe firing following a firing
decided the other way by 50 mV. The table gives the best variant of each.

.. list-table:: Trim units compared (scratch core decks)
   :header-rows: 1
   :widths: 25 15 15 15 10 10 10

   * - Unit
     - Step at code 1, ss_cold / tt / ff_hot (mV)
     - Step over code 15 (mV)
     - Memory, ss_cold / ff_hot (mV)
     - Tail load (fF)
     - Core energy a cycle, tt (fJ)
     - SAE_I to DOUT, ss_cold (ns)
   * - Present unit, latch PMOS 6.0 um
     - 4.77 at tt
     - 4.49 at tt (code 8)
     - not run
     - 45
     - 126
     - 0.66 / 0.78
   * - Parked source, unit 0.15/0.6, no tail precharge
     - 2.81 / 3.76 / 3.56
     - 2.91 / 3.81 / 3.64
     - fails (no flip found)
     - 4.5
     - 84
     - 0.54 / 0.66
   * - Parked source, unit 0.15/0.6, tail precharged
     - 3.33 / 4.28 / 3.81
     - 3.55 / 4.43 / 3.95
     - 37 to 51 / 7.5 to 8.4
     - 4.7
     - 98
     - 0.57 / 0.69
   * - Static gate, unit 0.15/1.0, tail precharged
     - 10.51 / 5.11 / -1.65
     - over 9.1 / 5.09 / 0.40
     - 0.59 / 0.09
     - 10.2
     - 64 to 83
     - 0.49 / 0.61
   * - Static gate, two devices in series, L 0.13 and 1.0 um
     - 5.62 / 3.89 / 1.78
     - 3.79 / 2.80 / 1.98
     - 1.89 / 0.74
     - 14.9
     - 64 to 93
     - not run

Neither topology meets the budgets of 1.8 to 3.0 mV a unit with a spread
of 1.6:1 and 0.3 mV of memory. The step of the parked-source unit is mostly
capacitive: turning a bit on moves the source node's capacitance from the
latch node to the tail, about 5 mV a unit, against less than 1 mV from the
unit current, while the unit's gate on the other node acts the other way
as the tail falls. A unit L of 0.6 um balances the two over the corners
(1.36:1), but the step stays about a quarter above 3.0 mV at tt and
ff_hot. An nFET park lifts the source node only to VDD less a threshold,
so the parked unit conducts, and the park must be a PMOS. The static-gate
unit's current is cancelled by the channel charge that it adds to its own
latch node once it is on, so its step changes sign between ss_cold and
ff_hot at every length from 1.0 to 1.3 um. A gate on a divided VVDD keeps
the sign, but a divider stiff enough to hold against the units' gate charge
draws about 46 fJ a cycle and still left 3.6 to 4.4 mV of memory.

The two studies disagreed on memory. The parked-source decks started each
transient from zero with uic and found a latch node still at 0.31 V at the
end of a 1 ns precharge at ss_cold, while the static-gate decks started
from the operating point and found 0.14 mV of memory, but in the core with
no trim at all. A third study measured the parked-source unit with the
second method and got the same tens of millivolts, so the memory is real.
SAE_I falls about 0.55 ns after CLK rises and LP_N about 0.7 ns after it,
which leaves the equalizer and the tail precharge about 0.4 ns, and an
nFET switch passes the tail only up to VDD less a threshold, so an on
unit's source node rests below the tail. A PMOS switch, PMOS of 1.0 um that
reset each latch node to VVDD on LP_N, and a tail precharge of 1.0 um fixed
it.

.. list-table:: Parked-source unit with PMOS switch and reset (scratch core decks)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - ss_cold
     - tt
     - ff_hot
   * - Step at code 1, mV
     - 2.73
     - 3.79
     - 3.42
   * - Step over code 15, mV (largest over smallest 1.57)
     - 3.16
     - 4.30
     - 4.04
   * - Full scale, mV
     - 47.3
     - 64.5
     - 60.6
   * - Memory at code +8, 1 ns against 10 ns of precharge, mV
     - 1.17
     - not run
     - 0.10
   * - Trim load on the tail at code 0 and 15, fF
     - not run
     - 4.35 and 12.5
     - not run
   * - SAE_I to DOUT at a 30 mV split, rising and falling, ns
     - 0.594 and 0.710
     - not run
     - not run
   * - Core energy a cycle at code 0, fJ
     - not run
     - 117 to 123
     - not run

This unit is the design. Against the budgets, the corner ratio, full scale
and memory at ff_hot are met. The step at tt and ff_hot is about a quarter
too large, because it follows the capacitance of the source node, which is
already at minimum size, and every change that shrank it at tt shrank it
more at ff_hot and broke the ratio. The trim load at code 15 is over its
10 fF, and the memory at ss_cold with a 1 ns precharge is over its 0.3 mV.
An equalizer of 1.0 um in place of 0.3 um brings that memory to 0.19 mV,
but makes the step about a tenth larger again (4.15 mV at code 1 at tt),
which the residual offset at ff_hot can spare less than the 500 MHz
stretch needs the memory, so it was not taken.

With the unit in the design, the offset bench gave a worst residual of
4.46 mV over seeds 1 to 4 at the five corners, with steps of 2.61 to
4.04 mV at code 1 and 3.07 to 4.43 mV over code 15 (signoff sim offset,
--samples 4, on commit e7c5365). The read time at ss_cold fell from 1.408
to 1.288 ns and the read energy at tt from 296 to 263 fJ (signoff sim read
and energy on the same commit).

1.15 Read energy by block
-------------------------

A scratch copy of the read bench fed each block from its own branch of
VVDD (nominal tt, the same SAE timing passes as the energy bench), and gave
the split below for the read of a 1, against the budgets of the plan.

.. list-table:: Read energy of a 1 at tt (scratch read deck)
   :header-rows: 1
   :widths: 52 16 16

   * - Block
     - Energy (fJ)
     - Budget (fJ)
   * - Bitline precharge and equalize, and the sense-line precharge and
       isolation gates of the core
     - 88.7
     - 35
   * - Latch with trim units, tail, equalizer and their gate
     - 101.7
     - 40
   * - Control block, on VVDD and on VDDP
     - 89.9
     - 40
   * - Set-reset latch, latch-node buffers and DOUT
     - 16.2
     - 15
   * - Total
     - 296.5
     - 130

Within the control block the clock inverters took 27.6 fJ, the PCB_N final
stage 19.8 fJ from VDDP, the SAE_I stages 14.8 fJ, the ISO gate 12.8 fJ,
the firing NOR 8.7 fJ and the tail delay 6.3 fJ. Nothing else in it
switches in a read.

With the trim unit of 1.14 and latch PMOS of 2.0 um the same deck gave
262.6 fJ: 61.3 fJ for the bitlines and sense lines, 95.8 fJ for the latch
with its trim, reset and tail precharge, 89.9 fJ for the control block and
15.9 fJ for the set-reset latch, so the bitline term fell by 27 fJ and the
latch term by only 6 fJ, because the reset PMOS and the wider tail
precharge that the 1 ns precharge needs take back what the narrower latch
PMOS saved.

The bitline figure is set by the cell current and the wordline pulse
rather than by the split. The wordline is high for about 150 ps at tt, and
in that time the three unselected columns fall to 0.43 V and the selected
one to 0.84 V, while the latch nodes part by only 30 mV. The latch nodes
follow the sense lines through the isolation PMOS into about 20 fF each
and lag them by about 100 ps. A smaller latch node, from narrower latch
PMOS and a trim unit with less capacitance, therefore cuts the bitline,
latch and tail terms together. The control block is not resized yet,
because the read time at ss_cold (1.408 ns) leaves no margin until the
latch is faster.

The control block was then resized stage by stage against its loads, and
its ISO gate and firing NOR became one OAI gate and an inverter. Its read
energy at tt fell from 89.9 to 69.4 fJ: clock inverters 27.5 to 17.0 fJ,
PCB_N final stage 19.9 to 18.3 fJ, SAE_I stages 14.8 to 14.5 fJ, ISO gate
12.8 to 10.1 fJ, firing gate 8.7 to 4.5 fJ and tail delay 6.3 to 5.1 fJ
(scratch split deck). About 38 fJ of it charges loads outside the block,
the colpre gates and wire on PCB_N and the core's gates and wire on PCS_N,
ISO and SAE_I, so the block alone cannot reach its 40 fJ. The delay from
ISO to SAE_I was kept at least as long as before at every corner (169 ps
at tt, 294 ps at ss_cold, 117 ps at ff_hot), because the latch needs the
isolation gates off before it fires. read_energy_fj at tt fell from 262.6
to 241.0 fJ, read_time_ns went from 1.288 to 1.271 ns at ss_cold and from
0.737 to 0.743 ns at tt, the system bench read back every cell with a wake
of 30 cycles at ss_cold and tt at 250 MHz, and periphery_na at ff_hot was
8.67 nA (signoff sim on a copy of commit 1ca12dd with the new control
block). The precharge now starts 55 ps later at tt and 96 ps later at
ss_cold, which the 250 MHz clock leaves room for.

1.16 Logic rail and clear
-------------------------

The calibration logic now runs on VVDDL, which a second sg13_hv header
(160/0.6 um) gates from VDDL, with its own sg13_hv clamp and 3.2 pF of
thick-oxide gate decoupling. A detector on VDDL (an sg13_hv inverter whose
PMOS is sized against its NMOS for the trip point) feeds a NOR with PD on
VVDDL, and two inverters give CLR_N, so that CLR_N is low while PD is high
or while VVDDL is low. The logic is cleared by CLR_N and RST_N, and takes no
PD of its own. In the benches, a stand-in of the logic's clock load sits on
VVDDL: kit buffers behind the kit clock gate sg13g2_lgcp_1 charge two MIM
capacitors at the two clock edges with 0.68 pC a cycle, the figure that
23 sg13g2_dfrbp_1 take in the kit's typical Liberty (25.1 to 35.3 fJ each,
the upper figure used), and CAL_DONE stops them. Scratch header decks with
nominal devices and the stand-in at 500 MHz gave the figures below.

.. list-table:: Gated rails and CLR_N (scratch header decks, nominal devices)
   :header-rows: 1
   :widths: 46 18 18 18

   * - Quantity
     - ss_cold
     - tt
     - ff_hot
   * - VVDD within 2 % after PD falls (budget 12 ns)
     - 6.9 ns
     - 4.1 ns
     - 2.3 ns
   * - VVDDL within 2 % after PD falls
     - 9.7 ns
     - 5.3 ns
     - 4.1 ns
   * - CLR_N rises after PD falls
     - 8.0 ns
     - 4.0 ns
     - 2.8 ns
   * - VVDDL when CLR_N rises
     - 0.95 V
     - 1.02 V
     - 1.07 V
   * - PD rise to CLR_N fall in a 1 ns PD pulse
     - 0.70 ns
     - 0.44 ns
     - 0.35 ns
   * - Largest VVDDL dip at one clock edge (budget 50 mV at ss_cold)
     - 36.6 mV
     - 54.9 mV
     - 71.9 mV
   * - Detector trip point, share of VDDL (plan: two thirds)
     - 53 %
     - 53 %
     - 57 %

Two figures miss the plan. CLR_N rises 8.0 ns after PD falls at ss_cold,
four cycles at 500 MHz, so the wake at 500 MHz and ss_cold takes the
detector delay and 32 cycles (27 before the search of 1.20), about 36,
against the 30 of the plan; the hv
devices of the NOR are slow at 0.95 V and the header's gate stage takes
1.9 ns. The detector trips at about 0.58 V at ss_cold whatever its sizes,
because the threshold of the sg13_hv NMOS pins it, although CLR_N still
rises only once VVDDL is at 0.95 V or more. The system bench issues its
first read 34 cycles after PD falls (29 before 1.20), so that the logic has finished at
every corner and clock, and wake_cycles prints the cycle count to the end
of that read when it returns the written data. The figure is therefore an
upper bound that the bench's fixed schedule sets.

In power-down at ff_hot the header draws 5.75 nA from VDDP and 2.95 nA from
VDDL, and periphery_na is 8.70 nA with both (signoff sim powerdown at
ff_hot, on commit f1eff73), and 8.72 nA with the trim unit of 1.14 (CI run
of commit 1b43ae3), both on the schematic. The DOUT load stays on VDDL
outside the IP. In the scratch header decks it drew about 11 nA there, by
the difference between the supply and the header's branches, so the
benches feed it apart.

The registers of lucsac_cal run on the kit clock gate sg13g2_lgcp_1, which
CAL_DONE closes and the clear reopens. The build takes that one cell out of
the kit's Verilog library for Icarus and Verilator, with the kit's UDP
file, because Icarus stops on the library's edge-sensitive ifnone paths.
The wake bench of make test fails on any edge of the gated clock while
CAL_DONE is high, and with the gate tied open it gave 96 such failures
(scratch copy). With the gate in d_cosim the system bench at tt read back
every cell with a wake of 30 cycles at 250 and 500 MHz (signoff sim system
at tt, on the working tree after commit 0470c71).

1.17 Crossings
--------------

`make crossings` runs the read, power-down and offset benches (two seeds)
at the corners of signoff/crossings.toml, which the five corners leave
out: the four crossings of supply and temperature, each with the resistor
and capacitor corner of its process corner, and the slow and fast MOS
corners at their own supply and temperature against the opposite resistor
and capacitor corner. The run on commit 484d10e (schematic) gave the
figures below. The read time and read energy are those of the nominal run.

.. list-table:: Crossings (make crossings on commit 484d10e)
   :header-rows: 1
   :widths: 28 14 14 14 16 14

   * - Crossing
     - Read time (ns)
     - Read energy (fJ)
     - Periphery (nA)
     - Residual, seeds 1 and 2 (mV)
     - Step at code 1 (mV)
   * - ss, 1.32 V, -20 C
     - 0.724
     - 289.2
     - 0.20
     - 2.69, 1.24
     - 4.15, 4.02
   * - ff, 1.08 V, 105 C
     - 0.766
     - 203.4
     - 6.83
     - 2.54, 0.84
     - 3.20, 2.97
   * - ss, 1.08 V, 105 C
     - 1.274
     - 179.0
     - 1.49
     - 3.03, 1.19
     - 3.50, 3.31
   * - ff, 1.32 V, -20 C
     - 0.479
     - 316.0
     - 0.84
     - 2.94, 1.21
     - 3.40, 3.00
   * - ss, 1.08 V, -20 C, resistors and capacitors bcs
     - 1.242
     - 171.0
     - 0.20
     - 1.92, 1.58
     - 2.82, 2.75
   * - ff, 1.32 V, 105 C, resistors and capacitors wcs
     - 0.559
     - 334.7
     - 8.88
     - 1.02, 0.31
     - 3.34, 2.86

Every block works at the six crossings, and the rows that the benches judge
are met there: the worst residual is 3.03 mV, the slowest read 1.274 ns and
the largest periphery current 8.88 nA. The read energy follows the supply
and is judged at tt only. An earlier run on commit 61a312c, before the
offset bench took the sign of a slow latch (2.10), stopped at ss, 1.08 V
and 105 C in seed 1; seed 1 now decides there.

1.18 Drawn core
---------------

The core is drawn in Magic by layout/lucsac_core.tcl, which places the
kit's devices with the kit's Magic Tcl and wires them by coordinates. The
input pair is drawn ABBA in one diffusion with dummies at both ends, and
the latch PMOS directly above it in one diffusion, MS4 MS3 MS3 MS4. The
two sides are mirrored about the centre line, and the trim units of each
side sit in two columns of eight beside the pair, one side the mirror of
the other, with their drain, gate and tail buses between the SO_T and SO_C
stubs so that both nodes see risers of nearly equal length. The core is
25.04 by 22.67 um (567.8 um2), passes the kit's DRC deck and LVS against
the core's netlist less its estimated wire loads (signoff run --only
drc,lvs), and the project's own script gives 7.01 um as the largest
distance from an N+ area to a substrate tie and no wide-metal spacing
violation (make rules).

Extraction gave the wiring capacitance below, against the first drawing
without the trim array and against the estimates of the schematic.

.. list-table:: Wiring capacitance of the drawn core (signoff extract)
   :header-rows: 1
   :widths: 34 22 22 22

   * - Net
     - Estimate in the schematic
     - Without trim array
     - With trim array
   * - SO_T, SO_C
     - 2 fF
     - 5.28, 5.44 fF
     - 14.48, 14.57 fF
   * - SO_T to SO_C
     - none
     - 1.07 fF
     - 2.76 fF
   * - TAIL
     - 1 fF
     - 3.24 fF
     - 9.84 fF
   * - SL_T, SL_C
     - 3 fF
     - 3.31, 3.04 fF
     - 3.36, 3.03 fF

The trim array's drain lines, gate bus and tail lines put about 9 fF more on
each latch node, and the extracted core does not yet work as the schematic
does. With the layout key in the column configuration, the offset bench
gave steps of 9 to 12 mV at code 1 and residuals of 5.10 to 11.24 mV at tt
and ff_hot (seeds 1 to 3), and at ss_cold the latch was still unresolved at
the decision time in all three seeds, while the read time at ss_cold rose
to 1.485 ns (signoff sim offset and read on the working tree after commit
61a312c, with the layout key, stopped before sf_cold and fs_hot). The step
follows the capacitance that a unit's source node moves between the latch
node and the tail, and the drawn source nodes carry 0.58 fF on average
against a junction's worth in the schematic. The column configuration
therefore still simulates the schematic with its estimated wire loads, and
the core configuration judges the extracted core, whose row stays open. A
denser unit with short drain lines, and a trim that does not rely on the
source node's capacitance, come next.

1.19 Trim units with a twin node
-------------------------------

A unit whose source node moves from the latch node to the tail gives a
step set by that node's capacitance, so the drawn wiring sets the step.
Each unit was therefore given a twin node of the same drawing, which takes
the latch node while the unit's own node is on the tail, so that each
latch node carries the same capacitance whatever the code. The offset bench
on scratch copies of the core (signoff sim offset, seeds 1 and 2, on the
working tree after commit 0470c71) gave the steps below, as lsb_mv and
full_scale_mv.

.. list-table:: Steps with 0 and 0.6 fF added on every source and twin node
   :header-rows: 1
   :widths: 40 20 20 20

   * - Unit
     - ss_cold
     - tt
     - ff_hot
   * - Present unit, 0 fF
     - 2.61 / 3.14
     - 3.80 / 4.27
     - 3.59 / 4.14
   * - Present unit, 0.6 fF
     - 5.66 / 7.20
     - 8.34 / 10.04
     - no flip found
   * - Twin, nFET switch to the tail, dummy gate on TAIL, unit
       0.15/0.5 um, 0 fF
     - 1.76 / 1.24
     - 3.41 / 2.39
     - 5.01 / 3.72
   * - The same, 0.6 fF
     - 1.48 / 1.03
     - 3.13 / 2.19
     - 5.17 / 4.07

The twin works as meant: 0.6 fF on every node moved the steps by 0.4 mV at
most, where it doubled those of the present unit. What is left is the
unit's current against the charge of its gate on the other latch node, and
that difference does not track the corners. Over unit lengths of 0.13 to
0.8 um and switch widths of 0.15 to 1.0 um the step at ff_hot was 3 to 6
times that at ss_cold, and it changed sign near L = 0.6 um. With the twin
as first drawn (PMOS switches only, and a dummy whose gate is on VSS) the
trim acted backwards, with steps of -1.2 to -2.0 mV, because an on unit's
source node cannot follow the tail below a PMOS threshold, and the
calibration ran to code -15. A dummy that matches the gate charge instead,
an nFET capacitor on the other latch node that sits on the tail while its
unit is off, gave 0.34, 1.5 and 6.5 mV a unit at ss_cold, tt and ff_hot
with a unit of 0.15/0.6 um, and 0.31, 0.6 and 3.1 mV at 0.15/0.13 um. The
best twin (table above, five corners in three seeds) stepped 1.11 to 5.01
mV, with 16.7 mV of full scale at ss_cold, and its flips moved by up to
7.8 mV at ss_cold with 1 ns of precharge. Its read time at ss_cold was
1.367 ns against 1.288 ns. Near L = 0.6 um the two terms track each other:
a unit of 0.15/0.6 um stepped only 0.7 to 1.3 mV, but evenly over the three
corners, and 0.3/0.6 um stepped 2.42 to 3.07, 3.32 to 3.86 and 3.00 to
3.31 mV at code 1 and 1.80 to 2.00, 2.15 to 2.40 and 1.52 to 1.79 mV over
code 15 at ss_cold, tt and ff_hot. At 0.45/0.6 um the step at code 1 rose
to 7.1 to 7.6 mV at tt and ff_hot, with 3.7 to 4.5 mV over code 15, and one
seed at ss_cold was unresolved at the decision time.

A drawing of the twin units (six devices a unit, a 3 by 5 common-centroid
array a side, DRC and LVS clean) put 32.3 fF of wiring on each latch node
and 27.8 fF on the tail, against 14.5 and 9.8 fF before, while the source
and twin nodes came out within 0.03 fF of each other (signoff extract of a
scratch layout). The extraction charges 60 to 80 aF/um on a long line
wherever it runs, and fifteen separate units a side need about 30 um of
line on each node.

The present unit is kept. Its step tracks the corners within 1.6 because
it comes from capacitance, but it needs a source node of about 0.1 fF,
where a PMOS switch across the well edge cannot be drawn under 0.3 fF. Two
ways remain open: a unit whose switched node is a diffusion shared with
its switch, which needs an nFET switch and a cure for the memory that
such a switch gave in 1.8, or bits drawn as single multi-finger devices
with a twin of their gate charge, which shortens the lines that the
separate units need.

1.20 Calibration decisions sampled before they arrived
-----------------------------------------------------

The logic took DOUT at the rising CLK edge after each firing. On the
extracted core at ss_cold the tail fires about 0.9 ns after the CLK fall,
behind PCS_N, the calibration delay chain, ISO and the ISO to SAE_I stages,
and a firing needs 1.2 to 1.5 ns more to reach the logic's input. The wake
bench (signoff sim wake at ss_cold, seeds 1 and 2, with the core extracted,
on the working tree after commit c048fab) found 2 and 4 of the 15 decisions
reaching the logic 0.05 to 0.38 ns after the edge meant to sample them, so
the logic counted the firing before in their place. A scratch run of seed 2
with probes on the core split that path as 0.38 ns from the CLK fall to
PCS_N and the delay chain, 0.21 ns to ISO, 0.31 ns to SAE_I, 0.70 to 1.04
ns of regeneration to the latch-node buffers, 0.27 to 0.39 ns through the
set-reset latch and DOUT, and 0.1 ns through the logic's input buffer.

Faster stages were tried first, on the extracted netlist of scratch runs of
the same seed. SAE_I from ISO through two inverters saved 0.17 ns and kept
every decision. A shorter delay chain saved 0.12 ns more but moved the
calibrated code by two steps, which shows that the captured offset depends
on how long ISO waits after the precharge, so the chain stays. Wider set-
reset latch nFETs saved up to 0.07 ns. An output gate on ST, with or
without a dummy gate on SC, changed the sign that the calibration found,
because the buffers' load takes part in the latch's balance. None of these
reaches a margin at the decisions nearest the flip point, whose
regeneration has no upper bound, so the circuit was left as it was.

The logic now takes DOUT on the next CLK fall, just before the next firing
can move it, which gives each decision a full clock period. A decision is
then counted one cycle late, so each group of the search takes four
firings, the first of which still holds the previous code and is not
counted. The calibration takes 20 cycles in place of 15, CAL_DONE rises at
cycle 29 after CLR_N, and the benches issue the first read 34 cycles after
PD falls. The logic testbench now moves DOUT 0.7 of a period after each CLK
fall.

In the CI run on a clean clone of commit 686daf8 the wake bench, with the
core extracted and seeds 1 to 3, found no missed decision at any corner,
and the least margin was 1.643 ns at ss_cold (2.684 tt, 3.021 ff_hot, 2.299
sf_cold, 2.211 fs_hot). The system bench read back every cell at every
corner at 250 MHz with a wake of 35 cycles, and the residual offset and the
calibrated reads gave the worst figures of the CI run of commit 4480561,
on the schematic and on the extracted core alike.

2 Benches
=========

2.1 Set-reset latch state at time zero
--------------------------------------

The read bench set v(dout) with .ic, which a driven node ignores. The latch
came up holding 1, so the read of a 1 gave no DOUT edge and the read time
was not measured. The benches now set Q and QB of the set-reset latch.

2.2 Transient step
------------------

A transient written as 'tran 2p T' caps the internal step at 2 ps, and the
read bench took 6 minutes. A maximum step of 20 ps in the read benches and
50 ps in the system bench keeps every edge resolved (the step still shrinks
at edges) and runs four times faster.

2.3 Logic in the second transient
---------------------------------

The system bench runs two transients in one ngspice process, one for each
wake case. Icarus refused the second ('This VVP simulation has already run
and can not be reused'), so the long-sleep case ran with no logic. d_cosim
now loads a Verilator build of the same RTL, through a wrapper with one
input and one output vector, because the Verilator shim orders separate
ports itself. Icarus still runs the logic tests. A log line of either fault
fails the bench.


2.4 No operating point with mismatch
------------------------------------

With mismatch at ss_cold, ngspice found no operating point for one seed of
the offset bench and for 15 of 20 seeds of the whole column in the readcal
bench, and the runs stopped (signoff sim). The offset bench now starts its
transients from zero with the supplies on, followed by the wake burst and
two warm-up firings. Starting the column reads the same way stopped 12
seeds at ff_hot at the first time step, where the supplies step on against
the VDDP branch (CI run of commit 495c18e). The readcal bench therefore
starts from the operating point, and reruns from set states of the rail,
bitlines, sense lines, latch nodes and PD_N only where that fails.

2.5 Calibrated reads on another draw
------------------------------------

In seeds 3, 5 and 16 at ss_cold and seed 16 at sf_cold, the readcal bench
read both values correctly even with full scale on the wrong side (signoff
sim and the CI run of commit 495c18e). The kit draws mismatch per device in
the order in which the netlist expands. The calibration deck placed the core
first, while the read deck placed the bench drivers, the array and the
precharge ahead of it, so the code on the pins had been found for another
core, and neither the calibrated nor the wrong-side reads tested the core
that had been calibrated.

Fix: lucsac_column places the core first and ctrl second, as the core-alone
decks do, and every bench instantiates its circuit under test before any
driver. The readcal bench prints the threshold shift of the core's first
and last transistor after the last run of each deck and fails when they
differ. With the fix, seeds 1 to 5 at ss_cold read without error at
splits of 30.17 to 30.55 mV, the wrong side gave an error in each, and both
decks drew the same shifts (signoff sim readcal --corner ss_cold
--samples 5, run on the benches once the fix was in).

The offset bench finds its code in one deck and measures the flips in
another in the same way, so it now makes the same check between its
calibration and its firings. Both decks drew the same shifts at ff_hot,
seeds 1 and 2, with the residuals of the CI run of commit 7acebfa (signoff
sim offset --samples 2).

2.6 CPU of the sampled benches
------------------------------

The plan gives 25 s of CPU an offset sample, 90 s a readcal sample and
300 s a system run, on one thread. The first cut took 88 to 138 s, 81 to
165 s and 243 to 403 s. Three changes were made, each checked against the
figures that it must not move.

- Calibration tolerance. Any deck with an XSPICE device runs with trtol 1
  in place of 7, which doubled the CPU of the calibration transient (50.2 s
  against 26.7 s at tt, seed 1, scratch deck, same code). The firings, which
  carry no XSPICE device, always ran at 7, so the calibration now sets
  xtrtol to 7 as well. The offset bench then gave the same flips, to the
  0.01 mV, at ss_cold and ff_hot seeds 1 and 2 (signoff sim offset,
  --samples 2).
- Flip search. Each firing returns the latch difference over its
  evaluation, and the next firing is placed by regula falsi on it. Every
  flip still ends on two firings that decided opposite ways, now no more
  than 0.2 mV apart. The firings fell from 52 to between 18 and 29 a sample, and
  the flips moved by 0.16 mV at most against the bisection (tt, ss_cold
  and ff_hot, seeds 1 and 2, signoff sim).
- System schedule. Power-down lasts two cycles, after which VVDD is below
  30 mV at every corner, the leading and trailing idle cycles were cut, and
  the transient keeps trtol 7 as above. Errors, wake_cycles and codes are
  unchanged at all five corners, and a run takes 219 to 266 s (signoff sim
  system, each corner once).
- Readcal start. From the operating point the column reads now start in
  the precharge of cycle 1, with CLK high in the operating point, and only
  a start from set states simulates cycle 0 to settle them. The first
  3 ns took 7.2 s of a 19.3 s pass at tt, and the five transients of seed 1
  at tt fell from about 100 s to 82 s, with the same result (errors 0,
  split 30.04 mV against 30.13 mV, one wrong-side error), in two scratch
  readcal runs side by side on the benches before and after that
  change.

These did not pay and were dropped:

- A looser reltol in the calibration (31.6 s at 1e-3, 40.4 s at 3e-4,
  same code in the scratch deck). The calibration's decisions are what the
  offset bench measures, so it stays at 1e-4. A larger tstep or maximum
  step left the step count unchanged.
- A firing period of 4.0 ns in place of 4.5 ns moved the flip by 2.05 mV
  at ss_cold (memory), and a 200 ps maximum step in the firings cost 30 to
  45 % more CPU.
- A maximum step of 50 ps in the column reads of the readcal bench (12.7 to
  16.9 s a pass against 13.4 to 15.3 s), and a retiming model that takes
  the delay to the frozen split from the first pass. That model still took
  three retimed passes in seeds 1 to 5 at ss_cold, as the secant does,
  because the frozen split grows more slowly than the free-running split.
- A maximum step of 400 ps in the system bench (more rejected steps).
- Firings of 3.0 ns (1.5 ns of precharge and 1.5 ns of evaluation) in
  place of 4.5 ns. A sample at tt took 67.5 to 72.9 s against 68.2 to
  70.3 s, because the step count follows the edges rather than the length,
  and at ss_cold the latch was still unresolved at the decision time in
  both seeds (scratch copy of the offset bench, seeds 1 and 2, on the
  working tree after commit 0470c71). The calibration took 24 to 31 s of
  each sample and the firings the rest.

In the CI run on a clean clone of commit 7acebfa, with both configurations
sharing the 8 cores, an offset sample took 52 to 95 s, a readcal sample
93 to 149 s and a system run 163 to 258 s, and the whole CI 66 minutes.
The system bench now meets its 300 s, while the offset and readcal benches
and the whole CI still miss the plan. The calibration transient alone takes
about 27 s, and the firings need 4.5 ns each to leave no memory with the
present trim unit, so the rest waits for the trim unit of the revised plan.

2.7 No operating point of the read bench at ss_cold
---------------------------------------------------

Once lucsac_column placed the core first, the read bench found no operating
point at ss_cold (a CI run of a commit that never landed, made once the core
came first), although the order of the instances changes no nominal device.
The deck held CLK low at time zero, so
the operating point was solved with the precharge off and the bitlines held
by their initial conditions. CLK now starts high, which puts the operating
point in the precharge that the first cycle applies anyway. The read time
at ss_cold is 1.408 ns as before, and the other corners gave the same read
times and splits (signoff sim read and energy, every corner, once CLK
started high, and the CI run of commit 7acebfa).

2.8 Write path and SAE timing of the system bench
-------------------------------------------------

The system stimulus changed WE and DIN only on write and read cycles, so
both stayed high from the last write through power-down and all fifteen
firings, and the latch fired on sense lines with the write path on. Idle
cycles now return WE and DIN to 0, and ctrl holds its internal write
enable low while CAL is high, so the calibration runs the dummy read of the
plan whatever the pins do.

SAE rose 110 ps after the CLK fall at every corner and clock, which gave
8 to 11 mV at the latch. The bench now times SAE itself. A third case,
which reads a 1 and a 0 with the logic held in reset, runs first: a late
pass finds when each split reaches 30 mV, and two passes, fired there less
the delay from SAE to ISO, move the delay by the secant on the smaller
frozen split (commit ee13098 had one such pass, which left 28.0 to 28.9 mV
at tt and ss_cold, so the second was added). Both cases then fire every read at that delay after
the CLK fall, and the analysis prints the split of each read as SAE_I
reaches a fifth of VDD. The timing passes run at reltol 1e-4, because at
the 1e-3 of the two cases the split came out 30.2 mV where 1e-4 gave
28.9 mV for the same delay (tt, scratch copies of the bench). At tt SAE
now fires 145 ps after the CLK fall, and the reads of both cases parted
the latch by 30.1 mV or more, with no errors and a wake of 26 cycles
(signoff sim system at tt on commit ee13098). With the logic rail of 1.16
the first read moved to cycle 29, and in the CI run of commit 1b43ae3 the
reads parted the latch by 30.2 to 32.5 mV at the five corners.

With the write enable gate in ctrl, the long-sleep case stopped with a
time step too small, at 6.5 ns at reltol 1e-3 and at 55 ns at 1e-4, where
the control block without the gate ran through at 1e-3 (scratch copies of
the bench at tt). A maximum step of 50 ps in place of 100 ps runs it through, at about
28 s more CPU in the written case. The bench took 288 s at tt on commit
ee13098, of which 32 s were the timing passes, against its 300 s, and 377
to 584 s in the CI run of commit 1b43ae3, with the logic's load stand-in,
the longer wake and both configurations sharing the cores.

2.9 Wrong-side reads of the calibrated-read bench
-------------------------------------------------

With the trim unit of 1.14, seed 2 at ss_cold and at sf_cold read both
values correctly with full scale on the wrong side, and the bench stopped
because it could not see an offset (signoff sim readcal, --samples 2, on
commit e7c5365). Full scale is 47 mV at ss_cold at the bitline ports, where
the offset bench applies its split as a steady level, but the split of a
read reaches the latch nodes through the isolation gates in about 0.3 ns,
and only 60 to 70 % of a port split arrives in that time at ss_cold. Full
scale at the latch nodes is therefore about 30 mV there, the same as the
split of a read, which the trim must not be sized to overturn: the
specification asks its range to cover four sigma of the pre-trim offset,
24 to 26 mV at the ports. The wrong-side reads now fire earlier than the
timed reads by the time that the split takes to grow by 40 mV at the rate
that the timing passes measured, and the bench prints the larger of their
two splits as wrong_split_mv. A shift of 20 mV left 21 to 24 mV, because
the frozen split grows more slowly than the free-running one, and 40 mV left
8.7 to 14.0 mV, with an error in each seed (seeds 1 and 2 at ss_cold and
sf_cold, signoff sim readcal). The calibrated reads are still judged at
30 mV.

2.10 Slow latch at the offset bench's decision time
---------------------------------------------------

With latch PMOS of 2.0 um, seeds 5, 8, 9, 10, 16, 19 and 20 at ss_cold
stopped the offset bench, because a firing near the flip left the latch
nodes only 0.015 to 0.42 V apart 0.1 ns before CLK rose, and the bench then
took the firing as undecided (a CI run of commit 34328a7, stopped once the
offset rows were in). The latch regenerates away from its balance point, so
such a firing lies far closer to the flip than the 0.2 mV bracket. The
bench now takes the sign of the node difference once it exceeds 5 mV, and
still stops below that. Seeds 1 to 10 at ss_cold then all gave residuals,
0.60 to 3.17 mV (signoff sim offset at ss_cold, --samples 10, with the
change).

2.11 Calibration through the column with mismatch
-------------------------------------------------

The system bench runs without mismatch in CI. Once, a scratch configuration
gave it a sampled row at tt and 250 MHz, so that seeds 1 to 8 drew the same
cores as the offset bench's seeds 1 to 8 (the column instantiates the core
first). The logic then calibrated each core through the column wiring and
read back every cell with a wake of 30 cycles. Seed 3, with a pre-trim
offset of +16.97 mV, ended at code -4, and seed 8, with -14.57 mV, at code
+4. The offset bench gave -4 and +3 for the same draws, and the other six
seeds ended within one code of it (signoff sim system with the scratch
row, on commit a4997de, against the offset bench in the CI run of commit
4480561, whose circuits are the same). A sample took 373 to 815 s of CPU,
with the CI sharing the cores.

2.12 Start from set states lost in the shared SAE passes
--------------------------------------------------------

When the read and readcal benches came to source one script for their SAE
passes, the readcal bench's fallback for a draw with no operating point
still added uic to the transients of the deck alone, so the passes in the
script again asked for an operating point. In the CI run of commit 4480561
seed 19 at ss_cold found none, every pass failed, and the bench printed no
result, which failed CI. The fallback now writes a copy of each sourced
script with uic on its transients into the run folder and sources that
copy, and tests/test_readcal.py checks it. The same draw then read both
cells with no error at a split of 30.02 mV, with an error on the wrong side
(python3 -m lucsac.readcal on that run's header and netlist, commit
10d1a4a). The first attempt from the operating point still runs all its
passes before the fallback, which cost that seed 373 s of CPU.
