* inabsorb bias DAC: IREF diode, cascodes and switches, PMOS mirror into Mb, VB isolation

.subckt bias_dac iref vs vb done dac_base dac0 dac1 dac2 dac3 dac4
+ code0 code1 code2 code3 code4 code0_b code1_b code2_b code3_b code4_b
+ en_a en_a_b vdd vss

* IREF diode
* The DAC units in core take their gates from the pin node itself, so the pin
* sits at one NMOS diode voltage and nbias is the iref net.
XMref iref iref vss vss sg13_lv_nmos w=54u l=4u ng=27  ; 27 DAC units, Iu = IREF/27

* Cascode gate bias
* vcas is one cascode VGS plus Ix*Rb. The rppd drop sets the DAC units' VDS and
* holds it over temperature better than a VGS difference would.
XMxn xb iref xs vss sg13_lv_nmos w=8u l=4u ng=4       ; 4 DAC units, Ix = 4 Iu
XMxe xs en_a vss vss sg13_lv_nmos w=1u l=0.13u         ; enable, a few mV at 7 uA
XMpx xb xb vdd vdd sg13_lv_pmos w=8u l=1u ng=2         ; long L for a 1:1 copy, wide for 100 mV at ss_hot (57 mV with IREF 10% high)
XMpy vcas xb vdd vdd sg13_lv_pmos w=8u l=1u ng=2       ; same as Mpx
XMcb vcas vcas cb vss sg13_lv_nmos w=4u l=0.3u ng=2    ; cascode density at 4 Iu, the cascodes' 2 um finger
* Ix*Rb sets the units' VDS, and it moves with IREF and the rppd corner alike, so
* it is 0.36 V nominal to leave 50 mV at IREF 45 uA with a best-case rppd
* Rb is two straight segments in series. Each is 0.13 um shorter than half of
* 95 um, which takes back the second pair of head resistances (2 x 70 ohm).
XRb_1 cb rbm vss rppd w=0.5u l=47.37u                  ; 48 kohm with XRb_2
XRb_2 rbm vss vss rppd w=0.5u l=47.37u
XMco vcas en_a_b vss vss sg13_lv_nmos w=0.5u l=0.13u   ; holds vcas low when off

* Cascodes, one per group, 1 um per unit current in 2 um fingers (Mc0 in one
* of 1 um), so the current density stays that of Mcb
XMc_base sum vcas dac_base vss sg13_lv_nmos w=6u l=0.3u ng=3    ; 6 units
XMc0 sum cas0 dac0 vss sg13_lv_nmos w=1u l=0.3u ng=1            ; 1 unit
XMc1 sum cas1 dac1 vss sg13_lv_nmos w=2u l=0.3u ng=1            ; 2 units
XMc2 sum cas2 dac2 vss sg13_lv_nmos w=4u l=0.3u ng=2            ; 4 units
XMc3 sum cas3 dac3 vss sg13_lv_nmos w=8u l=0.3u ng=4            ; 8 units
XMc4 sum cas4 dac4 vss sg13_lv_nmos w=16u l=0.3u ng=8           ; 16 units

* Bit switches
* Each bit switches its cascode gate between vcas and VSS, so no switch sits in
* the current path and the unit gates stay quiet.
XMt0n cas0 code0 vcas vss sg13_lv_nmos w=0.5u l=0.13u    ; gate charge only
XMt0p cas0 code0_b vcas vdd sg13_lv_pmos w=0.5u l=0.13u  ; passes vcas at 1.08 V
XMo0 cas0 code0_b vss vss sg13_lv_nmos w=0.3u l=0.13u    ; off clamp
XMt1n cas1 code1 vcas vss sg13_lv_nmos w=0.5u l=0.13u
XMt1p cas1 code1_b vcas vdd sg13_lv_pmos w=0.5u l=0.13u
XMo1 cas1 code1_b vss vss sg13_lv_nmos w=0.3u l=0.13u
XMt2n cas2 code2 vcas vss sg13_lv_nmos w=0.5u l=0.13u
XMt2p cas2 code2_b vcas vdd sg13_lv_pmos w=0.5u l=0.13u
XMo2 cas2 code2_b vss vss sg13_lv_nmos w=0.3u l=0.13u
XMt3n cas3 code3 vcas vss sg13_lv_nmos w=0.5u l=0.13u
XMt3p cas3 code3_b vcas vdd sg13_lv_pmos w=0.5u l=0.13u
XMo3 cas3 code3_b vss vss sg13_lv_nmos w=0.3u l=0.13u
XMt4n cas4 code4 vcas vss sg13_lv_nmos w=0.5u l=0.13u
XMt4p cas4 code4_b vcas vdd sg13_lv_pmos w=0.5u l=0.13u
XMo4 cas4 code4_b vss vss sg13_lv_nmos w=0.3u l=0.13u

* PMOS diode and mirror into Mb, 6:76
* I(Mb) = 12.7 Iu (6 + code). The corners, mismatch and IREF within 10% need 9.5
* to 32.5 units, which lands every case within codes 3 to 28 (design note
* "Calibration over the five corners"). L = 0.5 um for less channel-length
* modulation, because VDD - VS runs from 0.25 V at ss_hot_bcs to 0.68 V at
* ff_cold_wcs and would otherwise widen the range the codes must cover.
XMpd sum sum vdd vdd sg13_lv_pmos w=36u l=0.5u ng=3      ; VSG leaves the cascodes 100 mV at ss_hot
XMpm vs sum vdd vdd sg13_lv_pmos w=456u l=0.5u ng=38     ; 38 fingers of Mpd's 12 um, 90 mV at 0.6 mA at ss_hot_bcs
XMpu sum en_a vdd vdd sg13_lv_pmos w=1u l=0.13u          ; mirror off when disabled

* VS pull-down
XMvb vs en_a_b vss vss sg13_lv_nmos w=2u l=0.13u         ; holds VS, and VB through Riso, at VSS when off

* VB isolation
* Mb and the sensor's replicas sit on vs, and the pair's gate takes vb through
* Riso, so the replicas' charge at each switching is spread over VB's 1.8 pF
* with Riso. Riso is four straight segments of 49 um in series, 196 um in all,
* and comes to 100.1 kohm at tt with its eight heads (8 x 70 ohm).
XRiso_1 vs riso1 vss rppd w=0.5u l=49u                  ; 100 kohm with XRiso_2 to XRiso_4
XRiso_2 riso1 riso2 vss rppd w=0.5u l=49u
XRiso_3 riso2 riso3 vss rppd w=0.5u l=49u
XRiso_4 riso3 vb vss rppd w=0.5u l=49u
* Bypass of Riso while DONE is low, so VB follows each bit of the search
* within its 50 ns. Mbyn charges VB from VSS at EN, where Mbyp still sees the
* body effect of its well at VDD, and Mbyp carries the last part near VS, where
* Mbyn has little gate drive at 1.08 V. At the DONE edge the two channels
* release charge of opposite sign. At tt an NMOS of 8 um left VB 0.37 mV high
* and one of 10 um 0.45 mV low against this PMOS, so 9 um lies between them.
XMbyp vs done vb vdd sg13_lv_pmos w=10u l=0.13u ng=2     ; about 0.8 kohm near VS at tt
XMbyn vs done_b vb vss sg13_lv_nmos w=9u l=0.13u ng=3    ; balances Mbyp's charge at the DONE edge
XMdn done_b done vss vss sg13_lv_nmos w=0.5u l=0.13u    ; done_b drives only Mbyn's gate
XMdp done_b done vdd vdd sg13_lv_pmos w=1u l=0.13u

.ends bias_dac
