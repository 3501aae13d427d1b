* lucsac system testbench: write, power down, wake, calibrate, read back
* ============================================================================
* system.sp    Whole column with the calibration logic in the loop
* ============================================================================

.param wake_case=0
.param sae_delay=0.3n
.csparam vdd_run={vdd}
.include $ROOT/spice/lucsac_array.sp
.include $ROOT/spice/lucsac_column.sp
.include $ROOT/spice/lucsac_cal_cosim.sp
.include $ROOT/benches/drivers.sp
.include $ROOT/benches/logic_load.sp
.include $ROOT/benches/system_stimulus.sp

* ----------------------------------------------------------------------------
* Column and logic
* ----------------------------------------------------------------------------

* The kit draws mismatch per device in netlist order, so the column comes
* ahead of the bench drivers and draws as in the other benches.

xcol wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ clk sae we din col0 col1 pd cal
+ trim_t0 trim_t1 trim_t2 trim_t3 trim_c0 trim_c1 trim_c2 trim_c3
+ dout vdda vddp vddl vvddl clr_n 0 lucsac_column

* d_cosim draws no current, so a stand-in of the logic's clock load sits on
* its rail and stops with CAL_DONE as the logic's clock gate does
xcal clk rst_n clr_n dout_l cal cal_done
+ trim_t0 trim_t1 trim_t2 trim_t3 trim_c0 trim_c1 trim_c2 trim_c3
+ vvddl 0 lucsac_cal_cosim
xlogic clk cal_done vvddl 0 logic_load
xload  dout_l dout vddl 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vdda  vdda  0 {vdd}
vddp  vddp  0 {vdd}
vddl  vddl  0 {vdd}
vbench vbench 0 {vdd}

* ----------------------------------------------------------------------------
* Bench drivers
* ----------------------------------------------------------------------------

xdclk    clk_src clk    vbench 0 bench_drive
xdsae    sae_src sae    vbench 0 bench_drive
xdwe     we_src we     vbench 0 bench_drive
xddin    din_src din    vbench 0 bench_drive
xdcol0   col0_src col0   vbench 0 bench_drive
xdcol1   col1_src col1   vbench 0 bench_drive
xdpd     pd_src pd     vbench 0 bench_drive
xdrst_n  rst_n_src rst_n  vbench 0 bench_drive
xdwl0    wl0_src wl0    vbench 0 bench_drive
xdwl1    wl1_src wl1    vbench 0 bench_drive
xdwl2    wl2_src wl2    vbench 0 bench_drive
xdwl3    wl3_src wl3    vbench 0 bench_drive
xdwl4    wl4_src wl4    vbench 0 bench_drive
xdwl5    wl5_src wl5    vbench 0 bench_drive
xdwl6    wl6_src wl6    vbench 0 bench_drive
xdwl7    wl7_src wl7    vbench 0 bench_drive
xdwl8    wl8_src wl8    vbench 0 bench_drive
xdwl9    wl9_src wl9    vbench 0 bench_drive
xdwl10   wl10_src wl10   vbench 0 bench_drive
xdwl11   wl11_src wl11   vbench 0 bench_drive
xdwl12   wl12_src wl12   vbench 0 bench_drive
xdwl13   wl13_src wl13   vbench 0 bench_drive
xdwl14   wl14_src wl14   vbench 0 bench_drive
xdwl15   wl15_src wl15   vbench 0 bench_drive

* ----------------------------------------------------------------------------
* Run both cases
* ----------------------------------------------------------------------------

.save v(dout_l) v(cal_done) v(xcol.vvdd)
+ v(trim_t0) v(trim_t1) v(trim_t2) v(trim_t3)
+ v(trim_c0) v(trim_c1) v(trim_c2) v(trim_c3)
+ v(xcol.xcore.so_t) v(xcol.xcore.so_c) v(xcol.sae_i) v(xcol.iso) v(clr_n) v(vvddl)

.control
set num_threads=1

* ngspice drops trtol from 7 to 1 for the whole circuit once it holds an
* XSPICE device. The bridges pass logic levels only, so the transistors keep
* the trtol of the read bench, which takes a third off the CPU. DOUT then
* crosses up to 42 ps earlier (tt, ss_cold), with 1.9 ns left to its
* sample point.
set xtrtol=7

* SAE timing
* The timing case reads a 1 and a 0 with the logic in reset, at the
* header's reltol, because at the cases' reltol the split comes out 1.3 mV
* high at tt. A late pass finds when each split reaches 30 mV. Two passes
* then fire there, less the delay from SAE to ISO, and move the delay by
* the secant on the smaller split frozen at the firing (the split as SAE_I
* reaches a fifth of vdd). Every read of both cases fires at the delay that
* the last secant gives, and the analysis prints the split of those reads.
let value = cycles_timing*tclk
set stop_timing = $&value
let value = vdd_run/5
set fire = $&value
let value = vdd_run/2
set half = $&value
let value = 0.5*tclk
set fall_one = $&value
let value = 1.5*tclk
set fall_zero = $&value
let value = tclk/2 - 0.3n
set late = $&value
alterparam wake_case = 2
alterparam sae_delay = $late
reset
tran 5p $stop_timing 0 20p
rusage time
let split = v(xcol.xcore.so_t) - v(xcol.xcore.so_c)
meas tran t20_one when split=0.02 rise=1 from=$fall_one
meas tran t30_one when split=0.03 rise=1 from=$fall_one
meas tran t40_one when split=0.04 rise=1 from=$fall_one
meas tran t20_zero when split=-0.02 fall=1 from=$fall_zero
meas tran t30_zero when split=-0.03 fall=1 from=$fall_zero
meas tran t40_zero when split=-0.04 fall=1 from=$fall_zero
meas tran iso_one when v(xcol.iso)=$half rise=1 from=$fall_one
meas tran iso_zero when v(xcol.iso)=$half rise=1 from=$fall_zero

* the isolation gates freeze the split about when ISO crosses half of vdd
let delay_one = t30_one - (iso_one - $fall_one - $late) - $fall_one
let delay_zero = t30_zero - (iso_zero - $fall_zero - $late) - $fall_zero
let rate = 0.02/(t40_one - t20_one)
let delay = delay_one
if delay_zero > delay_one
  let delay = delay_zero
  let rate = 0.02/(t40_zero - t20_zero)
end
set delay = $&delay
set rate = $&rate

set passes = 0
repeat 2
  alterparam sae_delay = $delay
  reset
  tran 5p $stop_timing 0 20p
  rusage time
  let split = v(xcol.xcore.so_t) - v(xcol.xcore.so_c)
  meas tran fire_one when v(xcol.sae_i)=$fire rise=1 from=$fall_one
  meas tran fire_zero when v(xcol.sae_i)=$fire rise=1 from=$fall_zero
  meas tran split_one find split at=$&fire_one
  meas tran split_zero find split at=$&fire_zero
  let smaller = split_one
  if -split_zero < split_one
    let smaller = -split_zero
  end

  * secant once two passes exist
  if $passes > 0
    let slope = (smaller - $past_split)/($delay - $past_delay)
    if slope > 0.1*$rate
      set rate = $&slope
    end
  end
  let value = $passes + 1
  set passes = $&value
  set past_delay = $delay
  set past_split = $&smaller
  let value = $delay + (0.03 - smaller)/$rate
  set delay = $&value
end
let delay = $delay
let delay_ps = delay*1e12
let split_mv = $past_split*1e3
echo "timing: SAE $&delay_ps ps after the CLK fall, split $&split_mv mV one pass before"
print delay > system_timing.txt
set delay = $&delay

* Cases
* Reads and the wake are judged on logic levels, so the cases run at a
* looser reltol than the header's, which halves their CPU. The split and
* the offset are measured by the read, readcal and offset benches at 1e-4.
alterparam sae_delay = $delay
let value = cycles_written*tclk
set stop_written = $&value
let value = cycles_sleep*tclk
set stop_sleep = $&value
alterparam wake_case = 0
reset
option reltol=1e-3
tran 5p $stop_written 0 50p
rusage time
wrdata system_written.txt v(dout_l) v(cal_done) v(xcol.vvdd) v(trim_t0) v(trim_t1) v(trim_t2) v(trim_t3) v(trim_c0) v(trim_c1) v(trim_c2) v(trim_c3) v(xcol.xcore.so_t) v(xcol.xcore.so_c) v(xcol.sae_i) v(clr_n) v(vvddl)
alterparam wake_case = 1
reset
option reltol=1e-3
tran 5p $stop_sleep 0 50p
rusage time
wrdata system_sleep.txt v(dout_l) v(cal_done) v(xcol.vvdd) v(trim_t0) v(trim_t1) v(trim_t2) v(trim_t3) v(trim_c0) v(trim_c1) v(trim_c2) v(trim_c3) v(xcol.xcore.so_t) v(xcol.xcore.so_c) v(xcol.sae_i) v(clr_n) v(vvddl)
print tclk vdd_run > system_params.txt
.endc

.end
