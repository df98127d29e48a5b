* inabsorb passive mixer: the drawn cell mixer with its RF transformer, LO balun and IF coils
.subckt mixer_top rfp rfn lop lon ifp ifn vdd vss
+ lrf_pri=400p lrf_sec=300p krf=0.8 llo_pri=400p llo_sec=680p klo=0.8 lif=350p

* RF transformer, primary at the RF port, secondary centre tap left open
* 400 pH with k = 0.8 gave the most conversion gain at 28 GHz of 200, 400 and 700 pH.
* The secondary at 300 pH steps the RF source down to about 75 ohm, which brings the
* IF port's real part near 100 ohm for 0.2 dB of conversion gain (400 pH gave
* -9.5 dB of IF-port reflection at 0.5 GHz, 300 pH -12 dB).
Xrf rfp rfn vss ra rb rf_tap transformer lp={lrf_pri} ls={lrf_sec} k={krf} q=10 f0=28e9

* LO balun, secondary centre tap at the gate bias
* 680 pH across the secondary resonates the two phases' gate capacitance near
* 17 GHz, and the loaded tank is broad enough for the LO at 15.3 to 20 GHz
Xlo lop lon vss lo_p lo_n gate_bias transformer lp={llo_pri} ls={llo_sec} k={klo} q=10 f0=18e9

* IF coils, with the switches' capacitance a low-pass section near 50 ohm a side
* Without them the IF port reflected -5.5 dB at 16 GHz, with 350 pH -11.6 dB.
Xlif_p if_sw_p ifp coil l={lif}
Xlif_n if_sw_n ifn coil l={lif}

* switches, sense resistors, follower and capacitors
Xcell ra rb lo_p lo_n gate_bias if_sw_p if_sw_n ifp ifn vdd vss mixer
.ends mixer_top
