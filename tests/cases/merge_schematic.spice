* merge_schematic.spice  Two-level schematic of a mirror and its load
.subckt mirror VDD VSS IN OUT
XM1 IN IN VSS VSS sg13_hv_nmos w=4u l=2u ng=2 m=1
XM2 OUT IN VSS VSS sg13_hv_nmos w=4u l=2u ng=2 m=2
.ends mirror
.subckt top VDD VSS IN OUT
xmirror VDD VSS IN mid mirror
XM3 OUT bias mid VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XR1 bias VSS VSS rppd w=0.5e-6 l=20e-6 m=1 b=2
.ends top
