* ============================================================================
* lucsac_column.sp    Read column: array, precharge, core, ctrl, header
* ============================================================================

.subckt lucsac_column
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ CLK SAE WE DIN COL0 COL1 PD CAL
+ TRIM_T0 TRIM_T1 TRIM_T2 TRIM_T3 TRIM_C0 TRIM_C1 TRIM_C2 TRIM_C3
+ DOUT VDDA VDDP VDDL VVDDL CLR_N VSS

* Mismatch is drawn per device in netlist order, so the core comes first
* and the control block second, as in the core-alone decks, and both draw
* the same values in every bench.

* ----------------------------------------------------------------------------
* Mux, sense amplifier, output latch
* ----------------------------------------------------------------------------

xcore BLT0 BLT1 BLT2 BLT3 BLC0 BLC1 BLC2 BLC3
+ RSEL_N0 RSEL_N1 RSEL_N2 RSEL_N3 WSEL0 WSEL1 WSEL2 WSEL3
+ WD_T WD_C PCS_N ISO SAE_I
+ TRIM_T0_V TRIM_T1_V TRIM_T2_V TRIM_T3_V TRIM_C0_V TRIM_C1_V TRIM_C2_V TRIM_C3_V
+ PD DOUT VVDD VDDP VSS lucsac_core

* ----------------------------------------------------------------------------
* Timing and decode
* ----------------------------------------------------------------------------

xctrl CLK SAE WE DIN COL0 COL1 CAL_V PD PCB_N PCS_N
+ RSEL_N0 RSEL_N1 RSEL_N2 RSEL_N3 WSEL0 WSEL1 WSEL2 WSEL3
+ WD_T WD_C ISO SAE_I VVDD VDDP VSS lucsac_ctrl

* ----------------------------------------------------------------------------
* Gated rails and logic clear
* ----------------------------------------------------------------------------

xheader PD VDDP VVDD VDDL VVDDL CLR_N VSS lucsac_header

* ----------------------------------------------------------------------------
* Array and bitline precharge
* ----------------------------------------------------------------------------

xarray WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BLT0 BLT1 BLT2 BLT3 BLC0 BLC1 BLC2 BLC3 VDDA VSS lucsac_array

xpre0 PCB_N BLT0 BLC0 VVDD VDDP VSS lucsac_colpre
xpre1 PCB_N BLT1 BLC1 VVDD VDDP VSS lucsac_colpre
xpre2 PCB_N BLT2 BLC2 VVDD VDDP VSS lucsac_colpre
xpre3 PCB_N BLT3 BLC3 VVDD VDDP VSS lucsac_colpre

* ----------------------------------------------------------------------------
* Logic boundary
* ----------------------------------------------------------------------------

* receivers on the gated rail
xrcal  CAL_V     CAL     VVDD VSS sg13g2_buf_1
xrtt0  TRIM_T0_V TRIM_T0 VVDD VSS sg13g2_buf_1
xrtt1  TRIM_T1_V TRIM_T1 VVDD VSS sg13g2_buf_1
xrtt2  TRIM_T2_V TRIM_T2 VVDD VSS sg13g2_buf_1
xrtt3  TRIM_T3_V TRIM_T3 VVDD VSS sg13g2_buf_1
xrtc0  TRIM_C0_V TRIM_C0 VVDD VSS sg13g2_buf_1
xrtc1  TRIM_C1_V TRIM_C1 VVDD VSS sg13g2_buf_1
xrtc2  TRIM_C2_V TRIM_C2 VVDD VSS sg13g2_buf_1
xrtc3  TRIM_C3_V TRIM_C3 VVDD VSS sg13g2_buf_1

.ends lucsac_column
