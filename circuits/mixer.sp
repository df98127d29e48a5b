* Double-balanced passive mixer ahead of inabsorb, PMOS switches with their channel at VB
* The IF side joins INP and INN through a series coil a side and no coupling
* capacitor, so the channel takes VB through R_zl. An NMOS switch there would need
* a gate bias above VDD at 1.08 V, so the switches are PMOS with their gates biased
* about a threshold below VB and their wells at VB, which keeps every terminal pair
* far inside the rating with EN low too.
* The drawn cell of layout/mixer.tcl and its LVS reference. circuits/mixer_top.sp
* puts the RF transformer, the LO balun and the IF coils around its pins.
.subckt mixer ra rb lo_p lo_n gate_bias if_sw_p if_sw_n ifp ifn vdd vss

* switch ring: phase p joins ra to ifp and rb to ifn, phase n crosses them
Xsw1 ra lo_p if_sw_p well mixer_switch
Xsw2 rb lo_p if_sw_n well mixer_switch
Xsw3 ra lo_n if_sw_n well mixer_switch
Xsw4 rb lo_n if_sw_p well mixer_switch

* VB sensed without load, for the wells and the bias follower
* Only the wells' and the follower gate's leakage flows through the sense
* resistors, so they carry no DC. 6 kohm of rhigh loads each IF side by under 1%,
* and with the well capacitor it settles in 2 ns, where 60 kohm took 20 ns and the
* drift of the rectified bias under the LO's start swamped the mixing products of
* the im3 cases (design note "Mixer bias settling").
XRsense_p ifp well vss rhigh w=0.5u l=2u
XRsense_n ifn well vss rhigh w=0.5u l=2u
XCwell well vss cap_cmim w=20u l=20u                  ; 0.6 pF, holds the wells at VB under the RF and LO

* gate bias about a threshold below VB
* The follower's VGS stands for the switches' |VTp| and tracks VB exactly. With EN
* low VB falls to VSS, the follower turns off and the bias follows.
* A VGS near 0.46 V at tt, about |VTp|, gave -17 dB of IF-port reflection at
* 0.5 GHz against -12 dB at 0.36 V, for the same conversion gain.
XMfollow vdd well gate_bias vss sg13_lv_nmos w=5u l=1u     ; long L for 0.46 V at 40 uA
XRfollow gate_bias vss vss rhigh w=0.5u l=2u               ; 6 kohm, 40 uA, about 1 kohm at the tap with the follower
XCbias gate_bias vss cap_cmim w=30u l=30u                   ; 1.35 pF, AC ground for the balun's centre tap
.ends mixer

* One switch of the ring: 96 um of PMOS at L = 0.13 um in eight instances
* 96 um gave the most conversion gain of 64, 96 and 128 um at 3 dBm of LO, because
* wider switches load the RF and IF nodes and the balun more than their lower
* on-resistance wins back. At the LO peak (VSG about 0.95 V at tt) a switch is
* about 31 ohm; 10 ohm would take about 300 um, and 270 um lost 6 dB more of
* conversion gain than 96 um. Eight instances of 3 fingers put eight gate contacts in
* parallel (about 4 ohm against 24 ohm for one instance), so that the gate charge
* does not damp the LO tank, and three fingers keep off the RF card's longer charge
* length of one- and two-finger devices.
.subckt mixer_switch d g s well
XM1 d g s well sg13_lv_pmos w=12u l=0.13u ng=3 rfmode=1
XM2 d g s well sg13_lv_pmos w=12u l=0.13u ng=3 rfmode=1
XM3 d g s well sg13_lv_pmos w=12u l=0.13u ng=3 rfmode=1
XM4 d g s well sg13_lv_pmos w=12u l=0.13u ng=3 rfmode=1
XM5 d g s well sg13_lv_pmos w=12u l=0.13u ng=3 rfmode=1
XM6 d g s well sg13_lv_pmos w=12u l=0.13u ng=3 rfmode=1
XM7 d g s well sg13_lv_pmos w=12u l=0.13u ng=3 rfmode=1
XM8 d g s well sg13_lv_pmos w=12u l=0.13u ng=3 rfmode=1
.ends mixer_switch
