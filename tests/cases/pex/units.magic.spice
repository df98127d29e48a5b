* units, extracted by Magic: two units of 2 fingers on the same nets
.subckt units d g s vss
X0 s g d vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0 rfmode=1
X1 d g s vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0 rfmode=1
X2 d g s vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0 rfmode=1
X3 s g d vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0 rfmode=1
.ends units
