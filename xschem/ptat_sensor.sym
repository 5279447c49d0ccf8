v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -67.5 -6 0 0 0.3 0.3 {}
T {@name} 135 -152 0 0 0.2 0.2 {}
P 4 5 130 -140 -130 -140 -130 140 130 140 130 -140 {}
B 5 147.5 -132.5 152.5 -127.5 {name=VDDA dir=inout}
L 7 130 -130 150 -130 {}
T {VDDA} 125 -134 0 1 0.2 0.2 {}
B 5 147.5 -112.5 152.5 -107.5 {name=VSS dir=inout}
L 7 130 -110 150 -110 {}
T {VSS} 125 -114 0 1 0.2 0.2 {}
B 5 -152.5 -132.5 -147.5 -127.5 {name=VREF dir=in}
L 4 -150 -130 -130 -130 {}
T {VREF} -125 -134 0 0 0.2 0.2 {}
B 5 -152.5 -112.5 -147.5 -107.5 {name=ENA dir=in}
L 4 -150 -110 -130 -110 {}
T {ENA} -125 -114 0 0 0.2 0.2 {}
B 5 -152.5 -92.5 -147.5 -87.5 {name=ENAB dir=in}
L 4 -150 -90 -130 -90 {}
T {ENAB} -125 -94 0 0 0.2 0.2 {}
B 5 147.5 -92.5 152.5 -87.5 {name=T1P dir=out}
L 4 130 -90 150 -90 {}
T {T1P} 125 -94 0 1 0.2 0.2 {}
B 5 147.5 -72.5 152.5 -67.5 {name=T1N dir=out}
L 4 130 -70 150 -70 {}
T {T1N} 125 -74 0 1 0.2 0.2 {}
B 5 147.5 -52.5 152.5 -47.5 {name=IC0 dir=out}
L 4 130 -50 150 -50 {}
T {IC0} 125 -54 0 1 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=IBSUM dir=out}
L 4 130 -30 150 -30 {}
T {IBSUM} 125 -34 0 1 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=T1DP dir=out}
L 4 130 -10 150 -10 {}
T {T1DP} 125 -14 0 1 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=T1DN dir=out}
L 4 130 10 150 10 {}
T {T1DN} 125 6 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=NGP dir=inout}
L 7 130 30 150 30 {}
T {NGP} 125 26 0 1 0.2 0.2 {}
B 5 147.5 47.5 152.5 52.5 {name=NGN dir=inout}
L 7 130 50 150 50 {}
T {NGN} 125 46 0 1 0.2 0.2 {}
B 5 147.5 67.5 152.5 72.5 {name=NG0 dir=inout}
L 7 130 70 150 70 {}
T {NG0} 125 66 0 1 0.2 0.2 {}
B 5 147.5 87.5 152.5 92.5 {name=PG0 dir=inout}
L 7 130 90 150 90 {}
T {PG0} 125 86 0 1 0.2 0.2 {}
B 5 147.5 107.5 152.5 112.5 {name=VPC dir=inout}
L 7 130 110 150 110 {}
T {VPC} 125 106 0 1 0.2 0.2 {}
B 5 147.5 127.5 152.5 132.5 {name=VNC dir=inout}
L 7 130 130 150 130 {}
T {VNC} 125 126 0 1 0.2 0.2 {}
