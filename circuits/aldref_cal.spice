* ======================================================================
* aldref_cal.spice  calibration FSM as a d_cosim instance
* ======================================================================

.subckt aldref_cal VDD VSS CLK RST_N COMP RESTART TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ SEARCH SHIFT HOLD SHORT RST1 STROBE READY

* VDD is left open because the bridge levels come from the vdd parameter.

* ---------------------------------------------------------------- inputs
ain   [%vd(CLK VSS) %vd(RST_N VSS) %vd(COMP VSS) %vd(RESTART VSS)]
+     [clk_d rst_n_d comp_d restart_d] aldref_cal_in

* ---------------------------------------------------------------- sequencer
* Vector order follows rtl/aldref_cal_cosim.sv, most significant bit first.
afsm  [clk_d rst_n_d comp_d restart_d]
+     [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d
+      search_d shift_d hold_d short_d rst1_d strobe_d ready_d] aldref_cal_fsm

* ---------------------------------------------------------------- outputs
aout  [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d
+      search_d shift_d hold_d short_d rst1_d strobe_d ready_d]
+     [%vd(TRIM5 VSS) %vd(TRIM4 VSS) %vd(TRIM3 VSS) %vd(TRIM2 VSS)
+      %vd(TRIM1 VSS) %vd(TRIM0 VSS) %vd(SEARCH VSS) %vd(SHIFT VSS) %vd(HOLD VSS)
+      %vd(SHORT VSS) %vd(RST1 VSS) %vd(STROBE VSS) %vd(READY VSS)] aldref_cal_out

* ---------------------------------------------------------------- models
* $ROOT is replaced by the repository root when the deck is run, and the
* library is built by make build.
.model aldref_cal_in  adc_bridge in_low={vdd/2} in_high={vdd/2}
.model aldref_cal_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
.model aldref_cal_fsm d_cosim simulation="$ROOT/build/cosim/aldref_cal_cosim.so"

.ends aldref_cal
