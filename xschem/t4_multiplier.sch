v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
t4_multiplier.sch  Gilbert multiplier, T4 pair
------------------------------------------------------------} -600 -1000 0 0 0.5 0.5 {}
T {log diodes
------------------------} -60 -300 0 0 0.3 0.3 {}
T {log diode, unit a} 150 -110 0 0 0.2 0.2 {}
T {log diode, unit a} 150 90 0 0 0.2 0.2 {}
T {shared emitter lift, about 0.45 V} 150 290 0 0 0.2 0.2 {}
T {cascode gate
------------------------} 500 -300 0 0 0.3 0.3 {}
T {vcg sits one PMOS VGS above the lower base, so the collector
cascodes cannot rise ahead of the quad while the bias comes up.} 500 -230 0 0 0.2 0.2 {}
T {The followers are wider and carry half the current of the cubic
cells' own, because with those a quad reached 0.95 V of VCE on slow
3 us after EN.} 500 850 0 0 0.2 0.2 {}
T {I0/4 into the followers} 710 -110 0 0 0.2 0.2 {}
T {cascode, fingers as mirror} 710 90 0 0 0.2 0.2 {}
T {follows its base, body on source} 710 290 0 0 0.2 0.2 {}
T {the lower base wins} 710 490 0 0 0.2 0.2 {}
T {off with M4 low} 710 690 0 0 0.2 0.2 {}
T {quad and tails
------------------------} 1060 -300 0 0 0.3 0.3 {}
T {quad, unit a} 1270 -110 0 0 0.2 0.2 {}
T {quad, unit a} 1270 90 0 0 0.2 0.2 {}
T {quad, unit a} 1270 290 0 0 0.2 0.2 {}
T {quad, unit a} 1270 490 0 0 0.2 0.2 {}
T {tail 1.25 I0 (1+u)} 1270 690 0 0 0.2 0.2 {}
T {tail 1.25 I0 (1-u)} 1270 890 0 0 0.2 0.2 {}
T {tail gate pass, on with E4} 1270 1090 0 0 0.2 0.2 {}
T {tail gate pass, on with E4} 1270 1290 0 0 0.2 0.2 {}
T {tail gate to VSS} 1270 1490 0 0 0.2 0.2 {}
T {tail gate to VSS} 1270 1690 0 0 0.2 0.2 {}
T {With M4 low the tail gates are cut from NGP and NGN and held at VSS,
so a wake-up in the cubic mode does not charge their 1.5 pF on NGP and NGN.
The passes carry no DC current and add no error with M4 high. At 1u/0.5u
they charge the gates within a few ns, and only an NMOS on E4 is needed
because NGP and NGN settle below 1 V.} 1060 1850 0 0 0.2 0.2 {}
T {collector cascodes
------------------------} 1620 -300 0 0 0.3 0.3 {}
T {collector cascode} 1830 -110 0 0 0.2 0.2 {}
T {collector cascode} 1830 90 0 0 0.2 0.2 {}
T {fold and gain of 2.5
------------------------} 2180 -300 0 0 0.3 0.3 {}
T {The fold nodes are the T2SP and T2SN ports. The squarer sources its
T2 share into them, which takes it from the fold diodes, so P - N
follows 2u T3 - T2.} 2180 -230 0 0 0.2 0.2 {}
T {fold} 2390 -110 0 0 0.2 0.2 {}
T {cascode, fingers as mirror} 2390 90 0 0 0.2 0.2 {}
T {gain 2.5} 2390 290 0 0 0.2 0.2 {}
T {cascode, fingers as mirror} 2390 490 0 0 0.2 0.2 {}
T {fold} 2390 690 0 0 0.2 0.2 {}
T {cascode, fingers as mirror} 2390 890 0 0 0.2 0.2 {}
T {gain 2.5} 2390 1090 0 0 0.2 0.2 {}
T {cascode, fingers as mirror} 2390 1290 0 0 0.2 0.2 {}
T {power-down
------------------------} 2740 -300 0 0 0.3 0.3 {}
T {off when E4 low} 2950 -110 0 0 0.2 0.2 {}
T {off when E4 low} 2950 90 0 0 0.2 0.2 {}
T {Output mirror sources to VSS while the cell is off. Left floating
between two off devices they stopped the operating point with M4 low,
and pulled to VDDA they would feed T4P through a biased cascode.} 2950 1290 0 0 0.2 0.2 {}
T {Bases to VSS while the copy pair is off, so that no node
of the cell is left to its junctions alone.} 2950 890 0 0 0.2 0.2 {}
T {Collectors and vcg to VSS whenever the cell is off, as in
the cubic cells, so a burst never starts from a charged collector.} 2950 290 0 0 0.2 0.2 {}
T {fourth-order enable
------------------------} 3300 -300 0 0 0.3 0.3 {}
T {E4 is ENA and M4. E4B also switches the T3 copy pair and
the T2 share in the other cells.} 3300 -230 0 0 0.2 0.2 {}
T {NAND} 3510 -110 0 0 0.2 0.2 {}
T {NAND} 3510 90 0 0 0.2 0.2 {}
T {NAND} 3510 290 0 0 0.2 0.2 {}
T {NAND} 3510 490 0 0 0.2 0.2 {}
T {inverter} 3510 690 0 0 0.2 0.2 {}
T {inverter} 3510 890 0 0 0.2 0.2 {}
T {log diode and quad units b to d
------------------------} 3860 -300 0 0 0.3 0.3 {}
T {The kit draws npn13G2 mismatch for each instance whatever its emitter count,
so each log diode and quad device is four separate units (a to d).} 3860 -230 0 0 0.2 0.2 {}
C {iopin.sym} -560 -760 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -560 -730 0 0 {name=p2 lab=VSS}
C {ipin.sym} -560 -700 0 0 {name=p3 lab=ENA}
C {ipin.sym} -560 -670 0 0 {name=p4 lab=M4}
C {ipin.sym} -560 -640 0 0 {name=p5 lab=T3DP}
C {ipin.sym} -560 -610 0 0 {name=p6 lab=T3DN}
C {ipin.sym} -560 -580 0 0 {name=p7 lab=T2SP}
C {ipin.sym} -560 -550 0 0 {name=p8 lab=T2SN}
C {ipin.sym} -560 -520 0 0 {name=p9 lab=NGP}
C {ipin.sym} -560 -490 0 0 {name=p10 lab=NGN}
C {ipin.sym} -560 -460 0 0 {name=p11 lab=PG0}
C {ipin.sym} -560 -430 0 0 {name=p12 lab=VPC}
C {opin.sym} -560 -400 0 0 {name=p13 lab=T4P}
C {opin.sym} -560 -370 0 0 {name=p14 lab=T4N}
C {opin.sym} -560 -340 0 0 {name=p15 lab=E4}
C {opin.sym} -560 -310 0 0 {name=p16 lab=E4B}
C {sg13g2_pr/npn13G2.sym} 0 -100 0 0 {name=Q1a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=T3DP}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=T3DP}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=lift}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 100 0 0 {name=Q2a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=T3DN}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=T3DN}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=lift}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R1 w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=6 m=1}
C {lab_pin.sym} 0 270 0 1 {name=l9 lab=lift}
C {lab_pin.sym} 0 330 0 1 {name=l10 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -100 0 0 {name=MP1 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -70 0 1 {name=l11 lab=x_p1}
C {lab_pin.sym} 540 -100 0 0 {name=l12 lab=PG0}
C {lab_pin.sym} 580 -130 0 1 {name=l13 lab=VDDA}
C {lab_pin.sym} 580 -100 0 1 {name=l14 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 100 0 0 {name=MP1C l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 130 0 1 {name=l15 lab=x_s1}
C {lab_pin.sym} 540 100 0 0 {name=l16 lab=VPC}
C {lab_pin.sym} 580 70 0 1 {name=l17 lab=x_p1}
C {lab_pin.sym} 580 100 0 1 {name=l18 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 300 0 0 {name=MF1 l=3u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 330 0 1 {name=l19 lab=lift}
C {lab_pin.sym} 540 300 0 0 {name=l20 lab=T3DP}
C {lab_pin.sym} 580 270 0 1 {name=l21 lab=vcg}
C {lab_pin.sym} 580 300 0 1 {name=l22 lab=vcg}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 500 0 0 {name=MF2 l=3u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 530 0 1 {name=l23 lab=lift}
C {lab_pin.sym} 540 500 0 0 {name=l24 lab=T3DN}
C {lab_pin.sym} 580 470 0 1 {name=l25 lab=vcg}
C {lab_pin.sym} 580 500 0 1 {name=l26 lab=vcg}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 700 0 0 {name=MS1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 730 0 1 {name=l27 lab=vcg}
C {lab_pin.sym} 540 700 0 0 {name=l28 lab=E4B}
C {lab_pin.sym} 580 670 0 1 {name=l29 lab=x_s1}
C {lab_pin.sym} 580 700 0 1 {name=l30 lab=VDDA}
C {sg13g2_pr/npn13G2.sym} 1120 -100 0 0 {name=Q4a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1140 -130 0 1 {name=l31 lab=cp}
C {lab_pin.sym} 1100 -100 0 0 {name=l32 lab=T3DP}
C {lab_pin.sym} 1140 -70 0 1 {name=l33 lab=e1}
C {lab_pin.sym} 1140 -100 0 1 {name=l34 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1120 100 0 0 {name=Q5a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1140 70 0 1 {name=l35 lab=cn}
C {lab_pin.sym} 1100 100 0 0 {name=l36 lab=T3DN}
C {lab_pin.sym} 1140 130 0 1 {name=l37 lab=e1}
C {lab_pin.sym} 1140 100 0 1 {name=l38 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1120 300 0 0 {name=Q6a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1140 270 0 1 {name=l39 lab=cn}
C {lab_pin.sym} 1100 300 0 0 {name=l40 lab=T3DP}
C {lab_pin.sym} 1140 330 0 1 {name=l41 lab=e2}
C {lab_pin.sym} 1140 300 0 1 {name=l42 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1120 500 0 0 {name=Q7a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1140 470 0 1 {name=l43 lab=cp}
C {lab_pin.sym} 1100 500 0 0 {name=l44 lab=T3DN}
C {lab_pin.sym} 1140 530 0 1 {name=l45 lab=e2}
C {lab_pin.sym} 1140 500 0 1 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 700 0 0 {name=M2 l=16u w=40u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 670 0 1 {name=l47 lab=e1}
C {lab_pin.sym} 1100 700 0 0 {name=l48 lab=ngp4}
C {lab_pin.sym} 1140 730 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 1140 700 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 900 0 0 {name=M3 l=16u w=40u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 870 0 1 {name=l51 lab=e2}
C {lab_pin.sym} 1100 900 0 0 {name=l52 lab=ngn4}
C {lab_pin.sym} 1140 930 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 1140 900 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 -100 0 0 {name=M4 l=2u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -130 0 1 {name=l55 lab=T2SP}
C {lab_pin.sym} 1660 -100 0 0 {name=l56 lab=vcg}
C {lab_pin.sym} 1700 -70 0 1 {name=l57 lab=cp}
C {lab_pin.sym} 1700 -100 0 1 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 100 0 0 {name=M5 l=2u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 70 0 1 {name=l59 lab=T2SN}
C {lab_pin.sym} 1660 100 0 0 {name=l60 lab=vcg}
C {lab_pin.sym} 1700 130 0 1 {name=l61 lab=cn}
C {lab_pin.sym} 1700 100 0 1 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 -100 0 0 {name=MP2 l=8u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 -70 0 1 {name=l63 lab=x_p2}
C {lab_pin.sym} 2220 -100 0 0 {name=l64 lab=T2SP}
C {lab_pin.sym} 2260 -130 0 1 {name=l65 lab=VDDA}
C {lab_pin.sym} 2260 -100 0 1 {name=l66 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 100 0 0 {name=MP2C l=2u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 130 0 1 {name=l67 lab=T2SP}
C {lab_pin.sym} 2220 100 0 0 {name=l68 lab=VPC}
C {lab_pin.sym} 2260 70 0 1 {name=l69 lab=x_p2}
C {lab_pin.sym} 2260 100 0 1 {name=l70 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 300 0 0 {name=MP3 l=8u w=10u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 330 0 1 {name=l71 lab=x_p3}
C {lab_pin.sym} 2220 300 0 0 {name=l72 lab=T2SP}
C {lab_pin.sym} 2260 270 0 1 {name=l73 lab=VDDA}
C {lab_pin.sym} 2260 300 0 1 {name=l74 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 500 0 0 {name=MP3C l=2u w=10u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 530 0 1 {name=l75 lab=T4P}
C {lab_pin.sym} 2220 500 0 0 {name=l76 lab=VPC}
C {lab_pin.sym} 2260 470 0 1 {name=l77 lab=x_p3}
C {lab_pin.sym} 2260 500 0 1 {name=l78 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 700 0 0 {name=MP4 l=8u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 730 0 1 {name=l79 lab=x_p4}
C {lab_pin.sym} 2220 700 0 0 {name=l80 lab=T2SN}
C {lab_pin.sym} 2260 670 0 1 {name=l81 lab=VDDA}
C {lab_pin.sym} 2260 700 0 1 {name=l82 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 900 0 0 {name=MP4C l=2u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 930 0 1 {name=l83 lab=T2SN}
C {lab_pin.sym} 2220 900 0 0 {name=l84 lab=VPC}
C {lab_pin.sym} 2260 870 0 1 {name=l85 lab=x_p4}
C {lab_pin.sym} 2260 900 0 1 {name=l86 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 1100 0 0 {name=MP5 l=8u w=10u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 1130 0 1 {name=l87 lab=x_p5}
C {lab_pin.sym} 2220 1100 0 0 {name=l88 lab=T2SN}
C {lab_pin.sym} 2260 1070 0 1 {name=l89 lab=VDDA}
C {lab_pin.sym} 2260 1100 0 1 {name=l90 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 1300 0 0 {name=MP5C l=2u w=10u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 1330 0 1 {name=l91 lab=T4N}
C {lab_pin.sym} 2220 1300 0 0 {name=l92 lab=VPC}
C {lab_pin.sym} 2260 1270 0 1 {name=l93 lab=x_p5}
C {lab_pin.sym} 2260 1300 0 1 {name=l94 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -100 0 0 {name=M6 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -70 0 1 {name=l95 lab=T2SP}
C {lab_pin.sym} 2780 -100 0 0 {name=l96 lab=E4}
C {lab_pin.sym} 2820 -130 0 1 {name=l97 lab=VDDA}
C {lab_pin.sym} 2820 -100 0 1 {name=l98 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 100 0 0 {name=M7 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 130 0 1 {name=l99 lab=T2SN}
C {lab_pin.sym} 2780 100 0 0 {name=l100 lab=E4}
C {lab_pin.sym} 2820 70 0 1 {name=l101 lab=VDDA}
C {lab_pin.sym} 2820 100 0 1 {name=l102 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1300 0 0 {name=M13 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1270 0 1 {name=l103 lab=x_p3}
C {lab_pin.sym} 2780 1300 0 0 {name=l104 lab=E4B}
C {lab_pin.sym} 2820 1330 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 2820 1300 0 1 {name=l106 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1500 0 0 {name=M14 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1470 0 1 {name=l107 lab=x_p5}
C {lab_pin.sym} 2780 1500 0 0 {name=l108 lab=E4B}
C {lab_pin.sym} 2820 1530 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 2820 1500 0 1 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 300 0 0 {name=M10 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 270 0 1 {name=l111 lab=cp}
C {lab_pin.sym} 2780 300 0 0 {name=l112 lab=E4B}
C {lab_pin.sym} 2820 330 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 2820 300 0 1 {name=l114 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 500 0 0 {name=M11 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 470 0 1 {name=l115 lab=cn}
C {lab_pin.sym} 2780 500 0 0 {name=l116 lab=E4B}
C {lab_pin.sym} 2820 530 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 2820 500 0 1 {name=l118 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 700 0 0 {name=M12 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 670 0 1 {name=l119 lab=vcg}
C {lab_pin.sym} 2780 700 0 0 {name=l120 lab=E4B}
C {lab_pin.sym} 2820 730 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 2820 700 0 1 {name=l122 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 900 0 0 {name=M8 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 870 0 1 {name=l123 lab=T3DP}
C {lab_pin.sym} 2780 900 0 0 {name=l124 lab=E4B}
C {lab_pin.sym} 2820 930 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 2820 900 0 1 {name=l126 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1100 0 0 {name=M9 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1070 0 1 {name=l127 lab=T3DN}
C {lab_pin.sym} 2780 1100 0 0 {name=l128 lab=E4B}
C {lab_pin.sym} 2820 1130 0 1 {name=l129 lab=VSS}
C {lab_pin.sym} 2820 1100 0 1 {name=l130 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 -100 0 0 {name=ML1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 -70 0 1 {name=l131 lab=E4B}
C {lab_pin.sym} 3340 -100 0 0 {name=l132 lab=ENA}
C {lab_pin.sym} 3380 -130 0 1 {name=l133 lab=VDDA}
C {lab_pin.sym} 3380 -100 0 1 {name=l134 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 100 0 0 {name=ML2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 130 0 1 {name=l135 lab=E4B}
C {lab_pin.sym} 3340 100 0 0 {name=l136 lab=M4}
C {lab_pin.sym} 3380 70 0 1 {name=l137 lab=VDDA}
C {lab_pin.sym} 3380 100 0 1 {name=l138 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 300 0 0 {name=ML3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 270 0 1 {name=l139 lab=E4B}
C {lab_pin.sym} 3340 300 0 0 {name=l140 lab=M4}
C {lab_pin.sym} 3380 330 0 1 {name=l141 lab=y_l3}
C {lab_pin.sym} 3380 300 0 1 {name=l142 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 500 0 0 {name=ML4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 470 0 1 {name=l143 lab=y_l3}
C {lab_pin.sym} 3340 500 0 0 {name=l144 lab=ENA}
C {lab_pin.sym} 3380 530 0 1 {name=l145 lab=VSS}
C {lab_pin.sym} 3380 500 0 1 {name=l146 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 700 0 0 {name=ML5 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 730 0 1 {name=l147 lab=E4}
C {lab_pin.sym} 3340 700 0 0 {name=l148 lab=E4B}
C {lab_pin.sym} 3380 670 0 1 {name=l149 lab=VDDA}
C {lab_pin.sym} 3380 700 0 1 {name=l150 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 900 0 0 {name=ML6 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 870 0 1 {name=l151 lab=E4}
C {lab_pin.sym} 3340 900 0 0 {name=l152 lab=E4B}
C {lab_pin.sym} 3380 930 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} 3380 900 0 1 {name=l154 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3920 -100 0 0 {name=Q1b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3940 -130 0 1 {name=l155 lab=T3DP}
C {lab_pin.sym} 3900 -100 0 0 {name=l156 lab=T3DP}
C {lab_pin.sym} 3940 -70 0 1 {name=l157 lab=lift}
C {lab_pin.sym} 3940 -100 0 1 {name=l158 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3920 100 0 0 {name=Q2b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3940 70 0 1 {name=l159 lab=T3DN}
C {lab_pin.sym} 3900 100 0 0 {name=l160 lab=T3DN}
C {lab_pin.sym} 3940 130 0 1 {name=l161 lab=lift}
C {lab_pin.sym} 3940 100 0 1 {name=l162 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 4480 -100 0 0 {name=Q1c model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4500 -130 0 1 {name=l163 lab=T3DP}
C {lab_pin.sym} 4460 -100 0 0 {name=l164 lab=T3DP}
C {lab_pin.sym} 4500 -70 0 1 {name=l165 lab=lift}
C {lab_pin.sym} 4500 -100 0 1 {name=l166 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 4480 100 0 0 {name=Q2c model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4500 70 0 1 {name=l167 lab=T3DN}
C {lab_pin.sym} 4460 100 0 0 {name=l168 lab=T3DN}
C {lab_pin.sym} 4500 130 0 1 {name=l169 lab=lift}
C {lab_pin.sym} 4500 100 0 1 {name=l170 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 5040 -100 0 0 {name=Q1d model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 5060 -130 0 1 {name=l171 lab=T3DP}
C {lab_pin.sym} 5020 -100 0 0 {name=l172 lab=T3DP}
C {lab_pin.sym} 5060 -70 0 1 {name=l173 lab=lift}
C {lab_pin.sym} 5060 -100 0 1 {name=l174 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 5040 100 0 0 {name=Q2d model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 5060 70 0 1 {name=l175 lab=T3DN}
C {lab_pin.sym} 5020 100 0 0 {name=l176 lab=T3DN}
C {lab_pin.sym} 5060 130 0 1 {name=l177 lab=lift}
C {lab_pin.sym} 5060 100 0 1 {name=l178 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 5600 -100 0 0 {name=Q4b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 5620 -130 0 1 {name=l179 lab=cp}
C {lab_pin.sym} 5580 -100 0 0 {name=l180 lab=T3DP}
C {lab_pin.sym} 5620 -70 0 1 {name=l181 lab=e1}
C {lab_pin.sym} 5620 -100 0 1 {name=l182 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 5600 100 0 0 {name=Q5b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 5620 70 0 1 {name=l183 lab=cn}
C {lab_pin.sym} 5580 100 0 0 {name=l184 lab=T3DN}
C {lab_pin.sym} 5620 130 0 1 {name=l185 lab=e1}
C {lab_pin.sym} 5620 100 0 1 {name=l186 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 5600 300 0 0 {name=Q6b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 5620 270 0 1 {name=l187 lab=cn}
C {lab_pin.sym} 5580 300 0 0 {name=l188 lab=T3DP}
C {lab_pin.sym} 5620 330 0 1 {name=l189 lab=e2}
C {lab_pin.sym} 5620 300 0 1 {name=l190 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 5600 500 0 0 {name=Q7b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 5620 470 0 1 {name=l191 lab=cp}
C {lab_pin.sym} 5580 500 0 0 {name=l192 lab=T3DN}
C {lab_pin.sym} 5620 530 0 1 {name=l193 lab=e2}
C {lab_pin.sym} 5620 500 0 1 {name=l194 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 6160 -100 0 0 {name=Q4c model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 6180 -130 0 1 {name=l195 lab=cp}
C {lab_pin.sym} 6140 -100 0 0 {name=l196 lab=T3DP}
C {lab_pin.sym} 6180 -70 0 1 {name=l197 lab=e1}
C {lab_pin.sym} 6180 -100 0 1 {name=l198 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 6160 100 0 0 {name=Q5c model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 6180 70 0 1 {name=l199 lab=cn}
C {lab_pin.sym} 6140 100 0 0 {name=l200 lab=T3DN}
C {lab_pin.sym} 6180 130 0 1 {name=l201 lab=e1}
C {lab_pin.sym} 6180 100 0 1 {name=l202 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 6160 300 0 0 {name=Q6c model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 6180 270 0 1 {name=l203 lab=cn}
C {lab_pin.sym} 6140 300 0 0 {name=l204 lab=T3DP}
C {lab_pin.sym} 6180 330 0 1 {name=l205 lab=e2}
C {lab_pin.sym} 6180 300 0 1 {name=l206 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 6160 500 0 0 {name=Q7c model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 6180 470 0 1 {name=l207 lab=cp}
C {lab_pin.sym} 6140 500 0 0 {name=l208 lab=T3DN}
C {lab_pin.sym} 6180 530 0 1 {name=l209 lab=e2}
C {lab_pin.sym} 6180 500 0 1 {name=l210 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 6720 -100 0 0 {name=Q4d model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 6740 -130 0 1 {name=l211 lab=cp}
C {lab_pin.sym} 6700 -100 0 0 {name=l212 lab=T3DP}
C {lab_pin.sym} 6740 -70 0 1 {name=l213 lab=e1}
C {lab_pin.sym} 6740 -100 0 1 {name=l214 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 6720 100 0 0 {name=Q5d model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 6740 70 0 1 {name=l215 lab=cn}
C {lab_pin.sym} 6700 100 0 0 {name=l216 lab=T3DN}
C {lab_pin.sym} 6740 130 0 1 {name=l217 lab=e1}
C {lab_pin.sym} 6740 100 0 1 {name=l218 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 6720 300 0 0 {name=Q6d model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 6740 270 0 1 {name=l219 lab=cn}
C {lab_pin.sym} 6700 300 0 0 {name=l220 lab=T3DP}
C {lab_pin.sym} 6740 330 0 1 {name=l221 lab=e2}
C {lab_pin.sym} 6740 300 0 1 {name=l222 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 6720 500 0 0 {name=Q7d model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 6740 470 0 1 {name=l223 lab=cp}
C {lab_pin.sym} 6700 500 0 0 {name=l224 lab=T3DN}
C {lab_pin.sym} 6740 530 0 1 {name=l225 lab=e2}
C {lab_pin.sym} 6740 500 0 1 {name=l226 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 1100 0 0 {name=MS2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 1070 0 1 {name=l300 lab=NGP}
C {lab_pin.sym} 1100 1100 0 0 {name=l301 lab=E4}
C {lab_pin.sym} 1140 1130 0 1 {name=l302 lab=ngp4}
C {lab_pin.sym} 1140 1100 0 1 {name=l303 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 1300 0 0 {name=MS3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 1270 0 1 {name=l304 lab=NGN}
C {lab_pin.sym} 1100 1300 0 0 {name=l305 lab=E4}
C {lab_pin.sym} 1140 1330 0 1 {name=l306 lab=ngn4}
C {lab_pin.sym} 1140 1300 0 1 {name=l307 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 1500 0 0 {name=M15 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 1470 0 1 {name=l308 lab=ngp4}
C {lab_pin.sym} 1100 1500 0 0 {name=l309 lab=E4B}
C {lab_pin.sym} 1140 1530 0 1 {name=l310 lab=VSS}
C {lab_pin.sym} 1140 1500 0 1 {name=l311 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 1700 0 0 {name=M16 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 1670 0 1 {name=l312 lab=ngn4}
C {lab_pin.sym} 1100 1700 0 0 {name=l313 lab=E4B}
C {lab_pin.sym} 1140 1730 0 1 {name=l314 lab=VSS}
C {lab_pin.sym} 1140 1700 0 1 {name=l315 lab=VSS}
