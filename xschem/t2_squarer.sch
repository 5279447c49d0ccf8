v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
t2_squarer.sch  Gilbert squarer, T2 pair
------------------------------------------------------------} -600 -1000 0 0 0.5 0.5 {}
T {log diodes
------------------------} -60 -300 0 0 0.3 0.3 {}
T {log diode, unit a} 150 -110 0 0 0.2 0.2 {}
T {log diode, unit a} 150 90 0 0 0.2 0.2 {}
T {shared emitter lift, about 0.42 V} 150 290 0 0 0.2 0.2 {}
T {cascode gate
------------------------} 500 -300 0 0 0.3 0.3 {}
T {I0/2 into the followers} 710 -110 0 0 0.2 0.2 {}
T {follower, 2 um wide, keeps the quad VCE under 1.2 V in the first wake on slow} 150 390 0 0 0.2 0.2 {}
T {cascode, fingers as mirror} 710 90 0 0 0.2 0.2 {}
T {quad and tails
------------------------} 1060 -300 0 0 0.3 0.3 {}
T {quad, unit a} 1270 -110 0 0 0.2 0.2 {}
T {quad, unit a} 1270 90 0 0 0.2 0.2 {}
T {quad, unit a} 1270 290 0 0 0.2 0.2 {}
T {quad, unit a} 1270 490 0 0 0.2 0.2 {}
T {tail 0.75 I0 (1+u)} 1270 690 0 0 0.2 0.2 {}
T {tail 0.75 I0 (1-u)} 1270 890 0 0 0.2 0.2 {}
T {collector cascodes
------------------------} 1620 -300 0 0 0.3 0.3 {}
T {collector cascode} 1830 -110 0 0 0.2 0.2 {}
T {collector cascode} 1830 90 0 0 0.2 0.2 {}
T {fold, T2P side
------------------------} 2180 -300 0 0 0.3 0.3 {}
T {fold} 2390 -110 0 0 0.2 0.2 {}
T {cascode, fingers as mirror} 2390 90 0 0 0.2 0.2 {}
T {constant, I0/4} 2390 290 0 0 0.2 0.2 {}
T {cascode, fingers as mirror} 2390 490 0 0 0.2 0.2 {}
T {gain 2} 2390 690 0 0 0.2 0.2 {}
T {cascode, fingers as mirror} 2390 890 0 0 0.2 0.2 {}
T {copy for T3} 2390 1090 0 0 0.2 0.2 {}
T {cascode, fingers as mirror} 2950 -110 0 0 0.2 0.2 {}
T {fold, T2N side
------------------------} 3300 -300 0 0 0.3 0.3 {}
T {fold} 3510 -110 0 0 0.2 0.2 {}
T {cascode, fingers as mirror} 3510 90 0 0 0.2 0.2 {}
T {constant, I0/4} 3510 290 0 0 0.2 0.2 {}
T {cascode, fingers as mirror} 3510 490 0 0 0.2 0.2 {}
T {gain 2} 3510 690 0 0 0.2 0.2 {}
T {cascode, fingers as mirror} 3510 890 0 0 0.2 0.2 {}
T {copy for T3} 3510 1090 0 0 0.2 0.2 {}
T {cascode, fingers as mirror} 4070 -110 0 0 0.2 0.2 {}
T {curvature correction
------------------------} 4420 -300 0 0 0.3 0.3 {}
T {The npn ideality rises with temperature and bends the core current.
About 1 % of u squared goes to the sensor (CURV), which takes it from NGP.} 4420 -230 0 0 0.2 0.2 {}
T {long, 1/20 of the fold current} 4630 -110 0 0 0.2 0.2 {}
T {cascode, into the sensor} 4630 90 0 0 0.2 0.2 {}
T {power-down
------------------------} 4980 -300 0 0 0.3 0.3 {}
T {off when ENA low} 5190 -110 0 0 0.2 0.2 {}
T {off when ENA low} 5190 90 0 0 0.2 0.2 {}
T {Collectors to VSS in power-down. A collector left
charged through power-down sat 1.4 V above an
emitter that the tails pulled down at the next enable.
M12 turns the collector cascodes off first, because
the folds' pull-ups would otherwise feed the switches.} 5190 290 0 0 0.2 0.2 {}
T {vcg sits one PMOS VGS above the lower base, so the collector
cascodes cannot rise ahead of the quad while the bias comes up.} 500 -230 0 0 0.2 0.2 {}
T {follows its base, body on source} 710 290 0 0 0.2 0.2 {}
T {the lower base wins} 710 490 0 0 0.2 0.2 {}
T {log diode and quad units b to d
------------------------} 5540 -300 0 0 0.3 0.3 {}
T {The kit draws npn13G2 mismatch for each instance whatever its emitter count,
so each log diode and quad device is four separate units (a to d).} 5540 -230 0 0 0.2 0.2 {}
C {iopin.sym} -560 -760 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -560 -730 0 0 {name=p2 lab=VSS}
C {ipin.sym} -560 -700 0 0 {name=p3 lab=ENA}
C {ipin.sym} -560 -670 0 0 {name=p4 lab=T1DP}
C {ipin.sym} -560 -640 0 0 {name=p5 lab=T1DN}
C {iopin.sym} -560 -610 0 0 {name=p6 lab=NGP}
C {ipin.sym} -560 -580 0 0 {name=p7 lab=NGN}
C {ipin.sym} -560 -550 0 0 {name=p8 lab=NG0}
C {ipin.sym} -560 -520 0 0 {name=p9 lab=PG0}
C {ipin.sym} -560 -490 0 0 {name=p10 lab=VPC}
C {ipin.sym} -560 -460 0 0 {name=p11 lab=VNC}
C {ipin.sym} -560 -280 0 0 {name=p17 lab=ENAB}
C {opin.sym} -560 -430 0 0 {name=p12 lab=T2P}
C {opin.sym} -560 -400 0 0 {name=p13 lab=T2N}
C {opin.sym} -560 -370 0 0 {name=p14 lab=T2DP}
C {opin.sym} -560 -340 0 0 {name=p15 lab=T2DN}
C {opin.sym} -560 -310 0 0 {name=p16 lab=CURV}
C {sg13g2_pr/npn13G2.sym} 0 -100 0 0 {name=Q1a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=T1DP}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=T1DP}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=lift}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 100 0 0 {name=Q2a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=T1DN}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=T1DN}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=lift}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R1 w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=6 m=1}
C {lab_pin.sym} 0 270 0 1 {name=l9 lab=lift}
C {lab_pin.sym} 0 330 0 1 {name=l10 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -100 0 0 {name=MP1 l=8u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -70 0 1 {name=l11 lab=x_p1}
C {lab_pin.sym} 540 -100 0 0 {name=l12 lab=PG0}
C {lab_pin.sym} 580 -130 0 1 {name=l13 lab=VDDA}
C {lab_pin.sym} 580 -100 0 1 {name=l14 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 100 0 0 {name=MP1C l=2u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 130 0 1 {name=l15 lab=vcg}
C {lab_pin.sym} 540 100 0 0 {name=l16 lab=VPC}
C {lab_pin.sym} 580 70 0 1 {name=l17 lab=x_p1}
C {lab_pin.sym} 580 100 0 1 {name=l18 lab=VDDA}
C {sg13g2_pr/npn13G2.sym} 1120 -100 0 0 {name=Q4a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1140 -130 0 1 {name=l27 lab=cp}
C {lab_pin.sym} 1100 -100 0 0 {name=l28 lab=T1DP}
C {lab_pin.sym} 1140 -70 0 1 {name=l29 lab=e1}
C {lab_pin.sym} 1140 -100 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1120 100 0 0 {name=Q5a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1140 70 0 1 {name=l31 lab=cn}
C {lab_pin.sym} 1100 100 0 0 {name=l32 lab=T1DN}
C {lab_pin.sym} 1140 130 0 1 {name=l33 lab=e1}
C {lab_pin.sym} 1140 100 0 1 {name=l34 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1120 300 0 0 {name=Q6a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1140 270 0 1 {name=l35 lab=cn}
C {lab_pin.sym} 1100 300 0 0 {name=l36 lab=T1DP}
C {lab_pin.sym} 1140 330 0 1 {name=l37 lab=e2}
C {lab_pin.sym} 1140 300 0 1 {name=l38 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1120 500 0 0 {name=Q7a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1140 470 0 1 {name=l39 lab=cp}
C {lab_pin.sym} 1100 500 0 0 {name=l40 lab=T1DN}
C {lab_pin.sym} 1140 530 0 1 {name=l41 lab=e2}
C {lab_pin.sym} 1140 500 0 1 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 700 0 0 {name=M2 l=16u w=24u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 670 0 1 {name=l43 lab=e1}
C {lab_pin.sym} 1100 700 0 0 {name=l44 lab=NGP}
C {lab_pin.sym} 1140 730 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 1140 700 0 1 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 900 0 0 {name=M3 l=16u w=24u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 870 0 1 {name=l47 lab=e2}
C {lab_pin.sym} 1100 900 0 0 {name=l48 lab=NGN}
C {lab_pin.sym} 1140 930 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 1140 900 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 -100 0 0 {name=M4 l=2u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -130 0 1 {name=l51 lab=fp}
C {lab_pin.sym} 1660 -100 0 0 {name=l52 lab=vcg}
C {lab_pin.sym} 1700 -70 0 1 {name=l53 lab=cp}
C {lab_pin.sym} 1700 -100 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 100 0 0 {name=M5 l=2u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 70 0 1 {name=l55 lab=fn}
C {lab_pin.sym} 1660 100 0 0 {name=l56 lab=vcg}
C {lab_pin.sym} 1700 130 0 1 {name=l57 lab=cn}
C {lab_pin.sym} 1700 100 0 1 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 -100 0 0 {name=MP2 l=8u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 -70 0 1 {name=l59 lab=x_p2}
C {lab_pin.sym} 2220 -100 0 0 {name=l60 lab=fp}
C {lab_pin.sym} 2260 -130 0 1 {name=l61 lab=VDDA}
C {lab_pin.sym} 2260 -100 0 1 {name=l62 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 100 0 0 {name=MP2C l=2u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 130 0 1 {name=l63 lab=fp}
C {lab_pin.sym} 2220 100 0 0 {name=l64 lab=VPC}
C {lab_pin.sym} 2260 70 0 1 {name=l65 lab=x_p2}
C {lab_pin.sym} 2260 100 0 1 {name=l66 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 300 0 0 {name=MP3 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 330 0 1 {name=l67 lab=x_p3}
C {lab_pin.sym} 2220 300 0 0 {name=l68 lab=PG0}
C {lab_pin.sym} 2260 270 0 1 {name=l69 lab=VDDA}
C {lab_pin.sym} 2260 300 0 1 {name=l70 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 500 0 0 {name=MP3C l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 530 0 1 {name=l71 lab=fp}
C {lab_pin.sym} 2220 500 0 0 {name=l72 lab=VPC}
C {lab_pin.sym} 2260 470 0 1 {name=l73 lab=x_p3}
C {lab_pin.sym} 2260 500 0 1 {name=l74 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 700 0 0 {name=MP4 l=8u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 730 0 1 {name=l75 lab=x_p4}
C {lab_pin.sym} 2220 700 0 0 {name=l76 lab=fp}
C {lab_pin.sym} 2260 670 0 1 {name=l77 lab=VDDA}
C {lab_pin.sym} 2260 700 0 1 {name=l78 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 900 0 0 {name=MP4C l=2u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 930 0 1 {name=l79 lab=T2P}
C {lab_pin.sym} 2220 900 0 0 {name=l80 lab=VPC}
C {lab_pin.sym} 2260 870 0 1 {name=l81 lab=x_p4}
C {lab_pin.sym} 2260 900 0 1 {name=l82 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 1100 0 0 {name=MP5 l=8u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 1130 0 1 {name=l83 lab=x_p5}
C {lab_pin.sym} 2220 1100 0 0 {name=l84 lab=fp}
C {lab_pin.sym} 2260 1070 0 1 {name=l85 lab=VDDA}
C {lab_pin.sym} 2260 1100 0 1 {name=l86 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -100 0 0 {name=MP5C l=2u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -70 0 1 {name=l87 lab=T2DP}
C {lab_pin.sym} 2780 -100 0 0 {name=l88 lab=VPC}
C {lab_pin.sym} 2820 -130 0 1 {name=l89 lab=x_p5}
C {lab_pin.sym} 2820 -100 0 1 {name=l90 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 -100 0 0 {name=MP6 l=8u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 -70 0 1 {name=l91 lab=x_p6}
C {lab_pin.sym} 3340 -100 0 0 {name=l92 lab=fn}
C {lab_pin.sym} 3380 -130 0 1 {name=l93 lab=VDDA}
C {lab_pin.sym} 3380 -100 0 1 {name=l94 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 100 0 0 {name=MP6C l=2u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 130 0 1 {name=l95 lab=fn}
C {lab_pin.sym} 3340 100 0 0 {name=l96 lab=VPC}
C {lab_pin.sym} 3380 70 0 1 {name=l97 lab=x_p6}
C {lab_pin.sym} 3380 100 0 1 {name=l98 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 300 0 0 {name=MN1 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 270 0 1 {name=l99 lab=y_n1}
C {lab_pin.sym} 3340 300 0 0 {name=l100 lab=NG0}
C {lab_pin.sym} 3380 330 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 3380 300 0 1 {name=l102 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 500 0 0 {name=MN1C l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 470 0 1 {name=l103 lab=fn}
C {lab_pin.sym} 3340 500 0 0 {name=l104 lab=VNC}
C {lab_pin.sym} 3380 530 0 1 {name=l105 lab=y_n1}
C {lab_pin.sym} 3380 500 0 1 {name=l106 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 700 0 0 {name=MP7 l=8u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 730 0 1 {name=l107 lab=x_p7}
C {lab_pin.sym} 3340 700 0 0 {name=l108 lab=fn}
C {lab_pin.sym} 3380 670 0 1 {name=l109 lab=VDDA}
C {lab_pin.sym} 3380 700 0 1 {name=l110 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 900 0 0 {name=MP7C l=2u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 930 0 1 {name=l111 lab=T2N}
C {lab_pin.sym} 3340 900 0 0 {name=l112 lab=VPC}
C {lab_pin.sym} 3380 870 0 1 {name=l113 lab=x_p7}
C {lab_pin.sym} 3380 900 0 1 {name=l114 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 1100 0 0 {name=MP8 l=8u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 1130 0 1 {name=l115 lab=x_p8}
C {lab_pin.sym} 3340 1100 0 0 {name=l116 lab=fn}
C {lab_pin.sym} 3380 1070 0 1 {name=l117 lab=VDDA}
C {lab_pin.sym} 3380 1100 0 1 {name=l118 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 3920 -100 0 0 {name=MP8C l=2u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3940 -70 0 1 {name=l119 lab=T2DN}
C {lab_pin.sym} 3900 -100 0 0 {name=l120 lab=VPC}
C {lab_pin.sym} 3940 -130 0 1 {name=l121 lab=x_p8}
C {lab_pin.sym} 3940 -100 0 1 {name=l122 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 4480 -100 0 0 {name=M8 l=41u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4500 -70 0 1 {name=l123 lab=x_m8}
C {lab_pin.sym} 4460 -100 0 0 {name=l124 lab=fp}
C {lab_pin.sym} 4500 -130 0 1 {name=l125 lab=VDDA}
C {lab_pin.sym} 4500 -100 0 1 {name=l126 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 4480 100 0 0 {name=M9 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4500 130 0 1 {name=l127 lab=CURV}
C {lab_pin.sym} 4460 100 0 0 {name=l128 lab=VPC}
C {lab_pin.sym} 4500 70 0 1 {name=l129 lab=x_m8}
C {lab_pin.sym} 4500 100 0 1 {name=l130 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 5040 -100 0 0 {name=M6 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5060 -70 0 1 {name=l143 lab=fp}
C {lab_pin.sym} 5020 -100 0 0 {name=l144 lab=ENA}
C {lab_pin.sym} 5060 -130 0 1 {name=l145 lab=VDDA}
C {lab_pin.sym} 5060 -100 0 1 {name=l146 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 5040 100 0 0 {name=M7 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5060 130 0 1 {name=l147 lab=fn}
C {lab_pin.sym} 5020 100 0 0 {name=l148 lab=ENA}
C {lab_pin.sym} 5060 70 0 1 {name=l149 lab=VDDA}
C {lab_pin.sym} 5060 100 0 1 {name=l150 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 300 0 0 {name=MF1 l=3u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 330 0 1 {name=l1001 lab=lift}
C {lab_pin.sym} 540 300 0 0 {name=l1002 lab=T1DP}
C {lab_pin.sym} 580 270 0 1 {name=l1003 lab=vcg}
C {lab_pin.sym} 580 300 0 1 {name=l1004 lab=vcg}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 500 0 0 {name=MF2 l=3u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 530 0 1 {name=l1005 lab=lift}
C {lab_pin.sym} 540 500 0 0 {name=l1006 lab=T1DN}
C {lab_pin.sym} 580 470 0 1 {name=l1007 lab=vcg}
C {lab_pin.sym} 580 500 0 1 {name=l1008 lab=vcg}
C {sg13g2_pr/npn13G2.sym} 5600 -100 0 0 {name=Q1b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 5620 -130 0 1 {name=l1009 lab=T1DP}
C {lab_pin.sym} 5580 -100 0 0 {name=l1010 lab=T1DP}
C {lab_pin.sym} 5620 -70 0 1 {name=l1011 lab=lift}
C {lab_pin.sym} 5620 -100 0 1 {name=l1012 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 5600 100 0 0 {name=Q2b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 5620 70 0 1 {name=l1021 lab=T1DN}
C {lab_pin.sym} 5580 100 0 0 {name=l1022 lab=T1DN}
C {lab_pin.sym} 5620 130 0 1 {name=l1023 lab=lift}
C {lab_pin.sym} 5620 100 0 1 {name=l1024 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 7280 -100 0 0 {name=Q4b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 7300 -130 0 1 {name=l1033 lab=cp}
C {lab_pin.sym} 7260 -100 0 0 {name=l1034 lab=T1DP}
C {lab_pin.sym} 7300 -70 0 1 {name=l1035 lab=e1}
C {lab_pin.sym} 7300 -100 0 1 {name=l1036 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 7280 100 0 0 {name=Q5b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 7300 70 0 1 {name=l1045 lab=cn}
C {lab_pin.sym} 7260 100 0 0 {name=l1046 lab=T1DN}
C {lab_pin.sym} 7300 130 0 1 {name=l1047 lab=e1}
C {lab_pin.sym} 7300 100 0 1 {name=l1048 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 7280 300 0 0 {name=Q6b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 7300 270 0 1 {name=l1057 lab=cn}
C {lab_pin.sym} 7260 300 0 0 {name=l1058 lab=T1DP}
C {lab_pin.sym} 7300 330 0 1 {name=l1059 lab=e2}
C {lab_pin.sym} 7300 300 0 1 {name=l1060 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 7280 500 0 0 {name=Q7b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 7300 470 0 1 {name=l1069 lab=cp}
C {lab_pin.sym} 7260 500 0 0 {name=l1070 lab=T1DN}
C {lab_pin.sym} 7300 530 0 1 {name=l1071 lab=e2}
C {lab_pin.sym} 7300 500 0 1 {name=l1072 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 6160 -100 0 0 {name=Q1c model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 6180 -130 0 1 {name=l1013 lab=T1DP}
C {lab_pin.sym} 6140 -100 0 0 {name=l1014 lab=T1DP}
C {lab_pin.sym} 6180 -70 0 1 {name=l1015 lab=lift}
C {lab_pin.sym} 6180 -100 0 1 {name=l1016 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 6160 100 0 0 {name=Q2c model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 6180 70 0 1 {name=l1025 lab=T1DN}
C {lab_pin.sym} 6140 100 0 0 {name=l1026 lab=T1DN}
C {lab_pin.sym} 6180 130 0 1 {name=l1027 lab=lift}
C {lab_pin.sym} 6180 100 0 1 {name=l1028 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 7840 -100 0 0 {name=Q4c model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 7860 -130 0 1 {name=l1037 lab=cp}
C {lab_pin.sym} 7820 -100 0 0 {name=l1038 lab=T1DP}
C {lab_pin.sym} 7860 -70 0 1 {name=l1039 lab=e1}
C {lab_pin.sym} 7860 -100 0 1 {name=l1040 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 7840 100 0 0 {name=Q5c model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 7860 70 0 1 {name=l1049 lab=cn}
C {lab_pin.sym} 7820 100 0 0 {name=l1050 lab=T1DN}
C {lab_pin.sym} 7860 130 0 1 {name=l1051 lab=e1}
C {lab_pin.sym} 7860 100 0 1 {name=l1052 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 7840 300 0 0 {name=Q6c model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 7860 270 0 1 {name=l1061 lab=cn}
C {lab_pin.sym} 7820 300 0 0 {name=l1062 lab=T1DP}
C {lab_pin.sym} 7860 330 0 1 {name=l1063 lab=e2}
C {lab_pin.sym} 7860 300 0 1 {name=l1064 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 7840 500 0 0 {name=Q7c model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 7860 470 0 1 {name=l1073 lab=cp}
C {lab_pin.sym} 7820 500 0 0 {name=l1074 lab=T1DN}
C {lab_pin.sym} 7860 530 0 1 {name=l1075 lab=e2}
C {lab_pin.sym} 7860 500 0 1 {name=l1076 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 6720 -100 0 0 {name=Q1d model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 6740 -130 0 1 {name=l1017 lab=T1DP}
C {lab_pin.sym} 6700 -100 0 0 {name=l1018 lab=T1DP}
C {lab_pin.sym} 6740 -70 0 1 {name=l1019 lab=lift}
C {lab_pin.sym} 6740 -100 0 1 {name=l1020 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 6720 100 0 0 {name=Q2d model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 6740 70 0 1 {name=l1029 lab=T1DN}
C {lab_pin.sym} 6700 100 0 0 {name=l1030 lab=T1DN}
C {lab_pin.sym} 6740 130 0 1 {name=l1031 lab=lift}
C {lab_pin.sym} 6740 100 0 1 {name=l1032 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 8400 -100 0 0 {name=Q4d model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 8420 -130 0 1 {name=l1041 lab=cp}
C {lab_pin.sym} 8380 -100 0 0 {name=l1042 lab=T1DP}
C {lab_pin.sym} 8420 -70 0 1 {name=l1043 lab=e1}
C {lab_pin.sym} 8420 -100 0 1 {name=l1044 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 8400 100 0 0 {name=Q5d model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 8420 70 0 1 {name=l1053 lab=cn}
C {lab_pin.sym} 8380 100 0 0 {name=l1054 lab=T1DN}
C {lab_pin.sym} 8420 130 0 1 {name=l1055 lab=e1}
C {lab_pin.sym} 8420 100 0 1 {name=l1056 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 8400 300 0 0 {name=Q6d model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 8420 270 0 1 {name=l1065 lab=cn}
C {lab_pin.sym} 8380 300 0 0 {name=l1066 lab=T1DP}
C {lab_pin.sym} 8420 330 0 1 {name=l1067 lab=e2}
C {lab_pin.sym} 8420 300 0 1 {name=l1068 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 8400 500 0 0 {name=Q7d model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 8420 470 0 1 {name=l1077 lab=cp}
C {lab_pin.sym} 8380 500 0 0 {name=l1078 lab=T1DN}
C {lab_pin.sym} 8420 530 0 1 {name=l1079 lab=e2}
C {lab_pin.sym} 8420 500 0 1 {name=l1080 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 5040 300 0 0 {name=M10 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5060 270 0 1 {name=l2000 lab=cp}
C {lab_pin.sym} 5020 300 0 0 {name=l2001 lab=ENAB}
C {lab_pin.sym} 5060 330 0 1 {name=l2002 lab=VSS}
C {lab_pin.sym} 5060 300 0 1 {name=l2003 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 5040 500 0 0 {name=M11 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5060 470 0 1 {name=l2004 lab=cn}
C {lab_pin.sym} 5020 500 0 0 {name=l2005 lab=ENAB}
C {lab_pin.sym} 5060 530 0 1 {name=l2006 lab=VSS}
C {lab_pin.sym} 5060 500 0 1 {name=l2007 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 5040 700 0 0 {name=M12 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5060 670 0 1 {name=l2010 lab=vcg}
C {lab_pin.sym} 5020 700 0 0 {name=l2011 lab=ENAB}
C {lab_pin.sym} 5060 730 0 1 {name=l2012 lab=VSS}
C {lab_pin.sym} 5060 700 0 1 {name=l2013 lab=VSS}
T {T2 share for T4
------------------------} -60 1400 0 0 0.3 0.3 {}
T {About a fifth of each fold diode, sourced into the T4 fold nodes only while
E4B is low. Its length of 9.4 um balances the T2 part of T4 = 2u T3 - T2.} -60 1470 0 0 0.2 0.2 {}
T {copy of the T2P side} 150 1690 0 0 0.2 0.2 {}
T {cascode} 150 1890 0 0 0.2 0.2 {}
T {off with M4 low} 150 2090 0 0 0.2 0.2 {}
T {copy of the T2N side} 710 1690 0 0 0.2 0.2 {}
T {cascode} 710 1890 0 0 0.2 0.2 {}
T {off with M4 low} 710 2090 0 0 0.2 0.2 {}
C {opin.sym} -560 -250 0 0 {name=p18 lab=T2SP}
C {opin.sym} -560 -220 0 0 {name=p19 lab=T2SN}
C {ipin.sym} -560 -190 0 0 {name=p20 lab=E4B}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1700 0 0 {name=MP9 l=9.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l3000 lab=x_p9}
C {lab_pin.sym} -20 1700 0 0 {name=l3001 lab=fp}
C {lab_pin.sym} 20 1670 0 1 {name=l3002 lab=VDDA}
C {lab_pin.sym} 20 1700 0 1 {name=l3003 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1900 0 0 {name=MP9C l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1930 0 1 {name=l3004 lab=x_s1}
C {lab_pin.sym} -20 1900 0 0 {name=l3005 lab=VPC}
C {lab_pin.sym} 20 1870 0 1 {name=l3006 lab=x_p9}
C {lab_pin.sym} 20 1900 0 1 {name=l3007 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2100 0 0 {name=MS1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2130 0 1 {name=l3008 lab=T2SP}
C {lab_pin.sym} -20 2100 0 0 {name=l3009 lab=E4B}
C {lab_pin.sym} 20 2070 0 1 {name=l3010 lab=x_s1}
C {lab_pin.sym} 20 2100 0 1 {name=l3011 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 1700 0 0 {name=MP10 l=9.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1730 0 1 {name=l3012 lab=x_p10}
C {lab_pin.sym} 540 1700 0 0 {name=l3013 lab=fn}
C {lab_pin.sym} 580 1670 0 1 {name=l3014 lab=VDDA}
C {lab_pin.sym} 580 1700 0 1 {name=l3015 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 1900 0 0 {name=MP10C l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1930 0 1 {name=l3016 lab=x_s2}
C {lab_pin.sym} 540 1900 0 0 {name=l3017 lab=VPC}
C {lab_pin.sym} 580 1870 0 1 {name=l3018 lab=x_p10}
C {lab_pin.sym} 580 1900 0 1 {name=l3019 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 2100 0 0 {name=MS2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 2130 0 1 {name=l3020 lab=T2SN}
C {lab_pin.sym} 540 2100 0 0 {name=l3021 lab=E4B}
C {lab_pin.sym} 580 2070 0 1 {name=l3022 lab=x_s2}
C {lab_pin.sym} 580 2100 0 1 {name=l3023 lab=VDDA}
