* Calibration logic in ngspice: sar_cal under d_cosim with its interface buffers, tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
* tests/logic.test puts the included circuits in whole, as the benches write them
.include $ROOT/circuits/logic_io.sp
.include $ROOT/circuits/cal_logic.sp

.param vdd=1.2
.temp 27

* supply
Vdd vdd 0 {vdd}

* CLK at 20 MHz, rising edges centred at 10.5 ns + k * 50 ns
Vclk clk_src 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
Rclk clk_src clk 50

* EN: search, reset after DONE, then a search cut short at 1330 ns with CMP_EN high
Ven en_src 0 pwl(0 0 200n 0 201n {vdd} 900n {vdd} 901n 0 1000n 0 1001n {vdd}
+ 1330n {vdd} 1331n 0)
Ren en_src en 50

* logic and buffers
* TRACK, OVR and CODE_IN[4:0] tied to VSS, for search and hold
Xio clk en code0 code1 code2 code3 code4 done
+ 0 0 0 0 0 0 0
+ clk_d en_d dec_d code0_d code1_d code2_d code3_d code4_d done_d cmp_en_d sense_en_d
+ track_d ovr_d code_in0_d code_in1_d code_in2_d code_in3_d code_in4_d
+ dec code0_a code0_a_b code1_a code1_a_b code2_a code2_a_b code3_a code3_a_b
+ code4_a code4_a_b en_a en_a_b sense_en sense_en_b cmp_clk vdd 0 logic_io
Xlogic clk_d en_d dec_d code0_d code1_d code2_d code3_d code4_d done_d cmp_en_d
+ sense_en_d track_d ovr_d code_in0_d code_in1_d code_in2_d code_in3_d code_in4_d vdd 0 cal_logic

* bench loads on the pins
Cl0 code0 0 1p
Cl1 code1 0 1p
Cl2 code2 0 1p
Cl3 code3 0 1p
Cl4 code4 0 1p
Cldone done 0 1p

* next stages: StrongARM clock, DAC switches, sensor and power-down gates
Ccmp cmp_clk 0 50f
Ca0 code0_a 0 30f
Cb0 code0_a_b 0 30f
Ca1 code1_a 0 30f
Cb1 code1_a_b 0 30f
Ca2 code2_a 0 30f
Cb2 code2_a_b 0 30f
Ca3 code3_a 0 30f
Cb3 code3_a_b 0 30f
Ca4 code4_a 0 30f
Cb4 code4_a_b 0 30f
Cen en_a 0 50f
Cenb en_a_b 0 50f
Csen sense_en 0 50f
Csenb sense_en_b 0 50f

* Comparator stand-in, testbench only: it tracks "trial code above 10" while cmp_clk
* is high and holds otherwise, like the StrongARM and its SR latch.
Bcmp 0 dec I = (v(cmp_clk) > {vdd/2} ? 1m : 1e-12)
+ * ({vdd} * u(16*u(v(code4_a)-{vdd/2}) + 8*u(v(code3_a)-{vdd/2}) + 4*u(v(code2_a)-{vdd/2})
+ + 2*u(v(code1_a)-{vdd/2}) + u(v(code0_a)-{vdd/2}) - 10.5) - v(dec))
Cdec dec 0 100f
* starts cleared, so the buffer after it is not held at mid-supply by the operating point
.ic v(dec)=0

.control
save vdd clk en done code0 code1 code2 code3 code4 cmp_clk cmp_en_d sense_en en_a dec
tran 200p 1600n

* A failed meas keeps its old value, so every result is preset to -1 and checked.
let vsup = -1
meas tran vsup find v(vdd) at=1n
let vth = vsup / 2
let v10 = vsup * 0.1
let v90 = vsup * 0.9
let failures = 0
if vsup eq -1
  let failures = failures + 1
end

* before EN: reset with CLK running
let r0 = -1
let r1 = -1
let r2 = -1
let r3 = -1
let r4 = -1
let rd = -1
let rs = -1
meas tran r0 find v(code0) at=190n
meas tran r1 find v(code1) at=190n
meas tran r2 find v(code2) at=190n
meas tran r3 find v(code3) at=190n
meas tran r4 find v(code4) at=190n
meas tran rd find v(done) at=190n
meas tran rs find v(sense_en) at=190n
let reset_code = 16*(r4 gt vth) + 8*(r3 gt vth) + 4*(r2 gt vth) + 2*(r1 gt vth) + (r0 gt vth)
let reset_done = rd gt vth
let reset_sense = rs gt vth
echo "reset_code = $&reset_code"
echo "reset_done = $&reset_done"
echo "reset_sense_en = $&reset_sense"
if r0 eq -1 or r1 eq -1 or r2 eq -1 or r3 eq -1 or r4 eq -1 or rd eq -1 or rs eq -1
  let failures = failures + 1
end
if reset_code ne 16 or reset_done ne 0 or reset_sense ne 0
  let failures = failures + 1
end

* first search
let t_done = -1
meas tran t_done when v(done)=$&vth rise=1
if t_done eq -1
  echo "t_done not found"
  let failures = failures + 1
end
let t_done_ns = t_done * 1e9
let cycles = (t_done - 200n) / 50n
echo "t_done_ns = $&t_done_ns"
echo "done_after_en_cycles = $&cycles"

let c0 = -1
let c1 = -1
let c2 = -1
let c3 = -1
let c4 = -1
let cd = -1
meas tran c0 find v(code0) at=850n
meas tran c1 find v(code1) at=850n
meas tran c2 find v(code2) at=850n
meas tran c3 find v(code3) at=850n
meas tran c4 find v(code4) at=850n
meas tran cd find v(done) at=850n
if c0 eq -1 or c1 eq -1 or c2 eq -1 or c3 eq -1 or c4 eq -1 or cd eq -1
  let failures = failures + 1
end
let code_value = 16*(c4 gt vth) + 8*(c3 gt vth) + 4*(c2 gt vth) + 2*(c1 gt vth) + (c0 gt vth)
let done_flag = cd gt vth
echo "done = $&done_flag"
echo "code = $&code_value"
if code_value ne 10 or done_flag ne 1
  let failures = failures + 1
end

* five strobes of 25 ns each in the first search, and none after DONE
let strobe_area = -1
let late_area = -1
meas tran strobe_area integ v(cmp_clk) from=200n to=800n
meas tran late_area integ v(cmp_clk) from=800n to=900n
let strobes = strobe_area / (vsup * 25n)
let late_strobes = late_area / (vsup * 25n)
echo "strobes = $&strobes"
echo "strobes_after_done = $&late_strobes"
if strobes lt 4.8 or strobes gt 5.2 or late_strobes gt 0.01 or late_area eq -1
  let failures = failures + 1
end

* first strobe starts as CLK falls at 335.5 ns
let t_strobe = -1
let t_clk_fall = -1
meas tran t_strobe when v(cmp_clk)=$&vth rise=1
meas tran t_clk_fall when v(clk)=$&vth fall=7
let strobe_delay_ps = (t_strobe - t_clk_fall) * 1e12
echo "strobe_after_clk_fall_ps = $&strobe_delay_ps"
if t_strobe eq -1 or t_clk_fall eq -1 or strobe_delay_ps lt 0 or strobe_delay_ps gt 500
  let failures = failures + 1
end

* pin edges into 1 pF (10 to 90 percent), first rise of CODE3 at 361 ns
let e_start = -1
let e_end = -1
meas tran e_start when v(code3)=$&v10 rise=1 td=300n
meas tran e_end when v(code3)=$&v90 rise=1 td=300n
let pin_rise_ns = (e_end - e_start) * 1e9
echo "pin_rise_ns = $&pin_rise_ns"
if e_start eq -1 or e_end eq -1 or pin_rise_ns gt 2
  let failures = failures + 1
end

* EN low after DONE: back to reset
let a0 = -1
let a1 = -1
let a2 = -1
let a3 = -1
let a4 = -1
let ad = -1
meas tran a0 find v(code0) at=950n
meas tran a1 find v(code1) at=950n
meas tran a2 find v(code2) at=950n
meas tran a3 find v(code3) at=950n
meas tran a4 find v(code4) at=950n
meas tran ad find v(done) at=950n
if a0 eq -1 or a1 eq -1 or a2 eq -1 or a3 eq -1 or a4 eq -1 or ad eq -1
  let failures = failures + 1
end
let after_code = 16*(a4 gt vth) + 8*(a3 gt vth) + 4*(a2 gt vth) + 2*(a1 gt vth) + (a0 gt vth)
let after_done = ad gt vth
echo "code_after_en_low = $&after_code"
echo "done_after_en_low = $&after_done"
if after_code ne 16 or after_done ne 0
  let failures = failures + 1
end

* second search, trial code 01100 with CMP_EN high just before EN falls
let m0 = -1
let m1 = -1
let m2 = -1
let m3 = -1
let m4 = -1
let mc = -1
let ms = -1
meas tran m0 find v(code0) at=1329n
meas tran m1 find v(code1) at=1329n
meas tran m2 find v(code2) at=1329n
meas tran m3 find v(code3) at=1329n
meas tran m4 find v(code4) at=1329n
meas tran mc find v(cmp_en_d) at=1329n
meas tran ms find v(sense_en) at=1329n
if m0 eq -1 or m1 eq -1 or m2 eq -1 or m3 eq -1 or m4 eq -1 or mc eq -1 or ms eq -1
  let failures = failures + 1
end
let mid_code = 16*(m4 gt vth) + 8*(m3 gt vth) + 4*(m2 gt vth) + 2*(m1 gt vth) + (m0 gt vth)
let mid_cmp = mc gt vth
let mid_sense = ms gt vth
echo "mid_code = $&mid_code"
echo "mid_cmp_en = $&mid_cmp"
echo "mid_sense_en = $&mid_sense"
if mid_code ne 12 or mid_cmp ne 1 or mid_sense ne 1
  let failures = failures + 1
end

* time of every output's move after EN crosses 0.6 V
let t_en_fall = -1
let t4 = -1
let t3 = -1
let t2 = -1
let tc = -1
let ts = -1
meas tran t_en_fall when v(en)=$&vth fall=1 td=1320n
meas tran t4 when v(code4)=$&vth rise=1 td=1320n
meas tran t3 when v(code3)=$&vth fall=1 td=1320n
meas tran t2 when v(code2)=$&vth fall=1 td=1320n
meas tran tc when v(cmp_en_d)=$&vth fall=1 td=1320n
meas tran ts when v(sense_en)=$&vth fall=1 td=1320n
if t_en_fall eq -1 or t4 eq -1 or t3 eq -1 or t2 eq -1 or tc eq -1 or ts eq -1
  let failures = failures + 1
end
let d4 = (t4 - t_en_fall) * 1e9
let d3 = (t3 - t_en_fall) * 1e9
let d2 = (t2 - t_en_fall) * 1e9
let dc = (tc - t_en_fall) * 1e9
let ds = (ts - t_en_fall) * 1e9
echo "reset_delay_code4_ns = $&d4"
echo "reset_delay_code3_ns = $&d3"
echo "reset_delay_code2_ns = $&d2"
echo "reset_delay_cmp_en_ns = $&dc"
echo "reset_delay_sense_en_ns = $&ds"
if d4 lt 0 or d4 gt 3 or d3 lt 0 or d3 gt 3 or d2 lt 0 or d2 gt 3 or dc lt 0 or dc gt 3 or ds lt 0 or ds gt 3
  let failures = failures + 1
end

* the strobe due in the CLK-low half after the fall (1335.5 to 1360.5 ns) never comes
let cut_strobe = -1
meas tran cut_strobe max v(cmp_clk) from=1332n to=1600n
echo "cmp_clk_max_after_reset = $&cut_strobe"
if cut_strobe eq -1 or cut_strobe gt 0.1
  let failures = failures + 1
end

* held in reset with CLK running
let z0 = -1
let z1 = -1
let z2 = -1
let z3 = -1
let z4 = -1
meas tran z0 find v(code0) at=1590n
meas tran z1 find v(code1) at=1590n
meas tran z2 find v(code2) at=1590n
meas tran z3 find v(code3) at=1590n
meas tran z4 find v(code4) at=1590n
if z0 eq -1 or z1 eq -1 or z2 eq -1 or z3 eq -1 or z4 eq -1
  let failures = failures + 1
end
let end_code = 16*(z4 gt vth) + 8*(z3 gt vth) + 4*(z2 gt vth) + 2*(z1 gt vth) + (z0 gt vth)
echo "code_at_end = $&end_code"
if end_code ne 16
  let failures = failures + 1
end

echo "failures = $&failures"
rusage time
.endc

.end
