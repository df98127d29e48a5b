* cascode, extracted by Magic
.subckt cascode dp xdp vdd vss
X0 dp vdd xdp vss sg13_lv_nmos ad=7.14p pd=42.68u as=3.99p ps=21.38u w=21u l=0.13u pre_layout=0 rfmode=1
X1 xdp vdd dp vss sg13_lv_nmos ad=3.99p pd=21.38u as=3.99p ps=21.38u w=21u l=0.13u pre_layout=0 rfmode=1
X2 xdp vdd dp vss sg13_lv_nmos ad=3.99p pd=21.38u as=3.99p ps=21.38u w=21u l=0.13u pre_layout=0 rfmode=1
X3 dp vdd xdp vss sg13_lv_nmos ad=3.99p pd=21.38u as=3.99p ps=21.38u w=21u l=0.13u pre_layout=0 rfmode=1
X4 xdp vdd dp vss sg13_lv_nmos ad=3.99p pd=21.38u as=7.14p ps=42.68u w=21u l=0.13u pre_layout=0 rfmode=1
X5 dp vdd xdp vss sg13_lv_nmos ad=3.99p pd=21.38u as=3.99p ps=21.38u w=21u l=0.13u pre_layout=0 rfmode=1
X6 xdp vdd dp vss sg13_lv_nmos ad=3.99p pd=21.38u as=3.99p ps=21.38u w=21u l=0.13u pre_layout=0 rfmode=1
X7 dp vdd xdp vss sg13_lv_nmos ad=3.99p pd=21.38u as=3.99p ps=21.38u w=21u l=0.13u pre_layout=0 rfmode=1
X8 xdp vdd dp vss sg13_lv_nmos ad=3.99p pd=21.38u as=3.99p ps=21.38u w=21u l=0.13u pre_layout=0 rfmode=1
X9 dp vdd xdp vss sg13_lv_nmos ad=3.99p pd=21.38u as=3.99p ps=21.38u w=21u l=0.13u pre_layout=0 rfmode=1
Cw0 dp xdp 4.98221e-14
.ends cascode
