=====================
lucsac design notes
=====================

Each entry below is a failure met while the first cut of the column was
built, with its cause and its fix. Figures name the run that showed them.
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

1.7 Trim units that acted the wrong way or remembered
-----------------------------------------------------

The first trim unit was a leg on the latch node with the gate of the input
nFET, and a long switch (0.15/1.0 um) to the tail, as planned. A scratch
core deck at tt found the flip point of the latch against bitline split for
each code. With the T-side units on, the latch favoured SO_T by 0.55 mV a
unit, 8 mV at full scale, which is the sign that makes the search run away
to code 15, and far short of the range. In a deck that fires eight times in
a row, a split of 3 mV could not move the latch off its last decision: the
middle node of every unit that is off floats on the latch node through its
leg and keeps the charge of the last decision.

The unit is now a short switch (0.3/0.13 um) on the latch node and a leg
(0.15/0.5 um) with the gate of the input nFET to the tail. An off unit's
middle node then sits on the shared tail. A T-side unit makes SO_T lose,
which cancels an offset that makes SO_T win, as the logic assumes. The
scratch decks gave 2.7 mV for the first unit and 28 mV at full scale at tt,
3.9 and 44 mV at ff_hot, and the eight-firing deck followed splits of
1.5 mV of either sign.

At ss_cold the same decks gave about 1 mV a unit and 9.5 mV at full scale.
Both latch nodes fall to about 0.48 V before they part, where neither pair
has much gain at 1.08 V and -20 C, and the units hardly move the decision.
This is not fixed in this cut.
