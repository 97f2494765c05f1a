* four fingers of one pair device, one of them written source first, and a lone gate
.subckt cell tp tn vdd well vss
X1 tp tn vdd well sg13_lv_pmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.15u pre_layout=0
X2 tp tn vdd well sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.15u pre_layout=0
X3 vdd tn tp well sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.15u pre_layout=0
X4 vdd tn tp well sg13_lv_pmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.15u pre_layout=0
X5 tn tp vss vss sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.25u pre_layout=0
X6 tp well cap_cmim l=12.8u w=12.8u
Cw0 tp tn 1.5e-15
.ends cell
