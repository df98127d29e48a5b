inabsorb macro chain: start-up, calibration, then an 8 GHz tone at -30 dBm, on the macro's post-layout netlist
.include $ROOT/build/pex/macro_analog.spice
.include $ROOT/circuits/cal_logic.sp

* The stimulus instantiates inabsorb, so the macro's analog part, the coils and
* the transformer around its pins and the logic in Icarus take that name here.
* The coils and the transformer are placed as in the analog top, and their
* subcircuits come from the configuration's spice includes.
.subckt inabsorb inp inn outp outn vdd vss iref clk en done code0 code1 code2 code3 code4
+ track ovr code_in0 code_in1 code_in2 code_in3 code_in4
+ lin1=270p lin2=623p lgate=620p lzl=1050p lsdeg=230p lp=4.5n lsec=1.0n ktr=0.7
Xmacro inp inn mp mn zp zn xp xn gp gn sp sn xdp xdn outp outn vdd vss iref clk en done
+ code0 code1 code2 code3 code4 track ovr code_in0 code_in1 code_in2 code_in3 code_in4
+ clk_d cmp_en_d dec_d done_d en_d ovr_d sense_en_d track_d code0_d code1_d code2_d code3_d code4_d
+ code_in0_d code_in1_d code_in2_d code_in3_d code_in4_d macro_analog

* input ladder, gate coils and R_zl's coils meeting at zp and zn
Xl1p inp mp coil l={lin1}
Xl1n inn mn coil l={lin1}
Xl2p mp zp coil l={lin2}
Xl2n mn zn coil l={lin2}
Xlgp zp gp coil l={lgate}
Xlgn zn gn coil l={lgate}
Xlzlp zp xp coil l={lzl}
Xlzln zn xn coil l={lzl}

* source degeneration and the output transformer
Xlsp sp vss coil l={lsdeg}
Xlsn sn vss coil l={lsdeg}
Xtr xdp xdn vdd outp outn vss transformer lp={lp} ls={lsec} k={ktr}

* the application's pad routes, as in the analog top
Cpad_inp inp vss 30f
Cpad_inn inn vss 30f
Cpad_outp outp vss 20f
Cpad_outn outn vss 20f

Xlogic clk_d en_d dec_d code0_d code1_d code2_d code3_d code4_d done_d cmp_en_d sense_en_d
+ track_d ovr_d code_in0_d code_in1_d code_in2_d code_in3_d code_in4_d vdd vss cal_logic
.ends inabsorb

* 28.3 mV peak emf behind 100 ohm is -30 dBm available
.param vtone=28.28m
.csparam emf={vtone}
.csparam half_supply={vdd/2}
.include $ROOT/benches/calibration.inc

.control
* Stops, error control, the undamped trapezoidal rule and the tone's gate as in
* the chain deck on the analog top, whose comments give the reasons (design note
* "Cost of CI")
stop when time > 2.84e-07
stop when time > 3.12e-07
stop when time > 3.84e-07
stop when time > 4.12e-07
stop when time > 4.84e-07
stop when time > 5.12e-07
stop when time > 5.84e-07
stop when time > 6.12e-07
stop when time > 6.84e-07
stop when time > 7.12e-07
stop when time > 7.45e-07
save v(outp) v(outn) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(en) v(clk) v(xdut.xmacro.vb)
option rshunt=1e10 method=trap reltol=3e-4
set xtrtol=7
tran 5n 754.5n
delete 1
set xtrtol=1
resume
delete 2
set xtrtol=7
resume
delete 3
set xtrtol=1
resume
delete 4
set xtrtol=7
resume
delete 5
set xtrtol=1
resume
delete 6
set xtrtol=7
resume
delete 7
set xtrtol=1
resume
delete 8
set xtrtol=7
resume
delete 9
set xtrtol=1
resume
delete 10
set xtrtol=7
resume

* tone only after a search that held a code inside the range
let last = length(time) - 1
let done_high = v(done)[last] gt half_supply
let bits_high = (v(code0)[last] gt half_supply) + (v(code1)[last] gt half_supply) + (v(code2)[last] gt half_supply) + (v(code3)[last] gt half_supply) + (v(code4)[last] gt half_supply)
if done_high and (bits_high gt 0) and (bits_high lt 5)
delete 11
set xtrtol=1
resume

* tone amplitude from 1.5 to 4.5 ns after the tone starts at 750 ns, projected
* on cos and sin of 8 GHz as in the chain deck
let vout = v(outp) - v(outn)
let tone_cos = cos(2 * pi * 8e9 * time)
let tone_sin = sin(2 * pi * 8e9 * time)
let vout_cos = vout * tone_cos
let vout_sin = vout * tone_sin
let cos_cos = tone_cos * tone_cos
let sin_sin = tone_sin * tone_sin
meas tran vout_cos_area integ vout_cos from=751.5n to=754.5n
meas tran vout_sin_area integ vout_sin from=751.5n to=754.5n
meas tran cos_cos_area integ cos_cos from=751.5n to=754.5n
meas tran sin_sin_area integ sin_sin from=751.5n to=754.5n
* the post prints the gain only once the calibration has held
let tone_mv = 1e3 * sqrt((vout_cos_area / cos_cos_area)^2 + (vout_sin_area / sin_sin_area)^2)
let tone_gain_db = 20 * log10(2e-3 * tone_mv / emf)
print tone_mv
print tone_gain_db
else
echo "macro_chain: DONE is low or the code is railed, so the tone is not run"
end

set wr_singlescale
set wr_vecnames
wrdata macro_chain.dat v(outp) v(outn) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(en) v(clk) v(xdut.xmacro.vb)
shell tclsh $ROOT/benches/cpu_time.tcl macro_chain.cpu
.endc
.end
