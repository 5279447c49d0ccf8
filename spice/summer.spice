* ----------------------------------------------------------------------------
* summer.spice  Summing path of ladders, amplifier and reference buffer
* ----------------------------------------------------------------------------

.subckt summer VDDA VSS VREF ENA ENAB M4 IBSUM T1P T1N T2P T2N T3P T3N T4P T4N IC0
+ C0_7 C0_6 C0_5 C0_4 C0_3 C0_2 C0_1 C0_0 C0F_1 C0F_0
+ C1_7 C1_6 C1_5 C1_4 C1_3 C1_2 C1_1 C1_0 C1F_1 C1F_0
+ C2_7 C2_6 C2_5 C2_4 C2_3 C2_2 C2_1 C2_0 C2F_1 C2F_0
+ C3_7 C3_6 C3_5 C3_4 C3_3 C3_2 C3_1 C3_0 C3F_1 C3F_0
+ C4_7 C4_6 C4_5 C4_4 C4_3 C4_2 C4_1 C4_0 C4F_1 C4F_0
+ VOUT RFB DUMP SENSE

* ============================================================================
* Bias and common-mode sinks
* ============================================================================
* Every sink is a 4 um by 8 um unit of the IBSUM diode over an rppd that
* drops 0.48 V. The degeneration sets the ratios and divides the 1/f noise
* of the diode, which the sinks would otherwise copy into SUM at 11 times
* its current. A sink resistor is widened for its ratio, and its width
* includes the length that the 15 bends add.

xmbias    IBSUM IBSUM SBIAS VSS sg13_hv_nmos w=4u    l=8u    ng=1 m=1
xrbias    SBIAS VSS   VSS   rppd w=0.5u  l=20u b=15 m=1
xmbiasoff IBSUM ENAB  VSS   VSS sg13_hv_nmos w=1u    l=0.45u ng=1 m=1

* The T3 pair carries a common mode of 5.25 I0, which would lift its ladder
* inputs to 2.0 V at typical and higher at slow. Sink 2.6 I0 from each side
* ahead of the ladders, so that both inputs stay below 1.8 V and the pair
* keeps 2.65 I0 of common mode into the ladders.
xmt3p     T3P   IBSUM ST3P  VSS sg13_hv_nmos w=12u   l=8u    ng=3 m=1
xrt3p     ST3P  VSS   VSS   rppd w=1.365u l=20u b=15 m=1
xmt3n     T3N   IBSUM ST3N  VSS sg13_hv_nmos w=12u   l=8u    ng=3 m=1
xrt3n     ST3N  VSS   VSS   rppd w=1.365u l=20u b=15 m=1

* The SUM sink of 6.98 I0 faces 5.65 I0 of term common mode at mid-scale
* words, so C0 with IC0 = 1.25 I0 spans 1.3 V to 2.8 V.
xmsink    SUM   IBSUM SSINK VSS sg13_hv_nmos w=28u   l=8u    ng=7 m=1
xrsink    SSINK VSS   VSS   rppd w=4.2u  l=20u b=15 m=1

* M4 switches a SUM sink for the T4 pair's common mode of 2.71 I0, which
* reaches SUM whatever the C4 code. Only the rppd width of xrt4 sets its
* ratio. 1.40 um puts VCTRL at mid-scale words within 10 mV of the cubic
* mode's, and 0.1 um moves it by about 0.17 V.
xmt4sw    SUM   M4    DT4   VSS sg13_hv_nmos w=2u    l=0.45u ng=1 m=1
xmt4      DT4   IBSUM ST4   VSS sg13_hv_nmos w=12u   l=8u    ng=3 m=1
xrt4      ST4   VSS   VSS   rppd w=1.40u  l=20u b=15 m=1

* ============================================================================
* Coefficient ladders
* ============================================================================
* A P-side ladder has SUM and DUMP swapped, so its legs reach SUM when a bit
* is low and its terminating leg always does. A higher code then lowers the
* current into SUM and raises VOUT.

xladder_c0  VDDA VSS IC0 DUMP SUM  C0_7 C0_6 C0_5 C0_4 C0_3 C0_2 C0_1 C0_0 C0F_1 C0F_0 coef_ladder
xladder_t1p VDDA VSS T1P DUMP SUM  C1_7 C1_6 C1_5 C1_4 C1_3 C1_2 C1_1 C1_0 C1F_1 C1F_0 coef_ladder
xladder_t1n VDDA VSS T1N SUM  DUMP C1_7 C1_6 C1_5 C1_4 C1_3 C1_2 C1_1 C1_0 C1F_1 C1F_0 coef_ladder
xladder_t2p VDDA VSS T2P DUMP SUM  C2_7 C2_6 C2_5 C2_4 C2_3 C2_2 C2_1 C2_0 C2F_1 C2F_0 coef_ladder
xladder_t2n VDDA VSS T2N SUM  DUMP C2_7 C2_6 C2_5 C2_4 C2_3 C2_2 C2_1 C2_0 C2F_1 C2F_0 coef_ladder
xladder_t3p VDDA VSS T3P DUMP SUM  C3_7 C3_6 C3_5 C3_4 C3_3 C3_2 C3_1 C3_0 C3F_1 C3F_0 coef_ladder
xladder_t3n VDDA VSS T3N SUM  DUMP C3_7 C3_6 C3_5 C3_4 C3_3 C3_2 C3_1 C3_0 C3F_1 C3F_0 coef_ladder

* M4 low forces C4 to code 0, which puts every T4P leg on SUM and every T4N
* leg on DUMP, so the T4 ladders put no load on SUM in the cubic mode.
xgate_c4    VDDA VSS M4 C4_7 C4_6 C4_5 C4_4 C4_3 C4_2 C4_1 C4_0 C4F_1 C4F_0
+ G4_7 G4_6 G4_5 G4_4 G4_3 G4_2 G4_1 G4_0 G4F_1 G4F_0 word_gate
xladder_t4p VDDA VSS T4P DUMP SUM  G4_7 G4_6 G4_5 G4_4 G4_3 G4_2 G4_1 G4_0 G4F_1 G4F_0 coef_ladder
xladder_t4n VDDA VSS T4N SUM  DUMP G4_7 G4_6 G4_5 G4_4 G4_3 G4_2 G4_1 G4_0 G4F_1 G4F_0 coef_ladder

* ============================================================================
* Amplifier and reference buffer
* ============================================================================

xamp VDDA VSS ENA ENAB IBSUM DUMP SUM RFB VOUT sum_amp
xref VDDA VSS ENA ENAB IBSUM VREF DUMP SENSE ref_buffer

* Wire estimates
cw_sum  SUM  VSS 40f
cw_dump DUMP VSS 40f

.ends summer
