v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ref_buffer.sch  Holds DUMP at VREF and sinks the dump
------------------------------------------------------------} -400 -560 0 0 0.4 0.4 {}
T {unit of the IBSUM diode, I0} -40 240 0 0 0.2 0.2 {}
T {0.48 V, as the IBSUM diode} 50 440 0 0 0.2 0.2 {}
T {PMOS unit} -40 40 0 0 0.2 0.2 {}
T {power-down pull-up} -40 -160 0 0 0.2 0.2 {}
T {tail 2 I0} 360 -160 0 0 0.2 0.2 {}
T {pair, sense side; SENSE is joined to DUMP one level up so a bench can break the loop} 260 40 0 0 0.2 0.2 {}
T {pair, VREF side} 560 40 0 0 0.2 0.2 {}
T {mirror at unit density} 260 240 0 0 0.2 0.2 {}
T {mirror at unit density} 560 240 0 0 0.2 0.2 {}
T {power-down pull-down} 860 240 0 0 0.2 0.2 {}
T {sinks up to 35 uA at 0.8 V gate} 1160 240 0 0 0.2 0.2 {}
T {15.5 kOhm, LHP zero near 6 MHz against the DUMP pole} 1530 140 0 0 0.2 0.2 {}
T {2.4 pF, crossover near 1.5 MHz} 1530 340 0 0 0.2 0.2 {}
T {wire estimate} 1830 140 0 0 0.2 0.2 {}
T {wire estimate} 2030 140 0 0 0.2 0.2 {}
T {wire estimate} 2230 140 0 0 0.2 0.2 {}
C {iopin.sym} -400 -440 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -420 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -400 0 0 {name=p3 lab=ENA}
C {ipin.sym} -400 -380 0 0 {name=p4 lab=ENAB}
C {ipin.sym} -400 -360 0 0 {name=p5 lab=NBIAS}
C {ipin.sym} -400 -340 0 0 {name=p6 lab=VREF}
C {iopin.sym} -400 -320 0 0 {name=p7 lab=DUMP}
C {ipin.sym} -400 -300 0 0 {name=p8 lab=SENSE}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=MP5 l=4u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l15 lab=VDDA}
C {lab_pin.sym} 380 -200 0 0 {name=l16 lab=PBIAS}
C {lab_pin.sym} 420 -170 0 1 {name=l17 lab=TAIL}
C {lab_pin.sym} 420 -200 0 1 {name=l18 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MP1 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l19 lab=TAIL}
C {lab_pin.sym} 280 0 0 0 {name=l20 lab=SENSE}
C {lab_pin.sym} 320 30 0 1 {name=l21 lab=MIRROR}
C {lab_pin.sym} 320 0 0 1 {name=l22 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MP2 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l23 lab=TAIL}
C {lab_pin.sym} 580 0 0 0 {name=l24 lab=VREF}
C {lab_pin.sym} 620 30 0 1 {name=l25 lab=GATE}
C {lab_pin.sym} 620 0 0 1 {name=l26 lab=TAIL}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 200 0 0 {name=MN3 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l27 lab=MIRROR}
C {lab_pin.sym} 280 200 0 0 {name=l28 lab=MIRROR}
C {lab_pin.sym} 320 230 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 320 200 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MN4 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l31 lab=GATE}
C {lab_pin.sym} 580 200 0 0 {name=l32 lab=MIRROR}
C {lab_pin.sym} 620 230 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 620 200 0 1 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 200 0 0 {name=MNOFF l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l35 lab=GATE}
C {lab_pin.sym} 880 200 0 0 {name=l36 lab=ENAB}
C {lab_pin.sym} 920 230 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 920 200 0 1 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MD l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l39 lab=DUMP}
C {lab_pin.sym} 1180 200 0 0 {name=l40 lab=GATE}
C {lab_pin.sym} 1220 230 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=l42 lab=VSS}
C {sg13g2_pr/rppd.sym} 1500 100 0 0 {name=RZ w=1e-6 l=60e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 70 0 1 {name=l43 lab=DUMP}
C {lab_pin.sym} 1500 130 0 1 {name=l44 lab=ZERO}
C {sg13g2_pr/cap_cmim.sym} 1500 300 0 0 {name=CC model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 270 0 1 {name=l45 lab=ZERO}
C {lab_pin.sym} 1500 330 0 1 {name=l46 lab=GATE}
C {devices/capa.sym} 1800 100 0 0 {name=CW1 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1800 70 0 1 {name=l47 lab=GATE}
C {lab_pin.sym} 1800 130 0 1 {name=l48 lab=VSS}
C {devices/capa.sym} 2000 100 0 0 {name=CW2 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2000 70 0 1 {name=l49 lab=MIRROR}
C {lab_pin.sym} 2000 130 0 1 {name=l50 lab=VSS}
C {devices/capa.sym} 2200 100 0 0 {name=CW3 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2200 70 0 1 {name=l51 lab=TAIL}
C {lab_pin.sym} 2200 130 0 1 {name=l52 lab=VSS}
