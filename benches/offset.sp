* lucsac offset testbench: calibration and input offset of the core alone
* ============================================================================
* offset.sp    Calibration and offset bisection of the core
* ============================================================================

* lucsac/offset.py adds the models, the cells and the timing parameters, and
* writes this deck twice. With calibrating=1 the logic calibrates the core.
* With calibrating=0 the code is on pins, and the script pauses the transient
* once a cycle to read the decision and alter the split.

.include $ROOT/benches/drivers.sp

.param rsource=100
.param cbitline=10f

* ----------------------------------------------------------------------------
* Core and control
* ----------------------------------------------------------------------------

* Mismatch is drawn in netlist order, so these two instances come first and
* draw the same values in both decks. Everything that differs follows them.
xcore blt0 blt1 blt2 blt3 blc0 blc1 blc2 blc3
+ rsel_n0 rsel_n1 rsel_n2 rsel_n3 wsel0 wsel1 wsel2 wsel3
+ wd_t wd_c pcs_n iso sae_i
+ trim_t0 trim_t1 trim_t2 trim_t3 trim_c0 trim_c1 trim_c2 trim_c3
+ low dout vvdd vddp 0 lucsac_core

xctrl clk low low low col0 col1 cal_v low pcb_n pcs_n
+ rsel_n0 rsel_n1 rsel_n2 rsel_n3 wsel0 wsel1 wsel2 wsel3
+ wd_t wd_c iso sae_i vvdd vddp 0 lucsac_ctrl

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vvdd   vvdd   0 {vdd}
vddp   vddp   0 {vdd}
vddl   vddl   0 {vdd}
vbench vbench 0 {vdd}

* ----------------------------------------------------------------------------
* Bitline ports
* ----------------------------------------------------------------------------

* Each source sits on VVDD, so a split is applied about the precharge level.
vbt0 bt0_src vvdd 0
vbt1 bt1_src vvdd 0
vbt2 bt2_src vvdd 0
vbt3 bt3_src vvdd 0
vbc0 bc0_src vvdd 0
vbc1 bc1_src vvdd 0
vbc2 bc2_src vvdd 0
vbc3 bc3_src vvdd 0

rbt0 bt0_src blt0 {rsource}
rbt1 bt1_src blt1 {rsource}
rbt2 bt2_src blt2 {rsource}
rbt3 bt3_src blt3 {rsource}
rbc0 bc0_src blc0 {rsource}
rbc1 bc1_src blc1 {rsource}
rbc2 bc2_src blc2 {rsource}
rbc3 bc3_src blc3 {rsource}

xcbt0 blt0 0 cparasitic c={cbitline}
xcbt1 blt1 0 cparasitic c={cbitline}
xcbt2 blt2 0 cparasitic c={cbitline}
xcbt3 blt3 0 cparasitic c={cbitline}
xcbc0 blc0 0 cparasitic c={cbitline}
xcbc1 blc1 0 cparasitic c={cbitline}
xcbc2 blc2 0 cparasitic c={cbitline}
xcbc3 blc3 0 cparasitic c={cbitline}

* ----------------------------------------------------------------------------
* Static inputs and column address
* ----------------------------------------------------------------------------

vlow  low_src  0 0
vcol0 col0_src 0 0
vcol1 col1_src 0 0

xdlow  low_src  low  vbench 0 bench_drive
xdcol0 col0_src col0 vbench 0 bench_drive
xdcol1 col1_src col1 vbench 0 bench_drive

* ----------------------------------------------------------------------------
* Receivers and DOUT load
* ----------------------------------------------------------------------------

xrcal cal_v   cal_l vvdd 0 sg13g2_buf_1
xrt0  trim_t0 lt0   vvdd 0 sg13g2_buf_1
xrt1  trim_t1 lt1   vvdd 0 sg13g2_buf_1
xrt2  trim_t2 lt2   vvdd 0 sg13g2_buf_1
xrt3  trim_t3 lt3   vvdd 0 sg13g2_buf_1
xrc0  trim_c0 lc0   vvdd 0 sg13g2_buf_1
xrc1  trim_c1 lc1   vvdd 0 sg13g2_buf_1
xrc2  trim_c2 lc2   vvdd 0 sg13g2_buf_1
xrc3  trim_c3 lc3   vvdd 0 sg13g2_buf_1

xload dout_l dout vddl 0 sg13g2_buf_1

* the set-reset latch starts holding a 0
.ic v(xcore.q)=0 v(xcore.qb)={vdd}

.if (calibrating == 1)

* ----------------------------------------------------------------------------
* Calibration by the logic
* ----------------------------------------------------------------------------

* The wake wait of the logic only counts clock edges, so the logic gets a
* fast burst while the core holds its precharge. From tstart on both clocks
* are the same, and the core fires on every fall while CAL is high.
vclk   clk_src  0        pulse({vdd} 0 {tstart+tclk/2} 30p 30p {tclk/2-30p} {tclk})
vclkl  clkl_pre 0        pulse({vdd} 0 {tstart+tclk/2} 30p 30p {tclk/2-30p} {tclk})
vburst clkl_src clkl_pre pulse(0 {-vdd} {wake_period/2} 30p 30p {wake_period/2-30p}
+                              {wake_period} {wake_edges})
vrst   rst_src  0        pwl(0 0 {wake_period/4} 0 {wake_period/4+30p} {vdd})

xdclk  clk_src  clk     vbench 0 bench_drive
xdclkl clkl_src clk_log vbench 0 bench_drive
xdrst  rst_src  rst_n   vbench 0 bench_drive

xcal clk_log rst_n vddl dout_l cal_l cal_done
+ lt0 lt1 lt2 lt3 lc0 lc1 lc2 lc3 vddl 0 lucsac_cal_cosim

.else

* ----------------------------------------------------------------------------
* Firings with the code on pins
* ----------------------------------------------------------------------------

* The pins stand where the logic bridges drive the receivers.
vclk clk_src 0 pulse({vdd} 0 {tfire} 30p 30p {fire_low-30p} {fire_period})
xdclk clk_src clk vbench 0 bench_drive

vpcal cal_l 0 {vdd}
vpt0  lt0   0 0
vpt1  lt1   0 0
vpt2  lt2   0 0
vpt3  lt3   0 0
vpc0  lc0   0 0
vpc1  lc1   0 0
vpc2  lc2   0 0
vpc3  lc3   0 0

.endif

.end
