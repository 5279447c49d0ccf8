v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ptat_sensor.sch  PTAT sensor, unit current and T1 pair
------------------------------------------------------------} -600 -1000 0 0 0.5 0.5 {}
T {unit current loop
------------------------} -60 -300 0 0 0.3 0.3 {}
T {The loop forces VREF across R_R.
I0 = VREF/R_R, about 2.85 uA at typical.} -60 -230 0 0 0.2 0.2 {}
T {R_R, the unit rppd} 150 -110 0 0 0.2 0.2 {}
T {wide pair, low offset} 150 90 0 0 0.2 0.2 {}
T {matches M1, gate on SENSE, which the level above joins to RTOP so a bench can break the loop} 150 290 0 0 0.2 0.2 {}
T {load mirror} 150 490 0 0 0.2 0.2 {}
T {load mirror} 150 690 0 0 0.2 0.2 {}
T {tail, half the core current} 150 890 0 0 0.2 0.2 {}
T {pass device} 150 1090 0 0 0.2 0.2 {}
T {dominant pole} 710 -110 0 0 0.2 0.2 {}
T {I0 reference, I0/4 per finger} 710 90 0 0 0.2 0.2 {}
T {cascode, fingers as mirror} 710 290 0 0 0.2 0.2 {}
T {ptat core
------------------------} 1060 -300 0 0 0.3 0.3 {}
T {Q1 and the eight Q2 share q1b.
The core current is VT ln 8 over R_P, about 0.6 I0.} 1060 -230 0 0 0.2 0.2 {}
T {core branch, Q1 side} 1270 -110 0 0 0.2 0.2 {}
T {cascode, fingers as mirror} 1270 90 0 0 0.2 0.2 {}
T {core branch, Q2 side} 1270 290 0 0 0.2 0.2 {}
T {cascode, fingers as mirror} 1270 490 0 0 0.2 0.2 {}
T {long, with M8 holds Q2 VCB near zero} 1270 690 0 0 0.2 0.2 {}
T {cascode of Q2, matches M7} 1270 890 0 0 0.2 0.2 {}
T {unit emitter} 1270 1090 0 0 0.2 0.2 {}
T {one of eight} 1830 -110 0 0 0.2 0.2 {}
T {one of eight} 1830 90 0 0 0.2 0.2 {}
T {one of eight} 1830 290 0 0 0.2 0.2 {}
T {one of eight} 1830 490 0 0 0.2 0.2 {}
T {one of eight} 1830 690 0 0 0.2 0.2 {}
T {one of eight} 1830 890 0 0 0.2 0.2 {}
T {one of eight} 1830 1090 0 0 0.2 0.2 {}
T {one of eight} 2390 -110 0 0 0.2 0.2 {}
T {R_P, three unit segments} 2390 90 0 0 0.2 0.2 {}
T {start-up
------------------------} 2740 -300 0 0 0.3 0.3 {}
T {M10 holds sux low while the core runs.
At zero current M11 lifts sux and M9 pulls pgp down.} 2740 -230 0 0 0.2 0.2 {}
T {pulls pgp until the core conducts} 2950 -110 0 0 0.2 0.2 {}
T {senses the Q1 branch} 2950 90 0 0 0.2 0.2 {}
T {weak pull-up, about 0.2 uA} 2950 290 0 0 0.2 0.2 {}
T {pmos cascode bias
------------------------} 3300 -300 0 0 0.3 0.3 {}
T {long, sets VPC about 1.6 V below VDDA} 3510 -110 0 0 0.2 0.2 {}
T {VREF sets the current} 3510 90 0 0 0.2 0.2 {}
T {off when ENA low} 3510 290 0 0 0.2 0.2 {}
T {about 1 uA} 3510 490 0 0 0.2 0.2 {}
T {tail bias
------------------------} 3860 -300 0 0 0.3 0.3 {}
T {half core current} 4070 -110 0 0 0.2 0.2 {}
T {cascode, fingers as mirror} 4070 90 0 0 0.2 0.2 {}
T {tail reference} 4070 290 0 0 0.2 0.2 {}
T {nmos cascode bias
------------------------} 4420 -300 0 0 0.3 0.3 {}
T {I0/2} 4630 -110 0 0 0.2 0.2 {}
T {cascode, fingers as mirror} 4630 90 0 0 0.2 0.2 {}
T {matches cascode density} 4630 290 0 0 0.2 0.2 {}
T {sets the mirror VDS, about 0.36 V} 4630 490 0 0 0.2 0.2 {}
T {nmos unit reference
------------------------} 4980 -300 0 0 0.3 0.3 {}
T {I0} 5190 -110 0 0 0.2 0.2 {}
T {cascode, fingers as mirror} 5190 90 0 0 0.2 0.2 {}
T {I0/4 per finger} 5190 290 0 0 0.2 0.2 {}
T {cascode, fingers as mirror} 5190 490 0 0 0.2 0.2 {}
T {T1P formation
------------------------} 5540 -300 0 0 0.3 0.3 {}
T {21 PTAT quarter fingers and a fraction, less 10 I0 quarters,
balance the pair at 22.5 C.} 5540 -230 0 0 0.2 0.2 {}
T {PTAT share, sets gain of x} 5750 -110 0 0 0.2 0.2 {}
T {cascode, fingers as mirror} 5750 90 0 0 0.2 0.2 {}
T {I0 share, sets offset of x} 5750 290 0 0 0.2 0.2 {}
T {cascode, fingers as mirror} 5750 490 0 0 0.2 0.2 {}
T {fraction of a PTAT finger, centres x} 5750 690 0 0 0.2 0.2 {}
T {cascode, fingers as mirror} 5750 890 0 0 0.2 0.2 {}
T {0.75 I0 (1+u)} 5750 1090 0 0 0.2 0.2 {}
T {cascode, fingers as mirror} 6310 -110 0 0 0.2 0.2 {}
T {T1N formation
------------------------} 6660 -300 0 0 0.3 0.3 {}
T {1.5 I0} 6870 -110 0 0 0.2 0.2 {}
T {cascode, fingers as mirror} 6870 90 0 0 0.2 0.2 {}
T {subtracts T1P} 6870 290 0 0 0.2 0.2 {}
T {cascode, fingers as mirror} 6870 490 0 0 0.2 0.2 {}
T {0.75 I0 (1-u)} 6870 690 0 0 0.2 0.2 {}
T {cascode, fingers as mirror} 6870 890 0 0 0.2 0.2 {}
T {sourced T1 pair
------------------------} 7220 -300 0 0 0.3 0.3 {}
T {copy of T1P} 7430 -110 0 0 0.2 0.2 {}
T {cascode, fingers as mirror} 7430 90 0 0 0.2 0.2 {}
T {0.25 I0 (1+u) per finger} 7430 290 0 0 0.2 0.2 {}
T {cascode, fingers as mirror} 7430 490 0 0 0.2 0.2 {}
T {1.5 I0 (1+u)} 7430 690 0 0 0.2 0.2 {}
T {cascode, fingers as mirror} 7430 890 0 0 0.2 0.2 {}
T {squarer diode} 7430 1090 0 0 0.2 0.2 {}
T {cascode, fingers as mirror} 7990 -110 0 0 0.2 0.2 {}
T {copy of T1N} 7990 90 0 0 0.2 0.2 {}
T {cascode, fingers as mirror} 7990 290 0 0 0.2 0.2 {}
T {0.25 I0 (1-u) per finger} 7990 490 0 0 0.2 0.2 {}
T {cascode, fingers as mirror} 7990 690 0 0 0.2 0.2 {}
T {1.5 I0 (1-u)} 7990 890 0 0 0.2 0.2 {}
T {cascode, fingers as mirror} 7990 1090 0 0 0.2 0.2 {}
T {squarer diode} 8550 -110 0 0 0.2 0.2 {}
T {cascode, fingers as mirror} 8550 90 0 0 0.2 0.2 {}
T {constant outputs
------------------------} 8900 -300 0 0 0.3 0.3 {}
T {I0} 9110 -110 0 0 0.2 0.2 {}
T {cascode, fingers as mirror} 9110 90 0 0 0.2 0.2 {}
T {I0} 9110 290 0 0 0.2 0.2 {}
T {cascode, fingers as mirror} 9110 490 0 0 0.2 0.2 {}
T {power-down
------------------------} 9460 -300 0 0 0.3 0.3 {}
T {off when ENA low} 9670 -110 0 0 0.2 0.2 {}
T {off when ENA low} 9670 90 0 0 0.2 0.2 {}
T {off when ENA low} 9670 290 0 0 0.2 0.2 {}
T {off when ENA low} 9670 490 0 0 0.2 0.2 {}
T {off when ENA low} 9670 690 0 0 0.2 0.2 {}
T {off when ENA low} 9670 890 0 0 0.2 0.2 {}
T {off when ENA low} 9670 1090 0 0 0.2 0.2 {}
T {off when ENA low} 10230 -110 0 0 0.2 0.2 {}
T {off when ENA low} 10230 90 0 0 0.2 0.2 {}
T {off when ENA low} 10230 290 0 0 0.2 0.2 {}
T {off when ENA low} 10230 490 0 0 0.2 0.2 {}
T {off when ENA low} 10230 690 0 0 0.2 0.2 {}
T {off when ENA low} 10230 890 0 0 0.2 0.2 {}
C {iopin.sym} -560 -760 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -560 -730 0 0 {name=p2 lab=VSS}
C {ipin.sym} -560 -700 0 0 {name=p3 lab=VREF}
C {ipin.sym} -560 -670 0 0 {name=p4 lab=ENA}
C {ipin.sym} -560 -640 0 0 {name=p5 lab=ENAB}
C {opin.sym} -560 -610 0 0 {name=p6 lab=T1P}
C {opin.sym} -560 -580 0 0 {name=p7 lab=T1N}
C {opin.sym} -560 -550 0 0 {name=p8 lab=IC0}
C {opin.sym} -560 -520 0 0 {name=p9 lab=IBSUM}
C {opin.sym} -560 -490 0 0 {name=p10 lab=T1DP}
C {opin.sym} -560 -460 0 0 {name=p11 lab=T1DN}
C {iopin.sym} -560 -430 0 0 {name=p12 lab=NGP}
C {iopin.sym} -560 -400 0 0 {name=p13 lab=NGN}
C {iopin.sym} -560 -370 0 0 {name=p14 lab=NG0}
C {iopin.sym} -560 -340 0 0 {name=p15 lab=PG0}
C {iopin.sym} -560 -310 0 0 {name=p16 lab=VPC}
C {iopin.sym} -560 -280 0 0 {name=p17 lab=VNC}
C {iopin.sym} -560 -250 0 0 {name=p18 lab=RTOP}
C {ipin.sym} -560 -220 0 0 {name=p19 lab=SENSE}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=R1 w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=39 m=1}
C {lab_pin.sym} 0 -130 0 1 {name=l1 lab=RTOP}
C {lab_pin.sym} 0 -70 0 1 {name=l2 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=M1 l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l3 lab=oa1}
C {lab_pin.sym} -20 100 0 0 {name=l4 lab=VREF}
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=otail}
C {lab_pin.sym} 20 100 0 1 {name=l6 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=M2 l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l7 lab=oaout}
C {lab_pin.sym} -20 300 0 0 {name=l8 lab=SENSE}
C {lab_pin.sym} 20 330 0 1 {name=l9 lab=otail}
C {lab_pin.sym} 20 300 0 1 {name=l10 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 500 0 0 {name=M3 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l11 lab=oa1}
C {lab_pin.sym} -20 500 0 0 {name=l12 lab=oa1}
C {lab_pin.sym} 20 470 0 1 {name=l13 lab=VDDA}
C {lab_pin.sym} 20 500 0 1 {name=l14 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 700 0 0 {name=M4 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 730 0 1 {name=l15 lab=oaout}
C {lab_pin.sym} -20 700 0 0 {name=l16 lab=oa1}
C {lab_pin.sym} 20 670 0 1 {name=l17 lab=VDDA}
C {lab_pin.sym} 20 700 0 1 {name=l18 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=M5 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l19 lab=otail}
C {lab_pin.sym} -20 900 0 0 {name=l20 lab=ngpt}
C {lab_pin.sym} 20 930 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 20 900 0 1 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1100 0 0 {name=M6 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l23 lab=PG0}
C {lab_pin.sym} -20 1100 0 0 {name=l24 lab=oaout}
C {lab_pin.sym} 20 1130 0 1 {name=l25 lab=RTOP}
C {lab_pin.sym} 20 1100 0 1 {name=l26 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 560 -100 0 0 {name=C1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 560 -130 0 1 {name=l27 lab=oaout}
C {lab_pin.sym} 560 -70 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 100 0 0 {name=MP0 l=8u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 130 0 1 {name=l29 lab=x_p0}
C {lab_pin.sym} 540 100 0 0 {name=l30 lab=PG0}
C {lab_pin.sym} 580 70 0 1 {name=l31 lab=VDDA}
C {lab_pin.sym} 580 100 0 1 {name=l32 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 300 0 0 {name=MP0C l=2u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 330 0 1 {name=l33 lab=PG0}
C {lab_pin.sym} 540 300 0 0 {name=l34 lab=VPC}
C {lab_pin.sym} 580 270 0 1 {name=l35 lab=x_p0}
C {lab_pin.sym} 580 300 0 1 {name=l36 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 -100 0 0 {name=MP1 l=8u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 -70 0 1 {name=l37 lab=x_p1}
C {lab_pin.sym} 1100 -100 0 0 {name=l38 lab=pgp}
C {lab_pin.sym} 1140 -130 0 1 {name=l39 lab=VDDA}
C {lab_pin.sym} 1140 -100 0 1 {name=l40 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 100 0 0 {name=MP1C l=2u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 130 0 1 {name=l41 lab=q1b2}
C {lab_pin.sym} 1100 100 0 0 {name=l42 lab=VPC}
C {lab_pin.sym} 1140 70 0 1 {name=l43 lab=x_p1}
C {lab_pin.sym} 1140 100 0 1 {name=l44 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 300 0 0 {name=MP2 l=8u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 330 0 1 {name=l45 lab=x_p2}
C {lab_pin.sym} 1100 300 0 0 {name=l46 lab=pgp}
C {lab_pin.sym} 1140 270 0 1 {name=l47 lab=VDDA}
C {lab_pin.sym} 1140 300 0 1 {name=l48 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 500 0 0 {name=MP2C l=2u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 530 0 1 {name=l49 lab=pgp}
C {lab_pin.sym} 1100 500 0 0 {name=l50 lab=VPC}
C {lab_pin.sym} 1140 470 0 1 {name=l51 lab=x_p2}
C {lab_pin.sym} 1140 500 0 1 {name=l52 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 700 0 0 {name=M7 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 670 0 1 {name=l53 lab=q1b2}
C {lab_pin.sym} 1100 700 0 0 {name=l54 lab=q1b2}
C {lab_pin.sym} 1140 730 0 1 {name=l55 lab=q1b}
C {lab_pin.sym} 1140 700 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 900 0 0 {name=M8 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 870 0 1 {name=l57 lab=pgp}
C {lab_pin.sym} 1100 900 0 0 {name=l58 lab=q1b2}
C {lab_pin.sym} 1140 930 0 1 {name=l59 lab=q2c}
C {lab_pin.sym} 1140 900 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1120 1100 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1140 1070 0 1 {name=l61 lab=q1b}
C {lab_pin.sym} 1100 1100 0 0 {name=l62 lab=q1b}
C {lab_pin.sym} 1140 1130 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1140 1100 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1680 -100 0 0 {name=Q2a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1700 -130 0 1 {name=l65 lab=q2c}
C {lab_pin.sym} 1660 -100 0 0 {name=l66 lab=q1b}
C {lab_pin.sym} 1700 -70 0 1 {name=l67 lab=q2e}
C {lab_pin.sym} 1700 -100 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1680 100 0 0 {name=Q2b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1700 70 0 1 {name=l69 lab=q2c}
C {lab_pin.sym} 1660 100 0 0 {name=l70 lab=q1b}
C {lab_pin.sym} 1700 130 0 1 {name=l71 lab=q2e}
C {lab_pin.sym} 1700 100 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1680 300 0 0 {name=Q2c model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1700 270 0 1 {name=l73 lab=q2c}
C {lab_pin.sym} 1660 300 0 0 {name=l74 lab=q1b}
C {lab_pin.sym} 1700 330 0 1 {name=l75 lab=q2e}
C {lab_pin.sym} 1700 300 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1680 500 0 0 {name=Q2d model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1700 470 0 1 {name=l77 lab=q2c}
C {lab_pin.sym} 1660 500 0 0 {name=l78 lab=q1b}
C {lab_pin.sym} 1700 530 0 1 {name=l79 lab=q2e}
C {lab_pin.sym} 1700 500 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1680 700 0 0 {name=Q2e model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1700 670 0 1 {name=l81 lab=q2c}
C {lab_pin.sym} 1660 700 0 0 {name=l82 lab=q1b}
C {lab_pin.sym} 1700 730 0 1 {name=l83 lab=q2e}
C {lab_pin.sym} 1700 700 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1680 900 0 0 {name=Q2f model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1700 870 0 1 {name=l85 lab=q2c}
C {lab_pin.sym} 1660 900 0 0 {name=l86 lab=q1b}
C {lab_pin.sym} 1700 930 0 1 {name=l87 lab=q2e}
C {lab_pin.sym} 1700 900 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1680 1100 0 0 {name=Q2g model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1700 1070 0 1 {name=l89 lab=q2c}
C {lab_pin.sym} 1660 1100 0 0 {name=l90 lab=q1b}
C {lab_pin.sym} 1700 1130 0 1 {name=l91 lab=q2e}
C {lab_pin.sym} 1700 1100 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2240 -100 0 0 {name=Q2h model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2260 -130 0 1 {name=l93 lab=q2c}
C {lab_pin.sym} 2220 -100 0 0 {name=l94 lab=q1b}
C {lab_pin.sym} 2260 -70 0 1 {name=l95 lab=q2e}
C {lab_pin.sym} 2260 -100 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/rppd.sym} 2240 100 0 0 {name=R2 w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=2 m=1}
C {lab_pin.sym} 2240 70 0 1 {name=l97 lab=q2e}
C {lab_pin.sym} 2240 130 0 1 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 -100 0 0 {name=M9 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -130 0 1 {name=l101 lab=pgp}
C {lab_pin.sym} 2780 -100 0 0 {name=l102 lab=sux}
C {lab_pin.sym} 2820 -70 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 2820 -100 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 100 0 0 {name=M10 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 70 0 1 {name=l105 lab=sux}
C {lab_pin.sym} 2780 100 0 0 {name=l106 lab=q1b2}
C {lab_pin.sym} 2820 130 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 2820 100 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 300 0 0 {name=M11 l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 330 0 1 {name=l109 lab=sux}
C {lab_pin.sym} 2780 300 0 0 {name=l110 lab=VPC}
C {lab_pin.sym} 2820 270 0 1 {name=l111 lab=VDDA}
C {lab_pin.sym} 2820 300 0 1 {name=l112 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 -100 0 0 {name=M12 l=16u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 -70 0 1 {name=l115 lab=VPC}
C {lab_pin.sym} 3340 -100 0 0 {name=l116 lab=VPC}
C {lab_pin.sym} 3380 -130 0 1 {name=l117 lab=VDDA}
C {lab_pin.sym} 3380 -100 0 1 {name=l118 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 100 0 0 {name=M15 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 70 0 1 {name=l119 lab=VPC}
C {lab_pin.sym} 3340 100 0 0 {name=l120 lab=VREF}
C {lab_pin.sym} 3380 130 0 1 {name=l121 lab=vpcs}
C {lab_pin.sym} 3380 100 0 1 {name=l122 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 300 0 0 {name=M16 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 270 0 1 {name=l123 lab=vpcs}
C {lab_pin.sym} 3340 300 0 0 {name=l124 lab=ENA}
C {lab_pin.sym} 3380 330 0 1 {name=l125 lab=vpcr}
C {lab_pin.sym} 3380 300 0 1 {name=l126 lab=VSS}
C {sg13g2_pr/rppd.sym} 3360 500 0 0 {name=R4 w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=39 m=1}
C {lab_pin.sym} 3360 470 0 1 {name=l127 lab=vpcr}
C {lab_pin.sym} 3360 530 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3920 -100 0 0 {name=MP3 l=8u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3940 -70 0 1 {name=l129 lab=x_p3}
C {lab_pin.sym} 3900 -100 0 0 {name=l130 lab=pgp}
C {lab_pin.sym} 3940 -130 0 1 {name=l131 lab=VDDA}
C {lab_pin.sym} 3940 -100 0 1 {name=l132 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 3920 100 0 0 {name=MP3C l=2u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3940 130 0 1 {name=l133 lab=ngpt}
C {lab_pin.sym} 3900 100 0 0 {name=l134 lab=VPC}
C {lab_pin.sym} 3940 70 0 1 {name=l135 lab=x_p3}
C {lab_pin.sym} 3940 100 0 1 {name=l136 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 3920 300 0 0 {name=M13 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3940 270 0 1 {name=l137 lab=ngpt}
C {lab_pin.sym} 3900 300 0 0 {name=l138 lab=ngpt}
C {lab_pin.sym} 3940 330 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 3940 300 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 4480 -100 0 0 {name=MP4 l=8u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4500 -70 0 1 {name=l141 lab=x_p4}
C {lab_pin.sym} 4460 -100 0 0 {name=l142 lab=PG0}
C {lab_pin.sym} 4500 -130 0 1 {name=l143 lab=VDDA}
C {lab_pin.sym} 4500 -100 0 1 {name=l144 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 4480 100 0 0 {name=MP4C l=2u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4500 130 0 1 {name=l145 lab=VNC}
C {lab_pin.sym} 4460 100 0 0 {name=l146 lab=VPC}
C {lab_pin.sym} 4500 70 0 1 {name=l147 lab=x_p4}
C {lab_pin.sym} 4500 100 0 1 {name=l148 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 4480 300 0 0 {name=M14 l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4500 270 0 1 {name=l149 lab=VNC}
C {lab_pin.sym} 4460 300 0 0 {name=l150 lab=VNC}
C {lab_pin.sym} 4500 330 0 1 {name=l151 lab=yv}
C {lab_pin.sym} 4500 300 0 1 {name=l152 lab=VSS}
C {sg13g2_pr/rppd.sym} 4480 500 0 0 {name=R3 w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=23 m=1}
C {lab_pin.sym} 4480 470 0 1 {name=l153 lab=yv}
C {lab_pin.sym} 4480 530 0 1 {name=l154 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 5040 -100 0 0 {name=MP5 l=8u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5060 -70 0 1 {name=l155 lab=x_p5}
C {lab_pin.sym} 5020 -100 0 0 {name=l156 lab=PG0}
C {lab_pin.sym} 5060 -130 0 1 {name=l157 lab=VDDA}
C {lab_pin.sym} 5060 -100 0 1 {name=l158 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 5040 100 0 0 {name=MP5C l=2u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5060 130 0 1 {name=l159 lab=NG0}
C {lab_pin.sym} 5020 100 0 0 {name=l160 lab=VPC}
C {lab_pin.sym} 5060 70 0 1 {name=l161 lab=x_p5}
C {lab_pin.sym} 5060 100 0 1 {name=l162 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 5040 300 0 0 {name=MN0 l=8u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5060 270 0 1 {name=l163 lab=y_n0}
C {lab_pin.sym} 5020 300 0 0 {name=l164 lab=NG0}
C {lab_pin.sym} 5060 330 0 1 {name=l165 lab=VSS}
C {lab_pin.sym} 5060 300 0 1 {name=l166 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 5040 500 0 0 {name=MN0C l=2u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5060 470 0 1 {name=l167 lab=NG0}
C {lab_pin.sym} 5020 500 0 0 {name=l168 lab=VNC}
C {lab_pin.sym} 5060 530 0 1 {name=l169 lab=y_n0}
C {lab_pin.sym} 5060 500 0 1 {name=l170 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 -100 0 0 {name=MP6 l=8u w=42u ng=21 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 -70 0 1 {name=l171 lab=x_p6}
C {lab_pin.sym} 5580 -100 0 0 {name=l172 lab=pgp}
C {lab_pin.sym} 5620 -130 0 1 {name=l173 lab=VDDA}
C {lab_pin.sym} 5620 -100 0 1 {name=l174 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 100 0 0 {name=MP6C l=2u w=42u ng=21 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 130 0 1 {name=l175 lab=NGP}
C {lab_pin.sym} 5580 100 0 0 {name=l176 lab=VPC}
C {lab_pin.sym} 5620 70 0 1 {name=l177 lab=x_p6}
C {lab_pin.sym} 5620 100 0 1 {name=l178 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 5600 300 0 0 {name=MN6 l=8u w=20u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 270 0 1 {name=l179 lab=y_n6}
C {lab_pin.sym} 5580 300 0 0 {name=l180 lab=NG0}
C {lab_pin.sym} 5620 330 0 1 {name=l181 lab=VSS}
C {lab_pin.sym} 5620 300 0 1 {name=l182 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 5600 500 0 0 {name=MN6C l=2u w=20u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 470 0 1 {name=l183 lab=NGP}
C {lab_pin.sym} 5580 500 0 0 {name=l184 lab=VNC}
C {lab_pin.sym} 5620 530 0 1 {name=l185 lab=y_n6}
C {lab_pin.sym} 5620 500 0 1 {name=l186 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 700 0 0 {name=MP6F l=15u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 730 0 1 {name=l187 lab=x_p6f}
C {lab_pin.sym} 5580 700 0 0 {name=l188 lab=pgp}
C {lab_pin.sym} 5620 670 0 1 {name=l189 lab=VDDA}
C {lab_pin.sym} 5620 700 0 1 {name=l190 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 900 0 0 {name=MP6FC l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 930 0 1 {name=l191 lab=NGP}
C {lab_pin.sym} 5580 900 0 0 {name=l192 lab=VPC}
C {lab_pin.sym} 5620 870 0 1 {name=l193 lab=x_p6f}
C {lab_pin.sym} 5620 900 0 1 {name=l194 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 5600 1100 0 0 {name=MNP l=16u w=24u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 1070 0 1 {name=l195 lab=y_np}
C {lab_pin.sym} 5580 1100 0 0 {name=l196 lab=NGP}
C {lab_pin.sym} 5620 1130 0 1 {name=l197 lab=VSS}
C {lab_pin.sym} 5620 1100 0 1 {name=l198 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 6160 -100 0 0 {name=MNPC l=2u w=24u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6180 -130 0 1 {name=l199 lab=NGP}
C {lab_pin.sym} 6140 -100 0 0 {name=l200 lab=VNC}
C {lab_pin.sym} 6180 -70 0 1 {name=l201 lab=y_np}
C {lab_pin.sym} 6180 -100 0 1 {name=l202 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 6720 -100 0 0 {name=MP7 l=8u w=12u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6740 -70 0 1 {name=l203 lab=x_p7}
C {lab_pin.sym} 6700 -100 0 0 {name=l204 lab=PG0}
C {lab_pin.sym} 6740 -130 0 1 {name=l205 lab=VDDA}
C {lab_pin.sym} 6740 -100 0 1 {name=l206 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 6720 100 0 0 {name=MP7C l=2u w=12u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6740 130 0 1 {name=l207 lab=NGN}
C {lab_pin.sym} 6700 100 0 0 {name=l208 lab=VPC}
C {lab_pin.sym} 6740 70 0 1 {name=l209 lab=x_p7}
C {lab_pin.sym} 6740 100 0 1 {name=l210 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 6720 300 0 0 {name=MN7 l=16u w=24u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6740 270 0 1 {name=l211 lab=y_n7}
C {lab_pin.sym} 6700 300 0 0 {name=l212 lab=NGP}
C {lab_pin.sym} 6740 330 0 1 {name=l213 lab=VSS}
C {lab_pin.sym} 6740 300 0 1 {name=l214 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 6720 500 0 0 {name=MN7C l=2u w=24u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6740 470 0 1 {name=l215 lab=NGN}
C {lab_pin.sym} 6700 500 0 0 {name=l216 lab=VNC}
C {lab_pin.sym} 6740 530 0 1 {name=l217 lab=y_n7}
C {lab_pin.sym} 6740 500 0 1 {name=l218 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 6720 700 0 0 {name=MNN l=16u w=24u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6740 670 0 1 {name=l219 lab=y_nn}
C {lab_pin.sym} 6700 700 0 0 {name=l220 lab=NGN}
C {lab_pin.sym} 6740 730 0 1 {name=l221 lab=VSS}
C {lab_pin.sym} 6740 700 0 1 {name=l222 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 6720 900 0 0 {name=MNNC l=2u w=24u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6740 870 0 1 {name=l223 lab=NGN}
C {lab_pin.sym} 6700 900 0 0 {name=l224 lab=VNC}
C {lab_pin.sym} 6740 930 0 1 {name=l225 lab=y_nn}
C {lab_pin.sym} 6740 900 0 1 {name=l226 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 7280 -100 0 0 {name=MN8 l=16u w=24u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7300 -130 0 1 {name=l227 lab=y_n8}
C {lab_pin.sym} 7260 -100 0 0 {name=l228 lab=NGP}
C {lab_pin.sym} 7300 -70 0 1 {name=l229 lab=VSS}
C {lab_pin.sym} 7300 -100 0 1 {name=l230 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 7280 100 0 0 {name=MN8C l=2u w=24u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7300 70 0 1 {name=l231 lab=pgtp}
C {lab_pin.sym} 7260 100 0 0 {name=l232 lab=VNC}
C {lab_pin.sym} 7300 130 0 1 {name=l233 lab=y_n8}
C {lab_pin.sym} 7300 100 0 1 {name=l234 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 7280 300 0 0 {name=MP8 l=8u w=6u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7300 330 0 1 {name=l235 lab=x_p8}
C {lab_pin.sym} 7260 300 0 0 {name=l236 lab=pgtp}
C {lab_pin.sym} 7300 270 0 1 {name=l237 lab=VDDA}
C {lab_pin.sym} 7300 300 0 1 {name=l238 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 7280 500 0 0 {name=MP8C l=2u w=6u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7300 530 0 1 {name=l239 lab=pgtp}
C {lab_pin.sym} 7260 500 0 0 {name=l240 lab=VPC}
C {lab_pin.sym} 7300 470 0 1 {name=l241 lab=x_p8}
C {lab_pin.sym} 7300 500 0 1 {name=l242 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 7280 700 0 0 {name=MP9 l=8u w=12u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7300 730 0 1 {name=l243 lab=x_p9}
C {lab_pin.sym} 7260 700 0 0 {name=l244 lab=pgtp}
C {lab_pin.sym} 7300 670 0 1 {name=l245 lab=VDDA}
C {lab_pin.sym} 7300 700 0 1 {name=l246 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 7280 900 0 0 {name=MP9C l=2u w=12u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7300 930 0 1 {name=l247 lab=T1P}
C {lab_pin.sym} 7260 900 0 0 {name=l248 lab=VPC}
C {lab_pin.sym} 7300 870 0 1 {name=l249 lab=x_p9}
C {lab_pin.sym} 7300 900 0 1 {name=l250 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 7280 1100 0 0 {name=MP10 l=8u w=6u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7300 1130 0 1 {name=l251 lab=x_p10}
C {lab_pin.sym} 7260 1100 0 0 {name=l252 lab=pgtp}
C {lab_pin.sym} 7300 1070 0 1 {name=l253 lab=VDDA}
C {lab_pin.sym} 7300 1100 0 1 {name=l254 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 7840 -100 0 0 {name=MP10C l=2u w=6u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7860 -70 0 1 {name=l255 lab=T1DP}
C {lab_pin.sym} 7820 -100 0 0 {name=l256 lab=VPC}
C {lab_pin.sym} 7860 -130 0 1 {name=l257 lab=x_p10}
C {lab_pin.sym} 7860 -100 0 1 {name=l258 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 7840 100 0 0 {name=MN11 l=16u w=24u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7860 70 0 1 {name=l259 lab=y_n11}
C {lab_pin.sym} 7820 100 0 0 {name=l260 lab=NGN}
C {lab_pin.sym} 7860 130 0 1 {name=l261 lab=VSS}
C {lab_pin.sym} 7860 100 0 1 {name=l262 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 7840 300 0 0 {name=MN11C l=2u w=24u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7860 270 0 1 {name=l263 lab=pgtn}
C {lab_pin.sym} 7820 300 0 0 {name=l264 lab=VNC}
C {lab_pin.sym} 7860 330 0 1 {name=l265 lab=y_n11}
C {lab_pin.sym} 7860 300 0 1 {name=l266 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 7840 500 0 0 {name=MP11 l=8u w=6u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7860 530 0 1 {name=l267 lab=x_p11}
C {lab_pin.sym} 7820 500 0 0 {name=l268 lab=pgtn}
C {lab_pin.sym} 7860 470 0 1 {name=l269 lab=VDDA}
C {lab_pin.sym} 7860 500 0 1 {name=l270 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 7840 700 0 0 {name=MP11C l=2u w=6u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7860 730 0 1 {name=l271 lab=pgtn}
C {lab_pin.sym} 7820 700 0 0 {name=l272 lab=VPC}
C {lab_pin.sym} 7860 670 0 1 {name=l273 lab=x_p11}
C {lab_pin.sym} 7860 700 0 1 {name=l274 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 7840 900 0 0 {name=MP12 l=8u w=12u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7860 930 0 1 {name=l275 lab=x_p12}
C {lab_pin.sym} 7820 900 0 0 {name=l276 lab=pgtn}
C {lab_pin.sym} 7860 870 0 1 {name=l277 lab=VDDA}
C {lab_pin.sym} 7860 900 0 1 {name=l278 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 7840 1100 0 0 {name=MP12C l=2u w=12u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7860 1130 0 1 {name=l279 lab=T1N}
C {lab_pin.sym} 7820 1100 0 0 {name=l280 lab=VPC}
C {lab_pin.sym} 7860 1070 0 1 {name=l281 lab=x_p12}
C {lab_pin.sym} 7860 1100 0 1 {name=l282 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 8400 -100 0 0 {name=MP13 l=8u w=6u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 8420 -70 0 1 {name=l283 lab=x_p13}
C {lab_pin.sym} 8380 -100 0 0 {name=l284 lab=pgtn}
C {lab_pin.sym} 8420 -130 0 1 {name=l285 lab=VDDA}
C {lab_pin.sym} 8420 -100 0 1 {name=l286 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 8400 100 0 0 {name=MP13C l=2u w=6u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 8420 130 0 1 {name=l287 lab=T1DN}
C {lab_pin.sym} 8380 100 0 0 {name=l288 lab=VPC}
C {lab_pin.sym} 8420 70 0 1 {name=l289 lab=x_p13}
C {lab_pin.sym} 8420 100 0 1 {name=l290 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 8960 -100 0 0 {name=MP14 l=8u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 8980 -70 0 1 {name=l291 lab=x_p14}
C {lab_pin.sym} 8940 -100 0 0 {name=l292 lab=PG0}
C {lab_pin.sym} 8980 -130 0 1 {name=l293 lab=VDDA}
C {lab_pin.sym} 8980 -100 0 1 {name=l294 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 8960 100 0 0 {name=MP14C l=2u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 8980 130 0 1 {name=l295 lab=IC0}
C {lab_pin.sym} 8940 100 0 0 {name=l296 lab=VPC}
C {lab_pin.sym} 8980 70 0 1 {name=l297 lab=x_p14}
C {lab_pin.sym} 8980 100 0 1 {name=l298 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 8960 300 0 0 {name=MP15 l=8u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 8980 330 0 1 {name=l299 lab=x_p15}
C {lab_pin.sym} 8940 300 0 0 {name=l300 lab=PG0}
C {lab_pin.sym} 8980 270 0 1 {name=l301 lab=VDDA}
C {lab_pin.sym} 8980 300 0 1 {name=l302 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 8960 500 0 0 {name=MP15C l=2u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 8980 530 0 1 {name=l303 lab=IBSUM}
C {lab_pin.sym} 8940 500 0 0 {name=l304 lab=VPC}
C {lab_pin.sym} 8980 470 0 1 {name=l305 lab=x_p15}
C {lab_pin.sym} 8980 500 0 1 {name=l306 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 9520 -100 0 0 {name=M20 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 9540 -70 0 1 {name=l307 lab=PG0}
C {lab_pin.sym} 9500 -100 0 0 {name=l308 lab=ENA}
C {lab_pin.sym} 9540 -130 0 1 {name=l309 lab=VDDA}
C {lab_pin.sym} 9540 -100 0 1 {name=l310 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 9520 100 0 0 {name=M21 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 9540 130 0 1 {name=l311 lab=pgp}
C {lab_pin.sym} 9500 100 0 0 {name=l312 lab=ENA}
C {lab_pin.sym} 9540 70 0 1 {name=l313 lab=VDDA}
C {lab_pin.sym} 9540 100 0 1 {name=l314 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 9520 300 0 0 {name=M22 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 9540 330 0 1 {name=l315 lab=VPC}
C {lab_pin.sym} 9500 300 0 0 {name=l316 lab=ENA}
C {lab_pin.sym} 9540 270 0 1 {name=l317 lab=VDDA}
C {lab_pin.sym} 9540 300 0 1 {name=l318 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 9520 500 0 0 {name=M23 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 9540 530 0 1 {name=l319 lab=pgtp}
C {lab_pin.sym} 9500 500 0 0 {name=l320 lab=ENA}
C {lab_pin.sym} 9540 470 0 1 {name=l321 lab=VDDA}
C {lab_pin.sym} 9540 500 0 1 {name=l322 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 9520 700 0 0 {name=M24 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 9540 730 0 1 {name=l323 lab=pgtn}
C {lab_pin.sym} 9500 700 0 0 {name=l324 lab=ENA}
C {lab_pin.sym} 9540 670 0 1 {name=l325 lab=VDDA}
C {lab_pin.sym} 9540 700 0 1 {name=l326 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 9520 900 0 0 {name=M30 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 9540 870 0 1 {name=l327 lab=oaout}
C {lab_pin.sym} 9500 900 0 0 {name=l328 lab=ENAB}
C {lab_pin.sym} 9540 930 0 1 {name=l329 lab=VSS}
C {lab_pin.sym} 9540 900 0 1 {name=l330 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 9520 1100 0 0 {name=M31 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 9540 1070 0 1 {name=l331 lab=q1b2}
C {lab_pin.sym} 9500 1100 0 0 {name=l332 lab=ENAB}
C {lab_pin.sym} 9540 1130 0 1 {name=l333 lab=VSS}
C {lab_pin.sym} 9540 1100 0 1 {name=l334 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 10080 -100 0 0 {name=M32 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 10100 -130 0 1 {name=l335 lab=ngpt}
C {lab_pin.sym} 10060 -100 0 0 {name=l336 lab=ENAB}
C {lab_pin.sym} 10100 -70 0 1 {name=l337 lab=VSS}
C {lab_pin.sym} 10100 -100 0 1 {name=l338 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 10080 100 0 0 {name=M33 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 10100 70 0 1 {name=l339 lab=VNC}
C {lab_pin.sym} 10060 100 0 0 {name=l340 lab=ENAB}
C {lab_pin.sym} 10100 130 0 1 {name=l341 lab=VSS}
C {lab_pin.sym} 10100 100 0 1 {name=l342 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 10080 300 0 0 {name=M34 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 10100 270 0 1 {name=l343 lab=NG0}
C {lab_pin.sym} 10060 300 0 0 {name=l344 lab=ENAB}
C {lab_pin.sym} 10100 330 0 1 {name=l345 lab=VSS}
C {lab_pin.sym} 10100 300 0 1 {name=l346 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 10080 500 0 0 {name=M35 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 10100 470 0 1 {name=l347 lab=NGP}
C {lab_pin.sym} 10060 500 0 0 {name=l348 lab=ENAB}
C {lab_pin.sym} 10100 530 0 1 {name=l349 lab=VSS}
C {lab_pin.sym} 10100 500 0 1 {name=l350 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 10080 700 0 0 {name=M36 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 10100 670 0 1 {name=l351 lab=NGN}
C {lab_pin.sym} 10060 700 0 0 {name=l352 lab=ENAB}
C {lab_pin.sym} 10100 730 0 1 {name=l353 lab=VSS}
C {lab_pin.sym} 10100 700 0 1 {name=l354 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 10080 900 0 0 {name=M37 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 10100 870 0 1 {name=l355 lab=sux}
C {lab_pin.sym} 10060 900 0 0 {name=l356 lab=ENAB}
C {lab_pin.sym} 10100 930 0 1 {name=l357 lab=VSS}
C {lab_pin.sym} 10100 900 0 1 {name=l358 lab=VSS}
