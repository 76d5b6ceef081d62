* ============================================================================
* static_top.spice    Reference without logic buffers, for static benches
* ============================================================================
* Wired as aldref_top with aldref_digio left out, so the held logic levels
* reach the switches and the DAC through their 1 kohm sources directly. The
* buffers are static in these benches, and with them in the netlist the
* transient operating point stalls at ss_cold.

.subckt aldref_static VDD VSS VREF READY COMP RESTART
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ SEARCH SHIFT HOLD SHORT RST1 STROBE READY_IN

xcore  VDD VSS VG A B QC VREF IBIAS  aldref_core
xsu    VDD VSS VG X QC HOLD SINKOFF RESTART  aldref_startup
xamp   VDD VSS VG INP A IBIAS N1 ND X VOUT
+      TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 SEARCH SHIFT HOLD SINKOFF  aldref_amp
xsw    VDD VSS VG VOUT N1 X ND A B INP HOLD SHORT RST1  aldref_calsw
xcomp  VDD VSS N1 X STROBE COMP  aldref_comp

* READY follows READY_IN, as through its buffer
rready READY_IN READY  1k

.ends aldref_static
