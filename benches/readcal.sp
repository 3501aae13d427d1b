* lucsac readcal testbench: reads at a 30 mV split with the calibrated code as pins
* ============================================================================
* readcal.sp    Calibrated reads of the whole column
* ============================================================================

* lucsac/readcal.py calibrates the core first, then adds the models, the
* cells and the code to this deck.

.include $ROOT/spice/lucsac_array.sp
.include $ROOT/spice/lucsac_column.sp
.include $ROOT/benches/drivers.sp

* From the operating point the deck starts in the precharge of cycle 1, so
* every time below is moved back by one cycle. lucsac/readcal.py sets skip
* to 0 where it starts from set states, and cycle 0 then settles them.
.param skip=1
.param tclk=3n
.param shift={skip*tclk}
.param tsae1={2*tclk-0.3n-shift}
.param tsae2={3*tclk-0.3n-shift}
.param pin_t0=0 pin_t1=0 pin_t2=0 pin_t3=0
.param pin_c0=0 pin_c1=0 pin_c2=0 pin_c3=0
.param wrong_t=0 wrong_c=1
.csparam tclk={tclk}
.csparam shift={shift}
.csparam tsae1_late={tsae1}
.csparam tsae2_late={tsae2}
.csparam wrong_t={wrong_t}
.csparam wrong_c={wrong_c}
.csparam vdd_run={vdd}

* ----------------------------------------------------------------------------
* Column
* ----------------------------------------------------------------------------

* first, so that its core draws the mismatch of the calibrating deck
xcol wl0 wl1 low low low low low low low low low low low low low low
+ clk sae low low low low low low
+ trim_t0 trim_t1 trim_t2 trim_t3 trim_c0 trim_c1 trim_c2 trim_c3
+ dout vdda vddp vddl vvddl clr_n 0 lucsac_column

xload dout_l dout vddl 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vdda   vdda   0 {vdd}
vddp   vddp   0 {vdd}
vddl   vddl   0 {vdd}
vbench vbench 0 {vdd}

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* cycle 0 precharges, cycle 1 reads row 1 (a 1) and cycle 2 row 0 (a 0); the
* wordline falls 50 ps after ISO
vclk clk_src 0 pulse({vdd} 0 {tclk/2} 30p 30p {tclk/2-30p} {tclk})
vwl1 wl1_src 0 pwl(0 0 {1.5*tclk+150p-shift} 0 {1.5*tclk+180p-shift} {vdd}
+                  {tsae1+150p} {vdd} {tsae1+180p} 0)
vwl0 wl0_src 0 pwl(0 0 {2.5*tclk+150p-shift} 0 {2.5*tclk+180p-shift} {vdd}
+                  {tsae2+150p} {vdd} {tsae2+180p} 0)
vsae sae_src 0 pwl(0 0 {tsae1} 0 {tsae1+30p} {vdd} {2*tclk-shift} {vdd} {2*tclk+30p-shift} 0
+                  {tsae2} 0 {tsae2+30p} {vdd} {3*tclk-shift} {vdd} {3*tclk+30p-shift} 0)
vlow low_src 0 0
vpt0 pt0_src 0 {pin_t0*vdd}
vpt1 pt1_src 0 {pin_t1*vdd}
vpt2 pt2_src 0 {pin_t2*vdd}
vpt3 pt3_src 0 {pin_t3*vdd}
vpc0 pc0_src 0 {pin_c0*vdd}
vpc1 pc1_src 0 {pin_c1*vdd}
vpc2 pc2_src 0 {pin_c2*vdd}
vpc3 pc3_src 0 {pin_c3*vdd}

xdclk clk_src clk     vbench 0 bench_drive
xdwl0 wl0_src wl0     vbench 0 bench_drive
xdwl1 wl1_src wl1     vbench 0 bench_drive
xdsae sae_src sae     vbench 0 bench_drive
xdlow low_src low     vbench 0 bench_drive
xdpt0 pt0_src trim_t0 vbench 0 bench_drive
xdpt1 pt1_src trim_t1 vbench 0 bench_drive
xdpt2 pt2_src trim_t2 vbench 0 bench_drive
xdpt3 pt3_src trim_t3 vbench 0 bench_drive
xdpc0 pc0_src trim_c0 vbench 0 bench_drive
xdpc1 pc1_src trim_c1 vbench 0 bench_drive
xdpc2 pc2_src trim_c2 vbench 0 bench_drive
xdpc3 pc3_src trim_c3 vbench 0 bench_drive

* Many mismatch draws at ss_cold leave ngspice no operating point of the
* whole column. lucsac/readcal.py then reruns the deck with its transients
* started from these states (uic), and cycle 0 settles the rest before the
* first read. The operating point comes first, because at ff_hot a start
* with the supplies stepping on stops the transient.
.include $ROOT/benches/column_ic.sp
.ic v(xcol.xcore.q)=0 v(xcol.xcore.qb)={vdd}
.ic v(xcol.vvdd)={vdd} v(xcol.xheader.pd_n)={vdd} v(xcol.xctrl.pd_n)={vdd}
.ic v(xcol.blt0)={vdd} v(xcol.blt1)={vdd} v(xcol.blt2)={vdd} v(xcol.blt3)={vdd}
.ic v(xcol.blc0)={vdd} v(xcol.blc1)={vdd} v(xcol.blc2)={vdd} v(xcol.blc3)={vdd}
.ic v(xcol.xcore.sl_t)={vdd} v(xcol.xcore.sl_c)={vdd}
.ic v(xcol.xcore.so_t)={vdd} v(xcol.xcore.so_c)={vdd} v(xcol.xcore.tail)={vdd}

.save v(wl0) v(wl1) v(dout) v(xcol.xcore.so_t) v(xcol.xcore.so_c) v(xcol.iso) v(xcol.sae_i)

* ----------------------------------------------------------------------------
* Reads at the 30 mV split, then full scale on the wrong side at 10 mV
* ----------------------------------------------------------------------------

.control
set num_threads=1
let value = 3*tclk + 0.6n - shift
set stop = $&value
let value = 1.5*tclk - shift
set start1 = $&value
let value = 2.5*tclk - shift
set start2 = $&value
let value = vdd_run/5
set fire = $&value
let value = 2.5*tclk - 0.1n - shift
set end1 = $&value
let value = 3*tclk + 0.5n - shift
set end2 = $&value
let value = 0.7*vdd_run
set high = $&value
let value = 0.3*vdd_run
set low = $&value

* SAE timed for a 30 mV split at the latch
source $ROOT/benches/sae_passes.ngs

* the last pass was simulated with past_one and past_zero, and DOUT holds
* through the next precharge; "<" would redirect, so lt and gt compare
meas tran level_one find v(dout) at=$end1
meas tran level_zero find v(dout) at=$end2
let errors = (level_one lt $high) + (level_zero gt $low)
set errors = $&errors
let split_one = $last_one
let split_zero = 0 - ($last_zero)
let split_mv = 1e3*split_one
if split_zero < split_one
  let split_mv = 1e3*split_zero
end
set split_mv = $&split_mv

* Full scale on the side that the calibration did not pick, fired earlier by
* the time that the split takes to grow by 40 mV at the rate of the passes,
* which leaves about 10 mV. Full scale at the latch nodes is only 60 to 70 %
* of its figure at the bitline ports, because the split reaches the nodes
* through the isolation gates in about 0.3 ns, and at ss_cold that can be
* less than the 30 mV of a read, so a 30 mV read would not always show it.
let value = $past_one - 0.04/$rate_one
set wrong_one = $&value
let value = $past_zero - 0.04/$rate_zero
set wrong_zero = $&value
alterparam tsae1 = $wrong_one
alterparam tsae2 = $wrong_zero
alterparam pin_t0 = $&wrong_t
alterparam pin_t1 = $&wrong_t
alterparam pin_t2 = $&wrong_t
alterparam pin_t3 = $&wrong_t
alterparam pin_c0 = $&wrong_c
alterparam pin_c1 = $&wrong_c
alterparam pin_c2 = $&wrong_c
alterparam pin_c3 = $&wrong_c
reset
tran 2p $stop 0 20p
rusage time
let split = v(xcol.xcore.so_t) - v(xcol.xcore.so_c)
meas tran fire_one when v(xcol.sae_i)=$fire rise=1 from=$start1
meas tran fire_zero when v(xcol.sae_i)=$fire rise=1 from=$start2
meas tran wrong_split_one find split at=$&fire_one
meas tran wrong_split_zero find split at=$&fire_zero
meas tran level_one find v(dout) at=$end1
meas tran level_zero find v(dout) at=$end2
let wrong = (level_one lt $high) + (level_zero gt $low)
let wrong_split = abs(wrong_split_one)
if abs(wrong_split_zero) > wrong_split
  let wrong_split = abs(wrong_split_zero)
end
let wrong_split_mv = 1e3*wrong_split

echo "readcal result: errors $errors split_mv $split_mv wrong_side_errors $&wrong wrong_split_mv $&wrong_split_mv"
.endc

.end
