* hand-made deck with no bipolar
xm1 a b 0 0 sg13_hv_nmos w=1u l=1u
.end
