v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
level_shifter.sch  VDDD to VDDA logic level shifter
------------------------------------------------------------} -400 -520 0 0 0.3 0.3 {}
T {switches at 1.08 V on ss at -30 C} -40 60 0 0 0.2 0.2 {}
T {input inverter on VDDD} 380 60 0 0 0.2 0.2 {}
T {overpowers M5 at 1.08 V on ss} 800 60 0 0 0.2 0.2 {}
T {matched to M3} 1220 60 0 0 0.2 0.2 {}
T {long, so M3 and M4 win at 1.08 V} -40 320 0 0 0.2 0.2 {}
T {matched to M5} 380 320 0 0 0.2 0.2 {}
T {drives the switch gates in ns} 800 320 0 0 0.2 0.2 {}
T {balanced with M7} 1220 320 0 0 0.2 0.2 {}
T {matched to M7} -40 580 0 0 0.2 0.2 {}
T {matched to M8} 380 580 0 0 0.2 0.2 {}
T {wire estimate} 800 580 0 0 0.2 0.2 {}
T {wire estimate} 1220 580 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VDDA}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=VSS}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=IN}
C {opin.sym} -400 -320 0 0 {name=p5 lab=OUT}
C {opin.sym} -400 -300 0 0 {name=p6 lab=OUTB}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=IN}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=INB}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=M2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 0 0 0 {name=l5 lab=IN}
C {lab_pin.sym} 440 -30 0 1 {name=l6 lab=INB}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=M3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 0 0 0 {name=l9 lab=IN}
C {lab_pin.sym} 860 -30 0 1 {name=l10 lab=XA}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=M4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 0 0 0 {name=l13 lab=INB}
C {lab_pin.sym} 1280 -30 0 1 {name=l14 lab=XB}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=M5 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 260 0 0 {name=l17 lab=XB}
C {lab_pin.sym} 20 290 0 1 {name=l18 lab=XA}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=VDDA}
C {lab_pin.sym} 20 260 0 1 {name=l20 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 260 0 0 {name=M6 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 400 260 0 0 {name=l21 lab=XA}
C {lab_pin.sym} 440 290 0 1 {name=l22 lab=XB}
C {lab_pin.sym} 440 230 0 1 {name=l23 lab=VDDA}
C {lab_pin.sym} 440 260 0 1 {name=l24 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 260 0 0 {name=M7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 260 0 0 {name=l25 lab=XA}
C {lab_pin.sym} 860 290 0 1 {name=l26 lab=OUT}
C {lab_pin.sym} 860 230 0 1 {name=l27 lab=VDDA}
C {lab_pin.sym} 860 260 0 1 {name=l28 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 260 0 0 {name=M8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 260 0 0 {name=l29 lab=XA}
C {lab_pin.sym} 1280 230 0 1 {name=l30 lab=OUT}
C {lab_pin.sym} 1280 290 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1280 260 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=M9 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 520 0 0 {name=l33 lab=XB}
C {lab_pin.sym} 20 550 0 1 {name=l34 lab=OUTB}
C {lab_pin.sym} 20 490 0 1 {name=l35 lab=VDDA}
C {lab_pin.sym} 20 520 0 1 {name=l36 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 520 0 0 {name=M10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 520 0 0 {name=l37 lab=XB}
C {lab_pin.sym} 440 490 0 1 {name=l38 lab=OUTB}
C {lab_pin.sym} 440 550 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 440 520 0 1 {name=l40 lab=VSS}
C {devices/capa.sym} 840 520 0 0 {name=CW1 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 840 490 0 1 {name=l41 lab=XA}
C {lab_pin.sym} 840 550 0 1 {name=l42 lab=VSS}
C {devices/capa.sym} 1260 520 0 0 {name=CW2 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1260 490 0 1 {name=l43 lab=XB}
C {lab_pin.sym} 1260 550 0 1 {name=l44 lab=VSS}
