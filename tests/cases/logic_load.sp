* Calibration logic alone under d_cosim, with a stand-in comparator
* tests/logic_load.test puts the included circuit in whole, as the benches write it
.include $ROOT/circuits/cal_logic.sp

.param vdd=1.2

* supply, CLK at 20 MHz and EN from 200 ns
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
Ven en 0 pwl(0 0 200n 0 201n {vdd})

Xlogic clk en dec code0 code1 code2 code3 code4 done cmp_en sense_en 0 0 0 0 0 0 0 vdd 0
+ cal_logic

* DEC high while the trial code is above 10, so the search ends at 01010
Bcmp dec 0 V = {vdd} * u(16*u(v(code4)-{vdd/2}) + 8*u(v(code3)-{vdd/2})
+ + 4*u(v(code2)-{vdd/2}) + 2*u(v(code1)-{vdd/2}) + u(v(code0)-{vdd/2}) - 10.5)

.control
save done code0 code1 code2 code3 code4
tran 1n 800n
set wr_singlescale
set wr_vecnames
wrdata logic_load.dat v(done) v(code0) v(code1) v(code2) v(code3) v(code4)
.endc

.end
