* ============================================================================
* lucsac_cal_cosim.sp    Calibration logic through d_cosim
* ============================================================================

* The path holds $ROOT, which signoff replaces in every deck that includes
* this file. A command bench or a hand run writes the path itself.

.subckt lucsac_cal_cosim CLK RST_N CLR_N DOUT CAL CAL_DONE
+ TRIM_T0 TRIM_T1 TRIM_T2 TRIM_T3 TRIM_C0 TRIM_C1 TRIM_C2 TRIM_C3 VVDDL VSS

* ----------------------------------------------------------------------------
* Bridge and logic models
* ----------------------------------------------------------------------------

.model lucsac_cal_adc   adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p
.model lucsac_cal_dac   dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=10p t_fall=10p
.model lucsac_cal_logic d_cosim simulation="$ROOT/build/cal_vl/lucsac_cal_vl.so" delay=10p

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------

abridge_in [CLK RST_N CLR_N DOUT] [clk_d rst_n_d clr_n_d dout_d] lucsac_cal_adc

* ----------------------------------------------------------------------------
* Logic
* ----------------------------------------------------------------------------

* one input and one output vector, MSB first
alogic [clk_d rst_n_d clr_n_d dout_d]
+ [cal_d cal_done_d trim_t3_d trim_t2_d trim_t1_d trim_t0_d
+  trim_c3_d trim_c2_d trim_c1_d trim_c0_d] lucsac_cal_logic

* ----------------------------------------------------------------------------
* Outputs at the logic levels
* ----------------------------------------------------------------------------

abridge_out [cal_d cal_done_d trim_t0_d trim_t1_d trim_t2_d trim_t3_d
+            trim_c0_d trim_c1_d trim_c2_d trim_c3_d]
+ [CAL CAL_DONE TRIM_T0 TRIM_T1 TRIM_T2 TRIM_T3 TRIM_C0 TRIM_C1 TRIM_C2 TRIM_C3]
+ lucsac_cal_dac

.ends lucsac_cal_cosim
