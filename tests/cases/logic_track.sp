* Calibration logic under d_cosim with TRACK high and a stand-in comparator whose target moves
* tests/logic_load.test puts the included circuit in whole, as the benches write it
.include $ROOT/circuits/cal_logic.sp

.param vdd=1.2

* supply, CLK at 20 MHz (rising edges at 10.5 ns + k * 50 ns), EN from 200 ns
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
Ven en 0 pwl(0 0 200n 0 201n {vdd})

* TRACK high, OVR and CODE_IN low
Xlogic clk en dec code0 code1 code2 code3 code4 done cmp_en sense_en vdd 0 0 0 0 0 0 vdd 0
+ cal_logic

* DEC high while the code is above 10.5, so the search ends at 01010, and above
* 11.5 from 800 ns, after DONE, so an update moves the code to 01011
Vtarget target 0 pwl(0 10.5 800n 10.5 801n 11.5)
Bcmp dec 0 V = {vdd} * u(16*u(v(code4)-{vdd/2}) + 8*u(v(code3)-{vdd/2})
+ + 4*u(v(code2)-{vdd/2}) + 2*u(v(code1)-{vdd/2}) + u(v(code0)-{vdd/2}) - v(target))

.control
save done code0 code1 code2 code3 code4 sense_en
tran 1n 1300n
set wr_singlescale
set wr_vecnames
wrdata logic_track.dat v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(sense_en)
.endc

.end
