v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
sum_amp.sch  Two-stage Miller summing amplifier with R_F
------------------------------------------------------------} -400 -560 0 0 0.4 0.4 {}
T {unit of the IBSUM diode, I0} -40 240 0 0 0.2 0.2 {}
T {0.48 V, as the IBSUM diode} 50 440 0 0 0.2 0.2 {}
T {PMOS unit, 1 V at I0} -40 40 0 0 0.2 0.2 {}
T {power-down pull-up} -40 -160 0 0 0.2 0.2 {}
T {I0 into the CASP resistor} 260 40 0 0 0.2 0.2 {}
T {20 segments, 0.6 V at I0} 350 240 0 0 0.2 0.2 {}
T {I0 into the CASN stack} 560 40 0 0 0.2 0.2 {}
T {6 segments, 0.18 V drain margin} 650 240 0 0 0.2 0.2 {}
T {tracks the mirror VGS} 560 440 0 0 0.2 0.2 {}
T {tail 3 I0} 960 -160 0 0 0.2 0.2 {}
T {weak inversion, large area for 1/f noise} 860 40 0 0 0.2 0.2 {}
T {matches MP1} 1160 40 0 0 0.2 0.2 {}
T {cascode, own well} 860 240 0 0 0.2 0.2 {}
T {cascode, own well} 1160 240 0 0 0.2 0.2 {}
T {cascode, low VGS for OUT1 headroom} 860 440 0 0 0.2 0.2 {}
T {cascode, low VGS for OUT1 headroom} 1160 440 0 0 0.2 0.2 {}
T {low gm and large area for noise} 860 640 0 0 0.2 0.2 {}
T {low gm and large area for noise} 1160 640 0 0 0.2 0.2 {}
T {power-down pull-down} 1460 640 0 0 0.2 0.2 {}
T {6 I0, 0.2 V drop at 3.07 V} 1760 40 0 0 0.2 0.2 {}
T {gm 0.17 mS sets the output pole} 1760 440 0 0 0.2 0.2 {}
T {moves the RHP zero out} 2130 140 0 0 0.2 0.2 {}
T {0.45 pF, loop speed at a noise gain of 46} 2130 340 0 0 0.2 0.2 {}
T {R_F, the geometry of R_R} 2430 140 0 0 0.2 0.2 {}
T {0.6 pF, lead against the pole of the ladders at SUM for every word} 2630 340 0 0 0.2 0.2 {}
T {wire estimate} 2730 140 0 0 0.2 0.2 {}
T {wire estimate} 2930 140 0 0 0.2 0.2 {}
T {wire estimate} 3130 140 0 0 0.2 0.2 {}
T {wire estimate} 3330 140 0 0 0.2 0.2 {}
T {wire estimate} 3530 140 0 0 0.2 0.2 {}
T {wire estimate} 3730 140 0 0 0.2 0.2 {}
C {iopin.sym} -400 -440 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -420 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -400 0 0 {name=p3 lab=ENA}
C {ipin.sym} -400 -380 0 0 {name=p4 lab=ENAB}
C {ipin.sym} -400 -360 0 0 {name=p5 lab=NBIAS}
C {ipin.sym} -400 -340 0 0 {name=p6 lab=DUMP}
C {iopin.sym} -400 -320 0 0 {name=p7 lab=SUM}
C {iopin.sym} -400 -300 0 0 {name=p8 lab=RFB}
C {opin.sym} -400 -280 0 0 {name=p9 lab=VOUT}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MB1 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l1 lab=PBIAS}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=NBIAS}
C {lab_pin.sym} 20 230 0 1 {name=l3 lab=DEGEN}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/rppd.sym} 20 400 0 0 {name=RB1 w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=15 m=1}
C {lab_pin.sym} 20 370 0 1 {name=l5 lab=DEGEN}
C {lab_pin.sym} 20 430 0 1 {name=l6 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP0 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l7 lab=VDDA}
C {lab_pin.sym} -20 0 0 0 {name=l8 lab=PBIAS}
C {lab_pin.sym} 20 30 0 1 {name=l9 lab=PBIAS}
C {lab_pin.sym} 20 0 0 1 {name=l10 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MPOFF l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l11 lab=VDDA}
C {lab_pin.sym} -20 -200 0 0 {name=l12 lab=ENA}
C {lab_pin.sym} 20 -170 0 1 {name=l13 lab=PBIAS}
C {lab_pin.sym} 20 -200 0 1 {name=l14 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MPC l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l15 lab=VDDA}
C {lab_pin.sym} 280 0 0 0 {name=l16 lab=PBIAS}
C {lab_pin.sym} 320 30 0 1 {name=l17 lab=CASP}
C {lab_pin.sym} 320 0 0 1 {name=l18 lab=VDDA}
C {sg13g2_pr/rppd.sym} 320 200 0 0 {name=RCP w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=19 m=1}
C {lab_pin.sym} 320 170 0 1 {name=l19 lab=CASP}
C {lab_pin.sym} 320 230 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MPN l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l21 lab=VDDA}
C {lab_pin.sym} 580 0 0 0 {name=l22 lab=PBIAS}
C {lab_pin.sym} 620 30 0 1 {name=l23 lab=CASN}
C {lab_pin.sym} 620 0 0 1 {name=l24 lab=VDDA}
C {sg13g2_pr/rppd.sym} 620 200 0 0 {name=RCN w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=5 m=1}
C {lab_pin.sym} 620 170 0 1 {name=l25 lab=CASN}
C {lab_pin.sym} 620 230 0 1 {name=l26 lab=CASN_R}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=MNC l=16u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l27 lab=CASN_R}
C {lab_pin.sym} 580 400 0 0 {name=l28 lab=CASN_R}
C {lab_pin.sym} 620 430 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 620 400 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -200 0 0 {name=MP5 l=4u w=24u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l31 lab=VDDA}
C {lab_pin.sym} 980 -200 0 0 {name=l32 lab=PBIAS}
C {lab_pin.sym} 1020 -170 0 1 {name=l33 lab=TAIL}
C {lab_pin.sym} 1020 -200 0 1 {name=l34 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MP1 l=2u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l35 lab=TAIL}
C {lab_pin.sym} 880 0 0 0 {name=l36 lab=SUM}
C {lab_pin.sym} 920 30 0 1 {name=l37 lab=P1}
C {lab_pin.sym} 920 0 0 1 {name=l38 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MP2 l=2u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l39 lab=TAIL}
C {lab_pin.sym} 1180 0 0 0 {name=l40 lab=DUMP}
C {lab_pin.sym} 1220 30 0 1 {name=l41 lab=P2}
C {lab_pin.sym} 1220 0 0 1 {name=l42 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 200 0 0 {name=MP3 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l43 lab=P1}
C {lab_pin.sym} 880 200 0 0 {name=l44 lab=CASP}
C {lab_pin.sym} 920 230 0 1 {name=l45 lab=MIRROR}
C {lab_pin.sym} 920 200 0 1 {name=l46 lab=P1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=MP4 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l47 lab=P2}
C {lab_pin.sym} 1180 200 0 0 {name=l48 lab=CASP}
C {lab_pin.sym} 1220 230 0 1 {name=l49 lab=OUT1}
C {lab_pin.sym} 1220 200 0 1 {name=l50 lab=P2}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 400 0 0 {name=MN9 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l51 lab=MIRROR}
C {lab_pin.sym} 880 400 0 0 {name=l52 lab=CASN}
C {lab_pin.sym} 920 430 0 1 {name=l53 lab=N1}
C {lab_pin.sym} 920 400 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=MN10 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l55 lab=OUT1}
C {lab_pin.sym} 1180 400 0 0 {name=l56 lab=CASN}
C {lab_pin.sym} 1220 430 0 1 {name=l57 lab=N2}
C {lab_pin.sym} 1220 400 0 1 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 600 0 0 {name=MN7 l=16u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l59 lab=N1}
C {lab_pin.sym} 880 600 0 0 {name=l60 lab=MIRROR}
C {lab_pin.sym} 920 630 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 920 600 0 1 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 600 0 0 {name=MN8 l=16u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l63 lab=N2}
C {lab_pin.sym} 1180 600 0 0 {name=l64 lab=MIRROR}
C {lab_pin.sym} 1220 630 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 1220 600 0 1 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 600 0 0 {name=MNOFF l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l67 lab=OUT1}
C {lab_pin.sym} 1480 600 0 0 {name=l68 lab=ENAB}
C {lab_pin.sym} 1520 630 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 1520 600 0 1 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=MP12 l=4u w=48u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l71 lab=VDDA}
C {lab_pin.sym} 1780 0 0 0 {name=l72 lab=PBIAS}
C {lab_pin.sym} 1820 30 0 1 {name=l73 lab=VOUT}
C {lab_pin.sym} 1820 0 0 1 {name=l74 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 400 0 0 {name=MN11 l=1u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l75 lab=VOUT}
C {lab_pin.sym} 1780 400 0 0 {name=l76 lab=OUT1}
C {lab_pin.sym} 1820 430 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 1820 400 0 1 {name=l78 lab=VSS}
C {sg13g2_pr/rppd.sym} 2100 100 0 0 {name=RZ w=1e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 70 0 1 {name=l79 lab=VOUT}
C {lab_pin.sym} 2100 130 0 1 {name=l80 lab=ZERO}
C {sg13g2_pr/cap_cmim.sym} 2100 300 0 0 {name=CC model=cap_cmim w=17.3e-6 l=17.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 270 0 1 {name=l81 lab=ZERO}
C {lab_pin.sym} 2100 330 0 1 {name=l82 lab=OUT1}
C {sg13g2_pr/rppd.sym} 2400 100 0 0 {name=RF w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=39 m=1}
C {lab_pin.sym} 2400 70 0 1 {name=l83 lab=RFB}
C {lab_pin.sym} 2400 130 0 1 {name=l84 lab=SUM}
C {sg13g2_pr/cap_cmim.sym} 2600 300 0 0 {name=CF model=cap_cmim w=20.2e-6 l=20.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2600 270 0 1 {name=l97 lab=RFB}
C {lab_pin.sym} 2600 330 0 1 {name=l98 lab=SUM}
C {devices/capa.sym} 2700 100 0 0 {name=CW1 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2700 70 0 1 {name=l85 lab=OUT1}
C {lab_pin.sym} 2700 130 0 1 {name=l86 lab=VSS}
C {devices/capa.sym} 2900 100 0 0 {name=CW2 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2900 70 0 1 {name=l87 lab=MIRROR}
C {lab_pin.sym} 2900 130 0 1 {name=l88 lab=VSS}
C {devices/capa.sym} 3100 100 0 0 {name=CW3 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 3100 70 0 1 {name=l89 lab=P1}
C {lab_pin.sym} 3100 130 0 1 {name=l90 lab=VSS}
C {devices/capa.sym} 3300 100 0 0 {name=CW4 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 3300 70 0 1 {name=l91 lab=P2}
C {lab_pin.sym} 3300 130 0 1 {name=l92 lab=VSS}
C {devices/capa.sym} 3500 100 0 0 {name=CW5 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 3500 70 0 1 {name=l93 lab=TAIL}
C {lab_pin.sym} 3500 130 0 1 {name=l94 lab=VSS}
C {devices/capa.sym} 3700 100 0 0 {name=CW6 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 3700 70 0 1 {name=l95 lab=SUM}
C {lab_pin.sym} 3700 130 0 1 {name=l96 lab=VSS}
