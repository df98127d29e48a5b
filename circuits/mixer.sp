* Double-balanced passive mixer ahead of inabsorb, PMOS switches with their channel at VB
* The IF side joins INP and INN with no coupling capacitor, so the channel takes VB
* through R_zl. An NMOS switch there would need a gate bias above VDD at 1.08 V, so
* the switches are PMOS with their gates biased a threshold below VB and their well
* at VB, which keeps every terminal pair far inside the rating with EN low too.
.subckt mixer rfp rfn lop lon ifp ifn vdd vss
+ lrf=400p krf=0.8 llo_pri=400p llo_sec=680p klo=0.8

* RF transformer, primary at the RF port, secondary centre tap left open
* 400 pH a winding with k = 0.8 gave the most conversion gain at 28 GHz of 200, 400
* and 700 pH, with the switches' drain capacitance on the secondary
Xrf rfp rfn vss ra rb rf_tap transformer lp={lrf} ls={lrf} k={krf} q=10 f0=28e9

* LO balun, secondary centre tap at the gate bias
* 680 pH across the secondary resonates the two phases' gate capacitance near
* 17 GHz, and the loaded tank is broad enough for the LO at 15.3 to 20 GHz
Xlo lop lon vss lo_p lo_n gate_bias transformer lp={llo_pri} ls={llo_sec} k={klo} q=10 f0=18e9

* switch ring: phase p joins ra to ifp and rb to ifn, phase n crosses them
Xsw1 ra lo_p ifp well mixer_switch
Xsw2 rb lo_p ifn well mixer_switch
Xsw3 ra lo_n ifn well mixer_switch
Xsw4 rb lo_n ifp well mixer_switch

* VB sensed without load, for the wells and the bias follower
* 2 x 60 kohm of rhigh load each IF side with about 1 fF at 8 GHz, and only the
* wells' and gates' leakage flows through them
XRsense_p ifp well vss rhigh w=0.5u l=20u
XRsense_n ifn well vss rhigh w=0.5u l=20u
XCwell well vss cap_cmim w=20u l=20u                  ; 0.6 pF, holds the wells at VB under the RF and LO

* gate bias a threshold below VB
* The follower's VGS at about 6 uA stands for the switches' |VTp| and tracks VB
* exactly. With EN low VB falls to VSS, the follower turns off and the bias follows.
XMfollow vdd well gate_bias vss sg13_lv_nmos w=2u l=0.5u   ; long L against DIBL, VGS near 0.38 V at tt
XRfollow gate_bias vss vss rhigh w=0.5u l=20u              ; 60 kohm, 6 uA
XCbias gate_bias vss cap_cmim w=30u l=30u                   ; 1.35 pF, AC ground for the balun's centre tap
.ends mixer

* One switch of the ring: 96 um of PMOS at L = 0.13 um in eight instances
* 96 um gave the most conversion gain of 64, 96 and 128 um at 3 dBm of LO, because
* wider switches load the RF and IF nodes and the balun more than their lower
* on-resistance wins back. Eight instances of 3 fingers put eight gate contacts in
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
