v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -67.5 -6 0 0 0.3 0.3 {}
T {@name} 135 -162 0 0 0.2 0.2 {}
P 4 5 130 -150 -130 -150 -130 150 130 150 130 -150 {}
B 5 147.5 -142.5 152.5 -137.5 {name=VDDA dir=inout}
L 7 130 -140 150 -140 {}
T {VDDA} 125 -144 0 1 0.2 0.2 {}
B 5 147.5 -122.5 152.5 -117.5 {name=VSS dir=inout}
L 7 130 -120 150 -120 {}
T {VSS} 125 -124 0 1 0.2 0.2 {}
B 5 -152.5 -142.5 -147.5 -137.5 {name=VREF dir=in}
L 4 -150 -140 -130 -140 {}
T {VREF} -125 -144 0 0 0.2 0.2 {}
B 5 -152.5 -122.5 -147.5 -117.5 {name=ENA dir=in}
L 4 -150 -120 -130 -120 {}
T {ENA} -125 -124 0 0 0.2 0.2 {}
B 5 -152.5 -102.5 -147.5 -97.5 {name=ENAB dir=in}
L 4 -150 -100 -130 -100 {}
T {ENAB} -125 -104 0 0 0.2 0.2 {}
B 5 147.5 -102.5 152.5 -97.5 {name=T1P dir=out}
L 4 130 -100 150 -100 {}
T {T1P} 125 -104 0 1 0.2 0.2 {}
B 5 147.5 -82.5 152.5 -77.5 {name=T1N dir=out}
L 4 130 -80 150 -80 {}
T {T1N} 125 -84 0 1 0.2 0.2 {}
B 5 147.5 -62.5 152.5 -57.5 {name=IC0 dir=out}
L 4 130 -60 150 -60 {}
T {IC0} 125 -64 0 1 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=IBSUM dir=out}
L 4 130 -40 150 -40 {}
T {IBSUM} 125 -44 0 1 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=T1DP dir=out}
L 4 130 -20 150 -20 {}
T {T1DP} 125 -24 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=T1DN dir=out}
L 4 130 0 150 0 {}
T {T1DN} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=NGP dir=inout}
L 7 130 20 150 20 {}
T {NGP} 125 16 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=NGN dir=inout}
L 7 130 40 150 40 {}
T {NGN} 125 36 0 1 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=NG0 dir=inout}
L 7 130 60 150 60 {}
T {NG0} 125 56 0 1 0.2 0.2 {}
B 5 147.5 77.5 152.5 82.5 {name=PG0 dir=inout}
L 7 130 80 150 80 {}
T {PG0} 125 76 0 1 0.2 0.2 {}
B 5 147.5 97.5 152.5 102.5 {name=VPC dir=inout}
L 7 130 100 150 100 {}
T {VPC} 125 96 0 1 0.2 0.2 {}
B 5 147.5 117.5 152.5 122.5 {name=VNC dir=inout}
L 7 130 120 150 120 {}
T {VNC} 125 116 0 1 0.2 0.2 {}
B 5 147.5 137.5 152.5 142.5 {name=RTOP dir=inout}
L 7 130 140 150 140 {}
T {RTOP} 125 136 0 1 0.2 0.2 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=SENSE dir=in}
L 4 -150 -80 -130 -80 {}
T {SENSE} -125 -84 0 0 0.2 0.2 {}
