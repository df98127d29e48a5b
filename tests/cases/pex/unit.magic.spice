* unit, extracted by Magic
.subckt unit d g s vss
X0 s g d vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X1 d g s vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 vss vss vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=0.13u pre_layout=0
X3 vss vss vss rppd l=1.6u w=2u
X4 d vss cap_cmim l=9u w=9u
Cw0 d g 1.5e-15
Cw1 g vss 2.25e-15
.ends unit
