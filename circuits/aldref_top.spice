* ============================================================================
* aldref_top.spice    Reference with its calibration switches
* ============================================================================
* The *_IN ports take the FSM's outputs, COMP returns the latch's decision
* and RESTART the start-up's request, so the FSM (aldref_cal) sits beside
* this cell.

.subckt aldref_top VDD VSS VREF READY COMP RESTART
+ TRIM0_IN TRIM1_IN TRIM2_IN TRIM3_IN TRIM4_IN TRIM5_IN
+ SEARCH_IN SHIFT_IN HOLD_IN SHORT_IN RST1_IN STROBE_IN READY_IN

xcore  VDD VSS VG A B QC VREF IBIAS  aldref_core
xsu    VDD VSS VG X QC HOLD SINKOFF RESTART_RAW  aldref_startup
xamp   VDD VSS VG INP A IBIAS N1 ND X VOUT
+      TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 SEARCH SHIFT HOLD SINKOFF  aldref_amp
xsw    VDD VSS VG VOUT N1 X ND A B INP HOLD SHORT RST1  aldref_calsw

* COMP high means N1 above the held X, the trial code is still low
xcomp  VDD VSS N1 X STROBE COMP_RAW  aldref_comp

xio    VDD VSS
+      TRIM0_IN TRIM1_IN TRIM2_IN TRIM3_IN TRIM4_IN TRIM5_IN
+      SEARCH_IN SHIFT_IN HOLD_IN SHORT_IN RST1_IN STROBE_IN READY_IN COMP_RAW RESTART_RAW
+      TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+      SEARCH SHIFT HOLD SHORT RST1 STROBE READY COMP RESTART  aldref_digio

.ends aldref_top
