* ----------------------------------------------------------------------------
* abicheb.spice  Top level of the abicheb macro
* ----------------------------------------------------------------------------

* ============================================================================
* Macro
* ============================================================================
* Every feedback loop is closed here by a wire, so a loop-gain bench can
* instantiate abicheb_core and open one loop at a time.

.subckt abicheb VDDA VDDD VSS VREF EN HOLD M4
+ X0_5 X0_4 X0_3 X0_2 X0_1 X0_0
+ C0_7 C0_6 C0_5 C0_4 C0_3 C0_2 C0_1 C0_0 C0F_1 C0F_0
+ C1_7 C1_6 C1_5 C1_4 C1_3 C1_2 C1_1 C1_0 C1F_1 C1F_0
+ C2_7 C2_6 C2_5 C2_4 C2_3 C2_2 C2_1 C2_0 C2F_1 C2F_0
+ C3_7 C3_6 C3_5 C3_4 C3_3 C3_2 C3_1 C3_0 C3F_1 C3F_0
+ C4_7 C4_6 C4_5 C4_4 C4_3 C4_2 C4_1 C4_0 C4F_1 C4F_0
+ VCTRL

xcore VDDA VDDD VSS VREF EN HOLD M4
+ X0_5 X0_4 X0_3 X0_2 X0_1 X0_0
+ C0_7 C0_6 C0_5 C0_4 C0_3 C0_2 C0_1 C0_0 C0F_1 C0F_0
+ C1_7 C1_6 C1_5 C1_4 C1_3 C1_2 C1_1 C1_0 C1F_1 C1F_0
+ C2_7 C2_6 C2_5 C2_4 C2_3 C2_2 C2_1 C2_0 C2F_1 C2F_0
+ C3_7 C3_6 C3_5 C3_4 C3_3 C3_2 C3_1 C3_0 C3F_1 C3F_0
+ C4_7 C4_6 C4_5 C4_4 C4_3 C4_2 C4_1 C4_0 C4F_1 C4F_0
+ VCTRL vsum vsum vbuf vbuf rtop rtop ptat ptat curv curv dump dump abicheb_core

.ends abicheb

* ============================================================================
* Blocks with their loops brought out
* ============================================================================
* Loop pairs, output then sense: summing amplifier (SUM_OUT, SUM_RFB),
* sample-and-hold buffer (BUF_OUT, BUF_FB), unit-current loop of the sensor
* (UNIT_RTOP, UNIT_SENSE), PTAT core loop (PTAT_OUT, PTAT_SENSE), curvature
* loop of sensor and squarer (CURV_OUT, CURV_SENSE) and reference buffer
* (REF_DUMP, REF_SENSE).

.subckt abicheb_core VDDA VDDD VSS VREF EN HOLD M4
+ X0_5 X0_4 X0_3 X0_2 X0_1 X0_0
+ C0_7 C0_6 C0_5 C0_4 C0_3 C0_2 C0_1 C0_0 C0F_1 C0F_0
+ C1_7 C1_6 C1_5 C1_4 C1_3 C1_2 C1_1 C1_0 C1F_1 C1F_0
+ C2_7 C2_6 C2_5 C2_4 C2_3 C2_2 C2_1 C2_0 C2F_1 C2F_0
+ C3_7 C3_6 C3_5 C3_4 C3_3 C3_2 C3_1 C3_0 C3F_1 C3F_0
+ C4_7 C4_6 C4_5 C4_4 C4_3 C4_2 C4_1 C4_0 C4F_1 C4F_0
+ VCTRL SUM_OUT SUM_RFB BUF_OUT BUF_FB UNIT_RTOP UNIT_SENSE PTAT_OUT PTAT_SENSE
+ CURV_OUT CURV_SENSE REF_DUMP REF_SENSE

* Level shifters
xshift_en   VDDD VDDA VSS EN   ena   enab   level_shifter
xshift_hold VDDD VDDA VSS HOLD holda holdab level_shifter

* Temperature terms
xtgen VDDA VSS VREF ena enab M4 X0_5 X0_4 X0_3 X0_2 X0_1 X0_0
+ t1p t1n t2p t2n t3p t3n t4p t4n ic0 ibsum
+ UNIT_RTOP UNIT_SENSE PTAT_OUT PTAT_SENSE CURV_OUT CURV_SENSE tgen_core

* Summing path
xsummer VDDA VSS VREF ena enab M4 ibsum t1p t1n t2p t2n t3p t3n t4p t4n ic0
+ C0_7 C0_6 C0_5 C0_4 C0_3 C0_2 C0_1 C0_0 C0F_1 C0F_0
+ C1_7 C1_6 C1_5 C1_4 C1_3 C1_2 C1_1 C1_0 C1F_1 C1F_0
+ C2_7 C2_6 C2_5 C2_4 C2_3 C2_2 C2_1 C2_0 C2F_1 C2F_0
+ C3_7 C3_6 C3_5 C3_4 C3_3 C3_2 C3_1 C3_0 C3F_1 C3F_0
+ C4_7 C4_6 C4_5 C4_4 C4_3 C4_2 C4_1 C4_0 C4F_1 C4F_0
+ SUM_OUT SUM_RFB REF_DUMP REF_SENSE summer

* Sample and hold
xbuffer VDDA VSS VREF ena enab holda holdab SUM_OUT BUF_OUT BUF_FB VCTRL sh_buffer

* Wire estimates between blocks
cw_t1p   t1p     VSS 20f
cw_t1n   t1n     VSS 20f
cw_t2p   t2p     VSS 20f
cw_t2n   t2n     VSS 20f
cw_t3p   t3p     VSS 20f
cw_t3n   t3n     VSS 20f
cw_t4p   t4p     VSS 20f
cw_t4n   t4n     VSS 20f
cw_ic0   ic0     VSS 20f
cw_ibsum ibsum   VSS 20f
cw_vsum  SUM_OUT VSS 30f
cw_ena   ena     VSS 30f
cw_enab  enab    VSS 30f
cw_holda holda   VSS 20f
cw_holdb holdab  VSS 20f

.ends abicheb_core
