v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -76.5 -6 0 0 0.3 0.3 {}
T {@name} 135 -92 0 0 0.2 0.2 {}
P 4 5 130 -80 -130 -80 -130 140 130 140 130 -80 {}
B 5 147.5 -72.5 152.5 -67.5 {name=VDDA dir=inout}
L 7 130 -70 150 -70 {}
T {VDDA} 125 -74 0 1 0.2 0.2 {}
B 5 147.5 -52.5 152.5 -47.5 {name=VSS dir=inout}
L 7 130 -50 150 -50 {}
T {VSS} 125 -54 0 1 0.2 0.2 {}
B 5 -152.5 -72.5 -147.5 -67.5 {name=ENA dir=in}
L 4 -150 -70 -130 -70 {}
T {ENA} -125 -74 0 0 0.2 0.2 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=M4 dir=in}
L 4 -150 -50 -130 -50 {}
T {M4} -125 -54 0 0 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=T3DP dir=in}
L 4 -150 -30 -130 -30 {}
T {T3DP} -125 -34 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=T3DN dir=in}
L 4 -150 -10 -130 -10 {}
T {T3DN} -125 -14 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=T2SP dir=in}
L 4 -150 10 -130 10 {}
T {T2SP} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=T2SN dir=in}
L 4 -150 30 -130 30 {}
T {T2SN} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=NGP dir=in}
L 4 -150 50 -130 50 {}
T {NGP} -125 46 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=NGN dir=in}
L 4 -150 70 -130 70 {}
T {NGN} -125 66 0 0 0.2 0.2 {}
B 5 -152.5 87.5 -147.5 92.5 {name=PG0 dir=in}
L 4 -150 90 -130 90 {}
T {PG0} -125 86 0 0 0.2 0.2 {}
B 5 -152.5 107.5 -147.5 112.5 {name=VPC dir=in}
L 4 -150 110 -130 110 {}
T {VPC} -125 106 0 0 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=T4P dir=out}
L 4 130 -30 150 -30 {}
T {T4P} 125 -34 0 1 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=T4N dir=out}
L 4 130 -10 150 -10 {}
T {T4N} 125 -14 0 1 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=E4 dir=out}
L 4 130 10 150 10 {}
T {E4} 125 6 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=E4B dir=out}
L 4 130 30 150 30 {}
T {E4B} 125 26 0 1 0.2 0.2 {}
