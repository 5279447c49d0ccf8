v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -67.5 -6 0 0 0.3 0.3 {}
T {@name} 135 -182 0 0 0.2 0.2 {}
P 4 5 130 -170 -130 -170 -130 170 130 170 130 -170 {}
B 5 147.5 -162.5 152.5 -157.5 {name=VDDA dir=inout}
L 7 130 -160 150 -160 {}
T {VDDA} 125 -164 0 1 0.2 0.2 {}
B 5 147.5 -142.5 152.5 -137.5 {name=VSS dir=inout}
L 7 130 -140 150 -140 {}
T {VSS} 125 -144 0 1 0.2 0.2 {}
B 5 -152.5 -162.5 -147.5 -157.5 {name=VREF dir=in}
L 4 -150 -160 -130 -160 {}
T {VREF} -125 -164 0 0 0.2 0.2 {}
B 5 -152.5 -142.5 -147.5 -137.5 {name=ENA dir=in}
L 4 -150 -140 -130 -140 {}
T {ENA} -125 -144 0 0 0.2 0.2 {}
B 5 -152.5 -122.5 -147.5 -117.5 {name=ENAB dir=in}
L 4 -150 -120 -130 -120 {}
T {ENAB} -125 -124 0 0 0.2 0.2 {}
B 5 -152.5 -102.5 -147.5 -97.5 {name=X0_5 dir=in}
L 4 -150 -100 -130 -100 {}
T {X0_5} -125 -104 0 0 0.2 0.2 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=X0_4 dir=in}
L 4 -150 -80 -130 -80 {}
T {X0_4} -125 -84 0 0 0.2 0.2 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=X0_3 dir=in}
L 4 -150 -60 -130 -60 {}
T {X0_3} -125 -64 0 0 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=X0_2 dir=in}
L 4 -150 -40 -130 -40 {}
T {X0_2} -125 -44 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=X0_1 dir=in}
L 4 -150 -20 -130 -20 {}
T {X0_1} -125 -24 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=X0_0 dir=in}
L 4 -150 0 -130 0 {}
T {X0_0} -125 -4 0 0 0.2 0.2 {}
B 5 147.5 -122.5 152.5 -117.5 {name=T1P dir=out}
L 4 130 -120 150 -120 {}
T {T1P} 125 -124 0 1 0.2 0.2 {}
B 5 147.5 -102.5 152.5 -97.5 {name=T1N dir=out}
L 4 130 -100 150 -100 {}
T {T1N} 125 -104 0 1 0.2 0.2 {}
B 5 147.5 -82.5 152.5 -77.5 {name=IC0 dir=out}
L 4 130 -80 150 -80 {}
T {IC0} 125 -84 0 1 0.2 0.2 {}
B 5 147.5 -62.5 152.5 -57.5 {name=IBSUM dir=out}
L 4 130 -60 150 -60 {}
T {IBSUM} 125 -64 0 1 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=T1DP dir=out}
L 4 130 -40 150 -40 {}
T {T1DP} 125 -44 0 1 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=T1DN dir=out}
L 4 130 -20 150 -20 {}
T {T1DN} 125 -24 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=NGP dir=inout}
L 7 130 0 150 0 {}
T {NGP} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=NGN dir=inout}
L 7 130 20 150 20 {}
T {NGN} 125 16 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=NG0 dir=inout}
L 7 130 40 150 40 {}
T {NG0} 125 36 0 1 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=PG0 dir=inout}
L 7 130 60 150 60 {}
T {PG0} 125 56 0 1 0.2 0.2 {}
B 5 147.5 77.5 152.5 82.5 {name=VPC dir=inout}
L 7 130 80 150 80 {}
T {VPC} 125 76 0 1 0.2 0.2 {}
B 5 147.5 97.5 152.5 102.5 {name=VNC dir=inout}
L 7 130 100 150 100 {}
T {VNC} 125 96 0 1 0.2 0.2 {}
B 5 147.5 117.5 152.5 122.5 {name=RTOP dir=inout}
L 7 130 120 150 120 {}
T {RTOP} 125 116 0 1 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=SENSE dir=in}
L 4 -150 20 -130 20 {}
T {SENSE} -125 16 0 0 0.2 0.2 {}
B 5 147.5 137.5 152.5 142.5 {name=PTAT_OUT dir=out}
L 4 130 140 150 140 {}
T {PTAT_OUT} 125 136 0 1 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=PTAT_SENSE dir=in}
L 4 -150 40 -130 40 {}
T {PTAT_SENSE} -125 36 0 0 0.2 0.2 {}
B 5 147.5 157.5 152.5 162.5 {name=CURV_OUT dir=inout}
L 7 130 160 150 160 {}
T {CURV_OUT} 125 156 0 1 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=CURV_SENSE dir=in}
L 4 -150 60 -130 60 {}
T {CURV_SENSE} -125 56 0 0 0.2 0.2 {}
