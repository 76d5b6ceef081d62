* ============================================================================
* aldref_digio.spice
* Two-inverter buffers between FSM bridges and analog blocks
* ============================================================================

.subckt aldref_digio VDD VSS
+ TRIM0_IN TRIM1_IN TRIM2_IN TRIM3_IN TRIM4_IN TRIM5_IN SEARCH_IN SHIFT_IN HOLD_IN
+ SHORT_IN RST1_IN STROBE_IN READY_IN COMP_IN RESTART_IN
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 SEARCH SHIFT HOLD SHORT RST1 STROBE READY COMP
+ RESTART

* ----------------------------------------------------------------------------
* Trim code
* ----------------------------------------------------------------------------

* TRIM0
XN0A   T0B      TRIM0_IN VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u   $ every input stage alike, 1.5 fF
XP0A   T0B      TRIM0_IN VDD  VDD  sg13_lv_pmos w=0.70u l=0.13u
XN0B   TRIM0    T0B      VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u   $ a few DAC switch gates
XP0B   TRIM0    T0B      VDD  VDD  sg13_lv_pmos w=1.40u l=0.13u

* TRIM1
XN1A   T1B      TRIM1_IN VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u
XP1A   T1B      TRIM1_IN VDD  VDD  sg13_lv_pmos w=0.70u l=0.13u
XN1B   TRIM1    T1B      VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u
XP1B   TRIM1    T1B      VDD  VDD  sg13_lv_pmos w=1.40u l=0.13u

* TRIM2
XN2A   T2B      TRIM2_IN VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u
XP2A   T2B      TRIM2_IN VDD  VDD  sg13_lv_pmos w=0.70u l=0.13u
XN2B   TRIM2    T2B      VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u
XP2B   TRIM2    T2B      VDD  VDD  sg13_lv_pmos w=1.40u l=0.13u

* TRIM3
XN3A   T3B      TRIM3_IN VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u
XP3A   T3B      TRIM3_IN VDD  VDD  sg13_lv_pmos w=0.70u l=0.13u
XN3B   TRIM3    T3B      VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u
XP3B   TRIM3    T3B      VDD  VDD  sg13_lv_pmos w=1.40u l=0.13u

* TRIM4
XN4A   T4B      TRIM4_IN VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u
XP4A   T4B      TRIM4_IN VDD  VDD  sg13_lv_pmos w=0.70u l=0.13u
XN4B   TRIM4    T4B      VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u
XP4B   TRIM4    T4B      VDD  VDD  sg13_lv_pmos w=1.40u l=0.13u

* TRIM5
XN5A   T5B      TRIM5_IN VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u
XP5A   T5B      TRIM5_IN VDD  VDD  sg13_lv_pmos w=0.70u l=0.13u
XN5B   TRIM5    T5B      VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u
XP5B   TRIM5    T5B      VDD  VDD  sg13_lv_pmos w=1.40u l=0.13u

* SEARCH
XNSA   SEB      SEARCH_IN VSS VSS  sg13_lv_nmos w=0.30u l=0.13u
XPSA   SEB      SEARCH_IN VDD VDD  sg13_lv_pmos w=0.70u l=0.13u
XNSB   SEARCH   SEB      VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u
XPSB   SEARCH   SEB      VDD  VDD  sg13_lv_pmos w=1.40u l=0.13u

* SHIFT
XNFA   SFB      SHIFT_IN VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u
XPFA   SFB      SHIFT_IN VDD  VDD  sg13_lv_pmos w=0.70u l=0.13u
XNFB   SHIFT    SFB      VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u
XPFB   SHIFT    SFB      VDD  VDD  sg13_lv_pmos w=1.40u l=0.13u

* ----------------------------------------------------------------------------
* Switch controls
* ----------------------------------------------------------------------------

* HOLD
XNHA   HOB      HOLD_IN  VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u
XPHA   HOB      HOLD_IN  VDD  VDD  sg13_lv_pmos w=0.70u l=0.13u
XNHB   HOLD     HOB      VSS  VSS  sg13_lv_nmos w=2.40u l=0.13u ng=2   $ S_OUT, S_12 and start-up gates
XPHB   HOLD     HOB      VDD  VDD  sg13_lv_pmos w=5.60u l=0.13u ng=2

* SHORT
XNTA   SHB      SHORT_IN VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u
XPTA   SHB      SHORT_IN VDD  VDD  sg13_lv_pmos w=0.70u l=0.13u
XNTB   SHORT    SHB      VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u
XPTB   SHORT    SHB      VDD  VDD  sg13_lv_pmos w=1.40u l=0.13u

* RST1
XNRA   RSB      RST1_IN  VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u
XPRA   RSB      RST1_IN  VDD  VDD  sg13_lv_pmos w=0.70u l=0.13u
XNRB   RST1     RSB      VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u
XPRB   RST1     RSB      VDD  VDD  sg13_lv_pmos w=1.40u l=0.13u

* STROBE
XNCA   STB      STROBE_IN VSS VSS  sg13_lv_nmos w=0.30u l=0.13u
XPCA   STB      STROBE_IN VDD VDD  sg13_lv_pmos w=0.70u l=0.13u
XNCB   STROBE   STB      VSS  VSS  sg13_lv_nmos w=2.40u l=0.13u ng=2   $ latch tail, precharge and kick dummies
XPCB   STROBE   STB      VDD  VDD  sg13_lv_pmos w=5.60u l=0.13u ng=2

* ----------------------------------------------------------------------------
* Status
* ----------------------------------------------------------------------------

* READY
XNYA   RDB      READY_IN VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u
XPYA   RDB      READY_IN VDD  VDD  sg13_lv_pmos w=0.70u l=0.13u
XNYB   READY    RDB      VSS  VSS  sg13_lv_nmos w=2.40u l=0.13u ng=2   $ pin load outside the IP
XPYB   READY    RDB      VDD  VDD  sg13_lv_pmos w=5.60u l=0.13u ng=2

* COMP
XNMA   CMB      COMP_IN  VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u
XPMA   CMB      COMP_IN  VDD  VDD  sg13_lv_pmos w=0.70u l=0.13u
XNMB   COMP     CMB      VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u
XPMB   COMP     CMB      VDD  VDD  sg13_lv_pmos w=1.40u l=0.13u

* RESTART
XNQA   RQB      RESTART_IN VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPQA   RQB      RESTART_IN VDD VDD sg13_lv_pmos w=0.70u l=0.13u
XNQB   RESTART  RQB      VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u
XPQB   RESTART  RQB      VDD  VDD  sg13_lv_pmos w=1.40u l=0.13u

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

CW0    TRIM0    VSS  10f
CW1    TRIM1    VSS  10f
CW2    TRIM2    VSS  10f
CW3    TRIM3    VSS  10f
CW4    TRIM4    VSS  10f
CW5    TRIM5    VSS  10f
CWS    SEARCH   VSS  10f
CWF    SHIFT    VSS  10f
CWH    HOLD     VSS  20f
CWT    SHORT    VSS  10f
CWR    RST1     VSS  10f
CWC    STROBE   VSS  10f
CWY    READY    VSS  20f
CWM    COMP     VSS  10f
CWQ    RESTART  VSS  10f

.ends aldref_digio
