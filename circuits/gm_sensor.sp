* inabsorb gm sensor: PMOS mirror comparing R1 with R2, Rs and power-down

.subckt gm_sensor r1d r2d r2s cmp_p cmp_n sense_en sense_en_b vdd vss

* Source degeneration of R2
* 52 ohm at tt for 48 units of R2. The gm target sits 18% below the 43 ohm of
* the first cut, so that a best-case rppd at 105 C and 1.08 V asks for about
* 8 mA a side, which the pair and cascode carry with 50 mV to spare.
XRs r2s vss vss rppd w=15u l=2.75u

* Header
* 24 fingers of 30 um: the gate is a static enable, so only the strips set the
* finger. A wider finger would put more than the 0.36 mA of a Metal1 strip on
* the layout's strips at 8.4 mA.
XMsw vs sense_en_b vdd vdd sg13_lv_pmos w=720u l=0.13u ng=24  ; about 20 mV at 6.5 mA, ss_hot
XMoff vs sense_en_b vss vss sg13_lv_nmos w=0.5u l=0.13u        ; defines the mirror when off

* Mirror diode on R1, 48 instances, because the kit draws the length of each
* instance once (2 nm at 1 sigma) and 12 units put the ratio 4.9% out at 3 sigma.
* A longer L averages better, but its VSG moves the calibrated codes at ss_hot_bcs
* and ss_cold_hv, so L is 0.14 um and the width holds both codes.
XMd_1 r1d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u  ; 307 um in all, VSG 0.61 V at 2.7 mA at ss_hot
XMd_2 r1d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMd_3 r1d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMd_4 r1d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMd_5 r1d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMd_6 r1d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMd_7 r1d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMd_8 r1d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMd_9 r1d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMd_10 r1d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMd_11 r1d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMd_12 r1d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMd_13 r1d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMd_14 r1d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMd_15 r1d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMd_16 r1d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMd_17 r1d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMd_18 r1d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMd_19 r1d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMd_20 r1d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMd_21 r1d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMd_22 r1d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMd_23 r1d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMd_24 r1d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMd_25 r1d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMd_26 r1d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMd_27 r1d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMd_28 r1d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMd_29 r1d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMd_30 r1d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMd_31 r1d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMd_32 r1d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMd_33 r1d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMd_34 r1d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMd_35 r1d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMd_36 r1d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMd_37 r1d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMd_38 r1d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMd_39 r1d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMd_40 r1d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMd_41 r1d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMd_42 r1d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMd_43 r1d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMd_44 r1d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMd_45 r1d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMd_46 r1d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMd_47 r1d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMd_48 r1d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u

* Mirror output on R2
XMm_1 r2d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u  ; same as the diode
XMm_2 r2d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMm_3 r2d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMm_4 r2d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMm_5 r2d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMm_6 r2d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMm_7 r2d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMm_8 r2d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMm_9 r2d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMm_10 r2d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMm_11 r2d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMm_12 r2d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMm_13 r2d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMm_14 r2d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMm_15 r2d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMm_16 r2d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMm_17 r2d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMm_18 r2d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMm_19 r2d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMm_20 r2d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMm_21 r2d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMm_22 r2d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMm_23 r2d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMm_24 r2d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMm_25 r2d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMm_26 r2d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMm_27 r2d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMm_28 r2d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMm_29 r2d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMm_30 r2d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMm_31 r2d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMm_32 r2d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMm_33 r2d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMm_34 r2d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMm_35 r2d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMm_36 r2d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMm_37 r2d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMm_38 r2d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMm_39 r2d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMm_40 r2d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMm_41 r2d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMm_42 r2d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMm_43 r2d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMm_44 r2d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMm_45 r2d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMm_46 r2d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMm_47 r2d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u
XMm_48 r2d r1d vs vdd sg13_lv_pmos w=6.4u l=0.14u

* Comparator feed
* R2's drain is a high-impedance node and R1's is a diode, so the StrongARM
* kickback would land unequally on the two inputs (about 10 mV of offset).
* The RC filter makes both inputs look like the same 1 pF at the decision.
XRip r2d cmp_p vss rppd w=0.5u l=2u  ; about 1 kohm, 1 ns with XCp
XRin r1d cmp_n vss rppd w=0.5u l=2u  ; same as XRip
XCp cmp_p vss cap_cmim w=26u l=26u   ; 1 pF, kickback offset below 1 mV
XCn cmp_n vss cap_cmim w=26u l=26u   ; same as XCp

.ends gm_sensor
