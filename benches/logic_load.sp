* ============================================================================
* logic_load.sp    Clock load of the calibration logic on VVDDL
* ============================================================================

* The 24 flip-flops of lucsac_cal (sg13g2_dfrbp_1) take 25.1 to 35.3 fJ a
* clock cycle each in the typical Liberty (1.2 V, 25 C, 0.1 ns slew, data
* unchanged), including the charge of their CLK pins. At the upper figure
* that is 0.71 pC a cycle, 0.30 pC at the rising edge and 0.41 pC at the
* falling edge. Two branches behind the kit clock gate draw those charges at
* the same edges, each into its own MIM capacitor, and the gate stops both
* once CAL_DONE is high.

.subckt logic_load CLK CAL_DONE VVDDL VSS

* clock gate
xenable EN   CAL_DONE VVDDL VSS sg13g2_inv_1
xgate   GCLK CLK EN   VVDDL VSS sg13g2_lgcp_1

* rising-edge charge
xrise  LOAD_R GCLK VVDDL VSS sg13g2_buf_8
xcrise LOAD_R VSS  cap_cmim w=11.4e-6 l=11.4e-6

* falling-edge charge
xfall  LOAD_F GCLK VVDDL VSS sg13g2_inv_8
xcfall LOAD_F VSS  cap_cmim w=13.7e-6 l=13.7e-6

.ends logic_load
