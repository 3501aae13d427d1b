* lucsac system testbench: write, power down, wake, calibrate, read back
* ============================================================================
* system.sp    Whole column with the calibration logic in the loop
* ============================================================================

.param wake_case=0
.csparam vdd_run={vdd}
.include $ROOT/spice/lucsac_array.sp
.include $ROOT/spice/lucsac_column.sp
.include $ROOT/spice/lucsac_cal_cosim.sp
.include $ROOT/benches/drivers.sp
.include $ROOT/benches/system_stimulus.sp

* ----------------------------------------------------------------------------
* Column and logic
* ----------------------------------------------------------------------------

* The kit draws mismatch per device in netlist order, so the column comes
* ahead of the bench drivers and draws as in the other benches.

xcol wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ clk sae we din col0 col1 pd cal
+ trim_t0 trim_t1 trim_t2 trim_t3 trim_c0 trim_c1 trim_c2 trim_c3
+ dout dout_l vdda vddp vddl 0 lucsac_column

xcal clk rst_n pd dout_l cal cal_done
+ trim_t0 trim_t1 trim_t2 trim_t3 trim_c0 trim_c1 trim_c2 trim_c3
+ vddl 0 lucsac_cal_cosim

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

* Reads and the wake are judged on logic levels, so this bench runs at a
* looser reltol than the header's, which halves its CPU. The split and the
* offset are measured by the read, readcal and offset benches at 1e-4.
.option reltol=1e-3

.save v(dout_l) v(cal_done) v(xcol.vvdd)
+ v(trim_t0) v(trim_t1) v(trim_t2) v(trim_t3)
+ v(trim_c0) v(trim_c1) v(trim_c2) v(trim_c3)

.control
set num_threads=1

* ngspice drops trtol from 7 to 1 for the whole circuit once it holds an
* XSPICE device. The bridges pass logic levels only, so the transistors keep
* the trtol of the read bench, which takes a third off the CPU. DOUT then
* crosses up to 42 ps earlier (tt, ss_cold), with 1.9 ns left to its
* sample point.
set xtrtol=7

let stop_written = cycles_written*tclk
let stop_sleep = cycles_sleep*tclk
tran 5p $&stop_written 0 100p
rusage time
wrdata system_written.txt v(dout_l) v(cal_done) v(xcol.vvdd) v(trim_t0) v(trim_t1) v(trim_t2) v(trim_t3) v(trim_c0) v(trim_c1) v(trim_c2) v(trim_c3)
alterparam wake_case=1
reset
tran 5p $&stop_sleep 0 100p
rusage time
wrdata system_sleep.txt v(dout_l) v(cal_done) v(xcol.vvdd) v(trim_t0) v(trim_t1) v(trim_t2) v(trim_t3) v(trim_c0) v(trim_c1) v(trim_c2) v(trim_c3)
print tclk vdd_run > system_params.txt
.endc

.end
