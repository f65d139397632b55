* three fingers of one device, one on another drain, one of another width
.subckt case d g s vss
X0 d g s vss sg13_lv_nmos ad=0.475p pd=2.88u as=0.19p ps=0.9u w=2.5u l=0.26u pre_layout=0
X1 d g s vss sg13_lv_nmos ad=0.19p pd=0.9u as=0.19p ps=0.9u w=2.5u l=0.26u pre_layout=0
X2 d g s vss sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.26u pre_layout=0
X3 b g s vss sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.26u pre_layout=0
X4 d g s vss sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=5u l=0.26u pre_layout=0
C0 d vss 1.5e-15
.ends
