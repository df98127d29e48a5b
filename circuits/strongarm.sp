* inabsorb comparator: PMOS-input StrongARM latch with an SR latch

.subckt strongarm inp inn clk dec vdd vss

* Clock inverter
* one finger of each device in each half of the layout
XMci_p clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2   ; drives tail and resets, about 30 fF
XMci_n clkb clk vss vss sg13_lv_nmos w=1u l=0.13u ng=2

* Tail, on while clk is high
* A weak tail keeps the input pair near weak inversion, so the pair has more
* gain before the NMOS latch turns on. With a strong tail, 0.4 of the NMOS
* latch's VT offset reached the input. The decision still takes about 3 ns
* at ss_cold.
XMtail tail clkb vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2  ; weak on purpose, one finger a half

* Input pair
XMinp xp inp tail vdd sg13_lv_pmos w=24u l=0.5u ng=8   ; 12 um2, sigma(VT) 0.64 mV each
XMinn xn inn tail vdd sg13_lv_pmos w=24u l=0.5u ng=8   ; same as XMinp

* Cross-coupled inverters
* Each device is four unit fingers, two in each half of the layout, so that
* the latch is in common centroid with the input pair.
* The side whose input is lower charges first and wins, so outn rises
* when inp is above inn.
XMlp_p outp outn xp vdd sg13_lv_pmos w=4u l=0.3u ng=4   ; 0.1 of its VT offset reaches the input
XMlp_n outn outp xn vdd sg13_lv_pmos w=4u l=0.3u ng=4
XMln_p outp outn vss vss sg13_lv_nmos w=2u l=0.3u ng=4   ; 0.1 of its VT offset reaches the input
XMln_n outn outp vss vss sg13_lv_nmos w=2u l=0.3u ng=4

* Reset to VSS while clk is low
XMr_op outp clkb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMr_on outn clkb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMr_xp xp clkb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMr_xn xn clkb vss vss sg13_lv_nmos w=0.5u l=0.13u

* SR latch
* Both latch outputs are low in reset, so the NOR latch holds DEC until the
* next evaluation.
XMq_p1 q1 outp vdd vdd sg13_lv_pmos w=1u l=0.13u   ; NOR(outp, qb), stacked PMOS at 2x
XMq_p2 q qb q1 vdd sg13_lv_pmos w=1u l=0.13u
XMq_n1 q outp vss vss sg13_lv_nmos w=0.3u l=0.13u
XMq_n2 q qb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMqb_p1 qb1 outn vdd vdd sg13_lv_pmos w=1u l=0.13u   ; NOR(outn, q)
XMqb_p2 qb q qb1 vdd sg13_lv_pmos w=1u l=0.13u
XMqb_n1 qb outn vss vss sg13_lv_nmos w=0.3u l=0.13u
XMqb_n2 qb q vss vss sg13_lv_nmos w=0.3u l=0.13u

* Output buffer
XMo_p dec qb vdd vdd sg13_lv_pmos w=1u l=0.13u   ; small load on the latch
XMo_n dec qb vss vss sg13_lv_nmos w=0.5u l=0.13u

.ends strongarm
