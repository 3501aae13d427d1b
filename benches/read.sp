* lucsac read testbench: read time, 30 mV split and energy of a 1 and a 0
* ============================================================================
* read.sp    Read time, split and energy of the whole column
* ============================================================================

.include $ROOT/spice/lucsac_array.sp
.include $ROOT/spice/lucsac_column.sp
.include $ROOT/benches/drivers.sp
.include $ROOT/benches/logic_load.sp

.param tclk=4n
.param tsae1={2*tclk-0.3n}
.param tsae2={3*tclk-0.3n}
.csparam tclk={tclk}
.csparam tsae1_late={tsae1}
.csparam tsae2_late={tsae2}
.csparam vdd_run={vdd}

* ----------------------------------------------------------------------------
* Column, untrimmed, awake
* ----------------------------------------------------------------------------

xcol wl0 wl1 low low low low low low low low low low low low low low
+ clk sae low low low low low low
+ low low low low low low low low
+ dout vdda vddp vddlc vvddl clr_n 0 lucsac_column

* The logic has stopped its clock after the calibration, so its stand-in
* holds CAL_DONE high, and its rail is fed apart to give the logic's
* energy a read.
xlogic clk vvddl vvddl 0 logic_load
xload  dout_l dout vddl 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vdda   vdda   0 {vdd}
vddp   vddp   0 {vdd}
vddl   vddl   0 {vdd}
vddlc  vddlc  0 {vdd}
vbench vbench 0 {vdd}

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* cycle 0 precharges, cycle 1 reads row 1 (a 1), cycle 2 reads row 0 (a 0),
* and cycle 3 precharges after the second read. CLK is already high in the
* operating point: with it low, ngspice found no operating point at ss_cold
* once the core came first in the column.
vclk clk_src 0 pulse({vdd} 0 {tclk/2} 30p 30p {tclk/2-30p} {tclk})
vwl1 wl1_src 0 pwl(0 0 {1.5*tclk+150p} 0 {1.5*tclk+180p} {vdd}
+                  {tsae1+150p} {vdd} {tsae1+180p} 0)
vwl0 wl0_src 0 pwl(0 0 {2.5*tclk+150p} 0 {2.5*tclk+180p} {vdd}
+                  {tsae2+150p} {vdd} {tsae2+180p} 0)
vsae sae_src 0 pwl(0 0 {tsae1} 0 {tsae1+30p} {vdd} {2*tclk} {vdd} {2*tclk+30p} 0
+                  {tsae2} 0 {tsae2+30p} {vdd} {3*tclk} {vdd} {3*tclk+30p} 0)
vlow low_src 0 0

xdclk clk_src clk  vbench 0 bench_drive
xdwl0 wl0_src wl0  vbench 0 bench_drive
xdwl1 wl1_src wl1  vbench 0 bench_drive
xdsae sae_src sae  vbench 0 bench_drive
xdlow low_src low  vbench 0 bench_drive

.include $ROOT/benches/column_ic.sp
.ic v(xcol.xcore.q)=0 v(xcol.xcore.qb)={vdd}

.save v(wl0) v(wl1) v(dout) v(xcol.xcore.so_t) v(xcol.xcore.so_c)
+ v(xcol.iso) v(xcol.sae_i) i(vdda) i(vddp) i(vddlc)

* ----------------------------------------------------------------------------
* Passes
* ----------------------------------------------------------------------------

* A late pass and three secant passes time SAE for a 30 mV split at the
* latch, and the last of them gives the figures.
.control
set num_threads=1
let stop = 4*tclk
set supply = $&vdd_run
let fire = vdd_run/5
set fire = $&fire
let start = 1.5*tclk
set start1 = $&start
let start = 2.5*tclk
set start2 = $&start
set stop = $&stop

source $ROOT/benches/sae_passes.ngs

* last pass: timing, levels and energy
let half = $supply/2
let end1 = 2*tclk - 0.1n
let end2 = 3*tclk - 0.1n
let stop1 = 2.5*tclk
let stop2 = 3.5*tclk
meas tran wl_one when v(wl1)=$&half rise=1
meas tran dout_one when v(dout)=$&half rise=1 from=$start1
meas tran wl_zero when v(wl0)=$&half rise=1
meas tran dout_zero when v(dout)=$&half fall=1 from=$start2
meas tran level_one find v(dout) at=$&end1
meas tran level_zero find v(dout) at=$&end2
meas tran charge_a_one integ i(vdda) from=$start1 to=$&stop1
meas tran charge_p_one integ i(vddp) from=$start1 to=$&stop1
meas tran charge_a_zero integ i(vdda) from=$start2 to=$&stop2
meas tran charge_p_zero integ i(vddp) from=$start2 to=$&stop2
meas tran charge_l_one integ i(vddlc) from=$start1 to=$&stop1
meas tran charge_l_zero integ i(vddlc) from=$start2 to=$&stop2

if level_one < 1.6*half or level_zero > 0.4*half
  echo "read: wrong data, $&level_one V after the 1 read, $&level_zero V after the 0 read"
  quit 1
end
let time_one = (dout_one - wl_one)*1e9
let time_zero = (dout_zero - wl_zero)*1e9
let energy_a_one = -charge_a_one*$supply*1e15
let energy_p_one = -charge_p_one*$supply*1e15
let energy_a_zero = -charge_a_zero*$supply*1e15
let energy_p_zero = -charge_p_zero*$supply*1e15
let energy_one = energy_a_one + energy_p_one
let energy_zero = energy_a_zero + energy_p_zero
let split_one_mv = split_one*1e3
let split_zero_mv = -split_zero*1e3
echo "read one: $&time_one ns, split $&split_one_mv mV, $&energy_a_one fJ VDDA, $&energy_p_one fJ VDDP"
echo "read zero: $&time_zero ns, split $&split_zero_mv mV, $&energy_a_zero fJ VDDA, $&energy_p_zero fJ VDDP"
let read_time = time_one
if time_zero > time_one
  let read_time = time_zero
end
let split_min = split_one_mv
if split_zero_mv < split_one_mv
  let split_min = split_zero_mv
end
let energy = energy_one
if energy_zero > energy_one
  let energy = energy_zero
end
let logic_one = -charge_l_one*$supply*1e15
let logic_zero = -charge_l_zero*$supply*1e15
let logic = logic_one
if logic_zero > logic_one
  let logic = logic_zero
end
echo "read_time_ns = $&read_time"
echo "split_mv = $&split_min"
echo "read_energy_fj = $&energy"
echo "logic_energy_fj = $&logic"

.endc

.end
