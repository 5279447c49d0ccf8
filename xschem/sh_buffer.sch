v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
sh_buffer.sch  Sample-and-hold buffer with hold switch
------------------------------------------------------------} -400 -520 0 0 0.3 0.3 {}
T {wide, so VGS stays well below VREF} -40 60 0 0 0.2 0.2 {}
T {208k from VREF less VGS gives 2 uA} 380 60 0 0 0.2 0.2 {}
T {opens the reference in power-down} 800 60 0 0 0.2 0.2 {}
T {PMOS reference diode} 1220 60 0 0 0.2 0.2 {}
T {copies 2 uA into MB5} 1640 60 0 0 0.2 0.2 {}
T {NMOS bias diode, unit of M5 and M7} 2060 60 0 0 0.2 0.2 {}
T {weak inversion keeps VGS low at 1.10 V} -40 320 0 0 0.2 0.2 {}
T {matched to M1} 380 320 0 0 0.2 0.2 {}
T {wide, so the pair keeps VDS at 3.07 V} 800 320 0 0 0.2 0.2 {}
T {matched to M3} 1220 320 0 0 0.2 0.2 {}
T {tail 4 uA} 1640 320 0 0 0.2 0.2 {}
T {15 times M4 for zero systematic offset} 2060 320 0 0 0.2 0.2 {}
T {30 uA sets the falling slew into 40 pF} -40 580 0 0 0.2 0.2 {}
T {20k puts the zero onto the output pole} 380 580 0 0 0.2 0.2 {}
T {4 pF sets the crossover near 2 MHz into R_H} 800 580 0 0 0.2 0.2 {}
T {NOR of ENA and HOLDAB} 1220 580 0 0 0.2 0.2 {}
T {NOR of ENA and HOLDAB} 1640 580 0 0 0.2 0.2 {}
T {NOR of ENA and HOLDAB} 2060 580 0 0 0.2 0.2 {}
T {NOR of ENA and HOLDAB} -40 840 0 0 0.2 0.2 {}
T {PDB for the bias switches} 380 840 0 0 0.2 0.2 {}
T {PDB for the bias switches} 800 840 0 0 0.2 0.2 {}
T {weak, so the switch opens before OUT falls} 1220 840 0 0 0.2 0.2 {}
T {holds the output stage off} 1640 840 0 0 0.2 0.2 {}
T {holds the reference off} 2060 840 0 0 0.2 0.2 {}
T {holds the NMOS bias off} -40 1100 0 0 0.2 0.2 {}
T {small for low injection and leakage} 380 1100 0 0 0.2 0.2 {}
T {conducts at the top of the range} 800 1100 0 0 0.2 0.2 {}
T {20 pF hold capacitor, 18 pF on bcs} 1220 1100 0 0 0.2 0.2 {}
T {wire estimate} 1640 1100 0 0 0.2 0.2 {}
T {wire estimate} 2060 1100 0 0 0.2 0.2 {}
T {wire estimate} -40 1360 0 0 0.2 0.2 {}
T {wire estimate} 380 1360 0 0 0.2 0.2 {}
T {wire estimate} 800 1360 0 0 0.2 0.2 {}
T {wire estimate} 1220 1360 0 0 0.2 0.2 {}
T {R_H, 1 MOhm in four units, 4 kHz with 40 pF. One 680 um unit stops the operating point at slow.} 1640 1620 0 0 0.2 0.2 {}
T {wire estimate} 2060 1360 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=VREF}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=ENA}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=ENAB}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=HOLDA}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=HOLDAB}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=IN}
C {opin.sym} -400 -240 0 0 {name=p9 lab=OUT}
C {ipin.sym} -400 -220 0 0 {name=p10 lab=FB}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=VCTRL}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MB1 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=VREF}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=PB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=BS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/rppd.sym} 420 0 0 0 {name=RB w=0.5e-6 l=50e-6 model=rppd body=VSS spiceprefix=X b=7 m=1}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=BS}
C {lab_pin.sym} 420 30 0 1 {name=l6 lab=BF}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=MB2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 0 0 0 {name=l7 lab=PDB}
C {lab_pin.sym} 860 -30 0 1 {name=l8 lab=BF}
C {lab_pin.sym} 860 30 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 860 0 0 1 {name=l10 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 0 0 0 {name=MB3 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 0 0 0 {name=l11 lab=PB}
C {lab_pin.sym} 1280 30 0 1 {name=l12 lab=PB}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=VDDA}
C {lab_pin.sym} 1280 0 0 1 {name=l14 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=MB4 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 0 0 0 {name=l15 lab=PB}
C {lab_pin.sym} 1700 30 0 1 {name=l16 lab=NB}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 lab=VDDA}
C {lab_pin.sym} 1700 0 0 1 {name=l18 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=MB5 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 0 0 0 {name=l19 lab=NB}
C {lab_pin.sym} 2120 -30 0 1 {name=l20 lab=NB}
C {lab_pin.sym} 2120 30 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 2120 0 0 1 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=M1 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 260 0 0 {name=l23 lab=FB}
C {lab_pin.sym} 20 230 0 1 {name=l24 lab=D1}
C {lab_pin.sym} 20 290 0 1 {name=l25 lab=TAIL}
C {lab_pin.sym} 20 260 0 1 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 260 0 0 {name=M2 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 260 0 0 {name=l27 lab=IN}
C {lab_pin.sym} 440 230 0 1 {name=l28 lab=D2}
C {lab_pin.sym} 440 290 0 1 {name=l29 lab=TAIL}
C {lab_pin.sym} 440 260 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 260 0 0 {name=M3 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 260 0 0 {name=l31 lab=D1}
C {lab_pin.sym} 860 290 0 1 {name=l32 lab=D1}
C {lab_pin.sym} 860 230 0 1 {name=l33 lab=VDDA}
C {lab_pin.sym} 860 260 0 1 {name=l34 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 260 0 0 {name=M4 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 260 0 0 {name=l35 lab=D1}
C {lab_pin.sym} 1280 290 0 1 {name=l36 lab=D2}
C {lab_pin.sym} 1280 230 0 1 {name=l37 lab=VDDA}
C {lab_pin.sym} 1280 260 0 1 {name=l38 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 260 0 0 {name=M5 l=2u w=4u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 260 0 0 {name=l39 lab=NB}
C {lab_pin.sym} 1700 230 0 1 {name=l40 lab=TAIL}
C {lab_pin.sym} 1700 290 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 1700 260 0 1 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 260 0 0 {name=M6 l=1u w=10u ng=1 m=15 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 260 0 0 {name=l43 lab=D2}
C {lab_pin.sym} 2120 290 0 1 {name=l44 lab=OUT}
C {lab_pin.sym} 2120 230 0 1 {name=l45 lab=VDDA}
C {lab_pin.sym} 2120 260 0 1 {name=l46 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=M7 l=2u w=4u ng=1 m=15 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 520 0 0 {name=l47 lab=NB}
C {lab_pin.sym} 20 490 0 1 {name=l48 lab=OUT}
C {lab_pin.sym} 20 550 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 20 520 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/rppd.sym} 420 520 0 0 {name=RZ w=0.5e-6 l=39e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 490 0 1 {name=l51 lab=D2}
C {lab_pin.sym} 420 550 0 1 {name=l52 lab=CZ}
C {sg13g2_pr/cap_cmim.sym} 840 520 0 0 {name=CC model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 490 0 1 {name=l53 lab=CZ}
C {lab_pin.sym} 840 550 0 1 {name=l54 lab=OUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 520 0 0 {name=ML1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 520 0 0 {name=l55 lab=ENA}
C {lab_pin.sym} 1280 550 0 1 {name=l56 lab=LX}
C {lab_pin.sym} 1280 490 0 1 {name=l57 lab=VDDA}
C {lab_pin.sym} 1280 520 0 1 {name=l58 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 520 0 0 {name=ML2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 520 0 0 {name=l59 lab=HOLDAB}
C {lab_pin.sym} 1700 550 0 1 {name=l60 lab=PD}
C {lab_pin.sym} 1700 490 0 1 {name=l61 lab=LX}
C {lab_pin.sym} 1700 520 0 1 {name=l62 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 520 0 0 {name=ML3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 520 0 0 {name=l63 lab=ENA}
C {lab_pin.sym} 2120 490 0 1 {name=l64 lab=PD}
C {lab_pin.sym} 2120 550 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 2120 520 0 1 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=ML4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 780 0 0 {name=l67 lab=HOLDAB}
C {lab_pin.sym} 20 750 0 1 {name=l68 lab=PD}
C {lab_pin.sym} 20 810 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 20 780 0 1 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 780 0 0 {name=ML5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 400 780 0 0 {name=l71 lab=PD}
C {lab_pin.sym} 440 810 0 1 {name=l72 lab=PDB}
C {lab_pin.sym} 440 750 0 1 {name=l73 lab=VDDA}
C {lab_pin.sym} 440 780 0 1 {name=l74 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 780 0 0 {name=ML6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 780 0 0 {name=l75 lab=PD}
C {lab_pin.sym} 860 750 0 1 {name=l76 lab=PDB}
C {lab_pin.sym} 860 810 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 860 780 0 1 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 780 0 0 {name=MD1 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 780 0 0 {name=l79 lab=PD}
C {lab_pin.sym} 1280 750 0 1 {name=l80 lab=OUT}
C {lab_pin.sym} 1280 810 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 1280 780 0 1 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 780 0 0 {name=MD2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 780 0 0 {name=l83 lab=PDB}
C {lab_pin.sym} 1700 810 0 1 {name=l84 lab=D2}
C {lab_pin.sym} 1700 750 0 1 {name=l85 lab=VDDA}
C {lab_pin.sym} 1700 780 0 1 {name=l86 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 780 0 0 {name=MD3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 780 0 0 {name=l87 lab=PDB}
C {lab_pin.sym} 2120 810 0 1 {name=l88 lab=PB}
C {lab_pin.sym} 2120 750 0 1 {name=l89 lab=VDDA}
C {lab_pin.sym} 2120 780 0 1 {name=l90 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1040 0 0 {name=MD4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1040 0 0 {name=l91 lab=PD}
C {lab_pin.sym} 20 1010 0 1 {name=l92 lab=NB}
C {lab_pin.sym} 20 1070 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 20 1040 0 1 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1040 0 0 {name=MS1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 1040 0 0 {name=l95 lab=HOLDAB}
C {lab_pin.sym} 440 1010 0 1 {name=l96 lab=OUT}
C {lab_pin.sym} 440 1070 0 1 {name=l97 lab=HMID}
C {lab_pin.sym} 440 1040 0 1 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1040 0 0 {name=MS2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1040 0 0 {name=l99 lab=HOLDA}
C {lab_pin.sym} 860 1070 0 1 {name=l100 lab=OUT}
C {lab_pin.sym} 860 1010 0 1 {name=l101 lab=HMID}
C {lab_pin.sym} 860 1040 0 1 {name=l102 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 1260 1040 0 0 {name=CH model=cap_cmim w=57.7e-6 l=57.7e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1260 1010 0 1 {name=l103 lab=VCTRL}
C {lab_pin.sym} 1260 1070 0 1 {name=l104 lab=VSS}
C {devices/capa.sym} 1680 1040 0 0 {name=CW1 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1680 1010 0 1 {name=l105 lab=D1}
C {lab_pin.sym} 1680 1070 0 1 {name=l106 lab=VSS}
C {devices/capa.sym} 2100 1040 0 0 {name=CW2 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2100 1010 0 1 {name=l107 lab=D2}
C {lab_pin.sym} 2100 1070 0 1 {name=l108 lab=VSS}
C {devices/capa.sym} 0 1300 0 0 {name=CW3 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 1270 0 1 {name=l109 lab=CZ}
C {lab_pin.sym} 0 1330 0 1 {name=l110 lab=VSS}
C {devices/capa.sym} 420 1300 0 0 {name=CW4 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 420 1270 0 1 {name=l111 lab=TAIL}
C {lab_pin.sym} 420 1330 0 1 {name=l112 lab=VSS}
C {devices/capa.sym} 840 1300 0 0 {name=CW5 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 840 1270 0 1 {name=l113 lab=PB}
C {lab_pin.sym} 840 1330 0 1 {name=l114 lab=VSS}
C {devices/capa.sym} 1260 1300 0 0 {name=CW6 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1260 1270 0 1 {name=l115 lab=NB}
C {lab_pin.sym} 1260 1330 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/rhigh.sym} 1680 1560 0 0 {name=RH1 w=1e-6 l=170e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 1530 0 1 {name=l121 lab=HMID}
C {lab_pin.sym} 1680 1590 0 1 {name=l122 lab=H1}
C {sg13g2_pr/rhigh.sym} 1820 1560 0 0 {name=RH2 w=1e-6 l=170e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 1530 0 1 {name=l123 lab=H1}
C {lab_pin.sym} 1820 1590 0 1 {name=l124 lab=H2}
C {sg13g2_pr/rhigh.sym} 1960 1560 0 0 {name=RH3 w=1e-6 l=170e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1960 1530 0 1 {name=l125 lab=H2}
C {lab_pin.sym} 1960 1590 0 1 {name=l126 lab=H3}
C {sg13g2_pr/rhigh.sym} 2100 1560 0 0 {name=RH4 w=1e-6 l=170e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1530 0 1 {name=l127 lab=H3}
C {lab_pin.sym} 2100 1590 0 1 {name=l128 lab=VCTRL}
C {devices/capa.sym} 2100 1300 0 0 {name=CW7 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2100 1270 0 1 {name=l119 lab=HMID}
C {lab_pin.sym} 2100 1330 0 1 {name=l120 lab=VSS}
