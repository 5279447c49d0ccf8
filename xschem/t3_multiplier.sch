v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
t3_multiplier.sch  Gilbert multiplier, T3 pair
------------------------------------------------------------} -600 -1000 0 0 0.5 0.5 {}
T {log diodes
------------------------} -60 -300 0 0 0.3 0.3 {}
T {log diode, unit a} 150 -110 0 0 0.2 0.2 {}
T {log diode, unit a} 150 90 0 0 0.2 0.2 {}
T {shared emitter lift, about 0.42 V} 150 290 0 0 0.2 0.2 {}
T {cascode gate
------------------------} 500 -300 0 0 0.3 0.3 {}
T {I0/2 into the followers} 710 -110 0 0 0.2 0.2 {}
T {cascode, fingers as mirror} 710 90 0 0 0.2 0.2 {}
T {quad and tails
------------------------} 1060 -300 0 0 0.3 0.3 {}
T {quad, unit a} 1270 -110 0 0 0.2 0.2 {}
T {quad, unit a} 1270 90 0 0 0.2 0.2 {}
T {quad, unit a} 1270 290 0 0 0.2 0.2 {}
T {quad, unit a} 1270 490 0 0 0.2 0.2 {}
T {tail 1.5 I0 (1+u)} 1270 690 0 0 0.2 0.2 {}
T {tail 1.5 I0 (1-u)} 1270 890 0 0 0.2 0.2 {}
T {collector cascodes
------------------------} 1620 -300 0 0 0.3 0.3 {}
T {collector cascode} 1830 -110 0 0 0.2 0.2 {}
T {collector cascode} 1830 90 0 0 0.2 0.2 {}
T {T1 share
------------------------} 2180 -300 0 0 0.3 0.3 {}
T {Takes 1/6 of the tail pair crosswise,
so P - N follows u^3 - u/2.} 2180 -230 0 0 0.2 0.2 {}
T {T1 share 0.25 I0 (1-u)} 2390 -110 0 0 0.2 0.2 {}
T {cascode, fingers as mirror} 2390 90 0 0 0.2 0.2 {}
T {T1 share 0.25 I0 (1+u)} 2390 290 0 0 0.2 0.2 {}
T {cascode, fingers as mirror} 2390 490 0 0 0.2 0.2 {}
T {fold and gain of three
------------------------} 2740 -300 0 0 0.3 0.3 {}
T {fold, wide for headroom} 2950 -110 0 0 0.2 0.2 {}
T {cascode, fingers as mirror} 2950 90 0 0 0.2 0.2 {}
T {gain 3} 2950 290 0 0 0.2 0.2 {}
T {cascode, fingers as mirror} 2950 490 0 0 0.2 0.2 {}
T {fold, wide for headroom} 2950 690 0 0 0.2 0.2 {}
T {cascode, fingers as mirror} 2950 890 0 0 0.2 0.2 {}
T {gain 3} 2950 1090 0 0 0.2 0.2 {}
T {cascode, fingers as mirror} 3510 -110 0 0 0.2 0.2 {}
T {power-down
------------------------} 3860 -300 0 0 0.3 0.3 {}
T {off when ENA low} 4070 -110 0 0 0.2 0.2 {}
T {off when ENA low} 4070 90 0 0 0.2 0.2 {}
T {Collectors to VSS in power-down. A collector left
charged through power-down sat 1.4 V above an
emitter that the tails pulled down at the next enable.
M12 turns the collector cascodes off first, because
the folds' pull-ups would otherwise feed the switches.} 4070 290 0 0 0.2 0.2 {}
T {vcg sits one PMOS VGS above the lower base, so the collector
cascodes cannot rise ahead of the quad while the bias comes up.} 500 -230 0 0 0.2 0.2 {}
T {follows its base, body on source} 710 290 0 0 0.2 0.2 {}
T {the lower base wins} 710 490 0 0 0.2 0.2 {}
T {log diode and quad units b to d
------------------------} 4440 -300 0 0 0.3 0.3 {}
T {The kit draws npn13G2 mismatch for each instance whatever its emitter count,
so each log diode and quad device is four separate units (a to d).} 4440 -230 0 0 0.2 0.2 {}
C {iopin.sym} -560 -760 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -560 -730 0 0 {name=p2 lab=VSS}
C {ipin.sym} -560 -700 0 0 {name=p3 lab=ENA}
C {ipin.sym} -560 -670 0 0 {name=p4 lab=T2DP}
C {ipin.sym} -560 -640 0 0 {name=p5 lab=T2DN}
C {ipin.sym} -560 -610 0 0 {name=p6 lab=NGP}
C {ipin.sym} -560 -580 0 0 {name=p7 lab=NGN}
C {ipin.sym} -560 -550 0 0 {name=p8 lab=PG0}
C {ipin.sym} -560 -520 0 0 {name=p9 lab=VPC}
C {ipin.sym} -560 -490 0 0 {name=p10 lab=VNC}
C {ipin.sym} -560 -400 0 0 {name=p13 lab=ENAB}
C {opin.sym} -560 -460 0 0 {name=p11 lab=T3P}
C {opin.sym} -560 -430 0 0 {name=p12 lab=T3N}
C {sg13g2_pr/npn13G2.sym} 0 -100 0 0 {name=Q1a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=T2DP}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=T2DP}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=lift}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 100 0 0 {name=Q2a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=T2DN}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=T2DN}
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
C {lab_pin.sym} 1100 -100 0 0 {name=l28 lab=T2DP}
C {lab_pin.sym} 1140 -70 0 1 {name=l29 lab=e1}
C {lab_pin.sym} 1140 -100 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1120 100 0 0 {name=Q5a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1140 70 0 1 {name=l31 lab=cn}
C {lab_pin.sym} 1100 100 0 0 {name=l32 lab=T2DN}
C {lab_pin.sym} 1140 130 0 1 {name=l33 lab=e1}
C {lab_pin.sym} 1140 100 0 1 {name=l34 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1120 300 0 0 {name=Q6a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1140 270 0 1 {name=l35 lab=cn}
C {lab_pin.sym} 1100 300 0 0 {name=l36 lab=T2DP}
C {lab_pin.sym} 1140 330 0 1 {name=l37 lab=e2}
C {lab_pin.sym} 1140 300 0 1 {name=l38 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1120 500 0 0 {name=Q7a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1140 470 0 1 {name=l39 lab=cp}
C {lab_pin.sym} 1100 500 0 0 {name=l40 lab=T2DN}
C {lab_pin.sym} 1140 530 0 1 {name=l41 lab=e2}
C {lab_pin.sym} 1140 500 0 1 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 700 0 0 {name=M2 l=16u w=48u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 670 0 1 {name=l43 lab=e1}
C {lab_pin.sym} 1100 700 0 0 {name=l44 lab=NGP}
C {lab_pin.sym} 1140 730 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 1140 700 0 1 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 900 0 0 {name=M3 l=16u w=48u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 870 0 1 {name=l47 lab=e2}
C {lab_pin.sym} 1100 900 0 0 {name=l48 lab=NGN}
C {lab_pin.sym} 1140 930 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 1140 900 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 -100 0 0 {name=M4 l=2u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -130 0 1 {name=l51 lab=fp}
C {lab_pin.sym} 1660 -100 0 0 {name=l52 lab=vcg}
C {lab_pin.sym} 1700 -70 0 1 {name=l53 lab=cp}
C {lab_pin.sym} 1700 -100 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 100 0 0 {name=M5 l=2u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 70 0 1 {name=l55 lab=fn}
C {lab_pin.sym} 1660 100 0 0 {name=l56 lab=vcg}
C {lab_pin.sym} 1700 130 0 1 {name=l57 lab=cn}
C {lab_pin.sym} 1700 100 0 1 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 -100 0 0 {name=MN1 l=16u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -130 0 1 {name=l59 lab=y_n1}
C {lab_pin.sym} 2220 -100 0 0 {name=l60 lab=NGN}
C {lab_pin.sym} 2260 -70 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 2260 -100 0 1 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 100 0 0 {name=MN1C l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 70 0 1 {name=l63 lab=fp}
C {lab_pin.sym} 2220 100 0 0 {name=l64 lab=VNC}
C {lab_pin.sym} 2260 130 0 1 {name=l65 lab=y_n1}
C {lab_pin.sym} 2260 100 0 1 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 300 0 0 {name=MN2 l=16u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 270 0 1 {name=l67 lab=y_n2}
C {lab_pin.sym} 2220 300 0 0 {name=l68 lab=NGP}
C {lab_pin.sym} 2260 330 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 2260 300 0 1 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 500 0 0 {name=MN2C l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 470 0 1 {name=l71 lab=fn}
C {lab_pin.sym} 2220 500 0 0 {name=l72 lab=VNC}
C {lab_pin.sym} 2260 530 0 1 {name=l73 lab=y_n2}
C {lab_pin.sym} 2260 500 0 1 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -100 0 0 {name=MP2 l=8u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -70 0 1 {name=l75 lab=x_p2}
C {lab_pin.sym} 2780 -100 0 0 {name=l76 lab=fp}
C {lab_pin.sym} 2820 -130 0 1 {name=l77 lab=VDDA}
C {lab_pin.sym} 2820 -100 0 1 {name=l78 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 100 0 0 {name=MP2C l=2u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 130 0 1 {name=l79 lab=fp}
C {lab_pin.sym} 2780 100 0 0 {name=l80 lab=VPC}
C {lab_pin.sym} 2820 70 0 1 {name=l81 lab=x_p2}
C {lab_pin.sym} 2820 100 0 1 {name=l82 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 300 0 0 {name=MP3 l=8u w=24u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 330 0 1 {name=l83 lab=x_p3}
C {lab_pin.sym} 2780 300 0 0 {name=l84 lab=fp}
C {lab_pin.sym} 2820 270 0 1 {name=l85 lab=VDDA}
C {lab_pin.sym} 2820 300 0 1 {name=l86 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 500 0 0 {name=MP3C l=2u w=24u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 530 0 1 {name=l87 lab=T3P}
C {lab_pin.sym} 2780 500 0 0 {name=l88 lab=VPC}
C {lab_pin.sym} 2820 470 0 1 {name=l89 lab=x_p3}
C {lab_pin.sym} 2820 500 0 1 {name=l90 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 700 0 0 {name=MP4 l=8u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 730 0 1 {name=l91 lab=x_p4}
C {lab_pin.sym} 2780 700 0 0 {name=l92 lab=fn}
C {lab_pin.sym} 2820 670 0 1 {name=l93 lab=VDDA}
C {lab_pin.sym} 2820 700 0 1 {name=l94 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 900 0 0 {name=MP4C l=2u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 930 0 1 {name=l95 lab=fn}
C {lab_pin.sym} 2780 900 0 0 {name=l96 lab=VPC}
C {lab_pin.sym} 2820 870 0 1 {name=l97 lab=x_p4}
C {lab_pin.sym} 2820 900 0 1 {name=l98 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 1100 0 0 {name=MP5 l=8u w=24u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1130 0 1 {name=l99 lab=x_p5}
C {lab_pin.sym} 2780 1100 0 0 {name=l100 lab=fn}
C {lab_pin.sym} 2820 1070 0 1 {name=l101 lab=VDDA}
C {lab_pin.sym} 2820 1100 0 1 {name=l102 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 -100 0 0 {name=MP5C l=2u w=24u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 -70 0 1 {name=l103 lab=T3N}
C {lab_pin.sym} 3340 -100 0 0 {name=l104 lab=VPC}
C {lab_pin.sym} 3380 -130 0 1 {name=l105 lab=x_p5}
C {lab_pin.sym} 3380 -100 0 1 {name=l106 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 3920 -100 0 0 {name=M6 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3940 -70 0 1 {name=l107 lab=fp}
C {lab_pin.sym} 3900 -100 0 0 {name=l108 lab=ENA}
C {lab_pin.sym} 3940 -130 0 1 {name=l109 lab=VDDA}
C {lab_pin.sym} 3940 -100 0 1 {name=l110 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 3920 100 0 0 {name=M7 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3940 130 0 1 {name=l111 lab=fn}
C {lab_pin.sym} 3900 100 0 0 {name=l112 lab=ENA}
C {lab_pin.sym} 3940 70 0 1 {name=l113 lab=VDDA}
C {lab_pin.sym} 3940 100 0 1 {name=l114 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 300 0 0 {name=MF1 l=3u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 330 0 1 {name=l1001 lab=lift}
C {lab_pin.sym} 540 300 0 0 {name=l1002 lab=T2DP}
C {lab_pin.sym} 580 270 0 1 {name=l1003 lab=vcg}
C {lab_pin.sym} 580 300 0 1 {name=l1004 lab=vcg}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 500 0 0 {name=MF2 l=3u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 530 0 1 {name=l1005 lab=lift}
C {lab_pin.sym} 540 500 0 0 {name=l1006 lab=T2DN}
C {lab_pin.sym} 580 470 0 1 {name=l1007 lab=vcg}
C {lab_pin.sym} 580 500 0 1 {name=l1008 lab=vcg}
C {sg13g2_pr/npn13G2.sym} 4500 -100 0 0 {name=Q1b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4520 -130 0 1 {name=l1009 lab=T2DP}
C {lab_pin.sym} 4480 -100 0 0 {name=l1010 lab=T2DP}
C {lab_pin.sym} 4520 -70 0 1 {name=l1011 lab=lift}
C {lab_pin.sym} 4520 -100 0 1 {name=l1012 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 4500 100 0 0 {name=Q2b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4520 70 0 1 {name=l1021 lab=T2DN}
C {lab_pin.sym} 4480 100 0 0 {name=l1022 lab=T2DN}
C {lab_pin.sym} 4520 130 0 1 {name=l1023 lab=lift}
C {lab_pin.sym} 4520 100 0 1 {name=l1024 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 6180 -100 0 0 {name=Q4b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 6200 -130 0 1 {name=l1033 lab=cp}
C {lab_pin.sym} 6160 -100 0 0 {name=l1034 lab=T2DP}
C {lab_pin.sym} 6200 -70 0 1 {name=l1035 lab=e1}
C {lab_pin.sym} 6200 -100 0 1 {name=l1036 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 6180 100 0 0 {name=Q5b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 6200 70 0 1 {name=l1045 lab=cn}
C {lab_pin.sym} 6160 100 0 0 {name=l1046 lab=T2DN}
C {lab_pin.sym} 6200 130 0 1 {name=l1047 lab=e1}
C {lab_pin.sym} 6200 100 0 1 {name=l1048 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 6180 300 0 0 {name=Q6b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 6200 270 0 1 {name=l1057 lab=cn}
C {lab_pin.sym} 6160 300 0 0 {name=l1058 lab=T2DP}
C {lab_pin.sym} 6200 330 0 1 {name=l1059 lab=e2}
C {lab_pin.sym} 6200 300 0 1 {name=l1060 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 6180 500 0 0 {name=Q7b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 6200 470 0 1 {name=l1069 lab=cp}
C {lab_pin.sym} 6160 500 0 0 {name=l1070 lab=T2DN}
C {lab_pin.sym} 6200 530 0 1 {name=l1071 lab=e2}
C {lab_pin.sym} 6200 500 0 1 {name=l1072 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 5060 -100 0 0 {name=Q1c model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 5080 -130 0 1 {name=l1013 lab=T2DP}
C {lab_pin.sym} 5040 -100 0 0 {name=l1014 lab=T2DP}
C {lab_pin.sym} 5080 -70 0 1 {name=l1015 lab=lift}
C {lab_pin.sym} 5080 -100 0 1 {name=l1016 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 5060 100 0 0 {name=Q2c model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 5080 70 0 1 {name=l1025 lab=T2DN}
C {lab_pin.sym} 5040 100 0 0 {name=l1026 lab=T2DN}
C {lab_pin.sym} 5080 130 0 1 {name=l1027 lab=lift}
C {lab_pin.sym} 5080 100 0 1 {name=l1028 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 6740 -100 0 0 {name=Q4c model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 6760 -130 0 1 {name=l1037 lab=cp}
C {lab_pin.sym} 6720 -100 0 0 {name=l1038 lab=T2DP}
C {lab_pin.sym} 6760 -70 0 1 {name=l1039 lab=e1}
C {lab_pin.sym} 6760 -100 0 1 {name=l1040 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 6740 100 0 0 {name=Q5c model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 6760 70 0 1 {name=l1049 lab=cn}
C {lab_pin.sym} 6720 100 0 0 {name=l1050 lab=T2DN}
C {lab_pin.sym} 6760 130 0 1 {name=l1051 lab=e1}
C {lab_pin.sym} 6760 100 0 1 {name=l1052 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 6740 300 0 0 {name=Q6c model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 6760 270 0 1 {name=l1061 lab=cn}
C {lab_pin.sym} 6720 300 0 0 {name=l1062 lab=T2DP}
C {lab_pin.sym} 6760 330 0 1 {name=l1063 lab=e2}
C {lab_pin.sym} 6760 300 0 1 {name=l1064 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 6740 500 0 0 {name=Q7c model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 6760 470 0 1 {name=l1073 lab=cp}
C {lab_pin.sym} 6720 500 0 0 {name=l1074 lab=T2DN}
C {lab_pin.sym} 6760 530 0 1 {name=l1075 lab=e2}
C {lab_pin.sym} 6760 500 0 1 {name=l1076 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 5620 -100 0 0 {name=Q1d model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 5640 -130 0 1 {name=l1017 lab=T2DP}
C {lab_pin.sym} 5600 -100 0 0 {name=l1018 lab=T2DP}
C {lab_pin.sym} 5640 -70 0 1 {name=l1019 lab=lift}
C {lab_pin.sym} 5640 -100 0 1 {name=l1020 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 5620 100 0 0 {name=Q2d model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 5640 70 0 1 {name=l1029 lab=T2DN}
C {lab_pin.sym} 5600 100 0 0 {name=l1030 lab=T2DN}
C {lab_pin.sym} 5640 130 0 1 {name=l1031 lab=lift}
C {lab_pin.sym} 5640 100 0 1 {name=l1032 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 7300 -100 0 0 {name=Q4d model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 7320 -130 0 1 {name=l1041 lab=cp}
C {lab_pin.sym} 7280 -100 0 0 {name=l1042 lab=T2DP}
C {lab_pin.sym} 7320 -70 0 1 {name=l1043 lab=e1}
C {lab_pin.sym} 7320 -100 0 1 {name=l1044 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 7300 100 0 0 {name=Q5d model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 7320 70 0 1 {name=l1053 lab=cn}
C {lab_pin.sym} 7280 100 0 0 {name=l1054 lab=T2DN}
C {lab_pin.sym} 7320 130 0 1 {name=l1055 lab=e1}
C {lab_pin.sym} 7320 100 0 1 {name=l1056 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 7300 300 0 0 {name=Q6d model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 7320 270 0 1 {name=l1065 lab=cn}
C {lab_pin.sym} 7280 300 0 0 {name=l1066 lab=T2DP}
C {lab_pin.sym} 7320 330 0 1 {name=l1067 lab=e2}
C {lab_pin.sym} 7320 300 0 1 {name=l1068 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 7300 500 0 0 {name=Q7d model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 7320 470 0 1 {name=l1077 lab=cp}
C {lab_pin.sym} 7280 500 0 0 {name=l1078 lab=T2DN}
C {lab_pin.sym} 7320 530 0 1 {name=l1079 lab=e2}
C {lab_pin.sym} 7320 500 0 1 {name=l1080 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3920 300 0 0 {name=M10 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3940 270 0 1 {name=l2000 lab=cp}
C {lab_pin.sym} 3900 300 0 0 {name=l2001 lab=ENAB}
C {lab_pin.sym} 3940 330 0 1 {name=l2002 lab=VSS}
C {lab_pin.sym} 3940 300 0 1 {name=l2003 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3920 500 0 0 {name=M11 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3940 470 0 1 {name=l2004 lab=cn}
C {lab_pin.sym} 3900 500 0 0 {name=l2005 lab=ENAB}
C {lab_pin.sym} 3940 530 0 1 {name=l2006 lab=VSS}
C {lab_pin.sym} 3940 500 0 1 {name=l2007 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3920 700 0 0 {name=M12 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3940 670 0 1 {name=l2010 lab=vcg}
C {lab_pin.sym} 3900 700 0 0 {name=l2011 lab=ENAB}
C {lab_pin.sym} 3940 730 0 1 {name=l2012 lab=VSS}
C {lab_pin.sym} 3940 700 0 1 {name=l2013 lab=VSS}
T {T3 copy pair for T4
------------------------} -60 1400 0 0 0.3 0.3 {}
T {Half of each fold diode, passed to the T4 log diodes only while E4 is high.
The pass device is an NMOS because the diodes sit near 1 V, where a PMOS
with its body on VDDA would not turn on.} -60 1470 0 0 0.2 0.2 {}
T {copy of the T3P side} 150 1690 0 0 0.2 0.2 {}
T {cascode, fingers as mirror} 150 1890 0 0 0.2 0.2 {}
T {off with M4 low} 150 2090 0 0 0.2 0.2 {}
T {copy of the T3N side} 710 1690 0 0 0.2 0.2 {}
T {cascode, fingers as mirror} 710 1890 0 0 0.2 0.2 {}
T {off with M4 low} 710 2090 0 0 0.2 0.2 {}
C {opin.sym} -560 -370 0 0 {name=p14 lab=T3DP}
C {opin.sym} -560 -340 0 0 {name=p15 lab=T3DN}
C {ipin.sym} -560 -310 0 0 {name=p16 lab=E4}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1700 0 0 {name=MP6 l=8u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l3000 lab=x_p6}
C {lab_pin.sym} -20 1700 0 0 {name=l3001 lab=fp}
C {lab_pin.sym} 20 1670 0 1 {name=l3002 lab=VDDA}
C {lab_pin.sym} 20 1700 0 1 {name=l3003 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1900 0 0 {name=MP6C l=2u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1930 0 1 {name=l3004 lab=x_s1}
C {lab_pin.sym} -20 1900 0 0 {name=l3005 lab=VPC}
C {lab_pin.sym} 20 1870 0 1 {name=l3006 lab=x_p6}
C {lab_pin.sym} 20 1900 0 1 {name=l3007 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2100 0 0 {name=MS1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l3008 lab=x_s1}
C {lab_pin.sym} -20 2100 0 0 {name=l3009 lab=E4}
C {lab_pin.sym} 20 2130 0 1 {name=l3010 lab=T3DP}
C {lab_pin.sym} 20 2100 0 1 {name=l3011 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 1700 0 0 {name=MP7 l=8u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1730 0 1 {name=l3012 lab=x_p7}
C {lab_pin.sym} 540 1700 0 0 {name=l3013 lab=fn}
C {lab_pin.sym} 580 1670 0 1 {name=l3014 lab=VDDA}
C {lab_pin.sym} 580 1700 0 1 {name=l3015 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 1900 0 0 {name=MP7C l=2u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1930 0 1 {name=l3016 lab=x_s2}
C {lab_pin.sym} 540 1900 0 0 {name=l3017 lab=VPC}
C {lab_pin.sym} 580 1870 0 1 {name=l3018 lab=x_p7}
C {lab_pin.sym} 580 1900 0 1 {name=l3019 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 2100 0 0 {name=MS2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 2070 0 1 {name=l3020 lab=x_s2}
C {lab_pin.sym} 540 2100 0 0 {name=l3021 lab=E4}
C {lab_pin.sym} 580 2130 0 1 {name=l3022 lab=T3DN}
C {lab_pin.sym} 580 2100 0 1 {name=l3023 lab=VSS}
