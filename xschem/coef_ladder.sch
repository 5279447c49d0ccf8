v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
coef_ladder.sch  10-bit R-2R current divider with steering
------------------------------------------------------------} -400 -560 0 0 0.4 0.4 {}
T {2R upper unit, 52 kOhm} 30 -160 0 0 0.2 0.2 {}
T {2R lower unit} 30 0 0 0 0.2 0.2 {}
T {W/L 44, 115 ohm on, shared drain on SUM} -40 200 0 0 0.2 0.2 {}
T {same as SUM switch, drain on DUMP} 160 200 0 0 0.2 0.2 {}
T {static inverter, minimum} -40 400 0 0 0.2 0.2 {}
T {static inverter, minimum} -40 560 0 0 0.2 0.2 {}
T {R, one 52 kOhm unit} 230 -360 0 0 0.2 0.2 {}
T {2R upper unit, 52 kOhm} 450 -160 0 0 0.2 0.2 {}
T {2R lower unit} 450 0 0 0 0.2 0.2 {}
T {W/L 44, 115 ohm on, shared drain on SUM} 380 200 0 0 0.2 0.2 {}
T {same as SUM switch, drain on DUMP} 580 200 0 0 0.2 0.2 {}
T {static inverter, minimum} 380 400 0 0 0.2 0.2 {}
T {static inverter, minimum} 380 560 0 0 0.2 0.2 {}
T {R, one 52 kOhm unit} 650 -360 0 0 0.2 0.2 {}
T {2R upper unit, 52 kOhm} 870 -160 0 0 0.2 0.2 {}
T {2R lower unit} 870 0 0 0 0.2 0.2 {}
T {W/L 44, 115 ohm on, shared drain on SUM} 800 200 0 0 0.2 0.2 {}
T {same as SUM switch, drain on DUMP} 1000 200 0 0 0.2 0.2 {}
T {static inverter, minimum} 800 400 0 0 0.2 0.2 {}
T {static inverter, minimum} 800 560 0 0 0.2 0.2 {}
T {R, one 52 kOhm unit} 1070 -360 0 0 0.2 0.2 {}
T {2R upper unit, 52 kOhm} 1290 -160 0 0 0.2 0.2 {}
T {2R lower unit} 1290 0 0 0 0.2 0.2 {}
T {W/L 44, 115 ohm on, shared drain on SUM} 1220 200 0 0 0.2 0.2 {}
T {same as SUM switch, drain on DUMP} 1420 200 0 0 0.2 0.2 {}
T {static inverter, minimum} 1220 400 0 0 0.2 0.2 {}
T {static inverter, minimum} 1220 560 0 0 0.2 0.2 {}
T {R, one 52 kOhm unit} 1490 -360 0 0 0.2 0.2 {}
T {2R upper unit, 52 kOhm} 1710 -160 0 0 0.2 0.2 {}
T {2R lower unit} 1710 0 0 0 0.2 0.2 {}
T {W/L 44, 115 ohm on, shared drain on SUM} 1640 200 0 0 0.2 0.2 {}
T {same as SUM switch, drain on DUMP} 1840 200 0 0 0.2 0.2 {}
T {static inverter, minimum} 1640 400 0 0 0.2 0.2 {}
T {static inverter, minimum} 1640 560 0 0 0.2 0.2 {}
T {R, one 52 kOhm unit} 1910 -360 0 0 0.2 0.2 {}
T {2R upper unit, 52 kOhm} 2130 -160 0 0 0.2 0.2 {}
T {2R lower unit} 2130 0 0 0 0.2 0.2 {}
T {W/L 44, 115 ohm on, shared drain on SUM} 2060 200 0 0 0.2 0.2 {}
T {same as SUM switch, drain on DUMP} 2260 200 0 0 0.2 0.2 {}
T {static inverter, minimum} 2060 400 0 0 0.2 0.2 {}
T {static inverter, minimum} 2060 560 0 0 0.2 0.2 {}
T {R, one 52 kOhm unit} 2330 -360 0 0 0.2 0.2 {}
T {2R upper unit, 52 kOhm} 2550 -160 0 0 0.2 0.2 {}
T {2R lower unit} 2550 0 0 0 0.2 0.2 {}
T {W/L 44, 115 ohm on, shared drain on SUM} 2480 200 0 0 0.2 0.2 {}
T {same as SUM switch, drain on DUMP} 2680 200 0 0 0.2 0.2 {}
T {static inverter, minimum} 2480 400 0 0 0.2 0.2 {}
T {static inverter, minimum} 2480 560 0 0 0.2 0.2 {}
T {R, one 52 kOhm unit} 2750 -360 0 0 0.2 0.2 {}
T {2R upper unit, 52 kOhm} 2970 -160 0 0 0.2 0.2 {}
T {2R lower unit} 2970 0 0 0 0.2 0.2 {}
T {W/L 44, 115 ohm on, shared drain on SUM} 2900 200 0 0 0.2 0.2 {}
T {same as SUM switch, drain on DUMP} 3100 200 0 0 0.2 0.2 {}
T {static inverter, minimum} 2900 400 0 0 0.2 0.2 {}
T {static inverter, minimum} 2900 560 0 0 0.2 0.2 {}
T {R, one 52 kOhm unit} 3170 -360 0 0 0.2 0.2 {}
T {2R upper unit, 52 kOhm} 3390 -160 0 0 0.2 0.2 {}
T {2R lower unit} 3390 0 0 0 0.2 0.2 {}
T {W/L 44, 115 ohm on, shared drain on SUM} 3320 200 0 0 0.2 0.2 {}
T {same as SUM switch, drain on DUMP} 3520 200 0 0 0.2 0.2 {}
T {static inverter, minimum} 3320 400 0 0 0.2 0.2 {}
T {static inverter, minimum} 3320 560 0 0 0.2 0.2 {}
T {R, one 52 kOhm unit} 3590 -360 0 0 0.2 0.2 {}
T {2R upper unit, 52 kOhm} 3810 -160 0 0 0.2 0.2 {}
T {2R lower unit} 3810 0 0 0 0.2 0.2 {}
T {W/L 44, 115 ohm on, shared drain on SUM} 3740 200 0 0 0.2 0.2 {}
T {same as SUM switch, drain on DUMP} 3940 200 0 0 0.2 0.2 {}
T {static inverter, minimum} 3740 400 0 0 0.2 0.2 {}
T {static inverter, minimum} 3740 560 0 0 0.2 0.2 {}
T {termination 2R} 4230 -160 0 0 0.2 0.2 {}
T {termination 2R} 4230 0 0 0 0.2 0.2 {}
T {always on, matches leg switches} 4160 200 0 0 0.2 0.2 {}
T {wire estimate} 4430 -360 0 0 0.2 0.2 {}
C {iopin.sym} -400 -440 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -420 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -400 0 0 {name=p3 lab=IN}
C {iopin.sym} -400 -380 0 0 {name=p4 lab=SUM}
C {iopin.sym} -400 -360 0 0 {name=p5 lab=DUMP}
C {ipin.sym} -400 -340 0 0 {name=p6 lab=B9}
C {ipin.sym} -400 -320 0 0 {name=p7 lab=B8}
C {ipin.sym} -400 -300 0 0 {name=p8 lab=B7}
C {ipin.sym} -400 -280 0 0 {name=p9 lab=B6}
C {ipin.sym} -400 -260 0 0 {name=p10 lab=B5}
C {ipin.sym} -400 -240 0 0 {name=p11 lab=B4}
C {ipin.sym} -400 -220 0 0 {name=p12 lab=B3}
C {ipin.sym} -400 -200 0 0 {name=p13 lab=B2}
C {ipin.sym} -400 -180 0 0 {name=p14 lab=B1}
C {ipin.sym} -400 -160 0 0 {name=p15 lab=B0}
C {sg13g2_pr/rhigh.sym} 0 -200 0 0 {name=R9A w=2e-6 l=74e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 1 {name=l1 lab=IN}
C {lab_pin.sym} 0 -170 0 1 {name=l2 lab=L9M}
C {sg13g2_pr/rhigh.sym} 0 -40 0 0 {name=R9B w=2e-6 l=74e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -70 0 1 {name=l3 lab=L9M}
C {lab_pin.sym} 0 -10 0 1 {name=l4 lab=L9}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=MS9 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=SUM}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=B9}
C {lab_pin.sym} 20 190 0 1 {name=l7 lab=L9}
C {lab_pin.sym} 20 160 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 160 0 0 {name=MD9 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 130 0 1 {name=l9 lab=DUMP}
C {lab_pin.sym} 180 160 0 0 {name=l10 lab=B9N}
C {lab_pin.sym} 220 190 0 1 {name=l11 lab=L9}
C {lab_pin.sym} 220 160 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 360 0 0 {name=MIP9 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l13 lab=VDDA}
C {lab_pin.sym} -20 360 0 0 {name=l14 lab=B9}
C {lab_pin.sym} 20 390 0 1 {name=l15 lab=B9N}
C {lab_pin.sym} 20 360 0 1 {name=l16 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=MIN9 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l17 lab=B9N}
C {lab_pin.sym} -20 520 0 0 {name=l18 lab=B9}
C {lab_pin.sym} 20 550 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 520 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/rhigh.sym} 200 -400 0 0 {name=RS9 w=2e-6 l=74e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -430 0 1 {name=l21 lab=IN}
C {lab_pin.sym} 200 -370 0 1 {name=l22 lab=N8}
C {sg13g2_pr/rhigh.sym} 420 -200 0 0 {name=R8A w=2e-6 l=74e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -230 0 1 {name=l23 lab=N8}
C {lab_pin.sym} 420 -170 0 1 {name=l24 lab=L8M}
C {sg13g2_pr/rhigh.sym} 420 -40 0 0 {name=R8B w=2e-6 l=74e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -70 0 1 {name=l25 lab=L8M}
C {lab_pin.sym} 420 -10 0 1 {name=l26 lab=L8}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 160 0 0 {name=MS8 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 130 0 1 {name=l27 lab=SUM}
C {lab_pin.sym} 400 160 0 0 {name=l28 lab=B8}
C {lab_pin.sym} 440 190 0 1 {name=l29 lab=L8}
C {lab_pin.sym} 440 160 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 160 0 0 {name=MD8 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 130 0 1 {name=l31 lab=DUMP}
C {lab_pin.sym} 600 160 0 0 {name=l32 lab=B8N}
C {lab_pin.sym} 640 190 0 1 {name=l33 lab=L8}
C {lab_pin.sym} 640 160 0 1 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 360 0 0 {name=MIP8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 330 0 1 {name=l35 lab=VDDA}
C {lab_pin.sym} 400 360 0 0 {name=l36 lab=B8}
C {lab_pin.sym} 440 390 0 1 {name=l37 lab=B8N}
C {lab_pin.sym} 440 360 0 1 {name=l38 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 520 0 0 {name=MIN8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 490 0 1 {name=l39 lab=B8N}
C {lab_pin.sym} 400 520 0 0 {name=l40 lab=B8}
C {lab_pin.sym} 440 550 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 440 520 0 1 {name=l42 lab=VSS}
C {sg13g2_pr/rhigh.sym} 620 -400 0 0 {name=RS8 w=2e-6 l=74e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 -430 0 1 {name=l43 lab=N8}
C {lab_pin.sym} 620 -370 0 1 {name=l44 lab=N7}
C {sg13g2_pr/rhigh.sym} 840 -200 0 0 {name=R7A w=2e-6 l=74e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -230 0 1 {name=l45 lab=N7}
C {lab_pin.sym} 840 -170 0 1 {name=l46 lab=L7M}
C {sg13g2_pr/rhigh.sym} 840 -40 0 0 {name=R7B w=2e-6 l=74e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -70 0 1 {name=l47 lab=L7M}
C {lab_pin.sym} 840 -10 0 1 {name=l48 lab=L7}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 160 0 0 {name=MS7 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 130 0 1 {name=l49 lab=SUM}
C {lab_pin.sym} 820 160 0 0 {name=l50 lab=B7}
C {lab_pin.sym} 860 190 0 1 {name=l51 lab=L7}
C {lab_pin.sym} 860 160 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 160 0 0 {name=MD7 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 130 0 1 {name=l53 lab=DUMP}
C {lab_pin.sym} 1020 160 0 0 {name=l54 lab=B7N}
C {lab_pin.sym} 1060 190 0 1 {name=l55 lab=L7}
C {lab_pin.sym} 1060 160 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 360 0 0 {name=MIP7 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 330 0 1 {name=l57 lab=VDDA}
C {lab_pin.sym} 820 360 0 0 {name=l58 lab=B7}
C {lab_pin.sym} 860 390 0 1 {name=l59 lab=B7N}
C {lab_pin.sym} 860 360 0 1 {name=l60 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 520 0 0 {name=MIN7 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 490 0 1 {name=l61 lab=B7N}
C {lab_pin.sym} 820 520 0 0 {name=l62 lab=B7}
C {lab_pin.sym} 860 550 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 860 520 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/rhigh.sym} 1040 -400 0 0 {name=RS7 w=2e-6 l=74e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -430 0 1 {name=l65 lab=N7}
C {lab_pin.sym} 1040 -370 0 1 {name=l66 lab=N6}
C {sg13g2_pr/rhigh.sym} 1260 -200 0 0 {name=R6A w=2e-6 l=74e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 -230 0 1 {name=l67 lab=N6}
C {lab_pin.sym} 1260 -170 0 1 {name=l68 lab=L6M}
C {sg13g2_pr/rhigh.sym} 1260 -40 0 0 {name=R6B w=2e-6 l=74e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 -70 0 1 {name=l69 lab=L6M}
C {lab_pin.sym} 1260 -10 0 1 {name=l70 lab=L6}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 160 0 0 {name=MS6 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 130 0 1 {name=l71 lab=SUM}
C {lab_pin.sym} 1240 160 0 0 {name=l72 lab=B6}
C {lab_pin.sym} 1280 190 0 1 {name=l73 lab=L6}
C {lab_pin.sym} 1280 160 0 1 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 160 0 0 {name=MD6 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 130 0 1 {name=l75 lab=DUMP}
C {lab_pin.sym} 1440 160 0 0 {name=l76 lab=B6N}
C {lab_pin.sym} 1480 190 0 1 {name=l77 lab=L6}
C {lab_pin.sym} 1480 160 0 1 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 360 0 0 {name=MIP6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 330 0 1 {name=l79 lab=VDDA}
C {lab_pin.sym} 1240 360 0 0 {name=l80 lab=B6}
C {lab_pin.sym} 1280 390 0 1 {name=l81 lab=B6N}
C {lab_pin.sym} 1280 360 0 1 {name=l82 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 520 0 0 {name=MIN6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 490 0 1 {name=l83 lab=B6N}
C {lab_pin.sym} 1240 520 0 0 {name=l84 lab=B6}
C {lab_pin.sym} 1280 550 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 1280 520 0 1 {name=l86 lab=VSS}
C {sg13g2_pr/rhigh.sym} 1460 -400 0 0 {name=RS6 w=2e-6 l=74e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1460 -430 0 1 {name=l87 lab=N6}
C {lab_pin.sym} 1460 -370 0 1 {name=l88 lab=N5}
C {sg13g2_pr/rhigh.sym} 1680 -200 0 0 {name=R5A w=2e-6 l=74e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 -230 0 1 {name=l89 lab=N5}
C {lab_pin.sym} 1680 -170 0 1 {name=l90 lab=L5M}
C {sg13g2_pr/rhigh.sym} 1680 -40 0 0 {name=R5B w=2e-6 l=74e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 -70 0 1 {name=l91 lab=L5M}
C {lab_pin.sym} 1680 -10 0 1 {name=l92 lab=L5}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 160 0 0 {name=MS5 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 130 0 1 {name=l93 lab=SUM}
C {lab_pin.sym} 1660 160 0 0 {name=l94 lab=B5}
C {lab_pin.sym} 1700 190 0 1 {name=l95 lab=L5}
C {lab_pin.sym} 1700 160 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 160 0 0 {name=MD5 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 130 0 1 {name=l97 lab=DUMP}
C {lab_pin.sym} 1860 160 0 0 {name=l98 lab=B5N}
C {lab_pin.sym} 1900 190 0 1 {name=l99 lab=L5}
C {lab_pin.sym} 1900 160 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 360 0 0 {name=MIP5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 330 0 1 {name=l101 lab=VDDA}
C {lab_pin.sym} 1660 360 0 0 {name=l102 lab=B5}
C {lab_pin.sym} 1700 390 0 1 {name=l103 lab=B5N}
C {lab_pin.sym} 1700 360 0 1 {name=l104 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 520 0 0 {name=MIN5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 490 0 1 {name=l105 lab=B5N}
C {lab_pin.sym} 1660 520 0 0 {name=l106 lab=B5}
C {lab_pin.sym} 1700 550 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 1700 520 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/rhigh.sym} 1880 -400 0 0 {name=RS5 w=2e-6 l=74e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1880 -430 0 1 {name=l109 lab=N5}
C {lab_pin.sym} 1880 -370 0 1 {name=l110 lab=N4}
C {sg13g2_pr/rhigh.sym} 2100 -200 0 0 {name=R4A w=2e-6 l=74e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -230 0 1 {name=l111 lab=N4}
C {lab_pin.sym} 2100 -170 0 1 {name=l112 lab=L4M}
C {sg13g2_pr/rhigh.sym} 2100 -40 0 0 {name=R4B w=2e-6 l=74e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -70 0 1 {name=l113 lab=L4M}
C {lab_pin.sym} 2100 -10 0 1 {name=l114 lab=L4}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 160 0 0 {name=MS4 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 130 0 1 {name=l115 lab=SUM}
C {lab_pin.sym} 2080 160 0 0 {name=l116 lab=B4}
C {lab_pin.sym} 2120 190 0 1 {name=l117 lab=L4}
C {lab_pin.sym} 2120 160 0 1 {name=l118 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 160 0 0 {name=MD4 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 130 0 1 {name=l119 lab=DUMP}
C {lab_pin.sym} 2280 160 0 0 {name=l120 lab=B4N}
C {lab_pin.sym} 2320 190 0 1 {name=l121 lab=L4}
C {lab_pin.sym} 2320 160 0 1 {name=l122 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 360 0 0 {name=MIP4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 330 0 1 {name=l123 lab=VDDA}
C {lab_pin.sym} 2080 360 0 0 {name=l124 lab=B4}
C {lab_pin.sym} 2120 390 0 1 {name=l125 lab=B4N}
C {lab_pin.sym} 2120 360 0 1 {name=l126 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 520 0 0 {name=MIN4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 490 0 1 {name=l127 lab=B4N}
C {lab_pin.sym} 2080 520 0 0 {name=l128 lab=B4}
C {lab_pin.sym} 2120 550 0 1 {name=l129 lab=VSS}
C {lab_pin.sym} 2120 520 0 1 {name=l130 lab=VSS}
C {sg13g2_pr/rhigh.sym} 2300 -400 0 0 {name=RS4 w=2e-6 l=74e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 -430 0 1 {name=l131 lab=N4}
C {lab_pin.sym} 2300 -370 0 1 {name=l132 lab=N3}
C {sg13g2_pr/rhigh.sym} 2520 -200 0 0 {name=R3A w=2e-6 l=74e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 -230 0 1 {name=l133 lab=N3}
C {lab_pin.sym} 2520 -170 0 1 {name=l134 lab=L3M}
C {sg13g2_pr/rhigh.sym} 2520 -40 0 0 {name=R3B w=2e-6 l=74e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 -70 0 1 {name=l135 lab=L3M}
C {lab_pin.sym} 2520 -10 0 1 {name=l136 lab=L3}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 160 0 0 {name=MS3 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 130 0 1 {name=l137 lab=SUM}
C {lab_pin.sym} 2500 160 0 0 {name=l138 lab=B3}
C {lab_pin.sym} 2540 190 0 1 {name=l139 lab=L3}
C {lab_pin.sym} 2540 160 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 160 0 0 {name=MD3 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 130 0 1 {name=l141 lab=DUMP}
C {lab_pin.sym} 2700 160 0 0 {name=l142 lab=B3N}
C {lab_pin.sym} 2740 190 0 1 {name=l143 lab=L3}
C {lab_pin.sym} 2740 160 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 360 0 0 {name=MIP3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 330 0 1 {name=l145 lab=VDDA}
C {lab_pin.sym} 2500 360 0 0 {name=l146 lab=B3}
C {lab_pin.sym} 2540 390 0 1 {name=l147 lab=B3N}
C {lab_pin.sym} 2540 360 0 1 {name=l148 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 520 0 0 {name=MIN3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 490 0 1 {name=l149 lab=B3N}
C {lab_pin.sym} 2500 520 0 0 {name=l150 lab=B3}
C {lab_pin.sym} 2540 550 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 2540 520 0 1 {name=l152 lab=VSS}
C {sg13g2_pr/rhigh.sym} 2720 -400 0 0 {name=RS3 w=2e-6 l=74e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2720 -430 0 1 {name=l153 lab=N3}
C {lab_pin.sym} 2720 -370 0 1 {name=l154 lab=N2}
C {sg13g2_pr/rhigh.sym} 2940 -200 0 0 {name=R2A w=2e-6 l=74e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2940 -230 0 1 {name=l155 lab=N2}
C {lab_pin.sym} 2940 -170 0 1 {name=l156 lab=L2M}
C {sg13g2_pr/rhigh.sym} 2940 -40 0 0 {name=R2B w=2e-6 l=74e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2940 -70 0 1 {name=l157 lab=L2M}
C {lab_pin.sym} 2940 -10 0 1 {name=l158 lab=L2}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 160 0 0 {name=MS2 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 130 0 1 {name=l159 lab=SUM}
C {lab_pin.sym} 2920 160 0 0 {name=l160 lab=B2}
C {lab_pin.sym} 2960 190 0 1 {name=l161 lab=L2}
C {lab_pin.sym} 2960 160 0 1 {name=l162 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3140 160 0 0 {name=MD2 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3160 130 0 1 {name=l163 lab=DUMP}
C {lab_pin.sym} 3120 160 0 0 {name=l164 lab=B2N}
C {lab_pin.sym} 3160 190 0 1 {name=l165 lab=L2}
C {lab_pin.sym} 3160 160 0 1 {name=l166 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 360 0 0 {name=MIP2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 330 0 1 {name=l167 lab=VDDA}
C {lab_pin.sym} 2920 360 0 0 {name=l168 lab=B2}
C {lab_pin.sym} 2960 390 0 1 {name=l169 lab=B2N}
C {lab_pin.sym} 2960 360 0 1 {name=l170 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 520 0 0 {name=MIN2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 490 0 1 {name=l171 lab=B2N}
C {lab_pin.sym} 2920 520 0 0 {name=l172 lab=B2}
C {lab_pin.sym} 2960 550 0 1 {name=l173 lab=VSS}
C {lab_pin.sym} 2960 520 0 1 {name=l174 lab=VSS}
C {sg13g2_pr/rhigh.sym} 3140 -400 0 0 {name=RS2 w=2e-6 l=74e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3140 -430 0 1 {name=l175 lab=N2}
C {lab_pin.sym} 3140 -370 0 1 {name=l176 lab=N1}
C {sg13g2_pr/rhigh.sym} 3360 -200 0 0 {name=R1A w=2e-6 l=74e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3360 -230 0 1 {name=l177 lab=N1}
C {lab_pin.sym} 3360 -170 0 1 {name=l178 lab=L1M}
C {sg13g2_pr/rhigh.sym} 3360 -40 0 0 {name=R1B w=2e-6 l=74e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3360 -70 0 1 {name=l179 lab=L1M}
C {lab_pin.sym} 3360 -10 0 1 {name=l180 lab=L1}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 160 0 0 {name=MS1 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 130 0 1 {name=l181 lab=SUM}
C {lab_pin.sym} 3340 160 0 0 {name=l182 lab=B1}
C {lab_pin.sym} 3380 190 0 1 {name=l183 lab=L1}
C {lab_pin.sym} 3380 160 0 1 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3560 160 0 0 {name=MD1 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 130 0 1 {name=l185 lab=DUMP}
C {lab_pin.sym} 3540 160 0 0 {name=l186 lab=B1N}
C {lab_pin.sym} 3580 190 0 1 {name=l187 lab=L1}
C {lab_pin.sym} 3580 160 0 1 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 360 0 0 {name=MIP1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 330 0 1 {name=l189 lab=VDDA}
C {lab_pin.sym} 3340 360 0 0 {name=l190 lab=B1}
C {lab_pin.sym} 3380 390 0 1 {name=l191 lab=B1N}
C {lab_pin.sym} 3380 360 0 1 {name=l192 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 520 0 0 {name=MIN1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 490 0 1 {name=l193 lab=B1N}
C {lab_pin.sym} 3340 520 0 0 {name=l194 lab=B1}
C {lab_pin.sym} 3380 550 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 3380 520 0 1 {name=l196 lab=VSS}
C {sg13g2_pr/rhigh.sym} 3560 -400 0 0 {name=RS1 w=2e-6 l=74e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3560 -430 0 1 {name=l197 lab=N1}
C {lab_pin.sym} 3560 -370 0 1 {name=l198 lab=N0}
C {sg13g2_pr/rhigh.sym} 3780 -200 0 0 {name=R0A w=2e-6 l=74e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3780 -230 0 1 {name=l199 lab=N0}
C {lab_pin.sym} 3780 -170 0 1 {name=l200 lab=L0M}
C {sg13g2_pr/rhigh.sym} 3780 -40 0 0 {name=R0B w=2e-6 l=74e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3780 -70 0 1 {name=l201 lab=L0M}
C {lab_pin.sym} 3780 -10 0 1 {name=l202 lab=L0}
C {sg13g2_pr/sg13_hv_nmos.sym} 3780 160 0 0 {name=MS0 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3800 130 0 1 {name=l203 lab=SUM}
C {lab_pin.sym} 3760 160 0 0 {name=l204 lab=B0}
C {lab_pin.sym} 3800 190 0 1 {name=l205 lab=L0}
C {lab_pin.sym} 3800 160 0 1 {name=l206 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3980 160 0 0 {name=MD0 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4000 130 0 1 {name=l207 lab=DUMP}
C {lab_pin.sym} 3960 160 0 0 {name=l208 lab=B0N}
C {lab_pin.sym} 4000 190 0 1 {name=l209 lab=L0}
C {lab_pin.sym} 4000 160 0 1 {name=l210 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3780 360 0 0 {name=MIP0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3800 330 0 1 {name=l211 lab=VDDA}
C {lab_pin.sym} 3760 360 0 0 {name=l212 lab=B0}
C {lab_pin.sym} 3800 390 0 1 {name=l213 lab=B0N}
C {lab_pin.sym} 3800 360 0 1 {name=l214 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 3780 520 0 0 {name=MIN0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3800 490 0 1 {name=l215 lab=B0N}
C {lab_pin.sym} 3760 520 0 0 {name=l216 lab=B0}
C {lab_pin.sym} 3800 550 0 1 {name=l217 lab=VSS}
C {lab_pin.sym} 3800 520 0 1 {name=l218 lab=VSS}
C {sg13g2_pr/rhigh.sym} 4200 -200 0 0 {name=RTA w=2e-6 l=74e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4200 -230 0 1 {name=l219 lab=N0}
C {lab_pin.sym} 4200 -170 0 1 {name=l220 lab=LTM}
C {sg13g2_pr/rhigh.sym} 4200 -40 0 0 {name=RTB w=2e-6 l=74e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4200 -70 0 1 {name=l221 lab=LTM}
C {lab_pin.sym} 4200 -10 0 1 {name=l222 lab=LT}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 160 0 0 {name=MT l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 130 0 1 {name=l223 lab=DUMP}
C {lab_pin.sym} 4180 160 0 0 {name=l224 lab=VDDA}
C {lab_pin.sym} 4220 190 0 1 {name=l225 lab=LT}
C {lab_pin.sym} 4220 160 0 1 {name=l226 lab=VSS}
C {devices/capa.sym} 4400 -400 0 0 {name=CW1 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 4400 -430 0 1 {name=l227 lab=IN}
C {lab_pin.sym} 4400 -370 0 1 {name=l228 lab=VSS}
