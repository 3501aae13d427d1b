* lucsac power-down testbench: gated periphery current after 2 us
* ============================================================================
* powerdown.sp    Periphery current and bitline drift in power-down
* ============================================================================

* The column's blocks are placed here one by one, as in lucsac_column, so
* that a zero-volt source on each bitline can measure the current that the
* array feeds into the precharge and the core.

.include $ROOT/spice/lucsac_array.sp
.include $ROOT/benches/drivers.sp

.param tpd=2n
.param tsleep=2u
.csparam tpd={tpd}
.csparam tsleep={tsleep}

* ----------------------------------------------------------------------------
* Column, with ammeters between the array and the periphery
* ----------------------------------------------------------------------------

xcore pblt0 pblt1 pblt2 pblt3 pblc0 pblc1 pblc2 pblc3
+ rsel_n0 rsel_n1 rsel_n2 rsel_n3 wsel0 wsel1 wsel2 wsel3
+ wd_t wd_c pcs_n iso sae_i
+ trim_v trim_v trim_v trim_v trim_v trim_v trim_v trim_v
+ pd dout vvdd vddp 0 lucsac_core

xctrl clk low low low low low cal_v pd pcb_n pcs_n
+ rsel_n0 rsel_n1 rsel_n2 rsel_n3 wsel0 wsel1 wsel2 wsel3
+ wd_t wd_c iso sae_i vvdd vddp 0 lucsac_ctrl

xheader pd vddp vvdd vddlh vvddl clr_n 0 lucsac_header

xarray low low low low low low low low low low low low low low low low
+ blt0 blt1 blt2 blt3 blc0 blc1 blc2 blc3 vdda 0 lucsac_array

vmt0 blt0 pblt0 0
vmt1 blt1 pblt1 0
vmt2 blt2 pblt2 0
vmt3 blt3 pblt3 0
vmc0 blc0 pblc0 0
vmc1 blc1 pblc1 0
vmc2 blc2 pblc2 0
vmc3 blc3 pblc3 0

xpre0 pcb_n pblt0 pblc0 vvdd vddp 0 lucsac_colpre
xpre1 pcb_n pblt1 pblc1 vvdd vddp 0 lucsac_colpre
xpre2 pcb_n pblt2 pblc2 vvdd vddp 0 lucsac_colpre
xpre3 pcb_n pblt3 pblc3 vvdd vddp 0 lucsac_colpre

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vdda   vdda   0 {vdd}
vddp   vddp   0 {vdd}
vddl   vddl   0 {vdd}

* the header takes VDDL apart from the DOUT load, which is outside the IP
vddlh  vddlh  0 {vdd}
vbench vbench 0 {vdd}

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* clock stopped low, wordlines low, PD rises after the first precharge
vclk clk_src 0 pwl(0 {vdd} 1n {vdd} {1n+30p} 0)
vpd  pd_src  0 pwl(0 0 {tpd} 0 {tpd+30p} {vdd})
vlow low_src 0 0

xdclk clk_src clk vbench 0 bench_drive
xdpd  pd_src  pd  vbench 0 bench_drive
xdlow low_src low vbench 0 bench_drive

* logic outputs are low in power-down
xrcal  cal_v  low vvdd 0 sg13g2_buf_1
xrtrim trim_v low vvdd 0 sg13g2_buf_1
xload  dout_l dout vddl 0 sg13g2_buf_1

* checkerboard, so that every bitline has cells pulling it both ways
.include $ROOT/benches/array_ic.sp

.save i(vddp) i(vddlh) v(vvddl) v(clr_n) i(vmt0) i(vmt1) i(vmt2) i(vmt3) i(vmc0) i(vmc1) i(vmc2) i(vmc3)
+ v(vvdd) v(blt0) v(blc0) v(blt1) v(blc1) v(xarray.xr0c0.q) v(xarray.xr1c0.q)

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
set num_threads=1
let stop = tpd + tsleep + 100n
let from = tpd + tsleep
let settled = tpd + 50n
tran 20p $&stop 0 5n
let bitlines = i(vmt0)+i(vmt1)+i(vmt2)+i(vmt3)+i(vmc0)+i(vmc1)+i(vmc2)+i(vmc3)
meas tran supply_p avg i(vddp) from=$&from to=$&stop
meas tran supply_l avg i(vddlh) from=$&from to=$&stop
meas tran logic_rail max v(vvddl) from=$&from to=$&stop
meas tran clear max v(clr_n) from=$&from to=$&stop
meas tran into_periphery avg bitlines from=$&from to=$&stop
meas tran rail avg v(vvdd) from=$&from to=$&stop
meas tran blt_entry find v(blt0) at=$&settled
meas tran blt_end find v(blt0) at=$&stop
meas tran blc_entry find v(blc0) at=$&settled
meas tran blc_end find v(blc0) at=$&stop
* a bitline current that flows out of the periphery was drawn from VDDP
* already, so it never lowers the figure
let counted = into_periphery
if into_periphery < 0
  let counted = 0
end
let periphery = (-supply_p - supply_l + counted)*1e9
let vddp_part = -supply_p*1e9
let vddl_part = -supply_l*1e9
let logic_rail_mv = logic_rail*1e3
let clear_mv = clear*1e3
let bitline_part = into_periphery*1e9
let drift_t = (blt_end - blt_entry)*1e3
let drift_c = (blc_end - blc_entry)*1e3
let rail_mv = rail*1e3
echo "power-down: VDDP $&vddp_part nA, VDDL $&vddl_part nA, bitlines $&bitline_part nA, rail $&rail_mv mV"
echo "power-down: VVDDL at most $&logic_rail_mv mV, CLR_N at most $&clear_mv mV"
echo "periphery_na = $&periphery"
echo "bitline_drift_t_mv = $&drift_t"
echo "bitline_drift_c_mv = $&drift_c"
rusage time
.endc

.end
