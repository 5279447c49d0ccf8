* two levels with three npn13G2
.subckt core b e
xq3 c b e 0 npn13G2 Nx=1
xm1 c c vdda vdda sg13_hv_pmos w=1u l=1u
.ends core
.subckt top VDDA BIAS OUT
xq1 q1c q1b q1e 0 npn13G2 Nx=1
+ dtemp=0
xq2 q2c q1b 0 0 npn13G2
xcore BIAS q1e core
r1 q1e 0 1k
.ends top
