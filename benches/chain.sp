inabsorb chain: start-up, calibration, then an 8 GHz tone at -30 dBm
.include $ROOT/circuits/inabsorb_analog.sp
.include $ROOT/circuits/inabsorb.sp
.include $ROOT/circuits/cal_logic.sp

* 28.3 mV peak emf behind 100 ohm is -30 dBm available
.param vtone=28.28m
.include $ROOT/benches/calibration.inc

.control
save v(outp) v(outn) v(done) v(code0) v(code1) v(code2) v(code3) v(code4)
* 10 Gohm from every node to ground, as in the command benches' calibration
* The trapezoidal rule holds the 8 GHz tank's amplitude where the configuration's
* gear method damps it at these steps (design note "Calibration transient on the
* plain card").
option rshunt=1e10 method=trap reltol=3e-4
tran 5n 754.5n
set wr_singlescale
set wr_vecnames
wrdata chain.dat v(outp) v(outn) v(done) v(code0) v(code1) v(code2) v(code3) v(code4)
.endc
.end
