* inabsorb core: gain pair, bias diode, replica branches and DAC units

.subckt core gp gn dp dn sp sn vs r1d r2d r2s nbias dac_base dac0 dac1 dac2 dac3 dac4 vss

* Every unit is its own instance, because copies made with m share one
* mismatch draw. The gain-stage unit is 4 um at L = 0.13 um (two fingers).
* The pair carries the RF card. Two fingers keep its gate charge within 3% of
* the extraction, which splits every finger into a device of its own.

* M1a, 35 units: 140 um, about 8.4 mA at gm/Id 6.8
XM1a_1 dp gp sp vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM1a_2 dp gp sp vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM1a_3 dp gp sp vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM1a_4 dp gp sp vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM1a_5 dp gp sp vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM1a_6 dp gp sp vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM1a_7 dp gp sp vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM1a_8 dp gp sp vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM1a_9 dp gp sp vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM1a_10 dp gp sp vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM1a_11 dp gp sp vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM1a_12 dp gp sp vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM1a_13 dp gp sp vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM1a_14 dp gp sp vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM1a_15 dp gp sp vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM1a_16 dp gp sp vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM1a_17 dp gp sp vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM1a_18 dp gp sp vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM1a_19 dp gp sp vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM1a_20 dp gp sp vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM1a_21 dp gp sp vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM1a_22 dp gp sp vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM1a_23 dp gp sp vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM1a_24 dp gp sp vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM1a_25 dp gp sp vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM1a_26 dp gp sp vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM1a_27 dp gp sp vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM1a_28 dp gp sp vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM1a_29 dp gp sp vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM1a_30 dp gp sp vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM1a_31 dp gp sp vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM1a_32 dp gp sp vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM1a_33 dp gp sp vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM1a_34 dp gp sp vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM1a_35 dp gp sp vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1

* M1b, 35 units
XM1b_1 dn gn sn vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM1b_2 dn gn sn vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM1b_3 dn gn sn vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM1b_4 dn gn sn vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM1b_5 dn gn sn vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM1b_6 dn gn sn vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM1b_7 dn gn sn vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM1b_8 dn gn sn vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM1b_9 dn gn sn vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM1b_10 dn gn sn vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM1b_11 dn gn sn vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM1b_12 dn gn sn vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM1b_13 dn gn sn vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM1b_14 dn gn sn vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM1b_15 dn gn sn vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM1b_16 dn gn sn vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM1b_17 dn gn sn vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM1b_18 dn gn sn vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM1b_19 dn gn sn vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM1b_20 dn gn sn vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM1b_21 dn gn sn vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM1b_22 dn gn sn vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM1b_23 dn gn sn vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM1b_24 dn gn sn vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM1b_25 dn gn sn vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM1b_26 dn gn sn vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM1b_27 dn gn sn vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM1b_28 dn gn sn vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM1b_29 dn gn sn vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM1b_30 dn gn sn vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM1b_31 dn gn sn vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM1b_32 dn gn sn vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM1b_33 dn gn sn vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM1b_34 dn gn sn vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM1b_35 dn gn sn vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1

* Mb, 2 units on vs with the replicas: gm about 3 mS, so vs settles within
* a nanosecond of each code step
XMb_1 vs vs vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMb_2 vs vs vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* R1, 12 units: W_M1/2.9 at the pair's current density, so its mismatch
* sets no more than 3% of the pair-to-replica ratio at 3 sigma
XR1_1 r1d vs vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XR1_2 r1d vs vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XR1_3 r1d vs vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XR1_4 r1d vs vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XR1_5 r1d vs vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XR1_6 r1d vs vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XR1_7 r1d vs vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XR1_8 r1d vs vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XR1_9 r1d vs vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XR1_10 r1d vs vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XR1_11 r1d vs vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XR1_12 r1d vs vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* R2, 48 units: K = 4 times R1, degenerated by Rs in the sensor
XR2_1 r2d vs r2s vss sg13_lv_nmos w=4u l=0.13u ng=2
XR2_2 r2d vs r2s vss sg13_lv_nmos w=4u l=0.13u ng=2
XR2_3 r2d vs r2s vss sg13_lv_nmos w=4u l=0.13u ng=2
XR2_4 r2d vs r2s vss sg13_lv_nmos w=4u l=0.13u ng=2
XR2_5 r2d vs r2s vss sg13_lv_nmos w=4u l=0.13u ng=2
XR2_6 r2d vs r2s vss sg13_lv_nmos w=4u l=0.13u ng=2
XR2_7 r2d vs r2s vss sg13_lv_nmos w=4u l=0.13u ng=2
XR2_8 r2d vs r2s vss sg13_lv_nmos w=4u l=0.13u ng=2
XR2_9 r2d vs r2s vss sg13_lv_nmos w=4u l=0.13u ng=2
XR2_10 r2d vs r2s vss sg13_lv_nmos w=4u l=0.13u ng=2
XR2_11 r2d vs r2s vss sg13_lv_nmos w=4u l=0.13u ng=2
XR2_12 r2d vs r2s vss sg13_lv_nmos w=4u l=0.13u ng=2
XR2_13 r2d vs r2s vss sg13_lv_nmos w=4u l=0.13u ng=2
XR2_14 r2d vs r2s vss sg13_lv_nmos w=4u l=0.13u ng=2
XR2_15 r2d vs r2s vss sg13_lv_nmos w=4u l=0.13u ng=2
XR2_16 r2d vs r2s vss sg13_lv_nmos w=4u l=0.13u ng=2
XR2_17 r2d vs r2s vss sg13_lv_nmos w=4u l=0.13u ng=2
XR2_18 r2d vs r2s vss sg13_lv_nmos w=4u l=0.13u ng=2
XR2_19 r2d vs r2s vss sg13_lv_nmos w=4u l=0.13u ng=2
XR2_20 r2d vs r2s vss sg13_lv_nmos w=4u l=0.13u ng=2
XR2_21 r2d vs r2s vss sg13_lv_nmos w=4u l=0.13u ng=2
XR2_22 r2d vs r2s vss sg13_lv_nmos w=4u l=0.13u ng=2
XR2_23 r2d vs r2s vss sg13_lv_nmos w=4u l=0.13u ng=2
XR2_24 r2d vs r2s vss sg13_lv_nmos w=4u l=0.13u ng=2
XR2_25 r2d vs r2s vss sg13_lv_nmos w=4u l=0.13u ng=2
XR2_26 r2d vs r2s vss sg13_lv_nmos w=4u l=0.13u ng=2
XR2_27 r2d vs r2s vss sg13_lv_nmos w=4u l=0.13u ng=2
XR2_28 r2d vs r2s vss sg13_lv_nmos w=4u l=0.13u ng=2
XR2_29 r2d vs r2s vss sg13_lv_nmos w=4u l=0.13u ng=2
XR2_30 r2d vs r2s vss sg13_lv_nmos w=4u l=0.13u ng=2
XR2_31 r2d vs r2s vss sg13_lv_nmos w=4u l=0.13u ng=2
XR2_32 r2d vs r2s vss sg13_lv_nmos w=4u l=0.13u ng=2
XR2_33 r2d vs r2s vss sg13_lv_nmos w=4u l=0.13u ng=2
XR2_34 r2d vs r2s vss sg13_lv_nmos w=4u l=0.13u ng=2
XR2_35 r2d vs r2s vss sg13_lv_nmos w=4u l=0.13u ng=2
XR2_36 r2d vs r2s vss sg13_lv_nmos w=4u l=0.13u ng=2
XR2_37 r2d vs r2s vss sg13_lv_nmos w=4u l=0.13u ng=2
XR2_38 r2d vs r2s vss sg13_lv_nmos w=4u l=0.13u ng=2
XR2_39 r2d vs r2s vss sg13_lv_nmos w=4u l=0.13u ng=2
XR2_40 r2d vs r2s vss sg13_lv_nmos w=4u l=0.13u ng=2
XR2_41 r2d vs r2s vss sg13_lv_nmos w=4u l=0.13u ng=2
XR2_42 r2d vs r2s vss sg13_lv_nmos w=4u l=0.13u ng=2
XR2_43 r2d vs r2s vss sg13_lv_nmos w=4u l=0.13u ng=2
XR2_44 r2d vs r2s vss sg13_lv_nmos w=4u l=0.13u ng=2
XR2_45 r2d vs r2s vss sg13_lv_nmos w=4u l=0.13u ng=2
XR2_46 r2d vs r2s vss sg13_lv_nmos w=4u l=0.13u ng=2
XR2_47 r2d vs r2s vss sg13_lv_nmos w=4u l=0.13u ng=2
XR2_48 r2d vs r2s vss sg13_lv_nmos w=4u l=0.13u ng=2

* DAC units, 2u/4u: Iu = IREF/27 in weak inversion, sigma(Iu) near 3 % by the kit Avt
* base, 6 units
XMu_base_1 dac_base nbias vss vss sg13_lv_nmos w=2u l=4u ng=1
XMu_base_2 dac_base nbias vss vss sg13_lv_nmos w=2u l=4u ng=1
XMu_base_3 dac_base nbias vss vss sg13_lv_nmos w=2u l=4u ng=1
XMu_base_4 dac_base nbias vss vss sg13_lv_nmos w=2u l=4u ng=1
XMu_base_5 dac_base nbias vss vss sg13_lv_nmos w=2u l=4u ng=1
XMu_base_6 dac_base nbias vss vss sg13_lv_nmos w=2u l=4u ng=1
* bit 0, 1 unit
XMu_b0_1 dac0 nbias vss vss sg13_lv_nmos w=2u l=4u ng=1
* bit 1, 2 units
XMu_b1_1 dac1 nbias vss vss sg13_lv_nmos w=2u l=4u ng=1
XMu_b1_2 dac1 nbias vss vss sg13_lv_nmos w=2u l=4u ng=1
* bit 2, 4 units
XMu_b2_1 dac2 nbias vss vss sg13_lv_nmos w=2u l=4u ng=1
XMu_b2_2 dac2 nbias vss vss sg13_lv_nmos w=2u l=4u ng=1
XMu_b2_3 dac2 nbias vss vss sg13_lv_nmos w=2u l=4u ng=1
XMu_b2_4 dac2 nbias vss vss sg13_lv_nmos w=2u l=4u ng=1
* bit 3, 8 units
XMu_b3_1 dac3 nbias vss vss sg13_lv_nmos w=2u l=4u ng=1
XMu_b3_2 dac3 nbias vss vss sg13_lv_nmos w=2u l=4u ng=1
XMu_b3_3 dac3 nbias vss vss sg13_lv_nmos w=2u l=4u ng=1
XMu_b3_4 dac3 nbias vss vss sg13_lv_nmos w=2u l=4u ng=1
XMu_b3_5 dac3 nbias vss vss sg13_lv_nmos w=2u l=4u ng=1
XMu_b3_6 dac3 nbias vss vss sg13_lv_nmos w=2u l=4u ng=1
XMu_b3_7 dac3 nbias vss vss sg13_lv_nmos w=2u l=4u ng=1
XMu_b3_8 dac3 nbias vss vss sg13_lv_nmos w=2u l=4u ng=1
* bit 4, 16 units
XMu_b4_1 dac4 nbias vss vss sg13_lv_nmos w=2u l=4u ng=1
XMu_b4_2 dac4 nbias vss vss sg13_lv_nmos w=2u l=4u ng=1
XMu_b4_3 dac4 nbias vss vss sg13_lv_nmos w=2u l=4u ng=1
XMu_b4_4 dac4 nbias vss vss sg13_lv_nmos w=2u l=4u ng=1
XMu_b4_5 dac4 nbias vss vss sg13_lv_nmos w=2u l=4u ng=1
XMu_b4_6 dac4 nbias vss vss sg13_lv_nmos w=2u l=4u ng=1
XMu_b4_7 dac4 nbias vss vss sg13_lv_nmos w=2u l=4u ng=1
XMu_b4_8 dac4 nbias vss vss sg13_lv_nmos w=2u l=4u ng=1
XMu_b4_9 dac4 nbias vss vss sg13_lv_nmos w=2u l=4u ng=1
XMu_b4_10 dac4 nbias vss vss sg13_lv_nmos w=2u l=4u ng=1
XMu_b4_11 dac4 nbias vss vss sg13_lv_nmos w=2u l=4u ng=1
XMu_b4_12 dac4 nbias vss vss sg13_lv_nmos w=2u l=4u ng=1
XMu_b4_13 dac4 nbias vss vss sg13_lv_nmos w=2u l=4u ng=1
XMu_b4_14 dac4 nbias vss vss sg13_lv_nmos w=2u l=4u ng=1
XMu_b4_15 dac4 nbias vss vss sg13_lv_nmos w=2u l=4u ng=1
XMu_b4_16 dac4 nbias vss vss sg13_lv_nmos w=2u l=4u ng=1

.ends core
