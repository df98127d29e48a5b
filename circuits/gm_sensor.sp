* inabsorb gm sensor: PMOS mirror comparing R1 with R2, Rs and power-down

.subckt gm_sensor r1d r2d r2s cmp_p cmp_n sense_en sense_en_b vdd vss

* Source degeneration of R2
* 52 ohm at tt for 48 units of R2. The gm target sits 18% below the 43 ohm of
* the first cut, so that a best-case rppd at 105 C and 1.08 V asks for about
* 8 mA a side, which the pair and cascode carry with 50 mV to spare.
XRs r2s vss vss rppd w=15u l=2.75u

* Header
* 24 fingers of 30 um: the gate is a static enable, and the extraction simulates
* every finger as a device of its own. A wider finger would put more than the
* 0.36 mA of a Metal1 strip on the layout's strips at 8.4 mA.
XMsw vs sense_en_b vdd vdd sg13_lv_pmos w=720u l=0.13u ng=24  ; about 20 mV at 6.5 mA, ss_hot
XMoff vs sense_en_b vss vss sg13_lv_nmos w=0.5u l=0.13u        ; defines the mirror when off

* Mirror diode on R1, twelve instances so that the length draws average. The
* kit draws the length of every extracted finger on its own, so fewer than four
* fingers of 6 um a unit leave too few draws to average.
XMd_1 r1d r1d vs vdd sg13_lv_pmos w=24u l=0.13u ng=4  ; 288 um in all, VSG 0.6 V at 2.7 mA at ss_hot
XMd_2 r1d r1d vs vdd sg13_lv_pmos w=24u l=0.13u ng=4
XMd_3 r1d r1d vs vdd sg13_lv_pmos w=24u l=0.13u ng=4
XMd_4 r1d r1d vs vdd sg13_lv_pmos w=24u l=0.13u ng=4
XMd_5 r1d r1d vs vdd sg13_lv_pmos w=24u l=0.13u ng=4
XMd_6 r1d r1d vs vdd sg13_lv_pmos w=24u l=0.13u ng=4
XMd_7 r1d r1d vs vdd sg13_lv_pmos w=24u l=0.13u ng=4
XMd_8 r1d r1d vs vdd sg13_lv_pmos w=24u l=0.13u ng=4
XMd_9 r1d r1d vs vdd sg13_lv_pmos w=24u l=0.13u ng=4
XMd_10 r1d r1d vs vdd sg13_lv_pmos w=24u l=0.13u ng=4
XMd_11 r1d r1d vs vdd sg13_lv_pmos w=24u l=0.13u ng=4
XMd_12 r1d r1d vs vdd sg13_lv_pmos w=24u l=0.13u ng=4

* Mirror output on R2
XMm_1 r2d r1d vs vdd sg13_lv_pmos w=24u l=0.13u ng=4  ; same as the diode
XMm_2 r2d r1d vs vdd sg13_lv_pmos w=24u l=0.13u ng=4
XMm_3 r2d r1d vs vdd sg13_lv_pmos w=24u l=0.13u ng=4
XMm_4 r2d r1d vs vdd sg13_lv_pmos w=24u l=0.13u ng=4
XMm_5 r2d r1d vs vdd sg13_lv_pmos w=24u l=0.13u ng=4
XMm_6 r2d r1d vs vdd sg13_lv_pmos w=24u l=0.13u ng=4
XMm_7 r2d r1d vs vdd sg13_lv_pmos w=24u l=0.13u ng=4
XMm_8 r2d r1d vs vdd sg13_lv_pmos w=24u l=0.13u ng=4
XMm_9 r2d r1d vs vdd sg13_lv_pmos w=24u l=0.13u ng=4
XMm_10 r2d r1d vs vdd sg13_lv_pmos w=24u l=0.13u ng=4
XMm_11 r2d r1d vs vdd sg13_lv_pmos w=24u l=0.13u ng=4
XMm_12 r2d r1d vs vdd sg13_lv_pmos w=24u l=0.13u ng=4

* Comparator feed
* R2's drain is a high-impedance node and R1's is a diode, so the StrongARM
* kickback would land unequally on the two inputs (about 10 mV of offset).
* The RC filter makes both inputs look like the same 1 pF at the decision.
XRip r2d cmp_p vss rppd w=0.5u l=2u  ; about 1 kohm, 1 ns with XCp
XRin r1d cmp_n vss rppd w=0.5u l=2u  ; same as XRip
XCp cmp_p vss cap_cmim w=26u l=26u   ; 1 pF, kickback offset below 1 mV
XCn cmp_n vss cap_cmim w=26u l=26u   ; same as XCp

.ends gm_sensor
