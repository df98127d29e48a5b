* twins, extracted by Magic: a unit of 2 fingers and one of 3 on the same nets
.subckt twins d g s vss
X0 d g s vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X1 s g d vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X2 d g s vss sg13_lv_nmos ad=0.5p pd=3u as=0.3p ps=2u w=2u l=0.13u pre_layout=0
X3 d g s vss sg13_lv_nmos ad=0.5p pd=3u as=0.3p ps=2u w=2u l=0.13u pre_layout=0
X4 s g d vss sg13_lv_nmos ad=0.3p pd=2u as=0.5p ps=3u w=2u l=0.13u pre_layout=0
.ends twins
