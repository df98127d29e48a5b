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
option rshunt=1e10
tran 1n 765n
set wr_singlescale
set wr_vecnames
wrdata chain.dat v(outp) v(outn) v(done) v(code0) v(code1) v(code2) v(code3) v(code4)
.endc
.end
