v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -67.5 -6 0 0 0.3 0.3 {}
T {@name} 135 -132 0 0 0.2 0.2 {}
P 4 5 130 -120 -130 -120 -130 120 130 120 130 -120 {}
B 5 147.5 -112.5 152.5 -107.5 {name=VDDA dir=inout}
L 7 130 -110 150 -110 {}
T {VDDA} 125 -114 0 1 0.2 0.2 {}
B 5 147.5 -92.5 152.5 -87.5 {name=VSS dir=inout}
L 7 130 -90 150 -90 {}
T {VSS} 125 -94 0 1 0.2 0.2 {}
B 5 -152.5 -112.5 -147.5 -107.5 {name=M4 dir=in}
L 4 -150 -110 -130 -110 {}
T {M4} -125 -114 0 0 0.2 0.2 {}
B 5 -152.5 -92.5 -147.5 -87.5 {name=B9 dir=in}
L 4 -150 -90 -130 -90 {}
T {B9} -125 -94 0 0 0.2 0.2 {}
B 5 -152.5 -72.5 -147.5 -67.5 {name=B8 dir=in}
L 4 -150 -70 -130 -70 {}
T {B8} -125 -74 0 0 0.2 0.2 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=B7 dir=in}
L 4 -150 -50 -130 -50 {}
T {B7} -125 -54 0 0 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=B6 dir=in}
L 4 -150 -30 -130 -30 {}
T {B6} -125 -34 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=B5 dir=in}
L 4 -150 -10 -130 -10 {}
T {B5} -125 -14 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=B4 dir=in}
L 4 -150 10 -130 10 {}
T {B4} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=B3 dir=in}
L 4 -150 30 -130 30 {}
T {B3} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=B2 dir=in}
L 4 -150 50 -130 50 {}
T {B2} -125 46 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=B1 dir=in}
L 4 -150 70 -130 70 {}
T {B1} -125 66 0 0 0.2 0.2 {}
B 5 -152.5 87.5 -147.5 92.5 {name=B0 dir=in}
L 4 -150 90 -130 90 {}
T {B0} -125 86 0 0 0.2 0.2 {}
B 5 147.5 -72.5 152.5 -67.5 {name=G9 dir=out}
L 7 130 -70 150 -70 {}
T {G9} 125 -74 0 1 0.2 0.2 {}
B 5 147.5 -52.5 152.5 -47.5 {name=G8 dir=out}
L 7 130 -50 150 -50 {}
T {G8} 125 -54 0 1 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=G7 dir=out}
L 7 130 -30 150 -30 {}
T {G7} 125 -34 0 1 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=G6 dir=out}
L 7 130 -10 150 -10 {}
T {G6} 125 -14 0 1 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=G5 dir=out}
L 7 130 10 150 10 {}
T {G5} 125 6 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=G4 dir=out}
L 7 130 30 150 30 {}
T {G4} 125 26 0 1 0.2 0.2 {}
B 5 147.5 47.5 152.5 52.5 {name=G3 dir=out}
L 7 130 50 150 50 {}
T {G3} 125 46 0 1 0.2 0.2 {}
B 5 147.5 67.5 152.5 72.5 {name=G2 dir=out}
L 7 130 70 150 70 {}
T {G2} 125 66 0 1 0.2 0.2 {}
B 5 147.5 87.5 152.5 92.5 {name=G1 dir=out}
L 7 130 90 150 90 {}
T {G1} 125 86 0 1 0.2 0.2 {}
B 5 147.5 107.5 152.5 112.5 {name=G0 dir=out}
L 7 130 110 150 110 {}
T {G0} 125 106 0 1 0.2 0.2 {}
