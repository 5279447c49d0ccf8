v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -67.5 -6 0 0 0.3 0.3 {}
T {@name} 135 -122 0 0 0.2 0.2 {}
P 4 5 130 -110 -130 -110 -130 110 130 110 130 -110 {}
B 5 147.5 -102.5 152.5 -97.5 {name=VDDA dir=inout}
L 7 130 -100 150 -100 {}
T {VDDA} 125 -104 0 1 0.2 0.2 {}
B 5 147.5 -82.5 152.5 -77.5 {name=VSS dir=inout}
L 7 130 -80 150 -80 {}
T {VSS} 125 -84 0 1 0.2 0.2 {}
B 5 -152.5 -102.5 -147.5 -97.5 {name=IN dir=in}
L 4 -150 -100 -130 -100 {}
T {IN} -125 -104 0 0 0.2 0.2 {}
B 5 147.5 -62.5 152.5 -57.5 {name=SUM dir=inout}
L 7 130 -60 150 -60 {}
T {SUM} 125 -64 0 1 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=DUMP dir=inout}
L 7 130 -40 150 -40 {}
T {DUMP} 125 -44 0 1 0.2 0.2 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=B9 dir=in}
L 4 -150 -80 -130 -80 {}
T {B9} -125 -84 0 0 0.2 0.2 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=B8 dir=in}
L 4 -150 -60 -130 -60 {}
T {B8} -125 -64 0 0 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=B7 dir=in}
L 4 -150 -40 -130 -40 {}
T {B7} -125 -44 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=B6 dir=in}
L 4 -150 -20 -130 -20 {}
T {B6} -125 -24 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=B5 dir=in}
L 4 -150 0 -130 0 {}
T {B5} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=B4 dir=in}
L 4 -150 20 -130 20 {}
T {B4} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=B3 dir=in}
L 4 -150 40 -130 40 {}
T {B3} -125 36 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=B2 dir=in}
L 4 -150 60 -130 60 {}
T {B2} -125 56 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=B1 dir=in}
L 4 -150 80 -130 80 {}
T {B1} -125 76 0 0 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=B0 dir=in}
L 4 -150 100 -130 100 {}
T {B0} -125 96 0 0 0.2 0.2 {}
