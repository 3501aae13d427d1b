* lucsac wake testbench: calibration decisions against the logic's sampling edges
* ============================================================================
* wake.sp    Wake calibration of the whole column at the logic's pins
* ============================================================================

.param wake_case=1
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

* column first, so that it draws its mismatch as in the other benches
xcol wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ clk sae we din col0 col1 pd cal
+ trim_t0 trim_t1 trim_t2 trim_t3 trim_c0 trim_c1 trim_c2 trim_c3
+ dout vdda vddp vddl vvddl clr_n 0 lucsac_column

xcal clk rst_n clr_n dout_l cal cal_done
+ trim_t0 trim_t1 trim_t2 trim_t3 trim_c0 trim_c1 trim_c2 trim_c3
+ vvddl 0 lucsac_cal_cosim
xlogic clk cal_done vvddl 0 logic_load
xload  dout_l dout vddl 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vdda   vdda   0 {vdd}
vddp   vddp   0 {vdd}
vddl   vddl   0 {vdd}
vbench vbench 0 {vdd}

* ----------------------------------------------------------------------------
* Bench drivers
* ----------------------------------------------------------------------------

xdclk    clk_src   clk    vbench 0 bench_drive
xdsae    sae_src   sae    vbench 0 bench_drive
xdwe     we_src    we     vbench 0 bench_drive
xddin    din_src   din    vbench 0 bench_drive
xdcol0   col0_src  col0   vbench 0 bench_drive
xdcol1   col1_src  col1   vbench 0 bench_drive
xdpd     pd_src    pd     vbench 0 bench_drive
xdrst_n  rst_n_src rst_n  vbench 0 bench_drive
xdwl0    wl0_src   wl0    vbench 0 bench_drive
xdwl1    wl1_src   wl1    vbench 0 bench_drive
xdwl2    wl2_src   wl2    vbench 0 bench_drive
xdwl3    wl3_src   wl3    vbench 0 bench_drive
xdwl4    wl4_src   wl4    vbench 0 bench_drive
xdwl5    wl5_src   wl5    vbench 0 bench_drive
xdwl6    wl6_src   wl6    vbench 0 bench_drive
xdwl7    wl7_src   wl7    vbench 0 bench_drive
xdwl8    wl8_src   wl8    vbench 0 bench_drive
xdwl9    wl9_src   wl9    vbench 0 bench_drive
xdwl10   wl10_src  wl10   vbench 0 bench_drive
xdwl11   wl11_src  wl11   vbench 0 bench_drive
xdwl12   wl12_src  wl12   vbench 0 bench_drive
xdwl13   wl13_src  wl13   vbench 0 bench_drive
xdwl14   wl14_src  wl14   vbench 0 bench_drive
xdwl15   wl15_src  wl15   vbench 0 bench_drive

* ----------------------------------------------------------------------------
* Wake from a collapsed rail, up to the first read
* ----------------------------------------------------------------------------

.save v(clk) v(dout_l) v(xcol.sae_i) v(cal) v(cal_done)

.control
set num_threads=1

* The logic passes only levels, so the transistors keep the trtol of the
* read bench and the run takes the system cases' reltol. At ss_cold, seed
* 2, that halved the CPU and moved each margin by 30 ps or less against
* reltol 1e-4 with ngspice's XSPICE trtol.
set xtrtol=7

* The first read of the sleep case starts at cycle 35, so the run ends
* half a cycle before it, once the last firing has been sampled.
let value = 34.5*tclk
set stop = $&value
option reltol=1e-3
tran 5p $stop 0 20p
rusage time
wrdata wake.txt v(clk) v(dout_l) v(xcol.sae_i) v(cal) v(cal_done)
print tclk vdd_run > wake_params.txt
.endc

.end
