* merge_extracted_narrow.spice  One mirror finger drawn at half its width
.subckt top VDD VSS IN OUT
X0 VSS VSS VSS rppd l=20u w=0.5u
X1 IN IN VSS VSS sg13_hv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=2u pre_layout=0
X2 VSS IN IN VSS sg13_hv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=2u pre_layout=0
X3 mid IN VSS VSS sg13_hv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=2u pre_layout=0
X4 VSS IN mid VSS sg13_hv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=2u pre_layout=0
X5 mid IN VSS VSS sg13_hv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=2u pre_layout=0
X6 VSS IN mid VSS sg13_hv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=1u
+ l=2u pre_layout=0
X7 OUT bias mid VSS sg13_hv_nmos ad=0.3p pd=2u as=0.3p ps=2u w=1u l=1u pre_layout=0
X8 bias VSS VSS rppd l=20u w=0.5u b=2 ps=0.18u
X9 VSS VSS VSS VSS npn13g2 nx=1
Cw0 IN VSS 1.5e-15
Cw1 mid VSS 2.5e-15
Rfloat0 net_1 0 1e15
.ends top
