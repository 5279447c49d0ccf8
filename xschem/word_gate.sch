v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
word_gate.sch  Ten AND gates that force a word to zero
------------------------------------------------------------} -400 -360 0 0 0.4 0.4 {}
T {NAND of bit and M4, minimum} -40 -200 0 0 0.2 0.2 {}
T {static inverter, minimum} -40 240 0 0 0.2 0.2 {}
C {iopin.sym} -400 -240 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -220 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -200 0 0 {name=p3 lab=M4}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=B9}
C {ipin.sym} -400 -160 0 0 {name=p5 lab=B8}
C {ipin.sym} -400 -140 0 0 {name=p6 lab=B7}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=B6}
C {ipin.sym} -400 -100 0 0 {name=p8 lab=B5}
C {ipin.sym} -400 -80 0 0 {name=p9 lab=B4}
C {ipin.sym} -400 -60 0 0 {name=p10 lab=B3}
C {ipin.sym} -400 -40 0 0 {name=p11 lab=B2}
C {ipin.sym} -400 -20 0 0 {name=p12 lab=B1}
C {ipin.sym} -400 0 0 0 {name=p13 lab=B0}
C {opin.sym} -400 20 0 0 {name=p14 lab=G9}
C {opin.sym} -400 40 0 0 {name=p15 lab=G8}
C {opin.sym} -400 60 0 0 {name=p16 lab=G7}
C {opin.sym} -400 80 0 0 {name=p17 lab=G6}
C {opin.sym} -400 100 0 0 {name=p18 lab=G5}
C {opin.sym} -400 120 0 0 {name=p19 lab=G4}
C {opin.sym} -400 140 0 0 {name=p20 lab=G3}
C {opin.sym} -400 160 0 0 {name=p21 lab=G2}
C {opin.sym} -400 180 0 0 {name=p22 lab=G1}
C {opin.sym} -400 200 0 0 {name=p23 lab=G0}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -120 0 0 {name=MPB9 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 -120 0 0 {name=l2 lab=B9}
C {lab_pin.sym} 20 -90 0 1 {name=l3 lab=G9N}
C {lab_pin.sym} 20 -120 0 1 {name=l4 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -120 0 0 {name=MPM9 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -150 0 1 {name=l5 lab=VDDA}
C {lab_pin.sym} 180 -120 0 0 {name=l6 lab=M4}
C {lab_pin.sym} 220 -90 0 1 {name=l7 lab=G9N}
C {lab_pin.sym} 220 -120 0 1 {name=l8 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNB9 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=G9N}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=B9}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=S9}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 120 0 0 {name=MNM9 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l13 lab=S9}
C {lab_pin.sym} -20 120 0 0 {name=l14 lab=M4}
C {lab_pin.sym} 20 150 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 120 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 280 0 0 {name=MPI9 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 250 0 1 {name=l17 lab=VDDA}
C {lab_pin.sym} 180 280 0 0 {name=l18 lab=G9N}
C {lab_pin.sym} 220 310 0 1 {name=l19 lab=G9}
C {lab_pin.sym} 220 280 0 1 {name=l20 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 400 0 0 {name=MNI9 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l21 lab=G9}
C {lab_pin.sym} 180 400 0 0 {name=l22 lab=G9N}
C {lab_pin.sym} 220 430 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 220 400 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -120 0 0 {name=MPB8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -150 0 1 {name=l25 lab=VDDA}
C {lab_pin.sym} 400 -120 0 0 {name=l26 lab=B8}
C {lab_pin.sym} 440 -90 0 1 {name=l27 lab=G8N}
C {lab_pin.sym} 440 -120 0 1 {name=l28 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -120 0 0 {name=MPM8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 -150 0 1 {name=l29 lab=VDDA}
C {lab_pin.sym} 600 -120 0 0 {name=l30 lab=M4}
C {lab_pin.sym} 640 -90 0 1 {name=l31 lab=G8N}
C {lab_pin.sym} 640 -120 0 1 {name=l32 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=MNB8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l33 lab=G8N}
C {lab_pin.sym} 400 0 0 0 {name=l34 lab=B8}
C {lab_pin.sym} 440 30 0 1 {name=l35 lab=S8}
C {lab_pin.sym} 440 0 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 120 0 0 {name=MNM8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 90 0 1 {name=l37 lab=S8}
C {lab_pin.sym} 400 120 0 0 {name=l38 lab=M4}
C {lab_pin.sym} 440 150 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 440 120 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 280 0 0 {name=MPI8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 250 0 1 {name=l41 lab=VDDA}
C {lab_pin.sym} 600 280 0 0 {name=l42 lab=G8N}
C {lab_pin.sym} 640 310 0 1 {name=l43 lab=G8}
C {lab_pin.sym} 640 280 0 1 {name=l44 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 400 0 0 {name=MNI8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 370 0 1 {name=l45 lab=G8}
C {lab_pin.sym} 600 400 0 0 {name=l46 lab=G8N}
C {lab_pin.sym} 640 430 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 640 400 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -120 0 0 {name=MPB7 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -150 0 1 {name=l49 lab=VDDA}
C {lab_pin.sym} 820 -120 0 0 {name=l50 lab=B7}
C {lab_pin.sym} 860 -90 0 1 {name=l51 lab=G7N}
C {lab_pin.sym} 860 -120 0 1 {name=l52 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -120 0 0 {name=MPM7 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -150 0 1 {name=l53 lab=VDDA}
C {lab_pin.sym} 1020 -120 0 0 {name=l54 lab=M4}
C {lab_pin.sym} 1060 -90 0 1 {name=l55 lab=G7N}
C {lab_pin.sym} 1060 -120 0 1 {name=l56 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=MNB7 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l57 lab=G7N}
C {lab_pin.sym} 820 0 0 0 {name=l58 lab=B7}
C {lab_pin.sym} 860 30 0 1 {name=l59 lab=S7}
C {lab_pin.sym} 860 0 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 120 0 0 {name=MNM7 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 90 0 1 {name=l61 lab=S7}
C {lab_pin.sym} 820 120 0 0 {name=l62 lab=M4}
C {lab_pin.sym} 860 150 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 860 120 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 280 0 0 {name=MPI7 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 250 0 1 {name=l65 lab=VDDA}
C {lab_pin.sym} 1020 280 0 0 {name=l66 lab=G7N}
C {lab_pin.sym} 1060 310 0 1 {name=l67 lab=G7}
C {lab_pin.sym} 1060 280 0 1 {name=l68 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 400 0 0 {name=MNI7 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 370 0 1 {name=l69 lab=G7}
C {lab_pin.sym} 1020 400 0 0 {name=l70 lab=G7N}
C {lab_pin.sym} 1060 430 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1060 400 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 -120 0 0 {name=MPB6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -150 0 1 {name=l73 lab=VDDA}
C {lab_pin.sym} 1240 -120 0 0 {name=l74 lab=B6}
C {lab_pin.sym} 1280 -90 0 1 {name=l75 lab=G6N}
C {lab_pin.sym} 1280 -120 0 1 {name=l76 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 -120 0 0 {name=MPM6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -150 0 1 {name=l77 lab=VDDA}
C {lab_pin.sym} 1440 -120 0 0 {name=l78 lab=M4}
C {lab_pin.sym} 1480 -90 0 1 {name=l79 lab=G6N}
C {lab_pin.sym} 1480 -120 0 1 {name=l80 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=MNB6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l81 lab=G6N}
C {lab_pin.sym} 1240 0 0 0 {name=l82 lab=B6}
C {lab_pin.sym} 1280 30 0 1 {name=l83 lab=S6}
C {lab_pin.sym} 1280 0 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 120 0 0 {name=MNM6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 90 0 1 {name=l85 lab=S6}
C {lab_pin.sym} 1240 120 0 0 {name=l86 lab=M4}
C {lab_pin.sym} 1280 150 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1280 120 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 280 0 0 {name=MPI6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 250 0 1 {name=l89 lab=VDDA}
C {lab_pin.sym} 1440 280 0 0 {name=l90 lab=G6N}
C {lab_pin.sym} 1480 310 0 1 {name=l91 lab=G6}
C {lab_pin.sym} 1480 280 0 1 {name=l92 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 400 0 0 {name=MNI6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 370 0 1 {name=l93 lab=G6}
C {lab_pin.sym} 1440 400 0 0 {name=l94 lab=G6N}
C {lab_pin.sym} 1480 430 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1480 400 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 -120 0 0 {name=MPB5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -150 0 1 {name=l97 lab=VDDA}
C {lab_pin.sym} 1660 -120 0 0 {name=l98 lab=B5}
C {lab_pin.sym} 1700 -90 0 1 {name=l99 lab=G5N}
C {lab_pin.sym} 1700 -120 0 1 {name=l100 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 -120 0 0 {name=MPM5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 -150 0 1 {name=l101 lab=VDDA}
C {lab_pin.sym} 1860 -120 0 0 {name=l102 lab=M4}
C {lab_pin.sym} 1900 -90 0 1 {name=l103 lab=G5N}
C {lab_pin.sym} 1900 -120 0 1 {name=l104 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 0 0 0 {name=MNB5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l105 lab=G5N}
C {lab_pin.sym} 1660 0 0 0 {name=l106 lab=B5}
C {lab_pin.sym} 1700 30 0 1 {name=l107 lab=S5}
C {lab_pin.sym} 1700 0 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 120 0 0 {name=MNM5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 90 0 1 {name=l109 lab=S5}
C {lab_pin.sym} 1660 120 0 0 {name=l110 lab=M4}
C {lab_pin.sym} 1700 150 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1700 120 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 280 0 0 {name=MPI5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 250 0 1 {name=l113 lab=VDDA}
C {lab_pin.sym} 1860 280 0 0 {name=l114 lab=G5N}
C {lab_pin.sym} 1900 310 0 1 {name=l115 lab=G5}
C {lab_pin.sym} 1900 280 0 1 {name=l116 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 400 0 0 {name=MNI5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 370 0 1 {name=l117 lab=G5}
C {lab_pin.sym} 1860 400 0 0 {name=l118 lab=G5N}
C {lab_pin.sym} 1900 430 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1900 400 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -120 0 0 {name=MPB4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -150 0 1 {name=l121 lab=VDDA}
C {lab_pin.sym} 2080 -120 0 0 {name=l122 lab=B4}
C {lab_pin.sym} 2120 -90 0 1 {name=l123 lab=G4N}
C {lab_pin.sym} 2120 -120 0 1 {name=l124 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -120 0 0 {name=MPM4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -150 0 1 {name=l125 lab=VDDA}
C {lab_pin.sym} 2280 -120 0 0 {name=l126 lab=M4}
C {lab_pin.sym} 2320 -90 0 1 {name=l127 lab=G4N}
C {lab_pin.sym} 2320 -120 0 1 {name=l128 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=MNB4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l129 lab=G4N}
C {lab_pin.sym} 2080 0 0 0 {name=l130 lab=B4}
C {lab_pin.sym} 2120 30 0 1 {name=l131 lab=S4}
C {lab_pin.sym} 2120 0 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 120 0 0 {name=MNM4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 90 0 1 {name=l133 lab=S4}
C {lab_pin.sym} 2080 120 0 0 {name=l134 lab=M4}
C {lab_pin.sym} 2120 150 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 2120 120 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 280 0 0 {name=MPI4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 250 0 1 {name=l137 lab=VDDA}
C {lab_pin.sym} 2280 280 0 0 {name=l138 lab=G4N}
C {lab_pin.sym} 2320 310 0 1 {name=l139 lab=G4}
C {lab_pin.sym} 2320 280 0 1 {name=l140 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 400 0 0 {name=MNI4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 370 0 1 {name=l141 lab=G4}
C {lab_pin.sym} 2280 400 0 0 {name=l142 lab=G4N}
C {lab_pin.sym} 2320 430 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 2320 400 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 -120 0 0 {name=MPB3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 -150 0 1 {name=l145 lab=VDDA}
C {lab_pin.sym} 2500 -120 0 0 {name=l146 lab=B3}
C {lab_pin.sym} 2540 -90 0 1 {name=l147 lab=G3N}
C {lab_pin.sym} 2540 -120 0 1 {name=l148 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2720 -120 0 0 {name=MPM3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 -150 0 1 {name=l149 lab=VDDA}
C {lab_pin.sym} 2700 -120 0 0 {name=l150 lab=M4}
C {lab_pin.sym} 2740 -90 0 1 {name=l151 lab=G3N}
C {lab_pin.sym} 2740 -120 0 1 {name=l152 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 0 0 0 {name=MNB3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 -30 0 1 {name=l153 lab=G3N}
C {lab_pin.sym} 2500 0 0 0 {name=l154 lab=B3}
C {lab_pin.sym} 2540 30 0 1 {name=l155 lab=S3}
C {lab_pin.sym} 2540 0 0 1 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 120 0 0 {name=MNM3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 90 0 1 {name=l157 lab=S3}
C {lab_pin.sym} 2500 120 0 0 {name=l158 lab=M4}
C {lab_pin.sym} 2540 150 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 2540 120 0 1 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2720 280 0 0 {name=MPI3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 250 0 1 {name=l161 lab=VDDA}
C {lab_pin.sym} 2700 280 0 0 {name=l162 lab=G3N}
C {lab_pin.sym} 2740 310 0 1 {name=l163 lab=G3}
C {lab_pin.sym} 2740 280 0 1 {name=l164 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 400 0 0 {name=MNI3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 370 0 1 {name=l165 lab=G3}
C {lab_pin.sym} 2700 400 0 0 {name=l166 lab=G3N}
C {lab_pin.sym} 2740 430 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 2740 400 0 1 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 -120 0 0 {name=MPB2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 -150 0 1 {name=l169 lab=VDDA}
C {lab_pin.sym} 2920 -120 0 0 {name=l170 lab=B2}
C {lab_pin.sym} 2960 -90 0 1 {name=l171 lab=G2N}
C {lab_pin.sym} 2960 -120 0 1 {name=l172 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 3140 -120 0 0 {name=MPM2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3160 -150 0 1 {name=l173 lab=VDDA}
C {lab_pin.sym} 3120 -120 0 0 {name=l174 lab=M4}
C {lab_pin.sym} 3160 -90 0 1 {name=l175 lab=G2N}
C {lab_pin.sym} 3160 -120 0 1 {name=l176 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 0 0 0 {name=MNB2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 -30 0 1 {name=l177 lab=G2N}
C {lab_pin.sym} 2920 0 0 0 {name=l178 lab=B2}
C {lab_pin.sym} 2960 30 0 1 {name=l179 lab=S2}
C {lab_pin.sym} 2960 0 0 1 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 120 0 0 {name=MNM2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 90 0 1 {name=l181 lab=S2}
C {lab_pin.sym} 2920 120 0 0 {name=l182 lab=M4}
C {lab_pin.sym} 2960 150 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 2960 120 0 1 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3140 280 0 0 {name=MPI2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3160 250 0 1 {name=l185 lab=VDDA}
C {lab_pin.sym} 3120 280 0 0 {name=l186 lab=G2N}
C {lab_pin.sym} 3160 310 0 1 {name=l187 lab=G2}
C {lab_pin.sym} 3160 280 0 1 {name=l188 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 3140 400 0 0 {name=MNI2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3160 370 0 1 {name=l189 lab=G2}
C {lab_pin.sym} 3120 400 0 0 {name=l190 lab=G2N}
C {lab_pin.sym} 3160 430 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 3160 400 0 1 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 -120 0 0 {name=MPB1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 -150 0 1 {name=l193 lab=VDDA}
C {lab_pin.sym} 3340 -120 0 0 {name=l194 lab=B1}
C {lab_pin.sym} 3380 -90 0 1 {name=l195 lab=G1N}
C {lab_pin.sym} 3380 -120 0 1 {name=l196 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 3560 -120 0 0 {name=MPM1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3580 -150 0 1 {name=l197 lab=VDDA}
C {lab_pin.sym} 3540 -120 0 0 {name=l198 lab=M4}
C {lab_pin.sym} 3580 -90 0 1 {name=l199 lab=G1N}
C {lab_pin.sym} 3580 -120 0 1 {name=l200 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 0 0 0 {name=MNB1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 -30 0 1 {name=l201 lab=G1N}
C {lab_pin.sym} 3340 0 0 0 {name=l202 lab=B1}
C {lab_pin.sym} 3380 30 0 1 {name=l203 lab=S1}
C {lab_pin.sym} 3380 0 0 1 {name=l204 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 120 0 0 {name=MNM1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 90 0 1 {name=l205 lab=S1}
C {lab_pin.sym} 3340 120 0 0 {name=l206 lab=M4}
C {lab_pin.sym} 3380 150 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 3380 120 0 1 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3560 280 0 0 {name=MPI1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3580 250 0 1 {name=l209 lab=VDDA}
C {lab_pin.sym} 3540 280 0 0 {name=l210 lab=G1N}
C {lab_pin.sym} 3580 310 0 1 {name=l211 lab=G1}
C {lab_pin.sym} 3580 280 0 1 {name=l212 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 3560 400 0 0 {name=MNI1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 370 0 1 {name=l213 lab=G1}
C {lab_pin.sym} 3540 400 0 0 {name=l214 lab=G1N}
C {lab_pin.sym} 3580 430 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 3580 400 0 1 {name=l216 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3780 -120 0 0 {name=MPB0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3800 -150 0 1 {name=l217 lab=VDDA}
C {lab_pin.sym} 3760 -120 0 0 {name=l218 lab=B0}
C {lab_pin.sym} 3800 -90 0 1 {name=l219 lab=G0N}
C {lab_pin.sym} 3800 -120 0 1 {name=l220 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 3980 -120 0 0 {name=MPM0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4000 -150 0 1 {name=l221 lab=VDDA}
C {lab_pin.sym} 3960 -120 0 0 {name=l222 lab=M4}
C {lab_pin.sym} 4000 -90 0 1 {name=l223 lab=G0N}
C {lab_pin.sym} 4000 -120 0 1 {name=l224 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 3780 0 0 0 {name=MNB0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3800 -30 0 1 {name=l225 lab=G0N}
C {lab_pin.sym} 3760 0 0 0 {name=l226 lab=B0}
C {lab_pin.sym} 3800 30 0 1 {name=l227 lab=S0}
C {lab_pin.sym} 3800 0 0 1 {name=l228 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3780 120 0 0 {name=MNM0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3800 90 0 1 {name=l229 lab=S0}
C {lab_pin.sym} 3760 120 0 0 {name=l230 lab=M4}
C {lab_pin.sym} 3800 150 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 3800 120 0 1 {name=l232 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3980 280 0 0 {name=MPI0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4000 250 0 1 {name=l233 lab=VDDA}
C {lab_pin.sym} 3960 280 0 0 {name=l234 lab=G0N}
C {lab_pin.sym} 4000 310 0 1 {name=l235 lab=G0}
C {lab_pin.sym} 4000 280 0 1 {name=l236 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 3980 400 0 0 {name=MNI0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4000 370 0 1 {name=l237 lab=G0}
C {lab_pin.sym} 3960 400 0 0 {name=l238 lab=G0N}
C {lab_pin.sym} 4000 430 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 4000 400 0 1 {name=l240 lab=VSS}
