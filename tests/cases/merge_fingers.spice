* fingers for layout/merge_fingers.py, written for its test
.subckt cell a b g vdd vss
X0 a g b vss sg13_lv_nmos ad=1p pd=3u as=2p ps=5u w=1u l=1u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=4p pd=9u as=8p ps=11u w=1u l=1u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=1p pd=3u as=2p ps=5u w=1u l=1u pre_layout=0
X3 a g b vss sg13_lv_nmos ad=1p pd=3u as=2p ps=5u w=2u l=1u pre_layout=0
X4 a b g vdd sg13_lv_pmos ad=1p pd=3u as=1p ps=3u w=1u l=0.5u pre_layout=0
X5 vss vss vss vss sg13_lv_nmos ad=0.17p pd=1.68u as=1.6737n ps=9.28372m w=0.5u l=0.13u pre_layout=0
X6 a g b vss sg13_lv_pmos ad=1p pd=3u as=2p ps=5u w=1u l=1u pre_layout=0
X7 a vss rhigh w=0.5u l=10u
Cw0 a b 1.5e-15
.ends
